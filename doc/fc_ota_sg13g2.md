# fc_ota on SG13G2

## 1. Overview

fc_ota is the amplifier of the first integrator of the fifth-order modulator of the reference
thesis (S. Wong, *The Analysis and Design of Integrated Capacitive Displacement Sensors*,
Figure 5-3), a fully differential folded cascode (section 4.2, Figure 4-1) with
single-transistor gain enhancement (section 4.3, Figures 4-6 and 4-7) and switched-capacitor
output common-mode feedback (section 4.4, Figures 4-10 and 4-11). This version is built in the
IHP SG13G2 PDK at 1.2 V with 1 pF on each output, against the specification
signoff/fc_ota_sg13g2.limits.toml. `bin/lubgm size --kit ihp-sg13g2 --topology fc` writes
design/ihp-sg13g2/fc/sizes.tcl, and `bin/lubgm emit` writes from it the schematics and symbols
of fc_ota and of its input-pair cell fc_inpair. The layout is not drawn, so the figures in this
note are taken on the schematic netlist. Three `[[rebuilt]]` entries of
signoff/fc_ota_sg13g2.toml hold the committed sizes, schematics and symbols equal to those that
`make size schematic` rebuilds.

## 2. Circuit

The circuit is that of *fc_ota on SKY130*, section 2, with the NMOS cascodes M5 and M6 boosted
and the PMOS cascodes M9 and M10 not. With PMOS boosters as well, the output room at ss would
fall 0.11 V short of the 0.25 V needed (*fc_ota on SG13G2: studies*, section 3). On SG13G2 all
devices are sg13_lv_nmos or sg13_lv_pmos, the capacitors are cap_cmim, the top sources M7
and M8 are held 0.02 V above their VDSAT instead of 0.10 V, and each booster runs at 20 uA
instead of 10 uA (section 4.1). The table gives the pins, those of
the SKY130 block in the same order (tests `same-subckt-fc_ota` and `same-subckt-fc_inpair` in
tests/netlist.test).

| pin | type | function |
|---|---|---|
| VINP, VINN | input | differential input, common mode VCM_IN (0.14 V) |
| VOUTP, VOUTN | output | differential output, common mode held at VCM |
| VCM | input | output common-mode reference (0.66 V), gate of MC1 and level of C2A, C2B on PHI1 |
| VCMS | analog | common node of the sense capacitors C1A, C1B |
| VCMC | input | gate of the CMFB sense device MC2, tied to VCMS in the testbenches except cmfb |
| IBIAS | input | 20 uA reference current sunk from the pin through the diode MB0 |
| PHI1, PHI2 | clock | non-overlapping CMFB clocks, 0 V to VDD |
| VDD, VSS | supply | 1.2 V and ground |

The table lists the devices of design/ihp-sg13g2/fc/sizes.tcl, the sizes of the second
re-size of 2026-12-23 (called the present sizes below: M7 held 0.02 V above its VDSAT and the
CMFB pair at gm/ID 16, section 4.1), with the gm/ID of their sizing role and the drain currents
at tt that `bin/lubgm size --kit ihp-sg13g2 --topology fc` prints (27 C, 1.2 V). A device of a
matched group is drawn in whole units of its group's unit (*fc_ota on SKY130*, section 4.1,
step 10), given in parentheses as units x fingers per unit x finger width. The other devices
give their finger count.

