# Run budget of the pads

## 1. Runs

The figures below come from the runs listed below.

| run                      | command                                                                                                                    | commit              | cores        |
|--------------------------|----------------------------------------------------------------------------------------------------------------------------|---------------------|--------------|
| CI on 2 cores, before    | `bash .ci/run` on a clean clone, CI=true, empty HOME, under `taskset -c 0,1`                                               | ea6cc60             | 2            |
| CI on 2 cores, after     | the same                                                                                                                   | 9cbd235             | 2            |
| CI on 2 cores, with H1   | the same, with check H1 in `slipr lib`, the run cache and the fault `h1_grid_point`                                         | b74d212             | 2            |
| CI on 2 cores, slice     | the same, after the slice's second part, K1's offset cause and the run folder lock                                          | 738fe0c             | 2            |
| CI on 2 cores, repairs   | the same, after the third review's repairs and N1's transit-time scan                                                      | 2352371             | 2            |
| bench, before and after  | `python3 -m slipr --build <folder> lib --workers 3`, at both commits at the same time, each with its own build folder       | c2f3766 and 038df6c | 8, 3 each    |
| step rules               | `python3 study/step_rule.py`, reported in `runs/step_rule.md`                                                              | c9e423e             | 8, pool of 4 |
| shipped corners          | `python3 study/kit_corners.py --workers 4`, whose report `runs/kit_corners.md` was written again at 6bf9089 from the slice's stored runs | 3664add             | 8, pool of 4 |
| set-up                   | `make setup` on this checkout, three times after a first call                                                              | f686447 and 7c3136f | 8            |

A run is one table point with both edges, and each deck serves one arc at one slew. Core-seconds are the wall time of each single-threaded ngspice deck, summed, from the `budget` record that the characteriser writes into `build/tables/<corner>/<cell>.json` and prints in each cell's run report. They grow with the load that other work puts on the machine, so only figures of one run, or of two runs made side by side, are compared below.

Between the two CI runs the timing decks of the output, three-state and bidirectional pads moved to the edge rule with a relative tolerance of 1e-4 (`runs/step_rule.md`), checks C1 and D1 moved to their fixed sample, and check N1 gained its second look.

## 2. ngspice runs per arc at the typical corner

The table gives the runs and core-seconds per arc at tt_1p20V_3p30V_25C from the two CI runs on 2 cores. Decks and runs are those of the later run, and the earlier run had the same without the second look. No deck needed a retry in either run. sg13g2_IOPadIn's grid holds the kit's 7 slews and 7 loads with 4 slews and 1 load added from `runs/slew_sweep.md`, and sg13g2_IOPadInOut30mA's pad to p2c grid takes the same points. An enable run holds both data levels at one slew and load, one transient each, and a disable run is one rail at one slew. The second look repeats the two pad to p2c decks of sg13g2_IOPadInOut30mA that pass 0.25 V of forward bias, and its 0.12 ns deck stops at its count of 5000 time points.

