#-----------------------------------------------------------------------
# sequential.tcl        flip-flop decks, jobs and tables
#-----------------------------------------------------------------------

package require Tcl 8.6

namespace eval tumble::char {

    # D edge of the clock-to-Q runs
    variable data_ramp          0.05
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
                "tran [edge_step $load]p [number $stop]n 0 [edge_step $load]p"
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
# Jobs and tables of a flip-flop
#-----------------------------------------------------------------------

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
        folder $folder runs [expr {[llength [flop_states $sequential]] + 1}] \
        expected [state_names $sequential] \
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
            folder $folder input $input runs [constraint_limit $kind [llength $slews]] \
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

# Run as a job of the pool: tclsh sequential.tcl JOB
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    foreach file {characterise reset constraint search} {
        source [file join [file dirname [file normalize [info script]]] $file.tcl]
    }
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
