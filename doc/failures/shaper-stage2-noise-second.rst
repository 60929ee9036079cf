Stage 2 retuned from the ideal biquad lost its peaking time
===========================================================

Rc was lowered from 12.6 to 4.5 kohm, and Cx and Cf were raised to 87 and 9.0 pF, so that the ideal multiple-feedback formulas gave the same gain, f0 and Q. OTA2's input stage was doubled (120 uA tail, twice the pair, load and degeneration widths) and paid for by cutting its output source from 220 to 160 uA, with the output driver narrowed to 164 um.

``signoff sim signoff/epihold.toml noise --corner typical`` gave 1279 electrons in all and 620 for stage 2 (788 before). The pulse rows moved as follows.

=========================================================================  =============  ==============  ===============
Command                                                                    Peaking (us)   Baseline (V)    Headroom (mV)
=========================================================================  =============  ==============  ===============
``signoff sim signoff/epihold.toml pulse --corner typical``                1.2454         0.3945          218.3
``signoff sim crossings/crossings.toml pulse --corner ss_low``             0.9371         0.4059          104.4
``signoff sim crossings/crossings.toml pulse --corner ff_high``            1.6254         0.3807          114.7
=========================================================================  =============  ==============  ===============

Peaking at ``ff_high`` missed its 1.6 us limit, and the headroom at ``ss_low`` fell under 105 mV. ``signoff sim signoff/epihold.toml shaper_loops --corner typical`` gave loop 2 a crossing of 3.7 MHz, 36.5 dB of loop gain at 1 kHz (43 dB before) and 120 degrees.

The cause is OTA2's loop gain. The output source also carries about 104 uA into Rd and R3in, so the driver's current fell from 116 to 56 uA and the second stage lost 6 dB into its resistive load. The lower Rc also lowered the feedback factor near f0. A hand-run AC deck of stage 2 alone at typical, fitted to a second-order low pass below 600 kHz, gave f0 = 418 kHz and Q = 0.74 against 453 kHz and 0.70 before. Every peaking time grew by about 2.8%, and the lower DC loop gain lifted the baseline by 4 to 5 mV.

OTA2's output stage now keeps its 220 uA and the extra 60 uA comes from OTA3's tail. Cx and Cf are trimmed on the fitted f0 and Q rather than on the ideal formulas.
