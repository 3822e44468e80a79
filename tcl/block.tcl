#-----------------------------------------------------------------------
# block.tcl             netlist of the routed block
#-----------------------------------------------------------------------

lappend auto_path [file join [file dirname [file normalize [info script]]]]
package require tumble

if {[catch {tumble::block {*}$argv} message]} {
    puts stderr "block: $message"
    exit 1
}
puts "block: wrote $message"
