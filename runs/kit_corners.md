# K1 at the shipped kit corners

This file is written by `python3 study/kit_corners.py`. It was run at commit 7ed4a47.

## 1. Design

The study characterises sg13g2_IOPadIn, sg13g2_IOPadOut4mA, sg13g2_IOPadOut30mA, sg13g2_IOPadTriOut16mA, sg13g2_IOPadInOut30mA at the six corners that the kit ships for the pads, with the same code as `make lib`, and runs K1 against the kit's tables of each corner. It works in the project's build folder, so every deck that `make study` stored in build/cache/ is read back and not simulated again. Its bound is 25% on the pooled median and on each cell's median. Arc class medians, pin capacitance ratios and pad load limits are reported and not bound. CI runs K1 only at the typical corner, and this study is not part of CI. The runs went through a local pool of 6 workers, one ngspice thread each.

## 2. Medians per corner

The table gives the pooled median and the median of each cell, in percent.

| Corner              | Kit corner           | Entries | Pooled | sg13g2_IOPadIn | sg13g2_IOPadOut4mA | sg13g2_IOPadOut30mA | sg13g2_IOPadTriOut16mA | sg13g2_IOPadInOut30mA | Verdict |
|---------------------|----------------------|---------|--------|----------------|--------------------|---------------------|------------------------|-----------------------|---------|
| tt_1p20V_3p30V_25C  | typ_1p2V_3p3V_25C    | 1512    | 7.08   | 6.17           | 4.04               | 5.54                | 9.64                   | 8.35                  | pass    |
| tt_1p50V_3p30V_25C  | typ_1p5V_3p3V_25C    | 1512    | 6.94   | 5.67           | 3.71               | 5.40                | 9.15                   | 7.99                  | pass    |
| ss_1p08V_3p00V_125C | slow_1p08V_3p0V_125C | 1512    | 7.67   | 5.16           | 4.54               | 5.69                | 8.70                   | 8.59                  | pass    |
| ss_1p35V_3p00V_125C | slow_1p35V_3p0V_125C | 1512    | 6.79   | 5.33           | 3.73               | 4.83                | 8.76                   | 8.17                  | pass    |
| ff_1p32V_3p60V_m40C | fast_1p32V_3p6V_m40C | 1680    | 6.99   | 6.63           | 3.93               | 5.58                | 9.53                   | 7.56                  | pass    |
| ff_1p65V_3p60V_m40C | fast_1p65V_3p6V_m40C | 1680    | 7.01   | 6.08           | 3.94               | 5.57                | 9.39                   | 7.45                  | pass    |

Every corner met the bound on the pooled median and on each cell's median.

## 3. Worst medians

The table gives the largest median of each cell over the 6 corners, and the largest pooled median, with the corner where each occurs.

| Cell                   | Worst median | Corner              | Verdict |
|------------------------|--------------|---------------------|---------|
| sg13g2_IOPadIn         | 6.63         | ff_1p32V_3p60V_m40C | pass    |
| sg13g2_IOPadOut4mA     | 4.54         | ss_1p08V_3p00V_125C | pass    |
| sg13g2_IOPadOut30mA    | 5.69         | ss_1p08V_3p00V_125C | pass    |
| sg13g2_IOPadTriOut16mA | 9.64         | tt_1p20V_3p30V_25C  | pass    |
| sg13g2_IOPadInOut30mA  | 8.59         | ss_1p08V_3p00V_125C | pass    |
| pooled                 | 7.67         | ss_1p08V_3p00V_125C | pass    |

## 4. Arc classes per corner

Each table gives, for one corner, the median of each arc class and the count of its entries in each error bin, in percent. A class is one cell's arc and table kind, and the enable and disable arcs of the three-state pads are classes of their own. A class whose median is above 25% is marked, and a second table gives its cause. The kit spread is the largest change of the kit's values along slew or along load, over their median. A sign change lies between two neighbouring grid points of the measured values.

### 4.1 tt_1p20V_3p30V_25C

| Arc class                                                                | Median | Mark  | 0-2 | 2-5 | 5-10 | 10-15 | 15-20 | 20-25 | 25-35 | 35-50 | 50-75 | 75-100 | >100 |
|--------------------------------------------------------------------------|--------|-------|-----|-----|------|-------|-------|-------|-------|-------|-------|--------|------|
| sg13g2_IOPadIn pad to p2c cell_fall                                      | 1.49   |       | 24  | 18  | 0    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadIn pad to p2c cell_rise                                      | 67.68  | above | 0   | 1   | 6    | 3     | 0     | 2     | 2     | 5     | 3     | 2      | 18   |
| sg13g2_IOPadIn pad to p2c fall_transition                                | 6.66   |       | 0   | 0   | 42   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadIn pad to p2c rise_transition                                | 4.59   |       | 0   | 24  | 17   | 1     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p to pad cell_fall                               | 9.10   |       | 0   | 0   | 35   | 7     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p to pad cell_rise                               | 7.80   |       | 0   | 0   | 42   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p to pad fall_transition                         | 4.13   |       | 0   | 40  | 2    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p to pad rise_transition                         | 5.92   |       | 0   | 7   | 35   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_disable cell_fall        | 33.69  | above | 0   | 0   | 0    | 0     | 0     | 0     | 35    | 7     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_disable cell_rise        | 2.27   |       | 6   | 36  | 0    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_disable fall_transition  | 28.13  | above | 0   | 0   | 0    | 0     | 0     | 0     | 36    | 6     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_disable rise_transition  | 70.06  | above | 0   | 0   | 0    | 0     | 0     | 0     | 0     | 0     | 42    | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_enable cell_fall         | 11.67  |       | 0   | 0   | 0    | 42    | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_enable cell_rise         | 8.53   |       | 0   | 0   | 42   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_enable fall_transition   | 6.72   |       | 0   | 14  | 28   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_enable rise_transition   | 2.42   |       | 0   | 42  | 0    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad cell_fall                                 | 8.28   |       | 0   | 0   | 33   | 9     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad cell_rise                                 | 6.04   |       | 0   | 7   | 35   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad fall_transition                           | 2.96   |       | 0   | 42  | 0    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad rise_transition                           | 3.99   |       | 0   | 28  | 14   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad cell_fall                                  | 8.29   |       | 0   | 7   | 21   | 14    | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad cell_rise                                  | 5.71   |       | 0   | 18  | 20   | 4     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad fall_transition                            | 2.44   |       | 14  | 21  | 7    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad rise_transition                            | 2.38   |       | 14  | 21  | 7    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p to pad cell_fall                              | 10.67  |       | 0   | 0   | 15   | 27    | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p to pad cell_rise                              | 9.20   |       | 0   | 0   | 34   | 8     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p to pad fall_transition                        | 4.93   |       | 0   | 21  | 21   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p to pad rise_transition                        | 5.46   |       | 0   | 14  | 28   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_disable cell_fall       | 16.87  |       | 0   | 0   | 0    | 12    | 30    | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_disable cell_rise       | 6.13   |       | 0   | 0   | 42   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_disable fall_transition | 49.23  | above | 0   | 0   | 0    | 0     | 0     | 0     | 0     | 24    | 18    | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_disable rise_transition | 76.73  | above | 0   | 0   | 0    | 0     | 0     | 0     | 0     | 0     | 0     | 42     | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_enable cell_fall        | 13.94  |       | 0   | 0   | 0    | 41    | 1     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_enable cell_rise        | 10.34  |       | 0   | 0   | 14   | 28    | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_enable fall_transition  | 5.14   |       | 0   | 21  | 14   | 7     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_enable rise_transition  | 3.40   |       | 7   | 28  | 7    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |

The classes above 25% at tt_1p20V_3p30V_25C have the causes below.

| Arc class                                                                | Median | Kit spread slew (%) | Kit spread load (%) | Sign change along slew                                                                                              | Sign change along load                                                    | Cause                                                                                                                                            |
|--------------------------------------------------------------------------|--------|---------------------|---------------------|---------------------------------------------------------------------------------------------------------------------|---------------------------------------------------------------------------|--------------------------------------------------------------------------------------------------------------------------------------------------|
| sg13g2_IOPadIn pad to p2c cell_rise                                      | 67.68  | 0.00723             | 99.3                | between 0.48 and 0.6 ns at 0.024 pF, between 0.6 and 1.2 ns at 0.048 to 0.192 pF, between 1.2 and 2.4 ns at 0.24 pF | between 0.024 and 0.048 pF at 0.6 ns, between 0.192 and 0.24 pF at 1.2 ns | kit table near-constant along slew while measured values change sign                                                                             |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_disable cell_fall        | 33.69  | 17                  | 1.28                | none                                                                                                                | none                                                                      | measured values offset from the kit's by a near-constant +671 ps, so the kit's delay ends near the driver current's 48% point on a straight fall |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_disable fall_transition  | 28.13  | 17                  | 1.28                | none                                                                                                                | none                                                                      | kit transition table repeats its cell_fall table                                                                                                 |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_disable rise_transition  | 70.06  | 18.1                | 0.00379             | none                                                                                                                | none                                                                      | kit transition table repeats its cell_rise table                                                                                                 |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_disable fall_transition | 49.23  | 23.1                | 0.00368             | none                                                                                                                | none                                                                      | kit transition table repeats its cell_fall table                                                                                                 |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_disable rise_transition | 76.73  | 20.7                | 0.00435             | none                                                                                                                | none                                                                      | kit transition table repeats its cell_rise table                                                                                                 |

