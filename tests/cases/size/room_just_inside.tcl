# ----------------------------------------------------------------------------
# room_just_inside.tcl  the specification with out_room_v 0.353, for tests/size.test
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. .. .. specs integrator.tcl]
dict set spec targets out_room_v 0.353
