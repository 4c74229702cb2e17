# Independent validation of the written Liberty

`jleak validate LIB --corner SS --temp 150 [--flavour R] [--netlists CDL] [--extracted SP]`
plays every `leakage_power` value and every input pin capacitance of a written Liberty back in
ngspice, on the transistor netlists, with the validator's own decks, and compares.
`make validate` writes all 7 cells × 3 flavours at SS 150 C and validates each merged library.

## What the validator does

- **Reads the .lib with the project's Liberty reader only** (`jleak::liberty`). The units come from
  the file (`leakage_power_unit`, `capacitive_load_unit`); the header must name the corner's supply
  (`voltage_map VDD`) and the temperature asked for (`nom_temperature`), otherwise that is a library
  problem.
- **States from the library's own groups.** For each cell the catalogue entry is built from the
  given CDL and the *validated library's* pins and `ff`/`latch`/`statetable` groups (not the kit's),
  and `Behaviour` (src/cell/states.rs, reused) enumerates the reachable states with the switching
  sequence that sets each up. Each `when` on the primary power pin is matched to a state as a
  boolean function (`Expr::equivalent`). A `when` that names no reachable state, two groups on the
  same state, or a state without a group are library problems.
- **Leakage replay** (`decks/validate_leakage_tran.sp`, `decks/validate_leakage_op.sp`,
  src/validate/leakage.rs): the set-up transient, then an operating point seeded with the hold's
  end. Accepted only if every node at a logic level at the hold's end keeps it, the outputs are
  what the `when` says, and the currents balance (2 % or 1 pA). Found = VDD current × Vdd.
- **Pin capacitance re-measurement** (`decks/validate_pin_cap.sp`, src/validate/pin_cap.rs) on the
  kit's extracted netlist: rise (fall) = the largest charge per volt delivered (removed) on one edge
  over every combination of the other inputs at 0/Vdd; `capacitance` = mean of the two.
- **Tolerances:** 5 % per leakage value, 5 % per capacitance attribute (|found / expected − 1|).
  A value outside is reported as `OUT OF TOLERANCE <cell> leakage when <when>: expected …, found …,
  ratio …`.
- **Error classes:** values out of tolerance and library problems → exit 2; an ngspice run that
  fails, does not converge or does not hold the state is a `SimulatorFailure` (separate type,
  naming cell, state or pin, corner and deck) → exit 3; unreadable inputs → exit 1; all within
  tolerance → exit 0.

### How the replay differs from the writer

