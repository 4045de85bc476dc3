# PLACEMENT
# The axis between TANKP and TANKN is x = 0, with TANKP on the left. Paired parts are
# drawn once and mirrored about it. Lengths are in um.

set bus_inner 30.5   ;# inner edge of each tank bus
set bus_width 3.5
set fixed_side 12.62
set bit_side {5.95 8.35 11.79 16.64}
set bk_x {-2.6 -3.4 3.4 2.6}   ;# B0..B3 lines on Metal4
set vss_x -1.255
set vdd_x 1.255

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vias from metal `from` up to metal `to` at one point, with landing pads that meet the
# minimum area of Metal2 to Metal4.
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        if {$level == 5} {
            square m5 $x $y 0.62
            square via5 $x $y 0.62
            square m6 $x $y 1.64
            continue
        }
        square m$level $x $y [expr {$level == 1 ? 0.3 : 0.4}]
        square via$level $x $y 0.2
        square m[expr {$level + 1}] $x $y [expr {$level == 4 ? 0.62 : 0.4}]
    }
}

proc pairstack {x y from to} {
    stack $x $y $from $to
    stack [expr {-$x}] $y $from $to
}

proc place {cell x y {orient ""}} {
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }
}

proc mark {name layer x y {port 0}} {
    square $layer $x $y 0.1
    label $name c $layer
    if {$port} {
        select area label
        port make
        select clear
    }
}

# DEVICE CELLS
proc device {name draw defaults options} {
    load $name
    box values 0 0 0 0
    $draw [dict merge [$defaults] $options]
}

set mos_options {l 0.13 viagate 0 guard 0 doports 0}
device ilona_array_ngate_up sg13g2::sg13_lv_nmos_draw sg13g2::sg13_lv_nmos_defaults \
    [dict merge $mos_options {w 0.3 nf 1 topc 1 botc 0}]
device ilona_array_ngate_down sg13g2::sg13_lv_nmos_draw sg13g2::sg13_lv_nmos_defaults \
    [dict merge $mos_options {w 0.3 nf 1 topc 0 botc 1}]
device ilona_array_pgate_up sg13g2::sg13_lv_pmos_draw sg13g2::sg13_lv_pmos_defaults \
    [dict merge $mos_options {w 0.6 nf 1 topc 1 botc 0}]
for {set bit 0} {$bit < 4} {incr bit} {
    set fingers [expr {4 << $bit}]
    device ilona_array_switch$bit sg13g2::sg13_lv_nmos_draw sg13g2::sg13_lv_nmos_defaults \
        [dict merge $mos_options [list w 3.5 nf $fingers conn_gates 1 viasrc 0 viadrn 0]]
    device ilona_array_cap$bit sg13g2::cap_cmim_draw sg13g2::cap_cmim_defaults \
        [list w [lindex $bit_side $bit] l [lindex $bit_side $bit] upcontact 1 doports 0]
}
device ilona_array_cap_fixed sg13g2::cap_cmim_draw sg13g2::cap_cmim_defaults \
    [list w $fixed_side l $fixed_side upcontact 1 doports 0]

# Magic writes its rppd without EXTBlock, which the extractor needs over the whole body,
# so the bias resistor is the kit's KLayout PCell, read back as a fixed cell.
set pcell_script build/layout/ilona_array_rbias.py
set pcell_gds build/layout/ilona_array_rbias.gds
set handle [open $pcell_script w]
puts $handle {import pya
layout = pya.Layout()
layout.dbu = 0.001
variant = layout.create_cell('rppd', 'SG13_dev', {'w': '0.5u', 'l': '10u', 'b': 0})
top = layout.create_cell('ilona_array_rbias')
top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(out)}
close $handle
set env(KLAYOUT_PATH) $env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
exec klayout -zz -rd out=$pcell_gds -r $pcell_script
gds readonly true
gds read $pcell_gds

load ilona_array
box values 0 0 0 0

# A cap cell with its bottom-plate contact has its MIM centre 1.24 um left of its origin.
set cap_offset 1.24
set resistor_x [expr {-$bus_inner - 2.1}]
set head 5.28   ;# PCell contact centre from the middle of its body

