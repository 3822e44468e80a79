#-----------------------------------------------------------------------
# joins.tcl             joined copies against the injection bench
#-----------------------------------------------------------------------

package require Tcl 8.6

namespace eval joins {
    variable here [file dirname [file normalize [info script]]]
    variable cases [file join [file dirname $here] tests cases injection_joins.txt]

    # Corner of the binding injection rows, and resistance of a join
    variable corner  ss
    variable ohms    1
}

#-----------------------------------------------------------------------
# Cases
#-----------------------------------------------------------------------

# Case lines: cell, first net, second net, then "caught" or "miss" and
# for a miss its reason
proc joins::read_cases {path} {
    if {![file readable $path]} {
        error "joins: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set cases {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        lassign $words cell first second listed
        set reason [lrange $words 4 end]
        if {[llength $words] < 4 || $listed ni {caught miss}
            || ($listed eq "miss" && $reason eq "") || $first eq $second} {
            error "joins: $path line $number is no case: $line"
        }
        lappend cases [dict create cell $cell first $first second $second \
                           listed $listed reason [join $reason]]
    }
    if {$cases eq ""} {
        error "joins: $path holds no case"
    }
    return $cases
}

# The netlist with the two nets joined inside the cell's subcircuit
proc joins::joined_netlist {path cell first second target} {
    variable ohms
    lassign [::injection::subcircuit $path $cell] ports body
    set present [concat $ports [::injection::nets $body]]
    foreach net [list $first $second] {
        if {$net ni $present} {
            error "joins: $path has no net $net in $cell"
        }
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp -nocase -indices -lineanchor "^\\.subckt\\s+$cell\\s" $text start]
        || ![regexp -nocase -indices -lineanchor -start [lindex $start 1] {^\.ends\y} $text end]} {
        error "joins: $path holds no complete subcircuit $cell"
    }
    set at [lindex $end 0]
    set handle [open $target w]
    puts -nonewline $handle "[string range $text 0 $at-1]Rjoin $first $second $ohms\n[string range $text $at end]"
    close $handle
    return $target
}

# Upsets that the bench printed
proc joins::upsets {output} {
    if {![regexp -line {^upsets = (\S+)$} $output -> count]
        || ![string is integer -strict $count] || $count < 0} {
        error "joins: the bench printed no count of upsets"
    }
    return $count
}

# Outcome against the listing: a case listed as caught must be caught,
# and a listed miss that is caught now must leave the list
proc joins::verdict {listed upsets} {
    set outcome [expr {$upsets > 0 ? "caught" : "miss"}]
    if {$outcome eq $listed} {
        return [list $outcome ok]
    }
    if {$listed eq "miss"} {
        return [list $outcome "caught now: take it off the list of misses"]
    }
    return [list $outcome "not caught"]
}

#-----------------------------------------------------------------------
# Runs
#-----------------------------------------------------------------------

proc joins::main {args} {
    variable here
    variable cases
    variable corner
    set edge_set series
    foreach {option value} $args {
        if {$option ne "-edges" || $value ni {series all}} {
            error "joins: usage: joins.tcl ?-edges series|all?"
        }
        set edge_set $value
    }
    set root [file dirname $here]
    cd $root
    lappend ::auto_path [file join $root tcl]
    package require tumble
    ::tumble::load_char
    uplevel #0 [list source [file join $here injection.tcl]]

    set known [::tumble::char::read_corners signoff/tumble.limits.toml]
    if {![dict exists $known $corner]} {
        error "joins: the specification has no corner $corner"
    }
    set values [dict get $known $corner]
    set header [join [list "* $corner" \
        ".lib cornerMOSlv.lib mos_[dict get $values process]" \
        ".temp [dict get $values temp]" ".param vdd=[dict get $values vdd]" ""] \n]

    set failures 0
    set rows {}
    set number 0
    foreach case [read_cases $cases] {
        incr number
        dict with case {}
        set folder [file normalize [file join build joins $number]]
        file delete -force $folder
        file mkdir $folder
        ::tumble::char::write_file [file join $folder header.spice] $header
        set source [file join build extracted $cell.spice]
        set netlist [joined_netlist $source $cell $first $second [file join $folder joined.spice]]
        set ::env(SIGNOFF_HEADER)  [file join $folder header.spice]
        set ::env(SIGNOFF_NETLIST) $netlist
        set ::env(SIGNOFF_DIR)     [file join $folder bench]
        set ::env(SIGNOFF_VDD)     [dict get $values vdd]
        file mkdir $::env(SIGNOFF_DIR)
        if {[catch {exec [info nameofexecutable] [file join $here injection.tcl] $cell \
                        -edges $edge_set 2>@1} output]} {
            error "joins: the bench failed on case $number ($cell, $first and $second):\n$output"
        }
        ::tumble::char::write_file [file join $folder bench.log] $output
        set count [upsets $output]
        lassign [verdict $listed $count] outcome remark
        if {$remark ne "ok"} {
            incr failures
        }
        puts [format "joins: %-15s %-16s %-16s %4d upsets  %-6s (listed %s) %s" \
                  $cell $first $second $count $outcome $listed \
                  [expr {$remark eq "ok" ? ($listed eq "miss" ? $reason : "") : $remark}]]
    }
    if {$failures} {
        error "joins: $failures cases differ from their listing in [file tail $cases]"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {joins::main {*}$::argv} message]} {
        puts stderr $message
        exit 1
    }
}
