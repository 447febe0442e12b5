* coqladder supply supervisor: levels from slow ramps, delays and current

* The supervisor alone, with bias_ref and the buffer that its current feeds. BUF's
* headroom comes from benches/buffer_headroom.sp, which benches/merged_run.py runs
* first and whose figure buffer_vdd it gives here as a parameter; an unpowered
* coqladder_analog in this transient took nine tenths of its time (design notes).
vheadroom headroom 0 {buffer_vdd}

* SUPERVISOR
* VDD rises to the corner's supply over 10 us and holds there to 30 us, where READY
* must be high, falls slowly from 2.9 to 2.0 V over 45 us and rises slowly back over
* 45 us (0.02 V/us), then VREF falls from 1.2 to 0.7 V at the corner's supply over 25 us.
vsup vsup 0 pwl(0 0 10u {vdd} 30u {vdd} 35u 2.9 80u 2.0 85u 2.0 130u 2.9 135u {vdd})
vsupref supref 0 pwl(0 1.2 145u 1.2 170u 0.7)
vmeter vsup vsupervisor 0
xsupervisor vsupervisor 0 supref svn svp sbuf svout vpark trip code_hold run ready ready_n supervisor
xbias vsup 0 sibias run svn svp bias_ref
xbuffer sin sbuf sbuf sibias vsup 0 buffer_amp
vsin sin 0 1.1
rsdivider sbuf 0 52k
csout svout 0 20p

* The supervisor's timing nodes ramp slowly into high-gain inverters. At ngspice's
* default trtol of 7 the run stops there with a timestep too small (design notes).
.options trtol=1

.control
* SUPERVISOR RAMPS
* Logic levels are read at half the park rail, which follows VDD below its level.
tran 10n 170u 0 50n
let fault_logic = v(xsupervisor.fault) - 0.5*v(vpark)
let floor_logic = v(xsupervisor.floor_good) - 0.5*v(vpark)
let trip_logic = v(trip) - 0.5*v(vpark)
let code_logic = v(code_hold) - 0.5*v(vpark)
let ready_logic = v(ready) - 0.5*v(vpark)
unlet headroom_v isup vpark_level fall rise floor floor_rise ready_low vref_trip t_rise t_trip t_code t_ready
meas tran isup avg i(vmeter) from=26u to=30u
meas tran vpark_level find v(vpark) at=29u
meas tran t_fall when fault_logic=0 rise=1 from=30u
meas tran fall find v(vsup) at=t_fall
meas tran t_floor when floor_logic=0 fall=1 from=30u
meas tran floor find v(vsup) at=t_floor
meas tran t_floor_rise when floor_logic=0 rise=1 from=85u
meas tran floor_rise find v(vsup) at=t_floor_rise
meas tran ready_low min ready_logic from=28u to=30u
meas tran t_rise when fault_logic=0 fall=1 from=85u
meas tran rise find v(vsup) at=t_rise
meas tran t_trip when trip_logic=0 fall=1 from=t_rise
meas tran t_code when code_logic=0 fall=1 from=t_rise
meas tran t_ready when ready_logic=0 rise=1 from=t_rise
meas tran t_vref when fault_logic=0 rise=1 from=145u
meas tran vref_trip find v(supref) at=t_vref
let supervisor_ua = 1e6*isup
let rising_v = rise
let falling_v = fall
let floor_v = floor
let floor_rise_v = floor_rise
let ready_held = ready_low gt 0
let hysteresis_mv = 1e3*(rise - fall)
meas tran headroom_v find v(headroom) at=1u
let level_margin_v = fall - headroom_v
let track_delay_us = 1e6*(t_trip - t_rise)
let code_delay_us = 1e6*(t_code - t_trip)
let ready_delay_us = 1e6*(t_ready - t_code)
let vref_trip_v = vref_trip
let vpark_v = vpark_level
echo "supervisor_ua = $&supervisor_ua"
echo "vpark_v = $&vpark_v"
echo "rising_v = $&rising_v"
echo "falling_v = $&falling_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "level_margin_v = $&level_margin_v"
echo "floor_v = $&floor_v"
echo "floor_rise_v = $&floor_rise_v"
echo "ready_held = $&ready_held"
echo "vref_trip_v = $&vref_trip_v"
echo "track_delay_us = $&track_delay_us"
echo "code_delay_us = $&code_delay_us"
echo "ready_delay_us = $&ready_delay_us"
.endc
.end
