# Run budget at the typical corner

## 1. Runs

The figures below come from two runs of `bash .ci/run` on clean clones of commit 1804327, with CI=true and an empty HOME. One run was confined to 2 cores with `taskset -c 0,1`, and the other had all 8 cores of this machine. A run is one table point with both edges, and each deck serves one arc at one slew. Core-seconds are the wall time of each single-threaded ngspice deck, summed, from the `budget` record that the characteriser writes into `build/tables/tt_1p20V_3p30V_25C/<cell>.json`.

## 2. ngspice runs per arc

The table gives the runs and core-seconds per arc and per cell at tt_1p20V_3p30V_25C, from the 2-core run. No deck needed a second attempt.

| cell               | part                   | decks | runs | core-s |
|--------------------|------------------------|-------|------|--------|
| sg13g2_IOPadIn     | pad to p2c, 7 by 7     | 7     | 49   | 5.98   |
| sg13g2_IOPadIn     | capacitance of pad     | 1     | 1    | 0.36   |
| sg13g2_IOPadIn     | diode current sweep    | 1     | 1    | 0.30   |
| sg13g2_IOPadIn     | cell total             | 9     | 51   | 6.64   |
| sg13g2_IOPadOut4mA | c2p to pad, 7 by 6     | 7     | 42   | 37.69  |
| sg13g2_IOPadOut4mA | capacitance of c2p     | 1     | 1    | 2.69   |
| sg13g2_IOPadOut4mA | diode current sweep    | 1     | 1    | 0.27   |
| sg13g2_IOPadOut4mA | cell total             | 9     | 44   | 40.65  |

A point of sg13g2_IOPadOut4mA costs 0.90 core-s on average, and one of sg13g2_IOPadIn 0.12 core-s. The per-run time at ss and 30 pF comes with sg13g2_IOPadOut30mA.

## 3. CI steps

The table gives the wall time of each step of `.ci/run`, as the script printed it.

| step             | 2 cores (s) | 8 cores (s) | holds                                                        |
|------------------|-------------|-------------|--------------------------------------------------------------|
| set-up           | 9           | 8           | Debian and Python packages, already present on this machine  |
| unit tests       | 10          | 11          | `make test`, set-up again and 187 tests with one ngspice run |
| characterisation | 40          | 31          | netlists, both pads, N1, Liberty, K1 and the views check     |
| signoff run      | 50          | 51          | whole, with the dropped-fingers fault at 48 s                |
| pending list     | 2           | 1           | printing and screening `signoff/pending`                     |
| total            | 111         | 102         |                                                              |

On a fresh machine the set-up step also downloads the Python packages, which these runs found installed.
