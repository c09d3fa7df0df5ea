# ----------------------------------------------------------------------------
# deck.tcl      fc_ota decks and runs of the CMFB study
# ----------------------------------------------------------------------------

namespace eval cmfb {
    variable root [file normalize [file join [file dirname [info script]] .. .. .. ..]]
    variable work [file join $root build study_cmfb]
    variable vdd  [dict create sky130 1.8 ihp-sg13g2 1.2]
    variable cap  [dict create tt cap_typ ss cap_wcs ff cap_bcs]
}

proc cmfb::slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc cmfb::spit {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# model lines of a corner
# SG13G2 takes its MIM capacitor corner from cornerCAP.lib, which the kit header leaves out.
proc cmfb::header {kit corner} {
    variable root
    variable cap
    set lines [exec [file join $root bin lubgm] header --kit $kit --corner $corner]
    if {$kit eq "ihp-sg13g2"} {
        append lines "\n.lib cornerCAP.lib [dict get $cap $corner]"
    }
    return $lines
}

# committed netlist of the amplifier
proc cmfb::netlist {kit} {
    variable root
    return [slurp [file join $root build $kit netlist fc_ota.spice]]
}

# bench text without its title line and .end
proc cmfb::bench_body {path} {
    set lines [split [string trimright [slurp $path]] \n]
    return [join [lrange $lines 1 end-1] \n]
}

# full deck: title, models, levels, netlist, bench
proc cmfb::deck {kit corner title ota body} {
    variable root
    variable vdd
    set net [file join $root build $kit netlist]
    set text "$title\n"
    append text "* run at $corner, [dict get $vdd $kit] V, 27 C\n"
    append text "[header $kit $corner]\n"
    append text ".option seed=1\n.temp 27\n.param vdd=[dict get $vdd $kit]\n"
    append text ".include \"[file join $net levels.spice]\"\n"
    append text ".include \"[file join $net switches.spice]\"\n"
    append text "$ota\n$body\n.end\n"
    return $text
}

# deck written as run.sp with the kit's start file beside it
proc cmfb::place {kit dir text} {
    variable root
    spit [file join $dir run.sp] $text
    set init [dict create \
        sky130     /opt/pdk/sky130A/libs.tech/combined/spinit \
        ihp-sg13g2 /opt/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit]
    file copy -force [dict get $init $kit] [file join $dir .spiceinit]
    return $dir
}

# runs, two at a time, each writing run.log beside its deck
# PDK is set for every run. Only the SG13G2 start file reads it.
proc cmfb::run_all {dirs} {
    set list [join $dirs \n]
    set script {cd "$0" && PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1; true}
    exec sh -c "printf '%s\n' \"\$1\" | xargs -P 2 -I@ sh -c '$script' @" sh $list
}

# name = value lines of a log, in order
proc cmfb::values {dir} {
    set found {}
    foreach {all name value} [regexp -all -inline -line \
            {^(\w+)\s*=\s*([-+0-9.eE]+)} [slurp [file join $dir run.log]]] {
        lappend found $name $value
    }
    return $found
}
