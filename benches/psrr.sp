* coqladder supply rejection at 10 kHz

vdd vdd 0 dc {vdd} ac 1
vdvdd dvdd 0 {dvdd}
vrefsrc vrefsrc 0 1.2
rref vrefsrc vref 2

* mid-scale code 128, gain 1 first
vq7 q7s 0 {dvdd}
vqr qrs 0 0
rq0 0 q0 1k
rq1 0 q1 1k
rq2 0 q2 1k
rq3 0 q3 1k
rq4 0 q4 1k
rq5 0 q5 1k
rq6 0 q6 1k
rq7 q7s q7 1k
rqr qrs qr 1k

xdac vdd dvdd 0 vref q0 q1 q2 q3 q4 q5 q6 q7 qr vout coqladder_core
cload vout 0 20p

.control
let level = @vdvdd[dc]
let gain = 1
while gain < 3
  ac lin 1 10k 10k
  let rejection = -db(v(vout))
  echo "psrr_db = $&rejection[0]"
  alter vqr dc = $&level
  let gain = gain + 1
end
.endc
.end
