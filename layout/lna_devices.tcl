# The LNA's device cells at their drawn sizes

source [file join [file dirname [info script]] reference.tcl]

namespace eval lomprim::lna_devices {
    # Rows left at 0 are chosen from the fingers.
    variable defaults [dict create \
        mn_fingers [lomprim::size mn_fingers]  mn_rows 0 \
        mp_fingers [lomprim::size mp_fingers]  mp_rows 0 \
        mr_fingers [lomprim::size mr_fingers]  cn [lomprim::size cn]]
    variable cn_units [lomprim::size cn_units]

    # Pair row fingers: aim and most
    variable row_fingers 40
    variable row_fingers_max 60

    # Pair: gap across the axis
    variable axis_gap 1.00

    # Pair: strap gap to the drain spine
    variable strap_gap 1.50
    variable via_inset 0.045

    # The S port sits at the end of the pair's axis bus where the LNA's supply strap lands: VSS below
    # the NMOS pair, VDD above the PMOS pair.
    variable supply_end {n bottom p top}
    variable port_height 1.00

    # Mirror: gap between groups
    variable mirror_gap 0.60

    # Mirror gate band, clear of the dummy gate pads
    variable gate_band {0.05 0.30}
}

# Divisor nearest fingers / row_fingers; a tie goes to the rows nearer row_fingers fingers.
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

# Defaults and rows filled in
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

# Cell makers for the sizes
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

# Sizes as the generators resolve them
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

# SCRIPT with every rectangle handed to PAINTER (layer x0 y0 x1 y1). The generators paint only through
# lomprim::rect, so this mirrors or measures a drawing whole.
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

# Box and ports mirrored about x = 0
proc lomprim::lna_devices::mirror_device {device} {
    lassign [dict get $device bbox] x0 y0 x1 y1
    set ports {}
    dict for {name port} [dict get $device ports] {
        lassign $port layer px0 py0 px1 py1
        dict set ports $name [list $layer [expr {-$px1}] $py0 [expr {-$px0}] $py1]
    }
    dict create bbox [list [expr {-$x1}] $y0 [expr {-$x0}] $y1] ports $ports buses [dict get $device buses]
}

# Metal3 straps over the source buses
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

# Pair: device B right of x = 0 as lomprim_mos draws it, source spine to the axis, device A its mirror
# image, one body ring round both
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

    # Source straps
    foreach device [list $left $right] {
        source_straps $device
    }

    # Port at the supply end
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

# Mirror diode: group A (S to MID) beside group B (MID to D) in one n-well ring
proc lomprim::lna_devices::stacked_mirror {params} {
    variable mirror_gap
    variable gate_band
    set first [lomprim::mos::draw {*}$params]
    lassign [dict get $first bbox] ax0 ay0 ax1 ay1
    set second [lomprim::mos::draw {*}$params x [lomprim::snap [expr {$ax1 + $mirror_gap - $ax0}]]]
    lassign [dict get $second bbox] bx0 by0 bx1 by1

    # MID: A's drain to B's source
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
