#-----------------------------------------------------------------------
# tally.test            voter models against the tally function
#-----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [run_folder tally]
set bench  [file join $root benches tally.v]

# Compile and run the tally bench; returns its summary line
proc tally {name model {defines {}}} {
    set image [file join $::folder $name.vvp]
    set options [list -g2005 -DCELL=$name]
    foreach define $defines {
        lappend options -D$define
    }
    exec iverilog {*}$options -o $image $::bench $model 2>@1
    set output [exec vvp -n $image]
    if {![regexp -line {^tally: \d+ vectors, \d+ mismatches, \d+ tally faults$} $output summary]} {
        error "tally: no summary from $name:\n$output"
    }
    return $summary
}

test tally-1 {maj3_1 model equals Z2 + Z3} -body {
    tally tumble_maj3_1 [file join $root verilog tumble_maj3_1.v]
} -result {tally: 8 vectors, 0 mismatches, 0 tally faults}

test tally-2 {a wrong model is caught} -body {
    tally tumble_maj3_1 [file join $root tests cases maj3_wrong.v]
} -result {tally: 8 vectors, 1 mismatches, 0 tally faults}

test tally-3 {a missing model fails} -body {
    tally tumble_maj3_1 [file join $root tests cases no_such_model.v]
} -returnCodes error -match glob -result {*no_such_model.v*}

test tally-4 {tdff_1 model votes its three copies} -body {
    tally tumble_tdff_1 [file join $root verilog tumble_tdff_1.v] FLOP
} -result {tally: 8 vectors, 0 mismatches, 0 tally faults}

# The library model with its voter reading copy A in place of copy C
test tally-5 {a flip-flop voter that reads copy A twice is caught} -body {
    set text [read_text [file join $root verilog tumble_tdff_1.v]]
    set edited [string map {"(copy_a & copy_c) | (copy_b & copy_c)"
                            "(copy_a & copy_a) | (copy_b & copy_a)"} $text]
    if {$edited eq $text} {
        error "the edit changed nothing"
    }
    write_text [file join $folder voter_a_twice.v] $edited
    tally tumble_tdff_1 [file join $folder voter_a_twice.v] FLOP
} -result {tally: 8 vectors, 2 mismatches, 0 tally faults}

test tally-6 {tdfr_1 model votes its three copies} -body {
    tally tumble_tdfr_1 [file join $root verilog tumble_tdfr_1.v] FLOP
} -result {tally: 8 vectors, 0 mismatches, 0 tally faults}

cleanupTests
