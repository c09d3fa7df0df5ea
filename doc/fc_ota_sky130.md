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
squares of the three parts. The table gives `signoff run signoff/fc_ota_sky130.toml --only
spec` of 2026-12-23 (27 C, 1.8 V, schematic netlist), whose stretch row ktc_ratio prints the
ratio of each run.

| figure (uV rms unless given) | tt | ss | ff |
|---|---|---|---|
| ktc_noise_uv, phi1 kT/C on Cs | 91.0 | 91.0 | 91.0 |
| ktc_phi2_uv, phi2 kT/C | 91.0 | 91.0 | 91.0 |
| ktc_amp_uv, amplifier | 118.4 | 115.7 | 121.7 |
| ktc_amp_onepole_uv | 127.5 | 124.2 | 131.7 |
| ktc_amp_f3db_mhz (MHz) | 62.4 | 63.9 | 60.4 |
| ktc_total_uv | 174.9 | 173.1 | 177.1 |
| ktc_ratio, ktc_out_ratio | 0.989, 1.001 | 0.998, 0.981 | 1.042, 1.039 |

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
signoff/fc_ota_sky130.toml --only spec` of 2026-12-23, whose stretch row settling_switches
reads settle_ns. The direct ngspice runs of the study, which pair no resistor and capacitor
corner with ss and ff, gave settle_ns of 25.97 to 26.30 ns there.

| figure, up and down | tt | ss | ff |
|---|---|---|---|
| settle_ns (at most 30) | 25.71, 25.73 | 26.78, 26.68 | 25.76, 25.87 |
| settle_own_ns | 24.50, 24.49 | 25.28, 25.21 | 24.57, 24.56 |
| end_error_mv | -0.155, -0.158 | -0.176, -0.174 | -0.151, -0.166 |
| err_30ns_mv | 0.25, 0.25 | 0.30, 0.30 | 0.25, 0.26 |
| vcm_warmup_mv | 23.2, 3.7 | 18.2, 0.8 | 28.9, 7.2 |
| vcm_err_mv | 20.2, 10.5 | 17.8, 8.3 | 24.0, 13.2 |

Every step settles inside 30 ns and ends at least 0.32 mV inside the 0.5 mV band. At tt the
end error lies within 0.005 mV of that of ideal switches in the same testbench (-0.151 and
-0.154 mV), which the amplifier's finite loop gain sets. tests/step_switches.test checks the
sizing (the worst on-resistance within 3 % of the target, a target beyond the widest gate
refused, S2 against an ac analysis). It sets the end error that a 16.08 um S3 adds (-0.339 mV)
beside a lumped model of its channel charge on Cs (-0.254 mV), and settle_ns beside
settle_own_ns and the end error through a single pole.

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
without the tool), 6 Common-mode refresh without the ties, 7 Current injection, 8 Crossings
and 9 Transmission gates in the step testbench.
