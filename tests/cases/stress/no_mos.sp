* no MOS device: a kit poly resistor, which ngspice also lists as an N device

.lib cornerRES.lib res_typ
vin in 0 pwl(0 0 1u 1.0)
xr in out 0 rppd w=0.5e-6 l=2e-6 m=1 b=0
cout out 0 1p

.control
listing e
save nointernals
tran 0.1u 2u
write no_mos.raw
.endc
.end
