* coqladder start-up in both supply orders, with a power cycle between them

.include ../spice/dac_ctrl_cosim.spice
.include ../spice/coqladder.spice

* SUPPLY ORDERS
* VDD first: VDD ramps over 1..11 us and DVDD over 15..25 us.
* Both supplies then fall over 80..90 us and stay off until 110 us.
* DVDD first: DVDD ramps over 110..120 us and VDD over 124..134 us.
* The later supply reaches 90% at 24 us and at 133 us.
vdd vdd 0 pwl(0 0 1u 0 11u {vdd} 80u {vdd} 90u 0 124u 0 134u {vdd})
vdvdd dvdd 0 pwl(0 0 15u 0 25u {dvdd} 80u {dvdd} 90u 0 110u 0 120u {dvdd})
vrefsrc vrefsrc 0 1.2
rref vrefsrc vref 2

* REGISTER
* Reset is held from the start and again from 78 us, and released once DVDD is valid:
* at 26 us with a load at 28 us, and at 120.5 us with a load at 122 us, before VDD rises.
* Two clock edges after each release pass the reset synchroniser.
vrst rst_s 0 pwl(0 0 25.998u 0 26u {dvdd} 77.998u {dvdd} 78u 0 120.498u 0 120.5u {dvdd})
rrst rst_s rst_n 100
vclk clk_s 0 pwl(0 0 26.498u 0 26.5u {dvdd} 26.55u {dvdd} 26.552u 0 26.998u 0 27u {dvdd} 27.05u {dvdd} 27.052u 0
+ 28.048u 0 28.05u {dvdd} 28.1u {dvdd} 28.102u 0
+ 120.998u 0 121u {dvdd} 121.05u {dvdd} 121.052u 0 121.498u 0 121.5u {dvdd} 121.55u {dvdd} 121.552u 0
+ 122.048u 0 122.05u {dvdd} 122.1u {dvdd} 122.102u 0)
rclk clk_s clk 100
vload load_s 0 pwl(0 0 27.998u 0 28u {dvdd} 28.1u {dvdd} 28.102u 0 121.998u 0 122u {dvdd} 122.1u {dvdd} 122.102u 0)
rload load_s load 100
* code 240 in gain 2 for both loads
vhigh high_s 0 {dvdd}
rhigh high_s high 100

xdac vdd dvdd 0 vref 0 0 0 0 high high high high high load clk rst_n vout coqladder
cload vout 0 20p

.control
* the gate-stress post reads every MOS from this listing and its nodes from startup.raw
listing e
save nointernals
tran 2n 180u 0 10n uic
write startup.raw
let ideal = 240*1.2*2/256
let tolerance = 0.5*1.2*2/256

* START TIMES
* from the later supply at 90% to the output staying within 0.5 LSB of its final value
let later = vector(2)
let finish = vector(2)
compose later values 24e-6 133e-6
compose finish values 78e-6 179e-6
let index = 0
while index < 2
  let begin = later[index]
  let end = finish[index]
  meas tran final find v(vout) at=$&end
  let window = (time ge begin)*(time le end)
  let outside = abs(v(vout) - final) gt tolerance
  let start = 1e6*(vecmax(outside*window*time) - begin)
  if start < 0
    let start = 0
  end
  let offset = (final - ideal)/(2*tolerance)
  echo "* order $&index (0 VDD first, 1 DVDD first): final $&final V, $&offset LSB from ideal"
  if abs(offset) <= 1
    echo "start_us = $&start"
  end
  let index = index + 1
end

* REFERENCE CURRENT
* largest current drawn from the reference in each phase and over the whole run
let edges = vector(5)
compose edges values 0 24e-6 78e-6 133e-6 179e-6
let worst = 0
let index = 0
while index < 4
  let begin = edges[index]
  let end = edges[index + 1]
  meas tran dip min i(vrefsrc) from=$&begin to=$&end
  meas tran peak max i(vrefsrc) from=$&begin to=$&end
  let current = 1e3*abs(dip)
  if abs(peak) > abs(dip)
    let current = 1e3*abs(peak)
  end
  echo "* phase $&index from $&begin s: largest reference current $&current mA"
  if current > worst
    let worst = current
  end
  let index = index + 1
end
echo "vref_peak_ma = $&worst"
.endc
.end
