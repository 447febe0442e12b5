* coqladder linearity: DC sweep of all codes in both ranges

.include analog_circuit.spice

vdd vdd 0 {vdd}

* one unit strip alone, the R against which the strap network is judged
vunit unit 0 1
xunit unit 0 0 rppd w=2e-6 l=200e-6 b=0

.control
set numdgt=10
* codes 0 to 255 in gain 1, then in gain 2, each point starting from the code below
dc vcode 0 511 1
shell rm -f sweep_gain1.txt sweep_gain2.txt unit_ohm.txt
let unit_ohm = 1/abs(i(vunit)[0])
echo "$&unit_ohm" > unit_ohm.txt
let step = 0
while step < 512
  let out = v(vout)[step]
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
