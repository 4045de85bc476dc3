* ILONA-Tank prescaler: divide-by-16 at a square clock through 50 ohm, 100 ps edges
.param tedge=100p

* INSTANCES, ONE PER INPUT FREQUENCY
vdd20 vdd20 0 {vdd}
vclk20 src20 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/2.0g-tedge} {1/2.0g})
rclk20 src20 clk20 50
xdiv20 vdd20 clk20 out20 0 ilona_prescaler
cl20 out20 0 10f

vdd25 vdd25 0 {vdd}
vclk25 src25 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/2.5g-tedge} {1/2.5g})
rclk25 src25 clk25 50
xdiv25 vdd25 clk25 out25 0 ilona_prescaler
cl25 out25 0 10f

vdd28 vdd28 0 {vdd}
vclk28 src28 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/2.8g-tedge} {1/2.8g})
rclk28 src28 clk28 50
xdiv28 vdd28 clk28 out28 0 ilona_prescaler
cl28 out28 0 10f

* MID-SUPPLY REFERENCE FOR THE EDGES
vhalf half 0 {vdd/2}

.control
set num_threads=1
option method=gear reltol=1e-4
tran 2p 60n

* OUT PERIOD OVER FOUR CYCLES AFTER START-UP
meas tran ta20 when v(out20)=v(half) rise=2
meas tran tb20 when v(out20)=v(half) rise=6
meas tran ta25 when v(out25)=v(half) rise=2
meas tran tb25 when v(out25)=v(half) rise=6
meas tran ta28 when v(out28)=v(half) rise=2
meas tran tb28 when v(out28)=v(half) rise=6
meas tran idd25 avg i(vdd25) from=10n to=60n

let ratio_2g0 = (tb20 - ta20) / 4 * 2.0e9
let ratio_2g5 = (tb25 - ta25) / 4 * 2.5e9
let ratio_2g8 = (tb28 - ta28) / 4 * 2.8e9
let fout_2g5_mhz = 4 / (tb25 - ta25) / 1e6
let idd_2g5_ua = -1e6 * idd25
print ratio_2g0 ratio_2g5 ratio_2g8 fout_2g5_mhz idd_2g5_ua
.endc
.end
