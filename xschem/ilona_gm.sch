v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {PMOS PAIR} -40 -320 0 0 0.4 0.4 {}
T {NMOS PAIR} -40 -10 0 0 0.4 0.4 {}
T {80u/0.13u, 16 fingers: gm near 11 mS at 1.5 mA
own n-well on TAIL, no body effect} 40 -280 0 0 0.2 0.2 {}
T {0.8p: coupling near 0.85 into the PMOS gate, 7% more gm than 0.4p at the fast corner} -200 -300 0 0 0.2 0.2 {}
T {18k to VB: the gates settle through about 0.95p in 23 ns, and sit at VB (96 mV)
so TAIL is one V_SG above it} -330 -140 0 0 0.2 0.2 {}
T {180u/0.3u, 36 fingers: more gm for the tank current when hot
at low supply, and a lower common mode that leaves the tail headroom
DC cross-coupled: sets the tank common mode} 40 170 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=TAIL}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=FOOT}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=VB}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=OUTP}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=OUTN}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1 l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=GP1}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=OUTP}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MP2 l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} 280 -200 0 0 {name=l6 lab=GP2}
C {lab_pin.sym} 320 -170 0 0 {name=l7 lab=OUTN}
C {lab_pin.sym} 320 -200 0 0 {name=l8 lab=TAIL}
C {sg13g2_pr/cap_cmim.sym} -150 -200 0 0 {name=CC1 model=cap_cmim w=32.6e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -150 -230 0 0 {name=l9 lab=OUTN}
C {lab_pin.sym} -150 -170 0 0 {name=l10 lab=GP1}
C {sg13g2_pr/cap_cmim.sym} 450 -200 0 0 {name=CC2 model=cap_cmim w=32.6e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 450 -230 0 0 {name=l11 lab=OUTP}
C {lab_pin.sym} 450 -170 0 0 {name=l12 lab=GP2}
C {sg13g2_pr/rppd.sym} -250 -200 0 0 {name=RB1 w=0.5e-6 l=34.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -250 -230 0 0 {name=l13 lab=GP1}
C {lab_pin.sym} -250 -170 0 0 {name=l14 lab=VB}
C {sg13g2_pr/rppd.sym} 550 -200 0 0 {name=RB2 w=0.5e-6 l=34.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 550 -230 0 0 {name=l15 lab=GP2}
C {lab_pin.sym} 550 -170 0 0 {name=l16 lab=VB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=0.3u w=180u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l17 lab=OUTP}
C {lab_pin.sym} -20 100 0 0 {name=l18 lab=OUTN}
C {lab_pin.sym} 20 130 0 0 {name=l19 lab=FOOT}
C {lab_pin.sym} 20 100 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN2 l=0.3u w=180u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l21 lab=OUTN}
C {lab_pin.sym} 280 100 0 0 {name=l22 lab=OUTP}
C {lab_pin.sym} 320 130 0 0 {name=l23 lab=FOOT}
C {lab_pin.sym} 320 100 0 0 {name=l24 lab=VSS}
