#-----------------------------------------------------------------------
# pin_access.tcl        router pin access of one cell
#-----------------------------------------------------------------------

set platform [file join $::env(FLOW_HOME) platforms ihp-sg13g2]
set cell     $::env(TUMBLE_PIN_CELL)
set lefs     [expr {[info exists ::env(TUMBLE_PIN_LEFS)] ? $::env(TUMBLE_PIN_LEFS) : ""}]
set phases   [expr {[info exists ::env(TUMBLE_PIN_PHASES)] ? $::env(TUMBLE_PIN_PHASES) : 1}]
if {![string is integer -strict $phases] || $phases < 1 || $phases > 8} {
    error "TUMBLE_PIN_PHASES must be a whole number from 1 to 8, not '$phases'"
}

# Platform and cell abstracts
read_lef [file join $platform lef sg13g2_tech.lef]
read_lef [file join $platform lef sg13g2_stdcell.lef]
foreach lef $lefs {
    read_lef $lef
}

set db     [ord::get_db]
set tech   [$db getTech]
set master [$db findMaster $cell]
if {$master eq "NULL"} {
    error "no master $cell in the LEF files read"
}

#-----------------------------------------------------------------------
# Placements
#-----------------------------------------------------------------------

# The 0.42 um Metal2 tracks and the 0.48 um site meet again after 7
# sites, so offsets 0 to 6 in rows R0 and MX give every placement along
# a row. Rows lie 3.78 um apart and the Metal1 and Metal3 tracks 0.48 um,
# so eight rows in turn meet those tracks at eight phases; a block has
# them all. Phases 1 gives rows 0 (R0) and 1 (MX), 8 gives rows 0 to 7
# in R0 and rows 8 to 15, the same phases, in MX.
set offsets 7
set flips   {R0 MX}

set site    [$master getSite]
set pitch   [$site getWidth]
set height  [$site getHeight]
set period  [expr {$offsets * $pitch}]
set margin  [expr {4 * $pitch}]

# Instances stride one site past a whole period, so offset k lands at k sites.
set stride  [expr {(([$master getWidth] + $margin + $period - 1) / $period) * $period + $pitch}]
set sites   [expr {($offsets * $stride) / $pitch + 1}]

set chip  [odb::dbChip_create $db $tech]
set block [odb::dbBlock_create $chip pin_access]
$block setDefUnits [$tech getDbUnitsPerMicron]
$block setDieArea [odb::new_Rect 0 0 [expr {$sites * $pitch}] \
                       [expr {[llength $flips] * $phases * $height}]]

# Each placement gets its own in-memory copy of the master. Access points
# are stored on the master's pins, and a copy keeps every point tied to
# the placement it was found for.
proc copy_master {master name} {
    set copy [odb::dbMaster_create [$master getLib] $name]
    $copy setType [$master getType]
    $copy setWidth [$master getWidth]
    $copy setHeight [$master getHeight]
    $copy setSite [$master getSite]
    lassign [$master getOrigin] x y
    $copy setOrigin $x $y
    if {[$master getSymmetryX]} {$copy setSymmetryX}
    if {[$master getSymmetryY]} {$copy setSymmetryY}
    foreach mterm [$master getMTerms] {
        set term [odb::dbMTerm_create $copy [$mterm getName] \
                      [$mterm getIoType] [$mterm getSigType]]
        foreach mpin [$mterm getMPins] {
            set pin [odb::dbMPin_create $term]
            foreach box [$mpin getGeometry] {
                odb::dbBox_create $pin [$box getTechLayer] \
                    [$box xMin] [$box yMin] [$box xMax] [$box yMax]
            }
        }
    }
    foreach box [$master getObstructions] {
        odb::dbBox_create $copy [$box getTechLayer] \
            [$box xMin] [$box yMin] [$box xMax] [$box yMax]
    }
    $copy setFrozen
    return $copy
}

set row_index 0
set placement 0
set nets      0
foreach flip $flips {
    for {set phase 0} {$phase < $phases} {incr phase} {
        set y [expr {$row_index * $height}]
        odb::dbRow_create $block row$row_index $site 0 $y $flip HORIZONTAL $sites $pitch
        for {set offset 0} {$offset < $offsets} {incr offset} {
            set copy [copy_master $master ${cell}__$placement]
            set instance [odb::dbInst_create $block $copy p$placement]
            $instance setOrient $flip
            $instance setLocation [expr {$offset * $stride}] $y
            $instance setPlacementStatus PLACED
            foreach iterm [$instance getITerms] {
                if {[[$iterm getMTerm] getSigType] in {POWER GROUND}} {
                    continue
                }
                $iterm connect [odb::dbNet_create $block n[incr nets]]
            }
            set line "pin_access: placement $placement offset $offset flip $flip"
            if {$phases > 1} {
                append line " row $row_index"
            }
            puts $line
            incr placement
        }
        incr row_index
    }
}

#-----------------------------------------------------------------------
# Pin access on the platform's tracks
#-----------------------------------------------------------------------

source [file join $platform make_tracks.tcl]
set_routing_layers -signal Metal2-Metal5
set_thread_count 1

# User and system CPU of this process, in seconds
set ticks [exec getconf CLK_TCK]
proc cpu_seconds {} {
    set handle [open /proc/self/stat r]
    set fields [read $handle]
    close $handle
    set fields [string range $fields [expr {[string last ")" $fields] + 2}] end]
    return [expr {([lindex $fields 11] + [lindex $fields 12]) / double($::ticks)}]
}

set start  [cpu_seconds]
set status [catch {pin_access} message]
set cpu    [expr {[cpu_seconds] - $start}]

# Access points by placement and pin. After a failure the router's
# points are partial, so only its DRT-0073 lines stand for the pins.
if {$status} {
    puts "pin_access: failed $message"
} else {
    set count [dict create]
    foreach point [$block getAccessPoints] {
        set mterm [[$point getMPin] getMTerm]
        dict incr count "[[$mterm getMaster] getName] [$mterm getName]"
    }
    foreach instance [$block getInsts] {
        set name [[$instance getMaster] getName]
        regexp {__(\d+)$} $name -> index
        foreach mterm [[$instance getMaster] getMTerms] {
            if {[$mterm getSigType] in {POWER GROUND}} {
                continue
            }
            set key "$name [$mterm getName]"
            set points [expr {[dict exists $count $key] ? [dict get $count $key] : 0}]
            puts "pin_access: placement $index pin [$mterm getName] points $points"
        }
    }
}
puts [format "pin_access: cell %s placements %d cpu %.2f" $cell $placement $cpu]
