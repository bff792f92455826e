# Convergence at the shipped corners and over the automotive slice

## 1. Design

This study runs every transient deck of sg13g2_IOPadIn, sg13g2_IOPadOut4mA and sg13g2_IOPadOut30mA at the six corners that the kit ships, with the project's swapped diode cards, through the characteriser's own run_job and its retries. It also runs each pad's middle grid point once with the kit's own diode cards and once with the swapped cards, to compare the two card sets. The kit cards darea and dperim in $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/diodes.lib carry tt=700.9 ns, and the swapped cards are project copies with tt removed. Both netlists carry the same substrate tie, so the diode cards are the only difference. Beside its own runs, the study reads the convergence record of the automotive slice, the 25 corners of study/slice_1.toml and study/slice_2.toml, from the table files under build/tables/ that make study wrote, and runs none of those decks again.

## 2. Run

The table names the run that wrote this file.

| Item         | Value                                          |
|--------------|------------------------------------------------|
| Command      | `python3 study/convergence.py`                 |
| Commit       | e55bef1                                        |
| ngspice      | 45                                             |
| Workers      | 4, one ngspice thread each                     |
| Run folder   | build/study/convergence                        |
| Wall time    | 299.9 s                                        |
| Core-seconds | 1187.7                                         |
| CPU seconds  | 1180.0                                         |
| Slice files  | study/slice_1.toml and study/slice_2.toml      |
| Slice tables | 125 table files under build/tables/, read only |

Core-seconds and CPU seconds in the table cover the product and comparison runs. Core-seconds are the wall time of each single-threaded run, summed, as the characteriser counts them in its budget. CPU seconds are the user and system time of the ngspice processes, which the wall time exceeds when other work shares the cores. The slice rows name the study files and table files that sections 10 and 11 read. Their decks ran under make study, and their seconds are not counted here.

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

168 of 168 product decks converged, with 0 retries. The table gives the decks, runs, attempts, retries, failures and seconds of each cell at each corner, and its slowest deck.

| Cell                | Corner              | Decks | Runs | Attempts | Retries | Failures | Core-s | CPU-s | Slowest deck                       | Its seconds |
|---------------------|---------------------|-------|------|----------|---------|----------|--------|-------|------------------------------------|-------------|
| sg13g2_IOPadIn      | tt_1p20V_3p30V_25C  | 12    | 89   | 12       | 0       | 0        | 31.2   | 31.0  | pad_to_p2c_combinational slew 3.5  | 4.22        |
| sg13g2_IOPadIn      | tt_1p50V_3p30V_25C  | 12    | 89   | 12       | 0       | 0        | 29.4   | 29.3  | pad_to_p2c_combinational slew 2.4  | 3.68        |
| sg13g2_IOPadIn      | ss_1p08V_3p00V_125C | 12    | 89   | 12       | 0       | 0        | 30.1   | 30.0  | pad_to_p2c_combinational slew 3.5  | 4.33        |
| sg13g2_IOPadIn      | ss_1p35V_3p00V_125C | 12    | 89   | 12       | 0       | 0        | 28.9   | 28.8  | pad_to_p2c_combinational slew 3.5  | 3.42        |
| sg13g2_IOPadIn      | ff_1p32V_3p60V_m40C | 12    | 89   | 12       | 0       | 0        | 33.2   | 33.1  | pad_to_p2c_combinational slew 2.4  | 4.27        |
| sg13g2_IOPadIn      | ff_1p65V_3p60V_m40C | 12    | 89   | 12       | 0       | 0        | 39.1   | 38.0  | pad_to_p2c_combinational slew 3.5  | 5.30        |
| sg13g2_IOPadOut4mA  | tt_1p20V_3p30V_25C  | 8     | 43   | 8        | 0       | 0        | 24.2   | 24.2  | c2p_to_pad_combinational slew 0.64 | 4.34        |
| sg13g2_IOPadOut4mA  | tt_1p50V_3p30V_25C  | 8     | 43   | 8        | 0       | 0        | 22.8   | 22.7  | c2p_to_pad_combinational slew 1.26 | 3.87        |
| sg13g2_IOPadOut4mA  | ss_1p08V_3p00V_125C | 8     | 43   | 8        | 0       | 0        | 28.9   | 28.8  | c2p_to_pad_combinational slew 2.5  | 4.97        |
| sg13g2_IOPadOut4mA  | ss_1p35V_3p00V_125C | 8     | 43   | 8        | 0       | 0        | 26.5   | 26.3  | c2p_to_pad_combinational slew 0.1  | 4.16        |
| sg13g2_IOPadOut4mA  | ff_1p32V_3p60V_m40C | 8     | 43   | 8        | 0       | 0        | 29.4   | 29.3  | c2p_to_pad_combinational slew 2.5  | 4.67        |
| sg13g2_IOPadOut4mA  | ff_1p65V_3p60V_m40C | 8     | 43   | 8        | 0       | 0        | 32.9   | 32.5  | c2p_to_pad_combinational slew 0.02 | 4.79        |
| sg13g2_IOPadOut30mA | tt_1p20V_3p30V_25C  | 8     | 43   | 8        | 0       | 0        | 45.3   | 45.2  | c2p_to_pad_combinational slew 1.26 | 6.98        |
| sg13g2_IOPadOut30mA | tt_1p50V_3p30V_25C  | 8     | 43   | 8        | 0       | 0        | 52.3   | 52.2  | c2p_to_pad_combinational slew 2.5  | 8.00        |
| sg13g2_IOPadOut30mA | ss_1p08V_3p00V_125C | 8     | 43   | 8        | 0       | 0        | 56.9   | 56.8  | c2p_to_pad_combinational slew 2.5  | 9.60        |
| sg13g2_IOPadOut30mA | ss_1p35V_3p00V_125C | 8     | 43   | 8        | 0       | 0        | 60.9   | 60.7  | c2p_to_pad_combinational slew 2.5  | 9.78        |
| sg13g2_IOPadOut30mA | ff_1p32V_3p60V_m40C | 8     | 43   | 8        | 0       | 0        | 64.8   | 64.1  | c2p_to_pad_combinational slew 2.5  | 9.39        |
| sg13g2_IOPadOut30mA | ff_1p65V_3p60V_m40C | 8     | 43   | 8        | 0       | 0        | 69.6   | 66.3  | c2p_to_pad_combinational slew 2.5  | 10.45       |

