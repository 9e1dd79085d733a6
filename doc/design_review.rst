.. ----------------------------------------------------------------------
.. design_review.rst    Plan findings with their fixes and tests
.. ----------------------------------------------------------------------

=============
Design review
=============

1 Method
========

The opal-ring architecture was given to reviewers who had no part in the
plan, together with the opal-ring specification and nothing else. Concrete
cases were worked through the plan step by step, each fault was reported with
the case that shows it, and the plan was then fixed.

2 Findings on the plan
======================

The findings R1 to R11 are those of Design review of the architecture plan,
section 1, with the severity given there. Where the part of the project that
brings a test is not built yet, the row names that part.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Magic writes drain and source in either order, so a position taken from
       the drain on the output finds no top device in sky130 nand3_1 and the
       two fingers of nor3_2 C disagree.
     - High
     - Drain and source are an unordered pair, fingers are merged, and the
       position is the channel count from the output in each network. Fingers
       that give different positions are an error.
     - ``tests/test_netlist.py``: ``test_kit_stacks``, ``test_magic_stacks``,
       ``test_sg13g2_nand3_stack``, ``test_swapped_drain_and_source``,
       ``test_swapped_sg13g2_nand3`` and ``test_fingers_disagree``.
   * - R2
     - On sky130 o211ai_1 B1 and a21oi_1 B1 (three sensitizing states each),
       C and side inputs from one arc state against tables of the slowest
       entry put the ring off the calculator in a fixed direction. For
       a21oi_1 B1 at A1A2 = 00 the only holding state is two inputs away.
     - High
     - Every state is kept apart, each pin has one ring state (the slowest at
       the self-loaded point), pins with several states get one arc per state
       with ``when`` and ``sdf_cond``, and the Miller part uses the nearest
       holding state.
     - ``tests/test_logic.py::test_a21oi_b1_has_three_sensitizing_states``,
       ``tests/test_figures.py::test_nearest_holding_only_state_two_inputs_away``,
       ``tests/test_liberty.py`` (one conditional arc per state), and the
       ``caps`` pin tables of a21oi_1 and o211ai_1 in CI, and the 13-stage
       rings of sky130 a21oi_1 B1, o211ai_1 B1 and C1 and sg13g2_a21oi_1 B1
       at each of their three states in the ring list, held to their
       transients by ``opal-ring check --spice``.
   * - R3
     - On sg13g2_nand3_1 A, where rise and fall C differ by about 0.07 fF, a
       constant-current reference takes a different share of the Miller
       charge than the ramp and can disagree in sign with a clean build.
     - Medium
     - A fresh single-point deck per edge with the same ramp, slew, load and
       state takes the charge with ``.meas integ`` to 1 %. The swap is
       planted on the pin with the largest difference, at least twice that
       bound.
     - ``opal-ring check --spice --reference edge`` runs the per-edge
       reference. Signoff's fault entry ``swapped_capacitance`` in
       ``signoff/sg13g2.toml`` plants
       ``tests/faults/swapped_capacitance.patch``, which swaps rise and fall
       capacitance on sg13g2_nor2_1 B, runs the reference on that cell and
       expects "edge reference: 0 of 2 gated comparisons within bound".
       ``tests/test_references.py::test_edge_reference_one_comparison_per_edge``
       checks one comparison per edge, each with its own edge's values.
   * - R4
     - ``ring --kit sg13g2 --stage sg13g2_nand3_1:A --stages 13 --enable
       sg13g2_nor2_1`` prints a period although an enable level of 1 holds the
       NOR output at 0.
     - Medium
     - The enabled level is the one that sensitizes the ring pin, found from
       the function and a DC operating point. A gate with no such level is an
       error.
     - The ring of opal_ring/rings/review.txt, sg13g2_nand3_1 A with
       sg13g2_nor2_1 as enable gate, which the enable level found from the
       function starts with the NOR's A at 0, held to its transient by
       ``opal-ring check --spice`` in CI (-2.65 % in the run of change C9).
   * - R5
     - ``vro --step 0`` divides by zero, ``--step -4`` reaches a loop below 3
       stages after three transients, and ``--loops 1`` gives an empty
       comparison that cannot fail.
     - Medium
     - The step must be even and at least 2, at least two loops are needed,
       and every length is checked before any run. There are loops − 1 unit
       delays.
     - ``tests/test_vro.py::test_bad_loops_or_step_stop_first`` (each
       command stops before any loop is planned),
       ``tests/test_vro.py::test_two_loops_print_one_unit_delay_by_hand`` and
       ``tests/test_vro.py::test_unit_delay_follows_the_loop_order``.
   * - R6
     - ``vro --kit sg13g2 --stage sg13g2_nand3_1:A --loops 5 --step 4`` prints
       no stage delays or enable share (about 6 % falling to 3 % over those
       loops) and takes no ``--stages`` or ``--enable``.
     - Medium
     - The full ring report is printed for every loop, and ``vro`` takes
       ``--stages`` and ``--enable``.
     - ``tests/test_vro.py::test_every_loop_reports_every_field`` and
       ``tests/test_vro.py::test_loop_lengths`` (13 to 29 stages, and
       ``--stages 15``), and the sg13g2_nand3_1 A family of 13 to 29 stages
       held to its transients by ``opal-ring check --spice`` in CI, whose
       enable share falls from 6.41 % to 2.84 % over the five loops.
   * - R7
     - A cached sg13g2 session comes back stale after psp103.osdi changes, and
       a sky130 session after a file nested under section ``tt`` changes,
       because only the unexpanded ``.spiceinit`` and the top-level includes
       are hashed.
     - Medium
     - The key hashes the expanded ``.spiceinit``, every OSDI file that it
       loads and every file reached through ``.lib`` and ``.include``.
     - ``tests/test_cache.py::test_osdi_byte_changes_key`` and
       ``tests/test_cache.py::test_nested_parameter_byte_changes_key``, each
       with one byte changed in a copied kit tree.
   * - R8
     - OpenSTA prints two digits of its 1 ns unit by default, so a 56 ps stage
       reads 0.06 ns against a 0.5 ps bound.
     - High
     - ``report_dcalc -digits 5`` is used, and the reader fails when the
       printed resolution is coarser than a fifth of the bound.
     - ``tests/test_sta.py::test_two_digit_report_is_too_coarse``,
       ``tests/test_sta.py::test_resolution_against_a_fifth_of_half_a_picosecond``
       and ``tests/test_sta.py::test_arc_bound_of_half_a_picosecond`` (0.4 ps
       and 0.6 ps in both senses), and ``opal-ring check --sta`` in CI.
   * - R9
     - On 2 cores the typical corner comes to about 4700 transients and 56
       core-minutes (1.3 s per sg13g2 transient against 0.3 s on sky130), and
       three corners take about 108 minutes. Ring transients run 40 to 95 ns
       against the 20 ns priced.
     - High
     - Step limits are set per point, the longest sessions start first, the
       extra corners run on a fixed sample in CI, and every session records
       its run time.
     - The characterisation datasheet, from the ``.ci/run`` of commit ac0a17e
       under ``taskset -c 0,1``: 5017 transients of the twelve cells in 41.5
       core-minutes, about 0.5 s each on both kits, and the whole of CI in
       33.6 minutes. The extra corners and the ring transients are not built
       yet.
   * - R10
     - 100 Monte Carlo samples of nand3_1 on its top and bottom inputs on both
       kits take about 118 minutes on 2 cores at 28 periods each, and give
       σ/μ only to about ±7 % of itself.
     - High, next release
     - Each sample runs 8 periods. The 100-sample study is a release job with
       a committed short report and its confidence interval, and CI runs a
       fixed 10-sample subset.
     - Not built yet. The Monte Carlo study will bring a timed 10-sample run
       of one ring on one core.
   * - R11
     - On the kit's own 7 by 7 grids, bilinear interpolation misses sky130
       nor3_2 C cell_fall near 1.08 ns and 1.2 fF by 3.3 ps and a21oi_1 B1
       fall_transition at 32 fF by 9.2 %. 74 of inv_8's 672 mid-interval
       points miss.
     - Medium
     - The indexes are settled by direct runs between the index entries of the
       worst arcs first (``opal-ring settle``), which split the top two slew
       intervals and hold neighbouring loads within a factor of 2.2 (section 4,
       C1). The session counts are recounted in the characterisation
       datasheet.
     - ``opal-ring settle`` on sky130 inv_8 A, nor3_2 C, nand2_1 A and
       a21oi_1 B1 and on sg13g2 a21oi_1 B1, with the errors recorded in the
       characterisation datasheet, and signoff's arcs items.

