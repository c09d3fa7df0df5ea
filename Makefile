# ----------------------------------------------------------------------------
# Makefile      build steps of lubgm, one target each
# ----------------------------------------------------------------------------

SHELL     := /bin/bash
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= /opt/eda/bin/python3
CELLS     := fc_inpair fc_ota
CORNERS   := tt ss ff

# kits and their xschem start files
KITS      := sky130 ihp-sg13g2
XSCHEMRC_sky130     := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEMRC_ihp-sg13g2 := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

.PHONY: all size schematic netlist layout-cells layout ring-rule ac lut check-lut chart test signoff pending clean

# main job: netlists, then the ac testbench
all: netlist ac

# sizes.tcl of each kit (COMMIT=1 rewrites the committed ones)
size:
	for k in $(KITS); do \
	  bin/lubgm size --kit $$k --topology fc --out build/$$k/design/fc/sizes.tcl || exit 1; \
	  if [ -n "$(COMMIT)" ]; then bin/lubgm size --kit $$k --topology fc > /dev/null || exit 1; fi; \
	done

# schematics and symbols (COMMIT=1 rewrites the committed ones)
schematic:
	for k in $(KITS); do \
	  bin/lubgm emit --kit $$k --sizes design/$$k/fc/sizes.tcl --out build/$$k/design/fc || exit 1; \
	  if [ -n "$(COMMIT)" ]; then \
	    bin/lubgm emit --kit $$k --sizes design/$$k/fc/sizes.tcl --out design/$$k/fc || exit 1; \
	  fi; \
	done

# netlists and common-mode levels
# top_is_subckt writes each cell as a .subckt, its port order taken from the .sym beside
# its .sch
netlist: schematic
	@mkdir -p $(HOME)/.xschem
	$(foreach k,$(KITS),$(call netlist_kit,$(k)))

define netlist_kit
	@mkdir -p build/$(1)/netlist
	for c in $(CELLS); do \
	  xschem -n -s -q -x --rcfile $(XSCHEMRC_$(1)) \
	    --tcl "set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :[pwd]/design/$(1)/fc" \
	    -o build/$(1)/netlist -N $$c.spice design/$(1)/fc/$$c.sch || exit 1; \
	  test -s build/$(1)/netlist/$$c.spice || { echo "xschem wrote no netlist for $$c on $(1)"; exit 1; }; \
	done
	bin/lubgm levels --kit $(1) > build/$(1)/netlist/levels.spice
	bin/lubgm switch --kit $(1) --out build/$(1)/netlist/switches.spice

endef

# gm/ID tables (COMMIT=1 replaces tests/cases/lut)
lut:
	bin/lubgm char --kit all --out build/lut --work build/char
ifdef COMMIT
	rm -rf tests/cases/lut && cp -r build/lut tests/cases/lut
endif

# stored lookups against a fresh .op
check-lut:
	for k in $(KITS); do for c in $(CORNERS); do \
	  bin/lubgm check-lut --kit $$k --corner $$c --work build/check_lut || exit 1; \
	done; done

# gm/ID charts of the committed tables
chart:
	for t in tests/cases/lut/*/*/*.tsv; do \
	  case $$t in *.noise.tsv) continue;; esac; \
	  set -- $$(echo $$t | tr '/' ' '); d=$${6%.tsv}; \
	  bin/lubgm chart --kit $$4 --corner $$5 --device $$d || exit 1; \
	done

# layout of the cells drawn so far, then the top cell
# Magic exits 0 after an error in its script, so the old outputs go first, run.tcl
# turns an error of fc_inpair.tcl into exit 1, and the other generators catch their own.
layout-cells:
	rm -rf build/sky130/layout build/sky130/gds
	@mkdir -p build/sky130/layout build/sky130/gds
	LAYOUT_SCRIPT=layout/fc_inpair.tcl magic -dnull -noconsole -rcfile $(MAGICRC) layout/run.tcl < /dev/null
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/fc_ota.tcl < /dev/null
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/fc_cmfbsc.tcl < /dev/null

# fc_top.tcl places the cells in the top cell fc_ota and routes the nominal nets
layout: layout-cells
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/fc_top.tcl < /dev/null

# guard ring of the input pair, on its bulk net
ring-rule: layout
	$(PYTHON_EXE) layout/ring_rule.py build/sky130/gds/fc_inpair.gds --net TAIL

# ac testbench at each kit and corner
ac: netlist
	for k in $(KITS); do for c in $(CORNERS); do \
	  signoff sim signoff/fc_ota_$${k#ihp-}.toml ac --corner $$c --schematic || exit 1; \
	done; done

test: netlist
	tclsh tests/all.tcl

signoff: netlist layout
	signoff run signoff/fc_ota_sky130.toml
	signoff run signoff/fc_ota_sg13g2.toml

pending:
	@cat signoff/pending

clean:
	rm -rf build
