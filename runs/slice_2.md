# Automotive slice, second part

## 1. Design

The second part of the slice characterises the five pads directly at 15 corners (`study/slice_2.toml`). They are ss with vdd 1.08 V and iovdd 3.00 V and ff with vdd 1.32 V and iovdd 3.60 V, each at -40, 0, 25, 85, 125 and 150 C, and the three shipped corners that the first part lacks, tt_1p50V_3p30V_25C, ss_1p35V_3p00V_125C and ff_1p65V_3p60V_m40C. Every corner runs N1 and H1 on every arc before its libraries are written. K1 runs at the five shipped corners of the part, and the views check and Y1 at every corner. The 150 C corners are model extrapolation above the 125 C range of the kit's device and diode models, and they carry a `*` in the tables below.

`study/slice.toml` joins both parts, 25 corners. Its run reads every deck of both parts back from `build/cache/` and gives the summary, the K1 steps at all six shipped corners and the temperature-inversion report over both parts. The study summaries are committed beside this file in `runs/slice_2/` as `slipr/study.py` wrote them, and the inversion report of both parts as `slipr inversion` wrote it again from the table files at efaf177 (section 8), with the inversion plots of sg13g2_IOPadIn's pad to p2c arc and sg13g2_IOPadOut30mA's c2p to pad arc.

## 2. Run

The part ran once as a study, was run again in full into a fresh build folder to measure its cost, and was read back with the first part. The runs are listed below.

| Item | Value |
|------|-------|
| Study of the part | `make study STUDY=study/slice_2.toml WORKERS=6`, at 2376489 with `study/slice_2.toml` not yet committed (committed unchanged at 9c615a3), 74 min 21 s, written to `runs/slice_2/study_slice_2.txt` |
| Runs beside it | `python3 -m slipr lib --corner <corner> --workers 3` in the same build folder at seven corners of the part, last first, and the first part's study with 2 workers and `slipr lib` at five of its corners with 2 workers, so that 11 to 13 ngspice runs shared the 8 cores |
| Study of both parts | `make study STUDY=study/slice.toml WORKERS=2` at 635f311, 40 min 5 s, exit status 0, 3961 of 3987 decks read from the cache, written to `runs/slice_2/study_slice.txt` and the first inversion report of both parts, which the inversion report of the row below replaces |
| Budget run | `python3 -m slipr --build <fresh folder> lib --corner <corner> --workers 3` at 635f311 over the 15 corners, in two loops of 3 workers side by side, with no stored run |
| Signoff run | `signoff run signoff/slice_2.toml` at e55bef1, signoff 1.6c |
| Inversion report | `python3 -m slipr inversion --file study/slice.toml` at efaf177 on the table files of both parts, which runs nothing and writes `runs/slice_2/inversion.txt` and the plots, and again at 0864cd5 after the N1 scan |
| Machine | 8 cores, ngspice 45, one ngspice thread a run |

The study of the part and one of the `slipr lib` commands beside it characterised ff_1p32V_3p60V_85C at the same time. Both wrote sg13g2_IOPadInOut30mA's run folders, and each read the other's logs. Six decks were hit. Each command failed three of them with measures missing after its retries, and stored the other three after doubling its window twice on each, 12 retries in all. The study's `lib ff_1p32V_3p60V_85C` step therefore failed, and the cell was characterised again at that corner alone. The six stored results were then moved out of `build/cache/` and the cell run once more, with no retry and the same tables. `slipr lib` now holds each cell's run folders at a corner, so a second command on the same cell, corner and build folder stops at once with the folder named (`slipr/jobs.py`, `tests/test_jobs.py`). The summary of both parts was written before the six results were moved, and its row of sg13g2_IOPadInOut30mA at ff_1p32V_3p60V_85C counts their 12 retries.

The budget run found every table value, pin capacitance and H1 worst point of the 15 corners equal to those of the study, bit for bit.

## 3. Corners

The 15 corners and their verdicts are listed below. Every corner leaves out one arc, sg13g2_IOPadInOut30mA's pad to p2c, on N1 (section 6). No arc misses H1.

