# K1 at the shipped kit corners

This file is written by `python3 study/kit_corners.py`. It was run at commit 3664add.

## 1. Design

The study characterises sg13g2_IOPadIn, sg13g2_IOPadOut4mA, sg13g2_IOPadOut30mA at the six corners that the kit ships for the pads, with the same code as `make lib`, and runs K1 against the kit's tables of each corner. Its bound is 25% on the pooled median and on each cell's median. CI runs K1 only at the typical corner, and this study is not part of CI. The runs went through a local pool of 4 workers, one ngspice thread each.

## 2. Medians per corner

The table gives the pooled median and the median of each cell, in percent.

| Corner              | Kit corner           | Entries | Pooled | sg13g2_IOPadIn | sg13g2_IOPadOut4mA | sg13g2_IOPadOut30mA | Verdict |
|---------------------|----------------------|---------|--------|----------------|--------------------|---------------------|---------|
| tt_1p20V_3p30V_25C  | typ_1p2V_3p3V_25C    | 504     | 5.32   | 6.17           | 4.00               | 5.56                | pass    |
| tt_1p50V_3p30V_25C  | typ_1p5V_3p3V_25C    | 504     | 5.12   | 5.67           | 3.73               | 5.34                | pass    |
| ss_1p08V_3p00V_125C | slow_1p08V_3p0V_125C | 504     | 5.04   | 5.16           | 4.46               | 5.67                | pass    |
| ss_1p35V_3p00V_125C | slow_1p35V_3p0V_125C | 504     | 4.91   | 5.33           | 3.73               | 4.91                | pass    |
| ff_1p32V_3p60V_m40C | fast_1p32V_3p6V_m40C | 504     | 5.59   | 6.63           | 3.96               | 5.59                | pass    |
| ff_1p65V_3p60V_m40C | fast_1p65V_3p6V_m40C | 504     | 5.52   | 6.08           | 3.95               | 5.64                | pass    |

Every corner met the bound on the pooled median and on each cell's median.

## 3. Histograms per arc class

Each table gives, for one corner, the median of each arc class and the count of its entries in each error bin, in percent. A class is one cell's arc and table kind. Class medians are reported and not bound.

### tt_1p20V_3p30V_25C

| Arc class                                      | Median | 0-2 | 2-5 | 5-10 | 10-15 | 15-20 | 20-25 | 25-35 | 35-50 | 50-75 | 75-100 | >100 |
|------------------------------------------------|--------|-----|-----|------|-------|-------|-------|-------|-------|-------|--------|------|
| sg13g2_IOPadIn pad to p2c cell_fall            | 1.49   | 24  | 18  | 0    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadIn pad to p2c cell_rise            | 67.68  | 0   | 1   | 6    | 3     | 0     | 2     | 2     | 5     | 3     | 2      | 18   |
| sg13g2_IOPadIn pad to p2c fall_transition      | 6.66   | 0   | 0   | 42   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadIn pad to p2c rise_transition      | 4.59   | 0   | 24  | 17   | 1     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad cell_fall       | 8.18   | 0   | 0   | 33   | 9     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad cell_rise       | 6.13   | 0   | 7   | 35   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad fall_transition | 2.96   | 0   | 42  | 0    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad rise_transition | 4.00   | 0   | 28  | 14   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad cell_fall        | 8.11   | 0   | 9   | 19   | 14    | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad cell_rise        | 5.58   | 0   | 18  | 20   | 4     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad fall_transition  | 2.41   | 14  | 21  | 7    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad rise_transition  | 2.38   | 14  | 21  | 7    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |

### tt_1p50V_3p30V_25C

