res_xhigh_po makes no thermal noise in ngspice
==============================================

A ``.noise`` deck of the 5.4 Mohm discharge resistor alone, run by hand with ngspice at typical, gave 1.93 nV/rtHz at 100 Hz, where 4kTR predicts 299 nV/rtHz. The kit models the body of ``res_xhigh_po`` as a voltage-dependent resistor, which ngspice turns into a noiseless behavioural source, so only its two head resistors are noisy. ``res_high_po`` gave 4kTR exactly (136.0 nV/rtHz for 1.115 Mohm at 27 C).

The noise bench puts the missing 4kT/R back for Rf and Rpz with a resistor of the body's value on a node of its own, copied across the body by a transconductance of 1/R. The body value follows the kit's sheet resistance at each corner.
