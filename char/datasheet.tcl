#-----------------------------------------------------------------------
# datasheet.tcl         datasheet page of one characterised cell
#-----------------------------------------------------------------------

proc tumble::char::rst_table {header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    return [join $lines \n]
}

# Clock-to-Q at the stated point, constraints at their first point
proc tumble::char::flop_rows {cell corners} {
    variable verilog_slew
    variable verilog_load
    set rows {}
    set items {
        "CLK to Q, Q rises"      {clock cell_rise}       delay
        "CLK to Q, Q falls"      {clock cell_fall}       delay
        "Setup, D rising"        {constraints setup rise} constraint
        "Setup, D falling"       {constraints setup fall} constraint
        "Hold, D rising"         {constraints hold rise}  constraint
        "Hold, D falling"        {constraints hold fall}  constraint
        "Pulse width, CLK high"  {constraints high}       constraint
        "Pulse width, CLK low"   {constraints low}        constraint
    }
    if {[dict exists [read_tables $cell [lindex $corners 0]] reset]} {
        lappend items \
            "RN to Q, Q falls"       {reset cell_fall}        delay \
            "Recovery, RN rising"    {constraints recovery}   constraint \
            "Removal, RN rising"     {constraints removal}    constraint \
            "Pulse width, RN low"    {constraints reset_low}  constraint
    }
    foreach {label key position} $items {
        set row [list $label]
        foreach corner $corners {
            set tables [read_tables $cell $corner]
            set values [dict get $tables {*}$key]
            if {$position eq "delay"} {
                lassign [dict get $tables index] slews loads
                set i [lsearch -real $slews $verilog_slew]
                set j [lsearch -real $loads $verilog_load]
                set value [lindex $values [expr {$i * [llength $loads] + $j}]]
            } else {
                set value [lindex $values 0]
            }
            lappend row [format %.1f [expr {1000 * $value}]]
        }
        lappend rows $row
    }
    return $rows
}

# Page of one cell from its table files at the given corners
proc tumble::char::datasheet {cell corners} {
    variable verilog_slew
    variable verilog_load
    set first [read_tables $cell [lindex $corners 0]]
    lassign [::tumble::lookup $cell] family
    set title [dict get [::tumble::check_family $family] title]

    set heading "$cell, $title"
    set lines [list [string repeat = [string length $heading]] $heading \
                   [string repeat = [string length $heading]] ""]

    # Function and area
    lappend lines "1 Function" "==========" ""
    dict for {output function} [dict get $first functions] {
        lappend lines "$output = $function" ""
    }
    lappend lines "The cell covers [format %.2f [dict get $first area]] um2."  ""

    # Timing
    set names [lmap corner $corners {set corner}]
    lappend lines "2 Timing" "========" "" \
        "The delays below are read from the tables at an input slew of $verilog_slew ns\
and a load of $verilog_load pF, and constraints at their first point, in ps." ""
    set rows {}
    if {[dict exists $first sequential] && [dict get $first sequential] ne ""} {
        set rows [flop_rows $cell $corners]
    }
    foreach arc [dict get $first arcs] {
        set input [dict get $arc input]
        set output [dict get $arc output]
        foreach edge {rise fall} {
            set row [list "$input to $output, $output ${edge}s"]
            foreach corner $corners {
                set tables [read_tables $cell $corner]
                lassign [dict get $tables index] slews loads
                set i [lsearch -real $slews $verilog_slew]
                set j [lsearch -real $loads $verilog_load]
                if {$i < 0 || $j < 0} {
                    error "char: the index of $cell has no point at $verilog_slew ns, $verilog_load pF"
                }
                foreach candidate [dict get $tables arcs] {
                    if {[dict get $candidate input] eq $input
                        && [dict get $candidate output] eq $output} {
                        set values [dict get $candidate tables cell_$edge]
                        lappend row [format %.1f [expr {1000 * [lindex $values [expr {$i * [llength $loads] + $j}]]}]]
                    }
                }
            }
            lappend rows $row
        }
    }
    lappend lines [rst_table [list Arc {*}$names] $rows] ""

    # Power
    lappend lines "3 Leakage" "=========" "" \
        "The leakage below is the mean over every input state, in pW." ""
    set row [list "Leakage"]
    foreach corner $corners {
        lappend row [format %.1f [mean [dict values [dict get [read_tables $cell $corner] leakage]]]]
    }
    lappend lines [rst_table [list Figure {*}$names] [list $row]] ""

    # Runs
    lappend lines "4 Characterisation runs" "=======================" "" \
        "The runs below made these figures, one ngspice process for each arc and corner." ""
    set rows {}
    foreach corner $corners {
        set tables [read_tables $cell $corner]
        lappend rows [list $corner [dict get $tables runs] [dict get $tables processes] \
                          [format %.1f [dict get $tables seconds]]]
    }
    lappend lines [rst_table {Corner Runs Processes Seconds} $rows] ""
    return [join $lines \n]
}

#-----------------------------------------------------------------------
# Kit reference
#-----------------------------------------------------------------------

# One cell group of a kit Liberty file, read on its own, since the whole
# library takes long to parse
proc tumble::char::kit_cell {path cell} {
    set text [read_file $path]
    if {![regexp -indices -line "^\\s*cell\\s*\\(\\s*\"?$cell\"?\\s*\\)\\s*\\x7b" $text start]} {
        error "char: $path has no cell $cell"
    }
    set depth 0
    set end -1
    set length [string length $text]
    for {set at [lindex $start 1]} {$at < $length} {incr at} {
        switch -- [string index $text $at] {
            "\{" {incr depth}
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    set end $at
                    break
                }
            }
        }
    }
    if {$end < 0} {
        error "char: cell $cell of $path has no closing brace"
    }
    set library [parse_liberty "library (kit) \{\n[string range $text [lindex $start 0] $end]\n\}\n" $path]
    return [lindex [children $library cell] 0]
}

