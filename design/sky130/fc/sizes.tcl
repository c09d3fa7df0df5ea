# ----------------------------------------------------------------------------
# sizes.tcl     fc_ota on SKY130 at 1.8 V, first cut before lubgm size
# ----------------------------------------------------------------------------

# w and l in um; w is the total width over all fingers and units of one device,
# and w = units * nf * finger width

set sizes [dict create kit sky130 topology fc vdd 1.8]

# Input-pair cell fc_inpair: M1 (gate VINP, drain D1) and M2 (gate VINN, drain D2), sources
# and n-well on TAIL. Four units each in a two-row common-centroid array (A B B A / B A A B)
# with a dummy unit at each row end, inside an n-tap guard ring on TAIL.
dict set sizes cells fc_inpair {
    ports {VINP VINN D1 D2 TAIL}
    model pfet_01v8_lvt
    w 80 l 0.5 units 4 nf 4 finger_w 5
    dummies_per_row_end 1
    devices {
        M1 {model pfet_01v8_lvt d D1 g VINP s TAIL b TAIL w 20 l 0.5 nf 4 mult 4}
        M2 {model pfet_01v8_lvt d D2 g VINN s TAIL b TAIL w 20 l 0.5 nf 4 mult 4}
    }
}

# The whole amplifier (Figures 4-7, 4-10, 4-11 of the reference thesis, adapted to 1.8 V).
# Nets: X1/X2 folding nodes, Y1/Y2 sources of the PMOS cascodes, G5/G6 the boosted
# cascode gates, PC the PMOS cascode bias, NB the NMOS bias, NS the sink gate driven by
# the CMFB, CS/CA/CB the CMFB pair, T1A.. the switched-capacitor plates.
dict set sizes cells fc_ota {
    ports {VINP VINN VOUTP VOUTN VCM VCMS VCMC IBIAS PHI1 PHI2 VDD VSS}
    devices {
        MB0  {role "IBIAS reference diode"       model pfet_01v8     d IBIAS g IBIAS s VDD b VDD w 30 l 2}
        MB1  {role "NMOS bias feed"              model pfet_01v8     d NB    g IBIAS s VDD b VDD w 30 l 2}
        MN0  {role "NMOS bias diode"             model nfet_01v8     d NB    g NB    s VSS b VSS w 4  l 1}
        MB2  {role "cascode bias feed"           model pfet_01v8     d PC    g IBIAS s VDD b VDD w 30 l 2}
        MNC  {role "cascode bias sink"           model nfet_01v8     d PC    g NB    s VSS b VSS w 8  l 1}
        MPC  {role "PMOS cascode bias diode"     model pfet_01v8     d PC    g PC    s VDD b VDD w 1.5 l 1}
        MT1  {role "tail source"                 model pfet_01v8     d TS    g IBIAS s VDD b VDD w 360 l 2 nf 12}
        MT2  {role "tail cascode"                model pfet_01v8     d TAIL  g PC    s TS  b VDD w 240 l 0.5 nf 8}
        XP   {role "input pair"                  cell fc_inpair pins {VINP VINP VINN VINN D1 X1 D2 X2 TAIL TAIL}}
        M7   {role "top current source"          model pfet_01v8     d Y1    g IBIAS s VDD b VDD w 120 l 2 nf 4}
        M8   {role "top current source"          model pfet_01v8     d Y2    g IBIAS s VDD b VDD w 120 l 2 nf 4}
        M9   {role "PMOS cascode"                model pfet_01v8     d VOUTN g PC    s Y1  b VDD w 40 l 0.5 nf 4}
        M10  {role "PMOS cascode"                model pfet_01v8     d VOUTP g PC    s Y2  b VDD w 40 l 0.5 nf 4}
        M3   {role "folding sink"                model nfet_01v8     d X1    g NS    s VSS b VSS w 20 l 1 nf 4}
        M4   {role "folding sink"                model nfet_01v8     d X2    g NS    s VSS b VSS w 20 l 1 nf 4}
        M5   {role "NMOS cascode, boosted"       model nfet_01v8     d VOUTN g G5    s X1  b VSS w 20 l 0.5 nf 4}
        M6   {role "NMOS cascode, boosted"       model nfet_01v8     d VOUTP g G6    s X2  b VSS w 20 l 0.5 nf 4}
        MG5  {role "booster"                     model nfet_01v8_lvt d G5    g X1    s VSS b VSS w 4  l 1}
        MG6  {role "booster"                     model nfet_01v8_lvt d G6    g X2    s VSS b VSS w 4  l 1}
        MGL5 {role "booster load"                model pfet_01v8     d G5    g IBIAS s VDD b VDD w 15 l 2}
        MGL6 {role "booster load"                model pfet_01v8     d G6    g IBIAS s VDD b VDD w 15 l 2}
        MC0  {role "CMFB tail"                   model nfet_01v8     d CS    g NB    s VSS b VSS w 8  l 1}
        MC1  {role "CMFB pair, reference side"   model nfet_01v8_lvt d CA    g VCM   s CS  b VSS w 4  l 1}
        MC2  {role "CMFB pair, sense side"       model nfet_01v8_lvt d CB    g VCMC  s CS  b VSS w 4  l 1}
        MC3  {role "CMFB load"                   model pfet_01v8_lvt d CA    g CA    s VDD b VDD w 4  l 1}
        MC4  {role "CMFB load"                   model pfet_01v8_lvt d CB    g CB    s VDD b VDD w 4  l 1}
        MC6  {role "CMFB mirror"                 model pfet_01v8_lvt d NS    g CB    s VDD b VDD w 4  l 1}
        MC5  {role "sink reference diode"        model nfet_01v8     d NS    g NS    s VSS b VSS w 2  l 1}
        C1A  {role "CMFB sense capacitor"        model cap_mim_m3_1  c0 VOUTP c1 VCMS w 7 l 7}
        C1B  {role "CMFB sense capacitor"        model cap_mim_m3_1  c0 VOUTN c1 VCMS w 7 l 7}
        C2A  {role "CMFB switched capacitor"     model cap_mim_m3_1  c0 T1A   c1 T2A  w 7 l 7}
        C2B  {role "CMFB switched capacitor"     model cap_mim_m3_1  c0 T1B   c1 T2B  w 7 l 7}
        MI1N {role "PHI1 inverter"               model nfet_01v8     d PHI1B g PHI1  s VSS b VSS w 1 l 0.15}
        MI1P {role "PHI1 inverter"               model pfet_01v8     d PHI1B g PHI1  s VDD b VDD w 2 l 0.15}
        MI2N {role "PHI2 inverter"               model nfet_01v8     d PHI2B g PHI2  s VSS b VSS w 1 l 0.15}
        MI2P {role "PHI2 inverter"               model pfet_01v8     d PHI2B g PHI2  s VDD b VDD w 2 l 0.15}
        MS1N {role "phi2: C2A to VOUTP"          model nfet_01v8_lvt d T1A   g PHI2  s VOUTP b VSS w 1 l 0.15}
        MS1P {role "phi2: C2A to VOUTP"          model pfet_01v8_lvt d T1A   g PHI2B s VOUTP b VDD w 1 l 0.35}
        MS2N {role "phi2: C2A to VCMS"           model nfet_01v8_lvt d T2A   g PHI2  s VCMS b VSS w 1 l 0.15}
        MS2P {role "phi2: C2A to VCMS"           model pfet_01v8_lvt d T2A   g PHI2B s VCMS b VDD w 1 l 0.35}
        MS3N {role "phi1: C2A to VCM"            model nfet_01v8_lvt d T1A   g PHI1  s VCM  b VSS w 1 l 0.15}
        MS3P {role "phi1: C2A to VCM"            model pfet_01v8_lvt d T1A   g PHI1B s VCM  b VDD w 1 l 0.35}
        MS4N {role "phi1: C2A to VCM"            model nfet_01v8_lvt d T2A   g PHI1  s VCM  b VSS w 1 l 0.15}
        MS4P {role "phi1: C2A to VCM"            model pfet_01v8_lvt d T2A   g PHI1B s VCM  b VDD w 1 l 0.35}
        MS5N {role "phi2: C2B to VOUTN"          model nfet_01v8_lvt d T1B   g PHI2  s VOUTN b VSS w 1 l 0.15}
        MS5P {role "phi2: C2B to VOUTN"          model pfet_01v8_lvt d T1B   g PHI2B s VOUTN b VDD w 1 l 0.35}
        MS6N {role "phi2: C2B to VCMS"           model nfet_01v8_lvt d T2B   g PHI2  s VCMS b VSS w 1 l 0.15}
        MS6P {role "phi2: C2B to VCMS"           model pfet_01v8_lvt d T2B   g PHI2B s VCMS b VDD w 1 l 0.35}
        MS7N {role "phi1: C2B to VCM"            model nfet_01v8_lvt d T1B   g PHI1  s VCM  b VSS w 1 l 0.15}
        MS7P {role "phi1: C2B to VCM"            model pfet_01v8_lvt d T1B   g PHI1B s VCM  b VDD w 1 l 0.35}
        MS8N {role "phi1: C2B to VCM"            model nfet_01v8_lvt d T2B   g PHI1  s VCM  b VSS w 1 l 0.15}
        MS8P {role "phi1: C2B to VCM"            model pfet_01v8_lvt d T2B   g PHI1B s VCM  b VDD w 1 l 0.35}
    }
}
