..
   ----------------------------------------------------------------------------
   design_review.rst   review findings and what covers them
   ----------------------------------------------------------------------------

Design Review
=============

This document holds every finding raised against the plan ("safesize architecture"), the
change that answers it, and the test or run that covers it. A finding whose part is not built
yet names the release in which it will be covered. Releases follow the cell table of the plan:
release 1 brings the support cells, the project's checker and the routed block, and release 2
brings the shifters' benches, sizing loop and Liberty. Changes to the plan are listed in
doc/plan_changes.rst.

1 Findings of the Plan's Review
-------------------------------

The design review of the plan ("Design review of the architecture") raised the findings R1 to
R11, listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - Three shifters on one paper deck at 0.4 V. The kit shifter does not switch, its failed
       delay measures void the whole run, and one input source sums three cells' currents.
     - One deck per shifter with its own sources, load and figure names. The kit deck has
       stretch rows and lists its delays in may_fail.
     - Five decks in benches/, each a [[bench]] entry with its own sources, load and figure
       names (datasheet section 14). Stretch rows without limits make ``signoff run`` in
       ``make test`` run every deck at tt and ss with VDDL = 0.4 V. The kit's bench prints its
       power but no delay or level there, since the kit shifter does not switch, and the other
       benches' runs stay whole. tests/test_bench_proof.py runs the kit's bench at 1.0 V, where
       it switches, as a non-inverting case.
   * - R2
     - high
     - An ideal source sinks node R's current for free, so the SCC looks fast and converts
       where a real 0.4 V gate would not.
     - A driven deck with the stated lvt driver for every shifter, driver_min_um, and the
       sizing loop on the driven deck. The specification's figures come from the driven
       deck (plan change 3.1).
     - The scc1 and dcvs1 benches drive A through the stated driver, and the rows are taken
       from them. tests/test_bench_proof.py compares each driven deck with its paper deck at
       tt and requires the edge that the driver slows to grow most: on lsup_scc_1 at 0.4 V,
       delay_rise_ns grows from 54.8 ns to 160.9 ns, because MN2 discharges R into the
       driver, while delay_fall_ns moves from 156.0 ns to 149.9 ns; on lsup_dcvs_1 at 0.6 V
       the fall grows from 22.30 ns to 22.93 ns and the rise from 6.45 ns to 6.69 ns
       (datasheet section 14.3). The SCC study runs every point through the driver and bisects
       the smallest driver at ss for its best points (section 15.7). The bench scc1_driver,
       dcvs1_driver and kit_lsbuf_driver bisect driver_min_um of every shifter at tt and ss
       on the extracted netlists (datasheet section 14.5).
   * - R3
     - high
     - A nine-step bisection that never simulates its ends reports a cell that fails
       everywhere as 1.0 V, and counts a simulator error as a result.
     - Both ends simulated first, steps decided by output levels, an error stops the search.
     - src/safesize/bisection.py, run by signoff as the benches scc1_vmin, dcvs1_vmin and
       kit_lsbuf_vmin and the three driver benches (datasheet section 14.5).
       tests/test_bisection.py runs the search on thresholds at 1.2 V, 0.6 V and 0.05 V and
       with an error at the fourth run, and the bench command on a stub simulator with the
       same thresholds, an error in its fourth run folder, an output held at 0 V and a garbled
       waveform. tests/test_bisection_proof.py compares vddl_min_v of the kit's shifter at tt
       with a 10 mV sweep, and driver_min_um of lsup_scc_1 at tt with ten widths
       (datasheet section 14.6).
   * - R4
     - high
     - Sizing workers share output paths and one fixed CDL, so one point's netlist overwrites
       another's and the size match fails.
     - A folder, a filled CDL and its own extraction paths for every point, with the
       netlist's hash stored.
     - Release 2: two points with different MN1 widths run at once, and a point whose CDL is
       2% off is refused.
   * - R5
     - high
     - A DCVS that converts 0.4 V needs about 31 um to 43 um of row, more than fits between
       taps 28 um apart.
     - A 52-site limit in every generator, a raised n-well line for wide pull-downs.
     - tests/test_template.py (52 sites accepted, 53 refused, a DCVS with 14 fingers a side
       refused) and signoff drc on lsup_dcvs_1 at 52 sites in ``make test``. The block with
       tapcell at the stated distance comes in release 1.
   * - R6
     - high
     - Points that do not switch give infinity, NaN or a failed measure read as 0 ns, and the
       loop picks the wrong best.
     - A graded penalty by level shortfall, the largest penalty for an error or time-out,
       pull-up lengths searched, and a non-zero exit when nothing converts at ss.
     - Release 2: unit tests of the objective for each case, in both orders.
   * - R7
     - high
     - The build wrote over the committed views, so [[rebuilt]] compared each file with
       itself.
     - Every step writes under build/, ``make views`` copies into lef/, and [[rebuilt]]
       compares the two.
     - signoff rebuilt in ``make test``, and the planted fault stale_view, which must fail
       rebuilt (signoff faults).
   * - R8
     - medium
     - A loop point with three cells and a bisection cost far more than 20 s.
     - One cell, one period a corner and static power from operating points in the loop
       bench.
     - Release 2: the loop prints its median time per point and stops past 20 s.
   * - R9
     - medium
     - Two cells each keeping poly 0.105 um from a shared edge meet at 0.21 um, and only kit
       rules are judged on pairs.
     - An edge clearance of half the relaxed spacing in the template. The checker judges
       pairs in every flip and the block.
     - The template keeps the clearance in every drawn cell, and signoff abutment passes on
       every pair in ``make test``. ``safesize check`` judges every cell alone and every
       abutted pair in twelve placements in ``make`` and ``make test`` (datasheet section 13).
       tests/test_check.py holds the pair gaps of each flip against hand sums and a width cut
       off at a cell side judged beside each neighbour. The planted dfm_edge (a tap 0.135 um
       from the edge) fails the checker on pairs only while drc, lvs and abutment pass
       (``make fault-proof`` and its [[fault]] entry). On the routed block, ``make block-check``
       in ``make test`` runs the checker on the block GDS whole, where cells meet at the offsets
       of the placement and the router's wiring and cuts are judged with them (no violation).
       The router works from the technology LEF of relaxed widths and spacings, with two-cut
       default vias and its single-cut pin vias doubled after routing (plan change 7.1,
       datasheet section 17.3). tests/test_techlef.py holds every via's cuts and margins
       against the rule table, and tests/test_block.py the doubling against stub checks. The
       planted block_single_cut (every pin via kept single) must fail ``make block-check``
       naming mcon.cuts in signoff's faults check, and it reports all 38 pins there.
   * - R10
     - medium
     - PDP in nW times ns labelled fJ, and an area from width times 4.08 um that is wrong for
       a double-height cell.
     - pdp_fj divides by 1000, and area is LEF width times LEF height.
     - tests/test_lef.py checks the area of tap_1 against the hand figure 0.92 um x 4.08 um. The PDP
       test and the kit shifter's 35.03 um2 come in release 2.
   * - R11
     - medium
     - A VDDL island can not fit below a VDDH well in the upper half. The flow's stock scripts
       buffer ports and remove buffers.
     - The island at the input end (now under a VDDH bridge, plan change 2.1). The block uses
       the project's own OpenROAD script.
     - signoff drc and lvs on lsup_dcvs_1 in ``make test``. The block is placed and routed by
       the project's own script (block/flow.tcl), which calls no stock script of the flow.
       ``python -m safesize.block report`` in ``make block`` compares the netlist written after
       routing (build/block/final.v) with the written one and fails on a lost, renamed or
       swapped cell, on a cell that the flow added other than tap_1 and fill_1, and on a row
       cell that the block does not use. tests/test_block.py holds each of these cases.

