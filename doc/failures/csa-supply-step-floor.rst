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
