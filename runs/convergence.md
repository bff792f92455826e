# Convergence at the shipped corners

## 1. Design

This study runs every transient deck of sg13g2_IOPadIn, sg13g2_IOPadOut4mA and sg13g2_IOPadOut30mA at the six corners that the kit ships, with the project's swapped diode cards, through the characteriser's own run_job and its retries. It also runs each pad's middle grid point once with the kit's own diode cards and once with the swapped cards, to compare the two card sets. The kit cards darea and dperim in $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/diodes.lib carry tt=700.9 ns, and the swapped cards are project copies with tt removed. Both netlists carry the same substrate tie, so the diode cards are the only difference.

## 2. Run

The table names the run that wrote this file.

| Item         | Value                          |
|--------------|--------------------------------|
| Command      | `python3 study/convergence.py` |
| Commit       | bddefd2                        |
| ngspice      | 45                             |
| Workers      | 4, one ngspice thread each     |
| Run folder   | build/study/convergence        |
| Wall time    | 485.4 s                        |
| Core-seconds | 1880.1                         |
| CPU seconds  | 1871.1                         |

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
| sg13g2_IOPadIn      | pad to p2c | 7     | 7     | pad              | 0.6              | 0.096            |
| sg13g2_IOPadOut4mA  | c2p to pad | 7     | 6     | c2p              | 0.33             | 4                |
| sg13g2_IOPadOut30mA | c2p to pad | 7     | 6     | c2p              | 0.33             | 18               |

Delays are taken between the 50 percent points of input and output, and slews between 10 and 90 percent of the output swing, before the library derate of 1. The slews and loads of each arc come from slipr.arcs.plan, so a grid that gains points is run in full on the next run of the study.

## 4. Product decks

Each slew deck sweeps every load of its arc with alter, and each capacitance deck ramps its pin once in each direction. Every transient states a largest step, the smaller of the input ramp divided by 4 and the expected output transition divided by 40, and no less than 1 ps. run_job runs a deck with the trapezoid rule first, once more with gear integration after "Timestep too small", and up to twice more with the window doubled when a measure falls outside it. Any other failure, or a second step failure, fails the deck. A run is one table point with both edges.

144 of 144 product decks converged, with 1 retry. The table gives the decks, runs, attempts, retries, failures and seconds of each cell at each corner, and its slowest deck.