# BITS
set row_base 0.0
for {set bit 0} {$bit < 4} {incr bit} {
    set fingers [expr {4 << $bit}]
    set side [lindex $bit_side $bit]
    set half_switch [expr {$fingers * 0.255 + 0.15}]
    set strip_edge [expr {$fingers * 0.255}]
    set column [expr {max($half_switch + 1.0, 4.5)}]
    set field_x [expr {$column + 0.65}]   ;# inner edge of the cut fields up to the MIM

    if {$bit > 0} {
        # a tall MIM reaches below its row's ties
        set low [expr {min(0.0, 5.8 - $side / 2.0)}]
        set row_base [expr {$row_top + 1.0 - $low}]
    }
    set row_a [expr {$row_base + 2.4}]
    set row_b [expr {$row_a + 2.0}]
    set switch_y [expr {$row_a + 4.0}]

    # substrate ties
    set tie_y [expr {$row_base + 0.35}]
    pair psd 0 [expr {$tie_y - 0.15}] [expr {$column + 0.67}] [expr {$tie_y + 0.15}]
    pair psc 0 [expr {$tie_y - 0.08}] [expr {$column + 0.6}] [expr {$tie_y + 0.08}]
    pair m1 0 [expr {$tie_y - 0.15}] [expr {$column + 0.65}] [expr {$tie_y + 0.15}]

    # Series switch on the axis. Drains are strapped at the top of the fingers and sources
    # at the bottom, so the two nets face each other only in Metal1 and Coff stays low.
    place ilona_array_switch$bit 0 $switch_y
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set x [expr {($strip - $fingers / 2) * 0.51}]
        set sign [expr {$strip % 2 == 0 ? 1 : -1}]
        foreach dy {1.1 1.52} {
            square via1 $x [expr {$switch_y + $sign * $dy}] 0.2
        }
    }
    rect m2 [expr {-$column + 0.155}] [expr {$switch_y + 0.95}] [expr {$strip_edge + 0.15}] [expr {$switch_y + 1.67}]
    rect m2 [expr {-$strip_edge - 0.15}] [expr {$switch_y - 1.67}] [expr {$column - 0.155}] [expr {$switch_y - 0.95}]

    # pull-downs, inverter and bias switches
    foreach sign {-1 1} orient {"" h} {
        place ilona_array_ngate_up [expr {$sign * $column}] [expr {$row_a + 0.095}] $orient
        place ilona_array_ngate_down [expr {$sign * $column}] [expr {$row_b - 0.095}] $orient
    }
    place ilona_array_ngate_up -1.0 [expr {$row_a + 0.095}]
    place ilona_array_pgate_up 1.0 [expr {$row_a - 0.055}]

    # inverter well and its tie
    rect nwell 0.285 [expr {$row_a - 1.45}] 1.8 [expr {$row_a + 0.46}]
    rect nsd 1.03 [expr {$row_a - 1.1}] 1.48 [expr {$row_a - 0.8}]
    square nsc $vdd_x [expr {$row_a - 0.95}] 0.16
    rect m1 1.105 [expr {$row_a - 1.1}] 1.405 [expr {$row_a - 0.3}]

    # pads that only meet Metal2 grow to the minimum Metal1 area
    pair m1 [expr {$column - 0.405}] [expr {$row_a - 0.2}] [expr {$column - 0.105}] $row_a
    rect m1 -0.895 [expr {$row_a - 0.2}] -0.595 $row_a
    pair m1 [expr {$column - 0.405}] $row_b [expr {$column - 0.105}] [expr {$row_b + 0.2}]
    pair m1 [expr {$column + 0.105}] $row_b [expr {$column + 0.405}] [expr {$row_b + 0.2}]
    pair m2 [expr {$column + 0.155}] [expr {$row_a - 0.6}] [expr {$column + 0.355}] $row_a

    # sources to the ties
    pair m1 [expr {$column + 0.105}] $tie_y [expr {$column + 0.405}] $row_a
    rect m1 -1.405 $tie_y -1.105 $row_a

    # B line on the gates, up to the switch
    rect m1 [expr {-$column - 0.13}] [expr {$row_a + 0.29}] [expr {$column + 0.13}] [expr {$row_a + 0.45}]
    rect m1 -0.15 [expr {$row_a + 0.29}] 0.15 [expr {$switch_y - 1.89}]
    set x [lindex $bk_x $bit]
    rect m1 [expr {$x - 0.15}] [expr {$row_a + 0.15}] [expr {$x + 0.15}] [expr {$row_a + 0.45}]
    stack $x [expr {$row_a + 0.3}] 1 4
    rect m4 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] [expr {$row_a + 0.5}]

    # supplies to the bundle
    stack $vss_x $row_a 2 4
    stack $vdd_x [expr {$row_a - 0.15}] 2 4
    set supply_top [expr {$row_a + 0.2}]

    # inverter output to the bias switch gates
    rect m2 -0.845 [expr {$row_a - 0.1}] 0.845 [expr {$row_a + 0.1}]
    stack 0 $row_a 2 3
    rect m3 -0.15 $row_a 0.15 [expr {$row_a + 1.5}]
    rect m3 [expr {-$column - 0.6}] [expr {$row_a + 1.2}] [expr {$column + 0.6}] [expr {$row_a + 1.5}]
    pair m1 [expr {$column - 0.13}] [expr {$row_a + 1.2}] [expr {$column + 0.5}] [expr {$row_a + 1.71}]
    pairstack [expr {-$column - 0.35}] [expr {$row_a + 1.35}] 1 3

    # switch nodes: pull-down and bias switch to the switch straps
    pair m2 [expr {$column - 0.355}] [expr {$row_a - 0.145}] [expr {$column - 0.155}] [expr {$switch_y + 1.67}]

    # Switch nodes up to the MIM top plates through fields of cuts. One cut a level put about
    # 30 ohm in series with each side of every bit (Process Specification, section 2.14).
    pair m2 [expr {$column - 0.355}] [expr {$switch_y - 0.82}] [expr {$column + 0.855}] [expr {$switch_y + 0.82}]
    pair via2 [expr {$column - 0.305}] [expr {$switch_y - 0.72}] [expr {$column + 0.805}] [expr {$switch_y + 0.72}]
    foreach layer {m3 m4 m5} {
        pair $layer [expr {$column - ($layer eq "m3" ? 0.405 : -0.55)}] [expr {$switch_y - 1.4}] \
            [expr {$field_x + 1.56}] [expr {$switch_y + 1.4}]
    }
    foreach layer {via3 via4 via5} {
        pair $layer $field_x [expr {$switch_y - 1.3}] [expr {$field_x + 1.46}] [expr {$switch_y + 1.3}]
    }

    # MIM pair, bottom plates on the tanks, top plates on the switch nodes
    set cap_x [expr {-$bus_inner + $side / 2.0 + 1.44}]
    place ilona_array_cap$bit [expr {$cap_x - $cap_offset}] $switch_y h
    place ilona_array_cap$bit [expr {-$cap_x + $cap_offset}] $switch_y
    pair m6 [expr {$field_x - 0.32}] [expr {$switch_y - 1.62}] [expr {-$cap_x - $side / 2.0 + 0.2}] [expr {$switch_y + 1.62}]

    # bias resistors under the tank buses
    set resistor_y [expr {$row_b + $head}]
    place ilona_array_rbias [expr {$resistor_x - 0.25}] [expr {$resistor_y - 5.0}]
    place ilona_array_rbias [expr {-$resistor_x - 0.25}] [expr {$resistor_y - 5.0}]
    pair m2 [expr {$column + 0.155}] [expr {$row_b - 0.145}] [expr {-$resistor_x + 0.2}] [expr {$row_b + 0.145}]
    pairstack $resistor_x $row_b 1 2
    pairstack $resistor_x [expr {$row_b + 2 * $head}] 1 6

    # net names for the benches
    mark swp$bit m3 [expr {-$column - 0.6}] $switch_y
    mark swn$bit m3 [expr {$column + 0.6}] $switch_y
    mark bitn$bit m3 0 [expr {$row_a + 1.35}]
    mark biasp$bit m2 [expr {-$column - 1.0}] $row_b
    mark biasn$bit m2 [expr {$column + 1.0}] $row_b

    set row_top [expr {max($switch_y + 0.6 + $side / 2.0, $row_b + 2 * $head + 0.82)}]
}