2 Cases of the Second Review
----------------------------

A second reading of the plan raised four cases. Each was taken through the shortest run that
shows it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Result
     - Answer
   * - S1
     - The locked levels are defined through a VDDL inverter, but the plan took them from the
       ideal-source deck and re-simulated the picked point there.
     - Not built yet: no bench exists.
     - The specification's figures and the re-simulation use the driven deck (plan changes
       3.1 and 3.4). Listed in signoff/pending as bench:driven_decks.
   * - S2
     - Liberty characterised without a driver gives finite SCC delays for drivers that can
       not switch it.
     - Not built yet: no Liberty exists.
     - Arcs through a driver, indexed by the transition at A, with max_transition on A from
       driver_min_um (plan change 5). Listed as views:driver_condition and
       block:input_drivers.
   * - S3
     - The DCVS can not meet its binding rows inside the width limit, and the plan accepted
       the shortfall.
     - Held. On the schematic, the first-cut lsup_dcvs_1 at 52 sites converts from 0.46 V at
       tt and 0.49 V at ss (a sweep with an ideal source, since replaced by ``make
       dcvs-forms``), and not at 0.4 V at either corner.
     - The exit is withdrawn (plan change 2.3). The DCVS form study judged 541 forms on the
       driven deck and found none that meets the rows at ss, within a row or wider.
       lsup_dcvs_1 is the drawn form with the lowest working VDDL at ss, and the rows stay in
       signoff/pending with the study's table as reason (datasheet sections 11.5 to 11.7).
   * - S4
     - The VDDL island cut the row's n-well, leaving a VDDH well served from one end or not
       at all.
     - Held. With the well cut up to the top edge, Magic reports LU.3 at (5.56, 3.035) in
       signoff drc of lsup_dcvs_1.
     - A VDDH bridge over the island keeps the row's well whole (plan change 2.1), and drc
       passes. The cut is kept as the planted fault dcvs_island_cut, which must fail drc.

