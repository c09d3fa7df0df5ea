# ----------------------------------------------------------------------------
# chart.test    lubgm chart: charts, data, and refusals
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require lubgm

set build [file join $root build tests chart]
file delete -force $build
file mkdir $build

# ----------------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------------

# bin/lubgm with the environment ENV: {status output}
proc lubgm_run {env args} {
    global root
    set status [catch {
        exec env {*}$env [info nameofexecutable] [file join $root bin lubgm] {*}$args 2>@1
    } out opts]
    set code 0
    if {$status} {
        lassign [dict get $opts -errorcode] kind pid code
    }
    return [list $code $out]
}

proc slurp {path} {
    set f [open $path rb]
    set text [read $f]
    close $f
    return $text
}

# L -> rows of a chart data file, from the "# L = ... um" line opening each block
proc data_blocks {path} {
    set blocks [dict create]
    foreach block [split [string map [list \n\n\n \x00] [slurp $path]] \x00] {
        set rows {}
        set l ""
        foreach line [split $block \n] {
            if {[regexp {^# L = (\S+) um$} $line -> l]} { continue }
            if {$line eq "" || [string index $line 0] eq "#"} { continue }
            lappend rows [split $line \t]
        }
        dict set blocks $l $rows
    }
    return $blocks
}

# points from the committed table's grid, as the table is regenerated from time to time
set table_path [lubgm::lut::path [lubgm::lut::committed_dir] sky130 tt nfet_01v8]
set table      [lubgm::lut::read $table_path]
set grid_l     [dict get $table header grid_l]
set grid_vds   [dict get $table header grid_vds]
set point_l    [lindex $grid_l [expr {[llength $grid_l] / 2}]]
set point_vds  [lubgm::lut::ref_vds [lubgm::kit::load sky130]]
set point_vsb  [lindex [dict get $table header grid_vsb] 0]
set off_vds    [expr {([lindex $grid_vds 0] + [lindex $grid_vds 1]) / 2.0}]
set device_args {--kit sky130 --corner tt --device nfet_01v8}

# ----------------------------------------------------------------------------
# charts and data
# ----------------------------------------------------------------------------

set made_dir [file join $build tt]
set made     [lubgm_run {} chart {*}$device_args --out $made_dir]

test chart-pngs {three non-empty PNG files} -body {
    set found {}
    foreach name {gmgds ft idw} {
        set path [file join $made_dir nfet_01v8_$name.png]
        set head [string range [slurp $path] 0 7]
        lappend found [expr {[file size $path] > 8 && $head eq "\x89PNG\r\n\x1a\n"}]
    }
    list [lindex $made 0] $found
} -result {0 {1 1 1}}

test chart-blocks {one data block per L of the grid, in grid order} -body {
    dict keys [data_blocks [file join $made_dir nfet_01v8.dat]]
} -result $grid_l

test chart-idw {ID/W in the data equals the table's at one L and gm/ID 10} -body {
    set expected {}
    foreach row [dict get $table rows] {
        lassign $row l vsb vds gmid idw
        if {$l == $point_l && $vsb == $point_vsb && $vds == $point_vds && $gmid == 10} {
            set expected $idw
        }
    }
    set written {}
    foreach row [dict get [data_blocks [file join $made_dir nfet_01v8.dat]] $point_l] {
        if {[lindex $row 0] == 10} { set written [lindex $row 3] }
    }
    list [expr {$expected ne ""}] [expr {$written == $expected}]
} -result {1 1}

# ----------------------------------------------------------------------------
# refusals
# ----------------------------------------------------------------------------

test chart-offgrid-vds {a VDS off the grid exits 2, names the grid, writes nothing} -body {
    set out [file join $build offgrid]
    lassign [lubgm_run {} chart {*}$device_args --vds $off_vds --out $out] code text
    list $code [string match "*[join $grid_vds {, }]*" $text] [file exists $out]
} -result {2 1 0}

test chart-nokit {the made-up kit nokit exits 2 and names the known kits} -body {
    set out [file join $build nokit]
    lassign [lubgm_run {} chart --kit nokit --corner tt --device nfet_01v8 --out $out] code text
    list $code [string match "*nokit*ihp-sg13g2, sky130*" $text] [file exists $out]
} -result {2 1 0}

test chart-garbled {a table with a field "x" exits 2 and writes nothing} -body {
    set lut  [file join $build lut]
    set copy [lubgm::lut::path $lut sky130 tt nfet_01v8]
    file mkdir [file dirname $copy]
    set lines [split [slurp $table_path] \n]
    set first [lsearch -regexp $lines {^[0-9]}]
    set row   [lreplace [split [lindex $lines $first] \t] 4 4 x]
    set f [open $copy wb]
    puts -nonewline $f [join [lreplace $lines $first $first [join $row \t]] \n]
    close $f

    set out [file join $build garbled]
    lassign [lubgm_run {} chart {*}$device_args --lut $lut --out $out] code text
    list $code [string match "*'x' is not a number*" $text] [file exists $out]
} -result {2 1 0}

test chart-no-gnuplot {without gnuplot on PATH the chart fails and writes nothing} -body {
    set out [file join $build no_gnuplot]
    lassign [lubgm_run [list PATH=[file join $build empty]] chart {*}$device_args --out $out] code text
    list $code [string match "*gnuplot is not installed*" $text] [file exists $out]
} -result {1 1 0}

cleanupTests
