# ----------------------------------------------------------------------------
# pending.tcl   misses of a check against the open-item list
# ----------------------------------------------------------------------------

namespace eval lubgm::pending {}

# pending keys with a prefix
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

# {unlisted stale} of compared rows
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

# misses against the list, to their count
proc lubgm::pending::judge {what rows keys listname} {
    set misses {}
    foreach row $rows {
        if {[lindex $row end] eq "MISS"} { lappend misses [lindex $row 0] }
    }
    lassign [verdict $rows $keys] unlisted stale
    puts "misses ([llength $misses]):"
    foreach key $misses {
        puts "  $key[expr {$key in $unlisted ? "  (not in $listname)" : ""}]"
    }
    foreach key $stale {
        puts "  $key is in $listname but passes or is not compared: remove the row"
    }
    if {[llength $unlisted] || [llength $stale]} {
        return -code error -errorcode {LUBGM CHECK} \
            "$what: [llength $unlisted] unlisted misses, [llength $stale] stale rows"
    }
    return [llength $misses]
}
