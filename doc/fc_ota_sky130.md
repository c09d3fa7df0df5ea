# fc_ota on SKY130

## 1. Overview

fc_ota is the amplifier of the first integrator of the fifth-order modulator of the reference
thesis (S. Wong, *The Analysis and Design of Integrated Capacitive Displacement Sensors*,
Figure 5-3), a fully differential folded cascode (section 4.2, Figure 4-1) with
single-transistor gain enhancement (section 4.3, Figures 4-6 and 4-7) and switched-capacitor
output common-mode feedback (section 4.4, Figures 4-10 and 4-11). It runs on the SKY130 PDK at
1.8 V with 1 pF on each output and its outputs held at 0.95 V. `bin/lubgm size --kit sky130
--topology fc` writes its sizes to design/sky130/fc/sizes.tcl and `bin/lubgm emit` the
schematic and symbol (`make size schematic`), which `[[rebuilt]]` entries of
signoff/fc_ota_sky130.toml hold equal to the committed ones. The sizes given here are those of
the second re-size of 2026-12-23, which set the roles of `lubgm size` and the output level for
the swing stretch row (section 4.1, *fc_ota on SKY130: studies*, section 12), with the CMFB
pair MC1, MC2 at gm/ID 18 from the third re-size of the same day (*fc_ota on SKY130:
studies*, section 13). The whole block is laid out and passed signoff's DRC and LVS in a
development run (section 2), but the layout of the sign-off configuration stays empty, so the
rows of the specification (signoff/fc_ota_sky130.limits.toml) are judged on the schematic
only.

## 2. Circuit

The PMOS input pair M1, M2 folds into the sinks M3, M4 under the boosted NMOS cascodes M5, M6.
The booster MG5 (nfet_01v8_lvt at gm/ID 20) holds the folding node X1 at its VGS of about
0.49 V at tt, and with the 85 mV VDSAT of M5 the outputs reach down to about 0.57 V. They reach
up to about 1.44 V, where the PMOS cascode M9 leaves saturation (section 3). A PMOS booster
would hold the PMOS cascode sources below the outputs (pfet_01v8) or leave 0.3 V of output
range (pfet_01v8_lvt), so the PMOS cascodes M9, M10 take their resistance from length (section
4.1, step 6). The pin table is in symbol order.

| pin | kind | function |
|---|---|---|
| VINP, VINN | input | differential input at the common mode VCM_IN = 0.5 V |
| VOUTP, VOUTN | output | differential output, common mode held at VCM |
| VCM | reference input | output common-mode level, 0.95 V |
| VCMS | sense node | mean of the outputs on the sense capacitors C1A and C1B |
| VCMC | input | gate of the sense side MC2 of the CMFB pair, wired to VCMS in use |
| IBIAS | bias input | 20 uA sunk from the pin, into the diode MB0 |
| PHI1, PHI2 | clock inputs | non-overlapping CMFB clocks from 0 V to VDD |
| VDD, VSS | supply | 1.8 V and 0 V |

The device table gives the sizes that `make size COMMIT=1` wrote to
design/sky130/fc/sizes.tcl in the third re-size of 2026-12-23 (called the present sizes
below), and the drain currents that `lubgm size` predicts at tt (run of section 4.2). A device
of a matched group is drawn in whole units of its group's unit (section 4.1, step 10), given in
parentheses as units x fingers per unit x finger width. The other devices give their finger
count. The earlier sizes named below are those of the first re-size of the same day (layout
units and wiring allowance, VCM 1.0 V). The third re-size changed only the CMFB pair MC1, MC2
(38 um at gm/ID 12 after the second), and with it the currents of the CMFB and MC5's ratio.

| role | devices | type, W/L (um), fingers or units | current (uA) |
|---|---|---|---|
| input pair (cell fc_inpair, common centroid, well on TAIL) | M1, M2 | pfet_01v8_lvt 108/0.5, 4 units of 6 fingers of 4.5 um | 155.2 each |
| tail source, cascode | MT1, MT2 | pfet_01v8 468/1 (65 x 2 x 3.6 um), 590/0.75 (118) | 310.3 |
| top current sources, PMOS cascodes | M7, M8, M9, M10 | pfet_01v8 237.6/1 (33 x 2 x 3.6 um), 290/0.75 (58) | 157.4 |
| folding sinks (CMFB-controlled), NMOS cascodes | M3, M4, M5, M6 | nfet_01v8 34/1 (5 x 2 x 3.4 um), 104.5/0.5 (22) | 312.6, 157.4 |
| boosters, booster loads | MG5, MG6, MGL5, MGL6 | nfet_01v8_lvt 22.5/1 (6), pfet_01v8 14.4/1 (2 x 2 x 3.6 um) | 9.8 |
| IBIAS diode, NMOS and cascode bias feeds | MB0, MB1, MB2 | pfet_01v8 28.8/1 (4 x 2 x 3.6 um) | 20.0, 20.0, 20.1 |
| NMOS bias diode, cascode bias sink, PMOS cascode bias diode | MN0, MNC, MPC | nfet_01v8 4.5/1 (1 x 2 x 2.25 um), 9/1 (2 x 2 x 2.25 um), pfet_01v8 3.88/1 (1 x 2 x 1.94 um) | 20.0, 38.8, 18.7 |
| CMFB tail, pair | MC0, MC1, MC2 | nfet_01v8 54/1 (12 x 2 x 2.25 um), nfet_01v8_lvt 140/1 (28) | 230.9, 115.5 each |
| CMFB loads, mirror, sink reference diode | MC3, MC4, MC6, MC5 | pfet_01v8_lvt 44.8/0.5 (1 x 10 x 4.48 um), MC5 nfet_01v8 13.6/1 (2 x 2 x 3.4 um, the unit of M3) | 115.5, 128.7, 128.7 |
| sense and switched capacitors (Figure 4-10) | C1A, C1B, C2A, C2B | cap_mim_m3_1 7 x 7 (about 0.1 pF) | |
| CMFB switches (transmission gates), clock inverters | MS1-MS8 (N and P), MI1, MI2 | nfet_01v8_lvt 1/0.15, pfet_01v8_lvt 1/0.35, inverters nfet_01v8 1/0.15 and pfet_01v8 2/0.15 | |

Every bias is mirrored from MB0, and MPC sets the cascode bias PC of M9, M10 and MT2. C1A and
C1B sense the outputs onto VCMS. On PHI1 both plates of C2A and C2B go to VCM, and on PHI2 they
sit across C1A and C1B. The pair MC1 (gate VCM) and MC2 (gate VCMC) steers the current of MC4
and MC6 into the diode MC5, which sets the gates of M3 and M4 (Figure 4-11). VCMS and VCMC are
separate pins for a loop probe (*Design review table*, O4). The switches are lvt transmission
gates, as an nfet_01v8 switch at VCM has about 0.8 V of gate drive against a threshold of about
0.75 V (the same table, Case 1). The CMFB is set to 120 uA a side (section 11). MC0, drawn at
twelve times MN0, carries 230.9 uA at tt, 3.6 % under twelve times the 20.0 uA of MN0, as its
own VDS differs from that of the diode.

`make layout` draws the block as separate cells from sizes.tcl, with the PDK's device
generators (layout/fc_inpair.tcl, layout/fc_ota.tcl and layout/fc_cmfbsc.tcl over
layout/common.tcl), and layout/fc_top.tcl places and wires them into the top cell fc_ota
(below). M1 and M2 form the cell
fc_inpair, four units each of six 4.5 um fingers in the rows D A B B A D over D B A A B D (D a
dummy on TAIL), ringed by n-tap on TAIL. It passes signoff's DRC and LVS in the signoff run of
section 5 with 135.5 fF of wiring. The other groups are rows of units, each row mirrored about
the group's centre with the two devices of a pair swapped on the right side, a dummy at each
row end and a tap ring round the group (n-tap on VDD, p-tap on VSS). A device with an odd
count takes the centre slot of each row, and the counts are shared over the rows
symmetrically about the middle row. The table gives each cell from `make layout` of
2026-12-23 (sky130A, Magic 8.3.629), with Magic's full-rule DRC count of the lone cell.

