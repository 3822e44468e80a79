#-----------------------------------------------------------------------
# filter.test           pulse-limit search of the filter bench
#-----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root benches filter.tcl]

set folder [run_folder filter]

# Recorded outcomes: rejected up to the first edge, passed from the
# second, partial between
proc recorded {rejected_to passed_from width} {
    if {$width <= $rejected_to} {return rejected}
    if {$width >= $passed_from} {return passed}
    return partial
}

#-----------------------------------------------------------------------
# Search
#-----------------------------------------------------------------------

test filter-search-1 {the longest rejected width, within one step} -body {
    set limit [filter::search {recorded 150.3 190.0} rejected 10 1000 10]
    list [expr {$limit <= 150.3}] [expr {$limit > 150.3 - 990.0 / 1024}]
} -result {1 1}

test filter-search-2 {the shortest passed width, within one step} -body {
    set limit [filter::search {recorded 150.3 190.0} passed 10 1000 10]
    list [expr {$limit >= 190.0}] [expr {$limit < 190.0 + 990.0 / 1024}]
} -result {1 1}

# 505 ps is the first midpoint: a rejected limit exactly there, and one
# just past it
test filter-search-3 {a limit on a midpoint is kept} -body {
    filter::search {recorded 505.0 600.0} rejected 10 1000 1
} -result 505.0

test filter-search-4 {a limit just past a midpoint} -body {
    filter::search {recorded 504.99 600.0} rejected 10 1000 1
} -result 10

test filter-search-5 {partial pulses count as not passed} -body {
    filter::search {recorded 100.0 505.0} passed 10 1000 1
} -result 505.0

test filter-search-6 {partial pulses count as not rejected} -body {
    filter::search {recorded 100.0 900.0} rejected 10 1000 1
} -result 10

test filter-search-7 {bracket ends that agree fail} -body {
    filter::search {recorded 2000.0 3000.0} rejected 10 1000 10
} -returnCodes error -result {filter: the rejected search bracket of 10 to 1000 ps has ends that agree}

test filter-search-8 {a reversed bracket fails} -body {
    filter::search {recorded 150.0 190.0} rejected 1000 10 10
} -returnCodes error -result {filter: the rejected search bracket of 1000 to 10 ps is reversed}

proc garbled {width} {
    return "peak = nan"
}

test filter-search-9 {a garbled outcome fails} -body {
    filter::search garbled rejected 10 1000 10
} -returnCodes error -match glob -result {filter: outcome * is not known}

test filter-search-10 {an unknown limit fails} -body {
    filter::search {recorded 150.0 190.0} longest 10 1000 10
} -returnCodes error -result {filter: unknown limit 'longest'}

#-----------------------------------------------------------------------
# Outcome of one run
#-----------------------------------------------------------------------

test filter-classify-1 {positive: just inside and just past 10 percent} -body {
    list [filter::classify positive 0.1199 1.2] [filter::classify positive 0.1201 1.2]
} -result {rejected partial}

test filter-classify-2 {positive: just inside and just past 90 percent} -body {
    list [filter::classify positive 1.0799 1.2] [filter::classify positive 1.0801 1.2]
} -result {partial passed}

test filter-classify-3 {negative: the same limits from the upper rail} -body {
    list [filter::classify negative 1.0801 1.2] [filter::classify negative 1.0799 1.2] \
         [filter::classify negative 0.1201 1.2] [filter::classify negative 0.1199 1.2]
} -result {rejected partial partial passed}

test filter-parse-1 {the peak is read} -body {
    filter::parse "Reference value : 1.0\npeak                =  1.187e+00 at=  9.1e-10\n"
} -result 1.187e+00

test filter-parse-2 {no peak fails} -body {
    filter::parse "No. of Data Rows : 1515\n"
} -returnCodes error -result {filter: ngspice printed 0 peak values, not one}

test filter-parse-3 {a failed measurement fails} -body {
    filter::parse " meas tran peak max v(x) from=500p to=3030p failed!\n"
} -returnCodes error -match glob -result {filter: ngspice reported: meas tran peak *}

