# Transient step rules against a 1 ps reference

This file is written by `study/step_rule.py` from its own runs.

## 1. Design

Each product deck bounds its largest transient step. The study renders the product's decks at a set of points and runs each one side by side under several step rules, changing only the largest step of each `tran` line and, for one rule, the relative tolerance of ngspice's error estimate. The product's retries (gear integration, a longer window) apply to every rule and are counted. ngspice has no fixed-step mode, so the reference and the fixed-step ladder set the largest step and the print step, and ngspice still cuts its step at breakpoints and on its own error estimate. Each table value of each rule is compared with the reference value of the same deck. The difference in percent is taken of the reference value.

The rules are listed below. The ramp is the full input ramp, the transition is the product's estimate of the output transition at the load, and the unloaded edge is the cell's drive estimate at no load. Every rule keeps the product's floor of 1 ps.

| Rule | Largest step |
|------|--------------|
| ramp | min(ramp / 4, transition / 40), the rule of the decks before this study |
| transition | transition / 40, the ramp bound dropped |
| edge | min(transition / 40, unloaded edge / 4), the ramp bound dropped |
| edge, reltol | as edge, with reltol 0.0001 against ngspice's default of 0.001 |
| reference | 1 ps |
| fixed 2 ps | 2 ps |
| fixed 5 ps | 5 ps |
| fixed 10 ps | 10 ps |
| fixed 20 ps | 20 ps |
| fixed 50 ps | 50 ps |

## 2. Run

The table names the run that wrote this file.

| Item | Value |
|------|-------|
| Command | `python3 study/step_rule.py` |
| Commit | c9e423e |
| ngspice | 45 |
| Workers | 4, one ngspice thread each |
| Decks | 480 |
| Wall time | 1069.1 s |
| Core-seconds | 4231.6 |
| Report written again from the saved results at | a2c0693 |

## 3. Points

The sets of points are listed below. A deck serves one arc at one slew and its loads.

