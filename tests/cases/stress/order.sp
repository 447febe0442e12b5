* order: raw files written by tests/cases/stress/make_raw.py
.include kit_stubs.spice
.include order_stimuli.spice
.include order_worst_first.spice

.control
tran 0.1u 4u
write order.raw v(g1) v(g2) v(g3) v(sp) v(sq)
write order_two_plots.raw v(g1) v(g2) v(g3) v(sp) v(sq)

* second plot with g1 peaking at 3.0 V and g2 at 3.3 V
alterparam g1_peak=3.0
alterparam g2_peak=3.3
reset
tran 0.1u 4u
set appendwrite
write order_two_plots.raw v(g1) v(g2) v(g3) v(sp) v(sq)
.endc
.end
