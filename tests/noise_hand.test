# ----------------------------------------------------------------------------
# noise_hand.test  noise testbench against 4kT gamma/gm and flicker per device
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require lubgm

set build [file join $root build tests noise_hand]
file delete -force $build

set kT [expr {1.380649e-23 * 300.15}]

# ----------------------------------------------------------------------------
# decks
# ----------------------------------------------------------------------------

# testbench on the built netlist at tt, EXTRA at the end of its .control block
proc bench_deck {extra} {
    global root
    set f [open [file join $root benches noise.sp]]
    set lines [split [read $f] \n]
    close $f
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

proc run {name deck} {
    global build
    return [lubgm::char::ngspice [lubgm::kit::load sky130] $build $name $deck]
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

# ----------------------------------------------------------------------------
# the devices of one half
# ----------------------------------------------------------------------------

# device -> {instance model}, as M2, M4 and M8 carry the same noise on the other half
set devices {
    M1 {xp.xm1 pfet_01v8_lvt}
    M3 {xm3    nfet_01v8}
    M7 {xm7    pfet_01v8}
}

proc instance {device} {
    global devices
    lassign [dict get $devices $device] inst model
    return m.xdut.$inst.msky130_fd_pr__$model
}

# after the testbench: operating point, and the noise at 1 MHz with each device's part
set extra "op\n"
foreach device [dict keys $devices] {
    append extra "echo device $device\nshow [instance $device] : gm id l w m\n"
}
append extra "noise v(VOUTP,VOUTN) VSIG lin 1 1meg 1meg 1\nprint all"
set log [run noise [bench_deck $extra]]

set op [dict create]
foreach block [lrange [split [regsub -all {\ndevice } "\n$log" "\x01"] "\x01"] 1 end] {
    set device [lindex $block 0]
    foreach line [split $block \n] {
        if {[regexp {^\s+(gm|id|l|w|m)\s+([-+0-9.eE]+)\s*$} $line -> key value]} {
            dict set op $device $key $value
        }
    }
}
set noise [printed $log]
set gain [expr {[dict get $noise onoise_spectrum] / [dict get $noise inoise_spectrum]}]

# ----------------------------------------------------------------------------
# hand: 4 kT gamma / gm and the tables' flicker part at 1 MHz
# ----------------------------------------------------------------------------

# gamma, vn_1M and ID/W of the noise table at L and gm/ID
proc table_at {model l gmid} {
    set path [lubgm::lut::path [lubgm::lut::committed_dir] sky130 tt $model noise.tsv]
    set table [lubgm::lut::read $path]
    foreach name {L gm/ID ID/W vn_1M gamma_100M} {
        set c($name) [lsearch -exact [dict get $table columns] $name]
    }
    set rows {}
    foreach row [dict get $table rows] {
        if {abs([lindex $row $c(L)] - $l) < 1e-9} { lappend rows $row }
    }
    foreach lo [lrange $rows 0 end-1] hi [lrange $rows 1 end] {
        set g0 [lindex $lo $c(gm/ID)]
        set g1 [lindex $hi $c(gm/ID)]
        if {$gmid >= $g0 && $gmid <= $g1} {
            set x [expr {($gmid - $g0) / ($g1 - $g0)}]
            set i0 [lindex $lo $c(ID/W)]
            set v0 [lindex $lo $c(vn_1M)]
            set y0 [lindex $lo $c(gamma_100M)]
            return [dict create \
                idw   [expr {$i0 * ([lindex $hi $c(ID/W)] / $i0) ** $x}] \
                vn    [expr {$v0 + $x * ([lindex $hi $c(vn_1M)] - $v0)}] \
                gamma [expr {$y0 + $x * ([lindex $hi $c(gamma_100M)] - $y0)}]]
        }
    }
    error "$model L $l: gm/ID $gmid outside the noise table"
}

# input-referred density squared of one device (V^2/Hz), thermal and flicker
proc referred {device} {
    global op devices kT
    set gm1  [dict get $op M1 gm]
    set gm   [dict get $op $device gm]
    set gmid [expr {$gm / [dict get $op $device id]}]
    set w    [expr {[dict get $op $device w] * [dict get $op $device m] * 1e6}]
    set t    [table_at [lindex [dict get $devices $device] 1] \
        [expr {[dict get $op $device l] * 1e6}] $gmid]
    set gamma [dict get $t gamma]
    set scale [expr {($gm / $gm1) ** 2}]

    set thermal [expr {4 * $kT * $gamma / $gm * $scale}]
    # the table's density at 1 MHz for 1 um, less its thermal part, is the flicker part
    set unit_gm [expr {$gmid * [dict get $t idw] * 1e-6}]
    set unit_flicker [expr {([dict get $t vn] * 1e-9) ** 2 - 4 * $kT * $gamma / $unit_gm}]
    set flicker [expr {max(0.0, $unit_flicker) / $w * $scale}]
    return [dict create thermal $thermal flicker $flicker]
}

set hand [dict create]
set total 0.0
foreach device [dict keys $devices] {
    set r [referred $device]
    dict set hand $device [expr {sqrt([dict get $r thermal] + [dict get $r flicker]) * 1e9}]
    set total [expr {$total + 2 * ([dict get $r thermal] + [dict get $r flicker])}]
}
set total [expr {sqrt($total) * 1e9}]

# simulated input-referred part of one device, nV/sqrt(Hz)
proc simulated {device} {
    global noise gain
    return [expr {[dict get $noise onoise.[instance $device]] / $gain * 1e9}]
}

proc within {value reference tolerance} {
    set error [expr {$value / $reference - 1}]
    if {abs($error) < $tolerance} { return "within [expr {round(100 * $tolerance)}] %" }
    return "off by [format %.1f [expr {100 * $error}]] % ([format %.4g $value] against [format %.4g $reference])"
}

# ----------------------------------------------------------------------------
# tests
# ----------------------------------------------------------------------------

test noise-total {vn_1mhz_nv of the bench equals the hand sum of pair, sinks and top sources, both halves} -body {
    within [dict get $noise vn_1mhz_nv] $total 0.10
} -result {within 10 %}

# A factor 2 in the noise power of one device is 41 % in its density, so each device is
# held on its own: the folding sinks' flicker part outweighs the pair at 1 MHz.
foreach {device role} {M1 pair M3 {folding sink} M7 {top source}} {
    test noise-$device "the $role $device: its simulated part equals the hand's" -body {
        within [simulated $device] [dict get $hand $device] 0.15
    } -result {within 15 %}
}

test noise-coverage {the hand's devices carry at least 95 % of the simulated noise power} -body {
    set sum 0.0
    foreach device [dict keys $devices] {
        set sum [expr {$sum + 2 * [simulated $device] ** 2}]
    }
    expr {$sum / ([dict get $noise inoise_spectrum] * 1e9) ** 2 > 0.95}
} -result 1

cleanupTests
