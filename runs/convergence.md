# Convergence of the kit diode cards

## 1. Design

This study runs one transient deck of each pad's single arc twice, once with the kit's own diode cards and once with the project's swapped cards. The kit cards darea and dperim in $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/diodes.lib carry tt=700.9 ns, and the swapped cards are project copies with tt removed. Both netlists carry the same substrate tie, so the diode cards are the only difference.

The study was run with `python3 study/convergence.py` at commit e89cdfe, under ngspice 45.

## 2. Conditions

Every run is at process tt, vdd 1.2 V and iovdd 3.3 V, at -40, 25, 125 and 150 C. Each deck drives the arc once, at the middle slew and the middle load of the kit's index grid. sg13g2_IOPadIn runs pad to p2c at 0.6 ns input slew into 0.096 pF. sg13g2_IOPadOut4mA runs c2p to pad at 0.33 ns input slew into 4 pF. Delays are taken between the 50 percent points of input and output, and slews between 10 and 90 percent of the output swing, before the library derate of 1. The runs went through a pool of 4 workers, each run in its own folder under build/study/convergence with one ngspice thread. Seconds are the wall time of each run, which stands for its CPU time since it has one thread.

## 3. Step bound

The study needs a bound by count so that a stalled transient ends. The itl4 option of ngspice bounds only the Newton iterations at each time point. Asked for itl5 on a small RC deck, this ngspice printed "Warning: option itl5 is currently unsupported." in its log. The study decks therefore carry `stop after 100000` in their control block, the ngspice breakpoint that interrupts a transient once that many time points are accepted. They also print the count of accepted time points and the last time reached. The product decks under slipr/decks are unchanged. The converged runs took between 553 and 608 time points, so the bound is 164 times the largest.

## 4. Results

10 of 16 runs converged. The table gives the outcome of each run and, where it converged, its four figures in ns.

| Cell               | Temperature (C) | Cards   | Outcome                        | Delay rise | Delay fall | Slew rise | Slew fall | Seconds |
|--------------------|-----------------|---------|--------------------------------|------------|------------|-----------|-----------|---------|
| sg13g2_IOPadIn     | -40             | kit     | converged                      | 0.0313     | 0.7400     | 0.1520    | 0.1842    | 0.35    |
| sg13g2_IOPadIn     | -40             | swapped | converged                      | 0.0313     | 0.7399     | 0.1520    | 0.1842    | 0.34    |
| sg13g2_IOPadIn     | 25              | kit     | timestep too small at 5.491 ns |            |            |           |           | 0.44    |
| sg13g2_IOPadIn     | 25              | swapped | converged                      | 0.0524     | 0.7257     | 0.1655    | 0.1902    | 0.27    |
| sg13g2_IOPadIn     | 125             | kit     | timestep too small at 0.441 ns |            |            |           |           | 113.37  |
| sg13g2_IOPadIn     | 125             | swapped | converged                      | 0.0770     | 0.7039     | 0.1808    | 0.2055    | 0.24    |
| sg13g2_IOPadIn     | 150             | kit     | timestep too small at 0.443 ns |            |            |           |           | 31.22   |
| sg13g2_IOPadIn     | 150             | swapped | converged                      | 0.0817     | 0.6987     | 0.1834    | 0.2102    | 0.35    |
| sg13g2_IOPadOut4mA | -40             | kit     | converged                      | 2.4006     | 2.0852     | 3.2221    | 2.7943    | 0.56    |
| sg13g2_IOPadOut4mA | -40             | swapped | converged                      | 2.4006     | 2.0851     | 3.2221    | 2.7943    | 0.56    |
| sg13g2_IOPadOut4mA | 25              | kit     | timestep too small at 1.983 ns |            |            |           |           | 0.66    |
| sg13g2_IOPadOut4mA | 25              | swapped | converged                      | 2.7611     | 2.4670     | 3.7018    | 3.4105    | 0.43    |
| sg13g2_IOPadOut4mA | 125             | kit     | timestep too small at 2.740 ns |            |            |           |           | 0.63    |
| sg13g2_IOPadOut4mA | 125             | swapped | converged                      | 3.3675     | 3.0959     | 4.5089    | 4.5349    | 0.56    |
| sg13g2_IOPadOut4mA | 150             | kit     | timestep too small at 3.037 ns |            |            |           |           | 0.63    |
| sg13g2_IOPadOut4mA | 150             | swapped | converged                      | 3.5236     | 3.2566     | 4.7177    | 4.8458    | 0.66    |

## 5. Failed runs

Each run that did not converge printed the first failure line below. The error raised by spice.run follows in parentheses.

- sg13g2_IOPadIn at 25 C with kit cards printed `doAnalyses: TRAN:  Timestep too small; time = 5.49126e-09, timestep = 1.788e-23: trouble with node "d.xdut.xleveldown.xsecondprot.xdn.d2#internal"` after 407 time points (ngspice exited with 1).
- sg13g2_IOPadIn at 125 C with kit cards printed `doAnalyses: TRAN:  Timestep too small; time = 4.41075e-10, timestep = 1.788e-23: trouble with node "vvdd#branch"` after 75033 time points (ngspice exited with 1).
- sg13g2_IOPadIn at 150 C with kit cards printed `doAnalyses: TRAN:  Timestep too small; time = 4.43358e-10, timestep = 1.788e-23: trouble with node "vvss#branch"` after 20663 time points (ngspice exited with 1).
- sg13g2_IOPadOut4mA at 25 C with kit cards printed `doAnalyses: TRAN:  Timestep too small; time = 1.9831e-09, timestep = 1.28906e-22: trouble with node "d.xdut.xnclamp.xdgate.d1#internal"` after 37 time points (ngspice exited with 1).
- sg13g2_IOPadOut4mA at 125 C with kit cards printed `doAnalyses: TRAN:  Timestep too small; time = 2.74002e-09, timestep = 1.28906e-22: trouble with node "d.xdut.xnclamp.xdgate.d1#internal"` after 46 time points (ngspice exited with 1).
- sg13g2_IOPadOut4mA at 150 C with kit cards printed `doAnalyses: TRAN:  Timestep too small; time = 3.03694e-09, timestep = 1.28906e-22: trouble with node "d.xdut.xnclamp.xdgate.d1#internal"` after 54 time points (ngspice exited with 1).

## 6. Kit against swapped cards

The table gives each kit-card figure less the swapped-card figure, in percent of the swapped-card figure, wherever both card sets converged.

| Cell               | Temperature (C) | Delay rise | Delay fall | Slew rise | Slew fall |
|--------------------|-----------------|------------|------------|-----------|-----------|
| sg13g2_IOPadIn     | -40             | +0.0051    | +0.0019    | +0.0001   | +0.0028   |
| sg13g2_IOPadOut4mA | -40             | +0.0002    | +0.0021    | +0.0008   | +0.0013   |

## 7. Scope

The study covers one slew and one load of each arc at process tt and the nominal supplies. It does not run the other slews, loads, process corners or supplies, the capacitance and diode current decks, or check N1. It reports what each log shows and does not look into why a run failed.
