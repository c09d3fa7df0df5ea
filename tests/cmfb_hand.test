# ----------------------------------------------------------------------------
# cmfb_hand.test  common-mode loop gain against hand and a known loop
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require lubgm

set build [file join $root build tests cmfb_hand]
file delete -force $build

set pi 3.14159265358979

# ----------------------------------------------------------------------------
# deck
# ----------------------------------------------------------------------------

proc bench_lines {} {
    global root
    set f [open [file join $root benches cmfb.sp]]
    set lines [split [read $f] \n]
    close $f
    return $lines
}

# testbench on the built netlist at tt, EXTRA at the end of its .control block
proc bench_deck {extra} {
    global root
    set lines [bench_lines]
    set net [file join $root build sky130 netlist]
    if {![file readable [file join $net fc_ota.spice]]} {
        error "no netlist in $net (run make netlist)"
    }
    set kit [lubgm::kit::load sky130]
    set deck [list [lindex $lines 0] [lubgm::kit::header sky130 tt] ".temp 27" \
        ".param vdd=[dict get $kit vdd]" ".include [file join $net levels.spice]" \
        ".include [file join $net fc_ota.spice]"]
    set body [lrange $lines 1 end]
    set end [lsearch -exact $body .endc]
    return [join [concat $deck [linsert $body $end $extra]] \n]
}

# probe and .control block of the testbench around a loop of known gain
# T = 1 mS (100 k || 100 k) = 50 (33.98 dB), crossing at 1 mS / (2 pi 2 pF) = 79.6 MHz
# less a part in 2500, phase margin 90 deg plus atan(1/50)
proc known_deck {} {
    set lines [bench_lines]
    set deck [list "cmfb bench on a loop of known gain" \
        "Gm   VCMS 0 VCMC 0 1m" "Ry   VCMS 0 100k" "Cy   VCMS 0 1p" \
        "Rx   VCMC 0 100k" "Cx   VCMC 0 1p"]
    foreach line $lines {
        if {[regexp {^[VI]probe } $line]} { lappend deck $line }
    }
    set start [lsearch -exact $lines .control]
    return [join [concat $deck [lrange $lines $start end]] \n]
}

