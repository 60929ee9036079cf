# epihold readout channel

epihold is one linear readout channel for a silicon strip in SKY130 at 1.8 V. You connect the strip to `in`, and the channel integrates its charge in a charge amplifier, shapes it into a semi-Gaussian pulse that peaks about 1.2 us after the charge, and holds the pulse's peak. You start an event with `trigger`, and the held peak is presented on `out` while `valid` is high. The held peak is 0.8 V above the shaper's baseline at full scale, which is 100 MeV in low gain and 25 MeV in high gain.

```
             gain                                           vref
              |                                              |
 strip --> [csa] --> Cpz || Rpz --> [stage 1] --> [stage 2] --> [stage 3] --> [peak_detector] --> out
  75 pF    folded     pole-zero      CR, OTA1     complex pair   real pole      track, read, reset
           cascode                                 OTA2           OTA3 + RC         ^
           follower      [bias_gen] feeds every block      clk, trigger --> [sequencer] --> valid
```

The charge amplifier has a PMOS input, a 20 us feedback time constant and a feedback capacitor that `gain` selects. The shaper is a CR-RC³ filter in three stages. The peak detector tracks the shaper's output, then reads the held value back through the same amplifier, so its offset cancels. The sequencer steps the peak detector through its phases from `clk`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V and ground |
| vdd_input | supply | 1.8 V for the amplifier's input device, and the detector's AC return |
| in | analog in | strip, DC-coupled to the amplifier's gate |
| out | analog out | held peak, valid while `valid` is high, drives 2 pF |
| gain | digital in | 1 selects high gain (25 MeV full scale), 0 low gain (100 MeV) |
| clk | digital in | sequencing clock, 20 MHz |
| reset_n | digital in | asynchronous reset, active low, released in step with `clk` |
| trigger | digital in | event strobe, at least 60 ns wide |
| valid | digital out | high while `out` holds the peak |

Keep `gain` static during an event. Keep `vdd_input` quiet against `vss`, because the amplifier's output follows it and only the first shaper stage takes the step out.

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply, vdd and vdd_input | 1.7 | 1.8 | 1.9 | V |
| Temperature | -20 | 27 | 70 | °C |
| Detector capacitance, returned to `vdd_input` | | 75 | | pF |
| Spacing of full-scale events | 30 | | | us |
| Clock | | 20 | | MHz |
| Time to full function after power-up (typical, slow_cold, fast_hot) | 2.4 | 3.0 | 3.7 | ms |

You must return the detector's capacitance to `vdd_input`, not to `vss`, so that a supply step reaches both ends of the detector together. Full function after power-up means the amplifier's output within 1 mV of its idle level and the supply currents within 1% of their final values after a 10 us supply ramp (`make powerup`). The amplifier's bias filters set this time, so you should wait the longest figure before the first event.

The characteristics are given at three corners:

| Corner | Process | vdd | Temperature | Resistors and MIM |
|---|---|---|---|---|
| typical | tt | 1.8 V | 27 °C | typical |
| slow_cold | ss | 1.7 V | -20 °C | high |
| fast_hot | ff | 1.9 V | 70 °C | low |

## Timing

The channel waits in idle with the peak detector in reset, where its hold capacitor follows the shaper's baseline. You raise `trigger` with the charge, and the sequencer synchronizes it with two flip-flops, so track begins on the fifth rising clock edge after `trigger` rises. Every phase is separated from the next by one open cycle, in which all the peak detector's switches are off.

| Phase | Cycles | Time at 20 MHz | Peak detector |
|---|---|---|---|
| idle | until `trigger` | | reset, hold capacitor at the input |
| open | 1 | 50 ns | all switches off |
| track | 48 | 2.4 us | hold capacitor charges to the peak |
| open | 1 | 50 ns | all switches off |
| read | 40 | 2.0 us | `out` follows the hold capacitor, `valid` high from the ninth cycle |
| open | 1 | 50 ns | all switches off |
| reset | 8 | 0.4 us | hold capacitor back at the input |

You sample `out` while `valid` is high, which leaves 32 cycles (1.6 us) after `out` has settled. The sequencer watches `trigger` only in idle, so a trigger that comes before the reset phase ends is ignored.

![Phases of one event](datasheet/timing.png)

*Phases of one event, drawn by `make datasheet` from an Icarus run of `rtl/sequencer.sv` with `scripts/sequencer_trace_tb.sv`.*

## Characteristics

Each row gives the least and greatest value over the corners that the row is run at, and the value at typical. Where a bench prints several values at one corner (both gains, or the mismatch samples), the typical column holds the one nearest the limit. The source column says whether the figure comes from the schematic, an extracted layout or the model. The peak detector is simulated as extracted from its layout, and the other blocks as schematics with estimated wire loads.

<!-- characteristics begin: generated by scripts/datasheet.py from one signoff run, do not edit -->
This table has not been generated yet. Run `make datasheet` on the output of a full `signoff run` of `signoff/epihold.toml`, `signoff/epihold_passives.toml` and `signoff/peak_detector.toml`, with the model's records in `doc/records/`.
<!-- characteristics end: generated by scripts/datasheet.py from one signoff run, do not edit -->

## Curves

Each curve is drawn by `make datasheet` from the same run as the table, and its caption names that run. The pulses are given in both gains at the three corners, the transfer at five energies on transistors against the model's full curve, the noise spectrum with the ENC against detector capacitance and peaking time, and the held-peak error over the mismatch samples.

<!-- figures begin: generated by scripts/datasheet.py from one signoff run, do not edit -->
The figures have not been generated yet.
<!-- figures end: generated by scripts/datasheet.py from one signoff run, do not edit -->

## Regenerating this datasheet

`make datasheet` runs `scripts/datasheet.py`, which reads `build/signoff/<config>/spec/` of a full `signoff run` (`--build` gives another folder) and the model's records in `doc/records/`. It draws the figures into `doc/datasheet/`, and rewrites the generated sections of this file and the results table of `README.md`. If an input is missing or cannot be read, it names the input, leaves the documents as they were and exits with an error.
