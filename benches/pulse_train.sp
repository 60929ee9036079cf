* train of full-scale events through the whole channel and its sequencer

.include ../circuits/shaper.spice
.include ../circuits/channel.spice

* shortest sustained spacing of full-scale events
* At slow_cold a 20 us spacing still held the last event within 0.9% of full scale, with the
* amplifier's output down to 0.16 V, so 30 us is stated and held here.
.param spacing=30u
.csparam spacing={spacing}

vdd vdd 0 {vdd}
vdd_input vdd_input 0 {vdd_input}
xdut vdd 0 vdd_input det out gain track read reset channel
cout out 0 2p

* detector, 75 pF returned to the input device's source, six 100 MeV charges
* The first event meets an idle channel and serves as the isolated one.
cdet det vdd_input 75p
idet 0 det pwl(0 0 3u 0 3.002u 222.5u 3.02u 222.5u 3.022u 0
+ {3u+spacing} 0 {3.002u+spacing} 222.5u {3.02u+spacing} 222.5u {3.022u+spacing} 0
+ {3u+2*spacing} 0 {3.002u+2*spacing} 222.5u {3.02u+2*spacing} 222.5u {3.022u+2*spacing} 0
+ {3u+3*spacing} 0 {3.002u+3*spacing} 222.5u {3.02u+3*spacing} 222.5u {3.022u+3*spacing} 0
+ {3u+4*spacing} 0 {3.002u+4*spacing} 222.5u {3.02u+4*spacing} 222.5u {3.022u+4*spacing} 0
+ {3u+5*spacing} 0 {3.002u+5*spacing} 222.5u {3.02u+5*spacing} 222.5u {3.022u+5*spacing} 0)

* low gain
vgain gain_drive 0 0
rgain gain_drive gain 1k

* clock, reset and a trigger 100 ns after each event
vclk clk 0 pulse(0 {vdd} 25n 2n 2n 23n 50n)
vreset_n reset_n 0 pwl(0 0 0.5u 0 0.502u {vdd})
vtrigger trigger 0 pulse(0 {vdd} 3.1u 2n 2n 98n {spacing} 6)

* sequencer under Icarus, driving the peak detector's own inputs
* The input bridge has one threshold, because a band between two would pass X on every clock
* edge and Icarus counts 0 to X and X to 1 as two rising edges.
.model to_logic adc_bridge(in_low=0.9 in_high=0.9)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
asample [clk reset_n trigger] [dclk dreset_n dtrigger] to_logic
asequencer [dclk dreset_n dtrigger] [dtrack dread dreset dvalid] sequencer
adrive [dtrack dread dreset dvalid] [track_drive read_drive reset_drive valid] to_analog
rtrack track_drive track 200
rread read_drive read 200
rreset reset_drive reset 200
ctrack track 0 20f
cread read 0 20f
creset reset 0 20f
cvalid valid 0 20f

* start the operating point near the amplifier's idle level, so that no Newton step puts
* volts across the res_xhigh_po discharge resistor, whose voltage coefficient then overflows
.nodeset v(det)=0.8 v(xdut.csa_out)=0.8

.control
save v(out) v(valid) v(xdut.shaper_out) v(xdut.csa_out)
let stop = 3u + 5*spacing + 8u
tran 2n $&stop

* preset every result, so a measure that finds nothing is caught
let first_base = 1e6
let last_base = 1e6
let first_held = 1e6
let last_held = 1e6
let csa_floor = 1e6

* held peaks of the first and last events over their baselines
let last_base_time = 2.98u + 5*spacing
meas tran first_base find v(xdut.shaper_out) at=2.98u
meas tran last_base find v(xdut.shaper_out) at=$&last_base_time
meas tran first_held find v(out) when v(valid)=0.9 fall=1
meas tran last_held find v(out) when v(valid)=0.9 fall=6
meas tran csa_floor min v(xdut.csa_out) from=3u to=$&stop

* report figures
let found = abs(first_base) lt 1e5 & abs(last_base) lt 1e5 & abs(first_held) lt 1e5
let found = found & abs(last_held) lt 1e5 & abs(csa_floor) lt 1e5
if found
  let first_mv = 1000 * (first_held - first_base)
  let last_mv = 1000 * (last_held - last_base)
  let error_pct = 100 * abs(last_mv - first_mv) / 800
  let spacing_us = spacing * 1e6
  echo "spacing_us = $&spacing_us"
  echo "isolated_held_mv = $&first_mv"
  echo "last_held_mv = $&last_mv"
  echo "csa_out_min_v = $&csa_floor"
  echo "train_error_pct = $&error_pct"
else
  echo "pulse_train: a measure failed, no figure"
end
.endc
.end
