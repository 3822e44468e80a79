#-----------------------------------------------------------------------
# sequential.tcl        flip-flop characterisation and constraint search
#-----------------------------------------------------------------------

package require Tcl 8.6

namespace eval tumble::char {

    # Constraint tables: first, a middle and the last point of the
    # kit's CONSTRAINT_4x4 index
    variable constraint_points {0 1 3}

    # Bounded bisection: steps from a seeded bracket, and from the wide
    # bracket of the first grid point
    variable search_steps       7
    variable first_steps        10
    variable first_bracket      {-1.0 2.0}
    variable pulse_bracket      {0.02 3.0}
    variable seed_span          0.2
    variable seed_span_per_ramp 0.6

    # A step passes when Q reaches its value within this share of the
    # reference clock-to-Q, and every copy has settled
    variable clock_to_q_share   1.10

    # D edge of the clock-to-Q runs, and the load of every constraint run
    variable data_ramp          0.05
    variable constraint_load    0.0234

    # Copies are read this long after the last edge of a step
    variable settle_after_edge  0.8
}

#-----------------------------------------------------------------------
# Flip-flop description
#-----------------------------------------------------------------------

# Storage nodes of every copy, from the family's copies
proc tumble::char::storage_nodes {copies} {
    set nodes {}
    foreach copy $copies {
        lappend nodes m_$copy s_$copy
    }
    return $nodes
}

#-----------------------------------------------------------------------
# Clock-to-Q deck
#-----------------------------------------------------------------------

# Three rising CLK edges per grid point from a stored 0 (set by
# .nodeset): edge 0 keeps Q at 0 (passive clock energy, rise and fall),
# edge 1 takes D = 1 (Q rises), edge 2 takes D = 0 (Q falls). Each edge
# owns a window W from its start; CLK then falls for a low phase L in
# which D moves once the falling edge has settled.
proc tumble::char::clock_deck {cell ports sequential corner netlist index} {
    variable step_ps
    variable start_ns
    variable delay_threshold
    variable slew_low
    variable slew_high
    variable data_ramp
    lassign $index slews loads
    set vdd [dict get $corner vdd]
    set clock [string tolower [dict get $sequential clock]]
    set data  [string tolower [dict get $sequential data]]
    set out   [string tolower [dict get $sequential output]]
    set middle [expr {$delay_threshold * $vdd}]
    set low    [expr {$slew_low * $vdd}]
    set high   [expr {$slew_high * $vdd}]

    set lines [header "$cell clock to [dict get $sequential output]" $netlist $corner]
    lappend lines "V$clock $clock 0 0" "V$data $data 0 0" "CLOAD $out 0 1f" \
        "XDUT [string tolower $ports] $cell" [nodeset $sequential 0 0 0 $vdd $out]
    lappend lines "" ".control" "set num_threads=1"
    set expected {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            set slew [lindex $slews $i]
            set load [lindex $loads $j]
            lassign [clock_timing $slew $load] ramp window phase period
            set edge0 $start_ns
            set data_rise [expr {$edge0 + $window + $ramp + 0.5}]
            set stop [expr {$edge0 + 2 * $period + $window + $start_ns}]
            set tag "${i}_$j"
            lappend lines "" "* slew $slew ns, load $load pF" \
                "alter cload = [number $load]p" \
                "alter @v$clock\[pulse\] = \[ 0 $vdd [number $edge0]n [number $ramp]n [number $ramp]n [number [expr {$window - $ramp}]]n [number $period]n \]" \
                "alter @v$data\[pulse\] = \[ 0 $vdd [number $data_rise]n [number $data_ramp]n [number $data_ramp]n [number [expr {$period - $data_ramp}]]n [number [expr {10 * $period}]]n \]" \
                "tran ${step_ps}p [number $stop]n 0 ${step_ps}p"
            foreach edge {1 2} direction {rise fall} {
                set from [expr {$edge0 + $edge * $period}]
                set to [expr {$from + $window}]
                set name "${tag}_$edge"
                set edge_count [expr {$edge + 1}]
                lassign [expr {$direction eq "rise" ? [list $low $high] : [list $high $low]}] slew_from slew_to
                lappend lines \
                    "meas tran d_$name trig v($clock) val=[number $middle] rise=$edge_count targ v($out) val=[number $middle] $direction=1" \
                    "meas tran t_$name trig v($out) val=[number $slew_from] $direction=1 targ v($out) val=[number $slew_to] $direction=1" \
                    "meas tran q_$name integ i(vdd) from=[number $from]n to=[number $to]n" \
                    "meas tran b_$name find v($out) at=[number $from]n" \
                    "meas tran e_$name find v($out) at=[number $to]n"
                foreach kind {d t q b e} {
                    lappend expected ${kind}_$name
                }
            }

            # Clock pin charge and passive energy on edge 0
            set fall [expr {$edge0 + $window}]
            set settled [expr {$fall + $ramp + 0.5}]
            lappend lines \
                "meas tran c_${tag}_rise integ i(v$clock) from=[number $edge0]n to=[number $fall]n" \
                "meas tran c_${tag}_fall integ i(v$clock) from=[number $fall]n to=[number $settled]n" \
                "meas tran p_${tag}_rise integ i(vdd) from=[number $edge0]n to=[number $fall]n" \
                "meas tran p_${tag}_fall integ i(vdd) from=[number $fall]n to=[number $settled]n" \
                "meas tran e_${tag}_0 find v($out) at=[number $settled]n" \
                "destroy all"
            lappend expected c_${tag}_rise c_${tag}_fall p_${tag}_rise p_${tag}_fall e_${tag}_0
        }
    }
    lappend lines "" ".endc" ".end" ""
    return [list [join $lines \n] $expected]
}

