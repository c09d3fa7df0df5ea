# ----------------------------------------------------------------------------
# wiring_no_node.tcl  wiring allowance without the X1 node, for tests/size.test
# ----------------------------------------------------------------------------

set wiring [dict create kit ihp-sg13g2 made estimate nodes {
    Y1      146.0
    G5       23.5
    VOUT     72.4
    TAIL    164.7
}]
