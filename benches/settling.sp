* coqladder settling after 64-code steps into 20 pF, timed from the clock edge

.include whole_circuit.spice
.include stimulus/settling.spice

.options klu

.control
* This deck keeps the trtol of 1 that ngspice sets for the register's XSPICE devices.
* At 7 it stopped with a timestep too small at ff_cold once the supervisor was in,
* with a voltage tolerance of 1 uV and of 10 uV (design notes).
save v(vout)
tran 1n 76u 0 10n uic
write settling.raw
* steps 0 to 64, 64 to 128 and 128 to 64 in each range (the fourth window changes the
* range), then 64 to 0 in gain 2, and 66 to 2, 65 to 1 and 64 to 0 in gain 1
let edges = vector(14)
compose edges values 12.05e-6 17.05e-6 22.05e-6 27.05e-6 32.05e-6 37.05e-6 42.05e-6 47.05e-6 52.05e-6 55.05e-6 60.05e-6 63.05e-6 68.05e-6 71.05e-6
let gains = vector(14)
compose gains values 1 1 1 2 2 2 2 2 1 1 1 1 1 1
* 1 for the settling row's steps, 2 for the steps down to the bottom codes
let kinds = vector(14)
compose kinds values 1 1 1 0 1 1 1 2 0 2 0 2 0 2
let ordinal = vector(length(time))
let index = 0
while index < 14
  if kinds[index] > 0
    let edge = edges[index]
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
    if kinds[index] = 1
      echo "settle_us = $&settle"
    else
      echo "settle_low_us = $&settle"
    end
  end
  let index = index + 1
end
.endc
.end
