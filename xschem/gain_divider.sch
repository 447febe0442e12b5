v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/make_gain_divider.py, do not edit by hand} -400 -700 0 0 0.3 0.3 {}
T {Each half is two strings of four unit strips (2R). Gain 2: RANGE_ON high, BYPASS_ON low.} -400 -660 0 0 0.2 0.2 {}
T {Gain 1: BYPASS_ON high and RANGE_ON low, so no current flows through the bypass switch.} -400 -630 0 0 0.2 0.2 {}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=OUT}
C {iopin.sym} -400 -540 0 0 {name=p2 lab=FB}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=RANGE_ON}
C {ipin.sym} -400 -500 0 0 {name=p4 lab=BYPASS_ON}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RU00 w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=OUT}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=U0_1}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=RU01 w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 0 {name=l3 lab=U0_1}
C {lab_pin.sym} 0 130 0 0 {name=l4 lab=U0_2}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RU02 w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l5 lab=U0_2}
C {lab_pin.sym} 0 230 0 0 {name=l6 lab=U0_3}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RU03 w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l7 lab=U0_3}
C {lab_pin.sym} 0 330 0 0 {name=l8 lab=FB}
C {sg13g2_pr/rppd.sym} 120 0 0 0 {name=RU10 w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -30 0 0 {name=l9 lab=OUT}
C {lab_pin.sym} 120 30 0 0 {name=l10 lab=U1_1}
C {sg13g2_pr/rppd.sym} 120 100 0 0 {name=RU11 w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 70 0 0 {name=l11 lab=U1_1}
C {lab_pin.sym} 120 130 0 0 {name=l12 lab=U1_2}
C {sg13g2_pr/rppd.sym} 120 200 0 0 {name=RU12 w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 170 0 0 {name=l13 lab=U1_2}
C {lab_pin.sym} 120 230 0 0 {name=l14 lab=U1_3}
C {sg13g2_pr/rppd.sym} 120 300 0 0 {name=RU13 w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 270 0 0 {name=l15 lab=U1_3}
C {lab_pin.sym} 120 330 0 0 {name=l16 lab=FB}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RD00 w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l17 lab=FB}
C {lab_pin.sym} 400 30 0 0 {name=l18 lab=D0_1}
C {sg13g2_pr/rppd.sym} 400 100 0 0 {name=RD01 w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 70 0 0 {name=l19 lab=D0_1}
C {lab_pin.sym} 400 130 0 0 {name=l20 lab=D0_2}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=RD02 w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 0 {name=l21 lab=D0_2}
C {lab_pin.sym} 400 230 0 0 {name=l22 lab=D0_3}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=RD03 w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l23 lab=D0_3}
C {lab_pin.sym} 400 330 0 0 {name=l24 lab=BOT}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RD10 w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l25 lab=FB}
C {lab_pin.sym} 520 30 0 0 {name=l26 lab=D1_1}
C {sg13g2_pr/rppd.sym} 520 100 0 0 {name=RD11 w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 70 0 0 {name=l27 lab=D1_1}
C {lab_pin.sym} 520 130 0 0 {name=l28 lab=D1_2}
C {sg13g2_pr/rppd.sym} 520 200 0 0 {name=RD12 w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 170 0 0 {name=l29 lab=D1_2}
C {lab_pin.sym} 520 230 0 0 {name=l30 lab=D1_3}
C {sg13g2_pr/rppd.sym} 520 300 0 0 {name=RD13 w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 270 0 0 {name=l31 lab=D1_3}
C {lab_pin.sym} 520 330 0 0 {name=l32 lab=BOT}
T {upper half, OUT to FB} 0 380 0 0 0.2 0.2 {}
T {lower half, FB to BOT} 400 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 100 0 0 {name=MRANGE l=0.6u w=160u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l33 lab=BOT}
C {lab_pin.sym} 780 100 0 0 {name=l34 lab=RANGE_ON}
C {lab_pin.sym} 820 130 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 820 100 0 0 {name=l36 lab=VSS}
T {range switch, 0.05% of the lower half} 860 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -200 0 0 {name=MBYPASS l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l37 lab=OUT}
C {lab_pin.sym} 780 -200 0 0 {name=l38 lab=BYPASS_ON}
C {lab_pin.sym} 820 -170 0 0 {name=l39 lab=FB}
C {lab_pin.sym} 820 -200 0 0 {name=l40 lab=VSS}
T {bypass for gain 1, no DC current} 860 -240 0 0 0.2 0.2 {}
C {capa.sym} 1100 -200 0 0 {name=CWFB value=20f m=1}
C {lab_pin.sym} 1100 -230 0 0 {name=l41 lab=FB}
C {lab_pin.sym} 1100 -170 0 0 {name=l42 lab=VSS}
T {wire estimate: 200 um} 1140 -200 0 0 0.2 0.2 {}
