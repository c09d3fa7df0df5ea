# ----------------------------------------------------------------------------
# ratio_tolerance_tiny.tcl  the specification with a 0.001 % ratio tolerance
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. .. .. specs integrator.tcl]
dict set spec ratio_tolerance_pct 0.001
