#-----------------------------------------------------------------------
# tumble.tcl            cell commands of the tumble library
#-----------------------------------------------------------------------

package require Tcl 8.6

namespace eval tumble {
    variable version  0.1
    variable here     [file dirname [file normalize [info script]]]
    variable families [dict create]
    variable kit      ihp-sg13g2

    # Magic's random seed, set before any generator runs
    variable seed     20261

    namespace export cell views family families library
}

#-----------------------------------------------------------------------
# Family registry
#-----------------------------------------------------------------------

proc tumble::family {name args} {
    variable families
    set entry [dict create title {} drives {} ports {} circuit {} layout {} function {} \
                   sequential {}]
    foreach {key value} $args {
        switch -- $key {
            -title    {dict set entry title $value}
            -drives   {dict set entry drives $value}
            -ports    {dict set entry ports $value}
            -circuit  {dict set entry circuit $value}
            -layout   {dict set entry layout $value}
            -function {dict set entry function $value}
            -sequential {dict set entry sequential $value}
            default  {error "tumble::family: unknown option $key"}
        }
    }
    dict set families $name $entry
}

proc tumble::families {} {
    variable families
    return [lsort [dict keys $families]]
}

# Every cell of the library, as {family drive} pairs
proc tumble::library {} {
    variable families
    set cells {}
    foreach family [families] {
        foreach drive [dict get $families $family drives] {
            lappend cells [list $family $drive]
        }
    }
    return $cells
}

proc tumble::cellname {family drive} {
    return tumble_${family}_$drive
}

proc tumble::cellnames {} {
    return [lmap pair [library] {cellname {*}$pair}]
}

# Family and drive of a library cell name
proc tumble::lookup {name} {
    foreach pair [library] {
        if {[cellname {*}$pair] eq $name} {
            return $pair
        }
    }
    error "tumble: unknown cell '$name'; library cells: [join [cellnames] {, }]"
}

#-----------------------------------------------------------------------
# Argument checks
#-----------------------------------------------------------------------

proc tumble::check_family {family} {
    variable families
    if {![dict exists $families $family]} {
        error "tumble: unknown cell '$family'; known cells: [join [families] {, }]"
    }
    return [dict get $families $family]
}

proc tumble::check_drive {family drive} {
    set entry [check_family $family]
    set drives [dict get $entry drives]
    if {$drive ni $drives} {
        error "tumble: $family has no drive '$drive'; drives offered: [join $drives {, }]"
    }
}

proc tumble::check_technology {} {
    variable kit
    if {[info commands ::magic::tech] eq ""} {
        error "tumble: no technology is loaded; run inside magic with the $kit magicrc"
    }
    set loaded [magic::tech name]
    if {$loaded ne $kit} {
        error "tumble: technology '$loaded' is loaded; tumble draws for $kit only"
    }
}

# The folder must exist or be creatable, and take a new file.
proc tumble::check_folder {dir} {
    set dir [file normalize $dir]
    set probe $dir
    while {![file exists $probe]} {
        set parent [file dirname $probe]
        if {$parent eq $probe} break
        set probe $parent
    }
    if {![file isdirectory $probe]} {
        error "tumble: folder '$dir' cannot be written: '$probe' is not a folder"
    }
    if {![file writable $probe]} {
        error "tumble: folder '$dir' cannot be written"
    }
    return $dir
}

# Processes at once for the characteriser, the benches and pin access:
# TUMBLE_JOBS where it is set, else the core count
proc tumble::job_count {} {
    if {[info exists ::env(TUMBLE_JOBS)]} {
        set count $::env(TUMBLE_JOBS)
        if {![string is integer -strict $count] || $count < 1} {
            error "tumble: TUMBLE_JOBS must be a whole number of at least 1, not '$count'"
        }
        return $count
    }
    if {[catch {exec nproc} count] || ![string is integer -strict $count]} {
        error "tumble: nproc gave no core count"
    }
    return $count
}

#-----------------------------------------------------------------------
# SPICE schematic
#-----------------------------------------------------------------------

# Devices are {name drain gate source bulk model width length}, in um.
proc tumble::spice {name ports devices generator} {
    set lines [list "* $name schematic" "* written by $generator" \
                   ".subckt $name [join $ports]"]
    foreach device $devices {
        lassign $device instance drain gate source bulk model width length
        lappend lines [format "X%s %s %s %s %s %s w=%su l=%su ng=1 m=1" \
                           $instance $drain $gate $source $bulk $model \
                           [number $width] [number $length]]
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}

proc tumble::number {value} {
    set text [format %.3f $value]
    set text [string trimright [string trimright $text 0] .]
    return $text
}

#-----------------------------------------------------------------------
# Cell command
#-----------------------------------------------------------------------

proc tumble::cell {family args} {
    set drive 1
    set dir build/cells
    foreach {key value} $args {
        switch -- $key {
            -drive  {set drive $value}
            -dir    {set dir $value}
            default {error "tumble::cell: unknown option '$key'; options: -drive, -dir"}
        }
    }
    if {[llength $args] % 2} {
        error "tumble::cell: option '[lindex $args end]' has no value"
    }

    set entry [check_family $family]
    check_drive $family $drive
    check_technology
    set dir [check_folder $dir]

    set name [cellname $family $drive]
    set ports [dict get $entry ports]
    set circuit [dict get $entry circuit]
    set schematic [spice $name $ports [$circuit $drive] $circuit]

    file mkdir $dir
    set staging [file join $dir .staging-$name]
    file delete -force $staging
    file mkdir $staging
    if {[catch {
        set handle [open [file join $staging $name.spice] w]
        puts -nonewline $handle $schematic
        close $handle
        layout::build $name [dict get $entry layout] $drive $staging $ports
    } message options]} {
        file delete -force $staging
        return -options $options $message
    }
    foreach extension {mag spice lef gds} {
        file rename -force [file join $staging $name.$extension] \
            [file join $dir $name.$extension]
    }
    file delete -force $staging
    return $name
}

source [file join $tumble::here template.tcl]
source [file join $tumble::here maj3.tcl]
source [file join $tumble::here tfilt.tcl]
source [file join $tumble::here tdff.tcl]
source [file join $tumble::here tdfr.tcl]
source [file join $tumble::here views.tcl]
source [file join $tumble::here block.tcl]

package provide tumble $tumble::version
