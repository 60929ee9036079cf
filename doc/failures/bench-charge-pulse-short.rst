Detector charge pulse 10% short
===============================

The first pulse bench gave a full-scale shaper peak 10% low, although the amplifier alone had given the right step. The detector current was a trapezoid with 2 ns edges and a flat top of only 16 ns, so it carried 18 ns of full current instead of 20 ns, and every charge was 10% small.

The flat top is now 18 ns, so each pulse carries exactly Q. A charge check (75 pF integrating the pulse) gave 4.005 pC before and 4.45 pC after.
