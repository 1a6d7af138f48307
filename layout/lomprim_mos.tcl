# Multi-finger MOS painted from SG13G2 layers

source [file join [file dirname [info script]] lomprim_lib.tcl]

namespace eval lomprim::mos {
    variable defaults {
        type n  w 1.0  l 0.13  fingers 16  gate_ends 2  dummies 1  rows 1  x 0  y 0
    }

    # Generator limits
    variable min_w 0.47
    variable min_l 0.13
    variable max_w 10.0
    variable max_l 10.0

    # Kit rules used in the drawing, in um
    variable cont [lomprim::rule contact_size]
    variable cont_space [lomprim::rule contact_space]
    variable cont_to_gate [lomprim::rule contact_to_gate]
    variable active_over_cont [lomprim::rule activ_over_contact]
    variable column_m1 0.21
    variable via_region 0.20
    variable region 1.30
    variable bus_gap 0.19
    variable spine 0.60
    variable well_over_pdiff [lomprim::rule nwell_over_pactiv]

    # Gate pads, their contacts and Metal1 buses, as distances from the diffusion edge, in um
    variable pad_start 0.09
    variable pad_end 0.39
    variable gate_track {0.16 0.32}
    variable pad_half_min 0.15
    variable gate_spine 0.30

    # The gate bus runs outside the contacts, with a Metal1 tooth down over each contact,
    # so that the source and drain straps end facing the gaps between teeth, 0.38 um from
    # the bus, rather than the bus 0.18 um away. The tooth covers its contact by M1.c1.
    variable bus_track {0.36 0.52}
    variable m1_end_over_cont 0.05

    # Source and drain columns take Via1 and a Metal2 stub only at the end that faces their bus,
    # so that drain and source face each other on Metal1 alone, and away from the via the Metal1
    # strap keeps the contact width. Via1 lies 0.065 to 0.265 um in from the diffusion edge, and
    # Metal1 and Metal2 enclose it by 0.045 um at the stub's inner end.
    variable via_from_edge 0.065
    variable stub_length 0.31
}

# Device type, finger width and length, shared with the pair generator
proc lomprim::mos::check_device {type w l} {
    variable min_w
    variable min_l
    variable max_w
    variable max_l
    if {$type ni {n p}} {
        lomprim::fail "type must be n or p, got '$type'"
    }
    lomprim::length w $w $min_w
    lomprim::length l $l $min_l
    if {$w > $max_w + 1e-9} { lomprim::fail "w = $w um is over the maximum of $max_w um" }
    if {$l > $max_l + 1e-9} { lomprim::fail "l = $l um is over the maximum of $max_l um" }

    # W and L on 0.01 um keep every centred contact on the 0.005 um grid.
    foreach name {w l} {
        set value [set $name]
        if {abs($value * 100 - round($value * 100)) > 1e-6} {
            lomprim::fail "$name = $value um is not a multiple of 0.01 um"
        }
    }
}

proc lomprim::mos::params {args} {
    variable defaults
    set params [lomprim::merge $defaults $args]
    dict with params {}
    check_device $type $w $l
    lomprim::whole fingers $fingers 1
    lomprim::whole rows $rows 1
    lomprim::whole dummies $dummies 0
    if {$gate_ends ni {1 2}} {
        lomprim::fail "gate_ends must be 1 or 2, got '$gate_ends'"
    }
    if {$fingers % $rows != 0} {
        lomprim::fail "rows = $rows does not divide fingers = $fingers"
    }
    lomprim::position x $x
    lomprim::position y $y
    return $params
}

# Paint a rectangle in row coordinates; odd rows are mirrored so that neighbours share buses.
proc lomprim::mos::row_rect {frame layer x0 y0 x1 y1} {
    lassign $frame base w flip
    if {$flip} {
        lomprim::rect $layer $x0 [expr {$base + $w - $y0}] $x1 [expr {$base + $w - $y1}]
    } else {
        lomprim::rect $layer $x0 [expr {$base + $y0}] $x1 [expr {$base + $y1}]
    }
}

