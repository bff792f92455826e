==========================
Slipr characteriser
==========================

1 Design
========

The characteriser reads a pad's hierarchy from the kit's ``sg13g2_io.spi``, simulates each table point in ngspice 45 with the kit's models, and writes one Liberty library per cell and corner. It covers sg13g2_IOPadIn and sg13g2_IOPadOut4mA today. The stages and their code are listed below.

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
     - ``slipr/arcs.py``, ``slipr/characterise.py``, ``slipr/spice.py``, ``slipr/decks/*.sp``
   * - write
     - ``build/lib/<corner>/<cell>.lib``
     - ``slipr/liberty.py``
   * - check
     - ``build/reports/<corner>/``
     - ``slipr/checks/``, ``signoff run``

2 Netlists
==========

Each cell's netlist holds the kit's subcircuits under the cell, with every device line as the kit writes it. Two changes are made, and a test asks that they are the only ones.

1. Every ``dantenna`` instance points at ``slipr_dantenna``, a copy of the kit's subcircuit whose ``darea`` and ``dperim`` cards are copied as ``slipr_darea`` and ``slipr_dperim`` with the transit time tt removed. The copies are made from the kit's ``diodes.lib`` when the netlist is written and are never committed. ``dpantenna`` keeps the kit's cards, whose tt is 1 ps.
2. ``sg13g2_SecondaryProtection`` gains a 0 V source from node ``sub!`` to ``iovss``. ``sub!`` is the body terminal of the protection resistor (``rppd``) and is local to that subcircuit in ngspice, so it floats and the operating point reports a singular matrix. The cell's P guard rings sit on iovss, which is where the substrate is held.

The same text is the sign-off netlist and the device under test of every run, so a run folder holds what was simulated.

3 Measurement
=============

Each deck serves one arc at one input slew and sweeps the loads with ``alter``, one ``tran`` a load. The input is a straight ramp whose 10% to 90% time is the table's slew, so the full ramp lasts slew / 0.8. Each transient holds one rising and one falling input edge. Thresholds and derate come from the kit's Liberty header. The definitions are listed below.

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

Core pins swing between vss and vdd and pad pins between iovss and iovdd. The time after each edge is eight output time constants plus 0.5 ns, and the largest step is a twenty-fifth of the time constant or a quarter of the ramp, whichever is smaller. The time constant is an estimate per cell (``slipr/arcs.py``) and serves only to size the run. A run whose measures fall outside its window is run again with the window doubled, at most three times in all. Any other ngspice error, a failed measure on the last attempt or a missing measure fails the run, and the error names the run folder.

Index grids are read for each cell and arc from the kit's typical library, and the same grid serves every corner. The p2c load axis gains a first point at 0.005 pF.

4 Check N1
==========

N1 judges every characterised run. Each run prints the largest forward bias of every antenna and ESD diode node pair. One DC sweep per cell and corner gives each diode size's current against bias, and the charge tt times current is summed over the diodes of each pair with the kit's tt of each card. N1 passes when every forward bias is below 0.25 V and the largest charge is below 0.1% of the load charge (load capacitance times output swing). A cell that misses is not written to the library.

5 Parts not built
=================

The rules below bind parts that are not built yet. Each part stands in ``signoff/pending``.

1. A disable arc holds the pad with an ideal voltage source at its loaded driven level and times that source's current falling to 10% of its held value, so that no capacitive current of the pad or the load flows through the fixture. D1 compares it once with a second method at the smallest load.
2. Grid points added where a between-point comparison misses go into the one grid of that cell, arc and table, and the nominal, training and target tables are all run on it.
3. Before a predicted library is written, each of its cells and arcs is scored at that corner on a fixed few fresh ngspice points, and what misses is left out and listed.
4. CI predicts every held-out corner of the split and scores each arc there at a fixed few off-grid points against fresh runs.
