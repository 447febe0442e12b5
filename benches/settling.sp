* coqladder settling after 64-code steps into 20 pF, timed from the clock edge

.include whole_circuit.spice
.include stimulus/settling.spice

.options klu

.control
* This deck keeps the trtol of 1 that ngspice sets for the register's XSPICE devices.
* At 7 it stopped with a timestep too small at ff_cold once the supervisor was in,
* with a voltage tolerance of 1 uV and of 10 uV (design notes).
save v(vout)
tran 1n 47u 0 10n uic
write settling.raw
* steps 0 to 64, 64 to 128 and 128 to 64 in each range; the fourth window changes the range
let gains = vector(7)
compose gains values 1 1 1 2 2 2 2
let ordinal = vector(length(time))
let index = 0
while index < 7
  if index <> 3
    let edge = 12.05e-6 + 5e-6*index
    let finish = edge + 4.9e-6
    let gain = gains[index]
    let tolerance = 0.5*1.2*gain/256
    * a failed meas keeps its old value, so clear it first and a failure voids the run
    unlet final
    meas tran final find v(vout) at=$&finish
    * the settling time is the last band crossing, interpolated between the two
    * time points on either side of it
    let excess = abs(v(vout) - final) - tolerance
    let window = (time ge edge)*(time le finish)
    let last = vecmax((excess gt 0)*window*ordinal)
    let settle = 0
    if last > 0
      let fraction = excess[last]/(excess[last] - excess[last + 1])
      let settle = 1e6*(time[last] + fraction*(time[last + 1] - time[last]) - edge)
    end
    echo "settle_us = $&settle"
  end
  let index = index + 1
end
.endc
.end
