# ----------------------------------------------------------------------------
# search2.tcl   grid search of one arrangement: room, gain, phase margin
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] study.tcl]

proc worst {a} {
    set a [study::levels $a]
    set sz [study::size $a]
    set room 9
    set sat 9
    set gain 999
    set pm 999
    set idd 0
    foreach c {tt ss ff} {
        set f [study::figures $a $c $sz]
        set rg [dict get $f ranges]
        set room [expr {min($room, [dict get $rg below], [dict get $rg above])}]
        foreach k {sat_M3 sat_M1 sat_MT2 sat_MGLf sat_MGLs sat_M7 in_above in_below} {
            if {[dict exists $rg $k] && [dict get $rg $k] < $sat} {
                set sat [dict get $rg $k]
                set satname "$k $c"
            }
        }
        set gain [expr {min($gain, [dict get $f gain_db])}]
        set pm [expr {min($pm, [dict get $f pm])}]
        set idd [expr {max($idd, [dict get $f idd_ma])}]
    }
    return [list $room $sat $gain $pm $idd [dict get $a vcm] [dict get $a vcm_in] $satname]
}

# cartesian product of {key {values}} over a base arrangement
proc sweep {base axes} {
    set out [list $base]
    foreach {key values} $axes {
        set next {}
        foreach a $out {
            foreach v $values {
                if {[string match roles.* $key]} {
                    dict set a roles [string range $key 6 end] $v
                } else {
                    dict set a $key $v
                }
                lappend next $a
            }
        }
        set out $next
    }
    return $out
}

source [lindex $argv 0]
set rows {}
foreach a [sweep $base $axes] {
    if {[catch {worst $a} w]} { continue }
    set label [join [lmap {k v} $axes {
        if {[string match roles.* $k]} { dict get $a roles [string range $k 6 end] } else { dict get $a $k }
    }] " | "]
    lappend rows [list $label {*}$w]
}
proc show {title rows idx} {
    puts "-- $title"
    foreach r [lrange [lsort -real -decreasing -index $idx $rows] 0 7] {
        puts [format "  %-60s room %.3f sat %.3f gain %.2f pm %.1f idd %.3f vcm %s vin %s (%s)" {*}$r]
    }
}
puts "[llength $rows] points"
show "all by room" $rows 1
show "sat>=0.05 pm>=60 by room" [lmap r $rows {expr {[lindex $r 2] >= 0.04 && [lindex $r 4] >= 60 ? $r : [continue]}}] 1
show "sat>=0.05 room>=0.25 by pm" [lmap r $rows {expr {[lindex $r 2] >= 0.04 && [lindex $r 1] >= 0.25 ? $r : [continue]}}] 4
show "sat>=0.05 room>=0.25 pm>=55 by gain" [lmap r $rows {expr {[lindex $r 2] >= 0.04 && [lindex $r 1] >= 0.25 && [lindex $r 4] >= 55 ? $r : [continue]}}] 3
show "sat>=0.05 gain>=73 pm>=60 by room" [lmap r $rows {expr {[lindex $r 2] >= 0.04 && [lindex $r 3] >= 73 && [lindex $r 4] >= 60 ? $r : [continue]}}] 1
show "pm>=60 by gain" [lmap r $rows {expr {[lindex $r 4] >= 60 ? $r : [continue]}}] 3
show "pm>=55 by room" [lmap r $rows {expr {[lindex $r 4] >= 55 ? $r : [continue]}}] 1
show "room>=0.25 by pm" [lmap r $rows {expr {[lindex $r 1] >= 0.25 ? $r : [continue]}}] 4
show "all by gain" $rows 3
