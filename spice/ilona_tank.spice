* ILONA-Tank top level
.include ilona_coil.spice
.include ilona_coil_model.spice

.subckt ilona_tank VDD VDDD VSS IBIAS EN B0 B1 B2 B3 TANKP TANKN CLKDIV
* CORE
xtail VDD IBIAS EN TAIL FOOT VB VSS ilona_tail
xgm GM_TAIL GM_FOOT GM_VB GM_TANKP GM_TANKN VSS ilona_gm

* TANK
xcoil TANKP TANKN ilona_coil
xarray ARRAY_TANKP ARRAY_TANKN B0 B1 B2 B3 VDD VSS ilona_array

* The array's buses, fixed-pair straps and bit feeds can't be split inside its extracted netlist
* (design notes, tank series resistance), so they stand here as one resistor a side that loses
* what they lose at 1.2 pF and full code: 0.0362 ohm weighted over the array's share of the tank
* current, 0.214 ohm a side (array_side_ohm of ilona/tankres.py). TopMetal1 and TopMetal2 take
* 3700 ppm/K.
xfeed_arrayp TANKP ARRAY_TANKP Rparasitic R=0.214 TC1=3.7e-3
xfeed_arrayn TANKN ARRAY_TANKN Rparasitic R=0.214 TC1=3.7e-3

* WIRING BETWEEN CELLS
* The drawn cells carry their own extracted wiring. These are the routes between them as
* planned: 60 um of Metal5, 10 um wide, for each tank node from the core to the array's port
* end, where the coil's leads land, 100 um of Metal4 for TAIL and 30 um for FOOT (tail to core),
* both 5 um wide, and 100 um of Metal2, 1 um wide, for VB. The capacitance is the kit's estimate
* and sits at the tail's or the tank's end. The resistance is the length in squares times the
* sheet resistance (SG13G2 Process Specification, section 2.13: 88 mohm/sq, 3500 ppm/K).
* The tank routes also hold the gm cell's own straps and cuts, which its extraction (capacitance
* only) leaves out: 0.9016 ohm a side at 27 C, gm_side_ohm of ilona/tankres.py.
xwire_tankp TANKP VSS cparasitic C=8f
xwire_tankn TANKN VSS cparasitic C=8f
xwire_tail TAIL VSS cparasitic C=10f
xwire_foot FOOT VSS cparasitic C=5f
xwire_vb VB VSS cparasitic C=10f
xroute_tankp TANKP GM_TANKP Rparasitic R=1.43 TC1=3.5e-3
xroute_tankn TANKN GM_TANKN Rparasitic R=1.43 TC1=3.5e-3
xroute_tail TAIL GM_TAIL Rparasitic R=1.76 TC1=3.5e-3
xroute_foot FOOT GM_FOOT Rparasitic R=0.528 TC1=3.5e-3
xroute_vb VB GM_VB Rparasitic R=8.8 TC1=3.5e-3

* DIVIDED CLOCK
xbufp VDDD TANKP CLKP VSS ilona_buffer
xbufn VDDD TANKN CLKN VSS ilona_buffer
xdiv VDDD CLKP CLKDIV VSS ilona_prescaler

* The TANKN buffer drives a copy of the prescaler's clock-input gates, so that both tank
* nodes see the same buffer load and the core stays balanced.
xdummy_p1 VDDD CLKN VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
xdummy_p2 VDDD CLKN VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
xdummy_n1 VSS CLKN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xdummy_n2 VSS CLKN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends ilona_tank
