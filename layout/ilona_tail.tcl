set top ilona_tail_parts
drc off

set rx_length 9.62  ;# RX, 2.5 kohm from the diode's drain XD to IBIAS
set rvb_length 2.4  ;# RVB, 0.62 kohm

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Cut area with both metals grown around it
proc via {type x1 y1 x2 y2} {
    set metals [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}} $type]
    foreach metal $metals {
        rect $metal [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    }
    rect $type $x1 $y1 $x2 $y2
}

# Stack from Metal(from) up to Metal(to) on one cut area
proc stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        if {$level < 5} {
            via via$level $x1 $y1 $x2 $y2
        } else {
            rect m5 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
            rect m6 [expr {$x1 - 0.42}] [expr {$y1 - 0.42}] [expr {$x2 + 0.42}] [expr {$y2 + 0.42}]
            rect via5 $x1 $y1 $x2 $y2
        }
    }
}

# The generators always draw at the origin, so each device is drawn into a cell of its own,
# placed by its origin and flattened into ilona_tail at the end.
proc device {name kind params x y} {
    global top
    load $name -quiet
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] {doports 0} $params]
    load $top -quiet
    box [um $x] [um $y] [um $x] [um $y]
    getcell $name child 0 0
}

proc mos {name kind w l nf conn x y {top_gate 1}} {
    set params [list w $w l $l nf $nf conn_gates $conn viagate 0 viasrc 0 viadrn 0 \
        topc $top_gate botc [expr {1 - $top_gate}]]
    device $name $kind $params $x $y
}

proc tap {contact diffusion x1 y1 x2 y2} {
    rect $diffusion [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect m1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect $contact $x1 $y1 $x2 $y2
}

proc pin {name layer x1 y1 x2 y2 {port 1}} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    if {$port} {
        select area label
        port make
        select clear
    }
}

load $top -quiet

# ---------------------------------------------------------------------------------------
# MIRROR: tail MT, diode MD and bias MB share a 4/0.5 um finger in one VDD n-well, in nine
# rows. Fingers pair on a shared drain, so rows are written as finger patterns: X dummy,
# T tail, D diode, B bias. The three middle rows hold the 12 diode and 3 bias fingers
# symmetric about the array's centre, and their diffusion breaks beside each single bias finger.
# ---------------------------------------------------------------------------------------

set pitch 0.88
set xc 22.0
set row_pitch 9.5
set full X[string repeat T 42]X
set half [string repeat T 18]
set left_x [expr {$xc - 0.44 - 11 * $pitch}]
set right_x [expr {$xc + 0.44 + 11 * $pitch}]
set rows {}
for {set index 1} {$index <= 9} {incr index} {
    set y0 [expr {-10.0 - ($index - 1) * $row_pitch}]
    switch $index {
        4 {
            lappend rows [list r4a $y0 $left_x X${half}DDB] [list r4b $y0 $right_x XDD${half}X]
        }
        5 {
            lappend rows [list r5a $y0 [expr {$left_x - $pitch}] X${half}DDX] [list r5b $y0 $xc B] \
                [list r5c $y0 [expr {$right_x + $pitch}] XDD${half}X]
        }
        6 {
            lappend rows [list r6a $y0 $left_x X${half}DDX] [list r6b $y0 $right_x BDD${half}X]
        }
        default {
            lappend rows [list r$index $y0 $xc $full]
        }
    }
}
set y_last $y0
set net_of {X VDD T TAIL D XD B VB}
set tg_left -7.2
set vdd_left -5.5
set tail_right 48.5
set row_left {}
set row_right {}
set stubs {}
set diode_rows {}
set diode_reach 0.0

