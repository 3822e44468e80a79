#-----------------------------------------------------------------------
# joins.test            joined-copy cases against the injection bench
#-----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

package require tumble
tumble::load_char
source [file join $root benches injection.tcl]
source [file join $root benches joins.tcl]

set folder    [run_folder joins]
set extracted [file join $root build extracted tumble_tdff_1.spice]

#-----------------------------------------------------------------------
# Cases
#-----------------------------------------------------------------------

test joins-cases-1 {the listed cases of the draw} -body {
    set cases [joins::read_cases [file join $root tests cases injection_joins.txt]]
    list [llength $cases] [lmap case $cases {dict get $case listed}]
} -match glob -result {5 *}

test joins-cases-2 {a case with a listing that is not known fails} -body {
    write_text [file join $folder bad.txt] "tumble_tdff_1 m_b m_c perhaps\n"
    joins::read_cases [file join $folder bad.txt]
} -returnCodes error -match glob -result {joins: *bad.txt line 1 is no case: tumble_tdff_1 m_b m_c perhaps}

test joins-cases-3 {a miss without its reason fails} -body {
    write_text [file join $folder bare.txt] "# comment\ntumble_tdff_1 m_b m_c miss\n"
    joins::read_cases [file join $folder bare.txt]
} -returnCodes error -match glob -result {joins: *bare.txt line 2 is no case: *}

test joins-cases-4 {a net joined to itself fails} -body {
    write_text [file join $folder self.txt] "tumble_tdff_1 m_b m_b caught\n"
    joins::read_cases [file join $folder self.txt]
} -returnCodes error -match glob -result {joins: *self.txt line 1 is no case: *}

test joins-cases-5 {a missing or empty case list fails} -body {
    write_text [file join $folder empty.txt] "# nothing\n"
    list [catch {joins::read_cases [file join $folder no_such.txt]} first] $first \
         [catch {joins::read_cases [file join $folder empty.txt]} second] $second
} -match glob -result {1 {joins: cannot read *no_such.txt} 1 {joins: *empty.txt holds no case}}

#-----------------------------------------------------------------------
# Joined netlist
#-----------------------------------------------------------------------

test joins-netlist-1 {the join goes inside the subcircuit, before its end} -body {
    joins::joined_netlist $extracted tumble_tdff_1 slave_b_p slave_c_p [file join $folder joined.spice]
    set lines [split [read_text [file join $folder joined.spice]] \n]
    set ends [lsearch -regexp $lines {^\.ends}]
    lindex $lines $ends-1
} -result {Rjoin slave_b_p slave_c_p 1}

test joins-netlist-2 {a net the netlist lacks fails} -body {
    joins::joined_netlist $extracted tumble_tdff_1 slave_b_p slave_d_p [file join $folder lost.spice]
} -returnCodes error -match glob -result {joins: *tumble_tdff_1.spice has no net slave_d_p in tumble_tdff_1}

#-----------------------------------------------------------------------
# Outcome
#-----------------------------------------------------------------------

test joins-upsets-1 {the count of upsets from the bench's output} -body {
    joins::upsets "injection: s_b (charge) ...\nstrikes = 480\nupsets = 10\n"
} -result 10

test joins-upsets-2 {a missing or garbled count fails} -body {
    list [catch {joins::upsets "strikes = 480\n"} first] $first \
         [catch {joins::upsets "upsets = nan\n"} second] $second
} -result {1 {joins: the bench printed no count of upsets} 1 {joins: the bench printed no count of upsets}}

test joins-verdict-1 {outcomes against the listing, each way} -body {
    list [joins::verdict caught 1] [joins::verdict miss 0] \
         [joins::verdict miss 3] [joins::verdict caught 0]
} -result {{caught ok} {miss ok} {caught {caught now: take it off the list of misses}} {miss {not caught}}}

cleanupTests
