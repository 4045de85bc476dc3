ILONA-Tank datasheet
====================

ILONA-Tank is a hard-macro LC oscillator for IHP SG13G2 that turns a capacitive pressure or
humidity sensor of 0.8 to 1.2 pF into a frequency that, once trimmed, lies between 2.33 and 2.53
GHz at the sensor's middle value of 1.0 pF; over the whole sensor range it spans more than that
band. The sensor sits across the differential tank of a complementary cross-coupled core with a
filtered PMOS tail, built on 1.2 V ``sg13_lv`` devices. A four-bit capacitor array trims the
frequency at the sensor's middle value, a TSPC prescaler divides the tank by 16, and a
SystemVerilog counter counts the divided clock over a number of reference periods set at its pins.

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
B0 to B3       input      binary offset code, B3 the MSB, 9.0 to 13.1 MHz per LSB at 1.0 pF (code sweep)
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

The start-up time holds from EN with the tail's bias settled. After VDD and IBIAS are applied,
the tail's gate filter (50 kohm, 20 pF) keeps the tail off for several microseconds, and the
oscillator does not start within 150 ns of power-up. Apply VDD and IBIAS with EN low, and raise
EN once the filter has settled.

The three corners of sign-off are typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V, -40 C, resistors
and capacitors at their worst case) and fast (ff, 1.32 V, 85 C, at their best case). Every bench
that carries a whole-circuit row, and each drawn block's own bench, also ran at fifteen crossings
of these ranges, skewed devices among them (crossings record).

Performance
-----------

Every figure below but those of the tank model's two rows comes from one run, ``.ci/run`` in a
fresh clone of commit 103b0fc with an empty HOME, which ran ``signoff run`` on each configuration
in ``signoff/`` and took 16.7 minutes on 8 cores. The model's rows, against the transistors and
against a fifth of its time step, come from ``signoff sim signoff/ilona.toml model`` at the three
corners in a fresh clone of commit 469ea40, which took 6.4 minutes on 3 cores. The tables were
typed out by ``doc/datasheet_table.py`` from each run's ``spec/values.csv``. Least and greatest
span the three corners and, for the mismatch rows, the eight fixed-seed samples. The column "From"
says what was simulated: the extracted gm cell, tail and array and the drawn coil's ladder with
the buffer and prescaler as schematics, a schematic block alone, the tank model, the counter's RTL
or its routed netlist, or the drawn GDS. Every row of the specification is met at the three
corners. The CI run signed off every configuration (SIGNOFF PASS) but the array's, whose planted
fault's patch no longer applied after the fixed pair's cut; with the patch brought up to date the
array's configuration signed off on its own.

