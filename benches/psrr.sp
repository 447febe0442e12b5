* coqladder supply rejection at 10 kHz

.include ../spice/coqladder.spice
.include stimulus/gate_drive.spice

vdd vdd 0 dc {vdd} ac 1
vrefsrc vrefsrc 0 1.2
rref vrefsrc vref 2

xdac vdd 0 vref p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 pr nr vdd vout coqladder_analog
cload vout 0 20p

.control
* mid-scale code 128 in gain 1, then in gain 2; the switch gates follow VDD as the drive rail does
let code = 128
while code < 512
  alter vcode dc = $&code
  ac lin 1 10k 10k
  let rejection = -db(v(vout))
  echo "psrr_db = $&rejection"
  destroy all
  let code = code + 256
end
.endc
.end