# name -> value of every "name = number" line of a log
proc printed {log} {
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\S+)\s+=\s+([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

# device -> {instance model}
set devices {
    M1   {xp.xm1 pfet_01v8_lvt}
    M3   {xm3    nfet_01v8}
    M4   {xm4    nfet_01v8}
    M5   {xm5    nfet_01v8}
    M7   {xm7    pfet_01v8}
    M9   {xm9    pfet_01v8}
    MG5  {xmg5   nfet_01v8_lvt}
    MGL5 {xmgl5  pfet_01v8}
    MC1  {xmc1   nfet_01v8_lvt}
    MC2  {xmc2   nfet_01v8_lvt}
    MC4  {xmc4   pfet_01v8_lvt}
    MC5  {xmc5   nfet_01v8}
    MC6  {xmc6   pfet_01v8_lvt}
    MS2N {xms2n  nfet_01v8_lvt}
    MS2P {xms2p  pfet_01v8_lvt}
    MS6N {xms6n  nfet_01v8_lvt}
    MS6P {xms6p  pfet_01v8_lvt}
}
set params {gm gmbs gds cgg cgso cgdo cgbo capbd capbs}

# after the testbench: the operating point
set extra "op"
foreach {device entry} $devices {
    lassign $entry inst model
    append extra "\necho device $device\nshow m.xdut.$inst.msky130_fd_pr__$model : $params"
}
set log [lubgm::char::ngspice [lubgm::kit::load sky130] $build cmfb [bench_deck $extra]]
set figures [printed $log]
set known [printed [lubgm::char::ngspice {spiceinit {} env {}} $build known [known_deck]]]

set op [dict create]
foreach block [lrange [split [regsub -all {\ndevice } "\n$log" "\x01"] "\x01"] 1 end] {
    set device [lindex $block 0]
    foreach line [split $block \n] {
        if {[regexp {^\s+(\w+)\s+([-+0-9.eE]+)\s*$} $line -> key value] && $key in $params} {
            dict set op $device $key $value
        }
    }
}

proc q {device param} {
    global op
    return [dict get $op $device $param]
}

# gate capacitance with the overlaps
proc cgate {device} {
    return [expr {[q $device cgg] + [q $device cgso] + [q $device cgdo] + [q $device cgbo]}]
}

# ----------------------------------------------------------------------------
# hand: CMFB transconductance into the outputs, two mirror poles
# ----------------------------------------------------------------------------

# pair side: with the tail's current fixed, MC2 takes gm2 (gm1 + gmb1) / sum of its gate swing
set sum [expr {[q MC1 gm] + [q MC1 gmbs] + [q MC2 gm] + [q MC2 gmbs]}]
set gpair [expr {[q MC2 gm] * ([q MC1 gm] + [q MC1 gmbs]) / $sum}]

# MC4 to MC6, then MC5 to each folding sink
set gcm [expr {$gpair * [q MC6 gm] / [q MC4 gm] * [q M3 gm] / [q MC5 gm]}]

# each output: the testbench's 1 pF and the cascode drains
set cout [expr {1e-12 + [q M5 capbd] + [q M5 cgdo] + [q M9 capbd] + [q M9 cgdo]}]

# C1 divider onto VCMS: the sense capacitors of the netlist by the kit's MIM figures at
# tt, against the gate of MC2 and the PHI2 switches on VCMS
set f [open [file join $root build sky130 netlist fc_ota.spice]]
regexp -line {^XC1A \S+ \S+ \S+ W=(\S+) L=(\S+)} [read $f] -> cw cl
close $f
set mim [dict get [lubgm::kit::load sky130] mimcap tt]
set c1 [expr {([dict get $mim area] * $cw * $cl + [dict get $mim perimeter] * 2 * ($cw + $cl)) * 1e-15}]
set cvcms [cgate MC2]
foreach device {MS2N MS2P MS6N MS6P} {
    set cvcms [expr {$cvcms + [q $device capbs] + [q $device cgso]}]
}
set divider [expr {2 * $c1 / (2 * $c1 + $cvcms)}]

# poles of the sink gate NS and the mirror node CB
set cns [expr {[cgate M3] + [cgate M4] + [cgate MC5] + [q MC5 capbd] + [q MC6 capbd] + [q MC6 cgdo]}]
set fns [expr {[q MC5 gm] / (2 * $pi * $cns)}]
set ccb [expr {[cgate MC4] + [cgate MC6] + [q MC4 capbd] + [q MC2 capbd] + [q MC2 cgdo]}]
set fcb [expr {[q MC4 gm] / (2 * $pi * $ccb)}]

# one-pole crossing, then the crossing with both poles by bisection on a log scale
set f1 [expr {$divider * $gcm / (2 * $pi * $cout)}]
proc magnitude {f} {
    global f1 fns fcb
    return [expr {$f1 / $f / sqrt(1 + ($f / $fns) ** 2) / sqrt(1 + ($f / $fcb) ** 2)}]
}
set lo [expr {$f1 / 100}]
set hi $f1
for {set i 0} {$i < 60} {incr i} {
    set mid [expr {sqrt($lo * $hi)}]
    if {[magnitude $mid] > 1} { set lo $mid } else { set hi $mid }
}
set ugb_hand [expr {$lo / 1e6}]
set pm_hand [expr {90 - 180 / $pi * (atan($lo / $fns) + atan($lo / $fcb))}]

# DC: the output resistance of one side (*fc_ota on SKY130*, section 4.1, step 6), no divider
set ro5 [expr {1 / [q M5 gds]}]
set ro9 [expr {1 / [q M9 gds]}]
set rx  [expr {1 / ([q M1 gds] + [q M3 gds])}]
set boost [expr {[q MG5 gm] / ([q MG5 gds] + [q MGL5 gds])}]
set ron [expr {$ro5 + $rx * (1 + ((1 + $boost) * [q M5 gm] + [q M5 gmbs]) * $ro5)}]
set rop [expr {$ro9 + 1 / [q M7 gds] * (1 + ([q M9 gm] + [q M9 gmbs]) * $ro9)}]
set gain_hand [expr {20 * log10($gcm * $ron * $rop / ($ron + $rop))}]

proc within {value reference tolerance} {
    set error [expr {$value / $reference - 1}]
    if {abs($error) < $tolerance} { return "within [expr {round(100 * $tolerance)}] %" }
    return "off by [format %.1f [expr {100 * $error}]] % ([format %.4g $value] against [format %.4g $reference])"
}

proc near {value reference tolerance} {
    if {abs($value - $reference) < $tolerance} { return "within $tolerance" }
    return "[format %.2f $value] against [format %.2f $reference]"
}

# ----------------------------------------------------------------------------
# tests
# ----------------------------------------------------------------------------

test cmfb-ugb-hand {cmfb_ugb_mhz equals the hand crossing with the NS and CB poles} -body {
    within [dict get $figures cmfb_ugb_mhz] $ugb_hand 0.25
} -result {within 25 %}

test cmfb-pm-hand {pm_deg equals 90 deg less the NS and CB poles' phase at the crossing} -body {
    # the hand leaves out the folding nodes and the CMFB pair's tail
    near [dict get $figures pm_deg] $pm_hand 15
} -result {within 15}

test cmfb-gain-hand {cmfb_gain_db equals the CMFB transconductance times the output resistance} -body {
    near [dict get $figures cmfb_gain_db] $gain_hand 3
} -result {within 3}

test cmfb-known-gain {on the known loop, cmfb_gain_db is 20 log10(50)} -body {
    # the form of the offset and swing testbenches, (1 - IL)/(1 - 2 IL) for 1/(1+Ti),
    # gives T = -5101 here
    near [dict get $known cmfb_gain_db] 33.98 0.05
} -result {within 0.05}

test cmfb-known-ugb {on the known loop, cmfb_ugb_mhz is 79.6} -body {
    within [dict get $known cmfb_ugb_mhz] 79.6 0.01
} -result {within 1 %}

test cmfb-known-pm {on the known loop, pm_deg is 91.1} -body {
    near [dict get $known pm_deg] 91.1 0.5
} -result {within 0.5}

cleanupTests
