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
# Search on the pushout, from recorded curves
#-----------------------------------------------------------------------

# A recorded curve: Q crosses (100 ps + pushout) after the edge, with the
# pushout 1 + a / (offset - t0) above t0 and no crossing at or below it,
# so the limit of 110% lies at t0 + 10 a. flat: a pushout of 1.0 above
# t0; low: 1.05 above t0, never reaching 110%; copy: a copy lost below t0.
proc curve {shape t0 a offset} {
    incr ::steps
    set copies {m_a 0.0 s_a 1.2 m_b 0.0 s_b 1.2 m_c 0.0 s_c 1.2}
    set step [dict create edge 1e-9 copies $copies]
    if {$offset > $t0} {
        switch -- $shape {
            steep {set pushout [expr {1.0 + $a / ($offset - $t0)}]}
            flat  {set pushout 1.0}
            low   {set pushout 1.05}
            copy  {set pushout 1.0}
        }
        dict set step tq [expr {1e-9 + 100e-12 * $pushout}]
    } elseif {$shape eq "copy"} {
        dict set step tq 1.1e-9
        dict set step copies {m_a 0.0 s_a 0.0}
    }
    return [tumble::char::assess setup $step 100e-12 1 1.2]
}

proc search {shape t0 a seed step {limit 14}} {
    set ::steps 0
    set value [lindex [tumble::char::pushout_search [list curve $shape $t0 $a] -0.5 1.0 $seed $step 0.002 $limit] 0]
    return [list $value $::steps]
}

proc within {value limit} {
    expr {$value >= $limit && $value <= $limit + 0.002}
}

test sequential-search-1 {a steep pushout: the smallest passing offset, within the resolution} -body {
    lassign [search steep 0.05 0.003 0.1 0.1] value steps
    list [within $value 0.08] [expr {$steps <= 8}]
} -result {1 1}

test sequential-search-2 {a seed near the limit needs few steps} -body {
    lassign [search steep 0.05 0.003 0.085 0.02] value steps
    list [within $value 0.08] [expr {$steps <= 5}]
} -result {1 1}

test sequential-search-3 {a flat pushout ends where Q stops crossing} -body {
    lassign [search flat 0.3 0 0.1 0.1] value steps
    within $value 0.3
} -result 1

test sequential-search-4 {a pushout that never reaches 110% ends where Q stops crossing} -body {
    lassign [search low -0.1 0 0.1 0.1] value steps
    within $value -0.1
} -result 1

test sequential-search-5 {a copy lost below the limit is the failing side} -body {
    lassign [search copy 0.2 0 0.1 0.1] value steps
    within $value 0.2
} -result 1

test sequential-search-6 {a missing Q edge at the high end fails} -body {
    search flat 2.0 0 0.1 0.1
} -returnCodes error -result {char: constraint bracket -0.5 to 1.0 ns fails at its high end}

test sequential-search-7 {a pass at the low end fails} -body {
    search steep -2.0 0.003 0.1 0.1
} -returnCodes error -result {char: constraint bracket -0.5 to 1.0 ns passes at its low end}

test sequential-search-8 {an empty bracket fails} -body {
    tumble::char::pushout_search {curve steep 0 0.01} 1.0 -0.5 0.1 0.1 0.002 14
} -returnCodes error -result {char: constraint bracket 1.0 to -0.5 ns is empty}

# The flat curve from 0.1 ns with 0.1 ns steps takes 4 steps to hold
# both sides (0.1, 0.2, 0.4, 0.8) and then halves 0.4 ns down to 2 ps.
test sequential-search-9 {a search just past its step limit fails, one at it passes} -body {
    lassign [search flat 0.7 0 0.1 0.1 14] value steps
    list $steps [catch {search flat 0.7 0 0.1 0.1 [expr {$steps - 1}]} message] $message
} -result {12 1 {char: the constraint search took more than 11 steps}}

test sequential-search-10 {a bracket just past the resolution takes one more step} -body {
    set ::steps 0
    set first [lindex [tumble::char::pushout_search {curve flat 0.1 0} 0.0 0.2 0.0 0.1021 0.002 14] 0]
    set one $::steps
    set ::steps 0
    set second [lindex [tumble::char::pushout_search {curve flat 0.1 0} 0.0 0.2 0.0 0.1019 0.002 14] 0]
    list [expr {$one - $::steps}]
} -result {0}

