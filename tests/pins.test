#-----------------------------------------------------------------------
# pins.test             pin access logs, worst placements and verdicts
#-----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root flow pin_report.tcl]
package require tumble

set folder [run_folder pins]
set cases  [file join $root tests cases]

proc case_log {name} {
    return [tumble::pins::read_log [file join $::cases pin_$name.log]]
}

# Worst placement of every pin, as {pin points placement ...}
proc worst_list {name} {
    set result {}
    dict for {pin entry} [tumble::pins::worst [case_log $name]] {
        lappend result $pin [dict get $entry points] [dict get $entry placement]
    }
    return $result
}

proc verdict {name {reference reference}} {
    return [tumble::pins::judge [case_log $name] [case_log $reference]]
}

proc figures {verdict} {
    return [lmap key {fewest reference_fewest short ratio result} {dict get $verdict $key}]
}

# Case logs laid out as a runs folder, one folder for each cell
proc runs_folder {name logs} {
    set runs [file join $::folder $name runs]
    foreach {cell log} $logs {
        file mkdir [file join $runs $cell]
        file copy [file join $::cases pin_$log.log] [file join $runs $cell pin_access.log]
    }
    return $runs
}

set run {date 2026-01-01 commit abc1234 cores 8 jobs 2}

#-----------------------------------------------------------------------
# Worst placements
#-----------------------------------------------------------------------

test pins-1 {each pin keeps its own worst placement} -body {
    worst_list by_pin
} -result {A 4 2 B 5 11 X 3 7}

test pins-2 {the least count stands when it comes first} -body {
    worst_list low_first
} -result {A 3 1 Y 6 0}

test pins-3 {the least count stands when it comes last} -body {
    worst_list low_last
} -result {A 3 8 Y 6 0}

test pins-4 {the cell's fewest is the least of its pins in either order} -body {
    list [tumble::pins::fewest {A {points 5 placement 0} B {points 3 placement 1}}] \
        [tumble::pins::fewest {A {points 3 placement 0} B {points 5 placement 1}}]
} -result {3 3}

test pins-5 {placements carry their offset and flip} -body {
    set log [case_log by_pin]
    list [tumble::pins::placement_text [dict get $log placements] 2] \
        [tumble::pins::placement_text [dict get $log placements] 11]
} -result {{p2, offset 2 R0} {p11, offset 4 MX}}

#-----------------------------------------------------------------------
# Limits against a reference of 3 points and 7.00 s
#-----------------------------------------------------------------------

test pins-6 {one point short of the reference fails} -body {
    figures [verdict short]
} -result {2 3 1 1.00 fail}

test pins-7 {as many points as the reference passes} -body {
    figures [verdict at]
} -result {3 3 0 1.00 pass}

test pins-8 {a CPU ratio of 2.00 passes} -body {
    figures [verdict time_at]
} -result {4 3 -1 2.00 pass}

test pins-9 {a CPU ratio of 2.01 fails} -body {
    figures [verdict time_past]
} -result {4 3 -1 2.01 fail}

test pins-10 {a ratio just over 2 is rounded up and fails} -body {
    figures [verdict time_rounded]
} -result {4 3 -1 2.01 fail}

test pins-11 {a reference whose run failed judges nothing} -body {
    verdict at failed
} -returnCodes error -result {pins: reference case_failed failed pin access (DRT-0073)}

#-----------------------------------------------------------------------
# Failed runs
#-----------------------------------------------------------------------

test pins-12 {pins without access points count 0 and fail} -body {
    set verdict [verdict failed]
    list [worst_list failed] {*}[figures $verdict] [dict get $verdict reasons]
} -result {{A 0 3 B 0 10} 0 3 3 0.33 fail {{pin access failed (DRT-0073): no access point for A, B} {pin A has 0 points at p3, offset 3 R0, the reference's fewest is 3} {pin B has 0 points at p10, offset 3 MX, the reference's fewest is 3}}}

test pins-13 {a failed run that names no pin fails with no fewest} -body {
    set verdict [verdict failed_unnamed]
    list {*}[figures $verdict] [dict get $verdict reasons]
} -result {{} 3 {} 0.18 fail {{pin access failed (DRT-0255) with no pin named}}}

