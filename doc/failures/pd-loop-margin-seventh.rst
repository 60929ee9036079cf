Track loop margin at 15 nA, seventh attempt
===========================================

This attempt added the forward-path zero that the sixth attempt left as the remaining fix. A copy of the diode current, taken by a short pfet on the diode node into a wide nfet diode, drives a MIM capacitor Cz onto hold. The copy node rises with the rectifier current, so Cz returns to hold the current that the diode node's capacitance takes from the mirror, and in weak inversion the zero follows the diode pole at every current. A pfet on ``bias_p`` keeps about 0.15 uA in the copy nfet, so the copy node holds its level when the rectifier is off and no step reaches hold at the end of track.

=======  ===================================  ==========================================
Device   Size                                 Purpose
=======  ===================================  ==========================================
xmcp     pfet 0.42/0.15 um, gate on diode     copy of the diode current, about 14 times
xmcn     nfet 8/0.5 um in two fingers         copy diode, weak inversion up to a few uA
xmc0     pfet 0.42/8 um, gate on bias_p       floor of about 0.15 uA
xcz      MIM, 3.5, 3 and finally 2.8 um       the lead, from copy to hold
=======  ===================================  ==========================================

The lead alone failed, and the design that was kept adds a common-gate buffer (below). At every size the cell passed DRC, LVS and extraction (``signoff run signoff/peak_detector.toml --only drc,lvs,pex``).

Results on the extracted layout
-------------------------------

Margins at 15 nA come from ``signoff sim signoff/epihold.toml pd_loop --corner C`` and ``signoff sim crossings/crossings.toml pd_loop --corner C``. The held-peak error is the worst of 16 mismatch samples from ``signoff sim signoff/peak_detector.toml pd_error --corner C`` and ``signoff sim crossings/crossings.toml pd_error --corner C --samples 16``. ``track_overshoot_mv`` is the overshoot of hold after a 1 mV step on the 15 nA slope, from ``pd_loop``.

=========================  =========  =========  ========  ======  =======
Figure                     typical    slow_cold  fast_hot  ss_low  ff_high
=========================  =========  =========  ========  ======  =======
Margin, before             20.4       20.1       16.2      7.3     26.0
Margin, lead 3.5 um        62.5       55.8       57.4      42.0    64.9
Margin, lead 3 um          54.3       49.8       48.6      35.3    58.8
Margin, buffer, lead 2.8   67.1       65.5       60.5      49.2    72.7
Error (mV), before         1.74       1.55       2.26      1.85    1.59
Error, lead 3.5 um         2.56       2.89       2.87      4.14    not run
Error, lead 3 um           2.07       2.51       2.28      3.78    2.42
Error, buffer, lead 2.8    1.41       1.44       1.71      2.38    1.81
Overshoot, before          0.34       0.29       0.41      0.48    0.26
Overshoot, lead 3 um       0.14       0.11       0.19      0.24    0.10
Overshoot, buffer, 2.8     0.010      0.007      0.061     0.116   0.002
=========================  =========  =========  ========  ======  =======

The lead alone closed the margin at the three corners and at ``ff_high`` and cut the overshoot by more than half, but the held-peak error rose at every corner and at ``ss_low`` passed the 3 mV limit. In the worst sample at typical with the 3 um lead, the lag on the large cases was -4.2 mV and the read step +2.3 mV.

Cause
-----

The copy path is a derivative of the diode current, so over a whole event it adds no net charge to hold, and while the loop tracks, the loop absorbs what it adds. After the peak the OTA pulls the diode node back up, but its input difference is then only a few millivolts, so this takes about 100 ns. During that time the rectifier conducts in both directions through Cz. The copy node falls to its floor and takes its charge back from hold while the input falls, and hold follows the input down. The charge is about K C_d times the diode node's swing, where C_d is about 144 fF below a few megahertz (the hold-to-diode transfer has 50 dB with its pole at 1.7 MHz, against 1.54 uS of diode transconductance at 15 nA). That is about 0.4 mV on hold for every n Vt of the diode node's swing that the zero covers. Compensation at 15 nA must cover several n Vt, so large events lose 1 to 3 mV. The 0.42/0.15 um copy device's mismatch spreads this further, which is why one sample was the worst at every corner. The uncompensated rectifier gives the same charge to the OTA instead of taking it from hold.

Variants tried by hand
----------------------

These ran by hand on the extracted netlist of the cell before this attempt, with the new devices and an estimated wire load added to it, at typical, ``ss_low`` and fast_hot and for most also at slow_cold and ``ff_high``, without mismatch:

