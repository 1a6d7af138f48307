# Parameters of a reference instance as JSON: tclsh checks/reference_params.tcl CELL PATH

source [file join [file dirname [info script]] .. layout reference.tcl]

lomprim::export {cell path} {
    if {![dict exists $lomprim::reference::cells $cell]} {
        lomprim::fail "no reference instance named '$cell'"
    }
    lassign [dict get $lomprim::reference::cells $cell] maker given

    # Parameters as the generator resolves them
    switch -- $maker {
        mos_in_ring {
            set fields [dict merge [dict create cell $cell maker $maker] [lomprim::mos::params {*}$given]]
        }
        diffpair_in_ring {
            set fields [dict merge [dict create cell $cell maker $maker] [lomprim::diffpair::params {*}$given]]
        }
        shield_under_route {
            set fields [lomprim::shield::fields $cell {*}$given]
        }
        default {
            lomprim::fail "$cell is made by $maker, which has no parameter export"
        }
    }
    lomprim::json_object $fields
}
