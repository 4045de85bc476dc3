drc off
snap internal

# GEOMETRY
# Both pairs are drawn in two rows, mirrored about the axis y = 0 between OUTP and OUTN.
# Row 1 (+row_y) is A B B A and row 2 (-row_y) is B A A B. A is MP1 or MN1 with its drain
# on OUTP, and B is MP2 or MN2 with its drain on OUTN. S/D contact k sits at x0 + k * pitch,
# with sources on odd k and at both row ends.

set row_y 3.6
set finger_w 5.0
set strap_in 2.64                               ;# generator's gate strap, from the row centre
set strap_out 3.30                              ;# strap widened for its vias
set strap_via 2.97
set gen_offset 0.095                            ;# generator shifts one-sided units by this
set track_off 2.05                              ;# drain tracks from the row centre
set track_w 0.6

set p_l 0.13
set p_pitch [expr {$p_l + 0.38}]
set p_x0 28.7
set p_contacts 18

set n_l 0.3
set n_pitch [expr {$n_l + 0.38}]
set n_x0 41.68
set n_contacts 38

set cap_right 17.5                              ;# right edge of the MIM bottom plates
set cap_w 32.6                                  ;# coupling capacitors, 16.3 um high
set vb_x [expr {$cap_right + 0.9}]
set res_l 6.92                                  ;# five segments in series make 34.6 um
set res_pitch 1.0
set res_x0 [expr {$cap_right + 6.0}]            ;# segment 0, nearest the pairs
set res_bottom 1.9
set gp1_x [expr {$cap_right + 7.5}]
set gp2_x [expr {$cap_right + 8.7}]

set well_left [expr {$p_x0 - 1.2}]
set well_right [expr {$p_x0 + $p_contacts * $p_pitch + 1.2}]
set outn_x [expr {$well_right + 0.3}]
set outp_x [expr {$well_right + 1.8}]
set tank_y 10.0                                 ;# Metal5 tank straps at +-tank_y
set cell_top 18.3

# Tank nodes: Metal3 columns in the gap between the pairs, and the fields of cuts
set column_w 1.2
set column_space 0.4
set gap_mid [expr {($p_x0 + $p_contacts * $p_pitch + $n_x0) / 2.0}]
set outn_column [expr {$gap_mid - ($column_w + $column_space) / 2.0}]
set outp_column [expr {$gap_mid + ($column_w + $column_space) / 2.0}]
set strap_w 1.0                                 ;# Metal5 from the coupling capacitor's plate
set plate_x [expr {$cap_right + 2.3}]           ;# centre of the TopVia1 field
set plate_columns 3
set plate_rows 2
set port_cuts 7                                 ;# Via4 and Via3 under each port, 7 x 7
set drain_columns 3                             ;# Via2 to each drain track
set drain_rows 7

# HELPERS

proc fmt {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [fmt [expr {min($x1, $x2)}]] [fmt [expr {min($y1, $y2)}]] \
        [fmt [expr {max($x1, $x2)}]] [fmt [expr {max($y1, $y2)}]]
    paint $layer
}

# A via of the given type centred at x y, with both metals 0.05 um beyond it
proc via {type x y {w 0.3} {h 0.3}} {
    set layers [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}} $type]
    set hw [expr {$w / 2.0}]
    set hh [expr {$h / 2.0}]
    foreach layer $layers {
        rect $layer [expr {$x - $hw - 0.05}] [expr {$y - $hh - 0.05}] \
            [expr {$x + $hw + 0.05}] [expr {$y + $hh + 0.05}]
    }
    rect $type [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

# Side of a via area that Magic cuts into exactly count cuts. It cuts 0.19 um squares 0.22 um
# apart, or 0.29 um apart in an area of at least 1.42 um both ways (Vn.b1), 0.005 um inside
# the area's edge. The area has 0.04 um to spare, so that snapping to the grid drops no cut.
proc cut_span {count space} {
    return [expr {$count * 0.19 + ($count - 1) * $space + 0.05}]
}

proc field {type x y columns rows} {
    set space [expr {$columns > 3 && $rows > 3 ? 0.29 : 0.22}]
    via $type $x $y [cut_span $columns $space] [cut_span $rows $space]
}

proc stack {from to x y {w 0.3} {h 0.3}} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y $w $h
    }
}

