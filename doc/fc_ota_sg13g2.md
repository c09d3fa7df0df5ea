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
devices are sg13_lv_nmos or sg13_lv_pmos, the capacitors are cap_cmim, and the top sources M7
and M8 are held 0.05 V above their VDSAT instead of 0.15 V. The table gives the pins, those of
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

The table lists the devices of design/ihp-sg13g2/fc/sizes.tcl with the gm/ID of their sizing
role and the drain currents at tt that `bin/lubgm size --kit ihp-sg13g2 --topology fc` prints
(27 C, 1.2 V).

| function | devices | model, W/L (um), fingers | gm/ID (1/V) | current (uA) |
|---|---|---|---|---|
| input pair (cell fc_inpair, common centroid) | M1, M2 | sg13_lv_pmos 252/0.35, 4 units of 14 fingers of 4.5 um | 22 | 82.4 each |
| tail source, cascode | MT1, MT2 | sg13_lv_pmos 1770/1.5 (354), 1170/1 (234) | 22 | 164.9 |
| top sources, PMOS cascodes (unboosted) | M7, M8, M9, M10 | sg13_lv_pmos 890/1.5 (178), 600/1 (120) | 22 | 82.9 |
| folding sinks (CMFB-controlled) | M3, M4 | sg13_lv_nmos 142.5/2 (30) | 14 | 165.3 |
| NMOS cascodes (boosted) | M5, M6 | sg13_lv_nmos 90/0.5 (20) | 22 | 82.9 |
| boosters, booster loads | MG5, MG6, MGL5, MGL6 | sg13_lv_nmos 19/1 (4), sg13_lv_pmos 104.5/1.5 (22) | 22 | 10.2 |
| IBIAS diode, NMOS and cascode bias feeds | MB0, MB1, MB2 | sg13_lv_pmos 209/1.5 (44), MB1 210/1.5 (42) | 22 | 20.0, 20.6, 20.25 |
| NMOS bias diode, cascode bias sink | MN0, MNC | sg13_lv_nmos 9/1 (2), 17/1 (4) | 14 | 20.6, 44.55 |
| PMOS cascode bias diode | MPC | sg13_lv_pmos 12.12/1 (4) | from its VSG | 24.3 |
| CMFB tail, pair | MC0, MC1, MC2 | sg13_lv_nmos 130/1 (26), 54/1 (12) | 14 | 286.4, 143.2 each |
| CMFB loads, mirror | MC3, MC4, MC6 | sg13_lv_pmos 27/0.5 (6) | 8 | 143.2, 146.5 |
| sink reference diode | MC5 | sg13_lv_nmos 121.94/2 (26) | 14 | 146.5 |
| sense and switched capacitors | C1A, C1B, C2A, C2B | cap_cmim 7 x 7 | | |
| CMFB transmission gates, clock inverters | MS1N to MS8P, MI1N to MI2P | sg13_lv_nmos, sg13_lv_pmos 1/0.13, MI1P and MI2P 2/0.13 | | |

The biases are mirrored from the diode MB0 on IBIAS. MPC carries what MNC sinks less what MB2
feeds and is sized for that current, so that the source of M9 (Y1) sits VDSAT(M7) plus 0.05 V
below VDD. In the common-mode loop the pair MC1, MC2 steers the current mirrored by MC4 and MC6
into the diode MC5, which drives the sinks M3 and M4 and is matched to M3 at the predicted
operating point.

## 3. Levels and ranges

The levels of specs/integrator.tcl are VCM = 0.66 V and VCM_IN = 0.14 V, each in the middle of
the window that the worst corner leaves on each side (*fc_ota on SG13G2: studies*, sections
1.3 and 6). The table gives the ranges and saturation margins that `bin/lubgm size --kit
ihp-sg13g2 --topology fc` prints for the present sizes (V, 27 C, 1.2 V), by the rules of
*fc_ota on SKY130*, section 4.1, step 9.

