# ----------------------------------------------------------------------------
# fc_cmfbsc.tcl  switched-capacitor part of the fc_ota CMFB, Magic
# ----------------------------------------------------------------------------

set root [pwd]
if {[info script] ne ""} {
    set root [file dirname [file dirname [file normalize [info script]]]]
}

namespace eval fc_cmfbsc {}

# ----------------------------------------------------------------------------
# plan
# ----------------------------------------------------------------------------

set plan {
    caps            {C2A C1A C1B C2B}
    nmos_row        {MS4N MS3N MS2N MS1N MI1N MI2N MS5N MS6N MS7N MS8N}
    pmos_row        {MS4P MS3P MS2P MS1P MI1P MI2P MS5P MS6P MS7P MS8P}
    mirrored        {C1A C1B C2A C2B MS1N MS5N MS2N MS6N MS3N MS7N MS4N MS8N
                     MS1P MS5P MS2P MS6P MS3P MS7P MS4P MS8P}
    nmos_sd_levels  {{PHI1B PHI2B} {VCM} {VCMS} {VOUTP VOUTN} {T2A T2B} {T1A T1B}}
    nmos_g_levels   {{PHI1} {PHI2}}
    pmos_g_levels   {{PHI1 PHI2} {PHI2B} {PHI1B}}
    pmos_sd_levels  {{PHI1B PHI2B} {VCM} {VCMS} {VOUTP VOUTN} {T2A T2B} {T1A T1B}}
    cap_levels      {{T2A T2B} {T1A T1B}}
    riser_pairs     {{VCMS VCM} {PHI1B PHI2B} {PHI1 PHI2} {VSS VDD} {VOUTP VOUTN}
                     {T2A T2B} {T1A T1B}}
    unit_gap        0.5
    ring_w          0.41
    ring_in         0.12
    ring_stop       0.61
    ring_gap        0.6
    nwell_over      0.18
    rings_gap       0.6
    strap_w         0.23
    strap_in        0.1
    via1_w          0.26
    track_h         0.4
    track_gap       0.3
    track_over      0.05
    bar_gap         0.3
    row_gap         0.3
    riser_w         0.5
    riser_gap       0.3
    channel_gap     0.6
    cap_gap         1.6
    bridge_w        1.0
    plate_clear     1.4
    landing_gap     0.6
    feed_over       0.5
    pin_h           0.5
}
# caps             capacitors from left to right; the left half as drawn by the kit, with
#                  the bottom-plate contact towards the axis, the right half mirrored
# nmos_row         NMOS devices from left to right, the right half mirrored
# pmos_row         PMOS devices from left to right, the right half mirrored
# mirrored         pairs whose centres must be mirror images about the axis
# nmos_sd_levels   metal2 source/drain levels below the NMOS row, from the row downwards;
#                  the nets of one level lie on either side of the axis
# nmos_g_levels    metal2 gate levels above the NMOS row, from the row upwards
# pmos_g_levels    metal2 gate levels below the PMOS row, from the row downwards
# pmos_sd_levels   metal2 source/drain levels above the PMOS row, from the row upwards
# cap_levels       metal2 levels between the PMOS ring and the capacitors, bottom up, for
#                  the plate nets whose riser does not reach its plate straight
# riser_pairs      metal3 risers as {left right} pairs from the axis outwards
# unit_gap         diffusion to diffusion between neighbouring devices (difftap.3, 0.27),
#                  which keeps an inverter's gate lvtn.3b (0.415) from a switch's lvt implant
# ring_w           width of a tap ring: tap, li and metal1
# ring_in          tap around the ring's 0.17 contact row, each side (licon.7, 0.12)
# ring_stop        contact rows stop this far from each end of a ring side (mcon.2 0.19 and
#                  licon.2 0.17 between the corner contacts of two sides)
# ring_gap         from a ring's tap to the nearest device diffusion (difftap.3, 0.27)
# nwell_over       n-well beyond the PMOS ring's n-tap (difftap.10, 0.18)
# rings_gap        from the NMOS ring's p-tap to the n-well (difftap.11, 0.13)
# strap_w          metal1 strap from a source/drain strip to its level (met1.1, 0.14)
# strap_in         overlap of a strap onto its strip's metal1 or onto a ring bar
# via1_w           via1 on a strap or a gate stub (Magic's least via1 area, 0.26)
# track_h          height of a metal2 level (a via1 of 0.26 and a via2 of 0.28)
# track_gap        between metal2 levels (met2.2, 0.14)
# track_over       metal2 beyond the outermost via of a level (via2.4a, 0.045)
# bar_gap          from a ring bar to the nearest level (met1.2, 0.14, to a via's metal1)
# row_gap          from a level to its row's diffusion or poly (met1.2, 0.14, from a
#                  via's metal1 to the strips)
# riser_w          metal3 riser, a via2 and 0.05 of metal3 each side (met3.4, 0.025)
# riser_gap        between risers (met3.2, 0.3)
# channel_gap      from the n-well to the first capacitor level (met2.2, 0.14, to the
#                  PMOS ring's top level)
# cap_gap          metal3 to metal3 between neighbouring capacitors (capm.11, 1.34, from
#                  the bottom-plate riser, 0.24 beyond its plate, to the next MiM layer)
# bridge_w         metal3 between the bottom-plate contacts of C1A and C1B (met3.1, 0.3)
# plate_clear      from a MiM layer to metal3 of another net, and to a bottom-plate riser
#                  (capm.11, 1.34)
# landing_gap      from the top capacitor level to a via3 landing (met3.2, 0.3)
# feed_over        overlap of a metal4 feed onto its top plate (met4.1, 0.3)
# pin_h            height of the metal3 pin stubs at the bottom edge (met3.1, 0.3)

