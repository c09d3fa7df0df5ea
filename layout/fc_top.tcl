# ----------------------------------------------------------------------------
# fc_top.tcl    top cell fc_ota: floor plan, rails, routes, ports
# ----------------------------------------------------------------------------

set root [pwd]
if {[info script] ne ""} {
    set root [file dirname [file dirname [file normalize [info script]]]]
}

namespace eval fc_top {
    variable shapes {}
}

# ----------------------------------------------------------------------------
# plan
# ----------------------------------------------------------------------------

set plan {
    rail_w        1.5
    track_h       0.4
    row_gap       0.3
    edge_gap      0.5
    vertical_w    0.5
    vertical_gap  0.4
    channel_gap   1.0
    well_gap      1.3
    nwell_over    0.18
    strap_w       1.0
    strap_pitch   8.0
    strap_keep    4.5
    pad_w         0.5
    pad_h         0.6
    edge_margin   1.0
    tail_gap      1.5
    twist_gap     2.5
    column_gap    2.0
    margin_w      4.5
    stack {fc_nsink fc_ncascode fc_inpair fc_pcascode fc_psource}
    wells {fc_nsink p fc_ncascode p fc_inpair TAIL fc_pcascode VDD fc_psource VDD}
    gaps {
        E {{row {VOUTN VOUTP}} {row VDD} {row VCM} {row VCMS} {row PHI2} {row PHI1} {row NS}
           {rail VSS}}
        D {{rail VSS} {row {X1 X2}} {rail VSS}}
        C {{rail VSS} {row {X1 X2}} {row {G5 G6}} {row {VOUTN VOUTP}}}
        B {{row TAIL} {row VSS} {rail VDD}}
        A {{rail VDD} {row TS} {row PC} {row NB} {row {Y1 Y2}} {row {G5 G6}} {row IBIAS}
           {rail VDD}}
        T {{rail VDD}}
    }
    trunks {
        left  {G5 PC NB NS VDD}
        right {G6 VSS}
    }
    straps {
        VDD {cells {fc_psource fc_pcascode} from B to T top 1}
        VSS {cells {fc_ncascode fc_nsink} from E to C top 0}
    }
    base   fc_cmfbsc
    column {fc_cmfbn fc_cmfbp}
    column_rows {{row {CA CB}} {row VCM} {row PC} {row VCMS} {row NB} {row VCMC} {row NS}
                 {rail VDD}}
    margin {PHI1 PHI2 VCMS VCM}
    inpair_spines {D1 X1 D2 X2}
    mirrored {X1 X2 Y1 Y2 G5 G6 VOUTN VOUTP}
    column_mirrored {CA CB}
    ports {
        left   {VCM VCMS VCMC IBIAS}
        top    {PHI1 PHI2 VDD}
        right  {VSS VINP VINN}
        bottom {VOUTP VOUTN}
    }
}
# rail_w        height of a metal1/metal2 rail along a ring bar, which it abuts
# track_h       metal2 track (holds a via2 area, 0.28)
# row_gap       between rows of a gap (met2.2, 0.14, and the 0.05 of metal3 round a via2)
# edge_gap      from a ring's outer edge to a track row
# vertical_w    metal3 trunk, stub or pad, as wide as the cells' spines
# vertical_gap  between verticals (met3.2, 0.3)
# channel_gap   from the widest n-well to the first trunk of a side channel
# well_gap      between n-wells on different nets (nwell.2a, 1.27)
# nwell_over    n-well beyond the n-tap rings of the PMOS cells
# strap_w       metal3 mesh strap over the cells between rails of one net
# strap_pitch   between straps; strap_keep keeps them this far inside the ring edges,
#               clear of the spines
# pad_w         port pad on metal3, pad_h its length along a top or bottom edge
# edge_margin   from the outermost trunk or cell to the block's edge
# tail_gap      from fc_inpair's ring to the TAIL vertical at its right
# twist_gap     from fc_inpair's ring to the VINN vertical of the input twist
# column_gap    between the CMFB column and the left channel
# margin_w      between the block's left edge and the column (pads and four verticals)
# stack         group cells from bottom to top, each centred on the axis
# wells         the net of each cell's n-well, p for a cell without one
# gaps          rows of each gap from bottom to top: a rail abutting the cell beside it,
#               or a row of metal2 tracks (mirrored nets share a row)
# trunks        metal3 verticals of the side channels, from the core outwards
# straps        mesh straps over the given cells, from the rail of one gap to the rail of
#               another; top runs the middle strap on to the top edge as the port
# base          cell on the axis under the stack, turned by 180 degrees so that its pins
#               face gap E and its capacitors the bottom edge
# column        CMFB cells left of the channel from bottom to top, centred on one column
#               axis; column_rows the rows between them (gap G), bottom up, with a row between
#               any two that end in left pads (met3.2 between the pads)
# margin        metal3 verticals between the left pads and the column, from the edge inwards
# column_mirrored  pairs mirrored about the column axis
# ports         labels on each edge, in the order of a clockwise walk round the outline
#               (left edge upwards, top rightwards, right downwards, bottom leftwards)

# ----------------------------------------------------------------------------
# cells
# ----------------------------------------------------------------------------

# .mag coordinates in um: magscale 1 2 of sky130A is 5 nm a unit
proc fc_top::read_mag {path} {
    set f [open $path]
    set text [read $f]
    close $f
    if {![regexp -line {^magscale 1 2$} $text]} { error "$path: magscale is not 1 2" }
    set unit 0.005
    set layer ""
    set rects [dict create]
    set labels {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d]} {
            dict lappend rects $layer [list [expr {$a * $unit}] [expr {$b * $unit}] \
                [expr {$c * $unit}] [expr {$d * $unit}]]
        } elseif {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line \
                -> l a b c d name]} {
            lappend labels [list $name $l [expr {$a * $unit}] [expr {$b * $unit}] \
                [expr {$c * $unit}] [expr {$d * $unit}]]
        }
    }
    return [dict create rects $rects labels $labels]
}

# ring box, metal3 spines and metal2 pins of one group cell, in its own coordinates
proc fc_top::cell_info {cell dir} {
    set mag [read_mag [file join $dir $cell.mag]]
    load [file join $dir $cell]
    units microns
    select top cell
    set ring [layout::bbox_of m1 [box values]]
    lassign $ring x0 y0 w h
    if {abs($x0) > 1e-6 || abs($y0) > 1e-6} {
        error "$cell: ring's lower left corner is at $x0 $y0, not at the origin"
    }
    set spines [dict create]
    set pins   [dict create]
    foreach label [dict get $mag labels] {
        lassign $label name layer a b c d
        if {$layer eq "metal3"} { dict set spines $name [list $a $c] }
        if {$layer eq "metal2"} { dict set pins $name [list $b $d] }
    }
    set m3 [expr {[dict exists $mag rects metal3] ? [dict get $mag rects metal3] : {}}]
    return [dict create w $w h $h spines $spines pins $pins m3 $m3]
}

