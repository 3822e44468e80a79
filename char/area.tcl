#-----------------------------------------------------------------------
# area.tcl              area against the kit constructions
#-----------------------------------------------------------------------

package require Tcl 8.6

namespace eval area {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable stdcell {ihp-sg13g2 libs.ref sg13g2_stdcell}
    variable liberty sg13g2_stdcell_typ_1p20V_25C.lib
}

#-----------------------------------------------------------------------
# Kit constructions
#-----------------------------------------------------------------------

# Logic networks of kit gates, listed in evaluation order. Each instance
# is {kit_cell output_net {pin net ...}}.
set area::networks {
    majority {
        {sg13g2_nand2_1  ab      {A A B B}}
        {sg13g2_o21ai_1  abc     {A1 A A2 B B1 C}}
        {sg13g2_nand2_1  X       {A ab B abc}}
    }
    majority_2 {
        {sg13g2_nand2_1  ab      {A A B B}}
        {sg13g2_o21ai_1  abc     {A1 A A2 B B1 C}}
        {sg13g2_nand2_2  X       {A ab B abc}}
    }
    inverted_majority {
        {sg13g2_or2_1    either  {A A B B}}
        {sg13g2_a22oi_1  Y       {A1 A A2 B B1 C B2 either}}
    }
    selector {
        {sg13g2_xnor2_1  equal   {A A B B}}
        {sg13g2_mux2_1   X       {A0 C A1 A S equal}}
    }
}

# Nearest construction of each cell, as count and part pairs. A part is
# a network above or a kit cell. The filters' C-element is a majority
# with its output fed back.
set area::table {
    tumble_maj3_1     {1 majority}
    tumble_maj3_2     {1 majority_2}
    tumble_maj3i_1    {1 inverted_majority}
    tumble_maj3pt_1   {1 selector}
    tumble_tfilt_d1   {1 sg13g2_dlygate4sd1_1  1 majority}
    tumble_tfilt_d2   {1 sg13g2_dlygate4sd3_1  1 majority}
    tumble_tdff_1     {3 sg13g2_dfrbp_1        1 majority}
    tumble_tdfr_1     {3 sg13g2_dfrbp_1        1 majority}
    tumble_tdffsc_1   {3 sg13g2_dfrbp_1        3 majority}
}

# Kit cells of a cell's construction, as a dict of counts
proc area::parts {cell {table {}} {networks {}}} {
    if {$table eq ""} {set table $::area::table}
    if {$networks eq ""} {set networks $::area::networks}
    if {![dict exists $table $cell]} {
        error "area: $cell has no entry in the table of kit constructions"
    }
    set counts [dict create]
    foreach {count part} [dict get $table $cell] {
        if {[dict exists $networks $part]} {
            foreach instance [dict get $networks $part] {
                dict incr counts [lindex $instance 0] $count
            }
        } else {
            dict incr counts $part $count
        }
    }
    return $counts
}

# Every kit cell the table names must stand in the kit LEF
proc area::check_table {kit {table {}} {networks {}}} {
    if {$table eq ""} {set table $::area::table}
    set unknown {}
    foreach cell [dict keys $table] {
        foreach name [dict keys [parts $cell $table $networks]] {
            if {![dict exists $kit $name] && $name ni $unknown} {
                lappend unknown $name
            }
        }
    }
    if {$unknown ne ""} {
        error "area: kit cells not in the kit LEF: [join [lsort $unknown] {, }]"
    }
}

proc area::construction_area {counts kit} {
    set total 0
    dict for {name count} $counts {
        if {![dict exists $kit $name]} {
            error "area: kit cell $name is not in the kit LEF"
        }
        set size [dict get $kit $name]
        if {$size eq ""} {
            error "area: kit cell $name has no SIZE in the kit LEF"
        }
        incr total [expr {$count * $size}]
    }
    return $total
}

proc area::describe {counts} {
    set words {}
    dict for {name count} $counts {
        lappend words [expr {$count == 1 ? $name : "$count x $name"}]
    }
    return [join $words {, }]
}

