* stdcell: raw file written by tests/cases/stress/make_raw.py
.include stdcell_stub.spice
.include stdcell.spice

.control
tran 0.1u 4u
write stdcell.raw v(a) v(dvdd) v(xbuf.net1)
.endc
.end
