Track loop margin at 15 nA, fourth attempt
==========================================

The track loop still has 29 to 38 degrees at 15 nA of rectifier current, against 45. This attempt cut the diode node from about 150 fF to about 70 fF: the output cascodes were split into four fingers with shared drains, the diode and mirror units were shortened to 1/0.5 um, and the series, feedback and output switches were brought to minimum width. The input pairs were shortened from 40/1 um to 40/0.5 um in four fingers to reduce their gate charge on hold. With these changes, `pd_loop` gave 34.3 deg at typical, 37.9 at slow_cold, 29.3 at fast_hot and 29.8 at fast_hot with vdd at 1.7 V (before: 30.5, 34.3, 26.0 and 25.9).

The two wire estimates on `amp` and `diode` (30 fF) are now about half of the node. At 15 nA the diode carries 90 nA, and its pole sits at about 3.4 MHz at fast_hot against a 4 MHz crossing. The crossing cannot be lowered much further because the full-scale case at slow_cold must still settle before the peak. These cases were tried and rejected, all run by hand with ngspice at the corner named:

- Pairs of 5/1 um gave 47 to 57 deg, but the OTA gain fell with their gm, and `pd_error` read 6.2 mV at fast_hot with no input.
- A 3 pF hold capacitor with 20/0.5 um pairs gave 39 to 52 deg, but the full-scale case at slow_cold read 3.5 mV low because the rectifier needed 16 uA of the 21 uA tail.
- Pairs of 20/0.5 um with 2 pF gave 31 to 41 deg and lags under 2 mV without mismatch, but sample 1 at slow_cold read 3.14 mV in the mismatch run.
- Diode units of pfet_01v8_lvt leaked enough at fast_hot to charge hold by 200 mV.
- A fourth tail unit in the nfet pair cost 2 to 3 degrees and raised the coupling at slow_cold to 7.6 mV.

The remaining fix is a change of the rectifier itself, for example a diode node that carries a standing current which is not mirrored onto hold.
