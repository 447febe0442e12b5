v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Every leg is an exact multiple of the unit, switches included. Switch fingers halve from each leg to the next lower one,
so the on-resistance doubles as the leg conductance halves and the network stays exact as it drifts.} -400 -660 0 0 0.2 0.2 {}
T {Unit strip rppd 2u x 200u, about 26 kOhm: a unit sigma of 0.083% from the kit's matching. 2R is always two units in series.
L = 0.6u on every switch because the gates see the drive rail (3.3 V rating of hv NMOS).} -400 -610 0 0 0.2 0.2 {}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=VREF}
C {opin.sym} -400 -540 0 0 {name=p2 lab=OUT}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=REF_ON0}
C {ipin.sym} -400 -500 0 0 {name=p4 lab=REF_ON1}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=REF_ON2}
C {ipin.sym} -400 -460 0 0 {name=p6 lab=REF_ON3}
C {ipin.sym} -400 -440 0 0 {name=p7 lab=REF_ON4}
C {ipin.sym} -400 -420 0 0 {name=p8 lab=REF_ON5}
C {ipin.sym} -400 -400 0 0 {name=p9 lab=REF_ON6}
C {ipin.sym} -400 -380 0 0 {name=p10 lab=REF_ON7}
C {ipin.sym} -400 -360 0 0 {name=p11 lab=GND_ON0}
C {ipin.sym} -400 -340 0 0 {name=p12 lab=GND_ON1}
C {ipin.sym} -400 -320 0 0 {name=p13 lab=GND_ON2}
C {ipin.sym} -400 -300 0 0 {name=p14 lab=GND_ON3}
C {ipin.sym} -400 -280 0 0 {name=p15 lab=GND_ON4}
C {ipin.sym} -400 -260 0 0 {name=p16 lab=GND_ON5}
C {ipin.sym} -400 -240 0 0 {name=p17 lab=GND_ON6}
C {ipin.sym} -400 -220 0 0 {name=p18 lab=GND_ON7}
C {iopin.sym} -400 -200 0 0 {name=p19 lab=VDRV}
C {iopin.sym} -400 -180 0 0 {name=p20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -300 0 0 {name=MREF0 l=0.6u w=2.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 0 {name=l1 lab=VREF}
C {lab_pin.sym} 1980 -300 0 0 {name=l2 lab=REF_ON0}
C {lab_pin.sym} 2020 -270 0 0 {name=l3 lab=L0}
C {lab_pin.sym} 2020 -300 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -100 0 0 {name=MGND0 l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 0 {name=l5 lab=L0}
C {lab_pin.sym} 1980 -100 0 0 {name=l6 lab=GND_ON0}
C {lab_pin.sym} 2020 -70 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 2020 -100 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/rppd.sym} 2120 100 0 0 {name=RLEGA0 w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 70 0 0 {name=l9 lab=L0}
C {lab_pin.sym} 2120 130 0 0 {name=l10 lab=M0}
C {sg13g2_pr/rppd.sym} 2120 200 0 0 {name=RLEGB0 w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 170 0 0 {name=l11 lab=M0}
C {lab_pin.sym} 2120 230 0 0 {name=l12 lab=N0}
T {leg 0: one unit finger a side, so its on-resistance is 128 times the MSB's} 1960 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 -300 0 0 {name=MREF1 l=0.6u w=5.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -330 0 0 {name=l15 lab=VREF}
C {lab_pin.sym} 1740 -300 0 0 {name=l16 lab=REF_ON1}
C {lab_pin.sym} 1780 -270 0 0 {name=l17 lab=L1}
C {lab_pin.sym} 1780 -300 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 -100 0 0 {name=MGND1 l=0.6u w=2.4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -130 0 0 {name=l19 lab=L1}
C {lab_pin.sym} 1740 -100 0 0 {name=l20 lab=GND_ON1}
C {lab_pin.sym} 1780 -70 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 1780 -100 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/rppd.sym} 1880 100 0 0 {name=RLEGA1 w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 70 0 0 {name=l23 lab=L1}
C {lab_pin.sym} 1880 130 0 0 {name=l24 lab=M1}
C {sg13g2_pr/rppd.sym} 1880 200 0 0 {name=RLEGB1 w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 170 0 0 {name=l25 lab=M1}
C {lab_pin.sym} 1880 230 0 0 {name=l26 lab=N1}
T {leg 1: 2 unit fingers a side, half of leg 2} 1720 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 400 0 0 {name=RSER1 w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 370 0 0 {name=l27 lab=N1}
C {lab_pin.sym} 1800 430 0 0 {name=l28 lab=N0}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 -300 0 0 {name=MREF2 l=0.6u w=11.2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 -330 0 0 {name=l31 lab=VREF}
C {lab_pin.sym} 1500 -300 0 0 {name=l32 lab=REF_ON2}
C {lab_pin.sym} 1540 -270 0 0 {name=l33 lab=L2}
C {lab_pin.sym} 1540 -300 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 -100 0 0 {name=MGND2 l=0.6u w=4.8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 -130 0 0 {name=l35 lab=L2}
C {lab_pin.sym} 1500 -100 0 0 {name=l36 lab=GND_ON2}
C {lab_pin.sym} 1540 -70 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 1540 -100 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/rppd.sym} 1640 100 0 0 {name=RLEGA2 w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 70 0 0 {name=l39 lab=L2}
C {lab_pin.sym} 1640 130 0 0 {name=l40 lab=M2}
C {sg13g2_pr/rppd.sym} 1640 200 0 0 {name=RLEGB2 w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 170 0 0 {name=l41 lab=M2}
C {lab_pin.sym} 1640 230 0 0 {name=l42 lab=N2}
T {leg 2: 4 unit fingers a side, half of leg 3} 1480 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 400 0 0 {name=RSER2 w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 370 0 0 {name=l43 lab=N2}
C {lab_pin.sym} 1560 430 0 0 {name=l44 lab=N1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -300 0 0 {name=MREF3 l=0.6u w=22.4u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -330 0 0 {name=l47 lab=VREF}
C {lab_pin.sym} 1260 -300 0 0 {name=l48 lab=REF_ON3}
C {lab_pin.sym} 1300 -270 0 0 {name=l49 lab=L3}
C {lab_pin.sym} 1300 -300 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -100 0 0 {name=MGND3 l=0.6u w=9.6u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -130 0 0 {name=l51 lab=L3}
C {lab_pin.sym} 1260 -100 0 0 {name=l52 lab=GND_ON3}
C {lab_pin.sym} 1300 -70 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 1300 -100 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/rppd.sym} 1400 100 0 0 {name=RLEGA3 w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 70 0 0 {name=l55 lab=L3}
C {lab_pin.sym} 1400 130 0 0 {name=l56 lab=M3}
C {sg13g2_pr/rppd.sym} 1400 200 0 0 {name=RLEGB3 w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 170 0 0 {name=l57 lab=M3}
C {lab_pin.sym} 1400 230 0 0 {name=l58 lab=N3}
T {leg 3: 8 unit fingers a side, half of leg 4} 1240 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1320 400 0 0 {name=RSER3 w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 370 0 0 {name=l59 lab=N3}
C {lab_pin.sym} 1320 430 0 0 {name=l60 lab=N2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -300 0 0 {name=MREF4 l=0.6u w=44.8u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -330 0 0 {name=l63 lab=VREF}
C {lab_pin.sym} 1020 -300 0 0 {name=l64 lab=REF_ON4}
C {lab_pin.sym} 1060 -270 0 0 {name=l65 lab=L4}
C {lab_pin.sym} 1060 -300 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -100 0 0 {name=MGND4 l=0.6u w=19.2u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -130 0 0 {name=l67 lab=L4}
C {lab_pin.sym} 1020 -100 0 0 {name=l68 lab=GND_ON4}
C {lab_pin.sym} 1060 -70 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 1060 -100 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/rppd.sym} 1160 100 0 0 {name=RLEGA4 w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 70 0 0 {name=l71 lab=L4}
C {lab_pin.sym} 1160 130 0 0 {name=l72 lab=M4}
C {sg13g2_pr/rppd.sym} 1160 200 0 0 {name=RLEGB4 w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 170 0 0 {name=l73 lab=M4}
C {lab_pin.sym} 1160 230 0 0 {name=l74 lab=N4}
T {leg 4: 16 unit fingers a side, half of leg 5} 1000 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 400 0 0 {name=RSER4 w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 370 0 0 {name=l75 lab=N4}
C {lab_pin.sym} 1080 430 0 0 {name=l76 lab=N3}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -300 0 0 {name=MREF5 l=0.6u w=89.6u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l79 lab=VREF}
C {lab_pin.sym} 780 -300 0 0 {name=l80 lab=REF_ON5}
C {lab_pin.sym} 820 -270 0 0 {name=l81 lab=L5}
C {lab_pin.sym} 820 -300 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -100 0 0 {name=MGND5 l=0.6u w=38.4u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l83 lab=L5}
C {lab_pin.sym} 780 -100 0 0 {name=l84 lab=GND_ON5}
C {lab_pin.sym} 820 -70 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 820 -100 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/rppd.sym} 920 100 0 0 {name=RLEGA5 w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 70 0 0 {name=l87 lab=L5}
C {lab_pin.sym} 920 130 0 0 {name=l88 lab=M5}
C {sg13g2_pr/rppd.sym} 920 200 0 0 {name=RLEGB5 w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 170 0 0 {name=l89 lab=M5}
C {lab_pin.sym} 920 230 0 0 {name=l90 lab=N5}
T {leg 5: 32 unit fingers a side, half of leg 6} 760 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 400 0 0 {name=RSER5 w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 370 0 0 {name=l91 lab=N5}
C {lab_pin.sym} 840 430 0 0 {name=l92 lab=N4}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -300 0 0 {name=MREF6 l=0.6u w=179.2u ng=64 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -330 0 0 {name=l95 lab=VREF}
C {lab_pin.sym} 540 -300 0 0 {name=l96 lab=REF_ON6}
C {lab_pin.sym} 580 -270 0 0 {name=l97 lab=L6}
C {lab_pin.sym} 580 -300 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -100 0 0 {name=MGND6 l=0.6u w=76.8u ng=64 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -130 0 0 {name=l99 lab=L6}
C {lab_pin.sym} 540 -100 0 0 {name=l100 lab=GND_ON6}
C {lab_pin.sym} 580 -70 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 580 -100 0 0 {name=l102 lab=VSS}
C {sg13g2_pr/rppd.sym} 680 100 0 0 {name=RLEGA6 w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 70 0 0 {name=l103 lab=L6}
C {lab_pin.sym} 680 130 0 0 {name=l104 lab=M6}
C {sg13g2_pr/rppd.sym} 680 200 0 0 {name=RLEGB6 w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 170 0 0 {name=l105 lab=M6}
C {lab_pin.sym} 680 230 0 0 {name=l106 lab=N6}
T {leg 6: 64 unit fingers a side, half of leg 7} 520 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=RSER6 w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 0 {name=l107 lab=N6}
C {lab_pin.sym} 600 430 0 0 {name=l108 lab=N5}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -300 0 0 {name=MREF7 l=0.6u w=358.4u ng=128 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -330 0 0 {name=l111 lab=VREF}
C {lab_pin.sym} 300 -300 0 0 {name=l112 lab=REF_ON7}
C {lab_pin.sym} 340 -270 0 0 {name=l113 lab=L7}
C {lab_pin.sym} 340 -300 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -100 0 0 {name=MGND7 l=0.6u w=153.6u ng=128 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -130 0 0 {name=l115 lab=L7}
C {lab_pin.sym} 300 -100 0 0 {name=l116 lab=GND_ON7}
C {lab_pin.sym} 340 -70 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 340 -100 0 0 {name=l118 lab=VSS}
C {sg13g2_pr/rppd.sym} 440 100 0 0 {name=RLEGA7 w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 70 0 0 {name=l119 lab=L7}
C {lab_pin.sym} 440 130 0 0 {name=l120 lab=M7}
C {sg13g2_pr/rppd.sym} 440 200 0 0 {name=RLEGB7 w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 170 0 0 {name=l121 lab=M7}
C {lab_pin.sym} 440 230 0 0 {name=l122 lab=OUT}
T {leg 7: 128 unit fingers a side. Ground side 1.2u a finger, 0.09% of R at ss_hot;
reference side 2.8u a finger against its 1.2 V source and body effect, 0.13% of R} 280 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 400 0 0 {name=RSER7 w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 370 0 0 {name=l123 lab=OUT}
C {lab_pin.sym} 360 430 0 0 {name=l124 lab=N6}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 -100 0 0 {name=MTERM l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -130 0 0 {name=l127 lab=LT}
C {lab_pin.sym} 60 -100 0 0 {name=l128 lab=VDRV}
C {lab_pin.sym} 100 -70 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 100 -100 0 0 {name=l130 lab=VSS}
C {sg13g2_pr/rppd.sym} 200 100 0 0 {name=RTERMA w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 70 0 0 {name=l131 lab=LT}
C {lab_pin.sym} 200 130 0 0 {name=l132 lab=MT}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=RTERMB w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 0 {name=l133 lab=MT}
C {lab_pin.sym} 200 230 0 0 {name=l134 lab=N0}
T {terminating 2R, copy of the LSB ground switch} 40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -40 150 0 0 {name=RDUM0 w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -40 120 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} -40 180 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/rppd.sym} 2300 150 0 0 {name=RDUM1 w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 120 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} 2300 180 0 0 {name=l138 lab=VSS}
T {dummy strips at both ends of the array} -120 320 0 0 0.2 0.2 {}
