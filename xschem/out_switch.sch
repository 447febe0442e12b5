v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BUF is the buffer output inside the loop. In track TRACK_ON is at VDRV and TRACK_OFF at VSS, and the gate
passes BUF to VOUT. In hold both halves are off and VOUT keeps its charge on the load. PARK_ON ties VOUT to VSS
in reset and while DVDD is absent. The level shifter turns the NMOS half off first and the PMOS half last.
Every gate of the switch and its dummies is fed through an rhigh resistor, so its edge takes tens of ns.} -400 -760 0 0 0.2 0.2 {}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=BUF}
C {iopin.sym} -400 -540 0 0 {name=p2 lab=VOUT}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=TRACK_ON}
C {ipin.sym} -400 -500 0 0 {name=p4 lab=TRACK_OFF}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=PARK_ON}
C {iopin.sym} -400 -460 0 0 {name=p6 lab=VDRV}
C {iopin.sym} -400 -440 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -420 0 0 {name=p8 lab=VSS}
T {TRANSMISSION GATE} -20 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MN l=0.6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=BUF}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=GN}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=VOUT}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VSS}
T {carries the low codes: 540 ohm at 0 V at ss_hot;
L = 0.6u because the gate sees the drive rail;
body on VSS, the substrate} 60 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MP l=0.5u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l5 lab=VOUT}
C {lab_pin.sym} 380 -200 0 0 {name=l6 lab=GP}
C {lab_pin.sym} 420 -170 0 0 {name=l7 lab=BUF}
C {lab_pin.sym} 420 -200 0 0 {name=l8 lab=VDD}
T {carries the high codes; four times MN, since the gate holds
at most 1.45 kOhm near 1.25 V at ss_hot with VDRV at 2.7 V,
where both halves have their least drive. Well on VDD: it is
the highest rail whenever BUF or VOUT is driven (2.4 V against
2.7 V at least), and it needs no VREF, unlike VDRV} 460 -250 0 0 0.2 0.2 {}
T {CHARGE-CANCELLING DUMMIES} -20 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=MND l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l9 lab=VOUT}
C {lab_pin.sym} -20 120 0 0 {name=l10 lab=GNB}
C {lab_pin.sym} 20 150 0 0 {name=l11 lab=VOUT}
C {lab_pin.sym} 20 120 0 0 {name=l12 lab=VSS}
T {a sixth of MN, on the VOUT side: it takes back the part of MN's
channel charge that reaches VOUT at the low codes, where MN holds
it alone. With the slow gates most of that charge leaves through
BUF, so half of MN (3u) over-cancelled: +0.32 LSB at gain-1 codes
16 to 0, and 2u still +0.17 LSB (carry bench, tt)} 60 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 120 0 0 {name=MPD l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 90 0 0 {name=l13 lab=VOUT}
C {lab_pin.sym} 380 120 0 0 {name=l14 lab=GPB}
C {lab_pin.sym} 420 150 0 0 {name=l15 lab=VOUT}
C {lab_pin.sym} 420 120 0 0 {name=l16 lab=VDD}
T {a third of MP, for gain-2 code 255, where MP holds the charge
alone: 6u left +0.10 LSB and 12u -0.15 LSB there (carry bench, tt);
well on VDD like MP's} 460 100 0 0 0.2 0.2 {}
T {GATE RESISTORS} 1400 -320 0 0 0.3 0.3 {}
T {With the level shifter's 1 ns edges the channel charge left each device faster than its dummy,
driven one inverter later, could take it back, and VOUT kicked by up to 1 LSB of gain 1 at each
open and close on 5 pF. Through these resistors each gate moves over 15 to 40 ns, so most channel
charge leaves while the channel still joins VOUT to BUF, and each dummy acts within the same edge.
Each dummy's resistor is 1.5 times its device's: with ideal resistors and half-size dummies,
equal resistors on the dummies' half gates let VOUT rise 0.25 LSB at gain-2 code 255 as MP
opened, and half the device's time constant let it rise 0.45 LSB as MP closed (switch_edges and
carry benches, tt). rhigh, 1360 ohm/sq at tt, w = 0.5 um, folded in 8 strips (b = 7); its own
capacitance, about 35 fF a MOhm, slows each gate further.} 1400 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 -100 0 0 {name=RGN w=0.5e-6 l=41.67e-6 model=rhigh body=VSS spiceprefix=X b=7 m=1}
C {lab_pin.sym} 1400 -130 0 0 {name=l43 lab=TRACK_ON}
C {lab_pin.sym} 1400 -70 0 0 {name=l44 lab=GN}
T {1 MOhm: MN's gate in about 15 ns} 1440 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 60 0 0 {name=RGNB w=0.5e-6 l=62.8e-6 model=rhigh body=VSS spiceprefix=X b=7 m=1}
C {lab_pin.sym} 1400 30 0 0 {name=l45 lab=TRACK_ON_B}
C {lab_pin.sym} 1400 90 0 0 {name=l46 lab=GNB}
T {1.5 MOhm into MND} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 -100 0 0 {name=RGP w=0.5e-6 l=24.76e-6 model=rhigh body=VSS spiceprefix=X b=7 m=1}
C {lab_pin.sym} 1800 -130 0 0 {name=l47 lab=TRACK_OFF}
C {lab_pin.sym} 1800 -70 0 0 {name=l48 lab=GP}
T {600 kOhm: MP's 4x gate in about 25 ns} 1840 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 60 0 0 {name=RGPB w=0.5e-6 l=37.45e-6 model=rhigh body=VSS spiceprefix=X b=7 m=1}
C {lab_pin.sym} 1800 30 0 0 {name=l49 lab=TRACK_OFF_B}
C {lab_pin.sym} 1800 90 0 0 {name=l50 lab=GPB}
T {900 kOhm into MPD} 1840 50 0 0 0.2 0.2 {}
T {DUMMY DRIVE} -20 280 0 0 0.3 0.3 {}
T {Each dummy takes the inverse of its own device's gate signal, through an inverter
and its resistor, so its edge runs with its device's edge. Driven from the other
device's gate, a dummy would act while that half still conducts and its charge
would go back to BUF. The inverters' PMOS wells sit on VDRV, their source and the
highest voltage their drains see; the NMOS bodies sit on VSS, the substrate.} -20 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 460 0 0 {name=MIN1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l17 lab=VDRV}
C {lab_pin.sym} -20 460 0 0 {name=l18 lab=TRACK_ON}
C {lab_pin.sym} 20 490 0 0 {name=l19 lab=TRACK_ON_B}
C {lab_pin.sym} 20 460 0 0 {name=l20 lab=VDRV}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 580 0 0 {name=MIN2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l21 lab=TRACK_ON_B}
C {lab_pin.sym} -20 580 0 0 {name=l22 lab=TRACK_ON}
C {lab_pin.sym} 20 610 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 580 0 0 {name=l24 lab=VSS}
T {inverter for MND, about 1 ns into RGNB} 60 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 460 0 0 {name=MIP1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l25 lab=VDRV}
C {lab_pin.sym} 380 460 0 0 {name=l26 lab=TRACK_OFF}
C {lab_pin.sym} 420 490 0 0 {name=l27 lab=TRACK_OFF_B}
C {lab_pin.sym} 420 460 0 0 {name=l28 lab=VDRV}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 580 0 0 {name=MIP2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 550 0 0 {name=l29 lab=TRACK_OFF_B}
C {lab_pin.sym} 380 580 0 0 {name=l30 lab=TRACK_OFF}
C {lab_pin.sym} 420 610 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 420 580 0 0 {name=l32 lab=VSS}
T {inverter for MPD, twice the size for its larger gate} 460 500 0 0 0.2 0.2 {}
T {PARK} 780 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 120 0 0 {name=MPARK l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 90 0 0 {name=l33 lab=VOUT}
C {lab_pin.sym} 780 120 0 0 {name=l34 lab=PARK_ON}
C {lab_pin.sym} 820 150 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 820 120 0 0 {name=l36 lab=VSS}
T {about 2 kOhm: discharges 50 pF in 0.1 us; small, since
its drain adds leakage and capacitance to VOUT} 860 100 0 0 0.2 0.2 {}
T {WIRE LOAD ESTIMATES} 780 280 0 0 0.3 0.3 {}
C {capa.sym} 800 400 0 0 {name=CWBUF value=20f m=1}
C {lab_pin.sym} 800 370 0 0 {name=l37 lab=BUF}
C {lab_pin.sym} 800 430 0 0 {name=l38 lab=VSS}
T {200 um from the buffer} 840 390 0 0 0.2 0.2 {}
C {capa.sym} 1100 400 0 0 {name=CWDUM value=5f m=1}
C {lab_pin.sym} 1100 370 0 0 {name=l39 lab=TRACK_OFF_B}
C {lab_pin.sym} 1100 430 0 0 {name=l40 lab=VSS}
T {50 um, each dummy gate} 1140 390 0 0 0.2 0.2 {}
C {capa.sym} 1100 520 0 0 {name=CWDUMN value=5f m=1}
C {lab_pin.sym} 1100 490 0 0 {name=l41 lab=TRACK_ON_B}
C {lab_pin.sym} 1100 550 0 0 {name=l42 lab=VSS}
