Bias start-up held on at slow_cold
==================================

In an operating-point deck of the bias generator with diode loads, run by hand at slow_cold, the beta multiplier settled with vp and vn both near 0.54 V and drew 0.9 uA. The start-up device between vp and vn stayed on, because its sense transistor (1/1 um) could not pull the kick node down at the core's gate voltage with the slow corner's threshold.

The sense transistor is now 10/1 um, so it turns the kick off as soon as the core conducts. ``signoff run signoff/epihold.toml`` gives 7.08, 9.43 and 12.62 uA from the startup bench at slow_cold, typical and fast_hot, after both supply ramps.
