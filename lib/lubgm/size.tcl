# ----------------------------------------------------------------------------
# size.tcl      folded-cascode sizing over the gm/ID tables
# ----------------------------------------------------------------------------

namespace eval lubgm::size {
    variable pi 3.14159265358979

    # roles of the folded cascode per kit
    # On SKY130 the booster at gm/ID 20 lowers X1 and the NMOS cascodes at 18 their VDSAT,
    # which widens the room below VCM. VCM at 0.95 V and the PMOS side at 12 and 14 pass
    # part of it above VCM, so each output keeps 0.35 V or more each way for the swing row
    # and M9 stays saturated at 1.62 V.
    # The output common-mode error settles to the current error of the CMFB mirror (or
    # tail) over gm of MC2, so the pair MC1/MC2 runs at a higher gm/ID than the other NMOS
    # to narrow its spread over the corners. A wider pair loads VCMS and slows the
    # common-mode loop, which lengthened the SG13G2 step at ss at 17.5.
    # role    model           L (um), in the order tried       gm/ID (1/V)
    variable kit_roles {
        sky130 {
            pair    {model pfet_01v8_lvt  l {0.5}                gmid 10}
            psrc    {model pfet_01v8      l {1 1.5 2 4}          gmid 12}
            pcas    {model pfet_01v8      l {0.35 0.5 0.75 1}    gmid 14}
            nsink   {model nfet_01v8      l {1}                  gmid 7}
            ncas    {model nfet_01v8      l {0.5}                gmid 18}
            boost   {model nfet_01v8_lvt  l {1}                  gmid 20}
            nbias   {model nfet_01v8      l {1}                  gmid 10}
            cpair   {model nfet_01v8_lvt  l {1}                  gmid 18}
            cload   {model pfet_01v8_lvt  l {0.5}                gmid 8}
            pcbias  {model pfet_01v8      l {1 2 4}}
        }
        ihp-sg13g2 {
            pair    {model sg13_lv_pmos   l {0.35}               gmid 22}
            psrc    {model sg13_lv_pmos   l {0.5 1 1.5 2}        gmid 22}
            pcas    {model sg13_lv_pmos   l {0.35 0.5 0.75 1}    gmid 22}
            nsink   {model sg13_lv_nmos   l {2}                  gmid 14}
            ncas    {model sg13_lv_nmos   l {0.5}                gmid 22}
            boost   {model sg13_lv_nmos   l {1}                  gmid 22}
            nbias   {model sg13_lv_nmos   l {1}                  gmid 14}
            cpair   {model sg13_lv_nmos   l {1}                  gmid 16}
            cload   {model sg13_lv_pmos   l {0.5}                gmid 8}
            pcbias  {model sg13_lv_pmos   l {1 2 4}}
        }
    }
    variable roles {}

    # branch currents besides the input pair's
    # Run the CMFB at 120 uA a side, so that the pole of the sink reference diode MC5 lies
    # well above the common-mode loop's unity-gain frequency, which the ratio of M3 to MC5
    # sets.
    variable fixed {
        ibias_branch_ua  20
        boost_ua         10
        cmfb_tail_ua     240
    }

    # cascode branch current over the input device's
    # Give the cascode branch the input device's current, so that a cascode keeps current
    # until the whole tail current steers to its side during a step.
    variable fold_ratio 1.0

    # margin of M7, from kit_parts
    variable sat_margin {}

    # input pair cell: units per device in two common-centroid rows
    variable pair_units 4

    # side of the sense and switched capacitors (um)
    variable cap_side 7

    # margin of M7, capacitor, CMFB switches and currents that differ from fixed, per kit
    # The cascode bias PC holds M7 sat_margin above its VDSAT. At 1.2 V the output window
    # leaves SG13G2 only 0.02 V of it, which keeps M9 and M10 saturated at the step's ends. SG13G2 runs its boosters at 20 uA, as at 10 uA the
    # booster pole at G5 with the wiring allowance of X1 holds no length pair at 55 deg.
    variable kit_parts {
        sky130 {
            sat_margin 0.10
            capacitor cap_mim_m3_1
            switch {
                n     {model nfet_01v8_lvt w 1 l 0.15}
                p     {model pfet_01v8_lvt w 1 l 0.35}
                inv_n {model nfet_01v8     w 1 l 0.15}
                inv_p {model pfet_01v8     w 2 l 0.15}
            }
        }
        ihp-sg13g2 {
            sat_margin 0.02
            currents   {boost_ua 20}
            capacitor cap_cmim
            switch {
                n     {model sg13_lv_nmos  w 1 l 0.13}
                p     {model sg13_lv_pmos  w 1 l 0.13}
                inv_n {model sg13_lv_nmos  w 1 l 0.13}
                inv_p {model sg13_lv_pmos  w 2 l 0.13}
            }
        }
    }
    variable switch {}
    variable capacitor {}

    variable notes {}
}

# supply, VCM and VCM_IN of the kit
proc lubgm::size::levels {kit spec} {
    set level [dict get $spec levels [dict get $kit name]]
    return [list [dict get $level vdd] [dict get $level vcm] [dict get $level vcm_in]]
}

# first guess of a voltage: v at 1.8 V, scaled by the kit's supply
proc lubgm::size::guess {kit spec v} {
    return [expr {$v * [lindex [levels $kit $spec] 0] / 1.8}]
}

# targets, the kit's own over the shared ones
proc lubgm::size::targets {kit spec} {
    set t [dict get $spec targets]
    set k [dict get $kit name]
    if {[dict exists $spec kit_targets $k]} {
        set t [dict merge $t [dict get $spec kit_targets $k]]
    }
    return $t
}

proc lubgm::size::fail {msg} {
    return -code error -errorcode {LUBGM USAGE} $msg
}

# ----------------------------------------------------------------------------
# device states from the tables
# ----------------------------------------------------------------------------

# NOTES with the range {least greatest} under KEY widened to hold x
proc lubgm::size::widen {notes key x} {
    if {[dict exists $notes $key]} {
        lassign [dict get $notes $key] least greatest
        dict set notes $key [list [expr {min($least, $x)}] [expr {max($greatest, $x)}]]
    } else {
        dict set notes $key [list $x $x]
    }
    return $notes
}

# VDS or VSB held inside the table's grid, each clamp noted
proc lubgm::size::clamp {kit name corner what x grid} {
    variable notes
    set lo [lindex $grid 0]
    set hi [lindex $grid end]
    set y [expr {min(max($x, $lo), $hi)}]
    if {abs($y - $x) > 1e-3} {
        set notes [widen $notes "$name $what $y" $x]
    }
    return $y
}

proc lubgm::size::bounds {kit name corner vds vsb} {
    set char [dict get $kit char]
    return [list [clamp $kit $name $corner VDS $vds [dict get $char vds]] \
                 [clamp $kit $name $corner VSB $vsb [dict get $char vsb]]]
}

# gm/ID where column col (ID/W or VGS) meets target
proc lubgm::size::solve_gmid {kit corner name model l col target vds vsb} {
    set k [dict get $kit name]
    lassign [bounds $kit $name $corner $vds $vsb] vds vsb
    lassign [lubgm::lut::reach $k $corner $model $l $vds $vsb] lo hi
    set at_lo [dict get [lubgm::lut::lookup $k $corner $model $l $lo $vds $vsb] $col]
    set at_hi [dict get [lubgm::lut::lookup $k $corner $model $l $hi $vds $vsb] $col]
    if {$target > $at_lo || $target < $at_hi} {
        fail [format "%s (%s, L %g um) at %s needs %s %.4g, outside the table's %.4g to %.4g\
            (gm/ID %g to %g)" $name $model $l $corner $col $target $at_hi $at_lo $lo $hi]
    }
    for {set i 0} {$i < 24} {incr i} {
        set mid [expr {($lo + $hi) / 2.0}]
        set y [dict get [lubgm::lut::lookup $k $corner $model $l $mid $vds $vsb] $col]
        if {$y > $target} { set lo $mid } else { set hi $mid }
    }
    return [expr {($lo + $hi) / 2.0}]
}

# device state at current id (A)
proc lubgm::size::state {kit corner name dev id vds vsb} {
    set model [dict get $dev model]
    set l [dict get $dev l]
    set w [dict get $dev w]
    set gmid [solve_gmid $kit $corner $name $model $l ID/W [expr {$id / $w * 1e6}] $vds $vsb]
    return [state_at $kit $corner $name $dev $gmid $id $vds $vsb]
}

# device state at a given VGS
proc lubgm::size::mirror {kit corner name dev vgs vds vsb} {
    set model [dict get $dev model]
    set gmid [solve_gmid $kit $corner $name $model [dict get $dev l] VGS $vgs $vds $vsb]
    lassign [bounds $kit $name $corner $vds $vsb] cvds cvsb
    set q [lubgm::lut::lookup [dict get $kit name] $corner $model [dict get $dev l] $gmid $cvds $cvsb]
    set id [expr {[dict get $q ID/W] * 1e-6 * [dict get $dev w]}]
    return [state_at $kit $corner $name $dev $gmid $id $vds $vsb]
}

proc lubgm::size::state_at {kit corner name dev gmid id vds vsb} {
    lassign [bounds $kit $name $corner $vds $vsb] cvds cvsb
    set q [lubgm::lut::lookup [dict get $kit name] $corner [dict get $dev model] \
        [dict get $dev l] $gmid $cvds $cvsb]
    set w [dict get $dev w]
    set gm [expr {$gmid * $id}]
    return [dict create id $id gmid $gmid gm $gm \
        gds   [expr {$gm / [dict get $q gm/gds]}] \
        gmb   [expr {$gm * [dict get $q gmb/gm]}] \
        gmgds [dict get $q gm/gds] \
        vgs   [dict get $q VGS] \
        vth   [dict get $q VTH] \
        vdsat [dict get $q VDSAT] \
        cgg   [expr {[dict get $q Cgg/W] * $w * 1e-15}] \
        cdd   [expr {[dict get $q Cdd/W] * $w * 1e-15}] \
        vds   $vds vsb $vsb]
}

# ----------------------------------------------------------------------------
# widths
# ----------------------------------------------------------------------------

# width in um to 0.001 um, trailing zeros dropped
# Five significant digits, as the tables write, would round a width of over 1000 um off
# its own finger grid (2486.88 written as 2486.9).
proc lubgm::size::um {x} {
    set s [string trimright [format %.3f $x] 0]
    set s [string trimright $s .]
    if {$s in {-0 ""}} { set s 0 }
    return $s
}

