* ILONA-Tank top level
.include ilona_coil.spice

.subckt ilona_tank VDD VDDD VSS IBIAS EN B0 B1 B2 B3 TANKP TANKN CLKDIV
* CORE
xtail VDD IBIAS EN TAIL FOOT VB VSS ilona_tail
xgm TAIL FOOT VB TANKP TANKN VSS ilona_gm

* TANK
xcoil TANKP TANKN ilona_coil
xarray TANKP TANKN B0 B1 B2 B3 VDD VSS ilona_array

* WIRING BETWEEN CELLS
* The drawn cells carry their own extracted wiring. These are the kit's estimates for the
* routes between them: about 60 um of Metal5 for each tank node (core to array and coil),
* 100 um of Metal4 for TAIL and 30 um for FOOT (tail to core), 100 um of Metal2 for VB.
xwire_tankp TANKP VSS cparasitic C=8f
xwire_tankn TANKN VSS cparasitic C=8f
xwire_tail TAIL VSS cparasitic C=10f
xwire_foot FOOT VSS cparasitic C=5f
xwire_vb VB VSS cparasitic C=10f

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