| function | devices | model, W/L (um), fingers or units | gm/ID (1/V) | current (uA) |
|---|---|---|---|---|
| input pair (cell fc_inpair, common centroid) | M1, M2 | sg13_lv_pmos 266/0.35, 4 units of 14 fingers of 4.75 um | 22 | 85.0 each |
| tail source, cascode | MT1, MT2 | sg13_lv_pmos 2486.88/2 (44 x 12 x 4.71 um), 1240/1 (248) | 22 | 169.9 |
| top sources, PMOS cascodes (unboosted) | M7, M8, M9, M10 | sg13_lv_pmos 1243.44/2 (22 x 12 x 4.71 um), 640/1 (128) | 22 | 85.0 |
| folding sinks (CMFB-controlled) | M3, M4 | sg13_lv_nmos 152/2 (10 x 4 x 3.8 um) | 14 | 170.0 |
| NMOS cascodes (boosted) | M5, M6 | sg13_lv_nmos 100/0.5 (20) | 22 | 85.0 |
| boosters, booster loads | MG5, MG6, MGL5, MGL6 | sg13_lv_nmos 38/1 (8), sg13_lv_pmos 282.6/2 (5 x 12 x 4.71 um) | 22 | 20.3 |
| IBIAS diode, NMOS and cascode bias feeds | MB0, MB1, MB2 | sg13_lv_pmos 282.6/2 (5 x 12 x 4.71 um) | 22 | 20.0, 20.4, 20.2 |
| NMOS bias diode, cascode bias sink | MN0, MNC | sg13_lv_nmos 9.16/1 (1 x 2 x 4.58 um), 18.32/1 (2 x 2 x 4.58 um) | 14 | 20.4, 47.5 |
| PMOS cascode bias diode | MPC | sg13_lv_pmos 19.16/1 (1 x 4 x 4.79 um) | from its VSG | 27.3 |
| CMFB tail, pair | MC0, MC1, MC2 | sg13_lv_nmos 109.92/1 (12 x 2 x 4.58 um), 81/1 (18) | 14, 16 | 241.2, 120.6 each |
| CMFB loads, mirror | MC3, MC4, MC6 | sg13_lv_pmos 27.66/0.5 (1 x 6 x 4.61 um) | 8 | 120.6, 123.8 |
| sink reference diode | MC5 | sg13_lv_nmos 106.4/2 (7 x 4 x 3.8 um, the unit of M3) | 14 | 123.8 |
| sense and switched capacitors | C1A, C1B, C2A, C2B | cap_cmim 7 x 7 | | |
| CMFB transmission gates, clock inverters | MS1N to MS8P, MI1N to MI2P | sg13_lv_nmos, sg13_lv_pmos 1/0.13, MI1P and MI2P 2/0.13 | | |

The biases are mirrored from the diode MB0 on IBIAS. MPC carries what MNC sinks less what MB2
feeds and is sized for that current, so that the source of M9 (Y1) sits VDSAT(M7) plus 0.02 V
below VDD. In the common-mode loop the pair MC1, MC2 steers the current mirrored by MC4 and MC6
into the diode MC5, which drives the sinks M3 and M4. MC5 is drawn in the unit of M3 and sized
for the current of MC6 at the VGS of M3 at the predicted operating point.

## 3. Levels and ranges

The levels of specs/integrator.tcl are VCM = 0.66 V and VCM_IN = 0.14 V, each in the middle of
the window that the worst corner leaves on each side (*fc_ota on SG13G2: studies*, sections
1.3 and 6). The table gives the ranges and saturation margins that `bin/lubgm size --kit
ihp-sg13g2 --topology fc` prints for the present sizes (V, 27 C, 1.2 V), by the rules
of *fc_ota on SKY130*, section 4.1, step 9.

| range or margin | tt | ss | ff | need |
|---|---|---|---|---|
| room below VCM | 0.292 | 0.251 | 0.331 | 0.250 |
| room above VCM | 0.286 | 0.292 | 0.282 | 0.250 |
| VCM_IN below the top of the input range | 0.423 | 0.381 | 0.467 | 0 |
| VCM_IN above the floor of the input range | 0.263 | 0.266 | 0.256 | 0 |
| saturation margin of M3 | 0.098 | 0.140 | 0.059 | 0 |
| saturation margin of M7 (MT1 within 1 mV) | 0.020 | 0.015 | 0.025 | 0 |
| saturation margin of M1 | 0.155 | 0.162 | 0.144 | 0 |
| saturation margin of MC0 | 0.160 | 0.122 | 0.196 | 0 |

MT2, MNC and MGL5 keep 0.38 V or more. Four times the smaller room gives a predicted swing
of 1.146, 1.005 and 1.128 V at tt, ss and ff, which no SG13G2 row holds. M7 and MT1 sit at a
VDS of 0.051 to 0.069 V, under the lowest VDS of the tables (0.075 V), where `lubgm size`
holds their lookups and says so. A `.op` of the
schematic of 2026-12-22 at each corner
(tests/cases/review/vds_grid/design_points.tcl, 2026-12-22, the operating point of the ac
testbench) puts M7 and MT1 36, 43 and 49 mV past the VDSAT of the model at ss, tt and ff, and M3
140, 98 and 59 mV past it. The ranges of the table were not compared with it. The operating
point of the study's core matched the tables within 8 mV (*fc_ota on SG13G2: studies*,
section 7).

