Channel power at the limit after the noise changes
==================================================

The quieter amplifier and shaper together brought the channel bench to 2.96 mW at typical, against 3 mW. The amplifier's sink was cut from 60 to 48 units of its reference (input device about 420 uA), and the compensation at node B from 13 and 32 units to 10 and 26 to keep the crossing near 2 MHz. With the shaper OTAs' PMOS bias also filtered at about 4 kHz, ``signoff run signoff/epihold.toml`` gives 2.76 mW from the channel bench at typical, and 1256, 1179 and 1348 electrons from the noise bench at typical, slow_cold and fast_hot.
