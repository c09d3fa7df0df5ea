# ----------------------------------------------------------------------------
# lut.tcl       gm/ID table files: format, writer and reader
# ----------------------------------------------------------------------------

namespace eval lubgm::lut {
    variable columns {L VSB VDS gm/ID ID/W gm/gds fT VGS VTH VDSAT Cgg/W Cdd/W gmb/gm}
    variable units   {um V V 1/V uA/um 1 GHz V V V fF/um fF/um 1}
    variable noise_columns {L VSB VDS gm/ID ID/W vn_1k vn_1M gamma_100M}
    variable noise_units   {um V V 1/V uA/um nV/rtHz*rtum nV/rtHz*rtum 1}
}

proc lubgm::lut::input_error {msg} {
    return -code error -errorcode {LUBGM USAGE} $msg
}

# ----------------------------------------------------------------------------
# paths
# ----------------------------------------------------------------------------

proc lubgm::lut::committed_dir {} {
    return [file join $::lubgm::root tests cases lut]
}

proc lubgm::lut::path {dir kit corner device {kind tsv}} {
    return [file join $dir $kit $corner $device.$kind]
}

# reference VDS of a kit, on its VDS grid
proc lubgm::lut::ref_vds {kit} {
    if {![dict exists $kit char vds_ref]} {
        input_error "kit [dict get $kit name] names no reference VDS (char vds_ref)"
    }
    set ref [dict get $kit char vds_ref]
    if {$ref ni [dict get $kit char vds]} {
        input_error "kit [dict get $kit name]: vds_ref $ref is not on its VDS grid"
    }
    return $ref
}

# ----------------------------------------------------------------------------
# number format
# ----------------------------------------------------------------------------

# five significant digits, with -0 and tiny negative noise written as 0
proc lubgm::lut::num {x} {
    set s [format %.5g $x]
    if {$s eq "-0"} { set s 0 }
    return $s
}

# ----------------------------------------------------------------------------
# writer
# ----------------------------------------------------------------------------

# header {key value ...}, rows already formatted
proc lubgm::lut::write {path title header columns units rows} {
    file mkdir [file dirname $path]
    set out "# [string repeat - 76]\n"
    append out [format "# %-13s %s\n" [file tail $path] $title]
    append out "# [string repeat - 76]\n"
    foreach {key value} $header {
        append out [format "# %-10s %s\n" $key $value]
    }
    append out [format "# %-10s %s\n" units [join $units " "]]
    append out [join $columns \t]\n
    foreach row $rows {
        append out [join $row \t]\n
    }
    append out "# end of table, [llength $rows] rows\n"
    set f [open $path w]
    fconfigure $f -translation lf
    puts -nonewline $f $out
    close $f
}

# ----------------------------------------------------------------------------
# reader
# ----------------------------------------------------------------------------

