# ILONA-Tank

ILONA-Tank is a hard-macro LC oscillator for IHP SG13G2 that turns a capacitive pressure or
humidity sensor of 0.8 to 1.2 pF into a frequency between 2.33 and 2.53 GHz. The sensor sits
across the differential tank of a complementary cross-coupled core with a filtered PMOS tail,
built on 1.2 V `sg13_lv` devices. A TSPC prescaler divides the tank by 16 for an on-chip
counter, so frequency noise, and not the divider, sets the smallest capacitance step that can be
resolved.

```
 VDD ──┬──────────────────────────────────────────────┐ VDDD ──┐
 IBIAS ► ilona_tail: PMOS mirror 1:30, RC-filtered gate, │        │
 EN ───► TAIL cap, VB for the PMOS gates, EN switches    │        │
       │ the core's foot or a replica's foot             │        │
       ▼ TAIL, FOOT, VB                                  │        │
 ilona_gm  PMOS pair, cross-coupled through cap_cmim     │        │
           NMOS pair, DC cross-coupled (sets the CM)     │        │
         TANKP ─────────────────────────── TANKN         │        │
           │  ilona_coil 1.8 nH, 2.7 ohm (Q 10)  │       │        │
           │  ilona_array fixed + 4 bits ◄── B0..B3      │        │
           │  sensor 0.8-1.2 pF (outside)        │       │        │
           ▼                                     ▼       │        │
     ilona_buffer (P)                     ilona_buffer (N) ◄──────┤
           ▼                                     ▼                │
     ilona_prescaler ÷16 ◄────────────── dummy clock load ◄───────┘
           ▼
         CLKDIV
 VSS ─────────────────────────────────────────────────────────────
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.2 V (1.08 to 1.32 V) for the tail, the core's bias and the array |
| VDDD | supply | 1.2 V for the buffers and the prescaler |
| VSS | ground | |
| IBIAS | current | 100 uA sunk from the pin, mirrored 1:30 into the core |
| EN | input | high: core running; low: tail current parked in a replica stack |
| B0 to B3 | input | binary offset code, LSB about 22 fF differential |
| TANKP, TANKN | analog | tank nodes, sensor between them |
| CLKDIV | output | tank frequency divided by 16 |

## Results

The table is signoff's `spec/table.md` of the run named in each row. Figures come from the
schematics with the kit's estimated wire loads; no cell is drawn yet.

RESULTS_TABLE

Rows not yet met, benches not yet built and parts not yet drawn are listed, each with its reason,
in `signoff/pending`, which CI prints.

## Use

The whole-circuit tuning bench at typical, which prints the divided frequency over the sensor
range (0.8 to 1.2 pF in 0.1 pF steps) together with the span, the least step and the fixed tank
capacitance:

    make sweep

The tests, which `.ci/run` calls:

    make test

`make signoff` runs the whole sign-off. `signoff sim signoff/ilona.toml BENCH --corner CORNER`
runs one bench at one corner.

## Tools

The project needs the sign-off command `signoff`, installed on the machine. It judges every
bench against the specification's limits, and only its last line SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. The flow also uses
xschem, ngspice, Python 3.11 with pytest, and the IHP SG13G2 PDK under `$PDK_ROOT`.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells (`ilona_gm`, `ilona_tail`, `ilona_array`, `ilona_buffer`, `ilona_prescaler`) |
| `spice/` | top level `ilona_tank` and the coil model |
| `benches/` | ngspice testbenches |
| `ilona/` | coil calculator (`spiral.py`) and waveform measurements (`waves.py`) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes and design review |
| `tests/` | pytest tests, with `cases/` made here and `fixtures/` taken from published work |

The coil calculator sizes the tank coil as an octagonal TopMetal2 spiral:
`python3 -m ilona.spiral size --target-nh 1.8`.
