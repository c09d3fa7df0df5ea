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
and M8 are held 0.05 V above their VDSAT instead of 0.15 V, and each booster runs at 20 uA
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

The table lists the devices of design/ihp-sg13g2/fc/sizes.tcl, the sizes of 2026-12-23
(layout units and wiring allowance), with the gm/ID of their sizing role and the drain currents
at tt that `bin/lubgm size --kit ihp-sg13g2 --topology fc` prints (27 C, 1.2 V). A device of a
matched group is drawn in whole units of its group's unit (*fc_ota on SKY130*, section 4.1,
step 10), given in parentheses as units x fingers per unit x finger width. The other devices
give their finger count.

| function | devices | model, W/L (um), fingers or units | gm/ID (1/V) | current (uA) |
|---|---|---|---|---|
| input pair (cell fc_inpair, common centroid) | M1, M2 | sg13_lv_pmos 252/0.35, 4 units of 14 fingers of 4.5 um | 22 | 77.9 each |
| tail source, cascode | MT1, MT2 | sg13_lv_pmos 1686.1/1.5 (8 x 44 x 4.79 um), 870/0.75 (174) | 22 | 155.7 |
| top sources, PMOS cascodes (unboosted) | M7, M8, M9, M10 | sg13_lv_pmos 843.04/1.5 (4 x 44 x 4.79 um), 450/0.75 (90) | 22 | 77.9 |
| folding sinks (CMFB-controlled) | M3, M4 | sg13_lv_nmos 140.08/2 (17 x 2 x 4.12 um) | 14 | 155.7 |
| NMOS cascodes (boosted) | M5, M6 | sg13_lv_nmos 90/0.5 (20) | 22 | 77.9 |
| boosters, booster loads | MG5, MG6, MGL5, MGL6 | sg13_lv_nmos 38/1 (8), sg13_lv_pmos 210.76/1.5 (1 x 44 x 4.79 um) | 22 | 20.3 |
| IBIAS diode, NMOS and cascode bias feeds | MB0, MB1, MB2 | sg13_lv_pmos 210.76/1.5 (1 x 44 x 4.79 um) | 22 | 20.0, 20.5, 20.3 |
| NMOS bias diode, cascode bias sink | MN0, MNC | sg13_lv_nmos 9.16/1 (1 x 2 x 4.58 um), 18.32/1 (2 x 2 x 4.58 um) | 14 | 20.5, 47.0 |
| PMOS cascode bias diode | MPC | sg13_lv_pmos 13.2/1 (1 x 4 x 3.3 um) | from its VSG | 26.7 |
| CMFB tail, pair | MC0, MC1, MC2 | sg13_lv_nmos 109.92/1 (12 x 2 x 4.58 um), 54/1 (12) | 14 | 238.8, 119.4 each |
| CMFB loads, mirror | MC3, MC4, MC6 | sg13_lv_pmos 27.66/0.5 (1 x 6 x 4.61 um) | 8 | 119.4, 122.7 |
| sink reference diode | MC5 | sg13_lv_nmos 107.12/2 (13 x 2 x 4.12 um, the unit of M3) | 14 | 122.7 |
| sense and switched capacitors | C1A, C1B, C2A, C2B | cap_cmim 7 x 7 | | |
| CMFB transmission gates, clock inverters | MS1N to MS8P, MI1N to MI2P | sg13_lv_nmos, sg13_lv_pmos 1/0.13, MI1P and MI2P 2/0.13 | | |

The biases are mirrored from the diode MB0 on IBIAS. MPC carries what MNC sinks less what MB2
feeds and is sized for that current, so that the source of M9 (Y1) sits VDSAT(M7) plus 0.05 V
below VDD. In the common-mode loop the pair MC1, MC2 steers the current mirrored by MC4 and MC6
into the diode MC5, which drives the sinks M3 and M4. MC5 is drawn in the unit of M3 and sized
for the current of MC6 at the VGS of M3 at the predicted operating point.

## 3. Levels and ranges

The levels of specs/integrator.tcl are VCM = 0.66 V and VCM_IN = 0.14 V, each in the middle of
the window that the worst corner leaves on each side (*fc_ota on SG13G2: studies*, sections
1.3 and 6). The table gives the ranges and saturation margins that `bin/lubgm size --kit
ihp-sg13g2 --topology fc` prints for the sizes of 2026-12-23 (V, 27 C, 1.2 V), by the rules
of *fc_ota on SKY130*, section 4.1, step 9.

