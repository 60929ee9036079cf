* bias generator start-up on supply ramps

vdd vdd 0 pwl(0 0 {ramp} {vdd})
xbias vdd 0 vref ib_csa ib_sh1 ib_sh2 ib_sh3 ib_pd bias_gen

* block diodes as loads, one with a current probe
xload1 ib_csa ib_csa 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload2 ib_sh1 ib_sh1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload3 ib_sh2 ib_sh2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload4 ib_sh3 ib_sh3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vprobe ib_pd ib_pd_load 0
xload5 ib_pd_load ib_pd_load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cvref vref 0 0.2p

.param ramp=1u

.control
save i(vprobe) v(vref)

* fast ramp
alterparam ramp=1u
reset
tran 10n 41u
wrdata startup_fast.txt i(vprobe)

* slow ramp
alterparam ramp=100u
reset
tran 50n 140u
wrdata startup_slow.txt i(vprobe)
.endc
.end
