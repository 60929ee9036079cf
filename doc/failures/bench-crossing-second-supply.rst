Supply crossings refused for decks without the second supply
============================================================

The corners now carry ``vdd_input`` as a parameter, and every bench that has the pin drives it from ``{vdd_input}``. ``scripts/crossings.py`` was changed to set both supplies at each supply crossing (``--at vdd=1.7 --at vdd_input=1.7``), so that the crossings mean what they meant when both pins followed ``vdd``. The first ``make crossings`` after that change failed 15 of its runs with "SIGNOFF ERROR: the deck of bench startup never uses {vdd_input}, which this row or its corners set", for ``startup``, ``pd_error`` and ``pd_loop``, whose decks have no ``vdd_input`` pin.

The script now reads each bench's deck from ``signoff/epihold.toml`` and leaves ``vdd_input`` out of the supply crossings of a deck that does not use it. A command bench, whose decks signoff cannot see, keeps both settings. The next run of those three benches (``scripts/crossings.py startup pd_error pd_loop``) had no failed run, and ``doc/crossings.md`` shows every supply crossing with the settings that it ran with.
