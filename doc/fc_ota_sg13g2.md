# fc_ota on SG13G2: study, sizing and figures

This note covers fc_ota on IHP SG13G2, from the study that came before `lubgm size` to the
sized schematic and its figures over corners and mismatch. The block is
the amplifier of doc/fc_ota_sky130.md (reference thesis, Figures 4-7, 4-10 and 5-3) with the
same pins in the same order, `VINP VINN VOUTP VOUTN VCM VCMS VCMC IBIAS PHI1 PHI2 VDD VSS`,
and the same topology family: a fully differential folded cascode with single-transistor gain
enhancement on one or both cascode sides and switched-capacitor common-mode feedback. It runs
at 1.2 V with 1 pF on each output against the locked rows of signoff/fc_ota_sg13g2.limits.toml
(gain at least 66 dB, UGB at least 100 MHz, phase margin at least 55 deg, settling of a 0.5 V
differential step within 30 ns, offset sigma at most 3 mV, supply current at most 1.2 mA).

Sections 1 to 8 are the study. They give the headroom stack at tt, ss and ff, which cascodes
can be boosted, the gain of each side from the tables, the arrangements tried with their
figures, the arrangement kept with its levels, one operating point of its core in ngspice,
and the roles proposed for `lubgm size`. Sections 9 to 14 give the design that `lubgm size`
writes from those roles, the lengths tried in ngspice, its figures at tt, ss, ff and 40
mismatch samples on the schematic, the planted faults and the crossings. The SG13G2 layout
is not drawn, so no row is held on an extracted netlist.

## 1. Method

### 1.1 Tables and scripts

Every figure comes from the committed SG13G2 tables
(tests/cases/lut/ihp-sg13g2/{tt,ss,ff}/sg13_lv_{nmos,pmos}.tsv, 27 C) through
`lubgm::lut::lookup`, the procedure behind `bin/lubgm lookup` (doc/characterisation.md,
section 4). The study scripts are committed under tests/cases/review/sg13_study/:

| script | what it prints |
|---|---|
| study.tcl | the procedures: levels, ranges, widths and small-signal figures of one arrangement at one corner |
| attempts.tcl | every arrangement of section 5 and the kept one, `tclsh tests/cases/review/sg13_study/attempts.tcl [NAME]` |
| search2.tcl | a grid of role choices over one arrangement, `tclsh tests/cases/review/sg13_study/search2.tcl GRID.tcl` |
| noboost.tcl | the kept arrangement's gain with the booster factor dropped |
| lever.tcl | the kept form of (b) with other input pairs and a cascode branch at two thirds of the input current |
| biasdiodes.tcl | the cascode-bias diodes of the operating-point deck of section 7 |

The scripts were run on 2026-12-22 on the tables of commit 422a6e0 (unchanged since), and the
figures below are their output.

### 1.2 Operating point of the study

Each device is held at the gm/ID of its role at every corner, and its gm/gds, VGS, VTH, VDSAT,
Cgg/W, Cdd/W and gmb/gm are looked up at the VDS and VSB it sees. VDS and VSB are held inside
the tables' grid (0.15 to 0.7 V and 0 to 0.4 V), and a script names every lookup so held.
Widths are fixed at tt from ID/W.

The currents follow the SKY130 sizing (doc/fc_ota_sky130.md, section 3.1). The input
transconductance is gm1 = 2 pi f_u C_out with f_u = 190 MHz, the UGB target of
specs/integrator.tcl, and C_out = 1 pF of load, 0.1 pF of sense capacitor (the SKY130 value,
as the SG13G2 capacitor is not sized yet), one transmission gate of 1 um devices at L = 0.13 um
and the drains of M5 and M9. The cascode branch carries the current of one input device, a
booster 10 uA. The supply current adds the core, the booster loads, 0.08 mA for IBIAS and its
feeds and 0.36 mA for the CMFB, the SKY130 figures of the last two.

### 1.3 Ranges

The rules are those of `lubgm size` (doc/fc_ota_sky130.md, section 3.1, step 9) with one
addition for a boosted PMOS side.

- A booster holds its cascode's source at the booster's VGS. The folding node X1 sits at
  VGS(MG5), and on a boosted PMOS side the node Y1 sits at VDD - VSG of the PMOS booster.
- On an unboosted PMOS side, Y1 sits at VDD - VDSAT(M7) - 0.05 V, held there by the cascode
  bias PC. The tail node TS sits at VDD - VDSAT(MT1) - 0.1 V.
- The output may fall to V(X1) + VDSAT(M5) and rise to V(Y1) - VDSAT(M9), and must reach
  0.25 V either way from VCM for the 0.5 V differential step.
- With a PMOS pair, VCM_IN lies above V(X1) - VTH(M1) and below V(TS) - VDSAT(MT2) - VSG(M1).
  With an NMOS pair the pair's limits are mirrored about the rails.
- Every device on the signal path, the tail and the booster loads keeps VDS at least 0.05 V
  above its VDSAT.

VCM is one value for the three corners, set in the middle of the output window left by the
worst corner on each side, and VCM_IN likewise in the input window, both on a 10 mV grid.

### 1.4 Gain, UGB and phase margin

The gain is A = gm1 (Ron || Rop) (reference thesis, sections 4.2 and 4.3), with

    Ron = ro5 + (ro1 || ro3) (1 + ((1 + A_G5) gm5 + gmb5) ro5)
    Rop = ro9 + ro7 (1 + ((1 + A_G9) gm9 + gmb9) ro9)
    A_G = gmG / (gdsG + gdsGL)

where A_G9 is zero on an unboosted PMOS side. The phase margin is the two-pole estimate of
`lubgm size` (doc/fc_ota_sky130.md, section 3.1, step 7), PM = 90 deg - atan(f_u / f_X) -
atan(f_u / f_Y), with the booster gain still left at f_u counted at each boosted node. On
SKY130 this estimate read 12 deg below the ac bench (67.7 against 80.2 deg at tt), so it is
taken here as a bound from below, not a prediction. `lubgm size` has since replaced it
(section 9.2), and the SKY130 note gives the new form.

### 1.5 Targets

The study judges each arrangement against the targets in the table. They are the locked rows
with margin, at every corner.