| Cell                | Corner              | Decks | Runs | Attempts | Retries | Failures | Core-s | CPU-s | Slowest deck                       | Its seconds |
|---------------------|---------------------|-------|------|----------|---------|----------|--------|-------|------------------------------------|-------------|
| sg13g2_IOPadIn      | tt_1p20V_3p30V_25C  | 8     | 50   | 8        | 0       | 0        | 24.5   | 24.4  | pad_to_p2c_combinational slew 3.5  | 5.29        |
| sg13g2_IOPadIn      | tt_1p50V_3p30V_25C  | 8     | 50   | 8        | 0       | 0        | 23.2   | 22.9  | pad_to_p2c_combinational slew 3.5  | 4.79        |
| sg13g2_IOPadIn      | ss_1p08V_3p00V_125C | 8     | 50   | 8        | 0       | 0        | 22.1   | 21.9  | pad_to_p2c_combinational slew 3.5  | 4.32        |
| sg13g2_IOPadIn      | ss_1p35V_3p00V_125C | 8     | 50   | 8        | 0       | 0        | 23.8   | 23.6  | pad_to_p2c_combinational slew 3.5  | 4.98        |
| sg13g2_IOPadIn      | ff_1p32V_3p60V_m40C | 8     | 50   | 8        | 0       | 0        | 22.9   | 22.8  | pad_to_p2c_combinational slew 3.5  | 4.83        |
| sg13g2_IOPadIn      | ff_1p65V_3p60V_m40C | 8     | 50   | 8        | 0       | 0        | 22.0   | 21.8  | pad_to_p2c_combinational slew 3.5  | 4.77        |
| sg13g2_IOPadOut4mA  | tt_1p20V_3p30V_25C  | 8     | 43   | 8        | 0       | 0        | 60.3   | 60.0  | c2p_to_pad_combinational slew 0.02 | 31.95       |
| sg13g2_IOPadOut4mA  | tt_1p50V_3p30V_25C  | 8     | 43   | 9        | 1       | 0        | 58.2   | 57.9  | c2p_to_pad_combinational slew 0.02 | 28.15       |
| sg13g2_IOPadOut4mA  | ss_1p08V_3p00V_125C | 8     | 43   | 8        | 0       | 0        | 57.1   | 56.9  | c2p_to_pad_combinational slew 0.02 | 29.30       |
| sg13g2_IOPadOut4mA  | ss_1p35V_3p00V_125C | 8     | 43   | 8        | 0       | 0        | 56.2   | 55.9  | c2p_to_pad_combinational slew 0.02 | 28.27       |
| sg13g2_IOPadOut4mA  | ff_1p32V_3p60V_m40C | 8     | 43   | 8        | 0       | 0        | 53.7   | 53.5  | c2p_to_pad_combinational slew 0.02 | 28.21       |
| sg13g2_IOPadOut4mA  | ff_1p65V_3p60V_m40C | 8     | 43   | 8        | 0       | 0        | 52.4   | 52.2  | c2p_to_pad_combinational slew 0.02 | 27.66       |
| sg13g2_IOPadOut30mA | tt_1p20V_3p30V_25C  | 8     | 43   | 8        | 0       | 0        | 133.4  | 132.6 | c2p_to_pad_combinational slew 0.02 | 58.64       |
| sg13g2_IOPadOut30mA | tt_1p50V_3p30V_25C  | 8     | 43   | 8        | 0       | 0        | 119.6  | 119.2 | c2p_to_pad_combinational slew 0.02 | 53.49       |
| sg13g2_IOPadOut30mA | ss_1p08V_3p00V_125C | 8     | 43   | 8        | 0       | 0        | 133.8  | 133.3 | c2p_to_pad_combinational slew 0.02 | 56.43       |
| sg13g2_IOPadOut30mA | ss_1p35V_3p00V_125C | 8     | 43   | 8        | 0       | 0        | 133.4  | 133.0 | c2p_to_pad_combinational slew 0.02 | 58.08       |
| sg13g2_IOPadOut30mA | ff_1p32V_3p60V_m40C | 8     | 43   | 8        | 0       | 0        | 126.1  | 125.4 | c2p_to_pad_combinational slew 0.02 | 55.73       |
| sg13g2_IOPadOut30mA | ff_1p65V_3p60V_m40C | 8     | 43   | 8        | 0       | 0        | 117.7  | 117.2 | c2p_to_pad_combinational slew 0.02 | 49.25       |

The table below gives the same counts summed over the cells of each corner.

| Corner              | Decks | Runs | Attempts | Retries | Failures | Core-s | CPU-s |
|---------------------|-------|------|----------|---------|----------|--------|-------|
| tt_1p20V_3p30V_25C  | 24    | 136  | 24       | 0       | 0        | 218.2  | 216.9 |
| tt_1p50V_3p30V_25C  | 24    | 136  | 25       | 1       | 0        | 201.0  | 200.0 |
| ss_1p08V_3p00V_125C | 24    | 136  | 24       | 0       | 0        | 213.0  | 212.1 |
| ss_1p35V_3p00V_125C | 24    | 136  | 24       | 0       | 0        | 213.3  | 212.5 |
| ff_1p32V_3p60V_m40C | 24    | 136  | 24       | 0       | 0        | 202.6  | 201.7 |
| ff_1p65V_3p60V_m40C | 24    | 136  | 24       | 0       | 0        | 192.1  | 191.2 |

## 5. Retries of product decks

Each retry is listed with the first failure line that ngspice printed in the attempt before it.

