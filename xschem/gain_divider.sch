v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The divider stays connected from OUT to VSS in both ranges. Two tap switches into the buffer's inverting input pick
OUT (gain 1, BYPASS_ON high) or MID (gain 2, RANGE_ON high). FB draws no current, so neither switch carries divider current
and the gain is a ratio of unit strips alone. The selected tap never rises above 1.2 V.} -400 -700 0 0 0.2 0.2 {}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=OUT}
C {iopin.sym} -400 -540 0 0 {name=p2 lab=FB}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=RANGE_ON}
C {ipin.sym} -400 -500 0 0 {name=p4 lab=BYPASS_ON}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=VSS}
T {UPPER HALF, OUT TO MID} -20 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=RUA[3:0] w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=OUT,UA1,UA2,UA3}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=UA1,UA2,UA3,MID}
C {sg13g2_pr/rppd.sym} 160 -200 0 0 {name=RUB[3:0] w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -230 0 0 {name=l3 lab=OUT,UB1,UB2,UB3}
C {lab_pin.sym} 160 -170 0 0 {name=l4 lab=UB1,UB2,UB3,MID}
T {two strings of four unit strips (2R each), in parallel: 52 kOhm.
The same unit as the ladder, 2u x 200u, so the halves match to 0.04%} -40 -130 0 0 0.2 0.2 {}
T {LOWER HALF, MID TO VSS} -20 0 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 120 0 0 {name=RDA[3:0] w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 90 0 0 {name=l5 lab=MID,DA1,DA2,DA3}
C {lab_pin.sym} 0 150 0 0 {name=l6 lab=DA1,DA2,DA3,VSS}
C {sg13g2_pr/rppd.sym} 160 120 0 0 {name=RDB[3:0] w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 90 0 0 {name=l7 lab=MID,DB1,DB2,DB3}
C {lab_pin.sym} 160 150 0 0 {name=l8 lab=DB1,DB2,DB3,VSS}
T {same as the upper half; 11.5 uA from OUT at 1.2 V in gain 1, 23 uA at 2.4 V in gain 2} -40 190 0 0 0.2 0.2 {}
T {TAP SWITCHES} 580 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=MTAP1 l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l9 lab=OUT}
C {lab_pin.sym} 580 -200 0 0 {name=l10 lab=BYPASS_ON}
C {lab_pin.sym} 620 -170 0 0 {name=l11 lab=FB}
C {lab_pin.sym} 620 -200 0 0 {name=l12 lab=VSS}
T {gain 1: about 1 kOhm at ss_hot against the 1.2 V tap, in series with the
buffer's gate only; L = 0.6u because the gate sees the drive rail} 660 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 120 0 0 {name=MTAP2 l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 90 0 0 {name=l13 lab=MID}
C {lab_pin.sym} 580 120 0 0 {name=l14 lab=RANGE_ON}
C {lab_pin.sym} 620 150 0 0 {name=l15 lab=FB}
C {lab_pin.sym} 620 120 0 0 {name=l16 lab=VSS}
T {gain 2: same as MTAP1, so both taps inject the same charge; its 1 kOhm adds
to the 26 kOhm Thevenin resistance of MID, a pole near 6 MHz with the input pair} 660 90 0 0 0.2 0.2 {}
T {WIRE LOAD ESTIMATES} 580 280 0 0 0.3 0.3 {}
C {capa.sym} 600 400 0 0 {name=CWFB value=20f m=1}
C {lab_pin.sym} 600 370 0 0 {name=l17 lab=FB}
C {lab_pin.sym} 600 430 0 0 {name=l18 lab=VSS}
T {200 um to the buffer input} 640 390 0 0 0.2 0.2 {}
C {capa.sym} 900 400 0 0 {name=CWMID value=10f m=1}
C {lab_pin.sym} 900 370 0 0 {name=l19 lab=MID}
C {lab_pin.sym} 900 430 0 0 {name=l20 lab=VSS}
T {100 um between the halves} 940 390 0 0 0.2 0.2 {}
