* coqladder model bench: element values, sweep and noise of one corner or sample

.include analog_circuit.spice

* the supply is the .noise input, since only output noise is read
vdd vdd 0 dc {vdd} ac 1

* KLU breaks .noise
.options sparse
* Every cold operating point of this deck fails its first Newton run, and gmin stepping
* then starts again from zero, so the first run is skipped. Gmin steps of 2 instead of 10
* take a third to a half fewer iterations to the same solution.
.options noopiter gminfactor=2
.end
