* coqladder linearity: DC sweep of all codes in both ranges

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrefsrc vrefsrc 0 1.2
rref vrefsrc vref 2

* REGISTER OUTPUTS
* DC levels through the output resistance of a standard-cell buffer
vq0 q0s 0 0
vq1 q1s 0 0
vq2 q2s 0 0
vq3 q3s 0 0
vq4 q4s 0 0
vq5 q5s 0 0
vq6 q6s 0 0
vq7 q7s 0 0
vqr qrs 0 0
rq0 q0s q0 1k
rq1 q1s q1 1k
rq2 q2s q2 1k
rq3 q3s q3 1k
rq4 q4s q4 1k
rq5 q5s q5 1k
rq6 q6s q6 1k
rq7 q7s q7 1k
rqr qrs qr 1k

xdac vdd dvdd 0 vref q0 q1 q2 q3 q4 q5 q6 q7 qr vout coqladder_core
cload vout 0 20p

.option method=gear reltol=1e-5
.control
set numdgt=10
let high = @vdvdd[dc]
let range = 0
while range < 2
  let level = range*high
  alter vqr dc = $&level
  let gain = range + 1
  shell rm -f sweep_gain$&gain.txt
  let code = 0
  while code < 256
    let k = 0
    let rest = code
    while k < 8
      let level = (rest - 2*floor(rest/2))*high
      let rest = floor(rest/2)
      alter vq$&k dc = $&level
      let k = k + 1
    end
    op
    let out = v(vout)
    echo "$&code $&out" >> sweep_gain$&gain.txt
    let code = code + 1
  end
  let range = range + 1
end
.endc
.end
