* coqladder whole circuit: a code sequence loaded through the register

.include whole_circuit.spice
.include stimulus/function.spice

.options klu

.control
* This deck keeps the trtol of 1 that ngspice sets for the register's XSPICE devices.
* At 2 it stopped with a timestep too small at ff_cold once the supervisor was in
* (design notes).
* the gate-stress post reads every MOS from this listing and its nodes from function.raw;
* nointernals leaves out the seven internal nodes of each PSP device
listing e
save nointernals
tran 2n 52u 0 50n uic
write function.raw
* supplies ramp from 0 V, so the run starts from rest; the output is read at the end of each 5 us window after its load
let codes = vector(8)
let gains = vector(8)
compose codes values 255 16 85 170 255 127 128 64
compose gains values 1 1 1 1 2 2 2 1
let worst = 0
let index = 0
while index < 8
  let sample_time = 12e-6 + 5e-6*index + 4.8e-6
  * a failed meas keeps its old value, so clear it first and a failure voids the run
  unlet settled
  meas tran settled find v(vout) at=$&sample_time
  let code = codes[index]
  let gain = gains[index]
  let lsb = 1.2*gain/256
  let error = abs(settled - code*lsb)/lsb
  echo "* code $&code gain $&gain: $&settled V, error $&error LSB"
  if error > worst
    let worst = error
  end
  let index = index + 1
end
echo "error_lsb = $&worst"

* DRIVE RAIL
* vdrv_max covers the whole run. vdrv_min starts 1 us after the supplies reach their
* full level, so the first load (0 to 255, the largest gate charge) is inside.
let rail = v(xdac.xcore.vdrv)
let vdrv_max = vecmax(rail)
let steady = time ge 6.1e-6
let vdrv_min = vecmin(rail*steady + 10*(1 - steady))
echo "vdrv_max = $&vdrv_max"
echo "vdrv_min = $&vdrv_min"
.endc
.end
