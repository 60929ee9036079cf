OTA3 slewed on full-scale pulses
================================

At 110% of full scale, OTA3's output rose at a fixed 1.5 V/us for 0.5 us with its second-stage gate at 0.07 V, and its summing node sat 125 mV under vref (a hand-run pulse deck at fast_hot with 1.7 V and -20 C). At slow_cold the summing node moved by -124 and +104 mV. The 120 uA output source could not carry the C3, Cc and output-filter currents (about 110 uA) together with R3's current, and the clipped rise cost INL and lengthened the peaking time (1.647 us at ``ff_high``).

The output source now carries 200 uA at half the current density, the second-stage driver and the loads are wider for low gate levels, and the summing node moves by at most 38 mV.
