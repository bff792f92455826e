# Run budget of the pads

## 1. Runs

The figures below come from the runs listed below.

| run             | command                                                                                            | commit              | cores        |
|-----------------|----------------------------------------------------------------------------------------------------|---------------------|--------------|
| CI on 2 cores   | `bash .ci/run` on a clean clone, CI=true, empty HOME, under `taskset -c 0,1`                       | deb2253             | 2            |
| bench           | `python3 -m slipr lib --cells sg13g2_IOPadOut4mA --workers 1`, once at a6b8e8e and once at c2ddce4 | both                | 1            |
| shipped corners | `python3 study/kit_corners.py --workers 4`, reported in `runs/kit_corners.md`                      | 3664add             | 8, pool of 4 |
| set-up          | `make setup` on this checkout, three times after a first call                                      | f686447 and 7c3136f | 8            |

A run is one table point with both edges, and each deck serves one arc at one slew. Core-seconds are the wall time of each single-threaded ngspice deck, summed, from the `budget` record that the characteriser writes into `build/tables/<corner>/<cell>.json` and prints in each cell's run report.

The machine of the CI and bench runs runs ngspice more slowly than the machine of the shipped-corner study. The bench gave 60.8 core-seconds for sg13g2_IOPadOut4mA's sweep at a6b8e8e and 59.7 at c2ddce4, whose own CI run on the earlier machine had recorded 23.3. The code of the sweep did not slow it down, and figures of the two machines are not compared below.

## 2. ngspice runs per arc at the typical corner

The table gives the runs and core-seconds per arc and per cell at tt_1p20V_3p30V_25C, from the CI run on 2 cores. No deck needed a retry. sg13g2_IOPadIn's grid holds the kit's 7 slews and 7 loads with 4 slews and 1 load added from `runs/slew_sweep.md`, and sg13g2_IOPadInOut30mA's pad to p2c grid takes the same points. An enable run holds both data levels at one slew and load, one transient each, and a disable run is one rail at one slew.

| cell                   | part                                | decks | runs | core-s  |
|------------------------|-------------------------------------|-------|------|---------|
| sg13g2_IOPadIn         | pad to p2c, 11 by 8                 | 11    | 88   | 50.80   |
| sg13g2_IOPadIn         | capacitance of pad                  | 1     | 1    | 0.91    |
| sg13g2_IOPadIn         | diode current sweep                 | 1     | 1    | 0.35    |
| sg13g2_IOPadIn         | cell total                          | 13    | 90   | 52.07   |
| sg13g2_IOPadOut4mA     | c2p to pad, 7 by 6                  | 7     | 42   | 64.05   |
| sg13g2_IOPadOut4mA     | capacitance of c2p                  | 1     | 1    | 4.27    |
| sg13g2_IOPadOut4mA     | diode current sweep                 | 1     | 1    | 0.42    |
| sg13g2_IOPadOut4mA     | cell total                          | 9     | 44   | 68.74   |
| sg13g2_IOPadOut30mA    | c2p to pad, 7 by 6                  | 7     | 42   | 141.16  |
| sg13g2_IOPadOut30mA    | capacitance of c2p                  | 1     | 1    | 7.58    |
| sg13g2_IOPadOut30mA    | diode current sweep                 | 1     | 1    | 0.42    |
| sg13g2_IOPadOut30mA    | cell total                          | 9     | 44   | 149.17  |
| sg13g2_IOPadTriOut16mA | c2p to pad, 7 by 6                  | 7     | 42   | 117.79  |
| sg13g2_IOPadTriOut16mA | enable, 7 by 6, two data            | 7     | 42   | 128.04  |
| sg13g2_IOPadTriOut16mA | disable, 7 slews, two rails         | 7     | 14   | 39.95   |
| sg13g2_IOPadTriOut16mA | capacitance of c2p, c2p_en, pad     | 3     | 3    | 16.70   |
| sg13g2_IOPadTriOut16mA | diode current sweep                 | 1     | 1    | 0.21    |
| sg13g2_IOPadTriOut16mA | cell total                          | 25    | 102  | 302.71  |
| sg13g2_IOPadInOut30mA  | c2p to pad, 7 by 6                  | 7     | 42   | 173.43  |
| sg13g2_IOPadInOut30mA  | enable, 7 by 6, two data            | 7     | 42   | 208.81  |
| sg13g2_IOPadInOut30mA  | disable, 7 slews, two rails         | 7     | 14   | 52.80   |
| sg13g2_IOPadInOut30mA  | pad to p2c, 11 by 8, left out on N1 | 11    | 88   | 701.47  |
| sg13g2_IOPadInOut30mA  | capacitance of c2p, c2p_en, pad     | 3     | 3    | 25.79   |
| sg13g2_IOPadInOut30mA  | diode current sweep                 | 1     | 1    | 0.36    |
| sg13g2_IOPadInOut30mA  | cell total                          | 36    | 190  | 1162.65 |