| Corner | vdd (V) | iovdd (V) | temp (C) | Kit corner | Libraries written | Arcs left out |
|--------|---------|-----------|----------|------------|-------------------|---------------|
| ss_1p08V_3p00V_m40C  | 1.08 | 3.00 | -40 | | 5 | 1 on N1 |
| ss_1p08V_3p00V_0C    | 1.08 | 3.00 | 0   | | 5 | 1 on N1 |
| ss_1p08V_3p00V_25C   | 1.08 | 3.00 | 25  | | 5 | 1 on N1 |
| ss_1p08V_3p00V_85C   | 1.08 | 3.00 | 85  | | 5 | 1 on N1 |
| ss_1p08V_3p00V_125C  | 1.08 | 3.00 | 125 | slow_1p08V_3p0V_125C | 5 | 1 on N1 |
| ss_1p08V_3p00V_150C* | 1.08 | 3.00 | 150 | | 5 | 1 on N1 |
| ff_1p32V_3p60V_m40C  | 1.32 | 3.60 | -40 | fast_1p32V_3p6V_m40C | 5 | 1 on N1 |
| ff_1p32V_3p60V_0C    | 1.32 | 3.60 | 0   | | 5 | 1 on N1 |
| ff_1p32V_3p60V_25C   | 1.32 | 3.60 | 25  | | 5 | 1 on N1 |
| ff_1p32V_3p60V_85C   | 1.32 | 3.60 | 85  | | 5 | 1 on N1 |
| ff_1p32V_3p60V_125C  | 1.32 | 3.60 | 125 | | 5 | 1 on N1 |
| ff_1p32V_3p60V_150C* | 1.32 | 3.60 | 150 | | 5 | 1 on N1 |
| tt_1p50V_3p30V_25C   | 1.50 | 3.30 | 25  | typ_1p5V_3p3V_25C | 5 | 1 on N1 |
| ss_1p35V_3p00V_125C  | 1.35 | 3.00 | 125 | slow_1p35V_3p0V_125C | 5 | 1 on N1 |
| ff_1p65V_3p60V_m40C  | 1.65 | 3.60 | -40 | fast_1p65V_3p6V_m40C | 5 | 1 on N1 |

In the study of the part, `slipr lib` failed at every corner, because `signoff/pending` did not yet list the left-out arc there, and at ff_1p32V_3p60V_85C also on the failed decks of section 2. The rows were added at 635f311 with the figures of section 6. In the study of both parts every step passed: lib at all 25 corners, K1 at the six shipped corners, C1 and D1 at tt_1p20V_3p30V_25C, the views check and Y1 at every corner, and the inversion report.

## 4. H1

H1 ran 11 points on sg13g2_IOPadIn's arc, 7 on each c2p to pad and enable arc, and 6 on each disable arc, 65 decks a corner. The figures are those of the study of the part, which the study of both parts and the budget run found again. The table gives the worst margin, the error over its allowance of 5% or 2 ps, of each cell and arc class at each corner.

