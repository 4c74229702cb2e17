# Stack model against ngspice

Written by `jleak prove-stacks` from the project's own ngspice runs.

Series stacks of 2, 3 and 4 devices (nfin = 1, l = 20 nm), nmos and pmos, all gates off and one gate on (bottom, top, middle), solved by the project's general stack solver (`stack::solver`) with the fitted models, against ngspice operating points of the same stacks with the kit's BSIM-CMG devices. The reference is the supply current drawn from the drain rail (channel + junction/GIDL + gate).

- Models fitted at [-40.0, 25.0, 50.0, 75.0, 100.0, 150.0] C only; **held-out temperatures [0.0, 125.0] C** (never seen by any fit) carry the bound.
- **Drain-term + components** (issue 9): drain-term channel model, junction/GIDL and gate tables. Bound: worst |error| ≤ 5 % at held-out temperatures.
- **Lecture model** (issue 2): the lecture-69 equation fitted to Id, channel only; reported unchanged, no bound.

Selection: flavours [R, L, SL], corners [SS, TT, FF], temperatures [-40.0, 0.0, 25.0, 50.0, 75.0, 100.0, 125.0, 150.0] C; 19 ngspice processes this run, 786 cache hits, 419 s.
## Summary at held-out temperatures (396 stack operating points)

| model | median abs error | worst error |
|---|---|---|
| drain-term + components | 0.88 % | +4.3 % |
| lecture | 68.7 % | +278.4 % |

At the fitted temperatures (1188 points): drain-term + components median 0.86 %, worst -117.6 %; lecture median 64.4 %, worst +830.0 %.

![error histogram](stack-model.svg)

### Histogram, drain-term + components, held-out temperatures

```
     < -50 % |    0 
-50 .. -20 % |    0 
-20 .. -10 % |    0 
 -10 .. -5 % |    0 
  -5 .. -2 % |   12 ##
   -2 .. 2 % |  352 ##################################################
    2 .. 5 % |   32 #####
   5 .. 10 % |    0 
  10 .. 20 % |    0 
  20 .. 50 % |    0 
      ≥ 50 % |    0 
```

### Histogram, lecture model, held-out temperatures

```
     < -50 % |   27 ######
-50 .. -20 % |    0 
-20 .. -10 % |    3 #
 -10 .. -5 % |    3 #
  -5 .. -2 % |    4 #
   -2 .. 2 % |   34 ########
    2 .. 5 % |   22 #####
   5 .. 10 % |    9 ##
  10 .. 20 % |    7 ##
  20 .. 50 % |   52 ############
      ≥ 50 % |  235 ##################################################
```

## Median and worst error per flavour, type and depth (held-out temperatures)

| flavour | type | depth | cases | drain-term+components median | worst | lecture median | worst |
|---|---|---|---|---|---|---|---|
| R | n | 2 | 18 | 1.20 % | +2.7 % | 10.1 % | -83.3 % |
| R | n | 3 | 24 | 0.24 % | -0.8 % | 80.6 % | +180.6 % |
| R | n | 4 | 24 | 0.49 % | -0.9 % | 126.6 % | +278.4 % |
| R | p | 2 | 18 | 0.89 % | +1.2 % | 3.9 % | +54.4 % |
| R | p | 3 | 24 | 0.97 % | -2.0 % | 47.8 % | +143.4 % |
| R | p | 4 | 24 | 1.84 % | -2.8 % | 135.7 % | +234.1 % |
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
| SL n-type FF [on,off] | 0 | 8.900e-10 | 9.279e-10 | +4.3 % | nodes [0.0] mV (VT = 23.5 mV); bulk 1 %, gate -0 % of the supply current |
| SL n-type TT [on,off] | 0 | 5.242e-10 | 5.451e-10 | +4.0 % | nodes [0.0] mV (VT = 23.5 mV); bulk 1 %, gate -0 % of the supply current |
| SL n-type SS [on,off] | 0 | 2.809e-10 | 2.918e-10 | +3.9 % | nodes [0.0] mV (VT = 23.5 mV); bulk 1 %, gate -0 % of the supply current |
| SL n-type FF [off,on] | 0 | 8.708e-10 | 9.035e-10 | +3.8 % | nodes [744.2] mV (VT = 23.5 mV); bulk 1 %, gate 0 % of the supply current |
| SL n-type TT [off,on] | 0 | 5.138e-10 | 5.319e-10 | +3.5 % | nodes [675.6] mV (VT = 23.5 mV); bulk 1 %, gate 0 % of the supply current |
| SL n-type SS [off,on] | 0 | 2.758e-10 | 2.853e-10 | +3.5 % | nodes [606.9] mV (VT = 23.5 mV); bulk 1 %, gate 0 % of the supply current |
| L n-type FF [on,off] | 0 | 8.031e-11 | 8.309e-11 | +3.5 % | nodes [0.0] mV (VT = 23.5 mV); bulk 13 %, gate -1 % of the supply current |
| L n-type TT [on,off] | 0 | 4.648e-11 | 4.800e-11 | +3.3 % | nodes [0.0] mV (VT = 23.5 mV); bulk 12 %, gate -1 % of the supply current |
| L n-type SS [on,off] | 0 | 2.469e-11 | 2.546e-11 | +3.1 % | nodes [0.0] mV (VT = 23.5 mV); bulk 12 %, gate -1 % of the supply current |
| SL n-type FF [on,off] | 125 | 3.229e-8 | 3.327e-8 | +3.1 % | nodes [0.1] mV (VT = 34.3 mV); bulk 0 %, gate -0 % of the supply current |