test pins-14 {counts printed after a failure are refused} -body {
    case_log after_failure
} -returnCodes error -match glob -result {pins: *pin_after_failure.log: counts after a failed pin access}

#-----------------------------------------------------------------------
# Logs that must fail
#-----------------------------------------------------------------------

test pins-15 {a missing log fails} -body {
    case_log no_such
} -returnCodes error -match glob -result {pins: *pin_no_such.log: no such log}

test pins-16 {a garbled line fails} -body {
    case_log garbled
} -returnCodes error -match glob -result {pins: *pin_garbled.log: line 36 cannot be parsed: pin_access: placement 5 pin A pionts 7}

test pins-17 {a count that is no whole number fails} -body {
    case_log fraction
} -returnCodes error -match glob -result {pins: *pin_fraction.log: line 38: count '3.5' is not a whole number}

test pins-18 {a log cut off before the cpu line fails} -body {
    case_log cut
} -returnCodes error -match glob -result {pins: *pin_cut.log: no cell line, so the run stopped before its CPU time was printed}

test pins-19 {13 placements fail} -body {
    case_log thirteen
} -returnCodes error -match glob -result {pins: *pin_thirteen.log: 13 placements, not 14}

test pins-20 {a pin without a count at one placement fails} -body {
    case_log gap
} -returnCodes error -match glob -result {pins: *pin_gap.log: pin Y has no count at placement 7}

test pins-21 {a run without its completion line fails} -body {
    case_log incomplete
} -returnCodes error -match glob -result {pins: *pin_incomplete.log: no '\[INFO DRT-0166\] Complete pin access.' line}

#-----------------------------------------------------------------------
# Summary and page
#-----------------------------------------------------------------------

test pins-22 {passing cells give bench lines, a page and status 0} -body {
    set runs [runs_folder pass {case_at at case_time_at time_at case_reference reference}]
    set out [file join $folder pass pin_access.rst]
    lassign [tumble::pins::summarise {case_at case_reference case_time_at case_reference} \
                 $runs $out $run] status lines
    set page [read_text $out]
    list $status [lsearch -all -inline -regexp $lines { = }] \
        [string match "*measured on 2026-01-01 at commit\nabc1234, with 2 runs at once on a machine of 8 cores.*" $page] \
        [string match "*   \\* - case_at\n     - A\n     - 3\n     - p5, offset 5 R0\n     - 3\n     - case_reference\n*" $page]
} -result {0 {{case_at_points_short = 0} {case_at_time_ratio = 1.00} {case_time_at_points_short = -1} {case_time_at_time_ratio = 2.00}} 1 1}

test pins-23 {a failing cell gives status 1 and its reasons} -body {
    set runs [runs_folder fail {case_short short case_failed failed case_reference reference}]
    set out [file join $folder fail pin_access.rst]
    lassign [tumble::pins::summarise {case_short case_reference case_failed case_reference} \
                 $runs $out $run] status lines
    list $status [lsearch -all -inline -regexp $lines { = }] [file exists $out] \
        [string match "*case_short: pin A has 2 points at p5, offset 5 R0, the reference's fewest is 3.*" \
             [read_text $out]]
} -result {1 {{case_short_points_short = 1} {case_short_time_ratio = 1.00} {case_failed_points_short = 3}} 1 1}

test pins-24 {a log that cannot be read gives status 1, its name and no page} -body {
    set runs [runs_folder unread {case_at at case_reference reference}]
    set out [file join $folder unread pin_access.rst]
    write_text $out "stale page\n"
    lassign [tumble::pins::summarise {case_at case_reference case_gone case_reference} \
                 $runs $out $run] status lines
    list $status [file exists $out] [lrange $lines end-1 end]
} -match glob -result {1 0 {{pins: */unread/runs/case_gone/pin_access.log: no such log} {pins: no page written, because a log could not be judged}}}

test pins-25 {a log of another cell fails} -body {
    set runs [runs_folder swapped {case_at short case_reference reference}]
    lassign [tumble::pins::summarise {case_at case_reference} $runs \
                 [file join $folder swapped pin_access.rst] $run] status lines
    list $status [lindex $lines end-1]
} -match glob -result {1 {pins: */swapped/runs/case_at/pin_access.log: the log is of case_short, not case_at}}

