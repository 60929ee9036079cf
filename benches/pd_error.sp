Peak detector held-peak error

* The bias generator stays a schematic where the detector is drawn alone.
.include ../circuits/bias_gen.spice

* shaper baseline
* The shaper's baseline no longer follows vref. The pulse bench gives 0.391, 0.390, 0.396, 0.401
* and 0.377 V at typical, slow_cold, fast_hot, ss_low and ff_high, against vref of 0.458, 0.427,
* 0.491, 0.435 and 0.446 V in this bench, so a constant fits better than any line through vref.
* Remeasure it when the shaper's levels move.
.param baseline=0.39

* peaking time and full scale from the corner's passives
* The shaper's time constants are res_high_po against MIM, so its peaking time scales with the
* product of their sheet resistance and capacitance per area, from 1.23 us at typical. The charge
* gain is Q/Cf with a MIM Cf, so the full-scale amplitude scales inversely with the MIM alone, from
* 0.82 V at typical. Both follow the passives, not the supply, so a crossing gets its own pulse.
.param resistance_scale={sw_sky130_fd_pr__res_high_po_rs/325}
.param capacitance_scale={sw_cap_mim_ca/2e-15}
.param peaking={1.23u*resistance_scale*capacitance_scale}
.param a_large={0.82/capacitance_scale}
.param a_small=8m

* top of the input range
* The last case is 110% of the corner's full scale, the highest peak the shaper delivers there.
* It reaches 1.40 V at ss_low and fast_hot, as the pulse bench gives, and 1.19 V at slow_cold.
.param top_level={baseline + 1.1*a_large}

* case start times
* The large cases run last because their tails would lift the small ones.
.param t_none=1u t_small=7u t_large=12.5u t_top=19u
.func crrc(x) {pow(max(x,0),3)*exp(3*(1-max(x,0)))}

* supply and bias generator
vdd vdd 0 {vdd}
vdd_pd vdd_pd 0 {vdd}
vss vss 0 0
xbias vdd 0 vref ib_csa ib_sh1 ib_sh2 ib_sh3 ib_bias bias_gen
vib ib_bias ib 0
xload_csa ib_csa ib_csa 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_sh1 ib_sh1 ib_sh1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_sh2 ib_sh2 ib_sh2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_sh3 ib_sh3 ib_sh3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cvref vref 0 1p

* shaper output model
bsrc src 0 v = baseline + a_small*crrc((time-t_small)/peaking)
+ + a_large*crrc((time-t_large)/peaking)
+ + (top_level - baseline)*crrc((time-t_top)/peaking)
rsrc src in 1k

* phase controls, track from 350 ns into each pulse, 2 ns edges
vtrack track_src 0 pwl(0 0
+ {t_none+350n} 0 {t_none+352n} {vdd} {t_none+2750n} {vdd} {t_none+2752n} 0
+ {t_small+350n} 0 {t_small+352n} {vdd} {t_small+2750n} {vdd} {t_small+2752n} 0
+ {t_large+350n} 0 {t_large+352n} {vdd} {t_large+2750n} {vdd} {t_large+2752n} 0
+ {t_top+350n} 0 {t_top+352n} {vdd} {t_top+2750n} {vdd} {t_top+2752n} 0)
vread read_src 0 pwl(0 0
+ {t_none+2800n} 0 {t_none+2802n} {vdd} {t_none+4800n} {vdd} {t_none+4802n} 0
+ {t_small+2800n} 0 {t_small+2802n} {vdd} {t_small+4800n} {vdd} {t_small+4802n} 0
+ {t_large+2800n} 0 {t_large+2802n} {vdd} {t_large+4800n} {vdd} {t_large+4802n} 0
+ {t_top+2800n} 0 {t_top+2802n} {vdd} {t_top+4800n} {vdd} {t_top+4802n} 0)
vreset reset_src 0 pwl(0 {vdd}
+ {t_none+300n} {vdd} {t_none+302n} 0 {t_none+4850n} 0 {t_none+4852n} {vdd}
+ {t_small+300n} {vdd} {t_small+302n} 0 {t_small+4850n} 0 {t_small+4852n} {vdd}
+ {t_large+300n} {vdd} {t_large+302n} 0 {t_large+4850n} 0 {t_large+4852n} {vdd}
+ {t_top+300n} {vdd} {t_top+302n} 0 {t_top+4850n} 0 {t_top+4852n} {vdd})
rtrack track_src track 100
rread read_src read 100
rreset reset_src reset 100

* detector and its load
xpd vdd_pd vss in out track read reset ib peak_detector
cload out 0 2p

.control
option noinit
save v(src) v(out) v(xpd.hold) v(vref) i(vdd_pd) i(vib)
echo "pd_error: running four cases"
tran 1n 24u 0 4n
echo "pd_error: transient done"

* preset every result, so a measure that finds nothing is caught
let out_none = 1e6
let out_small = 1e6
let out_large = 1e6
let out_top = 1e6
let peak_none = 1e6
let peak_small = 1e6
let peak_large = 1e6
let peak_top = 1e6
let hold_none = 1e6
let hold_small = 1e6
let hold_large = 1e6
let hold_top = 1e6
let vref_level = 1e6
let supply = 1e6
let bias = 1e6