| range or margin | tt | ss | ff | need |
|---|---|---|---|---|
| room below VCM | 0.291 | 0.251 | 0.331 | 0.250 |
| room above VCM | 0.255 | 0.262 | 0.250 | 0.250 |
| VCM_IN below the top of the input range | 0.393 | 0.353 | 0.437 | 0 |
| VCM_IN above the floor of the input range | 0.263 | 0.266 | 0.256 | 0 |
| saturation margin of M3 | 0.098 | 0.141 | 0.059 | 0 |
| saturation margin of M7 (MT1 within 1 mV) | 0.050 | 0.044 | 0.056 | 0 |
| saturation margin of M1 | 0.154 | 0.160 | 0.143 | 0 |
| saturation margin of MC0 | 0.137 | 0.099 | 0.173 | 0 |

MT2, MNC and MGL5 keep 0.35 V or more. Four times the smaller room gives a predicted swing
of 1.022, 1.004 and 1.001 V at tt, ss and ff, which no SG13G2 row holds. A `.op` of the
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
1:1 of MB0, as each booster runs at 20 uA. The IBIAS mirrors take a unit of 44 fingers of
4.79 um, and the ratios of MT1 and M7 are raised by 2.8 % and 2.1 % for their lower VDS. The
wiring allowance (step 11) comes from design/ihp-sg13g2/fc/wiring.tcl, estimated with
0.0967 fF per um of Metal1 from the PDK's Magic technology file. With it, 100 fF at X1 costs
about 5 deg of predicted phase margin (0.05 deg per fF), and at 10 uA of booster current no
pair of lengths held a 55 deg estimate. The boosters therefore run at 20 uA on SG13G2, the
kit's entry of currents in lib/lubgm/size.tcl (*fc_ota on SG13G2: studies*, section 12).

The SG13G2 entry of kit_targets in specs/integrator.tcl sets the gain target to 76 dB, as the
static error at the end of the step took 0.42 mV of the 0.5 mV band at 72 dB and 0.27 mV at
77 dB in ngspice. It sets the phase-margin target to the row's 55 deg, as no pair of lengths
with 76 dB reaches a 60 deg estimate and the estimate read 1 to 5 deg below ngspice on the
SG13G2 designs tried before the wiring allowance. On the present design it reads 0.5 deg above
(section 6). The 2 um sinks gave gain at no cost in phase margin, while a longer NMOS
cascode or booster lowered it (*fc_ota on SG13G2: studies*, section 9). Tests
`size-kit-targets`, `size-sg13g2-gain-inside` and `size-sg13g2-gain-past` (tests/size.test)
hold the targets and the edge of the search. A gain target of 77.45 dB is met with a 2 um
source over a 1 um cascode, and 77.5 dB is refused.

### 4.2 The design

The pairs of PMOS source and cascode lengths are tried in rising sum. The first to meet all
targets at tt, ss and ff is a 1.5 um source over a 0.75 um cascode. The pairs before it reach
70.7 to 75.7 dB at tt, or leave the room above VCM at 0.250 V or just under it (0.5 um over
0.35 um at tt, 1 um over 1 um at ff). The table gives the figures that `bin/lubgm size --kit
ihp-sg13g2 --topology fc` of 2026-12-23 predicts (27 C, 1.2 V, 1 pF per output), with the
phases, f0 and the capacitances from lubgm::size::figures in the same evaluation.

| figure | tt | ss | ff |
|---|---|---|---|
| DC gain (dB) | 76.61 | 76.43 | 76.77 |
| UGB (MHz) | 188.7 | 187.0 | 190.7 |
| phase margin (deg) | 58.6 | 59.1 | 58.0 |
| supply current (mA) | 0.8011 | 0.7779 | 0.8246 |
| input-referred noise at 1 MHz (nV/sqrt(Hz)) | 9.27 | 9.31 | 9.21 |
| swing (V) | 1.022 | 1.004 | 1.001 |
| phase of the pair, X1 and M5 at f_u (deg) | 7.55, 20.96, 2.91 | 7.36, 20.70, 2.89 | 7.75, 21.27, 2.94 |
| booster doublet f0 (MHz), f0 / f_u | 302, 1.60 | 301, 1.61 | 304, 1.59 |
| C_out (pF), C_X (fF), C_G (fF) | 1.45, 527, 395 | 1.46, 521, 397 | 1.44, 537, 394 |

