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
C {sg13g2_pr/cap_cmim.sym} -600 -400 0 0 {name=C1 model=cap_cmim w=15.76e-6 l=15.76e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -600 -430 0 0 {name=l1 lab=TANKP}
C {lab_pin.sym} -600 -370 0 0 {name=l2 lab=TANKN}
C {sg13g2_pr/cap_cmim.sym} -600 -200 0 0 {name=C2 model=cap_cmim w=15.76e-6 l=15.76e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -600 -230 0 0 {name=l3 lab=TANKN}
C {lab_pin.sym} -600 -170 0 0 {name=l4 lab=TANKP}
T {0.375 pF each, anti-parallel\nso both tank nodes carry\none bottom plate} -560 -330 0 0 0.2 0.2 {}
T {TANK WIRING} -700 40 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} -600 150 0 0 {name=C3 model=cparasitic C=14f spiceprefix=X}
C {lab_pin.sym} -600 120 0 0 {name=l5 lab=TANKP}
C {lab_pin.sym} -600 180 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -450 150 0 0 {name=C4 model=cparasitic C=14f spiceprefix=X}
C {lab_pin.sym} -450 120 0 0 {name=l7 lab=TANKN}
C {lab_pin.sym} -450 180 0 0 {name=l8 lab=VSS}
T {60 um tank bus on Metal5 at 0.1 fF/um,\nplus 780 um2 of MIM bottom plate\nat 0.01 fF/um2 per side} -640 200 0 0 0.2 0.2 {}
T {BIT 0} 240 -640 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 300 -420 0 0 {name=C5 model=cap_cmim w=5.95e-6 l=5.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -450 0 0 {name=l9 lab=swp0}
C {lab_pin.sym} 300 -390 0 0 {name=l10 lab=TANKP}
T {unit cap, top plate on the switch\nso the bottom plate loads the tank} 0 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -470 0 0 {name=R1 w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -500 0 0 {name=l11 lab=TANKP}
C {lab_pin.sym} 500 -440 0 0 {name=l12 lab=biasp0}
T {5 k: only sees the\nswing across the MIM} 480 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -420 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -450 0 1 {name=l13 lab=biasp0}
C {lab_pin.sym} 660 -420 0 0 {name=l14 lab=bitn0}
C {lab_pin.sym} 700 -390 0 1 {name=l15 lab=swp0}
C {lab_pin.sym} 700 -420 0 1 {name=l16 lab=VSS}
T {bias switch, minimum} 800 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -240 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -270 0 1 {name=l17 lab=swp0}
C {lab_pin.sym} 660 -240 0 0 {name=l18 lab=B0}
C {lab_pin.sym} 700 -210 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 700 -240 0 1 {name=l20 lab=VSS}
T {pull-down, minimum:\nholds DC only} 800 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 -240 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 -270 0 0 {name=l21 lab=swp0}
C {lab_pin.sym} 500 -210 0 0 {name=l22 lab=VSS}
T {8 um Metal2 from the top plate\nto the drain, 0.12 fF/um} 420 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M3 l=0.13u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l23 lab=swp0}
C {lab_pin.sym} 280 0 0 0 {name=l24 lab=B0}
C {lab_pin.sym} 320 30 0 1 {name=l25 lab=swn0}
C {lab_pin.sym} 320 0 0 1 {name=l26 lab=VSS}
T {Q about 50 at 2.4 GHz,\n3.5 um fingers for least\nRon x Coff} 80 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 240 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 210 0 1 {name=l27 lab=swn0}
C {lab_pin.sym} 660 240 0 0 {name=l28 lab=B0}
C {lab_pin.sym} 700 270 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 700 240 0 1 {name=l30 lab=VSS}
T {as P side} 800 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 240 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 210 0 0 {name=l31 lab=swn0}
C {lab_pin.sym} 500 270 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 420 0 0 {name=C8 model=cap_cmim w=5.95e-6 l=5.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 390 0 0 {name=l33 lab=swn0}
C {lab_pin.sym} 300 450 0 0 {name=l34 lab=TANKN}
C {sg13g2_pr/rppd.sym} 500 470 0 0 {name=R2 w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 440 0 0 {name=l35 lab=TANKN}
C {lab_pin.sym} 500 500 0 0 {name=l36 lab=biasn0}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 420 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 390 0 1 {name=l37 lab=biasn0}
C {lab_pin.sym} 660 420 0 0 {name=l38 lab=bitn0}
C {lab_pin.sym} 700 450 0 1 {name=l39 lab=swn0}
C {lab_pin.sym} 700 420 0 1 {name=l40 lab=VSS}
T {as P side} 800 390 0 0 0.2 0.2 {}
T {N side mirrors the P side} 0 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 640 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 610 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 280 640 0 0 {name=l42 lab=B0}
C {lab_pin.sym} 320 670 0 1 {name=l43 lab=bitn0}
C {lab_pin.sym} 320 640 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 760 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 730 0 1 {name=l45 lab=bitn0}
C {lab_pin.sym} 280 760 0 0 {name=l46 lab=B0}
C {lab_pin.sym} 320 790 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 320 760 0 1 {name=l48 lab=VSS}
T {minimum inverter,\nstatic load} 380 690 0 0 0.2 0.2 {}
T {BIT 1} 1140 -640 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -420 0 0 {name=C9 model=cap_cmim w=8.35e-6 l=8.35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -450 0 0 {name=l49 lab=swp1}
C {lab_pin.sym} 1200 -390 0 0 {name=l50 lab=TANKP}
T {2 x unit, trimmed\nfor the binary step} 900 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -470 0 0 {name=R3 w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -500 0 0 {name=l51 lab=TANKP}
C {lab_pin.sym} 1400 -440 0 0 {name=l52 lab=biasp1}
T {5 k: only sees the\nswing across the MIM} 1380 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -420 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 -450 0 1 {name=l53 lab=biasp1}
C {lab_pin.sym} 1560 -420 0 0 {name=l54 lab=bitn1}
C {lab_pin.sym} 1600 -390 0 1 {name=l55 lab=swp1}
C {lab_pin.sym} 1600 -420 0 1 {name=l56 lab=VSS}
T {bias switch, minimum} 1700 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -240 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 -270 0 1 {name=l57 lab=swp1}
C {lab_pin.sym} 1560 -240 0 0 {name=l58 lab=B1}
C {lab_pin.sym} 1600 -210 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1600 -240 0 1 {name=l60 lab=VSS}
T {pull-down, minimum:\nholds DC only} 1700 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 -240 0 0 {name=C10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1400 -270 0 0 {name=l61 lab=swp1}
C {lab_pin.sym} 1400 -210 0 0 {name=l62 lab=VSS}
T {as bit 0} 1320 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M10 l=0.13u w=28u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l63 lab=swp1}
C {lab_pin.sym} 1180 0 0 0 {name=l64 lab=B1}
C {lab_pin.sym} 1220 30 0 1 {name=l65 lab=swn1}
C {lab_pin.sym} 1220 0 0 1 {name=l66 lab=VSS}
T {2 x bit 0 switch} 980 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 240 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 210 0 1 {name=l67 lab=swn1}
C {lab_pin.sym} 1560 240 0 0 {name=l68 lab=B1}
C {lab_pin.sym} 1600 270 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 1600 240 0 1 {name=l70 lab=VSS}
T {as P side} 1700 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 240 0 0 {name=C11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1400 210 0 0 {name=l71 lab=swn1}
C {lab_pin.sym} 1400 270 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 420 0 0 {name=C12 model=cap_cmim w=8.35e-6 l=8.35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 390 0 0 {name=l73 lab=swn1}
C {lab_pin.sym} 1200 450 0 0 {name=l74 lab=TANKN}
C {sg13g2_pr/rppd.sym} 1400 470 0 0 {name=R4 w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 440 0 0 {name=l75 lab=TANKN}
C {lab_pin.sym} 1400 500 0 0 {name=l76 lab=biasn1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 420 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 390 0 1 {name=l77 lab=biasn1}
C {lab_pin.sym} 1560 420 0 0 {name=l78 lab=bitn1}
C {lab_pin.sym} 1600 450 0 1 {name=l79 lab=swn1}
C {lab_pin.sym} 1600 420 0 1 {name=l80 lab=VSS}
T {as P side} 1700 390 0 0 0.2 0.2 {}
T {N side mirrors the P side} 900 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 640 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 610 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1180 640 0 0 {name=l82 lab=B1}
C {lab_pin.sym} 1220 670 0 1 {name=l83 lab=bitn1}
C {lab_pin.sym} 1220 640 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 760 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 730 0 1 {name=l85 lab=bitn1}
C {lab_pin.sym} 1180 760 0 0 {name=l86 lab=B1}
C {lab_pin.sym} 1220 790 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1220 760 0 1 {name=l88 lab=VSS}
T {minimum inverter,\nstatic load} 1280 690 0 0 0.2 0.2 {}
T {BIT 2} 2040 -640 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -420 0 0 {name=C13 model=cap_cmim w=11.79e-6 l=11.79e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -450 0 0 {name=l89 lab=swp2}
C {lab_pin.sym} 2100 -390 0 0 {name=l90 lab=TANKP}
T {4 x unit, trimmed\nfor the binary step} 1800 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 -470 0 0 {name=R5 w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 -500 0 0 {name=l91 lab=TANKP}
C {lab_pin.sym} 2300 -440 0 0 {name=l92 lab=biasp2}
T {5 k: only sees the\nswing across the MIM} 2280 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 -420 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 -450 0 1 {name=l93 lab=biasp2}
C {lab_pin.sym} 2460 -420 0 0 {name=l94 lab=bitn2}
C {lab_pin.sym} 2500 -390 0 1 {name=l95 lab=swp2}
C {lab_pin.sym} 2500 -420 0 1 {name=l96 lab=VSS}
T {bias switch, minimum} 2600 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 -240 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 -270 0 1 {name=l97 lab=swp2}
C {lab_pin.sym} 2460 -240 0 0 {name=l98 lab=B2}
C {lab_pin.sym} 2500 -210 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 2500 -240 0 1 {name=l100 lab=VSS}
T {pull-down, minimum:\nholds DC only} 2600 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2300 -240 0 0 {name=C14 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 2300 -270 0 0 {name=l101 lab=swp2}
C {lab_pin.sym} 2300 -210 0 0 {name=l102 lab=VSS}
T {1.5 um wide strap} 2220 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M17 l=0.13u w=56u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l103 lab=swp2}
C {lab_pin.sym} 2080 0 0 0 {name=l104 lab=B2}
C {lab_pin.sym} 2120 30 0 1 {name=l105 lab=swn2}
C {lab_pin.sym} 2120 0 0 1 {name=l106 lab=VSS}
T {4 x bit 0 switch} 1880 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 240 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 210 0 1 {name=l107 lab=swn2}
C {lab_pin.sym} 2460 240 0 0 {name=l108 lab=B2}
C {lab_pin.sym} 2500 270 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 2500 240 0 1 {name=l110 lab=VSS}
T {as P side} 2600 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2300 240 0 0 {name=C15 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 2300 210 0 0 {name=l111 lab=swn2}
C {lab_pin.sym} 2300 270 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2100 420 0 0 {name=C16 model=cap_cmim w=11.79e-6 l=11.79e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 390 0 0 {name=l113 lab=swn2}
C {lab_pin.sym} 2100 450 0 0 {name=l114 lab=TANKN}
C {sg13g2_pr/rppd.sym} 2300 470 0 0 {name=R6 w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 440 0 0 {name=l115 lab=TANKN}
C {lab_pin.sym} 2300 500 0 0 {name=l116 lab=biasn2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 420 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 390 0 1 {name=l117 lab=biasn2}
C {lab_pin.sym} 2460 420 0 0 {name=l118 lab=bitn2}
C {lab_pin.sym} 2500 450 0 1 {name=l119 lab=swn2}
C {lab_pin.sym} 2500 420 0 1 {name=l120 lab=VSS}
T {as P side} 2600 390 0 0 0.2 0.2 {}
T {N side mirrors the P side} 1800 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 640 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 610 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 2080 640 0 0 {name=l122 lab=B2}
C {lab_pin.sym} 2120 670 0 1 {name=l123 lab=bitn2}
C {lab_pin.sym} 2120 640 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 760 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 730 0 1 {name=l125 lab=bitn2}
C {lab_pin.sym} 2080 760 0 0 {name=l126 lab=B2}
C {lab_pin.sym} 2120 790 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 2120 760 0 1 {name=l128 lab=VSS}
T {minimum inverter,\nstatic load} 2180 690 0 0 0.2 0.2 {}
T {BIT 3} 2940 -640 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 3000 -420 0 0 {name=C17 model=cap_cmim w=16.64e-6 l=16.64e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -450 0 0 {name=l129 lab=swp3}
C {lab_pin.sym} 3000 -390 0 0 {name=l130 lab=TANKP}
T {8 x unit, trimmed\nfor the binary step} 2700 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 -470 0 0 {name=R7 w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 -500 0 0 {name=l131 lab=TANKP}
C {lab_pin.sym} 3200 -440 0 0 {name=l132 lab=biasp3}
T {5 k: only sees the\nswing across the MIM} 3180 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 -420 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3400 -450 0 1 {name=l133 lab=biasp3}
C {lab_pin.sym} 3360 -420 0 0 {name=l134 lab=bitn3}
C {lab_pin.sym} 3400 -390 0 1 {name=l135 lab=swp3}
C {lab_pin.sym} 3400 -420 0 1 {name=l136 lab=VSS}
T {bias switch, minimum} 3500 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 -240 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3400 -270 0 1 {name=l137 lab=swp3}
C {lab_pin.sym} 3360 -240 0 0 {name=l138 lab=B3}
C {lab_pin.sym} 3400 -210 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 3400 -240 0 1 {name=l140 lab=VSS}
T {pull-down, minimum:\nholds DC only} 3500 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3200 -240 0 0 {name=C18 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3200 -270 0 0 {name=l141 lab=swp3}
C {lab_pin.sym} 3200 -210 0 0 {name=l142 lab=VSS}
T {2 um wide strap} 3120 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=M24 l=0.13u w=112u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l143 lab=swp3}
C {lab_pin.sym} 2980 0 0 0 {name=l144 lab=B3}
C {lab_pin.sym} 3020 30 0 1 {name=l145 lab=swn3}
C {lab_pin.sym} 3020 0 0 1 {name=l146 lab=VSS}
T {8 x bit 0 switch} 2780 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 240 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3400 210 0 1 {name=l147 lab=swn3}
C {lab_pin.sym} 3360 240 0 0 {name=l148 lab=B3}
C {lab_pin.sym} 3400 270 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 3400 240 0 1 {name=l150 lab=VSS}
T {as P side} 3500 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3200 240 0 0 {name=C19 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3200 210 0 0 {name=l151 lab=swn3}
C {lab_pin.sym} 3200 270 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3000 420 0 0 {name=C20 model=cap_cmim w=16.64e-6 l=16.64e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 390 0 0 {name=l153 lab=swn3}
C {lab_pin.sym} 3000 450 0 0 {name=l154 lab=TANKN}
C {sg13g2_pr/rppd.sym} 3200 470 0 0 {name=R8 w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 440 0 0 {name=l155 lab=TANKN}
C {lab_pin.sym} 3200 500 0 0 {name=l156 lab=biasn3}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 420 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3400 390 0 1 {name=l157 lab=biasn3}
C {lab_pin.sym} 3360 420 0 0 {name=l158 lab=bitn3}
C {lab_pin.sym} 3400 450 0 1 {name=l159 lab=swn3}
C {lab_pin.sym} 3400 420 0 1 {name=l160 lab=VSS}
T {as P side} 3500 390 0 0 0.2 0.2 {}
T {N side mirrors the P side} 2700 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 640 0 0 {name=M27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 610 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 2980 640 0 0 {name=l162 lab=B3}
C {lab_pin.sym} 3020 670 0 1 {name=l163 lab=bitn3}
C {lab_pin.sym} 3020 640 0 1 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 760 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 730 0 1 {name=l165 lab=bitn3}
C {lab_pin.sym} 2980 760 0 0 {name=l166 lab=B3}
C {lab_pin.sym} 3020 790 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 3020 760 0 1 {name=l168 lab=VSS}
T {minimum inverter,\nstatic load} 3080 690 0 0 0.2 0.2 {}