The table below gives the same counts summed over the cells of each corner.

| Corner              | Decks | Runs | Attempts | Retries | Failures | Core-s | CPU-s |
|---------------------|-------|------|----------|---------|----------|--------|-------|
| tt_1p20V_3p30V_25C  | 28    | 175  | 28       | 0       | 0        | 100.7  | 100.4 |
| tt_1p50V_3p30V_25C  | 28    | 175  | 28       | 0       | 0        | 104.5  | 104.2 |
| ss_1p08V_3p00V_125C | 28    | 175  | 28       | 0       | 0        | 115.9  | 115.6 |
| ss_1p35V_3p00V_125C | 28    | 175  | 28       | 0       | 0        | 116.2  | 115.8 |
| ff_1p32V_3p60V_m40C | 28    | 175  | 28       | 0       | 0        | 127.4  | 126.4 |
| ff_1p65V_3p60V_m40C | 28    | 175  | 28       | 0       | 0        | 141.6  | 136.8 |

## 5. Retries of product decks

No product deck needed a retry.

## 6. Failed product decks

Every product deck converged.

## 7. Kit and swapped cards at the middle point

The comparison runs the product's deck at one slew and one load, once with each card set, with the trapezoid rule and without retries, so each card set is seen on the product's first attempt. A stalled transient must end, and the itl4 option of ngspice bounds only the Newton iterations at each time point. Asked for itl5 on a small RC deck, this ngspice printed "Warning: option itl5 is currently unsupported." in its log. The comparison decks therefore carry `stop after 100000` in their control block, the ngspice breakpoint that interrupts a transient once that many time points are accepted, and print the count of accepted time points and the last time reached. The converged comparison runs took between 710 and 2097 time points, so the bound is 48 times the largest.

22 of 36 comparison runs converged. The table gives the outcome of each run and, where it converged, its four figures in ns.

