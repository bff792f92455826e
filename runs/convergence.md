# Convergence at the shipped corners

## 1. Design

This study runs every transient deck of sg13g2_IOPadIn, sg13g2_IOPadOut4mA and sg13g2_IOPadOut30mA at the six corners that the kit ships, with the project's swapped diode cards, through the characteriser's own run_job and its retries. It also runs each pad's middle grid point once with the kit's own diode cards and once with the swapped cards, to compare the two card sets. The kit cards darea and dperim in $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/diodes.lib carry tt=700.9 ns, and the swapped cards are project copies with tt removed. Both netlists carry the same substrate tie, so the diode cards are the only difference.

## 2. Run

The table names the run that wrote this file.

| Item         | Value                          |
|--------------|--------------------------------|
| Command      | `python3 study/convergence.py` |
| Commit       | bad6d04                        |
| ngspice      | 45                             |
| Workers      | 4, one ngspice thread each     |
| Run folder   | build/study/convergence        |
| Wall time    | 554.5 s                        |
| Core-seconds | 2129.3                         |
| CPU seconds  | 2113.5                         |

Core-seconds and CPU seconds in the table cover the product and comparison runs. Core-seconds are the wall time of each single-threaded run, summed, as the characteriser counts them in its budget. CPU seconds are the user and system time of the ngspice processes, which the wall time exceeds when other work shares the cores.

## 3. Conditions

The study runs at the six corners below.

| Corner              | Kit corner           | Process | vdd (V) | iovdd (V) | Temperature (C) |
|---------------------|----------------------|---------|---------|-----------|-----------------|
| tt_1p20V_3p30V_25C  | typ_1p2V_3p3V_25C    | tt      | 1.2     | 3.3       | 25              |
| tt_1p50V_3p30V_25C  | typ_1p5V_3p3V_25C    | tt      | 1.5     | 3.3       | 25              |
| ss_1p08V_3p00V_125C | slow_1p08V_3p0V_125C | ss      | 1.08    | 3         | 125             |
| ss_1p35V_3p00V_125C | slow_1p35V_3p0V_125C | ss      | 1.35    | 3         | 125             |
| ff_1p32V_3p60V_m40C | fast_1p32V_3p6V_m40C | ff      | 1.32    | 3.6       | -40             |
| ff_1p65V_3p60V_m40C | fast_1p65V_3p6V_m40C | ff      | 1.65    | 3.6       | -40             |

The table below gives each cell's arc, the size of its index grid, its capacitance pins and the middle point that the card comparison runs.

| Cell                | Arc        | Slews | Loads | Capacitance pins | Middle slew (ns) | Middle load (pF) |
|---------------------|------------|-------|-------|------------------|------------------|------------------|
| sg13g2_IOPadIn      | pad to p2c | 11    | 8     | pad              | 0.9              | 0.096            |
| sg13g2_IOPadOut4mA  | c2p to pad | 7     | 6     | c2p              | 0.33             | 4                |
| sg13g2_IOPadOut30mA | c2p to pad | 7     | 6     | c2p              | 0.33             | 18               |

Delays are taken between the 50 percent points of input and output, and slews between 10 and 90 percent of the output swing, before the library derate of 1. The slews and loads of each arc come from slipr.arcs.plan, so a grid that gains points is run in full on the next run of the study.

## 4. Product decks

Each slew deck sweeps every load of its arc with alter, and each capacitance deck ramps its pin once in each direction. Every transient states a largest step, the smaller of the input ramp divided by 4 and the expected output transition divided by 40, and no less than 1 ps. run_job runs a deck with the trapezoid rule first, once more with gear integration after "Timestep too small", and up to twice more with the window doubled when a measure falls outside it. Any other failure, or a second step failure, fails the deck. A run is one table point with both edges.

168 of 168 product decks converged, with 1 retry. The table gives the decks, runs, attempts, retries, failures and seconds of each cell at each corner, and its slowest deck.

