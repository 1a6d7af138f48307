# Shield check parameter file of a reference instance: tclsh checks/shield_params.tcl CELL PATH

source [file join [file dirname [info script]] .. layout reference.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh checks/shield_params.tcl CELL PATH"
    exit 2
}
lassign $argv cell path
file delete -force $path
if {[catch {
    if {![dict exists $lomprim::reference::cells $cell]} {
        lomprim::fail "no reference instance named '$cell'"
    }
    set params [lindex [dict get $lomprim::reference::cells $cell] 1]
    lomprim::shield::record $path $cell {*}$params
} message]} {
    puts stderr $message
    file delete -force $path
    exit 1
}
