#-----------------------------------------------------------------------
# flow.test             tumble.mk in OpenROAD flow runs
#-----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

package require tumble

set folder [run_folder flow]
set cases  [file join $root tests cases flow]

# yosys-abc hangs under a long TMPDIR, so the flow runs take /tmp
set env(TMPDIR) /tmp
if {![info exists env(NUM_CORES)]} {
    set env(NUM_CORES) [tumble::job_count]
}

#-----------------------------------------------------------------------
# Flow runs
#-----------------------------------------------------------------------

# Each run is made when a test first asks for it, in a folder of its
# own, and is timed. Options:
#   -map CELLS      TUMBLE_MAP
#   -footprint 0    sizing free to change a cell's footprint
#   -bare 1         a copy of flow/ whose dont_touch step does nothing
# The target yosys stops at the Yosys netlist and repair at 2_1_floorplan,
# the only floorplan step that changes cells.
set runs  [dict create]
set times {}

proc design_run {name design target args} {
    dict set ::runs $name [dict create design $design target $target \
        options [dict merge {-map {} -footprint {} -bare 0} $args] done 0]
}

#          name              design       target
design_run kit               registers    yosys
design_run both              registers    synth        -map {tumble_tdff_1 tumble_tdfr_1}
design_run reset_only        registers    synth        -map tumble_tdfr_1
design_run not_flop          registers    synth        -map tumble_maj3_1
design_run no_cell           registers    synth        -map nokit_dff_1
design_run filter            filter_path  repair
design_run filter_bare       filter_path  repair       -bare 1
design_run filter_free       filter_path  repair       -footprint 0
design_run filter_free_bare  filter_path  repair       -footprint 0 -bare 1
design_run ties              ties         floorplan

proc run_path {name args} {
    return [file join $::folder $name {*}$args]
}

proc results_path {name file} {
    set design [dict get $::runs $name design]
    return [run_path $name work results ihp-sg13g2 $design base $file]
}

proc logs_path {name file} {
    set design [dict get $::runs $name design]
    return [run_path $name work logs ihp-sg13g2 $design base $file]
}

# The copy's tumble_dont_touch returns at once, so the tie step still
# runs but no tumble instance is made dont_touch.
proc bare_flow {name} {
    set copy [run_path $name flow]
    file copy [file join $::root flow] $copy
    set path [file join $copy dont_touch.tcl]
    set text [read_text $path]
    set head "proc tumble_dont_touch \{\} \{\n"
    set count [regexp -all -- {proc tumble_dont_touch \{\} \{\n} $text]
    if {$count != 1} {
        error "flow: $path defines tumble_dont_touch $count times, not once"
    }
    write_text $path [string map [list $head "$head    return\n"] $text]
    return $copy
}

proc write_config {name} {
    set run [dict get $::runs $name]
    set options [dict get $run options]
    set design [dict get $run design]
    set lines [list \
        "export DESIGN_NAME   = $design" \
        "export PLATFORM      = ihp-sg13g2" \
        "export VERILOG_FILES = [file join $::cases $design.v]" \
        "export SDC_FILE      = [file join $::cases $design.sdc]" \
        "export WORK_HOME     = [run_path $name work]" \
        "export DIE_AREA      = 0 0 100 100" \
        "export CORE_AREA     = 20 20 80 80"]
    if {[dict get $options -map] ne ""} {
        lappend lines "export TUMBLE_MAP    = [dict get $options -map]"
    }

    # The platform sets MATCH_CELL_FOOTPRINT after this file is read
    if {[dict get $options -footprint] ne ""} {
        lappend lines "override MATCH_CELL_FOOTPRINT = [dict get $options -footprint]" \
            "export MATCH_CELL_FOOTPRINT"
    }

    if {[dict get $options -bare]} {
        lappend lines "export TUMBLE_VIEWS  = [file join $::root build]" \
            "include [file join [bare_flow $name] tumble.mk]"
    } else {
        lappend lines "include [file join $::root flow tumble.mk]"
    }
    write_text [run_path $name config.mk] "[join $lines \n]\n"
}

# Status and log of a run, made on the first call
proc flow_run {name} {
    set run [dict get $::runs $name]
    if {[dict get $run done]} {
        return [list [dict get $run status] [read_text [run_path $name flow.log]]]
    }
    if {![info exists ::env(FLOW_HOME)]} {
        error "flow: FLOW_HOME is not set"
    }
    file mkdir [run_path $name]
    write_config $name
    switch -- [dict get $run target] {
        yosys   {set target [results_path $name 1_2_yosys.v]}
        repair  {set target [results_path $name 2_1_floorplan.odb]}
        default {set target [dict get $run target]}
    }

    set start [clock milliseconds]
    set status 0
    if {[catch {exec make -C [run_path $name] -f [file join $::env(FLOW_HOME) Makefile] \
                    DESIGN_CONFIG=[run_path $name config.mk] $target \
                    >& [run_path $name flow.log]} message options]} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} {
            error "flow: make could not run for $name: $message"
        }
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    lappend ::times $name [dict get $run target] $seconds

    dict set ::runs $name status $status
    dict set ::runs $name done 1
    return [list $status [read_text [run_path $name flow.log]]]
}

