* typed out by benches/make_stimulus.py for the settling bench, do not edit by hand
* LOAD TIMES (clock rising edges, s)
* 1.205e-05 code 64 gain 1
* 1.705e-05 code 128 gain 1
* 2.205e-05 code 64 gain 1
* 2.705e-05 code 0 gain 2
* 3.205e-05 code 64 gain 2
* 3.705e-05 code 128 gain 2
* 4.205e-05 code 64 gain 2
* 4.705e-05 code 0 gain 2
* 5.205e-05 code 66 gain 1
* 5.505e-05 code 2 gain 1
* 6.005e-05 code 65 gain 1
* 6.305e-05 code 1 gain 1
* 6.805e-05 code 64 gain 1
* 7.105e-05 code 0 gain 1
* POWER-UP
vdd vdd 0 pwl(0 0 1e-07 0 5.1e-06 {vdd})
vdvdd dvdd 0 pwl(0 0 1e-07 0 5.1e-06 {dvdd})
vrefsrc vrefsrc 0 pwl(0 0 1e-07 0 5.1e-06 1.2)
rref vrefsrc vref 2
* REGISTER INPUTS
vclk clk_drive 0 pwl(0 0 9.998e-06 0 1e-05 {dvdd} 1.005e-05 {dvdd} 1.0052e-05 0 1.0498e-05 0 1.05e-05 {dvdd} 1.055e-05 {dvdd} 1.0552e-05 0 1.2048e-05 0 1.205e-05 {dvdd} 1.21e-05 {dvdd} 1.2102e-05 0 1.7048e-05 0 1.705e-05 {dvdd} 1.71e-05 {dvdd} 1.7102e-05 0 2.2048e-05 0 2.205e-05 {dvdd} 2.21e-05 {dvdd} 2.2102e-05 0 2.7048e-05 0 2.705e-05 {dvdd} 2.71e-05 {dvdd} 2.7102e-05 0 3.2048e-05 0 3.205e-05 {dvdd} 3.21e-05 {dvdd} 3.2102e-05 0 3.7048e-05 0 3.705e-05 {dvdd} 3.71e-05 {dvdd} 3.7102e-05 0 4.2048e-05 0 4.205e-05 {dvdd} 4.21e-05 {dvdd} 4.2102e-05 0 4.7048e-05 0 4.705e-05 {dvdd} 4.71e-05 {dvdd} 4.7102e-05 0 5.2048e-05 0 5.205e-05 {dvdd} 5.21e-05 {dvdd} 5.2102e-05 0 5.5048e-05 0 5.505e-05 {dvdd} 5.51e-05 {dvdd}
+ 5.5102e-05 0 6.0048e-05 0 6.005e-05 {dvdd} 6.01e-05 {dvdd} 6.0102e-05 0 6.3048e-05 0 6.305e-05 {dvdd} 6.31e-05 {dvdd} 6.3102e-05 0 6.8048e-05 0 6.805e-05 {dvdd} 6.81e-05 {dvdd} 6.8102e-05 0 7.1048e-05 0 7.105e-05 {dvdd} 7.11e-05 {dvdd} 7.1102e-05 0)
rclk clk_drive clk 100
vload load_drive 0 pwl(0 0 1.1998e-05 0 1.2e-05 {dvdd} 1.21e-05 {dvdd} 1.2102e-05 0 1.6998e-05 0 1.7e-05 {dvdd} 1.71e-05 {dvdd} 1.7102e-05 0 2.1998e-05 0 2.2e-05 {dvdd} 2.21e-05 {dvdd} 2.2102e-05 0 2.6998e-05 0 2.7e-05 {dvdd} 2.71e-05 {dvdd} 2.7102e-05 0 3.1998e-05 0 3.2e-05 {dvdd} 3.21e-05 {dvdd} 3.2102e-05 0 3.6998e-05 0 3.7e-05 {dvdd} 3.71e-05 {dvdd} 3.7102e-05 0 4.1998e-05 0 4.2e-05 {dvdd} 4.21e-05 {dvdd} 4.2102e-05 0 4.6998e-05 0 4.7e-05 {dvdd} 4.71e-05 {dvdd} 4.7102e-05 0 5.1998e-05 0 5.2e-05 {dvdd} 5.21e-05 {dvdd} 5.2102e-05 0 5.4998e-05 0 5.5e-05 {dvdd} 5.51e-05 {dvdd} 5.5102e-05 0 5.9998e-05 0 6e-05 {dvdd} 6.01e-05 {dvdd} 6.0102e-05 0 6.2998e-05 0 6.3e-05 {dvdd} 6.31e-05 {dvdd}
+ 6.3102e-05 0 6.7998e-05 0 6.8e-05 {dvdd} 6.81e-05 {dvdd} 6.8102e-05 0 7.0998e-05 0 7.1e-05 {dvdd} 7.11e-05 {dvdd} 7.1102e-05 0)
rload load_drive load 100
vrst_n rst_n_drive 0 pwl(0 0 8.998e-06 0 9e-06 {dvdd})
rrst_n rst_n_drive rst_n 100
vcode0 code0_drive 0 pwl(0 0 5.9998e-05 0 6e-05 {dvdd} 6.7998e-05 {dvdd} 6.8e-05 0)
rcode0 code0_drive code0 100
vcode1 code1_drive 0 pwl(0 0 5.1998e-05 0 5.2e-05 {dvdd} 5.9998e-05 {dvdd} 6e-05 0)
rcode1 code1_drive code1 100
vcode2 code2_drive 0 pwl(0 0)
rcode2 code2_drive code2 100
vcode3 code3_drive 0 pwl(0 0)
rcode3 code3_drive code3 100
vcode4 code4_drive 0 pwl(0 0)
rcode4 code4_drive code4 100
vcode5 code5_drive 0 pwl(0 0)
rcode5 code5_drive code5 100
vcode6 code6_drive 0 pwl(0 0 1.1998e-05 0 1.2e-05 {dvdd} 1.6998e-05 {dvdd} 1.7e-05 0 2.1998e-05 0 2.2e-05 {dvdd} 2.6998e-05 {dvdd} 2.7e-05 0 3.1998e-05 0 3.2e-05 {dvdd} 3.6998e-05 {dvdd} 3.7e-05 0 4.1998e-05 0 4.2e-05 {dvdd} 4.6998e-05 {dvdd} 4.7e-05 0 5.1998e-05 0 5.2e-05 {dvdd} 5.4998e-05 {dvdd} 5.5e-05 0 5.9998e-05 0 6e-05 {dvdd} 6.2998e-05 {dvdd} 6.3e-05 0 6.7998e-05 0 6.8e-05 {dvdd} 7.0998e-05 {dvdd} 7.1e-05 0)
rcode6 code6_drive code6 100
vcode7 code7_drive 0 pwl(0 0 1.6998e-05 0 1.7e-05 {dvdd} 2.1998e-05 {dvdd} 2.2e-05 0 3.6998e-05 0 3.7e-05 {dvdd} 4.1998e-05 {dvdd} 4.2e-05 0)
rcode7 code7_drive code7 100
vrange range_drive 0 pwl(0 0 2.6998e-05 0 2.7e-05 {dvdd} 5.1998e-05 {dvdd} 5.2e-05 0)
rrange range_drive range 100
vrate0 rate0_drive 0 pwl(0 0)
rrate0 rate0_drive rate0 100
vrate1 rate1_drive 0 pwl(0 0)
rrate1 rate1_drive rate1 100
vrate2 rate2_drive 0 pwl(0 0)
rrate2 rate2_drive rate2 100
vrate3 rate3_drive 0 pwl(0 0)
rrate3 rate3_drive rate3 100
