# ----------------------------------------------------------------------------
# gain_unreachable.tcl  the specification with dc_gain_db 120, for tests/size.test
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. .. .. specs integrator.tcl]
dict set spec targets dc_gain_db 120
