# fc_ota on SKY130: design note

The amplifier of the first integrator of the fifth-order modulator of the reference thesis
(S. Wong, *The Analysis and Design of Integrated Capacitive Displacement Sensors*, Figure
5-3): a fully differential folded cascode (section 4.2, Figure 4-1) with single-transistor
gain enhancement (section 4.3, Figures 4-6 and 4-7) and switched-capacitor output
common-mode feedback (section 4.4, Figures 4-10 and 4-11), on SKY130 at 1.8 V with 1 pF on
each output. Pins, in order: `VINP VINN VOUTP VOUTN VCM VCMS VCMC IBIAS PHI1 PHI2 VDD VSS`.

The block is sized by `bin/lubgm size --kit sky130 --topology fc` (lib/lubgm/size.tcl) from
the gm/ID tables of doc/characterisation.md and the targets and levels of
specs/integrator.tcl. The command writes design/sky130/fc/sizes.tcl, and `bin/lubgm emit`
writes the schematic and symbol from it (`make size schematic`). A `[[rebuilt]]` entry of
signoff/fc_ota_sky130.toml holds the committed sizes.tcl equal to the one CI writes. The
first cut of the block was sized without the tool, from one-off operating points. Its figures are kept
in section 5 beside the new ones.

## 1. Circuit

The table lists the devices with the sizes that `lubgm size` wrote on 2026-12-22 from the
tables with the 13-value VDS grid, and the drain currents it predicts at tt.

| role | devices | type, W/L (um), fingers | current (uA) |
|---|---|---|---|
| input pair (cell fc_inpair, common centroid, well on TAIL) | M1, M2 | pfet_01v8_lvt 96/0.5, 4 units of 6 fingers of 4 um | 141 each |
| tail source, cascode | MT1, MT2 | pfet_01v8 220/1 (44), 228/0.75 (48) | 283 |
| top current sources | M7, M8 | pfet_01v8 110/1 (22) | 141 |
| PMOS cascodes (unboosted) | M9, M10 | pfet_01v8 114/0.75 (24) | 141 |
| folding sinks (CMFB-controlled) | M3, M4 | nfet_01v8 30/1 (8) | 282 |
| NMOS cascodes (boosted) | M5, M6 | nfet_01v8 36/0.5 (8) | 141 |
| boosters | MG5, MG6 | nfet_01v8_lvt 4/1 (2) | 9.6 |
| booster loads | MGL5, MGL6 | pfet_01v8 7.5/1 (2) | 9.6 |
| IBIAS diode, NMOS and cascode bias feeds | MB0, MB1, MB2 | pfet_01v8 15/1 (4) | 20 |
| NMOS bias diode, cascode bias sink | MN0, MNC | nfet_01v8 4.5/1, 9.5/1 (2) | 20, 40 |
| PMOS cascode bias diode | MPC | pfet_01v8 1.89/1 (1) | 19 |
| CMFB tail | MC0 | nfet_01v8 57/1 (12) | 242 |
| CMFB pair | MC1, MC2 | nfet_01v8_lvt 38/1 (8) | 121 each |
| CMFB loads, mirror | MC3, MC4, MC6 | pfet_01v8_lvt 45/0.5 (10), MC6 40/0.5 (10) | 121, 118 |
| sink reference diode | MC5 | nfet_01v8 12.4/1 (4) | 118 |
| sense and switched capacitors (Figure 4-10) | C1A, C1B, C2A, C2B | cap_mim_m3_1 7 x 7 (about 0.1 pF) | |
| CMFB switches: transmission gates, clock inverters | MS1-MS8 (N and P), MI1, MI2 | nfet_01v8_lvt 1/0.15, pfet_01v8_lvt 1/0.35; inverters nfet_01v8 1/0.15, pfet_01v8 2/0.15 | |

IBIAS is a 20 uA reference sunk from the IBIAS pin by the bench. Every other bias is
mirrored from the diode MB0 on that pin.

Common-mode feedback: C1A and C1B sense the outputs onto VCMS. On PHI1 both plates of C2A
and C2B go to VCM, and on PHI2 they sit across C1A and C1B, so VCMS is held at the mean of the
outputs (section 4.4). The pair MC1 (gate VCM) and MC2 (gate VCMC) steers the current
mirrored by MC4 and MC6 into the diode MC5, which sets the gates of the folding sinks M3 and
M4 (Figure 4-11). VCMS and VCMC are separate pins so that a bench can probe the loop (design
review O4). Every bench but `cmfb` wires them together. The switches are transmission gates
of lvt devices: at VCM = 1.0 V an nfet_01v8 switch with its gate at 1.8 V has about 0.8 V of
gate drive against a threshold of about 0.75 V with body effect (second review of the plan,
case 1).

