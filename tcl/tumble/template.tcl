#-----------------------------------------------------------------------
# template.tcl          cell frame and drawing helpers
#-----------------------------------------------------------------------

namespace eval tumble::layout {

    # Frame of sg13g2_inv_1, in um
    variable site          0.48
    variable height        3.78
    variable vss_rail      {-0.22 0.22}
    variable vdd_rail      {3.56 4.00}
    variable substrate_tie {-0.15 0.15}
    variable well_tie      {3.63 3.93}
    variable nwell         {1.75 4.17}
    variable nwell_side    0.24
    variable tie_contact   0.16
    variable tie_first     0.16

    # Side margin of the outermost diffusion (pSD joins the neighbour)
    variable diffusion_margin 0.14

    # p-diffusion whose pSD fills the kit's band (1.76 to 3.60)
    variable side_band     {2.06 3.42}

    # Device rules of the generators, in um
    variable gate_pitch    0.51
    variable contact       0.16
    variable contact_metal 0.26
    variable poly_pad      0.30

    variable ports   {}
}

#-----------------------------------------------------------------------
# Primitives
#-----------------------------------------------------------------------

proc tumble::layout::um {value} {
    return [format %.3fum $value]
}

proc tumble::layout::place_box {x1 y1 x2 y2} {
    magic::box values [um $x1] [um $y1] [um $x2] [um $y2]
}

proc tumble::layout::paint {layer x1 y1 x2 y2} {
    place_box $x1 $y1 $x2 $y2
    magic::paint $layer
}

# Plain label on an inner net, with its schematic name
proc tumble::layout::net {name layer x y} {
    place_box $x $y $x $y
    magic::label $name c $layer
}

# Ports are numbered in the order of the SPICE schematic.
proc tumble::layout::pin {name class use x1 y1 x2 y2 {shape ""}} {
    variable ports
    set index [lsearch -exact $ports $name]
    if {$index < 0} {
        error "tumble: pin '$name' is not a port of the schematic ($ports)"
    }
    paint metal1 $x1 $y1 $x2 $y2
    place_box $x1 $y1 $x2 $y2
    magic::label $name c metal1
    magic::port make [expr {$index + 1}]
    magic::port class $class
    magic::port use $use
    if {$shape ne ""} {
        magic::port shape $shape
    }
}

# Widen the outermost p node to the height of the kit's pSD band, so
# that the derived pSD meets a neighbour's band without a notch.
proc tumble::layout::side_band {x1 x2} {
    variable side_band
    paint pdiff $x1 [lindex $side_band 0] $x2 [lindex $side_band 1]
}

proc tumble::layout::middle {range} {
    return [expr {([lindex $range 0] + [lindex $range 1]) / 2.0}]
}