## 4. Sizing

### 4.1 Roles and targets

The procedure is that of *fc_ota on SKY130*, section 4.1. The SG13G2 roles of
lib/lubgm/size.tcl give each device the model and gm/ID of section 2 and one length, except the
PMOS sources (MB0, MB1, MB2, MT1, M7, M8, MGL5, MGL6), tried at 0.5, 1, 1.5 and 2 um, the PMOS
cascodes (M9, M10, MT2), tried at 0.35, 0.5, 0.75 and 1 um, and MPC at 1, 2 or 4 um. The UGB
(190 MHz at tt), supply (1.2 mA) and room (0.25 V) targets are shared with SKY130. Three of its
steps were set on this design (*fc_ota on SG13G2: studies*, section 10). MC5 and MPC keep the
finger grid of the other devices (step 4), MPC is sized for the current it carries (step 5,
26.7 uA at tt), and the phase-margin estimate takes the booster doublet (step 7), which lay at
1.7 times the UGB on the first SG13G2 design against 4.1 times on SKY130.

The layout units (step 10) keep the SKY130 rules. The booster loads MGL5 and MGL6 are drawn at
1:1 of MB0, as each booster runs at 20 uA. The IBIAS mirrors take a unit of 12 fingers of
4.71 um, and the ratios of MT1 and M7 are raised by 3.6 % and 3.5 % for their lower VDS. The
wiring allowance (step 11) comes from design/ihp-sg13g2/fc/wiring.tcl, estimated with
0.0967 fF per um of Metal1 from the PDK's Magic technology file. With it, 100 fF at X1 costs
3.0 deg of predicted phase margin on the present sizes (tests/size.test), and at 10 uA of
booster current no pair of lengths held a 55 deg estimate on the sizes of that study. The boosters therefore run at 20 uA on SG13G2, the
kit's entry of currents in lib/lubgm/size.tcl (*fc_ota on SG13G2: studies*, section 12).

The second re-size of 2026-12-23 set two inputs of `lubgm size` for the stretch rows. The cascode
bias PC holds M7 0.02 V above its VDSAT (sat_margin of kit_parts, 0.05 V before), which keeps
the PMOS cascodes M9, M10 saturated at the ends of the step and lifts the phase margin at ff,
85 C and 1.32 V over its PVT row. The CMFB pair MC1, MC2 runs at gm/ID 16 (14 before), which
narrows the spread of the output common-mode error. M7 then has less VDS, its output
resistance falls, and the 76 dB gain target takes 2 um sources under 1 um cascodes (1.5 and
0.75 um before), which raises the gate area from 9386.4 to 16839.4 um2 (*fc_ota on SG13G2:
studies*, section 15).

The SG13G2 entry of kit_targets in specs/integrator.tcl sets the gain target to 76 dB, as the
static error at the end of the step took 0.42 mV of the 0.5 mV band at 72 dB and 0.27 mV at
77 dB in ngspice. It sets the phase-margin target to the row's 55 deg, as no pair of lengths
with 76 dB reaches a 60 deg estimate and the estimate read 1 to 5 deg below ngspice on the
SG13G2 designs tried before the wiring allowance. On the present design it reads 1.3 deg below
(section 6). The 2 um sinks gave gain at no cost in phase margin, while a longer NMOS
cascode or booster lowered it (*fc_ota on SG13G2: studies*, section 9). Tests
`size-kit-targets`, `size-sg13g2-gain-inside` and `size-sg13g2-gain-past` (tests/size.test)
hold the targets and the edge of the search. A gain target of 76.09 dB is met with a 2 um
source over a 1 um cascode, and 76.11 dB is refused.

### 4.2 The design

The pairs of PMOS source and cascode lengths are tried in rising sum. The first to meet all
targets at tt, ss and ff is a 2 um source over a 1 um cascode. The pairs before it reach 69.1
to 76.0 dB at tt, under the 76 dB target. The table gives the figures that `bin/lubgm size
--kit ihp-sg13g2 --topology fc` of 2026-12-23 predicts for the present sizes (27 C, 1.2 V, 1 pF per output), with the
phases, f0 and the capacitances from lubgm::size::figures in the same evaluation.

