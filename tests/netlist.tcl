#-----------------------------------------------------------------------
# netlist.tcl           SPICE subcircuit reader for the tests
#-----------------------------------------------------------------------

# Ports and device nets of the one subcircuit in a SPICE file
proc read_subckt {path} {
    if {![file readable $path]} {
        error "netlist: no file $path"
    }
    set ports {}
    set nets {}
    set inside 0
    foreach line [split [read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set ports [lrange $words 2 end]
            set inside 1
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match x* $first]} {
            if {[llength $words] < 6} {
                error "netlist: short device line in $path: $line"
            }
            lappend nets {*}[lrange $words 1 4]
        }
    }
    if {$ports eq ""} {
        error "netlist: no .subckt line in $path"
    }
    if {$nets eq ""} {
        error "netlist: no device in $path"
    }
    return [dict create ports $ports nets [lsort -unique $nets]]
}

# Inner nets of the schematic that the extracted netlist does not name
proc unnamed_inner_nets {schematic extracted} {
    set source [read_subckt $schematic]
    set layout [read_subckt $extracted]
    set missing {}
    foreach net [dict get $source nets] {
        if {$net in [dict get $source ports]} continue
        if {$net ni [dict get $layout nets]} {
            lappend missing $net
        }
    }
    return $missing
}
