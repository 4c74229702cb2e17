# Leakage components per state

Each state of each cell is set up by its switching sequence in an ngspice transient and then solved as a settled operating point (decks/cell_tran.sp, decks/cell_op.sp; the same runs as the Liberty). The VDD current is split by the mechanism through which it enters the cell at the devices' VDD-connected terminals, from the BSIM-CMG operating-point currents of every device: **channel** (subthreshold `ids` of a device with source or drain on VDD), **gate** (tunnelling `igs`+`igcs`, `igd`+`igcd` at VDD-side terminals, `igtot` of gates tied to VDD) and **junction/GIDL** (`ijsb`+`igisl`, `ijdb`+`igidl` of a source or drain on a different net from its bulk, one of them on VDD). Closure = (sum of the three) / measured VDD current − 1: it shows that the split accounts for the whole current. Input-pin gate current (drawn from the drivers, not VDD) is listed apart. Shares in the summary are over the states with an operating point; a state whose operating point did not converge (sampled at the end of the transient hold instead, see src/cell/leakage.rs) has no split.

Written by `jleak components` (251 ngspice processes this run, 248 cache hits, 465 s).

**Not characterised (1):**

- SDFHx2_ASAP7_75t_R at FF_M40C:   run folder kept: /tmp/jleak-spice/run-3389-250-379391452), and the transient: cell SDFHx2_ASAP7_75t_R at FF 0.77 V -40 C, state 24 (CLK=1 D=1 SE=0 SI=0 QN=0), transient end: VDD current still moving: 6.723685418709678e-11 A then 6.685768842258066e-11 A over the window

## Summary

| cell | corner | states (with a split) | mean leakage (pW) | channel | gate | junction/GIDL | worst closure |
|---|---|---|---|---|---|---|---|
| DFFHQNx1_ASAP7_75t_R | SS_150C | 8 (8 split) | 12821.3 | 100 % | 0 % | 0 % | +0.00 % |
| DFFHQNx1_ASAP7_75t_R | FF_M40C | 8 (7 split) | 68.1 | 100 % | 0 % | 0 % | +1.23 % |
| DFFLQNx1_ASAP7_75t_R | SS_150C | 8 (8 split) | 12821.3 | 100 % | 0 % | 0 % | +0.00 % |
| DFFLQNx1_ASAP7_75t_R | FF_M40C | 8 (7 split) | 68.0 | 100 % | 0 % | 0 % | +2.33 % |
| SDFHx2_ASAP7_75t_R | SS_150C | 32 (32 split) | 18034.2 | 100 % | 0 % | 0 % | +0.00 % |
| DFFASRHQNx1_ASAP7_75t_R | SS_150C | 20 (20 split) | 16536.6 | 100 % | 0 % | 0 % | +0.00 % |
| DFFASRHQNx1_ASAP7_75t_R | FF_M40C | 20 (16 split) | 85.5 | 100 % | 0 % | 0 % | +1.90 % |
| DHLx1_ASAP7_75t_R | SS_150C | 6 (6 split) | 10686.7 | 100 % | 0 % | 0 % | +0.00 % |
| DHLx1_ASAP7_75t_R | FF_M40C | 6 (6 split) | 54.9 | 100 % | 0 % | 0 % | +0.00 % |
| DLLx2_ASAP7_75t_R | SS_150C | 6 (6 split) | 13561.1 | 100 % | 0 % | 0 % | +0.00 % |
| DLLx2_ASAP7_75t_R | FF_M40C | 6 (6 split) | 69.1 | 100 % | 0 % | 0 % | -0.00 % |
| ICGx1_ASAP7_75t_R | SS_150C | 12 (12 split) | 18483.7 | 100 % | 0 % | 0 % | +0.00 % |
| ICGx1_ASAP7_75t_R | FF_M40C | 12 (11 split) | 84.9 | 100 % | 0 % | 0 % | +0.50 % |

