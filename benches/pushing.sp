ILONA-Tank pushing: divided frequency at the low and high supply, code 0, sensor at the bottom of its range

* supply 0 is the corner's own, 1 and 2 the low and high pushing supplies
.param supply=1
.param vsup={supply == 1 ? vpush_lo : (supply == 2 ? vpush_hi : vdd)}
.param csens={csens_lo} b0=0 b1=0 b2=0 b3=0 en0=1 t_enable=5n
.include ilona_bench.spice
.include ../spice/ilona_tank.spice

.save v(tankp) v(tankn) v(clkdiv) i(vdd) i(vddd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
foreach supply 0 1 2
  alterparam supply = $supply
  reset
  tran 2p 70n 0 5p
  wrdata pushing_$supply v(tankp) v(tankn) v(clkdiv) i(vdd) i(vddd)
end
.endc
.end
