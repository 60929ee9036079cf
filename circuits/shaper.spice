* Semi-Gaussian shaper

.subckt shaper vdd vss vdd_input in out vref ib1 ib2 ib3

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

* reference of stage 1
* OTA1's positive input sits on copies of Cpz, Rpz, R1 and C1 fed from vdd_input, because the
* amplifier output follows vdd_input and a step common to both must cancel at stage 1.
* The blocking capacitor keeps vdd_input's level off the copy of Rpz, so ref1 idles at vref.
xrpz_ref1 ref1_pz rpz_ref1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=51.04 $ matches Rpz
xrpz_ref2 rpz_ref1 rpz_ref2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=51.04
xrpz_ref3 rpz_ref2 rpz_ref3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=51.04
xrpz_ref4 rpz_ref3 ref1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=51.04
xcpz_ref1 ref1 vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ matches Cpz
xcpz_ref2 ref1 vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpz_ref3 ref1 vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpz_ref4 ref1 vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpz_ref5 ref1 vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpz_ref6 ref1 vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpz_ref7 ref1 vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpz_ref8 ref1 vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpz_ref9 ref1 vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpz_ref10 ref1 vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpz_ref11 ref1 vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpz_ref12 ref1 vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpz_ref13 ref1 vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpz_ref14 ref1 vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpz_ref15 ref1 vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpz_ref16 ref1 vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpz_ref17 ref1 vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xr1a_ref ref1 r1_ref vss sky130_fd_pr__res_high_po w=2 l=111.44 $ matches R1
xr1b_ref r1_ref vref vss sky130_fd_pr__res_high_po w=2 l=111.44
xc1_ref1 ref1 vref sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ matches C1
xc1_ref2 ref1 vref sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_ref3 ref1 vref sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_ref4 ref1 vref sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_ref5 ref1 vref sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcblock1 ref1_pz vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 43.6 pF, 28 us with the copy of Rpz
xcblock2 ref1_pz vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcblock3 ref1_pz vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcblock4 ref1_pz vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcblock5 ref1_pz vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcblock6 ref1_pz vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcblock7 ref1_pz vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcblock8 ref1_pz vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcblock9 ref1_pz vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcblock10 ref1_pz vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcblock11 ref1_pz vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcblock12 ref1_pz vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcblock13 ref1_pz vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcblock14 ref1_pz vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcblock15 ref1_pz vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcblock16 ref1_pz vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcblock17 ref1_pz vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcblock18 ref1_pz vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcblock19 ref1_pz vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcblock20 ref1_pz vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcblock21 ref1_pz vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcblock22 ref1_pz vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcblock23 ref1_pz vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcblock24 ref1_pz vdd_input sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* stage 1, real pole
* Every timing resistor is 2 um wide, because the fet corners move poly width by 11 nm a side
* and that moved w = 0.69 resistors by 3% between ss and ff.
xota1 vdd vss ref1 sum1 stage1 ib1 shaper_ota
xr1a sum1 r1 vss sky130_fd_pr__res_high_po w=2 l=111.44 $ 2 x 19.7 kohm, 0.36 us with C1
xr1b r1 stage1 vss sky130_fd_pr__res_high_po w=2 l=111.44
xc11 sum1 stage1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 9.1 pF, gain Cpz/C1 = 3.4 for a 0.85 V full-scale rise
xc12 sum1 stage1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc13 sum1 stage1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc14 sum1 stage1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc15 sum1 stage1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* stage 2, complex pole pair with gain 2.2
* Rd draws vref/Rd from node2, which lifts stage2 to about 2.9 vref at idle, so stage 2 can fall 0.95 V.
* Keep Rc low and Cx and Cf large, because Rc's noise current integrates on Cf.
xota2 vdd vss vref sum2 stage2 ib2 shaper_ota wtail=120 wpair=800 wload=800 wdegen=1.41 wsource=220 wdrive=240 ccside=42 rzlen=5 $ 120 uA input stage for noise, Cc doubled to hold the gain-bandwidth
xra stage1 node2 vss sky130_fd_pr__res_high_po w=2 l=71.91 $ 12.9 kohm, Rb / 2.2
xrb1 node2 rb vss sky130_fd_pr__res_high_po w=2 l=79.31 $ 2 x 14.1 kohm
xrb2 rb stage2 vss sky130_fd_pr__res_high_po w=2 l=79.31
xrc node2 sum2 vss sky130_fd_pr__res_high_po w=2 l=33.03 $ 6.0 kohm, low for noise, sets Q = 0.69 with Cx
xrd1 node2 rd vss sky130_fd_pr__res_high_po w=2 l=41.60 $ 2 x 7.5 kohm, Rb / 1.9 lifts stage 2 to 2.9 vref
xrd2 rd vss vss sky130_fd_pr__res_high_po w=2 l=41.60
xcx1 node2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 71 pF, sets Q with Rc and Rd, trimmed for OTA2's finite loop gain
xcx2 node2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx3 node2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx4 node2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx5 node2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx6 node2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx7 node2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx8 node2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx9 node2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx10 node2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx11 node2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx12 node2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx13 node2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx14 node2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx15 node2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx16 node2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx17 node2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx18 node2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx19 node2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx20 node2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx21 node2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx22 node2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx23 node2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx24 node2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx25 node2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx26 node2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx27 node2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx28 node2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx29 node2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx30 node2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx31 node2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx32 node2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx33 node2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx34 node2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx35 node2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx36 node2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx37 node2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx38 node2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx39 node2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf2_1 sum2 stage2 sky130_fd_pr__cap_mim_m3_1 w=27.88 l=27.88 $ 7.9 pF, sets f0 = 490 kHz with Rb, Rc and Cx
xcf2_2 sum2 stage2 sky130_fd_pr__cap_mim_m3_1 w=27.88 l=27.88
xcf2_3 sum2 stage2 sky130_fd_pr__cap_mim_m3_1 w=27.88 l=27.88
xcf2_4 sum2 stage2 sky130_fd_pr__cap_mim_m3_1 w=27.88 l=27.88
xcf2_5 sum2 stage2 sky130_fd_pr__cap_mim_m3_1 w=27.88 l=27.88

