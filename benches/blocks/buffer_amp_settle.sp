buffer_amp settling after 64-code steps into 20 pF

* SUPPLY, REFERENCE AND LADDER SOURCE
.param lsb=4.6875m
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5
xbias vdd 0 ibias vdd vn vp bias_ref
xbuf inp fb out ibias vdd 0 buffer_amp
xladder vin inp 0 rppd w=2e-6 l=200e-6 m=1 b=0
cl out 0 20p

* FEEDBACK DIVIDER, RANGE AND BYPASS SWITCHES
xupper out fb 0 rppd w=2e-6 l=400e-6 m=1 b=0
xlower fb nl 0 rppd w=2e-6 l=400e-6 m=1 b=0
xrange nl g2 0 0 sg13_hv_nmos w=100u l=0.6u ng=10 m=1
xbypass out g1 fb 0 sg13_hv_nmos w=2u l=0.6u ng=1 m=1
vg1 g1 0 3.3
vg2 g2 0 0

* CODES 0, 64, 96, 160, 96
* Edges of 20 ns stand for the code path and the ladder time constant.
vin vin 0 pwl(0 0 4u 0 4.02u {64*lsb} 8u {64*lsb} 8.02u {96*lsb} 12u {96*lsb}
+ 12.02u {160*lsb} 16u {160*lsb} 16.02u {96*lsb} 20u {96*lsb})

.option method=gear reltol=1e-4
.save v(out) v(xbuf.x)
.control
let vdrive = @vsup[dc]
if vdrive > 3.3
  let vdrive = 3.3
end
let lsb = 1.2/256

foreach gain 1 2
  if $gain = 1
    alter vg1 dc = $&vdrive
    alter vg2 dc = 0
  else
    alter vg1 dc = 0
    alter vg2 dc = $&vdrive
  end
  tran 2n 20u
  let tolerance = 0.5*lsb*$gain

  * settling, each step measured against the level held at its end
  * a failed meas keeps its old value, so clear every one first and a failure voids the run
  unlet final_up t_up final_rise t_rise final_fall t_fall tr_low tr_high tf_high tf_low gate_code0
  meas tran final_up find v(out) at=7.99u
  let error_up = abs(v(out) - final_up)
  meas tran t_up when error_up=tolerance fall=last from=4u to=7.99u
  meas tran final_rise find v(out) at=15.99u
  let error_rise = abs(v(out) - final_rise)
  meas tran t_rise when error_rise=tolerance fall=last from=12u to=15.99u
  meas tran final_fall find v(out) at=19.99u
  let error_fall = abs(v(out) - final_fall)
  meas tran t_fall when error_fall=tolerance fall=last from=16u to=19.99u
  let settle_up = (t_up - 4u)*1e6
  let settle_rise = (t_rise - 12u)*1e6
  let settle_fall = (t_fall - 16u)*1e6

  * 20 to 80 % edge rate of the mid-code step
  let level_low = final_rise - 0.8*(final_rise - final_fall)
  let level_high = final_rise - 0.2*(final_rise - final_fall)
  meas tran tr_low when v(out)=level_low rise=1 from=12u
  meas tran tr_high when v(out)=level_high rise=1 from=12u
  meas tran tf_high when v(out)=level_high fall=1 from=16u
  meas tran tf_low when v(out)=level_low fall=1 from=16u
  let slew_rise = (level_high - level_low)/(tr_high - tr_low)/1e6
  let slew_fall = (level_high - level_low)/(tf_low - tf_high)/1e6
  meas tran gate_code0 max v(xbuf.x) from=3u to=4u

  echo "settle_us_g{$gain}_from0 = $&settle_up"
  echo "settle_us_g{$gain}_rise = $&settle_rise"
  echo "settle_us_g{$gain}_fall = $&settle_fall"
  echo "slew_v_us_g{$gain}_rise = $&slew_rise"
  echo "slew_v_us_g{$gain}_fall = $&slew_fall"
  echo "gate_code0_v_g{$gain} = $&gate_code0"
  echo "out_code64_v_g{$gain} = $&final_up"
  destroy all
end
.endc
.end
