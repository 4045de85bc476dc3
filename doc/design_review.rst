Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and saw only the
requirements and the plan. They worked concrete cases through it and reported faults that they
could show. A second review of the plan added three cases. The change of core topology and
enable scheme (see the design notes) was then given to one more reviewer, with the requirements,
the plan and the change. Later reviews of the drawn core, the model and the margins follow below.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - At ss, 1.08 V and -40 C the DC stack V_GS,n + V_SG,p of a DC cross-coupled
       complementary core is above the supply, so the tail sits in triode and the core does
       not start.
     - high
     - Confirmed by the ``headroom`` bench (1218 mV at 1 mA). The PMOS pair is cross-coupled
       through cap_cmim with its gates biased to VSS, the NMOS pair is 0.3 um long, and the
       NMOS pair alone sets the common mode.
     - ``headroom`` bench, recorded in the design notes. ``main`` prints ``tail_vsd_mv`` and
       ``tail_ratio`` at every corner, and the project's row tail_headroom holds the tail's
       voltage to 100 mV. Rows startup and amplitude at the slow corner.
   * - R2
     - The EN step on the tail's drain couples through C_gd into the filtered gate and cuts the
       tail current for about 1 us, while a bench that takes the final amplitude at the end of
       a short record reads a fast start-up.
     - high
     - The tail's drain never moves between EN states: EN switches the core's foot and a
       replica's foot, and the replica holds TAIL at the core's voltage. The filter capacitor
       is 10 pF.
     - ``startup`` takes its final amplitude from a reference run with EN high from the
       operating point, and prints ``tail_step_mv``.
   * - R3
     - The 1.4 pF row had 16 to 20 fF of margin at the slow corner, and a two-point fit reads
       C_fixed 13 to 29 fF low because the coil's series R gives 1/w^2 = LC + R^2 C^2.
     - medium
     - ``tuning`` fits each point exactly with the coil's L and R at the corner's temperature,
       and takes the largest.
     - ``tuning`` bench (``c_fixed_pf``), row fixed_capacitance. The fit is tested in
       ``tests/test_waves.py``.
   * - R4
     - At ss and -40 C a self-biased inverter at L = 0.13 um sits in weak inversion and the
       buffer loses its gain at 2.4 GHz.
     - medium
     - The buffer's first stage is sized for the slow corner (see the buffer schematic).
     - ``bufloop`` bench at every corner (``pm_deg``, row buffer_stability, and
       ``min_amp_mv``). Row function_typ and the division rows.
   * - R5
     - DONE of the planned counter depended on clk_div, so a stopped oscillator or
       n_cycles = 0 left it low, and a reset with clk_div stopped left flops unknown.
     - medium
     - The counter's plan was changed to a free-running Gray counter in clk_div, synchronised
       into clk_ref.
     - Not built yet. Listed in ``signoff/pending`` (rows counter_bench, counter_reset).
   * - R6
     - Off array switches biased at VDD follow the tank to 1.66 to 1.88 V against a gate at
       0 V, above the kit's 1.65 V gate limit.
     - medium
     - Each off switch node is biased from its own tank node through 5 kohm rppd and a small
       NMOS that conducts only while the bit is off, so it sits near the tank's common mode.
     - ``main`` prints ``vstress_max_v`` over core, tail and array devices, held to 1.65 V by
       the project's row device_stress. ``array_stress`` drives the array alone with 0.9 V.
   * - R7
     - The plan's amplitude figure put the core in the voltage-limited regime.
     - low
     - Core current 2 mA.
     - ``main`` prints ``amp_mv``. Row pushing.
   * - R8
     - function_mismatch's corner was implicit.
     - low
     - The locked row names its corner and reason.
     - ``signoff validate`` of the limits file.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - S1
     - No row showed that the prescaler divides by 16 at the top of the sensor range, since
       tuning and pushing could take their frequency from the tank's zero crossings.
     - medium
     - Every whole-circuit bench takes its frequency from CLKDIV and prints ``div_err_pct``,
       the worst settled divided period against 16 tank periods of the same span.
     - The project's rows division_tuning (each sensor value from 0.8 to 1.2 pF) and
       division_pushing, at every corner.
   * - S2
     - The AC-coupled NMOS fallback puts two current sources in series, so nothing sets the
       tank's DC level.
     - medium
     - Not taken. The PMOS pair is the AC-coupled one, and the DC cross-coupled NMOS pair sets
       the common mode, with the tail as the only current source.
     - ``main`` (``tail_vsd_mv``, ``tail_ratio``) at every corner and in the 8 mismatch samples
       of function_mismatch.
   * - S3
     - Rows required on extracted transistors can be judged on schematics without wiring.
     - medium
     - Once a cell has its layout key, signoff simulates its extracted netlist in every bench
       that holds it, and fails when the layout or extraction is missing. Until then the rows
       stand on schematics with the kit's estimated wire loads, and signoff's report says so
       for each row.
     - The gm cell, the tail and the array are drawn and carry their layout keys, so every
       whole-circuit bench simulates their extracted netlists. The buffer and prescaler stay
       schematics, and signoff's report says so.

