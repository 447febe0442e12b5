* coqladder start-up with the reference last, after both supplies

.include ../spice/dac_ctrl_cosim.spice
.include ../spice/coqladder.spice

* SUPPLIES AND REFERENCE
* VDD and DVDD ramp over 0.1..5.1 us, VREF over 8..18 us and reaches 90% at 17 us.
vdd vdd 0 pwl(0 0 0.1u 0 5.1u {vdd})
vdvdd dvdd 0 pwl(0 0 0.1u 0 5.1u {dvdd})
vrefsrc vrefsrc 0 pwl(0 0 8u 0 18u 1.2)
rref vrefsrc vref 2

* REGISTER
* Reset is released at 6 us, once DVDD is valid, and two clock edges pass the
* synchroniser. Code 240 in gain 2 is loaded at 7.55 us, while VREF is still 0 V.
vrst rst_s 0 pwl(0 0 5.998u 0 6u {dvdd})
rrst rst_s rst_n 100
vclk clk_s 0 pwl(0 0 6.498u 0 6.5u {dvdd} 6.55u {dvdd} 6.552u 0 6.998u 0 7u {dvdd} 7.05u {dvdd} 7.052u 0
+ 7.548u 0 7.55u {dvdd} 7.6u {dvdd} 7.602u 0)
rclk clk_s clk 100
vload load_s 0 pwl(0 0 7.498u 0 7.5u {dvdd} 7.6u {dvdd} 7.602u 0)
rload load_s load 100
vhigh high_s 0 {dvdd}
rhigh high_s high 100

xdac vdd dvdd 0 vref 0 0 0 0 high high high high high 0 0 0 0 load clk rst_n busy ready vout coqladder
cload vout 0 20p

.options klu

.control
* This deck keeps the trtol of 1 that ngspice sets for the register's XSPICE devices.
* Since the supervisor was added, xtrtol 7 stops the run at ss_cold with a timestep too
* small at 20.7 us (trouble with node vref), as the output switch closes.
* the gate-stress post reads every MOS from this listing and its nodes from startup_vref.raw
listing e
save nointernals
tran 2n 30u 0 10n uic
write startup_vref.raw
let lsb = 1.2*2/256
let ideal = 240*lsb
let begin = 17e-6

* START TIME
* from VREF at 90% to the output staying within 0.5 LSB of its final value
* a failed meas keeps its old value, so clear it first and a failure voids the run
unlet final
meas tran final find v(vout) at=29.9e-6
let window = time ge begin
let outside = abs(v(vout) - final) gt 0.5*lsb
let start = 1e6*(vecmax(outside*window*time) - begin)
if start < 0
  let start = 0
end
let offset = (final - ideal)/lsb
echo "* final $&final V, $&offset LSB from ideal"
if abs(offset) <= 1
  echo "start_us = $&start"
end

* OVERSHOOT
* over the whole run, so the reference ramp counts as well as the power-up
* zero where the output never rises above its final value
let peak_lsb = (vecmax(v(vout)) - final)/lsb
let overshoot_lsb = peak_lsb*(peak_lsb gt 0)
echo "* highest output $&peak_lsb LSB from its final value"
echo "overshoot_lsb = $&overshoot_lsb"

* SUPERVISED START
* VOUT parked from the start until the output switch first closes, and within 0.5 LSB
* of its final value when READY rises. ready_us runs from VREF at 90% to READY.
unlet closed ready_at at_ready
meas tran closed when v(xdac.xcore.track_on)=0.5 rise=1
meas tran ready_at when v(ready)=0.5 rise=1
meas tran at_ready find v(vout) at=$&ready_at
let before = time le closed
let parked_track_v = vecmax(v(vout)*before)
let ready_error_lsb = abs(at_ready - final)/lsb
let ready_us = 1e6*(ready_at - begin)
let closed_us = 1e6*closed
echo "* the output switch first closes at $&closed_us us"
echo "parked_track_v = $&parked_track_v"
echo "ready_error_lsb = $&ready_error_lsb"
echo "ready_us = $&ready_us"

* POWER-UP EXCURSION
* largest VOUT above its final value until VREF reaches 90%, negative where VOUT stayed below it
let early = time le begin
let masked = v(vout)*early - 10*(1 - early)
let peak = vecmax(masked)
let excursion = peak - final
let peak_time = 1e6*vecmax(time*(masked ge peak))
echo "* VOUT peaks $&excursion V from its final value at $&peak_time us"
echo "powerup_excursion_v = $&excursion"

* DRIVE RAIL
let rail = v(xdac.xcore.vdrv)
let vdrv_max = vecmax(rail)
echo "* highest drive rail $&vdrv_max V"
.endc
.end
