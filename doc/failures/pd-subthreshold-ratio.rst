Rectifier mirror ratio lost at tens of nanoamps
===============================================

A diode of W/L = 8/0.5 um against a 0.5 um wide mirror gave an effective ratio of 0.54 instead of 1/16 at tens of nanoamps, from narrow-width effects and drain-induced barrier lowering. The track loop then had 17 to 22 degrees at 15 nA. The ratio is now built from repeated identical units at L = 1 um, which gave 49 to 59 degrees at the baseline.

These figures are from `benches/pd_error.sp`, `benches/pd_loop.sp` or an open-loop deck of the detector, run by hand with ngspice at the corner named.
