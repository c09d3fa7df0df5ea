# ----------------------------------------------------------------------------
# ac_bench.test  ac testbench against an amplifier of known figures
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

lappend auto_path [file join $root lib]
package require lubgm

# ac testbench on the fc_ota of INCLUDE, with the models of KIT if given: {figures log}
proc run_ac {name kit include} {
    global root
    set dir [file join $root build tests $name]
    file delete -force $dir
    set bench [open [file join $root benches ac.sp]]
    set lines [split [read $bench] \n]
    close $bench
    set header [expr {$kit eq "" ? {} : [list [lubgm::kit::header $kit tt]]}]
    set deck [list [lindex $lines 0] {*}$header ".param vdd=1.8 vcm=1.0 vcm_in=0.5" \
        ".include $include"]
    set deck [join [concat $deck [lrange $lines 1 end]] \n]
    if {$kit eq ""} {
        set kitdict [dict create spiceinit {} env {}]
    } else {
        set kitdict [lubgm::kit::load $kit]
    }
    set log [lubgm::char::ngspice $kitdict $dir deck $deck]
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $figures $log]
}

set known [lindex [run_ac ac_known {} [file join $root tests cases ac_known_amp.spice]] 0]

test ac-known-gain {dc_gain_db is 20 log10(gm R) = 60 dB} -body {
    expr {abs([dict get $known dc_gain_db] - 60.0) < 0.1}
} -result 1

test ac-known-ugb {ugb_mhz is gm/(2 pi C) = 159.15 MHz, less the second pole's pull (153 to 160 MHz)} -body {
    # the second pole at 1 GHz lowers the crossing by about 1.2 %, and a factor of 2 fails
    set u [dict get $known ugb_mhz]
    expr {$u > 153.0 && $u < 160.0}
} -result 1

test ac-known-pm {pm_deg is 90 - atan(ugb/1 GHz): about 81 deg} -body {
    set pm [dict get $known pm_deg]
    expr {$pm > 79.5 && $pm < 82.0}
} -result 1

test ac-known-idd {idd_ma is the current of the VDD source: 1.8 V over 3.6 k} -body {
    expr {abs([dict get $known idd_ma] - 0.5) < 0.001}
} -result 1

# ties to VCMS, and a tt run on the built netlist
test ac-bench-ties {the ac bench ties both outputs to VCMS and wires VCMS to VCMC} -body {
    set f [open [file join $root benches ac.sp]]
    set text [read $f]
    close $f
    list [regexp -line {^RTP VOUTP VCMS 1G$} $text] [regexp -line {^RTN VOUTN VCMS 1G$} $text] \
        [regexp -line {^Xdut VINP VINN VOUTP VOUTN VCM VCMS VCMS IBIAS PHI1 PHI2 VDD VSS fc_ota$} $text]
} -result {1 1 1}

test ac-fc-ota-no-singular {the ac bench on fc_ota (sky130, tt) runs with no singular matrix} -body {
    set net [file join $root build sky130 netlist fc_ota.spice]
    if {![file readable $net]} { error "no netlist $net (run make netlist)" }
    lassign [run_ac ac_fc_ota_tt sky130 $net] figures log
    list [regexp -nocase {singular} $log] [dict exists $figures dc_gain_db] [dict exists $figures pm_deg]
} -result {0 1 1}

cleanupTests
