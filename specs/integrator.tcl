# ----------------------------------------------------------------------------
# integrator.tcl  operating conditions of the first integrator's amplifier
# ----------------------------------------------------------------------------

# common-mode levels per kit: vcm is the output level the CMFB holds and vcm_in the
# input level the integrator's switches set; a kit with no entry has no design yet
set spec [dict create \
    load_pf 1.0 \
    ibias_ua 20.0 \
    levels [dict create \
        sky130 [dict create vdd 1.8 vcm 1.0 vcm_in 0.5] \
    ] \
]
