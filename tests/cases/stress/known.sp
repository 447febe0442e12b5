* gate stress with known answers

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt

* STAGE
* The inner gate is held 1.5 V above the stage's low rail.
.subckt stage in out low
vinner inner low 1.5
xn out in low low sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xk out inner low low sg13_hv_nmos w=1u l=0.45u ng=1 m=1
rload out low 10k
.ends

* CIRCUIT
* xp: the gate falls to 0.4 V at 2 us under a 3.3 V source, so vgs is -2.9 V there.
* xstage.xn: the input peaks at 2.5 V at 3 us over a low rail of 0.2 V, so 2.3 V.
* xstage.xk: 1.5 V throughout.
* xlv: the gate reaches 1.2 V at 1 us and stays.
vdd vdd 0 3.3
vdvdd dvdd 0 1.2
vgate pgate 0 pwl(0 3.3 2u 0.4 4u 3.3)
vin in 0 pwl(0 0 3u 2.5 4u 0)
vlow low 0 0.2
vlv lvgate 0 pwl(0 0 1u 1.2 4u 1.2)
xp pout pgate vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1
rp pout 0 10k
xstage in sout low stage
xlv lvout lvgate 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
rlv dvdd lvout 10k

.control
listing e
save nointernals
tran 0.1u 4u
write known.raw
write known_partial.raw v(vdd) v(pgate) v(in)
set filetype=ascii
write known_ascii.raw
op
write known_op.raw
.endc
.end
