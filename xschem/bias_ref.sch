v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BETA MULTIPLIER CORE} -20 -520 0 0 0.3 0.3 {}
T {OUTPUT MIRROR} 1180 -520 0 0 0.3 0.3 {}
T {START-UP} -20 -140 0 0 0.3 0.3 {}
T {WIRE LOAD ESTIMATES} 1180 -140 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=RUN}
C {opin.sym} -400 -280 0 0 {name=p5 lab=VN}
C {opin.sym} -400 -250 0 0 {name=p6 lab=VP}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MP1 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=VP}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=VN}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
T {1:1 mirror, 5 uA each,
L = 4 um against supply pull} -60 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=MP2 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 380 -400 0 0 {name=l6 lab=VP}
C {lab_pin.sym} 420 -370 0 1 {name=l7 lab=VP}
C {lab_pin.sym} 420 -400 0 1 {name=l8 lab=VDD}
T {matched to MP1} 340 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -220 0 0 {name=MN1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -250 0 1 {name=l9 lab=VN}
C {lab_pin.sym} -20 -220 0 0 {name=l10 lab=VN}
C {lab_pin.sym} 20 -190 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 -220 0 1 {name=l12 lab=VSS}
T {unit diode, strong inversion
so the current sets gm by R1} -60 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -220 0 0 {name=MN2 l=4u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -250 0 1 {name=l13 lab=VP}
C {lab_pin.sym} 380 -220 0 0 {name=l14 lab=VN}
C {lab_pin.sym} 420 -190 0 1 {name=l15 lab=RS}
C {lab_pin.sym} 420 -220 0 1 {name=l16 lab=VSS}
T {K = 4 units} 340 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -220 0 0 {name=R1 w=1e-6 l=116e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -250 0 0 {name=l17 lab=RS}
C {lab_pin.sym} 800 -190 0 0 {name=l18 lab=VSS}
T {30 kOhm, 5 uA in the core;
rppd like the buffer's nulling resistor} 740 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -400 0 0 {name=MN3 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l19 lab=SINK}
C {lab_pin.sym} 1180 -400 0 0 {name=l20 lab=VN}
C {lab_pin.sym} 1220 -370 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 1220 -400 0 1 {name=l22 lab=VSS}
T {IBIAS sink, 2x MN1 = 10 uA} 1140 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -620 0 0 {name=MCUT l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -650 0 1 {name=l39 lab=IBIAS}
C {lab_pin.sym} 1180 -620 0 0 {name=l40 lab=RUN}
C {lab_pin.sym} 1220 -590 0 1 {name=l41 lab=SINK}
C {lab_pin.sym} 1220 -620 0 1 {name=l42 lab=VSS}
T {cut of the buffer's reference current, off while the
supervisor parks; cascode on MN3's drain, so the 10 uA does
not depend on its on-resistance; RUN comes from the park rail} 1260 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -20 0 0 {name=MS1 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -50 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} -20 -20 0 0 {name=l24 lab=VN}
C {lab_pin.sym} 20 10 0 1 {name=l25 lab=ST}
C {lab_pin.sym} 20 -20 0 1 {name=l26 lab=VDD}
T {weak pull-up, 0.2 to 0.8 uA;
gate on VN keeps |VGS| under 3.3 V once running} -60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -20 0 0 {name=MS2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -50 0 1 {name=l27 lab=ST}
C {lab_pin.sym} 380 -20 0 0 {name=l28 lab=VN}
C {lab_pin.sym} 420 10 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 420 -20 0 1 {name=l30 lab=VSS}
T {detector, copy of MN1, pulls ST
low once the core runs} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -20 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -50 0 1 {name=l31 lab=VP}
C {lab_pin.sym} 780 -20 0 0 {name=l32 lab=ST}
C {lab_pin.sym} 820 10 0 1 {name=l33 lab=VN}
C {lab_pin.sym} 820 -20 0 1 {name=l34 lab=VSS}
T {start-up device, VP to VN while ST
is high, VGS below zero after start} 740 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -20 0 0 {name=C1 value=10f m=1}
C {lab_pin.sym} 1200 -50 0 0 {name=l35 lab=VN}
C {lab_pin.sym} 1200 10 0 0 {name=l36 lab=VSS}
T {wire estimate, 100 um} 1140 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 -20 0 0 {name=C2 value=10f m=1}
C {lab_pin.sym} 1600 -50 0 0 {name=l37 lab=VP}
C {lab_pin.sym} 1600 10 0 0 {name=l38 lab=VSS}
T {wire estimate, 100 um} 1540 40 0 0 0.2 0.2 {}
