# ----------------------------------------------------------------------------
# layout_top.test  top cell fc_ota from layout/fc_top.tcl
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests layout_top]
file delete -force $work
file mkdir $work

set pin_order {VINP VINN VOUTP VOUTN VCM VCMS VCMC IBIAS PHI1 PHI2 VDD VSS}
set mirrored  {X1 X2 Y1 Y2 G5 G6 VOUTN VOUTP VINP VINN CA CB}

# copy of the files make layout and the generator read, in a folder of its own
proc copy_tree {name} {
    global root work
    set dest [file join $work $name]
    file mkdir [file join $dest design sky130 fc]
    file copy [file join $root Makefile] [file join $root layout] $dest
    file copy [file join $root design sky130 fc sizes.tcl] [file join $dest design sky130 fc]
    return $dest
}

# one command in a copy: {exit code, output}
proc run {dest args} {
    set here [pwd]
    cd $dest
    set status [catch {exec {*}$args 2>@1} out opts]
    cd $here
    regsub {\nchild process exited abnormally$} $out {} out
    set code 0
    if {$status} {
        set error_code [dict get $opts -errorcode]
        if {[lindex $error_code 0] ne "CHILDSTATUS"} { error "$args did not run: $out" }
        set code [lindex $error_code 2]
    }
    return [list $code $out]
}

proc top_cell {dest} {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    return [run $dest magic -dnull -noconsole -rcfile $rc layout/fc_top.tcl < /dev/null]
}

# ----------------------------------------------------------------------------
# readers of the generator's lines and of the top .mag
# ----------------------------------------------------------------------------

proc drc_count {out} {
    if {![regexp -line {^fc_ota: magic_drc_errors = (.*)$} $out -> n]} {
        error "fc_ota prints no magic_drc_errors line"
    }
    if {![string is integer -strict $n]} { error "fc_ota: DRC count '$n' is not a number" }
    return $n
}

# a count line "fc_ota: WHAT = N", N a whole number
proc count_line {out what} {
    if {![regexp -line "^fc_ota: $what = (.*)\$" $out -> n]} {
        error "fc_ota prints no $what line"
    }
    if {![string is integer -strict $n]} { error "fc_ota: $what '$n' is not a number" }
    return $n
}

# devices found by the extraction check: name -> units, dummies left out
proc extracted {out} {
    set found [dict create]
    foreach {- name n} [regexp -all -inline -line {^fc_ota: extracted (\S+) = (.*) units$} $out] {
        if {![string is integer -strict $n] || $n < 1} {
            error "fc_ota: extracted $name '$n' is not a positive number"
        }
        if {$name ne "dummy"} { dict set found $name $n }
    }
    return $found
}

# devices of sizes.tcl that the top cell holds: the input pair's, and the rest of fc_ota's
proc sizes_devices {path} {
    source $path
    set names [dict keys [dict get $sizes cells fc_inpair devices]]
    dict for {name device} [dict get $sizes cells fc_ota devices] {
        if {![dict exists $device cell]} { lappend names $name }
    }
    return [lsort $names]
}

proc mismatches {out} {
    if {![regexp -line {^fc_ota: extract_mismatches = (.*)$} $out -> n]} {
        error "fc_ota prints no extract_mismatches line"
    }
    if {![string is integer -strict $n]} { error "fc_ota: mismatch count '$n' is not a number" }
    return $n
}

proc outline {out} {
    if {![regexp -line {^fc_ota: outline = (\S+) (\S+) (\S+) (\S+)$} $out -> x0 y0 x1 y1]} {
        error "fc_ota prints no outline"
    }
    foreach v [list $x0 $y0 $x1 $y1] {
        if {![string is double -strict $v]} { error "fc_ota: outline '$x0 $y0 $x1 $y1' is garbled" }
    }
    return [list $x0 $y0 $x1 $y1]
}

