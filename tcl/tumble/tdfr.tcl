#-----------------------------------------------------------------------
# tdfr.tcl              triple flip-flop with reset, circuit and layout
#-----------------------------------------------------------------------

namespace eval tumble::tdfr {
    namespace path {::tumble::tdff ::tumble::layout}

    variable copies {a b c}
}

#-----------------------------------------------------------------------
# Circuit
#-----------------------------------------------------------------------

# Clocked NAND of input and reset. The p input and reset devices lie in
# parallel between VDD and p_clock, and the n stack runs from the output
# through n_clock, input and reset to VSS.
proc tumble::tdfr::clocked_nand {name input reset output p_clock n_clock width_n width_p} {
    variable ::tumble::tdff::length
    set n sg13_lv_nmos
    set p sg13_lv_pmos
    return [list \
        [list p_${name}_in    ${name}_p $input   VDD       VDD $p $width_p $length] \
        [list p_${name}_reset ${name}_p $reset   VDD       VDD $p $width_p $length] \
        [list p_${name}_clock $output   $p_clock ${name}_p VDD $p $width_p $length] \
        [list n_${name}_clock $output   $n_clock ${name}_n VSS $n $width_n $length] \
        [list n_${name}_in    ${name}_n $input   ${name}_r VSS $n $width_n $length] \
        [list n_${name}_reset ${name}_r $reset   VSS       VSS $n $width_n $length]]
}

proc tumble::tdfr::nand {name input reset output width_n width_p} {
    variable ::tumble::tdff::length
    set n sg13_lv_nmos
    set p sg13_lv_pmos
    return [list \
        [list p_$name         $output   $input VDD       VDD $p $width_p $length] \
        [list p_${name}_reset $output   $reset VDD       VDD $p $width_p $length] \
        [list n_$name         $output   $input ${name}_n VSS $n $width_n $length] \
        [list n_${name}_reset ${name}_n $reset VSS       VSS $n $width_n $length]]
}

# A copy as in tumble_tdff_1, with the master keeper and the slave
# output made NANDs of RN. While RN is low the master keeper holds m
# high with CLK high and the slave keeper holds s low with CLK low, so
# every copy reads 0.
proc tumble::tdfr::copy {copy} {
    variable ::tumble::tdff::drive_n
    variable ::tumble::tdff::drive_p
    variable ::tumble::tdff::keep_n
    variable ::tumble::tdff::keep_p
    set c $copy
    return [concat \
        [inverter clock_n_$c CLK clkn_$c $drive_n $drive_p] \
        [inverter clock_p_$c clkn_$c clkp_$c $drive_n $drive_p] \
        [clocked master_$c D m_$c clkp_$c clkn_$c $drive_n $drive_p] \
        [inverter master_out_$c m_$c mb_$c $keep_n $keep_p] \
        [clocked_nand master_keep_$c mb_$c RN m_$c clkn_$c clkp_$c $keep_n $keep_p] \
        [clocked slave_$c m_$c s_$c clkn_$c clkp_$c $drive_n $drive_p] \
        [nand slave_out_$c s_$c RN sb_$c $keep_n $keep_p] \
        [clocked slave_keep_$c sb_$c s_$c clkp_$c clkn_$c $keep_n $keep_p]]
}

