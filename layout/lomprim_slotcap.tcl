# Slotted plate capacitor on Metal3 to Metal5 over a floating Metal1 strip shield

source [file join [file dirname [info script]] lomprim_lib.tcl]

namespace eval lomprim::slotcap {
    variable defaults {
        w 33.0  l 33.5  slot_w 1.0  slot_pitch 2.0  plates 3
        strip_w 0.3  strip_pitch 0.6  x 0  y 0
    }

    # Generator limits
    variable max_plate 200.0

    # Kit rules used in the drawing, in um and as fractions
    variable min_metal [lomprim::rule metaln_width]
    variable min_slot [lomprim::rule metaln_wide_space]
    variable max_solid [lomprim::rule slit_free_width]
    variable slot_enclosure [lomprim::rule slit_enclosure]
    variable min_slot_l 2.0
    variable min_density [lomprim::rule metal_density_min]
    variable max_density [lomprim::rule metal_density_max]
    variable min_m1 [lomprim::rule metal1_width]
    variable min_m1_space [lomprim::rule metal1_space]
    variable wide_m1 [lomprim::rule metal1_wide]
    variable wide_m1_space [lomprim::rule metal1_wide_space]

    # Drawing constants
    variable tab 1.0
    variable m4_gap 0.60
    variable island 0.90
    variable via_inset 0.05
    variable shield_over 1.0
}

# Slot rows across the plate: list of {y0 y1} from the plate's lower edge, centred
proc lomprim::slotcap::slot_rows {w slot_w slot_pitch} {
    variable slot_enclosure
    if {$w < 2 * $slot_enclosure + $slot_w - 1e-9} {
        return {}
    }
    set count [expr {int(floor(($w - 2 * $slot_enclosure - $slot_w) / $slot_pitch + 1e-9)) + 1}]
    set span [expr {($count - 1) * $slot_pitch + $slot_w}]
    set first [lomprim::snap [expr {($w - $span) / 2.0}]]
    set rows {}
    for {set i 0} {$i < $count} {incr i} {
        set y0 [expr {$first + $i * $slot_pitch}]
        lappend rows [list $y0 [expr {$y0 + $slot_w}]]
    }
    return $rows
}

# Metal fraction of the plate area that the slots leave
proc lomprim::slotcap::density {w l slot_w slot_pitch} {
    variable slot_enclosure
    set rows [slot_rows $w $slot_w $slot_pitch]
    set slot_l [expr {$l - 2 * $slot_enclosure}]
    if {$slot_l <= 0} {
        return 1.0
    }
    expr {1.0 - [llength $rows] * $slot_w * $slot_l / double($w * $l)}
}

proc lomprim::slotcap::params {args} {
    variable defaults
    variable max_plate
    variable min_metal
    variable min_slot
    variable max_solid
    variable slot_enclosure
    variable min_slot_l
    variable min_density
    variable max_density
    variable min_m1
    variable min_m1_space
    variable wide_m1
    variable wide_m1_space
    set params [lomprim::merge $defaults $args]
    dict with params {}

    if {$plates ni {2 3}} {
        lomprim::fail "plates must be 2 (Metal3, Metal4) or 3 (Metal3 to Metal5), got '$plates'"
    }
    lomprim::length slot_w $slot_w $min_slot
    lomprim::length slot_pitch $slot_pitch [lomprim::snap [expr {$slot_w + $min_metal}]]
    lomprim::length w $w [lomprim::snap [expr {$slot_w + 2 * $slot_enclosure}]]
    lomprim::length l $l [lomprim::snap [expr {$min_slot_l + 2 * $slot_enclosure}]]
    foreach name {w l} {
        if {[set $name] > $max_plate + 1e-9} {
            lomprim::fail "$name = [set $name] um is over the maximum of $max_plate um"
        }
    }

    # Strips between slots need no kit slit. The density bound keeps slots wide enough for Mn.f.
    set metal [expr {$slot_pitch - $slot_w}]
    if {$metal > $max_solid + 1e-9} {
        lomprim::fail "slot_pitch - slot_w = $metal um is over the $max_solid um metal width that needs no slit (Slt.c)"
    }
    set fill [density $w $l $slot_w $slot_pitch]
    if {$fill > $max_density + 1e-9} {
        lomprim::fail [format "plate density %.1f%% is over the maximum of %.0f%% (Mn.k)" \
            [expr {100 * $fill}] [expr {100 * $max_density}]]
    }
    if {$fill < $min_density - 1e-9} {
        lomprim::fail [format "plate density %.1f%% is under the minimum of %.0f%% (Mn.j)" \
            [expr {100 * $fill}] [expr {100 * $min_density}]]
    }

    # Shield strips
    lomprim::length strip_w $strip_w $min_m1
    if {$strip_w > $max_solid + 1e-9} {
        lomprim::fail "strip_w = $strip_w um is over the $max_solid um metal width that needs no slit (Slt.c)"
    }
    set space [expr {$strip_w > $wide_m1 + 1e-9 ? $wide_m1_space : $min_m1_space}]
    lomprim::length strip_pitch $strip_pitch [lomprim::snap [expr {$strip_w + $space}]]
    set fill [expr {double($strip_w) / $strip_pitch}]
    if {$fill > $max_density + 1e-9 || $fill < $min_density - 1e-9} {
        lomprim::fail [format "shield density %.1f%% is outside %.0f%% to %.0f%% (M1.j, M1.k)" \
            [expr {100 * $fill}] [expr {100 * $min_density}] [expr {100 * $max_density}]]
    }
    lomprim::position x $x
    lomprim::position y $y
    return $params
}

