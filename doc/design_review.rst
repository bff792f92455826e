=====================================
Slipr design review findings
=====================================

1 Scope
=======

This table follows the findings of the design review of the architecture (revision 1, findings R1 to R8), the cases of the second review of the plan (S1 to S5) and the findings of the review of revision 3 (T1 to T4). Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A finding whose part is not built yet names the part that will carry its test, and that part stands in ``signoff/pending``.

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
     - ``slipr/characterise.py`` (disable deck), check D1 (``slipr/checks/disable_delay.py``, ``build/reports/<corner>/d1.txt`` in CI) and ``tests/test_disable_delay.py``.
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

The findings of the review of revision 3 came from short ngspice runs on the project's netlist render. The table below gives those that bind parts built so far, with what was done.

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
