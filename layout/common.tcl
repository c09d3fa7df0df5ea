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
# units are microns. The type is p for a PMOS cell, n for an NMOS one.
proc layout::measure {cell nf {type p}} {
    set saved [units]
    load $cell
    units microns
    select top cell
    set all [box values]
    set m [dict create]
    dict set m core [bbox_of ${type}diff,${type}dc,${type}fetlvt,poly,pc $all]
    dict set m diff [bbox_of ${type}diff,${type}dc,${type}fetlvt $all]
    lassign [bbox_of ${type}dc $all] cx0 cy0 cx1 cy1
    # strip centres from the outer edges and the width of one strip
    # Measure the first strip in a window 0.2 um wide, wider than a contact (0.17 um) and
    # narrower than the strip pitch.
    lassign [bbox_of ${type}dc [list $cx0 $cy0 [expr {$cx0 + 0.2}] $cy1]] s0x0 - s0x1 -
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

# Magic's full DRC count of the cell in the window
proc layout::drc_count {} {
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    return [drc list count total]
}

# flat copy of a drawn cell, written as GDS and .mag, with its size, area and DRC count
# Flatten, so that the .mag and the GDS stand alone, and write the GDS first: save
# renames the cell to the path it is given.
proc layout::write_flat {draw cell root} {
    load $draw
    select top cell
    flatten $cell
    load $cell
    units microns
    gds write [file join $root build sky130 gds $cell.gds]
    save [file join $root build sky130 layout $cell.mag]

    select top cell
    lassign [box values] bx0 by0 bx1 by1
    set w [expr {$bx1 - $bx0}]
    set h [expr {$by1 - $by0}]
    puts [format "%s: size = %.3f x %.3f um" $cell $w $h]
    puts [format "%s: area = %.1f um2" $cell [expr {$w * $h}]]
    puts "$cell: magic_drc_errors = [drc_count]"
}

# shapes of two nets on one layer that touch or come nearer than its spacing
# Magic's DRC does not see two nets drawn onto each other, so a generator records its
# wires as {layer net x0 y0 x1 y1 ...} and compares every pair on one layer.
proc layout::net_conflicts {shapes space} {
    set found {}
    set n [llength $shapes]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $shapes $i] la na ax0 ay0 ax1 ay1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $shapes $j] lb nb bx0 by0 bx1 by1
            if {$la ne $lb || $na eq $nb} { continue }
            set s [dict get $space $la]
            set dx [expr {max($ax0 - $bx1, $bx0 - $ax1)}]
            set dy [expr {max($ay0 - $by1, $by0 - $ay1)}]
            if {$dx < $s - 1e-6 && $dy < $s - 1e-6} {
                lappend found "$la $na {$ax0 $ay0 $ax1 $ay1} and $nb {$bx0 $by0 $bx1 $by1}"
            }
        }
    }
    return $found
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

# ----------------------------------------------------------------------------
# tap ring of either type
# ----------------------------------------------------------------------------

# one straight tap bar: tap, li and metal1, with a contact row "in" from its long edges
# The contact row stops "stop" short of both ends, so that the corner contacts of two
# bars that meet keep mcon.2 (0.19) and licon.2 (0.17) from each other.
proc layout::tap_bar {x0 y0 x1 y1 in stop type} {
    foreach layer [list [dict get {n nsd p psd} $type] li m1] {
        rect $layer $x0 $y0 $x1 $y1
    }
    if {$x1 - $x0 > $y1 - $y0} {
        set c [list [expr {$x0 + $stop}] [expr {$y0 + $in}] \
                    [expr {$x1 - $stop}] [expr {$y1 - $in}]]
    } else {
        set c [list [expr {$x0 + $in}] [expr {$y0 + $stop}] \
                    [expr {$x1 - $in}] [expr {$y1 - $stop}]]
    }
    rect [dict get {n nsc p psc} $type] {*}$c
    rect mcon {*}$c
}

