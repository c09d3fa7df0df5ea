# ----------------------------------------------------------------------------
# fc_ota.tcl    matched device groups of fc_ota, Magic
# ----------------------------------------------------------------------------

set root [pwd]
if {[info script] ne ""} {
    set root [file dirname [file dirname [file normalize [info script]]]]
}

namespace eval fc_ota {}

# ----------------------------------------------------------------------------
# plan
# ----------------------------------------------------------------------------

set plan {
    unit_gap        0.5
    ring_w          0.41
    ring_in         0.12
    ring_stop       0.61
    ring_gap        0.6
    nwell_over      0.18
    bar_h           0.23
    stub_w          0.3
    chan_gap        0.3
    gate_track_h    0.4
    sd_margin       0.1
    sd_gap          0.2
    sd_track_min    0.3
    via1_w          0.26
    spine_w         0.5
    spine_gap       0.4
    spine_edge      0.1
    dummies_per_end 1
    groups {
        fc_psource  {{rows 5 pair {M7 M8} centre MT1 spread MT1 ends {MB0 MB1 MB2 MGL5 MGL6}
                      taps_after {2 3}}}
        fc_nsink    {{rows 1 pair {M3 M4} centre D inner MC5}}
        fc_pcascode {{rows 3 pair {M9 M10} centre MT2 spread MT2 unit_nf 2}}
        fc_ncascode {{rows 1 pair {M5 M6} centre D unit_nf 2}
                     {rows 1 pair {MG5 MG6} centre D unit_nf 2}}
        fc_cmfbn    {{rows 2 pair {MC1 MC2} centre {} unit_nf 2}
                     {rows 1 centre MN0 inner MNC ends MC0}}
        fc_cmfbp    {{rows 1 pair {MC3 MC4} centre MC6 spread MC6 unit_nf 2}
                     {rows 1 centre MPC}}
    }
}
# unit_gap         diffusion to diffusion between neighbouring units in a row (difftap.3, 0.27)
# ring_w           width of the tap ring: tap, li and metal1
# ring_in          tap around the ring's 0.17 contact row, each side (licon.7, 0.12)
# ring_stop        contact rows stop this far from each end of a ring side (mcon.2 0.19 and
#                  licon.2 0.17 between the corner contacts of two sides)
# ring_gap         from the ring's tap to the nearest device diffusion or poly (difftap.3, 0.27)
# nwell_over       n-well beyond the ring's n-tap (diff/tap.10, 0.18)
# bar_h            metal1 bar over a unit's gate contacts, as high as the kit's 0.23 pads
#                  (met1.2, 0.14, to the strips of an nfet unit 0.16 below the pads)
# stub_w           metal1 stub from a gate bar to its gate track (holds a 0.26 via1)
# chan_gap         metal1 and metal2 space in a gate channel (met1.2 and met2.2, 0.14)
# gate_track_h     height of a metal2 gate track (holds a via1, 0.26, and a via2, 0.28)
# sd_margin        metal2 tracks inside the ends of the source/drain strips
# sd_gap           space between the metal2 source/drain tracks of a row (met2.2, 0.14)
# sd_track_min     least height of a source/drain track (via2 area 0.28)
# via1_w           via1 on a strip (Magic's least via1 area, 0.26)
# spine_w          metal3 spine, a via2 and 0.05 of metal3 each side (met3.4, 0.025)
# spine_gap        between spines (met3.2, 0.3)
# spine_edge       from the ring's outer edge to the first spine
# dummies_per_end  dummy units at each end of every row
# groups           per group cell, its blocks from bottom to top: rows, the mirrored pair
#                  (none in a block of self-symmetric devices), the device or dummy (D) on
#                  the centre slot, devices next to the axis (inner), among the pair
#                  (spread) and at the row ends (ends), the fingers of a unit (unit_nf)
#                  where sizes.tcl gives none or its unit is cut smaller, and the rows
#                  followed by a tap bar (taps_after), which keep every diffusion within
#                  15 um of a tap (LU.3) and stand symmetric about the middle row
# fc_cmfbp cuts the single 10-finger units of MC3, MC4 and MC6 into 2-finger units,
# since one unit each leaves the pair no common centroid.

# ----------------------------------------------------------------------------
# units from sizes.tcl
# ----------------------------------------------------------------------------

# mirrored pair of a block, empty for a block of self-symmetric devices only
proc fc_ota::pair_of {group block} {
    if {![dict exists $block pair]} { return {} }
    set pair [dict get $block pair]
    if {[llength $pair] != 2} { error "$group: pair {$pair} does not name two devices" }
    return $pair
}

