Sequencer ran at twice the clock at slow_cold
=============================================

At slow_cold the whole-channel bench held a full-scale peak 28 mV low, and track, read and valid lasted 1.2, 1.0 and 0.8 us instead of 2.4, 2.0 and 1.8 us. The clock entered d_cosim through an ADC bridge with a band between 0.6 and 1.2 V, which is passed as X. When a time point fell inside the band, Icarus saw 0 to X and X to 1 as two rising edges. Track then ended before the slow corner's shaper peak.

The bridge now has one threshold at 0.9 V, and the drive bridge swings to the corner's own supply. With it, ``signoff sim signoff/epihold.toml channel --corner slow_cold`` gave 703.5 and 703.3 mV, a gain error of 12.1% that the MIM spread explains.