# W on the finger grid: even fingers of at most the finger width on 0.25 um, one finger
# under 2 um
# An even finger count gives the drain area per width of the tables.
proc lubgm::size::round_w {kit model w} {
    set finger [dict get $kit devices $model finger_w]
    set wmin [dict get $kit devices $model wmin]
    if {$w < 2} {
        set w [expr {max(ceil($wmin * 4) / 4.0, round($w * 4) / 4.0)}]
        return [list [lubgm::size::um $w] 1]
    }
    set nf [expr {2 * int(ceil($w / (2.0 * $finger) - 1e-9))}]
    set each [expr {round(double($w) / $nf * 4) / 4.0}]
    return [list [lubgm::size::um [expr {$nf * $each}]] $nf]
}

# W of a matched device or unit, each finger on 0.01 um
# Keep the finger count of round_w: SG13G2 devices carry 75 % more current per um at 2
# fingers of 30 um than at 12 of 5 um.
proc lubgm::size::fine_w {kit model w} {
    set finger [dict get $kit devices $model finger_w]
    set nf [expr {$w < 2 ? 1 : 2 * int(ceil($w / (2.0 * $finger) - 1e-9))}]
    return [list [lubgm::size::um [expr {$nf * round($w / $nf / 0.01) * 0.01}]] $nf]
}

proc lubgm::size::role {name} {
    variable roles
    return [dict get $roles $name]
}

# table row of a role at its own gm/ID
proc lubgm::size::at_role {kit c r l vds vsb} {
    set role [role $r]
    lassign [bounds $kit $r $c $vds $vsb] vds vsb
    return [lubgm::lut::lookup [dict get $kit name] $c [dict get $role model] $l \
        [dict get $role gmid] $vds $vsb]
}

# device of a role for current id, at its gm/ID or a given VGS
proc lubgm::size::device {kit corner name rolename l id vds vsb {vgs ""}} {
    set r [role $rolename]
    set model [dict get $r model]
    set k [dict get $kit name]
    lassign [bounds $kit $name $corner $vds $vsb] cvds cvsb
    if {$vgs eq ""} {
        set gmid [dict get $r gmid]
    } else {
        set gmid [solve_gmid $kit $corner $name $model $l VGS $vgs $vds $vsb]
    }
    set idw [dict get [lubgm::lut::lookup $k $corner $model $l $gmid $cvds $cvsb] ID/W]
    set wanted [expr {$id / ($idw * 1e-6)}]
    lassign [round_w $kit $model $wanted] w nf
    return [dict create role $rolename model $model l $l w $w nf $nf wanted $wanted]
}

# ----------------------------------------------------------------------------
# layout units of the matched groups
# ----------------------------------------------------------------------------

namespace eval lubgm::size {
    # widest error of a current ratio that a matched group may set, and the most units of
    # its reference tried
    variable ratio_tolerance_pct 1
    variable unit_max 32

    # devices drawn like another, shown beside it in the group table
    variable unit_twins {M7 M8 MGL5 MGL6 M3 M4 MC3 MC4}
}

# ratio tolerance as a fraction, the specification's ratio_tolerance_pct over the default
proc lubgm::size::tolerance {spec} {
    variable ratio_tolerance_pct
    set pct $ratio_tolerance_pct
    if {[dict exists $spec ratio_tolerance_pct]} {
        set pct [dict get $spec ratio_tolerance_pct]
        if {![string is double -strict $pct] || $pct <= 0} {
            fail "the specification's ratio_tolerance_pct '$pct' is not a positive number"
        }
    }
    return [expr {$pct / 100.0}]
}

# unit of a matched group: members {name width ratio ...}, the reference first
# width is the W (um) the sizing wanted and ratio the current over the reference's that
# it should carry. Try 1, 2, .. unit_max units of the reference, each unit its width over
# that count in fingers as fine_w draws them, and take the first count at which every
# member, rounded to whole units, carries its ratio within the tolerance.
# A reference fitted to a current at the operating point (fitted 1) is held to its
# wanted width as well, since its width then sets its own current.
proc lubgm::size::pick_unit {kit model group members tolerance {fitted 0}} {
    variable unit_max
    set wmin [dict get $kit devices $model wmin]
    lassign [lindex $members 0] reference wref
    set best {}
    for {set n 1} {$n <= $unit_max} {incr n} {
        lassign [fine_w $kit $model [expr {double($wref) / $n}]] unit_w unit_nf
        set finger [expr {round(double($unit_w) / $unit_nf / 0.01) * 0.01}]
        if {$finger < $wmin} { break }
        set unit_w [expr {$unit_nf * $finger}]

        # units and ratios of each member
        set rows {}
        set worst 0.0
        set worst_name $reference
        foreach member $members {
            lassign $member name w ratio
            if {$name eq $reference} {
                set units $n
                set got [expr {$fitted ? $ratio * $n * $unit_w / $wref : $ratio}]
            } else {
                set units [expr {max(1, round($n * double($w) / $wref))}]
                set got [expr {$ratio * (double($units) / $n) / (double($w) / $wref)}]
            }
            set error [expr {$got / $ratio - 1}]
            dict set rows $name [dict create units $units target $ratio got $got error $error]
            if {abs($error) > $worst} {
                set worst [expr {abs($error)}]
                set worst_name $name
            }
        }
        if {$worst <= $tolerance + 1e-12} {
            return [dict create group $group reference $reference model $model \
                unit [dict create finger_w [lubgm::lut::num $finger] nf $unit_nf] \
                rows $rows worst $worst]
        }
        if {$best eq "" || $worst < [lindex $best 0]} {
            set best [list $worst $n $worst_name]
        }
    }
    if {$best eq ""} {
        fail "$group: $reference at [lubgm::lut::num $wref] um leaves no unit of fingers of\
            [lubgm::lut::num $wmin] um or more"
    }
    lassign $best worst n name
    fail [format "%s: no unit of 1 to %d units of %s holds every current ratio within %g %%;\
        the best, %d units of %s, leaves %s %.2f %% off" $group $unit_max $reference \
        [expr {100 * $tolerance}] $n $reference $name [expr {100 * $worst}]]
}

# devices of a group drawn in whole units of one unit, the record kept in d groups
# members: {name width ratio ...}, the reference first, each of one model and L
proc lubgm::size::match {kit spec d group members {fitted 0}} {
    set first [dict get $d devices [lindex $members 0 0]]
    set model [dict get $first model]
    foreach member $members {
        set x [dict get $d devices [lindex $member 0]]
        if {[dict get $x model] ne $model || [dict get $x l] != [dict get $first l]} {
            fail "$group: [lindex $member 0] is not of the model and L of [lindex $members 0 0]"
        }
    }
    set pick [pick_unit $kit $model $group $members [tolerance $spec] $fitted]
    set finger [dict get $pick unit finger_w]
    set unit_nf [dict get $pick unit nf]
    dict for {name row} [dict get $pick rows] {
        set units [dict get $row units]
        dict set d devices $name w [lubgm::size::um [expr {$units * $unit_nf * $finger}]]
        dict set d devices $name nf [expr {$units * $unit_nf}]
        dict set d devices $name unit [dict get $pick unit]
        dict set d devices $name units $units
    }
    dict set d groups $group $pick
    return $d
}

# lines of the group table: unit, members, units each, current ratio wanted and got
proc lubgm::size::unit_lines {d} {
    variable unit_twins
    set lines [list [format "%-19s %-15s %-9s %5s %7s %9s %9s %8s" group unit member units \
        W/um "ratio" "got" "error %"]]
    dict for {group pick} [dict get $d groups] {
        set unit [dict get $pick unit]
        set label [format "%s x %s um" [dict get $unit nf] [dict get $unit finger_w]]
        dict for {name row} [dict get $pick rows] {
            set shown $name
            if {[dict exists $unit_twins $name]} { append shown /[dict get $unit_twins $name] }
            lappend lines [format "%-19s %-15s %-9s %5d %7s %9.4f %9.4f %8.3f" $group $label \
                $shown [dict get $row units] [dict get $d devices $name w] \
                [dict get $row target] [dict get $row got] [expr {100 * [dict get $row error]}]]
            set group ""
            set label ""
        }
    }
    return $lines
}

# common-centroid rows of the input pair: two rows of units, A for M1 and B for M2
# Each row runs A B B A .. and the second row swaps A and B. The centroids of A and B
# meet only with an even count of units per device.
proc lubgm::size::pair_pattern {units} {
    if {![string is integer -strict $units] || $units < 2} {
        fail "input pair: $units units per device, 2 or more needed"
    }
    set rows {}
    foreach swap {0 1} {
        set row {}
        for {set p 0} {$p < $units} {incr p} {
            set a [expr {($p % 4 == 0 || $p % 4 == 3) != $swap}]
            lappend row [expr {$a ? "A" : "B"}]
        }
        lappend rows $row
    }

    # centroids and counts of A and B
    foreach side {A B} {
        set count($side) 0
        set x($side) 0.0
        set y($side) 0.0
    }
    set r 0
    foreach row $rows {
        set p 0
        foreach side $row {
            incr count($side)
            set x($side) [expr {$x($side) + $p}]
            set y($side) [expr {$y($side) + $r}]
            incr p
        }
        incr r
    }
    if {$count(A) != $units || $count(B) != $units
            || abs($x(A) / $count(A) - $x(B) / $count(B)) > 1e-9
            || abs($y(A) / $count(A) - $y(B) / $count(B)) > 1e-9} {
        fail "input pair: $units units per device give no common centroid (rows\
            [join [lmap row $rows {join $row {}}] { / }]); an even count is needed"
    }
    return $rows
}

# the input pair with half its finger width, for the planted W-halved fault
# The units and fingers stay, so the common-centroid pattern stays whole.
proc lubgm::size::halve_pair {m1} {
    set finger [lubgm::lut::num [expr {[dict get $m1 finger_w] / 2.0}]]
    dict set m1 finger_w $finger
    dict set m1 w [lubgm::size::um [expr {[dict get $m1 units] * [dict get $m1 nf] * $finger}]]
    return $m1
}

# ----------------------------------------------------------------------------
# operating point at a corner
# ----------------------------------------------------------------------------

