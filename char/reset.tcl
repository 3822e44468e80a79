#-----------------------------------------------------------------------
# reset.tcl             reset-to-Q decks and tables
#-----------------------------------------------------------------------

#-----------------------------------------------------------------------
# Reset-to-Q deck
#-----------------------------------------------------------------------

# One run per grid point of RN slew and load, from a stored 1 with CLK
# at the given level and D at 0: RN falls (Q falls), holds for the
# window W and rises again, and Q must stay at 0 after it. With CLK low
# the slave keeper clears s; with CLK high the master keeper sets m and
# the open slave passes it, which is the slower path.
proc tumble::char::reset_deck {cell ports sequential corner netlist index clock_level} {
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
                "tran [edge_step $load]p [number [expr {$settled + 0.05}]]n 0 [edge_step $load]p" \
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
