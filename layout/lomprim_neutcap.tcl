# Cross-coupled neutralisation capacitor pair: common-centroid cap_cmim units in two rows

source [file join [file dirname [info script]] lomprim_cmim_ref.tcl]

namespace eval lomprim::neutcap {
    # c is per branch in fF; w and l size one unit instead. An empty arrangement is ABBA... over BAAB...
    variable defaults {
        c 70.4  w 0  l 0  units 4  arrangement {}  x 0  y 0
    }

    # Unit plates: the bottom-plate connector must leave from the Metal5 plate.
    variable min_side 2.1
    variable max_side 30.0
    variable max_units 16

    # Offsets of the top and bottom connectors from a branch-1 unit's centre. The top one is
    # nearer the centre where narrow columns bring the TopMetal1 stubs within 1.64 um.
    variable top_u 0.6
    variable bottom_u 1.5
    variable stub_w [lomprim::rule topmetal1_width]
    variable stub_space [lomprim::rule topmetal1_space]

    # Channel between the rows, measured from a row's Metal5 edge
    variable pad_gap 0.3
    variable pad 0.62
    variable stub_past_plate 1.24
    variable lane_w 0.4
    variable lane_pitch 0.7
    variable first_lane 1.22
    variable middle_gap 1.3
    variable connector_w 0.3
    variable plate_gap 0.6
    variable lead 1.0
}

proc lomprim::neutcap::default_arrangement {units} {
    set bottom [string repeat ABBA [expr {$units / 4}]]
    return [list $bottom [string map {A B B A} $bottom]]
}

# Two rows, bottom first: half A and half B, unchanged by a half turn that swaps A and B,
# and with A's centroid at the array's centre.
proc lomprim::neutcap::check_arrangement {arrangement units} {
    if {[llength $arrangement] != 2} {
        lomprim::fail "arrangement must be two rows, bottom first, got '$arrangement'"
    }
    lassign $arrangement bottom top
    set n [string length $bottom]
    if {[string length $top] != $n || ![regexp {^[AB]+$} "$bottom$top"]} {
        lomprim::fail "arrangement rows must be equal strings of A and B, got '$arrangement'"
    }
    set a [regexp -all A "$bottom$top"]
    if {$a != $units || $n != $units} {
        lomprim::fail "arrangement '$arrangement' does not hold $units units of each branch"
    }
    set sum 0
    for {set i 0} {$i < $n} {incr i} {
        set opposite [string index $top [expr {$n - 1 - $i}]]
        if {[string index $bottom $i] eq $opposite} {
            lomprim::fail "arrangement '$arrangement' is not swapped into itself by a half turn"
        }
        foreach row [list $bottom $top] {
            if {[string index $row $i] eq "A"} { incr sum $i }
        }
    }
    if {2 * $sum != $units * ($n - 1) || [regexp -all A $bottom] * 2 != $units} {
        lomprim::fail "arrangement '$arrangement' is not common-centroid"
    }
}

proc lomprim::neutcap::params {args} {
    variable defaults
    variable min_side
    variable max_side
    variable max_units
    set params [lomprim::merge $defaults $args]
    dict with params {}
    lomprim::whole units $units 4
    if {$units % 4 != 0 || $units > $max_units} {
        lomprim::fail "units = $units is not a multiple of 4 from 4 to $max_units"
    }
    if {$arrangement eq ""} {
        set arrangement [default_arrangement $units]
    }
    check_arrangement $arrangement $units
    lassign [lomprim::cmim_ref::plate $args $c $w $l $min_side $max_side $units] w l
    lomprim::position x $x
    lomprim::position y $y
    dict set params w $w
    dict set params l $l
    dict set params arrangement $arrangement
    dict set params c [expr {$units * [lomprim::cmim_ref::capacitance $w $l]}]
    return $params
}

# Branch 1's wiring of one unit, centred on the array: a TopMetal1 stub to a TopVia1 pad,
# Metal5 connectors to the branch's Metal4 lanes, and the vias on them.
# SIDE is 1 for a bottom-row unit (channel above) and -1 for a top-row unit.
proc lomprim::neutcap::unit_wiring {xc yc side hy patch_y lanes top_u} {
    variable bottom_u
    variable stub_w
    variable pad_gap
    variable pad
    variable stub_past_plate
    variable connector_w
    set shapes {}
    set half [expr {$connector_w / 2.0}]

    # Unit frame: u across, v from the centre towards the channel. The bottom-plate
    # connector starts 0.1 um inside the plate.
    set to_xy {apply {{xc yc side u0 v0 u1 v1} {
        list [expr {$xc + $u0}] [expr {$yc + $side * $v0}] [expr {$xc + $u1}] [expr {$yc + $side * $v1}]
    }}}

    # The stub runs over the whole patch: one that starts at the patch's edge leaves a neck
    # under 1.64 um (TM1.a) where it is offset past the patch's side.
    lappend shapes [list metal6 {*}[{*}$to_xy $xc $yc $side [expr {$top_u - $stub_w / 2.0}] [expr {-$patch_y}] \
        [expr {$top_u + $stub_w / 2.0}] [expr {$hy + $stub_past_plate}]]]
    set pad_box [{*}$to_xy $xc $yc $side [expr {$top_u - $pad / 2.0}] [expr {$hy + $pad_gap}] \
        [expr {$top_u + $pad / 2.0}] [expr {$hy + $pad_gap + $pad}]]
    lappend shapes [list metal5 {*}$pad_box] [list via5 {*}$pad_box]

    foreach {u lane start} [list $top_u [lindex $lanes 0] [expr {$hy + $pad_gap}] \
            $bottom_u [lindex $lanes 1] [expr {$hy - 0.1}]] {
        lassign $lane low high
        set far [expr {$side > 0 ? $high : $low}]
        set x0 [expr {$xc + $u - $half}]
        set x1 [expr {$xc + $u + $half}]
        lappend shapes [list metal5 $x0 [expr {$yc + $side * $start}] $x1 $far]
        lappend shapes [list via4 $x0 $low $x1 $high]
    }
    return $shapes
}

