# Slipr

Slipr characterises the IHP SG13G2 I/O pads (sg13g2_io) at operating points that the kit does not ship, and writes one Liberty file per cell and corner. Every table value comes from the project's own ngspice runs on the kit's transistor netlists. The design is described in the project's architecture (revision 4) and its design review, whose findings the project tracks in `doc/design_review.rst`.

## 1 Use

Two commands do all the set-up on a fresh machine, because each first installs every Debian and Python package that it uses (`.ci/setup`). The Python packages go into a virtual environment under the checkout, `.venv`, which the first call makes and later calls reuse. The install is editable and is redone only when `pyproject.toml` changes. The two commands are listed below.

| command | what it does |
|---|---|
| `make lib` | main job: writes the sign-off netlists, characterises the pads at one corner, writes their Liberty files and runs the own checks K1, C1, D1, Y1 and the pin-view check |
| `make test` | the tests, with pytest; `.ci/run` calls it |

`make study` runs the corners of a committed study file through the same steps, outside CI, and reads back every run already kept in `build/cache/`, so a stopped study resumes where it stopped (section 5).

`python3 -m slipr inversion --file <study file>` writes a study's temperature-inversion report and plots again from its table files under `build/tables/`, without running anything.

`make lib` characterises sg13g2_IOPadIn, sg13g2_IOPadOut4mA, sg13g2_IOPadOut30mA, sg13g2_IOPadTriOut16mA and sg13g2_IOPadInOut30mA at tt_1p20V_3p30V_25C (tt, vdd 1.20 V, iovdd 3.30 V, 25 C). Make variables on the command line change what it does. They are listed below.

| variable | default | meaning |
|---|---|---|
| `CORNER=` | `tt_1p20V_3p30V_25C` | the corner, as `process_<vdd>V_<iovdd>V_<temp>C` with `p` for the decimal point and `m` before a temperature below zero, for example `CORNER=ss_1p08V_3p00V_125C` or `CORNER=ff_1p32V_3p60V_m40C`, or a kit corner name such as `typ_1p2V_3p3V_25C` |
| `CELLS=` | the five pads | the cells, separated by spaces |
| `WORKERS=` | one a core | the worker processes of the ngspice runs, each running one run with one thread, for example `WORKERS=2` |
| `CHECKS=` | `sample` | the set that checks C1 and D1 run, `sample` for their fixed sample or `full` for every pin and every off-grid slew. Any other value stops make before it runs anything |
| `STUDY=` | `study/slice_1.toml` | the study file that `make study` runs, a list of corners characterised as `make lib` does and resumed through `build/cache/`. `study/slice_2.toml` holds the slice's second part, and `study/slice.toml` joins both parts |
| `BUILD=` | `build` | the folder that receives every file written |
| `PYTHON=` | `python3` | the Python that runs `-m slipr` and the tests |

`make lib` first checks the corner with `python3 -m slipr corner`, so a refused corner stops it before anything is written. A corner is refused when vdd lies outside 0.97 to 1.82 V, iovdd outside 2.70 to 3.96 V or the temperature outside -40 to 150 C. A wrong corner, cell, worker count, build folder or kit install ends the command with one line on stderr that starts with `slipr:` and exit status 2. A failed check ends it with status 1. `python3 -m slipr --help` describes each command, and `python3 -m slipr <command> --help` gives its options with their defaults.

Characterising a corner that the kit does not ship is the main job, and there a check can have nothing to judge. K1 does not apply at a corner outside the kit's six, D1 when no chosen cell has a disable arc, C1 when no cell of its sample is chosen, and Y1 when its design needs sg13g2_IOPadIn or sg13g2_IOPadOut4mA and that pad is neither chosen nor written at the corner. Such a check prints one line, `<check> <corner> does not apply,` followed by the reason, writes that line as its report and ends with status 0, so `make lib` goes on. `make lib CORNER=tt_1p20V_3p30V_85C` thus skips K1 alone, and `make lib CELLS=sg13g2_IOPadIn` skips D1 and Y1. A check that applies fails on a miss, and one whose input is missing or garbled fails too.

While it characterises, `make lib` prints one line as each deck ends, in the form `<cell> <corner>: <done> of <planned> runs done`. Both counts run over all cells of the command, one run being one table point with both edges. The checks C1 and D1 count their own runs over their cells in the same way.

Ctrl-C (SIGINT) ends the command with the line `slipr: stopped by SIGINT` and exit status 130, and SIGTERM ends it with `slipr: stopped by SIGTERM` and status 143, the conventional 128 plus the signal number. Under `make lib`, make adds a line of its own that names the step. Each recipe that runs slipr, the tests or signoff hands its shell over to that command with `exec`, so SIGTERM sent to make reaches the command itself. The ngspice runs in progress and their worker processes end with the command. The folders of runs that had not finished are removed, and the line gives their count. Table files and Liberty files are written to a temporary file beside the target and renamed over it, so an interrupted command leaves either the old file or the new one. A report folder is made only when a report is written into it.

