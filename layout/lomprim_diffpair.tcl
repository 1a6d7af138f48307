# Interdigitated MOS pair with a common source, painted from SG13G2 layers

source [file join [file dirname [info script]] lomprim_mos.tcl]

namespace eval lomprim::diffpair {
    variable defaults {
        type n  w 1.0  l 0.13  fingers 8  pattern ABBA  dummies 1  rows 1  x 0  y 0
    }

    # Units of two fingers around one drain column, repeated along the row
    variable patterns {ABBA {A B B A} ABAB {A B}}

    # Bus regions between rows, in um: outer and shared, source side and drain side.
    # A shared source region puts the dummy gate pads of both rows on the same spot.
    variable source_outer 1.40
    variable source_shared 2.04
    variable drain_outer 1.85
    variable drain_shared 1.70

    # Gate tracks and pads, as distances from the diffusion edge
    variable near_track {0.19 0.35}
    variable far_track {0.53 0.69}
    variable pad_end 0.76
    variable dummy_pad -1.17

    # Drain tracks on Metal3, from the bottom of their region
    variable drain_tracks_outer {DA {0.84 1.14} DB {1.35 1.65}}
    variable drain_tracks_shared {DA {0.16 0.70} DB {1.00 1.54}}

    variable bus_gap $lomprim::mos::bus_gap
    variable spine $lomprim::mos::spine
    variable gate_spine $lomprim::mos::gate_spine
    variable m1_space [lomprim::rule metal1_space]
}

proc lomprim::diffpair::params {args} {
    variable defaults
    variable patterns
    set params [lomprim::merge $defaults $args]
    dict with params {}
    lomprim::mos::check_device $type $w $l
    if {![dict exists $patterns $pattern]} {
        lomprim::fail "pattern must be one of [join [dict keys $patterns] {, }], got '$pattern'"
    }
    lomprim::whole fingers $fingers 1
    lomprim::whole rows $rows 1
    lomprim::whole dummies $dummies 0

    # Every row holds whole pattern groups, and a group of n units holds n fingers of each device.
    set group [llength [dict get $patterns $pattern]]
    if {$fingers % $rows != 0} {
        lomprim::fail "rows = $rows does not divide fingers = $fingers"
    }
    set per_row [expr {$fingers / $rows}]
    if {$per_row % $group != 0} {
        lomprim::fail "fingers = $fingers over rows = $rows gives $per_row per device in a row,\
            and pattern $pattern needs a multiple of $group"
    }
    lomprim::position x $x
    lomprim::position y $y
    return $params
}

# Device of every active finger along one row
proc lomprim::diffpair::finger_devices {pattern units} {
    variable patterns
    set group [dict get $patterns $pattern]
    set devices {}
    for {set u 0} {$u < $units} {incr u} {
        set device [lindex $group [expr {$u % [llength $group]}]]
        lappend devices $device $device
    }
    return $devices
}

# Region heights from the bottom; source regions are the even ones.
proc lomprim::diffpair::regions {rows} {
    variable source_outer
    variable source_shared
    variable drain_outer
    variable drain_shared
    for {set k 0} {$k <= $rows} {incr k} {
        set outer [expr {$k == 0 || $k == $rows}]
        if {$k % 2 == 0} {
            lappend heights [expr {$outer ? $source_outer : $source_shared}]
        } else {
            lappend heights [expr {$outer ? $drain_outer : $drain_shared}]
        }
    }
    return $heights
}

