#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# degen.tcl     poly-resistor degeneration of the folding sinks
# ----------------------------------------------------------------------------

# tclsh degen.tcl FROM NAME LSINK LDIODE: the netlist of option FROM with
# sky130_fd_pr__res_high_po (W 2 um) of length LSINK under M3 and M4 and LDIODE under
# MC5, into build/study_noise/NAME/netlist
set root [file normalize [file join [file dirname [info script]] .. .. .. ..]]
lassign $argv from name lsink ldiode
set source [file join $root build study_noise $from netlist]
set target [file join $root build study_noise $name netlist]
file mkdir $target
foreach file {levels.spice switches.spice} {
    file copy -force [file join $source $file] [file join $target $file]
}

# sources of M3, M4 and MC5 moved to their own nets
# MC5 carries the sink reference current, so its resistor is longer by the current ratio
# and the gate voltage NS still sets the sinks' current.
set f [open [file join $source fc_ota.spice]]
set text [read $f]
close $f
set out {}
set inside 0
foreach line [split $text \n] {
    if {[regexp {^\.subckt fc_ota } $line]} { set inside 1 }
    foreach {device net} {XM3 S3 XM4 S4 XMC5 S5} {
        if {[regexp "^$device (\\S+) (\\S+) VSS VSS (.*)$" $line -> d g rest]} {
            set line "$device $d $g $net VSS $rest"
        }
    }
    if {$inside && $line eq ".ends"} {
        lappend out \
            "XRS3 S3 VSS VSS sky130_fd_pr__res_high_po w=2 l=$lsink" \
            "XRS4 S4 VSS VSS sky130_fd_pr__res_high_po w=2 l=$lsink" \
            "XRS5 S5 VSS VSS sky130_fd_pr__res_high_po w=2 l=$ldiode"
        set inside 0
    }
    lappend out $line
}
set f [open [file join $target fc_ota.spice] w]
puts -nonewline $f [join $out \n]
close $f
puts "netlist of $name in $target"
