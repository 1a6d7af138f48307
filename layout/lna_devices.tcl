# The LNA's devices at their drawn sizes and folding, each a study cell

source [file join [file dirname [info script]] reference.tcl]

namespace eval lomprim::lna_devices {
    # The architecture's starting point; cn is per branch in fF. Rows left at 0 are chosen from the fingers.
    variable defaults {
        mn_fingers 170  mn_rows 0  mp_fingers 120  mp_rows 0  mr_fingers 11  cn 30
    }

    # Fingers of a folded row of the pair's devices: the aim, and the most a chosen row may hold
    variable row_fingers 40
    variable row_fingers_max 60
    variable cn_units 4

    # Pair: space between the two devices' boxes across the axis
    variable axis_gap 1.00

    # Pair: Metal3 straps over the source buses stop this far short of the drain spine.
    variable strap_gap 1.50
    variable via_inset 0.045

    # Pair: the S port sits at the end of the axis bus that faces the supply rail, where the
    # LNA's strap lands: VSS in the channel below the NMOS pair, VDD above the PMOS pair.
    variable supply_end {n bottom p top}
    variable port_height 1.00

    # Space between the mirror's two groups, from the first's box to the second's
    variable mirror_gap 0.60

    # Gate band of the mirror, under its source buses, clear of the dummy gate pads
    variable gate_band {0.05 0.30}
}

# The divisor of the fingers nearest fingers / row_fingers; of two as near, the one whose rows are nearer row_fingers
proc lomprim::lna_devices::rows_for {name fingers} {
    variable row_fingers
    variable row_fingers_max
    set aim [expr {double($fingers) / $row_fingers}]
    set best 0
    for {set rows 1} {$rows <= $fingers} {incr rows} {
        if {$fingers % $rows} { continue }
        set miss [expr {abs($rows - $aim)}]
        set row_miss [expr {abs($fingers / $rows - $row_fingers)}]
        if {$best == 0 || $miss < $best_miss - 1e-9 || ($miss < $best_miss + 1e-9 && $row_miss < $best_row_miss)} {
            set best $rows
            set best_miss $miss
            set best_row_miss $row_miss
        }
    }
    set per_row [expr {$fingers / $best}]
    if {$per_row > $row_fingers_max} {
        lomprim::fail "$name = $fingers cannot be folded into rows of about $row_fingers fingers: the nearest\
            divisor, $best, leaves $per_row fingers in a row, over the $row_fingers_max a row may hold;\
            give $name a divisor near $fingers / $row_fingers, or set the rows"
    }
    return $best
}

# Sizes with defaults and rows filled in
proc lomprim::lna_devices::sizes {args} {
    variable defaults
    set sizes [lomprim::merge $defaults $args]
    foreach device {mn mp} {
        set fingers [dict get $sizes ${device}_fingers]
        set rows [dict get $sizes ${device}_rows]
        lomprim::whole ${device}_fingers $fingers 1
        lomprim::whole ${device}_rows $rows 0
        if {$rows == 0} {
            dict set sizes ${device}_rows [rows_for ${device}_fingers $fingers]
        } elseif {$fingers % $rows} {
            lomprim::fail "${device}_rows = $rows does not divide ${device}_fingers = $fingers"
        }
    }
    lomprim::whole mr_fingers [dict get $sizes mr_fingers] 1
    return $sizes
}

# Cells and their makers for the given sizes
proc lomprim::lna_devices::cells {args} {
    variable cn_units
    set sizes [sizes {*}$args]
    dict with sizes {}
    set device {w 1.0 l 0.13}
    set pair {gate_ends 2 dummies 1}
    dict create \
        lna_mn [list lomprim::lna_devices::mirrored_pair \
            [list type n {*}$device {*}$pair fingers $mn_fingers rows $mn_rows]] \
        lna_mp [list lomprim::lna_devices::mirrored_pair \
            [list type p {*}$device {*}$pair fingers $mp_fingers rows $mp_rows]] \
        lna_mr [list lomprim::lna_devices::stacked_mirror [list type p {*}$device fingers $mr_fingers]] \
        lna_cn [list lomprim::reference::cap_with_ports \
            [list lomprim::neutcap::draw [list c $cn units $cn_units]]]
}

# Every size a schematic of the cells needs, as the generators resolve them
proc lomprim::lna_devices::resolved {args} {
    set sizes [sizes {*}$args]
    set cells [cells {*}$sizes]
    foreach cell {lna_mn lna_mp lna_mr} {
        lomprim::mos::params {*}[lindex [dict get $cells $cell] 1]
    }
    set neutcap [lomprim::neutcap::params {*}[lindex [dict get $cells lna_cn] 1 1]]
    dict merge $sizes [dict create cn_units [dict get $neutcap units] cn_w [dict get $neutcap w] \
        cn_l [dict get $neutcap l] cn_drawn [dict get $neutcap c]]
}

# Run SCRIPT with every rectangle it paints handed to PAINTER (a command taking layer x0 y0 x1 y1).
# The generators paint only through lomprim::rect, so this mirrors or measures a drawing whole.
proc lomprim::lna_devices::painted_by {painter script} {
    # The painter stays in lomprim's namespace, where its body finds snap and fail.
    rename ::lomprim::rect ::lomprim::upright_rect
    interp alias {} ::lomprim::rect {} {*}$painter
    try {
        uplevel 1 $script
    } finally {
        interp alias {} ::lomprim::rect {}
        rename ::lomprim::upright_rect ::lomprim::rect
    }
}

proc lomprim::lna_devices::mirror_rect {layer x0 y0 x1 y1} {
    lomprim::upright_rect $layer [expr {-$x1}] $y0 [expr {-$x0}] $y1
}

