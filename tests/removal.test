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
# held from each reset state the cell can be in, with D = 1, 23.4 fF on
# Q and straight ramps. The states:
#   power_up  VDD rises from 0 in 50 ps with RN and CLK low, and CLK
#             rises 20 ns later
#   steady    the operating point with RN and CLK low, CLK rising at 3 ns
#   clocked   one CLK pulse in reset (0.2 to 0.8 ns), CLK rising at 3 ns
# RN rises with its 50% point the table's removal after CLK's 50% point.
# By the rule of the datasheet's Characterisation section, a step holds
# when Q stays within 10% of VDD of 0 from the CLK edge on and every
# copy's master and slave hold the reset value 0.8 ns after the last
# edge. The points: RN and CLK slew 0.0186 ns (first), and RN slew
# 2.5074 ns with CLK slew 0.0186 ns (slow).

set points {first {0 0} slow {2 0}}
set load   23.4f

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

# Deck of one step
proc deck {state corner point offset} {
    set vdd [dict get $::corners $corner vdd]
    lassign [slews $point] reset_slew clock_slew
    set clock_ramp [ramp $clock_slew]
    set reset_ramp [ramp $reset_slew]
    set middle [expr {$state eq "power_up" ? 20.05 : 3.0}]
    set edge [expr {$middle - $clock_ramp / 2.0}]
    set rise [expr {$middle + $offset - $reset_ramp / 2.0}]
    set read [expr {max($edge + $clock_ramp, $rise + $reset_ramp) + 0.8}]
    set clock "0 0"
    if {$state eq "clocked"} {
        append clock " 0.2n 0 0.25n $vdd 0.8n $vdd 0.85n 0"
    }
    append clock [format " %.5fn 0 %.5fn %s" $edge [expr {$edge + $clock_ramp}] $vdd]
    set supply $vdd
    set data $vdd
    if {$state eq "power_up"} {
        set supply "PWL(0 0 50p $vdd)"
        set data $supply
    }
    set lines [list "* removal of tumble_tdfr_1: $state, $corner, offset $offset ns" \
        ".lib cornerMOSlv.lib mos_[dict get $::corners $corner process]" \
        ".temp [dict get $::corners $corner temp]" ".include $::netlist" \
        "VDD vdd 0 $supply" "VSS vss 0 0" "Vclk clk 0 PWL($clock)" "Vd d 0 $data" \
        [format "Vrn rn 0 PWL(0 0 %.5fn 0 %.5fn %s)" $rise [expr {$rise + $reset_ramp}] $vdd] \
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

# Outcome of one step by the datasheet's rule
proc step {state corner point offset} {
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
    return [tumble::char::removal_outcome $measured [dict get $::corners $corner vdd]]
}

set ::env(PDK) ihp-sg13g2
set ::env(OMP_NUM_THREADS) 1

#-----------------------------------------------------------------------
# The table's removal from each state
#-----------------------------------------------------------------------

foreach corner {tt ss} {
    foreach {name point} $points {
        foreach state {power_up steady clocked} {
            test removal-$corner-$name-$state \
                "the $name removal of tdfr_1 at $corner holds from $state" -body {
                step $state $corner $point [table_removal $corner $point]
            } -result pass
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

cleanupTests
