#-----------------------------------------------------------------------
# all.tcl               run every tcltest suite of the project
#-----------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set failed 0
set total 0

foreach suite [lsort [glob -directory $here *.test]] {
    set status [catch {exec [info nameofexecutable] $suite 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
              $output -> count passed skipped failures]} {
        puts "all: [file tail $suite] printed no summary"
        incr failed
        continue
    }
    incr total $count
    incr failed $failures
    if {$status && $failures == 0} {
        puts "all: [file tail $suite] exited with an error"
        incr failed
    }
}

puts "all: $total tests, $failed failed"
exit [expr {$failed > 0}]
