# Closed substrate or n-well guard ring painted from SG13G2 layers

source [file join [file dirname [info script]] lomprim_lib.tcl]

namespace eval lomprim::guard_ring {
    variable defaults {
        type p  inner_w 10  inner_h 10  ring_w 0.5  x 0  y 0
    }
    variable min_ring_w 0.30
    variable min_inner 0.50
    variable well_over_ntap [lomprim::rule nwell_over_ntap]
}

proc lomprim::guard_ring::params {args} {
    variable defaults
    variable min_ring_w
    variable min_inner
    set params [lomprim::merge $defaults $args]
    dict with params {}
    if {$type ni {n p}} {
        lomprim::fail "type must be p (substrate ring) or n (n-well ring), got '$type'"
    }
    lomprim::length ring_w $ring_w $min_ring_w
    lomprim::length inner_w $inner_w $min_inner
    lomprim::length inner_h $inner_h $min_inner
    lomprim::position x $x
    lomprim::position y $y
    return $params
}

proc lomprim::guard_ring::draw {args} {
    variable well_over_ntap
    set params [params {*}$args]
    dict with params {}

    if {$type eq "p"} {
        lassign {ptap ptapc} tap tapc
    } else {
        lassign {ntap ntapc} tap tapc
    }
    set x0 [expr {$x - $ring_w}]
    set y0 [expr {$y - $ring_w}]
    set x1 [expr {$x + $inner_w + $ring_w}]
    set y1 [expr {$y + $inner_h + $ring_w}]
    set mid [expr {$ring_w / 2.0}]

    # Four sides, each with a contact stripe along its centre line
    set sides [list \
        [list $x0 $y0 $x1 $y] \
        [list $x0 [expr {$y + $inner_h}] $x1 $y1] \
        [list $x0 $y $x [expr {$y + $inner_h}]] \
        [list [expr {$x + $inner_w}] $y $x1 [expr {$y + $inner_h}]]]
    foreach side $sides {
        lassign $side a b c d
        lomprim::rect $tap $a $b $c $d
        lomprim::rect metal1 $a $b $c $d
    }
    set cont [lomprim::rule contact_size]
    set inset [expr {$mid - $cont / 2.0}]
    lomprim::rect $tapc [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y0 + $inset + $cont}]
    lomprim::rect $tapc [expr {$x0 + $inset}] [expr {$y1 - $inset - $cont}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    lomprim::rect $tapc [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x0 + $inset + $cont}] [expr {$y1 - $inset}]
    lomprim::rect $tapc [expr {$x1 - $inset - $cont}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]

    # The n-well ring's well covers the inside too, so a PMOS sits in the same well.
    if {$type eq "n"} {
        lomprim::rect nwell [expr {$x0 - $well_over_ntap}] [expr {$y0 - $well_over_ntap}] \
            [expr {$x1 + $well_over_ntap}] [expr {$y1 + $well_over_ntap}]
    }
    set port [list metal1 $x0 $y0 $x1 $y]
    return [dict create bbox [list $x0 $y0 $x1 $y1] ports [dict create B $port]]
}