## DFFHQNx1_ASAP7_75t_R at SS_150C (0.63 V)

| state | leakage (pW) | channel | gate | junction/GIDL | closure | input-pin gate current (pA) |
|---|---|---|---|---|---|---|
| `CLK=0 D=0 QN=0` | 15048.77 | 100 % | 0 % | 0 % | +0.00 % | 5.087 |
| `CLK=0 D=0 QN=1` | 9835.31 | 100 % | 0 % | 0 % | +0.00 % | 5.087 |
| `CLK=0 D=1 QN=0` | 15642.24 | 100 % | 0 % | 0 % | +0.00 % | 4.786 |
| `CLK=0 D=1 QN=1` | 14258.71 | 100 % | 0 % | 0 % | +0.00 % | 4.786 |
| `CLK=1 D=0 QN=0` | 16376.66 | 100 % | 0 % | 0 % | +0.00 % | 3.341 |
| `CLK=1 D=0 QN=1` | 8503.02 | 100 % | 0 % | 0 % | +0.00 % | 3.356 |
| `CLK=1 D=1 QN=0` | 13675.35 | 100 % | 0 % | 0 % | +0.00 % | 4.383 |
| `CLK=1 D=1 QN=1` | 9230.11 | 100 % | 0 % | 0 % | +0.00 % | 4.371 |

## DFFHQNx1_ASAP7_75t_R at FF_M40C (0.77 V)

| state | leakage (pW) | channel | gate | junction/GIDL | closure | input-pin gate current (pA) |
|---|---|---|---|---|---|---|
| `CLK=0 D=0 QN=0` | 66.59 | 100 % | 0 % | 0 % | +0.00 % | 1.646 |
| `CLK=0 D=0 QN=1` | 85.68 | 100 % | 0 % | 0 % | +0.00 % | 1.646 |
| `CLK=0 D=1 QN=0` | 56.63 | 100 % | 0 % | 0 % | -0.00 % | 2.196 |
| `CLK=0 D=1 QN=1` | 76.33 | 100 % | 0 % | 0 % | +0.51 % | 2.196 |
| `CLK=1 D=0 QN=0` | 40.62 | 100 % | 1 % | 0 % | +1.23 % | 1.284 |
| `CLK=1 D=0 QN=1` | 89.33 | 100 % | 0 % | 0 % | -0.00 % | 1.287 |
| `CLK=1 D=1 QN=0` | 39.73 | — | — | — | no operating point: sampled at the end of the transient hold, no split | 2.189 |
| `CLK=1 D=1 QN=1` | 89.50 | 100 % | 0 % | 0 % | -0.00 % | 2.354 |

## DFFLQNx1_ASAP7_75t_R at SS_150C (0.63 V)

| state | leakage (pW) | channel | gate | junction/GIDL | closure | input-pin gate current (pA) |
|---|---|---|---|---|---|---|
| `CLK=0 D=0 QN=0` | 16378.07 | 100 % | 0 % | 0 % | +0.00 % | 3.700 |
| `CLK=0 D=0 QN=1` | 8504.34 | 100 % | 0 % | 0 % | +0.00 % | 3.715 |
| `CLK=0 D=1 QN=0` | 13676.72 | 100 % | 0 % | 0 % | +0.00 % | 4.742 |
| `CLK=0 D=1 QN=1` | 9231.51 | 100 % | 0 % | 0 % | +0.00 % | 4.730 |
| `CLK=1 D=0 QN=0` | 15047.37 | 100 % | 0 % | 0 % | +0.00 % | 4.728 |
| `CLK=1 D=0 QN=1` | 9833.91 | 100 % | 0 % | 0 % | +0.00 % | 4.728 |
| `CLK=1 D=1 QN=0` | 15640.85 | 100 % | 0 % | 0 % | +0.00 % | 4.427 |
| `CLK=1 D=1 QN=1` | 14257.32 | 100 % | 0 % | 0 % | +0.00 % | 4.427 |

