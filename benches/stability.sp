* coqladder buffer loop stability, broken at the inverting input (Tian's two injections)

.include stimulus/gate_drive.spice

vdd vdd 0 {vdd}
vrefsrc vrefsrc 0 1.2
rref vrefsrc vref 2

* the blocks of coqladder_analog, wired as there but for the break; the buffer drives BUF
* and the load hangs on VOUT behind the output switch
xladder vref ladder p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vdrv 0 r2r_core
xdivider buf fb pr nr 0 gain_divider
xbias vdd 0 ibias vdrv vn vp bias_ref
xbuffer ladder inn buf ibias vdd 0 buffer_amp
xswitch buf vout ton toff park vdrv vdd 0 out_switch
xclamp vdd vref vdrv 0 drv_clamp
cwladder ladder 0 30f
cwout vout 0 50f
cload vout 0 {cload}

* voltage probe from the divider side to the buffer side, current probe into the buffer side
vprobe inn fb dc 0 ac 0
iprobe 0 inn dc 0 ac 0

* Every ac's operating point fails its first Newton run, and gmin stepping then starts
* again from zero, so the first run is skipped. Gmin steps of 2 instead of 10 take a third
* to a half fewer iterations to the same solution.
.options noopiter gminfactor=2

.control
* codes 16 and 255 in gain 1, then in gain 2, each with the switch closed (track: the
* load through the switch) and open (hold: BUF alone), each curve written out for the plots
set wr_singlescale
set wr_vecnames
* The open switch leaves the load off the loop, so the hold state is the same at every
* load and runs only with 5 pF.
let codes = vector(8)
compose codes values 16 255 272 511 16 255 272 511
let last = 8
let load = @cload[capacitance]
if load > 10e-12
  let last = 4
end
let index = 0
while index < last
  let point = codes[index]
  let tracking = index lt 4
  alter vcode dc = $&point
  alter vtrack dc = $&tracking

  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 10 10 100meg
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 10 10 100meg
  let v1 = ac1.v(inn)
  let i1 = ac1.i(vprobe)
  let v2 = v(inn)
  let i2 = i(vprobe)
  let loop = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  if tracking
    wrdata loop_{$&point}.txt loop_db loop_deg
  else
    wrdata loop_hold_{$&point}.txt loop_db loop_deg
  end
  * a failed meas keeps its old value, so clear both first and a failure voids the run
  unlet crossover phase
  meas ac crossover when loop_db=0 fall=1
  meas ac phase find loop_deg when loop_db=0 fall=1
  let margin = 180 + phase
  let low_gain = loop_db[0]
  echo "* sweep code $&point (256 and above is gain 2), switch closed $&tracking: crossover $&crossover Hz, loop gain at 10 Hz $&low_gain dB"
  echo "pm_deg = $&margin"
  if tracking
    if point = 16
      echo "dc_gain_db = $&low_gain"
    end
    if point = 272
      echo "dc_gain_db = $&low_gain"
    end
  end
  destroy all
  let index = index + 1
end
.endc
.end
