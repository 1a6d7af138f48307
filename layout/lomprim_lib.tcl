# Shared painting helpers for the lomprim generators

namespace eval lomprim {
    variable grid 0.005

    # Kit rules drawn to: name {value rule}, in um or as fractions
    variable rules {
        activ_over_contact  {0.07 Cnt.c}
        contact_size        {0.16 Cnt.a}
        contact_space       {0.18 Cnt.b}
        contact_to_gate     {0.11 Cnt.f}
        gate_endcap         {0.18 Gat.c}
        metal1_width        {0.16 M1.a}
        metal1_space        {0.18 M1.b}
        metal1_wide         {0.30 M1.e}
        metal1_wide_space   {0.22 M1.e}
        metaln_width        {0.20 Mn.a}
        metaln_wide_space   {0.24 Mn.e}
        metal_density_min   {0.35 M1.j Mn.j}
        metal_density_max   {0.60 M1.k Mn.k}
        slit_free_width     {30.0 Slt.c}
        slit_enclosure      {1.0 Slt.f}
        nwell_over_pactiv   {0.31 NW.c}
        nwell_over_ntap     {0.24 NW.e}
        topmetal1_width     {1.64 TM1.a}
        topmetal1_space     {1.64 TM1.b}
    }
}

proc lomprim::rule {name} {
    variable rules
    if {![dict exists $rules $name]} {
        fail "no kit rule named '$name'"
    }
    lindex [dict get $rules $name] 0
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

# Sizes file, shared with lomprim/sizes.py
proc lomprim::read_sizes {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set sizes {}
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        lassign $words name value
        if {[llength $words] != 2 || ![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            fail "$path:$number: '[string trim $line]' is not a name and a number"
        }
        if {[dict exists $sizes $name]} {
            fail "$path:$number: $name is given twice"
        }
        dict set sizes $name $value
    }
    return $sizes
}

namespace eval lomprim {
    variable sizes [read_sizes [file join [file dirname [info script]] sizes.txt]]
}

proc lomprim::size {name} {
    variable sizes
    if {![dict exists $sizes $name]} {
        fail "no size named '$name' in the sizes file"
    }
    dict get $sizes $name
}

# Rectangle in um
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

# Magic's "port make" fails inside a proc, so it runs at global level.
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

# An unknown parameter name is an error.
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

# Whole-number parameter
proc lomprim::whole {name value minimum} {
    if {![string is integer -strict $value]} {
        fail "$name must be a whole number, got '$value'"
    }
    if {$value < $minimum} {
        fail "$name must be at least $minimum, got $value"
    }
}

# Length on the 5 nm grid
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

# Origin on the grid
proc lomprim::position {name value} {
    if {![string is double -strict $value] || ![on_grid $value]} {
        fail "$name must be a length on the 0.005 um grid, got '$value'"
    }
}

# JSON of numbers and plain words
proc lomprim::json_value {name value} {
    if {[string is double -strict $value]} {
        return $value
    }
    if {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $value]} {
        return "\"$value\""
    }
    fail "$name = '$value' is neither a number nor a word"
}

proc lomprim::json_object {values {indent ""}} {
    set fields {}
    dict for {name value} $values {
        lappend fields "$indent  \"$name\": [json_value $name $value]"
    }
    return "\{\n[join $fields ",\n"]\n$indent\}"
}

# Cell from a table of makers
proc lomprim::build_from {space cells cell path what} {
    if {![dict exists $cells $cell]} {
        fail "no $what named '$cell'"
    }
    lassign [dict get $cells $cell] maker params
    new_cell $cell
    namespace eval $space [list $maker $params]
    write_gds $cell $path
}

proc lomprim::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Parameter export under tclsh: BODY takes the arguments as NAMES, the path last, and returns the
# file's text. A wrong call exits 2; an error leaves no file and exits 1.
proc lomprim::export {names body} {
    global argv argv0
    if {[llength $argv] != [llength $names]} {
        set script [file join [file tail [file dirname $argv0]] [file tail $argv0]]
        puts stderr "usage: tclsh $script [string toupper [join $names]]"
        exit 2
    }
    set path [lindex $argv end]
    file delete -force $path
    if {[catch {
        write_text $path [apply [list $names $body ::] {*}$argv]
    } message]} {
        puts stderr $message
        file delete -force $path
        exit 1
    }
}
