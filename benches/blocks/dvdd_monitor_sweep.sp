dvdd_monitor: thresholds, hysteresis, current and supply order
.option method=gear reltol=1e-4

* the drive rail as the clamp makes it, in dropout below 3.1 V
.param rail={min(vdd, 3.1)}

* VDRV FIRST
* VDRV ramps at 1 us, DVDD ramps at 20 us, then a slow triangle
* (44 mV/us) down to 0 V and up to 1.32 V gives both thresholds.
vdrva vdrva_s 0 pwl(0 0 1u 0 11u {rail})
rdrva vdrva_s vdrva 1
vdvdda dvdda_s 0 pwl(0 0 20u 0 30u {dvdd} 40u {dvdd} 70u 0 80u 0 110u 1.32)
rdvdda dvdda_s dvdda 1
xmona dvdda vdrva 0 0 0 holda holda_track dvdd_monitor

* one real shifter with its IN at 1, the other eight as their input capacitance
xlsa dvdda holda refa gnda dvdda vdrva 0 level_shifter
cholda holda 0 240f

* DVDD FIRST
vdrvb vdrvb_s 0 pwl(0 0 20u 0 30u {rail})
rdrvb vdrvb_s vdrvb 1
vdvddb dvddb_s 0 pwl(0 0 1u 0 11u {dvdd})
rdvddb dvddb_s dvddb 1
xmonb dvddb vdrvb 0 0 0 holdb holdb_track dvdd_monitor
xlsb dvddb holdb refb gndb dvddb vdrvb 0 level_shifter
choldb holdb 0 240f

.csparam vdrv_level={rail}
.control
save dvdda vdrva holda refa gnda dvddb vdrvb holdb refb i(vdrva)
tran 10n 110u 0 20n

let half = 0.5*vdrv_level

* HOLD WHILE VDRV RAMPS WITH DVDD AT 0
meas tran t_hold_up when v(holda)=0.5 rise=1
meas tran hold_from_vdrv_v find v(vdrva) at=t_hold_up
let holda_gap = v(vdrva) - v(holda)
meas tran hold_gap_ramp_v max holda_gap from=5u to=20u
meas tran ref_on_max_ramp_v max v(refa) from=0 to=20u

* THRESHOLDS
meas tran t_release when v(holda)=half fall=1 from=20u
meas tran release_dvdd_v find v(dvdda) at=t_release
meas tran t_hold when v(holda)=half rise=1 from=40u
meas tran hold_dvdd_v find v(dvdda) at=t_hold
meas tran t_release2 when v(holda)=half fall=1 from=80u
meas tran release2_dvdd_v find v(dvdda) at=t_release2
let hysteresis_mv = (release2_dvdd_v - hold_dvdd_v)*1e3
echo "hysteresis_mv = $&hysteresis_mv"

* HOLD AT THE EDGES OF THE DVDD WINDOW
meas tran t_down_0v6 when v(dvdda)=0.6 fall=1 from=40u
meas tran hold_at_0v6_falling_v find v(holda) at=t_down_0v6
meas tran t_up_0v6 when v(dvdda)=0.6 rise=1 from=80u
meas tran hold_at_0v6_rising_v find v(holda) at=t_up_0v6
meas tran t_up_1v08 when v(dvdda)=1.08 rise=1 from=80u
meas tran hold_at_1v08_rising_v find v(holda) at=t_up_1v08

* SUPPLY CURRENT, SHIFTER INCLUDED
meas tran i_held avg i(vdrva) from=15u to=20u
meas tran i_released avg i(vdrva) from=35u to=40u
let held_current_ua = -i_held*1e6
let released_current_ua = -i_released*1e6
echo "held_current_ua = $&held_current_ua"
echo "released_current_ua = $&released_current_ua"

* DVDD FIRST
* HOLD may pulse while VDRV is low, and must end low.
meas tran holdb_peak_v max v(holdb) from=20u to=40u
meas tran holdb_end_v find v(holdb) at=40u
meas tran refb_end_v find v(refb) at=40u
.endc
.end
