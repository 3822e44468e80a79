#-----------------------------------------------------------------------
# injection.tcl         single-node strikes on a triple flip-flop
#-----------------------------------------------------------------------

package require Tcl 8.6

namespace eval injection {

    # Strike: double exponential of 5 ps rise and 50 ps fall
    variable charge_fc  100.0
    variable rise_ps    5.0
    variable fall_ps    50.0

    # Strike time and the settling after it, in ns
    variable strike_ns  0.2
    variable settle_ns  1.5
    variable step_ps    10

    # Edge strikes: start of the CLK edge and its ramp, and strike
    # starts counted from the start of the edge
    variable edge_ns         0.4
    variable edge_ramp_ps    50
    variable edge_offsets_ps {-150 -50 50}

    # Q counts as wrong farther than this share of VDD from its value
    variable wrong_share 0.1

    variable here [file dirname [file normalize [info script]]]
    variable runs 0
}

#-----------------------------------------------------------------------
# Nodes
#-----------------------------------------------------------------------

# Element lines of one subcircuit, continuation lines joined
proc injection::subcircuit {path cell} {
    if {![file readable $path]} {
        error "injection: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set text [regsub -all {\n\+} $text " "]
    set ports ""
    set body {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {$words eq "" || [string index [lindex $words 0] 0] eq "*"} continue
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set ports [lrange $words 2 end]
            set inside 1
        } elseif {$first eq ".ends" && $inside} {
            return [list $ports $body]
        } elseif {$inside} {
            lappend body $words
        }
    }
    error "injection: $path holds no complete subcircuit $cell"
}

# Nets of the element lines. A subcircuit call lists its nets, then its
# subcircuit or model, then parameters.
proc injection::nets {body} {
    set nets {}
    foreach words $body {
        set kind [string tolower [string index [lindex $words 0] 0]]
        switch -- $kind {
            x {
                set last [lsearch -glob [lrange $words 1 end] *=*]
                set last [expr {$last < 0 ? [llength $words] - 1 : $last + 1}]
                set terminals [lrange $words 1 $last-2]
            }
            m       {set terminals [lrange $words 1 4]}
            r - c   {set terminals [lrange $words 1 2]}
            default {error "injection: element '[lindex $words 0]' is not known"}
        }
        if {$terminals eq ""} {
            error "injection: element '[lindex $words 0]' has no nets"
        }
        foreach word $terminals {
            dict set nets $word 1
        }
    }
    return [dict keys $nets]
}

# Struck nodes: every inner net of the schematic, and the output
proc injection::schematic_nodes {path cell output} {
    lassign [subcircuit $path $cell] ports body
    if {$output ni $ports} {
        error "injection: $output is no port of $cell in $path"
    }
    set nodes {}
    foreach net [nets $body] {
        if {$net ni $ports} {
            lappend nodes $net
        }
    }
    if {$nodes eq ""} {
        error "injection: $cell in $path has no inner net"
    }
    return [concat [lsort $nodes] [list $output]]
}

# Channel terminals and gate of every transistor of a schematic body,
# as {drain gate source}
proc injection::transistors {body} {
    set devices {}
    foreach words $body {
        set kind [string tolower [string index [lindex $words 0] 0]]
        if {$kind ni {x m} || [llength $words] < 6} {
            error "injection: element '[lindex $words 0]' is no transistor"
        }
        lappend devices [lrange $words 1 3]
    }
    return $devices
}

# Clock nets: the clock port and every net that only inverters of a
# clock net drive
proc injection::clock_nets {devices clock} {
    set clocks [list $clock]
    set changed 1
    while {$changed} {
        set changed 0
        set drivers [dict create]
        foreach device $devices {
            lassign $device drain gate source
            foreach {node other} [list $drain $source $source $drain] {
                dict lappend drivers $node [list $gate $other]
            }
        }
        dict for {node driven} $drivers {
            if {$node in $clocks || $node in {VDD VSS}} continue
            set inverter 1
            foreach pair $driven {
                lassign $pair gate other
                if {$gate ni $clocks || $other ni {VDD VSS}} {
                    set inverter 0
                }
            }
            if {$inverter} {
                lappend clocks $node
                set changed 1
            }
        }
    }
    return $clocks
}