| Set | Cell | Corner | Arc | Slews (ns) | Loads (pF) |
|-----|------|--------|-----|------------|------------|
| middle | sg13g2_IOPadIn | tt_1p20V_3p30V_25C | pad_to_p2c_combinational | 0.9 | 0.096 |
| middle | sg13g2_IOPadIn | tt_1p50V_3p30V_25C | pad_to_p2c_combinational | 0.9 | 0.096 |
| middle | sg13g2_IOPadIn | ss_1p08V_3p00V_125C | pad_to_p2c_combinational | 0.9 | 0.096 |
| middle | sg13g2_IOPadIn | ss_1p35V_3p00V_125C | pad_to_p2c_combinational | 0.9 | 0.096 |
| middle | sg13g2_IOPadIn | ff_1p32V_3p60V_m40C | pad_to_p2c_combinational | 0.9 | 0.096 |
| middle | sg13g2_IOPadIn | ff_1p65V_3p60V_m40C | pad_to_p2c_combinational | 0.9 | 0.096 |
| middle | sg13g2_IOPadOut4mA | tt_1p20V_3p30V_25C | c2p_to_pad_combinational | 0.33 | 4 |
| middle | sg13g2_IOPadOut4mA | tt_1p50V_3p30V_25C | c2p_to_pad_combinational | 0.33 | 4 |
| middle | sg13g2_IOPadOut4mA | ss_1p08V_3p00V_125C | c2p_to_pad_combinational | 0.33 | 4 |
| middle | sg13g2_IOPadOut4mA | ss_1p35V_3p00V_125C | c2p_to_pad_combinational | 0.33 | 4 |
| middle | sg13g2_IOPadOut4mA | ff_1p32V_3p60V_m40C | c2p_to_pad_combinational | 0.33 | 4 |
| middle | sg13g2_IOPadOut4mA | ff_1p65V_3p60V_m40C | c2p_to_pad_combinational | 0.33 | 4 |
| middle | sg13g2_IOPadOut30mA | tt_1p20V_3p30V_25C | c2p_to_pad_combinational | 0.33 | 18 |
| middle | sg13g2_IOPadOut30mA | tt_1p50V_3p30V_25C | c2p_to_pad_combinational | 0.33 | 18 |
| middle | sg13g2_IOPadOut30mA | ss_1p08V_3p00V_125C | c2p_to_pad_combinational | 0.33 | 18 |
| middle | sg13g2_IOPadOut30mA | ss_1p35V_3p00V_125C | c2p_to_pad_combinational | 0.33 | 18 |
| middle | sg13g2_IOPadOut30mA | ff_1p32V_3p60V_m40C | c2p_to_pad_combinational | 0.33 | 18 |
| middle | sg13g2_IOPadOut30mA | ff_1p65V_3p60V_m40C | c2p_to_pad_combinational | 0.33 | 18 |
| table | sg13g2_IOPadOut4mA | tt_1p20V_3p30V_25C | c2p_to_pad_combinational | 0.02 0.1 0.17 0.33 0.64 1.26 2.5 | 1 2 3 4 7 10 |
| stopped | sg13g2_IOPadOut4mA | ff_1p65V_3p60V_m40C | c2p_to_pad_combinational | 0.64 | 1 2 |
| stopped | sg13g2_IOPadIn | ss_1p08V_3p00V_125C | pad_to_p2c_combinational | 3.5 | 0.005 0.012 0.024 0.048 0.096 0.144 0.192 0.24 |
| slews | sg13g2_IOPadOut30mA | ss_1p08V_3p00V_125C | c2p_to_pad_combinational | 0.02 0.1 0.17 0.33 0.64 1.26 2.5 | 30 |
| three-state | sg13g2_IOPadTriOut16mA | tt_1p20V_3p30V_25C | c2p_to_pad_combinational | 0.02 0.33 | 4 |
| three-state | sg13g2_IOPadTriOut16mA | tt_1p20V_3p30V_25C | c2p_en_to_pad_three_state_enable | 0.02 0.33 | 4 |
| three-state | sg13g2_IOPadTriOut16mA | tt_1p20V_3p30V_25C | c2p_en_to_pad_three_state_disable | 0.02 0.33 | 4 |
| three-state | sg13g2_IOPadInOut30mA | tt_1p20V_3p30V_25C | c2p_to_pad_combinational | 0.02 0.33 | 4 |
| three-state | sg13g2_IOPadInOut30mA | tt_1p20V_3p30V_25C | c2p_en_to_pad_three_state_enable | 0.02 0.33 | 4 |
| three-state | sg13g2_IOPadInOut30mA | tt_1p20V_3p30V_25C | c2p_en_to_pad_three_state_disable | 0.02 0.33 | 4 |
| three-state | sg13g2_IOPadInOut30mA | tt_1p20V_3p30V_25C | pad_to_p2c_combinational | 0.12 0.9 | 0.096 |

## 4. Rules side by side

The table gives each rule's core-seconds per table point over all sets, its largest difference from the reference, and where that lies. The reference took 21.116 core-seconds per point.

| Rule | Core-s per point | Failed decks | Retries | Largest difference (%) | ps | At |
|------|------------------|--------------|---------|------------------------|----|----|
| ramp | 1.268 | 0 | 0 | -1.185 | -17.9 | sg13g2_IOPadOut4mA ff_1p65V_3p60V_m40C c2p_to_pad_combinational, cell_fall at 0.33 ns, 4 pF |
| transition | 0.753 | 0 | 0 | -1.209 | -18.3 | sg13g2_IOPadOut4mA ff_1p65V_3p60V_m40C c2p_to_pad_combinational, cell_fall at 0.33 ns, 4 pF |
| edge | 0.852 | 0 | 0 | +0.573 | +5.3 | sg13g2_IOPadOut4mA ff_1p65V_3p60V_m40C c2p_to_pad_combinational, cell_fall at 0.64 ns, 2 pF |
| edge, reltol | 0.924 | 0 | 0 | +0.208 | +0.0 | sg13g2_IOPadIn tt_1p20V_3p30V_25C pad_to_p2c_combinational, cell_rise at 0.9 ns, 0.096 pF |
| fixed 2 ps | 10.838 | 0 | 1 | +0.091 | +0.0 | sg13g2_IOPadIn tt_1p20V_3p30V_25C pad_to_p2c_combinational, cell_rise at 0.9 ns, 0.096 pF |
| fixed 5 ps | 4.383 | 0 | 0 | +0.326 | +0.3 | sg13g2_IOPadIn ff_1p65V_3p60V_m40C pad_to_p2c_combinational, rise_transition at 0.9 ns, 0.096 pF |
| fixed 10 ps | 2.350 | 0 | 0 | +0.951 | +0.1 | sg13g2_IOPadIn tt_1p20V_3p30V_25C pad_to_p2c_combinational, cell_rise at 0.9 ns, 0.096 pF |
| fixed 20 ps | 1.365 | 0 | 0 | +5.047 | +4.8 | sg13g2_IOPadIn ff_1p65V_3p60V_m40C pad_to_p2c_combinational, rise_transition at 0.9 ns, 0.096 pF |
| fixed 50 ps | 0.695 | 0 | 0 | +26.917 | +25.5 | sg13g2_IOPadIn ff_1p65V_3p60V_m40C pad_to_p2c_combinational, rise_transition at 0.9 ns, 0.096 pF |

