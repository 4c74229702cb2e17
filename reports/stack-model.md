# Stack model against ngspice

Written by `jleak prove-stacks` from the project's own ngspice runs.

Series stacks of 2, 3 and 4 devices (nfin = 1, l = 20 nm), nmos and pmos, all gates off and one gate on (bottom, top, middle), solved by the project's general stack solver (`stack::solver`) with the fitted models, against ngspice operating points of the same stacks with the kit's BSIM-CMG devices. The reference is the supply current drawn from the drain rail (channel + junction/GIDL + gate).

- Models fitted at [-40.0, 25.0, 50.0, 75.0, 100.0, 150.0] C only; **held-out temperatures [0.0, 125.0] C** (never seen by any fit) carry the bound.
- **Drain-term + components** (issue 9): drain-term channel model, junction/GIDL and gate tables. Bound: worst |error| ≤ 5 % at held-out temperatures.
- **Lecture model** (issue 2): the lecture-69 equation fitted to Id, channel only; reported unchanged, no bound.

Selection: flavours [R, L, SL], corners [SS, TT, FF], temperatures [-40.0, 0.0, 25.0, 50.0, 75.0, 100.0, 125.0, 150.0] C; 507 ngspice processes this run, 181 cache hits, 610 s.
## Summary at held-out temperatures (382 stack operating points)

| model | median abs error | worst error |
|---|---|---|
| drain-term + components | 0.87 % | -15.7 % |
| lecture | 68.3 % | +269.8 % |

At the fitted temperatures (1146 points): drain-term + components median 0.85 %, worst -75.0 %; lecture median 63.8 %, worst +269.1 %.

![error histogram](stack-model.svg)

### Histogram, drain-term + components, held-out temperatures

```
     < -50 % |    0 
-50 .. -20 % |    0 
-20 .. -10 % |    1 #
 -10 .. -5 % |    0 
  -5 .. -2 % |    9 ##
   -2 .. 2 % |  340 ##################################################
    2 .. 5 % |   32 #####
   5 .. 10 % |    0 
  10 .. 20 % |    0 
  20 .. 50 % |    0 
      ≥ 50 % |    0 
```

### Histogram, lecture model, held-out temperatures

```
     < -50 % |   26 ######
-50 .. -20 % |    0 
-20 .. -10 % |    3 #
 -10 .. -5 % |    3 #
  -5 .. -2 % |    4 #
   -2 .. 2 % |   34 ########
    2 .. 5 % |   22 #####
   5 .. 10 % |    9 ##
  10 .. 20 % |    7 ##
  20 .. 50 % |   49 ###########
      ≥ 50 % |  225 ##################################################
```

## Median and worst error per flavour, type and depth (held-out temperatures)

| flavour | type | depth | cases | drain-term+components median | worst | lecture median | worst |
|---|---|---|---|---|---|---|---|
| R | n | 2 | 18 | 1.20 % | +2.7 % | 10.1 % | -83.3 % |
| R | n | 3 | 24 | 0.24 % | -0.8 % | 80.6 % | +180.6 % |
| R | n | 4 | 22 | 0.69 % | -3.7 % | 126.6 % | +269.8 % |
| R | p | 2 | 18 | 0.89 % | +1.2 % | 3.9 % | +54.4 % |
| R | p | 3 | 18 | 0.98 % | -2.6 % | 47.8 % | +143.4 % |
| R | p | 4 | 18 | 1.84 % | -15.7 % | 135.6 % | +234.1 % |
| L | n | 2 | 18 | 2.05 % | +3.5 % | 3.5 % | +67.7 % |
| L | n | 3 | 24 | 0.37 % | -0.8 % | 62.0 % | +164.1 % |
| L | n | 4 | 24 | 0.41 % | -0.9 % | 127.6 % | +261.1 % |
| L | p | 2 | 18 | 1.09 % | +1.8 % | 4.0 % | +57.0 % |
| L | p | 3 | 24 | 1.06 % | -1.7 % | 47.6 % | +147.8 % |
| L | p | 4 | 24 | 1.66 % | -2.0 % | 136.9 % | +240.1 % |
| SL | n | 2 | 18 | 2.14 % | +4.3 % | 2.0 % | +70.4 % |
| SL | n | 3 | 24 | 0.46 % | -0.8 % | 67.5 % | +168.1 % |
| SL | n | 4 | 24 | 0.47 % | -0.9 % | 166.5 % | +266.8 % |
| SL | p | 2 | 18 | 1.89 % | +2.9 % | 4.6 % | +64.2 % |
| SL | p | 3 | 24 | 1.06 % | -2.0 % | 55.6 % | +158.6 % |
| SL | p | 4 | 24 | 1.59 % | -2.1 % | 149.6 % | +254.7 % |

