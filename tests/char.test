#-----------------------------------------------------------------------
# char.test             characteriser, Liberty and Verilog writers
#-----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

package require tumble
tumble::load_char

set cases  [file join $root tests cases]
set folder [run_folder char]

proc case {name} {
    file join $::cases $name
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

#-----------------------------------------------------------------------
# Corners
#-----------------------------------------------------------------------

test char-corners-1 {corners of the locked specification} -body {
    tumble::char::read_corners [file join $root signoff tumble.limits.toml]
} -result {tt {process tt vdd 1.20 temp 25} ss {process ss vdd 1.08 temp 25}}

test char-corners-2 {other tables and comments are skipped} -body {
    tumble::char::read_corners [case char_corners_good.toml]
} -result {tt {process tt vdd 1.20 temp 25} ss {process ss vdd 1.08 temp 25}}

test char-corners-3 {a corner without vdd fails} -body {
    tumble::char::read_corners [case char_corners_no_vdd.toml]
} -returnCodes error -match glob -result {char: corner at * line 1 has no vdd}

test char-corners-4 {a garbled line fails} -body {
    tumble::char::read_corners [case char_corners_garbled.toml]
} -returnCodes error -match glob -result {char: * line 3 is not a key = value line: *}

test char-corners-5 {a vdd that is no number fails} -body {
    tumble::char::read_corners [case char_corners_vdd_word.toml]
} -returnCodes error -match glob -result {char: corner at * has a vdd that is no number}

test char-corners-6 {a file without corners fails} -body {
    tumble::char::read_corners [case char_corners_none.toml]
} -returnCodes error -match glob -result {char: * has no \[\[corner\]\] table}

test char-corners-7 {a missing file fails} -body {
    tumble::char::read_corners [case no_such_limits.toml]
} -returnCodes error -match glob -result {char: cannot read *no_such_limits.toml}

#-----------------------------------------------------------------------
# Index
#-----------------------------------------------------------------------

test char-index-1 {the kit's 7 by 7 index} -body {
    tumble::char::read_template [tumble::char::kit_liberty] TIMING_DELAY_7x7ds1
} -result {{0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074} {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}}

test char-index-2 {a template the file lacks fails} -body {
    tumble::char::read_template [tumble::char::kit_liberty] TIMING_DELAY_9x9
} -returnCodes error -match glob -result {char: * has no template TIMING_DELAY_9x9}

test char-index-3 {a garbled index fails} -body {
    tumble::char::read_template [case char_index_garbled.lib] TIMING_DELAY_7x7ds1
} -returnCodes error -match glob -result {char: template TIMING_DELAY_7x7ds1 of * has a garbled index_1}

#-----------------------------------------------------------------------
# Logic and arcs
#-----------------------------------------------------------------------

test char-logic-1 {majority over all vectors} -body {
    lmap vector [tumble::char::vectors {A B C}] {
        tumble::char::evaluate {(A&B)|(A&C)|(B&C)} $vector
    }
} -result {0 0 0 1 0 1 1 1}

test char-logic-2 {the kit's operators and an inversion} -body {
    lmap vector [tumble::char::vectors {A1 A2 B1}] {
        tumble::char::evaluate {!((A1*A2)+B1)} $vector
    }
} -result {1 0 1 0 1 0 0 0}

test char-logic-3 {an unknown operator fails} -body {
    tumble::char::evaluate {A^B} {A 1 B 0}
} -returnCodes error -result {char: function 'A^B' holds an unknown operator}

test char-logic-4 {a pin without a value fails} -body {
    tumble::char::evaluate {A&D} {A 1 B 0}
} -returnCodes error -result {char: function 'A&D' reads 'D', which has no value}

test char-logic-5 {an unbalanced function fails} -body {
    tumble::char::evaluate {(A&B} {A 1 B 0}
} -returnCodes error -result {char: function '(A&B' cannot be read}

test char-arcs-1 {majority: each input moves X when the others differ} -body {
    lmap arc [tumble::char::arcs {A B C} X {(A&B)|(A&C)|(B&C)}] {
        lassign $arc input output sense states
        list $input $sense [lmap state $states {dict get $state side}]
    }
} -result {{A positive_unate {{B 0 C 1} {B 1 C 0}}} {B positive_unate {{A 0 C 1} {A 1 C 0}}} {C positive_unate {{A 0 B 1} {A 1 B 0}}}}

test char-arcs-2 {an exclusive or is non-unate} -body {
    lmap arc [tumble::char::arcs {A B} Y {(A&!B)|(!A&B)}] {
        lrange $arc 0 2
    }
} -result {{A Y non_unate} {B Y non_unate}}

test char-arcs-3 {an input that never moves the output has no arc} -body {
    llength [tumble::char::arcs {A B} Y {A}]
} -result 1

#-----------------------------------------------------------------------
# Decks
#-----------------------------------------------------------------------

test char-deck-1 {transients step at most 5 ps at the lightest load and 10 ps elsewhere} -body {
    set index {{0.0186 2.5074} {0.001 0.3}}
    set arc [lindex [tumble::char::arcs {A B C} X {(A&B)|(A&C)|(B&C)}] 0]
    lassign [tumble::char::arc_deck tumble_maj3_1 {X A B C VDD VSS} $arc \
                 {process tt vdd 1.20 temp 25} netlist.spice $index] deck expected
    set steps {}
    foreach line [split $deck \n] {
        regexp {^alter cload = (\S+)} $line -> load
        if {[string match "tran *" $line]} {lappend steps "$load [lindex $line end]"}
    }
    list [llength $steps] [lsort -unique $steps] [llength $expected]
} -result {8 {{0.001p 5p} {0.3p 10p}} 96}

test char-deck-3 {the finer step holds up to the light load and not past it} -body {
    list [tumble::char::edge_step 0.005] [tumble::char::edge_step 0.0051] [tumble::char::edge_step 0]
} -result {5 10 5}

test char-deck-4 {a load that is no capacitance fails} -body {
    list [catch {tumble::char::edge_step 1fF} first] $first \
        [catch {tumble::char::edge_step -0.001} second] $second
} -result {1 {char: load '1fF' is no capacitance} 1 {char: load '-0.001' is no capacitance}}

test char-deck-2 {the ramp's 20 to 80 percent time is the index slew} -body {
    format %.6g [expr {0.6 * [tumble::char::ramp 0.0966]}]
} -result 0.0966

#-----------------------------------------------------------------------
# ngspice output
#-----------------------------------------------------------------------

test char-parse-1 {named values are read} -body {
    tumble::char::parse "d_s1_0_0_1          =  1.920407e-10 targ=  3.9e-10 trig=  2.0e-10\nl_0 = 1.0e-10\n" {d_s1_0_0_1 l_0}
} -result {d_s1_0_0_1 1.920407e-10 l_0 1.0e-10}

test char-parse-2 {a missing measurement fails} -body {
    tumble::char::parse "l_0 = 1.0e-10\n" {l_0 l_1}
} -returnCodes error -result {char: ngspice printed no value for 1 measurements (l_1)}

test char-parse-3 {a failed measurement fails} -body {
    tumble::char::parse " meas tran e_s1_0_2_2 find v(x) at=4.892n failed!\nl_0 = 1\n" {l_0}
} -returnCodes error -match glob -result {char: ngspice reported: meas tran e_s1_0_2_2 *}

test char-parse-4 {an error line fails} -body {
    tumble::char::parse "Error: no such vector x\nl_0 = 1\n" {l_0}
} -returnCodes error -result {char: ngspice reported: Error: no such vector x}

test char-parse-5 {a value that is no number fails} -body {
    tumble::char::parse "l_0 = nan\n" {l_0}
} -returnCodes error -result {char: ngspice printed l_0 = nan, which is no number}

test char-parse-6 {a value printed twice fails} -body {
    tumble::char::parse "l_0 = 1\nl_0 = 2\n" {l_0}
} -returnCodes error -result {char: ngspice printed l_0 twice}

test char-parse-7 {empty output fails} -body {
    tumble::char::parse "" {l_0}
} -returnCodes error -result {char: ngspice printed no value for 1 measurements (l_0)}

#-----------------------------------------------------------------------
# Tables from measurements
#-----------------------------------------------------------------------

# Measurements of a positive arc on a 1 by 2 index: the input rises
# (edge 1, X rises) and falls (edge 2, X falls).
proc measured {delays {settled 1.2}} {
    set values [dict create]
    dict for {key delay} $delays {
        lassign $key s j edge
        set name "s${s}_0_${j}_$edge"
        dict set values d_$name $delay
        dict set values t_$name [expr {2 * $delay}]
        dict set values q_$name -3e-15
        dict set values c_$name [expr {$edge == 1 ? -4e-15 : 4e-15}]
        dict set values b_$name [expr {$edge == 1 ? 0.0 : 1.2}]
        dict set values e_$name [expr {$edge == 1 ? $settled : 0.0}]
    }
    return $values
}

set arc [list A X positive_unate [list \
    [dict create side {B 0 C 1} sense positive] \
    [dict create side {B 1 C 0} sense positive]]]
set corner {process tt vdd 1.2 temp 25}
set index {{0.0186} {0.001 0.0234}}
set ::tumble::char::capacitance_point {0 1}

# State 2 is slower at the first load and state 1 at the second.
set delays {
    {1 0 1} 100e-12 {2 0 1} 120e-12 {1 1 1} 150e-12 {2 1 1} 130e-12
    {1 0 2} 90e-12  {2 0 2} 80e-12  {1 1 2} 60e-12  {2 1 2} 70e-12
}

test char-tables-1 {the slowest side state is kept, in both orders} -body {
    set tables [dict get [tumble::char::arc_tables $arc $corner $index \
                              [measured $delays] {x 100.0}] tables]
    list [lmap value [dict get $tables cell_rise] {format %.3f $value}] \
         [dict get $tables rise_state] \
         [lmap value [dict get $tables cell_fall] {format %.3f $value}] \
         [dict get $tables fall_state]
} -result {{0.120 0.150} {2 1} {0.090 0.070} {1 2}}

test char-tables-2 {the slew comes from the kept state} -body {
    set tables [dict get [tumble::char::arc_tables $arc $corner $index \
                              [measured $delays] {x 100.0}] tables]
    lmap value [dict get $tables rise_transition] {format %.3f $value}
} -result {0.240 0.300}

# Hand calculation at the first point: 3 fC from 1.2 V is 3.6 fJ, less
# 100 pW over the 1.066 ns window and 1 fF charged by 1.2 V from 1.2 V.
test char-tables-3 {rise energy less leakage and the load's charge} -body {
    set tables [dict get [tumble::char::arc_tables $arc $corner $index \
                              [measured $delays] {x 100.0}] tables]
    set expected [expr {(3.6e-15 - 100e-12 * 1.066e-9 - 1e-15 * 1.44) * 1e12}]
    list [near [lindex [dict get $tables rise_power] 0] $expected 1e-9] \
         [near [lindex [dict get $tables fall_power] 0] [expr {3.6e-3 - 1.066e-7}] 1e-9]
} -result {1 1}

test char-tables-4 {pin capacitance is charge over swing} -body {
    set capacitance [dict get [tumble::char::arc_tables $arc $corner $index \
                                   [measured $delays] {x 100.0}] capacitance]
    list [format %.6f [dict get $capacitance rise]] [format %.6f [dict get $capacitance fall]]
} -result {0.003333 0.003333}

test char-tables-5 {an output just inside the settling band passes} -body {
    dict size [tumble::char::arc_tables $arc $corner $index \
                   [measured $delays 1.1761] {x 100.0}]
} -result 6

test char-tables-6 {an output just past the settling band fails} -body {
    tumble::char::arc_tables $arc $corner $index [measured $delays 1.1759] {x 100.0}
} -returnCodes error -match glob -result {char: X did not settle in state 1 *}

test char-tables-7 {a missing measurement fails} -body {
    set values [measured $delays]
    dict unset values t_s2_0_1_2
    tumble::char::arc_tables $arc $corner $index $values {x 100.0}
} -returnCodes error -match glob -result {*t_s2_0_1_2*}

test char-tables-8 {a negative delay fails} -body {
    tumble::char::arc_tables $arc $corner $index \
        [measured [dict replace $delays {1 0 1} -5e-12]] {x 100.0}
} -returnCodes error -match glob -result {char: negative delay or slew in state 1 *}

set ::tumble::char::capacitance_point {1 1}

#-----------------------------------------------------------------------
# Job pool
#-----------------------------------------------------------------------

proc pool_job {name deck} {
    dict create key $name folder [file join $::folder $name] \
        deck [read_text [case $deck]] expected {l_0} runs 1
}

# 1.2 V over 3 kOhm draws 0.4 mA.
test char-pool-1 {a run is parsed against a hand calculation} -body {
    set results [tumble::char::run_pool [list [pool_job divider char_ngspice_good.sp]] 1]
    format %.6g [dict get $results divider values l_0]
} -result 0.0004

test char-pool-2 {an ngspice error fails the pool} -body {
    tumble::char::run_pool [list [pool_job divider char_ngspice_good.sp] \
                                [pool_job broken char_ngspice_error.sp]] 2
} -returnCodes error -match glob -result {*broken*}

test char-pool-3 {TUMBLE_JOBS of 0 fails} -setup {
    set ::env(TUMBLE_JOBS) 0
} -body {
    tumble::job_count
} -cleanup {
    unset ::env(TUMBLE_JOBS)
} -returnCodes error -result {tumble: TUMBLE_JOBS must be a whole number of at least 1, not '0'}

test char-pool-4 {TUMBLE_JOBS of 1 is taken} -setup {
    set ::env(TUMBLE_JOBS) 1
} -body {
    tumble::job_count
} -cleanup {
    unset ::env(TUMBLE_JOBS)
} -result 1

test char-pool-5 {TUMBLE_JOBS that is no number fails} -setup {
    set ::env(TUMBLE_JOBS) two
} -body {
    tumble::job_count
} -cleanup {
    unset ::env(TUMBLE_JOBS)
} -returnCodes error -result {tumble: TUMBLE_JOBS must be a whole number of at least 1, not 'two'}

#-----------------------------------------------------------------------
# Liberty and Verilog writers
#-----------------------------------------------------------------------

test char-liberty-1 {a table of the wrong size fails} -body {
    tumble::char::table cell_rise TIMING_DELAY_7x7ds1 {{1 2} {1 2}} {1 2 3} 8
} -returnCodes error -result {char: table cell_rise has 3 values for a 2 by 2 index}

test char-liberty-2 {a garbled table file fails} -setup {
    file mkdir [file join $folder build char tumble_maj3_1 tt]
    file copy -force [case char_tables_garbled.dict] \
        [file join $folder build char tumble_maj3_1 tt tables.dict]
} -body {
    cd $folder
    tumble::char::read_tables tumble_maj3_1 tt
} -cleanup {
    cd $root
} -returnCodes error -match glob -result {char: * is not a table file}

test char-verilog-1 {rise and fall are read at the stated point} -body {
    set model [tumble::char::verilog tumble_maj3_1 [case char_rise_fall.lib]]
    string trim [lindex [regexp -inline -line {^\s*\(A => X\).*$} $model] 0]
} -result {(A => X) = (0.111, 0.222);}

test char-verilog-2 {a point off the grid fails} -setup {
    set ::tumble::char::verilog_slew 0.05
} -body {
    tumble::char::verilog tumble_maj3_1 [case char_rise_fall.lib]
} -cleanup {
    set ::tumble::char::verilog_slew 0.0966
} -returnCodes error -result {char: table cell_rise has no grid point at 0.05 ns, 0.0234 pF}

test char-verilog-3 {an unclosed library fails} -body {
    tumble::char::verilog tumble_maj3_1 [case char_unclosed.lib]
} -returnCodes error -match glob -result {char: * ends inside group *}

test char-verilog-4 {a cell the library lacks fails} -body {
    tumble::char::verilog tumble_maj3_1 [case pin_on_metal2.lef]
} -returnCodes error -match glob -result {char: *}

# Second reading of the built views: the row of slew 0.0966 ns (second)
# and the column of load 0.0234 pF (second) of arc A's tables, taken
# with a pattern rather than the reader.
test char-verilog-5 {built model against the built tt Liberty} -body {
    set liberty [read_text [file join $root build lib tumble_tt.lib]]
    regexp {related_pin : "A";.*?cell_rise.*?values \( \\\s*"[^"]*",\s*\\\s*"([^"]*)"} \
        $liberty -> rise_row
    regexp {related_pin : "A";.*?cell_fall.*?values \( \\\s*"[^"]*",\s*\\\s*"([^"]*)"} \
        $liberty -> fall_row
    set rise [format %.3f [lindex [split $rise_row ,] 1]]
    set fall [format %.3f [lindex [split $fall_row ,] 1]]
    set model [read_text [file join $root build verilog tumble_maj3_1.v]]
    expr {[string first "(A => X) = ($rise, $fall);" $model] >= 0}
} -result 1

#-----------------------------------------------------------------------
# Views command
#-----------------------------------------------------------------------

proc views_folder {name} {
    set path [file join $::folder $name]
    file mkdir [file join $path signoff]
    foreach file {tumble.toml tumble.limits.toml} {
        file copy -force [file join $::root signoff $file] [file join $path signoff]
    }
    return $path
}

proc try_views {name args} {
    set here [pwd]
    cd [views_folder $name]
    set status [catch {tumble::views {*}$args} message]
    cd $here
    list $status $message [files_under [file join $::folder $name]]
}

test char-views-1 {an unknown cell lists the library} -body {
    try_views unknown tumble_maj4_1
} -result [list 1 "tumble: unknown cell 'tumble_maj4_1'; library cells: [join [tumble::cellnames] {, }]" {signoff/tumble.limits.toml signoff/tumble.toml}]

test char-views-2 {an unknown corner lists the specification's} -body {
    try_views corner -corners {tt ff} tumble_maj3_1
} -result {1 {tumble::views: unknown corner 'ff'; corners of the specification: tt, ss} {signoff/tumble.limits.toml signoff/tumble.toml}}

test char-views-3 {a cell that is not drawn} -body {
    try_views undrawn tumble_maj3_1
} -result {1 {tumble::views: tumble_maj3_1 is not drawn (no build/cells/tumble_maj3_1.spice)} {signoff/tumble.limits.toml signoff/tumble.toml}}

test char-views-4 {no cell given} -body {
    try_views empty
} -result [list 1 "tumble::views: no cell given; library cells: [join [tumble::cellnames] {, }]" {signoff/tumble.limits.toml signoff/tumble.toml}]

#-----------------------------------------------------------------------
# Kit reference figures
#-----------------------------------------------------------------------

set kit_liberty [tumble::char::kit_liberty]

test char-kit-1 {areas of the two kit flip-flops from the kit's Liberty} -body {
    list [tumble::char::attribute [tumble::char::kit_cell $kit_liberty sg13g2_dfrbp_1] area] \
         [tumble::char::attribute [tumble::char::kit_cell $kit_liberty sg13g2_dfrbpq_1] area]
} -result {52.6176 48.9888}

test char-kit-2 {a cell the kit lacks fails} -body {
    tumble::char::kit_cell $kit_liberty nokit_dfrbp_1
} -returnCodes error -match glob -result {char: *typ_1p20V_25C.lib has no cell nokit_dfrbp_1}

test char-kit-3 {a cell group cut short fails} -body {
    write_text [file join $folder cut.lib] "library (cut) \{\n  cell (sg13g2_dfrbp_1) \{\n    area : 52.6176;\n"
    tumble::char::kit_cell [file join $folder cut.lib] sg13g2_dfrbp_1
} -returnCodes error -match glob -result {char: cell sg13g2_dfrbp_1 of *cut.lib has no closing brace}

test char-kit-4 {a row with no kit figure fails} -body {
    tumble::char::kit_column {area 52.6176} {"Width of the keeper"}
} -returnCodes error -result {char: no kit figure for the row 'Width of the keeper'}

test char-kit-5 {a figure the kit cell lacks fails} -body {
    tumble::char::kit_column {area 52.6176} {"RN to Q, Q falling"}
} -returnCodes error -result {char: the kit cell has no figure reset_fall for the row 'RN to Q, Q falling'}

# The kit column of the flip-flop tables of the datasheet, sections 5.4
# and 6.4, row by row against the kit's typical Liberty
proc kit_rows {path section} {
    set text [read_text $path]
    set start [string first "\n$section Figures\n" $text]
    if {$start < 0} {
        error "no section $section in $path"
    }
    set text [string range $text $start end]
    set table [string first ".. list-table::" $text]
    set end [string first "\n\n" $text [string first "   * -" $text $table]]
    set rows {}
    foreach block [lrange [split [string range $text $table $end] "*"] 1 end] {
        set cells {}
        foreach line [split $block \n] {
            if {[regexp {^\s*-\s+(.*)$} $line -> value]} {
                lappend cells [string trim $value]
            } elseif {[llength $cells] && [string trim $line] ne ""} {
                lset cells end "[lindex $cells end] [string trim $line]"
            }
        }
        lappend rows $cells
    }
    return $rows
}

foreach {section flop reset} {5.4 tdff_1 {} 6.4 tdfr_1 RESET_B} {
    test char-kit-datasheet-$section "kit column of the $flop figures" -body {
        set rows [kit_rows [file join $root doc library.rst] $section]
        if {[lindex $rows 0 end] ne "sg13g2_dfrbp_1, typical"} {
            error "the table of section $section has no kit column"
        }
        set figures [tumble::char::kit_flop $kit_liberty sg13g2_dfrbp_1 CLK D Q $reset]
        set column [tumble::char::kit_column $figures [lmap row [lrange $rows 1 end] {lindex $row 0}]]
        set differences {}
        foreach row [lrange $rows 1 end] {label value} $column {
            if {[lindex $row end] ne $value} {
                lappend differences "$label: [lindex $row end], the kit gives $value"
            }
        }
        set differences
    } -result {}
}

#-----------------------------------------------------------------------
# Liberty before and after
#-----------------------------------------------------------------------

# A copy of the case library with one table value replaced
proc edited_case {name old new} {
    set text [read_text [case char_compare_old.lib]]
    set edited [string map [list $old $new] $text]
    if {$edited eq $text} {
        error "edited_case: '$old' is not in the case"
    }
    write_text [file join $::folder $name] $edited
    return [file join $::folder $name]
}

proc compare_worst {new} {
    set rows [tumble::char::compare_tables \
        [tumble::char::liberty_tables [case char_compare_old.lib]] [tumble::char::liberty_tables $new]]
    lmap row $rows {list [lindex $row 0 end] [format %.3f [lindex $row 1]] [lindex $row 2]}
}

test char-compare-1 {a library compared with itself differs nowhere} -body {
    compare_worst [case char_compare_old.lib]
} -result {{rise_constraint 0.000 0} {cell_rise 0.000 0} {rise_transition 0.000 0}}

# 5% of 1.000 ns is 50 ps: 1.051 lies just past it, 1.049 just inside
test char-compare-2 {a delay just past 5% and one just inside} -body {
    list [lindex [compare_worst [edited_case past.lib {0.200, 1.000} {0.200, 1.051}]] 1] \
         [lindex [compare_worst [edited_case inside.lib {0.200, 1.000} {0.200, 1.049}]] 1]
} -result {{cell_rise 1.020 1} {cell_rise 0.980 1}}

# Below 40 ps of slew the 2 ps floor governs: 0.020 to 0.0221 is past it
test char-compare-3 {a small slew against the 2 ps floor} -body {
    lindex [compare_worst [edited_case floor.lib {0.020, 1.200} {0.0221, 1.200}]] 2
} -result {rise_transition 1.050 0}

test char-compare-4 {the largest difference is kept wherever it lies} -body {
    list [lindex [compare_worst [edited_case first.lib {"0.100, 0.050", "0.300, 0.200"} {"0.110, 0.050", "0.300, 0.203"}]] 0] \
         [lindex [compare_worst [edited_case second.lib {"0.100, 0.050", "0.300, 0.200"} {"0.103, 0.050", "0.300, 0.210"}]] 0]
} -result {{rise_constraint 0.010 0} {rise_constraint 0.010 3}}

test char-compare-5 {a table the new library lacks fails} -body {
    set path [edited_case lacking.lib {rise_transition (d2)} {fall_transition (d2)}]
    compare_worst $path
} -returnCodes error -result {char: the new library lacks the table nokit_dff_1 Q CLK rising_edge {} {} rise_transition}

test char-compare-6 {a table of another size fails} -body {
    compare_worst [edited_case short.lib {"0.200, 1.000", "0.400, 1.200"} {"0.200, 1.000"}]
} -returnCodes error -match glob -result {char: the table * has 4 values before and 2 after}

test char-compare-7 {a garbled value fails} -body {
    compare_worst [edited_case garbled.lib {0.400, 1.200} {0.400, 1.2x0}]
} -returnCodes error -result {char: '1.2x0' in a table is no number}

#-----------------------------------------------------------------------
# Runs and seconds by kind
#-----------------------------------------------------------------------

test char-kinds-1 {jobs fall into their kinds} -body {
    lmap key {c/tt/clock c/tt/reset_0 c/tt/reset_1 c/tt/reset_pulse c/tt/pulse c/tt/setup
              c/tt/arc_A_X c/tt/states} {tumble::char::job_kind $key}
} -result {clock-to-Q reset reset {pulse width} {pulse width} setup {A to X} states}

proc kinds_printed {results} {
    lmap line [tumble::char::kind_lines $results c/tt] {regsub -all {\s+} $line " "}
}

test char-kinds-2 {kinds add up and the slowest comes first, in either order} -body {
    set first  [dict create c/tt/reset_0 {runs 49 seconds 60.0} c/tt/reset_1 {runs 49 seconds 70.0} \
                    c/tt/setup {runs 100 seconds 120.0} c/ss/setup {runs 1 seconds 999.0}]
    set second [dict create c/tt/setup {runs 100 seconds 120.0} c/tt/reset_1 {runs 49 seconds 70.0} \
                    c/tt/reset_0 {runs 49 seconds 60.0}]
    list [kinds_printed $first] [kinds_printed $second]
} -result {{{char: reset 98 runs 130.0 s} {char: setup 100 runs 120.0 s}} {{char: reset 98 runs 130.0 s} {char: setup 100 runs 120.0 s}}}

#-----------------------------------------------------------------------
# Progress of the pool
#-----------------------------------------------------------------------

# Jobs that print their run count at once, one at a time in the pool
proc counted_jobs {group counts} {
    set script [file join $::folder counted.tcl]
    write_text $script "puts \"done = 1\"\nputs \"runs = \[lindex \$argv 0\]\"\n"
    set jobs {}
    set k 0
    foreach {planned runs} $counts {
        lappend jobs [dict create key $group/job$k folder [file join $::folder pool job$k] \
            runs $planned expected {done runs} input {} \
            command [list [info nameofexecutable] $script $runs]]
        incr k
    }
    return $jobs
}

test char-progress-1 {a cell shows its start, each new tenth of its runs once, and its end} -body {
    tumble::char::run_pool [counted_jobs c/tt {10 10 10 10 10 10 10 10 10 10 10 10 10 10 10 10 10 10 10 10}] 1 1
    return
} -output "char: c tt starts, 100 runs at most
char: c tt: 10 of 100 runs
char: c tt: 20 of 100 runs
char: c tt: 30 of 100 runs
char: c tt: 40 of 100 runs
char: c tt: 50 of 100 runs
char: c tt: 60 of 100 runs
char: c tt: 70 of 100 runs
char: c tt: 80 of 100 runs
char: c tt: 90 of 100 runs
char: c tt ends, 100 runs
"

# 35 runs of a planned 40 step from 0 to 4 tenths in one line, and the
# plan shrinks by the 5 not run
test char-progress-2 {a job past several tenths shows one line, and the plan follows the runs done} -body {
    tumble::char::run_pool [counted_jobs c/ss {40 35 60 60}] 1 1
    return
} -output "char: c ss starts, 100 runs at most
char: c ss: 35 of 95 runs
char: c ss ends, 95 runs
"

test char-progress-3 {no progress lines without progress} -body {
    tumble::char::run_pool [counted_jobs c/tt {10 10 10 10}] 1
    return
} -output ""

cleanupTests