# node voltages and device states at a corner
# Without the booster, hold the cascode gate G5 at g5.
proc lubgm::size::operate {kit spec d corner {boost 1} {g5 ""}} {
    if {$g5 eq ""} { set g5 [guess $kit $spec 1.3] }
    set dev [dict get $d devices]
    lassign [levels $kit $spec] vdd vcm vin
    set iref [expr {[dict get $spec ibias_ua] * 1e-6}]
    set v [dict create G5 $g5]
    foreach {n x} {X1 0.6 Y1 1.45 TS 1.4 TAIL 1.05 PC 0.4 NB 0.75 CS 0.3 CA 1.0 VP 0.7} {
        dict set v $n [guess $kit $spec $x]
    }
    set s [dict create]
    for {set pass 0} {$pass < 6} {incr pass} {
        set vp [dict get $v VP]
        dict set s MB0 [state $kit $corner MB0 [dict get $dev MB0] $iref $vp 0]
        set vp [dict get $s MB0 vgs]
        dict set v VP $vp

        # NMOS bias and cascode bias PC
        dict set s MB1 [mirror $kit $corner MB1 [dict get $dev MB1] $vp \
            [expr {$vdd - [dict get $v NB]}] 0]
        dict set s MN0 [state $kit $corner MN0 [dict get $dev MN0] [dict get $s MB1 id] \
            [dict get $v NB] 0]
        dict set v NB [dict get $s MN0 vgs]
        dict set s MB2 [mirror $kit $corner MB2 [dict get $dev MB2] $vp \
            [expr {$vdd - [dict get $v PC]}] 0]
        dict set s MNC [mirror $kit $corner MNC [dict get $dev MNC] [dict get $v NB] \
            [dict get $v PC] 0]
        set impc [expr {[dict get $s MNC id] - [dict get $s MB2 id]}]
        if {$impc <= 0} {
            fail "MPC at $corner carries no current: MNC sinks less than MB2 feeds"
        }
        dict set s MPC [state $kit $corner MPC [dict get $dev MPC] $impc \
            [expr {$vdd - [dict get $v PC]}] 0]
        dict set v PC [expr {$vdd - [dict get $s MPC vgs]}]

        # booster and the folding node
        dict set s MGL5 [mirror $kit $corner MGL5 [dict get $dev MGL5] $vp \
            [expr {$vdd - [dict get $v G5]}] 0]
        if {$boost} {
            dict set s MG5 [state $kit $corner MG5 [dict get $dev MG5] [dict get $s MGL5 id] \
                [dict get $v G5] 0]
            dict set v X1 [dict get $s MG5 vgs]
        }

        # top sources and PMOS cascodes
        dict set s M7 [mirror $kit $corner M7 [dict get $dev M7] $vp \
            [expr {$vdd - [dict get $v Y1]}] 0]
        set ic [dict get $s M7 id]
        dict set s M9 [state $kit $corner M9 [dict get $dev M9] $ic \
            [expr {[dict get $v Y1] - $vcm}] [expr {$vdd - [dict get $v Y1]}]]
        dict set v Y1 [expr {[dict get $v PC] + [dict get $s M9 vgs]}]

        # NMOS cascode
        dict set s M5 [state $kit $corner M5 [dict get $dev M5] $ic \
            [expr {$vcm - [dict get $v X1]}] [dict get $v X1]]
        if {$boost} {
            dict set v G5 [expr {[dict get $v X1] + [dict get $s M5 vgs]}]
        } else {
            dict set v X1 [expr {[dict get $v G5] - [dict get $s M5 vgs]}]
        }

        # tail and input pair
        dict set s MT1 [mirror $kit $corner MT1 [dict get $dev MT1] $vp \
            [expr {$vdd - [dict get $v TS]}] 0]
        set it [dict get $s MT1 id]
        dict set s MT2 [state $kit $corner MT2 [dict get $dev MT2] $it \
            [expr {[dict get $v TS] - [dict get $v TAIL]}] [expr {$vdd - [dict get $v TS]}]]
        dict set v TS [expr {[dict get $v PC] + [dict get $s MT2 vgs]}]
        set i1 [expr {$it / 2.0}]
        dict set s M1 [state $kit $corner M1 [dict get $dev M1] $i1 \
            [expr {[dict get $v TAIL] - [dict get $v X1]}] 0]
        dict set v TAIL [expr {$vin + [dict get $s M1 vgs]}]

        # folding sink: KCL at X1
        dict set s M3 [state $kit $corner M3 [dict get $dev M3] [expr {$i1 + $ic}] \
            [dict get $v X1] 0]

        # CMFB pair at balance
        dict set s MC0 [mirror $kit $corner MC0 [dict get $dev MC0] [dict get $v NB] \
            [dict get $v CS] 0]
        set ihalf [expr {[dict get $s MC0 id] / 2.0}]
        dict set s MC3 [state $kit $corner MC3 [dict get $dev MC3] $ihalf \
            [expr {$vdd - [dict get $v CA]}] 0]
        dict set v CA [expr {$vdd - [dict get $s MC3 vgs]}]
        dict set s MC1 [state $kit $corner MC1 [dict get $dev MC1] $ihalf \
            [expr {[dict get $v CA] - [dict get $v CS]}] [dict get $v CS]]
        dict set v CS [expr {$vcm - [dict get $s MC1 vgs]}]
        dict set s MC6 [mirror $kit $corner MC6 [dict get $dev MC6] [dict get $s MC3 vgs] \
            [expr {$vdd - [dict get $s M3 vgs]}] 0]
    }
    return [dict create v $v s $s]
}

# ----------------------------------------------------------------------------
# wiring allowance
# ----------------------------------------------------------------------------

namespace eval lubgm::size {
    # Metal1 to substrate: aF/um2 over the area and aF/um along each edge
    # Nominal metal1 areacap and perimeter of the extract section, style ngspice, of the
    # kits' Magic technology files.
    variable kit_metal {
        sky130     {area 25.78  fringe 40.57}
        ihp-sg13g2 {area 35.015 fringe 39.585}
    }

    # estimate wire: width, length per um of device width and per device (um)
    # Count one um of Metal1 for every um of width at the node, for the contact stripes
    # over half the width together with the strap across the fingers, and 10 um for the
    # route from each device to the node.
    variable wire {width 0.5 per_width 1.0 per_device 10}

    # allowance nodes of one side and the net the estimate counts
    variable wiring_nodes {X1 X1 Y1 Y1 G5 G5 VOUT VOUTN TAIL TAIL}

    # allowance per node (F) and its file, set by load_wiring
    variable wiring {}
    variable wiring_file {}
}

# capacitance of one um of estimate wire, fF
proc lubgm::size::wire_cap {kitname} {
    variable kit_metal
    variable wire
    if {![dict exists $kit_metal $kitname]} {
        fail "no metal capacitance of kit $kitname for the wiring estimate"
    }
    set m [dict get $kit_metal $kitname]
    return [expr {([dict get $m area] * [dict get $wire width] \
        + 2 * [dict get $m fringe]) * 1e-3}]
}

# device terminals per net of fc_ota: net -> {device width ...}
# A device with two terminals on one net counts once.
proc lubgm::size::net_widths {sizes} {
    set cells [dict get $sizes cells]
    set nets [dict create]
    dict for {name x} [dict get $cells fc_ota devices] {
        set seen {}
        if {[dict exists $x cell]} {
            set pins [dict get $x pins]
            dict for {inner y} [dict get $cells [dict get $x cell] devices] {
                set w [expr {[dict get $y w] * [dict get $y mult]}]
                foreach term {d g s} {
                    set net [dict get $pins [dict get $y $term]]
                    if {"$inner $net" in $seen} { continue }
                    lappend seen "$inner $net"
                    dict lappend nets $net "$name.$inner" $w
                }
            }
            continue
        }
        set terms [expr {[dict exists $x c0] ? {c0 c1} : {d g s}}]
        foreach term $terms {
            set net [dict get $x $term]
            if {$net in $seen} { continue }
            lappend seen $net
            dict lappend nets $net $name [dict get $x w]
        }
    }
    return $nets
}

# estimated allowance per node from a sizes dict: node -> {ff width devices}
proc lubgm::size::wiring_estimate {kitname sizes} {
    variable wire
    variable wiring_nodes
    set c [wire_cap $kitname]
    set nets [net_widths $sizes]
    set out [dict create]
    foreach {node net} $wiring_nodes {
        if {![dict exists $nets $net]} { fail "no device of fc_ota meets net $net" }
        set width 0.0
        set count 0
        foreach {device w} [dict get $nets $net] {
            set width [expr {$width + $w}]
            incr count
        }
        set length [expr {[dict get $wire per_width] * $width \
            + [dict get $wire per_device] * $count}]
        dict set out $node [dict create ff [expr {$c * $length}] width $width devices $count]
    }
    return $out
}

# text of wiring.tcl from an estimate
proc lubgm::size::wiring_text {kitname sizes_file estimate} {
    variable wire
    set rule "# [string repeat - 76]"
    set out "$rule\n# wiring.tcl    wiring capacitance per node of fc_ota on $kitname\n$rule\n\n"
    append out "# Generated by bin/lubgm wiring (lib/lubgm/size.tcl) from $sizes_file: an\n"
    append out [format "# estimate of %.4f fF per um of Metal1, %g um of it per um of device width at\n" \
        [wire_cap $kitname] [dict get $wire per_width]]
    append out [format "# the node and %g um per device. fF per node, the same on X2, Y2, G6 and VOUTP.\n" \
        [dict get $wire per_device]]
    append out "set wiring \[dict create kit $kitname made estimate nodes {\n"
    dict for {node e} $estimate {
        append out [format "    %-5s %7.1f\n" $node [dict get $e ff]]
    }
    append out "}\]\n"
    return $out
}

# allowance per node from a wiring file, into wiring (F); returns it in fF
proc lubgm::size::load_wiring {path kitname} {
    variable wiring
    variable wiring_file
    variable wiring_nodes
    if {![file readable $path]} {
        fail "no wiring allowance $path; write one with bin/lubgm wiring --kit $kitname\
            --sizes FILE --out $path"
    }
    set f [open $path]
    set text [read $f]
    close $f
    set reader [interp create -safe]
    set status [catch {
        $reader eval $text
        $reader eval {set wiring}
    } w]
    interp delete $reader
    if {$status} { fail "wiring allowance $path does not read as Tcl: $w" }
    if {[catch {dict size $w}] || ![dict exists $w kit] || ![dict exists $w nodes]
            || [catch {dict size [dict get $w nodes]}]} {
        fail "wiring allowance $path holds no dict of kit and nodes"
    }
    if {[dict get $w kit] ne $kitname} {
        fail "wiring allowance $path is for kit [dict get $w kit], not $kitname"
    }
    set nodes [dict get $w nodes]
    set names [dict keys $wiring_nodes]
    foreach node [dict keys $nodes] {
        if {$node ni $names} {
            fail "wiring allowance $path names node $node; nodes: [join $names {, }]"
        }
    }
    set loaded [dict create]
    set farad [dict create]
    foreach node $names {
        if {![dict exists $nodes $node]} {
            fail "wiring allowance $path gives no value for node $node"
        }
        set v [dict get $nodes $node]
        if {![string is double -strict $v] || !($v >= 0 && $v <= 1e5)} {
            fail "wiring allowance $path gives node $node '$v', not a capacitance of 0 fF\
                or more"
        }
        dict set loaded $node $v
        dict set farad $node [expr {$v * 1e-15}]
    }
    set wiring $farad
    set wiring_file $path
    return $loaded
}

