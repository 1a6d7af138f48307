# LNA floorplan: the blocks at their drawn sizes, mirrored about x = 0, before routing

source [file join [file dirname [info script]] lna_devices.tcl]

namespace eval lomprim::floorplan {
    # Passives per side
    variable coupling_plate [list [lomprim::size cc_w] [lomprim::size cc_l]]
    variable feedback [list rppd [lomprim::size rf_w] [lomprim::size rf_l]]
    variable series [list rppd [lomprim::size rs_w] [lomprim::size rs_l]]
    variable bias [list rhigh [lomprim::size rb_w] [lomprim::size rb_l]]

    # Rows, in um. The supply channel keeps the nBuLay under lna_mp and lna_mr over the 3.2 um that the
    # kit's DRC (NBL.c) wants between nBuLay of different nets: in the floorplan the two wells are separate
    # nets, and in the LNA the Metal3 strap on the axis joins them on VDD.
    variable bottom_channel 2.5
    variable pair_channel 3.0
    variable supply_channel 3.5
    variable gate_lane 2.0
    variable top_edge 1.0

    # Columns, in um
    variable drain_lane 2.0
    variable resistor_gap 1.0

    # RF is centred in a row this tall at the top of the drain lane, so that its width can change
    # while RS and the routes to both stay in place.
    variable feedback_row 2.0
    variable input_gap 1.5
    variable input_channel 6.0
    variable side_edge 1.0

    # Centre channel: IBIAS, RB, plate lane
    variable centre_lane 2.0
    variable bias_gap 0.5
    variable bias_lane 1.3

    # Gap between a capacitor's plates
    variable plate_gap 0.6

    # Shield inset
    variable shield_inset 0.5

    # Block sizes, for lna.tcl's check
    variable blocks {}
}

