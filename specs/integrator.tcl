# ----------------------------------------------------------------------------
# integrator.tcl  operating conditions of the first integrator's amplifier
# ----------------------------------------------------------------------------

# common-mode levels per kit: vcm is the output level the CMFB holds and vcm_in the
# input level the integrator's switches set; a kit with no entry has no design yet
#
# design targets of lubgm size: the locked rows plus margin for the corners and for
# the swing row, where the gain falls as an output nears the edge of its range;
# out_room_v is the excursion each output needs either way from VCM for the 0.5 V
# differential step
#
# kit_targets replace shared targets on one kit. On SG13G2 at 1.2 V the step's static
# error at the edge of the output range takes half the settling band at 74 dB, so the gain
# target is 76 dB. Its booster doublet lies at 1.7 times the UGB, and no point of the
# length search with that gain reaches a 60 deg phase-margin estimate. The target is
# the row's 55 deg, as the estimate read 1 to 5 deg below ngspice on the SG13G2 designs
# tried.
set spec [dict create \
    load_pf     1.0 \
    ibias_ua    20.0 \
    levels [dict create \
        sky130     [dict create vdd 1.8 vcm 1.0  vcm_in 0.5] \
        ihp-sg13g2 [dict create vdd 1.2 vcm 0.66 vcm_in 0.14] \
    ] \
    targets [dict create \
        ugb_mhz     190 \
        dc_gain_db  78 \
        pm_deg      60 \
        idd_ma      1.2 \
        out_room_v  0.25 \
    ] \
    kit_targets [dict create \
        ihp-sg13g2 [dict create dc_gain_db 76 pm_deg 55] \
    ] \
]