| range or margin | tt | ss | ff | need |
|---|---|---|---|---|
| room below VCM | 0.291 | 0.251 | 0.330 | 0.250 |
| room above VCM | 0.256 | 0.262 | 0.250 | 0.250 |
| VCM_IN below the top of the input range | 0.390 | 0.350 | 0.434 | 0 |
| VCM_IN above the floor of the input range | 0.263 | 0.266 | 0.256 | 0 |
| saturation margin of M3 | 0.097 | 0.139 | 0.058 | 0 |
| saturation margin of M7 (MT1 within 1 mV) | 0.050 | 0.044 | 0.056 | 0 |
| saturation margin of M1 | 0.156 | 0.162 | 0.145 | 0 |
| saturation margin of MC0 | 0.123 | 0.086 | 0.160 | 0 |

MT2, MNC and MGL5 keep 0.35 V or more. A `.op` of the present schematic at each corner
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
finger grid of the other devices (step 4), MPC is sized for the 24 uA it carries (step 5), and
the phase-margin estimate takes the booster doublet (step 7), which lay at 1.7 times the UGB on
the first SG13G2 design against 4.1 times on SKY130.

The SG13G2 entry of kit_targets in specs/integrator.tcl sets the gain target to 76 dB, as the
static error at the end of the step took 0.42 mV of the 0.5 mV band at 72 dB and 0.27 mV at
77 dB in ngspice. It sets the phase-margin target to the row's 55 deg, as no pair of lengths
with 76 dB reaches a 60 deg estimate and the estimate read 1 to 5 deg below ngspice on the
SG13G2 designs tried. The 2 um sinks gave gain at no cost in phase margin, while a longer NMOS
cascode or booster lowered it (*fc_ota on SG13G2: studies*, section 9). Tests
`size-kit-targets`, `size-sg13g2-gain-inside` and `size-sg13g2-gain-past` (tests/size.test)
hold the targets and the edge of the search, 76.8 dB at the worst corner.

### 4.2 The design

The pairs of PMOS source and cascode lengths are tried in rising sum. The first to meet all
targets at tt, ss and ff is a 1.5 um source over a 1 um cascode, and the pairs before it reach
70.4 to 76.0 dB at tt or leave the room above VCM at ff just under 0.25 V. The table gives the
figures that `bin/lubgm size --kit ihp-sg13g2 --topology fc` predicts (27 C, 1.2 V, 1 pF per
output).

| figure | tt | ss | ff |
|---|---|---|---|
| DC gain (dB) | 77.06 | 76.90 | 77.18 |
| UGB (MHz) | 193.4 | 191.6 | 195.5 |
| phase margin (deg) | 57.7 | 58.2 | 57.1 |
| supply current (mA) | 0.8691 | 0.8425 | 0.8964 |

## 5. Figures over corners and mismatch

`signoff run signoff/fc_ota_sg13g2.toml` of 2026-12-22 (signoff 1.6c) on the tree of commit
5f32c19, which holds the present sizes, ran the ac, step, noise and cmfb testbenches at tt, ss
and ff and the offset testbench over 40 mismatch samples with fixed seeds at tt, on the
schematic netlist (27 C, 1.2 V, 1 pF on each output). The table gives each row of the
specification from that run. The PVT stretch rows ran the ac testbench at -40 and 85 C and at
1.08 and 1.32 V at each process corner, and the table gives the worst of those four points.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| dc_gain (dB) | >= 66 | 76.78 | 76.56 | 76.91 | met |
| ugb (MHz) | >= 100 | 199.9 | 198.5 | 201.8 | met |
| phase_margin (deg) | >= 55 | 60.70 | 60.97 | 60.33 | met |
| settling (ns), step up and down | <= 30 | 24.58, 27.56 | 26.17, 28.41 | 21.91, 27.40 | met |
| offset_sigma (mV), 40 samples | <= 3 | 0.567 | | | met |
| supply_current (mA) | <= 1.2 | 0.872 | 0.853 | 0.891 | met |
| noise_1mhz (nV/sqrt(Hz)), stretch | <= 10 | 8.99 | 9.03 | 8.95 | met |
| cmfb_error (mV), step up and down, stretch | <= 10 | 12.16, 2.84 | 3.56, 10.29 | 19.34, 2.93 | missed |
| cmfb_phase_margin (deg), stretch | >= 45 | 56.31 | 55.59 | 57.36 | met |
| dc_gain_pvt (dB), 85 C and 1.08 V, stretch | >= 66 | 72.41 | 72.55 | 69.88 | met |
| ugb_pvt (MHz), 85 C and 1.08 V, stretch | >= 100 | 170.4 | 169.8 | 166.9 | met |
| phase_margin_pvt (deg), 1.32 V, stretch | >= 55 | 58.53 | 58.72 | 57.80 | met |
| supply_current_pvt (mA), 85 C and 1.32 V, stretch | <= 1.2 | 0.889 | 0.871 | 0.907 | met |

