#-----------------------------------------------------------------------
# compare_cells.tcl     tumble cell types, source against routed
#-----------------------------------------------------------------------

namespace eval compare {
    variable identifier {(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)}
    variable connection {\.\s*(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*\(\s*[^()]*\)}
}

# Instances of a flat structural netlist, as a dict of name and cell.
# Anything that is not a declaration or a named-pin instance fails.
proc compare::instances {path} {
    variable identifier
    variable connection
    if {![file readable $path]} {
        error "compare_cells: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    regsub -all {\(\*.*?\*\)} $text " " text
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text " " text
    set text [string trim $text]
    if {[regexp -all {\mmodule\M} $text] != 1 || [regexp -all {\mendmodule\M} $text] != 1
        || ![regexp {^module\M} $text] || ![regexp {\mendmodule$} $text]} {
        error "compare_cells: $path is not one whole flat module"
    }
    set text [string range $text 0 end-[string length endmodule]]

    set found [dict create]
    set statements [lrange [split $text ";"] 1 end-1]
    if {[string trim [lindex [split $text ";"] end]] ne ""} {
        error "compare_cells: $path has a statement without ';' before endmodule"
    }
    foreach statement $statements {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {[regexp {^(input|output|inout|wire|supply0|supply1|assign)\M} $statement]} {
            continue
        }
        if {![regexp "^($identifier) ($identifier) ?\\((.*)\\)$" $statement -> cell name pins]} {
            error "compare_cells: $path has a statement that is no instance: '$statement'"
        }
        set rest [string trim [regsub -all $connection $pins ""]]
        if {[string trim [string map {, ""} $rest]] ne ""} {
            error "compare_cells: $path has a garbled pin list in $name: '$pins'"
        }
        set name [string trimleft $name \\]
        if {[dict exists $found $name]} {
            error "compare_cells: $path has two instances named $name"
        }
        dict set found $name [string trimleft $cell \\]
    }
    return $found
}

# Differences for every tumble_* instance, one line each
proc compare::cells {source routed} {
    set before [instances $source]
    set after [instances $routed]
    set hardened [dict filter $before value tumble_*]
    if {[dict size $hardened] == 0} {
        error "compare_cells: $source holds no tumble_* instance"
    }
    set differences {}
    dict for {name cell} $hardened {
        if {![dict exists $after $name]} {
            lappend differences "$name ($cell) is missing from the routed netlist"
        } elseif {[dict get $after $name] ne $cell} {
            lappend differences "$name is $cell in the source but [dict get $after $name] when routed"
        }
    }
    dict for {name cell} [dict filter $after value tumble_*] {
        if {![dict exists $hardened $name]} {
            lappend differences "$name ($cell) is in the routed netlist only"
        }
    }
    return [list [dict size $hardened] $differences]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh compare_cells.tcl SOURCE.v ROUTED.v"
        exit 2
    }
    if {[catch {compare::cells {*}$argv} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result count differences
    foreach line $differences {
        puts stderr "compare_cells: $line"
    }
    if {$differences ne ""} {
        puts stderr "compare_cells: $count tumble instances in the source, [llength $differences] differing"
        exit 1
    }
    puts "compare_cells: $count tumble instances keep their cells"
}
