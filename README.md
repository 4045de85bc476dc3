# ILONA-Tank

ILONA-Tank is a hard-macro LC oscillator for IHP SG13G2 that turns a capacitive pressure or
humidity sensor of 0.8 to 1.2 pF into a frequency that, once trimmed, lies between 2.33 and 2.53
GHz at the sensor's middle value of 1.0 pF; over the whole sensor range it spans more than that
band. The sensor sits across the differential tank of a complementary cross-coupled core with a
filtered PMOS tail, built on 1.2 V `sg13_lv` devices. A TSPC prescaler divides the tank by 16
for an on-chip counter. At a 1 ms gate one count is about 29 aF at 1.0 pF, several hundred times
the 0.05 aF that the oscillator's phase noise would allow, so the count's quantisation, and not
the noise, sets the smallest capacitance step that can be resolved (datasheet, capacitance
resolution).

```
 VDD ──┬──────────────────────────────────────────────┐ VDDD ──┐
 IBIAS ► ilona_tail: PMOS mirror 1:30, RC-filtered gate, │        │
 EN ───► TAIL cap, VB for the PMOS gates, EN switches    │        │
       │ the core's foot or a replica's foot             │        │
       ▼ TAIL, FOOT, VB                                  │        │
 ilona_gm  PMOS pair, cross-coupled through cap_cmim     │        │
           NMOS pair, DC cross-coupled (sets the CM)     │        │
         TANKP ─────────────────────────── TANKN         │        │
           │  ilona_coil, drawn, 1.8 nH (Q 10)   │       │        │
           │  ilona_array fixed + 4 bits ◄── B0..B3      │        │
           │  sensor 0.8-1.2 pF (outside)        │       │        │
           ▼                                     ▼       │        │
     ilona_buffer (P)                     ilona_buffer (N) ◄──────┤
           ▼                                     ▼                │
     ilona_prescaler ÷16 ◄────────────── dummy clock load ◄───────┘
           ▼
         CLKDIV ──────► ilona_counter ◄── clk_ref, rst_n, start, n_cycles
                                ▼
                           count, done
 VSS ─────────────────────────────────────────────────────────────
```

The datasheet (`doc/datasheet.rst`) gives the ports, operating conditions, every figure over the
corners with the run that made it, the curves, the tank model and the counter's use.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.2 V (1.08 to 1.32 V) for the tail, the core's bias and the array |
| VDDD | supply | 1.2 V for the buffers and the prescaler |
| VSS | ground | |
| IBIAS | current | 120 uA sunk from the pin, mirrored 1:30 into the core (3.6 mA) |
| EN | input | high: core running; low: tail current parked in a replica stack |
| B0 to B3 | input | binary offset code, LSB 18.4 to 23.0 fF differential (array bench, CI of 103b0fc) |
| TANKP, TANKN | analog | tank nodes, sensor between them |
| CLKDIV | output | tank frequency divided by 16 |

The counter (`rtl/ilona_counter.sv`) is synthesised apart from the analog macro.

| Port | Direction | Function |
|---|---|---|
| clk_div | input | CLKDIV, counted by a free-running 24-bit Gray counter |
| clk_ref | input | reference clock, 50 MHz |
| rst_n | input | reset, asserted low at once, released on each clock |
| start | input | a rising edge, synchronous to clk_ref, starts a gate |
| n_cycles[15:0] | input | gate length in clk_ref periods |
| count[23:0] | output | CLKDIV edges counted over the gate, held from DONE |
| done | output | high once COUNT holds the gate's result |

## Results

