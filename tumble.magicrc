#-----------------------------------------------------------------------
# tumble.magicrc        Magic start-up for the tumble package
#-----------------------------------------------------------------------

source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
lappend auto_path [file join [file dirname [file normalize [info script]]] tcl]
