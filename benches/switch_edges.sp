* coqladder output switch: VOUT at the open and the close, the code held, 5 pF

.include ../spice/coqladder.spice
.include stimulus/gate_drive.spice

.options klu

* SUPPLIES
* from rest over 1 us, so the run starts with uic
vdd vdd 0 pwl(0 0 0.1u 0 1.1u {vdd})
vdvdd dvdd 0 pwl(0 0 0.1u 0 1.1u {dvdd})
vrefsrc vrefsrc 0 pwl(0 0 0.1u 0 1.1u 1.2)
rref vrefsrc vref 2

* SWITCH
* TRACK falls at 2.5 us and rises at 3 us, through a logic output's 100 ohm with 2 ns
* edges, into a level shifter as in coqladder_core; the park is off
vqtrack qtrack_s 0 pwl(0 0 1.1u 0 1.102u {dvdd} 2.5u {dvdd} 2.502u 0 3u 0 3.002u {dvdd})
rqtrack qtrack_s qtrack 100
vqpark qpark_s 0 pwl(0 0 1.1u 0 1.102u {dvdd})
rqpark qpark_s qpark_n 100
xmonitor dvdd vdrv 0 0 0 hold hold_track dvdd_monitor
xshiftt qtrack hold track_on track_off dvdd vdrv 0 level_shifter
xshiftp qpark_n hold park_off park_on dvdd vdrv 0 level_shifter
xdac vdd 0 vref p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 pr nr track_on track_off park_on vdrv vout vdrv bias_vn bias_vp buf coqladder_analog
cload vout 0 5p

.control
save v(vout) v(xdac.buf)
* gain-1 codes 0 and 128 and gain-2 code 255 (sweep code 511), one run each
let sweep = vector(3)
compose sweep values 0 128 511
let index = 0
while index < 3
  let point = sweep[index]
  alter @vcode[dc] = $&point
  tran 0.2n 3.2u 0 5n uic
  let lsb = 1.2/256
  if point > 255
    let lsb = 2.4/256
  end
  * a failed meas keeps its old value, so clear them first and a failure voids the run
  unlet before open_low open_high held close_low close_high after
  meas tran before find v(vout) at=2.49e-6
  meas tran open_low min v(vout) from=2.49e-6 to=2.6e-6
  meas tran open_high max v(vout) from=2.49e-6 to=2.6e-6
  meas tran held find v(vout) at=2.99e-6
  meas tran close_low min v(vout) from=2.995e-6 to=3.1e-6
  meas tran close_high max v(vout) from=2.995e-6 to=3.1e-6
  meas tran after find v(vout) at=3.19e-6
  let down = (open_low - before)/lsb
  let up = (open_high - before)/lsb
  let pedestal = (held - before)/lsb
  let close_down = (close_low - held)/lsb
  let close_up = (close_high - held)/lsb
  let moved = (after - before)/lsb
  echo "* sweep code $&point: at the open VOUT spans $&down to $&up LSB, holds $&pedestal LSB off; at the close $&close_down to $&close_up LSB from the held value, $&moved LSB off 190 ns later"
  echo "pedestal_lsb = $&pedestal"
  destroy all
  let index = index + 1
end
.endc
.end
