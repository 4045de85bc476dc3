* ILONA-Tank testbench fixture: supplies, bias, enable, offset code, sensor and load
.param ibias=120u inoise_sigma=1.7u ikick=1m

* SUPPLIES AND BIAS
vdd vdd 0 {vsup}
vddd vddd 0 {vsup}
ibias ibias 0 {ibias}
rbias ibias 0 1meg
vbias_value bias_value 0 {ibias}
rbias_value bias_value 0 1meg

* ENABLE AND CODE, 50 ohm drivers with 100 ps edges
ven en_drive 0 pulse({en0*vsup} {vsup} {t_enable} 100p 100p 1 2)
ren en_drive en 50
vb0 b0_drive 0 {b0*vsup}
rb0 b0_drive b0 50
vb1 b1_drive 0 {b1*vsup}
rb1 b1_drive b1 50
vb2 b2_drive 0 {b2*vsup}
rb2 b2_drive b2 50
vb3 b3_drive 0 {b3*vsup}
rb3 b3_drive b3 50

* SENSOR AND START-UP NOISE
* The seeded current stands for the tank's own thermal noise, 7.4 pA/rtHz at typical (noise
* bench, in_tank_pa_rthz). Held for 10 ps steps it needs sigma = 7.4p / sqrt(2 x 10 ps) = 1.7 uA.
csens tankp tankn {csens}
inoise tankp tankn dc 0 ac 1 trrandom(2 10p 0 {inoise_sigma} 0)

* A frequency bench starts with EN high from the operating point and kicks the tank with
* 0.2 pC (about 90 mV across 2.2 pF), so the oscillation grows from a known size and the
* record can be short. Start-up benches set ikick=0 and grow from the seeded noise alone.
ikick tankp tankn pulse(0 {ikick} 0.5n 50p 50p 200p 1)

* DIVIDER STATE
* At DC the buffer holds the prescaler's clock at its self-biased mid level, where each TSPC
* stage is a ring of three inverters beside its keeper, and Newton from zero wanders between
* their states. A consistent divider state is given as the starting guess, and Newton gets
* 1000 iterations, so no mismatch sample falls back to a transient operating point.
.nodeset v(xdut.xdiv.q1)=0 v(xdut.xdiv.qb1)=1.2 v(xdut.xdiv.q2)=0 v(xdut.xdiv.qb2)=1.2
.nodeset v(xdut.xdiv.q3)=0 v(xdut.xdiv.qb3)=1.2 v(xdut.xdiv.q4)=0 v(xdut.xdiv.qb4)=1.2
.option itl1=1000

* DEVICE AND COUNTER LOAD
xdut vdd vddd 0 ibias en b0 b1 b2 b3 tankp tankn clkdiv ilona_tank
cload clkdiv 0 10f