#-----------------------------------------------------------------------
# LEF sizes
#-----------------------------------------------------------------------

# A LEF length in um, as a whole number of nm
proc area::nanometres {text} {
    if {![regexp {^(\d+)(?:\.(\d{1,3}))?$} $text -> whole fraction]} {
        return ""
    }
    set fraction [string range "${fraction}000" 0 2]
    return [expr {[scan $whole %d] * 1000 + [scan $fraction %d]}]
}

# Area of every MACRO in a LEF file, in nm2; empty where it has no SIZE
proc area::lef_sizes {path} {
    if {![file readable $path]} {
        error "area: cannot read LEF $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set sizes [dict create]
    set macro ""
    set properties 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]

        # Property definitions use the word MACRO too
        if {$first eq "PROPERTYDEFINITIONS"} {
            set properties 1
        } elseif {$words eq "END PROPERTYDEFINITIONS"} {
            set properties 0
        }
        if {$properties} {
            continue
        }

        if {$macro eq ""} {
            if {$first eq "MACRO" && [llength $words] == 2} {
                set macro [lindex $words 1]
                dict set sizes $macro ""
            }
            continue
        }
        if {$first eq "END" && [lindex $words 1] eq $macro} {
            set macro ""
            continue
        }
        if {$first ne "SIZE"} {
            continue
        }

        set width ""
        set height ""
        if {[regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;\s*$} $line -> width height]} {
            set width [nanometres $width]
            set height [nanometres $height]
        }
        if {$width eq "" || $height eq "" || $width == 0 || $height == 0
                || [dict get $sizes $macro] ne ""} {
            error "area: garbled SIZE in $path line $number: [string trim $line]"
        }
        dict set sizes $macro [expr {$width * $height}]
    }
    if {$macro ne ""} {
        error "area: MACRO $macro in $path has no END"
    }
    return $sizes
}

proc area::lef_area {path cell} {
    set sizes [lef_sizes $path]
    if {![dict exists $sizes $cell]} {
        error "area: no MACRO $cell in $path"
    }
    set size [dict get $sizes $cell]
    if {$size eq ""} {
        error "area: MACRO $cell in $path has no SIZE"
    }
    return $size
}

# nm2 as um2 with two decimals, rounded in integers
proc area::um2 {size} {
    set hundredths [expr {($size + 5000) / 10000}]
    return [format %d.%02d [expr {$hundredths / 100}] [expr {$hundredths % 100}]]
}

proc area::judge {own kit} {
    return [expr {$own > $kit ? "miss" : "met"}]
}

#-----------------------------------------------------------------------
# Yosys and ABC mapping
#-----------------------------------------------------------------------

# Chip area in um2 of the top module from a yosys stat log
proc area::chip_area {text cell} {

    # Generic cells left unmapped add no area, so they void the figure
    set last [string last "Printing statistics" $text]
    set unmapped {}
    if {$last >= 0} {
        foreach {-> type} [regexp -all -inline -line {^\s+\d+\s+(?:\S+\s+)?(\$\S+)\s*$} \
                [string range $text $last end]] {
            lappend unmapped $type
        }
    }
    if {$unmapped ne ""} {
        error "area: yosys left $cell with unmapped cells: [join $unmapped {, }]"
    }

    set found ""
    foreach {-> top module value} [regexp -all -inline \
            {Chip area for (top )?module '\\?([^']+)': ([0-9.]+)} $text] {
        if {$module eq $cell && ($found eq "" || $top ne "")} {
            set found $value
        }
    }
    if {$found ne "" && [string is double -strict $found]} {
        return $found
    }

    # A mapping without cells is a wire, and yosys prints no area for it
    if {$last >= 0} {
        set section [string range $text $last end]
        if {[regexp -line "^=== \\\\?[string map {. \\.} $cell] ===\$" $section]
            && [regexp -line {^\s+\d+\s+ports\s*$} $section]
            && ![regexp -line {^\s+\d+\s+(?:\S+\s+)?cells\s*$} $section]} {
            return 0.0
        }
    }
    error "area: no chip area line for $cell in the yosys stat output"
}