| figure | target | reason |
|---|---|---|
| room either way from VCM, per output | 0.25 V | the 0.5 V differential step (out_room_v of specs/integrator.tcl) |
| DC gain | 74 dB | the settling row. The step's static error is about 1/(A beta) of the step, and A = 5000 at beta = 0.40 (Cs = Ci = 1 pF and the pair's gate) holds it at 0.25 mV, half the 0.5 mV band |
| phase margin, two-pole estimate | 60 deg | pm_deg of specs/integrator.tcl, which also bounds the PMOS cascode's length through its fT |
| saturation margin | 0.05 V | section 1.3 |
| supply current | 1.2 mA | the locked row |

The 78 dB gain target of specs/integrator.tcl was set on SKY130 for its swing row, which
SG13G2 does not have.

## 2. Headroom stack

At 1.2 V the output window is what the supply leaves after the bottom stack (booster VGS and
VDSAT of M5) and the top stack (VDSAT of M7 with its margin and VDSAT of M9, or a PMOS
booster's VSG and VDSAT of M9). The table lists each part for the devices of the kept
arrangement (section 6) and, for comparison, a PMOS booster, from `tclsh
tests/cases/review/sg13_study/attempts.tcl kept` and `attempts.tcl c` (V, 27 C).

| part | device, L (um), gm/ID (1/V) | tt | ss | ff |
|---|---|---|---|---|
| V(X1), the NMOS booster's VGS | MG5 sg13_lv_nmos 1, 22 | 0.246 | 0.288 | 0.208 |
| VDSAT of the NMOS cascode | M5 sg13_lv_nmos 0.5, 22 | 0.120 | 0.118 | 0.120 |
| output low edge | | 0.366 | 0.406 | 0.328 |
| VDS of the top source, VDSAT + 0.05 | M7 sg13_lv_pmos 1.5, 22 | 0.166 | 0.166 | 0.166 |
| VDSAT of the PMOS cascode | M9 sg13_lv_pmos 0.35, 22 | 0.120 | 0.119 | 0.122 |
| output high edge, PMOS side unboosted | | 0.914 | 0.915 | 0.913 |
| VDD - V(Y1), a PMOS booster's VSG | MG9 sg13_lv_pmos 0.5, 26 | 0.345 | 0.393 | 0.296 |
| output high edge, PMOS side boosted | | 0.731 | 0.686 | 0.779 |

The threshold moves by 0.04 to 0.05 V between tt and each other corner, and VDSAT hardly moves,
so the corners shift the booster-held nodes and little else. With the PMOS side unboosted the
window runs from 0.406 V (ss) to 0.913 V (ff), 0.507 V wide, which gives 0.253 V either way
about VCM = 0.66 V. With both sides boosted it runs from 0.407 V to 0.686 V (both ss), 0.279 V
wide, or 0.14 V either way about 0.55 V.

VDSAT stays near 0.12 V from gm/ID = 22 upward, and the stack is at that floor in every
device but the booster. Raising gm/ID buys little more room, and the only large parts left are
the boosters' VGS.

## 3. Which cascodes can be boosted

The NMOS cascodes can be boosted. An sg13_lv_nmos booster at L = 1 um and gm/ID = 22 holds X1
at 0.21 to 0.29 V, which leaves the folding sink M3 (L = 1 um, gm/ID = 14, VDSAT 0.15 V) 0.056
(ff) to 0.138 V (ss) of saturation margin, and the output low edge at 0.33 to 0.41 V.

The PMOS cascodes cannot be boosted as well. A PMOS booster holds Y1 0.30 to 0.39 V below VDD,
against 0.166 V for an unboosted top source, and the window falls from 0.507 to 0.279 V
(section 2). Both sides boosted miss the room by 0.11 V at ss, which no gm/ID choice recovers,
since the stack already sits at the VDSAT floor. One booster side only is therefore possible
at 1.2 V, and it has to be the NMOS side, for two reasons. The NMOS booster's VGS is the
smaller of the two (0.25 against 0.35 V at tt), and sg13_lv_nmos has the lower intrinsic gain
(section 4), so its side gains most from the booster.

## 4. Gain budget per side

The table gives the intrinsic gain of each device of the kept arrangement at the VDS and VSB
it sees, the booster gain and each side's output resistance times gm1, from `tclsh
tests/cases/review/sg13_study/attempts.tcl kept` (27 C, 1.2 V, VCM 0.66 V, VCM_IN 0.14 V).

| figure | device, L (um), gm/ID (1/V), VDS at tt (V) | tt | ss | ff |
|---|---|---|---|---|
| gm/gds | M1 sg13_lv_pmos 0.35, 22, 0.28 | 70.3 | 70.2 | 68.7 |
| gm/gds | M3 sg13_lv_nmos 1, 14, 0.25 | 19.9 | 22.5 | 17.5 |
| gm/gds | M5 sg13_lv_nmos 0.5, 22, 0.41 | 21.2 | 19.4 | 23.4 |
| gm/gds | MG5 sg13_lv_nmos 1, 22, 0.55 | 33.6 | 36.1 | 31.5 |
| gm/gds | MGL5 sg13_lv_pmos 2, 10, 0.65 | 241 | 196 | 265 |
| gm/gds | M7 sg13_lv_pmos 1.5, 22, 0.17 | 88.2 | 88.3 | 88.7 |
| gm/gds | M9 sg13_lv_pmos 0.35, 22, 0.37 | 86.9 | 84.9 | 88.8 |
| booster gain A_G5 | | 31.6 | 33.3 | 29.9 |
| gm1 Ron | | 79.0 dB | 79.5 dB | 78.4 dB |
| gm1 Rop | | 79.2 dB | 79.0 dB | 79.5 dB |
| gain | | 73.1 dB | 73.3 dB | 72.9 dB |

sg13_lv_nmos has an intrinsic gain of only 18 to 23 at the VDS its cascode and sink see, so
the NMOS side needs its booster. With the booster factor dropped at the same operating point,
gm1 Ron falls to 50.5 to 50.6 dB and the gain to 50.2 to 50.3 dB (`tclsh
tests/cases/review/sg13_study/noboost.tcl`), which agrees with the plan's figure of about 48 dB (design
review, finding B5).

The unboosted PMOS side gets its resistance from length, and its length is bounded by fT.
The table gives the PMOS cascode's intrinsic gain and fT against L at tt, gm/ID = 22,
VDS = 0.374 V and VSB = 0.166 V (`bin/lubgm lookup --kit ihp-sg13g2 --corner tt --device
sg13_lv_pmos --l L --gmid 22 --vds 0.374 --vsb 0.166`).

| L (um) | 0.13 | 0.18 | 0.25 | 0.35 | 0.5 | 1 |
|---|---|---|---|---|---|---|
| gm/gds | 19.1 | 36.5 | 59.5 | 86.9 | 120.2 | 201.2 |
| fT (GHz) | 2.32 | 1.36 | 0.84 | 0.50 | 0.28 | 0.08 |

The pole at Y1 lies below the cascode's fT, as the drain of M7 loads that node as well, so with
f_u at 190 MHz the cascode stays at 0.35 um or shorter (section 5.3). The drain capacitance of
M7 grows with its length at a fixed gm/ID, so a longer top source also lowers the pole at
Y1.

## 5. Attempts

### 5.1 Summary

The arrangements were tried in the order of the issue. Each one was first evaluated at one
choice of lengths and gm/ID (`tclsh tests/cases/review/sg13_study/attempts.tcl NAME`), then over a grid of
its free choices (`tclsh tests/cases/review/sg13_study/search2.tcl tests/cases/review/sg13_study/GRID.tcl`). The
shared roles are the input pair sg13_lv_pmos at L = 0.5 um and gm/ID = 14 (0.35 um and 22 in
the kept form), folding sinks sg13_lv_nmos at 1 um and 14, NMOS cascodes sg13_lv_nmos at 0.5
um and 22, NMOS boosters sg13_lv_nmos at 1 um and 22 with sg13_lv_pmos loads at 2 um and 10,
top sources and PMOS cascodes sg13_lv_pmos at gm/ID 22, a tail source sg13_lv_pmos at 2 um and
16 and a tail cascode sg13_lv_pmos at 0.5 um and 18. Attempt (d) has an NMOS tail (1 um at 14,
cascode 0.5 um at 18) and NMOS bottom sources at 1 um and 14. The table gives the worst corner
of each figure (27 C, 1.2 V, 1 pF per output).

| attempt | arrangement | VCM, VCM_IN (V) | room (V) | gain (dB) | PM estimate (deg) | supply (mA) | short of |
|---|---|---|---|---|---|---|---|
| (a) | PMOS pair, NMOS side boosted, PMOS source 2 um, cascode 1 um | 0.66, 0.11 | 0.254 | 72.2 | 9.4 | 1.12 | gain 1.8 dB, PM 51 deg |
| (b) | as (a), source 1.5 um, cascode 0.35 um | 0.66, 0.11 | 0.253 | 69.2 | 42.7 | 0.94 | gain 4.8 dB, PM 17 deg |
| (b) | as (a), source 4 um, cascode 0.35 um at gm/ID 26 | 0.66, 0.11 | 0.254 | 72.0 | 22.6 | 1.10 | gain 2.0 dB, PM 37 deg |
| (b) | as (a), source 1 um, cascode 0.18 um | 0.66, 0.11 | 0.244 | 63.3 | 57.6 | 0.90 | room 6 mV, gain 10.7 dB, PM 2 deg |
| (b), kept | as (b), input pair at 0.35 um, gm/ID 22 | 0.66, 0.14 | 0.253 | 72.9 | 41.8 | 0.74 | gain 1.1 dB, PM 18 deg |
| (c) | PMOS pair, both sides boosted, source 1 um at 14, cascode 0.25 um, PMOS booster 0.5 um at 26 | 0.55, 0.11 | 0.136 | 73.4 | 63.0 | 0.94 | room 0.114 V, gain 0.6 dB |
| (d) | NMOS pair at 1 um and 14, NMOS side boosted, PMOS folding side unboosted (2 um, 0.35 um) | 0.66, 1.04 | 0.253 | 62.5 | 28.2 | 0.94 | gain 11.5 dB, PM 32 deg |
| (d) | NMOS pair, both sides boosted | 0.55, 0.97 | 0.136 | 79.4 | 62.3 | 0.94 | room 0.114 V |

No arrangement meets the room, the gain and the phase-margin estimate at all three corners.
The room is met only with one booster side, and then the PMOS side sets a trade between gain
and phase margin that stops short of both targets together (section 5.3).

### 5.2 The attempts in turn

**(a) PMOS pair, NMOS cascodes boosted, PMOS side unboosted with long L.** With the plan's
lengths (architecture, section 2.1: PMOS source 2 um, cascode 1 um), the room is met with
4 mV to spare and the gain reaches 72.2 to 73.0 dB. The 1 um cascode has an fT of 0.08 GHz,
and its 1,229 um width with the 2,542 um top source puts the pole at Y1 at 71 to 73 MHz,
below f_u. The estimate gives 9 to 11 deg. The cascode's drain also raises C_out to 1.93 pF
(1.39 pF in (b)), so I1 rises to 164 uA and the supply to 1.12 mA.

**(b) Longer L where fT allows.** Only the top source can be made longer, and its drain
capacitance then lowers the pole at Y1 as well. With the cascode shortened to 0.35 um under a
1.5 um source the pole at Y1 rises to 255 MHz and the estimate to 43 deg, and the gain falls
to 69.2 to 69.5 dB. A 4 um source with the cascode at gm/ID 26 brings the gain back to
72.0 to 72.6 dB and the estimate down to 23 deg. A 0.18 um cascode under a 1 um source reaches
57.6 to 58.0 deg but leaves 63.3 to 63.6 dB, under the locked row.

Because f_Y depends on the gm/ID and lengths of M7 and M9 and not on their current, the gain
can be raised without moving it by lowering the branch currents at the same gm1. An input pair
at gm/ID = 22 and L = 0.35 um needs 69 uA a side instead of 119 uA, and every ro of both sides
rises with it. That gives the kept form of (b), 72.9 to 73.3 dB at 41.8 to 42.6 deg, with the
room unchanged and the supply down to 0.74 mA. The pair's gate adds 0.51 pF at the input, so
the integrator's feedback factor falls from 0.41 to 0.40.

**(c) Boosters on both sides.** A PMOS booster at L = 0.5 um and gm/ID = 26 lets the PMOS
cascode be short (0.25 um) and the top sources small (1 um at gm/ID 14), so the pole at Y1
rises to 660 MHz and the estimate to 63 deg. The gain is 73.4 to 74.6 dB, held by the NMOS
side. The room is 0.136 V at ss, 0.114 V short. Over a grid of 150 points (PMOS booster 0.5 to
2 um at gm/ID 22 or 26, cascode 0.13 to 0.25 um, source 0.5 or 1 um, NMOS booster at gm/ID 22
or 26, grid_c.tcl) the room never exceeded 0.161 V.

**(d) NMOS input pair with other levels.** The NMOS pair moves VCM_IN to about 1.0 V, and the
folding side moves to the top in PMOS. With the NMOS side boosted and the PMOS folding side
unboosted the room is that of (a), but the folding node now carries the pair's low intrinsic
gain (about 24) and a PMOS cascode whose fT is bounded as in section 4, and the gain is 62.5 dB
at 28 deg. Over 144 points (pair 0.5 to 2 um, folding source 1 or 2 um, cascode 0.13 to 0.35
um, grid_d1.tcl) the gain stayed at or below 64.2 dB. With both sides boosted the gain is 79.4
dB at 62 deg, and the room is that of (c). The pair's source sits 0.54 to 0.70 V above the
substrate, beyond the tables' VSB grid, so its threshold is taken at VSB = 0.4 V. The input
floor of (d) is therefore low by about gmb/gm (0.13) times the 0.14 to 0.30 V beyond the grid.

### 5.3 Trade of the unboosted PMOS side

Over the roles of the kept form, a grid of 216 points (top source 0.5 to 4 um at gm/ID 14 to
22, PMOS cascode 0.13 to 0.5 um at gm/ID 14 to 22, M7 margin 0.05, 0.08 or 0.1 V), run by
`tclsh tests/cases/review/sg13_study/search2.tcl tests/cases/review/sg13_study/grid_f.tcl`, gives the trade below.
Every point with 0.25 V of room has the 0.05 V margin on M7. The phase-margin estimate of this
trade was later found to charge the PMOS side with a phase that the circuit does not lose
(section 9.2).

| top source, cascode (um, gm/ID 22) | room (V) | gain (dB) | PM estimate (deg) |
|---|---|---|---|
| 0.5, 0.35 | 0.250 | 70.2 | 50.4 |
| 1, 0.35 | 0.252 | 72.0 | 46.0 |
| 1.5, 0.35 (kept) | 0.253 | 72.9 | 41.8 |
| 2, 0.35 | 0.253 | 73.5 | 37.9 |
| 1.5, 0.5 | 0.254 | 74.1 | 32.5 |
| 2, 0.5 | 0.254 | 74.6 | 29.6 |

No point with 0.25 V of room reaches a 55 deg estimate. With the estimate at 60 deg or more,
the room is at most 0.244 V and the gain at most 71.0 dB (at 0.208 V of room). The gain target
is met with the room from a 1.5 um source over a 0.5 um cascode onward, at 32.5 deg or less.

## 6. Kept arrangement and levels

The kept arrangement is (b) in its kept form: PMOS input pair, NMOS cascodes boosted, PMOS side
unboosted with a 1.5 um top source and a 0.35 um cascode. Only the arrangements with one
booster side meet the room, and among their points this one sits between gain and phase margin
on the trade of section 5.3. It falls short of the 74 dB gain target by 0.7 to 1.1 dB and of
the 60 deg estimate by 17 to 18 deg, and its estimate is 13 deg under the locked row. Whether
the ac bench finds the same margin above the estimate as on SKY130 decides between this point
and its neighbours in the table of section 5.3.

The levels are VCM = 0.66 V and VCM_IN = 0.14 V. The table gives the margins predicted from
the tables (`tclsh tests/cases/review/sg13_study/attempts.tcl kept`, 27 C, 1.2 V) and those of the
operating point of section 7.

| margin (V) | tt tables | tt .op | ss tables | ss .op | ff tables | ff .op |
|---|---|---|---|---|---|---|
| room below VCM | 0.294 | 0.294 | 0.254 | 0.254 | 0.332 | 0.333 |
| room above VCM | 0.254 | 0.255 | 0.255 | 0.256 | 0.253 | 0.256 |
| VCM_IN above the floor of the input range | 0.266 | 0.266 | 0.269 | 0.269 | 0.258 | 0.259 |
| VCM_IN below the top of the input range | 0.310 | 0.316 | 0.263 | 0.267 | 0.359 | 0.367 |
| saturation M3 | 0.096 | 0.097 | 0.138 | 0.140 | 0.056 | 0.057 |
| saturation M7 | 0.050 | 0.049 | 0.050 | 0.049 | 0.050 | 0.048 |
| saturation M1 | 0.157 | 0.156 | 0.165 | 0.163 | 0.145 | 0.146 |
| saturation MT2 | 0.310 | 0.316 | 0.263 | 0.267 | 0.359 | 0.367 |
| saturation MGL5 | 0.462 | 0.463 | 0.364 | 0.363 | 0.552 | 0.557 |

The input range runs from about -0.13 V to 0.41 V (ss) or 0.51 V (ff), so VCM_IN sits near
the bottom rail. The tightest margins are the room below VCM at ss, set by the booster's
threshold, the room above VCM at every corner, set by the M7 margin, and M3 at ff.

## 7. Operating point of the core

The levels were checked once per corner with tests/cases/review/fc_sg13_levels_op.sp, a
hand-written deck of the kept core. It holds the pair, tail, sinks, boosted NMOS cascodes with
their boosters and loads, top sources and PMOS cascodes, at the widths of attempts.tcl on
fingers of at most 5 um. The biases are ideal currents into diodes. The top sources, tail
source and booster loads mirror 1:1 copies of themselves, and PC and the tail cascode gate come
from PMOS diodes at 50 uA, sized at tt so that their VSG equals VSG(M9) + 0.166 V and VSG(MT2)
+ 0.236 V (`tclsh tests/cases/review/sg13_study/biasdiodes.tcl`). The CMFB is left out. A behavioural
source drives the sink gate NS with a gain of 1000 from the output common mode, clamped to the
supply. Without the clamp the first run settled with NS at -9.7 V and the sink current carried
by gate-induced drain leakage.

The runs were made on 2026-12-22 with ngspice-45, one thread, in a scratch folder holding
the kit's start file (`$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit`) as .spiceinit, with
PDK_ROOT=/opt/pdk and PDK=ihp-sg13g2, by `ngspice -b levels_C.sp`. Each levels_C.sp is the
committed deck with its `.lib` line set to that of `bin/lubgm header --kit ihp-sg13g2 --corner
C`. Each run took about 0.5 s and logged no warning besides ngspice's notes on gmin stepping.
The table sets the node voltages and the gain of the operating point (the equations of section
1.4 on the simulated gm, gds and gmb) beside the study's figures.

| figure | tt tables | tt .op | ss tables | ss .op | ff tables | ff .op |
|---|---|---|---|---|---|---|
| V(X1) (V) | 0.246 | 0.247 | 0.288 | 0.288 | 0.208 | 0.207 |
| V(Y1) (V) | 1.034 | 1.036 | 1.034 | 1.035 | 1.034 | 1.037 |
| output common mode (V) | 0.660 | 0.660 | 0.660 | 0.660 | 0.660 | 0.660 |
| gm/gds M5 | 21.2 | 20.6 | 19.4 | 18.9 | 23.4 | 22.7 |
| gm/gds M7 | 88.2 | 93.6 | 88.3 | 92.8 | 88.7 | 93.8 |
| gm/gds M9 | 86.9 | 91.3 | 84.9 | 89.4 | 88.8 | 93.5 |
| booster gain A_G5 | 31.6 | 31.2 | 33.3 | 33.1 | 29.9 | 29.5 |
| gm1 Ron (dB) | 79.0 | 79.3 | 79.5 | 79.5 | 78.4 | 79.2 |
| gm1 Rop (dB) | 79.2 | 80.2 | 79.0 | 80.0 | 79.5 | 80.4 |
| gain (dB) | 73.1 | 73.7 | 73.3 | 73.7 | 72.9 | 73.8 |

Every range and margin agrees with the tables within 8 mV. M7, at a VDS only 0.05 V above its
VDSAT, has 5 to 6 % more intrinsic gain in the simulation than in the tables, which
interpolate between VDS = 0.15 and 0.3 V there. The gain of the operating point is 0.5 to 0.8
dB above the study's and about 0.25 dB under the target. No AC analysis was run, so the phase
margin is not checked.

## 8. Proposal for lubgm size (study)

### 8.1 Roles

The roles below are proposed for the `ihp-sg13g2` entry of the roles in lib/lubgm/size.tcl.
The lengths of the top source and the PMOS cascode are the candidates for its length search,
in the order of section 5.3.

| role | devices | model | L (um) | gm/ID (1/V) | booster |
|---|---|---|---|---|---|
| pair | M1, M2 | sg13_lv_pmos | 0.35 | 22 | |
| psrc | M7, M8 | sg13_lv_pmos | 0.5, 1, 1.5, 2 | 22 | |
| pcas | M9, M10 | sg13_lv_pmos | 0.25, 0.35, 0.5 | 22 | no, unboosted |
| nsink | M3, M4 | sg13_lv_nmos | 1 | 14 | |
| ncas | M5, M6 | sg13_lv_nmos | 0.5 | 22 | yes |
| boost | MG5, MG6 | sg13_lv_nmos | 1 | 22 | (10 uA) |
| booster load | MGL5, MGL6 | sg13_lv_pmos | 2 | 10 | |
| tail source | MT1 | sg13_lv_pmos | 2 | 16 | |
| tail cascode | MT2 | sg13_lv_pmos | 0.5 | 18 | |

The M7 margin held by PC is 0.05 V on SG13G2 (0.15 V on SKY130), and the tail source keeps
0.1 V. The bias diodes, the CMFB pair, its loads and mirror and the cascode-bias diode were not
studied.

### 8.2 Levels

The levels proposed for specs/integrator.tcl are

    ihp-sg13g2 [dict create vdd 1.2 vcm 0.66 vcm_in 0.14]

and the SG13G2 targets differ from the shared ones in gain (74 dB) as section 1.5 gives.

### 8.3 Left open

The study left the points below open. Sections 9 to 14 take them up.

- The phase margin of the kept arrangement. The two-pole estimate gives 41.8 to 42.6 deg, and
  only the ac bench on an SG13G2 schematic can say whether this point, or one of its
  neighbours in section 5.3, meets the 55 deg row.
- The gain target, missed by 0.7 to 1.1 dB in the tables and about 0.25 dB at the operating
  point. A cascode branch at two thirds of the input device's current gives the kept form 75.2
  to 75.6 dB at 41.5 to 42.4 deg in the tables (`tclsh tests/cases/review/sg13_study/lever.tcl`). The
  SKY130 sizing keeps a ratio of one so that a cascode keeps current through the step's
  slewing, and the step bench would have to show that two thirds does not lengthen settling.
  It is not part of the kept arrangement.
- Per-kit targets in specs/integrator.tcl. `lubgm size` takes the shared targets, whose 78 dB
  gain no arrangement of this study reaches with the room at 1.2 V.
- The CMFB at VCM = 0.66 V (pair, switches at 1.2 V clock levels, loop phase margin), the sense
  capacitor of the kit (cap_cmim), offset and noise with the sinks at gm/ID 14 and the top
  sources at 22, and the bias chain from IBIAS.
- Temperature. The tables are at 27 C, and the NMOS booster's VGS sets the room below VCM at
  ss. A threshold higher at -40 C takes room from that side (design review, finding L4).
- The schematic, the benches and signoff of fc_ota_sg13g2 (signoff/pending).

## 9. Sizing by lubgm size

### 9.1 Roles and targets

`bin/lubgm size --kit ihp-sg13g2 --topology fc` sizes the block by the procedure of the SKY130
note (*fc_ota on SKY130: design note*, section 3.1) with the roles of the table below
(lib/lubgm/size.tcl). They follow the proposal of section 8.1 with three changes that came
out of the ngspice runs of section 10. The folding sinks are 2 um long, the PMOS cascode
takes lengths up to 1 um, and the booster loads, tail source and tail cascode stay in the
families of the top sources and PMOS cascodes, as on SKY130, since each mirrors the one
IBIAS diode MB0.

| role | devices | model | L (um) | gm/ID (1/V) |
|---|---|---|---|---|
| pair | M1, M2 | sg13_lv_pmos | 0.35 | 22 |
| PMOS source (psrc) | MB0, MB1, MB2, MT1, M7, M8, MGL5, MGL6 | sg13_lv_pmos | 0.5, 1, 1.5, 2 | 22 |
| PMOS cascode (pcas) | M9, M10, MT2 | sg13_lv_pmos | 0.35, 0.5, 0.75, 1 | 22 |
| folding sink | M3, M4, MC5 | sg13_lv_nmos | 2 | 14 |
| NMOS cascode | M5, M6 | sg13_lv_nmos | 0.5 | 22 |
| booster | MG5, MG6 | sg13_lv_nmos | 1 | 22 |
| NMOS bias | MN0, MNC, MC0 | sg13_lv_nmos | 1 | 14 |
| CMFB pair | MC1, MC2 | sg13_lv_nmos | 1 | 14 |
| CMFB load | MC3, MC4, MC6 | sg13_lv_pmos | 0.5 | 8 |
| cascode-bias diode | MPC | sg13_lv_pmos | 1, 2, 4 | from its VSG |

M7 is held 0.05 V above its VDSAT (0.15 V on SKY130). The CMFB switches are transmission
gates of 1 um devices at L = 0.13 um, and the sense and switched capacitors are cap_cmim of
7 um by 7 um. The specification's SG13G2 entry of kit_targets (specs/integrator.tcl) sets
the gain target to 76 dB and the phase-margin target to 55 deg, and the other targets are the
shared ones (UGB 190 MHz, supply 1.2 mA, 0.25 V either way per output). The gain target
comes from the step (section 10.2), and no pair of lengths with that gain reaches a 60 deg
estimate. Tests ``size-kit-targets``, ``size-sg13g2-gain-inside`` and
``size-sg13g2-gain-past`` (tests/size.test) hold the targets and the edge of the search,
which reaches 76.8 dB at the worst corner and no more.

### 9.2 Changes to lubgm size for this kit

Three changes were made to `lubgm size` for SG13G2. Each applies to both kits.

- **Finger grid of matched devices.** MC5 and MPC are sized at the operating point, and at
  first they took two fingers of any width. On SG13G2 two fingers of 30 um carry 75 % more
  current per um than twelve of 5 um at the same VGS (sg13_lv_nmos, L = 1 um, VGS = VDS =
  0.344 V, tt: 247 against 141 uA at W = 59.24 um), so MC6 fed MC5 246 uA where 140 uA was
  predicted and the CMFB held the outputs at 0.83 V instead of 0.66 V. Matched devices now
  keep the finger grid of the other devices (even count, at most 5 um each), each finger on
  a 0.01 um grid.
- **Cascode bias matched at the operating point.** MPC carries what MNC sinks less what MB2
  feeds, each a mirror at its own VDS, and on SG13G2 that is 24 uA, not 20 uA. With MPC sized
  for 20 uA, PC sat 15 mV low and the room above VCM fell to 0.235 V. MPC is now sized for
  the current it carries, so that Y1 sits VDSAT(M7) plus 0.05 V below VDD.
- **Phase-margin estimate.** The two-pole estimate of section 1.4 read 16 deg below the ac
  bench on the first SG13G2 design (46.4 against 62.1 deg at tt) and 12 deg below on SKY130.
  Current probes in the drains of M1, M5 and M9 showed that the node Y1 carries no signal
  current, so its pole hardly moves the phase at f_u (0.25 deg on SG13G2 with its
  capacitances removed), while the estimate charged it 32 deg. The estimate now sums three
  phase terms at f_u: the input pair's drain current gm1 - jw Cgg1/3 (a right-half-plane
  zero), the cascode M5 in the same form, and the folding node X1 with the booster. There
  the gate-source capacitance of M5 (2/3 Cgg5) carries X1 onto G5, and X1 and G5 form the
  booster doublet, a complex pole pair at f0 = sqrt(gm5 gmG / (CX CG)) / 2 pi. On the first
  SG13G2 design f0 lies at 337 MHz (1.7 f_u) against 766 MHz (4.1 f_u) on SKY130, which
  is why SG13G2 has the lower phase margin. The estimate read within 1.3 deg of the ac bench
  on both kits' first designs at tt, ss and ff. The probe decks and the nodal model of the
  half circuit behind these figures were run in a scratch folder on 2026-12-22 and are not
  committed.

The study's trade of section 5.3 set gain against the two-pole estimate, which charged the
longer PMOS devices with a phase that the circuit does not lose. In ngspice the phase margin
stayed at 60 to 64 deg over every PMOS length of section 10.1.

### 9.3 The design

`bin/lubgm size --kit ihp-sg13g2 --topology fc` tries the pairs of PMOS source and cascode
lengths in rising sum, and the first that meets every target at tt, ss and ff is a 1.5 um
source over a 1 um cascode (on commit 050eedd and again on the tables with the 13-value VDS
grid of 2026-12-22). The table lists its devices at tt as the command printed them in the run
of 2026-12-22 on those tables (one of each matched pair, 27 C, 1.2 V); the widths of commit
050eedd follow in brackets where they differ.

| device | model | W (um) | L (um) | nf | ID (uA) | gm/ID (1/V) | gm/gds |
|---|---|---|---|---|---|---|---|
| M1 (whole device) | sg13_lv_pmos | 252 | 0.35 | 14 x 4 units | 82.4 | 21.8 | 69.9 |
| M7 | sg13_lv_pmos | 890 (880) | 1.5 | 178 | 82.9 | 21.5 | 87.7 |
| M9 | sg13_lv_pmos | 600 (610) | 1 | 120 | 82.9 | 21.8 | 199.7 |
| M5 | sg13_lv_nmos | 90 | 0.5 | 20 | 82.9 | 21.7 | 20.6 |
| M3 | sg13_lv_nmos | 142.5 | 2 | 30 | 165.3 | 13.9 | 27.1 |
| MG5 | sg13_lv_nmos | 19 (20) | 1 | 4 | 10.2 | 21.6 | 33.2 |
| MGL5 | sg13_lv_pmos | 104.5 | 1.5 | 22 | 10.2 | 21.8 | 464.8 |
| MT1 | sg13_lv_pmos | 1770 (1760) | 1.5 | 354 | 164.9 | 21.5 | 87.4 |
| MT2 | sg13_lv_pmos | 1170 (1180) | 1 | 234 | 164.9 | 21.9 | 273.7 |
| MPC | sg13_lv_pmos | 12.12 (12.2) | 1 | 4 | 24.3 | 8.4 | 111.9 |
| MC5 | sg13_lv_nmos | 121.94 (114.96) | 2 | 26 | | | |

The predicted figures and ranges follow (same run).

| figure | tt | ss | ff |
|---|---|---|---|
| DC gain (dB) | 77.06 | 76.90 | 77.18 |
| UGB (MHz) | 193.4 | 191.6 | 195.5 |
| phase margin (deg) | 57.7 | 58.2 | 57.1 |
| supply current (mA) | 0.869 | 0.843 | 0.896 |
| room below VCM (V) | 0.291 | 0.251 | 0.330 |
| room above VCM (V) | 0.256 | 0.262 | 0.250 |
| saturation margin of M3 (V) | 0.097 | 0.139 | 0.058 |
| saturation margin of M7 (V) | 0.050 | 0.044 | 0.056 |

`bin/lubgm emit` writes the schematic and symbol (design/ihp-sg13g2/fc/) with the SKY130
pins in the same order, and tests ``same-subckt-fc_ota`` and ``same-subckt-fc_inpair``
(tests/netlist.test) compare the two kits' .subckt lines. signoff supplies the kit's model
libraries (cornerMOSlv.lib with the res, cap and hbt corners of the locked corner table) and
its start file with the OSDI models.

## 10. Lengths tried in ngspice

### 10.1 The runs

Before the roles of section 9.1 were fixed, designs at other lengths were run through the ac
and step benches at tt by `tests/cases/review/sg13_study/trade.sh LP LC`, which sizes one
design at PMOS source length LP and cascode length LC (trade.tcl, the procedures of
lib/lubgm/size.tcl), writes its schematic and netlist, and runs `signoff sim
signoff/fc_ota_sg13g2.toml ac` and `step` at tt on the schematic. ROLES in the environment
replaces role lengths. The runs were made on 2026-12-22 with the procedures of commit 050eedd
before its phase-margin estimate, which the table does not use, and two of them (the first
and the 2 um booster over 0.75 um) were rerun with the committed script and gave the same
figures. The first line is the study's kept form (section 6) with a 1 um top source.

| ROLES | LP, LC (um) | predicted gain (dB) | gain (dB) | UGB (MHz) | PM (deg) | settling (ns) | error at the end of phi2 (mV) |
|---|---|---|---|---|---|---|---|
| nsink 1 | 1, 0.35 | 71.8 | 71.96 | 202.4 | 62.1 | 17.2, 31.0 | 0.41 to 0.43 |
| nsink 1 | 1, 0.5 | 73.2 | 73.34 | 199.6 | 62.8 | 20.8, 28.8 | 0.36 to 0.37 |
| nsink 1 | 1.5, 0.35 | 72.9 | 73.00 | 198.8 | 62.4 | 20.8, 29.4 | 0.37 to 0.38 |
| nsink 1 | 1.5, 0.5 | 74.1 | 74.26 | 196.5 | 63.0 | 22.9, 28.0 | 0.33 to 0.34 |
| nsink 1 | 2, 0.35 | 73.6 | 73.72 | 196.2 | 62.8 | 22.2, 28.7 | 0.34 to 0.36 |
| nsink 1 | 2, 0.5 | 74.7 | 74.85 | 193.4 | 63.5 | 23.5, 27.8 | 0.31 to 0.32 |
| nsink 2 | 2, 0.75 | 76.7 | 76.86 | 198.5 | 60.6 | 24.4, 27.1 | 0.27 to 0.28 |
| nsink 2 | 2, 1 | 77.2 | 77.40 | 196.8 | 61.3 | 25.8, 27.1 | 0.26 to 0.27 |
| nsink 2, ncas 0.75 | 2, 1 | 77.8 | 78.01 | 178.6 | 55.9 | 25.8, 25.8 | 0.24 to 0.25 |
| nsink 2, ncas 0.75 | 4, 0.75 | 78.4 | 78.59 | 176.0 | 57.2 | 24.5, 25.9 | 0.22 to 0.23 |
| nsink 2, ncas 0.75, boost 2 | 2, 0.75 | 78.1 | 78.39 | 180.9 | 36.2 | 17.9, 27.3 | 0.22 to 0.23 |
| nsink 2, boost 2 | 2, 0.75 | 77.6 | 77.88 | 218.8 | 34.7 | 24.1, 27.5 | 0.24 to 0.25 |
| nsink 2, boost 2 | 2, 1 | 78.1 | 78.48 | 215.6 | 37.3 | 26.0, 27.9 | 0.23 to 0.24 |
| nsink 2, ncas 0.75, boost 2 | 4, 0.75 | 79.4 | 79.70 | 172.6 | 42.7 | 20.4, 26.9 | 0.19 to 0.20 |
| nsink 2 | 1.5, 1 (kept) | 76.7 | 76.92 | 199.1 | 60.7 | 24.9, 27.5 | 0.27 to 0.28 |

The settling figures are those of the two step signs. A cascode branch at two thirds of the
input device's current (the lever of section 8.3, nsink 1, 1 um over 0.35 um) gave 74.3 dB
and 57.0 deg, and settled in 29.1 and 31.0 ns. A booster current of 20 uA (nsink 2, 2 um over
0.75 um) gave 58.96 deg and 24.7 and 28.0 ns, no better than 10 uA.

### 10.2 What the runs show

The predicted gain lies 0.1 to 0.3 dB under ngspice on every design. The phase margin does
not follow the PMOS lengths, as section 9.2 explains, but it falls with a longer NMOS cascode
and collapses with a 2 um booster (35 to 43 deg), whose larger gate capacitances lower the
booster doublet. The booster and the NMOS cascode therefore keep 1 um and 0.5 um.

The settling is set by the error left at the end of the step. The output settles toward a
value short of the one the step must reach by the loop's error at the step's end, where each
output sits 0.25 V from VCM near the edge of its range and the gain is below its small-signal
value. At 72 dB that error is 0.42 mV of the 0.5 mV band, and one step sign took 31.0 ns.
Each added dB lowers it by about 9 %, and at 77 dB it is 0.27 mV. The gain target of 76 dB
(section 9.1) is set from this. The longer sinks give the gain at no cost in phase margin.

## 11. Figures on the schematic

`signoff run signoff/fc_ota_sg13g2.toml` of 2026-12-22 (signoff 1.6c) on the sizes from the
tables with the 13-value VDS grid ran every bench of the SKY130 block except `swing`, which has
no SG13G2 row, at tt, ss and ff (27 C, 1.2 V, 1 pF on each output, the locked corner table),
and the offset bench over 40 mismatch samples with fixed seeds at tt. The table gives each row
of the specification; the run on the tree of commit 050eedd, on the sizes from the three-value
grid, follows in brackets where its tt, ss, ff range differs.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| dc_gain (dB) | >= 66 | 76.78 | 76.56 | 76.91 | met (76.71 to 77.03) |
| ugb (MHz) | >= 100 | 199.9 | 198.5 | 201.8 | met (197.7 to 201.0) |
| phase_margin (deg) | >= 55 | 60.70 | 60.97 | 60.33 | met (60.26 to 60.93) |
| settling (ns), two step signs | <= 30 | 24.6, 27.6 | 26.2, 28.4 | 21.9, 27.4 | met (22.2 to 28.4) |
| offset_sigma (mV), 40 samples | <= 3 | 0.567 | | | met (0.566) |
| supply_current (mA) | <= 1.2 | 0.872 | 0.853 | 0.891 | met (0.842 to 0.879) |
| noise_1mhz (nV/sqrt(Hz)), stretch | <= 10 | 8.99 | 9.03 | 8.95 | met |
| cmfb_error (mV), two step signs, stretch | <= 10 | 12.2, 2.8 | 3.6, 10.3 | 19.3, 2.9 | missed at tt, ss and ff (at tt and ff: 1.3 to 21.0) |
| cmfb_phase_margin (deg), stretch | >= 45 | 56.3 | 55.6 | 57.4 | met (54.7 to 56.4) |

Every binding row is met on the schematic, and each stands in signoff/pending with its
figures until the SG13G2 layout gives an extracted netlist. The settling row holds with 1.6
ns to spare at ss. The common-mode error after the step misses its stretch row in three of
six runs (two of six on 050eedd; on SKY130 in all six, *fc_ota on SKY130*, section 7.1), and
its cause was not studied on SG13G2. On 050eedd the 40 offset samples ran from -1.31 to
+1.08 mV.

The PVT stretch rows ran the ac bench at -40 and 85 C and at 1.08 and 1.32 V at each process
corner (12 points). All four are met. The lowest gain is 69.9 dB (ff, 85 C, 1.08 V), the
lowest UGB 166.9 MHz at the same point, the lowest phase margin 57.8 deg (ff, 85 C, 1.32 V)
and the highest current 0.907 mA (ff, 85 C, 1.32 V); on 050eedd 69.8 dB, 165.6 MHz, 57.4 deg
and 0.895 mA at the same points.

## 12. Predicted against simulated

`bin/lubgm prove --config signoff/fc_ota_sg13g2.toml` runs the ac bench at tt through
`signoff sim` and sets the predictions of design/ihp-sg13g2/fc/sizes.tcl beside it. The table
gives the run of 2026-12-22 on the sizes from the tables with the 13-value VDS grid
(*gm/ID tables: characterisation, lookup and check*, section 2.1), and beside it the run on commit 050eedd, on the sizes
from the three-value grid.

| figure | predicted | ngspice | error | on 050eedd | tolerance |
|---|---|---|---|---|---|
| DC gain | 77.06 dB | 76.78 dB | +0.28 dB | -0.22 dB | 3 dB |
| UGB | 193.4 MHz | 199.87 MHz | -3.2 % | -3.7 % | 25 % |
| phase margin | 57.7 deg | 60.70 deg | -4.9 % | -6.2 % | 25 % |
| supply current | 0.8691 mA | 0.8721 mA | -0.3 % | -0.5 % | 25 % |

The denser grid moved M7, M8, MT1, MT2, M9, M10, MC3, MC4 and the boosters by 1 to 5 % in
width and MC5 by 6 %; the lengths stayed. No figure misses. The phase margin reads 3.0 deg
low on this design (3.8 deg on 050eedd) and 1.1 deg low on the
first design of section 10.1. The 2 um sinks add drain capacitance at X1, and the estimate
takes the drain capacitance of M5 from Cdd/W, which holds the gate-drain overlap as well as
the source junction that X1 sees. On the 2 um boosters of section 10.1 the estimate read 7.5
deg high (42.2 against 34.7 deg).

## 13. Planted faults

The configuration plants the two sizing faults of the SKY130 block, each as a patch of
design/ihp-sg13g2/fc/sizes.tcl after which the build remakes the schematic and netlist, and
the load fault of the step bench. `lubgm size` prints the figures it predicts under the sizing
faults. The table gives the catch of the `signoff run` of section 11.

| fault | row aimed at | predicted | simulated | caught |
|---|---|---|---|---|
| gain_enhancement_removed | dc_gain | 51.4 to 51.8 dB | 50.7 to 51.4 dB | yes |
| input_pair_w_halved | ugb | 158.1 to 162.5 MHz | 160.5 to 164.6 MHz | no, listed |
| input_pair_w_halved_settling | settling | | 14.6 to 29.9 ns | no, listed |
| load_doubled | settling | | 28.5 to 39.0 ns | yes |

Halving the pair's width at the same tail current lowers gm1 by about a fifth, as the pair
sits in moderate inversion, and no row of the SG13G2 specification catches it. The settling
row, which catches it on SKY130, holds here with 0.1 ns to spare. Both entries stay in
signoff/pending with their figures.

## 14. Crossings

The ac bench was run once at each crossing the specification's ranges allow, outside CI,
with `signoff sim` on a configuration of the same benches with five more corners
(build/crossings/crossings_sg13.toml, not committed) on the tree of commit 050eedd
(2026-12-22). Passives at wcs are the high-capacitance corner.

| crossing | dc_gain_db | ugb_mhz | pm_deg | idd_ma |
|---|---|---|---|---|
| ss, -40 C, 1.2 V, passives wcs | 78.08 | 239.0 | 59.08 | 0.824 |
| ss, -40 C, 1.08 V, passives wcs | 75.48 | 236.3 | 59.55 | 0.817 |
| ff, 85 C, 1.08 V, passives bcs | 69.80 | 165.6 | 58.83 | 0.887 |
| ss devices, passives bcs, 27 C | 76.71 | 199.5 | 60.60 | 0.842 |
| ff devices, passives wcs, 27 C | 77.03 | 199.1 | 60.61 | 0.879 |

Every crossing meets the ac rows, the tightest being the gain at ff, 85 C and 1.08 V with 3.8
dB to spare, so no crossing is kept as a corner of the configuration.

The step bench was run once at the two low-supply crossings as well (same configuration and
tree). It does not settle there. At ss, -40 C and 1.08 V one step sign settles in 29.0 ns and
the other ends phi2 0.63 mV from the value it must reach. At ff, 85 C and 1.08 V both signs
end 1.38 to 1.95 mV from it, and the error 30 ns after the edge is 4.0 to 6.5 mV. At 1.08 V
the top of the output range falls with VDD while VCM stays at 0.66 V, so the room above VCM
drops by about 0.12 V, and the outputs end the step where M9 leaves saturation. The
specification holds the settling row at 1.2 V only, so this stands in signoff/pending as a
finding of the crossings (lubgm:crossing:sg13g2:step_low_supply). The SKY130 block shows the
same at ff, 85 C and 1.62 V.

## 15. Left open

- The SG13G2 layout, so every binding row stands on the schematic only.
- The input-pair fault, which no row catches (section 13).
- The common-mode error after the step (section 11).
- The step at the low-supply crossings, which does not settle (section 14).
- Temperature tables, which the PVT rows would need for predictions at -40 and 85 C.
