#-----------------------------------------------------------------------
# views.tcl             library views of drawn cells
#-----------------------------------------------------------------------

namespace eval tumble {
    variable char [file join [file dirname [file dirname $here]] char]
    variable config signoff/tumble.toml
    variable limits signoff/tumble.limits.toml
    variable default_corners {tt ss}
    variable verilog_corner tt
}

proc tumble::load_char {} {
    variable char
    foreach file {characterise sequential reset constraint search liberty verilog datasheet compare_liberty} {
        uplevel #0 [list source [file join $char $file.tcl]]
    }
}

# Extraction, characterisation, Liberty, Verilog and datasheet of cells,
# run from the project's root. Liberty holds every cell with tables.
proc tumble::views {args} {
    variable config
    variable limits
    variable default_corners
    variable verilog_corner

    set corners $default_corners
    set cells {}
    for {set i 0} {$i < [llength $args]} {incr i} {
        set word [lindex $args $i]
        switch -glob -- $word {
            -corners {
                incr i
                if {$i >= [llength $args]} {
                    error "tumble::views: option '-corners' has no value"
                }
                set corners [lindex $args $i]
            }
            -* {error "tumble::views: unknown option '$word'; options: -corners"}
            default {lappend cells $word}
        }
    }
    if {$cells eq ""} {
        error "tumble::views: no cell given; library cells: [join [cellnames] {, }]"
    }

    # Arguments first, so that nothing is written for a bad call
    load_char
    if {![file readable $config]} {
        error "tumble::views: no $config here; run from the project's root"
    }
    foreach cell $cells {
        lookup $cell
    }
    set known [char::read_corners $limits]
    foreach corner $corners {
        if {![dict exists $known $corner]} {
            error "tumble::views: unknown corner '$corner'; corners of the specification:\
                [join [dict keys $known] {, }]"
        }
    }
    foreach cell $cells {
        foreach extension {spice gds lef} {
            if {![file exists [file join build cells $cell.$extension]]} {
                error "tumble::views: $cell is not drawn (no build/cells/$cell.$extension)"
            }
        }
    }

    # Extraction
    if {[catch {exec signoff extract $config {*}$cells 2>@1} output]} {
        error "tumble::views: signoff extract failed:\n$output"
    }

    # Characterisation and Liberty
    char::characterise $cells $corners $limits
    set characterised {}
    foreach cell [cellnames] {
        if {[file exists [file join build char $cell [lindex $corners 0] tables.dict]]} {
            lappend characterised $cell
        }
    }
    foreach corner $corners {
        set path [file join build lib tumble_$corner.lib]
        char::write_file $path [char::liberty tumble_$corner $corner $characterised]
        puts "views: wrote $path"
    }

    # Verilog and datasheet
    set liberty [file join build lib tumble_$verilog_corner.lib]
    foreach cell $cells {
        set path [file join build verilog $cell.v]
        char::write_file $path [char::verilog $cell $liberty]
        puts "views: wrote $path"
        set path [file join build doc $cell.rst]
        char::write_file $path [char::datasheet $cell $corners]
        puts "views: wrote $path"
    }
    return $cells
}