# One plate: solid ends and strips between the slot rows
proc lomprim::slotcap::plate {layer x0 x1 y w rows} {
    variable slot_enclosure
    set slot_x0 [expr {$x0 + $slot_enclosure}]
    set slot_x1 [expr {$x1 - $slot_enclosure}]
    lomprim::rect $layer $x0 $y $slot_x0 [expr {$y + $w}]
    lomprim::rect $layer $slot_x1 $y $x1 [expr {$y + $w}]
    set bottom 0
    foreach row $rows {
        lassign $row y0 y1
        lomprim::rect $layer $slot_x0 [expr {$y + $bottom}] $slot_x1 [expr {$y + $y0}]
        set bottom $y1
    }
    lomprim::rect $layer $slot_x0 [expr {$y + $bottom}] $slot_x1 [expr {$y + $w}]
}

proc lomprim::slotcap::draw {args} {
    variable tab
    variable m4_gap
    variable island
    variable via_inset
    variable shield_over

    set params [params {*}$args]
    dict with params {}
    set rows [slot_rows $w $slot_w $slot_pitch]
    set x1 [expr {$x + $l}]
    set y1 [expr {$y + $w}]

    # Plus plates run left into their tab, the minus plate right into its own
    set left [expr {$plates == 3 ? $x - $m4_gap - $island : $x - $tab}]
    set right [expr {$x1 + $tab}]
    plate metal3 $x $x1 $y $w $rows
    lomprim::rect metal3 $left $y $x $y1
    plate metal4 $x $x1 $y $w $rows
    lomprim::rect metal4 $x1 $y $right $y1

    # Third plate, joined to Metal3 through a Metal4 island at the left edge
    if {$plates == 3} {
        plate metal5 $x $x1 $y $w $rows
        lomprim::rect metal5 $left $y $x $y1
        set island_x1 [expr {$left + $island}]
        set middle [expr {$left + $island / 2.0}]
        lomprim::rect metal4 $left $y $island_x1 $y1
        lomprim::rect v3 [expr {$left + $via_inset}] [expr {$y + $via_inset}] \
            [expr {$middle - $via_inset}] [expr {$y1 - $via_inset}]
        lomprim::rect v4 [expr {$middle + $via_inset}] [expr {$y + $via_inset}] \
            [expr {$island_x1 - $via_inset}] [expr {$y1 - $via_inset}]
    }

    # Floating Metal1 strips across the signal direction
    set shield_x0 [expr {$left - $shield_over}]
    set shield_x1 [expr {$right + $shield_over}]
    set span [expr {$shield_x1 - $shield_x0}]
    set count [expr {int(floor(($span - $strip_w) / $strip_pitch + 1e-9)) + 1}]
    set start [lomprim::snap [expr {$shield_x0 + ($span - ($count - 1) * $strip_pitch - $strip_w) / 2.0}]]
    set strips {}
    for {set i 0} {$i < $count} {incr i} {
        set sx [lomprim::snap [expr {$start + $i * $strip_pitch}]]
        lomprim::rect metal1 $sx [expr {$y - $shield_over}] [expr {$sx + $strip_w}] [expr {$y1 + $shield_over}]
        lappend strips [list $sx [expr {$sx + $strip_w}]]
    }

    # Ports on the tabs, clear of the vias
    set plus_x0 [expr {$plates == 3 ? $x - $m4_gap : $left}]
    set ports [dict create \
        PLUS [list metal3 $plus_x0 $y $x $y1] \
        MINUS [list metal4 $x1 $y $right $y1]]
    set bbox [list $shield_x0 [expr {$y - $shield_over}] $shield_x1 [expr {$y1 + $shield_over}]]
    return [dict create bbox $bbox ports $ports strips $strips slots [llength $rows]]
}