## Worst cases, lecture model (held-out temperatures)

| case | T (C) | ngspice (A) | model (A) | error | what ngspice shows |
|---|---|---|---|---|---|
| R n-type SS [off,off,off,off] | 125 | 6.194e-11 | 2.344e-10 | +278.4 % | nodes [11.1, 27.3, 58.6] mV (VT = 34.3 mV); bulk 6 %, gate 1 % of the supply current |
| R n-type TT [off,off,off,off] | 125 | 1.005e-10 | 3.717e-10 | +269.8 % | nodes [11.2, 27.9, 60.6] mV (VT = 34.3 mV); bulk 6 %, gate 1 % of the supply current |
| SL n-type SS [off,off,off,off] | 125 | 2.455e-9 | 9.005e-9 | +266.8 % | nodes [11.1, 27.2, 58.0] mV (VT = 34.3 mV); bulk 0 %, gate 0 % of the supply current |
| SL n-type TT [off,off,off,off] | 125 | 3.893e-9 | 1.427e-8 | +266.5 % | nodes [11.2, 27.8, 59.9] mV (VT = 34.3 mV); bulk 0 %, gate 0 % of the supply current |
| SL n-type FF [off,off,off,off] | 125 | 5.599e-9 | 2.052e-8 | +266.5 % | nodes [11.4, 28.3, 61.8] mV (VT = 34.3 mV); bulk 0 %, gate 0 % of the supply current |
| R n-type FF [off,off,off,off] | 125 | 1.491e-10 | 5.407e-10 | +262.7 % | nodes [11.4, 28.4, 62.5] mV (VT = 34.3 mV); bulk 8 %, gate 1 % of the supply current |
| L n-type SS [off,off,off,off] | 125 | 4.164e-10 | 1.504e-9 | +261.1 % | nodes [11.1, 27.3, 58.3] mV (VT = 34.3 mV); bulk 1 %, gate 0 % of the supply current |
| L n-type TT [off,off,off,off] | 125 | 6.655e-10 | 2.389e-9 | +259.0 % | nodes [11.2, 27.8, 60.3] mV (VT = 34.3 mV); bulk 1 %, gate 0 % of the supply current |
| L n-type FF [off,off,off,off] | 125 | 9.649e-10 | 3.445e-9 | +257.0 % | nodes [11.4, 28.3, 62.2] mV (VT = 34.3 mV); bulk 1 %, gate 0 % of the supply current |
| SL p-type SS [off,off,off,off] | 125 | 6.078e-9 | 2.156e-8 | +254.7 % | nodes [11.4, 28.1, 60.2] mV (VT = 34.3 mV); bulk 0 %, gate 0 % of the supply current |

## Stacks that failed (0)

ngspice gave no valid operating point, or the model solver did not converge. These stacks get no value and are left out of every statistic above; each line is the error as reported.

## Reading (by hand, this session: the last outlier and the failures of issue 9)

**Bound at held-out temperatures:** 396 of 396 points (every stack of the selection; none failed), drain-term +
components worst **+4.3 %** (SL n FF [on,off] at 0 C), median 0.88 %. Worst per type and flavour (depth 2 / 3 / 4):
R n +2.7 / −0.8 / −0.9 %, R p +1.2 / −2.0 / −2.8 %, L n +3.5 / −0.8 / −0.9 %, L p +1.8 / −1.7 / −2.0 %,
SL n +4.3 / −0.8 / −0.9 %, SL p +2.9 / −2.0 / −2.1 %. The lecture model is unchanged (same fits); against the
corrected and the 14 added references its errors are median 68.7 %, worst +278.4 % (R n SS [off,off,off,off] at
125 C, one of the added points).

