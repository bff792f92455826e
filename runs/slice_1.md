# Automotive slice, first part

## 1. Design

The first part of the slice characterises the five pads directly at ten typical corners. They are tt with vdd 1.20 V and iovdd 3.30 V at -40, 0, 25, 85, 125 and 150 C, and tt with vdd 1.08 V and iovdd 3.30 V at -40, 25, 125 and 150 C (`study/slice_1.toml`). Every corner runs N1 and H1 on every arc before its libraries are written. C1 and D1 run at tt_1p20V_3p30V_25C only, K1 at that corner only, since the kit ships no other corner of this part, and the views check and Y1 run at every corner. The 150 C corners are model extrapolation above the 125 C range of the kit's device and diode models, and they carry a `*` in the tables below.

The study's own summary and its temperature-inversion report are committed beside this file in `runs/slice_1/`, the summary as `slipr/study.py` wrote it and the inversion report as `slipr inversion` wrote it again from the study's table files at efaf177 (section 7). The inversion plots of sg13g2_IOPadIn's pad to p2c arc and sg13g2_IOPadOut30mA's c2p to pad arc are there too.

## 2. Run

The study was stopped once by SIGTERM and resumed, to measure what the cache saves. The table names both runs.

| Item | Value |
|------|-------|
| Command | `make study WORKERS=8`, which runs `python3 -m slipr --build build study --file study/slice_1.toml --workers 8` |
| First run | commit 0a94cc1, 16 min 14 s, stopped by SIGTERM while sg13g2_IOPadOut4mA ran at tt_1p20V_3p30V_125C, 7 unfinished run folders removed |
| Resumed run | commit 3a76da6, 35 min 9 s, the same command |
| Decks changed between the commits | none; the commits between them changed H1's progress count, the handling of a cell whose every arc is left out, the inversion report's wording, a planted fault, tests and documents |
| Machine | 8 cores, ngspice 45, one ngspice thread a run |
| Signoff run | `signoff run signoff/slice_1.toml` at 5c5358b, signoff 1.6c |
| Inversion report | `python3 -m slipr inversion --file study/slice_1.toml` at efaf177 on the study's table files, which runs nothing and writes `inversion.txt` and the plots |

## 3. Corners

The ten corners and their verdicts are listed below. Every corner leaves out one arc, sg13g2_IOPadInOut30mA's pad to p2c, on N1 (section 6). No arc misses H1.

| Corner | vdd (V) | iovdd (V) | temp (C) | Libraries written | Arcs left out |
|--------|---------|-----------|----------|-------------------|---------------|
| tt_1p20V_3p30V_m40C  | 1.20 | 3.30 | -40  | 5 | 1 on N1 |
| tt_1p20V_3p30V_0C    | 1.20 | 3.30 | 0    | 5 | 1 on N1 |
| tt_1p20V_3p30V_25C   | 1.20 | 3.30 | 25   | 5 | 1 on N1 |
| tt_1p20V_3p30V_85C   | 1.20 | 3.30 | 85   | 5 | 1 on N1 |
| tt_1p20V_3p30V_125C  | 1.20 | 3.30 | 125  | 5 | 1 on N1 |
| tt_1p20V_3p30V_150C* | 1.20 | 3.30 | 150  | 5 | 1 on N1 |
| tt_1p08V_3p30V_m40C  | 1.08 | 3.30 | -40  | 5 | 1 on N1 |
| tt_1p08V_3p30V_25C   | 1.08 | 3.30 | 25   | 5 | 1 on N1 |
| tt_1p08V_3p30V_125C  | 1.08 | 3.30 | 125  | 5 | 1 on N1 |
| tt_1p08V_3p30V_150C* | 1.08 | 3.30 | 150  | 5 | 1 on N1 |

In the resumed run, `slipr lib` failed at the nine corners other than tt_1p20V_3p30V_25C, because `signoff/pending` did not yet list the left-out arc there. Its rows were added at 5c5358b with the figures of section 6, and `diode_bias.listing_problems` and `holdout.listing_problems` then found no problem at any of the ten corners on the study's table files. K1, C1, D1, the views check at every corner, Y1 at every corner and the inversion report passed.

## 4. H1

