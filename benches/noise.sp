* noise of bias, amplifier and shaper at 75 pF in high gain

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

* detector, 75 pF returned to the input device's source, with a 5 MeV charge for the gain per electron
cdet det vdd_input 75p
idet 0 det dc 0 ac 1 pwl(0 0 2u 0 2.002u {222.5f/20n} 2.02u {222.5f/20n} 2.022u 0)

* high gain and an idle peak detector
vgain gain_drive 0 {vdd}
rgain gain_drive gain 1k
vreset reset_drive 0 {vdd}
rreset reset_drive reset 200
vtrack track_drive 0 0
rtrack track_drive track 200
vread read_drive 0 0
rread read_drive read 200
cheld held 0 2p

* Thermal noise of the res_xhigh_po bodies
* The kit models the body of res_xhigh_po as a voltage-dependent resistor, which ngspice turns
* into a noiseless behavioural source: a .noise run of one such resistor gave only its two heads
* (1.93 nV/rtHz for 5.4 Mohm, against 299 nV/rtHz from 4kTR), while res_high_po gave 4kTR exactly.
* Each body's 4kT/R is put back here by a resistor of the body's value on a node of its own,
* copied across the body by a transconductance of 1/R. The values follow the kit's sheet
* resistance at the corner and the geometries in the cells (Rf w=0.35 l=732, Rpz and its copy on
* stage 1's reference, each four of w=0.69 l=51.04).
.param rf_body = {sw_sky130_fd_pr__res_xhigh_po_rs*(732-0.0592)/(0.35-0.056+2*sw_polycd-0.0672*0.34)}
.param rpz_body = {4*sw_sky130_fd_pr__res_xhigh_po_rs*(51.04-0.0592)/(0.69-0.056+2*sw_polycd)}
rnoise_rf noise_rf 0 {rf_body}
gnoise_rf det csa_out noise_rf 0 {1/rf_body}
rnoise_rpz noise_rpz 0 {rpz_body}
gnoise_rpz csa_out xshaper.sum1 noise_rpz 0 {1/rpz_body}
rnoise_rpzref noise_rpzref 0 {rpz_body}
gnoise_rpzref xshaper.ref1_pz xshaper.ref1 noise_rpzref 0 {1/rpz_body}

* start the operating point near the amplifier's idle level, so that no Newton step puts
* volts across the res_xhigh_po discharge resistor, whose voltage coefficient then overflows
.nodeset v(det)=0.8 v(csa_out)=0.8

.control
* spectrum and contributions by instance
op
noise v(shaper_out) idet dec 20 100 100meg 1
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
setplot noise2
print all > noise_totals.txt

* the same with no detector capacitance, for the slope of ENC against it
alter cdet capacitance=1e-15
op
noise v(shaper_out) idet dec 20 100 100meg 1
* the second noise run makes plots noise3 and noise4
setplot noise3
wrdata noise_spectrum_zero.txt onoise_spectrum

* peak for the 5 MeV charge, with no detector capacitance and then at 75 pF
save v(shaper_out)
tran 2n 8u
meas tran zero_base find v(shaper_out) at=1.98u
meas tran zero_top max v(shaper_out) from=2u to=6u
let zero_per_mev = (zero_top - zero_base) / 5
echo "peak_per_mev_zero_v = $&zero_per_mev"
alter cdet capacitance=75e-12
tran 2n 8u
meas tran noise_base find v(shaper_out) at=1.98u
meas tran noise_top max v(shaper_out) from=2u to=6u
let per_mev = (noise_top - noise_base) / 5
echo "peak_per_mev_v = $&per_mev"
.endc
.end
