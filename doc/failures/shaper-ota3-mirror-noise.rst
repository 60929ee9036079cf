OTA3 load mirror as noisy as its input pair
===========================================

OTA3's NMOS load mirror gave as much output noise as the input pair. A 1.46 kohm poly resistor under each mirror device halved its share, and the input pair now dominates OTA3's noise.

These figures are from the shaper's own benches (`benches/shaper_step.sp`, `benches/shaper_loops.sp` and a noise deck of the shaper alone) run by hand with ngspice at typical unless a corner is named.
