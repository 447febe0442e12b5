* The largest candidate of each model is listed first.
xm1 d1 g1 0 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1
xm2 d2 g2 0 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1
xm3 d3 g3 0 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1
xp1 d4 0 sp sp sg13_hv_pmos w=1u l=0.5u ng=1 m=1
xp2 d5 0 sq sq sg13_hv_pmos w=1u l=0.5u ng=1 m=1
