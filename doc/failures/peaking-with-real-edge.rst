Peaking time long with the amplifier's own edge
===============================================

The shaper was first tuned to 1.224 us against an ideal 150 ns input edge, timed from the middle of that edge. With the charge amplifier in front, peaking time is timed from the middle of the detector pulse, and the amplifier's rise adds about 90 ns. The pulse bench gave 1.31 us at typical and 1.62 us at slow_cold, over the 1.6 us limit.

Every shaping resistor except Rpz was shortened by 7%, which keeps each stage's gain and moves the poles up together. ``signoff sim signoff/epihold.toml pulse`` then gave 1.24 us at typical, 1.53 us at slow_cold and 0.99 us at fast_hot.
