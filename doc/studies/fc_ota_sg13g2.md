# fc_ota on SG13G2: studies

This document holds the work behind the design of *fc_ota on SG13G2*. Sections 1 to 8 give the
headroom and gain study that chose the arrangement, the levels and the roles before `lubgm
size` had an SG13G2 entry. Section 9 gives the lengths then tried in ngspice, and section 10
the changes made to `lubgm size` on the way. The study scripts were run on 2026-12-22 on the
tables of commit 422a6e0, whose VDS grid held three values (0.15, 0.3 and 0.7 V). The tables
have since moved to the 13-value grid (*gm/ID tables: characterisation, lookup and check*,
section 2.1), and no figure here has been run again on them.

## 1. Method

### 1.1 Tables and scripts

The figures of sections 2 to 6 come from the SG13G2 tables at tt, ss and ff (27 C) through
`lubgm::lut::lookup` (*gm/ID tables: characterisation, lookup and check*, section 4), by the
scripts under tests/cases/review/sg13_study/. study.tcl holds the procedures, attempts.tcl
evaluates each arrangement of section 5 (`tclsh attempts.tcl NAME`), search2.tcl runs a grid of
role choices from one of the grid_*.tcl files, and noboost.tcl, lever.tcl and biasdiodes.tcl
give the figures of sections 4, 8 and 7. trade.sh and trade.tcl run the designs of section 9.

### 1.2 Operating point

Each device is held at the gm/ID of its role at every corner, and its gm/gds, VGS, VTH, VDSAT,
Cgg/W, Cdd/W and gmb/gm are looked up at the VDS and VSB it sees, held inside the grid of the
tables then (0.15 to 0.7 V and 0 to 0.4 V). Widths are fixed at tt from ID/W. The input
transconductance is gm1 = 2 pi f_u C_out with f_u = 190 MHz, and C_out holds the 1 pF load,
0.1 pF of sense capacitor, one transmission gate and the drains of M5 and M9. The cascode
branch carries the current of one input device and a booster 10 uA. The supply current adds the
core, the booster loads, 0.08 mA for IBIAS and its feeds and 0.36 mA for the CMFB, the SKY130
figures of the last two.

### 1.3 Ranges

The rules are those of *fc_ota on SKY130*, section 4.1, step 9. A booster holds its cascode's
source at its VGS, so X1 sits at VGS(MG5), and on a boosted PMOS side Y1 sits at VDD less the
VSG of the PMOS booster. On an unboosted PMOS side the cascode bias PC holds Y1 at VDD -
VDSAT(M7) - 0.05 V. The tail node sits at VDD - VDSAT(MT1) - 0.1 V, and with an NMOS pair the
input limits are mirrored about the rails. The devices on the signal path, the tail and the
booster loads keep 0.05 V of saturation margin. VCM is one value for the three corners, in the
middle of the output window that the worst corner leaves on each side, and VCM_IN likewise in
the input window, both on a 10 mV grid.

### 1.4 Gain and phase margin

The gain is A = gm1 (Ron || Rop) (reference thesis, sections 4.2 and 4.3), with

    Ron = ro5 + (ro1 || ro3) (1 + ((1 + A_G5) gm5 + gmb5) ro5)
    Rop = ro9 + ro7 (1 + ((1 + A_G9) gm9 + gmb9) ro9)
    A_G = gmG / (gdsG + gdsGL)

where A_G9 is zero on an unboosted PMOS side. The phase margin is the two-pole estimate PM =
90 deg - atan(f_u / f_X) - atan(f_u / f_Y), which `lubgm size` used then and has since replaced
(section 10). On SKY130 it read 12 deg below the ac testbench (67.7 against 80.2 deg at tt), so
the study takes it as a bound from below.

### 1.5 Targets

An arrangement is judged at every corner against 0.25 V of room either way per output, 0.05 V
of saturation margin, 1.2 mA, a phase-margin estimate of 60 deg and a DC gain of 74 dB. The
static error of the step is about 1/(A beta) of the step, and A = 5000 at beta = 0.40 holds it
to half the 0.5 mV band.

## 2. Headroom stack