Pushing is judged from 45 to 70 ns after the supply is set. With the tail out of triode the
window reads within 0.4% of the settled figure (design notes, tail and core at the crossings).
Every crossing of the record meets every row that its benches carry, but for function_typ, which
the specification holds at the typical corner alone. Code 0 at 1.0 pF lies above 2.53 GHz at
the crossings with bcs capacitors (2.556 GHz at most, at sf devices, bcs passives, 1.08 V and
85 C), where trim brings it back into the band at code 13 of 15 (crossings record, commit
469ea40).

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
     - 2.503
     - 2.503
     - 2.503
     - GHz
     - extracted core, schematic buffer and prescaler
   * - Frequency at the divided output times 16, sensor 1.0 pF, at the offset code that the trim search picks
     - at least 2.33, at most 2.53
     - 2.425
     - 2.428
     - 2.428
     - GHz
     - extracted core, schematic buffer and prescaler
   * - As function_typ, in each of 8 fixed-seed mismatch samples: the buffer and prescaler still divide by 16
     - at least 2.33, at most 2.53
     - 2.503
     - 
     - 2.504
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
     - 22.14
     - 23
     - 23
     - ns
     - extracted core, schematic buffer and prescaler
   * - Differential tank amplitude, peak, sensor 1.2 pF, full offset code (the lowest-Q setting)
     - at least 300
     - 596.8
     - 738
     - 883.4
     - mV
     - extracted core, schematic buffer and prescaler
   * - Frequency span over 0.8 to 1.2 pF at offset code 0, as (f(0.8p) - f(1.2p)) / mean of the two
     - at least 8
     - 8.661
     - 8.803
     - 8.994
     - %
     - extracted core, schematic buffer and prescaler
   * - Least fall of frequency per 0.1 pF sensor step over 0.8 to 1.2 pF at code 0 (above 0: monotonic)
     - at least 0
     - 48.86
     - 49.99
     - 51.25
     - MHz
     - extracted core, schematic buffer and prescaler
   * - Fixed differential tank capacitance at code 0, devices and wiring: the largest of 1/(L(w^2 + (R/L)^2)) - C_sensor over the sensor points, with the coil's L and R at the corner's temperature
     - at most 1.4
     - 1.201
     - 1.231
     - 1.273
     - pF
     - extracted core, schematic buffer and prescaler
   * - Supply pushing, \|f(1.26 V) - f(1.14 V)\| / 0.12 V, sensor 0.8 pF, code 0
     - at most 80
     - 16.66
     - 25.14
     - 44.09
     - MHz/V
     - extracted core, schematic buffer and prescaler
   * - Mean supply current of the whole circuit while oscillating
     - at most 7
     - 6.001
     - 6.001
     - 6.001
     - mA
     - extracted core, schematic buffer and prescaler
   * - Worst \|f(model) - f(transistors)\| / f(transistors) over the sensor range at code 0
     - at most 1.5
     - 0.4976
     - 0.7192
     - 0.9369
     - %
     - model against transistors
   * - Phase margin of the self-biased buffer's resistive feedback loop
     - at least 45
     - 64.24
     - 64.24
     - 69.42
     - deg
     - schematic block
   * - Core enable to a steady divided clock: every later period within 1% of 16 tank periods
     - at most 150
     - 11.91
     - 14.45
     - 19.66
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
     - 39.38
     - 53.1
     - 64.12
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
     - 1.148
     - 1.148
     - 1.321
     - V
     - extracted core, schematic buffer and prescaler
   * - Mean source-drain voltage across the tail while oscillating, so the tail stays out of triode
     - at least 100
     - 176.6
     - 379.6
     - 592.6
     - mV
     - extracted core, schematic buffer and prescaler
   * - Current that reaches the core over 30.25 times IBIAS while oscillating (the tail and VB mirror ratios), so the tail delivers what it is programmed to
     - at least 0.9
     - 0.932
     - 1.03
     - 1.1
     - 
     - extracted core, schematic buffer and prescaler
   * - Worst settled divided period against 16 tank periods, at each sensor value from 0.8 to 1.2 pF
     - at most 1
     - 0.002517
     - 0.01084
     - 0.02262
     - %
     - extracted core, schematic buffer and prescaler
   * - Worst settled divided period against 16 tank periods, at the corner's, the low and the high supply
     - at most 1
     - 0.0003209
     - 0.0004564
     - 0.0004564
     - %
     - extracted core, schematic buffer and prescaler
   * - The model's small-signal G_neg times the tank's parallel resistance at 1.2 pF and full code (coil and array loss): the loop gain at start-up
     - at least 2
     - 2.483
     - 3.256
     - 4.618
     - 
     - model parameters
   * - The model's frequency at 1.0 pF and code 0 at the model deck's largest time step against a fifth of that step, so the model row judges a converged frequency
     - at most 0.02
     - 0.007851
     - 0.007936
     - 0.007988
     - %
     - tank model
   * - As tail_headroom, in each of 8 fixed-seed mismatch samples at the slow corner
     - at least 100
     - 174.5
     - 
     - 178.3
     - mV
     - extracted core, schematic buffer and prescaler
   * - As tail_ratio, in each of 8 fixed-seed mismatch samples at the slow corner
     - at least 0.9
     - 0.9289
     - 
     - 0.9362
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
     - 0.002866
     - 
     - 0.03245
     - %
     - extracted core, schematic buffer and prescaler

