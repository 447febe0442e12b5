* coqladder supply current, from a transient, reference current excluded

.include whole_circuit.spice
.include stimulus/supply.spice

.options klu

.control
* This deck keeps the trtol of 1 that ngspice sets for the register's XSPICE devices.
* At 7 it stopped with a timestep too small with the bias fault's patch applied once
* the supervisor was in (design notes).
save v(vout) i(vdd) i(vdvdd)
tran 2n 31u 0 10n uic
* code 0 gain 1 after reset, then 255 gain 1, 255 gain 2 and 0 gain 2
let worst = 0
let index = 0
while index < 4
  let begin = 13e-6 + 5e-6*index
  let finish = begin + 2e-6
  * a failed meas keeps its old value, so clear both first and a failure voids the run
  unlet analog logic
  meas tran analog avg i(vdd) from=$&begin to=$&finish
  meas tran logic avg i(vdvdd) from=$&begin to=$&finish
  let total = -1e6*(analog + logic)
  echo "* state $&index: $&total uA"
  if total > worst
    let worst = total
  end
  let index = index + 1
end
echo "idd_ua = $&worst"
.endc
.end
