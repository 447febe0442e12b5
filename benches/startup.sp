* coqladder start-up in both supply orders, with a power cycle between them

.include ../spice/dac_ctrl_cosim.spice
.include ../spice/coqladder.spice

* SUPPLY ORDERS
* VDD first: VDD ramps over 1..11 us and DVDD over 15..25 us.
* Both supplies then fall over 44..54 us and stay off until 74 us.
* DVDD first: DVDD ramps over 74..84 us and VDD over 88..98 us.
* The later supply reaches 90% at 24 us and at 97 us.
vdd vdd 0 pwl(0 0 1u 0 11u {vdd} 44u {vdd} 54u 0 88u 0 98u {vdd})
vdvdd dvdd 0 pwl(0 0 15u 0 25u {dvdd} 44u {dvdd} 54u 0 74u 0 84u {dvdd})
vrefsrc vrefsrc 0 1.2
rref vrefsrc vref 2

* REGISTER
* Reset is held from the start and again from 42 us, and released once DVDD is valid:
* at 26 us with a load at 28 us, and at 84.5 us with a load at 86 us, before VDD rises.
* Two clock edges after each release pass the reset synchroniser.
vrst rst_s 0 pwl(0 0 25.998u 0 26u {dvdd} 41.998u {dvdd} 42u 0 84.498u 0 84.5u {dvdd})
rrst rst_s rst_n 100
vclk clk_s 0 pwl(0 0 26.498u 0 26.5u {dvdd} 26.55u {dvdd} 26.552u 0 26.998u 0 27u {dvdd} 27.05u {dvdd} 27.052u 0
+ 28.048u 0 28.05u {dvdd} 28.1u {dvdd} 28.102u 0
+ 84.998u 0 85u {dvdd} 85.05u {dvdd} 85.052u 0 85.498u 0 85.5u {dvdd} 85.55u {dvdd} 85.552u 0
+ 86.048u 0 86.05u {dvdd} 86.1u {dvdd} 86.102u 0)
rclk clk_s clk 100
vload load_s 0 pwl(0 0 27.998u 0 28u {dvdd} 28.1u {dvdd} 28.102u 0 85.998u 0 86u {dvdd} 86.1u {dvdd} 86.102u 0)
rload load_s load 100
* code 240 in gain 2 for both loads
vhigh high_s 0 {dvdd}
rhigh high_s high 100

xdac vdd dvdd 0 vref 0 0 0 0 high high high high high 0 0 0 0 load clk rst_n busy ready vout coqladder
cload vout 0 20p

.control
* This deck keeps the trtol of 1 that ngspice sets for the register's XSPICE devices,
* and a step of at most 10 ns. With trtol 7, or with 20 ns steps once the supervisor
* was in, it stops with a timestep too small during the VDD ramp (design notes).
* the gate-stress post reads every MOS from this listing and its nodes from startup.raw
listing e
save nointernals
tran 2n 108u 0 10n uic
write startup.raw
let ideal = 240*1.2*2/256
let tolerance = 0.5*1.2*2/256

* START TIMES
* from the later supply at 90% to the output staying within 0.5 LSB of its final value
let ordinal = vector(length(time))
let later = vector(2)
let finish = vector(2)
let rising = vector(2)
compose later values 24e-6 97e-6
compose finish values 42e-6 107e-6
compose rising values 0 74e-6
let index = 0
while index < 2
  let begin = later[index]
  let end = finish[index]
  * a failed meas keeps its old value, so clear it first and a failure voids the run
  unlet final
  meas tran final find v(vout) at=$&end
  * the start time is the last band crossing, interpolated between the two time points
  * on either side of it
  let excess = abs(v(vout) - final) - tolerance
  let window = (time ge begin)*(time le end)
  let last = vecmax((excess gt 0)*window*ordinal)
  let start = 0
  if last > 0
    let fraction = excess[last]/(excess[last] - excess[last + 1])
    let start = 1e6*(time[last] + fraction*(time[last + 1] - time[last]) - begin)
  end
  let offset = (final - ideal)/(2*tolerance)
  echo "* order $&index (0 VDD first, 1 DVDD first): final $&final V, $&offset LSB from ideal"
  if abs(offset) <= 1
    echo "start_us = $&start"
  end

  * largest VOUT above its final value until the later supply reaches 90%,
  * negative where VOUT stayed below it
  let rise = rising[index]
  let early = (time ge rise)*(time le begin)
  let masked = v(vout)*early - 10*(1 - early)
  let peak = vecmax(masked)
  let excursion = peak - final
  let peak_time = 1e6*vecmax(time*(masked ge peak))
  echo "* order $&index: VOUT peaks $&excursion V from its final value at $&peak_time us"
  echo "powerup_excursion_v = $&excursion"
  let index = index + 1
