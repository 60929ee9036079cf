* Charge amplifier

.subckt csa vdd vss vdd_input in out gain ib

* Input device and fold
* The input device's source and well are the detector's AC return, on a pin of their own, so
* that supply steps on vdd do not reach the input through the 75 pF detector.
xinput fold in vdd_input vdd_input sky130_fd_pr__pfet_01v8 w=3000 l=0.6 nf=300 ad=870 as=870 pd=3087 ps=3087 ; wide for gm near weak inversion, long enough for 1/f
xsink fold nsink sink_src vss sky130_fd_pr__nfet_01v8 w=768 l=4 nf=48 ad=222.72 as=222.72 pd=781.92 ps=781.92 ; 48 fingers of the reference
xsink_deg sink_src vss vss sky130_fd_pr__res_high_po w=1.41 l=4.57 ; 0.6 V drop, its 4kT/R sets the sink noise
xcascode_n node_b ncas fold vss sky130_fd_pr__nfet_01v8_lvt w=128 l=4 ad=37.12 as=37.12 pd=256.58 ps=256.58 ; low gate-source drop lets the fold node sit high

* Cascoded load
xload load_src pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1024 l=4 nf=16 ad=296.96 as=296.96 pd=1026.32 ps=1026.32 ; 8 reference units, low saturation voltage
xcascode_p node_b pcas load_src vdd sky130_fd_pr__pfet_01v8 w=1024 l=2 nf=32 ad=296.96 as=296.96 pd=1026.32 ps=1026.32 ; weak inversion, low saturation voltage for headroom at node B

* Follower
xfollower vdd node_b out vss sky130_fd_pr__nfet_01v8_lvt w=480 l=0.15 nf=96 ad=139.2 as=139.2 pd=507.84 ps=507.84 ; weak inversion, 0.55 V gate-source drop at 135 uA
xfollower_sink out nfollow vss vss sky130_fd_pr__nfet_01v8 w=81 l=1 nf=27 ad=23.49 as=23.49 pd=88.72 ps=88.72 ; 27 fingers of the reference, 135 uA, most of it charges Cpz and Cf on a low-gain edge at slow_cold

* Feedback capacitor, high gain
xcf0 in out sky130_fd_pr__cap_mim_m3_1 w=24.68 l=24.68 ; three units of 1.233 pF, 3.7 pF
xcf1 in out sky130_fd_pr__cap_mim_m3_1 w=24.68 l=24.68
xcf2 in out sky130_fd_pr__cap_mim_m3_1 w=24.68 l=24.68

* Extra feedback capacitor, low gain
xcx0 cf_extra out sky130_fd_pr__cap_mim_m3_1 w=24.68 l=24.68 ; nine units, 11.1 pF
xcx1 cf_extra out sky130_fd_pr__cap_mim_m3_1 w=24.68 l=24.68
xcx2 cf_extra out sky130_fd_pr__cap_mim_m3_1 w=24.68 l=24.68
xcx3 cf_extra out sky130_fd_pr__cap_mim_m3_1 w=24.68 l=24.68
xcx4 cf_extra out sky130_fd_pr__cap_mim_m3_1 w=24.68 l=24.68
xcx5 cf_extra out sky130_fd_pr__cap_mim_m3_1 w=24.68 l=24.68
xcx6 cf_extra out sky130_fd_pr__cap_mim_m3_1 w=24.68 l=24.68
xcx7 cf_extra out sky130_fd_pr__cap_mim_m3_1 w=24.68 l=24.68
xcx8 cf_extra out sky130_fd_pr__cap_mim_m3_1 w=24.68 l=24.68

* Connect the extra capacitor to the input in low gain
xcx_in_n cf_extra gain_n in vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 3 ns with 11.1 pF
xcx_in_p cf_extra gain in vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; helps at the fast_hot input level

