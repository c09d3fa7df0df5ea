====================
Design review table
====================

The table below holds one row for each finding of the first design review (rows O, L and B,
one round of three passes) and for each case of the second review (rows Case 1 and Case 2),
one row for a finding of the project's own check of its tables (Case 3), and rows for
findings N1 to N4 of later review rounds. Each row names
the test or run of this project that covers it, or the step that will.

Severity is high where the failing case would let a wrong figure or a dead circuit pass
sign-off, medium where it gives a wrong prediction or a failure that is seen, and low where it
concerns budgets or the order of work. A test is a tcltest case under tests/ run by
``make test``. A run is a command whose output shows the point. A step not built yet is marked
pending, with the row of signoff/pending in parentheses.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - O1
     - Both kits wrote the same netlist path, so a parallel run could simulate one design
       with the other kit's devices.
     - high
     - The kit is part of every built path (build/KIT/...).
     - Tests ``devices-only-sky130`` and ``devices-only-ihp-sg13g2`` (tests/netlist.test):
       each kit's fc_ota netlist under build/KIT/netlist names only that kit's devices.
   * - O2
     - xschem wrote the top level as a comment and took the port order from pin placement,
       so a bench could wire the wrong pins.
     - high
     - ``make netlist`` runs xschem with ``top_is_subckt`` and the symbol beside the
       schematic.
     - Tests ``subckt-KIT-fc_ota`` and ``subckt-KIT-fc_inpair`` compare the .subckt line of
       each kit with the pin table, and ``same-subckt-fc_ota`` and ``same-subckt-fc_inpair``
       hold the two kits' .subckt lines equal (tests/netlist.test).
   * - O3
     - The sense node VCMS has no DC path, so a transient started from a fallback operating
       point that made up its voltage.
     - high
     - 1 G-ohm ties from each output to VCMS in every bench, warm-up clock cycles before any
       measure, and vcm_err_mv printed at the step.
     - Tests ``ac-bench-ties`` and ``ac-fc-ota-no-singular`` (the ac bench at tt gives no
       singular-matrix warning). The step bench (benches/step.sp) starts from an operating
       point with the ties and the amplifier in feedback, opens both, runs five warm-up
       periods and prints vcm_err_mv. Its logs at tt, ss and ff in the ``signoff run`` of
       2026-12-22 hold no singular-matrix warning (*fc_ota on SKY130*, section 7.1).
   * - O4
     - The whole common-mode loop lay inside the cell, with no pin pair for a loop probe.
     - medium
     - Separate pins VCMS and VCMC. Every bench but ``cmfb`` wires them together.
     - Tests ``subckt-*`` (pin table) and ``ac-bench-ties``. benches/cmfb.sp probes between
       the two pins with PHI1 closed and prints pm_deg at every corner (56.26 deg at tt in
       the ``signoff run`` of 2026-12-23, *fc_ota on SKY130*, sections 5 and 7.4). With PHI2
       closed the margin is under the 45 deg stretch row, a phase the bench does not run
       (pending, lubgm:stretch:sky130:cmfb_phase_margin). tests/cmfb_hand.test checks it
       against a hand estimate and a loop of known gain.
   * - O5
     - The models' own drain capacitance is near zero, so the predicted second pole and
       phase margin come out optimistic.
     - medium
     - Cdd in the tables is the intrinsic cdd plus the drain overlap and the drain
       junction at the layout's AD and PD, and check-lut compares it with a fresh operating
       point.
     - Test ``cdd-hand`` (tests/lut_hand.test): the table's Cdd of nfet_01v8 at one row
       against cgdo plus the junction from the kit's parameters, 2.7 % apart. Test
       ``cdd-not-intrinsic``. ``make check-lut`` compares Cdd at 24 points per corner.
   * - O6
     - Swing was read as the range within 6 dB of the peak gain, not where the gain still
       meets its row.
     - high
     - Swing is the output range over which the DC gain stays at or above 66 dB.
     - benches/swing.sp steps the output and measures the loop gain at 1 Hz at each point;
       tests/swing_hand.test checks its edge finding on fixture curves in both orders and
       the edges against the VDSAT room (*fc_ota on SKY130*, section 7.5).
   * - O7
     - fc_ota_sg13g2 and both Miller designs have no layout in this release, so their rows
       stay open.
     - low
     - None in the circuits. Their layouts come after the SKY130 fc_ota layout, its views
       and the Miller designs, and no release is made before them.
     - Rows of signoff/pending for each of these designs and layouts.
   * - O8
     - ``lubgm prove`` ran the benches with its own model header beside ``signoff sim``, so
       two runners could disagree.
     - medium
     - ``lubgm prove`` calls ``signoff sim CONFIG ac --corner C --schematic`` and reads the
       values.csv that run leaves. It has no model header or bench runner of its own.
     - Test ``signoff-tt`` (tests/prove.test) runs it against signoff, and the cases of
       tests/prove.test give it a missing, garbled or short values.csv, which must fail.
   * - L1
     - Settling read against the output at the end of a short phi2 hides a slow doublet of
       the boosters.
     - high
     - The step's phi2 lasts 1.088 us, settle_ns is counted against the value the step must
       reach (the output held before it plus 0.5 V), not the run's end value, and
       err_30ns_mv is printed as well.
     - benches/step.sp at tt, ss and ff; tests/step_hand.test sets settle_ns beside a
       single-pole estimate from the ac figures, and tests/step_tail.test runs the bench on a
       behavioural amplifier with and without a pole-zero doublet near 5 MHz: 13.9 ns
       without, 47.9 ns with it.
   * - L2
     - Interpolation between grid lengths puts ID/W and gm/gds 10 to 15 % off.
     - medium
     - The lookup takes only lengths on the grid and names the neighbours of any other.
     - Test ``off-grid-l`` (tests/lut.test): L = 0.6 um exits 2 naming 0.5 and 0.75 um.
       check-lut uses grid lengths; its 24 points off any design hold gm/ID, VDS and VSB
       between the values of the three-value grid of before 2026-12-22.
   * - L3
     - The halved input-pair width was aimed at gain and UGB rows that it cannot fail.
     - medium
     - ``lubgm size`` prints the figures it predicts under each planted fault at tt, ss and
       ff, and each ``[[fault]]`` entry aims at a row predicted to fall. An uncaught fault is
       a listed miss.
     - The fault predictions of ``lubgm size --kit sky130 --topology fc`` beside the
       ``faults`` check of ``signoff run signoff/fc_ota_sky130.toml``. Gain enhancement
       removed is caught by dc_gain on both kits. Input pair W halved leaves the ac rows met
       on both kits and stays listed (fc_ota_sky130:faults:input_pair_w_halved,
       fc_ota_sg13g2:faults:input_pair_w_halved). The entry input_pair_w_halved_settling
       catches it by settling on SKY130 and misses on SG13G2 (29.8 ns at worst, listed), as
       *fc_ota on SG13G2*, section 8, gives.
   * - L4
     - SG13G2 thresholds rise 75 to 86 mV at ss and -40 C, which tables at 27 C do not hold.
     - low
     - Binding corners are at 27 C. Temperature tables come with the PVT stretch work.
     - pending (temperature tables)
   * - B1
     - Full tables would take hundreds of MB and hours of noise runs.
     - low
     - A dense sweep kept in build/, resampled tables committed, noise from a small separate
       table, and the whole set rebuilt in CI.
     - ``make lut`` in .ci/run rebuilds all 18 tables and their noise tables, and two
       ``[[rebuilt]]`` entries of signoff/fc_ota_sky130.toml hold them equal to the
       committed ones (2.2 MB for the 36 files).
   * - B2
     - trnoise does not repeat under any seed, and a fit on the transistor-level amplifier
       costs minutes a run.
     - medium
     - ktc runs on the switched network with an E-source amplifier, N of at least 800, and a
       tolerance from sqrt(2/N) at six sigma or more.
     - pending (ktc bench)
   * - B3
     - The simulation count came near the CI hour.
     - low
     - Each ``signoff run`` prints the time of each check, and .ci/run the time of each
       step.
     - The CI log of .ci/run (step times and total).
   * - B4
     - Work units bundled the whole layout, or five benches and five faults, into one.
     - low
     - Units of about three hours, each ending in one whole ``signoff run``.
     - Order of work (no test).
   * - B5
     - An unboosted NMOS side on SG13G2 caps the gain near 48 dB.
     - medium
     - The NMOS cascodes are boosted on SG13G2, and the SG13G2 study comes early with its
       attempts recorded.
     - The study (*fc_ota on SG13G2: studies*, sections 2 to 5) and ``signoff run
       signoff/fc_ota_sg13g2.toml`` of 2026-12-22, in which the SG13G2 schematic reaches
       76.56 to 76.91 dB at tt, ss and ff (*fc_ota on SG13G2*, section 5).
   * - Case 1
     - The 1 G-ohm ties set VCMS in every bench, so a refresh that never connects C2 to VCMS
       passes every row and fails only on silicon.
     - high
     - The CMFB switches are lvt transmission gates with clock inverters in the block. The
       step bench lifts the ties after the operating point, moves VCMS by 0.2 V and prints
       no settling figure unless the warm-up clocks bring the output common mode within
       50 mV of VCM.
     - Run tests/cases/review/cmfb_refresh.sp (tt, 2026-12-22, *fc_ota on SKY130: studies*,
       section 6). The refresh brings the output common mode
       within 50 mV of VCM in three periods, and with the clocks held it stays about 0.2 V
       off. The step bench carries the rule in both signs at every corner, and the
       ``[[fault]]`` entry cmfb_clocks_held, which holds the block's CMFB clocks, is caught
       by it (*fc_ota on SKY130*, sections 7.1 and 8).
   * - Case 2
     - No common-mode levels were set, so sizing, benches and the integrators could each
       assume their own.
     - high
     - VCM and VCM_IN per kit in specs/integrator.tcl, written for the benches by
       ``bin/lubgm levels``.
     - Run tests/cases/review/levels_op.sp at tt, ss and ff (2026-12-22, *fc_ota on SKY130:
       studies*, section 3). Both ranges hold VCM and VCM_IN at each corner. ``lubgm size`` prints
       both ranges and the saturation margins at tt, ss and ff and exits 2, writing nothing,
       when one falls short (tests ``size-room-just-inside`` and ``size-room-just-past`` in
       tests/size.test). The SG13G2 levels (VCM 0.66 V, VCM_IN 0.14 V) come from the study
       *fc_ota on SG13G2: studies*, sections 6 and 7, whose deck
       tests/cases/review/fc_sg13_levels_op.sp checks its ranges at tt, ss and ff within
       8 mV. ``lubgm size --kit ihp-sg13g2`` checks the same
       ranges (tests ``size-sg13g2-gain-inside`` and ``size-sg13g2-gain-past``).
   * - Case 3
     - With three VDS values per table, a lookup between two of them near the saturation edge
       missed a fresh ``.op`` by up to 38 % in gm/gds and 28 % in Cdd (18 check-lut misses),
       and the cascodes and sources of both fc_ota designs sit within a few VDSAT of that
       edge.
     - medium
     - A VDS grid of 13 values per PDK, in 50 mV steps from the lowest VDS a design uses up
       to 0.6 V (SKY130) and 0.5 V (SG13G2) and coarser above. The interpolation stays
       linear, as the logarithmic form put gm/gds 11 to 21 % high where the designs sit
       (*gm/ID tables: characterisation, lookup and check*, section 2.1). Lookups refuse a
       table whose grids do not rise or whose rows leave the order of the grids.
     - ``make check-lut`` (run of 2026-12-22) misses at none of the 24 earlier points and
       none of the 21 points per PDK where the devices of each design sit (a ``.op`` at tt,
       ss and ff). It gives three listed misses in Cdd at a probe of the low side of the
       knee. Tests ``knee-sg13g2-low``,
       ``knee-sg13g2-high``, ``knee-sky130-low``, ``knee-sky130-high``,
       ``table-vds-out-of-order``, ``table-vds-grid-falls`` and ``table-vds-off-grid``
       (tests/lut.test).
   * - N3
     - The step bench printed no ``settle_ns`` for a sign whose warm-up failed or whose end
       error lay outside the 0.5 mV band, and the settling row judges only what is printed,
       so a run with one sign 70.8 mV off after warm-up read as met from the other sign.
     - high
     - The step bench prints ``settle_ns`` for both signs in every run, set to the phi2
       length (1088 ns) where a sign fails its warm-up or ends outside the band, and prints
       ``final_err_mv`` for both signs. The warm-up rule (output common mode within 50 mV of
       VCM after five periods) is unchanged.
     - Tests ``one-sign-clipped``, ``one-sign-worst``, ``clip-inside-band`` and
       ``final-error-printed`` (tests/step_tail.test, a behavioural amplifier clipped 0.6 mV
       and 0.3 mV short of the rising target). Faults ``step_one_sign_off`` of both signoff
       configurations (the falling step's input 1 mV too large) must fail the settling row.
   * - N1
     - Rounding the widths of a matched group to a layout unit broke its current ratios: a
       unit of two 5 um fingers moved MB0 to MB2 from 15 to 20 um and MGL5/6 from 7.5 to
       10 um, so M7, M8 and MT1 lost 25 % of their current, and rounding MC5 doubled the
       CMFB error.
     - high
     - ``lubgm size`` draws each matched group (IBIAS mirrors, NMOS bias, CMFB loads, folding
       sinks with MC5, the cascode bias diode) in whole units of one unit, picked so that every
       current ratio stays within 1 % of the one the sizing wanted, and exits 2 writing
       nothing when no unit of 1 to 32 does. Every prediction, sizes.tcl and the schematics
       come from the rounded widths. The input pair keeps an even unit count with equal
       centroids, and the W-halved fault halves the finger width.
     - Tests ``units-ratio-just-inside``, ``units-ratio-just-past``,
       ``units-worst-names-b-first``, ``units-worst-names-b-last``,
       ``units-worst-either-order``, ``units-fewest-first``, ``units-fitted-reference``,
       ``units-refused-run``, ``pair-pattern-odd``, ``pair-w-halved``, ``units-sizes-sky130``
       and ``units-sizes-ihp-sg13g2`` (tests/size.test). Both designs were sized again with
       units (run of 2026-12-23).
   * - N2
     - A sizing fault never reached the layout: fault builds ran only ``make netlist`` and kept
       the clean build/, and a generator error (nf 3) left Magic exiting 0 with the clean .mag
       in place, as Magic returns 0 after a Tcl error in its script.
     - high
     - ``make layout`` deletes build/sky130/layout and build/sky130/gds first. layout/run.tcl
       runs fc_inpair.tcl inside ``catch`` and calls ``exit 1`` on its error, and fc_ota.tcl
       catches its own, so either error fails the target. The generator refuses a unit count
       that its mirrored pattern cannot place. The three sizing faults of the SKY130
       configuration build with ``make netlist layout COMMIT=1``, and the top cell leaves out
       the route of a net that a fault removes (G6 without gain enhancement). Each generator
       prints the centroid of every matched device from its placed units. The configuration's
       layout is empty, so no extracted netlist shows a fault (pending,
       lubgm:layout:fc_ota_sky130).
     - Tests ``refuses-sink_pair_m4_short``, ``refuses-sink_pair_m3_short``,
       ``refuses-tail_source_even``, ``refuses-mirror_end_odd``, ``refuses-cascode_missing``,
       ``refuses-source_unit_garbled``, ``refuses-inpair-units-odd``, ``layout-runs`` and the
       ``centroid-`` and ``axis-`` cases (tests/layout_groups.test), and
       ``draws-gain-enhancement-removed`` (tests/layout_top.test).
   * - N4
     - The CMFB margin and cmfb_error were given as met where each holds in one clock phase.
     - low
     - The design note and pending name the phase; no circuit change.
     - Pending rows lubgm:stretch:sky130:cmfb_phase_margin and cmfb_error_phi1.
