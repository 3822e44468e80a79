#-----------------------------------------------------------------------
# pin_report.tcl        pin access of every cell against the kit
#-----------------------------------------------------------------------

package require Tcl 8.6

namespace eval tumble::pins {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Placements of one run: 7 offsets in each of two flips, at each of
    # the row phases against the Metal1 and Metal3 tracks
    variable offsets    14
    variable phases     1
    variable placements 14

    # Kit references
    variable flip_flop_reference sg13g2_dfrbp_1
    variable logic_reference     sg13g2_nand2_1

    # Largest ratio of CPU time to the reference's, in hundredths
    variable ratio_limit 200

    # Runs of each small cell and of its reference, whose CPU times
    # scatter most; the median stands
    variable logic_rounds 3
}

#-----------------------------------------------------------------------
# Log reader
#-----------------------------------------------------------------------

# Returns a dict of cell, placements {P {offset S flip F}}, counts
# {PIN {P N ...}} in log order, failed (empty or the message), and cpu
# as printed and in hundredths of a second.
proc tumble::pins::read_log {path} {
    variable placements
    if {![file exists $path]} {
        error "pins: $path: no such log"
    }
    if {[catch {
        set handle [open $path r]
        set text [read $handle]
        close $handle
    } message]} {
        error "pins: $path: cannot be read ($message)"
    }

    set cell     ""
    set failed   ""
    set complete 0
    set where    [dict create]
    set counts   [dict create]
    set stopped  {}
    set number   0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line]
        if {$line eq {[INFO DRT-0166] Complete pin access.}} {
            set complete 1
        } elseif {[string match {*DRT-0073*} $line]
                  && ![string match {pin_access: failed*} $line]} {
            if {![regexp {^\[ERROR DRT-0073\] No access point for p(\d+)/(\S+) \(\S+__(\d+)\)\.$} \
                      $line -> index pin copy] || $index != $copy} {
                error "pins: $path: line $number cannot be parsed: $line"
            }
            lappend stopped [scan $index %d] $pin
        } elseif {[string match {pin_access:*} $line]} {
            if {[regexp {^pin_access: placement (\d+) offset (\d+) flip (R0|MX)(?: row (\d+))?$} \
                     $line -> index offset flip row]} {
                set index [scan $index %d]
                if {[dict exists $where $index]} {
                    error "pins: $path: line $number repeats placement $index"
                }
                dict set where $index [dict create offset [scan $offset %d] flip $flip]
                if {$row ne ""} {
                    dict set where $index row [scan $row %d]
                }
            } elseif {[regexp {^pin_access: placement (\d+) pin (\S+) points (\S+)$} \
                           $line -> index pin points]} {
                if {![regexp {^\d+$} $points]} {
                    error "pins: $path: line $number: count '$points' is not a whole number"
                }
                set index [scan $index %d]
                if {[dict exists $counts $pin $index]} {
                    error "pins: $path: line $number repeats pin $pin at placement $index"
                }
                dict set counts $pin $index [scan $points %d]
            } elseif {[regexp {^pin_access: failed (.+)$} $line -> message]} {
                if {$failed ne ""} {
                    error "pins: $path: line $number is a second failure line"
                }
                set failed $message
            } elseif {[regexp {^pin_access: cell (\S+) placements (\S+) cpu (\S+)$} \
                           $line -> name count cpu]} {
                if {$cell ne ""} {
                    error "pins: $path: line $number is a second cell line"
                }
                if {![regexp {^\d+$} $count]} {
                    error "pins: $path: line $number: placement count '$count' is not a whole number"
                }
                if {![regexp {^(\d+)\.(\d\d)$} $cpu -> seconds fraction]} {
                    error "pins: $path: line $number: CPU time '$cpu' is not in seconds to 0.01"
                }
                set cell $name
                set hundredths [expr {[scan $seconds %d] * 100 + [scan $fraction %d]}]
            } else {
                error "pins: $path: line $number cannot be parsed: $line"
            }
        }
    }

    # Whole run
    if {$cell eq ""} {
        error "pins: $path: no cell line, so the run stopped before its CPU time was printed"
    }
    if {$count != $placements} {
        error "pins: $path: $count placements, not $placements"
    }
    if {[dict size $where] != $placements} {
        error "pins: $path: [dict size $where] placement lines, not $placements"
    }
    for {set index 0} {$index < $placements} {incr index} {
        if {![dict exists $where $index]} {
            error "pins: $path: no line for placement $index"
        }
    }

    # A failed run has counts only for the pins that the router named
    if {$failed ne ""} {
        if {[dict size $counts]} {
            error "pins: $path: counts after a failed pin access"
        }
        foreach {index pin} $stopped {
            if {![dict exists $where $index]} {
                error "pins: $path: DRT-0073 names placement $index, which was not placed"
            }
            dict set counts $pin $index 0
        }
    } else {
        if {$stopped ne ""} {
            error "pins: $path: DRT-0073 lines but no failure line"
        }
        if {!$complete} {
            error "pins: $path: no '\[INFO DRT-0166\] Complete pin access.' line"
        }
        if {![dict size $counts]} {
            error "pins: $path: no pin counts"
        }
        dict for {pin found} $counts {
            foreach index [dict keys $found] {
                if {![dict exists $where $index]} {
                    error "pins: $path: pin $pin has a count at placement $index, which was not placed"
                }
            }
            for {set index 0} {$index < $placements} {incr index} {
                if {![dict exists $found $index]} {
                    error "pins: $path: pin $pin has no count at placement $index"
                }
            }
        }
    }

    return [dict create cell $cell placements $where counts $counts failed $failed \
                cpu [format %d.%02d [expr {$hundredths / 100}] [expr {$hundredths % 100}]] \
                hundredths $hundredths]
}