## Worst cases, drain-term + components (held-out temperatures)

| case | T (C) | ngspice (A) | model (A) | error | what ngspice shows |
|---|---|---|---|---|---|
| R p-type SS [off,off,off,on] | 0 | 5.973e-13 | 5.034e-13 | -15.7 % | nodes [11.7, 36.4, 621.5] mV (VT = 23.5 mV); bulk -0 %, gate 16 % of the supply current |
| SL n-type FF [on,off] | 0 | 8.900e-10 | 9.279e-10 | +4.3 % | nodes [0.0] mV (VT = 23.5 mV); bulk 1 %, gate -0 % of the supply current |
| SL n-type TT [on,off] | 0 | 5.242e-10 | 5.451e-10 | +4.0 % | nodes [0.0] mV (VT = 23.5 mV); bulk 1 %, gate -0 % of the supply current |
| SL n-type SS [on,off] | 0 | 2.809e-10 | 2.918e-10 | +3.9 % | nodes [0.0] mV (VT = 23.5 mV); bulk 1 %, gate -0 % of the supply current |
| SL n-type FF [off,on] | 0 | 8.708e-10 | 9.035e-10 | +3.8 % | nodes [744.2] mV (VT = 23.5 mV); bulk 1 %, gate 0 % of the supply current |
| R n-type SS [off,off,off,on] | 0 | 3.207e-12 | 3.090e-12 | -3.7 % | nodes [11.5, 34.4, 591.6] mV (VT = 23.5 mV); bulk 82 %, gate 9 % of the supply current |
| SL n-type TT [off,on] | 0 | 5.138e-10 | 5.319e-10 | +3.5 % | nodes [675.6] mV (VT = 23.5 mV); bulk 1 %, gate 0 % of the supply current |
| SL n-type SS [off,on] | 0 | 2.758e-10 | 2.853e-10 | +3.5 % | nodes [606.9] mV (VT = 23.5 mV); bulk 1 %, gate 0 % of the supply current |
| L n-type FF [on,off] | 0 | 8.031e-11 | 8.309e-11 | +3.5 % | nodes [0.0] mV (VT = 23.5 mV); bulk 13 %, gate -1 % of the supply current |
| L n-type TT [on,off] | 0 | 4.648e-11 | 4.800e-11 | +3.3 % | nodes [0.0] mV (VT = 23.5 mV); bulk 12 %, gate -1 % of the supply current |

## Worst cases, lecture model (held-out temperatures)

