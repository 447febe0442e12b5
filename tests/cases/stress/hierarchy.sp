* hierarchy: raw files written by tests/cases/stress/make_raw.py
.include kit_stubs.spice
.include hierarchy.spice

.control
tran 0.1u 4u
write hierarchy.raw
write hierarchy_missing.raw v(vdd) v(in1) v(in2) v(out1) v(out2) v(xtwo.tap) v(xone.xfirst.bias) v(xone.xsecond.bias) v(xtwo.xfirst.bias) v(xtwo.xsecond.bias)
set filetype=ascii
write hierarchy_ascii.raw v(vdd) v(in1) v(in2) v(out1) v(out2) v(xone.tap) v(xtwo.tap) v(xone.xfirst.bias) v(xone.xsecond.bias) v(xtwo.xfirst.bias) v(xtwo.xsecond.bias)
op
write operating_point.raw
.endc
.end
