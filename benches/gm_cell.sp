* ILONA-Tank gm cell: small-signal differential conductance at 2.4 GHz

.param itail=3.6m
.param vbias=0.096

vdd vdd 0 {vdd}
itail vdd tail {itail}
ctail tail 0 2p
rfoot foot 0 7
vvb vbsrc 0 {vbias}
rvb vbsrc vb 3.2k

* The bench inductor ties OUTP to OUTN at DC as the coil does, so the NMOS pair sets the
* common mode. It adds no conductance at 2.4 GHz, and its susceptance is taken out of b_diff.
lbias outp outn 1u

* 1 A of differential test current, into OUTP and out of OUTN
iprobe outn outp dc 0 ac 1

xdut tail foot vb outp outn 0 ilona_gm

.control
op
let vtail_mv = 1000*v(tail)
let vcm_mv = 500*(v(outp)+v(outn))
echo "vtail_mv = $&vtail_mv"
echo "vcm_mv = $&vcm_mv"
ac lin 1 2.4e9 2.4e9
let ydiff = 1/(v(outp)-v(outn))
let lbias_s = 1/(2*pi*2.4e9*1e-6)
let g_diff = 1000*real(ydiff)
let b_diff = 1000*(imag(ydiff)+lbias_s)
echo "g_diff_ms = $&g_diff"
echo "b_diff_ms = $&b_diff"
.endc
.end