# axis and each placed cell's box
proc placement {out} {
    if {![regexp -line {^fc_ota: axis = (\S+)$} $out -> axis]} { error "fc_ota prints no axis" }
    set boxes [dict create]
    foreach {- cell x0 y0 x1 y1} [regexp -all -inline -line \
            {^fc_ota: place (\S+) = (\S+) (\S+) (\S+) (\S+)$} $out] {
        dict set boxes $cell [list $x0 $y0 $x1 $y1]
    }
    if {[dict size $boxes] == 0} { error "fc_ota prints no placed cell" }
    return [list $axis $boxes]
}

# CMFB column axis and each column cell's box
proc column_placement {out} {
    if {![regexp -line {^fc_ota: column axis = (\S+)$} $out -> axis]} {
        error "fc_ota prints no column axis"
    }
    set boxes [dict create]
    foreach {- cell x0 y0 x1 y1} [regexp -all -inline -line \
            {^fc_ota: column (\S+) = (\S+) (\S+) (\S+) (\S+)$} $out] {
        dict set boxes $cell [list $x0 $y0 $x1 $y1]
    }
    if {[dict size $boxes] == 0} { error "fc_ota prints no column cell" }
    return [list $axis $boxes]
}

# cells whose left and right edges are not mirror images about the axis (1 nm)
proc unmirrored {axis boxes} {
    set off {}
    dict for {cell box} $boxes {
        lassign $box x0 - x1 -
        if {abs($x0 + $x1 - 2 * $axis) > 0.001} { lappend off $cell }
    }
    return $off
}

# route lengths of a mirrored pair, printed as one line
proc lengths {out a b} {
    if {![regexp -line "^fc_ota: route $a $b = (\\S+) (\\S+) um$" $out -> la lb]} {
        error "fc_ota prints no route lengths of $a and $b"
    }
    return [list $la $lb]
}

# pairs whose two lengths differ by more than 1 nm
proc unequal {pairs} {
    set off {}
    foreach {name la lb} $pairs {
        if {abs($la - $lb) > 0.001} { lappend off $name }
    }
    return $off
}

# port labels of a .mag: name -> {layer x0 y0 x1 y1 index}, in um
proc mag_ports {path} {
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    set ports [dict create]
    for {set i 0} {$i < [llength $lines] - 1} {incr i} {
        set line [lindex $lines $i]
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line \
                -> layer a b c d name] &&
            [regexp {^port (\d+) } [lindex $lines [expr {$i + 1}]] -> index]} {
            dict set ports $name [list $layer [expr {$a * 0.005}] [expr {$b * 0.005}] \
                [expr {$c * 0.005}] [expr {$d * 0.005}] $index]
        }
    }
    return $ports
}

# edge of the outline a label touches, or empty
proc edge_of {label outline} {
    lassign $label - x0 y0 x1 y1
    lassign $outline ox0 oy0 ox1 oy1
    foreach {edge hit} [list left [expr {abs($x0 - $ox0) < 1e-6}] \
                             top [expr {abs($y1 - $oy1) < 1e-6}] \
                             right [expr {abs($x1 - $ox1) < 1e-6}] \
                             bottom [expr {abs($y0 - $oy0) < 1e-6}]] {
        if {$hit} { return $edge }
    }
    return ""
}

# place along a clockwise walk from the lower left corner: left edge up, top edge
# right, right edge down, bottom edge left
proc walk {label outline} {
    lassign $label - x0 y0 x1 y1
    lassign $outline ox0 oy0 ox1 oy1
    set w [expr {$ox1 - $ox0}]
    set h [expr {$oy1 - $oy0}]
    set x [expr {($x0 + $x1) / 2.0 - $ox0}]
    set y [expr {($y0 + $y1) / 2.0 - $oy0}]
    switch -- [edge_of $label $outline] {
        left   { return $y }
        top    { return [expr {$h + $x}] }
        right  { return [expr {$h + $w + $h - $y}] }
        bottom { return [expr {2 * $h + $w + $w - $x}] }
    }
    error "label [lindex $label 0] is off the outline"
}

