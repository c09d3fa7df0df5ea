# ----------------------------------------------------------------------------
# swing_hand.test  swing testbench: edge finding, edges against the VDSAT room
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require lubgm

set build [file join $root build tests swing_hand]
file delete -force $build
file mkdir $build

set kit     [lubgm::kit::load sky130]
set netlist [file join $root build sky130 netlist]
set cases   [file join $root tests cases swing]

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# name -> value of every "name = value" line of an ngspice log
proc printed {log} {
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\S+)\s+=\s+([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    return $values
}

proc run {name deck} {
    global kit build
    set log [lubgm::char::ngspice $kit [file join $build $name] $name $deck]
    return [list [printed $log] $log]
}

# one section of the PDK's combined library, its includes made absolute
# Read the section's lines and not a .lib statement of the file: ngspice takes about 5 s
# for the statement and well under 1 s for the lines.
proc kit_section {section} {
    regexp {^\.lib\s+(\S+)\s+tt$} [lubgm::kit::header sky130 tt] -> library
    set dir [file dirname $library]
    if {![regexp "\n\\.lib $section\n(.*?)\n\\.endl $section\n" [slurp $library] -> body]} {
        error "no section $section in $library"
    }
    set lines {}
    foreach line [split $body \n] {
        if {[regexp {^\.include\s+(\S+)} $line -> path]} {
            set line ".include [file join $dir [string trim $path \"]]"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

set bench [split [slurp [file join $root benches swing.sp]] \n]

# swing testbench on the built netlist at CORNER, CONTROL in place of its own when given
proc swing_deck {corner {control ""}} {
    global bench netlist
    set start [lsearch -exact $bench .control]
    set body  [expr {$control eq "" ? [lrange $bench 1 end] : [lrange $bench 1 [expr {$start - 1}]]}]
    set deck  [list [lindex $bench 0] [kit_section $corner] .temp\ 27 ".param vdd=1.8" \
        ".include [file join $netlist levels.spice]" ".include [file join $netlist fc_ota.spice]" {*}$body]
    if {$control ne ""} { lappend deck $control .end }
    return [join $deck \n]
}

# ----------------------------------------------------------------------------
# edge finding on synthetic curves
# ----------------------------------------------------------------------------

# edge finding of the testbench, to the end of its control block
set first [lsearch -exact $bench "* edges of the range"]
set last  [lsearch -exact $bench .endc]
set edge_finding [lrange $bench $first $last]

set curves [dict create]
foreach line [split [slurp [file join $cases curves.txt]] \n] {
    if {[regexp {^(\w+)\s+(\S+)\s+(\S+)$} $line -> name vd gain]} {
        dict lappend curves $name [list $vd $gain]
    }
}

# edge finding on curve NAME, its points in the fixture's order or reversed
proc edges {name order} {
    global curves edge_finding
    set points [dict get $curves $name]
    if {$order eq "falling"} { set points [lreverse $points] }
    set vd {}
    set gain {}
    # compose reads "-0.5 -0.3" as one difference, so each value goes in parentheses
    foreach point $points {
        lappend vd "([lindex $point 0])"
        lappend gain "([lindex $point 1])"
    }
    set deck [list "swing_hand: edge finding on $name, $order" "R1 a 0 1" .control op \
        "compose vd values [join $vd]" "compose gain_db values [join $gain]" {*}$edge_finding .end]
    return [run edges_${name}_$order [join $deck \n]]
}

proc rounded {values names} {
    set result {}
    foreach name $names {
        if {[dict exists $values $name]} {
            lappend result [format %.4f [dict get $values $name]]
        } else {
            lappend result none
        }
    }
    return $result
}

foreach order {rising falling} {
    test edges-crossing-$order "edges at -0.55 and 0.35 V, width 0.9 V, points in $order output" -body {
        rounded [lindex [edges crossing $order] 0] {swing_low_v swing_high_v vpp_diff_v gain_zero_db}
    } -result {-0.5500 0.3500 0.9000 80.0000}

    test edges-open-end-$order "a gain at or above 66 dB to the end of the sweep prints no width ($order)" -body {
        lassign [edges open_end $order] values log
        list [rounded $values {swing_low_v swing_high_v vpp_diff_v}] \
            [string match "*stays above the limit to an end of the sweep*" $log]
    } -result {{none none none} 1}

    test edges-low-centre-$order "a gain under 66 dB nearest zero output gives a width of 0 ($order)" -body {
        rounded [lindex [edges low_centre $order] 0] {swing_low_v swing_high_v vpp_diff_v gain_zero_db}
    } -result {none none 0.0000 65.0000}
}

# ----------------------------------------------------------------------------
# the testbench on fc_ota
# ----------------------------------------------------------------------------

# corner -> figures of signoff sim
set figures [dict create]
foreach line [split [slurp [file join $cases edges.txt]] \n] {
    if {[regexp {^(tt|ss|ff)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> corner low high vpp gain]} {
        dict set figures $corner [dict create swing_low_v $low swing_high_v $high vpp_diff_v $vpp gain_zero_db $gain]
    }
}

test swing-two-points {the bench swept over 0 and 0.05 V prints the fixture's gain at tt and no width} -body {
    set deck [string map {"let points   = 71" "let points   = 2" "let first_v  = -1.75" "let first_v  = 0"} [swing_deck tt]]
    lassign [run two_points $deck] values log
    list [expr {abs([dict get $values gain_zero_db] - [dict get $figures tt gain_zero_db]) < 0.01}] \
        [dict exists $values vpp_diff_v] [string match "*stays above the limit*" $log]
} -result {1 0 1}

# room of one output from its common mode, down to V(X1) + VDSAT(M5) and up to
# V(Y1) - |VDSAT(M9)| (*fc_ota on SKY130*, section 3)
# Each output moves by the smaller room, so the differential edges lie at -2 and +2 times it.
proc room {corner} {
    global kit figures
    set probes {}
    foreach {model inst} {nfet_01v8 dut.xm5 pfet_01v8 dut.xm9} {
        lappend probes [lubgm::char::probe $kit $model $inst vdsat]
    }
    set control ".control\nset num_threads=1\nop\nprint v(voutp) v(voutn) v(xdut.x1) v(xdut.y1) [join $probes]\n.endc"
    set op [lindex [run op_$corner [swing_deck $corner $control]] 0]
    set common [expr {([dict get $op v(voutp)] + [dict get $op v(voutn)]) / 2}]
    set below [expr {$common - [dict get $op v(xdut.x1)] - abs([dict get $op [string tolower [lindex $probes 0]]])}]
    set above [expr {[dict get $op v(xdut.y1)] - abs([dict get $op [string tolower [lindex $probes 1]]]) - $common}]
    puts [format "%s: common mode %.4f V, room below %.4f V, above %.4f V, 4 x room %.4f V, bench %.4f V" \
        $corner $common $below $above [expr {4 * min($below, $above)}] [dict get $figures $corner vpp_diff_v]]
    return [expr {min($below, $above)}]
}

foreach corner {tt ss ff} {
    test swing-room-$corner "edges at $corner within 0.075 V of -2 and +2 times the room, width within 0.15 V of 4 times" -body {
        set r [room $corner]
        set f [dict get $figures $corner]
        list [expr {abs([dict get $f swing_low_v] + 2 * $r) < 0.075}] \
            [expr {abs([dict get $f swing_high_v] - 2 * $r) < 0.075}] \
            [expr {abs([dict get $f vpp_diff_v] - 4 * $r) < 0.15}]
    } -result {1 1 1}
}

cleanupTests