proc label_on {name layer x y {port_index 0}} {
    box values [fmt [expr {$x - 0.05}]] [fmt [expr {$y - 0.05}]] \
        [fmt [expr {$x + 0.05}]] [fmt [expr {$y + 0.05}]]
    label $name c $layer
    if {$port_index > 0} {
        select area label
        port make $port_index
        port class inout
        select clear
    }
}

# Each distinct device is drawn once into a cell of its own and placed by its origin
proc device {name kind parameters} {
    load $name -silent
    set defaults [sg13g2::${kind}_defaults]
    sg13g2::${kind}_draw [dict merge $defaults $parameters]
    load gm_build -silent
}

# DEVICE CELLS
# Units are listed as {centre in contact pitches, fingers, role}. Outer units take their
# gate contacts on the far side of the row, inner units and dummies on the axis side.
# The NMOS outer units are 10 and 8 fingers, since a unit of 9 would end on a drain contact
# shared with the other device. Row 2 repeats the split with A and B swapped, so each NMOS
# still has 18 fingers in each row and the two devices share one centroid.

set p_units {{0.5 1 dummy} {3 4 outer} {9 8 inner} {15 4 outer} {17.5 1 dummy}}
set n_units {{0.5 1 dummy} {6 10 outer} {20 18 inner} {33 8 outer} {37.5 1 dummy}}

load gm_build -silent
foreach {type l units} [list pmos $p_l $p_units nmos $n_l $n_units] {
    foreach nf [lsort -unique -integer [lmap unit $units {lindex $unit 1}]] {
        foreach side {top bottom} {
            set top [expr {$side eq "top"}]
            device gm_${type}_${nf}_${side} sg13_lv_${type} [list w $finger_w l $l nf $nf \
                topc $top botc [expr {1 - $top}] conn_gates 1 viagate 0 viasrc 0 viadrn 0 \
                guard 0 doports 0]
        }
    }
}
device gm_res rppd [list w 0.5 l $res_l nx 1 guard 0 bar 0 vias 0 doports 0]
device gm_cap cap_cmim [list w $cap_w l 16.3 doports 0]

# PLACEMENT

proc place_row {type x0 pitch units yc s} {
    global gen_offset
    foreach unit $units {
        lassign $unit centre nf role
        set gate_side [expr {$role eq "outer" ? $s : -$s}]
        set side [expr {$gate_side > 0 ? "top" : "bottom"}]
        set x [expr {$x0 + $centre * $pitch}]
        set y [expr {$yc + $gate_side * $gen_offset}]
        box values 0 0 0 0
        getcell gm_${type}_${nf}_${side} child 0 0 parent [fmt $x] [fmt $y]
    }
}

load gm_build -silent
foreach {yc s} [list $row_y 1 [expr {-$row_y}] -1] {
    place_row pmos $p_x0 $p_pitch $p_units $yc $s
    place_row nmos $n_x0 $n_pitch $n_units $yc $s
}

for {set i 0} {$i < 5} {incr i} {
    set x [expr {$res_x0 - $i * $res_pitch}]
    set y [expr {$res_bottom + $res_l / 2.0}]
    box values 0 0 0 0
    getcell gm_res child 0 0 parent [fmt $x] [fmt $y]
    getcell gm_res child 0 0 parent [fmt $x] [fmt [expr {-$y}]]
}

set cap_y [expr {0.8 + 8.75}]
foreach y [list $cap_y [expr {-$cap_y}]] {
    box values 0 0 0 0
    getcell gm_cap child 0 0 parent [fmt [expr {$cap_right - $cap_w / 2.0 - 0.6}]] [fmt $y]
}

flatten ilona_gm
load ilona_gm
select clear

# ROW WIRING
# Three Metal2 tracks run over each row: OUTN on top, the sources in the middle, OUTP at
# the bottom. Inner drains go to the track on the far side, outer drains to the axis side.
# Each contact is cut back to the part under its own track, because full-height drain and
# source Metal1 facing each other at the 0.51 um pitch adds about 30 fF to each tank node.
# The salicided diffusion carries the finger current to the shorter contacts.

