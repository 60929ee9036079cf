# epihold

epihold is one linear readout channel of a 16-channel silicon-strip detector chip for heavy-ion nuclear physics, built in SKY130 at 1.8 V. A charge packet from a strip is integrated by a PMOS-input folded-cascode charge amplifier, shaped into a CR-RC³ semi-Gaussian pulse, and held by a two-phase track/read peak detector with correlated double sampling. The detector presents the peak on `out` while `valid` is high. Full scale is 100 MeV in low gain and 25 MeV in high gain, and it gives a held peak 0.8 V above the shaper baseline.

```
             gain                                           vref
              |                                              |
 strip --> [csa] --> Cpz || Rpz --> [stage 1] --> [stage 2] --> [stage 3] --> [peak_detector] --> out
  75 pF    folded     pole-zero      CR, OTA1     complex pair   real pole      track, read, reset
           cascode                                 OTA2           OTA3 + RC         ^
           follower      [bias_gen] feeds every block      clk, trigger --> [sequencer] --> valid
```

The peak detector stores its own offset with the peak. In track, the OTA's output current drives a diode-connected PMOS that is mirrored onto the hold capacitor CH, so CH is the loop's only integrator and CH settles at the input peak less the OTA offset. In read, the input is switched off and the OTA follows CH, which adds the same offset back. As reset ends, CH is stepped about 23 mV below the input, so track always starts by charging and the offset is stored whatever its sign.

The input device's source and well are a pin of their own, `vdd_input`, which is also the detector's AC return. The amplifier's output follows `vdd_input`, so stage 1 of the shaper takes it differentially: its positive input sits on copies of the pole-zero and feedback networks fed from `vdd_input`, and a step common to both inputs cancels there.

## Results

Every figure below comes from `signoff run signoff/epihold.toml` at the corners in the table after it. The peak detector is simulated as extracted from its layout, and every other block as its schematic with estimated wire loads, so the INL and held-peak rows are shown with the peak detector extracted. Held-peak error is the worst of 16 fixed-seed mismatch samples at each corner. The model does not exist yet, so no figure comes from it.

| Row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Low-gain INL, 1 to 100 MeV (`linearity`) | at most 1% FS | 0.012% | 0.036% | 0.077% | met, detector extracted |
| Held-peak error, 16 samples (`pd_error`) | at most 3 mV | 1.23 mV | 1.71 mV | 1.66 mV | met, detector extracted |
| Peaking time, both gains (`pulse`) | 0.9 to 1.6 us | 1.21 us | 1.53 us | 0.95 us | met |
| Return 5 us after the peak (`pulse`) | at most 1% | 0.029% | 0.049% | 0.088% | met |
| ENC at 75 pF, high gain (`noise`) | at most 1500 e | 1367 e | 1287 e | 1434 e | met |
| ENC, stretch (`noise`) | at most 1000 e | 1367 e | 1287 e | 1434 e | not met (stretch) |
| Channel power (`channel`) | at most 3 mW, typical | 2.92 mW | | | met |
| Gain error, worse gain (`channel`) | at most 5% typical, 15% corners | 0.19% | 11.9% | 13.7% | met |
| Amplifier phase margin (`csa_loop`) | at least 45° | 75.7° | 76.5° | 75.5° | met |
| Shaper phase margins (`shaper_loops`) | at least 45° | 77.5° | 85.4° | 71.1° | met |
| Peak detector phase margin (`pd_loop`) | at least 45° | 24.4° | 25.4° | 19.5° | not met, at 15 nA |
| Bias current after ramps (`startup`) | 5 to 20 uA | 9.43 uA | 7.08 uA | 12.62 uA | met |
| Bias settling (`startup`) | at most 20 us | 0.11 us | 0.35 us | 0.00 us | met |
| Model agreement | at most 1% FS | | | | the model is not written yet |
| Sequencer bench, reset test, slack, routing | 0 failures, no negative slack | | | | not built yet |

The project holds these rows of its own as well.

| Row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Shaper headroom at 110% of full scale (`pulse`) | at least 100 mV | 226 mV | 238 mV | 149 mV | met |
| Supply step of 1 mV, worst pin (`supply_step`) | at most 1500 e | 4196 e | 4735 e | 4221 e | not met |
| Amplifier bias sinks, vds less vdsat (`csa_op`) | at least 0.15 V | 0.36 V | 0.26 V | 0.45 V | met |
| Amplifier load, vds less vdsat (`csa_op`) | at least 0.136 V | 0.17 V | 0.14 V | 0.21 V | met |
| Last of six full-scale events 30 us apart (`pulse_train`) | at most 1% FS | | 0.044% | | met, slow_cold only |

