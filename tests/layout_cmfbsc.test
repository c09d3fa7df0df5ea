# ----------------------------------------------------------------------------
# layout_cmfbsc.test  switched-capacitor CMFB cell fc_cmfbsc
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file normalize [file join [file dirname [info script]] ..]]
set work  [file join $root build tests layout_cmfbsc]
set cases [file join $root tests cases layout_cmfbsc]
file delete -force $work
file mkdir $work

# ----------------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------------

# exit code and output of a command, stderr in the output
proc run {args} {
    set status [catch {exec {*}$args 2>@1} out opts]
    regsub {\nchild process exited abnormally$} $out {} out
    set code 0
    if {$status} {
        set error [dict get $opts -errorcode]
        if {[lindex $error 0] ne "CHILDSTATUS"} { error "[lindex $args 0] did not run: $out" }
        set code [lindex $error 2]
    }
    return [list $code $out]
}

# Magic's startup file of the kit; a missing PDK_ROOT or file fails the caller
proc magicrc {} {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file exists $rc]} { error "no Magic startup file at $rc" }
    return $rc
}

# copy of layout/ and sizes.tcl with one patch applied ("" for none)
proc copy_tree {name patch} {
    global root work cases
    set dest [file join $work $name]
    file mkdir [file join $dest design sky130 fc]
    file copy [file join $root layout] $dest
    file copy [file join $root design sky130 fc sizes.tcl] [file join $dest design sky130 fc]
    if {$patch ne ""} {
        set here [pwd]
        cd $dest
        set status [catch {run patch -p1 --silent -i [file join $cases $patch.patch]} result]
        cd $here
        if {$status} { error $result }
        lassign $result code out
        if {$code != 0} { error "$patch.patch does not apply: $out" }
    }
    return $dest
}

# the generator in a copy: {exit code, output}
proc generate {dest} {
    set here [pwd]
    cd $dest
    set status [catch {run magic -dnull -noconsole -rcfile [magicrc] \
        layout/fc_cmfbsc.tcl < /dev/null} result]
    cd $here
    if {$status} { error $result }
    return $result
}

# value of a printed line "fc_cmfbsc: KEY = VALUE"
proc printed {out key} {
    foreach line [split $out \n] {
        if {[regexp "^fc_cmfbsc: [string map {. \\.} $key] = (.*)$" $line -> value]} {
            return [string trim $value]
        }
    }
    error "fc_cmfbsc prints no $key line"
}

# DRC count, which must be a whole number
proc drc_count {out} {
    set n [printed $out magic_drc_errors]
    if {![string is integer -strict $n]} { error "DRC count '$n' is not a number" }
    return $n
}

# printed centre of a capacitor, two numbers
proc centre {out name} {
    set xy [printed $out "centre $name"]
    if {[llength $xy] != 2 ||
        ![string is double -strict [lindex $xy 0]] ||
        ![string is double -strict [lindex $xy 1]]} {
        error "centre of $name is not two numbers: $xy"
    }
    return $xy
}

# largest miss of b from the mirror image of a about the axis, um
# A pair on one side of the axis, or on the axis itself, is no mirrored pair.
proc mirror_miss {out a b} {
    set axis [printed $out axis]
    if {![string is double -strict $axis]} { error "axis '$axis' is not a number" }
    lassign [centre $out $a] ax ay
    lassign [centre $out $b] bx by
    if {!($ax < $axis && $bx > $axis)} {
        error "$a at x = $ax and $b at x = $bx do not lie on either side of the axis $axis"
    }
    return [expr {max(abs(($ax - $axis) + ($bx - $axis)), abs($ay - $by))}]
}

# ----------------------------------------------------------------------------
# extraction against sizes.tcl (Magic's extract and ext2spice; not LVS)
# ----------------------------------------------------------------------------

# devices of an ext2spice netlist, one signature each
proc extracted {spice} {
    set text [string map {"\n+" " "} $spice]
    set found {}
    foreach line [split $text \n] {
        if {![string match {X*} $line]} { continue }
        set words [lrange $line 1 end]
        set i [lsearch -glob $words sky130_fd_pr__*]
        if {$i < 0} { error "no kit model in the line: $line" }
        set nets  [lrange $words 0 [expr {$i - 1}]]
        set model [string range [lindex $words $i] 14 end]
        set w "" ; set l ""
        foreach word [lrange $words [expr {$i + 1}] end] {
            regexp {^w=(.*)$} $word -> w
            regexp {^l=(.*)$} $word -> l
        }
        lappend found [signature $model $nets $w $l]
    }
    return [lsort $found]
}

# one device as model, nets and sizes; source and drain are unordered
#   nets  {d g s b} of a MOS device, {c0 c1} of a capacitor
proc signature {model nets w l} {
    foreach v [list $w $l] {
        if {![string is double -strict $v]} { error "$model: size '$v' is not a number" }
    }
    set size [format "%.3f %.3f" $w $l]
    switch [llength $nets] {
        4 {
            lassign $nets d g s b
            return [list $model [lsort [list $d $s]] $g $b $size]
        }
        2 { return [list $model $nets $size] }
    }
    error "$model: [llength $nets] nets, neither a MOS device nor a capacitor"
}

