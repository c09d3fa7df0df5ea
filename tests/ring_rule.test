# ----------------------------------------------------------------------------
# ring_rule.test  guard-ring rule of fc_inpair on planted faults
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file normalize [file join [file dirname [info script]] ..]]
set work  [file join $root build tests ring_rule]
set cases [file join $root tests cases ring]
file delete -force $work
file mkdir $work

# ----------------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------------

# exit code and output of a command, stderr in the output
proc run {args} {
    set status [catch {exec {*}$args 2>@1} out opts]
    set code 0
    if {$status} {
        set code 1
        set error [dict get $opts -errorcode]
        if {[lindex $error 0] eq "CHILDSTATUS"} { set code [lindex $error 2] }
    }
    return [list $code $out]
}

# fc_inpair.gds of a copy of layout/ and design/ with one patch applied ("" for none)
proc build {name patch} {
    global root work cases
    set dir [file join $work $name]
    file mkdir $dir
    file copy [file join $root layout] [file join $root design] $dir
    set here [pwd]
    cd $dir
    if {$patch ne ""} {
        lassign [run patch -p1 --silent -i [file join $cases $patch]] code out
        if {$code != 0} { cd $here; error "$patch does not apply: $out" }
    }
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    run magic -dnull -noconsole -rcfile $rc layout/fc_inpair.tcl < /dev/null
    cd $here
    return [file join $dir build sky130 gds fc_inpair.gds]
}

# exit code and output of the rule on a GDS
proc rule {gds args} {
    global root
    return [run $::env(PYTHON_EXE) [file join $root layout ring_rule.py] $gds {*}$args]
}

# exit code and the kinds of violation listed on the summary line
proc verdict {result} {
    lassign $result code out
    set kinds ""
    regexp -line {^ring_rule: FAIL, \d+ violations \(([^)]*)\)} $out -> kinds
    return [list $code $kinds]
}

# ----------------------------------------------------------------------------
# the cell as drawn, and the enclosure on either side of difftap.3 (0.27 um)
# ----------------------------------------------------------------------------

test intact-passes {the cell as drawn passes and prints the ring's sizes} -body {
    lassign [rule [build intact ""]] code out
    list $code [regexp -line {^ring_rule: pass,} $out] \
        [regexp -line {^ring_rule: ring outer [\d.]+ x [\d.]+ um, inner [\d.]+ x [\d.]+ um, least enclosure [\d.]+ um} $out]
} -result {0 1 1}

test enclosure-at-rule {the ring 0.27 um from the pair passes} -body {
    lassign [rule [build at_rule enclosure_at_rule.patch]] code out
    list $code [regexp {least enclosure 0.270 um} $out]
} -result {0 1}

test enclosure-below-rule {the ring 0.265 um from the pair fails} -body {
    verdict [rule [build below_rule enclosure_below_rule.patch]]
} -result {1 {device too close to the ring}}

# ----------------------------------------------------------------------------
# planted faults
# ----------------------------------------------------------------------------

test gap {a gap of one grid step in the ring's tap fails} -body {
    set result [rule [build gap ring_gap.patch]]
    list {*}[verdict $result] [regexp {ring gap at \S+ \S+ um, 0.005 um wide} [lindex $result 1]]
} -result {1 {ring gap} 1}

test no-contact-row {a side without its licon and mcon rows fails} -body {
    set result [rule [build no_row no_contact_row.patch]]
    list {*}[verdict $result] \
        [regexp -all -line {^ring_rule: no contact row \((licon|mcon)\) on the top side} [lindex $result 1]]
} -result {1 {no contact row} 2}

test contact-missing {0.43 um without licon in a side, past the 0.34 um pitch, fails} -body {
    set result [rule [build missing contact_missing.patch]]
    list {*}[verdict $result] \
        [regexp -all -line {^ring_rule: no contact row \(licon\) on the top side, 0.430 um free \(limit 0.340\)} [lindex $result 1]]
} -result {1 {no contact row} 1}

test corner-stop-long {0.665 um without mcon at a corner, past the 0.56 um allowed there, fails} -body {
    set result [rule [build corner corner_stop_long.patch]]
    list {*}[verdict $result] \
        [regexp -line {no contact row \(mcon\) on the \w+ side, 0.665 um free \(limit 0.560\)} [lindex $result 1]]
} -result {1 {no contact row} 1}

test metal1-break {a 0.005 um cut in one side's metal1 fails} -body {
    verdict [rule [build metal1 metal1_break.patch]]
} -result {1 {no metal1 strap}}

test other-net {a ring whose net is labelled D1 fails} -body {
    set result [rule [build other_net other_net.patch]]
    list {*}[verdict $result] [regexp {label D1 on the ring's net} [lindex $result 1]]
} -result {1 {ring not on TAIL} 1}

test device-outside {a dummy outside the ring fails} -body {
    verdict [rule [build outside device_outside.patch]]
} -result {1 {device outside the ring}}

test no-ring {a cell without n-tap fails} -body {
    lassign [rule [build no_ring no_ring.patch]] code out
    list $code [regexp {not checked: no ring found} $out]
} -result {2 1}

# ----------------------------------------------------------------------------
# inputs the rule cannot read
# ----------------------------------------------------------------------------

test missing-gds {a missing GDS fails} -body {
    lassign [rule [file join $work no_such.gds]] code out
    list $code [regexp {not checked: no GDS file} $out]
} -result {2 1}

test empty-gds {an empty file fails} -body {
    close [open [file join $work empty.gds] w]
    lassign [rule [file join $work empty.gds]] code out
    list $code [regexp {not checked: empty GDS file} $out]
} -result {2 1}

# KLayout alone reads this CIF text as a layout with one box
test garbled-gds {a text file fails} -body {
    set f [open [file join $work garbled.gds] w]
    puts $f "L 1;\nB 100 100 50 50;\nE"
    close $f
    lassign [rule [file join $work garbled.gds]] code out
    list $code [regexp {not checked: .* is not a GDSII file} $out]
} -result {2 1}

test truncated-gds {the first half of a good GDS fails} -body {
    set f [open [file join $work intact build sky130 gds fc_inpair.gds] rb]
    set data [read $f]
    close $f
    set f [open [file join $work truncated.gds] wb]
    puts -nonewline $f [string range $data 0 [expr {[string length $data] / 2}]]
    close $f
    lassign [rule [file join $work truncated.gds]] code out
    list $code [regexp {not checked: cannot read} $out]
} -result {2 1}

test missing-cell {a cell name the GDS lacks fails} -body {
    lassign [rule [file join $work intact build sky130 gds fc_inpair.gds] --cell fc_ota] code out
    list $code [regexp {not checked: 0 cells named fc_ota} $out]
} -result {2 1}

cleanupTests
