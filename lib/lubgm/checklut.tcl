# ----------------------------------------------------------------------------
# checklut.tcl  stored lookups against a fresh ngspice .op
# ----------------------------------------------------------------------------

namespace eval lubgm::checklut {
    # relative tolerance of each compared quantity
    variable tolerance {ID 0.10 gm/ID 0.05 gm/gds 0.10 fT 0.10 Cdd 0.10}
    variable pi 3.14159265358979
}

proc lubgm::checklut::input_error {msg} {
    return -code error -errorcode {LUBGM USAGE} $msg
}

# ----------------------------------------------------------------------------
# points
# ----------------------------------------------------------------------------

# points of one kit, from lines "kit device L gm/ID VDS VSB ID_uA corner"
# Count the names p1, p2 ... over every line of the kit, so that a name stays with its
# line whichever corner is checked.
proc lubgm::checklut::points {file kitname} {
    if {![file readable $file]} { input_error "no point list $file" }
    set kit [lubgm::kit::load $kitname]
    set f [open $file]
    set lines [split [read $f] \n]
    close $f
    set points {}
    set n 0
    set k 0
    foreach line $lines {
        incr n
        # a # starts a comment, on a line of its own or after a point
        set line [lindex [split $line #] 0]
        if {[string trim $line] eq ""} { continue }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 8} {
            input_error "$file:$n: [llength $fields] fields, expected 8"
        }
        lassign $fields kitfield device l gmid vds vsb id_ua corner
        foreach x [lrange $fields 2 6] {
            if {![string is double -strict $x]} { input_error "$file:$n: '$x' is not a number" }
        }
        if {$kitfield ne $kitname} { continue }
        lubgm::kit::device $kitname $device
        if {$corner ne "*" && $corner ni [dict get $kit corners]} {
            input_error "$file:$n: corner '$corner' is not a corner of $kitname or *"
        }
        lappend points [dict create name p[incr k] device $device l $l gmid $gmid \
            vds $vds vsb $vsb id [expr {$id_ua * 1e-6}] corner $corner]
    }
    if {$k == 0} { input_error "$file has no point of kit $kitname" }
    return $points
}

# ----------------------------------------------------------------------------
# expected values
# ----------------------------------------------------------------------------

# width for the target current, and the table's quantities there
# An even finger count keeps the drain area per width of the table.
proc lubgm::checklut::expect {kitname corner point dir} {
    set kit [lubgm::kit::load $kitname]
    set device [dict get $point device]
    set finger [dict get $kit devices $device finger_w]
    set q [lubgm::lut::lookup $kitname $corner $device [dict get $point l] \
        [dict get $point gmid] [dict get $point vds] [dict get $point vsb] $dir]
    set idw [dict get $q ID/W]
    set w_ideal [expr {[dict get $point id] * 1e6 / $idw}]
    set nf [expr {max(2, 2 * round($w_ideal / (2.0 * $finger)))}]
    set w [expr {$nf * $finger}]
    return [dict merge $point [dict create nf $nf w $w vgs [dict get $q VGS] \
        expect [dict create \
            ID     [expr {$idw * $w}] \
            gm/ID  [dict get $point gmid] \
            gm/gds [dict get $q gm/gds] \
            fT     [dict get $q fT] \
            Cdd    [expr {[dict get $q Cdd/W] * $w}]]]]
}

# ----------------------------------------------------------------------------
# deck
# ----------------------------------------------------------------------------

# one instance per point at the looked-up VGS
proc lubgm::checklut::deck {kitname corner points} {
    set kit [lubgm::kit::load $kitname]
    set out "lubgm check-lut: $kitname $corner\n"
    append out "[lubgm::kit::header $kitname $corner]\n.temp 27\n\n"
    set k 0
    foreach p $points {
        incr k
        set device [dict get $p device]
        set sign [expr {[dict get $kit devices $device polarity] eq "p" ? -1 : 1}]
        append out "[lubgm::char::instance $kit $device m$k d$k g$k 0 b$k \
            [dict get $p w] [dict get $p l] [dict get $p nf]]\n"
        append out "Vg$k g$k 0 [expr {$sign * [dict get $p vgs]}]\n"
        append out "Vd$k d$k 0 [expr {$sign * [dict get $p vds]}]\n"
        append out "Vb$k b$k 0 [expr {-$sign * [dict get $p vsb]}]\n"
    }
    append out "\n.control\nset num_threads=1\noption numdgt=8\nop\n"
    set k 0
    foreach p $points {
        incr k
        set device [dict get $p device]
        set probes {}
        foreach param [lubgm::char::op_params $kit] {
            lappend probes "\$&[lubgm::char::probe $kit $device m$k $param]"
        }
        append out "echo check_op $k [join $probes]\n"
    }
    append out ".endc\n.end\n"
    return $out
}

# simulated quantities of each point
proc lubgm::checklut::simulated {kit points log} {
    variable pi
    set names [lubgm::char::op_params $kit]
    set roles [dict get $kit char op]
    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp {^check_op (\d+) (.*)$} $line -> k values]} {
            dict set found $k [regexp -all -inline {\S+} $values]
        }
    }
    set result [dict create]
    set k 0
    foreach p $points {
        incr k
        if {![dict exists $found $k] || [llength [dict get $found $k]] != [llength $names]} {
            error "check-lut: no operating point for [dict get $p name]" {} {LUBGM RUN}
        }
        set v [dict create]
        foreach name $names x [dict get $found $k] {
            if {![string is double -strict $x]} {
                error "check-lut: [dict get $p name] $name is '$x'" {} {LUBGM RUN}
            }
            dict set v $name [expr {abs($x)}]
        }
        foreach {role param} $roles { set $role [dict get $v $param] }
        set overlap 0.0
        foreach param [dict get $kit char overlap] {
            set overlap [expr {$overlap + [dict get $v $param]}]
        }
        set cgg_all [expr {$cgg + $overlap}]
        set cdd_all [expr {$cdd + [dict get $v [dict get $kit char drain_overlap]] + $cj}]
        dict set result $k [dict create \
            ID     [expr {$id * 1e6}] \
            gm/ID  [expr {$gm / $id}] \
            gm/gds [expr {$gm / $gds}] \
            fT     [expr {$gm / (2 * $pi * $cgg_all) / 1e9}] \
            Cdd    [expr {$cdd_all * 1e15}]]
    }
    return $result
}

