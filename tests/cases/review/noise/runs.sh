#!/bin/sh
# ----------------------------------------------------------------------------
# runs.sh       benches of the options, two ngspice runs at a time
# ----------------------------------------------------------------------------

# sh runs.sh CORNER OPTION...: op, noise, ac, step and swing of each option into
# build/study_noise/runs_CORNER.txt
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../../.." && pwd)
corner=$1
shift
for name in "$@"; do
    for bench in op noise ac step swing; do
        echo "$name $bench"
    done
done | xargs -P 2 -n 2 sh -c 'tclsh "$0"/sim.tcl "$1" '"$corner"' "$2" || echo "$1 '"$corner"' $2 failed"' "$here" \
    >> "$root/build/study_noise/runs_$corner.txt"
