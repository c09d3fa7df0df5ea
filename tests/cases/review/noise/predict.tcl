# ----------------------------------------------------------------------------
# predict.tcl   predicted noise of one sky130 fc option
# ----------------------------------------------------------------------------

# tclsh predict.tcl NAME: sizes into build/study_noise/NAME/sizes.tcl and the predicted
# figures per corner. Environment: ROLES ("role {key value ...} ..."), FOLD (fold_ratio),
# UGB (target in MHz), DEGEN (sink degeneration in ohm, applied to the prediction only).
set root [file normalize [file join [file dirname [info script]] .. .. .. ..]]
lappend auto_path [file join $root lib]
package require lubgm
set ::lubgm::root $root
cd $root
set k sky130
set kit [lubgm::kit::load $k]
set spec {}
source specs/integrator.tcl
foreach v {switch capacitor sat_margin} {
    set lubgm::size::$v [dict get $lubgm::size::kit_parts $k $v]
}
set lubgm::size::roles [dict get $lubgm::size::kit_roles $k]

# option
set option [lindex $argv 0]
if {[info exists ::env(ROLES)]} {
    foreach {r change} $::env(ROLES) {
        dict for {key value} $change { dict set lubgm::size::roles $r $key $value }
    }
}
if {[info exists ::env(FOLD)]} { set lubgm::size::fold_ratio $::env(FOLD) }
if {[info exists ::env(UGB)]}  { dict set spec targets ugb_mhz $::env(UGB) }
set degen [expr {[info exists ::env(DEGEN)] ? double($::env(DEGEN)) : 0.0}]
lubgm::size::load_wiring [file join design $k fc wiring.tcl] $k

# design and evaluation
set d  [lubgm::size::design $kit $spec 1 0.75]
set ev [lubgm::size::evaluate $kit $spec $d]
set out [file join build study_noise $option sizes.tcl]
file mkdir [file dirname $out]
set f [open $out w]
puts -nonewline $f [lubgm::size::fc_text $kit $d $ev]
close $f

# sink degeneration
# The sink's own noise current falls by (1 + gm3 R) and the resistor adds 4kT/R at the
# drain, so the sink row becomes (power / (1 + gm3 R)^2 + 2 * 4kT / (R gm1^2)).
proc degenerate {noise op ohm} {
    if {$ohm <= 0} { return $noise }
    set s   [dict get $op s]
    set gm1 [dict get $s M1 gm]
    set gm3 [dict get $s M3 gm]
    set fall [expr {(1 + $gm3 * $ohm) ** 2}]
    set resistor [expr {2 * $lubgm::size::four_kt / ($ohm * $gm1 * $gm1)}]
    set total 0.0
    set thermal 0.0
    set rows {}
    foreach row [dict get $noise contributors] {
        if {[dict get $row name] eq "M3/M4"} {
            foreach key {power thermal flicker} {
                dict set row $key [expr {[dict get $row $key] / $fall}]
            }
            dict set row power   [expr {[dict get $row power] + $resistor}]
            dict set row thermal [expr {[dict get $row thermal] + $resistor}]
        }
        set total   [expr {$total + [dict get $row power]}]
        set thermal [expr {$thermal + [dict get $row thermal]}]
        lappend rows $row
    }
    return [dict create vn_1mhz_nv [expr {sqrt($total) * 1e9}] \
        thermal_nv [expr {sqrt($thermal) * 1e9}] contributors $rows]
}

# report
set m3 [dict get $d devices M3]
set m1 [dict get $d devices M1]
puts [format "option %s: M1 W %g L %g, M3 W %g L %g, fold %g, degeneration %g ohm" $option \
    [dict get $m1 w] [dict get $m1 l] [dict get $m3 w] [dict get $m3 l] \
    $lubgm::size::fold_ratio $degen]
dict for {c e} $ev {
    set x [dict get $e figures]
    set r [dict get $e ranges]
    set s [dict get $e op s]
    set n [degenerate [dict get $e noise] [dict get $e op] $degen]
    set gm1 [dict get $s M1 gm]
    puts [format "%s gain %.1f dB  ugb %.1f MHz  pm %.1f deg  idd %.3f mA  room %.3f/%.3f V\
        X1 %.3f V  vdsat3 %.3f V  vn %.2f nV  thermal %.2f nV" $c \
        [dict get $x dc_gain_db] [dict get $x ugb_mhz] [dict get $x pm_deg] \
        [dict get $x idd_ma] [lindex $r 0 1] [lindex $r 1 1] \
        [dict get $e op v X1] [dict get $s M3 vdsat] \
        [dict get $n vn_1mhz_nv] [dict get $n thermal_nv]]
    if {$c ne "tt"} { continue }
    puts [format "  gm1 %.3f mS  gm3/gm1 %.3f  gm7/gm1 %.3f  sink gm/ID %.2f  pair gm/ID %.2f" \
        [expr {$gm1 * 1e3}] [expr {[dict get $s M3 gm] / $gm1}] \
        [expr {[dict get $s M7 gm] / $gm1}] [dict get $s M3 gmid] [dict get $s M1 gmid]]
    foreach row [dict get $n contributors] {
        puts [format "  %-6s total %6.2f  thermal %6.2f  flicker %6.2f nV" [dict get $row name] \
            [expr {sqrt([dict get $row power]) * 1e9}] \
            [expr {sqrt([dict get $row thermal]) * 1e9}] \
            [expr {sqrt([dict get $row flicker]) * 1e9}]]
    }
}
