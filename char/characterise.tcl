#-----------------------------------------------------------------------
# characterise.tcl      ngspice characterisation of tumble cells
#-----------------------------------------------------------------------

package require Tcl 8.6

namespace eval tumble::char {
    variable here [file dirname [file normalize [info script]]]

    # Thresholds of the kit's Liberty
    variable delay_threshold 0.5
    variable slew_low        0.2
    variable slew_high       0.8

    # Transient runs. ngspice keeps to the largest step with the kit's
    # models, so the output edges of about 20 ps at the lightest loads
    # take the finer step.
    variable step_ps         10
    variable light_load      0.005
    variable light_step_ps   5
    variable start_ns        0.1
    variable settle_ns       1.0
    variable settle_ns_per_pf 25.0

    # An output counts as settled within this share of VDD.
    variable settled_share   0.02

    # Grid point at which pin capacitance is quoted (slew, load)
    variable capacitance_point {1 1}
}

#-----------------------------------------------------------------------
# Files
#-----------------------------------------------------------------------

proc tumble::char::read_file {path} {
    if {![file readable $path]} {
        error "char: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc tumble::char::write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

#-----------------------------------------------------------------------
# Corners of the specification
#-----------------------------------------------------------------------

# [[corner]] tables of a limits file, as name -> {process vdd temp}
proc tumble::char::read_corners {path} {
    set corners [dict create]
    set current ""
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        set text [string trim [regsub {#.*$} $line ""]]
        if {$text eq ""} continue
        if {$text eq {[[corner]]}} {
            set current [dict create]
            lappend blocks $number
            set block($number) {}
            set open $number
            continue
        }
        if {[string match {\[*} $text]} {
            set current ""
            unset -nocomplain open
            continue
        }
        if {![info exists open]} continue
        if {![regexp {^(\w+)\s*=\s*(.+)$} $text -> key value]} {
            error "char: $path line $number is not a key = value line: $line"
        }
        dict set block($open) $key [string trim $value {"}]
    }
    if {![info exists blocks]} {
        error "char: $path has no \[\[corner\]\] table"
    }
    foreach start $blocks {
        set entry $block($start)
        foreach key {name process vdd temp} {
            if {![dict exists $entry $key]} {
                error "char: corner at $path line $start has no $key"
            }
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $entry $key]]} {
                error "char: corner at $path line $start has a $key that is no number"
            }
        }
        dict set corners [dict get $entry name] \
            [dict filter $entry key process vdd temp]
    }
    return $corners
}

#-----------------------------------------------------------------------
# Index of the kit's tables
#-----------------------------------------------------------------------

# index_1 and index_2 of one lu_table_template of a Liberty file
proc tumble::char::read_template {path template} {
    set text [read_file $path]
    set pattern "lu_table_template \\($template\\) \\{(\[^\}\]*)\\}"
    if {![regexp $pattern $text -> body]} {
        error "char: $path has no template $template"
    }
    set index {}
    foreach key {index_1 index_2} {
        if {![regexp "$key \\(\"(\[^\"\]*)\"\\)" $body -> values]} {
            error "char: template $template of $path has no $key"
        }
        set list [lmap value [split $values ,] {string trim $value}]
        foreach value $list {
            if {![string is double -strict $value]} {
                error "char: template $template of $path has a garbled $key"
            }
        }
        lappend index $list
    }
    return $index
}

proc tumble::char::kit_liberty {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "char: PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
                sg13g2_stdcell_typ_1p20V_25C.lib]
}

#-----------------------------------------------------------------------
# Logic
#-----------------------------------------------------------------------

# Value of a Liberty function for the given pin values
proc tumble::char::evaluate {function values} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[()!&|*+]|\s+} $function]
    if {[join $tokens ""] ne $function || $function eq ""} {
        error "char: function '$function' holds an unknown operator"
    }
    set text ""
    foreach token $tokens {
        if {[regexp {^[A-Za-z_]} $token]} {
            if {![dict exists $values $token]} {
                error "char: function '$function' reads '$token', which has no value"
            }
            append text [expr {[dict get $values $token] ? 1 : 0}]
        } else {
            append text [string map {* & + |} $token]
        }
    }
    if {[catch {expr $text} result]} {
        error "char: function '$function' cannot be read"
    }
    return [expr {$result ? 1 : 0}]
}