3 Second review of the plan
===========================

A second review found the four cases below by reading the opal-ring
architecture and the opal-ring specification, and nothing was simulated. The
sections named are those of the opal-ring architecture, and severity uses the
scale of section 2.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 8 27 20

   * - Case
     - Sections
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - 9, 10, 11
     - A sky130 ring period 14 % from its transient and an opened path 12 %
       from ngspice both miss the 10 % bound, yet CI passes because ``check``
       only writes tables and histograms and CI fails only on signoff or an
       accuracy row in the pending list.
     - High
     - ``opal-ring check`` exits non-zero when a bound is missed or an
       expected comparison is absent or unparsed, and ``.ci/run`` fails on
       that status.
     - Built for the capacitance references: ``check`` exits 1 on a missed
       bound, an absent comparison or a cell that could not run, and
       ``.ci/run`` fails on it
       (``tests/test_references.py::test_summary_fails_on_missed_bound_and_absent_comparison``).
       The ring rows join the same status (``tests/test_transient.py``), and
       the OpenSTA rows will when they are built.
   * - 2
     - 7, 8, 9
     - ``ring`` defaults to ``--caps measured`` while the OpenSTA row runs
       with ``--caps liberty``. A lookup that returns fall C for a rising
       node, or held C, moves the period little and passes 10 %.
     - High
     - Bounded rows compare the default mode's rise and fall stage delays and
       one ``vro`` unit delay with transient node crossings, tightly enough to
       catch a swapped edge or held C.
     - Built for the ring: the default mode's mean rise and mean fall stage
       delays are held to the transient's node crossings at 20 % each, and
       ``tests/test_ring.py`` holds the load lookup to unequal rise and fall
       capacitance in both orders and to the switching curve, not the held
       one. The ``vro`` unit delay comes with the variable-length rings.
   * - 3
     - 9, 10, 14
     - Only the top-versus-bottom rings are named, so a sg13g2_a21oi_1:B1 ring
       15 % wrong would not be simulated by ``check``.
     - High
     - The rings are listed in section 9 (at least every cell and input pin of
       both kits at 13 stages), a missing one fails, and their total time is
       added to section 14.
     - Built: opal_ring/rings/all.txt lists every input pin of both kits at
       13 stages and every sensitizing state of a pin that has several (37
       rings), ``check`` fails on a listed ring without its result, and the
       characterisation datasheet gives every ring's time.
   * - 4
     - 2, 11
     - With sky130 ss in the locked limits and only a sample characterised in
       CI, ``nor3_2/ss/present`` stays pending for good and a release ships
       cells not signed off at ss.
     - High
     - The release job runs ``signoff run`` and ``opal-ring check`` on every
       cell and corner that it ships, with no pending rows for them. The CI
       sample is defined against the locked cell list.
     - Not built yet. More corners will bring it, with this rule in its
       pending row.


4 Changes made while building
=============================

