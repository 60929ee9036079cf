* bias generator

.subckt bias_gen vdd vss vref ib_csa ib_sh1 ib_sh2 ib_sh3 ib_pd

* beta multiplier core
* weak inversion, so the current is n Ut ln(4) / Rs
xmn1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; unit, weak inversion at 10 uA, long for matching
xmn2a vp vn vs vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; four units, ratio 4
xmn2b vp vn vs vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2c vp vn vs vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2d vp vn vs vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrs vs vss vss sky130_fd_pr__res_high_po w=1.41 l=24 ; about 5.8 kohm, sets 9.4 uA at typical
xmpa vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; long for output resistance
xmpb vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; mirror diode, same unit

* start-up
* weak pull-up holds the kick gate high until vn rises, then draws well under 1 uA
xmsu kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak, well under 1 uA
xmss kick vn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; wide, releases the kick at slow_cold
xmsk vp kick vn vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, only injects start-up current

* block outputs, 10 uA each, same size as the core mirror
xmo1 ib_csa vp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copies of the core unit
xmo2 ib_sh1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmo3 ib_sh2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmo4 ib_sh3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmo5 ib_pd vp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reference level
* vref follows the amplifier's idle level by 0.15, which cancels the level that Rpz carries into
* the shaper, and the PTAT drop on xrv balances the lvt diode, so the shaper's baseline stays flat.
xmov vraw vp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; core unit, PTAT current
xrv vraw vlvl vss sky130_fd_pr__res_high_po w=1.41 l=122 ; 5.1 times Rs, PTAT weight of the baseline
xmla vlvl vlvl vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; four units, falling drop with temperature
xmlb vlvl vlvl vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmlc vlvl vlvl vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmld vlvl vlvl vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* replica of the amplifier's idle level
* Seven input fingers at one core unit match the input device's current density (43 units in 300 fingers).
xrep arep arep vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=0.6 nf=7 ad=20.3 as=20.3 pd=72.03 ps=72.03 ; seven fingers of the input device
xmrep arep vn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; core unit

* weighted sum, 0.45 of vraw, 0.15 of the replica, the rest to vss
xrw_raw vraw vsum vss sky130_fd_pr__res_high_po w=0.35 l=897 ; 0.9 Mohm
xrw_rep arep vsum vss sky130_fd_pr__res_high_po w=0.35 l=2630 ; 2.6 Mohm
xrw_gnd vsum vss vss sky130_fd_pr__res_high_po w=0.35 l=1119 ; 1.1 Mohm

* reference filter, about 130 Hz
* vref sets every shaper input, and the stage-1 noise gain rises to Cpz/C1 above 150 kHz, so
* the core's noise must be gone well below the shaping band. vref feeds only gates, so the
* 5 Mohm drops nothing.
* Size the capacitor for supply steps, because stage 1's copy network returns about 40 fC per
* millivolt on vdd_input into vref. vref then settles with 1.2 ms after power-up.
xrf0 vsum vref_1 vss sky130_fd_pr__res_high_po w=0.35 l=2500 ; two of 2.5 Mohm with 240 pF, 1.2 ms
xrf1 vref_1 vref vss sky130_fd_pr__res_high_po w=0.35 l=2500
xcf0 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 132 units, about 240 pF
xcf1 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf2 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf3 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf4 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf5 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf6 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf7 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf8 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf9 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf10 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf11 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf12 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf13 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf14 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf15 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf16 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf17 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf18 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf19 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf20 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf21 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf22 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf23 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf24 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf25 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf26 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf27 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf28 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf29 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf30 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf31 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf32 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf33 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf34 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf35 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf36 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf37 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf38 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf39 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf40 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf41 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf42 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf43 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf44 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf45 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf46 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf47 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf48 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf49 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf50 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf51 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf52 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf53 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf54 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf55 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf56 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf57 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf58 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf59 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf60 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf61 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf62 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf63 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf64 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf65 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf66 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf67 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf68 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf69 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf70 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf71 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf72 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf73 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf74 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf75 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf76 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf77 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf78 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf79 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf80 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf81 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf82 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf83 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf84 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf85 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf86 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf87 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf88 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf89 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf90 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf91 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf92 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf93 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf94 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf95 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf96 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf97 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf98 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf99 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf100 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf101 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf102 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf103 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf104 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf105 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf106 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf107 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf108 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf109 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf110 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf111 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf112 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf113 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf114 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf115 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf116 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf117 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf118 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf119 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf120 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf121 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf122 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf123 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf124 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf125 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf126 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf127 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf128 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf129 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf130 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf131 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cw_vp vp vss 30f
cw_vn vn vss 30f

.ends bias_gen