proc garbled_step {offset} {
    return {pass nan}
}

test sequential-search-11 {a garbled figure fails} -body {
    tumble::char::pushout_search garbled_step -0.5 1.0 0.1 0.1 0.002 14
} -returnCodes error -result {char: constraint figure 'nan' is no number}

test sequential-search-12 {a passing step with a positive figure fails} -body {
    tumble::char::pushout_search {apply {offset {return {pass 0.5}}}} -0.5 1.0 0.1 0.1 0.002 14
} -returnCodes error -result {char: a passing step has the figure '0.5'}

test sequential-search-13 {a garbled Q crossing fails the step} -body {
    tumble::char::assess setup [dict create edge 1e-9 tq nan \
        copies {m_a 0.0 s_a 1.2}] 100e-12 1 1.2
} -returnCodes error -result {char: Q crossing 'nan' is no number}

test sequential-search-14 {figures of a step: about 0 just inside 110%, positive when later, none when flat, and where Q never crossed} -body {
    set copies {m_a 0.0 s_a 1.2}
    lmap tq {1.1099e-9 1.12e-9 1.1009e-9 ""} {
        set step [dict create edge 1e-9 copies $copies]
        if {$tq ne ""} {
            dict set step tq $tq
        }
        lassign [tumble::char::assess setup $step 100e-12 1 1.2] outcome figure
        if {$figure ne ""} {
            set figure [format %.3f $figure]
        }
        list $outcome $figure
    }
} -result {{pass -0.101} {fail 5.000} {pass {}} {fail {}}}

test sequential-bracket-1 {a seeded bracket widens with the change of ramps} -body {
    lmap value [tumble::char::seeded_bracket 0.1 1.0] {format %.3f $value}
} -result {-0.500 0.700}

test sequential-step-1 {a seeded first step grows with the change of ramps} -body {
    format %.3f [tumble::char::seeded_step 1.0]
} -result 0.070

#-----------------------------------------------------------------------
# Removal rule
#-----------------------------------------------------------------------

# A removal step at 1.2 V: Q may rise to 0.12 V, and every copy must hold
# the reset value (masters 1, slaves 0).
proc removal_step {qmax {copies {m_a 1.2 s_a 0.0 m_b 1.2 s_b 0.0 m_c 1.2 s_c 0.0}}} {
    set result [dict create edge 1e-9 copies $copies]
    if {$qmax ne ""} {
        dict set result qmax $qmax
    }
    return $result
}