foreach row $rows {
    lassign $row name y0 x0 pattern
    set nf [string length $pattern]
    mos mirror_$name sg13_lv_pmos 4 0.5 $nf 0 $x0 $y0
    set first [expr {$x0 - $nf / 2.0 * $pitch}]
    set last [expr {$x0 + $nf / 2.0 * $pitch}]
    set base [string range $name 0 1]
    if {![dict exists $row_left $base] || $first < [dict get $row_left $base]} {
        dict set row_left $base $first
        dict set row_y $base $y0
    }
    if {![dict exists $row_right $base] || $last > [dict get $row_right $base]} {
        dict set row_right $base $last
    }
    if {[string first D $pattern] >= 0 && [lsearch $diode_rows $y0] < 0} {
        lappend diode_rows $y0
    }

    # Source and drain columns down to their buses
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$first + $k * $pitch}]
        if {$k % 2} {
            set net VDD
        } else {
            # A drain inside the row is shared by a pair of one kind
            set finger [expr {$k < $nf ? $k : $k - 1}]
            set net [dict get $net_of [string index $pattern $finger]]
        }
        switch $net {
            VDD {
                rect m1 [expr {$x - 0.13}] [expr {$y0 - 5.0}] [expr {$x + 0.13}] [expr {$y0 - 2.0}]
                via via1 [expr {$x - 0.1}] [expr {$y0 - 4.9}] [expr {$x + 0.1}] [expr {$y0 - 3.9}]
            }
            TAIL {
                rect m1 [expr {$x - 0.13}] [expr {$y0 - 3.5}] [expr {$x + 0.13}] [expr {$y0 - 2.0}]
                via via1 [expr {$x - 0.1}] [expr {$y0 - 3.4}] [expr {$x + 0.1}] [expr {$y0 - 2.4}]
            }
            default {
                # XD and VB leave through the channel below the row
                rect m1 [expr {$x - 0.13}] [expr {$y0 - 6.15}] [expr {$x + 0.13}] [expr {$y0 - 2.0}]
                via via1 [expr {$x - 0.1}] [expr {$y0 - 5.925}] [expr {$x + 0.1}] [expr {$y0 - 5.725}]
                rect m2 [expr {$x - 0.3}] [expr {$y0 - 6.1}] [expr {$x + 0.3}] [expr {$y0 - 5.55}]
                via via2 [expr {$x - 0.1}] [expr {$y0 - 5.925}] [expr {$x + 0.1}] [expr {$y0 - 5.725}]
                lappend stubs $net $x $y0
            }
        }
    }

    # Gates
    for {set i 0} {$i < $nf} {incr i} {
        set g [expr {$first + ($i + 0.5) * $pitch}]
        set type [string index $pattern $i]
        set y1 [expr {$y0 + 2.045}]
        set y2 [expr {$y0 + 2.345}]
        switch $type {
            T - B {
                rect m1 [expr {$g - 0.23}] $y1 [expr {$g + 0.23}] $y2
                via via1 [expr {$g - 0.1}] [expr {$y0 + 2.095}] [expr {$g + 0.1}] [expr {$y0 + 2.295}]
            }
            X {
                # Tied to its outer drain, which is on VDD
                set d [expr {$i == 0 ? $g - $pitch / 2 : $g + $pitch / 2}]
                rect m1 [expr {min($d, $g) - 0.23}] $y1 [expr {max($d, $g) + 0.23}] $y2
                rect m1 [expr {$d - 0.13}] [expr {$y0 + 1.7}] [expr {$d + 0.13}] $y2
            }
            D {
                # Both gates of the pair, up past the TG bus to the row's IBIAS line
                if {$i % 2 == 0} {
                    set d [expr {$g - $pitch / 2}]
                    rect m1 [expr {$d - 0.67}] $y1 [expr {$d + 0.67}] $y2
                    rect m1 [expr {$d - 0.13}] $y1 [expr {$d + 0.13}] [expr {$y0 + 2.95}]
                    set diode_reach [expr {max($diode_reach, abs($d - $xc))}]
                }
            }
        }
    }
}

# Row buses: TG above each row, TAIL and VDD below it
foreach base [dict keys $row_y] {
    set y0 [dict get $row_y $base]
    set left [dict get $row_left $base]
    set right [dict get $row_right $base]
    rect m2 $tg_left [expr {$y0 + 2.045}] [expr {$right + 0.3}] [expr {$y0 + 2.395}]
    rect m2 [expr {$left - 0.3}] [expr {$y0 - 3.5}] $tail_right [expr {$y0 - 2.3}]
    rect m2 $vdd_left [expr {$y0 - 5.0}] [expr {$right + 0.3}] [expr {$y0 - 3.8}]
    via via2 [expr {$tg_left + 0.2}] [expr {$y0 + 2.12}] [expr {$tg_left + 0.8}] [expr {$y0 + 2.32}]
    via via2 [expr {$vdd_left + 0.3}] [expr {$y0 - 4.9}] [expr {$vdd_left + 3.7}] [expr {$y0 - 3.9}]
    via via2 [expr {$tail_right - 3.7}] [expr {$y0 - 3.4}] [expr {$tail_right - 0.3}] [expr {$y0 - 2.4}]
}

# N-well ties under the VDD buses of the rows without drain stubs
foreach base {r1 r2 r3 r7 r8 r9} {
    set y0 [dict get $row_y $base]
    tap nsc nsd [expr {[dict get $row_left $base] + 0.2}] [expr {$y0 - 4.6}] \
        [expr {[dict get $row_right $base] - 0.2}] [expr {$y0 - 4.2}]
}
rect nwell 0.0 [expr {$y_last - 5.4}] 44.0 -7.1

