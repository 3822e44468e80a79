#-----------------------------------------------------------------------
# tdff.tcl              triple flip-flop with voter, circuit and layout
#-----------------------------------------------------------------------

namespace eval tumble::tdff {
    namespace path ::tumble::layout

    variable copies {a b c}

    # Clock inverters and the clocked inverters that pass data
    variable drive_n  0.42
    variable drive_p  0.63

    # Keepers and the inverters of the storage nodes
    variable keep_n   0.30
    variable keep_p   0.45

    # Voter: the mirror gate at the widths maj3_1 had before its pins
    # were opened up, since the voter's inputs are inner nets
    variable mirror_n 0.48
    variable mirror_p 0.70
    variable output_n 0.74
    variable output_p 1.12

    variable length   0.13
}

#-----------------------------------------------------------------------
# Circuit
#-----------------------------------------------------------------------

# Clocked inverter from input to output: the p stack is input then
# p_clock from VDD, the n stack n_clock then input to VSS.
proc tumble::tdff::clocked {name input output p_clock n_clock width_n width_p} {
    variable length
    return [list \
        [list p_${name}_in    ${name}_p $input    VDD       VDD sg13_lv_pmos $width_p $length] \
        [list p_${name}_clock $output   $p_clock  ${name}_p VDD sg13_lv_pmos $width_p $length] \
        [list n_${name}_clock $output   $n_clock  ${name}_n VSS sg13_lv_nmos $width_n $length] \
        [list n_${name}_in    ${name}_n $input    VSS       VSS sg13_lv_nmos $width_n $length]]
}

proc tumble::tdff::inverter {name input output width_n width_p} {
    variable length
    return [list \
        [list p_$name $output $input VDD VDD sg13_lv_pmos $width_p $length] \
        [list n_$name $output $input VSS VSS sg13_lv_nmos $width_n $length]]
}

# One master-slave copy with its own clock inverters. The master is
# transparent while CLK is low, the slave while CLK is high; s holds D.
proc tumble::tdff::copy {copy} {
    variable drive_n
    variable drive_p
    variable keep_n
    variable keep_p
    set c $copy
    return [concat \
        [inverter clock_n_$c CLK clkn_$c $drive_n $drive_p] \
        [inverter clock_p_$c clkn_$c clkp_$c $drive_n $drive_p] \
        [clocked master_$c D m_$c clkp_$c clkn_$c $drive_n $drive_p] \
        [inverter master_out_$c m_$c mb_$c $keep_n $keep_p] \
        [clocked master_keep_$c mb_$c m_$c clkn_$c clkp_$c $keep_n $keep_p] \
        [clocked slave_$c m_$c s_$c clkn_$c clkp_$c $drive_n $drive_p] \
        [inverter slave_out_$c s_$c sb_$c $keep_n $keep_p] \
        [clocked slave_keep_$c sb_$c s_$c clkp_$c clkn_$c $keep_n $keep_p]]
}

# Mirror majority of the three slaves to vote_y, then Q = !vote_y
proc tumble::tdff::voter {} {
    variable mirror_n
    variable mirror_p
    variable output_n
    variable output_p
    variable length
    set n sg13_lv_nmos
    set p sg13_lv_pmos
    return [list \
        [list n_vote_stack_a vote_y       s_a vote_n_stack VSS $n $mirror_n $length] \
        [list n_vote_stack_b vote_n_stack s_b VSS          VSS $n $mirror_n $length] \
        [list n_vote_pair_a  vote_n_pair  s_a VSS          VSS $n $mirror_n $length] \
        [list n_vote_pair_b  vote_n_pair  s_b VSS          VSS $n $mirror_n $length] \
        [list n_vote_pair_c  vote_y       s_c vote_n_pair  VSS $n $mirror_n $length] \
        [list n_out          Q            vote_y VSS       VSS $n $output_n $length] \
        [list p_vote_stack_a vote_y       s_a vote_p_stack VDD $p $mirror_p $length] \
        [list p_vote_stack_b vote_p_stack s_b VDD          VDD $p $mirror_p $length] \
        [list p_vote_pair_a  vote_p_pair  s_a VDD          VDD $p $mirror_p $length] \
        [list p_vote_pair_b  vote_p_pair  s_b VDD          VDD $p $mirror_p $length] \
        [list p_vote_pair_c  vote_y       s_c vote_p_pair  VDD $p $mirror_p $length] \
        [list p_out          Q            vote_y VDD       VDD $p $output_p $length]]
}

