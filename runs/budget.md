# Run budget of the three pads

## 1. Runs

The figures below come from three runs. They are listed below.

| run | command | commit | cores |
|---|---|---|---|
| CI on 2 cores | `bash .ci/run` on a clean clone, CI=true, empty HOME, under `taskset -c 0,1` | c2ddce4 | 2 |
| CI on 8 cores | `bash .ci/run` on a clean clone, CI=true, empty HOME | 98c42d2 | 8 |
| shipped corners | `python3 study/kit_corners.py --workers 4`, reported in `runs/kit_corners.md` | 3664add | 8, pool of 4 |

A run is one table point with both edges, and each deck serves one arc at one slew. Core-seconds are the wall time of each single-threaded ngspice deck, summed, from the `budget` record that the characteriser writes into `build/tables/<corner>/<cell>.json` and prints in each cell's run report.

## 2. ngspice runs per arc at the typical corner

The table gives the runs and core-seconds per arc and per cell at tt_1p20V_3p30V_25C, from the CI run on 2 cores. No deck needed a retry.

| cell                | part                   | decks | runs | core-s |
|---------------------|------------------------|-------|------|--------|
| sg13g2_IOPadIn      | pad to p2c, 7 by 7     | 7     | 49   | 8.41   |
| sg13g2_IOPadIn      | capacitance of pad     | 1     | 1    | 0.35   |
| sg13g2_IOPadIn      | diode current sweep    | 1     | 1    | 0.16   |
| sg13g2_IOPadIn      | cell total             | 9     | 51   | 8.91   |
| sg13g2_IOPadOut4mA  | c2p to pad, 7 by 6     | 7     | 42   | 23.27  |
| sg13g2_IOPadOut4mA  | capacitance of c2p     | 1     | 1    | 1.40   |
| sg13g2_IOPadOut4mA  | diode current sweep    | 1     | 1    | 0.15   |
| sg13g2_IOPadOut4mA  | cell total             | 9     | 44   | 24.82  |
| sg13g2_IOPadOut30mA | c2p to pad, 7 by 6     | 7     | 42   | 54.46  |
| sg13g2_IOPadOut30mA | capacitance of c2p     | 1     | 1    | 3.31   |
| sg13g2_IOPadOut30mA | diode current sweep    | 1     | 1    | 0.20   |
| sg13g2_IOPadOut30mA | cell total             | 9     | 44   | 57.96  |

Check C1 took 15.6 core-seconds and 12.1 s of wall time for its three pins in the same run.

## 3. ngspice runs per arc at the slow corner

The table gives the runs and core-seconds per arc and per cell at ss_1p08V_3p00V_125C, from the shipped-corner study. No deck there needed a retry.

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

The table gives the wall time of each step of `.ci/run`, as the script printed it.

| step             | 2 cores (s) | 8 cores (s) | holds                                                                 |
|------------------|-------------|-------------|-----------------------------------------------------------------------|
| set-up           | 6           | 5           | Debian and Python packages, already present on this machine           |
| unit tests       | 12          | 10          | `make test`, set-up again and the tests, 7 of which run ngspice         |
| characterisation | 71          | 51          | netlists, three pads, N1, Liberty, K1, C1, the views check and Y1     |
| signoff run      | 64          | 32          | whole, with the two planted faults at 60 and 29 s                     |
| pending list     | 1           | 0           | printing and screening `signoff/pending`                              |
| total            | 154         | 98          |                                                                       |

The characteriser runs the cells one after another, so on 8 cores it waits on the 0.02 ns slew deck of each output pad. On a fresh machine the set-up step also downloads the Python packages, which these runs found installed.
