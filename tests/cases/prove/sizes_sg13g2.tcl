# ----------------------------------------------------------------------------
# sizes_sg13g2.tcl  prove test input: tt figures of fc_ota on SG13G2
# ----------------------------------------------------------------------------

set sizes [dict create kit ihp-sg13g2 topology fc vdd 1.2]

dict set sizes predicted {
    tt {dc_gain_db 77.06 ugb_mhz 193.4 pm_deg 57.7 idd_ma 0.8691 vn_1mhz_nv 9.12 vpp_diff_v 1.022}
}
