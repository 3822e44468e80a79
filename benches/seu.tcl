#-----------------------------------------------------------------------
# seu.tcl               critical charge of flip-flop storage nodes
#-----------------------------------------------------------------------

package require Tcl 8.6

namespace eval seu {

    # Bisection of the strike charge
    variable high_fc    100.0
    variable steps      12

    # Reference flip-flop of the kit: its storage loops as named in the
    # kit's CDL, master net6 and net4, slave net5 and net2. The master is
    # written from !D while CLK is low, and Q follows net5.
    variable kit_cell   sg13g2_dfrbp_1
    variable kit_ports  {Q Q_N CLK D RESET_B VDD VSS}
    variable kit_nodes  {net6 net4 net5 net2}

    variable here [file dirname [file normalize [info script]]]
}

#-----------------------------------------------------------------------
# Search
#-----------------------------------------------------------------------

# Least charge in fC that upsets a node, by bisection from 0 to high in
# a fixed count of steps. simulate takes a charge and gives upset or
# held. Returns {charge 1}, or {high 0} when high does not upset.
proc seu::critical {simulate high steps} {
    set outcome [{*}$simulate $high]
    if {$outcome ni {upset held}} {
        error "seu: strike outcome '$outcome' is not upset or held"
    }
    if {$outcome eq "held"} {
        return [list $high 0]
    }
    set low 0.0
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set outcome [{*}$simulate $middle]
        switch -- $outcome {
            upset   {set high $middle}
            held    {set low $middle}
            default {error "seu: strike outcome '$outcome' is not upset or held"}
        }
    }
    return [list $high 1]
}

# A node is upset when it ends on the other side of VDD/2
proc seu::outcome {before after vdd} {
    foreach value [list $before $after] {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "seu: node voltage '$value' is no number"
        }
    }
    return [expr {($before > $vdd / 2.0) != ($after > $vdd / 2.0) ? "upset" : "held"}]
}

# The least critical charge over nodes and states, as {node state fC};
# a node that held at the highest charge never counts as least
proc seu::least {results} {
    set best ""
    dict for {key result} $results {
        lassign $result charge upset
        if {!$upset} continue
        if {$best eq "" || $charge < [lindex $best 2]} {
            set best [list {*}$key $charge]
        }
    }
    return $best
}

#-----------------------------------------------------------------------
# Decks
#-----------------------------------------------------------------------

# .nodeset of the kit's flip-flop, stored value with CLK at its level
# and D at the complement
proc seu::kit_nodeset {stored clock_level vdd} {
    set level(1) $vdd
    set level(0) 0
    set master [expr {$clock_level ? $stored : !$stored}]
    return ".nodeset v(xdut.net5)=$level($stored) v(xdut.net2)=$level([expr {!$stored}])\
        v(xdut.net4)=$level($master) v(xdut.net6)=$level([expr {!$master}])\
        v(q)=$level($stored)"
}

# Session deck of one state with the struck netlist
proc seu::state_deck {cell ports sequential corner netlist stored clock_level} {
    variable kit_cell
    set vdd [dict get $corner vdd]
    set lines [::tumble::char::header "$cell, stored $stored, CLK $clock_level" $netlist $corner]
    if {$cell eq $kit_cell} {
        lappend lines "Vclk clk 0 [expr {$clock_level ? $vdd : 0}]" \
            "Vd d 0 [expr {$stored ? 0 : $vdd}]" "Vreset reset_b 0 $vdd" \
            "XDUT q q_n clk d reset_b vdd vss $cell" [kit_nodeset $stored $clock_level $vdd]
    } else {
        set clock [string tolower [dict get $sequential clock]]
        set data  [string tolower [dict get $sequential data]]
        set out   [string tolower [dict get $sequential output]]
        lappend lines "V$clock $clock 0 [expr {$clock_level ? $vdd : 0}]" \
            "V$data $data 0 [expr {$stored ? 0 : $vdd}]"
        if {[dict exists $sequential reset]} {
            set reset [string tolower [dict get $sequential reset]]
            lappend lines "V$reset $reset 0 $vdd"
        }
        lappend lines "XDUT [string tolower $ports] $cell" \
            [::tumble::char::nodeset $sequential $stored $clock_level [expr {!$stored}] $vdd $out]
    }
    lappend lines ".end" ""
    return [join $lines \n]
}

