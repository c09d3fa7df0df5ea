# fc_ota on SKY130

## 1. Overview

fc_ota is the amplifier of the first integrator of the fifth-order modulator of the reference
thesis (S. Wong, *The Analysis and Design of Integrated Capacitive Displacement Sensors*,
Figure 5-3), a fully differential folded cascode (section 4.2, Figure 4-1) with
single-transistor gain enhancement (section 4.3, Figures 4-6 and 4-7) and switched-capacitor
output common-mode feedback (section 4.4, Figures 4-10 and 4-11). It runs on the SKY130 PDK at
1.8 V with 1 pF on each output. `bin/lubgm size --kit sky130 --topology fc` writes its sizes to
design/sky130/fc/sizes.tcl and `bin/lubgm emit` the schematic and symbol (`make size
schematic`), which `[[rebuilt]]` entries of signoff/fc_ota_sky130.toml hold equal to the
committed ones. Only the input-pair cell is laid out, so the rows of the specification
(signoff/fc_ota_sky130.limits.toml) are met on the schematic only.

## 2. Circuit

The PMOS input pair M1, M2 folds into the sinks M3, M4 under the boosted NMOS cascodes M5, M6.
The booster MG5 holds the folding node X1 at its VGS of about 0.60 V, so the outputs reach down
to about 0.72 V. A PMOS booster would hold the PMOS cascode sources below the outputs
(pfet_01v8) or leave 0.3 V of output range (pfet_01v8_lvt), so the PMOS cascodes M9, M10 take
their resistance from length (section 4.1, step 6). The pin table is in symbol order.

| pin | kind | function |
|---|---|---|
| VINP, VINN | input | differential input at the common mode VCM_IN = 0.5 V |
| VOUTP, VOUTN | output | differential output, common mode held at VCM |
| VCM | reference input | output common-mode level, 1.0 V |
| VCMS | sense node | mean of the outputs on the sense capacitors C1A and C1B |
| VCMC | input | gate of the sense side MC2 of the CMFB pair, wired to VCMS in use |
| IBIAS | bias input | 20 uA sunk from the pin, into the diode MB0 |
| PHI1, PHI2 | clock inputs | non-overlapping CMFB clocks from 0 V to VDD |
| VDD, VSS | supply | 1.8 V and 0 V |

The device table gives the present sizes and the drain currents that `lubgm size` predicts at
tt (run of section 4.2).

| role | devices | type, W/L (um), fingers | current (uA) |
|---|---|---|---|
| input pair (cell fc_inpair, common centroid, well on TAIL) | M1, M2 | pfet_01v8_lvt 96/0.5, 4 units of 6 fingers of 4 um | 141 each |
| tail source, cascode | MT1, MT2 | pfet_01v8 220/1 (44), 228/0.75 (48) | 283 |
| top current sources, PMOS cascodes | M7, M8, M9, M10 | pfet_01v8 110/1 (22), 114/0.75 (24) | 141 |
| folding sinks (CMFB-controlled), NMOS cascodes | M3, M4, M5, M6 | nfet_01v8 30/1 (8), 36/0.5 (8) | 283, 141 |
| boosters, booster loads | MG5, MG6, MGL5, MGL6 | nfet_01v8_lvt 4/1 (2), pfet_01v8 7.5/1 (2) | 9.7 |
| IBIAS diode, NMOS and cascode bias feeds | MB0, MB1, MB2 | pfet_01v8 15/1 (4) | 20 |
| NMOS bias diode, cascode bias sink, PMOS cascode bias diode | MN0, MNC, MPC | nfet_01v8 4.5/1, 9.5/1 (2), pfet_01v8 1.89/1 (1) | 20, 39, 19 |
| CMFB tail, pair | MC0, MC1, MC2 | nfet_01v8 57/1 (12), nfet_01v8_lvt 38/1 (8) | 242, 121 each |
| CMFB loads, mirror, sink reference diode | MC3, MC4, MC6, MC5 | pfet_01v8_lvt 45/0.5 (10), MC6 40/0.5 (10), MC5 nfet_01v8 12.4/1 (4) | 121, 119, 119 |
| sense and switched capacitors (Figure 4-10) | C1A, C1B, C2A, C2B | cap_mim_m3_1 7 x 7 (about 0.1 pF) | |
| CMFB switches (transmission gates), clock inverters | MS1-MS8 (N and P), MI1, MI2 | nfet_01v8_lvt 1/0.15, pfet_01v8_lvt 1/0.35, inverters nfet_01v8 1/0.15 and pfet_01v8 2/0.15 | |