At 1.2 V the output window is what the supply leaves after the bottom stack (booster VGS and
VDSAT of M5) and the top stack (VDSAT of M7 with its margin and VDSAT of M9, or a PMOS
booster's VSG and VDSAT of M9). The table gives each part for the devices of the kept
arrangement and for a PMOS booster, from `tclsh tests/cases/review/sg13_study/attempts.tcl
kept` and `attempts.tcl c` (V, 27 C).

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

With the PMOS side unboosted the window runs from 0.406 V (ss) to 0.913 V (ff), 0.507 V wide,
which gives 0.253 V either way about VCM = 0.66 V. With both sides boosted it runs from 0.407 V
to 0.686 V (both ss), 0.279 V wide, or 0.14 V either way about 0.55 V. VDSAT stays near 0.12 V
from gm/ID = 22 upward, so more gm/ID buys little room, and the large parts left are the
boosters' VGS.

## 3. Which cascodes can be boosted

The NMOS cascodes can be boosted. An sg13_lv_nmos booster at L = 1 um and gm/ID = 22 holds X1
at 0.21 to 0.29 V, which leaves the folding sink M3 (L = 1 um, gm/ID = 14) 0.056 V (ff) to
0.138 V (ss) of saturation margin. A PMOS booster holds Y1 0.30 to 0.39 V below VDD, against
0.166 V for an unboosted top source, and with both sides boosted the room falls 0.11 V short at
ss, which no gm/ID choice recovers. Only one side can therefore be boosted at 1.2 V, and it is
the NMOS side, whose booster needs the smaller VGS (0.25 against 0.35 V at tt) and whose
devices have the lower intrinsic gain, so that its side gains most from a booster (section 4).

## 4. Gain budget per side

The table gives the intrinsic gain of each device of the kept arrangement at the VDS and VSB it
sees, the booster gain and each side's output resistance times gm1, from `tclsh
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
| gm1 Ron (dB) | | 79.0 | 79.5 | 78.4 |
| gm1 Rop (dB) | | 79.2 | 79.0 | 79.5 |
| gain (dB) | | 73.1 | 73.3 | 72.9 |

With the booster factor dropped at the same operating point the gain falls to 50.2 to 50.3 dB
(`tclsh tests/cases/review/sg13_study/noboost.tcl`), which agrees with the figure of about
48 dB in the *Design review table*, row B5. The unboosted PMOS side gets its resistance from
length, which fT bounds. The table gives the PMOS cascode at tt, gm/ID = 22, VDS = 0.374 V and
VSB = 0.166 V (`bin/lubgm lookup --kit ihp-sg13g2 --corner tt --device sg13_lv_pmos --l L
--gmid 22 --vds 0.374 --vsb 0.166`).

| L (um) | 0.13 | 0.18 | 0.25 | 0.35 | 0.5 | 1 |
|---|---|---|---|---|---|---|
| gm/gds | 19.1 | 36.5 | 59.5 | 86.9 | 120.2 | 201.2 |
| fT (GHz) | 2.32 | 1.36 | 0.84 | 0.50 | 0.28 | 0.08 |

The pole at Y1 lies below the cascode's fT, as the drain of M7 loads that node as well, so the
two-pole estimate keeps the cascode at 0.35 um or shorter with f_u at 190 MHz.

## 5. Attempts

### 5.1 Summary

Each arrangement was evaluated at one choice of lengths and gm/ID (`tclsh
tests/cases/review/sg13_study/attempts.tcl NAME`), then over a grid of its free choices with
search2.tcl. The shared roles are the input pair sg13_lv_pmos at L = 0.5 um and gm/ID = 14
(0.35 um and 22 in the kept form), folding sinks sg13_lv_nmos at 1 um and 14, NMOS cascodes at
0.5 um and 22, NMOS boosters at 1 um and 22 with sg13_lv_pmos loads at 2 um and 10, PMOS top
sources and cascodes at gm/ID 22, and a PMOS tail at 2 um and 16 with its cascode at 0.5 um and
18. Attempt (d) has an NMOS tail (1 um at 14, cascode 0.5 um at 18) and NMOS bottom sources at
1 um and 14. The table gives the worst corner of each figure (27 C, 1.2 V, 1 pF per output).

| attempt | arrangement | VCM, VCM_IN (V) | room (V) | gain (dB) | PM estimate (deg) | supply (mA) |
|---|---|---|---|---|---|---|
| (a) | PMOS pair, NMOS side boosted, PMOS source 2 um, cascode 1 um | 0.66, 0.11 | 0.254 | 72.2 | 9.4 | 1.12 |
| (b) | as (a), source 1.5 um, cascode 0.35 um | 0.66, 0.11 | 0.253 | 69.2 | 42.7 | 0.94 |
| (b) | as (a), source 4 um, cascode 0.35 um at gm/ID 26 | 0.66, 0.11 | 0.254 | 72.0 | 22.6 | 1.10 |
| (b) | as (a), source 1 um, cascode 0.18 um | 0.66, 0.11 | 0.244 | 63.3 | 57.6 | 0.90 |
| (b), kept | as (b), input pair at 0.35 um, gm/ID 22 | 0.66, 0.14 | 0.253 | 72.9 | 41.8 | 0.74 |
| (c) | PMOS pair, both sides boosted, source 1 um at 14, cascode 0.25 um, PMOS booster 0.5 um at 26 | 0.55, 0.11 | 0.136 | 73.4 | 63.0 | 0.94 |
| (d) | NMOS pair at 1 um and 14, NMOS side boosted, PMOS folding side unboosted (2 um, 0.35 um) | 0.66, 1.04 | 0.253 | 62.5 | 28.2 | 0.94 |
| (d) | NMOS pair, both sides boosted | 0.55, 0.97 | 0.136 | 79.4 | 62.3 | 0.94 |

No arrangement meets the room, the 74 dB gain and the 60 deg estimate at all three corners. The
room is met only with one boosted side, and the PMOS side then trades gain against the estimate
(section 5.3).

### 5.2 The attempts in turn

In (a), with the starting lengths (top source 2 um, cascode 1 um), the 1 um cascode (fT
0.08 GHz) and the 2,542 um top source put the pole at Y1 at 71 to 73 MHz, below f_u, and raise
C_out to 1.93 pF. In (b) only the top source can be made longer, and its drain capacitance
lowers the pole at Y1 as well. The pole at Y1 does not depend on the current of M7 and M9, so
the kept form lowers the branch currents at the same gm1 with an input pair at gm/ID = 22 and L
= 0.35 um (69 uA a side instead of 119 uA). The ro of every device of both sides rises, the
gain reaches 72.9 to 73.3 dB at 41.8 to 42.6 deg, and the supply falls to 0.74 mA. The pair's
gate adds 0.51 pF at the input, and the integrator's feedback factor falls from 0.41 to 0.40.
In (c) a PMOS booster lets the PMOS cascode be short and the estimate reach 63 deg, but over
150 grid points (grid_c.tcl) the room stayed at or below 0.161 V. In (d) the folding node
carries the NMOS pair's low intrinsic gain (about 24) and a PMOS cascode bounded by fT, and
over 144 points (grid_d1.tcl) the gain stayed at or below 64.2 dB. The pair's source there sits
0.54 to 0.70 V above the substrate, beyond the tables' VSB grid, so the input floor of (d) is
low by about gmb/gm (0.13) times the 0.14 to 0.30 V beyond the grid.

### 5.3 Trade of the unboosted PMOS side

Over the roles of the kept form, a grid of 216 points (top source 0.5 to 4 um at gm/ID 14 to
22, PMOS cascode 0.13 to 0.5 um at gm/ID 14 to 22, M7 margin 0.05, 0.08 or 0.1 V), run by
`tclsh tests/cases/review/sg13_study/search2.tcl tests/cases/review/sg13_study/grid_f.tcl`,
gives the trade in the table. Every point with 0.25 V of room has the 0.05 V margin on M7.

| top source, cascode (um, gm/ID 22) | room (V) | gain (dB) | PM estimate (deg) |
|---|---|---|---|
| 0.5, 0.35 | 0.250 | 70.2 | 50.4 |
| 1, 0.35 | 0.252 | 72.0 | 46.0 |
| 1.5, 0.35 (kept) | 0.253 | 72.9 | 41.8 |
| 2, 0.35 | 0.253 | 73.5 | 37.9 |
| 1.5, 0.5 | 0.254 | 74.1 | 32.5 |
| 2, 0.5 | 0.254 | 74.6 | 29.6 |

No point with 0.25 V of room reaches a 55 deg estimate, and with the estimate at 60 deg or more
the room is at most 0.244 V. The estimate charged the longer PMOS devices with a phase that the
circuit does not lose, and in ngspice the phase margin stayed at 60 to 64 deg over the PMOS
lengths of section 9.

## 6. Kept arrangement and levels

The kept arrangement is the kept form of (b), a PMOS input pair with the NMOS cascodes boosted
and the PMOS side unboosted, with a 1.5 um top source and a 0.35 um cascode. It falls short of
the 74 dB gain by 0.7 to 1.1 dB and of the 60 deg estimate by 17 to 18 deg. The levels are VCM
= 0.66 V and VCM_IN = 0.14 V. The table gives the margins from the tables (`tclsh
tests/cases/review/sg13_study/attempts.tcl kept`, 27 C, 1.2 V) beside those of the operating
point of section 7.

| margin (V) | tt tables | tt .op | ss tables | ss .op | ff tables | ff .op |
|---|---|---|---|---|---|---|
| room below VCM | 0.294 | 0.294 | 0.254 | 0.254 | 0.332 | 0.333 |
| room above VCM | 0.254 | 0.255 | 0.255 | 0.256 | 0.253 | 0.256 |
| VCM_IN above the floor of the input range | 0.266 | 0.266 | 0.269 | 0.269 | 0.258 | 0.259 |
| VCM_IN below the top of the input range | 0.310 | 0.316 | 0.263 | 0.267 | 0.359 | 0.367 |
| saturation M3 | 0.096 | 0.097 | 0.138 | 0.140 | 0.056 | 0.057 |
| saturation M7 | 0.050 | 0.049 | 0.050 | 0.049 | 0.050 | 0.048 |
| saturation M1 | 0.157 | 0.156 | 0.165 | 0.163 | 0.145 | 0.146 |
| saturation MGL5 | 0.462 | 0.463 | 0.364 | 0.363 | 0.552 | 0.557 |

The input range runs from about -0.13 V to 0.41 V (ss) or 0.51 V (ff), so VCM_IN sits near the
lower rail. The tightest margins are the room below VCM at ss, set by the booster's threshold,
the room above VCM at every corner, set by the M7 margin, and M3 at ff.

## 7. Operating point of the core

The levels were checked once per corner with tests/cases/review/fc_sg13_levels_op.sp, a deck of
the kept core at the widths of attempts.tcl on fingers of at most 5 um, with ideal bias
currents into diodes (PC and the tail cascode gate from PMOS diodes sized by biasdiodes.tcl)
and without the CMFB. A behavioural source drives the sink gate NS from the output common mode
with a gain of 1000, clamped to the supply, as without the clamp NS settled at -9.7 V with the
sink current carried by gate-induced drain leakage. The runs were made on 2026-12-22 with
ngspice-45 by `ngspice -b levels_C.sp` in a scratch folder holding the PDK's start file, each
levels_C.sp being the deck with the `.lib` line of `bin/lubgm header --kit ihp-sg13g2 --corner
C`. Each run logged no warning besides the notes on gmin stepping.

The ranges and margins agree with the tables within 8 mV (section 6), and X1 and Y1 lie within
3 mV of the study's figures. M7, 0.05 V above its VDSAT, has 5 to 6 % more intrinsic gain in
the simulation than in the tables, which interpolated between VDS = 0.15 and 0.3 V there. The
gain of the operating point (the equations of section 1.4 on the simulated gm, gds and gmb) is
73.7 to 73.8 dB against 72.9 to 73.3 dB from the tables. No AC analysis was run on this deck.

## 8. Proposal for lubgm size

The study proposed for the `ihp-sg13g2` entry of lib/lubgm/size.tcl the roles of the kept form
(section 5.1), with top-source lengths of 0.5, 1, 1.5 and 2 um and PMOS-cascode lengths of
0.25, 0.35 and 0.5 um as candidates of the length search. The roles finally taken (*fc_ota on
SG13G2*, section 4.1) differ in three points. The folding sinks are 2 um long, the PMOS cascode
takes lengths up to 1 um, and the booster loads, tail source and tail cascode stay in the
families of the top sources and PMOS cascodes, as on SKY130, since each mirrors the IBIAS diode
MB0.

The M7 margin held by PC is 0.05 V (0.15 V on SKY130) and the tail source keeps 0.1 V. The bias
diodes, the CMFB devices and the cascode-bias diode were not studied. The study also proposed
the levels VCM = 0.66 V and VCM_IN = 0.14 V for specs/integrator.tcl and a gain target of 74 dB
for SG13G2. It left open the phase margin on the ac testbench, the gain short of its target,
the CMFB, bias chain and capacitor at these levels, offset, noise and temperature, as a higher
threshold at -40 C takes room below VCM at ss (*Design review table*, row L4). *fc_ota on
SG13G2* takes up these points. A cascode branch at two thirds of the input current gave the
kept form 75.2 to 75.6 dB at 41.5 to 42.4 deg in the tables (`tclsh
tests/cases/review/sg13_study/lever.tcl`). It was not kept, as the sizing holds a ratio of one
so that a cascode keeps current through the step's slewing (*fc_ota on SKY130*, section 4.1,
step 3).

