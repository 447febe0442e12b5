* Two levels: cell is placed twice inside block, and block twice at the top.
* Each level renames the gate and source ports.
.global vdd

.subckt cell GATE SRC params: bias=0
xn DRAIN GATE SRC 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1
xp DRAIN BIAS vdd DRAIN sg13_hv_pmos w=1u l=0.5u ng=1 m=1
xload DRAIN SRC 0 rppd w=0.5e-6 l=2e-6 b=0 m=1
vbias BIAS 0 {bias}
vdrain DRAIN 0 3.7
.ends cell

.subckt block IN OUT params: bias=0
xfirst IN TAP cell bias={bias}
xsecond TAP OUT cell bias={bias+0.25}
xcap TAP 0 cap_cmim w=5u l=5u m=1
vtap TAP 0 pwl(0 0 1u 0.5 2u 0.2 4u 0.2)
.ends block

* STIMULI
vsupply vdd 0 pwl(0 0 2u 3.3 4u 2.7)
vin1 in1 0 pwl(0 0 3u 2.9 4u 2.5)
vin2 in2 0 pwl(0 0 1u 1.0 4u 1.0)
vout1 out1 0 0.3
vout2 out2 0 pwl(0 0 1.5u 1.8 4u 1.8)

xone in1 out1 block bias=0.2
xtwo in2 out2 block bias=0.4
