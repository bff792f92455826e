# Dense slew sweep of sg13g2_IOPadIn

## 1. Design

This study runs sg13g2_IOPadIn's pad to p2c arc at every slew of a dense raster, at 11 corners from ff -40 C to ss 150 C, with the product's own decks, step bound and retries. It compares each off-grid point with the bilinear interpolation of the grid's points from the same runs, within 5% or 2 ps, and chooses the slews to add to the grid from those misses. A miss is an error over its allowance above 1, the allowance being the larger of 5% of the direct value and 2 ps.

The study was run with `python3 study/slew_sweep.py` at commit 8a977bc, under ngspice-45 : Circuit level simulation program, on 4 workers with one ngspice thread a run. It took 1468 s of wall time and 5857 core-seconds for 11088 runs, with 0 retries.

## 2. Points

The sweep covers the slews and loads below. The kit's slews and the project's loads are the grid. The extra slew and load are those of the off-grid cases.

| axis | points |
|---|---|
| kit slews (ns) | 0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5 |
| swept slews (ns) | 72, from 0.12 to 3.5 on a 0.05 ns raster and the kit's slews |
| grid loads (pF) | 0.005, 0.024, 0.048, 0.096, 0.144, 0.192, 0.24 |
| swept loads (pF) | 0.005, 0.0145, 0.024, 0.036, 0.048, 0.072, 0.088, 0.096, 0.12, 0.144, 0.168, 0.192, 0.216, 0.24 |
| corners | ff_1p65V_3p60V_m40C, ff_1p32V_3p60V_m40C, ff_1p32V_3p60V_150C, tt_1p20V_3p30V_m40C, tt_1p50V_3p30V_25C, tt_1p20V_3p30V_25C, tt_1p20V_3p30V_150C, ss_1p08V_3p00V_m40C, ss_1p35V_3p00V_125C, ss_1p08V_3p00V_125C, ss_1p08V_3p00V_150C |

## 3. The kit's slews

On the kit's slews, 587 of 20020 off-grid slew points at grid loads miss. The worst point of each corner is given below.

| corner | table | slew (ns) | load (pF) | interpolated (ps) | direct (ps) | error (ps) | error over allowance |
|---|---|---|---|---|---|---|---|
| ff_1p65V_3p60V_m40C | cell_rise | 0.8 | 0.24 | -42.58 | -40.31 | -2.27 | 1.13 |
| ff_1p32V_3p60V_m40C | fall_transition | 1.65 | 0.005 | 69.37 | 64.86 | +4.51 | 1.39 |
| ff_1p32V_3p60V_150C | cell_rise | 0.885 | 0.144 | -34.97 | -31.61 | -3.37 | 1.68 |
| tt_1p20V_3p30V_m40C | cell_rise | 0.885 | 0.096 | -36.63 | -33.90 | -2.73 | 1.36 |
| tt_1p50V_3p30V_25C | cell_rise | 0.885 | 0.096 | -27.44 | -24.30 | -3.14 | 1.57 |
| tt_1p20V_3p30V_25C | cell_rise | 0.85 | 0.048 | -40.22 | -37.08 | -3.14 | 1.57 |
| tt_1p20V_3p30V_150C | cell_rise | 1.55 | 0.24 | -42.73 | -37.71 | -5.02 | 2.51 |
| ss_1p08V_3p00V_m40C | cell_rise | 1.7 | 0.144 | -41.97 | -37.49 | -4.48 | 2.24 |
| ss_1p35V_3p00V_125C | cell_rise | 1.75 | 0.144 | -34.41 | -28.21 | -6.20 | 3.10 |
| ss_1p08V_3p00V_125C | cell_rise | 1.75 | 0.096 | -46.48 | -40.22 | -6.26 | 3.11 |
| ss_1p08V_3p00V_150C | cell_rise | 1.75 | 0.096 | -44.96 | -38.45 | -6.51 | 3.25 |

## 4. Added slews