| cell | devices, units (fingers x width, L) | rows | size (um, with well) | area (um2) | Magic DRC |
|---|---|---|---|---|---|
| fc_inpair | M1, M2 4 each (6 x 4.5 um, 0.5 um) | 2 | 27.16 x 14.27 | 387.6 | 0 |
| fc_psource | M7, M8 33 each, MT1 65, MB0, MB1, MB2 4 each, MGL5, MGL6 2 each (2 x 3.6 um, 1 um) | 5 | 113.09 x 33.73 | 3814.0 | 0 |
| fc_nsink | M3, M4 5 each, MC5 2 (2 x 3.4 um, 1 um) | 1 | 52.07 x 7.64 | 397.8 | 0 |
| fc_pcascode | M9, M10 29 each, MT2 59 (2 x 5 um, 0.75 um) | 3 | 119.55 x 24.18 | 2890.1 | 0 |
| fc_ncascode | M5, M6 11 each (2 x 4.75 um, 0.5 um), MG5, MG6 3 each (2 x 3.75 um, 1 um) | 2 | 60.77 x 16.36 | 994.2 | 0 |
| fc_cmfbn | MC1, MC2 14 each (2 x 5 um, 1 um), MC0 12, MNC 2, MN0 1 (2 x 2.25 um, 1 um) | 3 | 58.81 x 22.33 | 1313.2 | 0 |
| fc_cmfbp | MC3, MC4, MC6 5 each (2 x 4.48 um, 0.5 um), MPC 1 (2 x 1.94 um, 1 um) | 2 | 42.17 x 14.03 | 591.6 | 0 |
| fc_cmfbsc | C1A, C1B, C2A, C2B (cap_mim_m3_1, 7 x 7 um), MS1N to MS8P, MI1N to MI2P | 1 + 1 + capacitors | 39.64 x 31.34 | 1242.1 | 0 |

The eight cells add up to 11630.6 um2 and hold every device of fc_ota. In every cell the
centroids of the two devices of each pair coincide, and those of MT1, MT2, MC5, MC0, MN0, MNC,
MC6 and MPC lie on the axis, as the generator prints them from the placed units
(tests/layout_groups.test). The single 10-finger units of MC3, MC4 and MC6 are cut into five
units of two fingers, as one unit each would leave the pair MC3, MC4 no common centroid.
fc_psource holds tap bars after its second and third rows, which keep every diffusion within 15
um of a tap (LU.3). fc_inpair's corners read 8 Magic errors (mcon.2 and licon.2 between the
contact rows of two sides) until its ring took the corner stop of the other groups (0.61 um) on
2026-12-23. The cascodes M9, M10, MT2 and the cascode group M5, M6, MG5, MG6 have no unit in
sizes.tcl and are drawn in units of two fingers at W/nf, so their finger counts must stay even
and, for the centre slot of fc_ncascode, their unit counts odd.

fc_cmfbsc holds the switched-capacitor part of the common-mode loop. Its capacitors stand
in one row, C2A C1A and C1B C2B mirrored about the cell's axis (centres at -16.12, -5.66,
+5.66 and +16.12 um), with metal4 on the top plates and nothing else over them. The
transmission gates and the two clock inverters stand in an NMOS row in a p-tap ring on VSS
and a PMOS row in an n-tap ring on VDD, the A side mirrored to the B side, and every net
that leaves the cell ends in a labelled metal3 stub on its bottom edge. The first terminal
c0 of each capacitor is its top plate, as Magic extracts it, so VCMS, T2A and T2B sit on
the bottom plates. The bottom plate's capacitance to the substrate therefore loads VCMS, and
a swap of c0 and c1 in the sizing, which would put it on the outputs, has not been made.
Magic's extraction of the cell gives the 24 devices and 8 ports of sizes.tcl
(tests/layout_cmfbsc.test), which is not an LVS.

layout/fc_top.tcl builds the top cell fc_ota from the eight cells (`make layout` of
2026-12-23). The block is 194.16 x 155.83 um (30255.0 um2). fc_psource and fc_pcascode share
the n-well at the top, fc_inpair stands under them, fc_ncascode and fc_nsink below, and
fc_cmfbsc at the bottom, each centred on one vertical axis (x = 130.585 um). fc_cmfbsc is
turned by 180 deg, so that its VOUTP and VOUTN pins mirror each other and the two outputs
take routes of one shape (130.88 um each); the plan put the CMFB at one side, but equal
output loads come first. fc_cmfbn and fc_cmfbp form a column on the left, CA and CB mirrored
about its axis (16.40 um each). Routes run in metal3 vertically and metal2 horizontally, the
reverse of the plan, as the cells' metal2 tracks span their rings and their spines are
vertical metal3. X1, Y1, G5 and VOUTN are drawn on the left and mirrored to X2, Y2, G6 and
VOUTP. VINP and VINN have equal lengths but are not mirror images, and PHI1 and PHI2 are not
routed as a pair. No top-level shape lies over a capacitor, which the generator checks. VDD
and VSS run as rails along the rows with a metal3 mesh, and the substrate is the one net VSS.
The twelve ports are labelled on metal3 at the outline in pin order. About 8500 um2 at the
left of fc_cmfbsc and above the column is unused, as the floor plan was not compacted.

Magic's full DRC of the top cell reads 0, and Magic's extraction of it finds the 53 devices
of sizes.tcl on their nets with no net merged or open, parallel devices counted once
(tests/layout_top.test, which is not an LVS). A development run of `signoff run
signoff/fc_ota_sky130.toml --only drc,lvs` on a copy of the configuration with layout set to
build/sky130/layout/fc_ota.mag (2026-12-23) passed signoff's DRC (Magic full rules and the
KLayout deck, 0 items; density and antenna rules not run) and its LVS (53 devices and 12
ports match, netgen 65 devices and 32 nets on each side). The same copy ran the spec rows on the
extracted netlist (one device per finger, capacitance only) in 1273 s on eight cores shared
with a CI run, the step testbench 7.5 min and swing 18 min per corner, before its faults
check was stopped. The table gives those figures beside the schematic ones of section 5.

| row | schematic, tt / ss / ff | extracted, tt / ss / ff |
|---|---|---|
| dc_gain (dB) | 79.35 / 80.13 / 78.45 | 79.29 / 79.91 / 78.56 |
| ugb (MHz) | 198.8 / 202.9 / 193.4 | 159.4 / 162.5 / 155.3 |
| phase_margin (deg) | 72.27 / 71.80 / 72.77 | 71.85 / 71.29 / 72.50 |
| settling (ns), both signs | 21.96 to 22.49 | 1088 at every corner (warm-up rule, read at the end of phi1) |
| offset_sigma (mV) | 1.81 | 2.38 |
| supply_current (mA) | 1.077 / 1.078 / 1.075 | 1.076 / 1.075 / 1.078 |
| noise_1mhz (nV/sqrt(Hz)) | 21.23 / 20.60 / 22.01 | 21.26 / 20.61 / 22.06 |
| swing (V) | 1.572 / 1.515 / 1.618 | 1.573 / 1.516 / 1.618 |
| cmfb_error (mV), both signs, end of phi2 | 1.4, 2.0 / 5.5, 6.0 / 2.7, 2.0 | 2.2, 2.9 / 8.0, 8.6 / 3.6, 2.6 |
| vcm_warmup_mv (mV), both signs, end of phi1 | 14.0, 24.8 / 6.9, 28.0 / 22.5, 21.0 | 95.4, 140.2 at tt; 90 to 152 over the three |
| cmfb_phase_margin (deg), PHI1 closed | 56.26 / 54.11 / 58.60 | 54.90 / 52.94 / 57.09 |

