# ----------------------------------------------------------------------------
# pending.tcl   misses of a check against the open-item list
# ----------------------------------------------------------------------------

namespace eval lubgm::pending {}

# Keys of the pending rows that start with prefix; a row's key is its first word.
proc lubgm::pending::listed {pending prefix} {
    if {![file readable $pending]} {
        return -code error -errorcode {LUBGM USAGE} "no pending list $pending"
    }
    set f [open $pending]
    set keys {}
    foreach line [split [read $f] \n] {
        set key [lindex [regexp -all -inline {\S+} $line] 0]
        if {[string match $prefix* $key]} { lappend keys $key }
    }
    close $f
    return $keys
}

# Verdict over compared rows, each a list with its key first and its verdict (pass or
# MISS) last: {unlisted stale}, the misses not on the list and the listed rows that
# pass or were not compared.
proc lubgm::pending::verdict {rows keys} {
    set unlisted {}
    set stale {}
    set seen {}
    foreach row $rows {
        set key     [lindex $row 0]
        set verdict [lindex $row end]
        lappend seen $key
        if {$verdict eq "MISS" && $key ni $keys} { lappend unlisted $key }
        if {$verdict eq "pass" && $key in $keys} { lappend stale $key }
    }
    foreach key $keys {
        if {$key ni $seen} { lappend stale $key }
    }
    return [list $unlisted $stale]
}
