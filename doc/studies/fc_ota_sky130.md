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
