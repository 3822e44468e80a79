#-----------------------------------------------------------------------
# views.tcl             characterise every drawn library cell
#-----------------------------------------------------------------------

lappend auto_path [file join [file dirname [file normalize [info script]]]]
package require tumble

# Progress lines reach the terminal as they are written
fconfigure stdout -buffering line

if {[catch {tumble::views {*}$argv {*}[tumble::cellnames]} message]} {
    puts stderr "views: $message"
    exit 1
}