# Ramp, window W after a rising edge, low phase L and period W + L, in ns
proc tumble::char::clock_timing {slew load} {
    variable data_ramp
    set ramp [ramp $slew]
    set window [window $slew $load]
    set phase [expr {$ramp + $data_ramp + 1.0}]
    return [list $ramp $window $phase [expr {$window + $phase}]]
}

# .nodeset of a stored value with the clock and D at the given levels:
# with CLK low the master follows D, with CLK high it holds the value.
proc tumble::char::nodeset {sequential stored clock_level data_level vdd out} {
    set level(1) $vdd
    set level(0) 0
    set master [expr {$clock_level ? !$stored : !$data_level}]
    set terms {}
    foreach copy [dict get $sequential copies] {
        lappend terms "v(xdut.m_$copy)=$level($master)" "v(xdut.mb_$copy)=$level([expr {!$master}])" \
            "v(xdut.s_$copy)=$level($stored)" "v(xdut.sb_$copy)=$level([expr {!$stored}])"
    }
    lappend terms "v($out)=$level($stored)"
    return ".nodeset [join $terms]"
}

# Tables of the clock-to-Q arc: delay, slew and energy of each Q edge,
# the clock pin's charge and its passive energy on edge 3
proc tumble::char::clock_tables {sequential corner index measured leakage} {
    variable settled_share
    variable capacitance_point
    lassign $index slews loads
    set vdd [dict get $corner vdd]
    set output [dict get $sequential output]
    set leak_watts [expr {[mean [dict values $leakage]] * 1e-12}]
    set tables [dict create]
    set charge {rise {} fall {}}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            set load [expr {[lindex $loads $j] * 1e-12}]
            lassign [clock_timing [lindex $slews $i] [lindex $loads $j]] ramp window_ns
            set window [expr {$window_ns * 1e-9}]
            set settle [expr {($ramp + 0.5) * 1e-9}]
            foreach edge {1 2} direction {rise fall} {
                set name "${i}_${j}_$edge"
                foreach kind {d t q b e} {
                    set $kind [dict get $measured ${kind}_$name]
                }
                set end_rail [expr {$direction eq "rise" ? $vdd : 0}]
                set start_rail [expr {$direction eq "rise" ? 0 : $vdd}]
                if {abs($e - $end_rail) > $settled_share * $vdd
                    || abs($b - $start_rail) > $settled_share * $vdd} {
                    error "char: $output did not settle on CLK edge $edge at slew\
                        [lindex $slews $i] ns, load [lindex $loads $j] pF"
                }
                if {$d <= 0 || $t <= 0} {
                    error "char: negative clock-to-Q delay or slew at slew\
                        [lindex $slews $i] ns, load [lindex $loads $j] pF"
                }
                set energy [expr {-$vdd * $q - $leak_watts * $window}]
                if {$direction eq "rise"} {
                    set energy [expr {$energy - $load * $vdd * ($e - $b)}]
                }
                dict lappend tables cell_$direction [expr {$d * 1e9}]
                dict lappend tables ${direction}_transition [expr {$t * 1e9}]
                dict lappend tables ${direction}_power [expr {$energy * 1e12}]
            }
            if {abs([dict get $measured e_${i}_${j}_0]) > $settled_share * $vdd} {
                error "char: $output moved on the CLK edge that keeps it at 0"
            }
            foreach direction {rise fall} span [list $window $settle] {
                set c [dict get $measured c_${i}_${j}_$direction]
                dict lappend charge $direction [expr {($direction eq "rise" ? -$c : $c) / $vdd}]
                if {$j == 0} {
                    set p [dict get $measured p_${i}_${j}_$direction]
                    dict lappend tables passive_$direction \
                        [expr {(-$vdd * $p - $leak_watts * $span) * 1e12}]
                }
            }
        }
    }
    lassign $capacitance_point ci cj
    set quoted [expr {$ci * [llength $loads] + $cj}]
    set pin [dict create]
    foreach direction {rise fall} {
        set values [dict get $charge $direction]
        dict set pin $direction [expr {[lindex $values $quoted] * 1e12}]
        dict set pin ${direction}_range [list [expr {[min $values] * 1e12}] \
                                             [expr {[max $values] * 1e12}]]
    }
    return [dict create tables $tables capacitance $pin]
}

