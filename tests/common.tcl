#-----------------------------------------------------------------------
# common.tcl            helpers shared by the test suites
#-----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]

# One run folder for each suite
proc run_folder {name} {
    set folder [file join $::root build test $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Run a script in Magic with the project's rc, from the given folder.
# The script reports with lines that start with RESULT.
proc magic_script {folder text} {
    set script [file join $folder script.tcl]
    write_text $script "$text\nquit -noprompt\n"
    set here [pwd]
    cd $folder
    set status [catch {
        exec magic -dnull -noconsole -rcfile [file join $::root tumble.magicrc] \
            $script 2>@1
    } output]
    cd $here
    set results {}
    foreach line [split $output \n] {
        if {[string match "RESULT *" $line]} {
            lappend results [string range $line 7 end]
        }
    }
    if {$results eq ""} {
        error "magic printed no result (status $status):\n$output"
    }
    return [join $results \n]
}

# Files under a folder, relative to it
proc files_under {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {
            foreach inner [files_under $path] {
                lappend found [file join [file tail $path] $inner]
            }
        } else {
            lappend found [file tail $path]
        }
    }
    return [lsort $found]
}