| case | T (C) | ngspice (A) | model (A) | error | what ngspice shows |
|---|---|---|---|---|---|
| R n-type TT [off,off,off,off] | 125 | 1.005e-10 | 3.717e-10 | +269.8 % | nodes [11.2, 27.9, 60.6] mV (VT = 34.3 mV); bulk 6 %, gate 1 % of the supply current |
| SL n-type SS [off,off,off,off] | 125 | 2.455e-9 | 9.005e-9 | +266.8 % | nodes [11.1, 27.2, 58.0] mV (VT = 34.3 mV); bulk 0 %, gate 0 % of the supply current |
| SL n-type TT [off,off,off,off] | 125 | 3.893e-9 | 1.427e-8 | +266.5 % | nodes [11.2, 27.8, 59.9] mV (VT = 34.3 mV); bulk 0 %, gate 0 % of the supply current |
| SL n-type FF [off,off,off,off] | 125 | 5.599e-9 | 2.052e-8 | +266.5 % | nodes [11.4, 28.3, 61.8] mV (VT = 34.3 mV); bulk 0 %, gate 0 % of the supply current |
| R n-type FF [off,off,off,off] | 125 | 1.491e-10 | 5.407e-10 | +262.7 % | nodes [11.4, 28.4, 62.5] mV (VT = 34.3 mV); bulk 8 %, gate 1 % of the supply current |
| L n-type SS [off,off,off,off] | 125 | 4.164e-10 | 1.504e-9 | +261.1 % | nodes [11.1, 27.3, 58.3] mV (VT = 34.3 mV); bulk 1 %, gate 0 % of the supply current |
| L n-type TT [off,off,off,off] | 125 | 6.655e-10 | 2.389e-9 | +259.0 % | nodes [11.2, 27.8, 60.3] mV (VT = 34.3 mV); bulk 1 %, gate 0 % of the supply current |
| L n-type FF [off,off,off,off] | 125 | 9.649e-10 | 3.445e-9 | +257.0 % | nodes [11.4, 28.3, 62.2] mV (VT = 34.3 mV); bulk 1 %, gate 0 % of the supply current |
| SL p-type SS [off,off,off,off] | 125 | 6.078e-9 | 2.156e-8 | +254.7 % | nodes [11.4, 28.1, 60.2] mV (VT = 34.3 mV); bulk 0 %, gate 0 % of the supply current |
| SL p-type TT [off,off,off,off] | 125 | 7.744e-9 | 2.702e-8 | +248.9 % | nodes [11.7, 29.0, 63.8] mV (VT = 34.3 mV); bulk 0 %, gate 0 % of the supply current |

## Stacks that failed (7)

ngspice gave no valid operating point, or the model solver did not converge. These stacks get no value and are left out of every statistic above; each line is the error as reported.

