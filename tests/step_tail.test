# ----------------------------------------------------------------------------
# step_tail.test  the step testbench's measure on a slow settling tail
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests step_tail]

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# step testbench on the behavioural amplifier, R1 of its lag network in ohm (0: no doublet)
proc run_bench {r1} {
    global root work
    set dir [file join $work r$r1]
    file delete -force $dir
    file mkdir $dir
    set deck [slurp [file join $root benches step.sp]]
    set ota [slurp [file join $root tests cases step ota_doublet.spice]]
    set head ".param vdd=1.8 vcm=1.0 vcm_in=0.5 r1=[expr {$r1 == 0 ? 1e-6 : $r1}] c2=32p\n"
    set deck [string map [list "\n.end\n" "\n$ota\n.end\n"] $deck]
    set lines [split $deck \n]
    set deck [join [linsert $lines 1 $head] \n]
    set f [open [file join $dir step.sp] w]
    puts -nonewline $f $deck
    close $f
    set here [pwd]
    cd $dir
    catch {exec ngspice -b step.sp 2>@1} out
    cd $here
    return $out
}

proc settle {out} {
    return [regexp -all -inline -line {^settle_ns = \S+} $out]
}

set plain [run_bench 0]
set tail  [run_bench 80]

test plain-settles {without the doublet both steps settle inside 20 ns} -body {
    set times {}
    foreach line [settle $plain] { lappend times [expr {[lindex $line 2] < 20}] }
    set times
} -result {1 1}

test tail-fails {with an 8 % doublet near 5 MHz no step reports settling inside 30 ns} -body {
    set fast 0
    foreach line [settle $tail] {
        if {[lindex $line 2] < 30} { incr fast }
    }
    list $fast [expr {[llength [settle $tail]] + [regexp -all {not settled} $tail] == 2}]
} -result {0 1}

cleanupTests
