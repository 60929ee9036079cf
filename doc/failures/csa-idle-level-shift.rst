Output idle level at the top of its range
=========================================

The amplifier's output was moved to the top of its range, so that a larger full-scale step, or a pile-up of events, would keep more room below its idle level. Rf and the low-gain Rf returned to a node that sat Rshift Ishift below ``out``, and the parked plate of the low-gain capacitor moved there too. A copy loop set Ishift from a replica of the load, PMOS cascode and follower (the top of node B's range less a PTAT margin) and a replica of the input device (the input's level), so that ``out`` idled with the PMOS cascode a set margin beyond saturation. A PMOS source of one load finger let the shift go below zero as well. The follower sink was cut from 150 to 115 uA to pay for the replicas.

The loop placed the idle level within 2 mV of its target wherever the shift was positive, and the gain change bench read 0.004% of full scale. With a margin of 80 mV on the cascode the idle levels were 0.864, 0.748 and 0.982 V at typical, slow_cold and fast_hot (``csa_op``), against 0.831, 0.640 and 1.010 V at the input.

What failed
-----------

``signoff sim signoff/epihold.toml model --corner C`` gave a peak ratio (1% against 100% of low-gain full scale) of 0.186, 0.310 and 0.496% at typical, slow_cold and fast_hot, against 0.3% allowed and 0.119, 0.247 and 0.102% before. The twenty-energy sweep (``make sweep``) at fast_hot fell by 0.43% of full scale at 100 MeV and 0.92% at 110 MeV.

Three causes were found:

- Near the top of node B's range the PMOS cascode's output resistance falls, and with it the loop gain on small signals. A hand deck with an ideal shift at typical gave a charge gain for a 1% event 0.19% below that of a full-scale event with the cascode 20 mV beyond saturation, and 0.46% below at its edge.
- At fast_hot the idle level under the input's level took room from the bottom of the range, which is the nearer limit there (``csa-step-fast-hot-floor.rst``).
- At slow_cold the 115 uA sink carries about 85 uA, less than the low-gain edge draws from Cpz and Cf, so the follower slewed on full-scale events.

Without the negative shift, the cascode at slow_cold with 70 C keeps only 6 mV at idle and the supply-step row read 1560 electrons there. With a 50 mV margin instead of 80 mV, the peak ratio at slow_cold was 0.336%.

Fix
---

The level shift was removed. The output idles at the input's level as before, and the follower sink is 135 uA. ``signoff sim signoff/epihold.toml model --corner C`` then gives a peak ratio of 0.067, 0.161 and 0.183% and ``channel`` 2.945 mW at typical. An idle level at the top of the range needs node B's range to grow first, with more room above the load or a fold bias whose drop does not rise with temperature.
