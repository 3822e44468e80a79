#-----------------------------------------------------------------------
# crosscheck.test       constraints of tdfr_1 against hand-written sweeps
#-----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

package require tumble
tumble::load_char

set folder  [run_folder crosscheck]
set netlist [file join $root build extracted tumble_tdfr_1.spice]
set tables  [file join $root build char tumble_tdfr_1 tt tables.dict]

# Second simulation of the first grid point of each constraint table of
# tumble_tdfr_1 at tt (D, RN and CLK slew 18.6 ps, load 23.4 fF). Each
# deck is written here apart from the characteriser: the flip-flop is set
# by clocking its value in with RN high, or by reset (removal: a 1
# clocked in with RN high, then RN's 50% point 0.11 ns after CLK's
# falling one), and the edge under test lies at 3 ns. The offset is
# swept one step of 2 ps either side of the table's value, and a run
# passes when Q crosses 50% within 110% of the same deck's reference run
# and every copy's master and slave has settled 1 ns after the last edge
# (removal: Q stays within 10% of VDD of 0). The table agrees when the
# step below fails and the step above passes.

set vdd    1.2
set ramp   [expr {0.0186 / 0.6}]
set test   3.0
set sweep  0.002

proc level {bit} {
    expr {$bit ? $::vdd : 0.0}
}

# PWL text of an edge list {time level ...}, each change a ramp
proc wave {start changes} {
    set points [list 0 $start]
    set now $start
    foreach {at to} $changes {
        lappend points [format %.4fn $at] $now [format %.4fn [expr {$at + $::ramp}]] $to
        set now $to
    }
    return "PWL([join $points])"
}

# Stimulus of one run as {clock data reset edge read direction}: the
# waves, the 50% time Q is timed from, the time the copies are read and
# Q's direction. new: the value to be stored; offset in ns.
proc stimulus {kind new offset} {
    set half [expr {$::ramp / 2.0}]
    set t $::test
    set old [expr {!$new}]
    set clock_in [list [expr {0.2 - $half}] $::vdd [expr {0.8 - $half}] 0]
    set reset [wave $::vdd {}]
    switch -- $kind {
        setup {
            set clock [wave 0 [concat $clock_in [list [expr {$t - $half}] $::vdd]]]
            set data [wave [level $old] [list [expr {$t - $offset - $half}] [level $new]]]
            set edge $t
            set read [expr {$t + 1.0}]
        }
        hold {
            set clock [wave 0 [concat $clock_in [list [expr {$t - $half}] $::vdd]]]
            set data [wave [level $old] [list 1.2 [level $new] [expr {$t + $offset - $half}] [level $old]]]
            set edge $t
            set read [expr {max($t, $t + $offset) + 1.0}]
        }
        recovery {
            set clock [wave 0 [concat $clock_in [list [expr {$t - $half}] $::vdd]]]
            set data [wave $::vdd {}]
            set reset [wave 0 [list [expr {$t - $offset - $half}] $::vdd]]
            set edge $t
            set read [expr {$t + 1.0}]
        }
        removal {
            set clock [wave 0 [concat $clock_in [list [expr {$t - $half}] $::vdd]]]
            set data [wave $::vdd {}]
            set reset [wave $::vdd [list [expr {0.91 - $half}] 0 [expr {$t + $offset - $half}] $::vdd]]
            set edge $t
            set read [expr {max($t, $t + $offset) + 1.0}]
        }
        high {
            set clock [wave 0 [concat $clock_in [list [expr {$t - $half}] $::vdd \
                                                     [expr {$t + $offset - $half}] 0]]]
            set data [wave [level $old] [list 1.2 [level $new]]]
            set edge $t
            set read [expr {$t + $offset + 1.0}]
        }
        low {
            set clock [wave 0 [concat $clock_in [list 1.2 $::vdd [expr {$t - $half}] 0 \
                                                     [expr {$t + $offset - $half}] $::vdd]]]
            set data [wave [level $old] [list 1.5 [level $new]]]
            set edge [expr {$t + $offset}]
            set read [expr {$t + $offset + 1.0}]
        }
        reset_low - reset_low_high {
            # From a stored 1, with CLK and D both low or both high
            set rest [expr {$kind eq "reset_low" ? 0 : $::vdd}]
            set clock [wave 0 [concat $clock_in [list 1.2 $rest]]]
            set data [wave $::vdd [list 1.2 $rest]]
            set reset [wave $::vdd [list [expr {$t - $half}] 0 [expr {$t + $offset - $half}] $::vdd]]
            set edge $t
            set read [expr {$t + $offset + 1.0}]
        }
    }
    set direction [expr {$new ? "rise" : "fall"}]
    return [list $clock $data $reset $edge $read $direction]
}