| Arc class                                      | Median | 0-2 | 2-5 | 5-10 | 10-15 | 15-20 | 20-25 | 25-35 | 35-50 | 50-75 | 75-100 | >100 |
|------------------------------------------------|--------|-----|-----|------|-------|-------|-------|-------|-------|-------|--------|------|
| sg13g2_IOPadIn pad to p2c cell_fall            | 2.27   | 18  | 24  | 0    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadIn pad to p2c cell_rise            | 72.18  | 0   | 0   | 6    | 3     | 1     | 2     | 2     | 4     | 3     | 2      | 19   |
| sg13g2_IOPadIn pad to p2c fall_transition      | 6.57   | 0   | 4   | 38   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadIn pad to p2c rise_transition      | 4.50   | 0   | 26  | 16   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad cell_fall       | 8.12   | 0   | 0   | 29   | 13    | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad cell_rise       | 5.87   | 0   | 4   | 38   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad fall_transition | 2.76   | 0   | 42  | 0    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad rise_transition | 3.97   | 0   | 28  | 14   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad cell_fall        | 7.93   | 0   | 11  | 17   | 8     | 6     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad cell_rise        | 5.43   | 0   | 16  | 24   | 2     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad fall_transition  | 2.41   | 14  | 21  | 7    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad rise_transition  | 2.39   | 14  | 21  | 7    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |

### ss_1p08V_3p00V_125C

| Arc class                                      | Median | 0-2 | 2-5 | 5-10 | 10-15 | 15-20 | 20-25 | 25-35 | 35-50 | 50-75 | 75-100 | >100 |
|------------------------------------------------|--------|-----|-----|------|-------|-------|-------|-------|-------|-------|--------|------|
| sg13g2_IOPadIn pad to p2c cell_fall            | 2.01   | 21  | 20  | 1    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadIn pad to p2c cell_rise            | 23.77  | 0   | 6   | 8    | 4     | 1     | 2     | 2     | 3     | 2     | 1      | 13   |
| sg13g2_IOPadIn pad to p2c fall_transition      | 5.93   | 0   | 7   | 35   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadIn pad to p2c rise_transition      | 4.04   | 0   | 26  | 16   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad cell_fall       | 8.04   | 0   | 0   | 35   | 7     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad cell_rise       | 6.81   | 0   | 2   | 39   | 1     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad fall_transition | 2.27   | 14  | 28  | 0    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad rise_transition | 3.16   | 0   | 35  | 7    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad cell_fall        | 8.47   | 0   | 6   | 22   | 14    | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad cell_rise        | 6.72   | 0   | 15  | 22   | 5     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad fall_transition  | 2.19   | 21  | 14  | 7    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad rise_transition  | 2.09   | 21  | 14  | 7    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |

### ss_1p35V_3p00V_125C

| Arc class                                      | Median | 0-2 | 2-5 | 5-10 | 10-15 | 15-20 | 20-25 | 25-35 | 35-50 | 50-75 | 75-100 | >100 |
|------------------------------------------------|--------|-----|-----|------|-------|-------|-------|-------|-------|-------|--------|------|
| sg13g2_IOPadIn pad to p2c cell_fall            | 2.74   | 17  | 24  | 1    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadIn pad to p2c cell_rise            | 24.77  | 0   | 4   | 9    | 3     | 3     | 2     | 2     | 2     | 2     | 1      | 14   |
| sg13g2_IOPadIn pad to p2c fall_transition      | 5.72   | 0   | 0   | 42   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadIn pad to p2c rise_transition      | 4.41   | 0   | 26  | 16   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad cell_fall       | 7.86   | 0   | 0   | 35   | 7     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad cell_rise       | 5.70   | 0   | 9   | 33   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad fall_transition | 1.88   | 22  | 20  | 0    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad rise_transition | 3.23   | 0   | 35  | 7    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad cell_fall        | 8.14   | 0   | 14  | 14   | 8     | 6     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad cell_rise        | 5.41   | 0   | 17  | 22   | 3     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad fall_transition  | 2.21   | 21  | 14  | 7    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad rise_transition  | 2.10   | 21  | 14  | 7    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |

### ff_1p32V_3p60V_m40C

