# ----------------------------------------------------------------------------
# step_hand.test  integrator settling against a single-pole estimate
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require lubgm
set pi 3.14159265358979

# values of one row at one corner from signoff sim of a testbench
proc simulated {bench row corner} {
    global root
    set here [pwd]
    cd $root
    exec signoff sim signoff/fc_ota_sky130.toml $bench --corner $corner --schematic
    set f [open [file join build signoff fc_ota_sky130.sim.$bench spec values.csv]]
    set lines [split [string trim [read $f]] \n]
    close $f
    cd $here
    set values {}
    foreach line [lrange $lines 1 end] {
        lassign [split $line ,] name where value
        if {$name eq $row && $where eq $corner} { lappend values $value }
    }
    if {![llength $values]} { error "no $row at $corner from the $bench bench" }
    return $values
}

# single-pole estimate of the 0.1 % settling time (ns)
# gm1 from the ac testbench's UGB at its load (1 pF, the sense capacitor, about 0.15 pF of
# drains and switches), feedback factor Ci / (Ci + Cs + Cin)
proc estimate_ns {ugb_mhz} {
    global pi root
    set sizes {}
    source [file join $root design sky130 fc sizes.tcl]
    set w1 [dict get $sizes cells fc_inpair w]
    set q [lubgm::lut::lookup sky130 tt pfet_01v8_lvt 0.5 9.2 0.6 0]
    set cin [expr {[dict get $q Cgg/W] * $w1 * 1e-15}]
    set cs 1e-12
    set ci 1e-12
    set cac [expr {1e-12 + 0.103e-12 + 0.15e-12}]
    set gm1 [expr {2 * $pi * $ugb_mhz * 1e6 * $cac}]
    set beta [expr {$ci / ($ci + $cs + $cin)}]
    set ceff [expr {$cac + $ci * ($cs + $cin) / ($ci + $cs + $cin)}]
    set tau [expr {$ceff / ($beta * $gm1)}]
    return [expr {$tau * log(0.5 / 0.5e-3) * 1e9}]
}

# Accept 0.8 to 1.6 times the estimate: slewing, the clock feedthrough at the edge and the
# non-dominant poles, all left out, lengthen the step.
proc agrees {settle estimate} {
    set r [expr {$settle / $estimate}]
    return [expr {$r >= 0.8 && $r <= 1.6}]
}

set ugb [lindex [simulated ac ugb tt] 0]
set settle [tcl::mathfunc::max {*}[simulated step settling tt]]
set est [estimate_ns $ugb]

test settle-vs-single-pole {simulated settling within 0.8 to 1.6 times the estimate} -body {
    agrees $settle $est
} -result 1

test settle-halved-caught {half the simulated settling time falls outside} -body {
    agrees [expr {$settle / 2}] $est
} -result 0

test settle-doubled-caught {twice the simulated settling time falls outside} -body {
    agrees [expr {$settle * 2}] $est
} -result 0

puts "step_hand: UGB $ugb MHz, estimate [format %.1f $est] ns, simulated $settle ns"
cleanupTests