**(a) R p SS [off,off,off,on] at 0 C, −15.7 %: the reference was wrong.** Its op never converged by Newton (nor
seeded with its own solution, nor with KLU); ngspice reached it through its *transient op* (a 10 µs transient whose
last point is taken as the operating point). Its node voltages are right (11.73 / 36.35 / 621.52 mV, the same to
0.1 mV in every run), but its gate currents are not DC: −4.9e-14 and −4.4e-14 A on devices 2 and 3, +2.2e-14 and
+2.7e-14 A with vntol = 1 nV, −6.0e-14 and −5.5e-14 A with reltol 1e-6, +3.3e-14 / +4.1e-14 A with a 100 µs
transient op: the displacement current of node x3 still jittering by ~0.1 mV from step to step, through the gate
capacitances of the two devices on it. Single-device operating points with all four terminals driven at those node
voltages give −7.7e-15 A (device 2) and +3.2e-16 A (device 3), the model −7.9e-15 and +3.4e-16 A. Fix: a stack op
whose log shows ngspice's transient op is taken one temperature at a time, and its currents come from a settled hold
(decks/stack_tran.sp: the same circuit held at DC for 2 µs, 200 µs or 20 ms until the channel current changes by
< 0.5 % between the quarters of the last half; every current and node time-averaged by `meas AVG` over the last half,
where a displacement current averages to C·ΔV/T). This case now reads 5.107e-13 A (gates −6.8e-15 and +8.0e-16 A),
model −1.4 %. 11 held-out points now come from settled holds, all within −2.1..+0.2 %; the others are Newton ops.
The "abstol 10 fA" of the previous reading was a symptom, not the cause: every 0 C point now converges at 1 fA.

**(b) The 7 failures.**
- *nmos_rvt SS [off,off,off,off] at 25 C (ngspice):* every setting with ngspice's sparse solver ends in "timestep
  too small" on a gate branch in the transient op (also single devices with all terminals driven need the transient
  op at this temperature). With `klu` (now the third rung of the ladder) the op converges; its settled hold at 1 fA
  abstol fails the same way, at 1 pA abstol with KLU it runs and agrees with the op to 0.05 % (nodes 8.43 / 20.97 /
  46.01 mV). Model −0.04 % (25 C is a fitted temperature).
- *pmos_rvt [off,on,off] and [off,on,off,off] at −40 C, SS/TT/FF (model solver):* the solver relaxed one node at a
  time; the on device ties its two nodes, so each stayed pinned to the other near 0 V, and Newton could not move
  them. Nodes joined by conducting devices are now relaxed as one (bisection of their summed KCL), and a node's
  convergence test includes its rounding floor (its conductance × 8 ulps of the rail: 1e-4 S across 4e-10 V left
  2.7e-21 A, 3e-7 of the 9e-15 A meeting at that node). All six converge, at mid-rail nodes like ngspice's. Their
  errors are large (−118 .. +17 %) because the references are not DC either: only abstol 10 fA, gmin 1e-15 S
  converges, the mid-rail node is held by ~1e-13 S (its currents change only through DIBL), and in a 50 ms hold at
  that setting it wanders ±20 mV from step to step; the supply current is a few fA, the small difference of the on
  device's 1e-13 A gate current and the bottom device's channel. These are at −40 C, a fitted temperature, outside
  the bound.
- **Failed stacks: 7 → 0.**

**Fitted temperatures, −40 C:** 13 of 198 points beyond 5 % (same count as before), all R pmos stacks of 5–85 fA:
the six above and [on,off,off,off] SS/FF (−42, −31 %), [off,off,on] SS (+9 %), [off,off,off] SS/TT (−8, +6 %),
[off,off,off,on] SS/TT (+5, −6 %). Most of these come from settled holds at 1 fA abstol and are a few abstol from
their ops; not evidence either way. 25 C: 0 of 198 beyond 5 % (worst +3.9 %).

**Test time added:** `cargo test` on an empty cache, 2 threads: the two stack-op tests in src/stack/ngspice.rs 12 s,
the solver test 0.01 s; the components test in tests/components_split.rs adds 54 s (see
reports/leakage-components.md). tests/stack_sample.rs now holds the 5 % bound at both held-out temperatures and no
failures (it held 125 C only, ≤ 2 failures).

## Reading (by hand, previous session)

*Superseded where the section above says so: the −15.7 % case was the reference's error, and the 7 failed stacks now
converge. Kept for the measured causes of the pmos model changes.*

(From its run: `make stacks`, 9 flavour × corner sweeps with Vgs from −0.1 V.)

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
