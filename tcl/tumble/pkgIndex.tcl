#-----------------------------------------------------------------------
# pkgIndex.tcl          package index for tumble
#-----------------------------------------------------------------------

package ifneeded tumble 0.1 [list source [file join $dir tumble.tcl]]
