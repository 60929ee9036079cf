Peak detector OTA gain low at the baseline
==========================================

At an input near 0.4 V the OTA gave 50 to 54 dB. The fold sources had 0.17 V across them and were close to triode, and the sinks carried 47 uA at 0.18 V. Longer PMOS units (20/2 um) with 0.25 V on the fold sources, less current and wider sinks raised the gain to 60 to 66 dB at a 0.38 V input. When the cascode bias diode was made narrower, fold_n rose to 0.31 to 0.36 V and a 0.384 V read output put the NMOS cascode in triode, so that diode stays 1.5/2 um.

The rectifier ratio trades overshoot as the diode turns off, which grows with K, against lag on the full-scale edge, which grows as K falls. Six minimum diode units against one (K = 1/6) balanced the two.

These figures are from `benches/pd_error.sp`, `benches/pd_loop.sp` or an open-loop deck of the detector, run by hand with ngspice at the corner named.
