* coqladder BUF's headroom: the lowest VDD at which gain-2 code 255 holds

.include analog_circuit.spice

* coqladder_analog at gain-2 code 255, DC-swept in VDD
vdd vdd 0 dc {vdd}

.control
* the lowest VDD, from the top down, at which VOUT stays within 0.5 LSB of its value at
* 3.6 V; the gate drive follows VDRV, which is VDD in dropout
alter vcode dc=511
dc vdd 3.6 2.0 -0.005
let lsb = 2*1.2/256
let error = abs(v(vout) - v(vout)[0])
let held = error le 0.5*lsb
let index = 0
let buffer_vdd = 3.6
while index < length(held)
  if held[index] = 0
    break
  end
  let buffer_vdd = v(vdd)[index]
  let index = index + 1
end
echo "buffer_vdd = $&buffer_vdd"
.endc
.end