# Smallest mapping of the cell's model onto the kit Liberty, in um2
proc area::abc_area {cell model liberty folder} {
    if {![file readable $model]} {
        error "area: no Verilog model $model for $cell"
    }
    if {![file readable $liberty]} {
        error "area: cannot read Liberty $liberty"
    }
    file delete -force $folder
    file mkdir $folder
    set folder [file normalize $folder]

    set script [file join $folder map.ys]
    set log    [file join $folder yosys.out]
    set handle [open $script w]
    puts $handle "read_verilog [file normalize $model]"

    # Keep every register, as opt_merge would fold the identical copies
    # of a triple flip-flop into one
    puts $handle "hierarchy -top $cell"
    puts $handle "proc"
    puts $handle "setattr -set keep 1 t:\$dff t:\$adff"
    puts $handle "synth -top $cell"
    puts $handle "dfflibmap -liberty [file normalize $liberty]"
    puts $handle "abc -liberty [file normalize $liberty]"
    puts $handle "stat -liberty [file normalize $liberty]"
    close $handle

    # yosys-abc hangs where TERM is unset or dumb and TMPDIR is long
    set term xterm
    if {[info exists ::env(TERM)] && $::env(TERM) ni {"" dumb}} {
        set term $::env(TERM)
    }
    if {[catch {
        exec env TMPDIR=/tmp TERM=$term yosys -q -l $log -s $script << "" 2>@1
    } output]} {
        set tail [lrange [split [string trim $output] \n] end-9 end]
        error "area: yosys failed on $cell (see $log):\n[join $tail \n]"
    }

    set handle [open $log r]
    set text [read $handle]
    close $handle
    return [chip_area $text $cell]
}

#-----------------------------------------------------------------------
# Pending rows
#-----------------------------------------------------------------------

proc area::pending_keys {path} {
    if {![file readable $path]} {
        error "area: cannot read the pending list $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set keys {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        lappend keys [lindex [regexp -inline {\S+} $line] 0]
    }
    return $keys
}

# Misses without a row, and rows for cells that meet the target
proc area::pending_problems {verdicts keys} {
    set problems {}
    dict for {cell verdict} $verdicts {
        set listed [expr {"area:$cell" in $keys}]
        if {$verdict eq "miss" && !$listed} {
            lappend problems "area: $cell misses its target and has no row area:$cell in the pending list"
        } elseif {$verdict eq "met" && $listed} {
            lappend problems "area: $cell meets its target, so the row area:$cell in the pending list is stale"
        }
    }
    return $problems
}

#-----------------------------------------------------------------------
# Table
#-----------------------------------------------------------------------

proc area::rst {rows} {
    variable liberty
    set text {}
    lappend text "=============================="
    lappend text "tumble area against the kit"
    lappend text "=============================="
    lappend text ""
    lappend text "1 Area"
    lappend text "======"
    lappend text ""
    lappend text "Each cell's area is taken from its LEF SIZE and set beside the nearest"
    lappend text "construction of sg13g2_stdcell cells, summed from the kit's LEF sizes. A cell"
    lappend text "misses the target of least area when its own area is greater. The smallest"
    lappend text "Yosys and ABC mapping of the cell's function is given for information only,"
    lappend text "mapped onto the 1.2 V typical Liberty ($liberty)."
    lappend text ""
    lappend text "The table below lists every built cell, with areas in um2."
    lappend text ""
    lappend text ".. list-table::"
    lappend text "   :header-rows: 1"
    lappend text ""
    set heading {Cell {Area (um2)} {Kit construction} {Construction (um2)}
        {ABC mapping, typical 1.2 V 25 C (um2)} Target}
    foreach row [linsert $rows 0 $heading] {
        set mark "*"
        foreach field $row {
            lappend text "   $mark - $field"
            set mark " "
        }
    }
    return "[join $text \n]\n"
}

#-----------------------------------------------------------------------
# Report
#-----------------------------------------------------------------------