| Corner | IOPadIn pad to p2c | Out4mA data | Out30mA data | TriOut16mA data | TriOut16mA enable | TriOut16mA disable | InOut30mA data | InOut30mA enable | InOut30mA disable |
|--------|------|------|------|------|------|------|------|------|------|
| ss_1p08V_3p00V_m40C  | 0.29 | 0.05 | 0.23 | 0.12 | 0.12 | 0.08 | 0.17 | 0.14 | 0.07 |
| ss_1p08V_3p00V_0C    | 0.28 | 0.05 | 0.23 | 0.11 | 0.11 | 0.07 | 0.17 | 0.14 | 0.06 |
| ss_1p08V_3p00V_25C   | 0.29 | 0.04 | 0.23 | 0.11 | 0.10 | 0.06 | 0.17 | 0.14 | 0.05 |
| ss_1p08V_3p00V_85C   | 0.49 | 0.03 | 0.25 | 0.10 | 0.09 | 0.05 | 0.18 | 0.14 | 0.04 |
| ss_1p08V_3p00V_125C  | 0.58 | 0.03 | 0.27 | 0.09 | 0.09 | 0.04 | 0.18 | 0.13 | 0.03 |
| ss_1p08V_3p00V_150C* | 0.62 | 0.03 | 0.28 | 0.09 | 0.09 | 0.04 | 0.18 | 0.13 | 0.03 |
| ff_1p32V_3p60V_m40C  | 0.53 | 0.05 | 0.43 | 0.12 | 0.12 | 0.05 | 0.23 | 0.17 | 0.04 |
| ff_1p32V_3p60V_0C    | 0.56 | 0.05 | 0.42 | 0.11 | 0.11 | 0.04 | 0.22 | 0.16 | 0.03 |
| ff_1p32V_3p60V_25C   | 0.57 | 0.05 | 0.41 | 0.11 | 0.11 | 0.04 | 0.22 | 0.15 | 0.03 |
| ff_1p32V_3p60V_85C   | 0.59 | 0.05 | 0.40 | 0.10 | 0.11 | 0.03 | 0.20 | 0.15 | 0.03 |
| ff_1p32V_3p60V_125C  | 0.62 | 0.05 | 0.40 | 0.11 | 0.10 | 0.03 | 0.19 | 0.15 | 0.02 |
| ff_1p32V_3p60V_150C* | 0.64 | 0.05 | 0.40 | 0.11 | 0.10 | 0.03 | 0.19 | 0.15 | 0.02 |
| tt_1p50V_3p30V_25C   | 0.57 | 0.05 | 0.33 | 0.10 | 0.12 | 0.04 | 0.21 | 0.15 | 0.02 |
| ss_1p35V_3p00V_125C  | 0.35 | 0.03 | 0.27 | 0.09 | 0.10 | 0.03 | 0.18 | 0.13 | 0.02 |
| ff_1p65V_3p60V_m40C  | 0.55 | 0.07 | 0.44 | 0.11 | 0.13 | 0.04 | 0.23 | 0.17 | 0.03 |

The worst point of each cell over all 25 corners of both parts is listed below.

| Cell | Worst margin | Corner | Arc and table | Slew (ns) | Load (pF) | Error |
|------|--------------|--------|---------------|-----------|-----------|-------|
| sg13g2_IOPadIn         | 0.64 | ff_1p32V_3p60V_150C* | pad to p2c, cell_rise | 0.39 | 0.036 | -1.27 ps (-4.01%) |
| sg13g2_IOPadOut4mA     | 0.07 | ff_1p65V_3p60V_m40C  | c2p to pad, cell_rise | 1.88 | 1.5 | -4.53 ps (-0.33%) |
| sg13g2_IOPadOut30mA    | 0.44 | ff_1p65V_3p60V_m40C  | c2p to pad, rise_transition | 0.06 | 4 | -14.11 ps (-2.18%) |
| sg13g2_IOPadTriOut16mA | 0.13 | ff_1p65V_3p60V_m40C  | enable, cell_fall | 1.88 | 1.5 | -3.39 ps (-0.65%) |
| sg13g2_IOPadInOut30mA  | 0.23 | ff_1p65V_3p60V_m40C  | c2p to pad, rise_transition | 1.88 | 1.5 | -4.71 ps (-1.16%) |

sg13g2_IOPadIn's worst points lie where its rising delay is a few tens of picoseconds, so the 2 ps floor sets the allowance. Its margin grows with temperature in both rows, from 0.29 to 0.62 at ss and from 0.53 to 0.64 at ff. Every row of every corner is in `runs/slice_2/study_slice.txt`, section 2.

## 5. Grid points added

No grid point was added. H1 passed on every arc at every corner of both parts with a margin of at most 0.64, on the kit's grids with the points that `runs/slew_sweep.md` added from its sweep over the bounding corners, ff -40 C to ss 150 C. `slipr/grids.toml` is unchanged, so no corner of the first part had to be run again, and the open row of the bounding-corner grid points is closed.

## 6. Misses by name

