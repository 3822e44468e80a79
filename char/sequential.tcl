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
    variable search_steps       6
    variable first_steps        9
    variable first_bracket      {-0.5 1.0}
    variable pulse_bracket      {0.02 3.0}
    variable seed_span          0.15
    variable seed_span_per_ramp 0.45

    # A step passes when Q reaches its value within this share of the
    # reference clock-to-Q, and every copy has settled
    variable clock_to_q_share   1.10

    # D edge of the clock-to-Q runs, and the load of every constraint run
    variable data_ramp          0.05
    variable constraint_load    0.0234

    # First edge of a step, and the time after its last edge at which
    # the copies are read
    variable lead               0.1
    variable settle_after_edge  0.8

    # A removal step fails once Q rises above this share of VDD
    variable removal_share      0.10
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

# Source of the reset pin at a level (1 inactive), or nothing for a
# flip-flop without reset. A PWL source can be altered in a session.
proc tumble::char::reset_source {sequential vdd {level 1}} {
    if {![dict exists $sequential reset]} {
        return ""
    }
    set reset [string tolower [dict get $sequential reset]]
    return "V$reset $reset 0 PWL(0 [expr {$level ? $vdd : 0}])"
}

#-----------------------------------------------------------------------
# Clock-to-Q deck
#-----------------------------------------------------------------------

# Rising CLK edges from a stored 0 (set by .nodeset): edge 0 keeps Q at
# 0 (the clock pin's charge and passive energy, rise and fall), edge 1
# takes D = 1 (Q rises), edge 2 takes D = 0 (Q falls). Each edge owns a
# window W from its start; CLK then falls for a low phase L in which D
# moves once the falling edge has settled. Q does not move on edge 0,
# so it runs only in the first load column and in that of the quoted
# capacitance; elsewhere D rises before edge 1.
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
        [reset_source $sequential $vdd] \
        "XDUT [string tolower $ports] $cell" [nodeset $sequential 0 0 0 $vdd $out]
    lappend lines "" ".control" "set num_threads=1"
    set expected {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            set slew [lindex $slews $i]
            set load [lindex $loads $j]
            lassign [clock_timing $slew $load] ramp window phase period
            set passive [passive_column $j]
            if {$passive} {
                set edge0 $start_ns
                set edge1 [expr {$edge0 + $period}]
                set data_rise [expr {$edge0 + $window + $ramp + 0.5}]
            } else {
                set data_rise $start_ns
                set edge1 [expr {$data_rise + $data_ramp + 0.5}]
            }
            set data_fall [expr {$edge1 + $window + $ramp + 0.5}]
            set stop [expr {$edge1 + $period + $window + $start_ns}]
            set tag "${i}_$j"
            lappend lines "" "* slew $slew ns, load $load pF" \
                "alter cload = [number $load]p" \
                "alter @v$clock\[pulse\] = \[ 0 $vdd [number [expr {$passive ? $edge0 : $edge1}]]n [number $ramp]n [number $ramp]n [number [expr {$window - $ramp}]]n [number $period]n \]" \
                "alter @v$data\[pulse\] = \[ 0 $vdd [number $data_rise]n [number $data_ramp]n [number $data_ramp]n [number [expr {$data_fall - $data_rise - $data_ramp}]]n [number [expr {10 * $period}]]n \]" \
                "tran ${step_ps}p [number $stop]n 0 ${step_ps}p"
            foreach edge {1 2} direction {rise fall} {
                set from [expr {$edge1 + ($edge - 1) * $period}]
                set to [expr {$from + $window}]
                set name "${tag}_$edge"
                set edge_count [expr {$passive ? $edge + 1 : $edge}]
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
            if {$passive} {
                set fall [expr {$edge0 + $window}]
                set settled [expr {$fall + $ramp + 0.5}]
                lappend lines \
                    "meas tran c_${tag}_rise integ i(v$clock) from=[number $edge0]n to=[number $fall]n" \
                    "meas tran c_${tag}_fall integ i(v$clock) from=[number $fall]n to=[number $settled]n" \
                    "meas tran p_${tag}_rise integ i(vdd) from=[number $edge0]n to=[number $fall]n" \
                    "meas tran p_${tag}_fall integ i(vdd) from=[number $fall]n to=[number $settled]n" \
                    "meas tran e_${tag}_0 find v($out) at=[number $settled]n"
                lappend expected c_${tag}_rise c_${tag}_fall p_${tag}_rise p_${tag}_fall e_${tag}_0
            }
            lappend lines "destroy all"
        }
    }
    lappend lines "" ".endc" ".end" ""
    return [list [join $lines \n] $expected]
}

