OTA3 load mirror as noisy as its input pair
===========================================

OTA3's NMOS load mirror gave as much output noise as the input pair. A 1.46 kohm poly resistor under each mirror device halved its share, and the input pair now dominates OTA3's noise.