The extracted netlist of that run holds 228.5 fF of wiring capacitance on VOUTP and 230.4 fF on
VOUTN (summed over its capacitor cards, by a one-off script), against the 42.2 fF of the wiring
allowance, and 56.4 fF on VCMS and 67.1 fF on VCMC. The UGB falls by a fifth with the output
load. The settling row fails on the testbench's warm-up rule, which reads the output common
mode at the end of the fifth phi1 (12.09 us, vcm_warmup_mv): on the extracted netlist it stands
90 to 152 mV from VCM there, against the 50 mV allowed, while the step itself ends phi2 0.18 to
0.21 mV from its target. The extracted block's output common mode stands this far from VCM at
the end of every phi1, and at the end of phi2 it is within 2.2 to 8.6 mV of it (vcm_err_mv), so
the cmfb_error stretch row is met at the end of phi2 and missed at the end of phi1 on the
extracted netlist. The cause is the clock coupling into the sense node. The extracted netlist
holds 13.6 fF between PHI2 and VCMS, where the PHI2 route climbs the margin beside the VCMS
route, and five more coupling capacitors between the clocks and VCMS or VCMC, 2.9 fF together.
Each fall of PHI2 takes charge from VCMS through the 13.6 fF; in phi1 the loop restores VCMS by
moving the outputs until C1A and C1B return that charge, and in phi2 C2A and C2B rejoin and the
refresh cancels it. The step testbench at tt was run once more (ngspice on copies of signoff's
run folder, 2026-12-23) with coupling capacitors of the extracted netlist left out.

| extracted netlist at tt | vcm_warmup_mv, both signs | settle_ns, both signs | vcm_err_mv |
|---|---|---|---|
| as extracted (signoff sim step --corner tt) | 95.4, 140.2 | 1088, 1088 | 2.24, 2.91 |
| without the 6 couplings of the clocks to VCMS and VCMC | 16.3, 27.4 | 25.90, 26.09 | 1.00, 1.66 |
| without the 31 couplings of VCMS and VCMC | 11.9, 22.8 | 25.83, 25.97 | 1.14, 1.46 |
| without all 250 coupling capacitors | 14.5, 24.6 | 21.87, 22.00 | 1.25, 1.84 |

With the clock couplings gone the phi1 reading falls under 50 mV and the step settles in 26 ns.
The other couplings, mostly the wiring on the outputs, cost about 4 ns. The PHI1 and PHI2
routes of the top cell therefore need to keep clear of VCMS and VCMC, or be shielded, before
the layout enters the configuration; that change was not made here. The layout of the
configuration therefore stays empty: its spec run does not fit the budget of 60 min on two
cores, and its settling row would fail (signoff/pending). The top cell follows the netlist of
the planted fault without gain enhancement, where it leaves out the route of G6 and prints so
(test draws-gain-enhancement-removed).

The input pair's ring is checked by the project's rule layout/ring_rule.py (KLayout, `make
ring-rule`) on the GDS of fc_inpair: one closed n-tap loop, licon and mcon rows and metal1
along every side, every diffusion and poly of the pair and its dummies enclosed with at
least 0.27 um (difftap.3), and the ring's net, traced from the tap up through the metals,
named TAIL and nothing else. A contact row may leave at most one contact pitch free (0.34 um
for licon, 0.36 um for mcon), and 0.2 um more at a corner, where the rows of two sides stop
short of each other. The rule reads the intact cell as a 26.80 x 13.91 um ring with a 25.98 x
13.09 um opening and a least enclosure of 0.600 um. tests/ring_rule.test fails it on a 5 nm
gap, a side without contacts, a contact row 0.43 um open in a side, a corner 0.665 um open,
a 5 nm cut in a side's metal1, the labels TAIL and D1 swapped, a dummy outside the ring, the
ring 0.265 um from the pair (0.27 um passes), no ring, and a missing, empty, truncated or
non-GDS file. The [[fault]] ring_gap of signoff/fc_ota_sky130.toml opens 0.3 um of the
ring's bottom side, and the rule must print its gap.

## 3. Levels and ranges

The table gives the ranges and saturation margins (V) that `lubgm size` predicts at 27 C and
1.8 V with VCM = 0.95 V (run of section 4.2). Each output needs 0.25 V either way from VCM for
the step.

| figure | tt | ss | ff | need |
|---|---|---|---|---|
| room below VCM, to V(X1) + VDSAT(M5) | 0.375 | 0.353 | 0.398 | 0.250 |
| room above VCM, to V(Y1) - VDSAT(M9) | 0.490 | 0.488 | 0.491 | 0.250 |
| VCM_IN below the top of the input range | 0.387 | 0.299 | 0.474 | 0 |
| VCM_IN above the floor of the input range | 0.419 | 0.496 | 0.342 | 0 |
| saturation margin of M7, MT1, MT2 | 0.100, 0.102, 0.387 | 0.099, 0.101, 0.299 | 0.100, 0.103, 0.474 | 0 |
| least saturation margin of the others (MC0) | 0.126 | 0.105 | 0.148 | 0 |

The predicted swing, four times the smaller room (section 4.1, step 13), is 1.501, 1.410 and
1.591 V at tt, ss and ff, against the 1.2 V stretch row. Against the earlier sizes (section 2)
the room below VCM grew from 0.266 to 0.313 V to 0.353 to 0.398 V. The booster at gm/ID 20
lowers X1 and the NMOS cascodes at gm/ID 18 have a smaller VDSAT, and VCM 0.05 V lower takes
that much of the gain back. The room above VCM grew by about 0.19 V, from the PMOS roles at
higher gm/ID, the smaller sat_margin of M7 and the lower VCM, and now exceeds the room below by
0.09 to 0.14 V. On the earlier sizes a supply 10 % low lowered Y1 by 0.17 V at ff and 85 C
(*fc_ota on SKY130: studies*, section 12.1), and on the present sizes the step at ff, 85 C and
1.62 V settles (section 9). The folding sinks M3, M4 keep 0.24 to 0.28 V above their VDSAT. On
older sizes tests/cases/review/levels_op.sp found every device saturated at every corner
(*fc_ota on SKY130: studies*, section 3).

## 4. Sizing

### 4.1 Procedure

`lubgm size` sizes at tt and checks every corner against the targets of specs/integrator.tcl,
UGB 190 MHz at tt, gain 78 dB (12 dB over its row, for the swing row), phase margin 60 deg, 1.2
mA and 0.25 V of output room. Steps 1 to 9 set the design. Step 10 draws the current mirrors
in layout units and step 11 adds the wiring capacitance that steps 2 and 7 take in. Steps 12
and 13 predict noise and swing, which set no size.

1. **Roles.** Each role takes its model, L and gm/ID from size.tcl, pfet_01v8_lvt, 0.5 um and
   10 for the pair, nfet_01v8, 1 um and 7 for the sinks (little noise), nfet_01v8, 0.5 um and
   18 for the NMOS cascodes, nfet_01v8_lvt, 1 um and 20 for the boosters, and pfet_01v8 at
   12 and 14 for the PMOS sources and cascodes. The boosters, the NMOS cascodes and the PMOS
   roles took these values in the second re-size of 2026-12-23 (13, 14, 9.5 and 11 before),
   with VCM 0.95 V in place of 1.0 V (*fc_ota on SKY130: studies*, section 12, option
   s_comb_e). The CMFB pair MC1, MC2 (nfet_01v8_lvt, 1 um) took gm/ID 18 in place of 12 in the
   third re-size, which narrows the spread of the output common-mode error over the corners
   (*fc_ota on SKY130: studies*, section 13).
2. **Input transconductance.** gm1 = 2 pi f_u C_out, C_out being the load, the sense
   capacitor, one switch, the drains of M5 and M9 and the wiring allowance of the output
   (step 11), repeated until it settles (1.29 pF at tt).
3. **Currents and widths.** I1 = gm1 / (gm/ID)1 in each input device and cascode branch and
   10 uA in each booster, and widths from ID/W. The current sources mirror MB0 and take their
   widths in step 10.
