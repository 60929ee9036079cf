Supply steps between the input and the shaper
=============================================

With the detector returned to ``vdd_input``, a 1 mV step on ``vdd`` reads as 171 electrons at typical, but the same step on ``vdd_input`` reads as 27,980 electrons and on ``vss`` as 36,428 electrons, against 1500 allowed (``signoff sim signoff/epihold.toml supply_step --corner typical``, before the bias change of the amplifier). With vref taken from a replica of the amplifier's level, the same run gave 379, 27,986 and 36,857 electrons.

The input device holds ``in`` a fixed source-gate drop below ``vdd_input``, and the feedback capacitor then carries ``out`` along, so a step between ``vdd_input`` and the shaper's reference (``vss`` and ``vref``) reaches the shaper as a charge of Cf times the step. In high gain this is 3.7 fC, about 23,000 electrons per millivolt.

Measuring against vss
---------------------

The bench first took ``shaper_out`` against its own ground. Every element of the channel returns to one of the three supply pins, so a step of all three together moved the output by exactly the step, and at least one pin had to read 2,900 electrons or more. The peak detector and the readout use ``vss`` as ground, so the bench now takes ``shaper_out`` less ``vss``. It also steps all three pins together and prints ``supply_step_common_e``, which should be zero. It reads 145 to 165 electrons (about 0.02 mV at the output), which is the bench's own floor at ``reltol=1e-4``.

Differential first stage
------------------------

OTA1's positive input (``ref1``) was moved from ``vref`` to a copy of the stage-1 networks. A copy of Cpz runs from ``vdd_input`` to ``ref1``, a copy of R1 and C1 from ``ref1`` to ``vref``, and a copy of Rpz from ``ref1`` to a node that a 43.6 pF capacitor holds to ``vdd_input``. That capacitor keeps ``ref1`` at vref at DC, so the baseline is unchanged. A step common to ``csa_out`` and ``vdd_input`` then moves both OTA1 inputs alike. The copy adds about 84 pF of MIM and raises the noise by about 40 electrons at every corner.

``signoff sim signoff/epihold.toml supply_step --corner typical,slow_cold,fast_hot`` gave:

============  ======  ==========  =====
Corner        vdd     vdd_input   vss
============  ======  ==========  =====
typical       403     4,195       3,903
slow_cold     347     4,735       4,469
fast_hot      661     4,145       4,221
============  ======  ==========  =====

The figures are in electrons per 1 mV step, against 1500 allowed. The ``vss`` figure is now close to the ``vdd_input`` one, as it should be, since a step on ``vss`` alone is a step of both other pins the other way.

What is left
------------

Two effects remain, and neither is in stage 1.

The amplifier puts charge of its own on Cf. For a 1 mV step on ``vdd_input``, ``csa_out`` rises 1.185 mV and then decays with Rf Cf, so about 0.68 fC (4,300 electrons) has reached Cf. The shaper cannot tell this charge from a signal. About half comes from the input device. Its drain (the fold node) stays with ``vss``, so its source-drain voltage changes by the step, and its source-gate voltage moves 4.5 uV per mV (gm/gds of about 220). Across the 75 pF detector that gives 0.34 fC. The rest comes from capacitance between ``in`` and nodes that stay with ``vss``. A hand-run deck with stage 1's copy network returned to an ideal source at vref still read 5,125 electrons on ``vdd_input`` at typical. This includes a short doublet from the amplifier's loop, because ``csa_out`` follows the step about 150 ns after ``ref1``. This floor can only be removed in the amplifier. One way is to cascode the input device with a PMOS whose gate is biased from ``vdd_input``, so that the input device's source-drain voltage and the charge on its gate no longer depend on ``vss``.

vref is a high-impedance node (10 Mohm and 40 pF). The copy network's return current is about 40 fC per mV, and it lifts vref by up to 0.6 mV. This peaks about 50 us after the step and decays over milliseconds through the vref filter. The output then sits 0.54 mV (4,700 electrons) above its baseline from 20 to 100 us (hand-run deck of 400 us at typical). Within the bench's 10 us window, this rise partly cancels the amplifier's own response. For the same reason, ``vdd_input`` now reaches vref between about 100 Hz and 10 kHz through the copies of Cpz and of the blocking capacitor. A stage-1 reference with a low impedance is needed, either a buffer of vref in the shaper or a lower-impedance vref from the bias generator. A buffer would have to stay under about 11 nV/rtHz to keep the noise row, and it costs about 20 uA, against 44 uA left in the power row.

The row stays open.

Cascoded input device and buffered reference, not kept
------------------------------------------------------

