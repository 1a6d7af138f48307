# Geometry of the slotted capacitor and MIM reference instances: tclsh analyses/slotcap_params.tcl PATH

source [file join [file dirname [info script]] .. layout reference.tcl]

lomprim::export {path} {
    set cells $lomprim::reference::cells

    # Slotted capacitor and its drawing values
    lassign [dict get $cells lomprim_slotcap] maker given
    if {$maker ne "slotcap"} {
        lomprim::fail "lomprim_slotcap is made by '$maker', not slotcap"
    }
    set slotcap [lomprim::slotcap::params {*}$given]
    dict unset slotcap x
    dict unset slotcap y
    dict with slotcap {}
    dict set slotcap slots [llength [lomprim::slotcap::slot_rows $w $slot_w $slot_pitch]]
    foreach name {slot_enclosure m4_gap island via_inset tab} {
        dict set slotcap $name [set lomprim::slotcap::$name]
    }

    # MIM reference plate
    lassign [dict get $cells lomprim_cmim_ref] maker given
    lassign $given generator values
    if {$generator ne "lomprim::cmim_ref::draw"} {
        lomprim::fail "lomprim_cmim_ref is drawn by '$generator', not lomprim::cmim_ref::draw"
    }
    set mim [lomprim::cmim_ref::params {*}$values]
    set cmim [dict create w [dict get $mim w] l [dict get $mim l] c [dict get $mim c]]

    return "\{\n  \"lomprim_slotcap\": [lomprim::json_object $slotcap {  }],\n  \"lomprim_cmim_ref\": [lomprim::json_object $cmim {  }]\n\}"
}
