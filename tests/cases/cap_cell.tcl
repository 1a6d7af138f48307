# Magic batch: one LOMPRIM_GENERATOR drawing from LOMPRIM_PARAMS into LOMPRIM_GDS, or exit 1 without a GDS

source [file join $env(LOMPRIM_ROOT) layout lomprim_neutcap.tcl]

set path $env(LOMPRIM_GDS)
file delete -force $path
if {[catch {
    lomprim::new_cell test_cap
    set cap [lomprim::$env(LOMPRIM_GENERATOR)::draw {*}$env(LOMPRIM_PARAMS)]
    dict for {name port} [dict get $cap ports] {
        lomprim::pin $name {*}$port
    }
    lomprim::write_gds test_cap $path
} message]} {
    puts stderr $message
    file delete -force $path
    exit 1
}
quit -noprompt