- tt_1p50V_3p30V_25C sg13g2_IOPadOut4mA c2p_to_pad_combinational slew 2.5: gear integration after `doAnalyses: TRAN:  Timestep too small; time = 5.41716e-08, timestep = 3.15625e-22: trouble with slipr_darea-instance d.xdut.xdcndiode.xdcdiode[0].d1`.

## 6. Failed product decks

Every product deck converged.

## 7. Kit and swapped cards at the middle point

The comparison runs the product's deck at one slew and one load, once with each card set, with the trapezoid rule and without retries, so each card set is seen on the product's first attempt. A stalled transient must end, and the itl4 option of ngspice bounds only the Newton iterations at each time point. Asked for itl5 on a small RC deck, this ngspice printed "Warning: option itl5 is currently unsupported." in its log. The comparison decks therefore carry `stop after 100000` in their control block, the ngspice breakpoint that interrupts a transient once that many time points are accepted, and print the count of accepted time points and the last time reached. The converged comparison runs took between 552 and 1931 time points, so the bound is 52 times the largest.

23 of 36 comparison runs converged. The table gives the outcome of each run and, where it converged, its four figures in ns.

| Cell                | Corner              | Cards   | Outcome                               | Delay rise | Delay fall | Slew rise | Slew fall | Seconds |
|---------------------|---------------------|---------|---------------------------------------|------------|------------|-----------|-----------|---------|
| sg13g2_IOPadIn      | tt_1p20V_3p30V_25C  | kit     | timestep too small at 0.430 ns        |            |            |           |           | 25.93   |
| sg13g2_IOPadIn      | tt_1p20V_3p30V_25C  | swapped | converged                             | 0.0522     | 0.7258     | 0.1646    | 0.1894    | 0.67    |
| sg13g2_IOPadIn      | tt_1p50V_3p30V_25C  | kit     | stopped at the step bound at 0.783 ns |            |            |           |           | 212.61  |
| sg13g2_IOPadIn      | tt_1p50V_3p30V_25C  | swapped | converged                             | 0.0354     | 0.5379     | 0.1274    | 0.1263    | 0.47    |
| sg13g2_IOPadIn      | ss_1p08V_3p00V_125C | kit     | timestep too small at 0.478 ns        |            |            |           |           | 189.21  |
| sg13g2_IOPadIn      | ss_1p08V_3p00V_125C | swapped | converged                             | 0.1680     | 0.9512     | 0.2548    | 0.2996    | 0.74    |
| sg13g2_IOPadIn      | ss_1p35V_3p00V_125C | kit     | timestep too small at 0.475 ns        |            |            |           |           | 177.55  |
| sg13g2_IOPadIn      | ss_1p35V_3p00V_125C | swapped | converged                             | 0.1324     | 0.6659     | 0.1868    | 0.1949    | 0.47    |
| sg13g2_IOPadIn      | ff_1p32V_3p60V_m40C | kit     | converged                             | -0.0294    | 0.5733     | 0.1090    | 0.1272    | 0.57    |
| sg13g2_IOPadIn      | ff_1p32V_3p60V_m40C | swapped | converged                             | -0.0294    | 0.5733     | 0.1090    | 0.1272    | 0.54    |
| sg13g2_IOPadIn      | ff_1p65V_3p60V_m40C | kit     | timestep too small at 5.515 ns        |            |            |           |           | 0.43    |
| sg13g2_IOPadIn      | ff_1p65V_3p60V_m40C | swapped | converged                             | -0.0339    | 0.4564     | 0.0893    | 0.0903    | 0.47    |
| sg13g2_IOPadOut4mA  | tt_1p20V_3p30V_25C  | kit     | timestep too small at 1.983 ns        |            |            |           |           | 0.61    |
| sg13g2_IOPadOut4mA  | tt_1p20V_3p30V_25C  | swapped | converged                             | 2.7611     | 2.4670     | 3.7018    | 3.4105    | 0.66    |
| sg13g2_IOPadOut4mA  | tt_1p50V_3p30V_25C  | kit     | timestep too small at 1.885 ns        |            |            |           |           | 0.70    |
| sg13g2_IOPadOut4mA  | tt_1p50V_3p30V_25C  | swapped | converged                             | 2.6630     | 2.1432     | 3.7024    | 3.4104    | 0.59    |
| sg13g2_IOPadOut4mA  | ss_1p08V_3p00V_125C | kit     | timestep too small at 3.099 ns        |            |            |           |           | 0.93    |
| sg13g2_IOPadOut4mA  | ss_1p08V_3p00V_125C | swapped | converged                             | 4.4279     | 4.2896     | 5.7261    | 5.3764    | 0.76    |
| sg13g2_IOPadOut4mA  | ss_1p35V_3p00V_125C | kit     | timestep too small at 2.777 ns        |            |            |           |           | 0.78    |
| sg13g2_IOPadOut4mA  | ss_1p35V_3p00V_125C | swapped | converged                             | 4.1050     | 3.3938     | 5.7260    | 5.3769    | 0.79    |
| sg13g2_IOPadOut4mA  | ff_1p32V_3p60V_m40C | kit     | converged                             | 1.9304     | 1.6331     | 2.5821    | 2.4098    | 0.76    |
| sg13g2_IOPadOut4mA  | ff_1p32V_3p60V_m40C | swapped | converged                             | 1.9302     | 1.6330     | 2.5829    | 2.4098    | 0.86    |
| sg13g2_IOPadOut4mA  | ff_1p65V_3p60V_m40C | kit     | converged                             | 1.8750     | 1.4947     | 2.5828    | 2.4106    | 0.65    |
| sg13g2_IOPadOut4mA  | ff_1p65V_3p60V_m40C | swapped | converged                             | 1.8750     | 1.4946     | 2.5828    | 2.4106    | 0.65    |
| sg13g2_IOPadOut30mA | tt_1p20V_3p30V_25C  | kit     | timestep too small at 2.526 ns        |            |            |           |           | 1.61    |
| sg13g2_IOPadOut30mA | tt_1p20V_3p30V_25C  | swapped | converged                             | 2.9758     | 2.4620     | 2.4369    | 2.3474    | 1.62    |
| sg13g2_IOPadOut30mA | tt_1p50V_3p30V_25C  | kit     | timestep too small at 2.426 ns        |            |            |           |           | 1.74    |
| sg13g2_IOPadOut30mA | tt_1p50V_3p30V_25C  | swapped | converged                             | 2.8740     | 2.1518     | 2.4361    | 2.3531    | 1.66    |
| sg13g2_IOPadOut30mA | ss_1p08V_3p00V_125C | kit     | timestep too small at 3.805 ns        |            |            |           |           | 2.09    |
| sg13g2_IOPadOut30mA | ss_1p08V_3p00V_125C | swapped | converged                             | 4.6632     | 4.2624     | 3.7279    | 3.6552    | 1.87    |
| sg13g2_IOPadOut30mA | ss_1p35V_3p00V_125C | kit     | timestep too small at 3.475 ns        |            |            |           |           | 1.87    |
| sg13g2_IOPadOut30mA | ss_1p35V_3p00V_125C | swapped | converged                             | 4.3340     | 3.3754     | 3.7281    | 3.6694    | 2.05    |
| sg13g2_IOPadOut30mA | ff_1p32V_3p60V_m40C | kit     | converged                             | 2.1634     | 1.6520     | 1.7333    | 1.6783    | 2.06    |
| sg13g2_IOPadOut30mA | ff_1p32V_3p60V_m40C | swapped | converged                             | 2.1634     | 1.6520     | 1.7333    | 1.6783    | 2.04    |
| sg13g2_IOPadOut30mA | ff_1p65V_3p60V_m40C | kit     | converged                             | 2.0957     | 1.5289     | 1.7340    | 1.6810    | 1.50    |
| sg13g2_IOPadOut30mA | ff_1p65V_3p60V_m40C | swapped | converged                             | 2.0957     | 1.5289     | 1.7340    | 1.6809    | 1.36    |

