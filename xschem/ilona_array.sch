v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/typeout_array.py: change the script, then run it again.} -900 -700 0 0 0.3 0.3 {}
C {iopin.sym} -900 -400 0 0 {name=p1 lab=TANKP}
C {iopin.sym} -900 -370 0 0 {name=p2 lab=TANKN}
C {iopin.sym} -900 -340 0 0 {name=p3 lab=B0}
C {iopin.sym} -900 -310 0 0 {name=p4 lab=B1}
C {iopin.sym} -900 -280 0 0 {name=p5 lab=B2}
C {iopin.sym} -900 -250 0 0 {name=p6 lab=B3}
C {iopin.sym} -900 -220 0 0 {name=p7 lab=VDD}
C {iopin.sym} -900 -190 0 0 {name=p8 lab=VSS}
T {FIXED PAIR} -700 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} -600 -400 0 0 {name=C1 model=cap_cmim w=12.62e-6 l=12.62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -600 -430 0 0 {name=l1 lab=TANKP}
C {lab_pin.sym} -600 -370 0 0 {name=l2 lab=TANKN}
C {sg13g2_pr/cap_cmim.sym} -600 -200 0 0 {name=C2 model=cap_cmim w=12.62e-6 l=12.62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -600 -230 0 0 {name=l3 lab=TANKN}
C {lab_pin.sym} -600 -170 0 0 {name=l4 lab=TANKP}
T {0.25 pF each, anti-parallel\nso both tank nodes carry\none bottom plate} -560 -330 0 0 0.2 0.2 {}
T {Wire loads come from the extracted layout.} -700 40 0 0 0.25 0.25 {}
T {BIT 0} 240 -640 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 300 -420 0 0 {name=C3 model=cap_cmim w=5.95e-6 l=5.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -450 0 0 {name=l5 lab=swp0}
C {lab_pin.sym} 300 -390 0 0 {name=l6 lab=TANKP}
T {unit cap, top plate on the switch\nso the bottom plate loads the tank} 0 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -470 0 0 {name=R1 w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -500 0 0 {name=l7 lab=TANKP}
C {lab_pin.sym} 500 -440 0 0 {name=l8 lab=biasp0}
T {5 k: only sees the\nswing across the MIM} 480 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -420 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -450 0 1 {name=l9 lab=biasp0}
C {lab_pin.sym} 660 -420 0 0 {name=l10 lab=bitn0}
C {lab_pin.sym} 700 -390 0 1 {name=l11 lab=swp0}
C {lab_pin.sym} 700 -420 0 1 {name=l12 lab=VSS}
T {bias switch, minimum} 800 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -240 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -270 0 1 {name=l13 lab=swp0}
C {lab_pin.sym} 660 -240 0 0 {name=l14 lab=B0}
C {lab_pin.sym} 700 -210 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 700 -240 0 1 {name=l16 lab=VSS}
T {pull-down, minimum:\nholds DC only} 800 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M3 l=0.13u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l17 lab=swp0}
C {lab_pin.sym} 280 0 0 0 {name=l18 lab=B0}
C {lab_pin.sym} 320 30 0 1 {name=l19 lab=swn0}
C {lab_pin.sym} 320 0 0 1 {name=l20 lab=VSS}
T {Q about 50 at 2.4 GHz,\n3.5 um fingers for least\nRon x Coff} 80 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 240 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 210 0 1 {name=l21 lab=swn0}
C {lab_pin.sym} 660 240 0 0 {name=l22 lab=B0}
C {lab_pin.sym} 700 270 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 700 240 0 1 {name=l24 lab=VSS}
T {as P side} 800 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 420 0 0 {name=C4 model=cap_cmim w=5.95e-6 l=5.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 390 0 0 {name=l25 lab=swn0}
C {lab_pin.sym} 300 450 0 0 {name=l26 lab=TANKN}
C {sg13g2_pr/rppd.sym} 500 470 0 0 {name=R2 w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 440 0 0 {name=l27 lab=TANKN}
C {lab_pin.sym} 500 500 0 0 {name=l28 lab=biasn0}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 420 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 390 0 1 {name=l29 lab=biasn0}
C {lab_pin.sym} 660 420 0 0 {name=l30 lab=bitn0}
C {lab_pin.sym} 700 450 0 1 {name=l31 lab=swn0}
C {lab_pin.sym} 700 420 0 1 {name=l32 lab=VSS}
T {as P side} 800 390 0 0 0.2 0.2 {}
T {N side mirrors the P side} 0 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 640 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 610 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 280 640 0 0 {name=l34 lab=B0}
C {lab_pin.sym} 320 670 0 1 {name=l35 lab=bitn0}
C {lab_pin.sym} 320 640 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 760 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 730 0 1 {name=l37 lab=bitn0}
C {lab_pin.sym} 280 760 0 0 {name=l38 lab=B0}
C {lab_pin.sym} 320 790 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 320 760 0 1 {name=l40 lab=VSS}
T {minimum inverter,\nstatic load} 380 690 0 0 0.2 0.2 {}
T {BIT 1} 1140 -640 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -420 0 0 {name=C5 model=cap_cmim w=8.35e-6 l=8.35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -450 0 0 {name=l41 lab=swp1}
C {lab_pin.sym} 1200 -390 0 0 {name=l42 lab=TANKP}
T {2 x unit, trimmed\nfor the binary step} 900 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -470 0 0 {name=R3 w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -500 0 0 {name=l43 lab=TANKP}
C {lab_pin.sym} 1400 -440 0 0 {name=l44 lab=biasp1}
T {5 k: only sees the\nswing across the MIM} 1380 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -420 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 -450 0 1 {name=l45 lab=biasp1}
C {lab_pin.sym} 1560 -420 0 0 {name=l46 lab=bitn1}
C {lab_pin.sym} 1600 -390 0 1 {name=l47 lab=swp1}
C {lab_pin.sym} 1600 -420 0 1 {name=l48 lab=VSS}
T {bias switch, minimum} 1700 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -240 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 -270 0 1 {name=l49 lab=swp1}
C {lab_pin.sym} 1560 -240 0 0 {name=l50 lab=B1}
C {lab_pin.sym} 1600 -210 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1600 -240 0 1 {name=l52 lab=VSS}
T {pull-down, minimum:\nholds DC only} 1700 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M10 l=0.13u w=28u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l53 lab=swp1}
C {lab_pin.sym} 1180 0 0 0 {name=l54 lab=B1}
C {lab_pin.sym} 1220 30 0 1 {name=l55 lab=swn1}
C {lab_pin.sym} 1220 0 0 1 {name=l56 lab=VSS}
T {2 x bit 0 switch} 980 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 240 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 210 0 1 {name=l57 lab=swn1}
C {lab_pin.sym} 1560 240 0 0 {name=l58 lab=B1}
C {lab_pin.sym} 1600 270 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1600 240 0 1 {name=l60 lab=VSS}
T {as P side} 1700 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 420 0 0 {name=C6 model=cap_cmim w=8.35e-6 l=8.35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 390 0 0 {name=l61 lab=swn1}
C {lab_pin.sym} 1200 450 0 0 {name=l62 lab=TANKN}
C {sg13g2_pr/rppd.sym} 1400 470 0 0 {name=R4 w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 440 0 0 {name=l63 lab=TANKN}
C {lab_pin.sym} 1400 500 0 0 {name=l64 lab=biasn1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 420 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 390 0 1 {name=l65 lab=biasn1}
C {lab_pin.sym} 1560 420 0 0 {name=l66 lab=bitn1}
C {lab_pin.sym} 1600 450 0 1 {name=l67 lab=swn1}
C {lab_pin.sym} 1600 420 0 1 {name=l68 lab=VSS}
T {as P side} 1700 390 0 0 0.2 0.2 {}
T {N side mirrors the P side} 900 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 640 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 610 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1180 640 0 0 {name=l70 lab=B1}
C {lab_pin.sym} 1220 670 0 1 {name=l71 lab=bitn1}
C {lab_pin.sym} 1220 640 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 760 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 730 0 1 {name=l73 lab=bitn1}
C {lab_pin.sym} 1180 760 0 0 {name=l74 lab=B1}
C {lab_pin.sym} 1220 790 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1220 760 0 1 {name=l76 lab=VSS}
T {minimum inverter,\nstatic load} 1280 690 0 0 0.2 0.2 {}
T {BIT 2} 2040 -640 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -420 0 0 {name=C7 model=cap_cmim w=11.79e-6 l=11.79e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -450 0 0 {name=l77 lab=swp2}
C {lab_pin.sym} 2100 -390 0 0 {name=l78 lab=TANKP}
T {4 x unit, trimmed\nfor the binary step} 1800 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 -470 0 0 {name=R5 w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 -500 0 0 {name=l79 lab=TANKP}
C {lab_pin.sym} 2300 -440 0 0 {name=l80 lab=biasp2}
T {5 k: only sees the\nswing across the MIM} 2280 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 -420 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 -450 0 1 {name=l81 lab=biasp2}
C {lab_pin.sym} 2460 -420 0 0 {name=l82 lab=bitn2}
C {lab_pin.sym} 2500 -390 0 1 {name=l83 lab=swp2}
C {lab_pin.sym} 2500 -420 0 1 {name=l84 lab=VSS}
T {bias switch, minimum} 2600 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 -240 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 -270 0 1 {name=l85 lab=swp2}
C {lab_pin.sym} 2460 -240 0 0 {name=l86 lab=B2}
C {lab_pin.sym} 2500 -210 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 2500 -240 0 1 {name=l88 lab=VSS}
T {pull-down, minimum:\nholds DC only} 2600 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M17 l=0.13u w=56u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l89 lab=swp2}
C {lab_pin.sym} 2080 0 0 0 {name=l90 lab=B2}
C {lab_pin.sym} 2120 30 0 1 {name=l91 lab=swn2}
C {lab_pin.sym} 2120 0 0 1 {name=l92 lab=VSS}
T {4 x bit 0 switch} 1880 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 240 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 210 0 1 {name=l93 lab=swn2}
C {lab_pin.sym} 2460 240 0 0 {name=l94 lab=B2}
C {lab_pin.sym} 2500 270 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2500 240 0 1 {name=l96 lab=VSS}
T {as P side} 2600 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 420 0 0 {name=C8 model=cap_cmim w=11.79e-6 l=11.79e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 390 0 0 {name=l97 lab=swn2}
C {lab_pin.sym} 2100 450 0 0 {name=l98 lab=TANKN}
C {sg13g2_pr/rppd.sym} 2300 470 0 0 {name=R6 w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 440 0 0 {name=l99 lab=TANKN}
C {lab_pin.sym} 2300 500 0 0 {name=l100 lab=biasn2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 420 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 390 0 1 {name=l101 lab=biasn2}
C {lab_pin.sym} 2460 420 0 0 {name=l102 lab=bitn2}
C {lab_pin.sym} 2500 450 0 1 {name=l103 lab=swn2}
C {lab_pin.sym} 2500 420 0 1 {name=l104 lab=VSS}
T {as P side} 2600 390 0 0 0.2 0.2 {}
T {N side mirrors the P side} 1800 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 640 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 610 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 2080 640 0 0 {name=l106 lab=B2}
C {lab_pin.sym} 2120 670 0 1 {name=l107 lab=bitn2}
C {lab_pin.sym} 2120 640 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 760 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 730 0 1 {name=l109 lab=bitn2}
C {lab_pin.sym} 2080 760 0 0 {name=l110 lab=B2}
C {lab_pin.sym} 2120 790 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 2120 760 0 1 {name=l112 lab=VSS}
T {minimum inverter,\nstatic load} 2180 690 0 0 0.2 0.2 {}
T {BIT 3} 2940 -640 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 3000 -420 0 0 {name=C9 model=cap_cmim w=16.64e-6 l=16.64e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -450 0 0 {name=l113 lab=swp3}
C {lab_pin.sym} 3000 -390 0 0 {name=l114 lab=TANKP}
T {8 x unit, trimmed\nfor the binary step} 2700 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 -470 0 0 {name=R7 w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 -500 0 0 {name=l115 lab=TANKP}
C {lab_pin.sym} 3200 -440 0 0 {name=l116 lab=biasp3}
T {5 k: only sees the\nswing across the MIM} 3180 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 -420 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3400 -450 0 1 {name=l117 lab=biasp3}
C {lab_pin.sym} 3360 -420 0 0 {name=l118 lab=bitn3}
C {lab_pin.sym} 3400 -390 0 1 {name=l119 lab=swp3}
C {lab_pin.sym} 3400 -420 0 1 {name=l120 lab=VSS}
T {bias switch, minimum} 3500 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 -240 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3400 -270 0 1 {name=l121 lab=swp3}
C {lab_pin.sym} 3360 -240 0 0 {name=l122 lab=B3}
C {lab_pin.sym} 3400 -210 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 3400 -240 0 1 {name=l124 lab=VSS}
T {pull-down, minimum:\nholds DC only} 3500 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=M24 l=0.13u w=112u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l125 lab=swp3}
C {lab_pin.sym} 2980 0 0 0 {name=l126 lab=B3}
C {lab_pin.sym} 3020 30 0 1 {name=l127 lab=swn3}
C {lab_pin.sym} 3020 0 0 1 {name=l128 lab=VSS}
T {8 x bit 0 switch} 2780 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 240 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3400 210 0 1 {name=l129 lab=swn3}
C {lab_pin.sym} 3360 240 0 0 {name=l130 lab=B3}
C {lab_pin.sym} 3400 270 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 3400 240 0 1 {name=l132 lab=VSS}
T {as P side} 3500 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 420 0 0 {name=C10 model=cap_cmim w=16.64e-6 l=16.64e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 390 0 0 {name=l133 lab=swn3}
C {lab_pin.sym} 3000 450 0 0 {name=l134 lab=TANKN}
C {sg13g2_pr/rppd.sym} 3200 470 0 0 {name=R8 w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 440 0 0 {name=l135 lab=TANKN}
C {lab_pin.sym} 3200 500 0 0 {name=l136 lab=biasn3}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 420 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3400 390 0 1 {name=l137 lab=biasn3}
C {lab_pin.sym} 3360 420 0 0 {name=l138 lab=bitn3}
C {lab_pin.sym} 3400 450 0 1 {name=l139 lab=swn3}
C {lab_pin.sym} 3400 420 0 1 {name=l140 lab=VSS}
T {as P side} 3500 390 0 0 0.2 0.2 {}
T {N side mirrors the P side} 2700 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 640 0 0 {name=M27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 610 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 2980 640 0 0 {name=l142 lab=B3}
C {lab_pin.sym} 3020 670 0 1 {name=l143 lab=bitn3}
C {lab_pin.sym} 3020 640 0 1 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 760 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 730 0 1 {name=l145 lab=bitn3}
C {lab_pin.sym} 2980 760 0 0 {name=l146 lab=B3}
C {lab_pin.sym} 3020 790 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 3020 760 0 1 {name=l148 lab=VSS}
T {minimum inverter,\nstatic load} 3080 690 0 0 0.2 0.2 {}