H1 ran 11 points on sg13g2_IOPadIn's arc, 7 on each c2p to pad and enable arc, and 6 on each disable arc, 65 decks a corner. The table gives the worst point per cell and arc class over the ten corners, as a margin, the error over its allowance of 5% or 2 ps. The worst at tt_1p20V_3p30V_25C is given beside it.

| Cell | Arc class | Worst at tt 25 C | Worst over the part | At |
|------|-----------|------------------|---------------------|----|
| sg13g2_IOPadIn         | pad to p2c | 0.52 (cell_rise, -1.04 ps) | 0.52 | tt_1p20V_3p30V_25C, 0.75 ns, 0.12 pF |
| sg13g2_IOPadOut4mA     | data       | 0.04 (cell_rise, -4.80 ps) | 0.04 | seven corners, at 1.88 ns and 1.5 pF |
| sg13g2_IOPadOut30mA    | data       | 0.33 (rise_transition, -14.58 ps) | 0.36 | tt_1p20V_3p30V_150C*, 0.06 ns, 4 pF, -20.39 ps |
| sg13g2_IOPadTriOut16mA | data       | 0.11 (cell_rise, -8.53 ps) | 0.13 | tt_1p08V_3p30V_m40C, 1.88 ns, 1.5 pF, -11.02 ps |
| sg13g2_IOPadTriOut16mA | enable     | 0.11 (cell_rise, -8.82 ps) | 0.12 | tt_1p20V_3p30V_m40C and tt_1p08V_3p30V_m40C |
| sg13g2_IOPadTriOut16mA | disable    | 0.05 (cell_rise, -3.01 ps) | 0.07 | tt_1p08V_3p30V_m40C, 1.88 ns, -5.01 ps |
| sg13g2_IOPadInOut30mA  | data       | 0.21 (rise_transition, -5.67 ps) | 0.22 | tt_1p20V_3p30V_m40C, 0.06 ns, 1.5 pF, -5.15 ps |
| sg13g2_IOPadInOut30mA  | enable     | 0.15 (rise_transition, -4.31 ps) | 0.15 | tt_1p20V_3p30V_m40C, 0C and 25C, tt_1p08V_3p30V_m40C and 25C |
| sg13g2_IOPadInOut30mA  | disable    | 0.04 (cell_rise, -2.87 ps) | 0.06 | tt_1p08V_3p30V_m40C, 1.88 ns, -5.01 ps |
| sg13g2_IOPadInOut30mA  | pad to p2c | left out on N1 | left out on N1 | every corner |

sg13g2_IOPadIn's worst point lies where its rising delay is a few picoseconds, so the 2 ps floor sets the allowance. At tt_1p08V_3p30V_125C its worst point errs by -0.87 ps, -16.78% of a 5.2 ps delay, at a margin of 0.44. Every row of every corner is in `runs/slice_1/study.txt`, section 2.

## 5. Grid points added

No grid point was added. H1 passed on every arc at every corner with a margin of at most 0.52, on the kit's grids with the points that `runs/slew_sweep.md` added to sg13g2_IOPadIn's and sg13g2_IOPadInOut30mA's pad to p2c arcs. `slipr/grids.toml` is unchanged.

## 6. Misses by name

The one arc left out at every corner is sg13g2_IOPadInOut30mA's pad to p2c, on N1. Its 0.12 ns deck passes 0.25 V of forward bias, and the second look with the kit's card stops at its count of 5000 time points at every corner. Its figures per corner are listed below, as `signoff/pending` states them. The tripping pair moves from pgate above iovdd at 25 C and below, to ngate below iovss from 85 C up, where the charge that the kit card's tt would carry also passes N1's 0.1% share.

N1's second look now goes on with a transit-time scan where the kit-card repeat stops at its count, and the arc was run again at every corner with it (`runs/n1_scan.md`). The scan's run at tt divided by 100, or at 85 C and up already the run at tt divided by 1000, did not converge at eight of the ten corners. At tt_1p20V_3p30V_m40C and tt_1p08V_3p30V_m40C all its runs converged, but at tt divided by 100 cell_rise and rise_transition at 0.005 and 0.144 pF moved by up to 0.0136 ps against about 2e-8 ps a decade earlier, out of proportion to tt. The arc therefore stays out at all ten corners, and `signoff/pending` now states the scan's verdict in place of `second look did not converge`. The table below keeps the figures of the part as run.

