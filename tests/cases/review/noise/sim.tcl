#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# sim.tcl       one bench on one option's sky130 netlist
# ----------------------------------------------------------------------------

# tclsh sim.tcl NAME CORNER BENCH: benches/BENCH.sp, or BENCH.sp of this folder, on
# build/study_noise/NAME/netlist at 27 C and 1.8 V, printed as name = value lines
set root [file normalize [file join [file dirname [info script]] .. .. .. ..]]
lappend auto_path [file join $root lib]
package require lubgm

lassign $argv name corner bench
set kit [lubgm::kit::load sky130]
set net [file join $root build study_noise $name netlist]

# deck
set lines [list [lubgm::kit::header sky130 $corner] ".temp 27" ".param vdd=[dict get $kit vdd]" \
    ".include [file join $net levels.spice]" ".include [file join $net fc_ota.spice]"]
set path [file join $root benches $bench.sp]
if {![file readable $path]} { set path [file join [file dirname [info script]] $bench.sp] }
set f [open $path]
set text [split [read $f] \n]
close $f
set deck [join [linsert $text 1 {*}$lines] \n]

# run and figures
set work [file join $root build study_noise $name $corner]
set log [lubgm::char::ngspice $kit $work $bench $deck]
foreach line [split $log \n] {
    if {[regexp {^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> key value]} {
        puts [format "%s %s %s %-16s = %s" $name $corner $bench $key $value]
    }
}