# ----------------------------------------------------------------------------
# devices from sizes.tcl
# ----------------------------------------------------------------------------

# one device of sizes.tcl with the keys its kind needs
proc fc_cmfbsc::device {devices name keys} {
    if {![dict exists $devices $name]} { error "$name is not in sizes.tcl" }
    set device [dict get $devices $name]
    foreach key $keys {
        if {![dict exists $device $key]} { error "$name: no $key in sizes.tcl" }
    }
    foreach key {w l} {
        if {[dict exists $device $key]} {
            set v [dict get $device $key]
            if {![string is double -strict $v] || $v <= 0} {
                error "$name: $key = $v is not a positive length"
            }
        }
    }
    return $device
}

# nets that leave the cell: ports of fc_ota, or nets of devices outside the cell
proc fc_cmfbsc::outer_nets {all inside ports} {
    set nets {}
    set outside {}
    dict for {name device} $all {
        foreach pin {d g s b c0 c1} {
            if {![dict exists $device $pin]} { continue }
            if {$name in $inside} {
                lappend nets [dict get $device $pin]
            } else {
                lappend outside [dict get $device $pin]
            }
        }
    }
    set outer {}
    foreach net [lsort -unique $nets] {
        if {$net in $ports || $net in $outside} { lappend outer $net }
    }
    return $outer
}

# ----------------------------------------------------------------------------
# kit cells and their measures
# ----------------------------------------------------------------------------

# MOS cell with its gate contacts on the given side, top or bottom
proc fc_cmfbsc::mos_kind {model w l nf side type} {
    set top [expr {$side eq "top"}]
    set name [layout::device sky130_fd_pr__$model [list w $w l $l nf $nf m 1 \
        guard 0 topc $top botc [expr {!$top}] viasrc 100 viadrn 100 viagate 100]]
    return [dict merge [dict create cell $name nf $nf] [layout::measure $name $nf $type]]
}

# MiM capacitor cell and its plates in its own coordinates (um)
#   mim     MiM layer
#   bottom  metal3 of the bottom plate, contact included
#   top     metal4 of the top plate
#   column  metal4 of the bottom plate's contact column
proc fc_cmfbsc::cap_kind {model w l} {
    set name [layout::device sky130_fd_pr__$model [list w $w l $l nx 1 ny 1 dummy 0 \
        square 0 bconnect 1 tconnect 1 ccov 100]]
    set saved [units]
    load $name
    units microns
    select top cell
    set all [box values]
    set k [dict create cell $name]
    dict set k mim    [layout::bbox_of mimcap $all]
    dict set k bottom [layout::bbox_of m3 $all]
    lassign [dict get $k mim] mx0 my0 mx1 my1
    lassign $all ax0 ay0 ax1 ay1
    dict set k top    [layout::bbox_of m4 [list $mx0 $my0 $mx1 $my1]]
    dict set k column [layout::bbox_of m4 [list [expr {$mx1 + 0.01}] $ay0 $ax1 $ay1]]
    units {*}$saved
    foreach key {mim bottom top column} {
        if {[dict get $k $key] eq ""} { error "$name: no $key found in the kit's cell" }
    }
    if {[lindex [dict get $k column] 0] <= $mx1} {
        error "$name: the bottom-plate contact is not to the right of the MiM layer"
    }
    return $k
}

# box mirrored about x = 0 when flipped
proc fc_cmfbsc::mirror {box flipped} {
    lassign $box x0 y0 x1 y1
    if {!$flipped} { return $box }
    return [list [expr {-$x1}] $y0 [expr {-$x0}] $y1]
}

# box moved by (dx, dy)
proc fc_cmfbsc::shift {box dx dy} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

# ----------------------------------------------------------------------------
# wiring with its nets recorded
# ----------------------------------------------------------------------------

set fc_cmfbsc::shapes {}

