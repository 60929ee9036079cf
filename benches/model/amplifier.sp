* amplifier and shaper response for the model

.include ../../circuits/shaper.spice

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

.param gain=0 charge=445f

* start the operating point near the amplifier's idle level and seed the pole-zero chain
.nodeset v(det)=0.8 v(csa_out)=0.8
.nodeset v(xshaper.pz1)=0.7 v(xshaper.pz2)=0.6 v(xshaper.pz3)=0.5 v(xshaper.sum1)=0.45

.control
save v(csa_out) v(shaper_out)
tran 2n 10u 0 5n
wrdata amplifier.txt v(csa_out) v(shaper_out)
echo "amplifier: transient done"
.endc
.end
