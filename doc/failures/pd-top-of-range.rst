Held peak at the top of the input range
=======================================

The top case of `benches/pd_error.sp` is 110% of the corner's full scale above a constant baseline of 0.39 V. The shaper's baseline no longer follows vref (0.377 to 0.401 V at typical, slow_cold, fast_hot, `ss_low` and `ff_high` in the pulse bench), and its highest peak at 110% of full scale is 1.39 V at fast_hot and `ss_low`. The bench's top case therefore reaches 1.40 V at `ss_low` and fast_hot and 1.19 V at slow_cold.

At `ss_low` this case is held 3.64 mV low in the worst of 16 mismatch samples, against 3 mV, and 5 samples are outside. The full-scale case there (1.31 V) reads -2.48 mV in the same sample. The other corners meet the row, at 1.23 mV at typical, 1.71 mV at slow_cold and 1.66 mV at fast_hot. These come from `signoff sim crossings/crossings.toml pd_error --corner ss_low --samples 16` and `signoff sim signoff/epihold.toml pd_error --corner C --samples 16` on the extracted layout.

In the worst sample, the lag at the end of track is -3.0 mV and the step as read starts is -0.6 mV. The lag at a peak grows with the square of the ratio of the loop's tracking time constant to the peaking time, and at `ss_low` the slow devices meet the shortest peaking time (low passives). With a top case held at 1.39 V at every corner, slow_cold, whose devices at 1.7 V and -20 C are those of `ss_low`, also fails at 3.60 mV.

At 1.4 V on a 1.7 V supply the pfet input pair is cut off, and in read the output cascode xmcp2 has 69 mV across it, because the fold sources sit about 0.23 V below vdd (schematic, `ss_low`, no mismatch). After the peak, hold also falls about 2.4 mV during track while the input falls, because the hold-side nfet of the pair takes the whole tail current and pulls its source down through its gate capacitance. Part of that returns as read starts.

Three changes were tried on the schematic with 16 samples at `ss_low` (`signoff sim crossings/crossings.toml pd_error --corner ss_low --samples 16 --schematic`), against 5.05 mV for the design as it stood:

- A wider cascode bias diode (xmb4 from 1 to 3 um), which gives the output cascode more room in read, read 7.27 mV, because the fold sources then lose theirs.
- Narrower input pairs (28 instead of 40 um), for less gate charge against hold, read 5.31 mV.
- A fourth unit in the nfet pair's tail (40 instead of 30 uA), which raises the pair's transconductance where it works alone, read 1.79 mV.

The fourth tail unit alone met the row, but a reading of the split figures showed why: without mismatch at `ss_low` the lag at the end of track was -27.2 mV and the step as read starts +26.2 mV. With 40 uA in the tail and 40 uA in each fold source, the hold-side fold node starves as the pair switches after the peak, falls, and pulls hold down through the device's gate-drain capacitance. Read steps it back. That is the cancellation that finding D3 of the design review rules out, so each fold source now has a fifth unit (50 uA). The lag and step without mismatch are then -2.9 and +1.8 mV at `ss_low` on the schematic, as before the change.

With the fourth tail unit, the fifth fold units and the lvt switches of `doc/failures/pd-output-switch-midrail.rst`, the extracted layout reads 1.85 mV at `ss_low` over 16 samples (`signoff sim crossings/crossings.toml pd_error --corner ss_low --samples 16`), and 1.74, 1.55 and 2.26 mV at typical, slow_cold and fast_hot (`signoff sim signoff/peak_detector.toml pd_error --corner typical,slow_cold,fast_hot --samples 16`), where the empty trigger is now the worst case. The track loop's margin at 15 nA falls from 24.4, 25.4 and 19.5 degrees to 20.4, 20.1 and 16.2 degrees (`signoff sim signoff/epihold.toml pd_loop`), because the loop crosses higher. That row was already open, and 100 nA keeps at least 46.8 degrees. Channel power at typical rises to 2.955 mW (`signoff sim signoff/epihold.toml channel --corner typical`).