# closed tap ring of width w, n-tap for type n and p-tap for type p
proc layout::tap_ring {x0 y0 x1 y1 w in stop type} {
    tap_bar $x0 $y0 $x1 [expr {$y0 + $w}] $in $stop $type           ;# bottom
    tap_bar $x0 [expr {$y1 - $w}] $x1 $y1 $in $stop $type           ;# top
    tap_bar $x0 $y0 [expr {$x0 + $w}] $y1 $in $stop $type           ;# left
    tap_bar [expr {$x1 - $w}] $y0 $x1 $y1 $in $stop $type           ;# right
}

# ----------------------------------------------------------------------------
# matched rows: pattern
# ----------------------------------------------------------------------------

# A block is a set of rows of one unit cell. Each row is mirrored about the block's axis:
# its left half, read from the axis outwards, holds pair slots (P) and units of
# self-symmetric devices, and its right half repeats the left with the pair swapped.

# count split over the rows, symmetric about the middle row
# An odd remainder puts one in the middle row; the rest go to rows r and rows-1-r alike,
# the pair of rows taken in turn through nextvar so that several devices share them out.
proc layout::spread {count rows nextvar what} {
    upvar $nextvar next
    set per   [lrepeat $rows [expr {$count / $rows}]]
    set extra [expr {$count % $rows}]
    if {$extra % 2} {
        if {$rows % 2 == 0} {
            error "$what: $count units do not spread symmetrically over $rows rows\
                   (an odd count needs an odd number of rows)"
        }
        set middle [expr {$rows / 2}]
        lset per $middle [expr {[lindex $per $middle] + 1}]
        incr extra -1
    }
    set pairs [expr {$rows / 2}]
    while {$extra > 0} {
        set r [expr {$next % $pairs}]
        incr next
        foreach i [list $r [expr {$rows - 1 - $r}]] {
            lset per $i [expr {[lindex $per $i] + 1}]
        }
        incr extra -2
    }
    return $per
}

# left halves of a block's rows, padded with dummies (D) to one length
#   block   rows R, pair {A B} or none, centre (a device, D or empty), inner, spread, ends
#   counts  units of each device
# Inner devices sit next to the axis, spread devices among the pair slots, end devices at
# the outer ends.
proc layout::halves {block counts} {
    foreach key {inner spread ends} {
        if {![dict exists $block $key]} { dict set block $key {} }
    }
    set rows   [dict get $block rows]
    set centre [dict get $block centre]
    set pair {}
    if {[dict exists $block pair]} { set pair [dict get $block pair] }
    set na 0
    if {$pair ne ""} {
        lassign $pair a b
        set na [dict get $counts $a]
        set nb [dict get $counts $b]
        if {$na != $nb} {
            error "$a has $na units and $b has $nb: a mirrored pair needs equal counts"
        }
    }
    set next 0
    set per [dict create P [spread $na $rows next [join $pair /]]]
    set listed [concat [dict get $block inner] [dict get $block spread] [dict get $block ends]]
    if {$centre ni [list "" D] && $centre ni $listed} {
        if {[dict get $counts $centre] != $rows} {
            error "$centre: [dict get $counts $centre] units, but it only fills the centre\
                   slot of $rows rows"
        }
    }
    foreach device $listed {
        set n [dict get $counts $device]
        if {$device eq $centre} { set n [expr {$n - $rows}] }
        if {$n < 0 || $n % 2} {
            error "$device: $n units beside the axis cannot be mirrored\
                   (one unit each side, so the count must be even)"
        }
        dict set per $device [spread [expr {$n / 2}] $rows next $device]
    }

    set halves {}
    for {set r 0} {$r < $rows} {incr r} {
        set half {}
        foreach device [dict get $block inner] {
            lappend half {*}[lrepeat [lindex [dict get $per $device] $r] $device]
        }
        set among {}
        foreach device [dict get $block spread] {
            lappend among {*}[lrepeat [lindex [dict get $per $device] $r] $device]
        }
        set np    [lindex [dict get $per P] $r]
        set ns    [llength $among]
        set total [expr {$np + $ns}]
        set k 0
        for {set i 0} {$i < $total} {incr i} {
            if {($i + 1) * $ns / $total > $i * $ns / $total} {
                lappend half [lindex $among $k]
                incr k
            } else {
                lappend half P
            }
        }
        foreach device [dict get $block ends] {
            lappend half {*}[lrepeat [lindex [dict get $per $device] $r] $device]
        }
        lappend halves $half
    }

    # dummies pad the shorter rows at their outer ends
    set length 0
    foreach half $halves { set length [expr {max($length, [llength $half])}] }
    set padded {}
    foreach half $halves {
        lappend padded [concat $half [lrepeat [expr {$length - [llength $half]}] D]]
    }
    return $padded
}

