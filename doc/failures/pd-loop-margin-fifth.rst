Track loop margin at 15 nA, fifth attempt
=========================================

On the extracted layout the track loop had less margin than the wire estimates had shown. With the first drawn floor plan, `pd_loop` gave 21.0 deg at typical, 21.4 at slow_cold, 17.1 at fast_hot and 10.5 at `ss_low` at 15 nA of rectifier current, against 45. The extraction put about 105 fF of wiring on `amp` and 28 fF on `diode`, twice the old estimates. Every track of a net that spans rows runs out to its link at the cell's right edge, and the rectifier and read switches sat at the left of two short rows, so `amp` had four long tracks beside a vdd track.

The rectifier and switch rows were merged into one row, with the devices on `amp` at its right end and the output cascodes at the right ends of their rows. This cut the wiring on `amp` to 44 fF and gave, on the extracted layout:

============================  =====  ======  =====  =====  ====
Corner                        15 nA  100 nA  1 uA   3.4 uA  read
============================  =====  ======  =====  =====  ====
typical                       24.4   59.3    80.7   84.6   74.2
slow_cold                     25.4   65.1    79.9   85.4   84.8
fast_hot                      19.5   52.3    78.4   82.7   69.9
fast_hot, vdd = 1.7 V         19.8   52.1    78.1   82.3   79.0
ss_low                        11.8   52.9    74.2   79.4   88.8
============================  =====  ======  =====  =====  ====

These come from `signoff sim signoff/epihold.toml pd_loop --corner C` (with `--at vdd=1.7` for the fourth line) and `signoff sim crossings/crossings.toml pd_loop --corner ss_low`.

The diode pole at 15 nA still sits near 1.5 MHz, below the 2 to 3 MHz crossing. Removing every wire on `amp` and `diode` from the extracted netlist gave only 43 deg at typical, so the layout alone cannot close the row. The rectifier changes below were tried on the extracted netlist by hand, at the corner named:

- A diode floor (six to twelve more diode units whose sources reach vdd through a pfet limiter of 0.2 to 0.5 uA on `bias_p`, so they are not mirrored onto hold and drop out above a few tens of nA) gave 31.7 deg at `ss_low` and 36.9 at fast_hot with twelve units and 0.2 uA. With 0.5 uA it gave 50 deg at `ss_low` with the wiring cut to a third, but the lag at the full-scale peak at slow_cold grew by 1.4 mV (`pd_error` read -2.5 mV there without mismatch), because the floor lowers the loop gain through the last millivolts before every peak.
- A mirror unit of pfet_01v8_hvt against six svt diodes gave 74 deg at typical, but its ratio falls to 1/11 to 1/60 and the full-scale edge would need about 40 uA in the diode, more than the OTA can sink.
- Output cascodes of half width gained 3 deg.

The stability that a rectifier can have at 15 nA is set by the ratio of the diode pole to the crossing, (gm_d)^2 CH / (C gm gm_k), while the lag at a full-scale peak grows with the square of CH / (gm K) at a few tens of nA. A floor or a threshold offset buys the first only at the price of the second. The remaining fix is a lead zero in the hold branch, for example a series resistance of about 15 kohm between the hold capacitor and the node that the OTA and mirror see. That needs a resistor in the layout script and a second shielded net, because a switched line beside the new node would step the hold capacitor as a line beside hold did.