## DFFLQNx1_ASAP7_75t_R at FF_M40C (0.77 V)

| state | leakage (pW) | channel | gate | junction/GIDL | closure | input-pin gate current (pA) |
|---|---|---|---|---|---|---|
| `CLK=0 D=0 QN=0` | 40.62 | 102 % | 1 % | 0 % | +2.33 % | 1.106 |
| `CLK=0 D=0 QN=1` | 90.01 | 100 % | 0 % | 0 % | -0.00 % | 1.108 |
| `CLK=0 D=1 QN=0` | 40.46 | — | — | — | no operating point: sampled at the end of the transient hold, no split | 2.011 |
| `CLK=0 D=1 QN=1` | 90.23 | 100 % | 0 % | 0 % | -0.00 % | 2.176 |
| `CLK=1 D=0 QN=0` | 65.79 | 100 % | 0 % | 0 % | +0.00 % | 1.824 |
| `CLK=1 D=0 QN=1` | 84.93 | 99 % | 1 % | 0 % | +0.00 % | 1.824 |
| `CLK=1 D=1 QN=0` | 55.91 | 100 % | 0 % | 0 % | +0.00 % | 2.374 |
| `CLK=1 D=1 QN=1` | 75.81 | 100 % | 0 % | 0 % | -0.00 % | 2.374 |

## SDFHx2_ASAP7_75t_R at SS_150C (0.63 V)

