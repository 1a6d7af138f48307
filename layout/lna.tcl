# The LNA: the floorplan routed, with its ports

source [file join [file dirname [info script]] lna_floorplan.tcl]

# Routes are given for the left side in um, measured on the floorplan's blocks below; each one is painted
# again mirrored about x = 0 for the right side unless it is marked as the left's or the right's own.
namespace eval lomprim::lna {
    variable measured_on {
        lna_mn {41.190 14.800}  lna_mp {48.410 10.680}  lna_mr {18.430 6.080}  lna_cn {17.320 12.700}
        lna_fp_rf {1.820 4.010}  lna_fp_rs {7.000 1.410}  lna_fp_rb {1.000 14.860}  lna_fp_cc {26.200 53.000}
        lna_fp_shield {5.000 56.100}
    }

    # Via pads and the least TopVia1 side
    variable via_pad 0.05
    variable topvia_side 0.62
    variable topmetal_pad 0.40

    # Input trunk over the shield
    variable trunk {-32.3 17.5 -30.7 60.0}

    # Lanes across the channels
    variable input_lane {17.5 19.5}
    variable pgate_lane {31.4 32.8}
    variable mirror_lane {41.2 41.6}
    variable bias_lane {56.0 56.4}

    # Columns beside lna_mr and lna_cn
    variable pgate_column {-15.2 -10.8}
    variable bias_column {-10.5 -10.0}
    variable drain_column {-22.61 -22.01}

    # Stacks outside lna_cn's leads
    variable lead_stack {-9.6 -9.1}
}

proc lomprim::lna::metal {level} {
    expr {$level == 6 ? "metal6" : "metal$level"}
}

# Rectangle and, unless SIDE is left or right, its mirror image
proc lomprim::lna::both {layer x0 y0 x1 y1 {side both}} {
    if {$side ne "right"} {
        lomprim::rect $layer $x0 $y0 $x1 $y1
    }
    if {$side ne "left"} {
        lomprim::rect $layer [expr {-$x1}] $y0 [expr {-$x0}] $y1
    }
}

# Via stack from metal LOW to HIGH, padded on every level
proc lomprim::lna::stack {low high x0 y0 x1 y1 {side both} {pad_given {}}} {
    variable via_pad
    variable topvia_side
    variable topmetal_pad
    for {set level $low} {$level <= $high} {incr level} {
        set pad [expr {$pad_given eq "" ? $via_pad : $pad_given}]
        if {$level == 6} {
            set pad $topmetal_pad
        }
        both [metal $level] [expr {$x0 - $pad}] [expr {$y0 - $pad}] [expr {$x1 + $pad}] [expr {$y1 + $pad}] $side
    }
    for {set level $low} {$level < $high} {incr level} {
        if {$level == 5 && ($x1 - $x0 < $topvia_side || $y1 - $y0 < $topvia_side)} {
            lomprim::fail "TopVia1 area under $topvia_side um"
        }
        both via$level $x0 $y0 $x1 $y1 $side
    }
}

# The routes hold only for the blocks they were measured on: a size changed in layout/sizes.txt stops
# the build here until the routes are measured again.
proc lomprim::lna::check_blocks {} {
    variable measured_on
    dict for {name measured} $measured_on {
        set drawn [lmap value [dict get $lomprim::floorplan::blocks $name] {format %.3f $value}]
        if {$drawn ne $measured} {
            lomprim::fail "the routes are drawn for $name of [join $measured { x }] um, not [join $drawn { x }] um"
        }
    }
}

