Supply steps between the input and the shaper
=============================================

With the detector returned to ``vdd_input``, a 1 mV step on ``vdd`` reads as 171 electrons at typical, but the same step on ``vdd_input`` reads as 27,980 electrons and on ``vss`` as 36,428 electrons, against 1500 allowed (``signoff sim signoff/epihold.toml supply_step --corner typical``, before the bias change of the amplifier).

The input device holds ``in`` a fixed source-gate drop below ``vdd_input``, and the feedback capacitor then carries ``out`` along, so a step between ``vdd_input`` and the shaper's reference (``vss`` and ``vref``) reaches the shaper as a charge of Cf times the step. In high gain this is 3.7 fC, about 23,000 electrons per millivolt, whatever the amplifier's bias does. The figures above exceed this floor by the shaper's own supply rejection.

No fix is made in the amplifier. The floor goes only if the shaper's input reference moves with ``vdd_input``, or if ``vdd_input`` is kept quiet against ``vss`` by the board and by decoupling on the chip. The row stays open.

With vref taken from a replica of the amplifier's level, ``signoff sim signoff/epihold.toml supply_step --corner typical`` gives 379 electrons on ``vdd``, 27,986 on ``vdd_input`` and 36,857 on ``vss``. The replica sits behind the 400 Hz reference filter, so it adds nothing in the shaping band.

Note that the row cannot be met on all three pins as the bench measures it. Every element of the channel returns to one of the three supply pins, so a 1 mV step on all three together moves ``shaper_out`` by exactly 1 mV against the bench's ground, and the three single-pin responses add up to that step at every instant. In high gain 1 mV at the output is about 8,600 electrons, so at least one pin must read 2,900 electrons or more 10 us after its step. The ``vss`` figure today is the ``vdd_input`` figure plus this 8,600-electron translation. A meaningful figure takes the output against the pin that the next stage and the readout use as ground (``vss``), which makes the ``vss`` response the negative sum of the other two.

Returning the shaper's references (vref's filter capacitor, Cx, Rt and the output filter) to ``vdd_input`` only moves the translation to the ``vdd_input`` pin (8,600 electrons against the bench's ground). The charge Cf times the step can only be removed ahead of stage 1, by a differential stage 1 that takes ``csa_out`` against a replica of the amplifier's level which follows ``vdd_input`` in the band (a node held to ``vdd_input`` by a capacitor and set at DC through a filter). That needs a matched Cpz, C1, Rpz and R1 on OTA1's positive input (about 40 pF more), and R1 and Rpz then add their noise twice, about 80 electrons at fast_hot where the noise row has 105 electrons left. It was not built in this round.