# Column and finger positions of a row starting at x
proc lomprim::mos::plan {x l polys} {
    variable cont
    variable cont_to_gate
    variable active_over_cont
    variable column_m1
    set pitch [expr {$l + 2 * $cont_to_gate + $cont}]
    for {set i 0} {$i <= $polys} {incr i} {
        lappend column_x [expr {$x + $active_over_cont + $i * $pitch}]
    }
    for {set j 0} {$j < $polys} {incr j} {
        lappend centre_x [expr {[lindex $column_x $j] + $cont + $cont_to_gate + $l / 2.0}]
    }
    set half_m1 [expr {$column_m1 / 2.0}]
    dict create pitch $pitch column_x $column_x centre_x $centre_x \
        diff_x1 [expr {[lindex $column_x end] + $cont + $active_over_cont}] \
        bus_x0 [expr {[lindex $column_x 0] + $cont / 2.0 - $half_m1}] \
        bus_x1 [expr {[lindex $column_x end] + $cont / 2.0 + $half_m1}]
}

# Metal1 gate spine left of the buses that start at bus_x0, as {x0 x1}
proc lomprim::mos::gate_spine_x {bus_x0} {
    variable gate_spine
    set x1 [expr {$bus_x0 - [lomprim::rule metal1_space]}]
    list [expr {$x1 - $gate_spine}] $x1
}

# Contact stack centred in the finger width, as row coordinates
proc lomprim::mos::contact_stack {w} {
    variable cont
    variable cont_space
    variable active_over_cont
    set stack [expr {int(floor(($w - 2 * $active_over_cont + $cont_space) / ($cont + $cont_space) + 1e-9))}]
    set stack_h [expr {$stack * $cont + ($stack - 1) * $cont_space}]
    set stack_y0 [lomprim::snap [expr {($w - $stack_h) / 2.0}]]
    list $stack_y0 [expr {$stack_y0 + $stack_h}]
}

# Diffusion contacts, Metal1 strap and Via1 of one column; via is full for Via1 over the whole
# strap, or top or bottom for Via1 at that end only, in row coordinates
proc lomprim::mos::column {frame diffc column_x stack w {via full}} {
    variable cont
    variable column_m1
    variable via_region
    variable via_from_edge
    variable stub_length
    lassign $stack stack_y0 stack_y1
    set cx [expr {$column_x + $cont / 2.0}]
    set half_m1 [expr {$column_m1 / 2.0}]
    set half_via [expr {$via_region / 2.0}]
    row_rect $frame $diffc $column_x $stack_y0 [expr {$column_x + $cont}] $stack_y1
    if {$via eq "full"} {
        row_rect $frame metal1 [expr {$cx - $half_m1}] 0.02 [expr {$cx + $half_m1}] [expr {$w - 0.02}]
        row_rect $frame v1 [expr {$cx - $half_via}] $via_from_edge [expr {$cx + $half_via}] [expr {$w - $via_from_edge}]
        return
    }
    if {$via ni {top bottom}} {
        lomprim::fail "column via must be full, top or bottom, got '$via'"
    }

    # Strap at the contact width, widened over the via
    set edge [expr {$via eq "top" ? $w : 0}]
    set inward [expr {$via eq "top" ? -1 : 1}]
    row_rect $frame metal1 $column_x 0.02 [expr {$column_x + $cont}] [expr {$w - 0.02}]
    row_rect $frame metal1 [expr {$cx - $half_m1}] [expr {$edge + $inward * 0.02}] \
        [expr {$cx + $half_m1}] [expr {$edge + $inward * $stub_length}]
    row_rect $frame v1 [expr {$cx - $half_via}] [expr {$edge + $inward * $via_from_edge}] \
        [expr {$cx + $half_via}] [expr {$edge + $inward * ($via_from_edge + $via_region)}]
}

