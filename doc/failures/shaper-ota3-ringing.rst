OTA3 lost its loop on the full-scale edge
=========================================

With 80 uA in its output stage, the current that charges C3 and the compensation capacitor starved OTA3's output NMOS, so the loop let go: ``sum3`` moved by 130 mV and the output jumped 0.26 V. The output stage now carries 123 uA.

Its compensation resistor of 2.9 kohm also put the zero low enough that loop 3 crossed at 40 MHz with 53 degrees, which widened the noise band as well. At 1.7 kohm it crosses at 11 MHz with 109 degrees.

These figures are from the shaper's own benches (`benches/shaper_step.sp`, `benches/shaper_loops.sp` and a noise deck of the shaper alone) run by hand with ngspice at typical unless a corner is named.
