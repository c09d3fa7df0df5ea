# ----------------------------------------------------------------------------
# layout_groups.test  matched groups of fc_ota from make layout
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests layout_groups]
file delete -force $work
file mkdir $work

set groups {fc_psource fc_nsink fc_pcascode fc_ncascode fc_cmfbn fc_cmfbp}

# copy of the files make layout reads, in a folder of its own
proc copy_tree {name} {
    global root work
    set dest [file join $work $name]
    file mkdir [file join $dest design sky130 fc]
    file copy [file join $root Makefile] [file join $root layout] $dest
    file copy [file join $root design sky130 fc sizes.tcl] [file join $dest design sky130 fc]
    return $dest
}

# make layout in a copy: {exit code, output}
proc make_layout {dest} {
    set status [catch {exec make -C $dest layout 2>@1} out opts]
    regsub {\nchild process exited abnormally$} $out {} out
    set code 0
    if {$status} {
        set error_code [dict get $opts -errorcode]
        if {[lindex $error_code 0] ne "CHILDSTATUS"} { error "make did not run: $out" }
        set code [lindex $error_code 2]
    }
    return [list $code $out]
}

# printed lines of one group: drc, axis, centroid
proc printed {out group} {
    set found [dict create centroid {}]
    foreach line [split $out \n] {
        if {[regexp "^$group: magic_drc_errors = (.*)$" $line -> n]} {
            dict set found drc $n
        } elseif {[regexp "^$group: axis = (\\S+) (\\S+)$" $line -> x y]} {
            dict set found axis [list $x $y]
        } elseif {[regexp "^$group: centroid (\\S+) = (\\S+) (\\S+)$" $line -> name x y]} {
            dict set found centroid $name [list $x $y]
        }
    }
    return $found
}

# DRC count of a group, which must be printed and be a whole number
proc drc_count {out group} {
    set found [printed $out $group]
    if {![dict exists $found drc]} { error "$group prints no magic_drc_errors line" }
    set n [dict get $found drc]
    if {![string is integer -strict $n]} { error "$group: DRC count '$n' is not a number" }
    return $n
}

proc centroid {out group name} {
    set found [printed $out $group]
    if {![dict exists $found centroid $name]} { error "$group prints no centroid of $name" }
    set xy [dict get $found centroid $name]
    foreach v $xy {
        if {![string is double -strict $v]} {
            error "$group: centroid of $name is not a number: $xy"
        }
    }
    return $xy
}

proc axis {out group} {
    set found [printed $out $group]
    if {![dict exists $found axis]} { error "$group prints no axis" }
    return [dict get $found axis]
}

# largest distance in x or y between two points, um
proc apart {p q} {
    lassign $p px py
    lassign $q qx qy
    return [expr {max(abs($px - $qx), abs($py - $qy))}]
}

# distance in x alone, um
proc apart_x {p q} {
    return [expr {abs([lindex $p 0] - [lindex $q 0])}]
}

# ----------------------------------------------------------------------------
# the committed sizes
# ----------------------------------------------------------------------------

set good [copy_tree good]
lassign [make_layout $good] good_code good_out
set f [open [file join $work good.log] w]
puts $f $good_out
close $f

test layout-runs "make layout exits 0 on the committed sizes" -body {
    set good_code
} -result 0

foreach group $groups {
    test drc-$group "$group prints its DRC count, a number, and it is zero" -body {
        drc_count $good_out $group
    } -result 0

    test gds-$group "$group leaves its .mag and GDS" -body {
        expr {[file size [file join $good build sky130 gds $group.gds]] > 0 &&
              [file size [file join $good build sky130 layout $group.mag]] > 0}
    } -result 1
}

# pairs whose centroids coincide, to within the printed 0.1 nm
foreach {group a b} {
    fc_psource  M7  M8
    fc_nsink    M3  M4
    fc_pcascode M9  M10
    fc_ncascode M5  M6
    fc_ncascode MG5 MG6
    fc_cmfbn    MC1 MC2
    fc_cmfbp    MC3 MC4
    fc_cmfbp    MC4 MC6
    fc_cmfbn    MC0 MN0
    fc_cmfbn    MC0 MNC
} {
    test centroid-$a-$b "centroids of $a and $b coincide in $group" -body {
        expr {[apart [centroid $good_out $group $a] [centroid $good_out $group $b]] <= 0.0001}
    } -result 1
}

# devices whose centroid lies on the group's axis and middle line
foreach {group name} {
    fc_psource  MT1
    fc_nsink    MC5
    fc_pcascode MT2
} {
    test axis-$name "centroid of $name in $group is on the group's axis" -body {
        expr {[apart [centroid $good_out $group $name] [axis $good_out $group]] <= 0.0001}
    } -result 1
}

