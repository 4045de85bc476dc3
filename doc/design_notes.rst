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

Enable
------

Steering the tail current with PMOS switches at the tail's drain does not work at 1.08 V: the
switch's source sits near 0.7 V, so with its gate at 0 V it has well under 0.2 V of overdrive at the
slow corner. We switch the feet instead. The core's NMOS sources meet at FOOT, and an NMOS switch
(gate at VDD when on) ties FOOT to VSS while EN is high. A replica stack hangs from TAIL with its
own foot switch, on while EN is low. The replica is twice the core's PMOS and NMOS, so it runs at the
core's current density, and TAIL holds the same voltage in both states.
