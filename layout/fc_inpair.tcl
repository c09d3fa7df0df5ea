# ----------------------------------------------------------------------------
# fc_inpair.tcl  common-centroid PMOS input pair of fc_ota, Magic
# ----------------------------------------------------------------------------

set root [pwd]
if {[info script] ne ""} {
    set root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $root layout common.tcl]

namespace eval fc_inpair {}

# ----------------------------------------------------------------------------
# sizes
# ----------------------------------------------------------------------------

source [file join $root design sky130 fc sizes.tcl]
set cell [dict get $sizes cells fc_inpair]
foreach key {ports model w l units nf finger_w dummies_per_row_end} {
    set $key [dict get $cell $key]
}
if {abs($units * $nf * $finger_w - $w) > 1e-6} {
    error "fc_inpair: w = $w is not units * nf * finger_w = $units * $nf * $finger_w"
}
if {$units % 2 != 0} {
    error "fc_inpair: two rows of common centroid need an even number of units, not $units"
}
foreach net {VINP VINN D1 D2 TAIL} {
    if {$net ni $ports} { error "fc_inpair: port $net missing from sizes.tcl" }
}
set device sky130_fd_pr__$model

# gate and drain of each device, by its letter in the rows
set pair {
    A {gate VINP drain D1}
    B {gate VINN drain D2}
}

# ----------------------------------------------------------------------------
# floor-plan lengths (um)
# ----------------------------------------------------------------------------

set plan {
    unit_gap     0.5
    ring_w       0.41
    ring_in      0.12
    ring_stop    0.61
    ring_gap     0.6
    nwell_over   0.18
    bar_h        0.29
    stub_w       0.3
    chan_gap     0.3
    gate_track_h 0.4
    sd_margin    0.1
    sd_gap       0.5
    via1_w       0.26
    spine_w      0.8
}
# unit_gap      diffusion to diffusion between neighbouring devices in a row (rule 0.27)
# ring_w        width of the ring: n-tap, and metal1 over it
# ring_in       tap around the ring's 0.17 contact row, each side (rule 0.12)
# ring_stop     contact rows stop this far from each end of a ring side (mcon.2 0.19 and
#               licon.2 0.17 between the corner contacts of two sides)
# ring_gap      from the ring's tap to the nearest device diffusion (difftap.3, 0.27; poly
#               to tap, poly.5, is 0.055)
# nwell_over    n-well beyond the ring's tap (diff/tap.10, 0.18)
# bar_h         height of the metal1 bar over a device's gate contacts (covers the 0.23 pads)
# stub_w        width of a metal1 stub from a gate bar to its gate track
# chan_gap      metal1/metal2 space in the gate channel, between bars and tracks (rule 0.14)
# gate_track_h  height of the VINP and VINN metal2 tracks
# sd_margin     metal2 tracks inside the ends of the source/drain strips
# sd_gap        space between the three metal2 tracks of a row (rule 0.14)
# via1_w        width of a via1 on a strip (Magic's smallest via1, 0.26, widens the 0.23 strip)
# spine_w       width of the metal3 spines joining the rows' D1 and D2 tracks
dict with plan {}

# ----------------------------------------------------------------------------
# unit and dummy cells
# ----------------------------------------------------------------------------

# Draw gate contacts on one side only, so that row 1 as drawn and row 2 mirrored both face
# the gate channel. The generator draws no guard ring, as one ring surrounds the array.
proc fc_inpair::make {device finger_w l nf} {
    set name [layout::device $device [list w $finger_w l $l nf $nf m 1 \
        guard 0 topc 1 botc 0 viasrc 100 viadrn 100 viagate 100]]
    return [dict merge [dict create cell $name nf $nf] [layout::measure $name $nf]]
}
set kinds [dict create]
dict set kinds unit  [fc_inpair::make $device $finger_w $l $nf]
dict set kinds dummy [fc_inpair::make $device $finger_w $l 1]

# ----------------------------------------------------------------------------
# common-centroid rows
# ----------------------------------------------------------------------------