3 Review of the Changed Plan
----------------------------

The design review of the changed plan had only the requirements, the plan and its changes.
It computed the template distances, simulated DCVS transients with several drivers, the device
currents and the stated driver's edges at A, and worked through the cases of Liberty and the
block. The findings are listed below with their answers.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 25 27

   * - Id
     - Severity
     - Failing case
     - Answer
     - Covered by
   * - D1
     - high
     - No release can be cut, because the dcvs1 rows stay pending and any pending row blocks
       every release.
     - Answered by the owner of the locked specification in section 3.1 of the plan (plan
       change 2.3). The rows bind and are never eased, and no release is cut while a row
       stands.
     - signoff/pending, the dcvs1 rows.
   * - D2
     - high
     - A DCVS large enough to convert 0.4 V at ss loads A so heavily that the stated
       4 um / 8 um driver does not swing it (A falls only to 0.24 V at ss).
     - Candidate DCVS forms are judged on the driven deck with the stated driver, so the load
       on A is part of the choice (plan change 2.3). In the form study the classic forms wider
       than a row reach 0.4122 V at ss with 20 or 30 pull-down fingers a side and get no
       better with 40, as the pull-down gates load A and AB.
     - ``make dcvs-forms`` (doc/dcvs_forms.csv), and the dcvs1 rows in signoff/pending.
   * - D3
     - high
     - The island left the top edge without VDDH well over the input end. Two DCVS cells in
       rows that share VPWR, offset by 8 or 9 sites, leave wells 1.06 um or 0.60 um apart.
     - Fixed. A VDDH bridge runs along the top edge over the island (plan change 2.1), so the
       row's well has no hole. The first site keeps the template well (E5).
     - signoff drc and abutment of lsup_dcvs_1, and the planted fault dcvs_island_cut.
   * - D4
     - medium
     - Swapped implants that stop 0.20 um short of the edge leave a 0.20 um sliver of the
       template implant.
     - No sliver was drawn, but the empty strip that replaced it fails across a rail (E2).
       tap_1 now keeps the template implant along its edges (plan change 1.2).
     - signoff drc and abutment of tap_1.
   * - D5
     - medium
     - An lvt PMOS at the top of the PMOS band faces an hvt PMOS across the shared VPWR edge
       at 0.55 um, under the 0.74 um that Magic requires.
     - pfet_01v8_lvt is drawn only in a VDDL island (plan change 1.3).
     - The generators of this release. A planted case comes with the checker in release 1.
   * - D6
     - medium
     - A threshold implant 0.20 um to 0.40 um from the edge was not carried, and could face a
       carried one 0.28 um away.
     - Superseded by E4: threshold implants are no longer carried at all.
     - tests/test_mos.py.
   * - D7
     - medium
     - With a driver in the bench, every slew column of a Liberty table is the same, delays
       include the driver's own, and driver_min_um is an attribute that timing analysis
       ignores.
     - Tables indexed by the transition at A and timed from A, and max_transition on A (plan
       change 5).
     - Release 2.
   * - D8
     - medium
     - The sizing loop did not search the pull-down lengths, and the planning point with a
       10 um hvt pull-up can not run at ss.
     - Pull-down lengths join the search, single hvt pull-ups under 0.55 um stay at 6.5 um
       or shorter, and every bound is simulated first (plan change 4).
     - Release 2.
   * - D9
     - low
     - The island height limits the input PMOS, and a small input inverter leaves AB short
       of its levels.
     - The island now holds a 0.80 um input PMOS. A larger input inverter belongs to the
       choice of the DCVS form. In the form study an inverter of two or three fingers lowers
       the VDDL by one bisection step in 9 of 99 pairs and in none with 11 pull-down fingers,
       so lsup_dcvs_1 keeps one finger.
     - ``make dcvs-forms`` (doc/dcvs_forms.csv, datasheet section 11.5).
   * - D10
     - low
     - A fill_1 one site wide has one mcon a rail.
     - Single-site cells draw met1 rails only (plan change 1.4).
     - fill_1 draws its met1 rails with no li1 rail and no mcon, and passes signoff drc, lvs,
       lef and abutment in ``make test``.
   * - D11
     - low
     - The driven deck counted the energy into A twice.
     - The driver has its own VDDL source, and the energy into A is not added again (plan
       change 3.2).
     - Release 2.
   * - D12
     - low
     - nsd.1, nsd.2, psd.1 and psd.2 were named with width and spacing swapped.
     - Fixed in tech/rules.csv (x.1 is the width, x.2 the spacing).
     - tests/test_rules.py loads the table.
   * - D13
     - low
     - Mirrored mcons clash unless the li1 rail is centred on the edge, and driver_min_um has
       no bracket.
     - The li1 rails and their mcons are centred on the edge. The bracket is 0.42 um to 64 um
       (plan change 3.3).
     - signoff abutment in ``make test``. The bracket comes in release 2.

