# ----------------------------------------------------------------------------
# wiring_garbled.tcl  wiring allowance cut off mid-dict, for tests/size.test
# ----------------------------------------------------------------------------

set wiring [dict create kit ihp-sg13g2 made estimate nodes {
    X1       52.5
    Y1      146.0