| Cell                | Corner              | Decks | Runs | Attempts | Retries | Failures | Core-s | CPU-s | Slowest deck                       | Its seconds |
|---------------------|---------------------|-------|------|----------|---------|----------|--------|-------|------------------------------------|-------------|
| sg13g2_IOPadIn      | tt_1p20V_3p30V_25C  | 12    | 89   | 12       | 0       | 0        | 44.7   | 44.5  | pad_to_p2c_combinational slew 3.5  | 6.71        |
| sg13g2_IOPadIn      | tt_1p50V_3p30V_25C  | 12    | 89   | 12       | 0       | 0        | 50.1   | 46.9  | pad_to_p2c_combinational slew 3.5  | 6.86        |
| sg13g2_IOPadIn      | ss_1p08V_3p00V_125C | 12    | 89   | 12       | 0       | 0        | 42.4   | 42.2  | pad_to_p2c_combinational slew 3.5  | 5.84        |
| sg13g2_IOPadIn      | ss_1p35V_3p00V_125C | 12    | 89   | 12       | 0       | 0        | 45.7   | 45.4  | pad_to_p2c_combinational slew 3.5  | 5.98        |
| sg13g2_IOPadIn      | ff_1p32V_3p60V_m40C | 12    | 89   | 12       | 0       | 0        | 43.2   | 43.0  | pad_to_p2c_combinational slew 3.5  | 6.49        |
| sg13g2_IOPadIn      | ff_1p65V_3p60V_m40C | 12    | 89   | 12       | 0       | 0        | 45.1   | 44.7  | pad_to_p2c_combinational slew 3.5  | 6.42        |
| sg13g2_IOPadOut4mA  | tt_1p20V_3p30V_25C  | 8     | 43   | 8        | 0       | 0        | 60.9   | 60.4  | c2p_to_pad_combinational slew 0.02 | 30.49       |
| sg13g2_IOPadOut4mA  | tt_1p50V_3p30V_25C  | 8     | 43   | 9        | 1       | 0        | 65.5   | 63.9  | c2p_to_pad_combinational slew 0.02 | 32.01       |
| sg13g2_IOPadOut4mA  | ss_1p08V_3p00V_125C | 8     | 43   | 8        | 0       | 0        | 53.1   | 53.1  | c2p_to_pad_combinational slew 0.02 | 27.37       |
| sg13g2_IOPadOut4mA  | ss_1p35V_3p00V_125C | 8     | 43   | 8        | 0       | 0        | 58.0   | 57.7  | c2p_to_pad_combinational slew 0.02 | 31.08       |
| sg13g2_IOPadOut4mA  | ff_1p32V_3p60V_m40C | 8     | 43   | 8        | 0       | 0        | 59.9   | 59.4  | c2p_to_pad_combinational slew 0.02 | 32.07       |
| sg13g2_IOPadOut4mA  | ff_1p65V_3p60V_m40C | 8     | 43   | 8        | 0       | 0        | 57.2   | 56.8  | c2p_to_pad_combinational slew 0.02 | 30.58       |
| sg13g2_IOPadOut30mA | tt_1p20V_3p30V_25C  | 8     | 43   | 8        | 0       | 0        | 139.2  | 137.3 | c2p_to_pad_combinational slew 0.02 | 59.20       |
| sg13g2_IOPadOut30mA | tt_1p50V_3p30V_25C  | 8     | 43   | 8        | 0       | 0        | 130.0  | 129.2 | c2p_to_pad_combinational slew 0.02 | 54.72       |
| sg13g2_IOPadOut30mA | ss_1p08V_3p00V_125C | 8     | 43   | 8        | 0       | 0        | 125.3  | 125.0 | c2p_to_pad_combinational slew 0.02 | 50.73       |
| sg13g2_IOPadOut30mA | ss_1p35V_3p00V_125C | 8     | 43   | 8        | 0       | 0        | 131.7  | 131.4 | c2p_to_pad_combinational slew 0.02 | 56.49       |
| sg13g2_IOPadOut30mA | ff_1p32V_3p60V_m40C | 8     | 43   | 8        | 0       | 0        | 131.3  | 130.5 | c2p_to_pad_combinational slew 0.02 | 56.10       |
| sg13g2_IOPadOut30mA | ff_1p65V_3p60V_m40C | 8     | 43   | 8        | 0       | 0        | 129.7  | 129.2 | c2p_to_pad_combinational slew 0.02 | 58.27       |