#-----------------------------------------------------------------------
# Leakage and data pin
#-----------------------------------------------------------------------

# States as {stored CLK D}; with CLK high the stored value may differ
# from D, because D can move after the edge.
proc tumble::char::flop_states {} {
    set states {}
    foreach stored {0 1} {
        foreach clock_level {0 1} {
            foreach data_level {0 1} {
                lappend states [list $stored $clock_level $data_level]
            }
        }
    }
    return $states
}

# Operating point of one state, its stored value held by .nodeset
proc tumble::char::state_deck {cell ports sequential corner netlist state} {
    lassign $state stored clock_level data_level
    set vdd [dict get $corner vdd]
    set clock [string tolower [dict get $sequential clock]]
    set data  [string tolower [dict get $sequential data]]
    set out   [string tolower [dict get $sequential output]]
    set lines [header "$cell state $state" $netlist $corner]
    lappend lines "V$clock $clock 0 [expr {$clock_level ? $vdd : 0}]" \
        "V$data $data 0 [expr {$data_level ? $vdd : 0}]" \
        "XDUT [string tolower $ports] $cell" \
        [nodeset $sequential $stored $clock_level $data_level $vdd $out] \
        "" ".control" "set num_threads=1" "op" \
        "let leakage = -i(vdd) * $vdd" "let output = v($out)" \
        "print leakage" "print output" ".endc" ".end" ""
    return [join $lines \n]
}

# Charge of a D edge with CLK low, after a stored 0
proc tumble::char::data_deck {cell ports sequential corner netlist} {
    variable step_ps
    variable data_ramp
    set vdd [dict get $corner vdd]
    set clock [string tolower [dict get $sequential clock]]
    set data  [string tolower [dict get $sequential data]]
    set out   [string tolower [dict get $sequential output]]
    set lines [header "$cell data pin" $netlist $corner]
    lappend lines "V$clock $clock 0 0" \
        "V$data $data 0 PWL(0 0 1n 0 [number [expr {1 + $data_ramp}]]n $vdd 4n $vdd [number [expr {4 + $data_ramp}]]n 0)" \
        "XDUT [string tolower $ports] $cell" [nodeset $sequential 0 0 0 $vdd $out] \
        "" ".control" "set num_threads=1" "tran ${step_ps}p 7n 0 ${step_ps}p" \
        "meas tran c_rise integ i(v$data) from=1n to=4n" \
        "meas tran c_fall integ i(v$data) from=4n to=7n" ".endc" ".end" ""
    return [join $lines \n]
}

# The state job: every state's operating point and the D charge, each
# its own ngspice run in the job's folder
proc tumble::char::state_job {job} {
    dict with job {}
    set runs 0
    foreach state [flop_states] {
        set name "state_[join $state _]"
        write_file [file join $folder $name.sp] \
            [state_deck $cell $ports $sequential $corner $netlist $state]
        set values [batch_run $folder $name {leakage output}]
        puts "l_[join $state _] = [dict get $values leakage]"
        puts "o_[join $state _] = [dict get $values output]"
        incr runs
    }
    write_file [file join $folder data.sp] [data_deck $cell $ports $sequential $corner $netlist]
    set values [batch_run $folder data {c_rise c_fall}]
    puts "c_rise = [dict get $values c_rise]"
    puts "c_fall = [dict get $values c_fall]"
    puts "runs = [incr runs]"
}

