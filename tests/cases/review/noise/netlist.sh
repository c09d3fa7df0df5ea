#!/bin/sh
# ----------------------------------------------------------------------------
# netlist.sh    sizes, schematics and netlist of one option
# ----------------------------------------------------------------------------

# sh netlist.sh NAME, with ROLES, FOLD, UGB as predict.tcl reads them
set -e
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../../.." && pwd)
name=$1
work=$root/build/study_noise/$name
cd "$root"

# sizes and prediction
tclsh "$here/predict.tcl" "$name" > "$work.predicted.txt" 2>&1 || { cat "$work.predicted.txt"; exit 1; }

# schematics
bin/lubgm emit --kit sky130 --sizes "$work/sizes.tcl" --out "$work/design" > /dev/null

# netlist, as the Makefile's netlist_kit draws it
mkdir -p "$work/netlist"
for cell in fc_inpair fc_ota; do
    xschem -n -s -q -x --rcfile "$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc" \
        --tcl "set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$work/design" \
        -o "$work/netlist" -N $cell.spice "$work/design/$cell.sch" > "$work/netlist/$cell.xschem.log" 2>&1
    test -s "$work/netlist/$cell.spice"
done
cp build/sky130/netlist/levels.spice build/sky130/netlist/switches.spice "$work/netlist/"
echo "netlist of $name in $work/netlist"