The changes below were made to the opal-ring architecture while the first
cells, the capacitance references and the rest of the cell set were built.
Each came from a measured miss. They were then given to one reviewer with no
part in them, together with the opal-ring specification and the opal-ring
architecture, who worked concrete cases through them with the project's own
benches. Section 5 lists that review's findings.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Change
     - Measured cause
     - Change
     - Test or run
   * - C1
     - On 7 by 7 geometric indexes, signoff's between-points items missed by
       5.1 % (sky130_fd_sc_hd__nand2_1 A-Y fall at 401.9 ps) and 5.6 %
       (sg13g2_nor2_1 B-Y fall at 1698 ps).
     - A geometric base of 10 slews from 5 ps with its two top intervals split
       (12 slews), and loads no more than a factor of 2.2 apart (8 to 11).
     - ``opal-ring settle`` on the worst arcs, section 5 finding F1, and
       signoff's arcs items.
   * - C2
     - With four capacitance slews, linear interpolation to the self-loaded
       slew missed the per-edge reference's 1 % by 1.07 to 2.00 % on sg13g2,
       because switching C rises from 2.4 fF at 5 ps to 4.5 fF at 2.5 ns.
     - Switching states are measured at every slew of the index. Held states,
       whose output stands, take every second slew.
     - The per-edge reference in ``opal-ring check``.
   * - C3
     - At 1 MHz the output of sg13g2_nand3_1 showed 0.196 V out of phase for
       1 V in at its highest-gain point, so it did not follow.
     - Switching states run at 1 kHz. The 121 DC points are spread along the
       transfer curve from a DC sweep session of their own, and the integral
       must agree with the sum over every second point to 0.5 %.
     - ``tests/test_references.py`` (integration, spreading, hand cases) and
       the AC reference.
   * - C4
     - At 1 kHz, held states with a floating stack node missed by 5.4 to
       13.1 %, because the DC operating point puts the node at a leakage
       balance while the transient keeps its charge.
     - Held states run at 1 MHz, above the leakage corner. A held state with a
       floating stack node is compared and printed but not gated, and its
       misses are listed. Held states with no floating node, among them the
       clamped inverters, are gated.
     - ``tests/test_references.py::test_floating_nets_of_nand3`` and the AC
       reference.
   * - C5
     - The self-loaded slew printed by ``caps`` had no second simulation.
     - The fixed point is held to hand-solved cases. A ramp at each
       self-loaded slew into a real next stage, and a seven-stage chain, are
       run and listed against aims of 5 % and 10 %, not gated (section 5,
       F3).
     - ``tests/test_figures.py`` (self-loaded slew on hand-solved tables) and
       the ramp and chain references.
   * - C6
     - A clamp on the output in the deck is caught first by the session's
       settle check, which stops the build, and signoff counts a failed build
       as no catch.
     - The planted fault "output held during the Miller measurement" reads
       every switching figure from the holding-state bench.
     - signoff's fault run of ``tests/faults/held_output.patch``.
   * - C7
     - sky130_fd_sc_hd__inv_8 crosses 50 % before its input under a slow ramp
       and a light load, and the session refused the negative delay.
     - Negative delays are kept. Transitions must still be positive.
     - signoff's arcs items on inv_8.

5 Review of the changes
=======================

The reviewer's findings and what was done about each are given below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The 10 by 8 grid still missed in the top slew interval:
       sky130_fd_sc_hd__nand2_1 A-Y cell_fall at 1147.9 ps and 0.60 fF by
       -5.48 %, and inv_8 cell_fall at 1092.6 ps and 22.75 fF by -10.4 %.
     - Medium
     - The two top slew intervals are split and loads are at most a factor of
       2.2 apart (C1).
     - ``opal-ring settle`` runs recorded in the characterisation datasheet.
   * - F2
     - The held-state misses came from the 1 kHz frequency: at 1 MHz 24 of 26
       held comparisons fall within the bound, and the floating-node rule
       left every held state of the stacked cells ungated.
     - High
     - Held states run at 1 MHz (C4). Held states with a floating stack node
       stay ungated, because the two that still miss (sg13g2_nand2_1 A at B=0
       rising, -5.31 %, and sg13g2_nand3_1 C at A=0 B=1 rising, +5.38 %) do
       not move with frequency. Their misses are listed.
     - The AC reference.
   * - F3
     - The chain's 6 to 31 % gap was put down to the lumped load. A ramp into
       a real next stage matches the tables within about 2 %, and a real
       stage's output edge with the same 20 to 80 % slew reproduces the
       chain, so the cause is the shape of the input edge.
     - Medium
     - The reason is corrected. The ramp bench was then built as the gate, and
       on the rest of the cell set it missed too: on sg13g2 the output edge
       whose load stage switches inside the window ran 5 to 24 % slower than
       the self-loaded slew (sg13g2_nor2_1 B rising, 45.8 ps against
       60.6 ps), because a real next stage slows the node that drives it and
       takes more Miller charge inside the window than under the ideal ramp.
       Both benches are listed, not gated, and the finding stands for the ring
       calculator, which uses the same switching C (C5).
     - The ramp and chain references; the ring transient reference when it is
       built.
   * - F4
     - The chain gate of a factor of 1.5 let a swapped edge (ratio 1.497) and
       a doubled slew (ratio 1.38) pass.
     - Low
     - The chain gate is removed. The self-loaded slew is gated by the
       hand-solved cases, which catch a swapped edge or a factor of 2 (C5).
     - ``tests/test_figures.py``.

6 Review of the driver waveform change
======================================

