# ----------------------------------------------------------------------------
# lut.test      tables, lookup and check-lut logic without ngspice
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

# Runs bin/lubgm with ARGS in an empty folder; returns {status output files-left}.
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

# A synthetic sky130 tt nfet_01v8 table under dir: L 1, VDS 0.3 and 0.6, VSB 0 and
# 0.6; gm/ID from 4 up to top(VSB VDS). Every quantity is linear in gm/ID, VDS and VSB
# (ID/W linear in its log), so any interpolated value is known exactly.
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

# A copy of the committed sky130 tt nfet_01v8 table with one line changed by map.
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
    spit $path "sky130 nfet_01v8 1 10 0.45 0\n"
    lubgm::checklut::points $path sky130
} -returnCodes error -match glob -result {*:1: 6 fields, expected 7}

test points-unknown-device {a point of a device the kit lacks fails} -body {
    set path [file join $build points_dev.txt]
    spit $path "sky130 sg13_lv_nmos 1 10 0.45 0 20\n"
    lubgm::checklut::points $path sky130
} -returnCodes error -match glob -result {unknown device 'sg13_lv_nmos' of kit sky130*}

test points-none {a point list without the kit fails} -body {
    set path [file join $build points_none.txt]
    spit $path "ihp-sg13g2 sg13_lv_nmos 1 10 0.45 0 20\n"
    lubgm::checklut::points $path sky130
} -returnCodes error -result "[file join $build points_none.txt] has no point of kit sky130"

test check-lut-nokit {check-lut with the kit nokit exits 2 and writes nothing} -body {
    lassign [lubgm_in_empty check-lut --kit nokit --corner tt] code out left
    list $code [string match "*nokit*ihp-sg13g2, sky130*" $out] $left
} -result {2 1 {}}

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
