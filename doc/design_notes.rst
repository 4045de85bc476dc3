Design notes
============

Headroom and the core topology
------------------------------

Before sizing the core we swept single devices at 1 mA, the current of one side of the core,
with the ``headroom`` bench (``signoff sim signoff/ilona.toml headroom --corner CORNER``). Each
device is 80 um wide in 5 um fingers and diode-connected, and each PMOS has its body on its
source, as in an n-well tied to TAIL.

============================  ==============  ================  ================
V_GS at 1 mA (mV)             typ, 1.20 V,    slow, 1.08 V,     fast, 1.32 V,
                              27 C            -40 C             85 C
============================  ==============  ================  ================
NMOS, L = 0.13 um             537             622               452
NMOS, L = 0.20 um             482             563               403
NMOS, L = 0.30 um             459             533               389
NMOS, L = 0.50 um             463             525               404
PMOS, L = 0.13 um             595             684               500
PMOS, L = 0.20 um             643             705               568
PMOS, L = 0.13 um, 160 um     533             628               433
============================  ==============  ================  ================

With both pairs DC cross-coupled, the stack V_GS,n + V_SG,p of the best pair (NMOS at 0.3 um,
PMOS at 0.13 um) is 1218 mV at the slow corner. That is 138 mV above the supply before the tail
gets any voltage, so a DC-coupled complementary core can't run there at any width we would
accept. The longer NMOS does help (the pocket implant takes 89 mV off V_GS,n between 0.13 and
0.3 um), but not by enough.

We therefore cross-couple the PMOS pair through cap_cmim and bias its gates to VSS through rppd.
The NMOS pair stays DC cross-coupled, so it alone sets the tank's common mode at V_GS,n of the
core current, and the tail is the only current source in the stack. TAIL settles one V_SG,p above
ground, which leaves the tail about 0.4 V at the slow corner (1080 - 684 mV before oscillation).
The PMOS pair keeps a DC source-drain voltage of V_SG,p - V_GS,n, between 111 and 151 mV over the
three corners (``psd_ac_mv``). We did not take the plan's fallback of an AC-coupled NMOS pair
biased from a diode, because it puts the tail in series with a second current source and leaves
the tank's DC level to their mismatch.

After the review of this change, the core current went from 2 to 3 mA, the NMOS pair from 80 to
120 um, and the PMOS gates from VSS to VB, about 80 mV from a quarter mirror unit into 3.2 kohm.
At the fast corner the PMOS pair otherwise kept only 0.15 V across it, sat at the edge of triode
and left the core at -5.1 mS against 4.7 mS of tank loss. A scratch sweep of the core alone, run
outside the project and not kept (ideal current reference, real tail device, the coil with its
R(T), 2.6 pF across the tank), gave these differential peak amplitudes at 1.2 pF plus full code:

=====================================  ========  ========  ========
Core                                   tt (mV)   ss (mV)   ff (mV)
=====================================  ========  ========  ========
2 mA, NMOS 80 um, gates at VSS         424       667       5 (no start)
3 mA, NMOS 120 um, gates at VSS        610       798       422
3 mA, NMOS 120 um, gates at 80 mV      675       847       502
=====================================  ========  ========  ========

The last line costs the slow corner a little tail headroom (2.85 of 3 mA reach the core), which we
accept for the fast corner's margin.

Enable
------

Steering the tail current with PMOS switches at the tail's drain does not work at 1.08 V: the
switch's source sits near 0.7 V, so with its gate at 0 V it has well under 0.2 V of overdrive at the
slow corner. We switch the feet instead. The core's NMOS sources meet at FOOT, and an NMOS switch
(gate at VDD when on) ties FOOT to VSS while EN is high. A replica stack hangs from TAIL with its
own foot switch, on while EN is low. The replica is twice the core's PMOS and NMOS, so it runs at the
core's current density, and TAIL holds the same voltage in both states.

Buffer preamplifier
-------------------

At ss, 1.08 V and -40 C the self-biased inverter sits at its trip point with both devices near
threshold, so it runs at 23 uA in weak inversion and has a gain near 1 at 2.7 GHz. Widening it
keeps gm/C where it is, and a current source in series has no headroom left. The chain then
divided only from 600 mV of differential tank amplitude (``bufloop`` at the slow corner).

The first stage is now an NMOS common-source stage with an rppd load, self-biased through 100 kohm
from drain to gate. It has one V_GS in its stack, and its current is (VDDD - V_GS) / R_L, so it is
never starved: 0.3 to 0.5 mA over the corners. A second stage of half the width with twice the load
sits at the same level and is DC-coupled. A 96 fF capacitor then moves the level to the trip point
of the self-biased inverters, which now see several hundred millivolts and switch fully.

We made three attempts, each run at ss, 1.08 V, -40 C with a 2.7 GHz sine through 125 ohm into one
buffer and the prescaler (a scratch deck outside the project, then ``bufloop``):

========================================================  =====================================
First stage                                               Result
========================================================  =====================================
one NMOS stage, 4 um, 1.5 kohm, then the old 8/4 um       divides from 300 mV; 1.4 of gain at
inverter chain                                            2.7 GHz, since the large inverter
                                                          loads the stage
one NMOS stage, 12 um, 1 kohm, then 2/1 um inverters      does not divide at 300 mV: the small
                                                          inverters are too weak to drive the
                                                          output inverter
two NMOS stages (12 um with 1 kohm, 6 um with 2 kohm),    divides from 180 mV (``bufloop``, five
then 4/2 um inverters                                     bisection steps), kept
========================================================  =====================================

The stage does not take both tank nodes, as the plan had suggested. Each side still sees its own
node, because a pseudo-differential pair of these stages gives the same single-ended gain, and a true
pair needs a tail device that 1.08 V does not leave room for. The cost is current. Each buffer draws
1.0 mA at typical (0.08 mA before). With the core at 3.6 mA the whole circuit draws 5.68 mA at
typical against the specification's 7 mA (``signoff sim signoff/ilona.toml main --corner
typ_1p20V_27C`` on the extracted cells).

Drawn cells and their extraction
--------------------------------