# Every vector of the given pins, as a list of dicts, first pin slowest
proc tumble::char::vectors {pins} {
    set vectors {}
    set count [llength $pins]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set vector [dict create]
        for {set i 0} {$i < $count} {incr i} {
            dict set vector [lindex $pins $i] [expr {($code >> ($count - 1 - $i)) & 1}]
        }
        lappend vectors $vector
    }
    return $vectors
}

# Arcs of a combinational output: one per input that can move it.
# Each arc is {input output sense states}; a state is a dict of the
# other inputs and the output's direction for a rising input.
proc tumble::char::arcs {inputs output function} {
    set arcs {}
    foreach input $inputs {
        set others [lsearch -all -inline -not -exact $inputs $input]
        set states {}
        set senses {}
        foreach side [vectors $others] {
            set low  [evaluate $function [dict merge $side [list $input 0]]]
            set high [evaluate $function [dict merge $side [list $input 1]]]
            if {$low == $high} continue
            set sense [expr {$high ? "positive" : "negative"}]
            lappend senses $sense
            lappend states [dict create side $side sense $sense]
        }
        if {$states eq ""} continue
        set senses [lsort -unique $senses]
        set sense [expr {[llength $senses] == 1 ? "[lindex $senses 0]_unate" : "non_unate"}]
        lappend arcs [list $input $output $sense $states]
    }
    return $arcs
}

#-----------------------------------------------------------------------
# Decks
#-----------------------------------------------------------------------

proc tumble::char::number {value} {
    return [format %.6g $value]
}

# Ramp duration from the 20 to 80 percent slew of the index
proc tumble::char::ramp {slew} {
    variable slew_low
    variable slew_high
    return [expr {$slew / ($slew_high - $slew_low)}]
}

# Largest time step of a run that measures an output edge at a load, in
# ps
proc tumble::char::edge_step {load} {
    variable step_ps
    variable light_load
    variable light_step_ps
    if {![string is double -strict $load] || $load < 0} {
        error "char: load '$load' is no capacitance"
    }
    return [expr {$load <= $light_load ? $light_step_ps : $step_ps}]
}

# Window after each input edge, long enough for the output to settle
proc tumble::char::window {slew load} {
    variable settle_ns
    variable settle_ns_per_pf
    return [expr {[ramp $slew] + $settle_ns + $settle_ns_per_pf * $load}]
}

# The KLU solver gives the same results as Sparse 1.3 on the extracted
# netlists, in less time.
proc tumble::char::header {title netlist corner} {
    return [list "* $title" \
        ".lib cornerMOSlv.lib mos_[dict get $corner process]" \
        ".include $netlist" \
        ".temp [dict get $corner temp]" \
        ".option klu" \
        "" \
        "VDD vdd 0 [dict get $corner vdd]" \
        "VSS vss 0 0"]
}