The binding rows are met on the schematic and stay open in signoff/pending until an extracted
netlist exists. The settling row holds with 1.6 ns to spare at ss. The common-mode error after
the step misses its stretch row in three of six runs, and its cause has not been studied on
SG13G2. The tables hold 27 C only, so no prediction stands beside the PVT points.

## 6. Predicted against simulated

`bin/lubgm prove --config signoff/fc_ota_sg13g2.toml` runs the ac testbench at tt through
`signoff sim` and sets the predictions of sizes.tcl beside it. The table gives its run of
2026-12-22 on the present sizes, and the errors of the run on commit 050eedd, whose sizes came
from the three-value VDS grid (*gm/ID tables: characterisation, lookup and check*, section
2.1).

| figure | predicted | ngspice | error | error on 050eedd | tolerance |
|---|---|---|---|---|---|
| DC gain | 77.06 dB | 76.78 dB | +0.28 dB | -0.22 dB | 3 dB |
| UGB | 193.4 MHz | 199.87 MHz | -3.2 % | -3.7 % | 25 % |
| phase margin | 57.7 deg | 60.70 deg | -4.9 % | -6.2 % | 25 % |
| supply current | 0.8691 mA | 0.8721 mA | -0.3 % | -0.5 % | 25 % |

No figure misses. The denser grid moved M7, M8, MT1, MT2, M9, M10, MC3, MC4 and the boosters by
1 to 5 % in width and MC5 by 6 %, and kept the lengths. The phase margin is predicted 3.0 deg
low (3.8 deg on 050eedd). The 2 um sinks add drain capacitance at X1, and the estimate takes
the drain capacitance of M5 from Cdd/W, which holds the gate-drain overlap as well as the
source junction that X1 sees.

## 7. Testbenches

The testbenches are those of *fc_ota on SKY130*, sections 7.1 to 7.4 and 7.6 (step, offset,
noise, common-mode loop, loop gain). Swing has no SG13G2 row and is not run. `signoff` takes
the PDK's libraries (cornerMOSlv.lib with the resistor, capacitor and HBT corners, wcs at ss
and bcs at ff, and the mismatch sections with seeds 1 to 40 for offset) and its start file with
the OSDI models. The CMFB clocks swing from 0 V to 1.2 V, and the step testbench's switches
keep 1.8 V clocks. The hand-check tests of *fc_ota on SKY130*, section 7, run on SKY130 only.
The table gives the figures that section 5 does not, from the same signoff run, whose logs hold
no warning.

| testbench | figure | tt | ss | ff |
|---|---|---|---|---|
| step | err_30ns_mv, step up and down | 0.29, 0.39 | 0.20, 0.42 | 0.34, 0.38 |
| step | vcm_warmup_mv, step up and down (at most 50) | 14.3, 15.7 | 5.5, 22.2 | 21.0, 11.8 |
| offset | vos_mv of the 40 samples | -1.31 to +1.08, mean -0.08 | | |
| cmfb | cmfb_gain_db | 72.17 | 72.28 | 70.97 |
| cmfb | cmfb_ugb_mhz | 34.97 | 36.17 | 33.50 |