| figure | tt | ss | ff |
|---|---|---|---|
| DC gain (dB) | 76.46 | 76.10 | 76.69 |
| UGB (MHz) | 187.2 | 186.1 | 189.4 |
| phase margin (deg) | 57.4 | 57.8 | 56.8 |
| supply current (mA) | 0.8335 | 0.8115 | 0.8569 |
| input-referred noise at 1 MHz (nV/sqrt(Hz)) | 9.16 | 9.19 | 9.11 |
| swing (V) | 1.146 | 1.005 | 1.128 |
| phase of the pair, X1 and M5 at f_u (deg) | 7.34, 22.37, 2.92 | 7.16, 22.15, 2.89 | 7.54, 22.73, 2.95 |
| booster doublet f0 (MHz), f0 / f_u | 284, 1.52 | 284, 1.52 | 286, 1.51 |
| C_out (pF), C_X (fF), C_G (fF) | 1.58, 553, 465 | 1.59, 547, 469 | 1.57, 563, 464 |

The noise splits as follows (nV/sqrt(Hz) at 1 MHz, both devices of each pair, same run). The
input pair gives the most at every corner, then M7/M8 and M3/M4. The noise tables of
sg13_lv_pmos end at gm/ID 18, so M1 (gm/ID 18.5 to 22.2) and M7 take gamma and the flicker
part at 18.

| contributor | tt | ss | ff |
|---|---|---|---|
| M1/M2 | 5.92 | 6.00 | 5.84 |
| M7/M8 | 5.41 | 5.37 | 5.42 |
| M3/M4 | 4.42 | 4.42 | 4.42 |
| thermal part of the total | 8.36 | 8.33 | 8.36 |

The table gives the matched groups of the same run. The error is that of the current ratio
the widths set, against its target.

| group | unit | members, units | largest ratio error |
|---|---|---|---|
| IBIAS mirrors | 12 fingers of 4.71 um | MB0, MB1, MB2 5, MT1 44, M7/M8 22, MGL5/MGL6 5 | -0.04 % (MT1) |
| NMOS bias | 2 fingers of 4.58 um | MN0 1, MNC 2, MC0 12 | 0 |
| CMFB loads | 6 fingers of 4.61 um | MC3/MC4 1, MC6 1 | 0 |
| cascode bias diode | 4 fingers of 4.79 um | MPC 1 | +0.02 % |
| folding sinks | 4 fingers of 3.8 um | M3/M4 10, MC5 7 | -0.53 % (MC5) |

The wiring allowance (design/ihp-sg13g2/fc/wiring.tcl, same run) is 57.6 fF at X1, 184.0 fF
at Y1, 43.6 fF at G5, 77.2 fF on each output and 174.2 fF at TAIL. The gate area of every
transistor of fc_ota adds up to 16839.4 um2. Widths are written to 0.001 um since this
re-size, as five significant digits had written MT1 as 2486.9 um against the 2486.88 um of its
units (tests/size.test, size-um-format).

## 5. Figures over corners and mismatch

`signoff run signoff/fc_ota_sg13g2.toml` of 2026-12-23 (signoff 1.6c) on the present sizes,
with the step testbench reading the common mode after settling (*fc_ota on SKY130*, section
7.1), ran the ac, step, step_switches, noise, ktc and
cmfb testbenches at tt, ss and ff and the offset testbench over 40 mismatch samples with fixed
seeds at tt, on the schematic netlist (27 C, 1.2 V, 1 pF on each output). The table gives each
row of the specification from that run. The PVT stretch rows ran the ac testbench at -40 and
85 C and at 1.08 and 1.32 V at each process corner, and the table gives the worst of those four
points. The figures of the run of 2026-12-22 on the earlier sizes stand beside these in
*fc_ota on SG13G2: studies*, section 12.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| dc_gain (dB) | >= 66 | 75.94 | 75.45 | 76.27 | met |
| ugb (MHz) | >= 100 | 213.4 | 211.1 | 216.4 | met |
| phase_margin (deg) | >= 55 | 58.69 | 59.21 | 58.09 | met |
| settling (ns), step up and down | <= 30 | 16.37, 28.39 | 19.25, 29.43 | 21.93, 27.96 | met |
| offset_sigma (mV), 40 samples | <= 3 | 0.549 | | | met |
| supply_current (mA) | <= 1.2 | 0.834 | 0.817 | 0.851 | met |
| noise_1mhz (nV/sqrt(Hz)), stretch | <= 10 | 8.74 | 8.77 | 8.69 | met |
| cmfb_error (mV), step up and down, stretch | <= 10 | 0.44, 1.00 | 7.46, 7.96 | 5.52, 4.92 | met |
| cmfb_phase_margin (deg), stretch | >= 45 | 54.15 | 53.46 | 55.18 | met |
| dc_gain_pvt (dB), 85 C and 1.08 V, stretch | >= 66 | 71.11 | 70.84 | 69.38 | met |
| ugb_pvt (MHz), 85 C and 1.08 V, stretch | >= 100 | 182.3 | 180.5 | 181.3 | met |
| phase_margin_pvt (deg), stretch | >= 55 | 56.53 (-40 C, 1.32 V) | 56.97 (-40 C, 1.32 V) | 55.48 (85 C, 1.32 V) | met |
| supply_current_pvt (mA), 85 C and 1.32 V, stretch | <= 1.2 | 0.850 | 0.834 | 0.866 | met |
| settling_switches (ns), step up and down, stretch | <= 30 | 18.28, 28.83 | 16.82, 29.81 | 22.24, 28.45 | met |
| ktc_ratio, stretch | 0.772 to 1.228 | 0.952 | 1.023 | 1.001 | met |