proc tumble::char::batch_run {folder name expected} {
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp 2>@1} output]
    cd $here
    write_file [file join $folder $name.log] $output
    if {$status} {
        error "char: ngspice failed on $name.sp"
    }
    return [parse $output $expected]
}

proc tumble::char::state_names {} {
    set names {}
    foreach state [flop_states] {
        lappend names l_[join $state _] o_[join $state _]
    }
    return [concat $names c_rise c_fall runs]
}

# Leakage in pW of each state, as {CLK D Q} vectors, and D's capacitance
proc tumble::char::state_tables {sequential corner measured} {
    variable settled_share
    set vdd [dict get $corner vdd]
    set clock [dict get $sequential clock]
    set data  [dict get $sequential data]
    set output [dict get $sequential output]
    set leakage [dict create]
    foreach state [flop_states] {
        lassign $state stored clock_level data_level
        set tag [join $state _]
        set q [dict get $measured o_$tag]
        if {abs($q - $stored * $vdd) > $settled_share * $vdd} {
            error "char: $output is [format %.3f $q] V in state stored $stored,\
                CLK $clock_level, D $data_level"
        }
        set vector [dict create $clock $clock_level $data $data_level $output $stored]
        dict set leakage $vector [expr {[dict get $measured l_$tag] * 1e12}]
    }
    set rise [expr {-[dict get $measured c_rise] / $vdd * 1e12}]
    set fall [expr {[dict get $measured c_fall] / $vdd * 1e12}]
    return [dict create leakage $leakage \
                capacitance [dict create rise $rise fall $fall \
                                 rise_range [list $rise $rise] fall_range [list $fall $fall]]]
}

#-----------------------------------------------------------------------
# Constraint steps
#-----------------------------------------------------------------------

# Outcome of one step from its measurements. tq is the time of Q's 50%
# crossing after the edge, or missing; copies holds the storage nodes'
# final voltages. A missing Q edge is the failing side.
proc tumble::char::step_outcome {measured reference expected vdd} {
    variable clock_to_q_share
    variable settled_share
    foreach key {edge copies} {
        if {![dict exists $measured $key]} {
            error "char: a constraint step has no $key measurement"
        }
    }
    if {![finite $reference] || $reference <= 0} {
        error "char: the reference clock-to-Q '$reference' is no positive time"
    }
    if {![dict exists $measured tq]} {
        return fail
    }
    set tq [dict get $measured tq]
    if {![finite $tq]} {
        error "char: Q crossing '$tq' is no number"
    }
    if {$tq - [dict get $measured edge] > $clock_to_q_share * $reference} {
        return fail
    }
    dict for {node value} [dict get $measured copies] {
        if {![finite $value]} {
            error "char: $node = '$value' is no number"
        }
        set level [expr {[string match m_* $node] ? !$expected : $expected}]
        if {abs($value - $level * $vdd) > $settled_share * $vdd} {
            return fail
        }
    }
    return pass
}

# Bounded bisection on an offset: the low end must fail and the high end
# pass. Returns the smallest offset seen to pass.
proc tumble::char::bounded_search {simulate low high steps} {
    set at_low [{*}$simulate $low]
    set at_high [{*}$simulate $high]
    foreach outcome [list $at_low $at_high] {
        if {$outcome ni {pass fail}} {
            error "char: constraint outcome '$outcome' is not pass or fail"
        }
    }
    if {$at_low eq $at_high} {
        error "char: constraint bracket $low to $high ns has ends that agree ($at_low)"
    }
    if {$at_low eq "pass"} {
        error "char: constraint bracket $low to $high ns passes at its low end"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set outcome [{*}$simulate $middle]
        switch -- $outcome {
            pass    {set high $middle}
            fail    {set low $middle}
            default {error "char: constraint outcome '$outcome' is not pass or fail"}
        }
    }
    return $high
}

# Bracket of one grid point, seeded by the neighbouring point's result
proc tumble::char::seeded_bracket {previous ramp_change} {
    variable seed_span
    variable seed_span_per_ramp
    set span [expr {$seed_span + $seed_span_per_ramp * $ramp_change}]
    return [list [expr {$previous - $span}] [expr {$previous + $span}]]
}

