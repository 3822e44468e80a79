#-----------------------------------------------------------------------
# compare_liberty.tcl   table differences between two Liberty files
#-----------------------------------------------------------------------

package require Tcl 8.6

namespace eval tumble::char {

    # Delays and slews agree within this share or this time, in ns
    variable compare_share 0.05
    variable compare_floor 0.002
}

# Tables of a library as a dict: key {cell pin related type sense when
# table} to a flat list of values
proc tumble::char::liberty_tables {path} {
    set tables [dict create]
    set library [read_liberty $path]
    foreach cell [children $library cell] {
        foreach pin [children $cell pin] {
            foreach timing [children $pin timing] {
                set related [attribute $timing related_pin]
                set type [optional_attribute $timing timing_type combinational]
                set sense [optional_attribute $timing timing_sense ""]
                set when [optional_attribute $timing when ""]
                foreach table [dict get $timing groups] {
                    set key [list [dict get $cell name] [dict get $pin name] $related $type \
                                 $sense $when [dict get $table type]]
                    if {[dict exists $tables $key]} {
                        error "char: $path has two tables $key"
                    }
                    set values {}
                    foreach row [attribute $table values] {
                        lappend values {*}[numbers $row]
                    }
                    dict set tables $key $values
                }
            }
        }
    }
    return $tables
}

proc tumble::char::optional_attribute {group name default} {
    foreach {key value} [dict get $group attributes] {
        if {$key eq $name} {
            return $value
        }
    }
    return $default
}

proc tumble::char::constraint_table {name} {
    return [string match *_constraint $name]
}

# Largest difference of each table between two libraries: for delays
# and slews the excess over the tolerance as a share of it, for
# constraints the difference in ns. A table that one side lacks, or
# whose size differs, fails.
proc tumble::char::compare_tables {old new} {
    variable compare_share
    variable compare_floor
    set rows {}
    dict for {key before} $old {
        if {![dict exists $new $key]} {
            error "char: the new library lacks the table $key"
        }
        set after [dict get $new $key]
        if {[llength $before] != [llength $after]} {
            error "char: the table $key has [llength $before] values before and [llength $after] after"
        }
        set worst 0.0
        set where -1
        set index 0
        foreach a $before b $after {
            set difference [expr {$b - $a}]
            if {[constraint_table [lindex $key end]]} {
                set measure [expr {abs($difference)}]
            } else {
                set allowed [expr {max($compare_share * abs($a), $compare_floor)}]
                set measure [expr {abs($difference) / $allowed}]
            }
            if {$measure > $worst || $where < 0} {
                set worst $measure
                set where $index
                set worst_before $a
                set worst_after $b
            }
            incr index
        }
        lappend rows [list $key $worst $where $worst_before $worst_after]
    }
    dict for {key values} $new {
        if {![dict exists $old $key]} {
            error "char: the old library lacks the table $key"
        }
    }
    return $rows
}

# Report of the largest differences, by cell and kind of table
proc tumble::char::compare_report {rows} {
    set largest [dict create]
    foreach row $rows {
        lassign $row key worst where before after
        set cell [lindex $key 0]
        set kind [expr {[constraint_table [lindex $key end]] ? "constraint" : "delay or slew"}]
        if {![dict exists $largest $cell,$kind] || $worst > [lindex [dict get $largest $cell,$kind] 1]} {
            dict set largest $cell,$kind $row
        }
    }
    set lines {}
    foreach entry [lsort [dict keys $largest]] {
        lassign [dict get $largest $entry] key worst where before after
        lassign [split $entry ,] cell kind
        lassign $key - pin related type sense when table
        if {$kind eq "constraint"} {
            set figure [format "%.1f ps" [expr {1000 * $worst}]]
        } else {
            set figure [format "%.2f of the tolerance" $worst]
        }
        lappend lines [format "compare: %-16s %-14s %s, %s %s %s from %s, value %d: %.6g to %.6g" \
                           $cell $kind $figure $pin $type $table $related $where $before $after]
    }
    return $lines
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 2} {
        puts stderr "usage: tclsh char/compare_liberty.tcl OLD.lib NEW.lib"
        exit 2
    }
    set here [file dirname [file normalize [info script]]]
    foreach file {characterise verilog} {
        source [file join $here $file.tcl]
    }
    if {[catch {
        lassign $::argv old new
        set rows [::tumble::char::compare_tables [::tumble::char::liberty_tables $old] \
                      [::tumble::char::liberty_tables $new]]
        foreach line [::tumble::char::compare_report $rows] {
            puts $line
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