The noise splits as follows (nV/sqrt(Hz) at 1 MHz, both devices of each pair, same run). The
input pair gives the most at every corner, then M7/M8 and M3/M4. The noise tables of
sg13_lv_pmos end at gm/ID 18, so M1 (gm/ID 18.5 to 22.2) and M7 take gamma and the flicker
part at 18.

| contributor | tt | ss | ff |
|---|---|---|---|
| M1/M2 | 6.14 | 6.23 | 6.05 |
| M7/M8 | 5.21 | 5.18 | 5.22 |
| M3/M4 | 4.59 | 4.59 | 4.58 |
| thermal part of the total | 8.43 | 8.41 | 8.43 |

The table gives the matched groups of the same run. The error is that of the current ratio
the widths set, against its target.

| group | unit | members, units | largest ratio error |
|---|---|---|---|
| IBIAS mirrors | 44 fingers of 4.79 um | MB0, MB1, MB2 1, MT1 8, M7/M8 4, MGL5/MGL6 1 | +0.63 % (M7) |
| NMOS bias | 2 fingers of 4.58 um | MN0 1, MNC 2, MC0 12 | 0 |
| CMFB loads | 6 fingers of 4.61 um | MC3/MC4 1, MC6 1 | 0 |
| cascode bias diode | 4 fingers of 3.3 um | MPC 1 | -0.01 % |
| folding sinks | 2 fingers of 4.12 um | M3/M4 17, MC5 13 | +0.52 % (MC5) |

The wiring allowance (design/ihp-sg13g2/fc/wiring.tcl, same run) is 54.1 fF at X1, 126.9 fF
at Y1, 35.7 fF at G5, 57.9 fF on each output and 135.7 fF at TAIL. The gate area of every
transistor of fc_ota adds up to 9386.4 um2.

## 5. Figures over corners and mismatch

`signoff run signoff/fc_ota_sg13g2.toml` of 2026-12-23 (signoff 1.6c) on the sizes of
2026-12-23 (layout units and wiring allowance) ran the ac, step, step_switches, noise, ktc and
cmfb testbenches at tt, ss and ff and the offset testbench over 40 mismatch samples with fixed
seeds at tt, on the schematic netlist (27 C, 1.2 V, 1 pF on each output). The table gives each
row of the specification from that run. The PVT stretch rows ran the ac testbench at -40 and
85 C and at 1.08 and 1.32 V at each process corner, and the table gives the worst of those four
points. The figures of the run of 2026-12-22 on the earlier sizes stand beside these in
*fc_ota on SG13G2: studies*, section 12.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| dc_gain (dB) | >= 66 | 76.41 | 76.18 | 76.55 | met |
| ugb (MHz) | >= 100 | 218.9 | 216.5 | 222.0 | met |
| phase_margin (deg) | >= 55 | 58.08 | 58.64 | 57.46 | met |
| settling (ns), step up and down | <= 30 | 27.10, 28.51 | 27.87, 29.29 | 26.93, 28.11 | met |
| offset_sigma (mV), 40 samples | <= 3 | 0.563 | | | met |
| supply_current (mA) | <= 1.2 | 0.801 | 0.784 | 0.819 | met |
| noise_1mhz (nV/sqrt(Hz)), stretch | <= 10 | 9.08 | 9.12 | 9.04 | met |
| cmfb_error (mV), step up and down, stretch | <= 10 | 5.51, 8.81 | 3.47, 16.67 | 13.13, 2.53 | missed |
| cmfb_phase_margin (deg), stretch | >= 45 | 52.48 | 51.92 | 53.38 | met |
| dc_gain_pvt (dB), 85 C and 1.08 V, stretch | >= 66 | 72.04 | 72.12 | 69.82 | met |
| ugb_pvt (MHz), 85 C and 1.08 V, stretch | >= 100 | 187.3 | 185.3 | 186.9 | met |
| phase_margin_pvt (deg), 1.32 V, stretch | >= 55 | 55.89 (-40 C) | 56.37 (-40 C) | 54.62 (85 C) | missed |
| supply_current_pvt (mA), 85 C and 1.32 V, stretch | <= 1.2 | 0.817 | 0.801 | 0.834 | met |
| settling_switches (ns), step up and down, stretch | <= 30 | 28.07, 28.94 | 29.02, 29.76 | 27.61, 28.55 | met |
| ktc_ratio, stretch | 0.772 to 1.228 | 0.912 | 0.993 | 1.000 | met |

