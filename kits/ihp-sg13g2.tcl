# ----------------------------------------------------------------------------
# ihp-sg13g2.tcl kit description of IHP SG13G2
# ----------------------------------------------------------------------------

# each deck needs the PDK's .spiceinit beside it and PDK=ihp-sg13g2 in its environment
#
# mimcap: cap_carea (fF/um2) and CJSW (fF/um) of cap_cmim in the PDK's cornerCAP.lib,
# cap_typ at tt, cap_wcs (1.1 x) at ss and cap_bcs (0.9 x) at ff, as the locked corners
# pair them
#
# char vds: 50 mV steps (25 mV at the bottom) from 0.075 V to 0.5 V, where the
# saturation edge of every gm/ID from 5 up lies, coarser above
#
# vds_ref: VDS of the noise table, the charts and a lookup that names none
set kit [dict create \
    name ihp-sg13g2 \
    vdd 1.2 \
    corners {tt ss ff} \
    header {
        tt {.lib cornerMOSlv.lib mos_tt}
        ss {.lib cornerMOSlv.lib mos_ss}
        ff {.lib cornerMOSlv.lib mos_ff}
    } \
    spiceinit {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit} \
    env {PDK ihp-sg13g2} \
    xschemrc {$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc} \
    magicrc {} \
    capacitor cap_cmim \
    mimcap {
        tt {area 1.50 perimeter 0.04}
        ss {area 1.65 perimeter 0.04}
        ff {area 1.35 perimeter 0.04}
    } \
    emit {
        mos       {l={l}u w={w}u ng={nf} m={mult} model={model} spiceprefix=X}
        cap       {model={model} w={w}e-6 l={l}e-6 m={mult} spiceprefix=X}
        capacitor {cap_cmim sg13g2_pr/cap_cmim.sym}
    } \
    char {
        vds      {0.075 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.65 0.85 1.2}
        vds_ref  0.3
        vsb      {0 0.4}
        vgs_step 0.01
        nf       4
        geometry {}
        op       {id ids gm gm gds gds gmb gmb vth vth vdsat vdss cgg cgg cdd cdd cj cjd}
        overlap  {cgsol cgdol}
        drain_overlap cgdol
    } \
    devices {
        sg13_lv_nmos {
            polarity n flavour regular lmin 0.13 wmin 0.15 finger_w 5
            instance {X{name} {d} {g} {s} {b} sg13_lv_nmos w={w}u l={l}u ng={nf}}
            probe {@n.x{inst}.nsg13_lv_nmos[{param}]}
            symbol sg13g2_pr/sg13_lv_nmos.sym
            lgrid {0.13 0.18 0.25 0.35 0.5 0.75 1 1.5 2 4}
        }
        sg13_lv_pmos {
            polarity p flavour regular lmin 0.13 wmin 0.15 finger_w 5
            instance {X{name} {d} {g} {s} {b} sg13_lv_pmos w={w}u l={l}u ng={nf}}
            probe {@n.x{inst}.nsg13_lv_pmos[{param}]}
            symbol sg13g2_pr/sg13_lv_pmos.sym
            lgrid {0.13 0.18 0.25 0.35 0.5 0.75 1 1.5 2 4}
        }
    } \
]
