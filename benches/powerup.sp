* bias and charge amplifier through a supply ramp

vdd vdd 0 pwl(0 0 {ramp} {vdd})
vdd_input vdd_input 0 pwl(0 0 {ramp} {vdd_input})
xbias vdd 0 vref ib ib_sh1 ib_sh2 ib_sh3 ib_pd bias_gen
xload_sh1 ib_sh1 ib_sh1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_sh2 ib_sh2 ib_sh2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_sh3 ib_sh3 ib_sh3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_pd ib_pd ib_pd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* high gain, following the supply
vgain gain_drive 0 pwl(0 0 {ramp} {vdd})
rgain gain_drive gain 1k

* detector and shaper input load
cdetector in vdd_input 75p
cpz out pz 30p
rpz out pz 667k
vpz pz 0 0.5

xcsa vdd 0 vdd_input in out gain ib csa

.param ramp=10u

.control
save v(out) i(vdd) i(vdd_input) v(vref)
echo running the supply ramp, 14 ms
tran 100n 14m 0 1u uic
wrdata powerup.txt v(out) i(vdd) i(vdd_input) v(vref)
.endc
.end