# IBIAS lines above the diode rows, Metal3 risers at both ends clear of the XD risers
set ibias_x [list [expr {$xc - $diode_reach - 1.4}] [expr {$xc + $diode_reach + 1.4}]]
foreach y0 $diode_rows {
    rect m1 [expr {[lindex $ibias_x 0] - 0.3}] [expr {$y0 + 2.65}] [expr {[lindex $ibias_x 1] + 0.3}] [expr {$y0 + 2.95}]
    foreach x $ibias_x {
        via via1 [expr {$x - 0.1}] [expr {$y0 + 2.7}] [expr {$x + 0.1}] [expr {$y0 + 2.9}]
        rect m2 [expr {$x - 0.3}] [expr {$y0 + 2.65}] [expr {$x + 0.3}] [expr {$y0 + 2.95}]
        via via2 [expr {$x - 0.1}] [expr {$y0 + 2.7}] [expr {$x + 0.1}] [expr {$y0 + 2.9}]
    }
}
set ibias_low [expr {[tcl::mathfunc::min {*}$diode_rows] + 2.65}]
foreach x $ibias_x {
    rect m3 [expr {$x - 0.3}] $ibias_low [expr {$x + 0.3}] -5.0
    via via3 [expr {$x - 0.2}] -5.7 [expr {$x + 0.2}] -5.3
}

# Straps: TG and VDD on the left, TAIL on the right. TAIL's 4 um of Metal3 carry 8 mA
# (2 mA/um), against 4.3 mA at the fast corner.
rect m3 $tg_left [expr {$y_last + 2.05}] [expr {$tg_left + 1.0}] 45.2
rect m3 $vdd_left [expr {$y_last - 5.0}] [expr {$vdd_left + 4.0}] 44.0
rect m3 [expr {$tail_right - 4.0}] [expr {$y_last - 3.5}] $tail_right -0.3

# RX hangs below the IBIAS line on the left, and its lower end sets the XD line's height
set rx_x -11.0
set rx_y [expr {-7.5 - $rx_length / 2}]
set xd_y2 [expr {$rx_y - $rx_length / 2 - 0.2}]
set xd_y1 [expr {$xd_y2 - 1.0}]

# XD and VB up from the channels: one Metal3 riser for each side's diode drains, one for VB
set risers {}
foreach {net x y0} $stubs {
    set key [expr {$net eq "XD" ? ($x < $xc ? "XD_left" : "XD_right") : $net}]
    set reach [list [expr {$x - 0.3}] [expr {$x + 0.3}] [expr {$y0 - 6.1}]]
    if {[dict exists $risers $key]} {
        lassign [dict get $risers $key] x1 x2 y1
        set reach [list [expr {min($x1, $x - 0.3)}] [expr {max($x2, $x + 0.3)}] [expr {min($y1, $y0 - 6.1)}]]
    }
    dict set risers $key $reach
}
foreach key {XD_left XD_right} {
    lassign [dict get $risers $key] x1 x2 y1
    rect m3 $x1 $y1 $x2 $xd_y2
    via via3 [expr {$x1 + 0.2}] [expr {$xd_y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$xd_y2 - 0.2}]
}
lassign [dict get $risers VB] x1 x2 y1
rect m3 $x1 $y1 $x2 -1.5
set xvb [expr {($x1 + $x2) / 2}]

# XD line from RX across both risers
rect m4 [expr {$rx_x - 0.8}] $xd_y1 [lindex [dict get $risers XD_right] 1] $xd_y2

# ---------------------------------------------------------------------------------------
# REPLICA PMOS: twice the core PMOS, in its own n-well on TAIL, beside the TAIL strap
# ---------------------------------------------------------------------------------------

