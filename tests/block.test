#-----------------------------------------------------------------------
# block.test            block generator, dont_touch and cell compare
#-----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

package require tumble

set folder  [run_folder block]
set cases   [file join $root tests cases]
set compare [file join $root flow compare_cells.tcl]
set stdcell [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef]
cd $root

# Outputs of every cell the suites use, kit register included
set outputs [dict create sg13g2_dfrbp_1 {Q Q_N}]
foreach cell [tumble::cellnames] {
    set family [lindex [tumble::lookup $cell] 0]
    set entry [tumble::check_family $family]
    if {[dict get $entry sequential] ne ""} {
        dict set outputs $cell [list [dict get $entry sequential output]]
    } else {
        dict set outputs $cell [dict keys [dict get $entry function]]
    }
}

#-----------------------------------------------------------------------
# Helpers
#-----------------------------------------------------------------------

# One call of tumble::block into its own case folder
proc try_block {name args} {
    set case [file join $::folder $name]
    file mkdir $case
    if {[catch {tumble::block -dir [file join $case out] {*}$args} message]} {
        return [list "error: $message" [files_under $case]]
    }
    return [list "ok: [file tail $message]" [files_under $case]]
}

# Families made up for a case, dropped again by forget_families
proc case_family {name ports {function {}}} {
    tumble::family $name -title case -drives {1} -ports $ports -function $function
    lappend ::case_families $name
    dict set ::outputs tumble_${name}_1 [expr {$function eq ""
        ? [lrange $ports 0 [lsearch -exact $ports CLK]-1] : [dict keys $function]}]
}

proc forget_families {} {
    foreach name $::case_families {
        dict unset ::tumble::families $name
    }
    set ::case_families {}
}
set case_families {}

# Views of the named cells, or of all but the parts left out, in a case
# folder that the generator then reads
proc case_views {name cells {without {}}} {
    set views [file join $::folder $name views]
    file mkdir [file join $views cells] [file join $views lib]
    set liberty "library (tumble_tt) \{\n"
    foreach cell $cells {
        foreach extension {lef gds} {
            if {"$cell.$extension" ni $without} {
                write_text [file join $views cells $cell.$extension] ""
            }
        }
        if {"$cell.lib" ni $without} {
            append liberty "  cell ($cell) \{\n  \}\n"
        }
    }
    if {"lib" ni $without} {
        write_text [file join $views lib tumble_tt.lib] "$liberty\}\n"
    }
    set ::tumble::transfer::views $views
}

proc real_views {} {
    set ::tumble::transfer::views build
}

# Instances placed by name in the block's RTL, one a line:
# {cell name {pin net ...}}
proc instances {path} {
    set found {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^  (tumble_\S+) (\S+) \((.*)\);$} $line -> cell name pins]} {
            set pairs {}
            foreach {- pin net} [regexp -all -inline {\.(\w+)\(([^()]*)\)} $pins] {
                lappend pairs $pin $net
            }
            lappend found [list $cell $name $pairs]
        }
    }
    return $found
}

proc count_cells {path} {
    set counts [dict create]
    foreach instance [instances $path] {
        dict incr counts [lindex $instance 0]
    }
    return $counts
}

# Registers that Yosys infers from the RTL, single bits after techmap:
# plain and with an active-low asynchronous reset
proc registers {path} {
    set script [file join [file dirname $path] registers.ys]
    write_text $script [join [list \
        "read_liberty -lib [file join $::root build lib tumble_tt.lib]" \
        "read_verilog $path" "hierarchy -check -top tumble_block" \
        "proc" "opt" "techmap" "opt" \
        "tee -o [file join [file dirname $path] plain.txt] select -count t:\$_DFF_P_" \
        "tee -o [file join [file dirname $path] reset.txt] select -count t:\$_DFF_PN0_" \
        "tee -o [file join [file dirname $path] all.txt] select -count t:\$_*DFF* t:\$_*LATCH* t:\$_SR*"] \n]
    exec yosys -q -s $script 2>@1
    set counts {}
    foreach kind {plain reset all} {
        if {![regexp {(\d+) objects} [read_text [file join [file dirname $path] $kind.txt]] -> count]} {
            error "registers: yosys counted no $kind registers"
        }
        lappend counts $count
    }
    return $counts
}