Every bias is mirrored from MB0, and MPC sets the cascode bias PC of M9, M10 and MT2. C1A and
C1B sense the outputs onto VCMS. On PHI1 both plates of C2A and C2B go to VCM, and on PHI2 they
sit across C1A and C1B. The pair MC1 (gate VCM) and MC2 (gate VCMC) steers the current of MC4
and MC6 into the diode MC5, which sets the gates of M3 and M4 (Figure 4-11). VCMS and VCMC are
separate pins for a loop probe (*Design review table*, O4). The switches are lvt transmission
gates, as an nfet_01v8 switch at VCM has about 0.8 V of gate drive against a threshold of about
0.75 V (the same table, Case 1). The CMFB runs at 120 uA a side (section 11).

`make layout` draws M1 and M2 in the cell fc_inpair as four units each of six 4 um fingers in
the rows D A B B A D over D B A A B D (D a dummy on TAIL), ringed by n-tap on TAIL. It passes
DRC and LVS in the signoff run of section 5 and takes 360.41 um2 with 125.05 fF of wiring.
Magic's own full-rule count of the lone cell, which the script prints, read 8 in `make layout`
of 2026-12-22 and was not looked into.

## 3. Levels and ranges

The table gives the ranges and saturation margins (V) that `lubgm size` predicts at 27 C and
1.8 V (run of section 4.2). Each output needs 0.25 V either way from VCM for the step.

| figure | tt | ss | ff | need |
|---|---|---|---|---|
| room below VCM, to V(X1) + VDSAT(M5) | 0.288 | 0.264 | 0.311 | 0.250 |
| room above VCM, to V(Y1) - VDSAT(M9) | 0.297 | 0.297 | 0.298 | 0.250 |
| VCM_IN below the top of the input range | 0.238 | 0.151 | 0.324 | 0 |
| VCM_IN above the floor of the input range | 0.317 | 0.394 | 0.240 | 0 |
| saturation margin of M7, MT2 | 0.150, 0.238 | 0.147, 0.151 | 0.153, 0.324 | 0 |
| least saturation margin of the others (MNC) | 0.078 | 0.064 | 0.093 | 0 |

The `.op` of tests/swing_hand.test on the present netlist puts the output common mode 18, 15
and 21 mV below VCM at tt, ss and ff (section 7.1). Counted from VCM, its room below lies 6 to
10 mV under the prediction and its room above 1 to 23 mV over it. On earlier sizes
tests/cases/review/levels_op.sp found every device saturated at every corner (section 11).

## 4. Sizing

### 4.1 Procedure

`lubgm size` sizes at tt and checks every corner against the targets of specs/integrator.tcl,
UGB 190 MHz at tt, gain 78 dB (12 dB over its row, for the swing row), phase margin 60 deg, 1.2
mA and 0.25 V of output room.

1. **Roles.** Each role takes its model, L and gm/ID from size.tcl, pfet_01v8_lvt, 0.5 um and
   10 for the pair, nfet_01v8, 1 um and 7 for the sinks (little noise), nfet_01v8, 0.5 um and
   14 for the NMOS cascodes, nfet_01v8_lvt, 1 um and 13 for the boosters, and pfet_01v8 at
   9.5 and 11 for the PMOS sources and cascodes.
