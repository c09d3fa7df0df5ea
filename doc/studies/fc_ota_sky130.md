# fc_ota on SKY130: studies

These studies shaped the design of *fc_ota on SKY130*, which cites them from its section 11.
Each ran once on the sizes of its day, and none is run by make or CI. Where a script ran a
study it is named. The other runs were one-off ngspice or `signoff sim` runs outside the tree.

## 1. CMFB current

With 20 uA a side and a 1 um mirror (the design of commit 0452c1f) the common-mode loop had
almost no phase margin. benches/cmfb.sp read +1.4 deg at tt on commit 0452c1f and -7.2 deg on
the 190 MHz re-size (one-off runs with signoff's tt model lines). In the step testbench the
output common mode rang by +-0.25 V through each PHI1 once the ties were lifted. The loop's
crossing is set by the transconductance of the CMFB pair times the current ratio of M3 to MC5,
so more CMFB current lowers that ratio and raises the poles at NS and CB. 60 uA a side gave 34
deg. 120 uA a side with the mirror at L = 0.5 um gives 51.5 to 53.4 deg in the signoff run of
*fc_ota on SKY130*, section 5.

## 2. UGB target

The UGB target was 150 MHz at first. The design of commit 0452c1f (146 MHz at tt in the ac
testbench) then settled in 30.3 to 30.6 ns in the step testbench, with a time constant of
3.9 ns, and on the 150 MHz design the error first grew to 0.62 V with the clock feedthrough at
the edge. The target went up to 190 MHz.

## 3. Levels at the operating point

tests/cases/review/levels_op.sp runs the operating point of the ac testbench's circuit at one
corner. The table gives its run at each corner on the schematic netlist of commit 078f79b
(2026-12-22, 27 C, 1.8 V, the PDK's start file as .spiceinit), beside the prediction of `lubgm
size` on the same commit (V). It has not been run on later sizes.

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

The rooms below VCM agreed within 7 mV and the input floor within 16 mV. PC sat 34 to 66 mV
above its prediction, since MPC ran at the bottom of the tables' gm/ID range, so Y1 and the
room above VCM were higher and M7's margin 25 to 48 mV smaller. Every device was saturated at
every corner, the tightest being M7 with 0.10 V at ff. MPC has since been matched at the
operating point (*fc_ota on SKY130*, section 4.1, step 5).

At that operating point the output common mode was 13 mV (tt), 8 mV (ss) and 17 mV (ff) below
VCM. The common-mode loop corrects a mismatch between the current of MC6 and the share of it
that M3 needs through the CMFB pair. A second run of the deck with the currents printed, on the
150 MHz design, found the top and tail currents about 5 % under the tables' prediction that
sized MC5 (M7 104.5 against 109.7 uA at tt). MC5 has since been matched to M3 at the predicted
operating point. The step testbench's vcm_err_mv read 4.0 to 23.7 mV on commit 078f79b, 11.4 to
28.6 mV on commit 050eedd (MC5 from two fingers to four, MPC from 2 to 2.02 um), 10.7 to
27.4 mV on the sizes of commit 5f32c19 and 0.6 to 15.1 mV on the sizes of 2026-12-23
(section 10). No run separates the share of each change.

## 4. Phase-margin estimate

Before commit 050eedd `lubgm size` estimated the phase margin by the two-pole form
90 deg - atan(f_u / f_X) - atan(f_u / f_Y), which read 67.7 deg at tt on commit 078f79b, 12 deg
below the ac testbench. Current probes in the drains of M1, M5 and M9 and a nodal model of the
half circuit showed that Y1 carries no signal current. Removing its capacitances moved the
phase at f_u by 0.04 deg, where the two-pole form charged 19.1 deg to its pole. The estimate
now takes the three terms of *fc_ota on SKY130*, section 4.1, step 7. The probe study is given
in *fc_ota on SG13G2: studies*, section 10. Its decks were not committed.

## 5. First design, sized without the tool

The block was first sized without `lubgm size`, from one-off operating points. The table sets
the ac testbench on its schematic (`signoff sim ... ac`, commit 1822d7c, signoff 1.6c) beside
the signoff run of 2026-12-22 on the sizes of commit 5f32c19 (section 10).

| figure | row | 5f32c19 tt | ss | ff | first design tt | ss | ff |
|---|---|---|---|---|---|---|---|
| dc_gain_db | >= 66 dB | 79.89 | 80.06 | 79.28 | 84.65 | 84.56 | 84.32 |
| ugb_mhz | >= 100 MHz | 181.7 | 185.8 | 175.6 | 164.8 | 167.7 | 160.2 |
| pm_deg | >= 55 deg | 80.34 | 80.34 | 80.25 | 81.95 | 81.95 | 81.87 |
| idd_ma | <= 1.2 mA | 0.995 | 1.001 | 0.987 | 0.5525 | 0.5518 | 0.5529 |

The estimates made for the first design at tt were 83.7 dB, 167 MHz, 77 deg and 0.55 mA. The
design of `lubgm size` has 4.5 to 5.0 dB less gain, as its cascode branch carries the whole
current of an input device (two thirds in the first design) and its PMOS sources are 1 um long
(2 um). It draws 0.44 mA more, 0.17 mA of it in the faster signal path and 0.22 mA in the
CMFB.

## 6. Common-mode refresh without the ties

tests/cases/review/cmfb_refresh.sp asks whether the clocked refresh alone sets the output
common mode once the testbench ties are lifted (*Design review table*, Case 1). The deck holds
the amplifier in the ac testbench's unity-gain feedback with 1 pF per output and clocks PHI1
and PHI2 at 1 MHz and 1.8 V. The 1 G-ohm ties open 10 ps after t = 0. At 100 ns, in the first
PHI1, VCMS is held for 0.1 ns at its operating value (0.993 V) plus or minus 0.2 V, short
enough that the outputs move only 18 mV through C1. It ran once at tt on 2026-12-22 on the
netlist of the first design (commit a8c373b), in 16 s, and not on the design of `lubgm size`.

The table gives the output common mode less VCM (mV) late in PHI1, N clock periods after the
step of VCMS. With the ties it is -6.4 mV. "Held" means PHI1 high and PHI2 low throughout.

| clocks, step of VCMS | N = 0 | N = 5 | N = 10 | N = 20 | within 50 mV of VCM |
|---|---|---|---|---|---|
| running, +0.2 V | -203.2 | -11.2 | -5.4 | -5.2 | 2.40 us (third PHI2) |
| running, -0.2 V | +193.7 | +0.8 | -5.0 | -5.2 | 1.43 us (second PHI2) |
| held, +0.2 V | -203.2 | -203.2 | -203.2 | -203.2 | not within 20 us |
| held, -0.2 V | +193.7 | +193.7 | +193.7 | +193.7 | not within 20 us |

With the clocks running the error about halves on each PHI2, as C2 equals C1 and takes half of
the sense capacitor's charge error each time. Both signs settle at -5.2 mV. With the clocks
held the outputs stay about 0.2 V from VCM. They moved 0.04 mV in 20 us, as the models let
almost no current leak from VCMS, and junction leakage at temperature was not simulated. A dead
refresh is therefore caught by the 50 mV rule, which the step testbench now carries.

## 7. Current injection

Writing tests/cmfb_hand.test showed that the ac testbench combined its current injection as
(1 - IL)/(1 - 2 IL) instead of 1 - IL. The ac testbench's figures do not change, as its loaded
side draws no current and IL = 1. The cmfb testbench, whose loaded side is the gate of MC2,
read 63.6 deg with the wrong form where 34.4 deg was right (60 uA a side). Both now use 1 - IL.
The offset and swing testbenches, whose loaded side also draws no current, keep the older form.

## 8. Crossings

The ac testbench ran once at each crossing the specification's ranges allow, outside CI, with
`signoff sim` on a configuration of the same testbenches with four more corners
(build/crossings/crossings.toml, not committed). The table gives that run on the tree of commit
078f79b (2026-12-22), on sizes before the denser VDS grid.

| crossing | dc_gain_db | ugb_mhz | pm_deg | idd_ma |
|---|---|---|---|---|
| ss, -40 C, 1.8 V, R and C high | 81.16 | 217.6 | 80.56 | 0.806 |
| ff, 85 C, 1.62 V, R and C low | 69.37 | 150.2 | 79.28 | 0.814 |
| ss devices, R and C low, 27 C | 79.98 | 189.5 | 79.90 | 0.821 |
| ff devices, R and C high, 27 C | 77.96 | 170.1 | 80.37 | 0.809 |

Every crossing met the ac rows, the tightest being the gain at ff, 85 C and 1.62 V with 3.4 dB
to spare, so no crossing is kept as a corner of the configuration. The step testbench ran once
at ss, -40 C, 1.8 V and at ff, 85 C, 1.62 V with the same configuration on the tree of commit
050eedd. At ss and -40 C it settled in 22.8 and 22.9 ns. At ff, 85 C and 1.62 V neither step
sign settled. The output ended phi2 1.43 to 1.70 mV from the value the step must reach, and the
error 30 ns after the edge was 1.9 to 2.3 mV. The supply 10 % low takes about 0.18 V from the
room above VCM, so the outputs end the step past the edge where the gain holds.

Both testbenches ran again twice on 2026-12-23 with the committed configuration
tests/cases/crossings/fc_ota_sky130_crossings.toml, on the sizes from the VDS grid and then on
the sizes with layout units and wiring allowance. The figures of the second run are in
*fc_ota on SKY130*, section 9. In both, the ac rows hold at every crossing and the step settles
at ss, -40 C and 1.8 V (22.71 and 22.77 ns, then 21.47 and 21.53 ns). At ff, 85 C and 1.62 V
both signs end outside the band and print 1088 ns (1.69 to 1.99 mV off, then 2.09 to
2.49 mV).

## 9. Transmission gates in the step testbench

benches/step_switches.sp is the step testbench of *fc_ota on SKY130*, section 7.1, with
transmission gates of the PDK (nfet_01v8 and pfet_01v8, L = 0.15 um) in place of its ideal
100 ohm switches S1 to S4 on both sides. Every switch clock runs from 0 V to the supply beside
its complement, and the right-plate switches S3 and S4 open 2 ns before S1 and S2. An earlier
one-off run outside the tree, with an 8 um nfet and a 24 um pfet on every switch, settled to
its own end value in 24.2 to 24.7 ns at tt, but that value lay 0.42 to 0.53 mV from the ideal
one, so the testbench read 30.2 to 39.2 ns at tt and no settling at ss. This study looked for
the cause and for an arrangement that keeps the end value inside the 0.5 mV band with margin.

Every figure below comes from `tclsh tests/cases/review/switches/study.tcl` of 2026-12-23,
which builds each deck from `bin/lubgm header` (SKY130 tt, ss or ff), `.temp 27`, vdd = 1.8 V,
the levels, the fc_ota netlist (which holds fc_inpair), the option's switch file and the
testbench, and runs up to four ngspice runs side by side. The script ran twice that day with
the same figures, and a run of both step signs took 16 to 25 s per corner.

### 9.1 On-resistance

`bin/lubgm switch` measures each gate's small-signal on-resistance with 1 mV across it, at the
levels its switch sees, at tt, ss and ff with the gates at 0 V and 1.8 V, and scales both
widths to 100 ohm at the worst level and corner. The table gives S1 of 34.51 um (7 fingers)
over its input range.

| S1 level (V) | 0.25 | 0.35 | 0.45 | 0.50 | 0.55 | 0.65 | 0.75 |
|---|---|---|---|---|---|---|---|
| tt (ohm) | 31 | 34 | 38 | 41 | 45 | 56 | 80 |
| ss (ohm) | 34 | 37 | 43 | 46 | 51 | 66 | 99 |
| ff (ohm) | 27 | 29 | 32 | 34 | 37 | 46 | 63 |

Only the nfet conducts in this range, as the pfet's source stays below its threshold. A pfet
three times as wide as the nfet (option flat_s1) moved no value by more than 1 ohm, so a flat
S1 cannot be reached with the n to p ratio, and the gates keep equal widths. A pfet at the
least width on S1, S2 and S4 (option kept_pmin) changed settle_ns by 0.1 ns.

### 9.2 Cause of the end error

As S3 opens at the end of phi1, its channel charge leaves through both ends. What reaches the
right plate and stays there is carried into Ci in phi2. From the plate the charge reaches the
input source only through Cs and S1, whose on-resistance differs between the two sides of a
step (31 against 80 ohm at tt). The two sides therefore keep different shares, and the
difference is a differential error of the output. With S1 or S3 an ideal 100 ohm switch
(options s1_ideal and s3_ideal) the end error returns to that of ideal switches, -0.151 to
-0.160 mV, which the amplifier's finite loop gain sets.

The S3 of the option target (16.08 um) holds W L Cox (VGS - VTH) = 8.0 fC, from an `.op` of the
nfet at 0.5 V with its gate at 1.8 V (Cgg 16.0 fF without the overlaps, VTH 0.80 V at
VSB = 0.5 V). A lumped model of the channel, which gives half of its charge to each end while
its conductance falls with the overdrive over the 1 ns clock edge, puts -0.254 mV along the step
on the output for 31 and 80 ohm of S1 and 89 ohm of S3. The simulated share of S3, the option
target less the option kept, is -0.339 mV. tests/step_switches.test holds this comparison
within a factor of 2 on the fixture tests/cases/switches/s3_charge.txt.

### 9.3 Options

The table gives each option at tt and the kept one at ss and ff. Sizes are nfet/pfet widths in
um, and "+ / -" the rising and falling step. All options but oneoff take their widths from
`bin/lubgm switch` at 100 ohm (S1 of wide_s1 at 40 ohm).

| option | sizes nfet/pfet um | end_error_mv + / - | settle_ns + / - | settle_own_ns + / - | corner | run | command |
|---|---|---|---|---|---|---|---|
| ideal 100 ohm switches | S1 to S4 ideal | -0.151 / -0.154 | 24.9 / 24.9 | 23.7 / 23.7 | tt | 2026-12-23 | study.tcl options |
| oneoff | S1 to S4 8/24 | -0.420 / -0.421 | 31.6 / 31.6 | 25.4 / 25.3 | tt | 2026-12-23 | study.tcl options |
| target | S1 34.51/34.51, S2 to S4 16.08/16.08 | -0.493 / -0.497 | 37.8 / 39.2 | 24.7 / 24.7 | tt | 2026-12-23 | study.tcl options |
| s1_ideal | as target, S1 ideal | -0.158 / -0.160 | 25.9 / 26.0 | 24.7 / 24.7 | tt | 2026-12-23 | study.tcl options |
| s3_ideal | as target, S3 ideal | -0.156 / -0.158 | 25.7 / 25.8 | 24.5 / 24.5 | tt | 2026-12-23 | study.tcl options |
| flat_s1 | as target, S1 34.44/103.32 | -0.498 / -0.476 | 37.4 / 34.3 | 24.6 / 24.7 | tt | 2026-12-23 | study.tcl options |
| wide_s1 | as target, S1 86.4/86.4 (40 ohm) | -0.332 / -0.330 | 28.0 / 28.0 | 24.6 / 24.6 | tt | 2026-12-23 | study.tcl options |
| pfet_s3 | as target, S3 16.08/48.3 | -0.422 / -0.405 | 30.9 / 30.1 | 24.8 / 24.7 | tt | 2026-12-23 | study.tcl options |
| dummy_s3 | as target, half-size dummies on S3's plate side | -0.390 / -0.400 | 29.9 / 30.3 | 24.9 / 25.0 | tt | 2026-12-23 | study.tcl options |
| kept | as target, S3 0.42/0.42 | -0.155 / -0.158 | 25.7 / 25.7 | 24.5 / 24.5 | tt | 2026-12-23 | study.tcl options |
| kept_s3_only | as kept, S4 on the phi2 clock | -0.154 / -0.156 | 25.7 / 25.8 | 24.5 / 24.5 | tt | 2026-12-23 | study.tcl options |
| kept_pmin | as kept, every pfet 0.42, S1 nfet 34.58 | -0.156 / -0.156 | 25.6 / 25.6 | 24.4 / 24.4 | tt | 2026-12-23 | study.tcl options |
| kept | as above | -0.175 / -0.174 | 26.1 / 26.0 | 24.6 / 24.5 | ss | 2026-12-23 | study.tcl corners |
| kept | as above | -0.151 / -0.165 | 26.2 / 26.3 | 25.0 / 25.0 | ff | 2026-12-23 | study.tcl corners |

"study.tcl" stands for `tclsh tests/cases/review/switches/study.tcl` and the word after it for
its stage. benches/step.sp, run beside the options in the same stage, read 24.9 ns for both
signs, as the option with ideal switches does.

The option target, every switch at 100 ohm, leaves the end value 0.49 mV short and misses the
30 ns row. A wider S1 (40 ohm) narrows the difference between the sides and leaves 0.33 mV. A
pfet three times the nfet on S3, whose gate swings against the nfet's, leaves 0.41 to 0.42 mV,
and half-size dummies leave 0.39 to 0.40 mV. The charge does not divide evenly, as the far side
of S3 is the ideal source at vcm_in, so a half-size dummy cannot cancel it. None of these keeps
the end value clear of the band by more than 0.17 mV.

S3 at the least width of the PDK (0.42 um, 38 times narrower than at 100 ohm) brings the end
error down to that of ideal switches. Its on-resistance is 4.5 kohm at tt and 6.2 kohm at ss,
so S1 and S3 charge Cs with a time constant of at most 6.3 ns in a phi1 of 1.09 us. This is the
kept arrangement, and `bin/lubgm switch` writes it by default. It ends 0.15 to 0.18 mV short at
tt, ss and ff, 0.32 mV inside the band, and settles in 25.7 to 26.3 ns.

### 9.4 Which switches open early

S3 opens 2 ns before S1 so that S1's charge reaches a plate whose other side floats (bottom-plate
sampling). At the end of phi2 the same holds for S4 and S2. S4 opens first, while S2 still ties
the left plate to vcm_in, so that part of S4's charge stays on Cs, which phi1 resets. S2 opening
first would float the left plate and send all of S4's charge into Ci, so S2 keeps the phi2
clock. The end of phi2 follows the testbench's last measure, and the option kept_s3_only, with
S4 on the phi2 clock, reads the same figures within 3 uV and 0.1 ns.

## 10. Layout units, wiring allowance and the re-size of 2026-12-23

On 2026-12-23 `lubgm size` gained layout units for the matched groups, a wiring allowance per
node and predictions of noise and swing (*fc_ota on SKY130*, section 4.1, steps 10 to 13), and
both fc_ota designs were sized again. The sizes of 2026-12-23 (layout units and wiring
allowance) come from `bin/lubgm size --kit sky130 --topology fc`, and their figures from
`signoff run signoff/fc_ota_sky130.toml` and `bin/lubgm prove --config
signoff/fc_ota_sky130.toml` of the same day.

### 10.1 Procedure

Each matched group is drawn in whole units of one unit (finger width, fingers per unit),
picked so that every current ratio stays within 1 % of its target. `lubgm size` exits 2 and
writes nothing when no count of 1 to 32 units of the reference does. A first form took as
target the width each member wanted at its own VDS. Its ratios (0.513 where 0.5 was meant) were
met only by units of 0.52 um fingers on SKY130 (MB0 29 units, MT1 427 fingers). Its signoff run
of 2026-12-23 gave a dc_gain of 77.56 to 78.40 dB against a prediction of 80.11 to 80.64 dB
(+2.3 dB at tt), as the tables are characterised at fingers of 5 um (*gm/ID tables:
characterisation, lookup and check*, section 2). The kept form draws each mirror member at its
current ratio times the width of the reference, as a mirror is laid out, and then raises the
ratios of MT1 and M7, whose VDS lies below that of the diode MB0, by the shortfall of current
that the operating point at tt shows. The booster loads keep 1:2. Its IBIAS group takes one
finger of 1.87 um per unit, and its run gave 78.70 to 79.37 dB.

The wiring allowance is a capacitance per node (X1, Y1, G5, the outputs and TAIL) read from
design/sky130/fc/wiring.tcl, which `bin/lubgm wiring --kit sky130 --sizes FILE` estimates from
the widths meeting at each node, C = c_wire (1 um x sum W + 10 um x devices). c_wire is
0.0940 fF per um of a 0.5 um Metal1 wire, from the areacap and perimeter capacitance of the
PDK's Magic technology file. The allowances join C_out, C_X and C_G in the UGB and
phase-margin predictions, and those of Y1 and TAIL enter no figure. The wiring file and the
sizes were written in turn until the estimate no longer changed, at 20.3 fF (X1), 23.5 fF (Y1),
7.5 fF (G5), 20.4 fF (each output) and 44.6 fF (TAIL).

Noise at 1 MHz is predicted per corner from the noise side tables (reference thesis, section
4.7), with M1/M2, M3/M4 and M7/M8 as contributors, and swing as four times the smaller room.
`lubgm prove` compares noise (25 %) and swing (0.15 V) as well.

### 10.2 Old and new figures

The table sets the figures of 2026-12-22 (sizes of commit 5f32c19) beside those of 2026-12-23
(sizes of 2026-12-23) at tt, ss and ff (27 C, 1.8 V, schematic). The rows marked predicted come
from `bin/lubgm size`, the others from `signoff run signoff/fc_ota_sky130.toml`.

| figure | 2026-12-22 tt / ss / ff | 2026-12-23 tt / ss / ff |
|---|---|---|
| dc_gain (dB), predicted | 80.25 / 80.34 / 79.86 | 80.54 / 80.64 / 80.11 |
| dc_gain (dB) | 79.89 / 80.06 / 79.28 | 79.23 / 79.37 / 78.70 |
| ugb (MHz), predicted | 190.6 / 193.1 / 186.6 | 191.3 / 193.7 / 187.3 |
| ugb (MHz) | 181.7 / 185.8 / 175.6 | 192.5 / 196.5 / 186.4 |
| phase_margin (deg), predicted | 81.3 / 81.2 / 81.5 | 80.3 / 80.1 / 80.5 |
| phase_margin (deg) | 80.34 / 80.34 / 80.25 | 79.42 / 79.42 / 79.34 |
| supply_current (mA), predicted | 1.0259 / 1.0202 / 1.0327 | 1.0237 / 1.0172 / 1.0300 |
| supply_current (mA) | 0.995 / 1.001 / 0.987 | 1.018 / 1.019 / 1.016 |
| settling (ns), up and down | 24.87, 24.89 / 25.78, 25.68 / 25.03, 25.14 | 23.60, 23.67 / 24.47, 24.51 / 23.72, 23.85 |
| offset_sigma (mV), tt | 2.00 | 1.93 |
| noise_1mhz (nV/sqrt(Hz)), predicted | | 22.19 / 21.41 / 23.19 |
| noise_1mhz (nV/sqrt(Hz)) | 23.21 / 22.42 / 24.26 | 22.55 / 21.78 / 23.55 |
| swing (V), predicted | | 1.159 / 1.064 / 1.211 |
| swing (V) | 1.092 / 1.011 / 1.153 | 1.130 / 1.064 / 1.180 |
| cmfb_error (mV), up and down | 23.6, 13.7 / 19.9, 10.7 / 27.4, 16.7 | 0.6, 9.1 / 6.0, 15.1 / 7.3, 3.2 |
| cmfb_phase_margin (deg) | 52.39 / 51.55 / 53.37 | 53.13 / 52.65 / 53.80 |
| dc_gain_pvt (dB), worst point | 68.85 / 67.27 / 69.57 | 67.57 / 65.86 / 68.52 |
| ugb_pvt (MHz), worst point | 158.3 / 162.5 / 150.9 | 166.4 / 170.4 / 158.9 |
| phase_margin_pvt (deg), worst point | 79.60 / 79.77 / 79.17 | 78.67 / 78.83 / 78.24 |
| supply_current_pvt (mA), worst point | 1.010 / 1.016 / 1.004 | 1.028 / 1.029 / 1.027 |

The binding rows stay met. The gain fell by 0.6 to 0.7 dB and the UGB rose by about 6 %, and the
common-mode error after the step fell below 10 mV in five of six runs. No run separates the
share of each change in it. The gain at ss and 1.62 V now falls under the dc_gain_pvt stretch
row (65.86 dB at 85 C, 65.94 dB at -40 C). The prediction of gain lies 1.27 to 1.41 dB above
the simulation against 0.28 to 0.58 dB before (*fc_ota on SKY130*, section 6).

## 11. Input-referred noise at 1 MHz

The stretch row noise_1mhz (at most 10 nV/sqrt(Hz)) is missed by the sizes of 2026-12-23 at
21.78, 22.55 and 23.55 nV/sqrt(Hz) at ss, tt and ff. This section gives the cause, the options
tried through the prediction of `lubgm size` and through ngspice, and the change that
`lubgm size` should carry. Every figure is at 27 C and 1.8 V on the schematic netlist, made on
2026-12-23 by `sh tests/cases/review/noise/study.sh`, which writes its sizes, netlists and
results under build/study_noise/.

### 11.1 Cause

The folding sinks M3/M4 (nfet_01v8, L 1 um, gm/ID 7) give 20.97 of the 22.19 nV/sqrt(Hz)
predicted at tt, 19.08 of it flicker noise. Their thermal part is large as well, since the sink
carries the pair's current and the cascode's (fold_ratio 1) and the noise table gives
nfet_01v8 a gamma of 2.1 to 2.3 at L 1 to 4 um. Each device reaches the input through
(gm/gm1)^2 (reference thesis, section 4.7), so the thermal part of the input-referred density is

    S_th = 2 * 4kT / gm1 * (gamma1 + gamma3 * gm3/gm1 + gamma7 * gm7/gm1)

with gm3/gm1 = (gm/ID)3 * (1 + fold_ratio) / (gm/ID)1 and gm7/gm1 = (gm/ID)7 * fold_ratio /
(gm/ID)1. The UGB target sets gm1 (1.424 mS at tt), and the bracket is 0.81 + 2.3 * 1.41 +
1.1 * 0.94 = 5.1. The thermal part alone is 10.84 nV/sqrt(Hz) (M1/M2 4.34, M3/M4 8.68, M7/M8
4.83), so removing the sinks' flicker noise does not meet the row. At this gm1 the row allows a
bracket of at most 4.3 with no flicker noise at all. Keeping the bracket, gm1 would have to rise
to 1.67 mS (a UGB near 225 MHz and 17 % more pair current). With the flicker noise that the
pair, M7/M8 and a 4 um sink keep (about 2.7, 1.8 and 5.3 nV/sqrt(Hz)), the thermal part must
fall to about 7.8 nV/sqrt(Hz), which needs gm3/gm1 near 0.6 at the present gm1 or a
degenerated sink.

### 11.2 Options

The options below change the role table of `lubgm size` (ROLES), fold_ratio (FOLD) or the
netlist (degeneration). Sizes and predictions come from tests/cases/review/noise/predict.tcl,
which runs lubgm::size::design, evaluate and noise with the committed wiring allowance, PMOS
source L 1 um and PMOS cascode L 0.75 um. The netlists come from `bin/lubgm emit` and xschem
(tests/cases/review/noise/netlist.sh). For degeneration, tests/cases/review/noise/degen.tcl
places sky130_fd_pr__res_high_po (317.4 ohm per square in the PDK model, W 2 um) under M3 and
M4 (L 3.15 um, 712 ohm, 0.2 V at 283 uA) and under the sink reference diode MC5 (L 9.2 um,
1694 ohm, for its 120 uA), so that the gate voltage NS still sets the sink current. The kit
resistor carries its thermal noise in ngspice (3.44 nV/sqrt(Hz) for the 712 ohm resistor
alone, equal to sqrt(4kTR), tests/cases/review/noise/res_noise.tcl). The degeneration
prediction divides the sink's noise by (1 + gm3 R)^2 and adds 2 * 4kT / (R gm1^2).

| option | change | gm3/gm1 | predicted thermal (nV/sqrt(Hz)) |
|---|---|---|---|
| base | sizes of 2026-12-23 | 1.41 | 10.84 |
| s4g7 | sinks L 4 um, gm/ID 7 | 1.40 | 10.55 |
| s4g6 | sinks L 4 um, gm/ID 6 | 1.21 | 10.06 |
| s4g4 | sinks L 4 um, gm/ID 4 | 0.79 | 8.99 |
| f05 | fold_ratio 0.5 | 1.05 | 9.51 |
| p14 | pair gm/ID 14 (W 280 um at L 0.5 um) | 1.00 | 9.29 |
| d700 | sinks degenerated by 712 ohm | 1.41 | 8.87 |
| s4g4f05 | s4g4 and fold_ratio 0.5 | 0.62 | 7.95 |
| s4g4p14 | s4g4 and pair gm/ID 14 | 0.57 | 7.76 |
| s4g7d700 | s4g7 and 712 ohm degeneration | 1.40 | 8.81 |

The nfet_01v8 noise table starts at gm/ID 6, so the prediction for a sink at gm/ID 4 holds
gamma and the flicker noise per area at gm/ID 6 (the thermal part follows the device's own gm).

Further options were predicted at tt with predict.tcl and not simulated (study.sh does not
repeat them): sinks L 2 um at gm/ID 7 and 5 (15.33 and 14.47 nV/sqrt(Hz)), sinks L 4 um at
gm/ID 5 (11.38), fold_ratio 0.75 (21.26), pair gm/ID 18 (16.69, with a predicted phase margin
of 45.2 deg, below the 55 deg row), 350 ohm degeneration (15.85), pair gm/ID 14 with 1000 ohm
degeneration (10.44) and sinks L 4 um at gm/ID 7 with pair gm/ID 14 and 1000 ohm (8.17).

### 11.3 Results at tt

The table gives the predicted and simulated noise and the simulated binding figures at tt.
Settling is the step testbench's settle_ns for the rising and the falling step. Room is the
room below VCM at the operating point, VCM - V(X1) - VDSAT(M5), from
tests/cases/review/noise/op.sp. Swing is the swing testbench's figure (stretch row, at least
1.2 V).

| option | noise predicted | noise simulated | gain (dB) | UGB (MHz) | PM (deg) | settling (ns) | room (V) | current (mA) | swing (V) |
|---|---|---|---|---|---|---|---|---|---|
| base | 22.19 | 22.55 | 79.23 | 192.5 | 79.42 | 23.60, 23.67 | 0.280 | 1.018 | 1.130 |
| s4g7 | 12.27 | 12.32 | 79.54 | 201.7 | 77.84 | 23.55, 23.76 | 0.280 | 1.019 | 1.143 |
| s4g6 | 11.89 | 11.91 | 79.56 | 199.5 | 78.42 | 23.37, 23.76 | 0.280 | 1.016 | 1.144 |
| s4g4 | 10.88 | 10.83 | 79.44 | 196.3 | 78.98 | 23.11, 23.79 | 0.280 | 1.010 | 1.139 |
| f05 | 19.70 | 20.17 | 83.07 | 193.3 | 79.76 | 24.56, 23.96 | 0.278 | 0.866 | 1.187 |
| p14 | 18.78 | 19.02 | 80.84 | 207.4 | 75.82 | 21.33, 25.31 | 0.280 | 0.850 | 1.159 |
| d700 | 12.34 | 10.91 | 79.22 | 193.7 | 79.38 | 23.62, 23.71 | 0.280 | 1.013 | 1.129 |
| s4g4f05 | 9.71 | 9.78 | 83.36 | 196.6 | 79.65 | 25.16, 22.73 | 0.278 | 0.858 | 1.197 |
| s4g4p14 | 9.22 | 9.27 | 81.03 | 211.3 | 75.43 | 24.97, 25.73 | 0.280 | 0.844 | 1.167 |
| s4g7d700 | 9.66 | 8.60 | 79.49 | 213.0 | 73.34 | 24.04, 23.55 | 0.280 | 1.013 | 1.140 |

The prediction follows the simulation within 0.5 nV/sqrt(Hz) where only sizes change. For the
degenerated sinks it reads 1.1 to 1.4 nV/sqrt(Hz) high. No option that changes one thing
reaches the row. The longer sink removes most of its flicker noise and leaves the thermal floor,
and a lower gm3/gm1 alone leaves the flicker noise of a 1 um sink. The room below VCM does not
change, since the booster's VGS sets X1 (0.601 V at tt). The degenerated sink keeps 0.15 V
above its VDSAT (VDS 0.399 V, VDSAT 0.252 V at tt).

### 11.4 Corners

The three options that meet the row at tt were run at ss and ff as well.

| option | corner | noise predicted | noise simulated | gain (dB) | UGB (MHz) | PM (deg) | settling (ns) | room (V) | current (mA) | swing (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| s4g4p14 | ss | 9.07 | 9.07 | 80.81 | 216.9 | 75.27 | 19.98, 24.19 | 0.255 | 0.845 | 1.097 |
| s4g4p14 | ff | 9.44 | 9.55 | 80.82 | 204.1 | 75.34 | 26.00, 26.21 | 0.305 | 0.842 | 1.223 |
| s4g4f05 | ss | 9.45 | 9.52 | 83.26 | 204.0 | 79.49 | 26.38, 24.21 | 0.253 | 0.859 | 1.122 |
| s4g4f05 | ff | 10.05 | 10.17 | 82.96 | 187.5 | 79.65 | 23.74, 16.14 | 0.304 | 0.857 | 1.251 |
| s4g7d700 | ss | 9.43 | 8.40 | 79.68 | 219.5 | 73.45 | 24.36, 23.36 | 0.255 | 1.014 | 1.083 |
| s4g7d700 | ff | 9.97 | 8.90 | 78.95 | 204.8 | 72.98 | 24.45, 24.42 | 0.305 | 1.011 | 1.189 |

s4g4p14 and s4g7d700 meet the noise row at all three corners with the gain, UGB, phase margin,
settling, current and room rows met. s4g4f05 misses it at ff (10.17 nV/sqrt(Hz)). The
common-mode rows (cmfb testbench), the offset row, the PVT rows and the kT/C rows were not run
for any option. The degenerated sink lowers the gain of the common-mode loop by 1 + gm3 R
(about 2.4), which the cmfb testbench has to show before that option is taken.

### 11.5 Recommendation

`lubgm size` should carry s4g4p14. In the sky130 entry of kit_roles in lib/lubgm/size.tcl the
two roles become

    pair    {model pfet_01v8_lvt  l {0.5}                gmid 14}
    nsink   {model nfet_01v8      l {4}                  gmid 4}

with fold_ratio, the PMOS roles and every other input unchanged. It needs no new device class
and lowers the supply current from 1.02 to 0.84 mA. Its costs are the pair's width (102 to
280 um, so 2.7 times the gate area and input capacitance), four times the sinks' gate area
(W 32.04 um kept at L 4 um, with MC5 at L 4 um as it follows nsink), 4 deg of phase margin and
a margin of only 0.45 nV/sqrt(Hz) at ff. Before the lead adopts it, the sizing should be rerun through
`bin/lubgm size`, the wiring allowance recomputed for the wider pair, and the signoff set run,
which this study did not do. Extending the nfet_01v8 noise table down to gm/ID 4 would remove
the held value in the sink's prediction. Where more margin is wanted, s4g7d700 gives 8.40 to
8.90 nV/sqrt(Hz), but the role table has no resistor, so it needs a degeneration entry in
design (a resistor under M3, M4 and MC5 at the sink current ratio) and a cmfb run first.

## 12. Output swing and the step at 1.62 V

This section follows the swing stretch row (1.064/1.130/1.180 V at ss/tt/ff against 1.2 V) and
the step at the crossing ff, 85 C, 1.62 V, R and C low, which does not settle (*fc_ota on
SKY130*, section 9). Every figure comes from the scripts of tests/cases/review/swing, run on
2026-12-23 with ngspice (`set num_threads=1`, the PDK's start file as .spiceinit). decks.tcl
writes the corner's model lines as signoff does (the process section of the PDK's library with
its res and cap files swapped for R and C low or high), `.temp` and vdd, and places them after
the title of the unchanged testbench. The step testbench so built on the committed netlist
reads 2.09 and 2.49 mV at the end of phi2 at the crossing, as the signoff run did.

### 12.1 Cause

margins.tcl runs the circuit of the swing testbench with the probe at -0.5 and +0.5 V, so
each output sits 0.25 V from VCM, as at the end of the 0.5 V step. It prints VDS against VDSAT
of M3 to M10, the boosters MG5/MG6 and their loads, and the DC loop gain there. The table gives
the least margin (VDS minus VDSAT, mV) of each pair over both points on the committed netlist
(`tclsh tests/cases/review/swing/margins.tcl --brief sky130 build/sky130/netlist base`).

| corner | M3/M4 | M5/M6 | M7/M8 | M9/M10 | MG5/MG6 | loop gain (dB) | X1 (V) | Y1 (V) |
|---|---|---|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | 366 | 29 | 106 | 81 | 1318 | 71.03 | 0.601 | 1.498 |
| ss, 27 C, 1.8 V | 385 | 9 | 107 | 69 | 1363 | 68.93 | 0.624 | 1.494 |
| ff, 27 C, 1.8 V | 347 | 49 | 105 | 94 | 1273 | 72.07 | 0.578 | 1.503 |
| ff, 85 C, 1.62 V | 287 | 57 | 54 | -101 | 1199 | 41.37 | 0.554 | 1.327 |

At 1.8 V the low output limits. The booster's VGS sets X1 at 0.58 to 0.62 V, and M5 is left with
9 to 49 mV, while the folding sinks M3/M4 keep 0.35 to 0.39 V that nothing uses. At 1.62 V the
high output limits. The PMOS cascode bias follows the supply, so Y1 falls by 0.17 V while VCM
stays at 1.0 V, and M9/M10 on the high side run 0.10 V into triode (VDS 105 mV, VDSAT 207 mV at
85 C). The loop gain there falls to 41 dB, and the step ends 2.1 to 2.5 mV short.

### 12.2 Options

option.tcl sets the role's gm/ID, model or length, the margin of M7 (sat_margin of kit_parts)
and the levels in a copy of specs/integrator.tcl, then runs `lubgm size --spec ... --out
build/study_swing/options/NAME/sizes.tcl`, `lubgm emit` and xschem as the Makefile does. The
first table gives the predictions of `lubgm size` at ss/tt/ff (27 C, 1.8 V) and the rooms at
ss (`tclsh tests/cases/review/swing/option.tcl NAME`). VCM_IN stays 0.5 V in every option.

| option | change | swing (V) | gain (dB) | PM (deg) | room below / above at ss (V) |
|---|---|---|---|---|---|
| s_base | none | 1.064/1.159/1.211 | 80.64/80.54/80.11 | 80.1/80.3/80.5 | 0.266 / 0.302 |
| s_ncas18 | ncas gm/ID 14 to 18 | 1.190/1.202/1.206 | 81.03/80.78/80.29 | 74.3/74.6/75.0 | 0.297 / 0.301 |
| s_boost20 | boost gm/ID 13 to 20 | 1.206/1.206/1.210 | 81.50/81.23/80.79 | 79.9/80.0/80.1 | 0.371 / 0.302 |
| s_boost20_l2 | boost gm/ID 20, L 2 um | 1.206/1.206/1.210 | 81.74/81.48/81.06 | 73.2/73.7/74.4 | 0.386 / 0.302 |
| s_boost_reg | boost nfet_01v8, gm/ID 20 | 1.070/1.140/1.210 | 81.29/81.11/80.65 | 79.1/79.3/79.6 | 0.267 / 0.302 |
| s_margin10 | sat_margin 0.15 to 0.10 V | 1.063/1.158/1.252 | 80.46/80.43/80.05 | 80.2/80.4/80.6 | 0.266 / 0.349 |
| s_psrc12 | psrc gm/ID 9.5 to 12, pcas 11 to 14 | 1.065/1.160/1.255 | 83.53/83.16/82.52 | 80.3/80.5/80.7 | 0.266 / 0.389 |
| s_vcm095 | VCM 0.95 V | no design | | | 0.240 at tt / |
| s_vcm090 | VCM 0.90 V | no design | | | 0.190 at tt / |
| s_comb_a | boost 20, psrc 12, pcas 14 | 1.479/1.563/1.562 | 78.94/78.52/78.04 | 79.9/80.0/80.2 | 0.370 / 0.391 |
| s_comb_b | s_comb_a, VCM 0.92 V | 1.157/1.251/1.343 | 79.48/79.06/78.55 | 79.8/80.0/80.1 | 0.289 / 0.471 |
| s_comb_c | boost 20, sat_margin 0.10 V, VCM 0.95 V | 1.284/1.377/1.469 | 79.75/79.43/78.94 | 79.8/79.9/80.1 | 0.321 / 0.400 |
| s_comb_d | s_comb_a, ncas 18, VCM 0.95 V | 1.413/1.503/1.593 | 79.44/79.00/78.47 | 72.6/72.9/73.3 | 0.353 / 0.443 |
| s_comb_e | s_comb_d, sat_margin 0.10 V | 1.414/1.504/1.594 | 82.03/81.55/80.96 | 72.1/72.4/72.8 | 0.353 / 0.490 |

The booster at gm/ID 20 lowers X1 by about 0.11 V (0.491 V at tt) and M3/M4 keep 0.24 to
0.28 V. The regular-VT booster gives back the room it was meant to win, and a 2 um booster
costs 6 deg of phase margin for 15 mV. VCM alone cannot move: below 1.0 V the room under VCM
falls short of 0.25 V at tt, so a lower VCM needs a lower X1 first.

The second table gives the least margin at the step's end points and the loop gain there for
the options with both rooms widened (margins.tcl --brief, mV and dB).

| option | tt M5 / M9, gain | ss M5 / M9, gain | ff M5 / M9, gain | ff, 85 C, 1.62 V: M5 / M7 / M9, gain |
|---|---|---|---|---|
| s_base | 29 / 81, 71.03 | 9 / 69, 68.93 | 49 / 94, 72.07 | 57 / 54 / -101, 41.37 |
| s_boost20 | 145 / 79, 72.40 | 127 / 66, 71.38 | 162 / 92, 73.07 | 182 / 49 / -105, 40.58 |
| s_psrc12 | 29 / 175, 75.90 | 8 / 163, 74.15 | 49 / 187, 76.37 | 57 / 99 / -26, 52.20 |
| s_margin10 | 27 / 150, 69.90 | 7 / 133, 68.67 | 47 / 166, 70.04 | 53 / 17 / -40, 41.44 |
| s_comb_a | 140 / 169, 75.27 | 122 / 160, 75.54 | 158 / 178, 74.85 | 179 / 108 / -39, 50.88 |
| s_comb_b | 62 / 245, 75.57 | 45 / 235, 75.56 | 80 / 254, 75.27 | 101 / 118 / 35, 64.93 |
| s_comb_c | 94 / 194, 71.26 | 77 / 178, 71.45 | 112 / 209, 70.80 | 131 / 24 / -3, 49.05 |
| s_comb_d | 127 / 218, 76.46 | 110 / 208, 76.87 | 144 / 227, 75.96 | 170 / 116 / 9, 60.68 |
| s_comb_e | 128 / 259, 77.66 | 112 / 248, 78.17 | 145 / 269, 76.79 | 171 / 70 / 54, 64.27 |

Balanced rooms at 1.8 V (s_comb_a) still leave M9 in triode at 1.62 V. The room above VCM has
to exceed the room below by about the supply's fall, which VCM 0.92 to 0.95 V gives once X1 is
lower.

### 12.3 Simulated options

batch.sh ran the swing, step and ac testbenches on the netlists of s_comb_b, s_comb_d and
s_comb_e (tt, ss, ff at 27 C and 1.8 V with their R and C, and the step at ff, 85 C, 1.62 V, R
and C low). Settling and end error are given for the rising and the falling step.

| figure | s_comb_b | s_comb_d | s_comb_e |
|---|---|---|---|
| swing (V), ss/tt/ff | 1.329/1.383/1.431 | 1.525/1.574/1.620 | 1.539/1.591/1.627 |
| dc_gain (dB), ss/tt/ff | 78.03/77.52/76.88 | 78.39/77.80/77.14 | 80.31/79.55/78.68 |
| ugb (MHz), ss/tt/ff | 208.4/204.3/198.6 | 199.1/194.9/189.3 | 200.6/196.6/191.2 |
| phase_margin (deg), ss/tt/ff | 79.03/79.06/79.09 | 72.06/72.52/73.03 | 71.66/72.11/72.62 |
| supply_current (mA), tt | 1.022 | 1.039 | 1.059 |
| settling (ns), tt | 22.7, 22.9 | 22.8, 22.9 | 22.1, 22.2 |
| settling (ns), ss | 22.9, 23.1 | 23.3, 23.3 | 22.6, 22.7 |
| settling (ns), ff | 23.1, 23.2 | 23.0, 23.1 | 22.3, 22.4 |
| settling (ns), ff, 85 C, 1.62 V | 27.8, 28.3 | 28.6, 29.9 | 27.5, 28.2 |
| end error (mV), ff, 85 C, 1.62 V | 0.285, 0.304 | 0.321, 0.358 | 0.293, 0.316 |
| vcm_err (mV), tt/ss/ff, worse sign | 11.3/17.6/5.4 | 10.5/16.6/5.9 | 11.7/18.0/5.7 |

Every option meets the ac rows, settles within 30 ns at the specification's corners, settles at
the crossing and passes the 1.2 V swing row. The prediction of swing reads low by 0.03 to
0.17 V, most at ss on s_comb_b (1.157 against 1.329 V), as the testbench's edge lies where the
gain falls to 66 dB, past the VDSAT edge that `lubgm size` takes. The common-mode error after
the step reads about as on the committed sizes (0.6 to 15.1 mV), a little higher at ss. Its
cause is studied apart (section 3), and no run here separates it. The step with transmission
gates, the noise, offset and cmfb testbenches and the PVT rows were not run on these options.

### 12.4 Recommendation

`lubgm size` should carry s_comb_e. In the sky130 entry of kit_roles of lib/lubgm/size.tcl,
boost becomes `{model nfet_01v8_lvt l {1} gmid 20}`, ncas `{model nfet_01v8 l {0.5} gmid
18}`, psrc `{model pfet_01v8 l {1 1.5 2 4} gmid 12}` and pcas `{model pfet_01v8 l {0.35 0.5
0.75 1} gmid 14}`. sat_margin of the sky130 entry of kit_parts goes from 0.15 to 0.10 V. In
specs/integrator.tcl the sky130 levels become `vdd 1.8 vcm 0.95 vcm_in 0.5`. It gives the most
swing (1.539 V at ss), the most room at 1.62 V (M9/M10 54 mV in saturation) and the smallest
gap between predicted and simulated swing (0.03 to 0.13 V, inside the 0.15 V of `lubgm
prove`), at 0.04 mA more supply current and 72 deg of phase margin. M7/M8 then keep 70 to
76 mV at the step's end points at 1.8 V. s_comb_b is the choice if M7 is to keep its 0.15 V,
with 79 deg of phase margin, but its prediction at ss lies 0.17 V under the testbench. The
swing prediction of `lubgm size` (proc swing) should also be checked at the low supply. A room
above VCM at 1.8 V that exceeds the room below by the supply's fall (0.18 V) is what the
crossing needs, and `lubgm size` has no row for it yet.

### 12.5 The option carried

s_comb_e is carried by `lubgm size` (roles of kit_roles sky130, sat_margin 0.10 V) and by
specs/integrator.tcl (VCM 0.95 V). `signoff run signoff/fc_ota_sky130.toml` of 2026-12-23 on
the sizes it writes gives swing 1.534 to 1.622 V, gain 78.44 to 80.07 dB, UGB 193.4 to
202.9 MHz, phase margin 71.80 to 72.77 deg, settling 21.98 to 22.52 ns, offset sigma 1.81 mV
and 1.071 to 1.074 mA, and the PVT gain holds at 73.79 dB or more. The step at ff, 85 C and
1.62 V settles in 27.46 and 28.22 ns (`signoff sim tests/cases/crossings/fc_ota_sky130_crossings.toml
step --corner ff_hot_low`). The noise roles of section 11.5 were tried on top of these roles in
the same kind of run: the noise read 8.71 to 9.08 nV/sqrt(Hz) and the swing 1.554 to 1.643 V,
but the common-mode loop kept 21.5 to 22.7 deg of phase margin against the 45 deg stretch row
(the 4 um sinks and MC5 load the node NS) and the PVT phase margin fell to 52.93 deg at ss,
85 C, 1.98 V, so they are not carried and the noise row stays listed. *fc_ota on SKY130*
gives the figures of the carried sizes.

## 13. Output common-mode error of the step testbench

The stretch row cmfb_error asks for the output common mode within 10 mV of VCM at the end of the
step's PHI2 (13.185 us). The signoff run of 2026-12-23 read 0.6 to 15.1 mV. The error is the sum
of two parts: a residue of the 0.2 V displacement of VCMS that the refresh has not yet removed,
and a static level that the refresh settles to. The scripts in tests/cases/review/cmfb/ made
every figure below on 2026-12-23, on the committed netlists build/KIT/netlist/fc_ota.spice
(sizes with layout units and wiring allowance), at 27 C and 1.8 V, with the model lines of
`lubgm header`, seed 1 and one thread per run. deck.tcl builds the decks, probe.tcl adds the
output common mode at the end of every PHI2, residue.tcl splits the two parts, static.tcl runs
the operating point and benches/cmfb.sp on netlist options (remedy.tcl), and bench.tcl runs the
patched step testbench of section 13.2.

### 13.1 Residue per refresh

In PHI1 both plates of each C2 are held at VCM, so C2 enters PHI2 empty and shares the error
charge of C1 with it. C1 (C1A, C1B) and C2 (C2A, C2B) are all 7 um x 7 um MIM capacitors
(cap_side 7 of lib/lubgm/size.tcl), so C2/C1 = 1 and each PHI2 should leave C1/(C1 + C2) = 0.5
of the residue. VCMS reads within 0.03 mV of one level at the end of every PHI2, as the
continuous-time loop holds it, so the gate capacitance of MC2 does not enter the ratio. The
table gives the residue (displaced run less the undisplaced run, mV) at the end of the first and
sixth PHI2, the ratio of the sixth to the fifth, and the first PHI2 at which the residue,
continued at that ratio, falls under 1 mV (probe.tcl, residue.tcl).

| corner, step sign | residue, 1st PHI2 | residue, 6th PHI2 | ratio | under 1 mV from PHI2 |
|---|---|---|---|---|
| tt, rising | -148.2 | -4.6 | 0.499 | 9 |
| tt, falling | +166.8 | +5.2 | 0.499 | 9 |
| ss, rising | -148.4 | -4.5 | 0.498 | 9 |
| ss, falling | +166.8 | +5.1 | 0.498 | 9 |
| ff, rising | -148.1 | -4.6 | 0.500 | 9 |
| ff, falling | +166.9 | +5.2 | 0.500 | 9 |

The measure at 13.185 us comes at the sixth PHI2 after the displacement, where about 5 mV of it
is left. Back-extrapolated, the displacement leaves about 0.3 V on the output common mode, more
than the 0.2 V applied. A likely reason, not checked by a run, is that the 1-ohm switch also
charges the gate capacitance of MC2, and that charge ends on C1 when VCMS returns.

### 13.2 Patched step testbench

tests/cases/review/cmfb/step.sp is benches/step.sp with three changes. The input returns to zero
at 13.193 us, after the step's PHI2, so that later periods integrate nothing. The transient runs
to 24.19 us. cm_end, and with it vcm_err_mv, is read at 24.185 us, the end of the eleventh PHI2
after the displacement, where the residue, continued at the measured ratio, is under 0.3 mV at
every corner of both kits. The two displaced runs, the 50 mV rule after five periods,
err_30ns_mv, final_err_mv and settle_ns keep their times and do not change. A run takes about
twice as long (46 against 23 s here). A third run without the displacement, read at 13.185 us,
would give the static level within 0.3 mV as well (the undisplaced column of section 13.3) but
adds a run and a sign to the settling row. The table gives the patched testbench on the
committed netlist (bench.tcl committed), rising and falling step.

| corner | vcm_warmup_mv | vcm_err_mv | settle_ns | final_err_mv |
|---|---|---|---|---|
| tt | 4.93, 14.55 | 3.76, 4.06 | 23.60, 23.67 | 0.16, 0.16 |
| ss | 3.50, 22.81 | 10.36, 10.66 | 23.72, 23.75 | 0.17, 0.17 |
| ff | 13.67, 6.05 | 2.64, 2.33 | 24.14, 24.27 | 0.16, 0.16 |

Both signs now agree within 0.31 mV. The row still fails at ss by 0.4 to 0.7 mV, which is the
static level.

### 13.3 Cause of the static level

Each candidate was run in the step testbench with the common mode read at 13.185 us (signed
output common mode less VCM, mV, rising and falling step; probe.tcl). "Undisplaced" leaves VCMS
at its operating point, "ideal switches" replaces MS1 to MS8 by ideal switches of 200 ohm
without charge, "ties open" opens the 1 G-ohm ties from t = 0, and "operating point" is VCMS
less VCM at the operating point with the ties closed, where the ties make VCMS the output common
mode.

| corner | committed | undisplaced | ideal switches | ties open | operating point |
|---|---|---|---|---|---|
| tt | -0.64, +9.11 | +3.95 | -0.41, +9.37 | +14.04, +24.60 | +4.20 |
| ss | +5.75, +15.40 | +10.29 | +5.67, +15.45 | +20.35, +30.91 | +10.29 |
| ff | -6.91, +2.95 | -2.27 | -6.44, +3.34 | +7.88, +18.46 | -1.83 |

The static level is the systematic offset of the continuous-time pair MC1/MC2. The undisplaced
run settles to the operating point's level within 0.5 mV. Charge injection of MS1 to MS8 moves
the result by 0.5 mV at most. The ties set only the operating point (without them VCMS starts
100 mV low and the residue grows), and they are open through a 1e15 ohm off state during the
transient, so they add no static error. Today's static level is +4.0 mV at tt, not the -18 mV of
the earlier reading. A run of the operating point with the drain currents printed (uA) gives the
mechanism.

| figure | tt | ss | ff |
|---|---|---|---|
| MC0, CMFB tail | 225.7 | 226.3 | 224.9 |
| MC3, reference side | 110.0 | 106.2 | 113.7 |
| MC4, sense side | 115.7 | 120.1 | 111.2 |
| MC6, mirror | 129.0 | 128.9 | 129.1 |
| M3, folding sink | 283.4 | 284.0 | 282.9 |
| MC6 over MC4 | 1.115 | 1.073 | 1.161 |
| VDD - V(CB), VSD of MC4 (V) | 0.613 | 0.702 | 0.525 |
| VDD - V(NS), VSD of MC6 (V) | 0.940 | 0.920 | 0.961 |

MC5 must carry 129 uA at every corner for M3 to match the top and pair currents. MC6 copies MC4
with 0.33 V more drain-source voltage (tt), and at L = 0.5 um the pfet_01v8_lvt gives 11.5 %
more current for it. The pair must move (I(MC4) - I(MC3)) = 5.7 uA to the sense side, which at
gm(MC2) = 1.42 mS takes 4.0 mV. The VSG of the diode MC4 follows the PMOS threshold by corner
(0.70 V at ss, 0.53 V at ff) while NS stays, so the mirror ratio runs from 1.073 to 1.161 and
the offset from -1.8 to +10.3 mV. The gain near one from VCMC to NS only passes this on. The
offset is (I(MC4) - I(MC3)) / gm of MC2, so at a given current error it falls with a higher
gm/ID of the pair.

### 13.4 Remedies

static.tcl runs each option's operating point (static level, mV) and benches/cmfb.sp (phase
margin, deg), bench.tcl the patched step testbench of section 13.2. Widths are scaled at the
same length and current, which changes gm/ID of the pair from 12.3 (committed) to 18.9 (MC1, MC2
four times wider). The split sink halves M3 and M4 and adds fixed sinks of 31.9 um from NB at X1
and X2. The switched-capacitor form drives M3, M4 from the sense node, removes MC0 to MC4 and
MC6, stores VCM less the gate voltage of a replica MC5 (a quarter of its width, fed by a copy of
MB1 at 32 uA) on C2 in PHI1, and keeps C1 and C2.

| option | static tt/ss/ff | cmfb phase margin | patched vcm_err_mv, tt/ss/ff |
|---|---|---|---|
| committed | +4.20/+10.29/-1.83 | 51.8 to 54.3 | 3.76, 4.06/10.36, 10.66/2.64, 2.33 |
| MC5 x 0.975 | -0.79/+4.99/-6.54 | 50.4 to 52.9 | not run |
| MC5 x 0.99 | +2.26/+8.23/-3.66 | 51.3 to 53.8 | not run |
| MC1, MC2 x 2 | +2.05/+6.56/-2.51 | 53.3 to 55.2 | not run |
| MC1, MC2 x 2, MC5 x 1.01 | +3.56/+8.15/-1.08 | 53.8 to 55.7 | not run |
| MC1, MC2 x 2, MC5 x 0.987 | not run | not run | 0.53, 0.11/4.29, 4.70/5.24, 4.84 |
| MC1, MC2 x 4 | +1.03/+4.73/-2.76 | 59.6 to 60.8 | 0.54, 1.17/4.63, 5.25/3.52, 2.88 |
| MC1, MC2 x 4, MC5 x 1.02 | +3.56/+7.41/-0.35 | 60.4 to 61.7 | not run |
| MC1, MC2 x 4, MC5 x 0.98 | -1.51/+2.06/-5.17 | 58.8 to 59.9 | not run |
| split sink | +4.16/+8.95/-0.66 | 75.8 to 77.9 | not run |
| MC3, MC4, MC6 at 1 um (W x 2) | +17.92/+19.75/+16.32 | 33.2 to 36.1 | not run |
| MC3, MC4, MC6 at 1.5 um (W x 3) | +19.89/+20.94/+19.06 | 15.9 to 19.2 | not run |
| `lubgm size`, cpair gmid 18 (MC1, MC2 140 um) | +1.12/+4.90/-2.74 | 58.7 to 60.0 | 0.64, 1.23/4.81, 5.40/3.49, 2.93 |
| switched-capacitor form | see text | 85.7 to 85.9 | 20.74, 21.31/18.08, 18.64/24.50, 25.11 |

Trimming MC5 moves the whole set by about 2 mV per per cent and leaves the 12 mV spread. The
wider pair narrows the spread to 9.1 mV (x 2) and 7.5 mV (x 4) and raises the phase margin. It
lowers the loop's crossing (122 to 87 MHz at tt for x 4), likely through its gate capacitance at
VCMS. With the patched testbench both wider pairs meet the row at every corner, the worst 5.25
mV (x 4) and 5.24 mV (x 2 with MC5 x 0.987). Settling stays within 0.1 ns of the committed
netlist and the warm-up level within 30 mV (x 4, 10.8 to 29.5 mV). The split sink halves the
CMFB's steering and with it the gain that corrects the mismatch, so the spread stays (9.6 mV)
while the phase margin rises to 76 to 78 deg. Longer loads reduce the channel-length term but
move the pole at CB down, and the phase margin falls under the 45 deg row. The
switched-capacitor form passes the 50 mV warm-up rule but settles 18 to 25 mV above VCM, as its
level follows the replica's current error one to one at the sink gates. Its operating point has
no meaning (the ties make the sinks a diode, 120 to 161 mV under VCM), and its replica was not
trimmed. The supply current is the same for every option but the switched-capacitor form, which
frees the 0.35 mA of MC0 and MC6 less the replica's 32 uA. The offset, noise, swing and PVT
testbenches were not run on the options.

### 13.5 Recommendation

The lead should adopt the patched step testbench (tests/cases/review/cmfb/step.sp), so that the
row reads the common mode after settling, and `lubgm size` should carry a CMFB pair of higher
gm/ID. In the sky130 entry of kit_roles of lib/lubgm/size.tcl, cpair becomes `{model
nfet_01v8_lvt l {1} gmid 18}`. resize.tcl ran `lubgm size` with that one change on 2026-12-23
(build/study_cmfb/resize/sky130/cpair_18/sizes.tcl): MC1 and MC2 go from 38 to 140 um at 120 uA
a side, and every other device keeps its size. The option row "`lubgm size`, cpair gmid 18" is
the committed netlist with the widths of that re-size (finger counts kept), and it gives 0.64 to
5.40 mV in the patched testbench over tt, ss, ff and both signs, 58.7 to 60.0 deg of CMFB phase
margin, settling of 23.58 to 24.34 ns (23.60 to 24.27 ns committed), a warm-up level of 9.7 to
28.5 mV and the same supply current. The match of MC5 at the operating point stays as it is, as
on the committed sizes the level at tt lies within 0.1 mV of the middle of ss and ff (4.20
against 4.23 mV). The swing, noise, offset and PVT testbenches should be run on the re-size
before it is committed. The switched-capacitor form is worth a later study for the 0.3 mA it
would free, with a replica matched to M3 and the top current, but not for this release.

### 13.6 Carried

The third re-size of 2026-12-23 carries both: benches/step.sp reads vcm_err_mv at 24.185 us as
the patched testbench of section 13.2 does, and cpair takes gm/ID 18 in kit_roles. It was made on
the sizes of the second re-size (section 12, s_comb_e), not on those of this section's runs, and
`lubgm size` gave MC1 and MC2 140 um with every other width kept. The signoff run of the same day
on it read the output common mode 1.41 to 6.05 mV from VCM over tt, ss, ff and both signs (1.1
to 17.0 mV in the run of the second re-size, read at 13.185 us), with 54.11 to 58.60 deg of CMFB
phase margin (47.07 to 48.43 deg), settling of 21.96 to 22.49 ns (21.98 to 22.52 ns) and 1.075
to 1.078 mA (1.071 to 1.074 mA). The swing, noise and offset rows ran in that run; the figures
stand in *fc_ota on SKY130*, section 5.