#-----------------------------------------------------------------------
# Job: every state of one node of one cell at one corner
#-----------------------------------------------------------------------

proc seu::job {job} {
    variable high_fc
    variable steps
    dict with job {}
    set vdd [dict get $corner vdd]
    set netlist [::injection::struck_netlist $source $cell [list $node] \
                     [file join $folder struck.spice]]
    set runs 0
    foreach stored {0 1} {
        foreach clock_level {0 1} {
            set deck [state_deck $cell $ports $sequential $corner $netlist $stored $clock_level]
            set channel [::tumble::char::session_open [file join $folder state_${stored}_$clock_level] $deck]
            set values [::tumble::char::session_run $channel \
                [list "op" "let before = v(xdut.$node)" "print before" "destroy all"]]
            if {![dict exists $values before]} {
                error "seu: ngspice printed no level of $node"
            }
            set before [dict get $values before]
            set direction [expr {$before > $vdd / 2.0 ? "discharge" : "charge"}]
            set simulate [list ::seu::strike $channel $node $direction $before $vdd ::seu::runs]
            set ::seu::runs 0
            lassign [critical $simulate $high_fc $steps] charge upset
            incr runs $::seu::runs
            ::tumble::char::session_close $channel
            puts [format "charge_%d_%d = %.3f" $stored $clock_level $charge]
            puts "upset_${stored}_$clock_level = $upset"
        }
    }
    puts "runs = $runs"
}

# One strike of the given charge on the node in its session
proc seu::strike {channel node direction before vdd counter charge_fc} {
    upvar #0 $counter runs
    incr runs
    set amplitude [::injection::amplitude $charge_fc $::injection::rise_ps $::injection::fall_ps]
    set values [::injection::strike $channel 1 $direction $amplitude "xdut.$node"]
    return [outcome $before [dict get $values q_end] $vdd]
}

#-----------------------------------------------------------------------
# Tables
#-----------------------------------------------------------------------

proc seu::state_label {stored clock_level} {
    return "[expr {$clock_level ? {CLK high} : {CLK low}}], stored $stored"
}

# reStructuredText tables of critical charge, one per cell
proc seu::page {cells corners results run} {
    set lines [list "Critical charge" "===============" "" \
        "Generated by benches/seu.tcl (make seu); do not edit." "" \
        "A double-exponential current of 5 ps rise and 50 ps fall strikes one\
storage node of the extracted netlist, discharging a node at 1 to VSS or\
charging a node at 0 from VDD. The critical charge is the least charge whose\
strike leaves the node on the other side of VDD/2, found by bisection from 0 to\
100 fC in 12 steps, with D held at the complement of the stored value.\
\"above 100\" means that 100 fC did not upset the node. The kit's\
sg13g2_dfrbp_1 is simulated on its CDL schematic, as its layout carries no\
labels on inner nets. $run" ""]
    foreach cell $cells {
        set nodes [dict get $results $cell nodes]
        lappend lines "" $cell [string repeat - [string length $cell]] "" \
            "The table below gives the critical charge of each storage node of $cell in fC." "" \
            ".. list-table::" "   :header-rows: 1" ""
        set header [list Node]
        foreach corner $corners {
            foreach stored {0 1} {
                foreach clock_level {0 1} {
                    lappend header "$corner, [state_label $stored $clock_level]"
                }
            }
        }
        set rows [list $header]
        foreach node $nodes {
            set row [list $node]
            foreach corner $corners {
                foreach stored {0 1} {
                    foreach clock_level {0 1} {
                        lassign [dict get $results $cell charges $corner $node $stored,$clock_level] \
                            charge upset
                        lappend row [expr {$upset ? [format %.1f $charge] : "above 100"}]
                    }
                }
            }
            lappend rows $row
        }
        foreach row $rows {
            set first 1
            foreach item $row {
                lappend lines [expr {$first ? "   * - $item" : "     - $item"}]
                set first 0
            }
        }
        foreach corner $corners {
            set least [least [dict get $results $cell flat $corner]]
            if {$least eq ""} {
                lappend lines "" "At $corner no storage node of $cell was upset by 100 fC."
            } else {
                lassign $least node state charge
                lassign [split $state ,] stored clock_level
                lappend lines "" "At $corner the least critical charge of $cell is\
[format %.1f $charge] fC, on $node with [state_label $stored $clock_level]."
            }
        }
    }
    return "[join $lines \n]\n"
}

