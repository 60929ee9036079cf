Track loop margin at 15 nA, sixth attempt
=========================================

A lead resistor was placed between the hold capacitor and a new node, `sense`, which the OTA's non-inverting input and the mirror output share. The reset switch and the kick capacitor stayed on the capacitor's side. The resistor was a res_high_po of 0.35 by 23 um (24 kohm at typical), so that it follows 1/gm of the OTA through the bias generator's own res_high_po, with its zero near 3.3 MHz. It was drawn from the kit's generator at the right end of the capacitor row, its ends raised on metal2 to the last channel's tracks, and `sense` and `hold` ran side by side between the vss and vdd tracks. DRC, LVS and extraction passed.

The margin closed. With the tracks of `diode` and `amp` moved next to the row as well (below), `pd_loop` gave on the extracted layout:

============================  =====  ======  =====  ======  ====
Corner                        15 nA  100 nA  1 uA   3.4 uA  read
============================  =====  ======  =====  ======  ====
typical                       65.7   70.9    63.9   98.9    74.2
slow_cold                     65.9   81.4    91.7   132.6   84.8
fast_hot                      60.1   67.1    54.1   75.1    69.8
fast_hot, vdd = 1.7 V         59.7   69.4    58.5   80.2    78.9
ss_low                        49.7   80.0    91.8   114.1   88.5
ff_high                       72.8   67.7    62.8   100.7   76.6
============================  =====  ======  =====  ======  ====

The held peak failed. Without mismatch, `pd_error` read -7.3 mV at typical, -9.3 mV at slow_cold and -9.4 mV at `ss_low` (hand runs of the bench on the extracted netlist). The resistor lies in the feedback path. The loop holds `sense` at the input, so `hold` lags by the charging current times R, and the hold node's tracking time constant grows from CH/(gm K), about 26 ns, to CH (1/(gm K) + R), about 74 ns. Near a peak the lag grows with the square of that constant. A shorter resistor trades one row against the other, and no length meets both. At 0.35 by 4 um (5 kohm) the margin at 15 nA was 26.7 deg at `ss_low` and 39.9 deg at typical, while `ss_low` already read -3.1 mV without mismatch. A higher resistance is also bounded by the 1 uA case at fast_hot, which fell to 41 deg at 0.35 by 28 um because the loop gain above the zero, gm K R, exceeds one.

The resistor was therefore removed. A zero in the forward path, which leaves the tracking constant alone, is the remaining fix. One form is a derivative term in the current that reaches CH, so the diode pole is bypassed above a few MHz.

Placing the tracks of `diode` and `amp` first in each channel, next to the devices, cut their wiring from 30 to 19 fF and from 46 to 38 fF. Without the resistor it gave 29.9 deg at typical, 31.2 at slow_cold, 25.2 at fast_hot, 25.5 at fast_hot with vdd at 1.7 V and 18.2 at `ss_low` (before: 24.4, 25.4, 19.5, 19.8 and 11.8). It was not kept, because in the 16-sample runs of `pd_error`, with a top case at 1.39 V at every corner, it raised the worst sample at slow_cold from 3.60 to 4.06 mV and at `ss_low` from 3.40 to 3.99 mV. The cause of that rise has not been traced. The margins come from `signoff sim signoff/epihold.toml pd_loop --corner C` (with `--at vdd=1.7`) and `signoff sim crossings/crossings.toml pd_loop --corner ss_low`.
