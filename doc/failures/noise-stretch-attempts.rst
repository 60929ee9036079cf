Stretch noise row, three attempts
=================================

The stretch row asks for at most 1000 electrons at 75 pF in high gain at every corner. The channel started at 1367, 1287 and 1434 electrons at typical, slow_cold and fast_hot, with the shaper's lines above the whole front end's. Three attempts were made and recorded. None reached the row, and the best figures are those of the present netlists.

Attempts
--------

First, a larger full-scale step at the amplifier's output, 0.41 V instead of 0.30 V, so that the stage-1 lines fall at the input (``csa-step-fast-hot-floor.rst``). It gave 1348 electrons at typical, but at fast_hot node B has only 0.37 V of range above the fold node, so the high-gain full-scale pulse was compressed by 8% and left a 0.8% tail. The step was returned to 0.30 V, and the level shift was later removed as well (``csa-idle-level-shift.rst``).

Second, stage 2 at lower noise (``shaper-stage2-noise-second.rst``, ``shaper-stage2-noise-third.rst`` and ``shaper-stage2-noise-floor.rst``). Rc went from 12.6 to 6 kohm with Cx and Cf raised at the same f0 and Q, and OTA2's input stage was doubled with the current taken from OTA3's tail. Stage 2 fell from 788 to 626 electrons at typical. Below that, OTA2's input noise reaches stage 2's output with the gain 1 + Rb/Ra + Rb/Rd of 5.1 that the level shift through Rd sets, whatever the impedance level.

Third, the copy network on stage 1's positive input at half its impedance (copies of Rpz and R1 twice as wide, copies of Cpz, C1 and the blocking capacitor doubled), since the copy of R1 adds as much noise as R1 itself. The noise fell from 1296 to 1269 electrons at typical and from 1407 to 1376 at ``ff_high``, but the copy's return current into vref doubled, and the supply-step row went from 1239 to 2103 electrons at slow_cold and from 1390 to 1728 at ``ss_low``. It was not kept. Raising the degeneration of OTA1's load (its resistors twice as long) took OTA1 from 365 to 329 electrons and the total by 9 electrons only, and cost 60 mV of headroom at typical, so it was not kept either.

Best figures
------------

``signoff run signoff/epihold.toml`` on the present netlists gives 1290, 1209 and 1359 electrons at typical, slow_cold and fast_hot, and ``make crossings`` gives 1402 at ``ff_high`` and 1400 at slow_cold with 70 C. ENC with no detector capacitance is 1000, 976 and 1007 electrons, so the row is out of reach at every corner with the present shaper, whatever the detector.

What it would take
------------------

At typical the input device gives 727 electrons, the fold sink 281, Rf 238 and the amplifier's other devices 262, about 880 electrons for the front end. A channel of 1000 electrons at fast_hot (about 950 at typical) leaves about 450 electrons for the whole shaper, against 1020 now (stage 2 626, R1 and its copy 492, OTA1 365, OTA3 291, the stage-3 resistors 266). That needs stage 2 without the gain of its level shift, a stage-1 reference of low impedance so that the copy network can be made quieter, and about twice the present current in OTA1 and OTA3, which the 2.95 mW cap does not allow.
