* coqladder whole circuit on the DVS ramp, across the carry and the range swap

.include whole_circuit.spice
.include stimulus/ramp.spice

.options klu

.control
* This deck keeps the trtol of 1 that ngspice sets for the register's XSPICE devices.
* At 7 it stopped with a timestep too small at ff_cold once the supervisor was in,
* with a voltage tolerance of 1 uV and of 10 uV (design notes).
* the ramp measure reads the applied code, range, BUSY and the switch's control from the register's outputs
save v(vout) v(vref) v(dvdd) v(busy) v(xdac.q0) v(xdac.q1) v(xdac.q2) v(xdac.q3) v(xdac.q4) v(xdac.q5) v(xdac.q6) v(xdac.q7) v(xdac.qrange) v(xdac.track)
tran 2n 29.6u 0 10n uic
write ramp.raw
.endc
.end