The drawn cells have rows of their own, each judged on the cell alone in its own configuration
(``signoff/ilona_gm.toml``, ``ilona_tail.toml``, ``ilona_array.toml`` and ``ilona_coil.toml``) in
the same run.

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
     - 81.88
     - 100.1
     - 107.1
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

**Tank coil**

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
   * - Inductance of the drawn coil at 2.4 GHz from the partial-inductance matrix over its GDS (leads and underpass included) with the filament currents solved, against the specification's 1.8 nH within 1%
     - at least 1.782, at most 1.818
     - 1.801
     - 1.801
     - 1.801
     - nH
     - drawn GDS
   * - The calculator's current-sheet inductance of the drawn octagon against the partial-inductance sum with an even current, held to the calculator's 8% on the measured spirals
     - at least -8, at most 8
     - 4.318
     - 4.318
     - 4.318
     - %
     - drawn GDS
   * - The ladder's capacitance to substrate, from the kit's coefficients with the full fringe on every edge, over Magic's own extraction of the whole coil: at least Magic's, so the frequency plan errs low, and within 20% of it
     - at least 1, at most 1.2
     - 1.111
     - 1.111
     - 1.111
     - 
     - drawn GDS
   * - Largest distance from any part of an N+ Activ area outside a well to a substrate tie (LU.b), measured by the project's own script
     - at most 20
     - 0
     - 0
     - 0
     - um
     - drawn GDS
   * - Spaces beside wide Metal1 to Metal5 and TopMetal2 lines below M1.e, M1.f, Mn.e, Mn.f and TM2.bR, measured by the project's own script, which waives none of them inside the coil's IND marker
     - at most 0
     - 0
     - 0
     - 0
     - violations
     - drawn GDS

Curves
------

