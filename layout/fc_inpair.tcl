# ----------------------------------------------------------------------------
# fc_inpair.tcl  common-centroid PMOS input pair of fc_ota, Magic
# ----------------------------------------------------------------------------

set root [pwd]
if {[info script] ne ""} {
    set root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $root layout common.tcl]

namespace eval fc_inpair {}

# ---------------------------------------------------------------------------------------
# Step 1. Read the sizes: every device number comes from sizes.tcl.
# ---------------------------------------------------------------------------------------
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

# The two devices, by the letter used in the rows: gate and drain nets.
set pair {
    A {gate VINP drain D1}
    B {gate VINN drain D2}
}

# ---------------------------------------------------------------------------------------
# Step 2. Floor-plan lengths (um). These are layout choices, each above the SKY130 rule
# that limits it; none is a device size.
# ---------------------------------------------------------------------------------------
set plan {
    unit_gap     0.5
    ring_w       0.41
    ring_in      0.12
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
# ring_in       tap around the ring's contact row, each side (rule 0.12); the row is 0.17 wide
# ring_gap      from the ring's tap to the nearest device diffusion or poly (rule 0.27)
# nwell_over    n-well beyond the ring's tap (rule 0.18)
# bar_h         height of the metal1 bar over a device's gate contacts (covers the 0.23 pads)
# stub_w        width of a metal1 stub from a gate bar to its gate track
# chan_gap      metal1/metal2 space in the gate channel, between bars and tracks (rule 0.14)
# gate_track_h  height of the VINP and VINN metal2 tracks
# sd_margin     metal2 tracks inside the ends of the source/drain strips
# sd_gap        space between the three metal2 tracks of a row (rule 0.14)
# via1_w        width of a via1 on a strip (Magic's smallest via1, 0.26, widens the 0.23 strip)
# spine_w       width of the metal3 spines joining the rows' D1 and D2 tracks
dict with plan {}

# ---------------------------------------------------------------------------------------
# Step 3. Make the two device cells with the kit's generator and measure them.
#   unit:  one unit of M1 or M2, nf fingers of finger_w by l
#   dummy: one finger of the same finger_w and l
# Gate contacts on one side only (topc 1, botc 0): row 1 uses them as drawn, row 2 mirrored,
# so both rows face the gate channel. No guard ring of the generator's own (guard 0): the
# ring round the whole array is drawn in step 6.
# ---------------------------------------------------------------------------------------
proc fc_inpair::make {device finger_w l nf} {
    set name [layout::device $device [list w $finger_w l $l nf $nf m 1 \
        guard 0 topc 1 botc 0 viasrc 100 viadrn 100 viagate 100]]
    return [dict merge [dict create cell $name nf $nf] [layout::measure $name $nf]]
}
set kinds [dict create]
dict set kinds unit  [fc_inpair::make $device $finger_w $l $nf]
dict set kinds dummy [fc_inpair::make $device $finger_w $l 1]

# ---------------------------------------------------------------------------------------
# Step 4. The two rows, common centroid. Row 1 is half a row of alternating A and B
# followed by its mirror image (A B | B A for four units); row 2 swaps A and B (B A | A B).
# The centroids of A and B then both sit at the array's centre. A dummy (D) is added at
# each row end, dummies_per_row_end of them.
# ---------------------------------------------------------------------------------------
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

# ---------------------------------------------------------------------------------------
# Step 5. Place the rows. Every device of a row has its gate contacts on one line (g1 for
# row 1, g2 for row 2). x runs from the ring's outer edge at 0; y from the ring's bottom
# outer edge at 0.
# ---------------------------------------------------------------------------------------
cellname create fc_inpair_draw
load fc_inpair_draw
units microns
snap internal

proc fc_inpair::kind_of {letter} {
    return [expr {$letter eq "D" ? "dummy" : "unit"}]
}

# Row 1: the lowest poly or diffusion is ring_gap above the ring's tap.
set g1 0
dict for {k m} $kinds {
    set below [expr {[dict get $m gate_y] - [lindex [dict get $m core] 1]}]
    set g1 [expr {max($g1, $ring_w + $ring_gap + $below)}]
}
set g1 [layout::grid $g1]

# The gate channel between the rows: bar, space, VINP track, space, VINN track, space, bar.
set chan(VINP) [list [expr {$g1 + $bar_h / 2 + $chan_gap}] \
                     [expr {$g1 + $bar_h / 2 + $chan_gap + $gate_track_h}]]
set chan(VINN) [list [expr {[lindex $chan(VINP) 1] + $chan_gap}] \
                     [expr {[lindex $chan(VINP) 1] + $chan_gap + $gate_track_h}]]
set g2 [layout::grid [expr {[lindex $chan(VINN) 1] + $chan_gap + $bar_h / 2}]]

# Place one row; returns its devices as a list of dicts {letter x cell kind-measures}, with
# every x and y of the measures turned into the cell's coordinates. Row 2 is mirrored top
# to bottom about its gate line.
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

# The ring's outer edge: ring_gap beyond the outermost device on every side.
set x_end 0
set y_top 0
foreach d [concat $devs1 $devs2] {
    set x_end [expr {max($x_end, [dict get $d x1])}]
    set y_top [expr {max($y_top, [lindex [dict get $d core_y] 1])}]
}
set width  [layout::grid [expr {$x_end + $ring_gap + $ring_w}]]
set height [layout::grid [expr {$y_top + $ring_gap + $ring_w}]]

# ---------------------------------------------------------------------------------------
# Step 6. The guard ring (n-tap, contacts, li, mcon, metal1, closed all round) and one
# n-well under the whole array, both on TAIL.
# ---------------------------------------------------------------------------------------
layout::ntap_ring 0 0 $width $height $ring_w $ring_in
layout::rect nwell -$nwell_over -$nwell_over \
    [expr {$width + $nwell_over}] [expr {$height + $nwell_over}]

# ---------------------------------------------------------------------------------------
# Step 7. Gates. A metal1 bar over each device's gate contacts. A unit's bar gets a stub to
# its gate track (VINP for A, VINN for B) and a via1 there: row 1's stub at the bar's left
# end, row 2's at its right end, so the stubs of the two rows never meet. The dummies' bars
# run in metal1 to the ring (TAIL) on their side.
# ---------------------------------------------------------------------------------------
layout::rect m2 0 [lindex $chan(VINP) 0] $width [lindex $chan(VINP) 1]
layout::rect m2 0 [lindex $chan(VINN) 0] $width [lindex $chan(VINN) 1]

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

# ---------------------------------------------------------------------------------------
# Step 8. Sources and drains. Three metal2 tracks along each row over the strips, D1 TAIL D2
# from bottom to top in both rows, so each drain has one track next to the gate channel.
# A unit of nf (even) fingers has nf+1 strips: 0, 2, ..., nf (the outer ones and every
# second one) go to TAIL as sources, 1, 3, ... to the unit's drain, so the drain has the
# fewer strips and the less junction capacitance. A dummy's strips all go to TAIL. The TAIL
# tracks land on the ring's metal1 at both sides.
# ---------------------------------------------------------------------------------------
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

# ---------------------------------------------------------------------------------------
# Step 9. Drain spines in metal3: D1's over the left dummies, D2's over the right ones, each
# from its row-1 track to its row-2 track with a via2 on both.
# ---------------------------------------------------------------------------------------
proc fc_inpair::spine {net xc t1 t2 spine_w} {
    set x0 [expr {$xc - $spine_w / 2}]
    set x1 [expr {$xc + $spine_w / 2}]
    layout::rect m3 $x0 [lindex $t1 0] $x1 [lindex $t2 1]
    # the vias sit 0.05 inside the spine's sides; layout::via2 grows the metal3 round them
    layout::via2 [expr {$x0 + 0.05}] [lindex $t1 0] [expr {$x1 - 0.05}] [lindex $t1 1]
    layout::via2 [expr {$x0 + 0.05}] [lindex $t2 0] [expr {$x1 - 0.05}] [lindex $t2 1]
}
set ndum $dummies_per_row_end
set left  [list [dict get [lindex $devs1 0] x0] [dict get [lindex $devs1 [expr {$ndum - 1}]] x1]]
set right [list [dict get [lindex $devs1 end-[expr {$ndum - 1}]] x0] [dict get [lindex $devs1 end] x1]]
fc_inpair::spine D1 [expr {([lindex $left 0] + [lindex $left 1]) / 2}] \
    [dict get $tracks1 D1] [dict get $tracks2 D1] $spine_w
fc_inpair::spine D2 [expr {([lindex $right 0] + [lindex $right 1]) / 2}] \
    [dict get $tracks1 D2] [dict get $tracks2 D2] $spine_w

# ---------------------------------------------------------------------------------------
# Step 10. Ports: labels on metal2 at the cell's left edge, in the order of sizes.tcl.
# ---------------------------------------------------------------------------------------
set port_track [dict create \
    VINP $chan(VINP) VINN $chan(VINN) \
    D1 [dict get $tracks1 D1] D2 [dict get $tracks1 D2] TAIL [dict get $tracks1 TAIL]]
set index 1
foreach p $ports {
    lassign [dict get $port_track $p] ty0 ty1
    layout::pin $p m2 0 $ty0 $ring_w $ty1 $index
    incr index
}

# ---------------------------------------------------------------------------------------
# Step 11. Flatten into fc_inpair (so the .mag and GDS stand alone), write them, and report
# the size and Magic's own DRC count (full rules).
# ---------------------------------------------------------------------------------------
file mkdir [file join $root build sky130 layout] [file join $root build sky130 gds]
load fc_inpair_draw
select top cell
flatten fc_inpair
load fc_inpair
units microns
save [file join $root build sky130 layout fc_inpair.mag]
gds write [file join $root build sky130 gds fc_inpair.gds]

select top cell
lassign [box values] bx0 by0 bx1 by1
puts [format "fc_inpair: cell %.3f x %.3f um (with n-well), ring outer edge %.3f x %.3f um" \
    [expr {$bx1 - $bx0}] [expr {$by1 - $by0}] $width $height]
drc style drc(full)
drc check
drc catchup
puts "fc_inpair: magic_drc_errors = [drc list count total]"
quit -noprompt