proc tumble::tdfr::circuit {drive} {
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

namespace eval tumble::tdfr {

    # Steps in um between neighbouring positions, where they differ from
    # a half pitch. The clock pairs are spaced as in tdff. Node k is
    # widened so that its p contact can come down to level 4 clear of
    # the clkp jumper, while its two contacts still overlap.
    variable steps       [dict create 8 0.235 9 0.435 22 0.225 23 0.44 25 0.315]

    # Metal3 lane of RN, below the CLK lane on level 4
    variable reset_lane  1.525

    # Pin bay at the left edge, three sites, with the Metal1 strips of
    # D, CLK and RN
    variable bay         1.44
    variable strips      {0.30 0.78 1.26}

    # Stub from the p contact of node k, beside the jumper
    variable stub        {0.08 0.24}

    # CLK contact moved off the clkn riser, which moves the other way
    variable clock_shift 0.11
    variable riser_shift 0.05
}

proc tumble::tdfr::position {k} {
    variable steps
    variable ::tumble::tdff::half
    set x 0.0
    for {set i 1} {$i <= $k} {incr i} {
        if {[dict exists $steps $i]} {
            set x [expr {$x + [dict get $steps $i]}]
        } else {
            set x [expr {$x + $half}]
        }
    }
    return $x
}

# Output node. The n contact rises to level rise, a Metal2 column takes
# it to the p contact, and a Via1 joins the track at level when one is
# given. The pad over the p contact runs along x (flat) or along y
# (tall).
proc tumble::tdfr::output_node {x rise level {pad flat}} {
    variable ::tumble::tdff::n_top
    variable ::tumble::tdff::p_bottom
    variable ::tumble::tdff::via_p
    riser $x [expr {$n_top - 0.20}] $rise
    via $x $rise tall
    if {$pad eq "flat"} {
        paint metal1 [expr {$x - 0.145}] [expr {$via_p - 0.105}] \
            [expr {$x + 0.145}] [expr {$p_bottom + 0.45}]
    } else {
        paint metal1 [expr {$x - 0.105}] [expr {$via_p - 0.145}] \
            [expr {$x + 0.105}] [expr {$p_bottom + 0.45}]
    }
    via $x $via_p $pad
    metal2 $x [expr {$rise - 0.145}] [expr {$via_p + 0.145}]
    if {$level ne ""} {
        via $x $level
    }
}

# One copy, drawn from its slave end at origin towards x in direction
# (1 or -1). Master_out is split in two. Its n half lies beyond the
# keeper and its p half beyond node mb, and their gates are joined in
# poly on level 3.
proc tumble::tdfr::flipflop {copy origin direction} {
    variable ::tumble::tdff::drive_n
    variable ::tumble::tdff::drive_p
    variable ::tumble::tdff::keep_n
    variable ::tumble::tdff::keep_p
    variable ::tumble::tdff::length
    variable ::tumble::tdff::n_top
    variable ::tumble::tdff::p_bottom
    variable ::tumble::tdff::levels
    variable ::tumble::tdff::via_p
    variable ::tumble::tdff::lane_d
    variable ::tumble::tdff::crossing
    variable ::tumble::tdff::half
    variable steps
    variable reset_lane
    variable stub
    variable clock_shift
    variable riser_shift

    set c $copy
    for {set k 0} {$k <= 32} {incr k} {
        set x($k) [expr {$origin + $direction * [position $k]}]
    }
    lassign $levels level1 level2 level3 level4
    dict set size drive [list $drive_n $drive_p]
    dict set size keep [list $keep_n $keep_p]

    # Gate columns. A and B are clock pair halves as in tdff; N and P
    # are the halves of master_out.
    set columns [list \
        1  slave_out_$c              keep  s    \
        3  slave_out_${c}_reset      keep  RN   \
        5  slave_keep_${c}_in        keep  sb   \
        7  slave_keep_${c}_clock     keep  A    \
        9  slave_${c}_clock          drive B    \
        11 slave_${c}_in             drive m    \
        13 clock_n_$c                drive CLK  \
        17 clock_p_$c                drive clkn \
        19 master_${c}_in            drive D    \
        21 master_${c}_clock         drive A    \
        23 master_keep_${c}_clock    keep  B    \
        25 master_keep_${c}_in       keep  mb   \
        27 master_keep_${c}_reset    keep  RN   \
        29 master_out_$c             keep  N    \
        31 master_out_$c             keep  P]
    set contact_level [dict create s $level3 RN $level2 sb $level1 m $level3 \
                           CLK $level1 clkn $level2 D $level1 mb $level1]
    set partner [dict create 7 9 21 23]

    # Contact moves: the outer s contact down from the pSD band at the
    # cell edge (Cnt.e), and CLK towards its drop
    set moves [dict create 1 {0 -0.13} 13 [list [expr {-$clock_shift}] 0]]

    # Devices and gates
    foreach {k instance kind gate} $columns {
        lassign [dict get $size $kind] width_n width_p
        if {$gate ne "P"} {
            device n n_$instance $x($k) [expr {$n_top - $width_n / 2.0}] $width_n $length
        }
        if {$gate ne "N"} {
            device p p_$instance $x($k) [expr {$p_bottom + $width_p / 2.0}] $width_p $length
        }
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
                # Jumper pad grown away from the node beside A, to the
                # least Metal1 area
                poly $x($k) $n_top $level1
                gate_contact $x($k) $level1
                set inner [expr {$x($k) + $direction * 0.22}]
                set outer [expr {$x($k) - $direction * 0.145}]
                paint metal1 [expr {min($inner, $outer)}] [expr {$level1 - 0.105}] \
                    [expr {max($inner, $outer)}] [expr {$level1 + 0.145}]
                via $x($k) $level1
                poly $x($k) [expr {$crossing - 0.065}] $p_bottom
                via $x($k) $level4
                metal2 $x($k) $level1 $level4
            }
            N {
                poly $x($k) $n_top [expr {$level3 + 0.065}]
                gate_contact $x($k) $level3
            }
            P {
                poly $x($k) [expr {$level3 - 0.065}] $p_bottom
                paint poly [expr {min($x(29), $x(31)) - 0.065}] [expr {$level3 - 0.065}] \
                    [expr {max($x(29), $x(31)) + 0.065}] [expr {$level3 + 0.065}]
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
    foreach {k kind} {4 keep 12 drive 18 drive 28 keep} {
        lassign [dict get $size $kind] width_n width_p
        paint metal1 [expr {$x($k) - 0.13}] 0 [expr {$x($k) + 0.13}] \
            [expr {$n_top - $width_n + 0.07}]
    }
    foreach {k kind} {0 keep 4 keep 12 drive 18 drive 26 keep 32 keep} {
        lassign [dict get $size $kind] width_n width_p
        paint metal1 [expr {$x($k) - 0.13}] [expr {$p_bottom + $width_p - 0.07}] \
            [expr {$x($k) + 0.13}] 3.78
    }

    # Stack midpoints, grown to the least Metal1 area
    foreach {k stack} [list 6 slave_keep_$c 10 slave_$c 20 master_$c] {
        paint metal1 [expr {$x($k) - 0.13}] 0.47 [expr {$x($k) + 0.13}] [expr {$n_top - 0.07}]
        paint metal1 [expr {$x($k) - 0.13}] [expr {$p_bottom + 0.07}] \
            [expr {$x($k) + 0.13}] [expr {$p_bottom + 0.42}]
        net ${stack}_n metal1 $x($k) [expr {$n_top - 0.20}]
        net ${stack}_p metal1 $x($k) [expr {$p_bottom + 0.20}]
    }
    set second [expr {$x(24) + $direction * ([dict get $steps 25] - $half)}]
    foreach {k left right node} [list \
            2  $x(2)  $x(2)   slave_out_${c}_n \
            24 $x(24) $second master_keep_${c}_n \
            26 $x(26) $x(26)  master_keep_${c}_r] {
        paint metal1 [expr {min($left, $right) - 0.13}] 0.47 \
            [expr {max($left, $right) + 0.13}] [expr {$n_top - 0.07}]
        net $node metal1 $x($k) [expr {$n_top - 0.20}]
    }

    # Output nodes s, clkp, m and mb
    output_node $x(8) $level1 $level3
    output_node $x(16) $level1 {} tall
    output_node $x(22) $level1 $level3
    output_node $x(30) $level1 {}

    # Node clkn, off centre to clear CLK's contact. Its flat pad keeps
    # clear of clkp on level 4, so clkp takes the tall one.
    output_node [expr {$x(14) + $direction * $riser_shift}] $level2 {}

    # Node sb on level 1, its p contact down in Metal2
    riser $x(0) [expr {$n_top - 0.20}] $level1
    paint metal1 [expr {$x(2) - 0.145}] [expr {$via_p - 0.105}] \
        [expr {$x(2) + 0.145}] [expr {$p_bottom + 0.45}]
    via $x(2) $via_p
    metal2 $x(2) [expr {$level1 - 0.145}] [expr {$via_p + 0.145}]
    via $x(2) $level1
    track [expr {$x(0) - $direction * 0.105}] $x(5) $level1
    net sb_$c metal1 $x(3) $level1

    # Node master_keep_p on level 4, from both p contacts
    set from [expr {$x(24) + $direction * [lindex $stub 0]}]
    set to [expr {$x(24) + $direction * [lindex $stub 1]}]
    paint metal1 [expr {min($from, $to)}] [expr {$level4 - 0.08}] \
        [expr {max($from, $to)}] [expr {$p_bottom + 0.38}]
    paint metal1 [expr {$x(28) - 0.13}] [expr {$level4 - 0.08}] \
        [expr {$x(28) + 0.13}] [expr {$p_bottom + 0.38}]
    track $from $x(28) $level4
    net master_keep_${c}_p metal1 $x(26) $level4

    # Net s on level 3
    track [expr {$x(1) - $direction * 0.13}] $x(8) $level3
    net s_$c metal1 $x(5) $level3

    # Net m on level 3, to both halves of master_out
    track $x(11) $x(29) $level3
    net m_$c metal1 $x(15) $level3

    # Net mb on level 1
    track $x(25) $x(30) $level1
    net mb_$c metal1 $x(27) $level1

    # Net clkn on level 2
    track $x(7) $x(21) $level2
    net clkn_$c metal1 $x(15) $level2

    # Net clkp on level 4, from its p contact in Metal1
    track $x(7) $x(23) $level4
    paint metal1 [expr {$x(16) - 0.105}] $level4 [expr {$x(16) + 0.105}] $via_p
    net clkp_$c metal1 $x(15) $level4

    # CLK down from its Metal3 lane, the pad grown to the least Metal1
    # area
    via $x(12) $level1
    paint metal1 [expr {$x(12) - 0.145}] [expr {$level1 - 0.105}] \
        [expr {$x(12) + 0.145}] [expr {$level1 + 0.145}]
    metal2 $x(12) [expr {$level1 - 0.145}] [expr {$level4 + 0.145}]
    via2 $x(12) $level4
    track $x(12) [expr {$x(13) - $direction * $clock_shift}] $level1

    # D from the lane over the p row, down to level 1
    via $x(20) $level1
    lane_drop $x(20) $lane_d [expr {$level1 - 0.145}]
    track $x(19) $x(20) $level1

    # RN down from its Metal3 lane to both reset gates, the keeper's pad
    # grown to the least Metal1 area
    track $x(3) $x(4) $level2
    foreach k {4 27} {
        via $x($k) $level2
        metal2 $x($k) [expr {$level2 - 0.145}] [expr {$level2 + 0.575}]
        via2 $x($k) $reset_lane
    }
    paint metal1 [expr {$x(27) - 0.16}] [expr {$level2 - 0.145}] \
        [expr {$x(27) + 0.16}] [expr {$level2 + 0.145}]
}

# Blocks, left to right: copy c, copy b mirrored, the mirror gate of
# tdff, copy a and the output inverter. A copy in half pitches from its
# slave end, with n/p where the rows differ (|| is a diffusion break, -
# no device):
#   sb/VDD | s | son/sb | RN | VDD | sb | sk | clkT | s | clkS | sm | m | VDD | CLK | clkn ||
#   clkp | clkn | VDD | D | mm | clkM | m | clkK | k | mb | kr/VDD | RN | VSS/k | m/- | mb | -/m | -/VDD
# Copies c and b share the VDD node at their master ends. Gap levels: 1
# sb, mb, CLK, D and the clkp jumpers, 2 RN and clkn, 3 s and m, 4 clkp
# and node k. Metal3 lanes: s_c and vote_y over the n row, RN on
# level 2, CLK on level 4 and D over the p row.
proc tumble::tdfr::layout {drive} {
    variable ::tumble::tdff::levels
    variable ::tumble::tdff::lane
    variable ::tumble::tdff::lane_d
    variable ::tumble::tdff::half
    variable reset_lane
    variable bay
    variable strips

    set width [sites 68]
    lassign $levels level1 level2 level3 level4

    # Copies and the voter
    set span     [position 32]
    set origin_c [expr {$bay + 0.29}]
    set origin_b [expr {$origin_c + 2 * $span}]
    set origin_v [expr {$origin_b + 2 * $half}]
    set x_y      [expr {$origin_v + 2.92}]
    set origin_a [expr {$x_y + 0.45}]
    set blocks   [list c $origin_c 1 b $origin_b -1 a $origin_a 1]
    foreach {copy origin direction} $blocks {
        foreach k {1 4 8 12 20 27} {
            set column($copy,$k) [expr {$origin + $direction * [position $k]}]
        }
    }
    set arrival [dict create s_a $column(a,1) s_b $column(b,1) s_c lane]
    voter_layout $origin_v {s_a s_b s_c} $arrival
    foreach {copy origin direction} $blocks {
        flipflop $copy $origin $direction
    }

    # Net s_c into the voter on the lane
    lane_drop $column(c,8) $lane $level1
    lane_wire $column(c,8) [expr {$origin_v + 2.5 * 0.51}] $lane

    # D, CLK and RN across the copies
    lassign $strips strip_d strip_clk strip_rn
    lane_wire $strip_d $column(a,20) $lane_d
    paint metal3 [expr {$strip_clk - 0.145}] [expr {$level4 - 0.10}] \
        $column(a,12) [expr {$level4 + 0.10}]
    paint metal3 [expr {$strip_rn - 0.145}] [expr {$reset_lane - 0.10}] \
        $column(a,27) [expr {$reset_lane + 0.10}]

    set g_out [output_stage $width $x_y]

    # Pins in the bay at the left edge, each on a Metal1 strip below its
    # own stack. The Metal2 pad of D runs down only as far as its least
    # area needs and those of CLK and RN run up, so the router lands on
    # the strips below them.
    pin_stack $strip_d [middle $lane_d] -0.415 0.145
    pin D input signal [expr {$strip_d - 0.105}] 1.70 [expr {$strip_d + 0.105}] \
        [expr {[middle $lane_d] + 0.145}]
    pin_stack $strip_clk $level4 -0.145 0.43
    pin CLK input signal [expr {$strip_clk - 0.105}] 1.00 [expr {$strip_clk + 0.105}] \
        [expr {$level4 + 0.145}]
    pin_stack $strip_rn $reset_lane -0.145 0.575
    pin RN input signal [expr {$strip_rn - 0.105}] 0.45 [expr {$strip_rn + 0.105}] \
        [expr {$reset_lane + 0.145}]

    # pSD band at the right side; copy c lies past the bay
    side_band [expr {$g_out + 0.135}] [expr {$width - 0.14}]

    frame $width
}

::tumble::family tdfr -title {triple flip-flop with reset and voter} -drives {1} \
    -ports {Q CLK D RN VDD VSS} \
    -sequential {clock CLK data D reset RN output Q copies {a b c}} \
    -circuit ::tumble::tdfr::circuit -layout ::tumble::tdfr::layout
