#-----------------------------------------------------------------------
# abstract.test         router abstracts written from the GDS
#-----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder  [run_folder abstract]
set cases   [file join $root tests cases]
set script  [file join $root tcl tumble abstract.py]
set python  [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

# Runs abstract.py and returns {status stderr}
proc abstract {gds magic lef} {
    set errors [file join $::folder stderr.txt]
    set status 0
    if {[catch {exec $::python $::script $gds $magic $lef 2> $errors} output options]} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} {
            error $output
        }
    }
    return [list $status [string trim [read_text $errors]]]
}

# Draws the case cell with the given options and writes its abstract
proc case {name args} {
    set gds   [file join $::folder $name.gds]
    set magic [file join $::folder $name.magic.lef]
    set lef   [file join $::folder $name.lef]
    exec $::python [file join $::cases abstract_case.py] $gds $magic {*}$args
    lassign [abstract $gds $magic $lef] status errors
    if {$status} {
        error "abstract of $name failed: $errors"
    }
    return $lef
}

# Rectangles of a LEF: {PIN:name|OBS layer {x1 y1 x2 y2}}
proc rectangles {path} {
    set found {}
    set owner ""
    foreach line [split [read_text $path] \n] {
        set words [string map {; ""} [string trim $line]]
        switch -- [lindex $words 0] {
            PIN   {set owner PIN:[lindex $words 1]}
            OBS   {set owner OBS}
            LAYER {set layer [lindex $words 1]}
            RECT  {lappend found [list $owner $layer [lrange $words 1 4]]}
        }
    }
    return $found
}

proc covered {path owner layer x y} {
    foreach entry [rectangles $path] {
        lassign $entry who on box
        lassign $box x1 y1 x2 y2
        if {$who eq $owner && $on eq $layer
            && $x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {
            return 1
        }
    }
    return 0
}

set base [case base]

#-----------------------------------------------------------------------
# Pins
#-----------------------------------------------------------------------

test abstract-1 {a pin covers the whole Metal1 shape under its label} -body {
    lmap entry [rectangles $base] {
        if {[lindex $entry 0] ne "PIN:A"} continue
        lrange $entry 1 2
    }
} -result {{Metal1 {0.400 1.400 0.660 2.400}}}

test abstract-2 {an L-shaped pin is cut into two rectangles} -body {
    lmap entry [rectangles $base] {
        if {[lindex $entry 0] ne "PIN:Y"} continue
        lindex $entry 2
    }
} -result {{3.300 0.600 4.060 0.860} {3.800 0.860 4.060 3.000}}

test abstract-3 {pin properties kept, obsolete statement dropped} -body {
    set text [read_text $base]
    list [regexp {PIN A\s+DIRECTION INPUT ;\s+USE SIGNAL ;\s+ANTENNAGATEAREA 0.153400 ;} $text] \
        [regexp {PIN VDD\s+DIRECTION INOUT ;\s+USE POWER ;\s+SHAPE ABUTMENT ;} $text] \
        [string match *NOWIREEXTENSIONATPIN* $text]
} -result {1 1 0}

#-----------------------------------------------------------------------
# Obstructions
#-----------------------------------------------------------------------

test abstract-4 {OBS only on routing layers, no GatPoly} -body {
    lsort -unique [lmap entry [rectangles $base] {
        if {[lindex $entry 0] ne "OBS"} continue
        lindex $entry 1
    }]
} -result {Metal1 Metal2}

test abstract-5 {every drawn inner shape is under OBS} -body {
    set points {
        Metal1 1.075 1.405  Metal1 1.225 2.395  Metal1 1.705 2.605
        Metal1 3.285 3.195  Metal2 1.205 1.205  Metal2 2.205 2.395
    }
    set missed {}
    foreach {layer x y} $points {
        if {![covered $base OBS $layer $x $y]} {
            lappend missed "$layer $x $y"
        }
    }
    set missed
} -result {}

test abstract-6 {Metal1 gap of 1.19 um filled} -body {
    covered $base OBS Metal1 2.495 2.90
} -result 1

test abstract-7 {Metal1 gap of 1.21 um left open} -body {
    covered [case metal1_wide --metal1-gap 1.21] OBS Metal1 2.505 2.90
} -result 0

test abstract-8 {Metal2 gap of 0.61 um filled} -body {
    covered $base OBS Metal2 1.705 1.80
} -result 1

test abstract-9 {Metal2 gap of 0.63 um left open} -body {
    covered [case metal2_wide --metal2-gap 0.63] OBS Metal2 1.715 1.80
} -result 0

test abstract-10 {fill 0.415 um from a pin} -body {
    covered $base OBS Metal1 1.075 1.90
} -result 1

test abstract-11 {no fill 0.395 um from a pin} -body {
    covered [case halo_near --halo-distance 0.39] OBS Metal1 1.055 1.90
} -result 0

test abstract-12 {the cut with fewer rectangles is taken, either way round} -body {
    set probe [file join $folder probe.py]
    write_text $probe [join [list \
        "import sys" \
        "sys.path.insert(0, '[file join $root tcl tumble]')" \
        "import klayout.db as db" \
        "import abstract" \
        "down = db.Region(db.Box(0, 0, 1000, 200)) + db.Region(db.Box(400, 200, 600, 800))" \
        "left = db.Region(db.Box(0, 0, 200, 1000)) + db.Region(db.Box(200, 400, 800, 600))" \
        "print(len(abstract.rectangles(down)), len(abstract.rectangles(left)))"] \n]
    exec $python $probe
} -result {2 2}

#-----------------------------------------------------------------------
# Inputs that must fail
#-----------------------------------------------------------------------

test abstract-13 {a missing GDS fails} -body {
    abstract [file join $folder none.gds] [file join $folder base.magic.lef] \
        [file join $folder out.lef]
} -match glob -result {1 {abstract: cannot read *none.gds*}}

test abstract-14 {a missing Magic abstract fails} -body {
    abstract [file join $folder base.gds] [file join $folder none.lef] \
        [file join $folder out.lef]
} -match glob -result {1 {abstract: cannot read *none.lef*}}

test abstract-15 {a Magic abstract without a macro fails} -body {
    set garbled [file join $folder garbled.lef]
    write_text $garbled "VERSION 5.7 ;\nPIN A\nEND A\n"
    abstract [file join $folder base.gds] $garbled [file join $folder out.lef]
} -match glob -result {1 {abstract: *garbled.lef holds no MACRO}}

test abstract-16 {a pin without its label fails} -body {
    set gds [file join $folder unlabelled.gds]
    set magic [file join $folder unlabelled.magic.lef]
    exec $python [file join $cases abstract_case.py] $gds $magic --no-label
    abstract $gds $magic [file join $folder out.lef]
} -result {1 {abstract: pin A of abstract_case has no Metal1 pin shape under its label}}

test abstract-17 {two pins on one Metal1 shape fail} -body {
    set gds [file join $folder shared.gds]
    set magic [file join $folder shared.magic.lef]
    exec $python [file join $cases abstract_case.py] $gds $magic --shared
    abstract $gds $magic [file join $folder out.lef]
} -result {1 {abstract: pins A and Y of abstract_case share Metal1}}

cleanupTests
