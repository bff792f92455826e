# Dense slew and load sweep of sg13g2_IOPadIn

## 1. Design

This study runs sg13g2_IOPadIn's pad to p2c arc on a dense raster of slews and loads, at 11 corners from ff -40 C to ss 150 C, with the product's own decks, step bound and retries. It compares each point off the grid with the bilinear interpolation of the grid's points from the same runs, and chooses the points to add to the grid from the misses. A point misses when its error exceeds the larger of 5% of the direct value and 2 ps.

Points are added one at a time, each the round slew on a 0.1 ns raster or the load on a 0.004 pF raster that leaves the fewest misses and then the smallest worst error, until no point off the grid misses. The off-grid cases' slews (0.885 ns, 1.7 ns) and load (0.088 pF) are never added, so that the cases stay between grid points.

The study was run with `python3 study/slew_sweep.py` at commit daa9c8b, under ngspice-45, on 7 workers with one ngspice thread a run. It took 2005 s of wall time and 13977 core-seconds for 25344 runs, with 0 retries. The points were chosen and this report written from the saved runs with `python3 study/slew_sweep.py --again` at commit 750326e.

## 2. Points

The sweep covers the slews and loads below. The base grid is the kit's slews and the project's loads, which are the kit's with a first load of 0.005 pF.

| axis | points |
|---|---|
| base slews (ns) | 0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5 |
| base loads (pF) | 0.005, 0.024, 0.048, 0.096, 0.144, 0.192, 0.24 |
| swept slews | 72, from 0.12 to 3.5 ns on a 0.05 ns raster, with the base slews and the cases' slews |
| swept loads | 32, the base loads, the middle of each interval, a 0.004 pF raster up to 0.1 pF and the cases' load |
| corners | ff_1p65V_3p60V_m40C, ff_1p32V_3p60V_m40C, ff_1p32V_3p60V_150C, tt_1p20V_3p30V_m40C, tt_1p50V_3p30V_25C, tt_1p20V_3p30V_25C, tt_1p20V_3p30V_150C, ss_1p08V_3p00V_m40C, ss_1p35V_3p00V_125C, ss_1p08V_3p00V_125C, ss_1p08V_3p00V_150C |

The rising delay crosses zero where the output's 50% point comes before the input's. The table below gives the slews where it does so at 0.088 pF, by straight lines between the swept slews.

| corner | zero crossing of cell_rise (ns) |
|---|---|
| ff_1p65V_3p60V_m40C | 0.45 |
| ff_1p32V_3p60V_m40C | 0.47 |
| ff_1p32V_3p60V_150C | 0.65 |
| tt_1p20V_3p30V_m40C | 0.72 |
| tt_1p50V_3p30V_25C | 0.75 |
| tt_1p20V_3p30V_25C | 0.82 |
| tt_1p20V_3p30V_150C | 0.95 |
| ss_1p08V_3p00V_m40C | 1.23 |
| ss_1p35V_3p00V_125C | 1.38 |
| ss_1p08V_3p00V_125C | 1.51 |
| ss_1p08V_3p00V_150C | 1.52 |

## 3. Base grid

On the base grid, 587 of 20020 slew points at grid loads miss, and 3097 of 99220 points off the grid in either axis. The worst point of each corner off the grid in either axis is given below.

| corner | table | slew (ns) | load (pF) | interpolated (ps) | direct (ps) | error (ps) | error over allowance |
|---|---|---|---|---|---|---|---|
| ff_1p65V_3p60V_m40C | cell_rise | 0.8 | 0.24 | -42.58 | -40.31 | -2.27 | 1.13 |
| ff_1p32V_3p60V_m40C | fall_transition | 1.65 | 0.005 | 69.37 | 64.86 | +4.51 | 1.39 |
| ff_1p32V_3p60V_150C | cell_rise | 0.85 | 0.12 | -38.04 | -34.50 | -3.53 | 1.77 |
| tt_1p20V_3p30V_m40C | cell_rise | 0.85 | 0.076 | -41.77 | -38.79 | -2.98 | 1.49 |
| tt_1p50V_3p30V_25C | cell_rise | 0.885 | 0.068 | -42.68 | -39.03 | -3.65 | 1.83 |
| tt_1p20V_3p30V_25C | cell_rise | 0.885 | 0.068 | -33.62 | -30.09 | -3.54 | 1.77 |
| tt_1p20V_3p30V_150C | cell_rise | 1.55 | 0.24 | -42.73 | -37.71 | -5.02 | 2.51 |
| ss_1p08V_3p00V_m40C | cell_rise | 1.75 | 0.168 | -28.21 | -23.69 | -4.52 | 2.26 |
| ss_1p35V_3p00V_125C | cell_rise | 1.7 | 0.12 | -43.22 | -36.78 | -6.44 | 3.22 |
| ss_1p08V_3p00V_125C | cell_rise | 1.65 | 0.08 | -44.40 | -37.68 | -6.72 | 3.36 |
| ss_1p08V_3p00V_150C | cell_rise | 1.65 | 0.076 | -47.51 | -40.37 | -7.14 | 3.53 |

## 4. Added points

The points were added in the order below. Each row gives the misses left and the worst error over its allowance once the point is in the grid.

