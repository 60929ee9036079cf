Operating point error from the discharge resistor
=================================================

After the shaper's bias filters were added, the pulse bench at typical stopped with "Error: 1.83234e+170, 2 out of range for ^", although gmin stepping then found the right operating point. A Newton step had put volts across the res_xhigh_po discharge resistor, whose voltage coefficient squares that voltage and overflows, and ngspice reports the overflow as an error.

Every bench that holds the charge amplifier now sets ``.nodeset`` on its input and output at 0.8 V, near the idle level at every corner, so the first steps stay small.
