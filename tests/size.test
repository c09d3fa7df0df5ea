# ----------------------------------------------------------------------------
# size.test     lubgm size: reproducible sizes, ranges, refusals, hand check
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require lubgm

set build [file join $root build tests size]
file delete -force $build
file mkdir $build
set cases [file join $root tests cases size]
set pi 3.14159265358979

# bin/lubgm size: {status output}
proc size_run {args} {
    global root
    set status [catch {exec tclsh [file join $root bin lubgm] size {*}$args 2>@1} out opts]
    set code 0
    if {$status} { lassign [dict get $opts -errorcode] kind pid code }
    return [list $code $out]
}

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# committed sizes
foreach kit {sky130 ihp-sg13g2} {
    test size-rewrites-committed-$kit "lubgm size writes the committed $kit sizes.tcl byte for byte" -body {
        set out [file join $build $kit.tcl]
        lassign [size_run --kit $kit --topology fc --out $out] code text
        list $code [expr {[slurp $out] eq [slurp [file join $root design $kit fc sizes.tcl]]}]
    } -result {0 1}
}

# ranges: the most room below VCM at ss that any pair of lengths reaches lies between
# 0.268 and 0.269 V with the committed tables
test size-room-just-inside {a room target of 0.268 V is met} -body {
    set out [file join $build inside.tcl]
    lassign [size_run --kit sky130 --topology fc --spec [file join $cases room_just_inside.tcl] \
        --out $out] code text
    list $code [file exists $out]
} -result {0 1}

test size-room-just-past {a room target of 0.269 V exits 2, names M5 at ss, writes nothing} -body {
    set out [file join $build past.tcl]
    lassign [size_run --kit sky130 --topology fc --spec [file join $cases room_just_past.tcl] \
        --out $out] code text
    list $code [string match "*M5 at ss: room below VCM*" $text] [file exists $out]
} -result {2 1 0}

test size-gain-unreachable {an unreachable gain exits 2 naming M7, M9 and a corner} -body {
    set out [file join $build gain.tcl]
    lassign [size_run --kit sky130 --topology fc --spec [file join $cases gain_unreachable.tcl] \
        --out $out] code text
    list $code [regexp {M7, M9 at (tt|ss|ff): gain} $text] [file exists $out]
} -result {2 1 0}

# refusals
test size-no-targets {a specification without targets exits 2} -body {
    lassign [size_run --kit sky130 --topology fc --spec [file join $cases no_targets.tcl] \
        --out [file join $build none.tcl]] code text
    list $code [string match "*no targets*" $text]
} -result {2 1}

test size-missing-spec {a missing specification file exits 2} -body {
    lindex [size_run --kit sky130 --topology fc --spec [file join $cases absent.tcl] \
        --out [file join $build none.tcl]] 0
} -result 2

test size-nokit {an unknown kit exits 2 naming the known kits} -body {
    lassign [size_run --kit nokit --topology fc] code text
    list $code [string match "*known kits: ihp-sg13g2, sky130*" $text]
} -result {2 1}

test size-topology {a topology not built yet exits 2} -body {
    lindex [size_run --kit sky130 --topology miller --out [file join $build m.tcl]] 0
} -result 2

# targets per kit
proc spec_targets {kit} {
    global root
    set spec {}
    source [file join $root specs integrator.tcl]
    lubgm::size::targets [lubgm::kit::load $kit] $spec
}

test size-kit-targets {SG13G2 takes its own gain and phase-margin targets, the rest shared} -body {
    set t [spec_targets ihp-sg13g2]
    list [dict get $t dc_gain_db] [dict get $t pm_deg] [dict get $t ugb_mhz] [dict get $t out_room_v]
} -result {76 55 190 0.25}

test size-kit-targets-shared {SKY130 keeps the shared targets} -body {
    set t [spec_targets sky130]
    list [dict get $t dc_gain_db] [dict get $t pm_deg]
} -result {78 60}

