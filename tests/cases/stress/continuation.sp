* continuation: raw file written by tests/cases/stress/make_raw.py
.include kit_stubs.spice
.include continuation.spice

.control
tran 0.1u 4u
write continuation.raw v(a) v(b) v(xd1.high) v(xd2.high)
.endc
.end
