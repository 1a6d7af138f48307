# Magic batch: one lomprim_slotcap from LOMPRIM_PARAMS into LOMPRIM_GDS with its ports, or exit 1 without a GDS

source [file join $env(LOMPRIM_ROOT) layout lomprim_slotcap.tcl]

set path $env(LOMPRIM_GDS)
file delete -force $path
if {[catch {
    lomprim::new_cell test_slotcap
    set cap [lomprim::slotcap::draw {*}$env(LOMPRIM_PARAMS)]
    foreach name {PLUS MINUS} {
        lomprim::pin $name {*}[dict get $cap ports $name]
    }
    lomprim::write_gds test_slotcap $path
} message]} {
    puts stderr $message
    file delete -force $path
    exit 1
}
quit -noprompt
