* ILONA-Tank headroom: gate-source voltage of single core devices at 1 mA
.param iside=1m

* NMOS candidates, diode-connected
in1 0 dn1 {iside}
xn1 dn1 dn1 0 0 sg13_lv_nmos w=80u l=0.13u ng=16
in2 0 dn2 {iside}
xn2 dn2 dn2 0 0 sg13_lv_nmos w=80u l=0.2u ng=16
in3 0 dn3 {iside}
xn3 dn3 dn3 0 0 sg13_lv_nmos w=80u l=0.3u ng=16
in4 0 dn4 {iside}
xn4 dn4 dn4 0 0 sg13_lv_nmos w=80u l=0.5u ng=16

* PMOS candidates, diode-connected, body on source as in a well tied to TAIL
vsp sp 0 {vdd}
ip1 dp1 0 {iside}
xp1 dp1 dp1 sp sp sg13_lv_pmos w=80u l=0.13u ng=16
ip2 dp2 0 {iside}
xp2 dp2 dp2 sp sp sg13_lv_pmos w=80u l=0.2u ng=16
ip3 dp3 0 {iside}
xp3 dp3 dp3 sp sp sg13_lv_pmos w=160u l=0.13u ng=32

.control
set num_threads=1
op
let vgs_n13_mv = 1000*v(dn1)
let vgs_n20_mv = 1000*v(dn2)
let vgs_n30_mv = 1000*v(dn3)
let vgs_n50_mv = 1000*v(dn4)
let vsg_p13_mv = 1000*(v(sp)-v(dp1))
let vsg_p20_mv = 1000*(v(sp)-v(dp2))
let vsg_p13w_mv = 1000*(v(sp)-v(dp3))
let stack_dc_mv = vgs_n30_mv + vsg_p13_mv
let tail_left_dc_mv = 1000*v(sp) - stack_dc_mv
let psd_ac_mv = vsg_p13_mv - vgs_n30_mv
print vgs_n13_mv vgs_n20_mv vgs_n30_mv vgs_n50_mv
print vsg_p13_mv vsg_p20_mv vsg_p13w_mv
print stack_dc_mv tail_left_dc_mv psd_ac_mv
.endc
.end