## 8. Failed comparison runs

Each comparison run that did not converge printed the first failure line below. The error raised by spice.run follows in parentheses where it names another line.

- sg13g2_IOPadIn at tt_1p20V_3p30V_25C with kit cards printed `doAnalyses: TRAN:  Timestep too small; time = 4.29845e-10, timestep = 5.5225e-24: trouble with node "vvss#branch"` after 12620 time points.
- sg13g2_IOPadIn at tt_1p50V_3p30V_25C with kit cards printed `1 : condition met: stop  after 100000` after 100000 time points (measure failed: Error: measure  delay_fall_0  trig(TRIG) : out of interval).
- sg13g2_IOPadIn at ss_1p08V_3p00V_125C with kit cards printed `doAnalyses: TRAN:  Timestep too small; time = 4.782e-10, timestep = 5.5225e-24: trouble with node "vvss#branch"` after 83859 time points.
- sg13g2_IOPadIn at ss_1p35V_3p00V_125C with kit cards printed `doAnalyses: TRAN:  Timestep too small; time = 4.75105e-10, timestep = 5.5225e-24: trouble with node "viovdd#branch"` after 81201 time points.
- sg13g2_IOPadIn at ff_1p65V_3p60V_m40C with kit cards printed `doAnalyses: TRAN:  Timestep too small; time = 5.51544e-09, timestep = 5.5225e-24: trouble with node "d.xdut.xleveldown.xsecondprot.xdn.d1#internal"` after 1276 time points.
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
| sg13g2_IOPadIn      | ff_1p32V_3p60V_m40C | +0.0076    | +0.0018    | +0.0190   | +0.0017   |
| sg13g2_IOPadOut4mA  | ff_1p32V_3p60V_m40C | +0.0079    | +0.0025    | -0.0305   | +0.0014   |
| sg13g2_IOPadOut4mA  | ff_1p65V_3p60V_m40C | -0.0001    | +0.0027    | +0.0014   | +0.0015   |
| sg13g2_IOPadOut30mA | ff_1p32V_3p60V_m40C | +0.0000    | +0.0013    | +0.0002   | +0.0011   |
| sg13g2_IOPadOut30mA | ff_1p65V_3p60V_m40C | +0.0000    | +0.0014    | +0.0002   | +0.0011   |