* Park its free plate on the output in high gain
* The plate follows the output, so the capacitor holds no charge when it is switched back in.
xcx_out_n cf_extra gain out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; carries no signal current
xcx_out_p cf_extra gain_n out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Discharge resistors
* The body of res_xhigh_po is behavioural and makes no thermal noise in ngspice.
* Noise benches must add 4kT/R for both resistors.
xrf in out vss sky130_fd_pr__res_xhigh_po w=0.35 l=732 ; 5.4 Mohm, 20 us with 3.7 pF
xrf_extra in rf_extra vss sky130_fd_pr__res_xhigh_po w=0.35 l=244 ; 1.8 Mohm, 20 us with 14.8 pF in parallel
xrf_sw_n rf_extra gain_n out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small against 1.8 Mohm
xrf_sw_p rf_extra gain out vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Compensation at node B
* The capacitors return to vdd_input, so that node B and the follower carry out along with a step
* on vdd_input at once, as the input does through the detector, instead of after the loop's
* delay of about 85 ns. Both pins are AC ground to the loop, so its margin is unchanged.
xcc0 node_b vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 10.5 units of 1.818 pF, crossing near 2 MHz
xcc1 node_b vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc2 node_b vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc3 node_b vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc4 node_b vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc5 node_b vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc6 node_b vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc7 node_b vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc8 node_b vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc9 node_b vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc10 node_b vdd_input sky130_fd_pr__cap_mim_m3_1 w=21.3 l=21.3 ; half unit, 0.92 pF

* Add compensation in low gain
xcc_extra0 node_b comp_extra sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 25 units, total grows 3.3 times with the feedback factor
xcc_extra1 node_b comp_extra sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc_extra2 node_b comp_extra sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc_extra3 node_b comp_extra sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc_extra4 node_b comp_extra sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc_extra5 node_b comp_extra sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc_extra6 node_b comp_extra sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc_extra7 node_b comp_extra sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc_extra8 node_b comp_extra sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc_extra9 node_b comp_extra sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc_extra10 node_b comp_extra sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc_extra11 node_b comp_extra sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc_extra12 node_b comp_extra sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc_extra13 node_b comp_extra sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc_extra14 node_b comp_extra sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc_extra15 node_b comp_extra sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc_extra16 node_b comp_extra sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc_extra17 node_b comp_extra sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc_extra18 node_b comp_extra sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc_extra19 node_b comp_extra sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc_extra20 node_b comp_extra sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc_extra21 node_b comp_extra sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc_extra22 node_b comp_extra sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc_extra23 node_b comp_extra sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc_extra24 node_b comp_extra sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc_sw comp_extra gain_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; switch on the ground side, full gate drive

* Gain inverter
xinv_n gain_n gain vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static, minimum size
xinv_p gain_n gain vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Bias reference
xref ib ib ref_src vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 10 uA from the bias generator
xref_deg ref_src vss vss sky130_fd_pr__res_high_po w=1.41 l=276.32 ; 48 times the sink resistor

