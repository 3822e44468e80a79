#-----------------------------------------------------------------------
# sequential.test       flip-flop constraint search and its outcomes
#-----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

package require tumble
tumble::load_char

set folder [run_folder sequential]

# A step's measurements: edge and Q crossing in s, copies in V
proc measured {tq {copies {m_a 0.0 s_a 1.2 m_b 0.0 s_b 1.2 m_c 0.0 s_c 1.2}}} {
    set result [dict create edge 1e-9 copies $copies]
    if {$tq ne ""} {
        dict set result tq $tq
    }
    return $result
}

#-----------------------------------------------------------------------
# Outcome of one step
#-----------------------------------------------------------------------

# Reference clock-to-Q of 100 ps: Q may cross up to 110 ps after the edge.
test sequential-outcome-1 {Q just inside 110 percent of the reference passes} -body {
    tumble::char::step_outcome [measured 1.1099e-9] 100e-12 1 1.2
} -result pass

test sequential-outcome-2 {Q just past 110 percent of the reference fails} -body {
    tumble::char::step_outcome [measured 1.1101e-9] 100e-12 1 1.2
} -result fail

test sequential-outcome-3 {unequal delays in the other order} -body {
    list [tumble::char::step_outcome [measured 1.2000e-9] 190e-12 1 1.2] \
         [tumble::char::step_outcome [measured 1.2000e-9] 180e-12 1 1.2]
} -result {pass fail}

test sequential-outcome-4 {a missing Q edge is the failing side} -body {
    tumble::char::step_outcome [measured ""] 100e-12 1 1.2
} -result fail

test sequential-outcome-5 {one copy that did not capture fails the step} -body {
    tumble::char::step_outcome [measured 1.05e-9 {m_a 0.0 s_a 1.2 m_b 0.0 s_b 0.0 m_c 0.0 s_c 1.2}] \
        100e-12 1 1.2
} -result fail

test sequential-outcome-6 {a master left transparent to the old value fails} -body {
    tumble::char::step_outcome [measured 1.05e-9 {m_a 0.0 s_a 1.2 m_b 0.0 s_b 1.2 m_c 1.2 s_c 1.2}] \
        100e-12 1 1.2
} -result fail

test sequential-outcome-7 {a stored 0 reads masters high and slaves low} -body {
    tumble::char::step_outcome [measured 1.05e-9 {m_a 1.2 s_a 0.0 m_b 1.19 s_b 0.01 m_c 1.2 s_c 0.0}] \
        100e-12 0 1.2
} -result pass

test sequential-outcome-8 {a copy just past the settling band fails} -body {
    list [tumble::char::step_outcome [measured 1.05e-9 {m_a 0.0 s_a 1.1761}] 100e-12 1 1.2] \
         [tumble::char::step_outcome [measured 1.05e-9 {m_a 0.0 s_a 1.1759}] 100e-12 1 1.2]
} -result {pass fail}

test sequential-outcome-9 {a garbled Q crossing fails} -body {
    tumble::char::step_outcome [measured garbled] 100e-12 1 1.2
} -returnCodes error -result {char: Q crossing 'garbled' is no number}

test sequential-outcome-10 {a garbled copy voltage fails} -body {
    tumble::char::step_outcome [measured 1.05e-9 {m_a nan s_a 1.2}] 100e-12 1 1.2
} -returnCodes error -result {char: m_a = 'nan' is no number}

test sequential-outcome-11 {a step without copies fails} -body {
    tumble::char::step_outcome [dict create edge 1e-9 tq 1.05e-9] 100e-12 1 1.2
} -returnCodes error -result {char: a constraint step has no copies measurement}

test sequential-outcome-12 {a reference that is no time fails} -body {
    tumble::char::step_outcome [measured 1.05e-9] 0 1 1.2
} -returnCodes error -result {char: the reference clock-to-Q '0' is no positive time}

#-----------------------------------------------------------------------
# Bounded search on recorded outcomes
#-----------------------------------------------------------------------

