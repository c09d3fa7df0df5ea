#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# study.tcl     integrator step with the kit's switches, options compared
# ----------------------------------------------------------------------------

# Run from anywhere: tclsh tests/cases/review/switches/study.tcl [STAGE ...]
# (stages: options corners sg13g2 fixture; all four when none is named). Runs go to
# build/switches/study, the table to build/switches/study/results.md.

set root [file normalize [file join [file dirname [info script]] .. .. .. ..]]
lappend auto_path [file join $root lib]
package require lubgm

set study   [file join $root build switches study]
set results [file join $study results.md]
set jobs    4
set stages  [expr {[llength $argv] ? $argv : {options corners sg13g2 fixture}}]

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc spit {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# ----------------------------------------------------------------------------
# switch files
# ----------------------------------------------------------------------------

# roles of lubgm switch with some keys of some roles replaced: {role {key value ...} ...}
proc roles_with {changes} {
    set roles $lubgm::switch::roles
    foreach {role pairs} $changes {
        foreach {key value} $pairs { dict set roles $role $key $value }
    }
    return $roles
}

# gates sized by lubgm switch at 100 ohm: dict roles sizes measured
proc sized {kitname name changes} {
    global study
    set roles [roles_with $changes]
    set result [lubgm::switch::size $kitname 100.0 [file join $study $name size] $roles]
    return [dict create roles $roles sizes [dict get $result sizes] \
        measured [dict get $result measured]]
}

# gates of fixed widths, nmos wn and pmos ratio times wn, on every role: same dict
proc fixed {kitname name wn ratio changes} {
    global study
    set kit [lubgm::kit::load $kitname]
    set roles [roles_with $changes]
    set sizes {}
    dict for {role spec} $roles {
        dict set sizes $role [lubgm::switch::gate $kit $wn $ratio]
    }
    set measured [lubgm::switch::measure $kitname $roles $sizes [file join $study $name size] 0]
    return [dict create roles $roles sizes $sizes measured $measured]
}

# ideal 100 ohm switches of the step testbench in the same subcircuits
proc ideal_text {{roles {s1 s2 s3 s4}}} {
    set out "* ideal 100 ohm switches in place of the transmission gates\n"
    foreach role $roles {
        append out ".subckt sw_$role A B CK CKB VDD VSS\nS1 A B CK VSS ideal_sw\n"
        append out ".model ideal_sw sw vt={vdd/2} vh=0 ron=100 roff=1e12\n.ends sw_$role\n"
    }
    return $out
}

# widths of an option as the table gives them: nmos/pmos um per switch
proc size_text {option} {
    if {![dict exists $option sizes]} { return "ideal 100 ohm" }
    set parts {}
    dict for {role size} [dict get $option sizes] {
        set text "[string toupper $role] [dict get $size wn]/[dict get $size wp]"
        if {[dict exists $option ideal] && [dict get $option ideal] eq $role} {
            set text "[string toupper $role] ideal 100 ohm"
        }
        if {[dict get $option roles $role dummy] > 0} { append text " + dummies" }
        lappend parts $text
    }
    return [join $parts ", "]
}

# ----------------------------------------------------------------------------
# decks
# ----------------------------------------------------------------------------

# the step testbench with the switches, S4 on Q2 when only S3 opens early
proc bench_text {clocks} {
    global root
    set text [slurp [file join $root benches step_switches.sp]]
    if {$clocks eq "s3_only"} {
        set text [regsub -all {(XS4[PN]\s+\S+\s+\S+\s+)Q4 Q4B} $text {\1Q2 Q2B}]
    }
    return $text
}

# full deck: title, kit, levels, amplifier, switches, testbench
# SG13G2 needs its MIM capacitor library, paired with the corner as signoff pairs it.
proc deck {kitname corner switches bench} {
    global root
    set level [lubgm::switch::levels $kitname]
    set netlist [file join $root build $kitname netlist]
    set lines [split $bench \n]
    set out [list [lindex $lines 0] [lubgm::kit::header $kitname $corner]]
    if {$kitname eq "ihp-sg13g2"} {
        lappend out ".lib cornerCAP.lib [dict get {tt cap_typ ss cap_wcs ff cap_bcs} $corner]"
    }
    lappend out .temp\ 27 ".param vdd=[dict get $level vdd]" \
        ".include [file join $netlist levels.spice]" \
        ".include [file join $netlist fc_ota.spice]" \
        ".include $switches" {*}[lrange $lines 1 end]
    return [join $out \n]
}

# name -> values in printed order from "name = value" lines
proc printed {log} {
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\w+)\s+=\s+([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict lappend values $name $value
        }
    }
    return $values
}