## 9. Lengths tried in ngspice

Before the roles of *fc_ota on SG13G2*, section 4.1, were fixed, designs at other lengths were
run through the ac and step testbenches at tt on the schematic by
`tests/cases/review/sg13_study/trade.sh LP LC`, which sizes one design at PMOS source length LP
and cascode length LC with the procedures of lib/lubgm/size.tcl (ROLES in the environment
replaces role lengths), writes its schematic and netlist and runs `signoff sim
signoff/fc_ota_sg13g2.toml ac` and `step`. The runs were made on 2026-12-22 with the procedures
of commit 050eedd before its phase-margin estimate, which the table does not use. Two of them
(the first and the 2 um booster over 0.75 um) were run again with the committed script and gave
the same figures. The first line is the study's kept form (section 6) with a 1 um top source,
and settling is given for the two step signs.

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

The predicted gain lies 0.1 to 0.3 dB under ngspice on all designs. The phase margin does not
follow the PMOS lengths, but it falls with a longer NMOS cascode and drops to 35 to 43 deg with
a 2 um booster, whose larger gate capacitances lower the booster doublet. The booster and the
NMOS cascode therefore keep 1 um and 0.5 um, and the longer sinks give gain at no cost in phase
margin. A cascode branch at two thirds of the input current (nsink 1, 1 um over 0.35 um) gave
74.3 dB and 57.0 deg and settled in 29.1 and 31.0 ns (17.2 and 31.0 ns without it), and a
booster current of 20 uA (nsink 2, 2 um over 0.75 um) gave 58.96 deg and 24.7 and 28.0 ns, no
better than 10 uA.

Settling is set by the error left at the end of the step. Each output then sits 0.25 V from VCM
near the edge of its range, where the gain is below its small-signal value, and the output
settles toward a value short of the step by the loop's error there. At 72 dB that error is
0.42 mV of the 0.5 mV band, and one step sign took 31.0 ns. Each added dB lowers it by about
9 %, and at 77 dB it is 0.27 mV, which sets the gain target of 76 dB. The present estimate of
`lubgm size` read 1.1 deg low on the first design of the table and 7.5 deg high on the design
with 2 um boosters and a 2 um source over a 0.75 um cascode (42.2 against 34.7 deg).

