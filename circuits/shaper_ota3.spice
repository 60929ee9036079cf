* Shaper OTA, low noise

.subckt shaper_ota3 vdd vss inp inn out ib

* bias mirror
xmnb ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA input diode
xmnm pdiode ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy
xmpb pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.5 uA per um, low saturation voltage at the output

* filter the PMOS bias
* The bias generator's noise would otherwise ride on the output source current.
xrfb0 pdiode pbias_1 vss sky130_fd_pr__res_high_po w=0.35 l=2500 $ 5 Mohm with 9 pF, near 4 kHz
xrfb1 pbias_1 pbias vss sky130_fd_pr__res_high_po w=0.35 l=2500
xcfb0 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfb1 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfb2 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfb3 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfb4 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* input stage
* The NMOS load is degenerated because undegenerated it added as much noise as the input pair.
xmpt tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58 $ 100 uA, 60 uA of the old tail moved to OTA2 for its noise
xmpa mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=625 l=1.5 ad=181.25 as=181.25 pd=1250.58 ps=1250.58 $ scaled with the tail, same gm/Id
xmpc first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=625 l=1.5 ad=181.25 as=181.25 pd=1250.58 ps=1250.58 $ matches xmpa
xmna mirror mirror sourcea vss sky130_fd_pr__nfet_01v8_lvt w=375 l=2 ad=108.75 as=108.75 pd=750.58 ps=750.58 $ wide for low Vgs, keeps xmpa 100 mV out of triode
xrsa sourcea vss vss sky130_fd_pr__res_high_po w=0.69 l=2.27 $ degeneration, 55 mV
xmnc first mirror sourcec vss sky130_fd_pr__nfet_01v8_lvt w=375 l=2 ad=108.75 as=108.75 pd=750.58 ps=750.58 $ matches xmna
xrsc sourcec vss vss sky130_fd_pr__res_high_po w=0.69 l=2.27 $ matches xrsa

* output stage
xmnd out first vss vss sky130_fd_pr__nfet_01v8_lvt w=150 l=1.5 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ low Vgs keeps xmpc 100 mV out of triode
xmps out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=1 ad=116 as=116 pd=800.58 ps=800.58 $ 200 uA, twice the C3, Cc and Cout current at full-scale slope

* Miller compensation
xrz first zero vss sky130_fd_pr__res_high_po w=0.69 l=2.5 $ sets the loop crossing near 10 MHz
xcc1 zero out sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 11 pF in all for 10 MHz at this gm
xcc2 zero out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc3 zero out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc4 zero out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc5 zero out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc6 zero out sky130_fd_pr__cap_mim_m3_1 w=30 l=30

cw_first first vss 20f $ wire estimate
cw_tail tail vss 30f $ wire estimate
cw_out out vss 30f $ wire estimate
.ends