proc tumble::tdff::circuit {drive} {
    variable copies
    set devices {}
    foreach copy $copies {
        lappend devices {*}[copy $copy]
    }
    lappend devices {*}[voter]
    return $devices
}

#-----------------------------------------------------------------------
# Layout
#-----------------------------------------------------------------------

namespace eval tumble::tdff {

    # Rows (um): n tops and p bottoms aligned on the gap, as near as the
    # ties allow (pSD.i, pSD.j)
    variable n_top    0.90
    variable p_bottom 2.67

    # Metal1 levels in the gap, bottom to top
    variable levels   {1.12 1.525 1.93 2.335}

    # Via1 over the p contact of an output node
    variable via_p    2.70

    # Metal3 lanes across the copies, over the n row and D over the p
    # row; CLK runs on Metal3 at level 4. Cell Metal2 and Metal3 stay
    # within y 0.355 to 3.425 um, clear of the pads that the platform's
    # rail via stacks place at rail centre +-0.145 um.
    variable lane     {0.515 0.715}
    variable lane_d   {3.055 3.255}

    # Pin bay at the left edge, three sites, with the Metal1 strips of D
    # and CLK
    variable bay      1.44
    variable strips   {0.33 0.93}

    # Poly crossing of a clock pair, and the voter's pin row
    variable crossing 1.60
    variable pin_row  1.78

    variable half     [expr {$::tumble::layout::gate_pitch / 2.0}]
}