# A copy of a case log with its CPU time and one count changed
proc timed_log {path name seconds {count 3}} {
    set text [read_text [file join $::cases pin_$name.log]]
    regsub {cpu \d+\.\d\d\n} $text "cpu $seconds\n" text
    regsub {placement 5 pin A points 3} $text "placement 5 pin A points $count" text
    file mkdir [file dirname $path]
    write_text $path $text
    return $path
}

test pins-32 {median CPU time of three runs, in either order} -body {
    set median {}
    foreach order {{5.00 7.00 9.00} {9.00 5.00 7.00} {7.00 9.00 5.00}} {
        set logs {}
        set round 0
        foreach seconds $order {
            lappend logs [tumble::pins::read_log \
                              [timed_log [file join $folder median [incr round].log] at $seconds]]
        }
        lappend median [dict get [tumble::pins::combine $logs] cpu]
    }
    set median
} -result {7.00 7.00 7.00}

test pins-33 {runs whose counts differ cannot be combined} -body {
    tumble::pins::combine [list \
        [tumble::pins::read_log [timed_log [file join $folder differ 1.log] at 7.00]] \
        [tumble::pins::read_log [timed_log [file join $folder differ 2.log] at 7.00 4]]]
} -returnCodes error -result {pins: case_at: runs differ in counts}

test pins-34 {the median of the rounds is judged, just past and at the limit} -body {
    set result {}
    foreach {name times} {past {7.00 14.01 15.00} at {7.00 14.00 15.00}} {
        set runs [file join $folder rounds_$name runs]
        file delete -force $runs
        set round 0
        foreach seconds $times {
            timed_log [tumble::pins::log_path $runs case_at [incr round]] at $seconds
        }
        set round 0
        foreach seconds {7.00 6.00 8.00} {
            timed_log [tumble::pins::log_path $runs case_reference [incr round]] reference $seconds
        }
        lassign [tumble::pins::summarise {case_at case_reference} $runs \
                     [file join $folder rounds_$name pin_access.rst] $run \
                     {case_at 3 case_reference 3}] status lines
        lappend result $status [lsearch -inline -glob $lines *time_ratio*]
    }
    set result
} -result {1 {case_at_time_ratio = 2.01} 0 {case_at_time_ratio = 2.00}}

test pins-35 {a missing round fails the summary} -body {
    set runs [file join $folder rounds_missing runs]
    file delete -force $runs
    timed_log [tumble::pins::log_path $runs case_at 1] at 7.00
    timed_log [tumble::pins::log_path $runs case_reference 1] reference 7.00
    lassign [tumble::pins::summarise {case_at case_reference} $runs \
                 [file join $folder rounds_missing pin_access.rst] $run {case_at 2}] status lines
    list $status [lindex $lines end-1]
} -match glob -result {1 {pins: */rounds_missing/runs/case_at/pin_access.2.log: no such log}}

test pins-26 {flip-flops take sg13g2_dfrbp_1, other cells sg13g2_nand2_1} -body {
    lmap cell {tumble_maj3_1 tumble_tfilt_d1 tumble_tdff_1 tumble_tdfr_1} {
        tumble::pins::reference $cell
    }
} -result {sg13g2_nand2_1 sg13g2_nand2_1 sg13g2_dfrbp_1 sg13g2_dfrbp_1}

test pins-27 {an unknown cell has no reference} -body {
    tumble::pins::reference tumble_maj5_1
} -returnCodes error -match glob -result {tumble: unknown cell 'tumble_maj5_1'*}

#-----------------------------------------------------------------------
# OpenROAD
#-----------------------------------------------------------------------

# Both cells in one pool of two runs
set pool_folder [file join $folder openroad]
set pool_status [catch {
    tumble::pins::run_pool [list \
        [dict create name case_pin_unreachable folder [file join $pool_folder unreachable] \
             lefs [list [file join $cases pin_unreachable.lef]]] \
        [dict create name sg13g2_nand2_1 folder [file join $pool_folder nand2] lefs {}]] 2
} pool_result]

