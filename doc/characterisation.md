# gm/ID tables: characterisation, lookup and check

## 1. The tables

lubgm sizes every transistor from stored gm/ID tables, one per kit, corner and device. There
are 18 tables, each with a small noise side table, under tests/cases/lut/KIT/CORNER/:

| kit | devices | corners | model lines |
|---|---|---|---|
| sky130 | nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt | tt, ss, ff | `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER`, with the kit's ngspice start file (`set ngbehavior=hsa`) as .spiceinit |
| ihp-sg13g2 | sg13_lv_nmos, sg13_lv_pmos | tt, ss, ff | `.lib cornerMOSlv.lib mos_CORNER`, with the kit's .spiceinit and PDK=ihp-sg13g2 |

All tables are at 27 C. They are written by `bin/lubgm char` (lib/lubgm/char.tcl) and say so
in their header, which also names the kit, corner, model line, device, reference geometry and
grid. The 18 tables take 2,249,357 bytes (the largest 145,431 bytes) and the noise tables
43,774 bytes. A rerun writes the same bytes. `make lut` rebuilds the whole set into
build/lut/ in 32 s on this 8-core machine (run of 2026-12-22, after gm/ID = 3 joined the
grid for the cascode-bias diode of fc_ota, which runs at about 3.4); .ci/run prints the time it
takes there, and two `[[rebuilt]]` entries in signoff/fc_ota_sky130.toml hold the committed
set equal to the rebuilt one.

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
| sky130 (pfet_01v8_lvt from 0.35 um) | 0.15 0.18 0.25 0.35 0.5 0.75 1 1.5 2 4 | 0.3 0.6 1.2 | 0 0.6 |
| ihp-sg13g2 | 0.13 0.18 0.25 0.35 0.5 0.75 1 1.5 2 4 | 0.15 0.3 0.7 | 0 0.4 |

Each sweep is resampled at gm/ID = 3, 4, 5 ... 1/V on the strong-inversion branch: from the
top of the VGS sweep down to the first maximum of gm/ID, where gm/ID falls monotonically as
VGS rises. Quantities are interpolated linearly in VGS between the two sweep points around
each gm/ID. Rows stop at the last whole gm/ID below that maximum.

The SKY130 pfet_01v8 model shows a second, lower maximum of gm/ID near threshold at some
lengths. The branch then ends there, so at tt, VDS = 0.6 V and VSB = 0 the table of
pfet_01v8 reaches gm/ID = 15 at L = 0.15 and 0.18 um and 17 at L = 1.5, 2 and 4 um, against
29 to 30 at the other lengths. The other devices reach 24 to 33.

## 3. Columns

Voltages, currents and capacitances are magnitudes, so PMOS rows read like NMOS rows. The
columns are:

| column | unit | meaning |
|---|---|---|
| L, VSB, VDS | um, V, V | the grid point |
| gm/ID | 1/V | the resampling variable |
| ID/W | uA/um | drain current per width |
| gm/gds | 1 | intrinsic gain |
| fT | GHz | gm / (2 pi Cgg) |
| VGS, VTH, VDSAT | V | gate-source voltage, the model's threshold and saturation voltage |
| Cgg/W | fF/um | the model's cgg plus the gate overlaps (cgso, cgdo, cgbo on SKY130; cgsol, cgdol on SG13G2) |
| Cdd/W | fF/um | the model's intrinsic cdd plus the drain overlap and the drain junction (capbd on SKY130, cjd on SG13G2) |
| gmb/gm | 1 | body effect |

Both models report their intrinsic cdd near zero in saturation (about 0.2 fF for 20 um), and
both leave the overlap out of cgg, so the two capacitance columns add them.