The table below gives the same counts summed over the cells of each corner.

| Corner              | Decks | Runs | Attempts | Retries | Failures | Core-s | CPU-s |
|---------------------|-------|------|----------|---------|----------|--------|-------|
| tt_1p20V_3p30V_25C  | 28    | 175  | 28       | 0       | 0        | 244.9  | 242.2 |
| tt_1p50V_3p30V_25C  | 28    | 175  | 29       | 1       | 0        | 245.6  | 240.1 |
| ss_1p08V_3p00V_125C | 28    | 175  | 28       | 0       | 0        | 220.8  | 220.2 |
| ss_1p35V_3p00V_125C | 28    | 175  | 28       | 0       | 0        | 235.5  | 234.5 |
| ff_1p32V_3p60V_m40C | 28    | 175  | 28       | 0       | 0        | 234.3  | 232.9 |
| ff_1p65V_3p60V_m40C | 28    | 175  | 28       | 0       | 0        | 232.0  | 230.8 |

## 5. Retries of product decks

Each retry is listed with the first failure line that ngspice printed in the attempt before it.

- tt_1p50V_3p30V_25C sg13g2_IOPadOut4mA c2p_to_pad_combinational slew 2.5: gear integration after `doAnalyses: TRAN:  Timestep too small; time = 5.41716e-08, timestep = 3.15625e-22: trouble with slipr_darea-instance d.xdut.xdcndiode.xdcdiode[0].d1`.

## 6. Failed product decks

Every product deck converged.

## 7. Kit and swapped cards at the middle point

The comparison runs the product's deck at one slew and one load, once with each card set, with the trapezoid rule and without retries, so each card set is seen on the product's first attempt. A stalled transient must end, and the itl4 option of ngspice bounds only the Newton iterations at each time point. Asked for itl5 on a small RC deck, this ngspice printed "Warning: option itl5 is currently unsupported." in its log. The comparison decks therefore carry `stop after 100000` in their control block, the ngspice breakpoint that interrupts a transient once that many time points are accepted, and print the count of accepted time points and the last time reached. The converged comparison runs took between 552 and 2097 time points, so the bound is 48 times the largest.

23 of 36 comparison runs converged. The table gives the outcome of each run and, where it converged, its four figures in ns.