### 4.2 tt_1p50V_3p30V_25C

| Arc class                                                                | Median | Mark  | 0-2 | 2-5 | 5-10 | 10-15 | 15-20 | 20-25 | 25-35 | 35-50 | 50-75 | 75-100 | >100 |
|--------------------------------------------------------------------------|--------|-------|-----|-----|------|-------|-------|-------|-------|-------|-------|--------|------|
| sg13g2_IOPadIn pad to p2c cell_fall                                      | 2.27   |       | 18  | 24  | 0    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadIn pad to p2c cell_rise                                      | 72.18  | above | 0   | 0   | 6    | 3     | 1     | 2     | 2     | 4     | 3     | 2      | 19   |
| sg13g2_IOPadIn pad to p2c fall_transition                                | 6.57   |       | 0   | 4   | 38   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadIn pad to p2c rise_transition                                | 4.50   |       | 0   | 26  | 16   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p to pad cell_fall                               | 9.79   |       | 0   | 0   | 25   | 17    | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p to pad cell_rise                               | 7.20   |       | 0   | 0   | 42   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p to pad fall_transition                         | 3.77   |       | 5   | 33  | 4    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p to pad rise_transition                         | 5.86   |       | 0   | 7   | 35   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_disable cell_fall        | 41.41  | above | 0   | 0   | 0    | 0     | 0     | 0     | 0     | 42    | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_disable cell_rise        | 4.25   |       | 0   | 42  | 0    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_disable fall_transition  | 14.10  |       | 0   | 0   | 0    | 24    | 12    | 6     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_disable rise_transition  | 67.01  | above | 0   | 0   | 0    | 0     | 0     | 0     | 0     | 0     | 42    | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_enable cell_fall         | 13.97  |       | 0   | 0   | 0    | 33    | 9     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_enable cell_rise         | 7.94   |       | 0   | 0   | 42   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_enable fall_transition   | 6.46   |       | 0   | 14  | 28   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_enable rise_transition   | 2.21   |       | 0   | 42  | 0    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad cell_fall                                 | 8.16   |       | 0   | 0   | 29   | 13    | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad cell_rise                                 | 5.83   |       | 0   | 4   | 38   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad fall_transition                           | 2.75   |       | 4   | 38  | 0    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad rise_transition                           | 3.96   |       | 0   | 28  | 14   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad cell_fall                                  | 8.01   |       | 0   | 14  | 14   | 8     | 6     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad cell_rise                                  | 5.33   |       | 0   | 15  | 25   | 2     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad fall_transition                            | 2.43   |       | 14  | 21  | 7    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad rise_transition                            | 2.39   |       | 14  | 21  | 7    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p to pad cell_fall                              | 11.63  |       | 0   | 0   | 10   | 31    | 1     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p to pad cell_rise                              | 8.53   |       | 0   | 0   | 39   | 3     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p to pad fall_transition                        | 4.30   |       | 0   | 36  | 6    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p to pad rise_transition                        | 5.42   |       | 0   | 14  | 28   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_disable cell_fall       | 24.89  |       | 0   | 0   | 0    | 0     | 0     | 24    | 18    | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_disable cell_rise       | 4.86   |       | 0   | 24  | 18   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_disable fall_transition | 33.13  | above | 0   | 0   | 0    | 0     | 0     | 0     | 30    | 12    | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_disable rise_transition | 73.99  | above | 0   | 0   | 0    | 0     | 0     | 0     | 0     | 0     | 30    | 12     | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_enable cell_fall        | 16.70  |       | 0   | 0   | 0    | 13    | 29    | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_enable cell_rise        | 9.71   |       | 0   | 0   | 33   | 9     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_enable fall_transition  | 5.23   |       | 0   | 21  | 14   | 7     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_enable rise_transition  | 3.37   |       | 7   | 28  | 7    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |

The classes above 25% at tt_1p50V_3p30V_25C have the causes below.

| Arc class                                                                | Median | Kit spread slew (%) | Kit spread load (%) | Sign change along slew                                                          | Sign change along load               | Cause                                                                                                                                            |
|--------------------------------------------------------------------------|--------|---------------------|---------------------|---------------------------------------------------------------------------------|--------------------------------------|--------------------------------------------------------------------------------------------------------------------------------------------------|
| sg13g2_IOPadIn pad to p2c cell_rise                                      | 72.18  | 0.00807             | 87.9                | between 0.48 and 0.6 ns at 0.024 pF, between 0.6 and 1.2 ns at 0.048 to 0.24 pF | between 0.024 and 0.048 pF at 0.6 ns | kit table near-constant along slew while measured values change sign                                                                             |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_disable cell_fall        | 41.41  | 15.5                | 0.00313             | none                                                                            | none                                 | measured values offset from the kit's by a near-constant +681 ps, so the kit's delay ends near the driver current's 48% point on a straight fall |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_disable rise_transition  | 67.01  | 17.2                | 0.00415             | none                                                                            | none                                 | kit transition table repeats its cell_rise table                                                                                                 |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_disable fall_transition | 33.13  | 26.5                | 0.00493             | none                                                                            | none                                 | kit transition table repeats its cell_fall table                                                                                                 |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_disable rise_transition | 73.99  | 19.4                | 0.00485             | none                                                                            | none                                 | kit transition table repeats its cell_rise table                                                                                                 |

### 4.3 ss_1p08V_3p00V_125C

| Arc class                                                                | Median | Mark  | 0-2 | 2-5 | 5-10 | 10-15 | 15-20 | 20-25 | 25-35 | 35-50 | 50-75 | 75-100 | >100 |
|--------------------------------------------------------------------------|--------|-------|-----|-----|------|-------|-------|-------|-------|-------|-------|--------|------|
| sg13g2_IOPadIn pad to p2c cell_fall                                      | 2.01   |       | 21  | 20  | 1    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadIn pad to p2c cell_rise                                      | 23.77  |       | 0   | 6   | 8    | 4     | 1     | 2     | 2     | 3     | 2     | 1      | 13   |
| sg13g2_IOPadIn pad to p2c fall_transition                                | 5.93   |       | 0   | 7   | 35   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadIn pad to p2c rise_transition                                | 4.04   |       | 0   | 26  | 16   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p to pad cell_fall                               | 8.57   |       | 0   | 0   | 42   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p to pad cell_rise                               | 8.28   |       | 0   | 0   | 42   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p to pad fall_transition                         | 3.56   |       | 5   | 37  | 0    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p to pad rise_transition                         | 5.77   |       | 0   | 14  | 28   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_disable cell_fall        | 22.52  |       | 0   | 0   | 0    | 0     | 0     | 42    | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_disable cell_rise        | 1.12   |       | 42  | 0   | 0    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_disable fall_transition  | 40.38  | above | 0   | 0   | 0    | 0     | 0     | 0     | 0     | 42    | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_disable rise_transition  | 71.18  | above | 0   | 0   | 0    | 0     | 0     | 0     | 0     | 0     | 42    | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_enable cell_fall         | 9.83   |       | 0   | 0   | 29   | 13    | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_enable cell_rise         | 8.29   |       | 0   | 0   | 42   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_enable fall_transition   | 9.05   |       | 0   | 0   | 28   | 14    | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_enable rise_transition   | 5.49   |       | 0   | 14  | 28   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad cell_fall                                 | 8.09   |       | 0   | 0   | 35   | 7     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad cell_rise                                 | 6.82   |       | 0   | 2   | 39   | 1     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad fall_transition                           | 2.27   |       | 14  | 28  | 0    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad rise_transition                           | 3.15   |       | 0   | 35  | 7    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad cell_fall                                  | 8.58   |       | 0   | 7   | 21   | 14    | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad cell_rise                                  | 6.68   |       | 0   | 15  | 22   | 5     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad fall_transition                            | 2.20   |       | 21  | 14  | 7    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad rise_transition                            | 2.08   |       | 21  | 14  | 7    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p to pad cell_fall                              | 10.37  |       | 0   | 0   | 17   | 25    | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p to pad cell_rise                              | 9.72   |       | 0   | 0   | 25   | 17    | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p to pad fall_transition                        | 4.23   |       | 1   | 27  | 14   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p to pad rise_transition                        | 5.01   |       | 0   | 21  | 21   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_disable cell_fall       | 7.44   |       | 0   | 0   | 42   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_disable cell_rise       | 8.52   |       | 0   | 0   | 42   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_disable fall_transition | 60.60  | above | 0   | 0   | 0    | 0     | 0     | 0     | 0     | 0     | 42    | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_disable rise_transition | 77.62  | above | 0   | 0   | 0    | 0     | 0     | 0     | 0     | 0     | 0     | 42     | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_enable cell_fall        | 11.60  |       | 0   | 0   | 7    | 35    | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_enable cell_rise        | 10.09  |       | 0   | 0   | 19   | 23    | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_enable fall_transition  | 6.46   |       | 0   | 14  | 21   | 7     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_enable rise_transition  | 4.45   |       | 7   | 21  | 14   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |

The classes above 25% at ss_1p08V_3p00V_125C have the causes below.

| Arc class                                                                | Median | Kit spread slew (%) | Kit spread load (%) | Sign change along slew | Sign change along load | Cause                                            |
|--------------------------------------------------------------------------|--------|---------------------|---------------------|------------------------|------------------------|--------------------------------------------------|
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_disable fall_transition  | 40.38  | 12.8                | 0.19                | none                   | none                   | kit transition table repeats its cell_fall table |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_disable rise_transition  | 71.18  | 14.3                | 0.00221             | none                   | none                   | kit transition table repeats its cell_rise table |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_disable fall_transition | 60.60  | 16.6                | 0.00191             | none                   | none                   | kit transition table repeats its cell_fall table |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_disable rise_transition | 77.62  | 15.2                | 0.00245             | none                   | none                   | kit transition table repeats its cell_rise table |

### 4.4 ss_1p35V_3p00V_125C

| Arc class                                                                | Median | Mark  | 0-2 | 2-5 | 5-10 | 10-15 | 15-20 | 20-25 | 25-35 | 35-50 | 50-75 | 75-100 | >100 |
|--------------------------------------------------------------------------|--------|-------|-----|-----|------|-------|-------|-------|-------|-------|-------|--------|------|
| sg13g2_IOPadIn pad to p2c cell_fall                                      | 2.74   |       | 17  | 24  | 1    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadIn pad to p2c cell_rise                                      | 24.77  |       | 0   | 4   | 9    | 3     | 3     | 2     | 2     | 2     | 2     | 1      | 14   |
| sg13g2_IOPadIn pad to p2c fall_transition                                | 5.72   |       | 0   | 0   | 42   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadIn pad to p2c rise_transition                                | 4.41   |       | 0   | 26  | 16   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p to pad cell_fall                               | 9.25   |       | 0   | 0   | 34   | 8     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p to pad cell_rise                               | 7.00   |       | 0   | 0   | 42   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p to pad fall_transition                         | 2.91   |       | 6   | 36  | 0    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p to pad rise_transition                         | 5.66   |       | 0   | 14  | 28   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_disable cell_fall        | 34.34  | above | 0   | 0   | 0    | 0     | 0     | 0     | 30    | 12    | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_disable cell_rise        | 2.04   |       | 12  | 30  | 0    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_disable fall_transition  | 18.20  |       | 0   | 0   | 0    | 0     | 25    | 11    | 6     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_disable rise_transition  | 64.32  | above | 0   | 0   | 0    | 0     | 0     | 0     | 0     | 0     | 42    | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_enable cell_fall         | 11.75  |       | 0   | 0   | 0    | 42    | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_enable cell_rise         | 6.95   |       | 0   | 0   | 42   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_enable fall_transition   | 9.10   |       | 0   | 3   | 25   | 14    | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_enable rise_transition   | 5.36   |       | 0   | 14  | 28   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad cell_fall                                 | 7.88   |       | 0   | 0   | 35   | 7     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad cell_rise                                 | 5.72   |       | 0   | 10  | 32   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad fall_transition                           | 1.88   |       | 22  | 20  | 0    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad rise_transition                           | 3.22   |       | 0   | 35  | 7    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad cell_fall                                  | 8.17   |       | 0   | 12  | 16   | 8     | 6     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad cell_rise                                  | 5.33   |       | 0   | 16  | 25   | 1     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad fall_transition                            | 2.21   |       | 21  | 14  | 7    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad rise_transition                            | 2.10   |       | 21  | 14  | 7    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p to pad cell_fall                              | 11.19  |       | 0   | 0   | 14   | 28    | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p to pad cell_rise                              | 8.28   |       | 0   | 0   | 42   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p to pad fall_transition                        | 3.76   |       | 6   | 34  | 2    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p to pad rise_transition                        | 4.92   |       | 0   | 21  | 21   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_disable cell_fall       | 17.43  |       | 0   | 0   | 0    | 0     | 42    | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_disable cell_rise       | 6.38   |       | 0   | 0   | 42   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_disable fall_transition | 37.88  | above | 0   | 0   | 0    | 0     | 0     | 0     | 6     | 36    | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_disable rise_transition | 71.53  | above | 0   | 0   | 0    | 0     | 0     | 0     | 0     | 0     | 42    | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_enable cell_fall        | 13.80  |       | 0   | 0   | 7    | 21    | 14    | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_enable cell_rise        | 8.68   |       | 0   | 0   | 42   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_enable fall_transition  | 6.50   |       | 0   | 14  | 21   | 7     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_enable rise_transition  | 4.50   |       | 7   | 21  | 14   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |

The classes above 25% at ss_1p35V_3p00V_125C have the causes below.

| Arc class                                                                | Median | Kit spread slew (%) | Kit spread load (%) | Sign change along slew | Sign change along load | Cause                                                                                                                                            |
|--------------------------------------------------------------------------|--------|---------------------|---------------------|------------------------|------------------------|--------------------------------------------------------------------------------------------------------------------------------------------------|
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_disable cell_fall        | 34.34  | 13.9                | 0.804               | none                   | none                   | measured values offset from the kit's by a near-constant +873 ps, so the kit's delay ends near the driver current's 44% point on a straight fall |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_disable rise_transition  | 64.32  | 12.9                | 0.00272             | none                   | none                   | kit transition table repeats its cell_rise table                                                                                                 |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_disable fall_transition | 37.88  | 20.6                | 0.00311             | none                   | none                   | kit transition table repeats its cell_fall table                                                                                                 |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_disable rise_transition | 71.53  | 15.2                | 0.00313             | none                   | none                   | kit transition table repeats its cell_rise table                                                                                                 |

### 4.5 ff_1p32V_3p60V_m40C