The binding rows are met on the schematic and stay open in signoff/pending until an extracted
netlist exists. Every stretch row is met. The settling row holds with 0.57 ns to spare at ss,
where the falling step ends phi2 0.33 mV from its target (step log, final_err_mv), as the
outputs end the step at the edge of the 0.25 V room. The tables hold 27 C only, so no
prediction stands beside the PVT points.

The table sets the signoff run of the first re-size of the same day (M7 0.05 V above its
VDSAT, CMFB pair at gm/ID 14, common mode read at the end of the step's phi2) beside this one.

| row | first re-size, tt / ss / ff | present sizes, tt / ss / ff |
|---|---|---|
| dc_gain (dB) | 76.41 / 76.18 / 76.55 | 75.94 / 75.45 / 76.27 |
| ugb (MHz) | 218.9 / 216.5 / 222.0 | 213.4 / 211.1 / 216.4 |
| phase_margin (deg) | 58.08 / 58.64 / 57.46 | 58.69 / 59.21 / 58.09 |
| settling (ns), up and down | 27.10, 28.51 / 27.87, 29.29 / 26.93, 28.11 | 16.37, 28.39 / 19.25, 29.43 / 21.93, 27.96 |
| supply_current (mA) | 0.801 / 0.784 / 0.819 | 0.834 / 0.817 / 0.851 |
| noise_1mhz (nV/sqrt(Hz)) | 9.08 / 9.12 / 9.04 | 8.74 / 8.77 / 8.69 |
| cmfb_error (mV), up and down | 5.51, 8.81 / 3.47, 16.67 / 13.13, 2.53 | 0.44, 1.00 / 7.46, 7.96 / 5.52, 4.92 |
| phase_margin_pvt (deg), least | 55.89 / 56.37 / 54.62 | 56.53 / 56.97 / 55.48 |
| settling_switches (ns), up and down | 28.07, 28.94 / 29.02, 29.76 / 27.61, 28.55 | 18.28, 28.83 / 16.82, 29.81 / 22.24, 28.45 |

## 6. Predicted against simulated

`bin/lubgm prove --config signoff/fc_ota_sg13g2.toml` runs the ac and noise testbenches at tt
through `signoff sim` and sets the predictions of sizes.tcl beside them. The swing is not
compared, as the SG13G2 specification has no swing row and its configuration no swing
testbench. The table gives its run of 2026-12-23 on the present sizes, and the errors of its
run of the same day on the sizes of the first re-size.

| figure | predicted | ngspice | error | error on the first re-size | tolerance |
|---|---|---|---|---|---|
| DC gain | 76.46 dB | 75.94 dB | +0.52 dB | +0.20 dB | 3 dB |
| UGB | 187.2 MHz | 213.43 MHz | -12.3 % | -13.8 % | 25 % |
| phase margin | 57.4 deg | 58.69 deg | -2.2 % | +0.9 % | 25 % |
| supply current | 0.8335 mA | 0.8343 mA | -0.1 % | -0.0 % | 25 % |
| noise at 1 MHz | 9.16 nV/sqrt(Hz) | 8.74 nV/sqrt(Hz) | +4.9 % | +2.1 % | 25 % |

No figure misses. At ss and ff the predictions lie 0.65 and 0.42 dB above section 5 in gain,
1.4 and 1.3 deg below it in phase margin, 4.7 and 4.8 % above it in noise, and 11.8 and 12.5 %
below it in UGB. The prediction holds the wiring allowance, which the schematic netlist does not
contain, but the 77.2 fF on each output is 5 % of the 1.58 pF of C_out (section 4.2), and the
rest of the UGB error has not been separated.

## 7. Testbenches

The testbenches are those of *fc_ota on SKY130*, sections 7.1 to 7.4 and 7.6 (step, offset,
noise, common-mode loop, loop gain). Swing has no SG13G2 row and is not run. `signoff` takes
the PDK's libraries (cornerMOSlv.lib with the resistor, capacitor and HBT corners, wcs at ss
and bcs at ff, and the mismatch sections with seeds 1 to 40 for offset) and its start file with
the OSDI models. The CMFB clocks swing from 0 V to 1.2 V, and the step testbench's switches
keep 1.8 V clocks. The hand-check tests of *fc_ota on SKY130*, section 7, run on SKY130 only.
The table gives the figures that section 5 does not, from the same signoff run. Its logs hold
no warning besides the failed gmin stepping of the operating point of the ac testbench at ss,
85 C and 1.32 V, which source stepping then completed.

