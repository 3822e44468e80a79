#-----------------------------------------------------------------------
# filter.tcl            pulse limits of a transient filter
#-----------------------------------------------------------------------

package require Tcl 8.6

namespace eval filter {

    # Pulse on A: straight edges, width between the 50% points
    variable edge_ps   20
    variable start_ps  500
    variable settle_ps 1500
    variable step_ps   2
    variable load_ff   5

    # Search bracket and its fixed count of bisection steps
    variable low_ps    10
    variable high_ps   1000
    variable steps     10

    # X counts as rejected within 10% of VDD of its rail, as passed
    # within 10% of VDD of the other rail
    variable rejected_share 0.1
    variable passed_share   0.9

    variable runs 0
}

#-----------------------------------------------------------------------
# Deck and output
#-----------------------------------------------------------------------

# One pulse of the given sense and width on A of the cell
proc filter::deck {header netlist cell sense width} {
    variable edge_ps
    variable start_ps
    variable settle_ps
    variable step_ps
    variable load_ff
    set rest  [expr {$sense eq "positive" ? "0" : "{vdd}"}]
    set pulse [expr {$sense eq "positive" ? "{vdd}" : "0"}]
    set rise  $start_ps
    set fall  [expr {$start_ps + $width}]
    set stop  [expr {$fall + $edge_ps + $settle_ps}]
    set extreme [expr {$sense eq "positive" ? "max" : "min"}]
    set points [list 0 $rest ${rise}p $rest [expr {$rise + $edge_ps}]p $pulse \
                    ${fall}p $pulse [expr {$fall + $edge_ps}]p $rest]
    return [join [list \
        "* filter bench: $cell, $sense pulse of $width ps" \
        ".include $header" \
        ".include $netlist" \
        "" \
        "VDD vdd 0 {vdd}" \
        "VSS vss 0 0" \
        "VA a 0 PWL([join $points])" \
        "CLOAD x 0 ${load_ff}f" \
        "XDUT x a vdd vss $cell" \
        "" \
        ".control" \
        "set num_threads=1" \
        "tran ${step_ps}p ${stop}p 0 ${step_ps}p" \
        "meas tran peak $extreme v(x) from=${rise}p to=${stop}p" \
        ".endc" \
        ".end" ""] \n]
}

# The value of X's extreme from ngspice's output
proc filter::parse {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\y|simulation\(s\) aborted|^\s*meas.* failed} $line]} {
            error "filter: ngspice reported: [string trim $line]"
        }
        if {[regexp {^peak\s+=\s+(\S+)} $line -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "filter: ngspice printed [llength $found] peak values, not one"
    }
    set value [lindex $found 0]
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "filter: ngspice printed peak = $value, which is no number"
    }
    return $value
}

# rejected, passed or partial, from X's extreme during a pulse
proc filter::classify {sense peak vdd} {
    variable rejected_share
    variable passed_share
    set swing [expr {$sense eq "positive" ? $peak / $vdd : 1.0 - $peak / $vdd}]
    if {$swing < $rejected_share} {
        return rejected
    }
    if {$swing > $passed_share} {
        return passed
    }
    return partial
}

#-----------------------------------------------------------------------
# Search
#-----------------------------------------------------------------------

# Bisection for one limit. kind is rejected (the longest width whose
# pulse is rejected) or passed (the shortest width whose pulse passes).
# simulate is a command prefix that takes a width and gives an outcome.
proc filter::search {simulate kind low high steps} {
    switch -- $kind {
        rejected {set inside {rejected}}
        passed   {set inside {rejected partial}}
        default  {error "filter: unknown limit '$kind'"}
    }
    foreach end {low high} {
        set outcome [{*}$simulate [set $end]]
        if {$outcome ni {rejected partial passed}} {
            error "filter: outcome '$outcome' at [set $end] ps is not known"
        }
        set at($end) [expr {$outcome in $inside}]
    }
    if {$at(low) == $at(high)} {
        error "filter: the $kind search bracket of $low to $high ps has ends that agree"
    }
    if {!$at(low)} {
        error "filter: the $kind search bracket of $low to $high ps is reversed"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set outcome [{*}$simulate $middle]
        if {$outcome ni {rejected partial passed}} {
            error "filter: outcome '$outcome' at $middle ps is not known"
        }
        if {$outcome in $inside} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {$kind eq "rejected" ? $low : $high}]
}

#-----------------------------------------------------------------------
# ngspice
#-----------------------------------------------------------------------

# One ngspice run in the folder; returns the outcome
proc filter::simulate {folder header netlist cell sense vdd width} {
    variable runs
    incr runs
    set name [format "%s_%03d" $sense $runs]
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts -nonewline $handle [deck $header $netlist $cell $sense [format %.3f $width]]
    close $handle
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp 2>@1} output]
    cd $here
    set handle [open [file join $folder $name.log] w]
    puts -nonewline $handle $output
    close $handle
    if {$status} {
        error "filter: ngspice failed on $name.sp: [lindex [split $output \n] end]"
    }
    return [classify $sense [parse $output] $vdd]
}

proc filter::main {cell} {
    variable low_ps
    variable high_ps
    variable steps
    variable runs
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "filter: $name is not set"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set vdd $::env(SIGNOFF_VDD)
    if {![string is double -strict $vdd]} {
        error "filter: SIGNOFF_VDD '$vdd' is no number"
    }

    # The kit's models load their OSDI devices through .spiceinit
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1

    foreach sense {positive negative} {
        set simulate [list ::filter::simulate $folder $::env(SIGNOFF_HEADER) \
                          $::env(SIGNOFF_NETLIST) $cell $sense $vdd]
        foreach kind {rejected passed} {
            set limit [search $simulate $kind $low_ps $high_ps $steps]
            puts [format "%s_%s_ps = %.1f" $kind $sense $limit]
        }
    }
    puts "runs = $runs"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh filter.tcl CELL"
        exit 2
    }
    if {[catch {filter::main [lindex $::argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
