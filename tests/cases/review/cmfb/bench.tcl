#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# bench.tcl     patched step bench at tt, ss, ff
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] remedy.tcl]

set here  [file dirname [file normalize [info script]]]
set bench [cmfb::bench_body [file join $here step.sp]]
set title "step: 0.5 V output step of the first integrator, common-mode error after eleven refreshes"

# design as remedy.tcl names it, then the kits
set design [expr {[llength $argv] ? [lindex $argv 0] : "committed"}]
set kits   [expr {[llength $argv] > 1 ? [lrange $argv 1 end] : "sky130 ihp-sg13g2"}]
set dirs {}
foreach kit $kits {
    foreach corner {tt ss ff} {
        set ota [cmfb::variant $kit $design]
        set dir [file join $cmfb::work bench $design $kit $corner]
        lappend dirs [cmfb::place $kit $dir [cmfb::deck $kit $corner $title $ota $bench]]
    }
}
cmfb::run_all $dirs

foreach dir $dirs {
    set row [lrange [file split $dir] end-2 end]
    foreach {name value} [cmfb::values $dir] {
        if {$name in {vcm_warmup_mv vcm_err_mv settle_ns final_err_mv}} {
            lappend row $name [format %.2f $value]
        }
    }
    puts $row
}
