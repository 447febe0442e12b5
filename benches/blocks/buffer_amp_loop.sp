buffer_amp loop gain, supply rejection, noise and offset drift

* SUPPLY, REFERENCE AND LADDER SOURCE
vsup vsrc 0 dc {vdd} ac 0
rsup vsrc vdd 0.5
xbias vdd 0 ibias vdd vn vp bias_ref
xbuf inp inn out ibias vdd 0 buffer_amp
vin vin 0 dc 0.6 ac 0
xladder vin inp 0 rppd w=2e-6 l=200e-6 m=1 b=0
cl out 0 20p

* FEEDBACK DIVIDER, RANGE AND BYPASS SWITCHES
xupper out fb 0 rppd w=2e-6 l=400e-6 m=1 b=0
xlower fb nl 0 rppd w=2e-6 l=400e-6 m=1 b=0
xrange nl g2 0 0 sg13_hv_nmos w=100u l=0.6u ng=10 m=1
xbypass out g1 fb 0 sg13_hv_nmos w=2u l=0.6u ng=1 m=1
vg1 g1 0 3.3
vg2 g2 0 0

* LOOP BREAK
* Voltage and current injection at the inverting input, combined as in Tian's method.
vinj inn fb dc 0 ac 0
iinj 0 fb dc 0 ac 0

.option method=gear reltol=1e-4 itl1=500
.control
let vdrive = @vsup[dc]
if vdrive > 3.3
  let vdrive = 3.3
end

* LOOP GAIN
foreach gain 1 2
  if $gain = 1
    alter vg1 dc = $&vdrive
    alter vg2 dc = 0
  else
    alter vg1 dc = 0
    alter vg2 dc = $&vdrive
  end
  foreach vinput 0.075 1.2
    alter vin dc = $vinput
    if $vinput < 1
      set level = lo
    else
      set level = hi
    end
    foreach cap 5p 50p
      alter cl c = $cap
      alter vinj acmag = 1
      alter iinj acmag = 0
      ac dec 20 1m 1g
      let vx1 = v(fb)
      let vy1 = v(inn)
      let ia1 = -i(vinj)
      set first = $curplot
      alter vinj acmag = 0
      alter iinj acmag = 1
      ac dec 20 1m 1g
      let vx2 = v(fb)
      let vy2 = v(inn)
      let ia2 = -i(vinj)
      let vx1 = {$first}.vx1
      let vy1 = {$first}.vy1
      let ia1 = {$first}.ia1
      let zsource = (vx2 - vx1*vy2/vy1)/(ia1*vy2/vy1 - ia2 + 1)
      let forward = -(vx1 + zsource*ia1)/vy1
      let loop = forward/(1 + zsource*ia1/vy1)
      let loop_db = db(loop)
      let loop_deg = 180/pi*cph(loop)
      unlet f_unity phase_unity
      meas ac f_unity when loop_db=0
      meas ac phase_unity find loop_deg at=f_unity
      let pm = 180 + phase_unity
      let dc_gain = loop_db[0]
      let aol = dc_gain + 20*log10($gain)
      let ugf = f_unity/1e6
      echo "pm_deg_g{$gain}_{$cap}_{$level} = $&pm"
      echo "dc_gain_db_g{$gain}_{$cap}_{$level} = $&dc_gain"
      echo "aol_db_g{$gain}_{$cap}_{$level} = $&aol"
      echo "ugf_mhz_g{$gain}_{$cap}_{$level} = $&ugf"
      destroy all
    end
  end
end

* SUPPLY CURRENT, OFFSET, PSRR AND NOISE AT CODE 128
alter vinj acmag = 0
alter iinj acmag = 0
alter vin dc = 0.6
alter cl c = 20p
foreach gain 1 2
  if $gain = 1
    alter vg1 dc = $&vdrive
    alter vg2 dc = 0
  else
    alter vg1 dc = 0
    alter vg2 dc = $&vdrive
  end
  op
  let idd = -i(vsup)*1e6
  let offset = (v(out) - $gain*0.6)*1e6
  echo "idd_ua_g{$gain} = $&idd"
  echo "offset_uv_g{$gain} = $&offset"
  destroy all
  alter vsup acmag = 1
  ac dec 10 100 1meg
  unlet supply_gain
  meas ac supply_gain find vdb(out) at=10k
  let psrr = -supply_gain
  echo "psrr_db_g{$gain} = $&psrr"
  destroy all
  alter vsup acmag = 0
  noise v(out) vin dec 20 10 1meg
  let noise_uv = onoise_total*1e6
  echo "noise_uv_g{$gain} = $&noise_uv"
  destroy all
end

* OFFSET DRIFT, GAIN 1
alter vg1 dc = $&vdrive
alter vg2 dc = 0
dc temp -40 125 165
meas dc out_cold find v(out) at=-40
meas dc out_hot find v(out) at=125
let drift = (out_hot - out_cold)/165*1e6
echo "offset_drift_uv_c = $&drift"
.endc
.end