| state | leakage (pW) | channel | gate | junction/GIDL | closure | input-pin gate current (pA) |
|---|---|---|---|---|---|---|
| `CLK=0 D=0 SE=0 SI=0 QN=0` | 20479.39 | 100 % | 0 % | 0 % | +0.00 % | 10.601 |
| `CLK=0 D=0 SE=0 SI=0 QN=1` | 11994.07 | 100 % | 0 % | 0 % | +0.00 % | 10.601 |
| `CLK=0 D=0 SE=0 SI=1 QN=0` | 21160.57 | 100 % | 0 % | 0 % | +0.00 % | 8.858 |
| `CLK=0 D=0 SE=0 SI=1 QN=1` | 12675.29 | 100 % | 0 % | 0 % | +0.00 % | 8.858 |
| `CLK=0 D=0 SE=1 SI=0 QN=0` | 21564.31 | 100 % | 0 % | 0 % | +0.00 % | 11.436 |
| `CLK=0 D=0 SE=1 SI=0 QN=1` | 13079.01 | 100 % | 0 % | 0 % | +0.00 % | 11.436 |
| `CLK=0 D=0 SE=1 SI=1 QN=0` | 25908.32 | 100 % | 0 % | 0 % | +0.00 % | 9.891 |
| `CLK=0 D=0 SE=1 SI=1 QN=1` | 21265.13 | 100 % | 0 % | 0 % | +0.00 % | 9.891 |
| `CLK=0 D=1 SE=0 SI=0 QN=0` | 24754.24 | 100 % | 0 % | 0 % | +0.00 % | 5.965 |
| `CLK=0 D=1 SE=0 SI=0 QN=1` | 20111.07 | 100 % | 0 % | 0 % | +0.00 % | 5.965 |
| `CLK=0 D=1 SE=0 SI=1 QN=0` | 24696.24 | 100 % | 0 % | 0 % | +0.00 % | 8.616 |
| `CLK=0 D=1 SE=0 SI=1 QN=1` | 20053.07 | 100 % | 0 % | 0 % | +0.00 % | 8.616 |
| `CLK=0 D=1 SE=1 SI=0 QN=0` | 22245.91 | 100 % | 0 % | 0 % | +0.00 % | 8.502 |
| `CLK=0 D=1 SE=1 SI=0 QN=1` | 13760.63 | 100 % | 0 % | 0 % | +0.00 % | 8.502 |
| `CLK=0 D=1 SE=1 SI=1 QN=0` | 25899.80 | 100 % | 0 % | 0 % | +0.00 % | 10.920 |
| `CLK=0 D=1 SE=1 SI=1 QN=1` | 21256.63 | 100 % | 0 % | 0 % | +0.00 % | 10.920 |
| `CLK=1 D=0 SE=0 SI=0 QN=0` | 21294.36 | 100 % | 0 % | 0 % | +0.00 % | 7.544 |
| `CLK=1 D=0 SE=0 SI=0 QN=1` | 10285.05 | 100 % | 0 % | 0 % | +0.00 % | 7.575 |
| `CLK=1 D=0 SE=0 SI=1 QN=0` | 21291.27 | 100 % | 0 % | 0 % | +0.00 % | 8.573 |
| `CLK=1 D=0 SE=0 SI=1 QN=1` | 10371.23 | 100 % | 0 % | 0 % | +0.00 % | 8.258 |
| `CLK=1 D=0 SE=1 SI=0 QN=0` | 22379.03 | 100 % | 0 % | 0 % | +0.00 % | 8.395 |
| `CLK=1 D=0 SE=1 SI=0 QN=1` | 11369.79 | 100 % | 0 % | 0 % | +0.00 % | 8.422 |
| `CLK=1 D=0 SE=1 SI=1 QN=0` | 20455.09 | 100 % | 0 % | 0 % | +0.00 % | 9.440 |
| `CLK=1 D=0 SE=1 SI=1 QN=1` | 11972.92 | 100 % | 0 % | 0 % | +0.00 % | 9.425 |
| `CLK=1 D=1 SE=0 SI=0 QN=0` | 19370.06 | 100 % | 0 % | 0 % | +0.00 % | 8.802 |
| `CLK=1 D=1 SE=0 SI=0 QN=1` | 10888.25 | 100 % | 0 % | 0 % | +0.00 % | 8.574 |
| `CLK=1 D=1 SE=0 SI=1 QN=0` | 19369.02 | 100 % | 0 % | 0 % | +0.00 % | 9.737 |
| `CLK=1 D=1 SE=0 SI=1 QN=1` | 10887.25 | 100 % | 0 % | 0 % | +0.00 % | 9.604 |
| `CLK=1 D=1 SE=1 SI=0 QN=0` | 22375.95 | 100 % | 0 % | 0 % | +0.00 % | 9.424 |
| `CLK=1 D=1 SE=1 SI=0 QN=1` | 11456.03 | 100 % | 0 % | 0 % | +0.00 % | 9.100 |
| `CLK=1 D=1 SE=1 SI=1 QN=0` | 20453.47 | 100 % | 0 % | 0 % | +0.00 % | 10.470 |
| `CLK=1 D=1 SE=1 SI=1 QN=1` | 11971.94 | 100 % | 0 % | 0 % | +0.00 % | 10.455 |

## DFFASRHQNx1_ASAP7_75t_R at SS_150C (0.63 V)

