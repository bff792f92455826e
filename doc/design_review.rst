=====================================
Slipr design review findings
=====================================

1 Scope
=======

This table follows the findings of the design review of the architecture (revision 1, findings R1 to R8), the cases of the second review of the plan (S1 to S5), the findings of the review of revision 3 (T1 to T4), what the review of the five landed pads saw (architecture section 13), findings U1 and U5 of the review of revision 4, and the cases of the third review with finding V5 of the review of revision 5. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A finding whose part is not built yet names the part that will carry its test, and that part stands in ``signoff/pending``.

2 First review
==============

The findings of the first review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - sg13g2_IOPadIn trips at 7 to 18% of the pad swing, so its rising pad to p2c delay is negative at large slews, and a log of the table turns to NaN.
     - Delays are written as measured. Every table and N1 figure is checked finite before it is written, and a non-finite value is an error. The surrogate's shift to the start of the ramp comes with the surrogate.
     - ``tests/test_negative_delay.py`` runs ngspice at 3.5 ns and 0.096 pF and asks for a negative rise delay. ``tests/test_tables.py`` asks that a NaN fails. The surrogate's zero-crossing test comes with the surrogate.
   * - R2
     - high
     - H1 dropped missing held-out corners before judging, so the surrogate faults could not be caught.
     - Not built yet. H1 is to score every held-out corner before any library is written.
     - The surrogate part (``slipr:surrogate:model`` in ``signoff/pending``).
   * - R3
     - high
     - N1 asked for reverse bias that diodes resting at a rail can't have.
     - N1 bounds forward bias below 0.25 V and the tt charge share below 0.1%.
     - ``tests/test_diode_bias.py``, and N1 on every characterised run in CI (``build/reports/<corner>/<cell>.n1.txt``).
   * - R4
     - high
     - A disable delay timed through a 1 kohm pull resistor carries the fixture's RC.
     - Fixed. The disable delay runs from c2p_en at 50% to the driver's current falling to 10% of its held value, with the pad held still by an ideal source, so it does not depend on the load. The fixture's move less its RC is reported against it for the record, 9% to 18% earlier at the first slew and 1 pF (D1 in CI at 1c7562b).
     - ``slipr/decks/three_state.py`` (disable deck), check D1 (``slipr/checks/disable_delay.py``, ``build/reports/<corner>/d1.txt`` in CI) and ``tests/test_disable_delay.py``.
   * - R5
     - high
     - The path used a pad and buffers that had no library, and its core load sat below the first p2c index.
     - The p2c load axis gains 0.005 pF before the kit's first point. The path itself is not built yet.
     - ``tests/test_characterise_stimulus.py`` for the added load. The path part (``slipr:path:correlation``).
   * - R6
     - high
     - The kit header's single template fits none of the pads.
     - Index grids are read for each cell and arc from the kit's cell groups, and every table of an arc must share one grid.
     - ``tests/test_characterise_stimulus.py``, and signoff's arcs items, which compare each arc at a grid point and between points.
   * - R7
     - high
     - One configuration at three corners would overrun the CI budget.
     - ``signoff/sg13g2_io.toml`` holds the pads at the typical kit corner only. The path and surrogate configurations come with their parts.
     - ``runs/budget.md``, with runs and core-seconds per arc at the typical and the slow corner, the time of one sg13g2_IOPadOut30mA run at 30 pF at ss_1p08V_3p00V_125C, and the CI step times.
   * - R8
     - medium
     - C1 compared charge over swing with capacitance at one bias.
     - C1 integrates the AC capacitance over a DC sweep across the swing and divides by the swing, with the 5% bound kept.
     - ``tests/test_capacitance_check.py``, and C1 on every measured pin in CI (``build/reports/<corner>/c1.txt``).

3 Second review
===============

