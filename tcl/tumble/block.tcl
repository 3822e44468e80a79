#-----------------------------------------------------------------------
# block.tcl             register to register block of the row cells
#-----------------------------------------------------------------------

namespace eval tumble::transfer {
    variable top          tumble_block
    variable copies       4
    variable register     {sg13g2_dfrbp_1 Q Q_N CLK D RESET_B}

    # Views are read from the project's root, as tumble::views reads them
    variable views        build
    variable liberty      lib/tumble_tt.lib

    # Block ports
    variable clock_port   clk
    variable reset_port   rst_n
    variable input_port   din
    variable output_port  dout

    # Ports of a library flip-flop that take the block reset
    variable resets       {RN}
}

#-----------------------------------------------------------------------
# Cell views and pins
#-----------------------------------------------------------------------

proc tumble::transfer::check_views {cell} {
    variable views
    variable liberty
    foreach path [list [file join $views cells $cell.lef] [file join $views cells $cell.gds]] {
        if {![file exists $path]} {
            error "tumble::block: $cell has no views ($path is missing); run make views"
        }
    }
    set path [file join $views $liberty]
    if {![file readable $path]} {
        error "tumble::block: $cell has no Liberty ($path is missing); run make views"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp "\\mcell\\s*\\(\\s*\"?$cell\"?\\s*\\)" $text]} {
        error "tumble::block: $cell has no Liberty ($path holds no cell ($cell) group); run make views"
    }
}

# Outputs are the keys of the family's function. A flip-flop without a
# function yet has its outputs ahead of CLK, in the kit's port order.
proc tumble::transfer::pins {cell} {
    variable resets
    lassign [::tumble::lookup $cell] family drive
    set entry [::tumble::check_family $family]
    set ports [dict get $entry ports]
    if {[lrange $ports end-1 end] ne {VDD VSS}} {
        error "tumble::block: $cell has ports '$ports', which do not end in VDD VSS"
    }
    set ports [lrange $ports 0 end-2]
    set sequential [expr {"CLK" in $ports}]

    set outputs [dict keys [dict get $entry function]]
    if {$outputs eq "" && $sequential} {
        set outputs [lrange $ports 0 [lsearch -exact $ports CLK]-1]
    }
    if {$outputs eq ""} {
        error "tumble::block: $cell has no output in its family's function"
    }
    foreach output $outputs {
        if {$output ni $ports} {
            error "tumble::block: output $output of $cell is not one of its ports '$ports'"
        }
    }

    set inputs {}
    set reset {}
    foreach port $ports {
        if {$port in $outputs || $port eq "CLK"} {
            continue
        }
        if {$sequential && $port in $resets} {
            lappend reset $port
        } else {
            lappend inputs $port
        }
    }
    if {$inputs eq ""} {
        error "tumble::block: $cell has no data input"
    }
    return [dict create cell $cell family $family drive $drive ports $ports \
                sequential $sequential inputs $inputs outputs $outputs reset $reset]
}

#-----------------------------------------------------------------------
# Netlist
#-----------------------------------------------------------------------

# Instances are {cell name {pin net ...}}.
proc tumble::transfer::kit_register {name data output} {
    variable register
    variable clock_port
    variable reset_port
    lassign $register cell q q_n clk d reset_b
    return [list $cell $name [list $clk $clock_port $reset_b $reset_port $d $data $q $output $q_n {}]]
}