# ----------------------------------------------------------------------------
# comparison
# ----------------------------------------------------------------------------

# rows {key quantity table simulated error tolerance verdict}
proc lubgm::checklut::compare {kitname corner points sim} {
    variable tolerance
    set rows {}
    set k 0
    foreach p $points {
        incr k
        foreach {quantity tol} $tolerance {
            set want [dict get $p expect $quantity]
            set got [dict get $sim $k $quantity]
            set err [expr {$got / $want - 1}]
            set verdict [expr {abs($err) <= $tol ? "pass" : "MISS"}]
            set key "lubgm:check-lut:$kitname:$corner:[dict get $p device]:[dict get $p name]:$quantity"
            lappend rows [list $key $quantity $want $got $err $tol $verdict]
        }
    }
    return $rows
}

# ----------------------------------------------------------------------------
# command
# ----------------------------------------------------------------------------

proc lubgm::checklut::run {kitname corner dir pointfile pending work} {
    variable tolerance
    set kit [lubgm::kit::load $kitname]
    lubgm::kit::header $kitname $corner
    set points {}
    foreach p [points $pointfile $kitname] {
        if {[dict get $p corner] ni [list * $corner]} { continue }
        lappend points [expect $kitname $corner $p $dir]
    }
    set rundir [file join $work $kitname $corner]
    file delete -force $rundir
    set log [lubgm::char::ngspice $kit $rundir check [deck $kitname $corner $points]]
    set rows [compare $kitname $corner $points [simulated $kit $points $log]]

    puts [format "%-4s %-14s %5s %6s %5s %5s  %-7s %10s %10s %7s %5s  %s" \
        point device L gm/ID VDS VSB quantity table sim error tol verdict]
    set k 0
    foreach row $rows {
        lassign $row key quantity want got err tol verdict
        set p [lindex $points [expr {$k / [dict size $tolerance]}]]
        incr k
        puts [format "%-4s %-14s %5s %6s %5s %5s  %-7s %10.4g %10.4g %+6.1f%% %4.0f%%  %s" \
            [dict get $p name] [dict get $p device] [dict get $p l] [dict get $p gmid] \
            [dict get $p vds] [dict get $p vsb] $quantity $want $got [expr {100 * $err}] \
            [expr {100 * $tol}] $verdict]
    }
    set keys [lubgm::pending::listed $pending "lubgm:check-lut:$kitname:$corner:"]
    set misses [lubgm::pending::judge "check-lut $kitname $corner" $rows $keys signoff/pending]
    puts "check-lut $kitname $corner: [llength $points] points, $misses listed misses"
}
