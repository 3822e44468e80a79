#-----------------------------------------------------------------------
# clock_release.tcl     flip-flops open to clock tree synthesis
#-----------------------------------------------------------------------

set ::env(TUMBLE_CLOCK_RELEASE) 1
source [file join [file dirname [file normalize [info script]]] dont_touch.tcl]
unset ::env(TUMBLE_CLOCK_RELEASE)