# runs of {name kitname corner deck}, at most jobs at a time: name -> corner -> {log seconds}
proc run_all {runs} {
    global study jobs
    set logs [dict create]
    while {[llength $runs]} {
        set batch [lrange $runs 0 [expr {$jobs - 1}]]
        set runs [lrange $runs $jobs end]
        set started {}
        foreach run $batch {
            lassign $run name kitname corner text
            set dir [file join $study $name $corner]
            set pipe [lubgm::switch::start [lubgm::kit::load $kitname] $dir run $text]
            lappend started $name $corner $dir $pipe [clock milliseconds]
        }
        foreach {name corner dir pipe t0} $started {
            set log [lubgm::switch::finish $pipe $dir run]
            set seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
            dict set logs $name $corner [dict create log $log seconds $seconds]
            puts [format "  %-22s %-3s %5.1f s" $name $corner $seconds]
            flush stdout
        }
    }
    return $logs
}

# ----------------------------------------------------------------------------
# options
# ----------------------------------------------------------------------------

# option -> dict about roles sizes measured clocks switches
proc options_of {kitname names} {
    global study
    set options [dict create]
    foreach name $names {
        switch -- $name {
            ideal    { set o [dict create about "ideal 100 ohm switches"] }
            oneoff   { set o [fixed $kitname $name 8 3 {}]
                       dict set o about "nfet 8 um, pfet 24 um on every switch (the one-off run)" }
            target   { set o [sized $kitname $name {s3 {rule target}}]
                       dict set o about "every switch at 100 ohm" }
            flat_s1  { set o [sized $kitname $name {s1 {ratio 3} s3 {rule target}}]
                       dict set o about "every switch at 100 ohm, S1 with pfet three times its nfet" }
            wide_s1  { set o [sized_s1 $kitname $name 40.0 {s3 {rule target}}]
                       dict set o about "every switch at 100 ohm, S1 at 40 ohm" }
            pfet_s3  { set o [sized $kitname $name {s3 {rule target ratio 3}}]
                       dict set o about "every switch at 100 ohm, S3 with pfet three times its nfet" }
            dummy_s3 { set o [sized $kitname $name {s3 {rule target dummy 0.5}}]
                       dict set o about "every switch at 100 ohm, half-size dummies on S3's plate side" }
            kept     { set o [sized $kitname $name {}]
                       dict set o about "S1, S2, S4 at 100 ohm, S3 at the least width (lubgm switch)" }
            kept_s3_only { set o [sized $kitname $name {}]
                       dict set o about "as kept, S4 on the phi2 clock (only S3 opens early)" }
            kept_pmin { set o [sized $kitname $name {s1 {ratio 0} s2 {ratio 0} s4 {ratio 0}}]
                       dict set o about "as kept, every pfet at the least width" }
            s1_ideal { set o [sized $kitname $name {s3 {rule target}}]
                       dict set o ideal s1
                       dict set o about "as target, S1 an ideal 100 ohm switch" }
            s3_ideal { set o [sized $kitname $name {s3 {rule target}}]
                       dict set o ideal s3
                       dict set o about "as target, S3 an ideal 100 ohm switch" }
        }
        dict set o clocks [expr {$name eq "kept_s3_only" ? "s3_only" : "early"}]
        set file [file join $study $name switches.spice]
        if {$name eq "ideal"} {
            spit $file [ideal_text]
        } elseif {[dict exists $o ideal]} {
            set role [dict get $o ideal]
            set gates [lubgm::switch::file_text $kitname 100.0 [dict remove [dict get $o roles] $role] \
                [dict remove [dict get $o sizes] $role]]
            spit $file "$gates\n[ideal_text $role]"
        } else {
            spit $file [lubgm::switch::file_text $kitname 100.0 [dict get $o roles] [dict get $o sizes]]
        }
        dict set o switches $file
        dict set options $name $o
    }
    return $options
}

# S1 sized at its own target, the others at 100 ohm
proc sized_s1 {kitname name ron changes} {
    global study
    set o [sized $kitname $name $changes]
    set roles [dict create s1 [dict get $o roles s1]]
    set s1 [lubgm::switch::size $kitname $ron [file join $study $name size_s1] $roles]
    dict set o sizes s1 [dict get $s1 sizes s1]
    dict set o measured [lubgm::switch::measure $kitname [dict get $o roles] [dict get $o sizes] \
        [file join $study $name size] wide]
    return $o
}

