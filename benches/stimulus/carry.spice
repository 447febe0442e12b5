* typed out by benches/make_stimulus.py for the carry bench, do not edit by hand
* steps every 8 clocks of 100 ns, the switch open from one clock before each step to 5 after it; run for 26.6 us
* STEPS (s, code, gain)
* 3e-06 code 15 gain 1
* 3.8e-06 code 14 gain 1
* 4.6e-06 code 13 gain 1
* 5.4e-06 code 12 gain 1
* 6.2e-06 code 11 gain 1
* 7e-06 code 10 gain 1
* 7.8e-06 code 9 gain 1
* 8.6e-06 code 8 gain 1
* 9.4e-06 code 7 gain 1
* 1.02e-05 code 6 gain 1
* 1.1e-05 code 5 gain 1
* 1.18e-05 code 4 gain 1
* 1.26e-05 code 3 gain 1
* 1.34e-05 code 2 gain 1
* 1.42e-05 code 1 gain 1
* 1.5e-05 code 0 gain 1
* 1.78e-05 code 128 gain 1
* 1.86e-05 code 127 gain 1
* 2.14e-05 code 127 gain 2
* 2.22e-05 code 128 gain 2
* 2.5e-05 code 255 gain 2
* 2.58e-05 code 254 gain 2
* POWER-UP, from rest over 1 us, so the run starts with uic
vdd vdd 0 pwl(0 0 1e-07 0 1.1e-06 {vdd})
vdvdd dvdd 0 pwl(0 0 1e-07 0 1.1e-06 {dvdd})
vrefsrc vrefsrc 0 pwl(0 0 1e-07 0 1.1e-06 1.2)
rref vrefsrc vref 2
* REGISTER OUTPUTS
vq0 q0_drive 0 pwl(0 0 2.998e-06 0 3e-06 {dvdd} 3.798e-06 {dvdd} 3.8e-06 0 4.598e-06 0 4.6e-06 {dvdd} 5.398e-06 {dvdd} 5.4e-06 0 6.198e-06 0 6.2e-06 {dvdd} 6.998e-06 {dvdd} 7e-06 0 7.798e-06 0 7.8e-06 {dvdd} 8.598e-06 {dvdd} 8.6e-06 0 9.398e-06 0 9.4e-06 {dvdd} 1.0198e-05 {dvdd} 1.02e-05 0 1.0998e-05 0 1.1e-05 {dvdd} 1.1798e-05 {dvdd} 1.18e-05 0 1.2598e-05 0 1.26e-05 {dvdd} 1.3398e-05 {dvdd} 1.34e-05 0 1.4198e-05 0 1.42e-05 {dvdd} 1.4998e-05 {dvdd} 1.5e-05 0 1.5798e-05 0 1.58e-05 {dvdd} 1.7798e-05 {dvdd} 1.78e-05 0 1.8598e-05 0 1.86e-05 {dvdd} 1.9398e-05 {dvdd} 1.94e-05 0 2.1398e-05 0 2.14e-05 {dvdd} 2.2198e-05 {dvdd} 2.22e-05 0 2.4998e-05 0 2.5e-05 {dvdd} 2.5798e-05 {dvdd}
+ 2.58e-05 0)
rq0 q0_drive q0 100
vq1 q1_drive 0 pwl(0 0 2.998e-06 0 3e-06 {dvdd} 4.598e-06 {dvdd} 4.6e-06 0 6.198e-06 0 6.2e-06 {dvdd} 7.798e-06 {dvdd} 7.8e-06 0 9.398e-06 0 9.4e-06 {dvdd} 1.0998e-05 {dvdd} 1.1e-05 0 1.2598e-05 0 1.26e-05 {dvdd} 1.4198e-05 {dvdd} 1.42e-05 0 1.5798e-05 0 1.58e-05 {dvdd} 1.7798e-05 {dvdd} 1.78e-05 0 1.8598e-05 0 1.86e-05 {dvdd} 1.9398e-05 {dvdd} 1.94e-05 0 2.1398e-05 0 2.14e-05 {dvdd} 2.2198e-05 {dvdd} 2.22e-05 0 2.2998e-05 0 2.3e-05 {dvdd})
rq1 q1_drive q1 100
vq2 q2_drive 0 pwl(0 0 2.998e-06 0 3e-06 {dvdd} 6.198e-06 {dvdd} 6.2e-06 0 9.398e-06 0 9.4e-06 {dvdd} 1.2598e-05 {dvdd} 1.26e-05 0 1.5798e-05 0 1.58e-05 {dvdd} 1.7798e-05 {dvdd} 1.78e-05 0 1.8598e-05 0 1.86e-05 {dvdd} 1.9398e-05 {dvdd} 1.94e-05 0 2.1398e-05 0 2.14e-05 {dvdd} 2.2198e-05 {dvdd} 2.22e-05 0 2.2998e-05 0 2.3e-05 {dvdd})
rq2 q2_drive q2 100
vq3 q3_drive 0 pwl(0 0 2.998e-06 0 3e-06 {dvdd} 9.398e-06 {dvdd} 9.4e-06 0 1.5798e-05 0 1.58e-05 {dvdd} 1.7798e-05 {dvdd} 1.78e-05 0 1.8598e-05 0 1.86e-05 {dvdd} 1.9398e-05 {dvdd} 1.94e-05 0 2.1398e-05 0 2.14e-05 {dvdd} 2.2198e-05 {dvdd} 2.22e-05 0 2.2998e-05 0 2.3e-05 {dvdd})
rq3 q3_drive q3 100
vq4 q4_drive 0 pwl(0 0 -2e-09 0 0 {dvdd} 2.998e-06 {dvdd} 3e-06 0 1.5798e-05 0 1.58e-05 {dvdd} 1.7798e-05 {dvdd} 1.78e-05 0 1.8598e-05 0 1.86e-05 {dvdd} 1.9398e-05 {dvdd} 1.94e-05 0 2.1398e-05 0 2.14e-05 {dvdd} 2.2198e-05 {dvdd} 2.22e-05 0 2.2998e-05 0 2.3e-05 {dvdd})
rq4 q4_drive q4 100
vq5 q5_drive 0 pwl(0 0 1.5798e-05 0 1.58e-05 {dvdd} 1.7798e-05 {dvdd} 1.78e-05 0 1.8598e-05 0 1.86e-05 {dvdd} 1.9398e-05 {dvdd} 1.94e-05 0 2.1398e-05 0 2.14e-05 {dvdd} 2.2198e-05 {dvdd} 2.22e-05 0 2.2998e-05 0 2.3e-05 {dvdd})
rq5 q5_drive q5 100
vq6 q6_drive 0 pwl(0 0 1.5798e-05 0 1.58e-05 {dvdd} 1.7798e-05 {dvdd} 1.78e-05 0 1.8598e-05 0 1.86e-05 {dvdd} 1.9398e-05 {dvdd} 1.94e-05 0 2.1398e-05 0 2.14e-05 {dvdd} 2.2198e-05 {dvdd} 2.22e-05 0 2.2998e-05 0 2.3e-05 {dvdd})
rq6 q6_drive q6 100
vq7 q7_drive 0 pwl(0 0 1.7798e-05 0 1.78e-05 {dvdd} 1.8598e-05 {dvdd} 1.86e-05 0 1.9398e-05 0 1.94e-05 {dvdd} 2.1398e-05 {dvdd} 2.14e-05 0 2.2198e-05 0 2.22e-05 {dvdd})
rq7 q7_drive q7 100
vqrange qrange_drive 0 pwl(0 0 1.9398e-05 0 1.94e-05 {dvdd})
rqrange qrange_drive qrange 100
vqtrack qtrack_drive 0 pwl(0 0 1.098e-06 0 1.1e-06 {dvdd} 2.898e-06 {dvdd} 2.9e-06 0 3.498e-06 0 3.5e-06 {dvdd} 3.698e-06 {dvdd} 3.7e-06 0 4.298e-06 0 4.3e-06 {dvdd} 4.498e-06 {dvdd} 4.5e-06 0 5.098e-06 0 5.1e-06 {dvdd} 5.298e-06 {dvdd} 5.3e-06 0 5.898e-06 0 5.9e-06 {dvdd} 6.098e-06 {dvdd} 6.1e-06 0 6.698e-06 0 6.7e-06 {dvdd} 6.898e-06 {dvdd} 6.9e-06 0 7.498e-06 0 7.5e-06 {dvdd} 7.698e-06 {dvdd} 7.7e-06 0 8.298e-06 0 8.3e-06 {dvdd} 8.498e-06 {dvdd} 8.5e-06 0 9.098e-06 0 9.1e-06 {dvdd} 9.298e-06 {dvdd} 9.3e-06 0 9.898e-06 0 9.9e-06 {dvdd} 1.0098e-05 {dvdd} 1.01e-05 0 1.0698e-05 0 1.07e-05 {dvdd} 1.0898e-05 {dvdd} 1.09e-05 0 1.1498e-05 0 1.15e-05 {dvdd} 1.1698e-05 {dvdd}
+ 1.17e-05 0 1.2298e-05 0 1.23e-05 {dvdd} 1.2498e-05 {dvdd} 1.25e-05 0 1.3098e-05 0 1.31e-05 {dvdd} 1.3298e-05 {dvdd} 1.33e-05 0 1.3898e-05 0 1.39e-05 {dvdd} 1.4098e-05 {dvdd} 1.41e-05 0 1.4698e-05 0 1.47e-05 {dvdd} 1.4898e-05 {dvdd} 1.49e-05 0 1.5498e-05 0 1.55e-05 {dvdd} 1.7698e-05 {dvdd} 1.77e-05 0 1.8298e-05 0 1.83e-05 {dvdd} 1.8498e-05 {dvdd} 1.85e-05 0 1.9098e-05 0 1.91e-05 {dvdd} 2.1298e-05 {dvdd} 2.13e-05 0 2.1898e-05 0 2.19e-05 {dvdd} 2.2098e-05 {dvdd} 2.21e-05 0 2.2698e-05 0 2.27e-05 {dvdd} 2.4898e-05 {dvdd} 2.49e-05 0 2.5498e-05 0 2.55e-05 {dvdd} 2.5698e-05 {dvdd} 2.57e-05 0 2.6298e-05 0 2.63e-05 {dvdd})
rqtrack qtrack_drive qtrack 100
vqpark_n qpark_n_drive 0 pwl(0 0 1.098e-06 0 1.1e-06 {dvdd})
rqpark_n qpark_n_drive qpark_n 100
.param carry_end = 2.66e-05
