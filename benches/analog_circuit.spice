* coqladder_analog with its reference and load, as the DC and AC benches load it; the deck supplies vdd

.include ../spice/coqladder.spice
.include stimulus/gate_drive.spice

vrefsrc vrefsrc 0 1.2
rref vrefsrc vref 2

xdac vdd 0 vref p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 pr nr ton toff park vdrv vout vdrv bias_vn bias_vp buf coqladder_analog
cload vout 0 20p