# distance of left-half slot i from the axis: in units with a centre slot, else in half
# units
proc layout::slot_weight {i centred} {
    return [expr {$centred ? $i + 1 : 2 * $i + 1}]
}

# subset of weights with the given sum, as indices, or empty
proc layout::subset_sum {weights target} {
    set reach [dict create 0 {}]
    set i 0
    foreach w $weights {
        dict for {sum chosen} $reach {
            set s [expr {$sum + $w}]
            if {$s <= $target && ![dict exists $reach $s]} {
                dict set reach $s [concat $chosen $i]
            }
        }
        if {[dict exists $reach $target]} { return [dict get $reach $target] }
        incr i
    }
    return {}
}

# letters A and B on the pair slots, so that both devices of the pair have their centroid
# on the axis
#   movable  devices whose units may trade places with a pair slot to fix the parity
# Start from A B B A along each row (B A A B on odd rows), then swap or flip slots while
# that narrows the difference, and solve the subset sum only if it does not reach zero.
proc layout::balance {halves centred movable what} {
    set slots {}
    set total 0
    for {set r 0} {$r < [llength $halves]} {incr r} {
        set half [lindex $halves $r]
        for {set i 0} {$i < [llength $half]} {incr i} {
            if {[lindex $half $i] eq "P"} {
                lappend slots [list $r $i]
                incr total [slot_weight $i $centred]
            }
        }
    }

    # an odd sum of distances cannot be split in two; move one pair slot by one unit
    if {$total % 2} {
        set fixed 0
        if {$centred} {
            foreach slot $slots {
                lassign $slot r i
                set half [lindex $halves $r]
                foreach j [list [expr {$i + 1}] [expr {$i - 1}]] {
                    if {$j < 0 || $j >= [llength $half]} { continue }
                    set other [lindex $half $j]
                    if {$other ne "P" && ($other eq "D" || $other in $movable)} {
                        lset half $j P
                        lset half $i $other
                        lset halves $r $half
                        set fixed 1
                        break
                    }
                }
                if {$fixed} { break }
            }
        }
        if {!$fixed} {
            set why "rows without a centre slot need an even count"
            if {$centred} { set why "no unit beside a pair slot can move" }
            error "$what: the distances of the pair's [llength $slots] slots from the axis\
                   sum to an odd number, so the pair cannot be balanced ($why)"
        }
        return [balance $halves $centred $movable $what]
    }

    set letters {}
    set weights {}
    set diff 0
    set k 0
    set row -1
    foreach slot $slots {
        lassign $slot r i
        if {$r != $row} { set row $r; set k 0 }
        set letter [lindex {A B B A} [expr {($k + 2 * ($r % 2)) % 4}]]
        set w [slot_weight $i $centred]
        lappend letters $letter
        lappend weights $w
        incr diff [expr {$letter eq "A" ? $w : -$w}]
        incr k
    }

    # each step takes the swap of an A with a B, or the flip of one slot, that leaves the
    # smallest difference
    set n [llength $slots]
    while {$diff != 0} {
        set best [expr {abs($diff)}]
        set move {}
        for {set p 0} {$p < $n} {incr p} {
            set wp [lindex $weights $p]
            set sign [expr {[lindex $letters $p] eq "A" ? 1 : -1}]
            set left [expr {abs($diff - 2 * $sign * $wp)}]
            if {$left < $best} { set best $left; set move [list $p] }
            if {$sign < 0} { continue }
            for {set q 0} {$q < $n} {incr q} {
                if {[lindex $letters $q] ne "B"} { continue }
                set left [expr {abs($diff - 2 * ($wp - [lindex $weights $q]))}]
                if {$left < $best} { set best $left; set move [list $p $q] }
            }
        }
        if {$move eq ""} { break }
        foreach p $move {
            set w [lindex $weights $p]
            if {[lindex $letters $p] eq "A"} {
                lset letters $p B
                incr diff [expr {-2 * $w}]
            } else {
                lset letters $p A
                incr diff [expr {2 * $w}]
            }
        }
    }
    if {$diff != 0} {
        set sum 0
        foreach w $weights { incr sum $w }
        set chosen [subset_sum $weights [expr {$sum / 2}]]
        if {$chosen eq ""} {
            error "$what: no split of the pair slots puts both centroids on the axis"
        }
        set letters [lrepeat $n B]
        foreach p $chosen { lset letters $p A }
    }

    foreach slot $slots letter $letters {
        lassign $slot r i
        lset halves $r $i $letter
    }
    return $halves
}