The cases of the second review were found by reading the plan. The table below gives what each case showed and what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - id
     - case
     - outcome
     - covered by
   * - S1
     - With the pad held by a 1 kohm pull, the pad's own capacitance keeps a share of the pull current flowing after the driver is off, so a 10% current criterion adds the fixture's RC at light loads.
     - Holds for the plan, by the charge split of the case. Fixed. An operating point against the 1 kohm pull finds the driven level, and an ideal source then holds the pad there while the current of the driver alone is timed. D1's second method is made at the smallest load, 1 pF, on both rails of both three-state pads.
     - ``slipr/decks/disable.sp``, check D1 in CI and ``tests/test_disable_delay.py``.
   * - S2
     - A predicted library at a corner outside the split is written unchecked.
     - Holds for the plan. Not built yet. Every predicted library is to be scored at its own corner on a fixed few fresh points before it is written.
     - ``slipr:surrogate:predicted-corners``.
   * - S3
     - CI scores one held-out corner, so a new miss at another passes.
     - Holds for the plan. Not built yet. CI is to predict every held-out corner and score each arc there at a fixed few off-grid points.
     - ``slipr:surrogate:held-out-in-ci``.
   * - S4
     - One pooled median over all entries hides a cell whose tables are all wrong.
     - Holds for the plan. Fixed. K1 bounds each cell's median as well as the pooled one.
     - ``tests/test_kit_median.py`` (one cell 100% off among many at 3%), and the fault ``dropped_fingers`` of ``signoff/sg13g2_io.toml``, a netlist render that loses every second clamp finger, which K1 must fail on the cell's median.
   * - S5
     - Grid points added at one corner break the surrogate's entry-by-entry pairing of tables.
     - Holds for the plan. Fixed. The grids are read once from the kit's typical library, and added points stand in ``slipr/grids.toml``, which ``slipr/arcs.py`` merges into the grid of every corner. H1's points on every arc are not built yet.
     - ``tests/test_grids.py``, which asks that every committed point lies in its arc's grid, and ``slipr:grid:every-arc`` in ``signoff/pending``.

4 Review of revision 3
======================

The findings of the review of revision 3 came from short ngspice runs on the project's netlist render. The table below gives each finding with what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - T1
     - high
     - D1 compared the current-based disable delay with the voltage method less RC, which times a different event, 17% apart on sg13g2_IOPadTriOut16mA at 1 pF.
     - Fixed, with one change to the review's method. The recorded driver current is passed through the pull fixture by calculation and its 10% move is compared with a direct run of the fixture. The driver works in its linear region against the pull, so its current grows as the pad moves. A calculation from the held-level current alone landed 9.0% early on sg13g2_IOPadTriOut16mA and 22.4% early on sg13g2_IOPadInOut30mA, high to Z. D1 therefore records the current at five held levels across the move. The calculation lands within 3.6% of the direct fixture on both rails of both pads at tt_1p20V_3p30V_25C (``slipr d1`` at 4f949a2).
     - Check D1 (``slipr/checks/disable_delay.py``), whose report gives the five-level, two-level and one-level figures, and ``tests/test_disable_delay.py``, whose closed-form RC step response fails with C doubled or the rail swapped.
   * - T2
     - high
     - The largest step followed the expected delay, which crosses zero on sg13g2_IOPadIn, and sg13g2_IOPadOut4mA at ff_1p65V_3p60V_m40C stopped with "Timestep too small" at the end of a falling ramp.
     - Each transient states a largest step from the input ramp and the expected output transition. A run that stops with "Timestep too small" is run once more with gear integration, counted in its run report, and a second stop fails the run.
     - ``tests/test_step_control.py``, which runs that point and sg13g2_IOPadIn at ss_1p08V_3p00V_125C and 3.5 ns in ngspice and tests the retry rules, and ``runs/kit_corners.md``, which lists every retry at the six shipped corners.
   * - T3
     - high
     - sg13g2_IOPadIn's rising delay crosses zero between grid slews, and the crossing moves with the corner, so points added at one corner leave other corners' interpolation off.
     - Points are chosen from one dense sweep of slews and loads at eleven corners from ff -40 C to ss 150 C and kept in ``slipr/grids.toml``, which every corner's grid takes in. The sweep added 0.3, 0.9, 1.6 and 1.8 ns and 0.012 pF.
     - ``runs/slew_sweep.md``, ``tests/test_offgrid_cases.py``, which runs the typical corner's drawn point and the slow corner's point in ngspice, and ``tests/test_grids.py``.
   * - T4
     - medium
     - Kept results lived in run folders that are removed after a good run, and their key left out the ``.spiceinit``, the OSDI model code and the ngspice version, so nothing was reused and a kit or simulator update would have reused stale tables.
     - Every finished run's results are kept in ``build/cache/`` under a SHA-256 key of its deck, run files, every model file that its includes reach, the ``.spiceinit``, the OSDI files that it loads and the ngspice version (``slipr/cache.py``). A failed run is never kept. ``slipr lib``, H1 and ``slipr study`` read the cache, and signoff's copy of ``build/`` carries it into each fault's copy. C1 and D1 run their own decks and do not use it.
     - ``tests/test_cache.py``, whose key changes with the netlist, a model file reached through a nested include, the ``.spiceinit``, an OSDI file and the ngspice version, and ``tests/test_study.py``, which stops a study of sg13g2_IOPadIn in ngspice after 24 of its runs and resumes it, simulating only the decks not kept. The first part of the slice records what a resumed study saved (``runs/slice_1.md``).