## 10. Changes to lubgm size for this design

Three steps of `lubgm size` were changed while the SG13G2 design was sized, and each applies to
both PDKs (*fc_ota on SKY130*, section 4.1, steps 4, 5 and 7).

- **Finger grid of matched devices.** MC5 and MPC are sized at the operating point, and at
  first they took two fingers of any width. On SG13G2 two fingers of 30 um carry 75 % more
  current per um than twelve of 5 um at the same VGS (sg13_lv_nmos, L = 1 um, VGS = VDS =
  0.344 V, tt, 247 against 141 uA at W = 59.24 um), so MC6 fed MC5 246 uA where 140 uA was
  predicted and the CMFB held the outputs at 0.83 V instead of 0.66 V. Matched devices now keep
  the finger grid of the other devices, each finger on a 0.01 um grid.
- **Cascode bias at the operating point.** MPC carries what MNC sinks less what MB2 feeds, each
  a mirror at its VDS, and on SG13G2 that is 24 uA, not 20 uA. Sized for 20 uA, MPC put PC
  15 mV low and the room above VCM at 0.235 V. It is now sized for the current it carries.
- **Phase-margin estimate.** The two-pole estimate of section 1.4 read 16 deg below the ac
  testbench on the first design of section 9 (46.4 against 62.1 deg at tt) and 12 deg below on
  SKY130. Current probes in the drains of M1, M5 and M9 showed that Y1 carries no signal
  current, so its pole hardly moves the phase at f_u (0.25 deg on SG13G2 with its capacitances
  removed), while the estimate charged it 32 deg. The estimate now sums the phases of the input
  pair, the cascode M5 and the folding node X1 with the booster doublet, a complex pole pair at
  f0 = sqrt(gm5 gmG / (CX CG)) / 2 pi. On that design f0 lies at 337 MHz (1.7 f_u) against
  766 MHz (4.1 f_u) on SKY130, which is why SG13G2 has the lower phase margin. The estimate
  read within 1.3 deg of the ac testbench on the first designs of both PDKs at tt, ss and ff.
  The probe decks and the nodal model of the half circuit were run in a scratch folder on
  2026-12-22 and are not committed.

## 11. Transmission gates in the step testbench

The step testbench with the PDK's transmission gates (benches/step_switches.sp) and the options
tried for its switches are described in *fc_ota on SKY130: studies*, section 9. On SG13G2 the
kept arrangement ran at tt, ss and ff, and the options target, ideal switches and
benches/step.sp at tt. The gates are sg13_lv_nmos and sg13_lv_pmos at L = 0.13 um, clocked from
0 V to 1.2 V. Every figure comes from `tclsh tests/cases/review/switches/study.tcl sg13g2` of
2026-12-23, whose decks add the PDK's cornerCAP.lib (cap_typ at tt, cap_wcs at ss, cap_bcs at
ff) to the line of `bin/lubgm header`. A run of both step signs took 25 to 38 s per corner.

S1 sees -0.11 to 0.39 V. Its on-resistance runs from 28 to 82 ohm over that range at tt and up
to 100 ohm at ss, 0.39 V, where `bin/lubgm switch` sizes it (19.88 um, 4 fingers). S2 and S4
are 8.4 um (2 fingers, 94 ohm at tt, 101 ohm at ss), and S3 has the least width, 0.15 um
(3.7 kohm at tt, 4.3 kohm at ss).

The table gives the runs. Sizes are nfet/pfet widths in um, and "+ / -" the rising and falling
step.

| option | sizes nfet/pfet um | end_error_mv + / - | settle_ns + / - | settle_own_ns + / - | corner | run | command |
|---|---|---|---|---|---|---|---|
| ideal 100 ohm switches | S1 to S4 ideal | -0.276 / -0.285 | 24.5 / 27.5 | 25.5 / 22.6 | tt | 2026-12-23 | study.tcl sg13g2 |
| target | S1 19.88/19.88, S2 to S4 8.4/8.4 | -0.374 / -0.384 | 23.9 / 30.2 | 25.2 / 24.8 | tt | 2026-12-23 | study.tcl sg13g2 |
| kept | S1 19.88/19.88, S2 8.4/8.4, S3 0.15/0.15, S4 8.4/8.4 | -0.283 / -0.293 | 24.2 / 28.3 | 25.2 / 24.6 | tt | 2026-12-23 | study.tcl sg13g2 |
| kept | as above | -0.289 / -0.299 | 25.3 / 29.1 | 26.3 / 25.3 | ss | 2026-12-23 | study.tcl sg13g2 |
| kept | as above | -0.273 / -0.291 | 22.2 / 28.1 | 23.3 / 24.1 | ff | 2026-12-23 | study.tcl sg13g2 |

"study.tcl" stands for `tclsh tests/cases/review/switches/study.tcl`. benches/step.sp read 24.6
and 27.6 ns at tt in the same stage, against 24.5 and 27.5 ns with ideal switches in the new
testbench.

As on SKY130, S3 at 100 ohm moves the end value by about 0.1 mV and the falling step misses the
30 ns row by 0.2 ns at tt. With S3 at the least width the end value lies within 0.01 mV of that
of ideal switches at tt, which the amplifier's finite gain sets (section 9), and every step
settles in 29.1 ns or less. The falling step at ss leaves 0.9 ns to the row. The rising steps
overshoot (by 22 mV at tt) and so near their end value from the side of the ideal value, which
is why their settle_ns reads shorter than their settle_own_ns.

## 12. Layout units, wiring allowance and the re-size of 2026-12-23

On 2026-12-23 `lubgm size` gained layout units for the matched groups, a wiring allowance per
node and predictions of noise and swing (*fc_ota on SKY130*, section 4.1, steps 10 to 13), and
both fc_ota designs were sized again. The procedure and its first form, tried on SKY130, are
given in *fc_ota on SKY130: studies*, section 10. The sizes of 2026-12-23 (layout units and
wiring allowance) come from `bin/lubgm size --kit ihp-sg13g2 --topology fc`, and their
figures from `signoff run signoff/fc_ota_sg13g2.toml` and `bin/lubgm prove --config
signoff/fc_ota_sg13g2.toml` of the same day.

### 12.1 Units and wiring allowance on SG13G2