- nmos_rvt SS stack [off,off,off,off] Vdd=0.63 V: no operating point converged at [25.0] C: / with abstol=1e-15 reltol=1e-4 gmin=1e-18 at [-40.0, 0.0, 25.0, 50.0, 75.0, 100.0, 125.0, 150.0] C: ngspice failed on decks/stack_op.sp (nmos_rvt SS stack [off,off,off,off] Vdd=0.63 V, card /opt/pdk/asap7/models/ngspice/7nm_SS.pm): error messages in its output /   ngspice said: /     DC solution failed - /     Error: Transient op failed, timestep too small /     Error: The operating point could not be simulated successfully. /         Any of the following steps may fail.! /     doAnalyses: OP:  Timestep too small; trouble with node "vg3#branch" /     op simulation(s) aborted /     Error: no such vector i(VxD) /   run folder kept: /tmp/jleak-spice/run-22472-1-746710240 / with abstol=1e-15 reltol=1e-4 gmin=1e-18 at 25 C alone: ngspice failed on decks/stack_op.sp (nmos_rvt SS stack [off,off,off,off] Vdd=0.63 V, card /opt/pdk/asap7/models/ngspice/7nm_SS.pm): exit status exit status: 1 /   ngspice said: /     DC solution failed - /     Error: Transient op failed, timestep too small /     Error: The operating point could not be simulated successfully. /         Any of the following steps may fail.! /     doAnalyses: OP:  Timestep too small; trouble with node "vg3#branch" /     op simulation(s) aborted /     Error: no such vector i(VxD) /     Error: incomplete or empty netlist /            or no ".plot", ".print", or ".fourier" lines in batch mode; /   run folder kept: /tmp/jleak-spice/run-22472-7-566139646 / with abstol=1e-15 reltol=1e-4 gmin=1e-18, seeded at [25.0] C: ngspice failed on decks/stack_op.sp (nmos_rvt SS stack [off,off,off,off] Vdd=0.63 V, card /opt/pdk/asap7/models/ngspice/7nm_SS.pm): exit status exit status: 1 /   ngspice said: /     DC solution failed - /     Error: Transient op failed, timestep too small /     Error: The operating point could not be simulated successfully. /         Any of the following steps may fail.! /     doAnalyses: OP:  Timestep too small; trouble with node "vg3#branch" /     op simulation(s) aborted /     Error: no such vector i(VxD) /     Error: incomplete or empty netlist /            or no ".plot", ".print", or ".fourier" lines in batch mode; /   run folder kept: /tmp/jleak-spice/run-22472-22-856084666 / with abstol=1e-15 reltol=1e-3 gmin=1e-18 at [25.0] C: ngspice failed on decks/stack_op.sp (nmos_rvt SS stack [off,off,off,off] Vdd=0.63 V, card /opt/pdk/asap7/models/ngspice/7nm_SS.pm): exit status exit status: 1 /   ngspice said: /     DC solution failed - /     Error: Transient op failed, timestep too small /     Error: The operating point could not be simulated successfully. /         Any of the following steps may fail.! /     doAnalyses: OP:  Timestep too small; trouble with node "vg3#branch" /     op simulation(s) aborted /     Error: no such vector i(VxD) /     Error: incomplete or empty netlist /            or no ".plot", ".print", or ".fourier" lines in batch mode; /   run folder kept: /tmp/jleak-spice/run-22472-24-838594605 / with abstol=1e-15 reltol=1e-3 gmin=1e-18, seeded at [25.0] C: ngspice failed on decks/stack_op.sp (nmos_rvt SS stack [off,off,off,off] Vdd=0.63 V, card /opt/pdk/asap7/models/ngspice/7nm_SS.pm): exit status exit status: 1 /   ngspice said: /     DC solution failed - /     Error: Transient op failed, timestep too small /     Error: The operating point could not be simulated successfully. /         Any of the following steps may fail.! /     doAnalyses: OP:  Timestep too small; trouble with node "vg3#branch" /     op simulation(s) aborted /     Error: no such vector i(VxD) /     Error: incomplete or empty netlist /            or no ".plot", ".print", or ".fourier" lines in batch mode; /   run folder kept: /tmp/jleak-spice/run-22472-29-90213194 / with abstol=1e-14 reltol=1e-4 gmin=1e-15 at [25.0] C: ngspice failed on decks/stack_op.sp (nmos_rvt SS stack [off,off,off,off] Vdd=0.63 V, card /opt/pdk/asap7/models/ngspice/7nm_SS.pm): no result within its time limit of 60 s; stopped /   last lines of ngspice's output: /     unrecognized parameter (version) - ignored /     unrecognized parameter (coremod) - ignored /     unrecognized parameter (capmod) - ignored /     unrecognized parameter (nseg) - ignored /      /     Note: Starting dynamic gmin stepping /     Warning: Dynamic gmin stepping failed /     Note: Starting true gmin stepping /     Warning: True gmin stepping failed /     Note: Starting source stepping /     Warning: source stepping failed /     Note: Transient op started /   run folder kept: /tmp/jleak-spice/run-22472-33-799395860 / with abstol=1e-14 reltol=1e-4 gmin=1e-15, seeded at [25.0] C: ngspice failed on decks/stack_op.sp (nmos_rvt SS stack [off,off,off,off] Vdd=0.63 V, card /opt/pdk/asap7/models/ngspice/7nm_SS.pm): no result within its time limit of 60 s; stopped /   last lines of ngspice's output: /     unrecognized parameter (version) - ignored /     unrecognized parameter (coremod) - ignored /     unrecognized parameter (capmod) - ignored /     unrecognized parameter (nseg) - ignored /      /     Note: Starting dynamic gmin stepping /     Warning: Dynamic gmin stepping failed /     Note: Starting true gmin stepping /     Warning: True gmin stepping failed /     Note: Starting source stepping /     Warning: source stepping failed /     Note: Transient op started /   run folder kept: /tmp/jleak-spice/run-22472-41-824979662 / with abstol=1e-13 reltol=1e-4 gmin=1e-15 at [25.0] C: ngspice failed on decks/stack_op.sp (nmos_rvt SS stack [off,off,off,off] Vdd=0.63 V, card /opt/pdk/asap7/models/ngspice/7nm_SS.pm): no result within its time limit of 60 s; stopped /   last lines of ngspice's output: /     unrecognized parameter (version) - ignored /     unrecognized parameter (coremod) - ignored /     unrecognized parameter (capmod) - ignored /     unrecognized parameter (nseg) - ignored /      /     Note: Starting dynamic gmin stepping /     Warning: Dynamic gmin stepping failed /     Note: Starting true gmin stepping /     Warning: True gmin stepping failed /     Note: Starting source stepping /     Warning: source stepping failed /     Note: Transient op started /   run folder kept: /tmp/jleak-spice/run-22472-42-859384477 / with abstol=1e-13 reltol=1e-4 gmin=1e-15, seeded at [25.0] C: ngspice failed on decks/stack_op.sp (nmos_rvt SS stack [off,off,off,off] Vdd=0.63 V, card /opt/pdk/asap7/models/ngspice/7nm_SS.pm): no result within its time limit of 60 s; stopped /   last lines of ngspice's output: /     unrecognized parameter (version) - ignored /     unrecognized parameter (coremod) - ignored /     unrecognized parameter (capmod) - ignored /     unrecognized parameter (nseg) - ignored /      /     Note: Starting dynamic gmin stepping /     Warning: Dynamic gmin stepping failed /     Note: Starting true gmin stepping /     Warning: True gmin stepping failed /     Note: Starting source stepping /     Warning: source stepping failed /     Note: Transient op started /   run folder kept: /tmp/jleak-spice/run-22472-43-883343928
- model solver: pmos_rvt SS stack [off,on,off] Vdd=0.63 V at -40 C: stack of 3 devices (gates [0.0, 0.63, 0.0], rails 0..0.63 V) did not converge: worst relative KCL error 1.000e0 after 2000 steps
- model solver: pmos_rvt SS stack [off,on,off,off] Vdd=0.63 V at -40 C: stack of 4 devices (gates [0.0, 0.63, 0.0, 0.0], rails 0..0.63 V) did not converge: worst relative KCL error 1.000e0 after 2000 steps
- model solver: pmos_rvt TT stack [off,on,off] Vdd=0.7 V at -40 C: stack of 3 devices (gates [0.0, 0.7, 0.0], rails 0..0.7 V) did not converge: worst relative KCL error 9.134e-1 after 2000 steps
- model solver: pmos_rvt TT stack [off,on,off,off] Vdd=0.7 V at -40 C: stack of 4 devices (gates [0.0, 0.7, 0.0, 0.0], rails 0..0.7 V) did not converge: worst relative KCL error 1.000e0 after 2000 steps
- model solver: pmos_rvt FF stack [off,on,off] Vdd=0.77 V at -40 C: stack of 3 devices (gates [0.0, 0.77, 0.0], rails 0..0.77 V) did not converge: worst relative KCL error 3.593e-1 after 2000 steps
- model solver: pmos_rvt FF stack [off,on,off,off] Vdd=0.77 V at -40 C: stack of 4 devices (gates [0.0, 0.77, 0.0, 0.0], rails 0..0.77 V) did not converge: worst relative KCL error 1.000e0 after 2000 steps

