#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# amp_noise.tcl fc_ota noise on Cs in the phi2 integrator configuration
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] .. .. ..]]
lappend auto_path [file join $root lib]
package require lubgm

# benches/ktc_amp.sp for KIT at CORNER, as signoff pairs the MIM capacitor library
proc deck {kitname corner} {
    global root
    set kit [lubgm::kit::load $kitname]
    set net [file join $root build $kitname netlist]
    if {![file readable [file join $net fc_ota.spice]]} {
        error "no netlist in $net (run make netlist)"
    }
    set lines [list [lubgm::kit::header $kitname $corner]]
    if {$kitname eq "ihp-sg13g2"} {
        lappend lines ".lib cornerCAP.lib [dict get {tt cap_typ ss cap_wcs ff cap_bcs} $corner]"
    }
    lappend lines ".temp 27" ".param vdd=[dict get $kit vdd]" \
        ".include [file join $net levels.spice]" ".include [file join $net fc_ota.spice]"
    set f [open [file join $root benches ktc_amp.sp]]
    set bench [split [read $f] \n]
    close $f
    return [join [linsert $bench 1 {*}$lines] \n]
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tests/cases/ktc/amp_noise.tcl KIT CORNER"
    exit 2
}
lassign $argv kitname corner
set kit [lubgm::kit::load $kitname]
set work [file join $root build ktc amp $kitname $corner]
set log [lubgm::char::ngspice $kit $work amp_noise [deck $kitname $corner]]
dict for {name value} [lubgm::ktc::amp_figures [lubgm::ktc::printed $log]] {
    puts [format "%-18s = %.4g" $name $value]
}