The gm cell, the tail and the array are drawn by ``layout/*.tcl`` from the kit's Magic device
generators. Magic extracts every finger as a transistor of its own, so the three cells came to 454
MOS instances and a 55 ns whole-circuit transient took about 8 minutes instead of 2.
``layout/merge_fingers.py`` therefore merges the fingers of each device into one instance (total
width, finger count, summed junction areas and perimeters, with flipped fingers' drain and source
swapped), and every configuration simulates that netlist. It keeps all of Magic's wiring
capacitance.

The first merge kept Magic's ``pre_layout=0`` and came out light. The kit's PSP model charges each
one-finger instance with edge terms that a multi-finger instance without the pre-layout terms does
not have. A 120 um NMOS of 24 fingers shows 81.5 fF at its drain at 2.4 GHz as Magic extracts it,
58.4 fF merged with ``pre_layout=0`` and 73.5 fF as the kit's own ``ng=24`` device. On the gm cell
at the slow corner, against Magic's per-finger netlist (``gm_cell`` bench, 3 mA):

===============================================  ===============  ===============
Netlist                                          g_diff (mS)      b_diff (mS)
===============================================  ===============  ===============
Magic, one instance a finger                     -12.40           5.63
merged, ``pre_layout=0``                         -12.61           4.54
merged, kit areas, ``pre_layout=0``              -12.61           4.56
merged, kit areas, ``pre_layout=1``              -12.14           5.75
merged, summed areas, ``pre_layout=1`` (kept)    -12.14           5.73
===============================================  ===============  ===============

The merged instances now carry ``pre_layout=1``. They read the gm cell's susceptance 2% above and
its conductance 2% weaker than the per-finger netlist, at the slow and the fast corner alike, so the
merge errs to the pessimistic side. The design review of this change found the light merge first.

Core current
------------

The gm cell's own row holds its small-signal differential conductance at 2.4 GHz to twice the
tank's parallel loss at 1.2 pF and full code at the fast corner. The design review of the drawn
core measured that loss at 4.91 mS (coil at 3.31 ohm, the drawn array, both buffers and the wiring),
so the limit is -9.82 mS. With 3 mA the cell gave -8.98 mS at the fast corner on the pessimistic
merge, a start-up loop gain of 1.83. Raising VB by 40 mV gained only 0.35 mS. IBIAS is now 120 uA,
so the core runs at 3.6 mA and VB at 92 to 108 mV over the corners, and the cell gives -10.03 mS
at the fast corner. The whole circuit draws about 0.6 mA more. These figures come from
``signoff sim signoff/ilona_gm.toml gm_cell --corner fast_1p32V_85C`` on the merged extraction,
the 3 mA figure with the bench's ``itail`` and ``vbias`` set back to 3 mA and 80 mV in a copy.

Start-up margin
---------------

The ``margin`` bench gives the model's small-signal G_neg times the tank's parallel resistance at
1.2 pF and full code (the project's row startup_margin, at least 2). The tank's resistance is the
coil's at the start-up frequency and temperature in parallel with the loss of the array at full
code and of the buffers, from the same sine drive as the model's parameters. With IBIAS at 120 uA
the fast corner gave 10.15 mS against 197 ohm, a margin of 1.996 (``signoff sim signoff/ilona.toml
margin --corner fast_1p32V_85C``). The gm cell's own row had been met at the same corner because
it measures at 2.4 GHz with an ideal current into TAIL and against the loss at 2.4 GHz, while the
start-up frequency at full code is 2.28 GHz, where the coil's Q is lower. The core's conductance
itself is the same at 2.27 and at 2.45 GHz (-11.09 mS at the fast corner).

More current is not the way out. IBIAS at 130 and 140 uA gave margins of 2.089 and 2.178, but
pushing at the slow corner rose from 61.2 to 78.7 and 95.0 MHz/V (limit 80), as the design review
of the change found. At ss and -40 C the tail is in triode, so the core's current follows VDD, and
the core's capacitance grows with the amplitude above about 550 mV. With VDDD held and VDD moved,
pushing read 93.3 MHz/V at 140 uA, and with VDD held and VDDD moved 2.3 MHz/V. A lower VB buys
tail headroom at about the same cost in margin as less current.

We doubled the PMOS pair's coupling capacitors instead, from 16.3 x 16.3 um to 32.6 x 16.3 um
(about 0.8 pF). The PMOS gates then take a larger share of the opposite tank node's swing, so the
pair gives more conductance at the same current. The gm cell alone, in the ``gm_cell`` circuit at
the fast corner with 3.6 mA, compared these choices:

==========================================  ============  ============
gm cell at the fast corner, 3.6 mA           g_diff (mS)   b_diff (mS)
==========================================  ============  ============
as drawn before, 16.3 um capacitors          -10.13        5.61
capacitors 23 um square                      -10.88        5.78
NMOS pair 160 um                             -11.26        6.81
PMOS pair 120 um                             -9.73         6.16
4.2 mA and VB 112 mV                         -11.11        5.67
==========================================  ============  ============

The wider NMOS pair gives as much conductance for seven times the capacitance. The larger
capacitors added 21 fF to the fixed capacitance at the slow corner (1.3895 pF), so the array's
fixed pair went from 15.76 to 15.55 um a side to give it back. With IBIAS at 120 uA the fast
corner's margin is now 2.148, the slow corner's fixed capacitance 1.368 pF and its span 8.34%.
Start-up at the fast corner takes 50.9 ns instead of 31.5 ns, since the gates' bias now settles
through 40 kohm into about 0.95 pF.

The review of this change found that the gates' bias, settling with a time constant of about
40 ns, left the pushing bench's window (20 to 45 ns) about 5 MHz/V below the settled figure at the
slow corner. The gate resistors are now 18 kohm, which brings the time constant back to about
23 ns and costs the margin nothing that the bench can see (2.1486 against 2.1482). Start-up at the
fast corner is back to 28.7 ns (CI of commit c171d08). Pushing at the
slow corner then reads 72.4 MHz/V in the bench's window, and 74.8 MHz/V in a copy of the bench with
160 ns records judged from 120 ns. The bench's window thus still reads 2.4 MHz/V (3%) low at the
slow corner. We keep the short window for CI's time and give the settled figure in the datasheet
beside the bench's. The larger capacitors do cost pushing, about 11 MHz/V at the
slow corner, and the margin at the crossing of ff devices, wcs passives, 1.08 V and 85 C is still
1.970 (crossings record). That case stands in ``signoff/pending``. A wider tail mirror, which
would keep the tail out of triode at ss and -40 C, is the next step.

Tail and core at the crossings
------------------------------

With the drawn core of commit 7281491 every row was met at the three corners, but not at every
crossing of the ranges. The start-up margin fell to 1.92 with typical devices, wcs passives, 1.08 V
and 85 C, and pushing reached 80.5 MHz/V at ss devices, bcs passives and -40 C. At the slow corner
only 79% of the programmed 30.25 x IBIAS reached the core (``tail_ratio``), with 161 mV across the
tail.

The tail sat in triode for two reasons. Its V_dsat left little room at 1.08 V, and the mirror's
diode ran at V_SD = V_SG (about 0.6 V at the slow corner) while the tail ran at 0.16 V, so the
pocket-implanted 0.5 um devices' output conductance alone cost 10 to 15% of the current. Heat and
low supply also cost current, and the core's conductance per milliampere is lowest there.

We tried these changes on copies of the tree with the gm cell and tail as schematics and the
array drawn (``signoff sim`` of ``main``, ``margin`` and ``pushing``, scratch runs that are not
kept). The margin is at typical devices, wcs passives, 1.08 V and 85 C, and pushing at ss devices,
bcs passives and -40 C.

=============================================  ============  ==========  ========  ============
Change                                         tail_ratio,   tail V_SD,  margin    pushing
                                               slow          slow (mV)             (MHz/V)
=============================================  ============  ==========  ========  ============
as drawn, gm cell and tail as schematics       0.789         160         1.951     86.2
tail mirror W/L x 3                            0.838         143
NMOS pair 160 um, mirror x 3                   0.850         151         2.117     54.5
NMOS pair 200 um, mirror x 3                   0.861         160         2.201
NMOS pair 180 um, mirror x 3, VB 50 mV         0.874         180         2.107
NMOS pair 180 um, mirror x 3, VB 25 mV         0.882         194         2.060
as above with VB 50 mV and RX 2 kohm           0.908         168                   51.1
RX 2.5 kohm (kept)                             0.921         163         2.238     52.9
RX 3 kohm                                      0.940         156         2.395
=============================================  ============  ==========  ========  ============

A wider tail alone gains little, because the core at the slow corner runs near its voltage ceiling
(the differential amplitude is close to TAIL), so more current lifts TAIL with it. The wider NMOS
pair helps everywhere. It gives more conductance per milliampere at the hot, low-supply
crossings, and it lowers the tank's common mode by about 35 mV, which the tail gets as headroom.
It costs about 140 fF of fixed capacitance, which the array's fixed pair pays back (frequency
plan, below). A lower VB moves TAIL down with it and buys headroom at some cost in margin.

RX is a 2.5 kohm rppd in series with the diode's drain, with the diode's gate on the IBIAS side.
The diode's V_SD is then its V_SG less 0.3 V, close to the tail's own V_SD at the slow corner, so
the two devices match where the tail works. Where the tail has more room (fast and hot) it now
delivers more than 30.25 x IBIAS, up to 1.21 times at ff devices, wcs passives, 1.32 V and 85 C,
and the whole circuit draws 6.87 mA there against 5.98 mA at typical. RX at 3 kohm took the
supply current at the fast corner to 7.11 mA, which is why we kept 2.5 kohm. The programmed
current is unchanged (IBIAS 120 uA), and none of these changes adds current at cold beyond what
the mirror was always meant to deliver. Pushing at the crossing of ss devices, bcs passives and
-40 C fell from 86.2 to 52.9 MHz/V, because the tail now holds its current as VDD moves.

On the drawn cells the slow corner read 0.909 with VB at 50 mV, and 0.918 with VB at 40 mV
(RVB 1.14 kohm) or with RX at 2.8 kohm. RX at 2.8 kohm drove the mirror to 1.34 times at ff
devices, wcs passives, 1.32 V and 85 C, where the larger amplitude also pulled code 0 at 1.0 pF
down to 2.435 GHz, so RX stayed at 2.5 kohm. The review of the change (design review, K2) then
found 0.902 at ss devices, bcs passives, 1.08 V and -40 C on the schematic tail, and 0.895 to
0.907 over 8 mismatch samples there, because bcs lowers RX's drop while the higher frequency lifts
the amplitude. VB is now near 20 mV (RVB 0.62 kohm), which read 0.911 at that crossing on the
drawn cells and cost the margin at ss devices, 1.08 V and 85 C 1.4% (2.253 to 2.221), against
0.911 and 1.27 times at ff with RX at 2.65 kohm and VB near 30 mV (``signoff sim`` on copies of
the tree at commit 73b2dd7, not kept).

The pushing bench now records 70 ns and judges from 45 ns. With this tail the window of the old
45 ns record already read 51.05 MHz/V at the slow corner against 51.24 in a 160 ns copy judged
from 120 ns (0.4% low), and a 90 ns copy judged from 60 ns read 51.08.

Frequency plan
--------------

The array only lowers the frequency, so code 0 at 1.0 pF must lie at or above 2.43 GHz at every
corner and crossing, or trim cannot centre the sensor's range in the band. Before the change it
read 2.409 GHz with fs devices, wcs passives, 1.08 V and -40 C, and the wider NMOS pair (about
140 fF) and the tank's series resistance pulled it further, to 2.333 GHz there. The array's fixed
pair, the tank's filler, went from 15.55 to 12.94 um a side (two anti-parallel MIMs, about 0.25 pF
each), which takes about 0.22 pF off the differential tank at typical. Code 0 at 1.0 pF then lies
at 2.446 GHz at the worst crossing (ff devices, wcs passives, 1.32 V and 85 C), about 0.65% above
the target, which leaves about 30 fF for the drawn coil, buffer, prescaler and straps. At the other
end it reached 2.551 GHz with sf devices and bcs passives at 1.32 V and 85 C, where trim took it to
2.430 GHz at code 12 of 15 (crossings record of commit 2fdc6f2). With the drawn coil in and the
fixed pair cut for it (tank coil, below), the record of commit ab899e1 holds code 0 at 1.0 pF at
2.4413 GHz or more at every crossing, and its fastest crossing, sf devices and bcs passives at
1.08 V and 85 C, trims to code 13 of 15.

The tank's fixed capacitance by contributor, at the amplitude where the core runs, is below. The
core is the gm cell, tail and their routes, from the ``model`` bench's sine drive at the settled
amplitude. The array is the ``array`` bench at code 0 and 2.4 GHz, the buffers are ``bufloop``'s
input capacitance (one buffer on each node, so half of it differentially), and the routes are the
kit's estimate of 8 fF a node. The prescaler and the dummy load sit behind the buffers and reach
the tank only through them. The last line is what ``tuning`` fits from the frequencies. It lies
above the sum, because the running oscillator's harmonic currents pull its frequency down
further (the Groszkowski effect) and the sine drive sees the fundamental alone.

=============================================  ==================  ==========================
Differential capacitance (fF)                  typical, 1.20 V,    fs devices, wcs passives,
                                               27 C                1.08 V, -40 C
=============================================  ==================  ==========================
core: gm cell, tail and their routes           561 (at 790 mV)     598 (at 901 mV)
array at code 0                                620                 672
two buffers                                    17                  17
tank routes (kit's estimate)                   4                   4
rest of the load (dummy clock load, feeds)     -1                  -2
sum, the model's C_fixed                       1200                1289
``tuning``'s fixed capacitance                 1233                1338
=============================================  ==================  ==========================

The typical column comes from ``.ci/run`` of commit 8473655 (``model``, ``array``, ``bufloop`` and
``tuning`` at the typical corner), the other from the crossings record at commit 2fdc6f2, the same
circuit. The rest of the load is what the model's load drive measures beyond the three parts
named, within the rounding of the benches.

Tank coil
---------

The coil is drawn by ``layout/ilona_coil.py``, a KLayout Python script that writes one cell. It is
an octagonal TopMetal2 spiral of three turns, 15 um wide at 5 um spacing and 222.2 um across flats
at the outer edge. The inner end lands through 49 TopVia2 cuts on a TopMetal1 underpass of the
same width, which runs straight down under the turns to port N's lead. Both leads leave the
bottom edge of an IND marker drawn 30 um beyond the spiral, as the kit's own inductors have it,
with the device name, the kit's inductor pins (LA, LB) at the marker's edge, a PWell block and
every fill block inside it. The ports P and N are labelled on the leads 3 um outside the marker.

We drew the turns at 5 um rather than 2 um (H7). TopMetal2 lines wider than 5 um want 5 um beside
them over runs above 50 um (TM2.bR). The kit's deck waives that rule inside IND, but
``ilona/rules.py`` waives nothing, so at 5 um neither check needs an exemption. Every vertex lies
on the 5 nm grid with every edge at a multiple of 45 degrees. Each edge is drawn as a line whose
constant lies on the grid, so a diagonal trace comes out up to 3.5 nm narrower than 15 um, and
successive diagonal turns step in by 20 um times the square root of 2 rounded up, so no gap comes
out under 5 um.

Inductance
~~~~~~~~~~

``ilona/peec.py`` sums partial inductances (Greenhouse) over the drawn polygons read back from
the GDS, leads, underpass and via junctions included. Each trace is split into filaments across
its width and through its thickness, filaments of one bar couple at their geometric mean
distance, parallel filaments by Grover's closed form and angled ones by Neumann's integral. Its
tests hold it to closed forms for a bar, parallel and meeting filaments, a square loop and a
64-sided loop. On the fifteen measured square spirals of Mohan et al. the sum with an even
current runs 2.3% below the measurements on average, 14 of 15 within 10% (mean absolute 5.7%).
Inductor 9 misses by 26%, as the calculator's expressions do, and stands as a listed miss.

We first sized the coil with an even current in every filament, which gave 1.8009 nH at 216 um.
That is the inductance at DC. At the tank's frequency the current crowds toward the inner edges
of the turns, and a solve of the filament currents at 2.4 GHz (each bar's filaments in parallel
between its end planes, each with its own resistance) gave that coil 1.699 nH, 5.6% low. About
0.8% of that is already there at DC, where the mitred bars' shorter inner filaments take more of
the current, and the rest comes from the skin and proximity effects. Since every simulation takes
the specification's 1.8 nH at the tank's frequency, the coil is now sized by the solve at 2.4 GHz.
The solve is settled within 0.12% at 8 by 2 filaments a bar (1.6992 nH against 1.6973 nH at 24 by
6 at 216 um).

=======================================  ==========  ==========  ==========
Outer diameter across flats (um)         216         222         222.5
=======================================  ==========  ==========  ==========
Even current (nH)                        1.8009      1.8985      1.9067
Solved at 2.4 GHz (nH)                   1.6992      1.7978      1.8060
=======================================  ==========  ==========  ==========

At 222.2 um the solve gives 1.8011 nH at 2.4 GHz (1.8049 at 2.2 GHz and 1.7978 at 2.6 GHz), and
the even current 1.9018 nH. The calculator's ``size`` (``python3 -m ilona.spiral size
--target-nh 1.8``) now sizes at 5 um spacing and returns n = 3, w = 15 um and d_out = 211.5 um
(1.797 nH by the current sheet). For the drawn octagon its three expressions give 1.9839 nH
(current sheet), 1.9627 nH (modified Wheeler) and 1.9759 nH (monomial), 3.2 to 4.3% above the sum
with an even current, which they stand for. The rows coil_inductance (the solve at 2.4 GHz) and
coil_calculator (the current sheet against the even-current sum) hold the two
(``signoff/ilona_coil.toml``).

Resistance
~~~~~~~~~~

The drawn metal and its cuts have 1.351 ohm at DC and 27 C (TopMetal2 at 11 mohm/sq, TopMetal1 at
18 mohm/sq, two fields of 49 TopVia2 cuts at 1.1 ohm each, SG13G2 Process Specification,
sections 2.13 and 2.14). The same solve gives 2.135 ohm at 2.4 GHz, of which 0.045 ohm is the
cuts; the metal's share is about 3% low at 8 by 2 filaments and settles near 2.15 ohm. The
specification's coil carries 2.714 ohm for a Q of 10, which leaves about 0.55 ohm (20%) for
substrate and dielectric loss, which the solve leaves out. The model keeps the specification's
2.714 ohm and its 3800 ppm/K.

Capacitance
~~~~~~~~~~~

The voltage falls from +V/2 to -V/2 along the spiral, so a lumped pi (half the substrate
capacitance at each port) would put about twice the differential capacitance across the tank
that the spiral presents (M11). ``ilona/coil.py`` cuts the drawn traces into 2 um pieces and
gives each piece its capacitance from the kit's Magic extraction coefficients: area and fringe to
substrate, sidewall to the turn beside it on the same layer, and TopMetal2 over TopMetal1 where
the underpass passes beneath the turns. The voltage along the coil follows its inductance, not
its length, since the leads and the underpass carry about half the inductance per micrometre of
the turns. Each bar therefore takes its row sum of the partial-inductance matrix as its share,
and each piece joins the nearest node of a 16-section ladder of the specification's L and R,
written by ``make coil-model`` as ``spice/ilona_coil_model.spice`` (a test holds the committed
file to the drawn coil). The capacitors are the kit's cparasitic, so they follow its capacitance
corners as the MIMs do.

=============================================  ===========
Coil capacitance (fF, nominal)                 drawn coil
=============================================  ===========
to substrate, whole spiral                     194.4
between neighbouring turns                     30.1
underpass beneath the turns                    10.5
differential, ladder's energy, 16 sections     24.4
differential, sine drive of the ladder         25.3
=============================================  ===========

The differential figure from the ladder's stored energy falls from 27.7 to 24.1 fF between 4 and
256 sections, so 16 sections stand about 1% high. The sine drive is the ``margin`` bench's drive
of the coil alone at 2.45 GHz, at the typical corner in the CI run of commit 103b0fc, which also
sees the ladder's own frequency dependence; it reads 27.8 fF with wcs and 22.9 fF with bcs
capacitors.

Magic extracts the whole coil as one net, P and N joined. With the kit's fill-block layers in
place (datatype 23 over the IND marker) it finds only the area term, because it reads those
layers as obstructions that shield the traces' fringe. On a copy without them it finds 174.9 fF.
Our 194.4 fF counts the kit's full fringe on both edges of every trace, while a trace edge 5 um
from its neighbour keeps only part of its fringe to substrate, so our figure is 11% above
Magic's. The ``coil`` bench runs that extraction of a copy, and the row coil_capacitance_magic
holds our figure between 1.0 and 1.2 times Magic's. Overstating the coil's capacitance lowers the
frequency, which is the safe side for code 0's floor.

The array's fixed pair pays for the coil. It went from 12.94 to 12.62 um a side, which takes
24.6 fF off the differential tank by the kit's MIM model, against the coil's 24.4 fF.

The coil's own sign-off
~~~~~~~~~~~~~~~~~~~~~~~

The kit has no model for its inductor and Magic can't extract one, so the coil is signed off in
``signoff/ilona_coil.toml`` on its own extraction. The kit's KLayout LVS deck recognises the
drawing as an inductor2 and reads its sizes from the outline: w = 15 um, s = 5 um, nr_r = 2 from
its count of TopMetal2 pieces (the spiral with port P's lead, and port N's lead), and d = 152.2 um,
the outer width less the traces of nr_r turns. ``spice/ilona_coil.spice`` copies those readings.
The coil's own extraction is that device with the spiral's capacitance to substrate lumped at the
nearer port (96.8 and 97.7 fF). signoff needs it to hold at least half of Magic's capacitance,
and no bench simulates it. The ladder stands for the device in every simulation. The deck's
nr_r counts pieces, not turns, so LVS does not see a turn too few; the row coil_inductance does.

Tank model
----------

The model (``model/ilona_tank.va``) is i(v) = -I_lim tanh(G_neg v / I_lim) beside C_fixed. Its
parameters come from the ``model`` bench at its own corner. The top level's instances are split
into the core (tail, gm cell and the wiring between them) and the tank's load (array at code 0,
both buffers, the prescaler, the dummy load and the tank wiring). Each is driven across its tank
nodes by a floating differential sine at 2.45 GHz, so FOOT and TAIL are free to move at twice the
tank frequency as they do in the oscillator. The in-phase and quadrature fundamentals of the
current give conductance and capacitance at nine amplitudes from 20 to 1150 mV.

- G_neg is the core's conductance at 20 mV.
- The amplitude the transistors reach is where the core's conductance falls to the loss of the
  coil and the load at 1.0 pF (827 mV at typical against 829 mV in ``main``).
- I_lim gives the tanh's describing function the core's conductance at that amplitude.
- C_fixed is the core's and the load's capacitance at that amplitude.

The core's capacitance moves with amplitude, from 365 fF near 400 mV to 455 fF at 1 V at typical,
so it has to be read where the core runs. The tanh misses the measured conductances in between by
16 to 23% of G_neg, because the core's conductance falls almost linearly with amplitude. In the
first version of the bench, with 0.4 pF coupling capacitors, I_lim was fitted by least squares
over all amplitudes. That put the settled amplitude at 952 mV at typical, and the model ran 0.57
to 0.75% below the transistors. Taken at the balance point instead, the model runs within 0.41% of
the transistors at every corner (``signoff sim signoff/ilona.toml model`` at commit 2ffd545's
tree, worst at the slow corner and 0.8 pF).

The load's drive has no DC path of its own, so its midpoint is held at the core's common mode
through 1 Mohm. Left floating, it sat near ground and the array's off switches conducted on the
negative peaks (design review, F2).

Tank series resistance
----------------------

Magic extracts capacitance only, so until now nothing but the coil carried series resistance in
any run. ``ilona/tankres.py`` computes the resistance of each path that the tank current takes
from its drawn length and width and the target sheet resistance of the SG13G2 Process
Specification, section 2.13 (88 mohm/sq for Metal2 to Metal5, 18 for TopMetal1, 11 for
TopMetal2). Cuts take the targets of section 2.14 (9 ohm for Via1 to Via4, 2.2 ohm for TopVia1,
1.1 ohm for TopVia2). The array's buses, fixed-pair straps and bit feeds are measured on its GDS.
The gm cell's paths are computed from the parameters that ``layout/ilona_gm.tcl`` draws them
with: positions, widths and the cut count of each field. The route to the core and the
coil's leads are not drawn yet, so they are the planned ones: 60 um of Metal5, 10 um wide, and
20 um of TopMetal2 as wide as the coil's 15 um turns.

Each path counts with the square of the share of the tank current that it carries, which gives
the resistance in series with the coil that loses the same power. The shares are taken in the
start-up case of the margin row (1.2 pF, full code, fast corner), where the tank holds 2714 fF,
1/(w^2 L) at the margin bench's 2.2769 GHz. A bit draws its two MIMs in series, a fixed MIM its
own capacitance at 1.35 fF/um2 (cap_bcs), and the core 404 fF, of which the coupling capacitors
carry 69 fF (``margin`` bench, and a scratch AC run of the gm cell at the same corner). A bus piece
carries the shares of all the taps beyond it. The core counts with its capacitive share only. A
resistance R in front of a branch -G + jB changes its conductance by R(B^2 - G^2), so in front of
the core's negative conductance it adds gain rather than loss, and leaving that out errs on the
safe side.

We changed three things in the array (commit 9ed962c):

- The buses are doubled in TopMetal2 over the TopMetal1 and stitched by TopVia2 along their
  length, 6.8 mohm/sq together.
- TANKP and TANKN now sit at the top end of the buses, beside the fixed pair, where the coil's
  leads and the route from the core will land. The fixed pair's current runs 7 and 25 um of bus
  instead of 77 and 95 um.
- Each bit reached its MIM's top plate through one Via2, one Via3, one Via4 and one TopVia1 a
  side, about 30 ohm. Fields of 12, 18, 18 and 6 cuts bring that to 2.2 ohm with the strap.

With one cut a level, the gm cell's tank node was about 20 ohm a side from its Metal5 port label
to the drains: one Via4 and one Via3 under the label, then two Via2 cuts to each row's drain
track. At the peak that single cut carried the whole core current, about 4.3 mA, against the
0.4 mA that section 2.15 allows a Via1 to Via4 cut. A copy of the ``gm_cell`` circuit at the fast
corner and 2.277 GHz, with the merged netlist split at the verticals and a resistor a side
between the port and the drains (scratch decks, not kept), gave:

==============================  ============  ==========
Port to drains, each side       g_diff (mS)   C (fF)
==============================  ============  ==========
as extracted                    -10.79        404
9 ohm                           -11.56        516
18 ohm                          -12.12        668
==============================  ============  ==========

Up to 260 fF of apparent capacitance has no room under the fixed capacitance row. We therefore
gave every level change of the gm cell's tank nodes a field of cuts (commit 1d9c306):

- Each port label sits on a 7 by 7 field of Via4 over one of Via3, 49 cuts each.
- The Metal3 below the port spans both nodes' columns, 2.8 um, down to the outer row's drain
  track, and then runs on in the node's own column, 1.2 um wide, to the inner row. The two
  columns lie 0.4 um apart in the middle of the gap between the PMOS and NMOS pairs.
- Each drain track meets its column through 21 Via2 cuts (3 by 7), 42 a node. The fields lie
  beside the tracks in the gap, away from the axis, and not over the rows.
- The coupling capacitor's plate drops to Metal5 through 6 TopVia1 cuts, and the Metal5 strap
  from it to the port is 1 um wide instead of 0.5 um.
- TAIL and FOOT already reached each row's source track through 21 Via2 cuts, 42 a level, which
  the script now draws by count.

At 4.3 mA a Via3 or Via4 cut now carries 0.09 mA and a Via2 cut 0.10 mA. TAIL and FOOT carry at
most about 4.5 mA (fast corner), 0.11 mA a cut. Magic cuts a via area by its own rule, so the
script sizes each area for its count, and a count of the cuts in ``build/layout/ilona_gm.gds``
(scratch KLayout script, not kept) found exactly the counts above.

The table was printed by ``python3 -m ilona.tankres build/layout/ilona_array.gds`` at commit
ee69dfc. R is the sum over both tank nodes at 27 C.

===============================================  ===================  =============  ==========  ===============  =============  ======  ==============
Path                                             Layer                Length (um)    Width (um)  Squares or cuts  R, both (ohm)  Share   Weighted (ohm)
===============================================  ===================  =============  ==========  ===============  =============  ======  ==============
bus, port to fixed1                              TopMetal1+TopMetal2  6.07           3.50        1.73             0.024          0.2989  0.0021
bus, fixed1 to fixed0                            TopMetal1+TopMetal2  15.14          3.50        4.33             0.059          0.2149  0.0027
bus, fixed0 to bit3                              TopMetal1+TopMetal2  17.45          3.50        4.99             0.068          0.1308  0.0012
bus, bit3 to bit2                                TopMetal1+TopMetal2  19.30          3.50        5.51             0.075          0.0615  0.0003
bus, bit2 to bit1                                TopMetal1+TopMetal2  16.88          3.50        4.82             0.066          0.0266  0.0000
bus, bit1 to bit0                                TopMetal1+TopMetal2  16.78          3.50        4.79             0.065          0.0090  0.0000
bit0, TopMetal1 strap                            TopMetal1            17.23          3.24        5.32             0.191          0.0090  0.0000
bit0, TopVia1 cuts                               TopVia1              -              -           6 cuts           0.733          0.0090  0.0001
bit0, Via4 cuts                                  Via4                 -              -           18 cuts          1.000          0.0090  0.0001
bit0, Via3 cuts                                  Via3                 -              -           18 cuts          1.000          0.0090  0.0001
bit0, Via2 cuts                                  Via2                 -              -           12 cuts          1.500          0.0090  0.0001
bit1, TopMetal1 strap                            TopMetal1            14.83          3.24        4.58             0.165          0.0176  0.0001
bit1, TopVia1 cuts                               TopVia1              -              -           6 cuts           0.733          0.0176  0.0002
bit1, Via4 cuts                                  Via4                 -              -           18 cuts          1.000          0.0176  0.0003
bit1, Via3 cuts                                  Via3                 -              -           18 cuts          1.000          0.0176  0.0003
bit1, Via2 cuts                                  Via2                 -              -           12 cuts          1.500          0.0176  0.0005
bit2, TopMetal1 strap                            TopMetal1            10.66          3.24        3.29             0.118          0.0349  0.0001
bit2, TopVia1 cuts                               TopVia1              -              -           6 cuts           0.733          0.0349  0.0009
bit2, Via4 cuts                                  Via4                 -              -           18 cuts          1.000          0.0349  0.0012
bit2, Via3 cuts                                  Via3                 -              -           18 cuts          1.000          0.0349  0.0012
bit2, Via2 cuts                                  Via2                 -              -           12 cuts          1.500          0.0349  0.0018
bit3, TopMetal1 strap                            TopMetal1            1.73           3.24        0.53             0.019          0.0694  0.0001
bit3, TopVia1 cuts                               TopVia1              -              -           6 cuts           0.733          0.0694  0.0035
bit3, Via4 cuts                                  Via4                 -              -           18 cuts          1.000          0.0694  0.0048
bit3, Via3 cuts                                  Via3                 -              -           18 cuts          1.000          0.0694  0.0048
bit3, Via2 cuts                                  Via2                 -              -           12 cuts          1.500          0.0694  0.0072
fixed0, TopMetal1 strap                          TopMetal1            23.14 / 23.48  4.00        5.83             0.210          0.0841  0.0015
fixed1, TopMetal1 strap                          TopMetal1            23.14 / 23.48  4.00        5.83             0.210          0.0841  0.0015
route, core to the array's port end (planned)    Metal5               60.00          10.00       6.00             1.056          0.1489  0.0234
gm cell, Metal5 strap to the coupling capacitor  Metal5               19.58 / 21.08  1.00        20.33            3.578          0.0254  0.0023
gm cell, TopVia1 on the coupling capacitor       TopVia1              -              -           6 cuts           0.733          0.0254  0.0005
gm cell, Via4 under the port                     Via4                 -              -           49 cuts          0.367          0.1234  0.0056
gm cell, Via3 under the port                     Via3                 -              -           49 cuts          0.367          0.1234  0.0056
gm cell, Metal3 down to the outer row            Metal3               4.35           2.80        1.55             0.273          0.1234  0.0042
gm cell, Metal3 column on to the inner row       Metal3               7.20           1.20        6.00             1.056          0.0617  0.0040
gm cell, Via2 to both rows (in parallel)         Via2                 -              -           42 cuts          0.429          0.1234  0.0065
gm cell, Metal2 drain tracks (both rows)         Metal2               14.09 / 16.15  1.20        4.20             0.739          0.1234  0.0113
coil leads (planned)                             TopMetal2            20.00          15.00       1.33             0.029          1.0000  0.0293
Total                                                                                                                                    0.1295
===============================================  ===================  =============  ==========  ===============  =============  ======  ==============

The array's paths come to 0.037 ohm with the fixed pair of commit ea888f9 (0.043 ohm before it),
against 0.466 ohm before commit 9ed962c (0.376 ohm of it in the bits' single cuts and 0.085 ohm
in the TopMetal1 buses). The planned route and leads add 0.053 ohm and the gm cell 0.040 ohm,
0.130 ohm in all, which is within the budget of 0.15 ohm. The gm cell's cuts weigh 0.018 ohm,
against 0.62 ohm with one cut a level. Its largest item is now the Metal2 drain tracks
(0.011 ohm), which the 180 um NMOS pair has lengthened to 38.8 um.

The fields add little capacitance to the tank nodes. signoff's pex figure for the cell's wiring
went from 113.6 to 117.9 fF (``signoff run signoff/ilona_gm.toml`` at commit 86ce238, whose gm
cell 03a988a keeps, and at commit ee69dfc). In its netlist OUTP went from 37.8 to 40.5 fF and
OUTN from 37.4 to 40.0 fF, and the capacitance between the two from 6.9 to 7.6 fF. Both runs end
in SIGNOFF PASS, and the cell's conductance row reads -12.37 mS at the fast corner in both.
Scratch builds of the cell (not kept) read about 1.2 fF a node less with 2 rows in each Via2
field instead of 7, and 0.3 fF less with 5 by 5 port fields. The Metal1 cut-back over the rows,
by comparison, saves about 30 fF a node.

The top level now models each route between cells as a kit Rparasitic beside its cparasitic,
with the gm cell behind it on its own nodes (``GM_TANKP``, ``GM_TAIL`` and so on), and the model
bench counts the core's routes as part of the core. ``layout/split_bus.py`` writes the array's
extracted netlist with the buses split at each MIM and the bus pieces, fixed-pair straps and bit
feeds between them as Rparasitic resistors. It finds each MIM by the labelled switch nodes and
checks its size against the layout. signoff 1.6c refuses that netlist ("Xbus_p_fixed1 has 2
nodes, and Rparasitic is not defined", in the pex check of ``signoff/ilona_array.toml`` and in
the ``array`` bench of ``signoff/ilona.toml``), so the script is not in the build and every
configuration still simulates the unsplit array. Run by hand (scratch, not kept), the split
netlist shows what the configurations miss:

=================================================  ============  ============
Array at the slow corner, ``array`` bench deck     q_code15      q_bit3
=================================================  ============  ============
unsplit, as signoff runs it                        103.3         34.4
split, this layout                                 71.6          22.6
split, layout of commit 7281491                    18.1          4.4
=================================================  ============  ============

With the split array in the margin bench's full-code drive (fast corner, 20 mV), the start-up
margin reads 2.112 for this layout and 1.817 for the layout before, against 2.149 for both
unsplit. The layout before would thus have missed both the array's Q row and the start-up margin.

The whole-circuit benches therefore see the array's paths as one Rparasitic a side in front of the
array in the top level (``xfeed_arrayp`` and ``xfeed_arrayn``), sized to lose what the paths lose
in the start-up case: the array's weighted 0.0368 ohm over the square of its 0.299 share of the
tank current, 0.206 ohm a side. It is exact only in that case and errs on the lossy side at
lower codes, where the bits that it charges carry less current. The array's own bench still sees
the array unsplit, and the segmented model stands in ``signoff/pending`` with a 'tool:' reason.

The benches that signoff does run, before and after the array's fields and the routes:

=================================================  ==============  ==============
Figure                                             before          after
=================================================  ==============  ==============
startup_margin, fast (``margin``)                  2.1486          2.1493
c_fixed_pf, fast (``margin``)                      1.2204          1.2272
c_fixed_pf, slow (``tuning``)                      1.3673          1.3700
f at 1.0 pF, slow (``tuning``), GHz                2.4337          2.4322
f_ghz, typical (``main``)                          2.4616          2.4593
tail_vsd_mv, typical (``main``)                    341.0           335.5
pushing, slow (``pushing``), MHz/V                 72.39           70.79
=================================================  ==============  ==============

"Before" is ``signoff sim signoff/ilona.toml BENCH --corner CORNER`` at commit 7281491 (pushing
from CI of c171d08, the same circuit), and "after" the same commands at commit 4734ac4. The
route in front of the core raises its small-signal conductance from 10.908 to 10.976 mS and its
capacitance by 11 fF, as the rule above expects, so the margin holds. The TAIL and FOOT routes
take 5.5 mV from the tail's headroom at typical.

The gm cell's own straps and cuts now stand in the top level too. ``tankres`` prints them as
``gm_side_ohm``, 0.9016 ohm a side, the resistance that loses what the gm paths lose while it
carries the core's whole share of the tank current (0.1489). It is folded into the tank routes,
``xroute_tankp`` and ``xroute_tankn``, which now hold 0.528 + 0.902 = 1.43 ohm each, because the
model bench takes the core by instance name. The benches before and after the fields:

=================================================  ==============  ==============  ==============
Figure                                             before          fields          fields and R
=================================================  ==============  ==============  ==============
startup_margin, fast (``margin``)                  2.5360          2.5344          2.5431
c_fixed_pf, fast (``margin``)                      1.1736          1.1752          1.1824
g_neg_ms, fast (``margin``)                        12.797          12.797          12.990
c_fixed_pf, slow (``tuning``)                      1.2763                          1.2773
f at 1.0 pF, slow (``tuning``), GHz                2.4828                          2.4819
=================================================  ==============  ==============  ==============

Each figure is ``signoff sim signoff/ilona.toml BENCH --corner CORNER``. "Before" is commit
03a988a, "fields" is commit ee69dfc (the new cell with the tank routes at 0.528 ohm) and "fields
and R" is commit e375224. The fields alone add 1.6 fF to the fixed capacitance at the fast corner.
The resistance in front of the core adds another 7.2 fF and 0.19 mS of negative conductance, as
the rule above expects, so the start-up margin rises slightly.

Short frequency benches
-----------------------

The frequency benches start with EN high from the operating point and a 0.2 pC kick across the
tank, and judge the divided clock over a short settled window. The PMOS pair's gate bias (40 kohm
into about 0.5 pF) settles with a time constant near 20 ns, which sets how short a record can be. At
typical, on the schematics, the divided frequency was 2.5077 GHz between 8 and 20 ns, 2.5071 GHz
between 20 and 35 ns and 2.5067 GHz between 35 and 55 ns, against 2.5077 GHz from the earlier 100 ns
record started by EN. The amplitude grew from 747 to 757 mV over the same span. A window that
starts at 15 ns is therefore within about 1 MHz (0.04%) of the settled frequency. With the 0.8 pF
coupling capacitors and 40 kohm gate resistors, a 100 ns copy of ``main`` at typical (commit
2ffd545's tree) read 2.4619 GHz between 15 and 40 ns against 2.4611 GHz between 60 and 100 ns.
The frequency held, but pushing did not (start-up margin, above), so the gate resistors are now
18 kohm. The records are:

=============================  ===============================================================
Bench                          Record
=============================  ===============================================================
``main``, ``tuning``,          40 ns, judged from 15 ns, so that at least three divided edges
``drift``, ``division``        fall in the window down to 2.0 GHz
``pushing``                    70 ns, judged from 45 ns, since its figure is a difference of a
                               few megahertz and is judged settled
``trim``                       search runs of 20 ns, ranked by the tank's zero crossings from
                               12 ns, then the chosen code for 40 ns
``startup``                    a kicked reference of 70 ns (final amplitude from 40 ns), then
                               110 ns from EN low with the tank growing from noise alone
=============================  ===============================================================

A whole-circuit run costs about 2.2 CPU-seconds per nanosecond at typical on the merged netlists.
The seeded noise source steps every 10 ps and so holds the time step down. Without it a 40 ns run
took 46 s instead of 85 s, but its frequency read 4.3 MHz low, and with a 2 ps step limit it was
back to the noisy run's figure and its time. A looser ``reltol`` of 1e-3 in place of 1e-4 changed
neither the time nor the figures.

Failures met
------------

- The operating point failed at -40 C with gmin and source stepping. The stacked inner nodes of the
  TSPC stages are isolated by off devices whose leakage falls below the solver's tolerance when
  cold. Each stage got a weak keeper on QB (0.15/1 um), and every simulation runs with
  ``rshunt=1e12``. Its 1 pS per node is far below any junction's leakage.
- The drift bench ran both of its runs at 27 C. ``reset`` reads the deck's ``.temp`` again, so
  ``option temp`` must come after it.
- Sources that carry a corner's parameter into ``.control`` (sensor step, temperatures) read as
  empty. The deck's ``.save`` list left them out, and they are now saved.
- The drift bench's hot run still ran at the corner's own temperature, because ``$&hot`` found the
  saved node ``hot`` of the previous transient before the constant of that name. The constants
  now have names of their own and are read as ``$&const.temp_hot``.
- A final amplitude taken at the end of the enabled run itself would hide a slow tail recovery, so
  ``startup`` takes it from a reference run with EN high from the operating point.
- The buffer's least dividing amplitude was 200 mV with an L = 0.13 um second inverter, because of
  a 50 mV offset between the two trip points. The second inverter is now a quarter copy of the
  first (L = 0.2 um), and ``bufloop`` gives 80 mV at typical.
- In one of the eight mismatch samples at typical (sample 2 of ``main``), Newton, gmin and source
  stepping all failed and the operating point came from ngspice's transient fallback. The cause and
  fix are in the entry on the divider's state below.
- At the slow corner the buffer's first stage ran at about 23 uA and the chain divided only from
  600 mV of tank amplitude (``bufloop``). The resistor-loaded preamplifier (see above) fixed it.
- Array bits had a Q of 43 at typical and 31.5 at the slow corner with 12 um switches. They are now
  14 um per LSB (Q 51 and 36.5 in the ``array`` bench), and the off-state capacitance rose from
  53 to 59 fF.
- The binary weights came out uneven (bit 3 at 8.2 LSB), because the bias path and wiring do not
  scale with the bit. The capacitor sides are trimmed per bit, and every step now lies between
  22.4 and 22.7 fF at typical (``array`` bench).
- A shared common-mode node for the off switches drooped as bits turned on. Each switch node is now
  biased from its own tank node through 5 kohm and a small NMOS that conducts only while the bit
  is off.
- ``bufloop`` with a 45 ns division run reported that the chain does not divide even at 600 mV. The
  run held six divided edges after the 8 ns settling time, one short of the six periods that the
  check needs. The record is now long enough for the periods that it judges (44 ns for five).
- LVS found none of the rppd resistors. ``layout/extblock.py`` put EXTBlock over the resistor heads
  only, because Magic draws GatPoly just at the heads. It now covers body and heads. The gm cell's
  segmented gate resistors then left EXTBlock pieces 0.2 um apart (EXTB.b asks 0.31 um), so the
  script closes such gaps.
- With EN high from the operating point, mismatch sample 5 of ``main`` at typical fell back to
  ngspice's transient operating point (sample 2 did so before with EN low). With the prescaler
  replaced by a capacitor, plain gmin stepping converged at once. At DC the buffer holds the
  prescaler's clock at its self-biased mid level, where each TSPC stage is a ring of three
  inverters beside its keeper. The decks now give the divider's state as a starting guess and allow
  Newton 1000 iterations, and every sample of the eight converged without the fallback.
- CI of commit 4833867, with the prescaler's first stage changed, fell back to the transient
  operating point again in ``main``'s typical sample 3, and in ``bufloop``'s small-signal decks in
  slow samples 2 and 8, where signoff does not see it. In each of them the buffer held the clock
  near a rail, and with the clock high or low some of the divider's dynamic nodes sit behind off
  devices, tied to ground only by ngspice's ``rshunt`` of 1 Tohm. With ``rshunt`` at 1 Gohm the
  typical sample 3 converged by plain Newton from the starting guess and the small-signal deck of
  slow sample 8 by gmin stepping, and the whole circuit's benches now use that value.
- A planted loss of substrate ties in the gm cell could not trip LU.b: its four tie rows keep every
  N+ area within 6.3 um of a tie, and within 10 um with any one row gone. The layout fault is
  therefore planted in the tail, whose single tie strip serves a 96 um row.

- CI of commit cc73370 found that the prescaler stopped dividing in two of eight mismatch samples
  at the slow corner, in ``bufloop`` (even at 600 mV) and in ``division``. The first stage's output
  Q1 was high for 70 to 77% of its period, because QB1 rises one gate later than it falls and the
  output inverter was ratioed 2:1. Q1's short low phase is the time in which stage 2 precharges,
  and where mismatch made it shorter, stage 2's internal nodes drifted until it missed edges. In a
  copy of ``bufloop``'s division deck run for 60 ns at the slow corner with the kit's mismatch
  models, seeds 1 to 16 failed in 2 cases at 300 mV and in 5 at 600 mV. The first stage now has
  a 2 um QB pull-up and a 1:1 output inverter, which puts Q1's high time at 52 to 57%. The same
  deck then divided in all 16 seeds at 300 and at 600 mV, and in seeds 17 to 48 at 300 mV. A 1 um
  output NMOS alone gave 62 to 68%, also without a failure in seeds 1 to 16.
- The same CI run lost two of the eight slow samples of ``division`` with the message that the
  divider is not running. The divider ran. At 1.2 pF and full code the slow corner's tank runs at
  2.19 GHz, so the divided period is 7.3 ns, and the 20 ns window after settling held three rising
  edges or two, as the phase fell. The waveform check needs three. The records of ``main``,
  ``tuning``, ``drift``, ``division`` and ``trim``'s final run now end at 40 ns, which leaves three
  whole divided periods in the window down to 2.0 GHz. Run again with the internal nodes saved,
  sample 1 divided by exactly 16 at every stage.
- The start-up margin read 1.996 at the fast corner, and raising IBIAS to 140 uA for it broke
  pushing at the slow corner (94.95 MHz/V). The coupling capacitors were doubled instead, with
  IBIAS at 120 uA (see start-up margin above).
- The first version of ``counter_tb`` passed with the planted logic fault applied. Icarus 13
  returned an empty string from a ``?:`` on strings, so no failure was ever recorded. The
  testbench now uses if and else there, and it gives 29 failures with the fault.
- ``count`` read COUNT as unknown when rst_n started high, because the counter's flops clear only
  on a falling rst_n. The deck now starts rst_n low. A missing ``.vvp`` is reported by ngspice
  ("Unable to open input file") with exit 0 and the counter's outputs held low, so the bench
  fails only through its post script, which finds that DONE never rises.
- XSPICE instances cut ngspice's trtol to 1, which made ``count`` 35% slower. The deck sets
  ``xtrtol`` to 7, as the analog benches have it.
- In the counter's flow, bounding rst_n into clk_div's reset synchroniser at 5 ns left 0.11 ns,
  since the 4 ns input delay counts inside the bound. The bound is now one clk_ref period. A
  Metal3 clk_div pin on the west edge, in line with a power-ring via stack, took the detailed
  router 19 iterations to clear, so pins go on the north and south edges.
- On a fresh clone ``make sweep`` stopped because ``build/extracted/ilona_tail.merged.spice`` was
  missing. The target built only the schematic netlists, and neither it nor ``make crossings``
  built the tank model that every deck loads (``[spice] osdi``). Both now build the netlists, the
  drawn cells, their extraction and the model first, and ``make sweep`` ran through on a fresh
  clone.
- The coil calculator ended in a ZeroDivisionError for ``size --freq-ghz 1e-300``, where the
  skin-effect thickness rounds to zero, and returned a negative DC resistance at -400 C. Huge
  geometries (n = 1e150) gave inf or an OverflowError. It now rejects, with a SpiralError and
  exit 2 from the command line, a frequency outside 1 MHz to 1 THz, a temperature below absolute
  zero or below -236 C where TopMetal2's linear TC takes the resistivity to zero, a metal with no
  sheet resistance or thickness, and any figure that overflows.
- The tail delivered 79% of its programmed current at the slow corner while its headroom row
  passed, so pushing followed VDD. The mirror is now three times wider and its diode works at
  the tail's V_SD through RX (tail and core at the crossings, above).
- The gm cell's tank nodes reached their drains through one Via3 and one Via4 cut, and each bit of
  the array reached its MIM through one cut a level, about 18 and 30 ohm a side at the 9 ohm per
  cut of the SG13G2 Process Specification (section 2.14), and each cut carried several times its
  0.4 mA limit. Capacitance-only extraction never showed it. Both cells now have fields of cuts,
  and ``ilona/tankres.py`` counts them from the layout (tank series resistance, above).
- signoff refuses a cell netlist that carries the kit's Rparasitic, so the array's buses can't be
  simulated in segments. The top level carries them as one current-weighted resistor a side, and
  the segmented model stands in ``signoff/pending``.
- A Tcl error in a layout script left Magic's exit code at 0, and the build went on with the old
  GDS. The layout rule now removes the GDS before Magic runs, so a script that stops early fails.
- RX at 2.8 kohm lifted ``tail_ratio`` at the slow corner but ran the mirror to 1.34 times at ff
  devices, wcs passives and 85 C, where code 0 fell toward 2.43 GHz. RX stayed at 2.5 kohm and
  VB went down instead (design review, K2).
- The coil's first drawing left its inner end's via pad 2 um from the last step inward (TM2.b,
  two markers in the kit's deck). The clearance had been worked out for the end's upper corner
  but not its lower one. The script now places the steps inward from the room that both the
  lead and the inner pad need, and refuses a geometry that leaves none.
- The coil's ports first had their labels inside the IND marker, and LVS found no label on
  them, because the kit's deck takes all metal inside IND for the device. The leads now run 3 um
  past the marker, with the labels there and the inductor pins across its edge.
- ``ilona/rules.py`` found four TM2.bR spaces of 4.999 um between diagonal turns, where the
  diagonal edges had been rounded to the grid. Successive diagonal turns now step in by the
  pitch times the square root of 2 rounded up, and edge lines round toward their centre line.
- signoff took no figure from the first ``coil`` bench, since a command bench that names a cell
  must read ``$SIGNOFF_NETLIST``. The bench now reads the coil's port capacitances from it.
- With the coil's capacitance inside the coil, the ``margin`` bench's start-up frequency missed
  it and stood about 0.45% high, which overstated the margin by about 1%. The bench now drives
  the coil alone and adds its capacitance.
- The coil was first sized to 1.8 nH with an even current, at 216 um. A fresh review solved the
  filament currents at 2.4 GHz and found it 4 to 6% low there, enough for trim to run out of codes
  at the fastest crossing. The sum now solves the currents at 2.4 GHz and the coil is 222.2 um
  across (tank coil, above).
- The first ladder placed its nodes by length, and counted the inner end's own via pad as an
  underpass crossing (0 fF at 16 sections but 6 fF at 256) and the via junctions as TopMetal2.
  The nodes now follow the inductance, and junctions take no capacitance of their own.
- The bufloop bench's small-signal decks lost their operating point at sf devices, bcs passives,
  1.08 V and 85 C, a crossing new to the record (M10). They loaded each buffer with a whole
  prescaler, whose latches have no steady state at the buffer's mid level. They now load it with
  a copy of the prescaler's clock-input devices.

Counter
-------

The counter runs a 24-bit binary count in clk_div beside its Gray code, both registered, so the
Gray bus changes one bit per edge. Two flops on each Gray bit take it into clk_ref, and the
binary difference of two samples n_cycles periods apart is the count. Reset is asserted at once
and released through two flops in each domain, so with clk_div stopped its counter stays in
reset and reads 0. The flow bounds the Gray bus to one clk_div period (5 ns) with a maximum delay
and no hold check, rather than cutting the crossing, so that no sample can see a code two steps
old. Synthesis merges the top bits of the binary and the Gray count, which are equal.

``counter_tb`` drives the counter from a model of the divided clock with a seeded 15 ps jitter
on each half period, at divided tank frequencies from 2.0 to 2.7 GHz and gates from 1 to 65535
periods, across the 24-bit wrap, with n_cycles = 0, a stopped clock, START while DONE is high and
reset in mid-gate. Eight other slips, each applied once to a copy of the RTL (a count off by two,
DONE late, COUNT out of reset, a stuck top bit, and others) were each caught by it.
