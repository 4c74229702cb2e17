# Stack model against ngspice

Written by `jleak prove-stacks` from the project's own ngspice runs.

Series stacks of 2, 3 and 4 devices (nfin = 1, l = 20 nm), nmos and pmos, all gates off and one gate on (bottom, top, middle), solved by the project's general stack solver (`stack::solver`) with the fitted models, against ngspice operating points of the same stacks with the kit's BSIM-CMG devices. The reference is the supply current drawn from the drain rail (channel + junction/GIDL + gate).

- Models fitted at [-40.0, 25.0, 50.0, 75.0, 100.0, 150.0] C only; **held-out temperatures [0.0, 125.0] C** (never seen by any fit) carry the bound.
- **Drain-term + components** (issue 9): drain-term channel model, junction/GIDL and gate tables. Bound: worst |error| ≤ 5 % at held-out temperatures.
- **Lecture model** (issue 2): the lecture-69 equation fitted to Id, channel only; reported unchanged, no bound.

Selection: flavours [R, L, SL], corners [SS, TT, FF], temperatures [-40.0, 0.0, 25.0, 50.0, 75.0, 100.0, 125.0, 150.0] C; 257 ngspice processes this run, 47 cache hits, 257 s.
## Summary at held-out temperatures (346 stack operating points)

| model | median abs error | worst error |
|---|---|---|
| drain-term + components | 0.95 % | -14.5 % |
| lecture | 68.3 % | +269.8 % |

At the fitted temperatures (1038 points): drain-term + components median 0.90 %, worst +4665.3 %; lecture median 64.1 %, worst +14743.9 %.

![error histogram](stack-model.svg)

### Histogram, drain-term + components, held-out temperatures

```
     < -50 % |    0 
-50 .. -20 % |    0 
-20 .. -10 % |    1 #
 -10 .. -5 % |    6 ##
  -5 .. -2 % |   51 ###########
   -2 .. 2 % |  249 ##################################################
    2 .. 5 % |   18 ####
   5 .. 10 % |   21 #####
  10 .. 20 % |    0 
  20 .. 50 % |    0 
      ≥ 50 % |    0 
```

### Histogram, lecture model, held-out temperatures

```
     < -50 % |   26 #######
-50 .. -20 % |    0 
-20 .. -10 % |    3 #
 -10 .. -5 % |    3 #
  -5 .. -2 % |    4 #
   -2 .. 2 % |   34 #########
    2 .. 5 % |   22 ######
   5 .. 10 % |    9 ###
  10 .. 20 % |    7 ##
  20 .. 50 % |   37 ##########
      ≥ 50 % |  201 ##################################################
```

## Median and worst error per flavour, type and depth (held-out temperatures)

| flavour | type | depth | cases | drain-term+components median | worst | lecture median | worst |
|---|---|---|---|---|---|---|---|
| R | n | 2 | 18 | 0.28 % | -0.8 % | 10.1 % | -83.3 % |
| R | n | 3 | 24 | 0.37 % | -0.9 % | 80.6 % | +180.6 % |
| R | n | 4 | 22 | 0.55 % | +4.6 % | 126.6 % | +269.8 % |
| R | p | 2 | 18 | 1.75 % | -3.4 % | 3.9 % | +54.4 % |
| R | p | 3 | 12 | 2.89 % | -6.1 % | 79.9 % | +143.4 % |
| R | p | 4 | 12 | 2.87 % | -14.5 % | 139.7 % | +234.1 % |
| L | n | 2 | 18 | 0.24 % | -0.6 % | 3.5 % | +67.7 % |
| L | n | 3 | 24 | 0.41 % | +0.6 % | 62.0 % | +164.1 % |
| L | n | 4 | 24 | 0.32 % | +0.6 % | 127.6 % | +261.1 % |
| L | p | 2 | 18 | 1.18 % | -3.0 % | 4.0 % | +57.0 % |
| L | p | 3 | 16 | 1.54 % | -4.9 % | 47.3 % | +140.2 % |
| L | p | 4 | 20 | 2.14 % | -5.9 % | 133.1 % | +240.1 % |
| SL | n | 2 | 18 | 0.77 % | +2.6 % | 2.0 % | +70.4 % |
| SL | n | 3 | 24 | 1.31 % | +3.3 % | 67.5 % | +168.1 % |
| SL | n | 4 | 24 | 1.53 % | +3.6 % | 166.5 % | +266.8 % |
| SL | p | 2 | 18 | 1.15 % | +5.6 % | 4.6 % | +64.2 % |
| SL | p | 3 | 16 | 3.93 % | +7.4 % | 58.7 % | +152.4 % |
| SL | p | 4 | 20 | 5.03 % | +8.4 % | 153.0 % | +254.7 % |

## Worst cases, drain-term + components (held-out temperatures)

