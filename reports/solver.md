# Own transient solver against ngspice

1104 states compared: median |error| 0.05 %, worst -1.76 %; 0 beyond the 5 % bound; 0 failed.

Written by `jleak prove-solver` in 1100 s (199 ngspice processes this run, 1053 cache hits). Device tables swept at [-40.0, 25.0, 50.0, 75.0, 100.0, 150.0] C; compared at [0.0, 125.0] C, which the tables never saw (temperature interpolation: quadratic in 1/T through the three nearest swept temperatures). Corners [SS, FF].

## Method

- **Reference.** ngspice on the full CDL transistor netlist: the state's switching sequence in a transient (power-up or operating-point start, 200 ps steps, 10 ps edges, 10 µs hold), then the DC operating point seeded with the transient's end (`cell::leakage::state_leakage`, the engine of the Liberty flow): the fully settled state. The figure compared is the VDD current.
- **Own solver** (`src/solver/`). Modified nodal analysis over the cell's free nodes (internal nets and outputs; VDD, VSS and inputs are driven), backward Euler, Newton with a 0.2 V update limit per iteration (converged below 1 nV), dense LU (nalgebra). The run powers up from 0 V (50 ps ramp), applies the same switching sequence, and holds. Steps restart at 0.1 ps at every waveform corner and grow 4x per step while no node moves by 1 mV, else 2x (1.2x, 0.7x when a step moves a node by more than 20, 50 mV; a step moving a node by over 0.1 V is retried shorter).
- **Settle criterion.** After the last input event: at least 1 ms of hold, and three consecutive steps, each at least a third of the time since the event, in which no node moves by 1 µV or more and the VDD current changes by less than 1e-5 relative. Not settled within 1 s: an error naming cell, state and corner. The leakage is the VDD current at that point; the settle time shown is when the VDD current entered a 1 % band around it for good.
- **Devices.** ngspice tables of one nmos and one pmos fin (l = 20 nm, every device of the seven cells) per flavour, corner and temperature (`decks/solver_devices.sp`): the model's own terminal currents (ids, ideff, iseff, igtot) over gate and source voltages −0.1..0.9 V in 25 mV steps and 28 drain-source voltages 2.5 mV..0.95 V, relative to the bulk. Stored as ln(ids/(1−e^(−Vds/VT))) (cubic Hermite interpolation, C1) and asinh(I/1 fA) of the gate current, the bulk current (junction, GIDL: at 0 C the larger part of an off device's drain current) and the source's non-channel share (trilinear). Vd < Vs by swapping drain and source, pmos by symmetry. Currents scale with nfin: measured in ngspice, ids, ideff and igtot of nfin=3 and 12 devices are 3.000 and 12.000 times those of nfin=1 to 6 digits (SS, 0 and 125 C). Temperatures in the tables: −40, 25, 50, 75, 100, 150 C; between them, each stored quantity is quadratic in 1/T through the three nearest (0 C from −40, 25, 50; 125 C from 75, 100, 150).
- **Capacitances.** Constant gate-source and gate-drain capacitances per fin (`decks/solver_caps.sp`: BSIM-CMG cgs, cgd, mean of the off and on bias at 25 C, 19 aF (SS) to 27 aF (FF) each; gate-bulk is zero), and the decks' 1 fF load on every output. Junction capacitances are zero in the model for these cells (no source/drain areas in the CDL: cjst = cjdt = 0). The extracted netlists' parasitic capacitors are not used: the ngspice reference runs the CDL netlist, and capacitances change how fast a state settles, not where.
- **Where the error is.** It is largest at 0 C on R (worst −1.76 %, DFFASRHQNx1 SS CLK=0 D=1 RESETN=1 SETN=0 QN=0) and comes from the temperature interpolation: the same state at 25 C, a table temperature, is +0.01 % off (`jleak settle ... --temp 25 --check`).

## By flavour, corner and temperature

| flavour | corner | T (C) | states | median abs error | worst | longest own settle time (s) |
|---|---|---|---|---|---|---|
| R | SS | 0 | 92 | 0.29 % | -1.76 % | 2.54e-05 |
| R | SS | 125 | 92 | 0.03 % | -0.03 % | 9.75e-08 |
| R | FF | 0 | 92 | 0.21 % | -0.30 % | 1.57e-05 |
| R | FF | 125 | 92 | 0.03 % | -0.04 % | 7.83e-08 |
| L | SS | 0 | 92 | 0.14 % | -0.18 % | 2.01e-06 |
| L | SS | 125 | 92 | 0.04 % | -0.05 % | 1.93e-08 |
| L | FF | 0 | 92 | 0.11 % | -0.14 % | 1.49e-06 |
| L | FF | 125 | 92 | 0.04 % | -0.05 % | 1.30e-08 |
| SL | SS | 0 | 92 | 0.02 % | +0.05 % | 1.82e-07 |
| SL | SS | 125 | 92 | 0.07 % | -0.09 % | 3.02e-09 |
| SL | FF | 0 | 92 | 0.03 % | +0.08 % | 1.36e-07 |
| SL | FF | 125 | 92 | 0.08 % | -0.10 % | 2.13e-09 |

## Histogram

![histogram](solver.svg)

```
     < -20 % |    0 
-20 .. -10 % |    0 
 -10 .. -5 % |    0 
  -5 .. -2 % |    0 
  -2 .. -1 % |    4 #
   -1 .. 1 % | 1099 ##################################################
    1 .. 2 % |    1 #
    2 .. 5 % |    0 
   5 .. 10 % |    0 
  10 .. 20 % |    0 
      ≥ 20 % |    0 
```

## Settling waveforms

VDD current and the slowest internal node against log time after the last input event, own solver (solid) and ngspice transient (dashed).

DFFHQNx1_ASAP7_75t_R SS 0 C, CLK=0 D=1 QN=0: VDD current

![DFFHQNx1_ASAP7_75t_R SS 0 C, CLK=0 D=1 QN=0: VDD current](solver-settle-0-current.svg)

DFFHQNx1_ASAP7_75t_R SS 0 C, CLK=0 D=1 QN=0: node pd2

![DFFHQNx1_ASAP7_75t_R SS 0 C, CLK=0 D=1 QN=0: node pd2](solver-settle-0-node.svg)

DFFHQNx1_ASAP7_75t_R SS 125 C, CLK=1 D=0 QN=1: VDD current

![DFFHQNx1_ASAP7_75t_R SS 125 C, CLK=1 D=0 QN=1: VDD current](solver-settle-1-current.svg)

DFFHQNx1_ASAP7_75t_R SS 125 C, CLK=1 D=0 QN=1: node pd1

![DFFHQNx1_ASAP7_75t_R SS 125 C, CLK=1 D=0 QN=1: node pd1](solver-settle-1-node.svg)

DHLx1_ASAP7_75t_R SS 0 C, CLK=0 D=0 Q=1: VDD current

![DHLx1_ASAP7_75t_R SS 0 C, CLK=0 D=0 Q=1: VDD current](solver-settle-2-current.svg)

DHLx1_ASAP7_75t_R SS 0 C, CLK=0 D=0 Q=1: node pd1

![DHLx1_ASAP7_75t_R SS 0 C, CLK=0 D=0 Q=1: node pd1](solver-settle-2-node.svg)

SDFHx2_ASAP7_75t_R SS 125 C, CLK=0 D=0 SE=1 SI=1 QN=0: VDD current

![SDFHx2_ASAP7_75t_R SS 125 C, CLK=0 D=0 SE=1 SI=1 QN=0: VDD current](solver-settle-3-current.svg)

SDFHx2_ASAP7_75t_R SS 125 C, CLK=0 D=0 SE=1 SI=1 QN=0: node pd2

![SDFHx2_ASAP7_75t_R SS 125 C, CLK=0 D=0 SE=1 SI=1 QN=0: node pd2](solver-settle-3-node.svg)

## Every state