Round slews on a 0.1 ns raster were added one at a time, each time the one that leaves the fewest misses and then the smallest worst error. The added slews are 1.7 ns, 0.8 ns.

With them, 0 of 19404 off-grid slew points at grid loads miss. The worst point of each corner is given below.

| corner | table | slew (ns) | load (pF) | interpolated (ps) | direct (ps) | error (ps) | error over allowance |
|---|---|---|---|---|---|---|---|
| ff_1p65V_3p60V_m40C | cell_rise | 0.35 | 0.024 | -1.45 | 0.09 | -1.54 | 0.77 |
| ff_1p32V_3p60V_m40C | cell_rise | 0.35 | 0.024 | -1.94 | -0.43 | -1.51 | 0.76 |
| ff_1p32V_3p60V_150C | cell_rise | 0.35 | 0.024 | 30.12 | 32.08 | -1.95 | 0.98 |
| tt_1p20V_3p30V_m40C | cell_rise | 0.35 | 0.005 | 13.20 | 14.79 | -1.59 | 0.79 |
| tt_1p50V_3p30V_25C | cell_rise | 0.35 | 0.024 | 38.50 | 40.34 | -1.84 | 0.91 |
| tt_1p20V_3p30V_25C | cell_rise | 0.35 | 0.005 | 24.64 | 26.39 | -1.75 | 0.87 |
| tt_1p20V_3p30V_150C | cell_rise | 0.35 | 0.005 | 43.23 | 45.29 | -2.06 | 0.91 |
| ss_1p08V_3p00V_m40C | cell_rise | 0.35 | 0.005 | 50.03 | 51.65 | -1.62 | 0.63 |
| ss_1p35V_3p00V_125C | cell_rise | 2.05 | 0.24 | -19.25 | -17.56 | -1.70 | 0.85 |
| ss_1p08V_3p00V_125C | cell_rise | 2.05 | 0.192 | -0.13 | 1.58 | -1.71 | 0.86 |
| ss_1p08V_3p00V_150C | cell_rise | 2.05 | 0.192 | 0.66 | 2.44 | -1.78 | 0.89 |

## 5. Between loads

Off the grid in both axes, at the middle of each load interval, 67 of 41580 points miss on the grid with the added slews. The worst point of each corner is given below.

| corner | table | slew (ns) | load (pF) | interpolated (ps) | direct (ps) | error (ps) | error over allowance |
|---|---|---|---|---|---|---|---|
| ff_1p65V_3p60V_m40C | cell_rise | 0.35 | 0.0145 | -6.35 | -4.42 | -1.93 | 0.96 |
| ff_1p32V_3p60V_m40C | cell_rise | 0.35 | 0.0145 | -8.25 | -6.11 | -2.14 | 1.07 |
| ff_1p32V_3p60V_150C | cell_rise | 0.35 | 0.0145 | 22.56 | 25.10 | -2.54 | 1.27 |
| tt_1p20V_3p30V_m40C | cell_rise | 0.35 | 0.0145 | 21.56 | 23.82 | -2.27 | 1.13 |
| tt_1p50V_3p30V_25C | cell_rise | 0.35 | 0.0145 | 31.36 | 33.82 | -2.46 | 1.23 |
| tt_1p20V_3p30V_25C | cell_rise | 0.35 | 0.0145 | 33.96 | 36.51 | -2.55 | 1.27 |
| tt_1p20V_3p30V_150C | cell_rise | 0.4 | 0.0145 | 46.04 | 48.69 | -2.65 | 1.09 |
| ss_1p08V_3p00V_m40C | cell_rise | 1 | 0.0145 | -39.38 | -37.15 | -2.23 | 1.12 |
| ss_1p35V_3p00V_125C | cell_rise | 1 | 0.0145 | -4.11 | -1.40 | -2.71 | 1.35 |
| ss_1p08V_3p00V_125C | cell_rise | 1 | 0.0145 | 0.24 | 3.41 | -3.17 | 1.59 |
| ss_1p08V_3p00V_150C | cell_rise | 1 | 0.0145 | 2.87 | 6.14 | -3.27 | 1.63 |