# one table row per option and corner
proc rows {kitname options corners logs date command} {
    set out ""
    foreach name [dict keys $options] {
        foreach corner $corners {
            set p [printed [dict get $logs $name $corner log]]
            set cells [list $name [size_text [dict get $options $name]]]
            foreach figure {end_error_mv settle_ns settle_own_ns} form {%.3f %.1f %.1f} {
                lappend cells [join [lmap v [dict get $p $figure] { format $form $v }] " / "]
            }
            lappend cells $corner [format %.0f [dict get $logs $name $corner seconds]] \
                "$date, `$command`"
            append out "| [join $cells { | }] |\n"
        }
    }
    return $out
}

# on-resistance of each option's gates, worst at each corner
proc ron_text {kitname options} {
    set out ""
    set vcm_in [dict get [lubgm::switch::levels $kitname] vcm_in]
    dict for {name o} $options {
        if {![dict exists $o measured]} { continue }
        dict for {role spec} [dict get $o roles] {
            if {[dict exists $o ideal] && [dict get $o ideal] eq $role} { continue }
            set table [lubgm::switch::role_table [dict get $o measured] $role \
                [dict get $spec offsets] $vcm_in]
            set cells {}
            foreach corner {tt ss ff} {
                set column [dict get $table $corner]
                set values [lmap level [lsort -real [dict keys $column]] { format %.0f [dict get $column $level] }]
                lappend cells "$corner [join $values /]"
            }
            append out "$kitname $name [string toupper $role]: [join $cells {, }] ohm\n"
        }
    }
    return $out
}

# one line per option on what it tries
proc legend_text {kitname options} {
    set out ""
    dict for {name o} $options { append out "$kitname $name: [dict get $o about]\n" }
    return $out
}

# every figure the testbench printed, both signs, one line per run
proc figure_text {kitname name corner logs} {
    set p [printed [dict get $logs $name $corner log]]
    set cells {}
    foreach figure {vcm_warmup_mv err_30ns_mv vcm_err_mv final_err_mv end_error_mv settle_ns settle_own_ns} {
        lappend cells "$figure [join [lmap v [dict get $p $figure] { format %.3f $v }] { / }]"
    }
    return "$kitname $name $corner: [join $cells {, }]\n"
}

# ----------------------------------------------------------------------------
# stages
# ----------------------------------------------------------------------------

set date [clock format [clock seconds] -format %Y-%m-%d]
set command "tclsh tests/cases/review/switches/study.tcl"
set header "| option | sizes nfet/pfet um | end_error_mv + / - | settle_ns + / - | settle_own_ns + / - | corner | run s | run |\n|---|---|---|---|---|---|---|---|\n"
set table ""
set ron ""
set figures ""
set legend ""

# SKY130 options at tt, with benches/step.sp as it stands beside them
if {"options" in $stages} {
    puts "SKY130 options at tt"
    set names {ideal oneoff target s1_ideal s3_ideal flat_s1 wide_s1 pfet_s3 dummy_s3 kept
        kept_s3_only kept_pmin}
    set options [options_of sky130 $names]
    set runs {}
    dict for {name o} $options {
        lappend runs [list $name sky130 tt [deck sky130 tt [dict get $o switches] [bench_text [dict get $o clocks]]]]
    }
    set step [slurp [file join $root benches step.sp]]
    lappend runs [list step_sp sky130 tt [deck sky130 tt /dev/null $step]]
    set logs [run_all $runs]
    append table [rows sky130 $options tt $logs $date "$command options"]
    append figures [figure_text sky130 kept tt $logs]
    set p [printed [dict get $logs step_sp tt log]]
    append table "| step.sp | ideal 100 ohm (Q1, Q2 at 1.8 V) | | [join [lmap v [dict get $p settle_ns] { format %.1f $v }] { / }] | | tt | [format %.0f [dict get $logs step_sp tt seconds]] | $date, `$command options` |\n"
    append ron [ron_text sky130 $options]
    append legend [legend_text sky130 $options]
}

# the kept arrangement at ss and ff on SKY130
if {"corners" in $stages} {
    puts "SKY130 kept at ss and ff"
    set options [options_of sky130 kept]
    set runs {}
    foreach corner {ss ff} {
        lappend runs [list kept sky130 $corner [deck sky130 $corner [dict get $options kept switches] [bench_text early]]]
    }
    set logs [run_all $runs]
    append table [rows sky130 $options {ss ff} $logs $date "$command corners"]
    foreach corner {ss ff} { append figures [figure_text sky130 kept $corner $logs] }
}