# allowance of one node, F
proc lubgm::size::allowance {node} {
    variable wiring
    if {![dict exists $wiring $node]} {
        fail "no wiring allowance loaded for node $node (lubgm::size::load_wiring)"
    }
    return [dict get $wiring $node]
}

# wiring --kit K --sizes FILE [--out FILE]: estimate written and printed
proc lubgm::size::wiring_command {kitname file out} {
    if {![file readable $file]} { fail "no design description $file" }
    set sizes {}
    source $file
    if {![dict exists $sizes kit] || [dict get $sizes kit] ne $kitname} {
        fail "$file does not describe fc_ota on kit $kitname"
    }
    set root [file normalize $::lubgm::root]
    set relative [string map [list $root/ {}] [file normalize $file]]
    set estimate [wiring_estimate $kitname $sizes]
    write $out [wiring_text $kitname $relative $estimate]
    puts [format "%-5s %9s %6s %7s" node W/um count C/fF]
    dict for {node e} $estimate {
        puts [format "%-5s %9.1f %6d %7.1f" $node [dict get $e width] [dict get $e devices] \
            [dict get $e ff]]
    }
    puts "\nwrote $out"
}

# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------

proc lubgm::size::par {a b} {
    return [expr {$a * $b / ($a + $b)}]
}

# capacitance of one MIM capacitor of side a (um) at a corner, F
proc lubgm::size::mimcap {kit corner a} {
    set c [dict get $kit mimcap $corner]
    return [expr {([dict get $c area] * $a * $a + [dict get $c perimeter] * 4 * $a) * 1e-15}]
}

# drain capacitance of one transmission gate on an output
# Estimate it at gm/ID 10, since the switches are off in the ac testbench.
proc lubgm::size::switch_cap {kit corner} {
    variable switch
    set c 0
    foreach side {n p} {
        set sw [dict get $switch $side]
        set q [lubgm::lut::lookup [dict get $kit name] $corner [dict get $sw model] \
            [dict get $sw l] 10 [lubgm::lut::ref_vds $kit] 0]
        set c [expr {$c + [dict get $q Cdd/W] * [dict get $sw w] * 1e-15}]
    }
    return $c
}

# small-signal figures of an operating point
# equations of The Analysis and Design of Integrated Capacitive Displacement Sensors,
# sections 4.2 and 4.3
proc lubgm::size::figures {kit spec d corner op {boost 1}} {
    variable pi
    variable cap_side
    set s [dict get $op s]
    foreach n {M1 M3 M5 M7 M9 MG5 MGL5} {
        if {[dict exists $s $n]} { set $n [dict get $s $n] }
    }
    set ro1 [expr {1.0 / [dict get $M1 gds]}]
    set ro3 [expr {1.0 / [dict get $M3 gds]}]
    set ro5 [expr {1.0 / [dict get $M5 gds]}]
    set ro7 [expr {1.0 / [dict get $M7 gds]}]
    set ro9 [expr {1.0 / [dict get $M9 gds]}]
    set gm1 [dict get $M1 gm]
    set gm5 [expr {[dict get $M5 gm] + [dict get $M5 gmb]}]
    set gm9 [expr {[dict get $M9 gm] + [dict get $M9 gmb]}]

    # booster gain at dc
    set ag 0.0
    set cg 0.0
    if {$boost} {
        set ag [expr {[dict get $MG5 gm] / ([dict get $MG5 gds] + [dict get $MGL5 gds])}]
        set cg [expr {[dict get $M5 cgg] + [dict get $MG5 cdd] + [dict get $MGL5 cdd] \
            + [allowance G5]}]
    }

    # output resistance down and up
    set rs [par $ro1 $ro3]
    set ron [expr {$ro5 + $rs * (1 + ((1 + $ag) * [dict get $M5 gm] + [dict get $M5 gmb]) * $ro5)}]
    set rop [expr {$ro9 + $ro7 * (1 + $gm9 * $ro9)}]
    set rout [par $ron $rop]
    set gain [expr {$gm1 * $rout}]

    # output capacitance and unity-gain frequency
    set cl [expr {[dict get $spec load_pf] * 1e-12}]
    set cout [expr {$cl + [mimcap $kit $corner $cap_side] + [switch_cap $kit $corner] \
        + [dict get $M5 cdd] + [dict get $M9 cdd] + [allowance VOUT]}]
    set fu [expr {$gm1 / (2 * $pi * $cout)}]

    # phase at fu of the three factors past the input
    # Split the gate charge as the quasi-static model does, CGS 2/3 Cgg and the drain share
    # 1/3 Cgg, since the tables give Cgg and Cdd only.
    set w [expr {2 * $pi * $fu}]
    set gm5 [dict get $M5 gm]
    set gmb5 [dict get $M5 gmb]
    set cgs5 [expr {2 / 3.0 * [dict get $M5 cgg]}]

    # input pair: drain current gm1 - jw Cm1, a right-half-plane zero
    set ph_pair [expr {atan($w * [dict get $M1 cgg] / 3.0 / $gm1)}]

    # M5 passes jw CGS5 (vx - vg) to G5 and jw Cm5 (vg - vx) away from the output
    set ph_m5 [expr {atan($w * [dict get $M5 cgg] / 3.0 / $gm5)}]

    # booster drive D = (vx - vg) / vx at fu, 1 without the booster
    # CGS5 carries X1 onto G5, so D tends to (CG - CGS5) / CG - j gmG / (w CG) and not to
    # 1 + |A_G|. X1 and G5 form the booster doublet, a complex pole pair at f0.
    set cx [expr {[dict get $M1 cdd] + [dict get $M3 cdd] + [dict get $M5 cdd] \
        + [allowance X1]}]
    set drive_real 1.0
    set drive_imag 0.0
    set f0 0.0
    if {$boost} {
        set cx [expr {$cx + [dict get $MG5 cgg]}]
        set drive_real [expr {($cg - $cgs5) / $cg}]
        set drive_imag [expr {-[dict get $MG5 gm] / ($w * $cg)}]
        set f0 [expr {sqrt($gm5 * [dict get $MG5 gm] / ($cx * $cg)) / (2 * $pi)}]
    }

    # folding node X1: i5 / i1 = 1 / (1 + jw CGS5 / gm5 + jw CX / (gm5 D + gmb5))
    set y_real [expr {$gm5 * $drive_real + $gmb5}]
    set y_imag [expr {$gm5 * $drive_imag}]
    set y_squared [expr {$y_real * $y_real + $y_imag * $y_imag}]
    set ph_x [expr {atan2($w * $cgs5 / $gm5 + $w * $cx * $y_real / $y_squared, \
        1 + $w * $cx * $y_imag / $y_squared)}]

    # Y1 carries no signal current, so its pole leaves the phase at fu alone
    # The Y1 and TAIL allowances enter no figure: Y1 for that reason, and TAIL as the
    # differential signal leaves it at ac ground.
    set pm [expr {90 - 180 / $pi * ($ph_pair + $ph_x + $ph_m5)}]

    # supply current
    set idd [dict get $s MB0 id]
    foreach n {MB1 MB2 MPC MT1 M7 M7 MC0 MC6} {
        set idd [expr {$idd + [dict get $s $n id]}]
    }
    if {$boost} {
        set idd [expr {$idd + 2 * [dict get $s MGL5 id]}]
    }

    return [dict create \
        dc_gain_db [expr {20 * log10($gain)}] \
        ugb_mhz    [expr {$fu / 1e6}] \
        pm_deg     $pm \
        idd_ma     [expr {$idd * 1e3}] \
        gm1 $gm1 ron $ron rop $rop ag $ag cout $cout cx $cx cg $cg f0 $f0 \
        ph_pair $ph_pair ph_x $ph_x ph_m5 $ph_m5]
}

# ranges and saturation margins: {name value need device}
proc lubgm::size::ranges {kit spec op room {boost 1}} {
    lassign [levels $kit $spec] vdd vcm vin
    set v [dict get $op v]
    set s [dict get $op s]
    foreach n {X1 Y1 TS TAIL G5} { set $n [dict get $v $n] }
    set vdsat {}
    foreach n {M1 M3 M5 M7 M9 MT1 MT2 MG5 MGL5} {
        if {[dict exists $s $n]} { dict set vdsat $n [dict get $s $n vdsat] }
    }
    set low  [expr {$X1 + [dict get $vdsat M5]}]
    set high [expr {$Y1 - [dict get $vdsat M9]}]
    set in_high [expr {$TS - [dict get $vdsat MT2] - [dict get $s M1 vgs]}]
    set in_low  [expr {$X1 - [dict get $s M1 vth]}]
    set rows [list \
        [list "room below VCM"    [expr {$vcm - $low}]      $room M5] \
        [list "room above VCM"    [expr {$high - $vcm}]     $room M9] \
        [list "VCM_IN below top"  [expr {$in_high - $vin}]  0 MT2] \
        [list "VCM_IN above floor" [expr {$vin - $in_low}]  0 M1] \
        [list "saturation M3"     [expr {$X1 - [dict get $vdsat M3]}] 0 M3] \
        [list "saturation M7"     [expr {$vdd - $Y1 - [dict get $vdsat M7]}] 0 M7] \
        [list "saturation MT1"    [expr {$vdd - $TS - [dict get $vdsat MT1]}] 0 MT1] \
        [list "saturation MT2"    [expr {$TS - $TAIL - [dict get $vdsat MT2]}] 0 MT2] \
        [list "saturation M1"     [expr {$TAIL - $X1 - [dict get $vdsat M1]}] 0 M1] \
        [list "saturation MNC"    [expr {[dict get $v PC] - [dict get $s MNC vdsat]}] 0 MNC] \
        [list "saturation MC0"    [expr {[dict get $v CS] - [dict get $s MC0 vdsat]}] 0 MC0] \
    ]
    if {$boost} {
        lappend rows [list "saturation MGL5" [expr {$vdd - $G5 - [dict get $vdsat MGL5]}] 0 MGL5]
    }
    return $rows
}

# ----------------------------------------------------------------------------
# noise and swing
# ----------------------------------------------------------------------------

namespace eval lubgm::size {
    # 4kT at 27 C, the temperature of the noise tables (J)
    variable four_kt [expr {4 * 1.380649e-23 * 300.15}]

    # devices that carry signal-band noise to the differential output
    # name    pair    weight  the side's devices
    # A pair's two devices are uncorrelated, so its input-referred power is twice one
    # side's. The tail current splits equally between the two sides, so the tail's noise
    # is common mode and the differential output rejects it (weight 0).
    variable noise_devices {
        M1    M1/M2   2
        M3    M3/M4   2
        M7    M7/M8   2
        MT1   MT1     0
    }