# box of a cell turned by 180 degrees about its origin, the origin moved to (x, y)
proc fc_top::turned {x y box} {
    lassign $box x0 y0 x1 y1
    list [layout::grid [expr {$x - $x1}]] [layout::grid [expr {$y - $y1}]] \
        [layout::grid [expr {$x - $x0}]] [layout::grid [expr {$y - $y0}]]
}

# pins {x0 x1 y0}, outline and capacitor box of the base cell, turned as fc_top::turned
# Its pins are the metal3 labels on its bottom edge (y = 0) before the turn.
proc fc_top::base_info {cell dir x y} {
    set mag [read_mag [file join $dir $cell.mag]]
    set pins [dict create]
    foreach label [dict get $mag labels] {
        lassign $label name layer a b c d
        if {$layer eq "metal3" && abs($b) < 1e-6} {
            lassign [turned $x $y [list $a $b $c $d]] x0 y0 x1 -
            dict set pins $name [list $x0 $x1 $y0]
        }
    }
    set boxes [dict create]
    foreach {key layers} {outline {} caps {mimcap metal4}} {
        set all {}
        dict for {layer rects} [dict get $mag rects] {
            if {$layers eq "" || $layer in $layers} { lappend all {*}$rects }
        }
        if {$all eq ""} { error "$cell.mag has no shape for its $key box" }
        set x0 [tcl::mathfunc::min {*}[lmap r $all { lindex $r 0 }]]
        set y0 [tcl::mathfunc::min {*}[lmap r $all { lindex $r 1 }]]
        set x1 [tcl::mathfunc::max {*}[lmap r $all { lindex $r 2 }]]
        set y1 [tcl::mathfunc::max {*}[lmap r $all { lindex $r 3 }]]
        dict set boxes $key [turned $x $y [list $x0 $y0 $x1 $y1]]
    }
    if {[dict size $pins] == 0} { error "$cell.mag has no metal3 pin on its bottom edge" }
    return [dict create pins $pins box [dict get $boxes outline] caps [dict get $boxes caps]]
}

# metal3 columns of fc_inpair's drain spines, left then right
proc fc_top::inpair_columns {info} {
    set half [expr {[dict get $info w] / 2.0}]
    set columns [dict create left {} right {}]
    foreach r [dict get $info m3] {
        lassign $r x0 y0 x1 y1
        set side [expr {$x1 <= $half ? "left" : "right"}]
        if {[dict get $columns $side] eq ""} {
            dict set columns $side [list $x0 $y0 $x1 $y1]
        } else {
            lassign [dict get $columns $side] a b c d
            dict set columns $side [list [expr {min($a, $x0)}] [expr {min($b, $y0)}] \
                [expr {max($c, $x1)}] [expr {max($d, $y1)}]]
        }
    }
    return $columns
}

# ----------------------------------------------------------------------------
# shapes
# ----------------------------------------------------------------------------

# one rectangle of a net, drawn after every route is known
proc fc_top::add {layer net x0 y0 x1 y1 {group core}} {
    variable shapes
    lappend shapes [list $layer $net [layout::grid [expr {min($x0, $x1)}]] \
        [layout::grid [expr {min($y0, $y1)}]] [layout::grid [expr {max($x0, $x1)}]] \
        [layout::grid [expr {max($y0, $y1)}]] $group]
}

proc fc_top::track {net x0 x1 row {group core}} {
    lassign $row y0 y1
    add m2 $net $x0 $y0 $x1 $y1 $group
}

# metal3 vertical from y_from to a row, covering the metal3 round the row's via2
proc fc_top::vertical {net column y_from row {group core}} {
    lassign $column x0 x1
    lassign $row y0 y1
    if {$y_from > $y1} {
        add m3 $net $x0 [expr {$y0 - 0.05}] $x1 $y_from $group
    } else {
        add m3 $net $x0 $y_from $x1 [expr {$y1 + 0.05}] $group
    }
}

# mirror image about an axis of every shape of one net and group, given to another
proc fc_top::mirror {from to axis {group core}} {
    variable shapes
    foreach s $shapes {
        lassign $s layer net x0 y0 x1 y1 g
        if {$net ne $from || $g ne $group} { continue }
        lappend shapes [list $layer $to [layout::grid [expr {2 * $axis - $x1}]] $y0 \
            [layout::grid [expr {2 * $axis - $x0}]] $y1 $group]
    }
}

# total length of one net's shapes of a group along their long sides, um
proc fc_top::route_length {net {group core}} {
    variable shapes
    set length 0.0
    foreach s $shapes {
        lassign $s layer n x0 y0 x1 y1 g
        if {$n ne $net || $g ne $group} { continue }
        set length [expr {$length + max($x1 - $x0, $y1 - $y0)}]
    }
    return $length
}

# ----------------------------------------------------------------------------
# checks of the drawn shapes
# ----------------------------------------------------------------------------

# Same-net metal3 shapes closer than met3.2 are bridged, since Magic's DRC counts a
# notch between two shapes of one net as a spacing error.
proc fc_top::bridge {} {
    variable shapes
    set m3 [lsearch -all -inline -index 0 $shapes m3]
    set added {}
    for {set i 0} {$i < [llength $m3]} {incr i} {
        lassign [lindex $m3 $i] - na ax0 ay0 ax1 ay1
        for {set j [expr {$i + 1}]} {$j < [llength $m3]} {incr j} {
            lassign [lindex $m3 $j] - nb bx0 by0 bx1 by1
            if {$na ne $nb} { continue }
            set y0 [expr {max($ay0, $by0)}]
            set y1 [expr {min($ay1, $by1)}]
            set gap [expr {max($bx0 - $ax1, $ax0 - $bx1)}]
            if {$y1 > $y0 && $gap > 0 && $gap < 0.3} {
                lappend added [list m3 $na [expr {min($ax1, $bx1)}] $y0 \
                    [expr {max($ax0, $bx0)}] $y1 bridge]
            }
        }
    }
    lappend shapes {*}$added
}

# shapes of different nets on one layer closer than its spacing rule
proc fc_top::conflicts {} {
    variable shapes
    return [layout::net_conflicts $shapes {m2 0.14 m3 0.3}]
}

# shapes that overlap a box, such as the capacitors of the base cell
proc fc_top::over {box} {
    variable shapes
    lassign $box bx0 by0 bx1 by1
    set found {}
    foreach s $shapes {
        lassign $s layer net x0 y0 x1 y1
        if {$x0 < $bx1 && $bx0 < $x1 && $y0 < $by1 && $by0 < $y1} { lappend found $s }
    }
    return $found
}