Each cell's runs at a corner go to `build/runs/<corner>/<cell>/`, which a command holds through the lock file `build/runs/<corner>/<cell>.lock` while its runs last. A run that ends well removes its folder, and a failed run keeps its folder with its deck and `deck.log`. A second command that would characterise or check the same cell at the same corner in the same build folder ends with status 2 and a line that names the held folder, since the two would write the same run folders. Commands on other corners or cells, or on other build folders, run side by side.

The results land in `build/`. The table below lists what it holds.

| path | holds |
|---|---|
| `build/netlist/<cell>.sp` | the sign-off netlist, the kit's hierarchy with the swapped diode cards |
| `build/tables/<corner>/<cell>.json` | measured tables, pin capacitances, N1 and H1 figures, the arcs left out on an N1 or H1 miss and the run budget |
| `build/cache/` | the measured results of every finished run, keyed by a hash of its deck, netlist, model files, `.spiceinit`, OSDI files and ngspice version and signed with a digest of the results, read back in place of a rerun |
| `build/cache/aside/` | stored results that failed their digest, did not parse or carried no digest, each moved here by the command that read it |
| `build/lib/<corner>/<cell>.lib` | the Liberty library `<cell>_<corner>` |
| `build/reports/<corner>/` | N1, H1 and run reports per cell, the K1 report and its histogram plot, and the C1, D1 and Y1 reports |
| `build/reports/<study>/` | a study's summary, `study.txt`, and its temperature-inversion report, `inversion.txt`, with one plot per arc |
| `build/yosys/<corner>/` | the Y1 design, script, log and `stat` output |

A stored result that can't be trusted never stops a command. The command names its file and what is wrong with it in one line on stderr that starts with `cache:`, moves it to `build/cache/aside/<name>.<n>` and simulates its deck again. Results stored before the digest carry none and are treated the same way, so such a cache is signed once with `python3 -m slipr --build build cache --sign`, which prints how many entries it signed, found signed and moved aside. Without `--sign` the command counts them and changes nothing.

## 2 Tools

The project needs these tools of the machine on PATH: ngspice 45, OpenSTA (`sta`), Yosys, and `signoff`. The process kit is found through `PDK_ROOT`, which must hold `ihp-sg13g2`.

`signoff` is the project's sign-off command. `signoff run signoff/sg13g2_io.toml` judges the written libraries, and only a last line of SIGNOFF PASS is signed off. `make signoff` runs it with `.venv/bin` first on PATH, since the planted faults' commands call `python3 -m slipr`. SIGNOFF OPEN means that every failed item stands in `signoff/pending`, which also lists every part of the design not built yet.

## 3 Checks

The project's own checks stand where signoff does not serve the pads. They are listed below.

| id | check | bound | where |
|---|---|---|---|
| K1 | median error of delay and transition against the kit's shipped tables, pooled and per cell, with a histogram per arc class, the enable and disable arcs among them, each class above 25% marked with its cause found in the tables (a kit fill, a sign change, a kit transition table that repeats its delay table, or a near-constant offset), and each pin capacitance as a ratio to the kit's, reported and not bound | 25% | `slipr/checks/kit_median.py` |
| N1 | forward bias of every antenna and ESD diode in every run, and the largest tt times diode current as a share of the load charge; a run whose bias passes the bound is repeated with the kit's card on the tripping diodes, and its arc passes when no measured value moves by 0.1% or 1 ps, whichever is larger; where that repeat stops at its count, a scan at the kit's cards with tt divided by 10000, 1000 and 100 must converge, its moves must grow in proportion to tt within a factor of 2 a decade, and the move at tt divided by 100, times 100, stands in for the repeat's | below 0.25 V and below 0.1% | `slipr/checks/diode_bias.py`, run by the characteriser |
| H1 | each table's bilinear value against a direct run at fixed off-grid points of every arc, the middles of every slew and load interval, the last pair of intervals among them, before the library is written; a missed arc is left out of that corner's library, and `slipr lib` reads the library back to find it absent | 5% or 2 ps | `slipr/checks/holdout.py`, run by `slipr lib` |
| C1 | rise and fall pin capacitance by charge over swing against the small-signal capacitance integrated over a DC sweep across the swing, one point per pin, on a fixed sample of sg13g2_IOPadOut4mA's c2p, sg13g2_IOPadIn's pad and sg13g2_IOPadTriOut16mA's pad with the driver off, or on every pin with `CHECKS=full` | 5% | `slipr/checks/capacitance.py` |
| D1 | disable delays and transitions against direct runs at the midpoint of the first and the last slew interval, or of every interval with `CHECKS=full`, the pad's 10% move in the 1 kohm pull fixture calculated from the driver current recorded at five held levels against a direct run of the fixture at the smallest load, and the written delay and transition at the first slew and smallest load against D1's own crossings of the held-level record at 10% and 90% of the held current | 5% or 2 ps | `slipr/checks/disable_delay.py` |
| Y1 | Yosys maps a register between sg13g2_IOPadIn and the output pads with the written libraries, and `stat -liberty` reports each pad's area from them | no error, areas equal | `slipr/checks/mapping.py` |
| views | Liberty pin names against the kit's Verilog, and the cell's area, pad flags, footprint and pad counts, each pin's direction, pad flag, function, three-state condition, drive current, rails and voltage groups, and each pin's timing arcs with their type and sense against the kit's Liberty, which the check parses itself | equal | `slipr/checks/views.py` |

