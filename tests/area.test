#-----------------------------------------------------------------------
# area.test             area report against the kit constructions
#-----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root char area.tcl]

set folder  [run_folder area]
set cases   [file join $root tests cases]
set stdcell [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
set kit     [area::lef_sizes [file join $stdcell lef sg13g2_stdcell.lef]]
set liberty [file join $stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]

# Output function of a kit cell, from the kit Liberty
set liberty_text [read_text $liberty]
proc kit_function {cell} {
    set start [string first "cell ($cell)" $::liberty_text]
    if {$start < 0} {
        error "no cell $cell in the kit Liberty"
    }
    if {![regexp -start $start \
            {pin \((\w+)\) \{\s*direction : "output";\s*function : "([^"]+)";} \
            $::liberty_text -> pin function]} {
        error "no output function for $cell in the kit Liberty"
    }
    return $function
}

# Output nets of a network over the eight input vectors, as a string of
# 0 and 1 for ABC = 000 to 111
proc evaluate {network} {
    set bits ""
    for {set vector 0} {$vector < 8} {incr vector} {
        set value(A) [expr {($vector >> 2) & 1}]
        set value(B) [expr {($vector >> 1) & 1}]
        set value(C) [expr {$vector & 1}]
        foreach instance $network {
            lassign $instance cell output pins
            set function [kit_function $cell]
            foreach {pin net} $pins {
                set function [regsub -all "\\m$pin\\M" $function $value($net)]
            }
            set function [string map {* && + ||} $function]
            set value($output) [expr $function]
            set last $output
        }
        append bits [expr {$value($last) ? 1 : 0}]
    }
    return $bits
}

proc reference {body} {
    set bits ""
    for {set vector 0} {$vector < 8} {incr vector} {
        set A [expr {($vector >> 2) & 1}]
        set B [expr {($vector >> 1) & 1}]
        set C [expr {$vector & 1}]
        append bits [expr $body]
    }
    return $bits
}

# Whole report on case inputs, in a scratch cell folder
proc report_case {name lef pending} {
    set cells [file join $::folder $name cells]
    file mkdir $cells
    file copy -force [file join $::cases $lef] [file join $cells tumble_maj3_1.lef]
    area::report tumble_maj3_1 \
        -cells   $cells \
        -runs    [file join $::folder $name runs] \
        -pending [file join $::cases $pending] \
        -out     [file join $::folder $name area.rst]
}

set majority_bits [reference {($A && $B) || ($A && $C) || ($B && $C)}]

#-----------------------------------------------------------------------
# Constructions
#-----------------------------------------------------------------------

# Kit LEF, read by hand:
#   sg13g2_nand2_1  1.92 x 3.78 = 7.2576 um2
#   sg13g2_o21ai_1  2.40 x 3.78 = 9.0720 um2
#   2 x 7.2576 + 9.0720 = 23.5872 um2
test area-1 {hand sum of the maj3_1 construction} -body {
    set sum [area::construction_area [area::parts tumble_maj3_1] $kit]
    expr {abs($sum / 1e6 - 23.5872) <= 0.01}
} -result 1

test area-2 {the filter construction exceeds 14.5 um2} -body {
    set sum [area::construction_area [area::parts tumble_tfilt_d1] $kit]
    expr {$sum / 1e6 > 14.5}
} -result 1

test area-3 {every kit cell of the table is in the kit LEF} -body {
    area::check_table $kit
} -result {}

test area-4 {an unknown kit cell fails} -body {
    area::check_table $kit {tumble_maj3_1 {1 majority 1 sg13g2_maj3_1}}
} -returnCodes error -result {area: kit cells not in the kit LEF: sg13g2_maj3_1}

test area-5 {a cell with no table entry fails} -body {
    area::parts tumble_maj5_1
} -returnCodes error -result {area: tumble_maj5_1 has no entry in the table of kit constructions}

test area-6 {every release 1 cell has a construction} -body {
    lmap cell {maj3_1 maj3_2 maj3i_1 maj3pt_1 tfilt_d1 tfilt_d2 tdff_1 tdfr_1 tdffsc_1} {
        area::um2 [area::construction_area [area::parts tumble_$cell] $kit]
    }
} -result {23.59 27.22 19.96 32.66 38.10 39.92 181.44 181.44 228.61}

#-----------------------------------------------------------------------
# Truth tables
#-----------------------------------------------------------------------

test area-7 {the majority network is MAJ} -body {
    expr {[evaluate [dict get $area::networks majority]] eq $majority_bits}
} -result 1

test area-8 {the drive 2 majority network is MAJ} -body {
    expr {[evaluate [dict get $area::networks majority_2]] eq $majority_bits}
} -result 1

test area-9 {the inverted majority network is not MAJ} -body {
    evaluate [dict get $area::networks inverted_majority]
} -result [string map {0 1 1 0} $majority_bits]

test area-10 {the selector network passes A when A equals B, else C} -body {
    expr {[evaluate [dict get $area::networks selector]]
          eq [reference {$A == $B ? $A : $C}]}
} -result 1

test area-11 {a wrong network is caught} -body {
    set network [dict get $area::networks majority]
    lset network 2 0 sg13g2_and2_1
    expr {[evaluate $network] eq $majority_bits}
} -result 0

#-----------------------------------------------------------------------
# Target limits against 23.5872 um2
#-----------------------------------------------------------------------

test area-12 {0.01 um2 over the construction is a miss} -body {
    area::judge [area::lef_area [file join $cases area_over.lef] tumble_maj3_1] \
        [area::construction_area [area::parts tumble_maj3_1] $kit]
} -result miss

test area-13 {an area equal to the construction meets it} -body {
    area::judge [area::lef_area [file join $cases area_equal.lef] tumble_maj3_1] \
        [area::construction_area [area::parts tumble_maj3_1] $kit]
} -result met

test area-14 {0.01 um2 under the construction meets it} -body {
    area::judge [area::lef_area [file join $cases area_under.lef] tumble_maj3_1] \
        [area::construction_area [area::parts tumble_maj3_1] $kit]
} -result met

test area-15 {areas print with two decimals} -body {
    lmap size {16329600 23587200 23597200 23577200} {area::um2 $size}
} -result {16.33 23.59 23.60 23.58}

#-----------------------------------------------------------------------
# Inputs that must fail
#-----------------------------------------------------------------------

test area-16 {a missing LEF fails} -body {
    area::lef_area [file join $cases area_no_such.lef] tumble_maj3_1
} -returnCodes error -match glob -result {area: cannot read LEF *area_no_such.lef}

test area-17 {a garbled SIZE fails} -body {
    area::lef_area [file join $cases area_garbled_size.lef] tumble_maj3_1
} -returnCodes error -match glob -result {area: garbled SIZE in *area_garbled_size.lef line 6: SIZE 4.320 3.780 ;}

test area-18 {a LEF with no SIZE fails} -body {
    area::lef_area [file join $cases area_no_size.lef] tumble_maj3_1
} -returnCodes error -match glob -result {area: MACRO tumble_maj3_1 in *area_no_size.lef has no SIZE}

test area-19 {a LEF without the cell fails} -body {
    area::lef_area [file join $cases area_equal.lef] tumble_maj3i_1
} -returnCodes error -match glob -result {area: no MACRO tumble_maj3i_1 in *area_equal.lef}

test area-20 {a missing pending list fails} -body {
    area::pending_keys [file join $cases area_no_such_pending]
} -returnCodes error -match glob -result {area: cannot read the pending list *}

#-----------------------------------------------------------------------
# Yosys and ABC
#-----------------------------------------------------------------------

test area-21 {maj3_1 maps to 23.59 um2} -body {
    format %.2f [area::abc_area tumble_maj3_1 [file join $root verilog tumble_maj3_1.v] \
        $liberty [file join $folder abc maj3_1]]
} -result 23.59

# Three sg13g2_dfrbpq_1 (48.9888 um2 each), two sg13g2_nand2_1 (7.2576)
# and an sg13g2_o21ai_1 (9.072) make 170.5536 um2.
test area-21b {tdff_1 keeps its three registers in the mapping} -body {
    format %.2f [area::abc_area tumble_tdff_1 [file join $root verilog tumble_tdff_1.v] \
        $liberty [file join $folder abc tdff_1]]
} -result 170.55

test area-22 {a missing model fails} -body {
    area::abc_area tumble_maj3_1 [file join $cases area_no_such.v] \
        $liberty [file join $folder abc missing]
} -returnCodes error -match glob -result {area: no Verilog model *area_no_such.v for tumble_maj3_1}

test area-23 {a model yosys cannot read fails} -body {
    area::abc_area tumble_maj3_1 [file join $cases area_broken.v] \
        $liberty [file join $folder abc broken]
} -returnCodes error -match glob -result {area: yosys failed on tumble_maj3_1 *syntax error*}

test area-24 {stat output with no chip area fails} -body {
    area::chip_area [read_text [file join $cases area_stat_no_chip.txt]] tumble_maj3_1
} -returnCodes error -result {area: no chip area line for tumble_maj3_1 in the yosys stat output}

test area-24a {a mapping without cells is a wire of no area} -body {
    area::chip_area [read_text [file join $cases area_stat_wire.txt]] tumble_tfilt_d1
} -result 0.0

test area-24b {a wire section of another module fails} -body {
    area::chip_area [read_text [file join $cases area_stat_wire.txt]] tumble_tfilt_d2
} -returnCodes error -result {area: no chip area line for tumble_tfilt_d2 in the yosys stat output}

test area-25 {stat output with an unmapped cell fails} -body {
    area::chip_area [read_text [file join $cases area_stat_unmapped.txt]] tumble_maj3_1
} -returnCodes error -result {area: yosys left tumble_maj3_1 with unmapped cells: $_DFF_P_}

test area-26 {the top module's area includes its submodules} -body {
    area::chip_area [read_text [file join $cases area_stat_hierarchy.txt]] tumble_tdff_1
} -result 58.060800

#-----------------------------------------------------------------------
# Misses and pending rows
#-----------------------------------------------------------------------

test area-27 {a miss with its pending row passes and writes the table} -body {
    lassign [report_case listed area_over.lef area_pending_row] status lines
    list $status [lsearch -inline -all $lines {area: miss *}] \
        [file exists [file join $folder listed area.rst]]
} -result {0 {{area: miss tumble_maj3_1 23.60 um2 against 23.59 um2}} 1}

test area-28 {a miss with no pending row fails and writes no table} -body {
    lassign [report_case unlisted area_over.lef area_pending_none] status lines
    list $status [lindex $lines end] [file exists [file join $folder unlisted area.rst]]
} -result {1 {area: tumble_maj3_1 misses its target and has no row area:tumble_maj3_1 in the pending list} 0}

test area-29 {a pending row for a cell that meets its target is stale} -body {
    lassign [report_case stale area_equal.lef area_pending_row] status lines
    list $status [lindex $lines end] [file exists [file join $folder stale area.rst]]
} -result {1 {area: tumble_maj3_1 meets its target, so the row area:tumble_maj3_1 in the pending list is stale} 0}

test area-30 {a cell under its construction needs no row} -body {
    lassign [report_case under area_under.lef area_pending_none] status lines
    list $status {*}[regexp -all -inline {\S+} [lindex $lines 0]]
} -result {0 area: tumble_maj3_1 23.58 um2 kit 23.59 um2 abc 23.59 um2 met}

test area-31 {a garbled LEF fails the report and writes no table} -body {
    catch {report_case garbled area_garbled_size.lef area_pending_none} message
    list [string match {area: garbled SIZE*} $message] \
        [file exists [file join $folder garbled area.rst]]
} -result {1 0}

test area-32 {an unknown option fails} -body {
    list [catch {exec [info nameofexecutable] [file join $root char area.tcl] -in x} message] \
        $message
} -result {1 {area: unknown option -in; usage: area.tcl ?-out FILE? ?CELL ...?}}

cleanupTests
