* coqladder buffer loop stability, broken at the inverting input (Tian's two injections)

vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrefsrc vrefsrc 0 1.2
rref vrefsrc vref 2

* register outputs through a standard-cell output resistance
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

* the core's blocks, wired as in coqladder_core but for the break
xmonitor dvdd vdd 0 hold dvdd_monitor
xshift0 q0 hold ref_on0 gnd_on0 dvdd vdd 0 level_shifter
xshift1 q1 hold ref_on1 gnd_on1 dvdd vdd 0 level_shifter
xshift2 q2 hold ref_on2 gnd_on2 dvdd vdd 0 level_shifter
xshift3 q3 hold ref_on3 gnd_on3 dvdd vdd 0 level_shifter
xshift4 q4 hold ref_on4 gnd_on4 dvdd vdd 0 level_shifter
xshift5 q5 hold ref_on5 gnd_on5 dvdd vdd 0 level_shifter
xshift6 q6 hold ref_on6 gnd_on6 dvdd vdd 0 level_shifter
xshift7 q7 hold ref_on7 gnd_on7 dvdd vdd 0 level_shifter
xshiftr qr hold range_on bypass_on dvdd vdd 0 level_shifter
xladder vref ladder ref_on0 ref_on1 ref_on2 ref_on3 ref_on4 ref_on5 ref_on6 ref_on7
+ gnd_on0 gnd_on1 gnd_on2 gnd_on3 gnd_on4 gnd_on5 gnd_on6 gnd_on7 vdd 0 r2r_core
xdivider vout fb range_on bypass_on 0 gain_divider
xbias vdd 0 ibias bias_ref
xbuffer ladder inn vout ibias vdd 0 buffer_amp
cwladder ladder 0 30f
cwout vout 0 50f
cload vout 0 {cload}

* loop break: voltage probe from the divider side to the buffer side, current probe into the buffer side
vprobe inn fb dc 0 ac 0
iprobe 0 inn dc 0 ac 0

.control
let high = @vdvdd[dc]
let codes = vector(2)
let codes[0] = 16
let codes[1] = 255
let gain = 1
while gain < 3
  let level = (gain - 1)*high
  alter vqr dc = $&level
  let index = 0
  while index < 2
    let code = codes[index]
    let k = 0
    let rest = code
    while k < 8
      let level = (rest - 2*floor(rest/2))*high
      let rest = floor(rest/2)
      alter vq$&k dc = $&level
      let k = k + 1
    end

    * voltage injection, then current injection
    alter vprobe acmag = 1
    alter iprobe acmag = 0
    ac dec 20 10 100meg
    let v1 = v(inn)
    let i1 = i(vprobe)
    setplot const
    let vinj_v = ac1.v1
    let vinj_i = ac1.i1
    alter vprobe acmag = 0
    alter iprobe acmag = 1
    ac dec 20 10 100meg
    let v2 = v(inn)
    let i2 = i(vprobe)
    let loop = -1/(1-1/(2*(vinj_i*v2-vinj_v*i2)+vinj_v+i2))
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)
    meas ac crossover when loop_db=0 fall=1
    meas ac phase find loop_deg when loop_db=0 fall=1
    let margin = 180 + phase
    let low_gain = loop_db[0]
    echo "* gain $&gain code $&code: crossover $&crossover Hz, DC loop gain $&low_gain dB"
    echo "pm_deg = $&margin"
    if code = 16
      echo "dc_gain_db = $&low_gain"
    end
    destroy all
    let index = index + 1
  end
  let gain = gain + 1
end
.endc
.end