# Inner series nodes of the clocked stages: nets that drive no gate,
# grouped by the transistors that join two of them, in a group where
# some transistor on a clock net touches them
proc injection::series_nodes {path cell clock} {
    lassign [subcircuit $path $cell] ports body
    if {$clock ni $ports} {
        error "injection: $clock is no port of $cell in $path"
    }
    set devices [transistors $body]
    set clocks [clock_nets $devices $clock]
    set gates {}
    foreach device $devices {
        lappend gates [lindex $device 1]
    }
    set series {}
    foreach device $devices {
        lassign $device drain gate source
        foreach node [list $drain $source] {
            if {$node ni $ports && $node ni $gates && $node ni $series} {
                lappend series $node
            }
        }
    }

    # Groups joined through series transistors, then those with a clock
    foreach node $series {
        set group($node) $node
    }
    set changed 1
    while {$changed} {
        set changed 0
        foreach device $devices {
            lassign $device drain gate source
            if {$drain in $series && $source in $series
                && $group($drain) ne $group($source)} {
                set low [lindex [lsort [list $group($drain) $group($source)]] 0]
                set group($drain) $low
                set group($source) $low
                set changed 1
            }
        }
    }
    set clocked {}
    foreach device $devices {
        lassign $device drain gate source
        if {$gate ni $clocks} continue
        foreach node [list $drain $source] {
            if {$node in $series} {
                dict set clocked $group($node) 1
            }
        }
    }
    set nodes {}
    foreach node $series {
        if {[dict exists $clocked $group($node)]} {
            lappend nodes $node
        }
    }
    if {$nodes eq ""} {
        error "injection: $cell in $path has no series node in a clocked stage"
    }
    return [lsort $nodes]
}

# Every struck node must be a net of the netlist that is simulated
proc injection::check_nodes {nodes path cell} {
    lassign [subcircuit $path $cell] ports body
    set present [concat $ports [nets $body]]
    set missing {}
    foreach node $nodes {
        if {$node ni $present} {
            lappend missing $node
        }
    }
    if {$missing ne ""} {
        error "injection: $path lacks [llength $missing] struck nodes of $cell: [join $missing {, }]"
    }
}

#-----------------------------------------------------------------------
# Strike
#-----------------------------------------------------------------------

# Peak of the double exponential I0 (exp(-t/fall) - exp(-t/rise)),
# whose charge is I0 (fall - rise), in A
proc injection::amplitude {charge_fc rise_ps fall_ps} {
    if {$fall_ps <= $rise_ps} {
        error "injection: fall time $fall_ps ps is not longer than rise time $rise_ps ps"
    }
    return [expr {$charge_fc * 1e-15 / (($fall_ps - $rise_ps) * 1e-12)}]
}

# EXP source values of a strike; amplitude 0 leaves the source idle
proc injection::exp_values {amplitude {start_ns ""}} {
    variable rise_ps
    variable fall_ps
    variable strike_ns
    if {$start_ns eq ""} {
        set start_ns $strike_ns
    }
    return [format "0 %.6g %.6gn %.6gp %.6gn %.6gp" $amplitude $start_ns $rise_ps \
                $start_ns $fall_ps]
}

# The netlist with two idle sources on every node, one that discharges
# it to VSS and one that charges it from VDD. They go inside the cell's
# subcircuit, because ngspice fails on top-level elements tied to a
# subcircuit's inner nodes.
proc injection::struck_netlist {path cell nodes target} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp -nocase -indices -lineanchor "^\\.subckt\\s+$cell\\s" $text start]} {
        error "injection: $path holds no subcircuit $cell"
    }
    if {![regexp -nocase -indices -lineanchor -start [lindex $start 1] {^\.ends\y} $text end]} {
        error "injection: subcircuit $cell in $path has no .ends"
    }
    set lines {}
    set index 0
    foreach node $nodes {
        incr index
        lappend lines "Idischarge_$index $node VSS EXP([exp_values 0])" \
                      "Icharge_$index VDD $node EXP([exp_values 0])"
    }
    set at [lindex $end 0]
    set handle [open $target w]
    puts -nonewline $handle "[string range $text 0 $at-1][join $lines \n]\n[string range $text $at end]"
    close $handle
    return $target
}

