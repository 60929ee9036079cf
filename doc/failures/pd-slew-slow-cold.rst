Rectifier slewed at slow_cold
=============================

With a 1/8 mirror, the PMOS diode needs about 1.2 V of source-gate voltage at slow_cold, so the OTA output sat at its current limit on a full-scale edge. CH lagged the edge by 80 mV and the held peak read 4.6 to 5.2 mV low. The diode units are now 4/1 um, the NMOS tail carries 40 uA and a fifth top source was added on each side, which brought the error to -0.64 mV at a 10 uA bias.

These figures are from `benches/pd_error.sp`, `benches/pd_loop.sp` or an open-loop deck of the detector, run by hand with ngspice at the corner named.
