# Magic batch: one lomprim_shield from LOMPRIM_PARAMS into LOMPRIM_GDS and its parameter file, or exit 1 without either

source [file join $env(LOMPRIM_ROOT) layout lomprim_shield.tcl]

set path $env(LOMPRIM_GDS)
set record [file rootname $path].shield.json
file delete -force $path $record
if {[catch {
    lomprim::new_cell test_shield
    set shield [lomprim::shield::draw {*}$env(LOMPRIM_PARAMS)]
    if {[dict exists $shield ports VSS]} {
        lomprim::pin VSS {*}[dict get $shield ports VSS]
    }
    lomprim::write_gds test_shield $path
    lomprim::shield::record $record test_shield {*}$env(LOMPRIM_PARAMS)
} message]} {
    puts stderr $message
    file delete -force $path $record
    exit 1
}
quit -noprompt
