# ----------------------------------------------------------------------------
# study.tcl     fc_ota headroom and gain on SG13G2 from the tables
# ----------------------------------------------------------------------------

lappend auto_path [file normalize [file join [file dirname [info script]] .. .. .. .. lib]]
package require lubgm

namespace eval study {
    variable pi     3.14159265358979
    variable kit    ihp-sg13g2
    variable vdd    1.2
    variable cl     1.0e-12
    variable csense 0.1e-12
    variable fu     190e6
    variable room   0.25
    variable ig     10e-6
    variable clamps {}
    variable corners {tt ss ff}
    variable model {n sg13_lv_nmos p sg13_lv_pmos}
}

# ----------------------------------------------------------------------------
# table access
# ----------------------------------------------------------------------------

# VDS and VSB held inside the grid; each clamp is kept for the report
proc study::q {corner pol l gmid vds vsb {who ""}} {
    variable kit
    variable model
    variable clamps
    set cvds [expr {min(max($vds, 0.15), 0.7)}]
    set cvsb [expr {min(max($vsb, 0.0), 0.4)}]
    if {abs($cvds - $vds) > 1e-3 || abs($cvsb - $vsb) > 1e-3} {
        dict set clamps "$who $corner" [format "VDS %.3f VSB %.3f" $vds $vsb]
    }
    return [lubgm::lut::lookup $kit $corner [dict get $model $pol] $l $gmid $cvds $cvsb]
}

proc study::other {pol} {
    return [expr {$pol eq "n" ? "p" : "n"}]
}

# current of the cascode branch over that of one input device
proc study::fold {a} {
    if {[dict exists $a fold]} { return [dict get $a fold] }
    return 1.0
}

proc study::par {a b} {
    return [expr {$a * $b / ($a + $b)}]
}

# ----------------------------------------------------------------------------
# one arrangement at one corner
# ----------------------------------------------------------------------------

