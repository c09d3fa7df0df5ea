# lubgm: one named target per step. `make` runs the main job; `make test` runs the tests.
# Every built file goes under build/KIT/ (design review O1).

SHELL     := /bin/bash
KIT       ?= sky130
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
FC        := design/sky130/fc
NETDIR    := build/sky130/netlist
CELLS     := fc_inpair fc_ota
CORNERS   := tt ss ff

KITS      := sky130 ihp-sg13g2

.PHONY: all size schematic netlist layout ac lut check-lut chart test signoff pending clean

# Main job: the proof block's schematic and netlist from its sizes, then the ac bench at
# each corner on the schematic (signoff sim prints each figure against its row).
all: netlist ac

# Sizes of the proof block from the gm/ID tables into build/, for comparison with the
# committed ones (signoff [[rebuilt]]); `make size COMMIT=1` rewrites the committed sizes.tcl.
size:
	bin/lubgm size --kit sky130 --topology fc --out build/sky130/design/fc/sizes.tcl
ifdef COMMIT
	bin/lubgm size --kit sky130 --topology fc
endif

# Schematic and symbol from design/sky130/fc/sizes.tcl into build/, for comparison with the
# committed ones (signoff [[rebuilt]]); `make schematic COMMIT=1` rewrites the committed ones.
schematic:
	bin/lubgm emit --kit sky130 --sizes $(FC)/sizes.tcl --out build/sky130/design/fc
ifdef COMMIT
	bin/lubgm emit --kit sky130 --sizes $(FC)/sizes.tcl --out $(FC)
endif

# SPICE netlists of the committed schematics, one .subckt per cell (top_is_subckt, the
# .sym beside each .sch gives the port order: design review O2), and the common-mode levels
# of the specification for the benches.
netlist: schematic
	@mkdir -p $(NETDIR) $(HOME)/.xschem
	for c in $(CELLS); do \
	  xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl "set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :[pwd]/$(FC)" \
	    -o $(NETDIR) -N $$c.spice $(FC)/$$c.sch || exit 1; \
	  test -s $(NETDIR)/$$c.spice || { echo "xschem wrote no netlist for $$c"; exit 1; }; \
	done
	bin/lubgm levels --kit sky130 > $(NETDIR)/levels.spice

# gm/ID tables of every kit, corner and device into build/lut/KIT/CORNER/ (dense sweeps
# in build/char/); `make lut COMMIT=1` also replaces the committed tables in tests/cases/lut.
lut:
	bin/lubgm char --kit all --out build/lut --work build/char
ifdef COMMIT
	rm -rf tests/cases/lut && cp -r build/lut tests/cases/lut
endif

# Stored lookups against a fresh .op at every kit and corner.
check-lut:
	for k in $(KITS); do for c in $(CORNERS); do \
	  bin/lubgm check-lut --kit $$k --corner $$c --work build/check_lut || exit 1; \
	done; done

# gm/ID charts of every committed table at its middle VDS and VSB = 0.
chart:
	for t in tests/cases/lut/*/*/*.tsv; do \
	  case $$t in *.noise.tsv) continue;; esac; \
	  set -- $$(echo $$t | tr '/' ' '); d=$${6%.tsv}; \
	  bin/lubgm chart --kit $$4 --corner $$5 --device $$d || exit 1; \
	done

# Layout of the cells drawn so far (Magic, the kit's device generators).
layout:
	@mkdir -p build/sky130/layout build/sky130/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/fc_inpair.tcl < /dev/null

# The ac bench on the schematic at each corner.
ac: netlist
	for c in $(CORNERS); do signoff sim signoff/fc_ota_sky130.toml ac --corner $$c --schematic || exit 1; done

test: netlist
	tclsh tests/all.tcl

signoff: netlist layout
	signoff run signoff/fc_ota_sky130.toml

pending:
	@cat signoff/pending

clean:
	rm -rf build
