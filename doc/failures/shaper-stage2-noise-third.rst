Larger Cx pushed stage 1 into the ss_low headroom
=================================================

OTA2 kept its 220 uA output source and got a 120 uA input stage (twice the pair, load and degeneration widths, Cc doubled), and OTA3's tail went from 160 to 100 uA with its pair, load and Cc scaled to match, so the shaper draws the same current. Rc was 4.5 kohm with Cx at 44 units (80 pF) and Cf at five units of 29.7 um (8.9 pF), trimmed until a hand-run AC deck of stage 2 alone gave the old f0 and Q (451.6 kHz and 0.700 against 453.1 kHz and 0.695). R3in and Rt were lengthened by 0.5% to bring the full-scale peak back.

=========================================================================  ==========================================================
Command                                                                    Result
=========================================================================  ==========================================================
``signoff sim signoff/epihold.toml noise --corner typical``                1287 electrons, stage 2 608, OTA3 291, R3 group 265
``signoff sim signoff/epihold.toml pulse --corner typical``                peaking 1.2134 us, baseline 0.3907 V, headroom 222.2 mV
``signoff sim crossings/crossings.toml pulse --corner ff_high``            peaking 1.5834 us, headroom 114.7 mV
``signoff sim crossings/crossings.toml pulse --corner ss_low``             peaking 0.9131 us, headroom 104.9 mV
=========================================================================  ==========================================================

The headroom at ``ss_low`` fell from 105.7 to 104.9 mV. The smallest margin there is stage 1's output against its ceiling in high gain, so the loss is in a stage that did not change. Hand runs of the ``ss_low`` pulse deck gave a stage 1 margin of 105.70 mV with the old stage 2 and OTA3, 105.12 mV with only OTA2 put back, and 104.89 mV with both changes. Most of the loss follows the larger Cx, which holds node2 stiffer on the fast edge and changes the current that OTA1 delivers through Ra.

Rc is now 6 kohm, so Cx needs only 39 units (71 pF), and stage 1 keeps 105 mV.
