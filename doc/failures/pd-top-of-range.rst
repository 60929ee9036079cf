Held peak at the top of the input range
=======================================

A shaper peak of 1.45 V, the highest full-scale peak (ss devices with low passives, 1.7 V, -20 C), is held 3.07 mV low in the worst of 16 mismatch samples at `ss_low`, against 3 mV. The same case reads at most -2.74 mV at slow_cold, 1.13 mV at typical and 0.40 mV at fast_hot. These come from the top case of `benches/pd_error.sp`, run with `signoff sim crossings/crossings.toml pd_error --corner ss_low --samples 16` and `signoff sim signoff/epihold.toml pd_error --corner C --samples 16` on the extracted layout.

In the worst sample, the lag at the end of track is -1.2 mV and the step as read starts is -1.9 mV, against about -2.6 and +0.4 mV without mismatch. The operating points have not been traced device by device. The likely cause is headroom: at 1.45 V on a 1.7 V supply the pfet input pair is near cut-off, and in read the output cascode xmcp2 has little room because the fold sources sit about 0.25 V below vdd. The fix is more headroom in the output stage, and it is not made yet.
