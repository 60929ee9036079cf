Charge amplifier noise over its line
====================================

The first amplifier gave 884 electrons from the input device, 548 from the fold sink and 992 from the sink's bias filter and mirror (``signoff sim signoff/epihold.toml noise --corner typical``). The input device reached only 5.6 mS at 350 uA, and the sink gate filter (1.1 Mohm, 5.45 pF, about 26 kHz) passed both its own resistor noise and the bias generator's noise into a 39 to 1 mirror.

The input device is now 3000/0.6 um at about 526 uA (8.8 mS), the sink has a 0.6 V degeneration drop, and the sink and load gates are filtered by 10 Mohm of res_high_po with 32 and 25 pF of MIM, a corner near 500 Hz. ``signoff sim signoff/epihold.toml noise --corner typical`` then gave 664 electrons for the input device, 248 for the sink and 35 for its filter and mirror. The sink was later cut to 48 units to save power (see the note on channel power). The filters take about 2.5 ms to settle after power-up.

Raising the degeneration drop of the sink alone raised the load and follower currents by about 60%, because their reference sinks share the sink gate and still had 0.3 V resistors. Every reference sink now has the same 0.6 V drop. A 30 by 30 um MOS gate capacitor found no model bin, and the gate filters use MIM capacitors in any case.
