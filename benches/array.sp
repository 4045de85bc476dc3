* ILONA-Tank array: differential capacitance and Q at 2.4 GHz over all 16 codes
.param code=0 vcm=0.45
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}

xdut tankp tankn b0 b1 b2 b3 vdd 0 ilona_array
vvdd vdd 0 {vdd}

* TANK DRIVE
vcm cm 0 {vcm}
rbiasp cm tankp 10meg
rbiasn cm tankn 10meg
vdiff drive tankn dc 0 ac 1
rdiff drive tankp 50

* CODE
vb0 b0s 0 {bit0*vdd}
vb1 b1s 0 {bit1*vdd}
vb2 b2s 0 {bit2*vdd}
vb3 b3s 0 {bit3*vdd}
rb0 b0s b0 50
rb1 b1s b1 50
rb2 b2s b2 50
rb3 b3s b3 50

.control
set num_threads=1

* CODE SWEEP
setplot new
set results = $curplot
let cdiff = vector(16)
let gdiff = vector(16)
let code = 0
while code < 16
  alterparam code = $&code
  reset
  ac lin 1 2.4e9 2.4e9
  let y = -i(vdiff)/(v(tankp)-v(tankn))
  let cval = imag(y)/(2*pi*2.4e9)
* drop the 20 meg of the two bias resistors from the conductance
  let gval = real(y) - 5e-8
  set acplot = $curplot
  setplot $results
  let cdiff[code] = {$acplot}.cval
  let gdiff[code] = {$acplot}.gval
  let code = code + 1
end

* FIGURES
let omega = 2*pi*2.4e9
let step = 1e15*(cdiff[1,15] - cdiff[0,14])
let c_code0_ff = 1e15*cdiff[0]
let c_code15_ff = 1e15*cdiff[15]
let lsb_ff = 1e15*(cdiff[1] - cdiff[0])
let step_min_ff = vecmin(step)
let step_max_ff = vecmax(step)
let q_code0 = omega*cdiff[0]/gdiff[0]
let q_code15 = omega*cdiff[15]/gdiff[15]
let rp_code0_ohm = 1/gdiff[0]
let rp_code15_ohm = 1/gdiff[15]
let q_bit0 = omega*(cdiff[1] - cdiff[0])/(gdiff[1] - gdiff[0])
let q_bit1 = omega*(cdiff[2] - cdiff[0])/(gdiff[2] - gdiff[0])
let q_bit2 = omega*(cdiff[4] - cdiff[0])/(gdiff[4] - gdiff[0])
let q_bit3 = omega*(cdiff[8] - cdiff[0])/(gdiff[8] - gdiff[0])
print c_code0_ff
print lsb_ff
print c_code15_ff
print step_min_ff
print step_max_ff
print q_code0
print q_code15
print rp_code0_ohm
print rp_code15_ohm
print q_bit0
print q_bit1
print q_bit2
print q_bit3
.endc
.end