proc removal {qmax {copies {m_a 1.2 s_a 0.0 m_b 1.2 s_b 0.0 m_c 1.2 s_c 0.0}}} {
    return [tumble::char::removal_outcome [removal_step $qmax $copies] 1.2]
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
# Q rises by 0.02 V at or above the limit and to VDD below it, as a
# late RN release lets a copy capture D
proc recorded_removal {limit offset} {
    set qmax [expr {$offset >= $limit ? 0.02 : 1.2}]
    return [tumble::char::assess removal [removal_step $qmax] "" 0 1.2]
}

test sequential-removal-6 {removal search finds the limit from either side} -body {
    list [within [lindex [tumble::char::pushout_search {recorded_removal -0.0412} -1.0 2.0 0.5 0.1 0.002 20] 0] -0.0412] \
         [within [lindex [tumble::char::pushout_search {recorded_removal -0.0412} -1.0 2.0 -0.8 0.1 0.002 20] 0] -0.0412]
} -result {1 1}

test sequential-removal-10 {removal figures: Q's rise past its share, none when Q stays down or goes up} -body {
    lmap qmax {0.006 0.06 0.3 0.9} {
        lassign [tumble::char::assess removal [removal_step $qmax] "" 0 1.2] outcome figure
        if {$figure ne ""} {
            set figure [format %.3f $figure]
        }
        list $outcome $figure
    }
} -result {{pass {}} {pass -0.050} {fail 0.150} {fail {}}}

test sequential-removal-7 {a removal bracket that passes at its low end fails} -body {
    tumble::char::pushout_search {recorded_removal -3.0} -1.0 2.0 0.1 0.1 0.002 14
} -returnCodes error -result {char: constraint bracket -1.0 to 2.0 ns passes at its low end}

test sequential-removal-8 {a removal bracket that fails at its high end fails} -body {
    tumble::char::pushout_search {recorded_removal 3.0} -1.0 2.0 0.1 0.1 0.002 14
} -returnCodes error -result {char: constraint bracket -1.0 to 2.0 ns fails at its high end}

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

test sequential-seed-5 {unequal neighbours in either order give the same plane} -body {
    set first [lindex [tumble::char::grid_seed {0,0 0.2 0,1 0.3 1,0 0.6} 1 1 {0.1 0.4} {0.1 0.4}] 0]
    set second [lindex [tumble::char::grid_seed {0,0 0.2 0,1 0.6 1,0 0.3} 1 1 {0.1 0.4} {0.1 0.4}] 0]
    list [format %.3f $first] [format %.3f $second]
} -result {0.700 0.700}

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

#-----------------------------------------------------------------------
# Start of a session
#-----------------------------------------------------------------------

# Levels printed as level_N for nets n1, n2 and Q, with Q stored at 0
test sequential-start-1 {printed levels are kept by net} -body {
    tumble::char::start_levels {level_1 0.5 level_2 1.2 level_3 0.0} {n1 n2} q tumble_tdfr_1 \
        "asserted start" 0.0 1.2
} -result {n1 0.5 n2 1.2 q 0.0}

test sequential-start-2 {Q just inside a tenth of VDD of the stored value passes} -body {
    dict get [tumble::char::start_levels {level_1 0.5 level_2 0.1199} {n1} q tumble_tdfr_1 \
                  "asserted start" 0.0 1.2] q
} -result 0.1199

test sequential-start-3 {Q just past a tenth of VDD of the stored value fails} -body {
    tumble::char::start_levels {level_1 0.5 level_2 0.1201} {n1} q tumble_tdfr_1 \
        "asserted start" 0.0 1.2
} -returnCodes error -result {char: the asserted start of tumble_tdfr_1 left Q at 0.120 V, not at 0.000 V}

test sequential-start-4 {Q off a stored 1 fails} -body {
    tumble::char::start_levels {level_1 0.5 level_2 1.0799} {n1} q tumble_tdfr_1 \
        "clocked start" 1.2 1.2
} -returnCodes error -result {char: the clocked start of tumble_tdfr_1 left Q at 1.080 V, not at 1.200 V}

test sequential-start-5 {a missing level fails} -body {
    tumble::char::start_levels {level_1 0.5} {n1} q tumble_tdfr_1 "asserted start" 0.0 1.2
} -returnCodes error -result {char: the asserted start of tumble_tdfr_1 printed no level of q}

test sequential-start-6 {a garbled level fails} -body {
    tumble::char::start_levels {level_1 nan level_2 0.0} {n1} q tumble_tdfr_1 "asserted start" 0.0 1.2
} -returnCodes error -result {char: the asserted start of tumble_tdfr_1 printed no level of n1}

# Offsets of a window, counted in steps
test sequential-start-7 {a window gives its offsets from first to last} -body {
    tumble::char::window_offsets {0.0 0.03 0.01}
} -result {0.0 0.01 0.02 0.03}

# The lowest stack among candidates {offset levels} over nets n and r
test sequential-start-8 {the lowest stack in the middle of the window is kept} -body {
    tumble::char::lowest_start {{0.0 {n -0.10 r -0.10}} {0.1 {n -0.20 r -0.15}}
        {0.2 {n -0.05 r -0.05}}} {n r}
} -result {0.1 {n -0.20 r -0.15}}

test sequential-start-9 {the lowest net decides, the lower candidate second} -body {
    lindex [tumble::char::lowest_start {{0.0 {n 0.0 r 0.0}} {0.1 {n -0.15 r -0.10}}
        {0.2 {n -0.12 r -0.16}} {0.3 {n 0.0 r 0.0}}} {n r}] 0
} -result 0.2

test sequential-start-10 {the lowest net decides, the lower candidate first} -body {
    lindex [tumble::char::lowest_start {{0.0 {n 0.0 r 0.0}} {0.1 {n -0.12 r -0.16}}
        {0.2 {n -0.15 r -0.10}} {0.3 {n 0.0 r 0.0}}} {n r}] 0
} -result 0.1

test sequential-start-11 {lowest just inside the window's start is kept} -body {
    lindex [tumble::char::lowest_start {{0.0 {n -0.10}} {0.1 {n -0.11}} {0.2 {n 0.0}}} {n}] 0
} -result 0.1

test sequential-start-12 {lowest at the window's start fails} -body {
    tumble::char::lowest_start {{0.0 {n -0.12}} {0.1 {n -0.11}} {0.2 {n 0.0}}} {n}
} -returnCodes error -result {char: the asserted start is lowest at the end of its window, offset 0.0 ns}

test sequential-start-13 {lowest at the window's end fails} -body {
    tumble::char::lowest_start {{0.0 {n 0.0}} {0.1 {n -0.11}} {0.2 {n -0.12}}} {n}
} -returnCodes error -result {char: the asserted start is lowest at the end of its window, offset 0.2 ns}

test sequential-start-14 {a missing stack level fails} -body {
    tumble::char::lowest_start {{0.0 {n 0.0}} {0.1 {r -0.11}} {0.2 {n 0.0}}} {n}
} -returnCodes error -result {char: the asserted start at offset 0.1 ns has no level of n}

test sequential-start-15 {a garbled stack level fails} -body {
    tumble::char::lowest_start {{0.0 {n 0.0}} {0.1 {n -0.1x}} {0.2 {n 0.0}}} {n}
} -returnCodes error -result {char: the asserted start at offset 0.1 ns has no level of n}

test sequential-start-16 {a window of two offsets fails} -body {
    tumble::char::lowest_start {{0.0 {n 0.0}} {0.1 {n -0.1}}} {n}
} -returnCodes error -result {char: the asserted start has 2 offsets, fewer than 3}

test sequential-start-17 {of equal lowest stacks the first is kept} -body {
    lindex [tumble::char::lowest_start {{0.0 {n 0.0}} {0.1 {n -0.11}} {0.2 {n -0.11}}
        {0.3 {n 0.0}}} {n}] 0
} -result 0.1

test sequential-start-18 {the stack nodes of each copy} -body {
    tumble::char::keeper_stack {a b}
} -result {master_keep_a_n master_keep_a_r master_keep_b_n master_keep_b_r}

# The asserted start of the extracted tdfr_1 at tt, over three offsets,
# against a clocked one: RN's falling edge leaves the master keeper's n
# stack below VSS, and a CLK pulse in reset charges it to about 0.6 V
test sequential-start-19 {the asserted start leaves the keeper stack low, the clocked start high} -setup {
    set window $tumble::char::assert_window
    set tumble::char::assert_window {0.05 0.15 0.05}
} -body {
    set netlist [file join $root build extracted tumble_tdfr_1.spice]
    set corner {process tt vdd 1.2 temp 25}
    set sequential {clock CLK data D reset RN output Q copies {a b c}}
    set ports {Q CLK D RN VDD VSS}
    set start {0 0 1 0}
    set asserted [tumble::char::asserted_start [file join $folder asserted] tumble_tdfr_1 $ports \
                      $sequential $corner $netlist 0.0186]
    set clocked [tumble::char::clocked_start [file join $folder clocked] tumble_tdfr_1 $ports \
                     $sequential $corner $netlist $start]
    set result {}
    foreach levels [list $asserted $clocked] {
        set stack [dict get $levels master_keep_a_n]
        lappend result [expr {$stack < -0.1 ? "low" : $stack > 0.45 ? "high" : "between"}] \
            [expr {abs([dict get $levels m_a]) < 0.12 && abs([dict get $levels s_a]) < 0.12}]
    }
    set result
} -cleanup {
    set tumble::char::assert_window $window
} -result {low 1 high 1}

cleanupTests
