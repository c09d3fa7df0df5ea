# gm/ID tables: characterisation, lookup and check

## 1. The tables

lubgm sizes every transistor from stored gm/ID tables, one per PDK, corner and device. There
are 18 tables, each with a small noise side table, under tests/cases/lut/KIT/CORNER/. The
table below lists them.

| kit | devices | corners | model lines |
|---|---|---|---|
| sky130 | nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt | tt, ss, ff | `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER`, with the PDK's ngspice start file (`set ngbehavior=hsa`) as .spiceinit |
| ihp-sg13g2 | sg13_lv_nmos, sg13_lv_pmos | tt, ss, ff | `.lib cornerMOSlv.lib mos_CORNER`, with the PDK's .spiceinit and PDK=ihp-sg13g2 |

All tables are at 27 C. They are written by `bin/lubgm char` (lib/lubgm/char.tcl) and say so
in their header, which also names the kit, corner, model line, device, reference geometry and
grid. With the VDS grid of section 2.1 the 18 tables take 9,528,183 bytes, from 388,977 bytes
(sky130 ff pfet_01v8_lvt) to 629,926 bytes (ihp-sg13g2 ss sg13_lv_nmos), and the noise tables
take 44,596 bytes. A rerun writes the same bytes. In the run of 2026-12-22 with that grid,
`make lut` rebuilt the whole set into build/lut/ in 26 s on this 8-core machine. The
three-value grid before it took 32 s, as the noise runs take most of the time. .ci/run
prints the time of the step, and two `[[rebuilt]]` entries in signoff/fc_ota_sky130.toml
hold the committed set equal to the rebuilt one.

## 2. Method

One ngspice process characterises one table. It holds one instance per L of the grid, all at
the reference geometry the layout uses: W = 20 um in 4 fingers of 5 um, with the drain and
source areas and perimeters of the kit's schematic symbols (SKY130) or of the kit's own
model card, which computes them from the finger count (SG13G2). The gate is swept by `dc`
from 0 to the supply in 10 mV steps for each VDS and VSB of the grid, and the operating-point
quantities of every instance are written to dense sweep files in build/char/KIT/CORNER/DEVICE/.

The grid is given below. L values are chosen on and inside the model bins, VDS covers the
drain voltages of cascodes, sources, diodes and boosters at each supply, and VSB covers the
source of a cascode above a folding node.

| kit | L (um) | VDS (V) | VSB (V) |
|---|---|---|---|
| sky130 (pfet_01v8_lvt from 0.35 um) | 0.15 0.18 0.25 0.35 0.5 0.75 1 1.5 2 4 | 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.9 1.2 1.6 | 0 0.6 |
| ihp-sg13g2 | 0.13 0.18 0.25 0.35 0.5 0.75 1 1.5 2 4 | 0.075 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.65 0.85 1.2 | 0 0.4 |

Section 2.1 gives the reasons for the VDS grid. Each kit description also names a reference
VDS on the grid (char vds_ref, 0.6 V on SKY130 and 0.3 V on SG13G2). It is the VDS of the
noise table, of the charts and of a lookup that names none.

Each sweep is resampled at gm/ID = 3, 4, 5 ... 1/V on the strong-inversion branch: from the
top of the VGS sweep down to the first maximum of gm/ID, where gm/ID falls monotonically as
VGS rises. Quantities are interpolated linearly in VGS between the two sweep points around
each gm/ID. Rows stop at the last whole gm/ID below that maximum.

The SKY130 pfet_01v8 model shows a second, lower maximum of gm/ID near threshold at some
lengths. The branch then ends there, so at tt, VDS = 0.6 V and VSB = 0 the table of
pfet_01v8 reaches gm/ID = 15 at L = 0.15 and 0.18 um and 17 at L = 1.5, 2 and 4 um, against
29 to 30 at the other lengths. The other devices reach 24 to 33.

### 2.1 The VDS grid