The table below gives the largest difference of each cell in size, over its corners and figures.

| Cell                | Corner              | Figure     | Difference (%) |
|---------------------|---------------------|------------|----------------|
| sg13g2_IOPadIn      | ff_1p32V_3p60V_m40C | slew rise  | +0.0190        |
| sg13g2_IOPadOut4mA  | ff_1p32V_3p60V_m40C | slew rise  | -0.0305        |
| sg13g2_IOPadOut30mA | ff_1p65V_3p60V_m40C | delay fall | +0.0014        |

sg13g2_IOPadIn has no comparison at tt_1p20V_3p30V_25C, tt_1p50V_3p30V_25C, ss_1p08V_3p00V_125C, ss_1p35V_3p00V_125C and ff_1p65V_3p60V_m40C, where its kit-card run did not converge.

sg13g2_IOPadOut4mA has no comparison at tt_1p20V_3p30V_25C, tt_1p50V_3p30V_25C, ss_1p08V_3p00V_125C and ss_1p35V_3p00V_125C, where its kit-card run did not converge.

sg13g2_IOPadOut30mA has no comparison at tt_1p20V_3p30V_25C, tt_1p50V_3p30V_25C, ss_1p08V_3p00V_125C and ss_1p35V_3p00V_125C, where its kit-card run did not converge.

## 10. Scope

The study runs the transient decks of the built cells at the six shipped corners. It does not run the diode current sweep, which has no transient, the small-signal decks of check C1, or corners outside the six. It reports what each log shows and does not look into why a run failed.
