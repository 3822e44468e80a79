#-----------------------------------------------------------------------
# clock_restore.tcl     dont_touch again after the clock tree
#-----------------------------------------------------------------------

set ::env(TUMBLE_HOOK) restore
source [file join [file dirname [file normalize [info script]]] dont_touch.tcl]
unset ::env(TUMBLE_HOOK)