5 Review of the landed pads
===========================

A review of the five pads as landed ran them from a clean clone of ba77b79 and read the code. The architecture's section 13 lists what it saw and the change that each asked for. The table below gives each row with what was done and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - seen
     - outcome
     - covered by
   * - Five pads at the typical corner cost about 2,400 core-seconds with their own checks, and CI took 26 min 48 s on 2 cores.
     - Measured per arc and cell. The narrower step rule and the fixed sample of C1 and D1 are not built yet.
     - ``runs/budget.md``.
   * - The 0.02 ns slew's run keeps a quarter of its ramp as its largest step for the whole run.
     - The step rule was measured against a fixed-step reference of 1 ps. The timing decks of the four output, three-state and bidirectional pads take the least of the transition over 40 and the unloaded edge over 4, with reltol 1e-4, and sg13g2_IOPadIn keeps the ramp rule.
     - ``runs/step_rule.md`` (``python3 study/step_rule.py`` at c9e423e) and ``tests/test_step_rule_study.py``.
   * - OpenSTA warns on a disable arc without transition tables.
     - Disable arcs carry the driver current's fall from 90% to 10% as their transition.
     - ``tests/test_liberty_writer.py``, signoff's liberty check, and D1's rows of the written transition against the held-level record.
   * - sg13g2_IOPadOut4mA's cell_fall at 7 and 10 pF dips with slew where a 4 ps-step run rises.
     - The step rule's study took in these points. Under the adopted rule the 7 pF row rises with slew, as the 1 ps reference does.
     - ``runs/step_rule.md``, section 6.
   * - The drive current of every output pad lies within 0.1% of the kit's rated current.
     - No change.
     - The review's run.
   * - The slice varies iovdd only together with the process corner, and vdd only at tt.
     - Not built yet. The surrogate's split adds corners that vary both inside each process corner.
     - ``slipr:surrogate:model`` in ``signoff/pending``.
   * - D1's bound rows compared two pad moves of the fixture, so a disable delay measured at the wrong share of the held current would pass.
     - D1 crosses the recorded held-level current itself at 10% and at 90% and compares the written cell_rise, cell_fall and transitions at the first slew and smallest load, 5% or 2 ps.
     - ``tests/test_disable_delay.py`` (``test_record_delay_by_hand``, ``test_main_bounds_the_delay_by_the_record``), and the fault ``disable_target``, which moves the product's target to 90% and fails D1 by 283 and 731 ps, applied by ``tests/test_disable_target_fault.py`` and by ``signoff run``.
   * - An N1 miss stays out of the library and on the list with its figure, but a larger miss under the same key passed.
     - A left-out arc's row states its measured figure as the N1 report prints it, and ``slipr lib`` fails on a missing row, a row whose figure differs and a row whose arc now passes. The pending screen knows N1's code.
     - ``tests/test_left_out.py``, ``tests/test_n1_split.py``, which feeds made-up run results through the characteriser's own split, and ``tests/test_pending.py``.
   * - signoff's reference check answers N/A for the pads while the kit's sg13g2_io Liberty ships all five at typ_1p2V_3p3V_25C.
     - A 'tool:' row under ``slipr:signoff:reference`` names K1 as the check that stands in. The pending screen admits a 'tool:' row only for such an item and only where it names its stand-in.
     - ``tests/test_pending.py`` and K1 in CI.
   * - signoff's logic bench pulls a disabled pad with 35 uS for 7.1 ns and reads it far from the rail.
     - The 'tool:' rows give the figures of the ``signoff run`` at ba77b79, 35.0 uS for 7.09 ns on sg13g2_IOPadTriOut16mA and 20.2 uS for 12.30 ns on sg13g2_IOPadInOut30mA.
     - ``tests/test_three_state_logic.py``, which stands in for these items.
   * - sg13g2_IOPadInOut30mA's pad to p2c arc is left out on a bias proxy alone.
     - N1 repeats a tripping run with the kit's own card on every diode instance of its tripping pairs, and the arc passes when no measured value moves by 0.1% or 1 ps. At the typical corner the repeat of the 0.12 ns deck stops at its count of 5000 time points, so the arc stays out.
     - ``tests/test_n1_second_look.py``, and ``slipr:arc:sg13g2_IOPadInOut30mA/tt_1p20V_3p30V_25C/pad_to_p2c_combinational`` in ``signoff/pending``, with its figures.