proc trim {diffusion contact x y1 y2} {
    set x1 [expr {$x - 0.13}]
    set x2 [expr {$x + 0.13}]
    box values [fmt $x1] [fmt [expr {min($y1, $y2)}]] [fmt $x2] [fmt [expr {max($y1, $y2)}]]
    erase $contact
    erase m1
    rect $diffusion [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2
}

proc row_wiring {type x0 pitch contacts inner_first inner_last yc s strap_edge} {
    global track_off track_w strap_in
    set diffusion [expr {$type eq "pmos" ? "pdiff" : "ndiff"}]
    set contact [expr {$type eq "pmos" ? "pdc" : "ndc"}]
    set top [expr {$yc + $track_off}]
    set bottom [expr {$yc - $track_off}]
    set far [expr {$s > 0 ? $top : $bottom}]
    set near [expr {$s > 0 ? $bottom : $top}]
    set x_end [expr {$x0 + $contacts * $pitch}]
    set reach [expr {$track_w / 2.0 + 0.1}]

    rect m2 [expr {$x0 - 0.2}] [expr {$yc - 0.8}] [expr {$x_end + 0.2}] [expr {$yc + 0.8}]
    for {set k 0} {$k <= $contacts} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        set dummy [expr {$k <= 1 || $k >= $contacts - 1}]
        if {$k % 2 == 1 || $k == 0 || $k == $contacts} {
            if {!$dummy} {
                trim $diffusion $contact $x [expr {$yc - 2.5}] [expr {$yc - 0.9}]
                trim $diffusion $contact $x [expr {$yc + 0.9}] [expr {$yc + 2.5}]
            }
            via via1 $x $yc 0.2 1.4
            continue
        }
        set track [expr {$k > $inner_first && $k < $inner_last ? $far : $near}]
        if {$track > $yc} {
            trim $diffusion $contact $x [expr {$yc - 2.5}] [expr {$track - $reach}]
        } else {
            trim $diffusion $contact $x [expr {$track + $reach}] [expr {$yc + 2.5}]
        }
        via via1 $x $track 0.2 [expr {$track_w - 0.2}]
    }

    # gate straps, joined across the row and widened away from the diffusion
    rect m1 [expr {$x0 + $pitch}] [expr {$yc + $s * $strap_in}] \
        [expr {$x_end - $pitch}] [expr {$yc + $s * $strap_edge}]
    rect m1 [expr {$x0 + $inner_first * $pitch}] [expr {$yc - $s * $strap_in}] \
        [expr {$x0 + $inner_last * $pitch}] [expr {$yc - $s * $strap_edge}]

    # dummies: gate, drain and source on the source net
    foreach k [list 0 [expr {$contacts - 1}]] {
        rect m1 [expr {$x0 + $k * $pitch - 0.15}] [expr {$yc - $s * 2.30}] \
            [expr {$x0 + ($k + 1) * $pitch + 0.15}] [expr {$yc - $s * 2.84}]
    }
}

set p_end [expr {$p_x0 + $p_contacts * $p_pitch}]
set n_end [expr {$n_x0 + $n_contacts * $n_pitch}]
foreach {yc s} [list $row_y 1 [expr {-$row_y}] -1] {
    row_wiring pmos $p_x0 $p_pitch $p_contacts 5 13 $yc $s $strap_out
    row_wiring nmos $n_x0 $n_pitch $n_contacts 11 29 $yc $s [expr {$strap_in + 0.16}]
    foreach y [list [expr {$yc + $track_off}] [expr {$yc - $track_off}]] {
        rect m2 [expr {$p_x0 - 0.2}] [expr {$y - $track_w / 2.0}] [expr {$n_end + 0.2}] \
            [expr {$y + $track_w / 2.0}]
    }
}

# NMOS gates: each strap steps up to the track of its own net
foreach {yc s} [list $row_y 1 [expr {-$row_y}] -1] {
    foreach {k side} {2.5 1 11 1 19 1 27 1 35.5 1 14 -1 17 -1 20 -1 23 -1 26 -1} {
        set x [expr {$n_x0 + $k * $n_pitch}]
        set strap [expr {$yc + $side * $s * $strap_via}]
        via via1 $x $strap
        rect m2 [expr {$x - 0.2}] $strap [expr {$x + 0.2}] [expr {$yc + $side * $s * 2.15}]
    }
}

