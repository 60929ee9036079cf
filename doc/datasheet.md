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
| out | analog out | held peak, valid while `valid` is high, for a load of 2 pF |
| gain | digital in | 1 selects high gain (25 MeV full scale), 0 low gain (100 MeV) |
| clk | digital in | sequencing clock, 20 MHz |
| reset_n | digital in | asynchronous reset, active low, released in step with `clk` |
| trigger | digital in | event strobe, at least 60 ns wide |
| valid | digital out | high while `out` holds the peak |

Keep `gain` static during an event. A change of `gain` from high to low moves the shaper's output below its baseline for a few microseconds, by an amount that grows with the amplifier's remaining output from the last event: about 2.3 to 8.0% of full scale 55 us after a full-scale high-gain event, and more if the change comes sooner (4.7% at typical, 8.0% at slow_cold and 2.3% at fast_hot, `change_glitch_pct` from `signoff sim signoff/epihold.toml gain_change --corner typical,slow_cold,fast_hot`). An event 5 us after the change reads within 0.01% of full scale of the same event before it (`gain_change`). Keep `vdd_input` quiet against `vss`: the amplifier's output follows it, and a 1 mV step with a 20 ns edge on any supply pin reads as about 1000 to 1150 electrons at the input at the three corners (`supply_step`).

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply, vdd and vdd_input | 1.7 | 1.8 | 1.9 | V |
| Temperature | -20 | 27 | 70 | °C |
| Detector capacitance, returned to `vdd_input` | | 75 | | pF |
| Spacing of full-scale events | 30 | | | us |
| Clock | | 20 | | MHz |
| Time to full function after power-up (typical, slow_cold, fast_hot) | 6.4 | 7.9 | 9.4 | ms |

30 us holds at the three corners. At 1.7 V with typical or fast devices, the last of six full-scale events 30 us apart reads 1.03 to 2.18% low, which is listed as unmet (`pulse_train` at the crossings, table in the README).

You must return the detector's capacitance to `vdd_input`, not to `vss`, so that a supply step reaches both ends of the detector together. Full function after power-up means the amplifier's output and vref within 1 mV of their final levels and the supply currents within 1% of their final values after a 10 us supply ramp (`make powerup`). vref's filter sets this time, so you should wait the longest figure before the first event.

The characteristics are given at three corners:

| Corner | Process | vdd | Temperature | Resistors and MIM |
|---|---|---|---|---|
| typical | tt | 1.8 V | 27 °C | typical |
| slow_cold | ss | 1.7 V | -20 °C | high |
| fast_hot | ff | 1.9 V | 70 °C | low |

## Timing

The channel waits in idle with the peak detector in reset, where its hold capacitor follows the shaper's baseline. You raise `trigger` with the charge, and the sequencer synchronizes it with two flip-flops, so track begins on the fifth rising clock edge after `trigger` rises. A trigger that is already high when `reset_n` is released starts no event, and the sequencer waits for its next rise. Every phase is separated from the next by one open cycle, in which all the peak detector's switches are off.

| Phase | Cycles | Time at 20 MHz | Peak detector |
|---|---|---|---|
| idle | until `trigger` | | reset, hold capacitor at the input |
| open | 1 | 50 ns | all switches off |
| track | 48 | 2.4 us | hold capacitor charges to the peak |
| open | 1 | 50 ns | all switches off |
| read | 40 | 2.0 us | `out` follows the hold capacitor, `valid` high from the ninth cycle |
| open | 1 | 50 ns | all switches off |
| reset | 8 | 0.4 us | hold capacitor back at the input |

You sample `out` while `valid` is high, which leaves 32 cycles (1.6 us) after `out` has settled. The read loop takes its compensation from the load on `out`, so `out` must see 2 pF, and a lighter load can make it oscillate. The sequencer watches `trigger` only in idle, so a trigger that comes before the reset phase ends is ignored.

![Phases of one event](datasheet/timing.png)

*Phases of one event, drawn by `make datasheet` from an Icarus run of `rtl/sequencer.sv` with `benches/logic/sequencer_trace_tb.sv`.*

## Characteristics

