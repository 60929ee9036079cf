Output switch at mid-rail at slow_cold
=======================================

The model bench drives the shaper and the extracted peak detector with the amplifier's fitted step at several levels of low-gain full scale. At slow_cold the 80% level (a shaper peak of 564 mV, about 0.95 V at the detector's input) was held 8.6 mV low, while 40% and 120% were within 1.5 mV. A finer run put the band between 78% and 81% (-9.7 to -8.1 mV) with 75% and 85% back within 1 mV. On the schematic of the same detector the error was -50 mV. No sign-off bench sat in that band: `pd_error` holds 8 mV, full scale and 110% (1.19 V at slow_cold), and the five energies of `linearity` give 0.60 V and 1.09 V at 30 and 100 MeV.

In read, `out` rose within 50 ns to 20 mV short of the held level and then crept up with a time constant of about 0.5 us, still short at the end of `valid`. The output switch xmout and xmoutp was a standard nfet and pfet. At 1.7 V and -20 C both sit near threshold with the channel near 0.95 V, so the switch's resistance peaks there and 2 pF settles slowly. The feedback switch carries only gate load and was not the cause.

Both devices of the output switch are now lvt (the pfet at its minimum length of 0.35 um). On the schematic the held peak less the shaper's peak then stays within -1.3 to +0.3 mV at twelve levels from 50% to 115% at slow_cold. The redrawn cell passes DRC, LVS and extraction, and on it the model bench's eight levels read at most 1.51 mV at slow_cold (`signoff sim signoff/epihold.toml model --corner slow_cold`). The lvt output switch took the read loop's margin from at least 70 to 34.5 degrees at slow_cold on the extracted cell (52.6 at typical), because the feedback switch, still standard and near threshold at the 0.8 V of `pd_loop`, then formed a pole with the pairs' gates below the crossing. The feedback switch is now lvt too, and read kept 59.4, 64.0 and 58.3 degrees at typical, slow_cold and fast_hot on the extracted cell (65.1, 69.8 and 63.7 with the fold sources of `doc/failures/pd-top-of-range.rst`) (`signoff sim signoff/epihold.toml pd_loop`). The model bench now runs eight levels from 10% to 120%, and its figure `level_error_mv` is held to 3 mV by the project's row `held_peak_levels` at every corner.