## Reading (by hand, from the run above: `make stacks`, 9 flavour × corner sweeps with Vgs from −0.1 V)

**Bound at held-out temperatures, drain-term + components, worst error per type and flavour (depth 2 / 3 / 4):**

| | before (previous session) | after |
|---|---|---|
| R n | −0.8 / −0.9 / +4.6 % | +2.7 / −0.8 / −3.7 % |
| R p | −3.4 / −6.1 / −14.5 % | +1.2 / −2.6 / −15.7 % (one case, below) |
| L n | −0.6 / +0.6 / +0.6 % | +3.5 / −0.8 / −0.9 % |
| L p | −3.0 / −4.9 / −5.9 % | +1.8 / −1.7 / −2.0 % |
| SL n | +2.6 / +3.3 / +3.6 % | +4.3 / −0.8 / −0.9 % |
| SL p | +5.6 / +7.4 / +8.4 % | +2.9 / −2.0 / −2.1 % |

381 of 382 held-out points are within ±4.3 %; median 0.87 % (was 0.95 %). The lecture model is unchanged
(its 144 fit rows in device-fit.md are identical; its window and points too); its errors against the same
references: median 68.3 %, worst +269.8 %.

**What was wrong with pmos, measured (`jleak stack` prints each device's model current at ngspice's nodes):**
- *Window.* SL pmos 4-stack at 150 C: at ngspice's nodes the model was +3.5 % on the bottom device
  (Vgs = 0) rising to +27 % on the top one (Vgs = −71 mV). The swing of SLVT pmos is not constant:
  81 mV/dec at Vgs = −0.1 V, 86 at 0, 112 at +0.1 V (125 C, ngspice). The old window 0..0.1 V fitted 93 mV/dec;
  off stack devices sit at −70..0 mV. Window now −0.1 ≤ Vgs ≤ 0.02 V.
