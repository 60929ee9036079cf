* charge amplifier saturation margins at the operating point

vsupply vdd 0 {vdd}
vsupply_input vdd_input 0 {vdd_input}
xbias vdd 0 vref ib ib_sh1 ib_sh2 ib_sh3 ib_pd bias_gen
xload_sh1 ib_sh1 ib_sh1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_sh2 ib_sh2 ib_sh2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_sh3 ib_sh3 ib_sh3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_pd ib_pd ib_pd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* high gain, detector and shaper input load
vgain gain_drive 0 {vdd}
rgain gain_drive gain 1k
cdetector in vdd_input 75p
cpz out pz 30p
rpz out pz 667k
vpz pz 0 0.5

* the amplifier's vdd through a source of its own, to read its current
vcsa_vdd vdd vdd_csa 0
xcsa vdd_csa 0 vdd_input in out gain ib csa

.nodeset v(in)=0.8 v(out)=0.8

.control
op

* margin is vds less vdsat, both as magnitudes
* The probes name the schematic's instances, which the cell keeps while it has no layout.
let pcas_sink = abs(@m.xcsa.xpcas_sink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcsa.xpcas_sink.msky130_fd_pr__nfet_01v8[vdsat])
let pref_sink = abs(@m.xcsa.xpref_sink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcsa.xpref_sink.msky130_fd_pr__nfet_01v8[vdsat])
let load = abs(@m.xcsa.xload.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcsa.xload.msky130_fd_pr__pfet_01v8[vdsat])
let cascode_p = abs(@m.xcsa.xcascode_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcsa.xcascode_p.msky130_fd_pr__pfet_01v8[vdsat])
let fold_sink = abs(@m.xcsa.xsink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcsa.xsink.msky130_fd_pr__nfet_01v8[vdsat])
let sinks = (pcas_sink + pref_sink - abs(pcas_sink - pref_sink)) / 2
let bias_current_ua = 1e6 * @m.xcsa.xpref_sink.msky130_fd_pr__nfet_01v8[id]

* amplifier's own supply currents, without the bias generator and its loads
let csa_vdd_ua = 1e6 * i(vcsa_vdd)
let csa_input_ua = -1e6 * i(vsupply_input)
let idle_out_v = v(out)
let idle_in_v = v(in)

* lowest output, where node B reaches the NMOS cascode's edge or the sink its own
let floor_cascode = v(xcsa.fold) + @m.xcsa.xcascode_n.msky130_fd_pr__nfet_01v8_lvt[vdsat] - @m.xcsa.xfollower.msky130_fd_pr__nfet_01v8_lvt[vgs]
let floor_sink = @m.xcsa.xfollower_sink.msky130_fd_pr__nfet_01v8[vdsat]
let floor_v = (floor_cascode + floor_sink + abs(floor_cascode - floor_sink)) / 2

* report figures
echo "pcas_sink_margin_v = $&pcas_sink"
echo "pref_sink_margin_v = $&pref_sink"
echo "sink_margin_v = $&sinks"
echo "load_margin_v = $&load"
echo "cascode_p_margin_v = $&cascode_p"
echo "fold_sink_margin_v = $&fold_sink"
echo "pref_current_ua = $&bias_current_ua"
echo "csa_vdd_ua = $&csa_vdd_ua"
echo "csa_input_ua = $&csa_input_ua"
echo "idle_out_v = $&idle_out_v"
echo "idle_in_v = $&idle_in_v"
echo "floor_v = $&floor_v"
.endc
.end