4. **Finger grid.** A device outside the matched groups of step 10 takes an even count of
   fingers of at most 5 um on a 0.25 um grid, or one finger under 2 um. The input pair takes
   four units per device, each of an even count of fingers of at most 5 um on a 0.25 um grid.
   Its unit count must be even, so that M1 and M2 share one centroid in the rows of section 2,
   and `lubgm size` refuses an odd one. The planted fault input_pair_w_halved halves the
   finger width and keeps the units (section 8).
5. **Bias levels.** PC puts Y1 at VDSAT(M7) + 0.10 V (sat_margin, 0.15 V before the second
   re-size) below VDD, and MPC takes 3.88 um for the 18.7 uA (what MNC sinks less what MB2
   feeds) it carries there at tt.
6. **Gain.** A = gm1 (Ron || Rop), Ron = ro5 + (ro1 || ro3) (1 + ((1 + A_G) gm5 + gmb5) ro5),
   A_G = gmG / (gdsG + gdsGL), Rop = ro9 + ro7 (1 + (gm9 + gmb9) ro9). PMOS lengths go in
   rising sum, and the first pair that meets every target is kept.
7. **Phase margin.** 90 deg less atan(w Cm1 / gm1) for the pair, atan(w Cm5 / gm5) for M5
   and the phase of i5 / i1 = 1 / (1 + jw CGS5 / gm5 + jw C_X / (gm5 D + gmb5)) at X1, with
   CGS = 2/3 Cgg, Cm = 1/3 Cgg and D the booster drive. X1 and G5 form the booster doublet
   at f0 = sqrt(gm5 gmG / (C_X C_G)) / 2 pi, where C_X and C_G hold the wiring allowances of
   X1 and G5 (step 11). Y1 carries no signal current.
8. **Supply current.** The sum of the branch currents of the bias, core and CMFB.
9. **Ranges.** Outputs from V(X1) + VDSAT(M5) to V(Y1) - |VDSAT(M9)|, VCM_IN between
   V(X1) - |VTH(M1)| and V(TS) - |VDSAT(MT2)| - VSG(M1), and the signal path and bias
   saturated. A shortfall exits 2, names its device and corner, and writes nothing.
10. **Layout units.** Each matched group is drawn in whole units of one unit, a number of
    fingers of one finger width. The groups are the IBIAS mirrors (MB0, MB1, MB2, MT1, M7, M8,
    MGL5, MGL6), the NMOS bias (MN0, MNC, MC0), the CMFB loads (MC3, MC4, MC6), the cascode
    bias diode MPC, and the folding sinks M3, M4 with MC5. The first device named is the
    reference. For 1 to 32 units of the reference the unit is its width over that count,
    drawn as in step 4 with each finger on a 0.01 um grid, and every member is rounded to
    whole units. The first count at which every current ratio lies within 1 % of its target
    is kept. If no count does, `lubgm size` exits 2 and writes nothing. A mirror member is
    drawn at its current ratio times the width of the reference, as a mirror is laid out. MT1
    and M7 sit at a lower VDS than the diode MB0, so their ratios are then raised by the
    shortfall of current that the operating point at tt shows (5.8 % for MT1 and 5.9 % for
    M7), and the group is drawn again. The booster loads keep 1:2 of MB0. MPC keeps the width
    of step 5. MC5 takes the unit of M3 and is sized for the current of MC6 at the VGS of M3,
    at a ratio of 0.407 of the current of M3 at tt. sizes.tcl gives each matched device as
    `unit {finger_w F nf N} units U`, so that W = U N F (*fc_ota on SKY130: studies*,
    section 10).
11. **Wiring allowance.** A capacitance per node (X1, Y1, G5, the outputs and TAIL, the same on
    X2, Y2 and G6) is read from design/sky130/fc/wiring.tcl. `bin/lubgm wiring --kit sky130
    --sizes FILE` estimates it as C = c_wire (1 um x the sum of the widths at the node +
    10 um x the number of devices at the node). c_wire is the capacitance of a 0.5 um wide
    Metal1 wire from the areacap and perimeter capacitance of the PDK's Magic technology file,
    0.0940 fF per um. The allowances of X1, G5 and the outputs join C_X, C_G and C_out. Y1
    carries no signal current and TAIL lies at ac ground, so their allowances enter no figure.
    The file and the sizes are written in turn until the estimate no longer changes. For the
    present sizes the last step of that loop was not closed (section 4.2).
12. **Noise.** The input-referred density at 1 MHz sums, for each of the pairs M1/M2, M3/M4
    and M7/M8, twice the gate-referred density of one device times (gm / gm1)^2 (reference
    thesis, section 4.7, with the flicker noise kept). The gate-referred density is
    4kT gamma / gm plus a flicker part per um of width. Both are interpolated in gm/ID from the
    noise side table of the device at its L (*gm/ID tables: characterisation, lookup and
    check*, section 3) and held at the table's end beyond it. The cascodes' noise, divided by
    a further (gm ro)^2, is left out, and the tail's noise is common mode. The three largest
    contributors are named at each corner.
13. **Swing.** Each output moves from VCM by half the differential voltage, so the predicted
    swing is 4 x min(room below, room above) of step 9.

### 4.2 The run

The tables give `bin/lubgm size --kit sky130 --topology fc` of 2026-12-23, run after the third
re-size on the committed roles, specification and wiring allowance, with the phases of step 7,
f0 and the capacitances from lubgm::size::figures in the same evaluation (27 C, 1.8 V).
Cascodes of 0.35 and 0.5 um reach 70.2 and 75.5 dB at tt, so 1 um sources under 0.75 um
cascodes are kept. No lookup is held at an edge of the tables' VDS and VSB grid.

| figure | tt | ss | ff |
|---|---|---|---|
| dc_gain_db, ugb_mhz | 81.31, 189.8 | 81.77, 191.6 | 80.73, 187.4 |
| pm_deg, idd_ma | 72.6, 1.0832 | 72.3, 1.0779 | 72.9, 1.0904 |
| vn_1mhz_nv (nV/sqrt(Hz)), vpp_diff_v (V) | 21.40, 1.501 | 20.70, 1.410 | 22.24, 1.591 |
| phase of the pair, X1 and M5 at f_u (deg) | 3.20, 11.80, 2.42 | 3.04, 12.22, 2.45 | 3.38, 11.31, 2.38 |
| booster doublet f0 (MHz), f0 / f_u | 412, 2.2 | 405, 2.1 | 419, 2.2 |
| C_out (pF), C_X (fF), C_G (fF) | 1.29, 251, 331 | 1.32, 256, 331 | 1.27, 245, 332 |

The predicted phase margin fell from 80.3 to 72.6 deg at tt against the earlier sizes (section
2), mostly at X1 (5.08 deg before). The wider NMOS cascodes at gm/ID 18 and the larger wiring
allowances raise C_X and C_G, so the booster doublet moved from 3.5 to 2.2 times f_u.

The noise of step 12 splits as follows (nV/sqrt(Hz) at 1 MHz, both devices of each pair,
same run). The folding sinks give most of it at every corner, mostly as flicker noise, and
the thermal part of the whole is about 10.6 nV/sqrt(Hz). The tail MT1 adds nothing, as its
noise is common mode.

| contributor | tt | ss | ff |
|---|---|---|---|
| M3/M4 | 20.14 | 19.44 | 20.96 |
| M7/M8 | 5.29 | 5.14 | 5.48 |
| M1/M2 | 4.94 | 4.89 | 5.01 |
| thermal part of the total | 10.58 | 10.26 | 10.94 |

The table gives the matched groups of step 10 from the same run. The error is that of the
current ratio the widths set, against its target.

| group | unit | members, units | largest ratio error |
|---|---|---|---|
| IBIAS mirrors | 2 fingers of 3.6 um | MB0, MB1, MB2 4, MT1 65, M7/M8 33, MGL5/MGL6 2 | +0.93 % (M7) |
| NMOS bias | 2 fingers of 2.25 um | MN0 1, MNC 2, MC0 12 | 0 |
| CMFB loads | 10 fingers of 4.48 um | MC3/MC4 1, MC6 1 | 0 |
| cascode bias diode | 2 fingers of 1.94 um | MPC 1 | +0.09 % |
| folding sinks | 2 fingers of 3.4 um | M3/M4 5, MC5 2 | -0.28 % (MC5) |