- A pfet limiter on ``bias_p`` in series with the copy, from 0.3 to 4 uA, bounds the copy's swing. It gave 17.6 to 41.0 deg at ``ss_low``, with the nominal top case at -1.3 to -1.98 mV there. The limit that keeps the top case small also clamps the copy at 15 nA.
- A longer copy pfet with a defined ratio (6/0.5, 2/0.5 or 1/0.3 um) puts the copy node's own pole near the crossing, and gave 11.7 to 18.4 deg at ``ss_low`` and at most 36.2 at typical.
- Larger copy nfets, a copy pfet up to 1 um wide and Cz up to 4 um reached 45.9 to 52.5 deg at ``ss_low``, with the nominal top case at -2.2 to -3.8 mV at ``ss_low`` and ``ff_high``.
- A common-gate nfet between the OTA output and the diode node, with 1 uA fed into the diode node and drawn from the OTA side, halved the diode node's capacitance. Alone it gave 32.3, 32.3 and 24.6 deg and 16.4 at ``ss_low``. Its two currents came from unlike devices and differed by about 0.5 uA, which read -2.8 mV at slow_cold without mismatch. This buffer, with matched currents, is part of the fix below.
- Removing the pfet of the rectifier's series switch, so that the OTA cannot pull the diode node far up and the diode discharges through the mirror while the copy cancels it, took fast_hot to -0.9 deg at 15 nA without the copy, because the nfet alone becomes a common-gate stage near the top of the diode's range. With the copy and Cz 3 um it kept 46.3 deg at fast_hot and 52.6 at ``ss_low``, but the nominal top case still read -2.3 mV at ``ss_low`` and -2.9 mV at ``ff_high``.
- A common source resistor of 20 to 80 kohm under the diode units, which makes K grow with current, took the margin at 1 uA and above to between -19 and 45 deg.
- A mirror unit of 0.5 um instead of 1 um did not change K, because the narrow device carries as much as a 1 um unit (15 nA against 14 nA per unit at 15 nA on hold).
- An ideal negative capacitance of 40 and 70 fF on the diode node (a controlled source, not a circuit) gave only 24.9 and 30.9 deg at typical.
- With an ideal negative capacitance of 80 fF on the diode node, a lead of 2 um (about 10 fF) was enough for 46.2 to 64.5 deg at all five corners, because the lead then has only the rest of the node to cover. A negative capacitance takes no charge from hold, since it acts on the diode node before the rectifier.
- A current-mode negative capacitance was built for that: a MIM from the copy node into an nfet diode with a standing current from ``bias_p``, mirrored four times onto the diode node, with a pfet source from ``bias_p`` for the mirror's standing current. With short devices, their ratios differ by 10 to 100% (narrow-width and drain-voltage effects), the net standing current sinks from the diode node, and because the OTA cannot pull that node up to vdd, the rectifier kept charging hold (7 to 19 mV without mismatch). With long, wide units and one more source unit than sink units, the errors were at most 1.5 mV, but the mirror's gate capacitance put a pole near 3 MHz in the path, and the margins were 32.0, 33.2 and 27.6 deg and 19.5 at ``ss_low``.
- A MIM of 5 to 9 um from an nfet follower of the diode node into the OTA's fold node ``fold_n2``, so that the output cascode draws the neutralizing current without any standing current of its own, raised the crossing at 15 nA from 3.1 to 3.6 to 7.3 MHz at typical without adding phase. It gave 21.2, 13.8 and -77.5 deg at typical for 5, 7 and 9 um.

Above the diode pole the loop gain is about gm I_hold / (n Vt C_d CH w^2), in which K does not appear. The margin at 15 nA is therefore close to the angle of wd/wc less about 10 deg from poles near 30 MHz, and a smaller mirror ratio alone does not help. Of the levers that leave the crossing and the tracking speed alone, only a zero and a smaller C_d remain, and both must avoid taking charge from hold after the peak.

Fix
---

The lead has to cover only what the diode node holds, so the node was made smaller. A common-gate nfet (4/0.5 um, gate near 1.4 V from two nfet diodes) now sits between the rectifier's series switch and the diode node, so the OTA's output node, about as large as the diode node, is no longer on the diode pole. A standing current of about 4 uA at typical (3.4 to 5.0 uA over the corners, from the operating point of the extracted cell) keeps the buffer's input pole well above the crossing. It is fed into the diode node by a pfet and drawn from the buffer's input by an nfet, and both copy one nfet and pfet replica on the detector's ``ib`` (all 8/8 um), because their difference reaches the OTA as an offset in track that read does not see. With the same current in 4/4 um devices that difference spread the empty trigger's error to 2.57 mV at slow_cold, and with half the current in 8/16 um devices the buffer's pole cost about 8 degrees at ``ss_low``. The lead was then set to 2.8 um, between 49 degrees at ``ss_low`` and the charge that it returns after a peak.

The last lines of the table above come from the kept cell. At 100 nA, 1 uA and the full-scale edge the track loop has at least 66.3 degrees at the three corners and 57.2 at ``ss_low``. The row takes the smallest of the track points and read, which is now the read loop at 59.5 to 60.5 degrees everywhere except at ``ss_low``. Read had 63.7 to 71.1 degrees before, and the cause of the loss was not traced. Every supply and temperature crossing in ``doc/crossings.md`` has at least 57.9 degrees. The whole channel gives INL of 0.033, 0.059 and 0.090% of full scale (``linearity``), ``held_peak_levels`` of 1.40, 1.55 and 1.31 mV and ``model_agreement`` of at most 0.16% (``model``), with 2.973 mW at typical (``channel``). The buffer, its replica, its gate bias and the copy's floor draw about 9.7 uA at typical, which is most of the 18 uW that the channel's power rose by.

The lead still returns some charge after each peak, about 1 mV on the full-scale cases at ``ss_low``. A faster cut-off of the rectifier after the peak, or a negative capacitance on the diode node whose standing currents cancel within a few tens of nanoamperes, would let the lead shrink further.
