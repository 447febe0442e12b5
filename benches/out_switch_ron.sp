* coqladder output switch on-resistance from 0 to 2.4 V, the gates on the clamp's rail

.include ../spice/coqladder.spice

vdd vdd 0 {vdd}
vref vref 0 1.2
* the drive rail as the clamp gives it at the corner's supply: 3.1 V, or VDD less the
* pass device's drop where the clamp is in dropout (about 2.7 V at ss_hot)
xclamp vdd vref vdrv 0 drv_clamp

* track: TRACK_ON at the rail, TRACK_OFF and PARK_ON at VSS
vbuf buf 0 dc 0
xswitch buf vout vdrv 0 0 vdrv vdd 0 out_switch
* 1 uA through the switch from VOUT to BUF: the drop in uV reads the resistance in ohm
itest 0 vout dc 1u

.control
dc vbuf 0 2.4 0.01
let ron = (v(vout) - v(buf))/1e-6
let ron_max_ohm = vecmax(ron)
let worst = vecmax((ron ge ron_max_ohm)*v(buf))
let rail = vecmin(v(vdrv))
let bottom = ron[0]
let top = ron[length(ron) - 1]
echo "* drive rail $&rail V; the highest on-resistance lies at BUF = $&worst V; $&bottom ohm at 0 V, $&top ohm at 2.4 V"
echo "ron_max_ohm = $&ron_max_ohm"
.endc
.end
