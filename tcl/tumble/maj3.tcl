#-----------------------------------------------------------------------
# maj3.tcl              majority voter, circuit and layout
#-----------------------------------------------------------------------

namespace eval tumble::maj3 {
    namespace path ::tumble::layout

    # Output inverter of drive 1, as the kit's _1 cells
    variable output_n 0.74
    variable output_p 1.12

    # Mirror gate, narrowed from 0.48 and 0.70 um so that the gap between
    # the rows holds a track level on either side of the input pins
    variable mirror_n 0.32
    variable mirror_p 0.46
    variable length   0.13
}

#-----------------------------------------------------------------------
# Circuit
#-----------------------------------------------------------------------

# Mirror majority gate to y = !MAJ(A, B, C), then X = !y.
proc tumble::maj3::circuit {drive} {
    variable output_n
    variable output_p
    variable mirror_n
    variable mirror_p
    variable length

    set n sg13_lv_nmos
    set p sg13_lv_pmos
    return [list \
        [list n_stack_a y       A n_stack VSS $n $mirror_n $length] \
        [list n_stack_b n_stack B VSS     VSS $n $mirror_n $length] \
        [list n_pair_a  n_pair  A VSS     VSS $n $mirror_n $length] \
        [list n_pair_b  n_pair  B VSS     VSS $n $mirror_n $length] \
        [list n_pair_c  y       C n_pair  VSS $n $mirror_n $length] \
        [list n_out     X       y VSS     VSS $n $output_n $length] \
        [list p_stack_a y       A p_stack VDD $p $mirror_p $length] \
        [list p_stack_b p_stack B VDD     VDD $p $mirror_p $length] \
        [list p_pair_a  p_pair  A VDD     VDD $p $mirror_p $length] \
        [list p_pair_b  p_pair  B VDD     VDD $p $mirror_p $length] \
        [list p_pair_c  y       C p_pair  VDD $p $mirror_p $length] \
        [list p_out     X       y VDD     VDD $p $output_p $length] \
    ]
}

#-----------------------------------------------------------------------
# Layout
#-----------------------------------------------------------------------