set xrp 61.0
set yrp -10.0
set prp 0.51
mos replica_p sg13_lv_pmos 5 0.13 32 1 $xrp $yrp
set first [expr {$xrp - 16 * $prp}]
for {set k 0} {$k <= 32} {incr k} {
    set x [expr {$first + $k * $prp}]
    if {$k % 2} {
        rect m1 [expr {$x - 0.13}] [expr {$yrp - 3.5}] [expr {$x + 0.13}] [expr {$yrp - 2.4}]
        via via1 [expr {$x - 0.1}] [expr {$yrp - 3.4}] [expr {$x + 0.1}] [expr {$yrp - 2.6}]
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$yrp - 5.0}] [expr {$x + 0.13}] [expr {$yrp - 2.4}]
        via via1 [expr {$x - 0.1}] [expr {$yrp - 4.9}] [expr {$x + 0.1}] [expr {$yrp - 3.9}]
    }
}
# TAIL into the sources on Metal2 and Metal3 together, 2 um each for the whole 4.3 mA
rect m2 $tail_right [expr {$yrp - 3.5}] [expr {$first + 33 * $prp + 0.9}] [expr {$yrp - 1.5}]
rect m3 $tail_right [expr {$yrp - 3.5}] [expr {$first + 33 * $prp + 0.9}] [expr {$yrp - 1.5}]
via via2 [expr {$tail_right - 3.7}] [expr {$yrp - 3.4}] [expr {$first + 33 * $prp + 0.8}] [expr {$yrp - 2.4}]
set rep_right 93.4
rect m2 [expr {$first - 0.3}] [expr {$yrp - 5.0}] $rep_right [expr {$yrp - 3.8}]
# Well ties on TAIL at both ends
foreach x [list [expr {$first - 1.0}] [expr {$first + 32 * $prp + 1.0}]] {
    tap nsc nsd [expr {$x - 0.08}] [expr {$yrp - 2.4}] [expr {$x + 0.08}] [expr {$yrp + 1.9}]
    rect m1 [expr {$x - 0.13}] [expr {$yrp - 3.5}] [expr {$x + 0.13}] [expr {$yrp + 1.9}]
    via via1 [expr {$x - 0.1}] [expr {$yrp - 3.4}] [expr {$x + 0.1}] [expr {$yrp - 2.6}]
}
rect nwell [expr {$first - 1.6}] [expr {$yrp - 3.0}] [expr {$first + 32 * $prp + 1.6}] [expr {$yrp + 3.1}]
# Gate to VB
set vb_y1 -6.7
set vb_y2 -6.3
foreach x [list [expr {$xrp - 6.0}] $xrp [expr {$xrp + 6.0}]] {
    rect m1 [expr {$x - 0.3}] [expr {$yrp + 2.545}] [expr {$x + 0.3}] [expr {$vb_y2 + 0.05}]
    via via1 [expr {$x - 0.2}] [expr {$vb_y1 + 0.1}] [expr {$x + 0.2}] [expr {$vb_y2 - 0.1}]
}

# VB line from the mirror to the replica gates and to RVB
rect m2 [expr {$xvb - 0.3}] $vb_y1 [expr {$xrp + 6.5}] $vb_y2
via via2 [expr {$xvb - 0.1}] [expr {$vb_y1 + 0.1}] [expr {$xvb + 0.1}] [expr {$vb_y2 - 0.1}]

# IBIAS across to the top of RF
set ib_y1 -6.0
set ib_y2 -5.0
rect m4 -14.8 $ib_y1 [expr {[lindex $ibias_x 1] + 0.3}] $ib_y2

# ---------------------------------------------------------------------------------------
# FOOT SWITCHES AND REPLICA NMOS: one row, buses below, enable tracks above
# ---------------------------------------------------------------------------------------

set yn [expr {$y_last - 14.0}]
set pn 0.51
set prn 0.68
set mrn_fingers 72
set xsc 10.0
set xsr 28.0
set xrn 66.7
mos switch_core sg13_lv_nmos 5 0.13 30 1 $xsc $yn
mos switch_replica sg13_lv_nmos 5 0.13 30 1 $xsr $yn
mos replica_n sg13_lv_nmos 5 0.3 $mrn_fingers 1 $xrn $yn
set mrn_reach [expr {$mrn_fingers / 2 * $prn + 0.38}]

set bus1 [list [expr {$yn - 6.0}] [expr {$yn - 3.0}]]
set bus2 [list [expr {$yn - 9.5}] [expr {$yn - 6.5}]]
set strip [list [expr {$yn - 10.45}] [expr {$yn - 10.05}]]

