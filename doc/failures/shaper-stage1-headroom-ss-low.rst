Stage 1's headroom at ss_low after the amplifier's changes
==========================================================

While the amplifier's idle level was raised and vref followed it, ``signoff sim crossings/crossings.toml pulse --corner ss_low`` gave a shaper headroom of 78.8 mV against 100 mV, and 99.1 mV with the earlier vref. The limit was stage 1's output ceiling in high gain at 110% of full scale: stage 1 rose 0.98 V from 0.439 V to 1.421 V, 40 mV more than in low gain, and vref's new term had lifted its idle level by about 20 mV.

Cause
-----

The amplifier's loop crosses a little higher in high gain than in low gain, so its high-gain edge is faster and stage 1, a CR stage of 0.36 us, passes more of it. At ``ss_low`` the low passives make the edge and the step largest.

Fix
---

The high-gain compensation at node B has a half unit more (10.5 units of 1.818 pF, the low-gain extra one unit less), which slows the high-gain edge a little. With two more units stage 1 fell by 96 mV, but ``ff_high``'s peaking time grew to 1.595 us, so half a unit was kept. vref went back to its earlier weights when the level shift was removed. On the final netlists ``make crossings`` gives 105.7 mV of headroom and 0.913 us of peaking time at ``ss_low``, and 1.579 us at ``ff_high``.
