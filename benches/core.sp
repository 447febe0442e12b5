* r2r_core alone: DC sweep of all codes at the unloaded ladder output

.include stimulus/gate_drive.spice

* the drive rail as the clamp makes it, in dropout below 3.1 V
vdrvsrc vdrvsrc 0 {min(vdd, 3.1)}
rdrv vdrvsrc vdrv 100
vrefsrc vrefsrc 0 1.2
rref vrefsrc vref 2

xladder vref ladder p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vdrv 0 r2r_core

* one unit strip alone, the R against which the strap network is judged
vunit unit 0 1
xunit unit 0 0 rppd w=2e-6 l=200e-6 b=0

.control
set numdgt=10
* gain 1 codes only, in quarter steps so that each point starts from its neighbour
dc vcode 0 255 0.25
shell rm -f sweep_core.txt unit_ohm.txt
let unit_ohm = 1/abs(i(vunit)[0])
echo "$&unit_ohm" > unit_ohm.txt
let step = 0
while step < 256
  let out = v(ladder)[4*step]
  echo "$&step $&out" >> sweep_core.txt
  let step = step + 1
end
.endc
.end
