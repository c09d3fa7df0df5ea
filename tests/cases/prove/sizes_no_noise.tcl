# ----------------------------------------------------------------------------
# sizes_no_noise.tcl  prove test input: tt figures without the noise
# ----------------------------------------------------------------------------

set sizes [dict create kit sky130 topology fc vdd 1.8]

dict set sizes predicted {
    tt {dc_gain_db 84.1 ugb_mhz 160.2 pm_deg 78.0 idd_ma 0.553 vpp_diff_v 1.16}
}
