# fc_ota on SKY130: design note (first cut)

The amplifier of the first integrator of the fifth-order modulator of the reference thesis
(S. Wong, *The Analysis and Design of Integrated Capacitive Displacement Sensors*, Figure
5-3): a fully differential folded cascode (section 4.2, Figure 4-1) with single-transistor
gain enhancement (section 4.3, Figures 4-6 and 4-7) and switched-capacitor output
common-mode feedback (section 4.4, Figures 4-10 and 4-11), on SKY130 at 1.8 V with 1 pF on
each output. Pins, in order: `VINP VINN VOUTP VOUTN VCM VCMS VCMC IBIAS PHI1 PHI2 VDD VSS`.

This cut is sized without the sizing proc, from one-off ngspice operating points (`.op` with `show m`,
tt, 27 C), not yet from the characterisation tables or `lubgm size` (both in
signoff/pending). The sizes are design/sky130/fc/sizes.tcl; the schematic and symbol are
written from them by `bin/lubgm emit` (`make schematic`).

## Circuit

| role | devices | type, W/L (um) | current |
|---|---|---|---|
| input pair (cell fc_inpair, common centroid, well on TAIL) | M1, M2 | pfet_01v8_lvt 80/0.5 (4 x 4 fingers of 5 um) | 118 uA each |
| tail source, cascode | MT1, MT2 | pfet_01v8 360/2, 240/0.5 | 237 uA |
| top current sources | M7, M8 | pfet_01v8 120/2 | 79 uA |
| PMOS cascodes (unboosted) | M9, M10 | pfet_01v8 40/0.5 | 79 uA |
| folding sinks (CMFB-controlled) | M3, M4 | nfet_01v8 20/1 | 197 uA |
| NMOS cascodes (boosted) | M5, M6 | nfet_01v8 20/0.5 | 79 uA |
| boosters | MG5, MG6 | nfet_01v8_lvt 4/1 | 10 uA |
| booster loads | MGL5, MGL6 | pfet_01v8 15/2 | 10 uA |
| bias: IBIAS diode, feeds, NMOS diode, cascode-bias diode and sink | MB0-MB2, MN0, MPC, MNC | pfet_01v8 30/2, nfet_01v8 4/1, pfet_01v8 1.5/1, nfet_01v8 8/1 | 20 uA per branch |
| CMFB pair, tail, loads, mirror, sink diode (Figure 4-11) | MC1, MC2, MC0, MC3, MC4, MC6, MC5 | nfet_01v8_lvt 4/1, nfet_01v8 8/1, pfet_01v8_lvt 4/1, nfet_01v8 2/1 | 40 uA tail |
| sense and switched capacitors (Figure 4-10) | C1A, C1B, C2A, C2B | cap_mim_m3_1 7 x 7 (about 0.1 pF) | |
| CMFB switches: transmission gates, clock inverters | MS1-MS8 (N and P), MI1, MI2 | nfet_01v8_lvt 1/0.15, pfet_01v8_lvt 1/0.35; inverters nfet_01v8 1/0.15, pfet_01v8 2/0.15 | |

IBIAS is a 20 uA reference sunk from the IBIAS pin by the bench; every other bias is
mirrored from the diode MB0 on that pin.

Common-mode feedback: C1A and C1B sense the outputs onto VCMS; on PHI1 both plates of C2A
and C2B go to VCM, on PHI2 they sit across C1A and C1B, so VCMS is held at the mean of the
outputs (section 4.4). The pair MC1 (gate VCM) and MC2 (gate VCMC) steers the current
mirrored by MC4, MC6 into the diode MC5, which sets the gates of the folding sinks M3, M4
(Figure 4-11). VCMS and VCMC are separate pins so a bench can probe the loop (design
review O4); every bench but `cmfb` wires them together. The switches are transmission
gates of lvt devices, because at VCM = 1.0 V an nfet_01v8 switch with its gate at 1.8 V has
about 0.8 V of gate drive against a threshold of about 0.75 V with body effect (second
review of the plan, case 1): a dead refresh would not be seen by the ac bench, whose 1 G-ohm
ties set VCMS; the `step` bench (pending) is where the refresh must be shown to work. A one-off
transient at tt shows it working now (section "Common-mode refresh without the ties").

## Booster arrangement, and why

A common-source booster holds the cascode's source at its own VGS (architecture 2.1). Read
off the operating point at tt:

- NMOS side, nfet_01v8_lvt booster at 10 uA: VGS = 0.60 V, so the folding nodes X1, X2
  sit at 0.60 V and the lowest output is 0.60 + VDSAT(M5) = 0.60 + 0.12 = 0.72 V.
- PMOS side, a pfet_01v8 booster would hold the cascode sources at 1.8 - 1.2 = 0.6 V, below
  the output; a pfet_01v8_lvt booster at 1.8 - 0.6 = 1.2 V would leave the highest output at
  about 1.2 - 0.17 = 1.03 V, only 0.3 V above the lowest.