# unit of one device: the unit of sizes.tcl, cut into units of unit_nf fingers where the
# plan gives unit_nf, else unit_nf fingers of w/nf
proc fc_ota::unit {name device unit_nf} {
    foreach key {model w l nf} {
        if {![dict exists $device $key]} { error "$name: no $key in sizes.tcl" }
    }
    set w  [dict get $device w]
    set nf [dict get $device nf]
    if {[dict exists $device unit]} {
        set finger_w [dict get $device unit finger_w]
        set units    [dict get $device units]
        set given    [dict get $device unit nf]
        if {$unit_nf ne "" && $unit_nf ne $given} {
            foreach {key value} [list units $units "unit nf" $given unit_nf $unit_nf] {
                if {![string is integer -strict $value] || $value < 1} {
                    error "$name: $key = $value is not a positive whole number"
                }
            }
            if {$given % $unit_nf != 0} {
                error "$name: a unit of $given fingers in sizes.tcl does not split into\
                       units of $unit_nf fingers"
            }
            set units [expr {$units * $given / $unit_nf}]
        } else {
            set unit_nf $given
        }
    } else {
        if {$unit_nf eq ""} { error "$name: no unit in sizes.tcl and no unit_nf in the plan" }
        if {$nf % $unit_nf != 0} {
            error "$name: nf = $nf is not a whole number of $unit_nf-finger units"
        }
        set finger_w [expr {double($w) / $nf}]
        set units    [expr {$nf / $unit_nf}]
    }
    foreach {key value} [list units $units unit_nf $unit_nf] {
        if {![string is integer -strict $value] || $value < 1} {
            error "$name: $key = $value is not a positive whole number"
        }
    }
    if {$units * $unit_nf != $nf} {
        error "$name: nf = $nf is not units * unit nf = $units * $unit_nf"
    }
    if {abs($units * $unit_nf * $finger_w - $w) > 1e-6} {
        error "$name: w = $w is not units * nf * finger_w = $units * $unit_nf * $finger_w"
    }
    if {abs($finger_w / 0.005 - round($finger_w / 0.005)) > 1e-6} {
        error "$name: finger width $finger_w um is off the 5 nm grid"
    }
    if {$unit_nf % 2 != 0} {
        error "$name: a unit of $unit_nf fingers puts a drain at one end; the strip plan\
               wants an even finger count (sources outside)"
    }
    return [dict create model [dict get $device model] finger_w [layout::grid $finger_w] \
        nf $unit_nf l [dict get $device l] units $units]
}

# devices of a block, with the unit they share
proc fc_ota::block_devices {group block} {
    set names [pair_of $group $block]
    foreach key {centre inner spread ends} {
        if {[dict exists $block $key]} {
            foreach name [dict get $block $key] {
                if {$name ne "D" && $name ni $names} { lappend names $name }
            }
        }
    }
    return $names
}

# ----------------------------------------------------------------------------
# pattern of each group
# ----------------------------------------------------------------------------

# units, nets and balanced rows of a group's blocks
proc fc_ota::pattern {group blocks devices dummies} {
    set shaped {}
    set nets   [dict create]
    set rails  {}
    set types  {}
    foreach block $blocks {
        set unit_nf [expr {[dict exists $block unit_nf] ? [dict get $block unit_nf] : ""}]
        set counts [dict create]
        set shared {}
        foreach name [block_devices $group $block] {
            if {![dict exists $devices $name]} { error "$group: $name is not in sizes.tcl" }
            set device [dict get $devices $name]
            set unit [unit $name $device $unit_nf]
            set key [list [dict get $unit model] [dict get $unit finger_w] \
                [dict get $unit nf] [dict get $unit l]]
            if {$shared eq ""} {
                set shared $key
            } elseif {$key ne $shared} {
                error "$group: $name has the unit {$key}, but its block's unit is {$shared}"
            }
            dict set counts $name [dict get $unit units]
            foreach pin {d g s b} {
                if {![dict exists $device $pin]} { error "$group: $name has no net $pin" }
            }
            dict set nets $name [dict filter $device key d g s]
            lappend rails [dict get $device b]
            lappend types [string index [dict get $unit model] 0]
        }
        set centre [dict get $block centre]
        set movable [expr {[dict exists $block spread] ? [dict get $block spread] : {}}]
        set pair [pair_of $group $block]
        set halves [layout::halves $block $counts]
        set halves [layout::balance $halves [expr {$centre ne ""}] $movable \
            "$group: [join $pair /]"]
        set taps_after {}
        if {[dict exists $block taps_after]} { set taps_after [dict get $block taps_after] }
        lappend shaped [dict create unit $shared counts $counts pair $pair \
            rows [layout::mirror_rows $halves $pair $centre $dummies] \
            taps_after $taps_after]
    }
    set rails [lsort -unique $rails]
    set types [lsort -unique $types]
    if {[llength $rails] != 1} { error "$group: bodies on several nets ($rails)" }
    if {[llength $types] != 1 || $types ni {n p}} {
        error "$group: devices of more than one polarity ($types)"
    }
    return [dict create blocks $shaped nets $nets rail $rails type $types]
}

