* ILONA-Tank tail cell: tail current with TAIL held at the core's least headroom
.param tedge=100p

xdut vdd ibias en tail foot vb 0 ilona_tail
vvdd vdd 0 {vdd}

* BIAS CURRENT
iibias ibias 0 120u
ribias ibias 0 1meg

* ENABLE
ven ensrc 0 pulse(0 {vdd} 2n {tedge} {tedge} 1 2)
ren ensrc en 50

* CORE STAND-IN
vtail tail 0 {vdd-0.2}
rfoot foot 0 7

.control
set num_threads=1
save vtail#branch vb tg
tran 20p 60n

* AFTER THE ENABLE EDGE HAS SETTLED
meas tran itail avg i(vtail) from=40n to=60n
meas tran vbias avg v(vb) from=40n to=60n
let tail_ma = 1e3 * itail
let vb_mv = 1e3 * vbias
print tail_ma vb_mv
.endc
.end