    # noise tables by path, and gm/ID held at a table end: "name model L held" -> {low high}
    variable noise_tables {}
    variable noise_notes {}
}

# noise side table of a device: L -> rows {gm/ID ID/W vn_1M gamma_100M} with rising gm/ID
proc lubgm::size::noise_table {kit corner model} {
    variable noise_tables
    set k [dict get $kit name]
    set path [lubgm::lut::path [lubgm::lut::committed_dir] $k $corner $model noise.tsv]
    if {[dict exists $noise_tables $path]} { return [dict get $noise_tables $path] }
    set table [lubgm::lut::read $path $lubgm::lut::noise_columns]
    foreach {key want} [list kit $k corner $corner] {
        if {![dict exists $table header $key] || [dict get $table header $key] ne $want} {
            fail "$path: header $key is not $want"
        }
    }
    set by_l [dict create]
    foreach row [dict get $table rows] {
        lassign $row l vsb vds gmid idw vn_1k vn_1m gamma
        dict lappend by_l [lubgm::lut::num $l] [list $gmid $idw $vn_1m $gamma]
    }
    dict for {l rows} $by_l {
        dict set by_l $l [lsort -real -index 0 $rows]
    }
    dict set noise_tables $path $by_l
    return $by_l
}

# gate-referred noise of a 1 um wide device at gm/ID, 1 MHz: {gamma flicker (V^2/Hz um)}
# Split the table's density at each point into the thermal part 4kT gamma / gm of a 1 um
# device and the flicker rest, and interpolate both in gm/ID. Past the table's first or
# last gm/ID both are held at that point, where gamma and the flicker per area change
# little, and the thermal part follows the device's own gm.
proc lubgm::size::noise_point {kit corner name model l gmid} {
    variable four_kt
    variable noise_notes
    set table [noise_table $kit $corner $model]
    set key [lubgm::lut::num $l]
    if {![dict exists $table $key]} {
        fail "$name ($model) at $corner: L $l um is not in the noise table\
            (L [join [dict keys $table] {, }] um)"
    }
    set points {}
    foreach row [dict get $table $key] {
        lassign $row g idw vn gamma
        set thermal [expr {$four_kt * $gamma / ($g * $idw * 1e-6)}]
        lappend points [list $g $gamma [expr {max(0.0, $vn * $vn * 1e-18 - $thermal)}]]
    }
    set first [lindex $points 0 0]
    set last  [lindex $points end 0]
    set at [expr {min(max($gmid, $first), $last)}]
    if {abs($at - $gmid) > 1e-6} {
        set noise_notes [widen $noise_notes "$name $model $l $at" $gmid]
    }
    if {[llength $points] == 1} { return [lrange [lindex $points 0] 1 2] }
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points $i-1] g0 gamma0 flicker0
        lassign [lindex $points $i]   g1 gamma1 flicker1
        if {$at <= $g1 + 1e-9} { break }
    }
    set t [expr {($at - $g0) / double($g1 - $g0)}]
    return [list [expr {$gamma0 + $t * ($gamma1 - $gamma0)}] \
                 [expr {$flicker0 + $t * ($flicker1 - $flicker0)}]]
}

# gate-referred noise of one device at its operating point, 1 MHz: {thermal flicker} (V^2/Hz)
proc lubgm::size::gate_noise {kit corner name dev state} {
    variable four_kt
    lassign [noise_point $kit $corner $name [dict get $dev model] [dict get $dev l] \
        [dict get $state gmid]] gamma flicker
    return [list [expr {$four_kt * $gamma / [dict get $state gm]}] \
                 [expr {$flicker / [dict get $dev w]}]]
}

# input-referred differential noise at 1 MHz of an operating point
# equations of The Analysis and Design of Integrated Capacitive Displacement Sensors,
# section 4.7, with the flicker noise kept: each device's gate noise reaches the input
# through (gm / gm1)^2, the cascodes' through a further 1 / (gm ro)^2, left out.
proc lubgm::size::noise {kit d corner op} {
    variable noise_devices
    set s [dict get $op s]
    set gm1 [dict get $s M1 gm]
    set rows {}
    set total 0.0
    set thermal_total 0.0
    foreach {name pair weight} $noise_devices {
        set state [dict get $s $name]
        lassign [gate_noise $kit $corner $name [dict get $d devices $name] $state] thermal flicker
        set gain [expr {$weight * ([dict get $state gm] / $gm1) ** 2}]
        set power [expr {$gain * ($thermal + $flicker)}]
        set total [expr {$total + $power}]
        set thermal_total [expr {$thermal_total + $gain * $thermal}]
        lappend rows [dict create name $pair power $power thermal [expr {$gain * $thermal}] \
            flicker [expr {$gain * $flicker}] gate_thermal $thermal gate_flicker $flicker]
    }
    return [dict create vn_1mhz_nv [expr {sqrt($total) * 1e9}] \
        thermal_nv [expr {sqrt($thermal_total) * 1e9}] contributors $rows]
}

# names of the n largest contributors, largest first
proc lubgm::size::largest {contributors {n 3}} {
    set order [lsort -real -decreasing -index 1 \
        [lmap row $contributors { list [dict get $row name] [dict get $row power] }]]
    return [lmap row [lrange $order 0 $n-1] { lindex $row 0 }]
}

# noise contributors per corner, the three largest named
proc lubgm::size::noise_report {evaluation} {
    variable noise_notes
    set corners [dict keys $evaluation]
    puts "\ninput-referred noise at 1 MHz per contributor (nV/sqrt(Hz)), thermal and flicker,"
    puts "both devices of each pair; the tail's noise is common mode:"
    puts [format "%-12s %9s %9s %9s" contributor {*}$corners]
    set count [llength [dict get $evaluation [lindex $corners 0] noise contributors]]
    for {set i 0} {$i < $count} {incr i} {
        set name [dict get [lindex [dict get $evaluation [lindex $corners 0] noise contributors] $i] name]
        set line [format "%-12s" $name]
        foreach c $corners {
            set power [dict get [lindex [dict get $evaluation $c noise contributors] $i] power]
            append line [format " %9.2f" [expr {sqrt($power) * 1e9}]]
        }
        puts $line
    }
    set line [format "%-12s" "thermal only"]
    foreach c $corners { append line [format " %9.2f" [dict get $evaluation $c noise thermal_nv]] }
    puts $line
    foreach c $corners {
        puts "largest at $c: [join [largest [dict get $evaluation $c noise contributors]] {, }]"
    }
    foreach key [lsort [dict keys $noise_notes]] {
        lassign $key name model l held
        lassign [dict get $noise_notes $key] low high
        puts [format "  %-5s gm/ID %.2f to %.2f past the noise table of %s at L %g um, gamma and\
            flicker taken at %g" $name $low $high $model $l $held]
    }
}

# differential output swing (V peak to peak)
# Each output moves from VCM by half the differential voltage, so the swing testbench's
# edges lie where the output with less room reaches X1 + VDSAT(M5) or Y1 - VDSAT(M9):
# 4 times the smaller room. X1 is the booster's VGS.
proc lubgm::size::swing {kit spec op} {
    lassign [levels $kit $spec] vdd vcm vin
    set v [dict get $op v]
    set s [dict get $op s]
    set below [expr {$vcm - [dict get $v X1] - [dict get $s M5 vdsat]}]
    set above [expr {[dict get $v Y1] - [dict get $s M9 vdsat] - $vcm}]
    return [expr {4 * min($below, $above)}]
}

# ----------------------------------------------------------------------------
# sizing at tt
# ----------------------------------------------------------------------------