# problems of the ports against the pin order: a port missing, off metal3, off the
# outline, with the wrong index, or out of order round the outline
proc port_problems {ports outline pin_order} {
    set problems {}
    set index 1
    foreach name $pin_order {
        if {![dict exists $ports $name]} {
            lappend problems "$name: no port label"
        } else {
            set label [dict get $ports $name]
            if {[lindex $label 0] ne "metal3"} { lappend problems "$name: on [lindex $label 0]" }
            if {[edge_of [concat $name [lrange $label 1 4]] $outline] eq ""} {
                lappend problems "$name: off the outline"
            }
            if {[lindex $label 5] != $index} {
                lappend problems "$name: port index [lindex $label 5], not $index"
            }
        }
        incr index
    }
    if {[llength $problems]} { return $problems }

    set order {}
    foreach name $pin_order {
        lappend order [list $name [walk [concat $name [lrange [dict get $ports $name] 1 4]] $outline]]
    }
    set walked [lmap p [lsort -real -index 1 $order] { lindex $p 0 }]
    set n [llength $pin_order]
    for {set k 0} {$k < $n} {incr k} {
        set turned [concat [lrange $walked $k end] [lrange $walked 0 [expr {$k - 1}]]]
        if {$turned eq $pin_order || [lreverse $turned] eq $pin_order} { return {} }
    }
    return [list "ports round the outline read $walked"]
}

# ----------------------------------------------------------------------------
# the committed design
# ----------------------------------------------------------------------------

set good [copy_tree good]
lassign [run $good make layout] make_code make_out
lassign [top_cell $good] good_code good_out
set f [open [file join $work good.log] w]
puts $f $make_out
puts $f $good_out
close $f
set mag [file join $good build sky130 layout fc_ota.mag]

test top-runs "make layout and fc_top.tcl exit 0 on the committed sizes" -body {
    list $make_code $good_code
} -result {0 0}

test top-drc "fc_ota prints its DRC count, a number, and it is zero" -body {
    drc_count $good_out
} -result 0

test top-files "fc_ota leaves its .mag and GDS" -body {
    expr {[file size [file join $good build sky130 gds fc_ota.gds]] > 0 && [file size $mag] > 0}
} -result 1

test top-ports "every port is labelled on metal3 at the outline, in pin order round it" -body {
    port_problems [mag_ports $mag] [outline $good_out] $pin_order
} -result {}

test top-mirror "the five group cells and fc_cmfbsc are centred on the axis" -body {
    lassign [placement $good_out] axis boxes
    list [lsort [dict keys $boxes]] [unmirrored $axis $boxes]
} -result {{fc_cmfbsc fc_inpair fc_ncascode fc_nsink fc_pcascode fc_psource} {}}

test top-column "fc_cmfbn and fc_cmfbp are centred on the column axis" -body {
    lassign [column_placement $good_out] axis boxes
    list [lsort [dict keys $boxes]] [unmirrored $axis $boxes]
} -result {{fc_cmfbn fc_cmfbp} {}}

test top-caps "no route of the top cell lies over the capacitors" -body {
    count_line $good_out "routes over capacitors"
} -result 0

test top-lengths "mirrored routes and the input routes have equal lengths" -body {
    set pairs {}
    foreach {a b} $mirrored { lappend pairs $a {*}[lengths $good_out $a $b] }
    unequal $pairs
} -result {}

test top-extract "extraction finds every drawn device on its nets of sizes.tcl" -body {
    mismatches $good_out
} -result 0

test top-extract-all "every device of sizes.tcl is expected and extracted" -body {
    set want [sizes_devices [file join $good design sky130 fc sizes.tcl]]
    list [expr {[count_line $good_out "expected devices"] == [llength $want]}] \
        [expr {[lsort [dict keys [extracted $good_out]]] eq $want}]
} -result {1 1}

# ----------------------------------------------------------------------------
# the checks themselves
# ----------------------------------------------------------------------------

