#-----------------------------------------------------------------------
# injection.test        strike bench, critical charge and their checks
#-----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

package require tumble
tumble::load_char
source [file join $root benches injection.tcl]
source [file join $root benches seu.tcl]

set folder    [run_folder injection]
set schematic [file join $root build cells tumble_tdff_1.spice]
set extracted [file join $root build extracted tumble_tdff_1.spice]

#-----------------------------------------------------------------------
# Nodes
#-----------------------------------------------------------------------

test injection-nodes-1 {every inner net of tdff_1 and Q are struck} -body {
    set nodes [injection::schematic_nodes $schematic tumble_tdff_1 Q]
    list [llength $nodes] [lindex $nodes end] [lsearch -all -inline $nodes *_a] \
        [llength [lsearch -all -inline -regexp $nodes {^(CLK|D|VDD|VSS)$}]]
} -result {48 Q {clkn_a clkp_a m_a mb_a s_a sb_a} 0}

test injection-nodes-2 {the extracted tdff_1 holds every struck node} -body {
    injection::check_nodes [injection::schematic_nodes $schematic tumble_tdff_1 Q] \
        $extracted tumble_tdff_1
} -result {}

test injection-nodes-3 {a netlist that lacks a struck node fails} -body {
    set text [read_text $extracted]
    set edited [regsub -all {\ys_b\y} $text s_lost]
    if {$edited eq $text} {
        error "the edit changed nothing"
    }
    write_text [file join $folder lost.spice] $edited
    injection::check_nodes [injection::schematic_nodes $schematic tumble_tdff_1 Q] \
        [file join $folder lost.spice] tumble_tdff_1
} -returnCodes error -match glob -result {injection: *lost.spice lacks 1 struck nodes of tumble_tdff_1: s_b}

test injection-nodes-4 {a missing netlist fails} -body {
    injection::check_nodes {m_a} [file join $folder no_such.spice] tumble_tdff_1
} -returnCodes error -match glob -result {injection: cannot read *no_such.spice}

test injection-nodes-5 {a netlist without the cell fails} -body {
    write_text [file join $folder other.spice] ".subckt nokit_cell A Y\nX1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n"
    injection::check_nodes {m_a} [file join $folder other.spice] tumble_tdff_1
} -returnCodes error -match glob -result {injection: *other.spice holds no complete subcircuit tumble_tdff_1}

test injection-nodes-6 {an element that is not known fails} -body {
    write_text [file join $folder garbled.spice] ".subckt tumble_tdff_1 Q CLK D VDD VSS\nQ1 a b c npn\n.ends\n"
    injection::check_nodes {m_a} [file join $folder garbled.spice] tumble_tdff_1
} -returnCodes error -result {injection: element 'Q1' is not known}

test injection-nodes-7 {the strike sources go inside the subcircuit} -body {
    injection::struck_netlist $extracted tumble_tdff_1 {m_a Q} [file join $folder struck.spice]
    set lines [split [read_text [file join $folder struck.spice]] \n]
    set ends [lsearch -regexp $lines {^\.ends}]
    list [string match "Idischarge_1 m_a VSS EXP(*" [lindex $lines $ends-4]] \
        [string match "Icharge_2 VDD Q EXP(*" [lindex $lines $ends-1]]
} -result {1 1}

#-----------------------------------------------------------------------
# Edge set
#-----------------------------------------------------------------------

test injection-series-1 {series nodes of the clocked stages of tdff_1} -body {
    set nodes [injection::series_nodes $schematic tumble_tdff_1 CLK]
    list [llength $nodes] [lsearch -all -inline $nodes *_a_*] \
        [llength [lsearch -all -inline -regexp $nodes {^(vote|clk|m_|s_)}]]
} -result {24 {master_a_n master_a_p master_keep_a_n master_keep_a_p slave_a_n slave_a_p slave_keep_a_n slave_keep_a_p} 0}

# The reset leg of the master keeper hangs below its clocked device, and
# the slave's output NAND has no clocked device at all.
test injection-series-2 {tdfr_1 keeps the keeper's reset leg, not the NAND node} -body {
    set nodes [injection::series_nodes [file join $root build cells tumble_tdfr_1.spice] tumble_tdfr_1 CLK]
    list [llength $nodes] [expr {"master_keep_b_r" in $nodes}] [expr {"slave_out_b_n" in $nodes}]
} -result {27 1 0}

test injection-series-3 {clock nets of tdff_1} -body {
    lassign [injection::subcircuit $schematic tumble_tdff_1] ports body
    lsort [injection::clock_nets [injection::transistors $body] CLK]
} -result {CLK clkn_a clkn_b clkn_c clkp_a clkp_b clkp_c}