# One run per grid point of RN slew and load, from a stored 1 with CLK
# at the given level and D at 0: RN falls (Q falls), holds for the
# window W and rises again, and Q must stay at 0 after it. With CLK low
# the slave keeper clears s; with CLK high the master keeper sets m and
# the open slave passes it, which is the slower path.
proc tumble::char::reset_deck {cell ports sequential corner netlist index clock_level} {
    variable step_ps
    variable start_ns
    variable delay_threshold
    variable slew_low
    variable slew_high
    lassign $index slews loads
    set vdd [dict get $corner vdd]
    set clock [string tolower [dict get $sequential clock]]
    set data  [string tolower [dict get $sequential data]]
    set reset [string tolower [dict get $sequential reset]]
    set out   [string tolower [dict get $sequential output]]
    set middle [expr {$delay_threshold * $vdd}]
    set low    [expr {$slew_low * $vdd}]
    set high   [expr {$slew_high * $vdd}]

    set lines [header "$cell reset to [dict get $sequential output], CLK $clock_level" \
                   $netlist $corner]
    lappend lines "V$clock $clock 0 [expr {$clock_level ? $vdd : 0}]" "V$data $data 0 0" \
        "V$reset $reset 0 $vdd" "CLOAD $out 0 1f" "XDUT [string tolower $ports] $cell" \
        [nodeset $sequential 1 $clock_level 0 $vdd $out]
    lappend lines "" ".control" "set num_threads=1"
    set expected {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            set slew [lindex $slews $i]
            set load [lindex $loads $j]
            set ramp [ramp $slew]
            set window [window $slew $load]
            set from $start_ns
            set to [expr {$from + $window}]
            set settled [expr {$to + $ramp + 0.5}]
            set tag "${i}_$j"
            lappend lines "" "* slew $slew ns, load $load pF" \
                "alter cload = [number $load]p" \
                "alter @v$reset\[pulse\] = \[ $vdd 0 [number $from]n [number $ramp]n [number $ramp]n [number [expr {$window - $ramp}]]n [number [expr {10 * $window}]]n \]" \
                "tran ${step_ps}p [number [expr {$settled + 0.05}]]n 0 ${step_ps}p" \
                "meas tran d_$tag trig v($reset) val=[number $middle] fall=1 targ v($out) val=[number $middle] fall=1" \
                "meas tran t_$tag trig v($out) val=[number $high] fall=1 targ v($out) val=[number $low] fall=1" \
                "meas tran q_$tag integ i(vdd) from=[number $from]n to=[number $to]n" \
                "meas tran b_$tag find v($out) at=[number $from]n" \
                "meas tran e_$tag find v($out) at=[number $to]n" \
                "meas tran r_$tag find v($out) at=[number $settled]n" \
                "meas tran c_${tag}_fall integ i(v$reset) from=[number $from]n to=[number $to]n" \
                "meas tran c_${tag}_rise integ i(v$reset) from=[number $to]n to=[number $settled]n" \
                "destroy all"
            foreach kind {d t q b e r} {
                lappend expected ${kind}_$tag
            }
            lappend expected c_${tag}_fall c_${tag}_rise
        }
    }
    lappend lines "" ".endc" ".end" ""
    return [list [join $lines \n] $expected]
}

