#-----------------------------------------------------------------------
# removal.test          removal of tdfr_1 from every reset state
#-----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

package require tumble
tumble::load_char

set folder  [run_folder removal]
set netlist [file join $root build extracted tumble_tdfr_1.spice]
set corners [tumble::char::read_corners [file join $root signoff tumble.limits.toml]]

# The Liberty's removal of RN against CLK on the extracted tumble_tdfr_1,
# held from each reset state the cell can be in, with 23.4 fF on Q and
# straight ramps. D is 1 from the start except in data_rise. The states:
#   power_up    VDD rises from 0 in 50 ps with RN and CLK low, and CLK
#               rises 20 ns later
#   steady      the operating point with RN and CLK low, CLK rising at
#               3 ns
#   clocked     one CLK pulse in reset (0.2 to 0.85 ns, 50 ps ramps),
#               CLK rising at 3 ns
#   running     RN falls at 0.5 ns from the operating point with RN high
#               and CLK low, at the point's RN slew, and CLK rises 1.5 ns
#               after RN is low
#   clock_fall  a 1 clocked in with RN high (0.2 to 0.8 ns), RN's 50%
#               point 0.1 ns after CLK's falling one, and CLK rises 1.5 ns
#               after RN is low
#   data_rise   D low from the start, RN falls at 0.5 ns, D rises 0.5 ns
#               after RN is low, and CLK rises 1.5 ns after D is high
# Edges before the release are 0.0186 ns slews unless said otherwise.
# RN rises with its 50% point the table's removal after CLK's 50% point.
# By the rule of the datasheet's Characterisation section, a step holds
# when Q stays within 10% of VDD of 0 from the CLK edge on and every
# copy's master and slave hold the reset value 0.8 ns after the last
# edge. The points {RN index, CLK index} of the kit's constraint slews:
# first (both 0.0186 ns), slow (RN 2.5074 ns, CLK 0.0186 ns) and both
# (both 2.5074 ns).

set points {first {0 0} slow {2 0} both {2 2}}
set rows {
    power_up   {first slow}
    steady     {first slow}
    clocked    {first slow}
    running    {first slow both}
    clock_fall {first slow both}
    data_rise  {first}
}
set load   23.4f

# Rows listed as misses: the highest Q peak in V that the listing
# allows, with every copy in reset, and the reason. A listed row that
# holds is to be taken off the list.
set misses {
    tt-both-clock_fall {0.125 {Q peaks at 10.08% of VDD, as the characteriser's
        10 ps step takes the peak low (signoff/pending)}}
}

proc ramp {slew} {
    expr {$slew / 0.6}
}

# Removal of the committed Liberty at a point {RN index, CLK index}, in ns
proc table_removal {corner point} {
    set library [file join $::root lib tumble_$corner.lib]
    set key {tumble_tdfr_1 RN CLK removal_rising {} {} rise_constraint}
    set tables [tumble::char::liberty_tables $library]
    if {![dict exists $tables $key]} {
        error "removal: $library has no removal table of tumble_tdfr_1"
    }
    lassign $point i j
    return [lindex [dict get $tables $key] [expr {3 * $i + $j}]]
}

proc slews {point} {
    set index {0.0186 0.51636 2.5074}
    lassign $point i j
    return [list [lindex $index $i] [lindex $index $j]]
}

# PWL text of points {time level ...}, times in ns
proc wave {points} {
    set text {}
    foreach {time level} $points {
        lappend text [format %.5fn $time] $level
    }
    return "PWL([join $text])"
}

# Waves of a state before the release as {clock data reset middle}: the
# points of CLK before its rising edge, of D, and of RN before it rises,
# and the 50% point of the CLK edge
proc history {state vdd point} {
    lassign [slews $point] reset_slew clock_slew
    set clock_ramp [ramp $clock_slew]
    set reset_ramp [ramp $reset_slew]
    set fast [ramp 0.0186]
    set clock {0 0}
    set data [list 0 $vdd]
    set reset {0 0}
    switch -- $state {
        power_up {
            set middle 20.05
        }
        steady {
            set middle 3.0
        }
        clocked {
            lappend clock 0.2 0 0.25 $vdd 0.8 $vdd 0.85 0
            set middle 3.0
        }
        running {
            set low [expr {0.5 + $reset_ramp}]
            set reset [list 0 $vdd 0.5 $vdd $low 0]
            set middle [expr {$low + 1.5 + $clock_ramp / 2.0}]
        }
        clock_fall {
            lappend clock 0.2 0 [expr {0.2 + $fast}] $vdd \
                0.8 $vdd [expr {0.8 + $fast}] 0
            set low [expr {0.9 + $fast}]
            set reset [list 0 $vdd 0.9 $vdd $low 0]
            set middle [expr {$low + 1.5 + $clock_ramp / 2.0}]
        }
        data_rise {
            set low [expr {0.5 + $fast}]
            set reset [list 0 $vdd 0.5 $vdd $low 0]
            set high [expr {$low + 0.5 + $fast}]
            set data [list 0 0 [expr {$low + 0.5}] 0 $high $vdd]
            set middle [expr {$high + 1.5 + $clock_ramp / 2.0}]
        }
        default {
            error "removal: unknown state '$state'"
        }
    }
    return [list $clock $data $reset $middle]
}