test injection-series-4 {a cell with no clocked series node fails} -body {
    write_text [file join $folder buffer.spice] [join {
        ".subckt nokit_buffer X A CLK VDD VSS"
        "Xp1 mid A VDD VDD sg13_lv_pmos w=1u l=0.13u"
        "Xn1 mid A VSS VSS sg13_lv_nmos w=1u l=0.13u"
        "Xp2 X mid VDD VDD sg13_lv_pmos w=1u l=0.13u"
        "Xn2 X mid stack VSS sg13_lv_nmos w=1u l=0.13u"
        "Xn3 stack mid VSS VSS sg13_lv_nmos w=1u l=0.13u"
        ".ends" ""} \n]
    injection::series_nodes [file join $folder buffer.spice] nokit_buffer CLK
} -returnCodes error -match glob -result {injection: nokit_buffer in *buffer.spice has no series node in a clocked stage}

test injection-series-5 {a clock that is no port fails} -body {
    injection::series_nodes $schematic tumble_tdff_1 CK
} -returnCodes error -match glob -result {injection: CK is no port of tumble_tdff_1 in *}

test injection-series-6 {an element that is no transistor fails} -body {
    injection::transistors {{R1 a b 1}}
} -returnCodes error -result {injection: element 'R1' is no transistor}

#-----------------------------------------------------------------------
# Strike
#-----------------------------------------------------------------------

# 100 fC over the 45 ps between the time constants is 2.222 mA.
test injection-strike-1 {the peak current of 100 fC} -body {
    format %.4e [injection::amplitude 100 5 50]
} -result 2.2222e-03

test injection-strike-2 {a fall no longer than the rise fails} -body {
    injection::amplitude 100 50 50
} -returnCodes error -result {injection: fall time 50 ps is not longer than rise time 50 ps}

# At 1.08 V, Q is wrong farther than 0.108 V from its value.
test injection-judge-1 {Q just inside the share holds, just past it is wrong} -body {
    list [injection::judge 0.1079 0 1.08] [injection::judge 0.1081 0 1.08] \
        [injection::judge 0.9721 1 1.08] [injection::judge 0.9719 1 1.08]
} -result {held wrong held wrong}

test injection-judge-2 {a garbled Q fails} -body {
    injection::judge nan 0 1.08
} -returnCodes error -result {injection: Q = 'nan' is no number}

# Edge strikes against Q of the same deck without a strike, 0.108 V
# either way at 1.08 V
test injection-edge-1 {Q just inside the share of the reference holds, just past it is wrong} -body {
    list [injection::judge_edge 0.9721 1.08 1.08] [injection::judge_edge 0.9719 1.08 1.08] \
        [injection::judge_edge 0.1079 0.0 1.08] [injection::judge_edge 0.1081 0.0 1.08]
} -result {held wrong held wrong}

test injection-edge-2 {a garbled Q or reference fails} -body {
    list [catch {injection::judge_edge garbled 1.08 1.08} first] $first \
         [catch {injection::judge_edge 1.08 nan 1.08} second] $second
} -result {1 {injection: Q = 'garbled' is no number} 1 {injection: Q = 'nan' is no number}}

test injection-edge-3 {strike starts around the edge and at rest} -body {
    list [injection::starts ""] [injection::starts rising]
} -result {0.2 {0.25 0.35 0.45}}

test injection-edge-4 {edge decks move CLK from its level to the other} -body {
    set sequential {clock CLK data D output Q copies {a b c}}
    set rising  [injection::state_deck h.spice n.spice tumble_tdff_1 {Q CLK D VDD VSS} $sequential 0 0 1.08 rising]
    set falling [injection::state_deck h.spice n.spice tumble_tdff_1 {Q CLK D VDD VSS} $sequential 1 1 1.08 falling]
    list [lindex [regexp -inline -line {^Vclk .*$} $rising] 0] \
        [lindex [regexp -inline -line {^Vclk .*$} $falling] 0] \
        [lindex [regexp -inline -line {^Vd .*$} $rising] 0]
} -result {{Vclk clk 0 PWL(0 0 0.4n 0 0.45n 1.08)} {Vclk clk 0 PWL(0 1.08 0.4n 1.08 0.45n 0)} {Vd d 0 1.08}}

test injection-edge-5 {a rising edge from CLK high fails} -body {
    injection::state_deck h.spice n.spice tumble_tdff_1 {Q CLK D VDD VSS} \
        {clock CLK data D output Q copies {a b c}} 0 1 1.08 rising
} -returnCodes error -result {injection: a rising edge cannot start with CLK at 1}

test injection-edge-6 {an option the bench does not know fails} -body {
    injection::main tumble_tdff_1 -edges some
} -returnCodes error -result {injection: usage: injection.tcl CELL ?-edges series|all?}

#-----------------------------------------------------------------------
# Critical charge search
#-----------------------------------------------------------------------

proc recorded {limit charge} {
    return [expr {$charge >= $limit ? "upset" : "held"}]
}

test seu-search-1 {a limit on the first midpoint is found exactly} -body {
    seu::critical {recorded 50.0} 100.0 12
} -result {50.0 1}

test seu-search-2 {a limit just past a midpoint, within one step} -body {
    lassign [seu::critical {recorded 50.0001} 100.0 12] charge upset
    list $upset [expr {$charge >= 50.0001}] [expr {$charge < 50.0001 + 100.0 / 4096}]
} -result {1 1 1}