* stage 3, real pole with gain 1.4
* Rt takes the level shift back out. Rt / R3in equals Rd / Rb and both currents scale with vref, so the baseline stays put.
xota3 vdd vss vref sum3 drive3 ib3 shaper_ota3
xr3in stage2 sum3 vss sky130_fd_pr__res_high_po w=2 l=69.86 $ 12.5 kohm, sets the full-scale peak
xrt sum3 vss vss sky130_fd_pr__res_high_po w=2 l=36.86 $ 6.6 kohm, R3in Rd / Rb
xr3 sum3 drive3 vss sky130_fd_pr__res_high_po w=2 l=100.64 $ 17.8 kohm, 0.36 us with C3
xc31 sum3 drive3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 20 pF for kT/C noise
xc32 sum3 drive3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc33 sum3 drive3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc34 sum3 drive3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc35 sum3 drive3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc36 sum3 drive3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc37 sum3 drive3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc38 sum3 drive3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc39 sum3 drive3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc310 sum3 drive3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc311 sum3 drive3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* output filter
* The 3 MHz pole removes OTA3's output and bias noise above the shaping band.
xrout drive3 out vss sky130_fd_pr__res_high_po w=2 l=12.88 $ 2.6 kohm
xcout1 out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 20 pF
xcout2 out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout3 out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout4 out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout5 out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout6 out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout7 out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout8 out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout9 out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout10 out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout11 out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

cw_sum1 sum1 vss 50f $ wire estimate
cw_ref1 ref1 vss 50f $ wire estimate
cw_sum2 sum2 vss 30f $ wire estimate
cw_node2 node2 vss 50f $ wire estimate
cw_sum3 sum3 vss 50f $ wire estimate
cw_drive3 drive3 vss 50f $ wire estimate
cw_out out vss 30f $ wire estimate
.ends
