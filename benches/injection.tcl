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
proc injection::exp_values {amplitude} {
    variable rise_ps
    variable fall_ps
    variable strike_ns
    return [format "0 %.6g %.6gn %.6gp %.6gn %.6gp" $amplitude $strike_ns $rise_ps \
                $strike_ns $fall_ps]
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

#-----------------------------------------------------------------------
# Bench
#-----------------------------------------------------------------------

# Deck of one state: the stored value with CLK at its level, D at the
# complement and the reset inactive
proc injection::state_deck {header netlist cell ports sequential stored clock_level vdd} {
    set clock [string tolower [dict get $sequential clock]]
    set data  [string tolower [dict get $sequential data]]
    set out   [string tolower [dict get $sequential output]]
    set data_level [expr {!$stored}]
    set lines [list "* injection bench: $cell, stored $stored, CLK $clock_level" \
        ".include $header" ".include $netlist" "" \
        "VDD vdd 0 $vdd" "VSS vss 0 0" \
        "V$clock $clock 0 [expr {$clock_level ? $vdd : 0}]" \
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

# Strike one node in a session, then idle its source again
proc injection::strike {channel index direction amplitude out} {
    variable strike_ns
    variable settle_ns
    variable step_ps
    variable runs
    incr runs
    set source [expr {$direction eq "discharge" ? "i.xdut.idischarge_$index" : "i.xdut.icharge_$index"}]
    set stop [expr {$strike_ns + $settle_ns}]
    set values [::tumble::char::session_run $channel [list \
        "alter @$source\[exp\] = \[ [exp_values $amplitude] \]" \
        "tran ${step_ps}p [format %.4g $stop]n 0 ${step_ps}p" \
        "meas tran q_end find v($out) at=[format %.4g [expr {$stop - 0.01}]]n" \
        "alter @$source\[exp\] = \[ [exp_values 0] \]" \
        "destroy all"]]
    foreach name {q_end} {
        if {![dict exists $values $name]} {
            error "injection: ngspice printed no $name for $source"
        }
    }
    return $values
}

proc injection::main {cell} {
    variable here
    variable charge_fc
    variable rise_ps
    variable fall_ps
    variable runs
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
    set nodes [schematic_nodes [file join $root build cells $cell.spice] $cell $output]
    check_nodes $nodes $::env(SIGNOFF_NETLIST) $cell
    set netlist [struck_netlist $::env(SIGNOFF_NETLIST) $cell $nodes \
                     [file join $::env(SIGNOFF_DIR) struck.spice]]
    set amplitude [amplitude $charge_fc $rise_ps $fall_ps]
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1

    set upsets 0
    set strikes 0
    foreach stored {0 1} {
        foreach clock_level {0 1} {
            set folder [file join $::env(SIGNOFF_DIR) state_${stored}_$clock_level]
            set deck [state_deck $::env(SIGNOFF_HEADER) $netlist $cell $ports \
                          $sequential $stored $clock_level $vdd]
            set channel [::tumble::char::session_open $folder $deck]

            # Levels before the strike
            set commands [list "op"]
            set index 0
            foreach node $nodes {
                incr index
                set probe [expr {$node eq $output ? [string tolower $output] : "xdut.$node"}]
                lappend commands "let level_$index = v($probe)" "print level_$index"
            }
            lappend commands "destroy all"
            set levels [::tumble::char::session_run $channel $commands]

            set index 0
            foreach node $nodes {
                incr index
                if {![dict exists $levels level_$index]} {
                    error "injection: ngspice printed no level of $node"
                }
                set level [dict get $levels level_$index]
                set direction [expr {$level > $vdd / 2.0 ? "discharge" : "charge"}]
                set values [strike $channel $index $direction $amplitude \
                                [string tolower $output]]
                incr strikes
                set outcome [judge [dict get $values q_end] $stored $vdd]
                if {$outcome eq "wrong"} {
                    incr upsets
                    puts "injection: $node ($direction) with stored $stored, CLK $clock_level\
                        leaves $output at [dict get $values q_end] V"
                }
            }
            ::tumble::char::session_close $channel
        }
    }
    puts "nodes = [llength $nodes]"
    puts "strikes = $strikes"
    puts "upsets = $upsets"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh benches/injection.tcl CELL"
        exit 2
    }
    if {[catch {injection::main [lindex $::argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
