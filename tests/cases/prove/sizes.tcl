# ----------------------------------------------------------------------------
# sizes.tcl     predicted figures of fc_ota on SKY130 for the prove tests
# ----------------------------------------------------------------------------

# Only the keys prove reads: the kit and the predicted figures at tt.
set sizes [dict create kit sky130 topology fc vdd 1.8]

dict set sizes predicted {
    tt {dc_gain_db 84.1 ugb_mhz 160.2 pm_deg 78.0 idd_ma 0.553 vn_1mhz_nv 22.4 vpp_diff_v 1.16}
}
