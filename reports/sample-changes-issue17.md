# Issue 17: values of the committed samples before and after

How the committed samples (`liberty/`, `tests/cases/`) came out when regenerated cold (an empty
private cache) for issue 17:

1. **With the count limits** (every deck limited by counts, run from t = 0 with its window kept,
   failures classified, one ladder; built at commit 81deace, before the change to extracted
   netlists): all four samples **byte-identical** to the committed ones
   (`liberty/jleak_SEQ_RVT_SS_150C.lib`, `tests/cases/timing_sample.lib`,
   `liberty/jleak_VARIANTS_RVT_SS_150C.lib`, `tests/cases/timing_hot_sample.lib` =
   `liberty/jleak_SEQ_RVT_SS_150C_timing.lib`). So is the Liberty of the 7 cells R at FF -40 C.
2. **With the extractor's 10 µOhm resistors merged** into the nodes they join (commit 880f681,
   the cause of ICGx1's CLK-fall failure; reports/timing.md, Coverage): every deck built from
   an extracted netlist (pin capacitance, delay, constraint) has new text. 159 values of the
   four samples changed, by at most 0.023 % (an ICGx1 fall transition at SS 150 C, 253.428 to
   253.37 ps; the scenario whose decks had struggled with that resistor); every other change is
   below 0.005 %. No constraint value changed. The reason for every change below is this
   merge: a 1e5 S conductance no longer in the matrix, so Newton and the step control take
   slightly different paths to the same circuit's solution. Leakage values (CDL netlists) did
   not change.

Each row: the cell, where in it (pin, timing group by its order under the pin, table), the
attribute and the number's position in it ([0] for a single value; in a table, the k-th
number, row by row: k = 7 i + j for index_1 position i and index_2 position j), the committed
value, the regenerated one, and the change. `tests/cases/timing_hot_sample.lib` and
`liberty/jleak_SEQ_RVT_SS_150C_timing.lib` are the same file.

### `liberty/jleak_SEQ_RVT_SS_150C.lib`

17 numbers changed; the largest change -0.0045 % (jleak_SEQ_RVT_SS_150C: DLLx2_ASAP7_75t_R pin CLK fall_capacitance[0] 0.446345 -> 0.446325).

| cell | where | attribute [index] | old | new | change |
|---|---|---|---:|---:|---:|
| DFFHQNx1_ASAP7_75t_R | pin (D) | rise_capacitance [0] | 0.52528 | 0.525279 | -0.0002 % |
| DFFLQNx1_ASAP7_75t_R | pin (CLK) | fall_capacitance [0] | 0.448259 | 0.448258 | -0.0002 % |
| SDFHx2_ASAP7_75t_R | pin (D) | fall_capacitance [0] | 0.482472 | 0.482471 | -0.0002 % |
| SDFHx2_ASAP7_75t_R | pin (SI) | capacitance [0] | 0.518428 | 0.518429 | +0.0002 % |
| SDFHx2_ASAP7_75t_R | pin (SI) | fall_capacitance [0] | 0.519674 | 0.519675 | +0.0002 % |
| DFFASRHQNx1_ASAP7_75t_R | pin (CLK) | capacitance [0] | 0.433536 | 0.433535 | -0.0002 % |
| DFFASRHQNx1_ASAP7_75t_R | pin (CLK) | fall_capacitance [0] | 0.433539 | 0.433538 | -0.0002 % |
| DFFASRHQNx1_ASAP7_75t_R | pin (D) | capacitance [0] | 0.525247 | 0.525246 | -0.0002 % |
| DFFASRHQNx1_ASAP7_75t_R | pin (D) | fall_capacitance [0] | 0.524034 | 0.524033 | -0.0002 % |
| DHLx1_ASAP7_75t_R | pin (D) | rise_capacitance [0] | 0.516383 | 0.516382 | -0.0002 % |
| DLLx2_ASAP7_75t_R | pin (CLK) | capacitance [0] | 0.446332 | 0.446322 | -0.0022 % |
| DLLx2_ASAP7_75t_R | pin (CLK) | rise_capacitance [0] | 0.446319 | 0.44632 | +0.0002 % |
| DLLx2_ASAP7_75t_R | pin (CLK) | fall_capacitance [0] | 0.446345 | 0.446325 | -0.0045 % |
| DLLx2_ASAP7_75t_R | pin (D) | capacitance [0] | 0.520833 | 0.520837 | +0.0008 % |
| DLLx2_ASAP7_75t_R | pin (D) | rise_capacitance [0] | 0.522148 | 0.522151 | +0.0006 % |
| DLLx2_ASAP7_75t_R | pin (D) | fall_capacitance [0] | 0.519519 | 0.519523 | +0.0008 % |
| ICGx1_ASAP7_75t_R | pin (SE) | capacitance [0] | 0.393969 | 0.39397 | +0.0003 % |