# One ngspice deck with a run for each offset, and the measurements by
# run: tq (Q's crossing after the timed edge, or none), qmax, copies
proc sweep {name kind new offsets} {
    set lines [list "* crosscheck: tumble_tdfr_1 $kind, value $new" \
        ".lib cornerMOSlv.lib mos_tt" ".temp 25" ".include $::netlist" \
        "VDD vdd 0 $::vdd" "VSS vss 0 0" "Vclk clk 0 0" "Vd d 0 0" "Vrn rn 0 $::vdd" \
        "CLOAD q 0 23.4f" "XDUT q clk d rn vdd vss tumble_tdfr_1" ".control" "set num_threads=1"]
    set k 0
    foreach offset $offsets {
        lassign [stimulus $kind $new $offset] clock data reset edge read direction
        lappend lines "alter @vclk\[pwl\] = \[ [string range $clock 4 end-1] \]" \
            "alter @vd\[pwl\] = \[ [string range $data 4 end-1] \]" \
            "alter @vrn\[pwl\] = \[ [string range $reset 4 end-1] \]" \
            "tran 10p [format %.4f [expr {$read + 0.05}]]n 0 10p"
        if {$kind eq "removal"} {
            lappend lines "meas tran qmax_$k max v(q) from=[format %.4f $edge]n to=[format %.4f $read]n"
        } else {
            lappend lines "meas tran tq_$k when v(q)=[expr {$::vdd / 2.0}] $direction=1 from=[format %.4f $edge]n"
        }
        foreach copy {a b c} {
            foreach node [list m_$copy s_$copy] {
                lappend lines "meas tran ${node}_$k find v(xdut.$node) at=[format %.4f $read]n"
            }
        }
        lappend lines "destroy all"
        incr k
    }
    lappend lines ".endc" ".end" ""
    set run [file join $::folder $name]
    file mkdir $run
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $run
    write_text [file join $run deck.sp] [join $lines \n]
    set here [pwd]
    cd $run
    set status [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $here
    write_text [file join $run run.log] $output
    if {$status && ![regexp {meas} $output]} {
        error "sweep: ngspice failed on $name"
    }
    set runs {}
    for {set k 0} {$k < [llength $offsets]} {incr k} {
        set timing [stimulus $kind $new [lindex $offsets $k]]
        set measured [dict create edge [expr {[lindex $timing 3] * 1e-9}] copies {}]
        foreach key {tq qmax} {
            if {[regexp -line "^${key}_$k\\s+=\\s+(\\S+)" $output -> value]} {
                dict set measured $key $value
            }
        }
        foreach copy {a b c} {
            foreach node [list m_$copy s_$copy] {
                if {![regexp -line "^${node}_$k\\s+=\\s+(\\S+)" $output -> value]} {
                    error "sweep: $name printed no ${node}_$k"
                }
                dict set measured copies $node $value
            }
        }
        lappend runs $measured
    }
    return $runs
}

# Outcome of each swept offset against the reference run, the first
proc outcomes {kind new offsets} {
    set runs [sweep ${kind}_$new $kind $new $offsets]
    if {$kind eq "removal"} {
        return [lmap measured $runs {tumble::char::removal_outcome $measured $::vdd}]
    }
    set reference [lindex $runs 0]
    if {![dict exists $reference tq]} {
        error "sweep: the reference run of $kind has no Q edge"
    }
    set delay [expr {[dict get $reference tq] - [dict get $reference edge]}]
    return [lmap measured [lrange $runs 1 end] {
        tumble::char::step_outcome $measured $delay $new $::vdd
    }]
}

proc table_value {kind {edge ""}} {
    set constraints [dict get [read_text $::tables] constraints]
    if {$edge ne ""} {
        return [lindex [dict get $constraints $kind $edge] 0]
    }
    return [lindex [dict get $constraints $kind] 0]
}

set ::env(PDK) ihp-sg13g2
set ::env(OMP_NUM_THREADS) 1

#-----------------------------------------------------------------------
# Setup, hold, recovery and removal
#-----------------------------------------------------------------------

# Setup of a falling D stores 0; hold of a rising D stores 0 and moves D
# up after the edge
foreach {kind edge new} {setup fall 0 hold rise 0 recovery "" 1} {
    test crosscheck-$kind "the $kind of tdfr_1 at tt against a sweep" -body {
        set value [table_value $kind $edge]
        outcomes $kind $new [list 2.0 [expr {$value - $sweep}] [expr {$value + $sweep}]]
    } -result {fail pass}
}

test crosscheck-removal {the removal of tdfr_1 at tt against a sweep} -body {
    set value [table_value removal]
    outcomes removal 0 [list [expr {$value - $sweep}] [expr {$value + $sweep}]]
} -result {fail pass}

#-----------------------------------------------------------------------
# Least pulses: the table keeps the greater of its two searches
#-----------------------------------------------------------------------

foreach {kind first second} {high 1 0 low 1 0 reset_low reset_low reset_low_high} {
    test crosscheck-$kind "the least $kind pulse of tdfr_1 at tt against a sweep" -body {
        set value [table_value $kind]
        set below {}
        set at {}
        foreach variant [list $first $second] {
            if {$kind eq "reset_low"} {
                lassign [outcomes $variant 0 [list 3.0 [expr {$value - $sweep}] [expr {$value + $sweep}]]] low high
            } else {
                lassign [outcomes $kind $variant [list 3.0 [expr {$value - $sweep}] [expr {$value + $sweep}]]] low high
            }
            lappend below $low
            lappend at $high
        }
        list [expr {"fail" in $below}] [lsort -unique $at]
    } -result {1 pass}
}

cleanupTests
