# ----------------------------------------------------------------------------
# integrator.tcl  operating conditions of the first integrator's amplifier
# ----------------------------------------------------------------------------

# levels: vcm the output level the CMFB holds, vcm_in the input level the integrator's
# switches set
#
# vcm on SKY130: 0.95 V, which passes output room from below VCM, widened by the booster's
# low VGS, to above it, which a supply 10 % low narrows
#
# targets: the locked rows with margin for the corners and for the swing row, where the
# gain falls as an output nears the edge of its range
#
# out_room_v: excursion of each output from VCM for the 0.5 V differential step
#
# cs_pf: sampling capacitor Cs of the first integrator, equal to Ci (reference thesis,
# Figure 5-3), the capacitor of the kT/C testbench's hand figure
#
# kit_targets on SG13G2 at 1.2 V: 76 dB, as the step's static error at the edge of the
# output range takes half the settling band at 74 dB, and the row's 55 deg, as no length
# with that gain reaches a 60 deg estimate and the estimate reads low against ngspice.
set spec [dict create \
    load_pf     1.0 \
    cs_pf       1.0 \
    ibias_ua    20.0 \
    levels [dict create \
        sky130     [dict create vdd 1.8 vcm 0.95 vcm_in 0.5] \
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