## 5. Largest difference per set

The table gives the largest difference from the reference in each set of points, by rule, in percent, with the core-seconds per point of the set.

| Set | Cell | Rule | Core-s per point | Largest difference (%) | ps | At |
|-----|------|------|------------------|------------------------|----|----|
| middle | sg13g2_IOPadIn | ramp | 0.498 | +0.208 | +0.0 | tt_1p20V_3p30V_25C pad_to_p2c_combinational, cell_rise at 0.9 ns, 0.096 pF |
| middle | sg13g2_IOPadIn | transition | 0.535 | +0.208 | +0.0 | tt_1p20V_3p30V_25C pad_to_p2c_combinational, cell_rise at 0.9 ns, 0.096 pF |
| middle | sg13g2_IOPadIn | edge | 0.556 | +0.208 | +0.0 | tt_1p20V_3p30V_25C pad_to_p2c_combinational, cell_rise at 0.9 ns, 0.096 pF |
| middle | sg13g2_IOPadIn | edge, reltol | 0.537 | +0.208 | +0.0 | tt_1p20V_3p30V_25C pad_to_p2c_combinational, cell_rise at 0.9 ns, 0.096 pF |
| middle | sg13g2_IOPadOut30mA | ramp | 1.130 | +0.249 | +6.1 | tt_1p20V_3p30V_25C c2p_to_pad_combinational, cell_fall at 0.33 ns, 18 pF |
| middle | sg13g2_IOPadOut30mA | transition | 1.225 | +0.249 | +6.1 | tt_1p20V_3p30V_25C c2p_to_pad_combinational, cell_fall at 0.33 ns, 18 pF |
| middle | sg13g2_IOPadOut30mA | edge | 1.180 | +0.249 | +6.1 | tt_1p20V_3p30V_25C c2p_to_pad_combinational, cell_fall at 0.33 ns, 18 pF |
| middle | sg13g2_IOPadOut30mA | edge, reltol | 1.259 | +0.149 | +3.1 | ff_1p65V_3p60V_m40C c2p_to_pad_combinational, cell_rise at 0.33 ns, 18 pF |
| middle | sg13g2_IOPadOut4mA | ramp | 0.562 | -1.185 | -17.9 | ff_1p65V_3p60V_m40C c2p_to_pad_combinational, cell_fall at 0.33 ns, 4 pF |
| middle | sg13g2_IOPadOut4mA | transition | 0.509 | -1.209 | -18.3 | ff_1p65V_3p60V_m40C c2p_to_pad_combinational, cell_fall at 0.33 ns, 4 pF |
| middle | sg13g2_IOPadOut4mA | edge | 0.734 | -0.253 | -4.7 | ff_1p65V_3p60V_m40C c2p_to_pad_combinational, cell_rise at 0.33 ns, 4 pF |
| middle | sg13g2_IOPadOut4mA | edge, reltol | 0.860 | -0.088 | -1.7 | ff_1p32V_3p60V_m40C c2p_to_pad_combinational, cell_rise at 0.33 ns, 4 pF |
| slews | sg13g2_IOPadOut30mA | ramp | 2.247 | -0.152 | -8.8 | ss_1p08V_3p00V_125C c2p_to_pad_combinational, cell_rise at 0.33 ns, 30 pF |
| slews | sg13g2_IOPadOut30mA | transition | 0.907 | -0.208 | -10.9 | ss_1p08V_3p00V_125C c2p_to_pad_combinational, cell_fall at 0.1 ns, 30 pF |
| slews | sg13g2_IOPadOut30mA | edge | 0.868 | -0.208 | -10.9 | ss_1p08V_3p00V_125C c2p_to_pad_combinational, cell_fall at 0.1 ns, 30 pF |
| slews | sg13g2_IOPadOut30mA | edge, reltol | 0.889 | -0.110 | -5.7 | ss_1p08V_3p00V_125C c2p_to_pad_combinational, cell_fall at 0.02 ns, 30 pF |
| stopped | sg13g2_IOPadIn | ramp | 0.533 | +0.055 | +0.1 | ss_1p08V_3p00V_125C pad_to_p2c_combinational, rise_transition at 3.5 ns, 0.024 pF |
| stopped | sg13g2_IOPadIn | transition | 0.439 | +0.055 | +0.1 | ss_1p08V_3p00V_125C pad_to_p2c_combinational, rise_transition at 3.5 ns, 0.024 pF |
| stopped | sg13g2_IOPadIn | edge | 0.563 | +0.055 | +0.1 | ss_1p08V_3p00V_125C pad_to_p2c_combinational, rise_transition at 3.5 ns, 0.024 pF |
| stopped | sg13g2_IOPadIn | edge, reltol | 0.404 | +0.063 | +0.1 | ss_1p08V_3p00V_125C pad_to_p2c_combinational, rise_transition at 3.5 ns, 0.024 pF |
| stopped | sg13g2_IOPadOut4mA | ramp | 0.413 | +0.486 | +4.5 | ff_1p65V_3p60V_m40C c2p_to_pad_combinational, cell_fall at 0.64 ns, 2 pF |
| stopped | sg13g2_IOPadOut4mA | transition | 0.379 | +0.486 | +4.5 | ff_1p65V_3p60V_m40C c2p_to_pad_combinational, cell_fall at 0.64 ns, 2 pF |
| stopped | sg13g2_IOPadOut4mA | edge | 0.402 | +0.573 | +5.3 | ff_1p65V_3p60V_m40C c2p_to_pad_combinational, cell_fall at 0.64 ns, 2 pF |
| stopped | sg13g2_IOPadOut4mA | edge, reltol | 0.399 | +0.136 | +1.8 | ff_1p65V_3p60V_m40C c2p_to_pad_combinational, cell_rise at 0.64 ns, 2 pF |
| table | sg13g2_IOPadOut4mA | ramp | 0.839 | +0.669 | +16.6 | tt_1p20V_3p30V_25C c2p_to_pad_combinational, cell_fall at 0.64 ns, 4 pF |
| table | sg13g2_IOPadOut4mA | transition | 0.290 | +0.796 | +40.0 | tt_1p20V_3p30V_25C c2p_to_pad_combinational, cell_fall at 0.64 ns, 10 pF |
| table | sg13g2_IOPadOut4mA | edge | 0.548 | +0.176 | +2.9 | tt_1p20V_3p30V_25C c2p_to_pad_combinational, cell_fall at 0.64 ns, 2 pF |
| table | sg13g2_IOPadOut4mA | edge, reltol | 0.596 | -0.145 | -2.3 | tt_1p20V_3p30V_25C c2p_to_pad_combinational, cell_fall at 0.02 ns, 2 pF |
| three-state | sg13g2_IOPadInOut30mA | ramp | 2.927 | +0.149 | +0.0 | tt_1p20V_3p30V_25C pad_to_p2c_combinational, cell_rise at 0.9 ns, 0.096 pF |
| three-state | sg13g2_IOPadInOut30mA | transition | 2.088 | +0.149 | +0.0 | tt_1p20V_3p30V_25C pad_to_p2c_combinational, cell_rise at 0.9 ns, 0.096 pF |
| three-state | sg13g2_IOPadInOut30mA | edge | 1.797 | +0.149 | +0.0 | tt_1p20V_3p30V_25C pad_to_p2c_combinational, cell_rise at 0.9 ns, 0.096 pF |
| three-state | sg13g2_IOPadInOut30mA | edge, reltol | 2.189 | +0.149 | +0.0 | tt_1p20V_3p30V_25C pad_to_p2c_combinational, cell_rise at 0.9 ns, 0.096 pF |
| three-state | sg13g2_IOPadTriOut16mA | ramp | 2.743 | +0.123 | +2.3 | tt_1p20V_3p30V_25C c2p_en_to_pad_three_state_enable, cell_rise at 0.33 ns, 4 pF |
| three-state | sg13g2_IOPadTriOut16mA | transition | 1.774 | -0.127 | -1.9 | tt_1p20V_3p30V_25C c2p_to_pad_combinational, cell_fall at 0.02 ns, 4 pF |
| three-state | sg13g2_IOPadTriOut16mA | edge | 1.713 | -0.127 | -1.9 | tt_1p20V_3p30V_25C c2p_to_pad_combinational, cell_fall at 0.02 ns, 4 pF |
| three-state | sg13g2_IOPadTriOut16mA | edge, reltol | 1.832 | +0.080 | +0.8 | tt_1p20V_3p30V_25C c2p_en_to_pad_three_state_enable, fall_transition at 0.33 ns, 4 pF |

