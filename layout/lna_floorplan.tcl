# LNA floorplan: the device cells and passives at their drawn sizes, mirrored about x = 0, before routing

source [file join [file dirname [info script]] lna_devices.tcl]

namespace eval lomprim::floorplan {
    # Passive sizes per side, as in scripts/lna_schematic.py; the devices come from lna_devices.tcl.
    variable coupling_plate {25 25}
    variable feedback {rppd 1.82 3.15}
    variable series {rppd 7 0.55}
    variable bias {rhigh 1 14}

    # Rows, in um: VSS rail and the input and output entries below lna_mn, gate and drain links between
    # the pairs, VDD rail above lna_mp, bias and gate lanes either side of lna_cn
    variable bottom_channel 2.5
    variable pair_channel 3.0
    variable supply_channel 3.5
    variable gate_lane 2.0
    variable top_edge 1.0

    # The supply channel parts the nBuLay under lna_mp and lna_mr, which the kit's DRC (NBL.c) wants 3.2 um
    # apart while their wells are not yet joined on VDD.

    # Columns, in um: drain lane beside lna_mn's drain spine, RF and RS, the shielded input route
    variable drain_lane 2.0
    variable resistor_gap 1.0

    # RF is centred in a row this tall at the top of the drain lane, so that its width can change
    # while RS and the routes to both stay in place.
    variable feedback_row 2.0
    variable input_gap 1.5
    variable input_channel 6.0
    variable side_edge 1.0

    # Centre channel between the coupling capacitors: IBIAS on the axis, RB, then a lane to the plate
    variable centre_lane 2.0
    variable bias_gap 0.5
    variable bias_lane 1.3

    # Metal5 to Metal5 between the two plates of one coupling capacitor
    variable plate_gap 0.6

    # Shield strips start this far inside the channel and the outline.
    variable shield_inset 0.5
}

# Draw a block into its own cell; returns its width and height in um.
proc lomprim::floorplan::block {name script} {
    lomprim::new_cell $name
    uplevel 1 $script
    select top cell
    lassign [box values] x0 y0 x1 y1
    list [expr {$x1 - $x0}] [expr {$y1 - $y0}]
}

# One of lna_devices.tcl's cells, drawn by its own maker at the default sizes
proc lomprim::floorplan::device {name} {
    lassign [dict get [lomprim::lna_devices::cells] $name] maker params
    block $name {$maker $params}
}

# Place a block cell with its lower-left corner at X Y; orientation as Magic's getcell takes it
proc lomprim::floorplan::place {name x y {orientation 0}} {
    box position [lomprim::snap $x]um [lomprim::snap $y]um
    if {[getcell $name $orientation] eq ""} {
        lomprim::fail "no instance of $name"
    }
    select clear
}

# Place a block centred on the axis
proc lomprim::floorplan::place_centre {name y width} {
    place $name [expr {-$width / 2.0}] $y
}

# Place a block left of the axis and its mirror image right of it
proc lomprim::floorplan::place_pair {name x y width {orientation 0}} {
    place $name $x $y $orientation
    set mirrored [expr {$orientation eq "0" ? "h" : "${orientation}h"}]
    place $name [expr {-$x - $width}] $y $mirrored
}

proc lomprim::floorplan::resistor {device w l} {
    sg13g2::${device}_draw [dict merge [sg13g2::${device}_defaults] \
        [list w $w l $l nx 1 bar 0 guard 0 doports 0]]
}

# Place every block into CELL, with the outline as its fixed box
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

    # Device cells with their rings, and the passives, each in its own cell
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

    # Columns beside lna_mn: the drain lane, RF and RS rotated so that current runs across, the input channel
    set resistor_x1 [expr {-$mn_w / 2.0 - $drain_lane}]
    set resistor_half [expr {-$resistor_x1 + max($rf_w, $rs_w)}]
    set widest [expr {max($resistor_half, $mp_w / 2.0, $mr_w / 2.0, $cn_w / 2.0)}]
    set input_x1 [expr {-($widest + $input_gap)}]
    set input_x0 [expr {$input_x1 - $input_channel}]

    # Coupling capacitor columns either side of the centre channel with RB and the IBIAS lane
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

    # Input shields from the bottom edge to the coupling capacitors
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

    # RB with its bottom head at the gate lane, where the bias route leaves for the PMOS gates
    place_pair lna_fp_rb $rb_x0 $cc_y0 $rb_w

    property FIXED_BBOX "[lomprim::snap -$half] 0 [lomprim::snap $half] [lomprim::snap $top]"
}

proc lomprim::floorplan::build {path} {
    draw
    lomprim::write_gds lna_floorplan $path
}