The change that replaces the ideal ramp by the kit's driver waveform
(opal-ring architecture, sections 4.1, 7, 9, 10 and 14) was given with the
opal-ring specification and the whole plan to one reviewer who had no part
in it. The findings W1 to W6 are those of Design review of the architecture
plan, section 2, with the severity given there.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - sg13g2_nor2_1 B at 13 stages. One waveform serves both edges while a
       real stage's rising and falling tails differ, so a single edge lies
       14 % from its chain and a 10 % bound on single edges fails on a clean
       build.
     - High
     - The rise plus fall delay of a stage is held to 10 %, and single edges
       to 20 % as one figure for the class.
     - The sg13g2_nor2_1 B ring in the ring list, held by ``opal-ring check
       --spice``, and
       ``tests/test_ring.py::test_unequal_rise_and_fall_load_in_both_orders``.
   * - W2
     - The waveform moves the tables away from the kit's ramp-driven tables.
       With the measured tail copied whole, the extracted sky130 nand2_1 came
       to a median error of 16 % against the kit.
     - High
     - The tail past 0.8 of swing is a straight segment whose length is
       fitted so that a driven nand2_1 stage has its chain's mean of rise and
       fall delay within 0.5 % (``opal-ring waveform``). Both kits are
       characterised with the ramp and with the waveform, and their figures
       are set side by side.
     - ``tests/test_driver.py`` (normalisation of a made-up edge with a dip
       and a tail, solved by hand, and the bisection in both senses),
       ``tests/test_waveform.py::test_hand_deck_meets_the_chain_and_the_table``
       (a hand-built deck at the chain's slews and loads, and one table entry
       of each kit within 1 %), and the side-by-side table of the
       characterisation datasheet, section 5, with signoff's kit median and
       arcs items on both kits.
   * - W3
     - A real edge never reaches the rail, so a waveform to share 1 either
       fails or lengthens every transient (a 3 ns transient at a 1.5 ns slew
       would grow to about 9.4 ns), and ngspice can stop with "timestep too
       small" at a breakpoint of a piecewise-linear source.
     - Medium
     - The waveform ends with the fitted straight segment. Each edge window
       follows the output crossing: the next edge starts once the input has
       passed its far slew threshold and the output has had its settle
       window, or once the input's own tail has ended and rested, whichever
       is later. The session's settle check fails a window that was too short.
     - ``tests/test_characterise.py::test_window_follows_the_output_crossing``,
       ``tests/test_characterise.py::test_session_edges_have_the_slew_between_thresholds``,
       and ``tests/test_waveform.py::test_smallest_step_runs_with_the_waveform``,
       which runs the session point with the smallest step limit of both kits.
   * - W4
     - sky130 nand2_1 A rising: linear interpolation of switching C between
       cap slews of 5 and 55 ps is 1.98 % low at the self-loaded 23.6 ps.
     - Medium
     - None needed. The built design measures switching C at every slew of
       the index and reads it by a shape-preserving cubic in log slew.
     - The per-edge reference of ``opal-ring check --spice`` on every cell.
   * - W5
     - A CI sample of 14 rings leaves 23 listed rings without a result, so
       ``check`` fails every landing, and the sample holds one nor3_2 pin.
     - High
     - A committed CI list, chosen once from measured times, with both nor3_2
       pins and the top and bottom input of each nand3_1. ``check`` judges the
       list that it is given.
     - ``tests/test_transient.py::test_check_fails_on_a_listed_ring_with_no_result``
       and ``tests/test_transient.py::test_committed_ci_list_lies_within_the_whole_list``.
       The whole list ran in the ``.ci/run`` of commit 4ace8fd, which took
       45.1 minutes on two cores, 20.3 of them in ``check``, before the
       OpenSTA references, the variable-length rings and the studies were
       added. With them the whole list would pass the hour, so CI runs the CI
       list and a release runs the whole list. The characterisation
       datasheet names the rings that a run left out.
   * - W6
     - A corner added to the locked limits makes signoff judge every locked
       cell there, so CI cannot characterise only a sample at it.
     - Medium
     - A corner is locked only with all twelve cells characterised at it in
       CI, which needs the characterisation time cut first.
     - Not built yet. More corners stand on signoff/pending.

7 Changes made with the driver waveform
=======================================

The changes below were made to the opal-ring architecture while the driver
waveform and the ring calculator were built. Each came from a measured miss,
and section 8 gives the review of them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Change
     - Measured cause
     - Change
     - Test or run
   * - C8
     - With switching C measured at the 12 index slews, the per-edge
       reference missed its 1 % on sky130_fd_sc_hd__nor3_2 C rising by
       -1.20 %: the self-loaded slew of 159.6 ps lies between 118.9 ps
       (5.14 fF) and 224.1 ps (5.47 fF), where the curve turns over.
     - Switching states are measured at every index slew and at the
       geometric middle of every interval (23 slews). Held states keep every
       second index slew.
     - ``tests/test_characterise.py::test_switching_states_on_the_halved_index_and_held_on_every_second``
       and the per-edge reference, 24 of 24 within 1 % after the change on
       the one pin a cell that it then sampled, and 58 of 58 on every pin
       after finding F6.
   * - C9
     - The 13-stage ring of sky130_fd_sc_hd__inv_8 missed its enable gate's
       rise plus fall delay by +14.27 % (304.0 ps against 266.0 ps), the
       period passing. The nand2_1 enable gate drives an inv_8 input, which
       takes 17.8 fF from the rail to the 50 % threshold but 21.5 fF between
       the 20 and 80 % thresholds at 245 ps rising (15.0 and 18.5 fF
       falling), so a lumped switching C overstates the charge before the
       driver's delay threshold.
     - Each capacitance point also records the charge from the rail to the
       delay threshold (the delay load). The ring calculator reads a stage's
       delay at the next input's delay load and its slew at the switching C.
       The waveform fit loads its trial stage with the chain's delay load,
       which moved the closing segment from 0.692 to 0.816 slews on sky130
       and from 0.583 to 0.813 slews on sg13g2. The written Liberty keeps
       the switching C as the specification defines it.
     - ``tests/test_measure.py`` (charge from the rail on hand loads),
       ``tests/test_ring.py::test_delay_read_at_the_delay_load_in_both_orders``,
       ``tests/test_waveform.py::test_chain_delays_slews_and_loads_by_hand``,
       and the ring transient reference: before the change the periods lay
       between -2.65 and +7.61 % on sky130 and -8.34 and +2.12 % on sg13g2,
       with the inv_8 enable row failing; after it, between -2.14 and
       +2.37 % and between -6.58 and +2.03 %, with 185 of 185 ring rows
       passing (characterisation and check run of this change on eight
       cores).
   * - C10
     - OpenSTA 3.1.0 under ``set_case_analysis`` still merges into a net's
       slew the arcs of its constant pins and of the ``when`` arcs that the
       case analysis makes false. In the opened ring of
       sky130_fd_sc_hd__a21oi_1 B1 (A1 = 0, A2 = 1) the first stage's input
       rose with 55.04 ps from the tied B pin of the enable gate against
       48.10 ps from its ring pin, and the next stage's input with the
       slowest B1 arc's slew, so 37 of 56 report_dcalc rows missed the
       calculator.
     - The opened path keeps ``set_case_analysis`` on its constant ports and
       also disables the timing of every constant pin and of every ``when``
       arc other than the ring state's. report_dcalc still prints every arc,
       and its reader picks the ring state's arc by the table corners that
       it prints, because it prints no ``when`` and not in Liberty order.
     - ``tests/test_sta.py::test_pick_takes_the_ring_state_arc_in_either_order``,
       ``tests/test_sta.py::test_opened_path_against_a_hand_sum``, and
       ``opal-ring check --sta``: 2072 of 2072 rows within bound on the 38
       rings after the change.