# table dict: header, columns, rows
proc lubgm::lut::read {path {expected {}}} {
    if {![file readable $path]} {
        input_error "no table $path"
    }
    set f [open $path]
    set text [::read $f]
    close $f
    set header [dict create]
    set columns {}
    set rows {}
    set end_count -1
    set n 0
    foreach line [split $text \n] {
        incr n
        if {$line eq ""} { continue }
        if {$end_count >= 0} {
            input_error "$path:$n: text after the end line"
        }
        if {[regexp {^# end of table, (\d+) rows$} $line -> end_count]} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            if {[regexp {^# (\w+)\s+(.*)$} $line -> key value]} {
                dict set header $key [string trim $value]
            }
            continue
        }
        set fields [split $line \t]
        if {$columns eq ""} {
            set columns $fields
            if {$expected ne "" && $columns ne $expected} {
                input_error "$path:$n: columns '$columns', expected '$expected'"
            }
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            input_error "$path:$n: [llength $fields] fields, expected [llength $columns]"
        }
        foreach x $fields {
            if {![string is double -strict $x]} {
                input_error "$path:$n: '$x' is not a number"
            }
        }
        lappend rows $fields
    }
    if {$columns eq ""} {
        input_error "$path: no column line"
    }
    if {$end_count < 0} {
        input_error "$path: no end line (truncated table)"
    }
    if {$end_count != [llength $rows]} {
        input_error "$path: [llength $rows] rows, the end line says $end_count"
    }
    return [dict create header $header columns $columns rows $rows]
}

# ----------------------------------------------------------------------------
# loading and indexing
# ----------------------------------------------------------------------------

# checked table, indexed by "L VSB VDS", cached per path
proc lubgm::lut::load {kitname corner device {dir ""}} {
    variable columns
    variable cache
    if {$dir eq ""} { set dir [committed_dir] }
    set path [path $dir $kitname $corner $device]
    if {[info exists cache($path)]} { return $cache($path) }
    lubgm::kit::header $kitname $corner
    lubgm::kit::device $kitname $device

    set table [read $path $columns]
    set header [dict get $table header]
    foreach {key want} [list kit $kitname corner $corner] {
        if {![dict exists $header $key] || [dict get $header $key] ne $want} {
            input_error "$path: header $key is not $want"
        }
    }
    foreach key {grid_l grid_vds grid_vsb} {
        if {![dict exists $header $key]} { input_error "$path: no $key line" }
        set last -Inf
        foreach x [dict get $header $key] {
            if {![string is double -strict $x]} { input_error "$path: $key holds '$x'" }
            if {$x <= $last} { input_error "$path: $key does not rise at $x" }
            set last $x
        }
    }
    # rows in the order of the grids: L, then VSB, then VDS, each rising
    set index [dict create]
    set last {-1 -1 -1}
    set n 0
    foreach row [dict get $table rows] {
        incr n
        lassign $row l vsb vds
        set at {}
        foreach {name x} [list L $l VSB $vsb VDS $vds] key {grid_l grid_vsb grid_vds} {
            set i [lsearch -real [dict get $header $key] $x]
            if {$i < 0} { input_error "$path: row $n: $name $x is not on $key" }
            lappend at $i
        }
        if {[before $at $last]} {
            input_error "$path: row $n (L $l, VSB $vsb, VDS $vds) is out of the grids' order:\
                rows run by L, then VSB, then VDS, each rising"
        }
        set last $at
        dict lappend index [key $l $vsb $vds] $row
    }
    dict for {k rows} $index {
        set last -Inf
        foreach row $rows {
            if {[lindex $row 3] <= $last} {
                input_error "$path: gm/ID does not rise within L VSB VDS = $k"
            }
            set last [lindex $row 3]
        }
    }
    foreach l [dict get $header grid_l] {
        foreach vsb [dict get $header grid_vsb] {
            foreach vds [dict get $header grid_vds] {
                if {![dict exists $index [key $l $vsb $vds]]} {
                    input_error "$path: no rows for L $l, VSB $vsb, VDS $vds"
                }
            }
        }
    }
    dict set table index $index
    dict set table path $path
    set cache($path) $table
    return $table
}

# 1 when grid position a comes before b
proc lubgm::lut::before {a b} {
    foreach x $a y $b {
        if {$x < $y} { return 1 }
        if {$x > $y} { return 0 }
    }
    return 0
}

proc lubgm::lut::key {l vsb vds} {
    return [format "%g %g %g" $l $vsb $vds]
}

# ----------------------------------------------------------------------------
# lookup
# ----------------------------------------------------------------------------

# grid values around x, with the weight of the upper one
proc lubgm::lut::bracket {name x grid unit} {
    set lo [lindex $grid 0]
    set hi [lindex $grid end]
    if {$x < $lo - 1e-9 || $x > $hi + 1e-9} {
        input_error "$name $x $unit is outside the table's grid $lo to $hi $unit ([join $grid {, }])"
    }
    for {set i 0} {$i < [llength $grid] - 1} {incr i} {
        set a [lindex $grid $i]
        set b [lindex $grid [expr {$i + 1}]]
        if {$x <= $b + 1e-9} {
            if {abs($x - $a) < 1e-9} { return [list $a $a 0.0] }
            if {abs($x - $b) < 1e-9} { return [list $b $b 0.0] }
            return [list $a $b [expr {($x - $a) / double($b - $a)}]]
        }
    }
    return [list $hi $hi 0.0]
}

# Refuse an L off the grid: interpolating in L is off by 10 to 15 % in ID/W and gm/gds.
proc lubgm::lut::grid_l {table device l} {
    set grid [dict get $table header grid_l]
    foreach g $grid {
        if {abs($g - $l) < 1e-9} { return $g }
    }
    set below {}
    set above {}
    foreach g $grid {
        if {$g < $l} { set below $g } elseif {$above eq ""} { set above $g }
    }
    set near [join [concat $below $above] " and "]
    input_error "L $l um of $device is not on the grid; neighbours $near um (grid [join $grid {, }])"
}

# quantities at gm/ID g, ID/W in its logarithm
proc lubgm::lut::at_gmid {rows g} {
    for {set i 1} {$i < [llength $rows]} {incr i} {
        set r0 [lindex $rows [expr {$i - 1}]]
        set r1 [lindex $rows $i]
        set g0 [lindex $r0 3]
        set g1 [lindex $r1 3]
        if {$g >= $g0 - 1e-12 && $g <= $g1 + 1e-12} {
            set t [expr {($g - $g0) / double($g1 - $g0)}]
            set out {}
            foreach c {4 5 6 7 8 9 10 11 12} {
                set a [lindex $r0 $c]
                set b [lindex $r1 $c]
                if {$c == 4} {
                    lappend out [expr {exp(log($a) + $t * (log($b) - log($a)))}]
                } else {
                    lappend out [expr {$a + $t * ($b - $a)}]
                }
            }
            return $out
        }
    }
    return {}
}

# four grid cells around a point, and their shared gm/ID range
proc lubgm::lut::cells {table device l vds vsb} {
    set l [grid_l $table $device $l]
    lassign [bracket VDS $vds [dict get $table header grid_vds] V] d0 d1 td
    lassign [bracket VSB $vsb [dict get $table header grid_vsb] V] b0 b1 tb
    set lo -Inf
    set hi Inf
    set cells {}
    foreach {b wb} [list $b0 [expr {1 - $tb}] $b1 $tb] {
        foreach {d wd} [list $d0 [expr {1 - $td}] $d1 $td] {
            set rows [dict get $table index [key $l $b $d]]
            set lo [expr {max($lo, [lindex $rows 0 3])}]
            set hi [expr {min($hi, [lindex $rows end 3])}]
            lappend cells $rows [expr {$wb * $wd}]
        }
    }
    return [list $cells $lo $hi]
}

# reachable gm/ID range
proc lubgm::lut::reach {kitname corner device l vds vsb {dir ""}} {
    set table [load $kitname $corner $device $dir]
    return [lrange [cells $table $device $l $vds $vsb] 1 2]
}

# one operating point, bilinear in VDS and VSB
# Keep each result by its argument list, as the sizing's bisections repeat most lookups.
proc lubgm::lut::lookup {kitname corner device l gmid vds vsb {dir ""}} {
    variable columns
    variable memo
    set key [list $kitname $corner $device $l $gmid $vds $vsb $dir]
    if {[info exists memo($key)]} { return $memo($key) }
    set table [load $kitname $corner $device $dir]
    foreach {name x} [list L $l gm/ID $gmid VDS $vds VSB $vsb] {
        if {![string is double -strict $x]} { input_error "$name '$x' is not a number" }
    }
    lassign [cells $table $device $l $vds $vsb] cells lo hi
    if {$gmid < $lo || $gmid > $hi} {
        input_error "gm/ID $gmid of $device at L $l um, VDS $vds V, VSB $vsb V is outside\
            the reachable range $lo to $hi 1/V (the strong-inversion branch up to the peak)"
    }
    set sum {0 0 0 0 0 0 0 0 0}
    foreach {rows weight} $cells {
        if {$weight == 0} { continue }
        set q [at_gmid $rows $gmid]
        set next {}
        foreach s $sum x $q {
            lappend next [expr {$s + $weight * ($x)}]
        }
        set sum $next
    }
    set result [dict create]
    foreach name [lrange $columns 4 end] x $sum {
        dict set result $name $x
    }
    set memo($key) $result
    return $result
}