# Deck of one step
proc deck {state corner point offset} {
    set vdd [dict get $::corners $corner vdd]
    lassign [slews $point] reset_slew clock_slew
    set clock_ramp [ramp $clock_slew]
    set reset_ramp [ramp $reset_slew]
    lassign [history $state $vdd $point] clock data reset middle
    set edge [expr {$middle - $clock_ramp / 2.0}]
    set rise [expr {$middle + $offset - $reset_ramp / 2.0}]
    set read [expr {max($edge + $clock_ramp, $rise + $reset_ramp) + 0.8}]
    lappend clock $edge 0 [expr {$edge + $clock_ramp}] $vdd
    lappend reset $rise 0 [expr {$rise + $reset_ramp}] $vdd
    set supply $vdd
    set data [wave $data]
    if {$state eq "power_up"} {
        set supply "PWL(0 0 50p $vdd)"
        set data $supply
    }
    set lines [list "* removal of tumble_tdfr_1: $state, $corner, offset $offset ns" \
        ".lib cornerMOSlv.lib mos_[dict get $::corners $corner process]" \
        ".temp [dict get $::corners $corner temp]" ".include $::netlist" \
        "VDD vdd 0 $supply" "VSS vss 0 0" "Vclk clk 0 [wave $clock]" "Vd d 0 $data" \
        "Vrn rn 0 [wave $reset]" \
        "CLOAD q 0 $::load" "XDUT q clk d rn vdd vss tumble_tdfr_1" \
        ".control" "set num_threads=1" \
        [format "tran 10p %.5fn 0 10p" [expr {$read + 0.05}]] \
        [format "meas tran qmax max v(q) from=%.5fn to=%.5fn" $edge $read]]
    foreach copy {a b c} {
        foreach node [list m_$copy s_$copy] {
            lappend lines [format "meas tran %s find v(xdut.%s) at=%.5fn" $node $node $read]
        }
    }
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

# Outcome of a row against the list of misses
proc verdict {row measured vdd} {
    set outcome [tumble::char::removal_outcome $measured $vdd]
    if {![dict exists $::misses $row]} {
        return $outcome
    }
    if {$outcome eq "pass"} {
        return "holds now: take it off the list of misses"
    }
    set bound [lindex [dict get $::misses $row] 0]
    if {[dict get $measured qmax] <= $bound && [tumble::char::copies_settled $measured 0 $vdd]} {
        return "listed miss"
    }
    return "fails past its listing"
}

# Measurements of one step
proc measure {state corner point offset} {
    set run [file join $::folder ${state}_${corner}_[join $point _]]
    file mkdir $run
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $run
    write_text [file join $run deck.sp] [deck $state $corner $point $offset]
    set here [pwd]
    cd $run
    set status [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $here
    write_text [file join $run run.log] $output
    set measured [dict create copies {}]
    if {[regexp -line {^qmax\s+=\s+(\S+)} $output -> value]} {
        dict set measured qmax $value
    }
    foreach copy {a b c} {
        foreach node [list m_$copy s_$copy] {
            if {![regexp -line "^${node}\\s+=\\s+(\\S+)" $output -> value]} {
                error "removal: $state at $corner printed no $node (status $status)"
            }
            dict set measured copies $node $value
        }
    }
    return $measured
}

# Outcome of one step by the datasheet's rule
proc step {state corner point offset} {
    set measured [measure $state $corner $point $offset]
    return [tumble::char::removal_outcome $measured [dict get $::corners $corner vdd]]
}

set ::env(PDK) ihp-sg13g2
set ::env(OMP_NUM_THREADS) 1

#-----------------------------------------------------------------------
# The table's removal from each state
#-----------------------------------------------------------------------

foreach corner {tt ss} {
    foreach {state names} $rows {
        foreach name $names {
            set point [dict get $points $name]
            set row $corner-$name-$state
            test removal-$row "the $name removal of tdfr_1 at $corner holds from $state" -body {
                verdict $row [measure $state $corner $point [table_removal $corner $point]] \
                    [dict get $corners $corner vdd]
            } -result [expr {[dict exists $misses $row] ? "listed miss" : "pass"}]
        }
    }
}

#-----------------------------------------------------------------------
# The bench against a plain miss
#-----------------------------------------------------------------------

# RN released with the CLK edge: every copy takes D and Q rises
test removal-bench-1 {RN released with the CLK edge fails from the steady state} -body {
    step steady tt {0 0} 0.0
} -result fail

test removal-bench-2 {a netlist that prints no copy is an error} -setup {
    set saved $netlist
    set netlist [file join $root tests cases extracted_garbled.spice]
} -body {
    step steady tt {0 0} 0.5
} -cleanup {
    set netlist $saved
} -returnCodes error -match glob -result {removal: steady at tt printed no m_a*}

test removal-bench-3 {an unknown state is an error} -body {
    history nostate 1.2 {0 0}
} -returnCodes error -result {removal: unknown state 'nostate'}

# Measurements with every copy in reset, Q peaking at the given level
proc reset_copies {qmax {m_a 1.2}} {
    dict create qmax $qmax copies [list m_a $m_a s_a 0.0 m_b 1.2 s_b 0.0 m_c 1.2 s_c 0.0]
}

test removal-bench-4 {outcomes against the list of misses, each way} -setup {
    set saved $misses
    set misses {tt-first-listed {0.125 {a reason}}}
} -body {
    list [verdict tt-first-steady [reset_copies 0.05] 1.2] \
        [verdict tt-first-steady [reset_copies 0.13] 1.2] \
        [verdict tt-first-listed [reset_copies 0.1249] 1.2] \
        [verdict tt-first-listed [reset_copies 0.1251] 1.2] \
        [verdict tt-first-listed [reset_copies 0.121 0.0] 1.2] \
        [verdict tt-first-listed [reset_copies 0.05] 1.2]
} -cleanup {
    set misses $saved
} -result {pass fail {listed miss} {fails past its listing} {fails past its listing} {holds now: take it off the list of misses}}

cleanupTests