The wiring allowance of step 11 (design/sky130/fc/wiring.tcl) is 29.1 fF at X1, 51.0 fF at
Y1, 16.1 fF at G5, 42.2 fF on each output and 78.6 fF at TAIL. The estimate and the sizes did
not settle on one pair: sizing on the estimate from sizes with M9, M10 at 290 um gives 285 um,
and the estimate from those gives 290 um again. The committed file holds the estimate from the
285 um sizes, on which `lubgm size` writes sizes.tcl with 290 um byte for byte. The gate area
of every transistor of fc_ota adds up to 2698.5 um2 (2494.5 um2 before MC1, MC2 grew from 38 to
140 um). The phases, f0 and capacitances of the
table come from lubgm::size::fc on the same inputs, called in tclsh.

tests/size.test recomputes gain and UGB at tt within 0.3 dB and 2 % from the operating point
of these sizes written into the test (M5 104.5 um, M9 290 um) and the output's wiring
allowance, and runs the command's refusals.

## 5. Figures over corners and mismatch

The table gives `signoff run signoff/fc_ota_sky130.toml` of 2026-12-23 on the present sizes
(the third re-size, with the step testbench reading the common mode after settling),
with signoff 1.6c on the schematic netlist at 27 C and 1.8 V. A stretch row does not fail the
check. Each PVT row gives the worst of the ac testbench at -40 and 85 C and at 1.62 and 1.98 V
at that corner. The figures of the run of the same day on the earlier sizes (section 2)
stand in *fc_ota on SKY130: studies*, section 10.2.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| dc_gain (dB) | >= 66 | 79.35 | 80.13 | 78.45 | met |
| ugb (MHz) | >= 100 | 198.8 | 202.9 | 193.4 | met |
| phase_margin (deg) | >= 55 | 72.27 | 71.80 | 72.77 | met |
| settling (ns), two step signs | <= 30 | 21.96, 22.09 | 22.40, 22.49 | 22.17, 22.33 | met |
| offset_sigma (mV), 40 fixed-seed samples | <= 3 | 1.81 | | | met |
| supply_current (mA) | <= 1.2 | 1.077 | 1.078 | 1.075 | met |
| noise_1mhz (nV/sqrt(Hz)), stretch | <= 10 | 21.23 | 20.60 | 22.01 | missed |
| swing (V), stretch | >= 1.2 | 1.572 | 1.515 | 1.618 | met |
| cmfb_error (mV), two step signs, end of phi2, stretch | <= 10 | 1.4, 2.0 | 5.5, 6.0 | 2.7, 2.0 | met |
| cmfb_phase_margin (deg), PHI1 closed, stretch | >= 45 | 56.26 | 54.11 | 58.60 | met with PHI1 closed, missed with PHI2 closed |
| dc_gain_pvt (dB), stretch | >= 66 | 74.51 | 75.01 | 73.88 | met |
| ugb_pvt (MHz), stretch | >= 100 | 174.1 | 178.2 | 168.4 | met |
| phase_margin_pvt (deg), stretch | >= 55 | 71.26 | 70.67 | 71.95 | met |
| supply_current_pvt (mA), stretch | <= 1.2 | 1.089 | 1.090 | 1.087 | met |
| settling_switches (ns), two step signs, stretch | <= 30 | 22.81, 22.89 | 23.37, 23.41 | 22.89, 23.06 | met |
| ktc_ratio, stretch | 0.772 to 1.228 | 0.980 | 0.984 | 0.974 | met |

Every binding row is met on the schematic. The swing and dc_gain_pvt stretch rows, which the
earlier sizes (section 2) missed (1.064 to 1.180 V, and 65.86 dB at ss, 85 C and 1.62 V), are
met. The least PVT gain is 73.88 dB at ff, 85 C and 1.62 V. Against the earlier sizes the phase
margin fell by 6.6 to 7.6 deg (section 4.2), the UGB rose by 3 to 4 %, the settling time fell
by 1.5 to 2.0 ns and the supply current rose by 0.05 to 0.06 mA. The noise row stays missed.
Section 7.4 gives the clock phases of the cmfb_phase_margin row, and section 7.1 the times at
which the testbench reads the output common mode.

The third re-size and the step testbench's reading after settling (section 7.1) meet the
cmfb_error stretch row. The table sets the signoff run of the second re-size (same day, CMFB
pair 38 um, common mode read at the end of the step's phi2) beside this one; every other row
moved by less than 0.1 dB, 0.1 ns, 0.01 mA and 0.02 V.

| row | second re-size, tt / ss / ff | present sizes, tt / ss / ff |
|---|---|---|
| cmfb_error (mV), two step signs | 1.1, 10.9 / 7.9, 17.0 / 5.6, 5.0 | 1.4, 2.0 / 5.5, 6.0 / 2.7, 2.0 |
| cmfb_phase_margin (deg) | 47.64 / 47.07 / 48.43 | 56.26 / 54.11 / 58.60 |
| supply_current (mA) | 1.072 / 1.074 / 1.071 | 1.077 / 1.078 / 1.075 |
| swing (V) | 1.585 / 1.534 / 1.622 | 1.572 / 1.515 / 1.618 |

## 6. Predicted against simulated

`bin/lubgm prove --config signoff/fc_ota_sky130.toml` runs the ac, noise and swing testbenches
at tt through `signoff sim` beside the predictions of sizes.tcl. The table gives its run of
2026-12-23 on the present sizes, with the errors of its run of the same day on the earlier
sizes (section 2). The command exits 0 with no listed miss.

| figure | predicted | simulated | error | earlier sizes | tolerance | verdict |
|---|---|---|---|---|---|---|
| dc_gain_db | 81.31 | 79.346 | +1.96 dB | +1.31 dB | 3 dB | pass |
| ugb_mhz | 189.8 | 198.781 | -4.5 % | -0.6 % | 25 % | pass |
| pm_deg | 72.6 | 72.269 | +0.5 % | +1.1 % | 25 % | pass |
| idd_ma | 1.0832 | 1.0767 | +0.6 % | +0.6 % | 25 % | pass |
| vn_1mhz_nv | 21.40 | 21.231 | +0.8 % | -1.6 % | 25 % | pass |
| vpp_diff_v | 1.501 | 1.572 | -0.071 V | +0.029 V | 0.15 V | pass |

At ss and ff the predictions of sizes.tcl lie 1.64 and 2.28 dB above section 5 in gain, -5.6
and -3.1 % from it in UGB, 0.5 and 0.1 deg above it in phase margin, -0.05 and +1.5 % from it in
supply current, +0.5 and +1.0 % from it in noise and -0.105 and -0.027 V from it in swing. The
gain error grew from +1.31 to +1.96 dB at tt, and its cause was not studied. The swing
testbench places its edge where the gain falls to 66 dB, past the VDSAT edge that `lubgm size`
takes, so the prediction reads low (*fc_ota on SKY130: studies*, section 12.3).
tests/prove.test checks the tolerances, pending list and refusals of the command.

## 7. Testbenches

Each ngspice deck under benches/ sinks 20 uA from IBIAS, loads each output with 1 pF and ties
it to VCMS through 1 G-ohm (*Design review table*, O3). Its table comes from section 5's run.

### 7.1 Integrator step (benches/step.sp)

The first integrator of Figure 5-3 (Cs = Ci = 1 pF, 2.2 us period) starts in feedback with the
ties, and both open by 50 ns. VCMS is then pulled 0.2 V up (first run) or down (second run),
and five clocked warm-up periods must bring the output common mode within 50 mV of VCM (*Design
review table*, Case 1). The sixth phi2 gives a 0.5 V differential step. settle_ns is the time
from that phi2 edge to the last entry of the output into the 0.5 mV band about the held output
plus 0.5 V (the same table, L1). Both signs print settle_ns in every run. A sign that fails its
warm-up, or ends phi2 outside the band, prints the phi2 length of 1088 ns, so the settling row
fails on it (the same table, N3). final_err_mv is the distance from the target at the end of
phi2. The input returns to zero after the step's phi2, so the later periods integrate nothing,
and the run goes on to 24.19 us. vcm_err_mv, the output common mode less VCM, is read after the
common-mode loop has settled, at the end of the eleventh phi2 after the displacement (24.185
us), so it is a reading at the end of phi2, while vcm_warmup_mv is read at the end of the fifth
phi1 (12.09 us). C2 enters each phi2 empty and shares the charge of C1 with it, so C2/C1 = 1
leaves half of the displacement's residue per refresh (a measured ratio of 0.498 to 0.500 a
period, *fc_ota on SKY130: studies*, section 13.1), and eleven refreshes leave under 0.3 mV of
it. Read at the end of the step's phi2, the sixth refresh, about 5 mV of it was left.

