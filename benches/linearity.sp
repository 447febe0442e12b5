* coqladder linearity: DC sweep of all codes in both ranges

.include ../spice/coqladder.spice
.include stimulus/gate_drive.spice

vdd vdd 0 {vdd}
vrefsrc vrefsrc 0 1.2
rref vrefsrc vref 2

xdac vdd 0 vref p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 pr nr vdd vout coqladder_analog
cload vout 0 20p

.control
set numdgt=10
* codes 0 to 255 in gain 1, then in gain 2, in quarter steps so that each point starts from its neighbour
dc vcode 0 511 0.25
shell rm -f sweep_gain1.txt sweep_gain2.txt
let step = 0
while step < 512
  let out = v(vout)[4*step]
  if step < 256
    echo "$&step $&out" >> sweep_gain1.txt
  else
    let range_code = step - 256
    echo "$&range_code $&out" >> sweep_gain2.txt
  end
  let step = step + 1
end
.endc
.end
