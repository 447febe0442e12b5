level_shifter: delay, non-overlap, supply current and hold
.option method=gear reltol=1e-4

* SUPPLIES
* the drive rail as the clamp makes it, in dropout below 3.1 V
.param rail={min(vdd, 3.1)}
vdrv1 vdrv1_s 0 {rail}
rdrv1 vdrv1_s vdrv1 1
vdrv2 vdrv2_s 0 {rail}
rdrv2 vdrv2_s vdrv2 1
vdvdd dvdd_s 0 {dvdd}
rdvdd dvdd_s dvdd 1
vref vref_s 0 1.2
rref vref_s vref 2

* STIMULI
* IN and HOLD come from logic outputs, about 1 kOhm with 1 ns edges.
vin in_s 0 pwl(0 0 100n 0 101n {dvdd} 200n {dvdd} 201n 0 300n 0 301n {dvdd} 600n {dvdd} 601n 0)
rin in_s in 1k
vhold hold_s 0 pwl(0 0 400n 0 401n {rail} 500n {rail} 501n 0)
rhold hold_s hold 1k

* MSB LEG
xmsb in hold ref1 gnd1 dvdd vdrv1 0 level_shifter
xref1 vref ref1 leg1 0 sg13_hv_nmos w=358.4u l=0.6u ng=128 m=1
xgnd1 leg1 gnd1 0 0 sg13_hv_nmos w=153.6u l=0.6u ng=128 m=1
rleg1 leg1 ladder1 52k
vladder1 ladder1 0 0.6

* LSB LEG
* The smallest load gives the fastest output edges, which kick the sense nodes hardest.
xlsb in hold ref0 gnd0 dvdd vdrv1 0 level_shifter
xref0 vref ref0 leg0 0 sg13_hv_nmos w=2.8u l=0.6u ng=1 m=1
xgnd0 leg0 gnd0 0 0 sg13_hv_nmos w=1.2u l=0.6u ng=1 m=1
rleg0 leg0 ladder1 52k

* RANGE COPY
xrange in hold ref2 gnd2 dvdd vdrv2 0 level_shifter
xrsw1 div2 ref2 0 0 sg13_hv_nmos w=160u l=0.6u ng=64 m=1
rdiv2 vref div2 26k
xbyp2 div2 gnd2 vref 0 sg13_hv_nmos w=10u l=0.6u ng=4 m=1

* NO DVDD
* DVDD held at 0 V while VDRV ramps with HOLD tied to it.
vdrv3 vdrv3_s 0 pwl(0 0 1u 0 11u {rail})
rdrv3 vdrv3_s vdrv3 1
rhold3 vdrv3 hold3 1k
rdvdd3 dvdd3 0 1
rin3 in3 0 1k
xoff in3 hold3 ref3 gnd3 dvdd3 vdrv3 0 level_shifter
xref3 vref ref3 leg3 0 sg13_hv_nmos w=358.4u l=0.6u ng=128 m=1
xgnd3 leg3 gnd3 0 0 sg13_hv_nmos w=153.6u l=0.6u ng=128 m=1
rleg3 leg3 ladder1 52k

.csparam vdrv_level={rail}
.csparam dvdd_level={dvdd}
.control
save in ref1 gnd1 ref2 gnd2 ref3 gnd3 vdrv3 i(vdrv1) i(vdrv2) i(vref) vdrv1
foreach shifter xmsb xlsb
  foreach node x xb gnd_sense gnd_delay gnd_off ref_sense ref_delay ref_off ref_gate gnd_gate
    save {$shifter}.{$node}
  end
end
tran 20p 12u 0 2n

let ten = 0.1*vdrv_level
let half = 0.5*vdrv_level
let in_half = 0.5*dvdd_level
meas tran in_rise when v(in)=in_half rise=1 from=100n
meas tran in_fall when v(in)=in_half fall=1 from=200n