| Corner | Forward bias | Pair | tt charge share | Second look |
|--------|--------------|------|-----------------|-------------|
| tt_1p20V_3p30V_m40C  | 323 mV | pgate above iovdd | below 0.1% | stopped at 5000 points |
| tt_1p20V_3p30V_0C    | 326 mV | pgate above iovdd | below 0.1% | stopped at 5000 points |
| tt_1p20V_3p30V_25C   | 327 mV | pgate above iovdd | below 0.1% | stopped at 5000 points |
| tt_1p20V_3p30V_85C   | 348 mV | ngate below iovss | 0.205% | stopped at 5000 points |
| tt_1p20V_3p30V_125C  | 361 mV | ngate below iovss | 4.99% | stopped at 5000 points |
| tt_1p20V_3p30V_150C* | 368 mV | ngate below iovss | 25.5% | stopped at 5000 points |
| tt_1p08V_3p30V_m40C  | 323 mV | pgate above iovdd | below 0.1% | stopped at 5000 points |
| tt_1p08V_3p30V_25C   | 327 mV | pgate above iovdd, at 0.192 pF | below 0.1% | stopped at 5000 points |
| tt_1p08V_3p30V_125C  | 361 mV | ngate below iovss | 5.54% | stopped at 5000 points |
| tt_1p08V_3p30V_150C* | 368 mV | ngate below iovss | 28.4% | stopped at 5000 points |

## 7. Temperature inversion

The inversion report reads the delay tables at the table's middle point and its four corners, in two supply series, vdd 1.20 V and vdd 1.08 V, both at iovdd 3.30 V (`runs/slice_1/inversion.txt`). It was written again at efaf177 by `python3 -m slipr inversion --file study/slice_1.toml` from the study's table files, with the span rule of `doc/characteriser.rst` section 10.1. A span falls when its delay falls by more than the larger of 0.2% and 0.5 ps from its first to its last temperature, and no rise inside it passes that band. The printed delays are those of the study's report, and the two plots equal its plots byte for byte. Only sg13g2_IOPadIn's pad to p2c arc has delays that fall as temperature rises. Every delay of the four output, three-state and bidirectional pads rises with temperature at every point and both supplies. The falling points are listed below.

| Cell, arc, edge | Point | Supply | Trend | Falling over |
|-----------------|-------|--------|-------|--------------|
| sg13g2_IOPadIn pad to p2c, fall | middle, 0.9 ns and 0.048 pF | 1.20 V and 1.08 V | falls | -40 to 150 C |
| sg13g2_IOPadIn pad to p2c, fall | first slew, both loads | 1.20 V and 1.08 V | falls | -40 to 150 C |
| sg13g2_IOPadIn pad to p2c, fall | last slew, both loads | 1.20 V and 1.08 V | falls | -40 to 150 C |
| sg13g2_IOPadIn pad to p2c, rise | last slew, first load | 1.08 V | turns over at 25 C | 25 to 150 C |
| sg13g2_IOPadIn pad to p2c, rise | last slew, last load | 1.08 V | turns over at 125 C | 125 to 150 C |

At the middle point the falling delay drops from 863.6 ps at -40 C to 808.1 ps at 150 C at 1.20 V, and from 1046.4 to 909.9 ps at 1.08 V. At the first slew and last load at 1.20 V it drops at all five steps, from 592.4 ps at -40 C to 586.0 ps at 150 C. Its steps from 0 to 25 C and from 85 to 150 C each stay within the band, so the step rule of the study's run named only -40 to 0 C and 25 to 85 C, while the span rule names -40 to 150 C. The rising delay at the middle point rises from -69.7 to -21.1 ps at 1.20 V. At the last slew and first load at 1.08 V the rising delay is greatest at 25 C, -822.1 ps, and falls to -822.8 ps at 125 C and -827.5 ps at 150 C, so its falling span starts at 25 C where the step rule gave 125 to 150 C. Both falling spans of the rising edge end at the 150 C point, which is model extrapolation. sg13g2_IOPadInOut30mA's pad to p2c arc has no table at any corner and shows no trend. The plots `runs/slice_1/sg13g2_IOPadIn_pad_to_p2c_combinational.png` and `runs/slice_1/sg13g2_IOPadOut30mA_c2p_to_pad_combinational.png` draw the middle point against temperature, a line per supply and edge.