6 Review of revision 4
======================

The review of revision 4 worked by reading the plan. Its findings U1 and U5 bind parts built so far, and are listed below. U2 to U4 bind the surrogate, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - U1
     - high
     - The plan passed the recorded driver current through the pull fixture as a fixed current. A driver held against 1 kohm sits in its linear region, so a current fixed in pad voltage lands the pad's 10% move early and D1 would fail a correct cell.
     - The project had built the fixture with the current recorded at five held levels, i(t, v) piecewise linear in v. Only the plan's text was wrong, and revision 4 states the five levels.
     - ``tests/test_disable_delay.py::test_fixed_current_lands_early_against_five_levels``, in which the one-level calculation lands 37.03 ps early against the five-level one on a linear driver, on both edges.
   * - U5
     - high
     - At about 2,900 core-seconds a corner with H1, the 30-corner slice would take 24 core-hours, 12 hours on 2 cores, in one issue's runs, and a new machine loses the cache.
     - The direct corners run in parts, each a committed study file that ``make study`` runs through ``build/cache/``, so a stopped part resumes on the machine that ran it. The first part, ``study/slice_1.toml``, holds the ten typical corners, and the second, ``study/slice_2.toml``, the slow and fast rows with the three shipped corners that the first lacks. The split additions are the next part and are not built yet.
     - ``tests/test_study.py`` and the recorded runs of the two parts, ``runs/slice_1.md`` and ``runs/slice_2.md``, which give their core-seconds per cell and corner and the estimate of the split additions.

7 Third review
==============

