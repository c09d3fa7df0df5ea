#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# static.tcl    static common-mode error and CMFB margin of remedies
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] remedy.tcl]

# ---- benches -----------------------------------------------------------------
# The step bench's operating point, with the ties closed, puts VCMS at the output
# common mode, so VCMS - VCM is the static error without switching.
proc cmfb::op_body {} {
    variable root
    set body [bench_body [file join $root benches step.sp]]
    regsub {\.control.*\.endc} $body {} body
    append body {
.control
set num_threads=1
op
let op_cm_mv = (v(vcms) - v(vcm))*1e3
print op_cm_mv
.endc}
    return $body
}

# ---- runs --------------------------------------------------------------------
set designs [expr {[llength $argv] ? $argv : "committed"}]
set cmfb_body [cmfb::bench_body [file join $cmfb::root benches cmfb.sp]]
set dirs {}
foreach design $designs {
    foreach kit {sky130 ihp-sg13g2} {
        foreach corner {tt ss ff} {
            set ota  [cmfb::variant $kit $design]
            set base [file join $cmfb::work static [string map {* x , _} $design] $kit $corner]
            lappend dirs [cmfb::place $kit [file join $base op] \
                [cmfb::deck $kit $corner "op: static common-mode error" $ota [cmfb::op_body]]]
            lappend dirs [cmfb::place $kit [file join $base cmfb] \
                [cmfb::deck $kit $corner "cmfb: common-mode loop gain by a probe" $ota $cmfb_body]]
        }
    }
}
cmfb::run_all $dirs

# one line per design, kit and corner
foreach {op ac} $dirs {
    set row [lrange [file split $op] end-3 end-1]
    foreach {name value} [concat [cmfb::values $op] [cmfb::values $ac]] {
        if {$name in {op_cm_mv cmfb_gain_db cmfb_ugb_mhz pm_deg}} {
            lappend row $name [format %.2f $value]
        }
    }
    puts $row
}