The IBIAS mirrors take a unit of 44 fingers of 4.79 um, the NMOS bias 2 of 4.58 um, the CMFB
loads 6 of 4.61 um, MPC 4 of 3.3 um and the folding sinks with MC5 2 of 4.12 um, and every
current ratio lies within 0.63 % of its target. The booster loads are drawn at 1:1 of MB0. The
wiring allowance, estimated with 0.0967 fF per um of Metal1, is 54.1 fF at X1, 126.9 fF at Y1,
35.7 fF at G5, 57.9 fF on each output and 135.7 fF at TAIL. With it, 100 fF at X1 costs about
5 deg of predicted phase margin (0.05 deg per fF), and at 10 uA of booster current no pair of
lengths held a 55 deg estimate. The boosters therefore run at 20 uA on SG13G2 (the kit's
currents in lib/lubgm/size.tcl).

### 12.2 Trials

Each trial is a design that differs from the kept one in the point named, run through `signoff
sim` on 2026-12-23 (schematic, 27 C, 1.2 V). The kept design is the last line.

| trial | predicted PM (deg) | falling step at ss (ns) | PVT stretch rows |
|---|---|---|---|
| NMOS cascode L 0.35 um instead of 0.5 um | 64 | 30.32 | |
| UGB target 210 MHz | | 31.47 | |
| gain target 76.8 dB (PMOS 1.5 um source, 1 um cascode) | | 29.65 | all met |
| kept: booster 20 uA, NMOS cascode 0.5 um, gain target 76 dB (PMOS 1.5 um source, 0.75 um cascode) | 58.6 (tt) | 29.29 | phase_margin_pvt missed at ff, 85 C, 1.32 V (54.62 deg) |

The shorter NMOS cascode held the predicted phase margin but settled past the 30 ns row, and so
did the faster UGB target. The 76.8 dB target met every PVT stretch row and settled 0.36 ns
slower than the kept design, which settles 0.71 ns inside the row and misses the
phase_margin_pvt stretch row at one point. The settling at ss is limited by the error at the
end of the step, 0.30 and 0.31 mV of the 0.5 mV band for the two signs (step log of the
signoff run, final_err_mv), as the outputs end the step at the edge of the 0.25 V room.

### 12.3 Old and new figures

The table sets the figures of 2026-12-22 (sizes of commit 5f32c19) beside those of 2026-12-23
(sizes of 2026-12-23) at tt, ss and ff (27 C, 1.2 V, schematic). The rows marked predicted come
from `bin/lubgm size`, the others from `signoff run signoff/fc_ota_sg13g2.toml`.

| figure | 2026-12-22 tt / ss / ff | 2026-12-23 tt / ss / ff |
|---|---|---|
| dc_gain (dB), predicted | 77.06 / 76.90 / 77.18 | 76.61 / 76.43 / 76.77 |
| dc_gain (dB) | 76.78 / 76.56 / 76.91 | 76.41 / 76.18 / 76.55 |
| ugb (MHz), predicted | 193.4 / 191.6 / 195.5 | 188.7 / 187.0 / 190.7 |
| ugb (MHz) | 199.9 / 198.5 / 201.8 | 218.9 / 216.5 / 222.0 |
| phase_margin (deg), predicted | 57.7 / 58.2 / 57.1 | 58.6 / 59.1 / 58.0 |
| phase_margin (deg) | 60.70 / 60.97 / 60.33 | 58.08 / 58.64 / 57.46 |
| supply_current (mA), predicted | 0.8691 / 0.8425 / 0.8964 | 0.8011 / 0.7779 / 0.8246 |
| supply_current (mA) | 0.872 / 0.853 / 0.891 | 0.801 / 0.784 / 0.819 |
| settling (ns), up and down | 24.58, 27.56 / 26.17, 28.41 / 21.91, 27.40 | 27.10, 28.51 / 27.87, 29.29 / 26.93, 28.11 |
| offset_sigma (mV), tt | 0.567 | 0.563 |
| noise_1mhz (nV/sqrt(Hz)), predicted | | 9.27 / 9.31 / 9.21 |
| noise_1mhz (nV/sqrt(Hz)) | 8.99 / 9.03 / 8.95 | 9.08 / 9.12 / 9.04 |
| cmfb_error (mV), up and down | 12.16, 2.84 / 3.56, 10.29 / 19.34, 2.93 | 5.51, 8.81 / 3.47, 16.67 / 13.13, 2.53 |
| cmfb_phase_margin (deg) | 56.31 / 55.59 / 57.36 | 52.48 / 51.92 / 53.38 |
| dc_gain_pvt (dB), worst point | 72.41 / 72.55 / 69.88 | 72.04 / 72.12 / 69.82 |
| ugb_pvt (MHz), worst point | 170.4 / 169.8 / 166.9 | 187.3 / 185.3 / 186.9 |
| phase_margin_pvt (deg), worst point | 58.53 / 58.72 / 57.80 | 55.89 / 56.37 / 54.62 |
| supply_current_pvt (mA), worst point | 0.889 / 0.871 / 0.907 | 0.817 / 0.801 / 0.834 |

The binding rows stay met. The UGB rose by about 10 %, the phase margin fell by 2.3 to 2.9 deg
and the supply current fell by 0.07 mA, and the settling at ss kept 0.71 ns to the row against
1.59 ns before. The predicted UGB now lies 13.6 to 14.1 % under the simulation, against 3.1 to
3.5 % before (*fc_ota on SG13G2*, section 6).

## 13. Headroom of the step at 1.08 V

This section follows the step at the crossings ss, -40 C and ff, 85 C, both at 1.08 V, where
neither step sign settles (*fc_ota on SG13G2*, section 6). The scripts are those of
tests/cases/review/swing (*fc_ota on SKY130: studies*, section 12), run on 2026-12-23 with
ngspice, `set num_threads=1`, the PDK's .spiceinit, PDK=ihp-sg13g2 and the MIM library at
cap_typ, cap_wcs or cap_bcs with the corner.

### 13.1 Cause

The table gives the least margin (VDS minus VDSAT, mV) of each pair with each output 0.25 V
from VCM, and the DC loop gain there, on the committed netlist (`tclsh
tests/cases/review/swing/margins.tcl --brief ihp-sg13g2 build/ihp-sg13g2/netlist base`).

| corner | M3/M4 | M5/M6 | M7/M8 | M9/M10 | MG5/MG6 | loop gain (dB) | X1 (V) | Y1 (V) |
|---|---|---|---|---|---|---|---|---|
| tt, 27 C, 1.2 V | 99 | 55 | 44 | -5 | 430 | 69.55 | 0.250 | 1.036 |
| ss, 27 C, 1.2 V | 141 | 13 | 38 | 2 | 529 | 69.92 | 0.292 | 1.042 |
| ff, 27 C, 1.2 V | 60 | 111 | 48 | -26 | 337 | 65.86 | 0.211 | 1.031 |
| ss, -40 C, 1.08 V | 213 | -4 | 19 | -58 | 644 | 48.77 | 0.333 | 0.955 |
| ff, 85 C, 1.08 V | -7 | 144 | -29 | -149 | 225 | 30.80 | 0.172 | 0.900 |