#-----------------------------------------------------------------------
# Main
#-----------------------------------------------------------------------

proc seu::main {args} {
    variable here
    variable kit_cell
    variable kit_ports
    variable kit_nodes
    set root [file dirname $here]
    cd $root
    lappend ::auto_path [file join $root tcl]
    package require tumble
    ::tumble::load_char
    uplevel #0 [list source [file join $here injection.tcl]]

    set corners {tt ss}
    set known [::tumble::char::read_corners signoff/tumble.limits.toml]
    set cells {}
    foreach cell [::tumble::cellnames] {
        lassign [::tumble::lookup $cell] family
        if {[dict get [::tumble::check_family $family] sequential] ne ""} {
            lappend cells $cell
        }
    }
    set kit_cdl [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell cdl sg13g2_stdcell.cdl]
    set kit_netlist [file join build seu $kit_cell.spice]
    file mkdir [file dirname $kit_netlist]
    kit_subcircuit $kit_cdl $kit_cell $kit_netlist

    # Jobs: one for every cell, corner and storage node
    set jobs {}
    set description [dict create]
    foreach cell [concat $cells [list $kit_cell]] {
        if {$cell eq $kit_cell} {
            set ports $kit_ports
            set sequential {}
            set nodes $kit_nodes
            set source [file normalize $kit_netlist]
        } else {
            lassign [::tumble::lookup $cell] family
            set entry [::tumble::check_family $family]
            set ports [dict get $entry ports]
            set sequential [dict get $entry sequential]
            set nodes {}
            foreach copy [dict get $sequential copies] {
                lappend nodes m_$copy mb_$copy s_$copy sb_$copy
            }
            set source [file normalize [file join build extracted $cell.spice]]
            if {![file readable $source]} {
                error "seu: no extracted netlist $source; run make extracted first"
            }
        }
        dict set description $cell nodes $nodes
        foreach corner_name $corners {
            set corner [dict get $known $corner_name]
            foreach node $nodes {
                set folder [file normalize [file join build seu $cell $corner_name $node]]
                set input [dict create cell $cell ports $ports sequential $sequential \
                    corner $corner source $source node $node folder $folder]
                set expected {runs}
                foreach state {0_0 0_1 1_0 1_1} {
                    lappend expected charge_$state upset_$state
                }
                lappend jobs [dict create key $cell/$corner_name/$node cell $cell \
                    corner $corner_name folder $folder input $input runs 0 expected $expected \
                    command [list [info nameofexecutable] [file join $here seu.tcl] job.dict]]
            }
        }
    }
    set start [clock seconds]
    set pool [::tumble::char::run_pool $jobs [::tumble::job_count]]
    set elapsed [expr {[clock seconds] - $start}]

    # Results and page
    set results [dict create]
    set total 0
    foreach cell [concat $cells [list $kit_cell]] {
        dict set results $cell nodes [dict get $description $cell nodes]
        foreach corner_name $corners {
            dict set results $cell flat $corner_name {}
            foreach node [dict get $description $cell nodes] {
                set values [dict get $pool $cell/$corner_name/$node values]
                incr total [dict get $pool $cell/$corner_name/$node runs]
                foreach stored {0 1} {
                    foreach clock_level {0 1} {
                        set result [list [dict get $values charge_${stored}_$clock_level] \
                                        [dict get $values upset_${stored}_$clock_level]]
                        dict set results $cell charges $corner_name $node $stored,$clock_level $result
                        dict set results $cell flat $corner_name [list $node $stored,$clock_level] $result
                    }
                }
            }
        }
    }
    set run "The tables come from the make seu run of [clock format $start -format %Y-%m-%d -gmt 1]\
with $total strikes in $elapsed s on [::tumble::job_count] jobs."
    ::tumble::char::write_file doc/seu.rst [page [concat $cells [list $kit_cell]] $corners $results $run]
    puts "seu: $total strikes in $elapsed s, wrote doc/seu.rst"

    # Diffusion spacing of the storage nodes of different copies
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set lines [list "Storage node spacing" "====================" "" \
        "Generated by benches/seu.tcl (make seu) with char/spacing.py; do not edit." "" \
        "The spacing script extracts each cell's GDS with the kit's connectivity and\
gives the least edge-to-edge distance between the source and drain diffusion\
of the storage nodes (m and s) of every pair of copies, in um. The kit's\
sg13g2_dfrbp_1 holds one copy, so it has no pair of copies to space. The\
tables come from the make seu run of [clock format $start -format %Y-%m-%d -gmt 1]."]
    foreach cell $cells {
        set gds [file join build cells $cell.gds]
        if {[catch {exec $python [file join $root char spacing.py] $gds $cell 2>@1} output]} {
            error "seu: spacing of $cell failed: $output"
        }
        set rows {}
        set least ""
        foreach line [split $output \n] {
            if {[regexp {^spacing: least (\S+) (\S+) (\S+)$} $line -> first second distance]} {
                set least [list $first $second $distance]
            } elseif {[regexp {^spacing: (\S+) (\S+) (\S+)$} $line -> first second distance]} {
                lappend rows [list $first $second $distance]
            }
        }
        if {$rows eq "" || $least eq ""} {
            error "seu: the spacing script printed no pairs for $cell"
        }
        lappend lines "" $cell [string repeat - [string length $cell]] "" \
            "The table below gives the pairs of $cell, read from $gds. The nearest\
pair is [lindex $least 0] and [lindex $least 1], at [lindex $least 2] um." "" \
            ".. list-table::" "   :header-rows: 1" "" "   * - Node" "     - Node" "     - Distance (um)"
        foreach row $rows {
            lassign $row first second distance
            lappend lines "   * - $first" "     - $second" "     - $distance"
        }
    }
    ::tumble::char::write_file doc/spacing.rst "[join $lines \n]\n"
    puts "seu: wrote doc/spacing.rst"
}

# The kit cell's subcircuit from its CDL, as a netlist ngspice reads
proc seu::kit_subcircuit {cdl cell target} {
    lassign [::injection::subcircuit $cdl $cell] ports body
    set lines [list "* $cell from [file tail $cdl]" ".subckt $cell [join $ports]"]
    foreach words $body {
        set name [lindex $words 0]
        if {[string toupper [string index $name 0]] ne "M"} {
            error "seu: element '$name' of $cell is no transistor"
        }
        lappend lines "X[string range $name 1 end] [join [lrange $words 1 end]]"
    }
    lappend lines ".ends $cell" ""
    ::tumble::char::write_file $target [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $::argv] == 1 && [file tail [lindex $::argv 0]] eq "job.dict"} {
            set root [file dirname [file dirname [file normalize [info script]]]]
            lappend ::auto_path [file join $root tcl]
            package require tumble
            ::tumble::load_char
            source [file join $root benches injection.tcl]
            set handle [open [lindex $::argv 0] r]
            set job [read $handle]
            close $handle
            seu::job $job
        } else {
            seu::main {*}$::argv
        }
    } message]} {
        puts stderr "seu: $message"
        exit 1
    }
}