# SG13G2 gain: the most gain at the worst corner that any pair of lengths reaches lies
# between 76.8 and 76.9 dB (PMOS source 1.5 um, cascode 1 um) with the committed tables
test size-sg13g2-gain-inside {an SG13G2 gain target of 76.8 dB is met} -body {
    set out [file join $build sg_inside.tcl]
    lassign [size_run --kit ihp-sg13g2 --topology fc --spec [file join $cases sg13_gain_inside.tcl] \
        --out $out] code text
    list $code [file exists $out] [string match "*chosen: PMOS source L 1.5 um, PMOS cascode L 1 um*" $text]
} -result {0 1 1}

test size-sg13g2-gain-past {an SG13G2 gain target of 76.9 dB exits 2 naming M7, M9} -body {
    set out [file join $build sg_gain.tcl]
    lassign [size_run --kit ihp-sg13g2 --topology fc --spec [file join $cases sg13_gain_past.tcl] \
        --out $out] code text
    list $code [regexp {M7, M9 at (tt|ss|ff): gain} $text] [file exists $out]
} -result {2 1 0}

# finger grid
test size-round-w {widths go to an even count of fingers of at most 5 um, on 0.25 um} -body {
    set kit [lubgm::kit::load sky130]
    set out {}
    foreach w {0.3 1.1 6.4 9.8 10.1 57 170} {
        lappend out [lubgm::size::round_w $kit nfet_01v8 $w]
    }
    set out
} -result {{0.5 1} {1 1} {6.5 2} {10 2} {10 4} {57 12} {170 34}}

test size-fine-w {matched widths: even fingers of at most 5 um, each on 0.01 um; one under 2 um} -body {
    set kit [lubgm::kit::load ihp-sg13g2]
    set out {}
    foreach w {1.994 2.0 10.0 10.01 59.237} {
        lappend out [lubgm::size::fine_w $kit sg13_lv_nmos $w]
    }
    set out
} -result {{1.99 1} {2 2} {10 2} {10 4} {59.28 12}}

# ----------------------------------------------------------------------------
# hand check of the predicted gain and UGB at tt
# ----------------------------------------------------------------------------

# operating point at tt as lubgm size prints it, W (um) from sizes.tcl
# The small-signal values come from the tables, and the equations are written out again.
set op {
    M1   {model pfet_01v8_lvt l 0.5  w 96   id 141.2 gmid 9.753  vds 0.467 vsb 0}
    M3   {model nfet_01v8     l 1    w 30   id 282.3 gmid 6.842  vds 0.594 vsb 0}
    M5   {model nfet_01v8     l 0.5  w 38   id 141.2 gmid 14.014 vds 0.406 vsb 0.594}
    M7   {model pfet_01v8     l 1    w 110  id 141.2 gmid 9.422  vds 0.338 vsb 0}
    M9   {model pfet_01v8     l 0.75 w 120  id 141.2 gmid 11.030 vds 0.462 vsb 0.338}
    MG5  {model nfet_01v8_lvt l 1    w 4    id 9.646 gmid 13.108 vds 1.2   vsb 0}
    MGL5 {model pfet_01v8     l 1    w 7.5  id 9.646 gmid 9.431  vds 0.364 vsb 0}
}

proc small {name} {
    global op
    set p [dict get $op $name]
    set q [lubgm::lut::lookup sky130 tt [dict get $p model] [dict get $p l] [dict get $p gmid] \
        [dict get $p vds] [dict get $p vsb]]
    set gm [expr {[dict get $p gmid] * [dict get $p id] * 1e-6}]
    return [dict create gm $gm gds [expr {$gm / [dict get $q gm/gds]}] \
        gmb [expr {$gm * [dict get $q gmb/gm]}] \
        cdd [expr {[dict get $q Cdd/W] * [dict get $p w] * 1e-15}]]
}