Review of the changed core and enable
-------------------------------------

The reviewer simulated the changed core with its full enable path, the kit's MOS models, an ideal
coil with R(T) and the array's capacitance as plain cap_cmim.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - C1
     - At ff, 1.32 V and 85 C, with 1.2 pF and full code, the core's differential peak was
       174 mV and the 90% point came 151 ns after EN. With the PMOS gates at 0 V, the PMOS pair
       keeps only V_SG,p - V_GS,n (about 0.15 V) across it and sits at the edge of triode, so
       the core's conductance (-5.1 mS) barely beats the tank's loss (4.7 mS).
     - high
     - Core current raised from 2 to 3 mA (mirror 1:30), NMOS pair widened to 120 um, and the
       PMOS gates biased at VB (about 80 mV from a quarter mirror unit into 3.2 kohm) instead of
       VSS. A sweep of the core alone at 1.2 pF plus full code gave 502 mV at the fast corner
       and kept the tail in saturation at the slow one (2.85 of 3 mA).
     - ``startup`` at every corner (rows startup and amplitude).
   * - C2
     - The tail's C_gd is about 131 fF, so a 10 pF filter is only 76 times it.
     - low
     - The wider tail (480 um) has about 0.2 pF, and the filter is now 50 kohm and 20 pF.
     - ``startup`` prints ``tail_step_mv``.
   * - C3
     - Under kind models a cell's netlist is chosen by its configuration key, so a drawn cell
       is judged extracted only once that key says so.
     - medium
     - Each drawn cell gets its layout key and a configuration of kind analog of its own. Until
       then every row that the specification requires on extracted transistors stands in
       ``signoff/pending``.
     - ``signoff/ilona_gm.toml``, ``ilona_tail.toml`` and ``ilona_array.toml``, and the layout
       keys in ``signoff/ilona.toml``.

The reviewer also found these parts sound: tail headroom at the slow corner, the replica's match
to the core (3 mV), the EN-low state, gate stress, the coupling ratio (0.87), freedom from
latching and squegging, start-up from a symmetric state, pushing of the core alone, the gm cell's
share of the fixed capacitance (0.28 pF) and the separate digital supply.

Review of the first circuit and of the plan for the drawn core
--------------------------------------------------------------