# One log from several runs of a cell: the median CPU time, and the
# counts, which must agree run for run
proc tumble::pins::combine {logs} {
    set first [lindex $logs 0]
    foreach log [lrange $logs 1 end] {
        foreach key {cell counts failed} {
            if {[dict get $log $key] ne [dict get $first $key]} {
                error "pins: [dict get $first cell]: runs differ in $key"
            }
        }
    }
    set times [lsort -integer [lmap log $logs {dict get $log hundredths}]]
    set median [lindex $times [expr {([llength $times] - 1) / 2}]]
    dict set first hundredths $median
    dict set first cpu [hundredths_text $median]
    dict set first runs [llength $logs]
    return $first
}

proc tumble::pins::log_path {runs name round} {
    if {$round == 1} {
        return [file join $runs $name pin_access.log]
    }
    return [file join $runs $name pin_access.$round.log]
}

#-----------------------------------------------------------------------
# Worst placements and judgement
#-----------------------------------------------------------------------

# Fewest points of each pin and the placement that gave them. Of equal
# counts the first in the log stands.
proc tumble::pins::worst {log} {
    set result [dict create]
    dict for {pin found} [dict get $log counts] {
        set least ""
        dict for {index points} $found {
            if {$least eq "" || $points < $least} {
                set least $points
                set placement $index
            }
        }
        dict set result $pin [dict create points $least placement $placement]
    }
    return $result
}

proc tumble::pins::fewest {worst} {
    set least ""
    dict for {pin entry} $worst {
        set points [dict get $entry points]
        if {$least eq "" || $points < $least} {
            set least $points
        }
    }
    return $least
}

# Ratio in hundredths, rounded up so that a printed 2.00 never stands
# for a ratio over 2
proc tumble::pins::ratio {hundredths reference} {
    return [expr {(100 * $hundredths + $reference - 1) / $reference}]
}

proc tumble::pins::hundredths_text {value} {
    return [format %d.%02d [expr {$value / 100}] [expr {$value % 100}]]
}