proc lomprim::lna_devices::measure_rect {layer x0 y0 x1 y1} {}

# A device's box and ports mirrored about x = 0
proc lomprim::lna_devices::mirror_device {device} {
    lassign [dict get $device bbox] x0 y0 x1 y1
    set ports {}
    dict for {name port} [dict get $device ports] {
        lassign $port layer px0 py0 px1 py1
        dict set ports $name [list $layer [expr {-$px1}] $py0 [expr {-$px0}] $py1]
    }
    dict create bbox [list [expr {-$x1}] $y0 [expr {-$x0}] $y1] ports $ports buses [dict get $device buses]
}

# Metal3 over each source bus of a device, from its source spine to short of its drain spine,
# with Via2 along it
proc lomprim::lna_devices::source_straps {device} {
    variable strap_gap
    variable via_inset
    lassign [dict get $device ports S] layer sx0 - sx1 -
    lassign [dict get $device ports D] layer dx0 - dx1 -
    if {$dx0 > $sx1} {
        set x0 $sx0
        set x1 [expr {$dx0 - $strap_gap}]
    } else {
        set x0 [expr {$dx1 + $strap_gap}]
        set x1 $sx1
    }
    foreach row [dict get $device buses S] {
        lassign $row y0 y1
        lomprim::rect v2 [expr {$x0 + $via_inset}] [expr {$y0 + $via_inset}] \
            [expr {$x1 - $via_inset}] [expr {$y1 - $via_inset}]
        lomprim::rect metal3 $x0 $y0 $x1 $y1
    }
}

# The pair: device B right of the axis x = 0 as lomprim_mos draws it, source spine towards the axis and
# drain spine outward, device A its mirror image. A Metal3 bus over both gate spines joins the source
# spines along their height, Metal3 straps double the source buses, and one body ring holds both devices.
proc lomprim::lna_devices::mirrored_pair {params} {
    variable axis_gap
    variable supply_end
    variable port_height
    set probe [painted_by lomprim::lna_devices::measure_rect {lomprim::mos::draw {*}$params}]
    set x [lomprim::snap [expr {$axis_gap / 2.0 - [lindex [dict get $probe bbox] 0]}]]
    set right [lomprim::mos::draw {*}$params x $x]
    set left [mirror_device [painted_by lomprim::lna_devices::mirror_rect {lomprim::mos::draw {*}$params x $x}]]

    # Source bus across the axis
    lassign [dict get $left ports S] layer sx0 sy0 sx1 sy1
    lassign [dict get $right ports S] layer tx0 ty0 tx1 ty1
    lomprim::rect metal3 $sx0 $sy0 $tx1 $ty1

    # Source buses strapped on Metal3 along their length
    foreach device [list $left $right] {
        source_straps $device
    }

    # Port at the supply end of the axis
    if {[dict get $supply_end [dict get $params type]] eq "bottom"} {
        set port_y0 $sy0
    } else {
        set port_y0 [expr {$sy1 - $port_height}]
    }
    lomprim::pin S metal3 $sx0 $port_y0 $tx1 [expr {$port_y0 + $port_height}]

    foreach {name device port} {DA left D DB right D GA left G GB right G} {
        lomprim::pin $name {*}[dict get [set $device] ports $port]
    }
    lassign [dict get $left bbox] x0 y0
    lassign [dict get $right bbox] - - x1 y1
    lomprim::reference::ring_around [dict get $params type] [list $x0 $y0 $x1 $y1]
}

# The mirror diode: group A (source S, drain MID) and group B (source MID, drain D) side by side,
# gates joined on Metal1 under the rows, MID joined on Metal3, in one n-well ring to VDD.
proc lomprim::lna_devices::stacked_mirror {params} {
    variable mirror_gap
    variable gate_band
    set first [lomprim::mos::draw {*}$params]
    lassign [dict get $first bbox] ax0 ay0 ax1 ay1
    set second [lomprim::mos::draw {*}$params x [lomprim::snap [expr {$ax1 + $mirror_gap - $ax0}]]]
    lassign [dict get $second bbox] bx0 by0 bx1 by1

    # MID: A's drain spine down to B's source bus height, then across to B's source spine
    lassign [dict get $first ports D] layer dx0 dy0 dx1 dy1
    lassign [dict get $second ports S] layer sx0 sy0 sx1 sy1
    lomprim::rect metal3 $dx0 $sy0 $dx1 $dy1
    lomprim::rect metal3 $dx0 $sy0 $sx1 $sy1

    # Gates: both spines down to one band
    lassign $gate_band band0 band1
    set band_y0 [expr {$ay0 + $band0}]
    set band_y1 [expr {$ay0 + $band1}]
    lassign [dict get $first ports G] layer gx0 gy0 gx1 gy1
    lassign [dict get $second ports G] layer hx0 hy0 hx1 hy1
    lomprim::rect metal1 $gx0 $band_y0 $gx1 $gy1
    lomprim::rect metal1 $hx0 $band_y0 $hx1 $hy1
    lomprim::rect metal1 $gx0 $band_y0 $hx1 $band_y1

    lomprim::pin S {*}[dict get $first ports S]
    lomprim::pin MID {*}[dict get $second ports S]
    lomprim::pin D {*}[dict get $second ports D]
    lomprim::pin G {*}[dict get $first ports G]
    lomprim::reference::ring_around [dict get $params type] [list $ax0 $ay0 $bx1 [expr {max($ay1, $by1)}]]
}

proc lomprim::lna_devices::build {cell path sizes} {
    lomprim::build_from ::lomprim::lna_devices [cells {*}$sizes] $cell $path "LNA device cell"
}
