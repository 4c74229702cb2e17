# Leakage components per state

Each state of each cell is set up by its switching sequence in an ngspice transient (decks/cell_tran.sp, the same runs as the Liberty) and then solved as a settled operating point in the probe deck (decks/cell_probe.sp): the operating point of decks/cell_op.sp with a 0 V source in series with every drain, gate, source and bulk of every device, so each device's four terminal currents are measured. The VDD current is split by following the current through the cell (src/cell/components.rs): what enters at the VDD pin is channel current until it crosses a bulk terminal (then **junction/GIDL**: drain/source-to-bulk current, which on this model card is all GIDL; the junction diode currents are zero) or a gate terminal (then **gate** tunnelling); every net and every device mixes what flows into it in proportion. What leaves at the VSS pin (or into an input driver) then carries the VDD current split by the mechanism that let it through. So the GIDL current of an off nmos below an on pmos counts as junction/GIDL, not as the pmos's channel current. **Closure** = (channel + junction/GIDL + gate) / VDD current − 1, from measured currents only: it is Kirchhoff's law over all probe sources, not zero by construction. **Probe vs op**: the probe deck's VDD current against the operating point without probes that the Liberty uses (the probe deck converges only at abstol 1 pA where the Liberty's op uses 1 fA; this column shows what that costs). Input-pin current (gate current drawn from or sunk by the input drivers) is listed apart; it is not VDD current. A state with no probe operating point (SDFHx2 R at FF −40 C, state CLK=1 D=1 SE=0 SI=0 QN=0: every operating point ends in NaN) is sampled at the settled end of a transient hold of that state alone with the same probe sources (decks/cell_tran.sp with the probe subckt), and split from the time averages (meas AVG) of the same terminal currents over the hold's last half, as the Liberty samples such states; its probe vs op reads "hold" (there is no operating point to compare with).

Written by `jleak components` (83 ngspice processes this run, 469 cache hits, 449 s).

## Reading

- **SS_150C** (7 cells): channel 99.8–99.8 %, junction/GIDL 0.1–0.1 %, gate 0.1–0.1 % of the VDD current. So the leakage is subthreshold channel current: stacking (the off-stack factor) and a higher-Vt flavour act on all of it.
- **FF_M40C** (7 cells): channel 3.8–4.3 %, junction/GIDL 89.2–90.1 %, gate 6.3–7.1 % of the VDD current. So most of the leakage is drain-to-bulk GIDL of off devices, which stacking does not reduce (each off device's drain still sees the full supply to its bulk); per fin it is nearly the same in every flavour and at every temperature (reports/device-fit.md, components table), so Vt choice does not move it either.

## Summary

Shares are of the summed VDD current of the states with a split.

| cell | corner | states (with a split) | mean leakage (pW) | channel | junction/GIDL | gate | worst closure | worst probe vs op |
|---|---|---|---|---|---|---|---|---|
| DFFHQNx1_ASAP7_75t_R | SS_150C | 8 (8 split) | 12821.3 | 99.8 % | 0.1 % | 0.1 % | +0.00 % | -0.00 % |
| DFFHQNx1_ASAP7_75t_R | FF_M40C | 8 (8 split) | 67.9 | 3.9 % | 89.9 % | 6.5 % | +1.18 % | -1.51 % |
| DFFLQNx1_ASAP7_75t_R | SS_150C | 8 (8 split) | 12821.3 | 99.8 % | 0.1 % | 0.1 % | +0.01 % | +0.00 % |
| DFFLQNx1_ASAP7_75t_R | FF_M40C | 8 (8 split) | 68.0 | 3.9 % | 89.8 % | 6.5 % | +0.91 % | +0.65 % |
| SDFHx2_ASAP7_75t_R | SS_150C | 32 (32 split) | 18034.2 | 99.8 % | 0.1 % | 0.1 % | -0.00 % | +0.00 % |
| SDFHx2_ASAP7_75t_R | FF_M40C | 32 (32 split) | 92.2 | 4.0 % | 89.2 % | 7.1 % | -1.20 % | -1.32 % |
| DFFASRHQNx1_ASAP7_75t_R | SS_150C | 20 (20 split) | 16536.5 | 99.8 % | 0.1 % | 0.1 % | +0.01 % | +0.00 % |
| DFFASRHQNx1_ASAP7_75t_R | FF_M40C | 20 (20 split) | 85.8 | 3.8 % | 90.1 % | 6.4 % | +0.87 % | +2.06 % |
| DHLx1_ASAP7_75t_R | SS_150C | 6 (6 split) | 10686.7 | 99.8 % | 0.1 % | 0.1 % | +0.00 % | -0.00 % |
| DHLx1_ASAP7_75t_R | FF_M40C | 6 (6 split) | 54.9 | 3.9 % | 89.7 % | 6.6 % | +0.76 % | -0.27 % |
| DLLx2_ASAP7_75t_R | SS_150C | 6 (6 split) | 13561.1 | 99.8 % | 0.1 % | 0.1 % | -0.00 % | +0.00 % |
| DLLx2_ASAP7_75t_R | FF_M40C | 6 (6 split) | 69.1 | 4.2 % | 89.9 % | 6.3 % | +1.03 % | -0.11 % |
| ICGx1_ASAP7_75t_R | SS_150C | 12 (12 split) | 18483.7 | 99.8 % | 0.1 % | 0.1 % | +0.00 % | -0.00 % |
| ICGx1_ASAP7_75t_R | FF_M40C | 12 (12 split) | 84.9 | 4.3 % | 89.3 % | 6.5 % | -0.57 % | -0.51 % |

## DFFHQNx1_ASAP7_75t_R at SS_150C (0.63 V)

| state | leakage (pW) | channel | junction/GIDL | gate | closure | probe vs op | input-pin current (pA) |
|---|---|---|---|---|---|---|---|
| `CLK=0 D=0 QN=0` | 15048.77 | 99.8 % | 0.1 % | 0.1 % | +0.00 % | -0.00 % | 5.087 |
| `CLK=0 D=0 QN=1` | 9835.31 | 99.7 % | 0.2 % | 0.1 % | +0.00 % | +0.00 % | 5.087 |
| `CLK=0 D=1 QN=0` | 15642.24 | 99.9 % | 0.1 % | 0.1 % | -0.00 % | +0.00 % | 4.786 |
| `CLK=0 D=1 QN=1` | 14258.71 | 99.8 % | 0.1 % | 0.1 % | +0.00 % | +0.00 % | 4.786 |
| `CLK=1 D=0 QN=0` | 16376.66 | 99.9 % | 0.1 % | 0.0 % | +0.00 % | -0.00 % | 3.341 |
| `CLK=1 D=0 QN=1` | 8503.02 | 99.6 % | 0.3 % | 0.1 % | -0.00 % | +0.00 % | 3.356 |
| `CLK=1 D=1 QN=0` | 13675.35 | 99.9 % | 0.1 % | 0.0 % | +0.00 % | +0.00 % | 4.383 |
| `CLK=1 D=1 QN=1` | 9230.11 | 99.7 % | 0.2 % | 0.1 % | -0.00 % | +0.00 % | 4.371 |

## DFFHQNx1_ASAP7_75t_R at FF_M40C (0.77 V)

| state | leakage (pW) | channel | junction/GIDL | gate | closure | probe vs op | input-pin current (pA) |
|---|---|---|---|---|---|---|---|
| `CLK=0 D=0 QN=0` | 66.48 | 4.5 % | 88.2 % | 7.7 % | +0.42 % | -0.16 % | 1.646 |
| `CLK=0 D=0 QN=1` | 85.61 | 3.3 % | 91.3 % | 5.6 % | +0.26 % | -0.08 % | 1.646 |
| `CLK=0 D=1 QN=0` | 56.62 | 5.3 % | 86.3 % | 9.7 % | +1.18 % | -0.02 % | 2.196 |
| `CLK=0 D=1 QN=1` | 75.81 | 3.9 % | 90.2 % | 6.9 % | +0.95 % | -0.69 % | 2.196 |
| `CLK=1 D=0 QN=0` | 40.01 | 6.4 % | 85.4 % | 9.4 % | +1.16 % | -1.51 % | 1.284 |
| `CLK=1 D=0 QN=1` | 89.39 | 2.6 % | 92.9 % | 4.2 % | -0.30 % | +0.07 % | 1.286 |
| `CLK=1 D=1 QN=0` | 39.83 | 5.4 % | 85.8 % | 9.0 % | +0.12 % | — | 2.356 |
| `CLK=1 D=1 QN=1` | 89.50 | 3.0 % | 92.8 % | 3.9 % | -0.30 % | +0.00 % | 2.354 |

## DFFLQNx1_ASAP7_75t_R at SS_150C (0.63 V)

| state | leakage (pW) | channel | junction/GIDL | gate | closure | probe vs op | input-pin current (pA) |
|---|---|---|---|---|---|---|---|
| `CLK=0 D=0 QN=0` | 16378.07 | 99.9 % | 0.1 % | 0.1 % | +0.00 % | +0.00 % | 3.700 |
| `CLK=0 D=0 QN=1` | 8504.34 | 99.6 % | 0.3 % | 0.1 % | +0.01 % | +0.00 % | 3.715 |
| `CLK=0 D=1 QN=0` | 13676.72 | 99.9 % | 0.1 % | 0.1 % | +0.00 % | +0.00 % | 4.742 |
| `CLK=0 D=1 QN=1` | 9231.51 | 99.7 % | 0.2 % | 0.1 % | +0.00 % | +0.00 % | 4.730 |
| `CLK=1 D=0 QN=0` | 15047.37 | 99.8 % | 0.1 % | 0.1 % | +0.00 % | +0.00 % | 4.728 |
| `CLK=1 D=0 QN=1` | 9833.91 | 99.7 % | 0.2 % | 0.1 % | +0.00 % | +0.00 % | 4.728 |
| `CLK=1 D=1 QN=0` | 15640.85 | 99.9 % | 0.1 % | 0.1 % | -0.00 % | +0.00 % | 4.427 |
| `CLK=1 D=1 QN=1` | 14257.32 | 99.8 % | 0.1 % | 0.1 % | -0.00 % | +0.00 % | 4.427 |

## DFFLQNx1_ASAP7_75t_R at FF_M40C (0.77 V)

| state | leakage (pW) | channel | junction/GIDL | gate | closure | probe vs op | input-pin current (pA) |
|---|---|---|---|---|---|---|---|
| `CLK=0 D=0 QN=0` | 40.88 | 6.2 % | 83.6 % | 11.0 % | +0.82 % | +0.65 % | 1.106 |
| `CLK=0 D=0 QN=1` | 90.13 | 2.5 % | 92.1 % | 4.9 % | -0.51 % | +0.14 % | 1.108 |
| `CLK=0 D=1 QN=0` | 40.18 | 5.3 % | 85.1 % | 10.6 % | +0.91 % | — | 2.178 |
| `CLK=0 D=1 QN=1` | 90.24 | 3.2 % | 92.0 % | 5.2 % | +0.40 % | +0.01 % | 2.176 |
| `CLK=1 D=0 QN=0` | 65.87 | 4.4 % | 89.1 % | 6.2 % | -0.39 % | +0.12 % | 1.824 |
| `CLK=1 D=0 QN=1` | 84.91 | 3.0 % | 92.3 % | 4.8 % | +0.04 % | -0.02 % | 1.824 |
| `CLK=1 D=1 QN=0` | 55.89 | 4.7 % | 87.4 % | 8.4 % | +0.51 % | -0.04 % | 2.374 |
| `CLK=1 D=1 QN=1` | 75.81 | 4.1 % | 90.2 % | 6.1 % | +0.31 % | +0.00 % | 2.374 |

## SDFHx2_ASAP7_75t_R at SS_150C (0.63 V)

| state | leakage (pW) | channel | junction/GIDL | gate | closure | probe vs op | input-pin current (pA) |
|---|---|---|---|---|---|---|---|
| `CLK=0 D=0 SE=0 SI=0 QN=0` | 20479.36 | 99.8 % | 0.1 % | 0.1 % | +0.00 % | +0.00 % | 10.601 |
| `CLK=0 D=0 SE=0 SI=0 QN=1` | 11994.25 | 99.6 % | 0.3 % | 0.1 % | +0.00 % | +0.00 % | 10.601 |
| `CLK=0 D=0 SE=0 SI=1 QN=0` | 21160.56 | 99.8 % | 0.1 % | 0.1 % | -0.00 % | +0.00 % | 8.858 |
| `CLK=0 D=0 SE=0 SI=1 QN=1` | 12675.29 | 99.6 % | 0.3 % | 0.1 % | -0.00 % | +0.00 % | 8.858 |
| `CLK=0 D=0 SE=1 SI=0 QN=0` | 21564.28 | 99.8 % | 0.1 % | 0.1 % | +0.00 % | -0.00 % | 11.436 |
| `CLK=0 D=0 SE=1 SI=0 QN=1` | 13079.00 | 99.6 % | 0.2 % | 0.1 % | +0.00 % | -0.00 % | 11.436 |
| `CLK=0 D=0 SE=1 SI=1 QN=0` | 25908.32 | 99.9 % | 0.0 % | 0.0 % | +0.00 % | -0.00 % | 9.891 |
| `CLK=0 D=0 SE=1 SI=1 QN=1` | 21265.14 | 99.8 % | 0.1 % | 0.1 % | +0.00 % | -0.00 % | 9.891 |
| `CLK=0 D=1 SE=0 SI=0 QN=0` | 24754.24 | 99.9 % | 0.1 % | 0.1 % | +0.00 % | -0.00 % | 5.965 |
| `CLK=0 D=1 SE=0 SI=0 QN=1` | 20111.07 | 99.8 % | 0.1 % | 0.1 % | -0.00 % | -0.00 % | 5.965 |
| `CLK=0 D=1 SE=0 SI=1 QN=0` | 24696.25 | 99.9 % | 0.1 % | 0.1 % | +0.00 % | +0.00 % | 8.616 |
| `CLK=0 D=1 SE=0 SI=1 QN=1` | 20053.07 | 99.8 % | 0.1 % | 0.1 % | +0.00 % | +0.00 % | 8.616 |
| `CLK=0 D=1 SE=1 SI=0 QN=0` | 22245.95 | 99.8 % | 0.1 % | 0.1 % | -0.00 % | +0.00 % | 8.502 |
| `CLK=0 D=1 SE=1 SI=0 QN=1` | 13760.58 | 99.7 % | 0.2 % | 0.1 % | +0.00 % | -0.00 % | 8.502 |
| `CLK=0 D=1 SE=1 SI=1 QN=0` | 25899.80 | 99.9 % | 0.0 % | 0.0 % | +0.00 % | -0.00 % | 10.920 |
| `CLK=0 D=1 SE=1 SI=1 QN=1` | 21256.62 | 99.8 % | 0.1 % | 0.1 % | +0.00 % | -0.00 % | 10.920 |
| `CLK=1 D=0 SE=0 SI=0 QN=0` | 21294.35 | 99.9 % | 0.1 % | 0.1 % | +0.00 % | +0.00 % | 7.544 |
| `CLK=1 D=0 SE=0 SI=0 QN=1` | 10285.03 | 99.6 % | 0.3 % | 0.1 % | +0.00 % | -0.00 % | 7.575 |
| `CLK=1 D=0 SE=0 SI=1 QN=0` | 21291.34 | 99.9 % | 0.1 % | 0.1 % | +0.00 % | +0.00 % | 8.573 |
| `CLK=1 D=0 SE=0 SI=1 QN=1` | 10371.32 | 99.6 % | 0.3 % | 0.1 % | -0.00 % | -0.00 % | 8.258 |
| `CLK=1 D=0 SE=1 SI=0 QN=0` | 22379.01 | 99.9 % | 0.0 % | 0.0 % | +0.00 % | +0.00 % | 8.395 |
| `CLK=1 D=0 SE=1 SI=0 QN=1` | 11369.79 | 99.6 % | 0.2 % | 0.1 % | +0.00 % | +0.00 % | 8.422 |
| `CLK=1 D=0 SE=1 SI=1 QN=0` | 20455.11 | 99.9 % | 0.0 % | 0.0 % | +0.00 % | +0.00 % | 9.440 |
| `CLK=1 D=0 SE=1 SI=1 QN=1` | 11972.92 | 99.7 % | 0.2 % | 0.1 % | -0.00 % | +0.00 % | 9.425 |
| `CLK=1 D=1 SE=0 SI=0 QN=0` | 19370.05 | 99.9 % | 0.1 % | 0.1 % | +0.00 % | +0.00 % | 8.802 |
| `CLK=1 D=1 SE=0 SI=0 QN=1` | 10888.25 | 99.6 % | 0.3 % | 0.1 % | +0.00 % | +0.00 % | 8.574 |
| `CLK=1 D=1 SE=0 SI=1 QN=0` | 19369.03 | 99.9 % | 0.1 % | 0.1 % | +0.00 % | +0.00 % | 9.737 |
| `CLK=1 D=1 SE=0 SI=1 QN=1` | 10887.26 | 99.6 % | 0.3 % | 0.1 % | -0.00 % | +0.00 % | 9.604 |
| `CLK=1 D=1 SE=1 SI=0 QN=0` | 22375.98 | 99.9 % | 0.0 % | 0.0 % | +0.00 % | +0.00 % | 9.424 |
| `CLK=1 D=1 SE=1 SI=0 QN=1` | 11456.00 | 99.7 % | 0.2 % | 0.1 % | +0.00 % | +0.00 % | 9.100 |
| `CLK=1 D=1 SE=1 SI=1 QN=0` | 20453.39 | 99.9 % | 0.0 % | 0.0 % | +0.00 % | -0.00 % | 10.470 |
| `CLK=1 D=1 SE=1 SI=1 QN=1` | 11971.93 | 99.7 % | 0.2 % | 0.1 % | +0.00 % | +0.00 % | 10.455 |

## SDFHx2_ASAP7_75t_R at FF_M40C (0.77 V)

| state | leakage (pW) | channel | junction/GIDL | gate | closure | probe vs op | input-pin current (pA) |
|---|---|---|---|---|---|---|---|
| `CLK=0 D=0 SE=0 SI=0 QN=0` | 95.87 | 4.2 % | 87.2 % | 8.7 % | +0.10 % | +0.03 % | 3.181 |
| `CLK=0 D=0 SE=0 SI=0 QN=1` | 139.59 | 2.6 % | 92.3 % | 5.7 % | +0.55 % | hold | 3.224 |
| `CLK=0 D=0 SE=0 SI=1 QN=0` | 95.25 | 4.7 % | 87.1 % | 8.4 % | +0.16 % | -0.03 % | 2.838 |
| `CLK=0 D=0 SE=0 SI=1 QN=1` | 139.92 | 3.1 % | 91.6 % | 5.5 % | +0.19 % | -0.01 % | 2.838 |
| `CLK=0 D=0 SE=1 SI=0 QN=0` | 85.84 | 4.5 % | 87.6 % | 8.2 % | +0.27 % | -0.05 % | 4.337 |
| `CLK=0 D=0 SE=1 SI=0 QN=1` | 130.52 | 3.0 % | 92.1 % | 5.1 % | +0.16 % | — | 4.337 |
| `CLK=0 D=0 SE=1 SI=1 QN=0` | 59.50 | 7.0 % | 82.0 % | 11.8 % | +0.77 % | -0.01 % | 4.426 |
| `CLK=0 D=0 SE=1 SI=1 QN=1` | 104.96 | 4.1 % | 89.5 % | 6.3 % | -0.07 % | -0.08 % | 4.427 |
| `CLK=0 D=1 SE=0 SI=0 QN=0` | 68.93 | 6.2 % | 83.3 % | 11.5 % | +0.91 % | -0.01 % | 2.599 |
| `CLK=0 D=1 SE=0 SI=0 QN=1` | 113.54 | 3.7 % | 90.3 % | 6.7 % | +0.70 % | — | 2.599 |
| `CLK=0 D=1 SE=0 SI=1 QN=0` | 68.92 | 5.8 % | 83.3 % | 11.3 % | +0.36 % | +0.02 % | 4.033 |
| `CLK=0 D=1 SE=0 SI=1 QN=1` | 113.98 | 3.7 % | 90.0 % | 6.6 % | +0.30 % | +0.46 % | 4.033 |
| `CLK=0 D=1 SE=1 SI=0 QN=0` | 85.25 | 5.0 % | 87.3 % | 7.4 % | -0.25 % | -0.12 % | 3.509 |
| `CLK=0 D=1 SE=1 SI=0 QN=1` | 129.94 | 3.2 % | 92.0 % | 4.8 % | +0.10 % | +0.06 % | 3.509 |
| `CLK=0 D=1 SE=1 SI=1 QN=0` | 59.26 | 6.9 % | 82.4 % | 11.2 % | +0.51 % | +0.00 % | 5.497 |
| `CLK=0 D=1 SE=1 SI=1 QN=1` | 104.65 | 4.4 % | 89.8 % | 6.0 % | +0.18 % | +0.00 % | 5.497 |
| `CLK=1 D=0 SE=0 SI=0 QN=0` | 52.52 | 6.3 % | 81.3 % | 12.8 % | +0.49 % | -1.32 % | 2.337 |
| `CLK=1 D=0 SE=0 SI=0 QN=1` | 127.11 | 2.6 % | 92.2 % | 5.3 % | +0.16 % | — | 2.342 |
| `CLK=1 D=0 SE=0 SI=1 QN=0` | 52.48 | 6.1 % | 81.5 % | 12.0 % | -0.38 % | hold | 2.812 |
| `CLK=1 D=0 SE=0 SI=1 QN=1` | 126.69 | 2.5 % | 92.5 % | 5.4 % | +0.39 % | — | 2.968 |
| `CLK=1 D=0 SE=1 SI=0 QN=0` | 42.54 | 7.6 % | 80.3 % | 12.5 % | +0.52 % | -0.41 % | 3.496 |
| `CLK=1 D=0 SE=1 SI=0 QN=1` | 117.22 | 2.8 % | 92.7 % | 5.0 % | +0.52 % | -0.09 % | 3.501 |
| `CLK=1 D=0 SE=1 SI=1 QN=0` | 41.98 | 6.6 % | 81.4 % | 12.9 % | +0.87 % | hold | 4.171 |
| `CLK=1 D=0 SE=1 SI=1 QN=1` | 117.35 | 3.1 % | 92.7 % | 4.5 % | +0.34 % | -0.01 % | 4.566 |
| `CLK=1 D=1 SE=0 SI=0 QN=0` | 51.63 | 5.4 % | 82.7 % | 12.7 % | +0.83 % | hold | 3.428 |
| `CLK=1 D=1 SE=0 SI=0 QN=1` | 125.89 | 2.7 % | 92.9 % | 4.7 % | +0.31 % | hold | 2.821 |
| `CLK=1 D=1 SE=0 SI=1 QN=0` | 52.00 | 5.0 % | 82.2 % | 12.5 % | -0.34 % | hold | 4.104 |
| `CLK=1 D=1 SE=0 SI=1 QN=1` | 127.05 | 2.9 % | 92.2 % | 5.2 % | +0.36 % | -0.00 % | 4.502 |
| `CLK=1 D=1 SE=1 SI=0 QN=0` | 42.58 | 7.3 % | 80.6 % | 12.1 % | +0.06 % | -0.32 % | 4.300 |
| `CLK=1 D=1 SE=1 SI=0 QN=1` | 116.74 | 2.6 % | 92.9 % | 4.4 % | -0.06 % | +0.01 % | 3.952 |
| `CLK=1 D=1 SE=1 SI=1 QN=0` | 42.37 | 6.9 % | 80.7 % | 11.2 % | -1.20 % | — | 5.639 |
| `CLK=1 D=1 SE=1 SI=1 QN=1` | 117.11 | 3.2 % | 92.8 % | 4.3 % | +0.23 % | +0.00 % | 5.636 |

## DFFASRHQNx1_ASAP7_75t_R at SS_150C (0.63 V)

| state | leakage (pW) | channel | junction/GIDL | gate | closure | probe vs op | input-pin current (pA) |
|---|---|---|---|---|---|---|---|
| `CLK=0 D=0 RESETN=0 SETN=0 QN=0` | 12147.40 | 99.7 % | 0.2 % | 0.1 % | +0.00 % | +0.00 % | 11.454 |
| `CLK=0 D=0 RESETN=0 SETN=1 QN=1` | 15595.56 | 99.8 % | 0.1 % | 0.1 % | +0.00 % | +0.00 % | 10.210 |
| `CLK=0 D=0 RESETN=1 SETN=0 QN=0` | 14117.42 | 99.7 % | 0.2 % | 0.1 % | +0.00 % | -0.00 % | 10.732 |
| `CLK=0 D=0 RESETN=1 SETN=1 QN=0` | 19952.78 | 99.8 % | 0.1 % | 0.1 % | -0.00 % | +0.00 % | 11.211 |
| `CLK=0 D=0 RESETN=1 SETN=1 QN=1` | 16143.72 | 99.8 % | 0.1 % | 0.1 % | -0.00 % | +0.00 % | 11.227 |
| `CLK=0 D=1 RESETN=0 SETN=0 QN=0` | 17676.56 | 99.8 % | 0.1 % | 0.1 % | +0.00 % | +0.00 % | 10.233 |
| `CLK=0 D=1 RESETN=0 SETN=1 QN=1` | 19891.70 | 99.8 % | 0.1 % | 0.1 % | +0.00 % | +0.00 % | 9.867 |
| `CLK=0 D=1 RESETN=1 SETN=0 QN=0` | 18121.20 | 99.8 % | 0.1 % | 0.1 % | +0.00 % | -0.00 % | 9.521 |
| `CLK=0 D=1 RESETN=1 SETN=1 QN=0` | 19079.21 | 99.9 % | 0.1 % | 0.1 % | +0.00 % | +0.00 % | 10.875 |
| `CLK=0 D=1 RESETN=1 SETN=1 QN=1` | 19095.52 | 99.8 % | 0.1 % | 0.1 % | -0.00 % | +0.00 % | 10.892 |
| `CLK=1 D=0 RESETN=0 SETN=0 QN=0` | 11209.19 | 99.7 % | 0.2 % | 0.1 % | -0.00 % | +0.00 % | 9.302 |
| `CLK=1 D=0 RESETN=0 SETN=1 QN=1` | 12100.02 | 99.7 % | 0.2 % | 0.1 % | +0.00 % | -0.00 % | 8.451 |
| `CLK=1 D=0 RESETN=1 SETN=0 QN=0` | 22157.04 | 99.9 % | 0.1 % | 0.0 % | +0.00 % | +0.00 % | 8.102 |
| `CLK=1 D=0 RESETN=1 SETN=1 QN=0` | 22778.82 | 99.9 % | 0.1 % | 0.0 % | -0.00 % | -0.00 % | 9.461 |
| `CLK=1 D=0 RESETN=1 SETN=1 QN=1` | 12821.36 | 99.7 % | 0.2 % | 0.1 % | +0.01 % | -0.00 % | 9.466 |
| `CLK=1 D=1 RESETN=0 SETN=0 QN=0` | 11934.95 | 99.7 % | 0.2 % | 0.1 % | -0.00 % | +0.00 % | 10.317 |
| `CLK=1 D=1 RESETN=0 SETN=1 QN=1` | 12826.38 | 99.7 % | 0.2 % | 0.1 % | +0.00 % | +0.00 % | 9.466 |
| `CLK=1 D=1 RESETN=1 SETN=0 QN=0` | 19457.14 | 99.9 % | 0.1 % | 0.0 % | +0.00 % | +0.00 % | 9.144 |
| `CLK=1 D=1 RESETN=1 SETN=1 QN=0` | 20076.63 | 99.9 % | 0.1 % | 0.0 % | +0.00 % | -0.00 % | 10.503 |
| `CLK=1 D=1 RESETN=1 SETN=1 QN=1` | 13547.83 | 99.8 % | 0.2 % | 0.1 % | +0.00 % | -0.00 % | 10.481 |

## DFFASRHQNx1_ASAP7_75t_R at FF_M40C (0.77 V)

| state | leakage (pW) | channel | junction/GIDL | gate | closure | probe vs op | input-pin current (pA) |
|---|---|---|---|---|---|---|---|
| `CLK=0 D=0 RESETN=0 SETN=0 QN=0` | 105.85 | 3.1 % | 91.8 % | 5.3 % | +0.28 % | +0.03 % | 3.491 |
| `CLK=0 D=0 RESETN=0 SETN=1 QN=1` | 95.94 | 3.3 % | 90.4 % | 6.8 % | +0.50 % | hold | 3.904 |
| `CLK=0 D=0 RESETN=1 SETN=0 QN=0` | 94.90 | 3.4 % | 90.2 % | 6.5 % | +0.09 % | +0.12 % | 3.862 |
| `CLK=0 D=0 RESETN=1 SETN=1 QN=0` | 74.51 | 5.2 % | 86.9 % | 7.9 % | +0.02 % | +0.10 % | 4.943 |
| `CLK=0 D=0 RESETN=1 SETN=1 QN=1` | 96.51 | 3.9 % | 89.9 % | 6.2 % | +0.01 % | -0.03 % | 4.949 |
| `CLK=0 D=1 RESETN=0 SETN=0 QN=0` | 84.34 | 4.1 % | 89.0 % | 7.3 % | +0.45 % | +2.06 % | 3.674 |
| `CLK=0 D=1 RESETN=0 SETN=1 QN=1` | 95.69 | 3.9 % | 89.9 % | 6.7 % | +0.47 % | hold | 4.336 |
| `CLK=0 D=1 RESETN=1 SETN=0 QN=0` | 71.95 | 3.5 % | 88.3 % | 9.1 % | +0.87 % | hold | 3.989 |
| `CLK=0 D=1 RESETN=1 SETN=1 QN=0` | 72.79 | 4.8 % | 87.2 % | 8.5 % | +0.54 % | +0.02 % | 5.479 |
| `CLK=0 D=1 RESETN=1 SETN=1 QN=1` | 95.65 | 4.4 % | 89.3 % | 6.4 % | +0.16 % | +0.42 % | 5.485 |
| `CLK=1 D=0 RESETN=0 SETN=0 QN=0` | 97.42 | 2.7 % | 92.5 % | 5.0 % | +0.21 % | -0.00 % | 2.971 |
| `CLK=1 D=0 RESETN=0 SETN=1 QN=1` | 98.88 | 2.3 % | 92.6 % | 5.4 % | +0.38 % | hold | 3.248 |
| `CLK=1 D=0 RESETN=1 SETN=0 QN=0` | 59.18 | 5.4 % | 86.6 % | 8.2 % | +0.29 % | -1.74 % | 3.155 |
| `CLK=1 D=0 RESETN=1 SETN=1 QN=0` | 59.35 | 6.1 % | 86.5 % | 7.5 % | +0.13 % | +0.88 % | 4.579 |
| `CLK=1 D=0 RESETN=1 SETN=1 QN=1` | 99.69 | 3.1 % | 91.8 % | 5.1 % | +0.07 % | +0.02 % | 4.576 |
| `CLK=1 D=1 RESETN=0 SETN=0 QN=0` | 97.52 | 3.3 % | 92.4 % | 4.7 % | +0.34 % | -0.08 % | 4.037 |
| `CLK=1 D=1 RESETN=0 SETN=1 QN=1` | 99.34 | 2.8 % | 92.2 % | 5.4 % | +0.42 % | hold | 4.312 |
| `CLK=1 D=1 RESETN=1 SETN=0 QN=0` | 58.18 | 4.4 % | 88.2 % | 8.0 % | +0.57 % | hold | 4.169 |
| `CLK=1 D=1 RESETN=1 SETN=1 QN=0` | 58.60 | 5.4 % | 87.5 % | 8.0 % | +0.85 % | -0.38 % | 5.651 |
| `CLK=1 D=1 RESETN=1 SETN=1 QN=1` | 99.80 | 3.6 % | 91.8 % | 4.6 % | -0.05 % | -0.01 % | 5.644 |

## DHLx1_ASAP7_75t_R at SS_150C (0.63 V)

| state | leakage (pW) | channel | junction/GIDL | gate | closure | probe vs op | input-pin current (pA) |
|---|---|---|---|---|---|---|---|
| `CLK=0 D=0 Q=0` | 10754.98 | 99.8 % | 0.1 % | 0.1 % | -0.00 % | +0.00 % | 3.715 |
| `CLK=0 D=0 Q=1` | 11448.38 | 99.8 % | 0.1 % | 0.1 % | +0.00 % | -0.00 % | 3.700 |
| `CLK=0 D=1 Q=0` | 11486.02 | 99.8 % | 0.1 % | 0.1 % | +0.00 % | +0.00 % | 4.730 |
| `CLK=0 D=1 Q=1` | 8744.51 | 99.8 % | 0.1 % | 0.1 % | +0.00 % | +0.00 % | 4.742 |
| `CLK=1 D=0 Q=0` | 11218.68 | 99.8 % | 0.1 % | 0.1 % | +0.00 % | +0.00 % | 4.728 |
| `CLK=1 D=1 Q=1` | 10467.83 | 99.8 % | 0.1 % | 0.1 % | -0.00 % | +0.00 % | 4.427 |

## DHLx1_ASAP7_75t_R at FF_M40C (0.77 V)

| state | leakage (pW) | channel | junction/GIDL | gate | closure | probe vs op | input-pin current (pA) |
|---|---|---|---|---|---|---|---|
| `CLK=0 D=0 Q=0` | 54.80 | 3.8 % | 89.1 % | 7.8 % | +0.76 % | +0.06 % | 1.108 |
| `CLK=0 D=0 Q=1` | 57.15 | 4.1 % | 89.7 % | 6.6 % | +0.38 % | -0.00 % | 1.106 |
| `CLK=0 D=1 Q=0` | 54.93 | 4.4 % | 88.9 % | 7.0 % | +0.29 % | +0.01 % | 2.176 |
| `CLK=0 D=1 Q=1` | 56.46 | 3.3 % | 90.8 % | 6.5 % | +0.56 % | +0.00 % | 2.178 |
| `CLK=1 D=0 Q=0` | 49.37 | 3.9 % | 89.4 % | 6.4 % | -0.31 % | -0.27 % | 1.824 |
| `CLK=1 D=1 Q=1` | 56.70 | 4.1 % | 90.4 % | 5.6 % | +0.15 % | +0.01 % | 2.374 |

## DLLx2_ASAP7_75t_R at SS_150C (0.63 V)

| state | leakage (pW) | channel | junction/GIDL | gate | closure | probe vs op | input-pin current (pA) |
|---|---|---|---|---|---|---|---|
| `CLK=0 D=0 Q=0` | 15723.36 | 99.9 % | 0.1 % | 0.1 % | +0.00 % | +0.00 % | 5.087 |
| `CLK=0 D=1 Q=1` | 11710.88 | 99.8 % | 0.2 % | 0.1 % | -0.00 % | +0.00 % | 4.786 |
| `CLK=1 D=0 Q=0` | 15259.29 | 99.9 % | 0.1 % | 0.1 % | -0.00 % | +0.00 % | 3.356 |
| `CLK=1 D=0 Q=1` | 12692.74 | 99.8 % | 0.2 % | 0.1 % | -0.00 % | +0.00 % | 3.341 |
| `CLK=1 D=1 Q=0` | 15994.25 | 99.9 % | 0.1 % | 0.0 % | -0.00 % | +0.00 % | 4.371 |
| `CLK=1 D=1 Q=1` | 9986.29 | 99.7 % | 0.2 % | 0.1 % | +0.00 % | +0.00 % | 4.383 |

## DLLx2_ASAP7_75t_R at FF_M40C (0.77 V)

| state | leakage (pW) | channel | junction/GIDL | gate | closure | probe vs op | input-pin current (pA) |
|---|---|---|---|---|---|---|---|
| `CLK=0 D=0 Q=0` | 51.82 | 5.9 % | 84.9 % | 10.2 % | +1.03 % | -0.11 % | 1.646 |
| `CLK=0 D=1 Q=1` | 84.58 | 3.7 % | 90.9 % | 5.8 % | +0.47 % | -0.00 % | 2.196 |
| `CLK=1 D=0 Q=0` | 55.63 | 4.5 % | 87.8 % | 7.7 % | +0.01 % | -0.00 % | 1.287 |
| `CLK=1 D=0 Q=1` | 83.57 | 3.8 % | 92.0 % | 4.7 % | +0.55 % | -0.00 % | 1.283 |
| `CLK=1 D=1 Q=0` | 55.88 | 5.0 % | 87.4 % | 7.5 % | -0.07 % | +0.04 % | 2.354 |
| `CLK=1 D=1 Q=1` | 82.88 | 3.2 % | 92.8 % | 4.1 % | +0.06 % | +0.00 % | 2.356 |

## ICGx1_ASAP7_75t_R at SS_150C (0.63 V)

| state | leakage (pW) | channel | junction/GIDL | gate | closure | probe vs op | input-pin current (pA) |
|---|---|---|---|---|---|---|---|
| `CLK=0 ENA=0 SE=0 GCLK=0` | 13828.86 | 99.7 % | 0.2 % | 0.1 % | +0.00 % | +0.00 % | 12.852 |
| `CLK=0 ENA=0 SE=1 GCLK=0` | 14037.67 | 99.7 % | 0.2 % | 0.1 % | -0.00 % | -0.00 % | 12.440 |
| `CLK=0 ENA=1 SE=0 GCLK=0` | 14111.66 | 99.7 % | 0.2 % | 0.1 % | +0.00 % | +0.00 % | 13.478 |
| `CLK=0 ENA=1 SE=1 GCLK=0` | 12311.11 | 99.7 % | 0.2 % | 0.1 % | +0.00 % | -0.00 % | 14.180 |
| `CLK=1 ENA=0 SE=0 GCLK=0` | 16766.73 | 99.8 % | 0.1 % | 0.1 % | +0.00 % | +0.00 % | 7.881 |
| `CLK=1 ENA=0 SE=0 GCLK=1` | 22556.77 | 99.8 % | 0.1 % | 0.1 % | +0.00 % | +0.00 % | 12.200 |
| `CLK=1 ENA=0 SE=1 GCLK=0` | 20739.24 | 99.9 % | 0.1 % | 0.0 % | +0.00 % | +0.00 % | 5.388 |
| `CLK=1 ENA=0 SE=1 GCLK=1` | 23092.79 | 99.9 % | 0.1 % | 0.0 % | -0.00 % | -0.00 % | 9.718 |
| `CLK=1 ENA=1 SE=0 GCLK=0` | 20813.19 | 99.9 % | 0.1 % | 0.0 % | -0.00 % | +0.00 % | 6.425 |
| `CLK=1 ENA=1 SE=0 GCLK=1` | 23166.69 | 99.9 % | 0.1 % | 0.0 % | -0.00 % | -0.00 % | 10.755 |
| `CLK=1 ENA=1 SE=1 GCLK=0` | 19013.17 | 99.9 % | 0.1 % | 0.0 % | -0.00 % | -0.00 % | 7.128 |
| `CLK=1 ENA=1 SE=1 GCLK=1` | 21366.59 | 99.9 % | 0.1 % | 0.0 % | -0.00 % | -0.00 % | 11.458 |

## ICGx1_ASAP7_75t_R at FF_M40C (0.77 V)

| state | leakage (pW) | channel | junction/GIDL | gate | closure | probe vs op | input-pin current (pA) |
|---|---|---|---|---|---|---|---|
| `CLK=0 ENA=0 SE=0 GCLK=0` | 130.86 | 2.3 % | 91.4 % | 6.0 % | -0.19 % | — | 4.807 |
| `CLK=0 ENA=0 SE=1 GCLK=0` | 114.70 | 3.4 % | 90.5 % | 6.4 % | +0.23 % | -0.05 % | 4.814 |
| `CLK=0 ENA=1 SE=0 GCLK=0` | 114.96 | 3.5 % | 90.3 % | 6.7 % | +0.46 % | +0.02 % | 5.036 |
| `CLK=0 ENA=1 SE=1 GCLK=0` | 114.51 | 3.1 % | 90.7 % | 6.3 % | +0.07 % | +0.01 % | 5.752 |
| `CLK=1 ENA=0 SE=0 GCLK=0` | 88.25 | 4.4 % | 90.0 % | 6.1 % | +0.50 % | +0.01 % | 3.477 |
| `CLK=1 ENA=0 SE=0 GCLK=1` | 102.76 | 4.4 % | 89.1 % | 6.4 % | -0.08 % | +0.02 % | 5.810 |
| `CLK=1 ENA=0 SE=1 GCLK=0` | 52.03 | 6.9 % | 86.9 % | 5.9 % | -0.29 % | +0.01 % | 2.881 |
| `CLK=1 ENA=0 SE=1 GCLK=1` | 65.64 | 5.2 % | 87.3 % | 7.0 % | -0.57 % | -0.00 % | 5.215 |
| `CLK=1 ENA=1 SE=0 GCLK=0` | 52.22 | 6.7 % | 86.7 % | 6.5 % | -0.09 % | +0.02 % | 3.102 |
| `CLK=1 ENA=1 SE=0 GCLK=1` | 65.70 | 5.3 % | 87.3 % | 7.4 % | -0.05 % | -0.20 % | 5.437 |
| `CLK=1 ENA=1 SE=1 GCLK=0` | 51.56 | 6.3 % | 87.8 % | 6.1 % | +0.21 % | -0.51 % | 3.818 |
| `CLK=1 ENA=1 SE=1 GCLK=1` | 65.40 | 5.1 % | 87.8 % | 7.2 % | +0.06 % | +0.12 % | 6.153 |
