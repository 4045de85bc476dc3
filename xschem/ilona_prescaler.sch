v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=CLK}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=OUT}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=VSS}
T {ILONA-Tank divide-by-16 prescaler} -420 -480 0 0 0.3 0.3 {}
T {Typed out by xschem/typeout_buffer_prescaler.py: change the script, then run it again.} -420 -520 0 0 0.3 0.3 {}
T {stage 1, clocked by CLK} -40 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l1 lab=N1_1}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=QB1}
C {lab_pin.sym} 20 -230 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDD}
T {data input, not on the clock path} -40 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 20 0 0 {name=MP2_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l5 lab=A1}
C {lab_pin.sym} -20 20 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 20 -10 0 1 {name=l7 lab=N1_1}
C {lab_pin.sym} 20 20 0 1 {name=l8 lab=VDD}
T {clocked at up to 2.8 GHz: 1u for ss -40 C} -40 65 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MN1_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l9 lab=A1}
C {lab_pin.sym} -20 240 0 0 {name=l10 lab=QB1}
C {lab_pin.sym} 20 270 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 240 0 1 {name=l12 lab=VSS}
T {pulls A low while the clock is high: half of the PMOS} -40 285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -200 0 0 {name=MP3_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 -170 0 1 {name=l13 lab=B1}
C {lab_pin.sym} 330 -200 0 0 {name=l14 lab=CLK}
C {lab_pin.sym} 370 -230 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 370 -200 0 1 {name=l16 lab=VDD}
T {precharges B while the clock is low} 310 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 20 0 0 {name=MN2_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 -10 0 1 {name=l17 lab=B1}
C {lab_pin.sym} 330 20 0 0 {name=l18 lab=A1}
C {lab_pin.sym} 370 50 0 1 {name=l19 lab=N2_1}
C {lab_pin.sym} 370 20 0 1 {name=l20 lab=VSS}
T {evaluates B, stack of two: equal widths} 310 65 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 240 0 0 {name=MN3_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 210 0 1 {name=l21 lab=N2_1}
C {lab_pin.sym} 330 240 0 0 {name=l22 lab=CLK}
C {lab_pin.sym} 370 270 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 370 240 0 1 {name=l24 lab=VSS}
T {clocked at up to 2.8 GHz: 1u for ss -40 C} 310 285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=MP4_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -170 0 1 {name=l25 lab=QB1}
C {lab_pin.sym} 680 -200 0 0 {name=l26 lab=B1}
C {lab_pin.sym} 720 -230 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 720 -200 0 1 {name=l28 lab=VDD}
T {raises QB when B falls: 2u, as QB1 rises a gate later than it falls} 660 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 20 0 0 {name=MN4_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -10 0 1 {name=l29 lab=QB1}
C {lab_pin.sym} 680 20 0 0 {name=l30 lab=CLK}
C {lab_pin.sym} 720 50 0 1 {name=l31 lab=N3_1}
C {lab_pin.sym} 720 20 0 1 {name=l32 lab=VSS}
T {clocked at up to 2.8 GHz: 1u for ss -40 C} 660 65 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 240 0 0 {name=MN5_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 210 0 1 {name=l33 lab=N3_1}
C {lab_pin.sym} 680 240 0 0 {name=l34 lab=B1}
C {lab_pin.sym} 720 270 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 720 240 0 1 {name=l36 lab=VSS}
T {stack of two with MN4: equal widths} 660 285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -200 0 0 {name=MPI_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 -170 0 1 {name=l37 lab=Q1}
C {lab_pin.sym} 1030 -200 0 0 {name=l38 lab=QB1}
C {lab_pin.sym} 1070 -230 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1070 -200 0 1 {name=l40 lab=VDD}
T {buffers QB onto the next clock} 1010 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 20 0 0 {name=MNI_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 -10 0 1 {name=l41 lab=Q1}
C {lab_pin.sym} 1030 20 0 0 {name=l42 lab=QB1}
C {lab_pin.sym} 1070 50 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1070 20 0 1 {name=l44 lab=VSS}
T {P/N 1:1, so Q1's low phase, which precharges stage 2, stays near half} 1010 65 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 240 0 0 {name=MPK_1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 270 0 1 {name=l45 lab=QB1}
C {lab_pin.sym} 1030 240 0 0 {name=l46 lab=Q1}
C {lab_pin.sym} 1070 210 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1070 240 0 1 {name=l48 lab=VDD}
T {weak keeper on QB: minimum W, long L} 1010 285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 460 0 0 {name=MNK_1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 430 0 1 {name=l49 lab=QB1}
C {lab_pin.sym} 1030 460 0 0 {name=l50 lab=Q1}
C {lab_pin.sym} 1070 490 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1070 460 0 1 {name=l52 lab=VSS}
T {keeper pull-down, same size} 1010 505 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 100 520 0 0 {name=CW11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 100 490 0 1 {name=l53 lab=A1}
C {lab_pin.sym} 100 550 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 350 520 0 0 {name=CW12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 350 490 0 1 {name=l55 lab=B1}
C {lab_pin.sym} 350 550 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 520 0 0 {name=CW13 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 600 490 0 1 {name=l57 lab=QB1}
C {lab_pin.sym} 600 550 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 850 520 0 0 {name=CW14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 850 490 0 1 {name=l59 lab=Q1}
C {lab_pin.sym} 850 550 0 1 {name=l60 lab=VSS}
T {wire loads: A and B about 6 um, QB about 10 um, Q about 15 um to the next stage} 60 590 0 0 0.15 0.15 {}
T {stage 2, clocked by Q1} 1360 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=MP1_2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -170 0 1 {name=l61 lab=N1_2}
C {lab_pin.sym} 1380 -200 0 0 {name=l62 lab=QB2}
C {lab_pin.sym} 1420 -230 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1420 -200 0 1 {name=l64 lab=VDD}
T {data input, smallest useful} 1360 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 20 0 0 {name=MP2_2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 50 0 1 {name=l65 lab=A2}
C {lab_pin.sym} 1380 20 0 0 {name=l66 lab=Q1}
C {lab_pin.sym} 1420 -10 0 1 {name=l67 lab=N1_2}
C {lab_pin.sym} 1420 20 0 1 {name=l68 lab=VDD}
T {runs at half the rate before: 0.5u} 1360 65 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 240 0 0 {name=MN1_2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 210 0 1 {name=l69 lab=A2}
C {lab_pin.sym} 1380 240 0 0 {name=l70 lab=QB2}
C {lab_pin.sym} 1420 270 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1420 240 0 1 {name=l72 lab=VSS}
T {pulls A low while the clock is high: half of the PMOS} 1360 285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -200 0 0 {name=MP3_2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -170 0 1 {name=l73 lab=B2}
C {lab_pin.sym} 1730 -200 0 0 {name=l74 lab=Q1}
C {lab_pin.sym} 1770 -230 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1770 -200 0 1 {name=l76 lab=VDD}
T {precharges B while the clock is low} 1710 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 20 0 0 {name=MN2_2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 -10 0 1 {name=l77 lab=B2}
C {lab_pin.sym} 1730 20 0 0 {name=l78 lab=A2}
C {lab_pin.sym} 1770 50 0 1 {name=l79 lab=N2_2}
C {lab_pin.sym} 1770 20 0 1 {name=l80 lab=VSS}
T {evaluates B, stack of two: equal widths} 1710 65 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 240 0 0 {name=MN3_2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 210 0 1 {name=l81 lab=N2_2}
C {lab_pin.sym} 1730 240 0 0 {name=l82 lab=Q1}
C {lab_pin.sym} 1770 270 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1770 240 0 1 {name=l84 lab=VSS}
T {runs at half the rate before: 0.5u} 1710 285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -200 0 0 {name=MP4_2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -170 0 1 {name=l85 lab=QB2}
C {lab_pin.sym} 2080 -200 0 0 {name=l86 lab=B2}
C {lab_pin.sym} 2120 -230 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 2120 -200 0 1 {name=l88 lab=VDD}
T {raises QB when B falls} 2060 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 20 0 0 {name=MN4_2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -10 0 1 {name=l89 lab=QB2}
C {lab_pin.sym} 2080 20 0 0 {name=l90 lab=Q1}
C {lab_pin.sym} 2120 50 0 1 {name=l91 lab=N3_2}
C {lab_pin.sym} 2120 20 0 1 {name=l92 lab=VSS}
T {runs at half the rate before: 0.5u} 2060 65 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 240 0 0 {name=MN5_2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 210 0 1 {name=l93 lab=N3_2}
C {lab_pin.sym} 2080 240 0 0 {name=l94 lab=B2}
C {lab_pin.sym} 2120 270 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2120 240 0 1 {name=l96 lab=VSS}
T {stack of two with MN4: equal widths} 2060 285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 -200 0 0 {name=MPI_2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2470 -170 0 1 {name=l97 lab=Q2}
C {lab_pin.sym} 2430 -200 0 0 {name=l98 lab=QB2}
C {lab_pin.sym} 2470 -230 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 2470 -200 0 1 {name=l100 lab=VDD}
T {buffers QB onto the next clock} 2410 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 20 0 0 {name=MNI_2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 -10 0 1 {name=l101 lab=Q2}
C {lab_pin.sym} 2430 20 0 0 {name=l102 lab=QB2}
C {lab_pin.sym} 2470 50 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2470 20 0 1 {name=l104 lab=VSS}
T {P/N 2:1} 2410 65 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 240 0 0 {name=MPK_2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2470 270 0 1 {name=l105 lab=QB2}
C {lab_pin.sym} 2430 240 0 0 {name=l106 lab=Q2}
C {lab_pin.sym} 2470 210 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 2470 240 0 1 {name=l108 lab=VDD}
T {weak keeper on QB: minimum W, long L} 2410 285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 460 0 0 {name=MNK_2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 430 0 1 {name=l109 lab=QB2}
C {lab_pin.sym} 2430 460 0 0 {name=l110 lab=Q2}
C {lab_pin.sym} 2470 490 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 2470 460 0 1 {name=l112 lab=VSS}
T {keeper pull-down, same size} 2410 505 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1500 520 0 0 {name=CW21 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 490 0 1 {name=l113 lab=A2}
C {lab_pin.sym} 1500 550 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1750 520 0 0 {name=CW22 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1750 490 0 1 {name=l115 lab=B2}
C {lab_pin.sym} 1750 550 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 520 0 0 {name=CW23 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 2000 490 0 1 {name=l117 lab=QB2}
C {lab_pin.sym} 2000 550 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2250 520 0 0 {name=CW24 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2250 490 0 1 {name=l119 lab=Q2}
C {lab_pin.sym} 2250 550 0 1 {name=l120 lab=VSS}
T {wire loads: A and B about 6 um, QB about 10 um, Q about 15 um to the next stage} 1460 590 0 0 0.15 0.15 {}
T {stage 3, clocked by Q2} 2760 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -200 0 0 {name=MP1_3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -170 0 1 {name=l121 lab=N1_3}
C {lab_pin.sym} 2780 -200 0 0 {name=l122 lab=QB3}
C {lab_pin.sym} 2820 -230 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 2820 -200 0 1 {name=l124 lab=VDD}
T {data input, smallest useful} 2760 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 20 0 0 {name=MP2_3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 50 0 1 {name=l125 lab=A3}
C {lab_pin.sym} 2780 20 0 0 {name=l126 lab=Q2}
C {lab_pin.sym} 2820 -10 0 1 {name=l127 lab=N1_3}
C {lab_pin.sym} 2820 20 0 1 {name=l128 lab=VDD}
T {runs at half the rate before: 0.5u} 2760 65 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 240 0 0 {name=MN1_3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 210 0 1 {name=l129 lab=A3}
C {lab_pin.sym} 2780 240 0 0 {name=l130 lab=QB3}
C {lab_pin.sym} 2820 270 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 2820 240 0 1 {name=l132 lab=VSS}
T {pulls A low while the clock is high: half of the PMOS} 2760 285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 -200 0 0 {name=MP3_3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3170 -170 0 1 {name=l133 lab=B3}
C {lab_pin.sym} 3130 -200 0 0 {name=l134 lab=Q2}
C {lab_pin.sym} 3170 -230 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 3170 -200 0 1 {name=l136 lab=VDD}
T {precharges B while the clock is low} 3110 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 20 0 0 {name=MN2_3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3170 -10 0 1 {name=l137 lab=B3}
C {lab_pin.sym} 3130 20 0 0 {name=l138 lab=A3}
C {lab_pin.sym} 3170 50 0 1 {name=l139 lab=N2_3}
C {lab_pin.sym} 3170 20 0 1 {name=l140 lab=VSS}
T {evaluates B, stack of two: equal widths} 3110 65 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 240 0 0 {name=MN3_3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3170 210 0 1 {name=l141 lab=N2_3}
C {lab_pin.sym} 3130 240 0 0 {name=l142 lab=Q2}
C {lab_pin.sym} 3170 270 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 3170 240 0 1 {name=l144 lab=VSS}
T {runs at half the rate before: 0.5u} 3110 285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -200 0 0 {name=MP4_3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -170 0 1 {name=l145 lab=QB3}
C {lab_pin.sym} 3480 -200 0 0 {name=l146 lab=B3}
C {lab_pin.sym} 3520 -230 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 3520 -200 0 1 {name=l148 lab=VDD}
T {raises QB when B falls} 3460 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 20 0 0 {name=MN4_3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -10 0 1 {name=l149 lab=QB3}
C {lab_pin.sym} 3480 20 0 0 {name=l150 lab=Q2}
C {lab_pin.sym} 3520 50 0 1 {name=l151 lab=N3_3}
C {lab_pin.sym} 3520 20 0 1 {name=l152 lab=VSS}
T {runs at half the rate before: 0.5u} 3460 65 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 240 0 0 {name=MN5_3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 210 0 1 {name=l153 lab=N3_3}
C {lab_pin.sym} 3480 240 0 0 {name=l154 lab=B3}
C {lab_pin.sym} 3520 270 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 3520 240 0 1 {name=l156 lab=VSS}
T {stack of two with MN4: equal widths} 3460 285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3850 -200 0 0 {name=MPI_3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3870 -170 0 1 {name=l157 lab=Q3}
C {lab_pin.sym} 3830 -200 0 0 {name=l158 lab=QB3}
C {lab_pin.sym} 3870 -230 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 3870 -200 0 1 {name=l160 lab=VDD}
T {buffers QB onto the next clock} 3810 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3850 20 0 0 {name=MNI_3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3870 -10 0 1 {name=l161 lab=Q3}
C {lab_pin.sym} 3830 20 0 0 {name=l162 lab=QB3}
C {lab_pin.sym} 3870 50 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 3870 20 0 1 {name=l164 lab=VSS}
T {P/N 2:1} 3810 65 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3850 240 0 0 {name=MPK_3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3870 270 0 1 {name=l165 lab=QB3}
C {lab_pin.sym} 3830 240 0 0 {name=l166 lab=Q3}
C {lab_pin.sym} 3870 210 0 1 {name=l167 lab=VDD}
C {lab_pin.sym} 3870 240 0 1 {name=l168 lab=VDD}
T {weak keeper on QB: minimum W, long L} 3810 285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3850 460 0 0 {name=MNK_3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3870 430 0 1 {name=l169 lab=QB3}
C {lab_pin.sym} 3830 460 0 0 {name=l170 lab=Q3}
C {lab_pin.sym} 3870 490 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 3870 460 0 1 {name=l172 lab=VSS}
T {keeper pull-down, same size} 3810 505 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2900 520 0 0 {name=CW31 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2900 490 0 1 {name=l173 lab=A3}
C {lab_pin.sym} 2900 550 0 1 {name=l174 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3150 520 0 0 {name=CW32 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3150 490 0 1 {name=l175 lab=B3}
C {lab_pin.sym} 3150 550 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3400 520 0 0 {name=CW33 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 3400 490 0 1 {name=l177 lab=QB3}
C {lab_pin.sym} 3400 550 0 1 {name=l178 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3650 520 0 0 {name=CW34 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3650 490 0 1 {name=l179 lab=Q3}
C {lab_pin.sym} 3650 550 0 1 {name=l180 lab=VSS}
T {wire loads: A and B about 6 um, QB about 10 um, Q about 15 um to the next stage} 2860 590 0 0 0.15 0.15 {}
T {stage 4, clocked by Q3} 4160 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -200 0 0 {name=MP1_4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -170 0 1 {name=l181 lab=N1_4}
C {lab_pin.sym} 4180 -200 0 0 {name=l182 lab=QB4}
C {lab_pin.sym} 4220 -230 0 1 {name=l183 lab=VDD}
C {lab_pin.sym} 4220 -200 0 1 {name=l184 lab=VDD}
T {data input, smallest useful} 4160 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 20 0 0 {name=MP2_4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 50 0 1 {name=l185 lab=A4}
C {lab_pin.sym} 4180 20 0 0 {name=l186 lab=Q3}
C {lab_pin.sym} 4220 -10 0 1 {name=l187 lab=N1_4}
C {lab_pin.sym} 4220 20 0 1 {name=l188 lab=VDD}
T {runs at half the rate before: 0.5u} 4160 65 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 240 0 0 {name=MN1_4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 210 0 1 {name=l189 lab=A4}
C {lab_pin.sym} 4180 240 0 0 {name=l190 lab=QB4}
C {lab_pin.sym} 4220 270 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 4220 240 0 1 {name=l192 lab=VSS}
T {pulls A low while the clock is high: half of the PMOS} 4160 285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4550 -200 0 0 {name=MP3_4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4570 -170 0 1 {name=l193 lab=B4}
C {lab_pin.sym} 4530 -200 0 0 {name=l194 lab=Q3}
C {lab_pin.sym} 4570 -230 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} 4570 -200 0 1 {name=l196 lab=VDD}
T {precharges B while the clock is low} 4510 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4550 20 0 0 {name=MN2_4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4570 -10 0 1 {name=l197 lab=B4}
C {lab_pin.sym} 4530 20 0 0 {name=l198 lab=A4}
C {lab_pin.sym} 4570 50 0 1 {name=l199 lab=N2_4}
C {lab_pin.sym} 4570 20 0 1 {name=l200 lab=VSS}
T {evaluates B, stack of two: equal widths} 4510 65 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4550 240 0 0 {name=MN3_4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4570 210 0 1 {name=l201 lab=N2_4}
C {lab_pin.sym} 4530 240 0 0 {name=l202 lab=Q3}
C {lab_pin.sym} 4570 270 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 4570 240 0 1 {name=l204 lab=VSS}
T {runs at half the rate before: 0.5u} 4510 285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -200 0 0 {name=MP4_4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 -170 0 1 {name=l205 lab=QB4}
C {lab_pin.sym} 4880 -200 0 0 {name=l206 lab=B4}
C {lab_pin.sym} 4920 -230 0 1 {name=l207 lab=VDD}
C {lab_pin.sym} 4920 -200 0 1 {name=l208 lab=VDD}
T {raises QB when B falls} 4860 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 20 0 0 {name=MN4_4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 -10 0 1 {name=l209 lab=QB4}
C {lab_pin.sym} 4880 20 0 0 {name=l210 lab=Q3}
C {lab_pin.sym} 4920 50 0 1 {name=l211 lab=N3_4}
C {lab_pin.sym} 4920 20 0 1 {name=l212 lab=VSS}
T {runs at half the rate before: 0.5u} 4860 65 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 240 0 0 {name=MN5_4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 210 0 1 {name=l213 lab=N3_4}
C {lab_pin.sym} 4880 240 0 0 {name=l214 lab=B4}
C {lab_pin.sym} 4920 270 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 4920 240 0 1 {name=l216 lab=VSS}
T {stack of two with MN4: equal widths} 4860 285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5250 -200 0 0 {name=MPI_4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5270 -170 0 1 {name=l217 lab=Q4}
C {lab_pin.sym} 5230 -200 0 0 {name=l218 lab=QB4}
C {lab_pin.sym} 5270 -230 0 1 {name=l219 lab=VDD}
C {lab_pin.sym} 5270 -200 0 1 {name=l220 lab=VDD}
T {buffers QB to the output inverter} 5210 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5250 20 0 0 {name=MNI_4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5270 -10 0 1 {name=l221 lab=Q4}
C {lab_pin.sym} 5230 20 0 0 {name=l222 lab=QB4}
C {lab_pin.sym} 5270 50 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 5270 20 0 1 {name=l224 lab=VSS}
T {P/N 2:1} 5210 65 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5250 240 0 0 {name=MPK_4 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5270 270 0 1 {name=l225 lab=QB4}
C {lab_pin.sym} 5230 240 0 0 {name=l226 lab=Q4}
C {lab_pin.sym} 5270 210 0 1 {name=l227 lab=VDD}
C {lab_pin.sym} 5270 240 0 1 {name=l228 lab=VDD}
T {weak keeper on QB: minimum W, long L} 5210 285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5250 460 0 0 {name=MNK_4 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5270 430 0 1 {name=l229 lab=QB4}
C {lab_pin.sym} 5230 460 0 0 {name=l230 lab=Q4}
C {lab_pin.sym} 5270 490 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 5270 460 0 1 {name=l232 lab=VSS}
T {keeper pull-down, same size} 5210 505 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 4300 520 0 0 {name=CW41 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4300 490 0 1 {name=l233 lab=A4}
C {lab_pin.sym} 4300 550 0 1 {name=l234 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4550 520 0 0 {name=CW42 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4550 490 0 1 {name=l235 lab=B4}
C {lab_pin.sym} 4550 550 0 1 {name=l236 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4800 520 0 0 {name=CW43 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 4800 490 0 1 {name=l237 lab=QB4}
C {lab_pin.sym} 4800 550 0 1 {name=l238 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5050 520 0 0 {name=CW44 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 5050 490 0 1 {name=l239 lab=Q4}
C {lab_pin.sym} 5050 550 0 1 {name=l240 lab=VSS}
T {wire loads: A and B about 6 um, QB about 10 um, Q about 15 um to the next stage} 4260 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -200 0 0 {name=MPO l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -170 0 1 {name=l241 lab=OUT}
C {lab_pin.sym} 5580 -200 0 0 {name=l242 lab=Q4}
C {lab_pin.sym} 5620 -230 0 1 {name=l243 lab=VDD}
C {lab_pin.sym} 5620 -200 0 1 {name=l244 lab=VDD}
T {drives the counter clock, about 10 fF} 5560 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 20 0 0 {name=MNO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 -10 0 1 {name=l245 lab=OUT}
C {lab_pin.sym} 5580 20 0 0 {name=l246 lab=Q4}
C {lab_pin.sym} 5620 50 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 5620 20 0 1 {name=l248 lab=VSS}
T {output at 156 MHz: small is enough} 5560 65 0 0 0.15 0.15 {}