| cell                   | part                                | decks | runs | core-s before | core-s after |
|------------------------|-------------------------------------|-------|------|---------------|--------------|
| sg13g2_IOPadIn         | pad to p2c, 11 by 8                 | 11    | 88   | 25.37         | 24.44        |
| sg13g2_IOPadIn         | capacitance of pad                  | 1     | 1    | 0.73          | 0.54         |
| sg13g2_IOPadIn         | diode current sweep                 | 1     | 1    | 0.30          | 0.19         |
| sg13g2_IOPadIn         | cell total                          | 13    | 90   | 26.40         | 25.17        |
| sg13g2_IOPadOut4mA     | c2p to pad, 7 by 6                  | 7     | 42   | 29.72         | 17.89        |
| sg13g2_IOPadOut4mA     | capacitance of c2p                  | 1     | 1    | 1.44          | 1.78         |
| sg13g2_IOPadOut4mA     | diode current sweep                 | 1     | 1    | 0.29          | 0.24         |
| sg13g2_IOPadOut4mA     | cell total                          | 9     | 44   | 31.45         | 19.91        |
| sg13g2_IOPadOut30mA    | c2p to pad, 7 by 6                  | 7     | 42   | 64.38         | 35.81        |
| sg13g2_IOPadOut30mA    | capacitance of c2p                  | 1     | 1    | 3.67          | 3.25         |
| sg13g2_IOPadOut30mA    | diode current sweep                 | 1     | 1    | 0.20          | 0.18         |
| sg13g2_IOPadOut30mA    | cell total                          | 9     | 44   | 68.25         | 39.24        |
| sg13g2_IOPadTriOut16mA | c2p to pad, 7 by 6                  | 7     | 42   | 53.21         | 41.19        |
| sg13g2_IOPadTriOut16mA | enable, 7 by 6, two data            | 7     | 42   | 59.15         | 59.16        |
| sg13g2_IOPadTriOut16mA | disable, 7 slews, two rails         | 7     | 14   | 18.43         | 23.71        |
| sg13g2_IOPadTriOut16mA | capacitance of c2p, c2p_en, pad     | 3     | 3    | 8.33          | 9.86         |
| sg13g2_IOPadTriOut16mA | diode current sweep                 | 1     | 1    | 0.19          | 0.20         |
| sg13g2_IOPadTriOut16mA | cell total                          | 25    | 102  | 139.31        | 134.12       |
| sg13g2_IOPadInOut30mA  | c2p to pad, 7 by 6                  | 7     | 42   | 86.51         | 87.76        |
| sg13g2_IOPadInOut30mA  | enable, 7 by 6, two data            | 7     | 42   | 102.84        | 91.24        |
| sg13g2_IOPadInOut30mA  | disable, 7 slews, two rails         | 7     | 14   | 32.43         | 30.21        |
| sg13g2_IOPadInOut30mA  | pad to p2c, 11 by 8, left out on N1 | 11    | 88   | 341.83        | 352.45       |
| sg13g2_IOPadInOut30mA  | second look of pad to p2c           | 2     | 16   | none          | 109.29       |
| sg13g2_IOPadInOut30mA  | capacitance of c2p, c2p_en, pad     | 3     | 3    | 12.34         | 12.02        |
| sg13g2_IOPadInOut30mA  | diode current sweep                 | 1     | 1    | 0.20          | 0.21         |
| sg13g2_IOPadInOut30mA  | cell total                          | 38    | 206  | 576.15        | 683.18       |
| five pads              | corner total                        | 94    | 486  | 841.56        | 901.62       |

The corner of the five pads took 901.6 core-seconds in the later run, against 841.6 in the earlier. Without the second look it took 792.3, 6% less than before. The second look adds 109.3 core-seconds, nearly all of it the 0.12 ns repeat that runs to its count. sg13g2_IOPadInOut30mA's pad to p2c arc takes 352.5 core-seconds and its second look 109.3, and neither is written while the arc stays out on N1.

## 3. Characterisation at the typical corner, side by side

The step rule's own effect is clearer in two runs made at the same time on the same machine. The table gives each cell's core-seconds at tt_1p20V_3p30V_25C at c2f3766, before the edge rule, and at 038df6c, after it and before the second look.

| cell                   | core-s before | core-s after | after / before |
|------------------------|---------------|--------------|----------------|
| sg13g2_IOPadIn         | 32.09         | 33.52        | 1.04           |
| sg13g2_IOPadOut4mA     | 31.64         | 22.96        | 0.73           |
| sg13g2_IOPadOut30mA    | 78.63         | 51.45        | 0.65           |
| sg13g2_IOPadTriOut16mA | 220.06        | 154.03       | 0.70           |
| sg13g2_IOPadInOut30mA  | 758.42        | 743.91       | 0.98           |
| five pads              | 1120.84       | 1005.87      | 0.90           |

sg13g2_IOPadIn keeps the ramp rule, so its decks are the same at both commits. sg13g2_IOPadInOut30mA's pad to p2c arc took 421.6 core-seconds before and 444.3 after, since its step was already bounded by the output transition and the tighter tolerance adds time points. Its other arcs and runs took 336.9 core-seconds before and 299.6 after.

## 4. ngspice runs per arc at the slow corner

The table gives the runs and core-seconds per arc and per cell at ss_1p08V_3p00V_125C, from the shipped-corner study, before sg13g2_IOPadIn's grid gained its added points and before the edge rule. No deck there needed a retry.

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