proc lomprim::diffpair::draw {args} {
    variable near_track
    variable far_track
    variable pad_end
    variable dummy_pad
    variable drain_tracks_outer
    variable drain_tracks_shared
    variable bus_gap
    variable spine
    variable gate_spine
    variable m1_space

    set params [params {*}$args]
    dict with params {}

    lassign [lomprim::mos::diffusion $type] diff diffc

    set per_row [expr {2 * $fingers / $rows}]
    set polys [expr {$per_row + 2 * $dummies}]
    set columns [expr {$polys + 1}]
    set half_pad [expr {max($lomprim::mos::pad_half_min, $l / 2.0)}]
    set half_m1 [expr {$lomprim::mos::column_m1 / 2.0}]
    set cont $lomprim::mos::cont
    set devices [finger_devices $pattern [expr {$per_row / 2}]]

    # Horizontal plan, shared with lomprim_mos
    set plan [lomprim::mos::plan $x $l $polys]
    dict with plan {}
    set ga_x1 [expr {$bus_x0 - $m1_space}]
    set ga_x0 [expr {$ga_x1 - $gate_spine}]
    set gb_x0 [expr {$bus_x1 + $m1_space}]
    set gb_x1 [expr {$gb_x0 + $gate_spine}]
    set first $dummies
    set last [expr {$dummies + $per_row - 1}]

    # Column roles: sources on even active columns, each drain owned by the unit around it
    for {set i 0} {$i < $columns} {incr i} {
        set k [expr {$i - $first}]
        if {$k < 0 || $k > $per_row || $k % 2 == 0} {
            lappend role S
        } else {
            lappend role D[lindex $devices [expr {$k - 1}]]
        }
    }

    # Vertical plan
    set heights [regions $rows]
    set region_y {}
    set level $y
    for {set k 0} {$k <= $rows} {incr k} {
        lappend region_y $level
        set level [expr {$level + [lindex $heights $k] + $w}]
    }
    set top [expr {$level - $w}]
    set stack [lomprim::mos::contact_stack $w]

    # Drain tracks of every drain region
    set region_tracks {}
    set net_tracks {DA {} DB {}}
    for {set k 1} {$k <= $rows} {incr k 2} {
        set tracks [expr {$k == $rows ? $drain_tracks_outer : $drain_tracks_shared}]
        dict for {net span} $tracks {
            lassign $span t0 t1
            set ty0 [expr {[lindex $region_y $k] + $t0}]
            set ty1 [expr {[lindex $region_y $k] + $t1}]
            lomprim::rect metal3 $bus_x0 $ty0 $bus_x1 $ty1
            dict set region_tracks $k $net [list $ty0 $ty1]
            dict lappend net_tracks $net [list $ty0 $ty1]
        }
    }

    set gate_y {GA {} GB {}}
    for {set r 0} {$r < $rows} {incr r} {
        set base [expr {[lindex $region_y $r] + [lindex $heights $r]}]
        set frame [list $base $w [expr {$r % 2}]]
        set drain_region [expr {$r % 2 ? $r : $r + 1}]
        if {$drain_region == $rows} {
            set drain_top [lindex [dict get $drain_tracks_outer DB] 1]
        } else {
            set drain_top [lindex $heights $drain_region]
        }

        lomprim::mos::row_rect $frame $diff $x 0 $diff_x1 $w

        # Gates, contacted on both ends: A nearer on the drain side, B nearer on the source side
        for {set j 0} {$j < $polys} {incr j} {
            set cx [lindex $centre_x $j]
            if {$j < $first || $j > $last} {
                lomprim::mos::dummy_gate $frame $cx $l $w $dummy_pad
                continue
            }
            set device [lindex $devices [expr {$j - $first}]]
            lomprim::mos::row_rect $frame poly [expr {$cx - $l / 2.0}] -$pad_end \
                [expr {$cx + $l / 2.0}] [expr {$w + $pad_end}]
            foreach side {1 -1} {
                set edge [expr {$side > 0 ? $w : 0}]
                set near [expr {($side > 0) == ($device eq "A")}]
                lassign [expr {$near ? $near_track : $far_track}] c0 c1
                lomprim::mos::row_rect $frame poly [expr {$cx - $half_pad}] [expr {$edge + $side * $lomprim::mos::pad_start}] \
                    [expr {$cx + $half_pad}] [expr {$edge + $side * $pad_end}]
                lomprim::mos::row_rect $frame pc [expr {$cx - $cont / 2.0}] [expr {$edge + $side * $c0}] \
                    [expr {$cx + $cont / 2.0}] [expr {$edge + $side * $c1}]
            }
        }

        # Gate tracks out to the spines
        foreach side {1 -1} {
            set edge [expr {$side > 0 ? $w : 0}]
            foreach net {GA GB} {
                set near [expr {($side > 0) == ($net eq "GA")}]
                lassign [expr {$near ? $near_track : $far_track}] c0 c1
                set tx0 [expr {$net eq "GA" ? $ga_x0 : $bus_x0}]
                set tx1 [expr {$net eq "GA" ? $bus_x1 : $gb_x1}]
                set u0 [expr {$edge + $side * $c0}]
                set u1 [expr {$edge + $side * $c1}]
                lomprim::mos::row_rect $frame metal1 $tx0 $u0 $tx1 $u1
                foreach u [list $u0 $u1] {
                    dict lappend gate_y $net [expr {$r % 2 ? $base + $w - $u : $base + $u}]
                }
            }
        }

        # Source columns down to their bus, drain columns up across their tracks
        for {set i 0} {$i < $columns} {incr i} {
            set cx [expr {[lindex $column_x $i] + $cont / 2.0}]
            lomprim::mos::column $frame $diffc [lindex $column_x $i] $stack $w
            set net [lindex $role $i]
            if {$net eq "S"} {
                lomprim::mos::row_rect $frame metal2 [expr {$cx - $half_m1}] -0.5 \
                    [expr {$cx + $half_m1}] [expr {$w - 0.02}]
                continue
            }
            lomprim::mos::row_rect $frame metal2 [expr {$cx - $half_m1}] 0.02 \
                [expr {$cx + $half_m1}] [expr {$w + $drain_top}]
            lassign [dict get $region_tracks $drain_region $net] ty0 ty1
            lomprim::rect v2 [expr {$cx - 0.1}] [expr {$ty0 + 0.045}] [expr {$cx + 0.1}] [expr {$ty1 - 0.045}]
        }
    }

    # Source buses
    set source_buses {}
    for {set k 0} {$k <= $rows} {incr k 2} {
        set by0 [expr {[lindex $region_y $k] + $bus_gap}]
        set by1 [expr {[lindex $region_y $k] + [lindex $heights $k] - $bus_gap}]
        lomprim::rect metal2 $bus_x0 $by0 $bus_x1 $by1
        lappend source_buses [list $by0 $by1]
    }

    # Gate spines
    set ports {}
    foreach net {GA GB} sx0 [list $ga_x0 $gb_x0] sx1 [list $ga_x1 $gb_x1] {
        set low [tcl::mathfunc::min {*}[dict get $gate_y $net]]
        set high [tcl::mathfunc::max {*}[dict get $gate_y $net]]
        lomprim::rect metal1 $sx0 $low $sx1 $high
        dict set ports $net [list metal1 $sx0 $low $sx1 $high]
    }

    # One row leaves its buses as ports; folded rows join them on Metal4 spines.
    if {$rows == 1} {
        foreach net {DA DB} {
            lassign [lindex [dict get $net_tracks $net] 0] ty0 ty1
            dict set ports $net [list metal3 $bus_x0 $ty0 $bus_x1 $ty1]
        }
        lassign [lindex $source_buses 0] by0 by1
        dict set ports S [list metal2 $bus_x0 $by0 $bus_x1 $by1]
    } else {
        set centre [expr {($bus_x0 + $bus_x1) / 2.0}]
        set spines [dict create DA [list $bus_x0 [expr {$bus_x0 + $spine}]] \
            DB [list [expr {$bus_x1 - $spine}] $bus_x1] \
            S [list [expr {$centre - $spine / 2.0}] [expr {$centre + $spine / 2.0}]]]
        dict set net_tracks S $source_buses
        foreach net {DA DB S} {
            lassign [dict get $spines $net] sx0 sx1
            set vx0 [expr {($sx0 + $sx1) / 2.0 - 0.1}]
            set vx1 [expr {$vx0 + 0.2}]
            set spans [dict get $net_tracks $net]
            foreach span $spans {
                lassign $span ty0 ty1
                if {$net eq "S"} {
                    lomprim::rect metal3 $sx0 $ty0 $sx1 $ty1
                    lomprim::rect v2 $vx0 [expr {$ty0 + 0.045}] $vx1 [expr {$ty1 - 0.045}]
                }
                lomprim::rect v3 $vx0 [expr {$ty0 + 0.045}] $vx1 [expr {$ty1 - 0.045}]
            }
            set low [lindex $spans 0 0]
            set high [lindex $spans end 1]
            lomprim::rect metal4 $sx0 $low $sx1 $high
            dict set ports $net [list metal4 $sx0 $low $sx1 $high]
        }
    }

    set well_over_pdiff $lomprim::mos::well_over_pdiff
    if {$type eq "p"} {
        lomprim::rect nwell [expr {$x - $well_over_pdiff}] $y [expr {$diff_x1 + $well_over_pdiff}] $top
    }
    set margin [expr {$type eq "p" ? $well_over_pdiff : 0}]
    set x0 [expr {min($ga_x0, $x - $margin)}]
    set x1 [expr {max($gb_x1, $diff_x1 + $margin)}]
    return [dict create bbox [list $x0 $y $x1 $top] ports $ports]
}