# Recorded measurements: at or above the limit Q crosses 100 ps after
# the edge; below it, as the argument says (late, missing or a copy lost).
proc recorded {limit below offset} {
    if {$offset >= $limit} {
        set step [measured 1.1e-9]
    } else {
        switch -- $below {
            late    {set step [measured 1.2e-9]}
            missing {set step [measured ""]}
            copy    {set step [measured 1.1e-9 {m_a 0.0 s_a 0.0}]}
        }
    }
    return [tumble::char::step_outcome $step 100e-12 1 1.2]
}

test sequential-search-1 {the smallest passing offset, within one step} -body {
    set value [tumble::char::bounded_search {recorded 0.0693 late} -1.0 2.0 10]
    list [expr {$value >= 0.0693}] [expr {$value < 0.0693 + 3.0 / 1024}]
} -result {1 1}

test sequential-search-2 {a missing Q edge below the limit is the failing side} -body {
    set value [tumble::char::bounded_search {recorded -0.25 missing} -1.0 2.0 10]
    list [expr {$value >= -0.25}] [expr {$value < -0.25 + 3.0 / 1024}]
} -result {1 1}

test sequential-search-3 {a lost copy below the limit is the failing side} -body {
    set value [tumble::char::bounded_search {recorded 0.5 copy} 0.3 0.7 7]
    list [expr {$value >= 0.5}] [expr {$value < 0.5 + 0.4 / 128}]
} -result {1 1}

test sequential-search-4 {a missing Q edge at the high end makes the ends agree} -body {
    tumble::char::bounded_search {recorded 5.0 missing} -1.0 2.0 10
} -returnCodes error -result {char: constraint bracket -1.0 to 2.0 ns has ends that agree (fail)}

test sequential-search-5 {a bracket that passes at both ends fails} -body {
    tumble::char::bounded_search {recorded -2.0 late} -1.0 2.0 10
} -returnCodes error -result {char: constraint bracket -1.0 to 2.0 ns has ends that agree (pass)}

test sequential-search-6 {a reversed bracket fails} -body {
    tumble::char::bounded_search {recorded 0.5 late} 2.0 -1.0 10
} -returnCodes error -result {char: constraint bracket 2.0 to -1.0 ns passes at its low end}

proc garbled {offset} {
    return "tq = nan"
}

test sequential-search-7 {a garbled outcome fails} -body {
    tumble::char::bounded_search garbled -1.0 2.0 10
} -returnCodes error -result {char: constraint outcome 'tq = nan' is not pass or fail}

test sequential-search-8 {a limit on the first midpoint is kept} -body {
    tumble::char::bounded_search {recorded 0.5 late} -1.0 2.0 1
} -result 0.5

test sequential-search-9 {a limit just past the first midpoint} -body {
    tumble::char::bounded_search {recorded 0.5001 late} -1.0 2.0 1
} -result 2.0

test sequential-bracket-1 {a seeded bracket widens with the change of ramps} -body {
    lmap value [tumble::char::seeded_bracket 0.1 1.0] {format %.3f $value}
} -result {-0.500 0.700}

#-----------------------------------------------------------------------
# Removal rule
#-----------------------------------------------------------------------

# A removal step at 1.2 V: Q may rise to 0.12 V, and every copy must hold
# the reset value (masters 1, slaves 0).
proc removal {qmax {copies {m_a 1.2 s_a 0.0 m_b 1.2 s_b 0.0 m_c 1.2 s_c 0.0}}} {
    set result [dict create edge 1e-9 copies $copies]
    if {$qmax ne ""} {
        dict set result qmax $qmax
    }
    return [tumble::char::removal_outcome $result 1.2]
}

test sequential-removal-1 {Q just inside the removal share passes} -body {
    removal 0.1199
} -result pass

test sequential-removal-2 {Q just past the removal share fails} -body {
    removal 0.1201
} -result fail

test sequential-removal-3 {a copy that left reset fails while Q stays low} -body {
    removal 0.01 {m_a 0.0 s_a 1.2 m_b 1.2 s_b 0.0 m_c 1.2 s_c 0.0}
} -result fail