# A run that must have passed
proc flow_passed {name} {
    lassign [flow_run $name] status log
    if {$status != 0} {
        set tail [join [lrange [split [string trimright $log] \n] end-9 end] \n]
        error "flow: run $name failed with status $status:\n$tail"
    }
}

proc result_file {name file} {
    flow_passed $name
    set path [results_path $name $file]
    if {![file exists $path]} {
        error "flow: $path is missing"
    }
    return $path
}

proc log_file {name file} {
    flow_passed $name
    set path [logs_path $name $file]
    if {![file exists $path]} {
        error "flow: $path is missing"
    }
    return $path
}

# Message of a run that make refused
proc make_error {name} {
    lassign [flow_run $name] status log
    if {![regexp {\*\*\* (tumble\.mk: [^\n]*?)\.  Stop\.} $log -> message]} {
        set message "no tumble.mk error"
    }
    list [expr {$status != 0}] $message [file exists [results_path $name 1_2_yosys.v]]
}

#-----------------------------------------------------------------------
# Netlists and databases
#-----------------------------------------------------------------------

# Instances of a Yosys netlist as {cell name {pin net ...}}
proc instances {path} {
    set found {}
    set pattern {\n\s+(\w+)\s+(\\\S+|\w+)\s*\(((?:\s*\.\w+\([^()]*\),?)*)\s*\);}
    foreach {- cell name pins} [regexp -all -inline $pattern [read_text $path]] {
        set pairs {}
        foreach {- pin net} [regexp -all -inline {\.(\w+)\(\s*([^()]*?)\s*\)} $pins] {
            lappend pairs $pin $net
        }
        lappend found [list $cell [string trimleft $name \\] $pairs]
    }
    if {$found eq ""} {
        error "flow: $path holds no instance"
    }
    return $found
}

# Cells of the plain and held registers, kit flip-flops as kit
proc register_cells {path} {
    set counts [dict create plain {} held {}]
    foreach instance [instances $path] {
        lassign $instance cell name
        if {![regexp {^(plain|held)\[\d\]} $name -> group]} {
            continue
        }
        if {[regexp {^sg13g2_s?df} $cell]} {
            set cell kit
        }
        set cells [dict get $counts $group]
        dict incr cells $cell
        dict set counts $group $cells
    }
    return $counts
}

proc count_matching {path pattern} {
    llength [lsearch -all -index 0 -glob [instances $path] $pattern]
}

# Cells that drive the RN pins of the plain registers
proc plain_reset_drivers {path} {
    set drivers {}
    set all [instances $path]
    foreach instance $all {
        lassign $instance cell name pins
        if {![string match plain* $name] || ![dict exists $pins RN]} {
            continue
        }
        foreach other $all {
            lassign $other driver - outputs
            foreach port {L_HI L_LO} {
                if {[dict exists $outputs $port] && [dict get $outputs $port] eq [dict get $pins RN]} {
                    lappend drivers $driver
                }
            }
        }
    }
    return [lsort -unique $drivers]
}

