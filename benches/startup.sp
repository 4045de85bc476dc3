ILONA-Tank startup: enable to 90% of final amplitude, sensor at the top of its range, full code

.param vsup={vdd} csens={csens_hi} b0=1 b1=1 b2=1 b3=1 en0=1 t_enable=5n
.include ilona_bench.spice
.include ../spice/ilona_tank.spice

.save v(tankp) v(tankn) v(clkdiv) i(vdd) i(vddd) v(xdut.xtail.tg)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4

* reference: EN high from the operating point and a kick, so no enable step reaches the tail
* gate and the amplitude is final from about 40 ns
tran 2p 70n 0 5p
wrdata startup_ref.txt v(tankp) v(tankn) v(clkdiv) i(vdd) i(vddd)

* enabled: tail bias settled with EN low, then EN rises, and the tank grows from its noise alone
alterparam en0=0
alterparam ikick=0
reset
tran 2p 110n 0 5p
wrdata startup_en.txt v(tankp) v(tankn) v(clkdiv) i(vdd) i(vddd)
meas tran gate_before find v(xdut.xtail.tg) at=4n
meas tran gate_after find v(xdut.xtail.tg) at=109n
let tail_step_mv = 1000*abs(gate_after - gate_before)
print tail_step_mv
.endc
.end