test sequential-removal-4 {a missing Q maximum fails} -body {
    removal ""
} -returnCodes error -result {char: a removal step has no qmax measurement}

test sequential-removal-5 {a garbled Q maximum fails} -body {
    removal nan
} -returnCodes error -result {char: Q maximum 'nan' is no number}

# Recorded removal steps: RN released at or past the limit leaves Q at
# 20 mV; released earlier, the edge captures D and Q rises.
proc recorded_removal {limit offset} {
    return [removal [expr {$offset >= $limit ? 0.02 : 1.2}]]
}

test sequential-removal-6 {removal search finds the limit from either side} -body {
    set value [tumble::char::bounded_search {recorded_removal -0.0412} -1.0 2.0 10]
    list [expr {$value >= -0.0412}] [expr {$value < -0.0412 + 3.0 / 1024}]
} -result {1 1}

test sequential-removal-7 {a removal bracket that passes at both ends fails} -body {
    tumble::char::bounded_search {recorded_removal -3.0} -1.0 2.0 10
} -returnCodes error -result {char: constraint bracket -1.0 to 2.0 ns has ends that agree (pass)}

test sequential-removal-8 {a removal bracket that fails at both ends fails} -body {
    tumble::char::bounded_search {recorded_removal 3.0} -1.0 2.0 10
} -returnCodes error -result {char: constraint bracket -1.0 to 2.0 ns has ends that agree (fail)}

test sequential-removal-9 {removal is judged by its own rule} -body {
    set step [dict create edge 1e-9 qmax 0.5 copies {m_a 1.2 s_a 0.0}]
    list [tumble::char::judge removal $step "" 0 1.2] \
        [tumble::char::judge removal [dict replace $step qmax 0.05] "" 0 1.2]
} -result {fail pass}

#-----------------------------------------------------------------------
# Reset searches and states
#-----------------------------------------------------------------------

test sequential-reset-1 {reset searches start in reset, the pulses from a stored 1} -body {
    lmap {kind new} {recovery 1 removal 0 reset_low 0 reset_low_high 0 setup 1} {
        tumble::char::session_start $kind $new
    }
} -result {{0 0 1 0} {0 0 1 0} {1 0 0 1} {1 1 1 1} {0 0 0 1}}

test sequential-reset-2 {a flip-flop with reset has four more states, all storing 0} -body {
    set states [tumble::char::flop_states {clock CLK data D reset RN output Q copies {a b c}}]
    list [llength $states] [lrange $states 8 end] \
        [llength [tumble::char::flop_states {clock CLK data D output Q copies {a b c}}]]
} -result {12 {{0 0 0 0} {0 0 1 0} {0 1 0 0} {0 1 1 0}} 8}

test sequential-reset-3 {reset jobs name every search value} -body {
    list [tumble::char::constraint_names recovery 3] \
        [tumble::char::constraint_names reset_pulse 3]
} -result {{recovery_1_0_0 recovery_1_0_1 recovery_1_0_2 recovery_1_1_0 recovery_1_1_1 recovery_1_1_2 recovery_1_2_0 recovery_1_2_1 recovery_1_2_2} {reset_low_0_0_0 reset_low_0_0_1 reset_low_0_0_2 reset_low_high_0_0_0 reset_low_high_0_0_1 reset_low_high_0_0_2}}

test sequential-reset-4 {an unknown constraint job fails} -body {
    tumble::char::job_searches preset
} -returnCodes error -result {char: unknown constraint job 'preset'}

# Ramps are slew / 0.6: 0.1 ns and 0.4 ns of slew give 1/6 and 2/3 ns.
test sequential-seed-1 {the first row follows its left neighbour} -body {
    lassign [tumble::char::grid_seed {0,0 0.25} 0 1 {0.1 0.4} {0.1 0.4}] seed change
    list $seed [format %.4f $change]
} -result {0.25 0.5000}