The held full-scale peaks follow the MIM capacitance, which has no trim. The full-scale gain error is 0.19% at typical, and the peak moves about 12% low at slow_cold and 12 to 14% high at fast_hot.

The peak detector's track loop has at least 52° from 100 nA of rectifier current up to the full-scale edge, but only 19 to 25° at 15 nA, the current of the smallest (1 MeV) event, on the extracted layout. The supply-step row misses too. Both are open, with their reasons and attempts, in `signoff/pending`.

At the crossings of supply, temperature and passives (`doc/crossings.md`, one run each without mismatch), every row that these benches hold is met except the peak detector's loop margin at 15 nA (11.8° at `ss_low`) and the supply-step row, which miss at every corner. Noise comes within 10 electrons of its limit at slow_cold with 70 C (1491 e) and at `ff_high` (1493 e). Over 16 mismatch samples the held-peak error at `ss_low` reads 3.64 mV on a peak at 110% of full scale (`signoff sim crossings/crossings.toml pd_error --corner ss_low --samples 16`), which is listed in `signoff/pending`.

Over 16 mismatch samples the shaper's baseline spreads from 0.356 to 0.422 V at fast_hot and from 0.360 to 0.410 V at slow_cold (`pulse` with `--samples 16`, in `doc/crossings.md`). The peak detector's input range starts at 0.35 V, so the lowest sample keeps 6 mV. The highest full-scale peak, 110% at `ss_low` or fast_hot, is about 1.40 V, which `pd_error`'s top case holds at every corner.

| Corner | Process | vdd | Temperature | Resistors and MIM |
|---|---|---|---|---|
| typical | tt | 1.8 V | 27 °C | typical |
| slow_cold | ss | 1.7 V | -20 °C | high |
| fast_hot | ff | 1.9 V | 70 °C | low |

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V and ground |
| vdd_input | supply | 1.8 V for the amplifier's input device, and the detector's AC return; keep it quiet against vss |
| in | analog in | strip, DC-coupled to the amplifier's gate |
| out | analog out | held peak, valid while `valid` is high, drives 2 pF |
| gain | digital in | 1 selects high gain (25 MeV), 0 low gain (100 MeV), static during an event |
| clk | digital in | sequencing clock, 20 MHz |
| reset_n | digital in | asynchronous reset, active low, released synchronously |
| trigger | digital in | event strobe, at least 60 ns wide |
| valid | digital out | high from the ninth cycle of read to its end |

The analog level `channel` has the ports vdd, vss, vdd_input, in, out, gain, track, read and reset. The sequencer drives track, read and reset into the peak detector's own CMOS drivers.

## Blocks

| Cell | File | Function |
|---|---|---|
| bias_gen | `circuits/bias_gen.spice` | beta multiplier on res_high_po with start-up, five 10 uA outputs, and vref from a PTAT branch and a replica of the amplifier's idle level (0.43, 0.46 and 0.49 V at slow_cold, typical and fast_hot) |
| csa | `circuits/csa.spice` | charge amplifier, Cf 3.7 or 14.8 pF, Rf Cf = 20 us |
| shaper_ota, shaper_ota3 | `circuits/shaper_ota.spice`, `circuits/shaper_ota3.spice` | two-stage Miller OTAs of the shaper |
| shaper | `circuits/shaper.spice` | level above the OTAs: pole-zero network, differential stage 1 and two more stages |
| peak_detector | `circuits/peak_detector.spice`, `layout/peak_detector.tcl` | two-phase peak detector, one flat cell, drawn and extracted |
| channel | `circuits/channel.spice` | level above every block |
| sequencer | `rtl/sequencer.sv` | reset, track and read machine, 48 cycles of track, 40 of read, 8 of reset |

The whole channel draws 1.62 mA at typical (2.92 mW, the `channel` bench, averaged over its transient). The sequencer's logic is not in that figure, because it runs in Icarus through ngspice's d_cosim.

## Operating conditions

| Condition | Value |
|---|---|
| Supply, vdd and vdd_input | 1.7 to 1.9 V |
| Temperature | -20 to 70 C |
| Detector | 75 pF, returned to `vdd_input` |
| Shortest sustained spacing of full-scale events | 30 us |
| Time to full function after a supply ramp | 3.0 ms at typical, 3.7 ms at slow_cold, 2.4 ms at fast_hot |