# Distances are taken from the rail a device sits on: the folding side is the rail of
# the folding sinks, the source side the other. a holds roles {pol l gmid} and levels.
proc study::corner {a corner widths} {
    variable vdd
    variable ig
    variable room
    set r [dict get $a roles]
    set fold [other [dict get $a input]]
    set src  [dict get $a input]
    set vcm  [dict get $a vcm]
    set vin  [dict get $a vcm_in]

    # output level from each rail
    if {$fold eq "n"} {
        set out_f $vcm
    } else {
        set out_f [expr {$vdd - $vcm}]
    }
    set out_s [expr {$vdd - $out_f}]

    # folding node: booster VGS or a bias margin over the sink
    set dx 0.35
    set g5 0.7
    for {set i 0} {$i < 8} {incr i} {
        if {[dict get $a boost_fold]} {
            lassign [dict get $r boostf] p l g
            set qg [q $corner $fold $l $g $g5 0 MGf]
            set dx [dict get $qg VGS]
        } else {
            lassign [dict get $r sink] p l g
            set dx [expr {[dict get [q $corner $fold $l $g $dx 0 M3] VDSAT] + [dict get $a margin_sink]}]
        }
        lassign [dict get $r casf] p l g
        set q5 [q $corner $fold $l $g [expr {$out_f - $dx}] $dx M5]
        set g5 [expr {$dx + [dict get $q5 VGS]}]
    }

    # source-side node: booster VSG or a bias margin over the source
    set dy 0.3
    set g9 0.7
    for {set i 0} {$i < 8} {incr i} {
        if {[dict get $a boost_src]} {
            lassign [dict get $r boosts] p l g
            set dy [dict get [q $corner $src $l $g $g9 0 MGs] VGS]
        } else {
            lassign [dict get $r psrc] p l g
            set dy [expr {[dict get [q $corner $src $l $g $dy 0 M7] VDSAT] + [dict get $a margin_src]}]
        }
        lassign [dict get $r cass] p l g
        set q9 [q $corner $src $l $g [expr {$out_s - $dy}] $dy M9]
        set g9 [expr {$dy + [dict get $q9 VGS]}]
    }

    # device rows at their own VDS and VSB
    set d [dict create]
    lassign [dict get $r sink] p l g
    dict set d M3 [q $corner $fold $l $g $dx 0 M3]
    lassign [dict get $r casf] p l g
    dict set d M5 [q $corner $fold $l $g [expr {$out_f - $dx}] $dx M5]
    lassign [dict get $r psrc] p l g
    dict set d M7 [q $corner $src $l $g $dy 0 M7]
    lassign [dict get $r cass] p l g
    dict set d M9 [q $corner $src $l $g [expr {$out_s - $dy}] $dy M9]
    if {[dict get $a boost_fold]} {
        lassign [dict get $r boostf] p l g
        dict set d MGf [q $corner $fold $l $g $g5 0 MGf]
        lassign [dict get $r loadf] p l g
        dict set d MGLf [q $corner $src $l $g [expr {$vdd - $g5}] 0 MGLf]
    }
    if {[dict get $a boost_src]} {
        lassign [dict get $r boosts] p l g
        dict set d MGs [q $corner $src $l $g $g9 0 MGs]
        lassign [dict get $r loads] p l g
        dict set d MGLs [q $corner $fold $l $g [expr {$vdd - $g9}] 0 MGLs]
    }

    # tail from the source rail, then the pair
    lassign [dict get $r tsrc] p l g
    set qt1 [q $corner $src $l $g 0.3 0 MT1]
    set dt [expr {[dict get $qt1 VDSAT] + [dict get $a margin_tail]}]
    dict set d MT1 [q $corner $src $l $g $dt 0 MT1]
    lassign [dict get $r pair] p l g
    if {$src eq "p"} {
        set x [expr {$dx}]
        set q1 [q $corner p $l $g 0.3 0 M1]
        for {set i 0} {$i < 4} {incr i} {
            set tail [expr {$vin + [dict get $q1 VGS]}]
            set q1 [q $corner p $l $g [expr {$tail - $x}] 0 M1]
        }
        set vds1 [expr {$tail - $x}]
        set vtail_s [expr {$vdd - $tail}]
    } else {
        set x [expr {$vdd - $dx}]
        set q1 [q $corner n $l $g 0.3 0.3 M1]
        for {set i 0} {$i < 4} {incr i} {
            set tail [expr {$vin - [dict get $q1 VGS]}]
            set q1 [q $corner n $l $g [expr {$x - $tail}] $tail M1]
        }
        set vds1 [expr {$x - $tail}]
        set vtail_s $tail
    }
    dict set d M1 $q1
    lassign [dict get $r tcas] p l g
    dict set d MT2 [q $corner $src $l $g [expr {$vtail_s - $dt}] $dt MT2]

    # ranges (absolute volts) and saturation margins
    set e_f [expr {$dx + [dict get $d M5 VDSAT]}]
    set e_s [expr {$dy + [dict get $d M9 VDSAT]}]
    if {$fold eq "n"} {
        set low $e_f
        set high [expr {$vdd - $e_s}]
        set in_floor [expr {$x - [dict get $q1 VTH]}]
        set in_top [expr {$vdd - $dt - [dict get $d MT2 VDSAT] - [dict get $q1 VGS]}]
    } else {
        set low $e_s
        set high [expr {$vdd - $e_f}]
        set in_floor [expr {$dt + [dict get $d MT2 VDSAT] + [dict get $q1 VGS]}]
        set in_top [expr {$x + [dict get $q1 VTH]}]
    }
    set ranges [dict create \
        low $low high $high dx $dx dy $dy \
        below [expr {$vcm - $low}] above [expr {$high - $vcm}] \
        in_floor $in_floor in_top $in_top \
        in_above [expr {$vin - $in_floor}] in_below [expr {$in_top - $vin}] \
        sat_M3 [expr {$dx - [dict get $d M3 VDSAT]}] \
        sat_M7 [expr {$dy - [dict get $d M7 VDSAT]}] \
        sat_M1 [expr {$vds1 - [dict get $q1 VDSAT]}] \
        sat_MT2 [expr {$vtail_s - $dt - [dict get $d MT2 VDSAT]}] \
        sat_M5 [expr {$out_f - $dx - [dict get $d M5 VDSAT]}] \
        sat_M9 [expr {$out_s - $dy - [dict get $d M9 VDSAT]}] \
        vds_M7 $dy vds_M9 [expr {$out_s - $dy}] vds_M5 [expr {$out_f - $dx}] vds_M3 $dx]
    if {[dict get $a boost_fold]} {
        dict set ranges sat_MGLf [expr {$vdd - $g5 - [dict get $d MGLf VDSAT]}]
    }
    if {[dict get $a boost_src]} {
        dict set ranges sat_MGLs [expr {$vdd - $g9 - [dict get $d MGLs VDSAT]}]
    }
    return [dict create d $d ranges $ranges g5 $g5 g9 $g9]
}

