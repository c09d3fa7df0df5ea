# ----------------------------------------------------------------------------
# eval.tcl      interpolation error of a coarse VDS grid
# ----------------------------------------------------------------------------

# tclsh eval.tcl FINE_TABLE SCHEME GRID...
# For every row of the fine table (fine.tcl) whose VDS lies strictly between two values
# of GRID, the row is predicted from the two fine rows at those values (same L, VSB,
# gm/ID) and compared. SCHEME lin: every column linear in VDS; log: ID/W, gm/gds and
# Cdd/W linear in their logarithm, the rest linear. Prints the largest error of each
# column per region of VDS - VDSAT (the fine row's own VDSAT): triode below 0, edge 0 to
# 0.05 V, knee 0.05 to 0.15 V, sat above 0.15 V. ID is the current at the predicted VGS:
# ID/W error times (1 + gm/ID dVGS). GMID in the environment ("lo hi") keeps the rows of
# that gm/ID range. Study for "gm/ID tables: characterisation, lookup and check", section
# 2.1; not run by make or CI. Example, the SG13G2 grid at gm/ID 5 to 20:
#   GMID="5 20" tclsh eval.tcl build/study/f12_ihp-sg13g2_tt_sg13_lv_pmos.tsv lin \
#       0.075 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.65 0.85 1.2
set root [file normalize [file join [file dirname [info script]] .. .. .. ..]]
lappend auto_path [file join $root lib]
package require lubgm
lassign $argv path scheme
set grid [lrange $argv 2 end]
set t [lubgm::lut::read $path]
set idx [dict create]
foreach r [dict get $t rows] {
    lassign $r l vsb vds g
    dict set idx [format "%g %g %.3f %g" $l $vsb $vds $g] $r
}
proc interp {scheme c a b w} {
    if {$scheme eq "log" && $c in {4 5 11}} {
        return [expr {exp(log($a) + $w * (log($b) - log($a)))}]
    }
    return [expr {$a + $w * ($b - $a)}]
}
lassign [expr {[info exists ::env(GMID)] ? $::env(GMID) : "0 100"}] gmin gmax
set regions {triode edge knee sat}
foreach reg $regions { foreach q {ID gm/gds fT Cdd VGS_mV} { set worst($reg,$q) {0 {}} } }
set count [dict create triode 0 edge 0 knee 0 sat 0]
foreach r [dict get $t rows] {
    lassign $r l vsb vds g
    if {$g < $gmin || $g > $gmax} { continue }
    set lo ""; set hi ""; set on 0
    foreach v $grid {
        if {abs($v - $vds) < 1e-6} { set on 1 }
        if {$v < $vds - 1e-6} { set lo $v }
        if {$v > $vds + 1e-6 && $hi eq ""} { set hi $v }
    }
    if {$on || $lo eq "" || $hi eq ""} { continue }
    set ka [format "%g %g %.3f %g" $l $vsb $lo $g]
    set kb [format "%g %g %.3f %g" $l $vsb $hi $g]
    if {![dict exists $idx $ka] || ![dict exists $idx $kb]} { continue }
    set ra [dict get $idx $ka]
    set rb [dict get $idx $kb]
    set w [expr {($vds - $lo) / ($hi - $lo)}]
    set p {}
    foreach c {4 5 6 7 11} { dict set p $c [interp $scheme $c [lindex $ra $c] [lindex $rb $c] $w] }
    set m [expr {$vds - [lindex $r 9]}]
    set reg [expr {$m < 0 ? "triode" : ($m < 0.05 ? "edge" : ($m < 0.15 ? "knee" : "sat"))}]
    dict incr count $reg
    set dv [expr {[dict get $p 7] - [lindex $r 7]}]
    set e(ID) [expr {[lindex $r 4] / [dict get $p 4] * (1 + $g * $dv) - 1}]
    set e(gm/gds) [expr {[lindex $r 5] / [dict get $p 5] - 1}]
    set e(fT) [expr {[lindex $r 6] / [dict get $p 6] - 1}]
    set e(Cdd) [expr {[lindex $r 11] / [dict get $p 11] - 1}]
    set e(VGS_mV) [expr {1000 * $dv}]
    foreach q {ID gm/gds fT Cdd VGS_mV} {
        if {abs($e($q)) > abs([lindex $worst($reg,$q) 0])} {
            set worst($reg,$q) [list $e($q) "L $l VSB $vsb VDS $vds gm/ID $g VDSAT [lindex $r 9]"]
        }
    }
}
puts "[file tail $path] $scheme grid {$grid}"
foreach reg $regions {
    puts "  $reg ([dict get $count $reg] rows)"
    foreach q {ID gm/gds fT Cdd VGS_mV} {
        lassign $worst($reg,$q) x at
        if {$q eq "VGS_mV"} { set s [format %+.1f $x] } else { set s [format %+.1f%% [expr {100 * $x}]] }
        puts [format "    %-7s %8s  %s" $q $s $at]
    }
}