8 Review of the changes made with the driver waveform
=====================================================

Changes C8 and C9, with the way findings W2 and W3 were met, were given to one
reviewer who had no part in them, together with the opal-ring specification
and the opal-ring architecture. The reviewer ran the calculator, ring
transients and per-edge decks on copies of the sessions, and reported the two
findings below. Section 9 gives the review of change C10 and of these fixes.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F5
     - ``ring --kit sky130 --stage sky130_fd_sc_hd__inv_8:A --stages 5``:
       period +8.13 % and enable gate rise plus fall +25.6 % against the
       transient, and +36.0 % on the period at 3 stages. The enable output
       swings only from 0.107 to 1.515 V, because the waveform needs 449 ps
       to reach its rail after one edge and leave it on the next, against a
       half period of 281 ps. The 13-stage ring needs the same 449 ps of
       582 ps and passes.
     - Medium
     - After the fixed point the calculator holds every node's tail to the
       rail plus the next edge's run from the rail to half the period, and
       stops with a message that names the node where they do not fit. The
       enable-share search takes such a length as one where the rule cannot
       hold.
     - ``tests/test_ring.py::test_ring_too_short_to_reach_the_rails_fails``
       and ``tests/test_ring.py::test_ring_whose_edges_reach_the_rails``. The
       5-stage inv_8 ring now stops with that message and prints no period.
   * - F6
     - The per-edge reference sampled one pin a cell. Run on every pin, two
       of 58 pin edges missed 1 %: sg13g2_a21oi_1 A1 falling (-1.08 %) and
       A2 falling (-1.19 %). The reference deck started the falling edge from
       a DC operating point, while the session's falling edge follows a
       rising one, and a floating stack node keeps the charge that the
       rising edge left.
     - Low
     - The per-edge reference runs on every pin and drives a falling edge
       after a rising one at the same slew, as the session does. The
       swapped-capacitance fault now expects 2 of the 4 comparisons of
       sg13g2_nor2_1 to pass.
     - ``tests/test_references.py::test_edge_reference_one_comparison_per_pin_and_edge``
       and the per-edge reference: 58 of 58 within 1 %, the worst +0.22 %
       (sky130_fd_sc_hd__nor3_2 B rising).

9 Review of change C10 and of the fixes of F5 and F6
====================================================

Change C10 and the fixes of F5 and F6 were given to a second reviewer who had
no part in them, with the opal-ring specification and the opal-ring
architecture. The reviewer showed no fault in C10: the ``when`` conditions
that OpenSTA prints for sg13g2_a21oi_1 B1 and sky130 a21oi_1 B1 and
o211ai_1 C1 match the Liberty's after the mapping, only constant pins and
other-state arcs are disabled, and an opened ring with a21oi_1 B1 as enable
gate gave 56 of 56 rows within bound on both kits. The two findings below were
shown.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F7
     - The full-swing rule of F5 refused rings that the tables time well:
       sky130_fd_sc_hd__inv_8 at 9 stages (transient period -0.96 %), at 7
       stages (+1.09 %), and at 13 stages with sky130_fd_sc_hd__nor3_2 as
       enable gate (-1.30 %). The rule ran to the end of the fitted closing
       segment and against half the period, while a node's high time differs
       from it by half the enable gate's rise-fall difference.
     - Medium
     - The rule now takes each node's own high time (the delays of one trip
       round the ring) and low time, and requires the waveform to pass 90 %
       of its swing and come back to the delay threshold within them. On the
       reviewer's cases it refuses inv_8 at 5 stages and nor3_2 C at 3
       (+8.1 % and +10.1 % against their transients) and keeps inv_8 at 7, 9
       and 13 and the nor3_2-enabled ring.
     - ``tests/test_ring.py::test_ring_whose_edges_reach_the_rails`` and
       ``tests/test_ring.py::test_ring_too_short_to_reach_the_rails_fails``
       (both on hand-solved planes), and ``opal-ring ring`` on the
       reviewer's cases.
   * - F8
     - After the F6 fix the per-edge reference copied the session's history,
       in which the rising edge starts from a DC operating point. On
       sg13g2_a21oi_1 A2 (A1 = 1, B1 = 0) the first rising edge takes
       3.2934 fF and every later one 3.1860 fF (-3.26 %), so the written
       rise_capacitance was that of no edge of a ring.
     - Low
     - Every capacitance point of the session and the per-edge reference
       drives two rise-fall cycles at the same slew and measures the second.
     - ``tests/test_characterise.py::test_capacitance_point_measures_the_second_cycle``,
       ``tests/test_characterise.py::test_clamp_moves_between_the_edges``, and
       the per-edge and AC references of the characterisation datasheet.

10 Change made for the CI budget
================================

