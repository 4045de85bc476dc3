ILONA-Tank datasheet
====================

ILONA-Tank is a hard-macro LC oscillator for IHP SG13G2 that turns a capacitive pressure or
humidity sensor of 0.8 to 1.2 pF into a frequency between 2.33 and 2.53 GHz. The sensor sits across
the differential tank of a complementary cross-coupled core with a filtered PMOS tail, built on
1.2 V ``sg13_lv`` devices. A four-bit capacitor array trims the frequency at the sensor's middle
value, a TSPC prescaler divides the tank by 16, and a SystemVerilog counter counts the divided
clock over a number of reference periods set at its pins.

The gm cell, the tail and the offset array are drawn in Magic and simulated from their extracted
netlists (capacitance only). The buffers and the prescaler are schematics with the kit's estimated
wire loads. The routes between cells carry the kit's estimated capacitance and the resistance of
their planned length, and the series resistance of the drawn tank paths (array buses and feeds,
the gm cell's straps and cuts) is computed from the layout and placed in the top level. The tank coil is
drawn in KLayout and enters as a ladder of the specification's 1.8 nH and its Q of 10, with the
drawn spiral's capacitance along its length. The counter is RTL, co-simulated with the transistors
and taken through the kit's stock OpenROAD flow.

Block diagram
-------------

::

    VDD ──┬─────────────────────────────────────────────┐  VDDD ──┐
    IBIAS ► ilona_tail: PMOS mirror 1:30, RC-filtered    │         │
    EN ───► gate, TAIL cap, VB for the PMOS gates,       │         │
          │ EN switches the core's foot or a replica's   │         │
          ▼ TAIL, FOOT, VB                               │         │
    ilona_gm  PMOS pair, cross-coupled through cap_cmim  │         │
              NMOS pair, DC cross-coupled (sets the CM)  │         │
            TANKP ─────────────────────────── TANKN      │         │
              │ coil 1.8 nH, Q 10                │       │         │
              │ ilona_array fixed + 4 bits ◄── B0..B3    │         │
              │ sensor 0.8 to 1.2 pF             │       │         │
              ▼                                  ▼       │         │
        ilona_buffer (P)                  ilona_buffer (N) ◄───────┤
              ▼                                  ▼                 │
        ilona_prescaler ÷16               dummy clock load ◄───────┘
              ▼
            CLKDIV ──────► ilona_counter ◄── clk_ref, rst_n, start, n_cycles
                                  ▼
                             count, done
    VSS ────────────────────────────────────────────────────────────────

Ports
-----

=============  =========  ===================================================================
Port           Direction  Function
=============  =========  ===================================================================
VDD            supply     tail, core bias and array, 1.2 V
VDDD           supply     buffers and prescaler, 1.2 V
VSS            ground
IBIAS          current    120 uA sunk from the pin, mirrored 1:30 into the core
EN             input      high: core running, low: tail current parked in a replica stack
B0 to B3       input      binary offset code, B3 the MSB, 9.0 to 13.0 MHz per LSB at 1.0 pF (code sweep)
TANKP, TANKN   analog     tank nodes, the sensor is connected between them
CLKDIV         output     tank frequency divided by 16
=============  =========  ===================================================================

The counter is a separate digital block.

==============  =========  ==================================================================
Port            Direction  Function
==============  =========  ==================================================================
clk_div         input      CLKDIV
clk_ref         input      reference clock, 50 MHz
rst_n           input      reset, asserted low at once in both clock domains
start           input      a rising edge, synchronous to clk_ref, starts a gate
n_cycles[15:0]  input      gate length in clk_ref periods, taken at the START edge
count[23:0]     output     CLKDIV rising edges counted over the gate
done            output     rises as COUNT takes the gate's result, falls at the next START
==============  =========  ==================================================================

Operating conditions
--------------------

======================================  =============================================
Condition                               Range
======================================  =============================================
Supply VDD and VDDD                     1.08 to 1.32 V, 1.2 V typical
Temperature                             -40 to 85 C
IBIAS                                   120 uA
Sensor capacitance, differential        0.8 to 1.2 pF
Tank coil                               1.8 nH, 2.71 ohm series at 27 C (Q 10 at 2.4 GHz), drawn
Load on CLKDIV                          10 fF (the counter's clock input and its wire)
clk_ref                                 50 MHz, asynchronous to CLKDIV
======================================  =============================================

The three corners of sign-off are typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V, -40 C, resistors
and capacitors at their worst case) and fast (ff, 1.32 V, 85 C, at their best case). Every bench
that carries a whole-circuit row, and each drawn block's own bench, also ran at eleven crossings of
these ranges, skewed devices among them (crossings record).

Performance
-----------

Every figure below comes from one run, ``.ci/run`` in a fresh clone of commit 8473655 with an
empty HOME, which ran ``signoff run`` on each configuration in ``signoff/`` and took 16.5
minutes on 8 cores. The tables were typed out by ``doc/datasheet_table.py`` from that run's
``spec/values.csv``. Least and greatest span the three corners and, for the mismatch rows, the
eight fixed-seed samples. The column "From" says what was simulated: the extracted gm cell, tail
and array with the buffer and prescaler as schematics, a schematic block alone, the tank model,
the counter's RTL or its routed netlist. Every row of the specification is met at the three
corners, and signoff signed each configuration off (SIGNOFF PASS).

Pushing is judged from 45 to 70 ns after the supply is set. With the tail out of triode the
window reads within 0.4% of the settled figure (design notes, tail and core at the crossings).
Every crossing of the record meets every row that its benches carry, but for function_typ, which
the specification holds at the typical corner alone. Code 0 at 1.0 pF lies above 2.53 GHz at
the crossings with bcs capacitors (2.551 GHz at most, at sf devices, bcs passives, 1.32 V and 85 C), where trim brings it back into the band (crossings
record).

.. list-table::
   :header-rows: 1
   :widths: 34 14 9 9 9 8 17

   * - Row
     - Limit
     - Least
     - Typical
     - Greatest
     - Unit
     - From
   * - Frequency at the divided output times 16, sensor 1.0 pF, offset code 0, whole circuit
     - at least 2.33, at most 2.53
     - 2.502
     - 2.502
     - 2.502
     - GHz
     - extracted core, schematic buffer and prescaler
   * - Frequency at the divided output times 16, sensor 1.0 pF, at the offset code that the trim search picks
     - at least 2.33, at most 2.53
     - 2.424
     - 2.427
     - 2.427
     - GHz
     - extracted core, schematic buffer and prescaler
   * - As function_typ, in each of 8 fixed-seed mismatch samples: the buffer and prescaler still divide by 16
     - at least 2.33, at most 2.53
     - 2.502
     - 
     - 2.503
     - GHz
     - extracted core, schematic buffer and prescaler
   * - The counter, co-simulated with the transistor circuit, against the divided edges of the same run
     - at most 1
     - 0
     - 0
     - 0
     - counts
     - transistors with RTL
   * - Core enable to 90% of final tank amplitude, tail bias settled, sensor 1.2 pF, full offset code
     - at most 150
     - 22.41
     - 23.28
     - 23.28
     - ns
     - extracted core, schematic buffer and prescaler
   * - Differential tank amplitude, peak, sensor 1.2 pF, full offset code (the lowest-Q setting)
     - at least 300
     - 597.7
     - 738.7
     - 883.9
     - mV
     - extracted core, schematic buffer and prescaler
   * - Frequency span over 0.8 to 1.2 pF at offset code 0, as (f(0.8p) - f(1.2p)) / mean of the two
     - at least 8
     - 8.661
     - 8.798
     - 8.991
     - %
     - extracted core, schematic buffer and prescaler
   * - Least fall of frequency per 0.1 pF sensor step over 0.8 to 1.2 pF at code 0 (above 0: monotonic)
     - at least 0
     - 48.82
     - 49.95
     - 51.17
     - MHz
     - extracted core, schematic buffer and prescaler
   * - Fixed differential tank capacitance at code 0, devices and wiring: the largest of 1/(L(w^2 + (R/L)^2)) - C_sensor over the sensor points, with the coil's L and R at the corner's temperature
     - at most 1.4
     - 1.203
     - 1.233
     - 1.274
     - pF
     - extracted core, schematic buffer and prescaler
   * - Supply pushing, \|f(1.26 V) - f(1.14 V)\| / 0.12 V, sensor 0.8 pF, code 0
     - at most 80
     - 16.92
     - 25.33
     - 44.02
     - MHz/V
     - extracted core, schematic buffer and prescaler
   * - Mean supply current of the whole circuit while oscillating
     - at most 7
     - 6
     - 6
     - 6
     - mA
     - extracted core, schematic buffer and prescaler
   * - Worst \|f(model) - f(transistors)\| / f(transistors) over the sensor range at code 0
     - at most 1.5
     - 0.3071
     - 0.5337
     - 0.7458
     - %
     - model against transistors
   * - Phase margin of the self-biased buffer's resistive feedback loop
     - at least 45
     - 64.24
     - 64.24
     - 69.62
     - deg
     - schematic block
   * - Core enable to a steady divided clock: every later period within 1% of 16 tank periods
     - at most 150
     - 12.38
     - 14.89
     - 21.39
     - ns
     - extracted core, schematic buffer and prescaler
   * - Phase noise at 1 MHz offset: a Leeson estimate from .noise and the coil's Q, not a periodic noise analysis
     - at most -110 (stretch)
     - -123.4
     - -120.8
     - -118.1
     - dBc/Hz
     - extracted core, schematic buffer and prescaler
   * - Frequency drift over -40 to 85 C with the offset bits fixed, sensor 1.0 pF
     - at most 100 (stretch)
     - 39.37
     - 52.93
     - 64.02
     - ppm/C
     - extracted core, schematic buffer and prescaler
   * - Self-checking bench of the counter around the model of the divided clock (Icarus)
     - at most 0
     - 0
     - 0
     - 0
     - failures
     - RTL in Icarus
   * - Outputs still unknown after reset, in the reset test (Icarus)
     - at most 0
     - 0
     - 0
     - 0
     - outputs
     - RTL in Icarus
   * - Worst setup slack of the routed counter, slow and fast corners, 5% derate
     - at least 0
     - 1.487
     - 1.487
     - 1.487
     - ns
     - routed counter
   * - Worst hold slack of the routed counter, slow and fast corners, 5% derate
     - at least 0
     - 0.1036
     - 0.1036
     - 0.1036
     - ns
     - routed counter
   * - Routing violations left in the routed counter
     - at most 0
     - 0
     - 0
     - 0
     - violations
     - routed counter
   * - Largest gate-to-channel voltage on any core, tail or array device while oscillating (the kit's gate-voltage limit)
     - at most 1.65
     - 1.149
     - 1.149
     - 1.321
     - V
     - extracted core, schematic buffer and prescaler
   * - Mean source-drain voltage across the tail while oscillating, so the tail stays out of triode
     - at least 100
     - 176.3
     - 379.3
     - 592.2
     - mV
     - extracted core, schematic buffer and prescaler
   * - Current that reaches the core over 30.25 times IBIAS while oscillating (the tail and VB mirror ratios), so the tail delivers what it is programmed to
     - at least 0.9
     - 0.9316
     - 1.03
     - 1.1
     - 
     - extracted core, schematic buffer and prescaler
   * - Worst settled divided period against 16 tank periods, at each sensor value from 0.8 to 1.2 pF
     - at most 1
     - 0.001992
     - 0.01095
     - 0.02507
     - %
     - extracted core, schematic buffer and prescaler
   * - Worst settled divided period against 16 tank periods, at the corner's, the low and the high supply
     - at most 1
     - 0.0003954
     - 0.0003954
     - 0.001123
     - %
     - extracted core, schematic buffer and prescaler
   * - The model's small-signal G_neg times the tank's parallel resistance at 1.2 pF and full code (coil and array loss): the loop gain at start-up
     - at least 2
     - 2.482
     - 3.256
     - 4.616
     - 
     - model parameters
   * - As tail_headroom, in each of 8 fixed-seed mismatch samples at the slow corner
     - at least 100
     - 174.1
     - 
     - 177.9
     - mV
     - extracted core, schematic buffer and prescaler
   * - As tail_ratio, in each of 8 fixed-seed mismatch samples at the slow corner
     - at least 0.9
     - 0.9285
     - 
     - 0.9358
     - 
     - extracted core, schematic buffer and prescaler
   * - Least differential tank amplitude, peak, from which the buffer and prescaler divide a 2.7 GHz tank by 16 (bisection)
     - at most 300
     - 40
     - 40
     - 180
     - mV
     - schematic block
   * - As buffer_sensitivity, in each of 8 fixed-seed mismatch samples at the slow corner
     - at most 300
     - 145
     - 
     - 215
     - mV
     - schematic block
   * - Worst settled divided period against 16 tank periods at 1.2 pF and full code (the least amplitude), in each of 8 fixed-seed mismatch samples
     - at most 1
     - 0.00263
     - 
     - 0.03242
     - %
     - extracted core, schematic buffer and prescaler

The drawn cells have rows of their own, each judged on the cell alone in its own configuration
(``signoff/ilona_gm.toml``, ``ilona_tail.toml`` and ``ilona_array.toml``) in the same run.

**Gm cell**

.. list-table::
   :header-rows: 1
   :widths: 34 14 9 9 9 8 17

   * - Row
     - Limit
     - Least
     - Typical
     - Greatest
     - Unit
     - From
   * - Small-signal differential conductance between OUTP and OUTN at 2.4 GHz with 3.6 mA into TAIL and VB at 96 mV, held to twice the tank's parallel loss at 1.2 pF and full code at the fast corner (4.91 mS)
     - at most -9.82
     - -16.08
     - -13.98
     - -12.37
     - mS
     - extracted cell
   * - Largest distance from any part of an N+ Activ area outside a well to a substrate tie (LU.b), measured by the project's own script
     - at most 20
     - 6.25
     - 6.25
     - 6.25
     - um
     - drawn GDS
   * - Spaces beside wide Metal1 to Metal5 and TopMetal2 lines below M1.e, M1.f, Mn.e, Mn.f and TM2.bR, measured by the project's own script
     - at most 0
     - 0
     - 0
     - 0
     - violations
     - drawn GDS

**Tail**

.. list-table::
   :header-rows: 1
   :widths: 34 14 9 9 9 8 17

   * - Row
     - Limit
     - Least
     - Typical
     - Greatest
     - Unit
     - From
   * - Current into TAIL from the cell, 120 uA into IBIAS, EN high, TAIL held 200 mV below the supply
     - at least 2.5
     - 3.503
     - 3.553
     - 3.664
     - mA
     - extracted cell
   * - Largest distance from any part of an N+ Activ area outside a well to a substrate tie (LU.b), measured by the project's own script
     - at most 20
     - 12.39
     - 12.39
     - 12.39
     - um
     - drawn GDS
   * - Spaces beside wide Metal1 to Metal5 and TopMetal2 lines below M1.e, M1.f, Mn.e, Mn.f and TM2.bR, measured by the project's own script
     - at most 0
     - 0
     - 0
     - 0
     - violations
     - drawn GDS

**Offset array**

.. list-table::
   :header-rows: 1
   :widths: 34 14 9 9 9 8 17

   * - Row
     - Limit
     - Least
     - Typical
     - Greatest
     - Unit
     - From
   * - Differential capacitance step of bit 0 at 2.4 GHz, code 1 against code 0
     - at least 18, at most 27
     - 18.39
     - 20.7
     - 23.01
     - fF
     - extracted cell
   * - Quality factor of the array at 2.4 GHz with every bit on (code 15), the lowest-Q setting
     - at least 30
     - 84.05
     - 102.7
     - 109.9
     - 
     - extracted cell
   * - Largest distance from any part of an N+ Activ area outside a well to a substrate tie (LU.b), measured by the project's own script
     - at most 20
     - 7.652
     - 7.652
     - 7.652
     - um
     - drawn GDS
   * - Spaces beside wide Metal1 to Metal5 and TopMetal2 lines below M1.e, M1.f, Mn.e, Mn.f and TM2.bR, measured by the project's own script
     - at most 0
     - 0
     - 0
     - 0
     - violations
     - drawn GDS

Curves
------

The curves were drawn by ``doc/plots/plot_datasheet.py`` (``make datasheet-plots``) from the
same run's bench records.

.. figure:: plots/frequency.png

   Tank frequency against sensor capacitance at offset code 0, from the ``model`` bench: the
   transistor circuit (extracted core) and the tank model at each corner. The shaded band is
   2.33 to 2.53 GHz.

.. figure:: plots/startup.png

   Differential tank amplitude at 1.2 pF and full code after EN rises at 5 ns, from the
   ``startup`` bench, the tank growing from its seeded noise alone.

.. figure:: plots/trim.png

   The trim search at 1.0 pF: the codes that the search measured at each corner (tank
   frequency) and the code it chose (divided output times 16). The line is the search's target of
   2.43 GHz.

.. figure:: plots/resolution.png

   Capacitance resolution at 1.0 pF against the counter's gate time: one count of the divided
   clock, and the frequency noise estimated from the Leeson phase-noise estimate (an estimate,
   see "Long records").

.. figure:: plots/ilona_gm.png

   The gm cell as drawn: the coupling capacitors on the left, the gate resistors, the PMOS pair
   in its n-well and the NMOS pair, each pair common-centroid in two rows.

.. figure:: plots/ilona_tail.png

   The tail: mirror rows with dummies, foot switches and replica, the filter and TAIL capacitors.

.. figure:: plots/ilona_array.png

   The offset array: the fixed pair and four bits, symmetric about the tank axis.

Tank coil
---------

The coil is an octagonal spiral on TopMetal2 with a TopMetal1 underpass, drawn by
``layout/ilona_coil.py``. Its inductance is the project's own partial-inductance sum over the
drawn GDS, leads and underpass included, with the filament currents solved at 2.4 GHz, and the
coil calculator's expressions are held against the same sum with an even current. The figures
below are the ``coil`` bench's (``signoff/ilona_coil.toml``), which takes them from the drawn GDS,
so they are the same at every corner.

=========================================  ==========================================
Quantity                                   Value
=========================================  ==========================================
Turns, width, spacing                      3, 15 um, 5 um
Outer diameter across flats                222.2 um (282.2 um with the IND marker)
Inductance at 2.4 GHz                      1.801 nH (1.805 at 2.2 GHz, 1.798 at 2.6 GHz)
Inductance with an even current            1.902 nH
Current sheet, modified Wheeler, monomial  1.984, 1.963, 1.976 nH
Resistance of the drawn metal and cuts     1.35 ohm at DC, 2.14 ohm at 2.4 GHz (27 C)
Capacitance to substrate                   194 fF (97 fF toward P, 98 fF toward N)
Between turns, underpass beneath turns     30.1 fF, 10.5 fF
Differential, as the tank sees it          24.4 fF
=========================================  ==========================================

Every simulation takes the specification's 1.8 nH and 2.714 ohm with 3800 ppm/K, split over a
16-section ladder that carries the drawn spiral's capacitance along it, since the voltage falls
from one port to the other along the turns. A lumped pi at the ports would put about twice the
differential capacitance across the tank. The drawn metal's 2.14 ohm at 2.4 GHz leaves out
substrate loss, which the specification's Q of 10 covers with about 0.55 ohm to spare. The
capacitance comes from the kit's extraction coefficients, 11% above Magic's own extraction of the
coil (175 fF to substrate), since we count the full fringe beside every edge. The coil is placed
with nothing but its leads inside the IND marker.

.. figure:: plots/ilona_coil.png

   The tank coil: three turns of TopMetal2 in the IND marker, the TopMetal1 underpass (pale) from
   the inner end to port N's lead, and ports P and N at the bottom edge.

Tank model
----------

The Verilog-A model (``model/ilona_tank.va``, compiled by OpenVAF) is the tank as the core sees
it: i(v) = -I_lim tanh(G_neg v / I_lim) in parallel with C_fixed, with the coil and the sensor
outside. The ``model`` bench takes its parameters at each corner from the gm cell and tail, and
from the array at code 0, the buffers, the prescaler and the top level's wiring, each driven by a
floating differential sine (design notes, tank model). G_neg is the core's small-signal
conductance, and I_lim and C_fixed are taken at the amplitude that the transistors reach at
1.0 pF. The same bench then runs the model and the transistor circuit at five sensor values.

====================  =========  =========  =========
Parameter             typical    slow       fast
====================  =========  =========  =========
G_neg (mS)            14.26      15.99      12.73
I_lim (mA)            2.146      1.892      2.180
C_fixed (pF)          1.200      1.233      1.179
settled amplitude     790 mV     923 mV     656 mV
worst error           0.53%      0.75%      0.31%
start-up margin       3.26       4.62       2.48
====================  =========  =========  =========

The parameters and errors are from the run named above (``model`` and ``margin`` bench logs).
The model's C_fixed is the capacitance at the settled amplitude, so it lies below the locked row's
fixed capacitance, which takes the coil's series R into the tank and holds at every sensor value.
The start-up margin is G_neg times the tank's parallel resistance at 1.2 pF and full code (228,
289 and 195 ohm), the coil's and the array's loss together.

Using the counter
-----------------

After reset, the Gray counter runs on CLKDIV and its value crosses into clk_ref through two
flops on each bit. A rising edge of START at reference edge E0 opens a gate of n_cycles reference
periods. At edge E0 + n_cycles COUNT takes the number of CLKDIV rising edges that fell between
reference edges E0 - 2 and E0 + n_cycles - 2, within one count, and DONE rises. The tank frequency
is then

    f_tank = 16 x COUNT / (n_cycles x T_ref)

with one count worth 16 / (n_cycles x T_ref), 800 kHz at n_cycles = 1000. COUNT holds until the
next gate ends. A stopped oscillator reads 0, and n_cycles = 0 gives DONE at E0 with COUNT = 0.
Reset clears COUNT and DONE at once, even with CLKDIV stopped.

The counter synthesises to 792 cells, 166 of them flops. In the run named above the stock OpenROAD
flow (``flow/ilona_counter``, run by the ``counter_flow`` bench) placed and routed it with the kit's
slow and fast Liberty corners and a 5% derate, clk_div at 5.0 ns and clk_ref at 20 ns:

========================  =========================================
Figure                    Value
========================  =========================================
Worst setup slack         1.487 ns (slow corner)
Worst hold slack          0.104 ns (fast corner)
Routing violations        0
Synthesised cell area     14 589 um2
========================  =========================================

The Gray bus into clk_ref is held to one clk_div period by a maximum delay, so a sample sees at
most two adjacent codes. The ``counter_tb`` testbench (Icarus) passed every case with 0 failures
and no unknown output after reset. The ``count`` bench co-simulated the counter with the whole
transistor circuit through ngspice's d_cosim, with a gate of one reference period, and COUNT
equalled the CLKDIV edges of the same run at every corner (error 0 counts, 3 counts each).

Long records
------------

The tank model runs the records that are too long for CI. Its parameters come from the same
sine-driven block runs as in the ``model`` bench, at each corner.

**Every offset code over the sensor range.** ``make codes JOBS=3`` runs ``signoff sim
signoff/records/ilona_records.toml codes --corner CORNER`` at the three corners. For each code the
array's added capacitance comes from its own sine drive at the settled amplitude, and the model
then runs at five sensor values. The tables below were typed out by ``benches/codes_table.py`` from
that run in the clone of commit 8473655 that CI ran (the model's parameters are those of the
tank model section).

=================  =====================  ==========================
Corner             Frequency range (GHz)  LSB step at 1.0 pF (MHz)
=================  =====================  ==========================
typical            2.2590 to 2.6340       9.74 to 11.90
slow               2.2363 to 2.6181       10.43 to 12.98
fast               2.2775 to 2.6427       8.99 to 10.62
=================  =====================  ==========================

Every code lowers the frequency at every sensor value, so the trim is monotonic at each corner.

``typ_1p20V_27C``, model frequency (GHz):

======  ==========  ==========  ==========  ==========  ==========
code    0.8 pF      0.9 pF      1 pF        1.1 pF      1.2 pF    
======  ==========  ==========  ==========  ==========  ==========
0       2.6340      2.5703      2.5109      2.4554      2.4034    
1       2.6205      2.5577      2.4991      2.4444      2.3931    
2       2.6069      2.5450      2.4873      2.4333      2.3827    
3       2.5938      2.5328      2.4759      2.4226      2.3726    
4       2.5801      2.5201      2.4640      2.4115      2.3621    
5       2.5674      2.5082      2.4529      2.4010      2.3523    
6       2.5547      2.4963      2.4418      2.3906      2.3425    
7       2.5423      2.4848      2.4310      2.3804      2.3329    
8       2.5292      2.4726      2.4195      2.3697      2.3228    
9       2.5172      2.4613      2.4090      2.3598      2.3134    
10      2.5052      2.4500      2.3984      2.3498      2.3040    
11      2.4935      2.4391      2.3881      2.3401      2.2949    
12      2.4815      2.4278      2.3775      2.3302      2.2855    
13      2.4701      2.4172      2.3675      2.3207      2.2766    
14      2.4588      2.4065      2.3575      2.3113      2.2677    
15      2.4477      2.3962      2.3478      2.3021      2.2590    
======  ==========  ==========  ==========  ==========  ==========

``slow_1p08V_m40C``, model frequency (GHz):

======  ==========  ==========  ==========  ==========  ==========
code    0.8 pF      0.9 pF      1 pF        1.1 pF      1.2 pF    
======  ==========  ==========  ==========  ==========  ==========
0       2.6181      2.5559      2.4979      2.4437      2.3929    
1       2.6034      2.5422      2.4851      2.4317      2.3816    
2       2.5886      2.5284      2.4723      2.4196      2.3702    
3       2.5743      2.5152      2.4598      2.4080      2.3593    
4       2.5595      2.5013      2.4469      2.3958      2.3478    
5       2.5457      2.4885      2.4348      2.3845      2.3372    
6       2.5320      2.4756      2.4227      2.3732      2.3265    
7       2.5186      2.4631      2.4111      2.3622      2.3161    
8       2.5045      2.4499      2.3986      2.3505      2.3051    
9       2.4916      2.4378      2.3873      2.3398      2.2950    
10      2.4786      2.4256      2.3758      2.3290      2.2848    
11      2.4661      2.4139      2.3648      2.3186      2.2750    
12      2.4531      2.4017      2.3534      2.3078      2.2648    
13      2.4410      2.3903      2.3427      2.2977      2.2552    
14      2.4288      2.3789      2.3319      2.2875      2.2456    
15      2.4171      2.3678      2.3214      2.2777      2.2363    
======  ==========  ==========  ==========  ==========  ==========

``fast_1p32V_85C``, model frequency (GHz):

======  ==========  ==========  ==========  ==========  ==========
code    0.8 pF      0.9 pF      1 pF        1.1 pF      1.2 pF    
======  ==========  ==========  ==========  ==========  ==========
0       2.6427      2.5778      2.5175      2.4611      2.4083    
1       2.6304      2.5664      2.5068      2.4512      2.3990    
2       2.6182      2.5551      2.4962      2.4412      2.3896    
3       2.6063      2.5440      2.4859      2.4315      2.3805    
4       2.5941      2.5326      2.4753      2.4216      2.3712    
5       2.5825      2.5218      2.4651      2.4121      2.3623    
6       2.5710      2.5111      2.4551      2.4027      2.3534    
7       2.5597      2.5005      2.4452      2.3934      2.3447    
8       2.5480      2.4896      2.4350      2.3838      2.3357    
9       2.5370      2.4793      2.4254      2.3748      2.3271    
10      2.5260      2.4691      2.4158      2.3657      2.3186    
11      2.5153      2.4590      2.4064      2.3569      2.3103    
12      2.5044      2.4489      2.3968      2.3479      2.3018    
13      2.4939      2.4390      2.3876      2.3392      2.2936    
14      2.4835      2.4293      2.3785      2.3306      2.2855    
15      2.4733      2.4198      2.3695      2.3221      2.2775    
======  ==========  ==========  ==========  ==========  ==========

**Capacitance resolution against gate time.** A gate of n_cycles reference periods resolves one
count of the divided clock, 16 / (n_cycles x T_ref) of the tank frequency. The frequency noise over
the same gate is estimated from the phase-noise estimate at 1 MHz (the ``noise`` bench's Leeson
figure) as white frequency noise, whose Allan deviation over a gate tau is
(f_m / f_0) sqrt(L(f_m) / tau). Both are turned into capacitance with the slope of the transistor
circuit's frequency at 1.0 pF from the ``model`` bench. 

The table gives both at 1.0 pF, typed from the plot script's output.

=========  =========  ==================  ==================  ==================
n_cycles   gate       one count, typ      one count, slow     noise, typ
                                                              (estimate)
=========  =========  ==================  ==================  ==================
50         1 us       29.1 fF             29.8 fF             1.7 aF
500        10 us      2.91 fF             2.98 fF             0.53 aF
5000       100 us     291 aF              298 aF              0.17 aF
50000      1 ms       29.1 aF             29.8 aF             0.05 aF
=========  =========  ==================  ==================  ==================

With this counter the count's quantisation sets the resolution at every practical gate time. The
two would meet only at gates of several minutes. A finer reading needs a longer gate or a counter that also
measures the fraction of a period (not built).


Limitations
-----------

- The buffers and the prescaler are not drawn yet. Their wiring is the kit's estimate, and the
  routes between cells are planned, not drawn.
- The array's buses, straps and bit feeds are simulated as one current-weighted resistor a side
  in the top level, because signoff can't simulate a cell netlist that carries them in segments.
- The tail delivers more than its programmed current where it has room: up to 1.21 times at ff
  devices, wcs passives, 1.32 V and 85 C, where the circuit draws 6.9 mA (crossings record).
- The tank coil's inductance is the project's own partial-inductance sum over the drawn spiral,
  and its series resistance is the specification's design value for a Q of 10. No field solver
  is available here, so neither is an electromagnetic extraction, and the drawn coil's loss is
  an estimate from its metal and the skin effect.
- ngspice has no periodic noise analysis. The phase noise and every resolution figure derived
  from it are estimates from ``.noise`` and the coil's Q (Leeson).
- The count bench runs one gate of one reference period at each corner. Longer gates are
  covered by the counter's own testbench around a model of the divided clock.
