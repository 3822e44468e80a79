#-----------------------------------------------------------------------
# spacing.test          diffusion spacing between storage copies
#-----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder  [run_folder spacing]
set cases   [file join $root tests cases]
set script  [file join $root char spacing.py]
set python  [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

# Runs spacing.py and returns {status stdout stderr}
proc spacing {args} {
    set errors [file join $::folder stderr.txt]
    set status 0
    if {[catch {exec $::python $::script {*}$args 2> $errors} output options]} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} {
            error $output
        }
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output [string trim [read_text $errors]]]
}

# Draws the case cell into the run folder and returns its GDS
proc draw_case {name gap offset_x offset_y} {
    set path [file join $::folder $name.gds]
    exec $::python [file join $::cases spacing_case.py] $path $gap $offset_x $offset_y
    return $path
}

#-----------------------------------------------------------------------
# Hand-drawn cases
#-----------------------------------------------------------------------

# Copy a is one transistor, with m_a on the diffusion from x = 0 to 1.3
# and s_a from 1.7 to 3.0, both 1.0 high. m_b is 1.0 square, level with
# them and a gap beyond s_a. s_b is 1.0 square with its lower left corner
# OFFSET_X beyond and OFFSET_Y above the upper right corner of s_a.
set near    [draw_case near    1.23 0.9 1.2]
set swapped [draw_case swapped 1.86 0.6 0.8]

# m_a to s_b runs from the corner (1.3, 1.0) to s_b's lower left corner,
# so sqrt(2.6^2 + 1.2^2) = 2.864 and sqrt(2.3^2 + 0.8^2) = 2.435.
# s_a to s_b is corner to corner, 1.500 and 1.000.
test spacing-1 {m_b nearest to s_a} -body {
    spacing $near spacing_case --copies a,b
} -result [list 0 [join {
    {spacing: m_a m_b 2.930}
    {spacing: m_a s_b 2.864}
    {spacing: s_a m_b 1.230}
    {spacing: s_a s_b 1.500}
    {spacing: least s_a m_b 1.230}
} \n] {}]

test spacing-2 {s_b nearest to s_a} -body {
    spacing $swapped spacing_case --copies a,b
} -result [list 0 [join {
    {spacing: m_a m_b 3.560}
    {spacing: m_a s_b 2.435}
    {spacing: s_a m_b 1.860}
    {spacing: s_a s_b 1.000}
    {spacing: least s_a s_b 1.000}
} \n] {}]

test spacing-3 {pairs follow the order of the listed nodes} -body {
    spacing $near spacing_case --copies a,b --nodes s_b,m_b,s_a,m_a
} -result [list 0 [join {
    {spacing: s_b s_a 1.500}
    {spacing: s_b m_a 2.864}
    {spacing: m_b s_a 1.230}
    {spacing: m_b m_a 2.930}
    {spacing: least m_b s_a 1.230}
} \n] {}]

test spacing-4 {the table names the cell and the GDS} -body {
    set out [file join $folder near.rst]
    spacing $near spacing_case --copies a,b --out $out
    set text [read_text $out]
    set sentence "of spacing_case were extracted from $near."
    list [expr {[string first $sentence [string map {\n " "} $text]] >= 0}] \
        [regexp {\* - Node\n     - Node\n     - Distance \(um\)\n} $text] \
        [regexp {\* - s_a\n     - m_b\n     - 1\.230\n} $text] \
        [regexp -all {\n   \* - } $text]
} -result {1 1 1 5}

#-----------------------------------------------------------------------
# Inputs that must fail
#-----------------------------------------------------------------------

test spacing-5 {a node with no label fails} -body {
    spacing $near spacing_case
} -result {1 {} {spacing: no label m_c in spacing_case}}

test spacing-6 {a labelled net with no diffusion fails} -body {
    spacing $near spacing_case --copies a,b --nodes clkp_a,m_b
} -result {1 {} {spacing: net clkp_a has no source or drain diffusion}}

test spacing-7 {a missing GDS fails} -body {
    spacing [file join $folder no_such.gds] spacing_case --copies a,b
} -match glob -result {1 {} {spacing: no GDS file *no_such.gds}}

test spacing-8 {a text file fails} -body {
    set path [file join $folder text.gds]
    write_text $path "spacing_case\n"
    spacing $path spacing_case --copies a,b
} -match glob -result {1 {} {spacing: *text.gds is not a GDS file}}

test spacing-9 {a truncated GDS fails} -body {
    set path [file join $folder truncated.gds]
    set handle [open $near rb]
    set bytes [read $handle 300]
    close $handle
    set handle [open $path wb]
    puts -nonewline $handle $bytes
    close $handle
    spacing $path spacing_case --copies a,b
} -match glob -result {1 {} {spacing: cannot read *truncated.gds: *}}

test spacing-10 {a cell that is not in the GDS fails} -body {
    spacing $near tumble_tdff_1 --copies a,b
} -match glob -result {1 {} {spacing: no cell tumble_tdff_1 in *near.gds}}

test spacing-11 {one copy fails} -body {
    spacing $near spacing_case --copies a
} -result {1 {} {spacing: at least two copies are needed, got a}}

test spacing-12 {nodes of one copy fail} -body {
    spacing $near spacing_case --copies a,b --nodes m_a,s_a
} -result {1 {} {spacing: nodes m_a,s_a belong to fewer than two copies}}

test spacing-13 {an unknown option fails on one line} -body {
    spacing $near spacing_case --cells a,b
} -result {1 {} {spacing: unrecognized arguments: --cells a,b}}

#-----------------------------------------------------------------------
# Library cell
#-----------------------------------------------------------------------

test spacing-14 {tdff_1: every pair of different copies is apart} -body {
    lassign [spacing [file join $root build cells tumble_tdff_1.gds] tumble_tdff_1 \
                 --out [file join $folder tumble_tdff_1.rst]] status output errors
    set pairs   {}
    set apart   1
    set nearest {}
    set least   {}
    foreach line [split $output \n] {
        if {[regexp {^spacing: least (\S+) (\S+) (\S+)$} $line -> first second distance]} {
            set least [list $first $second $distance]
        } elseif {[regexp {^spacing: (\S+) (\S+) (\d+\.\d{3})$} $line -> first second distance]} {
            lappend pairs [list $first $second]
            set apart [expr {$apart && $distance > 0}]
            if {$nearest eq "" || $distance < [lindex $nearest 2]} {
                set nearest [list $first $second $distance]
            }
        }
    }
    list $status $errors $pairs $apart [expr {$least eq $nearest}]
} -result {0 {} {{m_a m_b} {m_a s_b} {m_a m_c} {m_a s_c} {s_a m_b} {s_a s_b} {s_a m_c} {s_a s_c} {m_b m_c} {m_b s_c} {s_b m_c} {s_b s_c}} 1 1}

cleanupTests
