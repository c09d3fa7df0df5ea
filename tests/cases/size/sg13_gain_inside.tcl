# ----------------------------------------------------------------------------
# sg13_gain_inside.tcl  SG13G2 gain target of 76.09 dB, for tests/size.test
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. .. .. specs integrator.tcl]
dict set spec kit_targets ihp-sg13g2 dc_gain_db 76.09