| Arc class                                      | Median | 0-2 | 2-5 | 5-10 | 10-15 | 15-20 | 20-25 | 25-35 | 35-50 | 50-75 | 75-100 | >100 |
|------------------------------------------------|--------|-----|-----|------|-------|-------|-------|-------|-------|-------|--------|------|
| sg13g2_IOPadIn pad to p2c cell_fall            | 1.97   | 21  | 21  | 0    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadIn pad to p2c cell_rise            | 148.05 | 0   | 0   | 4    | 2     | 1     | 1     | 2     | 1     | 3     | 4      | 24   |
| sg13g2_IOPadIn pad to p2c fall_transition      | 6.92   | 0   | 0   | 42   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadIn pad to p2c rise_transition      | 5.34   | 0   | 18  | 22   | 2     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad cell_fall       | 8.36   | 0   | 0   | 28   | 14    | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad cell_rise       | 6.07   | 0   | 6   | 36   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad fall_transition | 3.69   | 0   | 36  | 6    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad rise_transition | 4.86   | 0   | 21  | 21   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad cell_fall        | 8.18   | 0   | 9   | 19   | 13    | 1     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad cell_rise        | 5.66   | 0   | 17  | 22   | 3     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad fall_transition  | 2.65   | 14  | 21  | 7    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad rise_transition  | 2.74   | 14  | 21  | 7    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |

### ff_1p65V_3p60V_m40C

| Arc class                                      | Median | 0-2 | 2-5 | 5-10 | 10-15 | 15-20 | 20-25 | 25-35 | 35-50 | 50-75 | 75-100 | >100 |
|------------------------------------------------|--------|-----|-----|------|-------|-------|-------|-------|-------|-------|--------|------|
| sg13g2_IOPadIn pad to p2c cell_fall            | 1.52   | 24  | 18  | 0    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadIn pad to p2c cell_rise            | 153.60 | 0   | 0   | 4    | 2     | 0     | 1     | 3     | 1     | 3     | 2      | 26   |
| sg13g2_IOPadIn pad to p2c fall_transition      | 7.20   | 0   | 5   | 37   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadIn pad to p2c rise_transition      | 5.09   | 0   | 19  | 22   | 1     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad cell_fall       | 8.31   | 0   | 0   | 29   | 13    | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad cell_rise       | 6.27   | 0   | 0   | 42   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad fall_transition | 3.55   | 0   | 41  | 1    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut30mA c2p to pad rise_transition | 4.92   | 0   | 21  | 21   | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad cell_fall        | 7.74   | 0   | 12  | 16   | 9     | 5     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad cell_rise        | 6.07   | 0   | 15  | 23   | 4     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad fall_transition  | 2.63   | 14  | 21  | 7    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |
| sg13g2_IOPadOut4mA c2p to pad rise_transition  | 2.74   | 14  | 21  | 7    | 0     | 0     | 0     | 0     | 0     | 0     | 0      | 0    |

## 4. Runs and core-seconds

The table gives the table points run and the core-seconds of each cell's decks at each corner, and the retries that the characteriser counted.

