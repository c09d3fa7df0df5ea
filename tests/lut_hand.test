# ----------------------------------------------------------------------------
# lut_hand.test  table figures against hand calculations and ngspice
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require lubgm

set build [file join $root build tests lut_hand]
file delete -force $build
file mkdir $build

set pi 3.14159265358979
set kT [expr {1.380649e-23 * 300.15}]

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc spit {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# name -> value of every "name value" line of an ngspice show or showmod listing
proc listing {log} {
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s+(\w+)\s+([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

# ----------------------------------------------------------------------------
# sky130 nfet_01v8, L 1 um, W 20 um in 4 fingers, VDS 0.6 V, VSB 0, gm/ID 10
# ----------------------------------------------------------------------------

# the table row itself (all grid values), so no interpolation enters
set kit  [lubgm::kit::load sky130]
set row  [lubgm::lut::lookup sky130 tt nfet_01v8 1 10 0.6 0]
set vgs  [dict get $row VGS]
set deck "hand check: sky130 nfet_01v8 at one table row
[lubgm::kit::header sky130 tt]
.temp 27
[lubgm::char::instance $kit nfet_01v8 m1 d g 0 0 20 1 4]
Vd d 0 0.6
Vg g 0 dc $vgs ac 1
.control
set num_threads=1
op
show m.xm1.msky130_fd_pr__nfet_01v8 : gm id cgg cgso cgdo cgbo capbd cdd weff
showmod m.xm1.msky130_fd_pr__nfet_01v8 : cgdo cjd mjd pbd cjswd mjswd pbswd cjswgd mjswgd pbswgd
ac dec 50 10meg 100g
let h21 = mag(i(vd)) / mag(i(vg))
meas ac ft_ac when h21=1
.endc
.end
"
set log [lubgm::char::ngspice $kit [file join $build sky130] hand $deck]
set split [string first "BSIM4v5 models" $log]
set op  [listing [string range $log 0 $split]]
set mod [listing [string range $log $split end]]
regexp -line {^ft_ac\s+=\s+(\S+)} $log -> ft_ac

test ft-hand {fT of the table equals gm / (2 pi Cgg) of a fresh .op, with the overlaps} -body {
    set cgg [expr {[dict get $op cgg] + [dict get $op cgso] + [dict get $op cgdo] + [dict get $op cgbo]}]
    set hand [expr {[dict get $op gm] / (2 * $pi * $cgg) / 1e9}]
    set error [expr {[dict get $row fT] / $hand - 1}]
    expr {abs($error) < 0.03 ? "within 3 %" : "off by [format %.1f [expr {100 * $error}]] %"}
} -result {within 3 %}

test ft-ac {fT of the table equals the frequency where the AC current gain is 1} -body {
    # the AC crossing also carries the gate-drain feed-through, a few per cent
    set error [expr {[dict get $row fT] / ($ft_ac / 1e9) - 1}]
    expr {abs($error) < 0.10 ? "within 10 %" : "off by [format %.1f [expr {100 * $error}]] %"}
} -result {within 10 %}

test cdd-hand {Cdd of the table equals cgdo plus the drain junction from the kit's parameters} -body {
    # drain geometry of the PDK's symbol for W 20, nf 4 (um): two drain stripes
    set w 20.0
    set nf 4
    set ad [expr {int(($nf + 1) / 2) * $w / $nf * 0.29}]
    set pd [expr {2 * int(($nf + 1) / 2) * ($w / $nf + 0.29)}]
    # the models use permod 1: the gate edges (Weff per finger) come off the perimeter
    set gate_edge [expr {[dict get $op weff] * 1e6 * $nf}]
    set vdb 0.6
    set bottom [expr {[dict get $mod cjd] * $ad * 1e-12 * (1 + $vdb / [dict get $mod pbd]) ** -[dict get $mod mjd]}]
    set side   [expr {[dict get $mod cjswd] * ($pd - $gate_edge) * 1e-6 * (1 + $vdb / [dict get $mod pbswd]) ** -[dict get $mod mjswd]}]
    set gate   [expr {[dict get $mod cjswgd] * $gate_edge * 1e-6 * (1 + $vdb / [dict get $mod pbswgd]) ** -[dict get $mod mjswgd]}]
    set overlap [expr {[dict get $mod cgdo] * $gate_edge * 1e-6}]
    set hand [expr {($bottom + $side + $gate + $overlap) * 1e15}]
    set table [expr {[dict get $row Cdd/W] * $w}]
    set error [expr {$table / $hand - 1}]
    expr {abs($error) < 0.05 ? "within 5 %" : "off by [format %.1f [expr {100 * $error}]] % ($table against $hand fF)"}
} -result {within 5 %}

test cdd-not-intrinsic {Cdd of the table is far above the model's intrinsic cdd} -body {
    expr {[dict get $row Cdd/W] * 20 > 10 * [dict get $op cdd] * 1e15}
} -result 1

# ----------------------------------------------------------------------------
# sg13_lv_nmos noise: gamma of the noise table against the model's own Sid
# ----------------------------------------------------------------------------

set sgkit [lubgm::kit::load ihp-sg13g2]
set noise [lubgm::lut::read [lubgm::lut::path [lubgm::lut::committed_dir] ihp-sg13g2 tt sg13_lv_nmos noise.tsv]]
set nrow {}
foreach r [dict get $noise rows] {
    if {[lindex $r 0] == 1 && [lindex $r 3] == 10} { set nrow $r }
}
set nvgs [dict get [lubgm::lut::lookup ihp-sg13g2 tt sg13_lv_nmos 1 10 [lindex $nrow 2] 0] VGS]
set deck "hand check: sg13_lv_nmos thermal noise
[lubgm::kit::header ihp-sg13g2 tt]
.temp 27
[lubgm::char::instance $sgkit sg13_lv_nmos m1 d g 0 0 20 1 4]
Vd d 0 [lindex $nrow 2]
Vg g 0 $nvgs
.control
set num_threads=1
op
show n.xm1.nsg13_lv_nmos : gm sid fknee
.endc
.end
"
set sgop [listing [lubgm::char::ngspice $sgkit [file join $build sg13g2] noise $deck]]

test gamma-psp {gamma at 100 MHz of the noise table equals Sid / (4 kT gm) of the model} -body {
    # the flicker part at 100 MHz is fknee / 100 MHz of the thermal part
    set thermal [expr {[dict get $sgop sid] / (4 * $kT * [dict get $sgop gm])}]
    set gamma [expr {$thermal * (1 + [dict get $sgop fknee] / 1e8)}]
    set error [expr {[lindex $nrow 7] / $gamma - 1}]
    expr {abs($error) < 0.05 ? "within 5 %" : "off by [format %.1f [expr {100 * $error}]] %"}
} -result {within 5 %}

# ----------------------------------------------------------------------------
# check-lut catches a table off by a factor of 2
# ----------------------------------------------------------------------------

proc doubled {column} {
    global build
    set dir [file join $build doubled_[string map {/ _} $column]]
    file delete -force $dir
    foreach device {sg13_lv_nmos sg13_lv_pmos} {
        set path [lubgm::lut::path [lubgm::lut::committed_dir] ihp-sg13g2 tt $device]
        set table [lubgm::lut::read $path]
        set c [lsearch -exact [dict get $table columns] $column]
        set rows {}
        foreach r [dict get $table rows] {
            if {$device eq "sg13_lv_nmos"} { lset r $c [expr {2 * [lindex $r $c]}] }
            lappend rows $r
        }
        lubgm::lut::write [lubgm::lut::path $dir ihp-sg13g2 tt $device] copy \
            [dict get $table header] [dict get $table columns] $lubgm::lut::units $rows
    }
    return $dir
}

foreach {column quantity} {ID/W ID Cdd/W Cdd fT fT gm/gds gm/gds} {
    test factor-two-[string map {/ _} $column] "check-lut fails when $column of one table is doubled" -body {
        set dir [doubled $column]
        set status [catch {
            exec [info nameofexecutable] [file join $root bin lubgm] check-lut --kit ihp-sg13g2 \
                --corner tt --lut $dir --work [file join $build work_[string map {/ _} $column]] 2>@1
        } out]
        list $status [regexp "lubgm:check-lut:ihp-sg13g2:tt:sg13_lv_nmos:p\\d+:$quantity  \\(not in signoff/pending\\)" $out]
    } -result {1 1}
}

cleanupTests