The curves were drawn by ``doc/plots/plot_datasheet.py`` (``make datasheet-plots``) from the
bench records of the CI run named above, but for the first, which it drew from the ``model``
bench's run of commit 469ea40.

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
below are the ``coil`` bench's (``signoff/ilona_coil.toml``) in the run named above, which takes
them from the drawn GDS, so they are the same at every corner.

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
Differential, as the tank sees it          24.4 fF (ladder's energy), 25.3 fF (sine drive)
=========================================  ==========================================

The sine drive is the ``margin`` bench's drive of the coil alone at 2.45 GHz at the typical corner
in the run named above; it reads 27.8 fF with wcs and 22.9 fF with bcs capacitors. Every
simulation takes the specification's 1.8 nH and 2.714 ohm with 3800 ppm/K, split over a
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
C_fixed (pF)          1.175      1.206      1.157
coil's own C (fF)     25.3       27.8       22.9
settled amplitude     790 mV     923 mV     656 mV
worst error           0.72%      0.94%      0.50%
start-up margin       3.26       4.62       2.48
====================  =========  =========  =========

The parameters, errors and margins are from the ``model`` bench's run of commit 469ea40 named
above, whose parameters and margins equal those of the CI run.
The model's C_fixed is the capacitance at the settled amplitude, so it lies below the locked row's
fixed capacitance, which takes the coil's series R into the tank and holds at every sensor value.
C_fixed leaves out the coil's own capacitance, which the model's run carries in the coil's
ladder; the bench measures it by a sine drive of the coil alone and adds it to the start-up
frequency. The start-up margin is G_neg times the tank's parallel resistance at 1.2 pF and full
code (228, 289 and 195 ohm), the coil's and the array's loss together.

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
that run in a fresh clone of commit 469ea40 (the model's parameters are those of the tank model
section).

=================  =====================  ==========================
Corner             Frequency range (GHz)  LSB step at 1.0 pF (MHz)
=================  =====================  ==========================
typical            2.2628 to 2.6400       9.80 to 11.98
slow               2.2399 to 2.6240       10.49 to 13.05
fast               2.2814 to 2.6488       9.04 to 10.69
=================  =====================  ==========================

Every code lowers the frequency at every sensor value, so the trim is monotonic at each corner.

``typ_1p20V_27C``, model frequency (GHz):

======  ==========  ==========  ==========  ==========  ==========
code    0.8 pF      0.9 pF      1 pF        1.1 pF      1.2 pF    
======  ==========  ==========  ==========  ==========  ==========
0       2.6400      2.5759      2.5161      2.4603      2.4080    
1       2.6264      2.5632      2.5043      2.4492      2.3976    
2       2.6127      2.5505      2.4924      2.4381      2.3871    
3       2.5995      2.5382      2.4809      2.4273      2.3770    
4       2.5858      2.5254      2.4689      2.4161      2.3665    
5       2.5730      2.5134      2.4578      2.4056      2.3566    
6       2.5602      2.5015      2.4466      2.3951      2.3467    
7       2.5477      2.4899      2.4357      2.3849      2.3371    
8       2.5346      2.4775      2.4242      2.3741      2.3269    
9       2.5225      2.4663      2.4136      2.3641      2.3175    
10      2.5103      2.4549      2.4029      2.3541      2.3081    
11      2.4986      2.4439      2.3926      2.3444      2.2989    
12      2.4865      2.4326      2.3820      2.3343      2.2894    
13      2.4751      2.4219      2.3719      2.3249      2.2805    
14      2.4637      2.4112      2.3618      2.3154      2.2715    
15      2.4526      2.4007      2.3520      2.3061      2.2628    
======  ==========  ==========  ==========  ==========  ==========

``slow_1p08V_m40C``, model frequency (GHz):

======  ==========  ==========  ==========  ==========  ==========
code    0.8 pF      0.9 pF      1 pF        1.1 pF      1.2 pF    
======  ==========  ==========  ==========  ==========  ==========
0       2.6240      2.5614      2.5031      2.4485      2.3974    
1       2.6092      2.5476      2.4902      2.4365      2.3861    
2       2.5943      2.5337      2.4772      2.4243      2.3746    
3       2.5800      2.5204      2.4647      2.4126      2.3636    
4       2.5650      2.5065      2.4517      2.4004      2.3521    
5       2.5512      2.4935      2.4396      2.3890      2.3414    
6       2.5373      2.4806      2.4274      2.3776      2.3306    
7       2.5239      2.4680      2.4157      2.3665      2.3202    
8       2.5097      2.4547      2.4032      2.3548      2.3091    
9       2.4967      2.4426      2.3918      2.3440      2.2990    
10      2.4836      2.4303      2.3803      2.3332      2.2887    
11      2.4710      2.4185      2.3692      2.3227      2.2789    
12      2.4580      2.4063      2.3577      2.3119      2.2686    
13      2.4458      2.3948      2.3469      2.3017      2.2590    
14      2.4336      2.3833      2.3361      2.2915      2.2493    
15      2.4217      2.3722      2.3256      2.2816      2.2399    
======  ==========  ==========  ==========  ==========  ==========

``fast_1p32V_85C``, model frequency (GHz):

======  ==========  ==========  ==========  ==========  ==========
code    0.8 pF      0.9 pF      1 pF        1.1 pF      1.2 pF    
======  ==========  ==========  ==========  ==========  ==========
0       2.6488      2.5835      2.5228      2.4660      2.4129    
1       2.6365      2.5720      2.5121      2.4560      2.4035    
2       2.6242      2.5606      2.5014      2.4460      2.3942    
3       2.6122      2.5494      2.4910      2.4363      2.3850    
4       2.5999      2.5380      2.4803      2.4263      2.3756    
5       2.5882      2.5271      2.4701      2.4167      2.3666    
6       2.5766      2.5163      2.4600      2.4073      2.3577    
7       2.5652      2.5057      2.4501      2.3980      2.3490    
8       2.5535      2.4947      2.4398      2.3883      2.3399    
9       2.5424      2.4844      2.4301      2.3792      2.3313    
10      2.5313      2.4741      2.4204      2.3701      2.3227    
11      2.5205      2.4640      2.4110      2.3612      2.3144    
12      2.5096      2.4537      2.4014      2.3522      2.3058    
13      2.4991      2.4439      2.3921      2.3435      2.2976    
14      2.4886      2.4341      2.3829      2.3348      2.2895    
15      2.4784      2.4245      2.3739      2.3263      2.2814    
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