# Inputs of the cells placed by name that no register bit, clock or
# reset drives, and outputs that no register reads
proc loose_pins {path} {
    set text [read_text $path]
    set loose {}
    foreach instance [instances $path] {
        lassign $instance cell name pins
        set outputs [dict get $::outputs $cell]
        foreach {pin net} $pins {
            if {$pin in $outputs} {
                regexp {^(\w+)\[\d+\]$} $net -> bus
                if {![info exists bus] || (![regexp "\\m${bus}_q <= $bus;" $text]
                    && ![regexp "assign dout = \\x7b\[^\\x7d\]*\\m$bus\\M" $text])} {
                    lappend loose "$name/$pin is not registered"
                }
                unset -nocomplain bus
            } elseif {![regexp {^(held|sum)\[\d+\]$} $net] && $net ni {clk rst_n}} {
                lappend loose "$name/$pin reads $net"
            }
        }
    }
    return $loose
}

# Exit status and output of the compare script on two case netlists
# A routed netlist made from the kept one by one edit, in the run folder
proc routed_variant {name edit} {
    set text [read_text [file join $::cases block_routed.v]]
    set changed [string map $edit $text]
    if {$changed eq $text} {
        error "routed_variant: the edit '$edit' changes nothing"
    }
    file mkdir [file join $::folder variants]
    write_text [file join $::folder variants $name] $changed
}

proc case_path {name} {
    set variant [file join $::folder variants $name]
    if {[file exists $variant]} {
        return $variant
    }
    return [file join $::cases $name]
}

routed_variant block_swapped.v {{tumble_maj3_1 maj3_1_0} {tumble_maj3_2 maj3_1_0}}
routed_variant block_swapped_kit.v {{tumble_maj3_1 maj3_1_0} {sg13g2_a21o_1 maj3_1_0}}
routed_variant block_exchanged.v {{tumble_maj3_1 maj3_1_0} {tumble_maj3i_1 maj3_1_0}
    {tumble_maj3i_1 maj3i_1_0} {tumble_maj3_1 maj3i_1_0}}
routed_variant block_missing.v {" tumble_maj3i_1 maj3i_1_0 (.Y(maj3i_1_0_Y),
    .A(bank0_1),
    .B(bank0_0),
    .C(bank0_1));
" ""}
routed_variant block_extra.v {" sg13g2_dfrbp_1 bank1_reg1 " " tumble_maj3_1 maj3_1_0_clone (.X(maj3_1_0_X),
    .A(bank0_0),
    .B(bank0_1),
    .C(bank0_0));
 sg13g2_dfrbp_1 bank1_reg1 "}

# The flow run's routed netlist with one reset flip-flop swapped for the
# plain one, and one filter for a kit buffer
proc final_variant {name edit} {
    set text [read_text [file join $::cases block_final.v]]
    set changed [string map $edit $text]
    if {$changed eq $text} {
        error "final_variant: the edit '$edit' changes nothing"
    }
    file mkdir [file join $::folder variants]
    write_text [file join $::folder variants $name] $changed
}

final_variant block_final_flop.v {{tumble_tdfr_1 \sum[0]$_DFF_PN0_ } {tumble_tdff_1 \sum[0]$_DFF_PN0_ }}
final_variant block_final_buffer.v {{tumble_tfilt_d1 tfilt_d1_2 } {sg13g2_buf_1 tfilt_d1_2 }}

proc compare_cells {source routed} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::compare [case_path $source] \
                    [case_path $routed] 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} {
            error $output
        }
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status [string map [list $::cases/ {} $::folder/variants/ {}] $output]]
}

# Run an OpenROAD script; its lines that start with RESULT are returned
proc openroad_script {name text} {
    set script [file join $::folder $name.tcl]
    write_text $script "$text\n"
    set status [catch {exec openroad -no_init -exit $script 2>@1} output]
    set results {}
    foreach line [split $output \n] {
        if {[string match "RESULT *" $line] || [string match "Error: *" $line]} {
            lappend results [string trim [regsub {^(RESULT|Error: [^,]*, \d+) } $line ""]]
        }
    }
    return [list $status $results]
}

#-----------------------------------------------------------------------
# The library block
#-----------------------------------------------------------------------

set library_block [file join $folder library out tumble_block.v]
set placed [lmap cell [tumble::cellnames] {
    if {$cell in $::tumble::transfer::mapped} continue
    set cell
}]

test block-1 {every library cell but the mapped flip-flops is placed four times by name} -body {
    try_block library
    set counts [count_cells $library_block]
    list [lsort [dict keys $counts]] [lsort -unique [dict values $counts]]
} -result [list [lsort $placed] 4]

test block-2 {plain and reset registers for the mapped flip-flops, 30 to 60 in all} -body {
    lassign [registers $library_block] plain reset all
    list [expr {$plain >= 12}] [expr {$reset >= 12}] [expr {$plain + $reset == $all}] \
        [expr {$all >= 30 && $all <= 60}]
} -result {1 1 1 1}