| Cell                | Corner              | Cards   | Outcome                               | Delay rise | Delay fall | Slew rise | Slew fall | Seconds |
|---------------------|---------------------|---------|---------------------------------------|------------|------------|-----------|-----------|---------|
| sg13g2_IOPadIn      | tt_1p20V_3p30V_25C  | kit     | timestep too small at 0.515 ns        |            |            |           |           | 32.88   |
| sg13g2_IOPadIn      | tt_1p20V_3p30V_25C  | swapped | converged                             | -0.0135    | 0.8853     | 0.1681    | 0.1895    | 0.72    |
| sg13g2_IOPadIn      | tt_1p50V_3p30V_25C  | kit     | stopped at the step bound at 0.894 ns |            |            |           |           | 207.68  |
| sg13g2_IOPadIn      | tt_1p50V_3p30V_25C  | swapped | converged                             | -0.0276    | 0.6883     | 0.1329    | 0.1266    | 0.69    |
| sg13g2_IOPadIn      | ss_1p08V_3p00V_125C | kit     | stopped at the step bound at 0.554 ns |            |            |           |           | 220.37  |
| sg13g2_IOPadIn      | ss_1p08V_3p00V_125C | swapped | converged                             | 0.1227     | 1.1062     | 0.2581    | 0.2996    | 0.65    |
| sg13g2_IOPadIn      | ss_1p35V_3p00V_125C | kit     | stopped at the step bound at 0.554 ns |            |            |           |           | 220.60  |
| sg13g2_IOPadIn      | ss_1p35V_3p00V_125C | swapped | converged                             | 0.0899     | 0.8147     | 0.1926    | 0.1950    | 0.49    |
| sg13g2_IOPadIn      | ff_1p32V_3p60V_m40C | kit     | converged                             | -0.1137    | 0.7328     | 0.1130    | 0.1271    | 0.65    |
| sg13g2_IOPadIn      | ff_1p32V_3p60V_m40C | swapped | converged                             | -0.1137    | 0.7328     | 0.1130    | 0.1271    | 0.69    |
| sg13g2_IOPadIn      | ff_1p65V_3p60V_m40C | kit     | timestep too small at 6.209 ns        |            |            |           |           | 0.71    |
| sg13g2_IOPadIn      | ff_1p65V_3p60V_m40C | swapped | converged                             | -0.1144    | 0.6039     | 0.0948    | 0.0944    | 0.71    |
| sg13g2_IOPadOut4mA  | tt_1p20V_3p30V_25C  | kit     | timestep too small at 1.983 ns        |            |            |           |           | 0.68    |
| sg13g2_IOPadOut4mA  | tt_1p20V_3p30V_25C  | swapped | converged                             | 2.7611     | 2.4670     | 3.7018    | 3.4105    | 0.55    |
| sg13g2_IOPadOut4mA  | tt_1p50V_3p30V_25C  | kit     | timestep too small at 1.885 ns        |            |            |           |           | 0.61    |
| sg13g2_IOPadOut4mA  | tt_1p50V_3p30V_25C  | swapped | converged                             | 2.6630     | 2.1432     | 3.7024    | 3.4104    | 0.50    |
| sg13g2_IOPadOut4mA  | ss_1p08V_3p00V_125C | kit     | timestep too small at 3.099 ns        |            |            |           |           | 0.58    |
| sg13g2_IOPadOut4mA  | ss_1p08V_3p00V_125C | swapped | converged                             | 4.4279     | 4.2896     | 5.7261    | 5.3764    | 0.63    |
| sg13g2_IOPadOut4mA  | ss_1p35V_3p00V_125C | kit     | timestep too small at 2.777 ns        |            |            |           |           | 0.85    |
| sg13g2_IOPadOut4mA  | ss_1p35V_3p00V_125C | swapped | converged                             | 4.1050     | 3.3938     | 5.7260    | 5.3769    | 0.73    |
| sg13g2_IOPadOut4mA  | ff_1p32V_3p60V_m40C | kit     | converged                             | 1.9304     | 1.6331     | 2.5821    | 2.4098    | 0.59    |
| sg13g2_IOPadOut4mA  | ff_1p32V_3p60V_m40C | swapped | converged                             | 1.9302     | 1.6330     | 2.5829    | 2.4098    | 0.75    |
| sg13g2_IOPadOut4mA  | ff_1p65V_3p60V_m40C | kit     | converged                             | 1.8750     | 1.4947     | 2.5828    | 2.4106    | 0.76    |
| sg13g2_IOPadOut4mA  | ff_1p65V_3p60V_m40C | swapped | converged                             | 1.8750     | 1.4946     | 2.5828    | 2.4106    | 0.94    |
| sg13g2_IOPadOut30mA | tt_1p20V_3p30V_25C  | kit     | timestep too small at 2.526 ns        |            |            |           |           | 1.88    |
| sg13g2_IOPadOut30mA | tt_1p20V_3p30V_25C  | swapped | converged                             | 2.9758     | 2.4620     | 2.4369    | 2.3474    | 1.96    |
| sg13g2_IOPadOut30mA | tt_1p50V_3p30V_25C  | kit     | timestep too small at 2.426 ns        |            |            |           |           | 1.50    |
| sg13g2_IOPadOut30mA | tt_1p50V_3p30V_25C  | swapped | converged                             | 2.8740     | 2.1518     | 2.4361    | 2.3531    | 1.50    |
| sg13g2_IOPadOut30mA | ss_1p08V_3p00V_125C | kit     | timestep too small at 3.805 ns        |            |            |           |           | 1.73    |
| sg13g2_IOPadOut30mA | ss_1p08V_3p00V_125C | swapped | converged                             | 4.6632     | 4.2624     | 3.7279    | 3.6552    | 2.09    |
| sg13g2_IOPadOut30mA | ss_1p35V_3p00V_125C | kit     | timestep too small at 3.475 ns        |            |            |           |           | 1.84    |
| sg13g2_IOPadOut30mA | ss_1p35V_3p00V_125C | swapped | converged                             | 4.3340     | 3.3754     | 3.7281    | 3.6694    | 1.79    |
| sg13g2_IOPadOut30mA | ff_1p32V_3p60V_m40C | kit     | converged                             | 2.1634     | 1.6520     | 1.7333    | 1.6783    | 1.68    |
| sg13g2_IOPadOut30mA | ff_1p32V_3p60V_m40C | swapped | converged                             | 2.1634     | 1.6520     | 1.7333    | 1.6783    | 1.72    |
| sg13g2_IOPadOut30mA | ff_1p65V_3p60V_m40C | kit     | converged                             | 2.0957     | 1.5289     | 1.7340    | 1.6810    | 1.78    |
| sg13g2_IOPadOut30mA | ff_1p65V_3p60V_m40C | swapped | converged                             | 2.0957     | 1.5289     | 1.7340    | 1.6809    | 1.70    |

