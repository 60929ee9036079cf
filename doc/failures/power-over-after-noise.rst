Channel power at the limit after the noise changes
==================================================

The quieter amplifier and shaper together brought the channel bench to 2.96 mW at typical, against 3 mW. The amplifier's sink was cut from 60 to 48 units of its reference (input device about 420 uA), and the compensation at node B from 13 and 32 units to 10 and 26 to keep the crossing near 2 MHz. The channel bench then gives 2.76 mW, and the noise bench 1259 electrons at typical and 1443 at fast_hot, with the shaper OTAs' PMOS bias filtered at about 4 kHz.