| figure, up and down | tt | ss | ff |
|---|---|---|---|
| err_30ns_mv | 0.15, 0.15 | 0.15, 0.15 | 0.16, 0.17 |
| vcm_warmup_mv | 14.0, 24.8 | 6.9, 28.0 | 22.5, 21.0 |
| vcm_err_mv | 1.41, 2.01 | 5.50, 6.05 | 2.72, 2.05 |
| final_err_mv | 0.13, 0.13 | 0.12, 0.12 | 0.14, 0.15 |

tests/step_hand.test sets settle_ns beside a single-pole estimate. On the earlier sizes
(section 2) it gave 18.2 against 23.67 ns at tt, and it has not been run on the present sizes.
tests/step_tail.test checks that a slow doublet in a behavioural amplifier fails the measure,
and that an amplifier clipped 0.6 mV short of the rising target prints 1088 ns for that sign.
The fault step_one_sign_off (section 8) makes one sign end about 1 mV off in the signoff run
itself. At the end of phi2 the output common mode of the schematic stands 1.4 to 6.0 mV from
VCM (section 5), within the 10 mV stretch row. What is left is the offset of the CMFB pair: MC6
copies MC4 at a larger VSD, and the pair must move the difference of the two currents over gm
of MC2 (*fc_ota on SKY130: studies*, section 13.3). On the extracted netlist of the development
run it stands 2.2 to 8.6 mV from VCM at the end of phi2 and 90 to 152 mV at the end of phi1,
where the coupling of PHI2 into VCMS moves it in every period (section 2). A 0.2 V displacement
of VCMS at the start and a step of 24.19 us make each run about twice as long as before (46
against 23 s in the study).

### 7.2 Offset (benches/offset.sp)

vos_mv is the differential output in the ac testbench's feedback times (1 + T) / T, over 40
seeds at tt with the PDK's mismatch switch, which varies each threshold. The samples of the
run of section 5 lie from -4.12 to +3.24 mV about a mean of +0.16 mV, with a sigma of 1.81 mV
(1.93 mV on the earlier sizes of section 2). Seeds 1 to 200 gave 2.38 mV on the sizes of
commit 078f79b. tests/offset_hand.test sets a Pelgrom estimate beside the sigma of the 40
samples. It gave 2.45 mV beside 1.93 mV on the earlier sizes and has not been run on the
present sizes.

### 7.3 Noise (benches/noise.sp)

`.noise` on the ac testbench's feedback gives the input-referred density at 1 MHz (section 5).
`lubgm size` predicts it from the noise tables (section 4.2), 21.40 nV/sqrt(Hz) at tt against
21.23 simulated, and names the folding sinks the largest contributor (20.14 nV/sqrt(Hz) of the
pair M3, M4, mostly flicker noise). tests/noise_hand.test rebuilds each part from 4kT gamma/gm
and the noise tables.

*fc_ota on SKY130: studies*, section 11, traces the missed stretch row to the sinks and
proposes sinks of L 4 um at gm/ID 4 with the pair at gm/ID 14. A trial of 2026-12-23 sized
fc_ota with those two roles added to the roles of section 4.1 and ran the testbenches on it.
The noise read 8.71 to 9.08 nV/sqrt(Hz), within the row, but the common-mode loop kept 21.5 deg
of phase margin against the 45 deg of the cmfb_phase_margin stretch row, and the PVT phase
margin fell to 52.93 deg at ss, 85 C and 1.98 V, under its 55 deg row. The noise roles were
therefore not carried, and the noise row stays listed (section 10).

### 7.4 Common-mode loop (benches/cmfb.sp)

The loop is broken between VCMS and VCMC, which the other testbenches wire together, and
measured by Middlebrook's double injection. The testbench holds PHI1 at VDD and PHI2 at 0, so
C2A and C2B stand apart from C1A and C1B, and every figure below is one of PHI1 closed. With
PHI2 closed, C2 across C1, the phase in which each integrator step settles, the loop's phase
margin is under the 45 deg of the cmfb_phase_margin stretch row, on the schematic at tt and on
the extracted netlist at tt, ss and ff. That was found with the two clock levels of the
testbench swapped, a case the committed testbench does not run; the loop stays stable and the
differential step is not hurt (signoff/pending). tests/cmfb_hand.test sets its crossing beside
a hand estimate and checks its arithmetic on a loop of known gain.

| figure | tt | ss | ff |
|---|---|---|---|
| cmfb_ugb_mhz | 89.7 | 96.2 | 82.7 |
| cmfb_gain_db | 83.93 | 84.27 | 83.56 |
| cmfb_phase_margin (deg), PHI1 closed | 56.26 | 54.11 | 58.60 |

The wider CMFB pair of the third re-size lowered the crossing from 120.6 to 127.7 MHz (second
re-size) to 82.7 to 96.2 MHz, and raised the phase margin from 47.07 to 48.43 deg to 54.11 to
58.60 deg. The study of section 13 names the pair's gate capacitance at VCMS as the likely
cause, which no run has isolated.

### 7.5 Swing (benches/swing.sp)

The probe's DC value steps from -1.75 to +1.75 V, and vpp_diff_v is the width about zero output
where the loop gain at 1 Hz stays at or above 66 dB (*Design review table*, O6). The run of
section 5 reads 1.572, 1.515 and 1.618 V at tt, ss and ff, with its edges at plus and minus
0.786, 0.758 and 0.809 V. tests/swing_hand.test sets the width
beside four times the smaller room of one output from the output common mode in its `.op`,
and its fixture holds the figures of the run of section 5. On the earlier sizes
(section 2) it gave 1.138, 1.061 and 1.215 V against 1.130,
1.064 and 1.180 V from the testbench. It has not been run on the present sizes. There the
prediction of `lubgm size` (1.501, 1.410 and 1.591 V) lies 0.03 to 0.12 V under the testbench
(section 6).

### 7.6 Loop gain (benches/ac.sp)

A probe breaks the unity-gain feedback, and voltage and current injection give the loop gain,
read as dc_gain_db, ugb_mhz, pm_deg and idd_ma (section 5). tests/ac_bench.test checks it on an
amplifier of known figures and on fc_ota at tt with no singular-matrix warning.

### 7.7 kT/C (benches/ktc.sp)

The testbench holds the switched network of the first integrator (Figure 5-3) on both sides,
with Cs = Ci = 1 pF, 1 pF on each output and the ideal switches of section 7.1 (100 ohm on,
1 T-ohm off). An ideal amplifier of gain 10^5 closes the loop, so the testbench contains no
kit device and gives the same figures on both kits. A `.noise` run in each phase gives the
density of one closed switch and the noise integrated from 100 kHz to 10 THz, of the
differential voltage on Cs in phi1 and of the differential output in phi2. ngspice 45 loads a
switch at its off resistance in `.ac` and `.noise` whatever its control voltage, so each run
sets the off resistance of that phase's closed switches to 100 ohm. A transient of 1000
periods of 4 ns then places a trnoise source in series with each switch. Each phase lasts
1.6 ns, eight of the 200 ps time constants of two closed switches and Cs. Each source draws a
sample of rms sqrt(S/(2 NT)) every NT = 5 ps, which gives the one-sided density S, and the
control block takes S from the `.noise` run. The transient takes the differential voltage on
Cs at the end of each phi1 and the step of the differential output across each phi2.

