Idle level below the input's level at fast_hot
==============================================

The first copy loop of the idle level could also lower the output below the input's level, through a standing PMOS source of 2.3 uA on the shifted node and a quarter of it on the copy. At fast_hot the top of node B's range less the cascode's 80 mV lies below the input's level, so the output idled at 0.982 V, 28 mV under the input. The twenty-energy sweep (``make sweep``) then bent at the top of the low-gain range at fast_hot, with residuals of -0.43% of full scale at 100 MeV and -0.92% at 110 MeV, and an INL of 0.43% over the 19 energies up to 100 MeV, against 0.22% before.

Cause
-----

At fast_hot the bottom of node B's range, one NMOS cascode's saturation voltage above the fold node, is the nearer limit (``csa-step-fast-hot-floor.rst``). Every millivolt that the idle level gives up at the top is taken from the room below it, which the full-scale pulse needs at that corner.

Fix
---

The standing sources were removed, so the shift only lifts the output. Where the input's level is above the replica's top, as at fast_hot, the copy loop's current falls to zero and the output idles at the input's level (1.010 V), with 47 mV of the PMOS cascode's margin left at idle. ``signoff sim signoff/epihold.toml linearity --corner fast_hot`` then gave an INL of 0.103%, and ``signoff sim signoff/epihold.toml pulse --corner fast_hot --at vdd=1.7 --at vdd_input=1.7`` a return of 0.68% (0.70% with the standing sources, 0.66% before the level shift, whose follower then ran at 150 uA).
