* typed out by benches/make_stimulus.py for the carry bench, do not edit by hand
* steps every 8 clocks of 100 ns, the switch open from one clock before each step to 5 after it; run for 33.6 us
* STEPS (s, code, gain)
* 1e-05 code 15 gain 1
* 1.08e-05 code 14 gain 1
* 1.16e-05 code 13 gain 1
* 1.24e-05 code 12 gain 1
* 1.32e-05 code 11 gain 1
* 1.4e-05 code 10 gain 1
* 1.48e-05 code 9 gain 1
* 1.56e-05 code 8 gain 1
* 1.64e-05 code 7 gain 1
* 1.72e-05 code 6 gain 1
* 1.8e-05 code 5 gain 1
* 1.88e-05 code 4 gain 1
* 1.96e-05 code 3 gain 1
* 2.04e-05 code 2 gain 1
* 2.12e-05 code 1 gain 1
* 2.2e-05 code 0 gain 1
* 2.48e-05 code 128 gain 1
* 2.56e-05 code 127 gain 1
* 2.84e-05 code 127 gain 2
* 2.92e-05 code 128 gain 2
* 3.2e-05 code 255 gain 2
* 3.28e-05 code 254 gain 2
* POWER-UP, from rest over 1 us, so the run starts with uic
vdd vdd 0 pwl(0 0 1e-07 0 1.1e-06 {vdd})
vdvdd dvdd 0 pwl(0 0 1e-07 0 1.1e-06 {dvdd})
vrefsrc vrefsrc 0 pwl(0 0 1e-07 0 1.1e-06 1.2)
rref vrefsrc vref 2
* REGISTER OUTPUTS
vq0 q0_drive 0 pwl(0 0 9.998e-06 0 1e-05 {dvdd} 1.0798e-05 {dvdd} 1.08e-05 0 1.1598e-05 0 1.16e-05 {dvdd} 1.2398e-05 {dvdd} 1.24e-05 0 1.3198e-05 0 1.32e-05 {dvdd} 1.3998e-05 {dvdd} 1.4e-05 0 1.4798e-05 0 1.48e-05 {dvdd} 1.5598e-05 {dvdd} 1.56e-05 0 1.6398e-05 0 1.64e-05 {dvdd} 1.7198e-05 {dvdd} 1.72e-05 0 1.7998e-05 0 1.8e-05 {dvdd} 1.8798e-05 {dvdd} 1.88e-05 0 1.9598e-05 0 1.96e-05 {dvdd} 2.0398e-05 {dvdd} 2.04e-05 0 2.1198e-05 0 2.12e-05 {dvdd} 2.1998e-05 {dvdd} 2.2e-05 0 2.2798e-05 0 2.28e-05 {dvdd} 2.4798e-05 {dvdd} 2.48e-05 0 2.5598e-05 0 2.56e-05 {dvdd} 2.6398e-05 {dvdd} 2.64e-05 0 2.8398e-05 0 2.84e-05 {dvdd} 2.9198e-05 {dvdd} 2.92e-05 0 3.1998e-05 0 3.2e-05 {dvdd} 3.2798e-05 {dvdd}
+ 3.28e-05 0)
rq0 q0_drive q0 100
vq1 q1_drive 0 pwl(0 0 9.998e-06 0 1e-05 {dvdd} 1.1598e-05 {dvdd} 1.16e-05 0 1.3198e-05 0 1.32e-05 {dvdd} 1.4798e-05 {dvdd} 1.48e-05 0 1.6398e-05 0 1.64e-05 {dvdd} 1.7998e-05 {dvdd} 1.8e-05 0 1.9598e-05 0 1.96e-05 {dvdd} 2.1198e-05 {dvdd} 2.12e-05 0 2.2798e-05 0 2.28e-05 {dvdd} 2.4798e-05 {dvdd} 2.48e-05 0 2.5598e-05 0 2.56e-05 {dvdd} 2.6398e-05 {dvdd} 2.64e-05 0 2.8398e-05 0 2.84e-05 {dvdd} 2.9198e-05 {dvdd} 2.92e-05 0 2.9998e-05 0 3e-05 {dvdd})
rq1 q1_drive q1 100
vq2 q2_drive 0 pwl(0 0 9.998e-06 0 1e-05 {dvdd} 1.3198e-05 {dvdd} 1.32e-05 0 1.6398e-05 0 1.64e-05 {dvdd} 1.9598e-05 {dvdd} 1.96e-05 0 2.2798e-05 0 2.28e-05 {dvdd} 2.4798e-05 {dvdd} 2.48e-05 0 2.5598e-05 0 2.56e-05 {dvdd} 2.6398e-05 {dvdd} 2.64e-05 0 2.8398e-05 0 2.84e-05 {dvdd} 2.9198e-05 {dvdd} 2.92e-05 0 2.9998e-05 0 3e-05 {dvdd})
rq2 q2_drive q2 100
vq3 q3_drive 0 pwl(0 0 9.998e-06 0 1e-05 {dvdd} 1.6398e-05 {dvdd} 1.64e-05 0 2.2798e-05 0 2.28e-05 {dvdd} 2.4798e-05 {dvdd} 2.48e-05 0 2.5598e-05 0 2.56e-05 {dvdd} 2.6398e-05 {dvdd} 2.64e-05 0 2.8398e-05 0 2.84e-05 {dvdd} 2.9198e-05 {dvdd} 2.92e-05 0 2.9998e-05 0 3e-05 {dvdd})
rq3 q3_drive q3 100
vq4 q4_drive 0 pwl(0 0 -2e-09 0 0 {dvdd} 9.998e-06 {dvdd} 1e-05 0 2.2798e-05 0 2.28e-05 {dvdd} 2.4798e-05 {dvdd} 2.48e-05 0 2.5598e-05 0 2.56e-05 {dvdd} 2.6398e-05 {dvdd} 2.64e-05 0 2.8398e-05 0 2.84e-05 {dvdd} 2.9198e-05 {dvdd} 2.92e-05 0 2.9998e-05 0 3e-05 {dvdd})
rq4 q4_drive q4 100
vq5 q5_drive 0 pwl(0 0 2.2798e-05 0 2.28e-05 {dvdd} 2.4798e-05 {dvdd} 2.48e-05 0 2.5598e-05 0 2.56e-05 {dvdd} 2.6398e-05 {dvdd} 2.64e-05 0 2.8398e-05 0 2.84e-05 {dvdd} 2.9198e-05 {dvdd} 2.92e-05 0 2.9998e-05 0 3e-05 {dvdd})
rq5 q5_drive q5 100
vq6 q6_drive 0 pwl(0 0 2.2798e-05 0 2.28e-05 {dvdd} 2.4798e-05 {dvdd} 2.48e-05 0 2.5598e-05 0 2.56e-05 {dvdd} 2.6398e-05 {dvdd} 2.64e-05 0 2.8398e-05 0 2.84e-05 {dvdd} 2.9198e-05 {dvdd} 2.92e-05 0 2.9998e-05 0 3e-05 {dvdd})
rq6 q6_drive q6 100
vq7 q7_drive 0 pwl(0 0 2.4798e-05 0 2.48e-05 {dvdd} 2.5598e-05 {dvdd} 2.56e-05 0 2.6398e-05 0 2.64e-05 {dvdd} 2.8398e-05 {dvdd} 2.84e-05 0 2.9198e-05 0 2.92e-05 {dvdd})
rq7 q7_drive q7 100
vqrange qrange_drive 0 pwl(0 0 2.6398e-05 0 2.64e-05 {dvdd})
rqrange qrange_drive qrange 100
vqtrack qtrack_drive 0 pwl(0 0 1.098e-06 0 1.1e-06 {dvdd} 9.898e-06 {dvdd} 9.9e-06 0 1.0498e-05 0 1.05e-05 {dvdd} 1.0698e-05 {dvdd} 1.07e-05 0 1.1298e-05 0 1.13e-05 {dvdd} 1.1498e-05 {dvdd} 1.15e-05 0 1.2098e-05 0 1.21e-05 {dvdd} 1.2298e-05 {dvdd} 1.23e-05 0 1.2898e-05 0 1.29e-05 {dvdd} 1.3098e-05 {dvdd} 1.31e-05 0 1.3698e-05 0 1.37e-05 {dvdd} 1.3898e-05 {dvdd} 1.39e-05 0 1.4498e-05 0 1.45e-05 {dvdd} 1.4698e-05 {dvdd} 1.47e-05 0 1.5298e-05 0 1.53e-05 {dvdd} 1.5498e-05 {dvdd} 1.55e-05 0 1.6098e-05 0 1.61e-05 {dvdd} 1.6298e-05 {dvdd} 1.63e-05 0 1.6898e-05 0 1.69e-05 {dvdd} 1.7098e-05 {dvdd} 1.71e-05 0 1.7698e-05 0 1.77e-05 {dvdd} 1.7898e-05 {dvdd} 1.79e-05 0 1.8498e-05 0 1.85e-05 {dvdd} 1.8698e-05 {dvdd}
+ 1.87e-05 0 1.9298e-05 0 1.93e-05 {dvdd} 1.9498e-05 {dvdd} 1.95e-05 0 2.0098e-05 0 2.01e-05 {dvdd} 2.0298e-05 {dvdd} 2.03e-05 0 2.0898e-05 0 2.09e-05 {dvdd} 2.1098e-05 {dvdd} 2.11e-05 0 2.1698e-05 0 2.17e-05 {dvdd} 2.1898e-05 {dvdd} 2.19e-05 0 2.2498e-05 0 2.25e-05 {dvdd} 2.4698e-05 {dvdd} 2.47e-05 0 2.5298e-05 0 2.53e-05 {dvdd} 2.5498e-05 {dvdd} 2.55e-05 0 2.6098e-05 0 2.61e-05 {dvdd} 2.8298e-05 {dvdd} 2.83e-05 0 2.8898e-05 0 2.89e-05 {dvdd} 2.9098e-05 {dvdd} 2.91e-05 0 2.9698e-05 0 2.97e-05 {dvdd} 3.1898e-05 {dvdd} 3.19e-05 0 3.2498e-05 0 3.25e-05 {dvdd} 3.2698e-05 {dvdd} 3.27e-05 0 3.3298e-05 0 3.33e-05 {dvdd})
rqtrack qtrack_drive qtrack 100
vqpark_n qpark_n_drive 0 pwl(0 0 1.098e-06 0 1.1e-06 {dvdd})
rqpark_n qpark_n_drive qpark_n 100
.param carry_end = 3.36e-05