#-----------------------------------------------------------------------
# ngspice session
#-----------------------------------------------------------------------

# ngspice in pipe mode, so that a search keeps its models loaded
proc tumble::char::session_open {folder deck} {
    variable session
    file mkdir $folder
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    write_file [file join $folder session.sp] $deck
    set here [pwd]
    cd $folder
    set channel [open |[list ngspice -p session.sp 2>@1] r+]
    cd $here
    fconfigure $channel -buffering line
    set session(log,$channel) [open [file join $folder session.log] w]
    set session(count,$channel) 0
    session_run $channel {"set num_threads=1"} {}
    return $channel
}

# Runs commands; returns the named values printed. A measurement listed
# in optional may fail; any other error fails the session.
proc tumble::char::session_run {channel commands {optional {}}} {
    variable session
    set marker "@@tumble_[incr session(count,$channel)]"
    foreach command $commands {
        puts $channel $command
    }
    puts $channel "echo $marker"
    set values [dict create]
    while {1} {
        if {[gets $channel line] < 0} {
            error "char: ngspice ended before $marker"
        }
        puts $session(log,$channel) $line
        if {[string trim $line] eq $marker} break
        if {[regexp {^ngspice \d+ ->} $line]} continue
        set failed ""
        if {[regexp {meas\S*\s+\S+\s+(\w+)\s.*failed!} $line -> failed]
            || [regexp {^Error: measure\s+(\w+)} $line -> failed]} {
            if {[string tolower $failed] in $optional} continue
            error "char: ngspice reported: [string trim $line]"
        }
        if {[regexp -nocase {^\s*error\y|simulation\(s\) aborted|doAnalyses:} $line]} {
            error "char: ngspice reported: [string trim $line]"
        }
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    return $values
}

proc tumble::char::session_close {channel} {
    variable session
    catch {puts $channel quit}
    catch {close $channel}
    close $session(log,$channel)
    unset session(log,$channel) session(count,$channel)
}

#-----------------------------------------------------------------------
# Constraint runs
#-----------------------------------------------------------------------

# Points of a pulse from level "from" to "to" and back, with straight
# edges of the given ramp, whose width between the 50% points is width.
# A pulse narrower than its ramp is a triangle that stops short of "to".
proc tumble::char::pulse_points {start width ramp from to} {
    if {$width >= $ramp} {
        return [list $start $from [expr {$start + $ramp}] $to \
                    [expr {$start + $width}] $to [expr {$start + $width + $ramp}] $from]
    }
    set apex [expr {$from + ($to - $from) * (0.5 + 0.5 * $width / $ramp)}]
    return [list $start $from [expr {$start + ($ramp + $width) / 2.0}] $apex \
                [expr {$start + $ramp + $width}] $from]
}

proc tumble::char::pwl {points} {
    set text {}
    foreach {time value} $points {
        lappend text [number $time]n [number $value]
    }
    return [join $text]
}

# Start of a session of one kind: the stored value is the complement
# of the one edge 1 must take, held by .nodeset, with CLK and D at rest.
proc tumble::char::session_start {kind new} {
    set old [expr {!$new}]
    switch -- $kind {
        setup   {return [list $old 0 $old]}
        hold    {return [list $old 0 $new]}
        high    {return [list $old 0 $new]}
        low     {return [list $old 1 $old]}
        default {error "char: unknown constraint '$kind'"}
    }
}

# Stimulus of one step from the session's start. kind: setup, hold,
# high or low. new: the value edge 1 must store. offset: D's 50% point
# before edge 1's 50% point (setup) or after it (hold), or the width of
# the CLK pulse between its 50% points (high, low), in ns.
proc tumble::char::step_commands {kind new offset data_slew clock_slew corner sequential copies} {
    variable step_ps
    variable settle_after_edge
    set vdd [dict get $corner vdd]
    set clock [string tolower [dict get $sequential clock]]
    set data  [string tolower [dict get $sequential data]]
    set out   [string tolower [dict get $sequential output]]
    set clock_ramp [ramp $clock_slew]
    set data_ramp [ramp $data_slew]
    set v_old [expr {$new ? 0.0 : $vdd}]
    set v_new [expr {$new ? $vdd : 0.0}]

    switch -- $kind {
        setup {
            set middle [expr {max(0.3 + $clock_ramp / 2.0, 0.05 + $data_ramp / 2.0 + $offset)}]
            set data_start [expr {$middle - $offset - $data_ramp / 2.0}]
            set data_points [list 0 $v_old $data_start $v_old \
                                 [expr {$data_start + $data_ramp}] $v_new]
            set edge [expr {$middle - $clock_ramp / 2.0}]
            set clock_points [list 0 0 $edge 0 [expr {$edge + $clock_ramp}] $vdd]
            set busy [expr {$edge + $clock_ramp}]
        }
        hold {
            set middle [expr {max(0.3 + $clock_ramp / 2.0, 0.05 + $data_ramp / 2.0 - $offset)}]
            set data_start [expr {$middle + $offset - $data_ramp / 2.0}]
            set data_points [list 0 $v_new $data_start $v_new \
                                 [expr {$data_start + $data_ramp}] $v_old]
            set edge [expr {$middle - $clock_ramp / 2.0}]
            set clock_points [list 0 0 $edge 0 [expr {$edge + $clock_ramp}] $vdd]
            set busy [expr {max($edge + $clock_ramp, $data_start + $data_ramp)}]
        }
        high {
            set edge 0.3
            set middle [expr {$edge + $clock_ramp / 2.0}]
            set data_points [list 0 $v_new]
            set clock_points [pulse_points $edge $offset $clock_ramp 0 $vdd]
            set busy [expr {max([lindex $clock_points end-1], $edge + $clock_ramp)}]
        }
        low {
            # D moves while CLK is high, then a low pulse
            set data_points [list 0 $v_old 0.1 $v_old [expr {0.1 + $data_ramp}] $v_new]
            set fall [expr {0.3 + $data_ramp}]
            set clock_points [pulse_points $fall $offset $clock_ramp $vdd 0]
            set middle [expr {$fall + $clock_ramp / 2.0 + $offset}]
            set edge [expr {$middle - $clock_ramp / 2.0}]
            set busy [expr {[lindex $clock_points end-1]}]
        }
        default {error "char: unknown constraint '$kind'"}
    }
    set check [expr {$busy + $settle_after_edge}]
    set stop [expr {$check + 0.05}]
    set direction [expr {$new ? "rise" : "fall"}]
    set commands [list \
        "alter @v$clock\[pwl\] = \[ [pwl $clock_points] \]" \
        "alter @v$data\[pwl\] = \[ [pwl $data_points] \]" \
        "tran ${step_ps}p [number $stop]n 0 ${step_ps}p" \
        "meas tran tq when v($out)=[number [expr {$vdd / 2.0}]] $direction=1 from=[number $edge]n"]
    set nodes [storage_nodes $copies]
    foreach node $nodes {
        lappend commands "meas tran v_$node find v(xdut.$node) at=[number $check]n"
    }
    lappend commands "destroy all"
    return [list $commands $middle $nodes]
}

# One step in a session: the measurements that step_outcome reads
proc tumble::char::step_measure {channel commands edge nodes} {
    set values [session_run $channel $commands {tq}]
    set measured [dict create edge [expr {$edge * 1e-9}] copies {}]
    if {[dict exists $values tq]} {
        dict set measured tq [dict get $values tq]
    }
    foreach node $nodes {
        set name [string tolower v_$node]
        if {![dict exists $values $name]} {
            error "char: ngspice printed no value for $name"
        }
        dict set measured copies $node [dict get $values $name]
    }
    return $measured
}

#-----------------------------------------------------------------------
# Constraint job
#-----------------------------------------------------------------------

# Every search of one kind (setup, hold or pulse) of one cell at one
# corner, in one ngspice session. Prints NAME = VALUE lines in ns.
proc tumble::char::constraint_job {job} {
    variable search_steps
    variable first_steps
    variable first_bracket
    variable pulse_bracket
    variable constraint_load
    foreach key {cell ports sequential copies corner netlist kind slews folder} {
        if {![dict exists $job $key]} {
            error "char: constraint job has no $key"
        }
    }
    dict with job {}
    set vdd [dict get $corner vdd]
    set clock [string tolower [dict get $sequential clock]]
    set data  [string tolower [dict get $sequential data]]
    set out   [string tolower [dict get $sequential output]]
    switch -- $kind {
        setup   {set searches {setup}}
        hold    {set searches {hold}}
        pulse   {set searches {high low}}
        default {error "char: unknown constraint job '$kind'"}
    }
    set ::tumble::char::runs 0

    foreach search $searches {
        foreach new {1 0} {
            lassign [session_start $search $new] stored clock_level data_level
            # Gear integration and a tight charge tolerance. With the
            # trapezoidal rule the D source's branch current rings at the
            # sharp end of a narrow clock pulse at the slowest CLK slew, and
            # ngspice stops with "timestep too small".
            set deck [header "$cell $search, D to $new" $netlist $corner]
            lappend deck ".option method=gear chgtol=1e-16" \
                "V$clock $clock 0 PWL(0 [expr {$clock_level ? $vdd : 0}])" \
                "V$data $data 0 PWL(0 [expr {$data_level ? $vdd : 0}])" \
                "CLOAD $out 0 [number $constraint_load]p" "XDUT [string tolower $ports] $cell" \
                [nodeset $sequential $stored $clock_level $data_level $vdd $out] ".end" ""
            set channel [session_open [file join $folder ${search}_$new] [join $deck \n]]
            set bracket [expr {$search in {high low} ? $pulse_bracket : $first_bracket}]

            # Reference clock-to-Q at each clock slew, at the bracket's high end
            foreach clock_slew $slews {
                set generous [lindex $bracket 1]
                lassign [step_commands $search $new $generous [lindex $slews 0] $clock_slew \
                             $corner $sequential $copies] commands middle nodes
                set measured [step_measure $channel $commands $middle $nodes]
                incr ::tumble::char::runs
                if {![dict exists $measured tq]} {
                    error "char: no Q edge in the $search reference run at CLK slew $clock_slew ns"
                }
                set reference($clock_slew) [expr {[dict get $measured tq] - $middle * 1e-9}]
                if {[step_outcome $measured $reference($clock_slew) $new $vdd] ne "pass"} {
                    error "char: the $search reference run at CLK slew $clock_slew ns did not settle"
                }
            }

            # Searches over the grid, each seeded by its neighbour
            set previous ""
            set data_list [expr {$search in {high low} ? [list [lindex $slews 0]] : $slews}]
            for {set i 0} {$i < [llength $data_list]} {incr i} {
                for {set j 0} {$j < [llength $slews]} {incr j} {
                    set data_slew [lindex $data_list $i]
                    set clock_slew [lindex $slews $j]
                    if {$previous eq ""} {
                        lassign $bracket low high
                        set steps $first_steps
                    } else {
                        lassign $previous last last_data last_clock
                        set change [expr {abs([ramp $data_slew] - [ramp $last_data])
                                          + abs([ramp $clock_slew] - [ramp $last_clock])}]
                        lassign [seeded_bracket $last $change] low high
                        if {$search in {high low}} {
                            set low [expr {max($low, 0.0)}]
                        }
                        set steps $search_steps
                    }
                    set simulate [list ::tumble::char::constraint_step $channel $search $new \
                        $data_slew $clock_slew $corner $sequential $copies \
                        $reference($clock_slew) $vdd]
                    set value [bounded_search $simulate $low $high $steps]
                    puts [format "%s_%d_%d_%d = %.6g" $search $new $i $j $value]
                    if {$j == 0} {
                        set row_start [list $value $data_slew $clock_slew]
                    }
                    set previous [list $value $data_slew $clock_slew]
                }
                set previous $row_start
            }
            session_close $channel
        }
    }
    puts "runs = $::tumble::char::runs"
}

proc tumble::char::constraint_step {channel kind new data_slew clock_slew corner sequential copies reference vdd offset} {
    lassign [step_commands $kind $new $offset $data_slew $clock_slew $corner $sequential $copies] \
        commands middle nodes
    incr ::tumble::char::runs
    return [step_outcome [step_measure $channel $commands $middle $nodes] $reference $new $vdd]
}

# Run as a job of the pool: tclsh sequential.tcl JOB
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    source [file join [file dirname [file normalize [info script]]] characterise.tcl]
    if {[catch {
        set handle [open [lindex $::argv 0] r]
        set job [read $handle]
        close $handle
        if {[dict get $job kind] eq "states"} {
            tumble::char::state_job $job
        } else {
            tumble::char::constraint_job $job
        }
    } message]} {
        puts "Error: $message"
        exit 1
    }
}

