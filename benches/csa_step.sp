Charge amplifier full-scale steps

* Supply and bias
* The bias generator has a supply of its own, so supply_ua is the amplifier alone with ib.
vsupply vdd 0 {vdd}
vsupply_input vdd_input 0 {vdd_input}
vbias_supply vdd_bias 0 {vdd}
xbias vdd_bias 0 vref ib_source ib_sh1 ib_sh2 ib_sh3 ib_pd bias_gen
vib ib_source ib 0

* Load the other bias outputs as the blocks do
xload_sh1 ib_sh1 ib_sh1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_sh2 ib_sh2 ib_sh2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_sh3 ib_sh3 ib_sh3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_pd ib_pd ib_pd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Gain pin, low gain first, high gain from 40 us
vgain gain_drive 0 pwl(0 0 40u 0 40.005u {vdd})
rgain gain_drive gain 1k

* Detector, 100 MeV at 10 us then 25 MeV at 70 us
* The charge flows into the input as a 20 ns pulse.
cdetector in vdd_input 75p
* Scale the charge with charge_scale to check linearity past full scale.
.param charge_scale=1
idetector 0 in pwl(0 0 10u 0 10.001u {222.5u*charge_scale} 10.02u {222.5u*charge_scale} 10.021u 0
+ 70u 0 70.001u {55.625u*charge_scale} 70.02u {55.625u*charge_scale} 70.021u 0)

* Shaper input load
cpz out pz 30p
rpz out pz 667k
vpz pz 0 0.5

xcsa vdd 0 vdd_input in out gain ib csa

.control
save v(out) v(in) i(vsupply) i(vsupply_input) i(vib)
echo running transient, 120 us
tran 2n 120u 0 20n

* Idle level and supply current before the first event
meas tran out_idle find v(out) at=9.9u
meas tran supply_avg avg i(vsupply) from=5u to=9.9u
meas tran input_avg avg i(vsupply_input) from=5u to=9.9u
meas tran ib_avg avg i(vib) from=5u to=9.9u

* Low gain step
meas tran base_low find v(out) at=9.95u
meas tran min_low min v(out) from=10u to=12u
let step_low = base_low - min_low
let level10_low = base_low - 0.1*step_low
let level90_low = base_low - 0.9*step_low
let level60_low = out_idle - 0.6*(out_idle - min_low)
let level30_low = out_idle - 0.3*(out_idle - min_low)
meas tran t10_low when v(out)=$&level10_low fall=1 from=10u
meas tran t90_low when v(out)=$&level90_low fall=1 from=10u
* Take the decay constant from the 60 % and 30 % points of the tail
* Both tails are measured from the idle level, since the rest of the first event decays with the second.
meas tran t60_low when v(out)=$&level60_low rise=1 from=11u
meas tran t30_low when v(out)=$&level30_low rise=1 from=11u

* High gain step
meas tran base_high find v(out) at=69.95u
meas tran min_high min v(out) from=70u to=72u
let step_high = base_high - min_high
let level10_high = base_high - 0.1*step_high
let level90_high = base_high - 0.9*step_high
let level60_high = out_idle - 0.6*(out_idle - min_high)
let level30_high = out_idle - 0.3*(out_idle - min_high)
meas tran t10_high when v(out)=$&level10_high fall=1 from=70u
meas tran t90_high when v(out)=$&level90_high fall=1 from=70u
meas tran t60_high when v(out)=$&level60_high rise=1 from=71u
meas tran t30_high when v(out)=$&level30_high rise=1 from=71u

* Report figures
let out_idle_v = out_idle
let supply_ua = -(supply_avg + input_avg)*1e6 + ib_avg*1e6
let ib_ua = ib_avg*1e6
let step_low_mv = step_low*1e3
let step_high_mv = step_high*1e3
let rise_low_ns = (t90_low - t10_low)*1e9
let rise_high_ns = (t90_high - t10_high)*1e9
let decay_low_us = (t30_low - t60_low)/ln(2)*1e6
let decay_high_us = (t30_high - t60_high)/ln(2)*1e6
echo out_idle_v = $&out_idle_v
echo supply_ua = $&supply_ua
echo ib_ua = $&ib_ua
echo step_low_mv = $&step_low_mv
echo step_high_mv = $&step_high_mv
echo rise_low_ns = $&rise_low_ns
echo rise_high_ns = $&rise_high_ns
echo decay_low_us = $&decay_low_us
echo decay_high_us = $&decay_high_us
.endc
.end
