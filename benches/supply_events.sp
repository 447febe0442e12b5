* coqladder through supply events: a VDD spike, a brown-out and a loss of the reference

.include ../spice/coqladder.spice

* SUPPLIES AND REFERENCE
* DVDD ramps over 0..1 us and VDD over 1..3 us. READY is up by 13 us at every corner.
* VDD then drops by 0.6 V for 40 ns at 14 us (10 ns edges), and dips to 2.0 V over
* 16..17 us, stays there for 5 us and is back at the corner's supply at 23 us. VREF
* falls to 0 V over 33..34 us, stays off for 10 us and is back at 1.2 V at 45 us.
vdd vdd 0 pwl(0 0 1u 0 3u {vdd} 14u {vdd} 14.01u {vdd-0.6} 14.03u {vdd-0.6} 14.04u {vdd}
+ 16u {vdd} 17u 2.0 22u 2.0 23u {vdd})
vdvdd dvdd 0 pwl(0 0 1u {dvdd})
vrefsrc vrefsrc 0 pwl(0 1.2 33u 1.2 34u 0 44u 0 45u 1.2)
rref vrefsrc vref 2

* REGISTER OUTPUTS
* Code 240 in gain 2 with the switch tracking and the park released, as dac_ctrl holds
* them out of reset, driven straight at DVDD level through 100 ohm.
vhigh high_s 0 pwl(0 0 1u {dvdd})
rhigh high_s high 100
xcore vdd dvdd 0 vref 0 0 0 0 high high high high high high high vout ready coqladder_core
cload vout 0 20p

.control
* Any XSPICE device makes ngspice cut trtol to 1. This deck has none, and it keeps
* the trtol of 1 with which the supervisor's slow timing nodes run, and steps of at most
* 5 ns: at 10 ns it stopped with a timestep too small at ss_cold (design notes).
option trtol=1
* the gate-stress post reads every MOS from this listing and its nodes from the raw file
listing e
save nointernals
tran 2n 55u 0 5n uic
write supply_events.raw

let lsb = 1.2*2/256
let tolerance = 0.5*lsb
let ordinal = vector(length(time))
unlet final
meas tran final find v(vout) at=13.5u
let error = v(vout) - final

* SPIKE
* VOUT within 0.5 LSB from 13.5 to 16 us, with READY high and the park never on
let window = (time ge 13.5e-6)*(time le 16e-6)
let spike_error_lsb = vecmax(abs(error)*window)/lsb
let parked = vecmax((v(xcore.xsupervisor.park) gt 0.5*v(xcore.vpark))*window)
let ready_low = vecmax((v(ready) lt 0.5*v(dvdd))*window)
let spike_held = (parked = 0)*(ready_low = 0)
echo "spike_error_lsb = $&spike_error_lsb"
echo "spike_held = $&spike_held"

* BROWN-OUT
* The falling level is VREF x 51/24, from the supervisor's divider (2.55 V); the
* supervisor bench measures it within a few mV of that at every corner.
let level = 1.2*51/24
unlet cross opened ready_down
meas tran cross when v(vdd)=$&level fall=1 from=16u
meas tran opened when v(xcore.track_on)=0.5 fall=1 from=16u
meas tran ready_down when v(ready)=0.5 fall=1 from=16u
let brownout_open_ns = 1e9*(opened - cross)
let brownout_ready_us = 1e6*(ready_down - cross)
* The recovery time is the last time outside the band, up to the end of the window,
* and reads 100 where VOUT is still outside it there.
let window = (time ge 16e-6)*(time le 33e-6)
let peak_lsb = vecmax(error*window - 10*(1 - window))/lsb
let brownout_overshoot_lsb = peak_lsb*(peak_lsb gt 0)
let outside = (abs(error) gt tolerance)*window
let last = vecmax(outside*ordinal)
let brownout_recovery_us = 1e6*(time[last] - 23e-6)
if time[last + 1] > 33e-6
  let brownout_recovery_us = 100
end
echo "brownout_open_ns = $&brownout_open_ns"
echo "brownout_ready_us = $&brownout_ready_us"
echo "brownout_overshoot_lsb = $&brownout_overshoot_lsb"
echo "brownout_recovery_us = $&brownout_recovery_us"
unlet ready_up
meas tran ready_up when v(ready)=0.5 rise=1 from=23u
let after = (time ge ready_up)*(time le 33e-6)
let brownout_ready_error_lsb = vecmax(abs(error)*after)/lsb
echo "brownout_ready_error_lsb = $&brownout_ready_error_lsb"

* REFERENCE LOSS
* VOUT at most 4.7 mV from 2 us after VREF starts to fall until it is back, never
* above its final value by 0.5 LSB, and back within 0.5 LSB within 10 us of VREF
let window = (time ge 33e-6)*(time le 55e-6)
let peak_lsb = vecmax(error*window - 10*(1 - window))/lsb
let vref_loss_overshoot_lsb = peak_lsb*(peak_lsb gt 0)
let off = (time ge 35e-6)*(time le 45e-6)
let vref_loss_parked_v = vecmax(v(vout)*off)
let outside = (abs(error) gt tolerance)*window
let last = vecmax(outside*ordinal)
let vref_loss_recovery_us = 1e6*(time[last] - 45e-6)
if last = length(time) - 1
  let vref_loss_recovery_us = 100
end
echo "vref_loss_overshoot_lsb = $&vref_loss_overshoot_lsb"
echo "vref_loss_parked_v = $&vref_loss_parked_v"
echo "vref_loss_recovery_us = $&vref_loss_recovery_us"

* DRIVE RAIL
let vdrv_max = vecmax(v(xcore.vdrv))
echo "vdrv_max = $&vdrv_max"
.endc
.end