4 Second Review of the Changed Plan
-----------------------------------

The plan, changed again after section 3, went to a second design review with the same
material. That review placed flat models of the template, the DCVS, tap_1 and fill_1 in rows
at every offset and flip and judged them with region checks, ran key cases through the kit's
KLayout deck and Magic, and simulated the device claims in ngspice. The findings are listed
below with their answers.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 25 27

   * - Id
     - Severity
     - Failing case
     - Answer
     - Covered by
   * - E1
     - high
     - The plan said that a swapped tap_1 patch reaches the implant line. A psdm patch below
       the line and an nsdm patch above it meet the neighbours' bands corner to corner at
       y = 2.56 um.
     - The plan now gives the patches of tap_1 (plan change 1.2): the psdm patch ends a full
       spacing under the line, and the nsdm patch joins the row's nsdm at it.
     - signoff drc and abutment of tap_1 in ``make test``.
   * - E2
     - high
     - Two tap_1 cells diagonal across a shared rail, two sites apart, leave the ordinary
       cells' psdm (or nsdm) touching corner to corner where both taps left the edge strip
       empty.
     - Fixed. tap_1 keeps the template implant 0.40 um high along its top and bottom edges.
       A placement of tap_1 cells two sites apart across VPWR and across VGND, judged once
       with the kit's KLayout deck by a placement script that is not kept, showed no error.
     - Offsets between rows are judged in the routed block (release 1). Listed in
       signoff/pending as block:row_offsets.
   * - E3
     - high
     - fill_1 drawn with rails and n-well only leaves implant holes that touch at corners.
     - fill_1 keeps the template implants (plan change 1.4).
     - signoff drc and abutment of fill_1 beside every cell in ``make test``.
   * - E4
     - high
     - Threshold implants carried to an edge meet those of a DCVS one row up, one site over,
       in necks of 0.06 um and gaps of 0.34 um.
     - Fixed. Threshold implants are never carried and keep 0.20 um from the top and bottom
       edges; the generator refuses a device that breaks this (plan change 1.2).
     - tests/test_mos.py. Placements of a DCVS over and under a DCVS, one and nine sites over,
       judged once with the kit's KLayout deck by the same script, showed no error.
   * - E5
     - high
     - The input end had no n-well under the bridge, so a neighbour's PMOS 0.15 um from the
       shared edge was enclosed by 0.15 um (Magic diff/tap.8).
     - Fixed. The first site at the input end keeps the template well (plan change 2.1).
     - signoff drc and abutment of lsup_dcvs_1 beside every cell of release 1. No cell of
       release 1 draws a PMOS nearer than 0.475 um to its side (inv_1, buf_2 and tie_1 start
       their PMOS there), so the case itself is not drawn yet.
   * - E6
     - medium
     - Two DCVS cells with facing input ends across a one-site fill_1 left a tooth of n-well
       0.46 um wide.
     - The first-site well makes the tooth 1.38 um wide, and 0.92 um with the input ends
       abutted.
     - Release 1, with fill_1, in the routed block.
   * - E7
     - medium
     - A driver on its own VDDL source could keep swinging 0.4 V while the bisection lowers
       the cell's VDDL.
     - Both sources take the same voltage in every run (plan change 3.2).
     - Release 2.
   * - E8
     - medium
     - The loop bench and the driven deck were not tied to one load, netlist kind and driver.
     - The loop bench takes them from the driven deck (plan change 3.4).
     - Release 2.
   * - E9
     - low
     - Liberty power could count the driver, and one ss max_transition landed in every corner.
     - Only the cell's own pins count, each corner has its own value, and the index stops at
       it (plan change 5).
     - Release 2.
   * - E10
     - low
     - The Pclm stop did not reproduce in the review's runs.
     - Those runs had ngspice's model check turned off (ng_nomodcheck). With the check
       on, as in this project's runs, ngspice 45 stops on W = 0.42 um and L = 7 um at ss. The
       condition is now stated (plan change 4).
     - The datasheet's device notes.
   * - E11
     - low
     - The driver length of the driver_min_um bisection was not stated.
     - 0.35 um for both devices, like the stated driver (plan change 3.3).
     - Release 2.
   * - E12
     - low
     - The island limits an input PMOS finger to 0.83 um, and a wider one takes fingers from
       the width budget.
     - Stated in plan change 2.1; the input inverter is sized with the DCVS form. The
       generator grows the island along x for an inverter of several fingers (datasheet
       section 11.4).
     - ``make dcvs-forms``, and tests/test_dcvs_layouts.py in ``make test``.
   * - E13
     - low
     - 28 um is not a whole number of sites.
     - tap_1 cells are placed 60 sites (27.60 um) apart (plan change 1.5).
     - Release 1, in the routed block.
   * - E14
     - low
     - Two of the DCVS forms that the plan offered break the 52-site limit or the
       single-height template.
     - The owner allows a multi-height form that meets both rows, under its own design review
       and no wider than the span free in every row it covers (plan change 2.3). The form
       study simulated 36 forms wider than a row, and none meets both rows at ss, so no
       multi-height form is drawn.
     - ``make dcvs-forms`` (doc/dcvs_forms.csv, datasheet section 11.7).

