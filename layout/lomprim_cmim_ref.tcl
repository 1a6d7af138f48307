# MIM reference cell: the kit's cap_cmim with both plates on ports

source [file join [file dirname [info script]] lomprim_lib.tcl]

namespace eval lomprim::cmim_ref {
    # Either c (fF) for a square plate, or the plate's w and l (um)
    variable defaults {
        c 100  w 0  l 0  x 0  y 0
    }

    # Kit cmim_core, fF/um2 and fF/um
    variable carea [lomprim::size mim_carea]
    variable cperi [lomprim::size mim_cperi]

    # Kit generator's plate limits
    variable min_side 2.0
    variable max_side 30.0

    # Kit generator's Metal5 margin and TopMetal1 inset
    variable bottom_over_plate 0.6
    variable top_inset 0.2
    variable top_min [lomprim::rule topmetal1_width]

    # Port leads beyond the plate
    variable lead 1.0
    variable lead_w 1.64
}

proc lomprim::cmim_ref::capacitance {w l} {
    variable carea
    variable cperi
    expr {$carea * $w * $l + $cperi * 2.0 * ($w + $l)}
}

# Square side for C fF, unrounded
proc lomprim::cmim_ref::side {c} {
    variable carea
    variable cperi
    set b [expr {4.0 * $cperi}]
    expr {(-$b + sqrt($b * $b + 4.0 * $carea * $c)) / (2.0 * $carea)}
}

# Plate lengths are whole 0.01 um, so that the centred plate stays on the grid.
proc lomprim::cmim_ref::plate_side {name value minimum maximum} {
    lomprim::length $name $value $minimum
    if {$value > $maximum + 1e-9} {
        lomprim::fail "$name = $value um is over the maximum of $maximum um"
    }
    if {abs($value * 100 - round($value * 100)) > 1e-6} {
        lomprim::fail "$name = $value um is not a multiple of 0.01 um"
    }
}

# Given plate, or the square for c fF over COUNT plates
proc lomprim::cmim_ref::plate {given c w l minimum maximum {count 1}} {
    set sized [expr {[dict exists $given w] || [dict exists $given l]}]
    if {$sized} {
        if {[dict exists $given c]} {
            lomprim::fail "give c or the plate's w and l, not both"
        }
        if {![dict exists $given w] || ![dict exists $given l]} {
            lomprim::fail "a plate needs both w and l"
        }
        plate_side w $w $minimum $maximum
        plate_side l $l $minimum $maximum
    } else {
        if {![string is double -strict $c]} {
            lomprim::fail "c must be a capacitance in fF, got '$c'"
        }
        set low [expr {$count * [capacitance $minimum $minimum]}]
        set high [expr {$count * [capacitance $maximum $maximum]}]
        if {$c < $low - 1e-9} {
            lomprim::fail [format "c = %s fF is under the minimum of %.3f fF" $c $low]
        }
        if {$c > $high + 1e-9} {
            lomprim::fail [format "c = %s fF is over the maximum of %.1f fF" $c $high]
        }
        set w [format %.2f [side [expr {$c / double($count)}]]]
        set l $w
    }
    return [list $w $l]
}

proc lomprim::cmim_ref::params {args} {
    variable defaults
    variable min_side
    variable max_side
    set params [lomprim::merge $defaults $args]
    dict with params {}
    lassign [plate $args $c $w $l $min_side $max_side] w l
    lomprim::position x $x
    lomprim::position y $y
    dict set params w $w
    dict set params l $l
    dict set params c [capacitance $w $l]
    return $params
}

# Kit cap_cmim centred on CX CY, flattened
proc lomprim::cmim_ref::unit {w l cx cy {angle 0}} {
    variable bottom_over_plate
    set caller [cellname list window]
    set name [string map {. p} "lomprim_cmim_unit_${w}x${l}"]
    lomprim::new_cell $name
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] \
        [list w $w l $l nx 1 ny 1 guard 0 doports 0]]
    load $caller -silent
    select top cell

    set x0 [lomprim::snap [expr {$cx - $w / 2.0 - $bottom_over_plate}]]
    set y0 [lomprim::snap [expr {$cy - $l / 2.0 - $bottom_over_plate}]]
    box position ${x0}um ${y0}um
    set instance [getcell $name $angle]
    if {$instance eq ""} {
        lomprim::fail "no instance of $name"
    }
    flatten -doinplace $instance
    select clear
}

# Half sizes of the kit's TopMetal1 patch
proc lomprim::cmim_ref::top_patch {w l} {
    variable top_inset
    variable top_min
    list [expr {max($w - 2 * $top_inset, $top_min) / 2.0}] [expr {max($l - 2 * $top_inset, $top_min) / 2.0}]
}

proc lomprim::cmim_ref::draw {args} {
    variable bottom_over_plate
    variable lead
    variable lead_w
    set params [params {*}$args]
    dict with params {}

    set hx [expr {$w / 2.0 + $bottom_over_plate}]
    set hy [expr {$l / 2.0 + $bottom_over_plate}]
    set cx [expr {$x + $lead + $hx}]
    set cy [expr {$y + $hy}]
    unit $w $l $cx $cy

    # MINUS: Metal5 tab on the west side
    set half [expr {$lead_w / 2.0}]
    set minus [list metal5 $x [expr {$cy - $half}] [expr {$cx - $hx}] [expr {$cy + $half}]]
    lomprim::rect {*}$minus

    # PLUS: TopMetal1 lead east
    lassign [top_patch $w $l] patch_x
    set east [expr {$cx + $hx + $lead}]
    lomprim::rect metal6 [expr {$cx + $patch_x}] [expr {$cy - $half}] $east [expr {$cy + $half}]
    set plus [list metal6 [expr {$cx + $hx}] [expr {$cy - $half}] $east [expr {$cy + $half}]]

    return [dict create bbox [list $x $y $east [expr {$y + 2 * $hy}]] \
        ports [dict create PLUS $plus MINUS $minus] c $c w $w l $l]
}
