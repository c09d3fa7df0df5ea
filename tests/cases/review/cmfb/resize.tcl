#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# resize.tcl    lubgm size with a higher gm/ID of the CMFB pair
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] .. .. .. ..]]
lappend auto_path [file join $root lib]
package require lubgm

# kit and gm/ID of cpair, e.g. sky130 19
lassign $argv kit gmid
set roles [dict get $lubgm::size::kit_roles $kit cpair]
dict set lubgm::size::kit_roles $kit cpair [dict replace $roles gmid $gmid]

set out [file join $root build study_cmfb resize $kit cpair_$gmid sizes.tcl]
file mkdir [file dirname $out]
lubgm::cli::main [list size --kit $kit --topology fc --out $out]