# gain gm1 (Ron || Rop), booster gain AG = gmG / (gdsG + gdsGL)
# swap trades the values of two devices, and scale multiplies gm1
proc hand_gain_db {{scale 1} {swap {}}} {
    foreach n {M1 M3 M5 M7 M9 MG5 MGL5} { set s($n) [small $n] }
    if {$swap ne ""} {
        lassign $swap a b
        set t $s($a)
        set s($a) $s($b)
        set s($b) $t
    }
    set gm1 [expr {$scale * [dict get $s(M1) gm]}]
    set ro1 [expr {1 / [dict get $s(M1) gds]}]
    set ro3 [expr {1 / [dict get $s(M3) gds]}]
    set ro5 [expr {1 / [dict get $s(M5) gds]}]
    set ro7 [expr {1 / [dict get $s(M7) gds]}]
    set ro9 [expr {1 / [dict get $s(M9) gds]}]
    set ag [expr {[dict get $s(MG5) gm] / ([dict get $s(MG5) gds] + [dict get $s(MGL5) gds])}]
    set rs [expr {$ro1 * $ro3 / ($ro1 + $ro3)}]
    set ron [expr {$ro5 + $rs * (1 + ((1 + $ag) * [dict get $s(M5) gm] + [dict get $s(M5) gmb]) * $ro5)}]
    set rop [expr {$ro9 + $ro7 * (1 + ([dict get $s(M9) gm] + [dict get $s(M9) gmb]) * $ro9)}]
    return [expr {20 * log10($gm1 * $ron * $rop / ($ron + $rop))}]
}

# UGB gm1 / (2 pi Cout): 1 pF load, the 7 um x 7 um sense capacitor at the typical
# 2.00 fF/um2 and 0.19 fF/um, drains of M5 and M9 and one transmission gate
proc hand_ugb_mhz {{scale 1}} {
    global pi
    set c [expr {1e-12 + (2.00 * 49 + 0.19 * 28) * 1e-15 \
        + [dict get [small M5] cdd] + [dict get [small M9] cdd]}]
    foreach {model l} {nfet_01v8_lvt 0.15 pfet_01v8_lvt 0.35} {
        set q [lubgm::lut::lookup sky130 tt $model $l 10 0.6 0]
        set c [expr {$c + [dict get $q Cdd/W] * 1e-15}]
    }
    return [expr {$scale * [dict get [small M1] gm] / (2 * $pi * $c) / 1e6}]
}

proc predicted {figure} {
    global root
    set sizes {}
    source [file join $root design sky130 fc sizes.tcl]
    return [dict get $sizes predicted tt $figure]
}

test hand-gain {predicted gain within 0.3 dB of the hand figure} -body {
    set d [expr {abs([hand_gain_db] - [predicted dc_gain_db])}]
    expr {$d < 0.3 ? "ok" : "off by $d dB"}
} -result ok

test hand-ugb {predicted UGB within 2 % of the hand figure} -body {
    set e [expr {abs([hand_ugb_mhz] / [predicted ugb_mhz] - 1)}]
    expr {$e < 0.02 ? "ok" : "off by [expr {100 * $e}] %"}
} -result ok

test hand-catches-gm-doubled {gm1 doubled moves both figures past their tolerance} -body {
    list [expr {abs([hand_gain_db 2] - [predicted dc_gain_db]) > 0.3}] \
         [expr {abs([hand_ugb_mhz 2] / [predicted ugb_mhz] - 1) > 0.02}]
} -result {1 1}

test hand-catches-wrong-gds {M7 and M9 values swapped move the gain past 0.3 dB} -body {
    expr {abs([hand_gain_db 1 {M7 M9}] - [predicted dc_gain_db]) > 0.3}
} -result 1

test hand-catches-wrong-sink {M1 and M3 values swapped move the gain past 0.3 dB} -body {
    expr {abs([hand_gain_db 1 {M1 M3}] - [predicted dc_gain_db]) > 0.3}
} -result 1

cleanupTests