2. **Input transconductance.** gm1 = 2 pi f_u C_out, C_out being the load, the sense
   capacitor, one switch and the drains of M5 and M9, repeated until it settles (1.16 pF).
3. **Currents and widths.** I1 = gm1 / (gm/ID)1 in each input device and cascode branch,
   widths from ID/W, and each current source mirrors MB0 at its own VDS.
4. **Finger grid.** Even counts of fingers of at most 5 um on a 0.25 um grid, or one under
   2 um. MC5 and MPC, matched at the solved operating point, keep that count on a 0.01 um
   grid, as the current per um changes with the finger width (*fc_ota on SG13G2: studies*,
   section 10).
5. **Bias levels.** PC puts Y1 at VDSAT(M7) + 0.15 V below VDD, and MPC takes 1.89 um for
   the 19.31 uA (what MNC sinks less what MB2 feeds) it carries there at tt.
6. **Gain.** A = gm1 (Ron || Rop), Ron = ro5 + (ro1 || ro3) (1 + ((1 + A_G) gm5 + gmb5) ro5),
   A_G = gmG / (gdsG + gdsGL), Rop = ro9 + ro7 (1 + (gm9 + gmb9) ro9). PMOS lengths go in
   rising sum, and the first pair that meets every target is kept.
7. **Phase margin.** 90 deg less atan(w Cm1 / gm1) for the pair, atan(w Cm5 / gm5) for M5
   and the phase of i5 / i1 = 1 / (1 + jw CGS5 / gm5 + jw C_X / (gm5 D + gmb5)) at X1, with
   CGS = 2/3 Cgg, Cm = 1/3 Cgg and D the booster drive. X1 and G5 form the booster doublet
   at f0 = sqrt(gm5 gmG / (C_X C_G)) / 2 pi. Y1 carries no signal current.
8. **Supply current.** The sum of the branch currents of the bias, core and CMFB.
9. **Ranges.** Outputs from V(X1) + VDSAT(M5) to V(Y1) - |VDSAT(M9)|, VCM_IN between
   V(X1) - |VTH(M1)| and V(TS) - |VDSAT(MT2)| - VSG(M1), and the signal path and bias
   saturated. A shortfall exits 2, names its device and corner, and writes nothing.

### 4.2 The run

The table gives `lubgm size` of 2026-12-23 on commit adcf678, which writes the sizes of commit
5f32c19, with the phases of step 7 from lubgm::size::figures in the same evaluation. Cascodes
of 0.35 and 0.5 um reach 72.1 and 76.4 dB at tt, so 1 um sources under 0.75 um cascodes are
kept. Lookups at a grid edge are M5 at VSB 0.6 V and MB2, MPC at VDS 1.6 V.

| figure | tt | ss | ff |
|---|---|---|---|
| dc_gain_db, ugb_mhz | 80.25, 190.6 | 80.34, 193.1 | 79.86, 186.6 |
| pm_deg, idd_ma | 81.3, 1.0259 | 81.2, 1.0202 | 81.5, 1.0327 |
| phase of the pair, X1 and M5 at f_u (deg) | 3.2, 4.2, 1.3 | 3.1, 4.4, 1.3 | 3.4, 3.9, 1.2 |
| booster doublet f0 (MHz), f0 / f_u | 792, 4.2 | 767, 4.0 | 817, 4.4 |

tests/size.test recomputes gain and UGB at tt within 0.3 dB and 2 %, at an operating point of
earlier sizes written into the test (M5 38 um, M9 120 um), and runs the command's refusals.

## 5. Figures over corners and mismatch

