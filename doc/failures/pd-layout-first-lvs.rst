First layout shorts from the device generator's contacts
========================================================

The first LVS of the drawn peak detector found ``out``, ``amp`` and ``read_off`` merged, one pfet body missing from vdd, and fewer devices and nets than the schematic (``signoff run signoff/peak_detector.toml --only drc,lvs``), although DRC was clean. Two causes were found in the layout script.

The script told diffusion contacts from gate contacts by their shape, and the diffusion contacts of the 0.42 um wide kick-delay inverters are short enough to look like gate pads, so their drains were joined to the gate bar. The script now reads the ``ndiffc``, ``pdiffc`` and ``polycont`` layers of the generated cell, and it stops with an error unless it finds nf + 1 strips and nf gate pads.

The generator staggers the gate pads of a short multi-finger device, one above and one below the channel, so the gate bar drawn across the pads' extent ran over the middle drain strip of the 8 um wide output switch. Devices shorter than 0.3 um are now drawn with one finger, and a wider one must be split into units in the floor plan.