Each row gives the least and greatest value over the corners that the row is run at, and the value at typical. Where a bench prints several values at one corner (both gains, or the mismatch samples), the typical column holds the one nearest the limit. The source column says whether the figure comes from the schematic, an extracted layout or the model. The peak detector is simulated as extracted from its layout, and the other blocks as schematics with estimated wire loads. The noise figures are `.noise` of the amplifier and shaper. The held value on `out` also carries the peak detector's own noise, which they leave out and which has not been estimated.

<!-- characteristics begin: generated by scripts/datasheet.py from one signoff run, do not edit -->
| Characteristic | Min | Typ | Max | Unit | Limit | Source | Run | Status |
|---|---|---|---|---|---|---|---|---|
| Low-gain INL at 1, 3, 10, 30 and 100 MeV from a best-fit line, percent of full scale | 0.0336 | 0.0336 | 0.108 | % | at most 1 | extracted peak_detector, schematic bias_gen, csa, shaper_ota, shaper_ota3 | `signoff run signoff/epihold.toml` | met |
| Held-peak error after correlated double sampling, fixed-seed mismatch run | 0.840 | 1.55 | 1.82 | mV | at most 3 | extracted peak_detector, schematic bias_gen | `signoff run signoff/epihold.toml` | met |
| Shaper peaking time, both gains | 0.943 | 1.22 | 1.53 | us | at least 0.9, at most 1.6 | extracted peak_detector, schematic bias_gen, csa, shaper_ota, shaper_ota3 | `signoff run signoff/epihold.toml` | met |
| Shaper output 5 us after a full-scale peak, percent of that peak | 0.0122 | 0.0283 | 0.0929 | % | at most 1 | extracted peak_detector, schematic bias_gen, csa, shaper_ota, shaper_ota3 | `signoff run signoff/epihold.toml` | met |
| Electronics noise at 75 pF in high gain, .noise on the charge amplifier and shaper | 1209 | 1290 | 1359 | e- | at most 1500 | extracted peak_detector, schematic bias_gen, csa, shaper_ota, shaper_ota3 | `signoff run signoff/epihold.toml` | met |
| Channel power | 2.94 | 2.94 | 2.94 | mW | at most 3 | extracted peak_detector, schematic bias_gen, csa, shaper_ota, shaper_ota3 | `signoff run signoff/epihold.toml` | met |
| Model against transistors, held peak at 1, 3, 10, 30 and 100 MeV, percent of full scale | 0.117 | 0.117 | 0.170 | % | at most 1 | model against extracted peak_detector, schematic bias_gen, csa, shaper_ota, shaper_ota3 | `signoff run signoff/epihold.toml` | met |
| Whole channel, held full-scale peak against 800 mV, worse of both gains | 0.115 | 0.237 | 0.237 | % | at most 5 | extracted peak_detector, schematic bias_gen, csa, shaper_ota, shaper_ota3 | `signoff run signoff/epihold.toml` | met |
| Whole channel, held full-scale peak against 800 mV, worse of both gains | 0.115 | 0.237 | 13.5 | % | at most 15 | extracted peak_detector, schematic bias_gen, csa, shaper_ota, shaper_ota3 | `signoff run signoff/epihold.toml` | met |
| Charge amplifier loop phase margin at 75 pF, both gains | 74.4 | 74.6 | 79.2 | deg | at least 45 | schematic | `signoff run signoff/epihold.toml` | met |
| Phase margin of each shaper amplifier loop | 71.2 | 77.5 | 132 | deg | at least 45 | schematic | `signoff run signoff/epihold.toml` | met |
| Peak detector loop phase margin, track near the peak and on a full-scale edge, and read | 59.5 | 60.1 | 82.1 | deg | at least 45 | extracted peak_detector, schematic bias_gen | `signoff run signoff/epihold.toml` | met |
| Bias reference current after slow and fast supply ramps | 7.08 | 9.43 | 12.6 | uA | at least 5, at most 20 | schematic | `signoff run signoff/epihold.toml` | met |
| Bias settling time after the supply ramp | 0 | 0.105 | 0.347 | us | at most 20 | schematic | `signoff run signoff/epihold.toml` | met |
| Sequencer self-checking bench failures | 0 | 0 | 0 | count | at most 0 | RTL in Icarus | `signoff run signoff/epihold.toml` | met |
| Sequencer outputs unknown after reset in Icarus | 0 | 0 | 0 | count | at most 0 | RTL in Icarus | `signoff run signoff/epihold.toml` | met |
| Sequencer setup slack at slow and fast corners with 5% derate | 37.7 | 37.7 | 37.7 | ns | at least 0 | routed sequencer, OpenROAD | `signoff run signoff/epihold.toml` | met |
| Sequencer hold slack at slow and fast corners with 5% derate | 0.0800 | 0.0800 | 0.0800 | ns | at least 0 | routed sequencer, OpenROAD | `signoff run signoff/epihold.toml` | met |
| Sequencer routing violations | 0 | 0 | 0 | count | at most 0 | routed sequencer, OpenROAD | `signoff run signoff/epihold.toml` | met |
| Electronics noise at 75 pF on transistors, stretch | 1209 | 1290 | 1359 | e- | at most 1000 | extracted peak_detector, schematic bias_gen, csa, shaper_ota, shaper_ota3 | `signoff run signoff/epihold.toml` | not met, stretch |
| Last of six full-scale low-gain events against the first, held peak difference in percent of 800 mV | 0.0598 |  | 0.0598 | % | at most 1 | extracted peak_detector, schematic bias_gen, csa, shaper_ota, shaper_ota3 | `signoff run signoff/epihold.toml` | met |
| Half of low-gain full scale 5 us after a change from high to low gain, held peak against the same event before the change, percent of 800 mV | 0.0007 | 0.0031 | 0.0070 | % | at most 1 | extracted peak_detector, schematic bias_gen, csa, shaper_ota, shaper_ota3 | `signoff run signoff/epihold.toml` | met |
| Shaper output against vss after a 1 mV step with a 20 ns edge on vdd, vdd_input or vss, high gain, worst pin in electrons at the input | 998 | 998 | 1141 | e- | at most 1500 | extracted peak_detector, schematic bias_gen, csa, shaper_ota, shaper_ota3 | `signoff run signoff/epihold.toml` | met |
| Charge amplifier bias sinks (pcas and pref), vds less vdsat at the operating point, the smaller | 0.265 | 0.363 | 0.446 | V | at least 0.15 | schematic | `signoff run signoff/epihold.toml` | met |
| Charge amplifier PMOS load, vds less vdsat at the operating point, 100 mV above the 36 mV it once had at slow_cold | 0.140 | 0.175 | 0.209 | V | at least 0.136 | schematic | `signoff run signoff/epihold.toml` | met |
| Smallest margin at 110% of full scale, both gains, of each shaper output to its linear range and of each input pair to triode | 153 | 225 | 237 | mV | at least 100 | extracted peak_detector, schematic bias_gen, csa, shaper_ota, shaper_ota3 | `signoff run signoff/epihold.toml` | met |
| Held peak less the shaper's peak at eight low-gain levels from 10 to 120% of full scale, shaper and extracted peak detector, no mismatch | 1.29 | 1.39 | 1.54 | mV | at most 3 | extracted peak_detector, schematic bias_gen, csa, shaper_ota, shaper_ota3 | `signoff run signoff/epihold.toml` | met |
| Shaper peak per charge at 100% against 1% of low-gain full scale, amplifier and shaper, magnitude of the difference | 0.0669 | 0.0669 | 0.182 | % | at most 0.3 | extracted peak_detector, schematic bias_gen, csa, shaper_ota, shaper_ota3 | `signoff run signoff/epihold.toml` | met |
| Low-gain INL at 1, 3, 10, 30 and 100 MeV from a best-fit line, percent of full scale, at the passive crossings | 0.0553 |  | 0.0814 | % | at most 1 | extracted peak_detector, schematic bias_gen, csa, shaper_ota, shaper_ota3 | `signoff run signoff/epihold_passives.toml` | met |
| Shaper peaking time, both gains, at the passive crossings | 0.913 |  | 1.58 | us | at least 0.9, at most 1.6 | extracted peak_detector, schematic bias_gen, csa, shaper_ota, shaper_ota3 | `signoff run signoff/epihold_passives.toml` | met |
| Smallest margin at 110% of full scale of each shaper output to its linear range and of each input pair to triode, at the passive crossings | 106 |  | 118 | mV | at least 100 | extracted peak_detector, schematic bias_gen, csa, shaper_ota, shaper_ota3 | `signoff run signoff/epihold_passives.toml` | met |
| Held-peak error after correlated double sampling, 16 fixed-seed mismatch samples | 0.840 | 1.55 | 1.82 | mV | at most 3 | extracted layout | `signoff run signoff/peak_detector.toml` | met |

