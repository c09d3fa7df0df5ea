# ----------------------------------------------------------------------------
# decks.tcl     corner headers, deck runs and printed figures
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] .. .. .. ..]]
lappend auto_path [file join $root lib]
package require lubgm

namespace eval swing_study {
    variable root $::root

    # corners: process, temperature (C), supply (V), passive corner
    variable corners {
        sky130 {
            tt      {process tt vdd 1.8  temp 27  passive typ}
            ss      {process ss vdd 1.8  temp 27  passive high}
            ff      {process ff vdd 1.8  temp 27  passive low}
            ff_hot_low {process ff vdd 1.62 temp 85 passive low}
        }
        ihp-sg13g2 {
            tt      {process tt vdd 1.2  temp 27  passive typ}
            ss      {process ss vdd 1.2  temp 27  passive wcs}
            ff      {process ff vdd 1.2  temp 27  passive bcs}
            ss_cold_low {process ss vdd 1.08 temp -40 passive wcs}
            ff_hot_low  {process ff vdd 1.08 temp 85  passive bcs}
        }
    }
}

# ----------------------------------------------------------------------------
# model lines
# ----------------------------------------------------------------------------

# cards of one section of the SKY130 library, its includes with whole paths
proc swing_study::sky130_section {path name} {
    set f [open $path]
    set text [read $f]
    close $f
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ".lib $name"} {
            set inside 1
        } elseif {!$inside} {
            continue
        } elseif {$line eq ".endl $name"} {
            break
        } elseif {[string match ".include *" $line]} {
            lappend lines ".include [file join [file dirname $path] [lindex $line 1]]"
        } elseif {[string match ".*" $line]} {
            lappend lines $line
        }
    }
    return $lines
}

# The SKY130 library pairs its passive corners with typical devices only, so the
# process section is written out with its res and cap files swapped, as signoff does.
proc swing_study::header {kitname corner} {
    variable corners
    set c [dict get $corners $kitname $corner]
    set process [dict get $c process]
    set passive [dict get $c passive]
    if {$kitname eq "sky130"} {
        set lib [lubgm::kit::expand {$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice}]
        set lines [sky130_section $lib $process]
        if {$passive ne "typ"} {
            set lines [string map [list res_nom res_$passive cap_nom cap_$passive \
                res_typical__cap_typical res_${passive}__cap_$passive] $lines]
        }
    } else {
        set lines [list [lubgm::kit::header $kitname $process] \
            ".lib cornerCAP.lib cap_$passive"]
    }
    lappend lines ".temp [dict get $c temp]" ".param vdd=[dict get $c vdd]"
    return $lines
}

# vcm and vcm_in of a netlist folder's levels.spice
proc swing_study::levels {net} {
    set f [open [file join $net levels.spice]]
    set text [read $f]
    close $f
    regexp {vcm=([0-9.]+)} $text -> vcm
    regexp {vcm_in=([0-9.]+)} $text -> vcm_in
    return [dict create vcm $vcm vcm_in $vcm_in]
}

# ----------------------------------------------------------------------------
# decks
# ----------------------------------------------------------------------------

# bench text with the corner's header, the levels and the netlist after its title
# levels: dict vcm vcm_in, empty for those of the netlist folder
proc swing_study::deck {kitname corner net bench_text {levels {}}} {
    if {$levels eq ""} { set levels [levels $net] }
    set lines [header $kitname $corner]
    lappend lines ".param vcm=[dict get $levels vcm] vcm_in=[dict get $levels vcm_in]" \
        ".include [file join $net fc_ota.spice]"
    set bench [split $bench_text \n]
    return [join [linsert $bench 1 {*}$lines] \n]
}

# one deck through ngspice in DIR, its printed figures as a dict
# ngspice's log names a harmless "error" in some model cards, so only the run status
# and a missing figure count as failure.
proc swing_study::run {kitname dir name text} {
    set kit [lubgm::kit::load $kitname]
    set env_args [lubgm::kit::deck_dir $kit $dir $name $text]
    set here [pwd]
    cd $dir
    catch {exec env {*}$env_args ngspice -b $name.sp 2> $name.err} log
    cd $here
    set f [open [file join $dir $name.log] w]
    puts -nonewline $f $log
    close $f
    return [printed $log]
}

# name = number lines of a log, the last of each name
proc swing_study::printed {log} {
    set result [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# text of a file under the project
proc swing_study::slurp {path} {
    variable root
    set f [open [file join $root $path]]
    set text [read $f]
    close $f
    return $text
}
