Larger full-scale step at fast_hot
==================================

The amplifier's output was given a 0.41 V full-scale step (Cf 2.71 pF in high gain, 10.84 pF in low gain, Rf 7.37 Mohm, Cpz 22.6 pF, Rpz 885 kohm, stage 1 unchanged), with the idle level raised by a level shift (``csa-idle-level-shift.rst``), so that the stage-1 lines fall at the input. At typical the noise bench gave 1348 electrons and the whole channel met its rows, and the 30 us pulse train held 0.12% at slow_cold with the output down to 0.236 V. At fast_hot the high-gain full-scale peak fell to 815 mV against 886 mV in low gain, and the shaper output kept a tail of 1.6% of the peak 5 us after it, with a 3 us time constant (``signoff sim signoff/epihold.toml pulse --corner fast_hot``, return 0.81% against 1%).

Cause
-----

The output's range is node B's range, from the NMOS cascode's edge above the fold node to the PMOS cascode's edge below the load. The fold node sits one PTAT drop above the fold sink's 0.6 V degeneration, and both drops rise with temperature. At fast_hot the fold node is at 1.03 V and the NMOS cascode needs 0.13 V, so node B cannot go below 1.16 V. The PMOS side stops it at 1.52 V, which leaves 0.37 V for the whole excursion. The step of 0.46 V that 0.41 V becomes at low MIM needs 0.51 V at 110% and 0.53 V with the pile-up of the 30 us train. The amplifier then runs out of loop gain at the bottom of the pulse, part of the charge waits on the detector, and Rf drains it over a few microseconds.

Range of node B at the operating point, from ``op`` runs of the amplifier at each corner:

=========  ===========  ===========  ==========
Corner     Fold node    Lowest B     Range of B
=========  ===========  ===========  ==========
typical    0.88 V       0.98 V       0.50 V
slow_cold  0.73 V       0.81 V       0.64 V
fast_hot   1.03 V       1.16 V       0.37 V
=========  ===========  ===========  ==========

The plan's range of 0.2 V above vss to 0.85 V below vdd holds only at slow_cold. The fold sink needs its drain about 0.16 V above its source, so the fold node cannot simply be lowered at fast_hot. The built channel's step of 0.30 V already reaches the bottom of this range at fast_hot in high gain (888 mV against 908 mV in low gain).

Fix
---

The step stays at 0.30 V, so Cf, Rf, Cpz and Rpz are unchanged. A larger step needs a fold bias whose drop does not rise with temperature, or a lower degeneration drop with its noise paid elsewhere, and wider cascodes. This is the first of the recorded attempts at the stretch noise row.