| state | leakage (pW) | channel | gate | junction/GIDL | closure | input-pin gate current (pA) |
|---|---|---|---|---|---|---|
| `CLK=0 D=0 RESETN=0 SETN=0 QN=0` | 12147.46 | 100 % | 0 % | 0 % | +0.00 % | 11.454 |
| `CLK=0 D=0 RESETN=0 SETN=1 QN=1` | 15595.75 | 100 % | 0 % | 0 % | +0.00 % | 10.210 |
| `CLK=0 D=0 RESETN=1 SETN=0 QN=0` | 14117.49 | 100 % | 0 % | 0 % | +0.00 % | 10.732 |
| `CLK=0 D=0 RESETN=1 SETN=1 QN=0` | 19952.78 | 100 % | 0 % | 0 % | +0.00 % | 11.211 |
| `CLK=0 D=0 RESETN=1 SETN=1 QN=1` | 16143.69 | 100 % | 0 % | 0 % | +0.00 % | 11.227 |
| `CLK=0 D=1 RESETN=0 SETN=0 QN=0` | 17676.49 | 100 % | 0 % | 0 % | +0.00 % | 10.233 |
| `CLK=0 D=1 RESETN=0 SETN=1 QN=1` | 19891.63 | 100 % | 0 % | 0 % | +0.00 % | 9.867 |
| `CLK=0 D=1 RESETN=1 SETN=0 QN=0` | 18121.26 | 100 % | 0 % | 0 % | +0.00 % | 9.521 |
| `CLK=0 D=1 RESETN=1 SETN=1 QN=0` | 19079.21 | 100 % | 0 % | 0 % | +0.00 % | 10.875 |
| `CLK=0 D=1 RESETN=1 SETN=1 QN=1` | 19095.52 | 100 % | 0 % | 0 % | +0.00 % | 10.892 |
| `CLK=1 D=0 RESETN=0 SETN=0 QN=0` | 11209.19 | 100 % | 0 % | 0 % | +0.00 % | 9.302 |
| `CLK=1 D=0 RESETN=0 SETN=1 QN=1` | 12100.17 | 100 % | 0 % | 0 % | +0.00 % | 8.451 |
| `CLK=1 D=0 RESETN=1 SETN=0 QN=0` | 22157.11 | 100 % | 0 % | 0 % | +0.00 % | 8.102 |
| `CLK=1 D=0 RESETN=1 SETN=1 QN=0` | 22778.77 | 100 % | 0 % | 0 % | +0.00 % | 9.461 |
| `CLK=1 D=0 RESETN=1 SETN=1 QN=1` | 12821.37 | 100 % | 0 % | 0 % | +0.00 % | 9.466 |
| `CLK=1 D=1 RESETN=0 SETN=0 QN=0` | 11934.99 | 100 % | 0 % | 0 % | +0.00 % | 10.317 |
| `CLK=1 D=1 RESETN=0 SETN=1 QN=1` | 12826.44 | 100 % | 0 % | 0 % | +0.00 % | 9.466 |
| `CLK=1 D=1 RESETN=1 SETN=0 QN=0` | 19457.26 | 100 % | 0 % | 0 % | +0.00 % | 9.144 |
| `CLK=1 D=1 RESETN=1 SETN=1 QN=0` | 20076.64 | 100 % | 0 % | 0 % | +0.00 % | 10.503 |
| `CLK=1 D=1 RESETN=1 SETN=1 QN=1` | 13547.84 | 100 % | 0 % | 0 % | +0.00 % | 10.481 |

## DFFASRHQNx1_ASAP7_75t_R at FF_M40C (0.77 V)