# Dummy finger whose gate pad, below the row at bottom, lands on a Metal2 bus with Via1
proc lomprim::mos::dummy_gate {frame cx l w bottom} {
    variable via_region
    variable pad_half_min
    variable cont
    set half_pad [expr {max($pad_half_min, $l / 2.0)}]
    set half_via [expr {$via_region / 2.0}]
    row_rect $frame poly [expr {$cx - $l / 2.0}] $bottom [expr {$cx + $l / 2.0}] [expr {$w + [lomprim::rule gate_endcap]}]
    row_rect $frame poly [expr {$cx - $half_pad}] $bottom [expr {$cx + $half_pad}] [expr {$bottom + 0.30}]
    row_rect $frame pc [expr {$cx - $cont / 2.0}] [expr {$bottom + 0.07}] [expr {$cx + $cont / 2.0}] [expr {$bottom + 0.23}]
    row_rect $frame metal1 [expr {$cx - 0.16}] [expr {$bottom + 0.005}] [expr {$cx + 0.16}] [expr {$bottom + 0.295}]
    row_rect $frame v1 [expr {$cx - $half_via}] [expr {$bottom + 0.05}] [expr {$cx + $half_via}] [expr {$bottom + 0.25}]
}

# Diffusion and its contact for a device type
proc lomprim::mos::diffusion {type} {
    expr {$type eq "n" ? {ndiff ndc} : {pdiff pdc}}
}

