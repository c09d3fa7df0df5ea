#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# margins.tcl   VDS against VDSAT at the step's end points
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] decks.tcl]

namespace eval swing_study {
    variable watched {M3 M4 M5 M6 M7 M8 M9 M10 MG5 MG6 MGL5 MGL6}
    variable nodes   {x1 x2 y1 y2 g5 g6 voutp voutn}
}

# model of each instance of fc_ota.spice
proc swing_study::models {net} {
    set f [open [file join $net fc_ota.spice]]
    set text [read $f]
    close $f
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^X(M\w+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)} $line -> name model]} {
            dict set result [string toupper $name] $model
        }
    }
    return $result
}

# probe of one parameter of one instance inside Xdut
proc swing_study::probe {kitname model name param} {
    set inst [string tolower $name]
    if {$kitname eq "sky130"} {
        return "@m.xdut.x$inst.m$model\[$param\]"
    }
    return "@n.xdut.x$inst.n$model\[$param\]"
}

# the swing testbench's circuit, one operating point and loop gain per forced output
proc swing_study::margins_deck {kitname net} {
    variable watched
    variable nodes
    set vdsat [expr {$kitname eq "sky130" ? "vdsat" : "vdss"}]
    set models [models $net]
    set bench [slurp benches/swing.sp]
    regexp {(?s)^(.*?)\.control} $bench -> circuit
    set lines [list $circuit .control "set num_threads=1" "set scratch = \$curplot"]
    foreach {side probe_v} {p -0.5 n 0.5} {
        lappend lines "alter Vprobe dc = $probe_v" op
        foreach name $watched {
            set model [dict get $models $name]
            set tag [string tolower $name]
            lappend lines \
                "let ${side}_${tag}_vds = abs([probe $kitname $model $name vds])" \
                "let ${side}_${tag}_vdsat = abs([probe $kitname $model $name $vdsat])" \
                "let ${side}_${tag}_margin = ${side}_${tag}_vds - ${side}_${tag}_vdsat" \
                "print ${side}_${tag}_vds ${side}_${tag}_vdsat ${side}_${tag}_margin"
        }
        foreach node $nodes {
            set v [expr {$node in {voutp voutn} ? "v($node)" : "v(xdut.$node)"}]
            lappend lines "let ${side}_v_$node = $v" "print ${side}_v_$node"
        }
        lappend lines "let ${side}_vd = v(voutp) - v(voutn)" "print ${side}_vd" \
            "alter Vprobe acmag=1" "alter Iprobe acmag=0" "ac lin 1 1 1" \
            "let tv = -v(fb)/v(fbx)" "set voltage_plot = \$curplot" \
            "alter Vprobe acmag=0" "alter Iprobe acmag=1" "ac lin 1 1 1" \
            "let il = i(vprobe)" \
            "let t = 1/(1/(1 + {\$voltage_plot}.tv) + (1 - il)/(1 - 2*il)) - 1" \
            "let ${side}_gain_db = db(t)" "print ${side}_gain_db" \
            "setplot \$scratch" "destroy all"
    }
    lappend lines .endc .end
    return [join $lines \n]
}

# margins of one netlist at one corner, as a dict of printed figures
proc swing_study::margins {kitname corner net tag {levels {}}} {
    variable root
    set dir [file join $root build study_swing margins $tag $kitname $corner]
    set text [deck $kitname $corner $net [margins_deck $kitname $net] $levels]
    return [run $kitname $dir margins $text]
}

# table: one row per device, per side VDS, VDSAT and margin (mV)
proc swing_study::margin_table {kitname corner figures} {
    variable watched
    puts "$kitname $corner"
    puts [format "%-6s %28s   %28s" device "vd +0.5 V: VDS VDSAT margin" "vd -0.5 V: VDS VDSAT margin"]
    foreach name $watched {
        set tag [string tolower $name]
        set row [format "%-6s" $name]
        foreach side {p n} {
            append row [format "   %8.0f %8.0f %8.0f" \
                [expr {1e3 * [dict get $figures ${side}_${tag}_vds]}] \
                [expr {1e3 * [dict get $figures ${side}_${tag}_vdsat]}] \
                [expr {1e3 * [dict get $figures ${side}_${tag}_margin]}]]
        }
        puts $row
    }
    foreach side {p n} {
        puts [format "vd %+.3f V: loop gain %.2f dB, X1 %.3f X2 %.3f Y1 %.3f Y2 %.3f G5 %.3f G6 %.3f VOUTP %.3f VOUTN %.3f" \
            [dict get $figures ${side}_vd] [dict get $figures ${side}_gain_db] \
            {*}[lmap node {x1 x2 y1 y2 g5 g6 voutp voutn} {dict get $figures ${side}_v_$node}]]
    }
}

# one line: least margin of each pair over both forced points (mV), loop gain (dB)
proc swing_study::margin_line {kitname corner figures} {
    set row [format "%-12s" $corner]
    foreach {label pair} {M3/4 {m3 m4} M5/6 {m5 m6} M7/8 {m7 m8} M9/10 {m9 m10} MG {mg5 mg6} MGL {mgl5 mgl6}} {
        set least {}
        foreach side {p n} {
            foreach tag $pair {
                lappend least [dict get $figures ${side}_${tag}_margin]
            }
        }
        append row [format " %s %5.0f" $label [expr {1e3 * [tcl::mathfunc::min {*}$least]}]]
    }
    append row [format "  gain %6.2f dB  X1 %.3f  Y1 %.3f" [dict get $figures p_gain_db] \
        [dict get $figures p_v_x1] [tcl::mathfunc::min [dict get $figures p_v_y1] [dict get $figures p_v_y2]]]
    return $row
}

if {[info script] eq $argv0} {
    set brief 0
    if {[lindex $argv 0] eq "--brief"} {
        set brief 1
        set argv [lrange $argv 1 end]
    }
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh margins.tcl \[--brief\] KIT NETLIST_DIR TAG \[CORNER ...\]"
        exit 2
    }
    set argv [lassign $argv kitname net tag]
    set corners $argv
    if {$corners eq ""} { set corners [dict keys [dict get $swing_study::corners $kitname]] }
    foreach corner $corners {
        set figures [swing_study::margins $kitname $corner [file normalize $net] $tag]
        if {$brief} {
            puts [swing_study::margin_line $kitname $corner $figures]
        } else {
            swing_study::margin_table $kitname $corner $figures
            puts ""
        }
    }
}