- *DIBL is not linear at small Vds.* L pmos FF 4-stack at 25 C (a fitted temperature) was −6 %: the bottom
  device (Vds = 9 mV) came out −8 %, the top one −1 %. ngspice: log10(Is / (1 − e^(−Vds/VT))) is flat
  (slope −0.2..0.1 /V) up to Vds = 70 mV and has the full DIBL slope 0.63 /V from 0.15 V, so a linear DIBL
  fitted over all Vds puts small-Vds currents 8-13 % low. The drain-term model now takes Vds through
  f(V) = V − Vk(1 − e^(−V/Vk)) in its DIBL term, Vk fitted (device-fit.md, column "DIBL knee": 10-45 mV for
  nmos, 65-130 mV for pmos, rising with temperature). Still linear least squares at each Vk.
- *Gate-current floor.* With Vgs < 0 in the window, R pmos at −40 C has source currents that stop falling
  at 0.3-1.4 fA (gate tunnelling leaving through the source); fitting them broke the −40 C fit and, through
  the temperature law, 0 C (+16 % on 2-stacks in a trial). Points are kept only where the source current
  is at least 20 × half the gate current at Vds = 0 (same Vgs, Vsb); "points" in device-fit.md varies for that.
- *Reference precision.* A stack deck holds all temperatures; when −40 C needed a looser setting, all
  temperatures fell to it, and at abstol 10 fA the fA gate currents read 5e-14 A off (R FF [off,off,off,on]
  at 0 C: "gate 11 %" of 0.92 pA, 0.05 % at abstol 1 fA). Each temperature now goes down the ladder alone
  when the deck of all fails. The one case left, **R p SS [off,off,off,on] at 0 C (−15.7 %)**, converged only
  at abstol 10 fA even alone; its gate readings (−4.9e-14 and −4.4e-14 A on devices 2 and 3, 16 % of its
  0.6 pA) are at that tolerance, while its source (channel) current, read at 0 V, agrees with the model's
  bottom device at ngspice's nodes to −2.8 %. It stays in the statistics as −15.7 %: a reference this
  coarse is not evidence either way, and no better one was found.
- *Fitted temperatures, −40 C:* 13 of 192 points beyond 5 %, all R pmos 3-4 stacks of 40-100 fA (worst
  −75 %), within a few abstol of the ops; not evidence either way.

**639 vs 781 points (previous session's trial):** 781 = 11 Vgs values (0..0.1 V) × 71 (Vds, Vsb) points of the
lecture window at SS (Vds 0.2..0.63 V: 44 at Vsb = 0, 9 at each of three Vsb); 639 = 9 × 71, the 9 Vgs values
of a −0.08..0 V window. Nothing else changed.

**Failed stacks: 25 → 7.**
- 19 of the 20 ngspice failures are gone: pmos stacks (every potential negative in the deck) whose unseeded
  op "converged" to internal nodes at 1e3-1e5 V or stopped with "timestep too small" (pmos_rvt TT
  [on,off,off] at 100 C: supply 6.8e6 A unseeded; seeded, −2.1566e-10 A, equal to the mirrored circuit's
  −2.1567e-10 A). Each setting is now tried again with `.nodeset` guesses of the nodes. Left: nmos_rvt SS
  [off,off,off,off] at 25 C, all eight settings fail.
- 6 model-solver failures, pmos_rvt [off,on,off] and [off,on,off,off] at −40 C in every corner (was 5, same
  family): ngspice puts both nodes at mid-rail (0.37 V, TT) because the on device's gate current (0.12 pA)
  exceeds the off devices' channel leakage, and the drain rail *receives* current (supply −0.046 pA). The
  project's solver finds no balance there; why (which table or clamp) is not established.
