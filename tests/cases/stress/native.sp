* a native MOS element, which is none of the kit's devices

.model level_one nmos level=1 vto=0.5 kp=100u
vg g 0 pwl(0 0 1u 1.0)
vd d 0 1.0
m1 d g 0 0 level_one w=1u l=1u

.control
listing e
save nointernals
tran 0.1u 2u
write native.raw
.endc
.end