## 8. Failed comparison runs

Each comparison run that did not converge printed the first failure line below. The error raised by spice.run follows in parentheses where it names another line.

- sg13g2_IOPadIn at tt_1p20V_3p30V_25C with kit cards printed `doAnalyses: TRAN:  Timestep too small; time = 5.15178e-10, timestep = 5.5225e-24: trouble with node "viovdd#branch"` after 15305 time points.
- sg13g2_IOPadIn at tt_1p50V_3p30V_25C with kit cards printed `1 : condition met: stop  after 100000` after 100000 time points (measure failed: Error: measure  delay_fall_0  trig(TRIG) : out of interval).
- sg13g2_IOPadIn at ss_1p08V_3p00V_125C with kit cards printed `1 : condition met: stop  after 100000` after 100000 time points (measure failed: Error: measure  delay_rise_0  trig(TRIG) : out of interval).
- sg13g2_IOPadIn at ss_1p35V_3p00V_125C with kit cards printed `1 : condition met: stop  after 100000` after 100000 time points (measure failed: Error: measure  delay_rise_0  trig(TRIG) : out of interval).
- sg13g2_IOPadIn at ff_1p65V_3p60V_m40C with kit cards printed `doAnalyses: TRAN:  Timestep too small; time = 6.20851e-09, timestep = 5.5225e-24: trouble with node "d.xdut.xleveldown.xsecondprot.xdn.d1#internal"` after 1436 time points.
- sg13g2_IOPadOut4mA at tt_1p20V_3p30V_25C with kit cards printed `doAnalyses: TRAN:  Timestep too small; time = 1.9831e-09, timestep = 1.28906e-22: trouble with node "d.xdut.xnclamp.xdgate.d1#internal"` after 37 time points.
- sg13g2_IOPadOut4mA at tt_1p50V_3p30V_25C with kit cards printed `doAnalyses: TRAN:  Timestep too small; time = 1.88539e-09, timestep = 1.28906e-22: trouble with node "d.xdut.xnclamp.xdgate.d1#internal"` after 36 time points.
- sg13g2_IOPadOut4mA at ss_1p08V_3p00V_125C with kit cards printed `doAnalyses: TRAN:  Timestep too small; time = 3.09935e-09, timestep = 1.28906e-22: trouble with node "d.xdut.xnclamp.xdgate.d1#internal"` after 57 time points.
- sg13g2_IOPadOut4mA at ss_1p35V_3p00V_125C with kit cards printed `doAnalyses: TRAN:  Timestep too small; time = 2.77746e-09, timestep = 1.28906e-22: trouble with node "d.xdut.xnclamp.xdgate.d1#internal"` after 49 time points.
- sg13g2_IOPadOut30mA at tt_1p20V_3p30V_25C with kit cards printed `doAnalyses: TRAN:  Timestep too small; time = 2.5258e-09, timestep = 7.4375e-23: trouble with node "d.xdut.xnclamp.xdgate.d1#internal"` after 62 time points.
- sg13g2_IOPadOut30mA at tt_1p50V_3p30V_25C with kit cards printed `doAnalyses: TRAN:  Timestep too small; time = 2.42632e-09, timestep = 7.4375e-23: trouble with node "d.xdut.xnclamp.xdgate.d1#internal"` after 60 time points.
- sg13g2_IOPadOut30mA at ss_1p08V_3p00V_125C with kit cards printed `doAnalyses: TRAN:  Timestep too small; time = 3.80458e-09, timestep = 7.4375e-23: trouble with node "d.xdut.xnclamp.xdgate.d1#internal"` after 89 time points.
- sg13g2_IOPadOut30mA at ss_1p35V_3p00V_125C with kit cards printed `doAnalyses: TRAN:  Timestep too small; time = 3.47547e-09, timestep = 7.4375e-23: trouble with node "d.xdut.xnclamp.xdgate.d1#internal"` after 79 time points.