The table gives `signoff run signoff/fc_ota_sky130.toml` of 2026-12-22 on commit 5f32c19
(signoff 1.6c, schematic, 27 C, 1.8 V). A stretch row does not fail the check. Each PVT row
gives the worst of the ac testbench at -40 and 85 C and at 1.62 and 1.98 V at that corner.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| dc_gain (dB) | >= 66 | 79.89 | 80.06 | 79.28 | met |
| ugb (MHz) | >= 100 | 181.7 | 185.8 | 175.6 | met |
| phase_margin (deg) | >= 55 | 80.34 | 80.34 | 80.25 | met |
| settling (ns), two step signs | <= 30 | 24.87, 24.89 | 25.78, 25.68 | 25.03, 25.14 | met |
| offset_sigma (mV), 40 fixed-seed samples | <= 3 | 2.00 | | | met |
| supply_current (mA) | <= 1.2 | 0.995 | 1.001 | 0.987 | met |
| noise_1mhz (nV/sqrt(Hz)), stretch | <= 10 | 23.21 | 22.42 | 24.26 | missed |
| swing (V), stretch | >= 1.2 | 1.092 | 1.011 | 1.153 | missed |
| cmfb_error (mV), two step signs, stretch | <= 10 | 23.6, 13.7 | 19.9, 10.7 | 27.4, 16.7 | missed |
| cmfb_phase_margin (deg), stretch | >= 45 | 52.39 | 51.55 | 53.37 | met |
| dc_gain_pvt (dB), stretch | >= 66 | 68.85 | 67.27 | 69.57 | met |
| ugb_pvt (MHz), stretch | >= 100 | 158.3 | 162.5 | 150.9 | met |
| phase_margin_pvt (deg), stretch | >= 55 | 79.60 | 79.77 | 79.17 | met |
| supply_current_pvt (mA), stretch | <= 1.2 | 1.010 | 1.016 | 1.004 | met |

## 6. Predicted against simulated

`bin/lubgm prove --config signoff/fc_ota_sky130.toml` runs the ac testbench at tt through
`signoff sim` beside the predictions of sizes.tcl. The table gives its run of 2026-12-22 on the
sizes of commit 5f32c19, with the errors of its run on the earlier sizes of commit 050eedd
(*gm/ID tables: characterisation, lookup and check*, section 2.1).

| figure | predicted | simulated | error | on 050eedd | tolerance | verdict |
|---|---|---|---|---|---|---|
| dc_gain_db | 80.25 | 79.885 | +0.36 dB | +0.53 dB | 3 dB | pass |
| ugb_mhz | 190.6 | 181.674 | +4.9 % | +4.0 % | 25 % | pass |
| pm_deg | 81.3 | 80.338 | +1.2 % | +1.1 % | 25 % | pass |
| idd_ma | 1.0259 | 0.9945 | +3.2 % | +3.2 % | 25 % | pass |

At ss and ff the predictions lie 0.28 and 0.58 dB, 3.9 and 6.3 % and 0.9 and 1.3 deg above
section 5. tests/prove.test checks the tolerances, pending list and refusals of the command.

## 7. Testbenches

Each ngspice deck under benches/ sinks 20 uA from IBIAS, loads each output with 1 pF and ties
it to VCMS through 1 G-ohm (*Design review table*, O3). Its table comes from section 5's run.

### 7.1 Integrator step (benches/step.sp)

The first integrator of Figure 5-3 (Cs = Ci = 1 pF, 2.2 us period) starts in feedback with the
ties, and both open by 50 ns. VCMS is then pulled 0.2 V up (first run) or down (second run),
and five clocked warm-up periods must bring the output common mode within 50 mV of VCM
(*Design review table*, Case 1). The sixth phi2 gives a 0.5 V differential step. settle_ns is
the time from that phi2 edge to the last entry of the output into the 0.5 mV band about the
held output plus 0.5 V (the same table, L1). Both signs print settle_ns in every run. A sign
that fails its warm-up, or ends phi2 outside the band, prints the phi2 length of 1088 ns, so
the settling row fails on it (the same table, N3). final_err_mv is the distance from the
target at the end of phi2.