# devices of the cell as sizes.tcl gives them
proc expected {sizes names} {
    set devices [dict get $sizes cells fc_ota devices]
    set found {}
    foreach name $names {
        set device [dict get $devices $name]
        set model [dict get $device model]
        if {[dict exists $device c0]} {
            set nets [list [dict get $device c0] [dict get $device c1]]
        } else {
            set nets [lmap pin {d g s b} { dict get $device $pin }]
        }
        lappend found [signature $model $nets [dict get $device w] [dict get $device l]]
    }
    return [lsort $found]
}

# signatures of one list missing from the other: {missing extra}
proc compare {want got} {
    set missing {}
    foreach s $want {
        set i [lsearch -exact $got $s]
        if {$i < 0} { lappend missing $s } else { set got [lreplace $got $i $i] }
    }
    return [list $missing $got]
}

# ports on the .subckt line of a netlist
proc subckt_ports {spice} {
    if {![regexp -line {^\.subckt fc_cmfbsc (.*)$} $spice -> ports]} {
        error "no .subckt fc_cmfbsc line"
    }
    return $ports
}

set cell_devices {C1A C1B C2A C2B MI1N MI1P MI2N MI2P
                  MS1N MS1P MS2N MS2P MS3N MS3P MS4N MS4P
                  MS5N MS5P MS6N MS6P MS7N MS7P MS8N MS8P}

# ----------------------------------------------------------------------------
# the committed sizes
# ----------------------------------------------------------------------------

set good [copy_tree good ""]
set started [clock milliseconds]
lassign [generate $good] good_code good_out
set good_ms [expr {[clock milliseconds] - $started}]
set f [open [file join $work good.log] w]
puts $f $good_out
puts $f "generator wall time: $good_ms ms"
close $f

test generator-runs "fc_cmfbsc.tcl exits 0 on the committed sizes" -body {
    set good_code
} -result 0

test drc-zero "fc_cmfbsc prints its DRC count, a number, and it is zero" -body {
    drc_count $good_out
} -result 0

test gds-and-mag "fc_cmfbsc leaves its .mag and GDS" -body {
    expr {[file size [file join $good build sky130 gds fc_cmfbsc.gds]] > 0 &&
          [file size [file join $good build sky130 layout fc_cmfbsc.mag]] > 0}
} -result 1

test size-area "fc_cmfbsc prints its size and area as numbers" -body {
    set size [printed $good_out size]
    set area [printed $good_out area]
    list [regexp {^[0-9.]+ x [0-9.]+ um$} $size] [regexp {^[0-9.]+ um2$} $area]
} -result {1 1}

# mirror images to within the printed 0.1 nm
foreach {a b} {C1A C1B C2A C2B} {
    test mirror-$a-$b "centres of $a and $b are mirror images about the axis" -body {
        expr {[mirror_miss $good_out $a $b] <= 0.0001}
    } -result 1
}

# ----------------------------------------------------------------------------
# the checks on printed lines
# ----------------------------------------------------------------------------

set lines "fc_cmfbsc: axis = 0.0000
fc_cmfbsc: centre C1A = -5.6600 27.6350
fc_cmfbsc: centre C1B = 5.6600 27.6350"

test mirror-exact "a pair mirrored exactly misses by zero" -body {
    mirror_miss $lines C1A C1B
} -result 0.0

test mirror-past-left "a left centre 0.0002 um out misses the limit" -body {
    set off [string map {-5.6600 -5.6602} $lines]
    expr {[mirror_miss $off C1A C1B] <= 0.0001}
} -result 0

test mirror-past-right "a right centre 0.0002 um out misses the limit" -body {
    set off [string map {" 5.6600" " 5.6602"} $lines]
    expr {[mirror_miss $off C1A C1B] <= 0.0001}
} -result 0

test mirror-past-height "centres 0.0002 um apart in height miss the limit" -body {
    set off [string map {"= 5.6600 27.6350" "= 5.6600 27.6352"} $lines]
    expr {[mirror_miss $off C1A C1B] <= 0.0001}
} -result 0

test mirror-one-side "a pair on one side of the axis fails" -body {
    mirror_miss [string map {" 5.6600" " -5.6600"} $lines] C1A C1B
} -returnCodes error -result "C1A at x = -5.6600 and C1B at x = -5.6600 do not lie on\
either side of the axis 0.0000"

test centre-missing "a capacitor without a centre line fails" -body {
    centre $lines C2A
} -returnCodes error -result "fc_cmfbsc prints no centre C2A line"

test centre-garbled "a centre that is not two numbers fails" -body {
    centre [string map {"-5.6600 27.6350" "-5.6600"} $lines] C1A
} -returnCodes error -result "centre of C1A is not two numbers: -5.6600"

test drc-garbled "a DRC line without a number fails" -body {
    drc_count "fc_cmfbsc: magic_drc_errors = none"
} -returnCodes error -result "DRC count 'none' is not a number"