| | writer (src/cell/leakage.rs, pin_cap.rs) | validator (src/validate/) |
|---|---|---|
| circuit | every state of a cell as one instance in one circuit | one state per deck, one instance |
| rails | VDD at ngspice ground, VSS at −Vdd (plain as fallback) | plain: VSS at ground |
| transient start | operating point at the first inputs (power-up as fallback) | power-up from 0 V over 100 ps |
| sequence timing | 200 ps per input change, 10 ps edges | 500 ps per change, 20 ps edges |
| hold | 10 µs, last half written | 20 µs, last 2 µs written |
| output load | 1 fF | 2 fF |
| supply current | 0 V ammeter per instance | the VDD source's own branch current |
| op fallbacks | plain rails, per-state ops, transient-end sample | split rails (VSS at −Vdd/2, VDD at +Vdd/2), reltol 1e-4, then the hold's end (last 2 µs; halves within 0.5 %, outputs, KCL 2 % or 2 pA), marked `[sampled at the hold's end]` |
| pin cap charge | CCCS charge meter into 1 fF ‖ 100 MΩ, all pins in one deck | ngspice `.meas integ` of the source current, one deck per pin |
| pin cap edges | 10 ps ramps 500 ps apart, 2 ps max step, window to 480 ps after the edge | 20 ps ramps 1 ns apart, 0.5 ps max step, window to 950 ps |
| states source | kit Liberty groups | the validated library's groups |

Shared on purpose (the issue asks for reuse, and these are checked elsewhere): the
switching-sequence logic of `Behaviour`, the CDL/extracted readers and the ngspice subckt
rendering, the ngspice runner and cache (content-hashed: the validator's decks have their own
text, so they are never a hit of the writer's runs), the Newton settings the writer found to
converge (gmin 1e-18 S), the rest level of a pin (`pin_cap::rest_high`), klu and gear. A fault
in those would be repeated; a fault in the writer's deck set-up, its value bookkeeping, unit
handling or Liberty writing would not.

## Results

Libraries written afresh with `jleak liberty --cell all --flavour R,L,SL --corner SS --temp 150`
(and `--flavour R --corner FF --temp 125`) and validated with `RAYON_NUM_THREADS=2` (machine shared with four other sessions).

| flavour | corner | leakage values | worst leakage error | pin cap values | worst pin cap error | out of tolerance | simulator failures | library problems | time (leakage / pin cap) |
|---|---|---|---|---|---|---|---|---|---|
| R | SS 150 C | 92 | −0.009 % | 57 | +0.92 % | 0 | 0 | 0 | 26 s / 707 s |
| L | SS 150 C | 92 | −0.002 % | 57 | +0.48 % | 0 | 0 | 0 | 37 s / 604 s |
| SL | SS 150 C | 92 | +0.000 % | 57 | +0.60 % | 0 | 0 | 0 | 30 s / 574 s |
| R | FF 125 C (0.77 V) | 92 | −0.016 % | 57 | +0.55 % | 0 | 0 | 0 | 26 s / 798 s |
| R | FF −40 C (0.77 V), 6 cells, leakage only | 58 (6 at the hold's end) | −1.76 % | – | – | 0 | 2 | 0 | 681 s / – |

Per cell kind (worst |error| over R, L, SL at SS 150 C; leakage / pin capacitance):

| cell | kind | states | leakage worst | pin cap worst |
|---|---|---|---|---|
| DFFHQNx1 | rising-edge flop | 8 | 0.006 % | 0.74 % |
| DFFLQNx1 | falling-edge flop | 8 | 0.008 % | 0.76 % |
| SDFHx2 | scan flop | 32 | 0.009 % | 0.92 % |
| DFFASRHQNx1 | flop with async set/reset | 20 | 0.008 % | 0.74 % |
| DHLx1 | high-transparent latch | 6 | 0.003 % | 0.79 % |
| DLLx2 | low-transparent latch | 6 | 0.003 % | 0.81 % |
| ICGx1 | clock gate (statetable) | 12 | 0.008 % | 0.60 % |

Per cell and flavour:

**R, SS 150 C**

| cell | leakage values | median abs error | worst error | pin cap values | worst error | out of tolerance | simulator failures |
|---|---|---|---|---|---|---|---|
| DFFHQNx1_ASAP7_75t_R | 8 | 0.001 % | -0.006 % | 6 | +0.744 % | 0 | 0 |
| DFFLQNx1_ASAP7_75t_R | 8 | 0.002 % | -0.008 % | 6 | +0.760 % | 0 | 0 |
| SDFHx2_ASAP7_75t_R | 32 | 0.002 % | -0.009 % | 12 | +0.917 % | 0 | 0 |
| DFFASRHQNx1_ASAP7_75t_R | 20 | 0.002 % | -0.008 % | 12 | +0.740 % | 0 | 0 |
| DHLx1_ASAP7_75t_R | 6 | 0.002 % | +0.003 % | 6 | +0.791 % | 0 | 0 |
| DLLx2_ASAP7_75t_R | 6 | 0.002 % | -0.003 % | 6 | +0.806 % | 0 | 0 |
| ICGx1_ASAP7_75t_R | 12 | 0.002 % | -0.008 % | 9 | +0.212 % | 0 | 0 |

**L, SS 150 C**

| cell | leakage values | median abs error | worst error | pin cap values | worst error | out of tolerance | simulator failures |
|---|---|---|---|---|---|---|---|
| DFFHQNx1_ASAP7_75t_L | 8 | 0.000 % | -0.001 % | 6 | +0.407 % | 0 | 0 |
| DFFLQNx1_ASAP7_75t_L | 8 | 0.001 % | -0.001 % | 6 | +0.426 % | 0 | 0 |
| SDFHx2_ASAP7_75t_L | 32 | 0.000 % | -0.002 % | 12 | +0.483 % | 0 | 0 |
| DFFASRHQNx1_ASAP7_75t_L | 20 | 0.000 % | -0.001 % | 12 | +0.400 % | 0 | 0 |
| DHLx1_ASAP7_75t_L | 6 | 0.001 % | -0.001 % | 6 | +0.453 % | 0 | 0 |
| DLLx2_ASAP7_75t_L | 6 | 0.000 % | -0.000 % | 6 | +0.458 % | 0 | 0 |
| ICGx1_ASAP7_75t_L | 12 | 0.000 % | -0.001 % | 9 | +0.143 % | 0 | 0 |

**SL, SS 150 C**

| cell | leakage values | median abs error | worst error | pin cap values | worst error | out of tolerance | simulator failures |
|---|---|---|---|---|---|---|---|
| DFFHQNx1_ASAP7_75t_SL | 8 | 0.000 % | -0.000 % | 6 | -0.014 % | 0 | 0 |
| DFFLQNx1_ASAP7_75t_SL | 8 | 0.000 % | -0.000 % | 6 | -0.014 % | 0 | 0 |
| SDFHx2_ASAP7_75t_SL | 32 | 0.000 % | +0.000 % | 12 | +0.022 % | 0 | 0 |
| DFFASRHQNx1_ASAP7_75t_SL | 20 | 0.000 % | +0.000 % | 12 | -0.037 % | 0 | 0 |
| DHLx1_ASAP7_75t_SL | 6 | 0.000 % | -0.000 % | 6 | -0.017 % | 0 | 0 |
| DLLx2_ASAP7_75t_SL | 6 | 0.000 % | -0.000 % | 6 | -0.016 % | 0 | 0 |
| ICGx1_ASAP7_75t_SL | 12 | 0.000 % | -0.000 % | 9 | +0.599 % | 0 | 0 |

**R, FF 125 C**

| cell | leakage values | median abs error | worst error | pin cap values | worst error | out of tolerance | simulator failures |
|---|---|---|---|---|---|---|---|
| DFFHQNx1_ASAP7_75t_R | 8 | 0.002 % | -0.007 % | 6 | +0.499 % | 0 | 0 |
| DFFLQNx1_ASAP7_75t_R | 8 | 0.002 % | +0.003 % | 6 | +0.506 % | 0 | 0 |
| SDFHx2_ASAP7_75t_R | 32 | 0.001 % | -0.006 % | 12 | +0.547 % | 0 | 0 |
| DFFASRHQNx1_ASAP7_75t_R | 20 | 0.002 % | -0.016 % | 12 | +0.498 % | 0 | 0 |
| DHLx1_ASAP7_75t_R | 6 | 0.001 % | -0.004 % | 6 | +0.529 % | 0 | 0 |
| DLLx2_ASAP7_75t_R | 6 | 0.002 % | -0.006 % | 6 | +0.534 % | 0 | 0 |
| ICGx1_ASAP7_75t_R | 12 | 0.002 % | +0.006 % | 9 | +0.180 % | 0 | 0 |

**R, FF −40 C, leakage only** (SDFHx2 is missing: the writer stopped on it at FF −40 C, the
lead's open convergence work; the other six per-cell files were merged with `jleak merge`)

| cell | leakage values | median abs error | worst error | pin cap values | worst error | out of tolerance | simulator failures |
|---|---|---|---|---|---|---|---|
| DFFASRHQNx1_ASAP7_75t_R | 19 | 0.075 % | -1.764 % | 0 | - | 0 | 1 |
| DFFHQNx1_ASAP7_75t_R | 7 | 0.287 % | +1.402 % | 0 | - | 0 | 1 |
| DFFLQNx1_ASAP7_75t_R | 8 | 0.762 % | +1.724 % | 0 | - | 0 | 0 |
| DHLx1_ASAP7_75t_R | 6 | 0.654 % | -0.971 % | 0 | - | 0 | 0 |
| DLLx2_ASAP7_75t_R | 6 | 0.293 % | +0.698 % | 0 | - | 0 | 0 |
| ICGx1_ASAP7_75t_R | 12 | 0.286 % | +0.785 % | 0 | - | 0 | 0 |

At FF −40 C the leakage is 50–300 pA and the validator's own set-up has a harder time: with plain
rails alone 12 of 60 states found no operating point ("timestep too small" in ngspice's
transient op from the nodeset); split rails and reltol 1e-4 brought that to 8, the hold's-end
sample to **2 simulator failures**, both because the VDD current was still drifting over the
last 2 µs of the 20 µs hold (0.6 % and 1.1 % between the window's halves):
DFFHQNx1 `(CLK * D * !QN)` and DFFASRHQNx1 `(!CLK * D * RESETN * !SETN * !QN)`. They are reported
as simulator failures (exit 3), not values. The agreement is 0.3–1.8 % instead of 1e-4: the
VDD branch current at plain rails is quantised at about 1 pA (the project notes), 1 % of these
currents. A longer hold at cold corners would settle the two; not done.

Reading the numbers:

- **Leakage agrees to 1e-4.** Once a state is set up, its settled DC operating point is unique;
  the validator reaches it by another path (own transient, rails, timing, one state alone) and
  lands on the same solution. The check's power is in the state bookkeeping (which `when` carries
  which value), units, and netlist/model selection — the planted faults below show it catches
  those with large margins.
- **Pin capacitance: the validator finds +0.4 … +0.9 % more in R and L, ±0.04 % in SL**
  (ICGx1 +0.1 … +0.6 % in all three). Cause, measured on DFFHQNx1 R SS 150 C: the window. With
  the validator's edges 500 ps apart instead of 1 ns (window to 430 ps after the edge, like the
  writer's 480 ps) its D/CLK values move from +0.74 % to −0.09 % of the library's. So about
  0.8 % of a pin's charge in R arrives more than 0.45 ns after the edge (slow settling of
  internal nodes behind the pin); the writer's 480 ps window leaves it out. Well inside 5 %, but
  a systematic low bias of the written pin capacitances in R and L (noted for the writer, not
  changed here).
- Not validated here: `cell_leakage_power` (the writer's mean of the states; OpenSTA uses it only
  for uncovered states, and the writer covers all), and `leakage_power` groups on a ground pin
  (none written). The issue's "points the fit never saw" does not apply: the Liberty values are
  direct ngspice results, not a fitted model.

## Planted faults

Each is planted in a copy (tests/validate_faults.rs); each test first validates the unfaulted
library (exit 0), then asserts the exact set of findings: all out of tolerance, none a simulator
failure or library problem, exit 2. Sample: DFFHQNx1 and DHLx1, R, SS 150 C (0.63 V).

1. **`when` strings of two states swapped** — the pair with the largest and the smallest value of
   DFFHQNx1 (chosen by code; they differ by 93 %). Findings (exactly these two):
   - `DFFHQNx1_ASAP7_75t_R leakage when (CLK * !D * QN): expected 16376.7000 pW, found 8503.0479 pW, ratio 0.5192 (-48.08 %)`
   - `DFFHQNx1_ASAP7_75t_R leakage when (CLK * !D * !QN): expected 8503.0200 pW, found 16376.3889 pW, ratio 1.9259 (+92.59 %)`
2. **`leakage_power_unit` off by 1000** (`"1pW"` → `"1nW"` in the merged sample). Findings: all 14
   states of both cells, each ratio 0.0010 (−99.90 %), e.g.
   `DFFHQNx1_ASAP7_75t_R leakage when (!CLK * !D * !QN): expected 15048800.0000 pW, found 15048.7903 pW, ratio 0.0010`;
   no capacitance finding.
3. **L doubled on the off device of a non-redundant leakage path**, in a copy of the kit CDL from
   which DFFHQNx1 is then written with the project's writer (pin capacitances from the untouched
   extracted netlist). The device is chosen by code: the writer's leakage set-up is run with each
   of the 24 devices' L doubled in turn, and the device whose doubling changes some state most is
   taken; the test requires that no other device joins the same two channel nets. Ranking (largest
   change of any state): MM21 −20.7 %, MM25 −19.3 %, MM22 −17.9 %, MM3 −17.8 %, MM1 −16.1 %,
   MM7 −10.4 %, MM24 −9.0 %, …, MM17 −0.5 %. MM21 is the pmos of the CLK input inverter
   (clkn to VDD, gate CLK): off with the full supply across it whenever CLK = 1, alone on its
   path. Its doubling moves exactly the four CLK = 1 states (−10.8 … −20.7 %) and no other
   (0.0 %). Findings (exactly these four; ratio = 1 / the fault's change within 1 %):
   - `leakage when (CLK * !D * !QN): expected 14613.5000 pW, found 16376.3889 pW, ratio 1.1206 (+12.06 %)`
   - `leakage when (CLK * !D * QN): expected 6739.8100 pW, found 8503.0479 pW, ratio 1.2616 (+26.16 %)`
   - `leakage when (CLK * D * !QN): expected 11912.2000 pW, found 13675.3533 pW, ratio 1.1480 (+14.80 %)`
   - `leakage when (CLK * D * QN): expected 7466.5600 pW, found 9229.5886 pW, ratio 1.2361 (+23.61 %)`

   (The output stage's nmos MM24, the first choice by reasoning from the off network, only moves
   its four QN = 1 states by 5.4 … 9.0 %: the state closest to the bound was 5.66 % off. The
   measured choice gives a clearer margin.)
4. **SL model loaded for an R cell.** The kit's model card per corner (`7nm_SS.pm`) holds the
   models of every flavour (`nmos_rvt`, `nmos_lvt`, `nmos_slvt`, …); the flavour is chosen by the
   model names on the devices. So the fault is the R cell's devices bound to `nmos_slvt` /
   `pmos_slvt` in a copy of the CDL, and DFFHQNx1 written from it. Findings: all 8 states, ratio
   0.0348 … 0.0392 (the library claims 240 … 417 nW, the R netlist gives 8.5 … 16.4 nW), e.g.
   `leakage when (CLK * !D * !QN): expected 417315.0000 pW, found 16376.3889 pW, ratio 0.0392 (-96.08 %)`.

A fifth test gives the validator a netlist ngspice cannot run (models that do not exist): 8
simulator failures naming cell, state, SS 150 C, `decks/validate_leakage_tran.sp` and the missing
model; exit 3; no value, no finding.

## CI

`make test` (through `.ci/run`) runs `tests/validate_sample.rs` (the sample written afresh with
the project's writer, validated: 14 leakage values and 12 pin capacitance attributes within
tolerance) and `tests/validate_faults.rs` (the four faults and the simulator-failure class). Each
stage prints its time (`stage …: s`). Measured with an empty ngspice cache,
`RAYON_NUM_THREADS=2 cargo test --test validate_sample --test validate_faults -- --test-threads=2`:
**83 s wall, 154 s CPU** (write sample 10.9 s, length sensitivity of 24 devices 42 s, pin
capacitance re-measurement about 20 s, the rest seconds); with a warm cache under 10 s. In the
whole `cargo test --release` with the shared warm cache the suite took 2 min 30 s.