| figure, up and down | tt | ss | ff |
|---|---|---|---|
| err_30ns_mv | 0.22, 0.22 | 0.27, 0.26 | 0.22, 0.23 |
| vcm_warmup_mv | 27.4, 7.6 | 21.7, 3.3 | 34.4, 12.9 |

tests/step_hand.test sets settle_ns beside a single-pole estimate (19.2 against 24.89 ns at
tt). tests/step_tail.test checks that a slow doublet in a behavioural amplifier fails the
measure, and that an amplifier clipped 0.6 mV short of the rising target prints 1088 ns for
that sign. The fault step_one_sign_off (section 8) makes one sign end about 1 mV off in the
signoff run itself. The output common mode ends 10.7 to 27.4 mV below VCM, as the predicted currents that
matched MC5 ran about 5 % above the simulated ones (section 11).

### 7.2 Offset (benches/offset.sp)

vos_mv is the differential output in the ac testbench's feedback times (1 + T) / T, over 40
seeds at tt with the PDK's mismatch switch, which varies each threshold. The samples lie from
-4.50 to +3.57 mV about a mean of +0.12 mV. Seeds 1 to 200 gave 2.38 mV on the sizes of commit
078f79b. tests/offset_hand.test sets a Pelgrom estimate of 2.54 mV beside the sigma.

### 7.3 Noise (benches/noise.sp)

`.noise` on the ac testbench's feedback gives the input-referred density at 1 MHz (section 5).
On an earlier 190 MHz sizing (23.23 nV/sqrt(Hz) at tt) each folding sink gave 15.5 nV/sqrt(Hz),
14.2 of it flicker noise, and each input device and top source 3.7. tests/noise_hand.test
rebuilds each part from 4kT gamma/gm and the noise tables.

### 7.4 Common-mode loop (benches/cmfb.sp)

The loop is broken between VCMS and VCMC, which the other testbenches wire together, and
measured by Middlebrook's double injection. tests/cmfb_hand.test sets its crossing beside a
hand estimate and checks its arithmetic on a loop of known gain.

| figure | tt | ss | ff |
|---|---|---|---|
| cmfb_ugb_mhz | 121.1 | 125.1 | 116.3 |
| cmfb_gain_db | 82.49 | 82.37 | 82.46 |

### 7.5 Swing (benches/swing.sp)

The probe's DC value steps from -1.75 to +1.75 V, and vpp_diff_v is the width about zero output
where the loop gain at 1 Hz stays at or above 66 dB (*Design review table*, O6).
tests/swing_hand.test sets it beside four times the room below the output common mode from its
`.op`, 1.049, 0.959 and 1.138 V at tt, ss and ff, so M5 sets the edge 15 to 52 mV beyond that
room.

### 7.6 Loop gain (benches/ac.sp)

A probe breaks the unity-gain feedback, and voltage and current injection give the loop gain,
read as dc_gain_db, ugb_mhz, pm_deg and idd_ma (section 5). tests/ac_bench.test checks it on an
amplifier of known figures and on fc_ota at tt with no singular-matrix warning.

## 8. Planted faults

Each fault is a patch under tests/faults/ that a `[[fault]]` entry applies to a copy of the
project. The table gives the faults check of the signoff run of section 5 beside the
predictions of section 4.2.