# rectangle of a routing layer on a net
proc fc_cmfbsc::wire {layer net x0 y0 x1 y1} {
    layout::rect $layer $x0 $y0 $x1 $y1
    lappend ::fc_cmfbsc::shapes [list $layer $net $x0 $y0 $x1 $y1]
}

# recorded shape that paints nothing, for metal the kit's cells draw
proc fc_cmfbsc::record {layer net box} {
    lappend ::fc_cmfbsc::shapes [concat $layer $net $box]
}

# via1 with its metal1, on a net
proc fc_cmfbsc::via1 {net x0 y0 x1 y1} {
    layout::via1 $x0 $y0 $x1 $y1
    record m1 $net [list $x0 [expr {$y0 - 0.03}] $x1 [expr {$y1 + 0.03}]]
}

# via2 inside a riser and a metal2 level
proc fc_cmfbsc::via2 {net x0 y0 x1 y1} {
    layout::via2 $x0 $y0 $x1 $y1
    record m3 $net [list [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] \
        [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]]
}

# via3 landing: metal3 and metal4 0.05 beyond the via all round
# Magic's via3 area holds the 0.06 metal3 enclosure; via3.5 and met4.3 want a little
# more on the metal3 side in one direction and 0.005 on metal4.
proc fc_cmfbsc::via3 {net x0 y0 x1 y1} {
    wire m3 $net [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
    wire m4 $net [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
    layout::rect via3 $x0 $y0 $x1 $y1
}

# shapes of two nets that touch or come nearer than their layer's spacing
proc fc_cmfbsc::shorts {} {
    return [layout::net_conflicts $::fc_cmfbsc::shapes {m1 0.14 m2 0.14 m3 0.3 m4 0.3}]
}

# ----------------------------------------------------------------------------
# rows and channels
# ----------------------------------------------------------------------------

# devices of one row placed outwards from the axis, the right half mirrored
#   kinds   device -> measured kit cell, y_core bottom of the cores
# Returns per device: centre, strips {{x net} ...}, gate pad {x0 x1 y net}, the y of the
# strips and of the core.
# top edge of the devices of a placed row
proc fc_cmfbsc::row_top {row} {
    set top 0
    dict for {name p} $row { set top [expr {max($top, [lindex [dict get $p core] 3])}] }
    return $top
}

proc fc_cmfbsc::place_row {names kinds devices y_core unit_gap} {
    set n [llength $names]
    if {$n % 2} { error "row {$names}: an odd number of devices has no mirror image" }
    set half [expr {$n / 2}]
    set placed [dict create]
    foreach side {left right} {
        set edge [expr {$unit_gap / 2.0}]
        if {$side eq "left"} {
            set order [lreverse [lrange $names 0 [expr {$half - 1}]]]
        } else {
            set order [lrange $names $half end]
        }
        foreach name $order {
            set kind [dict get $kinds $name]
            lassign [dict get $kind core] cx0 cy0 cx1 cy1
            set oy [expr {$y_core - $cy0}]
            set flipped [expr {$side eq "right"}]
            if {$flipped} {
                set ox [layout::grid [expr {$edge + $cx1}]]
                layout::place [dict get $kind cell] $ox $oy h
            } else {
                set ox [layout::grid [expr {-$edge - $cx1}]]
                layout::place [dict get $kind cell] $ox $oy
            }
            set sign [expr {$flipped ? -1 : 1}]
            set device [dict get $devices $name]
            set strips {}
            set j 0
            foreach sx [dict get $kind sd_x] {
                set net [dict get $device [expr {$j % 2 ? "d" : "s"}]]
                lappend strips [list [expr {$ox + $sign * $sx}] $net]
                incr j
            }
            lassign [dict get $kind pad_x] px0 px1
            lassign [mirror [list $px0 0 $px1 0] $flipped] gx0 - gx1 -
            lassign [dict get $kind sd_y] sy0 sy1
            lassign [mirror [list $cx0 $cy0 $cx1 $cy1] $flipped] kx0 - kx1 -
            dict set placed $name [dict create \
                x [expr {$ox + ($kx0 + $kx1) / 2.0}] \
                y [expr {$oy + ($cy0 + $cy1) / 2.0}] \
                strips $strips \
                gate [list [expr {$ox + $gx0}] [expr {$ox + $gx1}] \
                    [expr {$oy + [dict get $kind gate_y]}] [dict get $device g]] \
                sd_y [list [expr {$oy + $sy0}] [expr {$oy + $sy1}]] \
                core [list [expr {$ox + $kx0}] [expr {$oy + $cy0}] \
                    [expr {$ox + $kx1}] [expr {$oy + $cy1}]]]
            set edge [expr {$edge + ($cx1 - $cx0) + $unit_gap}]
        }
    }
    return $placed
}

# y of each level, stacked from y0 upwards (dir 1) or downwards (dir -1) from the edge y0
proc fc_cmfbsc::level_y {levels y0 dir h gap} {
    set ys {}
    set y $y0
    foreach level $levels {
        if {$dir > 0} {
            lappend ys [list [layout::grid $y] [layout::grid [expr {$y + $h}]]]
        } else {
            lappend ys [list [layout::grid [expr {$y - $h}]] [layout::grid $y]]
        }
        set y [expr {$y + $dir * ($h + $gap)}]
    }
    return $ys
}

# level of a net in a channel: {y0 y1}, or empty when the net has none
proc fc_cmfbsc::level_of {channel net} {
    foreach level [dict get $channel levels] ys [dict get $channel ys] {
        if {$net in $level} { return $ys }
    }
    return {}
}

# outer edge of a channel's last level
proc fc_cmfbsc::channel_end {channel} {
    set ys [lindex [dict get $channel ys] end]
    return [expr {[dict get $channel dir] > 0 ? [lindex $ys 1] : [lindex $ys 0]}]
}

# straps from a row's strips to its source/drain levels, or to the ring bar for the rail
#   dir  -1 when the levels lie below the row, 1 above
proc fc_cmfbsc::straps {placed channel rail bar plan} {
    dict with plan {}
    set dir [dict get $channel dir]
    set joins {}
    dict for {name p} $placed {
        lassign [dict get $p sd_y] sy0 sy1
        set start [expr {$dir < 0 ? $sy0 + $strap_in : $sy1 - $strap_in}]
        foreach strip [dict get $p strips] {
            lassign $strip sx net
            set x0 [expr {$sx - $strap_w / 2}]
            set x1 [expr {$sx + $strap_w / 2}]
            if {$net eq $rail} {
                lassign $bar by0 by1
                set end [expr {$dir < 0 ? $by1 - $strap_in : $by0 + $strap_in}]
                wire m1 $net $x0 [expr {min($start, $end)}] $x1 [expr {max($start, $end)}]
                continue
            }
            set ys [level_of $channel $net]
            if {$ys eq ""} { error "$name: net $net of a strip has no level in its channel" }
            lassign $ys ty0 ty1
            set end [expr {$dir < 0 ? $ty0 - 0.03 : $ty1 + 0.03}]
            wire m1 $net $x0 [expr {min($start, $end)}] $x1 [expr {max($start, $end)}]
            fc_cmfbsc::via1 $net [expr {$sx - $via1_w / 2}] $ty0 [expr {$sx + $via1_w / 2}] $ty1
            lappend joins [list $net [expr {$sx - $via1_w / 2}] [expr {$sx + $via1_w / 2}]]
        }
    }
    return $joins
}

# stubs from the gate pads to the gate levels
proc fc_cmfbsc::stubs {placed channel plan} {
    dict with plan {}
    set dir [dict get $channel dir]
    set joins {}
    dict for {name p} $placed {
        lassign [dict get $p gate] px0 px1 gy net
        set ys [level_of $channel $net]
        if {$ys eq ""} { error "$name: gate net $net has no level in its channel" }
        lassign $ys ty0 ty1
        set end [expr {$dir < 0 ? $ty0 - 0.03 : $ty1 + 0.03}]
        wire m1 $net $px0 [expr {min($gy, $end)}] $px1 [expr {max($gy, $end)}]
        set cx [expr {($px0 + $px1) / 2.0}]
        fc_cmfbsc::via1 $net [expr {$cx - $via1_w / 2}] $ty0 [expr {$cx + $via1_w / 2}] $ty1
        lappend joins [list $net [expr {$cx - $via1_w / 2}] [expr {$cx + $via1_w / 2}]]
    }
    return $joins
}

# metal2 segment of each net of a channel over its joins, with a via2 on each riser
# crossing
#   joins   {net x0 x1} of the vias onto the levels
#   risers  net -> {{x0 x1} ...}
# Returns the y ranges the risers must reach, net -> {{y0 y1} ...}.
proc fc_cmfbsc::segments {channel joins risers plan} {
    dict with plan {}
    set reach [dict create]
    foreach level [dict get $channel levels] ys [dict get $channel ys] {
        lassign $ys ty0 ty1
        set spans {}
        foreach net $level {
            set xs {}
            foreach join $joins {
                lassign $join jnet jx0 jx1
                if {$jnet eq $net} { lappend xs $jx0 $jx1 }
            }
            if {![dict exists $risers $net]} {
                error "[dict get $channel name] channel: net $net has no riser"
            }
            foreach riser [dict get $risers $net] {
                lassign $riser rx0 rx1
                lappend xs [expr {$rx0 + 0.05}] [expr {$rx1 - 0.05}]
                fc_cmfbsc::via2 $net [expr {$rx0 + 0.05}] $ty0 [expr {$rx1 - 0.05}] $ty1
            }
            set x0 [expr {[tcl::mathfunc::min {*}$xs] - $track_over}]
            set x1 [expr {[tcl::mathfunc::max {*}$xs] + $track_over}]
            wire m2 $net $x0 $ty0 $x1 $ty1
            dict lappend reach $net [list [expr {$ty0 - 0.05}] [expr {$ty1 + 0.05}]]
            lappend spans [list $net $x0 $x1]
        }
        set spans [lsort -real -index 1 $spans]
        for {set i 1} {$i < [llength $spans]} {incr i} {
            lassign [lindex $spans [expr {$i - 1}]] na - ax1
            lassign [lindex $spans $i] nb bx0 -
            if {$bx0 - $ax1 < $track_gap} {
                error "[dict get $channel name] channel: $na and $nb share a level and overlap"
            }
        }
    }
    return $reach
}

# via1 and via2 stacked on a ring bar under a riser
proc fc_cmfbsc::bar_via {net riser bar} {
    lassign $riser rx0 rx1
    lassign $bar by0 by1
    set cx [expr {($rx0 + $rx1) / 2.0}]
    set cy [expr {($by0 + $by1) / 2.0}]
    layout::rect m2 [expr {$rx0 + 0.05}] $by0 [expr {$rx1 - 0.05}] $by1
    record m2 $net [list [expr {$rx0 + 0.05}] $by0 [expr {$rx1 - 0.05}] $by1]
    foreach {layer half} {via1 0.13 via2 0.14} {
        layout::rect $layer [expr {$cx - $half}] [expr {$cy - $half}] \
            [expr {$cx + $half}] [expr {$cy + $half}]
    }
}

# ----------------------------------------------------------------------------
# drawing
# ----------------------------------------------------------------------------

# the cell, its checks, the flattened .mag and GDS, and its DRC
proc fc_cmfbsc::draw {devices kinds caps outer ports plan root} {
    dict with plan {}
    set cell fc_cmfbsc
    cellname create ${cell}_draw
    load ${cell}_draw

    # snap internal changes the units as well, so microns are set again after it
    snap internal
    units microns

    # ring nets from the bodies of each row
    foreach {row what} [list $nmos_row NMOS $pmos_row PMOS] {
        set bodies {}
        foreach name $row { lappend bodies [dict get $devices $name b] }
        set bodies [lsort -unique $bodies]
        if {[llength $bodies] != 1} {
            error "$what row: bodies on several nets ($bodies), and its one tap ring holds one"
        }
        set rail($what) $bodies
    }

    # risers, centred on their x, from the axis outwards
    set pitch [expr {$riser_w + $riser_gap}]
    set risers [dict create]
    set k 0
    foreach pair $riser_pairs {
        lassign $pair left right
        set c [expr {$pitch / 2.0 + $k * $pitch}]
        dict set risers $left  [list [layout::grid [expr {-$c - $riser_w / 2}]] \
                                     [layout::grid [expr {-$c + $riser_w / 2}]]]
        dict set risers $right [list [layout::grid [expr {$c - $riser_w / 2}]] \
                                     [layout::grid [expr {$c + $riser_w / 2}]]]
        incr k
    }

    # ring width from the wider row
    set half 0
    foreach row [list $nmos_row $pmos_row] {
        set length [expr {$unit_gap / 2.0}]
        foreach name [lrange $row 0 [expr {[llength $row] / 2 - 1}]] {
            lassign [dict get $kinds $name core] cx0 - cx1 -
            set length [expr {$length + $cx1 - $cx0 + $unit_gap}]
        }
        set half [expr {max($half, $length - $unit_gap + $ring_gap + $ring_w)}]
    }
    set rx1 [layout::grid $half]
    set rx0 [expr {-$rx1}]

    # NMOS ring: source/drain levels, row, gate levels
    set nsd [dict create name "NMOS source/drain" levels $nmos_sd_levels dir -1]
    set nsd_top [expr {$ring_w + $bar_gap \
        + [llength $nmos_sd_levels] * ($track_h + $track_gap) - $track_gap}]
    dict set nsd ys [level_y $nmos_sd_levels $nsd_top -1 $track_h $track_gap]
    set y_core [layout::grid [expr {$nsd_top + $row_gap}]]
    set nrow [place_row $nmos_row $kinds $devices $y_core $unit_gap]
    set core_top [row_top $nrow]
    set ng [dict create name "NMOS gate" levels $nmos_g_levels dir 1]
    dict set ng ys [level_y $nmos_g_levels [expr {$core_top + $row_gap}] 1 $track_h $track_gap]
    set n_top [layout::grid [expr {[channel_end $ng] + $bar_gap + $ring_w}]]
    layout::tap_ring $rx0 0 $rx1 $n_top $ring_w $ring_in $ring_stop p
    set n_bar [list 0 $ring_w]
    foreach {x0 y0 x1 y1} [list $rx0 0 $rx1 $ring_w  $rx0 [expr {$n_top - $ring_w}] $rx1 $n_top \
                               $rx0 0 [expr {$rx0 + $ring_w}] $n_top \
                               [expr {$rx1 - $ring_w}] 0 $rx1 $n_top] {
        record m1 $rail(NMOS) [list $x0 $y0 $x1 $y1]
    }

    # PMOS ring: gate levels, row, source/drain levels
    set p_bottom [layout::grid [expr {$n_top + $rings_gap + $nwell_over}]]
    set pg [dict create name "PMOS gate" levels $pmos_g_levels dir -1]
    set pg_top [expr {$p_bottom + $ring_w + $bar_gap \
        + [llength $pmos_g_levels] * ($track_h + $track_gap) - $track_gap}]
    dict set pg ys [level_y $pmos_g_levels $pg_top -1 $track_h $track_gap]
    set y_core [layout::grid [expr {$pg_top + $row_gap}]]
    set prow [place_row $pmos_row $kinds $devices $y_core $unit_gap]
    set core_top [row_top $prow]
    set psd [dict create name "PMOS source/drain" levels $pmos_sd_levels dir 1]
    dict set psd ys [level_y $pmos_sd_levels [expr {$core_top + $row_gap}] 1 $track_h $track_gap]
    set p_top [layout::grid [expr {[channel_end $psd] + $bar_gap + $ring_w}]]
    layout::tap_ring $rx0 $p_bottom $rx1 $p_top $ring_w $ring_in $ring_stop n
    layout::rect nwell [expr {$rx0 - $nwell_over}] [expr {$p_bottom - $nwell_over}] \
        [expr {$rx1 + $nwell_over}] [expr {$p_top + $nwell_over}]
    set p_bar [list $p_bottom [expr {$p_bottom + $ring_w}]]
    set p_top_bar [list [expr {$p_top - $ring_w}] $p_top]
    foreach {x0 y0 x1 y1} [list $rx0 $p_bottom $rx1 [expr {$p_bottom + $ring_w}] \
                               $rx0 [expr {$p_top - $ring_w}] $rx1 $p_top \
                               $rx0 $p_bottom [expr {$rx0 + $ring_w}] $p_top \
                               [expr {$rx1 - $ring_w}] $p_bottom $rx1 $p_top] {
        record m1 $rail(PMOS) [list $x0 $y0 $x1 $y1]
    }

    # capacitor levels and the capacitor row
    set cl [dict create name "capacitor" levels $cap_levels dir 1]
    dict set cl ys [level_y $cap_levels [expr {$p_top + $nwell_over + $channel_gap}] 1 \
        $track_h $track_gap]
    set landing_y0 [layout::grid [expr {[channel_end $cl] + $landing_gap}]]
    set landing_y1 [expr {$landing_y0 + $riser_w}]
    set mim_y0 [layout::grid [expr {$landing_y1 + 0.05 + $plate_clear}]]

    set n [llength $caps]
    if {$n % 2} { error "capacitor row {$caps}: an odd number has no mirror image" }
    set placed_caps [dict create]
    foreach side {left right} {
        if {$side eq "left"} {
            set order [lreverse [lrange $caps 0 [expr {$n / 2 - 1}]]]
        } else {
            set order [lrange $caps [expr {$n / 2}] end]
        }
        set edge [expr {$bridge_w / 2.0}]
        foreach name $order {
            set kind [dict get $kinds $name]
            lassign [dict get $kind bottom] bx0 - bx1 -
            set oy [expr {$mim_y0 - [lindex [dict get $kind mim] 1]}]
            set flipped [expr {$side eq "right"}]
            if {$flipped} {
                set ox [layout::grid [expr {$edge + $bx1}]]
                layout::place [dict get $kind cell] $ox $oy h
            } else {
                set ox [layout::grid [expr {-$edge - $bx1}]]
                layout::place [dict get $kind cell] $ox $oy
            }
            set p [dict create flipped $flipped]
            foreach key {mim bottom top column} {
                dict set p $key [shift [mirror [dict get $kind $key] $flipped] $ox $oy]
            }
            lassign [dict get $p mim] mx0 my0 mx1 my1
            dict set p x [expr {($mx0 + $mx1) / 2.0}]
            dict set p y [expr {($my0 + $my1) / 2.0}]
            set device [dict get $devices $name]
            record m3 [dict get $device c1] [dict get $p bottom]
            record m4 [dict get $device c1] [dict get $p column]
            record m4 [dict get $device c0] [dict get $p top]
            dict set placed_caps $name $p
            set edge [expr {$edge + $bx1 - $bx0 + $cap_gap}]
        }
    }

    # bridge between the two bottom plates next to the axis
    set inner_left  [dict get $placed_caps [lindex $caps [expr {$n / 2 - 1}]]]
    set inner_right [dict get $placed_caps [lindex $caps [expr {$n / 2}]]]
    set left_net  [dict get $devices [lindex $caps [expr {$n / 2 - 1}]] c1]
    set right_net [dict get $devices [lindex $caps [expr {$n / 2}]] c1]
    if {$left_net ne $right_net} {
        error "the bottom plates next to the axis are on $left_net and $right_net,\
               and the bridge between them needs one net"
    }
    lassign [dict get $inner_left bottom] - by0 bx0 by1
    lassign [dict get $inner_right bottom] bx1 - - -
    wire m3 $left_net $bx0 $by0 $bx1 $by1

    # plate feeds: straight where the riser lies under its plate, else over a level
    set feeds {}
    dict for {name p} $placed_caps {
        set device [dict get $devices $name]
        lassign [dict get $p mim] mx0 my0 mx1 my1
        lassign [dict get $p bottom] bx0 by0 bx1 by1
        lassign [dict get $p top] tx0 ty0 tx1 ty1
        set flipped [dict get $p flipped]
        foreach plate {top bottom} {
            set net [dict get $device [expr {$plate eq "top" ? "c0" : "c1"}]]
            # window of riser x0 that keeps the riser under its plate and clear of the MiM layer
            if {$plate eq "top"} {
                set lo $tx0
                set hi [expr {$tx1 - $riser_w}]
                set default [expr {$flipped ? $tx0 : $tx1 - $riser_w}]
            } elseif {$flipped} {
                set lo [expr {$bx0 - $riser_w}]
                set hi [expr {$mx0 - $plate_clear - $riser_w}]
                set default $hi
            } else {
                set lo [expr {$mx1 + $plate_clear}]
                set hi $bx1
                set default $lo
            }
            if {$name in [list [lindex $caps [expr {$n / 2 - 1}]] [lindex $caps [expr {$n / 2}]]] \
                    && $plate eq "bottom"} {
                # the bridge carries the plate to the axis
                if {$flipped} {
                    set lo [expr {-$bridge_w / 2.0 - $riser_w}]
                } else {
                    set hi [expr {$bridge_w / 2.0}]
                }
            }
            set straight 0
            if {[dict exists $risers $net]} {
                set x0 [lindex [dict get $risers $net] 0]
                if {$x0 >= $lo - 1e-6 && $x0 <= $hi + 1e-6} { set straight 1 }
            }
            if {!$straight} {
                if {[level_of $cl $net] eq ""} {
                    error "$name: no riser reaches the $plate plate ($net) straight, and\
                           $net has no capacitor level"
                }
                set x0 [layout::grid $default]
            }
            set x1 [expr {$x0 + $riser_w}]
            if {$plate eq "top"} {
                # metal3 up to a via3 landing, metal4 on to the plate
                fc_cmfbsc::via3 $net [expr {$x0 + 0.05}] [expr {$landing_y0 + 0.05}] \
                    [expr {$x1 - 0.05}] [expr {$landing_y1 - 0.05}]
                wire m4 $net $x0 $landing_y0 $x1 [expr {$ty0 + $feed_over}]
                set top_y $landing_y1
            } else {
                # A riser that stands out beside its plate and stops at the plate's edge
                # leaves Magic a met3.1 error at the corner, so it runs on up the side.
                set top_y [expr {$by0 + $riser_w}]
            }
            lappend feeds [list $net $x0 $x1 $straight $top_y]
        }
    }

    # channels: straps, stubs, metal2 segments
    set own [dict create]
    dict for {net x} $risers { dict set own $net [list $x] }
    set reach [dict create]
    foreach {joins channel} [list [straps $nrow $nsd $rail(NMOS) $n_bar $plan] $nsd \
                                  [stubs $nrow $ng $plan] $ng \
                                  [stubs $prow $pg $plan] $pg \
                                  [straps $prow $psd $rail(PMOS) $p_top_bar $plan] $psd] {
        dict for {net spans} [segments $channel $joins $own $plan] {
            dict lappend reach $net {*}$spans
        }
    }

    # capacitor levels: from the riser to the plate's feed
    set both $own
    foreach feed $feeds {
        lassign $feed net x0 x1 straight top_y
        if {!$straight} { dict lappend both $net [list $x0 $x1] }
    }
    foreach level $cap_levels {
        foreach net $level {
            if {![dict exists $both $net] || [llength [dict get $both $net]] < 2} {
                error "capacitor level $net: no plate of $net needs it"
            }
        }
    }
    dict for {net spans} [segments $cl {} $both $plan] { dict lappend reach $net {*}$spans }

    # risers: ring bars for the rails, pins at the bottom edge, plates at the top
    foreach {what bar} [list NMOS $n_bar PMOS $p_bar] {
        if {![dict exists $risers $rail($what)]} { error "ring net $rail($what) has no riser" }
        dict lappend reach $rail($what) $bar
        bar_via $rail($what) [dict get $risers $rail($what)] $bar
    }
    foreach net $outer { dict lappend reach $net [list 0 $pin_h] }
    foreach feed $feeds {
        lassign $feed net x0 x1 straight top_y
        if {$straight} {
            dict lappend reach $net [list $top_y $top_y]
        } else {
            set bottom [lindex [level_of $cl $net] 0]
            wire m3 $net $x0 [expr {$bottom - 0.05}] $x1 $top_y
        }
    }
    set bottoms [dict create]
    dict for {net x} $risers {
        if {![dict exists $reach $net]} { error "riser $net joins nothing" }
        set ys [concat {*}[dict get $reach $net]]
        lassign $x x0 x1
        set y0 [tcl::mathfunc::min {*}$ys]
        wire m3 $net $x0 $y0 $x1 [tcl::mathfunc::max {*}$ys]
        dict set bottoms $net $y0
    }

    # labels without ports on the inner nets, so that an extraction names them
    dict for {net x} $risers {
        if {$net in $outer} { continue }
        lassign $x x0 x1
        set y0 [dict get $bottoms $net]
        box values [layout::grid $x0]um [layout::grid $y0]um \
            [layout::grid $x1]um [layout::grid [expr {$y0 + $track_h}]]um
        label $net c m3
    }

    # pins in the port order of fc_ota
    set index 1
    foreach net $ports {
        if {$net ni $outer} { continue }
        if {![dict exists $risers $net]} { error "pin $net has no riser" }
        lassign [dict get $risers $net] x0 x1
        layout::pin $net m3 $x0 0 $x1 $pin_h $index
        incr index
    }
    foreach net $outer {
        if {$net ni $ports} { error "net $net leaves the cell but is no port of fc_ota" }
    }

    set found [shorts]
    if {[llength $found]} {
        error "wiring of different nets too close: [join [lrange $found 0 4] {; }]"
    }

    # centres mirrored about the axis
    puts [format "%s: axis = %.4f" $cell 0.0]
    set centres [dict create]
    dict for {name p} [dict merge $placed_caps $nrow $prow] {
        dict set centres $name [list [dict get $p x] [dict get $p y]]
    }
    foreach name $caps {
        puts [format "%s: centre %s = %.4f %.4f" $cell $name {*}[dict get $centres $name]]
    }
    foreach {a b} $mirrored {
        lassign [dict get $centres $a] ax ay
        lassign [dict get $centres $b] bx by
        if {abs($ax + $bx) > 1e-6 || abs($ay - $by) > 1e-6} {
            error "centres of $a and $b are no mirror images about the axis"
        }
    }

    layout::write_flat ${cell}_draw $cell $root
}

# ----------------------------------------------------------------------------
# cell
# ----------------------------------------------------------------------------

set outputs [list [file join $root build sky130 gds fc_cmfbsc.gds] \
                 [file join $root build sky130 layout fc_cmfbsc.mag]]
if {[catch {
    file delete {*}$outputs
    source [file join $root layout common.tcl]
    source [file join $root design sky130 fc sizes.tcl]
    set all_devices [dict get $sizes cells fc_ota devices]
    set ports       [dict get $sizes cells fc_ota ports]
    file mkdir [file join $root build sky130 layout] [file join $root build sky130 gds]

    # devices and kit cells first: the kit's generators draw wrongly in micron units
    set devices [dict create]
    set kinds   [dict create]
    foreach name [dict get $plan caps] {
        set device [fc_cmfbsc::device $all_devices $name {model c0 c1 w l}]
        dict set devices $name $device
        dict set kinds $name [fc_cmfbsc::cap_kind [dict get $device model] \
            [dict get $device w] [dict get $device l]]
        puts "fc_cmfbsc: $name [dict get $device model] w [dict get $device w]\
              l [dict get $device l], cell [dict get $kinds $name cell]"
    }
    foreach {row side type} [list [dict get $plan nmos_row] top n \
                                  [dict get $plan pmos_row] bottom p] {
        foreach name $row {
            set device [fc_cmfbsc::device $all_devices $name {model d g s b w l nf}]
            if {[string index [dict get $device model] 0] ne $type} {
                error "$name: [dict get $device model] in the [dict get {n NMOS p PMOS} $type] row"
            }
            dict set devices $name $device
            dict set kinds $name [fc_cmfbsc::mos_kind [dict get $device model] \
                [expr {double([dict get $device w]) / [dict get $device nf]}] \
                [dict get $device l] [dict get $device nf] $side $type]
        }
    }
    set outer [fc_cmfbsc::outer_nets $all_devices [dict keys $devices] $ports]
    puts "fc_cmfbsc: nets leaving the cell = $outer"

    fc_cmfbsc::draw $devices $kinds [dict get $plan caps] $outer $ports $plan $root
} message]} {
    puts "fc_cmfbsc: error: $message"
    puts stderr $::errorInfo
    file delete {*}$outputs
    exit 1
}
quit -noprompt
