Switched lines beside the hold node in the first layout
=======================================================

The first drawn peak detector passed DRC and LVS, but its extracted netlist read 11.6, 7.3 and 22.8 mV high on the empty, small and full-scale cases of ``pd_error`` at typical, against about 1 mV on the schematic (``signoff sim signoff/peak_detector.toml pd_error --corner typical``). The channel tracks were sorted by name, so the hold track ran beside ``track_off``, ``amp`` and ``fold_p2``, and the extraction gave 21 fF from hold to ``track_off`` and 33 fF each to ``amp`` and ``fold_p2``. ``track_off`` rises by 1.8 V as track ends, which steps the 2.1 pF on hold by about 18 mV after the loop has stopped.

The layout script now lays the hold track of every channel between a vss and a vdd track, and places the links of vss, hold and vdd side by side at the right edge. The coupling from hold to any switched net fell under 1 fF, and the same case read 0.96 to 1.32 mV over 16 samples.
