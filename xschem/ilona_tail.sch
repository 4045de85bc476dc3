v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {MIRROR AND FILTER} -40 -330 0 0 0.4 0.4 {}
T {REPLICA STACK} 400 -10 0 0 0.4 0.4 {}
T {FOOT SWITCHES} 400 330 0 0 0.4 0.4 {}
T {PMOS PAIR BIAS} 800 -10 0 0 0.4 0.4 {}
T {quarter unit: 30 uA} 880 40 0 0 0.2 0.2 {}
T {0.62k: VB near 20 mV, since the wider core NMOS
pair lowers the common mode; the tail gains its headroom} 880 200 0 0 0.2 0.2 {}
T {2p: holds VB quiet against the gate resistors} 1000 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=MB l=0.5u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l60 lab=VDD}
C {lab_pin.sym} 780 100 0 0 {name=l61 lab=TG}
C {lab_pin.sym} 820 130 0 0 {name=l62 lab=VB}
C {lab_pin.sym} 820 100 0 0 {name=l63 lab=VDD}
C {sg13g2_pr/rppd.sym} 820 250 0 0 {name=RVB w=1e-6 l=2.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 220 0 0 {name=l64 lab=VB}
C {lab_pin.sym} 820 280 0 0 {name=l65 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 950 250 0 0 {name=CVB model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 950 220 0 0 {name=l66 lab=VB}
C {lab_pin.sym} 950 280 0 0 {name=l67 lab=VSS}
T {ENABLE BUFFERS} -40 200 0 0 0.4 0.4 {}
T {48u/0.5u at 120 uA, 12 fingers} 40 -290 0 0 0.2 0.2 {}
T {50k: with 20p, tau 1 us, corner 160 kHz} 170 -290 0 0 0.2 0.2 {}
T {20p to VDD: about 30 x C_gd of the tail (near 0.6 pF),
so a step on TAIL moves the gate little
four 5p devices, since MIM.g allows 5625 um2 each} 170 -140 0 0 0.2 0.2 {}
T {360 fingers: 3.6 mA from 120 uA
W/L of 2880 keeps V_dsat low, so the tail
stays in saturation at 0.16 V} 480 -290 0 0 0.2 0.2 {}
T {2p: shorts the 2f0 ripple on TAIL} 620 -140 0 0 0.2 0.2 {}
T {twice the core PMOS, gate at VB as in the core
so TAIL holds the same V_SG while EN is low} 480 40 0 0 0.2 0.2 {}
T {twice the core NMOS (180 um), diode: same density} 480 230 0 0 0.2 0.2 {}
T {150u/0.13u, gate at VDD when on: about 7 ohm,
20 mV at 3 mA} 480 440 0 0 0.2 0.2 {}
T {12u/6u: drives about 0.2 pF of switch gate
in about 100 ps} -40 460 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=IBIAS}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=TAIL}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=FOOT}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=VB}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MD l=0.5u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=XD}
C {sg13g2_pr/rppd.sym} 80 -100 0 0 {name=RX w=1e-6 l=9.62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 -130 0 0 {name=l7 lab=XD}
C {lab_pin.sym} 80 -70 0 0 {name=l8 lab=IBIAS}
T {2.5k: drops 0.3 V at 120 uA, so the diode's
V_SD is near the tail's} 100 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/rppd.sym} 150 -200 0 0 {name=RF w=0.5e-6 l=97.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 -230 0 0 {name=l5 lab=IBIAS}
C {lab_pin.sym} 150 -170 0 0 {name=l6 lab=TG}
C {sg13g2_pr/cap_cmim.sym} 260 -200 0 0 {name=CF1 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 -230 0 0 {name=lf1t lab=TG}
C {lab_pin.sym} 260 -170 0 0 {name=lf1b lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 300 -200 0 0 {name=CF2 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -230 0 0 {name=lf2t lab=TG}
C {lab_pin.sym} 300 -170 0 0 {name=lf2b lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 340 -200 0 0 {name=CF3 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 -230 0 0 {name=lf3t lab=TG}
C {lab_pin.sym} 340 -170 0 0 {name=lf3b lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 380 -200 0 0 {name=CF4 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 380 -230 0 0 {name=lf4t lab=TG}
C {lab_pin.sym} 380 -170 0 0 {name=lf4b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -200 0 0 {name=MT l=0.5u w=1440u ng=360 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -230 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 430 -200 0 0 {name=l10 lab=TG}
C {lab_pin.sym} 470 -170 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 470 -200 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 600 -200 0 0 {name=CT model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -230 0 0 {name=l13 lab=TAIL}
C {lab_pin.sym} 600 -170 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=MRP l=0.13u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 380 100 0 0 {name=l16 lab=VB}
C {lab_pin.sym} 420 130 0 0 {name=l17 lab=REP}
C {lab_pin.sym} 420 100 0 0 {name=l18 lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MRN l=0.3u w=360u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 0 {name=l19 lab=REP}
C {lab_pin.sym} 380 250 0 0 {name=l20 lab=REP}
C {lab_pin.sym} 420 280 0 0 {name=l21 lab=RFOOT}
C {lab_pin.sym} 420 250 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MSR l=0.13u w=150u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l23 lab=RFOOT}
C {lab_pin.sym} 380 400 0 0 {name=l24 lab=ENB}
C {lab_pin.sym} 420 430 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 400 0 0 {name=MSC l=0.13u w=150u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 370 0 0 {name=l27 lab=FOOT}
C {lab_pin.sym} 630 400 0 0 {name=l28 lab=ENI}
C {lab_pin.sym} 670 430 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 670 400 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MI1P l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l32 lab=EN}
C {lab_pin.sym} 20 330 0 0 {name=l33 lab=ENB}
C {lab_pin.sym} 20 300 0 0 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MI1N l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l35 lab=ENB}
C {lab_pin.sym} -20 400 0 0 {name=l36 lab=EN}
C {lab_pin.sym} 20 430 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MI2P l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 180 300 0 0 {name=l40 lab=ENB}
C {lab_pin.sym} 220 330 0 0 {name=l41 lab=ENI}
C {lab_pin.sym} 220 300 0 0 {name=l42 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MI2N l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l43 lab=ENI}
C {lab_pin.sym} 180 400 0 0 {name=l44 lab=ENB}
C {lab_pin.sym} 220 430 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l46 lab=VSS}