The first circuit was read netlist by netlist and its benches were rerun from a clean clone, the
buffer bench and the whole-circuit benches also at three crossings of the ranges. The revised plan
then went to one fresh reviewer with the specification, who worked by reading and hand arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - D1
     - At the slow corner the buffer chain divides a 2.7 GHz tank only from 600 mV differential
       peak, twice the specification's least tank amplitude. Its first inverter runs at 23 uA in
       weak inversion, and neither a series current source nor wider devices help.
     - high
     - A resistor-loaded NMOS preamplifier of two stages ahead of the inverters, with one V_GS in
       its stack (design notes, buffer preamplifier). It does not take both tank nodes, as the
       plan suggested. Three attempts are recorded in the design notes.
     - ``bufloop`` (bisection): the project's rows buffer_sensitivity at every corner and
       buffer_sensitivity_mismatch in 8 samples at the slow corner. ``make crossings``.
   * - D2
     - A drawn cell loses its estimated wire loads, and the gm cell's loads stood for the tank
       routing between cells, which would then vanish from every simulation.
     - medium
     - The routes between cells are the kit's ``cparasitic`` in ``spice/ilona_tank.spice``, with
       the length that each stands for (tank nodes, TAIL, FOOT and VB).
     - Row fixed_capacitance on the extracted cells at every corner.
   * - D3
     - The model as planned misses about 0.39 pF of core and wiring capacitance.
     - high
     - The ``model`` bench takes the core's capacitance from the quadrature current of a floating
       sine drive at the amplitude where the core's gain meets the tank's loss, and the load's
       (array at code 0, buffers, prescaler, tank wiring) from the same drive (design notes,
       tank model).
     - Row model at every corner: at most 0.41% (slow corner) in CI of commit c171d08.
   * - D4
     - CI time: the planned additions would bring CI near 26 minutes before extraction slows it.
     - high
     - Frequency benches start kicked with EN high and judge short settled windows, start-up
       alone grows from noise, the buffer bench bisects, faults aim at short benches, and the
       whole-circuit benches simulate the drawn cells with each device's fingers merged (design
       notes, drawn cells and their extraction).
     - The wall time of ``.ci/run``, stated in each closing note: 15.3 minutes for commit c171d08
       (100 CPU-minutes), with the model, the start-up margin, the counter's three benches and two
       more faults.
   * - D5
     - Under a layout fault only nets labelled in the top cell can be probed, so a bench that
       probes an unlabelled inner net breaks instead of failing its row.
     - medium
     - Every probed inner net is labelled in the drawn cells (GP1, GP2, TG, swp, swn, bitn, biasp,
       biasn). The layout fault is aimed at the tail's own LU.b row, whose bench reads the GDS.
     - ``main`` and ``startup`` on the extracted cells. The fault tail_ties_half in
       ``signoff/ilona_tail.toml``.
   * - D6
     - The reviewer held that a configuration of kind analog fails the lock check without a
       locked limits file of its own.
     - none
     - Wrong: each drawn cell's configuration of kind analog passes signoff's lock check.
     - ``signoff run`` of ``signoff/ilona_gm.toml``, ``ilona_tail.toml`` and ``ilona_array.toml``.

Review of the drawn core and the raised bias
--------------------------------------------

The drawn cells, their merged extraction, the new buffer and the shortened benches went to one
fresh reviewer with the specification. The reviewer reran the gm and tail cell benches on the
merged extraction at the three corners and worked the rest by reading and hand arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - E1
     - At the fast corner the extracted gm cell gave -9.26 mS at 3 mA (each finger its own
       instance, -8.98 mS with the fingers merged) against twice the tank's
       parallel loss at 1.2 pF and full code (2 x 4.91 mS), so the start-up margin of two was lost
       exactly where the tank is most lossy.
     - high
     - IBIAS raised from 100 to 120 uA, which puts 3.6 mA into the core (-10.03 mS at the fast
       corner). The supply current stays under its limit (design notes, core current).
     - The project's row gm_negative_conductance in ``signoff/ilona_gm.toml`` at every corner,
       and the locked rows startup and supply_current on the whole circuit.
   * - E2
     - Merging each device's fingers into one instance with ``pre_layout=0`` let the kit's model
       replace the extracted junction areas by its own estimate, which dropped about 70 fF from
       the gm cell and 13 fF from the array, so fixed_capacitance read low.
     - high
     - Merged instances carry ``pre_layout=1`` and keep the summed extracted areas. The gm cell's
       differential susceptance then lies 0.10 mS (about 7 fF) from the unmerged extraction,
       against 1.09 mS before (design notes, drawn cells and their extraction).
     - ``tests/test_merge_fingers.py`` and the row fixed_capacitance on the extracted cells.

The reviewer also found these parts sound: the buffer's load resistors and its divide at the slow
corner (180 mV), the six mismatch seeds that divided at 300 mV, the buffer bench as a stand-in for
the whole chain, the buffer's added input capacitance (7 fF), the supply current, settling of the
bias to within 1 MHz inside the shortened windows, start-up, device stress and headroom, and the
estimate of CI's CPU time (140 to 155 CPU-minutes, 18 to 20 minutes on 8 cores).

Review of the model, the counter and the start-up margin
--------------------------------------------------------

