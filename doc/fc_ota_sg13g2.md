# fc_ota on SG13G2: headroom and gain study

This note is the study that comes before `lubgm size` for fc_ota on IHP SG13G2. The block is
the amplifier of doc/fc_ota_sky130.md (reference thesis, Figures 4-7, 4-10 and 5-3) with the
same pins in the same order, `VINP VINN VOUTP VOUTN VCM VCMS VCMC IBIAS PHI1 PHI2 VDD VSS`,
and the same topology family: a fully differential folded cascode with single-transistor gain
enhancement on one or both cascode sides and switched-capacitor common-mode feedback. It runs
at 1.2 V with 1 pF on each output against the locked rows of signoff/fc_ota_sg13g2.limits.toml
(gain at least 66 dB, UGB at least 100 MHz, phase margin at least 55 deg, settling of a 0.5 V
differential step within 30 ns, offset sigma at most 3 mV, supply current at most 1.2 mA).

The note gives the headroom stack at tt, ss and ff, which cascodes can be boosted, the gain of
each side from the tables, the arrangements tried with their figures, the arrangement kept
with its levels, one operating point of its core in ngspice, and the roles proposed for
`lubgm size`. No schematic, bench or signoff run of the SG13G2 block exists yet.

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
taken here as a bound from below, not a prediction.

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
Every point with 0.25 V of room has the 0.05 V margin on M7.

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

## 8. Proposal for lubgm size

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