# Columns: drains of the switches and sources of MRN on bus 1
foreach {x0 p nf near} [list $xsc $pn 30 even $xsr $pn 30 even $xrn $prn $mrn_fingers odd] {
    set first [expr {$x0 - $nf / 2.0 * $p}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$first + $k * $p}]
        set parity [expr {$k % 2 ? "odd" : "even"}]
        if {$parity eq $near} {
            rect m1 [expr {$x - 0.13}] [lindex $bus1 0] [expr {$x + 0.13}] [expr {$yn - 2.4}]
            via via1 [expr {$x - 0.1}] [expr {[lindex $bus1 0] + 0.1}] [expr {$x + 0.1}] [expr {[lindex $bus1 1] - 0.1}]
        } elseif {$x0 == $xrn} {
            rect m1 [expr {$x - 0.13}] [lindex $bus2 0] [expr {$x + 0.13}] [expr {$yn - 2.4}]
            via via1 [expr {$x - 0.1}] [expr {[lindex $bus2 0] + 0.1}] [expr {$x + 0.1}] [expr {[lindex $bus2 1] - 0.1}]
        } else {
            # VSS sources run on to the substrate tie strip
            rect m1 [expr {$x - 0.13}] [lindex $strip 0] [expr {$x + 0.13}] [expr {$yn - 2.4}]
            via via1 [expr {$x - 0.1}] [expr {[lindex $bus2 0] + 0.1}] [expr {$x + 0.1}] [expr {[lindex $bus2 1] - 0.1}]
        }
    }
}
set foot_x [list [expr {$xsc - 8.0}] [expr {$xsc + 8.0}]]
rect m2 [lindex $foot_x 0] [lindex $bus1 0] [lindex $foot_x 1] [lindex $bus1 1]
rect m2 [expr {$xsr - 8.0}] [lindex $bus1 0] [expr {$xrn + $mrn_reach}] [lindex $bus1 1]
rect m2 [expr {$xsc - 8.0}] [lindex $bus2 0] [expr {$xsr + 8.0}] [lindex $bus2 1]
rect m2 [expr {$xrn - $mrn_reach}] [lindex $bus2 0] $rep_right [lindex $bus2 1]

# Substrate tie strip along the row
tap psc psd -1.0 [lindex $strip 0] 112.5 [lindex $strip 1]

# Enable tracks
set enb_y [list [expr {$yn + 3.8}] [expr {$yn + 4.2}]]
set eni_y [list [expr {$yn + 4.6}] [expr {$yn + 5.0}]]
foreach {x0 track} [list $xsc $eni_y $xsr $enb_y] {
    foreach x [list [expr {$x0 - 4.08}] [expr {$x0 + 4.08}]] {
        rect m1 [expr {$x - 0.3}] [expr {$yn + 2.545}] [expr {$x + 0.3}] [expr {[lindex $track 1] + 0.05}]
        via via1 [expr {$x - 0.2}] [lindex $track 0] [expr {$x + 0.2}] [lindex $track 1]
    }
}

# MRN gate to its drain through the REP strap
set mrn_right [expr {$xrn + $mrn_fingers / 2 * $prn}]
rect m1 [expr {$mrn_right - 0.3}] [expr {$yn + 2.545}] [expr {$rep_right - 0.2}] [expr {$yn + 2.705}]
rect m1 [expr {$rep_right - 0.95}] [expr {$yn + 2.3}] [expr {$rep_right}] [expr {$yn + 2.95}]
via via1 [expr {$rep_right - 0.75}] [expr {$yn + 2.4}] [expr {$rep_right - 0.25}] [expr {$yn + 2.85}]
via via2 [expr {$rep_right - 0.75}] [expr {$yn + 2.4}] [expr {$rep_right - 0.25}] [expr {$yn + 2.85}]
rect m3 [expr {$rep_right - 1.0}] [lindex $bus2 0] $rep_right [expr {$yrp - 3.8}]
via via2 [expr {$rep_right - 0.8}] [expr {[lindex $bus2 0] + 0.2}] [expr {$rep_right - 0.2}] [expr {[lindex $bus2 1] - 0.2}]
via via2 [expr {$rep_right - 0.8}] [expr {$yrp - 4.9}] [expr {$rep_right - 0.2}] [expr {$yrp - 3.9}]

# VSS riser from the tie strip to the capacitor plates
set vss_x [list 78.5 80.5]
rect m3 [lindex $vss_x 0] [expr {[lindex $strip 0] - 0.05}] [lindex $vss_x 1] 3.0
via via1 [expr {[lindex $vss_x 0] + 0.2}] [lindex $strip 0] [expr {[lindex $vss_x 1] - 0.2}] [lindex $strip 1]
via via2 [expr {[lindex $vss_x 0] + 0.2}] [lindex $strip 0] [expr {[lindex $vss_x 1] - 0.2}] [lindex $strip 1]
stack 3 5 [expr {[lindex $vss_x 0] + 0.3}] 1.8 [expr {[lindex $vss_x 1] - 0.3}] 2.8

# ---------------------------------------------------------------------------------------
# ENABLE BUFFERS: MI2 then MI1 from the left, PMOS above with its gates facing the NMOS
# ---------------------------------------------------------------------------------------