The noise side table (DEVICE.noise.tsv) holds, for each L at the middle VDS and VSB = 0, the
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
2 and names that range. A missing, truncated or garbled table, an unknown kit, corner or
device, and a VDS or VSB outside the grid also exit with status 2. Example, at tt:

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
tests/cases/check_lut_points.txt: four per device, each at a grid L and with gm/ID, VDS and VSB
between grid values. For each point the lookup gives ID/W for a target current, so a width,
which is rounded to an even number of 5 um fingers (an even count keeps the drain area per
width of the table). A fresh ngspice `.op` then biases that device at the looked-up VGS, VDS
and VSB, and compares with the table:

| quantity | tolerance | reason |
|---|---|---|
| ID | 10 % | the current at the looked-up VGS |
| gm/ID | 5 % | sets gm, so the UGB, which the prediction must hold within 25 % |
| gm/gds | 10 % | about 0.8 dB of gain per device, against the 3 dB of the prediction |
| fT | 10 % | the non-dominant poles |
| Cdd | 10 % | the folding-node and output capacitance |

Misses are printed as a list and stand in signoff/pending as rows
`lubgm:check-lut:KIT:CORNER:DEVICE:POINT:QUANTITY` with both figures. A miss that is not listed,
and a listed row that passes, make check-lut exit with status 1. In the run of 2026-12-22
every point passed on ID, gm/ID and fT but these:

| kit | point | quantity | table | fresh .op (tt) | corners |
|---|---|---|---|---|---|
| sky130 | nfet_01v8, L 1, gm/ID 6.5, VDS 0.45, VSB 0 | Cdd | 16.25 fF | 13.04 fF (-19.7 %) | tt, ss, ff |
| sky130 | pfet_01v8_lvt, L 2, gm/ID 5.5, VDS 0.9, VSB 0.3 | gm/gds | 115 | 138.6 (+20.5 %) | tt, ss, ff |
| ihp-sg13g2 | sg13_lv_nmos, L 2, gm/ID 6.5, VDS 0.5, VSB 0.2 | gm/gds, Cdd | 29.17, 8.65 fF | 32.41, 7.13 fF | tt, ss, ff |
| ihp-sg13g2 | sg13_lv_pmos, L 2, gm/ID 6.5, VDS 0.225, VSB 0.2 | gm/gds, Cdd | 14.15, 140.5 fF | 8.78, 101.1 fF | tt, ss, ff |

All misses are at gm/ID of 5.5 to 6.5, where VDSAT is 0.25 to 0.35 V, and at a VDS between a
grid value near or below the saturation edge and the next. There gm/gds and Cdd change fast
with VDS, and the straight line between three VDS values does not follow them. A device sized
in strong inversion should therefore sit at a VDS well above its VDSAT, or its gm/gds and Cdd
should be taken from a simulation.

## 6. Hand calculations and second simulations

The table figures that no later bench simulates again are compared at one point each
(tests/lut_hand.test, run by `make test`). The point is the sky130 tt nfet_01v8 row at L = 1 um,
VDS = 0.6 V, VSB = 0, gm/ID = 10, so no interpolation enters.

| figure | compared with | result (run of 2026-12-22) | limit |
|---|---|---|---|
| fT | gm / (2 pi (cgg + cgso + cgdo + cgbo)) of a fresh `.op` at the row's VGS | 0.0 % apart | 3 % |
| fT | the frequency at which the AC drain current equals the AC gate current, same bias | table 5.9 % below | 10 % |
| Cdd | cgdo W plus the drain junction from the kit's cjd, mjd, pbd, cjswd, cjswgd and their grading coefficients, at AD = 2.9 um2, PD = 21.16 um and VDB = 0.6 V | table 2.7 % above | 5 % |
| gamma | Sid / (4 kT gm) reported by the sg13_lv_nmos model at the noise table's point (L = 1 um, gm/ID = 10), with its flicker part at 100 MHz | 0.1 % apart | 5 % |

The same test file doubles ID/W, Cdd/W, fT and gm/gds in turn in a copy of the ihp-sg13g2 tt
sg13_lv_nmos table and runs check-lut on it: each doubled column gives unlisted misses and
exit status 1.