| Cell                | Corner              | Cards   | Outcome                               | Delay rise | Delay fall | Slew rise | Slew fall | Seconds |
|---------------------|---------------------|---------|---------------------------------------|------------|------------|-----------|-----------|---------|
| sg13g2_IOPadIn      | tt_1p20V_3p30V_25C  | kit     | timestep too small at 0.515 ns        |            |            |           |           | 23.39   |
| sg13g2_IOPadIn      | tt_1p20V_3p30V_25C  | swapped | converged                             | -0.0135    | 0.8853     | 0.1681    | 0.1895    | 0.50    |
| sg13g2_IOPadIn      | tt_1p50V_3p30V_25C  | kit     | stopped at the step bound at 0.894 ns |            |            |           |           | 141.85  |
| sg13g2_IOPadIn      | tt_1p50V_3p30V_25C  | swapped | converged                             | -0.0276    | 0.6883     | 0.1329    | 0.1266    | 0.56    |
| sg13g2_IOPadIn      | ss_1p08V_3p00V_125C | kit     | stopped at the step bound at 0.554 ns |            |            |           |           | 140.00  |
| sg13g2_IOPadIn      | ss_1p08V_3p00V_125C | swapped | converged                             | 0.1227     | 1.1062     | 0.2581    | 0.2996    | 0.47    |
| sg13g2_IOPadIn      | ss_1p35V_3p00V_125C | kit     | stopped at the step bound at 0.554 ns |            |            |           |           | 145.64  |
| sg13g2_IOPadIn      | ss_1p35V_3p00V_125C | swapped | converged                             | 0.0899     | 0.8147     | 0.1926    | 0.1950    | 0.32    |
| sg13g2_IOPadIn      | ff_1p32V_3p60V_m40C | kit     | converged                             | -0.1137    | 0.7328     | 0.1130    | 0.1271    | 0.53    |
| sg13g2_IOPadIn      | ff_1p32V_3p60V_m40C | swapped | converged                             | -0.1137    | 0.7328     | 0.1130    | 0.1271    | 0.40    |
| sg13g2_IOPadIn      | ff_1p65V_3p60V_m40C | kit     | timestep too small at 6.209 ns        |            |            |           |           | 0.58    |
| sg13g2_IOPadIn      | ff_1p65V_3p60V_m40C | swapped | converged                             | -0.1144    | 0.6039     | 0.0948    | 0.0944    | 0.56    |
| sg13g2_IOPadOut4mA  | tt_1p20V_3p30V_25C  | kit     | timestep too small at 1.981 ns        |            |            |           |           | 0.50    |
| sg13g2_IOPadOut4mA  | tt_1p20V_3p30V_25C  | swapped | converged                             | 2.7537     | 2.4553     | 3.7015    | 3.4096    | 0.56    |
| sg13g2_IOPadOut4mA  | tt_1p50V_3p30V_25C  | kit     | timestep too small at 1.883 ns        |            |            |           |           | 0.41    |
| sg13g2_IOPadOut4mA  | tt_1p50V_3p30V_25C  | swapped | converged                             | 2.6578     | 2.1411     | 3.7015    | 3.4097    | 0.78    |
| sg13g2_IOPadOut4mA  | ss_1p08V_3p00V_125C | kit     | timestep too small at 2.445 ns        |            |            |           |           | 0.96    |
| sg13g2_IOPadOut4mA  | ss_1p08V_3p00V_125C | swapped | converged                             | 4.4294     | 4.2868     | 5.7256    | 5.3764    | 0.60    |
| sg13g2_IOPadOut4mA  | ss_1p35V_3p00V_125C | kit     | timestep too small at 2.774 ns        |            |            |           |           | 0.79    |
| sg13g2_IOPadOut4mA  | ss_1p35V_3p00V_125C | swapped | converged                             | 4.0981     | 3.3862     | 5.7257    | 5.3763    | 0.91    |
| sg13g2_IOPadOut4mA  | ff_1p32V_3p60V_m40C | kit     | converged                             | 1.9300     | 1.6429     | 2.5820    | 2.4089    | 0.90    |
| sg13g2_IOPadOut4mA  | ff_1p32V_3p60V_m40C | swapped | converged                             | 1.9300     | 1.6429     | 2.5820    | 2.4088    | 0.85    |
| sg13g2_IOPadOut4mA  | ff_1p65V_3p60V_m40C | kit     | converged                             | 1.8636     | 1.5128     | 2.5822    | 2.4090    | 0.87    |
| sg13g2_IOPadOut4mA  | ff_1p65V_3p60V_m40C | swapped | converged                             | 1.8636     | 1.5127     | 2.5822    | 2.4087    | 1.03    |
| sg13g2_IOPadOut30mA | tt_1p20V_3p30V_25C  | kit     | timestep too small at 2.525 ns        |            |            |           |           | 1.44    |
| sg13g2_IOPadOut30mA | tt_1p20V_3p30V_25C  | swapped | converged                             | 2.9733     | 2.4535     | 2.4367    | 2.3475    | 1.40    |
| sg13g2_IOPadOut30mA | tt_1p50V_3p30V_25C  | kit     | timestep too small at 2.430 ns        |            |            |           |           | 1.35    |
| sg13g2_IOPadOut30mA | tt_1p50V_3p30V_25C  | swapped | converged                             | 2.8787     | 2.1495     | 2.4369    | 2.3533    | 1.41    |
| sg13g2_IOPadOut30mA | ss_1p08V_3p00V_125C | kit     | timestep too small at 3.252 ns        |            |            |           |           | 2.12    |
| sg13g2_IOPadOut30mA | ss_1p08V_3p00V_125C | swapped | converged                             | 4.6625     | 4.2584     | 3.7279    | 3.6552    | 1.58    |
| sg13g2_IOPadOut30mA | ss_1p35V_3p00V_125C | kit     | timestep too small at 3.474 ns        |            |            |           |           | 1.48    |
| sg13g2_IOPadOut30mA | ss_1p35V_3p00V_125C | swapped | converged                             | 4.3329     | 3.3688     | 3.7280    | 3.6695    | 1.36    |
| sg13g2_IOPadOut30mA | ff_1p32V_3p60V_m40C | kit     | timestep too small at 2.146 ns        |            |            |           |           | 1.48    |
| sg13g2_IOPadOut30mA | ff_1p32V_3p60V_m40C | swapped | converged                             | 2.1638     | 1.6496     | 1.7344    | 1.6787    | 1.45    |
| sg13g2_IOPadOut30mA | ff_1p65V_3p60V_m40C | kit     | converged                             | 2.0985     | 1.5253     | 1.7338    | 1.6817    | 1.40    |
| sg13g2_IOPadOut30mA | ff_1p65V_3p60V_m40C | swapped | converged                             | 2.0985     | 1.5253     | 1.7338    | 1.6817    | 0.96    |

