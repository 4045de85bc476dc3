ILONA-Tank drift: divided frequency at both ends of the temperature range, code 0, sensor at mid range

.param vsup={vdd} csens={csens_mid} b0=0 b1=0 b2=0 b3=0 en0=1 t_enable=5n
.include ilona_bench.spice
.include ../spice/ilona_tank.spice

.save v(tankp) v(tankn) v(clkdiv) i(vdd) i(vddd) v(cold) v(hot)
vcold cold 0 {temp_lo}
vhot hot 0 {temp_hi}
rcold cold 0 1meg
rhot hot 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
op
let cold_c = v(cold)
let hot_c = v(hot)
setplot const
let temp_cold = op1.cold_c
let temp_hot = op1.hot_c
reset
option temp = $&const.temp_cold
tran 2p 40n 0 5p
wrdata drift_cold v(tankp) v(tankn) v(clkdiv) i(vdd) i(vddd)
reset
option temp = $&const.temp_hot
tran 2p 40n 0 5p
wrdata drift_hot v(tankp) v(tankn) v(clkdiv) i(vdd) i(vddd)
.endc
.end