rect m4 [expr {$vss_x - 0.2}] 0 [expr {$vss_x + 0.2}] $supply_top
rect m4 [expr {$vdd_x - 0.2}] 0 [expr {$vdd_x + 0.2}] $supply_top

# FIXED PAIR
# C1 has its top plate on TANKP and C2 on TANKN; each is the other's mirror image, so
# both tanks carry one top plate and one bottom plate.
set fixed_half [expr {$fixed_side / 2.0}]
set fixed_x 0.89
set c1_y [expr {$row_top + 1.0 + $fixed_half + 0.6}]
set c2_y [expr {$c1_y + $fixed_side + 2.2}]
place ilona_array_cap_fixed [expr {-$fixed_x + $cap_offset}] $c1_y
place ilona_array_cap_fixed [expr {$fixed_x - $cap_offset}] $c2_y h
set plate_edge [expr {$fixed_half - 0.2 + $fixed_x}]
set strip_edge [expr {$fixed_half + 3.08 - $fixed_x}]
rect m6 -$bus_inner [expr {$c1_y - 2.0}] [expr {-$plate_edge}] [expr {$c1_y + 2.0}]
rect m6 [expr {$strip_edge - 1.64}] [expr {$c1_y - 2.0}] $bus_inner [expr {$c1_y + 2.0}]
rect m6 $plate_edge [expr {$c2_y - 2.0}] $bus_inner [expr {$c2_y + 2.0}]
rect m6 -$bus_inner [expr {$c2_y - 2.0}] [expr {-$strip_edge + 1.64}] [expr {$c2_y + 2.0}]

# TANK BUSES
# TopMetal2 over the TopMetal1 bus, stitched by TopVia2 along its length. The tank ports are
# at the top end, beside the fixed pair, so the bits' small currents take the long way.
set top [expr {$c2_y + $fixed_half + 0.6}]
set outer [expr {$bus_inner + $bus_width}]
set port_y [expr {$top - 1.0}]
pair m6 $bus_inner 0 $outer $top
pair m7 $bus_inner 0 $outer $top
pair via6 $bus_inner 0 $outer $top

# PORTS
mark TANKP m7 [expr {-$bus_inner - $bus_width / 2.0}] $port_y 1
mark TANKN m7 [expr {$bus_inner + $bus_width / 2.0}] $port_y 1
for {set bit 0} {$bit < 4} {incr bit} {
    mark B$bit m4 [lindex $bk_x $bit] 0.2 1
}
mark VDD m4 $vdd_x 0.2 1
mark VSS m4 $vss_x 0.2 1

gds write build/layout/ilona_array.gds
quit -noprompt
