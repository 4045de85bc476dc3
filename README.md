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
| IBIAS | current | 120 uA sunk from the pin, mirrored 1:30 into the core (3.6 mA) |
| EN | input | high: core running; low: tail current parked in a replica stack |
| B0 to B3 | input | binary offset code, LSB about 22 fF differential |
| TANKP, TANKN | analog | tank nodes, sensor between them |
| CLKDIV | output | tank frequency divided by 16 |

## Results

Every figure below comes from one run: `.ci/run` (`signoff run signoff/ilona.toml`) in a fresh
clone of commit d56c94b, and the table is that run's `spec/table.md`. The figures come from the
schematics with the kit's estimated wire loads, since no cell is drawn yet. Each row gives its
worst figure over the three corners (typ 1.20 V 27 C, slow ss 1.08 V -40 C, fast ff 1.32 V 85 C)
and the corner or sample where it lies. Rows marked "not measured" have no bench yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency at the divided output times 16, sensor 1.0 pF, offset code 0, whole circuit | at least 2.33, at most 2.53 | 2.5077 | GHz | typ_1p20V_27C | 2.5077 | 2.5077 | met on the schematic |
| Frequency at the divided output times 16, sensor 1.0 pF, at the offset code that the trim search picks | at least 2.33, at most 2.53 |  | GHz |  |  |  | not measured |
| As function_typ, in each of 8 fixed-seed mismatch samples: the buffer and prescaler still divide by 16 | at least 2.33, at most 2.53 | 2.5086 | GHz | typ_1p20V_27C sample 8 | 2.5063 | 2.5086 | met on the schematic |
| The counter, co-simulated with the transistor circuit, against the divided edges of the same run | at most 1 |  | counts |  |  |  | not measured |
| Core enable to 90% of final tank amplitude, tail bias settled, sensor 1.2 pF, full offset code | at most 150 | 33.955 | ns | fast_1p32V_85C | 30.2 | 33.955 | met on the schematic |
| Differential tank amplitude, peak, sensor 1.2 pF, full offset code (the lowest-Q setting) | at least 300 | 522.02 | mV | fast_1p32V_85C | 522.02 | 835.67 | met on the schematic |
| Frequency span over 0.8 to 1.2 pF at offset code 0, as (f(0.8p) - f(1.2p)) / mean of the two | at least 8 | 8.554 | % | slow_1p08V_m40C | 8.554 | 9.1525 | met on the schematic |
| Least fall of frequency per 0.1 pF sensor step over 0.8 to 1.2 pF at code 0 (above 0: monotonic) | at least 0 | 48.061 | MHz | slow_1p08V_m40C | 48.061 | 52.723 | met on the schematic |
| Fixed differential tank capacitance at code 0, devices and wiring, from the two-point fit of f(0.8p) and f(1.2p) | at most 1.4 | 1.2965 | pF | slow_1p08V_m40C | 1.1577 | 1.2965 | met on the schematic |
| Supply pushing, \|f(1.26 V) - f(1.14 V)\| / 0.12 V, sensor 0.8 pF, code 0 | at most 80 | 34.909 | MHz/V | slow_1p08V_m40C | 15.326 | 34.909 | met on the schematic |
| Mean supply current of the whole circuit while oscillating | at most 7 | 3.4983 | mA | typ_1p20V_27C | 3.4983 | 3.4983 | met on the schematic |
| Worst \|f(model) - f(transistors)\| / f(transistors) over the sensor range at code 0 | at most 1.5 |  | % |  |  |  | not measured |
| Phase margin of the self-biased buffer's resistive feedback loop | at least 45 | 73.91 | deg | slow_1p08V_m40C | 73.91 | 85.91 | met on the schematic |
| Core enable to a steady divided clock: every later period within 1% of 16 tank periods | at most 150 | 22.368 | ns | fast_1p32V_85C | 17.139 | 22.368 | met on the schematic |
| Phase noise at 1 MHz offset: a Leeson estimate from .noise and the coil's Q, not a periodic noise analysis | at most -110 | -119.15 | dBc/Hz | fast_1p32V_85C | -123.14 | -119.15 | met on the schematic (stretch) |
| Frequency drift over -40 to 85 C with the offset bits fixed, sensor 1.0 pF | at most 100 | 55.399 | ppm/C | fast_1p32V_85C | 31.393 | 55.399 | met on the schematic (stretch) |
| Self-checking bench of the counter around the model of the divided clock (Icarus) | at most 0 |  | failures |  |  |  | not measured |
| Outputs still unknown after reset, in the reset test (Icarus) | at most 0 |  | outputs |  |  |  | not measured |
| Worst setup slack of the routed counter, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed counter, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing violations left in the routed counter | at most 0 |  | violations |  |  |  | not measured |
| Largest gate-to-channel voltage on any core, tail or array device while oscillating (the kit's gate-voltage limit) | at most 1.65 | 1.2245 | V | fast_1p32V_85C | 1.1544 | 1.2245 | met on the schematic |
| Mean source-drain voltage across the tail while oscillating, so the tail stays out of triode | at least 100 | 200.5 | mV | slow_1p08V_m40C | 200.5 | 625.95 | met on the schematic |
| Worst settled divided period against 16 tank periods, at each sensor value from 0.8 to 1.2 pF | at most 1 | 0.016953 | % | slow_1p08V_m40C | 0.0091686 | 0.016953 | met on the schematic |
| Worst settled divided period against 16 tank periods, at the corner's, the low and the high supply | at most 1 | 0.016953 | % | slow_1p08V_m40C | 0.0095674 | 0.016953 | met on the schematic |
| As tail_headroom, in each of 8 fixed-seed mismatch samples at the slow corner | at least 100 | 198.5 | mV | slow_1p08V_m40C sample 5 | 198.5 | 203.72 | met on the schematic |

Rows not yet met, benches not yet built and parts not yet drawn are listed, each with its reason,
in `signoff/pending`, which CI prints.

## Use

The tools below must be on the machine. The Python packages that the tests and the layout
scripts import are installed once with

    make setup

(`python3 -m pip install pytest numpy klayout`). Then

    make            # schematic netlists, drawn cells, their extraction
    make test       # the tests, which .ci/run calls
    make sweep      # tuning bench at typical: frequency over 0.8 to 1.2 pF, span, fixed capacitance
    make signoff    # the whole sign-off of the oscillator
    make plots      # pictures of the drawn cells in doc/plots/
    make crossings  # each block's shortest bench at the crossings of the ranges (doc/crossings.rst)

`signoff sim signoff/ilona.toml BENCH --corner CORNER` runs one bench at one corner.

## Tools

The project needs the sign-off command `signoff`, installed on the machine. It judges every
bench against the specification's limits, and only its last line SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. The flow also uses
xschem, ngspice, Magic, KLayout, Python 3.11 with pytest, numpy and the klayout module, and the
IHP SG13G2 PDK under `$PDK_ROOT`.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells (`ilona_gm`, `ilona_tail`, `ilona_array`, `ilona_buffer`, `ilona_prescaler`) |
| `spice/` | top level `ilona_tank` and the coil model |
| `layout/` | Magic scripts of the drawn cells, the EXTBlock and finger-merging steps, the picture script |
| `benches/` | ngspice testbenches and command benches |
| `ilona/` | coil calculator (`spiral.py`), waveform measurements (`waves.py`), own rule measurement (`rules.py`) |
| `signoff/` | sign-off configurations, the locked limits and the pending list; `crossings/` and `extract/` hold configurations that CI does not run |
| `doc/` | design notes, design review, crossings record and plots |
| `tests/` | pytest tests, with `cases/` written by a script here, `fixtures/` typed in from published work and `faults/`, the deliberate bugs that signoff applies to a copy |

The coil calculator sizes the tank coil as an octagonal TopMetal2 spiral:
`python3 -m ilona.spiral size --target-nh 1.8`.