test seu-search-3 {a node that holds at the highest charge} -body {
    seu::critical {recorded 100.0001} 100.0 12
} -result {100.0 0}

proc garbled {charge} {
    return "q_end = nan"
}

test seu-search-4 {a garbled outcome fails} -body {
    seu::critical garbled 100.0 12
} -returnCodes error -result {seu: strike outcome 'q_end = nan' is not upset or held}

test seu-outcome-1 {a node that crosses VDD/2 either way is upset} -body {
    list [seu::outcome 1.2 0.59 1.2] [seu::outcome 1.2 0.61 1.2] \
        [seu::outcome 0.0 0.61 1.2] [seu::outcome 0.0 0.59 1.2]
} -result {upset held upset held}

test seu-outcome-2 {a garbled voltage fails} -body {
    seu::outcome 1.2 garbled 1.2
} -returnCodes error -result {seu: node voltage 'garbled' is no number}

test seu-least-1 {the least critical charge, in either order} -body {
    set first  [dict create {m_a 0,0} {12.5 1} {s_b 1,1} {8.25 1}]
    set second [dict create {s_b 1,1} {8.25 1} {m_a 0,0} {12.5 1}]
    list [seu::least $first] [seu::least $second]
} -result {{s_b 1,1 8.25} {s_b 1,1 8.25}}

test seu-least-2 {a node that held never counts as least} -body {
    seu::least [dict create {m_a 0,0} {100.0 0} {s_b 1,1} {40.0 1}]
} -result {s_b 1,1 40.0}

#-----------------------------------------------------------------------
# Cross-checks with ngspice
#-----------------------------------------------------------------------

set ::env(PDK) ihp-sg13g2
set ::env(OMP_NUM_THREADS) 1
file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder

# The strike source drives 0 V across an ammeter; its integral is the
# charge, against the analytic 100 fC.
test injection-charge-1 {ngspice integrates the strike to 100 fC} -body {
    set deck [join [list "* strike charge" \
        "Istrike 0 node EXP([injection::exp_values [injection::amplitude 100 5 50]])" \
        "Vmeter node 0 0" ".end" ""] \n]
    set channel [tumble::char::session_open [file join $folder charge] $deck]
    set values [tumble::char::session_run $channel \
        {"tran 1p 2.2n 0 1p" "meas tran injected integ i(vmeter) from=0 to=2.2n"}]
    tumble::char::session_close $channel
    set injected [expr {abs([dict get $values injected]) * 1e15}]
    expr {abs($injected - 100.0) < 0.5}
} -result 1

# tdff_1 at tt, stored 1 with CLK low: s_a sits at VDD. A strike that
# charges it from VDD pushes it the way it already is and must not flip
# it; the same charge discharging it must.
test injection-sense-1 {a strike of the opposite sense does not flip the node} -body {
    set corner [dict create name tt process tt vdd 1.20 temp 25]
    set sequential {clock CLK data D output Q copies {a b c}}
    set netlist [injection::struck_netlist $extracted tumble_tdff_1 {s_a} \
                     [file join $folder sense.spice]]
    set deck [seu::state_deck tumble_tdff_1 {Q CLK D VDD VSS} $sequential $corner $netlist 1 0]
    set channel [tumble::char::session_open [file join $folder sense] $deck]
    set amplitude [injection::amplitude 100 5 50]
    set outcomes {}
    foreach direction {charge discharge} {
        set values [injection::strike $channel 1 $direction $amplitude xdut.s_a]
        lappend outcomes [seu::outcome 1.2 [dict get $values q_end] 1.2]
    }
    tumble::char::session_close $channel
    set outcomes
} -result {held upset}

# tdff_1 at tt, stored 0 with D at 1 and no strike: after the rising
# edge Q has taken D, which the stored value alone would count as an
# upset, and after the falling edge Q keeps 0. Each edge strike is
# judged against this run of its own deck.
test injection-edge-sim-1 {Q of an edge deck without a strike} -body {
    set sequential {clock CLK data D output Q copies {a b c}}
    set netlist [injection::struck_netlist $extracted tumble_tdff_1 {s_a} \
                     [file join $folder edge.spice]]
    set header [file join $folder header_tt.spice]
    write_text $header [join [list "* tt" \
        ".lib $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt" \
        ".temp 25" ""] \n]
    set outcomes {}
    foreach {clock_level edge} {0 rising 1 falling} {
        set deck [injection::state_deck $header $netlist tumble_tdff_1 {Q CLK D VDD VSS} \
                      $sequential 0 $clock_level 1.2 $edge]
        set channel [tumble::char::session_open [file join $folder edge_$edge] $deck]
        set values [injection::strike $channel 1 discharge 0 q 0.4 1.95]
        tumble::char::session_close $channel
        set q [dict get $values q_end]
        lappend outcomes [injection::judge $q 0 1.2] [injection::judge_edge $q $q 1.2]
    }
    set outcomes
} -result {wrong held held held}

cleanupTests
