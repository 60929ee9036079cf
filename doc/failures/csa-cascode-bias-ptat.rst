Load margin against cascode headroom
====================================

The load's drain voltage is set by a resistor carrying a copy of the bias current, so it rises with temperature as the bias current does. The headroom that the load shares with the PMOS cascode is the input device's source-gate drop less the follower's gate-source drop, about 0.41 to 0.44 V at every corner.

With the load given 100 mV more margin at slow_cold (0.140 V, from 0.036 V), the cascode keeps 0.034 V at fast_hot and falls into triode by 0.035 V at slow_cold with 1.9 V and 70 C (``signoff sim signoff/epihold.toml csa_op --corner slow_cold --at vdd=1.9 --at temp=70``). A wider cascode (16, then 32 fingers) and a wider load (16 fingers) gave the 0.034 V at fast_hot, and a shorter shift resistor costs the load its margin at slow_cold.

A shift that does not rise with temperature, or more headroom at node B, is still needed. The open-loop gain and phase margin at the three corners are unchanged (88 to 92 dB, 75 to 79 degrees).
