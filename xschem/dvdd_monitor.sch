v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=DVDD}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=VDRV}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=VSS}
C {opin.sym} -200 -340 0 0 {name=p4 lab=HOLD}
T {PULL-UP} -20 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M1 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 0 {name=l1 lab=PULL_1}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 -430 0 0 {name=l3 lab=VDRV}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDRV}
T {six 8u devices in series: 0.4 to 1.5 uA
once DVDD is valid, from 2.7 to 3.6 V} 60 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -280 0 0 {name=M2 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -250 0 0 {name=l5 lab=PULL_2}
C {lab_pin.sym} -20 -280 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 20 -310 0 0 {name=l7 lab=PULL_1}
C {lab_pin.sym} 20 -280 0 0 {name=l8 lab=VDRV}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -160 0 0 {name=M3 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l9 lab=PULL_3}
C {lab_pin.sym} -20 -160 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 20 -190 0 0 {name=l11 lab=PULL_2}
C {lab_pin.sym} 20 -160 0 0 {name=l12 lab=VDRV}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -40 0 0 {name=M4 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -10 0 0 {name=l13 lab=PULL_4}
C {lab_pin.sym} -20 -40 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 20 -70 0 0 {name=l15 lab=PULL_3}
C {lab_pin.sym} 20 -40 0 0 {name=l16 lab=VDRV}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 80 0 0 {name=M11 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 0 {name=l17 lab=PULL_5}
C {lab_pin.sym} -20 80 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 20 50 0 0 {name=l19 lab=PULL_4}
C {lab_pin.sym} 20 80 0 0 {name=l20 lab=VDRV}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=M12 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l21 lab=SENSE}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 20 170 0 0 {name=l23 lab=PULL_5}
C {lab_pin.sym} 20 200 0 0 {name=l24 lab=VDRV}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -400 0 0 {name=M5 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -370 0 0 {name=l25 lab=PULL_1}
C {lab_pin.sym} 480 -400 0 0 {name=l26 lab=RELEASE}
C {lab_pin.sym} 520 -430 0 0 {name=l27 lab=VDRV}
C {lab_pin.sym} 520 -400 0 0 {name=l28 lab=VDRV}
T {shorts M1 while HOLD is high: a fifth more
pull-up for hysteresis} 560 -420 0 0 0.15 0.15 {}
T {DVDD SENSE} -20 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M6 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l29 lab=SENSE}
C {lab_pin.sym} -20 400 0 0 {name=l30 lab=DVDD}
C {lab_pin.sym} 20 430 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l32 lab=VSS}
T {releases at 0.81 V at ss, 125 C, 2.7 V and at
0.97 V at ss, -40 C, 3.6 V; long for matching} 60 380 0 0 0.15 0.15 {}
C {capa.sym} 300 460 0 0 {name=C1 m=1 value=2f}
C {lab_pin.sym} 300 430 0 0 {name=l33 lab=SENSE}
C {lab_pin.sym} 300 490 0 0 {name=l34 lab=VSS}
T {wire estimate, 20 um} 330 450 0 0 0.15 0.15 {}
T {POWER-UP} 980 300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1000 420 0 0 {name=C2 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 390 0 0 {name=l35 lab=VDRV}
C {lab_pin.sym} 1000 450 0 0 {name=l36 lab=SENSE}
T {about 40 fF: SENSE follows a VDRV ramp that the
subthreshold pull-up cannot, so HOLD follows VDRV
from 0.9 V or less} 1030 410 0 0 0.15 0.15 {}
T {OUTPUT} 980 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 80 0 0 {name=M7 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 110 0 0 {name=l37 lab=RELEASE}
C {lab_pin.sym} 980 80 0 0 {name=l38 lab=SENSE}
C {lab_pin.sym} 1020 50 0 0 {name=l39 lab=VDRV}
C {lab_pin.sym} 1020 80 0 0 {name=l40 lab=VDRV}
T {long, to limit crowbar current while SENSE
moves as slowly as DVDD} 1060 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=M8 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l41 lab=RELEASE}
C {lab_pin.sym} 980 200 0 0 {name=l42 lab=SENSE}
C {lab_pin.sym} 1020 230 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 80 0 0 {name=M9 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 110 0 0 {name=l45 lab=HOLD}
C {lab_pin.sym} 1480 80 0 0 {name=l46 lab=RELEASE}
C {lab_pin.sym} 1520 50 0 0 {name=l47 lab=VDRV}
C {lab_pin.sym} 1520 80 0 0 {name=l48 lab=VDRV}
T {drives the HOLD inputs of nine shifters, 0.3 pF} 1560 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 200 0 0 {name=M10 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l49 lab=HOLD}
C {lab_pin.sym} 1480 200 0 0 {name=l50 lab=RELEASE}
C {lab_pin.sym} 1520 230 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1520 200 0 0 {name=l52 lab=VSS}
