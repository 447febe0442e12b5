* coqladder carry steps on 5 pF, the register outputs and the output switch driven
* straight as dac_ctrl drives them at RATE 1

.include ../spice/coqladder.spice
.include stimulus/carry.spice

.options klu
* trtol 1 as in the register decks: at the default of 7 the run at ss_hot stopped with a
* timestep too small at 5.31 us in the supervisor's floor cell (design notes).
.options trtol=1

* gain-1 codes 0 to 16, the carry both ways in each range and gain-2 code 255; the
* step times are listed in the stimulus
xcore vdd dvdd 0 vref q0 q1 q2 q3 q4 q5 q6 q7 qrange qtrack qpark_n vout ready coqladder_core
cload vout 0 5p

.control
save v(vout) v(xcore.buf) v(vref) v(dvdd) v(qrange) v(qtrack) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
tran 1n 33.6u 0 5n uic
write carry.raw
.endc
.end