test filter-parse-4 {a peak that is no number fails} -body {
    filter::parse "peak = nan\n"
} -returnCodes error -result {filter: ngspice printed peak = nan, which is no number}

test filter-parse-5 {two peaks fail} -body {
    filter::parse "peak = 1.0\npeak = 1.1\n"
} -returnCodes error -result {filter: ngspice printed 2 peak values, not one}

test filter-deck-1 {a negative pulse rests at VDD and looks for the least X} -body {
    set deck [filter::deck header.spice cells.spice tumble_tfilt_d1 negative 150]
    list [regexp {VA a 0 PWL\(0 \{vdd\} 500p \{vdd\} 520p 0 650p 0 670p \{vdd\}\)} $deck] \
         [regexp {meas tran peak min v\(x\)} $deck]
} -result {1 1}

#-----------------------------------------------------------------------
# Limits against a sweep
#-----------------------------------------------------------------------

# Second simulation of the extracted tfilt_d1 at tt: one ngspice run
# sweeps PULSE sources 2 ps inside and 3 ps outside each limit that the
# bench's search reports for the same netlist.
proc header_tt {path} {
    write_text $path [join [list "* tt" \
        ".lib $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt" \
        ".temp 25" ".param vdd=1.2" ""] \n]
    return $path
}

proc sweep {netlist sense widths} {
    set rest  [expr {$sense eq "positive" ? 0 : 1.2}]
    set pulse [expr {$sense eq "positive" ? 1.2 : 0}]
    set extreme [expr {$sense eq "positive" ? "max" : "min"}]
    set lines [list "* filter sweep: tfilt_d1, $sense pulses" \
        ".include [header_tt [file join $::folder header.spice]]" \
        ".include $netlist" "VDD vdd 0 1.2" "VSS vss 0 0" \
        "VA a 0 PULSE($rest $pulse 500p 20p 20p 100p 10n)" \
        "CLOAD x 0 5f" "XDUT x a vdd vss tumble_tfilt_d1" ".control" "set num_threads=1"]
    set i 0
    foreach width $widths {
        lappend lines "alter @va\[pulse\] = \[ $rest $pulse 500p 20p 20p [expr {$width - 20}]p 10n \]" \
            "tran 2p 2600p 0 2p" "meas tran peak_$i $extreme v(x) from=500p to=2600p" "destroy all"
        incr i
    }
    lappend lines ".endc" ".end" ""
    write_text [file join $::folder sweep_$sense.sp] [join $lines \n]
    set here [pwd]
    cd $::folder
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] .
    set output [exec ngspice -b sweep_$sense.sp 2>@1]
    cd $here
    set outcomes {}
    for {set i 0} {$i < [llength $widths]} {incr i} {
        if {![regexp -line "^peak_$i\\s+=\\s+(\\S+)" $output -> peak]} {
            error "sweep: no peak_$i in the output"
        }
        lappend outcomes [filter::classify $sense $peak 1.2]
    }
    return $outcomes
}

set ::env(PDK) ihp-sg13g2
set ::env(OMP_NUM_THREADS) 1
set netlist [file join $root build extracted tumble_tfilt_d1.spice]

foreach sense {positive negative} {
    test filter-sweep-$sense "$sense limits of tfilt_d1 at tt against a sweep" -body {
        set ::env(SIGNOFF_DIR) $folder
        set ::filter::runs 0
        file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
        set simulate [list ::filter::simulate $folder [header_tt [file join $folder header.spice]] \
                          $netlist tumble_tfilt_d1 $sense 1.2]
        set rejected [filter::search $simulate rejected 10 1000 10]
        set passed   [filter::search $simulate passed 10 1000 10]
        sweep $netlist $sense [list [expr {$rejected - 2}] [expr {$rejected + 3}] \
                                   [expr {$passed - 3}] [expr {$passed + 2}]]
    } -match regexp -result {rejected (partial|passed) (rejected|partial) passed}
}

cleanupTests