### 7.7 kT/C (benches/ktc.sp)

The testbench and its figures are those of *fc_ota on SKY130*, section 7.7, as its network
contains no kit device. `bin/lubgm ktc --work DIR --kit ihp-sg13g2` runs it in the PDK's
ngspice configuration, and tests/ktc.test finds the same `.noise` figures there (91.01 uV on
Cs, 128.70 uV on the output step, against the hand figures 91.04 and 128.75 uV).

The amplifier's part comes from benches/ktc_amp.sp, as in *fc_ota on SKY130*, section 7.7.
An earlier form of that deck closed its DC feedback through 1 T-ohm, across which the gate
current of the SG13G2 input pair lifted both inputs to 0.82 V, and it read 87.7 uV at a
closed-loop bandwidth of 42.2 MHz at tt and 120.7 uV at 17.2 MHz at ss. With 1 G-ohm the inputs
sit 26 mV above VCM_IN (0.166 V at ss, from a `.op` of the same deck). The table gives `signoff run signoff/fc_ota_sg13g2.toml --only spec` of
2026-12-23 (27 C, 1.2 V, schematic netlist).

| figure (uV rms unless given) | tt | ss | ff |
|---|---|---|---|
| ktc_noise_uv, phi1 kT/C on Cs | 91.0 | 91.0 | 91.0 |
| ktc_phi2_uv, phi2 kT/C | 91.0 | 91.0 | 91.0 |
| ktc_amp_uv, amplifier | 78.2 | 78.2 | 78.2 |
| ktc_amp_onepole_uv | 78.8 | 78.8 | 78.6 |
| ktc_amp_f3db_mhz (MHz) | 63.5 | 63.1 | 64.2 |
| ktc_total_uv | 150.6 | 150.6 | 150.6 |
| ktc_ratio, ktc_out_ratio | 1.023, 1.048 | 1.033, 1.004 | 0.963, 0.992 |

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

The table gives the figures at tt, ss and ff (27 C, 1.2 V) from direct ngspice runs of
`tclsh tests/cases/review/switches/study.tcl sg13g2` of 2026-12-23, with the PDK's
cornerCAP.lib paired to the corner as signoff pairs it. `signoff run
signoff/fc_ota_sg13g2.toml --only spec` of the same day printed the same settle_ns,
end_error_mv and vcm_err_mv to the digits shown, its stretch row settling_switches reading
29.09 ns at ss.

| figure, up and down | tt | ss | ff |
|---|---|---|---|
| settle_ns (at most 30) | 24.22, 28.32 | 25.26, 29.09 | 22.17, 28.06 |
| settle_own_ns | 25.24, 24.57 | 26.33, 25.33 | 23.26, 24.13 |
| end_error_mv | -0.283, -0.293 | -0.289, -0.299 | -0.273, -0.291 |
| err_30ns_mv | 0.31, 0.41 | 0.26, 0.45 | 0.34, 0.41 |
| vcm_warmup_mv | 11.2, 18.5 | 3.4, 24.2 | 17.6, 14.9 |
| vcm_err_mv | 10.8, 4.1 | 2.3, 11.4 | 18.0, 1.7 |

Every step settles inside 30 ns, the falling step at ss with 0.9 ns to spare, and ends at least
0.20 mV inside the 0.5 mV band. At tt the end error lies within 0.01 mV of that of ideal
switches in the same testbench (-0.276 and -0.285 mV), which the amplifier's finite gain sets.
The rising steps overshoot and near their end value from the side of the ideal value, so their
settle_ns reads shorter than settle_own_ns (*fc_ota on SG13G2: studies*, section 11).

## 8. Planted faults