So only the NMOS cascodes are boosted. The PMOS side is made of high-resistance devices
instead: sources M7, M8 of L = 2 um (gm/gds = 164) under cascodes of L = 0.5 um
(gm/gds = 74), which gives about 85 dB with the boosted NMOS side. The highest output is
V(Y1) - VDSAT(M9) = 1.44 - 0.17 = 1.27 V.

## Sizing calculation

Operating-point figures (tt, 27 C; from `show m` in a one-off `.op` of the ac bench's
circuit on the netlist build/sky130/netlist/fc_ota.spice):

| device | ID | gm/ID (1/V) | gm/gds |
|---|---|---|---|
| M1 | 118.2 uA | 10.2 | 19.3 |
| M3 | 196.9 uA | 6.8 | 86.7 |
| M5 | 78.7 uA | 14.0 | 61.8 |
| MG5 | 10.0 uA | 12.9 | 99.6 |
| MGL5 | 10.0 uA | 9.3 | 155.9 |
| M7 | 78.7 uA | 9.4 | 163.8 |
| M9 | 78.7 uA | 10.6 | 73.8 |

1. **Input transconductance (section 4.1 budget, 4.2).** gm1 = 10.2 x 118.2 uA = 1.21 mS.
2. **Booster gain (section 4.3).** A_G = gmG (roG || roIbg) = 129 uS x (772 k || 1.68 M)
   = 68.
3. **Output resistance down (section 4.2, Ron with the booster factor of 4.3).**
   Ron = (1 + A_G gm5 ro5)(ro1 || ro3) + ro5 = (1 + 68 x 61.8) x (16.0 k || 64.8 k)
   = 54 M-ohm.
4. **Output resistance up (section 4.2, Figure 4-4).** Rop = (1 + gm9 ro9) ro7 + ro9
   = 74.8 x 221 k + 88 k = 16.6 M-ohm.
5. **DC gain (section 4.2).** A = gm1 (Ron || Rop) = 1.21 mS x 12.7 M-ohm = 15 300, **83.7 dB**.
6. **Unity-gain frequency (section 4.2, p1).** f_u = gm1 / (2 pi C_out) with C_out = 1 pF
   load + C1 (0.1 pF) + drain capacitance of M5, M9 and the switches (about 0.05 pF, estimated)
   = 1.15 pF: **167 MHz**.
7. **Phase margin (section 4.2, p2).** p2 = gm5 / (2 pi C_X) with C_X, the folding node,
   estimated at 0.25 pF (drain of the 80 um input device, drain of M3, source of M5, gate of
   MG5): 700 MHz, so PM = 90 - atan(167/700) = **77 deg**, before the booster's doublet.
   C_X is an estimate here; it will come from the tables' Cdd/W and Cgg/W (design review O5).
8. **Supply current.** 20 (IBIAS) + 3 x 20 (MB1, MB2, MPC) + 237 (tail) + 2 x 79 (M7, M8)
   + 2 x 10 (boosters) + 40 (CMFB pair) + 18 (MC6) = 0.55 mA.

## Levels (specification dict specs/integrator.tcl)

VCM = 1.0 V (output common mode) and VCM_IN = 0.5 V (input common mode) are set for SKY130 in
the specification dict, per the second review of the plan, case 2. An output may fall to
V(X1) + VDSAT(M5) and rise to V(Y1) - |VDSAT(M9)|. The input pair works while the input lies
above V(X1) - |VTH(M1)|, where M1 leaves saturation, and below V(TS) - |VDSAT(MT2)| - VSG(M1),
where the tail cascode MT2 does.

Every figure in the two tables below comes from one run of tests/cases/review/levels_op.sp per
corner on 2026-12-22: an `.op` of the ac bench's circuit (27 C, 1.8 V, 1 pF per output, IBIAS
20 uA sunk, VCM 1.0 V, VCM_IN 0.5 V) on the schematic netlist of commit a8c373b, ngspice 45 with
one thread, the kit's ngspice start file (libs.tech/ngspice/spinit, compatibility mode hsa) as
.spiceinit, and the corner set in the deck's `.lib` line (`sed 's/spice tt$/spice ss/'` for
ss). The first table gives node voltages and the saturation margin |VDS| - |VDSAT| of each
device on the signal path (M1 inside XP).

| figure (V) | tt | ss | ff |
|---|---|---|---|
| V(X1) | 0.597 | 0.619 | 0.574 |
| V(Y1) | 1.437 | 1.435 | 1.441 |
| V(TS) | 1.393 | 1.392 | 1.397 |
| V(TAIL) | 1.060 | 1.147 | 0.974 |
| output common mode | 0.994 | 0.989 | 0.999 |
| margin M1 | 0.301 | 0.374 | 0.228 |
| margin MT2 | 0.203 | 0.113 | 0.294 |
| margin M3 | 0.360 | 0.381 | 0.340 |
| margin M5 | 0.275 | 0.245 | 0.305 |
| margin M7 | 0.183 | 0.184 | 0.179 |
| margin M9 | 0.271 | 0.273 | 0.272 |
| margin MG5 | 1.322 | 1.366 | 1.277 |

The second table gives the output range about VCM and the input range about VCM_IN, from the
same runs.