| Characteristic | Min | Typ | Max | Unit | Source | Run |
|---|---|---|---|---|---|---|
| Low-gain INL, 1 to 100% of full scale | 0.109 | 0.139 | 0.183 | % FS | model | `signoff sim signoff/epihold.toml model --corner typical,slow_cold,fast_hot` and `make records` |
| ENC at 75 pF, high gain | 1229 | 1300 | 1362 | e | model | `signoff sim signoff/epihold.toml model --corner typical,slow_cold,fast_hot` and `make records` |
| ENC with no detector capacitance, high gain | 976 | 1000 | 1007 | e | extracted peak_detector, schematic bias_gen, csa, shaper_ota, shaper_ota3 | `signoff run signoff/epihold.toml` |
| ENC growth with detector capacitance, from 0 and 75 pF | 3.11 | 3.87 | 4.70 | e/pF | extracted peak_detector, schematic bias_gen, csa, shaper_ota, shaper_ota3 | `signoff run signoff/epihold.toml` |

These rows are not met or were not run:

- Electronics noise at 75 pF on transistors, stretch (at most 1000 e-), not met, stretch. It reads 1290 e- at typical, 1209 e- at slow_cold, 1359 e- at fast_hot. Open item: the stretch noise row (at most 1000 electrons) is not met after three recorded attempts (doc/failures/noise-stretch-attempts.rst: a larger step that fast_hot could not hold, stage 2 at lower impedance, and a quieter copy network that broke the supply-step row); best figures 1290, 1209 and 1359 electrons at typical, slow_cold and fast_hot in signoff run signoff/epihold.toml, and 1000 electrons with no detector capacitance at typical.
<!-- characteristics end: generated by scripts/datasheet.py from one signoff run, do not edit -->

