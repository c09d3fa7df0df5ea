#!/bin/bash
# ----------------------------------------------------------------------------
# trade.sh      one SG13G2 fc design through ac and step
# ----------------------------------------------------------------------------

# trade.sh LP LC: sizes (trade.tcl), schematic, netlist into build/ihp-sg13g2/netlist,
# then the ac and step benches at CORNER (tt by default) by signoff sim. It overwrites the
# SG13G2 netlist: `make netlist` restores the committed design's.
set -e
cd "$(dirname "$0")/../../../.."
work=build/sg13_trade
tclsh tests/cases/review/sg13_study/trade.tcl "$1" "$2" $work/sizes.tcl
bin/lubgm emit --kit ihp-sg13g2 --sizes $work/sizes.tcl --out $work/sch > /dev/null
for c in fc_inpair fc_ota; do
    xschem -n -s -q -x --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc \
        --tcl "set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(pwd)/$work/sch" \
        -o build/ihp-sg13g2/netlist -N $c.spice $work/sch/$c.sch > /dev/null 2>&1
done
for b in ac step; do
    signoff sim signoff/fc_ota_sg13g2.toml $b --corner ${CORNER:-tt} --schematic 2>&1 \
        | grep "^$b ${CORNER:-tt}:"
done
