# The specification dict of the proof block: the amplifier of the first integrator of the
# fifth-order modulator (reference thesis, Figure 5-3). The limits themselves are locked in
# signoff/NAME.limits.toml; this file holds the operating conditions that sizing, the
# benches and the datasheet share, so that none of them assumes its own levels.
#
# Common-mode levels per kit (second review of the plan, case 2): VCM is the output common
# mode the CMFB holds, VCM_IN the input common mode the integrator's switches set. They are
# chosen from the headroom of the chosen circuit (docs/fc_ota_sky130.md, "Levels"); a kit
# whose circuit is not designed yet has no entry, and asking for it is an error.

set spec [dict create \
    load_pf 1.0 \
    ibias_ua 20.0 \
    levels [dict create \
        sky130 [dict create vdd 1.8 vcm 1.0 vcm_in 0.5] \
    ] \
]
