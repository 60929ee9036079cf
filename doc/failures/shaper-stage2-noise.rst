Shaper stage 2 noise amplified by stage 3
=========================================

The first shaper gave about 2560 electrons by itself, most of it from stage 2 (2267 electrons from OTA2 and its resistors). Everything after the differentiator passes its own noise down to DC, and stage 2 could fall only 0.3 V from vref, so stage 3 needed a gain of 3.5 and multiplied stage 2's noise by about 7.

Stage 2 now idles near 2.35 vref because a resistor Rd from its input node to vss lifts it, so it can fall 0.75 V. A matching resistor Rt at stage 3's summing node takes the shift back out, and both currents scale with vref, so the baseline stays put over the corners. Stage 1's gain rose from 2.8 to 3.4, stage 2 runs at 2.2 with much lower impedances, and stage 3 at 1.4. A 2.7 kohm and 20 pF filter (3 MHz) after OTA3 removes its output and bias noise above the band. ``signoff sim signoff/epihold.toml noise --corner typical`` then gave 703 electrons for stage 2 and 1259 in all.

The plan's line of 100 electrons for stage 2 was not reached. Stage 2's input noise reaches the output with a gain near 4, and 100 electrons would need about 6 nV/rtHz in all from Rc and OTA2, which needs Rc near 1 kohm and nanofarads of Cx.