# A cell's log against its reference's. A failed reference run or a
# reference CPU time of zero cannot judge a cell, so both raise errors.
proc tumble::pins::judge {log reference} {
    variable ratio_limit
    set name [dict get $reference cell]
    if {[dict get $reference failed] ne ""} {
        error "pins: reference $name failed pin access ([dict get $reference failed])"
    }
    if {[dict get $reference hundredths] == 0} {
        error "pins: reference $name took 0.00 s of CPU, so no ratio can be formed"
    }

    set worst [worst $log]
    set own [fewest $worst]
    set limit [fewest [worst $reference]]
    set stopped [expr {[dict get $log failed] ne ""}]
    set ratio [ratio [dict get $log hundredths] [dict get $reference hundredths]]

    set reasons {}
    if {$stopped} {
        set unreachable [lsort -unique [dict keys [dict get $log counts]]]
        if {$unreachable eq ""} {
            lappend reasons "pin access failed ([dict get $log failed]) with no pin named"
        } else {
            lappend reasons "pin access failed ([dict get $log failed]): no access point\
                for [join $unreachable {, }]"
        }
    }
    dict for {pin entry} $worst {
        if {[dict get $entry points] < $limit} {
            lappend reasons "pin $pin has [dict get $entry points] points at\
                [placement_text [dict get $log placements] [dict get $entry placement]],\
                the reference's fewest is $limit"
        }
    }
    if {!$stopped && $ratio > $ratio_limit} {
        lappend reasons "CPU time is [hundredths_text $ratio] times the reference's"
    }

    return [dict create cell [dict get $log cell] reference $name worst $worst \
                placements [dict get $log placements] fewest $own reference_fewest $limit \
                short [expr {$own eq "" ? "" : $limit - $own}] stopped $stopped \
                cpu [dict get $log cpu] reference_cpu [dict get $reference cpu] \
                ratio [hundredths_text $ratio] \
                result [expr {$reasons eq "" ? "pass" : "fail"}] reasons $reasons]
}

#-----------------------------------------------------------------------
# Summary, bench lines and datasheet page
#-----------------------------------------------------------------------

proc tumble::pins::per_instance {cpu} {
    variable placements
    return [format %.3f [expr {$cpu / double($placements)}]]
}

proc tumble::pins::placement_text {placements index} {
    set where [dict get $placements $index]
    set text "p$index, offset [dict get $where offset] [dict get $where flip]"
    if {[dict exists $where row]} {
        append text " row [dict get $where row]"
    }
    return $text
}

# Table rows, one for each pin, with the cell's figures on its first row
proc tumble::pins::rows {verdicts} {
    set rows {}
    foreach verdict $verdicts {
        dict with verdict {}
        if {$stopped} {
            set cell_cpu "run stopped"
            set cell_ratio "run stopped"
        } else {
            set cell_cpu [per_instance $cpu]
            set cell_ratio $ratio
        }
        set figures [list [expr {$fewest eq "" ? "unknown" : $fewest}] $reference \
                         $reference_fewest $cell_cpu [per_instance $reference_cpu] \
                         $cell_ratio $result]
        if {![dict size $worst]} {
            lappend rows [list $cell "none named" unknown "" {*}$figures]
            continue
        }
        set first 1
        dict for {pin entry} $worst {
            set pin_figures [list $pin [dict get $entry points] \
                                 [placement_text $placements [dict get $entry placement]]]
            if {$first} {
                lappend rows [list $cell {*}$pin_figures {*}$figures]
            } else {
                lappend rows [list "" {*}$pin_figures "" "" "" "" "" "" ""]
            }
            set first 0
        }
    }
    return $rows
}

proc tumble::pins::heading {} {
    return {Cell Pin {Fewest points} {At placement} {Cell fewest} Reference
        {Reference fewest} {CPU per instance (s)} {Reference CPU per instance (s)}
        {CPU ratio} Result}
}

