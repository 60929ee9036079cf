Shaper baseline below the detector range at fast_hot
====================================================

The first reference gave vref = 0.499 V at typical and 0.472 V at fast_hot (an operating-point deck of the bias generator, run by hand). The shaper baseline is about vref less a fifth of the amplifier's level above vref, and the amplifier idles at 1.0 V at fast_hot, so the pulse bench gave a baseline of 0.348 V at fast_hot, under the peak detector's 0.35 V floor.

The PTAT drop in the reference branch was raised (xrv from 26 to 34 um), which lifts vref to 0.548, 0.517 and 0.492 V at slow_cold, typical and fast_hot. ``signoff sim signoff/epihold.toml pulse`` then gave a baseline of 0.533, 0.460 and 0.384 V. A flatter vref would need a larger PTAT share than a diode and a resistor can give.