test pins-28 {the pool runs both cells and times each} -body {
    list $pool_status [lsort [dict keys $pool_result]]
} -result {0 {case_pin_unreachable sg13g2_nand2_1}}

test pins-29 {a pin that no track reaches counts 0 and fails} -body {
    set log [tumble::pins::read_log [file join $pool_folder unreachable pin_access.log]]
    set verdict [tumble::pins::judge $log [case_log reference]]
    list [dict get $log failed] [dict keys [dict get $log counts]] \
        [llength [dict get $log counts A]] [dict get $verdict fewest] [dict get $verdict result]
} -result {DRT-0073 A 28 0 fail}

test pins-30 {sg13g2_nand2_1 reads whole, 3 points at worst} -body {
    set log [tumble::pins::read_log [file join $pool_folder nand2 pin_access.log]]
    list [dict get $log failed] [dict keys [dict get $log counts]] \
        [tumble::pins::fewest [tumble::pins::worst $log]]
} -result {{} {Y A B} 3}

# Second readings of the same real run: the router's own summary counts
# every valid access point, and its own clock times the pin access to the
# second, so a count or time read wrongly, halved or doubled shows here.
test pins-41 {points of the real run add up to the router's own count} -body {
    set path [file join $pool_folder nand2 pin_access.log]
    set text [read_text $path]
    regexp {#stdCellValidViaAp\s+= (\d+)} $text -> via
    regexp {#stdCellValidPlanarAp\s+= (\d+)} $text -> planar
    set total 0
    dict for {pin found} [dict get [tumble::pins::read_log $path] counts] {
        dict for {index points} $found {
            incr total $points
        }
    }
    list [expr {$total > 0}] [expr {$total == $via + $planar}]
} -result {1 1}

test pins-42 {CPU time of the real run agrees with the router's own to a second} -body {
    set path [file join $pool_folder nand2 pin_access.log]
    set text [read_text $path]
    regexp {Complete pin access\.\n\[INFO DRT-0267\] cpu time = (\d+):(\d+):(\d+)} \
        $text -> hours minutes seconds
    set router [expr {[scan $hours %d] * 3600 + [scan $minutes %d] * 60 + [scan $seconds %d]}]
    set own [dict get [tumble::pins::read_log $path] cpu]
    list [expr {$router >= 1}] [expr {$own >= $router - 0.5 && $own <= $router + 1.5}]
} -result {1 1}

test pins-31 {a run that cannot start fails and the pool ends} -setup {
    set path $env(PATH)
    set env(PATH) [file join $folder empty]
} -body {
    tumble::pins::run_pool [list [dict create name sg13g2_nand2_1 \
        folder [file join $folder nostart] lefs {}]] 2
} -cleanup {
    set env(PATH) $path
} -returnCodes error -match glob -result {pins: sg13g2_nand2_1: openroad could not start: couldn't execute "openroad"*}

test pins-38 {placements with their rows read, and the row is named} -body {
    set text [read_text [file join $cases pin_at.log]]
    regsub -all {flip R0\n} $text "flip R0 row 0\n" text
    regsub -all {flip MX\n} $text "flip MX row 9\n" text
    set path [file join $folder rows.log]
    write_text $path $text
    set log [tumble::pins::read_log $path]
    list [tumble::pins::placement_text [dict get $log placements] 3] \
        [tumble::pins::placement_text [dict get $log placements] 10]
} -result {{p3, offset 3 R0 row 0} {p10, offset 3 MX row 9}}

test pins-39 {more than eight row phases fail} -body {
    tumble::pins::main {-phases 9}
} -returnCodes error -result {pins: -phases takes a whole number from 1 to 8, not '9'}

test pins-36 {an unknown option fails} -body {
    tumble::pins::main {-fast}
} -returnCodes error -result {pins: unknown option -fast; usage: pin_report.tcl ?-lefs FOLDER? ?-phases 1-8? ?CELL ...?}

test pins-37 {-lefs without a folder fails} -body {
    tumble::pins::main {tumble_maj3_1 -lefs}
} -returnCodes error -result {pins: option -lefs has no value; usage: pin_report.tcl ?-lefs FOLDER? ?-phases 1-8? ?CELL ...?}

cleanupTests
