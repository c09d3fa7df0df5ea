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
test size-room-just-inside {a room target of 0.353 V is met} -body {
    set out [file join $build inside.tcl]
    lassign [size_run --kit sky130 --topology fc --spec [file join $cases room_just_inside.tcl] \
        --out $out] code text
    list $code [file exists $out]
} -result {0 1}

test size-room-just-past {a room target of 0.354 V exits 2, names M5 at ss, writes nothing} -body {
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
# between 76.09 and 76.11 dB (PMOS source 2 um, cascode 1 um, at ss) with the committed
# tables and wiring allowance
test size-sg13g2-gain-inside {an SG13G2 gain target of 76.09 dB is met} -body {
    set out [file join $build sg_inside.tcl]
    lassign [size_run --kit ihp-sg13g2 --topology fc --spec [file join $cases sg13_gain_inside.tcl] \
        --out $out] code text
    list $code [file exists $out] [string match "*chosen: PMOS source L 2 um, PMOS cascode L 1 um*" $text]
} -result {0 1 1}

test size-sg13g2-gain-past {an SG13G2 gain target of 76.11 dB exits 2 naming M7, M9} -body {
    set out [file join $build sg_gain.tcl]
    lassign [size_run --kit ihp-sg13g2 --topology fc --spec [file join $cases sg13_gain_past.tcl] \
        --out $out] code text
    list $code [regexp {M7, M9 at (tt|ss|ff): gain} $text] [file exists $out]
} -result {2 1 0}

# width format
test size-um-format {widths keep 0.001 um over 1000 um and drop trailing zeros} -body {
    lmap x {2486.88 1243.44 290.0 0.42 1e-4} { lubgm::size::um $x }
} -result {2486.88 1243.44 290 0.42 0}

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
# layout units of the matched groups
# ----------------------------------------------------------------------------

# unit picked for members {name width ratio ...}: {unit units-per-member worst %}
proc pick {members {tolerance 0.01} {fitted 0}} {
    set kit [lubgm::kit::load sky130]
    set p [lubgm::size::pick_unit $kit pfet_01v8 test $members $tolerance $fitted]
    set units [dict map {name row} [dict get $p rows] { dict get $row units }]
    list [dict get $p unit] $units [format %.3f [expr {100 * [dict get $p worst]}]]
}

test units-ratio-just-inside {a width ratio 0.99 % off its target takes one unit each} -body {
    pick {{A 10 1} {B 10.1 1}}
} -result {{finger_w 5 nf 2} {A 1 B 1} 0.990}

test units-ratio-just-past {a ratio 1.01 % off at every count of units is refused, naming it} -body {
    list [catch {pick {{A 10 1} {B 10.102 1}}} msg opts] [dict get $opts -errorcode] \
        [regexp {test: no unit of 1 to 32 units of A .* leaves B 1\.01 %} $msg]
} -result {1 {LUBGM USAGE} 1}

test units-worst-names-b-first {the refusal names the worst member when it comes first} -body {
    catch {pick {{A 10 1} {B 10.102 1} {C 10.05 1}}} msg
    regexp {leaves B 1\.01 %} $msg
} -result 1

test units-worst-names-b-last {the refusal names the worst member when it comes last} -body {
    catch {pick {{A 10 1} {C 10.05 1} {B 10.102 1}}} msg
    regexp {leaves B 1\.01 %} $msg
} -result 1

test units-fewest-first {a half-width member takes the reference in two units, not one} -body {
    pick {{A 10 1} {B 5 0.5}}
} -result {{finger_w 2.5 nf 2} {A 2 B 1} 0.000}

test units-worst-either-order {the worst error is the same with the members swapped} -body {
    list [lindex [pick {{A 10 1} {B 10.05 1} {C 20.15 2}}] 2] \
         [lindex [pick {{A 10 1} {C 20.15 2} {B 10.05 1}}] 2]
} -result {0.744 0.744}

test units-fitted-reference {a fitted reference is held to its own width within the tolerance} -body {
    list [lindex [pick {{A 0.4749 1}} 0.01 0] 2] [catch {pick {{A 0.4749 1}} 0.01 1} msg] \
        [lindex [pick {{A 0.4753 1}} 0.01 1] 2]
} -result {0.000 1 0.989}

test units-tolerance-garbled {a ratio tolerance that is no positive number exits 2} -body {
    list [catch {lubgm::size::tolerance {ratio_tolerance_pct x}} msg opts] \
        [dict get $opts -errorcode] [catch {lubgm::size::tolerance {ratio_tolerance_pct 0}}]
} -result {1 {LUBGM USAGE} 1}

test units-refused-run {no unit within 0.001 % exits 2 naming a group, writes nothing} -body {
    set out [file join $build tiny.tcl]
    lassign [size_run --kit sky130 --topology fc --spec [file join $cases ratio_tolerance_tiny.tcl] \
        --wiring [file join $cases wiring_none_sky130.tcl] --out $out] code text
    list $code [regexp {IBIAS mirrors: no unit of 1 to 32 units of MB0} $text] [file exists $out]
} -result {2 1 0}

# input pair pattern
test pair-pattern-four {four units a device give two rows A B B A and B A A B} -body {
    lubgm::size::pair_pattern 4
} -result {{A B B A} {B A A B}}

test pair-pattern-six {six units a device keep a common centroid} -body {
    llength [lindex [lubgm::size::pair_pattern 6] 0]
} -result 6

test pair-pattern-odd {three units a device are refused} -body {
    list [catch {lubgm::size::pair_pattern 3} msg opts] [dict get $opts -errorcode] \
        [string match "*no common centroid*" $msg]
} -result {1 {LUBGM USAGE} 1}

test pair-pattern-garbled {a unit count that is no integer is refused} -body {
    catch {lubgm::size::pair_pattern four}
} -result 1

test pair-w-halved {the W-halved fault halves the finger width and keeps units and fingers} -body {
    set m1 [lubgm::size::halve_pair {model pfet_01v8_lvt l 0.5 w 102 nf 6 units 4 finger_w 4.25}]
    list [dict get $m1 w] [dict get $m1 nf] [dict get $m1 units] [dict get $m1 finger_w]
} -result {51 6 4 2.125}

# units in sizes.tcl: units * unit nf * finger width is W, units * unit nf is nf, and
# every member of a matched group carries a unit
foreach kit {sky130 ihp-sg13g2} {
    test units-sizes-$kit "sizes.tcl on $kit draws every matched device in whole units" -body {
        set out [file join $build units_$kit.tcl]
        lassign [size_run --kit $kit --topology fc --wiring [file join $cases wiring_none_$kit.tcl] \
            --out $out] code text
        set sizes {}
        source $out
        set bad {}
        set drawn 0
        dict for {name x} [dict get $sizes cells fc_ota devices] {
            if {![dict exists $x unit]} {
                if {$name in {MB0 MB1 MB2 MT1 M7 M8 MGL5 MGL6 M3 M4 MC5 MC3 MC4 MC6 MN0 MNC MC0 MPC}} {
                    lappend bad "$name has no unit"
                }
                continue
            }
            incr drawn
            set unit [dict get $x unit]
            set w [expr {[dict get $x units] * [dict get $unit nf] * [dict get $unit finger_w]}]
            if {abs($w - [dict get $x w]) > 1e-6} { lappend bad "$name W [dict get $x w] not $w" }
            if {[dict get $x units] * [dict get $unit nf] != [dict get $x nf]} {
                lappend bad "$name nf [dict get $x nf]"
            }
        }
        list $code $drawn $bad
    } -result {0 18 {}}
}

# ----------------------------------------------------------------------------
# hand check of the predicted gain and UGB at tt
# ----------------------------------------------------------------------------

# operating point at tt as lubgm size prints it, W (um) from sizes.tcl
# The small-signal values come from the tables, and the equations are written out again.
set op {
    M1   {model pfet_01v8_lvt l 0.5  w 108   id 155.1 gmid 9.951  vds 0.563 vsb 0}
    M3   {model nfet_01v8     l 1    w 34    id 312.6 gmid 6.886  vds 0.489 vsb 0}
    M5   {model nfet_01v8     l 0.5  w 104.5 id 157.5 gmid 17.926 vds 0.461 vsb 0.489}
    M7   {model pfet_01v8     l 1    w 237.6 id 157.5 gmid 11.884 vds 0.241 vsb 0}
    M9   {model pfet_01v8     l 0.75 w 290   id 157.5 gmid 13.935 vds 0.609 vsb 0.241}
    MG5  {model nfet_01v8_lvt l 1    w 22.5  id 9.8   gmid 20.013 vds 1.254 vsb 0}
    MGL5 {model pfet_01v8     l 1    w 14.4  id 9.8   gmid 11.998 vds 0.546 vsb 0}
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
# 2.00 fF/um2 and 0.19 fF/um, drains of M5 and M9, one transmission gate and the output's
# wiring allowance
proc hand_ugb_mhz {{scale 1}} {
    global pi root
    set wiring [lubgm::size::load_wiring [file join $root design sky130 fc wiring.tcl] sky130]
    set c [expr {1e-12 + (2.00 * 49 + 0.19 * 28) * 1e-15 + [dict get $wiring VOUT] * 1e-15 \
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

# ----------------------------------------------------------------------------
# wiring allowance
# ----------------------------------------------------------------------------

# estimate at X1 on SG13G2 from the committed sizes: Metal1 of 0.5 um at the nominal
# 35.015 aF/um2 and 39.585 aF/um per edge, 1 um of it per um of width and 10 um per
# device; X1 meets M1 (4 units of 66.5 um), M3 152 um, M5 100 um and MG5 38 um
test wiring-estimate-hand {the X1 estimate on SG13G2 matches the rule worked out in the test} -body {
    set sizes {}
    source [file join $root design ihp-sg13g2 fc sizes.tcl]
    set e [dict get [lubgm::size::wiring_estimate ihp-sg13g2 $sizes] X1]
    set per_um [expr {(35.015 * 0.5 + 2 * 39.585) * 1e-3}]
    set hand [expr {$per_um * ((4 * 66.5 + 152 + 100 + 38) + 4 * 10)}]
    list [format %.2f [dict get $e width]] [dict get $e devices] \
        [expr {abs([dict get $e ff] - $hand) < 0.05 ? "ok" : "[dict get $e ff] against $hand"}]
} -result {556.00 4 ok}

test wiring-command {lubgm wiring writes a file that lubgm size reads back} -body {
    set out [file join $build wiring_sg13.tcl]
    set status [catch {exec tclsh [file join $root bin lubgm] wiring --kit ihp-sg13g2 \
        --sizes [file join $root design ihp-sg13g2 fc sizes.tcl] --out $out 2>@1} text]
    set loaded [lubgm::size::load_wiring $out ihp-sg13g2]
    list $status [dict keys $loaded] [dict get $loaded X1]
} -result {0 {X1 Y1 G5 VOUT TAIL} 57.6}

# refusals of the wiring file
foreach {name file why} {
    missing    absent.tcl             "*no wiring allowance*"
    garbled    wiring_garbled.tcl     "*does not read as Tcl*"
    not-number wiring_not_number.tcl  "*node G5 'many'*"
    no-node    wiring_no_node.tcl     "*no value for node X1*"
} {
    test wiring-$name "a wiring file $file exits 2 and writes nothing" -body {
        set out [file join $build wiring_$name.tcl]
        lassign [size_run --kit ihp-sg13g2 --topology fc --wiring [file join $cases $file] \
            --out $out] code text
        list $code [string match $why $text] [file exists $out]
    } -result {2 1 0}
}

test wiring-wrong-kit {the SKY130 wiring file given to SG13G2 exits 2} -body {
    lassign [size_run --kit ihp-sg13g2 --topology fc \
        --wiring [file join $root design sky130 fc wiring.tcl] \
        --out [file join $build wiring_kit.tcl]] code text
    list $code [string match "*is for kit sky130, not ihp-sg13g2*" $text]
} -result {2 1}

# SG13G2 design at PMOS source L 1.5 um and cascode L 1 um, sized without wiring
proc sg13_setup {} {
    global root
    set k ihp-sg13g2
    foreach v {switch capacitor sat_margin} {
        set lubgm::size::$v [dict get $lubgm::size::kit_parts $k $v]
    }
    set lubgm::size::roles [dict get $lubgm::size::kit_roles $k]
    set spec {}
    source [file join $root specs integrator.tcl]
    return [list [lubgm::kit::load $k] $spec]
}

# allowance in fF on the named nodes, 0 on the rest
proc allow {args} {
    set lubgm::size::wiring [dict create X1 0.0 Y1 0.0 G5 0.0 VOUT 0.0 TAIL 0.0]
    foreach {node ff} $args { dict set lubgm::size::wiring $node [expr {$ff * 1e-15}] }
}

lassign [sg13_setup] sg_kit sg_spec
allow
set sg_design [lubgm::size::design $sg_kit $sg_spec 1.5 1]

# figures at tt of the SG13G2 design under an allowance
proc sg13_figures {args} {
    global sg_kit sg_spec sg_design
    allow {*}$args
    set e [lubgm::size::evaluate $sg_kit $sg_spec $sg_design 1 tt]
    return [dict get $e tt figures]
}

# 100 fF at X1 took 3.0 deg on the sizes with PMOS lengths 2 and 1 um (2026-12-23)
test wiring-pm-x1 {100 fF at X1 lowers the SG13G2 phase margin at tt by 2 to 9 deg} -body {
    set drop [expr {[dict get [sg13_figures] pm_deg] - [dict get [sg13_figures X1 100] pm_deg]}]
    expr {$drop >= 2 && $drop <= 9 ? "ok" : "falls by $drop deg"}
} -result ok

test wiring-x1-over-y1 {100 fF moves the phase margin more at X1 than at Y1} -body {
    set x [dict get [sg13_figures X1 100] pm_deg]
    set y [dict get [sg13_figures Y1 100] pm_deg]
    set base [dict get [sg13_figures] pm_deg]
    list [expr {$base - $x > 2}] [expr {$base - $y < 0.5 * ($base - $x)}]
} -result {1 1}

test wiring-x1-over-y1-swapped {X1 100 fF and Y1 50 fF give less margin than the reverse} -body {
    set a [dict get [sg13_figures X1 100 Y1 50] pm_deg]
    set b [dict get [sg13_figures X1 50 Y1 100] pm_deg]
    expr {$a < $b - 1 ? "ok" : "X1 heavy $a deg, Y1 heavy $b deg"}
} -result ok

test wiring-nodes-joined {each allowance joins its own capacitance in full} -body {
    set base [sg13_figures]
    set out {}
    foreach {node key} {X1 cx G5 cg VOUT cout} {
        set moved [sg13_figures $node 100]
        lappend out $node [expr {round(([dict get $moved $key] - [dict get $base $key]) * 1e15)}]
    }
    set out
} -result {X1 100 G5 100 VOUT 100}

test wiring-ugb-loop {the UGB loop of design holds the target within 1 % with 100 fF on the outputs} -body {
    global sg_kit sg_spec sg_design
    set unsized [dict get [sg13_figures VOUT 100] ugb_mhz]
    allow VOUT 100
    set d [lubgm::size::design $sg_kit $sg_spec 1.5 1]
    set e [lubgm::size::evaluate $sg_kit $sg_spec $d 1 tt]
    list [expr {$unsized < 0.99 * 190}] [expr {[dict get $e tt figures ugb_mhz] >= 0.99 * 190}]
} -result {1 1}

test wiring-not-loaded {figures without a loaded allowance fail rather than take zero} -body {
    global sg_kit sg_spec sg_design
    set lubgm::size::wiring {}
    catch {lubgm::size::evaluate $sg_kit $sg_spec $sg_design 1 tt} msg
    set msg
} -match glob -result "no wiring allowance loaded for node *"

# gate area: W*L over the devices of sizes.tcl, input pair units with their mult
test gate-area-hand {the gate area equals W*L summed over the written sizes.tcl} -body {
    global sg_kit sg_design
    allow
    set e [lubgm::size::evaluate $sg_kit $sg_spec $sg_design]
    set sizes {}
    eval [lubgm::size::fc_text $sg_kit $sg_design $e]
    set hand 0.0
    foreach cell {fc_ota fc_inpair} {
        dict for {name x} [dict get $sizes cells $cell devices] {
            if {![dict exists $x l] || [dict exists $x c0]} { continue }
            set mult [expr {[dict exists $x mult] ? [dict get $x mult] : 1}]
            set hand [expr {$hand + [dict get $x w] * [dict get $x l] * $mult}]
        }
    }
    set tool [lubgm::size::gate_area $sg_design]
    expr {abs($tool - $hand) < 0.01 ? "ok" : "$tool against $hand"}
} -result ok

# ----------------------------------------------------------------------------
# noise and swing
# ----------------------------------------------------------------------------

set noise_kit [lubgm::kit::load sky130]

# rows {gm/ID ID/W vn_1M gamma} of one L of a committed noise table, copied into the test
proc noise_rows {model l} {
    global root
    set rows {}
    foreach line [split [slurp [file join $root tests cases lut sky130 tt $model.noise.tsv]] \n] {
        set fields [split $line \t]
        if {[llength $fields] == 8 && [lindex $fields 0] == $l} {
            lappend rows [list [lindex $fields 3] [lindex $fields 4] [lindex $fields 6] \
                [lindex $fields 7]]
        }
    }
    return $rows
}

# 4kT at 27 C, J
set four_kt [expr {4 * 1.380649e-23 * 300.15}]

# input pair of the SKY130 design at tt: gm/ID 9.83 between the table's 6 and 10
test noise-thermal-hand {M1's thermal term is 4kT gamma / gm with gamma interpolated in the test} -body {
    lassign [lindex [noise_rows pfet_01v8_lvt 0.5] 0] g0 idw0 vn0 gamma0
    lassign [lindex [noise_rows pfet_01v8_lvt 0.5] 1] g1 idw1 vn1 gamma1
    set gamma [expr {$gamma0 + (9.83 - $g0) / ($g1 - $g0) * ($gamma1 - $gamma0)}]
    set gm [expr {9.83 * 141.5e-6}]
    set hand [expr {$four_kt * $gamma / $gm}]
    set dev {model pfet_01v8_lvt l 0.5 w 96}
    lassign [lubgm::size::gate_noise $noise_kit tt M1 $dev [dict create gmid 9.83 gm $gm]] thermal
    expr {abs($thermal / $hand - 1) < 0.01 ? "ok" : "$thermal against $hand V^2/Hz"}
} -result ok

# at a table point the two terms add up to the table's density over W
test noise-table-density {at gm/ID 10 thermal and flicker give vn_1M^2 / W of the table} -body {
    lassign [lindex [noise_rows nfet_01v8 1] 1] g idw vn gamma
    set w 30
    set gm [expr {$g * $idw * 1e-6 * $w}]
    set dev [dict create model nfet_01v8 l 1 w $w]
    lassign [lubgm::size::gate_noise $noise_kit tt M3 $dev [dict create gmid $g gm $gm]] thermal flicker
    set table [expr {$vn * $vn * 1e-18 / $w}]
    list [expr {abs(($thermal + $flicker) / $table - 1) < 0.001}] \
        [expr {abs($thermal / ($four_kt * $gamma / $gm) - 1) < 0.001}]
} -result {1 1}

# hand sum at table points: M1 and M7 at gm/ID 10, M3 at 6, each side twice, the
# tail not at all
test noise-input-hand {input-referred noise: 2 (vn1^2 + (gm3/gm1)^2 vn3^2 + (gm7/gm1)^2 vn7^2)} -body {
    set parts {M1 {pfet_01v8_lvt 0.5 96 1} M3 {nfet_01v8 1 30 0} M7 {pfet_01v8 1 110 1} \
        MT1 {pfet_01v8 1 220 1}}
    set s [dict create]
    set d [dict create]
    set sum 0.0
    foreach {name part} $parts {
        lassign $part model l w row
        lassign [lindex [noise_rows $model $l] $row] g idw vn gamma
        set gm [expr {$g * $idw * 1e-6 * $w}]
        dict set s $name [dict create gmid $g gm $gm]
        dict set d devices $name [dict create model $model l $l w $w]
        set density($name) [expr {$vn * $vn * 1e-18 / $w}]
        set gms($name) $gm
    }
    foreach name {M1 M3 M7} {
        set sum [expr {$sum + 2 * ($gms($name) / $gms(M1)) ** 2 * $density($name)}]
    }
    set hand [expr {sqrt($sum) * 1e9}]
    set tool [dict get [lubgm::size::noise $noise_kit $d tt [dict create s $s]] vn_1mhz_nv]
    expr {abs($tool / $hand - 1) < 0.001 ? "ok" : "$tool against $hand nV/sqrt(Hz)"}
} -result ok

test noise-largest {the three largest contributors, largest first, in either order of input} -body {
    set rows {}
    foreach {name power} {M1/M2 3e-18 M3/M4 1e-18 M7/M8 2e-18 MT1 0.5e-18} {
        lappend rows [dict create name $name power $power]
    }
    list [lubgm::size::largest $rows] [lubgm::size::largest [lreverse $rows]]
} -result {{M1/M2 M7/M8 M3/M4} {M1/M2 M7/M8 M3/M4}}

test noise-l-absent {an L the noise table lacks fails naming the table's lengths} -body {
    catch {lubgm::size::noise_point $noise_kit tt MC3 pfet_01v8_lvt 0.15 10} msg
    set msg
} -match glob -result "MC3 (pfet_01v8_lvt) at tt: L 0.15 um is not in the noise table (L 0.35, *"

test noise-table-missing {a device without a noise table fails} -body {
    catch {lubgm::size::noise_table $noise_kit tt nfet_none} msg
    set msg
} -match glob -result "no table *nfet_none.noise.tsv"

test noise-held-past-end {gm/ID past the table's last point takes gamma and flicker there, noted} -body {
    set lubgm::size::noise_notes {}
    set at_end [lubgm::size::noise_point $noise_kit tt M1 pfet_01v8_lvt 0.5 18]
    set past [lubgm::size::noise_point $noise_kit tt M1 pfet_01v8_lvt 0.5 21.5]
    list [expr {$at_end eq $past}] [dict get $lubgm::size::noise_notes "M1 pfet_01v8_lvt 0.5 18"]
} -result {1 {21.5 21.5}}

# swing: 4 times the smaller room, VCM 0.95 V on SKY130
proc swing_of {x1 vdsat5 y1 vdsat9} {
    global root
    set spec {}
    source [file join $root specs integrator.tcl]
    set op [dict create v [dict create X1 $x1 Y1 $y1] \
        s [dict create M5 [dict create vdsat $vdsat5] M9 [dict create vdsat $vdsat9]]]
    return [format %.4f [lubgm::size::swing [lubgm::kit::load sky130] $spec $op]]
}

test swing-room-below {less room below VCM sets the swing} -body {
    swing_of 0.6 0.12 1.45 0.15
} -result 0.9200

test swing-room-above {less room above VCM sets the swing} -body {
    swing_of 0.55 0.12 1.35 0.15
} -result 1.0000

test swing-written {sizes.tcl predicts the noise and the swing at every corner} -body {
    set out [file join $build noise_swing.tcl]
    lassign [size_run --kit sky130 --topology fc --out $out] code text
    set sizes {}
    source $out
    set found {}
    foreach corner {tt ss ff} {
        foreach figure {vn_1mhz_nv vpp_diff_v} {
            lappend found [string is double -strict [dict get $sizes predicted $corner $figure]]
        }
    }
    list $code $found [regexp {largest at tt: \S+, \S+, \S+} $text]
} -result {0 {1 1 1 1 1 1} 1}

cleanupTests