The change below was made when the characterisation of the twelve cells,
after finding F8, no longer left room in the hour of ``.ci/run`` on two
cores for the references, rings, studies and sign-off. Section 11 gives its
review.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Change
     - Measured cause
     - Change
     - Test or run
   * - C11
     - Every device of a deck is evaluated at every time point, whether its
       bench is driven or not. The session deck held one arc bench and a
       capacitance bench pair per pin, and ran each point as a transient of
       its own: 29 arc points of sky130_fd_sc_hd__o211ai_1 took 24 s in the
       deck of all nine cell copies and 14 s in one that held the arc bench
       alone, about 9 s of each being the model load. In a ``.ci/run`` of
       commit bb20dd9 on two cores the first four sessions had taken 1434 s,
       and the twelve sessions of a run on six cores beside it came to 4025
       core-seconds.
     - The deck holds a copy of the arc bench for every arc. One transient
       drives every point of the same kind, slew and load, each bench at
       most once: every arc's copy at one slew and load, and every
       capacitance bench, or clamped copy, at one slew. The points of a
       transient share their edges and stop time. The session keeps one
       control script and one model load, and the results record its
       transients and points.
     - ``tests/test_characterise.py``:
       ``test_every_point_runs_once_with_its_own_kind_slew_and_load``,
       ``test_two_points_on_one_bench_take_two_transients``,
       ``test_each_point_is_measured_on_its_own_copy``,
       ``test_group_with_unequal_edges_fails``, and the second simulations
       ``test_arc_copies_run_together_match_each_run_alone`` and
       ``test_capacitance_benches_run_together_match_each_run_alone`` at
       reltol 1e-5. The twelve sessions came to 2199 core-seconds on six
       cores, the o211ai_1 session to 208 transients for its 1152 points.

11 Review of change C11
=======================

Change C11 was given to two reviewers who had no part in it, with the
opal-ring specification and the opal-ring architecture. The first read an
earlier form of it (commit e535a11), in which each bench of a session ran as
a deck of its own, ran the sg13g2_inv_1 and sg13g2_nor2_1 sessions before and
after it, and showed finding F9; that form was withdrawn. The second read the
grouped transients, ran all eight arc copies of sky130_fd_sc_hd__o211ai_1
together and each alone at four grid points (worst difference 0.154 %, a 5 ps
transition) and 40 of its capacitance points (window charge within 0.031 %,
delay charge within 0.40 %), found each point in exactly one transient, and
showed findings F10 to F15. Neither ran the whole test
suite or CI.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F9
     - With a deck a bench, a session loaded the models up to five times
       (sky130 o211ai_1), where the opal-ring specification asks that all
       points of one cell loop in a single ngspice session, in one control
       script, with one model load. It had brought the twelve sessions to
       908 core-seconds.
     - High
     - Withdrawn; the grouped transients keep one deck, one control script
       and one model load.
     - ``tests/test_characterise.py::test_each_point_is_measured_on_its_own_copy``
       (one deck, one ``tran`` a group).
   * - F10
     - At the session's reltol of 1e-3 the point run together and the point
       run alone differ by solver noise alone: sg13g2_nor2_1 B falling at
       158 ps and 72 fF by 0.31 % (229.44 against 228.72 ps), and at reltol
       1e-5 by 0.018 %. A second simulation bounded at 0.2 % at 1e-3 passed
       only on the point it took.
     - Medium
     - Both sides of each second simulation run at reltol 1e-5, bounded at
       0.1 % (0.5 % for the delay charge).
     - ``tests/test_characterise.py::test_arc_copies_run_together_match_each_run_alone``,
       on that nor2_1 point and on sg13g2_a21oi_1 at 40 ps and 4 fF.
   * - F11
     - No test held a capacitance group, in which up to four benches share
       a transient, against its points run alone.
     - Medium
     - Test added.
     - ``tests/test_characterise.py::test_capacitance_benches_run_together_match_each_run_alone``.
   * - F12
     - The smallest-step test ran its point alone, where the session runs it
       with its group (three copies on sky130 nand3_1).
     - Low
     - It runs the group that holds the point.
     - ``tests/test_waveform.py::test_smallest_step_runs_with_the_waveform``.
   * - F13
     - Nothing tested that a group whose points' edges differ is refused.
     - Low
     - Test added.
     - ``tests/test_characterise.py::test_group_with_unequal_edges_fails``.
   * - F14
     - The datasheet set the price of a transient, now of one copy per arc,
       beside the plan's price for one cell, and showed a model-load column
       that was written as a constant.
     - Low
     - The datasheet gives the price of a point beside it, and the constant
       column is gone.
     - ``tests/test_report.py`` and the characterisation datasheet, sections
       1 and 2.
   * - F15
     - The clamp of a clamped copy outside a group kept the last clamp wave,
       so it moved during other transients and added breakpoints.
     - Low
     - A resting clamped copy holds the level that its inputs, all low,
       give.
     - ``tests/test_characterise.py::test_single_input_cell_is_held_by_a_clamp``.

12 Review of the Monte Carlo change
===================================

