#-----------------------------------------------------------------------
# dont_touch.tcl        hardened tumble cells kept out of repair
#-----------------------------------------------------------------------

# Source it once the netlist is linked and before the first repair step,
# in OpenROAD flow scripts as POST_SYNTH_TCL. Buffer removal, resizing and
# cell swaps would otherwise replace or drop a hardened cell, and the
# routed block would still pass DRC and LVS.

# Clock tree synthesis must reconnect the clock pins of the library's
# flip-flops, which dont_touch forbids (ODB-0370). The flow lifts it from
# them just before the tree is built (clock_release.tcl as PRE_CTS_TCL),
# skips the repair within that step, and sets it again after
# (clock_restore.tcl as POST_CTS_TCL).
proc tumble_clock_release {} {
    set block [ord::get_db_block]
    if {$block eq "NULL"} {
        error "dont_touch: no design is loaded"
    }
    set count 0
    foreach instance [$block getInsts] {
        set master [$instance getMaster]
        if {![string match tumble_* [$master getName]]} {
            continue
        }
        foreach mterm [$master getMTerms] {
            if {[$mterm getSigType] eq "CLOCK" || [$mterm getName] eq "CLK"} {
                $instance setDoNotTouch 0
                incr count
                break
            }
        }
    }
    puts "dont_touch: lifted from $count tumble flip-flops for clock tree synthesis"
}

# global_connect skips dont_touch instances, so the supply pins are
# joined here to the nets of their own names.
proc tumble_connect_supplies {block instance} {
    foreach iterm [$instance getITerms] {
        set type [[$iterm getMTerm] getSigType]
        if {$type ni {POWER GROUND}} {
            continue
        }
        set name [[$iterm getMTerm] getName]
        set net [$block findNet $name]
        if {$net eq "NULL"} {
            set net [odb::dbNet_create $block $name]
        }
        $net setSpecial
        $net setSigType $type
        $iterm connect $net
    }
}

# Each input of a tumble cell that a tie cell drives gets a tie cell of
# its own, made dont_touch, before dont_touch is set on the tumble cells.
# The floorplan's tie repair moves loads off a shared tie cell, and it
# cannot disconnect the pin of a dont_touch instance (ODB-1104).
proc tumble_tie_inputs {} {
    set block [ord::get_db_block]
    if {$block eq "NULL"} {
        error "dont_touch: no design is loaded"
    }
    set ties {}
    foreach name {TIEHI_CELL_AND_PORT TIELO_CELL_AND_PORT} {
        if {![info exists ::env($name)] || [llength $::env($name)] != 2} {
            error "dont_touch: $name is not set as a cell and its port"
        }
        lappend ties {*}$::env($name)
    }

    set count 0
    foreach instance [$block getInsts] {
        if {![string match tumble_* [[$instance getMaster] getName]]} {
            continue
        }
        foreach iterm [$instance getITerms] {
            set net [$iterm getNet]
            if {$net eq "NULL" || ![$iterm isInputSignal]} {
                continue
            }
            set driver ""
            foreach other [$net getITerms] {
                set master [[$other getInst] getMaster]
                if {[dict exists $ties [$master getName]]
                    && [[$other getMTerm] getName] eq [dict get $ties [$master getName]]} {
                    set driver $other
                }
            }
            if {$driver eq ""} {
                continue
            }
            set loads [expr {[llength [$net getITerms]] - 1 + [llength [$net getBTerms]]}]
            set tie [$driver getInst]
            if {$loads == 1} {
                tumble_connect_supplies $block $tie
                $tie setDoNotTouch 1
                continue
            }

            # A new tie cell on a net of its own
            incr count
            set name "tumble_tie_${count}_[$instance getName]_[[$iterm getMTerm] getName]"
            set master [$tie getMaster]
            set new [odb::dbInst_create $block $master [string map {/ _} $name]]
            set wire [odb::dbNet_create $block [string map {/ _} $name]]
            $iterm disconnect
            $iterm connect $wire
            [$new findITerm [[$driver getMTerm] getName]] connect $wire
            tumble_connect_supplies $block $new
            $new setDoNotTouch 1
        }
    }
    puts "dont_touch: $count tie cells added for tumble inputs"
}

proc tumble_dont_touch {} {
    set block [ord::get_db_block]
    if {$block eq "NULL"} {
        error "dont_touch: no design is loaded"
    }
    set count 0
    foreach instance [$block getInsts] {
        if {![string match tumble_* [[$instance getMaster] getName]]} {
            continue
        }
        tumble_connect_supplies $block $instance
        $instance setDoNotTouch 1
        if {![$instance isDoNotTouch]} {
            error "dont_touch: [$instance getName] did not take dont_touch"
        }
        incr count
    }
    puts "dont_touch: $count tumble instances"
}

# After synthesis the tie cells are split first; around the clock tree
# dont_touch is lifted and set again, and the tie cells stay as they are.
set hook [expr {[info exists ::env(TUMBLE_HOOK)] ? $::env(TUMBLE_HOOK) : "synth"}]
switch -- $hook {
    synth   {tumble_tie_inputs; tumble_dont_touch}
    release {tumble_clock_release}
    restore {tumble_dont_touch}
    default {error "dont_touch: TUMBLE_HOOK '$hook' is not synth, release or restore"}
}
