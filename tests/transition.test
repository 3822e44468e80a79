#-----------------------------------------------------------------------
# transition.test       flip-flop output edges at the lightest load
#-----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

package require tumble
tumble::load_char

set folder [run_folder transition]

# CLK to Q transitions of the lightest load column (0.001 pF) of each
# flip-flop at tt against ngspice at a step of 1 ps, whose edges of
# about 20 ps then have some twenty time points. Each run starts from
# the stored value held by .nodeset with CLK low, D at the complement
# and RN high, and a straight CLK ramp of the index's slew takes D. The
# 20 to 80% times of Q agree with the committed Liberty within 5% or
# 2 ps, as the characterisation requirement asks.

set vdd      1.2
set load     0.001
set step_ps  1
set slews    {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
set share    0.05
set floor_ps 2.0

# Column of a CLK to Q table of the committed Liberty at the lightest
# load, in ns
proc liberty_column {cell table} {
    set library [file join $::root lib tumble_tt.lib]
    if {![info exists ::tables]} {
        set ::tables [tumble::char::liberty_tables $library]
    }
    set key [list $cell Q CLK rising_edge non_unate {} $table]
    if {![dict exists $::tables $key]} {
        error "transition: $library has no $table of $cell"
    }
    set values [dict get $::tables $key]
    return [lmap row {0 1 2 3 4 5 6} {lindex $values [expr {7 * $row}]}]
}

# Agreement of a Liberty figure with a simulated one, both in ps
proc within {liberty simulated} {
    expr {abs($liberty - $simulated) <= max($::share * $simulated, $::floor_ps)}
}

# One deck for each cell and direction, a run for each slew. A run ends
# 0.15 ns after the Liberty's delay, past Q's edge.
proc edges {cell direction} {
    set stored [expr {$direction eq "rise" ? 0 : 1}]
    set level(0) 0.0
    set level(1) $::vdd
    set terms {}
    foreach copy {a b c} {
        lappend terms "v(xdut.m_$copy)=$level($stored)" "v(xdut.mb_$copy)=$level([expr {!$stored}])" \
            "v(xdut.s_$copy)=$level($stored)" "v(xdut.sb_$copy)=$level([expr {!$stored}])"
    }
    lappend terms "v(q)=$level($stored)"
    set reset [expr {$cell eq "tumble_tdfr_1" ? "rn " : ""}]
    set lines [list "* transition: $cell Q $direction" ".lib cornerMOSlv.lib mos_tt" ".temp 25" \
        ".option klu" ".include [file join $::root build extracted $cell.spice]" \
        "VDD vdd 0 $::vdd" "VSS vss 0 0" "Vclk clk 0 PWL(0 0 1n 0)" "Vd d 0 $level([expr {!$stored}])" \
        "CLOAD q 0 [format %g $::load]p" ".nodeset [join $terms]"]
    if {$reset ne ""} {
        lappend lines "Vrn rn 0 $::vdd"
    }
    lappend lines "XDUT q clk d ${reset}vdd vss $cell" ".control" "set num_threads=1"
    set low  [expr {0.2 * $::vdd}]
    set high [expr {0.8 * $::vdd}]
    lassign [expr {$direction eq "rise" ? [list $low $high] : [list $high $low]}] from to
    foreach slew $::slews delay [liberty_column $cell cell_$direction] {
        set ramp [expr {$slew / 0.6}]
        set stop [expr {0.05 + $ramp / 2.0 + $delay + 0.15}]
        set tag [string map {. _} $slew]
        lappend lines \
            [format "alter @vclk\[pwl\] = \[ 0 0 0.05n 0 %.5fn %s \]" [expr {0.05 + $ramp}] $::vdd] \
            [format "tran %dp %.5fn 0 %dp" $::step_ps $stop $::step_ps] \
            "meas tran t_$tag trig v(q) val=$from $direction=1 targ v(q) val=$to $direction=1" \
            "destroy all"
    }
    lappend lines ".endc" ".end" ""
    set run [file join $::folder ${cell}_$direction]
    file mkdir $run
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $run
    write_text [file join $run deck.sp] [join $lines \n]
    set here [pwd]
    cd $run
    set status [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $here
    write_text [file join $run run.log] $output
    set times {}
    foreach slew $::slews {
        set tag [string map {. _} $slew]
        if {![regexp -line "^t_$tag\\s+=\\s+(\\S+)" $output -> value]
            || ![string is double -strict $value]} {
            error "transition: $cell printed no $direction transition at slew $slew ns (status $status)"
        }
        lappend times [expr {$value * 1e9}]
    }
    return $times
}

# Rows of the column whose Liberty value is off by more than the bound,
# as {slew liberty simulated} in ps
proc misses {cell direction} {
    set misses {}
    foreach slew $::slews liberty [liberty_column $cell ${direction}_transition] \
            simulated [edges $cell $direction] {
        set liberty [expr {$liberty * 1e3}]
        set simulated [expr {$simulated * 1e3}]
        if {![within $liberty $simulated]} {
            lappend misses [format "%s %.2f %.2f" $slew $liberty $simulated]
        }
    }
    return $misses
}

set ::env(PDK) ihp-sg13g2
set ::env(OMP_NUM_THREADS) 1

#-----------------------------------------------------------------------
# Bound of 5% or 2 ps
#-----------------------------------------------------------------------

test transition-bound-1 {2 ps apart passes where 5% is less} -body {
    list [within 21.58 19.58] [within 19.58 21.58]
} -result {1 1}

test transition-bound-2 {just past 2 ps fails in either sense} -body {
    list [within 21.59 19.58] [within 19.57 21.58]
} -result {0 0}

test transition-bound-3 {5% of the simulated figure where it is more than 2 ps} -body {
    list [within 105.0 100.0] [within 95.0 100.0] [within 105.1 100.0] [within 94.9 100.0]
} -result {1 1 0 0}

test transition-bound-4 {a cell that the Liberty lacks is an error} -body {
    edges tumble_nocell rise
} -returnCodes error -match glob -result {transition: * has no cell_rise of tumble_nocell}

#-----------------------------------------------------------------------
# Lightest load column against 1 ps runs
#-----------------------------------------------------------------------

foreach cell {tumble_tdff_1 tumble_tdfr_1} {
    foreach direction {rise fall} {
        test transition-$cell-$direction \
            "the $direction transitions of $cell at 0.001 pF agree with 1 ps runs" -body {
            misses $cell $direction
        } -result {}
    }
}

cleanupTests
