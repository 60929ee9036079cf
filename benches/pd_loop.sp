Peak detector loop phase margin

* input level
* A mid-range input keeps both pairs conducting, where the OTA's gm and so the crossing are highest.
.param level=0.8

* supply and bias generator
vdd vdd 0 {vdd}
vss vss 0 0
xbias vdd 0 vref ib_csa ib_sh1 ib_sh2 ib_sh3 ib bias_gen
xload_csa ib_csa ib_csa 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_sh1 ib_sh1 ib_sh1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_sh2 ib_sh2 ib_sh2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_sh3 ib_sh3 ib_sh3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cvref vref 0 1p

* detector with static phase controls
* The input holds its level for the operating points and, in the transient, rises at the slope
* that 15 nA brings to 2 pF (7.5 mV/us) and then steps up by 1 mV with a 20 ns edge.
* The control block repeats t_step and t_end (4 and 6 us) in its measures.
.param slope=7.5e3 t_ramp=1u t_step=4u t_end=6u
vin in 0 pwl(0 {level} {t_ramp} {level}
+ {t_step} {level + slope*(t_step - t_ramp)}
+ {t_step + 20n} {level + slope*(t_step + 20n - t_ramp) + 1m}
+ {t_end} {level + slope*(t_end - t_ramp) + 1m})
vtrack track 0 {vdd}
vread read 0 0
vreset reset 0 0
xpd vdd vss in out track read reset ib peak_detector
cload out 0 2p

* rectifier current drawn from the hold node
ihold xpd.hold 0 dc 1u

* hold level in read
* Hold has no DC path in read, so a 1 Gohm resistor sets it for the operating point. Its pole
* sits near 80 Hz, far below any crossing, and in track it takes picoamperes.
vhold hold_level 0 {level}
rhold xpd.hold hold_level 1e9

* shunt test currents
itrack_a 0 xpd.hold dc 0 ac 0
itrack_b 0 xpd.diode dc 0 ac 0

.control
option noinit
save v(vdd) v(in) v(xpd.hold) v(xpd.diode) v(xpd.minus) v(xpd.amp)

* overshoot of hold over the input after the 1 mV step, against its lag on the ramp before it
* The rectifier cannot discharge hold, so whatever hold gains past the input stays until the
* ramp catches up. A figure at or below zero means that hold never passed its settled lag.
echo "pd_loop: transient at the 15 nA slope"
alter ihold dc = 0
tran 1n 6u
let gap = v(xpd.hold) - v(in)
let lag_before = 1e6
let gap_after = 1e6
meas tran lag_before avg gap from=3.5u to=3.99u
meas tran gap_after max gap from=4.03u to=6u
if abs(lag_before) lt 1e5 & abs(gap_after) lt 1e5
  let track_overshoot_mv = 1000*(gap_after - lag_before)
  echo "track_overshoot_mv = $&track_overshoot_mv"
else
  echo "pd_loop: the ramp transient gave no overshoot figure"
end

* track at each rectifier current, the last being the full-scale edge current (3.4 uA)
foreach current 15n 100n 1u 3.4u
  echo "pd_loop: track at $current"
  alter ihold dc = $current
  op

  * inject at hold, then at the diode node
  alter itrack_a ac = 1
  alter itrack_b ac = 0
  ac dec 40 1k 1g
  set first = $curplot
  alter itrack_a ac = 0
  alter itrack_b ac = 1
  ac dec 40 1k 1g
  alter itrack_b ac = 0

  * combine the two injections into the return ratio
  let loop_gain = -({$first}.v(xpd.diode) / {$first}.v(xpd.hold)) * (v(xpd.hold) / v(xpd.diode))
  let loop_db = db(loop_gain)
  let loop_phase = 180/pi*cph(loop_gain)
  let crossing = -1
  let phase = 1000
  meas ac crossing when loop_db=0 fall=1
  if crossing gt 0
    meas ac phase find loop_phase at=crossing
  end
  if crossing gt 0 & abs(phase) lt 720
    let margin = 180 + phase
    let crossing_mhz = crossing/1e6
    echo "crossing_mhz = $&crossing_mhz"
    echo "phase_margin_deg = $&margin"
  else
    echo "pd_loop: no crossing at $current, no figure"
  end
end

* switch to read, rectifier off
echo "pd_loop: read"
op
let supply = v(vdd)
alter vtrack dc = 0
alter vread dc = $&supply
alter ihold dc = 0
op

* drive hold by a shunt current and take the follower's closed-loop gain
* The OTA answers only the difference of its inputs, so the follower gain H gives T = H/(1 - H).
alter itrack_a ac = 1
ac dec 40 1k 1g
let follower = v(xpd.minus) / v(xpd.hold)
let loop_gain = follower / (1 - follower)
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
let crossing = -1
let phase = 1000
meas ac crossing when loop_db=0 fall=1
if crossing gt 0
  meas ac phase find loop_phase at=crossing
end
if crossing gt 0 & abs(phase) lt 720
  let margin = 180 + phase
  let crossing_mhz = crossing/1e6
  echo "crossing_mhz = $&crossing_mhz"
  echo "phase_margin_deg = $&margin"
else
  echo "pd_loop: no crossing in read, no figure"
end
.endc

.end
