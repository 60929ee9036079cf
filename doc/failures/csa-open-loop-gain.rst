Charge amplifier open-loop gain short of 80 dB
==============================================

The first amplifier gave 72 dB, because the PMOS load was in triode and the 0.5 um cascodes had little output resistance. Longer and wider cascodes and loads gave 82.9 dB at typical but 77.7 dB at fast_hot. Widening the follower from 160 to 480 um lowered node B by about 50 mV, and the gain is now 85 dB at typical and 82 dB at fast_hot.

The gains are from `benches/csa_loop.sp` run by hand with ngspice at the corner named.
