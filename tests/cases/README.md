# Test cases

## 1. Generated and written case files

The project writes the case files listed below for its tests. Each row names what wrote the file and, for a generated file, the command and commit that made it.

| file | written by | command | commit |
|---|---|---|---|
| `sg13g2_IOPadOut4mA_tt_1p20V_3p30V_25C.json` | `slipr lib`, the characteriser's table file from ngspice 45 runs | `PDK=ihp-sg13g2 .venv/bin/python3 -m slipr lib --cells sg13g2_IOPadOut4mA --workers 4`, then a copy of `build/tables/tt_1p20V_3p30V_25C/sg13g2_IOPadOut4mA.json` | fd6f955 |
| `ngspice_stopped.txt` | ngspice 45, the log of a second look of sg13g2_IOPadInOut30mA's pad to p2c run at 0.12 ns and 0.24 pF with the kit's cards on both clamp-gate diodes and a stop after 5000 time points, its "Reference value" progress text cut | `PDK=ihp-sg13g2 .venv/bin/python3 tests/cases/ngspice_stopped.py <run folder>` | f2ae037 |
| `max_slew.v` | the project, as the design of `tests/test_sta_max_slew.py` | none | none |

## 2. Use

`tests/test_sta_max_slew.py` writes a library from the table file with `slipr.liberty` and runs OpenSTA's `slipr/sta/max_slew.tcl` on it with `max_slew.v`. The table file is a copy, so a change to the characteriser does not change it until it is made again with the command above.
