#-----------------------------------------------------------------------
# tfilt.tcl             transient filter, circuit and layout
#-----------------------------------------------------------------------

namespace eval tumble::tfilt {
    namespace path ::tumble::layout

    # Inverters of the delay line for each drive
    variable stages {d1 2}

    # Output inverter of drive 1, as the kit's _1 cells
    variable output_n 0.74
    variable output_p 1.12

    # C-element stacks
    variable stack_n  0.48
    variable stack_p  1.00

    # Keeper, weak so that either stack overrides it
    variable keeper_w 0.15
    variable keeper_l 1.00

    # Delay line
    variable delay_n  0.30
    variable delay_p  0.60
    variable delay_l  0.25

    variable length   0.13
}

#-----------------------------------------------------------------------
# Circuit
#-----------------------------------------------------------------------

# Delay line of inverters from A to delayed, a C-element on A and
# delayed to y, held by a keeper from X, and the output inverter.
proc tumble::tfilt::circuit {drive} {
    variable stages
    variable output_n
    variable output_p
    variable stack_n
    variable stack_p
    variable keeper_w
    variable keeper_l
    variable delay_n
    variable delay_p
    variable delay_l
    variable length

    set n sg13_lv_nmos
    set p sg13_lv_pmos
    set count [dict get $stages $drive]
    set devices {}
    set input A
    for {set k 1} {$k <= $count} {incr k} {
        set output [expr {$k == $count ? "delayed" : "delay_$k"}]
        lappend devices \
            [list n_delay_$k $output $input VSS VSS $n $delay_n $delay_l] \
            [list p_delay_$k $output $input VDD VDD $p $delay_p $delay_l]
        set input $output
    }
    lappend devices \
        [list n_stack_a y       A       n_stack VSS $n $stack_n  $length] \
        [list n_stack_d n_stack delayed VSS     VSS $n $stack_n  $length] \
        [list p_stack_a y       A       p_stack VDD $p $stack_p  $length] \
        [list p_stack_d p_stack delayed VDD     VDD $p $stack_p  $length] \
        [list n_keeper  y       X       VSS     VSS $n $keeper_w $keeper_l] \
        [list p_keeper  y       X       VDD     VDD $p $keeper_w $keeper_l] \
        [list n_out     X       y       VSS     VSS $n $output_n $length] \
        [list p_out     X       y       VDD     VDD $p $output_p $length]
    return $devices
}

#-----------------------------------------------------------------------
# Layout
#-----------------------------------------------------------------------

