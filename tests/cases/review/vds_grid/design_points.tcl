# ----------------------------------------------------------------------------
# design_points.tcl  check-lut points where the fc_ota devices sit
# ----------------------------------------------------------------------------

# tclsh design_points.tcl KIT CORNER
# Takes the deck that `signoff sim signoff/fc_ota_K.toml ac --corner CORNER --schematic`
# composed (run it first), replaces its control block by an operating point, and
# prints one check_lut_points.txt line per device of `devices` below: the device's
# model, L, gm/ID = gm/ID of the .op, its VDS and VSB, its drain current and the corner.
# Also prints, as comments, the .op's gm/gds and VDSAT. Writes its run into
# build/study/design_op/KIT/CORNER/. Generator of the design points of
# tests/cases/check_lut_points.txt; not run by make or CI.
set root [file normalize [file join [file dirname [info script]] .. .. .. ..]]
lappend auto_path [file join $root lib]
package require lubgm
set ::lubgm::root $root
lassign $argv kitname corner
set kit [lubgm::kit::load $kitname]
# one device of each matched pair: cascodes, sources, sinks, the CMFB pair
set devices {M5 M9 MT2 M7 MT1 M3 MC1}

set short [string map {ihp- ""} $kitname]
set rundir [file join $root build signoff fc_ota_$short.sim.ac spec ac $corner]
foreach f {run.sp cells.spice} {
    if {![file readable [file join $rundir $f]]} {
        error "no $rundir/$f: run signoff sim signoff/fc_ota_$short.toml ac --corner $corner --schematic"
    }
}
set f [open [file join $rundir run.sp]]; set run [read $f]; close $f
set f [open [file join $rundir cells.spice]]; set cells [read $f]; close $f
set run [string range $run 0 [expr {[string first "\n.control" $run] - 1}]]
set run [string map [list ".include cells.spice" $cells] $run]

# the devices' lines in fc_ota (continuations joined), and the bench's port map
set lines [split [regsub -all {\n\+} $cells " "] \n]
set inside 0
set dev [dict create]
foreach line $lines {
    if {[regexp -nocase {^\.subckt fc_ota (.*)$} $line -> ports]} { set inside 1; continue }
    if {[regexp -nocase {^\.ends} $line]} { set inside 0; continue }
    if {!$inside} { continue }
    set w [regexp -all -inline {\S+} $line]
    set name [string range [lindex $w 0] 1 end]
    if {$name in $devices} {
        regexp -nocase {\ml=([0-9.]+)} $line -> l
        dict set dev $name [list [lrange $w 1 4] [lindex $w 5] $l]
    }
}
regexp -line {^Xdut (.*) fc_ota$} $run -> outer
set map [dict create]
foreach p $ports o $outer { dict set map [string tolower $p] [string tolower $o] }
proc node {n} {
    global map
    set n [string tolower $n]
    return [expr {[dict exists $map $n] ? "v([dict get $map $n])" : "v(xdut.$n)"}]
}

append run "\n.control\nset num_threads=1\noption numdgt=8\nop\n"
set model_of [dict create]
dict for {name d} $dev {
    lassign $d nets model l
    set device ""
    dict for {dn dd} [dict get $kit devices] {
        if {[string match "*[lindex [dict get $dd instance] 5]" $model] || [lindex [dict get $dd instance] 5] eq $model} { set device $dn }
    }
    if {$device eq ""} { error "no device of $kitname for model $model" }
    dict set model_of $name [list $device $l]
    set probes {}
    foreach role {id gm gds vdsat} {
        lappend probes "\$&[lubgm::char::probe $kit $device dut.[string tolower x$name] [dict get $kit char op $role]]"
    }
    foreach n $nets { lappend probes "\$&[node $n]" }
    append run "echo dp $name [join $probes]\n"
}
append run ".endc\n.end\n"
set log [lubgm::char::ngspice $kit [file join $root build study design_op $kitname $corner] op $run]
foreach line [split $log \n] {
    if {![regexp {^dp (\S+) (.*)$} $line -> name values]} { continue }
    lassign [regexp -all -inline {\S+} $values] id gm gds vdsat vd vg vs vb
    lassign [dict get $model_of $name] device l
    set id [expr {abs($id)}]
    set vds [expr {abs($vd - $vs)}]
    set vsb [expr {abs($vs - $vb)}]
    puts [format "# %s %s: gm/gds %.1f, VDSAT %.3f V, VDS - VDSAT %.3f V" $name $corner \
        [expr {$gm / $gds}] [expr {abs($vdsat)}] [expr {$vds - abs($vdsat)}]]
    puts [format "%-12s %-15s %-6s %-7.2f %-7.3f %-6.3f %-7.2f %s" $kitname $device $l \
        [expr {$gm / $id}] $vds $vsb [expr {$id * 1e6}] $corner]
}
