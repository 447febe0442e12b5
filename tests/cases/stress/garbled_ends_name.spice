* A .ends that names another subcircuit.
.subckt cell g s
xm1 d g s 0 sg13_hv_nmos w=1u l=0.6u
.ends other
xc g 0 cell