# Columns, left to right: output inverter (X at the left edge), keeper,
# the stack y | A | n_stack | delayed | rail, then the delay line from
# its last inverter to its first, each inverter as out | gate | rail.
# A joins the stack and the first delay gate in poly above the p rows.
# Gap tracks: X at 1.48, y, delayed and the delay nodes at 1.82.
proc tumble::tfilt::layout {drive} {
    variable stages
    variable output_n
    variable output_p
    variable stack_n
    variable stack_p
    variable keeper_w
    variable keeper_l
    variable delay_n
    variable delay_p
    variable delay_l
    variable length

    set count [dict get $stages $drive]
    set half_metal 0.13
    set node_gate_short 0.255
    set node_gate_delay [expr {0.19 + $delay_l / 2.0}]
    set node_gate_keeper [expr {0.22 + $keeper_l / 2.0}]

    # Rows (um): n bottoms and p tops aligned
    set n_bottom 0.55
    set p_top    3.07
    set out_n    [list $n_bottom [expr {$n_bottom + $output_n}]]
    set out_p    {2.18 3.30}
    set track_x  {1.40 1.56}
    set track    {1.74 1.90}
    set bar_a    {3.43 3.56}

    # Columns
    set x_out   0.29
    set g_out   [expr {$x_out + $node_gate_short}]
    set r_out   [expr {$g_out + $node_gate_short}]
    set g_keep  [expr {$r_out + 0.51 + $node_gate_keeper}]
    set r_keep  [expr {$g_keep - $node_gate_keeper}]
    set y_keep  [expr {$g_keep + $node_gate_keeper}]
    set y_stack [expr {$y_keep + 0.51}]
    set g_a     [expr {$y_stack + $node_gate_short}]
    set s_stack [expr {$g_a + $node_gate_short}]
    set g_d     [expr {$s_stack + $node_gate_short}]
    set r_stack [expr {$g_d + $node_gate_short}]
    set x $r_stack
    for {set k $count} {$k >= 1} {incr k -1} {
        set out_node($k) [expr {$x + 0.51}]
        set gate($k) [expr {$out_node($k) + $node_gate_delay}]
        set rail($k) [expr {$gate($k) + $node_gate_delay}]
        set x $rail($k)
    }
    set right_edge [expr {$rail(1) + 0.15 + 0.14}]
    set width [sites [expr {int(ceil($right_edge / 0.48 - 1e-6))}]]

    # Devices
    set n_row_mid  [expr {$n_bottom + $stack_n / 2.0}]
    set p_row_mid  [expr {$p_top - $stack_p / 2.0}]
    device n n_out  $g_out [middle $out_n] $output_n $length
    device p p_out  $g_out [middle $out_p] $output_p $length
    set keeper_h 0.30
    device n n_keeper $g_keep [expr {$n_bottom + $keeper_h / 2.0}] $keeper_w $keeper_l
    device p p_keeper $g_keep [expr {$p_top - $keeper_h / 2.0}] $keeper_w $keeper_l
    device n n_stack_a $g_a $n_row_mid $stack_n $length
    device n n_stack_d $g_d $n_row_mid $stack_n $length
    device p p_stack_a $g_a $p_row_mid $stack_p $length
    device p p_stack_d $g_d $p_row_mid $stack_p $length
    for {set k 1} {$k <= $count} {incr k} {
        device n n_delay_$k $gate($k) [expr {$n_bottom + $delay_n / 2.0}] $delay_n $delay_l
        device p p_delay_$k $gate($k) [expr {$p_top - $delay_p / 2.0}] $delay_p $delay_l
    }

    # pSD band at both sides
    side_band 0.14 [expr {$g_out - $length / 2.0 - 0.07}]
    side_band [expr {$gate(1) + $delay_l / 2.0 + 0.07}] [expr {$width - 0.14}]

    # Gate columns across the gap
    set n_tops [dict create $g_out [lindex $out_n 1] $g_keep [expr {$n_bottom + $keeper_h - 0.075}] \
                    $g_a [expr {$n_bottom + $stack_n}] $g_d [expr {$n_bottom + $stack_n}]]
    set p_bottoms [dict create $g_out [lindex $out_p 0] $g_keep [expr {$p_top - $keeper_h + 0.075}] \
                       $g_a [expr {$p_top - $stack_p}] $g_d [expr {$p_top - $stack_p}]]
    set half_lengths [dict create $g_out [expr {$length / 2.0}] $g_keep [expr {$keeper_l / 2.0}] \
                          $g_a [expr {$length / 2.0}] $g_d [expr {$length / 2.0}]]
    for {set k 1} {$k <= $count} {incr k} {
        dict set n_tops $gate($k) [expr {$n_bottom + $delay_n}]
        dict set p_bottoms $gate($k) [expr {$p_top - $delay_p}]
        dict set half_lengths $gate($k) [expr {$delay_l / 2.0}]
    }
    dict for {x_gate top} $n_tops {
        set half [dict get $half_lengths $x_gate]
        paint poly [expr {$x_gate - $half}] $top [expr {$x_gate + $half}] [dict get $p_bottoms $x_gate]
    }

    # Poly bar joining A at the stack and the first delay gate
    foreach x_gate [list $g_a $gate(1)] {
        set half [dict get $half_lengths $x_gate]
        paint poly [expr {$x_gate - $half}] $p_top [expr {$x_gate + $half}] [lindex $bar_a 1]
    }
    paint poly [expr {$g_a - $length / 2.0}] [lindex $bar_a 0] \
        [expr {$gate(1) + $delay_l / 2.0}] [lindex $bar_a 1]

    set track_y [middle $track]
    set track_x_y [middle $track_x]

    # Output inverter input y, offset over its rail
    set contact_out [expr {$r_out + 0.15}]
    paint poly [expr {$g_out - $length / 2.0}] [expr {$track_y - 0.15}] \
        [expr {$contact_out + 0.15}] [expr {$track_y + 0.15}]
    gate_contact $contact_out $track_y

    # Net y: keeper and stack drains, then to the output inverter
    set blob_left  [expr {$y_keep - $half_metal}]
    set blob_right [expr {$y_stack + $half_metal}]
    paint metal1 $blob_left [expr {$n_bottom + 0.07}] $blob_right [expr {$p_top - 0.07}]
    paint metal1 [expr {$contact_out - $half_metal}] [lindex $track 0] $blob_left [lindex $track 1]

    # Net X: output column, then to the keeper gate
    gate_contact $g_keep $track_x_y
    set x_left  [expr {$x_out - $half_metal}]
    set x_right [expr {$x_out + $half_metal}]
    paint metal1 $x_left [expr {[lindex $out_n 0] + 0.07}] $x_right [expr {[lindex $out_p 1] - 0.07}]
    paint metal1 $x_right [lindex $track_x 0] $g_keep [lindex $track_x 1]

    # Net delayed and the inner delay nodes, each to the next gate
    gate_contact $g_d $track_y
    set previous $g_d
    for {set k $count} {$k >= 1} {incr k -1} {
        set node $out_node($k)
        paint metal1 [expr {$node - $half_metal}] [expr {$n_bottom + 0.07}] \
            [expr {$node + $half_metal}] [expr {$p_top - 0.07}]
        if {$k == $count} {
            set target $g_d
        } else {
            set target [expr {$rail([expr {$k + 1}])}]
            paint poly [expr {$gate([expr {$k + 1}]) - $delay_l / 2.0}] [expr {$track_y - 0.15}] \
                [expr {$target + 0.15}] [expr {$track_y + 0.15}]
            gate_contact $target $track_y
        }
        if {$target < $node} {
            paint metal1 $target [lindex $track 0] $node [lindex $track 1]
        }
    }

    # Input A at the first delay gate, offset over its rail
    set contact_a $rail(1)
    paint poly [expr {$gate(1) - $delay_l / 2.0}] [expr {$track_y - 0.15}] \
        [expr {$contact_a + 0.15}] [expr {$track_y + 0.15}]
    gate_contact $contact_a $track_y
    pin A input signal [expr {$contact_a - 0.165}] [expr {$track_y - 0.14}] \
        [expr {$contact_a + 0.165}] [expr {$track_y + 0.14}]

    # Rail straps
    set straps [list $r_out $out_n $out_p]
    lappend straps $r_keep [list $n_bottom [expr {$n_bottom + $keeper_h}]] \
        [list [expr {$p_top - $keeper_h}] $p_top]
    lappend straps $r_stack [list $n_bottom [expr {$n_bottom + $stack_n}]] \
        [list [expr {$p_top - $stack_p}] $p_top]
    for {set k 1} {$k <= $count} {incr k} {
        lappend straps $rail($k) [list $n_bottom [expr {$n_bottom + $delay_n}]] \
            [list [expr {$p_top - $delay_p}] $p_top]
    }
    foreach {x lower upper} $straps {
        paint metal1 [expr {$x - $half_metal}] 0 \
            [expr {$x + $half_metal}] [expr {[lindex $lower 0] + 0.07}]
        paint metal1 [expr {$x - $half_metal}] [expr {[lindex $upper 1] - 0.07}] \
            [expr {$x + $half_metal}] 3.78
    }

    # Output X
    pin X output signal $x_left [expr {[lindex $out_n 0] + 0.07}] \
        $x_right [expr {[lindex $out_p 1] - 0.07}]

    # n_stack pad, grown to the least Metal1 area
    paint metal1 [expr {$s_stack - $half_metal}] [expr {$n_bottom + 0.03}] \
        [expr {$s_stack + $half_metal}] [expr {$n_bottom + $stack_n - 0.07}]

    # Inner nets
    net y       metal1 [middle [list $blob_left $blob_right]] $track_y
    net n_stack metal1 $s_stack $n_row_mid
    net p_stack metal1 $s_stack $p_row_mid
    for {set k 1} {$k < $count} {incr k} {
        net delay_$k metal1 $out_node($k) [expr {$track_y + 0.5}]
    }
    net delayed metal1 $out_node($count) [expr {$track_y + 0.5}]

    frame $width
}

::tumble::family tfilt -title {transient filter} -drives {d1} -ports {X A VDD VSS} \
    -function {X A} \
    -circuit ::tumble::tfilt::circuit -layout ::tumble::tfilt::layout