The binding rows are met on the schematic and stay open in signoff/pending until an extracted
netlist exists. The settling row holds with 0.71 ns to spare at ss, where the falling step ends
phi2 0.31 mV from its target (step log, final_err_mv), as the outputs end the step at the edge
of the 0.25 V room. The phase margin at ff, 85 C and 1.32 V falls 0.38 deg under its PVT
stretch row, while the binding row holds 57.46 deg or more at 27 C and 1.2 V. The common-mode
error after the step misses its stretch row in two of six runs, and its cause has not been
studied on SG13G2. The tables hold 27 C only, so no prediction stands beside the PVT points.

## 6. Predicted against simulated

`bin/lubgm prove --config signoff/fc_ota_sg13g2.toml` runs the ac and noise testbenches at tt
through `signoff sim` and sets the predictions of sizes.tcl beside them. The swing is not
compared, as the SG13G2 specification has no swing row and its configuration no swing
testbench. The table gives its run of 2026-12-23 on the sizes of 2026-12-23 (layout units and
wiring allowance), and the errors of its run of 2026-12-22 on the sizes of commit 5f32c19,
which predicted no noise.

| figure | predicted | ngspice | error | error on 5f32c19 | tolerance |
|---|---|---|---|---|---|
| DC gain | 76.61 dB | 76.41 dB | +0.20 dB | +0.28 dB | 3 dB |
| UGB | 188.7 MHz | 218.86 MHz | -13.8 % | -3.2 % | 25 % |
| phase margin | 58.6 deg | 58.08 deg | +0.9 % | -4.9 % | 25 % |
| supply current | 0.8011 mA | 0.8013 mA | -0.0 % | -0.3 % | 25 % |
| noise at 1 MHz | 9.27 nV/sqrt(Hz) | 9.08 nV/sqrt(Hz) | +2.1 % | | 25 % |

No figure misses. At ss and ff the predictions lie 0.25 and 0.22 dB, 0.5 and 0.5 deg and 2.1
and 1.9 % above section 5 in gain, phase margin and noise, and 13.6 and 14.1 % below it in UGB.
The UGB error grew from -3.2 to -13.8 % at tt. The prediction holds the wiring allowance, which
the schematic netlist does not contain, but the 57.9 fF on each output is 4 % of the 1.45 pF of
C_out (section 4.2), and the rest of the error has not been separated. The phase margin, which
was predicted 3.0 deg low on the earlier sizes, is now predicted 0.5 deg high.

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
| step | err_30ns_mv, step up and down | 0.41, 0.42 | 0.44, 0.46 | 0.39, 0.40 |
| step | vcm_warmup_mv, step up and down (at most 50) | 7.4, 21.3 | 1.9, 28.3 | 14.8, 16.6 |
| offset | vos_mv of the 40 samples | -1.31 to +1.07, mean -0.07 | | |
| cmfb | cmfb_gain_db | 72.03 | 72.02 | 71.04 |
| cmfb | cmfb_ugb_mhz | 35.83 | 36.86 | 34.54 |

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
The table gives `signoff run signoff/fc_ota_sg13g2.toml` of 2026-12-23 on the sizes with
layout units and wiring allowance (27 C, 1.2 V, schematic netlist).

