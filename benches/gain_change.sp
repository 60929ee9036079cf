* whole channel with its sequencer, a gain change between two events

.include ../circuits/shaper.spice
.include ../circuits/channel.spice

vdd vdd 0 {vdd}
vdd_input vdd_input 0 {vdd_input}
xdut vdd 0 vdd_input det out gain track read reset channel
cout out 0 2p

* detector, 75 pF returned to the input device's source
* 50 MeV in low gain at 3 us, 25 MeV in high gain at 63 us, and 50 MeV in low gain at 123 us
cdet det vdd_input 75p
idet 0 det pwl(0 0 3u 0 3.002u 111.25u 3.02u 111.25u 3.022u 0
+ 63u 0 63.002u 55.625u 63.02u 55.625u 63.022u 0
+ 123u 0 123.002u 111.25u 123.02u 111.25u 123.022u 0)

* gain low, high from 35 us and low again from 118 us, 5 us before the last event
* The return to low gain joins the parked plate of the low-gain capacitor to the input, which is
* the change that can leave charge on it.
vgain gain_drive 0 pwl(0 0 35u 0 35.005u {vdd} 118u {vdd} 118.005u 0)
rgain gain_drive gain 1k

* clock, reset and trigger from the bench
vclk clk 0 pulse(0 {vdd} 25n 2n 2n 23n 50n)
vreset_n reset_n 0 pwl(0 0 0.5u 0 0.502u {vdd})
vtrigger trigger 0 pwl(0 0 3.1u 0 3.102u {vdd} 3.2u {vdd} 3.202u 0
+ 63.1u 0 63.102u {vdd} 63.2u {vdd} 63.202u 0
+ 123.1u 0 123.102u {vdd} 123.2u {vdd} 123.202u 0)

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
save v(out) v(valid) v(xdut.shaper_out)
tran 2n 129u

* baselines and held peaks at the end of valid
meas tran base_first find v(xdut.shaper_out) at=2.98u
meas tran base_high find v(xdut.shaper_out) at=62.98u
meas tran out_first find v(out) when v(valid)=0.9 fall=1
meas tran out_high find v(out) when v(valid)=0.9 fall=2
meas tran out_last find v(out) when v(valid)=0.9 fall=3
let held_first_mv = (out_first - base_first) * 1000
let held_high_mv = (out_high - base_high) * 1000
* The last event is taken from the first event's baseline, because a disturbance of the change
* would still be decaying at 123 us and move a baseline taken then.
let held_last_mv = (out_last - base_first) * 1000

* disturbance of the shaper's output between the change and the last event
meas tran change_max max v(xdut.shaper_out) from=118u to=122.99u
meas tran change_min min v(xdut.shaper_out) from=118u to=122.99u
let change_glitch_pct = 100 * max(abs(change_max - base_first), abs(change_min - base_first)) / 0.8

* report figures
let change_error_pct = 100 * abs(held_last_mv - held_first_mv) / 800
echo "held_first_mv = $&held_first_mv"
echo "held_high_mv = $&held_high_mv"
echo "held_last_mv = $&held_last_mv"
echo "change_error_pct = $&change_error_pct"
echo "change_glitch_pct = $&change_glitch_pct"
.endc
.end
