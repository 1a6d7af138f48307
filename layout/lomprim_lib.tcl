# Shared painting helpers for the lomprim generators

namespace eval lomprim {
    variable grid 0.005
}

proc lomprim::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc lomprim::on_grid {value} {
    variable grid
    expr {abs($value / $grid - round($value / $grid)) < 1e-6}
}

proc lomprim::fail {message} {
    error "lomprim: $message"
}

# Paint a rectangle given in microns.
proc lomprim::rect {layer x0 y0 x1 y1} {
    set xa [snap [expr {min($x0, $x1)}]]
    set xb [snap [expr {max($x0, $x1)}]]
    set ya [snap [expr {min($y0, $y1)}]]
    set yb [snap [expr {max($y0, $y1)}]]
    if {$xb <= $xa || $yb <= $ya} {
        fail "empty $layer rectangle ($x0 $y0 $x1 $y1)"
    }
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Label a port on metal. Magic's "port make" fails inside a proc, so it runs at global level.
proc lomprim::pin {name layer x0 y0 x1 y1} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    label $name c $layer
    if {[catch {uplevel #0 {port make}} message]} {
        fail "port $name on $layer: $message"
    }
}

proc lomprim::new_cell {name} {
    load $name -silent
    select top cell
    erase *
}

proc lomprim::write_gds {name path} {
    file mkdir [file dirname $path]
    select top cell
    gds write $path
}

# Defaults overlaid by the caller's parameters; an unknown name is an error.
proc lomprim::merge {defaults given} {
    if {[llength $given] % 2} {
        fail "parameters must be name value pairs, got '$given'"
    }
    foreach key [dict keys $given] {
        if {![dict exists $defaults $key]} {
            fail "unknown parameter '$key'"
        }
    }
    dict merge $defaults $given
}

# Integer parameter check.
proc lomprim::whole {name value minimum} {
    if {![string is integer -strict $value]} {
        fail "$name must be a whole number, got '$value'"
    }
    if {$value < $minimum} {
        fail "$name must be at least $minimum, got $value"
    }
}

# Length parameter check against a minimum and the 5 nm grid.
proc lomprim::length {name value minimum} {
    if {![string is double -strict $value]} {
        fail "$name must be a length in um, got '$value'"
    }
    if {$value < $minimum - 1e-9} {
        fail "$name = $value um is under the minimum of $minimum um"
    }
    if {![on_grid $value]} {
        fail "$name = $value um is off the 0.005 um grid"
    }
}

# Origin parameter check: any length on the grid.
proc lomprim::position {name value} {
    if {![string is double -strict $value] || ![on_grid $value]} {
        fail "$name must be a length on the 0.005 um grid, got '$value'"
    }
}
