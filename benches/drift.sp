* coqladder full-scale drift from -40 to 125 C

.include analog_circuit.spice

vdd vdd 0 {vdd}

.control
* code 255 in gain 1, then in gain 2 (code 511 of the sweep)
let point = 255
while point < 512
  alter vcode dc = $&point
  option temp = -40
  op
  option temp = 125
  op
  let cold = op1.v(vout)/1.2
  let hot = v(vout)/1.2
  let drift = 1e6*abs(hot - cold)/(0.5*(hot + cold))/165
  echo "* code $&point: full scale over VREF $&cold at -40 C, $&hot at 125 C"
  echo "fs_drift_ppm_c = $&drift"
  destroy all
  let point = point + 256
end
.endc
.end
