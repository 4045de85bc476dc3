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
T {150 fF: about 7x the gate node, so 87% of the swing reaches IN1} -240 45 0 0 0.15 0.15 {}
T {bottom plate on IN1 keeps its substrate cap off the tank} -240 60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 100 -320 0 0 {name=RFB w=0.5e-6 l=24e-6 model=rppd body=VSS spiceprefix=X b=7 m=1}
C {lab_pin.sym} 100 -350 0 1 {name=l3 lab=O1}
C {lab_pin.sym} 100 -290 0 1 {name=l4 lab=IN1}
T {100 kOhm, 8 x 24 um: with CC a 10 MHz coupling corner} 60 -275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MP1 l=0.2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -70 0 1 {name=l5 lab=O1}
C {lab_pin.sym} 80 -100 0 0 {name=l6 lab=IN1}
C {lab_pin.sym} 120 -130 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 120 -100 0 1 {name=l8 lab=VDD}
T {L=0.2u: pocket implant lowers Vt, most gain at 2.4 GHz at ss -40 C} 60 -55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 120 0 0 {name=MN1 l=0.2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 90 0 1 {name=l9 lab=O1}
C {lab_pin.sym} 80 120 0 0 {name=l10 lab=IN1}
C {lab_pin.sym} 120 150 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 120 120 0 1 {name=l12 lab=VSS}
T {4u: gain near 4 at 2.4 GHz (tt) for about 0.1 mA class A} 60 165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MP2 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -70 0 1 {name=l13 lab=O2}
C {lab_pin.sym} 480 -100 0 0 {name=l14 lab=O1}
C {lab_pin.sym} 520 -130 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 520 -100 0 1 {name=l16 lab=VDD}
T {1/4 copy of the first stage: its trip point tracks O1's bias} 460 -55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 120 0 0 {name=MN2 l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 90 0 1 {name=l17 lab=O2}
C {lab_pin.sym} 480 120 0 0 {name=l18 lab=O1}
C {lab_pin.sym} 520 150 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 520 120 0 1 {name=l20 lab=VSS}
T {same L and P/N ratio as MN1, light load on O1} 460 165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MP3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -70 0 1 {name=l21 lab=OUT}
C {lab_pin.sym} 880 -100 0 0 {name=l22 lab=O2}
C {lab_pin.sym} 920 -130 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 920 -100 0 1 {name=l24 lab=VDD}
T {taper 2x, drives the prescaler CLK (about 6 fF)} 860 -55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 120 0 0 {name=MN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 90 0 1 {name=l25 lab=OUT}
C {lab_pin.sym} 880 120 0 0 {name=l26 lab=O2}
C {lab_pin.sym} 920 150 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 920 120 0 1 {name=l28 lab=VSS}
T {edges below 40 ps at the prescaler input} 860 165 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} -50 350 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -50 320 0 1 {name=l29 lab=IN1}
C {lab_pin.sym} -50 380 0 1 {name=l30 lab=VSS}
T {IN1: CC plate to gates and RFB, about 20 um} -90 400 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 350 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 320 0 1 {name=l31 lab=O1}
C {lab_pin.sym} 300 380 0 1 {name=l32 lab=VSS}
T {O1: to RFB and second stage, about 15 um} 260 400 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 700 350 0 0 {name=CW3 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 700 320 0 1 {name=l33 lab=O2}
C {lab_pin.sym} 700 380 0 1 {name=l34 lab=VSS}
T {O2: between stages, about 10 um} 660 400 0 0 0.15 0.15 {}
