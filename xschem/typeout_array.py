#!/usr/bin/env python3
"""Types out xschem/ilona_array.sch, whose four bits repeat one pattern."""
import sys
from pathlib import Path

out = sys.argv[1] if len(sys.argv) > 1 else Path(__file__).with_name("ilona_array.sch")
CFIX = float(sys.argv[2]) if len(sys.argv) > 2 else 12.62   # um, fixed pair side
CBIT = [float(x) for x in sys.argv[3].split(',')] if len(sys.argv) > 3 else [5.95, 8.35, 11.79, 16.64]
W0 = float(sys.argv[4]) if len(sys.argv) > 4 else 14
W0 = int(W0) if W0 == int(W0) else W0
NG0 = 4

lines = ['v {xschem version=3.4.8RC file_version=1.3}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
n = [0]

def lab(x, y, net, flip=0, rot=0):
    n[0] += 1
    lines.append(f'C {{lab_pin.sym}} {x} {y} {rot} {flip} {{name=l{n[0]} lab={net}}}')

def text(s, x, y, size=0.2):
    lines.append(f'T {{{s}}} {x} {y} 0 0 {size} {size} {{}}')

def nmos(name, x, y, d, g, s, w, ng, b='VSS'):
    lines.append(f'C {{sg13g2_pr/sg13_lv_nmos.sym}} {x} {y} 0 0 {{name={name} l=0.13u w={w}u ng={ng} m=1 model=sg13_lv_nmos spiceprefix=X}}')
    lab(x + 20, y - 30, d, 1); lab(x - 20, y, g); lab(x + 20, y + 30, s, 1); lab(x + 20, y, b, 1)

def pmos(name, x, y, d, g, s, w, ng, b='VDD'):
    lines.append(f'C {{sg13g2_pr/sg13_lv_pmos.sym}} {x} {y} 0 0 {{name={name} l=0.13u w={w}u ng={ng} m=1 model=sg13_lv_pmos spiceprefix=X}}')
    lab(x + 20, y - 30, s, 1); lab(x - 20, y, g); lab(x + 20, y + 30, d, 1); lab(x + 20, y, b, 1)

def cmim(name, x, y, top, bot, side):
    lines.append(f'C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={side}e-6 l={side}e-6 m=1 spiceprefix=X}}')
    lab(x, y - 30, top); lab(x, y + 30, bot)

def rppd(name, x, y, p, m, l):
    lines.append(f'C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w=0.5e-6 l={l}e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}}')
    lab(x, y - 30, p); lab(x, y + 30, m)

# ports
text('Typed out by xschem/typeout_array.py: change the script, then run it again.', -900, -700, 0.3)
for i, p in enumerate(['TANKP', 'TANKN', 'B0', 'B1', 'B2', 'B3', 'VDD', 'VSS']):
    lines.append(f'C {{iopin.sym}} -900 {-400 + 30 * i} 0 0 {{name=p{i + 1} lab={p}}}')

# fixed pair and tank wiring
text('FIXED PAIR', -700, -520, 0.4)
cmim('C1', -600, -400, 'TANKP', 'TANKN', CFIX)
cmim('C2', -600, -200, 'TANKN', 'TANKP', CFIX)
text('0.25 pF each, anti-parallel\\nso both tank nodes carry\\none bottom plate', -560, -330)
text('Wire loads come from the extracted layout.', -700, 40, 0.25)

cid, mid = 3, 1
def m():
    global mid
    mid += 1
    return f'M{mid - 1}'
for k in range(4):
    X = 300 + 900 * k
    w, ng = W0 * 2 ** k, NG0 * 2 ** k
    sp, sn, bp, bn, nb = f'swp{k}', f'swn{k}', f'biasp{k}', f'biasn{k}', f'bitn{k}'
    text(f'BIT {k}', X - 60, -640, 0.4)
    # P side, bottom plate on the tank
    cmim(f'C{cid}', X, -420, sp, 'TANKP', CBIT[k]); cid += 1
    text('unit cap, top plate on the switch\\nso the bottom plate loads the tank' if k == 0 else f'{2 ** k} x unit, trimmed\\nfor the binary step', X - 300, -560)
    rppd(f'R{2 * k + 1}', X + 200, -470, 'TANKP', bp, 10)
    text('5 k: only sees the\\nswing across the MIM', X + 180, -580)
    nmos(m(), X + 380, -420, bp, nb, sp, 0.3, 1)
    text('bias switch, minimum', X + 500, -470)
    nmos(m(), X + 380, -240, sp, f'B{k}', 'VSS', 0.3, 1)
    text('pull-down, minimum:\\nholds DC only', X + 500, -290)
    # series switch
    nmos(m(), X, 0, sp, f'B{k}', sn, w, ng)
    text('Q about 50 at 2.4 GHz,\\n3.5 um fingers for least\\nRon x Coff' if k == 0 else f'{2 ** k} x bit 0 switch', X - 220, 50)
    # N side
    nmos(m(), X + 380, 240, sn, f'B{k}', 'VSS', 0.3, 1)
    text('as P side', X + 500, 210)
    cmim(f'C{cid}', X, 420, sn, 'TANKN', CBIT[k]); cid += 1
    rppd(f'R{2 * k + 2}', X + 200, 470, 'TANKN', bn, 10)
    nmos(m(), X + 380, 420, bn, nb, sn, 0.3, 1)
    text('as P side', X + 500, 390)
    text('N side mirrors the P side', X - 300, 520)
    # bit inverter for the bias switches
    pmos(m(), X, 640, nb, f'B{k}', 'VDD', 0.6, 1)
    nmos(m(), X, 760, nb, f'B{k}', 'VSS', 0.3, 1)
    text('minimum inverter,\\nstatic load', X + 80, 690)

open(out, 'w').write('\n'.join(lines) + '\n')