# PMOS gates: GP1 is the outer strap of row 1 and the inner strap of row 2, GP2 the mirror
foreach {yc s outer_x inner_x} [list $row_y 1 $gp1_x $gp2_x [expr {-$row_y}] -1 $gp2_x $gp1_x] {
    set outer_y [expr {$yc + $s * $strap_via}]
    rect m1 [expr {$outer_x - 0.2}] [expr {$yc + $s * $strap_in}] [expr {$p_x0 + $p_pitch}] \
        [expr {$yc + $s * $strap_out}]
    stack 1 3 $outer_x $outer_y
    set inner_y [expr {$yc - $s * $strap_via}]
    foreach k {6 9 12} {
        via via1 [expr {$p_x0 + $k * $p_pitch}] $inner_y
    }
    rect m2 [expr {$inner_x - 0.2}] [expr {$inner_y - 0.2}] [expr {$p_x0 + 13 * $p_pitch}] \
        [expr {$inner_y + 0.2}]
    via via2 $inner_x $inner_y
}

# GATE RESISTORS
# Five segments in series. The axis-side head of segment 0, nearest the pairs, is GP1 (GP2
# below the axis), and the far head of segment 4 is VB.

set head [expr {$res_l / 2.0 + 0.28}]
foreach {s gp_x} [list 1 $gp1_x -1 $gp2_x] {
    set yc [expr {$s * ($res_bottom + $res_l / 2.0)}]
    set near [expr {$yc - $s * $head}]
    set far [expr {$yc + $s * $head}]
    for {set i 0} {$i < 4} {incr i} {
        set x [expr {$res_x0 - $i * $res_pitch}]
        set y [expr {$i % 2 == 0 ? $far : $near}]
        rect m1 [expr {$x + 0.23}] [expr {$y - 0.13}] [expr {$x - $res_pitch - 0.23}] [expr {$y + 0.13}]
    }
    rect m1 [expr {$res_x0 - 0.23}] [expr {$near - 0.13}] $gp_x [expr {$near + 0.13}]
    stack 1 3 $gp_x $near
    set x [expr {$res_x0 - 4 * $res_pitch}]
    rect m1 [expr {$x + 0.23}] [expr {$far - 0.13}] $vb_x [expr {$far + 0.13}]
    via via1 $vb_x $far
}
rect m2 [expr {$vb_x - 0.3}] [expr {-$cell_top + 0.4}] [expr {$vb_x + 0.3}] [expr {$cell_top - 0.4}]

# GP verticals, and the Metal5 tabs of the MIM bottom plates
foreach {s gp_x} [list 1 $gp1_x -1 $gp2_x] {
    rect m3 [expr {$gp_x - 0.3}] [expr {-$s * 0.9}] [expr {$gp_x + 0.3}] [expr {$s * 7.0}]
    rect m5 [expr {$cap_right - 0.2}] [expr {$s * 2.75}] [expr {$gp_x + 0.2}] [expr {$s * 3.25}]
    stack 3 5 $gp_x [expr {$s * 3.0}]
}

# TANK NODES
# The MIM top plates (TopMetal1) drop to Metal5 beside the capacitors through a TopVia1 field
# and run to the port labels, where a Via4 and Via3 field meets the node's Metal3. The Metal3
# spans both columns down to the outer row's track and continues in the node's own column past
# the other node's. Each drain track meets the column through a Via2 field beside the track,
# away from the axis. The fields are kept in the gap because a field over a row adds
# capacitance to the node.

set plate_w [expr {$plate_columns * 0.84 - 0.42 + 0.24}]
set plate_h [expr {$plate_rows * 0.84 - 0.42 + 0.24}]
set drain_h [cut_span $drain_rows 0.22]
set gap_left [expr {$outn_column - $column_w / 2.0}]
set gap_right [expr {$outp_column + $column_w / 2.0}]
foreach {s net_x column} [list 1 $outn_x $outn_column -1 $outp_x $outp_column] {
    set y [expr {$s * $tank_y}]

    # coupling capacitor's plate, TopVia1 squares 0.42 um apart
    rect m6 [expr {$cap_right - 1.5}] [expr {$y - $plate_h / 2.0 - 0.35}] \
        [expr {$plate_x + $plate_w / 2.0 + 0.35}] [expr {$y + $plate_h / 2.0 + 0.35}]
    rect via5 [expr {$plate_x - $plate_w / 2.0}] [expr {$y - $plate_h / 2.0}] \
        [expr {$plate_x + $plate_w / 2.0}] [expr {$y + $plate_h / 2.0}]
    rect m5 [expr {$plate_x - $plate_w / 2.0 - 0.05}] [expr {$y - $plate_h / 2.0 - 0.05}] \
        [expr {$plate_x + $plate_w / 2.0 + 0.05}] [expr {$y + $plate_h / 2.0 + 0.05}]
    rect m5 $plate_x [expr {$y - $strap_w / 2.0}] $net_x [expr {$y + $strap_w / 2.0}]

    # port
    field via3 $net_x $y $port_cuts $port_cuts
    field via4 $net_x $y $port_cuts $port_cuts

    # Metal3 down to the tracks
    set outer [expr {$s * ($row_y + $track_off)}]
    set inner [expr {-$s * ($row_y - $track_off)}]
    set edge [expr {$track_w / 2.0 - 0.05}]
    set outer_field [expr {$outer - $s * $edge + $s * $drain_h / 2.0}]
    set inner_field [expr {$inner + $s * $edge - $s * $drain_h / 2.0}]
    rect m3 $gap_left $y $gap_right [expr {$outer - $s * $track_w / 2.0}]
    rect m3 [expr {$column - $column_w / 2.0}] $y [expr {$column + $column_w / 2.0}] \
        [expr {$inner_field - $s * ($drain_h / 2.0 + 0.05)}]
    field via2 $column $outer_field $drain_columns $drain_rows
    field via2 $column $inner_field $drain_columns $drain_rows
}