## 8. Signoff at two corners

`signoff/slice_1.toml` holds the five pads at tt_1p20V_3p30V_m40C and tt_1p20V_3p30V_150C, libraries the kit does not ship, and is run outside CI. Its checks and verdicts are listed below.

| Check | Verdict | Items |
|-------|---------|-------|
| arcs      | PASS | 108 of 108, both corners |
| liberty   | open | 30 of 38 pass. The 8 misses are the pin-direction items of four cells at both corners, as at the typical corner |
| logic     | open | 14 of 24 pass. The 10 misses are the disabled-pad and p2c items of the two three-state pads, as at the typical corner |
| reference | N/A  | the kit ships none of its cells at these corners |

The first run ended SIGNOFF FAIL, since no row listed these items for this configuration. Each item is the same fault of the tool that `signoff/pending` states for `signoff/sg13g2_io.toml`, and each now stands under a `slice_1:` row that starts with 'tool:' and gives the figures seen. The run repeated with those rows ended SIGNOFF OPEN. At -40 C the logic bench reads the disabled sg13g2_IOPadTriOut16mA pad at 2.758 and 0.596 V after 7.76 ns, and at 150 C at 3.222 and 0.740 V after 11.7 ns.

## 9. Budget

The table gives the runs and core-seconds per cell, as the mean over the ten corners, counted as if every deck were simulated once. That is the core-seconds of the resumed run plus the stored core-seconds of the decks that it read from the cache. C1, D1 and K1 at the typical corner are left out of it.

| Cell | Runs a corner | Table and N1 core-s | H1 core-s | Least and most over the corners |
|------|---------------|---------------------|-----------|---------------------------------|
| sg13g2_IOPadIn         | 101 | 33.5  | 7.6  | 26.5 to 51.0 |
| sg13g2_IOPadOut4mA     | 51  | 28.9  | 7.0  | 28.0 to 43.0 |
| sg13g2_IOPadOut30mA    | 51  | 55.4  | 10.8 | 47.2 to 82.9 |
| sg13g2_IOPadTriOut16mA | 128 | 146.3 | 44.4 | 149.0 to 243.8 |
| sg13g2_IOPadInOut30mA  | 232 to 240 | 772.4 | 63.8 | 645.8 to 915.8 |

The part took 11,701.4 core-seconds, 1,170 a corner, from 919.7 at tt_1p20V_3p30V_25C to 1,318.5 at tt_1p08V_3p30V_150C. H1 took 1,336.2 of them, 134 a corner. sg13g2_IOPadInOut30mA's pad to p2c arc and its second look took 5,330.9, 46% of the part, and none of it is written. The runs used 51 min 23 s of wall time on 8 workers, so about half of the 8 cores' time. The cells run one after another, each on its own pool, and the pool of sg13g2_IOPadInOut30mA waits on its pad to p2c decks and the two second looks at the end. On 2 cores at full use the part would take about 98 minutes, under the 3 hours of a part.

The resumed run read 659 decks from the cache, whose stored core-seconds are 3,983.0, and simulated 7,718.4. So the resume saved 3,983.0 core-seconds, about 8.3 minutes on 8 workers at full use. It simulated again 373.6 core-seconds of second looks at the first four corners, since a stopped run is never kept. The first run spent 4,310.4 core-seconds on the decks that it finished.

The estimates for the next parts take this part's cost a corner. The second part's 15 corners at 920 to 1,320 core-seconds each come to 13,800 to 19,800 core-seconds, 3.8 to 5.5 core-hours, or 29 to 41 minutes on 8 cores at full use and 1.9 to 2.8 hours on 2. The slow corner's decks may cost more than the typical ones, which this part can't show. `study/split.toml` is not written yet. If it takes tt at vdd 1.65 V and the two other iovdd values at each process corner at one temperature, seven corners, it comes to about 8,200 core-seconds.