| fault | figure | predicted tt / ss / ff | simulated tt / ss / ff | entry, verdict |
|---|---|---|---|---|
| input pair W halved, same tail current | ugb_mhz | 149.1 / 151.2 / 145.7 | 140.9 / 144.2 / 136.2 | input_pair_w_halved, listed |
| | settle_ns | | 30.26 to 31.06 | input_pair_w_halved_settling, caught |
| | dc_gain_db | 78.39 / 78.49 / 77.99 | 78.04 / 78.25 / 77.43 | |
| | pm_deg | 84.4 / 84.3 / 84.5 | 83.46 / 83.45 / 83.44 | |
| gain enhancement removed | dc_gain_db | 61.29 / 62.01 / 59.99 | 60.25 / 60.84 / 58.99 | gain_enhancement_removed, caught |
| | pm_deg | 81.0 / 80.9 / 81.1 | 83.32 / 83.26 / 83.44 | |
| load doubled in the step testbench | settle_ns | | 36.98 to 37.97 | load_doubled, caught |
| CMFB clocks held in the step testbench | vcm_warmup_mv | | 300.6 to 342.8 | cmfb_clocks_held, caught |
| | settle_ns | | 1088 (warm-up failed) | |
| falling step's input 1 mV too large in the step testbench | settle_ns | | 1088 falling at each corner, rising as without the fault (least 24.87) | step_one_sign_off, caught |

The faults step_one_sign_off and cmfb_clocks_held were run again by `signoff run
signoff/fc_ota_sky130.toml --only faults` (run of 2026-12-23) after the step testbench began
to print settle_ns for both signs. The halved pair keeps about 0.78 of gm1, so UGB stays above 100 MHz (*Design review table*,
L3), and its offset sigma was 2.61 mV on the sizes of commit 078f79b. Without the boosters the
gain falls by 19 to 20 dB. tests/faults.test checks that each patch applies to the tree.

## 9. Crossings

The ac and step testbenches ran once at each crossing the ranges allow, outside CI, by
`signoff sim tests/cases/crossings/fc_ota_sky130_crossings.toml BENCH --corner NAME`, a
configuration with four more corners, on the present sizes (run of 2026-12-23). The ac
testbench also runs the specification's PVT stretch points (-40 and 85 C, 1.62 and 1.98 V) at
each of them.

| crossing | dc_gain_db | ugb_mhz | pm_deg | idd_ma | settle_ns | final_err_mv |
|---|---|---|---|---|---|---|
| ss, -40 C, 1.8 V, R and C high | 81.68 | 219.0 | 80.73 | 0.985 | 22.71, 22.77 | 0.13, 0.14 |
| ff, 85 C, 1.62 V, R and C low | 69.57 | 150.9 | 79.45 | 0.991 | 1088, 1088 | 1.69, 1.99 |
| ss devices, R and C low, 27 C | 80.06 | 190.5 | 80.06 | 1.001 | | |
| ff devices, R and C high, 27 C | 79.28 | 171.3 | 80.51 | 0.987 | | |

Every crossing meets the ac rows. The least gain of all these runs is 67.27 dB at ss, 85 C and
1.62 V (a PVT stretch point), 1.3 dB above the row. At ff, 85 C and 1.62 V neither step sign
settles. The output ends phi2 1.69 to 1.99 mV from the value the step must reach, as the supply
10 % low takes about 0.18 V from the room above VCM. The specification holds settling at
1.8 V only, so the case is listed in signoff/pending and not kept as a corner
(*fc_ota on SKY130: studies*, section 8).

## 10. Open items

- fc_ota_sky130:spec, six rows met on the schematic with no extracted netlist yet.
- lubgm:layout:fc_ota_sky130, lubgm:layout:ring_rule and lubgm:fault:ring_gap, not built.
- lubgm:stretch:sky130, cmfb_error, noise_1mhz and swing missed (sections 7.1, 7.3, 7.5).
- lubgm:size:noise, as `lubgm size` predicts neither noise nor swing yet.
- fc_ota_sky130:faults:input_pair_w_halved (section 8), lubgm:crossing:sky130:step_low_supply
  (section 9), lubgm:bench:ktc, lubgm:char:temperature and the views, not built or not met.

## 11. Studies

*fc_ota on SKY130: studies* gives each study with its run. Its sections are 1 CMFB current,
2 UGB target, 3 Levels at the operating point, 4 Phase-margin estimate, 5 First design (sized
without the tool), 6 Common-mode refresh without the ties, 7 Current injection and 8 Crossings.
