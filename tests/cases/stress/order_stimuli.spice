* Gate and source waveforms of both orders, peaks by hand:
* g1 3.2 V at 3 us, g2 3.1 V at 1 us, g3 2.0 V at 2 us,
* sp 3.15 V at 2.5 us and sq 2.5 V at 1.5 us on PMOS sources with grounded gates.
.lib cornerMOShv.lib mos_tt
.param g1_peak=3.2 g2_peak=3.1
vg1 g1 0 pwl(0 0 3u {g1_peak} 4u 0)
vg2 g2 0 pwl(0 0 1u {g2_peak} 2u 0 4u 0)
vg3 g3 0 pwl(0 0 2u 2.0 4u 0)
vsp sp 0 pwl(0 0 2.5u 3.15 4u 0)
vsq sq 0 pwl(0 0 1.5u 2.5 4u 0)