# one design at PMOS source length lp and cascode length lc, sized at tt
proc lubgm::size::design {kit spec lp lc} {
    variable fixed
    variable kit_parts
    variable fold_ratio
    variable sat_margin
    variable pair_units
    variable cap_side
    variable pi
    set c tt
    lassign [levels $kit $spec] vdd vcm vin
    set k [dict get $kit name]
    set t [targets $kit $spec]
    set currents $fixed
    if {[dict exists $kit_parts $k currents]} {
        set currents [dict merge $currents [dict get $kit_parts $k currents]]
    }
    set ib [expr {[dict get $currents ibias_branch_ua] * 1e-6}]
    set ig [expr {[dict get $currents boost_ua] * 1e-6}]
    set icm [expr {[dict get $currents cmfb_tail_ua] * 1e-6}]
    set lengths [dict create]
    foreach r {pair nsink ncas boost nbias cpair cload} {
        dict set lengths $r [lindex [dict get [role $r] l] 0]
    }
    dict set lengths psrc $lp
    dict set lengths pcas $lc

    # levels at tt from the role choices
    set x1 [dict get [at_role $kit $c boost [dict get $lengths boost] [guess $kit $spec 1.2] 0] \
        VGS]
    set vdsat7 [dict get [at_role $kit $c psrc $lp [guess $kit $spec 0.3] 0] VDSAT]
    set y1 [expr {$vdd - $vdsat7 - $sat_margin}]
    set vsg9 [dict get [at_role $kit $c pcas $lc [expr {$y1 - $vcm}] [expr {$vdd - $y1}]] VGS]
    set pc [expr {$y1 - $vsg9}]
    set mid [lubgm::lut::ref_vds $kit]

    # input transconductance from the UGB target and the output capacitance
    set c_fixed [expr {[dict get $spec load_pf] * 1e-12 + [mimcap $kit $c $cap_side] \
        + [switch_cap $kit $c] + [allowance VOUT]}]
    set q5 [at_role $kit $c ncas [dict get $lengths ncas] [expr {$vcm - $x1}] $x1]
    set q9 [at_role $kit $c pcas $lc [expr {$y1 - $vcm}] [expr {$vdd - $y1}]]
    set q1 [at_role $kit $c pair [dict get $lengths pair] $mid 0]
    set cout $c_fixed
    for {set i 0} {$i < 6} {incr i} {
        set gm1 [expr {2 * $pi * [dict get $t ugb_mhz] * 1e6 * $cout}]
        set i1 [expr {$gm1 / [dict get [role pair] gmid]}]
        set ic [expr {$fold_ratio * $i1}]
        set w5 [expr {$ic / ([dict get $q5 ID/W] * 1e-6)}]
        set w9 [expr {$ic / ([dict get $q9 ID/W] * 1e-6)}]
        set cout [expr {$c_fixed + ([dict get $q5 Cdd/W] * $w5 + [dict get $q9 Cdd/W] * $w9) * 1e-15}]
    }

    # input pair: units of even fingers, each on 0.25 um
    set pair_role [role pair]
    set finger_max [dict get $kit devices [dict get $pair_role model] finger_w]
    set w1 [expr {$i1 / ([dict get $q1 ID/W] * 1e-6)}]
    set unit_nf [expr {2 * max(1, int(ceil($w1 / ($pair_units * 2.0 * $finger_max) - 1e-9)))}]
    set finger [lubgm::lut::num [expr {round($w1 / ($pair_units * $unit_nf) * 4) / 4.0}]]
    set w1 [lubgm::size::um [expr {$pair_units * $unit_nf * $finger}]]
    pair_pattern $pair_units
    set d [dict create]
    dict set d devices M1 [dict create role pair model [dict get $pair_role model] \
        l [dict get $lengths pair] w $w1 nf $unit_nf units $pair_units finger_w $finger]

    # IBIAS diode and the mirrors from it
    set ref [device $kit $c MB0 psrc $lp $ib [guess $kit $spec 1.2] 0]
    dict set d devices MB0 $ref
    set ts $y1
    set tail [expr {$vin + [dict get $q1 VGS]}]
    set vgsp [dict get [state $kit $c MB0 $ref $ib [guess $kit $spec 1.2] 0] vgs]
    foreach {n i vds} [list \
            MB1  $ib            [expr {$vdd - [guess $kit $spec 0.75]}] \
            MB2  $ib            [expr {$vdd - $pc}] \
            MT1  [expr {2 * $i1}] [expr {$vdd - $ts}] \
            M7   $ic            [expr {$vdd - $y1}] \
            MGL5 $ig            [expr {$vdd - $x1 - [guess $kit $spec 0.7]}]] {
        dict set d devices $n [device $kit $c $n psrc $lp $i $vds 0 $vgsp]
    }

    # cascodes, sinks, booster
    dict set d devices M9  [device $kit $c M9 pcas $lc $ic [expr {$y1 - $vcm}] [expr {$vdd - $y1}]]
    dict set d devices MT2 [device $kit $c MT2 pcas $lc [expr {2 * $i1}] [expr {$ts - $tail}] \
        [expr {$vdd - $ts}]]
    dict set d devices M5  [device $kit $c M5 ncas [dict get $lengths ncas] $ic [expr {$vcm - $x1}] $x1]
    dict set d devices M3  [device $kit $c M3 nsink [dict get $lengths nsink] [expr {$i1 + $ic}] $x1 0]
    dict set d devices MG5 [device $kit $c MG5 boost [dict get $lengths boost] $ig \
        [guess $kit $spec 1.2] 0]

    # NMOS bias diode and its mirrors
    set nref [device $kit $c MN0 nbias [dict get $lengths nbias] $ib [guess $kit $spec 0.75] 0]
    dict set d devices MN0 $nref
    set vgsn [dict get [state $kit $c MN0 $nref $ib [guess $kit $spec 0.75] 0] vgs]
    dict set d devices MNC [device $kit $c MNC nbias [dict get $lengths nbias] [expr {2 * $ib}] \
        $pc 0 $vgsn]
    dict set d devices MC0 [device $kit $c MC0 nbias [dict get $lengths nbias] $icm \
        [guess $kit $spec 0.3] 0 $vgsn]

    # cascode bias diode: the VSG that puts PC where M7 keeps its margin
    set vsgpc [expr {$vdd - $pc}]
    set mpc {}
    foreach l [dict get [role pcbias] l] {
        if {![catch {device $kit $c MPC pcbias $l $ib $vsgpc 0 $vsgpc} mpc]} { break }
        set mpc {}
    }
    if {$mpc eq ""} {
        fail "MPC (pfet cascode-bias diode) at tt cannot reach VSG [format %.3f $vsgpc] V at\
            [dict get $currents ibias_branch_ua] uA at any L of [dict get [role pcbias] l]"
    }
    dict set d devices MPC $mpc

    # CMFB pair, loads, mirror, and the sink diode matched to M3
    set vgsl [dict get [at_role $kit $c cload 1 [guess $kit $spec 0.6] 0] VGS]
    set ql [at_role $kit $c cload [dict get $lengths cload] $vgsl 0]
    dict set d devices MC1 [device $kit $c MC1 cpair [dict get $lengths cpair] [expr {$icm / 2}] \
        [guess $kit $spec 0.6] [guess $kit $spec 0.3]]
    dict set d devices MC3 [device $kit $c MC3 cload [dict get $lengths cload] [expr {$icm / 2}] \
        [dict get $ql VGS] 0]
    set vgs3 [dict get [state $kit $c M3 [dict get $d devices M3] [expr {$i1 + $ic}] $x1 0] vgs]
    dict set d devices MC6 [device $kit $c MC6 cload [dict get $lengths cload] [expr {$icm / 2}] \
        [expr {$vdd - $vgs3}] 0 [dict get $ql VGS]]
    dict set d devices MC5 [device $kit $c MC5 nsink [dict get $lengths nsink] [expr {$icm / 2}] \
        $vgs3 0 $vgs3]

    # mirrors in whole units: reference first, current over the reference's
    # Draw each member at its current ratio times the reference's width, as a mirror is laid
    # out. Wanted widths that carry each member's own VDS give ratios such as 0.513 for 0.5,
    # which only units of 0.52 um fingers meet, narrower than the tables' 5 um fingers. The
    # operating point then carries the VDS of each member into every prediction.
    foreach {group names ratios} [list \
            "IBIAS mirrors" {MB0 MB1 MB2 MT1 M7 MGL5} \
                [list 1 1 1 [expr {2 * $i1 / $ib}] [expr {$ic / $ib}] [expr {$ig / $ib}]] \
            "NMOS bias"     {MN0 MNC MC0}  [list 1 2 [expr {$icm / $ib}]] \
            "CMFB loads"    {MC3 MC6}      {1 1}] {
        set reference [dict get $d devices [lindex $names 0] wanted]
        set members [lmap name $names ratio $ratios {
            list $name [expr {$ratio * $reference}] $ratio
        }]
        set d [match $kit $spec $d $group $members]
    }

    # IBIAS mirror ratios corrected for VDS
    # The tail MT1 and the top sources M7, M8 sit at a lower VDS than the diode MB0 and
    # carry a few per cent less than their ratio, which the UGB and the cascode currents
    # feel, so raise their ratios by the shortfall that the operating point at tt shows and
    # draw the group again. The booster loads keep 1:2.
    set wanted [dict create MT1 [expr {2 * $i1}] M7 $ic]
    set correction [dict create MB0 1.0 MB1 1.0 MB2 1.0 MT1 1.0 M7 1.0 MGL5 1.0]
    for {set pass 0} {$pass < 2} {incr pass} {
        set s [dict get [operate $kit $spec $d $c] s]
        dict for {name current} $wanted {
            dict set correction $name [expr {[dict get $correction $name] * $current \
                / [dict get $s $name id]}]
        }
        set reference [dict get $d devices MB0 wanted]
        set members [lmap name {MB0 MB1 MB2 MT1 M7 MGL5} \
                current [list $ib $ib $ib [expr {2 * $i1}] $ic $ig] {
            set ratio [expr {$current / $ib * [dict get $correction $name]}]
            list $name [expr {$ratio * $reference}] $ratio
        }]
        set d [match $kit $spec $d "IBIAS mirrors" $members]
    }

    # MPC matched at the operating point
    # Size MPC for the current it carries, MNC's less MB2's, a few uA from the nominal
    # 20 uA. PC, and with it the margin of M7, moves by about 1/gm of MPC per uA.
    set mpc [dict get $d devices MPC]
    for {set i 0} {$i < 3} {incr i} {
        set op [operate $kit $spec $d $c]
        set s [dict get $op s]
        set pc [expr {$vdd - [dict get $s M7 vdsat] - $sat_margin - [dict get $s M9 vgs]}]
        set vsgpc [expr {$vdd - $pc}]
        set gmid [solve_gmid $kit $c MPC [dict get $mpc model] [dict get $mpc l] VGS $vsgpc \
            $vsgpc 0]
        lassign [bounds $kit MPC $c $vsgpc 0] cvds cvsb
        set idw [dict get [lubgm::lut::lookup $k $c [dict get $mpc model] [dict get $mpc l] \
            $gmid $cvds $cvsb] ID/W]
        set impc [expr {[dict get $s MNC id] - [dict get $s MB2 id]}]
        set d [match $kit $spec $d "cascode bias diode" \
            [list [list MPC [expr {$impc / ($idw * 1e-6)}] 1]] 1]
    }

    # MC5 matched at the operating point, in units shared with M3
    # Size MC5 for the current of MC6: the CMFB loop has little gain, and a few per cent
    # between the two moves the output common mode by tens of mV. Take the unit from M3,
    # whose VGS MC5 copies: a unit taken from MC5 rounds M3 down, which raises VGS and
    # shrinks MC5 again at the next fit.
    set mc5 [dict get $d devices MC5]
    for {set i 0} {$i < 4} {incr i} {
        set s [dict get [operate $kit $spec $d $c] s]
        set vgs3 [dict get $s M3 vgs]
        set gmid [solve_gmid $kit $c MC5 [dict get $mc5 model] [dict get $mc5 l] VGS $vgs3 \
            $vgs3 0]
        lassign [bounds $kit MC5 $c $vgs3 0] cvds cvsb
        set idw [dict get [lubgm::lut::lookup $k $c [dict get $mc5 model] [dict get $mc5 l] \
            $gmid $cvds $cvsb] ID/W]
        set w3 [dict get $d devices M3 w]
        set d [match $kit $spec $d "folding sinks" [list \
            [list M3 $w3 1] \
            [list MC5 [expr {[dict get $s MC6 id] / ($idw * 1e-6)}] \
                [expr {[dict get $s MC6 id] / [dict get $s M3 id]}]]]]
        if {[dict get $d devices M3 w] == $w3} { break }
    }

    dict set d lp $lp
    dict set d lc $lc
    return $d
}

# op, figures, ranges and noise per corner
# boost 0 removes the booster and holds G5 at the corner's value in g5.
proc lubgm::size::evaluate {kit spec d {boost 1} {corners ""} {g5 {}}} {
    set room [dict get [targets $kit $spec] out_room_v]
    set out [dict create]
    if {$corners eq ""} { set corners [dict get $kit corners] }
    foreach corner $corners {
        if {$boost} {
            set op [operate $kit $spec $d $corner]
        } else {
            set op [operate $kit $spec $d $corner 0 [dict get $g5 $corner]]
        }
        set figures [figures $kit $spec $d $corner $op $boost]
        set noise [noise $kit $d $corner $op]
        dict set figures vn_1mhz_nv [dict get $noise vn_1mhz_nv]
        dict set figures vpp_diff_v [swing $kit $spec $op]
        dict set out $corner [dict create op $op figures $figures \
            ranges [ranges $kit $spec $op $room $boost] noise $noise]
    }
    return $out
}

