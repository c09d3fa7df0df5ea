# ----------------------------------------------------------------------------
# switch.tcl    transmission gates of the integrator's switches
# ----------------------------------------------------------------------------

namespace eval lubgm::switch {
    # switches of the step testbenches, each with its levels as offsets from vcm_in (V),
    # its rule (target: widths scaled to the on-resistance target, minimum: the least
    # width of the kit), its pmos to nmos width ratio and its dummy size on the plate side
    # (a fraction of the gate, 0 for none)
    #
    # S3 takes the least width. Its channel charge, shared between Cs and the level-dependent
    # S1, moves the integrator's end value, and its phase leaves 1.09 us for a few ns of RC.
    variable roles {
        s1 {about "input to the left plate"            rule target  ratio 1 dummy 0
            offsets {-0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25}}
        s2 {about "left plate to vcm_in"               rule target  ratio 1 dummy 0
            offsets {0}}
        s3 {about "right plate to vcm_in"              rule minimum ratio 1 dummy 0
            offsets {0}}
        s4 {about "right plate to the amplifier input" rule target  ratio 1 dummy 0
            offsets {0}}
    }
    variable ron_default 100.0
    # volts across a gate for its small-signal on-resistance
    variable probe_v 0.001
    # widest device of a gate (um), where the two devices put 0.19 pF (SKY130) to 0.26 pF
    # (SG13G2) of drain capacitance on a plate
    variable width_max 200.0
    # scaling passes after the unit gate, and the on-resistance a pass accepts
    variable passes    2
    variable tolerance 0.02
    variable corners   {tt ss ff}
}

proc lubgm::switch::usage_error {msg} {
    return -code error -errorcode {LUBGM USAGE} $msg
}

proc lubgm::switch::run_error {msg} {
    return -code error -errorcode {LUBGM RUN} $msg
}

# ----------------------------------------------------------------------------
# kit facts
# ----------------------------------------------------------------------------

# vdd and vcm_in of the specification
proc lubgm::switch::levels {kitname} {
    set spec {}
    source [file join $::lubgm::root specs integrator.tcl]
    if {![dict exists $spec levels $kitname]} {
        return -code error -errorcode {LUBGM INPUT} \
            "specs/integrator.tcl sets no levels for kit $kitname yet"
    }
    return [dict get $spec levels $kitname]
}

# regular-flavour nmos and pmos of the kit
proc lubgm::switch::devices {kit} {
    set pair {}
    foreach polarity {n p} {
        set found ""
        dict for {name dev} [dict get $kit devices] {
            if {[dict get $dev polarity] eq $polarity && [dict get $dev flavour] eq "regular"} {
                set found $name
                break
            }
        }
        if {$found eq ""} {
            run_error "kit [dict get $kit name] has no regular $polarity device"
        }
        lappend pair $found
    }
    return $pair
}

# gate length: the longer of the two devices' least lengths
proc lubgm::switch::length {kit} {
    set l 0
    foreach device [devices $kit] {
        set l [expr {max($l, [dict get $kit devices $device lmin])}]
    }
    return $l
}

# width on fingers of at most the kit's finger width, each finger on 0.01 um: {w nf}
proc lubgm::switch::fingers {kit device w} {
    set finger [dict get $kit devices $device finger_w]
    set w [expr {max(double($w), [dict get $kit devices $device wmin])}]
    set nf [expr {max(1, int(ceil($w / $finger - 1e-9)))}]
    set each [expr {ceil($w / $nf * 100 - 1e-6) / 100.0}]
    return [list [lubgm::lut::num [expr {$nf * $each}]] $nf]
}

# ----------------------------------------------------------------------------
# gate sizes
# ----------------------------------------------------------------------------

# size of one gate: dict wn nfn wp nfp
proc lubgm::switch::gate {kit wn ratio} {
    lassign [devices $kit] n p
    lassign [fingers $kit $n $wn] wn nfn
    lassign [fingers $kit $p [expr {$ratio * $wn}]] wp nfp
    return [dict create wn $wn nfn $nfn wp $wp nfp $nfp]
}

