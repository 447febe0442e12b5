* Stand-ins for the kit's subcircuits, read by ngspice alone when make_raw.py
* writes the raw files. Every pin leaks to the source through 1 Gohm so that no
* node floats, and every net that the tests read is driven by an ideal source.

.subckt sg13_hv_nmos d g s b w=1u l=1u ng=1 m=1
rdrain d s 1g
rgate g s 1g
rbulk b s 1g
.ends sg13_hv_nmos

.subckt sg13_hv_pmos d g s b w=1u l=1u ng=1 m=1
rdrain d s 1g
rgate g s 1g
rbulk b s 1g
.ends sg13_hv_pmos

.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1 m=1
rdrain d s 1g
rgate g s 1g
rbulk b s 1g
.ends sg13_lv_nmos

.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1 m=1
rdrain d s 1g
rgate g s 1g
rbulk b s 1g
.ends sg13_lv_pmos

.subckt rppd 1 2 bn w=0.5u l=0.5u b=0 m=1
rbody 1 2 1meg
rsubstrate 1 bn 1g
.ends rppd

.subckt cap_cmim plus minus w=1u l=1u m=1
cplate plus minus 10f
.ends cap_cmim
