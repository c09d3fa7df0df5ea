#!/bin/sh
# ----------------------------------------------------------------------------
# study.sh      noise options of fc_ota on sky130, end to end
# ----------------------------------------------------------------------------

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../../.." && pwd)
out=$root/build/study_noise
mkdir -p "$out"
rm -f "$out"/runs_tt.txt "$out"/runs_ss.txt "$out"/runs_ff.txt

# sizes, predictions and netlists through lubgm size and emit
sh "$here/netlist.sh" base
ROLES="nsink {l {4} gmid 7}"                       sh "$here/netlist.sh" s4g7
ROLES="nsink {l {4} gmid 6}"                       sh "$here/netlist.sh" s4g6
ROLES="nsink {l {4} gmid 4}"                       sh "$here/netlist.sh" s4g4
FOLD=0.5                                           sh "$here/netlist.sh" f05
ROLES="pair {gmid 14}"                             sh "$here/netlist.sh" p14
ROLES="nsink {l {4} gmid 4} pair {gmid 14}"        sh "$here/netlist.sh" s4g4p14
ROLES="nsink {l {4} gmid 4}" FOLD=0.5              sh "$here/netlist.sh" s4g4f05

# sink degeneration: 712 ohm under M3 and M4, 1694 ohm under MC5 (res_high_po, W 2 um)
tclsh "$here/degen.tcl" base d700     3.15 9.2
tclsh "$here/degen.tcl" s4g7 s4g7d700 3.15 9.2
DEGEN=700 tclsh "$here/predict.tcl" d700 > "$out/d700.predicted.txt"
DEGEN=700 ROLES="nsink {l {4} gmid 7}" tclsh "$here/predict.tcl" s4g7d700 > "$out/s4g7d700.predicted.txt"

# benches
sh "$here/runs.sh" tt base s4g7 s4g6 s4g4 f05 p14 s4g4p14 s4g4f05 d700 s4g7d700
sh "$here/runs.sh" ss s4g4p14 s4g4f05 s4g7d700
sh "$here/runs.sh" ff s4g4p14 s4g4f05 s4g7d700
tclsh "$here/res_noise.tcl" > "$out/res_noise.txt"
