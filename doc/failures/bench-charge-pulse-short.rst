Detector charge pulse 10% short
===============================

The first pulse bench (``signoff sim signoff/epihold.toml pulse --corner typical``) gave a full-scale shaper peak 10% low, although the amplifier alone had given the right step. The detector current was a trapezoid with 2 ns edges and a flat top of only 16 ns, so it carried 18 ns of full current instead of 20 ns, and every charge was 10% small.

The flat top is now 18 ns, so each pulse carries exactly Q. A scratch deck of the same source into 75 pF alone, run by hand with ngspice, gave 4.005 pC before the change, and the corrected shape carries 4.45 pC by construction.