The one arc left out at every corner is sg13g2_IOPadInOut30mA's pad to p2c, on N1, as in the first part. Its 0.12 ns deck passes 0.25 V of forward bias, and the second look with the kit's card stops at its count of 5000 time points at every corner. At ff_1p32V_3p60V_150C the 0.24 ns deck's second look stops too. Its figures per corner are listed below, as `signoff/pending` states them from the study of the part and the study of both parts confirms them. The tripping pair is pgate above iovdd at the cold corners and ngate below iovss from 85 C up, and at ss also at 25 C, where the charge that the kit card's tt would carry passes N1's 0.1% share from 85 C up.

N1's second look now goes on with a transit-time scan where the kit-card repeat stops at its count, and the arc was run again at every corner with it (`runs/n1_scan.md`). At ss_1p08V_3p00V_m40C, ff_1p32V_3p60V_m40C and ff_1p65V_3p60V_m40C every run of the scan converged, each move grew 9.94 to 10.0 times a decade, and the largest move scaled to the kit's tt was cell_fall's 0.085, 0.051 and 0.025 ps, so the arc is written there. H1 passed on it at those corners with margins of 0.29, 0.53 and 0.55, its worst point cell_rise at 0.18 ns and 0.0085 pF, -1.03, -1.07 and -1.10 ps. K1 takes it in at the two fast corners, which the kit ships (`runs/kit_corners.md` at 7ed4a47). Its cell_rise class lies 147.88% and 153.51% from the kit's, marked with its cause, a kit table near-constant along slew while the measured delay changes sign, and the cell's median falls from 8.15% to 7.56% and from 8.12% to 7.45%. At the other twelve corners the scan did not converge, and the arc stays out with the scan's verdict in its row. The table below keeps the figures of the part as run.

| Corner | Forward bias | Pair | tt charge share | Second look |
|--------|--------------|------|-----------------|-------------|
| ss_1p08V_3p00V_m40C  | 307 mV | pgate above iovdd, at 0.192 pF | below 0.1% | stopped at 5000 points |
| ss_1p08V_3p00V_0C    | 309 mV | pgate above iovdd | below 0.1% | stopped at 5000 points |
| ss_1p08V_3p00V_25C   | 312 mV | ngate below iovss | below 0.1% | stopped at 5000 points |
| ss_1p08V_3p00V_85C   | 337 mV | ngate below iovss | 0.167% | stopped at 5000 points |
| ss_1p08V_3p00V_125C  | 350 mV | ngate below iovss | 3.99% | stopped at 5000 points |
| ss_1p08V_3p00V_150C* | 355 mV | ngate below iovss | 20.7% | stopped at 5000 points |
| ff_1p32V_3p60V_m40C  | 336 mV | pgate above iovdd, at 0.192 pF | below 0.1% | stopped at 5000 points |
| ff_1p32V_3p60V_0C    | 341 mV | pgate above iovdd | below 0.1% | stopped at 5000 points |
| ff_1p32V_3p60V_25C   | 344 mV | pgate above iovdd | below 0.1% | stopped at 5000 points |
| ff_1p32V_3p60V_85C   | 355 mV | ngate below iovss | 0.230% | stopped at 5000 points |
| ff_1p32V_3p60V_125C  | 370 mV | ngate below iovss | 5.72% | stopped at 5000 points |
| ff_1p32V_3p60V_150C* | 377 mV | ngate below iovss | 29.1% | stopped at 5000 points, and at 0.24 ns |
| tt_1p50V_3p30V_25C   | 327 mV | pgate above iovdd, at 0.144 pF | below 0.1% | stopped at 5000 points |
| ss_1p35V_3p00V_125C  | 350 mV | ngate below iovss | 3.19% | stopped at 5000 points |
| ff_1p65V_3p60V_m40C  | 336 mV | pgate above iovdd | below 0.1% | stopped at 5000 points |

The bias is taken at 0.24 pF where no load is named. The charge share is the largest over the deck's runs, at 0.005 pF.

## 7. K1 at the shipped corners

`python3 study/kit_corners.py` at 6bf9089 ran K1 on the five pads at all six shipped corners through the build folder and cache of these studies (`runs/kit_corners.md`). Every corner met the 25% bound on the pooled median and on each cell's median. Each cell's worst median over the six corners is listed below.

