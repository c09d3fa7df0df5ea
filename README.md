# lubgm

lubgm sizes op-amps by the gm/ID method on two open kits, SKY130 and IHP SG13G2, from one
specification. It is written in Tcl (tclsh 8.6, the interpreter xschem and Magic load) and
drives ngspice, xschem, Magic and netgen. It characterises the kits' transistors into lookup
tables, sizes a folded cascode and a two-stage Miller op-amp with design equations, writes
xschem schematics and symbols with the same pins on both kits, lays out the SKY130 block in
Magic, and proves every figure in ngspice before and after extraction.

The proof block is the gain-enhanced fully differential folded cascode with
switched-capacitor common-mode feedback of the first integrator of the fifth-order modulator
in S. Wong, *The Analysis and Design of Integrated Capacitive Displacement Sensors* (MIT,
1998), Figures 4-7, 4-10, 4-11 and 5-3.

## What is built now

signoff/pending lists everything that is not built or not met yet. Built so far:

- gm/ID tables of both kits at tt, ss and ff (tests/cases/lut/), written by `bin/lubgm char`,
  with `bin/lubgm lookup`, `bin/lubgm check-lut` (stored lookups against a fresh `.op`) and
  `bin/lubgm chart`. The document *gm/ID tables: characterisation, lookup and check*
  describes them.
- `bin/lubgm size --kit KIT --topology fc` (KIT sky130 or ihp-sg13g2): sizes the folded
  cascode from the tables, draws each matched group in whole layout units that keep its
  current ratios within 1 %, takes a wiring capacitance per node from
  design/KIT/fc/wiring.tcl (`bin/lubgm wiring` estimates it from the widths), prints the
  predicted gain, UGB, phase margin, current, input-referred noise at 1 MHz with its largest
  contributors, output swing, output and input ranges per corner, the total gate area and
  the figures under each planted fault, and writes design/KIT/fc/sizes.tcl.
- `fc_ota` on SKY130 at 1.8 V and on IHP SG13G2 at 1.2 V, with the same pins in the same
  order: schematic and symbol in design/KIT/fc/, written by `bin/lubgm emit` from that
  sizes.tcl. The design notes *fc_ota on SKY130* and *fc_ota on SG13G2* give each design
  and its figures, and the documents of both are under doc/.
- `bin/lubgm prove --config signoff/fc_ota_sky130.toml` (or fc_ota_sg13g2.toml): runs
  `signoff sim` of the ac, noise and swing testbenches at tt and sets the predicted figures
  beside the simulated ones (3 dB for gain, 25 % for UGB, phase margin, current and noise,
  0.15 V for swing); a miss not in signoff/pending fails.
- Testbenches under benches/, run by signoff at tt, ss and ff: `ac` (differential loop gain by a
  probe, supply current), `step` (the first integrator's 0.5 V step after a displaced
  common mode, both step signs judged), `step_switches` (the same step through transmission
  gates of the PDK), `offset` (40 mismatch samples), `noise`, `ktc` (kT/C of the sampling
  network by trnoise against `.noise`, and the amplifier's noise on Cs), `cmfb` (common-mode
  loop gain by a probe) and `swing`; each with a hand or second-simulation check under
  tests/.
- `bin/lubgm switch --kit KIT` sizes the integrator's transmission gates for a target
  on-resistance at the worst input level and corner and writes their subcircuits, and
  `bin/lubgm ktc --work DIR` runs the kT/C testbench and fails when its samples stray from
  `.noise` or `.noise` from the hand kT/C.
- Every device of the SKY130 block laid out from sizes.tcl in Magic, in eight cells that are
  each DRC-clean alone: the input pair `fc_inpair` (layout/fc_inpair.tcl), the PMOS sources,
  NMOS sinks, PMOS cascodes, NMOS cascodes with boosters and the CMFB pair, loads and bias
  (layout/fc_ota.tcl), and the CMFB capacitors, switches and clock inverters
  (layout/fc_cmfbsc.tcl). layout/fc_top.tcl places and wires them into the top cell
  fc_ota, which passed signoff's DRC and LVS in a development run; the sign-off
  configuration's layout stays empty (signoff/pending, lubgm:layout:fc_ota_sky130).
- The project's guard-ring rule for the input pair (layout/ring_rule.py, KLayout), run by
  `make ring-rule`.
- Kit descriptions kits/sky130.tcl and kits/ihp-sg13g2.tcl; an unknown kit is an error.

## Commands

    make            # main job: netlists of both kits, then the ac bench at tt, ss, ff
    make test       # the tests (tests/all.tcl, tcltest); last line "N passed, N failed"
    make lut        # all 18 gm/ID tables into build/lut/ (COMMIT=1 replaces tests/cases/lut)
    make size       # sizes.tcl of fc_ota per kit into build/ (COMMIT=1 rewrites the committed ones)
    make check-lut  # stored lookups against a fresh .op, every kit and corner
    make chart      # gm/ID charts of every committed table, into build/KIT/chart/
    make layout-cells  # Magic layout of the cells drawn so far, into build/sky130/
    make layout     # the cells, then the top cell fc_ota placed from them
    make ring-rule  # the guard-ring rule on the input pair's GDS
    make signoff    # netlists, layout, then `signoff run` on fc_ota_sky130 and fc_ota_sg13g2
    bin/lubgm kits  # the known kits; `bin/lubgm` alone prints every command

Everything built goes under build/KIT/ (git ignores build/).

## Tools the project needs

- **signoff**, the machine's sign-off command. It judges what the project builds: DRC,
  LVS, extraction and the specification rows over corners and mismatch. Only its last line
  `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means every failing item stands in
  signoff/pending, and is not a sign-off.
- ngspice 45, xschem 3.4, Magic 8.3, netgen, KLayout, tclsh 8.6 with tcltest, GNU make,
  gnuplot (Debian's gnuplot-nox, for the charts), and a Python 3 with the klayout module
  for the ring rule ($PYTHON_EXE, /opt/eda/bin/python3 unless set).
- The PDKs under $PDK_ROOT: sky130A and ihp-sg13g2.

## What is not done

signoff/pending lists, one row each with its reason, every specification row not met and
every block, view, testbench and fault not built yet. CI (.ci/run) prints it at the end of
each run.

The *Design review table* holds the findings of the design reviews, each with the test or
run that covers it.
