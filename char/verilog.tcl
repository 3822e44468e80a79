#-----------------------------------------------------------------------
# verilog.tcl           Verilog models with delays from Liberty
#-----------------------------------------------------------------------

namespace eval tumble::char {

    # Point of the tables that the specify delays are read at
    variable verilog_slew 0.0966
    variable verilog_load 0.0234
}

#-----------------------------------------------------------------------
# Liberty reader
#-----------------------------------------------------------------------

# A group is a dict: type, name, attributes (list of name value pairs)
# and groups (list of groups). Complex attributes keep their argument
# list as the value.
proc tumble::char::read_liberty {path} {
    return [parse_liberty [read_file $path] $path]
}

proc tumble::char::parse_liberty {text path} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens [regexp -all -inline {"[^"]*"|[A-Za-z0-9_.!&|*+\-]+|[(){}:;,]} $text]
    set position 0
    set top [parse_group $tokens position $path]
    if {$position != [llength $tokens]} {
        error "char: $path has text after its library group"
    }
    if {[dict get $top type] ne "library"} {
        error "char: $path holds no library group"
    }
    return $top
}

proc tumble::char::parse_group {tokens positionName path} {
    upvar 1 $positionName position
    set type [lindex $tokens $position]
    set arguments [parse_arguments $tokens position $path]
    if {[lindex $tokens $position] ne "\{"} {
        error "char: $path: group $type has no body"
    }
    incr position
    set group [dict create type $type name [lindex $arguments 0] attributes {} groups {}]
    while {1} {
        if {$position >= [llength $tokens]} {
            error "char: $path ends inside group $type"
        }
        set token [lindex $tokens $position]
        if {$token eq "\}"} {
            incr position
            return $group
        }
        set next [lindex $tokens [expr {$position + 1}]]
        if {$next eq ":"} {
            set value [string trim [lindex $tokens [expr {$position + 2}]] {"}]
            if {[lindex $tokens [expr {$position + 3}]] ne ";"} {
                error "char: $path: attribute $token has no closing semicolon"
            }
            dict lappend group attributes $token $value
            incr position 4
        } elseif {$next eq "("} {
            set mark $position
            set arguments [parse_arguments $tokens position $path]
            if {[lindex $tokens $position] eq ";"} {
                dict lappend group attributes $token $arguments
                incr position
            } else {
                set position $mark
                dict lappend group groups [parse_group $tokens position $path]
            }
        } else {
            error "char: $path: cannot read '$token' in group $type"
        }
    }
}

proc tumble::char::parse_arguments {tokens positionName path} {
    upvar 1 $positionName position
    incr position
    if {[lindex $tokens $position] ne "("} {
        error "char: $path: '[lindex $tokens [expr {$position - 1}]]' has no argument list"
    }
    incr position
    set arguments {}
    while {[lindex $tokens $position] ne ")"} {
        if {$position >= [llength $tokens]} {
            error "char: $path ends inside an argument list"
        }
        set token [lindex $tokens $position]
        if {$token ne ","} {
            lappend arguments [string trim $token {"}]
        }
        incr position
    }
    incr position
    return $arguments
}

proc tumble::char::children {group type} {
    return [lmap child [dict get $group groups] {
        if {[dict get $child type] ne $type} continue
        set child
    }]
}

proc tumble::char::attribute {group name} {
    foreach {key value} [dict get $group attributes] {
        if {$key eq $name} {
            return $value
        }
    }
    error "char: [dict get $group type] [dict get $group name] has no $name"
}

proc tumble::char::numbers {text} {
    set list [lmap value [split $text ,] {string trim $value}]
    foreach value $list {
        if {![string is double -strict $value]} {
            error "char: '$value' in a table is no number"
        }
    }
    return $list
}

# Value of a table at one of its grid points
proc tumble::char::table_value {table slew load} {
    set index_1 [numbers [lindex [attribute $table index_1] 0]]
    set index_2 [numbers [lindex [attribute $table index_2] 0]]
    set row [lsearch -real $index_1 $slew]
    set column [lsearch -real $index_2 $load]
    if {$row < 0 || $column < 0} {
        error "char: table [dict get $table type] has no grid point at $slew ns, $load pF"
    }
    set rows [attribute $table values]
    if {[llength $rows] != [llength $index_1]} {
        error "char: table [dict get $table type] has [llength $rows] rows for\
            [llength $index_1] slews"
    }
    set values [numbers [lindex $rows $row]]
    if {[llength $values] != [llength $index_2]} {
        error "char: table [dict get $table type] has a row of [llength $values] values"
    }
    return [lindex $values $column]
}

#-----------------------------------------------------------------------
# Model
#-----------------------------------------------------------------------

proc tumble::char::verilog_expression {function} {
    return [string map {! ~ * & + |} $function]
}

# Verilog model of one cell, with specify delays read from Liberty
proc tumble::char::verilog {cell liberty} {
    variable verilog_slew
    variable verilog_load
    set library [read_liberty $liberty]
    set found [lmap group [children $library cell] {
        if {[dict get $group name] ne $cell} continue
        set group
    }]
    if {[llength $found] != 1} {
        error "char: $liberty has [llength $found] cells named $cell"
    }
    set group [lindex $found 0]
    lassign [::tumble::lookup $cell] family
    set ports [lrange [dict get [::tumble::check_family $family] ports] 0 end-2]
    set title [dict get [::tumble::check_family $family] title]

    if {[children $group ff] ne ""} {
        return [verilog_flop $cell $group $ports $title $liberty]
    }

    set outputs {}
    set inputs {}
    set assigns {}
    set paths {}
    foreach pin [children $group pin] {
        set name [dict get $pin name]
        switch -- [attribute $pin direction] {
            output {
                lappend outputs $name
                lappend assigns "    assign $name = [verilog_expression [attribute $pin function]];"
                foreach timing [children $pin timing] {
                    set related [attribute $timing related_pin]
                    set delays {}
                    foreach type {cell_rise cell_fall} {
                        set table [children $timing $type]
                        if {[llength $table] != 1} {
                            error "char: arc $related to $name of $cell has no single $type table"
                        }
                        lappend delays [format %.3f [table_value [lindex $table 0] \
                                                         $verilog_slew $verilog_load]]
                    }
                    lappend paths "        ($related => $name) = ([join $delays {, }]);"
                }
            }
            input {lappend inputs $name}
            default {error "char: pin $name of $cell has direction [attribute $pin direction]"}
        }
    }
    foreach port $ports {
        if {$port ni $outputs && $port ni $inputs} {
            error "char: $liberty has no pin $port of $cell"
        }
    }
    if {$paths eq ""} {
        error "char: $liberty has no timing arc for $cell"
    }

    set banner [string repeat - 70]
    set lines [list "// $banner" \
        [format "// %-22s %s, model with delays" $cell.v $title] \
        "// $banner" \
        "" \
        "// Written by the tumble characteriser (char/verilog.tcl) from the" \
        "// [file rootname [file tail $liberty]] Liberty. Each delay is its table's value at an input" \
        "// slew of $verilog_slew ns and a load of $verilog_load pF, rise first." \
        "" \
        "`timescale 1ns/1ps" \
        "`celldefine" \
        "module $cell ([join $ports {, }]);" \
        ""]
    foreach name $outputs {
        lappend lines "    output $name;"
    }
    lappend lines "    input  [join $inputs {, }];" ""
    lappend lines {*}$assigns "" "    specify" {*}$paths "    endspecify" "" \
        "endmodule" "`endcelldefine" ""
    return [join $lines \n]
}

#-----------------------------------------------------------------------
# Flip-flop model
#-----------------------------------------------------------------------

# Value of a 1 by N or N by N constraint table at its first point
proc tumble::char::first_value {timing type} {
    set table [children $timing $type]
    if {[llength $table] != 1} {
        error "char: [attribute $timing timing_type] has no single $type table"
    }
    set rows [attribute [lindex $table 0] values]
    return [lindex [numbers [lindex $rows 0]] 0]
}

# Three copies stored on the rising clock and a voter to the output.
# Delays at the stated point; constraints at the first point of their
# tables, the greater of the two D edges.
proc tumble::char::verilog_flop {cell group ports title liberty} {
    variable verilog_slew
    variable verilog_load
    lassign [::tumble::lookup $cell] family
    set sequential [dict get [::tumble::check_family $family] sequential]
    set clock  [dict get $sequential clock]
    set data   [dict get $sequential data]
    set output [dict get $sequential output]
    set copies [dict get $sequential copies]
    set reset ""
    set needed {setup hold high low}
    if {[dict exists $sequential reset]} {
        set reset [dict get $sequential reset]
        lappend needed recovery removal reset_low
    }

    set found {}
    foreach pin [children $group pin] {
        set name [dict get $pin name]
        lappend found $name
        foreach timing [children $pin timing] {
            set type [attribute $timing timing_type]
            switch -- $type {
                rising_edge {
                    foreach edge {rise fall} {
                        set table [children $timing cell_$edge]
                        if {[llength $table] != 1} {
                            error "char: the clock arc of $cell has no single cell_$edge table"
                        }
                        set delay($edge) [format %.3f [table_value [lindex $table 0] \
                                                           $verilog_slew $verilog_load]]
                    }
                }
                setup_rising - hold_rising {
                    set limit([lindex [split $type _] 0]) [format %.3f \
                        [max [list [first_value $timing rise_constraint] \
                                   [first_value $timing fall_constraint]]]]
                }
                min_pulse_width {
                    if {$name eq $reset} {
                        set limit(reset_low) [format %.3f [first_value $timing fall_constraint]]
                    } else {
                        set limit(high) [format %.3f [first_value $timing rise_constraint]]
                        set limit(low)  [format %.3f [first_value $timing fall_constraint]]
                    }
                }
                clear {
                    set table [children $timing cell_fall]
                    if {[llength $table] != 1} {
                        error "char: the reset arc of $cell has no single cell_fall table"
                    }
                    set delay(clear) [format %.3f [table_value [lindex $table 0] \
                                                       $verilog_slew $verilog_load]]
                }
                recovery_rising - removal_rising {
                    set limit([lindex [split $type _] 0]) [format %.3f \
                        [first_value $timing rise_constraint]]
                }
            }
        }
    }
    foreach port $ports {
        if {$port ni $found} {
            error "char: $liberty has no pin $port of $cell"
        }
    }
    foreach key {rise fall} {
        if {![info exists delay($key)]} {
            error "char: $liberty has no clock arc for $cell"
        }
    }
    foreach key $needed {
        if {![info exists limit($key)]} {
            error "char: $liberty has no $key limit for $cell"
        }
    }
    if {$reset ne "" && ![info exists delay(clear)]} {
        error "char: $liberty has no reset arc for $cell"
    }

    set registers [lmap copy $copies {set copy copy_$copy}]
    set pairs {}
    for {set i 0} {$i < [llength $registers]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $registers]} {incr j} {
            lappend pairs "([lindex $registers $i] & [lindex $registers $j])"
        }
    }
    set banner [string repeat - 70]
    set lines [list "// $banner" \
        [format "// %-22s %s, model with delays" $cell.v $title] \
        "// $banner" \
        "" \
        "// Written by the tumble characteriser (char/verilog.tcl) from the" \
        "// [file rootname [file tail $liberty]] Liberty. The clock-to-Q delay is its table's value at a" \
        "// CLK slew of $verilog_slew ns and a load of $verilog_load pF, rise first. Setup," \
        "// hold and pulse widths are the first point of their tables, the" \
        "// greater of the two D edges." \
        {*}[expr {$reset eq "" ? {} : [list \
            "// The $reset to $output delay is taken at the same point, and recovery," \
            "// removal and the $reset pulse are the first point of their tables."]}] \
        "" \
        "`timescale 1ns/1ps" \
        "`celldefine" \
        "module $cell ([join $ports {, }]);" \
        "" \
        "    output $output;" \
        "    input  [join [concat $clock $data $reset] {, }];" \
        "" \
        "    reg    [join $registers {, }];" \
        ""]
    if {$reset eq ""} {
        lappend lines "    always @(posedge $clock) begin"
        foreach register $registers {
            lappend lines "        $register <= $data;"
        }
    } else {
        lappend lines "    always @(posedge $clock or negedge $reset) begin" \
            "        if (!$reset) begin"
        foreach register $registers {
            lappend lines "            $register <= 1'b0;"
        }
        lappend lines "        end else begin"
        foreach register $registers {
            lappend lines "            $register <= $data;"
        }
        lappend lines "        end"
    }
    lappend lines "    end" "" \
        "    assign $output = [join $pairs { | }];" "" \
        "    specify" \
        "        (posedge $clock => ($output +: $data)) = ($delay(rise), $delay(fall));"
    if {$reset ne ""} {
        lappend lines "        (negedge $reset => ($output : 1'b0)) = $delay(clear);"
    }
    lappend lines \
        "        \$setuphold(posedge $clock, $data, $limit(setup), $limit(hold));" \
        "        \$width(posedge $clock, $limit(high));" \
        "        \$width(negedge $clock, $limit(low));"
    if {$reset ne ""} {
        lappend lines \
            "        \$recrem(posedge $reset, posedge $clock, $limit(recovery), $limit(removal));" \
            "        \$width(negedge $reset, $limit(reset_low));"
    }
    lappend lines "    endspecify" "" "endmodule" "`endcelldefine" ""
    return [join $lines \n]
}