test drc-garbled "a DRC line without a number fails" -body {
    drc_count "fc_ota: magic_drc_errors = none"
} -returnCodes error -result "fc_ota: DRC count 'none' is not a number"

test drc-missing "output without a DRC line fails" -body {
    drc_count "fc_ota: size = 187.050 x 120.690 um"
} -returnCodes error -result "fc_ota prints no magic_drc_errors line"

test extract-missing "output without the extraction line fails" -body {
    mismatches "fc_ota: magic_drc_errors = 0"
} -returnCodes error -result "fc_ota prints no extract_mismatches line"

test count-garbled "a count line without a number fails" -body {
    count_line "fc_ota: routes over capacitors = some" "routes over capacitors"
} -returnCodes error -result "fc_ota: routes over capacitors 'some' is not a number"

test count-missing "output without the count line fails" -body {
    count_line "fc_ota: magic_drc_errors = 0" "routes over capacitors"
} -returnCodes error -result "fc_ota prints no routes over capacitors line"

test extracted-garbled "an extracted line without a unit count fails" -body {
    extracted "fc_ota: extracted MC1 = many units"
} -returnCodes error -result "fc_ota: extracted MC1 'many' is not a positive number"

test extracted-zero "an extracted line of no units fails" -body {
    extracted "fc_ota: extracted MC1 = 0 units"
} -returnCodes error -result "fc_ota: extracted MC1 '0' is not a positive number"

test extracted-dummy "dummies are not counted as devices" -body {
    extracted "fc_ota: extracted MC1 = 28 units\nfc_ota: extracted dummy = 90 units"
} -result {MC1 28}

test column-missing "output without a column axis fails" -body {
    column_placement "fc_ota: column fc_cmfbn = 0 0 1 1"
} -returnCodes error -result "fc_ota prints no column axis"

test outline-garbled "a garbled outline fails" -body {
    outline "fc_ota: outline = 0 0 wide 120"
} -returnCodes error -result "fc_ota: outline '0 0 wide 120' is garbled"

test mirror-left "a cell 2 nm left of the axis is caught" -body {
    unmirrored 10.0 {a {1.000 0 19.000 1} b {0.998 0 18.998 1}}
} -result b

test mirror-right "a cell 2 nm right of the axis is caught" -body {
    unmirrored 10.0 {a {1.002 0 19.002 1} b {1.000 0 19.000 1}}
} -result a

test mirror-limit "a cell within 1 nm of the axis passes" -body {
    unmirrored 10.0 {a {1.0005 0 19.000 1}}
} -result {}

test lengths-unequal "unequal lengths fail in both orders" -body {
    unequal {X1 10.000 10.002 Y1 10.002 10.000 G5 5.000 5.000}
} -result {X1 Y1}

test lengths-missing "a pair without a length line fails" -body {
    lengths "fc_ota: route X1 X2 = 1.000 1.000 um" Y1 Y2
} -returnCodes error -result "fc_ota prints no route lengths of Y1 and Y2"

set small_outline {0 0 10 10}
set small_order {A B C D}
proc small_ports {args} {
    set ports [dict create \
        A {metal3 0 2 0.5 2.5 1} B {metal3 0 7 0.5 7.5 2} \
        C {metal3 9.5 5 10 5.5 3} D {metal3 4 0 4.5 0.5 4}]
    foreach {name label} $args { dict set ports $name $label }
    return $ports
}

test ports-small "four ports in order round a small outline pass" -body {
    port_problems [small_ports] $small_outline $small_order
} -result {}

test ports-swapped "two ports swapped round the outline fail" -body {
    port_problems [small_ports A {metal3 0 7 0.5 7.5 1} B {metal3 0 2 0.5 2.5 2}] \
        $small_outline $small_order
} -result {{ports round the outline read B A C D}}

test ports-inside "a port 0.1 um inside the outline fails" -body {
    port_problems [small_ports C {metal3 9.4 5 9.9 5.5 3}] $small_outline $small_order
} -result {{C: off the outline}}