## 8. Failed comparison runs

Each comparison run that did not converge printed the first failure line below. The error raised by spice.run follows in parentheses where it names another line.

- sg13g2_IOPadIn at tt_1p20V_3p30V_25C with kit cards printed `doAnalyses: TRAN:  Timestep too small; time = 5.15178e-10, timestep = 5.5225e-24: trouble with node "viovdd#branch"` after 15305 time points.
- sg13g2_IOPadIn at tt_1p50V_3p30V_25C with kit cards printed `1 : condition met: stop  after 100000` after 100000 time points.
- sg13g2_IOPadIn at ss_1p08V_3p00V_125C with kit cards printed `1 : condition met: stop  after 100000` after 100000 time points.
- sg13g2_IOPadIn at ss_1p35V_3p00V_125C with kit cards printed `1 : condition met: stop  after 100000` after 100000 time points.
- sg13g2_IOPadIn at ff_1p65V_3p60V_m40C with kit cards printed `doAnalyses: TRAN:  Timestep too small; time = 6.20851e-09, timestep = 5.5225e-24: trouble with node "d.xdut.xleveldown.xsecondprot.xdn.d1#internal"` after 1436 time points.
- sg13g2_IOPadOut4mA at tt_1p20V_3p30V_25C with kit cards printed `doAnalyses: TRAN:  Timestep too small; time = 1.98062e-09, timestep = 6.25e-23: trouble with node "d.xdut.xnclamp.xdgate.d1#internal"` after 70 time points.
- sg13g2_IOPadOut4mA at tt_1p50V_3p30V_25C with kit cards printed `doAnalyses: TRAN:  Timestep too small; time = 1.88343e-09, timestep = 6.25e-23: trouble with node "d.xdut.xnclamp.xdgate.d1#internal"` after 70 time points.
- sg13g2_IOPadOut4mA at ss_1p08V_3p00V_125C with kit cards printed `doAnalyses: TRAN:  Timestep too small; time = 2.44457e-09, timestep = 6.25e-23: trouble with node "vvss#branch"` after 111 time points.
- sg13g2_IOPadOut4mA at ss_1p35V_3p00V_125C with kit cards printed `doAnalyses: TRAN:  Timestep too small; time = 2.77396e-09, timestep = 6.25e-23: trouble with node "d.xdut.xnclamp.xdgate.d1#internal"` after 86 time points.
- sg13g2_IOPadOut30mA at tt_1p20V_3p30V_25C with kit cards printed `doAnalyses: TRAN:  Timestep too small; time = 2.52533e-09, timestep = 7.4375e-23: trouble with node "d.xdut.xnclamp.xdgate.d1#internal"` after 70 time points.
- sg13g2_IOPadOut30mA at tt_1p50V_3p30V_25C with kit cards printed `doAnalyses: TRAN:  Timestep too small; time = 2.42962e-09, timestep = 7.4375e-23: trouble with node "d.xdut.xnclamp.xdgate.d1#internal"` after 70 time points.
- sg13g2_IOPadOut30mA at ss_1p08V_3p00V_125C with kit cards printed `doAnalyses: TRAN:  Timestep too small; time = 3.25152e-09, timestep = 7.4375e-23: trouble with node "viovss#branch"` after 109 time points.
- sg13g2_IOPadOut30mA at ss_1p35V_3p00V_125C with kit cards printed `doAnalyses: TRAN:  Timestep too small; time = 3.47443e-09, timestep = 7.4375e-23: trouble with node "d.xdut.xnclamp.xdgate.d1#internal"` after 88 time points.
- sg13g2_IOPadOut30mA at ff_1p32V_3p60V_m40C with kit cards printed `doAnalyses: TRAN:  Timestep too small; time = 2.14612e-09, timestep = 7.4375e-23: trouble with node "d.xdut.xnclamp.xdgate.d1#internal"` after 72 time points.

## 9. Kit against swapped cards

The table gives each kit-card figure less the swapped-card figure, in percent of the swapped-card figure, wherever both card sets converged.

| Cell                | Corner              | Delay rise | Delay fall | Slew rise | Slew fall |
|---------------------|---------------------|------------|------------|-----------|-----------|
| sg13g2_IOPadIn      | ff_1p32V_3p60V_m40C | -0.0017    | +0.0008    | +0.0001   | +0.0007   |
| sg13g2_IOPadOut4mA  | ff_1p32V_3p60V_m40C | +0.0009    | -0.0004    | +0.0012   | +0.0032   |
| sg13g2_IOPadOut4mA  | ff_1p65V_3p60V_m40C | +0.0002    | +0.0064    | +0.0010   | +0.0096   |
| sg13g2_IOPadOut30mA | ff_1p65V_3p60V_m40C | +0.0000    | +0.0014    | +0.0000   | +0.0011   |

The table below gives the largest difference of each cell in size, over its corners and figures.

