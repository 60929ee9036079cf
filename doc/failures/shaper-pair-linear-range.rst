Shaper input pairs compressed full-scale pulses
===============================================

With 800 um weak-inversion input pairs, the summing nodes moved by 65 mV (stage 1) and 39 mV (stage 2) on a full-scale edge, past the pair's linear range of about 35 mV, and the 1% against full-scale peak ratio was off by about 1% at fast_hot. Pairs of 400 um and a faster stage-1 loop brought it back within 0.3%. OTA1 also ran short of output current on the edge at 120 uA, where the 62 uA edge current and the C1 and compensation currents took nearly all of it, so it now sources 180 uA.

With heavy load degeneration (0.22 V) at fast_hot, the mirror node sat 0.1 V under the tail, because the tail is only vref plus 0.3 V there. Wider loads with 0.1 V of degeneration restored 0.22 V across the pair.

These figures are from the shaper's own benches (`benches/shaper_step.sp`, `benches/shaper_loops.sp` and a noise deck of the shaper alone) run by hand with ngspice at typical unless a corner is named.