| state | leakage (pW) | channel | gate | junction/GIDL | closure | input-pin gate current (pA) |
|---|---|---|---|---|---|---|
| `CLK=0 D=0 RESETN=0 SETN=0 QN=0` | 105.82 | 100 % | 0 % | 0 % | -0.00 % | 3.493 |
| `CLK=0 D=0 RESETN=0 SETN=1 QN=1` | 95.08 | — | — | — | no operating point: sampled at the end of the transient hold, no split | 3.907 |
| `CLK=0 D=0 RESETN=1 SETN=0 QN=0` | 94.79 | 100 % | 0 % | 0 % | +0.01 % | 3.864 |
| `CLK=0 D=0 RESETN=1 SETN=1 QN=0` | 74.43 | 100 % | 0 % | 0 % | +0.04 % | 4.943 |
| `CLK=0 D=0 RESETN=1 SETN=1 QN=1` | 96.54 | 100 % | 1 % | 0 % | +0.03 % | 4.949 |
| `CLK=0 D=1 RESETN=0 SETN=0 QN=0` | 82.64 | 101 % | 1 % | 0 % | +1.90 % | 3.677 |
| `CLK=0 D=1 RESETN=0 SETN=1 QN=1` | 95.13 | — | — | — | no operating point: sampled at the end of the transient hold, no split | 4.334 |
| `CLK=0 D=1 RESETN=1 SETN=0 QN=0` | 71.56 | — | — | — | no operating point: sampled at the end of the transient hold, no split | 3.985 |
| `CLK=0 D=1 RESETN=1 SETN=1 QN=0` | 72.78 | 100 % | 0 % | 0 % | +0.02 % | 5.479 |
| `CLK=0 D=1 RESETN=1 SETN=1 QN=1` | 95.24 | 101 % | 0 % | 0 % | +1.06 % | 5.485 |
| `CLK=1 D=0 RESETN=0 SETN=0 QN=0` | 97.42 | 99 % | 1 % | 0 % | +0.00 % | 2.968 |
| `CLK=1 D=0 RESETN=0 SETN=1 QN=1` | 98.04 | 101 % | 1 % | 0 % | +1.30 % | 3.510 |
| `CLK=1 D=0 RESETN=1 SETN=0 QN=0` | 60.23 | 99 % | 1 % | 0 % | -0.56 % | 3.155 |
| `CLK=1 D=0 RESETN=1 SETN=1 QN=0` | 58.83 | 101 % | 1 % | 0 % | +1.68 % | 4.579 |
| `CLK=1 D=0 RESETN=1 SETN=1 QN=1` | 99.67 | 100 % | 0 % | 0 % | +0.02 % | 4.577 |
| `CLK=1 D=1 RESETN=0 SETN=0 QN=0` | 97.60 | 100 % | 0 % | 0 % | -0.00 % | 4.035 |
| `CLK=1 D=1 RESETN=0 SETN=1 QN=1` | 98.04 | 101 % | 0 % | 0 % | +1.79 % | 4.577 |
| `CLK=1 D=1 RESETN=1 SETN=0 QN=0` | 57.56 | — | — | — | no operating point: sampled at the end of the transient hold, no split | 4.137 |
| `CLK=1 D=1 RESETN=1 SETN=1 QN=0` | 58.83 | 101 % | 0 % | 0 % | +0.98 % | 5.650 |
| `CLK=1 D=1 RESETN=1 SETN=1 QN=1` | 99.80 | 100 % | 0 % | 0 % | +0.02 % | 5.644 |

## DHLx1_ASAP7_75t_R at SS_150C (0.63 V)

| state | leakage (pW) | channel | gate | junction/GIDL | closure | input-pin gate current (pA) |
|---|---|---|---|---|---|---|
| `CLK=0 D=0 Q=0` | 10754.98 | 100 % | 0 % | 0 % | +0.00 % | 3.715 |
| `CLK=0 D=0 Q=1` | 11448.38 | 100 % | 0 % | 0 % | +0.00 % | 3.700 |
| `CLK=0 D=1 Q=0` | 11486.02 | 100 % | 0 % | 0 % | +0.00 % | 4.730 |
| `CLK=0 D=1 Q=1` | 8744.51 | 100 % | 0 % | 0 % | +0.00 % | 4.742 |
| `CLK=1 D=0 Q=0` | 11218.68 | 100 % | 0 % | 0 % | +0.00 % | 4.728 |
| `CLK=1 D=1 Q=1` | 10467.83 | 100 % | 0 % | 0 % | +0.00 % | 4.427 |

## DHLx1_ASAP7_75t_R at FF_M40C (0.77 V)

| state | leakage (pW) | channel | gate | junction/GIDL | closure | input-pin gate current (pA) |
|---|---|---|---|---|---|---|
| `CLK=0 D=0 Q=0` | 54.76 | 100 % | 0 % | 0 % | +0.00 % | 1.109 |
| `CLK=0 D=0 Q=1` | 57.15 | 99 % | 1 % | 0 % | +0.00 % | 1.106 |
| `CLK=0 D=1 Q=0` | 54.93 | 100 % | 0 % | 0 % | +0.00 % | 2.176 |
| `CLK=0 D=1 Q=1` | 56.46 | 100 % | 0 % | 0 % | -0.00 % | 2.178 |
| `CLK=1 D=0 Q=0` | 49.50 | 99 % | 1 % | 0 % | -0.00 % | 1.824 |
| `CLK=1 D=1 Q=1` | 56.70 | 100 % | 0 % | 0 % | +0.00 % | 2.374 |

