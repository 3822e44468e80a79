#-----------------------------------------------------------------------
# block.tcl             register to register block of the row cells
#-----------------------------------------------------------------------

namespace eval tumble::transfer {
    variable top          tumble_block

    # Register banks of inferred flip-flops, each this wide
    variable width        12

    # Instances of each cell placed by name
    variable copies       4

    # Flip-flops that synthesis maps the block's registers onto, through
    # TUMBLE_MAP of flow/block/config.mk: plain registers, then registers
    # with an asynchronous reset
    variable mapped       {tumble_tdff_1 tumble_tdfr_1}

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
# RTL
#-----------------------------------------------------------------------

# Register to register transfer: an input bank of plain registers, an
# accumulator of reset registers, and a stage for every cell placed by
# name. Copy k of a cell reads the registers (k * inputs + j + offset)
# modulo their count, and its outputs are registered again. A flip-flop
# placed by name is its own register on the block clock and reset.
proc tumble::transfer::rtl {stages} {
    variable top
    variable width
    variable copies
    variable clock_port
    variable reset_port
    variable input_port
    variable output_port

    set sources {}
    for {set i 0} {$i < $width} {incr i} {
        lappend sources "held\[$i\]" "sum\[$i\]"
    }

    set body [list \
        "  // Input bank" \
        "  reg  \[[expr {$width - 1}]:0\] held;" \
        "  always @(posedge $clock_port)" \
        "    held <= $input_port;" \
        "" \
        "  // Accumulator" \
        "  reg  \[[expr {$width - 1}]:0\] sum;" \
        "  always @(posedge $clock_port or negedge $reset_port)" \
        "    if (!$reset_port)" \
        "      sum <= ${width}'d0;" \
        "    else" \
        "      sum <= sum + held;"]

    set outputs {}
    set offset 0
    foreach stage $stages {
        set prefix [dict get $stage family]_[dict get $stage drive]
        set data [dict get $stage inputs]
        set count [llength $data]
        set results {}
        lappend body "" "  // [dict get $stage cell]"
        foreach output [dict get $stage outputs] {
            lappend body "  wire \[[expr {$copies - 1}]:0\] ${prefix}_$output;"
            lappend results ${prefix}_$output
        }
        for {set k 0} {$k < $copies} {incr k} {
            set pins {}
            set j 0
            foreach port $data {
                set index [expr {($k * $count + $j + $offset) % [llength $sources]}]
                lappend pins ".$port\([lindex $sources $index]\)"
                incr j
            }
            if {[dict get $stage sequential]} {
                lappend pins ".CLK($clock_port)"
                foreach port [dict get $stage reset] {
                    lappend pins ".$port\($reset_port\)"
                }
            }
            foreach output [dict get $stage outputs] {
                lappend pins ".$output\(${prefix}_$output\[$k\])"
            }
            lappend body "  [dict get $stage cell] ${prefix}_$k ([join $pins {, }]);"
        }
        incr offset $count
        if {[dict get $stage sequential]} {
            lappend outputs {*}$results
            continue
        }
        foreach result $results {
            lappend body "  reg  \[[expr {$copies - 1}]:0\] ${result}_q;" \
                "  always @(posedge $clock_port)" \
                "    ${result}_q <= $result;"
            lappend outputs ${result}_q
        }
    }

    set total [expr {$width + $copies * [llength $outputs]}]
    lappend body "" "  assign $output_port = {[join [lreverse $outputs] {, }], sum};"
    set lines [list "// $top.v: written by tumble::block" \
        "module $top ($clock_port, $reset_port, $input_port, $output_port);" \
        "  input         $clock_port;" \
        "  input         $reset_port;" \
        [format "  input  %-6s %s;" "\[[expr {$width - 1}]:0\]" $input_port] \
        [format "  output %-6s %s;" "\[[expr {$total - 1}]:0\]" $output_port] \
        "" {*}$body "endmodule"]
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
        set stage [transfer::pins $cell]
        transfer::check_views $cell
        if {$cell ni $transfer::mapped} {
            lappend stages $stage
        }
    }
    set dir [check_folder $dir]
    set text [transfer::rtl $stages]

    file mkdir $dir
    set path [file join $dir $transfer::top.v]
    set staging $path.staging
    set handle [open $staging w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $staging $path
    return $path
}
