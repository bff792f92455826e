# Run budget of the three pads

## 1. Runs

The figures below come from the runs listed below.

| run | command | commit | cores |
|---|---|---|---|
| CI on 2 cores | `bash .ci/run` on a clean clone, CI=true, empty HOME, under `taskset -c 0,1` | a6b8e8e | 2 |
| bench | `python3 -m slipr lib --cells sg13g2_IOPadOut4mA --workers 1`, once at a6b8e8e and once at c2ddce4 | both | 1 |
| shipped corners | `python3 study/kit_corners.py --workers 4`, reported in `runs/kit_corners.md` | 3664add | 8, pool of 4 |
| set-up | `make setup` on this checkout, three times after a first call | f686447 and 7c3136f | 8 |

A run is one table point with both edges, and each deck serves one arc at one slew. Core-seconds are the wall time of each single-threaded ngspice deck, summed, from the `budget` record that the characteriser writes into `build/tables/<corner>/<cell>.json` and prints in each cell's run report.

The machine of the CI and bench runs runs ngspice more slowly than the machine of the shipped-corner study. The bench gave 60.8 core-seconds for sg13g2_IOPadOut4mA's sweep at a6b8e8e and 59.7 at c2ddce4, whose own CI run on the earlier machine had recorded 23.3. The code of the sweep did not slow it down, and figures of the two machines are not compared below.

## 2. ngspice runs per arc at the typical corner

The table gives the runs and core-seconds per arc and per cell at tt_1p20V_3p30V_25C, from the CI run on 2 cores. No deck needed a retry. sg13g2_IOPadIn's grid holds the kit's 7 slews and 7 loads with 4 slews and 1 load added from `runs/slew_sweep.md`.

| cell                | part                   | decks | runs | core-s |
|---------------------|------------------------|-------|------|--------|
| sg13g2_IOPadIn      | pad to p2c, 11 by 8    | 11    | 88   | 52.29  |
| sg13g2_IOPadIn      | capacitance of pad     | 1     | 1    | 1.31   |
| sg13g2_IOPadIn      | diode current sweep    | 1     | 1    | 0.36   |
| sg13g2_IOPadIn      | cell total             | 13    | 90   | 53.96  |
| sg13g2_IOPadOut4mA  | c2p to pad, 7 by 6     | 7     | 42   | 61.47  |
| sg13g2_IOPadOut4mA  | capacitance of c2p     | 1     | 1    | 3.25   |
| sg13g2_IOPadOut4mA  | diode current sweep    | 1     | 1    | 0.37   |
| sg13g2_IOPadOut4mA  | cell total             | 9     | 44   | 65.10  |
| sg13g2_IOPadOut30mA | c2p to pad, 7 by 6     | 7     | 42   | 130.21 |
| sg13g2_IOPadOut30mA | capacitance of c2p     | 1     | 1    | 6.91   |
| sg13g2_IOPadOut30mA | diode current sweep    | 1     | 1    | 0.33   |
| sg13g2_IOPadOut30mA | cell total             | 9     | 44   | 137.45 |

Check C1 took 36.8 core-seconds and 29.1 s of wall time for its three pins in the same run.

## 3. ngspice runs per arc at the slow corner

The table gives the runs and core-seconds per arc and per cell at ss_1p08V_3p00V_125C, from the shipped-corner study on the earlier machine, before sg13g2_IOPadIn's grid gained its added points. No deck there needed a retry.

| cell                | part                   | decks | runs | core-s |
|---------------------|------------------------|-------|------|--------|
| sg13g2_IOPadIn      | pad to p2c, 7 by 7     | 7     | 49   | 7.98   |
| sg13g2_IOPadIn      | capacitance of pad     | 1     | 1    | 0.34   |
| sg13g2_IOPadIn      | diode current sweep    | 1     | 1    | 0.13   |
| sg13g2_IOPadOut4mA  | c2p to pad, 7 by 6     | 7     | 42   | 20.67  |
| sg13g2_IOPadOut4mA  | capacitance of c2p     | 1     | 1    | 1.16   |
| sg13g2_IOPadOut4mA  | diode current sweep    | 1     | 1    | 0.14   |
| sg13g2_IOPadOut30mA | c2p to pad, 7 by 6     | 7     | 42   | 48.58  |
| sg13g2_IOPadOut30mA | capacitance of c2p     | 1     | 1    | 2.63   |
| sg13g2_IOPadOut30mA | diode current sweep    | 1     | 1    | 0.15   |

One run of sg13g2_IOPadOut30mA at 30 pF at ss_1p08V_3p00V_125C, alone in its deck, took between 0.60 s (0.33 and 0.64 ns slews) and 4.68 s (0.02 ns slew), 1.32 s on average over the seven slews. The 0.02 ns slew costs most because its step is bounded by a quarter of the 25 ps ramp over the whole run.

## 4. CI steps

The table gives the wall time of each step of `.ci/run` on 2 cores, as the script printed it.

| step             | time (s) | holds                                                                  |
|------------------|----------|------------------------------------------------------------------------|
| set-up           | 57       | the checkout's Python environment made afresh, packages downloaded     |
| unit tests       | 54       | `make test`, 9 of whose tests run ngspice                              |
| characterisation | 179      | netlists, three pads, N1, Liberty, K1, C1, the views check and Y1      |
| signoff run      | 189      | whole, with the two planted faults at 179 s                            |
| pending list     | 1        | printing and screening `signoff/pending`                               |
| total            | 480      |                                                                        |

## 5. Set-up

Each of `make lib` and `make test` runs the set-up first. Before 7c3136f it installed the package into the machine's Python on every call, and three calls after a first took 9.2 to 10.4 s each at f686447. From 7c3136f it makes a virtual environment under the checkout once and installs into it again only when `pyproject.toml` changes. The first call took 53 s, and three calls after it took 0.06 to 0.07 s each.