| Cell | Worst median | Corner |
|------|--------------|--------|
| sg13g2_IOPadIn         | 6.63% | ff_1p32V_3p60V_m40C |
| sg13g2_IOPadOut4mA     | 4.54% | ss_1p08V_3p00V_125C |
| sg13g2_IOPadOut30mA    | 5.69% | ss_1p08V_3p00V_125C |
| sg13g2_IOPadTriOut16mA | 9.64% | tt_1p20V_3p30V_25C |
| sg13g2_IOPadInOut30mA  | 8.59% | ss_1p08V_3p00V_125C |
| pooled                 | 7.67% | ss_1p08V_3p00V_125C |

Every class above 25% now has a cause found in the tables. sg13g2_IOPadInOut30mA's disable cell_fall class, 33.69% at tt_1p20V_3p30V_25C, lies a near-constant +671 ps above the kit, within 28 ps over the table, so the kit's values change with slew as the measured ones do and time another event. It is marked at four more shipped corners, from 34.34% to 46.32%, with offsets of +552 to +873 ps, and lies at 22.52% at ss_1p08V_3p00V_125C. sg13g2_IOPadTriOut16mA's is marked at ff_1p65V_3p60V_m40C only, at 30.53% and +239 ps. `python3 study/disable_levels.py` at 5f2e8f2 (`runs/disable_levels.md`) finds the kit's disable cell_fall at 43.5% to 58.4% of sg13g2_IOPadInOut30mA's held driver current and 24.0% to 50.3% of sg13g2_IOPadTriOut16mA's over the six corners, where the product times 10%. The share moves with the corner, so no one share of the current reproduces the kit's values. The kit's disable transition tables repeat its delay tables, and sg13g2_IOPadIn's rising pad to p2c delay is a kit fill along slew against measured values that change sign, as at the typical corner.

## 8. Temperature inversion

The inversion report of both parts reads the delay tables of the 25 corners in seven supply series (`runs/slice_2/inversion.txt`). It was written again at efaf177 by `python3 -m slipr inversion --file study/slice.toml` from the table files of both parts, with the span rule of `doc/characteriser.rst` section 10.1, and once more at 0864cd5 after the N1 scan wrote sg13g2_IOPadInOut30mA's pad to p2c arc at three corners at -40 C. Its printed delays are those of the study's report, and the two plots equal its plots byte for byte. That arc stands at one temperature in each series, so it shows no trend. Four series span temperature, ss 1.08 V 3.00 V, tt 1.08 V 3.30 V, tt 1.20 V 3.30 V and ff 1.32 V 3.60 V. The three shipped corners at 1.35, 1.50 and 1.65 V stand alone and show no trend. A span falls when its delay falls by more than the larger of 0.2% and 0.5 ps from its first to its last temperature, and no rise inside it passes that band. The points of the ss and ff rows whose delay falls as temperature rises are listed below. The tt rows are as in `runs/slice_1.md` section 7.

| Cell, arc, edge | Point | Supply | Trend | Falling over | Delays at -40 and 150 C (ps) |
|-----------------|-------|--------|-------|--------------|------------------------------|
| sg13g2_IOPadIn pad to p2c, fall | middle, 0.9 ns and 0.048 pF | ss 1.08 V | falls | -40 to 150 C | 1262.2, 1016.1 |
| sg13g2_IOPadIn pad to p2c, fall | first slew, both loads | ss 1.08 V | falls | -40 to 150 C | 783.8, 572.5 and 1091.3, 877.6 |
| sg13g2_IOPadIn pad to p2c, fall | last slew, both loads | ss 1.08 V | falls | -40 to 150 C | 2627.8, 2311.7 and 2935.3, 2615.9 |
| sg13g2_IOPadIn pad to p2c, rise | last slew, both loads | ss 1.08 V | turns over at 85 C | 85 to 150 C | -603.6, -599.1 and -345.5, -293.2 |
| sg13g2_IOPadTriOut16mA enable, fall | last slew, first load | ss 1.08 V | turns over at 125 C | 125 to 150 C | 2053.4, 2324.1 |
| sg13g2_IOPadIn pad to p2c, fall | middle, 0.9 ns and 0.048 pF | ff 1.32 V | falls | -40 to 150 C | 706.2, 699.8 |
| sg13g2_IOPadIn pad to p2c, fall | last slew, both loads | ff 1.32 V | falls | -40 to 150 C | 2027.7, 1930.8 and 2164.2, 2089.8 |