# ----------------------------------------------------------------------------
# drawing, writing and DRC of each group
# ----------------------------------------------------------------------------

# centroid of each device's units, um
proc fc_ota::centroids {units} {
    set sums [dict create]
    foreach unit $units {
        set name [dict get $unit name]
        if {$name eq "D"} { continue }
        if {![dict exists $sums $name]} { dict set sums $name {0 0 0} }
        lassign [dict get $sums $name] n sx sy
        dict set sums $name [list [expr {$n + 1}] [expr {$sx + [dict get $unit x]}] \
            [expr {$sy + [dict get $unit y]}]]
    }
    set result [dict create]
    dict for {name s} $sums {
        lassign $s n sx sy
        dict set result $name [list [expr {$sx / $n}] [expr {$sy / $n}]]
    }
    return $result
}

# one group: rows, centroid check, flattened cell and its DRC
proc fc_ota::draw {group shape geometry root} {
    cellname create ${group}_draw
    load ${group}_draw

    # snap internal changes the units as well, so microns are set again after it
    snap internal
    units microns
    set pairs {}
    foreach block [dict get $shape blocks] {
        if {[dict get $block pair] ne ""} { lappend pairs [dict get $block pair] }
    }
    set drawn [layout::draw_rows [dict get $shape blocks] [dict get $shape nets] \
        [dict get $shape rail] $pairs [dict get $shape type] $geometry]

    # centroids on the axis, the pair's together
    set axis [dict get $drawn axis]
    set middle 0
    foreach line [dict get $drawn lines] { set middle [expr {$middle + $line}] }
    set middle [expr {$middle / [llength [dict get $drawn lines]]}]
    puts [format "%s: axis = %.4f %.4f" $group $axis $middle]
    set found [centroids [dict get $drawn units]]
    dict for {name xy} $found {
        puts [format "%s: centroid %s = %.4f %.4f" $group $name {*}$xy]
    }
    foreach block [dict get $shape blocks] {
        if {[dict get $block pair] ne ""} {
            lassign [dict get $block pair] a b
            lassign [dict get $found $a] ax ay
            lassign [dict get $found $b] bx by
            if {abs($ax - $bx) > 1e-6 || abs($ay - $by) > 1e-6} {
                error "$group: centroids of $a and $b differ"
            }
        }
        foreach name [dict keys [dict get $block counts]] {
            if {abs([lindex [dict get $found $name] 0] - $axis) > 1e-6} {
                error "$group: centroid of $name is off the axis"
            }
        }
    }

    layout::write_flat ${group}_draw $group $root
}

# ----------------------------------------------------------------------------
# groups
# ----------------------------------------------------------------------------

if {[catch {
    source [file join $root layout common.tcl]
    source [file join $root design sky130 fc sizes.tcl]
    set devices  [dict get $sizes cells fc_ota devices]
    set geometry [dict remove $plan groups]
    file mkdir [file join $root build sky130 layout] [file join $root build sky130 gds]

    # patterns and unit cells first: the kit's generators draw wrongly in micron units
    set shapes [dict create]
    dict for {group blocks} [dict get $plan groups] {
        set shape [fc_ota::pattern $group $blocks $devices [dict get $plan dummies_per_end]]
        set with_kinds {}
        set index 1
        foreach block [dict get $shape blocks] {
            lassign [dict get $block unit] model finger_w nf l
            set kind [layout::unit_cell sky130_fd_pr__$model $finger_w $l $nf \
                [dict get $shape type]]
            lappend with_kinds [dict merge $block [dict create kind $kind]]
            dict for {name count} [dict get $block counts] {
                puts "$group: unit $name = $nf x $finger_w um, l $l um, $count units"
            }
            foreach row [dict get $block rows] {
                puts "$group: row $index = $row"
                incr index
            }
        }
        dict set shape blocks $with_kinds
        dict set shapes $group $shape
    }

    dict for {group shape} $shapes {
        fc_ota::draw $group $shape $geometry $root
    }
} message]} {
    puts "fc_ota: error: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