proc lomprim::neutcap::draw {args} {
    variable bottom_u
    variable top_u
    variable stub_w
    variable stub_space
    variable lane_w
    variable lane_pitch
    variable first_lane
    variable middle_gap
    variable connector_w
    variable plate_gap
    variable lead
    set params [params {*}$args]
    dict with params {}
    lassign $arrangement bottom top
    set n [string length $bottom]

    # Array frame: centred on the origin, moved to X Y at the end
    set hx [expr {$w / 2.0 + $lomprim::cmim_ref::bottom_over_plate}]
    set hy [expr {$l / 2.0 + $lomprim::cmim_ref::bottom_over_plate}]
    set pitch [expr {2 * $hx + $plate_gap}]
    set stub_u [expr {min($top_u, ($pitch - $stub_w - $stub_space) / 2.0)}]
    set edge [expr {$first_lane + $lane_pitch + $lane_w + $middle_gap / 2.0}]
    set row_y [list [expr {-$edge - $hy}] [expr {$edge + $hy}]]
    set lanes {}
    foreach low [list [expr {-$edge + $first_lane}] [expr {-$edge + $first_lane + $lane_pitch}] \
            [expr {$middle_gap / 2.0}] [expr {$middle_gap / 2.0 + $lane_pitch}]] {
        lappend lanes [list $low [expr {$low + $lane_w}]]
    }
    set array_x [expr {$n * $pitch / 2.0 - $plate_gap / 2.0}]
    set west [expr {-$array_x - $lead}]
    set east [expr {$array_x + $lead}]
    set dx [expr {$x - $west}]
    set dy [expr {$y + $edge + 2 * $hy}]
    set patch_y [lindex [lomprim::cmim_ref::top_patch $w $l] 1]

    # Branch 1's units and wiring; branch 2 is their half turn about the centre.
    set shapes {}
    set xs {}
    for {set i 0} {$i < $n} {incr i} {
        set xc [expr {($i - ($n - 1) / 2.0) * $pitch}]
        foreach row {0 1} letters [list $bottom $top] {
            if {[string index $letters $i] ne "A"} { continue }
            set yc [lindex $row_y $row]
            lomprim::cmim_ref::unit $w $l [expr {$xc + $dx}] [expr {$yc + $dy}]
            lomprim::cmim_ref::unit $w $l [expr {$dx - $xc}] [expr {$dy - $yc}] 180
            lappend shapes {*}[unit_wiring $xc $yc [expr {$row == 0 ? 1 : -1}] $hy $patch_y $lanes $stub_u]
            lappend xs $xc
        }
    }

    # Branch 1's lanes, 0.2 um past their last via: INP out to the west, OUTN to the east
    set reach [expr {$connector_w / 2.0 + 0.2}]
    lassign [lindex $lanes 0] l0 l1
    lappend shapes [list metal4 $west $l0 [expr {[tcl::mathfunc::max {*}$xs] + $stub_u + $reach}] $l1]
    set inp [list metal4 $west $l0 [expr {$west + $lead}] $l1]
    lassign [lindex $lanes 1] l0 l1
    lappend shapes [list metal4 [expr {[tcl::mathfunc::min {*}$xs] + $bottom_u - $reach}] $l0 $east $l1]
    set outn [list metal4 [expr {$east - $lead}] $l0 $east $l1]

    # Metal before vias, so that each via lands on both of its metals
    foreach pass {metal via} {
        foreach shape $shapes {
            lassign $shape layer x0 y0 x1 y1
            if {($pass eq "via") != [string match via* $layer]} { continue }
            lomprim::rect $layer [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]
            lomprim::rect $layer [expr {$dx - $x1}] [expr {$dy - $y1}] [expr {$dx - $x0}] [expr {$dy - $y0}]
        }
    }

    # Branch 2's ports are the half turns of branch 1's.
    set ports [dict create]
    foreach {name box turned} [list INP $inp 0 INN $inp 1 OUTP $outn 1 OUTN $outn 0] {
        lassign $box layer x0 y0 x1 y1
        if {$turned} {
            lassign [list [expr {-$x1}] [expr {-$y1}] [expr {-$x0}] [expr {-$y0}]] x0 y0 x1 y1
        }
        dict set ports $name [list $layer [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
    }
    return [dict create bbox [list $x $y [expr {$x + 2 * $east}] [expr {$y + 2 * ($edge + 2 * $hy)}]] \
        ports $ports c $c w $w l $l arrangement $arrangement]
}
