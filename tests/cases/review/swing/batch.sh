#!/bin/sh
# ----------------------------------------------------------------------------
# batch.sh      testbenches of the options, two ngspice runs at a time
# ----------------------------------------------------------------------------

# usage: sh batch.sh KIT OUT_FILE OPTION... -- BENCH:CORNER...
cd "$(dirname "$0")/../../../.."
kit=$1
out=$2
shift 2
options=""
while [ "$1" != "--" ]; do options="$options $1"; shift; done
shift
for option in $options; do
  for job in "$@"; do
    if [ "$option" = base ]; then net=build/$kit/netlist; else net=build/study_swing/options/$option/netlist; fi
    echo "$kit $net $option $job"
  done
done | xargs -P 2 -L 1 tclsh tests/cases/review/swing/bench.tcl >> "$out" 2>&1