proc lomprim::mos::draw {args} {
    variable cont
    variable column_m1
    variable region
    variable bus_gap
    variable spine
    variable well_over_pdiff
    variable pad_start
    variable pad_end
    variable gate_track
    variable pad_half_min
    variable bus_track
    variable m1_end_over_cont
    variable stub_length

    set params [params {*}$args]
    dict with params {}

    lassign [lomprim::mos::diffusion $type] diff diffc

    set per_row [expr {$fingers / $rows}]
    set polys [expr {$per_row + 2 * $dummies}]
    set columns [expr {$polys + 1}]
    set half_pad [expr {max($pad_half_min, $l / 2.0)}]
    set half_m1 [expr {$column_m1 / 2.0}]
    lassign $gate_track track0 track1
    lassign $bus_track bus0 bus1
    set half_tooth [expr {$cont / 2.0 + $m1_end_over_cont}]

    # Horizontal plan
    set diff_x0 $x
    set plan [plan $x $l $polys]
    dict with plan {}
    lassign [gate_spine_x $bus_x0] gate_spine_x0 gate_spine_x1
    set first [expr {$dummies}]
    set last [expr {$dummies + $per_row - 1}]

    # Column roles: source on even columns of the active region, dummies take their neighbour's
    for {set i 0} {$i < $columns} {incr i} {
        set k [expr {min(max($i, $first), $last + 1) - $first}]
        lappend role [expr {$k % 2 ? "D" : "S"}]
    }

    set stack [contact_stack $w]

    set gate_rows {}
    for {set r 0} {$r < $rows} {incr r} {
        set base [expr {$y + $region + $r * ($w + $region)}]
        set frame [list $base $w [expr {$r % 2}]]

        row_rect $frame $diff $diff_x0 0 $diff_x1 $w

        # Gates and their pads
        for {set j 0} {$j < $polys} {incr j} {
            set cx [lindex $centre_x $j]
            set px0 [expr {$cx - $l / 2.0}]
            set px1 [expr {$cx + $l / 2.0}]
            if {$j < $first || $j > $last} {
                dummy_gate $frame $cx $l $w -0.80
                continue
            }
            set bottom [expr {$gate_ends == 2 ? -$pad_end : -[lomprim::rule gate_endcap]}]
            row_rect $frame poly $px0 $bottom $px1 [expr {$w + $pad_end}]
            foreach side [expr {$gate_ends == 2 ? {1 -1} : {1}}] {
                set edge [expr {$side > 0 ? $w : 0}]
                row_rect $frame poly [expr {$cx - $half_pad}] [expr {$edge + $side * $pad_start}] \
                    [expr {$cx + $half_pad}] [expr {$edge + $side * $pad_end}]
                row_rect $frame pc [expr {$cx - $cont / 2.0}] [expr {$edge + $side * $track0}] \
                    [expr {$cx + $cont / 2.0}] [expr {$edge + $side * $track1}]
            }
        }

        # Gate buses out to the spine: the lead on the contact track up to the first tooth, then the bus
        set first_x [lindex $centre_x $first]
        set bus_end [expr {[lindex $centre_x $last] + $half_tooth}]
        foreach side [expr {$gate_ends == 2 ? {1 -1} : {1}}] {
            set edge [expr {$side > 0 ? $w : 0}]
            row_rect $frame metal1 $gate_spine_x0 [expr {$edge + $side * $track0}] \
                $first_x [expr {$edge + $side * $track1}]
            row_rect $frame metal1 $first_x [expr {$edge + $side * $bus0}] \
                $bus_end [expr {$edge + $side * $bus1}]
            for {set j $first} {$j <= $last} {incr j} {
                set cx [lindex $centre_x $j]
                row_rect $frame metal1 [expr {$cx - $half_tooth}] [expr {$edge + $side * $track0}] \
                    [expr {$cx + $half_tooth}] [expr {$edge + $side * $bus1}]
            }
            set ya [expr {$r % 2 ? $base + $w - $edge - $side * $track1 : $base + $edge + $side * $track0}]
            set yb [expr {$r % 2 ? $base + $w - $edge - $side * $track0 : $base + $edge + $side * $track1}]
            lappend gate_rows $ya $yb
        }

        # Source and drain columns, each with a Metal2 stub across the gate bus to its own bus
        for {set i 0} {$i < $columns} {incr i} {
            set cx [expr {[lindex $column_x $i] + $cont / 2.0}]
            if {[lindex $role $i] eq "D"} {
                column $frame $diffc [lindex $column_x $i] $stack $w top
                row_rect $frame metal2 [expr {$cx - $half_m1}] [expr {$w - $stub_length}] [expr {$cx + $half_m1}] [expr {$w + 0.5}]
            } else {
                column $frame $diffc [lindex $column_x $i] $stack $w bottom
                row_rect $frame metal2 [expr {$cx - $half_m1}] -0.5 [expr {$cx + $half_m1}] $stub_length
            }
        }
    }

    # Buses between rows, source below even rows, and the two M3 spines
    set ports {}
    set buses {}
    foreach net {S D} {
        set spine_x0 [expr {$net eq "S" ? $bus_x0 : $bus_x1 - $spine}]
        set spine_x1 [expr {$spine_x0 + $spine}]
        set low {}
        set high {}
        for {set k [expr {$net eq "S" ? 0 : 1}]} {$k <= $rows} {incr k 2} {
            set ry [expr {$y + $k * ($w + $region)}]
            set by0 [expr {$ry + $bus_gap}]
            set by1 [expr {$ry + $region - $bus_gap}]
            lomprim::rect metal2 $bus_x0 $by0 $bus_x1 $by1
            lomprim::rect v2 [expr {$spine_x0 + 0.2}] [expr {$by0 + 0.045}] \
                [expr {$spine_x0 + 0.4}] [expr {$by1 - 0.045}]
            dict lappend buses $net [list $by0 $by1]
            if {$low eq ""} { set low $by0 }
            set high $by1
        }
        lomprim::rect metal3 $spine_x0 $low $spine_x1 $high
        dict set ports $net [list metal3 $spine_x0 $low $spine_x1 $high]
    }

    set gate_low [tcl::mathfunc::min {*}$gate_rows]
    set gate_high [tcl::mathfunc::max {*}$gate_rows]
    lomprim::rect metal1 $gate_spine_x0 $gate_low $gate_spine_x1 $gate_high
    dict set ports G [list metal1 $gate_spine_x0 $gate_low $gate_spine_x1 $gate_high]

    set top [expr {$y + $rows * ($w + $region) + $region}]
    if {$type eq "p"} {
        lomprim::rect nwell [expr {$diff_x0 - $well_over_pdiff}] $y \
            [expr {$diff_x1 + $well_over_pdiff}] $top
    }

    set x1 [expr {max($diff_x1, $bus_x1) + ($type eq "p" ? $well_over_pdiff : 0)}]
    set x0 [expr {min($gate_spine_x0, $diff_x0 - ($type eq "p" ? $well_over_pdiff : 0))}]
    return [dict create bbox [list $x0 $y $x1 $top] ports $ports buses $buses]
}