test block-3 {each cell placed by name reads registers and feeds registers} -body {
    loose_pins $library_block
} -result {}

test block-4 {the same call writes the same RTL} -body {
    try_block again
    expr {[read_text [file join $folder again out tumble_block.v]] eq [read_text $library_block]}
} -result 1

test block-5 {the block's netlists of a flow run compare equal} -body {
    set status [catch {exec [info nameofexecutable] $compare [file join $cases block_synth.v] \
                           [file join $cases block_final.v]} output]
    list $status $output
} -result {0 {compare_cells: 40 tumble instances keep their cells}}

#-----------------------------------------------------------------------
# Cells without views
#-----------------------------------------------------------------------

test block-6 {a cell registered but never drawn fails and writes nothing} -setup {
    case_family nodraw {X A VDD VSS} {X A}
} -body {
    try_block nodraw -cells {tumble_maj3_1 tumble_nodraw_1}
} -cleanup {
    forget_families
} -result {{error: tumble::block: tumble_nodraw_1 has no views (build/cells/tumble_nodraw_1.lef is missing); run make views} {}}

test block-7 {a cell without its LEF fails and writes nothing} -setup {
    case_views no_lef tumble_maj3_1 tumble_maj3_1.lef
} -body {
    try_block no_lef
} -cleanup {
    real_views
} -match glob -result {{error: tumble::block: tumble_maj3_1 has no views (*/no_lef/views/cells/tumble_maj3_1.lef is missing); run make views} {views/cells/tumble_maj3_1.gds views/lib/tumble_tt.lib}}

test block-8 {a cell without its GDS fails and writes nothing} -setup {
    case_views no_gds tumble_maj3_1 tumble_maj3_1.gds
} -body {
    try_block no_gds
} -cleanup {
    real_views
} -match glob -result {{error: tumble::block: tumble_maj3_1 has no views (*/no_gds/views/cells/tumble_maj3_1.gds is missing); run make views} {views/cells/tumble_maj3_1.lef views/lib/tumble_tt.lib}}

test block-9 {a missing Liberty file fails and writes nothing} -setup {
    case_views no_lib tumble_maj3_1 lib
} -body {
    try_block no_lib
} -cleanup {
    real_views
} -match glob -result {{error: tumble::block: tumble_maj3_1 has no Liberty (*/no_lib/views/lib/tumble_tt.lib is missing); run make views} {views/cells/tumble_maj3_1.gds views/cells/tumble_maj3_1.lef}}

test block-10 {a Liberty group of a longer name does not serve the cell} -setup {
    case_views no_group tumble_maj3_1 tumble_maj3_1.lib
    set liberty [file join $folder no_group views lib tumble_tt.lib]
    write_text $liberty "library (tumble_tt) {\n  cell (tumble_maj3_10) {\n  }\n}\n"
} -body {
    lindex [try_block no_group] 0
} -cleanup {
    real_views
} -match glob -result {error: tumble::block: tumble_maj3_1 has no Liberty (*/tumble_tt.lib holds no cell (tumble_maj3_1) group); run make views}

test block-11 {the case views with every part serve} -setup {
    case_views whole [tumble::cellnames]
} -body {
    try_block whole
} -cleanup {
    real_views
} -result [list {ok: tumble_block.v} [lsort [list out/tumble_block.v views/lib/tumble_tt.lib \
    {*}[concat {*}[lmap cell [tumble::cellnames] {list views/cells/$cell.gds views/cells/$cell.lef}]]]]]

#-----------------------------------------------------------------------
# Bad calls
#-----------------------------------------------------------------------

test block-12 {an unknown cell fails and writes nothing} -body {
    try_block unknown -cells tumble_nokit_1
} -match glob -result {{error: tumble: unknown cell 'tumble_nokit_1'; library cells: *tumble_maj3_1*} {}}

test block-13 {a family name is not a cell name} -body {
    try_block family -cells maj3
} -match glob -result {{error: tumble: unknown cell 'maj3'; library cells: *} {}}

test block-14 {a cell listed twice fails} -body {
    try_block twice -cells {tumble_maj3_1 tumble_maj3_1}
} -result {{error: tumble::block: tumble_maj3_1 is listed twice} {}}

test block-15 {an empty cell list fails} -body {
    lindex [try_block empty -cells {}] 0
} -match glob -result {error: tumble::block: no cell given; library cells: *}

test block-16 {unknown option} -body {
    try_block option -size 2
} -result {{error: tumble::block: unknown option '-size'; options: -dir, -cells} {}}