# whole rows of device names from balanced halves, with dummies at both ends
proc layout::mirror_rows {halves pair centre dummies} {
    lassign $pair a b
    set ends [lrepeat $dummies D]
    set rows {}
    foreach half $halves {
        set left  [lmap x [lreverse $half] {
            expr {$x eq "A" ? $a : ($x eq "B" ? $b : $x)}
        }]
        set right [lmap x $half {
            expr {$x eq "A" ? $b : ($x eq "B" ? $a : $x)}
        }]
        set row [concat $ends $left]
        if {$centre ne ""} { lappend row $centre }
        lappend rows [concat $row $right $ends]
    }
    return $rows
}

# ----------------------------------------------------------------------------
# matched rows: drawing
# ----------------------------------------------------------------------------

# unit cell of a row: gate contacts on top only, no guard ring (one ring surrounds the group)
proc layout::unit_cell {device finger_w l nf type} {
    set name [device $device [list w $finger_w l $l nf $nf m 1 \
        guard 0 topc 1 botc 0 viasrc 100 viadrn 100 viagate 100]]
    return [dict merge [dict create cell $name nf $nf type $type] [measure $name $nf $type]]
}

# tracks of the given nets stacked from y0 upwards, h high and gap apart
proc layout::stack {nets y0 h gap} {
    set tracks [dict create]
    set y $y0
    foreach net $nets {
        dict set tracks $net [list [grid $y] [grid [expr {$y + $h}]]]
        set y [expr {$y + $h + $gap}]
    }
    return $tracks
}

# nets of one unit: gate, and source or drain for each strip
# Even strips, the outer ones included, take the source and odd strips the drain; a dummy
# (D) takes the rail throughout.
proc layout::unit_nets {name nets rail nf} {
    if {$name eq "D"} {
        return [list $rail [lrepeat [expr {$nf + 1}] $rail]]
    }
    set strips {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend strips [dict get $nets $name [expr {$j % 2 ? "d" : "s"}]]
    }
    return [list [dict get $nets $name g] $strips]
}

# rail first, then the other nets in name order
proc layout::net_order {nets rail} {
    set others [lsort -unique [lsearch -all -inline -not -exact $nets $rail]]
    if {$rail in $nets} { return [concat [list $rail] $others] }
    return $others
}