## 6. sg13g2_IOPadOut4mA cell_fall at large loads

The table gives cell_fall of sg13g2_IOPadOut4mA at tt_1p20V_3p30V_25C in ns at 7 and 10 pF, under the reference and each rule.

| Slew (ns) | Load (pF) | Reference | ramp | transition | edge | edge, reltol |
|-----------|-----------|-----------|------|------------|------|--------------|
| 0.33 | 7 | 3.7333 | 3.7428 | 3.7520 | 3.7339 | 3.7315 |
| 0.33 | 10 | 5.0099 | 5.0192 | 5.0425 | 5.0105 | 5.0080 |
| 0.64 | 7 | 3.7515 | 3.7764 | 3.7764 | 3.7541 | 3.7502 |
| 0.64 | 10 | 5.0280 | 5.0060 | 5.0680 | 5.0306 | 5.0267 |
| 1.26 | 7 | 3.7783 | 3.7657 | 3.7657 | 3.7793 | 3.7779 |
| 1.26 | 10 | 5.0549 | 5.0356 | 5.0356 | 5.0558 | 5.0543 |

## 7. Against a fixed step of the same accuracy

For each rule the table gives the largest step of the fixed ladder whose largest difference from the reference is no larger than the rule's, and the ratio of the rule's core-seconds per point to that fixed step's, over all sets.