test block-17 {option without a value} -body {
    try_block dangling -cells
} -result {{error: tumble::block: option '-cells' has no value} {}}

test block-18 {folder under a plain file} -setup {
    file mkdir [file join $folder blocked]
    write_text [file join $folder blocked plain] "not a folder\n"
} -body {
    catch {tumble::block -dir [file join $folder blocked plain out]} message
    list $message [files_under [file join $folder blocked]]
} -match glob -result {{tumble: folder '*/plain/out' cannot be written: '*/plain' is not a folder} plain}

#-----------------------------------------------------------------------
# Stages of other shapes
#-----------------------------------------------------------------------

test block-19 {five inputs read five different register bits in each copy} -setup {
    case_family and5 {X A B C D E VDD VSS} {X A&B&C&D&E}
    case_views and5 tumble_and5_1
} -body {
    try_block and5 -cells tumble_and5_1
    set path [file join $folder and5 out tumble_block.v]
    set distinct {}
    foreach instance [instances $path] {
        lappend distinct [llength [lsort -unique [dict values [lindex $instance 2]]]]
    }
    list [dict get [count_cells $path] tumble_and5_1] [lsort -unique $distinct] [loose_pins $path]
} -cleanup {
    forget_families
    real_views
} -result {4 6 {}}

test block-21 {two outputs are both registered} -setup {
    case_family split {X Y A VDD VSS} {X A Y !A}
    case_views split {tumble_split_1}
} -body {
    try_block split -cells {tumble_split_1}
    set path [file join $folder split out tumble_block.v]
    set text [read_text $path]
    list [dict get [count_cells $path] tumble_split_1] [regexp {split_1_X_q <= split_1_X;} $text] \
        [regexp {split_1_Y_q <= split_1_Y;} $text] [loose_pins $path]
} -cleanup {
    forget_families
    real_views
} -result {4 1 1 {}}

test block-22 {a flip-flop that is not mapped is placed on the block clock and reset} -setup {
    case_family flopr {Q CLK D RN VDD VSS}
    case_views flop {tumble_maj3_1 tumble_flopr_1}
} -body {
    try_block flop -cells {tumble_maj3_1 tumble_flopr_1}
    set path [file join $folder flop out tumble_block.v]
    set pins {}
    foreach instance [instances $path] {
        if {[lindex $instance 1] eq "flopr_1_3"} {
            lappend pins [lindex $instance 2]
        }
    }
    list $pins [regexp {assign dout = \{flopr_1_Q, maj3_1_X_q, sum\};} [read_text $path]] \
        [loose_pins $path]
} -cleanup {
    forget_families
    real_views
} -result {{{D {held[3]} CLK clk RN rst_n Q {flopr_1_Q[3]}}} 1 {}}