# one block's row: units placed, then its gate channel and source/drain tracks
#   x_left  left edge of the first unit's core, y_core bottom edge of the row's cores
# Returns the placed units, the row's tracks (each {net y0 y1}) and the top of its gate
# channel.
proc layout::draw_row {names kind nets rail x_left pitch y_core plan} {
    dict with plan {}
    lassign [dict get $kind core] cx0 cy0 cx1 cy1
    set nf [dict get $kind nf]
    set oy [expr {$y_core - $cy0}]
    set g  [expr {$oy + [dict get $kind gate_y]}]
    lassign [dict get $kind sd_y] sy0 sy1
    set sy0 [expr {$oy + $sy0}]
    set sy1 [expr {$oy + $sy1}]

    # units
    set units {}
    set gate_nets {}
    set sd_nets {}
    set x $x_left
    foreach name $names {
        set ox [expr {$x - $cx0}]
        place [dict get $kind cell] $ox $oy
        lassign [unit_nets $name $nets $rail $nf] gate strips
        set sd_x {}
        foreach sx [dict get $kind sd_x] { lappend sd_x [expr {$ox + $sx}] }
        lassign [dict get $kind pad_x] px0 px1
        lappend units [dict create name $name gate $gate strips $strips sd_x $sd_x \
            pad_x [list [expr {$ox + $px0}] [expr {$ox + $px1}]] \
            x [expr {$ox + ($cx0 + $cx1) / 2.0}] y [expr {$oy + ($cy0 + $cy1) / 2.0}]]
        lappend gate_nets $gate
        lappend sd_nets {*}$strips
        set x [expr {$x + $pitch}]
    }

    # gate channel above the row: signal tracks nearest the bars, the rail's last
    set gate_nets [lreverse [net_order $gate_nets $rail]]
    set gate_tracks [stack $gate_nets [expr {$g + $bar_h / 2 + $chan_gap}] \
        $gate_track_h $chan_gap]
    set top [expr {[lindex [dict get $gate_tracks [lindex $gate_nets end]] 1] + $chan_gap}]

    # source/drain tracks over the strips
    set sd_nets [net_order $sd_nets $rail]
    set k [llength $sd_nets]
    set free [expr {$sy1 - $sy0 - 2 * $sd_margin - ($k - 1) * $sd_gap}]
    set h [expr {floor($free / $k / 0.005) * 0.005}]
    if {$h < $sd_track_min} {
        error "a row with $k source/drain nets leaves tracks of $h um,\
               below sd_track_min = $sd_track_min um"
    }
    set sd_tracks [stack $sd_nets [expr {$sy0 + $sd_margin}] $h $sd_gap]

    # gate bars and stubs, the stub at the left end of each bar
    foreach unit $units {
        lassign [dict get $unit pad_x] px0 px1
        rect m1 $px0 [expr {$g - $bar_h / 2}] $px1 [expr {$g + $bar_h / 2}]
        lassign [dict get $gate_tracks [dict get $unit gate]] ty0 ty1
        set sx1 [expr {$px0 + $stub_w}]
        rect m1 $px0 $g $sx1 $ty1
        via1 $px0 $ty0 $sx1 $ty1
    }

    # strips onto their tracks
    foreach unit $units {
        foreach sx [dict get $unit sd_x] net [dict get $unit strips] {
            lassign [dict get $sd_tracks $net] ty0 ty1
            via1 [expr {$sx - $via1_w / 2}] $ty0 [expr {$sx + $via1_w / 2}] $ty1
        }
    }

    set tracks {}
    dict for {net ty} $gate_tracks { lappend tracks [concat $net $ty] }
    dict for {net ty} $sd_tracks   { lappend tracks [concat $net $ty] }
    return [dict create units $units tracks $tracks top $top]
}

