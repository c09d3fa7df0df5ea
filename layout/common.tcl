# ----------------------------------------------------------------------------
# common.tcl    small procs shared by the Magic layout scripts
# ----------------------------------------------------------------------------

# Give every coordinate in um with an explicit "um" on Magic's box, snapped to the 5 nm
# manufacturing grid, so that nothing depends on Magic's current units.

namespace eval layout {}

# length in um on the 5 nm grid
proc layout::grid {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

# one rectangle of a layer, in um
proc layout::rect {layer x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

# device cell from the PDK's generator
# The cell name carries a hash of the parameters, so equal parameters give the same cell.
proc layout::device {device parameters} {
    return [magic::gencell_makecell sky130::$device {*}$parameters]
}

# bounding box of comma-listed layers inside an area, empty when there is none
proc layout::bbox_of {layers area} {
    lassign $area x0 y0 x1 y1
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    select clear
    select area $layers
    set bb [select bbox]
    select clear
    lassign $bb bx0 by0 bx1 by1
    if {$bx1 - $bx0 <= 0.005} { return {} }
    return $bb
}

# measures of a generated MOS cell in its own coordinates (um)
#   core   {x0 y0 x1 y1}  diffusion and poly (the device without its well)
#   diff   {x0 y0 x1 y1}  diffusion with its contacts
#   sd_x   {x ...}        centres of the nf+1 source/drain contact strips, left to right
#   sd_y   {y0 y1}        height of those strips (diffusion contact)
#   gate_y y              centre of the row of poly contacts
#   pad_x  {x0 x1}        metal1 over the poly contacts, first to last finger
# Put Magic's units back afterwards, since the PDK's generators draw wrongly when the
# units are microns.
proc layout::measure {cell nf} {
    set saved [units]
    load $cell
    units microns
    select top cell
    set all [box values]
    set m [dict create]
    dict set m core [bbox_of pdiff,pdc,pfetlvt,poly,pc $all]
    dict set m diff [bbox_of pdiff,pdc,pfetlvt $all]
    lassign [bbox_of pdc $all] cx0 cy0 cx1 cy1
    # strip centres from the outer edges and the width of one strip
    # Measure the first strip in a window 0.2 um wide, wider than a contact (0.17 um) and
    # narrower than the strip pitch.
    lassign [bbox_of pdc [list $cx0 $cy0 [expr {$cx0 + 0.2}] $cy1]] s0x0 - s0x1 -
    set sw [expr {$s0x1 - $s0x0}]
    set first [expr {$cx0 + $sw / 2.0}]
    set last  [expr {$cx1 - $sw / 2.0}]
    set xs {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend xs [grid [expr {$first + $j * ($last - $first) / $nf}]]
    }
    dict set m sd_x $xs
    dict set m sd_y [list $cy0 $cy1]
    lassign [bbox_of pc $all] px0 py0 px1 py1
    dict set m gate_y [grid [expr {($py0 + $py1) / 2.0}]]
    lassign $all ax0 - ax1 -
    lassign [bbox_of m1 [list $ax0 $py0 $ax1 $py1]] mx0 - mx1 -
    dict set m pad_x [list $mx0 $mx1]
    units {*}$saved
    return $m
}

# instance with its origin at (x, y) um, flip "v" mirrored top to bottom
proc layout::place {cell x y {flip ""}} {
    box values 0 0 0 0
    if {$flip eq ""} {
        getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    } else {
        getcell $cell $flip child 0 0 parent [grid $x]um [grid $y]um
    }
}

# one side of an n-tap guard ring: nsd, li and metal1, nsc and mcon "in" from each long edge
# Stop the contact row w short of each end, so that the rows of two sides do not meet at a
# corner and li runs well past every row's end (li.5, 0.08).
proc layout::ring_side {x0 y0 x1 y1 w in} {
    rect nsd $x0 $y0 $x1 $y1
    rect li  $x0 $y0 $x1 $y1
    rect m1  $x0 $y0 $x1 $y1
    if {$x1 - $x0 > $y1 - $y0} {
        set c [list [expr {$x0 + $w}] [expr {$y0 + $in}] [expr {$x1 - $w}] [expr {$y1 - $in}]]
    } else {
        set c [list [expr {$x0 + $in}] [expr {$y0 + $w}] [expr {$x1 - $in}] [expr {$y1 - $w}]]
    }
    rect nsc  {*}$c
    rect mcon {*}$c
}

# closed n-tap guard ring of width w, four sides overlapping at the corners
proc layout::ntap_ring {x0 y0 x1 y1 w in} {
    ring_side $x0 $y0 $x1 [expr {$y0 + $w}] $w $in              ;# bottom
    ring_side $x0 [expr {$y1 - $w}] $x1 $y1 $w $in              ;# top
    ring_side $x0 $y0 [expr {$x0 + $w}] $y1 $w $in              ;# left
    ring_side [expr {$x1 - $w}] $y0 $x1 $y1 $w $in              ;# right
}

# via1 with metal1 0.03 um beyond it at top and bottom
# Magic's via1 area holds the 0.055 um enclosure on all sides, and via.5a wants 0.085 um
# on one pair of opposite sides.
proc layout::via1 {x0 y0 x1 y1} {
    rect m1 $x0 [expr {$y0 - 0.03}] $x1 [expr {$y1 + 0.03}]
    rect via1 $x0 $y0 $x1 $y1
}

# via2 with metal3 0.05 um beyond it all round
# met3.4 wants 0.025 um more than Magic's via2 area holds.
proc layout::via2 {x0 y0 x1 y1} {
    rect m3 [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
    rect via2 $x0 $y0 $x1 $y1
}

# port label with its place in the port order
proc layout::pin {name layer x0 y0 x1 y1 index} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    label $name c $layer
    port make $index
}
