# ----------------------------------------------------------------------------
# netlist.test  pins and devices of the built netlists
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# pins of each cell, in order
set pin_table {
    fc_ota    {VINP VINN VOUTP VOUTN VCM VCMS VCMC IBIAS PHI1 PHI2 VDD VSS}
    fc_inpair {VINP VINN D1 D2 TAIL}
}

proc read_netlist {kit cell} {
    global root
    set path [file join $root build $kit netlist $cell.spice]
    if {![file readable $path]} {
        error "no netlist $path (run make netlist)"
    }
    set f [open $path]
    set text [read $f]
    close $f
    # join continuation lines
    return [string map {"\n+" " "} $text]
}

# ports of the .subckt line of a cell
proc subckt_ports {text cell} {
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $line -> rest]} {
            return [regexp -all -inline {\S+} [regsub -all {\S+=\S+} $rest {}]]
        }
    }
    error "no .subckt $cell line"
}

# models of the X instances, less the local subcircuits
proc device_models {text} {
    set defined {}
    set models {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} { lappend defined $name }
    }
    foreach line [split $text \n] {
        if {[regexp {^[Xx]} $line]} {
            set words [regexp -all -inline {\S+} [regsub -all {\S+\s*=\s*('[^']*'|\S+)} $line {}]]
            set model [lindex $words end]
            if {$model ni $defined} { lappend models $model }
        } elseif {[regexp {^[MmCcRrDdQqEeGgFfHhVvIiLlBb]} $line]} {
            lappend models "element:[string index $line 0]"
        }
    }
    return [lsort -unique $models]
}

# devices of each kit
set kit_devices {
    sky130     {sky130_fd_pr__*}
    ihp-sg13g2 {sg13_lv_* cap_cmim}
}

proc kit_match {patterns model} {
    foreach p $patterns {
        if {[string match $p $model]} { return 1 }
    }
    return 0
}

foreach {kit patterns} $kit_devices {
    foreach {cell pins} $pin_table {
        test subckt-$kit-$cell "the .subckt line of $cell on $kit equals the pin table" -body {
            subckt_ports [read_netlist $kit $cell] $cell
        } -result $pins
    }

    test devices-only-$kit "the $kit fc_ota netlist names only $kit devices" -body {
        set bad {}
        foreach m [device_models [read_netlist $kit fc_ota]] {
            if {![kit_match $patterns $m]} { lappend bad $m }
        }
        set bad
    } -result {}

    test no-ideal-elements-$kit "the $kit fc_ota netlist holds no primitive (ideal) element" -body {
        set bad {}
        foreach m [device_models [read_netlist $kit fc_ota]] {
            if {[string match element:* $m]} { lappend bad $m }
        }
        set bad
    } -result {}
}

# the same pins in the same order on both kits
foreach cell [dict keys $pin_table] {
    test same-subckt-$cell "the .subckt lines of $cell on both kits are equal" -body {
        set lines {}
        foreach kit [dict keys $kit_devices] {
            set text [read_netlist $kit $cell]
            lappend lines [regexp -line -inline -nocase "^\\.subckt\\s+$cell\\s.*$" $text]
        }
        expr {[lindex $lines 0] eq [lindex $lines 1] && [lindex $lines 0] ne ""}
    } -result 1
}

test subckt-ports-garbled {a netlist without the .subckt line fails} -body {
    subckt_ports "* nothing here\nXM1 a b c d sky130_fd_pr__nfet_01v8 L=1 W=1" fc_ota
} -returnCodes error -result {no .subckt fc_ota line}

test devices-other-kit {a device of another kit is reported} -body {
    device_models ".subckt fc_ota A B\nXM1 a b c d sg13_lv_nmos w=1u l=1u\n.ends"
} -result {sg13_lv_nmos}

cleanupTests
