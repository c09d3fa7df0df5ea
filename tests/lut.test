# ----------------------------------------------------------------------------
# lut.test      gm/ID tables, lookup and check-lut logic
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require lubgm

set build [file join $root build tests lut]
file delete -force $build
file mkdir $build

# ----------------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------------

# bin/lubgm in an empty folder: {status output files-left}
proc lubgm_in_empty {args} {
    global root build
    set dir [file join $build empty]
    file delete -force $dir
    file mkdir $dir
    set here [pwd]
    cd $dir
    set status [catch {exec [info nameofexecutable] [file join $root bin lubgm] {*}$args 2>@1} out opts]
    cd $here
    regsub {\nchild process exited abnormally$} $out {} out
    set code 0
    if {$status} { lassign [dict get $opts -errorcode] kind pid code }
    return [list $code $out [glob -nocomplain -directory $dir *]]
}

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc spit {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# synthetic table: L 1, VDS 0.3 and 0.6, VSB 0 and 0.6, gm/ID from 4 up to top(VSB VDS)
# Every quantity is linear in gm/ID, VDS and VSB (ID/W in its logarithm), so that an
# interpolated value is known exactly.
proc synthetic {dir top} {
    set rows {}
    foreach vsb {0 0.6} {
        foreach vds {0.3 0.6} {
            for {set g 4} {$g <= [dict get $top "$vsb $vds"]} {incr g} {
                set row [list 1 $vsb $vds $g \
                    [expr {exp(-0.2 * $g) * (1 + $vds) * (1 + $vsb)}] \
                    [expr {10 * $g + 100 * $vds + 1000 * $vsb}]]
                foreach c {1 2 3 4 5 6 7} {
                    lappend row [expr {$c * $g + $vds - $vsb}]
                }
                lappend rows $row
            }
        }
    }
    lubgm::lut::write [lubgm::lut::path $dir sky130 tt nfet_01v8] "synthetic" \
        {kit sky130 corner tt grid_l 1 grid_vds {0.3 0.6} grid_vsb {0 0.6}} \
        $lubgm::lut::columns $lubgm::lut::units $rows
}

set even [dict create "0 0.3" 20 "0 0.6" 20 "0.6 0.3" 20 "0.6 0.6" 20]
synthetic [file join $build even] $even

# committed table with one line changed by map
proc damaged {name map} {
    global build
    set dir [file join $build $name]
    set text [slurp [lubgm::lut::path [lubgm::lut::committed_dir] sky130 tt nfet_01v8]]
    spit [lubgm::lut::path $dir sky130 tt nfet_01v8] [string map $map $text]
    return $dir
}

# ----------------------------------------------------------------------------
# lookup against the synthetic table
# ----------------------------------------------------------------------------

test lookup-grid-point {a grid point returns its row} -body {
    set q [lubgm::lut::lookup sky130 tt nfet_01v8 1 10 0.6 0 [file join $build even]]
    list [format %.6g [dict get $q ID/W]] [dict get $q gm/gds] [dict get $q fT]
} -result [list [format %.6g [expr {exp(-2.0) * 1.6}]] 160.0 10.6]

test lookup-bilinear {off-grid gm/ID, VDS and VSB interpolate to the known value} -body {
    set q [lubgm::lut::lookup sky130 tt nfet_01v8 1 9.5 0.45 0.15 [file join $build even]]
    list [format %.6g [dict get $q ID/W]] [format %.6g [dict get $q gm/gds]] \
        [format %.6g [dict get $q VGS]]
} -result [list [format %.6g [expr {exp(-1.9) * 1.45 * 1.15}]] \
    [format %.6g [expr {95 + 45 + 150}]] [format %.6g [expr {2 * 9.5 + 0.45 - 0.15}]]]

# the reachable top is the least of the four corners' tops, whichever corner holds it
foreach {name tops} {
    low-vds-lower  {"0 0.3" 17 "0 0.6" 22 "0.6 0.3" 23 "0.6 0.6" 24}
    high-vds-lower {"0 0.3" 22 "0 0.6" 17 "0.6 0.3" 24 "0.6 0.6" 23}
    high-vsb-lower {"0 0.3" 23 "0 0.6" 24 "0.6 0.3" 22 "0.6 0.6" 17}
} {
    synthetic [file join $build $name] $tops
    test reachable-$name "the reachable range ends at the lowest top ($name)" -body {
        set dir [file join $build $name]
        set ok [catch {lubgm::lut::lookup sky130 tt nfet_01v8 1 17 0.45 0.3 $dir}]
        catch {lubgm::lut::lookup sky130 tt nfet_01v8 1 17.5 0.45 0.3 $dir} msg
        list $ok $msg
    } -result {0 {gm/ID 17.5 of nfet_01v8 at L 1 um, VDS 0.45 V, VSB 0.3 V is outside the reachable range 4 to 17 1/V (the strong-inversion branch up to the peak)}}
}

test lookup-below-4 {gm/ID under the table fails naming the range} -body {
    lubgm::lut::lookup sky130 tt nfet_01v8 1 3.9 0.3 0 [file join $build even]
} -returnCodes error -match glob -result {gm/ID 3.9 * outside the reachable range 4 to 20 1/V*}

test lookup-below-4-again {a failed lookup fails again when repeated} -body {
    catch {lubgm::lut::lookup sky130 tt nfet_01v8 1 3.9 0.3 0 [file join $build even]}
    lubgm::lut::lookup sky130 tt nfet_01v8 1 3.9 0.3 0 [file join $build even]
} -returnCodes error -match glob -result {gm/ID 3.9 * outside the reachable range 4 to 20 1/V*}

test lookup-repeat {a repeated lookup returns the same values; another table answers for itself} -body {
    set a [lubgm::lut::lookup sky130 tt nfet_01v8 1 17.5 0.45 0.3 [file join $build even]]
    set b [lubgm::lut::lookup sky130 tt nfet_01v8 1 17.5 0.45 0.3 [file join $build even]]
    set c [catch {lubgm::lut::lookup sky130 tt nfet_01v8 1 17.5 0.45 0.3 \
        [file join $build low-vds-lower]}]
    list [expr {$a eq $b}] $c
} -result {1 1}

test lookup-vds-outside {VDS past the grid fails naming the grid} -body {
    lubgm::lut::lookup sky130 tt nfet_01v8 1 10 0.61 0 [file join $build even]
} -returnCodes error -result {VDS 0.61 V is outside the table's grid 0.3 to 0.6 V (0.3, 0.6)}

test lookup-vsb-outside {VSB under the grid fails naming the grid} -body {
    lubgm::lut::lookup sky130 tt nfet_01v8 1 10 0.3 -0.01 [file join $build even]
} -returnCodes error -result {VSB -0.01 V is outside the table's grid 0 to 0.6 V (0, 0.6)}

# ----------------------------------------------------------------------------
# lookup against the committed tables
# ----------------------------------------------------------------------------

test off-grid-l {an L off the grid fails naming its neighbours} -body {
    lubgm_in_empty lookup --kit sky130 --corner tt --device nfet_01v8 --l 0.6 --gmid 10
} -result {2 {lubgm: L 0.6 um of nfet_01v8 is not on the grid; neighbours 0.5 and 0.75 um (grid 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 4)} {}}

test above-plateau {gm/ID above the weak-inversion peak fails naming the range} -body {
    lassign [lubgm_in_empty lookup --kit sky130 --corner tt --device nfet_01v8 --l 1 --gmid 35] code out left
    list $code [regexp {outside the reachable range 3 to 2\d 1/V} $out] $left
} -result {2 1 {}}

test lookup-prints {lookup prints every quantity with its unit} -body {
    lassign [lubgm_in_empty lookup --kit ihp-sg13g2 --corner ss --device sg13_lv_pmos --l 0.5 --gmid 12.5 --vds 0.2 --vsb 0.1] code out left
    set names {}
    foreach line [lrange [split $out \n] 1 end] {
        regexp {^(\S+)\s+= (\S+)\s+(\S+)$} $line -> name value unit
        lappend names $name $unit
    }
    list $code $names
} -result {0 {ID/W uA/um gm/gds 1 fT GHz VGS V VTH V VDSAT V Cgg/W fF/um Cdd/W fF/um gmb/gm 1}}

foreach {name args} {
    nokit          {--kit nokit --corner tt --device nfet_01v8 --l 1 --gmid 10}
    unknown-corner {--kit sky130 --corner xx --device nfet_01v8 --l 1 --gmid 10}
    unknown-device {--kit sky130 --corner tt --device sg13_lv_nmos --l 1 --gmid 10}
    not-a-number   {--kit sky130 --corner tt --device nfet_01v8 --l 1 --gmid ten}
} {
    test lookup-refuses-$name "lookup refuses $name with exit 2, writing nothing" -body {
        lassign [lubgm_in_empty lookup {*}$args] code out left
        list $code $left
    } -result {2 {}}
}

test nokit-names-kits {lookup with the kit nokit names the known kits} -body {
    lindex [lubgm_in_empty lookup --kit nokit --corner tt --device d --l 1 --gmid 10] 1
} -result {lubgm: unknown kit 'nokit'; known kits: ihp-sg13g2, sky130}

# ----------------------------------------------------------------------------
# damaged tables
# ----------------------------------------------------------------------------

test table-missing {a missing table fails} -body {
    lubgm::lut::lookup sky130 tt nfet_01v8 1 10 0.6 0 [file join $build nowhere]
} -returnCodes error -match glob -result {no table */nowhere/sky130/tt/nfet_01v8.tsv}

test table-truncated {a table cut short fails} -body {
    set dir [file join $build truncated]
    set text [slurp [lubgm::lut::path [lubgm::lut::committed_dir] sky130 tt nfet_01v8]]
    spit [lubgm::lut::path $dir sky130 tt nfet_01v8] [string range $text 0 [expr {[string length $text] / 2}]]
    lubgm::lut::lookup sky130 tt nfet_01v8 1 10 0.6 0 $dir
} -returnCodes error -match glob -result {*nfet_01v8.tsv:*}

test table-no-end {a table without its end line fails} -body {
    set dir [file join $build noend]
    set text [slurp [lubgm::lut::path [lubgm::lut::committed_dir] sky130 tt nfet_01v8]]
    regsub {# end of table, \d+ rows\n} $text {} text
    spit [lubgm::lut::path $dir sky130 tt nfet_01v8] $text
    lubgm::lut::lookup sky130 tt nfet_01v8 1 10 0.6 0 $dir
} -returnCodes error -match glob -result {*no end line (truncated table)}

test table-garbled-field {a field that is not a number fails} -body {
    set dir [damaged garbled [list "\n1\t0\t0.6\t10\t" "\n1\t0\t0.6\tten\t"]]
    lubgm::lut::lookup sky130 tt nfet_01v8 1 10 0.6 0 $dir
} -returnCodes error -match glob -result {*'ten' is not a number}

test table-other-corner {a table whose header names another corner fails} -body {
    set dir [damaged othercorner [list "# corner     tt" "# corner     ss"]]
    lubgm::lut::lookup sky130 tt nfet_01v8 1 10 0.6 0 $dir
} -returnCodes error -match glob -result {*header corner is not tt}

test table-lost-row {a row missing against the end line fails} -body {
    set dir [damaged lostrow [list "\n1\t0\t0.6\t10\t" "\n#1\t0\t0.6\t10\t"]]
    lubgm::lut::lookup sky130 tt nfet_01v8 1 10 0.6 0 $dir
} -returnCodes error -match glob -result {*rows, the end line says *}

# the committed table with the lines i and i+1 (counted from 0) swapped
proc swapped {name i} {
    global build
    set dir [file join $build $name]
    set lines [split [slurp [lubgm::lut::path [lubgm::lut::committed_dir] sky130 tt nfet_01v8]] \n]
    set a [lindex $lines $i]
    lset lines $i [lindex $lines [expr {$i + 1}]]
    lset lines [expr {$i + 1}] $a
    spit [lubgm::lut::path $dir sky130 tt nfet_01v8] [join $lines \n]
    return $dir
}

# the line number (from 0) of the last row of L 0.15, VSB 0, VDS 0.15 in the committed table
proc last_of_first_block {} {
    set lines [split [slurp [lubgm::lut::path [lubgm::lut::committed_dir] sky130 tt nfet_01v8]] \n]
    set last -1
    set i 0
    foreach line $lines {
        if {[string match "0.15\t0\t0.15\t*" $line]} { set last $i }
        incr i
    }
    return $last
}

test table-vds-out-of-order {a row of a lower VDS after a higher one fails, naming the row} -body {
    # the last row of VDS 0.15 and the first of VDS 0.2 change places
    set dir [swapped vds_order [last_of_first_block]]
    lubgm::lut::lookup sky130 tt nfet_01v8 1 10 0.6 0 $dir
} -returnCodes error -match glob -result {*: row * (L 0.15, VSB 0, VDS 0.15) is out of the grids' order:*}

test table-vds-grid-falls {a VDS grid that does not rise fails} -body {
    set dir [damaged vds_grid [list "# grid_vds   0.15 0.2 0.25" "# grid_vds   0.2 0.15 0.25"]]
    lubgm::lut::lookup sky130 tt nfet_01v8 1 10 0.6 0 $dir
} -returnCodes error -match glob -result {*: grid_vds does not rise at 0.15}

test table-vds-off-grid {a row at a VDS the header's grid lacks fails} -body {
    set dir [damaged vds_off [list "\n1\t0\t0.6\t10\t" "\n1\t0\t0.65\t10\t"]]
    lubgm::lut::lookup sky130 tt nfet_01v8 1 10 0.6 0 $dir
} -returnCodes error -match glob -result {*: row *: VDS 0.65 is not on grid_vds}

test ref-vds {each kit's reference VDS is on its grid: 0.6 V on SKY130, 0.3 V on SG13G2} -body {
    lmap k {sky130 ihp-sg13g2} { lubgm::lut::ref_vds [lubgm::kit::load $k] }
} -result {0.6 0.3}

test ref-vds-off-grid {a reference VDS off the kit's grid fails} -body {
    set kit [lubgm::kit::load sky130]
    dict set kit char vds_ref 0.7
    lubgm::lut::ref_vds $kit
} -returnCodes error -result {kit sky130: vds_ref 0.7 is not on its VDS grid}

test ref-vds-missing {a kit without a reference VDS fails} -body {
    set kit [lubgm::kit::load sky130]
    dict unset kit char vds_ref
    lubgm::lut::ref_vds $kit
} -returnCodes error -result {kit sky130 names no reference VDS (char vds_ref)}

test table-garbled-cli {lookup on a garbled table exits 2} -body {
    set dir [damaged garbled [list "\n1\t0\t0.6\t10\t" "\n1\t0\t0.6\tten\t"]]
    lindex [lubgm_in_empty lookup --kit sky130 --corner tt --device nfet_01v8 --l 1 --gmid 10 --lut $dir] 0
} -result 2

# ----------------------------------------------------------------------------
# check-lut comparison and verdict
# ----------------------------------------------------------------------------

# one point whose simulated values are the table's times (1 + e) for quantity q
proc compared {q e} {
    set expect [dict create ID 100.0 gm/ID 10.0 gm/gds 50.0 fT 1.0 Cdd 10.0]
    set point [dict create name p1 device nfet_01v8 expect $expect]
    set sim $expect
    dict set sim $q [expr {[dict get $expect $q] * (1 + $e)}]
    foreach row [lubgm::checklut::compare sky130 tt [list $point] [dict create 1 $sim]] {
        if {[lindex $row 1] eq $q} { return [lindex $row end] }
    }
}

foreach {q tol} $lubgm::checklut::tolerance {
    foreach {side e want} [list \
        inside-high [expr {$tol - 0.002}]    pass \
        past-high   [expr {$tol + 0.002}]    MISS \
        inside-low  [expr {-($tol - 0.002)}] pass \
        past-low    [expr {-($tol + 0.002)}] MISS] {
        test tolerance-$q-$side "$q at $e of the table: $want" -body {
            compared $q $e
        } -result $want
    }
}

test verdict-orders {unlisted misses and stale rows, in either order of the rows} -body {
    set rows {
        {k:a ID 1 2 1.0 0.1 MISS}
        {k:b ID 1 1 0.0 0.1 pass}
        {k:c ID 1 2 1.0 0.1 MISS}
    }
    list [lubgm::pending::verdict $rows {k:c k:b k:z}] \
        [lubgm::pending::verdict [lreverse $rows] {k:z k:b k:c}]
} -result {{k:a {k:b k:z}} {k:a {k:b k:z}}}

test points-garbled {a point line of the wrong width fails} -body {
    set path [file join $build points_bad.txt]
    spit $path "sky130 nfet_01v8 1 10 0.45 0 20\n"
    lubgm::checklut::points $path sky130
} -returnCodes error -match glob -result {*:1: 7 fields, expected 8}

test points-unknown-device {a point of a device the kit lacks fails} -body {
    set path [file join $build points_dev.txt]
    spit $path "sky130 sg13_lv_nmos 1 10 0.45 0 20 *\n"
    lubgm::checklut::points $path sky130
} -returnCodes error -match glob -result {unknown device 'sg13_lv_nmos' of kit sky130*}

test points-unknown-corner {a point at a corner the kit lacks fails} -body {
    set path [file join $build points_corner.txt]
    spit $path "sky130 nfet_01v8 1 10 0.45 0 20 *\nsky130 nfet_01v8 1 10 0.45 0 20 fs\n"
    lubgm::checklut::points $path sky130
} -returnCodes error -match glob -result {*:2: corner 'fs' is not a corner of sky130 or \*}

test points-none {a point list without the kit fails} -body {
    set path [file join $build points_none.txt]
    spit $path "ihp-sg13g2 sg13_lv_nmos 1 10 0.45 0 20 *\n"
    lubgm::checklut::points $path sky130
} -returnCodes error -result "[file join $build points_none.txt] has no point of kit sky130"

test points-names-and-corners {names count every line of the kit, comments after a point are left out} -body {
    set path [file join $build points_names.txt]
    spit $path [join {
        "# a comment line"
        "sky130 nfet_01v8 1 10 0.45 0 20 ss   # M3"
        "ihp-sg13g2 sg13_lv_nmos 1 10 0.45 0 20 *"
        "sky130 nfet_01v8 1 12 0.45 0 20 *"
    } \n]\n
    lmap p [lubgm::checklut::points $path sky130] {
        list [dict get $p name] [dict get $p gmid] [dict get $p corner]
    }
} -result {{p1 10 ss} {p2 12 *}}

test check-lut-nokit {check-lut with the kit nokit exits 2 and writes nothing} -body {
    lassign [lubgm_in_empty check-lut --kit nokit --corner tt] code out left
    list $code [string match "*nokit*ihp-sg13g2, sky130*" $out] $left
} -result {2 1 {}}

# ----------------------------------------------------------------------------
# lookup across the saturation knee against a fresh .op (ngspice)
# ----------------------------------------------------------------------------

# one check-lut point at tt, VDS between two grid values: {VDS-VDSAT (mV) verdicts}
proc knee {kitname device l gmid vds id_ua} {
    global build
    set kit [lubgm::kit::load $kitname]
    if {$vds in [dict get $kit char vds]} { error "VDS $vds is on the grid" }
    set name [string map {. _} "$kitname-$device-$l-$gmid-$vds"]
    set file [file join $build knee $name.txt]
    spit $file "$kitname $device $l $gmid $vds 0 $id_ua tt\n"
    set p [lubgm::checklut::expect $kitname tt [lindex [lubgm::checklut::points $file $kitname] 0] ""]
    set log [lubgm::char::ngspice $kit [file join $build knee $name] knee \
        [lubgm::checklut::deck $kitname tt [list $p]]]
    set verdicts {}
    foreach row [lubgm::checklut::compare $kitname tt [list $p] \
            [lubgm::checklut::simulated $kit [list $p] $log]] {
        lappend verdicts [lindex $row 1] [lindex $row end]
    }
    set vdsat [dict get [lubgm::lut::lookup $kitname tt $device $l $gmid $vds 0] VDSAT]
    return [list [expr {round(1000 * ($vds - $vdsat))}] $verdicts]
}

set all_pass {ID pass gm/ID pass gm/gds pass fT pass Cdd pass}

# the top current source of fc_ota on SG13G2 (sg13_lv_pmos, L 1.5 um, gm/ID 22, VDSAT
# 115 mV): gm/gds rises from 17 at VDS 0.1 V to 130 at 0.2 V
test knee-sg13g2-low {sg13_lv_pmos at VDS 0.125 V (between 0.1 and 0.15), 10 mV past VDSAT} -body {
    knee ihp-sg13g2 sg13_lv_pmos 1.5 22 0.125 80
} -result [list 10 $all_pass]

test knee-sg13g2-high {sg13_lv_pmos at VDS 0.175 V (between 0.15 and 0.2), 59 mV past VDSAT} -body {
    knee ihp-sg13g2 sg13_lv_pmos 1.5 22 0.175 80
} -result [list 59 $all_pass]

# the top current source of fc_ota on SKY130 (pfet_01v8, L 1 um, here gm/ID 10, VDSAT
# 163 to 171 mV)
test knee-sky130-low {pfet_01v8 at VDS 0.175 V (between 0.15 and 0.2), 12 mV past VDSAT} -body {
    knee sky130 pfet_01v8 1 10 0.175 80
} -result [list 12 $all_pass]

test knee-sky130-high {pfet_01v8 at VDS 0.225 V (between 0.2 and 0.25), 55 mV past VDSAT} -body {
    knee sky130 pfet_01v8 1 10 0.225 80
} -result [list 55 $all_pass]

# ----------------------------------------------------------------------------
# characterisation: the strong-inversion branch
# ----------------------------------------------------------------------------

# sweep points of one L from a list of {vgs gm/ID}, with ID rising
proc sweep {pairs} {
    set points {}
    set id 1e-9
    foreach pair $pairs {
        lassign $pair vgs g
        set id [expr {$id * 1.5}]
        lappend points [dict create vgs $vgs 1 [dict create id $id gm [expr {$g * $id}]]]
    }
    return $points
}

test branch-kink {the branch stops at the first maximum from the top of the sweep} -body {
    # a lower maximum (15) near threshold below a higher one (20) in weak inversion
    lassign [lubgm::char::branch [sweep {
        {0.2 20} {0.3 18} {0.4 14} {0.5 15} {0.6 12} {0.7 8} {0.8 5}
    }] 1] peak samples
    list [format %.3f $peak] [lmap s $samples { lindex $s 1 }]
} -result {15.000 {0.5 0.6 0.7 0.8}}

test branch-no-kink {with the higher maximum nearer threshold the branch reaches it} -body {
    lassign [lubgm::char::branch [sweep {
        {0.2 15} {0.3 18} {0.4 20} {0.5 14} {0.6 12} {0.7 8} {0.8 5}
    }] 1] peak samples
    list [format %.3f $peak] [lmap s $samples { lindex $s 1 }]
} -result {20.000 {0.4 0.5 0.6 0.7 0.8}}

test at-gmid {quantities at a gm/ID between two samples are linear in VGS} -body {
    set samples [list \
        [list 12.0 0.6 [dict create id 1.0 gm 12.0]] \
        [list 8.0  0.7 [dict create id 3.0 gm 24.0]]]
    set q [lubgm::char::at_gmid $samples 11.0]
    list [format %.4f [dict get $q vgs]] [format %.4f [dict get $q id]]
} -result {0.6250 1.5000}

cleanupTests
