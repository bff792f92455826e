==========================
Slipr characteriser
==========================

1 Design
========

The characteriser reads a pad's hierarchy from the kit's ``sg13g2_io.spi``, simulates each table point in ngspice 45 with the kit's models, and writes one Liberty library per cell and corner. It covers sg13g2_IOPadIn, sg13g2_IOPadOut4mA, sg13g2_IOPadOut30mA, sg13g2_IOPadTriOut16mA and sg13g2_IOPadInOut30mA today. Their arcs are listed below.

.. list-table::
   :header-rows: 1

   * - cell
     - arc
     - timing_type
     - timing_sense
   * - sg13g2_IOPadIn
     - pad to p2c
     - combinational
     - positive_unate
   * - sg13g2_IOPadOut4mA, sg13g2_IOPadOut30mA
     - c2p to pad
     - combinational
     - positive_unate
   * - sg13g2_IOPadTriOut16mA, sg13g2_IOPadInOut30mA
     - c2p to pad, with c2p_en high
     - combinational
     - positive_unate
   * -
     - c2p_en to pad
     - three_state_enable
     - positive_unate
   * -
     - c2p_en to pad
     - three_state_disable
     - negative_unate
   * - sg13g2_IOPadInOut30mA
     - pad to p2c, with c2p_en and c2p low
     - combinational
     - positive_unate

Every arc carries cell_rise, cell_fall, rise_transition and fall_transition tables. The senses and the three-state condition ``c2p_en'`` are those of the kit's Verilog and Liberty views. The stages and their code are listed below.

