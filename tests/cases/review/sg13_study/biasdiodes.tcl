# ----------------------------------------------------------------------------
# biasdiodes.tcl  cascode-bias diodes of the study deck, from the tables
# ----------------------------------------------------------------------------

lappend auto_path [file normalize [file join [file dirname [info script]] .. .. .. .. lib]]
package require lubgm

# gm/ID at which a diode (VDS = VGS, VSB 0) of length l reaches vgs
proc diode {l vgs} {
    set lo 3.0
    set hi 20.0
    for {set i 0} {$i < 40} {incr i} {
        set g [expr {($lo + $hi) / 2}]
        set q [lubgm::lut::lookup ihp-sg13g2 tt sg13_lv_pmos $l $g [expr {min($vgs, 0.7)}] 0]
        if {[dict get $q VGS] > $vgs} { set lo $g } else { set hi $g }
    }
    return [list $g [dict get $q ID/W]]
}

# M9 and MT2 at their tt operating points of the kept arrangement
set q9 [lubgm::lut::lookup ihp-sg13g2 tt sg13_lv_pmos 0.35 22 0.374 0.166]
set dy 0.166
set vpc [expr {[dict get $q9 VGS] + $dy}]
set qt1 [lubgm::lut::lookup ihp-sg13g2 tt sg13_lv_pmos 2 16 0.3 0]
set dt [expr {[dict get $qt1 VDSAT] + 0.1}]
set qt2 [lubgm::lut::lookup ihp-sg13g2 tt sg13_lv_pmos 0.5 18 0.31 $dt]
set vtc [expr {[dict get $qt2 VGS] + $dt}]
foreach {name l v} [list MPC 0.35 $vpc MTC 0.5 $vtc] {
    lassign [diode $l $v] g idw
    puts [format "%s L %s VSG %.4f gm/ID %.2f ID/W %.4f W for 10 uA %.2f um" $name $l $v $g $idw [expr {10.0 / $idw}]]
}
puts [format "VSG9 %.4f VSG T2 %.4f dt %.4f VGS M3 %.4f" [dict get $q9 VGS] [dict get $qt2 VGS] $dt \
    [dict get [lubgm::lut::lookup ihp-sg13g2 tt sg13_lv_nmos 1 14 0.246 0] VGS]]