The tank model, its parameter extraction, the start-up margin, the counter with its benches and
flow, the two planted faults and a bias raised to 140 uA went to one fresh reviewer with the
specification. The reviewer reran ``pushing``, ``main``, ``model``, ``margin``, ``count``,
``counter_tb`` and ``counter_flow`` in copies of the project at 120, 130 and 140 uA and with the
changes below, and worked the RTL's sequences and CI's time by reading and arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - F1
     - With IBIAS at 140 uA, raised for the start-up margin at the fast corner, pushing at the
       slow corner read 94.95 MHz/V against 80 (61.2 at 120 uA, 78.7 at 130 uA). The tail is in
       triode there, so the core's current follows VDD and its capacitance follows the amplitude.
     - high
     - IBIAS back to 120 uA. The gm cell's coupling capacitors doubled to about 0.8 pF for the
       margin, and the array's fixed pair trimmed by the 21 fF that they add (design notes,
       start-up margin).
     - The locked row pushing and the project's row startup_margin at every corner, the row
       fixed_capacitance, and ``make crossings``.
   * - F2
     - The tank load's floating sine drive had no DC path, so its midpoint sat near ground and
       the array's off switches conducted on the negative peaks. The load's conductance read up
       to 0.8 mS high at 1.15 V and its capacitance 4 to 16 fF high, so err_pct read up to 0.1
       point optimistic.
     - low
     - The load's midpoint is held at the core's through 1 Mohm.
     - Row model at every corner.
   * - F3
     - The tail-ratio fault leaves the slow corner's margin at 2.10, since only 72% of the
       mirrored current reaches the core there at 140 uA. It is caught at typical and fast.
     - none
     - The fault is described as caught where it is. One failing item is enough for signoff.
     - The faults check, item startup_margin at the fast corner.

The reviewer also found these sound: the model row (0.15% at fast and 0.25% at slow), the slow
corner's span, fixed capacitance, monotonic step and division error at 140 uA, the counter's
window (E0 - 2 to E0 + n - 2) through n = 0, START while DONE is high, a restart mid-gate, reset
with clk_div stopped and the 24-bit wrap, the logic fault (28 and 29 failures with two seeds),
``count`` at typical, the flow's slack and routing, the tail fault's build (2.8 s), and an
estimate of 17 to 20 minutes for CI on 8 cores.

Review of the coupling-capacitor fix
------------------------------------