# shortfalls against the targets
proc lubgm::size::shortfalls {kit spec evaluation} {
    set t [targets $kit $spec]
    set why {}
    dict for {corner e} $evaluation {
        set f [dict get $e figures]
        if {[dict get $f dc_gain_db] < [dict get $t dc_gain_db]} {
            lappend why [format "M7, M9 at %s: gain %.1f dB below the %g dB target" \
                $corner [dict get $f dc_gain_db] [dict get $t dc_gain_db]]
        }
        if {[dict get $f pm_deg] < [dict get $t pm_deg]} {
            lappend why [format "M5, M9 at %s: phase margin %.1f deg below the %g deg target" \
                $corner [dict get $f pm_deg] [dict get $t pm_deg]]
        }
        if {[dict get $f idd_ma] > [dict get $t idd_ma]} {
            lappend why [format "supply at %s: %.3f mA above %g mA" \
                $corner [dict get $f idd_ma] [dict get $t idd_ma]]
        }
        foreach row [dict get $e ranges] {
            lassign $row name value need device
            if {$value < $need} {
                lappend why [format "%s at %s: %s %.3f V, %.3f V needed" \
                    $device $corner $name $value $need]
            }
        }
    }
    return $why
}

# first design that meets every target at every corner
# Try the length pairs in rising sum, the shorter cascode first at a tie, since the
# cascode's length sets the pole at its source.
proc lubgm::size::fc {kit spec} {
    variable notes
    variable sat_margin
    variable kit_roles
    variable roles
    variable kit_parts
    variable switch
    variable capacitor
    set notes {}
    set k [dict get $kit name]
    if {![dict exists $kit_roles $k] || ![dict exists $kit_parts $k]} {
        fail "no roles of the folded cascode for kit $k yet (signoff/pending)"
    }
    set switch [dict get $kit_parts $k switch]
    set capacitor [dict get $kit_parts $k capacitor]
    set sat_margin [dict get $kit_parts $k sat_margin]
    foreach key {load_pf ibias_ua levels targets} {
        if {![dict exists $spec $key]} { fail "the specification has no $key" }
    }
    foreach key {ugb_mhz dc_gain_db pm_deg idd_ma out_room_v} {
        if {![dict exists $spec targets $key]} { fail "the specification has no target $key" }
    }
    if {![dict exists $spec levels $k]} {
        fail "specs/integrator.tcl sets no levels for kit $k yet"
    }
    set roles [dict get $kit_roles $k]
    set tried {}
    set pairs {}
    foreach lp [dict get [role psrc] l] {
        foreach lc [dict get [role pcas] l] {
            lappend pairs [list [expr {$lp + $lc}] $lc $lp]
        }
    }
    # lsort is stable, so the second sort keeps the cascode order within a sum
    foreach pair [lsort -real -index 0 [lsort -real -index 1 $pairs]] {
        lassign $pair sum lc lp
        set why {}
        if {[catch {
            set d [design $kit $spec $lp $lc]
            set evaluation [dict create]
            foreach corner [dict get $kit corners] {
                dict set evaluation $corner [lindex [evaluate $kit $spec $d 1 $corner] 1]
                set why [shortfalls $kit $spec $evaluation]
                if {$why ne ""} { break }
            }
        } msg opts]} {
            if {[lindex [dict get $opts -errorcode] 0] ne "LUBGM"} {
                return -options $opts $msg
            }
            set why [list $msg]
        }
        if {$why eq ""} {
            return [dict create design $d eval $evaluation tried $tried]
        }
        lappend tried "PMOS source L $lp um, cascode L $lc um: [join $why {; }]"
    }
    fail "no fc design meets its targets on [dict get $kit name]:\n  [join $tried "\n  "]"
}

# ----------------------------------------------------------------------------
# faults
# ----------------------------------------------------------------------------

# planted sizing faults, predicted
proc lubgm::size::faults {kit spec d evaluation} {
    set half $d
    dict set half devices M1 [halve_pair [dict get $d devices M1]]
    set g5 [dict create]
    dict for {corner e} $evaluation {
        dict set g5 $corner [dict get $e op v G5]
    }
    return [list \
        input_pair_w_halved     [evaluate $kit $spec $half] \
        gain_enhancement_removed [evaluate $kit $spec $d 0 "" $g5]]
}

# ----------------------------------------------------------------------------
# sizes.tcl
# ----------------------------------------------------------------------------

namespace eval lubgm::size {
    # fc_ota devices in sizes.tcl order: name, sized like, role, d g s b
    variable fc_devices {
        MB0  MB0  "IBIAS reference diode"       {IBIAS IBIAS VDD VDD}
        MB1  MB1  "NMOS bias feed"              {NB IBIAS VDD VDD}
        MN0  MN0  "NMOS bias diode"             {NB NB VSS VSS}
        MB2  MB2  "cascode bias feed"           {PC IBIAS VDD VDD}
        MNC  MNC  "cascode bias sink"           {PC NB VSS VSS}
        MPC  MPC  "PMOS cascode bias diode"     {PC PC VDD VDD}
        MT1  MT1  "tail source"                 {TS IBIAS VDD VDD}
        MT2  MT2  "tail cascode"                {TAIL PC TS VDD}
        XP   XP   "input pair"                  {}
        M7   M7   "top current source"          {Y1 IBIAS VDD VDD}
        M8   M7   "top current source"          {Y2 IBIAS VDD VDD}
        M9   M9   "PMOS cascode"                {VOUTN PC Y1 VDD}
        M10  M9   "PMOS cascode"                {VOUTP PC Y2 VDD}
        M3   M3   "folding sink"                {X1 NS VSS VSS}
        M4   M3   "folding sink"                {X2 NS VSS VSS}
        M5   M5   "NMOS cascode, boosted"       {VOUTN G5 X1 VSS}
        M6   M5   "NMOS cascode, boosted"       {VOUTP G6 X2 VSS}
        MG5  MG5  "booster"                     {G5 X1 VSS VSS}
        MG6  MG5  "booster"                     {G6 X2 VSS VSS}
        MGL5 MGL5 "booster load"                {G5 IBIAS VDD VDD}
        MGL6 MGL5 "booster load"                {G6 IBIAS VDD VDD}
        MC0  MC0  "CMFB tail"                   {CS NB VSS VSS}
        MC1  MC1  "CMFB pair, reference side"   {CA VCM CS VSS}
        MC2  MC1  "CMFB pair, sense side"       {CB VCMC CS VSS}
        MC3  MC3  "CMFB load"                   {CA CA VDD VDD}
        MC4  MC3  "CMFB load"                   {CB CB VDD VDD}
        MC6  MC6  "CMFB mirror"                 {NS CB VDD VDD}
        MC5  MC5  "sink reference diode"        {NS NS VSS VSS}
    }

    # sense and switched capacitors, then the clock inverters and transmission gates
    variable fc_capacitors {
        C1A "CMFB sense capacitor"      {VOUTP VCMS}
        C1B "CMFB sense capacitor"      {VOUTN VCMS}
        C2A "CMFB switched capacitor"   {T1A T2A}
        C2B "CMFB switched capacitor"   {T1B T2B}
    }
    variable fc_inverters {
        MI1N inv_n "PHI1 inverter" {PHI1B PHI1 VSS VSS}
        MI1P inv_p "PHI1 inverter" {PHI1B PHI1 VDD VDD}
        MI2N inv_n "PHI2 inverter" {PHI2B PHI2 VSS VSS}
        MI2P inv_p "PHI2 inverter" {PHI2B PHI2 VDD VDD}
    }
    # gate name, phase, terminals
    variable fc_gates {
        MS1 2 "phi2: C2A to VOUTP" {T1A VOUTP}
        MS2 2 "phi2: C2A to VCMS"  {T2A VCMS}
        MS3 1 "phi1: C2A to VCM"   {T1A VCM}
        MS4 1 "phi1: C2A to VCM"   {T2A VCM}
        MS5 2 "phi2: C2B to VOUTN" {T1B VOUTN}
        MS6 2 "phi2: C2B to VCMS"  {T2B VCMS}
        MS7 1 "phi1: C2B to VCM"   {T1B VCM}
        MS8 1 "phi1: C2B to VCM"   {T2B VCM}
    }
}

# unit is {} or {finger_w F nf N}, written with the device's units after nf
proc lubgm::size::device_line {name role model d g s b w l nf {unit {}} {units {}}} {
    set tail $nf
    if {$unit ne ""} {
        set tail [format "%-3s unit {finger_w %s nf %s} units %s" $nf \
            [dict get $unit finger_w] [dict get $unit nf] $units]
    }
    return [format "        %-5s {role %-28s model %-14s d %-5s g %-5s s %-5s b %-3s w %-7s l %-4s nf %s}" \
        $name "\"$role\"" $model $d $g $s $b $w $l $tail]
}