The points that miss between loads are listed below.

| corner | table | slew (ns) | load (pF) | interpolated (ps) | direct (ps) | error (ps) | error over allowance |
|---|---|---|---|---|---|---|---|
| ff_1p32V_3p60V_m40C | cell_rise | 0.35 | 0.0145 | -8.25 | -6.11 | -2.14 | 1.07 |
| ff_1p32V_3p60V_150C | cell_rise | 0.3 | 0.0145 | 32.87 | 35.02 | -2.15 | 1.08 |
| ff_1p32V_3p60V_150C | cell_rise | 0.35 | 0.0145 | 22.56 | 25.10 | -2.54 | 1.27 |
| ff_1p32V_3p60V_150C | cell_rise | 0.35 | 0.036 | 37.75 | 39.99 | -2.24 | 1.12 |
| ff_1p32V_3p60V_150C | cell_rise | 0.4 | 0.0145 | 12.24 | 14.49 | -2.25 | 1.12 |
| tt_1p20V_3p30V_m40C | cell_rise | 0.35 | 0.0145 | 21.56 | 23.82 | -2.27 | 1.13 |
| tt_1p20V_3p30V_m40C | cell_rise | 0.4 | 0.0145 | 12.46 | 14.52 | -2.06 | 1.03 |
| tt_1p50V_3p30V_25C | cell_rise | 0.3 | 0.0145 | 39.33 | 41.43 | -2.09 | 1.01 |
| tt_1p50V_3p30V_25C | cell_rise | 0.35 | 0.0145 | 31.36 | 33.82 | -2.46 | 1.23 |
| tt_1p50V_3p30V_25C | cell_rise | 0.4 | 0.0145 | 23.39 | 25.58 | -2.19 | 1.10 |
| tt_1p20V_3p30V_25C | cell_rise | 0.35 | 0.0145 | 33.96 | 36.51 | -2.55 | 1.27 |
| tt_1p20V_3p30V_25C | cell_rise | 0.4 | 0.0145 | 25.56 | 27.88 | -2.32 | 1.16 |
| tt_1p20V_3p30V_150C | cell_rise | 0.35 | 0.0145 | 53.72 | 56.67 | -2.94 | 1.04 |
| tt_1p20V_3p30V_150C | cell_rise | 0.4 | 0.0145 | 46.04 | 48.69 | -2.65 | 1.09 |
| tt_1p20V_3p30V_150C | cell_rise | 0.95 | 0.072 | -14.70 | -12.69 | -2.01 | 1.00 |
| tt_1p20V_3p30V_150C | cell_rise | 1 | 0.072 | -26.48 | -24.40 | -2.08 | 1.04 |
| ss_1p08V_3p00V_m40C | cell_rise | 0.95 | 0.0145 | -30.23 | -28.07 | -2.16 | 1.08 |
| ss_1p08V_3p00V_m40C | cell_rise | 1 | 0.0145 | -39.38 | -37.15 | -2.23 | 1.12 |
| ss_1p35V_3p00V_125C | cell_rise | 0.885 | 0.0145 | 15.73 | 17.97 | -2.24 | 1.12 |
| ss_1p35V_3p00V_125C | cell_rise | 0.9 | 0.0145 | 13.14 | 15.50 | -2.36 | 1.18 |
| ss_1p35V_3p00V_125C | cell_rise | 0.95 | 0.0145 | 4.51 | 7.15 | -2.64 | 1.32 |
| ss_1p35V_3p00V_125C | cell_rise | 0.95 | 0.036 | 28.70 | 30.74 | -2.04 | 1.02 |
| ss_1p35V_3p00V_125C | cell_rise | 1 | 0.0145 | -4.11 | -1.40 | -2.71 | 1.35 |
| ss_1p35V_3p00V_125C | cell_rise | 1 | 0.036 | 20.27 | 22.39 | -2.12 | 1.06 |
| ss_1p35V_3p00V_125C | cell_rise | 1.05 | 0.0145 | -12.74 | -10.15 | -2.60 | 1.30 |
| ss_1p35V_3p00V_125C | cell_rise | 1.05 | 0.036 | 11.85 | 13.85 | -2.01 | 1.00 |
| ss_1p35V_3p00V_125C | cell_rise | 1.1 | 0.0145 | -21.37 | -19.06 | -2.31 | 1.15 |
| ss_1p35V_3p00V_125C | cell_rise | 1.35 | 0.072 | -9.72 | -7.70 | -2.02 | 1.01 |
| ss_1p35V_3p00V_125C | cell_rise | 1.4 | 0.072 | -19.31 | -17.12 | -2.19 | 1.10 |
| ss_1p35V_3p00V_125C | cell_rise | 1.45 | 0.072 | -28.91 | -26.66 | -2.25 | 1.12 |
| ss_1p35V_3p00V_125C | cell_rise | 1.5 | 0.072 | -38.51 | -36.32 | -2.19 | 1.10 |
| ss_1p08V_3p00V_125C | cell_rise | 0.85 | 0.0145 | 27.13 | 29.40 | -2.26 | 1.13 |
| ss_1p08V_3p00V_125C | cell_rise | 0.885 | 0.0145 | 20.86 | 23.50 | -2.65 | 1.32 |
| ss_1p08V_3p00V_125C | cell_rise | 0.9 | 0.0145 | 18.17 | 20.95 | -2.78 | 1.39 |
| ss_1p08V_3p00V_125C | cell_rise | 0.95 | 0.0145 | 9.21 | 12.28 | -3.07 | 1.54 |
| ss_1p08V_3p00V_125C | cell_rise | 1 | 0.0145 | 0.24 | 3.41 | -3.17 | 1.59 |
| ss_1p08V_3p00V_125C | cell_rise | 1 | 0.036 | 32.31 | 34.42 | -2.11 | 1.06 |
| ss_1p08V_3p00V_125C | cell_rise | 1.05 | 0.0145 | -8.72 | -5.64 | -3.08 | 1.54 |
| ss_1p08V_3p00V_125C | cell_rise | 1.05 | 0.036 | 23.55 | 25.55 | -2.00 | 1.00 |
| ss_1p08V_3p00V_125C | cell_rise | 1.1 | 0.0145 | -17.69 | -14.87 | -2.82 | 1.41 |
| ss_1p08V_3p00V_125C | cell_rise | 1.15 | 0.0145 | -26.65 | -24.26 | -2.39 | 1.20 |
| ss_1p08V_3p00V_125C | cell_rise | 1.25 | 0.0145 | -45.89 | -43.50 | -2.39 | 1.10 |
| ss_1p08V_3p00V_125C | cell_rise | 1.3 | 0.0145 | -56.17 | -53.34 | -2.83 | 1.06 |
| ss_1p08V_3p00V_125C | cell_rise | 1.4 | 0.036 | -43.04 | -40.91 | -2.13 | 1.04 |
| ss_1p08V_3p00V_125C | cell_rise | 1.4 | 0.072 | 1.57 | 3.64 | -2.07 | 1.03 |
| ss_1p08V_3p00V_125C | cell_rise | 1.45 | 0.072 | -8.40 | -6.28 | -2.12 | 1.06 |
| ss_1p08V_3p00V_125C | cell_rise | 1.5 | 0.072 | -18.37 | -16.31 | -2.06 | 1.03 |
| ss_1p08V_3p00V_150C | cell_rise | 0.85 | 0.0145 | 30.14 | 32.47 | -2.33 | 1.17 |
| ss_1p08V_3p00V_150C | cell_rise | 0.885 | 0.0145 | 23.77 | 26.50 | -2.73 | 1.36 |
| ss_1p08V_3p00V_150C | cell_rise | 0.9 | 0.0145 | 21.05 | 23.91 | -2.86 | 1.43 |
| ss_1p08V_3p00V_150C | cell_rise | 0.95 | 0.0145 | 11.96 | 15.13 | -3.17 | 1.58 |
| ss_1p08V_3p00V_150C | cell_rise | 1 | 0.0145 | 2.87 | 6.14 | -3.27 | 1.63 |
| ss_1p08V_3p00V_150C | cell_rise | 1 | 0.036 | 35.48 | 37.70 | -2.21 | 1.11 |
| ss_1p08V_3p00V_150C | cell_rise | 1.05 | 0.0145 | -6.22 | -3.05 | -3.17 | 1.59 |
| ss_1p08V_3p00V_150C | cell_rise | 1.05 | 0.036 | 26.61 | 28.71 | -2.10 | 1.05 |
| ss_1p08V_3p00V_150C | cell_rise | 1.1 | 0.0145 | -15.31 | -12.41 | -2.90 | 1.45 |
| ss_1p08V_3p00V_150C | cell_rise | 1.15 | 0.0145 | -24.40 | -21.95 | -2.45 | 1.22 |
| ss_1p08V_3p00V_150C | cell_rise | 1.25 | 0.0145 | -43.93 | -41.49 | -2.44 | 1.18 |
| ss_1p08V_3p00V_150C | cell_rise | 1.3 | 0.0145 | -54.38 | -51.48 | -2.89 | 1.12 |
| ss_1p08V_3p00V_150C | cell_rise | 1.35 | 0.0145 | -64.82 | -61.61 | -3.21 | 1.04 |
| ss_1p08V_3p00V_150C | cell_rise | 1.35 | 0.036 | -30.72 | -28.67 | -2.05 | 1.02 |
| ss_1p08V_3p00V_150C | cell_rise | 1.35 | 0.072 | 14.26 | 16.27 | -2.01 | 1.01 |
| ss_1p08V_3p00V_150C | cell_rise | 1.4 | 0.036 | -40.96 | -38.73 | -2.23 | 1.11 |
| ss_1p08V_3p00V_150C | cell_rise | 1.4 | 0.072 | 4.14 | 6.33 | -2.19 | 1.10 |
| ss_1p08V_3p00V_150C | cell_rise | 1.45 | 0.072 | -5.98 | -3.73 | -2.25 | 1.12 |
| ss_1p08V_3p00V_150C | cell_rise | 1.5 | 0.072 | -16.10 | -13.91 | -2.19 | 1.09 |
| ss_1p08V_3p00V_150C | cell_rise | 1.55 | 0.072 | -26.22 | -24.21 | -2.01 | 1.01 |