end

* PARKED OUTPUT
* Largest VOUT above VSS from the start until the park releases on the second clock
* edge after reset: 27 us in the VDD-first order, which is the row. The DVDD-first
* order (from 74 us to its release at 85.5 us) is printed as a comment: there VDD rises
* only after the release, which the park does not cover.
let parked = time le 27e-6
let parked_v = vecmax(v(vout)*parked)
echo "parked_v = $&parked_v"
let parked_dvdd_first = (time ge 74e-6)*(time le 85.5e-6)
let parked_later = vecmax(v(vout)*parked_dvdd_first)
echo "* order 1: VOUT reaches $&parked_later V above VSS from 74 us until the park releases at 85.5 us"

* SUPERVISED START
* In each order: VOUT parked from the start (from 54 us, both supplies off, in the
* DVDD-first order) until the output switch first closes, then never above its final
* value by more than 0.5 LSB, and within 0.5 LSB of the applied code's output when
* READY rises: code 0 in the VDD-first order, whose load comes after the reset, and
* the final value in the other. ready_us runs from the later supply at 90% to READY.
let lsb = 2*tolerance
let starts = vector(2)
compose starts values 0 54e-6
let applied = vector(2)
let index = 0
while index < 2
  let begin = starts[index]
  let end = finish[index]
  unlet closed ready_at final at_ready
  meas tran final find v(vout) at=$&end
  compose applied values 0 $&final
  meas tran closed when v(xdac.xcore.track_on)=0.5 rise=1 from=$&begin
  meas tran ready_at when v(ready)=0.5 rise=1 from=$&begin
  meas tran at_ready find v(vout) at=$&ready_at
  let before = (time ge begin)*(time le closed)
  let parked_track_v = vecmax(v(vout)*before)
  let after = (time ge closed)*(time le end)
  let peak = vecmax(v(vout)*after - 10*(1 - after))
  let peak_lsb = (peak - final)/lsb
  let overshoot_lsb = peak_lsb*(peak_lsb gt 0)
  let ready_error_lsb = abs(at_ready - applied[index])/lsb
  let ready_us = 1e6*(ready_at - later[index])
  let closed_us = 1e6*closed
  echo "* order $&index: the output switch first closes at $&closed_us us"
  echo "parked_track_v = $&parked_track_v"
  echo "overshoot_lsb = $&overshoot_lsb"
  echo "ready_error_lsb = $&ready_error_lsb"
  echo "ready_us = $&ready_us"
  let index = index + 1
end

* DRIVE RAIL
* vdrv_max covers the whole run. vdrv_min runs from the later supply at its full level
* (25 us and 98 us) to the power-down and to the end.
let rail = v(xdac.xcore.vdrv)
let vdrv_max = vecmax(rail)
let steady = ((time ge 25e-6)*(time le 44e-6) + (time ge 98e-6)) gt 0
let vdrv_min = vecmin(rail*steady + 10*(1 - steady))
echo "vdrv_max = $&vdrv_max"
echo "vdrv_min = $&vdrv_min"

* REFERENCE CURRENT
* Averaged over 100 ns, so that the 1 to 2 mA spike of a code load (about 2 ns) reads
* tens of uA while a shoot-through of microseconds keeps its full value. The charge is
* resampled on the run's uniform step and differenced over 100 ns. The VDD-first order
* runs to the power-down at 42 us, which counts with the DVDD-first order.
let charge = integ(i(vrefsrc))
linearize charge
let last = length(charge) - 1
let shift = floor(100e-9/(time[1] - time[0]) + 0.5)
let average = (charge[shift,last] - charge[0,last - shift])/(time[shift] - time[0])
let moment = time[shift,last]
let edges = vector(3)
compose edges values 0 42e-6 108e-6
let index = 0
while index < 2
  let begin = edges[index]
  let end = edges[index + 1]
  let window = (moment gt begin)*(moment le end)
  let vref_peak_ma = 1e3*vecmax(abs(average)*window)
  echo "* order $&index (0 VDD first, 1 DVDD first with the power cycle before it)"
  echo "vref_peak_ma = $&vref_peak_ma"
  let index = index + 1
end
.endc
.end
