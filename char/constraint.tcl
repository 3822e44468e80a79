#-----------------------------------------------------------------------
# constraint.tcl        setup, hold, recovery, removal and pulse steps
#-----------------------------------------------------------------------

package require Tcl 8.6

namespace eval tumble::char {

    # Constraint tables: first, a middle and the last point of the
    # kit's CONSTRAINT_4x4 index
    variable constraint_points {0 1 3}

    # A step passes when Q reaches its value within this share of the
    # reference clock-to-Q, and every copy has settled
    variable clock_to_q_share   1.10

    # Load of every constraint run
    variable constraint_load    0.0234

    # First edge of a step, and the time after its last edge at which
    # the copies are read
    variable lead               0.1
    variable settle_after_edge  0.8

    # A removal step fails once Q rises above this share of VDD
    variable removal_share      0.10

    # A pushout within this share of the reference gives no figure
    variable flat_pushout       0.01

    # Asserted start: RN's falling 50% point from CLK's falling one, over
    # first to last by step (ns), and the levels read this long after RN
    # is low
    variable assert_window      {0.0 0.3 0.01}
    variable assert_settle      1.0
}

#-----------------------------------------------------------------------
# Outcome of a step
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

# Outcome of one removal step: Q must stay in reset, never above the
# removal share of VDD after the clock edge, and every copy must still
# hold the reset value when the step is read.
proc tumble::char::removal_outcome {measured vdd} {
    variable removal_share
    variable settled_share
    foreach key {qmax copies} {
        if {![dict exists $measured $key]} {
            error "char: a removal step has no $key measurement"
        }
    }
    set qmax [dict get $measured qmax]
    if {![finite $qmax]} {
        error "char: Q maximum '$qmax' is no number"
    }
    set outcome pass
    if {$qmax > $removal_share * $vdd} {
        set outcome fail
    }
    dict for {node value} [dict get $measured copies] {
        if {![finite $value]} {
            error "char: $node = '$value' is no number"
        }
        set level [expr {[string match m_* $node] ? 1 : 0}]
        if {abs($value - $level * $vdd) > $settled_share * $vdd} {
            set outcome fail
        }
    }
    return $outcome
}

# Outcome of a step of any search
proc tumble::char::judge {search measured reference new vdd} {
    if {$search eq "removal"} {
        return [removal_outcome $measured $vdd]
    }
    return [step_outcome $measured $reference $new $vdd]
}

# Outcome of a step and its figure. Near a setup or hold limit Q's
# pushout p against the reference grows roughly as 1 + a / (offset - t0),
# so 1 / (p - 1) runs nearly straight in the offset. The figure is
# 1 / (share - 1) less that, positive on the failing side and 0 at the
# limit. For removal it is Q's rise beyond its share of VDD, where Q
# rises by more than flat_pushout of VDD and less than half of it. A step
# where Q never crossed or a copy did not settle has none, and so has one
# whose pushout is flat, within flat_pushout of the reference.
proc tumble::char::assess {search measured reference new vdd} {
    variable clock_to_q_share
    variable removal_share
    variable flat_pushout
    set outcome [judge $search $measured $reference $new $vdd]
    if {$search ne "removal" && ![dict exists $measured tq]} {
        return [list $outcome ""]
    }
    if {![copies_settled $measured [expr {$search eq "removal" ? 0 : $new}] $vdd]} {
        return [list $outcome ""]
    }
    if {$search eq "removal"} {
        set rise [expr {[dict get $measured qmax] / $vdd}]
        if {$rise < $flat_pushout || $rise > 0.5} {
            return [list $outcome ""]
        }
        return [list $outcome [expr {$rise - $removal_share}]]
    }
    set pushout [expr {([dict get $measured tq] - [dict get $measured edge]) / $reference}]
    if {$pushout < 1.0 + $flat_pushout} {
        return [list $outcome ""]
    }
    return [list $outcome [expr {1.0 / ($clock_to_q_share - 1.0) - 1.0 / ($pushout - 1.0)}]]
}

# Every copy's master and slave within the settling band of the value
# stored: masters hold its complement
proc tumble::char::copies_settled {measured expected vdd} {
    variable settled_share
    dict for {node value} [dict get $measured copies] {
        set level [expr {[string match m_* $node] ? !$expected : $expected}]
        if {abs($value - $level * $vdd) > $settled_share * $vdd} {
            return 0
        }
    }
    return 1
}

