# Magic batch entry: builds LOMPRIM_CELL into LOMPRIM_GDS, or exits 1 without a GDS

source [file join [file dirname [info script]] reference.tcl]

set cell $env(LOMPRIM_CELL)
set path $env(LOMPRIM_GDS)
file delete -force $path
if {[catch {lomprim::reference::build $cell $path} message]} {
    puts stderr $message
    file delete -force $path
    exit 1
}
quit -noprompt
