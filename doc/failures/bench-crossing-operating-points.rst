Bench operating points at two crossings
=======================================

Two benches gave no figure in the first crossing run (``make crossings``). ``pulse`` at slow_cold with 1.9 V stopped with ``-5.67558e+154, 2 out of range`` in a segment of Rpz: a Newton step of the operating point put volts across the res_xhigh_po segment, whose voltage coefficient overflowed, and ngspice's error voids the run although gmin stepping recovered. The bench now seeds the pole-zero chain between the amplifier's level and vref, and the crossing reads 1.51 us of peaking and 247 mV of headroom.

``shaper_loops`` at typical with 1.7 V found no loop crossing. The bench held vref at 0.5 V from an ideal source, while the bias generator now gives 0.42 to 0.49 V, and stage 2, which idles near 2.9 vref, then sat against the 1.7 V supply. The bench now holds vref at the typical 0.46 V, and the crossing reads 77.2 degrees.
