Stage 2 bent the full-scale peak
================================

With 50 uA in OTA2, the full-scale peak was 0.28% below the small-signal gain, at the edge of the 0.3% allowed for the 1% against 100% ratio. At 76 uA the difference is 0.13%.

These figures are from the shaper's own benches (`benches/shaper_step.sp`, `benches/shaper_loops.sp` and a noise deck of the shaper alone) run by hand with ngspice at typical unless a corner is named.