test sequential-seed-2 {the first column follows the point above} -body {
    lassign [tumble::char::grid_seed {0,0 0.25 0,1 0.1} 1 0 {0.1 0.4} {0.1 0.4}] seed change
    list $seed [format %.4f $change]
} -result {0.25 0.5000}

test sequential-seed-3 {inside the grid the seed lies on the plane of three neighbours} -body {
    lassign [tumble::char::grid_seed {0,0 0.25 0,1 0.1 1,0 0.65} 1 1 {0.1 0.4} {0.1 0.4}] \
        seed change
    list [format %.3f $seed] [format %.4f $change]
} -result {0.500 0.5000}

test sequential-seed-4 {a point not found yet fails} -body {
    tumble::char::grid_seed {0,0 0.25} 1 1 {0.1 0.4} {0.1 0.4}
} -returnCodes error -match glob -result {key "1,0" not known in dictionary}

# Liberty's rise_constraint is the rising D edge: a hold search that
# stores 1 moves D down after the clock edge.
test sequential-edge-1 {setup and hold searches land on their D edges} -body {
    lmap {kind new} {setup 1 setup 0 hold 1 hold 0} {
        tumble::char::constraint_edge $kind $new
    }
} -result {rise fall fall rise}

test sequential-edge-2 {an unknown constraint fails} -body {
    tumble::char::constraint_edge recovery 1
} -returnCodes error -result {char: unknown constraint 'recovery'}

#-----------------------------------------------------------------------
# Stimulus
#-----------------------------------------------------------------------

test sequential-pulse-1 {a pulse as wide as its ramp is a full trapezoid} -body {
    tumble::char::pulse_points 1.0 0.5 0.5 0 1.2
} -result {1.0 0 1.5 1.2 1.5 1.2 2.0 0}

test sequential-pulse-2 {a narrower pulse is a triangle whose 50% width is kept} -body {
    lassign [tumble::char::pulse_points 1.0 0.25 0.5 0 1.2] t0 v0 t1 v1 t2 v2
    list $t1 $v1 $t2
} -result {1.375 0.8999999999999999 1.75}

test sequential-pulse-3 {a low pulse starts from VDD} -body {
    lrange [tumble::char::pulse_points 1.0 0.5 0.5 1.2 0] 0 3
} -result {1.0 1.2 1.5 0}

#-----------------------------------------------------------------------
# ngspice session
#-----------------------------------------------------------------------

set ::env(PDK) ihp-sg13g2
set ::env(OMP_NUM_THREADS) 1
file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
set divider "* divider\nVDD vdd 0 1.2\nR1 vdd mid 1k\nR2 mid 0 2k\n.end\n"

# 1.2 V over 1 kOhm and 2 kOhm puts 0.8 V on mid.
test sequential-session-1 {a session returns named values} -body {
    set channel [tumble::char::session_open $folder $divider]
    set values [tumble::char::session_run $channel {"op" "let mid_volts = v(mid)" "print mid_volts"}]
    tumble::char::session_close $channel
    format %.4f [dict get $values mid_volts]
} -result 0.8000

test sequential-session-2 {an optional measurement may fail} -body {
    set channel [tumble::char::session_open $folder $divider]
    set values [tumble::char::session_run $channel \
        {"tran 1n 10n" "meas tran tq when v(mid)=2.0 rise=1"} {tq}]
    tumble::char::session_close $channel
    dict exists $values tq
} -result 0

test sequential-session-3 {any other failed measurement fails} -body {
    set channel [tumble::char::session_open $folder $divider]
    set status [catch {tumble::char::session_run $channel \
        {"tran 1n 10n" "meas tran other when v(mid)=2.0 rise=1"} {tq}} message]
    tumble::char::session_close $channel
    list $status [string match "char: ngspice reported: *" $message]
} -result {1 1}

test sequential-session-4 {a garbled command fails} -body {
    set channel [tumble::char::session_open $folder $divider]
    set status [catch {tumble::char::session_run $channel {"tran 1n 10n" "let x = v(nonode)"}} message]
    tumble::char::session_close $channel
    list $status [string match "char: ngspice reported: *" $message]
} -result {1 1}

cleanupTests
