# ----------------------------------------------------------------------------
# wiring_not_number.tcl  wiring allowance with a word for a value, for tests/size.test
# ----------------------------------------------------------------------------

set wiring [dict create kit ihp-sg13g2 made estimate nodes {
    X1       52.5
    Y1      146.0
    G5       many
    VOUT     72.4
    TAIL    164.7
}]