# One arc of one cell: for every side state and grid point, the input
# rises and then falls, and both output edges are measured.
proc tumble::char::arc_deck {cell ports arc corner netlist index} {
    variable start_ns
    variable delay_threshold
    variable slew_low
    variable slew_high
    lassign $arc input output sense states
    lassign $index slews loads
    set vdd [dict get $corner vdd]
    set inputs [lrange $ports 0 end-2]
    set inputs [lsearch -all -inline -not -exact $inputs $output]

    set lines [header "$cell arc $input to $output" $netlist $corner]
    foreach pin $inputs {
        lappend lines "V$pin [string tolower $pin] 0 0"
    }
    lappend lines "CLOAD [string tolower $output] 0 1f"
    lappend lines "XDUT [string tolower $ports] $cell"
    lappend lines "" ".control" "set num_threads=1"

    set in  [string tolower $input]
    set out [string tolower $output]
    set middle [expr {$delay_threshold * $vdd}]
    set low    [expr {$slew_low * $vdd}]
    set high   [expr {$slew_high * $vdd}]
    set expected {}

    set s 0
    foreach state $states {
        incr s
        lappend lines "" "* state $s: [dict get $state side]"
        dict for {pin value} [dict get $state side] {
            lappend lines "alter @v[string tolower $pin]\[dc\] = [expr {$value ? $vdd : 0}]"
        }
        set first  [expr {[dict get $state sense] eq "positive" ? "rise" : "fall"}]
        set second [expr {$first eq "rise" ? "fall" : "rise"}]
        for {set i 0} {$i < [llength $slews]} {incr i} {
            set slew [lindex $slews $i]
            for {set j 0} {$j < [llength $loads]} {incr j} {
                set load [lindex $loads $j]
                set ramp [ramp $slew]
                set window [window $slew $load]
                set edge1 $start_ns
                set edge2 [expr {$edge1 + $window}]
                set stop  [expr {$edge2 + $window + $start_ns}]
                set width [expr {$window - $ramp}]
                set period [expr {2 * $stop}]
                set tag "s${s}_${i}_$j"
                lappend lines \
                    "alter cload = [number $load]p" \
                    "alter @v$in\[pulse\] = \[ 0 $vdd [number $edge1]n [number $ramp]n [number $ramp]n [number $width]n [number $period]n \]" \
                    "tran [edge_step $load]p [number $stop]n 0 [edge_step $load]p"
                foreach edge {1 2} direction [list $first $second] \
                        input_direction {rise fall} from [list $edge1 $edge2] {
                    set to [expr {$from + $window}]
                    set name "${tag}_$edge"
                    if {$direction eq "rise"} {
                        set slew_from $low
                        set slew_to $high
                    } else {
                        set slew_from $high
                        set slew_to $low
                    }
                    lappend lines \
                        "meas tran d_$name trig v($in) val=[number $middle] $input_direction=1 targ v($out) val=[number $middle] $direction=1" \
                        "meas tran t_$name trig v($out) val=[number $slew_from] $direction=1 targ v($out) val=[number $slew_to] $direction=1" \
                        "meas tran q_$name integ i(vdd) from=[number $from]n to=[number $to]n" \
                        "meas tran c_$name integ i(v$in) from=[number $from]n to=[number $to]n" \
                        "meas tran b_$name find v($out) at=[number $from]n" \
                        "meas tran e_$name find v($out) at=[number $to]n"
                    foreach kind {d t q c b e} {
                        lappend expected ${kind}_$name
                    }
                }
                lappend lines "destroy all"
            }
        }
    }
    lappend lines "" ".endc" ".end" ""
    return [list [join $lines \n] $expected]
}

# Leakage of every input vector
proc tumble::char::leakage_deck {cell ports inputs corner netlist} {
    set vdd [dict get $corner vdd]
    set lines [header "$cell leakage" $netlist $corner]
    foreach pin $inputs {
        lappend lines "V$pin [string tolower $pin] 0 0"
    }
    lappend lines "XDUT [string tolower $ports] $cell"
    lappend lines "" ".control" "set num_threads=1"
    set expected {}
    set v 0
    foreach vector [vectors $inputs] {
        dict for {pin value} $vector {
            lappend lines "alter @v[string tolower $pin]\[dc\] = [expr {$value ? $vdd : 0}]"
        }
        lappend lines "op" "let l_$v = -i(vdd) * $vdd" "print l_$v" "destroy all"
        lappend expected l_$v
        incr v
    }
    lappend lines "" ".endc" ".end" ""
    return [list [join $lines \n] $expected]
}

#-----------------------------------------------------------------------
# ngspice output
#-----------------------------------------------------------------------

# Named values printed by ngspice. Every expected name must be there,
# once, as a finite number, and no run may report an error.
proc tumble::char::parse {text expected} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\y|simulation\(s\) aborted|^\s*meas.* failed} $line]} {
            error "char: ngspice reported: [string trim $line]"
        }
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> name value]} {
            set name [string tolower $name]
            if {[dict exists $values $name]} {
                error "char: ngspice printed $name twice"
            }
            dict set values $name $value
        }
    }
    set result [dict create]
    set missing {}
    foreach name $expected {
        if {![dict exists $values $name]} {
            lappend missing $name
            continue
        }
        set value [dict get $values $name]
        if {![finite $value]} {
            error "char: ngspice printed $name = $value, which is no number"
        }
        dict set result $name $value
    }
    if {$missing ne ""} {
        set shown [lrange $missing 0 4]
        error "char: ngspice printed no value for [llength $missing] measurements ([join $shown {, }])"
    }
    return $result
}

#-----------------------------------------------------------------------
# Tables
#-----------------------------------------------------------------------