# Block in its own cell; returns its width and height in um
proc lomprim::floorplan::block {name script} {
    variable blocks
    lomprim::new_cell $name
    uplevel 1 $script
    select top cell
    lassign [box values] x0 y0 x1 y1
    dict set blocks $name [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
    dict get $blocks $name
}

# Device cell at its default sizes
proc lomprim::floorplan::device {name} {
    lassign [dict get [lomprim::lna_devices::cells] $name] maker params
    block $name {$maker $params}
}

# Block with its lower-left corner at X Y
proc lomprim::floorplan::place {name x y {orientation 0}} {
    box position [lomprim::snap $x]um [lomprim::snap $y]um
    if {[getcell $name $orientation] eq ""} {
        lomprim::fail "no instance of $name"
    }
    select clear
}

# Block centred on the axis
proc lomprim::floorplan::place_centre {name y width} {
    place $name [expr {-$width / 2.0}] $y
}

# Block left of the axis, mirrored right
proc lomprim::floorplan::place_pair {name x y width {orientation 0}} {
    place $name $x $y $orientation
    set mirrored [expr {$orientation eq "0" ? "h" : "${orientation}h"}]
    place $name [expr {-$x - $width}] $y $mirrored
}

proc lomprim::floorplan::resistor {device w l} {
    sg13g2::${device}_draw [dict merge [sg13g2::${device}_defaults] \
        [list w $w l $l nx 1 bar 0 guard 0 doports 0]]
}

# Every block into CELL, the outline as its fixed box
proc lomprim::floorplan::draw {{cell lna_floorplan}} {
    variable coupling_plate
    variable feedback
    variable series
    variable bias
    variable bottom_channel
    variable pair_channel
    variable supply_channel
    variable gate_lane
    variable top_edge
    variable drain_lane
    variable resistor_gap
    variable feedback_row
    variable input_gap
    variable input_channel
    variable side_edge
    variable centre_lane
    variable bias_gap
    variable bias_lane
    variable plate_gap
    variable shield_inset

    # Blocks
    lassign [device lna_mn] mn_w mn_h
    lassign [device lna_mp] mp_w mp_h
    lassign [device lna_mr] mr_w mr_h
    lassign [device lna_cn] cn_w cn_h
    lassign [block lna_fp_rf {resistor {*}$feedback}] rf_h rf_w
    lassign [block lna_fp_rs {resistor {*}$series}] rs_h rs_w
    lassign [block lna_fp_rb {resistor {*}$bias}] rb_w rb_h
    lassign $coupling_plate plate_w plate_l
    set plate_x [expr {$plate_w / 2.0 + $lomprim::cmim_ref::bottom_over_plate}]
    set plate_y [expr {$plate_l / 2.0 + $lomprim::cmim_ref::bottom_over_plate}]
    lassign [block lna_fp_cc {
        lomprim::cmim_ref::unit $plate_w $plate_l $plate_x $plate_y
        lomprim::cmim_ref::unit $plate_w $plate_l $plate_x [expr {3 * $plate_y + $plate_gap}]
    }] cc_w cc_h

    # Columns beside lna_mn; RF and RS are turned so that current runs across.
    set resistor_x1 [expr {-$mn_w / 2.0 - $drain_lane}]
    set resistor_half [expr {-$resistor_x1 + max($rf_w, $rs_w)}]
    set widest [expr {max($resistor_half, $mp_w / 2.0, $mr_w / 2.0, $cn_w / 2.0)}]
    set input_x1 [expr {-($widest + $input_gap)}]
    set input_x0 [expr {$input_x1 - $input_channel}]

    # Coupling capacitor columns
    set rb_x1 [expr {-$centre_lane / 2.0 - $bias_gap}]
    set rb_x0 [expr {$rb_x1 - $rb_w}]
    set cc_x1 [expr {$rb_x0 - $bias_lane}]
    set cc_x0 [expr {$cc_x1 - $cc_w}]
    set half [expr {-min($cc_x0, $input_x0) + $side_edge}]

    # Rows, bottom up
    set mn_y0 $bottom_channel
    set mp_y0 [expr {$mn_y0 + $mn_h + $pair_channel}]
    set mr_y0 [expr {$mp_y0 + $mp_h + $supply_channel}]
    set cn_y0 [expr {$mr_y0 + $mr_h + $gate_lane}]
    set cc_y0 [expr {$cn_y0 + $cn_h + $gate_lane}]
    set top [expr {$cc_y0 + $cc_h + $top_edge}]

    # Input shields
    set shield_w [expr {$input_channel - 2 * $shield_inset}]
    set shield_h [lomprim::snap [expr {$cc_y0 - 2 * $shield_inset}]]
    block lna_fp_shield {lomprim::shield::draw mode floating orientation h length $shield_w width $shield_h}

    lomprim::new_cell $cell
    place_centre lna_mn $mn_y0 $mn_w
    place_centre lna_mp $mp_y0 $mp_w

    # The mirror is one cell of two unequal groups, so it goes on the axis rather than beside one device.
    place_centre lna_mr $mr_y0 $mr_w
    place_centre lna_cn $cn_y0 $cn_w

    # RF at the top of the drain lane, next to the pair channel, RS under it
    if {$rf_h > $feedback_row} {
        lomprim::fail "RF is $rf_h um wide, more than its $feedback_row um row"
    }
    set row_y0 [expr {$mn_y0 + $mn_h - $feedback_row}]
    set rf_y0 [expr {$row_y0 + ($feedback_row - $rf_h) / 2.0}]
    set rs_y0 [expr {$row_y0 - $resistor_gap - $rs_h}]
    place_pair lna_fp_rf [expr {$resistor_x1 - $rf_w}] $rf_y0 $rf_w 90
    place_pair lna_fp_rs [expr {$resistor_x1 - $rs_w}] $rs_y0 $rs_w 90

    place_pair lna_fp_shield [expr {$input_x0 + $shield_inset}] $shield_inset $shield_w
    place_pair lna_fp_cc $cc_x0 $cc_y0 $cc_w

    # RB's bottom head at the gate lane, where the bias route leaves
    place_pair lna_fp_rb $rb_x0 $cc_y0 $rb_w

    property FIXED_BBOX "[lomprim::snap -$half] 0 [lomprim::snap $half] [lomprim::snap $top]"
}

proc lomprim::floorplan::build {path} {
    draw
    lomprim::write_gds lna_floorplan $path
}