# matched rows of a group in a tap ring, origin at the ring's outer lower left corner
#   blocks  list of {kind K rows {{name ...} ...}}, bottom block first, K from unit_cell
#   nets    device -> {d NET g NET s NET}
#   rail    net of the ring, of the dummies and of every body
#   pairs   {A B} device pairs, whose nets take mirrored spines
#   type    p for PMOS rows (n-tap ring, n-well), n for NMOS rows (p-tap ring)
# Every row is centred on one vertical axis. The metal2 tracks run across the whole ring,
# and each net but the rail has a metal3 spine from bottom to top with a via2 on each of
# its tracks. Returns the ring's width and height, the axis, the rows' centre lines and
# the placed units.
proc layout::draw_rows {blocks nets rail pairs type plan} {
    dict with plan {}

    # pitches and the widest row
    set widest 0
    set shaped {}
    foreach block $blocks {
        set kind [dict get $block kind]
        lassign [dict get $kind core] cx0 - cx1 -
        set pitch [expr {ceil(($cx1 - $cx0 + $unit_gap) / 0.01 - 1e-6) * 0.01}]
        set n [llength [lindex [dict get $block rows] 0]]
        foreach row [dict get $block rows] {
            if {[llength $row] != $n} { error "rows of one block differ in length" }
        }
        set length [expr {$n * $pitch - $unit_gap}]
        set widest [expr {max($widest, $length)}]
        lappend shaped [dict merge $block [dict create pitch $pitch length $length]]
    }
    set width [grid [expr {2 * ($ring_w + $ring_gap) + $widest}]]
    set axis  [expr {$width / 2.0}]

    # rows, bottom up
    set units {}
    set tracks {}
    set lines {}
    # a tap bar across the ring after each row listed in a block's taps_after
    set tap [expr {$type eq "p" ? "n" : "p"}]
    set y [expr {$ring_w + $ring_gap}]
    foreach block $shaped {
        set x_left [grid [expr {$axis - [dict get $block length] / 2.0}]]
        set taps_after {}
        if {[dict exists $block taps_after]} { set taps_after [dict get $block taps_after] }
        set index 1
        foreach names [dict get $block rows] {
            set row [draw_row $names [dict get $block kind] $nets $rail $x_left \
                [dict get $block pitch] $y $plan]
            lappend units {*}[dict get $row units]
            lappend tracks {*}[dict get $row tracks]
            lappend lines [dict get [lindex [dict get $row units] 0] y]
            set y [grid [dict get $row top]]
            if {$index in $taps_after} {
                tap_bar 0 $y $width [expr {$y + $ring_w}] $ring_in $ring_stop $tap
                set y [grid [expr {$y + $ring_w + $ring_gap}]]
            }
            incr index
        }
    }
    set height [grid [expr {$y + $ring_gap + $ring_w}]]

    # ring and well
    tap_ring 0 0 $width $height $ring_w $ring_in $ring_stop $tap
    if {$type eq "p"} {
        rect nwell -$nwell_over -$nwell_over \
            [expr {$width + $nwell_over}] [expr {$height + $nwell_over}]
    }

    # tracks across the ring, the rail's onto it at both sides
    set c [expr {$ring_w / 2}]
    foreach track $tracks {
        lassign $track net ty0 ty1
        rect m2 0 $ty0 $width $ty1
        if {$net eq $rail} {
            via1 [expr {$c - $via1_w / 2}] $ty0 [expr {$c + $via1_w / 2}] $ty1
            via1 [expr {$width - $c - $via1_w / 2}] $ty0 \
                 [expr {$width - $c + $via1_w / 2}] $ty1
        }
    }

    # spines: the nets of each pair side by side at the same depth, left and right
    # A net met again (a diode's gate after its drain, a booster's nets) keeps the spine it
    # has, so that no net gets two.
    set sides {}
    foreach pair $pairs {
        lassign $pair a b
        foreach pin {d s g} {
            set na [dict get $nets $a $pin]
            set nb [dict get $nets $b $pin]
            if {$na eq $rail || $nb eq $rail || $na eq $nb} { continue }
            if {$na ni $sides && $nb ni $sides} { lappend sides $na $nb }
        }
    }
    foreach track $tracks {
        set net [lindex $track 0]
        if {$net ne $rail && $net ni $sides} { lappend sides $net }
    }
    set spines [dict create]
    set pitch [expr {$spine_w + $spine_gap}]
    set i 0
    foreach net $sides {
        set depth [expr {$i / 2}]
        if {$i % 2 == 0} {
            set x0 [expr {$spine_edge + $depth * $pitch}]
        } else {
            set x0 [expr {$width - $spine_edge - $depth * $pitch - $spine_w}]
        }
        set x1 [expr {$x0 + $spine_w}]
        dict set spines $net [list $x0 $x1]
        rect m3 $x0 0 $x1 $height
        foreach track $tracks {
            lassign $track tnet ty0 ty1
            if {$tnet eq $net} { via2 [expr {$x0 + 0.05}] $ty0 [expr {$x1 - 0.05}] $ty1 }
        }
        incr i
    }

    # pins: the rail on the ring's left side, every other net at the top of its spine
    set index 1
    pin $rail m1 0 [expr {($height - $ring_w) / 2}] $ring_w [expr {($height + $ring_w) / 2}] $index
    dict for {net x} $spines {
        incr index
        pin $net m3 [lindex $x 0] [expr {$height - $ring_w}] [lindex $x 1] $height $index
    }

    return [dict create width $width height $height axis $axis lines $lines units $units]
}