# Reduce the measurements of one arc to its tables. At each grid point
# the side state with the slowest output edge is kept, with its slew
# and energy. Times in ns, energy in pJ, capacitance in pF.
proc tumble::char::arc_tables {arc corner index measured leakage} {
    variable settled_share
    variable start_ns
    variable capacitance_point
    lassign $arc input output sense states
    lassign $index slews loads
    set vdd [dict get $corner vdd]
    set leak_watts [expr {[mean [dict values $leakage]] * 1e-12}]

    set tables [dict create]
    set capacitance {rise {} fall {}}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            set load [expr {[lindex $loads $j] * 1e-12}]
            set window [expr {[window [lindex $slews $i] [lindex $loads $j]] * 1e-9}]
            set best(rise) {}
            set best(fall) {}
            set s 0
            foreach state $states {
                incr s
                set first [expr {[dict get $state sense] eq "positive" ? "rise" : "fall"}]
                set second [expr {$first eq "rise" ? "fall" : "rise"}]
                foreach edge {1 2} direction [list $first $second] \
                        input_direction {rise fall} {
                    set name "s${s}_${i}_${j}_$edge"
                    foreach kind {d t q c b e} {
                        set $kind [dict get $measured ${kind}_$name]
                    }

                    # Output must swing rail to rail within the window
                    set end_rail [expr {$direction eq "rise" ? $vdd : 0}]
                    set start_rail [expr {$direction eq "rise" ? 0 : $vdd}]
                    if {abs($e - $end_rail) > $settled_share * $vdd
                        || abs($b - $start_rail) > $settled_share * $vdd} {
                        error "char: $output did not settle in state $s at slew\
                            [lindex $slews $i] ns, load [lindex $loads $j] pF\
                            ([format %.3f $b] V to [format %.3f $e] V)"
                    }
                    if {$d <= 0 || $t <= 0} {
                        error "char: negative delay or slew in state $s at slew\
                            [lindex $slews $i] ns, load [lindex $loads $j] pF"
                    }

                    # Supply energy, less leakage and the charge put on the load
                    set energy [expr {-$vdd * $q - $leak_watts * $window}]
                    if {$direction eq "rise"} {
                        set energy [expr {$energy - $load * $vdd * ($e - $b)}]
                    }
                    set charge [expr {$input_direction eq "rise" ? -$c : $c}]
                    dict lappend capacitance $input_direction [expr {$charge / $vdd}]

                    set entry [list $d $t $energy $s]
                    if {$best($direction) eq "" || $d > [lindex $best($direction) 0]} {
                        set best($direction) $entry
                    }
                }
            }
            foreach direction {rise fall} {
                if {$best($direction) eq ""} {
                    error "char: arc $input to $output has no $direction edge"
                }
                lassign $best($direction) d t energy s
                dict lappend tables cell_$direction [expr {$d * 1e9}]
                dict lappend tables ${direction}_transition [expr {$t * 1e9}]
                dict lappend tables ${direction}_power [expr {$energy * 1e12}]
                dict lappend tables ${direction}_state $s
            }
        }
    }

    # Pin capacitance at the quoted point, and its range over the grid
    lassign $capacitance_point ci cj
    set quoted [expr {($ci * [llength $loads] + $cj) * [llength $states]}]
    set pin [dict create]
    foreach direction {rise fall} {
        set values [dict get $capacitance $direction]
        set here [lrange $values $quoted [expr {$quoted + [llength $states] - 1}]]
        dict set pin $direction [expr {[mean $here] * 1e12}]
        dict set pin ${direction}_range [list [expr {[min $values] * 1e12}] \
                                             [expr {[max $values] * 1e12}]]
    }
    return [dict create input $input output $output sense $sense \
                tables $tables capacitance $pin states [llength $states]]
}

