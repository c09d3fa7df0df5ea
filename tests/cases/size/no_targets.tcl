# ----------------------------------------------------------------------------
# no_targets.tcl  specification without design targets, for tests/size.test
# ----------------------------------------------------------------------------

set spec [dict create load_pf 1.0 ibias_ua 20.0 levels [dict create sky130 [dict create vdd 1.8 vcm 1.0 vcm_in 0.5]]]
