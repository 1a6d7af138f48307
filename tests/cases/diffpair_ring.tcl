# Magic batch: one lomprim_diffpair in its guard ring, from LOMPRIM_PARAMS into LOMPRIM_GDS

source [file join $env(LOMPRIM_ROOT) layout reference.tcl]

set path $env(LOMPRIM_GDS)
file delete -force $path
if {[catch {
    lomprim::new_cell $env(LOMPRIM_CELL)
    lomprim::reference::diffpair_in_ring $env(LOMPRIM_PARAMS)
    lomprim::write_gds $env(LOMPRIM_CELL) $path
} message]} {
    puts stderr $message
    file delete -force $path
    exit 1
}
quit -noprompt
