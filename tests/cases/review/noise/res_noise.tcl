#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# res_noise.tcl resistance and noise of the sink resistors
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] .. .. .. ..]]
lappend auto_path [file join $root lib]
package require lubgm

set kit [lubgm::kit::load sky130]
set deck [join [list "res_noise: sky130_fd_pr__res_high_po at the sink currents" \
    [lubgm::kit::header sky130 tt] ".temp 27" \
    "I1 0 A dc 0.285m ac 1" \
    "XR1 A 0 0 sky130_fd_pr__res_high_po w=2 l=3.15" \
    "I2 0 B dc 0.12m" \
    "XR2 B 0 0 sky130_fd_pr__res_high_po w=2 l=9.2" \
    ".control" "set num_threads=1" "op" \
    "let sink_ohm = v(a)/0.285m" "let diode_ohm = v(b)/0.12m" "print sink_ohm diode_ohm" \
    "noise v(A) I1 lin 1 1meg 1meg" \
    "let vn_nv = onoise_spectrum*1e9" \
    "let thermal_nv = sqrt(4*1.380649e-23*300.15*op1.sink_ohm)*1e9" \
    "print vn_nv thermal_nv" ".endc" ".end"] \n]
set log [lubgm::char::ngspice $kit [file join $root build study_noise res_noise] res_noise $deck]
foreach line [split $log \n] {
    if {[regexp {^\s*([a-z_]+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> key value]} {
        puts [format "%-12s = %s" $key $value]
    }
}