proc tumble::pins::rst {verdicts run} {
    variable placements
    variable phases
    variable logic_rounds
    set text {}
    lappend text "=============================="
    lappend text "tumble pin access"
    lappend text "=============================="
    lappend text ""
    lappend text "1 Pin access"
    lappend text "============"
    lappend text ""
    lappend text "Each row cell is placed at the 7 site offsets that the 0.42 um Metal2 track"
    lappend text "pitch and the 0.48 um site give, in rows R0 and MX, and OpenROAD's pin access"
    lappend text "runs on the ihp-sg13g2 platform's own tracks with Metal2 to Metal5 as routing"
    lappend text "layers, in one thread. Each pin is quoted at its worst placement, the one with"
    lappend text "the fewest access points. The CPU time of pin access is divided by the number"
    lappend text "of instances ($placements). The rows meet the 0.48 um Metal1 and Metal3 tracks at"
    lappend text "$phases [expr {$phases == 1 ? "phase" : "phases"}] in each flip, of the 8 that the rows of a block meet."
    lappend text "The flip-flops are measured against sg13g2_dfrbp_1"
    lappend text "and the other cells against sg13g2_nand2_1. The short runs of these cells and"
    lappend text "of sg13g2_nand2_1 scatter most, so each of them runs $logic_rounds times and the median"
    lappend text "CPU time stands."
    lappend text ""
    lappend text "A cell passes when no pin of it has fewer access points at its worst placement"
    lappend text "than the worst pin of its reference, and its CPU time is at most twice the"
    lappend text "reference's. The ratio is rounded up to 0.01. A run in which the router finds"
    lappend text "no access point for a pin stops there, so that pin is quoted at 0 points and"
    lappend text "the other pins and the CPU time are unknown."
    lappend text ""
    lappend text "The figures below were measured on [dict get $run date] at commit"
    lappend text "[dict get $run commit], with [dict get $run jobs] runs at once on a machine of\
        [dict get $run cores] cores."
    lappend text ""
    lappend text "The table below gives every pin of every measured cell."
    lappend text ""
    lappend text ".. list-table::"
    lappend text "   :header-rows: 1"
    lappend text ""
    foreach row [linsert [rows $verdicts] 0 [heading]] {
        set mark "*"
        foreach field $row {
            lappend text [string trimright "   $mark - $field"]
            set mark " "
        }
    }

    set failures {}
    foreach verdict $verdicts {
        foreach reason [dict get $verdict reasons] {
            lappend failures "* [dict get $verdict cell]: $reason."
        }
    }
    if {$failures ne ""} {
        lappend text ""
        lappend text "The cells fail for the reasons below."
        lappend text ""
        lappend text {*}$failures
    }
    return "[join $text \n]\n"
}

# Console lines, the figures of each cell last
proc tumble::pins::lines {verdicts} {
    set lines {}
    foreach row [rows $verdicts] {
        lassign $row cell pin points placement own reference limit cpu reference_cpu ratio result
        if {$cell ne ""} {
            lappend lines [format "pins: %-16s fewest %-7s %-15s fewest %-2s  cpu %s s against %s s  ratio %s  %s" \
                               $cell $own $reference $limit $cpu $reference_cpu $ratio $result]
        }
        lappend lines [format "pins:     pin %-4s %3s points at %s" $pin $points $placement]
    }
    foreach verdict $verdicts {
        foreach reason [dict get $verdict reasons] {
            lappend lines "pins: [dict get $verdict cell] fails: $reason"
        }
    }
    foreach verdict $verdicts {
        dict with verdict {}
        if {$short ne ""} {
            lappend lines "${cell}_points_short = $short"
        }
        if {!$stopped} {
            lappend lines "${cell}_time_ratio = $ratio"
        }
    }
    return $lines
}

# Reads the logs of every cell and reference in the runs folder and
# judges each cell. Pairs are {cell reference ...}; rounds gives the
# runs of a name where there are more than one. Returns {status lines};
# the page is written only when every log was read.
proc tumble::pins::summarise {pairs runs out run {rounds {}}} {
    set logs [dict create]
    set problems {}
    foreach name [lsort -unique [concat {*}$pairs]] {
        set count [expr {[dict exists $rounds $name] ? [dict get $rounds $name] : 1}]
        set found {}
        for {set round 1} {$round <= $count} {incr round} {
            set path [log_path $runs $name $round]
            if {[catch {read_log $path} log]} {
                lappend problems $log
            } elseif {[dict get $log cell] ne $name} {
                lappend problems "pins: $path: the log is of [dict get $log cell], not $name"
            } else {
                lappend found $log
            }
        }
        if {[llength $found] != $count} {
            continue
        }
        if {[catch {combine $found} log]} {
            lappend problems $log
        } else {
            dict set logs $name $log
        }
    }

    set verdicts {}
    foreach {cell reference} $pairs {
        if {![dict exists $logs $cell] || ![dict exists $logs $reference]} {
            continue
        }
        if {[catch {judge [dict get $logs $cell] [dict get $logs $reference]} verdict]} {
            lappend problems "pins: $cell: $verdict"
        } else {
            lappend verdicts $verdict
        }
    }

    set lines [lines $verdicts]
    set status 0
    foreach verdict $verdicts {
        if {[dict get $verdict result] ne "pass"} {
            set status 1
        }
    }
    file delete $out
    if {$problems ne ""} {
        lappend lines {*}$problems "pins: no page written, because a log could not be judged"
        return [list 1 $lines]
    }
    file mkdir [file dirname $out]
    set handle [open $out w]
    puts -nonewline $handle [rst $verdicts $run]
    close $handle
    lappend lines "pins: wrote $out"
    return [list $status $lines]
}