#-----------------------------------------------------------------------
# Jobs and tables of a flip-flop
#-----------------------------------------------------------------------

proc tumble::char::constraint_slews {} {
    variable constraint_points
    set index [lindex [read_template [kit_liberty] CONSTRAINT_4x4] 0]
    return [lmap point $constraint_points {lindex $index $point}]
}

proc tumble::char::constraint_names {kind count} {
    set names {}
    set searches [expr {$kind eq "pulse" ? {high low} : [list $kind]}]
    set rows [expr {$kind eq "pulse" ? 1 : $count}]
    foreach search $searches {
        foreach new {1 0} {
            for {set i 0} {$i < $rows} {incr i} {
                for {set j 0} {$j < $count} {incr j} {
                    lappend names ${search}_${new}_${i}_$j
                }
            }
        }
    }
    return $names
}

# The D edge that a search constrains: a setup search moves D to the
# new value before the edge, a hold search moves it away after the edge.
proc tumble::char::constraint_edge {kind new} {
    switch -- $kind {
        setup   {return [expr {$new ? "rise" : "fall"}]}
        hold    {return [expr {$new ? "fall" : "rise"}]}
        default {error "char: unknown constraint '$kind'"}
    }
}

# Pool jobs of one flip-flop at one corner
proc tumble::char::sequential_jobs {cell ports sequential corner netlist index base} {
    variable here
    set name [dict get $corner name]
    set grid [expr {[llength [lindex $index 0]] * [llength [lindex $index 1]]}]
    set jobs {}
    lassign [clock_deck $cell $ports $sequential $corner $netlist $index] deck expected
    lappend jobs [dict create key $cell/$name/clock cell $cell corner $name \
        folder [file join $base clock] deck $deck expected $expected runs $grid]
    set folder [file normalize [file join $base states]]
    lappend jobs [dict create key $cell/$name/states cell $cell corner $name \
        folder $folder runs 0 expected [state_names] \
        command [list [info nameofexecutable] [file join $here sequential.tcl] job.dict] \
        input [dict create cell $cell ports $ports sequential $sequential corner $corner \
                   netlist $netlist kind states folder $folder]]
    set slews [constraint_slews]
    foreach kind {setup hold pulse} {
        set folder [file normalize [file join $base $kind]]
        set input [dict create cell $cell ports $ports sequential $sequential \
            copies [dict get $sequential copies] corner $corner netlist $netlist \
            kind $kind slews $slews folder $folder]
        lappend jobs [dict create key $cell/$name/$kind cell $cell corner $name \
            folder $folder input $input runs 0 \
            command [list [info nameofexecutable] [file join $here sequential.tcl] job.dict] \
            expected [concat [constraint_names $kind [llength $slews]] runs]]
    }
    return $jobs
}