| step | axis | point | misses left | worst error over allowance |
|---|---|---|---|---|
| 1 | slew | 0.9 ns | 1594 | 3.53 |
| 2 | slew | 1.6 ns | 192 | 1.34 |
| 3 | load | 0.012 pF | 70 | 1.25 |
| 4 | slew | 1.8 ns | 9 | 1.12 |
| 5 | slew | 0.3 ns | 0 | 0.89 |

The added slews are 0.3 ns, 0.9 ns, 1.6 ns, 1.8 ns, and the added loads are 0.012 pF. On the grid with them, 0 of 97504 points off the grid miss. The worst point of each corner is given below.

| corner | table | slew (ns) | load (pF) | interpolated (ps) | direct (ps) | error (ps) | error over allowance |
|---|---|---|---|---|---|---|---|
| ff_1p65V_3p60V_m40C | cell_rise | 0.2 | 0.036 | 34.61 | 35.63 | -1.02 | 0.51 |
| ff_1p32V_3p60V_m40C | cell_rise | 0.4 | 0.036 | -7.00 | -6.04 | -0.96 | 0.48 |
| ff_1p32V_3p60V_150C | cell_rise | 0.75 | 0.068 | -37.69 | -36.11 | -1.58 | 0.79 |
| tt_1p20V_3p30V_m40C | cell_rise | 0.75 | 0.04 | -41.36 | -40.23 | -1.14 | 0.57 |
| tt_1p50V_3p30V_25C | cell_rise | 0.75 | 0.068 | -11.16 | -9.75 | -1.41 | 0.71 |
| tt_1p20V_3p30V_25C | cell_rise | 0.75 | 0.036 | -25.53 | -24.14 | -1.39 | 0.69 |
| tt_1p20V_3p30V_150C | cell_rise | 0.75 | 0.068 | 27.16 | 28.90 | -1.75 | 0.87 |
| ss_1p08V_3p00V_m40C | cell_rise | 0.75 | 0.036 | 30.46 | 31.65 | -1.18 | 0.59 |
| ss_1p35V_3p00V_125C | cell_rise | 1.4 | 0.068 | -22.31 | -20.54 | -1.77 | 0.88 |
| ss_1p08V_3p00V_125C | cell_rise | 1.4 | 0.036 | -42.60 | -40.91 | -1.69 | 0.83 |
| ss_1p08V_3p00V_150C | cell_rise | 1.4 | 0.036 | -40.50 | -38.73 | -1.77 | 0.89 |

## 5. Off-grid cases

The two off-grid cases, the drawn point at the typical corner and the slow corner's point, are given below on the base grid and then on the grid with the added points.

| corner | table | slew (ns) | load (pF) | interpolated (ps) | direct (ps) | error (ps) | error over allowance |
|---|---|---|---|---|---|---|---|
| tt_1p20V_3p30V_25C | cell_rise | 0.885 | 0.088 | -18.98 | -15.68 | -3.30 | 1.65 |
| tt_1p20V_3p30V_25C | cell_fall | 0.885 | 0.088 | 871.55 | 871.25 | +0.30 | 0.01 |
| tt_1p20V_3p30V_25C | rise_transition | 0.885 | 0.088 | 157.31 | 156.96 | +0.36 | 0.05 |
| tt_1p20V_3p30V_25C | fall_transition | 0.885 | 0.088 | 182.32 | 182.50 | -0.18 | 0.02 |
| ss_1p08V_3p00V_125C | cell_rise | 1.7 | 0.088 | -45.45 | -38.86 | -6.60 | 3.30 |
| ss_1p08V_3p00V_125C | cell_fall | 1.7 | 0.088 | 1522.82 | 1522.69 | +0.13 | 0.00 |
| ss_1p08V_3p00V_125C | rise_transition | 1.7 | 0.088 | 252.66 | 252.17 | +0.49 | 0.04 |
| ss_1p08V_3p00V_125C | fall_transition | 1.7 | 0.088 | 288.25 | 288.40 | -0.15 | 0.01 |

| corner | table | slew (ns) | load (pF) | interpolated (ps) | direct (ps) | error (ps) | error over allowance |
|---|---|---|---|---|---|---|---|
| tt_1p20V_3p30V_25C | cell_rise | 0.885 | 0.088 | -16.03 | -15.68 | -0.35 | 0.18 |
| tt_1p20V_3p30V_25C | cell_fall | 0.885 | 0.088 | 870.61 | 871.25 | -0.64 | 0.01 |
| tt_1p20V_3p30V_25C | rise_transition | 0.885 | 0.088 | 157.17 | 156.96 | +0.21 | 0.03 |
| tt_1p20V_3p30V_25C | fall_transition | 0.885 | 0.088 | 182.34 | 182.50 | -0.16 | 0.02 |
| ss_1p08V_3p00V_125C | cell_rise | 1.7 | 0.088 | -39.41 | -38.86 | -0.55 | 0.28 |
| ss_1p08V_3p00V_125C | cell_fall | 1.7 | 0.088 | 1521.63 | 1522.69 | -1.05 | 0.01 |
| ss_1p08V_3p00V_125C | rise_transition | 1.7 | 0.088 | 252.51 | 252.17 | +0.35 | 0.03 |
| ss_1p08V_3p00V_125C | fall_transition | 1.7 | 0.088 | 288.24 | 288.40 | -0.16 | 0.01 |

## 6. Retries

No run was retried.