The change of the sky130 section loader, the Monte Carlo samples and the
distributed runs was given, with the opal-ring specification and the whole
opal-ring architecture, to one reviewer who had no part in it (findings M1 to
M6), and the revised Monte Carlo plan, with the sampling left to signoff, to
a second one (findings M7 to M11). The findings are those of Design review of
the architecture plan, section 3. The benches are kept in a folder a kit
(signoff/benches/KIT/ring_CELL_PIN.sp), because both kits have a nand3_1 and
signoff names a bench's figures by the bench alone.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - A worker that does not share the caller's folders re-runs whole
       sessions or Magic, because every sky130 deck names the extraction by
       an absolute path and the cache lies under the worker's own build
       folder.
     - High
     - Not built yet. Distributed runs wait for the corners and flavours
       that need them, and then come as self-contained jobs with every
       non-kit include carried as text. They stand on signoff/pending under
       ``opal:more-corners`` and ``opal:asap7-flavours``.
     - None yet; the planned test is a local cluster whose workers have
       separate folders.
   * - M2
     - Both runs of "the same seed twice" rendered one deck, so the second
       was a cache hit, and a seed written as ``set rndseed`` would pass.
     - Medium
     - The project runs no samples and no seed check. signoff sets
       ``.option seed`` for each sample, and a bench sets none.
     - ``tests/test_bench.py::test_bench_holds_no_seed_models_or_cells``.
   * - M3
     - The sky130 trial ran the kit's schematic netlist, whose nand3_1 A ring
       runs at 1153 ps against 1826 ps on the Magic extraction.
     - Medium
     - The benches run on the configured netlists, and each ring's nominal
       period from signoff is held to the project's ring transient reference
       within 0.1 %.
     - ``tests/test_montecarlo.py::test_nominal_against_the_ring_transient``,
       ``opal-ring check --mc`` on the CI subset in every ``.ci/run``, and
       the ``bench_on_c`` fault of signoff/sky130.toml, which wires the A
       bench on pin C (2144.97 ps against the A ring's 1825.87 ps).
   * - M4
     - A section file written in the run folder is missing when the key is
       taken, or deleted before ngspice reads it.
     - Medium
     - One file a kit and section, build/models/sky130_tt.lib.spice,
       written before any key and again only when the kit's library changes.
     - ``tests/test_models.py::test_second_run_hits_and_a_nested_byte_misses``
       and ``tests/test_models.py::test_characterise_key_reads_the_section_file``.
   * - M5
     - A bootstrap interval of the σ/μ ratio excluded 1 in 5.8 % to 9.1 % of
       trials with equal variances.
     - Low
     - The F test decides, and the ratio's F interval is printed beside
       the verdict.
     - ``tests/test_montecarlo.py::test_equal_spread_with_unequal_means_is_not_decided``
       and ``tests/test_montecarlo.py::test_ratio_of_one_and_a_half_is_decided_in_both_orders``.
   * - M6
     - The CI subset with its nominal runs was priced at 3.5 core-minutes
       on sky130 and 8 on sg13g2 only under signoff.
     - Low
     - The subset is the three nand3_1 rings of each kit at 10 samples, and
       ``.ci/run`` is timed on two cores.
     - The two-core ``.ci/run`` of the characterisation datasheet,
       section 2.
   * - M7
     - An F test on raw periods compares σ, not σ/μ: with equal σ/μ the
       slower bottom ring of sky130 nand3_1 would be called more variable.
     - High
     - The F test is taken on the ratio of squared σ/μ.
     - ``tests/test_montecarlo.py::test_equal_spread_with_unequal_means_is_not_decided``.
   * - M8
     - A ring with one sample that prints no ``period``, or with no bench,
       leaves its stretch rows unmeasured, which signoff only notes.
     - High
     - ``opal-ring check --mc`` fails on every figure that its ring list
       expects and the report lacks, and ``.ci/run`` runs it after the
       sign-off runs.
     - ``tests/test_montecarlo.py::test_garbled_report_fails``,
       ``tests/test_montecarlo.py::test_every_absent_figure_is_listed`` and
       ``tests/test_montecarlo.py::test_sim_values_without_a_figure_list_each_one``,
       on the header-only table that ``signoff sim`` leaves when a bench's
       measure finds nothing. No planted fault drives this path on signoff's
       own output in CI, because a second bench fault would cost about a
       minute of the two-core budget.
   * - M9
     - The kits' locked limits did not hold the CI subset.
     - Medium
     - The locked sky130 and sg13g2 limits hold the nine rows of the
       nand3_1 rings at 10 samples.
     - ``signoff lock``, and the spec rows of each ``signoff run`` in
       ``.ci/run``.
   * - M10
     - The pending row ``sg13g2:arcs:...`` does not match the configuration
       name ``sg13g2-mc``, so a release of the study fails on the true
       'tool:' item.
     - Medium
     - The row is keyed ``sg13g2*:arcs:...``, and a release runs the study's
       configurations with ``--only arcs`` first.
     - ``tests/test_pending.py::test_row_for_both_configurations_of_a_kit``.
   * - M11
     - signoff's seed of sample k does not depend on the bench, so the rings
       of one cell draw the same mismatch device for device, while the F
       test assumes independent samples.
     - Medium
     - The benches stay one ring each, the pairing is stated in the check
       and the study, and the F test is kept, because positive pairing makes
       it conservative.
     - ``tests/test_montecarlo.py::test_paired_samples_reject_less_often_than_the_level``.

13 Change made with the Monte Carlo benches
===========================================

The change below was made to the plan of the Monte Carlo study while its
planted fault was being built, and was given to one reviewer who had no
part in it, with the opal-ring specification and the whole opal-ring
architecture.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Change
     - Measured cause
     - Change
     - Test or run
   * - C12
     - A bench ran 10 periods of the calculator's period and measured from
       the 4th to the 9th rising edge of node 0, about 8.5 periods after the
       enable edge. The sky130 nand3_1 A bench wired on pin C (the
       ``bench_on_c`` fault) runs 18.9 % slower than the period that it
       runs for: its 9th rising edge came at 18.445 ns against a stop of
       18.244 ns, so the measure found nothing, signoff left the rows
       unmeasured with a note, and the nominal check could not compare it.
     - A bench runs 12 periods, which gives the measure's edges to a ring up
       to 1.41 times the period that it runs for. The measured window is
       counted in edges, so it does not move.
     - ``tests/test_bench.py::test_bench_runs_twelve_periods_and_measures_five_after_three``,
       and the ``bench_on_c`` fault of signoff/sky130.toml, measured at
       2144.97 ps and failed at +17.5 % by ``opal-ring check --mc``.

The reviewer ran the sky130 nand3_1 A bench and the sg13g2 nand3_1 C bench
through plain ngspice at 10 and 12 periods (1825.87 ps and 1666.19 ps, every
printed digit equal, so the nominal and mean checks and the sample pairing
are unchanged), checked that all 19 benches measure from the 4th to the 9th
rising edge, and found every wrong-pin bench of the study list within the
new margin (the slowest, sky130 nor3_2 C wired on A, at 1.345 times its
period). A run costs about 20 % more transient iterations. The findings and
what was done about each are given below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - A copy of the A bench wired on pin C, left by applying the fault's
       patch by hand, was committed beside the benches, and the bench test
       looked at ``*.sp`` files alone.
     - Medium
     - The file is removed, and every file of a kit's bench folder must be
       a bench of the study list.
     - ``tests/test_bench.py::test_committed_benches_are_the_study_list``.
   * - G2
     - Finding M8 named the ``bench_on_c`` fault as its test, which after
       C12 measures every figure and is caught by the nominal check.
     - Medium
     - ``bench_on_c`` stands under M3. M8 is held by the tests of absent
       figures, one of them on the header-only table that ``signoff sim``
       leaves when a measure finds nothing.
     - Rows M3 and M8 of section 12.
   * - G3
     - The two-core time of ``.ci/run`` was not measured with the Monte
       Carlo subset and the bench fault, which add about 55 sky130 and 33
       sg13g2 bench runs.
     - Medium
     - ``.ci/run`` is timed on two cores.
     - The characterisation datasheet, section 2.
   * - G4
     - The fault patch said "about 15 % slower" where the ring is 17.5 %
       slower than the A ring's transient and 18.9 % slower than the period
       that the bench runs for.
     - Low
     - Both figures are given.
     - tests/faults/bench_on_c.patch.
   * - G5
     - The README cited change C12 before this section existed.
     - Low
     - This section.
     - None.

14 Review of the CI sample, ASAP7 and layout changes
====================================================

Changes C13 (CI on a fixed sample of a committed library), C14 (the ASAP7
flavours) and C15 (the layout by stage) were given to one reviewer who had
no part in them, with the opal-ring specification and the whole opal-ring
architecture. The findings are those of Design review of the architecture
plan, section 4, with the severity given there.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N1
     - A sample of one cell of every kind took 1301 of the twelve cells'
       2037 core-seconds, and the CI ring list still held a pin of every
       cell, so ``check`` started the other cells' sessions from an empty
       cache and brought the whole characterisation back unseen.
     - High
     - The sample (opal_ring/cells/ci.txt) is the enable gate and nand3 of
       each kit, the cells that planted faults build and sky130 a21oi_1.
       Every ring list that CI names holds sample cells and sample enable
       gates only, and ``check --cells`` refuses a ring that needs another
       cell before any run. The CI families run three loops, one job a
       loop.
     - ``tests/test_library.py::test_every_ring_of_the_ci_lists_has_sample_cells``,
       ``test_check_refuses_a_ring_outside_its_cell_list``,
       ``test_the_ci_families_run_three_loops_each``,
       ``tests/test_check_run.py::test_every_loop_is_a_job_and_a_family_is_compared_once_all_its_loops_are_in``,
       and the two-core ``.ci/run`` with each phase timed in the
       characterisation datasheet, section 2.
   * - N2
     - The sg13g2 pF fault builds sg13g2_nor2_1 under ``build/lib`` while
       the configuration read the committed nor2_1 from ``lib/``, so the
       arcs passed and the fault was not caught.
     - High
     - Every cell that a fault builds is in the sample and read from
       ``build/lib``, and each configuration lists its Liberty files one by
       one, with one ``[[rebuilt]]`` entry per sample cell.
     - ``tests/test_library.py::test_every_fault_build_cell_is_in_the_sample``,
       ``test_each_configuration_signs_off_the_sample_as_built_and_the_rest_as_committed``,
       and signoff's fault check in every ``.ci/run``.
   * - N3
     - ASAP7 netlists reach each device through ``PM_`` parasitic
       subcircuits, so stack positions, the floating-net check and the
       ring trace find no device on a pin.
     - High
     - A topology view that flattens the ``PM_`` instances, merges nets
       joined by resistors and drops capacitors.
     - ``tests/test_asap7.py::test_stacks_of_every_flavour`` (NAND3xp33 A
       top and C bottom, NOR3xp33 A top of the PMOS stack, NAND2xp33 B top,
       in all three flavours), ``test_gate_cut_from_its_pin_floats``,
       ``test_drain_cut_from_the_stack_floats``,
       ``test_ring_trace_reads_the_view`` and
       ``test_conversion_of_a_made_up_cell``. The ring transient reference on
       ASAP7 rings comes with the ASAP7 rings.
   * - N4
     - The sg13g2 ``.spiceinit`` with ``$PDK_ROOT`` expanded gave one key
       with PDK_ROOT=/opt/pdk and another through a symbolic link to the
       same tree, so a library written on one machine was stale on
       another.
     - Medium
     - The session key writes paths under ``$PDK_ROOT`` and ``$FLOW_HOME``,
       as given or through their links, as those names, in the deck, the
       ``.spiceinit``, the names of the files reached and the build
       folder's own files. ``$FLOW_HOME`` defaults to /opt/orfs/flow.
     - ``tests/test_cache.py::test_linked_kit_root_gives_the_key_of_the_real_path``,
       ``test_kit_copied_elsewhere_gives_the_same_key``,
       ``test_a_changed_byte_changes_the_portable_key``,
       ``test_build_file_naming_the_kit_keys_the_same_through_a_link`` and
       ``test_installed_kit_through_a_link_keys_as_the_real_path``.
   * - N5
     - ``waveform``, ``map``, ``caps --built``, ``caps --stale`` and
       ``check`` name no cell, so an ASAP7 flavour could not follow from a
       cell's suffix.
     - Medium
     - Each flavour is a kit on the command line, a bare ``asap7`` is an
       error that lists the three, and a cell whose suffix is not its kit's
       is an error.
     - ``tests/test_asap7.py::test_bare_asap7_lists_the_flavours`` and
       ``test_cell_of_another_flavour_fails``, and the cases of bare
       ``asap7`` and of a cell of another flavour in
       tests/cases/cli/inputs.toml.

The reviewer also found that the flat package broke the import rule of the
layout by stage in two places: the stage figures took ``cell_plan`` and
``ring_state`` from the ring calculator, which imported the results back, and
the ring transient, OpenSTA, variable-length and study modules took
``Comparison`` and ``run_cached`` from the references. The regrouping moved
both pairs into the characterisation folder, and
``tests/test_layout.py`` fails on an import from a folder below and on every
circle of modules, each with a planted case in a copy of the package.