# unit gates: one finger of the kit for a target, the least width for a minimum
proc lubgm::switch::unit {kit roles} {
    lassign [devices $kit] n
    set sizes {}
    dict for {role spec} $roles {
        set key [expr {[dict get $spec rule] eq "target" ? "finger_w" : "wmin"}]
        set wn [dict get $kit devices $n $key]
        dict set sizes $role [gate $kit $wn [dict get $spec ratio]]
    }
    return $sizes
}

# gate of a target scaled from its measured worst on-resistance
proc lubgm::switch::scale {kit role size worst ron ratio} {
    variable width_max
    set wn [expr {[dict get $size wn] * double($worst) / $ron}]
    set widest [expr {max($wn, $ratio * $wn)}]
    if {$widest > $width_max} {
        set reach [expr {$worst * [dict get $size wn] * max(1, $ratio) / $width_max}]
        usage_error [format "%s needs %.1f um for %g ohm, past the widest allowed %g um,\
            which reaches about %.2f ohm" $role $widest $ron $width_max $reach]
    }
    return [gate $kit $wn $ratio]
}

# ----------------------------------------------------------------------------
# decks and their logs
# ----------------------------------------------------------------------------

# absolute levels of all roles, low to high
proc lubgm::switch::all_levels {roles vcm_in} {
    set levels {}
    dict for {role spec} $roles {
        foreach offset [dict get $spec offsets] {
            lappend levels [format %.3f [expr {$vcm_in + $offset}]]
        }
    }
    return [lsort -real -unique $levels]
}

# one gate as a subcircuit, A on the capacitor plate
# The dummies short their own drain and source on A and take the opposite clocks, so that
# they draw back the charge the gate leaves on the plate.
proc lubgm::switch::subckt {kit role size dummy} {
    lassign [devices $kit] n p
    set l [length $kit]
    set lines [list ".subckt sw_$role A B CK CKB VDD VSS"]
    lappend lines [lubgm::char::instance $kit $n N A CK B VSS \
        [dict get $size wn] $l [dict get $size nfn]]
    lappend lines [lubgm::char::instance $kit $p P A CKB B VDD \
        [dict get $size wp] $l [dict get $size nfp]]
    if {$dummy > 0} {
        lassign [fingers $kit $n [expr {$dummy * [dict get $size wn]}]] w nf
        lappend lines [lubgm::char::instance $kit $n DN A CKB A VSS $w $l $nf]
        lassign [fingers $kit $p [expr {$dummy * [dict get $size wp]}]] w nf
        lappend lines [lubgm::char::instance $kit $p DP A CK A VDD $w $l $nf]
    }
    lappend lines ".ends sw_$role"
    return [join $lines \n]
}

# on-resistance deck of all gates at one corner
# Every gate hangs from the level node A, with its own small source to B, whose current
# gives the gate's resistance.
proc lubgm::switch::deck {kitname corner vdd levels roles sizes} {
    variable probe_v
    set kit [lubgm::kit::load $kitname]
    set out "lubgm switch: $kitname $corner on-resistance of the transmission gates\n"
    append out "[lubgm::kit::header $kitname $corner]\n.temp 27\n\n"
    dict for {role spec} $roles {
        append out "[subckt $kit $role [dict get $sizes $role] [dict get $spec dummy]]\n\n"
    }
    append out "VDD  VDD  0 $vdd\nVSS  VSS  0 0\nVCK  CK   0 $vdd\nVCKB CKB  0 0\n"
    append out "VLEVEL A 0 [lindex $levels 0]\n"
    set names {}
    dict for {role spec} $roles {
        append out "VP$role B$role A $probe_v\n"
        append out "X$role A B$role CK CKB VDD VSS sw_$role\n"
        lappend names "\$&ron_$role"
    }
    append out "\n.control\nset num_threads=1\noption numdgt=8\n"
    append out "echo \"ron_roles [dict keys $roles]\"\n"
    append out "foreach level $levels\n  alter vlevel dc = \$level\n  op\n"
    dict for {role spec} $roles {
        append out "  let ron_$role = $probe_v / abs(i(vp$role))\n"
    }
    append out "  echo \"ron \$level [join $names]\"\nend\n.endc\n.end\n"
    return $out
}