test block-23 {a gate family without a function fails} -setup {
    case_family mute {X A VDD VSS}
    case_views mute tumble_mute_1
} -body {
    try_block mute -cells tumble_mute_1
} -cleanup {
    forget_families
    real_views
} -result {{error: tumble::block: tumble_mute_1 has no output in its family's function} {views/cells/tumble_mute_1.gds views/cells/tumble_mute_1.lef views/lib/tumble_tt.lib}}

#-----------------------------------------------------------------------
# Cell compare, source against routed
#-----------------------------------------------------------------------

test compare-1 {equal netlists pass, buffers and escaped names aside} -body {
    compare_cells block_source.v block_routed.v
} -result {0 {compare_cells: 3 tumble instances keep their cells}}

test compare-2 {a tumble instance swapped for another tumble cell fails} -body {
    compare_cells block_source.v block_swapped.v
} -result {1 {compare_cells: maj3_1_0 is tumble_maj3_1 in the source but tumble_maj3_2 when routed
compare_cells: 3 tumble instances in the source, 1 differing}}

test compare-12 {a reset flip-flop of the flow run swapped for the plain one fails} -body {
    compare_cells block_synth.v block_final_flop.v
} -result {1 {compare_cells: sum[0]$_DFF_PN0_ is tumble_tdfr_1 in the source but tumble_tdff_1 when routed
compare_cells: 40 tumble instances in the source, 1 differing}}

test compare-13 {a filter of the flow run swapped for a kit buffer fails} -body {
    compare_cells block_synth.v block_final_buffer.v
} -result {1 {compare_cells: tfilt_d1_2 is tumble_tfilt_d1 in the source but sg13g2_buf_1 when routed
compare_cells: 40 tumble instances in the source, 1 differing}}

test compare-3 {a tumble instance swapped for a kit cell fails} -body {
    compare_cells block_source.v block_swapped_kit.v
} -result {1 {compare_cells: maj3_1_0 is tumble_maj3_1 in the source but sg13g2_a21o_1 when routed
compare_cells: 3 tumble instances in the source, 1 differing}}

test compare-4 {two instances that exchange their cells fail both ways} -body {
    compare_cells block_source.v block_exchanged.v
} -result {1 {compare_cells: maj3_1_0 is tumble_maj3_1 in the source but tumble_maj3i_1 when routed
compare_cells: maj3i_1_0 is tumble_maj3i_1 in the source but tumble_maj3_1 when routed
compare_cells: 3 tumble instances in the source, 2 differing}}

test compare-5 {a missing instance fails} -body {
    compare_cells block_source.v block_missing.v
} -result {1 {compare_cells: maj3i_1_0 (tumble_maj3i_1) is missing from the routed netlist
compare_cells: 3 tumble instances in the source, 1 differing}}

test compare-6 {a tumble instance added by the flow fails} -body {
    compare_cells block_source.v block_extra.v
} -result {1 {compare_cells: maj3_1_0_clone (tumble_maj3_1) is in the routed netlist only
compare_cells: 3 tumble instances in the source, 1 differing}}

test compare-7 {a netlist cut off inside an instance fails} -body {
    compare_cells block_source.v block_garbled.v
} -result {1 {compare_cells: block_garbled.v is not one whole flat module}}

test compare-8 {a broken pin list fails} -body {
    compare_cells block_source.v block_garbled_pins.v
} -result {1 {compare_cells: block_garbled_pins.v has a garbled pin list in maj3_1_0: '.X(maj3_1_0_X), .A(bank0_0), .B(bank0_1) C(bank0_0)'}}

test compare-9 {a source without tumble instances fails} -body {
    compare_cells block_no_tumble.v block_routed.v
} -result {1 {compare_cells: block_no_tumble.v holds no tumble_* instance}}

test compare-10 {a missing routed netlist fails} -body {
    compare_cells block_source.v block_no_such.v
} -result {1 {compare_cells: cannot read block_no_such.v}}

test compare-11 {the wrong count of arguments fails} -body {
    catch {exec [info nameofexecutable] $compare [file join $cases block_source.v] 2>@1} output
} -result 1

#-----------------------------------------------------------------------
# dont_touch
#-----------------------------------------------------------------------

set lefs [list [file join $stdcell sg13g2_tech.lef] [file join $stdcell sg13g2_stdcell.lef] \
              {*}[glob -directory [file join $root build cells] *.lef]]

test dont_touch-1 {every tumble instance, and nothing else, is dont_touch and on the rails} -body {
    lassign [openroad_script dont_touch [format {
        foreach lef {%s} {
            read_lef $lef
        }
        read_verilog %s
        link_design tumble_block
        set ::env(TIEHI_CELL_AND_PORT) {sg13g2_tiehi L_HI}
        set ::env(TIELO_CELL_AND_PORT) {sg13g2_tielo L_LO}
        source %s
        foreach instance [[ord::get_db_block] getInsts] {
            set cell [[$instance getMaster] getName]
            set rails {}
            foreach iterm [$instance getITerms] {
                if {[[$iterm getMTerm] getSigType] in {POWER GROUND} && [$iterm getNet] ne "NULL"} {
                    lappend rails [[$iterm getMTerm] getName]=[[$iterm getNet] getName]
                }
            }
            puts "RESULT [string match tumble_* $cell] [$instance isDoNotTouch] $rails"
        }
    } $lefs [file join $cases block_synth.v] [file join $root flow dont_touch.tcl]]] status results
    list $status [lsort -unique $results]
} -result {0 {{0 0} {1 1 VDD=VDD VSS=VSS}}}

test dont_touch-2 {the synthesis hook needs the platform's tie cells} -body {
    openroad_script no_tie [format {
        foreach lef {%s} {
            read_lef $lef
        }
        read_verilog %s
        link_design tumble_block
        unset -nocomplain ::env(TIEHI_CELL_AND_PORT)
        source %s
    } $lefs [file join $cases block_synth.v] [file join $root flow dont_touch.tcl]]
} -result {1 {{dont_touch: TIEHI_CELL_AND_PORT is not set as a cell and its port}}}

test dont_touch-3 {no design loaded fails} -body {
    openroad_script no_design [format {source %s} [file join $root flow dont_touch.tcl]]
} -result {1 {{dont_touch: no design is loaded}}}

cleanupTests