test ports-layer "a port on metal2 fails" -body {
    port_problems [small_ports D {metal2 4 0 4.5 0.5 4}] $small_outline $small_order
} -result {{D: on metal2}}

test ports-missing "a missing port fails" -body {
    port_problems [dict remove [small_ports] B] $small_outline $small_order
} -result {{B: no port label}}

test ports-index "a port with the wrong index fails" -body {
    port_problems [small_ports A {metal3 0 2 0.5 2.5 5}] $small_outline $small_order
} -result {{A: port index 5, not 1}}

# ----------------------------------------------------------------------------
# faults
# ----------------------------------------------------------------------------

# a copy with the group cells of the good run, for the generator alone
proc copy_built {name} {
    global good
    set dest [copy_tree $name]
    file mkdir [file join $dest build sky130]
    foreach dir {layout gds} {
        file copy [file join $good build sky130 $dir] [file join $dest build sky130]
    }
    file delete [file join $dest build sky130 layout fc_ota.mag] \
        [file join $dest build sky130 gds fc_ota.gds]
    return $dest
}

test refuses-missing-cell "fc_top.tcl fails without fc_nsink.mag and leaves no GDS" -body {
    set dest [copy_built missing_cell]
    file delete [file join $dest build sky130 layout fc_nsink.mag]
    close [open [file join $dest build sky130 gds fc_ota.gds] w]
    lassign [top_cell $dest] code out
    list [expr {$code != 0}] [string match "*fc_ota: error: fc_nsink.mag is missing*" $out] \
        [file exists [file join $dest build sky130 gds fc_ota.gds]]
} -result {1 1 0}

set patch [file join $root tests cases layout top_x1_open.patch]

test says-deliberate-top-x1-open "top_x1_open.patch says it is a deliberate test bug" -body {
    set f [open $patch]
    set first [gets $f]
    close $f
    string match "Deliberate test bug:*" $first
} -result 1

test finds-top-x1-open "the extraction check reports X1 and X2 open without their gap route" -body {
    set dest [copy_built top_x1_open]
    lassign [run $dest patch -p1 --silent -i $patch] patched out
    if {$patched} { error "top_x1_open.patch does not apply: $out" }
    lassign [top_cell $dest] code out
    list $code [expr {[mismatches $out] > 0}] \
        [regexp -line {^fc_ota: extract: open: X1 } $out] \
        [regexp -line {^fc_ota: extract: open: X2 } $out]
} -result {0 1 1 1}

set patch [file join $root tests cases layout top_cb_open.patch]

test says-deliberate-top-cb-open "top_cb_open.patch says it is a deliberate test bug" -body {
    set f [open $patch]
    set first [gets $f]
    close $f
    string match "Deliberate test bug:*" $first
} -result 1

test finds-top-cb-open "the extraction check reports CB open without its column route" -body {
    set dest [copy_built top_cb_open]
    lassign [run $dest patch -p1 --silent -i $patch] patched out
    if {$patched} { error "top_cb_open.patch does not apply: $out" }
    lassign [top_cell $dest] code out
    list $code [expr {[mismatches $out] > 0}] [regexp -line {^fc_ota: extract: open: CB } $out] \
        [regexp -line {^fc_ota: extract: open: CA } $out]
} -result {0 1 1 0}

# the fault without gain enhancement: no net G6, and MGL6 parallel to MGL5
test draws-gain-enhancement-removed "the top cell follows the netlist of the fault gain_enhancement_removed" -body {
    set dest [copy_tree gain_removed]
    set fault [file join $root tests faults gain_enhancement_removed.patch]
    lassign [run $dest patch -p1 --silent -i $fault] patched out
    if {$patched} { error "gain_enhancement_removed.patch does not apply: $out" }
    lassign [run $dest make layout] code out
    list $code [drc_count $out] [mismatches $out] \
        [regexp -line {^fc_ota: G6 is no net of sizes.tcl} $out]
} -result {0 0 0 1}

cleanupTests
