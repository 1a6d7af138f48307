# Gate geometry of the MOS reference instances: tclsh analyses/gate_params.tcl PATH

source [file join [file dirname [info script]] .. layout reference.tcl]

lomprim::export {path} {
    # Pads, contacts and buses of every finger
    lassign $lomprim::mos::gate_track track0 track1
    set drawing [dict create \
        pad_start $lomprim::mos::pad_start \
        pad_half_min $lomprim::mos::pad_half_min \
        contact_start $track0 \
        bus_width [expr {$track1 - $track0}]]

    # MOS instances with pitch and bus lead
    set cells {}
    dict for {cell made} $lomprim::reference::cells {
        lassign $made maker given
        if {$maker ne "mos_in_ring"} {
            continue
        }
        set params [lomprim::mos::params {*}$given]
        dict with params {}
        set polys [expr {$fingers / $rows + 2 * $dummies}]
        set plan [lomprim::mos::plan 0 $l $polys]
        lassign [lomprim::mos::gate_spine_x [dict get $plan bus_x0]] spine_x0 spine_x1
        dict unset params x
        dict unset params y
        dict set params pitch [dict get $plan pitch]
        dict set params bus_lead [expr {[lindex [dict get $plan centre_x] $dummies] - $spine_x1}]
        lappend cells "    \"$cell\": [lomprim::json_object $params {    }]"
    }
    if {![llength $cells]} {
        lomprim::fail "no reference instance is made by mos_in_ring"
    }

    return "\{\n  \"drawing\": [lomprim::json_object $drawing {  }],\n  \"cells\": \{\n[join $cells ",\n"]\n  \}\n\}"
}