# Bank 0 registers the data inputs. Each stage reads the bank before it,
# input j of copy k from register (k * inputs + j) modulo the bank's
# width, so every register is read once there are enough copies. A gate's
# outputs are registered in kit flip-flops, and a library flip-flop is
# its own register. The last bank drives the data outputs.
proc tumble::transfer::netlist {stages} {
    variable copies
    variable clock_port
    variable reset_port
    variable input_port
    variable output_port

    set widest 0
    foreach stage $stages {
        set widest [expr {max($widest, [llength [dict get $stage inputs]])}]
    }
    set width [expr {max($copies, $widest)}]

    set instances {}
    set wires {}
    set bank {}
    for {set i 0} {$i < $width} {incr i} {
        lappend instances [kit_register bank0_reg$i $input_port\[$i\] bank0_$i]
        lappend bank bank0_$i
    }

    set number 0
    foreach stage $stages {
        incr number
        set data [dict get $stage inputs]
        set count [llength $data]
        set total [expr {max($copies, $widest, ([llength $bank] + $count - 1) / $count)}]
        set next {}
        lappend wires {*}$bank
        for {set k 0} {$k < $total} {incr k} {
            set name [dict get $stage family]_[dict get $stage drive]_$k
            set pins {}
            set j 0
            foreach port $data {
                lappend pins $port [lindex $bank [expr {($k * $count + $j) % [llength $bank]}]]
                incr j
            }
            if {[dict get $stage sequential]} {
                lappend pins CLK $clock_port
                foreach port [dict get $stage reset] {
                    lappend pins $port $reset_port
                }
            }
            foreach port [dict get $stage outputs] {
                lappend pins $port ${name}_$port
                lappend next ${name}_$port
            }
            set ordered {}
            foreach port [dict get $stage ports] {
                lappend ordered $port [dict get $pins $port]
            }
            lappend instances [list [dict get $stage cell] $name $ordered]
        }
        if {![dict get $stage sequential]} {
            set gates $next
            lappend wires {*}$gates
            set next {}
            set i 0
            foreach net $gates {
                lappend instances [kit_register bank${number}_reg$i $net bank${number}_$i]
                lappend next bank${number}_$i
                incr i
            }
        }
        set bank $next
    }

    # Last bank onto the data outputs
    set rename {}
    set i 0
    foreach net $bank {
        dict set rename $net $output_port\[$i\]
        incr i
    }
    return [verilog $instances $wires $rename $width [llength $bank]]
}

proc tumble::transfer::verilog {instances wires rename width outputs} {
    variable top
    variable clock_port
    variable reset_port
    variable input_port
    variable output_port

    set lines [list "// $top.v: written by tumble::block" \
                   "module $top ($clock_port, $reset_port, $input_port, $output_port);" \
                   [format "  input  %-6s %s;" "" $clock_port] \
                   [format "  input  %-6s %s;" "" $reset_port] \
                   [format "  input  %-6s %s;" "\[[expr {$width - 1}]:0\]" $input_port] \
                   [format "  output %-6s %s;" "\[[expr {$outputs - 1}]:0\]" $output_port] \
                   ""]
    foreach wire $wires {
        lappend lines "  wire $wire;"
    }
    lappend lines ""
    foreach instance $instances {
        lassign $instance cell name pins
        set connections {}
        foreach {pin net} $pins {
            if {[dict exists $rename $net]} {
                set net [dict get $rename $net]
            }
            lappend connections ".$pin\($net\)"
        }
        lappend lines "  $cell $name ([join $connections {, }]);"
    }
    lappend lines endmodule
    return "[join $lines \n]\n"
}

#-----------------------------------------------------------------------
# Block command
#-----------------------------------------------------------------------

proc tumble::block {args} {
    set dir build/block
    set cells [cellnames]
    if {[llength $args] % 2} {
        error "tumble::block: option '[lindex $args end]' has no value"
    }
    foreach {key value} $args {
        switch -- $key {
            -dir    {set dir $value}
            -cells  {set cells $value}
            default {error "tumble::block: unknown option '$key'; options: -dir, -cells"}
        }
    }

    # Arguments first, so that nothing is written for a bad call
    if {$cells eq ""} {
        error "tumble::block: no cell given; library cells: [join [cellnames] {, }]"
    }
    set seen {}
    set stages {}
    foreach cell $cells {
        if {$cell in $seen} {
            error "tumble::block: $cell is listed twice"
        }
        lappend seen $cell
        lappend stages [transfer::pins $cell]
        transfer::check_views $cell
    }
    set dir [check_folder $dir]
    set text [transfer::netlist $stages]

    file mkdir $dir
    set path [file join $dir $transfer::top.v]
    set staging $path.staging
    set handle [open $staging w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $staging $path
    return $path
}