Every figure below but those of the tank model's two rows comes from one run: `.ci/run`
(`signoff run` on each configuration in `signoff/`) in a fresh clone of commit 103b0fc with an
empty HOME, which took 16.7 minutes on 8 cores, and the table is that run's `spec/table.md`. The
rows `model` and `model_step` come from `signoff sim signoff/ilona.toml model` at the three
corners in a fresh clone of commit 469ea40 (that run's `spec/table.md`). The gm cell, the tail
and the array are simulated from their drawn layout, extracted by Magic (capacitance only) with
each device's fingers merged. The tank coil is drawn too, and every bench carries it as a ladder of
the specification's 1.8 nH and 2.714 ohm with the drawn spiral's capacitance along it. The series
resistance of the drawn tank paths, computed from the layout by `ilona/tankres.py`, and the
planned routes between cells sit in the top level. The buffer and prescaler are schematics with
the kit's estimated wire loads. Each row gives its worst figure over the three corners (typ
1.20 V 27 C, slow ss 1.08 V -40 C, fast ff 1.32 V 85 C) and the corner or sample where it lies.
signoff marks every status "on the schematic", since the buffer and prescaler are not drawn. The
counter's rows come from its RTL in Icarus and from its routed netlist. Every row is met at the
three corners. The same run signed off `ilona`, `ilona_coil`, `ilona_gm` and `ilona_tail` SIGNOFF
PASS with every planted fault caught. In `ilona_array` every check passed but its planted fault,
whose patch no longer applied after the fixed pair's cut; the patch was brought up to date (the
same slip) and that configuration then signed off SIGNOFF PASS on its own. The drawn cells' own
rows (gm cell conductance, tail current, array LSB and Q, the coil's inductance against the
specification and the calculator, its capacitance against Magic's, LU.b and wide-metal spacing)
are in `signoff/ilona_gm.toml`, `ilona_tail.toml`, `ilona_array.toml` and `ilona_coil.toml`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency at the divided output times 16, sensor 1.0 pF, offset code 0, whole circuit | at least 2.33, at most 2.53 | 2.5033 | GHz | typ_1p20V_27C | 2.5033 | 2.5033 | met on the schematic |
| Frequency at the divided output times 16, sensor 1.0 pF, at the offset code that the trim search picks | at least 2.33, at most 2.53 | 2.4253 | GHz | slow_1p08V_m40C | 2.4253 | 2.4276 | met on the schematic |
| As function_typ, in each of 8 fixed-seed mismatch samples: the buffer and prescaler still divide by 16 | at least 2.33, at most 2.53 | 2.5041 | GHz | typ_1p20V_27C sample 2 | 2.5027 | 2.5041 | met on the schematic |
| The counter, co-simulated with the transistor circuit, against the divided edges of the same run | at most 1 | 0 | counts | typ_1p20V_27C | 0 | 0 | met on the schematic |
| Core enable to 90% of final tank amplitude, tail bias settled, sensor 1.2 pF, full offset code | at most 150 | 22.998 | ns | typ_1p20V_27C | 22.138 | 22.998 | met on the schematic |
| Differential tank amplitude, peak, sensor 1.2 pF, full offset code (the lowest-Q setting) | at least 300 | 596.77 | mV | fast_1p32V_85C | 596.77 | 883.37 | met on the schematic |
| Frequency span over 0.8 to 1.2 pF at offset code 0, as (f(0.8p) - f(1.2p)) / mean of the two | at least 8 | 8.6612 | % | slow_1p08V_m40C | 8.6612 | 8.9941 | met on the schematic |
| Least fall of frequency per 0.1 pF sensor step over 0.8 to 1.2 pF at code 0 (above 0: monotonic) | at least 0 | 48.859 | MHz | slow_1p08V_m40C | 48.859 | 51.249 | met on the schematic |
| Fixed differential tank capacitance at code 0, devices and wiring: the largest of 1/(L(w^2 + (R/L)^2)) - C_sensor over the sensor points, with the coil's L and R at the corner's temperature | at most 1.4 | 1.2726 | pF | slow_1p08V_m40C | 1.201 | 1.2726 | met on the schematic |
| Supply pushing, \|f(1.26 V) - f(1.14 V)\| / 0.12 V, sensor 0.8 pF, code 0 | at most 80 | 44.094 | MHz/V | slow_1p08V_m40C | 16.663 | 44.094 | met on the schematic |
| Mean supply current of the whole circuit while oscillating | at most 7 | 6.0008 | mA | typ_1p20V_27C | 6.0008 | 6.0008 | met on the schematic |
| Worst \|f(model) - f(transistors)\| / f(transistors) over the sensor range at code 0 | at most 1.5 | 0.93689 | % | slow_1p08V_m40C | 0.49758 | 0.93689 | met on the schematic |
| Phase margin of the self-biased buffer's resistive feedback loop | at least 45 | 64.24 | deg | typ_1p20V_27C | 64.24 | 69.42 | met on the schematic |
| Core enable to a steady divided clock: every later period within 1% of 16 tank periods | at most 150 | 19.66 | ns | slow_1p08V_m40C | 11.906 | 19.66 | met on the schematic |
| Phase noise at 1 MHz offset: a Leeson estimate from .noise and the coil's Q, not a periodic noise analysis | at most -110 | -118.07 | dBc/Hz | fast_1p32V_85C | -123.44 | -118.07 | met on the schematic (stretch) |
| Frequency drift over -40 to 85 C with the offset bits fixed, sensor 1.0 pF | at most 100 | 64.12 | ppm/C | fast_1p32V_85C | 39.378 | 64.12 | met on the schematic (stretch) |
| Self-checking bench of the counter around the model of the divided clock (Icarus) | at most 0 | 0 | failures | typ_1p20V_27C | 0 | 0 | met |
| Outputs still unknown after reset, in the reset test (Icarus) | at most 0 | 0 | outputs | typ_1p20V_27C | 0 | 0 | met |
| Worst setup slack of the routed counter, slow and fast corners, 5% derate | at least 0 | 1.487 | ns | typ_1p20V_27C | 1.487 | 1.487 | met |
| Worst hold slack of the routed counter, slow and fast corners, 5% derate | at least 0 | 0.1036 | ns | typ_1p20V_27C | 0.1036 | 0.1036 | met |
| Routing violations left in the routed counter | at most 0 | 0 | violations | typ_1p20V_27C | 0 | 0 | met |
| Largest gate-to-channel voltage on any core, tail or array device while oscillating (the kit's gate-voltage limit) | at most 1.65 | 1.3207 | V | slow_1p08V_m40C | 1.1484 | 1.3207 | met on the schematic |
| Mean source-drain voltage across the tail while oscillating, so the tail stays out of triode | at least 100 | 176.62 | mV | slow_1p08V_m40C | 176.62 | 592.58 | met on the schematic |
| Current that reaches the core over 30.25 times IBIAS while oscillating (the tail and VB mirror ratios), so the tail delivers what it is programmed to | at least 0.9 | 0.932 |  | slow_1p08V_m40C | 0.932 | 1.1004 | met on the schematic |
| Worst settled divided period against 16 tank periods, at each sensor value from 0.8 to 1.2 pF | at most 1 | 0.022616 | % | slow_1p08V_m40C | 0.0025169 | 0.022616 | met on the schematic |
| Worst settled divided period against 16 tank periods, at the corner's, the low and the high supply | at most 1 | 0.00045644 | % | typ_1p20V_27C | 0.00032089 | 0.00045644 | met on the schematic |
| The model's small-signal G_neg times the tank's parallel resistance at 1.2 pF and full code (coil and array loss): the loop gain at start-up | at least 2 | 2.4825 |  | fast_1p32V_85C | 2.4825 | 4.6175 | met on the schematic |
| The model's frequency at 1.0 pF and code 0 at the model deck's largest time step against a fifth of that step, so the model row judges a converged frequency | at most 0.02 | 0.0079884 | % | fast_1p32V_85C | 0.0078508 | 0.0079884 | met on the schematic |
| As tail_headroom, in each of 8 fixed-seed mismatch samples at the slow corner | at least 100 | 174.49 | mV | slow_1p08V_m40C sample 3 | 174.49 | 178.25 | met on the schematic |
| As tail_ratio, in each of 8 fixed-seed mismatch samples at the slow corner | at least 0.9 | 0.9289 |  | slow_1p08V_m40C sample 6 | 0.9289 | 0.93617 | met on the schematic |
| Least differential tank amplitude, peak, from which the buffer and prescaler divide a 2.7 GHz tank by 16 (bisection) | at most 300 | 180 | mV | slow_1p08V_m40C | 40 | 180 | met on the schematic |
| As buffer_sensitivity, in each of 8 fixed-seed mismatch samples at the slow corner | at most 300 | 215 | mV | slow_1p08V_m40C sample 4 | 145 | 215 | met on the schematic |
| Worst settled divided period against 16 tank periods at 1.2 pF and full code (the least amplitude), in each of 8 fixed-seed mismatch samples | at most 1 | 0.032445 | % | slow_1p08V_m40C sample 8 | 0.0028656 | 0.032445 | met on the schematic |

The same benches ran at fifteen crossings of the ranges outside CI (`make crossings` at commit
469ea40, recorded in `doc/crossings.rst`). Every row that they carry is met there, but for
function_typ, which the specification holds at the typical corner alone: code 0 at 1.0 pF reaches
2.556 GHz with sf devices and bcs capacitors at 1.08 V and 85 C, and trim brings it into the band
at code 13 of 15. With the drawn coil in, the worst crossing figures are 2.4413 GHz for code 0 at
1.0 pF and 1.3535 pF of fixed capacitance (both at fs devices, wcs passives, 1.32 V, -40 C), a
start-up margin of 2.19, pushing of 45.0 MHz/V and a `tail_ratio` of 0.912.

One item stands in `signoff/pending`, which CI prints: the array's buses in segments between its
bits, which signoff can't simulate inside a cell's netlist, so the top level carries them as one
current-weighted resistor a side.

## Use

The tools below must be on the machine. The Python packages that the tests, the layout and the
plot scripts import are installed once with

    make setup

(`python3 -m pip install pytest numpy klayout matplotlib`). Then

    make            # schematic netlists, drawn cells, their extraction, the tank model, the counter for d_cosim
    make test       # the tests, which .ci/run calls
    make sweep      # tuning bench at typical: frequency over 0.8 to 1.2 pF, span, fixed capacitance
    make signoff    # the whole sign-off of the oscillator
    make coil-model # the coil's ladder model, from the drawn coil (committed; a test holds it current)
    make plots      # pictures of the drawn cells and the coil in doc/plots/
    make crossings  # every whole-circuit and drawn-block bench at the crossings of the ranges (doc/crossings.rst)
    make codes      # every offset code over the sensor range on the tank model, each corner
    make datasheet-plots RUN=build/signoff/ilona   # the datasheet's curves from one sign-off run

`signoff sim signoff/ilona.toml BENCH --corner CORNER` runs one bench at one corner.

## Tools

The project needs the sign-off command `signoff`, installed on the machine. It judges every
bench against the specification's limits, and only its last line SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. The flow also uses
xschem, ngspice (with its d_cosim code model for Icarus), Magic, KLayout, OpenVAF, Icarus Verilog,
OpenROAD-flow-scripts under `$FLOW_HOME` with Yosys and OpenROAD, Python 3.11 with pytest, numpy,
matplotlib and the klayout module, and the IHP SG13G2 PDK under `$PDK_ROOT`.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells (`ilona_gm`, `ilona_tail`, `ilona_array`, `ilona_buffer`, `ilona_prescaler`) |
| `spice/` | top level `ilona_tank`, the drawn coil as the kit's LVS deck reads it, and its ladder model (`ilona_coil_model.spice`, written by `make coil-model`) |
| `model/` | Verilog-A tank model, compiled by OpenVAF |
| `rtl/` | the counter in SystemVerilog |
| `flow/` | the counter's design configuration for the stock OpenROAD flow |
| `layout/` | Magic scripts of the drawn cells, the coil's KLayout script (`ilona_coil.py`), the EXTBlock and finger-merging steps, the array's bus split for runs outside signoff (`split_bus.py`), the picture script |
| `benches/` | ngspice testbenches and command benches |
| `ilona/` | coil calculator (`spiral.py`), partial-inductance sum over the drawn coil (`peec.py`), the drawn coil's geometry, resistance and ladder model (`coil.py`), tank path resistance (`tankres.py`), waveform measurements (`waves.py`), own rule measurement (`rules.py`), model parameters (`tankfit.py`), counter check (`count.py`), resolution estimate (`resolution.py`) |
| `signoff/` | sign-off configurations, the locked limits and the pending list; `crossings/` and `extract/` hold configurations that CI does not run |
| `doc/` | datasheet, design notes, design review, crossings record, plots and their scripts |
| `tests/` | pytest tests, with `cases/` written by a script here, `fixtures/` typed in from published work and `faults/`, the deliberate bugs that signoff applies to a copy |

The coil calculator sizes the tank coil as an octagonal TopMetal2 spiral:
`python3 -m ilona.spiral size --target-nh 1.8`. The drawn coil is held to 1.8 nH by the
project's own partial-inductance sum over its GDS (`python3 -m ilona.peec
build/layout/ilona_coil.gds`), and to the calculator by the rows of `signoff/ilona_coil.toml`.
