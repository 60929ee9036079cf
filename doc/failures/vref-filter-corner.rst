Reference filter an order too high
==================================

The first noise run (``signoff sim signoff/epihold.toml noise --corner typical``) gave 3940 electrons, with the bias generator's devices as the largest terms. The vref filter had been sized by hand at 30 kHz, but its 186 kohm and 5.4 pF put the corner at 158 kHz, inside the shaping band. vref enters every shaper stage, and the stage-1 noise gain rises to Cpz/C1 above about 150 kHz.

The filter became 1.1 Mohm of res_high_po and 22 MIM units (about 40 pF), a corner near 4 kHz, and later 10 Mohm with the same capacitors, a corner near 400 Hz. The bias generator's share still reaches the output through the blocks' own ``ib`` mirrors, which is handled in each block.