## 9. Kit against swapped cards

The table gives each kit-card figure less the swapped-card figure, in percent of the swapped-card figure, wherever both card sets converged.

| Cell                | Corner              | Delay rise | Delay fall | Slew rise | Slew fall |
|---------------------|---------------------|------------|------------|-----------|-----------|
| sg13g2_IOPadIn      | ff_1p32V_3p60V_m40C | -0.0017    | +0.0008    | +0.0001   | +0.0007   |
| sg13g2_IOPadOut4mA  | ff_1p32V_3p60V_m40C | +0.0079    | +0.0025    | -0.0305   | +0.0014   |
| sg13g2_IOPadOut4mA  | ff_1p65V_3p60V_m40C | -0.0001    | +0.0027    | +0.0014   | +0.0015   |
| sg13g2_IOPadOut30mA | ff_1p32V_3p60V_m40C | +0.0000    | +0.0013    | +0.0002   | +0.0011   |
| sg13g2_IOPadOut30mA | ff_1p65V_3p60V_m40C | +0.0000    | +0.0014    | +0.0002   | +0.0011   |

The table below gives the largest difference of each cell in size, over its corners and figures.

| Cell                | Corner              | Figure     | Difference (%) |
|---------------------|---------------------|------------|----------------|
| sg13g2_IOPadIn      | ff_1p32V_3p60V_m40C | delay rise | -0.0017        |
| sg13g2_IOPadOut4mA  | ff_1p32V_3p60V_m40C | slew rise  | -0.0305        |
| sg13g2_IOPadOut30mA | ff_1p65V_3p60V_m40C | delay fall | +0.0014        |

sg13g2_IOPadIn has no comparison at tt_1p20V_3p30V_25C, tt_1p50V_3p30V_25C, ss_1p08V_3p00V_125C, ss_1p35V_3p00V_125C and ff_1p65V_3p60V_m40C, where its kit-card run did not converge.

sg13g2_IOPadOut4mA has no comparison at tt_1p20V_3p30V_25C, tt_1p50V_3p30V_25C, ss_1p08V_3p00V_125C and ss_1p35V_3p00V_125C, where its kit-card run did not converge.

sg13g2_IOPadOut30mA has no comparison at tt_1p20V_3p30V_25C, tt_1p50V_3p30V_25C, ss_1p08V_3p00V_125C and ss_1p35V_3p00V_125C, where its kit-card run did not converge.

## 10. Scope

The study runs the transient decks of the built cells at the six shipped corners. It does not run the diode current sweep, which has no transient, the small-signal decks of check C1, or corners outside the six. It reports what each log shows and does not look into why a run failed.
