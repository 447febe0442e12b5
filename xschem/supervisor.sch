v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=VREF}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=VN}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=VP}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=BUF}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=VOUT}
C {opin.sym} -400 -260 0 0 {name=p8 lab=VPARK}
C {opin.sym} -400 -240 0 0 {name=p9 lab=TRIP}
C {opin.sym} -400 -220 0 0 {name=p10 lab=CODE_HOLD}
C {opin.sym} -400 -200 0 0 {name=p11 lab=RUN}
C {opin.sym} -400 -180 0 0 {name=p12 lab=READY}
C {opin.sym} -400 -160 0 0 {name=p13 lab=READY_N}
T {PARK RAIL} -20 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MPR l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=VPARK}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=VPARK}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
T {one diode under VDD: 2.6 V at 3.3 V and under 3.0 V at 3.6 V,
follows VDD below; wide, so the logic's edges take little drop} 60 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -280 0 0 {name=MB1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -310 0 1 {name=l5 lab=VPARK}
C {lab_pin.sym} -20 -280 0 0 {name=l6 lab=VPARK}
C {lab_pin.sym} 20 -250 0 1 {name=l7 lab=PR1}
C {lab_pin.sym} 20 -280 0 1 {name=l8 lab=VSS}
T {bleeder of four diodes, about 0.1 uA at 3.6 V,
so MPR never runs at no current} 60 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -160 0 0 {name=MB2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l9 lab=PR1}
C {lab_pin.sym} -20 -160 0 0 {name=l10 lab=PR1}
C {lab_pin.sym} 20 -130 0 1 {name=l11 lab=PR2}
C {lab_pin.sym} 20 -160 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -40 0 0 {name=MB3 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l13 lab=PR2}
C {lab_pin.sym} -20 -40 0 0 {name=l14 lab=PR2}
C {lab_pin.sym} 20 -10 0 1 {name=l15 lab=PR3}
C {lab_pin.sym} 20 -40 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=MB4 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l17 lab=PR3}
C {lab_pin.sym} -20 80 0 0 {name=l18 lab=PR3}
C {lab_pin.sym} 20 110 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 80 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CPR model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l21 lab=VPARK}
C {lab_pin.sym} 0 230 0 0 {name=l22 lab=VSS}
T {about 1 pF: holds the rail through a VDD dip and
feeds the edges of the logic} 60 180 0 0 0.15 0.15 {}
T {BIAS} 1380 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -400 0 0 {name=MREF l=40u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=l23 lab=PB}
C {lab_pin.sym} 1380 -400 0 0 {name=l24 lab=VN}
C {lab_pin.sym} 1420 -370 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 1420 -400 0 1 {name=l26 lab=VSS}
T {1/80 of bias_ref's MN1: about 50 nA at tt, 35 nA at ss, -40 C;
every current source of the park rail and both delays scale with it} 1460 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -280 0 0 {name=MPB l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -310 0 1 {name=l27 lab=VPARK}
C {lab_pin.sym} 1380 -280 0 0 {name=l28 lab=PB}
C {lab_pin.sym} 1420 -250 0 1 {name=l29 lab=PB}
C {lab_pin.sym} 1420 -280 0 1 {name=l30 lab=VPARK}
T {park-rail mirror diode} 1460 -300 0 0 0.15 0.15 {}
T {VDD DIVIDER} 2780 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2800 -400 0 0 {name=RU[51:0] w=0.5e-6 l=80e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -430 0 0 {name=l31 lab=VDD,DV51,DV50,DV49,DV48,DV47,DV46,DV45,DV44,DV43,DV42,DV41,DV40,DV39,DV38,DV37,DV36,DV35,DV34,DV33,DV32,DV31,DV30,DV29,DV28,DV27,DV26,DV25,DV24,DV23,DV22,DV21,DV20,DV19,DV18,DV17,DV16,DV15,DV14,DV13,DV12,DV11,DV10,DV9,DV8,DV7,DV6,DV5,DV4,DV3,DV2,DV1}
C {lab_pin.sym} 2800 -370 0 0 {name=l32 lab=DV51,DV50,DV49,DV48,DV47,DV46,DV45,DV44,DV43,DV42,DV41,DV40,DV39,DV38,DV37,DV36,DV35,DV34,DV33,DV32,DV31,DV30,DV29,DV28,DV27,DV26,DV25,DV24,DV23,DV22,DV21,DV20,DV19,DV18,DV17,DV16,DV15,DV14,DV13,DV12,DV11,DV10,DV9,DV8,DV7,DV6,DV5,DV4,DV3,DV2,DV1,VSS}
T {52 rppd units of 0.5u x 80u, 2.1 MOhm, 1.6 uA at 3.3 V;
tap 1 at unit 24 (VDD_OK), tap 2 at 16 (VREF_OK), tap 3 at 22 (floor)} 2860 -420 0 0 0.15 0.15 {}
T {VDD_OK COMPARATOR} 4180 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 -400 0 0 {name=MTA l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -430 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 4180 -400 0 0 {name=l34 lab=VP}
C {lab_pin.sym} 4220 -370 0 1 {name=l35 lab=TA}
C {lab_pin.sym} 4220 -400 0 1 {name=l36 lab=VDD}
T {2/5 of bias_ref's MP2, 2 uA tail from VDD:
the switch must open within 200 ns of a VDD fault} 4260 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 -280 0 0 {name=M1A l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -310 0 1 {name=l37 lab=TA}
C {lab_pin.sym} 4180 -280 0 0 {name=l38 lab=VREF}
C {lab_pin.sym} 4220 -250 0 1 {name=l39 lab=NDA}
C {lab_pin.sym} 4220 -280 0 1 {name=l40 lab=VDD}
T {PMOS pair: its output never rises above the tail,
under 2.5 V, so M5A's gate stays within rating} 4260 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 -160 0 0 {name=M2A l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -190 0 1 {name=l41 lab=TA}
C {lab_pin.sym} 4180 -160 0 0 {name=l42 lab=DV24}
C {lab_pin.sym} 4220 -130 0 1 {name=l43 lab=OA}
C {lab_pin.sym} 4220 -160 0 1 {name=l44 lab=VDD}
T {body on VDD; high OA means VDD low} 4260 -180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 -40 0 0 {name=M3A l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -70 0 1 {name=l45 lab=NDA}
C {lab_pin.sym} 4180 -40 0 0 {name=l46 lab=NDA}
C {lab_pin.sym} 4220 -10 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 4220 -40 0 1 {name=l48 lab=VSS}
T {mirror load} 4260 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 80 0 0 {name=M4A l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 50 0 1 {name=l49 lab=OA}
C {lab_pin.sym} 4180 80 0 0 {name=l50 lab=NDA}
C {lab_pin.sym} 4220 110 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 4220 80 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 200 0 0 {name=M5A l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 170 0 1 {name=l53 lab=VDD_OK}
C {lab_pin.sym} 4180 200 0 0 {name=l54 lab=OA}
C {lab_pin.sym} 4220 230 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 4220 200 0 1 {name=l56 lab=VSS}
T {sized to carry the pull-up current at the mirror's balance,
so the pair trips without a systematic offset} 4260 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 320 0 0 {name=M6A l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 290 0 1 {name=l57 lab=VPARK}
C {lab_pin.sym} 4180 320 0 0 {name=l58 lab=PB}
C {lab_pin.sym} 4220 350 0 1 {name=l59 lab=VDD_OK}
C {lab_pin.sym} 4220 320 0 1 {name=l60 lab=VPARK}
T {0.2 uA pull-up, so VDD_OK stays low without bias
and a spike's fault ends within some 0.2 us} 4260 300 0 0 0.15 0.15 {}
T {VREF_OK COMPARATOR} 5580 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 -400 0 0 {name=MTB l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -430 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 5580 -400 0 0 {name=l62 lab=VP}
C {lab_pin.sym} 5620 -370 0 1 {name=l63 lab=TB}
C {lab_pin.sym} 5620 -400 0 1 {name=l64 lab=VDD}
T {0.25 uA: a lost VREF has 2 us} 5660 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 -280 0 0 {name=M1B l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -310 0 1 {name=l65 lab=TB}
C {lab_pin.sym} 5580 -280 0 0 {name=l66 lab=DV16}
C {lab_pin.sym} 5620 -250 0 1 {name=l67 lab=NDB}
C {lab_pin.sym} 5620 -280 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 -160 0 0 {name=M2B l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -190 0 1 {name=l69 lab=TB}
C {lab_pin.sym} 5580 -160 0 0 {name=l70 lab=VREF}
C {lab_pin.sym} 5620 -130 0 1 {name=l71 lab=OB}
C {lab_pin.sym} 5620 -160 0 1 {name=l72 lab=VDD}
T {high OB means VREF under 0.31 of VDD} 5660 -180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 -40 0 0 {name=M3B l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 -70 0 1 {name=l73 lab=NDB}
C {lab_pin.sym} 5580 -40 0 0 {name=l74 lab=NDB}
C {lab_pin.sym} 5620 -10 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 5620 -40 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 80 0 0 {name=M4B l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 50 0 1 {name=l77 lab=OB}
C {lab_pin.sym} 5580 80 0 0 {name=l78 lab=NDB}
C {lab_pin.sym} 5620 110 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 5620 80 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 200 0 0 {name=M5B l=2.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 170 0 1 {name=l81 lab=VREF_OK}
C {lab_pin.sym} 5580 200 0 0 {name=l82 lab=OB}
C {lab_pin.sym} 5620 230 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 5620 200 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 320 0 0 {name=M6B l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 290 0 1 {name=l85 lab=VPARK}
C {lab_pin.sym} 5580 320 0 0 {name=l86 lab=PB}
C {lab_pin.sym} 5620 350 0 1 {name=l87 lab=VREF_OK}
C {lab_pin.sym} 5620 320 0 1 {name=l88 lab=VPARK}
T {VDD FLOOR} 6980 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2v_5t.sym} 7000 -400 0 0 {name=QF1[3:0] model=npn13G2v_5t spiceprefix=X Nx=1 El=2.5}
C {lab_pin.sym} 7020 -450 0 1 {name=l601 lab=FC1}
C {lab_pin.sym} 6960 -400 0 0 {name=l602 lab=DV22}
C {lab_pin.sym} 7020 -350 0 1 {name=l603 lab=FE}
C {lab_pin.sym} 7050 -350 0 1 {name=l604 lab=VSS}
C {lab_pin.sym} 7070 -400 0 1 {name=l605 lab=VSS}
T {Brokaw cell on tap 3 (unit 22): the currents of QF1 and QF2
balance where tap 3 is about 1.05 V, 2.44 to 2.51 V of VDD at every
corner; ratios of units alone, so the resistor corner drops out.
Four units a side, since the kit draws each device's area on its own} 7060 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2v_5t.sym} 7000 -280 0 0 {name=QF2[31:0] model=npn13G2v_5t spiceprefix=X Nx=1 El=2.5}
C {lab_pin.sym} 7020 -330 0 1 {name=l606 lab=FC2}
C {lab_pin.sym} 6960 -280 0 0 {name=l607 lab=DV22}
C {lab_pin.sym} 7020 -230 0 1 {name=l608 lab=FE2}
C {lab_pin.sym} 7050 -230 0 1 {name=l609 lab=VSS}
C {lab_pin.sym} 7070 -280 0 1 {name=l610 lab=VSS}
T {eight times QF1: 54 mV across RF3 at balance;
the v type stands the 2 V collector-emitter of VDD 3.6 V} 7060 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2v_5t.sym} 7000 -160 0 0 {name=QF3[27:0] model=npn13G2v_5t spiceprefix=X Nx=1 El=2.5}
C {lab_pin.sym} 7020 -210 0 1 {name=l611 lab=FC1}
C {lab_pin.sym} 6960 -160 0 0 {name=l612 lab=DV22}
C {lab_pin.sym} 7020 -110 0 1 {name=l613 lab=DV22}
C {lab_pin.sym} 7050 -110 0 1 {name=l614 lab=VSS}
C {lab_pin.sym} 7070 -160 0 1 {name=l615 lab=VSS}
T {dummies: QF1's collector carries the same junctions as QF2's,
else a 0.36 V/us VDD ramp reads as 50 nA more in QF2.
Thermal nodes on VSS: each device dissipates under 1 uW, and the
model's own 1 GOhm thermal node stalled ngspice at zero current} 7060 -180 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 7000 -40 0 0 {name=RF3[3:0] w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7000 -70 0 0 {name=l616 lab=FE2,FT3,FT2,FT1}
C {lab_pin.sym} 7000 -10 0 0 {name=l617 lab=FT3,FT2,FT1,FE}
T {four rhigh units of 0.5 x 40 um, 0.5 MOhm:
about 0.1 uA a side at tt} 7060 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 7000 80 0 0 {name=RF4[17:0] w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7000 50 0 0 {name=l618 lab=FE,FU17,FU16,FU15,FU14,FU13,FU12,FU11,FU10,FU9,FU8,FU7,FU6,FU5,FU4,FU3,FU2,FU1}
C {lab_pin.sym} 7000 110 0 0 {name=l619 lab=FU17,FU16,FU15,FU14,FU13,FU12,FU11,FU10,FU9,FU8,FU7,FU6,FU5,FU4,FU3,FU2,FU1,VSS}
T {eighteen units: the PTAT drop that cancels the base-emitter
drift, chosen from DC sweeps of the cell alone at the four corners} 7060 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7000 200 0 0 {name=MFA l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 170 0 1 {name=l620 lab=VDD}
C {lab_pin.sym} 6980 200 0 0 {name=l621 lab=FC1}
C {lab_pin.sym} 7020 230 0 1 {name=l622 lab=FC1}
C {lab_pin.sym} 7020 200 0 1 {name=l623 lab=VDD}
T {collector loads on VDD keep the collectors above the bases;
the nodes stay low-impedance, so the cell never saturates} 7060 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7000 320 0 0 {name=MFB l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 290 0 1 {name=l624 lab=VDD}
C {lab_pin.sym} 6980 320 0 0 {name=l625 lab=FC2}
C {lab_pin.sym} 7020 350 0 1 {name=l626 lab=FC2}
C {lab_pin.sym} 7020 320 0 1 {name=l627 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 7000 440 0 0 {name=MFA2 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 410 0 1 {name=l628 lab=VDD}
C {lab_pin.sym} 6980 440 0 0 {name=l629 lab=FC1}
C {lab_pin.sym} 7020 470 0 1 {name=l630 lab=FM}
C {lab_pin.sym} 7020 440 0 1 {name=l631 lab=VDD}
T {copy of QF1's current} 7060 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 560 0 0 {name=MFM l=16u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 530 0 1 {name=l632 lab=FM}
C {lab_pin.sym} 6980 560 0 0 {name=l633 lab=FM}
C {lab_pin.sym} 7020 590 0 1 {name=l634 lab=VSS}
C {lab_pin.sym} 7020 560 0 1 {name=l635 lab=VSS}
T {turned to a sink; 32 um2, since this pair's offset
weighs most in the level} 7060 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 680 0 0 {name=MFM2 l=16u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 650 0 1 {name=l636 lab=FX}
C {lab_pin.sym} 6980 680 0 0 {name=l637 lab=FM}
C {lab_pin.sym} 7020 710 0 1 {name=l638 lab=VSS}
C {lab_pin.sym} 7020 680 0 1 {name=l639 lab=VSS}
T {QF1's copy pulls FX down: VDD above the floor} 7060 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7000 800 0 0 {name=MFB2 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 770 0 1 {name=l640 lab=VDD}
C {lab_pin.sym} 6980 800 0 0 {name=l641 lab=FC2}
C {lab_pin.sym} 7020 830 0 1 {name=l642 lab=FX}
C {lab_pin.sym} 7020 800 0 1 {name=l643 lab=VDD}
T {QF2's copy pulls FX up: VDD below the floor} 7060 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 920 0 0 {name=MFK l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 890 0 1 {name=l644 lab=FX}
C {lab_pin.sym} 6980 920 0 0 {name=l645 lab=FX}
C {lab_pin.sym} 7020 950 0 1 {name=l646 lab=VSS}
C {lab_pin.sym} 7020 920 0 1 {name=l647 lab=VSS}
T {clamps FX one Vth up, so it swings 0.2 V and M5F's gate
stays within rating; M5F copies it 50 times, so a few nA
of excess beat the 0.1 uA pull-up} 7060 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 1040 0 0 {name=M5F l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 1010 0 1 {name=l648 lab=FLOOR_OK}
C {lab_pin.sym} 6980 1040 0 0 {name=l649 lab=FX}
C {lab_pin.sym} 7020 1070 0 1 {name=l650 lab=VSS}
C {lab_pin.sym} 7020 1040 0 1 {name=l651 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 7000 1160 0 0 {name=MFP l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 1130 0 1 {name=l652 lab=VPARK}
C {lab_pin.sym} 6980 1160 0 0 {name=l653 lab=PB}
C {lab_pin.sym} 7020 1190 0 1 {name=l654 lab=FLOOR_OK}
C {lab_pin.sym} 7020 1160 0 1 {name=l655 lab=VPARK}
T {0.1 uA pull-up, on the park rail} 7060 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7000 1280 0 0 {name=MFH1 l=32u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 1250 0 1 {name=l656 lab=VDD}
C {lab_pin.sym} 6980 1280 0 0 {name=l657 lab=FC1}
C {lab_pin.sym} 7020 1310 0 1 {name=l658 lab=FH}
C {lab_pin.sym} 7020 1280 0 1 {name=l659 lab=VDD}
T {hysteresis: 1/16 of QF1's current into RF3 while FLOOR_OK
is high lowers the balance by some 50 mV of VDD. The gate on
the slow node keeps the step out of the cell's emitters} 7060 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 1400 0 0 {name=MFH2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 1370 0 1 {name=l660 lab=FH}
C {lab_pin.sym} 6980 1400 0 0 {name=l661 lab=FLOOR_OK}
C {lab_pin.sym} 7020 1430 0 1 {name=l662 lab=FE2}
C {lab_pin.sym} 7020 1400 0 1 {name=l663 lab=VSS}
T {SLOW NODES} 8380 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 8400 -400 0 0 {name=MSA1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8420 -430 0 1 {name=l97 lab=VPARK}
C {lab_pin.sym} 8380 -400 0 0 {name=l98 lab=VDD_OK}
C {lab_pin.sym} 8420 -370 0 1 {name=l99 lab=VDD_BAD}
C {lab_pin.sym} 8420 -400 0 1 {name=l100 lab=VPARK}
T {two skewed inverters on every slow node: the long device
keeps the crowbar current of a slow edge under 1 uA, the short
one passes a fault at once} 8460 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 8400 -280 0 0 {name=MSA2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 -310 0 1 {name=l101 lab=VDD_BAD}
C {lab_pin.sym} 8380 -280 0 0 {name=l102 lab=VDD_OK}
C {lab_pin.sym} 8420 -250 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 8420 -280 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 8400 -160 0 0 {name=MSA3 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8420 -190 0 1 {name=l105 lab=VPARK}
C {lab_pin.sym} 8380 -160 0 0 {name=l106 lab=VDD_BAD}
C {lab_pin.sym} 8420 -130 0 1 {name=l107 lab=VDD_GOOD}
C {lab_pin.sym} 8420 -160 0 1 {name=l108 lab=VPARK}
C {sg13g2_pr/sg13_hv_nmos.sym} 8400 -40 0 0 {name=MSA4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 -70 0 1 {name=l109 lab=VDD_GOOD}
C {lab_pin.sym} 8380 -40 0 0 {name=l110 lab=VDD_BAD}
C {lab_pin.sym} 8420 -10 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 8420 -40 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 8400 80 0 0 {name=MSB1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8420 50 0 1 {name=l113 lab=VPARK}
C {lab_pin.sym} 8380 80 0 0 {name=l114 lab=VREF_OK}
C {lab_pin.sym} 8420 110 0 1 {name=l115 lab=VREF_BAD}
C {lab_pin.sym} 8420 80 0 1 {name=l116 lab=VPARK}
C {sg13g2_pr/sg13_hv_nmos.sym} 8400 200 0 0 {name=MSB2 l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 170 0 1 {name=l117 lab=VREF_BAD}
C {lab_pin.sym} 8380 200 0 0 {name=l118 lab=VREF_OK}
C {lab_pin.sym} 8420 230 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 8420 200 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 8400 320 0 0 {name=MSB3 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8420 290 0 1 {name=l121 lab=VPARK}
C {lab_pin.sym} 8380 320 0 0 {name=l122 lab=VREF_BAD}
C {lab_pin.sym} 8420 350 0 1 {name=l123 lab=VREF_GOOD}
C {lab_pin.sym} 8420 320 0 1 {name=l124 lab=VPARK}
C {sg13g2_pr/sg13_hv_nmos.sym} 8400 440 0 0 {name=MSB4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 410 0 1 {name=l125 lab=VREF_GOOD}
C {lab_pin.sym} 8380 440 0 0 {name=l126 lab=VREF_BAD}
C {lab_pin.sym} 8420 470 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 8420 440 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 8400 560 0 0 {name=MSC1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8420 530 0 1 {name=l129 lab=VPARK}
C {lab_pin.sym} 8380 560 0 0 {name=l130 lab=FLOOR_OK}
C {lab_pin.sym} 8420 590 0 1 {name=l131 lab=FLOOR_BAD}
C {lab_pin.sym} 8420 560 0 1 {name=l132 lab=VPARK}
C {sg13g2_pr/sg13_hv_nmos.sym} 8400 680 0 0 {name=MSC2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 650 0 1 {name=l133 lab=FLOOR_BAD}
C {lab_pin.sym} 8380 680 0 0 {name=l134 lab=FLOOR_OK}
C {lab_pin.sym} 8420 710 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 8420 680 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 8400 800 0 0 {name=MSC3 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8420 770 0 1 {name=l137 lab=VPARK}
C {lab_pin.sym} 8380 800 0 0 {name=l138 lab=FLOOR_BAD}
C {lab_pin.sym} 8420 830 0 1 {name=l139 lab=FLOOR_GOOD}
C {lab_pin.sym} 8420 800 0 1 {name=l140 lab=VPARK}
C {sg13g2_pr/sg13_hv_nmos.sym} 8400 920 0 0 {name=MSC4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 890 0 1 {name=l141 lab=FLOOR_GOOD}
C {lab_pin.sym} 8380 920 0 0 {name=l142 lab=FLOOR_BAD}
C {lab_pin.sym} 8420 950 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 8420 920 0 1 {name=l144 lab=VSS}
T {FAULT} 9780 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 9800 -400 0 0 {name=MG1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9820 -430 0 1 {name=l153 lab=VPARK}
C {lab_pin.sym} 9780 -400 0 0 {name=l154 lab=VDD_GOOD}
C {lab_pin.sym} 9820 -370 0 1 {name=l155 lab=FAULT}
C {lab_pin.sym} 9820 -400 0 1 {name=l156 lab=VPARK}
T {NAND of the three conditions: the unfiltered fault} 9860 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 9800 -280 0 0 {name=MG2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9820 -310 0 1 {name=l157 lab=VPARK}
C {lab_pin.sym} 9780 -280 0 0 {name=l158 lab=VREF_GOOD}
C {lab_pin.sym} 9820 -250 0 1 {name=l159 lab=FAULT}
C {lab_pin.sym} 9820 -280 0 1 {name=l160 lab=VPARK}
C {sg13g2_pr/sg13_hv_pmos.sym} 9800 -160 0 0 {name=MG3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9820 -190 0 1 {name=l161 lab=VPARK}
C {lab_pin.sym} 9780 -160 0 0 {name=l162 lab=FLOOR_GOOD}
C {lab_pin.sym} 9820 -130 0 1 {name=l163 lab=FAULT}
C {lab_pin.sym} 9820 -160 0 1 {name=l164 lab=VPARK}
C {sg13g2_pr/sg13_hv_nmos.sym} 9800 -40 0 0 {name=MG4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9820 -70 0 1 {name=l165 lab=FAULT}
C {lab_pin.sym} 9780 -40 0 0 {name=l166 lab=VDD_GOOD}
C {lab_pin.sym} 9820 -10 0 1 {name=l167 lab=G1}
C {lab_pin.sym} 9820 -40 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 9800 80 0 0 {name=MG5 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9820 50 0 1 {name=l169 lab=G1}
C {lab_pin.sym} 9780 80 0 0 {name=l170 lab=VREF_GOOD}
C {lab_pin.sym} 9820 110 0 1 {name=l171 lab=G2}
C {lab_pin.sym} 9820 80 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 9800 200 0 0 {name=MG6 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9820 170 0 1 {name=l173 lab=G2}
C {lab_pin.sym} 9780 200 0 0 {name=l174 lab=FLOOR_GOOD}
C {lab_pin.sym} 9820 230 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 9820 200 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 9800 320 0 0 {name=CSU1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 9800 290 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 9800 350 0 0 {name=l178 lab=DV24}
T {speed-up capacitors in the divider's ratio (24 to 27 units):
tap 1 follows a fast VDD fall, where the units' own capacitance
would delay it some 0.1 us; 4 times the units' capacitance} 9860 300 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 9800 440 0 0 {name=CSU2 model=cap_cmim w=8.5e-6 l=8.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 9800 410 0 0 {name=l179 lab=DV24}
C {lab_pin.sym} 9800 470 0 0 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 9800 560 0 0 {name=MHYS l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9820 530 0 1 {name=l181 lab=DV25}
C {lab_pin.sym} 9780 560 0 0 {name=l182 lab=VDD_BAD}
C {lab_pin.sym} 9820 590 0 1 {name=l183 lab=DV24}
C {lab_pin.sym} 9820 560 0 1 {name=l184 lab=DV25}
T {shorts unit 24 while VDD is good: the falling level
sits 1/52 under the rising one} 9860 540 0 0 0.15 0.15 {}
T {TRACK DELAY} 11180 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 11200 -400 0 0 {name=MT1S l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 11220 -430 0 1 {name=l185 lab=VPARK}
C {lab_pin.sym} 11180 -400 0 0 {name=l186 lab=PB}
C {lab_pin.sym} 11220 -370 0 1 {name=l187 lab=T1S}
C {lab_pin.sym} 11220 -400 0 1 {name=l188 lab=VPARK}
T {50 nA into CT1: about 1.2 us at tt, from bias, for the
restarted buffer to settle at code 0 before the switch closes} 11260 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 11200 -280 0 0 {name=MT1E l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 11220 -310 0 1 {name=l189 lab=T1S}
C {lab_pin.sym} 11180 -280 0 0 {name=l190 lab=FAULT}
C {lab_pin.sym} 11220 -250 0 1 {name=l191 lab=CT1}
C {lab_pin.sym} 11220 -280 0 1 {name=l192 lab=VPARK}
C {sg13g2_pr/sg13_hv_nmos.sym} 11200 -160 0 0 {name=MT1R l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 11220 -190 0 1 {name=l193 lab=CT1}
C {lab_pin.sym} 11180 -160 0 0 {name=l194 lab=FAULT}
C {lab_pin.sym} 11220 -130 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 11220 -160 0 1 {name=l196 lab=VSS}
T {reset in some 10 ns: a fault opens the switch within gate
delays, and the long inverter's output is not kicked below VSS} 11260 -180 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 11200 -40 0 0 {name=CT1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 11200 -70 0 0 {name=l197 lab=CT1}
C {lab_pin.sym} 11200 -10 0 0 {name=l198 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 11200 80 0 0 {name=MT1A l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 11220 50 0 1 {name=l199 lab=VPARK}
C {lab_pin.sym} 11180 80 0 0 {name=l200 lab=CT1}
C {lab_pin.sym} 11220 110 0 1 {name=l201 lab=TRIP_L}
C {lab_pin.sym} 11220 80 0 1 {name=l202 lab=VPARK}
T {fast on a reset, long NMOS against a slow CT1} 11260 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 11200 200 0 0 {name=MT1B l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 11220 170 0 1 {name=l203 lab=TRIP_L}
C {lab_pin.sym} 11180 200 0 0 {name=l204 lab=CT1}
C {lab_pin.sym} 11220 230 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 11220 200 0 1 {name=l206 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 11200 320 0 0 {name=MT1C l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 11220 290 0 1 {name=l207 lab=VPARK}
C {lab_pin.sym} 11180 320 0 0 {name=l208 lab=TRIP_L}
C {lab_pin.sym} 11220 350 0 1 {name=l209 lab=TRIP_B}
C {lab_pin.sym} 11220 320 0 1 {name=l210 lab=VPARK}
C {sg13g2_pr/sg13_hv_nmos.sym} 11200 440 0 0 {name=MT1D l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 11220 410 0 1 {name=l211 lab=TRIP_B}
C {lab_pin.sym} 11180 440 0 0 {name=l212 lab=TRIP_L}
C {lab_pin.sym} 11220 470 0 1 {name=l213 lab=VSS}
C {lab_pin.sym} 11220 440 0 1 {name=l214 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 11200 560 0 0 {name=MT1F l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 11220 530 0 1 {name=l215 lab=VPARK}
C {lab_pin.sym} 11180 560 0 0 {name=l216 lab=TRIP_B}
C {lab_pin.sym} 11220 590 0 1 {name=l217 lab=TRIP}
C {lab_pin.sym} 11220 560 0 1 {name=l218 lab=VPARK}
T {to the monitor: opens the output switch alone} 11260 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 11200 680 0 0 {name=MT1G l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 11220 650 0 1 {name=l219 lab=TRIP}
C {lab_pin.sym} 11180 680 0 0 {name=l220 lab=TRIP_B}
C {lab_pin.sym} 11220 710 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 11220 680 0 1 {name=l222 lab=VSS}
T {PARK FILTER} 12580 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 12600 -400 0 0 {name=MFP1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 12620 -430 0 1 {name=l223 lab=VPARK}
C {lab_pin.sym} 12580 -400 0 0 {name=l224 lab=FAULT}
C {lab_pin.sym} 12620 -370 0 1 {name=l225 lab=CF}
C {lab_pin.sym} 12620 -400 0 1 {name=l226 lab=VPARK}
C {sg13g2_pr/sg13_hv_nmos.sym} 12600 -280 0 0 {name=MFN1 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 12620 -310 0 1 {name=l227 lab=CF}
C {lab_pin.sym} 12580 -280 0 0 {name=l228 lab=FAULT}
C {lab_pin.sym} 12620 -250 0 1 {name=l229 lab=FS}
C {lab_pin.sym} 12620 -280 0 1 {name=l230 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 12600 -160 0 0 {name=MFN2 l=40u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 12620 -190 0 1 {name=l231 lab=FS}
C {lab_pin.sym} 12580 -160 0 0 {name=l232 lab=VPARK}
C {lab_pin.sym} 12620 -130 0 1 {name=l233 lab=VSS}
C {lab_pin.sym} 12620 -160 0 1 {name=l234 lab=VSS}
T {about 0.5 uA: a fault must last some 0.3 us to park,
longer than a spike's fault with the comparators' recovery} 12660 -180 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 12600 -40 0 0 {name=CFF model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 12600 -70 0 0 {name=l235 lab=CF}
C {lab_pin.sym} 12600 -10 0 0 {name=l236 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 12600 80 0 0 {name=MPA l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 12620 50 0 1 {name=l237 lab=VPARK}
C {lab_pin.sym} 12580 80 0 0 {name=l238 lab=CF}
C {lab_pin.sym} 12620 110 0 1 {name=l239 lab=PARK_L}
C {lab_pin.sym} 12620 80 0 1 {name=l240 lab=VPARK}
C {sg13g2_pr/sg13_hv_nmos.sym} 12600 200 0 0 {name=MPB2 l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 12620 170 0 1 {name=l241 lab=PARK_L}
C {lab_pin.sym} 12580 200 0 0 {name=l242 lab=CF}
C {lab_pin.sym} 12620 230 0 1 {name=l243 lab=VSS}
C {lab_pin.sym} 12620 200 0 1 {name=l244 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 12600 320 0 0 {name=MPC l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 12620 290 0 1 {name=l245 lab=VPARK}
C {lab_pin.sym} 12580 320 0 0 {name=l246 lab=PARK_L}
C {lab_pin.sym} 12620 350 0 1 {name=l247 lab=PARK_B}
C {lab_pin.sym} 12620 320 0 1 {name=l248 lab=VPARK}
C {sg13g2_pr/sg13_hv_nmos.sym} 12600 440 0 0 {name=MPD l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 12620 410 0 1 {name=l249 lab=PARK_B}
C {lab_pin.sym} 12580 440 0 0 {name=l250 lab=PARK_L}
C {lab_pin.sym} 12620 470 0 1 {name=l251 lab=VSS}
C {lab_pin.sym} 12620 440 0 1 {name=l252 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 12600 560 0 0 {name=MPE l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 12620 530 0 1 {name=l253 lab=VPARK}
C {lab_pin.sym} 12580 560 0 0 {name=l254 lab=PARK_B}
C {lab_pin.sym} 12620 590 0 1 {name=l255 lab=PARK}
C {lab_pin.sym} 12620 560 0 1 {name=l256 lab=VPARK}
T {drives the park path} 12660 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 12600 680 0 0 {name=MPF l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 12620 650 0 1 {name=l257 lab=PARK}
C {lab_pin.sym} 12580 680 0 0 {name=l258 lab=PARK_B}
C {lab_pin.sym} 12620 710 0 1 {name=l259 lab=VSS}
C {lab_pin.sym} 12620 680 0 1 {name=l260 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 12600 800 0 0 {name=MPG l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 12620 770 0 1 {name=l261 lab=VPARK}
C {lab_pin.sym} 12580 800 0 0 {name=l262 lab=PARK}
C {lab_pin.sym} 12620 830 0 1 {name=l263 lab=RUN}
C {lab_pin.sym} 12620 800 0 1 {name=l264 lab=VPARK}
T {RUN drives the buffer's cut in bias_ref} 12660 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 12600 920 0 0 {name=MPH l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 12620 890 0 1 {name=l265 lab=RUN}
C {lab_pin.sym} 12580 920 0 0 {name=l266 lab=PARK}
C {lab_pin.sym} 12620 950 0 1 {name=l267 lab=VSS}
C {lab_pin.sym} 12620 920 0 1 {name=l268 lab=VSS}
T {CODE DELAY} 13980 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 14000 -400 0 0 {name=MT3S l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 14020 -430 0 1 {name=l269 lab=VPARK}
C {lab_pin.sym} 13980 -400 0 0 {name=l270 lab=PB}
C {lab_pin.sym} 14020 -370 0 1 {name=l271 lab=T3S}
C {lab_pin.sym} 14020 -400 0 1 {name=l272 lab=VPARK}
T {50 nA into CT3: about 0.5 us after the switch closes
on BUF and VOUT at 0 V, the code is loaded and both step together} 14060 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 14000 -280 0 0 {name=MT3E l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 14020 -310 0 1 {name=l273 lab=T3S}
C {lab_pin.sym} 13980 -280 0 0 {name=l274 lab=TRIP}
C {lab_pin.sym} 14020 -250 0 1 {name=l275 lab=T3E}
C {lab_pin.sym} 14020 -280 0 1 {name=l276 lab=VPARK}
C {sg13g2_pr/sg13_hv_pmos.sym} 14000 -160 0 0 {name=MT3F l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 14020 -190 0 1 {name=l277 lab=T3E}
C {lab_pin.sym} 13980 -160 0 0 {name=l278 lab=PARK}
C {lab_pin.sym} 14020 -130 0 1 {name=l279 lab=CT3}
C {lab_pin.sym} 14020 -160 0 1 {name=l280 lab=VPARK}
C {sg13g2_pr/sg13_hv_nmos.sym} 14000 -40 0 0 {name=MT3R l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 14020 -70 0 1 {name=l281 lab=CT3}
C {lab_pin.sym} 13980 -40 0 0 {name=l282 lab=PARK}
C {lab_pin.sym} 14020 -10 0 1 {name=l283 lab=VSS}
C {lab_pin.sym} 14020 -40 0 1 {name=l284 lab=VSS}
T {reset by the park alone: a spike never loads code 0} 14060 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 14000 80 0 0 {name=CT3 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 14000 50 0 0 {name=l285 lab=CT3}
C {lab_pin.sym} 14000 110 0 0 {name=l286 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 14000 200 0 0 {name=MT3A l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 14020 170 0 1 {name=l287 lab=VPARK}
C {lab_pin.sym} 13980 200 0 0 {name=l288 lab=CT3}
C {lab_pin.sym} 14020 230 0 1 {name=l289 lab=CODE_LOW}
C {lab_pin.sym} 14020 200 0 1 {name=l290 lab=VPARK}
C {sg13g2_pr/sg13_hv_nmos.sym} 14000 320 0 0 {name=MT3B l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 14020 290 0 1 {name=l291 lab=CODE_LOW}
C {lab_pin.sym} 13980 320 0 0 {name=l292 lab=CT3}
C {lab_pin.sym} 14020 350 0 1 {name=l293 lab=VSS}
C {lab_pin.sym} 14020 320 0 1 {name=l294 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 14000 440 0 0 {name=MT3C l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 14020 410 0 1 {name=l295 lab=VPARK}
C {lab_pin.sym} 13980 440 0 0 {name=l296 lab=CODE_LOW}
C {lab_pin.sym} 14020 470 0 1 {name=l297 lab=CODE_DONE}
C {lab_pin.sym} 14020 440 0 1 {name=l298 lab=VPARK}
C {sg13g2_pr/sg13_hv_nmos.sym} 14000 560 0 0 {name=MT3D l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 14020 530 0 1 {name=l299 lab=CODE_DONE}
C {lab_pin.sym} 13980 560 0 0 {name=l300 lab=CODE_LOW}
C {lab_pin.sym} 14020 590 0 1 {name=l301 lab=VSS}
C {lab_pin.sym} 14020 560 0 1 {name=l302 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 14000 680 0 0 {name=MCH1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 14020 650 0 1 {name=l303 lab=VPARK}
C {lab_pin.sym} 13980 680 0 0 {name=l304 lab=CODE_DONE}
C {lab_pin.sym} 14020 710 0 1 {name=l305 lab=CODE_HOLD}
C {lab_pin.sym} 14020 680 0 1 {name=l306 lab=VPARK}
T {CODE_HOLD = park or delay running, to the monitor's HOLD:
code 0, gain 1 and VOUT parked} 14060 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 14000 800 0 0 {name=MCH2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 14020 770 0 1 {name=l307 lab=VPARK}
C {lab_pin.sym} 13980 800 0 0 {name=l308 lab=RUN}
C {lab_pin.sym} 14020 830 0 1 {name=l309 lab=CODE_HOLD}
C {lab_pin.sym} 14020 800 0 1 {name=l310 lab=VPARK}
C {sg13g2_pr/sg13_hv_nmos.sym} 14000 920 0 0 {name=MCH3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 14020 890 0 1 {name=l311 lab=CODE_HOLD}
C {lab_pin.sym} 13980 920 0 0 {name=l312 lab=CODE_DONE}
C {lab_pin.sym} 14020 950 0 1 {name=l313 lab=CH1}
C {lab_pin.sym} 14020 920 0 1 {name=l314 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 14000 1040 0 0 {name=MCH4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 14020 1010 0 1 {name=l315 lab=CH1}
C {lab_pin.sym} 13980 1040 0 0 {name=l316 lab=RUN}
C {lab_pin.sym} 14020 1070 0 1 {name=l317 lab=VSS}
C {lab_pin.sym} 14020 1040 0 1 {name=l318 lab=VSS}
T {READY DELAY} 15380 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 15400 -400 0 0 {name=MT2S l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 15420 -430 0 1 {name=l319 lab=VPARK}
C {lab_pin.sym} 15380 -400 0 0 {name=l320 lab=PB}
C {lab_pin.sym} 15420 -370 0 1 {name=l321 lab=T2S}
C {lab_pin.sym} 15420 -400 0 1 {name=l322 lab=VPARK}
T {50 nA into CT2: about 2 us at tt after the code is
loaded, for VOUT to settle at its code} 15460 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 15400 -280 0 0 {name=MT2E l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 15420 -310 0 1 {name=l323 lab=T2S}
C {lab_pin.sym} 15380 -280 0 0 {name=l324 lab=CODE_HOLD}
C {lab_pin.sym} 15420 -250 0 1 {name=l325 lab=T2E}
C {lab_pin.sym} 15420 -280 0 1 {name=l326 lab=VPARK}
C {sg13g2_pr/sg13_hv_pmos.sym} 15400 -160 0 0 {name=MT2F l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 15420 -190 0 1 {name=l327 lab=T2E}
C {lab_pin.sym} 15380 -160 0 0 {name=l328 lab=PARK}
C {lab_pin.sym} 15420 -130 0 1 {name=l329 lab=CT2}
C {lab_pin.sym} 15420 -160 0 1 {name=l330 lab=VPARK}
C {sg13g2_pr/sg13_hv_nmos.sym} 15400 -40 0 0 {name=MT2R l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 15420 -70 0 1 {name=l331 lab=CT2}
C {lab_pin.sym} 15380 -40 0 0 {name=l332 lab=PARK}
C {lab_pin.sym} 15420 -10 0 1 {name=l333 lab=VSS}
C {lab_pin.sym} 15420 -40 0 1 {name=l334 lab=VSS}
T {reset by the park alone, so a spike keeps READY} 15460 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 15400 80 0 0 {name=CT2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 15400 50 0 0 {name=l335 lab=CT2}
C {lab_pin.sym} 15400 110 0 0 {name=l336 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 15400 200 0 0 {name=MT2A l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 15420 170 0 1 {name=l337 lab=VPARK}
C {lab_pin.sym} 15380 200 0 0 {name=l338 lab=CT2}
C {lab_pin.sym} 15420 230 0 1 {name=l339 lab=T2_N}
C {lab_pin.sym} 15420 200 0 1 {name=l340 lab=VPARK}
C {sg13g2_pr/sg13_hv_nmos.sym} 15400 320 0 0 {name=MT2B l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 15420 290 0 1 {name=l341 lab=T2_N}
C {lab_pin.sym} 15380 320 0 0 {name=l342 lab=CT2}
C {lab_pin.sym} 15420 350 0 1 {name=l343 lab=VSS}
C {lab_pin.sym} 15420 320 0 1 {name=l344 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 15400 440 0 0 {name=MT2C l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 15420 410 0 1 {name=l345 lab=VPARK}
C {lab_pin.sym} 15380 440 0 0 {name=l346 lab=T2_N}
C {lab_pin.sym} 15420 470 0 1 {name=l347 lab=T2_DONE}
C {lab_pin.sym} 15420 440 0 1 {name=l348 lab=VPARK}
C {sg13g2_pr/sg13_hv_nmos.sym} 15400 560 0 0 {name=MT2D l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 15420 530 0 1 {name=l349 lab=T2_DONE}
C {lab_pin.sym} 15380 560 0 0 {name=l350 lab=T2_N}
C {lab_pin.sym} 15420 590 0 1 {name=l351 lab=VSS}
C {lab_pin.sym} 15420 560 0 1 {name=l352 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 15400 680 0 0 {name=MRN1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 15420 650 0 1 {name=l353 lab=VPARK}
C {lab_pin.sym} 15380 680 0 0 {name=l354 lab=T2_DONE}
C {lab_pin.sym} 15420 710 0 1 {name=l355 lab=READY_N}
C {lab_pin.sym} 15420 680 0 1 {name=l356 lab=VPARK}
T {READY = delay done and no park} 15460 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 15400 800 0 0 {name=MRN2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 15420 770 0 1 {name=l357 lab=VPARK}
C {lab_pin.sym} 15380 800 0 0 {name=l358 lab=RUN}
C {lab_pin.sym} 15420 830 0 1 {name=l359 lab=READY_N}
C {lab_pin.sym} 15420 800 0 1 {name=l360 lab=VPARK}
C {sg13g2_pr/sg13_hv_nmos.sym} 15400 920 0 0 {name=MRN3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 15420 890 0 1 {name=l361 lab=READY_N}
C {lab_pin.sym} 15380 920 0 0 {name=l362 lab=T2_DONE}
C {lab_pin.sym} 15420 950 0 1 {name=l363 lab=R1}
C {lab_pin.sym} 15420 920 0 1 {name=l364 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 15400 1040 0 0 {name=MRN4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 15420 1010 0 1 {name=l365 lab=R1}
C {lab_pin.sym} 15380 1040 0 0 {name=l366 lab=RUN}
C {lab_pin.sym} 15420 1070 0 1 {name=l367 lab=VSS}
C {lab_pin.sym} 15420 1040 0 1 {name=l368 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 15400 1160 0 0 {name=MRR1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 15420 1130 0 1 {name=l369 lab=VPARK}
C {lab_pin.sym} 15380 1160 0 0 {name=l370 lab=READY_N}
C {lab_pin.sym} 15420 1190 0 1 {name=l371 lab=READY}
C {lab_pin.sym} 15420 1160 0 1 {name=l372 lab=VPARK}
C {sg13g2_pr/sg13_hv_nmos.sym} 15400 1280 0 0 {name=MRR2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 15420 1250 0 1 {name=l373 lab=READY}
C {lab_pin.sym} 15380 1280 0 0 {name=l374 lab=READY_N}
C {lab_pin.sym} 15420 1310 0 1 {name=l375 lab=VSS}
C {lab_pin.sym} 15420 1280 0 1 {name=l376 lab=VSS}
T {PARK PATH} 16780 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 16800 -400 0 0 {name=MPV l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 16820 -430 0 1 {name=l377 lab=VOUT}
C {lab_pin.sym} 16780 -400 0 0 {name=l378 lab=PARK}
C {lab_pin.sym} 16820 -370 0 1 {name=l379 lab=VSS}
C {lab_pin.sym} 16820 -400 0 1 {name=l380 lab=VSS}
T {second park device, gate on the park rail alone:
under 2 kOhm, 20 pF from 2.25 V to 4.7 mV in 0.3 us} 16860 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 16800 -280 0 0 {name=MPBUF l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 16820 -310 0 1 {name=l381 lab=BUF}
C {lab_pin.sym} 16780 -280 0 0 {name=l382 lab=PARK}
C {lab_pin.sym} 16820 -250 0 1 {name=l383 lab=VSS}
C {lab_pin.sym} 16820 -280 0 1 {name=l384 lab=VSS}
T {holds BUF at VSS while the buffer's current is cut} 16860 -300 0 0 0.15 0.15 {}
T {WIRE AND GATE LOADS} 18180 -520 0 0 0.3 0.3 {}
C {devices/capa.sym} 18200 -400 0 0 {name=CWVN value=30f m=1}
C {lab_pin.sym} 18200 -430 0 0 {name=l385 lab=VN}
C {lab_pin.sym} 18200 -370 0 0 {name=l386 lab=VSS}
T {bias lines from bias_ref, 300 um} 18260 -420 0 0 0.15 0.15 {}
C {devices/capa.sym} 18200 -280 0 0 {name=CWVP value=30f m=1}
C {lab_pin.sym} 18200 -310 0 0 {name=l387 lab=VP}
C {lab_pin.sym} 18200 -250 0 0 {name=l388 lab=VSS}
C {devices/capa.sym} 18200 -160 0 0 {name=CL1 value=5f m=1}
C {lab_pin.sym} 18200 -190 0 0 {name=l389 lab=TRIP_L}
C {lab_pin.sym} 18200 -130 0 0 {name=l390 lab=VSS}
T {outputs of the long inverters} 18260 -180 0 0 0.15 0.15 {}
C {devices/capa.sym} 18200 -40 0 0 {name=CL2 value=5f m=1}
C {lab_pin.sym} 18200 -70 0 0 {name=l391 lab=PARK_L}
C {lab_pin.sym} 18200 -10 0 0 {name=l392 lab=VSS}
C {devices/capa.sym} 18200 80 0 0 {name=CL3 value=5f m=1}
C {lab_pin.sym} 18200 50 0 0 {name=l393 lab=T2_N}
C {lab_pin.sym} 18200 110 0 0 {name=l394 lab=VSS}
C {devices/capa.sym} 18200 200 0 0 {name=CL4 value=5f m=1}
C {lab_pin.sym} 18200 170 0 0 {name=l395 lab=VDD_BAD}
C {lab_pin.sym} 18200 230 0 0 {name=l396 lab=VSS}
C {devices/capa.sym} 18200 320 0 0 {name=CL5 value=5f m=1}
C {lab_pin.sym} 18200 290 0 0 {name=l397 lab=VREF_BAD}
C {lab_pin.sym} 18200 350 0 0 {name=l398 lab=VSS}
C {devices/capa.sym} 18200 440 0 0 {name=CL6 value=5f m=1}
C {lab_pin.sym} 18200 410 0 0 {name=l399 lab=FLOOR_BAD}
C {lab_pin.sym} 18200 470 0 0 {name=l400 lab=VSS}
C {devices/capa.sym} 18200 560 0 0 {name=CL7 value=5f m=1}
C {lab_pin.sym} 18200 530 0 0 {name=l401 lab=CODE_LOW}
C {lab_pin.sym} 18200 590 0 0 {name=l402 lab=VSS}
T {WIRE LOADS OF THE LOGIC} 19580 -520 0 0 0.3 0.3 {}
C {devices/capa.sym} 19600 -400 0 0 {name=CW1 value=3f m=1}
C {lab_pin.sym} 19600 -430 0 0 {name=l403 lab=VDD_GOOD}
C {lab_pin.sym} 19600 -370 0 0 {name=l404 lab=VSS}
T {wire and gate loads of the logic, 3 fF a node;
the simulator needs them at the fast edges} 19660 -420 0 0 0.15 0.15 {}
C {devices/capa.sym} 19600 -280 0 0 {name=CW2 value=3f m=1}
C {lab_pin.sym} 19600 -310 0 0 {name=l405 lab=VREF_GOOD}
C {lab_pin.sym} 19600 -250 0 0 {name=l406 lab=VSS}
C {devices/capa.sym} 19600 -160 0 0 {name=CW3 value=3f m=1}
C {lab_pin.sym} 19600 -190 0 0 {name=l407 lab=FLOOR_OK}
C {lab_pin.sym} 19600 -130 0 0 {name=l408 lab=VSS}
C {devices/capa.sym} 19600 -40 0 0 {name=CW4 value=3f m=1}
C {lab_pin.sym} 19600 -70 0 0 {name=l409 lab=FLOOR_GOOD}
C {lab_pin.sym} 19600 -10 0 0 {name=l410 lab=VSS}
C {devices/capa.sym} 19600 80 0 0 {name=CW5 value=3f m=1}
C {lab_pin.sym} 19600 50 0 0 {name=l411 lab=FAULT}
C {lab_pin.sym} 19600 110 0 0 {name=l412 lab=VSS}
C {devices/capa.sym} 19600 200 0 0 {name=CW6 value=3f m=1}
C {lab_pin.sym} 19600 170 0 0 {name=l413 lab=G1}
C {lab_pin.sym} 19600 230 0 0 {name=l414 lab=VSS}
C {devices/capa.sym} 19600 320 0 0 {name=CW7 value=3f m=1}
C {lab_pin.sym} 19600 290 0 0 {name=l415 lab=G2}
C {lab_pin.sym} 19600 350 0 0 {name=l416 lab=VSS}
C {devices/capa.sym} 19600 440 0 0 {name=CW8 value=3f m=1}
C {lab_pin.sym} 19600 410 0 0 {name=l417 lab=TRIP_B}
C {lab_pin.sym} 19600 470 0 0 {name=l418 lab=VSS}
C {devices/capa.sym} 19600 560 0 0 {name=CW9 value=3f m=1}
C {lab_pin.sym} 19600 530 0 0 {name=l419 lab=TRIP}
C {lab_pin.sym} 19600 590 0 0 {name=l420 lab=VSS}
C {devices/capa.sym} 19600 680 0 0 {name=CW10 value=3f m=1}
C {lab_pin.sym} 19600 650 0 0 {name=l421 lab=CF}
C {lab_pin.sym} 19600 710 0 0 {name=l422 lab=VSS}
C {devices/capa.sym} 19600 800 0 0 {name=CW11 value=3f m=1}
C {lab_pin.sym} 19600 770 0 0 {name=l423 lab=FS}
C {lab_pin.sym} 19600 830 0 0 {name=l424 lab=VSS}
C {devices/capa.sym} 19600 920 0 0 {name=CW12 value=3f m=1}
C {lab_pin.sym} 19600 890 0 0 {name=l425 lab=PARK_B}
C {lab_pin.sym} 19600 950 0 0 {name=l426 lab=VSS}
C {devices/capa.sym} 19600 1040 0 0 {name=CW13 value=3f m=1}
C {lab_pin.sym} 19600 1010 0 0 {name=l427 lab=PARK}
C {lab_pin.sym} 19600 1070 0 0 {name=l428 lab=VSS}
C {devices/capa.sym} 19600 1160 0 0 {name=CW14 value=3f m=1}
C {lab_pin.sym} 19600 1130 0 0 {name=l429 lab=RUN}
C {lab_pin.sym} 19600 1190 0 0 {name=l430 lab=VSS}
C {devices/capa.sym} 19600 1280 0 0 {name=CW15 value=3f m=1}
C {lab_pin.sym} 19600 1250 0 0 {name=l431 lab=CODE_DONE}
C {lab_pin.sym} 19600 1310 0 0 {name=l432 lab=VSS}
C {devices/capa.sym} 19600 1400 0 0 {name=CW16 value=3f m=1}
C {lab_pin.sym} 19600 1370 0 0 {name=l433 lab=CODE_HOLD}
C {lab_pin.sym} 19600 1430 0 0 {name=l434 lab=VSS}
C {devices/capa.sym} 19600 1520 0 0 {name=CW17 value=3f m=1}
C {lab_pin.sym} 19600 1490 0 0 {name=l435 lab=CH1}
C {lab_pin.sym} 19600 1550 0 0 {name=l436 lab=VSS}
C {devices/capa.sym} 19600 1640 0 0 {name=CW18 value=3f m=1}
C {lab_pin.sym} 19600 1610 0 0 {name=l437 lab=T2_DONE}
C {lab_pin.sym} 19600 1670 0 0 {name=l438 lab=VSS}
C {devices/capa.sym} 19600 1760 0 0 {name=CW19 value=3f m=1}
C {lab_pin.sym} 19600 1730 0 0 {name=l439 lab=READY_N}
C {lab_pin.sym} 19600 1790 0 0 {name=l440 lab=VSS}
C {devices/capa.sym} 19600 1880 0 0 {name=CW20 value=3f m=1}
C {lab_pin.sym} 19600 1850 0 0 {name=l441 lab=READY}
C {lab_pin.sym} 19600 1910 0 0 {name=l442 lab=VSS}
C {devices/capa.sym} 19600 2000 0 0 {name=CW21 value=3f m=1}
C {lab_pin.sym} 19600 1970 0 0 {name=l443 lab=R1}
C {lab_pin.sym} 19600 2030 0 0 {name=l444 lab=VSS}
C {devices/capa.sym} 19600 2120 0 0 {name=CW22 value=3f m=1}
C {lab_pin.sym} 19600 2090 0 0 {name=l445 lab=CT1}
C {lab_pin.sym} 19600 2150 0 0 {name=l446 lab=VSS}
C {devices/capa.sym} 19600 2240 0 0 {name=CW23 value=3f m=1}
C {lab_pin.sym} 19600 2210 0 0 {name=l447 lab=CT2}
C {lab_pin.sym} 19600 2270 0 0 {name=l448 lab=VSS}
C {devices/capa.sym} 19600 2360 0 0 {name=CW24 value=3f m=1}
C {lab_pin.sym} 19600 2330 0 0 {name=l449 lab=CT3}
C {lab_pin.sym} 19600 2390 0 0 {name=l450 lab=VSS}
C {devices/capa.sym} 19600 2480 0 0 {name=CW25 value=3f m=1}
C {lab_pin.sym} 19600 2450 0 0 {name=l451 lab=T1S}
C {lab_pin.sym} 19600 2510 0 0 {name=l452 lab=VSS}
C {devices/capa.sym} 19600 2600 0 0 {name=CW26 value=3f m=1}
C {lab_pin.sym} 19600 2570 0 0 {name=l453 lab=T2S}
C {lab_pin.sym} 19600 2630 0 0 {name=l454 lab=VSS}
C {devices/capa.sym} 19600 2720 0 0 {name=CW27 value=3f m=1}
C {lab_pin.sym} 19600 2690 0 0 {name=l455 lab=T3S}
C {lab_pin.sym} 19600 2750 0 0 {name=l456 lab=VSS}
C {devices/capa.sym} 19600 2840 0 0 {name=CW28 value=3f m=1}
C {lab_pin.sym} 19600 2810 0 0 {name=l457 lab=T2E}
C {lab_pin.sym} 19600 2870 0 0 {name=l458 lab=VSS}
C {devices/capa.sym} 19600 2960 0 0 {name=CW29 value=3f m=1}
C {lab_pin.sym} 19600 2930 0 0 {name=l459 lab=T3E}
C {lab_pin.sym} 19600 2990 0 0 {name=l460 lab=VSS}
C {devices/capa.sym} 19600 3080 0 0 {name=CW30 value=3f m=1}
C {lab_pin.sym} 19600 3050 0 0 {name=l461 lab=PB}
C {lab_pin.sym} 19600 3110 0 0 {name=l462 lab=VSS}
C {devices/capa.sym} 19600 3200 0 0 {name=CW31 value=3f m=1}
C {lab_pin.sym} 19600 3170 0 0 {name=l463 lab=OA}
C {lab_pin.sym} 19600 3230 0 0 {name=l464 lab=VSS}
C {devices/capa.sym} 19600 3320 0 0 {name=CW32 value=3f m=1}
C {lab_pin.sym} 19600 3290 0 0 {name=l465 lab=OB}
C {lab_pin.sym} 19600 3350 0 0 {name=l466 lab=VSS}
C {devices/capa.sym} 19600 3440 0 0 {name=CW33 value=3f m=1}
C {lab_pin.sym} 19600 3410 0 0 {name=l467 lab=NDA}
C {lab_pin.sym} 19600 3470 0 0 {name=l468 lab=VSS}
C {devices/capa.sym} 19600 3560 0 0 {name=CW34 value=3f m=1}
C {lab_pin.sym} 19600 3530 0 0 {name=l469 lab=NDB}
C {lab_pin.sym} 19600 3590 0 0 {name=l470 lab=VSS}
C {devices/capa.sym} 19600 3680 0 0 {name=CW35 value=3f m=1}
C {lab_pin.sym} 19600 3650 0 0 {name=l471 lab=TA}
C {lab_pin.sym} 19600 3710 0 0 {name=l472 lab=VSS}
C {devices/capa.sym} 19600 3800 0 0 {name=CW36 value=3f m=1}
C {lab_pin.sym} 19600 3770 0 0 {name=l473 lab=TB}
C {lab_pin.sym} 19600 3830 0 0 {name=l474 lab=VSS}
C {devices/capa.sym} 19600 3920 0 0 {name=CW37 value=3f m=1}
C {lab_pin.sym} 19600 3890 0 0 {name=l475 lab=VDD_OK}
C {lab_pin.sym} 19600 3950 0 0 {name=l476 lab=VSS}
C {devices/capa.sym} 19600 4040 0 0 {name=CW38 value=3f m=1}
C {lab_pin.sym} 19600 4010 0 0 {name=l477 lab=VREF_OK}
C {lab_pin.sym} 19600 4070 0 0 {name=l478 lab=VSS}
C {devices/capa.sym} 19600 4160 0 0 {name=CW39 value=3f m=1}
C {lab_pin.sym} 19600 4130 0 0 {name=l479 lab=FX}
C {lab_pin.sym} 19600 4190 0 0 {name=l480 lab=VSS}