| testbench | figure | tt | ss | ff |
|---|---|---|---|---|
| step | err_30ns_mv, step up and down | 0.42, 0.43 | 0.42, 0.47 | 0.40, 0.41 |
| step | vcm_warmup_mv, step up and down (at most 50) | 11.1, 23.5 | 2.8, 28.9 | 17.7, 20.4 |
| step | final_err_mv, step up and down | 0.31, 0.31 | 0.32, 0.33 | 0.30, 0.30 |
| offset | vos_mv of the 40 samples | -1.25 to +1.05 | | |
| cmfb | cmfb_gain_db | 72.45 | 72.23 | 71.48 |
| cmfb | cmfb_ugb_mhz | 32.55 | 33.72 | 31.15 |

### 7.7 kT/C (benches/ktc.sp)

The testbench and its figures are those of *fc_ota on SKY130*, section 7.7, as its network
contains no kit device. `bin/lubgm ktc --work DIR --kit ihp-sg13g2` runs it in the PDK's
ngspice configuration, and tests/ktc.test finds the same `.noise` figures there (91.01 uV on
Cs, 128.70 uV on the output step, against the hand figures 91.04 and 128.75 uV).

The amplifier's part comes from benches/ktc_amp.sp, as in *fc_ota on SKY130*, section 7.7.
An earlier form of that deck closed its DC feedback through 1 T-ohm, across which the gate
current of the SG13G2 input pair lifted both inputs to 0.82 V, and it read 87.7 uV at a
closed-loop bandwidth of 42.2 MHz at tt and 120.7 uV at 17.2 MHz at ss. With 1 G-ohm the inputs
sit 26 mV above VCM_IN (0.166 V at ss, from a `.op` of the same deck on the earlier sizes).
The table gives `signoff run signoff/fc_ota_sg13g2.toml` of 2026-12-23 on the present sizes
(27 C, 1.2 V, schematic netlist).

| figure (uV rms unless given) | tt | ss | ff |
|---|---|---|---|
| ktc_noise_uv, phi1 kT/C on Cs | 91.0 | 91.0 | 91.0 |
| ktc_phi2_uv, phi2 kT/C | 91.0 | 91.0 | 91.0 |
| ktc_amp_uv, amplifier | 79.7 | 79.5 | 79.8 |
| ktc_amp_onepole_uv | 77.4 | 77.4 | 77.2 |
| ktc_amp_f3db_mhz (MHz) | 64.4 | 64.0 | 65.2 |
| ktc_total_uv | 151.4 | 151.3 | 151.4 |
| ktc_ratio, ktc_out_ratio | 0.952, 0.940 | 1.023, 1.001 | 1.001, 0.993 |

### 7.8 Step with the kit's switches (benches/step_switches.sp)