* Filter the sink bias
* The sink copies ib 60 times, so its gate filter must end near 1 kHz. Its resistor must also be large,
* because the resistor's own noise at the gate falls as 1/(R C^2) in the shaping band.
* These filters take about 2.5 ms to settle after power-up.
xnsink_r0 ib nsink_1 vss sky130_fd_pr__res_high_po w=0.35 l=2500 ; 10 Mohm with 32 pF, near 500 Hz
xnsink_r1 nsink_1 nsink_2 vss sky130_fd_pr__res_high_po w=0.35 l=2500
xnsink_r2 nsink_2 nsink_3 vss sky130_fd_pr__res_high_po w=0.35 l=2500
xnsink_r3 nsink_3 nsink vss sky130_fd_pr__res_high_po w=0.35 l=2500
xnsink_c0 nsink vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 18 MIM units, 32 pF
xnsink_c1 nsink vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xnsink_c2 nsink vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xnsink_c3 nsink vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xnsink_c4 nsink vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xnsink_c5 nsink vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xnsink_c6 nsink vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xnsink_c7 nsink vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xnsink_c8 nsink vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xnsink_c9 nsink vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xnsink_c10 nsink vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xnsink_c11 nsink vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xnsink_c12 nsink vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xnsink_c13 nsink vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xnsink_c14 nsink vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xnsink_c15 nsink vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xnsink_c16 nsink vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xnsink_c17 nsink vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* PMOS load reference
* The sink's 0.6 V degeneration leaves no room under a PMOS diode at 1.7 V. The diode is
* therefore opened, and a follower holds the sink's drain one gate-source drop above the load gate.
xpref_sink pref_drain nsink pref_src vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; half a reference unit
xpref_deg pref_src vss vss sky130_fd_pr__res_high_po w=0.35 l=127 ; same drop as the sink
xpref pref_drain pref vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=4 ad=37.12 as=37.12 pd=256.58 ps=256.58 ; two load fingers
xpref_lift vdd pref_drain pref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 0.5 V of lift at 4 uA
xpref_pull pref vss vss sky130_fd_pr__res_high_po w=0.35 l=150 ; 150 kohm, follower current
xpref_comp0 pref_drain vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 4 MIM units, dominant pole of the reference loop
xpref_comp1 pref_drain vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xpref_comp2 pref_drain vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xpref_comp3 pref_drain vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xpbias_r0 pref pbias_1 vss sky130_fd_pr__res_high_po w=0.35 l=2500 ; 10 Mohm with 25 pF to vdd
xpbias_r1 pbias_1 pbias_2 vss sky130_fd_pr__res_high_po w=0.35 l=2500
xpbias_r2 pbias_2 pbias_3 vss sky130_fd_pr__res_high_po w=0.35 l=2500
xpbias_r3 pbias_3 pbias vss sky130_fd_pr__res_high_po w=0.35 l=2500
xpbias_c0 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 14 MIM units, 25 pF
xpbias_c1 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xpbias_c2 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xpbias_c3 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xpbias_c4 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xpbias_c5 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xpbias_c6 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xpbias_c7 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xpbias_c8 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xpbias_c9 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xpbias_c10 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xpbias_c11 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xpbias_c12 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xpbias_c13 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* PMOS cascode bias
* The sink copies the follower sink's reference without degeneration, so that it fits under pcas.
xpcas_sink pcas_drop nfollow vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; one follower sink finger
xpcas_shift pcas_diode pcas_drop vss sky130_fd_pr__res_high_po w=0.35 l=68 ; sets the load drain voltage
xpcas_diode pcas_diode pcas_diode vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=2 ad=37.12 as=37.12 pd=256.58 ps=256.58 ; cascode finger density
* Filter the cascode gate near 1.5 kHz
xpcas_r0 pcas_drop pcas_1 vss sky130_fd_pr__res_high_po w=0.35 l=2500 ; 10 Mohm with 11 pF to vdd
xpcas_r1 pcas_1 pcas_2 vss sky130_fd_pr__res_high_po w=0.35 l=2500
xpcas_r2 pcas_2 pcas_3 vss sky130_fd_pr__res_high_po w=0.35 l=2500
xpcas_r3 pcas_3 pcas vss sky130_fd_pr__res_high_po w=0.35 l=2500
xpcas_c0 pcas vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 6 MIM units, 11 pF
xpcas_c1 pcas vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xpcas_c2 pcas vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xpcas_c3 pcas vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xpcas_c4 pcas vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xpcas_c5 pcas vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* NMOS cascode bias
xncas_src ncas_raw pbias vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=4 ad=37.12 as=37.12 pd=256.58 ps=256.58 ; 5 uA
xncas_diode ncas_raw ncas_raw ncas_shift vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; cascode density
xncas_shift ncas_shift vss vss sky130_fd_pr__res_high_po w=0.35 l=190 ; sets the fold node
* The filter capacitors return to vdd_input, so that the fold node, which follows this gate,
* follows vdd_input above 2 kHz. The input device then keeps its source-drain voltage through a
* step on vdd_input, and its drain-gate overlap puts no charge on the input.
xncas_r0 ncas_raw ncas_1 vss sky130_fd_pr__res_high_po w=0.35 l=2500 ; 5 Mohm with 14 pF, the fold node follows this gate
xncas_r1 ncas_1 ncas vss sky130_fd_pr__res_high_po w=0.35 l=2500
xncas_c0 ncas vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 8 MIM units, 14 pF
xncas_c1 ncas vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xncas_c2 ncas vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xncas_c3 ncas vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xncas_c4 ncas vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xncas_c5 ncas vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xncas_c6 ncas vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xncas_c7 ncas vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Bias the follower sink
xfref_src fref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=4 ad=37.12 as=37.12 pd=256.58 ps=256.58 ; 5 uA
xfref fref fref vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; one sink finger
xnfollow_r0 fref nfollow_1 vss sky130_fd_pr__res_high_po w=0.35 l=2500 ; 5 Mohm with 5.4 pF, near 6 kHz
xnfollow_r1 nfollow_1 nfollow vss sky130_fd_pr__res_high_po w=0.35 l=2500
xnfollow_c0 nfollow vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xnfollow_c1 nfollow vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xnfollow_c2 nfollow vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Wire loads
cw_in in vss 60f ; wire estimate
cw_fold fold vss 30f ; wire estimate
cw_node_b node_b vss 30f ; wire estimate
cw_out out vss 50f ; wire estimate
cw_cf_extra cf_extra vss 20f ; wire estimate

.ends csa
