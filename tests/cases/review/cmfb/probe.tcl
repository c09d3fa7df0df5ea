#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# probe.tcl     residue per period and static error, causes
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] deck.tcl]

# ---- bench edits -------------------------------------------------------------
# output common mode at the end of every phi2, and the operating point's level
proc cmfb::probed {body periods} {
    set lines "  wrdata step_{\$sign}.txt cm_mv v(vcms) vd\n"
    for {set k 1} {$k <= $periods} {incr k} {
        set t [format %.3fu [expr {2.185 + ($k - 1)*2.2}]]
        append lines "  meas tran cm_p$k find cm_mv at=$t\n"
        append lines "  meas tran cs_p$k find v(vcms) at=$t\n"
    }
    set body [string map [list "  wrdata step_{\$sign}.txt cm_mv v(vcms) vd\n" $lines] $body]
    set body [string map [list "let up = v(vcms) + 0.2" \
        "let op_cm_mv = (v(vcms) - v(vcm))*1e3\nprint op_cm_mv\nlet up = v(vcms) + 0.2"] $body]
    return $body
}

# VCMS left where the operating point put it
proc cmfb::undisplaced {body} {
    return [string map {"alter vshift dc = $shift_up" "alter vshift dc = $shift_up\n    alter vsel pwl = \[ 0 0 1 0 \]" \
                        "alter vshift dc = $shift_down" "alter vshift dc = $shift_down\n    alter vsel pwl = \[ 0 0 1 0 \]"} $body]
}

# ties open from the start, so the operating point leans on their off resistance
proc cmfb::untied {body} {
    return [string map {"VTIE  TIE   0     PWL(0 1 10p 0)" "VTIE  TIE   0     0"} $body]
}

# ---- netlist edits -----------------------------------------------------------
# CMFB switches MS1..MS8 as ideal switches, no charge injection
proc cmfb::ideal_switches {ota} {
    set out {}
    set skip 0
    foreach line [split $ota \n] {
        if {$skip && [string match "+*" $line]} continue
        set skip 0
        if {[regexp {^XMS(\d)N (\S+) (\S+) (\S+) } $line -> n d g s]} {
            lappend out "SMS$n $d $s $g VSS cmfb_ideal"
            set skip 1
            continue
        }
        if {[regexp {^XMS\dP } $line]} {
            set skip 1
            continue
        }
        lappend out $line
    }
    lappend out ".model cmfb_ideal sw vt={vdd/2} vh=0 ron=200 roff=1e14"
    return [join $out \n]
}

# ---- runs --------------------------------------------------------------------
set bench [cmfb::bench_body [file join $cmfb::root benches step.sp]]
set title "probe: step bench with the output common mode at the end of every phi2"
set cases {
    base       {}
    still      undisplaced
    untied     untied
    ideal_sw   ideal_switches
}
set corners [expr {[llength $argv] ? $argv : "tt"}]
set dirs {}
foreach kit {sky130 ihp-sg13g2} {
    foreach corner $corners {
        foreach {name edit} $cases {
            set body [cmfb::probed $bench 6]
            set ota  [cmfb::netlist $kit]
            if {$edit in {undisplaced untied}} { set body [cmfb::$edit $body] }
            if {$edit eq "ideal_switches"}    { set ota  [cmfb::ideal_switches $ota] }
            set dir [file join $cmfb::work probe $kit $corner $name]
            lappend dirs [cmfb::place $kit $dir [cmfb::deck $kit $corner $title $ota $body]]
        }
    }
}
cmfb::run_all $dirs

# one line per run: name, then the values in log order
foreach dir $dirs {
    puts "[lrange [file split $dir] end-2 end] [cmfb::values $dir]"
}