### `tests/cases/timing_sample.lib`

83 numbers changed; the largest change -0.0229 % (jleak_SEQ_RVT_SS_150C_timing: ICGx1_ASAP7_75t_R pin GCLK timing #2 fall_transition values[5] 253.428 -> 253.37).

| cell | where | attribute [index] | old | new | change |
|---|---|---|---:|---:|---:|
| DFFHQNx1_ASAP7_75t_R | pin (QN) / timing () #1 / rise_transition (delay_template_7x7) | values [6] | 709.939 | 709.936 | -0.0004 % |
| DFFHQNx1_ASAP7_75t_R | pin (QN) / timing () #1 / rise_transition (delay_template_7x7) | values [12] | 361.401 | 361.402 | +0.0003 % |
| DFFHQNx1_ASAP7_75t_R | pin (QN) / timing () #1 / rise_transition (delay_template_7x7) | values [13] | 709.914 | 709.912 | -0.0003 % |
| DFFHQNx1_ASAP7_75t_R | pin (QN) / timing () #1 / rise_transition (delay_template_7x7) | values [20] | 709.944 | 709.941 | -0.0004 % |
| DFFHQNx1_ASAP7_75t_R | pin (QN) / timing () #1 / rise_transition (delay_template_7x7) | values [27] | 709.906 | 709.902 | -0.0006 % |
| DFFHQNx1_ASAP7_75t_R | pin (QN) / timing () #1 / rise_transition (delay_template_7x7) | values [34] | 709.915 | 709.91 | -0.0007 % |
| DFFHQNx1_ASAP7_75t_R | pin (QN) / timing () #1 / rise_transition (delay_template_7x7) | values [41] | 709.944 | 709.945 | +0.0001 % |
| DFFHQNx1_ASAP7_75t_R | pin (QN) / timing () #1 / rise_transition (delay_template_7x7) | values [48] | 709.947 | 709.945 | -0.0003 % |
| DFFHQNx1_ASAP7_75t_R | pin (D) | rise_capacitance [0] | 0.52528 | 0.525279 | -0.0002 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #1 / cell_rise (delay_template_7x7) | values [33] | 235.389 | 235.39 | +0.0004 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #1 / rise_transition (delay_template_7x7) | values [6] | 708.699 | 708.7 | +0.0001 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #1 / rise_transition (delay_template_7x7) | values [13] | 708.716 | 708.715 | -0.0001 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #1 / rise_transition (delay_template_7x7) | values [20] | 708.706 | 708.707 | +0.0001 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #1 / rise_transition (delay_template_7x7) | values [27] | 708.733 | 708.735 | +0.0003 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #1 / rise_transition (delay_template_7x7) | values [34] | 708.735 | 708.732 | -0.0004 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #1 / rise_transition (delay_template_7x7) | values [41] | 708.699 | 708.694 | -0.0007 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #1 / rise_transition (delay_template_7x7) | values [48] | 708.728 | 708.727 | -0.0001 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #1 / cell_fall (delay_template_7x7) | values [3] | 85.3752 | 85.3753 | +0.0001 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #1 / cell_fall (delay_template_7x7) | values [23] | 80.8375 | 80.8376 | +0.0001 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [0] | 33.6405 | 33.6406 | +0.0003 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [7] | 35.1863 | 35.1864 | +0.0003 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [8] | 41.4652 | 41.4653 | +0.0002 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [9] | 52.5451 | 52.5452 | +0.0002 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [10] | 72.853 | 72.8531 | +0.0001 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [14] | 37.8113 | 37.8114 | +0.0003 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [15] | 44.0856 | 44.0857 | +0.0002 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [16] | 55.1672 | 55.1673 | +0.0002 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [17] | 75.4795 | 75.4796 | +0.0001 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [18] | 115.052 | 115.053 | +0.0009 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [21] | 42.6426 | 42.6427 | +0.0002 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [22] | 48.9201 | 48.9202 | +0.0002 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [23] | 60.0076 | 60.0077 | +0.0002 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [24] | 80.3329 | 80.333 | +0.0001 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [28] | 50.6458 | 50.6459 | +0.0002 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [29] | 57.1128 | 57.1129 | +0.0002 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [30] | 68.372 | 68.3722 | +0.0003 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [31] | 88.7736 | 88.7737 | +0.0001 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [35] | 62.5432 | 62.5433 | +0.0002 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [36] | 69.3717 | 69.3718 | +0.0001 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [37] | 80.9561 | 80.9562 | +0.0001 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [42] | 79.5092 | 79.5093 | +0.0001 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [44] | 99.3975 | 99.3976 | +0.0001 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / rise_transition (delay_template_7x7) | values [6] | 708.695 | 708.696 | +0.0001 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / rise_transition (delay_template_7x7) | values [13] | 708.715 | 708.716 | +0.0001 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / rise_transition (delay_template_7x7) | values [20] | 708.731 | 708.735 | +0.0006 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / rise_transition (delay_template_7x7) | values [27] | 708.689 | 708.695 | +0.0008 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / rise_transition (delay_template_7x7) | values [34] | 708.701 | 708.704 | +0.0004 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / rise_transition (delay_template_7x7) | values [41] | 708.876 | 708.877 | +0.0001 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / rise_transition (delay_template_7x7) | values [48] | 709.434 | 709.436 | +0.0003 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_fall (delay_template_7x7) | values [36] | 71.7092 | 71.7091 | -0.0001 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_fall (delay_template_7x7) | values [37] | 82.4441 | 82.444 | -0.0001 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_fall (delay_template_7x7) | values [39] | 131.483 | 131.482 | -0.0008 % |
| DHLx1_ASAP7_75t_R | pin (D) | rise_capacitance [0] | 0.516383 | 0.516382 | -0.0002 % |
| ICGx1_ASAP7_75t_R | pin (GCLK) / timing () #1 / fall_transition (delay_template_7x7) | values [30] | 37.3758 | 37.3757 | -0.0003 % |
| ICGx1_ASAP7_75t_R | pin (GCLK) / timing () #1 / fall_transition (delay_template_7x7) | values [40] | 254.535 | 254.536 | +0.0004 % |
| ICGx1_ASAP7_75t_R | pin (GCLK) / timing () #2 / cell_fall (delay_template_7x7) | values [6] | 262.36 | 262.361 | +0.0004 % |
| ICGx1_ASAP7_75t_R | pin (GCLK) / timing () #2 / cell_fall (delay_template_7x7) | values [14] | 24.617 | 24.6171 | +0.0004 % |
| ICGx1_ASAP7_75t_R | pin (GCLK) / timing () #2 / cell_fall (delay_template_7x7) | values [16] | 37.0742 | 37.0743 | +0.0003 % |
| ICGx1_ASAP7_75t_R | pin (GCLK) / timing () #2 / cell_fall (delay_template_7x7) | values [20] | 267.295 | 267.296 | +0.0004 % |
| ICGx1_ASAP7_75t_R | pin (GCLK) / timing () #2 / cell_fall (delay_template_7x7) | values [28] | 35.5938 | 35.5937 | -0.0003 % |
| ICGx1_ASAP7_75t_R | pin (GCLK) / timing () #2 / cell_fall (delay_template_7x7) | values [31] | 64.5864 | 64.5863 | -0.0002 % |
| ICGx1_ASAP7_75t_R | pin (GCLK) / timing () #2 / cell_fall (delay_template_7x7) | values [44] | 69.345 | 69.3451 | +0.0001 % |
| ICGx1_ASAP7_75t_R | pin (GCLK) / timing () #2 / cell_fall (delay_template_7x7) | values [45] | 85.085 | 85.0851 | +0.0001 % |
| ICGx1_ASAP7_75t_R | pin (GCLK) / timing () #2 / cell_fall (delay_template_7x7) | values [48] | 300.086 | 300.087 | +0.0003 % |
| ICGx1_ASAP7_75t_R | pin (GCLK) / timing () #2 / fall_transition (delay_template_7x7) | values [5] | 253.428 | 253.37 | -0.0229 % |
| ICGx1_ASAP7_75t_R | pin (GCLK) / timing () #2 / fall_transition (delay_template_7x7) | values [13] | 502.884 | 502.879 | -0.0010 % |
| ICGx1_ASAP7_75t_R | pin (GCLK) / timing () #2 / fall_transition (delay_template_7x7) | values [19] | 253.38 | 253.382 | +0.0008 % |
| ICGx1_ASAP7_75t_R | pin (GCLK) / timing () #2 / fall_transition (delay_template_7x7) | values [40] | 253.842 | 253.844 | +0.0008 % |
| ICGx1_ASAP7_75t_R | pin (GCLK) / timing () #2 / fall_transition (delay_template_7x7) | values [41] | 503.164 | 503.162 | -0.0004 % |
| ICGx1_ASAP7_75t_R | pin (GCLK) / timing () #2 / fall_transition (delay_template_7x7) | values [47] | 254.071 | 254.072 | +0.0004 % |
| ICGx1_ASAP7_75t_R | pin (GCLK) / timing () #3 / cell_rise (delay_template_7x7) | values [48] | 367.825 | 367.826 | +0.0003 % |
| ICGx1_ASAP7_75t_R | pin (GCLK) / timing () #3 / rise_transition (delay_template_7x7) | values [9] | 49.3267 | 49.3266 | -0.0002 % |
| ICGx1_ASAP7_75t_R | pin (GCLK) / timing () #3 / rise_transition (delay_template_7x7) | values [47] | 357.779 | 357.78 | +0.0003 % |
| ICGx1_ASAP7_75t_R | pin (GCLK) / timing () #3 / cell_fall (delay_template_7x7) | values [6] | 262.36 | 262.361 | +0.0004 % |
| ICGx1_ASAP7_75t_R | pin (GCLK) / timing () #3 / cell_fall (delay_template_7x7) | values [14] | 24.617 | 24.6171 | +0.0004 % |
| ICGx1_ASAP7_75t_R | pin (GCLK) / timing () #3 / cell_fall (delay_template_7x7) | values [16] | 37.0742 | 37.0743 | +0.0003 % |
| ICGx1_ASAP7_75t_R | pin (GCLK) / timing () #3 / cell_fall (delay_template_7x7) | values [20] | 267.295 | 267.296 | +0.0004 % |
| ICGx1_ASAP7_75t_R | pin (GCLK) / timing () #3 / cell_fall (delay_template_7x7) | values [28] | 35.5938 | 35.5937 | -0.0003 % |
| ICGx1_ASAP7_75t_R | pin (GCLK) / timing () #3 / cell_fall (delay_template_7x7) | values [31] | 64.5864 | 64.5863 | -0.0002 % |
| ICGx1_ASAP7_75t_R | pin (GCLK) / timing () #3 / cell_fall (delay_template_7x7) | values [44] | 69.345 | 69.3451 | +0.0001 % |
| ICGx1_ASAP7_75t_R | pin (GCLK) / timing () #3 / cell_fall (delay_template_7x7) | values [45] | 85.085 | 85.0851 | +0.0001 % |
| ICGx1_ASAP7_75t_R | pin (GCLK) / timing () #3 / fall_transition (delay_template_7x7) | values [40] | 254.535 | 254.536 | +0.0004 % |
| ICGx1_ASAP7_75t_R | pin (SE) | capacitance [0] | 0.393969 | 0.39397 | +0.0003 % |

### `liberty/jleak_VARIANTS_RVT_SS_150C.lib`

6 numbers changed; the largest change -0.0005 % (jleak_VARIANTS_RVT_SS_150C: ICGx1_SD_ASAP7_75t_R pin CLK fall_capacitance[0] 1.98793 -> 1.98792).

| cell | where | attribute [index] | old | new | change |
|---|---|---|---:|---:|---:|
| DFFHQNx1_SF_ASAP7_75t_R | pin (D) | rise_capacitance [0] | 0.515124 | 0.515123 | -0.0002 % |
| DFFHQNx1_SD_ASAP7_75t_R | pin (CLK) | fall_capacitance [0] | 0.435497 | 0.435496 | -0.0002 % |
| DFFHQNx1_SD_ASAP7_75t_R | pin (D) | rise_capacitance [0] | 0.513298 | 0.513297 | -0.0002 % |
| DHLx1_SD_ASAP7_75t_R | pin (D) | rise_capacitance [0] | 0.516383 | 0.516382 | -0.0002 % |
| ICGx1_SD_ASAP7_75t_R | pin (CLK) | fall_capacitance [0] | 1.98793 | 1.98792 | -0.0005 % |
| ICGx1_SD_ASAP7_75t_R | pin (ENA) | rise_capacitance [0] | 0.386646 | 0.386647 | +0.0003 % |

### `tests/cases/timing_hot_sample.lib`

53 numbers changed; the largest change +0.0009 % (jleak_SEQ_RVT_SS_150C_timing: DHLx1_ASAP7_75t_R pin Q timing #2 cell_rise values[18] 115.052 -> 115.053).

| cell | where | attribute [index] | old | new | change |
|---|---|---|---:|---:|---:|
| DFFHQNx1_ASAP7_75t_R | pin (QN) / timing () #1 / rise_transition (delay_template_7x7) | values [6] | 709.939 | 709.936 | -0.0004 % |
| DFFHQNx1_ASAP7_75t_R | pin (QN) / timing () #1 / rise_transition (delay_template_7x7) | values [12] | 361.401 | 361.402 | +0.0003 % |
| DFFHQNx1_ASAP7_75t_R | pin (QN) / timing () #1 / rise_transition (delay_template_7x7) | values [13] | 709.914 | 709.912 | -0.0003 % |
| DFFHQNx1_ASAP7_75t_R | pin (QN) / timing () #1 / rise_transition (delay_template_7x7) | values [20] | 709.944 | 709.941 | -0.0004 % |
| DFFHQNx1_ASAP7_75t_R | pin (QN) / timing () #1 / rise_transition (delay_template_7x7) | values [27] | 709.906 | 709.902 | -0.0006 % |
| DFFHQNx1_ASAP7_75t_R | pin (QN) / timing () #1 / rise_transition (delay_template_7x7) | values [34] | 709.915 | 709.91 | -0.0007 % |
| DFFHQNx1_ASAP7_75t_R | pin (QN) / timing () #1 / rise_transition (delay_template_7x7) | values [41] | 709.944 | 709.945 | +0.0001 % |
| DFFHQNx1_ASAP7_75t_R | pin (QN) / timing () #1 / rise_transition (delay_template_7x7) | values [48] | 709.947 | 709.945 | -0.0003 % |
| DFFHQNx1_ASAP7_75t_R | pin (D) | rise_capacitance [0] | 0.52528 | 0.525279 | -0.0002 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #1 / cell_rise (delay_template_7x7) | values [33] | 235.389 | 235.39 | +0.0004 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #1 / rise_transition (delay_template_7x7) | values [6] | 708.699 | 708.7 | +0.0001 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #1 / rise_transition (delay_template_7x7) | values [13] | 708.716 | 708.715 | -0.0001 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #1 / rise_transition (delay_template_7x7) | values [20] | 708.706 | 708.707 | +0.0001 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #1 / rise_transition (delay_template_7x7) | values [27] | 708.733 | 708.735 | +0.0003 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #1 / rise_transition (delay_template_7x7) | values [34] | 708.735 | 708.732 | -0.0004 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #1 / rise_transition (delay_template_7x7) | values [41] | 708.699 | 708.694 | -0.0007 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #1 / rise_transition (delay_template_7x7) | values [48] | 708.728 | 708.727 | -0.0001 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #1 / cell_fall (delay_template_7x7) | values [3] | 85.3752 | 85.3753 | +0.0001 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #1 / cell_fall (delay_template_7x7) | values [23] | 80.8375 | 80.8376 | +0.0001 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [0] | 33.6405 | 33.6406 | +0.0003 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [7] | 35.1863 | 35.1864 | +0.0003 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [8] | 41.4652 | 41.4653 | +0.0002 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [9] | 52.5451 | 52.5452 | +0.0002 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [10] | 72.853 | 72.8531 | +0.0001 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [14] | 37.8113 | 37.8114 | +0.0003 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [15] | 44.0856 | 44.0857 | +0.0002 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [16] | 55.1672 | 55.1673 | +0.0002 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [17] | 75.4795 | 75.4796 | +0.0001 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [18] | 115.052 | 115.053 | +0.0009 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [21] | 42.6426 | 42.6427 | +0.0002 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [22] | 48.9201 | 48.9202 | +0.0002 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [23] | 60.0076 | 60.0077 | +0.0002 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [24] | 80.3329 | 80.333 | +0.0001 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [28] | 50.6458 | 50.6459 | +0.0002 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [29] | 57.1128 | 57.1129 | +0.0002 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [30] | 68.372 | 68.3722 | +0.0003 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [31] | 88.7736 | 88.7737 | +0.0001 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [35] | 62.5432 | 62.5433 | +0.0002 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [36] | 69.3717 | 69.3718 | +0.0001 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [37] | 80.9561 | 80.9562 | +0.0001 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [42] | 79.5092 | 79.5093 | +0.0001 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_rise (delay_template_7x7) | values [44] | 99.3975 | 99.3976 | +0.0001 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / rise_transition (delay_template_7x7) | values [6] | 708.695 | 708.696 | +0.0001 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / rise_transition (delay_template_7x7) | values [13] | 708.715 | 708.716 | +0.0001 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / rise_transition (delay_template_7x7) | values [20] | 708.731 | 708.735 | +0.0006 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / rise_transition (delay_template_7x7) | values [27] | 708.689 | 708.695 | +0.0008 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / rise_transition (delay_template_7x7) | values [34] | 708.701 | 708.704 | +0.0004 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / rise_transition (delay_template_7x7) | values [41] | 708.876 | 708.877 | +0.0001 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / rise_transition (delay_template_7x7) | values [48] | 709.434 | 709.436 | +0.0003 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_fall (delay_template_7x7) | values [36] | 71.7092 | 71.7091 | -0.0001 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_fall (delay_template_7x7) | values [37] | 82.4441 | 82.444 | -0.0001 % |
| DHLx1_ASAP7_75t_R | pin (Q) / timing () #2 / cell_fall (delay_template_7x7) | values [39] | 131.483 | 131.482 | -0.0008 % |
| DHLx1_ASAP7_75t_R | pin (D) | rise_capacitance [0] | 0.516383 | 0.516382 | -0.0002 % |

