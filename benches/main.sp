ILONA-Tank main: frequency, supply current, amplitude and tail bias at code 0

.param vsup={vdd} csens={csens_mid} b0=0 b1=0 b2=0 b3=0 en0=1 t_enable=5n
.include ilona_bench.spice
.include ../spice/ilona_tank.spice

.save v(tankp) v(tankn) v(clkdiv) i(vdd) i(vddd) v(ibias) v(vdd) v(bias_value)
.save v(xdut.tail) v(xdut.foot) v(xdut.xgm.gp1) v(xdut.xgm.gp2) v(xdut.xtail.tg) v(b0) v(b3)
.save v(xdut.xarray.swp0) v(xdut.xarray.swn0) v(xdut.xarray.swp3) v(xdut.xarray.swn3)
.save v(xdut.xarray.bitn0) v(xdut.xarray.bitn3)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
tran 2p 40n 0 5p
wrdata main.txt v(tankp) v(tankn) v(clkdiv) i(vdd) i(vddd)

* tail bias, settled window
meas tran tail_v avg v(xdut.tail) from=15n to=40n
meas tran core_supply_a avg i(vdd) from=15n to=40n
meas tran ibias_v avg v(ibias) from=15n to=40n
let tail_vsd_mv = 1000*(v(vdd)[0] - tail_v)
let bias_in = v(bias_value)[0] + ibias_v/1meg
let tail_ratio = (-core_supply_a - bias_in)/(30.25*bias_in)
print tail_vsd_mv tail_ratio

* largest gate-to-channel voltage on core, tail and array devices
let vp = v(tankp)
let vn = v(tankn)
let stress_p1 = vecmax(abs(v(xdut.xgm.gp1) - v(xdut.tail)))
let stress_p2 = vecmax(abs(v(xdut.xgm.gp1) - vp))
let stress_p3 = vecmax(abs(v(xdut.xgm.gp2) - v(xdut.tail)))
let stress_p4 = vecmax(abs(v(xdut.xgm.gp2) - vn))
let stress_n1 = vecmax(abs(vn - v(xdut.foot)))
let stress_n2 = vecmax(abs(vp - v(xdut.foot)))
let stress_n3 = vecmax(abs(vp - vn))
let stress_t1 = vecmax(abs(v(xdut.xtail.tg) - v(xdut.tail)))
let stress_r1 = vecmax(abs(v(xdut.tail)))
let stress_a1 = vecmax(abs(v(b0) - v(xdut.xarray.swp0)))
let stress_a2 = vecmax(abs(v(b0) - v(xdut.xarray.swn0)))
let stress_a3 = vecmax(abs(v(b3) - v(xdut.xarray.swp3)))
let stress_a4 = vecmax(abs(v(b3) - v(xdut.xarray.swn3)))
let stress_a5 = vecmax(abs(v(xdut.xarray.bitn0) - v(xdut.xarray.swp0)))
let stress_a6 = vecmax(abs(v(xdut.xarray.bitn3) - v(xdut.xarray.swn3)))
let vstress_max_v = 0
foreach stress stress_p1 stress_p2 stress_p3 stress_p4 stress_n1 stress_n2 stress_n3 stress_t1 stress_r1 stress_a1 stress_a2 stress_a3 stress_a4 stress_a5 stress_a6
  let vstress_max_v = (vstress_max_v + $stress + abs(vstress_max_v - $stress))/2
end
print vstress_max_v
.endc
.end