# Outcome of one strike: wrong when Q ends farther than the share of
# VDD from the stored value
proc injection::judge {q stored vdd} {
    variable wrong_share
    if {![string is double -strict $q] || [string match -nocase *n* $q]} {
        error "injection: Q = '$q' is no number"
    }
    return [expr {abs($q - $stored * $vdd) > $wrong_share * $vdd ? "wrong" : "held"}]
}

# Outcome of one edge strike: wrong when Q ends farther than the share
# of VDD from Q of the same deck without a strike
proc injection::judge_edge {q reference vdd} {
    variable wrong_share
    foreach value [list $q $reference] {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "injection: Q = '$value' is no number"
        }
    }
    return [expr {abs($q - $reference) > $wrong_share * $vdd ? "wrong" : "held"}]
}

#-----------------------------------------------------------------------
# Bench
#-----------------------------------------------------------------------

# Deck of one state: the stored value with CLK at its level, D at the
# complement and the reset inactive. With an edge, CLK leaves that
# level at edge_ns for the other one.
proc injection::state_deck {header netlist cell ports sequential stored clock_level vdd {edge ""}} {
    variable edge_ns
    variable edge_ramp_ps
    set clock [string tolower [dict get $sequential clock]]
    set data  [string tolower [dict get $sequential data]]
    set out   [string tolower [dict get $sequential output]]
    set data_level [expr {!$stored}]
    set before [expr {$clock_level ? $vdd : 0}]
    switch -- $edge {
        "" {
            set title "CLK $clock_level"
            set source $before
        }
        rising - falling {
            if {($edge eq "rising") == $clock_level} {
                error "injection: a $edge edge cannot start with CLK at $clock_level"
            }
            set after [expr {$clock_level ? 0 : $vdd}]
            set title "CLK $edge"
            set source [format "PWL(0 %s %.4gn %s %.4gn %s)" $before $edge_ns $before \
                            [expr {$edge_ns + $edge_ramp_ps / 1000.0}] $after]
        }
        default {error "injection: unknown edge '$edge'"}
    }
    set lines [list "* injection bench: $cell, stored $stored, $title" \
        ".include $header" ".include $netlist" "" \
        "VDD vdd 0 $vdd" "VSS vss 0 0" \
        "V$clock $clock 0 $source" \
        "V$data $data 0 [expr {$data_level ? $vdd : 0}]"]
    if {[dict exists $sequential reset]} {
        set reset [string tolower [dict get $sequential reset]]
        lappend lines "V$reset $reset 0 $vdd"
    }
    lappend lines "XDUT [string tolower $ports] $cell" \
        [::tumble::char::nodeset $sequential $stored $clock_level $data_level $vdd $out] \
        ".end" ""
    return [join $lines \n]
}

# Strike one node in a session, then idle its source again. Amplitude 0
# gives the run without a strike.
proc injection::strike {channel index direction amplitude out {start_ns ""} {stop_ns ""}} {
    variable strike_ns
    variable settle_ns
    variable step_ps
    variable runs
    incr runs
    set source [expr {$direction eq "discharge" ? "i.xdut.idischarge_$index" : "i.xdut.icharge_$index"}]
    if {$start_ns eq ""} {
        set start_ns $strike_ns
    }
    if {$stop_ns eq ""} {
        set stop_ns [expr {$start_ns + $settle_ns}]
    }
    set values [::tumble::char::session_run $channel [list \
        "alter @$source\[exp\] = \[ [exp_values $amplitude $start_ns] \]" \
        "tran ${step_ps}p [format %.4g $stop_ns]n 0 ${step_ps}p" \
        "meas tran q_end find v($out) at=[format %.4g [expr {$stop_ns - 0.01}]]n" \
        "alter @$source\[exp\] = \[ [exp_values 0] \]" \
        "destroy all"]]
    foreach name {q_end} {
        if {![dict exists $values $name]} {
            error "injection: ngspice printed no $name for $source"
        }
    }
    return $values
}

