# Metal1 strip shield under pads and signal routes, floating or tied to VSS

source [file join [file dirname [info script]] lomprim_lib.tcl]

namespace eval lomprim::shield {
    variable defaults {
        mode floating  orientation h  length 12  width 6  strip_w 0.3  pitch 0.6  rail_w 1.0
        x 0  y 0
    }

    # Kit rules for Metal1, in um
    variable min_strip_w [lomprim::rule metal1_width]
    variable min_space [lomprim::rule metal1_space]
    variable wide_strip_w [lomprim::rule metal1_wide]
    variable wide_space [lomprim::rule metal1_wide_space]

    # Generator limits
    variable max_strip_w 10.0
    variable min_length 1.0
}

# Strips run along x for orientation h and along y for v; each strip runs the whole length
# of the area along that direction, and they are repeated across it from its low edge.
proc lomprim::shield::params {args} {
    variable defaults
    variable min_strip_w
    variable min_space
    variable wide_strip_w
    variable wide_space
    variable max_strip_w
    variable min_length
    set params [lomprim::merge $defaults $args]
    dict with params {}
    if {$mode ni {floating vss}} {
        lomprim::fail "mode must be floating or vss, got '$mode'"
    }
    if {$orientation ni {h v}} {
        lomprim::fail "orientation must be h (strips along x) or v (strips along y), got '$orientation'"
    }
    lomprim::length strip_w $strip_w $min_strip_w
    if {$strip_w > $max_strip_w + 1e-9} {
        lomprim::fail "strip_w = $strip_w um is over the maximum of $max_strip_w um"
    }

    # Metal1 lines wider than 0.3 um need 0.22 um to their neighbours (M1.e).
    set space [expr {$strip_w > $wide_strip_w + 1e-9 ? $wide_space : $min_space}]
    lomprim::length pitch $pitch [expr {[lomprim::snap [expr {$strip_w + $space}]] + 0.0}]
    lomprim::length rail_w $rail_w $min_strip_w

    # At least two strips across the area
    set along [expr {$orientation eq "h" ? "length" : "width"}]
    set across [expr {$orientation eq "h" ? "width" : "length"}]
    lomprim::length $along [set $along] $min_length
    lomprim::length $across [set $across] [expr {[lomprim::snap [expr {$pitch + $strip_w}]] + 0.0}]
    lomprim::position x $x
    lomprim::position y $y
    return $params
}

proc lomprim::shield::count {params} {
    dict with params {}
    set across [expr {$orientation eq "h" ? $width : $length}]
    expr {int(floor(($across - $strip_w) / $pitch + 1e-6)) + 1}
}

# Strip rectangles {x0 y0 x1 y1} in um, lowest first
proc lomprim::shield::strips {params} {
    dict with params {}
    set rectangles {}
    for {set k 0} {$k < [count $params]} {incr k} {
        set low [expr {$k * $pitch}]
        if {$orientation eq "h"} {
            lappend rectangles [list $x [expr {$y + $low}] [expr {$x + $length}] [expr {$y + $low + $strip_w}]]
        } else {
            lappend rectangles [list [expr {$x + $low}] $y [expr {$x + $low + $strip_w}] [expr {$y + $width}]]
        }
    }
    return $rectangles
}

# The VSS rail runs along the strips' low ends (left for h, bottom for v), so every strip
# joins it at one end only and the shield holds no closed loop.
proc lomprim::shield::rail {params} {
    dict with params {}
    if {$orientation eq "h"} {
        return [list [expr {$x - $rail_w}] $y $x [expr {$y + $width}]]
    }
    return [list $x [expr {$y - $rail_w}] [expr {$x + $length}] $y]
}

proc lomprim::shield::draw {args} {
    set params [params {*}$args]
    dict with params {}

    set strips [strips $params]
    foreach strip $strips {
        lomprim::rect metal1 {*}$strip
    }

    set ports {}
    set bbox [list $x $y [expr {$x + $length}] [expr {$y + $width}]]
    if {$mode eq "vss"} {
        set rail [rail $params]
        lomprim::rect metal1 {*}$rail
        dict set ports VSS [list metal1 {*}$rail]
        lassign $rail rx0 ry0
        set bbox [list [expr {min($x, $rx0)}] [expr {min($y, $ry0)}] {*}[lrange $bbox 2 3]]
    }
    return [dict create bbox $bbox ports $ports strips $strips]
}

# The shield check's parameter file: a flat JSON object of the merged parameters
proc lomprim::shield::fields {cell args} {
    dict merge [dict create cell $cell layer metal1] [params {*}$args]
}

proc lomprim::shield::record {path cell args} {
    lomprim::write_text $path [lomprim::json_object [fields $cell {*}$args]]
}