# Via1 with its pads. The Metal1 pad runs along x (flat) or along y
# (tall), the Metal2 pad along y.
proc tumble::tdff::via {x y {pad flat}} {
    if {$pad eq "flat"} {
        paint metal1 [expr {$x - 0.145}] [expr {$y - 0.105}] \
            [expr {$x + 0.145}] [expr {$y + 0.105}]
    } else {
        paint metal1 [expr {$x - 0.105}] [expr {$y - 0.145}] \
            [expr {$x + 0.105}] [expr {$y + 0.145}]
    }
    paint metal2 [expr {$x - 0.10}] [expr {$y - 0.145}] \
        [expr {$x + 0.10}] [expr {$y + 0.145}]
    paint via1 [expr {$x - 0.10}] [expr {$y - 0.10}] \
        [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# Via2 onto a Metal2 pad, with its Metal3 pad along x
proc tumble::tdff::via2 {x y} {
    paint metal3 [expr {$x - 0.145}] [expr {$y - 0.10}] \
        [expr {$x + 0.145}] [expr {$y + 0.10}]
    paint via2 [expr {$x - 0.10}] [expr {$y - 0.10}] \
        [expr {$x + 0.10}] [expr {$y + 0.10}]
}

proc tumble::tdff::track {x1 x2 y} {
    paint metal1 [expr {min($x1, $x2)}] [expr {$y - 0.08}] \
        [expr {max($x1, $x2)}] [expr {$y + 0.08}]
}

proc tumble::tdff::riser {x y1 y2} {
    paint metal1 [expr {$x - 0.105}] [expr {min($y1, $y2)}] \
        [expr {$x + 0.105}] [expr {max($y1, $y2)}]
}

proc tumble::tdff::metal2 {x y1 y2} {
    paint metal2 [expr {$x - 0.10}] [expr {min($y1, $y2)}] \
        [expr {$x + 0.10}] [expr {max($y1, $y2)}]
}

# Via1 and Via2 stacked on a pin strip, the Metal2 pad from below to
# above the stack's centre and as wide as its least area (M2.d) needs
proc tumble::tdff::pin_stack {x y below above} {
    set half_width [expr {max(0.10, 0.144 / ($above - $below) / 2.0)}]
    set half_width [expr {ceil($half_width * 200.0 - 1e-6) / 200.0}]
    via $x $y tall
    paint metal2 [expr {$x - $half_width}] [expr {$y + $below}] \
        [expr {$x + $half_width}] [expr {$y + $above}]
    via2 $x $y
}

# Via1 and Via2 stacked on the CLK track. The Metal2 pad is grown
# down the rail strap column to the least Metal2 area (M2.d).
proc tumble::tdff::clock_drop {x y} {
    via $x $y
    metal2 $x [expr {$y - 0.575}] [expr {$y + 0.145}]
    via2 $x $y
}

proc tumble::tdff::lane_wire {x1 x2 range} {
    paint metal3 [expr {min($x1, $x2) - 0.145}] [lindex $range 0] \
        [expr {max($x1, $x2) + 0.145}] [lindex $range 1]
}

# Drop from a Metal3 lane: Via2 at the lane's middle and Metal2 from
# there to level y
proc tumble::tdff::lane_drop {x range y} {
    set middle [middle $range]
    metal2 $x [expr {min($y, $middle - 0.145)}] [expr {max($y, $middle + 0.145)}]
    via2 $x $middle
}

proc tumble::tdff::poly {x y1 y2} {
    paint poly [expr {$x - 0.065}] [expr {min($y1, $y2)}] \
        [expr {$x + 0.065}] [expr {max($y1, $y2)}]
}

# Distance from the clkn node of a copy to column k, or to the Metal2
# column of node m or s. Both nodes are widened on their keep side: the
# keep gate's poly end must clear the taller drive diffusion (Gat.d),
# and the clock jumper beside the node must clear its Metal2. Each shift
# stays below 0.16 um, so that the two contacts of the node still
# overlap.
proc tumble::tdff::position {k} {
    variable half
    switch -- $k {
        m {return [expr {[position 6] - 0.03}]}
        s {return [expr {[position 20] + 0.05}]}
    }
    set x [expr {$k * $half}]
    if {$k >= 7} {
        set x [expr {$x + 0.155}]
    }
    if {$k >= 20} {
        set x [expr {$x + 0.13}]
    }
    if {$k >= 21} {
        set x [expr {$x + 0.03}]
    }
    return $x
}

# One master-slave copy, drawn from its clkn node at origin towards x
# in direction (1 or -1).
proc tumble::tdff::flipflop {copy origin direction} {
    variable drive_n
    variable drive_p
    variable keep_n
    variable keep_p
    variable length
    variable n_top
    variable p_bottom
    variable levels
    variable via_p
    variable crossing

    set c $copy
    foreach k {0 1 2 3 4 5 6 7 8 9 10 11 12 14 15 16 17 18 19 20 21 22 23 24 25 26 m s} {
        set x($k) [expr {$origin + $direction * [position $k]}]
    }
    lassign $levels level1 level2 level3 level4
    dict set size drive [list $drive_n $drive_p]
    dict set size keep [list $keep_n $keep_p]

    # Gate columns. A is a clock pair half with n clkn and p clkp, B one
    # with n clkp and p clkn; the n half of A is crossed in poly to the
    # p half of B under their shared output.
    set columns [list \
        1  clock_n_$c             drive CLK  \
        3  master_${c}_in         drive D    \
        5  master_${c}_clock      drive A    \
        7  master_keep_${c}_clock keep  B    \
        9  master_keep_${c}_in    keep  mb   \
        11 master_out_$c          keep  m    \
        15 clock_p_$c             drive clkn \
        17 slave_${c}_in          drive m    \
        19 slave_${c}_clock       drive B    \
        21 slave_keep_${c}_clock  keep  A    \
        23 slave_keep_${c}_in     keep  sb   \
        25 slave_out_$c           keep  s]
    set contact_level [dict create CLK $level4 D $level3 mb $level1 m $level3 \
                           clkn $level2 sb $level1 s $level3]
    set partner [dict create 5 7 21 19]

    # Contact moves: mb clear of the jumper pad beside it, and the outer
    # s contact down from the pSD band at the cell edge (Cnt.e)
    set moves [dict create 9 {0.03 0} 25 {0 -0.13}]

    # Devices and gates
    foreach {k instance kind gate} $columns {
        lassign [dict get $size $kind] width_n width_p
        device n n_$instance $x($k) [expr {$n_top - $width_n / 2.0}] $width_n $length
        device p p_$instance $x($k) [expr {$p_bottom + $width_p / 2.0}] $width_p $length
        switch -- $gate {
            A {
                poly $x($k) $n_top [expr {$crossing + 0.065}]
                gate_contact $x($k) $level2
                poly $x($k) $level4 $p_bottom
                gate_contact $x($k) $level4
                set other $x([dict get $partner $k])
                paint poly [expr {min($x($k), $other) - 0.065}] [expr {$crossing - 0.065}] \
                    [expr {max($x($k), $other) + 0.065}] [expr {$crossing + 0.065}]
            }
            B {
                # Jumper pad grown towards the stack midpoint, to the
                # least Metal1 area
                poly $x($k) $n_top $level1
                gate_contact $x($k) $level1
                set toward [expr {$k == 7 ? $direction : -$direction}]
                set inner [expr {$x($k) + $toward * 0.22}]
                set outer [expr {$x($k) - $toward * 0.145}]
                paint metal1 [expr {min($inner, $outer)}] [expr {$level1 - 0.105}] \
                    [expr {max($inner, $outer)}] [expr {$level1 + 0.145}]
                via $x($k) $level1
                poly $x($k) [expr {$crossing - 0.065}] $p_bottom
                via $x($k) $level4
                metal2 $x($k) $level1 $level4
            }
            default {
                lassign {0 0} shift drop
                if {[dict exists $moves $k]} {
                    lassign [dict get $moves $k] shift drop
                }
                poly $x($k) $n_top $p_bottom
                gate_contact [expr {$x($k) + $direction * $shift}] \
                    [expr {[dict get $contact_level $gate] + $drop}]
            }
        }
    }

    # Rail straps
    foreach {k kind} {2 drive 10 keep 16 drive 24 keep} {
        lassign [dict get $size $kind] width_n width_p
        paint metal1 [expr {$x($k) - 0.13}] 0 [expr {$x($k) + 0.13}] \
            [expr {$n_top - $width_n + 0.07}]
        paint metal1 [expr {$x($k) - 0.13}] [expr {$p_bottom + $width_p - 0.07}] \
            [expr {$x($k) + 0.13}] 3.78
    }

    # Stack midpoints, grown to the least Metal1 area
    foreach {k stack} [list 4 master_$c 8 master_keep_$c 18 slave_$c 22 slave_keep_$c] {
        paint metal1 [expr {$x($k) - 0.13}] 0.47 [expr {$x($k) + 0.13}] [expr {$n_top - 0.07}]
        paint metal1 [expr {$x($k) - 0.13}] [expr {$p_bottom + 0.07}] \
            [expr {$x($k) + 0.13}] [expr {$p_bottom + 0.42}]
        net ${stack}_n metal1 $x($k) [expr {$n_top - 0.20}]
        net ${stack}_p metal1 $x($k) [expr {$p_bottom + 0.20}]
    }

    # Output nodes. The n contact rises to the gap in Metal1 and a
    # Metal2 column takes it to the p contact, which keeps the lane over
    # the n row free.
    foreach {node k rise level} [list clkn 0 $level2 {} m m $level1 $level3 mb 12 $level1 {} \
                                     clkp 14 $level1 {} s s $level1 $level3 sb 26 $level1 {}] {
        riser $x($k) [expr {$n_top - 0.20}] $rise
        via $x($k) $rise tall
        paint metal1 [expr {$x($k) - 0.145}] [expr {$via_p - 0.105}] \
            [expr {$x($k) + 0.145}] [expr {$p_bottom + 0.45}]
        via $x($k) $via_p
        metal2 $x($k) [expr {$rise - 0.145}] [expr {$via_p + 0.145}]
        if {$level ne ""} {
            via $x($k) $level
        }
    }

    # Nets mb and sb on level 1
    track $x(9) $x(12) $level1
    net mb_$c metal1 $x(10) $level1
    track $x(23) $x(26) $level1
    net sb_$c metal1 $x(24) $level1

    # Nets m and s on level 3
    track $x(m) $x(17) $level3
    net m_$c metal1 $x(14) $level3
    track $x(s) [expr {$x(25) + $direction * 0.13}] $level3
    net s_$c metal1 $x(23) $level3

    # Net clkn on level 2
    track $x(0) $x(21) $level2
    net clkn_$c metal1 $x(14) $level2

    # Net clkp on level 4, from its p contact in Metal1
    track $x(5) $x(21) $level4
    paint metal1 [expr {$x(14) - 0.145}] $level4 [expr {$x(14) + 0.145}] $via_p
    net clkp_$c metal1 $x(10) $level4
}

# Mirror gate in the order of tumble_maj3_1, mirrored, from origin at 0.51 um:
#   n_pair | A | VSS | B | n_pair | C | vote_y | A | n_stack | B | VSS
# A is joined in poly above the p row, B below the n row, and the B, C
# and A contacts sit on the pin row. inputs names the slave node on A,
# B and C; arrival gives for each slave node the x where it reaches the
# pin row, or lane when it comes up from the n row lane.
proc tumble::tdff::voter_layout {origin inputs arrival} {
    variable mirror_n
    variable mirror_p
    variable length
    variable lane
    variable pin_row

    for {set i 0} {$i <= 5} {incr i} {
        set node($i) [expr {$origin + $i * 0.51}]
    }
    for {set i 1} {$i <= 5} {incr i} {
        set gate($i) [expr {$origin + ($i - 0.5) * 0.51}]
    }

    # Rows (um)
    set row_n   {0.71 1.19}
    set row_p   {2.37 3.07}
    set track_n {1.30 1.46}
    set track_p {2.10 2.26}
    set bar_b   {0.22 0.35}
    set bar_a   {3.43 3.56}

    # Devices
    foreach {i device} {1 pair_a 2 pair_b 3 pair_c 4 stack_a 5 stack_b} {
        device n n_vote_$device $gate($i) [middle $row_n] $mirror_n $length
        device p p_vote_$device $gate($i) [middle $row_p] $mirror_p $length
        poly $gate($i) [lindex $row_n 1] [lindex $row_p 0]
    }

    # Poly bars joining A and B
    foreach i {1 4} {
        poly $gate($i) [lindex $row_p 1] [lindex $bar_a 1]
    }
    paint poly [expr {$gate(1) - 0.065}] [lindex $bar_a 0] \
        [expr {$gate(4) + 0.065}] [lindex $bar_a 1]
    foreach i {2 5} {
        poly $gate($i) [lindex $bar_b 0] [lindex $row_n 0]
    }
    paint poly [expr {$gate(2) - 0.065}] [lindex $bar_b 0] \
        [expr {$gate(5) + 0.065}] [lindex $bar_b 1]

    # Input contacts
    lassign $inputs input_a input_b input_c
    foreach {i input} [list 2 $input_b 3 $input_c 4 $input_a] {
        gate_contact $gate($i) $pin_row
        set from [dict get $arrival $input]
        if {$from eq "lane"} {
            paint metal1 [expr {$gate($i) - 0.20}] [expr {$pin_row - 0.115}] \
                [expr {$gate($i) + 0.20}] [expr {$pin_row + 0.115}]
            via $gate($i) $pin_row
            lane_drop $gate($i) $lane $pin_row
        } else {
            track $from $gate($i) $pin_row
        }
    }

    # Rail straps
    foreach i {1 5} {
        paint metal1 [expr {$node($i) - 0.13}] 0 [expr {$node($i) + 0.13}] \
            [expr {[lindex $row_n 0] + 0.07}]
        paint metal1 [expr {$node($i) - 0.13}] [expr {[lindex $row_p 1] - 0.07}] \
            [expr {$node($i) + 0.13}] 3.78
    }

    # Nets vote_n_pair and vote_p_pair
    foreach i {0 2} {
        stub $node($i) $row_n $track_n
        stub $node($i) $row_p $track_p
    }
    paint metal1 [expr {$node(0) - 0.13}] [lindex $track_n 0] \
        [expr {$node(2) + 0.13}] [lindex $track_n 1]
    paint metal1 [expr {$node(0) - 0.13}] [lindex $track_p 0] \
        [expr {$node(2) + 0.13}] [lindex $track_p 1]
    net vote_n_pair metal1 $node(1) [middle $track_n]
    net vote_p_pair metal1 $node(1) [middle $track_p]

    # n_stack pad, grown to the least Metal1 area
    paint metal1 [expr {$node(4) - 0.13}] [expr {[lindex $row_n 0] + 0.03}] \
        [expr {$node(4) + 0.13}] [expr {[lindex $row_n 1] - 0.07}]
    net vote_n_stack metal1 $node(4) [middle $row_n]
    net vote_p_stack metal1 $node(4) [middle $row_p]

    # Net vote_y: both contacts to the tracks, joined in Metal2 past the
    # last rail and taken down to the n row lane
    set x_y [expr {$node(5) + 0.37}]
    stub $node(3) $row_n $track_n
    stub $node(3) $row_p $track_p
    paint metal1 [expr {$node(3) - 0.13}] [lindex $track_n 0] \
        [expr {$x_y + 0.145}] [lindex $track_n 1]
    paint metal1 [expr {$node(3) - 0.13}] [lindex $track_p 0] \
        [expr {$x_y + 0.145}] [lindex $track_p 1]
    via $x_y [middle $track_n]
    via $x_y [middle $track_p]
    lane_drop $x_y $lane [expr {[middle $track_p] + 0.145}]
    net vote_y metal1 $node(4) [middle $track_n]
    return $x_y
}

# Output inverter of tdff at the right edge, vote_y coming up from the
# lane over the n row. Returns the x of its gate.
proc tumble::tdff::output_stage {width x_y} {
    variable output_n
    variable output_p
    variable length
    variable lane

    set x_out [expr {$width - 0.29}]
    set g_out [expr {$width - 0.545}]
    set r_out [expr {$width - 0.80}]
    set out_n {0.48 1.22}
    set out_p {2.18 3.30}
    device n n_out $g_out [middle $out_n] $output_n $length
    device p p_out $g_out [middle $out_p] $output_p $length
    poly $g_out [lindex $out_n 1] [lindex $out_p 0]
    paint metal1 [expr {$r_out - 0.13}] 0 [expr {$r_out + 0.13}] [expr {[lindex $out_n 0] + 0.07}]
    paint metal1 [expr {$r_out - 0.13}] [expr {[lindex $out_p 1] - 0.07}] \
        [expr {$r_out + 0.13}] 3.78

    set contact_x [expr {$r_out - 0.12}]
    set contact_y 1.95
    paint poly [expr {$contact_x - 0.15}] [expr {$contact_y - 0.15}] \
        [expr {$g_out + 0.065}] [expr {$contact_y + 0.15}]
    gate_contact $contact_x $contact_y
    paint metal1 [expr {$contact_x - 0.145}] [expr {$contact_y - 0.15}] \
        [expr {$contact_x + 0.20}] [expr {$contact_y + 0.12}]
    via $contact_x $contact_y
    lane_drop $contact_x $lane $contact_y
    lane_wire $x_y $contact_x $lane

    pin Q output signal [expr {$x_out - 0.13}] [expr {[lindex $out_n 0] + 0.07}] \
        [expr {$x_out + 0.13}] [expr {[lindex $out_p 1] - 0.07}]
    return $g_out
}

# Blocks, left to right: the pin bay, copy c mirrored, copy b, the
# mirror gate, copy a mirrored, and the output inverter with Q at the
# right edge. A copy in half pitches from its clkn node (|| is a
# diffusion break):
#   clkn | CLK | VDD | D | mm | clkM | m | clkK | km | mb | VDD | m | mb ||
#   clkp | clkn | VDD | m | sm | clkS | s | clkT | sk | sb | VDD | s | sb
# The clock gates beside m and s are split in the gap and crossed in
# poly. Gap levels: 1 mb, sb and the clkp jumpers, 2 clkn, 3 m, s and
# D, 4 clkp and CLK. Metal3 lanes: s_c and vote_y over the n row, CLK
# on level 4 and D over the p row.
proc tumble::tdff::layout {drive} {
    variable levels
    variable lane
    variable lane_d
    variable pin_row
    variable half
    variable bay
    variable strips

    set width [sites 59]
    lassign $levels level1 level2 level3 level4

    # Voter inputs: the slave node on A, B and C of the mirror gate
    set inputs {s_a s_b s_c}

    # Copies c and b, and the voter
    set origin_c [expr {$bay + 0.29 + [position 26]}]
    set origin_b [expr {$origin_c + 2 * $half}]
    set origin_v [expr {$origin_b + [position 26] + 2 * $half}]
    set step_b   [expr {$origin_v - 0.30}]
    set x_y      [expr {$origin_v + 2.92}]
    set step_a   [expr {$x_y + 0.32}]
    set origin_a [expr {$x_y + 0.45 + [position 26]}]
    set arrival  [dict create s_a [expr {$step_a + 0.16}] s_b [expr {$step_b - 0.16}] s_c lane]
    voter_layout $origin_v $inputs $arrival
    foreach {copy origin direction} [list c $origin_c -1 b $origin_b 1 a $origin_a -1] {
        flipflop $copy $origin $direction
        foreach k {1 2 3 4 25 s} {
            set column($copy,$k) [expr {$origin + $direction * [position $k]}]
        }
    }

    # Nets s_b and s_a into the voter, down to its pin row past their
    # own copy
    track $column(b,s) $step_b $level3
    track $column(b,25) $step_b $pin_row
    track $column(a,s) $step_a $level3
    track $step_a $column(a,25) $pin_row

    # Net s_c into the voter on the lane
    lane_drop $column(c,s) $lane $level1
    lane_wire $column(c,s) [expr {$origin_v + 2.5 * 0.51}] $lane

    # D and CLK down from their lanes. Copies c and b share both where
    # they meet.
    track $column(c,4) $column(b,4) $level3
    paint metal1 [expr {$column(c,4) - 0.145}] [expr {$level3 - 0.145}] \
        [expr {$column(c,4) + 0.145}] [expr {$level3 + 0.145}]
    via $column(b,4) $level3
    lane_drop $column(b,4) $lane_d $level3
    track $column(c,2) $column(b,2) $level4
    paint metal1 [expr {$column(b,2) - 0.165}] [expr {$level4 - 0.12}] \
        [expr {$column(b,2) + 0.165}] [expr {$level4 + 0.16}]
    clock_drop $column(c,2) $level4
    track $column(a,3) $column(a,4) $level3
    via $column(a,4) $level3
    lane_drop $column(a,4) $lane_d $level3
    track $column(a,1) $column(a,2) $level4
    clock_drop $column(a,2) $level4

    set g_out [output_stage $width $x_y]

    # Pins in the bay, each on a Metal1 strip below its own stack. The
    # Metal2 pad of D runs down only as far as its least area needs and
    # that of CLK runs up, so the router lands on the strips below them.
    lassign $strips strip_d strip_clk
    lane_wire $strip_d $column(a,4) $lane_d
    lane_wire $strip_clk $column(a,2) [list [expr {$level4 - 0.10}] [expr {$level4 + 0.10}]]
    set y_d [middle $lane_d]
    pin_stack $strip_d $y_d -0.415 0.145
    pin D input signal [expr {$strip_d - 0.13}] 1.60 [expr {$strip_d + 0.13}] [expr {$y_d + 0.145}]
    pin_stack $strip_clk $level4 -0.145 0.575
    pin CLK input signal [expr {$strip_clk - 0.13}] 0.50 [expr {$strip_clk + 0.13}] \
        [expr {$level4 + 0.145}]

    # pSD band at the right side; copy c lies past the bay
    side_band [expr {$g_out + 0.135}] [expr {$width - 0.14}]

    frame $width
}

::tumble::family tdff -title {triple flip-flop with voter} -drives {1} -ports {Q CLK D VDD VSS} \
    -sequential {clock CLK data D output Q copies {a b c}} \
    -circuit ::tumble::tdff::circuit -layout ::tumble::tdff::layout
