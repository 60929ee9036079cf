* Shaper OTA

* Default sizes are stage 1 (150 uA, 20 MHz). Stage 2 passes its own widths and Cc.
* wtail, wsource: PMOS mirror widths at 1 uA per um from the 10 um bias diode
* wdrive: output NMOS, 2 uA per um at L=2 like the load mirror, to keep offset low
* ccside: side of each of the two Cc units, sets the gain-bandwidth
.subckt shaper_ota vdd vss inp inn out ib wtail=30 wsource=120 wdrive=80 ccside=18.7 rzlen=2

* bias mirror
xmnb ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA input diode
xmnm pbias ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy
xmpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low overdrive for output headroom

* input stage
xmpt tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w={wtail} l=1 ad={wtail*0.29} as={wtail*0.29} pd={2*(wtail+0.29)} ps={2*(wtail+0.29)} $ tail, slews Cc at 20 V/us
xmpa mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ weak inversion, long for gain
xmpc first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ matches xmpa
xmna mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low Vgs keeps the pair saturated
xmnc first mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xmna

* output stage
xmnd out first vss vss sky130_fd_pr__nfet_01v8_lvt w={wdrive} l=2 ad={wdrive*0.29} as={wdrive*0.29} pd={2*(wdrive+0.29)} ps={2*(wdrive+0.29)} $ reaches 0.2 V
xmps out pbias vdd vdd sky130_fd_pr__pfet_01v8 w={wsource} l=1 ad={wsource*0.29} as={wsource*0.29} pd={2*(wsource+0.29)} ps={2*(wsource+0.29)} $ sources the Cpz edge current

* Miller compensation
xrz first zero vss sky130_fd_pr__res_high_po w=0.69 l={rzlen} $ about 1/gm of xmnd
xcc1 zero out sky130_fd_pr__cap_mim_m3_1 w={ccside} l={ccside}
xcc2 zero out sky130_fd_pr__cap_mim_m3_1 w={ccside} l={ccside}

cw_first first vss 20f $ wire estimate
cw_tail tail vss 20f $ wire estimate
cw_out out vss 30f $ wire estimate
.ends
