Peak detector fold devices in triode
====================================

The first cascode bias diodes left the fold devices at 0.1 V or less, in triode, and the OTA gain was 41 to 58 dB. The pfet_01v8 needs about 1.14 V of source-gate voltage at 20 uA, and the bias diodes were resized for it. The gain at the lowest input common mode is still short of the planned 66 dB.

While the cell was first built, its ``ib`` pin was left off the bias diode, so the whole block drew only the 10 uA reference. The operating-point check showed it.

These figures are from `benches/pd_error.sp`, `benches/pd_loop.sp` or an open-loop deck of the detector, run by hand with ngspice at the corner named.