# text of sizes.tcl
proc lubgm::size::fc_text {kit d evaluation} {
    variable fc_devices
    variable fc_capacitors
    variable fc_inverters
    variable fc_gates
    variable switch
    variable capacitor
    variable cap_side
    set k [dict get $kit name]
    set dev [dict get $d devices]
    set m1 [dict get $dev M1]
    set unit_w [lubgm::lut::num [expr {double([dict get $m1 w]) / [dict get $m1 units]}]]
    set rule "# [string repeat - 76]"

    set out "$rule\n# sizes.tcl     fc_ota on $k, written by lubgm size\n$rule\n\n"
    append out "# Generated by bin/lubgm size --kit $k --topology fc (lib/lubgm/size.tcl) from\n"
    append out "# the gm/ID tables and specs/integrator.tcl; do not edit by hand.\n"
    append out "# PMOS source L [dict get $d lp] um, PMOS cascode L [dict get $d lc] um.\n\n"
    append out "# w and l in um; w is the total width over all fingers and units of one device,\n"
    append out "# and w = units * nf * finger width; a matched device of fc_ota is drawn in units\n"
    append out "# of its group, unit {finger_w F nf N} repeated units U times, so w = U * N * F\n"
    append out "# and nf = U * N\n\n"
    append out "set sizes \[dict create kit $k topology fc vdd [dict get $kit vdd]\]\n\n"

    # input pair cell
    append out "# input-pair cell fc_inpair, common-centroid units inside a guard ring on TAIL\n"
    append out "dict set sizes cells fc_inpair {\n"
    append out "    ports {VINP VINN D1 D2 TAIL}\n"
    append out "    model [dict get $m1 model]\n"
    append out "    w [dict get $m1 w] l [dict get $m1 l] units [dict get $m1 units]\
        nf [dict get $m1 nf] finger_w [dict get $m1 finger_w]\n"
    append out "    dummies_per_row_end 1\n"
    append out "    devices {\n"
    foreach {name drain gate} {M1 D1 VINP M2 D2 VINN} {
        append out [format "        %s {model %s d %s g %s s TAIL b TAIL w %s l %s nf %s mult %s}\n" \
            $name [dict get $m1 model] $drain $gate $unit_w [dict get $m1 l] [dict get $m1 nf] \
            [dict get $m1 units]]
    }
    append out "    }\n}\n\n"

    # the amplifier
    append out "# the amplifier: nets X1/X2 folding nodes, Y1/Y2 PMOS cascode sources, G5/G6\n"
    append out "# boosted cascode gates, PC PMOS cascode bias, NB NMOS bias, NS sink gate driven by\n"
    append out "# the CMFB, CS/CA/CB the CMFB pair, T1A.. switched-capacitor plates\n"
    append out "dict set sizes cells fc_ota {\n"
    append out "    ports {VINP VINN VOUTP VOUTN VCM VCMS VCMC IBIAS PHI1 PHI2 VDD VSS}\n"
    append out "    devices {\n"
    foreach {name like role nets} $fc_devices {
        if {$name eq "XP"} {
            append out [format "        %-5s {role %-28s cell fc_inpair pins {VINP VINP VINN VINN D1 X1 D2 X2 TAIL TAIL}}\n" \
                XP "\"$role\""]
            continue
        }
        set x [dict get $dev $like]
        set unit [expr {[dict exists $x unit] ? [dict get $x unit] : ""}]
        set units [expr {[dict exists $x unit] ? [dict get $x units] : ""}]
        append out [device_line $name $role [dict get $x model] {*}$nets \
            [dict get $x w] [dict get $x l] [dict get $x nf] $unit $units]\n
    }
    foreach {name role nets} $fc_capacitors {
        append out [format "        %-5s {role %-28s model %-14s c0 %-5s c1 %-5s w %s l %s}\n" \
            $name "\"$role\"" $capacitor {*}$nets $cap_side $cap_side]
    }
    foreach {name kind role nets} $fc_inverters {
        set x [dict get $switch $kind]
        append out [device_line $name $role [dict get $x model] {*}$nets \
            [dict get $x w] [dict get $x l] 1]\n
    }
    foreach {name phase role nets} $fc_gates {
        lassign $nets a b
        foreach side {n p} {
            set x [dict get $switch $side]
            set gate [expr {$side eq "n" ? "PHI$phase" : "PHI${phase}B"}]
            set bulk [expr {$side eq "n" ? "VSS" : "VDD"}]
            append out [device_line $name[string toupper $side] $role [dict get $x model] \
                $a $gate $b $bulk [dict get $x w] [dict get $x l] 1]\n
        }
    }
    append out "    }\n}\n\n"

    # predictions
    append out "# figures predicted by lubgm size at each corner (27 C, nominal supply)\n"
    append out "dict set sizes predicted {\n"
    dict for {corner e} $evaluation {
        set f [dict get $e figures]
        append out [format "    %-3s {dc_gain_db %.2f ugb_mhz %.1f pm_deg %.1f idd_ma %.4f\
            vn_1mhz_nv %.2f vpp_diff_v %.3f}\n" \
            $corner [dict get $f dc_gain_db] [dict get $f ugb_mhz] [dict get $f pm_deg] \
            [dict get $f idd_ma] [dict get $f vn_1mhz_nv] [dict get $f vpp_diff_v]]
    }
    append out "}\n"
    return $out
}

# ----------------------------------------------------------------------------
# report and command
# ----------------------------------------------------------------------------

# gate area of every transistor of fc_ota, um2
proc lubgm::size::gate_area {d} {
    variable fc_devices
    variable fc_inverters
    variable fc_gates
    variable switch
    set dev [dict get $d devices]
    set area 0.0
    foreach {name like role nets} $fc_devices {
        if {$name eq "XP"} {
            set x [dict get $dev M1]
            set area [expr {$area + 2 * [dict get $x w] * [dict get $x l]}]
            continue
        }
        set x [dict get $dev $like]
        set area [expr {$area + [dict get $x w] * [dict get $x l]}]
    }
    foreach {name kind role nets} $fc_inverters {
        set x [dict get $switch $kind]
        set area [expr {$area + [dict get $x w] * [dict get $x l]}]
    }
    foreach {name phase role nets} $fc_gates {
        foreach side {n p} {
            set x [dict get $switch $side]
            set area [expr {$area + [dict get $x w] * [dict get $x l]}]
        }
    }
    return $area
}

# wiring allowance lines: node, fF, the capacitance it joins
proc lubgm::size::allowance_lines {} {
    variable wiring
    variable wiring_file
    set joins {X1 "CX of the folding node" Y1 "none (no signal current)" \
        G5 "CG of the booster output" VOUT "Cout" TAIL "none (ac ground)"}
    set root [file normalize $::lubgm::root]
    set shown [string map [list $root/ {}] [file normalize $wiring_file]]
    set lines [list "wiring allowance per node from $shown (the same on X2, Y2, G6, VOUTP):"]
    dict for {node c} $wiring {
        lappend lines [format "  %-5s %7.1f fF   joins %s" $node [expr {$c * 1e15}] \
            [dict get $joins $node]]
    }
    return $lines
}

proc lubgm::size::report {kit spec result faults} {
    variable notes
    set d [dict get $result design]
    set evaluation [dict get $result eval]
    set t [targets $kit $spec]
    set corners [dict keys $evaluation]
    puts [format "fc_ota on %s: targets UGB %g MHz at tt; gain %g dB, phase margin %g deg,\
        supply %g mA and %g V each way per output at every corner" [dict get $kit name] \
        [dict get $t ugb_mhz] [dict get $t dc_gain_db] [dict get $t pm_deg] \
        [dict get $t idd_ma] [dict get $t out_room_v]]
    foreach line [dict get $result tried] { puts "  not taken: $line" }
    puts "chosen: PMOS source L [dict get $d lp] um, PMOS cascode L [dict get $d lc] um\n"

    puts [join [allowance_lines] \n]
    puts [format "total gate area: %.1f um2 (W*L over every transistor of fc_ota)\n" \
        [gate_area $d]]

    puts "devices at tt (one of each matched pair; M1 is the whole input device):"
    puts [format "%-5s %-14s %7s %5s %3s %8s %6s %7s %6s" \
        name model W/um L/um nf ID/uA gm/ID gm/gds VDSAT]
    set s [dict get $evaluation tt op s]
    dict for {name x} [dict get $d devices] {
        if {[dict exists $s $name]} {
            set q [dict get $s $name]
            puts [format "%-5s %-14s %7s %5s %3s %8.2f %6.2f %7.1f %6.3f" $name \
                [dict get $x model] [dict get $x w] [dict get $x l] [dict get $x nf] \
                [expr {[dict get $q id] * 1e6}] [dict get $q gmid] [dict get $q gmgds] \
                [dict get $q vdsat]]
        } else {
            puts [format "%-5s %-14s %7s %5s %3s" $name [dict get $x model] \
                [dict get $x w] [dict get $x l] [dict get $x nf]]
        }
    }

    puts "\nmatched groups in units (unit: fingers x finger width; ratio: current over the"
    puts "reference's, the first of each group, as the widths set it at the sizing's bias):"
    puts [join [unit_lines $d] \n]

    puts "\npredicted figures:"
    puts [format "%-12s %9s %9s %9s" figure {*}$corners]
    foreach {f fmt} {dc_gain_db %9.2f ugb_mhz %9.1f pm_deg %9.1f idd_ma %9.4f
            vn_1mhz_nv %9.2f vpp_diff_v %9.3f} {
        set line [format "%-12s" $f]
        foreach c $corners { append line [format " $fmt" [dict get $evaluation $c figures $f]] }
        puts $line
    }
    noise_report $evaluation

    puts "\nranges and saturation margins (V; each must reach its need):"
    puts [format "%-20s %7s %7s %7s %6s" range {*}$corners need]
    set n [llength [dict get $evaluation tt ranges]]
    for {set i 0} {$i < $n} {incr i} {
        set name [lindex [dict get $evaluation tt ranges] $i 0]
        set line [format "%-20s" $name]
        foreach c $corners {
            append line [format " %7.3f" [lindex [dict get $evaluation $c ranges] $i 1]]
        }
        puts "$line [format %6.3f [lindex [dict get $evaluation tt ranges] $i 2]]"
    }

    puts "\nplanted faults, predicted:"
    puts [format "%-26s %-12s %9s %9s %9s" fault figure {*}$corners]
    foreach {fault fault_evaluation} $faults {
        foreach {f fmt} {dc_gain_db %9.2f ugb_mhz %9.1f pm_deg %9.1f} {
            set line [format "%-26s %-12s" $fault $f]
            foreach c $corners { append line [format " $fmt" [dict get $fault_evaluation $c figures $f]] }
            puts $line
        }
    }
    if {[dict size $notes]} {
        puts "\nlookups held inside the tables' VDS and VSB grid:"
        foreach key [lsort [dict keys $notes]] {
            lassign $key name what grid
            lassign [dict get $notes $key] a b
            puts [format "  %-5s %s %.3f to %.3f V, looked up at %g V" $name $what $a $b $grid]
        }
    }
}

proc lubgm::size::write {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# size --kit K --topology fc [--out FILE] [--spec FILE] [--wiring FILE]
proc lubgm::cli::cmd_size {argv} {
    set opts [options $argv {kit topology out spec wiring}]
    set kitname [need $opts kit]
    set kit [lubgm::kit::load $kitname]
    set topology [need $opts topology]
    if {$topology ne "fc"} {
        lubgm::kit::usage_error "topology '$topology' is not built yet; built: fc (miller: signoff/pending)"
    }
    set out [optional $opts out [file join $::lubgm::root design $kitname fc sizes.tcl]]
    set specfile [optional $opts spec [file join $::lubgm::root specs integrator.tcl]]
    if {![file readable $specfile]} {
        lubgm::kit::usage_error "no specification $specfile"
    }
    set spec {}
    source $specfile
    set wiring [optional $opts wiring [file join $::lubgm::root design $kitname fc wiring.tcl]]
    lubgm::size::load_wiring $wiring $kitname
    set result [lubgm::size::fc $kit $spec]
    set faults [lubgm::size::faults $kit $spec [dict get $result design] [dict get $result eval]]
    lubgm::size::report $kit $spec $result $faults
    lubgm::size::write $out [lubgm::size::fc_text $kit [dict get $result design] [dict get $result eval]]
    puts "\nwrote $out"
}
