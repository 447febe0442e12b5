* coqladder MSB switch on-resistance

.include ../spice/coqladder.spice
.include stimulus/gate_drive.spice

vdd vdd 0 {vdd}
vrefsrc vrefsrc 0 1.2
rref vrefsrc vref 2

xdac vdd 0 vref p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 pr nr vdd vout coqladder_analog
cload vout 0 20p

.control
* code 128: only the MSB leg is tied to VREF; the switch drop is set against one unit strip of the leg
alter vcode dc = 128
op

* code 127: the MSB leg carries current from the ladder output into its ground switch
alter vcode dc = 127
op
let ref_pct = 100*(op1.v(vref) - op1.v(xdac.xladder.l7))/(op1.v(xdac.xladder.l7) - op1.v(xdac.xladder.m7))
let gnd_pct = 100*v(xdac.xladder.l7)/(v(xdac.xladder.m7) - v(xdac.xladder.l7))

echo "* reference side $&ref_pct %, ground side $&gnd_pct % of R"
let worst = ref_pct
if gnd_pct > ref_pct
  let worst = gnd_pct
end
echo "ron_pct = $&worst"
.endc
.end