The fix for F1 (IBIAS back to 120 uA, the gm cell's coupling capacitors doubled) went to one more
fresh reviewer with the specification, before the array's trim and then on the tree of commit
93f1706. The reviewer rebuilt both in copies and ran ``margin``, ``tuning``, ``pushing``,
``main``, ``startup`` and the gm cell's benches at the corners and at several crossings, with
160 ns copies of ``pushing`` and ``tuning`` to judge settled figures. The fixes for G1 and G2 were
not reviewed again.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - G1
     - Pushing judged settled rose with the larger capacitors, from 62.4 to 74.5 MHz/V at the
       slow corner and from 63.2 to 80.7 MHz/V at the crossing of ss devices and bcs passives at
       -40 C, over the limit there.
     - high
     - Not fixed. With the gate resistors of G2 the crossing reads 80.5 MHz/V settled. It
       stands in ``signoff/pending`` as a crossing case, with a wider tail mirror as the next
       step (design notes, start-up margin).
     - The locked row pushing at every corner (74.8 MHz/V settled at the slow corner), and the
       crossings record.
   * - G2
     - With 40 kohm into about 0.95 pF the gates' bias settled with a time constant near 40 ns,
       so the pushing bench's window (20 to 45 ns) read 5.1 MHz/V low at the slow corner.
     - medium
     - Gate resistors 18 kohm, a time constant near 23 ns. The window now reads 72.4 MHz/V
       against 74.8 settled at the slow corner.
     - A 160 ns copy of ``pushing`` at the slow corner (design notes, start-up margin).
   * - G3
     - The start-up margin is 1.956 to 1.970 with ff devices, wcs passives, 1.08 V and 85 C, a
       crossing that the record did not hold.
     - medium
     - Not fixed. It stands in ``signoff/pending`` with the three attempts made.
     - ``margin`` at that crossing, in the crossings record.
   * - G4
     - Without the array's trim the fixed capacitance reads 1.4189 pF at ss, 1.32 V, -40 C with
       wcs passives, over the limit. With it, 1.3976 pF.
     - high for the change without the trim, low with it
     - The trim is kept, and ss_1p32V_m40C is recorded as the binding case.
     - ``tuning`` at that crossing, in the crossings record.

The reviewer also found these sound: the margin at the fast corner (2.134, 2.148 with the trim),
the gm cell's row, the slow corner's fixed capacitance and span, the extracted parasitics of the
wider capacitors (2.6 fF more on each gate, under 1 fF on each tank node), device stress (1.37 V
at most, from EN low at ss, 1.32 V, -40 C), start-up (51 ns at the fast corner), the typical
supply current and frequency, the tail's headroom, and the changed cell's DRC, LVS and the
project's own rule measurements.
Review of the drawn core at the crossings, and of the plan beyond the specification
------------------------------------------------------------------------------------

The macro of commit 7281491 was rebuilt and signed off from a clean clone, its waveforms and
netlists were read, its benches were run at crossings and mismatch draws outside the project's
record, and its coil was checked by an independent partial-inductance sum. A fresh reviewer then
read the revised plan with the specification. Each finding below was checked against the files or
a run before it was kept. The figures in the last column come from the crossings record (``make
crossings`` at commit 2fdc6f2) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - H1
     - Fixed capacitance 1.415 pF, over the 1.4 pF limit, with fs devices, 1.08 V, -40 C and wcs
       passives; code 0 at 1.0 pF gives 2.409 GHz there and 2.411 GHz at ff devices, wcs
       passives, 1.32 V, 85 C, so trim cannot reach 2.43 GHz.
     - high
     - The array's fixed pair went from 15.55 to 12.94 um a side, which pays for the wider NMOS
       pair and lifts code 0 at 1.0 pF to 2.446 GHz at the worst crossing, with about 40 fF left
       for the drawn coil and straps (design notes, frequency plan). Skewed devices joined the
       crossings.
     - Row fixed_capacitance at the three corners; ``tuning``, ``main`` and ``trim`` at every
       crossing of the record (1.338 pF at most).
   * - H2
     - Start-up margin 1.92 with typical devices, wcs passives, 1.08 V and 85 C, and 2.01 with
       sf devices at 1.32 V and 85 C.
     - high
     - The NMOS pair went from 120 to 180 um (more conductance per milliampere at heat), and the
       tail now delivers its programmed current at low supply (RX and a wider mirror). The
       programmed current is unchanged.
     - Row startup_margin at the three corners; ``margin`` at every crossing (2.22 at least).
   * - H3
     - Only the coil carried series resistance. The array's TopMetal1 buses and the routes
       between cells added about 0.11 ohm of current-weighted differential resistance by hand,
       and the gm cell's single cuts (9 ohm each, process specification section 2.14) about
       20 ohm a side, found while computing the table.
     - high
     - ``ilona/tankres.py`` computes every path from drawn geometry. The array's buses are
       doubled in TopMetal2 and fed from the fixed pair's end, its bits and the gm cell's tank
       nodes, TAIL and FOOT reach their devices through fields of cuts, and the top level
       carries the routes, the gm cell's straps and the array's feeds as Rparasitic where their
       current flows. The array's buses can't be split inside its own netlist, because signoff
       refuses Rparasitic there, so that part stands in ``signoff/pending`` with a 'tool:' reason.
     - Design-note table of path resistances (0.130 ohm weighted); ``margin``, ``startup`` at the
       fast corner and at heat in the crossings record.
   * - H4
     - ``tail_headroom`` passed at 161 mV at the slow corner while only 79% of the tail's current
       reached the core, so the core's current followed VDD, which was the pushing miss at ss
       devices, bcs passives and -40 C (80.5 MHz/V settled).
     - medium
     - Mirror three times wider, RX in the diode's drain so the diode works at the tail's V_SD,
       VB near 40 mV.
     - Rows tail_ratio (every corner) and tail_ratio_mismatch (8 samples at the slow corner);
       ``pushing`` at every crossing (45.3 MHz/V at most).
   * - H5
     - More core current lifts the amplitude and TAIL with it, and the tail falls back into
       triode, so current at cold cannot buy the margin at heat.
     - high
     - IBIAS stays 120 uA. The margin at heat comes from the NMOS pair's width, and the tail's
       headroom from the lower common mode and VB.
     - ``main`` (``tail_ratio``, ``tail_vsd_mv``, ``amp_mv``) and ``pushing`` at every crossing.
   * - H6
     - The noise bench took Q = 10 at every corner, while the coil gives about 8.5 at 85 C.
     - low
     - ``noise`` reads L and R from the coil instance at the corner's temperature and the
       measured frequency, and prints ``coil_q``.
     - Stretch row phase_noise at the three corners.
   * - H7
     - The planned spiral (s = 2 um) breaks TopMetal2's wide-line spacing over its runs, which the
       kit's deck waives only inside its IND marker.
     - medium
     - The coil is drawn at 5 um spacing, so neither the kit's deck nor the project's rule
       script waives anything, and the calculator's sizing now works at 5 um.
     - Rows wide_metal_spacing (0 violations) and the kit's DRC in ``signoff/ilona_coil.toml``;
       the planted fault coil_turn_spacing (2 um turns) fails coil_inductance.
   * - H8
     - A partial-inductance sum gives the planned coil about 1.70 nH against 1.80 nH by the
       current sheet, and 2% of L is worth about 47 fF.
     - medium
     - The project's own sum (``ilona/peec.py``) over the drawn GDS, leads and underpass
       included, sized the coil to 216 um across, where it gives 1.8009 nH.
     - Row coil_inductance (1.782 to 1.818 nH) and row coil_calculator (the current sheet within
       8% of the sum, 4.1%) in ``signoff/ilona_coil.toml``; ``tests/test_peec.py``.
   * - H9
     - The calculator ended in a traceback for ``size --freq-ghz 1e-300`` and returned -0.685 ohm
       at -400 C.
     - low
     - Frequencies outside 1 MHz to 1 THz, temperatures below absolute zero or that make the
       resistivity non-positive, impossible metals and overflowing figures fail with a clear
       error.
     - ``tests/test_spiral.py``.
   * - H10
     - Reading the prescaler's ripple outputs at the gate edges can't give single tank periods.
     - medium
     - Taken by a later step of the plan, tank-period resolution in the counter, which the
       specification does not ask for.
     - None yet. The counter's bench holds its count to one divided period.

Review of the margins change
----------------------------

The change to the core, tail and array for the margins above (NMOS pair 180 um, the tail's mirror
tripled with RX, VB lowered, the array's fixed pair cut) went to one fresh reviewer with the
specification, the plan and the change. The reviewer ran ``main``, ``margin``, ``startup``,
``pushing``, ``trim`` and ``model`` on a copy of the tree with the gm cell and tail as schematics
(and with the drawn 180 um gm cell's extraction), at the three corners and at crossings, with one
8-sample mismatch draw at ss devices, bcs passives, 1.08 V and -40 C, and worked the rest by
reading and arithmetic. The drawn tail, the replica at 360 um and the array's bus resistance were
not in the copy, and DRC, LVS and CI were not run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - K1
     - Each tank port of the drawn gm cell reached its drains through one Via3 and one Via4
       cut, about 18 ohm a side that capacitance-only extraction misses. Modelled, it took the
       start-up margin at ss devices, 1.08 V and 85 C from 2.137 to 1.916 and moved code 0 at
       1.0 pF at ff devices, wcs passives, 1.32 V, 85 C from 2.4291 to 2.3934 GHz.
     - high
     - Found in parallel by the tank-resistance work (H3). The gm cell now has 49 Via3 and 49
       Via4 cuts under each port, 42 Via2 cuts a node and 6 TopVia1 cuts on each coupling
       capacitor, and its remaining straps and cuts (0.90 ohm a side) sit in the top level's
       tank routes.
     - ``ilona/tankres.py`` reads the cut counts from the layout script (tested); ``margin``
       and ``main`` at every crossing in the crossings record.
   * - K2
     - ``tail_ratio`` 0.9017 at ss devices, bcs passives, 1.08 V and -40 C on the schematic
       tail, and 0.8951 to 0.9066 in 8 mismatch samples there: bcs lowers RX's drop while the
       higher frequency lifts the amplitude and TAIL.
     - medium
     - VB lowered from about 40 to about 20 mV (RVB 0.62 kohm). RX at 3 kohm was not taken,
       since it drove the mirror to 1.34 times at ff devices, wcs passives and 85 C and pulled
       code 0 there toward 2.43 GHz.
     - ``main`` at every crossing (crossings record) and an 8-sample mismatch draw at that
       crossing (design notes); rows tail_ratio and tail_ratio_mismatch at the corners.
   * - K3
     - A cut of the fixed pair sized on the schematic gm cell (the reviewer's copy cut it to
       13.30 um a side) leaves code 0 at 2.428 GHz at the worst crossings, since the drawn cell
       carries about 25 fF of wiring.
     - low
     - None needed in the project, whose cut (15.55 to 12.94 um a side) was sized on the
       extracted cells with the series resistance in the top level.
     - ``main`` and ``tuning`` at every crossing (crossings record).

The reviewer found these sound: the RX diode's V_SD over the corners (138 to 321 mV) and its
ratio (1.22 at most), the IBIAS node's impedance up to 100 GHz (no peaking, so the RX loop is
stable), start-up and the enable step (16.5 to 31.5 ns, under 2.1 mV), pushing with the 70 ns
record (58.9 MHz/V at the worst crossing), trim's reach (3 LSB spare at the fastest case), span
and steps, device stress (1.31 V), the model (0.80% at the slow corner) and an estimate of CI's
time (about 16 minutes on 8 cores).

Review of the tank margins, and of the plan for sleep mode and the model with pins
----------------------------------------------------------------------------------

The macro of commit 1a04ce8 was rebuilt and signed off from a clean clone, its start-up waveforms
and netlists were read, and its benches were run at crossings and mismatch draws outside the
project's record. One fresh reviewer then read the plan for sleep mode and for the model with the
macro's pins, with the specification and the circuit. Each finding below was checked against the
files or a run before it was kept. M1, M2, M10 and M11 are met by the drawn coil's step; the
others belong to the plan's next step (sleep mode and the model with pins) and have no test yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - M1
     - The frequency plan's tightest crossing was not in the record: fs devices, wcs passives,
       1.32 V and -40 C give 1.3546 pF of fixed capacitance and 2.4406 GHz for code 0 at 1.0 pF,
       about 20 fF above the 2.43 GHz floor, which the coil and the drawn cells spend.
     - high
     - The record gains sf and fs devices at 1.32 V, -40 C, wcs and at 1.08 V, 85 C, bcs. The
       coil's capacitance is paid for there by cutting the array's fixed pair.
     - Every bench of ``make crossings`` at those four crossings (crossings record).
   * - M2
     - The README said that frequency noise, not the divider, sets the smallest capacitance
       step; at a 1 ms gate one count is about 29 aF and the noise allows about 0.05 aF.
     - medium
     - The README now says that the count's quantisation sets it.
     - The README's opening, beside the datasheet's resolution table.
   * - M3
     - The datasheet gives the supply current at the typical corner only, while the macro draws
       up to 6.9 mA at ff devices, wcs passives, 1.32 V and 85 C.
     - medium
     - Planned: the supply current at every corner in the datasheet and a row of the project's
       own, supply_current_max (7.7 mA at the three corners).
     - None yet.
   * - M4
     - The noise bench's noise factor rose from 5.9 to 7.6 and nothing says which source grew.
     - low
     - Planned: the noise bench prints each contributor's share.
     - None yet.
   * - M5
     - In sleep the filter resistor would feed VDD into the IBIAS pin (1.14 uA into the bench's
       1 Mohm), over the 1 uA limit.
     - high
     - Planned: a series switch between the IBIAS pin and the diode's node opens with PD.
     - None yet (sleep_current, planned).
   * - M6
     - Wake-up is limited by the bias sink slewing the filter node (about 135 ns), and a window
       sized from the diode's 20 ns leaves the tail starved.
     - high
     - Planned: a fast-charge window of at least 300 ns, reset by PD, with a switch well under
       1 kohm.
     - None yet (wake_time, planned).
   * - M7
     - The TSPC prescaler's dynamic nodes leak to mid-rail in a long sleep and conduct against the
       keepers.
     - high
     - Planned: PD forces the buffer's output low and presets every stage.
     - None yet (a 20 us sleep record at the fast corner, planned).
   * - M8
     - Long sleep and wake-up benches at every corner would push CI past its budget.
     - high
     - Planned: sleep benches start from the operating point, wake-up records of at most
       400 ns, the mode sequence once at typical.
     - CI's wall time in each closing note.
   * - M9
     - With VDD at 1.08 V and VDDD at 1.32 V, a header in VDDD driven by PD from VDD leaks about
       20 uA at the fast corner.
     - medium
     - Planned: in VDDD, PD turns devices off only through a gate at VSS or a level shifter.
     - None yet (a split-supply sleep run, planned).
   * - M10
     - The buffer's small-signal decks loaded each buffer with a whole prescaler, whose latches
       have no steady state at the buffer's mid level, and with another mismatch seed one sample
       at the slow corner gave no value. The same deck also failed at sf devices, bcs passives,
       1.08 V and 85 C, a crossing that M1 brought into the record.
     - medium
     - The small-signal decks load each buffer with a copy of the prescaler's clock-input
       devices, taken from its netlist. The division runs keep the whole prescaler.
     - ``bufloop`` at the slow corner with seed 11, all 8 samples measured (145 to 180 mV,
       design notes); ``bufloop`` at every crossing (crossings record); ``tests/test_bufloop.py``.
   * - M11
     - The coil's capacitance as a lumped pi overstates what the tank sees by about twice, and
       Magic extracts the spiral as one net.
     - high
     - The ladder model carries the drawn spiral's capacitance along it, with its nodes placed by
       inductance, and the array's fixed pair is cut by the coil's 24.4 fF.
     - ``tuning``, ``main``, ``trim`` and ``margin`` at M1's crossing and at the fastest
       crossings with the coil in (crossings record); ``tests/test_coil.py`` holds the committed
       model to the drawn coil.

Review of the drawn coil
------------------------

The drawn coil, its inductance sum, its ladder model, its sign-off configuration and the array's
cut (commits 43a28a3 and 34469ab) went to one fresh reviewer with the specification and the plan.
The reviewer rebuilt the tree in a clone, signed off the coil's configuration, ran Magic on
copies of the coil, ran nine single-bench simulations (``tuning`` at two crossings, ``trim`` and a
code-15 ``tuning`` with the coil's L lowered in a copy, ``tuning`` with the ladder and with a
lumped coil, and ``noise``), and wrote filament solves of its own. The whole of CI was not run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - C1
     - The coil was sized to 1.8 nH with an even current in every filament, the DC inductance.
       Solved at 2.4 GHz the current crowds and the 216 um coil gives about 1.70 nH. With the
       coil's L lowered to 1.76 nH in a copy, trim at sf devices, bcs passives, 1.08 V and 85 C
       stops at code 15 with 2.4351 GHz; at 1.70 nH, with 2.4787 GHz, and 0.8 pF then lies at
       2.588 GHz. Nothing in CI would have caught it.
     - high
     - ``ilona/peec.py`` solves the filament currents at a frequency, and the coil is sized to
       1.8 nH at 2.4 GHz (222.2 um across, 1.8011 nH; 1.9018 nH with an even current). The fixed
       pair was re-cut for the larger coil.
     - Row coil_inductance on the 2.4 GHz figure; the solve's tests (DC limit, skin effect of a
       square bar, a hairpin, symmetry); ``trim`` at every crossing (crossings record).
   * - C2
     - Magic's figure for the coil (84 fF) is the area term alone because the fill-block layers
       shield the fringe, not the PWell block as the notes said, so signoff's floor of half of
       it is weak. Without them Magic finds 169 fF against the ladder's 188 fF.
     - low
     - The ``coil`` bench extracts a copy without the fill blocks with Magic, and a row holds the
       ladder's substrate total between 1.0 and 1.2 times Magic's. The notes were corrected.
     - Row coil_capacitance_magic (1.111).
   * - C3
     - The ladder split L by length, while the leads and underpass carry about half the
       inductance per micrometre of the turns, so the tank saw about 2 fF more than the ladder.
     - low
     - Each bar takes its row sum of the partial-inductance matrix as its share of the ladder.
     - ``tests/test_coil.py`` (positions by inductance); the coil's c_diff_ff.
   * - C4
     - The inner end's own via pad was counted as an underpass crossing (2.3 fF of fringe each
       for two bars), which only rounding to one node hid at 16 sections, and the via bars got
       capacitance to substrate as TopMetal2.
     - low
     - Crossings inside a via junction's pad and vertical bars take no capacitance.
     - ``tests/test_coil.py`` (the crossing figure is the same at 16 and 256 sections).
   * - C5
     - Trim has 2 LSB to spare at the fastest crossing, not 3, and the layout script refused
       180 of 2000 grid diameters between 216 and 226 um.
     - low
     - The text says what the record gives; the turns' radii are stepped from one snapped
       radius, and every grid diameter draws.
     - Crossings record; ``tests/test_coil.py`` (a sweep of diameters).

The reviewer found these sound: an independent filament sum (1.7976 to 1.8009 nH against the
project's 1.8009 nH at 216 um), the leads', underpass's and vias' partial inductances against a
hand estimate, the substrate capacitance at the mitred corners, the two real crossings against
the kit's overlap coefficients, the frequency plan at M1's crossing with the coil in (2.4410 GHz
and 1.3539 pF), the ladder against a lumped coil (11.9 MHz and 22.6 fF at M1's crossing, against
21.5 fF cut from the fixed pair), the coil's LVS and planted fault, the changed noise and model
benches, and CI's time (the ladder costs none).

Faults found after sign-off
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - N1
     - The model's deck stepped at 5 ps, reading the model 0.2% low, so its error against the
       transistors read 0.50% for 0.72% at typical.
     - low
     - The model's decks step at 1 ps at most.
     - Row model_step.
   * - N2
     - The documents implied a start 150 ns after power-up, which the tail's gate filter delays by
       microseconds, and the band over the whole sensor range.
     - medium
     - A power-up note in the datasheet, and the band at 1.0 pF.
     - None (documents).