The third review ran the landed project from a clean clone as a user would, and read it. Its cases bind parts built so far, and each row below gives the failing case, the fix and the tests that cover it. Every test named here failed on the product before its fix. Finding V5 of the review of revision 5 is the transit-time scan's row.

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 26

   * - part
     - failing case
     - fix
     - covered by
   * - ``make lib`` at a corner the kit does not ship
     - ``make lib CORNER=tt_1p20V_3p30V_85C`` wrote the five libraries and ended with status 2 at K1, "the kit ships no library", and likewise at 0 C. ``make lib CELLS=sg13g2_IOPadIn`` ended with status 2 at D1, which judged no arc. Once K1 went on, a real run at 85 C and at 0 C stopped at C1 on sg13g2_IOPadOut4mA's c2p. At 85 C a note that ngspice writes on stderr split a result line of its block-buffered stdout, and at 0 C a failed gmin stepping counted as a failure although source stepping then found the operating point.
     - K1, D1, the C1 sample and Y1 print one line naming the corner or cells and what they lack, ``<check> <corner> does not apply``, and exit 0. Where they apply they fail on a miss as before. ngspice's stdout is flushed a line at a time (``stdbuf -oL``), and a failed gmin or source stepping is no failure, since a run whose last method fails reports its own error or lacks its measures.
     - ``tests/test_make.py::test_make_lib_goes_on_past_checks_that_do_not_apply``, ``tests/test_kit_median.py::test_command_does_not_apply_at_an_unshipped_corner`` and ``::test_command_at_a_shipped_corner_judges`` (a 26% table fails), ``tests/test_disable_delay.py::test_main_does_not_apply_without_a_disable_arc``, ``tests/test_capacitance_check.py::test_c2p_small_signal_run_reads_its_whole_log`` (real runs at 85 and 0 C), ``tests/test_spice_log.py::test_operating_point_found_by_a_later_method_is_no_failure``.
   * - signals through make
     - SIGTERM to make ended make, while the recipe's shell left the Python process, its workers and two ngspice runs running.
     - Each recipe line that runs slipr, pytest or signoff hands its shell over with ``exec``, so make's SIGTERM reaches the Python process, which ends its workers and runs.
     - ``tests/test_make.py::test_sigterm_to_make_leaves_no_process`` (five processes survived before the fix) and ``::test_make_hands_each_long_command_over``.
   * - run cache integrity
     - One changed digit in a stored result was read back without a word, and a cell_rise value of the library moved from 0.0345774 to 0.0395774 ns. A garbled file stopped every later command until the file was deleted.
     - Each stored result carries the sha256 of its results. A file that fails its digest, does not parse, carries another key or no digest is named in one line on stderr, moved to ``build/cache/aside/`` and simulated again. ``slipr cache --sign`` signs the entries stored before the digest once and says how many. It signed 3964 entries of the slice's cache here, and none on a second run.
     - ``tests/test_cache.py::test_changed_digit_and_garbled_file_give_the_clean_library`` (a real ``slipr lib`` of sg13g2_IOPadIn), ``::test_changed_digit_simulated_again``, ``::test_garbled_file_simulated_again``, ``::test_sign_signs_old_entries_once``.
   * - H1's removal of a missed arc
     - A copy of the product in which H1 keeps a missed arc in the tables passed the whole suite apart from spice tests, and the planted fault ``h1_grid_point`` looked only for the words "H1 missed".
     - ``slipr lib`` reads each written library back against its table file and fails by name on a left-out arc that is present or a written arc that is missing. The fault's ``says`` is the read-back's line.
     - ``tests/test_h1_library.py::test_missed_arc_absent_from_the_written_library``, which forces an H1 miss on made-up runs, writes the library and parses it, and fails on a copy whose removal line is undone, and ``::test_left_out_arc_present_fails``.
   * - temperature inversion
     - Each neighbouring step was judged against 0.2% or 0.5 ps, so a delay falling 0.15% a step was called flat at 3, 6 or 11 temperatures. sg13g2_IOPadIn's fall at the first slew and last load at 1.20 V drops at every step from 592.4 to 586.0 ps, and the report gave only two short spans.
     - A span runs from one extreme of the delay to the next. It falls when its total fall passes the band and no rise inside it passes the band, in one step or over several. The reports of both parts of the slice were written again by ``slipr inversion`` from their table files.
     - ``tests/test_inversion.py::test_linear_trend_same_at_every_density``, ``::test_fall_of_a_small_share_each_step_falls``, ``::test_slow_fall_of_the_slice_falls_whole``, ``::test_equal_rise_and_fall_turn_at_the_extreme``.
   * - N1's second look (V5)
     - With the kit's ``dantenna`` card (tt 700.9 ns) the 0.12 ns pad to p2c transient of sg13g2_IOPadInOut30mA crawls at 0.3001 ns under every solver setting tried, so the repeat stopped at its count at every corner of the slice and the arc stayed out on a run that could not end.
     - Where the repeat stops at its count, a scan runs the same deck at the kit's cards with tt divided by 10000, 1000 and 100, takes every value from waveforms written at 15 digits, and passes only if every point converges, every move is resolved and grows in proportion to tt within a factor of 2 a decade, and the move at tt divided by 100, times 100, is below the second look's allowance. A pass is stated in the N1 report and the arc's Liberty comment as resting on a scaled move.
     - ``tests/test_n1_scan.py`` (a factor of 2 just inside and past on each decade, moves in both orders, a point that does not converge, a move that can't be resolved, a garbled waveform and log). Run at the slice's 25 corners (``runs/n1_scan.md``), the scan passes at ss_1p08V_3p00V_m40C, ff_1p32V_3p60V_m40C and ff_1p65V_3p60V_m40C, where the arc is now written, passes H1, and is taken in by K1 at the two fast corners (``runs/kit_corners.md``). It does not converge at 20 corners and is out of proportion at the two tt corners at -40 C, and those rows in ``signoff/pending`` state its verdict.
   * - empty run folders
     - A good run of sg13g2_IOPadIn left 11 empty ``h1_*`` folders under ``build/runs/<corner>/<cell>/``.
     - An H1 point runs in its own folder, which a good run removes and a failed run keeps with its log.
     - ``tests/test_holdout.py::test_good_runs_leave_no_folder`` and ``::test_failed_run_keeps_its_folder_alone``.
