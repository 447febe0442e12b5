bias_ref start-up on a 10 us supply ramp

vsup vsrc 0 pwl(0 0 10u {vdd} 60u {vdd})
rsup vsrc vdd 0.5
vcore vdd vddcore 0
xbias vddcore 0 ibias vddcore vn vp bias_ref

* LOAD
* A copy of the buffer's IBIAS diode, fed through its own ammeter.
vload vdd vddload 0
xload ibias ibias vddload vddload sg13_hv_pmos w=60u l=1u ng=4 m=1

.option method=gear reltol=1e-4
.save v(vdd) i(vload) i(vcore) @n.xbias.xms3.nsg13_hv_nmos[ids] @n.xbias.xms1.nsg13_hv_pmos[ids]
.control
tran 10n 60u
let ibias_ua = i(vload)*1e6
meas tran ibias_final find ibias_ua at=59u
meas tran core_supply find i(vcore) at=59u
let bias_ref_supply_ua = core_supply*1e6

* start time from the beginning of the ramp; a core that never runs reads 1000
let start_us = 1000
if ibias_final > 1
  let level = 0.9*ibias_final
  meas tran t_start when ibias_ua=level rise=1
  let start_us = t_start*1e6
end

* start-up device and pull-up after start
let startup_current = abs(@n.xbias.xms3.nsg13_hv_nmos[ids])
let pullup_current = abs(@n.xbias.xms1.nsg13_hv_pmos[ids])
meas tran startup_peak max startup_current from=0 to=60u
meas tran startup_after avg startup_current from=50u to=60u
meas tran pullup_after avg pullup_current from=50u to=60u
let startup_peak_ua = startup_peak*1e6
let startup_after_na = startup_after*1e9
let pullup_ua = pullup_after*1e6

echo "ibias_ua = $&ibias_final"
echo "bias_ref_supply_ua = $&bias_ref_supply_ua"
echo "start_us = $&start_us"
echo "startup_peak_ua = $&startup_peak_ua"
echo "startup_after_na = $&startup_after_na"
echo "pullup_ua = $&pullup_ua"
.endc
.end
