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
first cut of the block was sized by hand from one-off operating points. Its figures are kept
in section 5 beside the new ones.

## 1. Circuit

The table lists the devices with the sizes of commit 0452c1f and the drain currents that
`lubgm size` predicts at tt.

| role | devices | type, W/L (um), fingers | current (uA) |
|---|---|---|---|
| input pair (cell fc_inpair, common centroid, well on TAIL) | M1, M2 | pfet_01v8_lvt 80/0.5, 4 units of 4 fingers of 5 um | 109 each |
| tail source, cascode | MT1, MT2 | pfet_01v8 170/1 (34), 180.5/0.75 (38) | 218 |
| top current sources | M7, M8 | pfet_01v8 85.5/1 (18) | 110 |
| PMOS cascodes (unboosted) | M9, M10 | pfet_01v8 90/0.75 (20) | 110 |
| folding sinks (CMFB-controlled) | M3, M4 | nfet_01v8 24/1 (6) | 219 |
| NMOS cascodes (boosted) | M5, M6 | nfet_01v8 28.5/0.5 (6) | 110 |
| boosters | MG5, MG6 | nfet_01v8_lvt 4/1 (2) | 9.6 |
| booster loads | MGL5, MGL6 | pfet_01v8 7.5/1 (2) | 9.6 |
| IBIAS diode, NMOS and cascode bias feeds | MB0, MB1, MB2 | pfet_01v8 15/1 (4) | 20 |
| NMOS bias diode, cascode bias sink | MN0, MNC | nfet_01v8 4.5/1, 9.5/1 (2) | 20, 40 |
| PMOS cascode bias diode | MPC | pfet_01v8 2/1 (2) | 20 |
| CMFB tail, pair, loads, mirror | MC0, MC1, MC2, MC3, MC4, MC6 | nfet_01v8 9.5/1, nfet_01v8_lvt 6.5/1, pfet_01v8_lvt 14/1 | 40 tail, 20 per side |
| sink reference diode | MC5 | nfet_01v8 2.24/1 (2) | 21 |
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
   150 MHz target and C_out the 1 pF load, the sense capacitor (2.00 fF/um2 and 0.19 fF/um at
   tt, from the kit's capacitor model), one transmission gate and the drain capacitance
   (Cdd/W of the tables) of M5 and M9. C_out depends on the widths it sets, so the step is
   repeated until it settles, at 1.15 pF.
3. **Currents and widths.** I1 = gm1 / (gm/ID)1. The cascode branch carries the same current
   as an input device, so that a cascode keeps current until the whole tail current steers to
   its side during a step. Widths follow from ID/W. Every current source is mirrored from MB0
   at the gate voltage of MB0, and its width is taken from the table at its own drain voltage.
4. **Finger grid.** A width goes to an even number of fingers of at most 5 um, each on a
   0.25 um grid (any even count gives the tables' drain area per width), or to one finger
   under 2 um. The input pair is four units of an even number of 5 um fingers. The sink
   reference MC5 is matched to M3 at the solved operating point on a 0.01 um grid, because a
   few per cent between the two moves the output common mode by tens of millivolts.
5. **Bias levels.** The cascode bias PC puts the source of M9 at VDSAT(M7) + 0.15 V below
   VDD. The diode MPC is sized to that VSG at 20 uA; it runs at gm/ID of about 3.4, for which
   gm/ID = 3 joined the grid of the tables.
6. **Gain** (sections 4.2 and 4.3). A = gm1 (Ron || Rop), with
   Ron = ro5 + (ro1 || ro3) (1 + ((1 + A_G) gm5 + gmb5) ro5), the booster gain
   A_G = gmG / (gdsG + gdsGL), and Rop = ro9 + ro7 (1 + (gm9 + gmb9) ro9). The pairs of
   PMOS source and cascode lengths are tried in rising sum (the shorter cascode first at a
   tie), and the first that meets every target at every corner is kept.
7. **Phase margin.** PM = 90 deg - atan(f_u / f_X) - atan(f_u / f_Y). The folding-node pole
   f_X = (gm5 + gmb5) (1 + |A_G(f_u)|) / (2 pi C_X) counts the booster gain still left at f_u,
   gmG / (2 pi f_u C_G). C_X holds the drains of M1 and M3, the source (taken as its drain) and
   gate of M5 and the gate of MG5. The PMOS-cascode pole f_Y = (gm9 + gmb9) / (2 pi C_Y) has
   C_Y from the drain of M7 and the source and gate of M9.
8. **Supply current.** IBIAS, the two bias feeds, the cascode-bias diode, the tail, both top
   sources, both booster loads, the CMFB tail and the CMFB mirror.
9. **Ranges.** At each corner the node voltages are solved from the bias chain. The output
   may fall to V(X1) + VDSAT(M5) and rise to V(Y1) - |VDSAT(M9)|, and must reach 0.25 V either
   way from VCM for the 0.5 V differential step. VCM_IN must lie above V(X1) - |VTH(M1)| and
   below V(TS) - |VDSAT(MT2)| - VSG(M1), and every device on the signal path and in the
   cascode bias must be saturated. When no pair of lengths meets all of this, the command
   exits 2, names the device and the corner of each shortfall, and writes nothing.

The targets are the locked rows with margin: UGB 150 MHz at tt, gain 78 dB at every corner
(12 dB above the row, for the swing row, where the gain falls near the edges of the output
range), phase margin 60 deg, supply current 1.2 mA and 0.25 V of output room.

Lookups stay inside the tables' VDS and VSB grid. The command lists each lookup held at a
grid edge: the diodes and feeds MB2, MPC and MG5 above 1.2 V, MNC and MT2 below 0.3 V and M5
at VSB 0.62 V.

### 3.2 The run

Run of `bin/lubgm size --kit sky130 --topology fc` on commit 0452c1f (2026-12-22, under a
second). Source lengths of 1 um with cascodes of 0.35 and 0.5 um reach 70.9 and 76.2 dB at tt
and are passed over, so the command keeps PMOS sources of L = 1 um under cascodes of
L = 0.75 um. It predicts:

| figure | tt | ss | ff |
|---|---|---|---|
| dc_gain_db | 79.60 | 79.88 | 79.06 |
| ugb_mhz | 150.7 | 153.3 | 147.3 |
| pm_deg | 72.7 | 72.0 | 73.4 |
| idd_ma | 0.5979 | 0.5977 | 0.5986 |

### 3.3 Hand check

tests/size.test recomputes the gain and the UGB at tt from the table values at the chosen
sizes and operating point, with the equations of section 3.1 written out again in the test.
Both agree with the prediction within 0.3 dB and 2 %. The same test shows that gm1 doubled,
or the values of M7 and M9 or of M1 and M3 swapped, move the figure past those limits.

## 4. Levels

The operating point was run once per corner with tests/cases/review/levels_op.sp on the
schematic netlist of commit 0452c1f (2026-12-22; 27 C, 1.8 V, 1 pF per output, IBIAS 20 uA
sunk, VCM 1.0 V, VCM_IN 0.5 V, the kit's start file as .spiceinit, the corner set in the
deck's `.lib` line). The table sets the predicted ranges and margins of `lubgm size` beside
the simulated ones (V).

| figure | tt predicted | tt | ss predicted | ss | ff predicted | ff |
|---|---|---|---|---|---|---|
| room below VCM | 0.286 | 0.281 | 0.262 | 0.255 | 0.310 | 0.306 |
| room above VCM | 0.299 | 0.341 | 0.295 | 0.324 | 0.303 | 0.358 |
| VCM_IN below the top of the input range | 0.246 | 0.296 | 0.155 | 0.192 | 0.335 | 0.400 |
| VCM_IN above the floor of the input range | 0.315 | 0.308 | 0.391 | 0.383 | 0.238 | 0.232 |
| saturation margin M7 | 0.149 | 0.113 | 0.150 | 0.126 | 0.149 | 0.101 |
| saturation margin M5 | | 0.252 | | 0.219 | | 0.284 |
| saturation margin MT2 | 0.246 | 0.295 | 0.155 | 0.190 | 0.335 | 0.398 |
| V(X1) | 0.594 | 0.601 | 0.616 | 0.624 | 0.571 | 0.578 |
| V(Y1) | 1.464 | 1.503 | 1.462 | 1.488 | 1.467 | 1.518 |
| V(PC) | 0.245 | 0.296 | 0.228 | 0.262 | 0.263 | 0.329 |

The rooms below VCM and the input floor agree within 8 mV. PC sits 34 to 66 mV above its
prediction, since MPC runs at the bottom of the table's gm/ID range, so Y1 and the room above
VCM are higher than predicted and M7's margin is 24 to 48 mV smaller. Every device is saturated
at every corner, the tightest being M7 with 0.10 V at ff.

At the operating point the output common mode is 28.3 mV (tt), 34.9 mV (ss) and 21.2 mV (ff)
below VCM. The first cut sat 6.4, 11.4 and 1.1 mV below. The common-mode loop corrects a
mismatch between the current of MC6 and the share of it that M3 needs at a cost of about
4 mV per uA (1/gm of one side of the CMFB pair), and the simulated top and tail currents are 5 % under the tables' prediction
(M7 104.5 uA against 109.7 uA at tt, from a second run of the deck with the currents printed).
The cmfb_error stretch row (10 mV) is measured by the `step` bench (pending), and the cause is
to be mended there. The room below VCM above is counted from VCM, not from the lower
common mode.

## 5. Predicted against simulated

`bin/lubgm prove --config signoff/fc_ota_sky130.toml` runs `signoff sim
signoff/fc_ota_sky130.toml ac --corner tt --schematic` and sets its values beside the
prediction of sizes.tcl. Output of the run on commit 0452c1f (2026-12-22, signoff 1.6c,
benches/ac.sp, 27 C, 1.8 V, 1 pF per output):

    figure       spec row          predicted  simulated      error tolerance  verdict
    dc_gain_db   dc_gain                79.6    78.1712   +1.43 dB      3 dB  pass
    ugb_mhz      ugb                   150.7    146.308     +3.0 %      25 %  pass
    pm_deg       phase_margin           72.7    82.8639    -12.3 %      25 %  pass
    idd_ma       supply_current       0.5979   0.574015     +4.2 %      25 %  pass
    misses (0):
    prove sky130 tt: 4 figures, 0 listed misses

The phase margin is predicted 10 deg low: the two-pole estimate leaves out the booster
doublet and counts the whole gate capacitance of M5 and M9 at their sources. No figure is
missed.

The same bench at every corner (`signoff sim signoff/fc_ota_sky130.toml ac --corner C
--schematic`, same run) against the hand-sized first cut (schematic of commit "fc_inpair:
common-centroid input pair ...", same bench and signoff):

| figure | row | tt | ss | ff | first cut tt | first cut ss | first cut ff |
|---|---|---|---|---|---|---|---|
| dc_gain_db | >= 66 dB | 78.17 | 78.94 | 76.96 | 84.65 | 84.56 | 84.32 |
| ugb_mhz | >= 100 MHz | 146.3 | 149.3 | 141.9 | 164.8 | 167.7 | 160.2 |
| pm_deg | >= 55 deg | 82.86 | 82.90 | 82.77 | 81.95 | 81.95 | 81.87 |
| idd_ma | <= 1.2 mA | 0.5740 | 0.5765 | 0.5713 | 0.5525 | 0.5518 | 0.5529 |

The first cut's hand figures at tt were 83.7 dB, 167 MHz, 77 deg and 0.55 mA. The tool's
design has 6 to 7 dB less gain: its cascode branch carries the whole current of an input
device (two thirds in the first cut), and its PMOS sources are 1 um long (2 um). Over
temperature and supply (the stretch PVT rows, from `signoff run signoff/fc_ota_sky130.toml`
on commit 0452c1f, 2026-12-22) the gain falls to 67.0 dB at ss, -40 C and 1.62 V, 1.0 dB
above the row (68.7 dB in the first cut). UGB lies between 123 and 178 MHz, PM between 82.0
and 83.2 deg, and the current is at most 0.586 mA.

## 6. Planted faults

Each fault is a patch under tests/faults/ that a `[[fault]]` entry of
signoff/fc_ota_sky130.toml applies to a copy of sizes.tcl, followed by `make netlist
COMMIT=1`, which remakes the schematic and netlist from it. `lubgm size` prints its
prediction for both. The simulated figures come from `signoff sim ... ac --corner C
--schematic` on a patched copy of commit 0452c1f (2026-12-22).

| fault | figure | predicted tt / ss / ff | simulated tt / ss / ff | row it must fail |
|---|---|---|---|---|
| input pair W halved, same tail current | ugb_mhz | 118.3 / 121.1 / 114.8 | 113.9 / 116.4 / 110.3 | ugb (>= 100 MHz): not failed |
| | dc_gain_db | 77.84 / 78.20 / 77.24 | 76.30 / 77.15 / 75.05 | |
| gain enhancement removed (boosters made a diode stack that biases both cascode gates) | dc_gain_db | 60.20 / 61.19 / 58.77 | 59.92 / 60.19 / 58.89 | dc_gain (>= 66 dB): caught |

Halving the input width at the same current raises the pair's current density, and gm1
falls to about 0.78 of its value, not to half, so UGB stays above 100 MHz at every corner
(design review L3). The rows this fault is predicted to fail are offset_sigma (the pair's
area halved) and settling, whose benches are not built yet. Its entry stays a listed miss
(signoff/pending) and the design is not weakened to catch it. Without the boosters the NMOS
side's resistance falls by the booster gain, about 50, and the gain by 18 to 20 dB, so the
dc_gain row catches that fault at every corner. The prediction for that fault holds the
cascode gate at the boosted design's voltage.

## 7. Common-mode refresh without the ties (first cut)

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

## 8. The input-pair cell

`make layout` (layout/fc_inpair.tcl, Magic with the kit's device generators) draws M1 and M2
as four units each of four 5 um fingers, rows D A B B A D over D B A A B D (D a dummy, all its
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
ring in metal1 and their strips go to the TAIL tracks. In the same `signoff run` as
above: drc (KLayout deck and Magic full rules) no violation; lvs 2 devices and 5 ports match,
port order as configured; area 318.23 um2; 107.7 fF of extracted wiring. The script also
prints Magic's own full-rule DRC count of the lone cell (8 at that commit); signoff's drc,
which judges the cell, found none. The 8 were not looked into.

Not run yet: the `step`, `offset`, `noise`, `cmfb` and `swing` benches, mismatch, and
anything after extraction (the whole layout is not drawn). See signoff/pending.