# Strike starts of one state: the fixed strike time when the clock
# rests, else each offset from the start of the edge
proc injection::starts {edge} {
    variable strike_ns
    variable edge_ns
    variable edge_offsets_ps
    if {$edge eq ""} {
        return [list $strike_ns]
    }
    return [lmap offset $edge_offsets_ps {format %.4g [expr {$edge_ns + $offset / 1000.0}]}]
}

# One state in its own ngspice session: the levels before any strike
# set each strike's sense, then every listed node is struck at every
# start. Prints the counts and a line for each strike that leaves Q
# wrong.
proc injection::job {job} {
    variable charge_fc
    variable rise_ps
    variable fall_ps
    variable edge_ns
    variable edge_ramp_ps
    variable settle_ns
    dict with job {}
    set out [string tolower [dict get $sequential output]]
    set deck [state_deck $header $netlist $cell $ports $sequential $stored $clock_level $vdd $edge]
    set channel [::tumble::char::session_open [file join $folder session] $deck]

    # Levels before the strike
    set commands [list "op"]
    foreach index $indices {
        set node [lindex $nodes $index-1]
        set probe [expr {$node eq [dict get $sequential output] ? $out : "xdut.$node"}]
        lappend commands "let level_$index = v($probe)" "print level_$index"
    }
    lappend commands "destroy all"
    set levels [::tumble::char::session_run $channel $commands]

    # Q without a strike, for an edge: the stored value after a falling
    # edge and D after a rising one
    set stop ""
    set reference ""
    if {$edge ne ""} {
        set stop [expr {$edge_ns + $edge_ramp_ps / 1000.0 + $settle_ns}]
        set values [strike $channel [lindex $indices 0] discharge 0 $out $edge_ns $stop]
        set reference [dict get $values q_end]
        set expected [expr {$edge eq "rising" ? !$stored : $stored}]
        if {[judge $reference $expected $vdd] eq "wrong"} {
            error "injection: without a strike Q ends at $reference V after the $edge edge with stored $stored"
        }
    }

    set amplitude [amplitude $charge_fc $rise_ps $fall_ps]
    set label [expr {$edge eq "" ? "CLK $clock_level" : "CLK $edge"}]
    set strikes 0
    set upsets 0
    foreach index $indices {
        set node [lindex $nodes $index-1]
        if {![dict exists $levels level_$index]} {
            error "injection: ngspice printed no level of $node"
        }
        set level [dict get $levels level_$index]
        set direction [expr {$level > $vdd / 2.0 ? "discharge" : "charge"}]
        foreach start [starts $edge] {
            set values [strike $channel $index $direction $amplitude $out $start $stop]
            incr strikes
            set q [dict get $values q_end]
            if {$edge eq ""} {
                set outcome [judge $q $stored $vdd]
            } else {
                set outcome [judge_edge $q $reference $vdd]
            }
            if {$outcome eq "wrong"} {
                incr upsets
                puts "injection: $node ($direction at [format %.3f $start] ns) with stored $stored,\
                    $label leaves [dict get $sequential output] at $q V"
            }
        }
    }
    ::tumble::char::session_close $channel
    puts "strikes = $strikes"
    puts "upsets = $upsets"
}