# row 1: A B | B A, row 2: B A | A B, dummies D at the ends
proc fc_inpair::rows {units dummies} {
    set half {}
    for {set i 0} {$i < $units / 2} {incr i} {
        lappend half [expr {$i % 2 == 0 ? "A" : "B"}]
    }
    set row1 [concat $half [lreverse $half]]
    set row2 [string map {A B B A} $row1]
    set ends [lrepeat $dummies D]
    return [list [concat $ends $row1 $ends] [concat $ends $row2 $ends]]
}
lassign [fc_inpair::rows $units $dummies_per_row_end] row1 row2
puts "fc_inpair: row 1 = $row1, row 2 = $row2"

# ----------------------------------------------------------------------------
# placement
# ----------------------------------------------------------------------------

# origin at the lower left outer corner of the ring
cellname create fc_inpair_draw
load fc_inpair_draw
units microns
snap internal

proc fc_inpair::kind_of {letter} {
    return [expr {$letter eq "D" ? "dummy" : "unit"}]
}

# gate line of row 1, ring_gap above the ring's tap
set g1 0
dict for {k m} $kinds {
    set below [expr {[dict get $m gate_y] - [lindex [dict get $m core] 1]}]
    set g1 [expr {max($g1, $ring_w + $ring_gap + $below)}]
}
set g1 [layout::grid $g1]

# gate channel: bar, VINP track, VINN track, bar
set chan(VINP) [list [expr {$g1 + $bar_h / 2 + $chan_gap}] \
                     [expr {$g1 + $bar_h / 2 + $chan_gap + $gate_track_h}]]
set chan(VINN) [list [expr {[lindex $chan(VINP) 1] + $chan_gap}] \
                     [expr {[lindex $chan(VINP) 1] + $chan_gap + $gate_track_h}]]
set g2 [layout::grid [expr {[lindex $chan(VINN) 1] + $chan_gap + $bar_h / 2}]]

# one row in the cell's coordinates, row 2 mirrored about its gate line
proc fc_inpair::place_row {letters kinds x0 gline mirrored gap} {
    set x $x0
    set placed {}
    foreach letter $letters {
        set m [dict get $kinds [kind_of $letter]]
        lassign [dict get $m core] cx0 cy0 cx1 cy1
        set ox [expr {$x - $cx0}]
        if {$mirrored} {
            set oy [expr {$gline + [dict get $m gate_y]}]
            layout::place [dict get $m cell] $ox $oy v
            lassign [dict get $m sd_y] sy0 sy1
            set sd_y [list [expr {$oy - $sy1}] [expr {$oy - $sy0}]]
            set core_y [list [expr {$oy - $cy1}] [expr {$oy - $cy0}]]
        } else {
            set oy [expr {$gline - [dict get $m gate_y]}]
            layout::place [dict get $m cell] $ox $oy
            lassign [dict get $m sd_y] sy0 sy1
            set sd_y [list [expr {$oy + $sy0}] [expr {$oy + $sy1}]]
            set core_y [list [expr {$oy + $cy0}] [expr {$oy + $cy1}]]
        }
        set sd_x {}
        foreach sx [dict get $m sd_x] { lappend sd_x [expr {$ox + $sx}] }
        lassign [dict get $m pad_x] px0 px1
        lappend placed [dict create letter $letter \
            x0 $x x1 [expr {$ox + $cx1}] core_y $core_y \
            sd_x $sd_x sd_y $sd_y pad_x [list [expr {$ox + $px0}] [expr {$ox + $px1}]]]
        set x [expr {$ox + $cx1 + $gap}]
    }
    return $placed
}
set x_start [expr {$ring_w + $ring_gap}]
set devs1 [fc_inpair::place_row $row1 $kinds $x_start $g1 0 $unit_gap]
set devs2 [fc_inpair::place_row $row2 $kinds $x_start $g2 1 $unit_gap]

# outer edge of the ring
set x_end 0
set y_top 0
foreach d [concat $devs1 $devs2] {
    set x_end [expr {max($x_end, [dict get $d x1])}]
    set y_top [expr {max($y_top, [lindex [dict get $d core_y] 1])}]
}
set width  [layout::grid [expr {$x_end + $ring_gap + $ring_w}]]
set height [layout::grid [expr {$y_top + $ring_gap + $ring_w}]]

