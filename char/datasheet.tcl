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