| Arc class                                                                | Median | Mark  | 0-2 | 2-5 | 5-10 | 10-15 | 15-20 | 20-25 | 25-35 | 35-50 | 50-75 | 75-100 | >100 |
|--------------------------------------------------------------------------|--------|-------|-----|-----|------|-------|-------|-------|-------|-------|-------|--------|------|
| sg13g2_IOPadIn pad to p2c cell_fall                                      | 1.97   |       | 21  | 21  | 0    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadIn pad to p2c cell_rise                                      | 148.05 | above | 0   | 0   | 4    | 2     | 1     | 1     | 2     | 1     | 3     | 4      | 24   |
| sg13g2_IOPadIn pad to p2c fall_transition                                | 6.92   |       | 0   | 0   | 42   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadIn pad to p2c rise_transition                                | 5.34   |       | 0   | 18  | 22   | 2     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p to pad cell_fall                               | 9.80   |       | 0   | 0   | 23   | 19    | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p to pad cell_rise                               | 7.76   |       | 0   | 0   | 42   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p to pad fall_transition                         | 5.04   |       | 0   | 19  | 23   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p to pad rise_transition                         | 5.86   |       | 0   | 0   | 42   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_disable cell_fall        | 40.51  | above | 0   | 0   | 0    | 0     | 0     | 0     | 0     | 42    | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_disable cell_rise        | 4.77   |       | 0   | 36  | 6    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_disable fall_transition  | 24.40  |       | 0   | 0   | 0    | 0     | 6     | 18    | 18    | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_disable rise_transition  | 71.22  | above | 0   | 0   | 0    | 0     | 0     | 0     | 0     | 0     | 42    | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_enable cell_fall         | 13.21  |       | 0   | 0   | 0    | 42    | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_enable cell_rise         | 8.09   |       | 0   | 0   | 42   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_enable fall_transition   | 5.99   |       | 0   | 14  | 28   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_enable rise_transition   | 3.01   |       | 0   | 35  | 7    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA pad to p2c cell_fall                               | 0.70   |       | 24  | 18  | 0    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA pad to p2c cell_rise                               | 147.88 | above | 0   | 0   | 4    | 2     | 1     | 1     | 2     | 1     | 3     | 4      | 24   |
| sg13g2_IOPadInOut30mA pad to p2c fall_transition                         | 6.29   |       | 0   | 1   | 41   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA pad to p2c rise_transition                         | 5.34   |       | 0   | 19  | 21   | 2     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad cell_fall                                 | 8.54   |       | 0   | 0   | 28   | 14    | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad cell_rise                                 | 6.01   |       | 0   | 6   | 36   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad fall_transition                           | 3.67   |       | 0   | 36  | 6    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad rise_transition                           | 4.83   |       | 0   | 21  | 21   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad cell_fall                                  | 8.00   |       | 0   | 10  | 18   | 13    | 1     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad cell_rise                                  | 5.60   |       | 0   | 17  | 22   | 3     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad fall_transition                            | 2.68   |       | 14  | 21  | 7    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad rise_transition                            | 2.76   |       | 14  | 21  | 7    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p to pad cell_fall                              | 11.37  |       | 0   | 0   | 11   | 31    | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p to pad cell_rise                              | 9.17   |       | 0   | 0   | 34   | 8     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p to pad fall_transition                        | 5.32   |       | 0   | 19  | 22   | 1     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p to pad rise_transition                        | 5.98   |       | 0   | 14  | 28   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_disable cell_fall       | 23.89  |       | 0   | 0   | 0    | 0     | 6     | 24    | 12    | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_disable cell_rise       | 4.70   |       | 0   | 42  | 0    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_disable fall_transition | 43.30  | above | 0   | 0   | 0    | 0     | 0     | 0     | 0     | 36    | 6     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_disable rise_transition | 78.15  | above | 0   | 0   | 0    | 0     | 0     | 0     | 0     | 0     | 0     | 42     | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_enable cell_fall        | 15.70  |       | 0   | 0   | 0    | 14    | 28    | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_enable cell_rise        | 9.89   |       | 0   | 0   | 27   | 15    | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_enable fall_transition  | 5.02   |       | 0   | 21  | 14   | 7     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_enable rise_transition  | 4.00   |       | 0   | 34  | 8    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |

The classes above 25% at ff_1p32V_3p60V_m40C have the causes below.

| Arc class                                                                | Median | Kit spread slew (%) | Kit spread load (%) | Sign change along slew                                                                                                                  | Sign change along load                                                      | Cause                                                                                                                                            |
|--------------------------------------------------------------------------|--------|---------------------|---------------------|-----------------------------------------------------------------------------------------------------------------------------------------|-----------------------------------------------------------------------------|--------------------------------------------------------------------------------------------------------------------------------------------------|
| sg13g2_IOPadIn pad to p2c cell_rise                                      | 148.05 | 0.0115              | 100                 | between 0.24 and 0.48 ns at 0.024 to 0.048 pF, between 0.48 and 0.6 ns at 0.096 to 0.144 pF, between 0.6 and 1.2 ns at 0.192 to 0.24 pF | between 0.048 and 0.096 pF at 0.48 ns, between 0.144 and 0.192 pF at 0.6 ns | kit table near-constant along slew while measured values change sign                                                                             |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_disable cell_fall        | 40.51  | 19.7                | 1.39                | none                                                                                                                                    | none                                                                        | measured values offset from the kit's by a near-constant +552 ps, so the kit's delay ends near the driver current's 53% point on a straight fall |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_disable rise_transition  | 71.22  | 19.3                | 0.00487             | none                                                                                                                                    | none                                                                        | kit transition table repeats its cell_rise table                                                                                                 |
| sg13g2_IOPadInOut30mA pad to p2c cell_rise                               | 147.88 | 0.0114              | 100                 | between 0.24 and 0.48 ns at 0.024 to 0.048 pF, between 0.48 and 0.6 ns at 0.096 to 0.144 pF, between 0.6 and 1.2 ns at 0.192 to 0.24 pF | between 0.048 and 0.096 pF at 0.48 ns, between 0.144 and 0.192 pF at 0.6 ns | kit table near-constant along slew while measured values change sign                                                                             |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_disable fall_transition | 43.30  | 28.3                | 0.00485             | none                                                                                                                                    | none                                                                        | kit transition table repeats its cell_fall table                                                                                                 |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_disable rise_transition | 78.15  | 22.6                | 0.000624            | none                                                                                                                                    | none                                                                        | kit transition table repeats its cell_rise table                                                                                                 |

### 4.6 ff_1p65V_3p60V_m40C

| Arc class                                                                | Median | Mark  | 0-2 | 2-5 | 5-10 | 10-15 | 15-20 | 20-25 | 25-35 | 35-50 | 50-75 | 75-100 | >100 |
|--------------------------------------------------------------------------|--------|-------|-----|-----|------|-------|-------|-------|-------|-------|-------|--------|------|
| sg13g2_IOPadIn pad to p2c cell_fall                                      | 1.52   |       | 24  | 18  | 0    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadIn pad to p2c cell_rise                                      | 153.60 | above | 0   | 0   | 4    | 2     | 0     | 1     | 3     | 1     | 3     | 2      | 26   |
| sg13g2_IOPadIn pad to p2c fall_transition                                | 7.20   |       | 0   | 5   | 37   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadIn pad to p2c rise_transition                                | 5.09   |       | 0   | 19  | 22   | 1     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p to pad cell_fall                               | 10.24  |       | 0   | 0   | 18   | 24    | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p to pad cell_rise                               | 7.56   |       | 0   | 0   | 40   | 2     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p to pad fall_transition                         | 4.78   |       | 0   | 27  | 15   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p to pad rise_transition                         | 5.77   |       | 0   | 0   | 42   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_disable cell_fall        | 46.32  | above | 0   | 0   | 0    | 0     | 0     | 0     | 0     | 42    | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_disable cell_rise        | 5.83   |       | 0   | 6   | 36   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_disable fall_transition  | 15.19  |       | 0   | 0   | 0    | 18    | 12    | 6     | 6     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_disable rise_transition  | 69.62  | above | 0   | 0   | 0    | 0     | 0     | 0     | 0     | 0     | 42    | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_enable cell_fall         | 14.80  |       | 0   | 0   | 0    | 22    | 19    | 1     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_enable cell_rise         | 7.80   |       | 0   | 0   | 42   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_enable fall_transition   | 6.51   |       | 0   | 14  | 21   | 7     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_enable rise_transition   | 2.99   |       | 0   | 35  | 7    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA pad to p2c cell_fall                               | 1.66   |       | 28  | 14  | 0    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA pad to p2c cell_rise                               | 153.51 | above | 0   | 0   | 4    | 2     | 0     | 1     | 3     | 1     | 3     | 2      | 26   |
| sg13g2_IOPadInOut30mA pad to p2c fall_transition                         | 6.48   |       | 0   | 6   | 36   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadInOut30mA pad to p2c rise_transition                         | 4.92   |       | 0   | 23  | 18   | 1     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad cell_fall                                 | 8.32   |       | 0   | 0   | 29   | 13    | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad cell_rise                                 | 6.23   |       | 0   | 0   | 42   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad fall_transition                           | 3.50   |       | 0   | 41  | 1    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad rise_transition                           | 4.91   |       | 0   | 21  | 21   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad cell_fall                                  | 7.66   |       | 0   | 14  | 14   | 9     | 5     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad cell_rise                                  | 5.86   |       | 0   | 14  | 24   | 4     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad fall_transition                            | 2.67   |       | 14  | 21  | 7    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad rise_transition                            | 2.76   |       | 14  | 21  | 7    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p to pad cell_fall                              | 11.99  |       | 0   | 0   | 9    | 30    | 3     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p to pad cell_rise                              | 8.89   |       | 0   | 0   | 32   | 10    | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p to pad fall_transition                        | 5.06   |       | 0   | 19  | 22   | 1     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p to pad rise_transition                        | 6.07   |       | 0   | 14  | 28   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_disable cell_fall       | 30.53  | above | 0   | 0   | 0    | 0     | 0     | 6     | 36    | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_disable cell_rise       | 3.77   |       | 0   | 42  | 0    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_disable fall_transition | 32.22  | above | 0   | 0   | 0    | 0     | 0     | 0     | 24    | 18    | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_disable rise_transition | 76.72  | above | 0   | 0   | 0    | 0     | 0     | 0     | 0     | 0     | 0     | 42     | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_enable cell_fall        | 18.06  |       | 0   | 0   | 0    | 5     | 32    | 5     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_enable cell_rise        | 9.61   |       | 0   | 0   | 33   | 9     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_enable fall_transition  | 4.98   |       | 0   | 21  | 14   | 7     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_enable rise_transition  | 4.09   |       | 0   | 35  | 7    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |

The classes above 25% at ff_1p65V_3p60V_m40C have the causes below.

| Arc class                                                                | Median | Kit spread slew (%) | Kit spread load (%) | Sign change along slew                                                                                                         | Sign change along load                                                     | Cause                                                                                                                                            |
|--------------------------------------------------------------------------|--------|---------------------|---------------------|--------------------------------------------------------------------------------------------------------------------------------|----------------------------------------------------------------------------|--------------------------------------------------------------------------------------------------------------------------------------------------|
| sg13g2_IOPadIn pad to p2c cell_rise                                      | 153.60 | 0.0122              | 88.6                | between 0.24 and 0.48 ns at 0.024 to 0.096 pF, between 0.48 and 0.6 ns at 0.144 to 0.192 pF, between 0.6 and 1.2 ns at 0.24 pF | between 0.096 and 0.144 pF at 0.48 ns, between 0.192 and 0.24 pF at 0.6 ns | kit table near-constant along slew while measured values change sign                                                                             |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_disable cell_fall        | 46.32  | 19.3                | 0.00436             | none                                                                                                                           | none                                                                       | measured values offset from the kit's by a near-constant +558 ps, so the kit's delay ends near the driver current's 54% point on a straight fall |
| sg13g2_IOPadInOut30mA c2p_en to pad three_state_disable rise_transition  | 69.62  | 19                  | 0.00493             | none                                                                                                                           | none                                                                       | kit transition table repeats its cell_rise table                                                                                                 |
| sg13g2_IOPadInOut30mA pad to p2c cell_rise                               | 153.51 | 0.0121              | 88.6                | between 0.24 and 0.48 ns at 0.024 to 0.096 pF, between 0.48 and 0.6 ns at 0.144 to 0.192 pF, between 0.6 and 1.2 ns at 0.24 pF | between 0.096 and 0.144 pF at 0.48 ns, between 0.192 and 0.24 pF at 0.6 ns | kit table near-constant along slew while measured values change sign                                                                             |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_disable cell_fall       | 30.53  | 29.3                | 0.000689            | none                                                                                                                           | none                                                                       | measured values offset from the kit's by a near-constant +239 ps, so the kit's delay ends near the driver current's 46% point on a straight fall |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_disable fall_transition | 32.22  | 29.3                | 0.000689            | none                                                                                                                           | none                                                                       | kit transition table repeats its cell_fall table                                                                                                 |
| sg13g2_IOPadTriOut16mA c2p_en to pad three_state_disable rise_transition | 76.72  | 22.4                | 0.000658            | none                                                                                                                           | none                                                                       | kit transition table repeats its cell_rise table                                                                                                 |

## 5. Pin capacitance per corner

Each table gives, for one corner, the measured capacitance of each pin beside the kit's and their ratio, rise and fall apart. A ratio above 1.25 or below 0.8 is marked with its cause.

### 5.1 tt_1p20V_3p30V_25C

| Cell                   | Pin    | Edge | Ours (pF) | Kit (pF) | Ratio  | Mark   | Cause                 |
|------------------------|--------|------|-----------|----------|--------|--------|-----------------------|
| sg13g2_IOPadIn         | pad    | rise | 0.11148   | 0.22268  | 0.5006 | beyond | unknown, not measured |
| sg13g2_IOPadIn         | pad    | fall | 0.11149   | 0.21863  | 0.5100 | beyond | unknown, not measured |
| sg13g2_IOPadOut4mA     | c2p    | rise | 0.04008   | 0.03806  | 1.0530 |        |                       |
| sg13g2_IOPadOut4mA     | c2p    | fall | 0.03993   | 0.04037  | 0.9892 |        |                       |
| sg13g2_IOPadOut30mA    | c2p    | rise | 0.04008   | 0.03807  | 1.0529 |        |                       |
| sg13g2_IOPadOut30mA    | c2p    | fall | 0.03993   | 0.04037  | 0.9891 |        |                       |
| sg13g2_IOPadTriOut16mA | c2p    | rise | 0.03336   | 0.02751  | 1.2128 |        |                       |
| sg13g2_IOPadTriOut16mA | c2p    | fall | 0.03317   | 0.02736  | 1.2123 |        |                       |
| sg13g2_IOPadTriOut16mA | c2p_en | rise | 0.02643   | 0.02663  | 0.9925 |        |                       |
| sg13g2_IOPadTriOut16mA | c2p_en | fall | 0.02759   | 0.02525  | 1.0924 |        |                       |
| sg13g2_IOPadTriOut16mA | pad    | rise | 0.15976   | 0.24299  | 0.6575 | beyond | unknown, not measured |
| sg13g2_IOPadTriOut16mA | pad    | fall | 0.15974   | 0.23913  | 0.6680 | beyond | unknown, not measured |
| sg13g2_IOPadInOut30mA  | c2p    | rise | 0.03336   | 0.02768  | 1.2051 |        |                       |
| sg13g2_IOPadInOut30mA  | c2p    | fall | 0.03317   | 0.02748  | 1.2073 |        |                       |
| sg13g2_IOPadInOut30mA  | c2p_en | rise | 0.02643   | 0.02609  | 1.0131 |        |                       |
| sg13g2_IOPadInOut30mA  | c2p_en | fall | 0.02759   | 0.02446  | 1.1277 |        |                       |
| sg13g2_IOPadInOut30mA  | pad    | rise | 0.23603   | 0.35065  | 0.6731 | beyond | unknown, not measured |
| sg13g2_IOPadInOut30mA  | pad    | fall | 0.23604   | 0.35782  | 0.6597 | beyond | unknown, not measured |

### 5.2 tt_1p50V_3p30V_25C

| Cell                   | Pin    | Edge | Ours (pF) | Kit (pF) | Ratio  | Mark   | Cause                 |
|------------------------|--------|------|-----------|----------|--------|--------|-----------------------|
| sg13g2_IOPadIn         | pad    | rise | 0.11163   | 0.22371  | 0.4990 | beyond | unknown, not measured |
| sg13g2_IOPadIn         | pad    | fall | 0.11164   | 0.21779  | 0.5126 | beyond | unknown, not measured |
| sg13g2_IOPadOut4mA     | c2p    | rise | 0.04099   | 0.04007  | 1.0230 |        |                       |
| sg13g2_IOPadOut4mA     | c2p    | fall | 0.04039   | 0.04226  | 0.9558 |        |                       |
| sg13g2_IOPadOut30mA    | c2p    | rise | 0.04099   | 0.04005  | 1.0234 |        |                       |
| sg13g2_IOPadOut30mA    | c2p    | fall | 0.04039   | 0.04225  | 0.9560 |        |                       |
| sg13g2_IOPadTriOut16mA | c2p    | rise | 0.03428   | 0.02926  | 1.1717 |        |                       |
| sg13g2_IOPadTriOut16mA | c2p    | fall | 0.03395   | 0.02876  | 1.1805 |        |                       |
| sg13g2_IOPadTriOut16mA | c2p_en | rise | 0.02707   | 0.02829  | 0.9567 |        |                       |
| sg13g2_IOPadTriOut16mA | c2p_en | fall | 0.02794   | 0.02616  | 1.0680 |        |                       |
| sg13g2_IOPadTriOut16mA | pad    | rise | 0.15976   | 0.24299  | 0.6575 | beyond | unknown, not measured |
| sg13g2_IOPadTriOut16mA | pad    | fall | 0.15974   | 0.23913  | 0.6680 | beyond | unknown, not measured |
| sg13g2_IOPadInOut30mA  | c2p    | rise | 0.03428   | 0.02953  | 1.1610 |        |                       |
| sg13g2_IOPadInOut30mA  | c2p    | fall | 0.03395   | 0.02909  | 1.1669 |        |                       |
| sg13g2_IOPadInOut30mA  | c2p_en | rise | 0.02707   | 0.02763  | 0.9797 |        |                       |
| sg13g2_IOPadInOut30mA  | c2p_en | fall | 0.02794   | 0.02531  | 1.1039 |        |                       |
| sg13g2_IOPadInOut30mA  | pad    | rise | 0.23618   | 0.35160  | 0.6717 | beyond | unknown, not measured |
| sg13g2_IOPadInOut30mA  | pad    | fall | 0.23619   | 0.35696  | 0.6617 | beyond | unknown, not measured |

### 5.3 ss_1p08V_3p00V_125C

