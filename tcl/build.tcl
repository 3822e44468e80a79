#-----------------------------------------------------------------------
# build.tcl             draw every library cell in Magic
#-----------------------------------------------------------------------

package require tumble

set status 0
foreach pair [tumble::library] {
    lassign $pair family drive
    if {[catch {tumble::cell $family -drive $drive} message]} {
        puts stderr "build: $message"
        set status 1
    } else {
        puts "build: wrote $message"
    }
}
exit $status