5 Review of the DCVS Decision
-----------------------------

The owner's answer on the DCVS rows (section 3.1 of the plan) comes with four findings, R12 to
R15, given in the section on the DCVS decision of "Design review of the architecture". Each is
listed below with the release in which it is covered.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R12
     - high
     - The kept 52-site DCVS fails 0.4 V at every corner, so its logic items, arcs, Liberty and
       driver_min_um fail too. With only the two level rows pending, the verdict is FAIL.
     - Every item that a DCVS fails at a corner where it does not convert is its own row of
       signoff/pending, with the DCVS form study as reason (plan change 2.3). The characteriser
       refuses an arc whose output misses the 10% levels.
     - Release 1: signoff/pending holds the logic items of lsup_dcvs_1 at tt and at ss, which
       fail in ``make test``, and rows for its arcs, Liberty and driver_min_um at each corner.
       Release 2: a characteriser test with a netlist that never flips, which must end in an
       error naming the arc.
   * - R13
     - high
     - A DCVS whose R node never leaves VDDH keeps Y low, so out_low_v passes while the cell
       never switches, and the sizing loop sees the same 1.62 V shortfall at every such point.
     - The level figures are printed only after the output crossed VDDH/2 in that period, and
       the loop grades a point that does not convert by how close it came.
     - src/safesize/figures.py prints out_low_v and out_high_v only when the output crossed
       VDDH/2 in each measured half-period. tests/test_figures.py gives neither level for a
       stuck-low and a stuck-high waveform. tests/test_bench_proof.py runs dcvs1 at 0.4 V on
       the schematic, where Y stays at 1.8 V and signoff reports both dcvs1 level rows as not
       measured, and a stub cell with Y held low through the same deck, which gives neither
       level. The SCC study grades a point that does not convert by how close Y came to both
       limits and by the swing of node R (datasheet section 15.4), and tests/test_study.py
       holds two unequal shortfalls in both orders. The sizing loop's objective tests come
       with the loop.
   * - R14
     - high
     - OpenROAD's tapcell with a distance alone leaves 28 free sites in the first and last
       rows, where no 52-site shifter fits.
     - tap_1 every 60 sites in every row, aligned from row to row (plan change 1.5), and a
       multi-height cell no wider than the span free in every row it covers.
     - The routed block with its shifter rows at the input edge, taps at sites 0, 60 and 120 of
       every row and one 52-site or 43-site shifter in each 58-site span (datasheet section 17).
       ``signoff run --early`` needs a block-kind configuration, which waits for Liberty of
       every row cell, so ``python -m safesize.block taps`` judges the placed block in ``make
       block`` until then (pending row block:early). It finds every point of every cell within 13.80 um of a tap
       in its row, and tests/test_block.py holds a cell at 15.00 um and at 15.01 um.
   * - R15
     - medium
     - Section 3.1 of the plan and the designers' plan change 2.3 gave two answers on a DCVS
       that can not meet ss.
     - Section 3.1 replaces plan change 2.3 where they differ.
     - Release 1: plan change 2.3 now states the owner's answer, and this table lists R12 to
       R15.

