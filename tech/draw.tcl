# spmuller row template and drawing helpers for Magic 8.3 (sky130A tech).
# All coordinates are in microns. Sourced by cells/<cell>/<cell>.draw.tcl.
# Row facts (sky130_fd_sc_hs compatible): height 3.33, site 0.48,
# met1 rails 0.49 wide centred on y=0 and y=3.33, li1 rails 0.17 wide,
# nwell from y=1.66 to 3.52 overhanging each side by 0.19.

namespace eval sp {
    variable H 3.33
    variable SITE 0.48
}

proc sp::f {v} { return [format %.3f $v] }

# paint LAYER over the box x1 y1 x2 y2 (um)
proc sp::rect {layer x1 y1 x2 y2} {
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}

# a 0.17 x 0.17 contact of TYPE centred at (x,y)
proc sp::cut {type x y} {
    rect $type [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
}

# li1 pad over a contact centred at (x,y): 0.17 wide, extended by 0.08 in
# the direction dir (h or v) as li.5 asks
proc sp::lipad {x y dir} {
    if {$dir eq "h"} {
        rect locali [expr {$x-0.165}] [expr {$y-0.085}] [expr {$x+0.165}] [expr {$y+0.085}]
    } else {
        rect locali [expr {$x-0.085}] [expr {$y-0.165}] [expr {$x+0.085}] [expr {$y+0.165}]
    }
}

# mcon at (x,y) with a met1 pad that encloses it by 0.06 in direction dir
proc sp::via1pad {x y dir} {
    cut mcon $x $y
    if {$dir eq "h"} {
        rect metal1 [expr {$x-0.145}] [expr {$y-0.115}] [expr {$x+0.145}] [expr {$y+0.115}]
    } else {
        rect metal1 [expr {$x-0.115}] [expr {$y-0.145}] [expr {$x+0.115}] [expr {$y+0.145}]
    }
}

# poly contact at (x,y): poly pad enclosing the cut by 0.05 sideways and 0.08
# vertically (licon.8a), with a vertical li1 pad
proc sp::polypad {x y} {
    rect poly [expr {$x-0.135}] [expr {$y-0.165}] [expr {$x+0.135}] [expr {$y+0.165}]
    cut polycont $x $y
    lipad $x $y v
}

# a labelled port on LAYER over box
proc sp::pin {name layer x1 y1 x2 y2 class use idx} {
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    label $name c $layer
    # name the port: other labels may lie under the same box
    port $name make $idx
    port $name class $class
    port $name use $use
}

# The row frame of a cell NSITES wide: boundary, rails with mcons, wells,
# full-width implant bands and the four power/body ports.
proc sp::frame {cellname nsites {implants 1} {bodypins 1}} {
    variable H
    variable SITE
    set W [expr {$nsites*$SITE}]
    load $cellname -silent
    select top cell
    erase
    property FIXED_BBOX "0um 0um [f $W]um [f $H]um"
    property LEFclass CORE
    property LEFsite unit
    property LEFsymmetry "X Y"
    # li1 and met1 rails
    rect locali 0 -0.085 $W 0.085
    rect locali 0 [expr {$H-0.085}] $W [expr {$H+0.085}]
    rect metal1 0 -0.245 $W 0.245
    rect metal1 0 [expr {$H-0.245}] $W [expr {$H+0.245}]
    for {set k 0} {$k < $nsites} {incr k} {
        set x [expr {0.155+0.48*$k}]
        rect mcon $x -0.085 [expr {$x+0.17}] 0.085
        rect mcon $x [expr {$H-0.085}] [expr {$x+0.17}] [expr {$H+0.085}]
    }
    # wells
    rect nwell -0.19 1.66 [expr {$W+0.19}] [expr {$H+0.19}]
    rect pwell 0 0 $W 1.66
    if {$implants} {
        # full-width implant and npc bands as mask hints (internal units 0.005 um)
        hints NSDM 0 -0.19 $W 1.66
        hints PSDM 0 1.66 $W 3.52
    }
    # ports: power on met1 (the half inside the cell), body labels on the wells
    pin VGND metal1 0 0 $W 0.245 inout ground 1
    pin VPWR metal1 0 [expr {$H-0.245}] $W $H inout power 2
    # the VNB pin shape covers the whole pwell: Magic writes no pwell drawing to
    # GDS, so the pin layer is the only pwell shape a LEF check can find
    if {$bodypins} {
        pin VNB pwell 0 0 $W 1.66 inout ground 3
        pin VPB nwell 0 2.9 $W $H inout power 4
    }
    return $W
}

# Mask hints (full-width implant bands). Magic's "property" command does not
# keep these values, so they are collected here and written into the saved
# .mag as "string MASKHINTS_<layer> x1 y1 x2 y2" in internal units (0.005 um).
proc sp::hints {layer x1 y1 x2 y2} {
    variable hints
    set v {}
    foreach c [list $x1 $y1 $x2 $y2] { lappend v [expr {round($c/0.005)}] }
    dict set hints $layer [join $v]
}

proc sp::finish {cellname} {
    variable hints
    select top cell
    save $cellname
    if {![info exists hints]} return
    set fn $cellname.mag
    set fh [open $fn r]; set text [read $fh]; close $fh
    set out {}
    foreach line [split [string trimright $text \n] \n] {
        if {[string match "string MASKHINTS_*" $line]} continue
        if {$line eq "<< end >>"} {
            foreach {l v} $hints { lappend out "string MASKHINTS_$l $v" }
        }
        lappend out $line
    }
    set fh [open $fn w]; puts $fh [join $out \n]; close $fh
    unset hints
}
