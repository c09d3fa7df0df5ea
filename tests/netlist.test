# The built SKY130 netlists: the .subckt line of each cell equals its pin table
# (design review O2), and the netlist names only SKY130 devices and the project's own cells
# (design review O1). Needs `make netlist` first; a missing netlist fails.
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# The pin tables of architecture section 2.3.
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

# The ports of the .subckt line of CELL in a netlist.
proc subckt_ports {text cell} {
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $line -> rest]} {
            return [regexp -all -inline {\S+} [regsub -all {\S+=\S+} $rest {}]]
        }
    }
    error "no .subckt $cell line"
}

# Model names of every X instance, less the subcircuits defined in the same netlist.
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

foreach {cell pins} $pin_table {
    test subckt-$cell "the .subckt line of $cell on sky130 equals the pin table" -body {
        subckt_ports [read_netlist sky130 $cell] $cell
    } -result $pins
}

test sky130-devices-only {the sky130 fc_ota netlist names only sky130_fd_pr devices} -body {
    set bad {}
    foreach m [device_models [read_netlist sky130 fc_ota]] {
        if {![string match sky130_fd_pr__* $m]} { lappend bad $m }
    }
    set bad
} -result {}

test no-ideal-elements {the sky130 fc_ota netlist holds no primitive (ideal) element} -body {
    set bad {}
    foreach m [device_models [read_netlist sky130 fc_ota]] {
        if {[string match element:* $m]} { lappend bad $m }
    }
    set bad
} -result {}

test subckt-ports-garbled {a netlist without the .subckt line fails} -body {
    subckt_ports "* nothing here\nXM1 a b c d sky130_fd_pr__nfet_01v8 L=1 W=1" fc_ota
} -returnCodes error -result {no .subckt fc_ota line}

test devices-other-kit {a device of another kit is reported} -body {
    device_models ".subckt fc_ota A B\nXM1 a b c d sg13_lv_nmos w=1u l=1u\n.ends"
} -result {sg13_lv_nmos}

cleanupTests
