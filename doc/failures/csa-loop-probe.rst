No series probe in the amplifier loop
=====================================

The amplifier's loop closes inside the cell, so no pin can take a series (Middlebrook or Tian) probe. ``csa_loop`` injects a test current at ``in`` and then at ``out``, builds the cell's two-port from the two runs, and takes the return ratio of its forward part. A Tian double injection at the follower output, in a copy of the cell with the loop broken there, agreed to five digits in both gains.

Inside a ``.control`` loop, a plot named as ``ac1`` points at the first pass, which mixed low-gain data into the high-gain result. The bench now keeps ``$curplot`` after each analysis.
