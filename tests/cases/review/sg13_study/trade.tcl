# ----------------------------------------------------------------------------
# trade.tcl     one SG13G2 fc design at given lengths, for trade.sh
# ----------------------------------------------------------------------------

# tclsh trade.tcl LP LC OUT: sizes at PMOS source L LP and cascode L LC into OUT, and one
# line of predicted figures, with the committed wiring allowance. ROLES in the environment ("role L ...") replaces role lengths,
# BOOST the booster current in uA.
set root [file normalize [file join [file dirname [info script]] .. .. .. ..]]
lappend auto_path [file join $root lib]
package require lubgm
set ::lubgm::root $root
cd $root
set kit [lubgm::kit::load ihp-sg13g2]
set spec {}
source specs/integrator.tcl
set k ihp-sg13g2
foreach v {switch capacitor sat_margin} {
    set lubgm::size::$v [dict get $lubgm::size::kit_parts $k $v]
}
set lubgm::size::roles [dict get $lubgm::size::kit_roles $k]
if {[info exists ::env(ROLES)]} {
    foreach {r l} $::env(ROLES) { dict set lubgm::size::roles $r l $l }
}
if {[info exists ::env(BOOST)]} { dict set lubgm::size::fixed boost_ua $::env(BOOST) }
lubgm::size::load_wiring [file join design $k fc wiring.tcl] $k
lassign $argv lp lc out

set d [lubgm::size::design $kit $spec $lp $lc]
set ev [lubgm::size::evaluate $kit $spec $d]
file mkdir [file dirname $out]
set f [open $out w]
puts -nonewline $f [lubgm::size::fc_text $kit $d $ev]
close $f

set line "[expr {[info exists ::env(ROLES)] ? $::env(ROLES) : {}}] lp $lp lc $lc"
dict for {c e} $ev {
    set x [dict get $e figures]
    set r [dict get $e ranges]
    append line [format " | %s pred %.1f dB %.0f MHz %.1f deg %.3f mA room %.3f/%.3f" $c \
        [dict get $x dc_gain_db] [dict get $x ugb_mhz] [dict get $x pm_deg] \
        [dict get $x idd_ma] [lindex $r 0 1] [lindex $r 1 1]]
}
puts $line
