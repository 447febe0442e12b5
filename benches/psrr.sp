* coqladder supply rejection at 10 kHz

.include analog_circuit.spice

vdd vdd 0 dc {vdd} ac 1

.control
* mid-scale code 128 in gain 1, then in gain 2; the switch gates follow VDD as the drive rail does
let point = 128
while point < 512
  alter vcode dc = $&point
  ac lin 1 10k 10k
  let rejection = -db(v(vout))
  echo "psrr_db = $&rejection"
  destroy all
  let point = point + 256
end
.endc
.end
