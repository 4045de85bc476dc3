v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=IN}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=OUT}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VSS}
T {ILONA-Tank tank buffer} -420 -380 0 0 0.3 0.3 {}
T {Typed out by xschem/typeout_buffer_prescaler.py: change the script, then run it again.} -420 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -200 0 0 0 {name=CC model=cap_cmim w=10.0e-6 l=10.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -30 0 1 {name=l1 lab=IN}
C {lab_pin.sym} -200 30 0 1 {name=l2 lab=IN1}
T {150 fF: about 8x the gate node, so most of the swing reaches IN1} -240 45 0 0 0.15 0.15 {}
T {bottom plate on IN1 keeps its substrate cap off the tank} -240 60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 100 -320 0 0 {name=RFB w=0.5e-6 l=24e-6 model=rppd body=VSS spiceprefix=X b=7 m=1}
C {lab_pin.sym} 100 -350 0 1 {name=l3 lab=O1}
C {lab_pin.sym} 100 -290 0 1 {name=l4 lab=IN1}
T {100 kOhm: IN1 sits at O1, a 10 MHz coupling corner with CC} 60 -275 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 -320 0 0 {name=RL1 w=1e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -350 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 300 -290 0 1 {name=l6 lab=O1}
T {1 kOhm: sets the current from VDD - V_GS, never starved at ss -40 C} 260 -275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 120 0 0 {name=MN0 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 90 0 1 {name=l7 lab=O1}
C {lab_pin.sym} 80 120 0 0 {name=l8 lab=IN1}
C {lab_pin.sym} 120 150 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 120 120 0 1 {name=l10 lab=VSS}
T {one V_GS in the stack: 0.3 to 0.5 mA, gain near 2.5 at 2.7 GHz (ss)} 60 165 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 500 -320 0 0 {name=RL2 w=1e-6 l=8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -350 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 500 -290 0 1 {name=l12 lab=OA}
T {twice RL1 for half the device: same V_GS, so OA sits at O1's level} 460 -275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 120 0 0 {name=MNA l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 90 0 1 {name=l13 lab=OA}
C {lab_pin.sym} 480 120 0 0 {name=l14 lab=O1}
C {lab_pin.sym} 520 150 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 520 120 0 1 {name=l16 lab=VSS}
T {half of MN0, biased by O1 directly} 460 165 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=CC2 model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l17 lab=OA}
C {lab_pin.sym} 700 30 0 1 {name=l18 lab=IN2}
T {96 fF: moves the level from V_GS to the inverter trip point} 660 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 -320 0 0 {name=RFB2 w=0.5e-6 l=24e-6 model=rppd body=VSS spiceprefix=X b=7 m=1}
C {lab_pin.sym} 900 -350 0 1 {name=l19 lab=O2}
C {lab_pin.sym} 900 -290 0 1 {name=l20 lab=IN2}
T {100 kOhm: self-bias at the trip point} 860 -275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MP1 l=0.2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -70 0 1 {name=l21 lab=O2}
C {lab_pin.sym} 880 -100 0 0 {name=l22 lab=IN2}
C {lab_pin.sym} 920 -130 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 920 -100 0 1 {name=l24 lab=VDD}
T {L=0.2u: pocket implant lowers Vt at ss -40 C} 860 -55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 120 0 0 {name=MN1 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 90 0 1 {name=l25 lab=O2}
C {lab_pin.sym} 880 120 0 0 {name=l26 lab=IN2}
C {lab_pin.sym} 920 150 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 920 120 0 1 {name=l28 lab=VSS}
T {P/N 2:1, trip point near VDD/2} 860 165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MP2 l=0.2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -70 0 1 {name=l29 lab=O3}
C {lab_pin.sym} 1180 -100 0 0 {name=l30 lab=O2}
C {lab_pin.sym} 1220 -130 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1220 -100 0 1 {name=l32 lab=VDD}
T {copy of the first inverter: its trip point tracks O2's bias} 1160 -55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 120 0 0 {name=MN2 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 90 0 1 {name=l33 lab=O3}
C {lab_pin.sym} 1180 120 0 0 {name=l34 lab=O2}
C {lab_pin.sym} 1220 150 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1220 120 0 1 {name=l36 lab=VSS}
T {same L and P/N ratio as MN1} 1160 165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=MP3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -70 0 1 {name=l37 lab=OUT}
C {lab_pin.sym} 1480 -100 0 0 {name=l38 lab=O3}
C {lab_pin.sym} 1520 -130 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1520 -100 0 1 {name=l40 lab=VDD}
T {drives the prescaler CLK (about 6 fF)} 1460 -55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 120 0 0 {name=MN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 90 0 1 {name=l41 lab=OUT}
C {lab_pin.sym} 1480 120 0 0 {name=l42 lab=O3}
C {lab_pin.sym} 1520 150 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1520 120 0 1 {name=l44 lab=VSS}
T {edges below 40 ps at the prescaler input} 1460 165 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} -50 350 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -50 320 0 1 {name=l45 lab=IN1}
C {lab_pin.sym} -50 380 0 1 {name=l46 lab=VSS}
T {IN1: CC plate to the gate and RFB, about 20 um} -90 400 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 250 350 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 250 320 0 1 {name=l47 lab=O1}
C {lab_pin.sym} 250 380 0 1 {name=l48 lab=VSS}
T {O1: RL1, RFB and MNA, about 15 um} 210 400 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 550 350 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 550 320 0 1 {name=l49 lab=OA}
C {lab_pin.sym} 550 380 0 1 {name=l50 lab=VSS}
T {OA: RL2 to CC2, about 15 um} 510 400 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 850 350 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 850 320 0 1 {name=l51 lab=IN2}
C {lab_pin.sym} 850 380 0 1 {name=l52 lab=VSS}
T {IN2: CC2 plate to gates and RFB2, about 15 um} 810 400 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1150 350 0 0 {name=CW5 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1150 320 0 1 {name=l53 lab=O2}
C {lab_pin.sym} 1150 380 0 1 {name=l54 lab=VSS}
T {O2: between inverters, about 10 um} 1110 400 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1450 350 0 0 {name=CW6 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1450 320 0 1 {name=l55 lab=O3}
C {lab_pin.sym} 1450 380 0 1 {name=l56 lab=VSS}
T {O3: between inverters, about 10 um} 1410 400 0 0 0.15 0.15 {}
