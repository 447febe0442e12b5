* coqladder noise check: one rppd unit and one fully-on hv switch against 4kTR

* UNIT STRIP
* the ladder's unit, open at its far end but for a load far above R
vunit unit_bottom 0 dc 0 ac 1
xunit unit_bottom unit_top 0 rppd w=2e-6 l=200e-6 b=0
runit_load unit_top 0 1e12

* SWITCHES
* leg 0's reference-side and ground-side switches, one finger each, gate at the drive rail
vgate gate 0 3.1
vreference reference 0 dc 1.2 ac 1
xreference reference gate reference_out 0 sg13_hv_nmos w=2.8u l=0.6u ng=1
rreference_load reference_out 0 1e12
vground ground 0 dc 0 ac 1
xground ground_out gate ground 0 sg13_hv_nmos w=1.2u l=0.6u ng=1
rground_load ground_out 0 1e12

* circuit temperature in degrees Celsius, for kT
btemperature temperature 0 v = temper
rtemperature temperature 0 1k

* KLU breaks .noise
.options sparse

.control
op
let kt = 1.380649e-23*(v(temperature) + 273.15)
let unit_ohm = @n.xunit.nr1[r_dc]
let reference_ohm = 1/@n.xreference.nsg13_hv_nmos[gds]
let ground_ohm = 1/@n.xground.nsg13_hv_nmos[gds]
let band = 1e6 - 10

* integrated noise over the band against 4kTR over the same band
echo "* unit $&unit_ohm ohm, reference-side switch $&reference_ohm ohm, ground-side switch $&ground_ohm ohm"
noise v(unit_top) vunit dec 10 10 1meg
let rppd_ratio = onoise_total^2/(4*op1.kt*op1.unit_ohm*op1.band)
echo "rppd_ratio = $&rppd_ratio"
noise v(reference_out) vreference dec 10 10 1meg
let reference_ratio = onoise_total^2/(4*op1.kt*op1.reference_ohm*op1.band)
echo "switch_ratio = $&reference_ratio"
noise v(ground_out) vground dec 10 10 1meg
let ground_ratio = onoise_total^2/(4*op1.kt*op1.ground_ohm*op1.band)
echo "switch_ratio = $&ground_ratio"
.endc
.end
