#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# option.tcl    one sizing option through lubgm size, emit, xschem
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] decks.tcl]

# ----------------------------------------------------------------------------
# options
# ----------------------------------------------------------------------------

# name: kit, role changes {role {key value ..}}, sat_margin of M7, levels {vcm vcm_in}
# An empty field keeps the tool's own value.
namespace eval swing_study {
    variable options {
        s_base       {sky130 {} {} {}}
        s_ncas18     {sky130 {ncas {gmid 18}} {} {}}
        s_boost20    {sky130 {boost {gmid 20}} {} {}}
        s_boost20_l2 {sky130 {boost {gmid 20 l {2}}} {} {}}
        s_boost_reg  {sky130 {boost {model nfet_01v8 gmid 20}} {} {}}
        s_margin10   {sky130 {} 0.10 {}}
        s_psrc12     {sky130 {psrc {gmid 12} pcas {gmid 14}} {} {}}
        s_vcm095     {sky130 {} {} {0.95 0.5}}
        s_vcm090     {sky130 {} {} {0.90 0.5}}
        s_comb_a     {sky130 {boost {gmid 20} psrc {gmid 12} pcas {gmid 14}} {} {}}
        s_comb_b     {sky130 {boost {gmid 20} psrc {gmid 12} pcas {gmid 14}} {} {0.92 0.5}}
        s_comb_c     {sky130 {boost {gmid 20}} 0.10 {0.95 0.5}}
        s_comb_d     {sky130 {boost {gmid 20} ncas {gmid 18} psrc {gmid 12} pcas {gmid 14}} {} {0.95 0.5}}
        s_comb_e     {sky130 {boost {gmid 20} ncas {gmid 18} psrc {gmid 12} pcas {gmid 14}} 0.10 {0.95 0.5}}
        g_base       {ihp-sg13g2 {} {} {}}
        g_vcm062     {ihp-sg13g2 {} {} {0.62 0.14}}
        g_margin02   {ihp-sg13g2 {} 0.02 {}}
        g_ncas26     {ihp-sg13g2 {ncas {gmid 26}} {} {}}
        g_boost26    {ihp-sg13g2 {boost {gmid 26}} {} {}}
        g_psrc26     {ihp-sg13g2 {psrc {gmid 26} pcas {gmid 26}} {} {}}
        g_comb_a     {ihp-sg13g2 {ncas {gmid 26}} 0.02 {0.63 0.14}}
        g_comb_b     {ihp-sg13g2 {psrc {gmid 26} pcas {gmid 26}} 0.02 {}}
        g_comb_c     {ihp-sg13g2 {psrc {gmid 26} pcas {gmid 26} boost {gmid 24}} 0.02 {0.64 0.14}}
    }
}

# ----------------------------------------------------------------------------
# steps
# ----------------------------------------------------------------------------

# specification copy with the option's levels
proc swing_study::spec_copy {kitname levels path} {
    variable root
    set spec {}
    source [file join $root specs integrator.tcl]
    if {$levels ne ""} {
        lassign $levels vcm vcm_in
        dict set spec levels $kitname vcm $vcm
        dict set spec levels $kitname vcm_in $vcm_in
    }
    set f [open $path w]
    puts $f [list set spec $spec]
    close $f
}

# The roles and the margin are namespace variables of lubgm::size, so they are set
# here before the command line runs, and fc reads them from there.
proc swing_study::size_option {name} {
    variable options
    variable root
    lassign [dict get $options $name] kitname changes margin levels
    set dir [file join $root build study_swing options $name]
    file mkdir $dir
    spec_copy $kitname $levels [file join $dir spec.tcl]
    foreach {role change} $changes {
        dict for {key value} $change {
            dict set lubgm::size::kit_roles $kitname $role $key $value
        }
    }
    if {$margin ne ""} {
        dict set lubgm::size::kit_parts $kitname sat_margin $margin
    }
    set log [file join $dir size.txt]
    set out [open $log w]
    set saved [dup_stdout $out]
    set status [lubgm::cli::main [list size --kit $kitname --topology fc \
        --spec [file join $dir spec.tcl] --out [file join $dir sizes.tcl]]]
    restore_stdout $saved
    close $out
    if {$status != 0} { return $status }
    set status [lubgm::cli::main [list emit --kit $kitname --sizes [file join $dir sizes.tcl] \
        --out [file join $dir design]]]
    if {$status != 0} { return $status }
    return [netlist $kitname $dir [lindex [swing_study::spec_levels $dir $kitname] 0]]
}

# vcm and vcm_in of the option's specification copy
proc swing_study::spec_levels {dir kitname} {
    set spec {}
    source [file join $dir spec.tcl]
    return [list [dict get $spec levels $kitname]]
}

# netlists of fc_ota and fc_inpair as the Makefile writes them, and the levels
proc swing_study::netlist {kitname dir level} {
    set kit [lubgm::kit::load $kitname]
    set rc [lubgm::kit::expand [dict get $kit xschemrc]]
    set net [file join $dir netlist]
    file mkdir $net
    foreach cell {fc_ota fc_inpair} {
        exec xschem -n -s -q -x --rcfile $rc \
            --tcl "set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :[file join $dir design]" \
            -o $net -N $cell.spice [file join $dir design $cell.sch] >& [file join $dir xschem_$cell.log]
    }
    set f [open [file join $net levels.spice] w]
    puts $f ".param vcm=[dict get $level vcm] vcm_in=[dict get $level vcm_in]"
    close $f
    return 0
}

# stdout into a file for the length of one command
proc swing_study::dup_stdout {channel} {
    flush stdout
    chan push stdout [list swing_study::redirect $channel]
    return $channel
}
proc swing_study::restore_stdout {channel} {
    flush stdout
    chan pop stdout
}
proc swing_study::redirect {channel command handle args} {
    switch -- $command {
        initialize { return {initialize finalize write} }
        write      { puts -nonewline $channel [lindex $args 0]; return "" }
    }
}

# Each option runs in a process of its own, as it changes the tool's namespace variables.
if {[info script] eq $argv0} {
    if {[lindex $argv 0] eq "--one"} {
        exit [swing_study::size_option [lindex $argv 1]]
    }
    foreach name $argv {
        set status [catch {exec tclsh [info script] --one $name 2>@1} message]
        set log [file join $root build study_swing options $name size.txt]
        set f [open $log]
        set text [read $f]
        close $f
        puts "== $name (status $status)"
        if {$status} { puts $message }
        foreach line [split $text \n] {
            if {[regexp {^(vpp_diff_v|dc_gain_db|ugb_mhz|pm_deg|idd_ma|vn_1mhz|room |VCM_IN |saturation M[35T7]|saturation MC0|saturation MGL|saturation MNC|no fc design|  PMOS source)} $line]} {
                puts $line
            }
        }
    }
}