The testbench is that of *fc_ota on SKY130*, section 7.8. Its transmission gates are
sg13_lv_nmos and sg13_lv_pmos at L = 0.13 um, and every switch clock runs from 0 V to 1.2 V
beside its complement, where the step testbench keeps 1.8 V. The gates come from
`bin/lubgm switch --kit ihp-sg13g2 --out build/ihp-sg13g2/netlist/switches.spice`, which sizes
S1, S2 and S4 for 100 ohm at their worst level and corner and gives S3 the least width of the
PDK. The table gives them from `bin/lubgm switch --kit ihp-sg13g2` of 2026-12-23.

| switch | connects | nmos W um (fingers) | pmos W um (fingers) | levels (V) | worst on-resistance tt / ss / ff (ohm) |
|---|---|---|---|---|---|
| S1 | input to the left plate | 19.88 (4) | 19.88 (4) | -0.11 to 0.39 | 82.0 / 100.0 / 68.0 |
| S2 | left plate to vcm_in | 8.4 (2) | 8.4 (2) | 0.14 | 94.2 / 101.4 / 89.9 |
| S3 | right plate to vcm_in | 0.15 (1) | 0.15 (1) | 0.14 | 3690 / 4298 / 3425 |
| S4 | right plate to the amplifier input | 8.4 (2) | 8.4 (2) | 0.14 | 94.2 / 101.4 / 89.9 |

The table gives the figures at tt, ss and ff (27 C, 1.2 V) from `signoff run
signoff/fc_ota_sg13g2.toml` of 2026-12-23 on the present sizes, whose stretch row
settling_switches reads settle_ns. The switch sizes and the study of the
switch arrangement (`tclsh tests/cases/review/switches/study.tcl sg13g2`) come from the earlier
sizes of the same day, on which the step settled in 22.17 to 29.09 ns.

| figure, up and down | tt | ss | ff |
|---|---|---|---|
| settle_ns (at most 30) | 18.28, 28.83 | 16.82, 29.81 | 22.24, 28.45 |
| settle_own_ns | 17.17, 24.88 | 15.97, 25.75 | 19.66, 24.47 |
| end_error_mv | -0.308, -0.319 | -0.320, -0.330 | -0.302, -0.312 |
| err_30ns_mv | 0.42, 0.44 | 0.44, 0.49 | 0.41, 0.43 |
| vcm_warmup_mv | 7.8, 26.4 | 0.6, 31.0 | 13.9, 23.8 |
| vcm_err_mv | 6.3, 10.8 | 1.3, 17.2 | 12.9, 6.0 |

Every step settles inside 30 ns, the falling step at ss with 0.19 ns to spare, and ends at
least 0.17 mV inside the 0.5 mV band. This testbench reads vcm_err_mv at the end of the step's
phi2, before the displacement has settled, and no row reads it. On the earlier sizes the end error at tt lay within
0.01 mV of that of ideal switches in the same testbench (-0.276 and -0.285 mV), which the
amplifier's finite gain sets. The end error takes 0.30 mV of the 0.5 mV band, so settle_ns
lies 3 to 5 ns past settle_own_ns (*fc_ota on SG13G2: studies*, section 11).

## 8. Planted faults

The two sizing faults of the SKY130 block are planted as patches of sizes.tcl, each followed by
`make netlist COMMIT=1`, and the load fault and step_one_sign_off (the falling step's input
1 mV too large, so that sign alone ends outside the band) as patches of the step testbench.
The halved input pair keeps its units and fingers at half the finger width. The table gives
the `faults` check of the signoff run of section 5, from the run logs of each patched copy,
beside the predictions of `bin/lubgm size --kit ihp-sg13g2 --topology fc` of the same day.

| fault | row aimed at | predicted tt / ss / ff | simulated tt / ss / ff | caught |
|---|---|---|---|---|
| gain_enhancement_removed | dc_gain (dB) | 52.08 / 51.67 / 52.44 | 50.74 / 50.45 / 51.25 | yes |
| input_pair_w_halved | ugb (MHz) | 156.4 / 154.8 / 159.0 | 173.9 / 171.5 / 176.7 | no, listed |
| input_pair_w_halved_settling | settling (ns) | | 25.61 to 30.02 | yes |
| load_doubled | settling (ns) | | 37.19 to 39.48 | yes |
| step_one_sign_off | settling (ns) | | 1088 falling at each corner, rising as without the fault (least 16.37) | yes |