| Cell                   | Pin    | Edge | Ours (pF) | Kit (pF) | Ratio  | Mark   | Cause                 |
|------------------------|--------|------|-----------|----------|--------|--------|-----------------------|
| sg13g2_IOPadIn         | pad    | rise | 0.11552   | 0.22335  | 0.5172 | beyond | unknown, not measured |
| sg13g2_IOPadIn         | pad    | fall | 0.11553   | 0.21853  | 0.5287 | beyond | unknown, not measured |
| sg13g2_IOPadOut4mA     | c2p    | rise | 0.03814   | 0.03652  | 1.0443 |        |                       |
| sg13g2_IOPadOut4mA     | c2p    | fall | 0.03810   | 0.03771  | 1.0105 |        |                       |
| sg13g2_IOPadOut30mA    | c2p    | rise | 0.03814   | 0.03652  | 1.0444 |        |                       |
| sg13g2_IOPadOut30mA    | c2p    | fall | 0.03810   | 0.03771  | 1.0104 |        |                       |
| sg13g2_IOPadTriOut16mA | c2p    | rise | 0.03158   | 0.02546  | 1.2402 |        |                       |
| sg13g2_IOPadTriOut16mA | c2p    | fall | 0.03142   | 0.02532  | 1.2408 |        |                       |
| sg13g2_IOPadTriOut16mA | c2p_en | rise | 0.02528   | 0.02510  | 1.0073 |        |                       |
| sg13g2_IOPadTriOut16mA | c2p_en | fall | 0.02624   | 0.02380  | 1.1025 |        |                       |
| sg13g2_IOPadTriOut16mA | pad    | rise | 0.16839   | 0.25050  | 0.6722 | beyond | unknown, not measured |
| sg13g2_IOPadTriOut16mA | pad    | fall | 0.16837   | 0.24703  | 0.6816 | beyond | unknown, not measured |
| sg13g2_IOPadInOut30mA  | c2p    | rise | 0.03157   | 0.02532  | 1.2469 |        |                       |
| sg13g2_IOPadInOut30mA  | c2p    | fall | 0.03142   | 0.02508  | 1.2525 | beyond | unknown, not measured |
| sg13g2_IOPadInOut30mA  | c2p_en | rise | 0.02528   | 0.02464  | 1.0260 |        |                       |
| sg13g2_IOPadInOut30mA  | c2p_en | fall | 0.02624   | 0.02308  | 1.1370 |        |                       |
| sg13g2_IOPadInOut30mA  | pad    | rise | 0.24775   | 0.36150  | 0.6853 | beyond | unknown, not measured |
| sg13g2_IOPadInOut30mA  | pad    | fall | 0.24775   | 0.37114  | 0.6675 | beyond | unknown, not measured |

### 5.4 ss_1p35V_3p00V_125C

| Cell                   | Pin    | Edge | Ours (pF) | Kit (pF) | Ratio  | Mark   | Cause                 |
|------------------------|--------|------|-----------|----------|--------|--------|-----------------------|
| sg13g2_IOPadIn         | pad    | rise | 0.11568   | 0.22422  | 0.5159 | beyond | unknown, not measured |
| sg13g2_IOPadIn         | pad    | fall | 0.11568   | 0.21783  | 0.5311 | beyond | unknown, not measured |
| sg13g2_IOPadOut4mA     | c2p    | rise | 0.03862   | 0.03819  | 1.0113 |        |                       |
| sg13g2_IOPadOut4mA     | c2p    | fall | 0.03847   | 0.03981  | 0.9663 |        |                       |
| sg13g2_IOPadOut30mA    | c2p    | rise | 0.03862   | 0.03819  | 1.0111 |        |                       |
| sg13g2_IOPadOut30mA    | c2p    | fall | 0.03847   | 0.03980  | 0.9664 |        |                       |
| sg13g2_IOPadTriOut16mA | c2p    | rise | 0.03260   | 0.02699  | 1.2078 |        |                       |
| sg13g2_IOPadTriOut16mA | c2p    | fall | 0.03235   | 0.02662  | 1.2151 |        |                       |
| sg13g2_IOPadTriOut16mA | c2p_en | rise | 0.02566   | 0.02656  | 0.9660 |        |                       |
| sg13g2_IOPadTriOut16mA | c2p_en | fall | 0.02675   | 0.02478  | 1.0796 |        |                       |
| sg13g2_IOPadTriOut16mA | pad    | rise | 0.16840   | 0.25050  | 0.6722 | beyond | unknown, not measured |
| sg13g2_IOPadTriOut16mA | pad    | fall | 0.16837   | 0.24703  | 0.6816 | beyond | unknown, not measured |
| sg13g2_IOPadInOut30mA  | c2p    | rise | 0.03260   | 0.02688  | 1.2130 |        |                       |
| sg13g2_IOPadInOut30mA  | c2p    | fall | 0.03235   | 0.02638  | 1.2261 |        |                       |
| sg13g2_IOPadInOut30mA  | c2p_en | rise | 0.02566   | 0.02600  | 0.9870 |        |                       |
| sg13g2_IOPadInOut30mA  | c2p_en | fall | 0.02675   | 0.02399  | 1.1148 |        |                       |
| sg13g2_IOPadInOut30mA  | pad    | rise | 0.24790   | 0.36235  | 0.6842 | beyond | unknown, not measured |
| sg13g2_IOPadInOut30mA  | pad    | fall | 0.24790   | 0.37043  | 0.6692 | beyond | unknown, not measured |

### 5.5 ff_1p32V_3p60V_m40C

| Cell                   | Pin    | Edge | Ours (pF) | Kit (pF) | Ratio  | Mark   | Cause                 |
|------------------------|--------|------|-----------|----------|--------|--------|-----------------------|
| sg13g2_IOPadIn         | pad    | rise | 0.10755   | 0.22253  | 0.4833 | beyond | unknown, not measured |
| sg13g2_IOPadIn         | pad    | fall | 0.10758   | 0.21857  | 0.4922 | beyond | unknown, not measured |
| sg13g2_IOPadOut4mA     | c2p    | rise | 0.04275   | 0.04012  | 1.0655 |        |                       |
| sg13g2_IOPadOut4mA     | c2p    | fall | 0.04224   | 0.04351  | 0.9710 |        |                       |
| sg13g2_IOPadOut30mA    | c2p    | rise | 0.04275   | 0.04014  | 1.0649 |        |                       |
| sg13g2_IOPadOut30mA    | c2p    | fall | 0.04224   | 0.04351  | 0.9709 |        |                       |
| sg13g2_IOPadTriOut16mA | c2p    | rise | 0.03529   | 0.02980  | 1.1842 |        |                       |
| sg13g2_IOPadTriOut16mA | c2p    | fall | 0.03504   | 0.02963  | 1.1827 |        |                       |
| sg13g2_IOPadTriOut16mA | c2p_en | rise | 0.02799   | 0.02839  | 0.9859 |        |                       |
| sg13g2_IOPadTriOut16mA | c2p_en | fall | 0.02890   | 0.02693  | 1.0729 |        |                       |
| sg13g2_IOPadTriOut16mA | pad    | rise | 0.15203   | 0.23687  | 0.6418 | beyond | unknown, not measured |
| sg13g2_IOPadTriOut16mA | pad    | fall | 0.15202   | 0.23250  | 0.6538 | beyond | unknown, not measured |
| sg13g2_IOPadInOut30mA  | c2p    | rise | 0.03529   | 0.03007  | 1.1738 |        |                       |
| sg13g2_IOPadInOut30mA  | c2p    | fall | 0.03504   | 0.02991  | 1.1715 |        |                       |
| sg13g2_IOPadInOut30mA  | c2p_en | rise | 0.02799   | 0.02776  | 1.0083 |        |                       |
| sg13g2_IOPadInOut30mA  | c2p_en | fall | 0.02890   | 0.02606  | 1.1088 |        |                       |
| sg13g2_IOPadInOut30mA  | pad    | rise | 0.22625   | 0.34220  | 0.6611 | beyond | unknown, not measured |
| sg13g2_IOPadInOut30mA  | pad    | fall | 0.22626   | 0.34741  | 0.6513 | beyond | unknown, not measured |

### 5.6 ff_1p65V_3p60V_m40C

