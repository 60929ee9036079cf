Shaper baseline spread too wide for the headroom and detector range
====================================================================

With OTA3's slewing removed, the full-scale pulse at the low-capacitance corners is 0.917 V above the baseline (1.009 V at 110%). At ``ss_low`` the baseline is 0.553 V, so the 110% peak on OTA3's output reaches 1.56 V at 1.7 V supply, and the 100% peak at the detector input is 1.47 V, above its 1.35 V ceiling. ``signoff sim crossings/crossings.toml pulse --corner ss_low`` gave ``headroom_mv`` of -69 and -64 mV. At fast_hot the baseline is 0.391 V (``signoff sim signoff/epihold.toml pulse --corner fast_hot``), 41 mV above the detector's 0.35 V floor, so the baseline cannot simply be moved down.

The cause is the baseline's spread of 0.16 V between ss_low and fast_hot. The baseline is about 1.21 vref less 0.21 times the amplifier's idle level, and the amplifier idles at its supply less the input device's source-gate voltage (0.62 V at ss_low, 1.01 V at fast_hot). vref itself falls from 0.564 to 0.492 V over the same corners. The detector leaves 1.0 V less the 0.917 V full scale, about 80 mV, for the baseline to move in.

A resistor from the amplifier's level or from the supply into the stage-2 node would cancel the amplifier term, but it carries supply steps into the shaping band at about 0.2 mV per mV, several times the charge that the supply-step row allows. A flatter baseline needs the amplifier's idle level tied to vref, or a wider detector input range.

vref is now a weighted sum of three levels in the bias generator: 0.45 of the reference branch, whose PTAT drop was raised to 5.1 times the core resistor's, 0.15 of a replica of the amplifier's idle level (seven input-device fingers at one core unit, the input device's current density), and the rest to vss. The replica term cancels the level that Rpz carries into the shaper, and the larger PTAT drop balances the lvt diode, so vref falls at the corners where the amplifier idles low. The sum feeds the existing 400 Hz filter, which keeps supply steps on the replica out of the shaping band. Stage 2's level-shift resistor Rd went from 21.6 to 15 kohm to keep stage 2 near 2.9 vref, Cx and Cf2 were changed to hold its Q, and R3in, Rt and every timing resistor were scaled with it.

An operating-point sweep of the amplifier and shaper over the three corners and nine crossings (a hand-run deck) gave a baseline of 0.377 to 0.401 V, against 0.390 to 0.554 V before. ``signoff sim signoff/epihold.toml pulse --corner typical`` gave 0.390 V and 226 mV of headroom.
