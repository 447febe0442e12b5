v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS FROM IBIAS} -20 -920 0 0 0.3 0.3 {}
T {FOLDED CASCODE FIRST STAGE} -20 -400 0 0 0.3 0.3 {}
T {OUTPUT STAGE AND COMPENSATION} -20 140 0 0 0.3 0.3 {}
T {WIRE LOAD ESTIMATES} -20 400 0 0 0.3 0.3 {}
T {PULL-UP CONTROL NEAR VSS} 1580 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 240 0 0 {name=MPD l=1u w=60u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 210 0 1 {name=l901 lab=VDD}
C {lab_pin.sym} 1580 240 0 0 {name=l902 lab=PG}
C {lab_pin.sym} 1620 270 0 1 {name=l903 lab=PG}
C {lab_pin.sym} 1620 240 0 1 {name=l904 lab=VDD}
T {MPO's own diode, 10 uA} 1540 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 240 0 0 {name=MNP l=4u w=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 210 0 1 {name=l905 lab=PG}
C {lab_pin.sym} 1980 240 0 0 {name=l906 lab=VBN}
C {lab_pin.sym} 2020 270 0 1 {name=l907 lab=VSS}
C {lab_pin.sym} 2020 240 0 1 {name=l908 lab=VSS}
T {10 uA out of MPD, 2x MNB} 1940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 240 0 0 {name=MXA l=1u w=14u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 210 0 1 {name=l909 lab=XA}
C {lab_pin.sym} 2380 240 0 0 {name=l910 lab=X}
C {lab_pin.sym} 2420 270 0 1 {name=l911 lab=XS}
C {lab_pin.sym} 2420 240 0 1 {name=l912 lab=VSS}
T {MNO at 1.4 times its density: 7 uA at
MNO's 150 uA, past MXL's 10 uA once X
rises as MNO starts to sink near VSS} 2340 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 240 0 0 {name=MXT l=4u w=90u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 210 0 1 {name=l913 lab=XS}
C {lab_pin.sym} 2780 240 0 0 {name=l914 lab=VBN}
C {lab_pin.sym} 2820 270 0 1 {name=l915 lab=VSS}
C {lab_pin.sym} 2820 240 0 1 {name=l916 lab=VSS}
T {limits MXA to 30 uA when X sits
high at code 0} 2740 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 240 0 0 {name=MXL l=1u w=60u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 210 0 1 {name=l917 lab=VDD}
C {lab_pin.sym} 3180 240 0 0 {name=l918 lab=IBIAS}
C {lab_pin.sym} 3220 270 0 1 {name=l919 lab=XA}
C {lab_pin.sym} 3220 240 0 1 {name=l920 lab=VDD}
T {10 uA load, as MPB} 3140 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 240 0 0 {name=MXC l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 210 0 1 {name=l921 lab=VDD}
C {lab_pin.sym} 3580 240 0 0 {name=l922 lab=XA}
C {lab_pin.sym} 3620 270 0 1 {name=l923 lab=XA}
C {lab_pin.sym} 3620 240 0 1 {name=l924 lab=VDD}
T {takes MXA's excess over MXL, so XA
stays within 1.4 V of VDD and MXS's
gate within rating at VDD 3.6 V} 3540 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 240 0 0 {name=MXS l=1u w=32u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 210 0 1 {name=l925 lab=VDD}
C {lab_pin.sym} 3980 240 0 0 {name=l926 lab=XA}
C {lab_pin.sym} 4020 270 0 1 {name=l927 lab=PG}
C {lab_pin.sym} 4020 240 0 1 {name=l928 lab=VDD}
T {32 times that excess into PG: a few uA
outrun MNP and cut MPO's pull-up, so near
VSS MNO holds BUF with little gate drive
instead of in deep triode} 3940 300 0 0 0.2 0.2 {}
C {ipin.sym} -400 -800 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -770 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -740 0 0 {name=p3 lab=OUT}
C {iopin.sym} -400 -710 0 0 {name=p4 lab=IBIAS}
C {iopin.sym} -400 -680 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -650 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -800 0 0 {name=MPB l=1u w=60u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -830 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -800 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 -770 0 1 {name=l3 lab=IBIAS}
C {lab_pin.sym} 20 -800 0 1 {name=l4 lab=VDD}
T {IBIAS input diode, 10 uA,
gm/Id 14, vdsat 0.13 V} -60 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -800 0 0 {name=MPT l=1u w=120u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -830 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 380 -800 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 420 -770 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 420 -800 0 1 {name=l8 lab=VDD}
T {tail 20 uA (2x MPB), vdsat 0.13 V
so INP = 1.2 V works at 2.7 V} 340 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -800 0 0 {name=MPN l=1u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -830 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 780 -800 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 820 -770 0 1 {name=l11 lab=VBN}
C {lab_pin.sym} 820 -800 0 1 {name=l12 lab=VDD}
T {5 uA into the sink bias diode} 740 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -800 0 0 {name=MPK l=1u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -830 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1180 -800 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} 1220 -770 0 1 {name=l15 lab=VBNC}
C {lab_pin.sym} 1220 -800 0 1 {name=l16 lab=VDD}
T {5 uA into the NMOS cascode bias} 1140 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -800 0 0 {name=MPO l=1u w=900u ng=36 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -830 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1580 -800 0 0 {name=l18 lab=PG}
C {lab_pin.sym} 1620 -770 0 1 {name=l19 lab=OUT}
C {lab_pin.sym} 1620 -800 0 1 {name=l20 lab=VDD}
T {output load 150 uA (15x MPD), vdsat 0.13 V
for 2.39 V out at 2.7 V} 1540 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -540 0 0 {name=MNB l=4u w=15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=l21 lab=VBN}
C {lab_pin.sym} -20 -540 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} 20 -510 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 -540 0 1 {name=l24 lab=VSS}
T {sink bias diode, a quarter of MSD} -60 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -540 0 0 {name=MNK l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -570 0 1 {name=l25 lab=VBNC}
C {lab_pin.sym} 380 -540 0 0 {name=l26 lab=VBNC}
C {lab_pin.sym} 420 -510 0 1 {name=l27 lab=NK}
C {lab_pin.sym} 420 -540 0 1 {name=l28 lab=VSS}
T {cascode bias diode at the
current density of MCD} 340 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -540 0 0 {name=RK w=1e-6 l=240e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -570 0 0 {name=l29 lab=NK}
C {lab_pin.sym} 800 -510 0 0 {name=l30 lab=VSS}
T {62 kOhm puts the folding
nodes near 0.3 V} 740 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -540 0 0 {name=RP w=1e-6 l=500e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -570 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1200 -510 0 0 {name=l32 lab=PK}
T {129 kOhm: 0.65 V across MLD and MLO} 1140 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -540 0 0 {name=MPC l=1u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -570 0 1 {name=l33 lab=PK}
C {lab_pin.sym} 1580 -540 0 0 {name=l34 lab=VPC}
C {lab_pin.sym} 1620 -510 0 1 {name=l35 lab=VPC}
C {lab_pin.sym} 1620 -540 0 1 {name=l36 lab=VDD}
T {PMOS cascode gate bias,
half of MKD} 1540 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -540 0 0 {name=MNC l=4u w=15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -570 0 1 {name=l37 lab=VPC}
C {lab_pin.sym} 1980 -540 0 0 {name=l38 lab=VBN}
C {lab_pin.sym} 2020 -510 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 2020 -540 0 1 {name=l40 lab=VSS}
T {5 uA sink for the PMOS cascode bias} 1940 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -280 0 0 {name=MIN l=3u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -310 0 1 {name=l41 lab=TAIL}
C {lab_pin.sym} -20 -280 0 0 {name=l42 lab=INN}
C {lab_pin.sym} 20 -250 0 1 {name=l43 lab=FD}
C {lab_pin.sym} 20 -280 0 1 {name=l44 lab=TAIL}
T {input pair, 10 uA each, gm/Id 9,
180 um2 each for flicker noise} -60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -280 0 0 {name=MIP l=3u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -310 0 1 {name=l45 lab=TAIL}
C {lab_pin.sym} 380 -280 0 0 {name=l46 lab=INP}
C {lab_pin.sym} 420 -250 0 1 {name=l47 lab=FO}
C {lab_pin.sym} 420 -280 0 1 {name=l48 lab=TAIL}
T {INP on the output side, so
OUT follows INP} 340 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -280 0 0 {name=MLD l=4u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -310 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 780 -280 0 0 {name=l50 lab=MG}
C {lab_pin.sym} 820 -250 0 1 {name=l51 lab=LD}
C {lab_pin.sym} 820 -280 0 1 {name=l52 lab=VDD}
T {mirror 10 uA, W/L 4 keeps
its gm and noise low} 740 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -280 0 0 {name=MLO l=4u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -310 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1180 -280 0 0 {name=l54 lab=MG}
C {lab_pin.sym} 1220 -250 0 1 {name=l55 lab=LO}
C {lab_pin.sym} 1220 -280 0 1 {name=l56 lab=VDD}
T {matched to MLD} 1140 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -280 0 0 {name=MKD l=1u w=60u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -310 0 1 {name=l57 lab=LD}
C {lab_pin.sym} 1580 -280 0 0 {name=l58 lab=VPC}
C {lab_pin.sym} 1620 -250 0 1 {name=l59 lab=MG}
C {lab_pin.sym} 1620 -280 0 1 {name=l60 lab=VDD}
T {PMOS cascode 10 uA, wide-swing
diode side} 1540 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -280 0 0 {name=MKO l=1u w=60u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -310 0 1 {name=l61 lab=LO}
C {lab_pin.sym} 1980 -280 0 0 {name=l62 lab=VPC}
C {lab_pin.sym} 2020 -250 0 1 {name=l63 lab=X}
C {lab_pin.sym} 2020 -280 0 1 {name=l64 lab=VDD}
T {PMOS cascode 10 uA, output side} 1940 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -20 0 0 {name=MSD l=4u w=60u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -50 0 1 {name=l65 lab=FD}
C {lab_pin.sym} -20 -20 0 0 {name=l66 lab=VBN}
C {lab_pin.sym} 20 10 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 20 -20 0 1 {name=l68 lab=VSS}
T {folding sink 20 uA, vdsat 0.2 V,
L = 4 um for flicker noise and gds} -60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -20 0 0 {name=MSO l=4u w=60u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -50 0 1 {name=l69 lab=FO}
C {lab_pin.sym} 380 -20 0 0 {name=l70 lab=VBN}
C {lab_pin.sym} 420 10 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 420 -20 0 1 {name=l72 lab=VSS}
T {matched to MSD} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -20 0 0 {name=MCD l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -50 0 1 {name=l73 lab=MG}
C {lab_pin.sym} 780 -20 0 0 {name=l74 lab=VBNC}
C {lab_pin.sym} 820 10 0 1 {name=l75 lab=FD}
C {lab_pin.sym} 820 -20 0 1 {name=l76 lab=VSS}
T {NMOS cascode 10 uA, vdsat 0.14 V} 740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -20 0 0 {name=MCO l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -50 0 1 {name=l77 lab=X}
C {lab_pin.sym} 1180 -20 0 0 {name=l78 lab=VBNC}
C {lab_pin.sym} 1220 10 0 1 {name=l79 lab=FO}
C {lab_pin.sym} 1220 -20 0 1 {name=l80 lab=VSS}
T {matched to MCD} 1140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=MNO l=1u w=300u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l81 lab=OUT}
C {lab_pin.sym} -20 240 0 0 {name=l82 lab=X}
C {lab_pin.sym} 20 270 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 20 240 0 1 {name=l84 lab=VSS}
T {output device 150 uA, gm/Id 15, 2 mS,
keeps gain with OUT at 75 mV} -60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 240 0 0 {name=RZ w=4e-6 l=15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 210 0 0 {name=l85 lab=X}
C {lab_pin.sym} 400 270 0 0 {name=l86 lab=Z}
T {nulling resistor 1 kOhm, about 2/gm of MNO,
rppd like the bias resistor} 340 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 240 0 0 {name=CC model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 210 0 0 {name=l87 lab=Z}
C {lab_pin.sym} 800 270 0 0 {name=l88 lab=OUT}
T {Miller capacitor 7.4 pF,
lower plate on OUT} 740 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 240 0 0 {name=MCL l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=l89 lab=X}
C {lab_pin.sym} 1180 240 0 0 {name=l90 lab=VBN}
C {lab_pin.sym} 1220 270 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1220 240 0 1 {name=l92 lab=X}
T {gate clamp: X stays below VBN + |Vtp|
(1.3 to 1.6 V) while OUT sits at code 0} 1140 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 500 0 0 {name=C1 value=20f m=1}
C {lab_pin.sym} 0 470 0 0 {name=l93 lab=X}
C {lab_pin.sym} 0 530 0 0 {name=l94 lab=VSS}
T {wire estimate, 200 um} -60 560 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 500 0 0 {name=C2 value=10f m=1}
C {lab_pin.sym} 400 470 0 0 {name=l95 lab=FD}
C {lab_pin.sym} 400 530 0 0 {name=l96 lab=VSS}
T {wire estimate, 100 um} 340 560 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 500 0 0 {name=C3 value=10f m=1}
C {lab_pin.sym} 800 470 0 0 {name=l97 lab=FO}
C {lab_pin.sym} 800 530 0 0 {name=l98 lab=VSS}
T {wire estimate, 100 um} 740 560 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 500 0 0 {name=C4 value=10f m=1}
C {lab_pin.sym} 1200 470 0 0 {name=l99 lab=TAIL}
C {lab_pin.sym} 1200 530 0 0 {name=l100 lab=VSS}
T {wire estimate, 100 um} 1140 560 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 500 0 0 {name=C5 value=10f m=1}
C {lab_pin.sym} 1600 470 0 0 {name=l101 lab=MG}
C {lab_pin.sym} 1600 530 0 0 {name=l102 lab=VSS}
T {wire estimate, 100 um} 1540 560 0 0 0.2 0.2 {}