Until 2026-12-22 each table held three VDS values, 0.3, 0.6 and 1.2 V on SKY130 and 0.15,
0.3 and 0.7 V on SG13G2. check-lut then missed 18 times over the six runs, each time at a
VDS between two grid values near the saturation edge. gm/gds was up to 38 % off (sg13_lv_pmos
at L 2 um, gm/ID 6.5 and VDS 0.225 V gave 14.15 in the table and 8.78 in a fresh .op), and
Cdd up to 28 %. Between VDS = VDSAT and about VDSAT + 0.1 V, gm/gds at a fixed gm/ID rises by
a factor of 5 to 10 (17, 73 and 130 at VDS 0.1, 0.15 and 0.2 V for sg13_lv_pmos at L 1.5 um
and gm/ID 22), and a straight line across 150 mV or more of that cannot follow it. The devices
of both fc_ota designs sit there. At tt the PMOS sources of the SG13G2 design run 43 mV past
VDSAT and those of the SKY130 design 147 mV past.

A study chose the grid. The scripts are in tests/cases/review/vds_grid/ and were run on
2026-12-22, not by make or CI. fine.tcl characterised one table per device at tt on a
12.5 mV VDS grid with the characterisation code of lubgm, and eval.tcl predicted every row
between the values of a candidate grid from the two rows around it and compared. The rows
are sorted by VDS - VDSAT of the fine row. The table gives the largest errors of the chosen
grid, linear in VDS, for gm/ID 5 to 20, the range in which every device of both designs runs
except the cascode-bias diode.

| device (tt) | quantity | VDS < VDSAT | 0 to 50 mV past | 50 to 150 mV past | over 150 mV past |
|---|---|---|---|---|---|
| sky130 nfet_01v8 | gm/gds, Cdd | -11.9 %, -1.2 % | -13.4 %, -3.0 % | -9.1 %, -7.4 % | +5.6 %, -7.8 % |
| sky130 pfet_01v8 | gm/gds, Cdd | -12.9 %, -2.5 % | -16.2 %, -6.4 % | -13.2 %, -8.1 % | +2.5 %, -8.8 % |
| sky130 nfet_01v8_lvt | gm/gds, Cdd | -12.5 %, -0.8 % | -13.9 %, -3.0 % | -9.0 %, -7.8 % | +6.6 %, -8.4 % |
| sky130 pfet_01v8_lvt | gm/gds, Cdd | -7.2 %, -5.3 % | -8.9 %, -3.1 % | -8.3 %, -2.0 % | +7.9 %, -2.8 % |
| ihp-sg13g2 sg13_lv_nmos | gm/gds, Cdd | -21.3 %, -18.9 % | +10.4 %, -21.6 % | +3.2 %, -8.5 % | +1.0 %, -1.7 % |
| ihp-sg13g2 sg13_lv_pmos | gm/gds, Cdd | -29.7 %, -19.1 % | -25.0 %, -18.8 % | -4.4 %, -8.8 % | +1.5 %, -3.9 % |

ID at the looked-up VGS stays within 1 % in every region except the last one of sky130
pfet_01v8. There the -10.9 % comes from L 0.25 um at gm/ID 16, near the kink of that model's
gm/ID curve (section 2), and not from VDS. The grid therefore holds the 10 % of check-lut from
50 mV past VDSAT up on SG13G2 and from 150 mV past VDSAT up on SKY130. Between 50 and 150 mV
past VDSAT, gm/gds of the SKY130 PMOS devices is up to 13 % off, always low, which predicts a
gain on the low side. Closer to VDSAT the grid does not hold the check. Steps of 25 mV at the
bottom were tried (0.15, 0.175 and 0.2 V on SKY130, 0.075 to 0.175 V on SG13G2). They bring
the largest error between 0 and 50 mV past VDSAT only to 6 to 22 %, for one to three more VDS
values of about 45 kB each per table. Interpolation of gm/gds, Cdd/W and ID/W in their
logarithm was tried as well. It halves the errors below VDSAT on SG13G2 but puts gm/gds 11 to
21 % high from 50 mV past VDSAT up, where the designs sit, and the lookup stays linear. Below
gm/ID 5 VDSAT passes 0.4 V, and the knee reaches the coarse part of the grid, where only the
diodes run (sky130 pfet_01v8_lvt at gm/ID 3 and 4 gives gm/gds -28 % and Cdd -12 % over
150 mV past VDSAT).

