# ----------------------------------------------------------------------------
# wiring_none_ihp-sg13g2.tcl  no wiring allowance on ihp-sg13g2, for tests/size.test
# ----------------------------------------------------------------------------

# Written by hand: every node of fc_ota at 0 fF, so that the units tests size without
# a wiring estimate.
set wiring [dict create kit ihp-sg13g2 made none nodes {
    X1      0
    Y1      0
    G5      0
    VOUT    0
    TAIL    0
}]
