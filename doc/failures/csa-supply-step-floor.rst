Supply steps between the input and the shaper
=============================================

With the detector returned to ``vdd_input``, a 1 mV step on ``vdd`` reads as 171 electrons at typical, but the same step on ``vdd_input`` reads as 27,980 electrons and on ``vss`` as 36,428 electrons, against 1500 allowed (``signoff sim signoff/epihold.toml supply_step --corner typical``, before the bias change of the amplifier).

The input device holds ``in`` a fixed source-gate drop below ``vdd_input``, and the feedback capacitor then carries ``out`` along, so a step between ``vdd_input`` and the shaper's reference (``vss`` and ``vref``) reaches the shaper as a charge of Cf times the step. In high gain this is 3.7 fC, about 23,000 electrons per millivolt, whatever the amplifier's bias does. The figures above exceed this floor by the shaper's own supply rejection.

No fix is made in the amplifier. The floor goes only if the shaper's input reference moves with ``vdd_input``, or if ``vdd_input`` is kept quiet against ``vss`` by the board and by decoupling on the chip. The row stays open.
