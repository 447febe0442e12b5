* coqladder full-scale drift from -40 to 125 C

vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrefsrc vrefsrc 0 1.2
rref vrefsrc vref 2

* code 255, gain 1 first
vhigh high 0 {dvdd}
vqr qrs 0 0
rq0 high q0 1k
rq1 high q1 1k
rq2 high q2 1k
rq3 high q3 1k
rq4 high q4 1k
rq5 high q5 1k
rq6 high q6 1k
rq7 high q7 1k
rqr qrs qr 1k

xdac vdd dvdd 0 vref q0 q1 q2 q3 q4 q5 q6 q7 qr vout coqladder_core
cload vout 0 20p

.control
let level = @vdvdd[dc]
let gain = 1
while gain < 3
  option temp = -40
  op
  let cold = v(vout)/1.2
  option temp = 125
  op
  let hot = v(vout)/1.2
  let drift = 1e6*abs(hot - cold)/(0.5*(hot + cold))/165
  echo "* gain $&gain: full scale over VREF $&cold at -40 C, $&hot at 125 C"
  echo "fs_drift_ppm_c = $&drift"
  alter vqr dc = $&level
  let gain = gain + 1
end
.endc
.end
