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
  stepping all failed and the operating point came from ngspice's transient fallback. The figures
  of that sample agree with the others, but a divider node may start unsettled. This stays open:
  the prescaler's stacked nodes are the first suspects, as at -40 C.
- At the slow corner the buffer's first stage runs at about 23 uA and the chain divides only from
  600 mV of tank amplitude (``bufloop``). The tank swings well above that there, but the margin is
  thin, and a current-biased first stage is the next step.
- Array bits had a Q of 43 at typical and 31.5 at the slow corner with 12 um switches. They are now
  14 um per LSB (Q 51 and 36.5 in the ``array`` bench), and the off-state capacitance rose from
  53 to 59 fF.
- The binary weights came out uneven (bit 3 at 8.2 LSB), because the bias path and wiring do not
  scale with the bit. The capacitor sides are trimmed per bit, and every step now lies between
  22.4 and 22.7 fF at typical (``array`` bench).
- A shared common-mode node for the off switches drooped as bits turned on. Each switch node is now
  biased from its own tank node through 5 kohm and a small NMOS that conducts only while the bit
  is off.