sg13g2_IOPadInOut30mA's pad to p2c arc takes 8.0 core-seconds a run against 0.58 on sg13g2_IOPadIn's, on the same grid and step bound. The deck holds the 30 mA driver and its clamps, which the input pad lacks. Check C1 took 317.9 core-seconds and 198.2 s of wall time for its nine pins, and check D1 208.1 core-seconds and 104.4 s of wall time for its 28 decks, in the same run.

## 3. ngspice runs per arc at the slow corner

The table gives the runs and core-seconds per arc and per cell at ss_1p08V_3p00V_125C, from the shipped-corner study on the earlier machine, before sg13g2_IOPadIn's grid gained its added points. No deck there needed a retry.

| cell                | part                | decks | runs | core-s |
|---------------------|---------------------|-------|------|--------|
| sg13g2_IOPadIn      | pad to p2c, 7 by 7  | 7     | 49   | 7.98   |
| sg13g2_IOPadIn      | capacitance of pad  | 1     | 1    | 0.34   |
| sg13g2_IOPadIn      | diode current sweep | 1     | 1    | 0.13   |
| sg13g2_IOPadOut4mA  | c2p to pad, 7 by 6  | 7     | 42   | 20.67  |
| sg13g2_IOPadOut4mA  | capacitance of c2p  | 1     | 1    | 1.16   |
| sg13g2_IOPadOut4mA  | diode current sweep | 1     | 1    | 0.14   |
| sg13g2_IOPadOut30mA | c2p to pad, 7 by 6  | 7     | 42   | 48.58  |
| sg13g2_IOPadOut30mA | capacitance of c2p  | 1     | 1    | 2.63   |
| sg13g2_IOPadOut30mA | diode current sweep | 1     | 1    | 0.15   |

One run of sg13g2_IOPadOut30mA at 30 pF at ss_1p08V_3p00V_125C, alone in its deck, took between 0.60 s (0.33 and 0.64 ns slews) and 4.68 s (0.02 ns slew), 1.32 s on average over the seven slews. The 0.02 ns slew costs most because its step is bounded by a quarter of the 25 ps ramp over the whole run.

## 4. CI steps

The table gives the wall time of each step of `.ci/run` on 2 cores, as the script printed it.

| step             | time (s) | holds                                                                           |
|------------------|----------|---------------------------------------------------------------------------------|
| set-up           | 62       | the checkout's Python environment made afresh, packages downloaded              |
| unit tests       | 194      | `make test`, whose ngspice tests include D1's fixture on sg13g2_IOPadTriOut16mA |
| characterisation | 1218     | netlists, five pads, N1, Liberty, K1, C1, D1, the views check and Y1            |
| signoff run      | 287      | whole, with the three planted faults at 220 s                                   |
| pending list     | 1        | printing and screening `signoff/pending`                                        |
| total            | 1762     | 29 min 22 s, against the 60 min bound                                           |

## 5. Set-up

Each of `make lib` and `make test` runs the set-up first. Before 7c3136f it installed the package into the machine's Python on every call, and three calls after a first took 9.2 to 10.4 s each at f686447. From 7c3136f it makes a virtual environment under the checkout once and installs into it again only when `pyproject.toml` changes. The first call took 53 s, and three calls after it took 0.06 to 0.07 s each.