The grid steps by 50 mV from the lowest VDS a design uses to 0.6 V on SKY130 and 0.5 V on
SG13G2 (25 mV between 0.075 and 0.1 V), and by 0.15 to 0.4 V above. In the operating points
that `lubgm size` solves, the lowest VDS is 0.217 V on SKY130 and 0.084 V on SG13G2, and the
highest 1.60 V and 0.93 V. The grid ends at 1.6 V on SKY130 and at the 1.2 V supply on SG13G2.
Each table grew about 4.3 times, to 389 to 630 kB.

## 3. Columns

Voltages, currents and capacitances are magnitudes, so PMOS rows read like NMOS rows. The
table below lists the columns.

| column | unit | meaning |
|---|---|---|
| L, VSB, VDS | um, V, V | the grid point |
| gm/ID | 1/V | the resampling variable |
| ID/W | uA/um | drain current per width |
| gm/gds | 1 | intrinsic gain |
| fT | GHz | gm / (2 pi Cgg) |
| VGS, VTH, VDSAT | V | gate-source voltage, the model's threshold and saturation voltage |
| Cgg/W | fF/um | the model's cgg plus the gate overlaps (cgso, cgdo and cgbo on SKY130, cgsol and cgdol on SG13G2) |
| Cdd/W | fF/um | the model's intrinsic cdd plus the drain overlap and the drain junction (capbd on SKY130, cjd on SG13G2) |
| gmb/gm | 1 | body effect |

Both models report their intrinsic cdd near zero in saturation (about 0.2 fF for 20 um), and
both leave the overlap out of cgg, so the two capacitance columns add them.

The noise side table (DEVICE.noise.tsv) holds, for each L at the reference VDS and VSB = 0, the
points gm/ID = 6, 10, 14 and 18. A second ngspice process per table, started once the main
table is written since it takes its bias from it, holds a separate instance per point at the
VGS of the main table. Its `.noise` runs give the gate-referred noise density at 1 kHz and 1 MHz scaled to
W = 1 um (divide by the square root of W in um), and gamma = Sid / (4 kT gm) at 100 MHz. At
short L the flicker noise still counts at 100 MHz, so gamma there is above its thermal value.

## 4. Lookup

`bin/lubgm lookup --kit K --corner C --device D --l L --gmid G [--vds V] [--vsb V]` prints
every column at one point. L must be a grid value: linear interpolation between lengths puts
ID/W and gm/gds 10 to 15 % off, so any other L exits with status 2 and names its neighbours.
VDS and VSB are interpolated linearly inside the grid and never extrapolated. Within each
(L, VSB, VDS) the columns are interpolated linearly in gm/ID, ID/W linearly in its logarithm.
A gm/ID outside the range that all four surrounding (VDS, VSB) points reach exits with status
2 and names that range. VDS defaults to the reference VDS of the kit and VSB to 0. A missing,
truncated or garbled table, an unknown kit, corner or device, and a VDS or VSB outside the grid
also exit with status 2. So does a table whose L, VDS or VSB grid does not rise, whose rows
leave the order of the grids (by L, then VSB, then VDS, each rising) or whose rows hold a value
off the grid, and the message names the row. An example at tt follows.

    $ bin/lubgm lookup --kit sky130 --corner tt --device nfet_01v8 --l 1 --gmid 10
    # nfet_01v8, tt, L 1 um, gm/ID 10 1/V, VDS 0.6 V, VSB 0 V
    ID/W    = 4.4265     uA/um
    gm/gds  = 123.83     1
    fT      = 1.1722     GHz
    VGS     = 0.77025    V
    ...

`bin/lubgm chart` draws gm/gds, fT and ID/W against gm/ID for a table, one curve per L, with
gnuplot (`make chart` for every table, into build/KIT/chart/CORNER/).

## 5. Check against a fresh operating point

`bin/lubgm check-lut --kit K --corner C` (`make check-lut` for all six) takes the points of
tests/cases/check_lut_points.txt. Each line names the corner it is checked at, or * for every
corner. The file holds three groups of points:

- Four points per device at every corner, each at a grid L, with gm/ID, VDS and VSB chosen
  between the values of the earlier three-value grid (section 2.1). Some of them now fall on
  the denser grid.
- One probe of the low side of the knee at every corner, sg13_lv_nmos at L 2 um, gm/ID 14
  (the SG13G2 folding sink) and VDS 0.175 V, about 25 mV past VDSAT.