| case | T (C) | ngspice (A) | model (A) | error | what ngspice shows |
|---|---|---|---|---|---|
| R p-type FF [off,off,off,on] | 0 | 9.247e-13 | 7.911e-13 | -14.5 % | nodes [12.9, 44.0, 761.8] mV (VT = 23.5 mV); bulk -0 %, gate 11 % of the supply current |
| SL p-type FF [off,off,off,off] | 125 | 9.603e-9 | 1.041e-8 | +8.4 % | nodes [12.0, 30.0, 68.0] mV (VT = 34.3 mV); bulk 0 %, gate 0 % of the supply current |
| SL p-type TT [off,off,off,off] | 125 | 7.744e-9 | 8.363e-9 | +8.0 % | nodes [11.7, 29.0, 63.8] mV (VT = 34.3 mV); bulk 0 %, gate 0 % of the supply current |
| SL p-type SS [off,off,off,off] | 125 | 6.078e-9 | 6.538e-9 | +7.6 % | nodes [11.4, 28.1, 60.2] mV (VT = 34.3 mV); bulk 0 %, gate 0 % of the supply current |
| SL p-type FF [off,off,off] | 125 | 1.340e-8 | 1.439e-8 | +7.4 % | nodes [18.1, 56.5] mV (VT = 34.3 mV); bulk 0 %, gate 0 % of the supply current |
| SL p-type FF [off,off,off,on] | 125 | 1.336e-8 | 1.436e-8 | +7.4 % | nodes [18.1, 56.1, 757.9] mV (VT = 34.3 mV); bulk 0 %, gate 0 % of the supply current |
| SL p-type TT [on,off,off,off] | 125 | 1.069e-8 | 1.146e-8 | +7.3 % | nodes [0.1, 17.5, 52.6] mV (VT = 34.3 mV); bulk 0 %, gate -0 % of the supply current |
| SL p-type TT [off,on,off,off] | 125 | 1.069e-8 | 1.146e-8 | +7.2 % | nodes [17.4, 17.5, 52.6] mV (VT = 34.3 mV); bulk 0 %, gate -0 % of the supply current |
| SL p-type TT [off,off,off] | 125 | 1.071e-8 | 1.146e-8 | +7.0 % | nodes [17.4, 52.5] mV (VT = 34.3 mV); bulk 0 %, gate 0 % of the supply current |
| SL p-type TT [off,off,off,on] | 125 | 1.068e-8 | 1.144e-8 | +7.0 % | nodes [17.4, 52.2, 688.2] mV (VT = 34.3 mV); bulk 0 %, gate 0 % of the supply current |

## Worst cases, lecture model (held-out temperatures)

| case | T (C) | ngspice (A) | model (A) | error | what ngspice shows |
|---|---|---|---|---|---|
| R n-type TT [off,off,off,off] | 125 | 1.005e-10 | 3.717e-10 | +269.8 % | nodes [11.2, 27.9, 60.6] mV (VT = 34.3 mV); bulk 6 %, gate 1 % of the supply current |
| SL n-type SS [off,off,off,off] | 125 | 2.455e-9 | 9.005e-9 | +266.8 % | nodes [11.1, 27.2, 58.0] mV (VT = 34.3 mV); bulk 0 %, gate 0 % of the supply current |
| SL n-type TT [off,off,off,off] | 125 | 3.893e-9 | 1.427e-8 | +266.5 % | nodes [11.2, 27.8, 59.9] mV (VT = 34.3 mV); bulk 0 %, gate 0 % of the supply current |
| SL n-type FF [off,off,off,off] | 125 | 5.599e-9 | 2.052e-8 | +266.5 % | nodes [11.4, 28.3, 61.8] mV (VT = 34.3 mV); bulk 0 %, gate 0 % of the supply current |
| R n-type FF [off,off,off,off] | 125 | 1.491e-10 | 5.407e-10 | +262.6 % | nodes [11.4, 28.4, 62.5] mV (VT = 34.3 mV); bulk 8 %, gate 1 % of the supply current |
| L n-type SS [off,off,off,off] | 125 | 4.164e-10 | 1.504e-9 | +261.1 % | nodes [11.1, 27.3, 58.3] mV (VT = 34.3 mV); bulk 1 %, gate 0 % of the supply current |
| L n-type TT [off,off,off,off] | 125 | 6.655e-10 | 2.389e-9 | +259.0 % | nodes [11.2, 27.8, 60.3] mV (VT = 34.3 mV); bulk 1 %, gate 0 % of the supply current |
| L n-type FF [off,off,off,off] | 125 | 9.649e-10 | 3.445e-9 | +257.0 % | nodes [11.4, 28.3, 62.2] mV (VT = 34.3 mV); bulk 1 %, gate 0 % of the supply current |
| SL p-type SS [off,off,off,off] | 125 | 6.078e-9 | 2.156e-8 | +254.7 % | nodes [11.4, 28.1, 60.2] mV (VT = 34.3 mV); bulk 0 %, gate 0 % of the supply current |
| SL p-type TT [off,off,off,off] | 125 | 7.744e-9 | 2.702e-8 | +248.9 % | nodes [11.7, 29.0, 63.8] mV (VT = 34.3 mV); bulk 0 %, gate 0 % of the supply current |

## Stacks that failed (25)

ngspice gave no valid operating point, or the model solver did not converge. These stacks get no value and are left out of every statistic above; each line is the error as reported.