## 6. Off-grid cases

The two cases of the design review, finding T3 and the drawn point, are given below on the kit's slews and then with the added slews.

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
| tt_1p20V_3p30V_25C | cell_rise | 0.885 | 0.088 | -16.69 | -15.68 | -1.01 | 0.50 |
| tt_1p20V_3p30V_25C | cell_fall | 0.885 | 0.088 | 870.78 | 871.25 | -0.47 | 0.01 |
| tt_1p20V_3p30V_25C | rise_transition | 0.885 | 0.088 | 157.21 | 156.96 | +0.26 | 0.03 |
| tt_1p20V_3p30V_25C | fall_transition | 0.885 | 0.088 | 182.33 | 182.50 | -0.16 | 0.02 |
| ss_1p08V_3p00V_125C | cell_rise | 1.7 | 0.088 | -39.23 | -38.86 | -0.37 | 0.19 |
| ss_1p08V_3p00V_125C | cell_fall | 1.7 | 0.088 | 1521.60 | 1522.69 | -1.09 | 0.01 |
| ss_1p08V_3p00V_125C | rise_transition | 1.7 | 0.088 | 252.52 | 252.17 | +0.35 | 0.03 |
| ss_1p08V_3p00V_125C | fall_transition | 1.7 | 0.088 | 288.24 | 288.40 | -0.16 | 0.01 |
