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

Input cascode and buffered stage-1 reference
--------------------------------------------

Both causes above were then taken on. A PMOS cascode (``xcascode_in``, 1000/0.5) now sits between the input device and the fold node. Its gate is biased from ``vdd_input`` by a diode of the same current density and a 0.3 V drop (``xicas_*``, 5 uA from the follower sink's reference), and its filter capacitors return to ``vdd_input``. The input device keeps 0.22 V across it at typical, and the cascode 0.70 V. The copy of R1 now returns to ``vref_low``, a two-stage follower of vref in the shaper (``xbuf_*``, about 22 uA from OTA1's bias diode), and the copy of C1 returns to ``vss``, so that the follower sees no edge current.

With the cascode alone, ``csa_out`` less ``vdd_input`` settles 33 uV above its baseline after a 1 mV step on ``vdd_input``, against 185 uV before, so the amplifier's own charge is down to about 0.12 fC (760 electrons). The bench read 4,975 electrons on ``vdd_input``, because the vref rise that used to cancel part of the response was still there. With the follower added, it read 352, 2,950 and 2,631 electrons on ``vdd``, ``vdd_input`` and ``vss`` (``signoff sim signoff/epihold.toml supply_step --corner typical``), and the noise rose from 1,434 to 1,481 electrons at fast_hot. Most of that rise is the follower's input pair (about 200 electrons in quadrature) and its mirror resistors (about 130). A filter on the follower's PMOS bias now removes its bias copy (about 90). With that filter, ``signoff sim signoff/epihold.toml supply_step --corner typical,slow_cold,fast_hot`` gave:

============  ====  ==========  =====
Corner        vdd   vdd_input   vss
============  ====  ==========  =====
typical       370   2,949       2,614
slow_cold     321   3,160       2,874
fast_hot      589   2,892       2,341
============  ====  ==========  =====

The noise row then read 1,417, 1,349 and 1,476 electrons at the same corners.

What is left
------------

A hand-run deck with a 1 mV step on ``vdd_input`` at typical shows what remains. ``csa_out`` follows the step with the amplifier's closed-loop delay of about 85 ns, while the copy network moves ``ref1`` at once. The difference is a pulse of about 1 mV for 85 ns at stage 1's input, which the shaper reads as about 2,600 electrons (334 uV at the output, 0.6 us after the step). The follower also moves ``vref_low`` by up to 0.5 mV for about 0.3 us, because ``ref1`` jumps by 0.77 mV and the copy of R1 then draws 20 nA from it.

The copy network should therefore be driven through a low-pass of about 85 ns, which matches the amplifier's response. A series resistor of about 11 kohm ahead of the copy of Cpz would do it, but its thermal noise reaches stage 1 with the same gain as the amplifier's output noise and would add about a fifth to the series noise. A resistor of about 2 kohm with 36 pF to ``vss`` is quieter, but it still costs about 30 electrons, which fast_hot does not have. Room in the noise row has to be found first, for example in the follower (a larger degeneration of its mirror) or in stage 2, the largest shaper contribution (792 electrons at fast_hot).

The row stays open.
