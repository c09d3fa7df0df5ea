#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# residue.tcl   residue per refresh from the probe runs
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] deck.tcl]

# cm_p1..cm_p6 of each step sign, in log order
proc cmfb::refreshes {dir} {
    set signs {}
    set levels {}
    foreach {name value} [values $dir] {
        if {[string match cm_p* $name]} { lappend levels $value }
        if {$name eq "cm_p6"} {
            lappend signs $levels
            set levels {}
        }
    }
    return $signs
}

# The undisplaced run gives the static part at each refresh; the displaced run less
# that is the residue. Its ratio per refresh and the refreshes to bring it under 1 mV
# follow from the fifth and sixth.
foreach kit {sky130 ihp-sg13g2} {
    foreach corner {tt ss ff} {
        set base  [file join $cmfb::work probe $kit $corner]
        set still [lindex [cmfb::refreshes [file join $base still]] 0]
        foreach sign {1 -1} levels [cmfb::refreshes [file join $base base]] {
            set residue [lmap l $levels s $still { expr {$l - $s} }]
            set ratios {}
            for {set k 1} {$k < 6} {incr k} {
                lappend ratios [format %.3f [expr {[lindex $residue $k] / [lindex $residue $k-1]}]]
            }
            set r    [lindex $ratios end]
            set last [expr {abs([lindex $residue end])}]
            set need [expr {6 + int(ceil(log(1.0/$last)/log($r)))}]
            puts [format "%-10s %-2s %2d  static %6.2f  residue %s  ratio %s  under_1mV_at %d" \
                $kit $corner $sign [lindex $still end] \
                [lmap x $residue { format %.1f $x }] $ratios $need]
        }
    }
}
