ILONA-Tank noise: Leeson estimate of phase noise at 1 MHz offset, from .noise and the coil model's Q

.param vsup={vdd} csens={csens_mid} b0=0 b1=0 b2=0 b3=0 en0=1 t_enable=5n
.param offset=1meg
.include ilona_bench.spice
.include ../spice/ilona_tank.spice

bkelvin kelvin 0 v=temper+273.15
bhenry coil_henry 0 v={ilona_coil_henry}
voffset offset 0 {offset}

.control
set num_threads=1
option method=gear reltol=1e-4

* amplitude and frequency of the running oscillator
tran 2p 45n 0 5p
let tank = v(tankp) - v(tankn)
meas tran amp_v max tank from=25n to=45n
meas tran edge_first when tank=0 rise=1 td=25n
meas tran edge_last when tank=0 rise=21 td=25n
let kelvin = v(kelvin)[0]
let offset = v(offset)[0]
let coil_henry = v(coil_henry)[0]
setplot const
let f0 = 20/(tran1.edge_last - tran1.edge_first)
let amp_v = tran1.amp_v
let kelvin = tran1.kelvin
let offset = tran1.offset
let coil_henry = tran1.coil_henry

* noise of every source across the tank, against the coil's own, at the operating point
noise v(tankp,tankn) inoise lin 1 $&f0 $&f0 1
let coil_onoise = "onoise_r.xdut.xcoil.xl1.rcoil"
let total_onoise = onoise_spectrum
let noise_factor = (total_onoise/coil_onoise)^2
let in_tank_pa_rthz = 1e12*inoise_spectrum/sqrt(noise_factor)

* coil Q at the oscillation frequency, with R and tc1 read from the coil's series resistor and L
* from the coil model. ngspice applies tc1 about TNOM, which is 27 C unless an option moves it.
let coil_ohm = @r.xdut.xcoil.xl1.rcoil[resistance]*(1 + @r.xdut.xcoil.xl1.rcoil[tc1]*(@r.xdut.xcoil.xl1.rcoil[temp] - 27))
let coil_q = 2*pi*const.f0*const.coil_henry/coil_ohm

* Leeson, with the tank power in that Q's parallel resistance
let tank_ohm = coil_q*2*pi*const.f0*const.coil_henry
let signal_w = (const.amp_v/sqrt(2))^2/tank_ohm
let pn_1mhz_dbc = 10*log10(2*noise_factor*1.380649e-23*kelvin/signal_w*(1 + (const.f0/(2*coil_q*offset))^2))
let f0_ghz = const.f0/1e9
print f0_ghz noise_factor in_tank_pa_rthz coil_q pn_1mhz_dbc
.endc
.end