# Measures the cells and returns {status lines}. Inputs that cannot be
# read raise an error, so no table is written for them.
proc area::report {cells args} {
    variable root
    variable stdcell
    variable liberty

    set kit_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set options [dict create \
        -cells    [file join $root build cells] \
        -verilog  [file join $root verilog] \
        -runs     [file join $root build area] \
        -pending  [file join $root signoff pending] \
        -out      [file join $root build doc area.rst] \
        -kit      [file join $kit_root {*}$stdcell lef sg13g2_stdcell.lef] \
        -liberty  [file join $kit_root {*}$stdcell lib $liberty] \
        -table    $::area::table \
        -networks $::area::networks]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "area: unknown option $key"
        }
        dict set options $key $value
    }
    if {$kit_root eq "" && !([dict exists $args -kit] && [dict exists $args -liberty])} {
        error "area: PDK_ROOT is not set"
    }
    set cell_folder [dict get $options -cells]
    set out [dict get $options -out]
    set table [dict get $options -table]
    set networks [dict get $options -networks]

    if {$cells eq ""} {
        foreach path [lsort [glob -nocomplain -directory $cell_folder tumble_*.lef]] {
            lappend cells [file rootname [file tail $path]]
        }
        if {$cells eq ""} {
            error "area: no tumble_*.lef in $cell_folder; run make cells first"
        }
    }

    # Kit sizes, table and pending rows
    set kit [lef_sizes [dict get $options -kit]]
    check_table $kit $table $networks
    set keys [pending_keys [dict get $options -pending]]

    # Every cell
    set failures {}
    set results [dict create]
    foreach cell $cells {
        if {[catch {
            set counts [parts $cell $table $networks]
            set own [lef_area [file join $cell_folder $cell.lef] $cell]
            set construction [construction_area $counts $kit]
            set abc [abc_area $cell [file join [dict get $options -verilog] $cell.v] \
                [dict get $options -liberty] [file join [dict get $options -runs] $cell]]
            dict set results $cell [dict create own $own construction $construction \
                abc [format %.2f $abc] counts $counts \
                verdict [judge $own $construction]]
        } message]} {
            lappend failures $message
        }
    }
    if {$failures ne ""} {
        error [join $failures \n]
    }

    # Lines, misses and pending rows
    set lines {}
    set rows {}
    set verdicts [dict create]
    dict for {cell result} $results {
        dict with result {}
        dict set verdicts $cell $verdict
        lappend lines [format "area: %-18s %8s um2   kit %8s um2   abc %8s um2   %s" \
            $cell [um2 $own] [um2 $construction] $abc $verdict]
        lappend rows [list $cell [um2 $own] [describe $counts] [um2 $construction] \
            $abc $verdict]
    }
    dict for {cell result} $results {
        dict with result {}
        if {$verdict eq "miss"} {
            lappend lines "area: miss $cell [um2 $own] um2 against [um2 $construction] um2"
        }
    }
    set problems [pending_problems $verdicts $keys]
    if {$problems ne ""} {
        return [list 1 [concat $lines $problems]]
    }

    file mkdir [file dirname $out]
    set handle [open $out w]
    puts -nonewline $handle [rst $rows]
    close $handle
    lappend lines "area: [dict size $results] cells, wrote $out"
    return [list 0 $lines]
}

#-----------------------------------------------------------------------
# Command line
#-----------------------------------------------------------------------

proc area::main {argv} {
    set cells {}
    set options {}
    while {[llength $argv]} {
        set argv [lassign $argv word]
        if {$word eq "-out"} {
            if {![llength $argv]} {
                error "area: -out needs a file"
            }
            set argv [lassign $argv out]
            lappend options -out [file normalize $out]
        } elseif {[string match -* $word]} {
            error "area: unknown option $word; usage: area.tcl ?-out FILE? ?CELL ...?"
        } else {
            lappend cells $word
        }
    }
    lassign [report $cells {*}$options] status lines
    puts [join $lines \n]
    return $status
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {area::main $::argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
