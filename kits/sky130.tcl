# SKY130 (sky130A under $PDK_ROOT): the kit description of architecture section 3.3.
# Plain data: sourcing this file sets the dict `kit`. $PDK_ROOT stays literal here and is
# expanded when a header is written.
set kit [dict create \
    name sky130 \
    vdd 1.8 \
    corners {tt ss ff} \
    header {
        tt {.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt}
        ss {.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss}
        ff {.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff}
    } \
    spiceinit {} \
    env {} \
    xschemrc {$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc} \
    magicrc {$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc} \
    capacitor sky130_fd_pr__cap_mim_m3_1 \
    devices {
        nfet_01v8 {
            polarity n flavour regular lmin 0.15 wmin 0.42 finger_w 5
            instance {X{name} {d} {g} {s} {b} sky130_fd_pr__nfet_01v8 W={w} L={l} nf={nf}}
            probe {@m.x{inst}.msky130_fd_pr__nfet_01v8[{param}]}
            symbol sky130_fd_pr/nfet_01v8.sym
        }
        pfet_01v8 {
            polarity p flavour regular lmin 0.15 wmin 0.42 finger_w 5
            instance {X{name} {d} {g} {s} {b} sky130_fd_pr__pfet_01v8 W={w} L={l} nf={nf}}
            probe {@m.x{inst}.msky130_fd_pr__pfet_01v8[{param}]}
            symbol sky130_fd_pr/pfet_01v8.sym
        }
        nfet_01v8_lvt {
            polarity n flavour lvt lmin 0.15 wmin 0.42 finger_w 5
            instance {X{name} {d} {g} {s} {b} sky130_fd_pr__nfet_01v8_lvt W={w} L={l} nf={nf}}
            probe {@m.x{inst}.msky130_fd_pr__nfet_01v8_lvt[{param}]}
            symbol sky130_fd_pr/nfet_01v8_lvt.sym
        }
        pfet_01v8_lvt {
            polarity p flavour lvt lmin 0.35 wmin 0.42 finger_w 5
            instance {X{name} {d} {g} {s} {b} sky130_fd_pr__pfet_01v8_lvt W={w} L={l} nf={nf}}
            probe {@m.x{inst}.msky130_fd_pr__pfet_01v8_lvt[{param}]}
            symbol sky130_fd_pr/pfet_01v8_lvt.sym
        }
    } \
]