The CMFB runs at 120 uA a side with its mirror at L = 0.5 um. With 20 uA a side and
L = 1 um (the design of commit 0452c1f) the common-mode loop had almost no phase margin: the
cmfb bench read +1.4 deg at tt on commit 0452c1f and -7.2 deg on the 190 MHz re-size (one-off
ngspice runs of the bench with signoff's tt model lines), and in the step bench the output
common mode rang by +-0.25 V through each PHI1 once the bench ties were lifted. The loop's crossing is set by the transconductance of the CMFB
pair times the current ratio of M3 to MC5, so more CMFB current lowers that ratio and raises
the poles at NS and CB. 60 uA a side gave 34 deg, and 120 uA a side gives 51.5 to 53.3 deg
(section 7.4).

## 2. Booster arrangement, and why

A common-source booster holds the cascode's source at its own VGS (architecture 2.1).

- NMOS side: an nfet_01v8_lvt booster at 10 uA holds the folding nodes X1 and X2 at about
  0.60 V, and the lowest output is 0.60 + VDSAT(M5) = 0.60 + 0.12 = 0.72 V.
- PMOS side: a pfet_01v8 booster would hold the cascode sources at 1.8 - 1.2 = 0.6 V, below
  the output. A pfet_01v8_lvt booster at 1.8 - 0.6 = 1.2 V would leave the highest output at
  about 1.2 - 0.17 = 1.03 V, only 0.3 V above the lowest.

So only the NMOS cascodes are boosted, and the PMOS side gets its resistance from length:
`lubgm size` chooses the lengths of the top sources and their cascodes from the gain target
(section 3).

## 3. Sizing by lubgm size

### 3.1 Procedure

The procedure works on the tables at tt, then checks every figure at tt, ss and ff.

1. **Roles.** Each device takes the model, the length and the gm/ID of its role, listed in
   lib/lubgm/size.tcl: input pair pfet_01v8_lvt at L = 0.5 um and gm/ID = 10, folding sinks
   nfet_01v8 at 1 um and 7 (little transconductance, so little noise), NMOS cascodes
   nfet_01v8 at 0.5 um and 14, boosters nfet_01v8_lvt at 1 um and 13, PMOS sources pfet_01v8
   at 9.5 and PMOS cascodes pfet_01v8 at 11, with their lengths chosen in step 6.
2. **Input transconductance** (section 4.2, dominant pole). gm1 = 2 pi f_u C_out with f_u the
   190 MHz target and C_out the 1 pF load, the sense capacitor (2.00 fF/um2 and 0.19 fF/um at
   tt, from the kit's capacitor model), one transmission gate and the drain capacitance
   (Cdd/W of the tables) of M5 and M9. C_out depends on the widths it sets, so the step is
   repeated until it settles, at 1.17 pF.
3. **Currents and widths.** I1 = gm1 / (gm/ID)1. The cascode branch carries the same current
   as an input device, so that a cascode keeps current until the whole tail current steers to
   its side during a step. Widths follow from ID/W. Every current source is mirrored from MB0
   at the gate voltage of MB0, and its width is taken from the table at its own drain voltage.
4. **Finger grid.** A width goes to an even number of fingers of at most 5 um, each on a
   0.25 um grid (any even count gives the tables' drain area per width), or to one finger
   under 2 um. The input pair is four units of an even number of fingers of at most 5 um. The
   two devices matched at the solved operating point, the sink reference MC5 and the
   cascode-bias diode MPC (step 5), keep the same finger grid with each finger on a 0.01 um
   grid, since the current per um changes with the finger width (on SG13G2 two fingers of
   30 um carry 75 % more current per um than twelve of 5 um at the same VGS, *fc_ota on
   SG13G2*, section 9.2). MC5 is matched to M3, because a few per cent between the two moves
   the output common mode by tens of millivolts, and takes 12.4 um in four fingers.
5. **Bias levels.** The cascode bias PC puts the source of M9 (Y1) at VDSAT(M7) + 0.15 V
   below VDD, with the VSG of M9 there. The diode MPC carries what MNC sinks less what MB2
   feeds. Each of these is a mirror at its own VDS, so the difference lies a few uA from the
   nominal 20 uA. MPC is therefore matched to that current and that VSG at the solved
   operating point, and takes 2.02 um in two fingers for 20.14 uA at tt. It runs at gm/ID of
   about 3.5, for which gm/ID = 3 joined the grid of the tables.
6. **Gain** (sections 4.2 and 4.3). A = gm1 (Ron || Rop), with
   Ron = ro5 + (ro1 || ro3) (1 + ((1 + A_G) gm5 + gmb5) ro5), the booster gain
   A_G = gmG / (gdsG + gdsGL), and Rop = ro9 + ro7 (1 + (gm9 + gmb9) ro9). The pairs of
   PMOS source and cascode lengths are tried in rising sum (the shorter cascode first at a
   tie), and the first that meets every target at every corner is kept.
7. **Phase margin** (sections 4.2 and 4.3). PM is 90 deg less the phase of three factors
   at f_u, with w = 2 pi f_u. The tables give Cgg and Cdd only, so the gate charge is split as
   in the quasi-static charge model, with CGS = 2/3 Cgg and the drain's share Cm = 1/3 Cgg. The
   drain current of the input pair, gm1 - jw Cm1, has a right-half-plane zero and loses
   atan(w Cm1 / gm1). The cascode M5 loses atan(w Cm5 / gm5) in the same form. At the
   folding node X1 the cascode passes i5 / i1 = 1 / (1 + jw CGS5 / gm5 + jw C_X /
   (gm5 D + gmb5)), where C_X holds the drains of M1, M3 and M5 and the gate of MG5, and
   D = (v_X1 - v_G5) / v_X1 is the booster drive. CGS5 carries X1 onto G5, so at f_u
   D = (C_G - CGS5) / C_G - j gmG / (w C_G) and not 1 + |A_G|, with C_G from the gate of M5
   and the drains of MG5 and MGL5. X1 and G5 form the booster doublet, a complex pole pair at
   f0 = sqrt(gm5 gmG / (C_X C_G)) / 2 pi. The PMOS-cascode source Y1 carries no signal
   current, so its pole is left out (section 5).
8. **Supply current.** IBIAS, the two bias feeds, the cascode-bias diode, the tail, both top
   sources, both booster loads, the CMFB tail and the CMFB mirror.
9. **Ranges.** At each corner the node voltages are solved from the bias chain. The output
   may fall to V(X1) + VDSAT(M5) and rise to V(Y1) - |VDSAT(M9)|, and must reach 0.25 V either
   way from VCM for the 0.5 V differential step. VCM_IN must lie above V(X1) - |VTH(M1)| and
   below V(TS) - |VDSAT(MT2)| - VSG(M1), and every device on the signal path and in the
   cascode bias must be saturated. When no pair of lengths meets all of this, the command
   exits 2, names the device and the corner of each shortfall, and writes nothing.

The targets are the locked rows with margin: UGB 190 MHz at tt, gain 78 dB at every corner
(12 dB above the row, for the swing row, where the gain falls near the edges of the output
range), phase margin 60 deg, supply current 1.2 mA and 0.25 V of output room. The UGB target
was 150 MHz at first, as the plan's budget gave it. The design of commit 0452c1f (146 MHz at
tt in the ac bench) then settled in 30.3 to 30.6 ns in the step bench, with a time constant of
3.9 ns, so the target went up to 190 MHz.

Lookups stay inside the tables' VDS and VSB grid. The command lists each lookup held at a
grid edge: the diodes and feeds MB0, MB2, MPC and MG5 above 1.2 V, MNC and MT2 below 0.3 V
and M5 at VSB 0.62 V.

### 3.2 The run

Run of `bin/lubgm size --kit sky130 --topology fc` on commit 050eedd (2026-12-22, about
7 s). Source lengths of 1 um with cascodes of 0.35 and 0.5 um reach 71.4 and 75.6 dB at tt
and are passed over, so the command keeps PMOS sources of L = 1 um under cascodes of
L = 0.75 um. Of the sizes, only those of MPC and MC5 differ from the run of commit 078f79b
(steps 4 and 5). It predicts:

| figure | tt | ss | ff |
|---|---|---|---|
| dc_gain_db | 79.63 | 79.94 | 79.06 |
| ugb_mhz | 187.7 | 191.0 | 183.3 |
| pm_deg | 81.1 | 81.0 | 81.3 |
| idd_ma | 1.0240 | 1.0198 | 1.0312 |

The command does not print the three phase terms of step 7. The table gives them as
lubgm::size::figures returns them for the chosen design, called from tclsh on the same
commit.

| phase at f_u | tt | ss | ff |
|---|---|---|---|
| input pair (deg) | 3.2 | 3.1 | 3.4 |
| folding node X1 with the booster (deg) | 4.3 | 4.6 | 4.0 |
| cascode M5 (deg) | 1.3 | 1.3 | 1.3 |
| booster doublet f0 (MHz) | 766 | 745 | 787 |
| f0 / f_u | 4.1 | 3.9 | 4.3 |

### 3.3 Hand check

tests/size.test recomputes the gain and the UGB at tt from the table values at the chosen
sizes and operating point, with the equations of section 3.1 written out again in the test.
Both agree with the prediction within 0.3 dB and 2 %. The same test shows that gm1 doubled,
or the values of M7 and M9 or of M1 and M3 swapped, move the figure past those limits.

## 4. Levels

The operating point was run once per corner with tests/cases/review/levels_op.sp on the
schematic netlist of commit 078f79b (2026-12-22; 27 C, 1.8 V, 1 pF per output, IBIAS 20 uA
sunk, VCM 1.0 V, VCM_IN 0.5 V, the kit's start file as .spiceinit, the corner set in the
deck's `.lib` line). The table sets the predicted ranges and margins of `lubgm size` beside
the simulated ones (V).

| figure | tt predicted | tt | ss predicted | ss | ff predicted | ff |
|---|---|---|---|---|---|---|
| room below VCM | 0.288 | 0.283 | 0.264 | 0.257 | 0.312 | 0.308 |
| room above VCM | 0.299 | 0.344 | 0.295 | 0.326 | 0.303 | 0.360 |
| VCM_IN below the top of the input range | 0.238 | 0.296 | 0.148 | 0.192 | 0.327 | 0.399 |
| VCM_IN above the floor of the input range | 0.315 | 0.299 | 0.391 | 0.375 | 0.238 | 0.224 |
| saturation margin M7 | 0.152 | 0.115 | 0.153 | 0.128 | 0.151 | 0.103 |
| saturation margin M5 | | 0.269 | | 0.248 | | 0.290 |
| saturation margin MT2 | 0.238 | 0.295 | 0.148 | 0.190 | 0.327 | 0.398 |
| V(X1) | 0.594 | 0.601 | 0.616 | 0.624 | 0.571 | 0.578 |
| V(Y1) | 1.462 | 1.502 | 1.460 | 1.487 | 1.464 | 1.516 |
| V(PC) | 0.245 | 0.296 | 0.228 | 0.262 | 0.263 | 0.329 |

The rooms below VCM agree within 7 mV and the input floor within 16 mV. PC sits 34 to 66 mV
above its prediction, since MPC runs at the bottom of the table's gm/ID range, so Y1 and the
room above VCM are higher than predicted and M7's margin is 25 to 48 mV smaller. Every device
is saturated at every corner, the tightest being M7 with 0.10 V at ff. MPC has since been
matched at the operating point (section 3.1, step 5), which on commit 050eedd raises the
predicted room above VCM by 2 mV and lowers the predicted margin of M7 by 2 to 3 mV at each
corner. The deck has not been run on the sizes of commit 050eedd.

At the operating point the output common mode is 13 mV (tt), 8 mV (ss) and 17 mV (ff) below
VCM (the 1 G-ohm ties set VCMS here). The common-mode loop corrects a mismatch between the
current of MC6 and the share of it that M3 needs through the CMFB pair, and the simulated top
and tail currents run about 5 % under the tables' prediction that sized MC5 (M7 104.5 uA
against 109.7 uA at tt on the 150 MHz design, from a second run of the deck with the currents
printed). The step bench measures the error after a step (section 7.1). The rooms above are
counted from VCM, not from the lower common mode.

## 5. Predicted against simulated

`bin/lubgm prove --config signoff/fc_ota_sky130.toml` runs `signoff sim
signoff/fc_ota_sky130.toml ac --corner tt --schematic` and sets its values beside the
prediction of sizes.tcl. Output of the run of 2026-12-22 on the sizes from the tables with the
13-value VDS grid (*gm/ID tables: characterisation, lookup and check*, section 2.1; signoff 1.6c, benches/ac.sp, 27 C,
1.8 V, 1 pF per output):

    figure       spec row          predicted  simulated      error tolerance  verdict
    dc_gain_db   dc_gain               80.25    79.8851   +0.36 dB      3 dB  pass
    ugb_mhz      ugb                   190.6    181.674     +4.9 %      25 %  pass
    pm_deg       phase_margin           81.3    80.3381     +1.2 %      25 %  pass
    idd_ma       supply_current       1.0259   0.994543     +3.2 %      25 %  pass
    misses (0):
    prove sky130 tt: 4 figures, 0 listed misses

The run on commit 050eedd, on the sizes from the three-value grid, gave +0.53 dB, +4.0 %,
+1.1 % and +3.2 %. The denser grid moved M9, M10, M5, M6 and MT2 by 5 % in width and MPC by
6 %; the lengths stayed. No figure is missed, and the phase margin is predicted 1.0 deg high. Before commit 050eedd
the estimate was the two-pole form 90 deg - atan(f_u / f_X) - atan(f_u / f_Y), which read
67.7 deg at tt on commit 078f79b, 12 deg below the bench. A study with ngspice current
probes in the drains of M1, M5 and M9 and a nodal model of the half circuit showed that Y1
carries no signal current, so that removing its capacitances moves the phase at f_u by
0.04 deg, where the two-pole form charged 19.1 deg to its pole. The estimate therefore now
takes the input pair, the folding node with the booster doublet and the cascode M5 (section
3.1, step 7, and *fc_ota on SG13G2*, section 9.2).

The tables from here to the end of section 7 come from runs on commit 050eedd, on the sizes
from the three-value VDS grid, unless they say otherwise. `signoff run
signoff/fc_ota_sky130.toml` of 2026-12-22 (signoff 1.6c) on the sizes of section 1, from the
tables with the 13-value VDS grid, gave these figures on the schematic (27 C, 1.8 V, 1 pF per
output; the offset row over the 40 fixed seeds at tt):

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| dc_gain (dB) | >= 66 | 79.89 | 80.06 | 79.28 | met |
| ugb (MHz) | >= 100 | 181.7 | 185.8 | 175.6 | met |
| phase_margin (deg) | >= 55 | 80.34 | 80.34 | 80.25 | met |
| settling (ns), two step signs | <= 30 | 24.87, 24.89 | 25.78, 25.68 | 25.03, 25.14 | met |
| offset_sigma (mV) | <= 3 | 2.00 | | | met |
| supply_current (mA) | <= 1.2 | 0.995 | 1.001 | 0.987 | met |
| noise_1mhz (nV/sqrt(Hz)), stretch | <= 10 | 23.21 | 22.42 | 24.26 | missed |
| swing (V), stretch | >= 1.2 | 1.092 | 1.011 | 1.153 | missed |
| cmfb_error (mV), two step signs, stretch | <= 10 | 23.6, 13.7 | 19.9, 10.7 | 27.4, 16.7 | missed |
| cmfb_phase_margin (deg), stretch | >= 45 | 52.39 | 51.55 | 53.37 | met |

Over temperature and supply (the PVT stretch rows, same run) the gain falls to 67.3 dB at ss,
85 C and 1.62 V; UGB lies between 150.9 and 220.4 MHz, PM between 79.2 and 81.1 deg, and the
current is at most 1.016 mA. The faults check of the same run catches the same four
entries as on 050eedd; the halved pair gives UGB 140.9 / 144.2 / 136.2 MHz and settling 30.3
to 31.1 ns.

The same bench at every corner, from `signoff run signoff/fc_ota_sky130.toml` on the tree of
commit 050eedd (2026-12-22, signoff 1.6c), against the hand-sized first cut (`signoff sim
... ac` on the schematic of commit "fc_inpair: common-centroid input pair ...", same bench
and signoff):

| figure | row | tt | ss | ff | first cut tt | first cut ss | first cut ff |
|---|---|---|---|---|---|---|---|
| dc_gain_db | >= 66 dB | 79.10 | 79.90 | 77.87 | 84.65 | 84.56 | 84.32 |
| ugb_mhz | >= 100 MHz | 180.5 | 184.8 | 174.3 | 164.8 | 167.7 | 160.2 |
| pm_deg | >= 55 deg | 80.19 | 80.18 | 80.11 | 81.95 | 81.95 | 81.87 |
| idd_ma | <= 1.2 mA | 0.9918 | 0.9996 | 0.9837 | 0.5525 | 0.5518 | 0.5529 |

The predicted phase margins of section 3.2 lie 0.8 to 1.2 deg above these at every corner.
The first cut's hand figures at tt were 83.7 dB, 167 MHz, 77 deg and 0.55 mA. The tool's
design has 4.7 to 6.5 dB less gain: its cascode branch carries the whole current of an
input device (two thirds in the first cut), and its PMOS sources are 1 um long (2 um). It
draws 0.44 mA more, 0.17 mA of it in the faster signal path and 0.22 mA in the CMFB
(section 1). Over temperature and supply (the stretch PVT rows, same run) the gain falls to
67.7 dB at ss, 85 C and 1.62 V, 1.7 dB above the row. UGB lies between 150 and 219 MHz, PM
between 79.0 and 81.0 deg, and the current is at most 1.014 mA.

## 6. Planted faults

Each fault is a patch under tests/faults/ that a `[[fault]]` entry of
signoff/fc_ota_sky130.toml applies to a copy of the project. The two sizing faults change
sizes.tcl and are followed by `make netlist COMMIT=1`, which remakes the schematic and
netlist from it. `lubgm size` prints its prediction for both. The two bench faults change the
step bench. The figures come from the `faults` check of `signoff run
signoff/fc_ota_sky130.toml` on the tree of commit 050eedd (2026-12-22, signoff 1.6c), each
corner read from the run logs the check leaves for the patched copy, and the predictions
from `lubgm size` on the same commit:

| fault | figure | predicted tt / ss / ff | simulated tt / ss / ff | entry and verdict |
|---|---|---|---|---|
| input pair W halved, same tail current | ugb_mhz | 147.0 / 150.3 / 142.5 | 140.1 / 143.5 / 135.3 | input_pair_w_halved, ugb (>= 100 MHz): not failed, listed |
| | settle_ns | | 30.39 to 31.11 (both signs, every corner) | input_pair_w_halved_settling, settling (<= 30 ns): caught |
| | dc_gain_db | 77.85 / 78.21 / 77.22 | 77.23 / 78.07 / 75.97 | |
| | pm_deg | 84.3 / 84.1 / 84.4 | 83.35 / 83.33 / 83.33 | |
| gain enhancement removed (boosters made a diode stack that biases both cascode gates) | dc_gain_db | 60.26 / 61.29 / 58.80 | 60.12 / 60.82 / 58.72 | gain_enhancement_removed, dc_gain (>= 66 dB): caught |
| | pm_deg | 80.9 / 80.8 / 81.0 | 83.27 / 83.19 / 83.38 | |
| load doubled in the step bench (2 pF per output) | settle_ns | | 37.00 to 38.34 | load_doubled, settling: caught |
| CMFB clock pins held (PHI1 at the supply, PHI2 low) in the step bench | settle_ns | | not printed: the warm-up leaves the common mode 300 to 344 mV from VCM | cmfb_clocks_held, settling: caught |

Halving the input width at the same current raises the pair's current density, and gm1
falls to about 0.78 of its value, not to half, so UGB stays above 100 MHz at every corner
(design review L3). The ugb entry stays a listed miss (signoff/pending), and the settling
entry catches the fault with 0.39 to 1.11 ns to spare. Offset sigma with the halved pair was
run once outside signoff over the same 40 seeds: 2.61 mV, inside the row, so no offset_sigma
entry is kept. Without the boosters the NMOS side's resistance falls by the booster gain,
about 50, and the gain by about 19 dB. The prediction for that fault holds the cascode gate
at the boosted design's voltage. The phase-margin estimate of section 3.1 reads 0.8 to
1.1 deg high with the halved pair and 2.4 deg low without the boosters.

## 7. Benches

Every bench is a plain ngspice deck under benches/ that signoff runs at tt, ss and ff on the
schematic netlist (`signoff run signoff/fc_ota_sky130.toml`). The figures in this section come
from that run on the tree of commit 050eedd (2026-12-22, signoff 1.6c, 27 C, 1.8 V, 1 pF per
output), except where a paragraph names another run.

### 7.1 Integrator step (benches/step.sp)

The bench is the first integrator of Figure 5-3: parasitic-insensitive, Cs = Ci = 1 pF per
side, ideal switches of 100 ohm, a clock period of 2.2 us with phi2 high for 1.088 us. The
bench switches run from clocks of 1.8 V against their 0.9 V threshold on every kit. The
block's own CMFB clock pins get sources of their own with the same timing, swinging between
0 V and the block's supply, which on SKY130 is the 1.8 V they had before commit 050eedd. The
operating point is found with the amplifier in the ac bench's unity-gain feedback through
bench switches and with the 1 G-ohm ties. The ties open at 10 ps and the feedback at 50 ns.
At 100 ns VCMS is pulled for 0.1 ns to its operating value plus 0.2 V (first run) or minus
0.2 V (second run). Five warm-up periods follow with no input, and the run prints no settling
figure unless the output common mode is then within 50 mV of VCM (second review of the plan,
case 1). The sixth phi1 samples +-0.25 V per side and the sixth phi2 gives a 0.5 V
differential step, up in the first run and down in the second. settle_ns is counted from the
phi2 edge against the output held before the step plus 0.5 V, not against the run's end
value (design review L1).

| figure | row | tt | ss | ff |
|---|---|---|---|---|
| settle_ns (both runs) | <= 30 ns | 24.95, 24.96 | 25.74, 25.63 | 25.27, 25.37 |
| err_30ns_mv | | 0.23 | 0.25 to 0.26 | 0.24 to 0.25 |
| vcm_err_mv (both runs) | <= 10 mV, stretch | 24.5, 14.6 | 20.6, 11.4 | 28.6, 17.8 |

tests/step_hand.test sets settle_ns beside a single-pole estimate from the ac bench's UGB at
tt: gm1 = 2 pi x 180.5 MHz x 1.25 pF, a feedback factor Ci / (Ci + Cs + Cin) = 0.45 with
Cin = 0.21 pF of pair gate from the table, and 1.80 pF of load in the integrator give
tau = 2.8 ns and 19.3 ns to 0.1 %. The simulated 24.95 ns is 1.29 times that: the estimate
leaves out the clock feedthrough at the edge (on the 150 MHz design the error first grew to
0.62 V), slewing and the non-dominant poles. The test accepts 0.8 to 1.6 times the
estimate, which half or twice the simulated time would fall outside. The log shows no
singular-matrix warning (design review O3).

The output common mode after the step is 11.4 to 28.6 mV below VCM, past the 10 mV stretch
row in all six runs (signoff/pending). Its cause is given in section 4. MC5 is matched to M3
at the predicted operating point, and the error left is that of the predicted currents.
Every run reads 4.8 to 7.6 mV more than on commit 078f79b (4.0 to 23.7 mV), and the
operating point moved the same way. The `.op` of tests/swing_hand.test on the netlist of
commit 050eedd (2026-12-22, the circuit of the deck of section 4 with the swing bench's
probe) puts the output common mode 18.6 mV (tt), 15.2 mV (ss) and 22.1 mV (ff) below VCM,
against 13, 8 and 17 mV in section 4. Between the two commits MC5 went from two fingers to
four and MPC from 2 to 2.02 um, and no run separates the share of each.

### 7.2 Offset (benches/offset.sp)

The amplifier sits in the ac bench's unity-gain feedback, and vos_mv is the differential
output times (1 + T) / T, T being the loop gain at 1 Hz. signoff runs it with 40 fixed-seed
mismatch samples at tt, with the kit's mismatch switch on, which varies only the threshold of
each device by sw_mm_vth0 / sqrt(W L m).

| figure | row | value |
|---|---|---|
| sigma of vos_mv, 40 samples | <= 3 mV | 2.00 mV (samples -4.51 to +3.57 mV, mean +0.12 mV) |
| vos_mv without mismatch, tt, ss, ff (commit 078f79b, not run on commit 050eedd) | | below 1e-9 mV |

Seeds 1 to 200 give 2.38 mV (one-off run with the same decks), so the 40 fixed seeds read
about 16 % low. tests/offset_hand.test sets a Pelgrom estimate of 2.54 mV beside the 2.00 mV:
the pair contributes 1.98 mV, the folding sinks 1.36 mV (gm3/gm1 = 1.43) and the top sources
0.82 mV, with coefficients of 13.7 (pfet_01v8_lvt), 5.2 (nfet_01v8) and 8.9 mV um (pfet_01v8)
from a Monte Carlo of 200 copies of each device at its own bias that the test runs.

### 7.3 Noise (benches/noise.sp)

`.noise` on the ac bench's unity-gain feedback, referred to a differential source in series
with the inputs.

| figure | row | tt | ss | ff |
|---|---|---|---|---|
| vn_1mhz_nv | <= 10 nV/sqrt(Hz), stretch | 23.23 | 22.43 | 24.27 |

At tt the folding sinks M3 and M4 give 15.5 nV/sqrt(Hz), of which 14.2 is flicker noise, the
pair 3.7 and the top sources 3.7. tests/noise_hand.test rebuilds each part from 4kT gamma/gm
at the operating point and the noise tables' 1 MHz figure, within 1 to 4 %. The density is
still 11.6 nV/sqrt(Hz) at 100 MHz, as gm3 (1.89 mS) exceeds gm1 (1.32 mS), so the row needs
the sinks re-sized for noise, which `lubgm size` does not do yet (signoff/pending). These
figures come from `signoff sim ... noise` on the netlist of the 190 MHz re-size with 120 uA of
CMFB current, before the CMFB current reached 240 uA. The runs of commits 078f79b and 050eedd
give the same three values.

### 7.4 Common-mode loop (benches/cmfb.sp)

The loop is broken between VCMS and VCMC and measured by Middlebrook's double injection, with
the ties, PHI1 high and PHI2 low as in the ac bench.

| figure | row | tt | ss | ff |
|---|---|---|---|---|
| pm_deg | >= 45 deg, stretch | 52.34 | 51.49 | 53.34 |

tests/cmfb_hand.test estimates the crossing from the CMFB pair's transconductance, the mirror
ratios and the output capacitance through the C1 divider, with the poles at NS and CB, and
runs the bench's arithmetic on a loop of known gain. Writing that test showed that the ac
bench combined its current injection as (1 - IL)/(1 - 2 IL) instead of 1 - IL. The ac
bench's figures do not change, as its loaded side draws no current and IL = 1, but the cmfb
bench, whose loaded side is the gate of MC2, read 63.6 deg with the wrong form where 34.4 deg
was right (60 uA a side). Both benches now use 1 - IL.

### 7.5 Swing (benches/swing.sp)

The probe's DC value is stepped so that the differential output moves over +-1.6 V, and the
loop gain at 1 Hz is measured at each point. vpp_diff_v is the width of the range about zero
output where that gain stays at or above 66 dB (design review O6).

| figure | row | tt | ss | ff |
|---|---|---|---|---|
| vpp_diff_v | >= 1.2 V, stretch | 1.117 | 1.033 | 1.180 |
| four times the room below the output common mode, `.op` of tests/swing_hand.test | | 1.056 | 0.968 | 1.144 |

The edge is set by the NMOS cascode M5, 35 to 65 mV (differential) beyond the VDSAT estimate.
tests/swing_hand.test checks the edge finding on fixture curves in both orders, and the edges
against four times the room from a fresh `.op` within 0.15 V. The room row comes from the
`.op` logs of that test on the netlist of commit 050eedd (2026-12-22). It counts the room
from the output common mode down to V(X1) + VDSAT(M5), not from VCM as section 4 does.

## 8. Crossings

The ac bench was run once at each crossing the specification's ranges allow, outside CI, with
`signoff sim` on a configuration of the same benches with four more corners
(build/crossings/crossings.toml, not committed) on the tree of commit 078f79b (2026-12-22).

| crossing | dc_gain_db | ugb_mhz | pm_deg | idd_ma |
|---|---|---|---|---|
| ss, -40 C, 1.8 V, R and C high | 81.16 | 217.6 | 80.56 | 0.806 |
| ff, 85 C, 1.62 V, R and C low | 69.37 | 150.2 | 79.28 | 0.814 |
| ss devices, R and C low, 27 C | 79.98 | 189.5 | 79.90 | 0.821 |
| ff devices, R and C high, 27 C | 77.96 | 170.1 | 80.37 | 0.809 |

Every crossing meets the ac rows, the tightest being the gain at ff, 85 C and 1.62 V with
3.4 dB to spare, so no crossing is kept as a corner of the configuration.

The step bench was run once at ss, -40 C, 1.8 V and at ff, 85 C, 1.62 V, outside CI, with the
same configuration on the tree of commit 050eedd (2026-12-22). At ss and -40 C it settles in
22.8 and 22.9 ns. At ff, 85 C and 1.62 V neither step sign settles: the output ends phi2 1.43
to 1.70 mV from the value the step must reach, and the error 30 ns after the edge is 1.9 to
2.3 mV. The supply 10 % low takes about 0.18 V from the room above VCM (0.30 V at 1.8 V,
section 4), so the outputs end the step past the edge where the gain holds. The
specification holds the settling row at 1.8 V only, and the case stands in signoff/pending
(lubgm:crossing:sky130:step_low_supply).

## 9. Common-mode refresh without the ties (first cut)

The clocked refresh alone sets the output common mode once the bench ties are lifted. This was
run once on the hand-sized first cut at tt on 2026-12-22 with
tests/cases/review/cmfb_refresh.sp, the shortest form of the rule the `step` bench is to carry (second review of the plan, case 1). The deck holds the
amplifier in the ac bench's unity-gain configuration with 1 pF per output, IBIAS 20 uA sunk,
VCM 1.0 V and VCM_IN 0.5 V, and clocks PHI1 and PHI2 of 1 MHz and 1.8 V with 1 ns edges and
5 ns between the phases. The 1 G-ohm ties from each output to VCMS are in series with bench
switches that are closed for the operating point and open 10 ps after t = 0. At 100 ns, in the
first PHI1, another bench switch of 1 ohm connects VCMS for 0.1 ns to a source at its operating
value (0.993 V) plus or minus 0.2 V. The connection is kept this short so that the
common-mode loop has no time to move the outputs while VCMS is held (they move 18 mV through
C1). Afterwards the loop brings VCMS back and the outputs move by about 0.2 V the other way.
The run used the first cut's netlist (commit a8c373b) with the start file and ngspice set-up
of the runs of section 4, and took 16 s. It has not been run on the design of `lubgm size`.

The table gives the output common mode less VCM (mV), read late in PHI1 (at N us + 0.48 us),
N clock periods after the step of VCMS. At the operating point, with the ties, it is -6.4 mV.
"Held" means PHI1 high and PHI2 low throughout, the dead refresh.

| clocks, step of VCMS | N = 0 | N = 5 | N = 10 | N = 20 | within 50 mV of VCM after the step |
|---|---|---|---|---|---|
| running, +0.2 V | -203.2 | -11.2 | -5.4 | -5.2 | 2.40 us (third PHI2) |
| running, -0.2 V | +193.7 | +0.8 | -5.0 | -5.2 | 1.43 us (second PHI2) |
| held, +0.2 V | -203.2 | -203.2 | -203.2 | -203.2 | not within 20 us |
| held, -0.2 V | +193.7 | +193.7 | +193.7 | +193.7 | not within 20 us |

With the clocks running, the error about halves on each PHI2, as C2 equals C1 and takes half of
the sense capacitor's charge error each time. The outputs come within 50 mV of VCM on the
second or third PHI2 and both signs settle at -5.2 mV, 1.2 mV from the operating point with the
ties. With the clocks held, nothing restores the charge on VCMS and the outputs stay about
0.2 V from VCM. They do not run to a rail in the simulation, where the common mode moved by
0.04 mV in 20 us, as the models let almost no current leak from VCMS. Junction leakage on
silicon at temperature was not simulated. A dead refresh is therefore caught by the 50 mV rule
within 20 periods without waiting for a rail.

## 10. The input-pair cell

`make layout` (layout/fc_inpair.tcl, Magic with the kit's device generators) draws M1 and M2
as four units each of six 4 um fingers, rows D A B B A D over D B A A B D (D a dummy, all its
terminals on TAIL), inside a closed n-tap guard ring on TAIL. It writes
build/sky130/layout/fc_inpair.mag and build/sky130/gds/fc_inpair.gds.

The floor plan runs, bottom to top: the ring, row 1 with its gate contacts on top, a gate
channel with the VINP and VINN tracks, row 2 mirrored with its gate contacts at the bottom,
and the ring. The wiring uses three layers:

| layer | nets |
|---|---|
| metal1 | the generator's strip on each source and drain, a bar over each device's gate contacts with a stub to its gate track, the ring |
| metal2 | three tracks along each row over the strips (D1, TAIL, D2 from bottom to top) and the two gate tracks in the channel, all the full width of the cell so that the ports reach both sides, with via1 where a strip or stub meets its own track |
| metal3 | one spine joining the two D1 tracks over the left dummies and one joining the two D2 tracks over the right dummies |

The TAIL tracks land on the ring's metal1 at both sides. The dummies' gate bars run to the
ring in metal1 and their strips go to the TAIL tracks. In the `signoff run` of section 7:
drc (KLayout deck and Magic full rules) no violation; lvs 2 devices and 5 ports match, port
order as configured; area 360.41 um2; 125.05 fF of extracted wiring. The script also prints
Magic's own full-rule DRC count of the lone cell (8); signoff's drc, which judges the cell,
found none. The 8 were not looked into.

Not run yet: anything after extraction (the whole layout is not drawn), the ktc bench and the
SG13G2 design. See signoff/pending.
