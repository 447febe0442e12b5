* An include of a file that does not exist.
.include no_such_file.spice
xm1 d g 0 0 sg13_hv_nmos w=1u l=0.6u