| figure (uV rms unless given) | tt | ss | ff |
|---|---|---|---|
| ktc_noise_uv, phi1 kT/C on Cs | 91.0 | 91.0 | 91.0 |
| ktc_phi2_uv, phi2 kT/C | 91.0 | 91.0 | 91.0 |
| ktc_amp_uv, amplifier | 79.3 | 79.2 | 79.3 |
| ktc_amp_onepole_uv | 80.0 | 80.0 | 79.9 |
| ktc_amp_f3db_mhz (MHz) | 64.0 | 63.5 | 64.7 |
| ktc_total_uv | 151.2 | 151.1 | 151.2 |
| ktc_ratio, ktc_out_ratio | 0.912, 0.901 | 0.994, 1.004 | 1.000, 1.024 |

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
signoff/fc_ota_sg13g2.toml` of 2026-12-23 on the sizes with layout units and wiring allowance,
whose stretch row settling_switches reads settle_ns. The switch sizes and the study of the
switch arrangement (`tclsh tests/cases/review/switches/study.tcl sg13g2`) come from the earlier
sizes of the same day, on which the step settled in 22.17 to 29.09 ns.

| figure, up and down | tt | ss | ff |
|---|---|---|---|
| settle_ns (at most 30) | 28.07, 28.94 | 29.02, 29.76 | 27.61, 28.55 |
| settle_own_ns | 23.50, 25.77 | 23.90, 26.60 | 23.58, 25.36 |
| end_error_mv | -0.296, -0.307 | -0.302, -0.315 | -0.294, -0.304 |
| err_30ns_mv | 0.43, 0.44 | 0.46, 0.48 | 0.41, 0.42 |
| vcm_warmup_mv | 4.2, 24.2 | 4.1, 30.4 | 11.1, 20.0 |
| vcm_err_mv | 4.0, 10.1 | 4.7, 17.9 | 11.7, 3.9 |

Every step settles inside 30 ns, the falling step at ss with 0.24 ns to spare, and ends at
least 0.18 mV inside the 0.5 mV band. On the earlier sizes the end error at tt lay within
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
| gain_enhancement_removed | dc_gain (dB) | 52.14 / 51.75 / 52.50 | 50.83 / 50.58 / 51.31 | yes |
| input_pair_w_halved | ugb (MHz) | 158.0 / 156.0 / 160.4 | 175.8 / 173.4 / 178.7 | no, listed |
| input_pair_w_halved_settling | settling (ns) | | 28.01 to 30.00 | no, listed |
| load_doubled | settling (ns) | | 39.04 to 40.65 | yes |
| step_one_sign_off | settling (ns) | | 1088 falling at each corner, rising as without the fault (least 26.93) | yes |

Halving the pair's width at the same tail current lowers gm1, and the UGB with it, by about a
fifth in simulation (a sixth predicted), as the pair sits in moderate inversion. The settling
row, which catches this fault on SKY130, holds here at 30.00 ns for the falling step at ss, at
the row itself, and no row of the SG13G2 specification catches it. Without the boosters the gain
falls by 25.2 to 25.6 dB.

## 9. Crossings

The ac and step testbenches ran once at each crossing that the specification's ranges allow,
outside CI, by `signoff sim tests/cases/crossings/fc_ota_sg13g2_crossings.toml BENCH --corner
NAME`, a configuration with five more corners, on the sizes of 2026-12-23 with layout units and
wiring allowance (run of 2026-12-23). Passives at wcs are the high-capacitance corner.

| crossing | dc_gain_db | ugb_mhz | pm_deg | idd_ma | settle_ns | final_err_mv |
|---|---|---|---|---|---|---|
| ss, -40 C, 1.2 V, passives wcs | 77.36 | 262.4 | 56.72 | 0.766 | | |
| ss, -40 C, 1.08 V, passives wcs | 74.63 | 259.3 | 57.17 | 0.760 | 1088, 1088 | 0.58, 0.79 |
| ff, 85 C, 1.08 V, passives bcs | 69.82 | 186.9 | 56.04 | 0.825 | 1088, 1088 | 1.59, 2.23 |
| ss devices, passives bcs, 27 C | 76.18 | 218.8 | 58.15 | 0.784 | | |
| ff devices, passives wcs, 27 C | 76.55 | 219.6 | 57.96 | 0.819 | | |

All crossings meet the ac rows. The tightest is the phase margin at ff, 85 C and 1.08 V,
1.04 deg above the row, and the gain there, 3.8 dB above it, so no crossing is kept as a
corner. The step testbench does not settle at the two low-supply crossings. At ss and -40 C
both step signs end phi2 0.58 to 0.79 mV from the value they must reach, and at ff and 85 C
1.59 to 2.23 mV, as the room above VCM drops by about 0.12 V with the supply and the outputs
end where M9 leaves saturation. The specification holds settling at 1.2 V only, so both cases
are listed in signoff/pending.

## 10. Open items

The items below stand in signoff/pending for this design.

- The SG13G2 layout is not drawn (lubgm:layout:fc_ota_sg13g2), so the six binding rows are met
  on the schematic only (fc_ota_sg13g2:spec:ROW).
- No row catches the halved input pair (fc_ota_sg13g2:faults:input_pair_w_halved and
  fc_ota_sg13g2:faults:input_pair_w_halved_settling).
- The common-mode error misses its stretch row (lubgm:stretch:sg13g2:cmfb_error).
- The phase margin at ff, 85 C and 1.32 V misses its PVT stretch row
  (lubgm:stretch:sg13g2:phase_margin_pvt, section 5).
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
section 12 the layout units, the wiring allowance and the re-size of 2026-12-23.