proc lomprim::lna::route {} {
    variable trunk
    variable input_lane
    variable pgate_lane
    variable mirror_lane
    variable bias_lane
    variable pgate_column
    variable bias_column
    variable drain_column
    variable lead_stack
    lassign $trunk tx0 ty0 tx1 ty1
    lassign $input_lane in0 in1
    lassign $pgate_lane pg0 pg1
    lassign $mirror_lane mi0 mi1
    lassign $bias_lane bi0 bi1
    lassign $pgate_column pc0 pc1
    lassign $bias_column bc0 bc1
    lassign $drain_column dc0 dc1
    lassign $lead_stack lx0 lx1

    # INP: NMOS gate to the trunk. Each cut adds 9 ohm, so Metal1 and Metal2 double the spine with Via1
    # along its length; wider than 0.195 um, the Metal2 keeps 0.24 um from the devices' own. Via2 fits only
    # above the source bus, whose Metal3 ends 0.21 um below, and over lna_mn's ring up to the input lane.
    both metal1 -0.80 4.48 -0.12 15.32
    both metal2 -0.74 4.48 -0.12 15.32
    both metal2 -0.50 15.32 -0.12 16.60
    both via1 -0.69 4.53 -0.49 15.27
    both via2 -0.69 14.07 -0.15 15.27
    both metal3 -0.80 14.02 -0.12 $in1
    both metal2 -1.50 16.60 -0.12 $in1
    both metal3 -1.50 16.60 -0.12 $in1
    both via2 -1.45 16.65 -0.17 [expr {$in1 - 0.05}]

    # INP: input lane and trunk
    stack 3 4 -1.45 [expr {$in0 + 0.05}] -0.20 [expr {$in1 - 0.05}]
    both metal4 $tx0 $in0 -0.20 $in1
    both metal4 $tx0 $ty0 $tx1 $ty1
    both metal5 $tx0 $in0 -0.20 $in1
    both via4 [expr {$tx0 + 0.05}] [expr {$in0 + 0.05}] -0.25 [expr {$in1 - 0.05}]
    both metal3 -6.00 $in0 -1.50 $in1
    both via3 -5.95 [expr {$in0 + 0.05}] -0.20 [expr {$in1 - 0.05}]

    # INP: trunk on Metal5 and TopMetal1
    both metal5 $tx0 $ty0 $tx1 $ty1
    both via4 [expr {$tx0 + 0.05}] [expr {$in1 + 0.41}] [expr {$tx1 - 0.05}] [expr {$ty1 - 1.45}]
    stack 5 6 [expr {$tx0 + 0.05}] [expr {$in0 + 0.05}] [expr {$tx1 - 0.05}] [expr {$in1 - 0.05}]
    both metal6 [expr {$tx0 - 0.35}] [expr {$in0 - 0.35}] [expr {$tx1 + 0.35}] 58.06

    # INP: RF's far head
    stack 2 4 -26.55 16.40 -26.28 17.10
    both metal4 -26.60 16.35 -26.23 $in1

    # INP: coupling capacitor top plates
    stack 4 6 [expr {$tx0 + 0.05}] [expr {$ty1 - 1.40}] [expr {$tx1 - 0.05}] [expr {$ty1 - 0.05}]
    both metal6 [expr {$tx0 - 0.35}] 58.06 -28.00 [expr {$ty1 + 0.35}]
    both metal6 -29.20 82.60 -27.40 84.92

    # PGATE: plates and RB to the PMOS gate
    both metal5 -5.00 83.40 -3.80 84.12
    stack 2 5 -2.30 57.33 -1.70 57.57
    both metal5 -3.90 57.26 -1.55 57.70

    # The Metal5 tab below the plate keeps Via4 out from under the MIM.
    both metal5 $pc0 56.60 $pc1 57.70
    both metal5 $pc0 $pg0 $pc1 57.70
    both metal4 $pc0 $pg0 $pc1 57.70
    both via4 [expr {$pc0 + 0.05}] [expr {$pg0 + 0.05}] [expr {$pc1 - 0.05}] 57.65
    # The lane's Metal3 ends 0.24 um from the VDD strap, which is wider than 0.39 um beside it (M3.e).
    stack 2 4 [expr {$pc0 + 0.05}] [expr {$pg0 + 0.05}] -0.86 [expr {$pg1 - 0.05}]
    both metal2 $pc0 $pg0 -0.53 $pg1

    # PGATE: PMOS gate spine doubled
    both metal1 -0.80 22.52 -0.12 28.76
    both metal2 -0.74 22.52 -0.12 29.90
    both metal2 -0.74 22.52 -0.53 $pg1
    both metal2 -1.50 29.77 -0.53 $pg0
    both metal2 -1.50 29.77 -0.12 30.03
    both via1 -0.69 22.57 -0.49 28.71

    # DP: NMOS drain to the PMOS drain
    both metal3 -22.97 15.40 -18.95 16.11
    stack 2 3 -22.93 15.45 -22.64 16.05
    both metal3 -22.97 15.40 -22.01 24.50
    both metal1 -22.93 14.00 -22.64 15.60

    # DP: RS and RF near heads
    both metal3 -22.97 7.37 -22.60 15.40
    both via2 -22.93 7.42 -22.64 14.18

    # DP: PMOS drain to lna_cn's lead
    both metal3 $dc0 29.40 $dc1 31.60
    stack 2 3 [expr {$dc0 + 0.05}] 31.10 [expr {$dc1 - 0.05}] 31.55
    both metal2 $dc0 31.05 $dc1 49.96 left
    both metal2 $dc0 49.56 $lx1 49.96 left
    both metal4 $lx0 49.56 -8.60 49.96 left
    stack 2 4 [expr {$lx0 + 0.05}] 49.61 [expr {$lx1 - 0.05}] 49.91 left
    both metal2 $dc0 31.05 $dc1 48.26 right
    both metal2 $dc0 47.86 $lx1 48.26 right
    both metal4 $lx0 47.86 -8.60 48.26 right
    stack 2 4 [expr {$lx0 + 0.05}] 47.91 [expr {$lx1 - 0.05}] 48.21 right

    # INP: trunk to lna_cn's lead
    foreach {side y0 y1} {left 47.16 47.56 right 50.26 50.66} {
        both metal4 $lx0 $y0 -8.60 $y1 $side
        stack 3 4 [expr {$lx0 + 0.05}] [expr {$y0 + 0.05}] [expr {$lx1 - 0.05}] [expr {$y1 - 0.05}] $side
        both metal3 $tx0 $y0 $lx1 $y1 $side
        stack 3 4 [expr {$tx0 + 0.05}] [expr {$y0 + 0.05}] [expr {$tx1 - 0.05}] [expr {$y1 - 0.05}] $side
    }

    # OUTP: from the Metal2 the kit draws over RS's far head
    both metal2 -27.50 7.37 -23.63 8.00

    # IBIAS: mirror gate and drain to the axis
    stack 1 2 -7.94 38.20 -7.74 38.45 left 0.02
    both metal2 -7.97 38.15 -7.72 $mi1 left
    both metal2 $bc0 $mi0 -7.72 $mi1 left
    stack 2 5 $bc0 $mi0 $bc1 $mi1 left
    both metal3 -7.62 38.21 -7.02 $mi1 right
    both metal3 $bc0 $mi0 -7.02 $mi1 right
    stack 3 5 $bc0 $mi0 $bc1 $mi1 right
    both metal5 $bc0 $mi0 $bc1 $bi1
    stack 3 5 $bc0 $bi0 $bc1 $bi1
    both metal3 $bc0 $bi0 0.30 $bi1
    lomprim::rect metal3 -0.30 $bi0 0.30 72.115
    lomprim::rect metal2 -2.43 71.745 2.43 72.115
    lomprim::rect via2 -0.25 71.79 0.25 72.07

    # VDD: source bus to both rings and the mirror. The strap is wider below the PMOS gate lane, where
    # its resistance adds to the extracted noise figure.
    lomprim::rect metal3 -0.30 27.00 0.30 35.22
    lomprim::rect metal3 -0.57 27.00 0.57 33.60
    lomprim::rect metal3 -1.50 27.00 1.50 31.14
    foreach y {30.24 34.72} {
        lomprim::rect metal2 -0.30 $y 0.30 [expr {$y + 0.50}]
        lomprim::rect via1 -0.25 [expr {$y + 0.05}] 0.25 [expr {$y + 0.45}]
        lomprim::rect via2 -0.25 [expr {$y + 0.05}] 0.25 [expr {$y + 0.45}]
    }
    lomprim::rect metal3 -7.495 34.72 -6.895 36.83
    lomprim::rect metal2 -7.495 34.72 -6.895 35.22
    lomprim::rect via1 -7.445 34.77 -6.945 35.17
    lomprim::rect via2 -7.445 34.77 -6.945 35.17

    # VSS: source bus to the ring
    lomprim::rect metal3 -1.00 0.50 1.00 4.61
    lomprim::rect metal1 -1.00 0.50 1.00 3.00
    lomprim::rect metal2 -1.00 0.50 1.00 2.00
    lomprim::rect via1 -0.90 0.60 0.90 1.90
    lomprim::rect via2 -0.90 0.60 0.90 1.90
}

proc lomprim::lna::ports {} {
    variable trunk
    variable input_lane
    lassign $trunk tx0 - tx1 -
    lassign $input_lane y0 y1
    lomprim::pin INP metal4 $tx0 $y0 $tx1 $y1
    lomprim::pin INN metal4 [expr {-$tx1}] $y0 [expr {-$tx0}] $y1
    lomprim::pin OUTP metal2 -27.50 7.37 -26.50 8.00
    lomprim::pin OUTN metal2 26.50 7.37 27.50 8.00
    lomprim::pin IBIAS metal3 -0.30 60.00 0.30 61.00
    lomprim::pin VDD metal3 -0.30 32.80 0.30 33.60
    lomprim::pin VSS metal3 -1.00 0.50 1.00 1.50
}

proc lomprim::lna::build {path} {
    lomprim::floorplan::draw lna
    check_blocks
    route
    ports
    lomprim::write_gds lna $path
}
