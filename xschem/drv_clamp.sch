v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {ipin.sym} -200 -380 0 0 {name=p2 lab=VREF}
C {opin.sym} -200 -360 0 0 {name=p3 lab=VDRV}
C {iopin.sym} -200 -340 0 0 {name=p4 lab=VSS}
T {PASS DEVICE} -20 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MP1 l=0.5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=GATE}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=VDRV}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
T {L = 0.5u, the rated length for PMOS. At 2.7 V the
amplifier pulls GATE to about 1.1 V and the rail drops
2 mV at its 1 uA load; at 3.6 V |VGS| stays below 1.8 V
because R2 limits how far GATE can fall} 60 -220 0 0 0.15 0.15 {}
T {ERROR AMPLIFIER} 480 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -200 0 0 {name=MP2 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 480 -200 0 0 {name=l6 lab=MIRROR}
C {lab_pin.sym} 520 -170 0 0 {name=l7 lab=MIRROR}
C {lab_pin.sym} 520 -200 0 0 {name=l8 lab=VDD}
T {mirror diode at 1.4 uA; at the same L its VSG sits
close to that of MP1 at the rail's few uA, so GATE
rests near MIRROR and R2 carries almost nothing} 560 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -200 0 0 {name=MP3 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 980 -200 0 0 {name=l10 lab=MIRROR}
C {lab_pin.sym} 1020 -170 0 0 {name=l11 lab=GATE}
C {lab_pin.sym} 1020 -200 0 0 {name=l12 lab=VDD}
T {same as MP2} 1060 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -60 0 0 {name=MN1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -90 0 0 {name=l13 lab=MIRROR}
C {lab_pin.sym} 480 -60 0 0 {name=l14 lab=TAP}
C {lab_pin.sym} 520 -30 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 520 -60 0 0 {name=l16 lab=VSS}
T {TAP on the diode side for negative feedback;
4u/2u in weak inversion at 1.4 uA, long for offset} 560 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -60 0 0 {name=MN2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -90 0 0 {name=l17 lab=GATE}
C {lab_pin.sym} 980 -60 0 0 {name=l18 lab=VREF}
C {lab_pin.sym} 1020 -30 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} 1020 -60 0 0 {name=l20 lab=VSS}
T {same as MN1} 1060 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 760 80 0 0 {name=R1 w=0.5e-6 l=15e-6 model=rhigh body=VSS spiceprefix=X b=2 m=1}
C {lab_pin.sym} 760 50 0 0 {name=l21 lab=TAIL}
C {lab_pin.sym} 760 110 0 0 {name=l22 lab=VSS}
T {tail, about 145 kOhm: 2.7 uA at tt and 1.6 uA at
ss, -40 C from VREF less one VGS; needs no start-up
once VREF is up} 800 70 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1260 -200 0 0 {name=R2 w=0.5e-6 l=15e-6 model=rhigh body=VSS spiceprefix=X b=17 m=1}
C {lab_pin.sym} 1260 -230 0 0 {name=l23 lab=MIRROR}
C {lab_pin.sym} 1260 -170 0 0 {name=l24 lab=GATE}
T {about 880 kOhm sets the amplifier's output resistance:
loop gain 34 to 52 dB with the GATE pole well above the
loop's unity-gain frequency (0.08 to 0.6 MHz, 76 deg or
more from 1 to 20 uA of load, 62 deg at 100 uA). It also bounds the swing of
GATE to about half the tail current times R2 around
MIRROR, which keeps MP1 below 1.8 V of |VGS|} 1300 -220 0 0 0.15 0.15 {}
T {DIVIDER} -20 200 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 300 0 0 {name=R3 w=0.5e-6 l=17e-6 model=rhigh body=VSS spiceprefix=X b=18 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l25 lab=VDRV}
C {lab_pin.sym} 0 330 0 0 {name=l26 lab=TAP}
T {19 segments over 12 below: TAP = VREF at
VDRV = 31/12 x 1.2 V = 3.1 V, about 1.8 uA;
rhigh for current, the ratio holds by matching} 40 290 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 0 440 0 0 {name=R4 w=0.5e-6 l=17e-6 model=rhigh body=VSS spiceprefix=X b=11 m=1}
C {lab_pin.sym} 0 410 0 0 {name=l27 lab=TAP}
C {lab_pin.sym} 0 470 0 0 {name=l28 lab=VSS}
T {12 segments of the same unit} 40 430 0 0 0.15 0.15 {}
T {DECOUPLING} 480 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 320 0 0 {name=MC1 l=10u w=1100u ng=110 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 290 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 480 320 0 0 {name=l30 lab=VDRV}
C {lab_pin.sym} 520 350 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 520 320 0 0 {name=l36 lab=VSS}
T {hv MOS capacitor, 48 pF at 4.4 fF/um2, three times
the MIM density; 190 pF in all. The 0 to 255 load draws
about 10 pC within 15 ns (switch gates 3 pC, the
shifters themselves 7 pC), a 55 mV droop. The gate sees
VDRV only; L = 10u keeps the channel fast enough for a
2 ns pulse. This is the loop's dominant pole.} 560 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 320 0 0 {name=MC2 l=10u w=1100u ng=110 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 290 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 980 320 0 0 {name=l32 lab=VDRV}
C {lab_pin.sym} 1020 350 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 1020 320 0 0 {name=l38 lab=VSS}
T {same as MC1} 1060 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 560 0 0 {name=MC3 l=10u w=1100u ng=110 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 530 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 480 560 0 0 {name=l40 lab=VDRV}
C {lab_pin.sym} 520 590 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 520 560 0 0 {name=l42 lab=VSS}
T {same as MC1} 560 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 560 0 0 {name=MC4 l=10u w=1100u ng=110 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 530 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 980 560 0 0 {name=l44 lab=VDRV}
C {lab_pin.sym} 1020 590 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1020 560 0 0 {name=l46 lab=VSS}
T {same as MC1} 1060 540 0 0 0.15 0.15 {}
C {capa.sym} 1500 320 0 0 {name=C3 m=1 value=5f}
C {lab_pin.sym} 1500 290 0 0 {name=l33 lab=GATE}
C {lab_pin.sym} 1500 350 0 0 {name=l34 lab=VSS}
T {wire estimate, 50 um} 1530 310 0 0 0.15 0.15 {}