* MSB LEG
meas tran g1_off when v(gnd1)=ten fall=1 from=100n
meas tran r1_on when v(ref1)=ten rise=1 from=100n
meas tran r1_half when v(ref1)=half rise=1 from=100n
meas tran r1_off when v(ref1)=ten fall=1 from=200n
meas tran g1_on when v(gnd1)=ten rise=1 from=200n
meas tran g1_half when v(gnd1)=half rise=1 from=200n
let ninety = 0.9*vdrv_level
meas tran r1_top when v(ref1)=ninety rise=1 from=100n
meas tran g1_top when v(gnd1)=ninety rise=1 from=200n
meas tran i1_up min i(vdrv1) from=100n to=180n
meas tran i1_down min i(vdrv1) from=200n to=280n
meas tran i1_on avg i(vdrv1) from=180n to=199n
meas tran i1_off avg i(vdrv1) from=280n to=299n
meas tran r1_hold avg v(ref1) from=470n to=499n
meas tran g1_hold avg v(gnd1) from=470n to=499n
meas tran iref_peak max i(vref) from=0 to=700n
let msb_overlap_free_rise_ns = (r1_on - g1_off)*1e9
let msb_overlap_free_fall_ns = (g1_on - r1_off)*1e9
let msb_delay_rise_ns = (r1_half - in_rise)*1e9
let msb_delay_fall_ns = (g1_half - in_fall)*1e9
let msb_ref_on_edge_ns = (r1_top - r1_on)*1e9
let msb_gnd_on_edge_ns = (g1_top - g1_on)*1e9
let msb_peak_rise_ma = -i1_up*1e3
let msb_peak_fall_ma = -i1_down*1e3
let msb_static_on_na = -i1_on*1e9
let msb_static_off_na = -i1_off*1e9
echo "msb_overlap_free_rise_ns = $&msb_overlap_free_rise_ns"
echo "msb_overlap_free_fall_ns = $&msb_overlap_free_fall_ns"
echo "msb_delay_rise_ns = $&msb_delay_rise_ns"
echo "msb_delay_fall_ns = $&msb_delay_fall_ns"
echo "msb_ref_on_edge_ns = $&msb_ref_on_edge_ns"
echo "msb_gnd_on_edge_ns = $&msb_gnd_on_edge_ns"
echo "msb_peak_rise_ma = $&msb_peak_rise_ma"
echo "msb_peak_fall_ma = $&msb_peak_fall_ma"
echo "msb_static_on_na = $&msb_static_on_na"
echo "msb_static_off_na = $&msb_static_off_na"
echo "msb_hold_ref_on_v = $&r1_hold"
echo "msb_hold_gnd_on_v = $&g1_hold"

* RANGE COPY
meas tran g2_off when v(gnd2)=ten fall=1 from=100n
meas tran r2_on when v(ref2)=ten rise=1 from=100n
meas tran r2_half when v(ref2)=half rise=1 from=100n
meas tran r2_off when v(ref2)=ten fall=1 from=200n
meas tran g2_on when v(gnd2)=ten rise=1 from=200n
meas tran g2_half when v(gnd2)=half rise=1 from=200n
meas tran i2_up min i(vdrv2) from=100n to=180n
meas tran i2_down min i(vdrv2) from=200n to=280n
let range_overlap_free_rise_ns = (r2_on - g2_off)*1e9
let range_overlap_free_fall_ns = (g2_on - r2_off)*1e9
let range_delay_rise_ns = (r2_half - in_rise)*1e9
let range_delay_fall_ns = (g2_half - in_fall)*1e9
let range_peak_rise_ma = -i2_up*1e3
let range_peak_fall_ma = -i2_down*1e3
echo "range_overlap_free_rise_ns = $&range_overlap_free_rise_ns"
echo "range_overlap_free_fall_ns = $&range_overlap_free_fall_ns"
echo "range_delay_rise_ns = $&range_delay_rise_ns"
echo "range_delay_fall_ns = $&range_delay_fall_ns"
echo "range_peak_rise_ma = $&range_peak_rise_ma"
echo "range_peak_fall_ma = $&range_peak_fall_ma"

* GATE NODES BEYOND THE RAILS
* Code edges couple into the latch, sense, delay and gate nodes. A node above the rail
* adds to the |VGS| of the NMOS that it drives from VSS, and one below VSS to that of
* the PMOS that it drives from VDRV. Stack nodes and HOLDB only drive devices whose
* source moves with them, so they are left out.
let above = 0
let below = 0
foreach shifter xmsb xlsb
  foreach node x xb gnd_sense gnd_delay ref_sense ref_delay ref_gate gnd_gate
    let excursion = vecmax(v({$shifter}.{$node}) - v(vdrv1))
    if excursion > above
      let above = excursion
    end
  end
  foreach node x xb gnd_sense gnd_delay gnd_off ref_sense ref_delay ref_off ref_gate gnd_gate
    let excursion = -vecmin(v({$shifter}.{$node}))
    if excursion > below
      let below = excursion
    end
  end
end
let gate_above_rail_mv = 1e3*above
let gate_below_vss_mv = 1e3*below
echo "gate_above_rail_mv = $&gate_above_rail_mv"
echo "gate_below_vss_mv = $&gate_below_vss_mv"

* NO DVDD
meas tran off_ref_on_max_v max v(ref3) from=1u to=12u
meas tran off_gnd_on_v find v(gnd3) at=12u
let vref_peak_ma = iref_peak*1e3
echo "vref_peak_ma = $&vref_peak_ma"
.endc
.end