# Tables of the reset arc: delay, slew and energy of the Q fall, each
# grid point from the slower of the CLK levels, and the reset pin's
# charge. measured holds the values of each CLK level.
proc tumble::char::reset_tables {sequential corner index measured leakage} {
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
            set tag "${i}_$j"
            set window [expr {[window [lindex $slews $i] [lindex $loads $j]] * 1e-9}]
            set slowest ""
            dict for {clock_level values} $measured {
                foreach kind {d t q b e r} {
                    set $kind [dict get $values ${kind}_$tag]
                }
                if {abs($b - $vdd) > $settled_share * $vdd || abs($e) > $settled_share * $vdd
                    || abs($r) > $settled_share * $vdd} {
                    error "char: $output did not fall and stay at 0 under reset at slew\
                        [lindex $slews $i] ns, load [lindex $loads $j] pF, CLK $clock_level"
                }
                if {$d <= 0 || $t <= 0} {
                    error "char: negative reset delay or slew at slew\
                        [lindex $slews $i] ns, load [lindex $loads $j] pF, CLK $clock_level"
                }
                if {$slowest eq "" || $d > [lindex $slowest 0]} {
                    set slowest [list $d $t $q]
                }
                foreach direction {rise fall} {
                    set c [dict get $values c_${tag}_$direction]
                    dict lappend charge $direction [expr {($direction eq "rise" ? -$c : $c) / $vdd}]
                }
            }
            lassign $slowest d t q
            dict lappend tables cell_fall [expr {$d * 1e9}]
            dict lappend tables fall_transition [expr {$t * 1e9}]
            dict lappend tables fall_power [expr {(-$vdd * $q - $leak_watts * $window) * 1e12}]
        }
    }
    lassign $capacitance_point ci cj
    set count [dict size $measured]
    set quoted [expr {($ci * [llength $loads] + $cj) * $count}]
    set pin [dict create]
    foreach direction {rise fall} {
        set values [dict get $charge $direction]
        dict set pin $direction [expr {[mean [lrange $values $quoted [expr {$quoted + $count - 1}]]] * 1e12}]
        dict set pin ${direction}_range [list [expr {[min $values] * 1e12}] \
                                             [expr {[max $values] * 1e12}]]
    }
    return [dict create tables $tables capacitance $pin]
}

# Load columns that run the passive edge 0
proc tumble::char::passive_column {j} {
    variable capacitance_point
    return [expr {$j == 0 || $j == [lindex $capacitance_point 1]}]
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
    set charge [dict create rise {} fall {}]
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
            if {![passive_column $j]} {
                continue
            }
            if {abs([dict get $measured e_${i}_${j}_0]) > $settled_share * $vdd} {
                error "char: $output moved on the CLK edge that keeps it at 0"
            }
            foreach direction {rise fall} span [list $window $settle] {
                set c [dict get $measured c_${i}_${j}_$direction]
                dict set charge $direction $i,$j [expr {($direction eq "rise" ? -$c : $c) / $vdd}]
                if {$j == 0} {
                    set p [dict get $measured p_${i}_${j}_$direction]
                    dict lappend tables passive_$direction \
                        [expr {(-$vdd * $p - $leak_watts * $span) * 1e12}]
                }
            }
        }
    }
    lassign $capacitance_point ci cj
    set pin [dict create]
    foreach direction {rise fall} {
        set values [dict values [dict get $charge $direction]]
        dict set pin $direction [expr {[dict get $charge $direction $ci,$cj] * 1e12}]
        dict set pin ${direction}_range [list [expr {[min $values] * 1e12}] \
                                             [expr {[max $values] * 1e12}]]
    }
    return [dict create tables $tables capacitance $pin]
}

#-----------------------------------------------------------------------
# Leakage and data pin
#-----------------------------------------------------------------------