6 Review of the SCC Reading Decision
------------------------------------

The owner's answer on the reading of lsup_scc_1 (section 3.2.1 of the plan) comes with five
findings, R16 to R20, given in the section on the SCC reading decision of "Design review of the
architecture". Plan change 6 applies the answer. R17 is covered with the layout of lsup_scc_1
(datasheet section 16).

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R16
     - high
     - The 48 readings placed MP1 and MP2 only in parallel, so a stacked reading that keeps the
       first-stage states would have been left out without a run.
     - A reading qualifies by items q1 to q5 measured at its point. The study adds MP1 and MP2
       in series in three places, with every header gate, and gated from LT and RT.
     - benches/scc_readings.cdl holds 192 readings written by ``make scc-readings``
       (tests/test_readings.py checks the file against its generator and the nets of new
       readings by hand). ``make scc-study`` judges q1 to q5 on every point that it runs, and
       datasheet section 15.5 lists every reading with its items at its chosen point.
   * - R17
     - high
     - The fallback is the expected case, and with only the level rows pending, the items that a
       non-converting SCC fails at ss leave CI red.
     - Every item that such a cell fails at ss is its own pending row. The fallback point is
       the best by the graded measure among points that convert at tt through the driver and at
       ss from the ideal source.
     - Release 2: after extraction lsup_scc_1 meets the level rows and logic at tt and fails
       them at ss, and signoff/pending holds scc1_out_low, scc1_out_high and the ss logic items
       as rows of their own with the ss run's edges as reason, beside the library's Liberty,
       arcs and driver_min_um rows. ``make test`` ends SIGNOFF OPEN with them, and its exit
       status is 0. The study ranks the fallback's points (plan change 6.4,
       tests/test_study.py).
   * - R18
     - medium
     - The only point that kept the text at ss had 50.2 um2 of diode headers, more than a
       52-site cell holds, and it was ranked first.
     - Only drawable points are searched and ranked.
     - src/safesize/drawable.py judges every point by the row budget of plan change 6.3, and
       the study samples, searches and ranks only points that it admits.
       tests/test_drawable.py holds a point exactly at the 52-site limit and one 0.005 um past
       it. The search box is printed by the study before its wide search and listed in
       datasheet section 15.3.
   * - R19
     - medium
     - With the on rule alone, MP7 is never on in the third stage, so a strict q2 refuses every
       converting point.
     - q2 has its own numbers: deep subthreshold at least 0.2 V under \|Vth\|, and MP7 carrying
       at least 90% of L's charge.
     - src/safesize/statements.py, one function per item. tests/test_statements.py holds hand-made
       operating points at and just past 0.2 V and 90%, and compares MP7's charge with 0 V
       sources in a second run of the same point.
   * - R20
     - medium
     - r01's grounded headers drop almost nothing when held, so they do not lower the V_GS of
       MP5 and MP6.
     - q5: a header drop of at least 0.1 V in both held states.
     - q5 in src/safesize/statements.py, with cases at and just past 0.1 V in
       tests/test_statements.py, and q5 of every reading in datasheet section 15.5.