# TAIL AND FOOT
# Both straps are 3 um of Metal3, 1.2 mA/um at 3.6 mA, and meet each row's source track
# through 21 Via2 cuts.

set tail_x [expr {$p_x0 + 9 * $p_pitch}]
set foot_x [expr {$n_x0 + 19 * $n_pitch}]
rect m3 [expr {$tail_x - 1.5}] -8.0 [expr {$tail_x + 1.5}] $cell_top
rect m3 [expr {$foot_x - 1.5}] [expr {-$cell_top}] [expr {$foot_x + 1.5}] [expr {$row_y + 0.8}]
foreach yc [list $row_y [expr {-$row_y}]] {
    field via2 $tail_x $yc 7 3
    field via2 $foot_x $yc 7 3
}

# PMOS well and its TAIL taps
rect nwell $well_left -8.5 $well_right 8.5
foreach s {1 -1} {
    set x1 [expr {$p_x0 - 0.5}]
    set x2 [expr {$p_end + 0.5}]
    rect nsd $x1 [expr {$s * 7.35}] $x2 [expr {$s * 7.95}]
    rect nsc [expr {$x1 + 0.2}] [expr {$s * 7.57}] [expr {$x2 - 0.2}] [expr {$s * 7.73}]
    rect m1 $x1 [expr {$s * 7.35}] $x2 [expr {$s * 7.95}]
    stack 1 3 $tail_x [expr {$s * 7.65}] 2.8 0.3
}

# SUBSTRATE TIES
# Rows of p+ to VSS around the NMOS pair: above, below, between the well and the pair,
# and at the far end.

set tie_rows [list \
    [list [expr {$well_right + 0.8}] 7.35 [expr {$n_end + 1.6}] 7.95] \
    [list [expr {$well_right + 0.8}] -7.95 [expr {$n_end + 1.6}] -7.35] \
    [list [expr {$well_right + 0.8}] -7.95 [expr {$well_right + 1.4}] 7.95] \
    [list [expr {$n_end + 1.0}] -7.95 [expr {$n_end + 1.6}] 7.95]]
foreach row $tie_rows {
    lassign $row x1 y1 x2 y2
    rect psd $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.22}] [expr {$x2 - 0.2}] [expr {$y2 - 0.22}]
    } else {
        rect psc [expr {$x1 + 0.22}] [expr {$y1 + 0.2}] [expr {$x2 - 0.22}] [expr {$y2 - 0.2}]
    }
    rect m1 $x1 $y1 $x2 $y2
}

# LABELS

label_on TAIL m3 $tail_x [expr {$cell_top - 0.5}] 1
label_on FOOT m3 $foot_x [expr {0.5 - $cell_top}] 2
label_on VB m2 $vb_x 0 3
label_on OUTP m5 $outp_x [expr {-$tank_y}] 4
label_on OUTN m5 $outn_x $tank_y 5
foreach row $tie_rows {
    lassign $row x1 y1 x2 y2
    label_on VSS m1 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] 6
}
label_on GP1 m3 $gp1_x 4.5
label_on GP2 m3 $gp2_x -4.5

gds write build/layout/ilona_gm.gds
quit -noprompt