# the kept arrangement on SG13G2 at tt, ss, ff, with ideal switches, every switch at
# 100 ohm and benches/step.sp beside it at tt
if {"sg13g2" in $stages} {
    puts "SG13G2"
    set options [options_of ihp-sg13g2 {kept target ideal}]
    set runs {}
    foreach corner {tt ss ff} {
        lappend runs [list sg13_kept ihp-sg13g2 $corner [deck ihp-sg13g2 $corner [dict get $options kept switches] [bench_text early]]]
    }
    foreach name {target ideal} {
        lappend runs [list sg13_$name ihp-sg13g2 tt [deck ihp-sg13g2 tt [dict get $options $name switches] [bench_text early]]]
    }
    set step [slurp [file join $root benches step.sp]]
    lappend runs [list sg13_step_sp ihp-sg13g2 tt [deck ihp-sg13g2 tt /dev/null $step]]
    set logs [run_all $runs]
    foreach {run name corners} {sg13_kept kept {tt ss ff} sg13_target target tt sg13_ideal ideal tt} {
        append table [rows ihp-sg13g2 [dict create $name [dict get $options $name]] $corners \
            [dict create $name [dict get $logs $run]] $date "$command sg13g2"]
    }
    foreach corner {tt ss ff} { append figures [figure_text ihp-sg13g2 sg13_kept $corner $logs] }
    set p [printed [dict get $logs sg13_step_sp tt log]]
    append table "| step.sp | ideal 100 ohm (Q1, Q2 at 1.8 V) | | [join [lmap v [dict get $p settle_ns] { format %.1f $v }] { / }] | | tt | [format %.0f [dict get $logs sg13_step_sp tt seconds]] | $date, `$command sg13g2` |\n"
    append ron [ron_text ihp-sg13g2 $options]
    append legend [legend_text ihp-sg13g2 $options]
}

# fixture of the hand check from the options stage's runs and an .op of S3's nmos
if {"fixture" in $stages} {
    puts "fixture"
    set options [options_of sky130 {target kept oneoff}]
    set p {}
    foreach name {target kept oneoff} {
        set log [file join $study $name tt run.log]
        if {![file exists $log]} { error "no $log: run the options stage first" }
        dict set p $name [printed [slurp $log]]
    }
    set kit [lubgm::kit::load sky130]
    set level [lubgm::switch::levels sky130]
    set vcm_in [dict get $level vcm_in]
    set s3 [dict get $options target sizes s3]
    set n [lindex [lubgm::switch::devices $kit] 0]
    set l [lubgm::switch::length $kit]
    set params [list [dict get $kit char op vth] [dict get $kit char op cgg] {*}[dict get $kit char overlap]]
    set text "s3_op: S3's nmos at its level\n[lubgm::kit::header sky130 tt]\n.temp 27\n"
    append text "[lubgm::char::instance $kit $n m1 d g s b [dict get $s3 wn] $l [dict get $s3 nfn]]\n"
    append text "Vd d 0 $vcm_in\nVs s 0 $vcm_in\nVg g 0 [dict get $level vdd]\nVb b 0 0\n"
    append text ".control\nset num_threads=1\noption numdgt=8\nop\n"
    foreach param $params {
        append text "let op_$param = [lubgm::char::probe $kit $n m1 $param]\nprint op_$param\n"
    }
    append text ".endc\n.end\n"
    set op [printed [lubgm::char::ngspice $kit [file join $study s3_op] s3_op $text]]

    set target [dict get $options target measured tt]
    set out "# Generated by $command (its options stage, then its fixture stage), run of $date\n"
    append out "# sky130 tt, 27 C; benches/step_switches.sp runs of the options target, kept and\n"
    append out "# oneoff; .op of S3's nmos of the option target at vcm_in, gate at vdd\n"
    append out "vdd            [dict get $level vdd]\n"
    append out "vcm_in         $vcm_in\n"
    append out "cs             1e-12\nci             1e-12\nclock_fall     1e-9\n"
    append out "s3_w           [dict get $s3 wn]\ns3_l           $l\n"
    append out "s3_ron         [dict get $target [format %.3f $vcm_in] s3]\n"
    append out "s1_ron_low     [dict get $target [format %.3f [expr {$vcm_in - 0.25}]] s1]\n"
    append out "s1_ron_high    [dict get $target [format %.3f [expr {$vcm_in + 0.25}]] s1]\n"
    foreach param $params {
        append out [format "%-14s %s\n" op_$param [dict get $op op_$param]]
    }
    foreach name {target kept oneoff} {
        foreach figure {end_error_mv settle_ns settle_own_ns} {
            append out [format "%-14s %s\n" ${name}_$figure [dict get $p $name $figure]]
        }
    }
    spit [file join $root tests cases switches s3_charge.txt] $out
    puts $out
}

spit $results "$header$table\n$legend\n$figures\n$ron"
puts "\n$header$table\n$legend\n$figures\n$ron"