So sg13g2_IOPadIn's falling delay inverts at every process corner, at all five points read at ss and in both tt rows, and at the middle and the last slew at ff, where its first slew rises with temperature. At ff the middle point falls by 6.4 ps over the whole span in steps of 0.7 to 2.0 ps, and the report names -40 to 150 C, where the step rule of the study's run named only 25 to 125 C since its steps from -40 to 25 C and from 125 to 150 C each stay within the band. Every delay of the four output, three-state and bidirectional pads rises with temperature at every point and supply, but for sg13g2_IOPadTriOut16mA's enable fall at ss at the last slew and first load, which turns over at 125 C and falls by 6.6 ps to 150 C, model extrapolation. sg13g2_IOPadInOut30mA's pad to p2c arc has no table at any corner. The plots in `runs/slice_2/` draw the middle point of two arcs against temperature, a line per supply and edge.

## 9. Retries

`python3 study/convergence.py` at e55bef1 reads every table file of both parts and lists each retry by cell, corner and point (`runs/convergence.md`, sections 10 and 11). Over the 25 corners, 2300 characterisation decks, 62 second looks and 1625 H1 decks needed no gear retry and no doubled window. 26 second looks stopped at their count of 5000 time points, one at each corner and the second at ff_1p32V_3p60V_150C (section 6). The 12 retries of the decks that two commands ran at once at ff_1p32V_3p60V_85C (section 2) are not in the record, since their stored results were removed and the decks run again.

## 10. Signoff at two corners

`signoff/slice_2.toml` holds the five pads at ss_1p08V_3p00V_150C and ff_1p65V_3p60V_m40C, the slow hot and the fast cold ends of the part, and is run outside CI. Its checks and verdicts are listed below.

| Check | Verdict | Items |
|-------|---------|-------|
| arcs      | PASS | 108 of 108, both corners |
| liberty   | open | 30 of 38 pass. The 8 misses are the pin-direction items of four cells at both corners, as at the typical corner |
| logic     | open | 14 of 24 pass. The 10 misses are the disabled-pad and p2c items of the two three-state pads, as at the typical corner |
| reference | N/A  | the kit ships none of its cells at these corners |

The first run ended SIGNOFF FAIL, since no row listed these items for this configuration. Each is the fault of the tool that `signoff/pending` states for `signoff/sg13g2_io.toml`, and each now stands under a `slice_2:` row that starts with 'tool:' and gives the figures seen. The run repeated with those rows ended SIGNOFF OPEN. At ss_1p08V_3p00V_150C the logic bench reads the disabled sg13g2_IOPadTriOut16mA pad at 2.799 and 0.668 V after 15.4 ns, and at ff_1p65V_3p60V_m40C at 3.095 and 0.644 V after 5.86 ns.

## 11. Budget

The budget run gives the cost of each deck simulated once, with no stored run, two loops of 3 workers on the 8 cores. The table gives the core-seconds of each cell at each corner, table, N1 and H1 together, and the corner's H1 share and wall time.