- Seven points per design and corner where the devices of fc_ota sit, at the gm/ID, VDS, VSB
  and drain current of a `.op` of the schematic at that corner (the operating point of the
  ac testbench). They are the PMOS sources M7 and MT1, the PMOS cascodes M9 and MT2, the
  folding sink M3, the boosted cascode M5 and the CMFB pair device MC1.
  tests/cases/review/vds_grid/design_points.tcl wrote them on 2026-12-22 from the sizes of
  that day. On SKY130 the VSB of M5 (0.601 to 0.624 V) is held at the top of the grid,
  0.6 V, as `lubgm size` holds it.

Points are named p1, p2 ... over all lines of a kit. For each point the lookup gives ID/W for a
target current and so a width, which is rounded to an even number of 5 um fingers (an even
count keeps the drain area per width of the table). A fresh ngspice `.op` then biases that
device at the looked-up VGS, VDS and VSB, and the table below gives the quantities it
compares with the table.

| quantity | tolerance | reason |
|---|---|---|
| ID | 10 % | the current at the looked-up VGS |
| gm/ID | 5 % | sets gm, so the UGB, which the prediction must hold within 25 % |
| gm/gds | 10 % | about 0.8 dB of gain per device, against the 3 dB of the prediction |
| fT | 10 % | the non-dominant poles |
| Cdd | 10 % | the folding-node and output capacitance |

Misses are printed as a list and stand in signoff/pending as rows
`lubgm:check-lut:KIT:CORNER:DEVICE:POINT:QUANTITY` with both figures. A miss that is not listed,
and a listed row that passes, make check-lut exit with status 1.

With the three-value VDS grid, the run of 2026-12-22 missed 18 times (section 2.1). The run of
2026-12-22 with the grid of section 2.1 (23 points per corner on SKY130, 16 on SG13G2) misses
three times, all on the knee probe and in Cdd, as the table below gives.

| kit | point | quantity | table | fresh .op | error |
|---|---|---|---|---|---|
| ihp-sg13g2 | p9, sg13_lv_nmos, L 2, gm/ID 14, VDS 0.175, VSB 0 | Cdd at tt, ss, ff | 61.49, 69.85, 62.00 fF | 52.74, 59.98, 52.94 fF | -14.2, -14.1, -14.6 % |

Every design point passes on all five quantities at its corner. The largest error that passes
is -9.6 % in gm/gds of sg13_lv_pmos at L 2 um, gm/ID 6.5, VDS 0.225 V and VSB 0.2 V (p8 at
ff), a point below its VDSAT of about 0.26 V. tests/lut.test looks up four more points between
grid values at tt through the same code, on both sides of the knee. They are sg13_lv_pmos at
L 1.5 um and gm/ID 22 with VDS 0.125 and 0.175 V (10 and 59 mV past VDSAT), and pfet_01v8 at
L 1 um and gm/ID 10 with VDS 0.175 and 0.225 V (12 and 55 mV past VDSAT). All four pass on
all five quantities.

## 6. Hand calculations and second simulations

The table figures that no later testbench simulates again are compared at one point each
(tests/lut_hand.test, run by `make test`). The point is the sky130 tt nfet_01v8 row at L = 1 um,
VDS = 0.6 V, VSB = 0 and gm/ID = 10, so no interpolation enters. The table below gives the
comparisons.

| figure | compared with | result (run of 2026-12-22) | limit |
|---|---|---|---|
| fT | gm / (2 pi (cgg + cgso + cgdo + cgbo)) of a fresh `.op` at the row's VGS | 0.0 % apart | 3 % |
| fT | the frequency at which the AC drain current equals the AC gate current, same bias | table 5.9 % below | 10 % |
| Cdd | cgdo W plus the drain junction from the kit's cjd, mjd, pbd, cjswd, cjswgd and their grading coefficients, at AD = 2.9 um2, PD = 21.16 um and VDB = 0.6 V | table 2.7 % above | 5 % |
| gamma | Sid / (4 kT gm) reported by the sg13_lv_nmos model at the noise table's point (L = 1 um, gm/ID = 10), with its flicker part at 100 MHz | 0.1 % apart | 5 % |

The same test file doubles ID/W, Cdd/W, fT and gm/gds in turn in a copy of the ihp-sg13g2 tt
sg13_lv_nmos table and runs check-lut on it: each doubled column gives unlisted misses and
exit status 1.