## DLLx2_ASAP7_75t_R at SS_150C (0.63 V)

| state | leakage (pW) | channel | gate | junction/GIDL | closure | input-pin gate current (pA) |
|---|---|---|---|---|---|---|
| `CLK=0 D=0 Q=0` | 15723.36 | 100 % | 0 % | 0 % | +0.00 % | 5.087 |
| `CLK=0 D=1 Q=1` | 11710.88 | 100 % | 0 % | 0 % | +0.00 % | 4.786 |
| `CLK=1 D=0 Q=0` | 15259.29 | 100 % | 0 % | 0 % | +0.00 % | 3.356 |
| `CLK=1 D=0 Q=1` | 12692.74 | 100 % | 0 % | 0 % | +0.00 % | 3.341 |
| `CLK=1 D=1 Q=0` | 15994.25 | 100 % | 0 % | 0 % | +0.00 % | 4.371 |
| `CLK=1 D=1 Q=1` | 9986.29 | 100 % | 0 % | 0 % | +0.00 % | 4.383 |

## DLLx2_ASAP7_75t_R at FF_M40C (0.77 V)

| state | leakage (pW) | channel | gate | junction/GIDL | closure | input-pin gate current (pA) |
|---|---|---|---|---|---|---|
| `CLK=0 D=0 Q=0` | 51.88 | 100 % | 0 % | 0 % | -0.00 % | 1.646 |
| `CLK=0 D=1 Q=1` | 84.58 | 100 % | 0 % | 0 % | -0.00 % | 2.196 |
| `CLK=1 D=0 Q=0` | 55.64 | 100 % | 0 % | 0 % | -0.00 % | 1.287 |
| `CLK=1 D=0 Q=1` | 83.57 | 99 % | 1 % | 0 % | +0.00 % | 1.283 |
| `CLK=1 D=1 Q=0` | 55.86 | 100 % | 0 % | 0 % | +0.00 % | 2.354 |
| `CLK=1 D=1 Q=1` | 82.87 | 100 % | 0 % | 0 % | +0.00 % | 2.356 |

## ICGx1_ASAP7_75t_R at SS_150C (0.63 V)

| state | leakage (pW) | channel | gate | junction/GIDL | closure | input-pin gate current (pA) |
|---|---|---|---|---|---|---|
| `CLK=0 ENA=0 SE=0 GCLK=0` | 13828.86 | 100 % | 0 % | 0 % | +0.00 % | 12.852 |
| `CLK=0 ENA=0 SE=1 GCLK=0` | 14037.67 | 100 % | 0 % | 0 % | +0.00 % | 12.440 |
| `CLK=0 ENA=1 SE=0 GCLK=0` | 14111.66 | 100 % | 0 % | 0 % | +0.00 % | 13.478 |
| `CLK=0 ENA=1 SE=1 GCLK=0` | 12311.11 | 100 % | 0 % | 0 % | +0.00 % | 14.180 |
| `CLK=1 ENA=0 SE=0 GCLK=0` | 16766.73 | 100 % | 0 % | 0 % | +0.00 % | 7.881 |
| `CLK=1 ENA=0 SE=0 GCLK=1` | 22556.77 | 100 % | 0 % | 0 % | +0.00 % | 12.200 |
| `CLK=1 ENA=0 SE=1 GCLK=0` | 20739.24 | 100 % | 0 % | 0 % | +0.00 % | 5.388 |
| `CLK=1 ENA=0 SE=1 GCLK=1` | 23092.80 | 100 % | 0 % | 0 % | +0.00 % | 9.718 |
| `CLK=1 ENA=1 SE=0 GCLK=0` | 20813.19 | 100 % | 0 % | 0 % | +0.00 % | 6.425 |
| `CLK=1 ENA=1 SE=0 GCLK=1` | 23166.69 | 100 % | 0 % | 0 % | +0.00 % | 10.755 |
| `CLK=1 ENA=1 SE=1 GCLK=0` | 19013.18 | 100 % | 0 % | 0 % | +0.00 % | 7.128 |
| `CLK=1 ENA=1 SE=1 GCLK=1` | 21366.63 | 100 % | 0 % | 0 % | +0.00 % | 11.458 |

