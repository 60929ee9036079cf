* amplifier and shaper pulse, full scale in both gains

.include ../circuits/shaper.spice

vdd vdd 0 {vdd}
vdd_input vdd_input 0 {vdd_input}
xbias vdd 0 vref ib_csa ib_sh1 ib_sh2 ib_sh3 ib_pd bias_gen
xcsa vdd 0 vdd_input det csa_out gain ib_csa csa
xshaper vdd 0 vdd_input csa_out shaper_out vref ib_sh1 ib_sh2 ib_sh3 shaper
xpd vdd 0 shaper_out held track read reset ib_pd peak_detector
cw_csa_out csa_out 0 60f
cw_shaper_out shaper_out 0 60f
cw_vref vref 0 150f

* detector, 75 pF returned to the input device's source and a 20 ns charge pulse at 2 us
cdet det vdd_input 75p
idet 0 det pwl(0 0 2u 0 2.002u {charge/20n} 2.02u {charge/20n} 2.022u 0)

* gain pin and an idle peak detector
vgain gain_drive 0 {gain*vdd}
rgain gain_drive gain 1k
vreset reset_drive 0 {vdd}
rreset reset_drive reset 200
vtrack track_drive 0 0
rtrack track_drive track 200
vread read_drive 0 0
rread read_drive read 200
cheld held 0 2p

.param gain=0 charge=4.45p

* start the operating point near the amplifier's idle level
* Without it, a Newton step can put volts across the res_xhigh_po discharge resistor, whose
* voltage coefficient then overflows and ngspice reports an error before gmin stepping recovers.
.nodeset v(det)=0.8 v(csa_out)=0.8
* Seed the pole-zero chain between the amplifier's level and vref as well, because at slow_cold
* with 1.9 V a Newton step put volts across one Rpz segment and its voltage coefficient overflowed.
.nodeset v(xshaper.pz1)=0.7 v(xshaper.pz2)=0.6 v(xshaper.pz3)=0.5 v(xshaper.sum1)=0.45

.control
save v(shaper_out) v(csa_out)

* low gain, 100 MeV
alterparam gain=0
alterparam charge=4.45p
reset
tran 2n 25u
wrdata pulse_low.txt v(shaper_out) v(csa_out)

* high gain, 25 MeV
alterparam gain=1
alterparam charge=1.1125p
reset
tran 2n 25u
wrdata pulse_high.txt v(shaper_out) v(csa_out)

* save the levels that bound each shaper amplifier
save v(vdd) v(xshaper.stage1) v(xshaper.stage2) v(xshaper.drive3)
+ v(xshaper.xota1.tail) v(xshaper.xota1.first) v(xshaper.xota1.mirror)
+ v(xshaper.xota2.tail) v(xshaper.xota2.first) v(xshaper.xota2.mirror)
+ v(xshaper.xota3.tail) v(xshaper.xota3.first) v(xshaper.xota3.mirror)

* low gain, 110 MeV
alterparam gain=0
alterparam charge=4.895p
reset
tran 2n 12u
wrdata headroom_low.txt v(vdd) v(xshaper.stage1) v(xshaper.stage2) v(xshaper.drive3)
+ v(xshaper.xota1.tail) v(xshaper.xota1.first) v(xshaper.xota1.mirror)
+ v(xshaper.xota2.tail) v(xshaper.xota2.first) v(xshaper.xota2.mirror)
+ v(xshaper.xota3.tail) v(xshaper.xota3.first) v(xshaper.xota3.mirror)

* high gain, 27.5 MeV
alterparam gain=1
alterparam charge=1.22375p
reset
tran 2n 12u
wrdata headroom_high.txt v(vdd) v(xshaper.stage1) v(xshaper.stage2) v(xshaper.drive3)
+ v(xshaper.xota1.tail) v(xshaper.xota1.first) v(xshaper.xota1.mirror)
+ v(xshaper.xota2.tail) v(xshaper.xota2.first) v(xshaper.xota2.mirror)
+ v(xshaper.xota3.tail) v(xshaper.xota3.first) v(xshaper.xota3.mirror)
.endc
.end