set yin $yn
set yip [expr {$yn + 8.0}]
set pi 0.51
set xi2 103.5
set xi1 109.5
foreach {name x0} [list 2 $xi2 1 $xi1] {
    mos inv${name}_n sg13_lv_nmos 3 0.13 2 1 $x0 $yin
    mos inv${name}_p sg13_lv_pmos 4 0.13 3 1 [expr {$x0 + 0.255}] $yip 0

    # NMOS: drains at the ends to a local bus, source in the middle to the tie strip
    foreach x [list [expr {$x0 - $pi}] [expr {$x0 + $pi}]] {
        rect m1 [expr {$x - 0.13}] [expr {$yin - 2.6}] [expr {$x + 0.13}] [expr {$yin - 1.4}]
        via via1 [expr {$x - 0.1}] [expr {$yin - 2.5}] [expr {$x + 0.1}] [expr {$yin - 2.1}]
    }
    rect m1 [expr {$x0 - 0.13}] [lindex $strip 0] [expr {$x0 + 0.13}] [expr {$yin - 1.4}]
    rect m2 [expr {$x0 - 2.3}] [expr {$yin - 2.55}] [expr {$x0 + 0.81}] [expr {$yin - 2.05}]

    # PMOS: drains to a bus above, sources to VDD above that
    set first [expr {$x0 + 0.255 - 1.5 * $pi}]
    for {set k 0} {$k <= 3} {incr k} {
        set x [expr {$first + $k * $pi}]
        if {$k % 2 == 0} {
            rect m1 [expr {$x - 0.13}] [expr {$yip + 1.4}] [expr {$x + 0.13}] [expr {$yip + 3.0}]
            via via1 [expr {$x - 0.1}] [expr {$yip + 2.55}] [expr {$x + 0.1}] [expr {$yip + 2.95}]
        } else {
            rect m1 [expr {$x - 0.13}] [expr {$yip + 1.4}] [expr {$x + 0.13}] [expr {$yip + 4.8}]
            via via1 [expr {$x - 0.1}] [expr {$yip + 3.45}] [expr {$x + 0.1}] [expr {$yip + 3.85}]
        }
    }
    rect m2 [expr {$x0 - 2.3}] [expr {$yip + 2.5}] [expr {$x0 + 1.1}] [expr {$yip + 3.0}]

    # Output riser on the left of each inverter
    set xo [expr {$x0 - 2.0}]
    rect m3 [expr {$xo - 0.3}] [expr {$yin - 2.6}] [expr {$xo + 0.3}] [expr {$yip + 3.05}]
    via via2 [expr {$xo - 0.1}] [expr {$yin - 2.4}] [expr {$xo + 0.1}] [expr {$yin - 2.2}]
    via via2 [expr {$xo - 0.1}] [expr {$yip + 2.65}] [expr {$xo + 0.1}] [expr {$yip + 2.85}]

    # Gate bar joining the NMOS and PMOS gates
    rect m1 [expr {$x0 - 0.15}] [expr {$yin + 1.545}] [expr {$x0 + 0.15}] [expr {$yip - 2.045}]
}
rect m2 [expr {$xi2 - 2.3}] [expr {$yip + 3.4}] [expr {$xi1 + 1.3}] [expr {$yip + 3.9}]
tap nsc nsd [expr {$xi2 - 1.0}] [expr {$yip + 4.5}] [expr {$xi1 + 1.3}] [expr {$yip + 4.7}]
rect m1 [expr {$xi2 - 1.0}] [expr {$yip + 4.4}] [expr {$xi1 + 1.3}] [expr {$yip + 4.8}]
rect nwell [expr {$xi2 - 2.6}] [expr {$yip - 2.6}] [expr {$xi1 + 2.6}] [expr {$yip + 5.4}]

# ENI from MI2 and ENB from MI1 to the switch gates; ENB also drives MI2
set xo2 [expr {$xi2 - 2.0}]
set xo1 [expr {$xi1 - 2.0}]
rect m2 [expr {$xsc - 4.5}] [lindex $eni_y 0] [expr {$xo2 + 0.3}] [lindex $eni_y 1]
via via2 [expr {$xo2 - 0.1}] [expr {[lindex $eni_y 0] + 0.1}] [expr {$xo2 + 0.1}] [expr {[lindex $eni_y 1] - 0.1}]
rect m2 [expr {$xsr - 4.5}] [lindex $enb_y 0] [expr {$xo1 + 0.3}] [lindex $enb_y 1]
via via2 [expr {$xo1 - 0.1}] [expr {[lindex $enb_y 0] + 0.1}] [expr {$xo1 + 0.1}] [expr {[lindex $enb_y 1] - 0.1}]
via via1 [expr {$xi2 - 0.1}] [expr {[lindex $enb_y 0] + 0.1}] [expr {$xi2 + 0.1}] [expr {[lindex $enb_y 1] - 0.1}]

