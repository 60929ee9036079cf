* Shaper OTA

* Defaults are the stage 1 sizes. Stage 2 passes its own sizes.
* wtail, wsource: PMOS mirror widths at 1 uA per um from the 10 um bias diode
* ccside: side of each of the four Cc units, sets the gain-bandwidth
* wload, wdegen: NMOS load and degeneration widths, scaled with the tail to hold its levels
.subckt shaper_ota vdd vss inp inn out ib wtail=60 wpair=400 lpair=1.5 wsource=180 wdrive=160 ldrive=2 ccside=16 rzlen=4 wload=400 wdegen=0.69

* bias mirror
xmnb ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA input diode
xmnm pdiode ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy
xmpb pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low overdrive for output headroom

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
* Degenerate the NMOS load, because undegenerated it is as noisy as the input pair.
xmpt tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w={wtail} l=1 ad={wtail*0.29} as={wtail*0.29} pd={2*(wtail+0.29)} ps={2*(wtail+0.29)} $ 60 uA for input noise
xmpa mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w={wpair} l={lpair} ad={wpair*0.29} as={wpair*0.29} pd={2*(wpair+0.29)} ps={2*(wpair+0.29)} $ near weak inversion for gm
xmpc first inp tail tail sky130_fd_pr__pfet_01v8_lvt w={wpair} l={lpair} ad={wpair*0.29} as={wpair*0.29} pd={2*(wpair+0.29)} ps={2*(wpair+0.29)} $ matches xmpa
xmna mirror mirror sourcea vss sky130_fd_pr__nfet_01v8_lvt w={wload} l=4 ad={wload*0.29} as={wload*0.29} pd={2*(wload+0.29)} ps={2*(wload+0.29)} $ long and wide for low 1/f noise and a low gate level
xrsa sourcea vss vss sky130_fd_pr__res_high_po w={wdegen} l=3.5 $ degeneration, about 70 mV
xmnc first mirror sourcec vss sky130_fd_pr__nfet_01v8_lvt w={wload} l=4 ad={wload*0.29} as={wload*0.29} pd={2*(wload+0.29)} ps={2*(wload+0.29)} $ matches xmna
xrsc sourcec vss vss sky130_fd_pr__res_high_po w={wdegen} l=3.5 $ matches xrsa

* output stage
xmnd out first vss vss sky130_fd_pr__nfet_01v8_lvt w={wdrive} l={ldrive} ad={wdrive*0.29} as={wdrive*0.29} pd={2*(wdrive+0.29)} ps={2*(wdrive+0.29)} $ wide and short for a low gate level, keeps xmpc 100 mV out of triode
xmps out pbias vdd vdd sky130_fd_pr__pfet_01v8 w={wsource} l=1 ad={wsource*0.29} as={wsource*0.29} pd={2*(wsource+0.29)} ps={2*(wsource+0.29)} $ sources the Cpz edge current

* Miller compensation
xrz first zero vss sky130_fd_pr__res_high_po w=0.69 l={rzlen} $ about 1/gm of xmnd
xcc1 zero out sky130_fd_pr__cap_mim_m3_1 w={ccside} l={ccside}
xcc2 zero out sky130_fd_pr__cap_mim_m3_1 w={ccside} l={ccside}
xcc3 zero out sky130_fd_pr__cap_mim_m3_1 w={ccside} l={ccside}
xcc4 zero out sky130_fd_pr__cap_mim_m3_1 w={ccside} l={ccside}

cw_first first vss 20f $ wire estimate
cw_tail tail vss 30f $ wire estimate
cw_out out vss 30f $ wire estimate
.ends