At 1.2 V the PMOS cascodes M9/M10 on the high output already sit at the edge of saturation. At
ss, -40 C the booster's VGS raises X1 to 0.333 V, and M5 on the low output and M9 on the high
output both leave saturation. At ff, 85 C X1 falls under the VDSAT of M3/M4 (0.172 against
0.178 V), and M7/M8 and M9/M10 run into triode on the high output. The stack of saturation
voltages at ff, 85 C (M3 0.178, M5 0.142, M9 0.137, M7 0.136 V) and the 0.5 V the two outputs
take from VCM add up to 1.09 V before any margin, so no choice of VCM, booster or gm/ID of
this arrangement keeps every device saturated there at 1.08 V. At ss, -40 C the same stack
is 0.91 V, and the excess lies in X1, which the booster's VGS holds 0.21 V above the VDSAT of
M3.

### 13.2 Options

The predictions of `lubgm size` at ss/tt/ff (27 C, 1.2 V) come from option.tcl.

| option | change | swing (V) | gain (dB) | PM (deg) | room below / above at ss (V) |
|---|---|---|---|---|---|
| g_base | none | 1.004/1.022/1.001 | 76.43/76.61/76.77 | 59.1/58.6/58.0 | 0.251 / 0.262 |
| g_margin02 | sat_margin 0.05 to 0.02 V | 1.004/1.146/1.128 | 76.13/76.49/76.71 | 58.0/57.6/57.0 | 0.251 / 0.292 |
| g_psrc26 | psrc and pcas gm/ID 22 to 26 | 1.002/1.070/1.050 | 76.04/76.28/76.44 | 59.4/59.1/58.6 | 0.250 / 0.273 |
| g_comb_b | g_psrc26 and g_margin02 | 1.003/1.165/1.183 | 76.34/76.62/76.80 | 56.9/56.5/55.9 | 0.251 / 0.304 |
| g_vcm062 | VCM 0.66 to 0.62 V | no design: room below VCM 0.211 V at ss | | | |
| g_ncas26 | ncas gm/ID 22 to 26 | no design: phase margin 45 to 50 deg | | | |
| g_boost26 | boost gm/ID 22 to 26 | no design: phase margin 54.0 to 54.6 deg | | | |
| g_comb_a | ncas 26, sat_margin 0.02 V, VCM 0.63 V | no design: phase margin 45 to 46 deg | | | |
| g_comb_c | g_comb_b, boost 24, VCM 0.64 V | no design | | | |

The margins at the step's end points (margins.tcl --brief, mV, loop gain in dB) are:

| option | tt M5 / M9, gain | ss M5 / M9, gain | ff M5 / M9, gain | ss, -40 C, 1.08 V: M5 / M9, gain | ff, 85 C, 1.08 V: M3 / M7 / M9, gain |
|---|---|---|---|---|---|
| g_base | 55 / -5, 69.55 | 13 / 2, 69.92 | 111 / -26, 65.86 | -4 / -58, 48.77 | -7 / -29 / -149, 30.80 |
| g_margin02 | 53 / 24, 71.45 | 11 / 30, 70.98 | 109 / 4, 69.72 | -6 / -38, 51.39 | -7 / -34 / -129, 30.64 |
| g_psrc26 | 55 / 5, 69.97 | 13 / 12, 70.37 | 112 / -17, 66.20 | -5 / -48, 49.67 | -7 / -25 / -138, 31.38 |
| g_comb_b | 56 / 34, 72.56 | 14 / 40, 72.23 | 112 / 14, 71.15 | -4 / -29, 55.83 | -8 / -28 / -121, 32.07 |

batch.sh ran the ac and step testbenches on g_comb_b and g_margin02 (step figures for the
rising and the falling step).

| figure | g_base (signoff runs of 2026-12-23) | g_margin02 | g_comb_b |
|---|---|---|---|
| dc_gain (dB), ss/tt/ff | 76.18 to 76.55 | 75.47/75.97/76.30 | 75.91/76.25/76.47 |
| ugb (MHz), ss/tt/ff | 216.5 to 222.0 | 211.1/213.5/216.4 | 206.1/208.3/210.9 |
| phase_margin (deg), ss/tt/ff | 57.46 to 58.64 | 59.14/58.60/57.99 | 59.82/59.37/58.84 |
| settling (ns), tt / ss / ff | 26.93 to 29.29 | 18.21, 28.36 / not run / not run | 23.58, 29.33 / 25.70, 29.99 / 21.18, 29.05 |
| end error (mV), ss, -40 C, 1.08 V | 0.58 to 0.79 | 0.501, 0.654 | 0.457, 0.541 |
| end error (mV), ff, 85 C, 1.08 V | 1.59 to 2.23 | 1.415, 2.057 | 1.264, 1.797 |

Neither option settles at the crossings. g_comb_b settles the rising step at ss, -40 C
(33.03 ns) and brings the falling step to 0.54 mV, but its falling step at ss and 27 C takes
29.99 ns, 0.01 ns inside the settling row, against 29.29 ns on the committed sizes. The
dc_gain row (66 dB) holds in every run.

### 13.3 Recommendation

The step at 1.08 V is a limit of the arrangement on SG13G2 at ff, 85 C, not of its sizing,
and should stay in signoff/pending as such with the stack of section 13.1 as its reason.
`lubgm size` should not change its SG13G2 roles or levels for it. sat_margin 0.02 V
(g_margin02) lifts M9/M10 into saturation at 1.2 V at all three corners (4 to 30 mV against -26
to 2 mV) at 1 to 2 deg of phase margin, and is worth carrying only if the settling at ss and the
phase margin at ff, 85 C, 1.32 V (54.62 deg, pending) are run on it first. The settling at ss
and the PVT rows were not run on it here. At ss, -40 C the room lies in X1: a booster whose VGS
tracks the VDSAT of M3 (a level shift between X1 and the booster's gate, or a gm/ID of M3 that
takes X1 as its VDS) would be needed, which the role table of `lubgm size` cannot express yet.

## 14. Output common-mode error of the step testbench

The stretch row cmfb_error asks for the output common mode within 10 mV of VCM at the end of the
step's PHI2 (13.185 us). The signoff run of 2026-12-23 read 2.5 to 16.7 mV. The error is the sum
of a residue of the 0.2 V displacement of VCMS that the refresh has not yet removed and a static
level that the refresh settles to. The method and scripts are those of *fc_ota on SKY130:
studies*, section 13 (tests/cases/review/cmfb/), run on 2026-12-23 on the committed netlist
build/ihp-sg13g2/netlist/fc_ota.spice (sizes with layout units and wiring allowance), at 27 C
and 1.2 V, with the model lines of `lubgm header`, the MIM corner of cornerCAP.lib (cap_typ,
cap_wcs, cap_bcs at tt, ss, ff), the PDK's .spiceinit, seed 1 and one thread per run.

