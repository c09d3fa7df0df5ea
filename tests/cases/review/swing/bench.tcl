#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# bench.tcl     one testbench of benches/ on an option's netlist
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] decks.tcl]

# Switch models of step.sp need no file, so only fc_ota.spice and the levels are
# included; the levels come from the netlist folder.
if {[llength $argv] != 4} {
    puts stderr "usage: tclsh bench.tcl KIT NETLIST_DIR TAG BENCH:CORNER"
    exit 2
}
lassign $argv kitname net tag job
lassign [split $job :] bench corner
set net [file normalize $net]
set text [swing_study::deck $kitname $corner $net [swing_study::slurp benches/$bench.sp]]
set dir [file join $swing_study::root build study_swing benches $tag $kitname $corner]
set figures [swing_study::run $kitname $dir $bench $text]
set row [list $tag $kitname $corner $bench]
dict for {name value} $figures {
    lappend row "$name=$value"
}
puts [join $row " "]
