v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=DVDD}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=VDRV}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=VSS}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=CODE_HOLD}
C {ipin.sym} -200 -300 0 0 {name=p6 lab=TRIP}
C {opin.sym} -200 -340 0 0 {name=p4 lab=HOLD}
C {opin.sym} -200 -280 0 0 {name=p7 lab=HOLD_TRACK}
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
C {lab_pin.sym} 1520 110 0 0 {name=l45 lab=DVDD_HOLD}
C {lab_pin.sym} 1480 80 0 0 {name=l46 lab=RELEASE}
C {lab_pin.sym} 1520 50 0 0 {name=l47 lab=VDRV}
C {lab_pin.sym} 1520 80 0 0 {name=l48 lab=VDRV}
T {HOLD while DVDD is absent} 1560 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 200 0 0 {name=M10 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l49 lab=DVDD_HOLD}
C {lab_pin.sym} 1480 200 0 0 {name=l50 lab=RELEASE}
C {lab_pin.sym} 1520 230 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1520 200 0 0 {name=l52 lab=VSS}
T {SUPERVISOR CODE HOLD} 1980 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 80 0 0 {name=M13 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 110 0 0 {name=l53 lab=NOR_1}
C {lab_pin.sym} 1980 80 0 0 {name=l54 lab=CODE_HOLD}
C {lab_pin.sym} 2020 50 0 0 {name=l55 lab=VDRV}
C {lab_pin.sym} 2020 80 0 0 {name=l56 lab=VDRV}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 200 0 0 {name=M14 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 0 {name=l57 lab=RUN}
C {lab_pin.sym} 1980 200 0 0 {name=l58 lab=DVDD_HOLD}
C {lab_pin.sym} 2020 170 0 0 {name=l59 lab=NOR_1}
C {lab_pin.sym} 2020 200 0 0 {name=l60 lab=VDRV}
T {CODE_HOLD comes from the park rail, up to 0.6 V under VDRV, so
M13 may conduct a little in series with M14, and M22 wins; at the
top of the stack, so its edges do not kick RUN past VDRV} 2060 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 320 0 0 {name=M21 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 290 0 0 {name=l61 lab=RUN}
C {lab_pin.sym} 1980 320 0 0 {name=l62 lab=DVDD_HOLD}
C {lab_pin.sym} 2020 350 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 2020 320 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 320 0 0 {name=M22 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 290 0 0 {name=l65 lab=RUN}
C {lab_pin.sym} 2180 320 0 0 {name=l66 lab=CODE_HOLD}
C {lab_pin.sym} 2220 350 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 2220 320 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 80 0 0 {name=M23 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 110 0 0 {name=l69 lab=HOLD}
C {lab_pin.sym} 2480 80 0 0 {name=l70 lab=RUN}
C {lab_pin.sym} 2520 50 0 0 {name=l71 lab=VDRV}
C {lab_pin.sym} 2520 80 0 0 {name=l72 lab=VDRV}
T {drives the HOLD inputs of ten shifters, 0.3 pF} 2560 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 200 0 0 {name=M24 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 170 0 0 {name=l73 lab=HOLD}
C {lab_pin.sym} 2480 200 0 0 {name=l74 lab=RUN}
C {lab_pin.sym} 2520 230 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 2520 200 0 0 {name=l76 lab=VSS}
T {TRACK SHIFTER HOLD} 1980 420 0 0 0.3 0.3 {}
T {the supervisor's TRIP opens the output switch alone, without
the code-0 load and park of HOLD} 1980 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 560 0 0 {name=M15 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 590 0 0 {name=l77 lab=NOR_2}
C {lab_pin.sym} 1980 560 0 0 {name=l78 lab=TRIP}
C {lab_pin.sym} 2020 530 0 0 {name=l79 lab=VDRV}
C {lab_pin.sym} 2020 560 0 0 {name=l80 lab=VDRV}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 680 0 0 {name=M16 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 710 0 0 {name=l81 lab=TRACK_RUN}
C {lab_pin.sym} 1980 680 0 0 {name=l82 lab=HOLD}
C {lab_pin.sym} 2020 650 0 0 {name=l83 lab=NOR_2}
C {lab_pin.sym} 2020 680 0 0 {name=l84 lab=VDRV}
T {M15 at the top, as M13} 2060 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 800 0 0 {name=M17 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l85 lab=TRACK_RUN}
C {lab_pin.sym} 1980 800 0 0 {name=l86 lab=HOLD}
C {lab_pin.sym} 2020 830 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 2020 800 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 800 0 0 {name=M18 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 770 0 0 {name=l89 lab=TRACK_RUN}
C {lab_pin.sym} 2180 800 0 0 {name=l90 lab=TRIP}
C {lab_pin.sym} 2220 830 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 2220 800 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 560 0 0 {name=M19 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 590 0 0 {name=l93 lab=HOLD_TRACK}
C {lab_pin.sym} 2480 560 0 0 {name=l94 lab=TRACK_RUN}
C {lab_pin.sym} 2520 530 0 0 {name=l95 lab=VDRV}
C {lab_pin.sym} 2520 560 0 0 {name=l96 lab=VDRV}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 680 0 0 {name=M20 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 650 0 0 {name=l97 lab=HOLD_TRACK}
C {lab_pin.sym} 2480 680 0 0 {name=l98 lab=TRACK_RUN}
C {lab_pin.sym} 2520 710 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 2520 680 0 0 {name=l100 lab=VSS}
T {WIRE LOADS OF THE NEW GATES} 2980 -20 0 0 0.3 0.3 {}
C {devices/capa.sym} 3000 80 0 0 {name=CW1 value=3f m=1}
C {lab_pin.sym} 3000 50 0 0 {name=lw1a lab=DVDD_HOLD}
C {lab_pin.sym} 3000 110 0 0 {name=lw1b lab=VSS}
C {devices/capa.sym} 3000 200 0 0 {name=CW2 value=10f m=1}
C {lab_pin.sym} 3000 170 0 0 {name=lw2a lab=NOR_1}
C {lab_pin.sym} 3000 230 0 0 {name=lw2b lab=VSS}
C {devices/capa.sym} 3000 320 0 0 {name=CW3 value=3f m=1}
C {lab_pin.sym} 3000 290 0 0 {name=lw3a lab=RUN}
C {lab_pin.sym} 3000 350 0 0 {name=lw3b lab=VSS}
C {devices/capa.sym} 3000 440 0 0 {name=CW4 value=10f m=1}
C {lab_pin.sym} 3000 410 0 0 {name=lw4a lab=NOR_2}
C {lab_pin.sym} 3000 470 0 0 {name=lw4b lab=VSS}
C {devices/capa.sym} 3000 560 0 0 {name=CW5 value=3f m=1}
C {lab_pin.sym} 3000 530 0 0 {name=lw5a lab=TRACK_RUN}
C {lab_pin.sym} 3000 590 0 0 {name=lw5b lab=VSS}
C {devices/capa.sym} 3000 680 0 0 {name=CW6 value=3f m=1}
C {lab_pin.sym} 3000 650 0 0 {name=lw6a lab=HOLD_TRACK}
C {lab_pin.sym} 3000 710 0 0 {name=lw6b lab=VSS}
T {3 fF a node, for the simulator at fast edges; 10 fF on the
stacks' inner nodes NOR_1 and NOR_2, which the top PMOS
leaves floating, against the kick of its gate} 3040 60 0 0 0.15 0.15 {}
