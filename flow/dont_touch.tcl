#-----------------------------------------------------------------------
# dont_touch.tcl        hardened tumble cells kept out of repair
#-----------------------------------------------------------------------

# Source it once the netlist is linked and before the first repair step,
# in OpenROAD flow scripts as POST_SYNTH_TCL. Buffer removal, resizing and
# cell swaps would otherwise replace or drop a hardened cell, and the
# routed block would still pass DRC and LVS.

# Clock tree synthesis must reconnect the clock pins of the library's
# flip-flops, which dont_touch forbids (ODB-0370). The flow lifts it from
# them just before the tree is built (tumble_clock_release, PRE_CTS_TCL),
# skips the repair within that step, and sets it again after (POST_CTS_TCL).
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

        # global_connect skips dont_touch instances, so the supply pins
        # are joined here to the nets of their own names.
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

        $instance setDoNotTouch 1
        if {![$instance isDoNotTouch]} {
            error "dont_touch: [$instance getName] did not take dont_touch"
        }
        incr count
    }
    if {$count == 0} {
        error "dont_touch: the design holds no tumble_* instance"
    }
    puts "dont_touch: $count tumble instances"
}

if {[info exists ::env(TUMBLE_CLOCK_RELEASE)]} {
    tumble_clock_release
} else {
    tumble_dont_touch
}
