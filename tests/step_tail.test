# ----------------------------------------------------------------------------
# step_tail.test  the step testbench's measure, tail and failing sign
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

# step testbench on a behavioural amplifier with its parameters
proc run_bench {name model params} {
    global root work
    set dir [file join $work $name]
    file delete -force $dir
    file mkdir $dir
    set deck [slurp [file join $root benches step.sp]]
    set ota [slurp [file join $root tests cases step $model]]
    set head ".param vdd=1.8 vcm=1.0 vcm_in=0.5 $params\n"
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

proc times {out} {
    set values {}
    foreach line [settle $out] { lappend values [lindex $line 2] }
    return $values
}

# R1 of the lag network in ohm (near 0: no doublet); clip level of the positive side
set plain   [run_bench plain   ota_doublet.spice "r1=1e-6 c2=32p"]
set tail    [run_bench tail    ota_doublet.spice "r1=80 c2=32p"]
set clipped [run_bench clipped ota_clip.spice    "clip=0.4994"]
set inside  [run_bench inside  ota_clip.spice    "clip=0.4997"]

test plain-settles {without the doublet both steps settle inside 20 ns} -body {
    lmap t [times $plain] { expr {$t < 20} }
} -result {1 1}

test tail-fails {with an 8 % doublet near 5 MHz no step reports settling inside 30 ns} -body {
    set values [times $tail]
    list [llength $values] [llength [lmap t $values { if {$t < 30} { set t } else continue }]]
} -result {2 0}

test one-sign-clipped {a rising step clipped 0.6 mV short prints 1088 ns, the falling one settles} -body {
    set values [times $clipped]
    list [llength $values] [expr {[lindex $values 0] == 1088}] [expr {[lindex $values 1] < 20}] \
        [regexp -all {not settled} $clipped]
} -result {2 1 1 1}

test one-sign-worst {the settling row reads the worst printed value, over its 30 ns limit} -body {
    expr {[tcl::mathfunc::max {*}[times $clipped]] > 30}
} -result 1

test clip-inside-band {clipped 0.3 mV short of the target, both signs settle inside 20 ns} -body {
    lmap t [times $inside] { expr {$t < 20} }
} -result {1 1}

test final-error-printed {both signs print their final error, the clipped one near 0.6 mV} -body {
    set values [regexp -all -inline -line {^final_err_mv = (\S+)} $clipped]
    list [llength $values] [expr {abs([lindex $values 1] - 0.6) < 0.05}] [expr {[lindex $values 3] < 0.5}]
} -result {4 1 1}

cleanupTests
