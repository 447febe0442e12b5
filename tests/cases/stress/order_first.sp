* gate stress with the largest NMOS and PMOS candidates listed first

.include order_stimuli.spice
xm1 0 g1 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xm2 0 g2 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xm3 0 g3 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xp1 sp 0 sp sp sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xp2 sq 0 sq sq sg13_hv_pmos w=1u l=0.45u ng=1 m=1

.control
listing e
save nointernals
tran 0.1u 4u
write order_first.raw
write order_two_plots.raw

* a second run lowers g1 to 3.0 V and raises g2 to 3.3 V
alterparam g1_peak=3.0
alterparam g2_peak=3.3
reset
tran 0.1u 4u
set appendwrite
write order_two_plots.raw
.endc
.end