One run of sg13g2_IOPadOut30mA at 30 pF at ss_1p08V_3p00V_125C, alone in its deck, took between 0.60 s (0.33 and 0.64 ns slews) and 4.68 s (0.02 ns slew), 1.32 s on average over the seven slews, under the ramp rule. In `runs/step_rule.md` the same seven points took 2.247 core-seconds a point under the ramp rule and 0.889 under the edge rule with its tolerance, in one run.

## 5. Checks C1 and D1

The table gives the core-seconds and wall time of checks C1 and D1 in the two CI runs. The later run checks C1 on its fixed sample of three pins and D1 on the first and the last off-grid slew of each three-state pad, with the record and fixture comparisons of every three-state pad as before.

| check | set before          | core-s before | wall s before | set after                   | core-s after | wall s after |
|-------|---------------------|---------------|---------------|-----------------------------|--------------|--------------|
| C1    | nine pins           | 174.0         | 106.6         | three pins                  | 23.9         | 18.9         |
| D1    | 28 runs in 16 decks | 151.0         | 76.9          | 12 runs in 8 decks          | 82.5         | 42.9         |

## 6. CI steps

The table gives the wall time of each step of `.ci/run` on 2 cores, as the script printed it. The third run adds check H1 on every arc inside the characterisation, the run cache under `build/cache/`, which signoff's fault copies carry, and a fifth planted fault. The fourth adds no step. It runs the tests of the slice's second part, of K1's offset cause and of the run folder lock. The fifth adds N1's transit-time scan to the characterisation, where sg13g2_IOPadInOut30mA's 0.12 ns pad to p2c deck stops its kit-card repeat at the typical corner.

| step             | before (s) | after (s) | with H1 (s) | slice (s) | repairs (s) | holds                                                                           |
|------------------|------------|-----------|-------------|-----------|-------------|---------------------------------------------------------------------------------|
| set-up           | 28         | 37        | 43          | 34        | 43          | the checkout's Python environment made afresh, packages downloaded              |
| unit tests       | 145        | 169       | 220         | 221       | 311         | `make test`, 1,531 tests and 1 listed xfail in the second run, 1,696 and 1 in the third, 1,779 and 1 in the fourth, 1,974 and 1 in the fifth |
| characterisation | 628        | 571       | 736         | 589       | 847         | netlists, five pads, N1 with its second look, H1 in the third run, Liberty, K1, C1, D1, views and Y1 |
| signoff run      | 367        | 253       | 216         | 193       | 168         | whole, with the four planted faults at 217 s in the second run, the five at 174 s in the third, at 158 s in the fourth and at 120 s in the fifth |
| pending list     | 1          | 1         | 1           | 1         | 1           | printing and screening `signoff/pending`                                        |
| total            | 1169       | 1031      | 1216        | 1038      | 1370        | 19 min 29 s, 17 min 11 s, 20 min 16 s, 17 min 18 s and 22 min 50 s, against the 60 min bound |

In the fifth run sg13g2_IOPadInOut30mA took 855.69 core-seconds at the typical corner, 538 s of wall time on the two cores. Its second look took 101.65 of them, and the transit-time scan 218.51 in four decks and five attempts, most of it in the run at tt divided by 100, which stops with "Timestep too small", is retried with gear integration and stops again.

In the third run the five pads took 1,077.8 core-seconds at the typical corner without H1, and H1 took 119.4 more: 7.2 for sg13g2_IOPadIn, 6.6 for sg13g2_IOPadOut4mA, 10.6 for sg13g2_IOPadOut30mA, 39.8 for sg13g2_IOPadTriOut16mA and 55.2 for sg13g2_IOPadInOut30mA. The unit tests gained the stopped and resumed study of `tests/test_study.py`, which starts a study of sg13g2_IOPadIn three times, the third read wholly from the cache. The planted faults took 43 s less with a fifth fault added. Each fault's copy carries the cache, and reads from it the decks that its patch leaves unchanged.

## 7. Set-up

Each of `make lib` and `make test` runs the set-up first. Before 7c3136f it installed the package into the machine's Python on every call, and three calls after a first took 9.2 to 10.4 s each at f686447. From 7c3136f it makes a virtual environment under the checkout once and installs into it again only when `pyproject.toml` changes. The first call took 53 s, and three calls after it took 0.06 to 0.07 s each.
