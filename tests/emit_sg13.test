# ----------------------------------------------------------------------------
# emit_sg13.test  schematic and netlist of an SG13G2 cell
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require lubgm

set out [file join $root build tests emit_sg13]
file delete -force $out
file mkdir [file join $out net]
set rc [lubgm::kit::expand [dict get [lubgm::kit::load ihp-sg13g2] xschemrc]]

exec tclsh [file join $root bin lubgm] emit --kit ihp-sg13g2 \
    --sizes [file join $root tests cases emit sg13_cell.tcl] --out $out
set home [file join $out home]
file mkdir [file join $home .xschem]
set env(HOME) $home
exec xschem -n -s -q -x --rcfile $rc \
    --tcl "set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$out" \
    -o [file join $out net] -N sg13_cell.spice [file join $out sg13_cell.sch] 2>@1
set f [open [file join $out net sg13_cell.spice]]
set netlist [read $f]
close $f

test sg13-subckt {the .subckt line keeps the port order of sizes.tcl} -body {
    regexp -line -inline {^\.subckt .*$} $netlist
} -result {{.subckt sg13_cell IN OUT VSS}}

test sg13-mos {transistors carry the kit's w, l in um, ng and m} -body {
    regexp -all -line -inline {^XM.*$} $netlist
} -result {{XMN1 OUT IN VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2 m=1} {XMP1 OUT IN VSS VSS sg13_lv_pmos w=4u l=0.13u ng=1 m=2}}

test sg13-cap {the MIM capacitor carries w and l in metres} -body {
    regexp -line -inline {^XC1.*$} $netlist
} -result {{XC1 OUT VSS cap_cmim w=7e-6 l=7e-6 m=1}}

test sg13-only {the netlist names no model of another kit} -body {
    regexp {sky130} $netlist
} -result 0

test unknown-model {a model the kit lacks is refused} -body {
    lubgm::emit::kit_symbol ihp-sg13g2 nfet_01v8
} -returnCodes error -result {lubgm: kit ihp-sg13g2 has no symbol for model nfet_01v8}

cleanupTests
