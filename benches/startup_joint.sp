* coqladder start-up with VDD and VREF rising together, DVDD and the code already up

.include ../spice/coqladder.spice

* SUPPLIES AND REFERENCE
* DVDD ramps over 0..2 us. VDD and VREF share one ramp over 0..20 us, as a reference
* powered from the analog rail does, and reach 90% at 18 us.
vdvdd dvdd 0 pwl(0 0 2u {dvdd})
vdd vdd 0 pwl(0 0 20u {vdd})
vrefsrc vrefsrc 0 pwl(0 0 20u 1.2)
rref vrefsrc vref 2

* REGISTER OUTPUTS
* code 240 in gain 2 with the switch tracking and the park released, held from the
* start and following DVDD up
vhigh high_drive 0 pwl(0 0 2u {dvdd})
rhigh high_drive high 100

xcore vdd dvdd 0 vref 0 0 0 0 high high high high high high high vout ready coqladder_core
cload vout 0 20p

.options klu
* trtol 1 as in the register decks, since the default of 7 read the gate-stress peak 2.8 mV low
.options trtol=1
* Steps of at most 5 ns: at 10 ns the run at ss_cold stopped with a timestep too small
* at 22.76 us, as the code hold ended (design notes).

.control
* the gate-stress post reads every MOS from this listing and its nodes from startup_joint.raw
listing e
save nointernals
tran 2n 40u 0 5n uic
write startup_joint.raw
let lsb = 2*1.2/256
let ideal = 240*lsb
let begin = 18e-6

* FINAL VALUE
* a failed meas keeps its old value, so clear it first and a failure voids the run
unlet final
meas tran final find v(vout) at=39.9e-6
let offset = (final - ideal)/lsb
echo "* final $&final V, $&offset LSB from ideal"

* SUPERVISED START
* VOUT parked from the start until the output switch first closes, then never above
* its final value by more than 0.5 LSB, and within 0.5 LSB of it when READY rises.
* ready_us runs from VDD at 90% to READY.
unlet closed ready_at at_ready
meas tran closed when v(xcore.track_on)=0.5 rise=1
meas tran ready_at when v(ready)=0.5 rise=1
meas tran at_ready find v(vout) at=$&ready_at
let before = time le closed
let parked_track_v = vecmax(v(vout)*before)
let after = time ge closed
let peak = vecmax(v(vout)*after - 10*(1 - after))
let peak_lsb = (peak - final)/lsb
let overshoot_lsb = peak_lsb*(peak_lsb gt 0)
let ready_error_lsb = abs(at_ready - final)/lsb
let ready_us = 1e6*(ready_at - begin)
let closed_us = 1e6*closed
echo "* the output switch first closes at $&closed_us us"
echo "* highest output after it $&peak_lsb LSB from its final value"
echo "parked_track_v = $&parked_track_v"
echo "overshoot_lsb = $&overshoot_lsb"
echo "ready_error_lsb = $&ready_error_lsb"
echo "ready_us = $&ready_us"

* DRIVE RAIL
let rail = v(xcore.vdrv)
let vdrv_max = vecmax(rail)
echo "* highest drive rail $&vdrv_max V"
.endc
.end
