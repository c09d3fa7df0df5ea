# ----------------------------------------------------------------------------
# sg13_cell.tcl   a two-device SG13G2 cell for tests/emit_sg13.test
# ----------------------------------------------------------------------------

set sizes [dict create kit ihp-sg13g2 topology test vdd 1.2]
dict set sizes cells sg13_cell {
    ports {IN OUT VSS}
    devices {
        MN1 {model sg13_lv_nmos d OUT g IN s VSS b VSS w 10 l 0.5 nf 2}
        MP1 {model sg13_lv_pmos d OUT g IN s VSS b VSS w 4 l 0.13 nf 1 mult 2}
        C1  {model cap_cmim c0 OUT c1 VSS w 7 l 7}
    }
}