# ----------------------------------------------------------------------------
# currents, widths and figures
# ----------------------------------------------------------------------------

# currents of each device from the UGB target at tt: {name current}
proc study::currents {a i1} {
    variable ig
    set ic [expr {[fold $a] * $i1}]
    return [dict create M1 $i1 M3 [expr {$i1 + $ic}] M5 $ic M7 $ic M9 $ic \
        MT1 [expr {2 * $i1}] MT2 [expr {2 * $i1}] MGf $ig MGLf $ig MGs $ig MGLs $ig]
}

# widths at tt from ID/W, and gm1 from the UGB target and the output capacitance
proc study::size {a} {
    variable pi
    variable cl
    variable csense
    variable fu
    set cs [corner $a tt {}]
    set d [dict get $cs d]
    set sw [expr {[dict get [q tt n 0.13 10 0.3 0] Cdd/W] * 1e-15 \
        + [dict get [q tt p 0.13 10 0.3 0] Cdd/W] * 1e-15}]
    set g1 [lindex [dict get $a roles pair] 2]
    set cout [expr {$cl + $csense + $sw}]
    for {set i 0} {$i < 8} {incr i} {
        set gm1 [expr {2 * $pi * $fu * $cout}]
        set i1 [expr {$gm1 / $g1}]
        set ic [expr {[fold $a] * $i1}]
        set w5 [expr {$ic / ([dict get $d M5 ID/W] * 1e-6)}]
        set w9 [expr {$ic / ([dict get $d M9 ID/W] * 1e-6)}]
        set cout [expr {$cl + $csense + $sw + ([dict get $d M5 Cdd/W] * $w5 \
            + [dict get $d M9 Cdd/W] * $w9) * 1e-15}]
    }
    set cur [currents $a $i1]
    set w [dict create]
    dict for {n qq} $d {
        dict set w $n [expr {[dict get $cur $n] / ([dict get $qq ID/W] * 1e-6)}]
    }
    return [dict create i1 $i1 w $w sw $sw]
}