# Tables of one flip-flop at one corner from its pool results
proc tumble::char::sequential_tables {description corner index results prefix} {
    set sequential [dict get $description sequential]
    set vdd [dict get $corner vdd]
    set state [state_tables $sequential $corner [dict get $results $prefix/states values]]
    set leakage [dict get $state leakage]
    set clock [clock_tables $sequential $corner $index \
                   [dict get $results $prefix/clock values] $leakage]

    # Constraints in ns: setup and hold 3 by 3, pulse widths over CLK slew
    set slews [constraint_slews]
    set count [llength $slews]
    set constraints [dict create]
    foreach kind {setup hold} {
        set values [dict get $results $prefix/$kind values]
        foreach new {1 0} {
            set direction [constraint_edge $kind $new]
            set table {}
            for {set i 0} {$i < $count} {incr i} {
                for {set j 0} {$j < $count} {incr j} {
                    lappend table [dict get $values ${kind}_${new}_${i}_$j]
                }
            }
            dict set constraints $kind $direction $table
        }
    }
    set values [dict get $results $prefix/pulse values]
    foreach search {high low} {
        set table {}
        for {set j 0} {$j < $count} {incr j} {
            lappend table [max [list [dict get $values ${search}_1_0_$j] \
                                    [dict get $values ${search}_0_0_$j]]]
        }
        dict set constraints $search $table
    }

    set capacitance [dict create [dict get $sequential clock] [dict get $clock capacitance] \
                         [dict get $sequential data] [dict get $state capacitance]]
    return [dict merge [dict filter $description key cell ports inputs outputs functions \
                            sequential area] \
                [dict create corner $corner index $index leakage $leakage arcs {} \
                     clock [dict get $clock tables] capacitance $capacitance \
                     constraint_index $slews constraints $constraints]]
}