# the placed instance of a cell against the box it was planned in
proc fc_top::placed {cell box} {
    lassign [select bbox] x0 y0 x1 y1
    foreach got [list $x0 $y0 $x1 $y1] want $box {
        if {abs($got - $want) > 0.001} {
            error "$cell is placed at {$x0 $y0 $x1 $y1}, not at the planned {$box}"
        }
    }
}

# via2 wherever a metal2 and a metal3 shape of one net cross
proc fc_top::vias {} {
    variable shapes
    set cuts {}
    foreach t [lsearch -all -inline -index 0 $shapes m2] {
        lassign $t - net tx0 ty0 tx1 ty1
        foreach v [lsearch -all -inline -index 0 $shapes m3] {
            lassign $v - vnet vx0 vy0 vx1 vy1
            if {$vnet ne $net} { continue }
            set x0 [expr {max($tx0, $vx0 + 0.05)}]
            set x1 [expr {min($tx1, $vx1 - 0.05)}]
            set y0 [expr {max($ty0, $vy0 + 0.05)}]
            set y1 [expr {min($ty1, $vy1 - 0.05)}]
            if {$x1 - $x0 >= 0.28 - 1e-6 && $y1 - $y0 >= 0.28 - 1e-6} {
                lappend cuts [list $x0 $y0 $x1 $y1]
            }
        }
    }
    return $cuts
}

# ----------------------------------------------------------------------------
# floor plan
# ----------------------------------------------------------------------------

# rows of one gap from y0 upwards: {kind nets y0 y1} each, and the gap's height
proc fc_top::gap_rows {rows y0 plan} {
    dict with plan {}
    set placed {}
    set y $y0
    set last [expr {[llength $rows] - 1}]
    for {set i 0} {$i <= $last} {incr i} {
        lassign [lindex $rows $i] kind nets
        if {$kind eq "rail"} {
            if {$i != 0 && $i != $last} { error "a rail must be the first or last row of a gap" }
            set h $rail_w
            if {$i > 0} { set y [expr {$y + $row_gap}] }
        } else {
            set h $track_h
            set y [expr {$y + ($i == 0 ? $edge_gap : $row_gap)}]
        }
        lappend placed [list $kind $nets [layout::grid $y] [layout::grid [expr {$y + $h}]]]
        set y [expr {$y + $h}]
    }
    if {[lindex [lindex $rows end] 0] ne "rail"} { set y [expr {$y + $edge_gap}] }
    return [list $placed [layout::grid [expr {$y - $y0}]]]
}

# cells and gaps stacked from y0 upwards, each cell centred on the axis
proc fc_top::stack {infos axis plan y0} {
    dict with plan {}
    set gap_names [dict keys $gaps]
    if {[llength $gap_names] != [llength $stack] + 1} {
        error "the plan needs one gap more than the [llength $stack] cells of its stack"
    }
    set y $y0
    set rows [dict create]
    set places [dict create]
    for {set i 0} {$i <= [llength $stack]} {incr i} {
        set name [lindex $gap_names $i]
        lassign [gap_rows [dict get $gaps $name] $y $plan] placed h

        # n-wells of different nets keep nwell.2a
        if {$i > 0 && $i < [llength $stack]} {
            set below [dict get $wells [lindex $stack [expr {$i - 1}]]]
            set above [dict get $wells [lindex $stack $i]]
            if {$below ne "p" && $above ne "p" && $below ne $above} {
                set h [expr {max($h, $well_gap + 2 * $nwell_over)}]
            }
        }
        dict set rows $name $placed
        set y [expr {$y + $h}]
        if {$i == [llength $stack]} { break }
        set cell [lindex $stack $i]
        set w [dict get $infos $cell w]
        set x [expr {$axis - $w / 2.0}]
        if {abs($x / 0.005 - round($x / 0.005)) > 1e-6} {
            error "$cell: half its width, [expr {$w / 2.0}] um, is off the 5 nm grid"
        }
        dict set places $cell [list [layout::grid $x] [layout::grid $y] \
            [layout::grid [expr {$x + $w}]] [layout::grid [expr {$y + [dict get $infos $cell h]}]]]
        set y [expr {$y + [dict get $infos $cell h]}]
    }
    return [list $rows $places [layout::grid $y]]
}

# y range of a net's row in a gap
proc fc_top::row {rows gap net {kind row}} {
    foreach r [dict get $rows $gap] {
        lassign $r k nets y0 y1
        if {$k eq $kind && $net in $nets} { return [list $y0 $y1] }
    }
    error "gap $gap has no $kind for $net"
}

# absolute x range of a cell's spine
proc fc_top::spine {infos places cell net} {
    if {![dict exists $infos $cell spines $net]} { error "$cell has no metal3 spine $net" }
    lassign [dict get $infos $cell spines $net] x0 x1
    set ox [lindex [dict get $places $cell] 0]
    return [list [expr {$ox + $x0}] [expr {$ox + $x1}]]
}

# x range of trunk k of a side channel
proc fc_top::trunk {side net core plan} {
    dict with plan {}
    set k [lsearch -exact [dict get $trunks $side] $net]
    if {$k < 0} { error "the $side channel has no trunk $net" }
    lassign $core cx0 cx1
    set pitch [expr {$vertical_w + $vertical_gap}]
    if {$side eq "left"} {
        set x1 [expr {$cx0 - $nwell_over - $channel_gap - $k * $pitch}]
        return [list [layout::grid [expr {$x1 - $vertical_w}]] [layout::grid $x1]]
    }
    set x0 [expr {$cx1 + $nwell_over + $channel_gap + $k * $pitch}]
    return [list [layout::grid $x0] [layout::grid [expr {$x0 + $vertical_w}]]]
}

# stub from a cell's spine into a row: from the cell's edge facing the row
proc fc_top::stub {infos places cell net row {group core}} {
    set column [spine $infos $places $cell $net]
    lassign [dict get $places $cell] - cy0 - cy1
    set from [expr {[lindex $row 0] > $cy1 ? $cy1 : $cy0}]
    vertical $net $column $from $row $group
    return $column
}

# metal3 from a base cell's pin up into a row
proc fc_top::base_pin {base_cell net row {group core}} {
    if {![dict exists $base_cell pins $net]} { error "the base cell has no pin $net" }
    lassign [dict get $base_cell pins $net] x0 x1 y0
    vertical $net [list $x0 $x1] $y0 $row $group
    return [list $x0 $x1]
}

# track across the x ranges of its ends
proc fc_top::join_row {net row columns {group core}} {
    set x0 1e9
    set x1 -1e9
    foreach c $columns {
        set x0 [expr {min($x0, [lindex $c 0])}]
        set x1 [expr {max($x1, [lindex $c 1])}]
    }
    track $net $x0 $x1 $row $group
}

# ----------------------------------------------------------------------------
# drawing and checks
# ----------------------------------------------------------------------------