# small-signal figures at one corner (The Analysis and Design of Integrated Capacitive
# Displacement Sensors, sections 4.2 and 4.3)
proc study::figures {a corner sz} {
    variable pi
    variable cl
    variable csense
    set cs [corner $a $corner {}]
    set d [dict get $cs d]
    set w [dict get $sz w]
    set cur [currents $a [dict get $sz i1]]
    set r [dict get $a roles]
    set gm [dict create]
    set gds [dict create]
    set cgg [dict create]
    set cdd [dict create]
    set roleof {M1 pair M3 sink M5 casf M7 psrc M9 cass MGf boostf MGLf loadf MGs boosts MGLs loads}
    dict for {n qq} $d {
        if {![dict exists $roleof $n]} { continue }
        set g [lindex [dict get $r [dict get $roleof $n]] 2]
        set m [expr {$g * [dict get $cur $n]}]
        dict set gm $n $m
        dict set gds $n [expr {$m / [dict get $qq gm/gds]}]
        dict set cgg $n [expr {[dict get $qq Cgg/W] * [dict get $w $n] * 1e-15}]
        dict set cdd $n [expr {[dict get $qq Cdd/W] * [dict get $w $n] * 1e-15}]
    }
    foreach n {M1 M3 M5 M7 M9} { set ro$n [expr {1.0 / [dict get $gds $n]}] }
    set gm1 [dict get $gm M1]
    set gm5 [dict get $gm M5]
    set gmb5 [expr {$gm5 * [dict get $d M5 gmb/gm]}]
    set gm9 [dict get $gm M9]
    set gmb9 [expr {$gm9 * [dict get $d M9 gmb/gm]}]

    # booster gains at dc
    set agf 0.0
    set ags 0.0
    if {[dict get $a boost_fold]} {
        set agf [expr {[dict get $gm MGf] / ([dict get $gds MGf] + [dict get $gds MGLf])}]
    }
    if {[dict get $a boost_src]} {
        set ags [expr {[dict get $gm MGs] / ([dict get $gds MGs] + [dict get $gds MGLs])}]
    }

    # a study of the budget may drop the booster from the gain only
    if {[dict exists $a drop_booster]} { set agf 0.0 }

    # output resistance of each side, gain
    set rs [par $roM1 $roM3]
    set ron [expr {$roM5 + $rs * (1 + ((1 + $agf) * $gm5 + $gmb5) * $roM5)}]
    set rop [expr {$roM9 + $roM7 * (1 + ((1 + $ags) * $gm9 + $gmb9) * $roM9)}]
    set gain [expr {$gm1 * [par $ron $rop]}]

    # UGB and the two-pole phase margin
    set cout [expr {$cl + $csense + [dict get $sz sw] + [dict get $cdd M5] + [dict get $cdd M9]}]
    set fu [expr {$gm1 / (2 * $pi * $cout)}]
    set cx [expr {[dict get $cdd M1] + [dict get $cdd M3] + [dict get $cdd M5] + [dict get $cgg M5]}]
    set cy [expr {[dict get $cdd M7] + [dict get $cdd M9] + [dict get $cgg M9]}]
    set kf 0.0
    set ks 0.0
    if {[dict get $a boost_fold]} {
        set cx [expr {$cx + [dict get $cgg MGf]}]
        set cgf [expr {[dict get $cgg M5] + [dict get $cdd MGf] + [dict get $cdd MGLf]}]
        set kf [expr {[dict get $gm MGf] / hypot([dict get $gds MGf] + [dict get $gds MGLf], 2 * $pi * $fu * $cgf)}]
    }
    if {[dict get $a boost_src]} {
        set cy [expr {$cy + [dict get $cgg MGs]}]
        set cgs [expr {[dict get $cgg M9] + [dict get $cdd MGs] + [dict get $cdd MGLs]}]
        set ks [expr {[dict get $gm MGs] / hypot([dict get $gds MGs] + [dict get $gds MGLs], 2 * $pi * $fu * $cgs)}]
    }
    set fx [expr {($gm5 + $gmb5) * (1 + $kf) / (2 * $pi * $cx)}]
    set fy [expr {($gm9 + $gmb9) * (1 + $ks) / (2 * $pi * $cy)}]
    set pm [expr {90 - 180 / $pi * (atan($fu / $fx) + atan($fu / $fy))}]

    # input capacitance and feedback factor of the integrator (Cs = Ci = 1 pF)
    set cin [dict get $cgg M1]
    set beta [expr {1.0 / (2.0 + $cin / 1e-12)}]

    # supply: core, boosters, bias and CMFB as on SKY130
    set nboost [expr {[dict get $a boost_fold] + [dict get $a boost_src]}]
    set idd [expr {2 * (1 + [fold $a]) * [dict get $sz i1] + 2 * $nboost * [dict get $cur MGf] + 80e-6 + 360e-6}]

    return [dict create gain_db [expr {20 * log10($gain)}] \
        ron_db [expr {20 * log10($gm1 * $ron)}] rop_db [expr {20 * log10($gm1 * $rop)}] \
        agf $agf ags $ags fu_mhz [expr {$fu / 1e6}] fx_mhz [expr {$fx / 1e6}] \
        fy_mhz [expr {$fy / 1e6}] pm $pm cin_ff [expr {$cin * 1e15}] beta $beta \
        idd_ma [expr {$idd * 1e3}] ranges [dict get $cs ranges] d $d \
        gmgds [dict map {n qq} $d {dict get $qq gm/gds}]]
}

