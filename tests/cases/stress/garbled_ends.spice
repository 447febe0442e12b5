* A .ends with no .subckt.
xm1 d g 0 0 sg13_hv_nmos w=1u l=0.6u
.ends cell
