# N1 transit-time scan of sg13g2_IOPadInOut30mA's pad to p2c arc

## 1. Run

This report was written by `python3 study/n1_scan.py` at 0864cd5 from the table files of the 25 corners of `study/slice.toml`. The table files were written by `python3 -m slipr lib --corner <corner> --cells sg13g2_IOPadInOut30mA --workers 2` run at each corner on this machine, four corners at a time, between 8161f50 and 66b51d5, again at 66b51d5 at the ten corners where the earlier code failed to write the table file, and at 0864cd5 at the three corners where the arc is written, so that the table file keeps the arc's own N1 figures; the commits between changed no deck.

## 2. Figures

Each row gives the N1 figures of the arc at one corner and the scan of one deck whose kit-card repeat stopped at its count, named by its slew. The bias is the largest forward bias that no second look clears, and the share is the largest tt charge share of the arc's runs, both as N1 holds them to their bounds of 250 mV and 0.1%. The three move columns give the scan's largest move from the reference at each divisor of the kit's tt, none where that run did not converge. The growth column gives the least and the largest growth of a value's move over one decade of tt, over the decades whose two runs converged, where 10 is proportion. The scaled move is the move at tt divided by 100, times 100.

| corner              | slew    | bias mV | share %   | tt/10000 ps | tt/1000 ps | tt/100 ps  | growth a decade         | scaled move ps  | scan              | written |
|---------------------|---------|---------|-----------|-------------|------------|------------|-------------------------|-----------------|-------------------|---------|
| tt_1p20V_3p30V_m40C | 0.12 ns | 323     | 9.902e-03 | +6.414e-06  | +6.414e-05 | -1.361e-02 | -2.44e+04 to 7.375e+05  | none            | not in proportion | no      |
| tt_1p20V_3p30V_0C   | 0.12 ns | 326     | 1.077e-02 | +2.001e-05  | +2.001e-04 | none       | 9.998 to 10             | none            | did not converge  | no      |
| tt_1p20V_3p30V_25C  | 0.12 ns | 327     | 1.156e-02 | +3.481e-05  | +3.481e-04 | none       | 9.999 to 10             | none            | did not converge  | no      |
| tt_1p20V_3p30V_85C  | 0.12 ns | 348     | 2.048e-01 | +9.196e-05  | none       | none       | none                    | none            | did not converge  | no      |
| tt_1p20V_3p30V_125C | 0.12 ns | 361     | 4.989e+00 | +1.443e-04  | none       | none       | none                    | none            | did not converge  | no      |
| tt_1p20V_3p30V_150C | 0.12 ns | 368     | 2.552e+01 | +1.808e-04  | none       | none       | none                    | none            | did not converge  | no      |
| tt_1p08V_3p30V_m40C | 0.12 ns | 323     | 1.100e-02 | +8.994e-06  | +8.994e-05 | -1.192e-02 | -3.607e+04 to 6.395e+05 | none            | not in proportion | no      |
| tt_1p08V_3p30V_25C  | 0.12 ns | 327     | 1.284e-02 | +4.812e-05  | +4.812e-04 | none       | 9.999 to 10             | none            | did not converge  | no      |
| tt_1p08V_3p30V_125C | 0.12 ns | 361     | 5.543e+00 | +1.918e-04  | none       | none       | none                    | none            | did not converge  | no      |
| tt_1p08V_3p30V_150C | 0.12 ns | 368     | 2.835e+01 | +2.373e-04  | none       | none       | none                    | none            | did not converge  | no      |
| ss_1p08V_3p00V_m40C | 0.12 ns | 240     | 1.071e-02 | +8.500e-06  | +8.500e-05 | +8.500e-04 | 9.988 to 10             | cell_fall 0.085 | pass              | yes     |
| ss_1p08V_3p00V_0C   | 0.12 ns | 309     | 1.165e-02 | +2.704e-05  | +2.704e-04 | none       | 9.998 to 10             | none            | did not converge  | no      |
| ss_1p08V_3p00V_25C  | 0.12 ns | 312     | 1.242e-02 | +4.736e-05  | +4.736e-04 | none       | 9.999 to 10             | none            | did not converge  | no      |
| ss_1p08V_3p00V_85C  | 0.12 ns | 337     | 1.670e-01 | +1.247e-04  | none       | none       | none                    | none            | did not converge  | no      |
| ss_1p08V_3p00V_125C | 0.12 ns | 350     | 3.989e+00 | +2.258e-03  | none       | none       | none                    | none            | did not converge  | no      |
| ss_1p08V_3p00V_150C | 0.12 ns | 355     | 2.066e+01 | +4.173e-03  | none       | none       | none                    | none            | did not converge  | no      |
| ff_1p32V_3p60V_m40C | 0.12 ns | 228     | 9.164e-03 | +5.119e-06  | +5.119e-05 | +5.119e-04 | 9.996 to 10             | cell_fall 0.051 | pass              | yes     |
| ff_1p32V_3p60V_0C   | 0.12 ns | 341     | 9.967e-03 | +1.576e-05  | +1.576e-04 | none       | 9.989 to 10             | none            | did not converge  | no      |
| ff_1p32V_3p60V_25C  | 0.12 ns | 344     | 1.075e-02 | +2.737e-05  | +2.737e-04 | none       | 9.999 to 10             | none            | did not converge  | no      |
| ff_1p32V_3p60V_85C  | 0.12 ns | 355     | 2.295e-01 | +7.215e-05  | none       | none       | none                    | none            | did not converge  | no      |
| ff_1p32V_3p60V_125C | 0.12 ns | 370     | 5.725e+00 | +1.142e-04  | none       | none       | none                    | none            | did not converge  | no      |
| ff_1p32V_3p60V_150C | 0.12 ns | 377     | 2.913e+01 | +1.437e-04  | none       | none       | none                    | none            | did not converge  | no      |
| ff_1p32V_3p60V_150C | 0.24 ns | 377     | 2.913e+01 | +1.060e-04  | none       | none       | none                    | none            | did not converge  | no      |
| tt_1p50V_3p30V_25C  | 0.12 ns | 327     | 9.246e-03 | +1.657e-05  | +1.657e-04 | none       | 9.998 to 10             | none            | did not converge  | no      |
| ss_1p35V_3p00V_125C | 0.12 ns | 350     | 3.192e+00 | +9.701e-05  | none       | none       | none                    | none            | did not converge  | no      |
| ff_1p65V_3p60V_m40C | 0.12 ns | 228     | 7.331e-03 | +2.473e-06  | +2.473e-05 | +2.473e-04 | 9.937 to 10             | cell_fall 0.025 | pass              | yes     |

## 3. Outcome

The arc is written at 3 of 25 corners (ss_1p08V_3p00V_m40C, ff_1p32V_3p60V_m40C, ff_1p65V_3p60V_m40C).
The scan ends as 'did not converge' on 21 decks.
The scan ends as 'not in proportion' on 2 decks.
The scan ends as 'pass' on 3 decks.
