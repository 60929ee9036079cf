* shaper and peak detector held peak for the model

.include ../../circuits/shaper.spice

vdd vdd 0 {vdd}
vdd_input vdd_input 0 {vdd_input}
xbias vdd 0 vref ib_csa ib_sh1 ib_sh2 ib_sh3 ib_pd bias_gen
xshaper vdd 0 vdd_input amp shaper_out vref ib_sh1 ib_sh2 ib_sh3 shaper
xpd vdd 0 shaper_out out track read reset ib_pd peak_detector
cw_amp amp 0 60f
cw_shaper_out shaper_out 0 60f
cw_vref vref 0 150f
cout out 0 2p

* amplifier step at 3 us, written by the model bench
* The source resistance stands for the amplifier's follower, about 1/gm at 150 uA.
.include stimulus.sp
rsource amp_drive amp 200

* clock, reset and trigger as in the channel's event bench
vclk clk 0 pulse(0 {vdd} 25n 2n 2n 23n 50n)
vreset_n reset_n 0 pwl(0 0 0.5u 0 0.502u {vdd})
vtrigger trigger 0 pwl(0 0 3.1u 0 3.102u {vdd} 3.2u {vdd} 3.202u 0)

* sequencer under Icarus, driving the peak detector's own inputs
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

.nodeset v(amp)=0.8
.nodeset v(xshaper.pz1)=0.7 v(xshaper.pz2)=0.6 v(xshaper.pz3)=0.5 v(xshaper.sum1)=0.45

.control
save v(out) v(valid) v(shaper_out)
tran 2n 9u
meas tran base find v(shaper_out) at=2.98u
meas tran top max v(shaper_out) from=3u to=6u
meas tran held find v(out) when v(valid)=0.9 fall=1
let shaper_mv = (top - base) * 1000
let held_mv = (held - base) * 1000
print shaper_mv held_mv
.endc
.end