A third attempt cascoded the input device with a PMOS whose gate was held to ``vdd_input`` through a filtered bias, so that the input device's drain followed ``vdd_input``, and returned the copy of R1 to a two-stage follower of vref (about 22 uA) instead of vref itself. The amplifier's own charge after a 1 mV step on ``vdd_input`` fell from 185 to 33 uV at ``csa_out``, and the worst pin read 2,949, 3,160 and 2,892 electrons at typical, slow_cold and fast_hot (``signoff sim signoff/epihold.toml supply_step --corner C``). What was left was the amplifier's closed-loop delay of about 85 ns, which the copy network does not have, so a 1 mV, 85 ns pulse still reached stage 1.

The attempt was reverted because it broke binding and project rows at the crossings. The follower and the cascode's bias added about 50 electrons of noise, which took the noise row to 1,543 electrons at slow_cold with 70 C and 1,542 at ``ff_high`` (against 1500), and the cascode's drop took the shaper headroom at ``ss_low`` to 89 mV (against 100). Without it, the same crossings read 1,491 and 1,493 electrons and 106 mV (``signoff sim signoff/epihold.toml noise --corner slow_cold --at temp=70``, ``signoff sim crossings/crossings.toml noise --corner ff_high`` and ``... pulse --corner ss_low``). A fix of the delay mismatch needs a filter ahead of the copy of Cpz and room in the noise row, which stage 2 (about 890 electrons at those crossings) would have to give first.

Fourth attempt, amplifier referred to vdd_input and a larger vref capacitor
---------------------------------------------------------------------------

The fourth attempt moved two of the amplifier's AC returns from ``vss`` to ``vdd_input`` and enlarged the vref capacitor. No current, no transistor and no resistor was added, so power and loop margins stay as they were. Three changes are kept:

- The NMOS cascode's gate filter capacitors (``xncas_c*``, 14 pF) return to ``vdd_input``. The fold node follows that gate, so it now follows ``vdd_input`` above about 2 kHz (0.84 mV per mV at typical). The input device keeps its source-drain voltage through the step, and the overlap between its gate and the fold node no longer carries charge onto the input.
- The compensation capacitors at node B (``xcc*``, 18.2 pF) return to ``vdd_input``. Node B, and ``out`` through the follower, then move with a step on ``vdd_input`` at once, as ``in`` does through the detector, instead of after the loop's delay. The low-gain compensation still switches to ``vss``.
- The vref filter in the bias generator has 240 pF (132 units) and two 2.5 Mohm sections in place of 40 pF and four sections. The copy network on stage 1's reference returns about 40 fC per millivolt into vref, and the shaper's baseline follows vref (0.92 of it at typical). After power-up vref now settles with a time constant of 1.2 ms instead of 400 us. A single 2 Mohm section with 200 pF would have kept 400 us, but it raised the bias noise from 130 to 150 electrons at fast_hot and from 112 to 144 at slow_cold with 70 C, which took the noise row to 1,495.8 electrons there.

The changes were first measured one at a time at typical with a hand-run copy of ``benches/supply_step.sp`` that also saved ``csa_out``, ``ref1``, vref and the fold node. In the table, the lag is ``csa_out`` less ``vdd_input`` 30 ns after the end of the 20 ns edge, and the own charge is the same difference 0.5 us after the step.

===========================================================  ===========  ========  ===========
Design                                                       Worst pin    Lag       Own charge
===========================================================  ===========  ========  ===========
Before this attempt                                          4,234 e      -544 uV   +184 uV
Cascode gate filter to ``vdd_input``                         5,530 e      -654 uV   +6 uV
Same, and node B to ``vdd_input``, 200 pF on vref            1,277 e      -129 uV   +3 uV
===========================================================  ===========  ========  ===========

Removing the amplifier's own charge made the worst pin worse at first, because that charge had partly cancelled the doublet from the closed-loop lag (a mean delay of 84 ns, taken as the area between ``csa_out`` less ``vdd_input`` and the step). After the step vref rose by 0.51 mV within the bench's 10 us window with 40 pF, 0.26 mV with 120 pF and 0.21 mV with 160 pF, and the worst pin was then set by the end of the window.

Lag filter ahead of the copy of Cpz, not kept
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before node B was moved, the copies of Cpz and of the blocking capacitor were fed from ``vdd_input`` through 1.8 kohm of res_high_po with 40 pF of MIM to ``vss`` (84 ns). Stage 1's peak after the step fell from 2.1 mV to 0.44 mV, and the resistor added about 107 electrons in quadrature (1,376.7 against 1,373.5 at typical). With 200 pF on vref the worst pin read 1,077, 1,251 and 1,018 electrons at typical, slow_cold and fast_hot. With vref held by an ideal 2 nF in the hand-run deck, it read 686 electrons at typical and 493 at slow_cold.

