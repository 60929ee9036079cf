* one charge event through the whole channel and its sequencer

.include ../circuits/shaper.spice
.include ../circuits/channel.spice

vdd vdd 0 {vdd}
vdd_input vdd_input 0 {vdd_input}
xdut vdd 0 vdd_input det out gain track read reset channel
cout out 0 2p

* detector, 75 pF returned to the input device's source with a 20 ns charge pulse at 3 us
cdet det vdd_input 75p
idet 0 det pwl(0 0 3u 0 3.002u {charge/20n} 3.02u {charge/20n} 3.022u 0)

* static gain pin
vgain gain_drive 0 {gain*vdd}
rgain gain_drive gain 1k

* clock, reset and trigger from the bench
vclk clk 0 pulse(0 {vdd} 25n 2n 2n 23n 50n)
vreset_n reset_n 0 pwl(0 0 0.5u 0 0.502u {vdd})
vtrigger trigger 0 pwl(0 0 3.1u 0 3.102u {vdd} 3.2u {vdd} 3.202u 0)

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

.param gain=0 charge=4.45p

* start the operating point near the amplifier's idle level, so that no Newton step puts
* volts across the res_xhigh_po discharge resistor, whose voltage coefficient then overflows
.nodeset v(det)=0.8 v(xdut.csa_out)=0.8

.control
save v(out) v(valid) v(xdut.shaper_out)
tran 2n 9u
meas tran base find v(xdut.shaper_out) at=2.98u
meas tran held find v(out) when v(valid)=0.9 fall=1
let held_mv = (held - base) * 1000
print held_mv
.endc
.end
