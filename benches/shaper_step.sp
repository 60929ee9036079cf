Shaper step response
.include $ROOT/circuits/shaper.spice

* event size against full scale
.param scale=1

* supplies, bias and reference
vdd vdd 0 {vdd}
vdd_input vdd_input 0 {vdd_input}
vshaper vddshaper 0 {vdd}
iib1 vdd ib1 10u
iib2 vdd ib2 10u
iib3 vdd ib3 10u
vrefsource refsource 0 0.5
rref refsource vref 100

* amplifier idle level, vdd_input less a PMOS source-gate voltage like the input device
xidle idle idle vdd_input vdd_input sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
iidle idle 0 1u

* amplifier step, a linear 0.30 V edge of 150 ns that decays through a copy of the pole-zero network
* The copy uses the same resistor and capacitor units as Rpz and Cpz, so the decay tracks the corner like Rf Cf.
vedge edge 0 pwl(0 0 2u 0 2.15u 0.3)
xcm1 tail edge sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm2 tail edge sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm3 tail edge sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm4 tail edge sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm5 tail edge sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm6 tail edge sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm7 tail edge sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm8 tail edge sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm9 tail edge sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm10 tail edge sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm11 tail edge sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm12 tail edge sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm13 tail edge sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm14 tail edge sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm15 tail edge sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm16 tail edge sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm17 tail edge sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrm1 tail rm1 0 sky130_fd_pr__res_xhigh_po w=0.69 l=51.04
xrm2 rm1 rm2 0 sky130_fd_pr__res_xhigh_po w=0.69 l=51.04
xrm3 rm2 rm3 0 sky130_fd_pr__res_xhigh_po w=0.69 l=51.04
xrm4 rm3 0 0 sky130_fd_pr__res_xhigh_po w=0.69 l=51.04
bamp amp 0 v = v(idle) - {scale}*v(tail)
rsource amp in 100

* shaper and peak detector input
xshaper vddshaper 0 vdd_input in out vref ib1 ib2 ib3 shaper
cdetector out 0 0.5p
rdetector out hold 1k
chold hold 0 2p

.control
save v(out) v(xshaper.stage1) v(xshaper.stage2) i(vshaper)

* run a full-scale event
echo "running full-scale event"
tran 2n 32u 0 5n
meas tran base avg v(out) from=1u to=2u
meas tran top max v(out) from=2u to=8u
let slope = deriv(v(out))
meas tran tpeak when slope=0 fall=1 from=2.5u to=8u
let early = tpeak + 5u
let late = tpeak + 25u
meas tran above max v(out) from=$&early to=$&late
meas tran below min v(out) from=$&early to=$&late
meas tran stage1top max v(xshaper.stage1) from=2u to=8u
meas tran stage1base avg v(xshaper.stage1) from=1u to=2u
meas tran stage2low min v(xshaper.stage2) from=2u to=8u
meas tran stage2base avg v(xshaper.stage2) from=1u to=2u
meas tran current avg i(vshaper) from=1u to=32u
meas tran attime find v(out) at=tpeak
let peak = top - base
let peaking_us = (tpeak - 2.075u)*1e6
let return_pct = 100*max(abs(above - base), abs(below - base))/peak
let peak_mv = 1000*peak
let baseline_v = base
let supply_ua = -1e6*current
let stage1_rise_mv = 1000*(stage1top - stage1base)
let stage2_fall_mv = 1000*(stage2base - stage2low)

* refuse a slope zero that is not the maximum
if abs(attime - top) > 1e-3
  echo "error: slope zero at $&tpeak is not the maximum"
  unlet peaking_us
end
echo "peaking_us = $&peaking_us"
echo "return_pct = $&return_pct"
echo "peak_mv = $&peak_mv"
echo "baseline_v = $&baseline_v"
echo "supply_ua = $&supply_ua"
echo "stage1_rise_mv = $&stage1_rise_mv"
echo "stage2_fall_mv = $&stage2_fall_mv"
echo "stage1_top_v = $&stage1top"
echo "stage2_low_v = $&stage2low"
echo "out_top_v = $&top"
set fullpeak = $&peak

* run an event of 1% of full scale
echo "running 1% event"
alterparam scale=0.01
reset
tran 2n 10u 0 5n
meas tran smallbase avg v(out) from=1u to=2u
meas tran smalltop max v(out) from=2u to=8u
let small_peak_mv = 1000*(smalltop - smallbase)
let peak_ratio = 100*(smalltop - smallbase)/$fullpeak
echo "small_peak_mv = $&small_peak_mv"
echo "peak_ratio = $&peak_ratio"
.endc
.end
