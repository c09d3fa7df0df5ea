# ----------------------------------------------------------------------------
# fine.tcl      one gm/ID table on a fine VDS grid
# ----------------------------------------------------------------------------

# tclsh fine.tcl KIT CORNER DEVICE VDS_FROM VDS_TO VDS_STEP WORK OUT
# The kit's own characterisation (lib/lubgm/char.tcl) with its VDS grid replaced by
# VDS_FROM to VDS_TO in steps of VDS_STEP; the table goes to OUT. Study input of "gm/ID
# tables: characterisation, lookup and check", section 2.1; not run by make or CI. The
# study ran, for each device at tt (1.8 V for SKY130, 1.2 V for SG13G2):
#   tclsh fine.tcl sky130 tt nfet_01v8 0.05 1.8 0.0125 build/study/work12 \
#       build/study/f12_sky130_tt_nfet_01v8.tsv
set root [file normalize [file join [file dirname [info script]] .. .. .. ..]]
lappend auto_path [file join $root lib]
package require lubgm
set ::lubgm::root $root
lassign $argv kitname corner device from to step work out
set grid {}
for {set v $from} {$v <= $to + 1e-9} {set v [expr {$v + $step}]} {
    lappend grid [format %.3f $v]
}
rename lubgm::kit::load lubgm::kit::load_file
proc lubgm::kit::load {name} {
    set kit [lubgm::kit::load_file $name]
    dict set kit char vds $::grid
    return $kit
}
set kit [lubgm::kit::load $kitname]
set dir [file join $work $kitname $corner $device]
file delete -force $dir
lubgm::char::ngspice $kit $dir dense [lubgm::char::dense_deck $kitname $corner $device]
set rows [lubgm::char::resample $kitname $device $dir]
lubgm::lut::write $out "fine VDS study table, $kitname $corner" \
    [lubgm::char::header $kitname $corner $device] \
    $lubgm::lut::columns $lubgm::lut::units $rows
puts "$kitname $corner $device: [llength $rows] rows, [llength $grid] VDS values"