# EN in from the right edge
set en_y [list [expr {$yn + 2.3}] [expr {$yn + 2.7}]]
via via1 [expr {$xi1 - 0.1}] [expr {[lindex $en_y 0] + 0.1}] [expr {$xi1 + 0.1}] [expr {[lindex $en_y 1] - 0.1}]
rect m2 [expr {$xi1 - 0.3}] [lindex $en_y 0] 113.5 [lindex $en_y 1]

# VDD to the buffers on Metal4
set vdd4 [list [expr {$yip + 12.0}] [expr {$yip + 13.0}]]
rect m4 $vdd_left [lindex $vdd4 0] [expr {$xi1 + 1.0}] [lindex $vdd4 1]
via via3 [expr {$vdd_left + 0.3}] [expr {[lindex $vdd4 0] + 0.2}] [expr {$vdd_left + 3.7}] [expr {[lindex $vdd4 1] - 0.2}]
rect m3 [expr {$xi1 - 0.5}] [expr {$yip + 3.35}] [expr {$xi1 + 1.0}] [lindex $vdd4 1]
via via2 [expr {$xi1 - 0.3}] [expr {$yip + 3.45}] [expr {$xi1 + 0.8}] [expr {$yip + 3.85}]
via via3 [expr {$xi1 - 0.3}] [expr {[lindex $vdd4 0] + 0.2}] [expr {$xi1 + 0.8}] [expr {[lindex $vdd4 1] - 0.2}]

# ---------------------------------------------------------------------------------------
# PASSIVES: CVB and CT above the devices, the 20 pF filter above those, RF on the left
# ---------------------------------------------------------------------------------------

set cmim {guard 0}
device cvb cap_cmim [dict merge $cmim {w 36.5 l 36.5}] 20.25 20.25
device ct cap_cmim [dict merge $cmim {w 36.5 l 36.5}] 63.25 20.25
set filter {{20.0 77.0} {80.0 77.0} {20.0 137.0} {80.0 137.0}}
set index 0
foreach center $filter {
    incr index
    device cf$index cap_cmim [dict merge $cmim {w 57.7 l 57.7}] {*}$center
}

# Filter plates joined: bottom plates on Metal5, top plates on TopMetal1
rect m5 49.0 70.0 51.0 84.0
rect m5 49.0 130.0 51.0 144.0
rect m5 13.0 106.0 27.0 108.0
rect m5 73.0 106.0 87.0 108.0
rect m6 48.0 70.0 52.0 84.0
rect m6 48.0 130.0 52.0 144.0
rect m6 13.0 105.0 27.0 109.0
rect m6 73.0 105.0 87.0 109.0

# VSS bridge between CVB and CT
rect m5 38.0 15.0 45.5 17.5

# TAIL to the top of CT
stack 3 6 [expr {$tail_right - 3.6}] -2.6 [expr {$tail_right - 0.4}] -0.9
rect m6 [expr {$tail_right - 4.0}] -3.0 $tail_right 3.0

# VB to the top of CVB
stack 3 6 [expr {$xvb - 0.45}] -2.6 [expr {$xvb + 0.45}] -1.7
rect m3 [expr {$xvb - 0.3}] -2.7 [expr {$xvb + 0.3}] -1.5
rect m6 [expr {$xvb - 1.3}] -3.0 [expr {$xvb + 1.3}] 3.0

# TG strap to the filter top plates
stack 3 6 [expr {$tg_left + 0.05}] 43.6 [expr {$tg_left + 0.95}] 44.5
rect m6 [expr {$tg_left - 0.8}] 43.2 [expr {$tg_left + 1.8}] 49.0

# VDD strap to the filter bottom plates
rect m5 [expr {$vdd_left + 1.0}] 42.5 [expr {$vdd_left + 4.0}] 48.0
via via3 [expr {$vdd_left + 1.2}] 42.7 [expr {$vdd_left + 3.8}] 43.8
via via4 [expr {$vdd_left + 1.2}] 42.7 [expr {$vdd_left + 3.8}] 43.8

# RVB between the two 2 pF capacitors, VB below and VSS above
set rvb_x 41.75
set rvb_y [expr {15.15 - $rvb_length / 2}]
device rvb rppd [list w 1 l $rvb_length bar 0 vias 0 guard 0] $rvb_x $rvb_y
set pad [expr {$rvb_y - $rvb_length / 2 - 0.2}]
rect m1 [expr {$rvb_x - 0.48}] [expr {$pad - 0.5}] [expr {$rvb_x + 0.48}] [expr {$pad - 0.04}]
via via1 [expr {$rvb_x - 0.3}] [expr {$pad - 0.45}] [expr {$rvb_x + 0.3}] [expr {$pad - 0.05}]
rect m2 [expr {$rvb_x - 0.4}] $vb_y1 [expr {$rvb_x + 0.4}] $pad
set pad [expr {$rvb_y + $rvb_length / 2 + 0.2}]
rect m1 [expr {$rvb_x - 0.48}] [expr {$pad + 0.04}] [expr {$rvb_x + 0.48}] [expr {$pad + 0.6}]
stack 1 5 [expr {$rvb_x - 0.3}] [expr {$pad + 0.2}] [expr {$rvb_x + 0.3}] [expr {$pad + 0.55}]