| figure (V) | tt | ss | ff |
|---|---|---|---|
| VDSAT(M5) | 0.121 | 0.123 | 0.119 |
| \|VDSAT(M9)\| | 0.170 | 0.172 | 0.168 |
| lowest output, V(X1) + VDSAT(M5) | 0.718 | 0.742 | 0.693 |
| highest output, V(Y1) - \|VDSAT(M9)\| | 1.267 | 1.263 | 1.273 |
| room below VCM | 0.282 | 0.258 | 0.307 |
| room above VCM | 0.267 | 0.263 | 0.273 |
| \|VDSAT(MT2)\| | 0.129 | 0.131 | 0.127 |
| VSG(M1) | 0.559 | 0.646 | 0.474 |
| \|VTH(M1)\| | 0.409 | 0.507 | 0.310 |
| highest input, V(TS) - \|VDSAT(MT2)\| - VSG(M1) | 0.705 | 0.615 | 0.796 |
| lowest input, V(X1) - \|VTH(M1)\| | 0.188 | 0.112 | 0.264 |
| VCM_IN = 0.5 V inside the input range | yes | yes | yes |

Every listed device is saturated at every corner, the tightest being MT2 at ss with 0.11 V.
VCM leaves at least 0.258 V each way on each output at every corner (below VCM at ss). Four
times the smaller room gives about 1.07 V (tt), 1.03 V (ss) and 1.09 V (ff) peak-to-peak
differential by this VDSAT estimate, short of the 1.2 V of the swing stretch row. The `swing`
bench (pending) measures the range where the gain stays at 66 dB. VCM_IN lies inside the input
range at every corner, 0.11 V below its upper edge at ss and 0.24 V above its lower edge at ff.

At the operating point the output common mode is 6.4 mV (tt), 11.4 mV (ss) and 1.1 mV (ff)
below VCM, from the finite gain of the common-mode loop and the mirror ratio of MC5 to M3. The
cmfb_error stretch row (10 mV) is measured at the step by the `step` bench (pending), and the
ss operating point alone is already 11.4 mV off.

The tt figures in the sections above (0.983 V of output common mode, 0.57 V of VSG(M1),
0.43 V of |VTH(M1)|) are those of a run without the kit's start file. Run that way at tt,
levels_op.sp gives 0.983 V, 0.565 V and 0.428 V, and a supply current of 0.5514 mA. With the
start file the supply current is 0.5525 mA, the idd_ma of the signoff run at tt, so the tables
here follow the same model set-up as the `ac` figures.

## Common-mode refresh without the ties

The clocked refresh alone sets the output common mode once the bench ties are lifted. This was
run once at tt on 2026-12-22 with tests/cases/review/cmfb_refresh.sp, the shortest form of the
rule the `step` bench is to carry (second review of the plan, case 1). The deck holds the
amplifier in the ac bench's unity-gain configuration with 1 pF per output, IBIAS 20 uA sunk,
VCM 1.0 V and VCM_IN 0.5 V, and clocks PHI1 and PHI2 of 1 MHz and 1.8 V with 1 ns edges and
5 ns between the phases. The 1 G-ohm ties from each output to VCMS are in series with bench
switches that are closed for the operating point and open 10 ps after t = 0. At 100 ns, in the
first PHI1, another bench switch of 1 ohm connects VCMS for 0.1 ns to a source at its operating
value (0.993 V) plus or minus 0.2 V. The connection is kept this short so that the
common-mode loop has no time to move the outputs while VCMS is held (they move 18 mV through
C1). Afterwards the loop brings VCMS back and the outputs move by about 0.2 V the other way.
The run used the same netlist, start file and ngspice set-up as the "Levels" runs and took
16 s.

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

## Predicted against simulated

Simulated: `signoff sim signoff/fc_ota_sky130.toml ac --corner C --schematic` for C = tt,
ss, ff on the schematic netlist of commit "fc_inpair: common-centroid input pair ...",
run 2026-12-22 with signoff 1.6c; benches/ac.sp, 27 C, 1.8 V, 1 pF per output.

| figure | row | predicted (tt, above) | tt | ss | ff |
|---|---|---|---|---|---|
| dc_gain_db | >= 66 dB | 83.7 | 84.65 | 84.56 | 84.32 |
| ugb_mhz | >= 100 MHz | 167 | 164.8 | 167.7 | 160.2 |
| pm_deg | >= 55 deg | 77 | 81.95 | 81.95 | 81.87 |
| idd_ma | <= 1.2 mA | 0.55 | 0.5525 | 0.5518 | 0.5529 |

Gain is within 1 dB and UGB within 2 % of the hand figures at tt. The phase margin is 5 deg
above the estimate: C_X was guessed, not extracted. Over temperature and supply (the
stretch PVT rows, from `signoff run signoff/fc_ota_sky130.toml` in `.ci/run` on a clean
clone of the same commit, 2026-12-22): gain 68.7 to 89.4 dB (lowest at ss, -40 C,
1.62 V), UGB 138 to 202 MHz, PM 81.0 to 82.3 deg, current at most 0.556 mA.

## The input-pair cell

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