| Corner              | Cell                | Runs | Core-s | Retries |
|---------------------|---------------------|------|--------|---------|
| tt_1p20V_3p30V_25C  | sg13g2_IOPadIn      | 51   | 8.98   | 0       |
| tt_1p20V_3p30V_25C  | sg13g2_IOPadOut4mA  | 44   | 22.06  | 0       |
| tt_1p20V_3p30V_25C  | sg13g2_IOPadOut30mA | 44   | 55.23  | 0       |
| tt_1p50V_3p30V_25C  | sg13g2_IOPadIn      | 51   | 9.34   | 0       |
| tt_1p50V_3p30V_25C  | sg13g2_IOPadOut4mA  | 44   | 24.52  | 1       |
| tt_1p50V_3p30V_25C  | sg13g2_IOPadOut30mA | 44   | 53.75  | 0       |
| ss_1p08V_3p00V_125C | sg13g2_IOPadIn      | 51   | 8.45   | 0       |
| ss_1p08V_3p00V_125C | sg13g2_IOPadOut4mA  | 44   | 21.98  | 0       |
| ss_1p08V_3p00V_125C | sg13g2_IOPadOut30mA | 44   | 51.37  | 0       |
| ss_1p35V_3p00V_125C | sg13g2_IOPadIn      | 51   | 8.07   | 0       |
| ss_1p35V_3p00V_125C | sg13g2_IOPadOut4mA  | 44   | 19.48  | 0       |
| ss_1p35V_3p00V_125C | sg13g2_IOPadOut30mA | 44   | 44.43  | 0       |
| ff_1p32V_3p60V_m40C | sg13g2_IOPadIn      | 51   | 7.79   | 0       |
| ff_1p32V_3p60V_m40C | sg13g2_IOPadOut4mA  | 44   | 20.41  | 0       |
| ff_1p32V_3p60V_m40C | sg13g2_IOPadOut30mA | 44   | 52.82  | 0       |
| ff_1p65V_3p60V_m40C | sg13g2_IOPadIn      | 51   | 9.71   | 0       |
| ff_1p65V_3p60V_m40C | sg13g2_IOPadOut4mA  | 44   | 24.31  | 0       |
| ff_1p65V_3p60V_m40C | sg13g2_IOPadOut30mA | 44   | 50.30  | 0       |

The retries are listed below.

- tt_1p50V_3p30V_25C, sg13g2_IOPadOut4mA c2p_to_pad_combinational slew 2.5: gear integration after: ngspice reported in deck.log: doAnalyses: TRAN:  Timestep too small; time = 5.41716e-08, timestep = 3.15625e-22: trouble with slipr_darea-instance d.xdut.xdcndiode.xdcdiode[0].d1

## 5. Runs per arc at ss_1p08V_3p00V_125C

The table gives the decks, table points, attempts and core-seconds of each part of each cell at ss_1p08V_3p00V_125C. One deck serves one slew of an arc and sweeps its loads.

| Cell                | Part                     | Decks | Runs | Attempts | Core-s |
|---------------------|--------------------------|-------|------|----------|--------|
| sg13g2_IOPadIn      | pad_to_p2c_combinational | 7     | 49   | 7        | 7.98   |
| sg13g2_IOPadIn      | capacitance pad          | 1     | 1    | 1        | 0.34   |
| sg13g2_IOPadIn      | diode current            | 1     | 1    | 1        | 0.13   |
| sg13g2_IOPadOut4mA  | c2p_to_pad_combinational | 7     | 42   | 7        | 20.67  |
| sg13g2_IOPadOut4mA  | capacitance c2p          | 1     | 1    | 1        | 1.16   |
| sg13g2_IOPadOut4mA  | diode current            | 1     | 1    | 1        | 0.14   |
| sg13g2_IOPadOut30mA | c2p_to_pad_combinational | 7     | 42   | 7        | 48.58  |
| sg13g2_IOPadOut30mA | capacitance c2p          | 1     | 1    | 1        | 2.63   |
| sg13g2_IOPadOut30mA | diode current            | 1     | 1    | 1        | 0.15   |

## 6. One run at 30 pF at ss_1p08V_3p00V_125C

Each row is one transient of sg13g2_IOPadOut30mA, c2p to pad, with both edges at 30 pF, run alone in its own deck, timed in wall seconds on one ngspice thread.

| Slew (ns) | Seconds | Attempts | Delay rise (ns) | Delay fall (ns) |
|-----------|---------|----------|-----------------|-----------------|
| 0.02      | 4.68    | 1        | 5.6206          | 5.2073          |
| 0.1       | 1.26    | 1        | 5.6467          | 5.2168          |
| 0.17      | 0.84    | 1        | 5.6693          | 5.2209          |
| 0.33      | 0.60    | 1        | 5.7402          | 5.2368          |
| 0.64      | 0.60    | 1        | 5.9055          | 5.2718          |
| 1.26      | 0.62    | 1        | 6.2346          | 5.3013          |
| 2.5       | 0.63    | 1        | 6.9193          | 5.3523          |

The mean is 1.32 s a run and the largest 4.68 s.