Full-scale events pile up at the amplifier's output, which recovers with a 20 us time constant (25 us at slow_cold). At slow_cold a train of six full-scale events 30 us apart holds the last one within 0.04% of full scale of the first, with the amplifier's output down to 0.25 V, and 20 us apart within 0.87%, with the output down to 0.16 V (`signoff sim signoff/epihold.toml pulse_train --corner slow_cold --at spacing=20e-6`). The `pulse_train` bench holds the 30 us spacing at slow_cold.

The amplifier's bias filters end near 500 Hz, so the channel needs a few milliseconds after power-up. Full function means the amplifier's output within 1 mV of its idle level and the supply currents within 1% of their final values, after a 10 us supply ramp (`make powerup`, which ramps the bias generator and the amplifier; the shaper's load on vref is not in that bench).

## Layout

The peak detector is drawn by `layout/peak_detector.tcl`, a Magic script that reads the cell's netlist, makes every device from the kit's generators and places the MOSFETs in rows from a floor plan. The input pairs are split into units in a common-centroid ABBA row with a dummy at each end, the rectifier's mirror unit sits among its diode units, and CH is two MIM units beside the kick capacitor. Each terminal drops on metal2 to a metal3 track of its net below its row, nets that span rows are joined at the right edge, and the hold node's tracks run between a vss and a vdd track, because a switched line beside hold stepped CH by 18 mV in the first extraction (`doc/failures/pd-layout-hold-coupling.rst`). `make layout` writes `build/layout/peak_detector.gds`, and `make layout-png` draws `doc/peak_detector_layout.png`.

![Peak detector layout](doc/peak_detector_layout.png)

`signoff/peak_detector.toml` checks the drawn cell alone (DRC, LVS, extraction and the held-peak error over 16 samples at the three corners), and `signoff/epihold.toml` simulates the extracted peak detector in every bench that contains it. Every other block is simulated as its schematic with estimated wire loads.

## Using it

You need the `signoff` command, the project's tested sign-off tool, as well as ngspice (with d_cosim and Icarus), Icarus Verilog, Magic, the sky130A kit under `$PDK_ROOT`, and Python 3 with the packages in `requirements.txt`. Only a run whose last line is SIGNOFF PASS is signed off. The present run ends SIGNOFF OPEN, because the rows and parts listed in `signoff/pending` are not met or not built yet.

| Command | What it does |
|---|---|
| `make sim` | runs the whole channel with its sequencer at typical and prints the held peaks (`held_low_mv`, `held_high_mv`) |
| `make layout` | draws the peak detector with Magic into `build/layout/peak_detector.gds` |
| `make layout-png` | draws `doc/peak_detector_layout.png` from that GDS with KLayout (`$PYTHON_EXE`) |
| `make logic` | runs the sequencer's self-checking testbench and its reset test in Icarus, and prints `failures` and `unknown_outputs` |
| `make test` | runs the Python tests, then `signoff run` on each configuration in `signoff/` |
| `make crossings` | runs each block's shortest benches at the crossings of supply, temperature and passives, outside CI, and writes `doc/crossings.md` |
| `make powerup` | ramps bias and amplifier up once at each corner, outside CI, and prints the time to full function |
| `signoff sim signoff/epihold.toml BENCH --corner typical` | runs one bench at one corner while you work |
| `.ci/run` | installs the pinned Python packages and runs `make test`, as CI does |

The benches are plain ngspice decks under `benches/`. `scripts/` holds the figures that the decks hand to Python (peaking time and return, ENC and its contributions by instance, the start-up settling time, and the five-energy transfer with its INL), built on `epihold/measure.py`. Every error, residual and return figure is a magnitude, and a worst-of figure is the largest magnitude.

ngspice gives the body of `res_xhigh_po` no thermal noise, because the kit models it as a voltage-dependent resistor. The noise bench adds 4kT/R back for Rf and Rpz. `res_high_po` makes 4kT/R as it should.

The crossings of the specification's ranges are defined in `crossings/crossings.toml` (the corners `ss_low`, ss with low passives at 1.7 V and -20 C, and `ff_high`, ff with high passives at 1.7 V and 70 C), kept out of `signoff/` so that CI does not run them, and the supply and temperature crossings use `signoff sim --at`. The cases that failed there once and were mended are held in CI by `signoff/epihold_passives.toml`.

Design notes are in `doc/`: `doc/design_review.rst` tracks each finding of the reviews, `doc/crossings.md` the crossing runs, and `doc/failures/` holds one note for each design failure met, with its cause and fix.
