* whole channel with its sequencer, 100 MeV in low gain then 25 MeV in high gain

.include ../circuits/shaper.spice
.include ../circuits/channel.spice

vdd vdd 0 {vdd}
vdd_input vdd_input 0 {vdd_input}
xdut vdd 0 vdd_input det out gain track read reset channel
cout out 0 2p

* detector, 75 pF returned to the input device's source with 20 ns charge pulses at 3 us and 63 us
cdet det vdd_input 75p
idet 0 det pwl(0 0 3u 0 3.002u 222.5u 3.02u 222.5u 3.022u 0
+ 63u 0 63.002u 55.625u 63.02u 55.625u 63.022u 0)

* gain low for the first event, high for the second
vgain gain_drive 0 pwl(0 0 35u 0 35.005u {vdd})
rgain gain_drive gain 1k

* clock, reset and trigger from the bench
vclk clk 0 pulse(0 {vdd} 25n 2n 2n 23n 50n)
vreset_n reset_n 0 pwl(0 0 0.5u 0 0.502u {vdd})
vtrigger trigger 0 pwl(0 0 3.1u 0 3.102u {vdd} 3.2u {vdd} 3.202u 0
+ 63.1u 0 63.102u {vdd} 63.2u {vdd} 63.202u 0)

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
save v(out) v(valid) v(xdut.shaper_out) i(vdd) i(vdd_input) v(vdd)
tran 2n 69u

* baselines and held peaks at the end of valid
meas tran base_low find v(xdut.shaper_out) at=2.98u
meas tran base_high find v(xdut.shaper_out) at=62.98u
meas tran out_low find v(out) when v(valid)=0.9 fall=1
meas tran out_high find v(out) when v(valid)=0.9 fall=2
let held_low_mv = (out_low - base_low) * 1000
let held_high_mv = (out_high - base_high) * 1000
print held_low_mv held_high_mv
let gain_error_low = 100 * abs(held_low_mv - 800) / 800
let gain_error_high = 100 * abs(held_high_mv - 800) / 800
echo "gain_error_pct = $&gain_error_low"
echo "gain_error_pct = $&gain_error_high"

* supply power averaged over the whole transient
meas tran supply_avg avg i(vdd) from=1u to=69u
meas tran input_avg avg i(vdd_input) from=1u to=69u
meas tran supply_v find v(vdd) at=1u
let power = -(supply_avg + input_avg) * supply_v * 1000
echo "power_mw = $&power"
.endc
.end