# ----------------------------------------------------------------------------
# guard ring and n-well on TAIL
# ----------------------------------------------------------------------------

layout::tap_ring 0 0 $width $height $ring_w $ring_in $ring_stop n
layout::rect nwell -$nwell_over -$nwell_over \
    [expr {$width + $nwell_over}] [expr {$height + $nwell_over}]

# ----------------------------------------------------------------------------
# gates
# ----------------------------------------------------------------------------

# VINP and VINN tracks
layout::rect m2 0 [lindex $chan(VINP) 0] $width [lindex $chan(VINP) 1]
layout::rect m2 0 [lindex $chan(VINN) 0] $width [lindex $chan(VINN) 1]

# gate bars and stubs
# Put row 1's stubs at the left end of each bar and row 2's at the right end, so that the
# stubs of the two rows do not meet.
proc fc_inpair::gate_wiring {devs g row pair chanvar bar_h stub_w width} {
    upvar $chanvar chan
    set y0 [expr {$g - $bar_h / 2}]
    set y1 [expr {$g + $bar_h / 2}]
    set n [llength $devs]
    for {set i 0} {$i < $n} {incr i} {
        set d [lindex $devs $i]
        lassign [dict get $d pad_x] px0 px1
        layout::rect m1 $px0 $y0 $px1 $y1
        set letter [dict get $d letter]
        if {$letter eq "D"} {
            # dummy: the bar runs to the ring on the nearer side
            if {$i < $n / 2} {
                layout::rect m1 0 $y0 $px1 $y1
            } else {
                layout::rect m1 $px0 $y0 $width $y1
            }
            continue
        }
        lassign $chan([dict get $pair $letter gate]) ty0 ty1
        if {$row == 1} {
            set sx0 $px0; set sx1 [expr {$px0 + $stub_w}]
            layout::rect m1 $sx0 $g $sx1 $ty1
        } else {
            set sx0 [expr {$px1 - $stub_w}]; set sx1 $px1
            layout::rect m1 $sx0 $ty0 $sx1 $g
        }
        layout::via1 $sx0 $ty0 $sx1 $ty1
    }
}
fc_inpair::gate_wiring $devs1 $g1 1 $pair chan $bar_h $stub_w $width
fc_inpair::gate_wiring $devs2 $g2 2 $pair chan $bar_h $stub_w $width

# ----------------------------------------------------------------------------
# sources and drains
# ----------------------------------------------------------------------------

# tracks D1, TAIL, D2 from bottom to top
proc fc_inpair::sd_tracks {devs margin gap} {
    lassign [dict get [lindex $devs 0] sd_y] y0 y1
    set h [expr {floor(($y1 - $y0 - 2 * $margin - 2 * $gap) / 3.0 / 0.005) * 0.005}]
    set tracks [dict create]
    set y [expr {$y0 + $margin}]
    foreach net {D1 TAIL D2} {
        dict set tracks $net [list [layout::grid $y] [layout::grid [expr {$y + $h}]]]
        set y [expr {$y + $h + $gap}]
    }
    return $tracks
}