| Cell                | Corner              | Figure     | Difference (%) |
|---------------------|---------------------|------------|----------------|
| sg13g2_IOPadIn      | ff_1p32V_3p60V_m40C | delay rise | -0.0017        |
| sg13g2_IOPadOut4mA  | ff_1p65V_3p60V_m40C | slew fall  | +0.0096        |
| sg13g2_IOPadOut30mA | ff_1p65V_3p60V_m40C | delay fall | +0.0014        |

sg13g2_IOPadIn has no comparison at tt_1p20V_3p30V_25C, tt_1p50V_3p30V_25C, ss_1p08V_3p00V_125C, ss_1p35V_3p00V_125C and ff_1p65V_3p60V_m40C, where its kit-card run did not converge.

sg13g2_IOPadOut4mA has no comparison at tt_1p20V_3p30V_25C, tt_1p50V_3p30V_25C, ss_1p08V_3p00V_125C and ss_1p35V_3p00V_125C, where its kit-card run did not converge.

sg13g2_IOPadOut30mA has no comparison at tt_1p20V_3p30V_25C, tt_1p50V_3p30V_25C, ss_1p08V_3p00V_125C, ss_1p35V_3p00V_125C and ff_1p32V_3p60V_m40C, where its kit-card run did not converge.

## 10. Convergence of the automotive slice

The automotive slice is the 25 corners of study/slice_1.toml and study/slice_2.toml, which make study ran with the same run_job and retries as section 4. This section counts its decks, retries and failures from the budget of each table file under build/tables/, over characterisation, N1 second looks and H1. Characterisation holds the slew, capacitance and diode current decks, a second look is N1's repeat of a deck whose forward bias reaches its bound, and H1 runs one deck at each of its off-grid points. A characterisation or H1 deck that fails after its retries stops make study before the table file is written, so only the second looks, which keep a failed repeat as their result, count failures. Cached counts the decks read from build/cache/.

The slice ran 2300 characterisation decks, 62 second looks and 1625 H1 decks, 3955 of them read from build/cache/, with 0 retries and 26 failed second looks.

The table gives the counts of each cell at each corner of the slice, with a row for every cell and corner.

