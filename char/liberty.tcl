#-----------------------------------------------------------------------
# liberty.tcl           Liberty writer for tumble cells
#-----------------------------------------------------------------------

namespace eval tumble::char {
    variable max_transition  2.5074
    variable min_capacitance 0.001
    variable max_capacitance 0.3
}

proc tumble::char::values {list} {
    return [join [lmap value $list {format %.6g $value}] ", "]
}

# One 7 by 7 table, rows along index_1
proc tumble::char::table {name template index values indent} {
    lassign $index index_1 index_2
    set columns [llength $index_2]
    if {[llength $values] != [llength $index_1] * $columns} {
        error "char: table $name has [llength $values] values for a\
            [llength $index_1] by $columns index"
    }
    set pad [string repeat " " $indent]
    set lines [list "$pad$name ($template) \{" \
                   "$pad  index_1 (\"[values $index_1]\");" \
                   "$pad  index_2 (\"[values $index_2]\");" \
                   "$pad  values ( \\"]
    set rows {}
    for {set row 0} {$row < [llength $index_1]} {incr row} {
        set slice [lrange $values [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]]
        lappend rows "$pad    \"[values $slice]\""
    }
    lappend lines "[join $rows ", \\\n"] \\" "$pad  );" "$pad\}"
    return [join $lines \n]
}

