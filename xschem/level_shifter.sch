v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=IN}
C {ipin.sym} -200 -380 0 0 {name=p2 lab=HOLD}
C {opin.sym} -200 -360 0 0 {name=p3 lab=REF_ON}
C {opin.sym} -200 -340 0 0 {name=p4 lab=GND_ON}
C {iopin.sym} -200 -320 0 0 {name=p5 lab=DVDD}
C {iopin.sym} -200 -300 0 0 {name=p6 lab=VDRV}
C {iopin.sym} -200 -280 0 0 {name=p7 lab=VSS}
T {INPUT INVERTER (DVDD)} -20 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l1 lab=INB}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=DVDD}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=DVDD}
T {lv devices, gate and drain see DVDD only} 60 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 0 {name=l5 lab=INB}
C {lab_pin.sym} -20 -80 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 -50 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -80 0 0 {name=l8 lab=VSS}
T {LATCH} -20 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 120 0 0 {name=M3 l=1.2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 0 {name=l9 lab=X}
C {lab_pin.sym} -20 120 0 0 {name=l10 lab=XB}
C {lab_pin.sym} 20 90 0 0 {name=l11 lab=VDRV}
C {lab_pin.sym} 20 120 0 0 {name=l12 lab=VDRV}
T {weak pull-up, W/L = 1/4: 30 uA at 3.6 V, ss, -40 C.
0.3u/1.2u rather than 0.5u/2u: a third of the gate
area, since while M4 conducts its gate-channel
capacitance couples the falling XB into the floating X} 60 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 120 0 0 {name=M4 l=1.2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 150 0 0 {name=l13 lab=XB}
C {lab_pin.sym} 480 120 0 0 {name=l14 lab=X}
C {lab_pin.sym} 520 90 0 0 {name=l15 lab=VDRV}
C {lab_pin.sym} 520 120 0 0 {name=l16 lab=VDRV}
T {same as M3} 560 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=M5 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l17 lab=X}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=INB}
C {lab_pin.sym} 20 290 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 260 0 0 {name=l20 lab=VSS}
T {160 uA at VGS = 1.08 V, ss, -40 C, 5x the pull-up;
gate sees DVDD only, so L = 0.45u} 60 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 260 0 0 {name=M6 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 230 0 0 {name=l21 lab=XB}
C {lab_pin.sym} 480 260 0 0 {name=l22 lab=IN}
C {lab_pin.sym} 520 290 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 520 260 0 0 {name=l24 lab=VSS}
T {same as M5} 560 240 0 0 0.15 0.15 {}
C {capa.sym} 260 400 0 0 {name=C1 m=1 value=2f}
C {lab_pin.sym} 260 370 0 0 {name=l25 lab=X}
C {lab_pin.sym} 260 430 0 0 {name=l26 lab=VSS}
T {wire estimate, 20 um} 290 390 0 0 0.15 0.15 {}
C {capa.sym} 760 400 0 0 {name=C2 m=1 value=2f}
C {lab_pin.sym} 760 370 0 0 {name=l27 lab=XB}
C {lab_pin.sym} 760 430 0 0 {name=l28 lab=VSS}
T {wire estimate, 20 um} 790 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M37 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l157 lab=X}
C {lab_pin.sym} -20 400 0 0 {name=l158 lab=XB}
C {lab_pin.sym} 20 430 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l160 lab=VSS}
T {keeper: holds X low while M5 turns off and XB
has not yet fallen, so the falling INB edge cannot
kick X below VSS through M5's gate-drain capacitance;
off before M3 turns on, so it never fights M5 or M6} 60 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 400 0 0 {name=M38 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l161 lab=XB}
C {lab_pin.sym} 480 400 0 0 {name=l162 lab=X}
C {lab_pin.sym} 520 430 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 520 400 0 0 {name=l164 lab=VSS}
T {same as M37, for XB and M6} 560 380 0 0 0.15 0.15 {}
T {HOLD INVERTER} -20 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 620 0 0 {name=M7 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 0 {name=l29 lab=HOLDB}
C {lab_pin.sym} -20 620 0 0 {name=l30 lab=HOLD}
C {lab_pin.sym} 20 590 0 0 {name=l31 lab=VDRV}
C {lab_pin.sym} 20 620 0 0 {name=l32 lab=VDRV}
T {small, HOLD is shared by nine shifters} 60 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 740 0 0 {name=M8 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 710 0 0 {name=l33 lab=HOLDB}
C {lab_pin.sym} -20 740 0 0 {name=l34 lab=HOLD}
C {lab_pin.sym} 20 770 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 740 0 0 {name=l36 lab=VSS}
T {OFF SENSE AND DELAY} 980 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 800 -140 0 0 {name=R1 w=0.5e-6 l=10e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -170 0 0 {name=l173 lab=GND_ON}
C {lab_pin.sym} 800 -110 0 0 {name=l174 lab=GND_FILTERED}
T {about 30 kOhm: with the sense input's 8 fF it
slows GND_ON edges to 0.25 ns, so the sub-ns edges of
the small legs cannot inject M10's channel charge into
GND_SENSE and drive it below VSS} 580 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -200 0 0 {name=M9 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 0 {name=l37 lab=GND_SENSE}
C {lab_pin.sym} 980 -200 0 0 {name=l38 lab=GND_FILTERED}
C {lab_pin.sym} 1020 -230 0 0 {name=l39 lab=VDRV}
C {lab_pin.sym} 1020 -200 0 0 {name=l40 lab=VDRV}
T {weak pull-up puts the trip point low,
so GND_ON must be near VSS first} 1060 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 -200 0 0 {name=M39 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -170 0 0 {name=l165 lab=GND_SENSE}
C {lab_pin.sym} 1230 -200 0 0 {name=l166 lab=GND_DELAY}
C {lab_pin.sym} 1270 -230 0 0 {name=l167 lab=VDRV}
C {lab_pin.sym} 1270 -200 0 0 {name=l168 lab=VDRV}
T {keeper: on only once GND_SENSE has settled high,
so the rising GND_ON edge cannot kick it above VDRV
through M10 and M9; it leaves the low trip point of
the falling GND_ON edge to M9 alone} 1240 -290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -80 0 0 {name=M10 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -110 0 0 {name=l41 lab=GND_SENSE}
C {lab_pin.sym} 980 -80 0 0 {name=l42 lab=GND_FILTERED}
C {lab_pin.sym} 1020 -50 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1020 -80 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -200 0 0 {name=M11 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -170 0 0 {name=l45 lab=GND_DELAY}
C {lab_pin.sym} 1480 -200 0 0 {name=l46 lab=GND_SENSE}
C {lab_pin.sym} 1520 -230 0 0 {name=l47 lab=VDRV}
C {lab_pin.sym} 1520 -200 0 0 {name=l48 lab=VDRV}
T {delay from the 0.1 pF MIM on GND_DELAY} 1560 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -80 0 0 {name=M12 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -110 0 0 {name=l49 lab=GND_DELAY}
C {lab_pin.sym} 1480 -80 0 0 {name=l50 lab=GND_SENSE}
C {lab_pin.sym} 1520 -50 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1520 -80 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -200 0 0 {name=M13 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -170 0 0 {name=l53 lab=GND_OFF}
C {lab_pin.sym} 1980 -200 0 0 {name=l54 lab=GND_DELAY}
C {lab_pin.sym} 2020 -230 0 0 {name=l55 lab=VDRV}
C {lab_pin.sym} 2020 -200 0 0 {name=l56 lab=VDRV}
T {second delay stage} 2060 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -80 0 0 {name=M14 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -110 0 0 {name=l57 lab=GND_OFF}
C {lab_pin.sym} 1980 -80 0 0 {name=l58 lab=GND_DELAY}
C {lab_pin.sym} 2020 -50 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 2020 -80 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/rhigh.sym} 800 180 0 0 {name=R2 w=0.5e-6 l=10e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 150 0 0 {name=l175 lab=REF_ON}
C {lab_pin.sym} 800 210 0 0 {name=l176 lab=REF_FILTERED}
T {same as R1, for REF_ON} 830 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 120 0 0 {name=M15 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 150 0 0 {name=l61 lab=REF_SENSE}
C {lab_pin.sym} 980 120 0 0 {name=l62 lab=REF_FILTERED}
C {lab_pin.sym} 1020 90 0 0 {name=l63 lab=VDRV}
C {lab_pin.sym} 1020 120 0 0 {name=l64 lab=VDRV}
T {same as M9, for REF_ON} 1060 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 120 0 0 {name=M40 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 150 0 0 {name=l169 lab=REF_SENSE}
C {lab_pin.sym} 1230 120 0 0 {name=l170 lab=REF_DELAY}
C {lab_pin.sym} 1270 90 0 0 {name=l171 lab=VDRV}
C {lab_pin.sym} 1270 120 0 0 {name=l172 lab=VDRV}
T {same as M39, for REF_SENSE} 1240 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 240 0 0 {name=M16 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 210 0 0 {name=l65 lab=REF_SENSE}
C {lab_pin.sym} 980 240 0 0 {name=l66 lab=REF_FILTERED}
C {lab_pin.sym} 1020 270 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1020 240 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 120 0 0 {name=M17 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 150 0 0 {name=l69 lab=REF_DELAY}
C {lab_pin.sym} 1480 120 0 0 {name=l70 lab=REF_SENSE}
C {lab_pin.sym} 1520 90 0 0 {name=l71 lab=VDRV}
C {lab_pin.sym} 1520 120 0 0 {name=l72 lab=VDRV}
T {same as M11} 1560 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 240 0 0 {name=M18 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 210 0 0 {name=l73 lab=REF_DELAY}
C {lab_pin.sym} 1480 240 0 0 {name=l74 lab=REF_SENSE}
C {lab_pin.sym} 1520 270 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1520 240 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 120 0 0 {name=M19 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 150 0 0 {name=l77 lab=REF_OFF}
C {lab_pin.sym} 1980 120 0 0 {name=l78 lab=REF_DELAY}
C {lab_pin.sym} 2020 90 0 0 {name=l79 lab=VDRV}
C {lab_pin.sym} 2020 120 0 0 {name=l80 lab=VDRV}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 240 0 0 {name=M20 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 210 0 0 {name=l81 lab=REF_OFF}
C {lab_pin.sym} 1980 240 0 0 {name=l82 lab=REF_DELAY}
C {lab_pin.sym} 2020 270 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 2020 240 0 0 {name=l84 lab=VSS}
T {REF_ON GATE: X AND NOT HOLD AND GND_ON OFF} 480 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 620 0 0 {name=M21 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 650 0 0 {name=l85 lab=REF_GATE}
C {lab_pin.sym} 480 620 0 0 {name=l86 lab=X}
C {lab_pin.sym} 520 590 0 0 {name=l87 lab=VDRV}
C {lab_pin.sym} 520 620 0 0 {name=l88 lab=VDRV}
T {NAND3 pull-ups} 560 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 620 0 0 {name=M22 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 650 0 0 {name=l89 lab=REF_GATE}
C {lab_pin.sym} 980 620 0 0 {name=l90 lab=HOLDB}
C {lab_pin.sym} 1020 590 0 0 {name=l91 lab=VDRV}
C {lab_pin.sym} 1020 620 0 0 {name=l92 lab=VDRV}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 620 0 0 {name=M23 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 650 0 0 {name=l93 lab=REF_GATE}
C {lab_pin.sym} 1480 620 0 0 {name=l94 lab=GND_OFF}
C {lab_pin.sym} 1520 590 0 0 {name=l95 lab=VDRV}
C {lab_pin.sym} 1520 620 0 0 {name=l96 lab=VDRV}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 760 0 0 {name=M24 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 730 0 0 {name=l97 lab=REF_GATE}
C {lab_pin.sym} 480 760 0 0 {name=l98 lab=HOLDB}
C {lab_pin.sym} 520 790 0 0 {name=l99 lab=NAND_1}
C {lab_pin.sym} 520 760 0 0 {name=l100 lab=VSS}
T {stack of three, 1.3u in effect against 2u pull-ups.
X, held high only by the weak M3, drives the device at
VSS, whose channel stays at VSS. Higher in the stack its
channel rose with REF_GATE when HOLD asserted or released
and lifted X 0.8 to 0.9 V above VDRV} 560 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 880 0 0 {name=M25 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 850 0 0 {name=l101 lab=NAND_1}
C {lab_pin.sym} 480 880 0 0 {name=l102 lab=GND_OFF}
C {lab_pin.sym} 520 910 0 0 {name=l103 lab=NAND_2}
C {lab_pin.sym} 520 880 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1000 0 0 {name=M26 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 970 0 0 {name=l105 lab=NAND_2}
C {lab_pin.sym} 480 1000 0 0 {name=l106 lab=X}
C {lab_pin.sym} 520 1030 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 520 1000 0 0 {name=l108 lab=VSS}
C {capa.sym} 1260 800 0 0 {name=C3 m=1 value=3f}
C {lab_pin.sym} 1260 770 0 0 {name=l109 lab=REF_GATE}
C {lab_pin.sym} 1260 830 0 0 {name=l110 lab=VSS}
T {wire estimate, 30 um} 1290 790 0 0 0.15 0.15 {}
T {GND_ON GATE: (XB OR HOLD) AND REF_ON OFF} 480 1120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1220 0 0 {name=M27 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1250 0 0 {name=l111 lab=OAI_1}
C {lab_pin.sym} 480 1220 0 0 {name=l112 lab=HOLD}
C {lab_pin.sym} 520 1190 0 0 {name=l113 lab=VDRV}
C {lab_pin.sym} 520 1220 0 0 {name=l114 lab=VDRV}
T {series pull-ups twice as wide} 560 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1340 0 0 {name=M28 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1370 0 0 {name=l115 lab=GND_GATE}
C {lab_pin.sym} 480 1340 0 0 {name=l116 lab=XB}
C {lab_pin.sym} 520 1310 0 0 {name=l117 lab=OAI_1}
C {lab_pin.sym} 520 1340 0 0 {name=l118 lab=VDRV}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1220 0 0 {name=M29 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1250 0 0 {name=l119 lab=GND_GATE}
C {lab_pin.sym} 980 1220 0 0 {name=l120 lab=REF_OFF}
C {lab_pin.sym} 1020 1190 0 0 {name=l121 lab=VDRV}
C {lab_pin.sym} 1020 1220 0 0 {name=l122 lab=VDRV}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1480 0 0 {name=M30 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1450 0 0 {name=l123 lab=GND_GATE}
C {lab_pin.sym} 480 1480 0 0 {name=l124 lab=XB}
C {lab_pin.sym} 520 1510 0 0 {name=l125 lab=OAI_2}
C {lab_pin.sym} 520 1480 0 0 {name=l126 lab=VSS}
T {HOLD pulls GND_GATE low whatever the latch holds} 560 1460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1480 0 0 {name=M31 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1450 0 0 {name=l127 lab=GND_GATE}
C {lab_pin.sym} 980 1480 0 0 {name=l128 lab=HOLD}
C {lab_pin.sym} 1020 1510 0 0 {name=l129 lab=OAI_2}
C {lab_pin.sym} 1020 1480 0 0 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1600 0 0 {name=M32 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1570 0 0 {name=l131 lab=OAI_2}
C {lab_pin.sym} 480 1600 0 0 {name=l132 lab=REF_OFF}
C {lab_pin.sym} 520 1630 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 520 1600 0 0 {name=l134 lab=VSS}
C {capa.sym} 1260 1360 0 0 {name=C4 m=1 value=3f}
C {lab_pin.sym} 1260 1330 0 0 {name=l135 lab=GND_GATE}
C {lab_pin.sym} 1260 1390 0 0 {name=l136 lab=VSS}
T {wire estimate, 30 um} 1290 1350 0 0 0.15 0.15 {}
T {OUTPUT DRIVERS} 1980 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 620 0 0 {name=M33 l=0.5u w=12u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 650 0 0 {name=l137 lab=REF_ON}
C {lab_pin.sym} 1980 620 0 0 {name=l138 lab=REF_GATE}
C {lab_pin.sym} 2020 590 0 0 {name=l139 lab=VDRV}
C {lab_pin.sym} 2020 620 0 0 {name=l140 lab=VDRV}
T {REF_ON into 0.7 pF (MSB switch, 358u/0.6u): 1.7 ns edge
at ss, 125 C, 2.7 V; twice this width only raises
the current spikes on VDRV and VREF} 2060 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 760 0 0 {name=M34 l=0.6u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 730 0 0 {name=l141 lab=REF_ON}
C {lab_pin.sym} 1980 760 0 0 {name=l142 lab=REF_GATE}
C {lab_pin.sym} 2020 790 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 2020 760 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1220 0 0 {name=M35 l=0.5u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1250 0 0 {name=l145 lab=GND_ON}
C {lab_pin.sym} 1980 1220 0 0 {name=l146 lab=GND_GATE}
C {lab_pin.sym} 2020 1190 0 0 {name=l147 lab=VDRV}
C {lab_pin.sym} 2020 1220 0 0 {name=l148 lab=VDRV}
T {GND_ON into 0.4 pF (154u/0.6u)} 2060 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1360 0 0 {name=M36 l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1330 0 0 {name=l149 lab=GND_ON}
C {lab_pin.sym} 1980 1360 0 0 {name=l150 lab=GND_GATE}
C {lab_pin.sym} 2020 1390 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 2020 1360 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1760 -120 0 0 {name=C5 model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1760 -150 0 0 {name=l153 lab=GND_DELAY}
C {lab_pin.sym} 1760 -90 0 0 {name=l154 lab=VSS}
T {0.1 pF sets the non-overlap and holds
the node against the gate-drain kick
of the sense edge (3.3 V limit)} 1800 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1760 200 0 0 {name=C6 model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1760 170 0 0 {name=l155 lab=REF_DELAY}
C {lab_pin.sym} 1760 230 0 0 {name=l156 lab=VSS}
T {same as C5} 1800 170 0 0 0.15 0.15 {}