# level -> role -> ohm from a deck's log; a missing or garbled line fails
proc lubgm::switch::read_log {log roles levels} {
    set order {}
    set table [dict create]
    foreach line [split $log \n] {
        if {[regexp {^ron_roles\s+(.*)$} $line -> names]} {
            set order [regexp -all -inline {\S+} $names]
            continue
        }
        if {![regexp {^ron\s+(.*)$} $line -> fields]} { continue }
        set fields [regexp -all -inline {\S+} $fields]
        if {![llength $order] || [llength $fields] != [llength $order] + 1} {
            run_error "unparsed ngspice line '$line'"
        }
        set level [lindex $fields 0]
        foreach role $order value [lrange $fields 1 end] {
            if {![regexp {^[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $value] || $value <= 0} {
                run_error "unparsed ngspice line '$line'"
            }
            dict set table [format %.3f $level] $role $value
        }
    }
    foreach level $levels {
        foreach role [dict keys $roles] {
            if {![dict exists $table [format %.3f $level] $role]} {
                run_error "no on-resistance of $role at $level V in the ngspice log"
            }
        }
    }
    return $table
}

# worst on-resistance of one role: {ohm corner level}
# table: corner -> level -> ohm, the role's own levels only
proc lubgm::switch::worst {table} {
    set found {}
    dict for {corner column} $table {
        dict for {level ohm} $column {
            if {![llength $found] || $ohm > [lindex $found 0]} {
                set found [list $ohm $corner $level]
            }
        }
    }
    if {![llength $found]} { run_error "no on-resistance to take the worst of" }
    return $found
}

# corner -> level -> ohm of one role at its own levels
proc lubgm::switch::role_table {measured role offsets vcm_in} {
    set table [dict create]
    dict for {corner rows} $measured {
        foreach offset $offsets {
            set level [format %.3f [expr {$vcm_in + $offset}]]
            dict set table $corner $level [dict get $rows $level $role]
        }
    }
    return $table
}

# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------

# one deck started in its own folder: the pipe of its ngspice
proc lubgm::switch::start {kit dir name text} {
    file delete -force $dir
    set env_args [lubgm::kit::deck_dir $kit $dir $name $text]
    set here [pwd]
    cd $dir
    set pipe [open [list | env {*}$env_args ngspice -b $name.sp 2> $name.err]]
    cd $here
    return $pipe
}

# log of a started deck; a failed run or an error in its output fails
# Printed figures are left out of the search, as the step testbench names one end_error_mv.
proc lubgm::switch::finish {pipe dir name} {
    set log [read $pipe]
    set status [catch {close $pipe}]
    set f [open [file join $dir $name.log] w]
    puts -nonewline $f $log
    close $f
    set f [open [file join $dir $name.err]]
    set err [read $f]
    close $f
    set messages [lsearch -all -inline -not -regexp [split "$log\n$err" \n] {^\w+\s+=\s}]
    if {$status || [regexp -nocase {error|could not find|singular matrix} [join $messages \n]]} {
        run_error "ngspice failed on [file join $dir $name.sp]; see $name.log and $name.err"
    }
    return $log
}

# corner -> level -> role -> ohm of the given gates, the corners' runs side by side
proc lubgm::switch::measure {kitname roles sizes work pass} {
    variable corners
    set kit [lubgm::kit::load $kitname]
    set level [levels $kitname]
    set all [all_levels $roles [dict get $level vcm_in]]
    set pipes {}
    foreach corner $corners {
        set text [deck $kitname $corner [dict get $level vdd] $all $roles $sizes]
        set dir [file join $work $kitname $corner]
        lappend pipes $corner $dir [start $kit $dir ron$pass $text]
    }
    set measured [dict create]
    set failure ""
    foreach {corner dir pipe} $pipes {
        if {[catch {finish $pipe $dir ron$pass} log]} {
            if {$failure eq ""} { set failure $log }
            continue
        }
        dict set measured $corner [read_log $log $roles $all]
    }
    if {$failure ne ""} { run_error $failure }
    return $measured
}

# ----------------------------------------------------------------------------
# sizing
# ----------------------------------------------------------------------------

# gates of every role and their measured on-resistance: dict sizes measured
proc lubgm::switch::size {kitname ron work {roles ""}} {
    variable passes
    variable tolerance
    if {$roles eq ""} { set roles $lubgm::switch::roles }
    set kit [lubgm::kit::load $kitname]
    set vcm_in [dict get [levels $kitname] vcm_in]
    set sizes [unit $kit $roles]
    set measured [measure $kitname $roles $sizes $work 0]

    # scale each target gate until its worst lies within the tolerance
    for {set pass 1} {$pass <= $passes} {incr pass} {
        set changed 0
        dict for {role spec} $roles {
            if {[dict get $spec rule] ne "target"} { continue }
            set ohm [lindex [worst [role_table $measured $role [dict get $spec offsets] $vcm_in]] 0]
            if {abs(double($ohm) / $ron - 1) <= $tolerance && $pass > 1} { continue }
            dict set sizes $role [scale $kit $role [dict get $sizes $role] $ohm $ron \
                [dict get $spec ratio]]
            set changed 1
        }
        if {!$changed} { break }
        set measured [measure $kitname $roles $sizes $work $pass]
    }

    # a target gate still off after the passes fails
    dict for {role spec} $roles {
        if {[dict get $spec rule] ne "target"} { continue }
        set ohm [lindex [worst [role_table $measured $role [dict get $spec offsets] $vcm_in]] 0]
        if {abs(double($ohm) / $ron - 1) > $tolerance} {
            run_error [format "%s reaches %.1f ohm after %d passes, %g ohm wanted" \
                $role $ohm $passes $ron]
        }
    }
    return [dict create sizes $sizes measured $measured]
}

# ----------------------------------------------------------------------------
# output
# ----------------------------------------------------------------------------

# the include file of the step testbench with the kit's switches
proc lubgm::switch::file_text {kitname ron roles sizes} {
    set kit [lubgm::kit::load $kitname]
    set rule [string repeat - 76]
    set out "* $rule\n* switches.spice  transmission gates of the integrator, $kitname\n* $rule\n\n"
    append out "* Generated by bin/lubgm switch (lib/lubgm/switch.tcl); do not edit.\n"
    append out "* Target on-resistance $ron ohm at the worst level and corner (tt, ss, ff).\n"
    dict for {role spec} $roles {
        append out "\n* $role: [dict get $spec about], [dict get $spec rule] width\n"
        append out "[subckt $kit $role [dict get $sizes $role] [dict get $spec dummy]]\n"
    }
    return $out
}

# sizes and worst on-resistance per corner, one row per gate
proc lubgm::switch::report {kitname ron roles result} {
    variable corners
    set kit [lubgm::kit::load $kitname]
    set level [levels $kitname]
    set vcm_in [dict get $level vcm_in]
    lassign [devices $kit] n p
    puts "lubgm switch: $kitname, target $ron ohm at the worst level and corner"
    puts "vdd [dict get $level vdd] V, vcm_in $vcm_in V, L [length $kit] um"
    puts ""
    puts [format "%-6s %-8s %-18s %-18s %-6s %9s %9s %9s  %s" switch rule \
        "$n W/nf" "$p W/nf" dummy "tt ohm" "ss ohm" "ff ohm" "worst at"]
    dict for {role spec} $roles {
        set size [dict get $result sizes $role]
        set table [role_table [dict get $result measured] $role [dict get $spec offsets] $vcm_in]
        set row [format "%-6s %-8s %-18s %-18s %-6s" [string toupper $role] \
            [dict get $spec rule] "[dict get $size wn] / [dict get $size nfn]" \
            "[dict get $size wp] / [dict get $size nfp]" [dict get $spec dummy]]
        foreach corner $corners {
            append row [format " %9.1f" [lindex [worst [dict create $corner [dict get $table $corner]]] 0]]
        }
        lassign [worst $table] ohm corner at
        puts "$row  $corner, [lubgm::lut::num $at] V"
    }
}

proc lubgm::switch::write {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}
