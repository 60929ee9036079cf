Peak detector input switch kicked the input at track start
==========================================================

The input switch opened in the gap cycle before track, and the inverting input drifted about 10 mV. When the switch closed, its fast gate edge put a 16 mV spike of about 40 ps on ``in`` through the 1 kohm source, so a trigger with no input read 15 to 24 mV low in the mismatch run. The switch now opens only for read. The bench takes the input peak ahead of the 1 kohm source, because the detector's own switching still moves ``in`` by 1 to 2 mV for a few nanoseconds.

These figures are from `benches/pd_error.sp`, `benches/pd_loop.sp` or an open-loop deck of the detector, run by hand with ngspice at the corner named.