### 14.1 Residue per refresh

C1 (C1A, C1B) and C2 (C2A, C2B) are all 7 um x 7 um cap_cmim capacitors, so C2/C1 = 1. C2 enters
each PHI2 empty (both plates at VCM in PHI1) and should leave half the residue. The table gives
the residue (displaced run less the undisplaced run, mV) at the end of the first and sixth PHI2,
the ratio of the sixth to the fifth, and the first PHI2 at which the residue, continued at that
ratio, falls under 1 mV (probe.tcl, residue.tcl).

| corner, step sign | residue, 1st PHI2 | residue, 6th PHI2 | ratio | under 1 mV from PHI2 |
|---|---|---|---|---|
| tt, rising | -244.2 | -7.1 | 0.493 | 9 |
| tt, falling | +242.7 | +7.2 | 0.493 | 9 |
| ss, rising | -227.3 | -6.6 | 0.491 | 9 |
| ss, falling | +227.3 | +6.6 | 0.492 | 9 |
| ff, rising | -264.8 | -7.8 | 0.494 | 9 |
| ff, falling | +261.3 | +7.8 | 0.494 | 9 |

At 13.185 us, the sixth PHI2, 6.6 to 7.8 mV of the displacement is left. At ff it reaches 0.94
mV at the ninth PHI2, so the patched testbench reads the eleventh.

### 14.2 Patched step testbench

tests/cases/review/cmfb/step.sp (*fc_ota on SKY130: studies*, section 13.2) returns the input to
zero after the step's PHI2, runs to 24.19 us and reads vcm_err_mv at 24.185 us, eleven refreshes
after the displacement. The other figures keep their times. The table gives it on the committed
netlist (bench.tcl committed), rising and falling step.

| corner | vcm_warmup_mv | vcm_err_mv | settle_ns | final_err_mv |
|---|---|---|---|---|
| tt | 7.37, 21.27 | 1.21, 1.67 | 27.10, 28.51 | 0.29, 0.30 |
| ss | 1.85, 28.26 | 9.50, 9.91 | 27.87, 29.29 | 0.30, 0.31 |
| ff | 14.75, 16.59 | 5.96, 5.45 | 26.93, 28.11 | 0.28, 0.30 |

The row then passes on the committed netlist, by 0.09 mV at ss.

### 14.3 Cause of the static level

The candidates were run as on SKY130 (probe.tcl): signed output common mode less VCM (mV) at
13.185 us, rising and falling step.

| corner | committed | undisplaced | ideal switches | ties open | operating point |
|---|---|---|---|---|---|
| tt | -5.51, +8.81 | +1.62 | -5.49, +9.60 | +9.84, +24.91 | +1.43 |
| ss | +3.47, +16.67 | +10.02 | +2.87, +16.96 | +19.00, +32.88 | +9.70 |
| ff | -13.13, +2.53 | -5.30 | -12.53, +3.78 | +1.64, +18.19 | -6.18 |

The static level is the systematic offset of the pair MC1/MC2, as on SKY130. The undisplaced run
comes within 0.9 mV of the operating point's level, charge injection of MS1 to MS8 moves the
result by 1.3 mV at most, and the ties set only the operating point. The currents at the
operating point (uA) show a different mechanism from SKY130.

| figure | tt | ss | ff |
|---|---|---|---|
| MC3, reference side | 118.0 | 106.0 | 130.1 |
| MC4, sense side | 120.2 | 120.3 | 120.1 |
| MC6, mirror (and MC5) | 123.4 | 122.5 | 124.4 |
| M3, folding sink | 155.7 | 154.9 | 156.6 |
| MC0 = MC3 + MC4, CMFB tail | 238.3 | 226.3 | 250.2 |
| gm of MC2 (mS) | 1.67 | 1.65 | 1.69 |

The sinks need the same current at every corner, and MC6 copies MC4 within 2 to 4 %. The tail
MC0, a mirror of MN0 at L = 1 um, moves by -5 % at ss and +5 % at ff, as its drain CS follows
the threshold of the pair. The pair must give MC4 the needed 120 uA out of half the tail, so it
runs 14.3 uA unbalanced at ss and -10.0 uA at ff. By dI / gm (1.65 and 1.69 mS) that is +8.7 and
-5.9 mV, against +9.7 and -6.2 mV at the operating point, as the pair is not linear over 14 uA.
The offset is again (I(MC4) - I(MC3)) / gm of MC2.

### 14.4 Remedies

static.tcl and bench.tcl ran the options of *fc_ota on SKY130: studies*, section 13.4, with the
split sink's fixed sinks 34.8 um at L = 1 um and the replica's feed a copy of MB1 at 31 uA. Four
and two times the width of MC1, MC2 raise gm/ID of the pair from 13.9 to 21.5 and 17.6.

| option | static tt/ss/ff | cmfb phase margin | patched vcm_err_mv, tt/ss/ff | patched settle_ns, worst |
|---|---|---|---|---|
| committed | +1.43/+9.70/-6.18 | 51.9 to 53.4 | 1.21, 1.67/9.50, 9.91/5.96, 5.45 | 29.29 |
| MC5 x 0.975 | -3.41/+4.54/-10.72 | 50.6 to 52.2 | not run | |
| MC5 x 0.99 | -0.57/+7.57/-8.06 | 51.4 to 52.9 | not run | |
| MC1, MC2 x 2 | -2.46/+3.89/-8.29 | 56.4 to 58.7 | not run | |
| MC1, MC2 x 2, MC5 x 1.01 | -0.92/+5.53/-6.84 | 56.9 to 59.1 | not run | |
| MC1, MC2 x 2, MC5 x 1.015 | not run | not run | 0.48, 0.14/5.88, 6.45/5.88, 5.15 | 29.66 |
| MC1, MC2 x 4 | -4.64/+0.42/-9.27 | 62.7 to 65.2 | 5.30, 4.36/0.51, 0.35/9.23, 8.20 | 30.10 |
| MC1, MC2 x 4, MC5 x 1.02 | -2.07/+3.16/-6.86 | 63.6 to 66.0 | not run | |
| MC1, MC2 x 4, MC5 x 1.035 | not run | not run | 0.52, 0.44/4.60, 5.46/4.70, 3.67 | 30.29 |
| split sink | -56.97/-54.04/-59.77 | 75.7 to 75.8 | not run | |
| MC3, MC4, MC6 at 1 um (W x 2) | +2.82/+10.64/-4.35 | 43.7 to 45.7 | not run | |
| MC3, MC4, MC6 at 1.5 um (W x 3) | +3.40/+11.05/-3.59 | 32.6 to 34.9 | not run | |
| `lubgm size`, cpair gmid 17.5 (MC1, MC2 110 um, MC5 108.92 um) | +0.09/+6.56/-5.87 | 57.4 to 59.6 | 0.18, 0.47/6.16, 6.74/5.52, 4.82 | 29.68 |
| switched-capacitor form | see text | 90.6 to 90.9 | warm-up fails | 1088 |