| Cell                   | Pin    | Edge | Ours (pF) | Kit (pF) | Ratio  | Mark   | Cause                 |
|------------------------|--------|------|-----------|----------|--------|--------|-----------------------|
| sg13g2_IOPadIn         | pad    | rise | 0.10771   | 0.22373  | 0.4814 | beyond | unknown, not measured |
| sg13g2_IOPadIn         | pad    | fall | 0.10772   | 0.21760  | 0.4951 | beyond | unknown, not measured |
| sg13g2_IOPadOut4mA     | c2p    | rise | 0.04324   | 0.04227  | 1.0230 |        |                       |
| sg13g2_IOPadOut4mA     | c2p    | fall | 0.04264   | 0.04506  | 0.9462 |        |                       |
| sg13g2_IOPadOut30mA    | c2p    | rise | 0.04323   | 0.04229  | 1.0222 |        |                       |
| sg13g2_IOPadOut30mA    | c2p    | fall | 0.04263   | 0.04508  | 0.9458 |        |                       |
| sg13g2_IOPadTriOut16mA | c2p    | rise | 0.03619   | 0.03148  | 1.1499 |        |                       |
| sg13g2_IOPadTriOut16mA | c2p    | fall | 0.03559   | 0.03080  | 1.1555 |        |                       |
| sg13g2_IOPadTriOut16mA | c2p_en | rise | 0.02837   | 0.03004  | 0.9443 |        |                       |
| sg13g2_IOPadTriOut16mA | c2p_en | fall | 0.02901   | 0.02775  | 1.0457 |        |                       |
| sg13g2_IOPadTriOut16mA | pad    | rise | 0.15203   | 0.23687  | 0.6418 | beyond | unknown, not measured |
| sg13g2_IOPadTriOut16mA | pad    | fall | 0.15202   | 0.23250  | 0.6538 | beyond | unknown, not measured |
| sg13g2_IOPadInOut30mA  | c2p    | rise | 0.03619   | 0.03175  | 1.1401 |        |                       |
| sg13g2_IOPadInOut30mA  | c2p    | fall | 0.03559   | 0.03125  | 1.1388 |        |                       |
| sg13g2_IOPadInOut30mA  | c2p_en | rise | 0.02837   | 0.02933  | 0.9672 |        |                       |
| sg13g2_IOPadInOut30mA  | c2p_en | fall | 0.02901   | 0.02682  | 1.0820 |        |                       |
| sg13g2_IOPadInOut30mA  | pad    | rise | 0.22640   | 0.34352  | 0.6591 | beyond | unknown, not measured |
| sg13g2_IOPadInOut30mA  | pad    | fall | 0.22641   | 0.34640  | 0.6536 | beyond | unknown, not measured |

## 6. Pad load limits

The table gives each output pad pin's max_capacitance, where its slowest transition reaches 1.2 ns, beside the kit's and their ratio.

| Corner              | Cell                   | Pin | Ours (pF) | Kit (pF) | Ratio  |
|---------------------|------------------------|-----|-----------|----------|--------|
| tt_1p20V_3p30V_25C  | sg13g2_IOPadOut4mA     | pad | 1.18822   | 1.11146  | 1.0691 |
| tt_1p20V_3p30V_25C  | sg13g2_IOPadOut30mA    | pad | 5.12275   | 4.53171  | 1.1304 |
| tt_1p20V_3p30V_25C  | sg13g2_IOPadTriOut16mA | pad | 4.46630   | 4.21412  | 1.0598 |
| tt_1p20V_3p30V_25C  | sg13g2_IOPadInOut30mA  | pad | 5.43675   | 4.83452  | 1.1246 |
| tt_1p50V_3p30V_25C  | sg13g2_IOPadOut4mA     | pad | 1.18825   | 1.11160  | 1.0690 |
| tt_1p50V_3p30V_25C  | sg13g2_IOPadOut30mA    | pad | 5.00265   | 4.43775  | 1.1273 |
| tt_1p50V_3p30V_25C  | sg13g2_IOPadTriOut16mA | pad | 4.46584   | 4.21412  | 1.0597 |
| tt_1p50V_3p30V_25C  | sg13g2_IOPadInOut30mA  | pad | 5.20842   | 4.70188  | 1.1077 |
| ss_1p08V_3p00V_125C | sg13g2_IOPadOut4mA     | pad | 0.70697   | 0.66125  | 1.0691 |
| ss_1p08V_3p00V_125C | sg13g2_IOPadOut30mA    | pad | 0.00000   | 2.62768  | 0.0000 |
| ss_1p08V_3p00V_125C | sg13g2_IOPadTriOut16mA | pad | 2.41385   | 2.21523  | 1.0897 |
| ss_1p08V_3p00V_125C | sg13g2_IOPadInOut30mA  | pad | 0.00000   | 0.66866  | 0.0000 |
| ss_1p35V_3p00V_125C | sg13g2_IOPadOut4mA     | pad | 0.70702   | 0.66125  | 1.0692 |
| ss_1p35V_3p00V_125C | sg13g2_IOPadOut30mA    | pad | 0.00000   | 2.56963  | 0.0000 |
| ss_1p35V_3p00V_125C | sg13g2_IOPadTriOut16mA | pad | 2.33615   | 2.15294  | 1.0851 |
| ss_1p35V_3p00V_125C | sg13g2_IOPadInOut30mA  | pad | 0.00000   | 0.45481  | 0.0000 |
| ff_1p32V_3p60V_m40C | sg13g2_IOPadOut4mA     | pad | 1.77600   | 1.68950  | 1.0512 |
| ff_1p32V_3p60V_m40C | sg13g2_IOPadOut30mA    | pad | 10.40502  | 9.69355  | 1.0734 |
| ff_1p32V_3p60V_m40C | sg13g2_IOPadTriOut16mA | pad | 6.82324   | 6.49603  | 1.0504 |
| ff_1p32V_3p60V_m40C | sg13g2_IOPadInOut30mA  | pad | 10.00000  | 9.99915  | 1.0001 |
| ff_1p65V_3p60V_m40C | sg13g2_IOPadOut4mA     | pad | 1.77597   | 1.68968  | 1.0511 |
| ff_1p65V_3p60V_m40C | sg13g2_IOPadOut30mA    | pad | 10.37433  | 9.66853  | 1.0730 |
| ff_1p65V_3p60V_m40C | sg13g2_IOPadTriOut16mA | pad | 6.82568   | 6.49315  | 1.0512 |
| ff_1p65V_3p60V_m40C | sg13g2_IOPadInOut30mA  | pad | 10.00000  | 10.00220 | 0.9998 |

## 7. Runs and core-seconds

The table gives the table points run and the decks of each cell at each corner, split into decks simulated by this study and decks read back from build/cache/. The core-seconds of a cached deck are those it took when it was stored. Retries are those that the characteriser counted.

| Corner              | Cell                   | Runs | Decks | Simulated | Cached | Simulated core-s | Cached core-s | Retries |
|---------------------|------------------------|------|-------|-----------|--------|------------------|---------------|---------|
| tt_1p20V_3p30V_25C  | sg13g2_IOPadIn         | 90   | 13    | 0         | 13     | 0.00             | 40.61         | 0       |
| tt_1p20V_3p30V_25C  | sg13g2_IOPadOut4mA     | 44   | 9     | 0         | 9      | 0.00             | 36.03         | 0       |
| tt_1p20V_3p30V_25C  | sg13g2_IOPadOut30mA    | 44   | 9     | 0         | 9      | 0.00             | 87.05         | 0       |
| tt_1p20V_3p30V_25C  | sg13g2_IOPadTriOut16mA | 102  | 25    | 0         | 25     | 0.00             | 228.09        | 0       |
| tt_1p20V_3p30V_25C  | sg13g2_IOPadInOut30mA  | 238  | 42    | 2         | 40     | 251.32           | 870.39        | 1       |
| tt_1p50V_3p30V_25C  | sg13g2_IOPadIn         | 90   | 13    | 0         | 13     | 0.00             | 33.76         | 0       |
| tt_1p50V_3p30V_25C  | sg13g2_IOPadOut4mA     | 44   | 9     | 0         | 9      | 0.00             | 39.49         | 0       |
| tt_1p50V_3p30V_25C  | sg13g2_IOPadOut30mA    | 44   | 9     | 0         | 9      | 0.00             | 75.55         | 0       |
| tt_1p50V_3p30V_25C  | sg13g2_IOPadTriOut16mA | 102  | 25    | 0         | 25     | 0.00             | 207.21        | 0       |
| tt_1p50V_3p30V_25C  | sg13g2_IOPadInOut30mA  | 238  | 42    | 2         | 40     | 293.54           | 904.68        | 1       |
| ss_1p08V_3p00V_125C | sg13g2_IOPadIn         | 90   | 13    | 0         | 13     | 0.00             | 53.40         | 0       |
| ss_1p08V_3p00V_125C | sg13g2_IOPadOut4mA     | 44   | 9     | 0         | 9      | 0.00             | 48.36         | 0       |
| ss_1p08V_3p00V_125C | sg13g2_IOPadOut30mA    | 44   | 9     | 0         | 9      | 0.00             | 81.42         | 0       |
| ss_1p08V_3p00V_125C | sg13g2_IOPadTriOut16mA | 102  | 25    | 0         | 25     | 0.00             | 232.15        | 0       |
| ss_1p08V_3p00V_125C | sg13g2_IOPadInOut30mA  | 246  | 43    | 3         | 40     | 224.22           | 1104.68       | 1       |
| ss_1p35V_3p00V_125C | sg13g2_IOPadIn         | 90   | 13    | 0         | 13     | 0.00             | 44.81         | 0       |
| ss_1p35V_3p00V_125C | sg13g2_IOPadOut4mA     | 44   | 9     | 0         | 9      | 0.00             | 42.92         | 0       |
| ss_1p35V_3p00V_125C | sg13g2_IOPadOut30mA    | 44   | 9     | 0         | 9      | 0.00             | 74.36         | 0       |
| ss_1p35V_3p00V_125C | sg13g2_IOPadTriOut16mA | 102  | 25    | 0         | 25     | 0.00             | 137.49        | 0       |
| ss_1p35V_3p00V_125C | sg13g2_IOPadInOut30mA  | 246  | 43    | 3         | 40     | 248.81           | 1064.87       | 1       |
| ff_1p32V_3p60V_m40C | sg13g2_IOPadIn         | 90   | 13    | 0         | 13     | 0.00             | 50.86         | 0       |
| ff_1p32V_3p60V_m40C | sg13g2_IOPadOut4mA     | 44   | 9     | 0         | 9      | 0.00             | 43.85         | 0       |
| ff_1p32V_3p60V_m40C | sg13g2_IOPadOut30mA    | 44   | 9     | 0         | 9      | 0.00             | 79.34         | 0       |
| ff_1p32V_3p60V_m40C | sg13g2_IOPadTriOut16mA | 102  | 25    | 0         | 25     | 0.00             | 213.61        | 0       |
| ff_1p32V_3p60V_m40C | sg13g2_IOPadInOut30mA  | 238  | 42    | 1         | 41     | 104.47           | 904.27        | 0       |
| ff_1p65V_3p60V_m40C | sg13g2_IOPadIn         | 90   | 13    | 0         | 13     | 0.00             | 28.55         | 0       |
| ff_1p65V_3p60V_m40C | sg13g2_IOPadOut4mA     | 44   | 9     | 0         | 9      | 0.00             | 25.86         | 0       |
| ff_1p65V_3p60V_m40C | sg13g2_IOPadOut30mA    | 44   | 9     | 0         | 9      | 0.00             | 61.57         | 0       |
| ff_1p65V_3p60V_m40C | sg13g2_IOPadTriOut16mA | 102  | 25    | 0         | 25     | 0.00             | 204.09        | 0       |
| ff_1p65V_3p60V_m40C | sg13g2_IOPadInOut30mA  | 238  | 42    | 1         | 41     | 95.43            | 822.17        | 0       |