# strips onto the tracks
# Give the even strips, the outer ones included, to TAIL and the odd ones to the drain, so
# that the drain has the fewer strips and the less junction capacitance.
proc fc_inpair::sd_wiring {devs tracks pair via1_w width ring_w} {
    dict for {net ty} $tracks {
        layout::rect m2 0 [lindex $ty 0] $width [lindex $ty 1]
    }
    foreach d $devs {
        set letter [dict get $d letter]
        set j 0
        foreach sx [dict get $d sd_x] {
            if {$letter eq "D" || $j % 2 == 0} {
                set net TAIL
            } else {
                set net [dict get $pair $letter drain]
            }
            lassign [dict get $tracks $net] ty0 ty1
            layout::via1 [expr {$sx - $via1_w / 2}] $ty0 [expr {$sx + $via1_w / 2}] $ty1
            incr j
        }
    }
    # TAIL onto the ring, left and right
    lassign [dict get $tracks TAIL] ty0 ty1
    set c [expr {$ring_w / 2}]
    layout::via1 [expr {$c - $via1_w / 2}] $ty0 [expr {$c + $via1_w / 2}] $ty1
    layout::via1 [expr {$width - $c - $via1_w / 2}] $ty0 \
                      [expr {$width - $c + $via1_w / 2}] $ty1
}
if {$nf % 2 != 0} {
    error "fc_inpair: the strip plan wants an even nf (sources outside), not $nf"
}
set tracks1 [fc_inpair::sd_tracks $devs1 $sd_margin $sd_gap]
set tracks2 [fc_inpair::sd_tracks $devs2 $sd_margin $sd_gap]
fc_inpair::sd_wiring $devs1 $tracks1 $pair $via1_w $width $ring_w
fc_inpair::sd_wiring $devs2 $tracks2 $pair $via1_w $width $ring_w

# ----------------------------------------------------------------------------
# drain spines in metal3
# ----------------------------------------------------------------------------

proc fc_inpair::spine {net xc t1 t2 spine_w} {
    set x0 [expr {$xc - $spine_w / 2}]
    set x1 [expr {$xc + $spine_w / 2}]
    layout::rect m3 $x0 [lindex $t1 0] $x1 [lindex $t2 1]
    # the vias sit 0.05 inside the spine's sides, and layout::via2 grows the metal3 round them
    layout::via2 [expr {$x0 + 0.05}] [lindex $t1 0] [expr {$x1 - 0.05}] [lindex $t1 1]
    layout::via2 [expr {$x0 + 0.05}] [lindex $t2 0] [expr {$x1 - 0.05}] [lindex $t2 1]
}

# D1 over the left dummies, D2 over the right ones
set ndum $dummies_per_row_end
set left  [list [dict get [lindex $devs1 0] x0] [dict get [lindex $devs1 [expr {$ndum - 1}]] x1]]
set right [list [dict get [lindex $devs1 end-[expr {$ndum - 1}]] x0] [dict get [lindex $devs1 end] x1]]
fc_inpair::spine D1 [expr {([lindex $left 0] + [lindex $left 1]) / 2}] \
    [dict get $tracks1 D1] [dict get $tracks2 D1] $spine_w
fc_inpair::spine D2 [expr {([lindex $right 0] + [lindex $right 1]) / 2}] \
    [dict get $tracks1 D2] [dict get $tracks2 D2] $spine_w

# ----------------------------------------------------------------------------
# ports, in the order of sizes.tcl
# ----------------------------------------------------------------------------

set port_track [dict create \
    VINP $chan(VINP) VINN $chan(VINN) \
    D1 [dict get $tracks1 D1] D2 [dict get $tracks1 D2] TAIL [dict get $tracks1 TAIL]]
set index 1
foreach p $ports {
    lassign [dict get $port_track $p] ty0 ty1
    layout::pin $p m2 0 $ty0 $ring_w $ty1 $index
    incr index
}

# ----------------------------------------------------------------------------
# flatten, write, DRC
# ----------------------------------------------------------------------------

# Flatten, so that the .mag and the GDS stand alone.
file mkdir [file join $root build sky130 layout] [file join $root build sky130 gds]
load fc_inpair_draw
select top cell
flatten fc_inpair
load fc_inpair
units microns
# GDS before .mag: save renames the cell to the path it is given
gds write [file join $root build sky130 gds fc_inpair.gds]
save [file join $root build sky130 layout fc_inpair.mag]

select top cell
lassign [box values] bx0 by0 bx1 by1
puts [format "fc_inpair: cell %.3f x %.3f um (with n-well), ring outer edge %.3f x %.3f um" \
    [expr {$bx1 - $bx0}] [expr {$by1 - $by0}] $width $height]
drc style drc(full)
drc check
drc catchup
puts "fc_inpair: magic_drc_errors = [drc list count total]"
quit -noprompt