proc fc_top::paint_all {cuts} {
    variable shapes
    foreach s $shapes {
        lassign $s layer net x0 y0 x1 y1
        layout::rect $layer $x0 $y0 $x1 $y1
    }
    foreach c $cuts { layout::rect via2 {*}$c }
}

# Magic's full DRC count of a flattened copy, so that the count holds every layer of
# the subcells as well as the routes
proc fc_top::drc_count {flat} {
    load $flat
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    return [drc list count total]
}

# ----------------------------------------------------------------------------
# extraction against sizes.tcl (a net comparison, not LVS)
# ----------------------------------------------------------------------------

# devices of a flat SPICE deck from ext2spice, with the full node names: a MOS as
# {model gate {source drain} body}, a capacitor as {model {c0 c1}}
# A device card that fits neither form fails the check rather than being skipped.
proc fc_top::spice_devices {path} {
    set f [open $path]
    set text [read $f]
    close $f
    regsub -all {\n\+} $text " " text
    set devices {}
    foreach line [split $text \n] {
        if {[regexp {^X\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(cap_\S+)} $line -> c0 c1 model]} {
            lappend devices [list $model [list $c0 $c1]]
        } elseif {[regexp {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\S+)} $line \
                -> d g s b model]} {
            lappend devices [list $model $g [list $d $s] $b]
        } elseif {[regexp {^[XMCRDQ]} $line]} {
            error "$path: unparsed device card: $line"
        }
    }
    if {[llength $devices] == 0} { error "$path holds no device" }
    return $devices
}

# net of sizes.tcl behind an extracted node name
# Flattening prefixes a subcell's labels with its instance name; the input pair's own
# names D1 and D2 are X1 and X2 in the block.
proc fc_top::base_name {node} {
    set name [lindex [split $node .] end]
    if {[string match fc_inpair_* $node]} {
        set name [string map {D1 X1 D2 X2} $name]
    }
    return $name
}

# nets that came out in more than one piece: {net {node ...}} for each
proc fc_top::opens {devices} {
    set pieces [dict create]
    foreach device $devices {
        foreach node [concat {*}[lrange $device 1 end]] {
            set base [base_name $node]
            if {![dict exists $pieces $base] || $node ni [dict get $pieces $base]} {
                dict lappend pieces $base $node
            }
        }
    }
    set found {}
    dict for {base nodes} $pieces {
        if {[llength $nodes] > 1 || [regexp {^a_} $base]} { lappend found $base $nodes }
    }
    return $found
}

# terminal nets each placed device of sizes.tcl should have
proc fc_top::expected {sizes} {
    set want [dict create]
    set inpair [dict get $sizes cells fc_inpair]
    set pins [dict get $sizes cells fc_ota devices XP pins]
    dict for {name device} [dict get $inpair devices] {
        set d [dict get $pins [dict get $device d]]
        set g [dict get $pins [dict get $device g]]
        set s [dict get $pins [dict get $device s]]
        set b [dict get $pins [dict get $device b]]
        dict set want $name [list [dict get $device model] $g [lsort [list $d $s]] $b]
    }
    dict for {name device} [dict get $sizes cells fc_ota devices] {
        if {[dict exists $device c0]} {
            dict set want $name [list [dict get $device model] \
                [list [dict get $device c0] [dict get $device c1]]]
        } elseif {[dict exists $device g]} {
            dict set want $name [list [dict get $device model] [dict get $device g] \
                [lsort [list [dict get $device d] [dict get $device s]]] [dict get $device b]]
        } elseif {![dict exists $device cell]} {
            error "$name in sizes.tcl is neither a MOS, a capacitor nor a cell"
        }
    }
    return $want
}

# mismatches: extracted devices matching no device or dummy, devices never found, and
# nets in pieces
proc fc_top::compare {devices want} {
    set problems {}
    set found [dict create]
    set unmatched [dict create]
    foreach device $devices {
        if {[llength $device] == 2} {
            lassign $device model plates
            set device [list $model [lmap n $plates { base_name $n }]]
            set dummy 0
        } else {
            lassign $device model g sd b
            set device [list $model [base_name $g] \
                [lsort [lmap n $sd { base_name $n }]] [base_name $b]]
            lassign $device - g sd b
            set dummy [expr {$g eq $b && [lindex $sd 0] eq $b && [lindex $sd 1] eq $b}]
        }
        set hit ""
        dict for {name tuple} $want {
            if {$tuple eq $device} { set hit $name; break }
        }
        if {$hit ne ""} {
            dict incr found $hit
        } elseif {$dummy} {
            dict incr found dummy
        } else {
            dict incr unmatched $device
        }
    }
    dict for {device count} $unmatched {
        lappend problems "merged or open: $count x {$device} match no device of sizes.tcl"
    }
    # devices on the same nets are parallel, so one found stands for all of them
    set found_tuples [lmap name [dict keys $found] {
        expr {[dict exists $want $name] ? [dict get $want $name] : ""}
    }]
    dict for {name tuple} $want {
        if {![dict exists $found $name] && $tuple ni $found_tuples} {
            lappend problems "$name {$tuple} not found in the extraction"
        }
    }
    foreach {base nodes} [opens $devices] {
        lappend problems "open: $base comes out as [llength $nodes] nodes ($nodes)"
    }
    return [list $problems $found]
}

# ----------------------------------------------------------------------------
# top cell
# ----------------------------------------------------------------------------