# Lines of an OpenROAD script on a database that start with RESULT
proc odb_query {name file text} {
    set database [result_file $name $file]
    set script [run_path $name query.tcl]
    write_text $script "read_db $database\nset block \[ord::get_db_block\]\n$text\n"
    if {[catch {exec openroad -no_init -exit $script 2>@1} output]} {
        error "flow: openroad failed on $database:\n$output"
    }
    set results {}
    foreach line [split $output \n] {
        if {[string match "RESULT *" $line]} {
            lappend results [string range $line 7 end]
        }
    }
    if {$results eq ""} {
        error "flow: openroad printed no result on $database:\n$output"
    }
    return $results
}

# Cell and dont_touch of the filter after the floorplan's repair
proc filter_after {name} {
    odb_query $name 2_1_floorplan.odb {
        set instance [$block findInst filter]
        if {$instance eq "NULL"} {
            puts "RESULT none 0"
        } else {
            puts "RESULT [[$instance getMaster] getName] [$instance isDoNotTouch]"
        }
    }
}

# Violations found by the floorplan's repair_timing, and where
proc floorplan_violation {name} {
    set path [log_file $name 2_1_floorplan.log]
    set log [read_text $path]
    set start [string first "\nrepair_timing " $log]
    if {$start < 0} {
        error "flow: $path has no repair_timing"
    }
    set report [string range $log $start [expr {$start + 4000}]]
    if {![regexp {Found (\d+) endpoints with setup violations} $report -> endpoints]} {
        if {[string first "No setup violations found" $report] >= 0} {
            return {0 none none}
        }
        error "flow: $path has no repair_timing report"
    }
    if {![regexp {\n\s*0\* \|(?:[^|\n]*\|){6}\s*(-?[\d.]+)\s*\|(?:[^|\n]*\|){3}\s*(\S+)} \
              $report -> wns worst]} {
        error "flow: $path has no first repair_timing iteration"
    }
    list $endpoints [expr {$wns < 0 ? "negative" : "positive"}] $worst
}

# Tumble inputs on tie nets as {pin tie loads dont_touch supplies}
proc tie_inputs {name} {
    odb_query $name 2_floorplan.odb {
        set ties {sg13g2_tiehi L_HI sg13g2_tielo L_LO}
        foreach instance [$block getInsts] {
            if {![string match tumble_* [[$instance getMaster] getName]]} {
                continue
            }
            foreach iterm [$instance getITerms] {
                set net [$iterm getNet]
                if {$net eq "NULL" || ![$iterm isInputSignal]} {
                    continue
                }
                foreach other [$net getITerms] {
                    set tie [$other getInst]
                    set cell [[$tie getMaster] getName]
                    if {![dict exists $ties $cell]
                        || [dict get $ties $cell] ne [[$other getMTerm] getName]} {
                        continue
                    }
                    set loads [expr {[llength [$net getITerms]] - 1 + [llength [$net getBTerms]]}]
                    set rails {}
                    foreach supply [$tie getITerms] {
                        if {[[$supply getMTerm] getSigType] in {POWER GROUND}} {
                            set rail [$supply getNet]
                            lappend rails [[$supply getMTerm] getName]=[expr {$rail eq "NULL"
                                ? "none" : [$rail getName]}]
                        }
                    }
                    puts "RESULT [$instance getName]/[[$iterm getMTerm] getName] $cell $loads\
                        [$tie isDoNotTouch] [lsort $rails]"
                }
            }
        }
    }
}

#-----------------------------------------------------------------------
# Register mapping
#-----------------------------------------------------------------------

# The hook refuses a design without tumble instances at 1_synth, so
# the default mapping is read from the Yosys netlist.
test flow-1 {plain and reset registers map onto kit flip-flops by default} -body {
    set netlist [result_file kit 1_2_yosys.v]
    list [register_cells $netlist] [count_matching $netlist tumble_*]
} -result {{plain {kit 3} held {kit 3}} 0}

