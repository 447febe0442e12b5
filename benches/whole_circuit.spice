* coqladder with its register, as the whole-circuit benches load it

.include ../spice/dac_ctrl_cosim.spice
.include ../spice/coqladder.spice

xdac vdd dvdd 0 vref code0 code1 code2 code3 code4 code5 code6 code7 range rate0 rate1 rate2 rate3 load clk rst_n busy ready vout coqladder
cload vout 0 20p