proc tumble::char::finite {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

proc tumble::char::mean {values} {
    if {$values eq ""} {
        error "char: mean of no values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc tumble::char::min {values} {
    if {$values eq ""} {
        error "char: least of no values"
    }
    return [tcl::mathfunc::min {*}$values]
}

proc tumble::char::max {values} {
    if {$values eq ""} {
        error "char: greatest of no values"
    }
    return [tcl::mathfunc::max {*}$values]
}

#-----------------------------------------------------------------------
# Job pool
#-----------------------------------------------------------------------

# Jobs are dicts with folder, deck and expected. Each runs one
# single-threaded ngspice in its own folder; at most $jobs at once. With
# progress, each cell and corner (the first two parts of a job's key) is
# shown as it starts and ends, with its count of runs done at each tenth
# of its runs; a job's runs are its count, or its most for a search.
proc tumble::char::run_pool {jobs count {progress 0}} {
    variable pool
    array unset pool
    set pool(queue) [lsort -command ::tumble::char::heavier $jobs]
    set pool(running) 0
    set pool(results) [dict create]
    set pool(failed) {}
    set pool(done) 0
    set pool(total) [llength $jobs]
    set pool(progress) $progress
    foreach job $jobs {
        set group [progress_group $job]
        if {![info exists pool(planned,$group)]} {
            set pool(planned,$group) 0
            set pool(finished,$group) 0
            set pool(jobs,$group) 0
            set pool(tenth,$group) 0
        }
        incr pool(planned,$group) [dict get $job runs]
        incr pool(jobs,$group)
    }

    set ::env(OMP_NUM_THREADS) 1
    set ::env(PDK) ihp-sg13g2
    set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $spiceinit]} {
        error "char: the kit's .spiceinit is missing ($spiceinit)"
    }
    set pool(spiceinit) $spiceinit

    if {[llength $jobs] == 0} {
        return [dict create]
    }
    while {$pool(running) < $count && [llength $pool(queue)]} {
        start_next
    }
    while {$pool(done) < $pool(total)} {
        vwait ::tumble::char::pool(done)
    }
    if {$pool(failed) ne ""} {
        error [join $pool(failed) \n]
    }
    return $pool(results)
}

# Jobs start heaviest first, so that the last ones leave no core idle.
# The weights are CPU seconds of tumble_tdff_1 at tt, rounded.
proc tumble::char::job_weight {job} {
    set weights {clock 200 hold 190 setup 170 pulse 150 reset_0 100 reset_1 100
                 recovery 90 removal 90 reset_pulse 80 states 5 leakage 2}
    set kind [lindex [split [dict get $job key] /] end]
    if {[dict exists $weights $kind]} {
        return [dict get $weights $kind]
    }
    return 30
}

proc tumble::char::heavier {first second} {
    return [expr {[job_weight $second] - [job_weight $first]}]
}

proc tumble::char::progress_group {job} {
    return [join [lrange [split [dict get $job key] /] 0 1] " "]
}

# Runs of a finished job against the cell's plan, at each new tenth
proc tumble::char::progress {job runs} {
    variable pool
    set group [progress_group $job]
    incr pool(finished,$group) $runs
    incr pool(planned,$group) [expr {$runs - [dict get $job runs]}]
    incr pool(jobs,$group) -1
    if {!$pool(progress)} {
        return
    }
    set planned [expr {max($pool(planned,$group), 1)}]
    set tenth [expr {10 * $pool(finished,$group) / $planned}]
    if {$pool(jobs,$group) == 0} {
        puts "char: $group ends, $pool(finished,$group) runs"
    } elseif {$tenth > $pool(tenth,$group)} {
        puts "char: $group: $pool(finished,$group) of $pool(planned,$group) runs"
    }
    set pool(tenth,$group) $tenth
}

proc tumble::char::start_next {} {
    variable pool
    set job [lindex $pool(queue) 0]
    set pool(queue) [lrange $pool(queue) 1 end]
    set group [progress_group $job]
    if {$pool(progress) && ![info exists pool(started,$group)]} {
        set pool(started,$group) 1
        puts "char: $group starts, $pool(planned,$group) runs at most"
    }
    set folder [dict get $job folder]
    file delete -force $folder
    file mkdir $folder
    file copy -force $pool(spiceinit) [file join $folder .spiceinit]
    if {[dict exists $job command]} {
        write_file [file join $folder job.dict] "[dict get $job input]\n"
        set command [dict get $job command]
    } else {
        write_file [file join $folder deck.sp] [dict get $job deck]
        set command {ngspice -b deck.sp}
    }

    set here [pwd]
    cd $folder
    set channel [open |[list {*}$command 2>@1] r]
    cd $here
    fconfigure $channel -blocking 0
    set key [dict get $job key]
    set pool(text,$key) ""
    set pool(start,$key) [clock milliseconds]
    incr pool(running)
    fileevent $channel readable [list ::tumble::char::collect $channel $job]
}

