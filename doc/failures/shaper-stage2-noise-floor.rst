Stage 2 noise held near 630 electrons by its level shift
========================================================

Stage 2 is still the multiple-feedback biquad with gain 2.2 and the same f0 and Q. Rc is 6 kohm instead of 12.6 kohm, Cx is 39 units (71 pF) and Cf is five units of 27.88 um (7.9 pF), trimmed on a hand-run AC deck of stage 2 alone at typical to 453.9 kHz and Q = 0.694 (453.1 kHz and 0.695 before). OTA2's input stage runs at 120 uA with twice the pair, load and degeneration widths and twice the Cc area, and OTA3's tail gives up the same 60 uA. R3in and Rt are both 0.01 um shorter, which holds the full-scale peak and keeps the baseline cancellation. The MIM added is 8 units of Cx (7200 um2), 1415 um2 of Cf and 3456 um2 of OTA2 Cc, less 3600 um2 of OTA3 Cc, about 8500 um2 in all.

Every row held. The aim of less than 400 electrons for stage 2 was not reached.

===============================================================================================  ===========================  ===========================
Command                                                                                          Before                       After
===============================================================================================  ===========================  ===========================
``signoff sim signoff/epihold.toml noise --corner typical``                                      1367 e, stage 2 788          1295 e, stage 2 626
``signoff sim signoff/epihold.toml noise --corner slow_cold``                                    1287 e, stage 2 770          1213 e, stage 2 610
``signoff sim signoff/epihold.toml noise --corner fast_hot``                                     1434 e, stage 2 794          1364 e, stage 2 631
``signoff sim signoff/epihold.toml noise --corner slow_cold --at temp=70``                       1491 e, stage 2 888          1406 e, stage 2 706
``signoff sim crossings/crossings.toml noise --corner ff_high``                                  1493 e, stage 2 893          1407 e, stage 2 709
===============================================================================================  ===========================  ===========================

OTA3 rose from 235 to 292 electrons at typical and the R3 group stayed at 265.

The other rows before and after the change are below (peaking in us, headroom in mV).

===============================================================================================  ===========================  ===========================
Command                                                                                          Before                       After
===============================================================================================  ===========================  ===========================
``signoff sim signoff/epihold.toml pulse --corner typical``                                      1.2114, 225.5                1.2114, 224.4
``signoff sim signoff/epihold.toml pulse --corner slow_cold``                                    1.5274, 238.1                1.5274, 236.9
``signoff sim signoff/epihold.toml pulse --corner fast_hot``                                     0.9454, 149.0                0.9434, 149.0
``signoff sim crossings/crossings.toml pulse --corner ss_low``                                   0.9111, 105.7                0.9111, 105.1
``signoff sim crossings/crossings.toml pulse --corner ff_high``                                  1.5834, 114.7                1.5814, 114.7
``signoff sim signoff/epihold.toml pulse --corner fast_hot --at vdd=1.7 --at vdd_input=1.7``     return 0.6646%               return 0.6643%
``signoff sim signoff/epihold.toml shaper_loops --corner typical``                               77.5 deg                     77.5 deg
``signoff sim signoff/epihold.toml shaper_loops --corner slow_cold``                             85.5 deg                     85.5 deg
``signoff sim signoff/epihold.toml shaper_loops --corner fast_hot``                              71.2 deg                     71.2 deg
``signoff sim signoff/epihold.toml channel --corner typical``                                    2.9729 mW                    2.9703 mW
``signoff sim signoff/epihold.toml linearity --corner typical``                                  INL 0.0332%                  INL 0.0316%
``signoff sim signoff/epihold.toml linearity --corner fast_hot``                                 INL 0.0898%                  INL 0.0962%
===============================================================================================  ===========================  ===========================

The floor comes from the level shift. Stage 2 idles at 2.9 vref through Rd, and for any resistor network returned to vref and vss that sets this level, the DC gain from OTA2's input to stage2 is 1 + Rb/Ra + Rb/Rd = 5.1, or 2.3 times stage 2's own gain. Rc sits in series with OTA2's input at low frequency and sees the same gain. Ra, Rb and Rd alone give 217, 146 and 201 electrons, about 330 together. A hand estimate with ideal amplifiers, scaled to the typical noise run, reaches 400 only with these three near half their value, so stage 1 would drive about 6.5 kohm (130 uA at full scale), Cx would approach 150 pF, and OTA2 would need about three times its original current. A larger Cx also pushed stage 1 against its ceiling at ``ss_low`` (see ``shaper-stage2-noise-third.rst``).

A unity-gain Sallen-Key stage gives OTA2 a noise gain of one, but it does not invert. Stage 3 would then have to be non-inverting too, and its gain resistor would have to return to vref, which is a 10 Mohm and 40 pF node that feeds only gates. A low-noise reference buffer for that return would cost more current than the shaper has left.
