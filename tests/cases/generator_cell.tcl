# Magic batch: one LOMPRIM_GENERATOR drawing from LOMPRIM_PARAMS into LOMPRIM_GDS with its ports, or exit 1 without a GDS

set generator $env(LOMPRIM_GENERATOR)
source [file join $env(LOMPRIM_ROOT) layout lomprim_$generator.tcl]

set cell test_$generator
set path $env(LOMPRIM_GDS)
set record [file rootname $path].$generator.json
file delete -force $path $record
if {[catch {
    lomprim::new_cell $cell
    set drawn [lomprim::${generator}::draw {*}$env(LOMPRIM_PARAMS)]
    if {[dict exists $drawn ports]} {
        dict for {name port} [dict get $drawn ports] {
            lomprim::pin $name {*}$port
        }
    }
    lomprim::write_gds $cell $path

    # A shield also writes the parameter file that its check reads.
    if {[info procs lomprim::${generator}::record] ne ""} {
        lomprim::${generator}::record $record $cell {*}$env(LOMPRIM_PARAMS)
    }
} message]} {
    puts stderr $message
    file delete -force $path $record
    exit 1
}
quit -noprompt
