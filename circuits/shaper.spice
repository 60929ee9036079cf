* Semi-Gaussian shaper

.subckt shaper vdd vss in out vref ib1 ib2 ib3

* pole-zero network
* Rpz and Cpz use the amplifier's Rf and Cf device types so that Rpz Cpz tracks Rf Cf (20 us).
* Keep the bottom plates of Cpz on in, which is driven, and away from the virtual ground.
xrpz1 in pz1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=51.04 $ 4 x 162 kohm, 647 kohm with Cpz for 20 us
xrpz2 pz1 pz2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=51.04
xrpz3 pz2 pz3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=51.04
xrpz4 pz3 sum1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=51.04
xcpz1 sum1 in sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 17 x 1.82 pF = 30.9 pF, at least 8 Cf
xcpz2 sum1 in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpz3 sum1 in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpz4 sum1 in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpz5 sum1 in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpz6 sum1 in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpz7 sum1 in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpz8 sum1 in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpz9 sum1 in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpz10 sum1 in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpz11 sum1 in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpz12 sum1 in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpz13 sum1 in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpz14 sum1 in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpz15 sum1 in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpz16 sum1 in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpz17 sum1 in sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* stage 1, real pole
xota1 vdd vss vref sum1 stage1 ib1 shaper_ota
xr1a sum1 r1 vss sky130_fd_pr__res_high_po w=0.69 l=35.13 $ 2 x 18.4 kohm, 0.40 us with C1
xr1b r1 stage1 vss sky130_fd_pr__res_high_po w=0.69 l=35.13
xc11 sum1 stage1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 10.9 pF, 0.72 V full-scale swing
xc12 sum1 stage1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc13 sum1 stage1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc14 sum1 stage1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc15 sum1 stage1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc16 sum1 stage1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* stage 2, complex pole pair
xota2 vdd vss vref sum2 stage2 ib2 shaper_ota wtail=20 wsource=80 wdrive=80 ccside=22.8 rzlen=3
xra1 stage1 ra1 vss sky130_fd_pr__res_high_po w=0.69 l=47.84 $ 4 x 24.8 kohm, equal to Rb for unity gain
xra2 ra1 ra2 vss sky130_fd_pr__res_high_po w=0.69 l=47.84
xra3 ra2 ra3 vss sky130_fd_pr__res_high_po w=0.69 l=47.84
xra4 ra3 node2 vss sky130_fd_pr__res_high_po w=0.69 l=47.84
xrb1 node2 rb1 vss sky130_fd_pr__res_high_po w=0.69 l=47.84
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.69 l=47.84
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po w=0.69 l=47.84
xrb4 rb3 stage2 vss sky130_fd_pr__res_high_po w=0.69 l=47.84
xrc1 node2 rc1 vss sky130_fd_pr__res_high_po w=0.69 l=45.41 $ 0.95 Rb, sets Q = 0.67
xrc2 rc1 rc2 vss sky130_fd_pr__res_high_po w=0.69 l=45.41
xrc3 rc2 rc3 vss sky130_fd_pr__res_high_po w=0.69 l=45.41
xrc4 rc3 sum2 vss sky130_fd_pr__res_high_po w=0.69 l=45.41
xcx1 node2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 4 Cf2, sets Q with Rc
xcx2 node2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx3 node2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx4 node2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf2_1 sum2 stage2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one unit, sets f0 = 450 kHz with Rb and Rc

* stage 3, real pole
xota3 vdd vss vref sum3 out ib3 shaper_ota3
xr3in stage2 sum3 vss sky130_fd_pr__res_high_po w=0.69 l=10.11 $ gain 3.49 with R3, sets the full-scale peak
xr3 sum3 out vss sky130_fd_pr__res_high_po w=0.69 l=38.41 $ 20.0 kohm, 0.40 us with C3
xc31 sum3 out sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 20 pF for kT/C noise
xc32 sum3 out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc33 sum3 out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc34 sum3 out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc35 sum3 out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc36 sum3 out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc37 sum3 out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc38 sum3 out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc39 sum3 out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc310 sum3 out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc311 sum3 out sky130_fd_pr__cap_mim_m3_1 w=30 l=30

cw_sum1 sum1 vss 50f $ wire estimate
cw_sum2 sum2 vss 30f $ wire estimate
cw_node2 node2 vss 30f $ wire estimate
cw_sum3 sum3 vss 50f $ wire estimate
cw_out out vss 50f $ wire estimate
.ends