test drc-missing "output without a DRC line fails" -body {
    drc_count "fc_cmfbsc: size = 39.640 x 31.335 um"
} -returnCodes error -result "fc_cmfbsc prints no magic_drc_errors line"

test drc-one "a count of 1 is read as 1, which the drc-zero test would fail" -body {
    drc_count "fc_cmfbsc: magic_drc_errors = 1"
} -result 1

# ----------------------------------------------------------------------------
# extraction of the cell against sizes.tcl
# ----------------------------------------------------------------------------

# Magic's extract and ext2spice in the copy's build folder. This compares devices and
# their nets only; it is no LVS, which is not run here.
proc extract {dest} {
    set dir [file join $dest build sky130 extract]
    file mkdir $dir
    set script [file join $dir extract.tcl]
    set f [open $script w]
    # ext2spice reads the .ext file from the working folder
    puts $f "cd $dir"
    puts $f "load [file join $dest build sky130 layout fc_cmfbsc.mag]"
    puts $f "extract all"
    puts $f "ext2spice lvs"
    puts $f "ext2spice -o [file join $dir fc_cmfbsc.spice]"
    puts $f "quit -noprompt"
    close $f
    lassign [run magic -dnull -noconsole -rcfile [magicrc] $script < /dev/null] code out
    set spice [file join $dir fc_cmfbsc.spice]
    if {$code != 0 || ![file exists $spice]} { error "extraction failed: $out" }
    set f [open $spice]
    set text [read $f]
    close $f
    return $text
}

source [file join $root design sky130 fc sizes.tcl]
set good_spice [extract $good]

test extract-devices "extracted devices and nets are those of sizes.tcl" -body {
    compare [expected $sizes $cell_devices] [extracted $good_spice]
} -result {{} {}}

test extract-ports "the extracted cell has the eight ports, in the port order of fc_ota" -body {
    subckt_ports $good_spice
} -result {VOUTP VOUTN VCM VCMS PHI1 PHI2 VDD VSS}

test compare-wrong-net "a device on another net is missing and extra" -body {
    set want [expected $sizes {MS1N}]
    set got  [list [signature nfet_01v8_lvt {T1A PHI1 VOUTP VSS} 1 0.15]]
    compare $want $got
} -result [list [list {nfet_01v8_lvt {T1A VOUTP} PHI2 VSS {1.000 0.150}}] \
                [list {nfet_01v8_lvt {T1A VOUTP} PHI1 VSS {1.000 0.150}}]]

test compare-swapped-plates "a capacitor with its plates swapped does not match" -body {
    set want [expected $sizes {C1A}]
    set got  [list [signature cap_mim_m3_1 {VCMS VOUTP} 7 7]]
    lindex [compare $want $got] 0
} -result {{cap_mim_m3_1 {VOUTP VCMS} {7.000 7.000}}}

test compare-source-drain "source and drain may trade places" -body {
    set want [expected $sizes {MS1N}]
    set got  [list [signature nfet_01v8_lvt {VOUTP PHI2 T1A VSS} 1 0.15]]
    compare $want $got
} -result {{} {}}

test compare-missing "a device the extraction lacks is missing" -body {
    lindex [compare [expected $sizes {MI1N MI2N}] [expected $sizes {MI1N}]] 0
} -result {{nfet_01v8 {PHI2B VSS} PHI2 VSS {1.000 0.150}}}

test extracted-garbled "an extracted size that is not a number fails" -body {
    extracted "X0 VSS PHI2 PHI2B VSS sky130_fd_pr__nfet_01v8 w=one l=0.15"
} -returnCodes error -result "nfet_01v8: size 'one' is not a number"

test subckt-missing "a netlist without the cell's .subckt line fails" -body {
    subckt_ports "* empty"
} -returnCodes error -result "no .subckt fc_cmfbsc line"

# ----------------------------------------------------------------------------
# planted faults in sizes.tcl
# ----------------------------------------------------------------------------

# patch and the refusal it must bring
set refusals {
    cap_no_w         "C1A: no w in sizes.tcl"
    switch_body_vdd  "NMOS row: bodies on several nets (VDD VSS)"
}

foreach {name message} $refusals {
    test says-deliberate-$name "$name.patch says it is a deliberate test bug" -body {
        set f [open [file join $cases $name.patch]]
        set first [gets $f]
        close $f
        string match "Deliberate test bug:*" $first
    } -result 1

    test refuses-$name "fc_cmfbsc.tcl exits non-zero on $name, with the refusal, and\
            leaves no GDS" -body {
        set dest [copy_tree $name $name]
        # a stale GDS from an earlier run must not survive the failed one
        file mkdir [file join $dest build sky130 gds]
        close [open [file join $dest build sky130 gds fc_cmfbsc.gds] w]
        lassign [generate $dest] code out
        list [expr {$code != 0}] [string match "*fc_cmfbsc: error: *$message*" $out] \
            [file exists [file join $dest build sky130 gds fc_cmfbsc.gds]]
    } -result {1 1 0}
}

cleanupTests