7 Review of Plan Change 6
-------------------------

The design review of plan change 6 had only the requirements of this release, the plan's
sections on the template, the SCC and the sizing loop, findings R16 to R20, the rule table and
the change itself. It ran 18 ngspice transients of its own at tt and worked the row budget by
hand on several size vectors. The findings are listed below with their answers.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 25 27

   * - Id
     - Severity
     - Failing case
     - Answer
     - Covered by
   * - F1
     - high
     - Items were judged only after a point converted, so a converting point that breaks q1 to
       q5 graded above a qualifying point that converts only at tt, and the fallback's points
       were never searched.
     - Every point is judged on q1 to q5 first, and the tiers run from breaking the items to
       converting at both corners (plan change 6.4). Points that keep the items and convert at
       tt run at ss from the ideal source where the driver does not convert there.
     - tests/test_study.py: the tiers in order, unequal margins and shortfalls in both orders,
       and the fallback's ranking.
   * - F2
     - high
     - The change gave no column width, so the budget read as 0.33 um columns under 0.47 um
       fingers, which can not hold two stacked licons (18.25 um admitted against 24.91 um
       drawn).
     - The budget as built takes the project's MOS generator's columns, 0.70 um under a
       0.70 um finger. Plan change 6.3 now states it.
     - tests/test_drawable.py refuses the reviewer's vector (26.48 um with the two reserved
       sites).
   * - F3
     - medium
     - The budget refuses long headers that a shared diffusion would fit (25.87 um budgeted
       against 23.45 um drawn).
     - Kept. The budget is conservative in that direction, and plan change 6.3 states the
       margin.
     - Datasheet section 15.3.
   * - F4
     - medium
     - At the end of a half-period the held state has not settled. In the reviewer's case HL
       differs by 0.34 V from the DC operating point, more than the 0.1 V of q5.
     - Not changed. Section 3.2.1 of the plan fixes the end of the half-period. The question
       of a DC operating point goes to the owner of the plan.
     - Plan change 6.2.
   * - F5
     - medium
     - MP1 between MP5 and the diode floats with A high, so it reads off and breaks q1 at every
       size.
     - Not changed. The item is a measurement, and the table shows it for those readings.
     - Datasheet section 15.5.
   * - F6
     - medium
     - q1's "L low, R high" had no number.
     - VDDH/2 (plan change 6.2).
     - tests/test_statements.py, L and R at and just past 0.9 V.
   * - F7
     - low
     - The box top was undefined when the other sizes sat at the kit's 0.15 um, which can not
       be drawn.
     - The other sizes sit at their least drawable values (plan change 6.3).
     - tests/test_study.py: each box top can be drawn and 0.005 um more can not.
   * - F8
     - low
     - Ranking by delay alone lets 180 ns at 7.0 um2 beat 182 ns at 3.3 um2.
     - Delays at ss are ranked to 5 ns, then by gate area.
     - tests/test_study.py, in both orders.
   * - F9
     - low
     - The column count was ambiguous, and the A pin had no allowance.
     - n + 1 columns, and one site is reserved for A beside the one for Y.
     - tests/test_drawable.py, the need of a small point by hand.
   * - F10
     - low
     - The change named the paper deck without its source or VDDL.
     - The ideal source at VDDL = 0.4 V (plan change 6.2).
     - Plan change 6.2.

