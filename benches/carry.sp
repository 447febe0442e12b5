* coqladder carry glitches of the analog core, codes applied straight to the shifters

.include ../spice/coqladder.spice

* SUPPLIES AND CODES
* Code 127 from power-up, then 128 at 8 us, 127 at 10 us, 64 at 12 us, 63 at 14 us
* and 64 at 16 us, every bit switching within the same 1 ns, in gain 1.
vdd vdd 0 pwl(0 0 0.1u 0 5.1u {vdd})
vdvdd dvdd 0 pwl(0 0 0.1u 0 5.1u {dvdd})
vrefsrc vrefsrc 0 pwl(0 0 0.1u 0 5.1u 1.2)
rref vrefsrc vref 2
vq0 q0 0 pwl(0 0 0.1u 0 5.1u {dvdd} 8u {dvdd} 8.001u 0 10u 0 10.001u {dvdd} 12u {dvdd} 12.001u 0 14u 0 14.001u {dvdd} 16u {dvdd} 16.001u 0)
vq1 q1 0 pwl(0 0 0.1u 0 5.1u {dvdd} 8u {dvdd} 8.001u 0 10u 0 10.001u {dvdd} 12u {dvdd} 12.001u 0 14u 0 14.001u {dvdd} 16u {dvdd} 16.001u 0)
vq2 q2 0 pwl(0 0 0.1u 0 5.1u {dvdd} 8u {dvdd} 8.001u 0 10u 0 10.001u {dvdd} 12u {dvdd} 12.001u 0 14u 0 14.001u {dvdd} 16u {dvdd} 16.001u 0)
vq3 q3 0 pwl(0 0 0.1u 0 5.1u {dvdd} 8u {dvdd} 8.001u 0 10u 0 10.001u {dvdd} 12u {dvdd} 12.001u 0 14u 0 14.001u {dvdd} 16u {dvdd} 16.001u 0)
vq4 q4 0 pwl(0 0 0.1u 0 5.1u {dvdd} 8u {dvdd} 8.001u 0 10u 0 10.001u {dvdd} 12u {dvdd} 12.001u 0 14u 0 14.001u {dvdd} 16u {dvdd} 16.001u 0)
vq5 q5 0 pwl(0 0 0.1u 0 5.1u {dvdd} 8u {dvdd} 8.001u 0 10u 0 10.001u {dvdd} 12u {dvdd} 12.001u 0 14u 0 14.001u {dvdd} 16u {dvdd} 16.001u 0)
vq6 q6 0 pwl(0 0 0.1u 0 5.1u {dvdd} 8u {dvdd} 8.001u 0 10u 0 10.001u {dvdd} 12u {dvdd} 12.001u {dvdd} 14u {dvdd} 14.001u 0 16u 0 16.001u {dvdd})
vq7 q7 0 pwl(0 0 0.1u 0 5.1u 0 8u 0 8.001u {dvdd} 10u {dvdd} 10.001u 0 12u 0 12.001u 0 14u 0 14.001u 0 16u 0 16.001u 0)
vqr qr 0 0

xcore vdd dvdd 0 vref q0 q1 q2 q3 q4 q5 q6 q7 qr vout coqladder_core
cload vout 0 20p

.control
save v(vout)
tran 0.5n 18u 0 2n uic
let lsb = 1.2/256

* GLITCH AGAINST EACH STEP
* up: the deepest dip under the old value or the fall back from the peak;
* down: the highest bump over the old value or the rise back from the trough
* a failed meas keeps its old value, so clear them first and a failure voids the run
let steps = vector(4)
compose steps values 8 10 14 16
let index = 0
while index < 4
  let at = steps[index]
  let begin = at*1e-6
  let finish = begin + 1.9e-6
  unlet before low high final
  meas tran before find v(vout) at=$&begin
  meas tran low min v(vout) from=$&begin to=$&finish
  meas tran high max v(vout) from=$&begin to=$&finish
  meas tran final find v(vout) at=$&finish
  if index = 0 or index = 3
    let against = (before - low)/lsb
    let back = (high - final)/lsb
  else
    let against = (high - before)/lsb
    let back = (final - low)/lsb
  end
  if back > against
    let against = back
  end
  if against < 0
    let against = 0
  end
  echo "* step at $&at us: $&against LSB against its direction"
  if index < 2
    echo "carry7_lsb = $&against"
  else
    echo "carry6_lsb = $&against"
  end
  let index = index + 1
end
.endc
.end
