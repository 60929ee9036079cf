* epihold channel

.subckt channel vdd vss vdd_input in out gain track read reset

* bias
xbias vdd vss vref ib_csa ib_sh1 ib_sh2 ib_sh3 ib_pd bias_gen

* charge amplifier, shaper, peak detector
xcsa vdd vss vdd_input in csa_out gain ib_csa csa
xshaper vdd vss vdd_input csa_out shaper_out vref ib_sh1 ib_sh2 ib_sh3 shaper
xpd vdd vss shaper_out out track read reset ib_pd peak_detector

* wiring between blocks
cw_csa_out csa_out vss 60f
cw_shaper_out shaper_out vss 60f
cw_vref vref vss 150f
cw_ib_csa ib_csa vss 40f
cw_ib_sh1 ib_sh1 vss 40f
cw_ib_sh2 ib_sh2 vss 40f
cw_ib_sh3 ib_sh3 vss 40f
cw_ib_pd ib_pd vss 40f

.ends channel
