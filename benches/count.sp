ILONA-Tank count: the counter co-simulated in Icarus on the divided clock of the whole circuit

.param vsup={vdd} csens={csens_mid} b0=0 b1=0 b2=0 b3=0 en0=1 t_enable=5n
.include ilona_bench.spice
.include ../spice/ilona_tank.spice

* REFERENCE CLOCK, RESET AND START
* 50 ohm drivers with 100 ps edges. Reference edges cross mid-supply at 1 ns + k x 20 ns, and
* rst_n rises before the first. The reference domain leaves reset at the second edge, so the
* third (41 ns) is the first that samples the Gray count. START therefore rises at the falling
* edge at 71 ns, and E0 is the fifth edge (81 ns), whose count was sampled at 41 ns.
vref ref_drive 0 pulse(0 {vsup} 0.95n 100p 100p 9.9n 20n)
rref ref_drive clk_ref 50
cref clk_ref 0 10f
vrst rst_drive 0 pulse(0 {vsup} 0.25n 100p 100p 1 2)
rrst rst_drive rst_n 50
crst rst_n 0 10f
vstart start_drive 0 pulse(0 {vsup} 70.95n 100p 100p 1 2)
rstart start_drive start 50
cstart start 0 10f

* COUNTER
* The gate is one reference period (n_cycles = 1), so DONE rises at the sixth edge (101 ns).
* A gate of two periods would lengthen the record to 121 ns.
.model cmos_input adc_bridge in_low={vsup/2} in_high={vsup/2} rise_delay=10p fall_delay=10p
aclocks [clk_ref rst_n clkdiv start] [clk_ref_d rst_n_d clkdiv_d start_d] cmos_input

.model tie_low d_pulldown
.model tie_high d_pullup
alow gate_low tie_low
ahigh gate_high tie_high

.model ilona_counter d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/cosim/ilona_counter_cosim.vvp"]
acounter
+ [clk_ref_d rst_n_d clkdiv_d start_d
+  gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+  gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_high]
+ [count_d23 count_d22 count_d21 count_d20 count_d19 count_d18 count_d17 count_d16
+  count_d15 count_d14 count_d13 count_d12 count_d11 count_d10 count_d9 count_d8
+  count_d7 count_d6 count_d5 count_d4 count_d3 count_d2 count_d1 count_d0 done_d]
+ ilona_counter

* RECORDED OUTPUTS
* Logic levels are recorded as 0 and 1 V, and COUNT as one node whose voltage is its value.
.model record_level dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p
arecord
+ [count_d0 count_d1 count_d2 count_d3 count_d4 count_d5 count_d6 count_d7
+  count_d8 count_d9 count_d10 count_d11 count_d12 count_d13 count_d14 count_d15
+  count_d16 count_d17 count_d18 count_d19 count_d20 count_d21 count_d22 count_d23 done_d]
+ [c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 done]
+ record_level
bcount count 0 v=v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5) + 64*v(c6)
+ + 128*v(c7) + 256*v(c8) + 512*v(c9) + 1024*v(c10) + 2048*v(c11) + 4096*v(c12)
+ + 8192*v(c13) + 16384*v(c14) + 32768*v(c15) + 65536*v(c16) + 131072*v(c17)
+ + 262144*v(c18) + 524288*v(c19) + 1048576*v(c20) + 2097152*v(c21) + 4194304*v(c22)
+ + 8388608*v(c23)

.save v(clkdiv) v(clk_ref) v(start) v(count) v(done)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4

* XSPICE instances cut trtol to 1 unless xtrtol is set. The default of 7 is kept, as in the
* frequency benches, which saves a quarter of the run time.
set xtrtol=7
tran 2p 101.5n 0 5p
wrdata count.txt v(clkdiv) v(clk_ref) v(start) v(count) v(done)
.endc
.end
