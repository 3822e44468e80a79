#-----------------------------------------------------------------------
# extraction.test       inner net names survive extraction
#-----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] netlist.tcl]

set cases [file join $root tests cases]

test extraction-1 {maj3_1 inner nets of the schematic} -body {
    set schematic [read_subckt [file join $root build cells tumble_maj3_1.spice]]
    set inner {}
    foreach net [dict get $schematic nets] {
        if {$net ni [dict get $schematic ports]} {lappend inner $net}
    }
    set inner
} -result {n_pair n_stack p_pair p_stack y}

test extraction-2 {maj3_1 inner nets reach the extracted netlist} -body {
    unnamed_inner_nets [file join $root build cells tumble_maj3_1.spice] \
        [file join $root build extracted tumble_maj3_1.spice]
} -result {}

package require tumble

# Every cell of the library, and the storage nodes of each flip-flop
foreach cell [tumble::cellnames] {
    test extraction-$cell "$cell inner nets reach the extracted netlist" -body {
        unnamed_inner_nets [file join $root build cells $cell.spice] \
            [file join $root build extracted $cell.spice]
    } -result {}
}

foreach cell [tumble::cellnames] {
    set sequential [dict get [tumble::check_family [lindex [tumble::lookup $cell] 0]] sequential]
    if {$sequential eq ""} continue
    test extraction-$cell-storage "$cell storage nodes of every copy are named" -body {
        set nets [dict get [read_subckt [file join $root build extracted $cell.spice]] nets]
        set missing {}
        foreach copy [dict get $sequential copies] {
            foreach node [list m_$copy mb_$copy s_$copy sb_$copy] {
                if {$node ni $nets} {lappend missing $node}
            }
        }
        set missing
    } -result {}
}

test extraction-3 {an unlabelled net is reported} -body {
    unnamed_inner_nets [file join $root build cells tumble_maj3_1.spice] \
        [file join $cases extracted_unlabelled.spice]
} -result {n_pair}

test extraction-4 {a missing netlist fails} -body {
    unnamed_inner_nets [file join $root build cells tumble_maj3_1.spice] \
        [file join $cases no_such_netlist.spice]
} -returnCodes error -match glob -result {netlist: no file *no_such_netlist.spice}

test extraction-5 {a netlist with no subcircuit fails} -body {
    unnamed_inner_nets [file join $root build cells tumble_maj3_1.spice] \
        [file join $cases extracted_garbled.spice]
} -returnCodes error -match glob -result {netlist: no .subckt line in *}

cleanupTests