8 Review of the Routed Block
----------------------------

The design review of plan change 7, which sets out the routed block, had only the plan's
sections on the template, the rules and the routed block, the findings R9, R11 and R14, the
requirements of the block and the change itself. It worked the cases in a copy of the project,
with runs of the flow, the doubling step, the checker and signoff's routed check, and raised the
findings B1 to B8 below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - B1
     - medium
     - The technology LEF carried single-cut vias on via and via2 as well. With them removed the
       flow routed clean, and only the router's check asked for them (DRT-0234), so the router
       was given single cuts that it did not need.
     - Only mcon keeps a single-cut via, which pin access needs (DRT-0073). The router's check
       is given the two-cut default vias (plan change 7.1).
     - tests/test_techlef.py: L1M1_1 is the only single-cut via, and OpenROAD reads 7 layers
       and 7 vias. ``make block`` routes and checks on that LEF.
   * - B2
     - medium
     - A pin via left single passed ``make block``, and the checker's finding failed
       ``make block-check`` whatever the pending list held, with no key for its row.
     - Each finding on the block must stand in signoff/pending as block:check:RULE@X,Y quoting
       the checker, and each such row must have its finding (plan change 7.5).
     - tests/test_block.py: a finding without a row, a row without a finding, a row that does
       not quote the checker, rows in both orders, and a garbled report.
   * - B3
     - low
     - The pin placer put const_hi against the VPWR strap when the outputs were held to a span
       over it, and routing left two met2 spacing violations.
     - The pin placer keeps 1 um clear of each strap on the north edge (plan change 7.3).
     - ``make block`` in ``make test``.
   * - B4
     - low
     - ``make block`` routes on the committed lef/ while ``make cells`` rewrites build/lef, so a
       rule change reaches the checker before the router.
     - Not changed. The block reads the committed views as signoff does, and a rule change
       without ``make views`` fails signoff's rebuilt check (plan change 7.4).
     - signoff rebuilt and the planted stale_view fault.
   * - B5
     - low
     - A double-height DCVS (allowed by plan change 2.3) would get via2 only on its first track,
       and the slots are assigned two to a row.
     - Not changed now. A multi-height shifter comes with its own review, and the flow is
       changed with it.
     - Release 2: the DCVS form study.
   * - B6
     - low
     - The tap check ran after routing, and block.py had no tests.
     - The flow runs the tap check on the placed block before routing and stops on a fault
       (plan change 7.2).
     - tests/test_block.py: the flow stops before routing on a failed tap check, cells at
       15.00 um and 15.01 um, taps out of column in both row orders, and the doubling, figures
       and netlist comparison.
   * - B7
     - low
     - The netlist reader took restore_0(.A as an instance name where no space precedes the
       port list.
     - The instance name is an identifier or an escaped name.
     - tests/test_block.py, the tight form.
   * - B8
     - low
     - A condition in flow.tcl was always true, and a docstring of the doubling misstated the
       first form.
     - Both corrected.
     - Reading of block/flow.tcl and src/safesize/block.py.

9 Findings on the Documents
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - G1
     - medium
     - lsup_scc_1's toggling delays and driver_min_um omitted the slower held-input first edge,
       and corners it fails were listed as not run.
     - Datasheet sections 1, 14, 15.9, 16 and five pending rows say so.
     - Reading of those sections.
