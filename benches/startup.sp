* coqladder start-up in both supply orders, code 240 in gain 2 loaded as soon as DVDD is valid

.include ../spice/dac_ctrl_cosim.spice
.include ../spice/coqladder.spice

* ORDER A: VDD FIRST
* VDD ramps over 1..11 us, DVDD over 15..25 us, the load follows at 28 us
vdda vdda 0 pwl(0 0 1u 0 11u {vdd})
vdvdda dvdda 0 pwl(0 0 15u 0 25u {dvdd})
vrefa vrefa_s 0 1.2
rrefa vrefa_s vrefa 2
vrsta rsta_s 0 pwl(0 0 26.998u 0 27u {dvdd})
rrsta rsta_s rsta 100
vloada loada_s 0 pwl(0 0 27.998u 0 28u {dvdd} 28.1u {dvdd} 28.102u 0)
rloada loada_s loada 100
vclka clka_s 0 pwl(0 0 28.048u 0 28.05u {dvdd} 28.1u {dvdd} 28.102u 0)
rclka clka_s clka 100
vhigha higha_s 0 pwl(0 0 27.998u 0 28u {dvdd})
rhigha higha_s higha 100
xdaca vdda dvdda 0 vrefa 0 0 0 0 higha higha higha higha higha loada clka rsta vouta coqladder
cloada vouta 0 20p

* ORDER B: DVDD FIRST
* DVDD ramps over 1..11 us, the load follows at 13 us, VDD ramps over 15..25 us
vddb vddb 0 pwl(0 0 15u 0 25u {vdd})
vdvddb dvddb 0 pwl(0 0 1u 0 11u {dvdd})
vrefb vrefb_s 0 1.2
rrefb vrefb_s vrefb 2
vrstb rstb_s 0 pwl(0 0 11.998u 0 12u {dvdd})
rrstb rstb_s rstb 100
vloadb loadb_s 0 pwl(0 0 12.998u 0 13u {dvdd} 13.1u {dvdd} 13.102u 0)
rloadb loadb_s loadb 100
vclkb clkb_s 0 pwl(0 0 13.048u 0 13.05u {dvdd} 13.1u {dvdd} 13.102u 0)
rclkb clkb_s clkb 100
vhighb highb_s 0 pwl(0 0 12.998u 0 13u {dvdd})
rhighb highb_s highb 100
xdacb vddb dvddb 0 vrefb 0 0 0 0 highb highb highb highb highb loadb clkb rstb voutb coqladder
cloadb voutb 0 20p

.control
save v(vouta) v(voutb) i(vrefa) i(vrefb)
tran 2n 75u 0 10n
* both orders have their later supply at 90% at 24 us
let later = 24e-6
let ideal = 240*1.2*2/256
let tolerance = 0.5*1.2*2/256
meas tran finala find v(vouta) at=74u
meas tran finalb find v(voutb) at=74u
meas tran peaka max i(vrefa) from=0 to=75u
meas tran peakb max i(vrefb) from=0 to=75u
meas tran lowa min i(vrefa) from=0 to=75u
meas tran lowb min i(vrefb) from=0 to=75u
let window = time ge later

let outside = abs(v(vouta) - finala) gt tolerance
let start = 1e6*(vecmax(outside*window*time) - later)
let offset = (finala - ideal)/(2*tolerance)
let peak = 1e3*abs(peaka)
if abs(lowa) > abs(peaka)
  let peak = 1e3*abs(lowa)
end
echo "* VDD first: final $&finala V, $&offset LSB from ideal, peak VREF current $&peak mA"
if abs(offset) <= 1
  echo "start_us = $&start"
end
echo "vref_peak_ma = $&peak"

let outside = abs(v(voutb) - finalb) gt tolerance
let start = 1e6*(vecmax(outside*window*time) - later)
let offset = (finalb - ideal)/(2*tolerance)
let peak = 1e3*abs(peakb)
if abs(lowb) > abs(peakb)
  let peak = 1e3*abs(lowb)
end
echo "* DVDD first: final $&finalb V, $&offset LSB from ideal, peak VREF current $&peak mA"
if abs(offset) <= 1
  echo "start_us = $&start"
end
echo "vref_peak_ma = $&peak"
.endc
.end
