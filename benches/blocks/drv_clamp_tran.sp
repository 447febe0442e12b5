drv_clamp: supply ramps, the 0 to 255 gate-charge load, recovery and quiescent current
.option method=gear reltol=1e-4

* SUPPLIES
* DVDD first: VDD ramps over 2..12 us with DVDD up, code 0 to 255 at 20 us and back at 30 us.
* Both supplies then fall over 40..41 us and stay off until 50 us.
* VDD first: VDD ramps over 50..55 us with DVDD off, DVDD over 60..61 us, code 0 to 255 at 70 us.
vsup vdd_s 0 pwl(0 0 2u 0 12u {vdd} 40u {vdd} 41u 0 50u 0 55u {vdd})
rsup vdd_s vdd 0.5
vdvdd dvdd_s 0 pwl(0 {dvdd} 40u {dvdd} 41u 0 60u 0 61u {dvdd})
rdvdd dvdd_s dvdd 1
vrefsrc vref_s 0 1.2
rref vref_s vref 2

* CLAMP
* The ammeter splits the clamp's own current from what the rail delivers.
xclamp vdd vref vdrv_out 0 drv_clamp
vrail vdrv_out vdrv 0

* LOAD
* The monitor, eight shifters and the ladder with its switches, as coqladder_core has them.
* Every code input moves at once, with 2 ns edges through 1 kOhm.
vcode code_s 0 pwl(0 0 19.998u 0 20u {dvdd} 29.998u {dvdd} 30u 0 69.998u 0 70u {dvdd})
rcode code_s code 1k
xmonitor dvdd vdrv 0 0 0 hold hold_track dvdd_monitor
xshift0 code hold ref0 gnd0 dvdd vdrv 0 level_shifter
xshift1 code hold ref1 gnd1 dvdd vdrv 0 level_shifter
xshift2 code hold ref2 gnd2 dvdd vdrv 0 level_shifter
xshift3 code hold ref3 gnd3 dvdd vdrv 0 level_shifter
xshift4 code hold ref4 gnd4 dvdd vdrv 0 level_shifter
xshift5 code hold ref5 gnd5 dvdd vdrv 0 level_shifter
xshift6 code hold ref6 gnd6 dvdd vdrv 0 level_shifter
xshift7 code hold ref7 gnd7 dvdd vdrv 0 level_shifter
xladder vref ladder ref0 ref1 ref2 ref3 ref4 ref5 ref6 ref7 gnd0 gnd1 gnd2 gnd3 gnd4 gnd5 gnd6 gnd7 vdrv 0 r2r_core
cladder ladder 0 30f

.csparam vdd_level={vdd}
.control
save vdd vdrv vref ref7 gnd7 xclamp.gate i(vsup) i(vrail)
tran 1n 80u 0 5n uic

* RAIL
meas tran vdrv_max max v(vdrv) from=0 to=80u
meas tran settled_dvdd_first min v(vdrv) from=14u to=40u
meas tran settled_vdd_first min v(vdrv) from=62u to=80u
let vdrv_min = settled_dvdd_first
if settled_vdd_first < vdrv_min
  let vdrv_min = settled_vdd_first
end
echo "vdrv_max = $&vdrv_max"
echo "vdrv_min = $&vdrv_min"

* LOAD AND RECOVERY
* Recovery runs from the code edge until the rail stays within 5 mV of its level just before it.
let loads = vector(2)
compose loads values 20e-6 70e-6
let index = 0
while index < 2
  let edge = loads[index]
  let before = edge - 10n
  let after = edge + 9.9e-6
  unlet level droop charge
  meas tran level find v(vdrv) at=$&before
  meas tran droop min v(vdrv) from=$&edge to=$&after
  meas tran charge integ i(vrail) from=$&edge to=$&after
  let outside = abs(v(vdrv) - level) gt 5m
  let window = (time ge edge)*(time le after)
  let recovery_ns = 1e9*(vecmax(outside*window*time) - edge)
  if recovery_ns < 0
    let recovery_ns = 0
  end
  let droop_mv = 1e3*(level - droop)
  let charge_pc = 1e12*charge
  echo "* load at $&edge s: rail $&level V, droop $&droop_mv mV, $&charge_pc pC drawn"
  echo "recovery_ns = $&recovery_ns"
  let index = index + 1
end

* QUIESCENT CURRENT AND DROP
* The clamp's own current is what VDD delivers less what the rail passes on, at code 0.
unlet supply rail rail_level
meas tran supply avg i(vsup) from=35u to=39u
meas tran rail avg i(vrail) from=35u to=39u
meas tran rail_level avg v(vdrv) from=35u to=39u
let quiescent_ua = -1e6*(supply + rail)
let load_ua = 1e6*rail
let drop_mv = 1e3*(vdd_level - rail_level)
echo "quiescent_ua = $&quiescent_ua"
echo "* rail load $&load_ua uA"
echo "drop_mv = $&drop_mv"

* PASS DEVICE GATE STRESS
let pass_vsg = v(vdd) - v(xclamp.gate)
meas tran pass_vsg_max max pass_vsg from=0 to=80u
echo "pass_vsg_max = $&pass_vsg_max"
.endc
.end