test flow-2 {tumble_tdff_1 and tumble_tdfr_1 take the plain and the reset registers} -body {
    set netlist [result_file both 1_2_yosys.v]
    list [register_cells $netlist] [count_matching $netlist sg13g2_dfrbp*]
} -result {{plain {tumble_tdff_1 3} held {tumble_tdfr_1 3}} 0}

test flow-3 {tumble_tdfr_1 alone takes the plain registers too, reset tied high} -body {
    set netlist [result_file reset_only 1_2_yosys.v]
    list [register_cells $netlist] [count_matching $netlist sg13g2_dfrbp*] \
        [plain_reset_drivers $netlist]
} -result {{plain {tumble_tdfr_1 3} held {tumble_tdfr_1 3}} 0 sg13g2_tiehi}

test flow-4 {a tumble cell that is no flip-flop is refused} -body {
    make_error not_flop
} -result {1 {tumble.mk: TUMBLE_MAP names tumble_maj3_1, which is no flip-flop that mapping can use} 0}

test flow-5 {a name that is no cell is refused} -body {
    make_error no_cell
} -result [list 1 "tumble.mk: TUMBLE_MAP names nokit_dff_1, which is no cell of [file join $root build cells]" 0]

#-----------------------------------------------------------------------
# Filter on a failing path
#-----------------------------------------------------------------------

test flow-6 {the floorplan's repair sees the path through the filter fail} -body {
    floorplan_violation filter
} -result {1 negative {capture$_DFF_P_/D}}

test flow-7 {the filter is still tumble_tfilt_d1 and dont_touch after repair} -body {
    filter_after filter
} -result {{tumble_tfilt_d1 1}}

# The platform turns footprint matching on, which keeps the filter
# through the floorplan even without dont_touch. With matching off, the
# repair sizes the filter up into a kit buffer unless it is dont_touch.
test flow-8 {without the dont_touch step the platform's footprint match alone keeps the filter} -body {
    filter_after filter_bare
} -result {{tumble_tfilt_d1 0}}

test flow-9 {with sizing free of footprints the path still fails and the filter stays} -body {
    list [floorplan_violation filter_free] [filter_after filter_free]
} -result {{1 negative {capture$_DFF_P_/D}} {{tumble_tfilt_d1 1}}}

test flow-10 {with sizing free of footprints and no dont_touch step the filter is lost} -body {
    filter_after filter_free_bare
} -match regexp -result {^\{(sg13g2_buf_\d+|none) 0\}$}

#-----------------------------------------------------------------------
# Tie-driven inputs
#-----------------------------------------------------------------------

test flow-11 {one tie on tumble and kit inputs passes the floorplan} -body {
    file exists [result_file ties 2_floorplan.odb]
} -result 1

test flow-12 {each tied tumble input has a dont_touch tie cell of its own} -body {
    lsort [lmap pin [tie_inputs ties] {lrange $pin 0 3}]
} -result {{filter/A sg13g2_tiehi 1 1} {flop/RN sg13g2_tiehi 1 1} {vote/B sg13g2_tiehi 1 1}}

test flow-13 {the tie cells of tumble inputs are on the supply nets} -body {
    lsort [lmap pin [tie_inputs ties] {list [lindex $pin 0] {*}[lrange $pin 4 end]}]
} -result {{filter/A VDD=VDD VSS=VSS} {flop/RN VDD=VDD VSS=VSS} {vote/B VDD=VDD VSS=VSS}}

#-----------------------------------------------------------------------
# Run times
#-----------------------------------------------------------------------

set total 0
foreach {name target seconds} $times {
    puts [format "flow: %-18s %-10s %6.1f s" $name $target $seconds]
    set total [expr {$total + $seconds}]
}
puts [format "flow: %d runs in %.1f s" [expr {[llength $times] / 3}] $total]

cleanupTests