# ----------------------------------------------------------------------------
# levels chosen from the corners
# ----------------------------------------------------------------------------

# VCM in the middle of the worst-case output window, VCM_IN in the middle of the worst
# input window, both on a 10 mV grid, iterated since the stack moves with VCM
proc study::levels {a} {
    variable corners
    variable vdd
    if {![dict exists $a vcm]} { dict set a vcm [expr {$vdd / 2}] }
    if {![dict exists $a vcm_in]} { dict set a vcm_in [expr {$vdd / 2}] }
    for {set i 0} {$i < 6} {incr i} {
        set lows {}
        set highs {}
        set floors {}
        set tops {}
        foreach c $corners {
            set rg [dict get [corner $a $c {}] ranges]
            lappend lows [dict get $rg low]
            lappend highs [dict get $rg high]
            lappend floors [dict get $rg in_floor]
            lappend tops [dict get $rg in_top]
        }
        set lo [tcl::mathfunc::max {*}$lows]
        set hi [tcl::mathfunc::min {*}$highs]
        dict set a vcm [expr {round(($lo + $hi) / 2 * 100) / 100.0}]
        set flo [tcl::mathfunc::max {*}$floors]
        set ftop [tcl::mathfunc::min {*}$tops]
        dict set a vcm_in [expr {round(($flo + $ftop) / 2 * 100) / 100.0}]
    }
    return $a
}

# ----------------------------------------------------------------------------
# report
# ----------------------------------------------------------------------------

proc study::report {name a} {
    variable corners
    variable clamps
    variable room
    set clamps {}
    if {![dict exists $a fixed_levels]} { set a [levels $a] }
    set sz [size $a]
    puts [string repeat = 78]
    puts "$name: [dict get $a about]"
    puts [format "VCM %.2f V, VCM_IN %.2f V, I1 %.1f uA, booster %g uA" [dict get $a vcm] \
        [dict get $a vcm_in] [expr {[dict get $sz i1] * 1e6}] 10]
    dict for {role x} [dict get $a roles] {
        lassign $x p l g
        set n [dict get {sink M3 casf M5 psrc M7 cass M9 boostf MGf loadf MGLf boosts MGs loads MGLs tsrc MT1 tcas MT2 pair M1} $role]
        set wv [expr {[dict exists $sz w $n] ? [format %.1f [dict get $sz w $n]] : "-"}]
        puts [format "  %-7s %-4s %s L %-4s gm/ID %-3s W %s um" $role $n $p $l $g $wv]
    }
    set clamps {}
    set figs [dict create]
    foreach c $corners { dict set figs $c [figures $a $c $sz] }
    puts [format "%-22s %9s %9s %9s" figure {*}$corners]
    foreach key {dx dy low high below above in_floor in_top in_above in_below sat_M3 sat_M5 sat_M7 sat_M9 sat_M1 sat_MT2 sat_MGLf sat_MGLs vds_M3 vds_M5 vds_M7 vds_M9} {
        if {![dict exists $figs tt ranges $key]} { continue }
        set line [format "%-22s" $key]
        foreach c $corners { append line [format " %9.3f" [dict get $figs $c ranges $key]] }
        puts $line
    }
    foreach key {gain_db ron_db rop_db agf ags fu_mhz fx_mhz fy_mhz pm cin_ff beta idd_ma} {
        set line [format "%-22s" $key]
        foreach c $corners { append line [format " %9.3f" [dict get $figs $c $key]] }
        puts $line
    }
    foreach n {M1 M3 M5 M7 M9 MGf MGLf MGs MGLs} {
        if {![dict exists $figs tt gmgds $n]} { continue }
        set line [format "%-22s" "gm/gds $n"]
        foreach c $corners { append line [format " %9.1f" [dict get $figs $c gmgds $n]] }
        puts $line
    }
    if {[dict size $clamps]} {
        puts "held inside the grid: [join [lmap {k v} $clamps {format "%s (%s)" $k $v}] {; }]"
    }
    return $figs
}