# RF beside the straps, IBIAS at the bottom and TG at the top
set rf_x -14.0
set rf_y 42.85
device rf rppd {w 0.5 l 97.2 bar 0 vias 0 guard 0} $rf_x $rf_y
set pad [expr {$rf_y - 48.6 - 0.2}]
rect m1 [expr {$rf_x - 0.4}] [expr {$pad - 0.6}] [expr {$rf_x + 0.4}] [expr {$pad + 0.16}]
stack 1 4 [expr {$rf_x - 0.25}] [expr {$pad - 0.55}] [expr {$rf_x + 0.25}] [expr {$pad - 0.1}]
rect m4 [expr {$rf_x - 0.8}] [expr {$pad - 0.65}] [expr {$rf_x + 0.8}] $ib_y2
set pad [expr {$rf_y + 48.6 + 0.2}]
rect m1 [expr {$rf_x - 0.4}] $pad [expr {$rf_x + 0.4}] [expr {$pad + 1.2}]
stack 1 6 [expr {$rf_x - 0.35}] [expr {$pad + 0.3}] [expr {$rf_x + 0.35}] [expr {$pad + 1.0}]
rect m6 [expr {$rf_x - 1.3}] [expr {$pad - 0.4}] -7.0 [expr {$pad + 1.7}]

# RX below the IBIAS line, IBIAS at the top and XD at the bottom
device rx rppd [list w 1 l $rx_length bar 0 vias 0 guard 0] $rx_x $rx_y
set pad [expr {$rx_y + $rx_length / 2 + 0.2}]
rect m1 [expr {$rx_x - 0.48}] [expr {$pad + 0.04}] [expr {$rx_x + 0.48}] [expr {$pad + 0.6}]
stack 1 4 [expr {$rx_x - 0.3}] [expr {$pad + 0.2}] [expr {$rx_x + 0.3}] [expr {$pad + 0.55}]
rect m4 [expr {$rx_x - 0.5}] [expr {$pad + 0.1}] [expr {$rx_x + 0.5}] $ib_y2
set pad [expr {$rx_y - $rx_length / 2 - 0.2}]
rect m1 [expr {$rx_x - 0.48}] [expr {$pad - 0.5}] [expr {$rx_x + 0.48}] [expr {$pad - 0.04}]
stack 1 4 [expr {$rx_x - 0.3}] [expr {$pad - 0.45}] [expr {$rx_x + 0.3}] [expr {$pad - 0.05}]

# ---------------------------------------------------------------------------------------
# FLAT CELL AND LABELS
# ---------------------------------------------------------------------------------------

flatten -nolabels ilona_tail
load ilona_tail
pin VDD m3 $vdd_left -10.0 [expr {$vdd_left + 4.0}] -9.0
pin IBIAS m4 -10.0 $ib_y1 -9.0 $ib_y2
pin EN m2 112.5 [lindex $en_y 0] 113.5 [lindex $en_y 1]
pin TAIL m3 [expr {$tail_right - 4.0}] -20.0 $tail_right -19.0
pin FOOT m2 [lindex $foot_x 0] [lindex $bus1 0] [expr {[lindex $foot_x 0] + 1.0}] [lindex $bus1 1]
pin VB m2 30.0 $vb_y1 31.0 $vb_y2
pin VSS m2 [expr {$xsc - 8.0}] [lindex $bus2 0] [expr {$xsc - 7.0}] [lindex $bus2 1]
pin TG m3 $tg_left -15.0 [expr {$tg_left + 1.0}] -14.0 0
pin XD m4 0.0 $xd_y1 1.0 $xd_y2 0
pin REP m3 [expr {$rep_right - 1.0}] -30.0 $rep_right -29.0 0
pin RFOOT m2 38.0 [lindex $bus1 0] 39.0 [lindex $bus1 1] 0
pin ENB m2 50.0 [lindex $enb_y 0] 51.0 [lindex $enb_y 1] 0
pin ENI m2 50.0 [lindex $eni_y 0] 51.0 [lindex $eni_y 1] 0

file mkdir build/layout
gds write build/layout/ilona_tail.gds
quit -noprompt
