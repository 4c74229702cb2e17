# Issue 18: the hot-corner sample's constraint values before and after

`tests/cases/timing_hot_sample.lib` (the same file as `liberty/jleak_SEQ_RVT_SS_150C_timing.lib`:
DFFHQNx1 and DHLx1, R, SS 150 C, extracted netlists) was regenerated cold for issue 18 with
`make hot-sample` (`jleak timing ... --constraints --search bisection`: the constraints by the
bisection, the reference the bracketing search is checked against). The delay, transition,
leakage and capacitance values came out **byte-identical**; 259 of the 1 022 constraint values
(434 measured points of 12 directly measured tables, and the arcs derived from them) changed:
median |change| 0.44 ps, 115 by more than 0.5 ps, 53 by more than 1 ps, 11 by more than 2 ps,
the largest +4.19 ps (DHLx1 setup_falling fall_constraint at constrained 10 ps, related 320 ps:
35.141 to 39.328 ps). min_pulse_width: 9 of 42 values changed (at most 0.80 ps); 18 of them
now equal their index value (the narrowest pulse), 19 before.

Three changes to how a trial is judged, each making a trial's verdict a function of its offset
alone (src/timing/constraint/deck.rs):

1. **A window is read at its ends.** ngspice's `meas max` and `min` over `from`..`to` take the
   time points inside the window and no value at its ends (checked on a 1 V ramp: `max` from
   3.3 ps gave the value at the 4 ps point, 0.5952 V, where the ramp is at 0.67 V at 3.3 ps). A
   "stays there from the due time" window therefore started up to one time step (2 ps) late,
   wherever the deck's time points fell. Each window now also reads the output at both ends.
   On DHLx1's tables alone this moved 31 of 210 bisection values by more than 0.5 ps (up to
   3.5 ps, all in the two setup_falling tables; the hold tables did not move).
2. **Every trial has its own time line.** Event A came at a time shared by every trial of a
   deck (the latest any of them needed), and every window ran to the deck's end: the wait
   after the switching sequence and the length of the stay window depended on the deck mates.
   Each trial now starts its events one step after the sequence and ends its windows at its
   own end.
3. **The extracted capacitors control the step** (`.options chgtol=1e-18`). The OSDI model
   gives ngspice no truncation error, so the 2 ps maximum step alone set the accuracy, and
   deck mates' edges (breakpoints) refined or coarsened it: a DHLx1 setup_falling trial read
   its output at the due time 7.7 mV off its converged value with a 2 ps step alone, where
   that boundary moves 0.004 V/ps (about 2 ps of boundary); with the capacitors' charge
   controlling the step, 0.45 mV. Before this change the bisection and the bracketing search
   differed at 11 of 434 points by more than 0.5 ps (up to 1.15 ps); after it, at none.

Each row: cell, where (pin, timing group by its order under the pin, timing type and `when`),
table and the number's position in it (k = 7 i + j for index_1 position i and index_2 position
j), the committed value, the regenerated one, and the change.

