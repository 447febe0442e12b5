* coqladder linearity: DC sweep of all codes in both ranges

.include analog_circuit.spice

vdd vdd 0 {vdd}

* one unit strip alone, the R against which the strap network is judged
vunit unit 0 1
xunit unit 0 0 rppd w=2e-6 l=200e-6 b=0

* The few points that fail plain Newton from the code below fall back to gmin stepping,
* which starts again from zero. noopiter skips the operating-point try of up to 100
* iterations before it, and gmin steps of 2 instead of 10 reach the same point in fewer
* iterations. With the buffer's pull-up control the step from code 127 to 128 at ss_cold
* in mismatch sample 6 failed gmin and source stepping from zero and fell back to a
* transient; 100 Newton iterations from code 127 reach it (itl2, 50 by default).
.options noopiter gminfactor=2 itl2=100

.control
set numdgt=10
set buffer_nodes = ( tail fd fo mg x ld lo vbn vbnc vpc pk nk z )
save vout i(vunit) vdd
foreach node $buffer_nodes
  save xdac.xbuffer.$node
end

* codes 0 to 255 in gain 1, then in gain 2, each point starting from the code below
dc vcode 0 511 1
shell rm -f sweep_gain1.txt sweep_gain2.txt unit_ohm.txt buffer_nodes.txt
let unit_ohm = 1/abs(i(vunit)[0])
echo "$&unit_ohm" > unit_ohm.txt

* buffer nodes at every point, for the check against nonphysical solutions
let supply = v(vdd)[0]
echo "vdd $&supply" > buffer_nodes.txt
echo nodes $buffer_nodes >> buffer_nodes.txt

let step = 0
while step < 512
  let out = v(vout)[step]
  if step < 256
    let gain = 1
    let range_code = step
    echo "$&step $&out" >> sweep_gain1.txt
  else
    let gain = 2
    let range_code = step - 256
    echo "$&range_code $&out" >> sweep_gain2.txt
  end
  set row = "$&gain $&range_code"
  foreach node $buffer_nodes
    let volts = v(xdac.xbuffer.$node)[step]
    set row = "$row $&volts"
  end
  echo "$row" >> buffer_nodes.txt
  let step = step + 1
end
.endc
.end
