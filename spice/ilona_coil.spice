* ILONA-Tank tank coil, lumped
* L and R come from the coil calculator (python3 -m ilona.spiral size): 1.8 nH, and the
* series R that gives the design Q of 10 at 2.4 GHz (the calculator's metal-only Q is higher,
* since it leaves out substrate and via loss). R carries TopMetal2's 3800 ppm/K about 27 C
* (SG13G2 Process Specification, section 2.13).
.subckt ilona_coil P N
lcoil P mid 1.8n
rcoil mid N 2.714 tc1=3.8e-3
.ends ilona_coil