# Liberty function condition of one input vector
proc tumble::char::condition {vector} {
    set terms {}
    dict for {pin value} $vector {
        lappend terms [expr {$value ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

#-----------------------------------------------------------------------
# Header
#-----------------------------------------------------------------------

proc tumble::char::liberty_header {library corner index} {
    variable max_transition
    variable max_capacitance
    lassign $index slews loads
    set vdd  [dict get $corner vdd]
    set temp [dict get $corner temp]
    return "library ($library) \{\n[format {  comment : "tumble cells at corner %2$s (process %3$s, %4$s V, %5$s C)";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : %6$s;
  default_max_fanout : 8;
  default_max_transition : %7$s;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : %5$s;
  nom_voltage : %4$s;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (%1$s) {
    process : 1;
    temperature : %5$s;
    voltage : %4$s;
  }
  default_operating_conditions : %1$s;
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("%8$s");
    index_2 ("%9$s");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("%8$s");
    index_2 ("%9$s");
  }
  power_lut_template (passive_POWER_7x1ds1) {
    variable_1 : input_transition_time;
    index_1 ("%8$s");
  }
  lu_table_template (CONSTRAINT_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("%10$s");
    index_2 ("%10$s");
  }
  lu_table_template (mpw_CONSTRAINT_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("%10$s");
  }} $library [dict get $corner name] [dict get $corner process] $vdd $temp \
        $max_capacitance $max_transition [values $slews] [values $loads] \
        [values [constraint_slews]]]"
}

#-----------------------------------------------------------------------
# Cell
#-----------------------------------------------------------------------

# One-dimensional table
proc tumble::char::row_table {name template index values indent} {
    if {[llength $values] != [llength $index]} {
        error "char: table $name has [llength $values] values for [llength $index] points"
    }
    set pad [string repeat " " $indent]
    return [join [list "$pad$name ($template) \{" \
                      "$pad  index_1 (\"[values $index]\");" \
                      "$pad  values (\"[values $values]\");" "$pad\}"] \n]
}

proc tumble::char::input_pin {name capacitance {clock 0}} {
    variable max_transition
    set rise [dict get $capacitance rise]
    set fall [dict get $capacitance fall]
    set lines [list "    pin ($name) \{"]
    if {$clock} {
        lappend lines "      clock : true;"
    }
    lappend lines "      direction : \"input\";" \
        "      max_transition : $max_transition;" \
        "      capacitance : [format %.6g [expr {($rise + $fall) / 2}]];" \
        "      rise_capacitance : [format %.6g $rise];" \
        "      rise_capacitance_range ([values [dict get $capacitance rise_range]]);" \
        "      fall_capacitance : [format %.6g $fall];" \
        "      fall_capacitance_range ([values [dict get $capacitance fall_range]]);"
    return $lines
}

# A flip-flop: rising-edge arc to Q, setup, hold and pulse widths
proc tumble::char::liberty_flop {tables} {
    variable min_capacitance
    variable max_capacitance
    set cell  [dict get $tables cell]
    set index [dict get $tables index]
    set sequential [dict get $tables sequential]
    set clock  [dict get $sequential clock]
    set data   [dict get $sequential data]
    set output [dict get $sequential output]
    set leakage [dict get $tables leakage]
    set slews [dict get $tables constraint_index]
    set constraints [dict get $tables constraints]
    set clock_tables [dict get $tables clock]

    set lines [list "  cell ($cell) \{" \
                   "    area : [format %.4f [dict get $tables area]];" \
                   "    cell_footprint : \"$cell\";" \
                   "    cell_leakage_power : [format %.6g [mean [dict values $leakage]]];"]
    dict for {vector value} $leakage {
        lappend lines "    leakage_power () \{" \
                      "      value : [format %.6g $value];" \
                      "      when : \"[condition $vector]\";" \
                      "    \}"
    }
    set reset ""
    if {[dict exists $sequential reset]} {
        set reset [dict get $sequential reset]
    }
    lappend lines "    ff (IQ, IQN) \{"
    if {$reset ne ""} {
        lappend lines "      clear : \"!$reset\";"
    }
    lappend lines "      clocked_on : \"$clock\";" \
                  "      next_state : \"$data\";" \
                  "    \}"

    # Output
    lappend lines "    pin ($output) \{" \
                  "      direction : \"output\";" \
                  "      function : \"IQ\";" \
                  "      min_capacitance : $min_capacitance;" \
                  "      max_capacitance : $max_capacitance;" \
                  "      timing () \{" \
                  "        related_pin : \"$clock\";" \
                  "        timing_sense : non_unate;" \
                  "        timing_type : rising_edge;"
    foreach name {cell_rise rise_transition cell_fall fall_transition} {
        lappend lines [table $name TIMING_DELAY_7x7ds1 $index [dict get $clock_tables $name] 8]
    }
    lappend lines "      \}" "      internal_power () \{" "        related_pin : \"$clock\";"
    foreach name {rise_power fall_power} {
        lappend lines [table $name POWER_7x7ds1 $index [dict get $clock_tables $name] 8]
    }
    lappend lines "      \}"
    if {$reset ne ""} {
        set reset_tables [dict get $tables reset]
        lappend lines "      timing () \{" \
                      "        related_pin : \"$reset\";" \
                      "        timing_sense : positive_unate;" \
                      "        timing_type : clear;"
        foreach name {cell_fall fall_transition} {
            lappend lines [table $name TIMING_DELAY_7x7ds1 $index [dict get $reset_tables $name] 8]
        }
        lappend lines "      \}" "      internal_power () \{" "        related_pin : \"$reset\";" \
                      [table fall_power POWER_7x7ds1 $index [dict get $reset_tables fall_power] 8] \
                      "      \}"
    }
    lappend lines "    \}"

    # Clock
    lappend lines {*}[input_pin $clock [dict get $tables capacitance $clock] 1]
    lappend lines "      timing () \{" \
                  "        related_pin : \"$clock\";" \
                  "        timing_type : min_pulse_width;" \
                  [row_table rise_constraint mpw_CONSTRAINT_3 $slews [dict get $constraints high] 8] \
                  [row_table fall_constraint mpw_CONSTRAINT_3 $slews [dict get $constraints low] 8] \
                  "      \}" \
                  "      internal_power () \{" \
                  [row_table rise_power passive_POWER_7x1ds1 [lindex $index 0] \
                       [dict get $clock_tables passive_rise] 8] \
                  [row_table fall_power passive_POWER_7x1ds1 [lindex $index 0] \
                       [dict get $clock_tables passive_fall] 8] \
                  "      \}" "    \}"

    # Data
    lappend lines {*}[input_pin $data [dict get $tables capacitance $data]]
    foreach kind {hold setup} {
        lappend lines "      timing () \{" \
                      "        related_pin : \"$clock\";" \
                      "        timing_type : ${kind}_rising;" \
                      [table rise_constraint CONSTRAINT_3x3 [list $slews $slews] \
                           [dict get $constraints $kind rise] 8] \
                      [table fall_constraint CONSTRAINT_3x3 [list $slews $slews] \
                           [dict get $constraints $kind fall] 8] \
                      "      \}"
    }
    lappend lines "    \}"

    # Reset: recovery and removal of its release against CLK, and its
    # least low pulse
    if {$reset ne ""} {
        lappend lines {*}[input_pin $reset [dict get $tables capacitance $reset]]
        foreach kind {recovery removal} {
            lappend lines "      timing () \{" \
                          "        related_pin : \"$clock\";" \
                          "        timing_type : ${kind}_rising;" \
                          [table rise_constraint CONSTRAINT_3x3 [list $slews $slews] \
                               [dict get $constraints $kind] 8] \
                          "      \}"
        }
        lappend lines "      timing () \{" \
                      "        related_pin : \"$reset\";" \
                      "        timing_type : min_pulse_width;" \
                      [row_table fall_constraint mpw_CONSTRAINT_3 $slews \
                           [dict get $constraints reset_low] 8] \
                      "      \}" "    \}"
    }
    lappend lines "  \}"
    return [join $lines \n]
}

proc tumble::char::liberty_cell {tables} {
    if {[dict exists $tables sequential] && [dict get $tables sequential] ne ""} {
        return [liberty_flop $tables]
    }
    variable max_transition
    variable min_capacitance
    variable max_capacitance
    set cell  [dict get $tables cell]
    set index [dict get $tables index]
    set leakage [dict get $tables leakage]

    set lines [list "  cell ($cell) \{" \
                   "    area : [format %.4f [dict get $tables area]];" \
                   "    cell_footprint : \"$cell\";" \
                   "    cell_leakage_power : [format %.6g [mean [dict values $leakage]]];"]
    dict for {vector value} $leakage {
        lappend lines "    leakage_power () \{" \
                      "      value : [format %.6g $value];" \
                      "      when : \"[condition $vector]\";" \
                      "    \}"
    }

    # Outputs
    dict for {output function} [dict get $tables functions] {
        lappend lines "    pin ($output) \{" \
                      "      direction : \"output\";" \
                      "      function : \"$function\";" \
                      "      min_capacitance : $min_capacitance;" \
                      "      max_capacitance : $max_capacitance;"
        foreach arc [dict get $tables arcs] {
            if {[dict get $arc output] ne $output} continue
            set arc_tables [dict get $arc tables]
            lappend lines "      timing () \{" \
                          "        related_pin : \"[dict get $arc input]\";" \
                          "        timing_sense : [dict get $arc sense];" \
                          "        timing_type : combinational;"
            foreach name {cell_rise rise_transition cell_fall fall_transition} {
                lappend lines [table $name TIMING_DELAY_7x7ds1 $index \
                                   [dict get $arc_tables $name] 8]
            }
            lappend lines "      \}" \
                          "      internal_power () \{" \
                          "        related_pin : \"[dict get $arc input]\";"
            foreach name {rise_power fall_power} {
                lappend lines [table $name POWER_7x7ds1 $index \
                                   [dict get $arc_tables $name] 8]
            }
            lappend lines "      \}"
        }
        lappend lines "    \}"
    }

    # Inputs
    foreach input [dict get $tables inputs] {
        set rise {}
        set fall {}
        set rise_range {}
        set fall_range {}
        foreach arc [dict get $tables arcs] {
            if {[dict get $arc input] ne $input} continue
            set capacitance [dict get $arc capacitance]
            lappend rise [dict get $capacitance rise]
            lappend fall [dict get $capacitance fall]
            lappend rise_range {*}[dict get $capacitance rise_range]
            lappend fall_range {*}[dict get $capacitance fall_range]
        }
        if {$rise eq ""} {
            error "char: input $input of $cell moves no output, so it has no capacitance"
        }
        set rise [mean $rise]
        set fall [mean $fall]
        lappend lines "    pin ($input) \{" \
                      "      direction : \"input\";" \
                      "      max_transition : $max_transition;" \
                      "      capacitance : [format %.6g [expr {($rise + $fall) / 2}]];" \
                      "      rise_capacitance : [format %.6g $rise];" \
                      "      rise_capacitance_range ([values [list [min $rise_range] [max $rise_range]]]);" \
                      "      fall_capacitance : [format %.6g $fall];" \
                      "      fall_capacitance_range ([values [list [min $fall_range] [max $fall_range]]]);" \
                      "    \}"
    }
    lappend lines "  \}"
    return [join $lines \n]
}

#-----------------------------------------------------------------------
# Library
#-----------------------------------------------------------------------

# Liberty of the given cells at one corner, from their table files
proc tumble::char::liberty {library corner_name cells} {
    set corner ""
    set index ""
    set bodies {}
    foreach cell $cells {
        set tables [read_tables $cell $corner_name]
        if {$corner eq ""} {
            set corner [dict get $tables corner]
            set index [dict get $tables index]
        } elseif {[dict get $tables corner] ne $corner || [dict get $tables index] ne $index} {
            error "char: $cell was characterised at another $corner_name corner or index"
        }
        lappend bodies [liberty_cell $tables]
    }
    if {$bodies eq ""} {
        error "char: no cell to write at corner $corner_name"
    }
    set text "/* $library.lib: written by the tumble characteriser (char/liberty.tcl) */\n"
    append text [liberty_header $library $corner $index] \n
    append text [join $bodies \n] \n "\}\n"
    return $text
}