#-----------------------------------------------------------------------
# Stimulus of a step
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

# Start of a session of one search as {stored CLK D RN}: the stored
# value is the complement of the one edge 1 must take, held by .nodeset,
# with CLK and D at rest. Recovery and removal start in reset with D at
# 1, and an RN pulse from a stored 1 with CLK and D both low or both
# high.
proc tumble::char::session_start {kind new} {
    set old [expr {!$new}]
    switch -- $kind {
        setup     {return [list $old 0 $old 1]}
        hold      {return [list $old 0 $new 1]}
        high      {return [list $old 0 $new 1]}
        low       {return [list $old 1 $old 1]}
        recovery  -
        removal   {return [list 0 0 1 0]}
        reset_low {return [list 1 0 0 1]}
        reset_low_high {return [list 1 1 1 1]}
        default   {error "char: unknown constraint '$kind'"}
    }
}

# Searches of a constraint job, and the values that each search takes
proc tumble::char::job_searches {kind} {
    switch -- $kind {
        setup       {return {setup}}
        hold        {return {hold}}
        pulse       {return {high low}}
        recovery    {return {recovery}}
        removal     {return {removal}}
        reset_pulse {return {reset_low reset_low_high}}
        default     {error "char: unknown constraint job '$kind'"}
    }
}

proc tumble::char::search_values {search} {
    switch -- $search {
        recovery  {return {1}}
        removal   -
        reset_low -
        reset_low_high {return {0}}
        default   {return {1 0}}
    }
}

# Pulse searches run over one slew, the others over a grid of two
proc tumble::char::pulse_search {search} {
    return [expr {$search in {high low reset_low reset_low_high}}]
}