| Rule | Largest difference (%) | Fixed step of the same accuracy | Its core-s per point | Ratio |
|------|------------------------|---------------------------------|----------------------|-------|
| ramp | -1.185 | 10 ps | 2.350 | 0.54 |
| transition | -1.209 | 10 ps | 2.350 | 0.32 |
| edge | +0.573 | 5 ps | 4.383 | 0.19 |
| edge, reltol | +0.208 | 2 ps | 10.838 | 0.09 |

## 8. Rules within the bound

A rule may replace the ramp rule only where every table value stays within 0.2% of the reference. The table gives, for each rule, the count of compared values past that bound and whether every deck converged.

| Rule | Values compared | Past the bound | Decks failed | Within the bound |
|------|-----------------|----------------|--------------|------------------|
| ramp | 364 | 32 | 0 | no |
| transition | 364 | 46 | 0 | no |
| edge | 364 | 11 | 0 | no |
| edge, reltol | 364 | 2 | 0 | no |

## 9. Rule adopted

The table gives, for each cell, the count of its values past 0.2% under each rule, and the rule that the product's timing decks take at the commit that wrote this report, with the count of corners at which the cell was compared. A cell takes the edge rule with reltol only where none of its values is past the bound under that rule. Corners that a cell was not compared at take the same rule without a comparison.

| Cell | Corners | Values | ramp | transition | edge | edge, reltol | Product decks |
|------|---------|--------|------|------------|------|--------------|---------------|
| sg13g2_IOPadIn | 6 | 56 | 2 | 2 | 2 | 2 | ramp |
| sg13g2_IOPadInOut30mA | 1 | 32 | 0 | 0 | 0 | 0 | edge, reltol |
| sg13g2_IOPadOut30mA | 6 | 52 | 2 | 4 | 4 | 0 | edge, reltol |
| sg13g2_IOPadOut4mA | 6 | 200 | 28 | 40 | 5 | 0 | edge, reltol |
| sg13g2_IOPadTriOut16mA | 1 | 24 | 0 | 0 | 0 | 0 | edge, reltol |

## 10. Failed decks and retries

- fixed 2 ps, sg13g2_IOPadOut30mA ss_1p08V_3p00V_125C c2p_to_pad_combinational slew 1.26: gear integration after: ngspice reported in deck.log: doAnalyses: TRAN:  Timestep too small; time = 2.785e-08, timestep = 2.5e-24: trouble with node "viovss#branch"