| cell | where | table [k] | old | new | change |
|---|---|---|---:|---:|---:|
| DFFHQNx1_ASAP7_75t_R | pin (CLK) timing 1 (min_pulse_width when D) | rise_constraint [3] | 60.625 | 60.1953 | -0.430 ps |
| DFFHQNx1_ASAP7_75t_R | pin (CLK) timing 1 (min_pulse_width when D) | fall_constraint [0] | 31.8945 | 32.6855 | +0.791 ps |
| DFFHQNx1_ASAP7_75t_R | pin (CLK) timing 1 (min_pulse_width when D) | fall_constraint [1] | 31.6211 | 32.4219 | +0.801 ps |
| DFFHQNx1_ASAP7_75t_R | pin (CLK) timing 2 (min_pulse_width when !D) | fall_constraint [0] | 42.1777 | 42.9688 | +0.791 ps |
| DFFHQNx1_ASAP7_75t_R | pin (CLK) timing 2 (min_pulse_width when !D) | fall_constraint [1] | 42.4316 | 42.832 | +0.400 ps |
| DFFHQNx1_ASAP7_75t_R | pin (CLK) timing 2 (min_pulse_width when !D) | fall_constraint [2] | 42.5586 | 42.9688 | +0.410 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | rise_constraint [1] | -4.27246 | -4.05884 | +0.214 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | rise_constraint [4] | 5.08423 | 5.3833 | +0.299 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | rise_constraint [5] | 11.1084 | 11.5051 | +0.397 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | rise_constraint [6] | 20.7214 | 20.5734 | -0.148 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | rise_constraint [11] | 3.66211 | 3.96729 | +0.305 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | rise_constraint [13] | 19.1406 | 19.2902 | +0.150 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | rise_constraint [14] | -9.0332 | -8.80737 | +0.226 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | rise_constraint [15] | -7.88574 | -7.65381 | +0.232 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | rise_constraint [18] | 1.58691 | 1.9043 | +0.317 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | rise_constraint [21] | -12.7625 | -12.5122 | +0.250 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | rise_constraint [22] | -11.5356 | -11.2793 | +0.256 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | rise_constraint [23] | -9.39941 | -9.13086 | +0.269 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | rise_constraint [25] | -1.70898 | -1.36719 | +0.342 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | rise_constraint [26] | 4.39453 | 4.83398 | +0.439 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | rise_constraint [27] | 13.6475 | 13.8062 | +0.159 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | rise_constraint [28] | -18.2434 | -17.6453 | +0.598 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | rise_constraint [29] | -16.7847 | -16.4795 | +0.305 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | rise_constraint [31] | -10.9375 | -10.5957 | +0.342 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | rise_constraint [32] | -6.25 | -5.85938 | +0.391 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | rise_constraint [34] | 8.88672 | 9.05762 | +0.171 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | rise_constraint [35] | -26.1841 | -25.7874 | +0.397 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | rise_constraint [36] | -24.5728 | -24.1699 | +0.403 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | rise_constraint [37] | -21.9971 | -21.582 | +0.415 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | rise_constraint [40] | -6.73828 | -6.44531 | +0.293 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | rise_constraint [41] | 2.53906 | 2.73438 | +0.195 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | rise_constraint [42] | -38.9267 | -37.8906 | +1.036 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | rise_constraint [43] | -37.384 | -36.6364 | +0.748 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | rise_constraint [44] | -34.3323 | -34.0271 | +0.305 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | rise_constraint [45] | -30.3101 | -29.9927 | +0.317 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | rise_constraint [47] | -18.1641 | -17.9688 | +0.195 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | rise_constraint [48] | -8.54492 | -8.30078 | +0.244 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | fall_constraint [0] | 18.0542 | 18.2617 | +0.207 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | fall_constraint [5] | 52.3682 | 52.7649 | +0.397 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | fall_constraint [6] | 72.081 | 72.229 | +0.148 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | fall_constraint [7] | 15.8081 | 16.8762 | +1.068 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | fall_constraint [8] | 18.457 | 18.2373 | -0.220 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | fall_constraint [9] | 21.3379 | 21.106 | -0.232 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | fall_constraint [10] | 26.6602 | 27.1729 | +0.513 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | fall_constraint [11] | 36.9263 | 37.2314 | +0.305 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | fall_constraint [13] | 70.8801 | 71.1792 | +0.299 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | fall_constraint [14] | 14.2273 | 14.9048 | +0.678 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | fall_constraint [15] | 16.0034 | 16.4673 | +0.464 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | fall_constraint [17] | 24.707 | 25.2441 | +0.537 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | fall_constraint [18] | 34.9121 | 35.5469 | +0.635 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | fall_constraint [20] | 69.4275 | 69.7327 | +0.305 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | fall_constraint [21] | 13.0127 | 13.5132 | +0.500 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | fall_constraint [22] | 14.3555 | 14.8682 | +0.513 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | fall_constraint [23] | 17.1875 | 17.7246 | +0.537 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | fall_constraint [24] | 23.4375 | 23.7305 | +0.293 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | fall_constraint [25] | 33.4961 | 34.1797 | +0.684 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | fall_constraint [27] | 68.0786 | 68.5547 | +0.476 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | fall_constraint [28] | 12.262 | 13.4583 | +1.196 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | fall_constraint [30] | 16.8213 | 17.7734 | +0.952 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | fall_constraint [31] | 22.9004 | 23.584 | +0.684 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | fall_constraint [32] | 33.5938 | 34.375 | +0.781 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | fall_constraint [34] | 68.1885 | 68.8721 | +0.684 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | fall_constraint [35] | 12.6953 | 14.679 | +1.984 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | fall_constraint [36] | 13.6963 | 16.1133 | +2.417 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | fall_constraint [37] | 15.3564 | 18.6768 | +3.320 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | fall_constraint [38] | 23.291 | 25.0488 | +1.758 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | fall_constraint [39] | 34.668 | 36.6211 | +1.953 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | fall_constraint [40] | 51.123 | 51.8555 | +0.733 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | fall_constraint [41] | 71.4844 | 72.8516 | +1.367 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | fall_constraint [42] | 16.5771 | 17.4652 | +0.888 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | fall_constraint [43] | 15.5518 | 18.5425 | +2.991 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | fall_constraint [44] | 17.7002 | 20.9045 | +3.204 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | fall_constraint [45] | 27.2949 | 27.4536 | +0.159 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | fall_constraint [46] | 37.085 | 40.1611 | +3.076 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | fall_constraint [47] | 56.4453 | 57.8125 | +1.367 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 1 (hold_rising) | fall_constraint [48] | 78.3691 | 80.5664 | +2.197 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | rise_constraint [0] | 16.1865 | 17.6392 | +1.453 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | rise_constraint [1] | 14.9536 | 16.0217 | +1.068 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | rise_constraint [2] | 12.8723 | 13.0981 | +0.226 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | rise_constraint [3] | 7.75757 | 8.75854 | +1.001 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | rise_constraint [4] | 2.69165 | 2.99072 | +0.299 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | rise_constraint [5] | -4.36401 | -3.96729 | +0.397 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | rise_constraint [6] | -14.653 | -14.357 | +0.296 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | rise_constraint [7] | 18.3716 | 19.0125 | +0.641 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | rise_constraint [8] | 16.4795 | 17.3584 | +0.879 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | rise_constraint [9] | 14.1479 | 14.3799 | +0.232 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | rise_constraint [10] | 9.22852 | 9.99756 | +0.769 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | rise_constraint [11] | 4.27246 | 4.57764 | +0.305 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | rise_constraint [13] | -13.1592 | -13.0096 | +0.150 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | rise_constraint [14] | 20.5505 | 21.4539 | +0.903 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | rise_constraint [15] | 18.5547 | 19.7144 | +1.160 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | rise_constraint [17] | 11.5479 | 12.3535 | +0.806 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | rise_constraint [18] | 6.34766 | 6.66504 | +0.317 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | rise_constraint [19] | -0.830078 | -0.415039 | +0.415 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | rise_constraint [20] | -10.9863 | -10.8337 | +0.153 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | rise_constraint [21] | 24.2737 | 25.5249 | +1.251 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | rise_constraint [22] | 22.5586 | 23.8403 | +1.282 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | rise_constraint [23] | 20.4102 | 20.6787 | +0.268 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | rise_constraint [24] | 15.2344 | 16.1133 | +0.879 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | rise_constraint [25] | 9.91211 | 10.2539 | +0.342 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | rise_constraint [28] | 32.2998 | 32.5989 | +0.299 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | rise_constraint [29] | 30.2124 | 31.1279 | +0.916 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | rise_constraint [30] | 26.9775 | 27.9297 | +0.952 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | rise_constraint [31] | 22.2168 | 22.9004 | +0.684 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | rise_constraint [32] | 16.0156 | 16.4062 | +0.391 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | rise_constraint [38] | 32.0801 | 32.959 | +0.879 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | rise_constraint [39] | 24.9023 | 25.3906 | +0.488 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | rise_constraint [40] | 15.9668 | 16.2598 | +0.293 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | rise_constraint [41] | 4.88281 | 5.07812 | +0.195 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | rise_constraint [42] | 59.3521 | 59.7961 | +0.444 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | rise_constraint [43] | 57.5714 | 58.1696 | +0.598 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | rise_constraint [45] | 48.4009 | 48.877 | +0.476 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | rise_constraint [46] | 39.8193 | 40.5029 | +0.684 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | rise_constraint [47] | 29.8828 | 30.4688 | +0.586 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | rise_constraint [48] | 17.5781 | 17.8223 | +0.244 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [0] | 5.81055 | 6.22559 | +0.415 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [1] | 2.7771 | 4.48608 | +1.709 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [2] | 0.67749 | 1.58081 | +0.903 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [3] | -5.75562 | -5.25513 | +0.500 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [4] | -18.5425 | -17.3462 | +1.196 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [5] | -34.9121 | -34.1187 | +0.793 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [6] | -57.724 | -57.132 | +0.592 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [7] | 6.19507 | 7.26318 | +1.068 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [8] | 3.73535 | 5.49316 | +1.758 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [9] | 0.927734 | 2.31934 | +1.392 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [10] | -4.61426 | -4.10156 | +0.513 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [11] | -17.395 | -16.1743 | +1.221 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [12] | -33.4351 | -33.0322 | +0.403 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [13] | -56.3751 | -55.9265 | +0.449 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [14] | 7.22656 | 9.0332 | +1.807 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [15] | 5.79834 | 7.18994 | +1.392 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [16] | 2.92969 | 4.15039 | +1.221 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [17] | -2.68555 | -2.41699 | +0.269 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [18] | -14.917 | -14.2822 | +0.635 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [19] | -31.543 | -31.1279 | +0.415 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [20] | -54.6265 | -54.1687 | +0.458 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [21] | 12.0117 | 12.262 | +0.250 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [22] | 10.2539 | 10.7666 | +0.513 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [23] | 6.44531 | 7.51953 | +1.074 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [24] | 0.585938 | 0.878906 | +0.293 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [25] | -11.9629 | -10.9375 | +1.025 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [26] | -28.5645 | -28.125 | +0.439 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [27] | -51.8921 | -51.5747 | +0.317 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [28] | 18.2434 | 19.1406 | +0.897 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [29] | 16.1743 | 17.7002 | +1.526 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [30] | 12.6953 | 14.2822 | +1.587 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [31] | 6.49414 | 7.86133 | +1.367 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [32] | -5.46875 | -4.29688 | +1.172 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [33] | -22.9492 | -21.9727 | +0.977 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [34] | -47.6807 | -47.168 | +0.513 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [36] | 26.9897 | 27.3926 | +0.403 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [38] | 15.8203 | 17.1387 | +1.318 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [39] | 4.39453 | 4.88281 | +0.488 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [40] | -14.502 | -13.4766 | +1.025 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [41] | -40.4297 | -40.2344 | +0.195 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [42] | 40.9988 | 41.2949 | +0.296 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [43] | 38.4308 | 39.6271 | +1.196 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [44] | 34.79 | 36.0107 | +1.221 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [45] | 28.0884 | 29.0405 | +0.952 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [46] | 16.2354 | 16.748 | +0.513 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [47] | -2.92969 | -2.14844 | +0.781 ps |
| DFFHQNx1_ASAP7_75t_R | pin (D) timing 2 (setup_rising) | fall_constraint [48] | -31.25 | -30.0293 | +1.221 ps |
| DHLx1_ASAP7_75t_R | pin (CLK) timing 1 (min_pulse_width when D) | rise_constraint [1] | 27.2168 | 27.6172 | +0.400 ps |
| DHLx1_ASAP7_75t_R | pin (CLK) timing 1 (min_pulse_width when D) | rise_constraint [3] | 40 | 40.4297 | +0.430 ps |
| DHLx1_ASAP7_75t_R | pin (CLK) timing 2 (min_pulse_width when !D) | rise_constraint [3] | 45.5859 | 46.0156 | +0.430 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 1 (hold_falling) | rise_constraint [5] | 36.1023 | 35.7056 | -0.397 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 1 (hold_falling) | rise_constraint [6] | 51.3596 | 51.2115 | -0.148 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 1 (hold_falling) | rise_constraint [9] | 5.56641 | 5.79834 | +0.232 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 1 (hold_falling) | rise_constraint [11] | 21.3623 | 21.0571 | -0.305 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 1 (hold_falling) | rise_constraint [14] | -0.45166 | -0.22583 | +0.226 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 1 (hold_falling) | rise_constraint [16] | 3.41797 | 3.66211 | +0.244 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 1 (hold_falling) | rise_constraint [18] | 19.043 | 18.7256 | -0.317 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 1 (hold_falling) | rise_constraint [21] | -5.00488 | -4.75464 | +0.250 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 1 (hold_falling) | rise_constraint [22] | -3.58887 | -3.33252 | +0.256 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 1 (hold_falling) | rise_constraint [28] | -13.7573 | -13.4583 | +0.299 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 1 (hold_falling) | rise_constraint [30] | -9.2041 | -8.88672 | +0.317 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 1 (hold_falling) | rise_constraint [34] | 38.4521 | 38.623 | +0.171 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 1 (hold_falling) | rise_constraint [38] | -16.2598 | -15.8203 | +0.439 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 1 (hold_falling) | rise_constraint [42] | -45.8832 | -45.5872 | +0.296 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 1 (hold_falling) | rise_constraint [43] | -44.2627 | -44.1132 | +0.150 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 1 (hold_falling) | rise_constraint [44] | -41.3513 | -41.1987 | +0.153 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 1 (hold_falling) | rise_constraint [46] | -24.4385 | -24.2676 | +0.171 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 1 (hold_falling) | fall_constraint [2] | -15.8081 | -16.0339 | -0.226 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 1 (hold_falling) | fall_constraint [3] | -14.0137 | -14.2639 | -0.250 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 1 (hold_falling) | fall_constraint [6] | -7.69653 | -7.84454 | -0.148 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 1 (hold_falling) | fall_constraint [7] | -19.8669 | -19.6533 | +0.214 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 1 (hold_falling) | fall_constraint [14] | -21.6797 | -21.4539 | +0.226 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 1 (hold_falling) | fall_constraint [15] | -20.6421 | -20.4102 | +0.232 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 1 (hold_falling) | fall_constraint [27] | -13.0127 | -12.854 | +0.159 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 1 (hold_falling) | fall_constraint [28] | -31.4026 | -31.1035 | +0.299 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 1 (hold_falling) | fall_constraint [29] | -30.2124 | -29.9072 | +0.305 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 1 (hold_falling) | fall_constraint [41] | -21.4844 | -21.2891 | +0.195 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 1 (hold_falling) | fall_constraint [44] | -47.76 | -47.6074 | +0.153 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | rise_constraint [0] | -1.0376 | -0.622559 | +0.415 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | rise_constraint [1] | -2.34985 | -1.70898 | +0.641 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | rise_constraint [2] | -4.96826 | -4.29077 | +0.677 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | rise_constraint [3] | -10.26 | -9.75952 | +0.500 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | rise_constraint [4] | -20.0378 | -19.4397 | +0.598 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | rise_constraint [5] | -32.5317 | -31.7383 | +0.793 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | rise_constraint [6] | -47.2153 | -45.7352 | +1.480 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | rise_constraint [7] | -0.213623 | 0.427246 | +0.641 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | rise_constraint [8] | -1.09863 | -0.65918 | +0.439 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | rise_constraint [9] | -3.71094 | -3.24707 | +0.464 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | rise_constraint [10] | -9.48486 | -8.45947 | +1.025 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | rise_constraint [11] | -18.6157 | -18.0054 | +0.610 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | rise_constraint [12] | -30.6152 | -30.2124 | +0.403 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | rise_constraint [13] | -45.9076 | -44.2627 | +1.645 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | rise_constraint [16] | -1.46484 | -1.2207 | +0.244 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | rise_constraint [17] | -6.98242 | -6.44531 | +0.537 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | rise_constraint [18] | -16.5039 | -15.8691 | +0.635 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | rise_constraint [19] | -28.6377 | -28.2227 | +0.415 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | rise_constraint [20] | -43.9453 | -42.4194 | +1.526 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | rise_constraint [21] | 7.25708 | 7.00684 | -0.250 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | rise_constraint [22] | 5.3833 | 5.63965 | +0.256 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | rise_constraint [23] | 2.68555 | 2.9541 | +0.269 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | rise_constraint [24] | -2.92969 | -2.63672 | +0.293 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | rise_constraint [25] | -12.9883 | -12.3047 | +0.684 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | rise_constraint [27] | -40.625 | -40.1489 | +0.476 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | rise_constraint [28] | 16.1499 | 15.8508 | -0.299 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | rise_constraint [30] | 10.791 | 11.4258 | +0.635 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | rise_constraint [34] | -36.0596 | -35.7178 | +0.342 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | rise_constraint [36] | 27.3926 | 27.7954 | +0.403 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | rise_constraint [38] | 18.457 | 18.8965 | +0.439 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | rise_constraint [40] | -7.76367 | -7.61719 | +0.146 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | rise_constraint [41] | -27.1484 | -26.5625 | +0.586 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | rise_constraint [42] | 47.9553 | 48.5474 | +0.592 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | rise_constraint [43] | 46.9543 | 47.1039 | +0.150 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | rise_constraint [44] | 43.4875 | 44.0979 | +0.610 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | rise_constraint [45] | 37.7686 | 38.0859 | +0.317 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | rise_constraint [46] | 26.8311 | 27.002 | +0.171 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | rise_constraint [47] | 10.5469 | 11.1328 | +0.586 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | rise_constraint [48] | -9.52148 | -9.27734 | +0.244 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | fall_constraint [2] | 16.7114 | 16.9373 | +0.226 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | fall_constraint [3] | 15.2649 | 15.5151 | +0.250 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | fall_constraint [4] | 15.8508 | 17.0471 | +1.196 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | fall_constraint [5] | 21.4233 | 23.407 | +1.984 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | fall_constraint [6] | 35.6705 | 38.9267 | +3.256 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | fall_constraint [7] | 20.7214 | 20.5078 | -0.214 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | fall_constraint [10] | 16.1499 | 16.4062 | +0.256 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | fall_constraint [11] | 17.395 | 17.7002 | +0.305 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | fall_constraint [12] | 21.7529 | 23.7671 | +2.014 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | fall_constraint [13] | 35.141 | 39.328 | +4.187 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | fall_constraint [14] | 22.583 | 22.3572 | -0.226 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | fall_constraint [18] | 18.4082 | 19.043 | +0.635 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | fall_constraint [19] | 23.6572 | 24.4873 | +0.830 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | fall_constraint [20] | 36.9263 | 39.0625 | +2.136 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | fall_constraint [22] | 24.6094 | 24.8657 | +0.256 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | fall_constraint [25] | 20.166 | 20.8496 | +0.684 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | fall_constraint [27] | 33.0078 | 36.9751 | +3.967 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | fall_constraint [28] | 32.5989 | 32.2998 | -0.299 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | fall_constraint [32] | 23.8281 | 24.2187 | +0.391 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | fall_constraint [33] | 24.9023 | 25.8789 | +0.977 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | fall_constraint [34] | 31.6162 | 33.1543 | +1.538 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | fall_constraint [37] | 37.7686 | 37.3535 | -0.415 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | fall_constraint [40] | 27.6855 | 27.832 | +0.146 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | fall_constraint [41] | 29.1016 | 30.4688 | +1.367 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | fall_constraint [42] | 52.9877 | 52.6917 | -0.296 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | fall_constraint [43] | 51.59 | 51.4404 | -0.150 ps |
| DHLx1_ASAP7_75t_R | pin (D) timing 2 (setup_falling) | fall_constraint [48] | 32.7148 | 33.4473 | +0.733 ps |
