# ----------------------------------------------------------------------------
# kit.test      kit descriptions and the refusal of unknown kits
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require lubgm

# bin/lubgm in an empty folder: {status output files-left}
proc lubgm_in_empty {args} {
    global root
    set dir [file join $root build tests kit_empty]
    file delete -force $dir
    file mkdir $dir
    set here [pwd]
    cd $dir
    set status [catch {exec tclsh [file join $root bin lubgm] {*}$args 2>@1} out opts]
    set code 0
    if {$status} {
        lassign [dict get $opts -errorcode] kind pid code
    }
    cd $here
    set left [glob -nocomplain -directory $dir *]
    return [list $code $out $left]
}

foreach cmd {
    {kit --kit nokit}
    {header --kit nokit --corner tt}
    {emit --kit nokit --sizes x.tcl --out out}
    {levels --kit nokit}
    {char --kit nokit}
    {lookup --kit nokit --corner tt --device nfet_01v8 --l 1 --gmid 10}
    {check-lut --kit nokit --corner tt}
    {chart --kit nokit --corner tt --device nfet_01v8}
    {size --kit nokit --topology fc}
} {
    test nokit-[lindex $cmd 0] "lubgm $cmd exits 2, names the known kits, writes nothing" -body {
        lassign [lubgm_in_empty {*}$cmd] code out left
        list $code [string match "*nokit*ihp-sg13g2, sky130*" $out] $left
    } -result {2 1 {}}
}

test unknown-corner {an unknown corner names the known ones} -body {
    lubgm::kit::header sky130 xx
} -returnCodes error -result {unknown corner 'xx' of kit sky130; known corners: tt, ss, ff}

test unknown-device {an unknown device names the known ones} -body {
    lubgm::kit::device ihp-sg13g2 nfet_01v8
} -returnCodes error -result {unknown device 'nfet_01v8' of kit ihp-sg13g2; known devices: sg13_lv_nmos, sg13_lv_pmos}

test header-sky130-own {the sky130 header names only sky130 paths} -body {
    set h [lubgm::kit::header sky130 ss]
    list [string match *sg13* $h] [string match "*sky130.lib.spice ss" $h]
} -result {0 1}

test header-sg13g2-own {the sg13g2 header names only its own library} -body {
    set h [lubgm::kit::header ihp-sg13g2 ff]
    list [string match *sky130* $h] $h
} -result {0 {.lib cornerMOSlv.lib mos_ff}}

test kits-have-n-and-p {each kit has an n and a p device of each flavour it has} -body {
    set bad {}
    foreach k [lubgm::kit::known] {
        set seen {}
        dict for {d dev} [dict get [lubgm::kit::load $k] devices] {
            dict lappend seen [dict get $dev flavour] [dict get $dev polarity]
        }
        dict for {fl pols} $seen {
            if {[lsort $pols] ne {n p}} { lappend bad "$k $fl $pols" }
        }
    }
    set bad
} -result {}

test unknown-command {an unknown command exits 2} -body {
    lindex [lubgm_in_empty frobnicate] 0
} -result 2

cleanupTests
