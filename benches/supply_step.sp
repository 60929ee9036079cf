* supply steps at the shaper output, high gain, in electrons at the input

.include ../circuits/shaper.spice

* supplies, each pin from a source of its own, stepped by 1 mV in turn and then all together
vdd vdd 0 pwl(0 {vdd} 2u {vdd} 2.02u {vdd+1m} 32u {vdd+1m} 32.02u {vdd+2m})
vdd_input vdd_input 0 pwl(0 {vdd_input} 12u {vdd_input} 12.02u {vdd_input+1m} 32u {vdd_input+1m} 32.02u {vdd_input+2m})
vss vss 0 pwl(0 0 22u 0 22.02u 1m 32u 1m 32.02u 2m)

xbias vdd vss vref ib_csa ib_sh1 ib_sh2 ib_sh3 ib_pd bias_gen
xcsa vdd vss vdd_input det csa_out gain ib_csa csa
xshaper vdd vss vdd_input csa_out shaper_out vref ib_sh1 ib_sh2 ib_sh3 shaper
xpd vdd vss shaper_out held track read reset ib_pd peak_detector
cw_csa_out csa_out vss 60f
cw_shaper_out shaper_out vss 60f
cw_vref vref vss 150f

* detector, 75 pF returned to the input device's source, with 5 MeV at 42 us for the gain
cdet det vdd_input 75p
idet 0 det pwl(0 0 42u 0 42.002u {222.5f/20n} 42.02u {222.5f/20n} 42.022u 0)

* high gain and an idle peak detector, driven against vss
vgain gain_drive vss {vdd}
rgain gain_drive gain 1k
vreset reset_drive vss {vdd}
rreset reset_drive reset 200
vtrack track_drive vss 0
rtrack track_drive track 200
vread read_drive vss 0
rread read_drive read 200
cheld held vss 2p

* start the operating point near the amplifier's idle level, so that no Newton step puts
* volts across the res_xhigh_po discharge resistor, whose voltage coefficient then overflows
.nodeset v(det)=0.8 v(csa_out)=0.8

.control
save v(shaper_out) v(vss) v(csa_out) v(vdd_input)
tran 2n 50u

* Take the output against vss, the ground of the peak detector and the readout.
let out = v(shaper_out) - v(vss)
let csa = v(csa_out) - v(vdd_input)

* preset every result, so a measure that finds nothing is caught
let charge_base = 1e6
let charge_top = -1e6
let vdd_base = 1e6
let input_base = 1e6
let vss_base = 1e6
let common_base = 1e6
let csa_base = 1e6
let csa_high = 1e6
let csa_low = -1e6

* gain per electron from the 5 MeV charge, 1.389e6 electrons
meas tran charge_base find out at=41.98u
meas tran charge_top max out from=42u to=48u
let volts_per_electron = (charge_top - charge_base) / (222.5e-15 / 1.602176634e-19)

* largest excursion from the baseline within 10 us of each step
meas tran vdd_base find out at=1.98u
meas tran vdd_high max out from=2u to=11.98u
meas tran vdd_low min out from=2u to=11.98u
meas tran input_base find out at=11.98u
meas tran input_high max out from=12u to=21.98u
meas tran input_low min out from=12u to=21.98u
meas tran vss_base find out at=21.98u
meas tran vss_high max out from=22u to=31.98u
meas tran vss_low min out from=22u to=31.98u
meas tran common_base find out at=31.98u
meas tran common_high max out from=32u to=41.98u
meas tran common_low min out from=32u to=41.98u

* amplifier output against vdd_input after the vdd step
meas tran csa_base find csa at=1.98u
meas tran csa_high max csa from=2u to=11.98u
meas tran csa_low min csa from=2u to=11.98u

if charge_top - charge_base < 0.05 | abs(vdd_base) > 10 | abs(input_base) > 10 | abs(vss_base) > 10 | abs(common_base) > 10 | abs(csa_base) > 10
  echo "error: a measure found nothing"
  unlet volts_per_electron
end

* convert to electrons, the worst pin last
* The larger of a and b is (a + b + abs(a - b)) / 2.
let vdd_e = (vdd_high - vdd_low + abs(vdd_high + vdd_low - 2*vdd_base)) / 2 / volts_per_electron
let input_e = (input_high - input_low + abs(input_high + input_low - 2*input_base)) / 2 / volts_per_electron
let vss_e = (vss_high - vss_low + abs(vss_high + vss_low - 2*vss_base)) / 2 / volts_per_electron
let common_e = (common_high - common_low + abs(common_high + common_low - 2*common_base)) / 2 / volts_per_electron
let rails_e = (vdd_e + vss_e + abs(vdd_e - vss_e)) / 2
let worst_e = (rails_e + input_e + abs(rails_e - input_e)) / 2
let csa_vdd_mv = 500 * (csa_high - csa_low + abs(csa_high + csa_low - 2*csa_base))
let volts_per_mev = volts_per_electron * 1e6 / 3.6
echo "peak_per_mev_v = $&volts_per_mev"
echo "csa_vdd_step_mv = $&csa_vdd_mv"
echo "supply_step_vdd_e = $&vdd_e"
echo "supply_step_vdd_input_e = $&input_e"
echo "supply_step_vss_e = $&vss_e"
echo "supply_step_common_e = $&common_e"
echo "supply_step_e = $&worst_e"
.endc
.end
