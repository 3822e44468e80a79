#-----------------------------------------------------------------------
# clock_release.tcl     flip-flops open to clock tree synthesis
#-----------------------------------------------------------------------

set ::env(TUMBLE_HOOK) release
source [file join [file dirname [file normalize [info script]]] dont_touch.tcl]
unset ::env(TUMBLE_HOOK)
