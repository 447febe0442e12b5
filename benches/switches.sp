* coqladder MSB switch on-resistance

vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrefsrc vrefsrc 0 1.2
rref vrefsrc vref 2

* code 128 first, so that only the MSB leg is tied to VREF, then code 127
vq7 q7s 0 {dvdd}
vlow low 0 0
rq0 low q0 1k
rq1 low q1 1k
rq2 low q2 1k
rq3 low q3 1k
rq4 low q4 1k
rq5 low q5 1k
rq6 low q6 1k
rq7 q7s q7 1k
rqr 0 qr 1k

xdac vdd dvdd 0 vref q0 q1 q2 q3 q4 q5 q6 q7 qr vout coqladder_core
cload vout 0 20p

.control
op
* reference side: the switch drop against one unit strip of the same leg
let ref_pct = 100*(v(vref) - v(xdac.xladder.l7))/(v(xdac.xladder.l7) - v(xdac.xladder.m7))
alter vq7 dc = 0
let level = @vdvdd[dc]
alter vlow dc = $&level
op
* ground side at code 127: the leg's current flows from the ladder output to VSS
let gnd_pct = 100*v(xdac.xladder.l7)/(v(xdac.xladder.m7) - v(xdac.xladder.l7))
echo "* reference side $&ref_pct %, ground side $&gnd_pct % of R"
let worst = ref_pct
if gnd_pct > ref_pct
  let worst = gnd_pct
end
echo "ron_pct = $&worst"
.endc
.end
