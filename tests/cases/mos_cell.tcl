# Magic batch: one lomprim_mos from LOMPRIM_PARAMS into LOMPRIM_GDS, or exit 1 without a GDS

source [file join $env(LOMPRIM_ROOT) layout lomprim_mos.tcl]

set path $env(LOMPRIM_GDS)
file delete -force $path
if {[catch {
    lomprim::new_cell test_mos
    lomprim::mos::draw {*}$env(LOMPRIM_PARAMS)
    lomprim::write_gds test_mos $path
} message]} {
    puts stderr $message
    file delete -force $path
    exit 1
}
quit -noprompt