#-----------------------------------------------------------------------
# Runs
#-----------------------------------------------------------------------

# Jobs are dicts of name, lefs and folder, each one OpenROAD run with
# its log in its folder (pin_access.log unless log names another) and a
# label (the name unless given). Runs end only on their own. Returns a
# dict of label and wall seconds, and raises the runs that exited with
# an error.
proc tumble::pins::run_pool {jobs count} {
    variable pool
    variable root
    array unset pool
    set pool(queue) {}
    foreach job $jobs {
        if {![dict exists $job log]} {
            dict set job log [file join [dict get $job folder] pin_access.log]
        }
        if {![dict exists $job label]} {
            dict set job label [dict get $job name]
        }
        lappend pool(queue) $job
    }
    set pool(running) 0
    set pool(done)    0
    set pool(total)   [llength $jobs]
    set pool(failed)  {}
    set pool(seconds) [dict create]
    set pool(script)  [file join $root flow pin_access.tcl]

    while {$pool(running) < $count && [llength $pool(queue)]} {
        start_next
    }
    while {$pool(done) < $pool(total)} {
        vwait ::tumble::pins::pool(done)
    }
    if {$pool(failed) ne ""} {
        error [join $pool(failed) \n]
    }
    return $pool(seconds)
}

# A run that cannot start counts as done and failed, so the pool never
# waits for it.
proc tumble::pins::start_next {} {
    variable pool
    while {[llength $pool(queue)]} {
        set job [lindex $pool(queue) 0]
        set pool(queue) [lrange $pool(queue) 1 end]
        if {![catch {launch $job} message]} {
            return
        }
        lappend pool(failed) "pins: [dict get $job label]: openroad could not start: $message"
        incr pool(done)
    }
}

proc tumble::pins::launch {job} {
    variable pool
    set name [dict get $job name]
    set folder [dict get $job folder]
    file mkdir $folder
    file delete [dict get $job log]

    set log [open [dict get $job log] w]
    set ::env(TUMBLE_PIN_CELL) $name
    set ::env(TUMBLE_PIN_LEFS) [dict get $job lefs]
    set here [pwd]
    cd $folder
    set status [catch {open |[list openroad -exit -no_init -threads 1 $pool(script) 2>@1] r} channel]
    cd $here
    if {$status} {
        close $log
        error $channel
    }
    fconfigure $channel -blocking 0
    set name [dict get $job label]
    set pool(log,$name) $log
    set pool(start,$name) [clock milliseconds]
    incr pool(running)
    fileevent $channel readable [list ::tumble::pins::collect $channel $job]
}

proc tumble::pins::collect {channel job} {
    variable pool
    set name [dict get $job label]
    puts -nonewline $pool(log,$name) [read $channel]
    if {![eof $channel]} return

    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    close $pool(log,$name)
    dict set pool(seconds) $name \
        [expr {([clock milliseconds] - $pool(start,$name)) / 1000.0}]
    incr pool(running) -1
    if {$status} {
        lappend pool(failed) "pins: $name: openroad exited with an error\
            ([dict get $job log]): $message"
    }
    incr pool(done)
    start_next
}

#-----------------------------------------------------------------------
# Report
#-----------------------------------------------------------------------

proc tumble::pins::reference {cell} {
    variable flip_flop_reference
    variable logic_reference
    lassign [::tumble::lookup $cell] family drive
    if {[dict get [::tumble::check_family $family] sequential] ne ""} {
        return $flip_flop_reference
    }
    return $logic_reference
}

proc tumble::pins::run_name {jobs} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        error "pins: git gave no commit: $commit"
    }
    if {![catch {exec git -C $root status --porcelain --untracked-files=no} changes]
            && $changes ne ""} {
        append commit " with uncommitted changes"
    }
    if {[catch {exec nproc} cores]} {
        error "pins: nproc gave no core count"
    }
    return [dict create date [clock format [clock seconds] -format %Y-%m-%d] \
                commit $commit cores $cores jobs $jobs]
}

