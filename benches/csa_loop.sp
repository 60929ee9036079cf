Charge amplifier loop gain, both gains

.param gain_select=0

* Supply and bias
vsupply vdd 0 {vdd}
vsupply_input vdd_input 0 {vdd_input}
xbias vdd 0 vref ib ib_sh1 ib_sh2 ib_sh3 ib_pd bias_gen
xload_sh1 ib_sh1 ib_sh1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_sh2 ib_sh2 ib_sh2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_sh3 ib_sh3 ib_sh3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_pd ib_pd ib_pd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vgain gain_drive 0 {vdd*gain_select}
rgain gain_drive gain 1k

* Detector and shaper input load
cdetector in vdd_input 75p
cpz out pz 30p
rpz out pz 667k
vpz pz 0 0.5

xcsa vdd 0 vdd_input in out gain ib csa

* Test currents
* The loop closes inside the cell, so no series probe can be placed.
* Two shunt injections (at in, then at out) give the two-port of the cell, and the loop gain is the return ratio of its forward part.
iinject_in 0 in dc 0 ac 0
iinject_out 0 out dc 0 ac 0

* start the operating point near the amplifier's idle level, so that no Newton step puts
* volts across the res_xhigh_po discharge resistor, whose voltage coefficient then overflows
.nodeset v(in)=0.8 v(out)=0.8

.control
save v(in) v(out)
foreach select 0 1
  alterparam gain_select=$select
  reset
  if $select = 0
    echo running low gain
  else
    echo running high gain
  end

  * Inject at the input
  alter iinject_in ac=1
  alter iinject_out ac=0
  ac dec 40 1 1g
  set injected_in = $curplot

  * Inject at the output
  alter iinject_in ac=0
  alter iinject_out ac=1
  ac dec 40 1 1g

  * Build the two-port and the return ratio
  let z11 = {$injected_in}.v(in)
  let z21 = {$injected_in}.v(out)
  let z12 = v(in)
  let z22 = v(out)
  let zdet = z11*z22 - z12*z21
  let y11 = z22/zdet
  let y12 = -z12/zdet
  let y21 = -z21/zdet
  let y22 = z11/zdet
  let loop_gain = -(y21 - y12)*y12/(y11*y22 - y12*y12)
  let loop_mag = mag(loop_gain)
  let loop_phase = 180/pi*cph(loop_gain)

  meas ac crossover when loop_mag=1 fall=last
  meas ac phase_cross find loop_phase when loop_mag=1 fall=last
  meas ac gain_dc find loop_mag at=1

  * Report figures
  * At 1 Hz the discharge resistor returns all of the output, so the loop gain is the open-loop gain.
  let phase_margin_deg = 180 + phase_cross
  let crossover_mhz = crossover/1e6
  let open_loop_gain_db = 20*log10(gain_dc)
  echo phase_margin_deg = $&phase_margin_deg
  echo crossover_mhz = $&crossover_mhz
  echo open_loop_gain_db = $&open_loop_gain_db
end
.endc
.end