signoff's reference check compares only the kit's sg13g2_stdcell tables. It answers N/A for the pads, with the words "the kit ships none of its cells at tt, 1.2 V, 25 C", while the kit's sg13g2_io Liberty ships all five pads at typ_1p2V_3p3V_25C. That item stands in `signoff/pending` under the project's key `slipr:signoff:reference`, with a reason that starts with 'tool:' and names K1 as the check that stands in. The pending screen (`python3 -m slipr pending`) admits such a row only for a signoff item that can't serve the pads and only where it names the check standing in. It fails any row keyed by one of the own checks K1, H1, D1, C1, N1 or the path checks. An arc left out of a corner's library on an N1 or H1 miss stands under `slipr:arc:<cell>/<corner>/<arc>`, and its row states the measured figure as the N1 or H1 report prints it. `slipr lib` fails when the measured figure differs from the listed one. signoff also asks Liberty and Verilog pin directions to be equal, while the kit's Verilog declares every pad pin inout. That item stands in `signoff/pending` with a reason that starts with 'tool:', and the views check stands in for it. signoff's logic bench reads a disabled pad after pulling it for 1.55 time constants of the pad's own capacitance on sg13g2_IOPadTriOut16mA and 1.03 on sg13g2_IOPadInOut30mA (`signoff run` at ba77b79), so the pad of both three-state pads stays far from the rail it is pulled to, and the kit's Verilog gives p2c as z while the pad floats. Those items stand in `signoff/pending` with 'tool:' reasons, and `tests/test_three_state_logic.py` stands in with operating points against the bench's pull.

## 4 Continuous integration

`.ci/run` installs what it uses, runs `make test`, characterises the five pads afresh with `make lib`, H1 on every arc among its steps, runs `signoff run signoff/sg13g2_io.toml` whole and prints `signoff/pending` through `python3 -m slipr pending`. It fails when any step fails, when signoff ends with anything but SIGNOFF PASS or SIGNOFF OPEN, and when an accuracy gate stands on the pending list.

## 5 Recorded runs

Short reports of recorded runs stand under `runs/`, each naming the command and commit that made it. They are listed below.

| report | what it holds |
|---|---|
| `runs/convergence.md` | every transient deck of the three pads at the six shipped corners through the characteriser's retries, the kit's diode cards against the swapped cards at each pad's middle point, and every retry of the slice's 25 corners by cell, corner and point, read from the slice's table files |
| `runs/slew_sweep.md` | sg13g2_IOPadIn's pad to p2c arc on a dense raster of slews and loads at eleven corners from ff -40 C to ss 150 C, the misses between grid points and the points added to `slipr/grids.toml` |
| `runs/budget.md` | ngspice runs and core-seconds per arc and cell at the typical and the slow corner, the time of one run of sg13g2_IOPadOut30mA at 30 pF, the time of each CI step on 2 cores, and the set-up time before and after the checkout's own Python environment |
| `runs/kit_corners.md` | K1 of the five pads at the six shipped kit corners, with each arc class's median and histogram, the cause of each class above 25%, the pin capacitance ratios and the pad load limits, written by `study/kit_corners.py` |
| `runs/n1_scan.md` | N1's transit-time scan of sg13g2_IOPadInOut30mA's pad to p2c arc at the slice's 25 corners, each scan point's largest move, the growth a decade, the scaled move and whether the arc is written, written by `study/n1_scan.py` from the table files |
| `runs/disable_levels.md` | the share of the driver's held current at which the kit's disable delays land, from the product's disable decks at the six shipped corners, written by `study/disable_levels.py` |
| `runs/slice_1.md` | the first part of the automotive slice, ten typical corners run by `make study`, with H1's worst point per cell and arc, the arcs left out, the temperature inversion, `signoff run signoff/slice_1.toml` at two of its corners, the budget and what a resumed study saved; `runs/slice_1/` holds the study's summary as written, its inversion report as `slipr inversion` wrote it again and two of its plots |
| `runs/slice_2.md` | the second part of the automotive slice, the slow and fast rows and three shipped corners run by `make study`, with H1's worst point per cell and arc class, the arcs left out, the temperature inversion and the retries over both parts, `signoff run signoff/slice_2.toml` at two of its corners and the budget; `runs/slice_2/` holds the part's summary and the summary of both parts as written, the inversion report of both parts as `slipr inversion` wrote it again, and two of its plots |