- nmos_rvt SS stack [off,off,off,off] Vdd=0.63 V: no operating point converged: / with abstol=1e-15 reltol=1e-4 gmin=1e-18: ngspice failed on decks/stack_op.sp (nmos_rvt SS stack [off,off,off,off] Vdd=0.63 V, card /opt/pdk/asap7/models/ngspice/7nm_SS.pm): error messages in its output /   ngspice said: /     DC solution failed - /     Error: Transient op failed, timestep too small /     Error: The operating point could not be simulated successfully. /         Any of the following steps may fail.! /     doAnalyses: OP:  Timestep too small; trouble with node "vg3#branch" /     op simulation(s) aborted /     Error: no such vector i(VxD) /   run folder kept: /tmp/jleak-spice/run-17245-0-880859662 / with abstol=1e-15 reltol=1e-3 gmin=1e-18: ngspice failed on decks/stack_op.sp (nmos_rvt SS stack [off,off,off,off] Vdd=0.63 V, card /opt/pdk/asap7/models/ngspice/7nm_SS.pm): error messages in its output /   ngspice said: /     DC solution failed - /     Error: Transient op failed, timestep too small /     Error: The operating point could not be simulated successfully. /         Any of the following steps may fail.! /     doAnalyses: OP:  Timestep too small; trouble with node "vg3#branch" /     op simulation(s) aborted /     Error: no such vector i(VxD) /   run folder kept: /tmp/jleak-spice/run-17245-3-276427276 / with abstol=1e-14 reltol=1e-4 gmin=1e-15: ngspice failed on decks/stack_op.sp (nmos_rvt SS stack [off,off,off,off] Vdd=0.63 V, card /opt/pdk/asap7/models/ngspice/7nm_SS.pm): no result within its time limit of 60 s; stopped /   last lines of ngspice's output: /     Warning: True gmin stepping failed /     Note: Starting source stepping /     Warning: source stepping failed /     Note: Transient op started /     Note: Transient op finished successfully /     Note: Starting dynamic gmin stepping /     Warning: Dynamic gmin stepping failed /     Note: Starting true gmin stepping /     Warning: True gmin stepping failed /     Note: Starting source stepping /     Warning: source stepping failed /     Note: Transient op started /   run folder kept: /tmp/jleak-spice/run-17245-5-250234174 / with abstol=1e-13 reltol=1e-4 gmin=1e-15: ngspice failed on decks/stack_op.sp (nmos_rvt SS stack [off,off,off,off] Vdd=0.63 V, card /opt/pdk/asap7/models/ngspice/7nm_SS.pm): no result within its time limit of 60 s; stopped /   last lines of ngspice's output: /     Warning: True gmin stepping failed /     Note: Starting source stepping /     Warning: source stepping failed /     Note: Transient op started /     Note: Transient op finished successfully /     Note: Starting dynamic gmin stepping /     Warning: Dynamic gmin stepping failed /     Note: Starting true gmin stepping /     Warning: True gmin stepping failed /     Note: Starting source stepping /     Warning: source stepping failed /     Note: Transient op started /   run folder kept: /tmp/jleak-spice/run-17245-6-254590637
- pmos_rvt SS stack [on,off,off] Vdd=0.63 V: no operating point converged: / with abstol=1e-15 reltol=1e-4 gmin=1e-18: decks/stack_op.sp (pmos_rvt SS stack [on,off,off] Vdd=0.63 V, card /opt/pdk/asap7/models/ngspice/7nm_SS.pm) at 0 °C: operating point fails its check: node at 2228665690000 V outside the rails 0..0.63 V / with abstol=1e-15 reltol=1e-3 gmin=1e-18: decks/stack_op.sp (pmos_rvt SS stack [on,off,off] Vdd=0.63 V, card /opt/pdk/asap7/models/ngspice/7nm_SS.pm) at 0 °C: operating point fails its check: node at 2228665690000 V outside the rails 0..0.63 V / with abstol=1e-14 reltol=1e-4 gmin=1e-15: decks/stack_op.sp (pmos_rvt SS stack [on,off,off] Vdd=0.63 V, card /opt/pdk/asap7/models/ngspice/7nm_SS.pm) at 0 °C: operating point fails its check: node at 2228665690000 V outside the rails 0..0.63 V / with abstol=1e-13 reltol=1e-4 gmin=1e-15: decks/stack_op.sp (pmos_rvt SS stack [on,off,off] Vdd=0.63 V, card /opt/pdk/asap7/models/ngspice/7nm_SS.pm) at 0 °C: operating point fails its check: node at 2228665690000 V outside the rails 0..0.63 V
- model solver: pmos_rvt SS stack [off,on,off] Vdd=0.63 V at -40 C: stack of 3 devices (gates [0.0, 0.63, 0.0], rails 0..0.63 V) did not converge: worst relative KCL error 1.000e0 after 2000 steps
- model solver: pmos_rvt SS stack [off,on,off,off] Vdd=0.63 V at -40 C: stack of 4 devices (gates [0.0, 0.63, 0.0, 0.0], rails 0..0.63 V) did not converge: worst relative KCL error 1.000e0 after 2000 steps
- pmos_rvt TT stack [on,off,off] Vdd=0.7 V: no operating point converged: / with abstol=1e-15 reltol=1e-4 gmin=1e-18: decks/stack_op.sp (pmos_rvt TT stack [on,off,off] Vdd=0.7 V, card /opt/pdk/asap7/models/ngspice/7nm_TT.pm) at 100 °C: operating point fails its check: supply current -6.8478e6 A read directly, 1.1259e15 A from the other terminals / with abstol=1e-15 reltol=1e-3 gmin=1e-18: decks/stack_op.sp (pmos_rvt TT stack [on,off,off] Vdd=0.7 V, card /opt/pdk/asap7/models/ngspice/7nm_TT.pm) at 25 °C: operating point fails its check: node at 10937643500 V outside the rails 0..0.7 V / with abstol=1e-14 reltol=1e-4 gmin=1e-15: decks/stack_op.sp (pmos_rvt TT stack [on,off,off] Vdd=0.7 V, card /opt/pdk/asap7/models/ngspice/7nm_TT.pm) at 100 °C: operating point fails its check: supply current -6.8478e6 A read directly, 1.1259e15 A from the other terminals / with abstol=1e-13 reltol=1e-4 gmin=1e-15: decks/stack_op.sp (pmos_rvt TT stack [on,off,off] Vdd=0.7 V, card /opt/pdk/asap7/models/ngspice/7nm_TT.pm) at 100 °C: operating point fails its check: supply current -6.8478e6 A read directly, 1.1259e15 A from the other terminals
- model solver: pmos_rvt TT stack [off,on,off] Vdd=0.7 V at -40 C: stack of 3 devices (gates [0.0, 0.7, 0.0], rails 0..0.7 V) did not converge: worst relative KCL error 9.809e-1 after 2000 steps
- pmos_rvt TT stack [off,off,off,off] Vdd=0.7 V: no operating point converged: / with abstol=1e-15 reltol=1e-4 gmin=1e-18: decks/stack_op.sp (pmos_rvt TT stack [off,off,off,off] Vdd=0.7 V, card /opt/pdk/asap7/models/ngspice/7nm_TT.pm) at 150 °C: operating point fails its check: node at 698300.404 V outside the rails 0..0.7 V / with abstol=1e-15 reltol=1e-3 gmin=1e-18: decks/stack_op.sp (pmos_rvt TT stack [off,off,off,off] Vdd=0.7 V, card /opt/pdk/asap7/models/ngspice/7nm_TT.pm) at 150 °C: operating point fails its check: node at 698300.404 V outside the rails 0..0.7 V / with abstol=1e-14 reltol=1e-4 gmin=1e-15: decks/stack_op.sp (pmos_rvt TT stack [off,off,off,off] Vdd=0.7 V, card /opt/pdk/asap7/models/ngspice/7nm_TT.pm) at 150 °C: operating point fails its check: node at 698300.404 V outside the rails 0..0.7 V / with abstol=1e-13 reltol=1e-4 gmin=1e-15: decks/stack_op.sp (pmos_rvt TT stack [off,off,off,off] Vdd=0.7 V, card /opt/pdk/asap7/models/ngspice/7nm_TT.pm) at 150 °C: operating point fails its check: node at 698300.404 V outside the rails 0..0.7 V
- pmos_rvt TT stack [on,off,off,off] Vdd=0.7 V: no operating point converged: / with abstol=1e-15 reltol=1e-4 gmin=1e-18: ngspice failed on decks/stack_op.sp (pmos_rvt TT stack [on,off,off,off] Vdd=0.7 V, card /opt/pdk/asap7/models/ngspice/7nm_TT.pm): error messages in its output /   ngspice said: /     DC solution failed - /     Error: Transient op failed, timestep too small /     Error: The operating point could not be simulated successfully. /         Any of the following steps may fail.! /     doAnalyses: OP:  Timestep too small; trouble with node "vg3#branch" /     op simulation(s) aborted /     Error: no such vector i(VxD) /   run folder kept: /tmp/jleak-spice/run-17245-32-283853355 / with abstol=1e-15 reltol=1e-3 gmin=1e-18: ngspice failed on decks/stack_op.sp (pmos_rvt TT stack [on,off,off,off] Vdd=0.7 V, card /opt/pdk/asap7/models/ngspice/7nm_TT.pm): error messages in its output /   ngspice said: /     DC solution failed - /     Error: Transient op failed, timestep too small /     Error: The operating point could not be simulated successfully. /         Any of the following steps may fail.! /     doAnalyses: OP:  Timestep too small; trouble with node "vg3#branch" /     op simulation(s) aborted /     Error: no such vector i(VxD) /   run folder kept: /tmp/jleak-spice/run-17245-36-34609657 / with abstol=1e-14 reltol=1e-4 gmin=1e-15: ngspice failed on decks/stack_op.sp (pmos_rvt TT stack [on,off,off,off] Vdd=0.7 V, card /opt/pdk/asap7/models/ngspice/7nm_TT.pm): error messages in its output /   ngspice said: /     DC solution failed - /     Error: Transient op failed, timestep too small /     Error: The operating point could not be simulated successfully. /         Any of the following steps may fail.! /     doAnalyses: OP:  Timestep too small; trouble with node "x1" /     op simulation(s) aborted /     Error: no such vector i(VxD) /   run folder kept: /tmp/jleak-spice/run-17245-38-127323981 / with abstol=1e-13 reltol=1e-4 gmin=1e-15: ngspice failed on decks/stack_op.sp (pmos_rvt TT stack [on,off,off,off] Vdd=0.7 V, card /opt/pdk/asap7/models/ngspice/7nm_TT.pm): error messages in its output /   ngspice said: /     DC solution failed - /     Error: Transient op failed, timestep too small /     Error: The operating point could not be simulated successfully. /         Any of the following steps may fail.! /     doAnalyses: OP:  Timestep too small; trouble with node "x1" /     op simulation(s) aborted /     Error: no such vector i(VxD) /   run folder kept: /tmp/jleak-spice/run-17245-39-799333983
- pmos_rvt TT stack [off,on,off,off] Vdd=0.7 V: no operating point converged: / with abstol=1e-15 reltol=1e-4 gmin=1e-18: ngspice failed on decks/stack_op.sp (pmos_rvt TT stack [off,on,off,off] Vdd=0.7 V, card /opt/pdk/asap7/models/ngspice/7nm_TT.pm): error messages in its output /   ngspice said: /     DC solution failed - /     DC solution failed - /     Error: Transient op failed, timestep too small /     Error: The operating point could not be simulated successfully. /         Any of the following steps may fail.! /     doAnalyses: OP:  Timestep too small; trouble with node "vg1#branch" /     op simulation(s) aborted /     Error: no such vector i(VxD) /     Error: Transient op failed, timestep too small /     Error: The operating point could not be simulated successfully. /         Any of the following steps may fail.! /     doAnalyses: OP:  Timestep too small; trouble with node "vg3#branch" /     op simulation(s) aborted /     Error: no such vector i(VxD) /   run folder kept: /tmp/jleak-spice/run-17245-33-287233169 / with abstol=1e-15 reltol=1e-3 gmin=1e-18: ngspice failed on decks/stack_op.sp (pmos_rvt TT stack [off,on,off,off] Vdd=0.7 V, card /opt/pdk/asap7/models/ngspice/7nm_TT.pm): error messages in its output /   ngspice said: /     DC solution failed - /     Error: Transient op failed, timestep too small /     Error: The operating point could not be simulated successfully. /         Any of the following steps may fail.! /     doAnalyses: OP:  Timestep too small; trouble with node "vg3#branch" /     op simulation(s) aborted /     Error: no such vector i(VxD) /   run folder kept: /tmp/jleak-spice/run-17245-37-924397471 / with abstol=1e-14 reltol=1e-4 gmin=1e-15: decks/stack_op.sp (pmos_rvt TT stack [off,on,off,off] Vdd=0.7 V, card /opt/pdk/asap7/models/ngspice/7nm_TT.pm) at 125 °C: operating point fails its check: supply current 2.3098e-9 A read directly, -4.5036e15 A from the other terminals / with abstol=1e-13 reltol=1e-4 gmin=1e-15: decks/stack_op.sp (pmos_rvt TT stack [off,on,off,off] Vdd=0.7 V, card /opt/pdk/asap7/models/ngspice/7nm_TT.pm) at 125 °C: operating point fails its check: supply current 2.3098e-9 A read directly, -4.5036e15 A from the other terminals
- pmos_rvt FF stack [on,off,off] Vdd=0.77 V: no operating point converged: / with abstol=1e-15 reltol=1e-4 gmin=1e-18: decks/stack_op.sp (pmos_rvt FF stack [on,off,off] Vdd=0.77 V, card /opt/pdk/asap7/models/ngspice/7nm_FF.pm) at -40 °C: operating point fails its check: node at 2612872480000 V outside the rails 0..0.77 V / with abstol=1e-15 reltol=1e-3 gmin=1e-18: decks/stack_op.sp (pmos_rvt FF stack [on,off,off] Vdd=0.77 V, card /opt/pdk/asap7/models/ngspice/7nm_FF.pm) at -40 °C: operating point fails its check: node at 2612872480000 V outside the rails 0..0.77 V / with abstol=1e-14 reltol=1e-4 gmin=1e-15: decks/stack_op.sp (pmos_rvt FF stack [on,off,off] Vdd=0.77 V, card /opt/pdk/asap7/models/ngspice/7nm_FF.pm) at -40 °C: operating point fails its check: node at 2612872480000 V outside the rails 0..0.77 V / with abstol=1e-13 reltol=1e-4 gmin=1e-15: decks/stack_op.sp (pmos_rvt FF stack [on,off,off] Vdd=0.77 V, card /opt/pdk/asap7/models/ngspice/7nm_FF.pm) at -40 °C: operating point fails its check: node at 2612872480000 V outside the rails 0..0.77 V
- model solver: pmos_rvt FF stack [off,on,off] Vdd=0.77 V at -40 C: stack of 3 devices (gates [0.0, 0.77, 0.0], rails 0..0.77 V) did not converge: worst relative KCL error 3.555e-1 after 2000 steps
- pmos_rvt FF stack [on,off,off,off] Vdd=0.77 V: no operating point converged: / with abstol=1e-15 reltol=1e-4 gmin=1e-18: decks/stack_op.sp (pmos_rvt FF stack [on,off,off,off] Vdd=0.77 V, card /opt/pdk/asap7/models/ngspice/7nm_FF.pm) at 125 °C: operating point fails its check: node at 4997.58574 V outside the rails 0..0.77 V / with abstol=1e-15 reltol=1e-3 gmin=1e-18: decks/stack_op.sp (pmos_rvt FF stack [on,off,off,off] Vdd=0.77 V, card /opt/pdk/asap7/models/ngspice/7nm_FF.pm) at 125 °C: operating point fails its check: node at 4997.09049 V outside the rails 0..0.77 V / with abstol=1e-14 reltol=1e-4 gmin=1e-15: decks/stack_op.sp (pmos_rvt FF stack [on,off,off,off] Vdd=0.77 V, card /opt/pdk/asap7/models/ngspice/7nm_FF.pm) at 125 °C: operating point fails its check: node at 4997.58574 V outside the rails 0..0.77 V / with abstol=1e-13 reltol=1e-4 gmin=1e-15: decks/stack_op.sp (pmos_rvt FF stack [on,off,off,off] Vdd=0.77 V, card /opt/pdk/asap7/models/ngspice/7nm_FF.pm) at 125 °C: operating point fails its check: node at 4997.58574 V outside the rails 0..0.77 V
- model solver: pmos_rvt FF stack [off,on,off,off] Vdd=0.77 V at -40 C: stack of 4 devices (gates [0.0, 0.77, 0.0, 0.0], rails 0..0.77 V) did not converge: worst relative KCL error 1.000e0 after 2000 steps
- pmos_lvt SS stack [off,off,off] Vdd=0.63 V: no operating point converged: / with abstol=1e-15 reltol=1e-4 gmin=1e-18: decks/stack_op.sp (pmos_lvt SS stack [off,off,off] Vdd=0.63 V, card /opt/pdk/asap7/models/ngspice/7nm_SS.pm) at 0 °C: operating point fails its check: node at 2885.06496 V outside the rails 0..0.63 V / with abstol=1e-15 reltol=1e-3 gmin=1e-18: decks/stack_op.sp (pmos_lvt SS stack [off,off,off] Vdd=0.63 V, card /opt/pdk/asap7/models/ngspice/7nm_SS.pm) at 0 °C: operating point fails its check: node at 2885.06496 V outside the rails 0..0.63 V / with abstol=1e-14 reltol=1e-4 gmin=1e-15: decks/stack_op.sp (pmos_lvt SS stack [off,off,off] Vdd=0.63 V, card /opt/pdk/asap7/models/ngspice/7nm_SS.pm) at 0 °C: operating point fails its check: node at 2885.06496 V outside the rails 0..0.63 V / with abstol=1e-13 reltol=1e-4 gmin=1e-15: decks/stack_op.sp (pmos_lvt SS stack [off,off,off] Vdd=0.63 V, card /opt/pdk/asap7/models/ngspice/7nm_SS.pm) at 0 °C: operating point fails its check: node at 2885.06496 V outside the rails 0..0.63 V
- pmos_lvt SS stack [on,off,off] Vdd=0.63 V: no operating point converged: / with abstol=1e-15 reltol=1e-4 gmin=1e-18: decks/stack_op.sp (pmos_lvt SS stack [on,off,off] Vdd=0.63 V, card /opt/pdk/asap7/models/ngspice/7nm_SS.pm) at 100 °C: operating point fails its check: node at 5261554350000 V outside the rails 0..0.63 V / with abstol=1e-15 reltol=1e-3 gmin=1e-18: decks/stack_op.sp (pmos_lvt SS stack [on,off,off] Vdd=0.63 V, card /opt/pdk/asap7/models/ngspice/7nm_SS.pm) at -40 °C: operating point fails its check: node at -4655185170 V outside the rails 0..0.63 V / with abstol=1e-14 reltol=1e-4 gmin=1e-15: decks/stack_op.sp (pmos_lvt SS stack [on,off,off] Vdd=0.63 V, card /opt/pdk/asap7/models/ngspice/7nm_SS.pm) at 100 °C: operating point fails its check: node at 5261554350000 V outside the rails 0..0.63 V / with abstol=1e-13 reltol=1e-4 gmin=1e-15: decks/stack_op.sp (pmos_lvt SS stack [on,off,off] Vdd=0.63 V, card /opt/pdk/asap7/models/ngspice/7nm_SS.pm) at 100 °C: operating point fails its check: node at 5261554350000 V outside the rails 0..0.63 V
- pmos_lvt SS stack [off,on,off] Vdd=0.63 V: no operating point converged: / with abstol=1e-15 reltol=1e-4 gmin=1e-18: decks/stack_op.sp (pmos_lvt SS stack [off,on,off] Vdd=0.63 V, card /opt/pdk/asap7/models/ngspice/7nm_SS.pm) at 75 °C: operating point fails its check: node at 221090.236 V outside the rails 0..0.63 V / with abstol=1e-15 reltol=1e-3 gmin=1e-18: decks/stack_op.sp (pmos_lvt SS stack [off,on,off] Vdd=0.63 V, card /opt/pdk/asap7/models/ngspice/7nm_SS.pm) at 75 °C: operating point fails its check: node at 221090.236 V outside the rails 0..0.63 V / with abstol=1e-14 reltol=1e-4 gmin=1e-15: decks/stack_op.sp (pmos_lvt SS stack [off,on,off] Vdd=0.63 V, card /opt/pdk/asap7/models/ngspice/7nm_SS.pm) at 75 °C: operating point fails its check: node at 221090.236 V outside the rails 0..0.63 V / with abstol=1e-13 reltol=1e-4 gmin=1e-15: decks/stack_op.sp (pmos_lvt SS stack [off,on,off] Vdd=0.63 V, card /opt/pdk/asap7/models/ngspice/7nm_SS.pm) at 75 °C: operating point fails its check: node at 221090.236 V outside the rails 0..0.63 V
- pmos_lvt SS stack [on,off,off,off] Vdd=0.63 V: no operating point converged: / with abstol=1e-15 reltol=1e-4 gmin=1e-18: decks/stack_op.sp (pmos_lvt SS stack [on,off,off,off] Vdd=0.63 V, card /opt/pdk/asap7/models/ngspice/7nm_SS.pm) at 100 °C: operating point fails its check: supply current -6.0019e6 A read directly, 2.7488e11 A from the other terminals / with abstol=1e-15 reltol=1e-3 gmin=1e-18: decks/stack_op.sp (pmos_lvt SS stack [on,off,off,off] Vdd=0.63 V, card /opt/pdk/asap7/models/ngspice/7nm_SS.pm) at 100 °C: operating point fails its check: supply current -6.0019e6 A read directly, 2.7488e11 A from the other terminals / with abstol=1e-14 reltol=1e-4 gmin=1e-15: decks/stack_op.sp (pmos_lvt SS stack [on,off,off,off] Vdd=0.63 V, card /opt/pdk/asap7/models/ngspice/7nm_SS.pm) at 100 °C: operating point fails its check: supply current -6.0019e6 A read directly, 2.7488e11 A from the other terminals / with abstol=1e-13 reltol=1e-4 gmin=1e-15: decks/stack_op.sp (pmos_lvt SS stack [on,off,off,off] Vdd=0.63 V, card /opt/pdk/asap7/models/ngspice/7nm_SS.pm) at 100 °C: operating point fails its check: supply current -6.0019e6 A read directly, 2.7488e11 A from the other terminals
- pmos_lvt TT stack [off,off,off,off] Vdd=0.7 V: no operating point converged: / with abstol=1e-15 reltol=1e-4 gmin=1e-18: decks/stack_op.sp (pmos_lvt TT stack [off,off,off,off] Vdd=0.7 V, card /opt/pdk/asap7/models/ngspice/7nm_TT.pm) at 100 °C: operating point fails its check: node at 2764.64279 V outside the rails 0..0.7 V / with abstol=1e-15 reltol=1e-3 gmin=1e-18: decks/stack_op.sp (pmos_lvt TT stack [off,off,off,off] Vdd=0.7 V, card /opt/pdk/asap7/models/ngspice/7nm_TT.pm) at 100 °C: operating point fails its check: node at 2433.96307 V outside the rails 0..0.7 V / with abstol=1e-14 reltol=1e-4 gmin=1e-15: decks/stack_op.sp (pmos_lvt TT stack [off,off,off,off] Vdd=0.7 V, card /opt/pdk/asap7/models/ngspice/7nm_TT.pm) at 100 °C: operating point fails its check: node at 2764.64279 V outside the rails 0..0.7 V / with abstol=1e-13 reltol=1e-4 gmin=1e-15: decks/stack_op.sp (pmos_lvt TT stack [off,off,off,off] Vdd=0.7 V, card /opt/pdk/asap7/models/ngspice/7nm_TT.pm) at 100 °C: operating point fails its check: node at 2764.64279 V outside the rails 0..0.7 V
- pmos_lvt FF stack [off,on,off] Vdd=0.77 V: no operating point converged: / with abstol=1e-15 reltol=1e-4 gmin=1e-18: decks/stack_op.sp (pmos_lvt FF stack [off,on,off] Vdd=0.77 V, card /opt/pdk/asap7/models/ngspice/7nm_FF.pm) at 0 °C: operating point fails its check: supply current -2.0571e7 A read directly, 1.3482e-6 A from the other terminals / with abstol=1e-15 reltol=1e-3 gmin=1e-18: decks/stack_op.sp (pmos_lvt FF stack [off,on,off] Vdd=0.77 V, card /opt/pdk/asap7/models/ngspice/7nm_FF.pm) at 0 °C: operating point fails its check: supply current -2.0571e7 A read directly, 1.3482e-6 A from the other terminals / with abstol=1e-14 reltol=1e-4 gmin=1e-15: decks/stack_op.sp (pmos_lvt FF stack [off,on,off] Vdd=0.77 V, card /opt/pdk/asap7/models/ngspice/7nm_FF.pm) at 0 °C: operating point fails its check: supply current -2.0571e7 A read directly, 1.3482e-6 A from the other terminals / with abstol=1e-13 reltol=1e-4 gmin=1e-15: decks/stack_op.sp (pmos_lvt FF stack [off,on,off] Vdd=0.77 V, card /opt/pdk/asap7/models/ngspice/7nm_FF.pm) at 0 °C: operating point fails its check: supply current -2.0571e7 A read directly, 1.3482e-6 A from the other terminals
- pmos_slvt SS stack [off,off,off] Vdd=0.63 V: no operating point converged: / with abstol=1e-15 reltol=1e-4 gmin=1e-18: decks/stack_op.sp (pmos_slvt SS stack [off,off,off] Vdd=0.63 V, card /opt/pdk/asap7/models/ngspice/7nm_SS.pm) at 50 °C: operating point fails its check: supply current 8.5700e12 A read directly, 1.4931e14 A from the other terminals / with abstol=1e-15 reltol=1e-3 gmin=1e-18: decks/stack_op.sp (pmos_slvt SS stack [off,off,off] Vdd=0.63 V, card /opt/pdk/asap7/models/ngspice/7nm_SS.pm) at 50 °C: operating point fails its check: supply current 8.5700e12 A read directly, 1.4931e14 A from the other terminals / with abstol=1e-14 reltol=1e-4 gmin=1e-15: decks/stack_op.sp (pmos_slvt SS stack [off,off,off] Vdd=0.63 V, card /opt/pdk/asap7/models/ngspice/7nm_SS.pm) at 50 °C: operating point fails its check: supply current 7.2990e-9 A read directly, 1.4074e14 A from the other terminals / with abstol=1e-13 reltol=1e-4 gmin=1e-15: decks/stack_op.sp (pmos_slvt SS stack [off,off,off] Vdd=0.63 V, card /opt/pdk/asap7/models/ngspice/7nm_SS.pm) at 50 °C: operating point fails its check: supply current 8.5700e12 A read directly, 1.4931e14 A from the other terminals
- pmos_slvt TT stack [on,off,off] Vdd=0.7 V: no operating point converged: / with abstol=1e-15 reltol=1e-4 gmin=1e-18: decks/stack_op.sp (pmos_slvt TT stack [on,off,off] Vdd=0.7 V, card /opt/pdk/asap7/models/ngspice/7nm_TT.pm) at -40 °C: operating point fails its check: node at 16611224200000 V outside the rails 0..0.7 V / with abstol=1e-15 reltol=1e-3 gmin=1e-18: decks/stack_op.sp (pmos_slvt TT stack [on,off,off] Vdd=0.7 V, card /opt/pdk/asap7/models/ngspice/7nm_TT.pm) at -40 °C: operating point fails its check: node at 16611224200000 V outside the rails 0..0.7 V / with abstol=1e-14 reltol=1e-4 gmin=1e-15: decks/stack_op.sp (pmos_slvt TT stack [on,off,off] Vdd=0.7 V, card /opt/pdk/asap7/models/ngspice/7nm_TT.pm) at -40 °C: operating point fails its check: node at 16611224200000 V outside the rails 0..0.7 V / with abstol=1e-13 reltol=1e-4 gmin=1e-15: decks/stack_op.sp (pmos_slvt TT stack [on,off,off] Vdd=0.7 V, card /opt/pdk/asap7/models/ngspice/7nm_TT.pm) at -40 °C: operating point fails its check: node at 16611224200000 V outside the rails 0..0.7 V
- pmos_slvt FF stack [on,off,off] Vdd=0.77 V: no operating point converged: / with abstol=1e-15 reltol=1e-4 gmin=1e-18: decks/stack_op.sp (pmos_slvt FF stack [on,off,off] Vdd=0.77 V, card /opt/pdk/asap7/models/ngspice/7nm_FF.pm) at -40 °C: operating point fails its check: node at 119057156000000 V outside the rails 0..0.77 V / with abstol=1e-15 reltol=1e-3 gmin=1e-18: decks/stack_op.sp (pmos_slvt FF stack [on,off,off] Vdd=0.77 V, card /opt/pdk/asap7/models/ngspice/7nm_FF.pm) at -40 °C: operating point fails its check: node at 119057156000000 V outside the rails 0..0.77 V / with abstol=1e-14 reltol=1e-4 gmin=1e-15: decks/stack_op.sp (pmos_slvt FF stack [on,off,off] Vdd=0.77 V, card /opt/pdk/asap7/models/ngspice/7nm_FF.pm) at -40 °C: operating point fails its check: node at 119057156000000 V outside the rails 0..0.77 V / with abstol=1e-13 reltol=1e-4 gmin=1e-15: decks/stack_op.sp (pmos_slvt FF stack [on,off,off] Vdd=0.77 V, card /opt/pdk/asap7/models/ngspice/7nm_FF.pm) at -40 °C: operating point fails its check: node at 119057156000000 V outside the rails 0..0.77 V
- pmos_slvt FF stack [off,on,off] Vdd=0.77 V: no operating point converged: / with abstol=1e-15 reltol=1e-4 gmin=1e-18: decks/stack_op.sp (pmos_slvt FF stack [off,on,off] Vdd=0.77 V, card /opt/pdk/asap7/models/ngspice/7nm_FF.pm) at 150 °C: operating point fails its check: supply current 3.5711e-7 A read directly, -3.6029e16 A from the other terminals / with abstol=1e-15 reltol=1e-3 gmin=1e-18: decks/stack_op.sp (pmos_slvt FF stack [off,on,off] Vdd=0.77 V, card /opt/pdk/asap7/models/ngspice/7nm_FF.pm) at 150 °C: operating point fails its check: supply current 3.5711e-7 A read directly, -3.6029e16 A from the other terminals / with abstol=1e-14 reltol=1e-4 gmin=1e-15: decks/stack_op.sp (pmos_slvt FF stack [off,on,off] Vdd=0.77 V, card /opt/pdk/asap7/models/ngspice/7nm_FF.pm) at 150 °C: operating point fails its check: supply current 3.5711e-7 A read directly, -3.6029e16 A from the other terminals / with abstol=1e-13 reltol=1e-4 gmin=1e-15: decks/stack_op.sp (pmos_slvt FF stack [off,on,off] Vdd=0.77 V, card /opt/pdk/asap7/models/ngspice/7nm_FF.pm) at 150 °C: operating point fails its check: supply current 3.5711e-7 A read directly, -3.6029e16 A from the other terminals
- pmos_slvt FF stack [on,off,off,off] Vdd=0.77 V: no operating point converged: / with abstol=1e-15 reltol=1e-4 gmin=1e-18: decks/stack_op.sp (pmos_slvt FF stack [on,off,off,off] Vdd=0.77 V, card /opt/pdk/asap7/models/ngspice/7nm_FF.pm) at 50 °C: operating point fails its check: node at 3255.04967 V outside the rails 0..0.77 V / with abstol=1e-15 reltol=1e-3 gmin=1e-18: decks/stack_op.sp (pmos_slvt FF stack [on,off,off,off] Vdd=0.77 V, card /opt/pdk/asap7/models/ngspice/7nm_FF.pm) at 50 °C: operating point fails its check: node at 3255.04967 V outside the rails 0..0.77 V / with abstol=1e-14 reltol=1e-4 gmin=1e-15: decks/stack_op.sp (pmos_slvt FF stack [on,off,off,off] Vdd=0.77 V, card /opt/pdk/asap7/models/ngspice/7nm_FF.pm) at 50 °C: operating point fails its check: node at 3255.04967 V outside the rails 0..0.77 V / with abstol=1e-13 reltol=1e-4 gmin=1e-15: decks/stack_op.sp (pmos_slvt FF stack [on,off,off,off] Vdd=0.77 V, card /opt/pdk/asap7/models/ngspice/7nm_FF.pm) at 50 °C: operating point fails its check: node at 3255.04967 V outside the rails 0..0.77 V
- pmos_slvt FF stack [off,on,off,off] Vdd=0.77 V: no operating point converged: / with abstol=1e-15 reltol=1e-4 gmin=1e-18: decks/stack_op.sp (pmos_slvt FF stack [off,on,off,off] Vdd=0.77 V, card /opt/pdk/asap7/models/ngspice/7nm_FF.pm) at 75 °C: operating point fails its check: supply current 2.5711e-8 A read directly, 5.8578e6 A from the other terminals / with abstol=1e-15 reltol=1e-3 gmin=1e-18: decks/stack_op.sp (pmos_slvt FF stack [off,on,off,off] Vdd=0.77 V, card /opt/pdk/asap7/models/ngspice/7nm_FF.pm) at 75 °C: operating point fails its check: supply current 2.5711e-8 A read directly, 5.8578e6 A from the other terminals / with abstol=1e-14 reltol=1e-4 gmin=1e-15: decks/stack_op.sp (pmos_slvt FF stack [off,on,off,off] Vdd=0.77 V, card /opt/pdk/asap7/models/ngspice/7nm_FF.pm) at 75 °C: operating point fails its check: supply current 2.5711e-8 A read directly, 5.8578e6 A from the other terminals / with abstol=1e-13 reltol=1e-4 gmin=1e-15: decks/stack_op.sp (pmos_slvt FF stack [off,on,off,off] Vdd=0.77 V, card /opt/pdk/asap7/models/ngspice/7nm_FF.pm) at 75 °C: operating point fails its check: supply current 2.5711e-8 A read directly, 5.8578e6 A from the other terminals