## Curves

Each curve is drawn by `make datasheet` from the same run as the table, and its caption names that run. The pulses are given in both gains at the three corners, the transfer at five energies on transistors against the model's full curve, the noise spectrum with the ENC against detector capacitance and peaking time, and the held-peak error over the mismatch samples.

<!-- figures begin: generated by scripts/datasheet.py from one signoff run, do not edit -->
![Pulse in both gains at the three corners](datasheet/pulse.png)

*Pulse in both gains at the three corners. From the extracted peak_detector, schematic bias_gen, csa, shaper_ota, shaper_ota3, `signoff run signoff/epihold.toml`.*

![Transfer and residuals](datasheet/transfer.png)

*Transfer and residuals. From the transistors `signoff run signoff/epihold.toml`, model `signoff sim signoff/epihold.toml model --corner typical,slow_cold,fast_hot` and `make records`.*

![Noise spectrum and ENC](datasheet/noise.png)

*Noise spectrum and ENC. From the extracted peak_detector, schematic bias_gen, csa, shaper_ota, shaper_ota3, `signoff run signoff/epihold.toml`, model `signoff sim signoff/epihold.toml model --corner typical,slow_cold,fast_hot` and `make records`.*

![Held-peak error over mismatch](datasheet/held_error.png)

*Held-peak error over mismatch. From the extracted detector, `signoff run signoff/epihold.toml`.*

![Peak detector layout](peak_detector_layout.png)

*Peak detector layout, drawn by `make layout-png` from `build/layout/peak_detector.gds`.*
<!-- figures end: generated by scripts/datasheet.py from one signoff run, do not edit -->

## Regenerating this datasheet

`make datasheet` runs `scripts/datasheet.py`, which reads `build/signoff/<config>/spec/` of a full `signoff run` (`--build` gives another folder) and the model's records in `doc/records/`. It draws the figures into `doc/datasheet/`, and rewrites the generated sections of this file and the results table of `README.md`. If an input is missing or cannot be read, it names the input, leaves the documents as they were and exits with an error.