# Stimulus of one step from the session's start. kind: setup, hold,
# high, low, recovery, removal, reset_low or reset_low_high (the RN
# pulse with CLK low or high). new: the value edge 1 must
# store, or the value Q must hold or take under reset. offset: D's or
# RN's 50% point before edge 1's 50% point (setup, recovery) or after it
# (hold, removal), or the width of the CLK or RN pulse between its 50%
# points (high, low and the RN pulses), in ns. data_slew is RN's slew in
# recovery and removal, and clock_slew RN's in the RN pulses.
proc tumble::char::step_commands {kind new offset data_slew clock_slew corner sequential copies} {
    variable step_ps
    variable settle_after_edge
    variable lead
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
            set middle [expr {max($lead + $clock_ramp / 2.0, 0.05 + $data_ramp / 2.0 + $offset)}]
            set data_start [expr {$middle - $offset - $data_ramp / 2.0}]
            set data_points [list 0 $v_old $data_start $v_old \
                                 [expr {$data_start + $data_ramp}] $v_new]
            set edge [expr {$middle - $clock_ramp / 2.0}]
            set clock_points [list 0 0 $edge 0 [expr {$edge + $clock_ramp}] $vdd]
            set busy [expr {$edge + $clock_ramp}]
        }
        hold {
            set middle [expr {max($lead + $clock_ramp / 2.0, 0.05 + $data_ramp / 2.0 - $offset)}]
            set data_start [expr {$middle + $offset - $data_ramp / 2.0}]
            set data_points [list 0 $v_new $data_start $v_new \
                                 [expr {$data_start + $data_ramp}] $v_old]
            set edge [expr {$middle - $clock_ramp / 2.0}]
            set clock_points [list 0 0 $edge 0 [expr {$edge + $clock_ramp}] $vdd]
            set busy [expr {max($edge + $clock_ramp, $data_start + $data_ramp)}]
        }
        high {
            set edge $lead
            set middle [expr {$edge + $clock_ramp / 2.0}]
            set data_points [list 0 $v_new]
            set clock_points [pulse_points $edge $offset $clock_ramp 0 $vdd]
            set busy [expr {max([lindex $clock_points end-1], $edge + $clock_ramp)}]
        }
        low {
            # D moves while CLK is high, then a low pulse
            set data_points [list 0 $v_old 0.1 $v_old [expr {0.1 + $data_ramp}] $v_new]
            set fall [expr {0.1 + $data_ramp + $lead}]
            set clock_points [pulse_points $fall $offset $clock_ramp $vdd 0]
            set middle [expr {$fall + $clock_ramp / 2.0 + $offset}]
            set edge [expr {$middle - $clock_ramp / 2.0}]
            set busy [expr {[lindex $clock_points end-1]}]
        }
        recovery {
            set middle [expr {max($lead + $clock_ramp / 2.0, 0.05 + $data_ramp / 2.0 + $offset)}]
            set reset_start [expr {$middle - $offset - $data_ramp / 2.0}]
            set reset_points [list 0 0 $reset_start 0 [expr {$reset_start + $data_ramp}] $vdd]
            set data_points [list 0 $vdd]
            set edge [expr {$middle - $clock_ramp / 2.0}]
            set clock_points [list 0 0 $edge 0 [expr {$edge + $clock_ramp}] $vdd]
            set busy [expr {$edge + $clock_ramp}]
        }
        removal {
            set middle [expr {max($lead + $clock_ramp / 2.0, 0.05 + $data_ramp / 2.0 - $offset)}]
            set reset_start [expr {$middle + $offset - $data_ramp / 2.0}]
            set reset_points [list 0 0 $reset_start 0 [expr {$reset_start + $data_ramp}] $vdd]
            set data_points [list 0 $vdd]
            set edge [expr {$middle - $clock_ramp / 2.0}]
            set clock_points [list 0 0 $edge 0 [expr {$edge + $clock_ramp}] $vdd]
            set busy [expr {max($edge + $clock_ramp, $reset_start + $data_ramp)}]
        }
        reset_low - reset_low_high {
            set edge $lead
            set middle [expr {$edge + $clock_ramp / 2.0}]
            set reset_points [pulse_points $edge $offset $clock_ramp $vdd 0]
            set level [expr {$kind eq "reset_low" ? 0 : $vdd}]
            set data_points [list 0 $level]
            set clock_points [list 0 $level]
            set busy [lindex $reset_points end-1]
        }
        default {error "char: unknown constraint '$kind'"}
    }
    set check [expr {$busy + $settle_after_edge}]
    set stop [expr {$check + 0.05}]
    set direction [expr {$new ? "rise" : "fall"}]
    set commands [list \
        "alter @v$clock\[pwl\] = \[ [pwl $clock_points] \]" \
        "alter @v$data\[pwl\] = \[ [pwl $data_points] \]"]
    if {[info exists reset_points]} {
        set reset [string tolower [dict get $sequential reset]]
        lappend commands "alter @v$reset\[pwl\] = \[ [pwl $reset_points] \]"
    }
    lappend commands "tran ${step_ps}p [number $stop]n 0 ${step_ps}p"
    if {$kind eq "removal"} {
        lappend commands "meas tran qmax max v($out) from=[number $edge]n to=[number $check]n"
    } else {
        lappend commands \
            "meas tran tq when v($out)=[number [expr {$vdd / 2.0}]] $direction=1 from=[number $edge]n"
    }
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
    foreach name {tq qmax} {
        if {[dict exists $values $name]} {
            dict set measured $name [dict get $values $name]
        }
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
# Session starts
#-----------------------------------------------------------------------

# Deck of a constraint session without its initial state. Gear
# integration and a tight charge tolerance: with the trapezoidal rule
# the D source's branch current rings at the sharp end of a narrow clock
# pulse at the slowest CLK slew, and ngspice stops with "timestep too
# small".
proc tumble::char::constraint_deck {title cell ports sequential corner netlist clock_level data_level reset_level} {
    variable constraint_load
    set vdd [dict get $corner vdd]
    set clock [string tolower [dict get $sequential clock]]
    set data  [string tolower [dict get $sequential data]]
    set out   [string tolower [dict get $sequential output]]
    set deck [header $title $netlist $corner]
    lappend deck ".option method=gear chgtol=1e-16" \
        "V$clock $clock 0 PWL(0 [expr {$clock_level ? $vdd : 0}])" \
        "V$data $data 0 PWL(0 [expr {$data_level ? $vdd : 0}])" \
        [reset_source $sequential $vdd $reset_level] \
        "CLOAD $out 0 [number $constraint_load]p" "XDUT [string tolower $ports] $cell"
    return $deck
}

# Nets of a subcircuit that are not its ports, from its element lines
proc tumble::char::inner_nets {path cell} {
    set text [regsub -all {\n\+} [read_file $path] " "]
    set ports ""
    set nets {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {$words eq ""} continue
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set ports [lrange $words 2 end]
            set inside 1
            continue
        }
        if {!$inside} continue
        if {$first eq ".ends"} {
            return [lsort $nets]
        }
        switch -- [string index $first 0] {
            x - m   {set terminals [lrange $words 1 4]}
            c - r   {set terminals [lrange $words 1 2]}
            *       {continue}
            default {error "char: element '[lindex $words 0]' of $cell in $path is not known"}
        }
        foreach net $terminals {
            if {$net ni $ports && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    error "char: $path holds no complete subcircuit $cell"
}

# Levels of every inner net and Q once the stored value has been clocked
# in and CLK, D and RN have come to the session's start. With CLK low
# some series nodes of the clocked stages float, and an operating point
# leaves them where no clocked cycle does: the master keeper's pull-up
# node sat near VDD, and the setup of a falling D came out 20% short.
proc tumble::char::clocked_start {folder cell ports sequential corner netlist start} {
    variable step_ps
    variable lead
    variable settle_after_edge
    lassign $start stored clock_level data_level reset_level
    set vdd [dict get $corner vdd]
    set clock [string tolower [dict get $sequential clock]]
    set data  [string tolower [dict get $sequential data]]
    set out   [string tolower [dict get $sequential output]]
    set level(0) 0.0
    set level(1) $vdd

    # CLK rises with D at the stored value, then falls unless the session
    # starts with CLK high, and D moves to its start once CLK rests
    set ramp 0.05
    set high 0.5
    set clock_points [list 0 0 $lead 0 [expr {$lead + $ramp}] $vdd]
    set rest [expr {$lead + $ramp + $high}]
    if {!$clock_level} {
        lappend clock_points $rest $vdd [expr {$rest + $ramp}] 0
    }
    set moved [expr {$rest + $ramp + 0.1}]
    set data_points [list 0 $level($stored) $moved $level($stored) \
                         [expr {$moved + $ramp}] $level($data_level)]
    set stop [expr {$moved + $ramp + $settle_after_edge}]

    set deck [constraint_deck "$cell clocked start" $cell $ports $sequential $corner $netlist \
                  0 $stored $reset_level]
    lappend deck [nodeset $sequential $stored 0 $stored $vdd $out] ".end" ""
    set channel [session_open $folder [join $deck \n]]
    set nets [inner_nets $netlist $cell]
    set commands [list \
        "alter @v$clock\[pwl\] = \[ [pwl $clock_points] \]" \
        "alter @v$data\[pwl\] = \[ [pwl $data_points] \]" \
        "tran ${step_ps}p [number [expr {$stop + 0.05}]]n 0 ${step_ps}p" \
        {*}[level_commands $nets $out $stop] "destroy all"]
    set values [session_run $channel $commands]
    session_close $channel
    return [start_levels $values $nets $out $cell "clocked start" $level($stored) $vdd]
}

# Levels of every inner net and Q in reset, after a 1 clocked in with
# RN high and D = 1 and RN falling at each offset of the window after
# CLK falls, all edges at slew. The run that leaves the master keeper's
# n stack lowest is kept, because the keeper sets m latest from there.
proc tumble::char::asserted_start {folder cell ports sequential corner netlist slew} {
    variable step_ps
    variable lead
    variable assert_window
    variable assert_settle
    set vdd [dict get $corner vdd]
    set clock [string tolower [dict get $sequential clock]]
    set reset [string tolower [dict get $sequential reset]]
    set out   [string tolower [dict get $sequential output]]
    set ramp [ramp $slew]
    set high 0.5

    set deck [constraint_deck "$cell asserted start" $cell $ports $sequential $corner $netlist \
                  0 1 1]
    lappend deck [nodeset $sequential 1 0 1 $vdd $out] ".end" ""
    set channel [session_open $folder [join $deck \n]]
    set nets [inner_nets $netlist $cell]

    # One run for each offset
    set fall [expr {$lead + $ramp + $high}]
    set clock_points [list 0 0 $lead 0 [expr {$lead + $ramp}] $vdd $fall $vdd \
                          [expr {$fall + $ramp}] 0]
    set candidates {}
    foreach offset [window_offsets $assert_window] {
        set edge [expr {$fall + $offset}]
        set read [expr {$edge + $ramp + $assert_settle}]
        set commands [list \
            "alter @v$clock\[pwl\] = \[ [pwl $clock_points] \]" \
            "alter @v$reset\[pwl\] = \[ [pwl [list 0 $vdd $edge $vdd [expr {$edge + $ramp}] 0]] \]" \
            "tran ${step_ps}p [number [expr {$read + 0.05}]]n 0 ${step_ps}p" \
            {*}[level_commands $nets $out $read] "destroy all"]
        set values [session_run $channel $commands]
        lappend candidates [list $offset \
            [start_levels $values $nets $out $cell "asserted start" 0.0 $vdd]]
    }
    session_close $channel
    return [lindex [lowest_start $candidates [keeper_stack [dict get $sequential copies]]] 1]
}

# Offsets of a window {first last step}, counted in steps
proc tumble::char::window_offsets {window} {
    lassign $window first last step
    set count [expr {int(round(($last - $first) / $step))}]
    set offsets {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend offsets [expr {$first + $k * $step}]
    }
    return $offsets
}

# Series nodes of each copy's master keeper n stack
proc tumble::char::keeper_stack {copies} {
    set nets {}
    foreach copy $copies {
        lappend nets master_keep_${copy}_n master_keep_${copy}_r
    }
    return $nets
}

# The candidate {offset levels} whose lowest stack net lies lowest, the
# first of equals. One at either end of the window is an error, because
# a lower one may lie past it.
proc tumble::char::lowest_start {candidates nets} {
    if {[llength $candidates] < 3} {
        error "char: the asserted start has [llength $candidates] offsets, fewer than 3"
    }
    set best ""
    set index 0
    foreach candidate $candidates {
        lassign $candidate offset levels
        set lowest ""
        foreach net $nets {
            if {![dict exists $levels $net] || ![finite [dict get $levels $net]]} {
                error "char: the asserted start at offset $offset ns has no level of $net"
            }
            set value [dict get $levels $net]
            if {$lowest eq "" || $value < $lowest} {
                set lowest $value
            }
        }
        if {$best eq "" || $lowest < $best_level} {
            set best $index
            set best_level $lowest
        }
        incr index
    }
    if {$best == 0 || $best == [llength $candidates] - 1} {
        error "char: the asserted start is lowest at the end of its window,\
            offset [lindex $candidates $best 0] ns"
    }
    return [lindex $candidates $best]
}

# Measurements level_N of every inner net and then Q at a time in ns
proc tumble::char::level_commands {nets out at} {
    set commands {}
    set index 0
    foreach net [concat $nets [list $out]] {
        set probe [expr {$net eq $out ? $out : "xdut.$net"}]
        lappend commands "meas tran level_[incr index] find v($probe) at=[number $at]n"
    }
    return $commands
}

# Levels by net from the printed level_N values, Q checked against the
# stored value
proc tumble::char::start_levels {values nets out cell start stored vdd} {
    set levels [dict create]
    set index 0
    foreach net [concat $nets [list $out]] {
        set name level_[incr index]
        if {![dict exists $values $name] || ![finite [dict get $values $name]]} {
            error "char: the $start of $cell printed no level of $net"
        }
        dict set levels $net [dict get $values $name]
    }
    set q [dict get $levels $out]
    if {abs($q - $stored) > 0.1 * $vdd} {
        error "char: the $start of $cell left Q at [format %.3f $q] V, not at [format %.3f $stored] V"
    }
    return $levels
}

# .ic of every net at its level, the output at the top level
proc tumble::char::initial_conditions {levels out} {
    set terms {}
    dict for {net value} $levels {
        set node [expr {$net eq $out ? $out : "xdut.$net"}]
        lappend terms "v($node)=[format %.6g $value]"
    }
    return ".ic [join $terms]"
}

#-----------------------------------------------------------------------
# Constraint job
#-----------------------------------------------------------------------

# Every search of one kind (setup, hold, pulse, recovery, removal or
# reset_pulse) of one cell at one corner, with an ngspice session for
# each search and value. Prints NAME = VALUE lines in ns.
proc tumble::char::constraint_job {job} {
    variable first_bracket
    variable pulse_bracket
    variable first_seed
    variable first_resolution
    variable resolution
    variable step_limit
    variable constraint_load
    variable assert_window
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
    set searches [job_searches $kind]
    set ::tumble::char::runs 0

    foreach search $searches {
        foreach new [search_values $search] {
            lassign [session_start $search $new] stored clock_level data_level reset_level
            # Removal from the asserted start, every other search from a
            # clocked start
            set start [list $stored $clock_level $data_level $reset_level]
            set start_folder [file join $folder ${search}_${new}_start]
            if {$search eq "removal"} {
                set levels [asserted_start $start_folder $cell $ports $sequential $corner \
                                $netlist [lindex $slews 0]]
            } else {
                set levels [clocked_start $start_folder $cell $ports $sequential $corner \
                                $netlist $start]
            }
            incr ::tumble::char::runs [expr {$search eq "removal" ?
                [llength [window_offsets $assert_window]] : 1}]
            set deck [constraint_deck "$cell $search, D to $new" $cell $ports $sequential \
                          $corner $netlist $clock_level $data_level $reset_level]
            lappend deck [initial_conditions $levels $out] ".end" ""
            set channel [session_open [file join $folder ${search}_$new] [join $deck \n]]
            set bracket [expr {[pulse_search $search] ? $pulse_bracket : $first_bracket}]

            # Reference clock-to-Q (RN to Q in reset_low) at each slew,
            # one ramp past the bracket's high end, where the edge is clean
            # at the slowest slew too. Removal has none, as Q must not move.
            foreach clock_slew $slews {
                set generous [expr {[lindex $bracket 1] + [ramp $clock_slew]}]
                lassign [step_commands $search $new $generous [lindex $slews 0] $clock_slew \
                             $corner $sequential $copies] commands middle nodes
                set measured [step_measure $channel $commands $middle $nodes]
                incr ::tumble::char::runs
                set reference($clock_slew) ""
                if {$search ne "removal"} {
                    if {![dict exists $measured tq]} {
                        error "char: no Q edge in the $search reference run at slew $clock_slew ns"
                    }
                    set reference($clock_slew) [expr {[dict get $measured tq] - $middle * 1e-9}]
                }
                if {[judge $search $measured $reference($clock_slew) $new $vdd] ne "pass"} {
                    error "char: the $search reference run at slew $clock_slew ns did not pass"
                }
            }

            # Searches over the grid, each seeded from the points found
            set data_list [expr {[pulse_search $search] ? [list [lindex $slews 0]] : $slews}]
            set found [dict create]
            set slope ""
            for {set i 0} {$i < [llength $data_list]} {incr i} {
                for {set j 0} {$j < [llength $slews]} {incr j} {
                    set data_slew [lindex $data_list $i]
                    set clock_slew [lindex $slews $j]
                    set finest $resolution
                    if {$i == 0 && $j == 0} {
                        lassign $bracket low high
                        lassign [dict get $first_seed $search] seed step
                        set finest $first_resolution
                    } else {
                        lassign [grid_seed $found $i $j $data_list $slews] seed change
                        lassign [seeded_bracket $seed $change] low high
                        if {[pulse_search $search]} {
                            set low [expr {max($low, 0.0)}]
                        }
                        set step [seeded_step $change]
                    }
                    set simulate [list ::tumble::char::constraint_step $channel $search $new \
                        $data_slew $clock_slew $corner $sequential $copies \
                        $reference($clock_slew) $vdd]
                    lassign [pushout_search $simulate $low $high $seed $step $finest \
                                 $step_limit $slope] value found_slope
                    if {$found_slope ne ""} {
                        set slope $found_slope
                    }
                    puts [format "%s_%d_%d_%d = %.6g" $search $new $i $j $value]
                    dict set found $i,$j $value
                }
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
    return [assess $kind [step_measure $channel $commands $middle $nodes] $reference $new $vdd]
}

#-----------------------------------------------------------------------
# Tables of constraints
#-----------------------------------------------------------------------

proc tumble::char::constraint_slews {} {
    variable constraint_points
    set index [lindex [read_template [kit_liberty] CONSTRAINT_4x4] 0]
    return [lmap point $constraint_points {lindex $index $point}]
}

# Most runs of a constraint job: the reference runs and every grid
# point's step limit, for each search and value
proc tumble::char::constraint_limit {kind count} {
    variable step_limit
    set runs 0
    foreach search [job_searches $kind] {
        set points [expr {[pulse_search $search] ? $count : $count * $count}]
        incr runs [expr {[llength [search_values $search]] * ($count + $points * $step_limit)}]
    }
    return $runs
}

proc tumble::char::constraint_names {kind count} {
    set names {}
    foreach search [job_searches $kind] {
        set rows [expr {[pulse_search $search] ? 1 : $count}]
        foreach new [search_values $search] {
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