The filter was reverted because the copy of Cpz then sits in series with the filter capacitor, which loosens ``ref1`` at high frequency. Stage 1 rose 1.6 mV higher on a high-gain pulse at 110% of full scale, and the shaper headroom at ``ss_low`` fell from 100.2 to 98.6 mV (against 100, ``signoff sim crossings/crossings.toml pulse --corner ss_low``). With 80 pF and 0.9 kohm it read 99.4 mV, and the worst pin at typical read 1,215 electrons. Moving node B's capacitors does the same job with no part in stage 1.

Results
~~~~~~~

The row is met at the three corners (``signoff sim signoff/epihold.toml supply_step --corner C``). Of the crossings, only two were rerun. It reads 1,354 electrons at slow_cold with 70 C (``signoff sim signoff/epihold.toml supply_step --corner slow_cold --at temp=70``) and 1,523 at ``ss_low`` (``signoff sim crossings/crossings.toml supply_step --corner ss_low``), which still misses. Figures are electrons per 1 mV step, against 1500 allowed:

============  =====================  =====================  =====================
Corner        vdd                    vdd_input              vss
============  =====================  =====================  =====================
typical       457 (before 452)       1,182 (before 4,234)   897 (before 3,905)
slow_cold     467 (before 463)       1,393 (before 4,816)   1,026 (before 4,463)
fast_hot      481 (before 476)       1,009 (before 4,119)   760 (before 4,222)
============  =====================  =====================  =====================

The other rows were run on the same netlists, before and after:

====================================================  =====================  =====================
Row and command                                       Before                 After
====================================================  =====================  =====================
``noise --corner typical``                            1,373.5 e              1,370.5 e
``noise --corner slow_cold``                          1,292.6 e              1,289.9 e
``noise --corner fast_hot``                           1,441.6 e              1,438.5 e
``noise --corner slow_cold --at temp=70``             1,490.2 e              1,487.0 e
crossings ``noise --corner ff_high``                  1,497.7 e              1,494.5 e
``channel --corner typical``, power                   2.944 mW               2.944 mW
crossings ``pulse --corner ss_low``, headroom         100.2 mV               100.2 mV
``pulse``, headroom at typical, slow_cold, fast_hot   221.5, 221.4, 151.5    221.8, 221.5, 152.4
``csa_loop``, phase margin at the three corners       73.7, 75.0, 72.8       73.7, 75.0, 72.8
``shaper_loops``, phase margin at the three corners   77.5, 85.5, 71.2       77.5, 85.5, 71.2
====================================================  =====================  =====================

Commands are ``signoff sim signoff/epihold.toml BENCH ...`` and ``signoff sim crossings/crossings.toml BENCH ...``. The noise falls by about 3 electrons because the larger vref capacitor lowers the bias generator's share (from 123 to 99 electrons at typical). Peaking time and return to baseline moved by at most 0.002 us and 0.001%.

What is left
~~~~~~~~~~~~

The ``vdd_input`` pin is still the worst, with about 110 electrons of margin at slow_cold. Two parts remain. Node B keeps a little capacitance to ``vss`` and ``vdd`` (cascode junctions, the follower's gate and the wiring), so ``csa_out`` still trails ``vdd_input`` by about 0.13 mV 30 ns after the edge. vref still rises by about 0.17 mV in the window with 200 pF (hand-run deck), because the copy network's return current has nowhere else to go. A lower-impedance stage-1 reference would remove the second part, but it needs current that the power row does not have. In low gain the extra compensation still switches to ``vss``, and this bench does not cover that mode.

On the final netlists
~~~~~~~~~~~~~~~~~~~~~

The fourth attempt was measured with the amplifier's output shifted to the top of its range, which was later removed (``csa-idle-level-shift.rst``), and with 10 compensation units. On the final netlists (no shift, follower sink at 135 uA, 10.5 units at node B) ``signoff sim signoff/epihold.toml supply_step --corner C`` gives 998, 1,141 and 1,021 electrons on the worst pin at typical, slow_cold and fast_hot, so the row is met. ``make crossings`` gives the crossings in ``doc/crossings.md``. At slow_cold with 70 C the row misses with 1,631 electrons, because there the PMOS cascode idles only about 6 mV beyond saturation (the input's level is high and vdd is 1.7 V), and the amplifier's loop gain at its idle point is low.