if {[catch {
    source [file join $root layout common.tcl]
    source [file join $root design sky130 fc sizes.tcl]
    set layout_dir [file join $root build sky130 layout]

    # nets of sizes.tcl
    # A net that a sizing fault removes (G6 without gain enhancement) has no route; the
    # extraction check against sizes.tcl then holds the rest.
    set nets {}
    dict for {name device} [dict get $sizes cells fc_ota devices] {
        foreach key {d g s b c0 c1} {
            if {[dict exists $device $key]} { lappend nets [dict get $device $key] }
        }
        if {[dict exists $device pins]} { lappend nets {*}[dict get $device pins] }
    }
    set nets [lsort -unique $nets]
    foreach net {X1 X2 Y1 Y2 G5 VOUTN VOUTP} {
        if {$net ni $nets} { error "sizes.tcl has no net $net" }
    }
    set gds_dir    [file join $root build sky130 gds]
    dict with plan {}

    # a failed run must leave no top cell of an earlier one
    file delete [file join $gds_dir fc_ota.gds] [file join $layout_dir fc_ota.mag]

    # group cells as make layout left them
    set infos [dict create]
    foreach cell [concat $stack $column $base] {
        if {![file exists [file join $layout_dir $cell.mag]]} {
            error "$cell.mag is missing from $layout_dir (run make layout first)"
        }
        if {$cell ne $base} { dict set infos $cell [fc_top::cell_info $cell $layout_dir] }
    }
    set columns [fc_top::inpair_columns [dict get $infos fc_inpair]]
    foreach {pin net} $inpair_spines side {left right} {
        lassign [dict get $columns $side] x0 - x1 -
        dict set infos fc_inpair spines $net [list $x0 $x1]
    }

    # widths left of the axis: pads, margin, column, channel, widest cell
    set widest 0
    foreach cell $stack { set widest [expr {max($widest, [dict get $infos $cell w])}] }
    set pitch     [expr {$vertical_w + $vertical_gap}]
    set column_w  0
    foreach cell $column { set column_w [expr {max($column_w, [dict get $infos $cell w])}] }
    set left_w    [expr {$nwell_over + $channel_gap + [llength [dict get $trunks left]] * $pitch}]
    set right_w   [expr {$nwell_over + $channel_gap + [llength [dict get $trunks right]] * $pitch}]
    set column_x0 $margin_w
    set column_x1 [expr {$column_x0 + $column_w}]
    set axis      [layout::grid [expr {$column_x1 + $column_gap + $left_w + $widest / 2.0}]]
    set core      [list [expr {$axis - $widest / 2.0}] [expr {$axis + $widest / 2.0}]]
    set block_x1  [layout::grid [expr {$axis + $widest / 2.0 + $right_w + $edge_margin}]]

    # base cell on the axis with its outline edge_margin above the bottom edge, its
    # pin edge facing the stack
    lassign [dict get [fc_top::base_info $base $layout_dir 0 0] box] - by0 - by1
    set base_top [layout::grid [expr {$edge_margin + $by1 - $by0}]]
    set base_cell [fc_top::base_info $base $layout_dir $axis $base_top]
    lassign [dict get $base_cell box] bx0 - bx1 -
    if {abs($bx0 + $bx1 - 2 * $axis) > 1e-6} { error "$base is not centred on its origin" }
    set places [dict create $base [dict get $base_cell box]]

    lassign [fc_top::stack $infos $axis $plan $base_top] rows stacked height
    set places [dict merge $places $stacked]
    set block_y1 [layout::grid [expr {$height + $edge_margin}]]

    # ------------------------------------------------------------------
    # rails: metal1 abutting the ring bar, metal2 above it, via1 between
    # ------------------------------------------------------------------
    set rails {}
    set gap_names [dict keys $gaps]
    for {set i 0} {$i < [llength $gap_names]} {incr i} {
        set name [lindex $gap_names $i]
        set index 0
        foreach r [dict get $rows $name] {
            lassign $r kind net y0 y1
            if {$kind eq "rail"} {
                # the top and bottom rails span the block, so that the CMFB column sits on
                # the bottom one and the VDD trunk meets the top one
                if {$i == 0 || $i == [llength $gap_names] - 1} {
                    set x0 0
                    set x1 $block_x1
                } else {
                    set neighbour [lindex $stack [expr {$index == 0 ? $i - 1 : $i}]]
                    lassign [dict get $places $neighbour] x0 - x1 -
                }
                lappend rails [list $net $x0 $y0 $x1 $y1]
                fc_top::add m2 $net $x0 $y0 $x1 $y1 rail
            }
            incr index
        }
    }

    # ------------------------------------------------------------------
    # routes of the left half, mirrored onto the right
    # ------------------------------------------------------------------
    set left_trunk  [list apply {{net core plan} { fc_top::trunk left $net $core $plan }}]
    proc ::fc_top::row_of {gap net} { upvar #0 rows rows; return [fc_top::row $rows $gap $net] }

    # Y1: fc_psource drains to fc_pcascode sources
    set r [fc_top::row_of A Y1]
    fc_top::join_row Y1 $r [list [fc_top::stub $infos $places fc_psource Y1 $r] \
        [fc_top::stub $infos $places fc_pcascode Y1 $r]]

    # G5: booster output of fc_psource to the cascode gate row of fc_ncascode
    set g5 [{*}$left_trunk G5 $core $plan]
    set ra [fc_top::row_of A G5]
    set rc [fc_top::row_of C G5]
    fc_top::join_row G5 $ra [list [fc_top::stub $infos $places fc_psource G5 $ra] $g5]
    fc_top::join_row G5 $rc [list [fc_top::stub $infos $places fc_ncascode G5 $rc] $g5]
    fc_top::vertical G5 $g5 [expr {[lindex $ra 1] + 0.05}] $rc

    # X1: input-pair drain to fc_ncascode and fc_nsink
    set rc [fc_top::row_of C X1]
    lassign [dict get $places fc_inpair] - iy0 - -
    set top_y 0
    foreach side {left right} {
        set top_y [expr {max($top_y, [lindex [dict get $columns $side] 3])}]
    }
    set d1 [dict get $infos fc_inpair spines X1]
    set d1 [list [expr {[lindex [dict get $places fc_inpair] 0] + [lindex $d1 0]}] \
                 [expr {[lindex [dict get $places fc_inpair] 0] + [lindex $d1 1]}]]
    fc_top::vertical X1 $d1 [expr {$iy0 + $top_y}] $rc
    fc_top::join_row X1 $rc [list $d1 [fc_top::stub $infos $places fc_ncascode X1 $rc]]
    set rd [fc_top::row_of D X1]
    fc_top::join_row X1 $rd [list [fc_top::stub $infos $places fc_ncascode X1 $rd] \
        [fc_top::stub $infos $places fc_nsink X1 $rd]]

    # VOUTN: fc_pcascode drains down its spine to fc_ncascode, then to the bottom edge
    set rc [fc_top::row_of C VOUTN]
    set vp [fc_top::stub $infos $places fc_pcascode VOUTN $rc]
    fc_top::join_row VOUTN $rc [list $vp [fc_top::stub $infos $places fc_ncascode VOUTN $rc]]
    set vn [fc_top::spine $infos $places fc_ncascode VOUTN]
    lassign [dict get $places fc_ncascode] - ny0 - -
    fc_top::add m3 VOUTN [lindex $vn 0] 0 [lindex $vn 1] $ny0
    set re [fc_top::row_of E VOUTN]
    fc_top::join_row VOUTN $re [list $vn [fc_top::base_pin $base_cell VOUTN $re]]

    foreach {a b} $mirrored {
        if {$b ni $nets} {
            puts "fc_ota: $b is no net of sizes.tcl, so $a is not mirrored onto it"
            continue
        }
        fc_top::mirror $a $b $axis
    }

    # mirrored shapes must land on the right half's spines
    foreach {cell a b} {fc_psource Y1 Y2 fc_pcascode Y1 Y2 fc_psource G5 G6 fc_ncascode G5 G6
                        fc_ncascode X1 X2 fc_nsink X1 X2 fc_pcascode VOUTN VOUTP
                        fc_ncascode VOUTN VOUTP} {
        if {$b ni $nets} { continue }
        lassign [fc_top::spine $infos $places $cell $a] ax0 ax1
        lassign [fc_top::spine $infos $places $cell $b] bx0 bx1
        if {abs($ax0 + $bx1 - 2 * $axis) > 1e-6} {
            error "$cell: spines $a and $b are not mirror images about the axis"
        }
    }
    lassign [dict get $base_cell pins VOUTN] ax0 ax1
    lassign [dict get $base_cell pins VOUTP] bx0 bx1
    if {abs($ax0 + $bx1 - 2 * $axis) > 1e-6} {
        error "$base: pins VOUTN and VOUTP are not mirror images about the axis"
    }
    if {"G6" in $nets} {
        set g6 [fc_top::trunk right G6 $core $plan]
        if {abs([lindex $g5 0] + [lindex $g6 1] - 2 * $axis) > 1e-6} {
            error "trunks G5 and G6 are not mirror images about the axis"
        }
    }

    # ------------------------------------------------------------------
    # routes of single nets
    # ------------------------------------------------------------------

    # TS: tail source between MT1 and MT2
    set r [fc_top::row_of A TS]
    fc_top::join_row TS $r [list [fc_top::stub $infos $places fc_psource TS $r] \
        [fc_top::stub $infos $places fc_pcascode TS $r]] single

    # PC: MB2 drain to the cascode gates and the PC trunk
    set r  [fc_top::row_of A PC]
    set pc [{*}$left_trunk PC $core $plan]
    fc_top::join_row PC $r [list [fc_top::stub $infos $places fc_psource PC $r] \
        [fc_top::stub $infos $places fc_pcascode PC $r] $pc] single

    # NB: MB1 drain to the NB trunk
    set r  [fc_top::row_of A NB]
    set nb [{*}$left_trunk NB $core $plan]
    fc_top::join_row NB $r [list [fc_top::stub $infos $places fc_psource NB $r] $nb] single

    # IBIAS: bias input from the left edge
    set r [fc_top::row_of A IBIAS]
    set pad [list 0 $pad_w]
    fc_top::join_row IBIAS $r [list [fc_top::stub $infos $places fc_psource IBIAS $r] $pad] single
    fc_top::add m3 IBIAS 0 [expr {[lindex $r 0] - 0.05}] $pad_w [expr {[lindex $r 1] + 0.05}] single

    # TAIL: MT2 drain to the input pair's ring and source tracks
    set r  [fc_top::row_of B TAIL]
    lassign [dict get $places fc_inpair] ix0 iy0 ix1 iy1
    set tx0 [layout::grid [expr {$ix1 + $tail_gap}]]
    set tail_column [list $tx0 [expr {$tx0 + $vertical_w}]]
    lassign [dict get $infos fc_inpair pins TAIL] ty0 ty1
    set tail_row [list [expr {$iy0 + $ty0}] [expr {$iy0 + $ty1}]]
    fc_top::join_row TAIL $r [list [fc_top::stub $infos $places fc_pcascode TAIL $r] \
        $tail_column] single
    fc_top::vertical TAIL $tail_column [expr {[lindex $r 1] + 0.05}] $tail_row single
    fc_top::join_row TAIL $tail_row [list [list $ix1 $ix1] $tail_column] single

    # NS: MC5 of fc_nsink down to the bottom gap and the CMFB channel
    set r  [fc_top::row_of E NS]
    set ns [{*}$left_trunk NS $core $plan]
    fc_top::join_row NS $r [list [fc_top::stub $infos $places fc_nsink NS $r] $ns] single

    # VINP and VINN to the right edge, crossed so that VINP lies above VINN at the edge
    # Both take one vertical of the same length, so the two routes stay equal.
    lassign [dict get $infos fc_inpair pins VINP] py0 py1
    lassign [dict get $infos fc_inpair pins VINN] ny0 ny1
    set step [expr {2 * ($ny0 - $py0)}]
    set xn [layout::grid [expr {$ix1 + $twist_gap}]]
    set xp [layout::grid [expr {$xn + $pitch}]]
    set edge [list [expr {$block_x1 - $pad_w}] $block_x1]
    foreach {net x y0 y1 dy} [list VINP $xp $py0 $py1 $step VINN $xn $ny0 $ny1 -$step] {
        set from [list [expr {$iy0 + $y0}] [expr {$iy0 + $y1}]]
        set to   [list [expr {$iy0 + $y0 + $dy}] [expr {$iy0 + $y1 + $dy}]]
        set c    [list $x [expr {$x + $vertical_w}]]
        fc_top::join_row $net $from [list [list $ix1 $ix1] $c] input
        fc_top::add m3 $net $x [expr {min([lindex $from 0], [lindex $to 0]) - 0.05}] \
            [expr {$x + $vertical_w}] [expr {max([lindex $from 1], [lindex $to 1]) + 0.05}] input
        fc_top::join_row $net $to [list $c $edge] input
        fc_top::add m3 $net {*}[lindex $edge 0] [expr {[lindex $to 0] - 0.05}] \
            [lindex $edge 1] [expr {[lindex $to 1] + 0.05}] input
        dict set port_rows $net $to
    }

    # VSS to the right edge: trunk from the bottom rail up to its row in gap B
    set vss_right [fc_top::trunk right VSS $core $plan]
    set r [fc_top::row_of B VSS]
    set bottom_rail [fc_top::row $rows E VSS rail]
    fc_top::add m3 VSS [lindex $vss_right 0] [expr {[lindex $bottom_rail 0] - 0.05}] \
        [lindex $vss_right 1] [expr {[lindex $r 1] + 0.05}] single
    fc_top::join_row VSS $r [list $vss_right $edge] single
    fc_top::add m3 VSS {*}[lindex $edge 0] [expr {[lindex $r 0] - 0.05}] [lindex $edge 1] \
        [expr {[lindex $r 1] + 0.05}] single
    dict set port_rows VSS $r

    # ------------------------------------------------------------------
    # mesh straps over the cells, one per strap_pitch
    # ------------------------------------------------------------------
    dict for {net strap} $straps {
        set half 1e9
        foreach cell [dict get $strap cells] {
            set half [expr {min($half, [dict get $infos $cell w] / 2.0)}]
        }
        set reach [expr {$half - $strap_keep - $strap_w / 2.0}]
        set from [fc_top::row $rows [dict get $strap from] $net rail]
        set to   [fc_top::row $rows [dict get $strap to] $net rail]
        set y0 [expr {min([lindex $from 0], [lindex $to 0]) - 0.05}]
        set y1 [expr {max([lindex $from 1], [lindex $to 1]) + 0.05}]
        for {set k [expr {-int($reach / $strap_pitch)}]} {$k <= int($reach / $strap_pitch)} {incr k} {
            set x [expr {$axis + $k * $strap_pitch}]
            set top $y1
            # the middle VDD strap runs on to the top edge as the VDD port
            if {$k == 0 && [dict get $strap top]} { set top $block_y1 }
            fc_top::add m3 $net [expr {$x - $strap_w / 2.0}] $y0 [expr {$x + $strap_w / 2.0}] \
                $top mesh
        }
    }

    # ------------------------------------------------------------------
    # CMFB column: lower cell on the bottom rail, rows, upper cell on its rail
    # ------------------------------------------------------------------
    if {[llength $column] != 2} { error "the CMFB column must hold two cells, not {$column}" }
    lassign $column lower upper
    set column_axis [layout::grid [expr {$column_x0 + $column_w / 2.0}]]
    set y [lindex $bottom_rail 1]
    foreach cell $column {
        set half [expr {[dict get $infos $cell w] / 2.0}]
        if {abs($half / 0.005 - round($half / 0.005)) > 1e-6} {
            error "$cell: half its width, $half um, is off the 5 nm grid"
        }
        set x0 [layout::grid [expr {$column_axis - $half}]]
        set y1 [layout::grid [expr {$y + [dict get $infos $cell h]}]]
        set x1 [layout::grid [expr {$column_axis + $half}]]
        dict set places $cell [list $x0 [layout::grid $y] $x1 $y1]
        if {$cell eq $lower} {
            lassign [fc_top::gap_rows $column_rows $y1 $plan] placed h
            dict set rows G $placed
            set y [expr {$y1 + $h}]
        }
    }
    lassign [dict get $places $upper] ux0 uy0 - uy1
    if {$uy1 + $nwell_over + $row_gap > [lindex [fc_top::row_of A IBIAS] 0]} {
        error "the CMFB column reaches y = $uy1 um, above the IBIAS row of gap A"
    }
    foreach {a b} $column_mirrored {
        foreach cell $column {
            lassign [fc_top::spine $infos $places $cell $a] ax0 ax1
            lassign [fc_top::spine $infos $places $cell $b] bx0 bx1
            if {abs($ax0 + $bx1 - 2 * $column_axis) > 1e-6} {
                error "$cell: spines $a and $b are not mirror images about the column axis"
            }
        }
    }

    # VDD rail under the upper cell, on to its trunk
    set vdd [{*}$left_trunk VDD $core $plan]
    lassign [fc_top::row $rows G VDD rail] ry0 ry1
    lappend rails [list VDD $ux0 $ry0 [lindex $vdd 1] $ry1]
    fc_top::add m2 VDD $ux0 $ry0 [lindex $vdd 1] $ry1 rail

    # CA between the cells, mirrored as CB about the column axis
    set r [fc_top::row_of G CA]
    fc_top::join_row CA $r [list [fc_top::stub $infos $places $lower CA $r column] \
        [fc_top::stub $infos $places $upper CA $r column]] column
    foreach {a b} $column_mirrored { fc_top::mirror $a $b $column_axis column }

    # PC, NB and NS to their trunks
    set r [fc_top::row_of G PC]
    fc_top::join_row PC $r [list [fc_top::stub $infos $places $lower PC $r cmfb] \
        [fc_top::stub $infos $places $upper PC $r cmfb] $pc] cmfb
    set r [fc_top::row_of G NB]
    fc_top::join_row NB $r [list [fc_top::stub $infos $places $lower NB $r cmfb] $nb] cmfb
    set r [fc_top::row_of G NS]
    fc_top::join_row NS $r [list [fc_top::stub $infos $places $upper NS $r cmfb] $ns] cmfb

    # margin verticals, from the edge inwards
    set margin_columns [dict create]
    set m 0
    foreach net $margin {
        set x0 [expr {$pad_w + $vertical_gap + $m * $pitch}]
        dict set margin_columns $net [list [layout::grid $x0] [layout::grid [expr {$x0 + $vertical_w}]]]
        incr m
    }
    if {[lindex [dict get $margin_columns [lindex $margin end]] 1] + $vertical_gap > $column_x0} {
        error "the margin verticals reach the CMFB column at x = $column_x0 um"
    }

    # left pads on the column's rows: VCM and VCMC reach the lower cell, VCM and VCMS
    # the margin verticals from the base cell
    set pad [list 0 $pad_w]
    foreach net {VCM VCMS VCMC} {
        set r [fc_top::row_of G $net]
        set ends [list $pad]
        if {$net in {VCM VCMS}} { lappend ends [dict get $margin_columns $net] }
        if {$net in {VCM VCMC}} { lappend ends [fc_top::stub $infos $places $lower $net $r cmfb] }
        fc_top::join_row $net $r $ends cmfb
        fc_top::add m3 $net 0 [expr {[lindex $r 0] - 0.05}] $pad_w [expr {[lindex $r 1] + 0.05}] cmfb
        dict set port_rows $net $r
    }
    dict set port_rows IBIAS [fc_top::row_of A IBIAS]

    # ------------------------------------------------------------------
    # base cell: its pins along gap E
    # ------------------------------------------------------------------
    fc_top::base_pin $base_cell VSS $bottom_rail cmfb
    set r [fc_top::row_of E VDD]
    fc_top::join_row VDD $r [list [fc_top::base_pin $base_cell VDD $r cmfb] $vdd] cmfb
    foreach net {VCM VCMS PHI1 PHI2} {
        set r [fc_top::row_of E $net]
        set c [dict get $margin_columns $net]
        fc_top::join_row $net $r [list [fc_top::base_pin $base_cell $net $r cmfb] $c] cmfb
        if {$net in {VCM VCMS}} {
            set top [expr {[lindex [fc_top::row_of G $net] 1] + 0.05}]
        } else {
            set top $block_y1
        }
        fc_top::add m3 $net [lindex $c 0] [expr {[lindex $r 0] - 0.05}] [lindex $c 1] $top cmfb
    }

    # ------------------------------------------------------------------
    # trunks of the left channel over the rows they join
    # ------------------------------------------------------------------
    set top_rail [fc_top::row $rows T VDD rail]
    foreach {net ends} [list PC [list [fc_top::row_of A PC] [fc_top::row_of G PC]] \
                             NB [list [fc_top::row_of A NB] [fc_top::row_of G NB]] \
                             NS [list [fc_top::row_of E NS] [fc_top::row_of G NS]] \
                             VDD [list [fc_top::row_of E VDD] $top_rail]] {
        set ys [concat {*}$ends]
        set trunk_x [{*}$left_trunk $net $core $plan]
        fc_top::add m3 $net [lindex $trunk_x 0] [expr {[tcl::mathfunc::min {*}$ys] - 0.05}] \
            [lindex $trunk_x 1] [expr {[tcl::mathfunc::max {*}$ys] + 0.05}] cmfb
    }

    # ------------------------------------------------------------------
    # checks, then paint
    # ------------------------------------------------------------------
    fc_top::bridge
    set found [fc_top::conflicts]
    if {[llength $found]} {
        error "routes too close on one layer:\n  [join [lrange $found 0 19] "\n  "]"
    }
    set cuts [fc_top::vias]
    set over_caps [fc_top::over [dict get $base_cell caps]]
    puts "fc_ota: routes over capacitors = [llength $over_caps]"
    if {[llength $over_caps]} {
        error "routes over the capacitors of $base:\n  [join [lrange $over_caps 0 19] "\n  "]"
    }

    cellname create fc_ota
    load fc_ota
    snap internal
    units microns
    addpath $layout_dir
    foreach cell $stack {
        lassign [dict get $places $cell] x0 y0
        layout::place $cell $x0 $y0
        puts [format "fc_ota: place %s = %.3f %.3f %.3f %.3f" $cell {*}[dict get $places $cell]]
    }
    layout::place $base $axis $base_top 180
    fc_top::placed $base [dict get $places $base]
    puts [format "fc_ota: place %s = %.3f %.3f %.3f %.3f" $base {*}[dict get $places $base]]
    puts [format "fc_ota: axis = %.3f" $axis]
    foreach cell $column {
        lassign [dict get $places $cell] x0 y0
        layout::place $cell $x0 $y0
        puts [format "fc_ota: column %s = %.3f %.3f %.3f %.3f" $cell {*}[dict get $places $cell]]
    }
    puts [format "fc_ota: column axis = %.3f" $column_axis]

    # rails: metal1 and via1 under the metal2 band
    foreach rail $rails {
        lassign $rail net x0 y0 x1 y1
        layout::rect m1 $x0 $y0 $x1 $y1
        layout::rect via1 [expr {$x0 + 0.1}] [expr {$y0 + 0.03}] [expr {$x1 - 0.1}] \
            [expr {$y1 - 0.03}]
    }

    # n-well bridging the two VDD cells, so that no well edge sits in their gap
    for {set i 1} {$i < [llength $stack]} {incr i} {
        set below [lindex $stack [expr {$i - 1}]]
        set above [lindex $stack $i]
        set wb [dict get $wells $below]
        if {$wb ne "p" && $wb eq [dict get $wells $above]} {
            lassign [dict get $places $below] - - - by1
            lassign [dict get $places $above] - ay0 - -
            set wx0 [expr {max([lindex [dict get $places $below] 0], \
                [lindex [dict get $places $above] 0]) - $nwell_over}]
            set wx1 [expr {min([lindex [dict get $places $below] 2], \
                [lindex [dict get $places $above] 2]) + $nwell_over}]
            layout::rect nwell $wx0 $by1 $wx1 $ay0
        }
    }
    fc_top::paint_all $cuts

    # ports in pin order
    set pin_order [dict get $sizes cells fc_ota ports]
    set edges [dict create]
    foreach net [dict get $ports left] {
        lassign [dict get $port_rows $net] y0 y1
        dict set edges $net [list 0 [expr {$y0 - 0.05}] $pad_w [expr {$y1 + 0.05}]]
    }
    foreach net {VINP VINN VSS} {
        lassign [dict get $port_rows $net] y0 y1
        dict set edges $net [list [expr {$block_x1 - $pad_w}] [expr {$y0 - 0.05}] $block_x1 \
            [expr {$y1 + 0.05}]]
    }
    foreach net {PHI1 PHI2} {
        lassign [dict get $margin_columns $net] x0 x1
        dict set edges $net [list $x0 [expr {$block_y1 - $pad_h}] $x1 $block_y1]
    }
    dict set edges VDD [list [expr {$axis - $strap_w / 2.0}] [expr {$block_y1 - $pad_h}] \
        [expr {$axis + $strap_w / 2.0}] $block_y1]
    foreach net {VOUTN VOUTP} {
        lassign [fc_top::spine $infos $places fc_ncascode $net] x0 x1
        dict set edges $net [list $x0 0 $x1 $pad_h]
    }
    set index 1
    foreach net $pin_order {
        if {![dict exists $edges $net]} { error "port $net has no place on the outline" }
        layout::pin $net m3 {*}[dict get $edges $net] $index
        incr index
    }

    # ------------------------------------------------------------------
    # write, then DRC and extraction of a flattened copy
    # ------------------------------------------------------------------
    load fc_ota
    select top cell
    lassign [box values] bx0 by0 bx1 by1
    set w [expr {$bx1 - $bx0}]
    set h [expr {$by1 - $by0}]
    # GDS before .mag: save renames the cell to the path it is given
    gds write [file join $gds_dir fc_ota.gds]
    save [file join $layout_dir fc_ota.mag]

    puts [format "fc_ota: outline = %.3f %.3f %.3f %.3f" $bx0 $by0 $bx1 $by1]
    puts [format "fc_ota: size = %.3f x %.3f um" $w $h]
    puts [format "fc_ota: area = %.1f um2" [expr {$w * $h}]]
    foreach {a b} $mirrored {
        puts [format "fc_ota: route %s %s = %.3f %.3f um" $a $b \
            [fc_top::route_length $a] [fc_top::route_length $b]]
    }
    foreach net {VINP VINN} {
        set length 0.0
        foreach s $fc_top::shapes {
            lassign $s layer n x0 y0 x1 y1 group
            if {$n eq $net && $group eq "input"} {
                set length [expr {$length + max($x1 - $x0, $y1 - $y0)}]
            }
        }
        dict set input_length $net $length
    }
    puts [format "fc_ota: route VINP VINN = %.3f %.3f um" \
        [dict get $input_length VINP] [dict get $input_length VINN]]
    foreach {a b} $column_mirrored {
        puts [format "fc_ota: route %s %s = %.3f %.3f um" $a $b \
            [fc_top::route_length $a column] [fc_top::route_length $b column]]
    }

    load [file join $layout_dir fc_ota]
    select top cell
    flatten fc_ota_flat
    puts "fc_ota: magic_drc_errors = [fc_top::drc_count fc_ota_flat]"

    set ext_dir [file join /tmp fc_ota_extract_[pid]]
    file delete -force $ext_dir
    file mkdir $ext_dir
    set here [pwd]
    cd $ext_dir
    load fc_ota_flat
    extract all
    ext2spice lvs
    ext2spice -o fc_ota_flat.spice
    cd $here
    set devices [fc_top::spice_devices [file join $ext_dir fc_ota_flat.spice]]
    set want [fc_top::expected $sizes]
    lassign [fc_top::compare $devices $want] problems found
    puts "fc_ota: expected devices = [dict size $want]"
    foreach name [lsort -dictionary [dict keys $found]] {
        puts "fc_ota: extracted $name = [dict get $found $name] units"
    }
    foreach problem $problems { puts "fc_ota: extract: $problem" }
    puts "fc_ota: extract_mismatches = [llength $problems]"
    file delete -force $ext_dir
} message]} {
    puts "fc_ota: error: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