proc tumble::char::kit_pin {cell name} {
    foreach pin [children $cell pin] {
        if {[dict get $pin name] eq $name} {
            return $pin
        }
    }
    error "char: kit cell [dict get $cell name] has no pin $name"
}

proc tumble::char::kit_timing {pin related type} {
    foreach timing [children $pin timing] {
        if {[attribute $timing related_pin] eq $related
            && [attribute $timing timing_type] eq $type} {
            return $timing
        }
    }
    error "char: pin [dict get $pin name] has no $type arc from $related"
}

proc tumble::char::kit_table {timing type} {
    set tables [children $timing $type]
    if {[llength $tables] != 1} {
        error "char: a [attribute $timing timing_type] arc has [llength $tables] $type tables"
    }
    return [lindex $tables 0]
}

# First value of a constraint table, at its least slews
proc tumble::char::first_point {table} {
    set rows [attribute $table values]
    set value [lindex [numbers [lindex $rows 0]] 0]
    if {$value eq ""} {
        error "char: table [dict get $table type] is empty"
    }
    return $value
}

# Figures of a kit flip-flop from its Liberty: delays at the Verilog
# point, constraints at their first point, in ns, pF, pW and um2
proc tumble::char::kit_flop {path cell clock data output {reset ""}} {
    variable verilog_slew
    variable verilog_load
    set group [kit_cell $path $cell]
    set figures [dict create area [attribute $group area] \
                     leakage [attribute $group cell_leakage_power]]

    set arc [kit_timing [kit_pin $group $output] $clock rising_edge]
    foreach edge {rise fall} {
        dict set figures clock_$edge [table_value [kit_table $arc cell_$edge] $verilog_slew $verilog_load]
    }
    foreach {kind type} {setup setup_rising hold hold_rising} {
        set arc [kit_timing [kit_pin $group $data] $clock $type]
        foreach edge {rise fall} {
            dict set figures ${kind}_$edge [first_point [kit_table $arc ${edge}_constraint]]
        }
    }
    set arc [kit_timing [kit_pin $group $clock] $clock min_pulse_width]
    dict set figures pulse_high [first_point [kit_table $arc rise_constraint]]
    dict set figures pulse_low  [first_point [kit_table $arc fall_constraint]]
    foreach {key pin} [list clock $clock data $data] {
        dict set figures capacitance_$key [attribute [kit_pin $group $pin] capacitance]
    }

    if {$reset ne ""} {
        set arc [kit_timing [kit_pin $group $output] $reset clear]
        dict set figures reset_fall [table_value [kit_table $arc cell_fall] $verilog_slew $verilog_load]
        foreach {kind type} {recovery recovery_rising removal removal_rising} {
            set arc [kit_timing [kit_pin $group $reset] $clock $type]
            dict set figures $kind [first_point [kit_table $arc rise_constraint]]
        }
        set arc [kit_timing [kit_pin $group $reset] $reset min_pulse_width]
        dict set figures pulse_reset [first_point [kit_table $arc fall_constraint]]
        dict set figures capacitance_reset [attribute [kit_pin $group $reset] capacitance]
    }
    return $figures
}

# Kit column of a flip-flop's figure table, row by row as the datasheet
# labels them
proc tumble::char::kit_column {figures labels} {
    set ps {value {format %.1f [expr {1000 * $value}]}}
    set column {}
    foreach label $labels {
        set keys [switch -glob -- $label {
            "CLK to Q, Q rising / falling"           {list clock_rise clock_fall}
            "RN to Q, Q falling"                     {list reset_fall}
            "Setup, D rising / falling"              {list setup_rise setup_fall}
            "Hold, D rising / falling"               {list hold_rise hold_fall}
            "Recovery / removal of RN"               {list recovery removal}
            "Least CLK pulse, high / low"            {list pulse_high pulse_low}
            "Least pulse, CLK high / CLK low / RN low" {list pulse_high pulse_low pulse_reset}
            "Capacitance of CLK / D"                 {list capacitance_clock capacitance_data}
            "Capacitance of CLK / D / RN"            {list capacitance_clock capacitance_data capacitance_reset}
            "Leakage*"                               {list leakage}
            "Area"                                   {list area}
            default {error "char: no kit figure for the row '$label'"}
        }]
        set values {}
        foreach key $keys {
            if {![dict exists $figures $key]} {
                error "char: the kit cell has no figure $key for the row '$label'"
            }
            set value [dict get $figures $key]
            switch -glob -- $key {
                clock_* - reset_fall {lappend values [format %.0f [expr {1000 * $value}]]}
                capacitance_*        {lappend values [format %.2f [expr {1000 * $value}]]}
                leakage              {lappend values [format %.1f $value]}
                area                 {lappend values [format %.2f $value]}
                default              {lappend values [format %.1f [expr {1000 * $value}]]}
            }
        }
        set unit [switch -glob -- [lindex $keys 0] {
            capacitance_* {list fF}
            leakage       {list pW}
            area          {list um2}
            default       {list ps}
        }]
        lappend column $label "[join $values { / }] $unit"
    }
    return $column
}