# Every state as a job of the pool: four with the clock at rest, on
# every node, and four at its edges, on the edge set (the series nodes
# of the clocked stages, or every node)
proc injection::main {cell args} {
    variable here
    set edge_set series
    foreach {option value} $args {
        if {$option ne "-edges" || $value ni {series all}} {
            error "injection: usage: injection.tcl CELL ?-edges series|all?"
        }
        set edge_set $value
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "injection: $name is not set"
        }
    }
    set vdd $::env(SIGNOFF_VDD)
    if {![string is double -strict $vdd]} {
        error "injection: SIGNOFF_VDD '$vdd' is no number"
    }

    # Cell description and the kit's session helpers
    set root [file dirname $here]
    lappend ::auto_path [file join $root tcl]
    package require tumble
    ::tumble::load_char
    lassign [::tumble::lookup $cell] family
    set entry [::tumble::check_family $family]
    set sequential [dict get $entry sequential]
    if {$sequential eq ""} {
        error "injection: $cell is no flip-flop"
    }
    set ports [dict get $entry ports]
    set output [dict get $sequential output]

    # Nodes from the schematic, present in the netlist simulated
    set schematic [file join $root build cells $cell.spice]
    set nodes [schematic_nodes $schematic $cell $output]
    check_nodes $nodes $::env(SIGNOFF_NETLIST) $cell
    if {$edge_set eq "all"} {
        set edge_nodes $nodes
    } else {
        set edge_nodes [series_nodes $schematic $cell [dict get $sequential clock]]
    }
    set netlist [struck_netlist $::env(SIGNOFF_NETLIST) $cell $nodes \
                     [file join $::env(SIGNOFF_DIR) struck.spice]]
    set every {}
    set edge_indices {}
    for {set index 1} {$index <= [llength $nodes]} {incr index} {
        lappend every $index
        if {[lindex $nodes $index-1] in $edge_nodes} {
            lappend edge_indices $index
        }
    }

    # Jobs, the edge states first since they take longest
    set states {}
    foreach stored {0 1} {
        lappend states [list $stored 0 rising $edge_indices] [list $stored 1 falling $edge_indices]
    }
    foreach stored {0 1} {
        foreach clock_level {0 1} {
            lappend states [list $stored $clock_level "" $every]
        }
    }
    set jobs {}
    set keys {}
    foreach state $states {
        lassign $state stored clock_level edge indices
        set key [expr {$edge eq "" ? "${stored}_$clock_level" : "${stored}_$edge"}]
        set folder [file normalize [file join $::env(SIGNOFF_DIR) state_$key]]
        set input [dict create cell $cell ports $ports sequential $sequential \
            header [file normalize $::env(SIGNOFF_HEADER)] netlist [file normalize $netlist] \
            nodes $nodes indices $indices stored $stored clock_level $clock_level edge $edge \
            vdd $vdd folder $folder]
        lappend jobs [dict create key injection/$key folder $folder input $input runs 0 \
            expected {strikes upsets} \
            command [list [info nameofexecutable] [file join $here injection.tcl] job.dict]]
        lappend keys $key $edge
    }
    set results [::tumble::char::run_pool $jobs [::tumble::job_count]]

    # Counts, the edges apart
    set counts [dict create strikes 0 settled 0 rising 0 falling 0 edge_strikes 0]
    foreach {key edge} $keys {
        set values [dict get $results injection/$key values]
        set folder [file join $::env(SIGNOFF_DIR) state_$key]
        foreach line [split [::tumble::char::read_file [file join $folder run.log]] \n] {
            if {[string match "injection: *" $line]} {
                puts $line
            }
        }
        dict incr counts strikes [expr {int([dict get $values strikes])}]
        if {$edge ne ""} {
            dict incr counts edge_strikes [expr {int([dict get $values strikes])}]
        }
        dict incr counts [expr {$edge eq "" ? "settled" : $edge}] [expr {int([dict get $values upsets])}]
    }
    puts "nodes = [llength $nodes]"
    puts "edge_nodes = [llength $edge_nodes]"
    puts "strikes = [dict get $counts strikes]"
    puts "edge_strikes = [dict get $counts edge_strikes]"
    puts "settled_upsets = [dict get $counts settled]"
    puts "rising_upsets = [dict get $counts rising]"
    puts "falling_upsets = [dict get $counts falling]"
    puts "upsets = [expr {[dict get $counts settled] + [dict get $counts rising] + [dict get $counts falling]}]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] == 1 && [file tail [lindex $::argv 0]] eq "job.dict"} {
        set status [catch {
            lappend ::auto_path [file join [file dirname $::injection::here] tcl]
            package require tumble
            ::tumble::load_char
            set handle [open [lindex $::argv 0] r]
            set job [read $handle]
            close $handle
            injection::job $job
        } message]
    } elseif {[llength $::argv] < 1} {
        puts stderr "usage: tclsh benches/injection.tcl CELL ?-edges series|all?"
        exit 2
    } else {
        set status [catch {injection::main {*}$::argv} message]
    }
    if {$status} {
        puts stderr $message
        exit 1
    }
}