The two sizing faults of the SKY130 block are planted as patches of sizes.tcl, each followed by
`make netlist COMMIT=1`, and the load fault and step_one_sign_off (the falling step's input
1 mV too large, so that sign alone ends outside the band) as patches of the step testbench. The
step_one_sign_off row comes from `signoff run signoff/fc_ota_sg13g2.toml --only faults` (run of
2026-12-23). The table gives
the `faults` check of the signoff run of section 5, from the run logs of each patched copy,
beside the predictions of `bin/lubgm size --kit ihp-sg13g2 --topology fc`.

| fault | row aimed at | predicted tt / ss / ff | simulated tt / ss / ff | caught |
|---|---|---|---|---|
| gain_enhancement_removed | dc_gain (dB) | 52.09 / 51.72 / 52.43 | 50.81 / 50.55 / 51.32 | yes |
| input_pair_w_halved | ugb (MHz) | 161.3 / 159.2 / 163.9 | 163.1 / 161.3 / 165.4 | no, listed |
| input_pair_w_halved_settling | settling (ns) | | 15.39 to 29.77 | no, listed |
| load_doubled | settling (ns) | | 31.34 to 39.04 | yes |
| step_one_sign_off | settling (ns) | | 1088 falling at each corner, rising as without the fault (least 21.91) | yes |

Halving the pair's width at the same tail current lowers gm1, and the UGB with it, by about a
fifth, as the pair sits in moderate inversion. The settling row, which catches this fault on
SKY130, holds here with 0.2 ns to spare, and no row of the SG13G2 specification catches it.

## 9. Crossings

The ac and step testbenches ran once at each crossing that the specification's ranges allow,
outside CI, by `signoff sim tests/cases/crossings/fc_ota_sg13g2_crossings.toml BENCH --corner
NAME`, a configuration with five more corners, on the present sizes (run of 2026-12-23).
Passives at wcs are the high-capacitance corner.

| crossing | dc_gain_db | ugb_mhz | pm_deg | idd_ma | settle_ns | final_err_mv |
|---|---|---|---|---|---|---|
| ss, -40 C, 1.2 V, passives wcs | 77.91 | 239.9 | 59.11 | 0.834 | | |
| ss, -40 C, 1.08 V, passives wcs | 75.27 | 237.1 | 59.58 | 0.827 | 28.95, 1088 | 0.48, 0.66 |
| ff, 85 C, 1.08 V, passives bcs | 69.88 | 166.9 | 59.26 | 0.898 | 1088, 1088 | 1.42, 2.03 |
| ss devices, passives bcs, 27 C | 76.56 | 200.3 | 60.64 | 0.853 | | |
| ff devices, passives wcs, 27 C | 76.91 | 199.9 | 60.68 | 0.891 | | |

All crossings meet the ac rows. The tightest is the gain at ff, 85 C and 1.08 V, 3.9 dB above
the row, so no crossing is kept as a corner. The step testbench does not settle at the two
low-supply crossings. At ss and -40 C one step sign ends phi2 0.66 mV from the value it must
reach and prints 1088 ns (the other settles in 28.95 ns), and at ff and 85 C both end 1.42 to
2.03 mV from it, as the room above VCM drops by about 0.12 V with the supply and the outputs
end where M9 leaves saturation. The specification holds settling at 1.2 V only, so both cases
are listed in signoff/pending.

## 10. Open items

The items below stand in signoff/pending for this design.

- The SG13G2 layout is not drawn (lubgm:layout:fc_ota_sg13g2), so the six binding rows are met
  on the schematic only (fc_ota_sg13g2:spec:ROW).
- No row catches the halved input pair (fc_ota_sg13g2:faults:input_pair_w_halved and
  fc_ota_sg13g2:faults:input_pair_w_halved_settling).
- The common-mode error misses its stretch row (lubgm:stretch:sg13g2:cmfb_error).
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
`lubgm size` for this design, and section 11 the transmission gates of the step testbench.
