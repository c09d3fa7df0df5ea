# ----------------------------------------------------------------------------
# sky130.tcl    kit description of SKY130 (sky130A)
# ----------------------------------------------------------------------------

# $PDK_ROOT stays literal here and is expanded when a header is written
#
# mimcap: camimc (fF/um2) and cpmimc (fF/um) of the PDK's r+c model sets, typical at
# tt, cap_high at ss and cap_low at ff, as the locked corners pair them
#
# char vds: 50 mV steps from 0.15 V to 0.6 V, where the saturation edge of every gm/ID
# from 5 up lies, coarser above
#
# vds_ref: VDS of the noise table, the charts and a lookup that names none
set kit [dict create \
    name sky130 \
    vdd 1.8 \
    corners {tt ss ff} \
    header {
        tt {.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt}
        ss {.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss}
        ff {.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff}
    } \
    spiceinit {$PDK_ROOT/sky130A/libs.tech/combined/spinit} \
    env {} \
    xschemrc {$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc} \
    magicrc {$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc} \
    capacitor sky130_fd_pr__cap_mim_m3_1 \
    emit {
        mos       {L={l} W={w} nf={nf} mult={mult} model={model} spiceprefix=X}
        cap       {model={model} W={w} L={l} MF={mult} spiceprefix=X}
        capacitor {cap_mim_m3_1 sky130_fd_pr/cap_mim_m3_1.sym}
    } \
    mimcap {
        tt {area 2.000 perimeter 0.19}
        ss {area 2.231 perimeter 0.35}
        ff {area 1.778 perimeter 0.03}
    } \
    char {
        vds      {0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.9 1.2 1.6}
        vds_ref  0.6
        vsb      {0 0.6}
        vgs_step 0.01
        nf       4
        geometry {ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0}
        op       {id id gm gm gds gds gmb gmbs vth vth vdsat vdsat cgg cgg cdd cdd cj capbd}
        overlap  {cgso cgdo cgbo}
        drain_overlap cgdo
    } \
    devices {
        nfet_01v8 {
            polarity n flavour regular lmin 0.15 wmin 0.42 finger_w 5
            instance {X{name} {d} {g} {s} {b} sky130_fd_pr__nfet_01v8 W={w} L={l} nf={nf}}
            probe {@m.x{inst}.msky130_fd_pr__nfet_01v8[{param}]}
            symbol sky130_fd_pr/nfet_01v8.sym
            lgrid {0.15 0.18 0.25 0.35 0.5 0.75 1 1.5 2 4}
        }
        pfet_01v8 {
            polarity p flavour regular lmin 0.15 wmin 0.42 finger_w 5
            instance {X{name} {d} {g} {s} {b} sky130_fd_pr__pfet_01v8 W={w} L={l} nf={nf}}
            probe {@m.x{inst}.msky130_fd_pr__pfet_01v8[{param}]}
            symbol sky130_fd_pr/pfet_01v8.sym
            lgrid {0.15 0.18 0.25 0.35 0.5 0.75 1 1.5 2 4}
        }
        nfet_01v8_lvt {
            polarity n flavour lvt lmin 0.15 wmin 0.42 finger_w 5
            instance {X{name} {d} {g} {s} {b} sky130_fd_pr__nfet_01v8_lvt W={w} L={l} nf={nf}}
            probe {@m.x{inst}.msky130_fd_pr__nfet_01v8_lvt[{param}]}
            symbol sky130_fd_pr/nfet_01v8_lvt.sym
            lgrid {0.15 0.18 0.25 0.35 0.5 0.75 1 1.5 2 4}
        }
        pfet_01v8_lvt {
            polarity p flavour lvt lmin 0.35 wmin 0.42 finger_w 5
            instance {X{name} {d} {g} {s} {b} sky130_fd_pr__pfet_01v8_lvt W={w} L={l} nf={nf}}
            probe {@m.x{inst}.msky130_fd_pr__pfet_01v8_lvt[{param}]}
            symbol sky130_fd_pr/pfet_01v8_lvt.sym
            lgrid {0.35 0.5 0.75 1 1.5 2 4}
        }
    } \
]
