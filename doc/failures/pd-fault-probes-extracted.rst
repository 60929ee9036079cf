Planted detector fault not simulated on the drawn cell
======================================================

Once the peak detector was drawn, the planted fault ``pd_kick_inverted`` no longer ran: every one of its 48 runs stopped with ``no such vector as v(xpd.hold)`` (``signoff run signoff/epihold.toml``, faults check). Under a planted fault only nets labelled in the top cell keep their names in the extraction, and the benches probe ``hold``, ``minus``, ``amp`` and ``diode``. The fault also patched only the netlist, so the drawn cell would have kept the correct kick polarity.

The layout script now labels the probed nets on their tracks, and the fault rebuilds the layout (``build = "make layout"``), so the patched polarity is drawn, passes LVS and is simulated extracted. A copy with the patch applied read 22.8 mV on the empty case at typical.
