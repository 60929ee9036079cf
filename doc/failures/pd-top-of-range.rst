Held peak at the top of the input range
=======================================

The top case of `benches/pd_error.sp` is 110% of the corner's full scale above a constant baseline of 0.39 V. The shaper's baseline no longer follows vref (0.377 to 0.401 V at typical, slow_cold, fast_hot, `ss_low` and `ff_high` in the pulse bench), and its highest peak at 110% of full scale is 1.39 V at fast_hot and `ss_low`. The bench's top case therefore reaches 1.40 V at `ss_low` and fast_hot and 1.19 V at slow_cold.

At `ss_low` this case is held 3.64 mV low in the worst of 16 mismatch samples, against 3 mV, and 5 samples are outside. The full-scale case there (1.31 V) reads -2.48 mV in the same sample. The other corners meet the row, at 1.23 mV at typical, 1.71 mV at slow_cold and 1.66 mV at fast_hot. These come from `signoff sim crossings/crossings.toml pd_error --corner ss_low --samples 16` and `signoff sim signoff/epihold.toml pd_error --corner C --samples 16` on the extracted layout.

In the worst sample, the lag at the end of track is -3.0 mV and the step as read starts is -0.6 mV. The lag at a peak grows with the square of the ratio of the loop's tracking time constant to the peaking time, and at `ss_low` the slow devices meet the shortest peaking time (low passives). With a top case held at 1.39 V at every corner, slow_cold, whose devices at 1.7 V and -20 C are those of `ss_low`, also fails at 3.60 mV.

The earlier suspect was headroom in the output stage. At 1.45 V on a 1.7 V supply the pfet input pair is near cut-off, and in read the output cascode xmcp2 has little room because the fold sources sit about 0.25 V below vdd. The operating points have still not been traced device by device. The fix is either more headroom in the output stage or a shorter tracking time constant near the peak, and neither is made yet.
