# Reference instances of the primitives, each a signoff cell

source [file join [file dirname [info script]] lomprim_mos.tcl]
source [file join [file dirname [info script]] lomprim_guard_ring.tcl]
source [file join [file dirname [info script]] lomprim_neutcap.tcl]
source [file join [file dirname [info script]] lomprim_slotcap.tcl]
source [file join [file dirname [info script]] lomprim_shield.tcl]
source [file join [file dirname [info script]] lomprim_diffpair.tcl]

namespace eval lomprim::reference {
    variable cells {
        lomprim_nmos16      {mos_in_ring {type n fingers 16 gate_ends 2}}
        lomprim_nmos16_1end {mos_in_ring {type n fingers 16 gate_ends 1}}
        lomprim_pmos16      {mos_in_ring {type p fingers 16 gate_ends 2}}
        lomprim_nmos4       {mos_in_ring {type n fingers 4 gate_ends 2}}
        lomprim_nmos200     {mos_in_ring {type n fingers 200 gate_ends 2 rows 5}}
        lomprim_cmim_ref    {cap_with_ports {lomprim::cmim_ref::draw {c 100}}}
        lomprim_neutcap     {cap_with_ports {lomprim::neutcap::draw {c 70.4 units 4}}}
        lomprim_slotcap     {slotcap {}}
        lomprim_shield      {shield_under_route {mode floating orientation h length 12 width 6}}
        lomprim_shield_vss  {shield_under_route {mode vss orientation v length 12 width 6}}
        lomprim_diffpair    {diffpair_in_ring {type n w 1.0 l 0.13 fingers 8 pattern ABBA}}
    }

    # Clearance from the device to the inside of its ring
    variable ring_margin 0.50
}

# A MOS primitive in its ring: a substrate ring to VSS for n, an n-well ring to VDD for p.
proc lomprim::reference::mos_in_ring {params} {
    set mos [lomprim::mos::draw {*}$params]
    foreach name {D G S} {
        lomprim::pin $name {*}[dict get $mos ports $name]
    }
    ring_around [dict get $params type] [dict get $mos bbox]
}

# The body ring around a device's box, with its port
proc lomprim::reference::ring_around {type bbox} {
    variable ring_margin
    lassign $bbox x0 y0 x1 y1
    set ring [lomprim::guard_ring::draw type [expr {$type eq "n" ? "p" : "n"}] \
        x [lomprim::snap [expr {$x0 - $ring_margin}]] y [lomprim::snap [expr {$y0 - $ring_margin}]] \
        inner_w [lomprim::snap [expr {$x1 - $x0 + 2 * $ring_margin}]] \
        inner_h [lomprim::snap [expr {$y1 - $y0 + 2 * $ring_margin}]]]
    lomprim::pin [expr {$type eq "n" ? "VSS" : "VDD"}] {*}[dict get $ring ports B]
}

# A differential pair in its ring, tied as the MOS primitive's
proc lomprim::reference::diffpair_in_ring {params} {
    set pair [lomprim::diffpair::draw {*}$params]
    foreach name {DA DB GA GB S} {
        lomprim::pin $name {*}[dict get $pair ports $name]
    }
    ring_around [dict get [lomprim::diffpair::params {*}$params] type] [dict get $pair bbox]
}

# A slotted capacitor alone; its shield strips float.
proc lomprim::reference::slotcap {params} {
    set cap [lomprim::slotcap::draw {*}$params]
    foreach name {PLUS MINUS} {
        lomprim::pin $name {*}[dict get $cap ports $name]
    }
}

# A strip shield with a 2 um Metal3 signal route SIG across the strips, 1 um past both edges.
proc lomprim::reference::shield_under_route {params} {
    set shield [lomprim::shield::draw {*}$params]
    set params [lomprim::shield::params {*}$params]
    dict with params {}
    if {$orientation eq "h"} {
        set middle [expr {$x + $length / 2.0}]
        set route [list [expr {$middle - 1.0}] [expr {$y - 1.0}] [expr {$middle + 1.0}] [expr {$y + $width + 1.0}]]
    } else {
        set middle [expr {$y + $width / 2.0}]
        set route [list [expr {$x - 1.0}] [expr {$middle - 1.0}] [expr {$x + $length + 1.0}] [expr {$middle + 1.0}]]
    }
    lomprim::rect metal3 {*}$route
    lomprim::pin SIG metal3 {*}$route
    if {$mode eq "vss"} {
        lomprim::pin VSS {*}[dict get $shield ports VSS]
    }
}

# A capacitor generator's drawing with its ports labelled
proc lomprim::reference::cap_with_ports {params} {
    lassign $params generator values
    set cap [$generator {*}$values]
    dict for {name port} [dict get $cap ports] {
        lomprim::pin $name {*}$port
    }
}

proc lomprim::reference::build {cell path} {
    variable cells
    lomprim::build_from ::lomprim::reference $cells $cell $path "reference instance"
}
