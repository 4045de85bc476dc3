ILONA-Tank division: the divider at the least tank amplitude, sensor at the top of its range, full code

.param vsup={vdd} csens={csens_hi} b0=1 b1=1 b2=1 b3=1 en0=1 t_enable=5n
.include ilona_bench.spice
.include ../spice/ilona_tank.spice

.save v(tankp) v(tankn) v(clkdiv) i(vdd) i(vddd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
tran 2p 40n 0 5p
wrdata division.txt v(tankp) v(tankn) v(clkdiv) i(vdd) i(vddd)
.endc
.end
