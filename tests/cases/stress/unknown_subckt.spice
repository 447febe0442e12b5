* An instance of a subcircuit that is defined nowhere.
xm1 d g 0 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1
xmystery g d 0 nosuch_cell
