# Magic batch entry: builds LOMPRIM_CELL into LOMPRIM_GDS, or exits 1 without a GDS

source [file join [file dirname [info script]] reference.tcl]
source [file join [file dirname [info script]] lna_devices.tcl]

# Cells kept out of the reference table, and so out of signoff's cell list: name {generator build-command}
set floorplan_cells {
    lna_floorplan {lna_floorplan.tcl lomprim::floorplan::build}
    lna {lna.tcl lomprim::lna::build}
}
set floorplan_folder [file dirname [info script]]

set cell $env(LOMPRIM_CELL)
set path $env(LOMPRIM_GDS)
file delete -force $path
if {[dict exists $floorplan_cells $cell]} {
    lassign [dict get $floorplan_cells $cell] generator command
    set build "source [list [file join $floorplan_folder $generator]]; [list $command $path]"
} elseif {![dict exists $lomprim::reference::cells $cell] && $cell in [dict keys [lomprim::lna_devices::cells]]} {
    # The LNA's devices at LOMPRIM_SIZES (name value ...), or at the architecture's sizes
    set sizes [expr {[info exists env(LOMPRIM_SIZES)] ? $env(LOMPRIM_SIZES) : {}}]
    set build [list lomprim::lna_devices::build $cell $path $sizes]
} else {
    set build [list lomprim::reference::build $cell $path]
}
if {[catch $build message]} {
    puts stderr $message
    file delete -force $path
    exit 1
}
quit -noprompt
