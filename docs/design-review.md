# Design review table

One row per finding of the plan's design review (*lubgm: design review of the plan*, one
round) and per case of the second review of the plan, naming the test or run in this
project that covers it, or the step of the plan that will. "Run" means a command whose
output shows the point; "test" means a tcltest case in tests/ run by `make test`.

## Plan review, first round

| ID | finding | covered by | state |
|---|---|---|---|
| O1 | both kits wrote the same netlist | every built path is build/KIT/... (Makefile); test `sky130-devices-only` (tests/netlist.test): the SKY130 fc_ota netlist names only sky130_fd_pr devices | SKY130 covered; the SG13G2 half of the test comes with fc_ota_sg13g2 (pending) |
| O2 | xschem wrote no subcircuit | `make netlist` runs xschem with `top_is_subckt` and the .sym beside the .sch; tests `subckt-fc_ota`, `subckt-fc_inpair` compare the .subckt line with the pin table | SKY130 covered; SG13G2 pending |
| O3 | transient benches started from a made-up state | the ac bench's 1 G-ohm ties (test `ac-bench-ties`); test `ac-fc-ota-no-singular`: the ac run of the built netlist at tt has no singular-matrix warning | ac covered; the `step` bench's log and its warm-up cycles come with `step` (pending) |
| O4 | the CMFB loop had nowhere for its probe | pins VCMS and VCMC (the pin table, tests `subckt-*`); the ac bench wires them together (test `ac-bench-ties`) | the `cmfb` bench that probes between them is pending |
| O5 | drain capacitance near zero | Cdd = cgdo + junction in the tables, checked by check-lut | pending (characterisation, issue 3) |
| O6 | swing measured against the wrong bound | the `swing` bench measures the range where gain stays >= 66 dB | pending (swing bench) |
| O7 | designs without layout block the release | signoff/pending rows for fc_ota_sg13g2 and both Millers | listed |
| O8 | a second bench runner | `make ac` runs `signoff sim ... --schematic`; `lubgm prove` will read its values.csv | prove pending |
| L1 | settling judged against its own end value | the `step` bench with a phi2 of at least 1 us and err_30ns_mv | pending (step bench) |
| L2 | linear interpolation in L | lookup refuses an L off the grid | pending (lookup, issue 3) |
| L3 | the input-pair fault aimed at rows it cannot fail | `lubgm size` predicts each fault | pending (sizing, faults) |
| L4 | SG13G2 cold corner | binding corners at 27 C; temperature tables later | pending |
| B1 | tables too large and slow | dense sweep in build/, resampled committed tables, `[[rebuilt]]` | pending (issue 3) |
| B2 | ktc could not repeat or fit | ktc on the switched network, N >= 800 | pending (ktc) |
| B3 | run count near the CI hour | .ci/run prints each step's time and the total | covered (CI log) |
| B4 | units too large | issues of about three hours, each ending in one whole `signoff run` | process |
| B5 | SG13G2 gain budget | NMOS cascodes boosted on SG13G2; the study records its attempts | pending (fc_ota_sg13g2) |

## Second review of the plan (cases read from the plan; simulated here where built)

| case | held for the plan? | covered by | state |
|---|---|---|---|
| 1 dead switched-capacitor CMFB passes every row | yes: with the 1 G-ohm ties at the operating point, the ac bench cannot tell a dead refresh | the CMFB switches are lvt transmission gates with in-block clock inverters (docs/fc_ota_sky130.md, "Common-mode feedback"); the `step` bench must lift the ties after the operating point, displace VCMS by 0.2 V and fail unless the warm-up clocks bring the output common mode within 50 mV of VCM | not built yet: row `lubgm:bench:step` in signoff/pending carries this rule |
| 2 no common-mode levels set | yes: benches took {vdd}-relative levels | VCM and VCM_IN per kit in specs/integrator.tcl; `bin/lubgm levels` writes them for the benches (build/sky130/netlist/levels.spice, included by signoff); the levels and the output and input ranges at tt are derived in docs/fc_ota_sky130.md, "Levels" | SKY130 at tt done; the check of both ranges at each corner inside `lubgm size` is pending (sizing), SG13G2 levels with fc_ota_sg13g2 |