* held value at the end of each read window
meas tran out_none find v(out) at=5.795u
meas tran out_small find v(out) at=11.795u
meas tran out_large find v(out) at=17.295u
meas tran out_top find v(out) at=23.795u

* hold just before each track window closes
meas tran hold_none find v(xpd.hold) at=3.745u
meas tran hold_small find v(xpd.hold) at=9.745u
meas tran hold_large find v(xpd.hold) at=15.245u
meas tran hold_top find v(xpd.hold) at=21.745u
meas tran vref_level find v(vref) at=0.9u

* input peak over each track window
* Take the peak behind the 1 kohm, because the detector's own switching kicks its input node
* by a millivolt or two for a few nanoseconds.
meas tran peak_none max v(src) from=1.35u to=3.75u
meas tran peak_small max v(src) from=7.35u to=9.75u
meas tran peak_large max v(src) from=12.85u to=15.25u
meas tran peak_top max v(src) from=19.35u to=21.75u

* idle detector current, its bias included
meas tran supply avg i(vdd_pd) from=0.2u to=0.9u
meas tran bias avg i(vib) from=0.2u to=0.9u

let found = abs(out_none) lt 1e5 & abs(out_small) lt 1e5 & abs(out_large) lt 1e5
let found = found & abs(peak_none) lt 1e5 & abs(peak_small) lt 1e5 & abs(peak_large) lt 1e5
let found = found & abs(hold_none) lt 1e5 & abs(hold_small) lt 1e5 & abs(hold_large) lt 1e5
let found = found & abs(out_top) lt 1e5 & abs(peak_top) lt 1e5 & abs(hold_top) lt 1e5
if found
  let error_none_mv = 1000*(out_none - peak_none)
  let error_small_mv = 1000*(out_small - peak_small)
  let error_large_mv = 1000*(out_large - peak_large)
  let error_top_mv = 1000*(out_top - peak_top)
  let error_mv = max(max(abs(error_none_mv), abs(error_small_mv)), max(abs(error_large_mv), abs(error_top_mv)))
  echo "error_none_mv = $&error_none_mv"
  echo "error_small_mv = $&error_small_mv"
  echo "error_large_mv = $&error_large_mv"
  echo "error_top_mv = $&error_top_mv"
  echo "error_mv = $&error_mv"

  * split the error into the lag at the end of track and the step as read starts
  let lag_none_mv = 1000*(hold_none - peak_none)
  let lag_small_mv = 1000*(hold_small - peak_small)
  let lag_large_mv = 1000*(hold_large - peak_large)
  let lag_top_mv = 1000*(hold_top - peak_top)
  let read_step_none_mv = 1000*(out_none - hold_none)
  let read_step_small_mv = 1000*(out_small - hold_small)
  let read_step_large_mv = 1000*(out_large - hold_large)
  let read_step_top_mv = 1000*(out_top - hold_top)
  echo "lag_none_mv = $&lag_none_mv"
  echo "lag_small_mv = $&lag_small_mv"
  echo "lag_large_mv = $&lag_large_mv"
  echo "lag_top_mv = $&lag_top_mv"
  echo "read_step_none_mv = $&read_step_none_mv"
  echo "read_step_small_mv = $&read_step_small_mv"
  echo "read_step_large_mv = $&read_step_large_mv"
  echo "read_step_top_mv = $&read_step_top_mv"

  * keep the sign of the largest case
  let lag_mv = lag_none_mv
  if abs(lag_small_mv) gt abs(lag_mv)
    let lag_mv = lag_small_mv
  end
  if abs(lag_large_mv) gt abs(lag_mv)
    let lag_mv = lag_large_mv
  end
  if abs(lag_top_mv) gt abs(lag_mv)
    let lag_mv = lag_top_mv
  end
  let read_step_mv = read_step_none_mv
  if abs(read_step_small_mv) gt abs(read_step_mv)
    let read_step_mv = read_step_small_mv
  end
  if abs(read_step_large_mv) gt abs(read_step_mv)
    let read_step_mv = read_step_large_mv
  end
  if abs(read_step_top_mv) gt abs(read_step_mv)
    let read_step_mv = read_step_top_mv
  end
  echo "lag_mv = $&lag_mv"
  echo "read_step_mv = $&read_step_mv"
else
  echo "pd_error: a measure failed, no figure"
end
if abs(vref_level) lt 1e5
  echo "vref_v = $&vref_level"
end
if abs(peak_large) lt 1e5 & abs(peak_top) lt 1e5
  echo "peak_large_v = $&peak_large"
  echo "peak_top_v = $&peak_top"
end
if abs(supply) lt 1e5 & abs(bias) lt 1e5
  let ib_ua = 1e6*bias
  let supply_ua = 1e6*(bias - supply)
  echo "ib_ua = $&ib_ua"
  echo "supply_ua = $&supply_ua"
end
.endc

.end