## Reading (by hand, from the run above: `make stacks`, 9 flavour × corner sweeps, 257 ngspice processes, 257 s on 8 cores)

- **nmos stacks** meet the 5 % bound at both held-out temperatures in every flavour and corner
  (worst +4.6 %, R 4-stack); medians 0.2-1.5 %.
- **pmos stacks miss it** at depth 3-4: R worst −14.5 % (FF [off,off,off,on] at 0 C, where the
  gate current is 11 % of the supply current and is only tabulated at Vsb = 0), SL worst +8.4 %
  (all-off 4-stacks at 125 C, nodes at 12/30/68 mV). A suspect, not yet tested: at Vsb > 0 the sweep
  has only a thinned Vds grid, so the body effect of the upper devices is fitted on few points.
  Not fixed this session.
- **Fitted temperatures, −40 C**: the worst "+4665 %" points are pmos stacks whose total current is
  0.05 pA, where the ngspice reference itself is at its floor (the op converged only with abstol
  10-100 fA on the settings ladder of `stack::ngspice`). These points are not evidence either way.
- **Failed stacks (25 of 198)**: 20 have no valid ngspice operating point under any setting of the
  ladder (19 pmos; the op "converges" to nodes at 1e5 V or fails); 5 are pmos [off,on,...] at
  −40 C where the project's solver does not converge. Both are listed above and get no value.
- **Lecture model**: as the FinFET probe in shared/notes predicted, it overestimates off stacks by
  +75 % (2-stack) to +270 % (4-stack) at 125 C, because ASAP7's η is 0.02-0.03 and the internal
  nodes sit within 1-2 VT of the rail, where the drain term it drops decides the current; at 0 C it
  underestimates nmos stacks by ~80 % because it is fitted to Id, which at low temperature is mostly
  junction/GIDL current that does not scale like the channel.
