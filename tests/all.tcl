#-----------------------------------------------------------------------
# all.tcl               run every tcltest suite of the project
#-----------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require tumble

# Suites run as many at once as the job count, each in its own process
# and run folder; their output is printed whole, in the order of names
set suites [lsort [glob -directory $here *.test]]
set count [tumble::job_count]

# The heaviest suites start first, so that the last ones leave no core
# idle
set heavy {flow transition removal crosscheck filter sequential}
set queue {}
foreach name $heavy {
    set suite [file join $here $name.test]
    if {$suite ni $suites} {
        puts "all: the heavy suite $name.test is missing"
        exit 1
    }
    lappend queue $suite
}
foreach suite $suites {
    if {$suite ni $queue} {
        lappend queue $suite
    }
}
set running 0
set done 0

proc start_suite {} {
    global queue running
    set suite [lindex $queue 0]
    set queue [lrange $queue 1 end]
    set channel [open |[list [info nameofexecutable] $suite 2>@1] r]
    fconfigure $channel -blocking 0
    set ::text($suite) ""
    incr running
    fileevent $channel readable [list collect_suite $channel $suite]
}

proc collect_suite {channel suite} {
    global running done queue
    append ::text($suite) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set ::status($suite) [catch {close $channel}]
    incr running -1
    incr done
    if {[llength $queue]} {
        start_suite
    }
}

while {$running < $count && [llength $queue]} {
    start_suite
}
while {$done < [llength $suites]} {
    vwait done
}

set failed 0
set total 0
foreach suite $suites {
    set output $text($suite)
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
              $output -> tests passed skipped failures]} {
        puts "all: [file tail $suite] printed no summary"
        incr failed
        continue
    }
    incr total $tests
    incr failed $failures
    if {$status($suite) && $failures == 0} {
        puts "all: [file tail $suite] exited with an error"
        incr failed
    }
}

puts "all: $total tests, $failed failed"
exit [expr {$failed > 0}]