.. list-table::
   :header-rows: 1

   * - stage
     - writes
     - code
   * - netlist
     - ``build/netlist/<cell>.sp``
     - ``slipr/netlist.py``
   * - characterise
     - run folders, ``build/tables/<corner>/<cell>.json``
     - ``slipr/arcs.py``, ``slipr/characterise.py``, ``slipr/spice.py``, ``slipr/decks/*.py``, ``slipr/decks/*.sp``
   * - write
     - ``build/lib/<corner>/<cell>.lib``
     - ``slipr/liberty.py``
   * - check
     - ``build/reports/<corner>/``
     - ``slipr/checks/``, ``signoff run``

``make lib`` runs the checks K1, C1, D1, the views check and Y1 after the libraries are written. A check with nothing to judge at the corner or cells prints one line, ``<check> <corner> does not apply,`` followed by the reason, writes that line as its report and ends with status 0, so ``make lib`` goes on. K1 does not apply at a corner that the kit does not ship, and the line names the six that it ships. Sections 6.1, 7.1 and 8 give the cases of C1, D1 and Y1. A check that applies fails on a miss, and one whose input is missing or garbled fails too.

2 Netlists
==========

Each cell's netlist holds the kit's subcircuits under the cell, with every device line as the kit writes it. Two changes are made, and a test asks that they are the only ones.

1. Every ``dantenna`` instance points at ``slipr_dantenna``, a copy of the kit's subcircuit whose ``darea`` and ``dperim`` cards are copied as ``slipr_darea`` and ``slipr_dperim`` with the transit time tt removed. The copies are made from the kit's ``diodes.lib`` when the netlist is written and are never committed. ``dpantenna`` keeps the kit's cards, whose tt is 1 ps.
2. ``sg13g2_SecondaryProtection`` gains a 0 V source from node ``sub!`` to ``iovss``. ``sub!`` is the body terminal of the protection resistor (``rppd``) and is local to that subcircuit in ngspice, so it floats and the operating point reports a singular matrix. The cell's P guard rings sit on iovss, which is where the substrate is held.

The same text is the sign-off netlist and the device under test of every run, so a run folder holds what was simulated.

3 Measurement
=============

Each deck serves one arc at one input slew and sweeps the loads with ``alter``, one ``tran`` a load. The input is a straight ramp whose time between the slew thresholds of its own edge is the table's slew times the derate. A rising input takes the rise thresholds and a falling input the fall thresholds. The kit's header gives 10% and 90% on both edges and a derate of 1, so each full ramp lasts slew / 0.8. Each transient holds one rising and one falling input edge. Thresholds and derate come from the kit's Liberty header. The definitions are listed below.

.. list-table::
   :header-rows: 1

   * - quantity
     - definition
   * - delay
     - input at 50% of its swing to output at 50% of its swing; negative values are written as measured
   * - transition
     - output from 10% to 90% of its swing, or 90% to 10%
   * - pin capacitance
     - charge that an ideal ramp delivers into the pin divided by the swing, rise and fall apart, with the outputs loaded by the table's smallest load; the Liberty ``capacitance`` is their mean

Core pins swing between vss and vdd and pad pins between iovss and iovdd. The time after each edge is eight output time constants plus 0.5 ns. Each ``tran`` states its largest step, never less than 1 ps. The timing decks of the output, three-state and bidirectional pads take a fortieth of the expected output transition or a quarter of the cell's unloaded edge, whichever is smaller, and run with a relative tolerance (reltol) of 1e-4. sg13g2_IOPadIn's timing decks and every capacitance deck take a quarter of the input ramp or a fortieth of the expected output transition, whichever is smaller, at ngspice's default tolerance. The delay never bounds the step, because the input pad's rising delay crosses zero. The rules were compared with a 1 ps reference in ``runs/step_rule.md`` (``python3 study/step_rule.py`` at c9e423e). There the ramp rule differed from the reference by up to 1.19% (17.9 ps) and the rule now used by up to 0.21%, at 0.73 of the ramp rule's core-seconds per table point. The two values of the rule now used that lie past 0.2% are sg13g2_IOPadIn's, and that cell keeps the ramp rule, which gives the same two values. The time constant and the expected transition come from a drive estimate per cell (``slipr/arcs.py``), an unloaded transition plus 2.2 times a drive resistance times the load, which serves only to size the run.

Two retries are counted, and each is written in the cell's run report (``build/reports/<corner>/<cell>.runs.txt``) and in the ``budget`` record of its tables. The table below lists them.

.. list-table::
   :header-rows: 1

   * - failure
     - retry
     - limit
   * - ngspice stops with "Timestep too small"
     - the same deck with gear integration
     - once; a second such stop fails the run
   * - a measure falls outside the window
     - the window doubled
     - twice

Any other ngspice error, a result that is not a plain number, a failed measure after the last retry or a missing measure fails the run, and the error names the run folder and its log. A cell's run folders at a corner lie under ``build/runs/<corner>/<cell>/``, and the command that runs them holds a lock file beside that folder, ``<cell>.lock`` (``slipr/jobs.py``), so a second command on the same cell and corner and build folder stops at once with the folder named. Before the lock, a study and a ``slipr lib`` command that met on one corner of the slice's second part wrote into the same run folders, and each read the other's logs as measures missing (``runs/slice_2.md``).

Index grids are read for each cell and arc from the kit's typical library, and the same grid serves every corner. The p2c load axis gains a first point at 0.005 pF. Points added to a kit grid stand in ``slipr/grids.toml``, each with its cell, arc, axis and the run that showed its need, and ``slipr/arcs.py`` merges them into the grid of every corner. A point that the kit's grid already holds, a repeated point or a point without its run is refused. The added points are listed below.

.. list-table::
   :header-rows: 1

   * - cell and arc
     - axis
     - added points
     - shown by
   * - sg13g2_IOPadIn pad to p2c
     - slew
     - 0.3, 0.9, 1.6, 1.8 ns
     - ``runs/slew_sweep.md``
   * - sg13g2_IOPadIn pad to p2c
     - load
     - 0.012 pF
     - ``runs/slew_sweep.md``
   * - sg13g2_IOPadInOut30mA pad to p2c
     - slew and load
     - the same points
     - ``runs/slew_sweep.md`` on sg13g2_IOPadIn, whose level-down stage and core load the arc shares with its driver off

sg13g2_IOPadIn's rising delay crosses zero between the kit's slews, and at 0.088 pF the crossing moves from 0.45 ns of slew at ff_1p65V_3p60V_m40C to 1.52 ns at ss_1p08V_3p00V_150C (``runs/slew_sweep.md``, section 2, runs at daa9c8b). The points were therefore chosen from one sweep of the arc on a dense raster of slews and loads at eleven corners from ff -40 C to ss 150 C (``study/slew_sweep.py``). Each point was added where it left the fewest misses between grid points, a miss being an error above the larger of 5% and 2 ps, until none was left. The slews and load of the two off-grid cases below were never candidates, so that the cases stay between grid points. The cases are sg13g2_IOPadIn at tt_1p20V_3p30V_25C, 0.885 ns and 0.088 pF, and at ss_1p08V_3p00V_125C, 1.7 ns and 0.088 pF. ``tests/test_offgrid_cases.py`` runs both in ngspice in CI, each against the bilinear value of its four neighbouring grid points run afresh, within 5% or 2 ps in every table. Their figures on the kit's grid and on the grid with the added points are in section 5 of ``runs/slew_sweep.md``.

3.1 Enable and disable arcs
---------------------------

An enable run ramps c2p_en up with c2p at the level that gives the edge, high for a rising pad and low for a falling one. Until the ramp starts, a switch of 1 ohm holds the pad at the other rail, and it opens as the ramp starts. One deck serves one slew and sweeps the loads and both data levels, one transient each. Delay and transition are measured as for a combinational arc.

A disable run holds the pad with an ideal source, so that neither the pad's own capacitance nor the load carries current. An operating point with c2p_en high first finds the level that the driver holds against a 1 kohm pull to the other rail. The pull is then opened and the source holds the pad at that level, and c2p_en ramps down. The driver's current is the current through a 0 V source between the cell's pad port and the pad node. The table definitions are listed below.

.. list-table::
   :header-rows: 1

   * - table
     - definition
   * - cell_rise, low to Z
     - c2p_en at 50% to the driver's current falling to 10% of its held value, c2p low and the pull to iovdd
   * - cell_fall, high to Z
     - the same with c2p high and the pull to iovss
   * - rise_transition, fall_transition
     - the driver's current falling from 90% to 10% of its held value on the same edge

The value does not depend on the load, so a disable deck runs once per slew and its figures are written for every load of the table. OpenSTA warns on a disable arc without transition tables, and the current's fall is the part of the pad's release that belongs to the cell. The kit's own disable transition tables repeat its delay tables value for value.

The pad pin's capacitance of the three-state pads is measured with the driver off, c2p_en and c2p low, on a 0.6 ns ramp. Charge over swing on sg13g2_IOPadTriOut16mA at tt_1p20V_3p30V_25C moved by 0.04% between ramps of 0.02 and 1 ns, while the fastest ramps coupled the pad's edge through the driver's gate to drain capacitance and forward-biased the gate antenna diodes past N1's bound, by 546 mV at 0.02 ns and 273 mV at 0.12 ns (probe runs of the product's capacitance deck at e271184).

3.2 Run cache
-------------

A finished run's measured results are kept in ``<build>/cache/``, which outlives the run folders, and a rerun of an unchanged deck reads them instead of simulating (``slipr/cache.py``). A job that names the cache folder is keyed by the deck of its first attempt, with trapezoidal integration and the first window, so a run that needed a retry is found again under the same key. The stored results are everything the run returned, its attempts, retries and data file texts included. The key is a SHA-256 hash of the inputs listed below.

.. list-table::
   :header-rows: 1

   * - input
     - held in the key as
   * - deck
     - its text
   * - run files, the rendered netlist
     - each file's name and text
   * - measurements
     - the required measurement names and the names of the data files read
   * - model files
     - the text of every file that a ``.lib FILE SECTION``, ``.include`` or ``.inc`` line reaches from the deck, the run files and the model files in turn, every section of a ``.lib`` file included
   * - ``.spiceinit``
     - its text
   * - OSDI files
     - the bytes of every file that an ``osdi`` line of the ``.spiceinit`` loads
   * - ngspice
     - the version that ``ngspice --version`` prints

Include names are looked up in the order that ngspice 45 uses, first the run folder, then the sourcepath folders that the ``.spiceinit`` sets, then the folder of the including file. A probe run of ngspice 45 with one name in both a sourcepath folder and the including file's folder read the sourcepath's file. Model files stand in the key by the name written and their digest, never by their path, so a copy of ``build/`` in another checkout reads the same results. Each file is hashed once a process and its digest reused while its modification time and size stay the same.

A failed run is never kept, so a sweep that was stopped simulates again only the decks without a stored result. An include or OSDI file that can't be found fails the run. Each result is written to a temporary file beside it and renamed into place, so a stop during the write leaves no partial file. The run report counts the decks read from cache and their stored core-seconds apart from the core-seconds spent by the command, which a cached deck does not add to.

Each stored result carries a digest, the SHA-256 hash of its results written as JSON with sorted names, beside its key. The key and ``cache.FORMAT`` are those of the results stored before the digest, so a signed cache keeps every run. A reader trusts a stored file only when it parses, carries the key of its name, holds results and a digest, and the digest matches. The digest catches a one-ulp change of a stored number. Any other file is named on stderr in one line with what is wrong with it, as in ``cache: <path> has a digest that does not match its results, moved to <path>``, and it is moved to ``<build>/cache/aside/<name>.<n>``, where ``<n>`` is the first number not taken. The read then finds nothing, so the deck is simulated again and a fresh signed result is stored. A signed result that lacks a required measurement is set aside in the same way.

A result stored before the digest carries none, and the reader treats it as not to be trusted. Such a cache is signed once with ``python3 -m slipr --build build cache --sign``, run while no other command uses the cache. The command adds the digest to each entry that parses, carries its key and has none, and leaves signed entries alone. Entries that would not be trusted are moved aside as a reader moves them, and one whose digest does not match is never signed. The command prints how many entries it signed, found signed and moved aside, and a second run signs none. Each entry is rewritten through a temporary file and a rename. ``python3 -m slipr cache`` without ``--sign`` counts signed, unsigned and untrusted entries, names each untrusted one on stderr and changes nothing. It ends with status 1 while any entry is unsigned or untrusted.

4 Liberty
=========

The writer emits one library per cell and corner from the table file, with the kit's header units, thresholds and derate, and the corner's voltage map and operating conditions. Each cell takes its area, pad flags, cell_footprint, pad_drivers and bond_pads from the kit's views, and the header carries the kit's define_cell_area statements that the two pad counts need. Each pin names the kit's input_voltage or output_voltage group, and the header defines those groups with the corner's levels, 0 V to the supply of the pins that name them. The characterised range is written on every pin as listed below.

.. list-table::
   :header-rows: 1

   * - attribute
     - pins
     - value
   * - max_transition
     - inputs
     - the last slew of the arcs that the pin starts
   * - max_transition
     - outputs
     - the largest transition written for the pin, disable arcs aside, so that OpenSTA does not bind an output to the header's default
   * - max_capacitance
     - pad outputs
     - the load at which the pad's slowest transition reaches 1.2 ns, as section 4.1 gives it
   * - max_capacitance
     - core outputs
     - the last load of the arcs that end at the pin
   * - default_max_transition
     - header
     - the least max_transition of the inputs

An inout pad takes the least of its input and output limits. Where a pin has several arcs, it takes the least of their last points, so no table extrapolates inside the limit. A pin whose only arcs were left out on an N1 miss carries no limit. An output's max_transition is the largest transition of its tables, so a design within its input's slews and the pad's max_capacitance does not reach it, and OpenSTA flags a heavy load by its capacitance. ``slipr/sta/max_slew.tcl`` reads a written library with a small Verilog design in OpenSTA, and ``tests/test_sta_max_slew.py`` shows ``report_check_types -max_slew`` reporting c2p driven 0.1% past the last slew and passing it 0.1% inside. The same test adds ``report_check_types -max_capacitance`` to the script and shows the pad reported with a load 0.1% past its max_capacitance and passed 0.1% inside, with c2p at its last slew.

4.1 Pad load limit
------------------

The kit sets the max_capacitance of each output pad at the load where the pad's slowest output transition reaches 1.2 ns at its typical and fast corners, and the writer finds it the same way from the project's own tables. At each load, the slowest transition is the largest rise or fall transition over every slew of the pad's data and enable arcs. The disable arc stays out, since its transition is the driver's release, which no load sets. The load limit follows from these values as listed below.

.. list-table::
   :header-rows: 1

   * - slowest transition
     - max_capacitance
   * - reaches 1.2 ns between two loads
     - the load of the first crossing, linear between the two loads
   * - above 1.2 ns at the first load
     - the line through the first two loads, extended below the first load to 1.2 ns
   * - above 1.2 ns at the first load, with an extension that reaches 1.2 ns at no positive load
     - 0 pF, so that OpenSTA flags every load
   * - below 1.2 ns at every load
     - the last load, since the tables characterise no heavier load

The data and enable arcs of a pad share one load index, and a table file whose arcs differ is refused. The limit never exceeds the least last load of the pad's arcs. A pad whose data and enable arcs were all left out carries no max_capacitance. The kit's slow corners do not follow the rule for sg13g2_IOPadOut30mA and sg13g2_IOPadInOut30mA, whose slowest transition in the kit's tables lies past 1.2 ns at the kit's limit and at the first load, so that the rule's extension reaches 1.2 ns at no positive load. A project library at such a corner carries 0 pF, so that every load of that pad is flagged, and the timing tables stay usable. The core outputs (p2c) keep the last load of their arcs. In the kit's six Liberty files their slowest transition stays below 1.2 ns up to the grid's last load, and the kit's p2c limits lie past that load, so they do not follow the pads' rule.

The pad arcs' load index is the external load, with the pad's own capacitance inside the characterised netlist. OpenSTA adds the pad pin's capacitance of sg13g2_IOPadTriOut16mA and sg13g2_IOPadInOut30mA to the set load, so its report_dcalc transitions on those pads fail check P2 of the architecture against direct runs at the first loads, and its max_capacitance check flags those pads from a set load that lies below max_capacitance by that capacitance.

Check K1 lists each output pad's limit beside the kit's and their ratio, reported and not bound. ``slipr views`` does not compare max_capacitance with the kit. The limits at tt_1p20V_3p30V_25C are listed below beside the kit's typical values (``slipr k1`` at 9621341 on the tables of ``make lib`` at ba77b79).

.. list-table::
   :header-rows: 1

   * - pad
     - slipr, pF
     - kit, pF
     - ratio
   * - sg13g2_IOPadOut4mA
     - 1.18817
     - 1.11146
     - 1.0690
   * - sg13g2_IOPadOut30mA
     - 5.12268
     - 4.53171
     - 1.1304
   * - sg13g2_IOPadTriOut16mA
     - 4.46566
     - 4.21412
     - 1.0597
   * - sg13g2_IOPadInOut30mA
     - 5.43262
     - 4.83452
     - 1.1237

5 Check N1
==========

N1 judges every characterised run. Each run prints the largest forward bias of every antenna and ESD diode node pair. One DC sweep per cell and corner gives each diode size's current against bias, and the charge tt times current is summed over the diodes of each pair with the kit's tt of each card. N1 passes when every forward bias is below 0.25 V, or its run is cleared by the second look of section 5.1, and the largest charge is below 0.1% of the load charge (load capacitance times output swing). Disable runs hold the pad still and carry no load charge, so they are judged on forward bias alone.

N1 judges each arc's runs apart. An arc that misses is left out of the written library, its tables move to ``left_out`` in the table file, and its pins carry no characterised limit from it. ``slipr lib`` then ends with status 1 unless ``signoff/pending`` names the arc at that corner as ``slipr:arc:<cell>/<corner>/<arc>`` and states its measured figures as the N1 report prints them. The figures and their form are listed below.

.. list-table::
   :header-rows: 1

   * - figure
     - stated as
   * - forward bias of the runs that no second look clears
     - whole millivolts, ``N1 forward bias 327 mV``
   * - tt charge share
     - four digits, ``N1 tt charge share 1.500e-01 %``
   * - second look that moves a value
     - the largest move to a tenth of a picosecond, ``second look moves cell_rise 3.2 ps``
   * - second look that ends without results
     - ``second look did not converge``
   * - transit-time scan of a repeat stopped at its count that misses
     - the first check missed, ``transit-time scan did not converge``, or the scaled move, ``transit-time scan moves cell_fall 1.3 ps``

A new miss, a larger or smaller figure under the same key, a figure missing from the row, and a row whose arc now passes all fail the command, so a listed miss stays visible and holds only at its figures. A capacitance run that misses keeps the whole cell out of the library, since its input pins would lack a capacitance.

5.1 Second look
---------------

The bias bound stands for the transit-time charge that the swapped cards drop. A run past it is therefore not judged on its bias alone. After the first pass, each run of an arc that reaches 0.25 V on some node pair is run again on the same pool of workers, with the usual retries. The repeat deck is the first deck with only the loads whose runs reached the bound, or the whole deck for a disable arc, and a counted stop (``stop after 5000``) before its transients, so that no transient of a repeat takes more than 5000 time points. With the kit's ``dantenna`` card on a clamp gate, a repeat reached 0.30 ns of its 8.6 ns transient in 5000 time points, 61 fs a point on average, where its first run took 961 time points in all (section 5.3), and the converged kit-card runs of ``runs/convergence.md`` took at most 2097. The stop ends such a run by count, and the first stopped transient ends the deck. A stopped run fails at its first attempt, without the retries that a missing measure takes. The repeat's netlist carries the kit's own card, tt kept, on every diode instance of the pairs that reached the bound, and the swapped card on every other instance. A bias under the bound takes no repeat, and capacitance runs are not repeated.

``slipr/netlist.py`` writes that netlist from the instances' dotted paths. Each subcircuit on the path to a restored instance is copied under a new name, so that other instances of the same subcircuit keep the swapped card. A restored ``dantenna`` instance calls the kit's ``dantenna``, which the corner's model lines bring in through ``cornerDIO.lib`` and ``diodes.lib``. A ``dpantenna`` instance carries the kit's card ``dparea``, tt 1 ps, in every netlist, so the repeat restores nothing on it, and the netlist's header and the N1 report say so.

The repeat compares every delay and transition that it measures with the same value of the first run. A disable deck is compared on its delays and transitions, not on the held levels and currents that set its targets, and diode biases are never compared. The outcomes are listed below.

.. list-table::
   :header-rows: 1

   * - repeat
     - outcome
   * - every value moves by less than 0.1% of its first value or 1 ps, whichever is larger
     - the deck's runs are cleared, and the arc is written unless another figure misses
   * - a value moves by its allowance or more
     - the arc is left out and listed with its bias and the largest move
   * - ngspice fails after the usual retries
     - the arc is left out and listed with its bias and ``second look did not converge``
   * - ngspice stops at its count
     - the deck takes the transit-time scan of section 5.2 in place of the repeat
   * - a value is missing or is not a finite number
     - the command fails

The largest move is the move largest against its own allowance, named in the report by table, load, picoseconds and per cent. The cell's N1 report (``build/reports/<corner>/<cell>.n1.txt``) gives, for each repeated deck, the pairs that reached the bound with their bias in both runs, each instance's card in the first run and in the repeat, the largest move and the result. A cell whose only bias miss is cleared passes with a verdict that names the second look. The table file records every repeat under ``n1.second_look``, and each arc's own N1 figures with its repeats under ``n1.parts``. Repeats count in the run report under ``<arc> second look``, and the progress count grows by each repeat's table points before the repeats start, since the plan counts table points only.

5.2 Transit-time scan
---------------------

A repeat that stops at its count gives no figure, since the kit's ``dantenna`` card (tt 700.9 ns) makes ngspice crawl at femtosecond steps on a forward-biased clamp gate. The deck then goes on to a scan. The scan runs the repeat's deck, with the same loads and the same count of 5000 time points a transient, four times on the same pool. The first run is the reference, on the swapped cards of the first run. The other three put every ``dantenna`` instance of the cell on copies of the kit's ``darea`` and ``dperim`` cards with tt divided by 10000, 1000 and 100 (``slipr_dantenna_tt10000`` and so on, written by ``slipr/netlist.py`` from the kit's ``diodes.lib``). ``dpantenna`` keeps the kit's card in every run.

The moves that the scan resolves are far smaller than the six decimal places of an ngspice measure line. Each scan run therefore also writes the waveforms that its measures read, at 15 significant digits (``wrdata`` after ``set numdgt=15``), and ``slipr/scan.py`` takes every delay and transition again from them by the deck's own trig and targ levels, with the same linear interpolation between time points. The checks of the scan are listed below, in the order in which they are judged.

.. list-table::
   :header-rows: 1

   * - check
     - passes when
   * - convergence
     - all four runs end with results, after the usual retries
   * - reference
     - each value of the reference's log equals the first run's within one unit of its last printed digit
   * - waveform
     - each value taken from a waveform equals the same run's log within one unit of its last printed digit
   * - resolution
     - each move from the reference is at least twice a unit in the 15th digit of the later crossing time
   * - proportion
     - each value's move grows by 5 to 20 from tt/10000 to tt/1000 and from tt/1000 to tt/100, a factor of 10 within 2
   * - scaled move
     - 100 times the move at tt/100 is below 0.1% of the first value or 1 ps, whichever is larger

A scan that passes clears the deck's runs as a passing repeat does. The pass then rests on a scaled move, not on a run of the kit's card. The N1 report says so, and the written arc carries a Liberty comment in its timing group that names the largest scaled move. N1's tt charge share is judged as before and stands beside the scan as a second estimate of the same charge. A scan that misses keeps the arc out, and its row states ``transit-time scan`` with the first check that missed, as ``transit-time scan did not converge``, or with the scaled move, as ``transit-time scan moves cell_fall 1.3 ps``. The N1 report prints every scan point with its largest move, and a table of every value's moves at the three divisors with the growth over each decade whose two runs converged. Scan runs count in the run report under ``<arc> transit-time scan``.

5.3 Results at the typical corner
---------------------------------

sg13g2_IOPadInOut30mA's pad to p2c arc is the only arc of its cell that reaches the bound at tt_1p20V_3p30V_25C. Its pad ramps fastest with the driver off, and the pad edge couples through the driver's gate to drain capacitance onto both driver gates. Two decks reach the bound, and their second looks are listed below (``python3 -m slipr lib --corner tt_1p20V_3p30V_25C --cells sg13g2_IOPadInOut30mA --workers 4`` at 9e28aa6).

.. list-table::
   :header-rows: 1

   * - deck
     - pair, first run bias
     - instance, card in the first run and the repeat
     - repeat
   * - slew 0.12 ns
     - pgate to iovdd, 327.236 mV
     - ``xdut.xpclamp.xdgate``, ``dpantenna`` (tt 1 ps) in both runs
     - stopped at 5000 time points, no figures
   * -
     - iovss to ngate, 320.557 mV
     - ``xdut.xnclamp.xdgate``, ``slipr_dantenna`` (tt removed), then the kit's ``dantenna`` (tt 700.9 ns)
     -
   * - slew 0.24 ns
     - pgate to iovdd, 268.761 mV
     - ``xdut.xpclamp.xdgate``, ``dpantenna`` (tt 1 ps) in both runs
     - every value unmoved, pass

The 0.24 ns repeat restores no card, so it repeats the first run's netlist and matches it to the last printed digit. The 0.12 ns repeat carries the kit's ``dantenna`` on the ngate diode. Its first transient, at 0.005 pF, stopped at 5000 time points, so the repeat did not converge, the arc stays out and ``signoff/pending`` lists it as ``N1 forward bias 327 mV, second look did not converge``. In probe runs of the same deck at 0.24 pF alone at 742b4ea, with the count of time points printed, the first run's cards took 961 time points for the whole 8.6 ns transient, and the repeat's cards reached 0.30 ns in 5000 time points, 61 fs a point on average. ``tests/cases/ngspice_stopped.py`` writes that stopped repeat's log again as ``tests/cases/ngspice_stopped.txt``. The two repeats took 102.8 core-seconds. The cell's other runs stay under the bound, with a largest forward bias of 166.732 mV on pgate in the pad capacitance run and a largest tt charge share of 3.803e-6% of the load charge.

The stopped deck then takes the transit-time scan of section 5.2, over all eight loads of the 0.12 ns deck (``python3 study/kit_corners.py --workers 6`` at 7ed4a47, which runs ``slipr lib`` at this corner). The reference and the runs at tt divided by 10000 and 1000 converge. Every value's move grows by 9.999 to 10.00 from the first to the second, and the largest is cell_fall at 0.24 pF, +3.481e-5 ps and +3.481e-4 ps. The run at tt divided by 100 stops with "Timestep too small" at 0.620 ns on the internal node of ``xdut.xnclamp.xdgate``'s ``darea`` diode. Its gear retry stops the same way at the fourth load, 0.048 pF, after the first three loads end. The scan therefore did not converge, and the arc stays out, listed as ``N1 forward bias 327 mV, transit-time scan did not converge``. The scan's four runs took 226.2 core-seconds, 181.5 of them in the run at tt divided by 100 and its retry, on six workers that shared the machine. ``runs/n1_scan.md`` gives the scan at every corner of the slice.

6 Check C1
==========

C1 compares each pin capacitance with a second method at one point per pin, the pins being those that the characteriser measures. The second method sweeps the pin's DC bias across its swing in 513 points, takes the small-signal capacitance at each bias from an AC analysis at 100 kHz, integrates it over the swing and divides by the swing. Every other condition is that of the charge deck. C1 passes when rise and fall capacitance each lie within 5% of the second method, and its report (``build/reports/<corner>/c1.txt``) names the worse of the two.

The c2p pin of each output pad gates the level shifters that drive the clamp gates, and each level shifter's latch flips by the full pad supply at one bias on the way up and at a lower one on the way down. A small-signal sweep can't follow that flip, and inside the hysteresis band an operating point may land on the latch's unstable middle state. A first deck therefore finds the latch node levels of the free circuit at both ends of the swing. The sweep then holds each latch node at its starting level with a voltage source, and at the last bias moves the latch nodes to their final levels in 129 steps, with the AC stimulus on the latch sources instead of the pin. The pin's small-signal current along that second leg gives the charge that the flip moves through the gate to drain capacitance of the latch transistor on c2p. Both legs together run from the free starting state to the free final state, so their charge is the charge over the swing. The latch nodes are named in ``slipr/arcs.py`` and checked against the netlist before the run.

The three-state pads measure three pins. c2p is ramped with c2p_en high and the pad loaded by the table's smallest load, and c2p_en with c2p low and the pad held at iovss by a source, each through the decode gates in front of the same level shifters. The pad is ramped with the driver off, c2p_en and c2p low, and p2c of sg13g2_IOPadInOut30mA loaded by the first p2c load.

6.1 Fixed sample
----------------

``make lib`` runs C1 on a fixed sample of one pin of each kind, and ``make lib CHECKS=full`` runs every pin of the built cells, as ``python3 -m slipr c1 --full`` does. The sample is chosen by rule in ``slipr/checks/capacitance.py`` and is listed below.

.. list-table::
   :header-rows: 1

   * - kind
     - cell and pin
     - reason
   * - core input
     - sg13g2_IOPadOut4mA, c2p
     - flips both level shifter latches with no decode gate in front, and is the cheapest core input of the full set
   * - input pad
     - sg13g2_IOPadIn, pad
     - the receiver alone, with no driver on the pad
   * - disabled three-state pad
     - sg13g2_IOPadTriOut16mA, pad
     - the disabled driver alone, since sg13g2_IOPadInOut30mA's pad adds the receiver that sg13g2_IOPadIn's pad already stands for, at more than twice the cost

The report names the set that ran and lists the pins of the built cells that the sample left out. A kind whose cell is not among ``--cells`` is listed as not run, no other pin stands in for it, and the verdict counts only the kinds that ran, as in ``pass on 2 of 3 kinds, 1 not run``. When no cell of the sample is built, C1 has nothing to judge and says so in one line, ``C1 <corner> does not apply, no cell of the sample, sg13g2_IOPadOut4mA, sg13g2_IOPadIn and sg13g2_IOPadTriOut16mA, is among the built cells, --full runs every pin``, with status 0. The full set judges every pin of the built cells, so it always applies.

Each set was timed three times at tt_1p20V_3p30V_25C with ``python3 -m slipr c1 --workers 2`` and ``python3 -m slipr c1 --workers 2 --full`` at 60d9917, on the tables of ``python3 -m slipr lib --workers 2`` at ae3a661. The machine's 8 cores ran other ngspice jobs at the same time, at a load average of 3 to 7, so the table below gives the median and the range of the three runs, as the report prints them.

.. list-table::
   :header-rows: 1

   * - set
     - pins
     - core-seconds
     - wall seconds
   * - sample
     - 3
     - 27.0 (21.1 to 29.8)
     - 20.0 (16.8 to 23.3)
   * - full
     - 9
     - 177.8 (159.9 to 192.5)
     - 109.1 (99.5 to 120.9)

The report's core s column gives each pin's own run. Across the same three full runs the core inputs took 4.2 to 6.2 s on sg13g2_IOPadOut4mA's c2p against 13.3 s or more on every other, and the pad with the driver off 18.7 to 19.7 s on sg13g2_IOPadTriOut16mA against 41.3 to 52.7 s on sg13g2_IOPadInOut30mA. sg13g2_IOPadOut30mA's c2p gave the same rise, fall and small-signal figures as sg13g2_IOPadOut4mA's to five digits, and the c2p and c2p_en pins of the two three-state pads each agreed to five digits between the pads.

7 Check D1
==========

D1 compares the disable tables with two other measurements. The comparisons are listed below, each bound to 5% or 2 ps, whichever is larger.

.. list-table::
   :header-rows: 1

   * - comparison
     - where
   * - the four disable tables, interpolated, against a direct run of the product's disable deck
     - the midpoint of every slew interval, at the first load
   * - the pad's 10% move in the pull fixture, calculated from recorded driver currents, against a direct run of the fixture
     - the first slew and the smallest load, both rails
   * - the written delay and transition against D1's own crossings of the driver current recorded at the held level in the fixture deck
     - the first slew and the smallest load, both rails

The fixture deck records the driver's current with the pad held at five levels, at 0, 2.5, 5, 7.5 and 10% of the way from the held level to the other rail. The calculation integrates C dv/dt = i(t, v) - (v - V_other) / R from the held level, with i piecewise linear in v between the records, R the 1 kohm pull and C the load plus the pad's own capacitance with the driver off. The driver sits in its linear region against the pull, so its current grows as the pad moves and bends toward saturation late in its turn-off. A calculation from the held-level current alone therefore lands early, and one from the two end levels still does on sg13g2_IOPadInOut30mA (``build/reports/<corner>/d1.txt`` gives all three). The direct fixture's 10% move less R C ln(1/0.9) is a different event and is reported against the written delay for the record. A hand calculation of one RC step in ``tests/test_disable_delay.py`` fails when C is doubled or the rail swapped. On a driver linear in the pad voltage, ``test_fixed_current_lands_early_against_five_levels`` there puts the calculation from the held-level current, fixed in the pad voltage, 37.03 ps early against the five-level calculation.

The third comparison ties the written tables to their definitions in section 3.1. The first two can't see a product deck that measures the wrong event, since the off-grid runs repeat the product's own deck and the fixture compares two pad moves. The fixture deck's held-level run writes the driver's current to a file and measures the time at which c2p_en falls through its 50% threshold. D1 reads that file and finds with its own code the time at which the current falls to 10% of its held value, and its fall from 90% to 10%. D1 states the 10% share apart from the characteriser, so a product that moves its target misses instead of moving D1 with it. D1's crossings at tt_1p20V_3p30V_25C are listed below, and each written figure lies within 0.005 ps of its crossing (``python3 -m slipr d1 --workers 2`` at 4b7b8f7 on the tables of ``make lib`` at ba77b79).

.. list-table::
   :header-rows: 1

   * - cell
     - cell_rise ns
     - rise_transition ns
     - cell_fall ns
     - fall_transition ns
   * - sg13g2_IOPadTriOut16mA
     - 1.0686
     - 0.2831
     - 1.5997
     - 0.7311
   * - sg13g2_IOPadInOut30mA
     - 1.3492
     - 0.4151
     - 2.5794
     - 1.4250

The planted fault ``disable_target`` moves the product's delay target to 90% of the held current, so each written delay is short by the current's fall from 90% to 10%. Only the third comparison misses on it. Re-characterised at 4b7b8f7 with the patch applied, sg13g2_IOPadTriOut16mA writes cell_rise 0.7855 ns against 1.0686 ns by D1's crossing, margin 5.30, and cell_fall 0.8685 ns against 1.5997 ns, margin 9.14 (``python3 -m slipr lib --cells sg13g2_IOPadTriOut16mA --workers 2`` then ``python3 -m slipr d1 --cells sg13g2_IOPadTriOut16mA --workers 2``). ``tests/test_disable_target_fault.py`` runs the clean and the patched product's disable deck of that cell at the first slew against D1's two fixture runs, and only the patched one misses, on both delays. Hand calculations of made-up records in ``tests/test_disable_delay.py`` fail on a 90% target and on the other edge's record.

7.1 Fixed sample
----------------

``make lib`` runs D1 on a fixed sample, and ``make lib CHECKS=full`` runs the full set, as ``python3 -m slipr d1 --full`` does. The sample compares the disable tables with direct runs at two off-grid slews of each cell with a disable arc, the midpoints of the first and the last slew interval, so both ends of the grid are run. A grid of two slews has one interval, and its one midpoint runs once. The fixture and the record comparisons run at the first slew and the smallest load in both sets. The report names the set that ran and lists the off-grid slews that the sample left out. A three-state pad not among ``--cells`` is listed as not run, and the verdict counts only the cells that ran, as in ``pass on the cells run, 1 of the sample not run``. When no built cell has a disable arc, D1 has nothing to judge in either set and says so in one line with status 0, as in ``D1 tt_1p20V_3p30V_25C does not apply, sg13g2_IOPadIn has no disable arc, only sg13g2_IOPadTriOut16mA and sg13g2_IOPadInOut30mA have one``.

Each set was timed three times at tt_1p20V_3p30V_25C with ``python3 -m slipr d1 --workers 2`` and ``python3 -m slipr d1 --workers 2 --full`` at 60d9917, on the tables and machine of section 6.1. The table below gives the median and the range of the three runs, as the report prints them, and counts an off-grid deck as two runs, one for each edge, as D1's progress lines do.

.. list-table::
   :header-rows: 1

   * - set
     - decks
     - runs
     - core-seconds
     - wall seconds
   * - sample
     - 8, 4 of them off-grid
     - 12
     - 101.1 (81.8 to 102.3)
     - 51.5 (44.9 to 54.2)
   * - full
     - 16, 12 of them off-grid
     - 28
     - 117.6 (95.8 to 120.0)
     - 60.8 (49.1 to 61.6)

The sample leaves out 8 of the 12 off-grid decks and none of the four fixture decks. Each fixture deck runs six transients, one at each of the five held levels and the direct fixture, and the sample's median core-seconds lie 14% below the full set's, against 85% below for C1. In the three full runs every off-grid slew that the sample leaves out passed, at a margin of 0.037 or less.

8 Check Y1
==========

Y1 maps a small design with Yosys. A register of the kit's standard cells sits between the p2c pin of sg13g2_IOPadIn and the c2p pin of each output, three-state and bidirectional pad, whose c2p_en is tied high, and each pad is read from the library written at the corner. The flip-flop comes from the kit's typical standard cell library at every corner, since only its area is used. Y1 passes when Yosys ends without an error, every written pad library is placed and read, and ``stat -liberty`` gives each pad the area of its written library and a chip area equal to the sum over the mapped cells. Any line of the ``stat`` output that the check can't parse fails it.

The design always places sg13g2_IOPadIn and sg13g2_IOPadOut4mA. When one of them is neither among the built cells nor written at the corner, Y1 has nothing to map and says so in one line with status 0. A built cell whose library is missing or garbled still fails Y1.

9 Check H1
==========

H1 judges the written tables between their grid points. After N1 and before the library is written, each arc that N1 keeps is run afresh at a fixed list of off-grid points, and each table's bilinear value there is compared with the direct run (``slipr/checks/holdout.py``). The bound is 5% of the direct value or 2 ps, whichever is larger, for delays and transitions alike. The bilinear value is the one that a Liberty reader takes between the four grid points around the point.

The list is fixed by the arc's grid. Each point lies at the middle of one slew interval and one load interval. The slew intervals are taken in turn, each paired with the load interval of the same count taken in turn, until every interval of both axes holds a point, and the pair of the last slew and the last load interval is added where the turn misses it. A disable arc takes one point a slew interval, since its value does not depend on the load. The points of each arc at the typical corner are listed below.

.. list-table::
   :header-rows: 1

   * - arc
     - grid
     - points
   * - sg13g2_IOPadIn pad to p2c, sg13g2_IOPadInOut30mA pad to p2c
     - 11 slews by 8 loads
     - 11, the pair of the last intervals added
   * - c2p to pad of the four output, three-state and bidirectional pads, c2p_en to pad enable
     - 7 by 6
     - 7, the pair of the last intervals added
   * - c2p_en to pad disable
     - 7 by 6
     - 6

Each point is one deck with one slew and one load, built by the same code as the table decks, so it takes the same step rule, retries and cache. It runs in the folder ``build/runs/<corner>/<cell>/h1_<arc>_<point>``, which a good run removes and a failed run keeps with its log. The points' runs are not table points, and N1 does not judge their diode figures. An arc whose worst point misses is left out of that corner's library, like an N1 miss, and its tables move to the table file's ``left_out`` entry with the figures of the worst point. The row ``slipr:arc:<cell>/<corner>/<arc>`` must then stand in ``signoff/pending`` and state the signed error of the worst point in picoseconds and as a share of the direct value, both to one decimal, as ``H1 worst error -3.1 ps (-93.9 %)``. ``slipr lib`` fails when the row is missing or states another figure, and when a listed arc of the cell and corner passes and is written. A cell whose every arc is left out is not written, and an earlier library of it is removed. H1 itself never stands in the list.

After each cell, ``slipr lib`` reads its library back with the Liberty reader of the views check and compares its arcs with the table file. It fails when an arc left out on N1 or H1 is in the library, when a written arc is missing from it, and when the library holds an arc that the table file does not list. A cell whose every arc is left out fails when a library file of it is still there. Each left-out arc that is absent is printed, as ``pad_to_p2c_combinational left out on H1 and absent``. A library that can't be parsed, or that is missing where arcs are written, ends the command with status 2.

The report ``build/reports/<corner>/<cell>.h1.txt`` gives each arc's worst point with its margin, the error over its allowance, and the runs that H1 took. At a corner above 125 C the report's first line carries a ``*`` and a line saying that the corner is model extrapolation above the 125 C range of the kit's device and diode models. The library of such a corner carries the same words in a comment before its library group and in its ``comment`` attribute.

10 Studies
==========

A study characterises a list of corners from a committed file under ``study/`` through one run cache (section 3.2). ``make study`` runs ``study/slice_1.toml`` and ``make study STUDY=<file>`` another file. The slice's two parts are ``study/slice_1.toml`` and ``study/slice_2.toml``, and ``study/slice.toml`` joins them, so that its run reads both parts back from the cache and reports on all 25 corners. ``python3 -m slipr study --file <file>`` does the same without the netlist step. The file's keys are listed below.

.. list-table::
   :header-rows: 1

   * - key
     - meaning
   * - ``name``
     - the study's report folder, ``build/reports/<name>/``
   * - ``cells``
     - the cells characterised at every corner
   * - ``corners``
     - the corners, each run as ``make lib`` runs it with N1 and H1
   * - ``parts``
     - in place of ``corners``, the study files whose corners the study joins, in their order
   * - ``typical``
     - optional, the one corner at which C1 and D1 run

The study runs ``slipr lib`` at each corner in the file's order and prints its runs done of runs planned over the whole study, then K1 at each corner that the kit ships, C1 and D1 at the typical corner, and the views check and Y1 at every corner. A part file must name the same cells and may not join parts of its own, and a corner may stand in only one part. A corner that can't be characterised is reported and the study goes on with the next. Runs already in the cache are read back, so a stopped study simulates again only what was missing. ``build/reports/<name>/study.txt`` gives the decks, runs and core-seconds of every cell and corner, simulated and read from the cache apart, H1's worst point for every arc, the arcs left out by name with their check, and the verdict of each step. Corners above 125 C carry the mark of section 9.

10.1 Temperature inversion
--------------------------

The temperature-inversion report reads the delay tables of a study's corners (``slipr/inversion.py``, ``build/reports/<name>/inversion.txt``). It groups the corners into supply series of one process, vdd and iovdd, ordered by temperature. For each cell, arc and edge, at the table's middle point and its four corners, it gives the delays in picoseconds at each temperature, the trend, and the spans over which delay falls as temperature rises. A summary gives the supplies at which each arc's middle point falls over at least one span, and one PNG per arc plots delay against temperature at the middle point with a line per supply, rise solid and fall dashed. An arc left out at a corner is named and its series skips that corner.

The trend is judged over spans of temperature, so that it does not depend on how densely a study samples temperature. The flat band of a change is the larger of 0.2% of the larger value and 0.5 ps. A span falls when its delay at the last temperature lies below that at the first by more than the band, and no rise inside it passes the band, whether over one step or over several. A rising span is judged the same way. Each span runs from one extreme of the delay to the next, the first from the greatest or least delay before it. A linear trend thus gets one verdict and one span at three, six or eleven temperatures, where a rule on single steps would call a fall of 0.15% a step flat at any density. The verdicts are listed below.

.. list-table::
   :header-rows: 1

   * - verdict
     - given when
   * - rises, falls
     - one span passes the band, and no move back from its extreme does
   * - turns over at a named temperature
     - two or more spans pass the band, and each extreme between two spans is named
   * - flat
     - no span passes the band
   * - fewer than two temperatures
     - the series has one corner only

``python3 -m slipr inversion --file <file>`` writes the report and its plots again from the table files of the study's corners into ``build/reports/<name>/``, without running anything. A corner without a table file of a cell fails the command, and the error names the corner and the file.

10.2 Kit comparison at the shipped corners
------------------------------------------

``python3 study/kit_corners.py`` runs ``slipr lib`` for the five pads at the six corners that the kit ships, in the project's build folder, so it reads back every deck that the slice's studies stored and simulates only what is missing. It then runs K1 at each corner and writes ``runs/kit_corners.md``. The report gives the pooled and per-cell medians against the 25% bound, each cell's largest median over the six corners, the median and histogram of every arc class, each pin capacitance as a ratio to the kit's and each output pad's max_capacitance beside the kit's.

An arc class whose median passes 25% is reported with a cause found in the tables, and is not bound. The causes are listed below in the order in which K1 tries them.

.. list-table::
   :header-rows: 1

   * - cause
     - found when
   * - kit table near-constant along slew or load while measured values change sign
     - the kit's values move less than 1% along an axis on which the measured values do not, and the measured values cross zero between neighbouring grid points
   * - kit table near-constant along slew or load
     - as above, without a sign change
   * - measured values change sign
     - a sign change without a kit fill
   * - kit transition table repeats its delay table
     - every kit transition value equals the same arc's kit delay value at the same point
   * - measured values offset from the kit's by a near-constant amount
     - the measured value less the kit's varies over the table by no more than 10% of its median
   * - cause not determined
     - none of the above

An offset means that the measured and kit values change alike with slew and load, and that the two time different events. For a disable delay whose cause is such an offset, K1 also weighs the offset against the same arc's written transition, the driver current's fall from 90% to 10% of its held value. On a current that falls in a straight line, a kit delay earlier than the product's by that share of the fall ends at 10% plus 80% times the share of the held current. ``python3 study/disable_levels.py`` measures the same share directly, from the product's disable decks at every slew with the times of the current's 10% to 90% points (``runs/disable_levels.md``).

The run at 6bf9089 (``runs/kit_corners.md``) marks three kinds of class. sg13g2_IOPadIn's rising pad to p2c delay is a kit fill along slew against measured values that change sign, as at the typical corner. The kit's disable transition tables of both three-state pads repeat their delay tables. sg13g2_IOPadInOut30mA's disable cell_fall class, 33.69% at tt_1p20V_3p30V_25C and 34.34% to 46.32% at four more corners, is a near-constant offset of +552 to +873 ps wherever it is marked, and lies at 22.52% at ss_1p08V_3p00V_125C. sg13g2_IOPadTriOut16mA's, marked only at ff_1p65V_3p60V_m40C (30.53%), is an offset of +239 ps. The straight-fall estimate puts the kit's cell_fall at 44% to 54% of the held current on sg13g2_IOPadInOut30mA and at 46% on sg13g2_IOPadTriOut16mA, and the direct measurement at 43.5% to 58.4% and 24.0% to 50.3% over the six corners (``python3 study/disable_levels.py`` at 5f2e8f2). The share moves with the corner, so no single share of the driver current reproduces the kit's disable cell_fall, and its own method is not known here.

11 Planted faults
=================

Each planted fault is a patch in ``tests/faults/`` that ``signoff run`` applies to a copy of the project. The faults are listed below.

.. list-table::
   :header-rows: 1

   * - fault
     - patch touches
     - build in the copy
     - caught by
   * - ``dropped_fingers``
     - the netlist render loses every second clamp finger
     - sg13g2_IOPadOut4mA re-characterised
     - K1's median of that cell
   * - ``predriver_length``
     - the netlist render doubles the length of the pull-up (``Xp_lvld_n_inv``) of the level-up inverter that drives each clamp gate
     - sg13g2_IOPadOut30mA re-characterised, ``build/netlist/`` left as written
     - signoff's arcs check, which simulates the sign-off netlist
   * - ``enable_sense``
     - the Liberty writer writes every three_state_enable arc as negative_unate
     - the two three-state libraries rewritten from their tables by ``slipr write``
     - signoff's liberty check, item ``senses`` of sg13g2_IOPadTriOut16mA; ``slipr views`` also fails on it
   * - ``disable_target``
     - the disable deck times the delay to the driver current's 90% point in place of its 10% point
     - sg13g2_IOPadTriOut16mA re-characterised, then ``slipr d1`` on that cell
     - D1's rows of the written delay against its own crossing of the held-level record, which fail by 283 ps low to Z and 731 ps high to Z (the fault's command in a copy at 4b7b8f7); ``tests/test_disable_target_fault.py`` applies the same patch and runs the two decks in ngspice
   * - ``h1_grid_point``
     - the grid file loses sg13g2_IOPadIn's added slew of 0.9 ns, so its tables step from 0.6 to 1.2 ns across the slew at which the rising delay crosses zero
     - sg13g2_IOPadIn re-characterised
     - H1's point at 0.9 ns and 0.12 pF, where the table gives 0.20 ps against 3.35 ps direct, 1.57 of the allowance (``python3 -m slipr lib --cells sg13g2_IOPadIn --workers 2`` with the patch applied at 0a94cc1); the arc is left out, the cell has no other arc and is not written, and ``slipr lib`` fails on the unlisted miss. The fault's ``says`` is the read-back line ``pad_to_p2c_combinational left out on H1 and absent``, which a copy that keeps the missed arc in its tables does not print, since it writes the arc and the read-back fails on it (the fault's command with the patch applied at 7b0b9b3, with and without H1's removal undone)

``slipr lib`` does not write ``build/netlist/``, so a fault's build changes only what the characteriser simulated.

12 Parts not built
==================

The rules below bind parts that are not built yet. Each part stands in ``signoff/pending``.

1. At the split additions, a miss of H1 adds points to ``slipr/grids.toml``, chosen over the bounding corners from ff -40 C to ss 150 C, and every corner built is run again on that grid. The nominal, training and target tables are all run on that one grid. The slice's 25 corners needed no point (``runs/slice_2.md``).
2. Before a predicted library is written, each of its cells and arcs is scored at that corner on a fixed few fresh ngspice points, and what misses is left out and listed.
3. CI predicts every held-out corner of the split and scores each arc there at a fixed few off-grid points against fresh runs.