The wider pair narrows the spread from 15.9 mV to 12.2 mV (x 2) and 9.7 mV (x 4), and raises the
phase margin. It also moves the level down (-4 mV at tt for x 2, -6 mV for x 4), so MC5 must be
re-centred. Centred, both pass the patched row (worst 6.45 and 5.46 mV), but the falling step of
the x 4 pair settles in 30.10 and 30.29 ns at ss, past the 30 ns row, and the x 2 pair takes
0.37 ns of the 0.71 ns that the settling row had to spare (29.66 ns). The split sink as sized
sinks too much current (its fixed sinks at 1 um against the 2 um of M3), and the CMFB cannot
correct it. Longer loads lower the phase margin to or under 45 deg without narrowing the spread.
The switched-capacitor form fails the 50 mV warm-up rule (202 to 606 mV), as its operating point
lies 296 to 375 mV under VCM and the displacement of the sink gates drives the outputs to a
rail. The offset, noise, swing and PVT testbenches were not run on the options.

### 14.5 Recommendation

With the patched step testbench the committed netlist meets the row by 0.09 mV. For margin,
`lubgm size` should carry a CMFB pair of higher gm/ID: in the ihp-sg13g2 entry of kit_roles of
lib/lubgm/size.tcl, cpair becomes `{model sg13_lv_nmos l {1} gmid 17.5}`. resize.tcl ran `lubgm
size` with that one change on 2026-12-23
(build/study_cmfb/resize/ihp-sg13g2/cpair_17.5/sizes.tcl): MC1 and MC2 go from 54 to 110 um, MC5
from 107.12 to 108.92 um by its own match at the operating point, and M3, M4 from 140.08 to
140.04 um. The option row "`lubgm size`, cpair gmid 17.5" is the committed netlist with the
widths of that re-size (finger counts kept), and it gives 0.18 to 6.74 mV in the patched
testbench over tt, ss, ff and both signs, 57.4 to 59.6 deg of CMFB phase margin, the same supply
current and settling of 23.43 to 29.68 ns. The settling row then keeps 0.32 ns to spare at ss
(0.71 ns committed), which the lead should weigh before taking it. A gm/ID near 21 (MC1, MC2
four times wider) is not recommended on SG13G2, as it costs the settling row. The swing, noise,
offset and PVT testbenches should be run on the re-size before it is committed. A tail MC0 whose
current does not follow V(CS) (a longer MC0, or a cascode) would remove the mechanism itself and
was not run.

The patched testbench was adopted as benches/step.sp. The gm/ID of the pair was chosen with the
margin of M7 in section 15, which carries 16.

## 15. Second re-size of 2026-12-23

This section chose the two inputs of `lubgm size` that the present sizes carry: the margin of
M7 above its VDSAT (sat_margin of kit_parts in lib/lubgm/size.tcl) and the gm/ID of the CMFB
pair (cpair of kit_roles). Each option was sized by `make size COMMIT=1` with the wiring loop
of section 12, emitted, netlisted and run in a whole `signoff run signoff/fc_ota_sg13g2.toml`
of 2026-12-23 with benches/step.sp reading the common mode after settling (section 14.2),
options other than the committed ones in git worktrees outside the tree. The table gives the
worst of tt, ss and ff and both step signs (27 C, 1.2 V), and the least phase margin of the
PVT points.

| sat_margin (V), cpair gm/ID | PMOS L (um) | settling (ns) | settling_switches (ns) | cmfb_error (mV) | phase_margin_pvt (deg) | cmfb phase margin (deg) | noise (nV/sqrt(Hz)) |
|---|---|---|---|---|---|---|---|
| 0.05, 14 | 1.5 / 0.75 | 29.29 | 29.76 | 9.91 | 54.62 | 51.92 | 9.12 |
| 0.05, 16 | 1.5 / 0.75 | 29.55 | 30.01 | 9.45 | 54.64 | 55.23 | 9.12 |
| 0.05, 17.5 | 1.5 / 0.75 | 29.75 | 30.14 | 7.31 | 54.63 | 57.65 | 9.12 |
| 0.02, 14 | 2 / 1 | 29.24 | 29.67 | 11.24 | 55.48 | 50.84 | 8.77 |
| 0.02, 16 (carried) | 2 / 1 | 29.43 | 29.81 | 7.96 | 55.48 | 53.46 | 8.77 |
| 0.02, 17.5 | 2 / 1 | 29.68 | 30.11 | 8.83 | 55.49 | 56.81 | 8.77 |
| 0.03, 16 | 1.5 / 1 | 29.57 | 29.91 | 7.13 | 55.09 | 52.85 | 8.80 |

A wider CMFB pair slows the common-mode loop (its gate capacitance loads VCMS), and the falling
step at ss, which ends at the edge of the output room, lengthens by 0.2 to 0.5 ns. With M7 at
0.05 V no pair width meets both the common-mode row with margin and settling_switches, and the
phase margin at ff, 85 C and 1.32 V stays under 55 deg. A margin of 0.02 V keeps M9 and M10
saturated at the step's ends and meets every row at gm/ID 16, with the most settling margin of
the options that meet the common-mode row (0.57 ns) and the halved input pair caught by the
settling row (30.02 ns, section 8 of *fc_ota on SG13G2*). Its cost is area: the lower VDS of M7
takes gain, so `lubgm size` reaches the 76 dB target only with 2 um sources under 1 um
cascodes, and the gate area grows from 9386.4 to 16839.4 um2. At 0.03 V the search stops at
1.5 um over 1 um (11097.1 um2) and meets every row with 0.43 ns of settling margin, 0.09 ns on
settling_switches and 0.09 deg of PVT phase margin. The common-mode error is not monotonic in
the pair's gm/ID, as MC5 is matched again at each re-size. The present sizes carry 0.02 V and
gm/ID 16. The layout of SG13G2, which comes later, will show whether the area of 0.02 V or the
margins of 0.03 V matter more, and the choice should be run again on its extracted netlist.
The offset, noise and PVT testbenches ran in each signoff run. The crossings ran only on the
carried option (*fc_ota on SG13G2*, section 9).
