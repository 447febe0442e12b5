* typed out by benches/make_stimulus.py for the ramp bench, do not edit by hand
* LOAD TIMES (clock rising edges, s)
* 1.205e-05 code 126 gain 1 rate 0
* 1.455e-05 code 128 gain 1 rate 1
* 1.905e-05 code 126 gain 1 rate 2
* 2.515e-05 code 64 gain 2 rate 1
* POWER-UP
vdd vdd 0 pwl(0 0 1e-07 0 5.1e-06 {vdd})
vdvdd dvdd 0 pwl(0 0 1e-07 0 5.1e-06 {dvdd})
vrefsrc vrefsrc 0 pwl(0 0 1e-07 0 5.1e-06 1.2)
rref vrefsrc vref 2
* REGISTER INPUTS
vclk clk_drive 0 pwl(0 0 9.998e-06 0 1e-05 {dvdd} 1.005e-05 {dvdd} 1.0052e-05 0 1.0498e-05 0 1.05e-05 {dvdd} 1.055e-05 {dvdd} 1.0552e-05 0 1.2048e-05 0 1.205e-05 {dvdd} 1.21e-05 {dvdd} 1.2102e-05 0 1.2148e-05 0 1.215e-05 {dvdd} 1.22e-05 {dvdd} 1.2202e-05 0 1.2248e-05 0 1.225e-05 {dvdd} 1.23e-05 {dvdd} 1.2302e-05 0 1.2348e-05 0 1.235e-05 {dvdd} 1.24e-05 {dvdd} 1.2402e-05 0 1.2448e-05 0 1.245e-05 {dvdd} 1.25e-05 {dvdd} 1.2502e-05 0 1.2548e-05 0 1.255e-05 {dvdd} 1.26e-05 {dvdd} 1.2602e-05 0 1.2648e-05 0 1.265e-05 {dvdd} 1.27e-05 {dvdd} 1.2702e-05 0 1.2748e-05 0 1.275e-05 {dvdd} 1.28e-05 {dvdd} 1.2802e-05 0 1.2848e-05 0 1.285e-05 {dvdd} 1.29e-05 {dvdd} 1.2902e-05 0 1.2948e-05 0 1.295e-05 {dvdd} 1.3e-05 {dvdd}
+ 1.3002e-05 0 1.3048e-05 0 1.305e-05 {dvdd} 1.31e-05 {dvdd} 1.3102e-05 0 1.3148e-05 0 1.315e-05 {dvdd} 1.32e-05 {dvdd} 1.3202e-05 0 1.3248e-05 0 1.325e-05 {dvdd} 1.33e-05 {dvdd} 1.3302e-05 0 1.3348e-05 0 1.335e-05 {dvdd} 1.34e-05 {dvdd} 1.3402e-05 0 1.3448e-05 0 1.345e-05 {dvdd} 1.35e-05 {dvdd} 1.3502e-05 0 1.3548e-05 0 1.355e-05 {dvdd} 1.36e-05 {dvdd} 1.3602e-05 0 1.3648e-05 0 1.365e-05 {dvdd} 1.37e-05 {dvdd} 1.3702e-05 0 1.3748e-05 0 1.375e-05 {dvdd} 1.38e-05 {dvdd} 1.3802e-05 0 1.3848e-05 0 1.385e-05 {dvdd} 1.39e-05 {dvdd} 1.3902e-05 0 1.3948e-05 0 1.395e-05 {dvdd} 1.4e-05 {dvdd} 1.4002e-05 0 1.4048e-05 0 1.405e-05 {dvdd} 1.41e-05 {dvdd} 1.4102e-05 0 1.4148e-05 0 1.415e-05 {dvdd} 1.42e-05 {dvdd}
+ 1.4202e-05 0 1.4248e-05 0 1.425e-05 {dvdd} 1.43e-05 {dvdd} 1.4302e-05 0 1.4348e-05 0 1.435e-05 {dvdd} 1.44e-05 {dvdd} 1.4402e-05 0 1.4448e-05 0 1.445e-05 {dvdd} 1.45e-05 {dvdd} 1.4502e-05 0 1.4548e-05 0 1.455e-05 {dvdd} 1.46e-05 {dvdd} 1.4602e-05 0 1.4648e-05 0 1.465e-05 {dvdd} 1.47e-05 {dvdd} 1.4702e-05 0 1.4748e-05 0 1.475e-05 {dvdd} 1.48e-05 {dvdd} 1.4802e-05 0 1.4848e-05 0 1.485e-05 {dvdd} 1.49e-05 {dvdd} 1.4902e-05 0 1.4948e-05 0 1.495e-05 {dvdd} 1.5e-05 {dvdd} 1.5002e-05 0 1.5048e-05 0 1.505e-05 {dvdd} 1.51e-05 {dvdd} 1.5102e-05 0 1.5148e-05 0 1.515e-05 {dvdd} 1.52e-05 {dvdd} 1.5202e-05 0 1.5248e-05 0 1.525e-05 {dvdd} 1.53e-05 {dvdd} 1.5302e-05 0 1.5348e-05 0 1.535e-05 {dvdd} 1.54e-05 {dvdd}
+ 1.5402e-05 0 1.5448e-05 0 1.545e-05 {dvdd} 1.55e-05 {dvdd} 1.5502e-05 0 1.5548e-05 0 1.555e-05 {dvdd} 1.56e-05 {dvdd} 1.5602e-05 0 1.5648e-05 0 1.565e-05 {dvdd} 1.57e-05 {dvdd} 1.5702e-05 0 1.5748e-05 0 1.575e-05 {dvdd} 1.58e-05 {dvdd} 1.5802e-05 0 1.5848e-05 0 1.585e-05 {dvdd} 1.59e-05 {dvdd} 1.5902e-05 0 1.5948e-05 0 1.595e-05 {dvdd} 1.6e-05 {dvdd} 1.6002e-05 0 1.6048e-05 0 1.605e-05 {dvdd} 1.61e-05 {dvdd} 1.6102e-05 0 1.6148e-05 0 1.615e-05 {dvdd} 1.62e-05 {dvdd} 1.6202e-05 0 1.6248e-05 0 1.625e-05 {dvdd} 1.63e-05 {dvdd} 1.6302e-05 0 1.6348e-05 0 1.635e-05 {dvdd} 1.64e-05 {dvdd} 1.6402e-05 0 1.6448e-05 0 1.645e-05 {dvdd} 1.65e-05 {dvdd} 1.6502e-05 0 1.6548e-05 0 1.655e-05 {dvdd} 1.66e-05 {dvdd}
+ 1.6602e-05 0 1.6648e-05 0 1.665e-05 {dvdd} 1.67e-05 {dvdd} 1.6702e-05 0 1.6748e-05 0 1.675e-05 {dvdd} 1.68e-05 {dvdd} 1.6802e-05 0 1.6848e-05 0 1.685e-05 {dvdd} 1.69e-05 {dvdd} 1.6902e-05 0 1.6948e-05 0 1.695e-05 {dvdd} 1.7e-05 {dvdd} 1.7002e-05 0 1.7048e-05 0 1.705e-05 {dvdd} 1.71e-05 {dvdd} 1.7102e-05 0 1.7148e-05 0 1.715e-05 {dvdd} 1.72e-05 {dvdd} 1.7202e-05 0 1.7248e-05 0 1.725e-05 {dvdd} 1.73e-05 {dvdd} 1.7302e-05 0 1.7348e-05 0 1.735e-05 {dvdd} 1.74e-05 {dvdd} 1.7402e-05 0 1.7448e-05 0 1.745e-05 {dvdd} 1.75e-05 {dvdd} 1.7502e-05 0 1.7548e-05 0 1.755e-05 {dvdd} 1.76e-05 {dvdd} 1.7602e-05 0 1.7648e-05 0 1.765e-05 {dvdd} 1.77e-05 {dvdd} 1.7702e-05 0 1.7748e-05 0 1.775e-05 {dvdd} 1.78e-05 {dvdd}
+ 1.7802e-05 0 1.7848e-05 0 1.785e-05 {dvdd} 1.79e-05 {dvdd} 1.7902e-05 0 1.7948e-05 0 1.795e-05 {dvdd} 1.8e-05 {dvdd} 1.8002e-05 0 1.8048e-05 0 1.805e-05 {dvdd} 1.81e-05 {dvdd} 1.8102e-05 0 1.8148e-05 0 1.815e-05 {dvdd} 1.82e-05 {dvdd} 1.8202e-05 0 1.8248e-05 0 1.825e-05 {dvdd} 1.83e-05 {dvdd} 1.8302e-05 0 1.8348e-05 0 1.835e-05 {dvdd} 1.84e-05 {dvdd} 1.8402e-05 0 1.8448e-05 0 1.845e-05 {dvdd} 1.85e-05 {dvdd} 1.8502e-05 0 1.8548e-05 0 1.855e-05 {dvdd} 1.86e-05 {dvdd} 1.8602e-05 0 1.8648e-05 0 1.865e-05 {dvdd} 1.87e-05 {dvdd} 1.8702e-05 0 1.8748e-05 0 1.875e-05 {dvdd} 1.88e-05 {dvdd} 1.8802e-05 0 1.8848e-05 0 1.885e-05 {dvdd} 1.89e-05 {dvdd} 1.8902e-05 0 1.8948e-05 0 1.895e-05 {dvdd} 1.9e-05 {dvdd}
+ 1.9002e-05 0 1.9048e-05 0 1.905e-05 {dvdd} 1.91e-05 {dvdd} 1.9102e-05 0 1.9148e-05 0 1.915e-05 {dvdd} 1.92e-05 {dvdd} 1.9202e-05 0 1.9248e-05 0 1.925e-05 {dvdd} 1.93e-05 {dvdd} 1.9302e-05 0 1.9348e-05 0 1.935e-05 {dvdd} 1.94e-05 {dvdd} 1.9402e-05 0 1.9448e-05 0 1.945e-05 {dvdd} 1.95e-05 {dvdd} 1.9502e-05 0 1.9548e-05 0 1.955e-05 {dvdd} 1.96e-05 {dvdd} 1.9602e-05 0 1.9648e-05 0 1.965e-05 {dvdd} 1.97e-05 {dvdd} 1.9702e-05 0 1.9748e-05 0 1.975e-05 {dvdd} 1.98e-05 {dvdd} 1.9802e-05 0 1.9848e-05 0 1.985e-05 {dvdd} 1.99e-05 {dvdd} 1.9902e-05 0 1.9948e-05 0 1.995e-05 {dvdd} 2e-05 {dvdd} 2.0002e-05 0 2.0048e-05 0 2.005e-05 {dvdd} 2.01e-05 {dvdd} 2.0102e-05 0 2.0148e-05 0 2.015e-05 {dvdd} 2.02e-05 {dvdd}
+ 2.0202e-05 0 2.0248e-05 0 2.025e-05 {dvdd} 2.03e-05 {dvdd} 2.0302e-05 0 2.0348e-05 0 2.035e-05 {dvdd} 2.04e-05 {dvdd} 2.0402e-05 0 2.0448e-05 0 2.045e-05 {dvdd} 2.05e-05 {dvdd} 2.0502e-05 0 2.0548e-05 0 2.055e-05 {dvdd} 2.06e-05 {dvdd} 2.0602e-05 0 2.0648e-05 0 2.065e-05 {dvdd} 2.07e-05 {dvdd} 2.0702e-05 0 2.0748e-05 0 2.075e-05 {dvdd} 2.08e-05 {dvdd} 2.0802e-05 0 2.0848e-05 0 2.085e-05 {dvdd} 2.09e-05 {dvdd} 2.0902e-05 0 2.0948e-05 0 2.095e-05 {dvdd} 2.1e-05 {dvdd} 2.1002e-05 0 2.1048e-05 0 2.105e-05 {dvdd} 2.11e-05 {dvdd} 2.1102e-05 0 2.1148e-05 0 2.115e-05 {dvdd} 2.12e-05 {dvdd} 2.1202e-05 0 2.1248e-05 0 2.125e-05 {dvdd} 2.13e-05 {dvdd} 2.1302e-05 0 2.1348e-05 0 2.135e-05 {dvdd} 2.14e-05 {dvdd}
+ 2.1402e-05 0 2.1448e-05 0 2.145e-05 {dvdd} 2.15e-05 {dvdd} 2.1502e-05 0 2.1548e-05 0 2.155e-05 {dvdd} 2.16e-05 {dvdd} 2.1602e-05 0 2.1648e-05 0 2.165e-05 {dvdd} 2.17e-05 {dvdd} 2.1702e-05 0 2.1748e-05 0 2.175e-05 {dvdd} 2.18e-05 {dvdd} 2.1802e-05 0 2.1848e-05 0 2.185e-05 {dvdd} 2.19e-05 {dvdd} 2.1902e-05 0 2.1948e-05 0 2.195e-05 {dvdd} 2.2e-05 {dvdd} 2.2002e-05 0 2.2048e-05 0 2.205e-05 {dvdd} 2.21e-05 {dvdd} 2.2102e-05 0 2.2148e-05 0 2.215e-05 {dvdd} 2.22e-05 {dvdd} 2.2202e-05 0 2.2248e-05 0 2.225e-05 {dvdd} 2.23e-05 {dvdd} 2.2302e-05 0 2.2348e-05 0 2.235e-05 {dvdd} 2.24e-05 {dvdd} 2.2402e-05 0 2.2448e-05 0 2.245e-05 {dvdd} 2.25e-05 {dvdd} 2.2502e-05 0 2.2548e-05 0 2.255e-05 {dvdd} 2.26e-05 {dvdd}
+ 2.2602e-05 0 2.2648e-05 0 2.265e-05 {dvdd} 2.27e-05 {dvdd} 2.2702e-05 0 2.2748e-05 0 2.275e-05 {dvdd} 2.28e-05 {dvdd} 2.2802e-05 0 2.2848e-05 0 2.285e-05 {dvdd} 2.29e-05 {dvdd} 2.2902e-05 0 2.2948e-05 0 2.295e-05 {dvdd} 2.3e-05 {dvdd} 2.3002e-05 0 2.3048e-05 0 2.305e-05 {dvdd} 2.31e-05 {dvdd} 2.3102e-05 0 2.3148e-05 0 2.315e-05 {dvdd} 2.32e-05 {dvdd} 2.3202e-05 0 2.3248e-05 0 2.325e-05 {dvdd} 2.33e-05 {dvdd} 2.3302e-05 0 2.3348e-05 0 2.335e-05 {dvdd} 2.34e-05 {dvdd} 2.3402e-05 0 2.3448e-05 0 2.345e-05 {dvdd} 2.35e-05 {dvdd} 2.3502e-05 0 2.3548e-05 0 2.355e-05 {dvdd} 2.36e-05 {dvdd} 2.3602e-05 0 2.3648e-05 0 2.365e-05 {dvdd} 2.37e-05 {dvdd} 2.3702e-05 0 2.3748e-05 0 2.375e-05 {dvdd} 2.38e-05 {dvdd}
+ 2.3802e-05 0 2.3848e-05 0 2.385e-05 {dvdd} 2.39e-05 {dvdd} 2.3902e-05 0 2.3948e-05 0 2.395e-05 {dvdd} 2.4e-05 {dvdd} 2.4002e-05 0 2.4048e-05 0 2.405e-05 {dvdd} 2.41e-05 {dvdd} 2.4102e-05 0 2.4148e-05 0 2.415e-05 {dvdd} 2.42e-05 {dvdd} 2.4202e-05 0 2.4248e-05 0 2.425e-05 {dvdd} 2.43e-05 {dvdd} 2.4302e-05 0 2.4348e-05 0 2.435e-05 {dvdd} 2.44e-05 {dvdd} 2.4402e-05 0 2.4448e-05 0 2.445e-05 {dvdd} 2.45e-05 {dvdd} 2.4502e-05 0 2.4548e-05 0 2.455e-05 {dvdd} 2.46e-05 {dvdd} 2.4602e-05 0 2.4648e-05 0 2.465e-05 {dvdd} 2.47e-05 {dvdd} 2.4702e-05 0 2.4748e-05 0 2.475e-05 {dvdd} 2.48e-05 {dvdd} 2.4802e-05 0 2.4848e-05 0 2.485e-05 {dvdd} 2.49e-05 {dvdd} 2.4902e-05 0 2.4948e-05 0 2.495e-05 {dvdd} 2.5e-05 {dvdd}
+ 2.5002e-05 0 2.5048e-05 0 2.505e-05 {dvdd} 2.51e-05 {dvdd} 2.5102e-05 0 2.5148e-05 0 2.515e-05 {dvdd} 2.52e-05 {dvdd} 2.5202e-05 0 2.5248e-05 0 2.525e-05 {dvdd} 2.53e-05 {dvdd} 2.5302e-05 0 2.5348e-05 0 2.535e-05 {dvdd} 2.54e-05 {dvdd} 2.5402e-05 0 2.5448e-05 0 2.545e-05 {dvdd} 2.55e-05 {dvdd} 2.5502e-05 0 2.5548e-05 0 2.555e-05 {dvdd} 2.56e-05 {dvdd} 2.5602e-05 0 2.5648e-05 0 2.565e-05 {dvdd} 2.57e-05 {dvdd} 2.5702e-05 0 2.5748e-05 0 2.575e-05 {dvdd} 2.58e-05 {dvdd} 2.5802e-05 0 2.5848e-05 0 2.585e-05 {dvdd} 2.59e-05 {dvdd} 2.5902e-05 0 2.5948e-05 0 2.595e-05 {dvdd} 2.6e-05 {dvdd} 2.6002e-05 0 2.6048e-05 0 2.605e-05 {dvdd} 2.61e-05 {dvdd} 2.6102e-05 0 2.6148e-05 0 2.615e-05 {dvdd} 2.62e-05 {dvdd}
+ 2.6202e-05 0 2.6248e-05 0 2.625e-05 {dvdd} 2.63e-05 {dvdd} 2.6302e-05 0 2.6348e-05 0 2.635e-05 {dvdd} 2.64e-05 {dvdd} 2.6402e-05 0 2.6448e-05 0 2.645e-05 {dvdd} 2.65e-05 {dvdd} 2.6502e-05 0 2.6548e-05 0 2.655e-05 {dvdd} 2.66e-05 {dvdd} 2.6602e-05 0 2.6648e-05 0 2.665e-05 {dvdd} 2.67e-05 {dvdd} 2.6702e-05 0 2.6748e-05 0 2.675e-05 {dvdd} 2.68e-05 {dvdd} 2.6802e-05 0 2.6848e-05 0 2.685e-05 {dvdd} 2.69e-05 {dvdd} 2.6902e-05 0 2.6948e-05 0 2.695e-05 {dvdd} 2.7e-05 {dvdd} 2.7002e-05 0 2.7048e-05 0 2.705e-05 {dvdd} 2.71e-05 {dvdd} 2.7102e-05 0 2.7148e-05 0 2.715e-05 {dvdd} 2.72e-05 {dvdd} 2.7202e-05 0 2.7248e-05 0 2.725e-05 {dvdd} 2.73e-05 {dvdd} 2.7302e-05 0 2.7348e-05 0 2.735e-05 {dvdd} 2.74e-05 {dvdd}
+ 2.7402e-05 0 2.7448e-05 0 2.745e-05 {dvdd} 2.75e-05 {dvdd} 2.7502e-05 0 2.7548e-05 0 2.755e-05 {dvdd} 2.76e-05 {dvdd} 2.7602e-05 0 2.7648e-05 0 2.765e-05 {dvdd} 2.77e-05 {dvdd} 2.7702e-05 0 2.7748e-05 0 2.775e-05 {dvdd} 2.78e-05 {dvdd} 2.7802e-05 0 2.7848e-05 0 2.785e-05 {dvdd} 2.79e-05 {dvdd} 2.7902e-05 0 2.7948e-05 0 2.795e-05 {dvdd} 2.8e-05 {dvdd} 2.8002e-05 0 2.8048e-05 0 2.805e-05 {dvdd} 2.81e-05 {dvdd} 2.8102e-05 0 2.8148e-05 0 2.815e-05 {dvdd} 2.82e-05 {dvdd} 2.8202e-05 0 2.8248e-05 0 2.825e-05 {dvdd} 2.83e-05 {dvdd} 2.8302e-05 0 2.8348e-05 0 2.835e-05 {dvdd} 2.84e-05 {dvdd} 2.8402e-05 0 2.8448e-05 0 2.845e-05 {dvdd} 2.85e-05 {dvdd} 2.8502e-05 0 2.8548e-05 0 2.855e-05 {dvdd} 2.86e-05 {dvdd}
+ 2.8602e-05 0 2.8648e-05 0 2.865e-05 {dvdd} 2.87e-05 {dvdd} 2.8702e-05 0 2.8748e-05 0 2.875e-05 {dvdd} 2.88e-05 {dvdd} 2.8802e-05 0 2.8848e-05 0 2.885e-05 {dvdd} 2.89e-05 {dvdd} 2.8902e-05 0 2.8948e-05 0 2.895e-05 {dvdd} 2.9e-05 {dvdd} 2.9002e-05 0 2.9048e-05 0 2.905e-05 {dvdd} 2.91e-05 {dvdd} 2.9102e-05 0 2.9148e-05 0 2.915e-05 {dvdd} 2.92e-05 {dvdd} 2.9202e-05 0 2.9248e-05 0 2.925e-05 {dvdd} 2.93e-05 {dvdd} 2.9302e-05 0 2.9348e-05 0 2.935e-05 {dvdd} 2.94e-05 {dvdd} 2.9402e-05 0 2.9448e-05 0 2.945e-05 {dvdd} 2.95e-05 {dvdd} 2.9502e-05 0 2.9548e-05 0 2.955e-05 {dvdd} 2.96e-05 {dvdd} 2.9602e-05 0)
rclk clk_drive clk 100
vload load_drive 0 pwl(0 0 1.1998e-05 0 1.2e-05 {dvdd} 1.21e-05 {dvdd} 1.2102e-05 0 1.4498e-05 0 1.45e-05 {dvdd} 1.46e-05 {dvdd} 1.4602e-05 0 1.8998e-05 0 1.9e-05 {dvdd} 1.91e-05 {dvdd} 1.9102e-05 0 2.5098e-05 0 2.51e-05 {dvdd} 2.52e-05 {dvdd} 2.5202e-05 0)
rload load_drive load 100
vrst_n rst_n_drive 0 pwl(0 0 8.998e-06 0 9e-06 {dvdd})
rrst_n rst_n_drive rst_n 100
vcode0 code0_drive 0 pwl(0 0)
rcode0 code0_drive code0 100
vcode1 code1_drive 0 pwl(0 0 1.1998e-05 0 1.2e-05 {dvdd} 1.4498e-05 {dvdd} 1.45e-05 0 1.8998e-05 0 1.9e-05 {dvdd} 2.5098e-05 {dvdd} 2.51e-05 0)
rcode1 code1_drive code1 100
vcode2 code2_drive 0 pwl(0 0 1.1998e-05 0 1.2e-05 {dvdd} 1.4498e-05 {dvdd} 1.45e-05 0 1.8998e-05 0 1.9e-05 {dvdd} 2.5098e-05 {dvdd} 2.51e-05 0)
rcode2 code2_drive code2 100
vcode3 code3_drive 0 pwl(0 0 1.1998e-05 0 1.2e-05 {dvdd} 1.4498e-05 {dvdd} 1.45e-05 0 1.8998e-05 0 1.9e-05 {dvdd} 2.5098e-05 {dvdd} 2.51e-05 0)
rcode3 code3_drive code3 100
vcode4 code4_drive 0 pwl(0 0 1.1998e-05 0 1.2e-05 {dvdd} 1.4498e-05 {dvdd} 1.45e-05 0 1.8998e-05 0 1.9e-05 {dvdd} 2.5098e-05 {dvdd} 2.51e-05 0)
rcode4 code4_drive code4 100
vcode5 code5_drive 0 pwl(0 0 1.1998e-05 0 1.2e-05 {dvdd} 1.4498e-05 {dvdd} 1.45e-05 0 1.8998e-05 0 1.9e-05 {dvdd} 2.5098e-05 {dvdd} 2.51e-05 0)
rcode5 code5_drive code5 100
vcode6 code6_drive 0 pwl(0 0 1.1998e-05 0 1.2e-05 {dvdd} 1.4498e-05 {dvdd} 1.45e-05 0 1.8998e-05 0 1.9e-05 {dvdd})
rcode6 code6_drive code6 100
vcode7 code7_drive 0 pwl(0 0 1.4498e-05 0 1.45e-05 {dvdd} 1.8998e-05 {dvdd} 1.9e-05 0)
rcode7 code7_drive code7 100
vrange range_drive 0 pwl(0 0 2.5098e-05 0 2.51e-05 {dvdd})
rrange range_drive range 100
vrate0 rate0_drive 0 pwl(0 0 1.4498e-05 0 1.45e-05 {dvdd} 1.8998e-05 {dvdd} 1.9e-05 0 2.5098e-05 0 2.51e-05 {dvdd})
rrate0 rate0_drive rate0 100
vrate1 rate1_drive 0 pwl(0 0 1.8998e-05 0 1.9e-05 {dvdd} 2.5098e-05 {dvdd} 2.51e-05 0)
rrate1 rate1_drive rate1 100
vrate2 rate2_drive 0 pwl(0 0)
rrate2 rate2_drive rate2 100
vrate3 rate3_drive 0 pwl(0 0)
rrate3 rate3_drive rate3 100
