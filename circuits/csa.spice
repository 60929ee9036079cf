* Charge amplifier

.subckt csa vdd vss in out gain ib

* Input device and fold
xinput fold in vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=0.5 nf=100 ad=290 as=290 pd=1029 ps=1029 ; 1 mm, weak inversion at 350 uA for gm
xsink fold nsink sink_src vss sky130_fd_pr__nfet_01v8 w=312 l=2 nf=39 ad=90.48 as=90.48 pd=323.31 ps=323.31 ; 39 fingers of the reference, 390 uA
xsink_deg sink_src vss vss sky130_fd_pr__res_high_po w=1.41 l=2.13 ; 0.3 V drop cuts sink noise
xcascode_n node_b ncas fold vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; long for output resistance, 40 uA

* Cascoded load
xload load_src pbias vdd vdd sky130_fd_pr__pfet_01v8 w=256 l=4 nf=8 ad=74.24 as=74.24 pd=258.32 ps=258.32 ; 8 fingers of the reference, 40 uA
xcascode_p node_b pcas load_src vdd sky130_fd_pr__pfet_01v8 w=128 l=2 nf=8 ad=37.12 as=37.12 pd=130.32 ps=130.32 ; low drop for headroom at node B

* Follower
xfollower vdd node_b out vss sky130_fd_pr__nfet_01v8_lvt w=480 l=0.15 nf=96 ad=139.2 as=139.2 pd=507.84 ps=507.84 ; weak inversion, 0.55 V gate-source drop at 150 uA
xfollower_sink out nfollow vss vss sky130_fd_pr__nfet_01v8 w=90 l=1 nf=30 ad=26.1 as=26.1 pd=98.7 ps=98.7 ; 30 fingers of the reference, 150 uA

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
xcc0 node_b vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; nine units of 1.818 pF, crossing near 2 MHz
xcc1 node_b vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc2 node_b vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc3 node_b vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc4 node_b vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc5 node_b vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc6 node_b vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc7 node_b vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc8 node_b vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Add compensation in low gain
xcc_extra0 node_b comp_extra sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 22 units, total grows 3.4 times with the feedback factor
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
xcc_sw comp_extra gain_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; switch on the ground side, full gate drive

* Gain inverter
xinv_n gain_n gain vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static, minimum size
xinv_p gain_n gain vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Bias reference
xref ib ib ref_src vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 10 uA from the bias generator
xref_deg ref_src vss vss sky130_fd_pr__res_high_po w=1.41 l=128.8 ; 39 times the sink resistor

* Filter the sink bias
* Every bias gate sits behind at least 1 Mohm and 5 pF, because the mirrors would otherwise carry bias generator noise to the input.
xnsink_r ib nsink vss sky130_fd_pr__res_high_po w=0.35 l=1120 ; 1.1 Mohm
xnsink_c0 nsink vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; three units, 5.45 pF
xnsink_c1 nsink vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xnsink_c2 nsink vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* PMOS load reference
xpref_sink pref nsink pref_src vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 5 uA
xpref_deg pref_src vss vss sky130_fd_pr__res_high_po w=0.35 l=60 ; 60 kohm, same 0.3 V drop
xpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; one load finger
xpbias_r pref pbias vss sky130_fd_pr__res_high_po w=0.35 l=1120 ; filters to vdd
xpbias_c0 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xpbias_c1 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xpbias_c2 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* PMOS cascode bias
xpcas_sink pcas_drop nsink pcas_src vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 5 uA
xpcas_deg pcas_src vss vss sky130_fd_pr__res_high_po w=0.35 l=60 ; same 0.3 V drop
xpcas_shift pcas_diode pcas_drop vss sky130_fd_pr__res_high_po w=0.35 l=50 ; sets the load drain voltage
xpcas_diode pcas_diode pcas_diode vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; cascode finger density
xpcas_r pcas_drop pcas vss sky130_fd_pr__res_high_po w=0.35 l=1120 ; filters to vdd
xpcas_c0 pcas vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xpcas_c1 pcas vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xpcas_c2 pcas vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* NMOS cascode bias
xncas_src ncas_raw pbias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 5 uA
xncas_diode ncas_raw ncas_raw ncas_shift vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode density
xncas_shift ncas_shift vss vss sky130_fd_pr__res_high_po w=0.35 l=140 ; sets the fold node near 0.7 V
xncas_r ncas_raw ncas vss sky130_fd_pr__res_high_po w=0.35 l=1120 ; 1.1 Mohm
xncas_c0 ncas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xncas_c1 ncas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xncas_c2 ncas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Bias the follower sink
xfref_src fref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 5 uA
xfref fref fref vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; one sink finger
xnfollow_r fref nfollow vss sky130_fd_pr__res_high_po w=0.35 l=1120 ; 1.1 Mohm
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