| cell | corner | T (C) | state | own (pA) | ngspice (pA) | error | ngspice by | own settle time (s) |
|---|---|---|---|---|---|---|---|---|
| DFFHQNx1_ASAP7_75t_R | SS | 0 | CLK=0 D=0 QN=0 | 57.960 | 58.035 | -0.13 % | OperatingPoint | 1.60e-6 |
| DFFHQNx1_ASAP7_75t_R | SS | 0 | CLK=0 D=0 QN=1 | 58.190 | 58.347 | -0.27 % | OperatingPoint | 1.30e-6 |
| DFFHQNx1_ASAP7_75t_R | SS | 0 | CLK=0 D=1 QN=0 | 51.433 | 51.554 | -0.24 % | OperatingPoint | 3.48e-6 |
| DFFHQNx1_ASAP7_75t_R | SS | 0 | CLK=0 D=1 QN=1 | 59.168 | 59.350 | -0.31 % | OperatingPoint | 1.88e-6 |
| DFFHQNx1_ASAP7_75t_R | SS | 0 | CLK=1 D=0 QN=0 | 45.921 | 45.475 | +0.98 % | OperatingPoint | 1.68e-6 |
| DFFHQNx1_ASAP7_75t_R | SS | 0 | CLK=1 D=0 QN=1 | 55.448 | 54.570 | +1.61 % | OperatingPoint | 8.37e-6 |
| DFFHQNx1_ASAP7_75t_R | SS | 0 | CLK=1 D=1 QN=0 | 40.388 | 40.927 | -1.32 % | OperatingPoint | 1.27e-6 |
| DFFHQNx1_ASAP7_75t_R | SS | 0 | CLK=1 D=1 QN=1 | 57.225 | 57.409 | -0.32 % | OperatingPoint | 2.68e-6 |
| DFFHQNx1_ASAP7_75t_R | SS | 125 | CLK=0 D=0 QN=0 | 10818.260 | 10821.327 | -0.03 % | OperatingPoint | 1.79e-8 |
| DFFHQNx1_ASAP7_75t_R | SS | 125 | CLK=0 D=0 QN=1 | 7189.907 | 7191.247 | -0.02 % | OperatingPoint | 2.81e-8 |
| DFFHQNx1_ASAP7_75t_R | SS | 125 | CLK=0 D=1 QN=0 | 11151.072 | 11154.581 | -0.03 % | OperatingPoint | 1.44e-8 |
| DFFHQNx1_ASAP7_75t_R | SS | 125 | CLK=0 D=1 QN=1 | 10272.044 | 10274.704 | -0.03 % | OperatingPoint | 7.42e-9 |
| DFFHQNx1_ASAP7_75t_R | SS | 125 | CLK=1 D=0 QN=0 | 11660.414 | 11664.143 | -0.03 % | OperatingPoint | 1.31e-8 |
| DFFHQNx1_ASAP7_75t_R | SS | 125 | CLK=1 D=0 QN=1 | 6210.310 | 6211.386 | -0.02 % | OperatingPoint | 4.89e-8 |
| DFFHQNx1_ASAP7_75t_R | SS | 125 | CLK=1 D=1 QN=0 | 9725.990 | 9728.980 | -0.03 % | OperatingPoint | 1.03e-8 |
| DFFHQNx1_ASAP7_75t_R | SS | 125 | CLK=1 D=1 QN=1 | 6769.076 | 6770.200 | -0.02 % | OperatingPoint | 2.06e-8 |
| DFFHQNx1_ASAP7_75t_R | FF | 0 | CLK=0 D=0 QN=0 | 167.357 | 167.717 | -0.21 % | OperatingPoint | 1.16e-6 |
| DFFHQNx1_ASAP7_75t_R | FF | 0 | CLK=0 D=0 QN=1 | 177.494 | 177.905 | -0.23 % | OperatingPoint | 4.65e-7 |
| DFFHQNx1_ASAP7_75t_R | FF | 0 | CLK=0 D=1 QN=0 | 143.417 | 143.682 | -0.18 % | OperatingPoint | 1.40e-7 |
| DFFHQNx1_ASAP7_75t_R | FF | 0 | CLK=0 D=1 QN=1 | 173.366 | 173.733 | -0.21 % | OperatingPoint | 8.14e-7 |
| DFFHQNx1_ASAP7_75t_R | FF | 0 | CLK=1 D=0 QN=0 | 121.892 | 122.090 | -0.16 % | OperatingPoint | 8.39e-7 |
| DFFHQNx1_ASAP7_75t_R | FF | 0 | CLK=1 D=0 QN=1 | 170.251 | 170.513 | -0.15 % | OperatingPoint | 5.66e-6 |
| DFFHQNx1_ASAP7_75t_R | FF | 0 | CLK=1 D=1 QN=0 | 108.881 | 109.097 | -0.20 % | OperatingPoint | 8.89e-7 |
| DFFHQNx1_ASAP7_75t_R | FF | 0 | CLK=1 D=1 QN=1 | 178.449 | 178.841 | -0.22 % | OperatingPoint | 1.68e-6 |
| DFFHQNx1_ASAP7_75t_R | FF | 125 | CLK=0 D=0 QN=0 | 23313.292 | 23319.529 | -0.03 % | OperatingPoint | 8.12e-9 |
| DFFHQNx1_ASAP7_75t_R | FF | 125 | CLK=0 D=0 QN=1 | 16293.573 | 16296.177 | -0.02 % | OperatingPoint | 3.07e-8 |
| DFFHQNx1_ASAP7_75t_R | FF | 125 | CLK=0 D=1 QN=0 | 23177.948 | 23185.342 | -0.03 % | OperatingPoint | 1.65e-8 |
| DFFHQNx1_ASAP7_75t_R | FF | 125 | CLK=0 D=1 QN=1 | 22109.565 | 22114.795 | -0.02 % | OperatingPoint | 4.69e-9 |
| DFFHQNx1_ASAP7_75t_R | FF | 125 | CLK=1 D=0 QN=0 | 24271.931 | 24280.209 | -0.03 % | OperatingPoint | 6.55e-9 |
| DFFHQNx1_ASAP7_75t_R | FF | 125 | CLK=1 D=0 QN=1 | 13936.947 | 13938.974 | -0.01 % | OperatingPoint | 4.14e-8 |
| DFFHQNx1_ASAP7_75t_R | FF | 125 | CLK=1 D=1 QN=0 | 19920.320 | 19926.493 | -0.03 % | OperatingPoint | 1.63e-8 |
| DFFHQNx1_ASAP7_75t_R | FF | 125 | CLK=1 D=1 QN=1 | 15475.469 | 15477.318 | -0.01 % | OperatingPoint | 1.79e-8 |
| DFFLQNx1_ASAP7_75t_R | SS | 0 | CLK=0 D=0 QN=0 | 46.475 | 46.609 | -0.29 % | OperatingPoint | 1.68e-6 |
| DFFLQNx1_ASAP7_75t_R | SS | 0 | CLK=0 D=0 QN=1 | 56.002 | 56.195 | -0.34 % | OperatingPoint | 6.08e-6 |
| DFFLQNx1_ASAP7_75t_R | SS | 0 | CLK=0 D=1 QN=0 | 40.942 | 41.076 | -0.33 % | OperatingPoint | 1.22e-6 |
| DFFLQNx1_ASAP7_75t_R | SS | 0 | CLK=0 D=1 QN=1 | 57.779 | 57.964 | -0.32 % | OperatingPoint | 2.68e-6 |
| DFFLQNx1_ASAP7_75t_R | SS | 0 | CLK=1 D=0 QN=0 | 57.406 | 57.594 | -0.33 % | OperatingPoint | 2.71e-6 |
| DFFLQNx1_ASAP7_75t_R | SS | 0 | CLK=1 D=0 QN=1 | 57.636 | 57.808 | -0.30 % | OperatingPoint | 1.34e-6 |
| DFFLQNx1_ASAP7_75t_R | SS | 0 | CLK=1 D=1 QN=0 | 50.879 | 51.012 | -0.26 % | OperatingPoint | 3.09e-6 |
| DFFLQNx1_ASAP7_75t_R | SS | 0 | CLK=1 D=1 QN=1 | 58.614 | 58.793 | -0.30 % | OperatingPoint | 1.65e-6 |
| DFFLQNx1_ASAP7_75t_R | SS | 125 | CLK=0 D=0 QN=0 | 11662.011 | 11665.938 | -0.03 % | OperatingPoint | 1.31e-8 |
| DFFLQNx1_ASAP7_75t_R | SS | 125 | CLK=0 D=0 QN=1 | 6211.907 | 6213.038 | -0.02 % | OperatingPoint | 5.69e-8 |
| DFFLQNx1_ASAP7_75t_R | SS | 125 | CLK=0 D=1 QN=0 | 9727.587 | 9730.450 | -0.03 % | OperatingPoint | 1.21e-8 |
| DFFLQNx1_ASAP7_75t_R | SS | 125 | CLK=0 D=1 QN=1 | 6770.673 | 6771.795 | -0.02 % | OperatingPoint | 2.06e-8 |
| DFFLQNx1_ASAP7_75t_R | SS | 125 | CLK=1 D=0 QN=0 | 10816.663 | 10819.627 | -0.03 % | OperatingPoint | 2.15e-8 |
| DFFLQNx1_ASAP7_75t_R | SS | 125 | CLK=1 D=0 QN=1 | 7188.311 | 7189.713 | -0.02 % | OperatingPoint | 2.76e-8 |
| DFFLQNx1_ASAP7_75t_R | SS | 125 | CLK=1 D=1 QN=0 | 11149.475 | 11152.978 | -0.03 % | OperatingPoint | 1.87e-8 |
| DFFLQNx1_ASAP7_75t_R | SS | 125 | CLK=1 D=1 QN=1 | 10270.446 | 10273.109 | -0.03 % | OperatingPoint | 6.69e-9 |
| DFFLQNx1_ASAP7_75t_R | FF | 0 | CLK=0 D=0 QN=0 | 123.274 | 123.583 | -0.25 % | OperatingPoint | 8.39e-7 |
| DFFLQNx1_ASAP7_75t_R | FF | 0 | CLK=0 D=0 QN=1 | 171.633 | 171.966 | -0.19 % | OperatingPoint | 7.03e-6 |
| DFFLQNx1_ASAP7_75t_R | FF | 0 | CLK=0 D=1 QN=0 | 110.263 | 110.578 | -0.28 % | OperatingPoint | 8.89e-7 |
| DFFLQNx1_ASAP7_75t_R | FF | 0 | CLK=0 D=1 QN=1 | 179.831 | 180.225 | -0.22 % | OperatingPoint | 1.68e-6 |
| DFFLQNx1_ASAP7_75t_R | FF | 0 | CLK=1 D=0 QN=0 | 165.975 | 166.324 | -0.21 % | OperatingPoint | 1.13e-6 |
| DFFLQNx1_ASAP7_75t_R | FF | 0 | CLK=1 D=0 QN=1 | 176.112 | 176.598 | -0.28 % | OperatingPoint | 3.88e-7 |
| DFFLQNx1_ASAP7_75t_R | FF | 0 | CLK=1 D=1 QN=0 | 142.035 | 142.307 | -0.19 % | OperatingPoint | 1.68e-7 |
| DFFLQNx1_ASAP7_75t_R | FF | 0 | CLK=1 D=1 QN=1 | 171.984 | 172.355 | -0.22 % | OperatingPoint | 6.89e-7 |
| DFFLQNx1_ASAP7_75t_R | FF | 125 | CLK=0 D=0 QN=0 | 24275.583 | 24283.752 | -0.03 % | OperatingPoint | 6.55e-9 |
| DFFLQNx1_ASAP7_75t_R | FF | 125 | CLK=0 D=0 QN=1 | 13940.597 | 13942.755 | -0.02 % | OperatingPoint | 4.30e-8 |
| DFFLQNx1_ASAP7_75t_R | FF | 125 | CLK=0 D=1 QN=0 | 19923.971 | 19930.150 | -0.03 % | OperatingPoint | 1.75e-8 |
| DFFLQNx1_ASAP7_75t_R | FF | 125 | CLK=0 D=1 QN=1 | 15479.119 | 15480.968 | -0.01 % | OperatingPoint | 1.79e-8 |
| DFFLQNx1_ASAP7_75t_R | FF | 125 | CLK=1 D=0 QN=0 | 23309.642 | 23315.828 | -0.03 % | OperatingPoint | 7.82e-9 |
| DFFLQNx1_ASAP7_75t_R | FF | 125 | CLK=1 D=0 QN=1 | 16289.923 | 16292.518 | -0.02 % | OperatingPoint | 3.07e-8 |
| DFFLQNx1_ASAP7_75t_R | FF | 125 | CLK=1 D=1 QN=0 | 23174.296 | 23181.690 | -0.03 % | OperatingPoint | 1.50e-8 |
| DFFLQNx1_ASAP7_75t_R | FF | 125 | CLK=1 D=1 QN=1 | 22105.912 | 22111.136 | -0.02 % | OperatingPoint | 4.65e-9 |
| SDFHx2_ASAP7_75t_R | SS | 0 | CLK=0 D=0 SE=0 SI=0 QN=0 | 81.793 | 82.764 | -1.17 % | OperatingPoint | 1.91e-6 |
| SDFHx2_ASAP7_75t_R | SS | 0 | CLK=0 D=0 SE=0 SI=0 QN=1 | 88.695 | 88.857 | -0.18 % | OperatingPoint | 1.09e-6 |
| SDFHx2_ASAP7_75t_R | SS | 0 | CLK=0 D=0 SE=0 SI=1 QN=0 | 82.835 | 82.764 | +0.09 % | OperatingPoint | 1.91e-6 |
| SDFHx2_ASAP7_75t_R | SS | 0 | CLK=0 D=0 SE=0 SI=1 QN=1 | 89.737 | 89.977 | -0.27 % | OperatingPoint | 2.61e-6 |
| SDFHx2_ASAP7_75t_R | SS | 0 | CLK=0 D=0 SE=1 SI=0 QN=0 | 78.480 | 78.637 | -0.20 % | OperatingPoint | 2.68e-6 |
| SDFHx2_ASAP7_75t_R | SS | 0 | CLK=0 D=0 SE=1 SI=0 QN=1 | 85.383 | 85.493 | -0.13 % | OperatingPoint | 1.09e-6 |
| SDFHx2_ASAP7_75t_R | SS | 0 | CLK=0 D=0 SE=1 SI=1 QN=0 | 70.351 | 70.511 | -0.23 % | OperatingPoint | 2.72e-7 |
| SDFHx2_ASAP7_75t_R | SS | 0 | CLK=0 D=0 SE=1 SI=1 QN=1 | 84.759 | 85.005 | -0.29 % | OperatingPoint | 9.49e-7 |
| SDFHx2_ASAP7_75t_R | SS | 0 | CLK=0 D=1 SE=0 SI=0 QN=0 | 72.159 | 72.342 | -0.25 % | OperatingPoint | 1.09e-6 |
| SDFHx2_ASAP7_75t_R | SS | 0 | CLK=0 D=1 SE=0 SI=0 QN=1 | 86.567 | 86.839 | -0.31 % | OperatingPoint | 1.90e-6 |
| SDFHx2_ASAP7_75t_R | SS | 0 | CLK=0 D=1 SE=0 SI=1 QN=0 | 72.064 | 72.249 | -0.26 % | OperatingPoint | 1.09e-6 |
| SDFHx2_ASAP7_75t_R | SS | 0 | CLK=0 D=1 SE=0 SI=1 QN=1 | 86.472 | 86.729 | -0.30 % | OperatingPoint | 2.71e-6 |
| SDFHx2_ASAP7_75t_R | SS | 0 | CLK=0 D=1 SE=1 SI=0 QN=0 | 79.523 | 79.841 | -0.40 % | OperatingPoint | 1.91e-6 |
| SDFHx2_ASAP7_75t_R | SS | 0 | CLK=0 D=1 SE=1 SI=0 QN=1 | 86.425 | 86.672 | -0.29 % | OperatingPoint | 2.61e-6 |
| SDFHx2_ASAP7_75t_R | SS | 0 | CLK=0 D=1 SE=1 SI=1 QN=0 | 69.653 | 69.806 | -0.22 % | OperatingPoint | 2.72e-7 |
| SDFHx2_ASAP7_75t_R | SS | 0 | CLK=0 D=1 SE=1 SI=1 QN=1 | 84.061 | 84.311 | -0.30 % | OperatingPoint | 1.13e-6 |
| SDFHx2_ASAP7_75t_R | SS | 0 | CLK=1 D=0 SE=0 SI=0 QN=0 | 61.235 | 61.846 | -0.99 % | OperatingPoint | 2.09e-6 |
| SDFHx2_ASAP7_75t_R | SS | 0 | CLK=1 D=0 SE=0 SI=0 QN=1 | 77.806 | 78.014 | -0.27 % | OperatingPoint | 1.28e-5 |
| SDFHx2_ASAP7_75t_R | SS | 0 | CLK=1 D=0 SE=0 SI=1 QN=0 | 60.536 | 60.630 | -0.16 % | OperatingPoint | 2.09e-6 |
| SDFHx2_ASAP7_75t_R | SS | 0 | CLK=1 D=0 SE=0 SI=1 QN=1 | 77.065 | 77.349 | -0.37 % | OperatingPoint | 1.75e-5 |
| SDFHx2_ASAP7_75t_R | SS | 0 | CLK=1 D=0 SE=1 SI=0 QN=0 | 57.922 | 58.108 | -0.32 % | OperatingPoint | 1.68e-6 |
| SDFHx2_ASAP7_75t_R | SS | 0 | CLK=1 D=0 SE=1 SI=0 QN=1 | 74.494 | 74.729 | -0.31 % | OperatingPoint | 1.28e-5 |
| SDFHx2_ASAP7_75t_R | SS | 0 | CLK=1 D=0 SE=1 SI=1 QN=0 | 53.625 | 53.785 | -0.30 % | OperatingPoint | 5.14e-6 |
| SDFHx2_ASAP7_75t_R | SS | 0 | CLK=1 D=0 SE=1 SI=1 QN=1 | 75.899 | 76.134 | -0.31 % | OperatingPoint | 2.68e-6 |
| SDFHx2_ASAP7_75t_R | SS | 0 | CLK=1 D=1 SE=0 SI=0 QN=0 | 56.298 | 56.408 | -0.19 % | OperatingPoint | 2.54e-5 |
| SDFHx2_ASAP7_75t_R | SS | 0 | CLK=1 D=1 SE=0 SI=0 QN=1 | 79.224 | 79.479 | -0.32 % | OperatingPoint | 4.70e-6 |
| SDFHx2_ASAP7_75t_R | SS | 0 | CLK=1 D=1 SE=0 SI=1 QN=0 | 55.915 | 56.118 | -0.36 % | OperatingPoint | 2.05e-5 |
| SDFHx2_ASAP7_75t_R | SS | 0 | CLK=1 D=1 SE=0 SI=1 QN=1 | 78.515 | 78.768 | -0.32 % | OperatingPoint | 6.76e-6 |
| SDFHx2_ASAP7_75t_R | SS | 0 | CLK=1 D=1 SE=1 SI=0 QN=0 | 57.224 | 57.343 | -0.21 % | OperatingPoint | 1.31e-6 |
| SDFHx2_ASAP7_75t_R | SS | 0 | CLK=1 D=1 SE=1 SI=0 QN=1 | 73.753 | 73.948 | -0.26 % | OperatingPoint | 1.75e-5 |
| SDFHx2_ASAP7_75t_R | SS | 0 | CLK=1 D=1 SE=1 SI=1 QN=0 | 52.926 | 53.020 | -0.18 % | OperatingPoint | 5.14e-6 |
| SDFHx2_ASAP7_75t_R | SS | 0 | CLK=1 D=1 SE=1 SI=1 QN=1 | 75.200 | 75.444 | -0.32 % | OperatingPoint | 3.87e-6 |
| SDFHx2_ASAP7_75t_R | SS | 125 | CLK=0 D=0 SE=0 SI=0 QN=0 | 14708.270 | 14712.419 | -0.03 % | OperatingPoint | 2.15e-8 |
| SDFHx2_ASAP7_75t_R | SS | 125 | CLK=0 D=0 SE=0 SI=0 QN=1 | 8848.844 | 8850.345 | -0.02 % | OperatingPoint | 1.21e-8 |
| SDFHx2_ASAP7_75t_R | SS | 125 | CLK=0 D=0 SE=0 SI=1 QN=0 | 15231.449 | 15235.524 | -0.03 % | OperatingPoint | 2.57e-8 |
| SDFHx2_ASAP7_75t_R | SS | 125 | CLK=0 D=0 SE=0 SI=1 QN=1 | 9372.023 | 9373.351 | -0.01 % | OperatingPoint | 1.94e-8 |
| SDFHx2_ASAP7_75t_R | SS | 125 | CLK=0 D=0 SE=1 SI=0 QN=0 | 15447.833 | 15452.333 | -0.03 % | OperatingPoint | 2.15e-8 |
| SDFHx2_ASAP7_75t_R | SS | 125 | CLK=0 D=0 SE=1 SI=0 QN=1 | 9588.407 | 9590.060 | -0.02 % | OperatingPoint | 1.21e-8 |
| SDFHx2_ASAP7_75t_R | SS | 125 | CLK=0 D=0 SE=1 SI=1 QN=0 | 18406.879 | 18413.008 | -0.03 % | OperatingPoint | 1.11e-8 |
| SDFHx2_ASAP7_75t_R | SS | 125 | CLK=0 D=0 SE=1 SI=1 QN=1 | 15300.829 | 15304.890 | -0.03 % | OperatingPoint | 6.36e-9 |
| SDFHx2_ASAP7_75t_R | SS | 125 | CLK=0 D=1 SE=0 SI=0 QN=0 | 17613.664 | 17619.378 | -0.03 % | OperatingPoint | 1.11e-8 |
| SDFHx2_ASAP7_75t_R | SS | 125 | CLK=0 D=1 SE=0 SI=0 QN=1 | 14507.613 | 14511.248 | -0.03 % | OperatingPoint | 7.71e-9 |
| SDFHx2_ASAP7_75t_R | SS | 125 | CLK=0 D=1 SE=0 SI=1 QN=0 | 17572.832 | 17578.501 | -0.03 % | OperatingPoint | 1.11e-8 |
| SDFHx2_ASAP7_75t_R | SS | 125 | CLK=0 D=1 SE=0 SI=1 QN=1 | 14466.781 | 14470.391 | -0.02 % | OperatingPoint | 9.26e-9 |
| SDFHx2_ASAP7_75t_R | SS | 125 | CLK=0 D=1 SE=1 SI=0 QN=0 | 15971.190 | 15975.776 | -0.03 % | OperatingPoint | 2.57e-8 |
| SDFHx2_ASAP7_75t_R | SS | 125 | CLK=0 D=1 SE=1 SI=0 QN=1 | 10111.764 | 10113.606 | -0.02 % | OperatingPoint | 1.94e-8 |
| SDFHx2_ASAP7_75t_R | SS | 125 | CLK=0 D=1 SE=1 SI=1 QN=0 | 18403.019 | 18409.144 | -0.03 % | OperatingPoint | 1.11e-8 |
| SDFHx2_ASAP7_75t_R | SS | 125 | CLK=0 D=1 SE=1 SI=1 QN=1 | 15296.969 | 15301.035 | -0.03 % | OperatingPoint | 6.36e-9 |
| SDFHx2_ASAP7_75t_R | SS | 125 | CLK=1 D=0 SE=0 SI=0 QN=0 | 15164.304 | 15169.357 | -0.03 % | OperatingPoint | 8.16e-9 |
| SDFHx2_ASAP7_75t_R | SS | 125 | CLK=1 D=0 SE=0 SI=0 QN=1 | 7581.469 | 7582.502 | -0.01 % | OperatingPoint | 8.88e-8 |
| SDFHx2_ASAP7_75t_R | SS | 125 | CLK=1 D=0 SE=0 SI=1 QN=0 | 15162.211 | 15167.168 | -0.03 % | OperatingPoint | 9.79e-9 |
| SDFHx2_ASAP7_75t_R | SS | 125 | CLK=1 D=0 SE=0 SI=1 QN=1 | 7646.306 | 7647.354 | -0.01 % | OperatingPoint | 9.75e-8 |
| SDFHx2_ASAP7_75t_R | SS | 125 | CLK=1 D=0 SE=1 SI=0 QN=0 | 15903.808 | 15909.196 | -0.03 % | OperatingPoint | 7.86e-9 |
| SDFHx2_ASAP7_75t_R | SS | 125 | CLK=1 D=0 SE=1 SI=0 QN=1 | 8320.983 | 8322.432 | -0.02 % | OperatingPoint | 6.18e-8 |
| SDFHx2_ASAP7_75t_R | SS | 125 | CLK=1 D=0 SE=1 SI=1 QN=0 | 14517.156 | 14521.835 | -0.03 % | OperatingPoint | 2.45e-8 |
| SDFHx2_ASAP7_75t_R | SS | 125 | CLK=1 D=0 SE=1 SI=1 QN=1 | 8785.420 | 8786.895 | -0.02 % | OperatingPoint | 1.66e-8 |
| SDFHx2_ASAP7_75t_R | SS | 125 | CLK=1 D=1 SE=0 SI=0 QN=0 | 13776.660 | 13781.126 | -0.03 % | OperatingPoint | 6.22e-8 |
| SDFHx2_ASAP7_75t_R | SS | 125 | CLK=1 D=1 SE=0 SI=0 QN=1 | 8045.917 | 8046.978 | -0.01 % | OperatingPoint | 2.06e-8 |
| SDFHx2_ASAP7_75t_R | SS | 125 | CLK=1 D=1 SE=0 SI=1 QN=0 | 13775.677 | 13779.998 | -0.03 % | OperatingPoint | 5.24e-8 |
| SDFHx2_ASAP7_75t_R | SS | 125 | CLK=1 D=1 SE=0 SI=1 QN=1 | 8044.497 | 8045.564 | -0.01 % | OperatingPoint | 1.72e-8 |
| SDFHx2_ASAP7_75t_R | SS | 125 | CLK=1 D=1 SE=1 SI=0 QN=0 | 15901.714 | 15907.077 | -0.03 % | OperatingPoint | 1.02e-8 |
| SDFHx2_ASAP7_75t_R | SS | 125 | CLK=1 D=1 SE=1 SI=0 QN=1 | 8385.840 | 8387.199 | -0.02 % | OperatingPoint | 9.75e-8 |
| SDFHx2_ASAP7_75t_R | SS | 125 | CLK=1 D=1 SE=1 SI=1 QN=0 | 14515.525 | 14520.398 | -0.03 % | OperatingPoint | 2.45e-8 |
| SDFHx2_ASAP7_75t_R | SS | 125 | CLK=1 D=1 SE=1 SI=1 QN=1 | 8784.001 | 8785.475 | -0.02 % | OperatingPoint | 1.72e-8 |
| SDFHx2_ASAP7_75t_R | FF | 0 | CLK=0 D=0 SE=0 SI=0 QN=0 | 235.753 | 236.157 | -0.17 % | OperatingPoint | 1.38e-6 |
| SDFHx2_ASAP7_75t_R | FF | 0 | CLK=0 D=0 SE=0 SI=0 QN=1 | 275.175 | 275.772 | -0.22 % | OperatingPoint | 7.76e-7 |
| SDFHx2_ASAP7_75t_R | FF | 0 | CLK=0 D=0 SE=0 SI=1 QN=0 | 241.867 | 242.213 | -0.14 % | OperatingPoint | 8.27e-7 |
| SDFHx2_ASAP7_75t_R | FF | 0 | CLK=0 D=0 SE=0 SI=1 QN=1 | 281.290 | 281.902 | -0.22 % | OperatingPoint | 7.76e-7 |
| SDFHx2_ASAP7_75t_R | FF | 0 | CLK=0 D=0 SE=1 SI=0 QN=0 | 223.260 | 223.748 | -0.22 % | OperatingPoint | 1.16e-6 |
| SDFHx2_ASAP7_75t_R | FF | 0 | CLK=0 D=0 SE=1 SI=0 QN=1 | 262.682 | 263.308 | -0.24 % | OperatingPoint | 7.76e-7 |
| SDFHx2_ASAP7_75t_R | FF | 0 | CLK=0 D=0 SE=1 SI=1 QN=0 | 184.237 | 184.581 | -0.19 % | OperatingPoint | 2.33e-7 |
| SDFHx2_ASAP7_75t_R | FF | 0 | CLK=0 D=0 SE=1 SI=1 QN=1 | 243.471 | 243.989 | -0.21 % | OperatingPoint | 8.14e-7 |
| SDFHx2_ASAP7_75t_R | FF | 0 | CLK=0 D=1 SE=0 SI=0 QN=0 | 195.431 | 195.828 | -0.20 % | OperatingPoint | 4.65e-7 |
| SDFHx2_ASAP7_75t_R | FF | 0 | CLK=0 D=1 SE=0 SI=0 QN=1 | 254.665 | 255.207 | -0.21 % | OperatingPoint | 1.63e-6 |
| SDFHx2_ASAP7_75t_R | FF | 0 | CLK=0 D=1 SE=0 SI=1 QN=0 | 195.148 | 195.532 | -0.20 % | OperatingPoint | 4.65e-7 |
| SDFHx2_ASAP7_75t_R | FF | 0 | CLK=0 D=1 SE=0 SI=1 QN=1 | 254.382 | 254.929 | -0.21 % | OperatingPoint | 1.16e-6 |
| SDFHx2_ASAP7_75t_R | FF | 0 | CLK=0 D=1 SE=1 SI=0 QN=0 | 229.374 | 229.725 | -0.15 % | OperatingPoint | 1.65e-6 |
| SDFHx2_ASAP7_75t_R | FF | 0 | CLK=0 D=1 SE=1 SI=0 QN=1 | 268.797 | 269.327 | -0.20 % | OperatingPoint | 7.76e-7 |
| SDFHx2_ASAP7_75t_R | FF | 0 | CLK=0 D=1 SE=1 SI=1 QN=0 | 183.764 | 184.106 | -0.19 % | OperatingPoint | 2.33e-7 |
| SDFHx2_ASAP7_75t_R | FF | 0 | CLK=0 D=1 SE=1 SI=1 QN=1 | 242.998 | 243.514 | -0.21 % | OperatingPoint | 8.14e-7 |
| SDFHx2_ASAP7_75t_R | FF | 0 | CLK=1 D=0 SE=0 SI=0 QN=0 | 159.816 | 160.169 | -0.22 % | OperatingPoint | 1.01e-6 |
| SDFHx2_ASAP7_75t_R | FF | 0 | CLK=1 D=0 SE=0 SI=0 QN=1 | 238.721 | 239.164 | -0.19 % | OperatingPoint | 7.31e-6 |
| SDFHx2_ASAP7_75t_R | FF | 0 | CLK=1 D=0 SE=0 SI=1 QN=0 | 159.342 | 159.638 | -0.19 % | OperatingPoint | 1.01e-6 |
| SDFHx2_ASAP7_75t_R | FF | 0 | CLK=1 D=0 SE=0 SI=1 QN=1 | 238.266 | 238.724 | -0.19 % | OperatingPoint | 1.11e-5 |
| SDFHx2_ASAP7_75t_R | FF | 0 | CLK=1 D=0 SE=1 SI=0 QN=0 | 147.322 | 147.690 | -0.25 % | OperatingPoint | 8.39e-7 |
| SDFHx2_ASAP7_75t_R | FF | 0 | CLK=1 D=0 SE=1 SI=0 QN=1 | 226.227 | 226.654 | -0.19 % | OperatingPoint | 7.31e-6 |
| SDFHx2_ASAP7_75t_R | FF | 0 | CLK=1 D=0 SE=1 SI=1 QN=0 | 136.867 | 137.095 | -0.17 % | OperatingPoint | 3.31e-6 |
| SDFHx2_ASAP7_75t_R | FF | 0 | CLK=1 D=0 SE=1 SI=1 QN=1 | 233.165 | 233.670 | -0.22 % | OperatingPoint | 1.68e-6 |
| SDFHx2_ASAP7_75t_R | FF | 0 | CLK=1 D=1 SE=0 SI=0 QN=0 | 148.832 | 149.100 | -0.18 % | OperatingPoint | 1.57e-5 |
| SDFHx2_ASAP7_75t_R | FF | 0 | CLK=1 D=1 SE=0 SI=0 QN=1 | 245.663 | 246.200 | -0.22 % | OperatingPoint | 3.89e-6 |
| SDFHx2_ASAP7_75t_R | FF | 0 | CLK=1 D=1 SE=0 SI=1 QN=0 | 148.621 | 148.860 | -0.16 % | OperatingPoint | 1.38e-5 |
| SDFHx2_ASAP7_75t_R | FF | 0 | CLK=1 D=1 SE=0 SI=1 QN=1 | 245.186 | 245.723 | -0.22 % | OperatingPoint | 3.22e-6 |
| SDFHx2_ASAP7_75t_R | FF | 0 | CLK=1 D=1 SE=1 SI=0 QN=0 | 146.849 | 147.051 | -0.14 % | OperatingPoint | 7.79e-7 |
| SDFHx2_ASAP7_75t_R | FF | 0 | CLK=1 D=1 SE=1 SI=0 QN=1 | 225.773 | 226.300 | -0.23 % | OperatingPoint | 1.11e-5 |
| SDFHx2_ASAP7_75t_R | FF | 0 | CLK=1 D=1 SE=1 SI=1 QN=0 | 136.393 | 136.705 | -0.23 % | OperatingPoint | 4.28e-6 |
| SDFHx2_ASAP7_75t_R | FF | 0 | CLK=1 D=1 SE=1 SI=1 QN=1 | 232.692 | 233.200 | -0.22 % | OperatingPoint | 2.01e-6 |
| SDFHx2_ASAP7_75t_R | FF | 125 | CLK=0 D=0 SE=0 SI=0 QN=0 | 31556.000 | 31564.724 | -0.03 % | OperatingPoint | 1.56e-8 |
| SDFHx2_ASAP7_75t_R | FF | 125 | CLK=0 D=0 SE=0 SI=0 QN=1 | 20563.838 | 20565.975 | -0.01 % | OperatingPoint | 2.32e-8 |
| SDFHx2_ASAP7_75t_R | FF | 125 | CLK=0 D=0 SE=0 SI=1 QN=0 | 32988.499 | 32996.995 | -0.03 % | OperatingPoint | 2.22e-8 |
| SDFHx2_ASAP7_75t_R | FF | 125 | CLK=0 D=0 SE=0 SI=1 QN=1 | 21996.337 | 21998.157 | -0.01 % | OperatingPoint | 1.16e-8 |
| SDFHx2_ASAP7_75t_R | FF | 125 | CLK=0 D=0 SE=1 SI=0 QN=0 | 32870.798 | 32880.232 | -0.03 % | OperatingPoint | 1.56e-8 |
| SDFHx2_ASAP7_75t_R | FF | 125 | CLK=0 D=0 SE=1 SI=0 QN=1 | 21878.635 | 21881.725 | -0.01 % | OperatingPoint | 7.28e-9 |
| SDFHx2_ASAP7_75t_R | FF | 125 | CLK=0 D=0 SE=1 SI=1 QN=0 | 37769.358 | 37782.423 | -0.03 % | OperatingPoint | 1.32e-8 |
| SDFHx2_ASAP7_75t_R | FF | 125 | CLK=0 D=0 SE=1 SI=1 QN=1 | 32738.036 | 32746.086 | -0.02 % | OperatingPoint | 5.63e-9 |
| SDFHx2_ASAP7_75t_R | FF | 125 | CLK=0 D=1 SE=0 SI=0 QN=0 | 36314.795 | 36326.821 | -0.03 % | OperatingPoint | 1.31e-8 |
| SDFHx2_ASAP7_75t_R | FF | 125 | CLK=0 D=1 SE=0 SI=0 QN=1 | 31283.473 | 31290.486 | -0.02 % | OperatingPoint | 9.47e-9 |
| SDFHx2_ASAP7_75t_R | FF | 125 | CLK=0 D=1 SE=0 SI=1 QN=0 | 36207.251 | 36219.234 | -0.03 % | OperatingPoint | 1.32e-8 |
| SDFHx2_ASAP7_75t_R | FF | 125 | CLK=0 D=1 SE=0 SI=1 QN=1 | 31175.930 | 31182.911 | -0.02 % | OperatingPoint | 5.82e-9 |
| SDFHx2_ASAP7_75t_R | FF | 125 | CLK=0 D=1 SE=1 SI=0 QN=0 | 34303.849 | 34313.324 | -0.03 % | OperatingPoint | 2.22e-8 |
| SDFHx2_ASAP7_75t_R | FF | 125 | CLK=0 D=1 SE=1 SI=0 QN=1 | 23311.687 | 23314.523 | -0.01 % | OperatingPoint | 1.16e-8 |
| SDFHx2_ASAP7_75t_R | FF | 125 | CLK=0 D=1 SE=1 SI=1 QN=0 | 37763.570 | 37776.611 | -0.03 % | OperatingPoint | 1.32e-8 |
| SDFHx2_ASAP7_75t_R | FF | 125 | CLK=0 D=1 SE=1 SI=1 QN=1 | 32732.249 | 32740.291 | -0.02 % | OperatingPoint | 5.63e-9 |
| SDFHx2_ASAP7_75t_R | FF | 125 | CLK=1 D=0 SE=0 SI=0 QN=0 | 31574.413 | 31585.230 | -0.03 % | OperatingPoint | 4.72e-9 |
| SDFHx2_ASAP7_75t_R | FF | 125 | CLK=1 D=0 SE=0 SI=0 QN=1 | 17518.457 | 17520.163 | -0.01 % | OperatingPoint | 6.19e-8 |
| SDFHx2_ASAP7_75t_R | FF | 125 | CLK=1 D=0 SE=0 SI=1 QN=0 | 31572.022 | 31582.753 | -0.03 % | OperatingPoint | 5.66e-9 |
| SDFHx2_ASAP7_75t_R | FF | 125 | CLK=1 D=0 SE=0 SI=1 QN=1 | 17692.011 | 17693.574 | -0.01 % | OperatingPoint | 7.83e-8 |
| SDFHx2_ASAP7_75t_R | FF | 125 | CLK=1 D=0 SE=1 SI=0 QN=0 | 32889.033 | 32900.728 | -0.04 % | OperatingPoint | 6.55e-9 |
| SDFHx2_ASAP7_75t_R | FF | 125 | CLK=1 D=0 SE=1 SI=0 QN=1 | 18833.108 | 18835.599 | -0.01 % | OperatingPoint | 6.04e-8 |
| SDFHx2_ASAP7_75t_R | FF | 125 | CLK=1 D=0 SE=1 SI=1 QN=0 | 29614.064 | 29623.996 | -0.03 % | OperatingPoint | 1.73e-8 |
| SDFHx2_ASAP7_75t_R | FF | 125 | CLK=1 D=0 SE=1 SI=1 QN=1 | 20128.580 | 20131.027 | -0.01 % | OperatingPoint | 1.79e-8 |
| SDFHx2_ASAP7_75t_R | FF | 125 | CLK=1 D=1 SE=0 SI=0 QN=0 | 28298.811 | 28307.893 | -0.03 % | OperatingPoint | 5.23e-8 |
| SDFHx2_ASAP7_75t_R | FF | 125 | CLK=1 D=1 SE=0 SI=0 QN=1 | 18813.962 | 18815.446 | -0.01 % | OperatingPoint | 1.79e-8 |
| SDFHx2_ASAP7_75t_R | FF | 125 | CLK=1 D=1 SE=0 SI=1 QN=0 | 28298.090 | 28307.216 | -0.03 % | OperatingPoint | 4.62e-8 |
| SDFHx2_ASAP7_75t_R | FF | 125 | CLK=1 D=1 SE=0 SI=1 QN=1 | 18812.950 | 18814.427 | -0.01 % | OperatingPoint | 1.64e-8 |
| SDFHx2_ASAP7_75t_R | FF | 125 | CLK=1 D=1 SE=1 SI=0 QN=0 | 32886.641 | 32898.372 | -0.04 % | OperatingPoint | 4.27e-9 |
| SDFHx2_ASAP7_75t_R | FF | 125 | CLK=1 D=1 SE=1 SI=0 QN=1 | 19006.728 | 19009.212 | -0.01 % | OperatingPoint | 7.83e-8 |
| SDFHx2_ASAP7_75t_R | FF | 125 | CLK=1 D=1 SE=1 SI=1 QN=0 | 29612.723 | 29622.688 | -0.03 % | OperatingPoint | 1.73e-8 |
| SDFHx2_ASAP7_75t_R | FF | 125 | CLK=1 D=1 SE=1 SI=1 QN=1 | 20127.569 | 20130.003 | -0.01 % | OperatingPoint | 1.64e-8 |
| DFFASRHQNx1_ASAP7_75t_R | SS | 0 | CLK=0 D=0 RESETN=0 SETN=0 QN=0 | 73.070 | 73.305 | -0.32 % | OperatingPoint | 2.61e-6 |
| DFFASRHQNx1_ASAP7_75t_R | SS | 0 | CLK=0 D=0 RESETN=0 SETN=1 QN=1 | 72.379 | 72.552 | -0.24 % | OperatingPoint | 1.09e-6 |
| DFFASRHQNx1_ASAP7_75t_R | SS | 0 | CLK=0 D=0 RESETN=1 SETN=0 QN=0 | 70.072 | 70.232 | -0.23 % | OperatingPoint | 4.02e-6 |
| DFFASRHQNx1_ASAP7_75t_R | SS | 0 | CLK=0 D=0 RESETN=1 SETN=1 QN=0 | 70.267 | 70.449 | -0.26 % | OperatingPoint | 1.61e-6 |
| DFFASRHQNx1_ASAP7_75t_R | SS | 0 | CLK=0 D=0 RESETN=1 SETN=1 QN=1 | 73.519 | 73.762 | -0.33 % | OperatingPoint | 1.09e-6 |
| DFFASRHQNx1_ASAP7_75t_R | SS | 0 | CLK=0 D=1 RESETN=0 SETN=0 QN=0 | 68.943 | 69.068 | -0.18 % | OperatingPoint | 1.56e-6 |
| DFFASRHQNx1_ASAP7_75t_R | SS | 0 | CLK=0 D=1 RESETN=0 SETN=1 QN=1 | 76.920 | 77.095 | -0.23 % | OperatingPoint | 5.84e-6 |
| DFFASRHQNx1_ASAP7_75t_R | SS | 0 | CLK=0 D=1 RESETN=1 SETN=0 QN=0 | 62.542 | 63.665 | -1.76 % | OperatingPoint | 1.09e-6 |
| DFFASRHQNx1_ASAP7_75t_R | SS | 0 | CLK=0 D=1 RESETN=1 SETN=1 QN=0 | 64.724 | 64.889 | -0.25 % | OperatingPoint | 4.58e-6 |
| DFFASRHQNx1_ASAP7_75t_R | SS | 0 | CLK=0 D=1 RESETN=1 SETN=1 QN=1 | 75.482 | 75.701 | -0.29 % | OperatingPoint | 1.36e-6 |
| DFFASRHQNx1_ASAP7_75t_R | SS | 0 | CLK=1 D=0 RESETN=0 SETN=0 QN=0 | 65.201 | 65.346 | -0.22 % | OperatingPoint | 5.96e-6 |
| DFFASRHQNx1_ASAP7_75t_R | SS | 0 | CLK=1 D=0 RESETN=0 SETN=1 QN=1 | 65.680 | 65.817 | -0.21 % | OperatingPoint | 5.50e-6 |
| DFFASRHQNx1_ASAP7_75t_R | SS | 0 | CLK=1 D=0 RESETN=1 SETN=0 QN=0 | 63.125 | 63.172 | -0.07 % | OperatingPoint | 7.88e-6 |
| DFFASRHQNx1_ASAP7_75t_R | SS | 0 | CLK=1 D=0 RESETN=1 SETN=1 QN=0 | 64.221 | 64.458 | -0.37 % | OperatingPoint | 3.36e-6 |
| DFFASRHQNx1_ASAP7_75t_R | SS | 0 | CLK=1 D=0 RESETN=1 SETN=1 QN=1 | 67.363 | 67.534 | -0.25 % | OperatingPoint | 5.98e-6 |
| DFFASRHQNx1_ASAP7_75t_R | SS | 0 | CLK=1 D=1 RESETN=0 SETN=0 QN=0 | 66.978 | 67.303 | -0.48 % | OperatingPoint | 3.32e-6 |
| DFFASRHQNx1_ASAP7_75t_R | SS | 0 | CLK=1 D=1 RESETN=0 SETN=1 QN=1 | 67.457 | 67.619 | -0.24 % | OperatingPoint | 2.75e-6 |
| DFFASRHQNx1_ASAP7_75t_R | SS | 0 | CLK=1 D=1 RESETN=1 SETN=0 QN=0 | 57.593 | 57.606 | -0.02 % | OperatingPoint | 4.17e-6 |
| DFFASRHQNx1_ASAP7_75t_R | SS | 0 | CLK=1 D=1 RESETN=1 SETN=1 QN=0 | 58.689 | 58.817 | -0.22 % | OperatingPoint | 2.06e-6 |
| DFFASRHQNx1_ASAP7_75t_R | SS | 0 | CLK=1 D=1 RESETN=1 SETN=1 QN=1 | 69.140 | 69.351 | -0.30 % | OperatingPoint | 2.68e-6 |
| DFFASRHQNx1_ASAP7_75t_R | SS | 125 | CLK=0 D=0 RESETN=0 SETN=0 QN=0 | 8875.445 | 8877.046 | -0.02 % | OperatingPoint | 1.94e-8 |
| DFFASRHQNx1_ASAP7_75t_R | SS | 125 | CLK=0 D=0 RESETN=0 SETN=1 QN=1 | 11251.754 | 11254.556 | -0.02 % | OperatingPoint | 1.21e-8 |
| DFFASRHQNx1_ASAP7_75t_R | SS | 125 | CLK=0 D=0 RESETN=1 SETN=0 QN=0 | 10204.885 | 10207.470 | -0.03 % | OperatingPoint | 1.65e-8 |
| DFFASRHQNx1_ASAP7_75t_R | SS | 125 | CLK=0 D=0 RESETN=1 SETN=1 QN=0 | 14309.710 | 14313.859 | -0.03 % | OperatingPoint | 1.30e-8 |
| DFFASRHQNx1_ASAP7_75t_R | SS | 125 | CLK=0 D=0 RESETN=1 SETN=1 QN=1 | 11671.516 | 11674.381 | -0.02 % | OperatingPoint | 6.07e-9 |
| DFFASRHQNx1_ASAP7_75t_R | SS | 125 | CLK=0 D=1 RESETN=0 SETN=0 QN=0 | 12667.405 | 12671.251 | -0.03 % | OperatingPoint | 6.66e-8 |
| DFFASRHQNx1_ASAP7_75t_R | SS | 125 | CLK=0 D=1 RESETN=0 SETN=1 QN=1 | 14281.327 | 14285.278 | -0.03 % | OperatingPoint | 7.86e-8 |
| DFFASRHQNx1_ASAP7_75t_R | SS | 125 | CLK=0 D=1 RESETN=1 SETN=0 QN=0 | 12886.079 | 12890.266 | -0.03 % | OperatingPoint | 4.84e-9 |
| DFFASRHQNx1_ASAP7_75t_R | SS | 125 | CLK=0 D=1 RESETN=1 SETN=1 QN=0 | 13620.813 | 13624.937 | -0.03 % | OperatingPoint | 1.44e-8 |
| DFFASRHQNx1_ASAP7_75t_R | SS | 125 | CLK=0 D=1 RESETN=1 SETN=1 QN=1 | 13730.401 | 13734.030 | -0.03 % | OperatingPoint | 3.81e-9 |
| DFFASRHQNx1_ASAP7_75t_R | SS | 125 | CLK=1 D=0 RESETN=0 SETN=0 QN=0 | 8148.775 | 8150.471 | -0.02 % | OperatingPoint | 4.73e-8 |
| DFFASRHQNx1_ASAP7_75t_R | SS | 125 | CLK=1 D=0 RESETN=0 SETN=1 QN=1 | 8724.400 | 8726.557 | -0.02 % | OperatingPoint | 4.67e-8 |
| DFFASRHQNx1_ASAP7_75t_R | SS | 125 | CLK=1 D=0 RESETN=1 SETN=0 QN=0 | 15743.530 | 15748.792 | -0.03 % | OperatingPoint | 4.32e-8 |
| DFFASRHQNx1_ASAP7_75t_R | SS | 125 | CLK=1 D=0 RESETN=1 SETN=1 QN=0 | 16214.191 | 16219.435 | -0.03 % | OperatingPoint | 1.31e-8 |
| DFFASRHQNx1_ASAP7_75t_R | SS | 125 | CLK=1 D=0 RESETN=1 SETN=1 QN=1 | 9277.980 | 9280.120 | -0.02 % | OperatingPoint | 3.94e-8 |
| DFFASRHQNx1_ASAP7_75t_R | SS | 125 | CLK=1 D=1 RESETN=0 SETN=0 QN=0 | 8707.086 | 8708.840 | -0.02 % | OperatingPoint | 1.78e-8 |
| DFFASRHQNx1_ASAP7_75t_R | SS | 125 | CLK=1 D=1 RESETN=0 SETN=1 QN=1 | 9282.889 | 9285.047 | -0.02 % | OperatingPoint | 1.11e-8 |
| DFFASRHQNx1_ASAP7_75t_R | SS | 125 | CLK=1 D=1 RESETN=1 SETN=0 QN=0 | 13809.562 | 13814.029 | -0.03 % | OperatingPoint | 3.48e-8 |
| DFFASRHQNx1_ASAP7_75t_R | SS | 125 | CLK=1 D=1 RESETN=1 SETN=1 QN=0 | 14279.453 | 14283.862 | -0.03 % | OperatingPoint | 5.54e-9 |
| DFFASRHQNx1_ASAP7_75t_R | SS | 125 | CLK=1 D=1 RESETN=1 SETN=1 QN=1 | 9836.525 | 9838.603 | -0.02 % | OperatingPoint | 1.38e-8 |
| DFFASRHQNx1_ASAP7_75t_R | FF | 0 | CLK=0 D=0 RESETN=0 SETN=0 QN=0 | 225.493 | 225.991 | -0.22 % | OperatingPoint | 9.31e-7 |
| DFFASRHQNx1_ASAP7_75t_R | FF | 0 | CLK=0 D=0 RESETN=0 SETN=1 QN=1 | 211.397 | 211.783 | -0.18 % | OperatingPoint | 9.31e-7 |
| DFFASRHQNx1_ASAP7_75t_R | FF | 0 | CLK=0 D=0 RESETN=1 SETN=0 QN=0 | 209.559 | 210.024 | -0.22 % | OperatingPoint | 5.01e-6 |
| DFFASRHQNx1_ASAP7_75t_R | FF | 0 | CLK=0 D=0 RESETN=1 SETN=1 QN=0 | 199.653 | 200.047 | -0.20 % | OperatingPoint | 8.33e-7 |
| DFFASRHQNx1_ASAP7_75t_R | FF | 0 | CLK=0 D=0 RESETN=1 SETN=1 QN=1 | 217.293 | 217.746 | -0.21 % | OperatingPoint | 4.65e-7 |
| DFFASRHQNx1_ASAP7_75t_R | FF | 0 | CLK=0 D=1 RESETN=0 SETN=0 QN=0 | 198.425 | 198.809 | -0.19 % | OperatingPoint | 4.69e-7 |
| DFFASRHQNx1_ASAP7_75t_R | FF | 0 | CLK=0 D=1 RESETN=0 SETN=1 QN=1 | 221.486 | 221.854 | -0.17 % | OperatingPoint | 4.85e-6 |
| DFFASRHQNx1_ASAP7_75t_R | FF | 0 | CLK=0 D=1 RESETN=1 SETN=0 QN=0 | 172.452 | 172.716 | -0.15 % | OperatingPoint | 5.09e-6 |
| DFFASRHQNx1_ASAP7_75t_R | FF | 0 | CLK=0 D=1 RESETN=1 SETN=1 QN=0 | 182.707 | 183.070 | -0.20 % | OperatingPoint | 2.79e-7 |
| DFFASRHQNx1_ASAP7_75t_R | FF | 0 | CLK=0 D=1 RESETN=1 SETN=1 QN=1 | 220.157 | 220.624 | -0.21 % | OperatingPoint | 5.86e-7 |
| DFFASRHQNx1_ASAP7_75t_R | FF | 0 | CLK=1 D=0 RESETN=0 SETN=0 QN=0 | 198.117 | 198.407 | -0.15 % | OperatingPoint | 4.72e-6 |
| DFFASRHQNx1_ASAP7_75t_R | FF | 0 | CLK=1 D=0 RESETN=0 SETN=1 QN=1 | 193.552 | 194.010 | -0.24 % | OperatingPoint | 5.66e-6 |
| DFFASRHQNx1_ASAP7_75t_R | FF | 0 | CLK=1 D=0 RESETN=1 SETN=0 QN=0 | 166.361 | 166.595 | -0.14 % | OperatingPoint | 6.93e-6 |
| DFFASRHQNx1_ASAP7_75t_R | FF | 0 | CLK=1 D=0 RESETN=1 SETN=1 QN=0 | 172.687 | 173.103 | -0.24 % | OperatingPoint | 1.68e-6 |
| DFFASRHQNx1_ASAP7_75t_R | FF | 0 | CLK=1 D=0 RESETN=1 SETN=1 QN=1 | 201.412 | 201.719 | -0.15 % | OperatingPoint | 5.60e-6 |
| DFFASRHQNx1_ASAP7_75t_R | FF | 0 | CLK=1 D=1 RESETN=0 SETN=0 QN=0 | 206.315 | 206.768 | -0.22 % | OperatingPoint | 3.16e-6 |
| DFFASRHQNx1_ASAP7_75t_R | FF | 0 | CLK=1 D=1 RESETN=0 SETN=1 QN=1 | 201.750 | 202.028 | -0.14 % | OperatingPoint | 2.72e-6 |
| DFFASRHQNx1_ASAP7_75t_R | FF | 0 | CLK=1 D=1 RESETN=1 SETN=0 QN=0 | 153.351 | 153.744 | -0.26 % | OperatingPoint | 5.66e-6 |
| DFFASRHQNx1_ASAP7_75t_R | FF | 0 | CLK=1 D=1 RESETN=1 SETN=1 QN=0 | 159.676 | 160.028 | -0.22 % | OperatingPoint | 1.06e-6 |
| DFFASRHQNx1_ASAP7_75t_R | FF | 0 | CLK=1 D=1 RESETN=1 SETN=1 QN=1 | 209.610 | 210.066 | -0.22 % | OperatingPoint | 1.34e-6 |
| DFFASRHQNx1_ASAP7_75t_R | FF | 125 | CLK=0 D=0 RESETN=0 SETN=0 QN=0 | 20085.135 | 20088.387 | -0.02 % | OperatingPoint | 1.40e-8 |
| DFFASRHQNx1_ASAP7_75t_R | FF | 125 | CLK=0 D=0 RESETN=0 SETN=1 QN=1 | 24366.576 | 24372.651 | -0.02 % | OperatingPoint | 7.28e-9 |
| DFFASRHQNx1_ASAP7_75t_R | FF | 125 | CLK=0 D=0 RESETN=1 SETN=0 QN=0 | 22307.862 | 22313.071 | -0.02 % | OperatingPoint | 1.55e-8 |
| DFFASRHQNx1_ASAP7_75t_R | FF | 125 | CLK=0 D=0 RESETN=1 SETN=1 QN=0 | 30586.197 | 30594.983 | -0.03 % | OperatingPoint | 1.13e-8 |
| DFFASRHQNx1_ASAP7_75t_R | FF | 125 | CLK=0 D=0 RESETN=1 SETN=1 QN=1 | 25511.284 | 25517.066 | -0.02 % | OperatingPoint | 2.32e-8 |
| DFFASRHQNx1_ASAP7_75t_R | FF | 125 | CLK=0 D=1 RESETN=0 SETN=0 QN=0 | 26853.183 | 26861.143 | -0.03 % | OperatingPoint | 4.70e-8 |
| DFFASRHQNx1_ASAP7_75t_R | FF | 125 | CLK=0 D=1 RESETN=0 SETN=1 QN=1 | 30426.612 | 30434.729 | -0.03 % | OperatingPoint | 5.42e-8 |
| DFFASRHQNx1_ASAP7_75t_R | FF | 125 | CLK=0 D=1 RESETN=1 SETN=0 QN=0 | 26379.002 | 26387.677 | -0.03 % | OperatingPoint | 1.62e-8 |
| DFFASRHQNx1_ASAP7_75t_R | FF | 125 | CLK=0 D=1 RESETN=1 SETN=1 QN=0 | 28398.565 | 28407.024 | -0.03 % | OperatingPoint | 1.53e-8 |
| DFFASRHQNx1_ASAP7_75t_R | FF | 125 | CLK=0 D=1 RESETN=1 SETN=1 QN=1 | 29271.158 | 29278.185 | -0.02 % | OperatingPoint | 3.23e-9 |
| DFFASRHQNx1_ASAP7_75t_R | FF | 125 | CLK=1 D=0 RESETN=0 SETN=0 QN=0 | 18093.070 | 18096.622 | -0.02 % | OperatingPoint | 3.82e-8 |
| DFFASRHQNx1_ASAP7_75t_R | FF | 125 | CLK=1 D=0 RESETN=0 SETN=1 QN=1 | 18669.782 | 18673.957 | -0.02 % | OperatingPoint | 3.77e-8 |
| DFFASRHQNx1_ASAP7_75t_R | FF | 125 | CLK=1 D=0 RESETN=1 SETN=0 QN=0 | 32367.041 | 32378.471 | -0.04 % | OperatingPoint | 4.63e-8 |
| DFFASRHQNx1_ASAP7_75t_R | FF | 125 | CLK=1 D=0 RESETN=1 SETN=1 QN=0 | 33641.248 | 33652.616 | -0.03 % | OperatingPoint | 6.55e-9 |
| DFFASRHQNx1_ASAP7_75t_R | FF | 125 | CLK=1 D=0 RESETN=1 SETN=1 QN=1 | 20192.443 | 20196.416 | -0.02 % | OperatingPoint | 3.72e-8 |
| DFFASRHQNx1_ASAP7_75t_R | FF | 125 | CLK=1 D=1 RESETN=0 SETN=0 QN=0 | 19630.349 | 19633.597 | -0.02 % | OperatingPoint | 1.49e-8 |
| DFFASRHQNx1_ASAP7_75t_R | FF | 125 | CLK=1 D=1 RESETN=0 SETN=1 QN=1 | 20207.557 | 20211.444 | -0.02 % | OperatingPoint | 1.52e-8 |
| DFFASRHQNx1_ASAP7_75t_R | FF | 125 | CLK=1 D=1 RESETN=1 SETN=0 QN=0 | 28016.990 | 28026.595 | -0.03 % | OperatingPoint | 4.04e-8 |
| DFFASRHQNx1_ASAP7_75t_R | FF | 125 | CLK=1 D=1 RESETN=1 SETN=1 QN=0 | 29288.477 | 29297.693 | -0.03 % | OperatingPoint | 1.27e-8 |
| DFFASRHQNx1_ASAP7_75t_R | FF | 125 | CLK=1 D=1 RESETN=1 SETN=1 QN=1 | 21730.364 | 21734.133 | -0.02 % | OperatingPoint | 1.79e-8 |
| DHLx1_ASAP7_75t_R | SS | 0 | CLK=0 D=0 Q=0 | 43.005 | 43.180 | -0.41 % | OperatingPoint | 6.01e-6 |
| DHLx1_ASAP7_75t_R | SS | 0 | CLK=0 D=0 Q=1 | 46.074 | 46.212 | -0.30 % | OperatingPoint | 8.39e-7 |
| DHLx1_ASAP7_75t_R | SS | 0 | CLK=0 D=1 Q=0 | 44.782 | 44.914 | -0.29 % | OperatingPoint | 1.68e-6 |
| DHLx1_ASAP7_75t_R | SS | 0 | CLK=0 D=1 Q=1 | 40.542 | 40.666 | -0.31 % | OperatingPoint | 2.50e-6 |
| DHLx1_ASAP7_75t_R | SS | 0 | CLK=1 D=0 Q=0 | 43.087 | 43.143 | -0.13 % | OperatingPoint | 2.42e-6 |
| DHLx1_ASAP7_75t_R | SS | 0 | CLK=1 D=1 Q=1 | 43.590 | 43.723 | -0.30 % | OperatingPoint | 9.09e-7 |
| DHLx1_ASAP7_75t_R | SS | 125 | CLK=0 D=0 Q=0 | 7706.069 | 7708.279 | -0.03 % | OperatingPoint | 5.17e-8 |
| DHLx1_ASAP7_75t_R | SS | 125 | CLK=0 D=0 Q=1 | 8243.479 | 8245.727 | -0.03 % | OperatingPoint | 3.28e-9 |
| DHLx1_ASAP7_75t_R | SS | 125 | CLK=0 D=1 Q=0 | 8266.225 | 8268.473 | -0.03 % | OperatingPoint | 6.55e-9 |
| DHLx1_ASAP7_75t_R | SS | 125 | CLK=0 D=1 Q=1 | 6308.143 | 6309.518 | -0.02 % | OperatingPoint | 1.44e-8 |
| DHLx1_ASAP7_75t_R | SS | 125 | CLK=1 D=0 Q=0 | 8064.213 | 8066.308 | -0.03 % | OperatingPoint | 1.89e-8 |
| DHLx1_ASAP7_75t_R | SS | 125 | CLK=1 D=1 Q=1 | 7541.668 | 7543.592 | -0.03 % | OperatingPoint | 1.02e-8 |
| DHLx1_ASAP7_75t_R | FF | 0 | CLK=0 D=0 Q=0 | 123.497 | 123.735 | -0.19 % | OperatingPoint | 5.09e-6 |
| DHLx1_ASAP7_75t_R | FF | 0 | CLK=0 D=0 Q=1 | 132.943 | 133.231 | -0.22 % | OperatingPoint | 4.19e-7 |
| DHLx1_ASAP7_75t_R | FF | 0 | CLK=0 D=1 Q=0 | 131.695 | 131.979 | -0.22 % | OperatingPoint | 1.68e-6 |
| DHLx1_ASAP7_75t_R | FF | 0 | CLK=0 D=1 Q=1 | 119.932 | 120.191 | -0.22 % | OperatingPoint | 4.65e-7 |
| DHLx1_ASAP7_75t_R | FF | 0 | CLK=1 D=0 Q=0 | 124.041 | 124.322 | -0.23 % | OperatingPoint | 8.39e-7 |
| DHLx1_ASAP7_75t_R | FF | 0 | CLK=1 D=1 Q=1 | 127.709 | 127.981 | -0.21 % | OperatingPoint | 1.01e-6 |
| DHLx1_ASAP7_75t_R | FF | 125 | CLK=0 D=0 Q=0 | 16369.855 | 16374.591 | -0.03 % | OperatingPoint | 4.13e-8 |
| DHLx1_ASAP7_75t_R | FF | 125 | CLK=0 D=0 Q=1 | 17840.213 | 17844.770 | -0.03 % | OperatingPoint | 3.28e-9 |
| DHLx1_ASAP7_75t_R | FF | 125 | CLK=0 D=1 Q=0 | 17912.196 | 17916.828 | -0.03 % | OperatingPoint | 6.55e-9 |
| DHLx1_ASAP7_75t_R | FF | 125 | CLK=0 D=1 Q=1 | 13485.465 | 13487.955 | -0.02 % | OperatingPoint | 1.65e-8 |
| DHLx1_ASAP7_75t_R | FF | 125 | CLK=1 D=0 Q=0 | 17350.222 | 17354.884 | -0.03 % | OperatingPoint | 1.57e-8 |
| DHLx1_ASAP7_75t_R | FF | 125 | CLK=1 D=1 Q=1 | 16215.817 | 16219.567 | -0.02 % | OperatingPoint | 4.74e-9 |
| DLLx2_ASAP7_75t_R | SS | 0 | CLK=0 D=0 Q=0 | 51.802 | 51.952 | -0.29 % | OperatingPoint | 2.10e-6 |
| DLLx2_ASAP7_75t_R | SS | 0 | CLK=0 D=1 Q=1 | 58.977 | 59.159 | -0.31 % | OperatingPoint | 5.26e-7 |
| DLLx2_ASAP7_75t_R | SS | 0 | CLK=1 D=0 Q=0 | 50.612 | 50.807 | -0.38 % | OperatingPoint | 9.01e-6 |
| DLLx2_ASAP7_75t_R | SS | 0 | CLK=1 D=0 Q=1 | 60.353 | 60.534 | -0.30 % | OperatingPoint | 8.39e-7 |
| DLLx2_ASAP7_75t_R | SS | 0 | CLK=1 D=1 Q=0 | 52.389 | 52.541 | -0.29 % | OperatingPoint | 1.68e-6 |
| DLLx2_ASAP7_75t_R | SS | 0 | CLK=1 D=1 Q=1 | 54.821 | 54.990 | -0.31 % | OperatingPoint | 5.59e-7 |
| DLLx2_ASAP7_75t_R | SS | 125 | CLK=0 D=0 Q=0 | 11247.626 | 11251.030 | -0.03 % | OperatingPoint | 1.42e-8 |
| DLLx2_ASAP7_75t_R | SS | 125 | CLK=0 D=1 Q=1 | 8497.390 | 8499.274 | -0.02 % | OperatingPoint | 5.94e-9 |
| DLLx2_ASAP7_75t_R | SS | 125 | CLK=1 D=0 Q=0 | 10887.167 | 10890.539 | -0.03 % | OperatingPoint | 4.90e-8 |
| DLLx2_ASAP7_75t_R | SS | 125 | CLK=1 D=0 Q=1 | 9197.443 | 9199.648 | -0.02 % | OperatingPoint | 3.28e-9 |
| DLLx2_ASAP7_75t_R | SS | 125 | CLK=1 D=1 Q=0 | 11448.713 | 11452.145 | -0.03 % | OperatingPoint | 6.55e-9 |
| DLLx2_ASAP7_75t_R | SS | 125 | CLK=1 D=1 Q=1 | 7261.195 | 7262.526 | -0.02 % | OperatingPoint | 1.98e-8 |
| DLLx2_ASAP7_75t_R | FF | 0 | CLK=0 D=0 Q=0 | 144.304 | 144.644 | -0.23 % | OperatingPoint | 1.01e-6 |
| DLLx2_ASAP7_75t_R | FF | 0 | CLK=0 D=1 Q=1 | 177.257 | 177.644 | -0.22 % | OperatingPoint | 4.19e-7 |
| DLLx2_ASAP7_75t_R | FF | 0 | CLK=1 D=0 Q=0 | 140.996 | 141.424 | -0.30 % | OperatingPoint | 7.03e-6 |
| DLLx2_ASAP7_75t_R | FF | 0 | CLK=1 D=0 Q=1 | 179.727 | 180.114 | -0.21 % | OperatingPoint | 4.19e-7 |
| DLLx2_ASAP7_75t_R | FF | 0 | CLK=1 D=1 Q=0 | 149.195 | 149.518 | -0.22 % | OperatingPoint | 8.39e-7 |
| DLLx2_ASAP7_75t_R | FF | 0 | CLK=1 D=1 Q=1 | 166.716 | 167.079 | -0.22 % | OperatingPoint | 3.88e-7 |
| DLLx2_ASAP7_75t_R | FF | 125 | CLK=0 D=0 Q=0 | 23818.411 | 23825.657 | -0.03 % | OperatingPoint | 9.49e-9 |
| DLLx2_ASAP7_75t_R | FF | 125 | CLK=0 D=1 Q=1 | 18718.891 | 18722.370 | -0.02 % | OperatingPoint | 3.95e-9 |
| DLLx2_ASAP7_75t_R | FF | 125 | CLK=1 D=0 Q=0 | 22832.887 | 22840.370 | -0.03 % | OperatingPoint | 3.76e-8 |
| DLLx2_ASAP7_75t_R | FF | 125 | CLK=1 D=0 Q=1 | 20340.475 | 20344.760 | -0.02 % | OperatingPoint | 1.64e-9 |
| DLLx2_ASAP7_75t_R | FF | 125 | CLK=1 D=1 Q=0 | 24379.047 | 24386.268 | -0.03 % | OperatingPoint | 3.28e-9 |
| DLLx2_ASAP7_75t_R | FF | 125 | CLK=1 D=1 Q=1 | 15982.590 | 15984.808 | -0.01 % | OperatingPoint | 1.83e-8 |
| ICGx1_ASAP7_75t_R | SS | 0 | CLK=0 ENA=0 SE=0 GCLK=0 | 82.764 | 82.828 | -0.08 % | OperatingPoint | 2.92e-6 |
| ICGx1_ASAP7_75t_R | SS | 0 | CLK=0 ENA=0 SE=1 GCLK=0 | 78.711 | 78.869 | -0.20 % | OperatingPoint | 1.45e-6 |
| ICGx1_ASAP7_75t_R | SS | 0 | CLK=0 ENA=1 SE=0 GCLK=0 | 79.320 | 79.591 | -0.34 % | OperatingPoint | 1.04e-6 |
| ICGx1_ASAP7_75t_R | SS | 0 | CLK=0 ENA=1 SE=1 GCLK=0 | 75.630 | 75.903 | -0.36 % | OperatingPoint | 1.45e-6 |
| ICGx1_ASAP7_75t_R | SS | 0 | CLK=1 ENA=0 SE=0 GCLK=0 | 70.919 | 71.123 | -0.29 % | OperatingPoint | 1.50e-6 |
| ICGx1_ASAP7_75t_R | SS | 0 | CLK=1 ENA=0 SE=0 GCLK=1 | 85.237 | 85.484 | -0.29 % | OperatingPoint | 1.11e-6 |
| ICGx1_ASAP7_75t_R | SS | 0 | CLK=1 ENA=0 SE=1 GCLK=0 | 60.607 | 60.755 | -0.24 % | OperatingPoint | 1.82e-6 |
| ICGx1_ASAP7_75t_R | SS | 0 | CLK=1 ENA=0 SE=1 GCLK=1 | 67.616 | 67.776 | -0.24 % | OperatingPoint | 6.54e-6 |
| ICGx1_ASAP7_75t_R | SS | 0 | CLK=1 ENA=1 SE=0 GCLK=0 | 61.215 | 60.936 | +0.46 % | OperatingPoint | 1.82e-6 |
| ICGx1_ASAP7_75t_R | SS | 0 | CLK=1 ENA=1 SE=0 GCLK=1 | 68.224 | 69.122 | -1.30 % | OperatingPoint | 6.54e-6 |
| ICGx1_ASAP7_75t_R | SS | 0 | CLK=1 ENA=1 SE=1 GCLK=0 | 57.525 | 57.298 | +0.40 % | OperatingPoint | 1.68e-6 |
| ICGx1_ASAP7_75t_R | SS | 0 | CLK=1 ENA=1 SE=1 GCLK=1 | 64.534 | 64.673 | -0.21 % | OperatingPoint | 6.54e-6 |
| ICGx1_ASAP7_75t_R | SS | 125 | CLK=0 ENA=0 SE=0 GCLK=0 | 10031.505 | 10033.587 | -0.02 % | OperatingPoint | 3.26e-8 |
| ICGx1_ASAP7_75t_R | SS | 125 | CLK=0 ENA=0 SE=1 GCLK=0 | 10237.551 | 10239.629 | -0.02 % | OperatingPoint | 2.27e-8 |
| ICGx1_ASAP7_75t_R | SS | 125 | CLK=0 ENA=1 SE=0 GCLK=0 | 10292.325 | 10294.521 | -0.02 % | OperatingPoint | 2.27e-8 |
| ICGx1_ASAP7_75t_R | SS | 125 | CLK=0 ENA=1 SE=1 GCLK=0 | 9002.824 | 9004.349 | -0.02 % | OperatingPoint | 2.27e-8 |
| ICGx1_ASAP7_75t_R | SS | 125 | CLK=1 ENA=0 SE=0 GCLK=0 | 12099.410 | 12102.210 | -0.02 % | OperatingPoint | 1.08e-8 |
| ICGx1_ASAP7_75t_R | SS | 125 | CLK=1 ENA=0 SE=0 GCLK=1 | 16217.121 | 16221.654 | -0.03 % | OperatingPoint | 2.61e-9 |
| ICGx1_ASAP7_75t_R | SS | 125 | CLK=1 ENA=0 SE=1 GCLK=0 | 14825.666 | 14830.160 | -0.03 % | OperatingPoint | 1.48e-8 |
| ICGx1_ASAP7_75t_R | SS | 125 | CLK=1 ENA=0 SE=1 GCLK=1 | 16447.343 | 16452.681 | -0.03 % | OperatingPoint | 3.90e-8 |
| ICGx1_ASAP7_75t_R | SS | 125 | CLK=1 ENA=1 SE=0 GCLK=0 | 14880.434 | 14884.961 | -0.03 % | OperatingPoint | 1.42e-8 |
| ICGx1_ASAP7_75t_R | SS | 125 | CLK=1 ENA=1 SE=0 GCLK=1 | 16502.113 | 16507.652 | -0.03 % | OperatingPoint | 3.90e-8 |
| ICGx1_ASAP7_75t_R | SS | 125 | CLK=1 ENA=1 SE=1 GCLK=0 | 13591.127 | 13595.073 | -0.03 % | OperatingPoint | 1.58e-8 |
| ICGx1_ASAP7_75t_R | SS | 125 | CLK=1 ENA=1 SE=1 GCLK=1 | 15212.757 | 15217.653 | -0.03 % | OperatingPoint | 3.90e-8 |
| ICGx1_ASAP7_75t_R | FF | 0 | CLK=0 ENA=0 SE=0 GCLK=0 | 248.871 | 249.403 | -0.21 % | OperatingPoint | 1.68e-6 |
| ICGx1_ASAP7_75t_R | FF | 0 | CLK=0 ENA=0 SE=1 GCLK=0 | 239.666 | 240.235 | -0.24 % | OperatingPoint | 8.39e-7 |
| ICGx1_ASAP7_75t_R | FF | 0 | CLK=0 ENA=1 SE=0 GCLK=0 | 240.510 | 241.014 | -0.21 % | OperatingPoint | 8.39e-7 |
| ICGx1_ASAP7_75t_R | FF | 0 | CLK=0 ENA=1 SE=1 GCLK=0 | 231.834 | 232.356 | -0.22 % | OperatingPoint | 4.19e-7 |
| ICGx1_ASAP7_75t_R | FF | 0 | CLK=1 ENA=0 SE=0 GCLK=0 | 211.803 | 212.281 | -0.23 % | OperatingPoint | 1.01e-6 |
| ICGx1_ASAP7_75t_R | FF | 0 | CLK=1 ENA=0 SE=0 GCLK=1 | 248.296 | 248.833 | -0.22 % | OperatingPoint | 7.92e-7 |
| ICGx1_ASAP7_75t_R | FF | 0 | CLK=1 ENA=0 SE=1 GCLK=0 | 169.228 | 169.615 | -0.23 % | OperatingPoint | 1.26e-6 |
| ICGx1_ASAP7_75t_R | FF | 0 | CLK=1 ENA=0 SE=1 GCLK=1 | 184.512 | 184.912 | -0.22 % | OperatingPoint | 5.08e-6 |
| ICGx1_ASAP7_75t_R | FF | 0 | CLK=1 ENA=1 SE=0 GCLK=0 | 170.072 | 170.446 | -0.22 % | OperatingPoint | 1.08e-6 |
| ICGx1_ASAP7_75t_R | FF | 0 | CLK=1 ENA=1 SE=0 GCLK=1 | 185.357 | 185.758 | -0.22 % | OperatingPoint | 5.08e-6 |
| ICGx1_ASAP7_75t_R | FF | 0 | CLK=1 ENA=1 SE=1 GCLK=0 | 161.396 | 161.752 | -0.22 % | OperatingPoint | 8.39e-7 |
| ICGx1_ASAP7_75t_R | FF | 0 | CLK=1 ENA=1 SE=1 GCLK=1 | 176.681 | 177.080 | -0.23 % | OperatingPoint | 5.08e-6 |
| ICGx1_ASAP7_75t_R | FF | 125 | CLK=0 ENA=0 SE=0 GCLK=0 | 21966.835 | 21971.105 | -0.02 % | OperatingPoint | 1.89e-8 |
| ICGx1_ASAP7_75t_R | FF | 125 | CLK=0 ENA=0 SE=1 GCLK=0 | 23018.239 | 23022.047 | -0.02 % | OperatingPoint | 7.88e-9 |
| ICGx1_ASAP7_75t_R | FF | 125 | CLK=0 ENA=1 SE=0 GCLK=0 | 23185.597 | 23189.659 | -0.02 % | OperatingPoint | 7.88e-9 |
| ICGx1_ASAP7_75t_R | FF | 125 | CLK=0 ENA=1 SE=1 GCLK=0 | 20284.850 | 20287.455 | -0.01 % | OperatingPoint | 7.88e-9 |
| ICGx1_ASAP7_75t_R | FF | 125 | CLK=1 ENA=0 SE=0 GCLK=0 | 26149.929 | 26155.392 | -0.02 % | OperatingPoint | 1.34e-8 |
| ICGx1_ASAP7_75t_R | FF | 125 | CLK=1 ENA=0 SE=0 GCLK=1 | 34999.762 | 35009.100 | -0.03 % | OperatingPoint | 2.18e-9 |
| ICGx1_ASAP7_75t_R | FF | 125 | CLK=1 ENA=0 SE=1 GCLK=0 | 31306.488 | 31315.969 | -0.03 % | OperatingPoint | 1.03e-8 |
| ICGx1_ASAP7_75t_R | FF | 125 | CLK=1 ENA=0 SE=1 GCLK=1 | 34257.069 | 34268.682 | -0.03 % | OperatingPoint | 3.13e-8 |
| ICGx1_ASAP7_75t_R | FF | 125 | CLK=1 ENA=1 SE=0 GCLK=0 | 31473.817 | 31483.422 | -0.03 % | OperatingPoint | 1.41e-8 |
| ICGx1_ASAP7_75t_R | FF | 125 | CLK=1 ENA=1 SE=0 GCLK=1 | 34424.405 | 34435.984 | -0.03 % | OperatingPoint | 3.13e-8 |
| ICGx1_ASAP7_75t_R | FF | 125 | CLK=1 ENA=1 SE=1 GCLK=0 | 28573.695 | 28581.928 | -0.03 % | OperatingPoint | 7.90e-9 |
| ICGx1_ASAP7_75t_R | FF | 125 | CLK=1 ENA=1 SE=1 GCLK=1 | 31524.128 | 31534.319 | -0.03 % | OperatingPoint | 3.13e-8 |
| DFFHQNx1_ASAP7_75t_L | SS | 0 | CLK=0 D=0 QN=0 | 432.228 | 432.833 | -0.14 % | OperatingPoint | 3.30e-7 |
| DFFHQNx1_ASAP7_75t_L | SS | 0 | CLK=0 D=0 QN=1 | 358.474 | 358.939 | -0.13 % | OperatingPoint | 4.74e-7 |
| DFFHQNx1_ASAP7_75t_L | SS | 0 | CLK=0 D=1 QN=0 | 393.126 | 393.688 | -0.14 % | OperatingPoint | 4.29e-7 |
| DFFHQNx1_ASAP7_75t_L | SS | 0 | CLK=0 D=1 QN=1 | 424.095 | 424.699 | -0.14 % | OperatingPoint | 2.34e-7 |
| DFFHQNx1_ASAP7_75t_L | SS | 0 | CLK=1 D=0 QN=0 | 395.938 | 396.468 | -0.13 % | OperatingPoint | 2.10e-7 |
| DFFHQNx1_ASAP7_75t_L | SS | 0 | CLK=1 D=0 QN=1 | 312.109 | 312.544 | -0.14 % | OperatingPoint | 1.04e-6 |
| DFFHQNx1_ASAP7_75t_L | SS | 0 | CLK=1 D=1 QN=0 | 334.034 | 334.453 | -0.13 % | OperatingPoint | 4.23e-7 |
| DFFHQNx1_ASAP7_75t_L | SS | 0 | CLK=1 D=1 QN=1 | 351.885 | 352.360 | -0.14 % | OperatingPoint | 4.43e-7 |
| DFFHQNx1_ASAP7_75t_L | SS | 125 | CLK=0 D=0 QN=0 | 64463.893 | 64490.892 | -0.04 % | OperatingPoint | 1.93e-9 |
| DFFHQNx1_ASAP7_75t_L | SS | 125 | CLK=0 D=0 QN=1 | 44586.229 | 44599.041 | -0.03 % | OperatingPoint | 7.41e-9 |
| DFFHQNx1_ASAP7_75t_L | SS | 125 | CLK=0 D=1 QN=0 | 64890.227 | 64921.602 | -0.05 % | OperatingPoint | 3.34e-9 |
| DFFHQNx1_ASAP7_75t_L | SS | 125 | CLK=0 D=1 QN=1 | 61541.125 | 61565.214 | -0.04 % | OperatingPoint | 1.13e-9 |
| DFFHQNx1_ASAP7_75t_L | SS | 125 | CLK=1 D=0 QN=0 | 67577.962 | 67611.837 | -0.05 % | OperatingPoint | 1.64e-9 |
| DFFHQNx1_ASAP7_75t_L | SS | 125 | CLK=1 D=0 QN=1 | 38570.045 | 38580.908 | -0.03 % | OperatingPoint | 9.90e-9 |
| DFFHQNx1_ASAP7_75t_L | SS | 125 | CLK=1 D=1 QN=0 | 56626.603 | 56653.872 | -0.05 % | OperatingPoint | 2.73e-9 |
| DFFHQNx1_ASAP7_75t_L | SS | 125 | CLK=1 D=1 QN=1 | 42487.328 | 42498.134 | -0.03 % | OperatingPoint | 4.07e-9 |
| DFFHQNx1_ASAP7_75t_L | FF | 0 | CLK=0 D=0 QN=0 | 1155.776 | 1156.963 | -0.10 % | OperatingPoint | 1.70e-7 |
| DFFHQNx1_ASAP7_75t_L | FF | 0 | CLK=0 D=0 QN=1 | 1032.973 | 1033.925 | -0.09 % | OperatingPoint | 4.06e-7 |
| DFFHQNx1_ASAP7_75t_L | FF | 0 | CLK=0 D=1 QN=0 | 989.501 | 990.670 | -0.12 % | OperatingPoint | 5.85e-7 |
| DFFHQNx1_ASAP7_75t_L | FF | 0 | CLK=0 D=1 QN=1 | 1146.763 | 1147.994 | -0.11 % | OperatingPoint | 1.00e-7 |
| DFFHQNx1_ASAP7_75t_L | FF | 0 | CLK=1 D=0 QN=0 | 981.232 | 982.413 | -0.12 % | OperatingPoint | 1.05e-7 |
| DFFHQNx1_ASAP7_75t_L | FF | 0 | CLK=1 D=0 QN=1 | 893.738 | 894.610 | -0.10 % | OperatingPoint | 5.74e-7 |
| DFFHQNx1_ASAP7_75t_L | FF | 0 | CLK=1 D=1 QN=0 | 822.398 | 823.339 | -0.11 % | OperatingPoint | 5.93e-7 |
| DFFHQNx1_ASAP7_75t_L | FF | 0 | CLK=1 D=1 QN=1 | 1032.651 | 1033.624 | -0.09 % | OperatingPoint | 5.73e-7 |
| DFFHQNx1_ASAP7_75t_L | FF | 125 | CLK=0 D=0 QN=0 | 138694.634 | 138749.148 | -0.04 % | OperatingPoint | 1.89e-9 |
| DFFHQNx1_ASAP7_75t_L | FF | 125 | CLK=0 D=0 QN=1 | 100929.573 | 100953.707 | -0.02 % | OperatingPoint | 4.80e-9 |
| DFFHQNx1_ASAP7_75t_L | FF | 125 | CLK=0 D=1 QN=0 | 134378.703 | 134441.996 | -0.05 % | OperatingPoint | 3.45e-9 |
| DFFHQNx1_ASAP7_75t_L | FF | 125 | CLK=0 D=1 QN=1 | 132400.854 | 132447.493 | -0.04 % | OperatingPoint | 9.57e-10 |
| DFFHQNx1_ASAP7_75t_L | FF | 125 | CLK=1 D=0 QN=0 | 140079.552 | 140149.040 | -0.05 % | OperatingPoint | 8.19e-10 |
| DFFHQNx1_ASAP7_75t_L | FF | 125 | CLK=1 D=0 QN=1 | 86461.667 | 86481.582 | -0.02 % | OperatingPoint | 8.48e-9 |
| DFFHQNx1_ASAP7_75t_L | FF | 125 | CLK=1 D=1 QN=0 | 115585.792 | 115639.969 | -0.05 % | OperatingPoint | 3.60e-9 |
| DFFHQNx1_ASAP7_75t_L | FF | 125 | CLK=1 D=1 QN=1 | 97051.280 | 97070.500 | -0.02 % | OperatingPoint | 3.58e-9 |
| DFFLQNx1_ASAP7_75t_L | SS | 0 | CLK=0 D=0 QN=0 | 396.730 | 397.379 | -0.16 % | OperatingPoint | 2.10e-7 |
| DFFLQNx1_ASAP7_75t_L | SS | 0 | CLK=0 D=0 QN=1 | 312.901 | 313.401 | -0.16 % | OperatingPoint | 8.48e-7 |
| DFFLQNx1_ASAP7_75t_L | SS | 0 | CLK=0 D=1 QN=0 | 334.825 | 335.372 | -0.16 % | OperatingPoint | 4.06e-7 |
| DFFLQNx1_ASAP7_75t_L | SS | 0 | CLK=0 D=1 QN=1 | 352.676 | 353.148 | -0.13 % | OperatingPoint | 4.43e-7 |
| DFFLQNx1_ASAP7_75t_L | SS | 0 | CLK=1 D=0 QN=0 | 431.437 | 432.008 | -0.13 % | OperatingPoint | 2.00e-7 |
| DFFLQNx1_ASAP7_75t_L | SS | 0 | CLK=1 D=0 QN=1 | 357.682 | 358.288 | -0.17 % | OperatingPoint | 5.85e-7 |
| DFFLQNx1_ASAP7_75t_L | SS | 0 | CLK=1 D=1 QN=0 | 392.335 | 392.897 | -0.14 % | OperatingPoint | 6.28e-7 |
| DFFLQNx1_ASAP7_75t_L | SS | 0 | CLK=1 D=1 QN=1 | 423.303 | 423.901 | -0.14 % | OperatingPoint | 2.03e-7 |
| DFFLQNx1_ASAP7_75t_L | SS | 125 | CLK=0 D=0 QN=0 | 67583.011 | 67616.823 | -0.05 % | OperatingPoint | 1.64e-9 |
| DFFLQNx1_ASAP7_75t_L | SS | 125 | CLK=0 D=0 QN=1 | 38575.105 | 38585.952 | -0.03 % | OperatingPoint | 8.64e-9 |
| DFFLQNx1_ASAP7_75t_L | SS | 125 | CLK=0 D=1 QN=0 | 56631.662 | 56658.995 | -0.05 % | OperatingPoint | 3.03e-9 |
| DFFLQNx1_ASAP7_75t_L | SS | 125 | CLK=0 D=1 QN=1 | 42492.392 | 42503.199 | -0.03 % | OperatingPoint | 4.07e-9 |
| DFFLQNx1_ASAP7_75t_L | SS | 125 | CLK=1 D=0 QN=0 | 64458.838 | 64485.820 | -0.04 % | OperatingPoint | 3.67e-9 |
| DFFLQNx1_ASAP7_75t_L | SS | 125 | CLK=1 D=0 QN=1 | 44581.169 | 44593.924 | -0.03 % | OperatingPoint | 6.35e-9 |
| DFFLQNx1_ASAP7_75t_L | SS | 125 | CLK=1 D=1 QN=0 | 64885.164 | 64916.541 | -0.05 % | OperatingPoint | 3.58e-9 |
| DFFLQNx1_ASAP7_75t_L | SS | 125 | CLK=1 D=1 QN=1 | 61536.062 | 61560.136 | -0.04 % | OperatingPoint | 1.12e-9 |
| DFFLQNx1_ASAP7_75t_L | FF | 0 | CLK=0 D=0 QN=0 | 983.140 | 984.343 | -0.12 % | OperatingPoint | 1.05e-7 |
| DFFLQNx1_ASAP7_75t_L | FF | 0 | CLK=0 D=0 QN=1 | 895.647 | 896.465 | -0.09 % | OperatingPoint | 6.06e-7 |
| DFFLQNx1_ASAP7_75t_L | FF | 0 | CLK=0 D=1 QN=0 | 824.306 | 825.236 | -0.11 % | OperatingPoint | 5.33e-7 |
| DFFLQNx1_ASAP7_75t_L | FF | 0 | CLK=0 D=1 QN=1 | 1034.560 | 1035.536 | -0.09 % | OperatingPoint | 5.73e-7 |
| DFFLQNx1_ASAP7_75t_L | FF | 0 | CLK=1 D=0 QN=0 | 1153.867 | 1155.065 | -0.10 % | OperatingPoint | 1.39e-7 |
| DFFLQNx1_ASAP7_75t_L | FF | 0 | CLK=1 D=0 QN=1 | 1031.064 | 1032.019 | -0.09 % | OperatingPoint | 3.98e-7 |
| DFFLQNx1_ASAP7_75t_L | FF | 0 | CLK=1 D=1 QN=0 | 987.592 | 988.759 | -0.12 % | OperatingPoint | 5.74e-7 |
| DFFLQNx1_ASAP7_75t_L | FF | 0 | CLK=1 D=1 QN=1 | 1144.855 | 1146.079 | -0.11 % | OperatingPoint | 1.01e-7 |
| DFFLQNx1_ASAP7_75t_L | FF | 125 | CLK=0 D=0 QN=0 | 140089.296 | 140158.780 | -0.05 % | OperatingPoint | 8.19e-10 |
| DFFLQNx1_ASAP7_75t_L | FF | 125 | CLK=0 D=0 QN=1 | 86471.456 | 86491.401 | -0.02 % | OperatingPoint | 8.50e-9 |
| DFFLQNx1_ASAP7_75t_L | FF | 125 | CLK=0 D=1 QN=0 | 115595.576 | 115649.782 | -0.05 % | OperatingPoint | 3.60e-9 |
| DFFLQNx1_ASAP7_75t_L | FF | 125 | CLK=0 D=1 QN=1 | 97061.090 | 97080.332 | -0.02 % | OperatingPoint | 4.07e-9 |
| DFFLQNx1_ASAP7_75t_L | FF | 125 | CLK=1 D=0 QN=0 | 138684.857 | 138739.273 | -0.04 % | OperatingPoint | 1.59e-9 |
| DFFLQNx1_ASAP7_75t_L | FF | 125 | CLK=1 D=0 QN=1 | 100919.784 | 100943.900 | -0.02 % | OperatingPoint | 4.70e-9 |
| DFFLQNx1_ASAP7_75t_L | FF | 125 | CLK=1 D=1 QN=0 | 134368.909 | 134432.174 | -0.05 % | OperatingPoint | 3.06e-9 |
| DFFLQNx1_ASAP7_75t_L | FF | 125 | CLK=1 D=1 QN=1 | 132391.061 | 132437.667 | -0.04 % | OperatingPoint | 1.16e-9 |
| SDFHx2_ASAP7_75t_L | SS | 0 | CLK=0 D=0 SE=0 SI=0 QN=0 | 584.550 | 585.268 | -0.12 % | OperatingPoint | 3.30e-7 |
| SDFHx2_ASAP7_75t_L | SS | 0 | CLK=0 D=0 SE=0 SI=0 QN=1 | 492.427 | 493.099 | -0.14 % | OperatingPoint | 4.74e-7 |
| SDFHx2_ASAP7_75t_L | SS | 0 | CLK=0 D=0 SE=0 SI=1 QN=0 | 621.184 | 621.996 | -0.13 % | OperatingPoint | 4.71e-7 |
| SDFHx2_ASAP7_75t_L | SS | 0 | CLK=0 D=0 SE=0 SI=1 QN=1 | 529.061 | 529.766 | -0.13 % | OperatingPoint | 1.80e-7 |
| SDFHx2_ASAP7_75t_L | SS | 0 | CLK=0 D=0 SE=1 SI=0 QN=0 | 589.125 | 589.874 | -0.13 % | OperatingPoint | 3.30e-7 |
| SDFHx2_ASAP7_75t_L | SS | 0 | CLK=0 D=0 SE=1 SI=0 QN=1 | 497.002 | 497.634 | -0.13 % | OperatingPoint | 4.74e-7 |
| SDFHx2_ASAP7_75t_L | SS | 0 | CLK=0 D=0 SE=1 SI=1 QN=0 | 605.682 | 606.566 | -0.15 % | OperatingPoint | 4.29e-7 |
| SDFHx2_ASAP7_75t_L | SS | 0 | CLK=0 D=0 SE=1 SI=1 QN=1 | 618.288 | 619.159 | -0.14 % | OperatingPoint | 1.40e-7 |
| SDFHx2_ASAP7_75t_L | SS | 0 | CLK=0 D=1 SE=0 SI=0 QN=0 | 597.698 | 598.574 | -0.15 % | OperatingPoint | 4.29e-7 |
| SDFHx2_ASAP7_75t_L | SS | 0 | CLK=0 D=1 SE=0 SI=0 QN=1 | 610.304 | 611.168 | -0.14 % | OperatingPoint | 2.34e-7 |
| SDFHx2_ASAP7_75t_L | SS | 0 | CLK=0 D=1 SE=0 SI=1 QN=0 | 596.489 | 597.352 | -0.14 % | OperatingPoint | 4.29e-7 |
| SDFHx2_ASAP7_75t_L | SS | 0 | CLK=0 D=1 SE=0 SI=1 QN=1 | 609.095 | 609.950 | -0.14 % | OperatingPoint | 1.68e-7 |
| SDFHx2_ASAP7_75t_L | SS | 0 | CLK=0 D=1 SE=1 SI=0 QN=0 | 625.759 | 626.572 | -0.13 % | OperatingPoint | 3.30e-7 |
| SDFHx2_ASAP7_75t_L | SS | 0 | CLK=0 D=1 SE=1 SI=0 QN=1 | 533.636 | 534.421 | -0.15 % | OperatingPoint | 1.80e-7 |
| SDFHx2_ASAP7_75t_L | SS | 0 | CLK=0 D=1 SE=1 SI=1 QN=0 | 604.761 | 605.644 | -0.15 % | OperatingPoint | 4.29e-7 |
| SDFHx2_ASAP7_75t_L | SS | 0 | CLK=0 D=1 SE=1 SI=1 QN=1 | 617.367 | 618.243 | -0.14 % | OperatingPoint | 1.40e-7 |
| SDFHx2_ASAP7_75t_L | SS | 0 | CLK=1 D=0 SE=0 SI=0 QN=0 | 517.160 | 517.924 | -0.15 % | OperatingPoint | 1.51e-7 |
| SDFHx2_ASAP7_75t_L | SS | 0 | CLK=1 D=0 SE=0 SI=0 QN=1 | 421.370 | 421.934 | -0.13 % | OperatingPoint | 1.23e-6 |
| SDFHx2_ASAP7_75t_L | SS | 0 | CLK=1 D=0 SE=0 SI=1 QN=0 | 516.241 | 517.057 | -0.16 % | OperatingPoint | 1.81e-7 |
| SDFHx2_ASAP7_75t_L | SS | 0 | CLK=1 D=0 SE=0 SI=1 QN=1 | 424.638 | 425.194 | -0.13 % | OperatingPoint | 1.86e-6 |
| SDFHx2_ASAP7_75t_L | SS | 0 | CLK=1 D=0 SE=1 SI=0 QN=0 | 521.735 | 522.429 | -0.13 % | OperatingPoint | 2.10e-7 |
| SDFHx2_ASAP7_75t_L | SS | 0 | CLK=1 D=0 SE=1 SI=0 QN=1 | 425.945 | 426.510 | -0.13 % | OperatingPoint | 1.23e-6 |
| SDFHx2_ASAP7_75t_L | SS | 0 | CLK=1 D=0 SE=1 SI=1 QN=0 | 475.342 | 476.033 | -0.14 % | OperatingPoint | 6.15e-7 |
| SDFHx2_ASAP7_75t_L | SS | 0 | CLK=1 D=0 SE=1 SI=1 QN=1 | 459.318 | 459.934 | -0.13 % | OperatingPoint | 4.43e-7 |
| SDFHx2_ASAP7_75t_L | SS | 0 | CLK=1 D=1 SE=0 SI=0 QN=0 | 469.911 | 470.573 | -0.14 % | OperatingPoint | 1.83e-6 |
| SDFHx2_ASAP7_75t_L | SS | 0 | CLK=1 D=1 SE=0 SI=0 QN=1 | 454.744 | 455.353 | -0.13 % | OperatingPoint | 6.60e-7 |
| SDFHx2_ASAP7_75t_L | SS | 0 | CLK=1 D=1 SE=0 SI=1 QN=0 | 469.419 | 470.061 | -0.14 % | OperatingPoint | 2.01e-6 |
| SDFHx2_ASAP7_75t_L | SS | 0 | CLK=1 D=1 SE=0 SI=1 QN=1 | 453.824 | 454.430 | -0.13 % | OperatingPoint | 6.18e-7 |
| SDFHx2_ASAP7_75t_L | SS | 0 | CLK=1 D=1 SE=1 SI=0 QN=0 | 520.816 | 521.580 | -0.15 % | OperatingPoint | 1.17e-7 |
| SDFHx2_ASAP7_75t_L | SS | 0 | CLK=1 D=1 SE=1 SI=0 QN=1 | 429.213 | 429.833 | -0.14 % | OperatingPoint | 1.86e-6 |
| SDFHx2_ASAP7_75t_L | SS | 0 | CLK=1 D=1 SE=1 SI=1 QN=0 | 474.423 | 475.141 | -0.15 % | OperatingPoint | 6.15e-7 |
| SDFHx2_ASAP7_75t_L | SS | 0 | CLK=1 D=1 SE=1 SI=1 QN=1 | 458.399 | 459.016 | -0.13 % | OperatingPoint | 6.18e-7 |
| SDFHx2_ASAP7_75t_L | SS | 125 | CLK=0 D=0 SE=0 SI=0 QN=0 | 87508.621 | 87545.850 | -0.04 % | OperatingPoint | 4.40e-9 |
| SDFHx2_ASAP7_75t_L | SS | 125 | CLK=0 D=0 SE=0 SI=0 QN=1 | 56083.645 | 56096.247 | -0.02 % | OperatingPoint | 5.76e-9 |
| SDFHx2_ASAP7_75t_L | SS | 125 | CLK=0 D=0 SE=0 SI=1 QN=0 | 91189.822 | 91227.100 | -0.04 % | OperatingPoint | 3.27e-9 |
| SDFHx2_ASAP7_75t_L | SS | 125 | CLK=0 D=0 SE=0 SI=1 QN=1 | 59764.853 | 59777.199 | -0.02 % | OperatingPoint | 2.45e-9 |
| SDFHx2_ASAP7_75t_L | SS | 125 | CLK=0 D=0 SE=1 SI=0 QN=0 | 91320.453 | 91361.196 | -0.04 % | OperatingPoint | 4.40e-9 |
| SDFHx2_ASAP7_75t_L | SS | 125 | CLK=0 D=0 SE=1 SI=0 QN=1 | 59895.477 | 59911.475 | -0.03 % | OperatingPoint | 4.45e-9 |
| SDFHx2_ASAP7_75t_L | SS | 125 | CLK=0 D=0 SE=1 SI=1 QN=0 | 106034.007 | 106088.514 | -0.05 % | OperatingPoint | 2.65e-9 |
| SDFHx2_ASAP7_75t_L | SS | 125 | CLK=0 D=0 SE=1 SI=1 QN=1 | 91257.499 | 91294.225 | -0.04 % | OperatingPoint | 8.31e-10 |
| SDFHx2_ASAP7_75t_L | SS | 125 | CLK=0 D=1 SE=0 SI=0 QN=0 | 101985.793 | 102036.984 | -0.05 % | OperatingPoint | 2.65e-9 |
| SDFHx2_ASAP7_75t_L | SS | 125 | CLK=0 D=1 SE=0 SI=0 QN=1 | 87209.285 | 87242.704 | -0.04 % | OperatingPoint | 2.35e-9 |
| SDFHx2_ASAP7_75t_L | SS | 125 | CLK=0 D=1 SE=0 SI=1 QN=0 | 101746.969 | 101798.094 | -0.05 % | OperatingPoint | 2.65e-9 |
| SDFHx2_ASAP7_75t_L | SS | 125 | CLK=0 D=1 SE=0 SI=1 QN=1 | 86970.462 | 87003.808 | -0.04 % | OperatingPoint | 1.41e-9 |
| SDFHx2_ASAP7_75t_L | SS | 125 | CLK=0 D=1 SE=1 SI=0 QN=0 | 95007.752 | 95048.460 | -0.04 % | OperatingPoint | 3.85e-9 |
| SDFHx2_ASAP7_75t_L | SS | 125 | CLK=0 D=1 SE=1 SI=0 QN=1 | 63582.782 | 63598.674 | -0.02 % | OperatingPoint | 2.45e-9 |
| SDFHx2_ASAP7_75t_L | SS | 125 | CLK=0 D=1 SE=1 SI=1 QN=0 | 105966.981 | 106021.349 | -0.05 % | OperatingPoint | 2.65e-9 |
| SDFHx2_ASAP7_75t_L | SS | 125 | CLK=0 D=1 SE=1 SI=1 QN=1 | 91190.473 | 91227.064 | -0.04 % | OperatingPoint | 8.31e-10 |
| SDFHx2_ASAP7_75t_L | SS | 125 | CLK=1 D=0 SE=0 SI=0 QN=0 | 87849.404 | 87893.304 | -0.05 % | OperatingPoint | 8.52e-10 |
| SDFHx2_ASAP7_75t_L | SS | 125 | CLK=1 D=0 SE=0 SI=0 QN=1 | 48074.499 | 48085.159 | -0.02 % | OperatingPoint | 1.32e-8 |
| SDFHx2_ASAP7_75t_L | SS | 125 | CLK=1 D=0 SE=0 SI=1 QN=0 | 87829.510 | 87873.367 | -0.05 % | OperatingPoint | 1.02e-9 |
| SDFHx2_ASAP7_75t_L | SS | 125 | CLK=1 D=0 SE=0 SI=1 QN=1 | 48543.663 | 48554.075 | -0.02 % | OperatingPoint | 1.93e-8 |
| SDFHx2_ASAP7_75t_L | SS | 125 | CLK=1 D=0 SE=1 SI=0 QN=0 | 91659.208 | 91706.568 | -0.05 % | OperatingPoint | 8.19e-10 |
| SDFHx2_ASAP7_75t_L | SS | 125 | CLK=1 D=0 SE=1 SI=0 QN=1 | 51884.662 | 51898.792 | -0.03 % | OperatingPoint | 1.08e-8 |
| SDFHx2_ASAP7_75t_L | SS | 125 | CLK=1 D=0 SE=1 SI=1 QN=0 | 83838.284 | 83881.642 | -0.05 % | OperatingPoint | 3.36e-9 |
| SDFHx2_ASAP7_75t_L | SS | 125 | CLK=1 D=0 SE=1 SI=1 QN=1 | 55133.145 | 55147.145 | -0.03 % | OperatingPoint | 2.85e-9 |
| SDFHx2_ASAP7_75t_L | SS | 125 | CLK=1 D=1 SE=0 SI=0 QN=0 | 80030.973 | 80070.733 | -0.05 % | OperatingPoint | 1.16e-8 |
| SDFHx2_ASAP7_75t_L | SS | 125 | CLK=1 D=1 SE=0 SI=0 QN=1 | 51323.350 | 51333.864 | -0.02 % | OperatingPoint | 4.07e-9 |
| SDFHx2_ASAP7_75t_L | SS | 125 | CLK=1 D=1 SE=0 SI=1 QN=0 | 80026.419 | 80066.269 | -0.05 % | OperatingPoint | 8.98e-9 |
| SDFHx2_ASAP7_75t_L | SS | 125 | CLK=1 D=1 SE=0 SI=1 QN=1 | 51321.461 | 51331.972 | -0.02 % | OperatingPoint | 3.22e-9 |
| SDFHx2_ASAP7_75t_L | SS | 125 | CLK=1 D=1 SE=1 SI=0 QN=0 | 91639.307 | 91686.697 | -0.05 % | OperatingPoint | 1.28e-9 |
| SDFHx2_ASAP7_75t_L | SS | 125 | CLK=1 D=1 SE=1 SI=0 QN=1 | 52354.523 | 52368.497 | -0.03 % | OperatingPoint | 1.93e-8 |
| SDFHx2_ASAP7_75t_L | SS | 125 | CLK=1 D=1 SE=1 SI=1 QN=0 | 83830.637 | 83874.036 | -0.05 % | OperatingPoint | 3.36e-9 |
| SDFHx2_ASAP7_75t_L | SS | 125 | CLK=1 D=1 SE=1 SI=1 QN=1 | 55131.258 | 55145.265 | -0.03 % | OperatingPoint | 3.22e-9 |
| SDFHx2_ASAP7_75t_L | FF | 0 | CLK=0 D=0 SE=0 SI=0 QN=0 | 1548.943 | 1550.567 | -0.10 % | OperatingPoint | 2.03e-7 |
| SDFHx2_ASAP7_75t_L | FF | 0 | CLK=0 D=0 SE=0 SI=0 QN=1 | 1453.818 | 1455.189 | -0.09 % | OperatingPoint | 4.06e-7 |
| SDFHx2_ASAP7_75t_L | FF | 0 | CLK=0 D=0 SE=0 SI=1 QN=0 | 1676.552 | 1678.376 | -0.11 % | OperatingPoint | 1.22e-7 |
| SDFHx2_ASAP7_75t_L | FF | 0 | CLK=0 D=0 SE=0 SI=1 QN=1 | 1581.427 | 1582.897 | -0.09 % | OperatingPoint | 4.06e-7 |
| SDFHx2_ASAP7_75t_L | FF | 0 | CLK=0 D=0 SE=1 SI=0 QN=0 | 1535.953 | 1537.690 | -0.11 % | OperatingPoint | 1.70e-7 |
| SDFHx2_ASAP7_75t_L | FF | 0 | CLK=0 D=0 SE=1 SI=0 QN=1 | 1440.828 | 1442.087 | -0.09 % | OperatingPoint | 4.06e-7 |
| SDFHx2_ASAP7_75t_L | FF | 0 | CLK=0 D=0 SE=1 SI=1 QN=0 | 1467.199 | 1469.025 | -0.12 % | OperatingPoint | 4.41e-7 |
| SDFHx2_ASAP7_75t_L | FF | 0 | CLK=0 D=0 SE=1 SI=1 QN=1 | 1652.161 | 1653.948 | -0.11 % | OperatingPoint | 1.01e-7 |
| SDFHx2_ASAP7_75t_L | FF | 0 | CLK=0 D=1 SE=0 SI=0 QN=0 | 1474.089 | 1475.873 | -0.12 % | OperatingPoint | 4.41e-7 |
| SDFHx2_ASAP7_75t_L | FF | 0 | CLK=0 D=1 SE=0 SI=0 QN=1 | 1659.052 | 1660.810 | -0.11 % | OperatingPoint | 1.45e-7 |
| SDFHx2_ASAP7_75t_L | FF | 0 | CLK=0 D=1 SE=0 SI=1 QN=0 | 1470.477 | 1472.261 | -0.12 % | OperatingPoint | 4.41e-7 |
| SDFHx2_ASAP7_75t_L | FF | 0 | CLK=0 D=1 SE=0 SI=1 QN=1 | 1655.440 | 1657.185 | -0.11 % | OperatingPoint | 1.48e-7 |
| SDFHx2_ASAP7_75t_L | FF | 0 | CLK=0 D=1 SE=1 SI=0 QN=0 | 1663.564 | 1665.427 | -0.11 % | OperatingPoint | 1.22e-7 |
| SDFHx2_ASAP7_75t_L | FF | 0 | CLK=0 D=1 SE=1 SI=0 QN=1 | 1568.438 | 1569.982 | -0.10 % | OperatingPoint | 4.06e-7 |
| SDFHx2_ASAP7_75t_L | FF | 0 | CLK=0 D=1 SE=1 SI=1 QN=0 | 1466.561 | 1468.378 | -0.12 % | OperatingPoint | 4.41e-7 |
| SDFHx2_ASAP7_75t_L | FF | 0 | CLK=0 D=1 SE=1 SI=1 QN=1 | 1651.524 | 1653.311 | -0.11 % | OperatingPoint | 1.01e-7 |
| SDFHx2_ASAP7_75t_L | FF | 0 | CLK=1 D=0 SE=0 SI=0 QN=0 | 1279.445 | 1281.006 | -0.12 % | OperatingPoint | 1.05e-7 |
| SDFHx2_ASAP7_75t_L | FF | 0 | CLK=1 D=0 SE=0 SI=0 QN=1 | 1239.630 | 1240.747 | -0.09 % | OperatingPoint | 7.72e-7 |
| SDFHx2_ASAP7_75t_L | FF | 0 | CLK=1 D=0 SE=0 SI=1 QN=0 | 1278.811 | 1280.382 | -0.12 % | OperatingPoint | 1.05e-7 |
| SDFHx2_ASAP7_75t_L | FF | 0 | CLK=1 D=0 SE=0 SI=1 QN=1 | 1252.666 | 1253.705 | -0.08 % | OperatingPoint | 1.08e-6 |
| SDFHx2_ASAP7_75t_L | FF | 0 | CLK=1 D=0 SE=1 SI=0 QN=0 | 1266.454 | 1267.973 | -0.12 % | OperatingPoint | 1.05e-7 |
| SDFHx2_ASAP7_75t_L | FF | 0 | CLK=1 D=0 SE=1 SI=0 QN=1 | 1226.639 | 1227.848 | -0.10 % | OperatingPoint | 9.22e-7 |
| SDFHx2_ASAP7_75t_L | FF | 0 | CLK=1 D=0 SE=1 SI=1 QN=0 | 1139.438 | 1140.874 | -0.13 % | OperatingPoint | 4.10e-7 |
| SDFHx2_ASAP7_75t_L | FF | 0 | CLK=1 D=0 SE=1 SI=1 QN=1 | 1345.563 | 1346.829 | -0.09 % | OperatingPoint | 4.43e-7 |
| SDFHx2_ASAP7_75t_L | FF | 0 | CLK=1 D=1 SE=0 SI=0 QN=0 | 1151.717 | 1153.093 | -0.12 % | OperatingPoint | 1.49e-6 |
| SDFHx2_ASAP7_75t_L | FF | 0 | CLK=1 D=1 SE=0 SI=0 QN=1 | 1358.555 | 1359.800 | -0.09 % | OperatingPoint | 4.43e-7 |
| SDFHx2_ASAP7_75t_L | FF | 0 | CLK=1 D=1 SE=0 SI=1 QN=0 | 1151.440 | 1152.818 | -0.12 % | OperatingPoint | 1.49e-6 |
| SDFHx2_ASAP7_75t_L | FF | 0 | CLK=1 D=1 SE=0 SI=1 QN=1 | 1357.922 | 1359.166 | -0.09 % | OperatingPoint | 4.43e-7 |
| SDFHx2_ASAP7_75t_L | FF | 0 | CLK=1 D=1 SE=1 SI=0 QN=0 | 1265.820 | 1267.367 | -0.12 % | OperatingPoint | 1.35e-7 |
| SDFHx2_ASAP7_75t_L | FF | 0 | CLK=1 D=1 SE=1 SI=0 QN=1 | 1239.675 | 1240.725 | -0.08 % | OperatingPoint | 1.08e-6 |
| SDFHx2_ASAP7_75t_L | FF | 0 | CLK=1 D=1 SE=1 SI=1 QN=0 | 1138.806 | 1140.353 | -0.14 % | OperatingPoint | 4.10e-7 |
| SDFHx2_ASAP7_75t_L | FF | 0 | CLK=1 D=1 SE=1 SI=1 QN=1 | 1344.931 | 1346.196 | -0.09 % | OperatingPoint | 4.43e-7 |
| SDFHx2_ASAP7_75t_L | FF | 125 | CLK=0 D=0 SE=0 SI=0 QN=0 | 187351.381 | 187427.002 | -0.04 % | OperatingPoint | 2.22e-9 |
| SDFHx2_ASAP7_75t_L | FF | 125 | CLK=0 D=0 SE=0 SI=0 QN=1 | 129947.162 | 129968.795 | -0.02 % | OperatingPoint | 4.80e-9 |
| SDFHx2_ASAP7_75t_L | FF | 125 | CLK=0 D=0 SE=0 SI=1 QN=0 | 197240.237 | 197315.097 | -0.04 % | OperatingPoint | 3.30e-9 |
| SDFHx2_ASAP7_75t_L | FF | 125 | CLK=0 D=0 SE=0 SI=1 QN=1 | 139836.047 | 139857.249 | -0.02 % | OperatingPoint | 4.80e-9 |
| SDFHx2_ASAP7_75t_L | FF | 125 | CLK=0 D=0 SE=1 SI=0 QN=0 | 193815.653 | 193898.480 | -0.04 % | OperatingPoint | 1.91e-9 |
| SDFHx2_ASAP7_75t_L | FF | 125 | CLK=0 D=0 SE=1 SI=0 QN=1 | 136411.434 | 136440.811 | -0.02 % | OperatingPoint | 4.80e-9 |
| SDFHx2_ASAP7_75t_L | FF | 125 | CLK=0 D=0 SE=1 SI=1 QN=0 | 216484.572 | 216595.598 | -0.05 % | OperatingPoint | 2.77e-9 |
| SDFHx2_ASAP7_75t_L | FF | 125 | CLK=0 D=0 SE=1 SI=1 QN=1 | 195170.276 | 195241.861 | -0.04 % | OperatingPoint | 6.74e-10 |
| SDFHx2_ASAP7_75t_L | FF | 125 | CLK=0 D=1 SE=0 SI=0 QN=0 | 209359.710 | 209463.371 | -0.05 % | OperatingPoint | 2.77e-9 |
| SDFHx2_ASAP7_75t_L | FF | 125 | CLK=0 D=1 SE=0 SI=0 QN=1 | 188045.416 | 188109.624 | -0.03 % | OperatingPoint | 1.17e-9 |
| SDFHx2_ASAP7_75t_L | FF | 125 | CLK=0 D=1 SE=0 SI=1 QN=0 | 208733.068 | 208836.909 | -0.05 % | OperatingPoint | 2.77e-9 |
| SDFHx2_ASAP7_75t_L | FF | 125 | CLK=0 D=1 SE=0 SI=1 QN=1 | 187418.775 | 187483.184 | -0.03 % | OperatingPoint | 1.44e-9 |
| SDFHx2_ASAP7_75t_L | FF | 125 | CLK=0 D=1 SE=1 SI=0 QN=0 | 203724.311 | 203806.831 | -0.04 % | OperatingPoint | 3.30e-9 |
| SDFHx2_ASAP7_75t_L | FF | 125 | CLK=0 D=1 SE=1 SI=0 QN=1 | 146320.121 | 146348.788 | -0.02 % | OperatingPoint | 4.80e-9 |
| SDFHx2_ASAP7_75t_L | FF | 125 | CLK=0 D=1 SE=1 SI=1 QN=0 | 216349.198 | 216459.917 | -0.05 % | OperatingPoint | 2.77e-9 |
| SDFHx2_ASAP7_75t_L | FF | 125 | CLK=0 D=1 SE=1 SI=1 QN=1 | 195034.903 | 195106.191 | -0.04 % | OperatingPoint | 6.93e-10 |
| SDFHx2_ASAP7_75t_L | FF | 125 | CLK=1 D=0 SE=0 SI=0 QN=0 | 182165.256 | 182255.853 | -0.05 % | OperatingPoint | 4.92e-10 |
| SDFHx2_ASAP7_75t_L | FF | 125 | CLK=1 D=0 SE=0 SI=0 QN=1 | 110852.274 | 110870.127 | -0.02 % | OperatingPoint | 9.02e-9 |
| SDFHx2_ASAP7_75t_L | FF | 125 | CLK=1 D=0 SE=0 SI=1 QN=0 | 182125.078 | 182215.351 | -0.05 % | OperatingPoint | 4.92e-10 |
| SDFHx2_ASAP7_75t_L | FF | 125 | CLK=1 D=0 SE=0 SI=1 QN=1 | 112071.034 | 112088.647 | -0.02 % | OperatingPoint | 1.30e-8 |
| SDFHx2_ASAP7_75t_L | FF | 125 | CLK=1 D=0 SE=1 SI=0 QN=0 | 188623.089 | 188721.087 | -0.05 % | OperatingPoint | 4.09e-10 |
| SDFHx2_ASAP7_75t_L | FF | 125 | CLK=1 D=0 SE=1 SI=0 QN=1 | 117311.285 | 117336.721 | -0.02 % | OperatingPoint | 9.02e-9 |
| SDFHx2_ASAP7_75t_L | FF | 125 | CLK=1 D=0 SE=1 SI=1 QN=0 | 170246.356 | 170332.574 | -0.05 % | OperatingPoint | 3.26e-9 |
| SDFHx2_ASAP7_75t_L | FF | 125 | CLK=1 D=0 SE=1 SI=1 QN=1 | 126202.190 | 126227.263 | -0.02 % | OperatingPoint | 2.85e-9 |
| SDFHx2_ASAP7_75t_L | FF | 125 | CLK=1 D=1 SE=0 SI=0 QN=0 | 163796.387 | 163875.168 | -0.05 % | OperatingPoint | 8.96e-9 |
| SDFHx2_ASAP7_75t_L | FF | 125 | CLK=1 D=1 SE=0 SI=0 QN=1 | 119744.364 | 119761.839 | -0.01 % | OperatingPoint | 4.07e-9 |
| SDFHx2_ASAP7_75t_L | FF | 125 | CLK=1 D=1 SE=0 SI=1 QN=0 | 163790.790 | 163869.438 | -0.05 % | OperatingPoint | 8.96e-9 |
| SDFHx2_ASAP7_75t_L | FF | 125 | CLK=1 D=1 SE=0 SI=1 QN=1 | 119742.986 | 119760.451 | -0.01 % | OperatingPoint | 3.42e-9 |
| SDFHx2_ASAP7_75t_L | FF | 125 | CLK=1 D=1 SE=1 SI=0 QN=0 | 188582.904 | 188681.041 | -0.05 % | OperatingPoint | 6.38e-10 |
| SDFHx2_ASAP7_75t_L | FF | 125 | CLK=1 D=1 SE=1 SI=0 QN=1 | 118532.381 | 118557.606 | -0.02 % | OperatingPoint | 1.30e-8 |
| SDFHx2_ASAP7_75t_L | FF | 125 | CLK=1 D=1 SE=1 SI=1 QN=0 | 170235.533 | 170321.833 | -0.05 % | OperatingPoint | 3.26e-9 |
| SDFHx2_ASAP7_75t_L | FF | 125 | CLK=1 D=1 SE=1 SI=1 QN=1 | 126200.815 | 126225.874 | -0.02 % | OperatingPoint | 3.42e-9 |
| DFFASRHQNx1_ASAP7_75t_L | SS | 0 | CLK=0 D=0 RESETN=0 SETN=0 QN=0 | 441.206 | 441.783 | -0.13 % | OperatingPoint | 2.69e-7 |
| DFFASRHQNx1_ASAP7_75t_L | SS | 0 | CLK=0 D=0 RESETN=0 SETN=1 QN=1 | 475.472 | 476.123 | -0.14 % | OperatingPoint | 1.35e-7 |
| DFFASRHQNx1_ASAP7_75t_L | SS | 0 | CLK=0 D=0 RESETN=1 SETN=0 QN=0 | 443.541 | 444.134 | -0.13 % | OperatingPoint | 6.08e-7 |
| DFFASRHQNx1_ASAP7_75t_L | SS | 0 | CLK=0 D=0 RESETN=1 SETN=1 QN=0 | 549.548 | 550.322 | -0.14 % | OperatingPoint | 2.37e-7 |
| DFFASRHQNx1_ASAP7_75t_L | SS | 0 | CLK=0 D=0 RESETN=1 SETN=1 QN=1 | 504.801 | 505.435 | -0.13 % | OperatingPoint | 4.29e-7 |
| DFFASRHQNx1_ASAP7_75t_L | SS | 0 | CLK=0 D=1 RESETN=0 SETN=0 QN=0 | 483.595 | 484.231 | -0.13 % | OperatingPoint | 1.06e-6 |
| DFFASRHQNx1_ASAP7_75t_L | SS | 0 | CLK=0 D=1 RESETN=0 SETN=1 QN=1 | 557.825 | 558.627 | -0.14 % | OperatingPoint | 1.21e-6 |
| DFFASRHQNx1_ASAP7_75t_L | SS | 0 | CLK=0 D=1 RESETN=1 SETN=0 QN=0 | 441.792 | 442.434 | -0.15 % | OperatingPoint | 5.89e-7 |
| DFFASRHQNx1_ASAP7_75t_L | SS | 0 | CLK=0 D=1 RESETN=1 SETN=1 QN=0 | 493.752 | 494.450 | -0.14 % | OperatingPoint | 5.89e-7 |
| DFFASRHQNx1_ASAP7_75t_L | SS | 0 | CLK=0 D=1 RESETN=1 SETN=1 QN=1 | 553.725 | 554.513 | -0.14 % | OperatingPoint | 1.68e-7 |
| DFFASRHQNx1_ASAP7_75t_L | SS | 0 | CLK=1 D=0 RESETN=0 SETN=0 QN=0 | 383.241 | 383.484 | -0.06 % | OperatingPoint | 9.09e-7 |
| DFFASRHQNx1_ASAP7_75t_L | SS | 0 | CLK=1 D=0 RESETN=0 SETN=1 QN=1 | 376.599 | 377.032 | -0.11 % | OperatingPoint | 9.18e-7 |
| DFFASRHQNx1_ASAP7_75t_L | SS | 0 | CLK=1 D=0 RESETN=1 SETN=0 QN=0 | 518.254 | 519.005 | -0.14 % | OperatingPoint | 1.28e-6 |
| DFFASRHQNx1_ASAP7_75t_L | SS | 0 | CLK=1 D=0 RESETN=1 SETN=1 QN=0 | 550.403 | 551.232 | -0.15 % | OperatingPoint | 2.10e-7 |
| DFFASRHQNx1_ASAP7_75t_L | SS | 0 | CLK=1 D=0 RESETN=1 SETN=1 QN=1 | 415.837 | 416.370 | -0.13 % | OperatingPoint | 9.52e-7 |
| DFFASRHQNx1_ASAP7_75t_L | SS | 0 | CLK=1 D=1 RESETN=0 SETN=0 QN=0 | 423.016 | 423.536 | -0.12 % | OperatingPoint | 4.12e-7 |
| DFFASRHQNx1_ASAP7_75t_L | SS | 0 | CLK=1 D=1 RESETN=0 SETN=1 QN=1 | 416.375 | 417.011 | -0.15 % | OperatingPoint | 3.35e-7 |
| DFFASRHQNx1_ASAP7_75t_L | SS | 0 | CLK=1 D=1 RESETN=1 SETN=0 QN=0 | 456.350 | 457.182 | -0.18 % | OperatingPoint | 1.16e-6 |
| DFFASRHQNx1_ASAP7_75t_L | SS | 0 | CLK=1 D=1 RESETN=1 SETN=1 QN=0 | 488.497 | 489.164 | -0.14 % | OperatingPoint | 1.56e-7 |
| DFFASRHQNx1_ASAP7_75t_L | SS | 0 | CLK=1 D=1 RESETN=1 SETN=1 QN=1 | 455.613 | 456.240 | -0.14 % | OperatingPoint | 4.43e-7 |
| DFFASRHQNx1_ASAP7_75t_L | SS | 125 | CLK=0 D=0 RESETN=0 SETN=0 QN=0 | 54884.921 | 54900.976 | -0.03 % | OperatingPoint | 3.38e-9 |
| DFFASRHQNx1_ASAP7_75t_L | SS | 125 | CLK=0 D=0 RESETN=0 SETN=1 QN=1 | 67494.502 | 67520.696 | -0.04 % | OperatingPoint | 1.06e-9 |
| DFFASRHQNx1_ASAP7_75t_L | SS | 125 | CLK=0 D=0 RESETN=1 SETN=0 QN=0 | 61394.964 | 61418.062 | -0.04 % | OperatingPoint | 2.85e-9 |
| DFFASRHQNx1_ASAP7_75t_L | SS | 125 | CLK=0 D=0 RESETN=1 SETN=1 QN=0 | 84669.437 | 84706.580 | -0.04 % | OperatingPoint | 2.23e-9 |
| DFFASRHQNx1_ASAP7_75t_L | SS | 125 | CLK=0 D=0 RESETN=1 SETN=1 QN=1 | 70453.676 | 70479.793 | -0.04 % | OperatingPoint | 4.45e-9 |
| DFFASRHQNx1_ASAP7_75t_L | SS | 125 | CLK=0 D=1 RESETN=0 SETN=0 QN=0 | 74569.582 | 74602.708 | -0.04 % | OperatingPoint | 9.80e-9 |
| DFFASRHQNx1_ASAP7_75t_L | SS | 125 | CLK=0 D=1 RESETN=0 SETN=1 QN=1 | 84592.524 | 84628.587 | -0.04 % | OperatingPoint | 1.28e-8 |
| DFFASRHQNx1_ASAP7_75t_L | SS | 125 | CLK=0 D=1 RESETN=1 SETN=0 QN=0 | 74560.721 | 74598.027 | -0.05 % | OperatingPoint | 2.88e-9 |
| DFFASRHQNx1_ASAP7_75t_L | SS | 125 | CLK=0 D=1 RESETN=1 SETN=1 QN=0 | 79745.423 | 79782.895 | -0.05 % | OperatingPoint | 2.48e-9 |
| DFFASRHQNx1_ASAP7_75t_L | SS | 125 | CLK=0 D=1 RESETN=1 SETN=1 QN=1 | 82011.029 | 82044.264 | -0.04 % | OperatingPoint | 9.59e-10 |
| DFFASRHQNx1_ASAP7_75t_L | SS | 125 | CLK=1 D=0 RESETN=0 SETN=0 QN=0 | 49857.414 | 49873.665 | -0.03 % | OperatingPoint | 1.05e-8 |
| DFFASRHQNx1_ASAP7_75t_L | SS | 125 | CLK=1 D=0 RESETN=0 SETN=1 QN=1 | 52528.930 | 52548.705 | -0.04 % | OperatingPoint | 8.92e-9 |
| DFFASRHQNx1_ASAP7_75t_L | SS | 125 | CLK=1 D=0 RESETN=1 SETN=0 QN=0 | 90663.572 | 90710.374 | -0.05 % | OperatingPoint | 9.26e-9 |
| DFFASRHQNx1_ASAP7_75t_L | SS | 125 | CLK=1 D=0 RESETN=1 SETN=1 QN=0 | 94093.985 | 94140.847 | -0.05 % | OperatingPoint | 1.64e-9 |
| DFFASRHQNx1_ASAP7_75t_L | SS | 125 | CLK=1 D=0 RESETN=1 SETN=1 QN=1 | 56426.339 | 56446.062 | -0.03 % | OperatingPoint | 8.90e-9 |
| DFFASRHQNx1_ASAP7_75t_L | SS | 125 | CLK=1 D=1 RESETN=0 SETN=0 QN=0 | 53759.588 | 53775.842 | -0.03 % | OperatingPoint | 2.90e-9 |
| DFFASRHQNx1_ASAP7_75t_L | SS | 125 | CLK=1 D=1 RESETN=0 SETN=1 QN=1 | 56437.062 | 56456.823 | -0.04 % | OperatingPoint | 2.44e-9 |
| DFFASRHQNx1_ASAP7_75t_L | SS | 125 | CLK=1 D=1 RESETN=1 SETN=0 QN=0 | 79725.783 | 79766.258 | -0.05 % | OperatingPoint | 1.02e-8 |
| DFFASRHQNx1_ASAP7_75t_L | SS | 125 | CLK=1 D=1 RESETN=1 SETN=1 QN=0 | 83129.209 | 83169.623 | -0.05 % | OperatingPoint | 1.03e-9 |
| DFFASRHQNx1_ASAP7_75t_L | SS | 125 | CLK=1 D=1 RESETN=1 SETN=1 QN=1 | 60336.264 | 60355.984 | -0.03 % | OperatingPoint | 2.85e-9 |
| DFFASRHQNx1_ASAP7_75t_L | FF | 0 | CLK=0 D=0 RESETN=0 SETN=0 QN=0 | 1270.516 | 1271.723 | -0.09 % | OperatingPoint | 1.15e-7 |
| DFFASRHQNx1_ASAP7_75t_L | FF | 0 | CLK=0 D=0 RESETN=0 SETN=1 QN=1 | 1286.457 | 1288.038 | -0.12 % | OperatingPoint | 4.87e-7 |
| DFFASRHQNx1_ASAP7_75t_L | FF | 0 | CLK=0 D=0 RESETN=1 SETN=0 QN=0 | 1218.014 | 1219.247 | -0.10 % | OperatingPoint | 4.42e-7 |
| DFFASRHQNx1_ASAP7_75t_L | FF | 0 | CLK=0 D=0 RESETN=1 SETN=1 QN=0 | 1446.405 | 1447.946 | -0.11 % | OperatingPoint | 1.03e-7 |
| DFFASRHQNx1_ASAP7_75t_L | FF | 0 | CLK=0 D=0 RESETN=1 SETN=1 QN=1 | 1388.169 | 1389.630 | -0.11 % | OperatingPoint | 3.41e-7 |
| DFFASRHQNx1_ASAP7_75t_L | FF | 0 | CLK=0 D=1 RESETN=0 SETN=0 QN=0 | 1260.174 | 1261.564 | -0.11 % | OperatingPoint | 7.43e-7 |
| DFFASRHQNx1_ASAP7_75t_L | FF | 0 | CLK=0 D=1 RESETN=0 SETN=1 QN=1 | 1471.126 | 1472.872 | -0.12 % | OperatingPoint | 8.07e-7 |
| DFFASRHQNx1_ASAP7_75t_L | FF | 0 | CLK=0 D=1 RESETN=1 SETN=0 QN=0 | 1076.236 | 1077.405 | -0.11 % | OperatingPoint | 6.12e-7 |
| DFFASRHQNx1_ASAP7_75t_L | FF | 0 | CLK=0 D=1 RESETN=1 SETN=1 QN=0 | 1257.463 | 1258.914 | -0.12 % | OperatingPoint | 5.70e-7 |
| DFFASRHQNx1_ASAP7_75t_L | FF | 0 | CLK=0 D=1 RESETN=1 SETN=1 QN=1 | 1479.283 | 1480.900 | -0.11 % | OperatingPoint | 8.41e-8 |
| DFFASRHQNx1_ASAP7_75t_L | FF | 0 | CLK=1 D=0 RESETN=0 SETN=0 QN=0 | 1073.496 | 1074.551 | -0.10 % | OperatingPoint | 6.29e-7 |
| DFFASRHQNx1_ASAP7_75t_L | FF | 0 | CLK=1 D=0 RESETN=0 SETN=1 QN=1 | 1009.254 | 1010.236 | -0.10 % | OperatingPoint | 5.78e-7 |
| DFFASRHQNx1_ASAP7_75t_L | FF | 0 | CLK=1 D=0 RESETN=1 SETN=0 QN=0 | 1250.781 | 1252.242 | -0.12 % | OperatingPoint | 8.74e-7 |
| DFFASRHQNx1_ASAP7_75t_L | FF | 0 | CLK=1 D=0 RESETN=1 SETN=1 QN=0 | 1361.630 | 1363.222 | -0.12 % | OperatingPoint | 1.05e-7 |
| DFFASRHQNx1_ASAP7_75t_L | FF | 0 | CLK=1 D=0 RESETN=1 SETN=1 QN=1 | 1146.171 | 1147.250 | -0.09 % | OperatingPoint | 5.78e-7 |
| DFFASRHQNx1_ASAP7_75t_L | FF | 0 | CLK=1 D=1 RESETN=0 SETN=0 QN=0 | 1212.405 | 1213.609 | -0.10 % | OperatingPoint | 3.92e-7 |
| DFFASRHQNx1_ASAP7_75t_L | FF | 0 | CLK=1 D=1 RESETN=0 SETN=1 QN=1 | 1148.165 | 1149.236 | -0.09 % | OperatingPoint | 3.66e-7 |
| DFFASRHQNx1_ASAP7_75t_L | FF | 0 | CLK=1 D=1 RESETN=1 SETN=0 QN=0 | 1091.951 | 1093.351 | -0.13 % | OperatingPoint | 7.57e-7 |
| DFFASRHQNx1_ASAP7_75t_L | FF | 0 | CLK=1 D=1 RESETN=1 SETN=1 QN=0 | 1202.790 | 1204.171 | -0.11 % | OperatingPoint | 5.49e-7 |
| DFFASRHQNx1_ASAP7_75t_L | FF | 0 | CLK=1 D=1 RESETN=1 SETN=1 QN=1 | 1285.082 | 1286.361 | -0.10 % | OperatingPoint | 5.73e-7 |
| DFFASRHQNx1_ASAP7_75t_L | FF | 125 | CLK=0 D=0 RESETN=0 SETN=0 QN=0 | 124012.165 | 124042.846 | -0.02 % | OperatingPoint | 1.69e-9 |
| DFFASRHQNx1_ASAP7_75t_L | FF | 125 | CLK=0 D=0 RESETN=0 SETN=1 QN=1 | 145972.629 | 146024.588 | -0.04 % | OperatingPoint | 5.32e-10 |
| DFFASRHQNx1_ASAP7_75t_L | FF | 125 | CLK=0 D=0 RESETN=1 SETN=0 QN=0 | 133975.718 | 134021.953 | -0.03 % | OperatingPoint | 3.07e-9 |
| DFFASRHQNx1_ASAP7_75t_L | FF | 125 | CLK=0 D=0 RESETN=1 SETN=1 QN=0 | 180597.742 | 180673.128 | -0.04 % | OperatingPoint | 2.24e-9 |
| DFFASRHQNx1_ASAP7_75t_L | FF | 125 | CLK=0 D=0 RESETN=1 SETN=1 QN=1 | 153898.221 | 153949.484 | -0.03 % | OperatingPoint | 4.61e-9 |
| DFFASRHQNx1_ASAP7_75t_L | FF | 125 | CLK=0 D=1 RESETN=0 SETN=0 QN=0 | 157617.868 | 157684.878 | -0.04 % | OperatingPoint | 7.86e-9 |
| DFFASRHQNx1_ASAP7_75t_L | FF | 125 | CLK=0 D=1 RESETN=0 SETN=1 QN=1 | 179888.816 | 179960.473 | -0.04 % | OperatingPoint | 9.02e-9 |
| DFFASRHQNx1_ASAP7_75t_L | FF | 125 | CLK=0 D=1 RESETN=1 SETN=0 QN=0 | 151810.014 | 151884.781 | -0.05 % | OperatingPoint | 3.15e-9 |
| DFFASRHQNx1_ASAP7_75t_L | FF | 125 | CLK=0 D=1 RESETN=1 SETN=1 QN=0 | 165807.837 | 165881.821 | -0.04 % | OperatingPoint | 2.87e-9 |
| DFFASRHQNx1_ASAP7_75t_L | FF | 125 | CLK=0 D=1 RESETN=1 SETN=1 QN=1 | 174770.987 | 174834.426 | -0.04 % | OperatingPoint | 6.70e-10 |
| DFFASRHQNx1_ASAP7_75t_L | FF | 125 | CLK=1 D=0 RESETN=0 SETN=0 QN=0 | 110476.201 | 110507.994 | -0.03 % | OperatingPoint | 6.60e-9 |
| DFFASRHQNx1_ASAP7_75t_L | FF | 125 | CLK=1 D=0 RESETN=0 SETN=1 QN=1 | 112255.087 | 112292.749 | -0.03 % | OperatingPoint | 6.34e-9 |
| DFFASRHQNx1_ASAP7_75t_L | FF | 125 | CLK=1 D=0 RESETN=1 SETN=0 QN=0 | 185310.252 | 185406.327 | -0.05 % | OperatingPoint | 8.49e-9 |
| DFFASRHQNx1_ASAP7_75t_L | FF | 125 | CLK=1 D=0 RESETN=1 SETN=1 QN=0 | 194474.254 | 194570.142 | -0.05 % | OperatingPoint | 8.19e-10 |
| DFFASRHQNx1_ASAP7_75t_L | FF | 125 | CLK=1 D=0 RESETN=1 SETN=1 QN=1 | 122787.533 | 122824.425 | -0.03 % | OperatingPoint | 6.34e-9 |
| DFFASRHQNx1_ASAP7_75t_L | FF | 125 | CLK=1 D=1 RESETN=0 SETN=0 QN=0 | 121022.746 | 121053.789 | -0.03 % | OperatingPoint | 3.00e-9 |
| DFFASRHQNx1_ASAP7_75t_L | FF | 125 | CLK=1 D=1 RESETN=0 SETN=1 QN=1 | 122818.920 | 122855.686 | -0.03 % | OperatingPoint | 3.20e-9 |
| DFFASRHQNx1_ASAP7_75t_L | FF | 125 | CLK=1 D=1 RESETN=1 SETN=0 QN=0 | 160866.182 | 160947.045 | -0.05 % | OperatingPoint | 9.66e-9 |
| DFFASRHQNx1_ASAP7_75t_L | FF | 125 | CLK=1 D=1 RESETN=1 SETN=1 QN=0 | 169929.704 | 170010.335 | -0.05 % | OperatingPoint | 2.59e-9 |
| DFFASRHQNx1_ASAP7_75t_L | FF | 125 | CLK=1 D=1 RESETN=1 SETN=1 QN=1 | 133356.385 | 133392.633 | -0.03 % | OperatingPoint | 2.81e-9 |
| DHLx1_ASAP7_75t_L | SS | 0 | CLK=0 D=0 Q=0 | 295.154 | 295.601 | -0.15 % | OperatingPoint | 7.32e-7 |
| DHLx1_ASAP7_75t_L | SS | 0 | CLK=0 D=0 Q=1 | 335.570 | 336.043 | -0.14 % | OperatingPoint | 1.05e-7 |
| DHLx1_ASAP7_75t_L | SS | 0 | CLK=0 D=1 Q=0 | 334.933 | 335.402 | -0.14 % | OperatingPoint | 2.10e-7 |
| DHLx1_ASAP7_75t_L | SS | 0 | CLK=0 D=1 Q=1 | 273.664 | 274.046 | -0.14 % | OperatingPoint | 6.10e-7 |
| DHLx1_ASAP7_75t_L | SS | 0 | CLK=1 D=0 Q=0 | 320.504 | 320.972 | -0.15 % | OperatingPoint | 2.10e-7 |
| DHLx1_ASAP7_75t_L | SS | 0 | CLK=1 D=1 Q=1 | 312.418 | 312.857 | -0.14 % | OperatingPoint | 1.57e-7 |
| DHLx1_ASAP7_75t_L | SS | 125 | CLK=0 D=0 Q=0 | 45483.711 | 45503.881 | -0.04 % | OperatingPoint | 8.31e-9 |
| DHLx1_ASAP7_75t_L | SS | 125 | CLK=0 D=0 Q=1 | 49251.863 | 49271.815 | -0.04 % | OperatingPoint | 2.05e-10 |
| DHLx1_ASAP7_75t_L | SS | 125 | CLK=0 D=1 Q=0 | 49447.150 | 49467.422 | -0.04 % | OperatingPoint | 1.64e-9 |
| DHLx1_ASAP7_75t_L | SS | 125 | CLK=0 D=1 Q=1 | 38269.321 | 38282.770 | -0.04 % | OperatingPoint | 3.19e-9 |
| DHLx1_ASAP7_75t_L | SS | 125 | CLK=1 D=0 Q=0 | 47959.719 | 47979.725 | -0.04 % | OperatingPoint | 3.28e-9 |
| DHLx1_ASAP7_75t_L | SS | 125 | CLK=1 D=1 Q=1 | 45235.620 | 45253.138 | -0.04 % | OperatingPoint | 1.02e-9 |
| DHLx1_ASAP7_75t_L | FF | 0 | CLK=0 D=0 Q=0 | 768.074 | 768.912 | -0.11 % | OperatingPoint | 5.74e-7 |
| DHLx1_ASAP7_75t_L | FF | 0 | CLK=0 D=0 Q=1 | 905.463 | 906.435 | -0.11 % | OperatingPoint | 5.24e-8 |
| DHLx1_ASAP7_75t_L | FF | 0 | CLK=0 D=1 Q=0 | 906.999 | 907.972 | -0.11 % | OperatingPoint | 1.05e-7 |
| DHLx1_ASAP7_75t_L | FF | 0 | CLK=0 D=1 Q=1 | 746.618 | 747.386 | -0.10 % | OperatingPoint | 6.31e-7 |
| DHLx1_ASAP7_75t_L | FF | 0 | CLK=1 D=0 Q=0 | 854.148 | 855.052 | -0.11 % | OperatingPoint | 1.05e-7 |
| DHLx1_ASAP7_75t_L | FF | 0 | CLK=1 D=1 Q=1 | 845.122 | 846.023 | -0.11 % | OperatingPoint | 1.05e-7 |
| DHLx1_ASAP7_75t_L | FF | 125 | CLK=0 D=0 Q=0 | 96331.713 | 96373.076 | -0.04 % | OperatingPoint | 7.76e-9 |
| DHLx1_ASAP7_75t_L | FF | 125 | CLK=0 D=0 Q=1 | 106537.072 | 106576.923 | -0.04 % | OperatingPoint | 2.05e-10 |
| DHLx1_ASAP7_75t_L | FF | 125 | CLK=0 D=1 Q=0 | 107053.518 | 107094.394 | -0.04 % | OperatingPoint | 8.19e-10 |
| DHLx1_ASAP7_75t_L | FF | 125 | CLK=0 D=1 Q=1 | 81930.813 | 81955.232 | -0.03 % | OperatingPoint | 3.42e-9 |
| DHLx1_ASAP7_75t_L | FF | 125 | CLK=1 D=0 Q=0 | 103005.436 | 103046.136 | -0.04 % | OperatingPoint | 1.64e-9 |
| DHLx1_ASAP7_75t_L | FF | 125 | CLK=1 D=1 Q=1 | 97229.401 | 97263.089 | -0.03 % | OperatingPoint | 8.19e-10 |
| DLLx2_ASAP7_75t_L | SS | 0 | CLK=0 D=0 Q=0 | 414.563 | 415.042 | -0.12 % | OperatingPoint | 3.02e-7 |
| DLLx2_ASAP7_75t_L | SS | 0 | CLK=0 D=1 Q=1 | 388.113 | 388.651 | -0.14 % | OperatingPoint | 1.26e-7 |
| DLLx2_ASAP7_75t_L | SS | 0 | CLK=1 D=0 Q=0 | 387.632 | 388.184 | -0.14 % | OperatingPoint | 8.17e-7 |
| DLLx2_ASAP7_75t_L | SS | 0 | CLK=1 D=0 Q=1 | 409.685 | 410.251 | -0.14 % | OperatingPoint | 1.05e-7 |
| DLLx2_ASAP7_75t_L | SS | 0 | CLK=1 D=1 Q=0 | 427.414 | 428.021 | -0.14 % | OperatingPoint | 2.10e-7 |
| DLLx2_ASAP7_75t_L | SS | 0 | CLK=1 D=1 Q=1 | 347.776 | 348.258 | -0.14 % | OperatingPoint | 4.87e-7 |
| DLLx2_ASAP7_75t_L | SS | 125 | CLK=0 D=0 Q=0 | 66048.386 | 66078.782 | -0.05 % | OperatingPoint | 2.36e-9 |
| DLLx2_ASAP7_75t_L | SS | 125 | CLK=0 D=1 Q=1 | 51872.400 | 51889.722 | -0.03 % | OperatingPoint | 1.64e-9 |
| DLLx2_ASAP7_75t_L | SS | 125 | CLK=1 D=0 Q=0 | 63590.387 | 63620.928 | -0.05 % | OperatingPoint | 9.31e-9 |
| DLLx2_ASAP7_75t_L | SS | 125 | CLK=1 D=0 Q=1 | 55927.709 | 55947.484 | -0.04 % | OperatingPoint | 2.05e-10 |
| DLLx2_ASAP7_75t_L | SS | 125 | CLK=1 D=1 Q=0 | 67600.005 | 67630.679 | -0.05 % | OperatingPoint | 8.19e-10 |
| DLLx2_ASAP7_75t_L | SS | 125 | CLK=1 D=1 Q=1 | 44913.874 | 44927.120 | -0.03 % | OperatingPoint | 3.57e-9 |
| DLLx2_ASAP7_75t_L | FF | 0 | CLK=0 D=0 Q=0 | 1069.744 | 1070.755 | -0.09 % | OperatingPoint | 1.05e-7 |
| DLLx2_ASAP7_75t_L | FF | 0 | CLK=0 D=1 Q=1 | 1088.410 | 1089.512 | -0.10 % | OperatingPoint | 1.05e-7 |
| DLLx2_ASAP7_75t_L | FF | 0 | CLK=1 D=0 Q=0 | 979.862 | 981.008 | -0.12 % | OperatingPoint | 5.62e-7 |
| DLLx2_ASAP7_75t_L | FF | 0 | CLK=1 D=0 Q=1 | 1144.948 | 1146.117 | -0.10 % | OperatingPoint | 5.24e-8 |
| DLLx2_ASAP7_75t_L | FF | 0 | CLK=1 D=1 Q=0 | 1118.800 | 1120.057 | -0.11 % | OperatingPoint | 1.05e-7 |
| DLLx2_ASAP7_75t_L | FF | 0 | CLK=1 D=1 Q=1 | 986.092 | 987.057 | -0.10 % | OperatingPoint | 5.36e-7 |
| DLLx2_ASAP7_75t_L | FF | 125 | CLK=0 D=0 Q=0 | 139482.801 | 139545.028 | -0.04 % | OperatingPoint | 1.64e-9 |
| DLLx2_ASAP7_75t_L | FF | 125 | CLK=0 D=1 Q=1 | 114286.507 | 114318.934 | -0.03 % | OperatingPoint | 8.19e-10 |
| DLLx2_ASAP7_75t_L | FF | 125 | CLK=1 D=0 Q=0 | 132860.649 | 132923.595 | -0.05 % | OperatingPoint | 6.47e-9 |
| DLLx2_ASAP7_75t_L | FF | 125 | CLK=1 D=0 Q=1 | 123735.766 | 123774.446 | -0.03 % | OperatingPoint | 2.05e-10 |
| DLLx2_ASAP7_75t_L | FF | 125 | CLK=1 D=1 Q=0 | 143714.742 | 143777.491 | -0.04 % | OperatingPoint | 8.19e-10 |
| DLLx2_ASAP7_75t_L | FF | 125 | CLK=1 D=1 Q=1 | 99016.601 | 99039.754 | -0.02 % | OperatingPoint | 3.53e-9 |
| ICGx1_ASAP7_75t_L | SS | 0 | CLK=0 ENA=0 SE=0 GCLK=0 | 464.449 | 464.901 | -0.10 % | OperatingPoint | 4.19e-7 |
| ICGx1_ASAP7_75t_L | SS | 0 | CLK=0 ENA=0 SE=1 GCLK=0 | 495.120 | 495.768 | -0.13 % | OperatingPoint | 2.10e-7 |
| ICGx1_ASAP7_75t_L | SS | 0 | CLK=0 ENA=1 SE=0 GCLK=0 | 497.574 | 498.257 | -0.14 % | OperatingPoint | 2.10e-7 |
| ICGx1_ASAP7_75t_L | SS | 0 | CLK=0 ENA=1 SE=1 GCLK=0 | 456.301 | 456.891 | -0.13 % | OperatingPoint | 2.10e-7 |
| ICGx1_ASAP7_75t_L | SS | 0 | CLK=1 ENA=0 SE=0 GCLK=0 | 516.992 | 517.669 | -0.13 % | OperatingPoint | 1.51e-7 |
| ICGx1_ASAP7_75t_L | SS | 0 | CLK=1 ENA=0 SE=0 GCLK=1 | 645.450 | 646.358 | -0.14 % | OperatingPoint | 1.15e-7 |
| ICGx1_ASAP7_75t_L | SS | 0 | CLK=1 ENA=0 SE=1 GCLK=0 | 537.422 | 538.143 | -0.13 % | OperatingPoint | 2.25e-7 |
| ICGx1_ASAP7_75t_L | SS | 0 | CLK=1 ENA=0 SE=1 GCLK=1 | 564.194 | 565.125 | -0.16 % | OperatingPoint | 8.40e-7 |
| ICGx1_ASAP7_75t_L | SS | 0 | CLK=1 ENA=1 SE=0 GCLK=0 | 539.876 | 540.596 | -0.13 % | OperatingPoint | 2.63e-7 |
| ICGx1_ASAP7_75t_L | SS | 0 | CLK=1 ENA=1 SE=0 GCLK=1 | 566.648 | 567.434 | -0.14 % | OperatingPoint | 8.40e-7 |
| ICGx1_ASAP7_75t_L | SS | 0 | CLK=1 ENA=1 SE=1 GCLK=0 | 498.604 | 499.269 | -0.13 % | OperatingPoint | 2.10e-7 |
| ICGx1_ASAP7_75t_L | SS | 0 | CLK=1 ENA=1 SE=1 GCLK=1 | 525.376 | 526.078 | -0.13 % | OperatingPoint | 8.40e-7 |
| ICGx1_ASAP7_75t_L | SS | 125 | CLK=0 ENA=0 SE=0 GCLK=0 | 61132.015 | 61152.516 | -0.03 % | OperatingPoint | 3.94e-9 |
| ICGx1_ASAP7_75t_L | SS | 125 | CLK=0 ENA=0 SE=1 GCLK=0 | 63065.392 | 63084.718 | -0.03 % | OperatingPoint | 2.01e-9 |
| ICGx1_ASAP7_75t_L | SS | 125 | CLK=0 ENA=1 SE=0 GCLK=0 | 63357.608 | 63377.003 | -0.03 % | OperatingPoint | 1.99e-9 |
| ICGx1_ASAP7_75t_L | SS | 125 | CLK=0 ENA=1 SE=1 GCLK=0 | 56061.300 | 56076.490 | -0.03 % | OperatingPoint | 2.01e-9 |
| ICGx1_ASAP7_75t_L | SS | 125 | CLK=1 ENA=0 SE=0 GCLK=0 | 73176.112 | 73202.867 | -0.04 % | OperatingPoint | 1.65e-9 |
| ICGx1_ASAP7_75t_L | SS | 125 | CLK=1 ENA=0 SE=0 GCLK=1 | 96620.649 | 96661.090 | -0.04 % | OperatingPoint | 6.57e-10 |
| ICGx1_ASAP7_75t_L | SS | 125 | CLK=1 ENA=0 SE=1 GCLK=0 | 87064.067 | 87104.190 | -0.05 % | OperatingPoint | 2.98e-9 |
| ICGx1_ASAP7_75t_L | SS | 125 | CLK=1 ENA=0 SE=1 GCLK=1 | 95543.416 | 95590.581 | -0.05 % | OperatingPoint | 7.32e-9 |
| ICGx1_ASAP7_75t_L | SS | 125 | CLK=1 ENA=1 SE=0 GCLK=0 | 87356.082 | 87396.394 | -0.05 % | OperatingPoint | 1.76e-9 |
| ICGx1_ASAP7_75t_L | SS | 125 | CLK=1 ENA=1 SE=0 GCLK=1 | 95835.483 | 95882.889 | -0.05 % | OperatingPoint | 7.32e-9 |
| ICGx1_ASAP7_75t_L | SS | 125 | CLK=1 ENA=1 SE=1 GCLK=0 | 80066.430 | 80102.433 | -0.04 % | OperatingPoint | 1.00e-9 |
| ICGx1_ASAP7_75t_L | SS | 125 | CLK=1 ENA=1 SE=1 GCLK=1 | 88544.115 | 88587.131 | -0.05 % | OperatingPoint | 7.32e-9 |
| ICGx1_ASAP7_75t_L | FF | 0 | CLK=0 ENA=0 SE=0 GCLK=0 | 1286.125 | 1287.537 | -0.11 % | OperatingPoint | 2.10e-7 |
| ICGx1_ASAP7_75t_L | FF | 0 | CLK=0 ENA=0 SE=1 GCLK=0 | 1415.670 | 1417.183 | -0.11 % | OperatingPoint | 1.05e-7 |
| ICGx1_ASAP7_75t_L | FF | 0 | CLK=0 ENA=1 SE=0 GCLK=0 | 1422.956 | 1424.378 | -0.10 % | OperatingPoint | 1.05e-7 |
| ICGx1_ASAP7_75t_L | FF | 0 | CLK=0 ENA=1 SE=1 GCLK=0 | 1317.064 | 1318.237 | -0.09 % | OperatingPoint | 1.05e-7 |
| ICGx1_ASAP7_75t_L | FF | 0 | CLK=1 ENA=0 SE=0 GCLK=0 | 1415.990 | 1417.414 | -0.10 % | OperatingPoint | 4.01e-7 |
| ICGx1_ASAP7_75t_L | FF | 0 | CLK=1 ENA=0 SE=0 GCLK=1 | 1734.660 | 1736.539 | -0.11 % | OperatingPoint | 9.90e-8 |
| ICGx1_ASAP7_75t_L | FF | 0 | CLK=1 ENA=0 SE=1 GCLK=0 | 1383.881 | 1385.419 | -0.11 % | OperatingPoint | 1.30e-7 |
| ICGx1_ASAP7_75t_L | FF | 0 | CLK=1 ENA=0 SE=1 GCLK=1 | 1404.772 | 1406.518 | -0.12 % | OperatingPoint | 4.51e-7 |
| ICGx1_ASAP7_75t_L | FF | 0 | CLK=1 ENA=1 SE=0 GCLK=0 | 1391.166 | 1392.714 | -0.11 % | OperatingPoint | 1.09e-7 |
| ICGx1_ASAP7_75t_L | FF | 0 | CLK=1 ENA=1 SE=0 GCLK=1 | 1412.058 | 1413.865 | -0.13 % | OperatingPoint | 4.51e-7 |
| ICGx1_ASAP7_75t_L | FF | 0 | CLK=1 ENA=1 SE=1 GCLK=0 | 1285.276 | 1286.687 | -0.11 % | OperatingPoint | 1.05e-7 |
| ICGx1_ASAP7_75t_L | FF | 0 | CLK=1 ENA=1 SE=1 GCLK=1 | 1306.167 | 1307.846 | -0.13 % | OperatingPoint | 4.51e-7 |
| ICGx1_ASAP7_75t_L | FF | 125 | CLK=0 ENA=0 SE=0 GCLK=0 | 133689.047 | 133727.988 | -0.03 % | OperatingPoint | 3.94e-9 |
| ICGx1_ASAP7_75t_L | FF | 125 | CLK=0 ENA=0 SE=1 GCLK=0 | 141646.026 | 141682.455 | -0.03 % | OperatingPoint | 1.64e-9 |
| ICGx1_ASAP7_75t_L | FF | 125 | CLK=0 ENA=1 SE=0 GCLK=0 | 142560.752 | 142597.987 | -0.03 % | OperatingPoint | 1.64e-9 |
| ICGx1_ASAP7_75t_L | FF | 125 | CLK=0 ENA=1 SE=1 GCLK=0 | 126245.137 | 126272.303 | -0.02 % | OperatingPoint | 1.64e-9 |
| ICGx1_ASAP7_75t_L | FF | 125 | CLK=1 ENA=0 SE=0 GCLK=0 | 158197.862 | 158248.826 | -0.03 % | OperatingPoint | 3.10e-9 |
| ICGx1_ASAP7_75t_L | FF | 125 | CLK=1 ENA=0 SE=0 GCLK=1 | 208273.854 | 208355.501 | -0.04 % | OperatingPoint | 5.45e-10 |
| ICGx1_ASAP7_75t_L | FF | 125 | CLK=1 ENA=0 SE=1 GCLK=0 | 183479.901 | 183561.423 | -0.04 % | OperatingPoint | 1.07e-9 |
| ICGx1_ASAP7_75t_L | FF | 125 | CLK=1 ENA=0 SE=1 GCLK=1 | 198148.300 | 198245.586 | -0.05 % | OperatingPoint | 6.23e-9 |
| ICGx1_ASAP7_75t_L | FF | 125 | CLK=1 ENA=1 SE=0 GCLK=0 | 184393.616 | 184475.945 | -0.04 % | OperatingPoint | 1.22e-9 |
| ICGx1_ASAP7_75t_L | FF | 125 | CLK=1 ENA=1 SE=0 GCLK=1 | 199062.272 | 199160.191 | -0.05 % | OperatingPoint | 6.23e-9 |
| ICGx1_ASAP7_75t_L | FF | 125 | CLK=1 ENA=1 SE=1 GCLK=0 | 168100.409 | 168172.563 | -0.04 % | OperatingPoint | 2.66e-10 |
| ICGx1_ASAP7_75t_L | FF | 125 | CLK=1 ENA=1 SE=1 GCLK=1 | 182763.393 | 182851.119 | -0.05 % | OperatingPoint | 6.23e-9 |
| DFFHQNx1_ASAP7_75t_SL | SS | 0 | CLK=0 D=0 QN=0 | 5287.130 | 5286.260 | +0.02 % | OperatingPoint | 2.05e-8 |
| DFFHQNx1_ASAP7_75t_SL | SS | 0 | CLK=0 D=0 QN=1 | 4228.019 | 4228.891 | -0.02 % | OperatingPoint | 5.88e-8 |
| DFFHQNx1_ASAP7_75t_SL | SS | 0 | CLK=0 D=1 QN=0 | 4858.675 | 4856.944 | +0.04 % | OperatingPoint | 5.48e-8 |
| DFFHQNx1_ASAP7_75t_SL | SS | 0 | CLK=0 D=1 QN=1 | 5162.563 | 5162.290 | +0.01 % | OperatingPoint | 1.21e-8 |
| DFFHQNx1_ASAP7_75t_SL | SS | 0 | CLK=1 D=0 QN=0 | 4976.753 | 4974.569 | +0.04 % | OperatingPoint | 1.31e-8 |
| DFFHQNx1_ASAP7_75t_SL | SS | 0 | CLK=1 D=0 QN=1 | 3637.082 | 3637.919 | -0.02 % | OperatingPoint | 9.56e-8 |
| DFFHQNx1_ASAP7_75t_SL | SS | 0 | CLK=1 D=1 QN=0 | 4174.649 | 4173.390 | +0.03 % | OperatingPoint | 4.29e-8 |
| DFFHQNx1_ASAP7_75t_SL | SS | 0 | CLK=1 D=1 QN=1 | 4152.626 | 4153.851 | -0.03 % | OperatingPoint | 5.53e-8 |
| DFFHQNx1_ASAP7_75t_SL | SS | 125 | CLK=0 D=0 QN=0 | 363462.437 | 363730.277 | -0.07 % | OperatingPoint | 5.57e-10 |
| DFFHQNx1_ASAP7_75t_SL | SS | 125 | CLK=0 D=0 QN=1 | 253332.056 | 253469.008 | -0.05 % | OperatingPoint | 1.38e-9 |
| DFFHQNx1_ASAP7_75t_SL | SS | 125 | CLK=0 D=1 QN=0 | 361836.184 | 362141.899 | -0.08 % | OperatingPoint | 6.64e-10 |
| DFFHQNx1_ASAP7_75t_SL | SS | 125 | CLK=0 D=1 QN=1 | 346246.930 | 346493.695 | -0.07 % | OperatingPoint | 2.80e-10 |
| DFFHQNx1_ASAP7_75t_SL | SS | 125 | CLK=1 D=0 QN=0 | 375822.498 | 376137.641 | -0.08 % | OperatingPoint | 5.11e-11 |
| DFFHQNx1_ASAP7_75t_SL | SS | 125 | CLK=1 D=0 QN=1 | 219862.555 | 219983.650 | -0.06 % | OperatingPoint | 1.85e-9 |
| DFFHQNx1_ASAP7_75t_SL | SS | 125 | CLK=1 D=1 QN=0 | 316590.567 | 316866.607 | -0.09 % | OperatingPoint | 5.16e-10 |
| DFFHQNx1_ASAP7_75t_SL | SS | 125 | CLK=1 D=1 QN=1 | 242926.971 | 243051.951 | -0.05 % | OperatingPoint | 5.03e-10 |
| DFFHQNx1_ASAP7_75t_SL | FF | 0 | CLK=0 D=0 QN=0 | 13825.304 | 13820.189 | +0.04 % | OperatingPoint | 8.77e-9 |
| DFFHQNx1_ASAP7_75t_SL | FF | 0 | CLK=0 D=0 QN=1 | 11900.963 | 11900.379 | +0.00 % | OperatingPoint | 4.15e-8 |
| DFFHQNx1_ASAP7_75t_SL | FF | 0 | CLK=0 D=1 QN=0 | 11936.097 | 11929.187 | +0.06 % | OperatingPoint | 4.98e-8 |
| DFFHQNx1_ASAP7_75t_SL | FF | 0 | CLK=0 D=1 QN=1 | 13612.148 | 13608.591 | +0.03 % | OperatingPoint | 1.28e-8 |
| DFFHQNx1_ASAP7_75t_SL | FF | 0 | CLK=1 D=0 QN=0 | 12132.217 | 12123.956 | +0.07 % | OperatingPoint | 6.55e-9 |
| DFFHQNx1_ASAP7_75t_SL | FF | 0 | CLK=1 D=0 QN=1 | 10131.622 | 10131.591 | +0.00 % | OperatingPoint | 5.57e-8 |
| DFFHQNx1_ASAP7_75t_SL | FF | 0 | CLK=1 D=1 QN=0 | 10062.486 | 10057.157 | +0.05 % | OperatingPoint | 4.82e-8 |
| DFFHQNx1_ASAP7_75t_SL | FF | 0 | CLK=1 D=1 QN=1 | 11872.087 | 11872.556 | -0.00 % | OperatingPoint | 4.56e-8 |
| DFFHQNx1_ASAP7_75t_SL | FF | 125 | CLK=0 D=0 QN=0 | 773231.509 | 773835.429 | -0.08 % | OperatingPoint | 2.42e-10 |
| DFFHQNx1_ASAP7_75t_SL | FF | 125 | CLK=0 D=0 QN=1 | 567159.574 | 567465.995 | -0.05 % | OperatingPoint | 8.76e-10 |
| DFFHQNx1_ASAP7_75t_SL | FF | 125 | CLK=0 D=1 QN=0 | 740642.963 | 741315.819 | -0.09 % | OperatingPoint | 5.67e-10 |
| DFFHQNx1_ASAP7_75t_SL | FF | 125 | CLK=0 D=1 QN=1 | 737585.015 | 738123.242 | -0.07 % | OperatingPoint | 1.57e-10 |
| DFFHQNx1_ASAP7_75t_SL | FF | 125 | CLK=1 D=0 QN=0 | 770049.922 | 770759.394 | -0.09 % | OperatingPoint | 5.11e-11 |
| DFFHQNx1_ASAP7_75t_SL | FF | 125 | CLK=1 D=0 QN=1 | 487804.143 | 488067.457 | -0.05 % | OperatingPoint | 1.32e-9 |
| DFFHQNx1_ASAP7_75t_SL | FF | 125 | CLK=1 D=1 QN=0 | 639345.610 | 639935.872 | -0.09 % | OperatingPoint | 5.78e-10 |
| DFFHQNx1_ASAP7_75t_SL | FF | 125 | CLK=1 D=1 QN=1 | 549094.479 | 549367.337 | -0.05 % | OperatingPoint | 4.32e-10 |
| DFFLQNx1_ASAP7_75t_SL | SS | 0 | CLK=0 D=0 QN=0 | 4977.867 | 4975.731 | +0.04 % | OperatingPoint | 1.31e-8 |
| DFFLQNx1_ASAP7_75t_SL | SS | 0 | CLK=0 D=0 QN=1 | 3638.196 | 3638.954 | -0.02 % | OperatingPoint | 7.97e-8 |
| DFFLQNx1_ASAP7_75t_SL | SS | 0 | CLK=0 D=1 QN=0 | 4175.762 | 4174.476 | +0.03 % | OperatingPoint | 4.29e-8 |
| DFFLQNx1_ASAP7_75t_SL | SS | 0 | CLK=0 D=1 QN=1 | 4153.739 | 4154.961 | -0.03 % | OperatingPoint | 5.53e-8 |
| DFFLQNx1_ASAP7_75t_SL | SS | 0 | CLK=1 D=0 QN=0 | 5286.017 | 5285.173 | +0.02 % | OperatingPoint | 1.68e-8 |
| DFFLQNx1_ASAP7_75t_SL | SS | 0 | CLK=1 D=0 QN=1 | 4226.905 | 4227.708 | -0.02 % | OperatingPoint | 5.81e-8 |
| DFFLQNx1_ASAP7_75t_SL | SS | 0 | CLK=1 D=1 QN=0 | 4857.561 | 4855.830 | +0.04 % | OperatingPoint | 5.08e-8 |
| DFFLQNx1_ASAP7_75t_SL | SS | 0 | CLK=1 D=1 QN=1 | 5161.449 | 5161.176 | +0.01 % | OperatingPoint | 1.45e-8 |
| DFFLQNx1_ASAP7_75t_SL | SS | 125 | CLK=0 D=0 QN=0 | 375892.730 | 376208.381 | -0.08 % | OperatingPoint | 5.11e-11 |
| DFFLQNx1_ASAP7_75t_SL | SS | 125 | CLK=0 D=0 QN=1 | 219935.098 | 220056.760 | -0.06 % | OperatingPoint | 1.73e-9 |
| DFFLQNx1_ASAP7_75t_SL | SS | 125 | CLK=0 D=1 QN=0 | 316662.744 | 316939.165 | -0.09 % | OperatingPoint | 5.21e-10 |
| DFFLQNx1_ASAP7_75t_SL | SS | 125 | CLK=0 D=1 QN=1 | 243000.275 | 243125.723 | -0.05 % | OperatingPoint | 5.03e-10 |
| DFFLQNx1_ASAP7_75t_SL | SS | 125 | CLK=1 D=0 QN=0 | 363390.364 | 363657.723 | -0.07 % | OperatingPoint | 3.83e-10 |
| DFFLQNx1_ASAP7_75t_SL | SS | 125 | CLK=1 D=0 QN=1 | 253259.497 | 253395.934 | -0.05 % | OperatingPoint | 1.30e-9 |
| DFFLQNx1_ASAP7_75t_SL | SS | 125 | CLK=1 D=1 QN=0 | 361763.806 | 362069.067 | -0.08 % | OperatingPoint | 5.76e-10 |
| DFFLQNx1_ASAP7_75t_SL | SS | 125 | CLK=1 D=1 QN=1 | 346175.040 | 346421.329 | -0.07 % | OperatingPoint | 2.85e-10 |
| DFFLQNx1_ASAP7_75t_SL | FF | 0 | CLK=0 D=0 QN=0 | 12134.864 | 12126.567 | +0.07 % | OperatingPoint | 6.55e-9 |
| DFFLQNx1_ASAP7_75t_SL | FF | 0 | CLK=0 D=0 QN=1 | 10134.268 | 10134.214 | +0.00 % | OperatingPoint | 5.79e-8 |
| DFFLQNx1_ASAP7_75t_SL | FF | 0 | CLK=0 D=1 QN=0 | 10065.131 | 10059.812 | +0.05 % | OperatingPoint | 4.72e-8 |
| DFFLQNx1_ASAP7_75t_SL | FF | 0 | CLK=0 D=1 QN=1 | 11874.733 | 11875.205 | -0.00 % | OperatingPoint | 4.56e-8 |
| DFFLQNx1_ASAP7_75t_SL | FF | 0 | CLK=1 D=0 QN=0 | 13822.659 | 13817.472 | +0.04 % | OperatingPoint | 8.87e-9 |
| DFFLQNx1_ASAP7_75t_SL | FF | 0 | CLK=1 D=0 QN=1 | 11898.317 | 11897.746 | +0.00 % | OperatingPoint | 3.82e-8 |
| DFFLQNx1_ASAP7_75t_SL | FF | 0 | CLK=1 D=1 QN=0 | 11933.451 | 11926.543 | +0.06 % | OperatingPoint | 5.59e-8 |
| DFFLQNx1_ASAP7_75t_SL | FF | 0 | CLK=1 D=1 QN=1 | 13609.501 | 13605.934 | +0.03 % | OperatingPoint | 1.04e-8 |
| DFFLQNx1_ASAP7_75t_SL | FF | 125 | CLK=0 D=0 QN=0 | 770151.861 | 770862.430 | -0.09 % | OperatingPoint | 5.11e-11 |
| DFFLQNx1_ASAP7_75t_SL | FF | 125 | CLK=0 D=0 QN=1 | 487914.434 | 488178.963 | -0.05 % | OperatingPoint | 1.48e-9 |
| DFFLQNx1_ASAP7_75t_SL | FF | 125 | CLK=0 D=1 QN=0 | 639454.809 | 640046.258 | -0.09 % | OperatingPoint | 5.79e-10 |
| DFFLQNx1_ASAP7_75t_SL | FF | 125 | CLK=0 D=1 QN=1 | 549208.287 | 549482.270 | -0.05 % | OperatingPoint | 5.03e-10 |
| DFFLQNx1_ASAP7_75t_SL | FF | 125 | CLK=1 D=0 QN=0 | 773122.691 | 773725.434 | -0.08 % | OperatingPoint | 4.65e-10 |
| DFFLQNx1_ASAP7_75t_SL | FF | 125 | CLK=1 D=0 QN=1 | 567049.390 | 567354.736 | -0.05 % | OperatingPoint | 9.31e-10 |
| DFFLQNx1_ASAP7_75t_SL | FF | 125 | CLK=1 D=1 QN=0 | 740533.388 | 741205.144 | -0.09 % | OperatingPoint | 6.80e-10 |
| DFFLQNx1_ASAP7_75t_SL | FF | 125 | CLK=1 D=1 QN=1 | 737476.935 | 738014.062 | -0.07 % | OperatingPoint | 2.89e-10 |
| SDFHx2_ASAP7_75t_SL | SS | 0 | CLK=0 D=0 SE=0 SI=0 QN=0 | 7102.228 | 7100.862 | +0.02 % | OperatingPoint | 2.43e-8 |
| SDFHx2_ASAP7_75t_SL | SS | 0 | CLK=0 D=0 SE=0 SI=0 QN=1 | 5674.647 | 5676.586 | -0.03 % | OperatingPoint | 5.88e-8 |
| SDFHx2_ASAP7_75t_SL | SS | 0 | CLK=0 D=0 SE=0 SI=1 QN=0 | 7589.716 | 7588.801 | +0.01 % | OperatingPoint | 3.51e-8 |
| SDFHx2_ASAP7_75t_SL | SS | 0 | CLK=0 D=0 SE=0 SI=1 QN=1 | 6162.135 | 6164.385 | -0.04 % | OperatingPoint | 5.88e-8 |
| SDFHx2_ASAP7_75t_SL | SS | 0 | CLK=0 D=0 SE=1 SI=0 QN=0 | 7222.745 | 7221.048 | +0.02 % | OperatingPoint | 2.43e-8 |
| SDFHx2_ASAP7_75t_SL | SS | 0 | CLK=0 D=0 SE=1 SI=0 QN=1 | 5795.164 | 5796.569 | -0.02 % | OperatingPoint | 5.88e-8 |
| SDFHx2_ASAP7_75t_SL | SS | 0 | CLK=0 D=0 SE=1 SI=1 QN=0 | 7614.485 | 7610.833 | +0.05 % | OperatingPoint | 4.56e-8 |
| SDFHx2_ASAP7_75t_SL | SS | 0 | CLK=0 D=0 SE=1 SI=1 QN=1 | 7550.743 | 7550.062 | +0.01 % | OperatingPoint | 8.63e-9 |
| SDFHx2_ASAP7_75t_SL | SS | 0 | CLK=0 D=1 SE=0 SI=0 QN=0 | 7470.775 | 7467.662 | +0.04 % | OperatingPoint | 4.56e-8 |
| SDFHx2_ASAP7_75t_SL | SS | 0 | CLK=0 D=1 SE=0 SI=0 QN=1 | 7407.033 | 7406.895 | +0.00 % | OperatingPoint | 2.07e-8 |
| SDFHx2_ASAP7_75t_SL | SS | 0 | CLK=0 D=1 SE=0 SI=1 QN=0 | 7454.780 | 7451.692 | +0.04 % | OperatingPoint | 4.56e-8 |
| SDFHx2_ASAP7_75t_SL | SS | 0 | CLK=0 D=1 SE=0 SI=1 QN=1 | 7391.038 | 7390.917 | +0.00 % | OperatingPoint | 2.09e-8 |
| SDFHx2_ASAP7_75t_SL | SS | 0 | CLK=0 D=1 SE=1 SI=0 QN=0 | 7710.292 | 7708.909 | +0.02 % | OperatingPoint | 3.51e-8 |
| SDFHx2_ASAP7_75t_SL | SS | 0 | CLK=0 D=1 SE=1 SI=0 QN=1 | 6282.710 | 6284.491 | -0.03 % | OperatingPoint | 5.88e-8 |
| SDFHx2_ASAP7_75t_SL | SS | 0 | CLK=0 D=1 SE=1 SI=1 QN=0 | 7612.967 | 7609.316 | +0.05 % | OperatingPoint | 4.56e-8 |
| SDFHx2_ASAP7_75t_SL | SS | 0 | CLK=0 D=1 SE=1 SI=1 QN=1 | 7549.225 | 7548.545 | +0.01 % | OperatingPoint | 1.45e-8 |
| SDFHx2_ASAP7_75t_SL | SS | 0 | CLK=1 D=0 SE=0 SI=0 QN=0 | 6472.981 | 6470.079 | +0.04 % | OperatingPoint | 1.31e-8 |
| SDFHx2_ASAP7_75t_SL | SS | 0 | CLK=1 D=0 SE=0 SI=0 QN=1 | 4848.234 | 4850.050 | -0.04 % | OperatingPoint | 9.09e-8 |
| SDFHx2_ASAP7_75t_SL | SS | 0 | CLK=1 D=0 SE=0 SI=1 QN=0 | 6471.684 | 6468.880 | +0.04 % | OperatingPoint | 1.57e-8 |
| SDFHx2_ASAP7_75t_SL | SS | 0 | CLK=1 D=0 SE=0 SI=1 QN=1 | 4906.223 | 4908.076 | -0.04 % | OperatingPoint | 1.58e-7 |
| SDFHx2_ASAP7_75t_SL | SS | 0 | CLK=1 D=0 SE=1 SI=0 QN=0 | 6593.479 | 6590.120 | +0.05 % | OperatingPoint | 1.31e-8 |
| SDFHx2_ASAP7_75t_SL | SS | 0 | CLK=1 D=0 SE=1 SI=0 QN=1 | 4968.735 | 4970.197 | -0.03 % | OperatingPoint | 1.20e-7 |
| SDFHx2_ASAP7_75t_SL | SS | 0 | CLK=1 D=0 SE=1 SI=1 QN=0 | 5995.397 | 5992.766 | +0.04 % | OperatingPoint | 5.05e-8 |
| SDFHx2_ASAP7_75t_SL | SS | 0 | CLK=1 D=0 SE=1 SI=1 QN=1 | 5401.478 | 5403.043 | -0.03 % | OperatingPoint | 5.53e-8 |
| SDFHx2_ASAP7_75t_SL | SS | 0 | CLK=1 D=1 SE=0 SI=0 QN=0 | 5873.792 | 5871.685 | +0.04 % | OperatingPoint | 1.82e-7 |
| SDFHx2_ASAP7_75t_SL | SS | 0 | CLK=1 D=1 SE=0 SI=0 QN=1 | 5280.981 | 5283.054 | -0.04 % | OperatingPoint | 5.53e-8 |
| SDFHx2_ASAP7_75t_SL | SS | 0 | CLK=1 D=1 SE=0 SI=1 QN=0 | 5873.136 | 5871.040 | +0.04 % | OperatingPoint | 1.40e-7 |
| SDFHx2_ASAP7_75t_SL | SS | 0 | CLK=1 D=1 SE=0 SI=1 QN=1 | 5279.770 | 5281.846 | -0.04 % | OperatingPoint | 5.53e-8 |
| SDFHx2_ASAP7_75t_SL | SS | 0 | CLK=1 D=1 SE=1 SI=0 QN=0 | 6592.182 | 6588.931 | +0.05 % | OperatingPoint | 1.17e-8 |
| SDFHx2_ASAP7_75t_SL | SS | 0 | CLK=1 D=1 SE=1 SI=0 QN=1 | 5026.731 | 5028.133 | -0.03 % | OperatingPoint | 1.58e-7 |
| SDFHx2_ASAP7_75t_SL | SS | 0 | CLK=1 D=1 SE=1 SI=1 QN=0 | 5994.164 | 5991.572 | +0.04 % | OperatingPoint | 5.05e-8 |
| SDFHx2_ASAP7_75t_SL | SS | 0 | CLK=1 D=1 SE=1 SI=1 QN=1 | 5400.267 | 5401.833 | -0.03 % | OperatingPoint | 5.53e-8 |
| SDFHx2_ASAP7_75t_SL | SS | 125 | CLK=0 D=0 SE=0 SI=0 QN=0 | 494759.485 | 495133.367 | -0.08 % | OperatingPoint | 5.58e-10 |
| SDFHx2_ASAP7_75t_SL | SS | 125 | CLK=0 D=0 SE=0 SI=0 QN=1 | 320928.915 | 321072.171 | -0.04 % | OperatingPoint | 1.10e-9 |
| SDFHx2_ASAP7_75t_SL | SS | 125 | CLK=0 D=0 SE=0 SI=1 QN=0 | 516345.229 | 516722.181 | -0.07 % | OperatingPoint | 6.72e-10 |
| SDFHx2_ASAP7_75t_SL | SS | 125 | CLK=0 D=0 SE=0 SI=1 QN=1 | 342515.617 | 342661.851 | -0.04 % | OperatingPoint | 1.10e-9 |
| SDFHx2_ASAP7_75t_SL | SS | 125 | CLK=0 D=0 SE=1 SI=0 QN=0 | 515137.160 | 515541.214 | -0.08 % | OperatingPoint | 5.58e-10 |
| SDFHx2_ASAP7_75t_SL | SS | 125 | CLK=0 D=0 SE=1 SI=0 QN=1 | 341306.592 | 341479.926 | -0.05 % | OperatingPoint | 1.10e-9 |
| SDFHx2_ASAP7_75t_SL | SS | 125 | CLK=0 D=0 SE=1 SI=1 QN=0 | 588128.121 | 588646.367 | -0.09 % | OperatingPoint | 5.23e-10 |
| SDFHx2_ASAP7_75t_SL | SS | 125 | CLK=0 D=0 SE=1 SI=1 QN=1 | 512047.480 | 512416.587 | -0.07 % | OperatingPoint | 3.36e-10 |
| SDFHx2_ASAP7_75t_SL | SS | 125 | CLK=0 D=1 SE=0 SI=0 QN=0 | 568065.992 | 568562.480 | -0.09 % | OperatingPoint | 5.23e-10 |
| SDFHx2_ASAP7_75t_SL | SS | 125 | CLK=0 D=1 SE=0 SI=0 QN=1 | 491985.349 | 492332.683 | -0.07 % | OperatingPoint | 3.08e-10 |
| SDFHx2_ASAP7_75t_SL | SS | 125 | CLK=0 D=1 SE=0 SI=1 QN=0 | 566693.690 | 567188.306 | -0.09 % | OperatingPoint | 5.23e-10 |
| SDFHx2_ASAP7_75t_SL | SS | 125 | CLK=0 D=1 SE=0 SI=1 QN=1 | 490613.103 | 490958.585 | -0.07 % | OperatingPoint | 3.05e-10 |
| SDFHx2_ASAP7_75t_SL | SS | 125 | CLK=0 D=1 SE=1 SI=0 QN=0 | 536902.358 | 537309.555 | -0.08 % | OperatingPoint | 6.72e-10 |
| SDFHx2_ASAP7_75t_SL | SS | 125 | CLK=0 D=1 SE=1 SI=0 QN=1 | 363072.753 | 363249.395 | -0.05 % | OperatingPoint | 1.10e-9 |
| SDFHx2_ASAP7_75t_SL | SS | 125 | CLK=0 D=1 SE=1 SI=1 QN=0 | 586505.562 | 587017.699 | -0.09 % | OperatingPoint | 5.23e-10 |
| SDFHx2_ASAP7_75t_SL | SS | 125 | CLK=0 D=1 SE=1 SI=1 QN=1 | 510424.982 | 510787.981 | -0.07 % | OperatingPoint | 2.81e-10 |
| SDFHx2_ASAP7_75t_SL | SS | 125 | CLK=1 D=0 SE=0 SI=0 QN=0 | 488365.087 | 488774.345 | -0.08 % | OperatingPoint | 5.11e-11 |
| SDFHx2_ASAP7_75t_SL | SS | 125 | CLK=1 D=0 SE=0 SI=0 QN=1 | 275632.676 | 275759.627 | -0.05 % | OperatingPoint | 2.73e-9 |
| SDFHx2_ASAP7_75t_SL | SS | 125 | CLK=1 D=0 SE=0 SI=1 QN=0 | 487916.652 | 488324.348 | -0.08 % | OperatingPoint | 6.20e-11 |
| SDFHx2_ASAP7_75t_SL | SS | 125 | CLK=1 D=0 SE=0 SI=1 QN=1 | 278431.401 | 278558.668 | -0.05 % | OperatingPoint | 3.02e-9 |
| SDFHx2_ASAP7_75t_SL | SS | 125 | CLK=1 D=0 SE=1 SI=0 QN=0 | 508682.817 | 509122.135 | -0.09 % | OperatingPoint | 1.27e-11 |
| SDFHx2_ASAP7_75t_SL | SS | 125 | CLK=1 D=0 SE=1 SI=0 QN=1 | 295961.214 | 296118.088 | -0.05 % | OperatingPoint | 2.01e-9 |
| SDFHx2_ASAP7_75t_SL | SS | 125 | CLK=1 D=0 SE=1 SI=1 QN=0 | 467128.326 | 467553.745 | -0.09 % | OperatingPoint | 8.02e-10 |
| SDFHx2_ASAP7_75t_SL | SS | 125 | CLK=1 D=0 SE=1 SI=1 QN=1 | 314958.657 | 315118.366 | -0.05 % | OperatingPoint | 5.03e-10 |
| SDFHx2_ASAP7_75t_SL | SS | 125 | CLK=1 D=1 SE=0 SI=0 QN=0 | 446915.155 | 447311.574 | -0.09 % | OperatingPoint | 2.18e-9 |
| SDFHx2_ASAP7_75t_SL | SS | 125 | CLK=1 D=1 SE=0 SI=0 QN=1 | 294640.846 | 294770.626 | -0.04 % | OperatingPoint | 8.57e-10 |
| SDFHx2_ASAP7_75t_SL | SS | 125 | CLK=1 D=1 SE=0 SI=1 QN=0 | 446821.429 | 447217.503 | -0.09 % | OperatingPoint | 2.18e-9 |
| SDFHx2_ASAP7_75t_SL | SS | 125 | CLK=1 D=1 SE=0 SI=1 QN=1 | 294638.681 | 294768.497 | -0.04 % | OperatingPoint | 8.57e-10 |
| SDFHx2_ASAP7_75t_SL | SS | 125 | CLK=1 D=1 SE=1 SI=0 QN=0 | 508234.161 | 508671.911 | -0.09 % | OperatingPoint | 9.58e-11 |
| SDFHx2_ASAP7_75t_SL | SS | 125 | CLK=1 D=1 SE=1 SI=0 QN=1 | 298780.495 | 298937.814 | -0.05 % | OperatingPoint | 3.02e-9 |
| SDFHx2_ASAP7_75t_SL | SS | 125 | CLK=1 D=1 SE=1 SI=1 QN=0 | 466973.353 | 467398.222 | -0.09 % | OperatingPoint | 8.02e-10 |
| SDFHx2_ASAP7_75t_SL | SS | 125 | CLK=1 D=1 SE=1 SI=1 QN=1 | 314956.514 | 315116.226 | -0.05 % | OperatingPoint | 5.03e-10 |
| SDFHx2_ASAP7_75t_SL | FF | 0 | CLK=0 D=0 SE=0 SI=0 QN=0 | 18389.573 | 18382.362 | +0.04 % | OperatingPoint | 1.25e-8 |
| SDFHx2_ASAP7_75t_SL | FF | 0 | CLK=0 D=0 SE=0 SI=0 QN=1 | 16373.635 | 16374.949 | -0.01 % | OperatingPoint | 3.26e-8 |
| SDFHx2_ASAP7_75t_SL | FF | 0 | CLK=0 D=0 SE=0 SI=1 QN=0 | 20023.412 | 20016.794 | +0.03 % | OperatingPoint | 1.80e-8 |
| SDFHx2_ASAP7_75t_SL | FF | 0 | CLK=0 D=0 SE=0 SI=1 QN=1 | 18007.474 | 18009.125 | -0.01 % | OperatingPoint | 3.26e-8 |
| SDFHx2_ASAP7_75t_SL | FF | 0 | CLK=0 D=0 SE=1 SI=0 QN=0 | 18414.389 | 18405.907 | +0.05 % | OperatingPoint | 1.25e-8 |
| SDFHx2_ASAP7_75t_SL | FF | 0 | CLK=0 D=0 SE=1 SI=0 QN=1 | 16398.452 | 16398.507 | -0.00 % | OperatingPoint | 3.26e-8 |
| SDFHx2_ASAP7_75t_SL | FF | 0 | CLK=0 D=0 SE=1 SI=1 QN=0 | 18131.053 | 18118.027 | +0.07 % | OperatingPoint | 3.91e-8 |
| SDFHx2_ASAP7_75t_SL | FF | 0 | CLK=0 D=0 SE=1 SI=1 QN=1 | 19719.039 | 19713.201 | +0.03 % | OperatingPoint | 6.21e-9 |
| SDFHx2_ASAP7_75t_SL | FF | 0 | CLK=0 D=1 SE=0 SI=0 QN=0 | 18041.529 | 18029.879 | +0.06 % | OperatingPoint | 3.91e-8 |
| SDFHx2_ASAP7_75t_SL | FF | 0 | CLK=0 D=1 SE=0 SI=0 QN=1 | 19629.516 | 19625.049 | +0.02 % | OperatingPoint | 1.07e-8 |
| SDFHx2_ASAP7_75t_SL | FF | 0 | CLK=0 D=1 SE=0 SI=1 QN=0 | 17993.912 | 17982.320 | +0.06 % | OperatingPoint | 3.91e-8 |
| SDFHx2_ASAP7_75t_SL | FF | 0 | CLK=0 D=1 SE=0 SI=1 QN=1 | 19581.899 | 19577.501 | +0.02 % | OperatingPoint | 1.29e-8 |
| SDFHx2_ASAP7_75t_SL | FF | 0 | CLK=0 D=1 SE=1 SI=0 QN=0 | 20048.511 | 20040.600 | +0.04 % | OperatingPoint | 1.80e-8 |
| SDFHx2_ASAP7_75t_SL | FF | 0 | CLK=0 D=1 SE=1 SI=0 QN=1 | 18032.574 | 18033.006 | -0.00 % | OperatingPoint | 3.26e-8 |
| SDFHx2_ASAP7_75t_SL | FF | 0 | CLK=0 D=1 SE=1 SI=1 QN=0 | 18129.299 | 18116.268 | +0.07 % | OperatingPoint | 3.91e-8 |
| SDFHx2_ASAP7_75t_SL | FF | 0 | CLK=0 D=1 SE=1 SI=1 QN=1 | 19717.285 | 19711.441 | +0.03 % | OperatingPoint | 6.21e-9 |
| SDFHx2_ASAP7_75t_SL | FF | 0 | CLK=1 D=0 SE=0 SI=0 QN=0 | 15787.982 | 15777.217 | +0.07 % | OperatingPoint | 6.55e-9 |
| SDFHx2_ASAP7_75t_SL | FF | 0 | CLK=1 D=0 SE=0 SI=0 QN=1 | 13952.137 | 13953.377 | -0.01 % | OperatingPoint | 6.46e-8 |
| SDFHx2_ASAP7_75t_SL | FF | 0 | CLK=1 D=0 SE=0 SI=1 QN=0 | 15786.856 | 15776.161 | +0.07 % | OperatingPoint | 6.55e-9 |
| SDFHx2_ASAP7_75t_SL | FF | 0 | CLK=1 D=0 SE=0 SI=1 QN=1 | 14138.787 | 14140.192 | -0.01 % | OperatingPoint | 8.70e-8 |
| SDFHx2_ASAP7_75t_SL | FF | 0 | CLK=1 D=0 SE=1 SI=0 QN=0 | 15812.712 | 15800.603 | +0.08 % | OperatingPoint | 6.55e-9 |
| SDFHx2_ASAP7_75t_SL | FF | 0 | CLK=1 D=0 SE=1 SI=0 QN=1 | 13976.883 | 13976.877 | +0.00 % | OperatingPoint | 6.46e-8 |
| SDFHx2_ASAP7_75t_SL | FF | 0 | CLK=1 D=0 SE=1 SI=1 QN=0 | 14159.477 | 14150.223 | +0.07 % | OperatingPoint | 4.07e-8 |
| SDFHx2_ASAP7_75t_SL | FF | 0 | CLK=1 D=0 SE=1 SI=1 QN=1 | 15462.853 | 15463.366 | -0.00 % | OperatingPoint | 4.56e-8 |
| SDFHx2_ASAP7_75t_SL | FF | 0 | CLK=1 D=1 SE=0 SI=0 QN=0 | 14133.854 | 14125.936 | +0.06 % | OperatingPoint | 1.36e-7 |
| SDFHx2_ASAP7_75t_SL | FF | 0 | CLK=1 D=1 SE=0 SI=0 QN=1 | 15438.124 | 15439.939 | -0.01 % | OperatingPoint | 4.56e-8 |
| SDFHx2_ASAP7_75t_SL | FF | 0 | CLK=1 D=1 SE=0 SI=1 QN=0 | 14133.463 | 14125.358 | +0.06 % | OperatingPoint | 1.36e-7 |
| SDFHx2_ASAP7_75t_SL | FF | 0 | CLK=1 D=1 SE=0 SI=1 QN=1 | 15437.261 | 15439.067 | -0.01 % | OperatingPoint | 4.56e-8 |
| SDFHx2_ASAP7_75t_SL | FF | 0 | CLK=1 D=1 SE=1 SI=0 QN=0 | 15811.585 | 15799.520 | +0.08 % | OperatingPoint | 7.05e-9 |
| SDFHx2_ASAP7_75t_SL | FF | 0 | CLK=1 D=1 SE=1 SI=0 QN=1 | 14163.566 | 14163.769 | -0.00 % | OperatingPoint | 8.70e-8 |
| SDFHx2_ASAP7_75t_SL | FF | 0 | CLK=1 D=1 SE=1 SI=1 QN=0 | 14158.574 | 14149.264 | +0.07 % | OperatingPoint | 4.07e-8 |
| SDFHx2_ASAP7_75t_SL | FF | 0 | CLK=1 D=1 SE=1 SI=1 QN=1 | 15461.991 | 15462.509 | -0.00 % | OperatingPoint | 4.56e-8 |
| SDFHx2_ASAP7_75t_SL | FF | 125 | CLK=0 D=0 SE=0 SI=0 QN=0 | 1047773.627 | 1048617.620 | -0.08 % | OperatingPoint | 3.48e-10 |
| SDFHx2_ASAP7_75t_SL | FF | 125 | CLK=0 D=0 SE=0 SI=0 QN=1 | 735140.771 | 735460.888 | -0.04 % | OperatingPoint | 8.76e-10 |
| SDFHx2_ASAP7_75t_SL | FF | 125 | CLK=0 D=0 SE=0 SI=1 QN=0 | 1104737.016 | 1105588.350 | -0.08 % | OperatingPoint | 3.60e-10 |
| SDFHx2_ASAP7_75t_SL | FF | 125 | CLK=0 D=0 SE=0 SI=1 QN=1 | 792108.619 | 792436.093 | -0.04 % | OperatingPoint | 8.76e-10 |
| SDFHx2_ASAP7_75t_SL | FF | 125 | CLK=0 D=0 SE=1 SI=0 QN=0 | 1081405.443 | 1082317.410 | -0.08 % | OperatingPoint | 4.02e-10 |
| SDFHx2_ASAP7_75t_SL | FF | 125 | CLK=0 D=0 SE=1 SI=0 QN=1 | 768772.597 | 769160.527 | -0.05 % | OperatingPoint | 8.76e-10 |
| SDFHx2_ASAP7_75t_SL | FF | 125 | CLK=0 D=0 SE=1 SI=1 QN=0 | 1186385.449 | 1187532.550 | -0.10 % | OperatingPoint | 5.36e-10 |
| SDFHx2_ASAP7_75t_SL | FF | 125 | CLK=0 D=0 SE=1 SI=1 QN=1 | 1085068.730 | 1085879.260 | -0.07 % | OperatingPoint | 2.86e-10 |
| SDFHx2_ASAP7_75t_SL | FF | 125 | CLK=0 D=1 SE=0 SI=0 QN=0 | 1152715.215 | 1153810.570 | -0.09 % | OperatingPoint | 5.67e-10 |
| SDFHx2_ASAP7_75t_SL | FF | 125 | CLK=0 D=1 SE=0 SI=0 QN=1 | 1051398.529 | 1052157.310 | -0.07 % | OperatingPoint | 3.17e-10 |
| SDFHx2_ASAP7_75t_SL | FF | 125 | CLK=0 D=1 SE=0 SI=1 QN=0 | 1149122.296 | 1150214.030 | -0.09 % | OperatingPoint | 5.67e-10 |
| SDFHx2_ASAP7_75t_SL | FF | 125 | CLK=0 D=1 SE=0 SI=1 QN=1 | 1047805.857 | 1048560.990 | -0.07 % | OperatingPoint | 3.08e-10 |
| SDFHx2_ASAP7_75t_SL | FF | 125 | CLK=0 D=1 SE=1 SI=0 QN=0 | 1138958.295 | 1139878.550 | -0.08 % | OperatingPoint | 3.60e-10 |
| SDFHx2_ASAP7_75t_SL | FF | 125 | CLK=0 D=1 SE=1 SI=0 QN=1 | 826329.944 | 826726.400 | -0.05 % | OperatingPoint | 8.76e-10 |
| SDFHx2_ASAP7_75t_SL | FF | 125 | CLK=0 D=1 SE=1 SI=1 QN=0 | 1182995.646 | 1184129.180 | -0.10 % | OperatingPoint | 5.36e-10 |
| SDFHx2_ASAP7_75t_SL | FF | 125 | CLK=0 D=1 SE=1 SI=1 QN=1 | 1081679.152 | 1082476.090 | -0.07 % | OperatingPoint | 2.85e-10 |
| SDFHx2_ASAP7_75t_SL | FF | 125 | CLK=1 D=0 SE=0 SI=0 QN=0 | 1000874.386 | 1001796.400 | -0.09 % | OperatingPoint | 5.11e-11 |
| SDFHx2_ASAP7_75t_SL | FF | 125 | CLK=1 D=0 SE=0 SI=0 QN=1 | 628746.742 | 629022.640 | -0.04 % | OperatingPoint | 1.70e-9 |
| SDFHx2_ASAP7_75t_SL | FF | 125 | CLK=1 D=0 SE=0 SI=1 QN=0 | 999896.398 | 1000814.580 | -0.09 % | OperatingPoint | 5.11e-11 |
| SDFHx2_ASAP7_75t_SL | FF | 125 | CLK=1 D=0 SE=0 SI=1 QN=1 | 635907.295 | 636184.937 | -0.04 % | OperatingPoint | 2.13e-9 |
| SDFHx2_ASAP7_75t_SL | FF | 125 | CLK=1 D=0 SE=1 SI=0 QN=0 | 1034313.610 | 1035303.030 | -0.10 % | OperatingPoint | 5.11e-11 |
| SDFHx2_ASAP7_75t_SL | FF | 125 | CLK=1 D=0 SE=1 SI=0 QN=1 | 662221.646 | 662565.074 | -0.05 % | OperatingPoint | 1.70e-9 |
| SDFHx2_ASAP7_75t_SL | FF | 125 | CLK=1 D=0 SE=1 SI=1 QN=0 | 938195.202 | 939115.281 | -0.10 % | OperatingPoint | 5.88e-10 |
| SDFHx2_ASAP7_75t_SL | FF | 125 | CLK=1 D=0 SE=1 SI=1 QN=1 | 713183.907 | 713534.957 | -0.05 % | OperatingPoint | 5.03e-10 |
| SDFHx2_ASAP7_75t_SL | FF | 125 | CLK=1 D=1 SE=0 SI=0 QN=0 | 905009.074 | 905863.351 | -0.09 % | OperatingPoint | 1.61e-9 |
| SDFHx2_ASAP7_75t_SL | FF | 125 | CLK=1 D=1 SE=0 SI=0 QN=1 | 679744.416 | 680028.077 | -0.04 % | OperatingPoint | 5.03e-10 |
| SDFHx2_ASAP7_75t_SL | FF | 125 | CLK=1 D=1 SE=0 SI=1 QN=0 | 904869.717 | 905723.452 | -0.09 % | OperatingPoint | 1.62e-9 |
| SDFHx2_ASAP7_75t_SL | FF | 125 | CLK=1 D=1 SE=0 SI=1 QN=1 | 679744.638 | 680028.317 | -0.04 % | OperatingPoint | 5.03e-10 |
| SDFHx2_ASAP7_75t_SL | FF | 125 | CLK=1 D=1 SE=1 SI=0 QN=0 | 1033335.282 | 1034320.950 | -0.10 % | OperatingPoint | 6.93e-11 |
| SDFHx2_ASAP7_75t_SL | FF | 125 | CLK=1 D=1 SE=1 SI=0 QN=1 | 669452.136 | 669797.749 | -0.05 % | OperatingPoint | 2.13e-9 |
| SDFHx2_ASAP7_75t_SL | FF | 125 | CLK=1 D=1 SE=1 SI=1 QN=0 | 937931.350 | 938849.957 | -0.10 % | OperatingPoint | 5.88e-10 |
| SDFHx2_ASAP7_75t_SL | FF | 125 | CLK=1 D=1 SE=1 SI=1 QN=1 | 713184.173 | 713535.218 | -0.05 % | OperatingPoint | 5.03e-10 |
| DFFASRHQNx1_ASAP7_75t_SL | SS | 0 | CLK=0 D=0 RESETN=0 SETN=0 QN=0 | 5176.016 | 5176.984 | -0.02 % | OperatingPoint | 1.67e-8 |
| DFFASRHQNx1_ASAP7_75t_SL | SS | 0 | CLK=0 D=0 RESETN=0 SETN=1 QN=1 | 5705.878 | 5705.630 | +0.00 % | OperatingPoint | 7.05e-8 |
| DFFASRHQNx1_ASAP7_75t_SL | SS | 0 | CLK=0 D=0 RESETN=1 SETN=0 QN=0 | 5273.500 | 5273.248 | +0.00 % | OperatingPoint | 4.56e-8 |
| DFFASRHQNx1_ASAP7_75t_SL | SS | 0 | CLK=0 D=0 RESETN=1 SETN=1 QN=0 | 6773.921 | 6772.493 | +0.02 % | OperatingPoint | 1.75e-8 |
| DFFASRHQNx1_ASAP7_75t_SL | SS | 0 | CLK=0 D=0 RESETN=1 SETN=1 QN=1 | 6089.747 | 6089.678 | +0.00 % | OperatingPoint | 4.56e-8 |
| DFFASRHQNx1_ASAP7_75t_SL | SS | 0 | CLK=0 D=1 RESETN=0 SETN=0 QN=0 | 5885.761 | 5884.322 | +0.02 % | OperatingPoint | 9.24e-8 |
| DFFASRHQNx1_ASAP7_75t_SL | SS | 0 | CLK=0 D=1 RESETN=0 SETN=1 QN=1 | 6824.232 | 6823.063 | +0.02 % | OperatingPoint | 1.09e-7 |
| DFFASRHQNx1_ASAP7_75t_SL | SS | 0 | CLK=0 D=1 RESETN=1 SETN=0 QN=0 | 5412.793 | 5410.612 | +0.04 % | OperatingPoint | 4.50e-8 |
| DFFASRHQNx1_ASAP7_75t_SL | SS | 0 | CLK=0 D=1 RESETN=1 SETN=1 QN=0 | 6091.387 | 6089.711 | +0.03 % | OperatingPoint | 5.46e-8 |
| DFFASRHQNx1_ASAP7_75t_SL | SS | 0 | CLK=0 D=1 RESETN=1 SETN=1 QN=1 | 6769.865 | 6769.434 | +0.01 % | OperatingPoint | 1.04e-8 |
| DFFASRHQNx1_ASAP7_75t_SL | SS | 0 | CLK=1 D=0 RESETN=0 SETN=0 QN=0 | 4503.091 | 4503.642 | -0.01 % | OperatingPoint | 8.77e-8 |
| DFFASRHQNx1_ASAP7_75t_SL | SS | 0 | CLK=1 D=0 RESETN=0 SETN=1 QN=1 | 4429.206 | 4429.298 | -0.00 % | OperatingPoint | 7.42e-8 |
| DFFASRHQNx1_ASAP7_75t_SL | SS | 0 | CLK=1 D=0 RESETN=1 SETN=0 QN=0 | 6496.074 | 6492.821 | +0.05 % | OperatingPoint | 1.02e-7 |
| DFFASRHQNx1_ASAP7_75t_SL | SS | 0 | CLK=1 D=0 RESETN=1 SETN=1 QN=0 | 6921.250 | 6918.402 | +0.04 % | OperatingPoint | 1.31e-8 |
| DFFASRHQNx1_ASAP7_75t_SL | SS | 0 | CLK=1 D=0 RESETN=1 SETN=1 QN=1 | 4940.344 | 4940.869 | -0.01 % | OperatingPoint | 7.42e-8 |
| DFFASRHQNx1_ASAP7_75t_SL | SS | 0 | CLK=1 D=1 RESETN=0 SETN=0 QN=0 | 5018.496 | 5019.255 | -0.02 % | OperatingPoint | 4.13e-8 |
| DFFASRHQNx1_ASAP7_75t_SL | SS | 0 | CLK=1 D=1 RESETN=0 SETN=1 QN=1 | 4944.668 | 4945.193 | -0.01 % | OperatingPoint | 3.46e-8 |
| DFFASRHQNx1_ASAP7_75t_SL | SS | 0 | CLK=1 D=1 RESETN=1 SETN=0 QN=0 | 5694.073 | 5691.748 | +0.04 % | OperatingPoint | 1.24e-7 |
| DFFASRHQNx1_ASAP7_75t_SL | SS | 0 | CLK=1 D=1 RESETN=1 SETN=1 QN=0 | 6118.972 | 6116.890 | +0.03 % | OperatingPoint | 3.98e-8 |
| DFFASRHQNx1_ASAP7_75t_SL | SS | 0 | CLK=1 D=1 RESETN=1 SETN=1 QN=1 | 5455.822 | 5456.640 | -0.01 % | OperatingPoint | 4.56e-8 |
| DFFASRHQNx1_ASAP7_75t_SL | SS | 125 | CLK=0 D=0 RESETN=0 SETN=0 QN=0 | 311127.881 | 311296.908 | -0.05 % | OperatingPoint | 5.09e-10 |
| DFFASRHQNx1_ASAP7_75t_SL | SS | 125 | CLK=0 D=0 RESETN=0 SETN=1 QN=1 | 379849.531 | 380110.726 | -0.07 % | OperatingPoint | 1.97e-10 |
| DFFASRHQNx1_ASAP7_75t_SL | SS | 125 | CLK=0 D=0 RESETN=1 SETN=0 QN=0 | 344997.912 | 345225.054 | -0.07 % | OperatingPoint | 4.83e-10 |
| DFFASRHQNx1_ASAP7_75t_SL | SS | 125 | CLK=0 D=0 RESETN=1 SETN=1 QN=0 | 475241.340 | 475601.843 | -0.08 % | OperatingPoint | 6.69e-10 |
| DFFASRHQNx1_ASAP7_75t_SL | SS | 125 | CLK=0 D=0 RESETN=1 SETN=1 QN=1 | 397614.013 | 397878.814 | -0.07 % | OperatingPoint | 1.04e-9 |
| DFFASRHQNx1_ASAP7_75t_SL | SS | 125 | CLK=0 D=1 RESETN=0 SETN=0 QN=0 | 416293.181 | 416612.414 | -0.08 % | OperatingPoint | 2.00e-9 |
| DFFASRHQNx1_ASAP7_75t_SL | SS | 125 | CLK=0 D=1 RESETN=0 SETN=1 QN=1 | 473455.417 | 473807.797 | -0.07 % | OperatingPoint | 2.12e-9 |
| DFFASRHQNx1_ASAP7_75t_SL | SS | 125 | CLK=0 D=1 RESETN=1 SETN=0 QN=0 | 414847.151 | 415213.907 | -0.09 % | OperatingPoint | 5.24e-10 |
| DFFASRHQNx1_ASAP7_75t_SL | SS | 125 | CLK=0 D=1 RESETN=1 SETN=1 QN=0 | 446145.436 | 446519.859 | -0.08 % | OperatingPoint | 5.22e-10 |
| DFFASRHQNx1_ASAP7_75t_SL | SS | 125 | CLK=0 D=1 RESETN=1 SETN=1 QN=1 | 461777.838 | 462124.884 | -0.08 % | OperatingPoint | 2.10e-10 |
| DFFASRHQNx1_ASAP7_75t_SL | SS | 125 | CLK=1 D=0 RESETN=0 SETN=0 QN=0 | 282102.128 | 282268.149 | -0.06 % | OperatingPoint | 1.89e-9 |
| DFFASRHQNx1_ASAP7_75t_SL | SS | 125 | CLK=1 D=0 RESETN=0 SETN=1 QN=1 | 297001.065 | 297209.568 | -0.07 % | OperatingPoint | 1.85e-9 |
| DFFASRHQNx1_ASAP7_75t_SL | SS | 125 | CLK=1 D=0 RESETN=1 SETN=0 QN=0 | 502501.262 | 502938.170 | -0.09 % | OperatingPoint | 2.08e-9 |
| DFFASRHQNx1_ASAP7_75t_SL | SS | 125 | CLK=1 D=0 RESETN=1 SETN=1 QN=0 | 526379.655 | 526828.916 | -0.09 % | OperatingPoint | 5.11e-11 |
| DFFASRHQNx1_ASAP7_75t_SL | SS | 125 | CLK=1 D=0 RESETN=1 SETN=1 QN=1 | 320359.656 | 320572.747 | -0.07 % | OperatingPoint | 1.85e-9 |
| DFFASRHQNx1_ASAP7_75t_SL | SS | 125 | CLK=1 D=1 RESETN=0 SETN=0 QN=0 | 304744.354 | 304912.893 | -0.06 % | OperatingPoint | 6.59e-10 |
| DFFASRHQNx1_ASAP7_75t_SL | SS | 125 | CLK=1 D=1 RESETN=0 SETN=1 QN=1 | 319806.803 | 320018.433 | -0.07 % | OperatingPoint | 4.10e-10 |
| DFFASRHQNx1_ASAP7_75t_SL | SS | 125 | CLK=1 D=1 RESETN=1 SETN=0 QN=0 | 443647.966 | 444046.247 | -0.09 % | OperatingPoint | 2.17e-9 |
| DFFASRHQNx1_ASAP7_75t_SL | SS | 125 | CLK=1 D=1 RESETN=1 SETN=1 QN=0 | 466627.547 | 467037.101 | -0.09 % | OperatingPoint | 2.93e-10 |
| DFFASRHQNx1_ASAP7_75t_SL | SS | 125 | CLK=1 D=1 RESETN=1 SETN=1 QN=1 | 343216.301 | 343432.599 | -0.06 % | OperatingPoint | 5.03e-10 |
| DFFASRHQNx1_ASAP7_75t_SL | FF | 0 | CLK=0 D=0 RESETN=0 SETN=0 QN=0 | 14530.269 | 14529.205 | +0.01 % | OperatingPoint | 1.15e-8 |
| DFFASRHQNx1_ASAP7_75t_SL | FF | 0 | CLK=0 D=0 RESETN=0 SETN=1 QN=1 | 15070.429 | 15066.263 | +0.03 % | OperatingPoint | 6.04e-8 |
| DFFASRHQNx1_ASAP7_75t_SL | FF | 0 | CLK=0 D=0 RESETN=1 SETN=0 QN=0 | 14101.856 | 14098.090 | +0.03 % | OperatingPoint | 4.01e-8 |
| DFFASRHQNx1_ASAP7_75t_SL | FF | 0 | CLK=0 D=0 RESETN=1 SETN=1 QN=0 | 17454.395 | 17446.704 | +0.04 % | OperatingPoint | 7.58e-9 |
| DFFASRHQNx1_ASAP7_75t_SL | FF | 0 | CLK=0 D=0 RESETN=1 SETN=1 QN=1 | 16350.263 | 16346.338 | +0.02 % | OperatingPoint | 3.23e-8 |
| DFFASRHQNx1_ASAP7_75t_SL | FF | 0 | CLK=0 D=1 RESETN=0 SETN=0 QN=0 | 14948.445 | 14941.529 | +0.05 % | OperatingPoint | 6.11e-8 |
| DFFASRHQNx1_ASAP7_75t_SL | FF | 0 | CLK=0 D=1 RESETN=0 SETN=1 QN=1 | 17558.984 | 17552.100 | +0.04 % | OperatingPoint | 6.32e-8 |
| DFFASRHQNx1_ASAP7_75t_SL | FF | 0 | CLK=0 D=1 RESETN=1 SETN=0 QN=0 | 12837.550 | 12829.526 | +0.06 % | OperatingPoint | 6.06e-8 |
| DFFASRHQNx1_ASAP7_75t_SL | FF | 0 | CLK=0 D=1 RESETN=1 SETN=1 QN=0 | 15123.960 | 15116.629 | +0.05 % | OperatingPoint | 5.23e-8 |
| DFFASRHQNx1_ASAP7_75t_SL | FF | 0 | CLK=0 D=1 RESETN=1 SETN=1 QN=1 | 17618.780 | 17614.133 | +0.03 % | OperatingPoint | 5.37e-9 |
| DFFASRHQNx1_ASAP7_75t_SL | FF | 0 | CLK=1 D=0 RESETN=0 SETN=0 QN=0 | 12273.757 | 12272.113 | +0.01 % | OperatingPoint | 5.22e-8 |
| DFFASRHQNx1_ASAP7_75t_SL | FF | 0 | CLK=1 D=0 RESETN=0 SETN=1 QN=1 | 11523.145 | 11520.958 | +0.02 % | OperatingPoint | 5.62e-8 |
| DFFASRHQNx1_ASAP7_75t_SL | FF | 0 | CLK=1 D=0 RESETN=1 SETN=0 QN=0 | 15402.192 | 15390.736 | +0.07 % | OperatingPoint | 7.01e-8 |
| DFFASRHQNx1_ASAP7_75t_SL | FF | 0 | CLK=1 D=0 RESETN=1 SETN=1 QN=0 | 16806.718 | 16795.673 | +0.07 % | OperatingPoint | 1.31e-8 |
| DFFASRHQNx1_ASAP7_75t_SL | FF | 0 | CLK=1 D=0 RESETN=1 SETN=1 QN=1 | 13246.482 | 13244.990 | +0.01 % | OperatingPoint | 5.62e-8 |
| DFFASRHQNx1_ASAP7_75t_SL | FF | 0 | CLK=1 D=1 RESETN=0 SETN=0 QN=0 | 14013.605 | 14012.360 | +0.01 % | OperatingPoint | 3.90e-8 |
| DFFASRHQNx1_ASAP7_75t_SL | FF | 0 | CLK=1 D=1 RESETN=0 SETN=1 QN=1 | 13263.258 | 13261.717 | +0.01 % | OperatingPoint | 5.40e-8 |
| DFFASRHQNx1_ASAP7_75t_SL | FF | 0 | CLK=1 D=1 RESETN=1 SETN=0 QN=0 | 13333.041 | 13324.377 | +0.07 % | OperatingPoint | 7.52e-8 |
| DFFASRHQNx1_ASAP7_75t_SL | FF | 0 | CLK=1 D=1 RESETN=1 SETN=1 QN=0 | 14736.005 | 14727.861 | +0.06 % | OperatingPoint | 4.41e-8 |
| DFFASRHQNx1_ASAP7_75t_SL | FF | 0 | CLK=1 D=1 RESETN=1 SETN=1 QN=1 | 14986.661 | 14985.526 | +0.01 % | OperatingPoint | 4.84e-8 |
| DFFASRHQNx1_ASAP7_75t_SL | FF | 125 | CLK=0 D=0 RESETN=0 SETN=0 QN=0 | 694599.057 | 694977.378 | -0.05 % | OperatingPoint | 2.73e-10 |
| DFFASRHQNx1_ASAP7_75t_SL | FF | 125 | CLK=0 D=0 RESETN=0 SETN=1 QN=1 | 812757.373 | 813342.824 | -0.07 % | OperatingPoint | 1.72e-10 |
| DFFASRHQNx1_ASAP7_75t_SL | FF | 125 | CLK=0 D=0 RESETN=1 SETN=0 QN=0 | 743686.157 | 744195.091 | -0.07 % | OperatingPoint | 5.94e-10 |
| DFFASRHQNx1_ASAP7_75t_SL | FF | 125 | CLK=0 D=0 RESETN=1 SETN=1 QN=0 | 1001908.507 | 1002720.470 | -0.08 % | OperatingPoint | 2.93e-10 |
| DFFASRHQNx1_ASAP7_75t_SL | FF | 125 | CLK=0 D=0 RESETN=1 SETN=1 QN=1 | 859783.159 | 860377.938 | -0.07 % | OperatingPoint | 7.47e-10 |
| DFFASRHQNx1_ASAP7_75t_SL | FF | 125 | CLK=0 D=1 RESETN=0 SETN=0 QN=0 | 869379.556 | 870090.537 | -0.08 % | OperatingPoint | 1.37e-9 |
| DFFASRHQNx1_ASAP7_75t_SL | FF | 125 | CLK=0 D=1 RESETN=0 SETN=1 QN=1 | 996055.758 | 996840.304 | -0.08 % | OperatingPoint | 1.52e-9 |
| DFFASRHQNx1_ASAP7_75t_SL | FF | 125 | CLK=0 D=1 RESETN=1 SETN=0 QN=0 | 834422.417 | 835214.731 | -0.09 % | OperatingPoint | 6.30e-10 |
| DFFASRHQNx1_ASAP7_75t_SL | FF | 125 | CLK=0 D=1 RESETN=1 SETN=1 QN=0 | 917730.293 | 918543.564 | -0.09 % | OperatingPoint | 5.29e-10 |
| DFFASRHQNx1_ASAP7_75t_SL | FF | 125 | CLK=0 D=1 RESETN=1 SETN=1 QN=1 | 975186.614 | 975935.808 | -0.08 % | OperatingPoint | 2.13e-10 |
| DFFASRHQNx1_ASAP7_75t_SL | FF | 125 | CLK=1 D=0 RESETN=0 SETN=0 QN=0 | 617891.689 | 618263.519 | -0.06 % | OperatingPoint | 1.28e-9 |
| DFFASRHQNx1_ASAP7_75t_SL | FF | 125 | CLK=1 D=0 RESETN=0 SETN=1 QN=1 | 628763.131 | 629206.465 | -0.07 % | OperatingPoint | 1.28e-9 |
| DFFASRHQNx1_ASAP7_75t_SL | FF | 125 | CLK=1 D=0 RESETN=1 SETN=0 QN=0 | 1013708.918 | 1014682.220 | -0.10 % | OperatingPoint | 1.72e-9 |
| DFFASRHQNx1_ASAP7_75t_SL | FF | 125 | CLK=1 D=0 RESETN=1 SETN=1 QN=0 | 1078543.827 | 1079554.300 | -0.09 % | OperatingPoint | 5.11e-11 |
| DFFASRHQNx1_ASAP7_75t_SL | FF | 125 | CLK=1 D=0 RESETN=1 SETN=1 QN=1 | 691070.928 | 691526.508 | -0.07 % | OperatingPoint | 1.28e-9 |
| DFFASRHQNx1_ASAP7_75t_SL | FF | 125 | CLK=1 D=1 RESETN=0 SETN=0 QN=0 | 677953.510 | 678331.274 | -0.06 % | OperatingPoint | 4.42e-10 |
| DFFASRHQNx1_ASAP7_75t_SL | FF | 125 | CLK=1 D=1 RESETN=0 SETN=1 QN=1 | 689306.919 | 689757.567 | -0.07 % | OperatingPoint | 6.41e-10 |
| DFFASRHQNx1_ASAP7_75t_SL | FF | 125 | CLK=1 D=1 RESETN=1 SETN=0 QN=0 | 884427.779 | 885285.115 | -0.10 % | OperatingPoint | 1.97e-9 |
| DFFASRHQNx1_ASAP7_75t_SL | FF | 125 | CLK=1 D=1 RESETN=1 SETN=1 QN=0 | 945810.535 | 946700.431 | -0.09 % | OperatingPoint | 5.26e-10 |
| DFFASRHQNx1_ASAP7_75t_SL | FF | 125 | CLK=1 D=1 RESETN=1 SETN=1 QN=1 | 751762.098 | 752225.488 | -0.06 % | OperatingPoint | 3.56e-10 |
| DHLx1_ASAP7_75t_SL | SS | 0 | CLK=0 D=0 Q=0 | 3588.002 | 3587.156 | +0.02 % | OperatingPoint | 8.30e-8 |
| DHLx1_ASAP7_75t_SL | SS | 0 | CLK=0 D=0 Q=1 | 4097.429 | 4096.968 | +0.01 % | OperatingPoint | 6.55e-9 |
| DHLx1_ASAP7_75t_SL | SS | 0 | CLK=0 D=1 Q=0 | 4103.974 | 4103.478 | +0.01 % | OperatingPoint | 1.31e-8 |
| DHLx1_ASAP7_75t_SL | SS | 0 | CLK=0 D=1 Q=1 | 3295.001 | 3295.384 | -0.01 % | OperatingPoint | 4.56e-8 |
| DHLx1_ASAP7_75t_SL | SS | 0 | CLK=1 D=0 Q=0 | 3921.572 | 3920.977 | +0.02 % | OperatingPoint | 2.62e-8 |
| DHLx1_ASAP7_75t_SL | SS | 0 | CLK=1 D=1 Q=1 | 3804.262 | 3804.128 | +0.00 % | OperatingPoint | 1.31e-8 |
| DHLx1_ASAP7_75t_SL | SS | 125 | CLK=0 D=0 Q=0 | 255640.613 | 255837.258 | -0.08 % | OperatingPoint | 1.88e-9 |
| DHLx1_ASAP7_75t_SL | SS | 125 | CLK=0 D=0 Q=1 | 277480.023 | 277674.937 | -0.07 % | OperatingPoint | 2.05e-10 |
| DHLx1_ASAP7_75t_SL | SS | 125 | CLK=0 D=1 Q=0 | 279978.171 | 280182.163 | -0.07 % | OperatingPoint | 4.09e-10 |
| DHLx1_ASAP7_75t_SL | SS | 125 | CLK=0 D=1 Q=1 | 217343.333 | 217497.934 | -0.07 % | OperatingPoint | 6.62e-10 |
| DHLx1_ASAP7_75t_SL | SS | 125 | CLK=1 D=0 Q=0 | 269093.541 | 269288.187 | -0.07 % | OperatingPoint | 4.09e-10 |
| DHLx1_ASAP7_75t_SL | SS | 125 | CLK=1 D=1 Q=1 | 254545.677 | 254727.146 | -0.07 % | OperatingPoint | 2.48e-10 |
| DHLx1_ASAP7_75t_SL | FF | 0 | CLK=0 D=0 Q=0 | 9103.043 | 9098.712 | +0.05 % | OperatingPoint | 5.25e-8 |
| DHLx1_ASAP7_75t_SL | FF | 0 | CLK=0 D=0 Q=1 | 10817.401 | 10813.800 | +0.03 % | OperatingPoint | 3.28e-9 |
| DHLx1_ASAP7_75t_SL | FF | 0 | CLK=0 D=1 Q=0 | 10845.448 | 10841.729 | +0.03 % | OperatingPoint | 1.31e-8 |
| DHLx1_ASAP7_75t_SL | FF | 0 | CLK=0 D=1 Q=1 | 8745.910 | 8745.177 | +0.01 % | OperatingPoint | 5.37e-8 |
| DHLx1_ASAP7_75t_SL | FF | 0 | CLK=1 D=0 Q=0 | 10221.446 | 10217.439 | +0.04 % | OperatingPoint | 1.31e-8 |
| DHLx1_ASAP7_75t_SL | FF | 0 | CLK=1 D=1 Q=1 | 10033.600 | 10031.167 | +0.02 % | OperatingPoint | 1.31e-8 |
| DHLx1_ASAP7_75t_SL | FF | 125 | CLK=0 D=0 Q=0 | 535719.517 | 536164.258 | -0.08 % | OperatingPoint | 1.19e-9 |
| DHLx1_ASAP7_75t_SL | FF | 125 | CLK=0 D=0 Q=1 | 595442.110 | 595883.468 | -0.07 % | OperatingPoint | 1.02e-10 |
| DHLx1_ASAP7_75t_SL | FF | 125 | CLK=0 D=1 Q=0 | 600703.073 | 601167.900 | -0.08 % | OperatingPoint | 2.05e-10 |
| DHLx1_ASAP7_75t_SL | FF | 125 | CLK=0 D=1 Q=1 | 461426.391 | 461743.909 | -0.07 % | OperatingPoint | 7.13e-10 |
| DHLx1_ASAP7_75t_SL | FF | 125 | CLK=1 D=0 Q=0 | 571374.106 | 571812.469 | -0.08 % | OperatingPoint | 4.09e-10 |
| DHLx1_ASAP7_75t_SL | FF | 125 | CLK=1 D=1 Q=1 | 541446.603 | 541839.144 | -0.07 % | OperatingPoint | 2.05e-10 |
| DLLx2_ASAP7_75t_SL | SS | 0 | CLK=0 D=0 Q=0 | 5133.989 | 5132.515 | +0.03 % | OperatingPoint | 2.62e-8 |
| DLLx2_ASAP7_75t_SL | SS | 0 | CLK=0 D=1 Q=1 | 4648.768 | 4649.268 | -0.01 % | OperatingPoint | 1.31e-8 |
| DLLx2_ASAP7_75t_SL | SS | 0 | CLK=1 D=0 Q=0 | 4798.436 | 4796.706 | +0.04 % | OperatingPoint | 8.54e-8 |
| DLLx2_ASAP7_75t_SL | SS | 0 | CLK=1 D=0 Q=1 | 4940.178 | 4940.351 | -0.00 % | OperatingPoint | 6.55e-9 |
| DLLx2_ASAP7_75t_SL | SS | 0 | CLK=1 D=1 Q=0 | 5314.837 | 5313.466 | +0.03 % | OperatingPoint | 1.31e-8 |
| DLLx2_ASAP7_75t_SL | SS | 0 | CLK=1 D=1 Q=1 | 4137.427 | 4138.441 | -0.02 % | OperatingPoint | 4.98e-8 |
| DLLx2_ASAP7_75t_SL | SS | 125 | CLK=0 D=0 Q=0 | 369443.538 | 369733.971 | -0.08 % | OperatingPoint | 4.09e-10 |
| DLLx2_ASAP7_75t_SL | SS | 125 | CLK=0 D=1 Q=1 | 293687.082 | 293873.079 | -0.06 % | OperatingPoint | 2.05e-10 |
| DLLx2_ASAP7_75t_SL | SS | 125 | CLK=1 D=0 Q=0 | 356586.156 | 356879.524 | -0.08 % | OperatingPoint | 1.93e-9 |
| DLLx2_ASAP7_75t_SL | SS | 125 | CLK=1 D=0 Q=1 | 317929.892 | 318130.535 | -0.06 % | OperatingPoint | 2.05e-10 |
| DLLx2_ASAP7_75t_SL | SS | 125 | CLK=1 D=1 Q=0 | 382199.759 | 382504.353 | -0.08 % | OperatingPoint | 4.09e-10 |
| DLLx2_ASAP7_75t_SL | SS | 125 | CLK=1 D=1 Q=1 | 256872.546 | 257031.780 | -0.06 % | OperatingPoint | 5.95e-10 |
| DLLx2_ASAP7_75t_SL | FF | 0 | CLK=0 D=0 Q=0 | 12984.782 | 12977.979 | +0.05 % | OperatingPoint | 1.31e-8 |
| DLLx2_ASAP7_75t_SL | FF | 0 | CLK=0 D=1 Q=1 | 12707.311 | 12705.879 | +0.01 % | OperatingPoint | 6.55e-9 |
| DLLx2_ASAP7_75t_SL | FF | 0 | CLK=1 D=0 Q=0 | 11862.019 | 11854.911 | +0.06 % | OperatingPoint | 5.21e-8 |
| DLLx2_ASAP7_75t_SL | FF | 0 | CLK=1 D=0 Q=1 | 13488.102 | 13485.500 | +0.02 % | OperatingPoint | 3.28e-9 |
| DLLx2_ASAP7_75t_SL | FF | 0 | CLK=1 D=1 Q=0 | 13606.365 | 13599.792 | +0.05 % | OperatingPoint | 1.31e-8 |
| DLLx2_ASAP7_75t_SL | FF | 0 | CLK=1 D=1 Q=1 | 11414.852 | 11415.114 | -0.00 % | OperatingPoint | 5.33e-8 |
| DLLx2_ASAP7_75t_SL | FF | 125 | CLK=0 D=0 Q=0 | 771246.821 | 771901.894 | -0.08 % | OperatingPoint | 4.09e-10 |
| DLLx2_ASAP7_75t_SL | FF | 125 | CLK=0 D=1 Q=1 | 640566.841 | 640970.369 | -0.06 % | OperatingPoint | 2.05e-10 |
| DLLx2_ASAP7_75t_SL | FF | 125 | CLK=1 D=0 Q=0 | 737294.065 | 737959.009 | -0.09 % | OperatingPoint | 1.51e-9 |
| DLLx2_ASAP7_75t_SL | FF | 125 | CLK=1 D=0 Q=1 | 699176.914 | 699635.063 | -0.07 % | OperatingPoint | 2.05e-10 |
| DLLx2_ASAP7_75t_SL | FF | 125 | CLK=1 D=1 Q=0 | 805984.342 | 806680.156 | -0.09 % | OperatingPoint | 2.05e-10 |
| DLLx2_ASAP7_75t_SL | FF | 125 | CLK=1 D=1 Q=1 | 561788.489 | 562117.793 | -0.06 % | OperatingPoint | 7.27e-10 |
| ICGx1_ASAP7_75t_SL | SS | 0 | CLK=0 ENA=0 SE=0 GCLK=0 | 5427.157 | 5427.659 | -0.01 % | OperatingPoint | 2.62e-8 |
| ICGx1_ASAP7_75t_SL | SS | 0 | CLK=0 ENA=0 SE=1 GCLK=0 | 5866.925 | 5867.896 | -0.02 % | OperatingPoint | 1.31e-8 |
| ICGx1_ASAP7_75t_SL | SS | 0 | CLK=0 ENA=1 SE=0 GCLK=0 | 5891.911 | 5892.892 | -0.02 % | OperatingPoint | 1.31e-8 |
| ICGx1_ASAP7_75t_SL | SS | 0 | CLK=0 ENA=1 SE=1 GCLK=0 | 5357.226 | 5358.540 | -0.02 % | OperatingPoint | 1.31e-8 |
| ICGx1_ASAP7_75t_SL | SS | 0 | CLK=1 ENA=0 SE=0 GCLK=0 | 6283.559 | 6283.778 | -0.00 % | OperatingPoint | 4.30e-8 |
| ICGx1_ASAP7_75t_SL | SS | 0 | CLK=1 ENA=0 SE=0 GCLK=1 | 7930.643 | 7929.460 | +0.01 % | OperatingPoint | 7.17e-9 |
| ICGx1_ASAP7_75t_SL | SS | 0 | CLK=1 ENA=0 SE=1 GCLK=0 | 6742.216 | 6740.201 | +0.03 % | OperatingPoint | 1.96e-8 |
| ICGx1_ASAP7_75t_SL | SS | 0 | CLK=1 ENA=0 SE=1 GCLK=1 | 7070.681 | 7067.726 | +0.04 % | OperatingPoint | 5.98e-8 |
| ICGx1_ASAP7_75t_SL | SS | 0 | CLK=1 ENA=1 SE=0 GCLK=0 | 6767.199 | 6765.145 | +0.03 % | OperatingPoint | 2.27e-8 |
| ICGx1_ASAP7_75t_SL | SS | 0 | CLK=1 ENA=1 SE=0 GCLK=1 | 7095.665 | 7092.660 | +0.04 % | OperatingPoint | 5.98e-8 |
| ICGx1_ASAP7_75t_SL | SS | 0 | CLK=1 ENA=1 SE=1 GCLK=0 | 6232.580 | 6231.081 | +0.02 % | OperatingPoint | 1.31e-8 |
| ICGx1_ASAP7_75t_SL | SS | 0 | CLK=1 ENA=1 SE=1 GCLK=1 | 6561.029 | 6558.570 | +0.04 % | OperatingPoint | 5.98e-8 |
| ICGx1_ASAP7_75t_SL | SS | 125 | CLK=0 ENA=0 SE=0 GCLK=0 | 346361.614 | 346581.600 | -0.06 % | OperatingPoint | 9.93e-10 |
| ICGx1_ASAP7_75t_SL | SS | 125 | CLK=0 ENA=0 SE=1 GCLK=0 | 356896.435 | 357098.698 | -0.06 % | OperatingPoint | 4.09e-10 |
| ICGx1_ASAP7_75t_SL | SS | 125 | CLK=0 ENA=1 SE=0 GCLK=0 | 357953.005 | 358151.437 | -0.06 % | OperatingPoint | 4.09e-10 |
| ICGx1_ASAP7_75t_SL | SS | 125 | CLK=0 ENA=1 SE=1 GCLK=0 | 318604.118 | 318776.924 | -0.05 % | OperatingPoint | 4.09e-10 |
| ICGx1_ASAP7_75t_SL | SS | 125 | CLK=1 ENA=0 SE=0 GCLK=0 | 414501.482 | 414789.352 | -0.07 % | OperatingPoint | 2.91e-10 |
| ICGx1_ASAP7_75t_SL | SS | 125 | CLK=1 ENA=0 SE=0 GCLK=1 | 544425.120 | 544822.794 | -0.07 % | OperatingPoint | 3.29e-10 |
| ICGx1_ASAP7_75t_SL | SS | 125 | CLK=1 ENA=0 SE=1 GCLK=0 | 488164.876 | 488550.497 | -0.08 % | OperatingPoint | 3.06e-11 |
| ICGx1_ASAP7_75t_SL | SS | 125 | CLK=1 ENA=0 SE=1 GCLK=1 | 533031.919 | 533480.034 | -0.08 % | OperatingPoint | 1.62e-9 |
| ICGx1_ASAP7_75t_SL | SS | 125 | CLK=1 ENA=1 SE=0 GCLK=0 | 489217.575 | 489599.529 | -0.08 % | OperatingPoint | 4.01e-11 |
| ICGx1_ASAP7_75t_SL | SS | 125 | CLK=1 ENA=1 SE=0 GCLK=1 | 534085.684 | 534530.132 | -0.08 % | OperatingPoint | 1.62e-9 |
| ICGx1_ASAP7_75t_SL | SS | 125 | CLK=1 ENA=1 SE=1 GCLK=0 | 450061.184 | 450417.739 | -0.08 % | OperatingPoint | 2.05e-10 |
| ICGx1_ASAP7_75t_SL | SS | 125 | CLK=1 ENA=1 SE=1 GCLK=1 | 494876.159 | 495295.133 | -0.08 % | OperatingPoint | 1.62e-9 |
| ICGx1_ASAP7_75t_SL | FF | 0 | CLK=0 ENA=0 SE=0 GCLK=0 | 14600.829 | 14599.037 | +0.01 % | OperatingPoint | 2.62e-8 |
| ICGx1_ASAP7_75t_SL | FF | 0 | CLK=0 ENA=0 SE=1 GCLK=0 | 16367.747 | 16366.339 | +0.01 % | OperatingPoint | 6.55e-9 |
| ICGx1_ASAP7_75t_SL | FF | 0 | CLK=0 ENA=1 SE=0 GCLK=0 | 16458.201 | 16456.556 | +0.01 % | OperatingPoint | 6.55e-9 |
| ICGx1_ASAP7_75t_SL | FF | 0 | CLK=0 ENA=1 SE=1 GCLK=0 | 15078.666 | 15079.093 | -0.00 % | OperatingPoint | 6.55e-9 |
| ICGx1_ASAP7_75t_SL | FF | 0 | CLK=1 ENA=0 SE=0 GCLK=0 | 16759.647 | 16756.656 | +0.02 % | OperatingPoint | 4.56e-8 |
| ICGx1_ASAP7_75t_SL | FF | 0 | CLK=1 ENA=0 SE=0 GCLK=1 | 20814.264 | 20806.508 | +0.04 % | OperatingPoint | 6.09e-9 |
| ICGx1_ASAP7_75t_SL | FF | 0 | CLK=1 ENA=0 SE=1 GCLK=0 | 17014.814 | 17005.917 | +0.05 % | OperatingPoint | 1.13e-8 |
| ICGx1_ASAP7_75t_SL | FF | 0 | CLK=1 ENA=0 SE=1 GCLK=1 | 17254.175 | 17242.677 | +0.07 % | OperatingPoint | 4.47e-8 |
| ICGx1_ASAP7_75t_SL | FF | 0 | CLK=1 ENA=1 SE=0 GCLK=0 | 17105.249 | 17096.160 | +0.05 % | OperatingPoint | 7.86e-9 |
| ICGx1_ASAP7_75t_SL | FF | 0 | CLK=1 ENA=1 SE=0 GCLK=1 | 17344.615 | 17333.129 | +0.07 % | OperatingPoint | 4.47e-8 |
| ICGx1_ASAP7_75t_SL | FF | 0 | CLK=1 ENA=1 SE=1 GCLK=0 | 15726.045 | 15718.844 | +0.05 % | OperatingPoint | 6.55e-9 |
| ICGx1_ASAP7_75t_SL | FF | 0 | CLK=1 ENA=1 SE=1 GCLK=1 | 15965.332 | 15955.852 | +0.06 % | OperatingPoint | 4.47e-8 |
| ICGx1_ASAP7_75t_SL | FF | 125 | CLK=0 ENA=0 SE=0 GCLK=0 | 749553.830 | 750033.206 | -0.06 % | OperatingPoint | 4.09e-10 |
| ICGx1_ASAP7_75t_SL | FF | 125 | CLK=0 ENA=0 SE=1 GCLK=0 | 791948.646 | 792397.560 | -0.06 % | OperatingPoint | 2.05e-10 |
| ICGx1_ASAP7_75t_SL | FF | 125 | CLK=0 ENA=1 SE=0 GCLK=0 | 795630.252 | 796074.674 | -0.06 % | OperatingPoint | 2.05e-10 |
| ICGx1_ASAP7_75t_SL | FF | 125 | CLK=0 ENA=1 SE=1 GCLK=0 | 708927.695 | 709294.204 | -0.05 % | OperatingPoint | 2.05e-10 |
| ICGx1_ASAP7_75t_SL | FF | 125 | CLK=1 ENA=0 SE=0 GCLK=0 | 887807.669 | 888426.056 | -0.07 % | OperatingPoint | 6.49e-10 |
| ICGx1_ASAP7_75t_SL | FF | 125 | CLK=1 ENA=0 SE=0 GCLK=1 | 1161854.599 | 1162756.180 | -0.08 % | OperatingPoint | 2.71e-10 |
| ICGx1_ASAP7_75t_SL | FF | 125 | CLK=1 ENA=0 SE=1 GCLK=0 | 1020269.348 | 1021138.220 | -0.09 % | OperatingPoint | 8.26e-11 |
| ICGx1_ASAP7_75t_SL | FF | 125 | CLK=1 ENA=0 SE=1 GCLK=1 | 1092930.136 | 1093937.810 | -0.09 % | OperatingPoint | 1.01e-9 |
| ICGx1_ASAP7_75t_SL | FF | 125 | CLK=1 ENA=1 SE=0 GCLK=0 | 1023928.762 | 1024793.150 | -0.08 % | OperatingPoint | 1.48e-10 |
| ICGx1_ASAP7_75t_SL | FF | 125 | CLK=1 ENA=1 SE=0 GCLK=1 | 1096595.613 | 1097598.650 | -0.09 % | OperatingPoint | 1.01e-9 |
| ICGx1_ASAP7_75t_SL | FF | 125 | CLK=1 ENA=1 SE=1 GCLK=0 | 937880.150 | 938667.900 | -0.08 % | OperatingPoint | 2.05e-10 |
| ICGx1_ASAP7_75t_SL | FF | 125 | CLK=1 ENA=1 SE=1 GCLK=1 | 1010367.907 | 1011294.100 | -0.09 % | OperatingPoint | 1.43e-9 |