# devices of groups with several blocks, whose centroid lies on the axis but not on the
# middle line of all rows
foreach {group name} {
    fc_cmfbn    MC0
    fc_cmfbn    MN0
    fc_cmfbn    MNC
    fc_cmfbn    MC1
    fc_cmfbp    MC6
    fc_cmfbp    MPC
} {
    test axis-x-$name "centroid of $name in $group is on the group's vertical axis" -body {
        expr {[apart_x [centroid $good_out $group $name] [axis $good_out $group]] <= 0.0001}
    } -result 1
}

test apart-past "points 0.2 nm apart in y are farther apart than the 0.1 nm allowed" -body {
    expr {[apart {10 5} {10 5.0002}] <= 0.0001}
} -result 0

test apart-x-past "a point 0.2 nm off the axis in x is off it, either side" -body {
    list [expr {[apart_x {10.0002 5} {10 1}] <= 0.0001}] \
         [expr {[apart_x {9.9998 1} {10 5}] <= 0.0001}]
} -result {0 0}

test apart-x-y "a point off the middle line in y alone is on the vertical axis" -body {
    expr {[apart_x {10 5} {10 1}] <= 0.0001}
} -result 1

test centroid-missing "a device the group lacks has no centroid, which fails" -body {
    centroid $good_out fc_nsink M7
} -returnCodes error -result "fc_nsink prints no centroid of M7"

test drc-garbled "a DRC line without a number fails" -body {
    drc_count "fc_nsink: magic_drc_errors = none" fc_nsink
} -returnCodes error -result "fc_nsink: DRC count 'none' is not a number"

test drc-missing "a group without a DRC line fails" -body {
    drc_count "fc_nsink: size = 52.070 x 7.640 um" fc_nsink
} -returnCodes error -result "fc_nsink prints no magic_drc_errors line"

# ----------------------------------------------------------------------------
# planted faults in sizes.tcl
# ----------------------------------------------------------------------------

# patch and the refusal it must bring
set refusals {
    sink_pair_m4_short      "M3 has 5 units and M4 has 4: a mirrored pair needs equal counts"
    sink_pair_m3_short      "M3 has 4 units and M4 has 5: a mirrored pair needs equal counts"
    tail_source_even        "MT1: 59 units beside the axis cannot be mirrored"
    mirror_end_odd          "MB0: 3 units beside the axis cannot be mirrored"
    cascode_missing         "fc_pcascode: M10 is not in sizes.tcl"
    source_unit_garbled     "M7: unit_nf = two is not a positive whole number"
    cmfb_pair_mc2_short     "MC1 has 14 units and MC2 has 13: a mirrored pair needs equal counts"
    cmfb_pair_mc1_short     "MC1 has 13 units and MC2 has 14: a mirrored pair needs equal counts"
    cmfb_load_unit_odd      "MC4: a unit of 5 fingers in sizes.tcl does not split into units of 2"
    cmfb_load_unit_garbled  "MC3: unit nf = ten is not a positive whole number"
    cmfb_mirror_odd         "MC6: 9 units beside the axis cannot be mirrored"
    bias_diode_two_units    "MN0: 2 units, but it only fills the centre slot of 1 rows"
    cmfb_bias_missing       "fc_cmfbp: MPC is not in sizes.tcl"
    cmfb_plan_pair_single   "fc_cmfbp: pair {MC3} does not name two devices"
}

foreach {name message} $refusals {
    set patch [file join $root tests cases layout $name.patch]

    test says-deliberate-$name "$name.patch says it is a deliberate test bug" -body {
        set f [open $patch]
        set first [gets $f]
        close $f
        string match "Deliberate test bug:*" $first
    } -result 1

    test refuses-$name "make layout fails on $name, with the refusal, and leaves no GDS" -body {
        set dest [copy_tree $name]
        set here [pwd]
        cd $dest
        set patched [catch {exec patch -p1 --silent < $patch} out]
        cd $here
        if {$patched} { error "$name.patch does not apply: $out" }

        # a stale GDS from an earlier run must not survive the failed one
        file mkdir [file join $dest build sky130 gds]
        close [open [file join $dest build sky130 gds fc_nsink.gds] w]

        lassign [make_layout $dest] code out
        set left {}
        foreach group $groups {
            set gds [file join $dest build sky130 gds $group.gds]
            if {[file exists $gds]} { lappend left $group }
        }
        list [expr {$code != 0}] [string match "*fc_ota: error: *$message*" $out] $left
    } -result {1 1 {}}
}

# the input-pair cell runs through run.tcl, which turns its error into exit 1
test refuses-inpair-units-odd "make layout fails on 3 units of fc_inpair and leaves no GDS" -body {
    set dest [copy_tree inpair_units_odd]
    set patch [file join $root tests cases layout inpair_units_odd.patch]
    set here [pwd]
    cd $dest
    set patched [catch {exec patch -p1 --silent < $patch} out]
    cd $here
    if {$patched} { error "inpair_units_odd.patch does not apply: $out" }
    lassign [make_layout $dest] code out
    list [expr {$code != 0}] \
        [string match "*fc_inpair: error: *need an even number of units, not 3*" $out] \
        [file exists [file join $dest build sky130 gds fc_inpair.gds]]
} -result {1 1 0}

cleanupTests
