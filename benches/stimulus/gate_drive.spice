* typed out by benches/make_stimulus.py, do not edit by hand
* switch gates of coqladder_analog from the code node, through 1 kOhm
vcode code 0 dc 0
bp0 p0s 0 v = v(vdrv)*((floor((floor(v(code)))/1) - 2*floor((floor(v(code)))/2)) + (v(code) - floor(v(code)))*((floor((floor(v(code))+1)/1) - 2*floor((floor(v(code))+1)/2)) - (floor((floor(v(code)))/1) - 2*floor((floor(v(code)))/2))))
bn0 n0s 0 v = v(vdrv) - v(p0s)
bp1 p1s 0 v = v(vdrv)*((floor((floor(v(code)))/2) - 2*floor((floor(v(code)))/4)) + (v(code) - floor(v(code)))*((floor((floor(v(code))+1)/2) - 2*floor((floor(v(code))+1)/4)) - (floor((floor(v(code)))/2) - 2*floor((floor(v(code)))/4))))
bn1 n1s 0 v = v(vdrv) - v(p1s)
bp2 p2s 0 v = v(vdrv)*((floor((floor(v(code)))/4) - 2*floor((floor(v(code)))/8)) + (v(code) - floor(v(code)))*((floor((floor(v(code))+1)/4) - 2*floor((floor(v(code))+1)/8)) - (floor((floor(v(code)))/4) - 2*floor((floor(v(code)))/8))))
bn2 n2s 0 v = v(vdrv) - v(p2s)
bp3 p3s 0 v = v(vdrv)*((floor((floor(v(code)))/8) - 2*floor((floor(v(code)))/16)) + (v(code) - floor(v(code)))*((floor((floor(v(code))+1)/8) - 2*floor((floor(v(code))+1)/16)) - (floor((floor(v(code)))/8) - 2*floor((floor(v(code)))/16))))
bn3 n3s 0 v = v(vdrv) - v(p3s)
bp4 p4s 0 v = v(vdrv)*((floor((floor(v(code)))/16) - 2*floor((floor(v(code)))/32)) + (v(code) - floor(v(code)))*((floor((floor(v(code))+1)/16) - 2*floor((floor(v(code))+1)/32)) - (floor((floor(v(code)))/16) - 2*floor((floor(v(code)))/32))))
bn4 n4s 0 v = v(vdrv) - v(p4s)
bp5 p5s 0 v = v(vdrv)*((floor((floor(v(code)))/32) - 2*floor((floor(v(code)))/64)) + (v(code) - floor(v(code)))*((floor((floor(v(code))+1)/32) - 2*floor((floor(v(code))+1)/64)) - (floor((floor(v(code)))/32) - 2*floor((floor(v(code)))/64))))
bn5 n5s 0 v = v(vdrv) - v(p5s)
bp6 p6s 0 v = v(vdrv)*((floor((floor(v(code)))/64) - 2*floor((floor(v(code)))/128)) + (v(code) - floor(v(code)))*((floor((floor(v(code))+1)/64) - 2*floor((floor(v(code))+1)/128)) - (floor((floor(v(code)))/64) - 2*floor((floor(v(code)))/128))))
bn6 n6s 0 v = v(vdrv) - v(p6s)
bp7 p7s 0 v = v(vdrv)*((floor((floor(v(code)))/128) - 2*floor((floor(v(code)))/256)) + (v(code) - floor(v(code)))*((floor((floor(v(code))+1)/128) - 2*floor((floor(v(code))+1)/256)) - (floor((floor(v(code)))/128) - 2*floor((floor(v(code)))/256))))
bn7 n7s 0 v = v(vdrv) - v(p7s)
bpr prs 0 v = v(vdrv)*((floor((floor(v(code)))/256) - 2*floor((floor(v(code)))/512)) + (v(code) - floor(v(code)))*((floor((floor(v(code))+1)/256) - 2*floor((floor(v(code))+1)/512)) - (floor((floor(v(code)))/256) - 2*floor((floor(v(code)))/512))))
bnr nrs 0 v = v(vdrv) - v(prs)
rp0 p0s p0 1k
rn0 n0s n0 1k
rp1 p1s p1 1k
rn1 n1s n1 1k
rp2 p2s p2 1k
rn2 n2s n2 1k
rp3 p3s p3 1k
rn3 n3s n3 1k
rp4 p4s p4 1k
rn4 n4s n4 1k
rp5 p5s p5 1k
rn5 n5s n5 1k
rp6 p6s p6 1k
rn6 n6s n6 1k
rp7 p7s p7 1k
rn7 n7s n7 1k
rpr prs pr 1k
rnr nrs nr 1k
* output switch: v(track) 1 closes it, 0 holds; the park stays off
vtrack track 0 dc 1
bton tons 0 v = v(vdrv)*v(track)
btoff toffs 0 v = v(vdrv)*(1 - v(track))
rton tons ton 1k
rtoff toffs toff 1k
rpark 0 park 1k
