v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=READY}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=READY_N}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=DVDD}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=VSS}
C {opin.sym} -400 -320 0 0 {name=p5 lab=OUT}
T {FOLLOWER INTO THE LOGIC DOMAIN} -20 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -400 0 0 {name=MF l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=DVDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=READY}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=SHIFTED}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VSS}
T {gate on the park rail, 1.5 V or more above DVDD:
SHIFTED reaches DVDD with no current drawn} 60 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -280 0 0 {name=MD l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -310 0 1 {name=l5 lab=SHIFTED}
C {lab_pin.sym} -20 -280 0 0 {name=l6 lab=READY_N}
C {lab_pin.sym} 20 -250 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -280 0 1 {name=l8 lab=VSS}
T {active pull-down while the supervisor runs} 60 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=ML l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l9 lab=SHIFTED}
C {lab_pin.sym} -20 -160 0 0 {name=l10 lab=DVDD}
C {lab_pin.sym} 20 -130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 -160 0 1 {name=l12 lab=VSS}
T {about 10 nA: READY falls with VDD absent,
where both hv devices are off} 60 -180 0 0 0.15 0.15 {}
T {OUTPUT} 1380 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=l13 lab=DVDD}
C {lab_pin.sym} 1380 -400 0 0 {name=l14 lab=SHIFTED}
C {lab_pin.sym} 1420 -370 0 1 {name=l15 lab=OUT_B}
C {lab_pin.sym} 1420 -400 0 1 {name=l16 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -280 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -310 0 1 {name=l17 lab=OUT_B}
C {lab_pin.sym} 1380 -280 0 0 {name=l18 lab=SHIFTED}
C {lab_pin.sym} 1420 -250 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1420 -280 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -160 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -190 0 1 {name=l21 lab=DVDD}
C {lab_pin.sym} 1380 -160 0 0 {name=l22 lab=OUT_B}
C {lab_pin.sym} 1420 -130 0 1 {name=l23 lab=OUT}
C {lab_pin.sym} 1420 -160 0 1 {name=l24 lab=DVDD}
T {drives READY into dac_ctrl} 1460 -180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -40 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -70 0 1 {name=l25 lab=OUT}
C {lab_pin.sym} 1380 -40 0 0 {name=l26 lab=OUT_B}
C {lab_pin.sym} 1420 -10 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1420 -40 0 1 {name=l28 lab=VSS}
T {WIRE LOADS} 1380 -520 0 0 0.3 0.3 {}
C {devices/capa.sym} 1400 -400 0 0 {name=CW1 value=3f m=1}
C {lab_pin.sym} 1400 -430 0 0 {name=lw1a lab=SHIFTED}
C {lab_pin.sym} 1400 -370 0 0 {name=lw1b lab=VSS}
C {devices/capa.sym} 1400 -280 0 0 {name=CW2 value=3f m=1}
C {lab_pin.sym} 1400 -310 0 0 {name=lw2a lab=OUT_B}
C {lab_pin.sym} 1400 -250 0 0 {name=lw2b lab=VSS}