The study simulated 1217.79 core-seconds and read back decks that took 7841.49 core-seconds.

The retries are listed below.

- tt_1p20V_3p30V_25C, sg13g2_IOPadInOut30mA pad_to_p2c_combinational slew 0.12 second look scan tt100: gear integration after: ngspice reported in deck.log: doAnalyses: TRAN:  Timestep too small; time = 6.20224e-10, timestep = 1.76875e-24: trouble with node "d.xdut.xnclamp.xdgate.d1#internal"
- tt_1p50V_3p30V_25C, sg13g2_IOPadInOut30mA pad_to_p2c_combinational slew 0.12 second look scan tt100: gear integration after: ngspice reported in deck.log: doAnalyses: TRAN:  Timestep too small; time = 6.20223e-10, timestep = 1.76875e-24: trouble with node "d.xdut.xnclamp.xdgate.d1#internal"
- ss_1p08V_3p00V_125C, sg13g2_IOPadInOut30mA pad_to_p2c_combinational slew 0.12 second look scan tt1000: gear integration after: ngspice reported in deck.log: doAnalyses: TRAN:  Timestep too small; time = 6.7267e-10, timestep = 1.76875e-24: trouble with node "d.xdut.xnclamp.xdgate.d1#internal"
- ss_1p35V_3p00V_125C, sg13g2_IOPadInOut30mA pad_to_p2c_combinational slew 0.12 second look scan tt1000: gear integration after: ngspice reported in deck.log: doAnalyses: TRAN:  Timestep too small; time = 6.7267e-10, timestep = 1.76875e-24: trouble with node "d.xdut.xnclamp.xdgate.d1#internal"

## 8. Runs per arc at ss_1p08V_3p00V_125C

The table gives the decks, table points, attempts and core-seconds of each part of each cell at ss_1p08V_3p00V_125C. One deck serves one slew of an arc and sweeps its loads. Attempts and core-seconds count the decks that this study simulated.

| Cell                   | Part                                       | Decks | Runs | Attempts | Core-s |
|------------------------|--------------------------------------------|-------|------|----------|--------|
| sg13g2_IOPadIn         | pad_to_p2c_combinational                   | 11    | 88   | 0        | 0.00   |
| sg13g2_IOPadIn         | capacitance pad                            | 1     | 1    | 0        | 0.00   |
| sg13g2_IOPadIn         | diode current                              | 1     | 1    | 0        | 0.00   |
| sg13g2_IOPadOut4mA     | c2p_to_pad_combinational                   | 7     | 42   | 0        | 0.00   |
| sg13g2_IOPadOut4mA     | capacitance c2p                            | 1     | 1    | 0        | 0.00   |
| sg13g2_IOPadOut4mA     | diode current                              | 1     | 1    | 0        | 0.00   |
| sg13g2_IOPadOut30mA    | c2p_to_pad_combinational                   | 7     | 42   | 0        | 0.00   |
| sg13g2_IOPadOut30mA    | capacitance c2p                            | 1     | 1    | 0        | 0.00   |
| sg13g2_IOPadOut30mA    | diode current                              | 1     | 1    | 0        | 0.00   |
| sg13g2_IOPadTriOut16mA | c2p_to_pad_combinational                   | 7     | 42   | 0        | 0.00   |
| sg13g2_IOPadTriOut16mA | c2p_en_to_pad_three_state_enable           | 7     | 42   | 0        | 0.00   |
| sg13g2_IOPadTriOut16mA | c2p_en_to_pad_three_state_disable          | 7     | 14   | 0        | 0.00   |
| sg13g2_IOPadTriOut16mA | capacitance c2p                            | 1     | 1    | 0        | 0.00   |
| sg13g2_IOPadTriOut16mA | capacitance c2p_en                         | 1     | 1    | 0        | 0.00   |
| sg13g2_IOPadTriOut16mA | capacitance pad                            | 1     | 1    | 0        | 0.00   |
| sg13g2_IOPadTriOut16mA | diode current                              | 1     | 1    | 0        | 0.00   |
| sg13g2_IOPadInOut30mA  | c2p_to_pad_combinational                   | 7     | 42   | 0        | 0.00   |
| sg13g2_IOPadInOut30mA  | c2p_en_to_pad_three_state_enable           | 7     | 42   | 0        | 0.00   |
| sg13g2_IOPadInOut30mA  | c2p_en_to_pad_three_state_disable          | 7     | 14   | 0        | 0.00   |
| sg13g2_IOPadInOut30mA  | pad_to_p2c_combinational                   | 11    | 88   | 0        | 0.00   |
| sg13g2_IOPadInOut30mA  | capacitance c2p                            | 1     | 1    | 0        | 0.00   |
| sg13g2_IOPadInOut30mA  | capacitance c2p_en                         | 1     | 1    | 0        | 0.00   |
| sg13g2_IOPadInOut30mA  | capacitance pad                            | 1     | 1    | 0        | 0.00   |
| sg13g2_IOPadInOut30mA  | diode current                              | 1     | 1    | 0        | 0.00   |
| sg13g2_IOPadInOut30mA  | pad_to_p2c_combinational second look       | 3     | 24   | 1        | 95.43  |
| sg13g2_IOPadInOut30mA  | pad_to_p2c_combinational transit-time scan | 4     | 32   | 3        | 128.79 |

## 9. One run at 30 pF at ss_1p08V_3p00V_125C

Each row is one transient of sg13g2_IOPadOut30mA, c2p to pad, with both edges at 30 pF, run alone in its own deck, timed in wall seconds on one ngspice thread.

| Slew (ns) | Seconds | Attempts | Delay rise (ns) | Delay fall (ns) |
|-----------|---------|----------|-----------------|-----------------|
| 0.02      | 1.34    | 1        | 5.6181          | 5.2017          |
| 0.1       | 1.29    | 1        | 5.6456          | 5.2140          |
| 0.17      | 1.22    | 1        | 5.6743          | 5.2217          |
| 0.33      | 1.26    | 1        | 5.7456          | 5.2370          |
| 0.64      | 1.26    | 1        | 5.9030          | 5.2601          |
| 1.26      | 1.32    | 1        | 6.2345          | 5.2956          |
| 2.5       | 0.96    | 1        | 6.9192          | 5.3526          |

The mean is 1.24 s a run and the largest 1.34 s.