| Corner               | Cell                   | Decks | Retries | Second looks | Look retries | Look failures | H1 decks | H1 retries | Cached |
|----------------------|------------------------|-------|---------|--------------|--------------|---------------|----------|------------|--------|
| tt_1p20V_3p30V_m40C  | sg13g2_IOPadIn         | 13    | 0       | 0            | 0            | 0             | 11       | 0          | 24     |
| tt_1p20V_3p30V_m40C  | sg13g2_IOPadOut4mA     | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| tt_1p20V_3p30V_m40C  | sg13g2_IOPadOut30mA    | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| tt_1p20V_3p30V_m40C  | sg13g2_IOPadTriOut16mA | 25    | 0       | 0            | 0            | 0             | 20       | 0          | 45     |
| tt_1p20V_3p30V_m40C  | sg13g2_IOPadInOut30mA  | 36    | 0       | 2            | 0            | 1             | 20       | 0          | 57     |
| tt_1p20V_3p30V_0C    | sg13g2_IOPadIn         | 13    | 0       | 0            | 0            | 0             | 11       | 0          | 24     |
| tt_1p20V_3p30V_0C    | sg13g2_IOPadOut4mA     | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| tt_1p20V_3p30V_0C    | sg13g2_IOPadOut30mA    | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| tt_1p20V_3p30V_0C    | sg13g2_IOPadTriOut16mA | 25    | 0       | 0            | 0            | 0             | 20       | 0          | 45     |
| tt_1p20V_3p30V_0C    | sg13g2_IOPadInOut30mA  | 36    | 0       | 2            | 0            | 1             | 20       | 0          | 57     |
| tt_1p20V_3p30V_25C   | sg13g2_IOPadIn         | 13    | 0       | 0            | 0            | 0             | 11       | 0          | 24     |
| tt_1p20V_3p30V_25C   | sg13g2_IOPadOut4mA     | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| tt_1p20V_3p30V_25C   | sg13g2_IOPadOut30mA    | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| tt_1p20V_3p30V_25C   | sg13g2_IOPadTriOut16mA | 25    | 0       | 0            | 0            | 0             | 20       | 0          | 45     |
| tt_1p20V_3p30V_25C   | sg13g2_IOPadInOut30mA  | 36    | 0       | 2            | 0            | 1             | 20       | 0          | 57     |
| tt_1p20V_3p30V_85C   | sg13g2_IOPadIn         | 13    | 0       | 0            | 0            | 0             | 11       | 0          | 24     |
| tt_1p20V_3p30V_85C   | sg13g2_IOPadOut4mA     | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| tt_1p20V_3p30V_85C   | sg13g2_IOPadOut30mA    | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| tt_1p20V_3p30V_85C   | sg13g2_IOPadTriOut16mA | 25    | 0       | 0            | 0            | 0             | 20       | 0          | 45     |
| tt_1p20V_3p30V_85C   | sg13g2_IOPadInOut30mA  | 36    | 0       | 3            | 0            | 1             | 20       | 0          | 58     |
| tt_1p20V_3p30V_125C  | sg13g2_IOPadIn         | 13    | 0       | 0            | 0            | 0             | 11       | 0          | 24     |
| tt_1p20V_3p30V_125C  | sg13g2_IOPadOut4mA     | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| tt_1p20V_3p30V_125C  | sg13g2_IOPadOut30mA    | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| tt_1p20V_3p30V_125C  | sg13g2_IOPadTriOut16mA | 25    | 0       | 0            | 0            | 0             | 20       | 0          | 45     |
| tt_1p20V_3p30V_125C  | sg13g2_IOPadInOut30mA  | 36    | 0       | 3            | 0            | 1             | 20       | 0          | 58     |
| tt_1p20V_3p30V_150C* | sg13g2_IOPadIn         | 13    | 0       | 0            | 0            | 0             | 11       | 0          | 24     |
| tt_1p20V_3p30V_150C* | sg13g2_IOPadOut4mA     | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| tt_1p20V_3p30V_150C* | sg13g2_IOPadOut30mA    | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| tt_1p20V_3p30V_150C* | sg13g2_IOPadTriOut16mA | 25    | 0       | 0            | 0            | 0             | 20       | 0          | 45     |
| tt_1p20V_3p30V_150C* | sg13g2_IOPadInOut30mA  | 36    | 0       | 3            | 0            | 1             | 20       | 0          | 58     |
| tt_1p08V_3p30V_m40C  | sg13g2_IOPadIn         | 13    | 0       | 0            | 0            | 0             | 11       | 0          | 24     |
| tt_1p08V_3p30V_m40C  | sg13g2_IOPadOut4mA     | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| tt_1p08V_3p30V_m40C  | sg13g2_IOPadOut30mA    | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| tt_1p08V_3p30V_m40C  | sg13g2_IOPadTriOut16mA | 25    | 0       | 0            | 0            | 0             | 20       | 0          | 45     |
| tt_1p08V_3p30V_m40C  | sg13g2_IOPadInOut30mA  | 36    | 0       | 2            | 0            | 1             | 20       | 0          | 57     |
| tt_1p08V_3p30V_25C   | sg13g2_IOPadIn         | 13    | 0       | 0            | 0            | 0             | 11       | 0          | 24     |
| tt_1p08V_3p30V_25C   | sg13g2_IOPadOut4mA     | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| tt_1p08V_3p30V_25C   | sg13g2_IOPadOut30mA    | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| tt_1p08V_3p30V_25C   | sg13g2_IOPadTriOut16mA | 25    | 0       | 0            | 0            | 0             | 20       | 0          | 45     |
| tt_1p08V_3p30V_25C   | sg13g2_IOPadInOut30mA  | 36    | 0       | 2            | 0            | 1             | 20       | 0          | 57     |
| tt_1p08V_3p30V_125C  | sg13g2_IOPadIn         | 13    | 0       | 0            | 0            | 0             | 11       | 0          | 24     |
| tt_1p08V_3p30V_125C  | sg13g2_IOPadOut4mA     | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| tt_1p08V_3p30V_125C  | sg13g2_IOPadOut30mA    | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| tt_1p08V_3p30V_125C  | sg13g2_IOPadTriOut16mA | 25    | 0       | 0            | 0            | 0             | 20       | 0          | 45     |
| tt_1p08V_3p30V_125C  | sg13g2_IOPadInOut30mA  | 36    | 0       | 3            | 0            | 1             | 20       | 0          | 58     |
| tt_1p08V_3p30V_150C* | sg13g2_IOPadIn         | 13    | 0       | 0            | 0            | 0             | 11       | 0          | 24     |
| tt_1p08V_3p30V_150C* | sg13g2_IOPadOut4mA     | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| tt_1p08V_3p30V_150C* | sg13g2_IOPadOut30mA    | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| tt_1p08V_3p30V_150C* | sg13g2_IOPadTriOut16mA | 25    | 0       | 0            | 0            | 0             | 20       | 0          | 45     |
| tt_1p08V_3p30V_150C* | sg13g2_IOPadInOut30mA  | 36    | 0       | 3            | 0            | 1             | 20       | 0          | 58     |
| ss_1p08V_3p00V_m40C  | sg13g2_IOPadIn         | 13    | 0       | 0            | 0            | 0             | 11       | 0          | 24     |
| ss_1p08V_3p00V_m40C  | sg13g2_IOPadOut4mA     | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| ss_1p08V_3p00V_m40C  | sg13g2_IOPadOut30mA    | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| ss_1p08V_3p00V_m40C  | sg13g2_IOPadTriOut16mA | 25    | 0       | 0            | 0            | 0             | 20       | 0          | 45     |
| ss_1p08V_3p00V_m40C  | sg13g2_IOPadInOut30mA  | 36    | 0       | 2            | 0            | 1             | 20       | 0          | 57     |
| ss_1p08V_3p00V_0C    | sg13g2_IOPadIn         | 13    | 0       | 0            | 0            | 0             | 11       | 0          | 24     |
| ss_1p08V_3p00V_0C    | sg13g2_IOPadOut4mA     | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| ss_1p08V_3p00V_0C    | sg13g2_IOPadOut30mA    | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| ss_1p08V_3p00V_0C    | sg13g2_IOPadTriOut16mA | 25    | 0       | 0            | 0            | 0             | 20       | 0          | 45     |
| ss_1p08V_3p00V_0C    | sg13g2_IOPadInOut30mA  | 36    | 0       | 2            | 0            | 1             | 20       | 0          | 57     |
| ss_1p08V_3p00V_25C   | sg13g2_IOPadIn         | 13    | 0       | 0            | 0            | 0             | 11       | 0          | 24     |
| ss_1p08V_3p00V_25C   | sg13g2_IOPadOut4mA     | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| ss_1p08V_3p00V_25C   | sg13g2_IOPadOut30mA    | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| ss_1p08V_3p00V_25C   | sg13g2_IOPadTriOut16mA | 25    | 0       | 0            | 0            | 0             | 20       | 0          | 45     |
| ss_1p08V_3p00V_25C   | sg13g2_IOPadInOut30mA  | 36    | 0       | 2            | 0            | 1             | 20       | 0          | 57     |
| ss_1p08V_3p00V_85C   | sg13g2_IOPadIn         | 13    | 0       | 0            | 0            | 0             | 11       | 0          | 24     |
| ss_1p08V_3p00V_85C   | sg13g2_IOPadOut4mA     | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| ss_1p08V_3p00V_85C   | sg13g2_IOPadOut30mA    | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| ss_1p08V_3p00V_85C   | sg13g2_IOPadTriOut16mA | 25    | 0       | 0            | 0            | 0             | 20       | 0          | 45     |
| ss_1p08V_3p00V_85C   | sg13g2_IOPadInOut30mA  | 36    | 0       | 3            | 0            | 1             | 20       | 0          | 58     |
| ss_1p08V_3p00V_125C  | sg13g2_IOPadIn         | 13    | 0       | 0            | 0            | 0             | 11       | 0          | 24     |
| ss_1p08V_3p00V_125C  | sg13g2_IOPadOut4mA     | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| ss_1p08V_3p00V_125C  | sg13g2_IOPadOut30mA    | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| ss_1p08V_3p00V_125C  | sg13g2_IOPadTriOut16mA | 25    | 0       | 0            | 0            | 0             | 20       | 0          | 45     |
| ss_1p08V_3p00V_125C  | sg13g2_IOPadInOut30mA  | 36    | 0       | 3            | 0            | 1             | 20       | 0          | 58     |
| ss_1p08V_3p00V_150C* | sg13g2_IOPadIn         | 13    | 0       | 0            | 0            | 0             | 11       | 0          | 24     |
| ss_1p08V_3p00V_150C* | sg13g2_IOPadOut4mA     | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| ss_1p08V_3p00V_150C* | sg13g2_IOPadOut30mA    | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| ss_1p08V_3p00V_150C* | sg13g2_IOPadTriOut16mA | 25    | 0       | 0            | 0            | 0             | 20       | 0          | 45     |
| ss_1p08V_3p00V_150C* | sg13g2_IOPadInOut30mA  | 36    | 0       | 3            | 0            | 1             | 20       | 0          | 58     |
| ff_1p32V_3p60V_m40C  | sg13g2_IOPadIn         | 13    | 0       | 0            | 0            | 0             | 11       | 0          | 24     |
| ff_1p32V_3p60V_m40C  | sg13g2_IOPadOut4mA     | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| ff_1p32V_3p60V_m40C  | sg13g2_IOPadOut30mA    | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| ff_1p32V_3p60V_m40C  | sg13g2_IOPadTriOut16mA | 25    | 0       | 0            | 0            | 0             | 20       | 0          | 45     |
| ff_1p32V_3p60V_m40C  | sg13g2_IOPadInOut30mA  | 36    | 0       | 2            | 0            | 1             | 20       | 0          | 57     |
| ff_1p32V_3p60V_0C    | sg13g2_IOPadIn         | 13    | 0       | 0            | 0            | 0             | 11       | 0          | 24     |
| ff_1p32V_3p60V_0C    | sg13g2_IOPadOut4mA     | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| ff_1p32V_3p60V_0C    | sg13g2_IOPadOut30mA    | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| ff_1p32V_3p60V_0C    | sg13g2_IOPadTriOut16mA | 25    | 0       | 0            | 0            | 0             | 20       | 0          | 45     |
| ff_1p32V_3p60V_0C    | sg13g2_IOPadInOut30mA  | 36    | 0       | 2            | 0            | 1             | 20       | 0          | 57     |
| ff_1p32V_3p60V_25C   | sg13g2_IOPadIn         | 13    | 0       | 0            | 0            | 0             | 11       | 0          | 24     |
| ff_1p32V_3p60V_25C   | sg13g2_IOPadOut4mA     | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| ff_1p32V_3p60V_25C   | sg13g2_IOPadOut30mA    | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| ff_1p32V_3p60V_25C   | sg13g2_IOPadTriOut16mA | 25    | 0       | 0            | 0            | 0             | 20       | 0          | 45     |
| ff_1p32V_3p60V_25C   | sg13g2_IOPadInOut30mA  | 36    | 0       | 2            | 0            | 1             | 20       | 0          | 57     |
| ff_1p32V_3p60V_85C   | sg13g2_IOPadIn         | 13    | 0       | 0            | 0            | 0             | 11       | 0          | 24     |
| ff_1p32V_3p60V_85C   | sg13g2_IOPadOut4mA     | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| ff_1p32V_3p60V_85C   | sg13g2_IOPadOut30mA    | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| ff_1p32V_3p60V_85C   | sg13g2_IOPadTriOut16mA | 25    | 0       | 0            | 0            | 0             | 20       | 0          | 45     |
| ff_1p32V_3p60V_85C   | sg13g2_IOPadInOut30mA  | 36    | 0       | 3            | 0            | 1             | 20       | 0          | 52     |
| ff_1p32V_3p60V_125C  | sg13g2_IOPadIn         | 13    | 0       | 0            | 0            | 0             | 11       | 0          | 24     |
| ff_1p32V_3p60V_125C  | sg13g2_IOPadOut4mA     | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| ff_1p32V_3p60V_125C  | sg13g2_IOPadOut30mA    | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| ff_1p32V_3p60V_125C  | sg13g2_IOPadTriOut16mA | 25    | 0       | 0            | 0            | 0             | 20       | 0          | 45     |
| ff_1p32V_3p60V_125C  | sg13g2_IOPadInOut30mA  | 36    | 0       | 3            | 0            | 1             | 20       | 0          | 58     |
| ff_1p32V_3p60V_150C* | sg13g2_IOPadIn         | 13    | 0       | 0            | 0            | 0             | 11       | 0          | 24     |
| ff_1p32V_3p60V_150C* | sg13g2_IOPadOut4mA     | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| ff_1p32V_3p60V_150C* | sg13g2_IOPadOut30mA    | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| ff_1p32V_3p60V_150C* | sg13g2_IOPadTriOut16mA | 25    | 0       | 0            | 0            | 0             | 20       | 0          | 45     |
| ff_1p32V_3p60V_150C* | sg13g2_IOPadInOut30mA  | 36    | 0       | 3            | 0            | 2             | 20       | 0          | 57     |
| tt_1p50V_3p30V_25C   | sg13g2_IOPadIn         | 13    | 0       | 0            | 0            | 0             | 11       | 0          | 24     |
| tt_1p50V_3p30V_25C   | sg13g2_IOPadOut4mA     | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| tt_1p50V_3p30V_25C   | sg13g2_IOPadOut30mA    | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| tt_1p50V_3p30V_25C   | sg13g2_IOPadTriOut16mA | 25    | 0       | 0            | 0            | 0             | 20       | 0          | 45     |
| tt_1p50V_3p30V_25C   | sg13g2_IOPadInOut30mA  | 36    | 0       | 2            | 0            | 1             | 20       | 0          | 57     |
| ss_1p35V_3p00V_125C  | sg13g2_IOPadIn         | 13    | 0       | 0            | 0            | 0             | 11       | 0          | 24     |
| ss_1p35V_3p00V_125C  | sg13g2_IOPadOut4mA     | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| ss_1p35V_3p00V_125C  | sg13g2_IOPadOut30mA    | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| ss_1p35V_3p00V_125C  | sg13g2_IOPadTriOut16mA | 25    | 0       | 0            | 0            | 0             | 20       | 0          | 45     |
| ss_1p35V_3p00V_125C  | sg13g2_IOPadInOut30mA  | 36    | 0       | 3            | 0            | 1             | 20       | 0          | 58     |
| ff_1p65V_3p60V_m40C  | sg13g2_IOPadIn         | 13    | 0       | 0            | 0            | 0             | 11       | 0          | 24     |
| ff_1p65V_3p60V_m40C  | sg13g2_IOPadOut4mA     | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| ff_1p65V_3p60V_m40C  | sg13g2_IOPadOut30mA    | 9     | 0       | 0            | 0            | 0             | 7        | 0          | 16     |
| ff_1p65V_3p60V_m40C  | sg13g2_IOPadTriOut16mA | 25    | 0       | 0            | 0            | 0             | 20       | 0          | 45     |
| ff_1p65V_3p60V_m40C  | sg13g2_IOPadInOut30mA  | 36    | 0       | 2            | 0            | 1             | 20       | 0          | 57     |

Corners marked * run above 125 C, and 150 C is model extrapolation above the 125 C range of the kit's device and diode models.

## 11. Retries of the automotive slice

No deck of the slice needed a retry.

## 12. Scope

The study runs the transient decks of the built cells at the six shipped corners. It does not run the diode current sweep, which has no transient, the small-signal decks of check C1, or corners outside the six. It reports what each log shows and does not look into why a run failed.
