# Reference instances of the primitives, each a signoff cell

source [file join [file dirname [info script]] lomprim_mos.tcl]
source [file join [file dirname [info script]] lomprim_guard_ring.tcl]

namespace eval lomprim::reference {
    variable cells {
        lomprim_nmos16      {mos_in_ring {type n fingers 16 gate_ends 2}}
        lomprim_nmos16_1end {mos_in_ring {type n fingers 16 gate_ends 1}}
        lomprim_pmos16      {mos_in_ring {type p fingers 16 gate_ends 2}}
        lomprim_nmos4       {mos_in_ring {type n fingers 4 gate_ends 2}}
        lomprim_nmos200     {mos_in_ring {type n fingers 200 gate_ends 2 rows 5}}
    }

    # Clearance from the device to the inside of its ring
    variable ring_margin 0.50
}

# A MOS primitive in its ring: a substrate ring to VSS for n, an n-well ring to VDD for p.
proc lomprim::reference::mos_in_ring {params} {
    variable ring_margin
    set mos [lomprim::mos::draw {*}$params]
    lassign [dict get $mos bbox] x0 y0 x1 y1
    set type [dict get $params type]
    set ring [lomprim::guard_ring::draw type [expr {$type eq "n" ? "p" : "n"}] \
        x [lomprim::snap [expr {$x0 - $ring_margin}]] y [lomprim::snap [expr {$y0 - $ring_margin}]] \
        inner_w [lomprim::snap [expr {$x1 - $x0 + 2 * $ring_margin}]] \
        inner_h [lomprim::snap [expr {$y1 - $y0 + 2 * $ring_margin}]]]
    foreach name {D G S} {
        lomprim::pin $name {*}[dict get $mos ports $name]
    }
    lomprim::pin [expr {$type eq "n" ? "VSS" : "VDD"}] {*}[dict get $ring ports B]
}

proc lomprim::reference::build {cell path} {
    variable cells
    if {![dict exists $cells $cell]} {
        lomprim::fail "no reference instance named '$cell'"
    }
    lassign [dict get $cells $cell] maker params
    lomprim::new_cell $cell
    $maker $params
    lomprim::write_gds $cell $path
}
