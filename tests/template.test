#-----------------------------------------------------------------------
# template.test         cell frame of every built cell
#-----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

package require tumble

# Frame of the specification (um)
set site        0.48
set height      3.78
set vss_rail    {-0.22 0.22}
set vdd_rail    {3.56 4.00}
set tolerance   1e-6

# LEF macro as a dict: size, site, class, symmetry, pins {name {layer rects}}
proc read_lef {path} {
    set lef [dict create]
    set pins [dict create]
    set pin ""
    set layer ""
    foreach line [split [read_text $path] \n] {
        set words [string map {; ""} [string trim $line]]
        switch -- [lindex $words 0] {
            SIZE     {dict set lef size [list [lindex $words 1] [lindex $words 3]]}
            SITE     {dict set lef site [lindex $words 1]}
            CLASS    {dict set lef class [lindex $words 1]}
            SYMMETRY {dict set lef symmetry [lrange $words 1 end]}
            PIN      {set pin [lindex $words 1]; dict set pins $pin {}}
            OBS      {set pin ""}
            LAYER    {set layer [lindex $words 1]}
            RECT {
                if {$pin ne ""} {
                    dict lappend pins $pin [list $layer [lrange $words 1 4]]
                }
            }
            END {
                if {[lindex $words 1] eq $pin} {set pin ""}
            }
        }
    }
    dict set lef pins $pins
    return $lef
}

proc near {a b} {
    expr {abs($a - $b) < $::tolerance}
}

set cells {}
foreach pair [tumble::library] {
    lappend cells [tumble::cellname {*}$pair]
}

foreach cell $cells {
    set lef_path [file join $root build cells $cell.lef]
    set mag_path [file join $root build cells $cell.mag]

    test template-$cell-width "$cell is a whole number of sites" -body {
        lassign [dict get [read_lef $lef_path] size] width cell_height
        set sites [expr {$width / $site}]
        list [near $sites [expr {round($sites)}]] [near $cell_height $height]
    } -result {1 1}

    test template-$cell-abstract "$cell sits on CoreSite" -body {
        set lef [read_lef $lef_path]
        list [dict get $lef class] [dict get $lef site] [dict get $lef symmetry]
    } -result {CORE CoreSite {X Y}}

    test template-$cell-rails "$cell rails at the stated y" -body {
        set lef [read_lef $lef_path]
        lassign [dict get $lef size] width
        set found {}
        foreach {name rail} [list VSS $vss_rail VDD $vdd_rail] {
            set full 0
            foreach shape [dict get $lef pins $name] {
                lassign [lindex $shape 1] x1 y1 x2 y2
                if {[lindex $shape 0] eq "Metal1" && [near $x1 0] && [near $x2 $width]
                    && [near $y1 [lindex $rail 0]] && [near $y2 [lindex $rail 1]]} {
                    set full 1
                }
            }
            lappend found $name $full
        }
        set found
    } -result {VSS 1 VDD 1}

    test template-$cell-pin-layers "$cell has every pin on Metal1" -body {
        set layers {}
        dict for {name shapes} [dict get [read_lef $lef_path] pins] {
            foreach shape $shapes {
                lappend layers [lindex $shape 0]
            }
        }
        lsort -unique $layers
    } -result Metal1

    test template-$cell-port-labels "$cell has its port labels on metal1" -body {
        set layers {}
        set lines [split [read_text $mag_path] \n]
        for {set i 0} {$i < [llength $lines] - 1} {incr i} {
            set line [lindex $lines $i]
            if {[string match "port *" [lindex $lines [expr {$i + 1}]]]} {
                lappend layers [lindex $line 1]
            }
        }
        list [lsort -unique $layers] [llength $layers]
    } -result [list metal1 [llength [dict get [tumble::check_family [lindex [tumble::lookup $cell] 0]] ports]]]
}

test template-reader-1 {a pin on another layer is seen} -body {
    set lef [read_lef [file join $root tests cases pin_on_metal2.lef]]
    lsort -unique [lmap shape [dict get $lef pins A] {lindex $shape 0}]
} -result {Metal1 Metal2}

cleanupTests