proc tumble::pins::report {cells {abstracts ""} {row_phases 1}} {
    variable root
    variable flip_flop_reference
    variable logic_rounds
    variable offsets
    variable phases
    variable placements
    set phases $row_phases
    set placements [expr {$offsets * $phases}]
    set ::env(TUMBLE_PIN_PHASES) $phases
    if {$abstracts eq ""} {
        set abstracts [file join $root build cells]
    }
    lappend ::auto_path [file join $root tcl]
    package require tumble

    if {![info exists ::env(FLOW_HOME)]} {
        error "pins: FLOW_HOME is not set"
    }
    if {[auto_execok openroad] eq ""} {
        error "pins: openroad is not on PATH"
    }
    if {$cells eq ""} {
        set cells [::tumble::cellnames]
    }

    # Cells, references and their LEF files
    set pairs [dict create]
    set runs [dict create]
    foreach cell $cells {
        set reference [reference $cell]
        set lef [file normalize [file join $abstracts $cell.lef]]
        if {![file readable $lef]} {
            error "pins: no abstract $lef; run make cells first"
        }
        dict set pairs $cell $reference
        dict set runs $cell [list $lef]
    }
    foreach reference [lsort -unique [dict values $pairs]] {
        dict set runs $reference {}
    }

    # The flip-flops start first, so the short runs fill the cores at the
    # end. The others and their reference run several times.
    set jobs {}
    set rounds [dict create]
    set folder [file join $root build pins]
    set page [file join $root build doc pin_access.rst]
    foreach heavy {1 0} {
        dict for {name lefs} $runs {
            set flip_flop [expr {$name eq $flip_flop_reference || ([dict exists $pairs $name]
                                 && [dict get $pairs $name] eq $flip_flop_reference)}]
            if {$flip_flop != $heavy} {
                continue
            }
            set count [expr {$flip_flop ? 1 : $logic_rounds}]
            dict set rounds $name $count
            for {set round 1} {$round <= $count} {incr round} {
                lappend jobs [dict create name $name lefs $lefs \
                                  folder [file join $folder $name] \
                                  log [log_path $folder $name $round] \
                                  label [expr {$round == 1 ? $name : "$name#$round"}]]
            }
        }
    }
    foreach name [dict keys $runs] {
        file delete -force [file join $folder $name]
    }

    # Runs
    set count [::tumble::job_count]
    set run [run_name $count]
    set start [clock milliseconds]
    set status [catch {run_pool $jobs $count} seconds]
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]
    set problems {}
    if {$status} {
        set problems [split $seconds \n]
        set seconds $::tumble::pins::pool(seconds)
    }

    # Times, table and bench lines
    set lines {}
    foreach job $jobs {
        set label [dict get $job label]
        if {![dict exists $seconds $label]} {
            continue
        }
        set cpu "unknown"
        catch {
            set log [read_log [dict get $job log]]
            set cpu "[dict get $log cpu] s"
        }
        lappend lines [format "pins: run %-18s wall %6.1f s  cpu %s" \
                           $label [dict get $seconds $label] $cpu]
    }
    lassign [summarise $pairs $folder $page \
                 $run $rounds] verdict more
    lappend lines {*}$more {*}$problems
    lappend lines [format "pins: %d runs, %d at once on %s cores, wall %.1f s" \
                       [dict size $seconds] $count [dict get $run cores] $wall]
    return [list [expr {$verdict || $status}] $lines]
}

#-----------------------------------------------------------------------
# Command line
#-----------------------------------------------------------------------

proc tumble::pins::main {argv} {
    set usage "usage: pin_report.tcl ?-lefs FOLDER? ?-phases 1-8? ?CELL ...?"
    set abstracts ""
    set cells {}
    set row_phases 1
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set word [lindex $argv $i]
        if {$word in {-lefs -phases}} {
            incr i
            if {$i >= [llength $argv]} {
                error "pins: option $word has no value; $usage"
            }
            if {$word eq "-lefs"} {
                set abstracts [lindex $argv $i]
            } else {
                set row_phases [lindex $argv $i]
                if {![regexp {^[1-8]$} $row_phases]} {
                    error "pins: -phases takes a whole number from 1 to 8, not '$row_phases'"
                }
            }
        } elseif {[string match -* $word]} {
            error "pins: unknown option $word; $usage"
        } else {
            lappend cells $word
        }
    }
    lassign [report $cells $abstracts $row_phases] status lines
    puts [join $lines \n]
    return $status
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {tumble::pins::main $::argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