`bin/lubgm ktc --work DIR` runs the testbench and passes when the rms of each set of samples
lies within 22.8 % of its `.noise` figure and each `.noise` figure lies within 1 % of the
hand kT/C of Cs = 1 pF. The tolerance is six standard deviations of the ratio, taken as the
larger of sqrt(2/N)/2 (2.2 % at N = 1000, that of a variance halved for an rms) and the 3.8 %
that sixteen runs showed (below). The
differential voltage on Cs holds kT/C of two sides, sqrt(2 kT/Cs). The output step holds kT/C
of both phases on both sides, 2 sqrt(kT/C) for Cs = Ci. The command runs ngspice without a
start file, and `--kit K` runs it in a kit's configuration. The table gives `bin/lubgm ktc
--work build/ktc/cli` of 2026-12-23 (ngspice 45, 27 C, 27 s).

| figure | testbench | hand |
|---|---|---|
| ktc_density_nv, one switch (nV/sqrt(Hz)) | 1.287 | sqrt(4kT 100 ohm) = 1.287 |
| ktc_noise_uv, Cs after phi1, `.noise` (uV rms) | 91.01 | 91.04 |
| ktc_vrms_uv, Cs after phi1, 1000 samples (uV rms) | 84.92 (ratio 0.933) | |
| ktc_out_noise_uv, output step, `.noise` (uV rms) | 128.70 | 128.75 |
| ktc_out_vrms_uv, output step, 1000 samples (uV rms) | 124.36 (ratio 0.966) | |

trnoise in ngspice 45 differs in every run whatever the seed. Over sixteen runs of the
command the ratios averaged 0.985 (Cs) and 0.983 (output), each with a standard error under
1 %, and their standard deviations were 3.8 % and 2.9 % against 2.2 % from the sample count
alone, as trnoise's generator wanders more than counting allows. A tolerance of
3 sqrt(2/N) (13.4 %) would then be about 3.5 standard deviations and fail a clean run now and
then, so the measured 3.8 % sets it. The bias of about -1.5 % is a fifteenth of the
tolerance. The interpolation of trnoise
between its samples accounts for a computed -0.6 % (NT is a fortieth of the 200 ps time
constant), and the finite gain for 0.002 %. The generator's variance also wanders over long
runs. Two runs of 20000 periods read ratios of 0.72 and 1.17 in their last tenths, so the
sample count stays at 1000. The integration range of `.noise` leaves out under 0.1 % of
either figure. tests/ktc.test checks the arithmetic on fixed samples, both limits of each
ratio and of each hand comparison, refusals of missing and garbled output, trnoise through an
RC pole against NA sqrt(NT/(2RC)), the testbench in the configuration of each kit, and Cs
doubled in a copy of the deck, which fails.

The integrator's input-referred noise per sample adds the amplifier's noise to kT/C. With
`--header` and `--netlist`, as signoff runs it at each corner, `bin/lubgm ktc` also runs
benches/ktc_amp.sp, a `.noise` of fc_ota in the phi2 configuration (Cs, Ci, 1 pF loads,
switches as noiseless 100 ohm, clocks held). It gives the noise of the differential voltage
on Cs, the charge each phi2 leaves in the integrator, integrated from 227 kHz (half the
2.2 us clock of section 7.1) to 100 GHz, as ktc_amp_uv. Its DC feedback runs through
1 G-ohm, open from about 160 Hz up. The closed-loop bandwidth ktc_amp_f3db_mhz sets the one-pole
estimate ktc_amp_onepole_uv (the density at a fifth of it over pi/2 times it), which
tests/ktc.test holds within 15 % of ktc_amp_uv at tt. Flicker noise below 227 kHz and the
output's own noise at the next stage's sampling instant are left out. ktc_phi2_uv is the
phi2 kT/C referred to Cs through the charge gain of 0.99998, and ktc_total_uv the root sum of
squares of the three parts. The table gives `signoff run signoff/fc_ota_sky130.toml` of
2026-12-23 on the present sizes (27 C, 1.8 V, schematic netlist), whose stretch row ktc_ratio
prints the ratio of each run.

| figure (uV rms unless given) | tt | ss | ff |
|---|---|---|---|
| ktc_noise_uv, phi1 kT/C on Cs | 91.0 | 91.0 | 91.0 |
| ktc_phi2_uv, phi2 kT/C | 91.0 | 91.0 | 91.0 |
| ktc_amp_uv, amplifier | 117.0 | 114.8 | 119.4 |
| ktc_amp_onepole_uv | 123.6 | 120.7 | 126.9 |
| ktc_amp_f3db_mhz (MHz) | 70.6 | 72.0 | 68.7 |
| ktc_total_uv | 173.9 | 172.5 | 175.6 |
| ktc_ratio, ktc_out_ratio | 1.045, 1.003 | 1.013, 1.041 | 0.971, 0.988 |

### 7.8 Step with the kit's switches (benches/step_switches.sp)

The testbench is the integrator step of section 7.1 with transmission gates of the PDK in place
of the ideal 100 ohm switches S1 to S4 on both sides. The gates are the subcircuits sw_s1 to
sw_s4 of an include file written by `bin/lubgm switch --kit sky130 --out
build/sky130/netlist/switches.spice`. Each switch clock runs from 0 V to the supply beside its
complement, and the right-plate switches S3 and S4 open 2 ns before S1 and S2. The warm-up, the
displaced VCMS, the ties and the measures are those of section 7.1. For each sign the testbench
also prints end_error_mv, the distance of the output from the ideal value at the end of phi2
along the step (negative where the step falls short), and settle_own_ns, the time to the last
entry into the 0.5 mV band about the output's own value at the end of phi2.

`bin/lubgm switch` sizes S1, S2 and S4 for 100 ohm at their worst level and corner from the
on-resistance of a unit gate at tt, ss and ff, and gives S3 the least width of the PDK. At
100 ohm the channel charge of S3, shared between Cs and the level-dependent S1, moved the end
value 0.34 mV further from the ideal one (*fc_ota on SKY130: studies*, section 9). The table
gives the gates (nfet_01v8 and pfet_01v8, L = 0.15 um) from `bin/lubgm switch --kit sky130` of
2026-12-23.

| switch | connects | nfet W um (fingers) | pfet W um (fingers) | levels (V) | worst on-resistance tt / ss / ff (ohm) |
|---|---|---|---|---|---|
| S1 | input to the left plate | 34.51 (7) | 34.51 (7) | 0.25 to 0.75 | 79.9 / 98.8 / 63.2 |
| S2 | left plate to vcm_in | 16.08 (4) | 16.08 (4) | 0.5 | 89.0 / 100.9 / 77.7 |
| S3 | right plate to vcm_in | 0.42 (1) | 0.42 (1) | 0.5 | 4539 / 6166 / 3637 |
| S4 | right plate to the amplifier input | 16.08 (4) | 16.08 (4) | 0.5 | 89.0 / 100.9 / 77.7 |

The table gives the figures at tt, ss and ff (27 C, 1.8 V) from `signoff run
signoff/fc_ota_sky130.toml` of 2026-12-23 on the present sizes, whose stretch row
settling_switches reads settle_ns. `bin/lubgm switch` takes the supply and VCM_IN of the
specification and not the amplifier's sizes, and VCM_IN stays 0.5 V. The study of the switch
arrangement was made on sizes older than the earlier sizes of section 2, on which the step
settled in 25.71 to 26.78 ns.

| figure, up and down | tt | ss | ff |
|---|---|---|---|
| settle_ns (at most 30) | 22.81, 22.89 | 23.37, 23.41 | 22.89, 23.06 |
| settle_own_ns | 21.93, 21.99 | 22.55, 22.57 | 21.92, 21.95 |
| end_error_mv | -0.131, -0.133 | -0.120, -0.121 | -0.142, -0.161 |
| err_30ns_mv | 0.16, 0.17 | 0.16, 0.17 | 0.17, 0.19 |
| vcm_warmup_mv | 7.5, 31.1 | 2.1, 32.1 | 18.3, 25.1 |
| vcm_err_mv | 3.1, 16.3 | 0.4, 17.6 | 9.3, 12.4 |

This testbench still reads vcm_err_mv at the end of the step's phi2 (13.185 us), with about 5
mV of the displacement left, and no row reads it.

Every step settles inside 30 ns and ends at least 0.34 mV inside the 0.5 mV band. At tt the end
error lies within 0.004 mV of the final error of the step with ideal switches in the same run
(0.126 and 0.131 mV, section 7.1), which the amplifier's finite loop gain sets.
tests/step_switches.test checks the sizing (the worst on-resistance within 3 % of the target, a
target beyond the widest gate refused, S2 against an ac analysis). It sets the end error that a
16.08 um S3 adds (-0.339 mV) beside a lumped model of its channel charge on Cs (-0.254 mV), and
settle_ns beside settle_own_ns and the end error through a single pole.

## 8. Planted faults

Each fault is a patch under tests/faults/ that a `[[fault]]` entry applies to a copy of the
project. The table gives the faults check of the signoff run of section 5 beside the
predictions of section 4.2.

| fault | figure | predicted tt / ss / ff | simulated tt / ss / ff | entry, verdict |
|---|---|---|---|---|
| input pair W halved (finger width halved, units kept), same tail current | ugb_mhz | 149.0 / 150.6 / 146.7 | 150.8 / 153.8 / 146.5 | input_pair_w_halved, listed |
| | settle_ns | | 27.25 to 27.89 | input_pair_w_halved_settling, listed |
| | dc_gain_db | 79.27 / 79.74 / 78.70 | 77.14 / 77.92 / 76.23 | |
| | pm_deg | 78.4 / 78.2 / 78.7 | 78.36 / 78.16 / 78.60 | |
| gain enhancement removed | dc_gain_db | 63.69 / 64.58 / 62.42 | 62.32 / 63.54 / 60.73 | gain_enhancement_removed, caught |
| | pm_deg | 76.8 / 76.7 / 76.9 | 80.67 / 80.59 / 80.79 | |
| load doubled in the step testbench | settle_ns | | 32.25 to 33.37 | load_doubled, caught |
| CMFB clocks held in the step testbench | vcm_warmup_mv | | 270.7 to 361.5 | cmfb_clocks_held, caught |
| | settle_ns | | 1088 (warm-up failed) | |
| falling step's input 1 mV too large in the step testbench | settle_ns | | 1088 falling at each corner, rising as without the fault (least 21.98) | step_one_sign_off, caught |

The halved pair keeps about 0.76 of the UGB in simulation (0.78 predicted), so UGB stays above
100 MHz (*Design review table*, L3), and its offset sigma was 2.61 mV on the sizes of commit
078f79b. On the earlier sizes (section 2) the settling row caught it by one step sign at ss
(30.02 ns). On the present sizes the halved pair settles in 27.25 to 27.89 ns against 21.96 to
22.49 ns without the fault, so the settling row no longer catches it, and no other row of the
SKY130 specification does. The faults check of the run of section 5 passed 4 of its 6 entries
and failed on the two input_pair_w_halved entries, which catch nothing. The run printed SIGNOFF
FAIL for this reason, with the spec check open. When it ran, signoff/pending held an entry for
input_pair_w_halved but none for input_pair_w_halved_settling, which it holds now (section 10).
Without the boosters the gain falls by 16.5 to 17.7 dB. tests/faults.test checks that each
patch applies to the tree.

## 9. Crossings

The ac and step testbenches ran once at each crossing the ranges allow (schematic netlist),
outside CI, by `signoff sim tests/cases/crossings/fc_ota_sky130_crossings.toml BENCH --corner
NAME`, a configuration with four more corners, on the sizes of the second re-size (run of
2026-12-23). The step testbench ran once more at the two crossings of the first two rows on the
present sizes (same day), and the table gives those runs. The ac testbench also runs the
specification's PVT stretch points (-40 and 85 C, 1.62 and 1.98 V) at each of them, and the
table gives the crossing itself. Settling and the final error are given as the range over both
step signs.

| crossing | dc_gain_db | ugb_mhz | pm_deg | idd_ma | settle_ns | final_err_mv |
|---|---|---|---|---|---|---|
| ss, -40 C, 1.8 V, R and C high | 80.45 | 243.9 | 70.77 | 1.063 | 19.65 to 19.92 | 0.106 to 0.110 |
| ff, 85 C, 1.62 V, R and C low | 73.79 | 168.4 | 72.60 | 1.075 | 27.05 to 28.41 | 0.286 to 0.332 |
| ss devices, R and C low, 27 C | 80.07 | 207.7 | 71.24 | 1.074 | | |
| ff devices, R and C high, 27 C | 78.44 | 188.9 | 73.27 | 1.071 | | |

Every crossing meets the ac rows. The least gain of these runs and of the PVT stretch points of
section 5 is 73.79 dB at ff, 85 C and 1.62 V. At ff, 85 C and 1.62 V both step signs now settle
inside 30 ns and end phi2 0.29 to 0.33 mV from the value the step must reach. On the earlier
sizes (section 2) neither sign settled there (2.09 to 2.49 mV at the end of phi2), as the
supply 10 % low took the room above VCM (*fc_ota on SKY130: studies*, sections 8 and 12). The
specification holds the settling row at 1.8 V only, and at this crossing the present sizes
leave 1.59 ns to its 30 ns. At the end of phi2 the output common mode stands 1.9 to 2.6 mV from
VCM there and 7.4 to 7.9 mV at ss and -40 C.

## 10. Open items

signoff/pending lists the following items of fc_ota on SKY130.

- fc_ota_sky130:spec, six rows met on the schematic with no extracted netlist in the
  configuration; the settling row fails on the extracted netlist of the development run
  (section 2).
- lubgm:layout:fc_ota_sky130, the whole block drawn and through signoff's DRC and LVS in a
  development run, with the layout of the configuration still empty (section 2).
- lubgm:stretch:sky130:cmfb_phase_margin, met with PHI1 closed and missed with PHI2 closed
  (section 7.4).
- lubgm:stretch:sky130:cmfb_error_phi1, met at the end of phi2 and missed at the end of phi1 on
  the extracted netlist (section 2).
- lubgm:stretch:sky130:noise_1mhz, missed (sections 5 and 7.3). `lubgm size` predicts the
  noise (section 4.2) but does not size for it, and the roles of the noise study were not
  carried (section 7.3).
- fc_ota_sky130:faults:input_pair_w_halved and
  fc_ota_sky130:faults:input_pair_w_halved_settling, a fault that no row of the specification
  catches (section 8).
- lubgm:char:temperature and the views (lubgm:views:lef, lubgm:views:verilog_a and
  lubgm:views:datasheet), not built.

The stretch rows swing and dc_gain_pvt are met on the present sizes and no longer listed,
cmfb_error is met on the schematic at the end of phi2, and the step settles at ff, 85 C and
1.62 V (section 9).

## 11. Studies

*fc_ota on SKY130: studies* gives each study with its run. Its sections are 1 CMFB current,
2 UGB target, 3 Levels at the operating point, 4 Phase-margin estimate, 5 First design (sized
without the tool), 6 Common-mode refresh without the ties, 7 Current injection, 8 Crossings,
9 Transmission gates in the step testbench, 10 Layout units, wiring allowance and the re-size
of 2026-12-23, 11 Input-referred noise at 1 MHz, 12 Output swing and the step at 1.62 V and
13 Output common-mode error of the step testbench. Section 12 compares the options s_comb_b,
s_comb_d and s_comb_e in simulation, and the present sizes carry s_comb_e. Section 13 compares
fourteen options for the common-mode error, and the present sizes and the step testbench carry
its recommendation.
