#-----------------------------------------------------------------------
# arguments.test        bad input to tumble::cell writes nothing
#-----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

package require tumble

set folder [run_folder arguments]

# Try one call of tumble::cell in Magic; returns "error: ..." or "ok: ..."
proc try_cell {name arguments {before ""}} {
    set case [file join $::folder $name]
    file mkdir $case
    return [magic_script $case [format {
        package require tumble
        %s
        if {[catch {tumble::cell %s} message]} {
            puts "RESULT error: $message"
        } else {
            puts "RESULT ok: $message"
        }
    } $before $arguments]]
}

test arguments-1 {unknown cell lists the known ones} -body {
    list [try_cell unknown {maj4 -dir out}] [files_under [file join $folder unknown]]
} -result [list "error: tumble: unknown cell 'maj4'; known cells: [join [tumble::families] {, }]" script.tcl]

test arguments-2 {drive just past the offered ones} -body {
    list [try_cell drive {maj3 -drive 2 -dir out}] [files_under [file join $folder drive]]
} -result {{error: tumble: maj3 has no drive '2'; drives offered: 1} script.tcl}

test arguments-3 {drive that is no number} -body {
    try_cell drive_word {maj3 -drive one -dir out}
} -result {error: tumble: maj3 has no drive 'one'; drives offered: 1}

test arguments-4 {folder under a plain file} -setup {
    file mkdir [file join $folder blocked]
    write_text [file join $folder blocked plain] "not a folder\n"
} -body {
    list [try_cell blocked {maj3 -dir plain/cells}] [files_under [file join $folder blocked]]
} -match glob -result {{error: tumble: folder '*/plain/cells' cannot be written: '*/plain' is not a folder} {plain script.tcl}}

test arguments-5 {another technology loaded} -body {
    set tech [file join $root tests cases nokit.tech]
    list [try_cell nokit {maj3 -dir out} "tech load $tech"] \
        [files_under [file join $folder nokit]]
} -result {{error: tumble: technology 'nokit' is loaded; tumble draws for ihp-sg13g2 only} script.tcl}

test arguments-6 {unknown option} -body {
    try_cell option {maj3 -size 2}
} -result {error: tumble::cell: unknown option '-size'; options: -drive, -dir}

test arguments-7 {option without a value} -body {
    try_cell dangling {maj3 -drive}
} -result {error: tumble::cell: option '-drive' has no value}

test arguments-8 {good call writes four views into build/cells} -body {
    list [try_cell good {maj3 -drive 1}] [files_under [file join $folder good]]
} -result {{ok: tumble_maj3_1} {build/cells/tumble_maj3_1.gds build/cells/tumble_maj3_1.lef build/cells/tumble_maj3_1.mag build/cells/tumble_maj3_1.spice script.tcl}}

test arguments-9 {outside Magic no technology is loaded} -body {
    package require tumble
    catch {tumble::cell maj3 -dir [file join $folder tclsh]} message
    list $message [file exists [file join $folder tclsh]]
} -result {{tumble: no technology is loaded; run inside magic with the ihp-sg13g2 magicrc} 0}

cleanupTests