# States as {stored CLK D RN}; with CLK high the stored value may differ
# from D, because D can move after the edge. A flip-flop with reset
# adds the four states held in reset, which store 0.
proc tumble::char::flop_states {sequential} {
    set states {}
    foreach stored {0 1} {
        foreach clock_level {0 1} {
            foreach data_level {0 1} {
                lappend states [list $stored $clock_level $data_level 1]
            }
        }
    }
    if {[dict exists $sequential reset]} {
        foreach clock_level {0 1} {
            foreach data_level {0 1} {
                lappend states [list 0 $clock_level $data_level 0]
            }
        }
    }
    return $states
}

# Operating point of one state, its stored value held by .nodeset
proc tumble::char::state_deck {cell ports sequential corner netlist state} {
    lassign $state stored clock_level data_level reset_level
    set vdd [dict get $corner vdd]
    set clock [string tolower [dict get $sequential clock]]
    set data  [string tolower [dict get $sequential data]]
    set out   [string tolower [dict get $sequential output]]
    set lines [header "$cell state $state" $netlist $corner]
    lappend lines "V$clock $clock 0 [expr {$clock_level ? $vdd : 0}]" \
        "V$data $data 0 [expr {$data_level ? $vdd : 0}]" \
        [reset_source $sequential $vdd $reset_level] \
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
        [reset_source $sequential $vdd] \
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
    foreach state [flop_states $sequential] {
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

proc tumble::char::state_names {sequential} {
    set names {}
    foreach state [flop_states $sequential] {
        lappend names l_[join $state _] o_[join $state _]
    }
    return [concat $names c_rise c_fall runs]
}

# Leakage in pW of each state, as {CLK D RN Q} vectors, and D's
# capacitance
proc tumble::char::state_tables {sequential corner measured} {
    variable settled_share
    set vdd [dict get $corner vdd]
    set clock [dict get $sequential clock]
    set data  [dict get $sequential data]
    set output [dict get $sequential output]
    set leakage [dict create]
    foreach state [flop_states $sequential] {
        lassign $state stored clock_level data_level reset_level
        set tag [join $state _]
        set q [dict get $measured o_$tag]
        if {abs($q - $stored * $vdd) > $settled_share * $vdd} {
            error "char: $output is [format %.3f $q] V in state stored $stored,\
                CLK $clock_level, D $data_level, reset level $reset_level"
        }
        set vector [dict create $clock $clock_level $data $data_level]
        if {[dict exists $sequential reset]} {
            dict set vector [dict get $sequential reset] $reset_level
        }
        dict set vector $output $stored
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

# Seed of grid point i, j from the points found before it, with the
# change of ramp that it has not followed. Along the first row and the
# first column the neighbour is taken as it is; inside the grid the
# plane through the three neighbours gives the seed, which follows the
# change of D (or RN) ramp, and the change of CLK ramp remains.
proc tumble::char::grid_seed {found i j data_slews clock_slews} {
    set clock_change [expr {$j == 0 ? 0.0
        : abs([ramp [lindex $clock_slews $j]] - [ramp [lindex $clock_slews $j-1]])}]
    if {$i == 0} {
        return [list [dict get $found 0,[expr {$j - 1}]] $clock_change]
    }
    if {$j == 0} {
        set data_change [expr {abs([ramp [lindex $data_slews $i]] - [ramp [lindex $data_slews $i-1]])}]
        return [list [dict get $found [expr {$i - 1}],0] $data_change]
    }
    set left     [dict get $found $i,[expr {$j - 1}]]
    set above    [dict get $found [expr {$i - 1}],$j]
    set diagonal [dict get $found [expr {$i - 1}],[expr {$j - 1}]]
    return [list [expr {$left + $above - $diagonal}] $clock_change]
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
# Constraint job
#-----------------------------------------------------------------------

# Every search of one kind (setup, hold, pulse, recovery, removal or
# reset_pulse) of one cell at one corner, with an ngspice session for
# each search and value. Prints NAME = VALUE lines in ns.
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
    set searches [job_searches $kind]
    set ::tumble::char::runs 0

    foreach search $searches {
        foreach new [search_values $search] {
            lassign [session_start $search $new] stored clock_level data_level reset_level
            # Gear integration and a tight charge tolerance. With the
            # trapezoidal rule the D source's branch current rings at the
            # sharp end of a narrow clock pulse at the slowest CLK slew, and
            # ngspice stops with "timestep too small".
            set deck [header "$cell $search, D to $new" $netlist $corner]
            lappend deck ".option method=gear chgtol=1e-16" \
                "V$clock $clock 0 PWL(0 [expr {$clock_level ? $vdd : 0}])" \
                "V$data $data 0 PWL(0 [expr {$data_level ? $vdd : 0}])" \
                [reset_source $sequential $vdd $reset_level] \
                "CLOAD $out 0 [number $constraint_load]p" "XDUT [string tolower $ports] $cell" \
                [nodeset $sequential $stored $clock_level $data_level $vdd $out] ".end" ""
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
            for {set i 0} {$i < [llength $data_list]} {incr i} {
                for {set j 0} {$j < [llength $slews]} {incr j} {
                    set data_slew [lindex $data_list $i]
                    set clock_slew [lindex $slews $j]
                    if {$i == 0 && $j == 0} {
                        lassign $bracket low high
                        set steps $first_steps
                    } else {
                        lassign [grid_seed $found $i $j $data_list $slews] seed change
                        lassign [seeded_bracket $seed $change] low high
                        if {[pulse_search $search]} {
                            set low [expr {max($low, 0.0)}]
                        }
                        set steps $search_steps
                    }
                    set simulate [list ::tumble::char::constraint_step $channel $search $new \
                        $data_slew $clock_slew $corner $sequential $copies \
                        $reference($clock_slew) $vdd]
                    set value [bounded_search $simulate $low $high $steps]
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
    return [judge $kind [step_measure $channel $commands $middle $nodes] $reference $new $vdd]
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
        folder $folder runs 0 expected [state_names $sequential] \
        command [list [info nameofexecutable] [file join $here sequential.tcl] job.dict] \
        input [dict create cell $cell ports $ports sequential $sequential corner $corner \
                   netlist $netlist kind states folder $folder]]
    set kinds {setup hold pulse}
    if {[dict exists $sequential reset]} {
        foreach clock_level {0 1} {
            lassign [reset_deck $cell $ports $sequential $corner $netlist $index $clock_level] \
                deck expected
            lappend jobs [dict create key $cell/$name/reset_$clock_level cell $cell \
                corner $name folder [file join $base reset_$clock_level] deck $deck \
                expected $expected runs $grid]
        }
        lappend kinds recovery removal reset_pulse
    }
    set slews [constraint_slews]
    foreach kind $kinds {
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
    set tables [dict create corner $corner index $index leakage $leakage arcs {} \
                    clock [dict get $clock tables] capacitance $capacitance \
                    constraint_index $slews constraints $constraints]

    # Reset: the clear arc, recovery and removal over RN and CLK slew, and
    # the RN low pulse over RN slew
    if {[dict exists $sequential reset]} {
        set measured [dict create]
        foreach clock_level {0 1} {
            dict set measured $clock_level [dict get $results $prefix/reset_$clock_level values]
        }
        set reset [reset_tables $sequential $corner $index $measured $leakage]
        dict set tables reset [dict get $reset tables]
        dict set tables capacitance [dict get $sequential reset] [dict get $reset capacitance]
        foreach kind {recovery removal} new {1 0} {
            set values [dict get $results $prefix/$kind values]
            set table {}
            for {set i 0} {$i < $count} {incr i} {
                for {set j 0} {$j < $count} {incr j} {
                    lappend table [dict get $values ${kind}_${new}_${i}_$j]
                }
            }
            dict set tables constraints $kind $table
        }
        set values [dict get $results $prefix/reset_pulse values]
        set table {}
        for {set j 0} {$j < $count} {incr j} {
            lappend table [max [list [dict get $values reset_low_0_0_$j] \
                                    [dict get $values reset_low_high_0_0_$j]]]
        }
        dict set tables constraints reset_low $table
    }
    return [dict merge [dict filter $description key cell ports inputs outputs functions \
                            sequential area] $tables]
}