| Corner | IOPadIn | Out4mA | Out30mA | TriOut16mA | InOut30mA | Corner | H1 | Wall (s) |
|--------|---------|--------|---------|------------|-----------|--------|----|----------|
| ss_1p08V_3p00V_m40C  | 33.6 | 29.2 | 53.3 | 151.2 | 733.8 | 1001.1 | 131.2 | 406 |
| ss_1p08V_3p00V_0C    | 47.3 | 41.7 | 83.8 | 229.1 | 912.8 | 1314.8 | 150.3 | 527 |
| ss_1p08V_3p00V_25C   | 42.2 | 37.0 | 76.4 | 191.5 | 732.4 | 1079.6 | 138.9 | 433 |
| ss_1p08V_3p00V_85C   | 42.2 | 36.4 | 77.6 | 185.6 | 735.1 | 1076.8 | 124.1 | 416 |
| ss_1p08V_3p00V_125C  | 31.8 | 32.9 | 58.0 | 170.5 | 811.9 | 1105.1 | 109.4 | 441 |
| ss_1p08V_3p00V_150C* | 33.1 | 31.1 | 63.0 | 171.8 | 771.4 | 1070.3 | 139.6 | 435 |
| ff_1p32V_3p60V_m40C  | 32.2 | 27.4 | 55.8 | 136.7 | 675.0 | 927.0  | 122.8 | 384 |
| ff_1p32V_3p60V_0C    | 46.1 | 37.7 | 76.7 | 227.3 | 882.5 | 1270.3 | 148.1 | 511 |
| ff_1p32V_3p60V_25C   | 42.7 | 36.3 | 67.0 | 193.1 | 726.2 | 1065.4 | 126.8 | 436 |
| ff_1p32V_3p60V_85C   | 40.7 | 33.8 | 66.1 | 185.8 | 734.8 | 1061.1 | 117.0 | 418 |
| ff_1p32V_3p60V_125C  | 31.3 | 25.8 | 53.1 | 161.1 | 759.3 | 1030.6 | 125.9 | 420 |
| ff_1p32V_3p60V_150C* | 37.0 | 29.0 | 55.8 | 151.3 | 806.5 | 1079.5 | 130.6 | 408 |
| tt_1p50V_3p30V_25C   | 41.2 | 39.9 | 68.2 | 205.8 | 847.4 | 1202.5 | 138.6 | 507 |
| ss_1p35V_3p00V_125C  | 54.8 | 50.4 | 89.1 | 262.0 | 952.2 | 1408.5 | 155.3 | 567 |
| ff_1p65V_3p60V_m40C  | 35.7 | 35.1 | 60.2 | 249.0 | 976.2 | 1356.3 | 157.1 | 542 |

The runs of each corner are the same at every corner: 101 for sg13g2_IOPadIn, 51 for each output pad, 128 for sg13g2_IOPadTriOut16mA and 232 to 240 for sg13g2_IOPadInOut30mA, H1's points and the second looks' repeats among them. The mean over the six ss corners at 1.08 V is 1,108 core-seconds a corner and over the six ff corners at 1.32 V 1,072. sg13g2_IOPadInOut30mA takes 589 (ss) and 567 (ff) of them on its table and N1 runs, 129 and 135 on its second looks and 65 and 63 on H1.

The part took 17,048.9 core-seconds, 1,137 a corner, from 927.0 at ff_1p32V_3p60V_m40C to 1,408.5 at ss_1p35V_3p00V_125C. H1 took 2,015.6 of them and the second looks 2,054.3. sg13g2_IOPadInOut30mA's pad to p2c arc and its second looks took 7,625.3, 45% of the part, and none of it is written. On 2 cores at full use the part would take about 2.4 hours, under the 3 hours of a part. The ss and ff rows cost 927 to 1,315 core-seconds a corner, inside the 919.7 to 1,318.5 that the first part's study measured at its typical corners, so the slow corner's decks cost no more than the typical ones. The three shipped corners at the higher core supplies cost 1,202.5 to 1,408.5.

Run times are wall seconds of each single-threaded run, so they grow when more runs than cores share the machine. The study of the part ran beside other runs, 11 to 13 on 8 cores, and its table files counted 22,101.2 core-seconds for the 74 cells and corners that it wrote, 1.35 times the budget run's 16,314.1 for the same. At ss_1p08V_3p00V_125C a run of the five cells at 635f311 (`python3 -m slipr --build <fresh folder> lib --corner ss_1p08V_3p00V_125C --workers 6`) beside 2 other runs took 1,169.5 core-seconds, against 1,759.1 in the study.

The next part, the split additions, is not written yet (`study/split.toml`). If it takes tt at vdd 1.65 V and the two other iovdd values at each process corner at one temperature, seven corners, it comes to about 8,000 core-seconds at this part's 1,137 a corner, 2.2 core-hours, 17 minutes on 8 cores at full use and 66 minutes on 2.