proc tumble::char::collect {channel job} {
    variable pool
    set key [dict get $job key]
    append pool(text,$key) [read $channel]
    if {![eof $channel]} return

    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set seconds [expr {([clock milliseconds] - $pool(start,$key)) / 1000.0}]
    set text $pool(text,$key)
    write_file [file join [dict get $job folder] run.log] $text
    unset pool(text,$key)
    incr pool(running) -1

    if {$status} {
        lappend pool(failed) "char: $key: ngspice failed ([dict get $job folder]/run.log): $message"
    } elseif {[catch {parse $text [dict get $job expected]} values]} {
        lappend pool(failed) "$key: $values"
    } else {
        set runs [dict get $job runs]
        if {[dict exists $values runs]} {
            set runs [expr {int([dict get $values runs])}]
        }
        dict set pool(results) $key [dict create values $values seconds $seconds runs $runs]
        progress $job $runs
    }
    if {[llength $pool(queue)] && $pool(failed) eq ""} {
        start_next
    } elseif {$pool(failed) ne ""} {
        incr pool(total) -[llength $pool(queue)]
        set pool(queue) {}
    }
    incr pool(done)
}

#-----------------------------------------------------------------------
# Cells
#-----------------------------------------------------------------------

# Width and height of a LEF macro
proc tumble::char::lef_size {path} {
    set text [read_file $path]
    if {![regexp -line {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> width height]
        || ![string is double -strict $width] || ![string is double -strict $height]} {
        error "char: $path has no readable SIZE line"
    }
    return [list $width $height]
}

# What the characteriser needs of one cell
proc tumble::char::describe {cell} {
    lassign [::tumble::lookup $cell] family drive
    set entry [::tumble::check_family $family]
    set ports [dict get $entry ports]
    set functions [dict get $entry function]
    set sequential [dict get $entry sequential]
    lassign [lef_size [file join build cells $cell.lef]] width height
    set area [expr {$width * $height}]
    if {$sequential ne ""} {
        set outputs [list [dict get $sequential output]]
        set inputs [list [dict get $sequential clock] [dict get $sequential data]]
        if {[dict exists $sequential reset]} {
            lappend inputs [dict get $sequential reset]
        }
        return [dict create cell $cell family $family drive $drive ports $ports \
                    inputs $inputs outputs $outputs functions {} arcs {} \
                    sequential $sequential area $area]
    }
    if {$functions eq ""} {
        error "char: $cell has no logic function"
    }
    set outputs [dict keys $functions]
    set inputs {}
    foreach port [lrange $ports 0 end-2] {
        if {$port ni $outputs} {lappend inputs $port}
    }
    set arcs {}
    dict for {output function} $functions {
        lappend arcs {*}[arcs $inputs $output $function]
    }
    return [dict create cell $cell family $family drive $drive ports $ports \
                inputs $inputs outputs $outputs functions $functions arcs $arcs \
                sequential {} area $area]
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
# Characterise cells at corners
#-----------------------------------------------------------------------

# Runs every arc and leakage deck of the cells at the corners in one
# pool, and writes build/char/CELL/CORNER/tables.dict for each.
proc tumble::char::characterise {cells corner_names {limits signoff/tumble.limits.toml}} {
    set corners [read_corners $limits]
    foreach name $corner_names {
        if {![dict exists $corners $name]} {
            error "char: unknown corner '$name'; corners of the specification:\
                [join [dict keys $corners] {, }]"
        }
    }
    set index [read_template [kit_liberty] TIMING_DELAY_7x7ds1]
    set grid [expr {[llength [lindex $index 0]] * [llength [lindex $index 1]]}]

    # Decks
    set jobs {}
    foreach cell $cells {
        set description($cell) [describe $cell]
        set netlist [file normalize [file join build extracted $cell.spice]]
        if {![file readable $netlist]} {
            error "char: no extracted netlist $netlist; run signoff extract first"
        }
        set ports [dict get $description($cell) ports]
        set sequential [dict get $description($cell) sequential]
        foreach name $corner_names {
            set corner [dict get $corners $name]
            set base [file join build char $cell $name]
            file delete -force $base
            if {$sequential ne ""} {
                lappend jobs {*}[sequential_jobs $cell $ports $sequential \
                    [dict merge [list name $name] $corner] $netlist $index $base]
                continue
            }
            foreach arc [dict get $description($cell) arcs] {
                lassign $arc input output
                lassign [arc_deck $cell $ports $arc $corner $netlist $index] deck expected
                set runs [expr {[llength [lindex $arc 3]] * $grid}]
                lappend jobs [dict create key "$cell/$name/arc_${input}_$output" \
                    cell $cell corner $name folder [file join $base arc_${input}_$output] \
                    deck $deck expected $expected runs $runs]
            }
            set inputs [dict get $description($cell) inputs]
            lassign [leakage_deck $cell $ports $inputs $corner $netlist] deck expected
            lappend jobs [dict create key "$cell/$name/leakage" cell $cell corner $name \
                folder [file join $base leakage] deck $deck expected $expected \
                runs [expr {1 << [llength $inputs]}]]
        }
    }

    # Simulation
    set count [::tumble::job_count]
    set start [clock milliseconds]
    set results [run_pool $jobs $count 1]
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]

    # Tables
    foreach cell $cells {
        foreach name $corner_names {
            set corner [dict get $corners $name]
            set runs 0
            set seconds 0.0
            set processes 0
            foreach key [dict keys $results $cell/$name/*] {
                incr runs [dict get $results $key runs]
                incr processes
                set seconds [expr {$seconds + [dict get $results $key seconds]}]
            }
            if {[dict get $description($cell) sequential] ne ""} {
                set tables [sequential_tables $description($cell) \
                    [dict merge [list name $name] $corner] $index $results $cell/$name]
                dict set tables runs $runs
                dict set tables processes $processes
                dict set tables seconds $seconds
                write_file [file join build char $cell $name tables.dict] "$tables\n"
                puts [format "char: %s %s: %d ngspice runs in %d processes, %.1f s of simulation" \
                          $cell $name $runs $processes $seconds]
                puts [join [kind_lines $results $cell/$name] \n]
                continue
            }
            set leakage [dict create]
            set key "$cell/$name/leakage"
            set values [dict get $results $key values]
            set v 0
            foreach vector [vectors [dict get $description($cell) inputs]] {
                dict set leakage $vector [expr {[dict get $values l_$v] * 1e12}]
                incr v
            }
            set arcs {}
            foreach arc [dict get $description($cell) arcs] {
                lassign $arc input output
                set key "$cell/$name/arc_${input}_$output"
                lappend arcs [arc_tables $arc $corner $index \
                                  [dict get $results $key values] $leakage]
            }
            set tables [dict merge [dict filter $description($cell) key \
                    cell ports inputs outputs functions area] \
                [dict create corner [dict merge [list name $name] $corner] \
                     index $index leakage $leakage arcs $arcs \
                     runs $runs processes $processes seconds $seconds]]
            write_file [file join build char $cell $name tables.dict] "$tables\n"
            puts [format "char: %s %s: %d ngspice runs in %d processes, %.1f s of simulation" \
                      $cell $name $runs $processes $seconds]
            puts [join [kind_lines $results $cell/$name] \n]
        }
    }
    puts [format "char: %d processes on %d jobs at once, %.1f s elapsed" \
              [llength $jobs] $count $wall]
}

# Kind of a job from the last part of its key
proc tumble::char::job_kind {key} {
    set last [lindex [split $key /] end]
    switch -glob -- $last {
        clock       {return clock-to-Q}
        pulse       -
        reset_pulse {return "pulse width"}
        reset_*     {return reset}
        arc_*       {return [join [lrange [split $last _] 1 end] " to "]}
        default     {return $last}
    }
}

# Lines of the runs and seconds of one cell and corner by kind, slowest
# first
proc tumble::char::kind_lines {results prefix} {
    set kinds [dict create]
    foreach key [dict keys $results $prefix/*] {
        set kind [job_kind $key]
        if {![dict exists $kinds $kind]} {
            dict set kinds $kind {0 0.0}
        }
        lassign [dict get $kinds $kind] runs seconds
        dict set kinds $kind [list [expr {$runs + [dict get $results $key runs]}] \
                                  [expr {$seconds + [dict get $results $key seconds]}]]
    }
    set order [lsort -decreasing -real -index 1 [lmap {kind value} $kinds {
        list $kind [lindex $value 1]
    }]]
    set lines {}
    foreach entry $order {
        set kind [lindex $entry 0]
        lassign [dict get $kinds $kind] runs seconds
        lappend lines [format "char:   %-12s %5d runs %8.1f s" $kind $runs $seconds]
    }
    return $lines
}

# Tables of one cell at one corner, as written by characterise
proc tumble::char::read_tables {cell corner} {
    set path [file join build char $cell $corner tables.dict]
    set text [read_file $path]
    if {[catch {dict size $text}] || ![dict exists $text arcs] || ![dict exists $text leakage]} {
        error "char: $path is not a table file"
    }
    return $text
}