# Columns, left to right (um)
#   output inverter   X 0.29 | gate 0.545 | rails 0.80
#   mirror gate       rails 1.48 | B | n_stack 1.99 | A | y 2.50 | C |
#                     n_pair 3.01 | B | rails 3.52 | A | n_pair 4.03
# A is joined in poly above the p row, B below the n row.
# Gap, bottom to top: tracks of y and n_pair, pins B, C and A on the
# first, third and fifth gates, tracks of y and p_pair.
proc tumble::maj3::layout {drive} {
    variable output_n
    variable output_p
    variable mirror_n
    variable mirror_p
    variable length
    namespace upvar ::tumble::layout gate_pitch pitch

    set width [sites 9]
    set half_gate [expr {$length / 2.0}]
    set half_metal 0.13
    set half_pin 0.165

    # Rows (um)
    set out_n   {0.59 1.33}
    set out_p   {2.18 3.30}
    set row_n   {0.71 1.03}
    set row_p   {2.61 3.07}
    set track_n {1.14 1.30}
    set track_p {2.34 2.50}
    set bar_b   {0.22 0.35}
    set bar_a   {3.43 3.56}

    # Pins clear the tracks by 0.285 um, so a Via1 pad centred on a pin
    # edge keeps the 0.18 um Metal1 spacing, and stand 0.47 um tall, so
    # that nearly every row's Metal1 tracks and half-tracks cross them
    # twice. Shorter or closer pins multiply the router's pin-access time.
    set pin_row {1.585 2.055}

    # Columns
    set x_out    0.29
    set g_out    0.545
    set x_rail   0.80
    set x0       1.48
    for {set i 0} {$i <= 5} {incr i} {
        set node($i) [expr {$x0 + $i * $pitch}]
    }
    for {set i 1} {$i <= 5} {incr i} {
        set gate($i) [expr {$x0 + ($i - 0.5) * $pitch}]
    }
    set input(1) B
    set input(2) A
    set input(3) C
    set input(4) B
    set input(5) A

    # Devices
    set y_n [middle $row_n]
    set y_p [middle $row_p]
    device n n_out $g_out [middle $out_n] $output_n $length
    device p p_out $g_out [middle $out_p] $output_p $length
    for {set i 1} {$i <= 5} {incr i} {
        device n n_$i $gate($i) $y_n $mirror_n $length
        device p p_$i $gate($i) $y_p $mirror_p $length
    }

    # pSD band at both sides
    side_band 0.14 [expr {$g_out - $half_gate - 0.07}]
    side_band [expr {$gate(5) + $half_gate + 0.07}] [expr {$width - 0.14}]

    # Gate columns across the gap
    paint poly [expr {$g_out - $half_gate}] [lindex $out_n 1] \
        [expr {$g_out + $half_gate}] [lindex $out_p 0]
    for {set i 1} {$i <= 5} {incr i} {
        set left  [expr {$gate($i) - $half_gate}]
        set right [expr {$gate($i) + $half_gate}]
        paint poly $left [lindex $row_n 1] $right [lindex $row_p 0]
        switch -- $input($i) {
            B {paint poly $left [lindex $bar_b 0] $right [lindex $row_n 0]}
            A {paint poly $left [lindex $row_p 1] $right [lindex $bar_a 1]}
        }
    }

    # Poly bars joining A and B
    paint poly [expr {$gate(1) - $half_gate}] [lindex $bar_b 0] \
        [expr {$gate(4) + $half_gate}] [lindex $bar_b 1]
    paint poly [expr {$gate(2) - $half_gate}] [lindex $bar_a 0] \
        [expr {$gate(5) + $half_gate}] [lindex $bar_a 1]

    # Input contacts and pins, one gate apart
    set contact_y [middle $pin_row]
    foreach i {1 3 5} {
        gate_contact $gate($i) $contact_y
        pin $input($i) input signal \
            [expr {$gate($i) - $half_pin}] [lindex $pin_row 0] \
            [expr {$gate($i) + $half_pin}] [lindex $pin_row 1]
    }

    # Output inverter input, left of its gate
    set contact_x 0.92
    paint poly [expr {$g_out - $half_gate}] [expr {$contact_y - 0.15}] \
        [expr {$contact_x + 0.15}] [expr {$contact_y + 0.15}]
    gate_contact $contact_x $contact_y

    # Net y: both rows to the strip beside the inverter
    set strip {1.11 1.27}
    set y_right [expr {$node(2) + $half_metal}]
    paint metal1 [lindex $strip 0] [lindex $track_n 0] $y_right [lindex $track_n 1]
    paint metal1 [lindex $strip 0] [lindex $track_p 0] $y_right [lindex $track_p 1]
    paint metal1 [lindex $strip 0] [lindex $track_n 0] \
        [lindex $strip 1] [lindex $track_p 1]
    paint metal1 [expr {$contact_x - 0.13}] [expr {$contact_y - 0.08}] \
        [lindex $strip 1] [expr {$contact_y + 0.08}]
    stub $node(2) $row_n $track_n
    stub $node(2) $row_p $track_p

    # Nets n_pair and p_pair
    set pair_left  [expr {$node(3) - $half_metal}]
    set pair_right [expr {$node(5) + $half_metal}]
    paint metal1 $pair_left [lindex $track_n 0] $pair_right [lindex $track_n 1]
    paint metal1 $pair_left [lindex $track_p 0] $pair_right [lindex $track_p 1]
    foreach i {3 5} {
        stub $node($i) $row_n $track_n
        stub $node($i) $row_p $track_p
    }

    # Stack pads, grown to the least Metal1 area
    set pad 0.355
    set n_top [expr {[lindex $row_n 1] - 0.07}]
    set p_bottom [expr {[lindex $row_p 0] + 0.07}]
    paint metal1 [expr {$node(1) - $half_metal}] [expr {$n_top - $pad}] \
        [expr {$node(1) + $half_metal}] $n_top
    paint metal1 [expr {$node(1) - $half_metal}] $p_bottom \
        [expr {$node(1) + $half_metal}] [expr {$p_bottom + $pad}]

    # Rail straps
    foreach {x lower upper} [list \
            $x_rail $out_n $out_p \
            $node(0) $row_n $row_p \
            $node(4) $row_n $row_p] {
        paint metal1 [expr {$x - $half_metal}] 0 \
            [expr {$x + $half_metal}] [expr {[lindex $lower 0] + 0.07}]
        paint metal1 [expr {$x - $half_metal}] [expr {[lindex $upper 1] - 0.07}] \
            [expr {$x + $half_metal}] 3.78
    }

    # Output X
    set x_left  [expr {$x_out - $half_metal}]
    set x_right [expr {$x_out + $half_metal}]
    paint metal1 $x_left [expr {[lindex $out_n 1] - 0.07}] \
        $x_right [expr {[lindex $out_p 0] + 0.07}]
    pin X output signal $x_left [expr {[lindex $out_n 0] + 0.07}] \
        $x_right [expr {[lindex $out_p 1] - 0.07}]

    # Inner nets
    net y       metal1 [middle $strip] $contact_y
    net n_stack metal1 $node(1) $y_n
    net p_stack metal1 $node(1) $y_p
    net n_pair  metal1 $node(4) [middle $track_n]
    net p_pair  metal1 $node(4) [middle $track_p]

    frame $width
}

::tumble::family maj3 -title {majority voter} -drives {1} -ports {X A B C VDD VSS} \
    -function {X {(A&B)|(A&C)|(B&C)}} \
    -circuit ::tumble::maj3::circuit -layout ::tumble::maj3::layout
