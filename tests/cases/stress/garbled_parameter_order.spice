* A net after the parameters.
xm1 d g w=1u 0 0 sg13_hv_nmos l=0.6u