## ICGx1_ASAP7_75t_R at FF_M40C (0.77 V)

| state | leakage (pW) | channel | gate | junction/GIDL | closure | input-pin gate current (pA) |
|---|---|---|---|---|---|---|
| `CLK=0 ENA=0 SE=0 GCLK=0` | 130.37 | — | — | — | no operating point: sampled at the end of the transient hold, no split | 4.855 |
| `CLK=0 ENA=0 SE=1 GCLK=0` | 114.76 | 100 % | 0 % | 0 % | -0.00 % | 4.814 |
| `CLK=0 ENA=1 SE=0 GCLK=0` | 114.94 | 100 % | 0 % | 0 % | +0.00 % | 5.036 |
| `CLK=0 ENA=1 SE=1 GCLK=0` | 114.50 | 100 % | 0 % | 0 % | -0.00 % | 5.753 |
| `CLK=1 ENA=0 SE=0 GCLK=0` | 88.25 | 100 % | 0 % | 0 % | +0.00 % | 3.477 |
| `CLK=1 ENA=0 SE=0 GCLK=1` | 102.74 | 100 % | 0 % | 0 % | -0.00 % | 5.810 |
| `CLK=1 ENA=0 SE=1 GCLK=0` | 52.02 | 99 % | 1 % | 0 % | +0.00 % | 2.881 |
| `CLK=1 ENA=0 SE=1 GCLK=1` | 65.64 | 100 % | 0 % | 0 % | +0.00 % | 5.215 |
| `CLK=1 ENA=1 SE=0 GCLK=0` | 52.22 | 99 % | 1 % | 0 % | +0.00 % | 3.102 |
| `CLK=1 ENA=1 SE=0 GCLK=1` | 65.83 | 99 % | 1 % | 0 % | +0.00 % | 5.437 |
| `CLK=1 ENA=1 SE=1 GCLK=0` | 51.82 | 100 % | 1 % | 0 % | +0.50 % | 3.817 |
| `CLK=1 ENA=1 SE=1 GCLK=1` | 65.32 | 100 % | 0 % | 0 % | -0.00 % | 6.153 |

## Reading (hand-written; `make components` regenerates the part above)

- The split is **not yet trustworthy** and issue 9 stays open for it. It books every state as
  100 % channel. Gate tunnelling reads as 0 % after rounding: a few hundredths of a per cent
  at 150 C. Junction/GIDL reads as exactly 0: the BSIM-CMG operating-point variables
  `ijsb`, `ijdb`, `igidl` and `igisl` are 0 with this model card. But the device sweeps
  (reports/device-fit.md) show a bulk-terminal current that matters at −40 C. The
  closure of +0.5 to +2.3 % at FF −40 C shows where the split misses or double-books
  current: an operating-point `ids` counted at a VDD terminal also carries current that
  leaves through another device. The next step is to take the split from terminal currents
  (measurement sources on each device terminal in the deck) instead of operating-point
  variables.
- Leakage values themselves are the Liberty's (same runs, same checks).
- SDFHx2 at FF −40 C was not characterised. In one state (CLK=1 D=1 SE=0 SI=0 QN=0) no
  operating point converged, and the 10 µs hold had not settled (0.57 % drift over its last
  5 µs, bound 0.5 %). A longer hold for such states is the fix, not a wider bound.
