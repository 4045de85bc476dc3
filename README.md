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
| B0 to B3 | input | binary offset code, LSB 18.5 to 23.2 fF differential (array bench, CI of c171d08) |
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

Every figure below comes from one run: `.ci/run` (`signoff run` on each configuration in
`signoff/`) in a fresh clone of commit c171d08 with an empty HOME, which took 15.3 minutes on 8
cores, and the table is that run's `spec/table.md`. The gm cell, the tail and the array are
simulated from their drawn layout, extracted by Magic (capacitance only) with each device's
fingers merged. The buffer and prescaler are schematics with the kit's estimated wire loads, and
the wiring between cells is estimated from its length. Each row gives its worst figure over the
three corners (typ 1.20 V 27 C, slow ss 1.08 V -40 C, fast ff 1.32 V 85 C) and the corner or
sample where it lies. signoff marks every status "on the schematic", since the buffer and
prescaler are not drawn. The counter's rows come from its RTL in Icarus and from its routed
netlist. Every row is met at the three corners, and each of the four configurations was signed
off SIGNOFF PASS by the same run, with both planted faults of `signoff/ilona.toml` caught (the
logic fault by counter_bench with 29 failures, the tail-ratio fault by startup_margin, 1.07 at
the fast corner). The drawn cells' own rows (gm cell conductance, tail current, array LSB and Q,
LU.b and wide-metal spacing) are in `signoff/ilona_gm.toml`, `ilona_tail.toml` and
`ilona_array.toml`, and the datasheet lists them with the least, typical and greatest figure of
each row.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency at the divided output times 16, sensor 1.0 pF, offset code 0, whole circuit | at least 2.33, at most 2.53 | 2.4616 | GHz | typ_1p20V_27C | 2.4616 | 2.4616 | met on the schematic |
| Frequency at the divided output times 16, sensor 1.0 pF, at the offset code that the trim search picks | at least 2.33, at most 2.53 | 2.4343 | GHz | fast_1p32V_85C | 2.4299 | 2.4343 | met on the schematic |
| As function_typ, in each of 8 fixed-seed mismatch samples: the buffer and prescaler still divide by 16 | at least 2.33, at most 2.53 | 2.4627 | GHz | typ_1p20V_27C sample 5 | 2.4608 | 2.4627 | met on the schematic |
| The counter, co-simulated with the transistor circuit, against the divided edges of the same run | at most 1 | 0 | counts | typ_1p20V_27C | 0 | 0 | met on the schematic |
| Core enable to 90% of final tank amplitude, tail bias settled, sensor 1.2 pF, full offset code | at most 150 | 28.696 | ns | fast_1p32V_85C | 22.825 | 28.696 | met on the schematic |
| Differential tank amplitude, peak, sensor 1.2 pF, full offset code (the lowest-Q setting) | at least 300 | 618.07 | mV | fast_1p32V_85C | 618.07 | 890.47 | met on the schematic |
| Frequency span over 0.8 to 1.2 pF at offset code 0, as (f(0.8p) - f(1.2p)) / mean of the two | at least 8 | 8.3412 | % | slow_1p08V_m40C | 8.3412 | 8.8002 | met on the schematic |
| Least fall of frequency per 0.1 pF sensor step over 0.8 to 1.2 pF at code 0 (above 0: monotonic) | at least 0 | 46.252 | MHz | slow_1p08V_m40C | 46.252 | 49.84 | met on the schematic |
| Fixed differential tank capacitance at code 0, devices and wiring: the largest of 1/(L(w^2 + (R/L)^2)) - C_sensor over the sensor points, with the coil's L and R at the corner's temperature | at most 1.4 | 1.3673 | pF | slow_1p08V_m40C | 1.2404 | 1.3673 | met on the schematic |
| Supply pushing, \|f(1.26 V) - f(1.14 V)\| / 0.12 V, sensor 0.8 pF, code 0 | at most 80 | 72.392 | MHz/V | slow_1p08V_m40C | 15.658 | 72.392 | met on the schematic |
| Mean supply current of the whole circuit while oscillating | at most 7 | 5.6828 | mA | typ_1p20V_27C | 5.6828 | 5.6828 | met on the schematic |
| Worst \|f(model) - f(transistors)\| / f(transistors) over the sensor range at code 0 | at most 1.5 | 0.40504 | % | slow_1p08V_m40C | 0.21772 | 0.40504 | met on the schematic |
| Phase margin of the self-biased buffer's resistive feedback loop | at least 45 | 64.24 | deg | typ_1p20V_27C | 64.24 | 69.62 | met on the schematic |
| Core enable to a steady divided clock: every later period within 1% of 16 tank periods | at most 150 | 19.513 | ns | slow_1p08V_m40C | 13.781 | 19.513 | met on the schematic |
| Phase noise at 1 MHz offset: a Leeson estimate from .noise and the coil's Q, not a periodic noise analysis | at most -110 | -120.34 | dBc/Hz | fast_1p32V_85C | -123.52 | -120.34 | met on the schematic (stretch) |
| Frequency drift over -40 to 85 C with the offset bits fixed, sensor 1.0 pF | at most 100 | 83.898 | ppm/C | fast_1p32V_85C | 31.66 | 83.898 | met on the schematic (stretch) |
| Self-checking bench of the counter around the model of the divided clock (Icarus) | at most 0 | 0 | failures | typ_1p20V_27C | 0 | 0 | met |
| Outputs still unknown after reset, in the reset test (Icarus) | at most 0 | 0 | outputs | typ_1p20V_27C | 0 | 0 | met |
| Worst setup slack of the routed counter, slow and fast corners, 5% derate | at least 0 | 1.487 | ns | typ_1p20V_27C | 1.487 | 1.487 | met |
| Worst hold slack of the routed counter, slow and fast corners, 5% derate | at least 0 | 0.1036 | ns | typ_1p20V_27C | 0.1036 | 0.1036 | met |
| Routing violations left in the routed counter | at most 0 | 0 | violations | typ_1p20V_27C | 0 | 0 | met |
| Largest gate-to-channel voltage on any core, tail or array device while oscillating (the kit's gate-voltage limit) | at most 1.65 | 1.2754 | V | slow_1p08V_m40C | 1.1471 | 1.2754 | met on the schematic |
| Mean source-drain voltage across the tail while oscillating, so the tail stays out of triode | at least 100 | 161.1 | mV | slow_1p08V_m40C | 161.1 | 560.28 | met on the schematic |
| Worst settled divided period against 16 tank periods, at each sensor value from 0.8 to 1.2 pF | at most 1 | 0.020317 | % | typ_1p20V_27C | 0.0022401 | 0.020317 | met on the schematic |
| Worst settled divided period against 16 tank periods, at the corner's, the low and the high supply | at most 1 | 0.016975 | % | slow_1p08V_m40C | 0.0027998 | 0.016975 | met on the schematic |
| The model's small-signal G_neg times the tank's parallel resistance at 1.2 pF and full code (coil and array loss): the loop gain at start-up | at least 2 | 2.1486 |  | fast_1p32V_85C | 2.1486 | 3.8383 | met on the schematic |
| As tail_headroom, in each of 8 fixed-seed mismatch samples at the slow corner | at least 100 | 160.43 | mV | slow_1p08V_m40C sample 2 | 160.43 | 162.32 | met on the schematic |
| Least differential tank amplitude, peak, from which the buffer and prescaler divide a 2.7 GHz tank by 16 (bisection) | at most 300 | 180 | mV | slow_1p08V_m40C | 40 | 180 | met on the schematic |
| As buffer_sensitivity, in each of 8 fixed-seed mismatch samples at the slow corner | at most 300 | 215 | mV | slow_1p08V_m40C sample 4 | 145 | 215 | met on the schematic |
| Worst settled divided period against 16 tank periods at 1.2 pF and full code (the least amplitude), in each of 8 fixed-seed mismatch samples | at most 1 | 0.049041 | % | slow_1p08V_m40C sample 5 | 0.0019102 | 0.049041 | met on the schematic |

Pushing is judged while the PMOS gates' bias still settles: judged settled, it is 74.8 MHz/V at
the slow corner (design notes, start-up margin). Two crossings of the ranges outside the three
corners miss a row, pushing at ss devices with bcs passives and -40 C (80.5 MHz/V settled) and the
start-up margin at ff devices with wcs passives, 1.08 V and 85 C (1.970). They stand in
`signoff/pending` with what was tried (crossings record).

The spiral coil, drawn in KLayout and held against the calculator, is later work. It stands in
`signoff/pending`, which CI prints.

## Use

The tools below must be on the machine. The Python packages that the tests, the layout and the
plot scripts import are installed once with

    make setup

(`python3 -m pip install pytest numpy klayout matplotlib`). Then

    make            # schematic netlists, drawn cells, their extraction, the tank model, the counter for d_cosim
    make test       # the tests, which .ci/run calls
    make sweep      # tuning bench at typical: frequency over 0.8 to 1.2 pF, span, fixed capacitance
    make signoff    # the whole sign-off of the oscillator
    make plots      # pictures of the drawn cells in doc/plots/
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
| `spice/` | top level `ilona_tank` and the coil model |
| `model/` | Verilog-A tank model, compiled by OpenVAF |
| `rtl/` | the counter in SystemVerilog |
| `flow/` | the counter's design configuration for the stock OpenROAD flow |
| `layout/` | Magic scripts of the drawn cells, the EXTBlock and finger-merging steps, the array's bus split for runs outside signoff (`split_bus.py`), the picture script |
| `benches/` | ngspice testbenches and command benches |
| `ilona/` | coil calculator (`spiral.py`), tank path resistance (`tankres.py`), waveform measurements (`waves.py`), own rule measurement (`rules.py`), model parameters (`tankfit.py`), counter check (`count.py`), resolution estimate (`resolution.py`) |
| `signoff/` | sign-off configurations, the locked limits and the pending list; `crossings/` and `extract/` hold configurations that CI does not run |
| `doc/` | datasheet, design notes, design review, crossings record, plots and their scripts |
| `tests/` | pytest tests, with `cases/` written by a script here, `fixtures/` typed in from published work and `faults/`, the deliberate bugs that signoff applies to a copy |

The coil calculator sizes the tank coil as an octagonal TopMetal2 spiral:
`python3 -m ilona.spiral size --target-nh 1.8`.
