ILONA-Tank tuning: divided frequency over the sensor range at code 0

.param vsup={vdd} csens={csens_lo} b0=0 b1=0 b2=0 b3=0 en0=1 t_enable=5n
.include ilona_bench.spice
.include ../spice/ilona_tank.spice

.save v(tankp) v(tankn) v(clkdiv) i(vdd) i(vddd) v(step) v(first)
vstep step 0 {(csens_hi - csens_lo)/4}
vfirst first 0 {csens_lo}
rstep step 0 1meg
rfirst first 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
op
let sensor_step = v(step)
let sensor_first = v(first)
setplot const
let sensor_step = op1.sensor_step
let sensor_first = op1.sensor_first
foreach point 0 1 2 3 4
  let sensor = sensor_first + $point*sensor_step
  alterparam csens = $&sensor
  reset
  tran 2p 40n 0 5p
  wrdata tuning_$point v(tankp) v(tankn) v(clkdiv) i(vdd) i(vddd)
end
.endc
.end
