* ILONA-Tank tank coil as drawn (layout/ilona_coil.py)
* The kit's LVS deck reads the drawn spiral as an inductor2 and measures w, s and d from its
* outline, and nr_r from its count of TopMetal2 pieces (the spiral with port P's lead, and port
* N's lead), so these are its readings of three turns of 15 um at 5 um, 222.2 um across. The kit
* has no model for the device, so the project's ladder stands for it (ilona_coil_model.spice).
* The substrate under the coil is the circuit's ground.
.subckt ilona_coil P N
XL1 P N 0 inductor2 w=15u s=5u d=152.2u nr_r=2
.ends ilona_coil