Halving the pair's width at the same tail current lowers gm1, and the UGB with it, by about a
fifth in simulation (a sixth predicted), as the pair sits in moderate inversion. The settling
row catches the halved pair by its falling step at ss (30.02 ns), 0.02 ns past the row, where
the first re-size held it at 30.00 ns. The margin is that small, so a later re-size may lose
the catch again. Without the boosters the gain falls by 25.0 to 25.2 dB.

## 9. Crossings

The ac and step testbenches ran once at each crossing that the specification's ranges allow,
outside CI, by `signoff sim tests/cases/crossings/fc_ota_sg13g2_crossings.toml BENCH --corner
NAME`, a configuration with five more corners, on the sizes of the first re-size of 2026-12-23
(run of the same day). On the present sizes only the step testbench ran again at the two
low-supply crossings (last two columns of the second and third rows). Passives at wcs are the
high-capacitance corner.

| crossing | dc_gain_db | ugb_mhz | pm_deg | idd_ma | settle_ns | final_err_mv |
|---|---|---|---|---|---|---|
| ss, -40 C, 1.2 V, passives wcs | 77.36 | 262.4 | 56.72 | 0.766 | | |
| ss, -40 C, 1.08 V, passives wcs | 74.63 | 259.3 | 57.17 | 0.760 | 53.01, 1088 | 0.48, 0.66 |
| ff, 85 C, 1.08 V, passives bcs | 69.82 | 186.9 | 56.04 | 0.825 | 1088, 1088 | 1.39, 2.23 |
| ss devices, passives bcs, 27 C | 76.18 | 218.8 | 58.15 | 0.784 | | |
| ff devices, passives wcs, 27 C | 76.55 | 219.6 | 57.96 | 0.819 | | |

All crossings meet the ac rows. The tightest is the phase margin at ff, 85 C and 1.08 V,
1.04 deg above the row, and the gain there, 3.8 dB above it, so no crossing is kept as a
corner. The step testbench does not settle at the two low-supply crossings. On the present
sizes, at ss and -40 C the step signs end phi2 0.48 and 0.66 mV from the value they must reach
(0.58 and 0.79 mV on the first re-size), and at ff and 85 C 1.39 and 2.23 mV (1.59 and 2.23
mV). At ff, 85 C and 1.08 V the saturation voltages of M3, M5, M9 and M7 and the 0.5 V of the
step add up to 1.09 V (*fc_ota on SG13G2: studies*, section 13.1), so no sizing of this
arrangement settles there. The common-mode error at ss, -40 C and 1.08 V read 10.2 and 10.7 mV,
past the 10 mV that the stretch row asks at 27 C and 1.2 V. The specification holds settling at 1.2 V only, so both cases
are listed in signoff/pending.

## 10. Open items

The items below stand in signoff/pending for this design.

- The SG13G2 layout is not drawn (lubgm:layout:fc_ota_sg13g2), so the six binding rows are met
  on the schematic only (fc_ota_sg13g2:spec:ROW).
- The UGB row does not catch the halved input pair (fc_ota_sg13g2:faults:input_pair_w_halved);
  the settling row does (section 8).
- The step does not settle at 1.08 V (lubgm:crossing:sg13g2:step_low_supply).
- Tables at -40 and 85 C for predictions at the PVT points (lubgm:char:temperature).
- Cdd of sg13_lv_nmos at L = 2 um, gm/ID 14 and VDS 0.175 V is 14 % lower in a fresh operating
  point than in the tables (lubgm:check-lut:ihp-sg13g2:CORNER:sg13_lv_nmos:p9:Cdd).

## 11. Studies

*fc_ota on SG13G2: studies* holds the work that set the arrangement, the levels and the roles
of this design. Its sections 1 to 4 give the method, the headroom stack at 1.2 V, why only the
NMOS cascodes can be boosted and the gain of each side. Section 5 gives the arrangements tried,
of which only those with one boosted side keep 0.25 V of room. Sections 6 to 8 give the kept
arrangement, an operating point of its core and the roles proposed, section 9 the lengths tried
in ngspice that set the 2 um sinks and the 76 dB gain target, section 10 the changes made to
`lubgm size` for this design, section 11 the transmission gates of the step testbench, and
section 12 the layout units, the wiring allowance and the re-size of 2026-12-23, section 13
the step at 1.08 V, section 14 the output common-mode error and section 15 the second re-size
of 2026-12-23, which the present sizes carry.