# Poly contact with its pad, and Metal1 end caps along x
proc tumble::layout::gate_contact {x y} {
    paint poly [expr {$x - 0.15}] [expr {$y - 0.15}] \
        [expr {$x + 0.15}] [expr {$y + 0.15}]
    paint metal1 [expr {$x - 0.13}] [expr {$y - 0.08}] \
        [expr {$x + 0.13}] [expr {$y + 0.08}]
    paint pc [expr {$x - 0.08}] [expr {$y - 0.08}] \
        [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# Metal1 from a diffusion contact to a gap track
proc tumble::layout::stub {x row track} {
    set left  [expr {$x - 0.13}]
    set right [expr {$x + 0.13}]
    if {[lindex $track 0] > [lindex $row 1]} {
        paint metal1 $left [expr {[lindex $row 1] - 0.07}] $right [lindex $track 0]
    } else {
        paint metal1 $left [lindex $track 1] $right [expr {[lindex $row 0] + 0.07}]
    }
}

#-----------------------------------------------------------------------
# Generated devices
#-----------------------------------------------------------------------

# Place one sg13_lv_nmos or sg13_lv_pmos with its gate centred at (x, y).
proc tumble::layout::device {kind instance x y width length} {
    switch -- $kind {
        n       {set model sg13_lv_nmos}
        p       {set model sg13_lv_pmos}
        default {error "tumble: device kind '$kind' is not n or p"}
    }

    # Via pads off: they break M2.d
    magic::box values 0 0 0 0
    ::magic::gencell sg13g2::$model $instance w $width l $length m 1 nf 1 \
        viasrc 0 viadrn 0 viagate 0 topc 0 botc 0 guard 0 doports 0

    magic::select cell $instance
    lassign [magic::box values] x1 y1 x2 y2
    magic::move to [um [expr {$x - ($x2 - $x1) / 2.0}]] \
        [um [expr {$y - ($y2 - $y1) / 2.0}]]
    magic::select clear
    magic::flatten -doinplace $instance
    return $instance
}

#-----------------------------------------------------------------------
# Frame
#-----------------------------------------------------------------------

proc tumble::layout::sites {count} {
    variable site
    return [expr {$count * $site}]
}

proc tumble::layout::frame {width} {
    variable height
    variable vss_rail
    variable vdd_rail
    variable substrate_tie
    variable well_tie
    variable nwell
    variable nwell_side
    variable tie_contact
    variable tie_first
    variable site

    # Wells and ties
    paint nwell [expr {-$nwell_side}] [lindex $nwell 0] \
        [expr {$width + $nwell_side}] [lindex $nwell 1]
    paint psubdiff 0 [lindex $substrate_tie 0] $width [lindex $substrate_tie 1]
    paint nsubdiff 0 [lindex $well_tie 0] $width [lindex $well_tie 1]
    set half [expr {$tie_contact / 2.0}]
    for {set x $tie_first} {$x + $tie_contact <= $width - $tie_first + 1e-6} \
        {set x [expr {$x + $site}]} {
        paint psc $x -$half [expr {$x + $tie_contact}] $half
        set middle [expr {([lindex $well_tie 0] + [lindex $well_tie 1]) / 2.0}]
        paint nsc $x [expr {$middle - $half}] [expr {$x + $tie_contact}] \
            [expr {$middle + $half}]
    }

    # Rails
    pin VSS inout ground 0 [lindex $vss_rail 0] $width [lindex $vss_rail 1] abutment
    pin VDD inout power 0 [lindex $vdd_rail 0] $width [lindex $vdd_rail 1] abutment

    # Abstract
    magic::property FIXED_BBOX [format "0 0 %.3f %.3f" $width $height]
    magic::property LEFclass CORE
    magic::property LEFsite CoreSite
    magic::property LEFsymmetry "X Y"
}

#-----------------------------------------------------------------------
# Build and write one cell
#-----------------------------------------------------------------------

proc tumble::layout::build {name procedure drive folder port_list} {
    variable ports
    set ports $port_list

    if {[magic::cellname list exists $name] ne "0"} {
        magic::load tumble_scratch -silent
        magic::cellname delete $name
    }
    magic::cellname create $name
    magic::load $name -silent
    magic::random seed $::tumble::seed

    $procedure $drive
    magic::select top cell
    magic::select clear

    magic::cellname filepath $name $folder
    magic::save
    magic::gds write [file join $folder $name.gds]
    magic::lef write [file join $folder $name.magic.lef] -pinonly
    abstract $folder $name
}

# Magic's abstract gives the pins' properties; abstract.py draws the
# pins over their whole Metal1 and OBS on the routing layers only.
proc tumble::layout::abstract {folder name} {
    set script [file join $::tumble::here abstract.py]
    if {[catch {
        exec klayout -b -r $script \
            -rd gds=[file join $folder $name.gds] \
            -rd magic=[file join $folder $name.magic.lef] \
            -rd lef=[file join $folder $name.lef] 2>@1
    } message]} {
        error "tumble: abstract of $name failed: $message"
    }
}
