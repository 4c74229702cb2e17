# Performance of the Liberty flow

Measured with `jleak bench` (`make bench`): for each selection the Liberty flow (state leakage
and pin capacitance of every cell at every corner, per-cell Liberty written and merged) runs
**cold** (an empty private cache in a temporary folder), **warm** (the same cache again) and
**warm with failures forgotten** (the cache's `failed/` folder deleted first: what a rerun cost
before failed runs were remembered). Every pass must write the same merged Liberty bytes, or the
bench fails. ngspice runs single-threaded (`set num_threads=1`), one process per deck; rayon
runs cell x corner jobs in parallel.

**Conditions.** `RAYON_NUM_THREADS=3` on a shared 8-core machine whose load average was 8-14
throughout (other agents' ngspice batches). Wall times are therefore inflated and vary between
runs (the 3-cell selection took 28.8 s cold in one run and 61.0 s in another). The **ngspice CPU**
column (CPU time of the ngspice processes, from `/proc/self/stat`) depends much less on the load
(it still moved by about 25 % between two runs of the same selection: the cores' caches and SMT
siblings are shared) and is the cost to extrapolate from. The tables below were measured before
the changes described under "Profile" (same decks and CPU; the warm times are now lower). "ngspice wall" sums each process's wall time.

## Constraint tables: the bisection and the bracketing search (issue 18)

`make bench-constraints` (`jleak bench --constraints`): every setup, hold and min_pulse_width
table of DFFHQNx1 and DHLx1, R, SS 150 C, extracted netlists, at every point (434 values),
measured by the bisection (the first method, `--search bisection`) and by the bracketing search
(the default), each table by each method on an empty cache of its own, all 28 jobs side by side
in one run on 8 threads (22 min wall; load average about 8). CPU is the ngspice processes' own (it
grows with the machine's load, by up to 25 % between runs here, for both methods alike: compare
within one run). The agreement asked: every value within the bisection's resolution (0.5 ps)
or 1 % of it, whichever is larger.

**Result: 13.3 times less CPU over the 14 tables (7 516 s to 566 s); setup and hold tables
10.3-17.3 times each; min_pulse_width tables 3.1-4.5 times each, short of 5 (UNMET.md); all
434 values within 0.5 ps of the bisection's (largest 0.497 ps).**

| cell | table | points | runs bisection / bracketed | trials per value | time points per run | iterations per time point | CPU per run s | CPU s | CPU ratio | CPU bisection: relaxed / steps s | CPU bracketed: relaxed / steps / settle s | largest difference | beyond agreement |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| DFFHQNx1_ASAP7_75t_R | CLK <- CLK min_pulse_width when D rise_constraint | 7 | 26 / 37 | 10.1 / 5.3 | 678 / 296 | 2.66 / 2.53 | 1.49 / 0.23 | 38.8 / 8.6 | 4.5 | 3.8 / 35.0 | 2.3 / 5.9 / 0.4 | 0.243 | 0 |
| DFFHQNx1_ASAP7_75t_R | CLK <- CLK min_pulse_width when D fall_constraint | 7 | 26 / 39 | 10.1 / 5.6 | 594 / 286 | 2.66 / 2.55 | 1.27 / 0.25 | 33.0 / 9.7 | 3.4 | 3.5 / 29.6 | 2.5 / 6.8 / 0.4 | 0.200 | 0 |
| DFFHQNx1_ASAP7_75t_R | CLK <- CLK min_pulse_width when !D rise_constraint | 7 | 26 / 40 | 10.1 / 5.9 | 660 / 285 | 2.65 / 2.52 | 1.40 / 0.24 | 36.5 / 9.7 | 3.8 | 3.8 / 32.6 | 2.3 / 6.9 / 0.4 | 0.091 | 0 |
| DFFHQNx1_ASAP7_75t_R | CLK <- CLK min_pulse_width when !D fall_constraint | 7 | 26 / 37 | 10.1 / 5.3 | 592 / 290 | 2.64 / 2.52 | 1.14 / 0.25 | 29.5 / 9.2 | 3.2 | 3.2 / 26.4 | 2.5 / 6.3 / 0.4 | 0.319 | 0 |
| DFFHQNx1_ASAP7_75t_R | D <- CLK hold_rising rise_constraint | 49 | 44 / 269 | 17.9 / 5.5 | 866 / 344 | 2.70 / 2.46 | 27.97 / 0.27 | 1230.8 / 72.8 | 16.9 | 56.1 / 1174.6 | 16.2 / 56.2 / 0.4 | 0.457 | 0 |
| DFFHQNx1_ASAP7_75t_R | D <- CLK hold_rising fall_constraint | 49 | 44 / 309 | 17.9 / 6.3 | 922 / 355 | 2.71 / 2.43 | 31.02 / 0.26 | 1364.9 / 78.9 | 17.3 | 58.0 / 1306.9 | 14.9 / 63.6 / 0.4 | 0.497 | 0 |
| DFFHQNx1_ASAP7_75t_R | D <- CLK setup_rising rise_constraint | 49 | 44 / 293 | 17.9 / 6.0 | 817 / 349 | 2.69 / 2.48 | 26.48 / 0.25 | 1165.2 / 73.3 | 15.9 | 56.9 / 1108.4 | 15.3 / 57.7 / 0.3 | 0.322 | 0 |
| DFFHQNx1_ASAP7_75t_R | D <- CLK setup_rising fall_constraint | 49 | 44 / 276 | 17.9 / 5.6 | 795 / 362 | 2.69 / 2.46 | 26.62 / 0.27 | 1171.4 / 75.3 | 15.6 | 56.3 / 1115.1 | 15.9 / 59.0 / 0.4 | 0.205 | 0 |
| DHLx1_ASAP7_75t_R | CLK <- CLK min_pulse_width when D rise_constraint | 7 | 26 / 36 | 10.1 / 5.1 | 587 / 285 | 2.60 / 2.52 | 0.75 / 0.16 | 19.5 / 5.8 | 3.4 | 2.2 / 17.3 | 1.6 / 3.9 / 0.2 | 0.353 | 0 |
| DHLx1_ASAP7_75t_R | CLK <- CLK min_pulse_width when !D rise_constraint | 7 | 26 / 46 | 10.1 / 6.6 | 576 / 268 | 2.59 / 2.51 | 0.79 / 0.15 | 20.6 / 6.7 | 3.1 | 2.1 / 18.4 | 1.6 / 4.9 / 0.2 | 0.276 | 0 |
| DHLx1_ASAP7_75t_R | D <- CLK hold_falling rise_constraint | 49 | 44 / 341 | 17.9 / 7.0 | 590 / 307 | 2.66 / 2.49 | 12.88 / 0.16 | 566.5 / 54.8 | 10.3 | 24.8 / 541.7 | 10.3 / 44.4 / 0.1 | 0.425 | 0 |
| DHLx1_ASAP7_75t_R | D <- CLK hold_falling fall_constraint | 49 | 44 / 264 | 17.9 / 5.4 | 622 / 315 | 2.65 / 2.48 | 13.75 / 0.17 | 605.0 / 45.3 | 13.4 | 27.6 / 577.3 | 11.0 / 34.2 / 0.1 | 0.374 | 0 |
| DHLx1_ASAP7_75t_R | D <- CLK setup_falling rise_constraint | 49 | 44 / 328 | 17.9 / 6.7 | 608 / 337 | 2.63 / 2.43 | 13.35 / 0.17 | 587.5 / 56.0 | 10.5 | 25.6 / 561.9 | 11.1 / 44.7 / 0.1 | 0.327 | 0 |
| DHLx1_ASAP7_75t_R | D <- CLK setup_falling fall_constraint | 49 | 44 / 350 | 17.9 / 7.1 | 647 / 333 | 2.63 / 2.46 | 14.71 / 0.17 | 647.1 / 59.8 | 10.8 | 25.1 / 622.1 | 10.4 / 49.3 / 0.1 | 0.338 | 0 |

| table kind | values | runs bisection / bracketed | trials per value | time points | CPU s | CPU ratio (least table ratio) | largest difference | beyond agreement |
|---|---|---|---|---|---|---|---|---|
| all | 434 | 508 / 2665 | 17.1 / 6.1 | 354003 / 886250 | 7516 / 566 | 13.3 (3.1) | 0.497 | 0 |
| hold | 196 | 176 / 1183 | 17.9 / 6.0 | 131997 / 390223 | 3767 / 252 | 15.0 (10.3) | 0.497 | 0 |
| min_pulse_width | 42 | 156 / 235 | 10.1 / 5.6 | 95825 / 66836 | 178 / 50 | 3.6 (3.1) | 0.353 | 0 |
| setup | 196 | 176 / 1247 | 17.9 / 6.4 | 126181 / 429191 | 3571 / 264 | 13.5 (10.5) | 0.338 | 0 |

Columns are bisection / bracketing. "trials" counts cell instances (one per trial of a trial
deck, one per settle and check deck).

### Where the bisection's CPU went (the profile)

Per table: 44 ngspice runs for a 7 x 7 table (one deck per group of points with the same
longest transition and step: a relaxed deck, then steps of three trials per point plus, in the
first, the tight end), 26 for a pulse width; 17.9 trials per value (10.1 for pulse widths,
where 3 of 7 points sit at the narrowest pulse after one step); 590-922 time points per run;
2.6-2.7 Newton iterations per time point; 0.75-31 s of CPU per run. Of its CPU, 95 % went to
the search steps and 5 % to the relaxed trials. Against the bracketing search, for the 7 x 7
tables the CPU came apart as (DFFHQNx1 / DHLx1):

| factor | bisection | bracketing | ratio |
|---|---|---|---|
| trials per value | 17.9 | 5.5-6.3 / 5.4-7.1 | about 3 |
| time points per trial | 992 / 753 | 354 / 325 | 2.8 / 2.3 |
| CPU per trial and time point | 1.42 / 0.91 ms | 0.74 / 0.52 ms | 1.9 / 1.8 |

- **Trials**: the bisection cut a range of 200-1 000 ps in four per step, from both ends,
  to 0.5 ps: a relaxed trial, four trials, then three per step for 4-5 steps.
- **Time points per trial**: every trial replayed the power-up and the start state's switching
  sequence (about 350 ps of the DFFHQNx1 setup deck's first 975 ps), and ran as long as the
  slowest trial of its deck (the latest event, the widest window).
- **Per trial and time point**: a deck of about 20 instances cost 1.8-1.9 times as much per
  instance and time point as a deck of one (2.70 against 2.46 Newton iterations per point, the
  rest in the larger matrix). The process start is 0.02-0.03 s of CPU, nothing against a 12-31 s
  bisection deck; it is about a tenth of a bracketing deck (0.15-0.27 s).

### The levers, measured

- **Fewer trials** (taken): src/timing/constraint/bracket.rs. Points run in waves of equal
  index sum; each is predicted from its measured neighbours (x(i-1,j) + x(i,j-1) - x(i-1,j-1)
  inside the table, the line through the two previous points on an edge); every judged trial
  gives a margin (how far its worst output check lies from the threshold, in V), which near the
  boundary moves almost linearly with the offset (DHLx1 setup_falling: 0.035-0.05 V/ps), so one
  trial just on the passing side of the prediction and the neighbours' slope of the margin put
  the boundary, and a second trial just past it closes the interval; where the margin is a
  cliff or a plateau, or no prediction exists, the interval is halved a trial at a time. 5.5-7.1
  trials per value with the relaxed trial, 6.1 on average. The same criterion, range and
  passing end; the interval is closed to 0.25 ps (half the bisection's resolution: at 0.5 ps
  two values lay 0.502 and 0.532 ps from the bisection's).
- **Shorter transients** (taken): src/timing/constraint/settle.rs. The start state's sequence
  is played once per table in a deck of its own; every trial starts from the node voltages it
  left (`.ic` on the cell's own nodes, without `uic`: ngspice solves the operating point with
  those held, the devices' internal nodes with them) and begins its events at once: 2.3-2.8
  times fewer time points per trial with its own time line. Not taken: the DC operating point
  seeded with those voltages (`.nodeset`). Some nodes have not settled a step after the
  sequence (an off stack's inner node pushed to -0.088 V by a clock edge, 0.033 V at DC, and a
  node at 0.47 V that sits at 0.60 V at DC), and DHLx1's hold_falling boundaries moved by up to
  1.1 ps from the DC start. From the `.ic` start the bracketing search's 210 DHLx1 values
  came out as from a replayed sequence (median difference 0.0003 ps; the largest 0.32 ps, where
  a trial near the boundary fell the other way and the search closed another interval; measured
  before the step fix below).
- **The time-step schedule** (not taken for speed, measured): the OSDI model gives ngspice no
  truncation error, so the maximum step is what sets a trial's accuracy, and steps grow to it
  wherever nothing else limits them. A DFFHQNx1 trial (975 ps) took 522 points with a 2 ps
  maximum step; a breakpoint schedule with 2 ps only in the measured window and up to 20-50 ps
  elsewhere took 1 240-2 254 points (each breakpoint cuts the next step to a tenth) and more
  CPU; a 5 ps step moved its delay by 0.29 ps. What was taken instead is an accuracy fix:
  `.options chgtol=1e-18`, so that the extracted capacitors' charges control the step (at the
  default 1e-14 C they never do); a DHLx1 setup trial's output at its due time came within 0.45
  mV of the converged value instead of 7.7 mV, at 7 % more time points, and the two methods,
  which disagreed at 11 of 434 values by up to 1.15 ps before, agree everywhere.
- **Measurement fixes** (taken, both methods): each output window is read at its ends as well
  as at its time points (ngspice's `max` and `min` take no value at a window's ends), and every
  trial keeps its own time line. The committed hot-corner sample was regenerated with the
  bisection: reports/sample-changes-issue18.md lists every value that moved.

### A complete library of the 7 cells at one flavour and corner

`jleak timing --cell all --flavour R --corner SS --temp 150 --netlist extracted --constraints`
(bracketing search), cold (an empty private cache), 8 threads, nothing else running: all seven
cells written, every delay, transition and constraint table at every point (102 timing groups:
setup/hold, recovery/removal, non_seq, min_pulse_width, ICGx1's clock-gating checks), leakage
and pin capacitance; 20 788 ngspice runs, none failed. **Measured: 24 min wall on 8 cores**,
10 146 s of ngspice CPU. **On 2 cores: about 85 min, computed** (the CPU over 2; the longest
single run took 59 s). Every cell is measured; none is computed.

| cell | runs | leakage s | pin cap s | delay s | constraint s | all s |
|---|---|---|---|---|---|---|
| DFFHQNx1 | 1 317 | 3 | 4 | 186 | 316 | 508 |
| DFFLQNx1 | 1 368 | 3 | 3 | 188 | 329 | 523 |
| SDFHx2 | 7 014 | 28 | 57 | 357 | 2 624 | 3 065 |
| DFFASRHQNx1 | 5 465 | 15 | 59 | 2 246 | 1 996 | 4 315 |
| DHLx1 | 1 396 | 1 | 2 | 159 | 202 | 365 |
| DLLx2 | 1 581 | 1 | 2 | 190 | 259 | 452 |
| ICGx1 | 2 647 | 5 | 14 | 208 | 690 | 918 |
| all | 20 788 | 56 | 140 | 3 534 | 6 415 | 10 146 |

The constraint tables are now 63 % of the CPU and the delay tables 35 %. By the bisection the
same constraint tables would take about 13 times their CPU (the ratio measured above on the two
cells), about 85 000 s, computed: 3 h on 8 cores instead of 24 min. All 18 sign-off
libraries (7 cells x R/L/SL x SS/FF at -40, 125, 150 C) at this cost per library would take
about 51 CPU-hours, 6.3 h on 8 cores (computed from SS 150 C alone: the other corners'
costs are not measured, and -40 C adds failing operating-point ladders to the leakage).

### Why the pulse widths gain less

A 7-point pulse-width table has 7 relaxed trials (one per transition: its reference delays),
a first point with no neighbour (8-10 halvings of a 100 ps range), and three points at the
narrowest pulse that the bisection already closed in one step. DFFHQNx1 CLK min_pulse_width
when D fall_constraint: 9.7 s, of which 2.5 s relaxed, 6.8 s search (2.0 s of it the first
point), 0.4 s settle; the bisection's 33.0 s. Sharing relaxed trials between points would
change the criterion's reference delays; a prediction for the first point from another table
of the pin would be worth a halving or two at most (DFFHQNx1's four tables start at 32.7, 39.8,
43.0 and 56.0 ps).

## CI on two cores (issue 16)

`.ci/run` from a fresh clone at commit 680ba4e (this issue's spec and UNMET work), cold
ngspice cache, empty HOME (`env -i`, crates fetched into the clone's own `CARGO_HOME`), on two
cores of this 8-core machine (`taskset -c 0,1`: `nproc` and rayon see 2): **9 min 19 s** wall
(15 min 9 s user CPU), 240 passed, 0 failed, 343 ngspice runs cached. The bound is 60 min. The
same script on all 8 cores at the start of the session (cab17c0): `make test` 345 s. Slowest
test binaries on 2 cores: sta_liberty 71 s, timing_sample 61 s, stack_sample 59 s,
timing_constraint_sample 46 s, timing_validate 41 s, validate_faults 39 s.

Again after issue 17 (count limits, three more test binaries), at c485e26, the same way
(`taskset -c 0,1`, `env -i`, empty HOME, cold): **19 min 23 s** wall, 253 passed, 0 failed.
Slowest binaries: timing_sample 134 s, stack_sample 119 s, sta_liberty 115 s, timing_validate
101 s, timing_constraint_sample 86 s, validate_faults 85 s. The machine was slower that day:
stack_sample of the build before issue 17 took 150 s on idle cores (59 s on two cores above).

After issue 18 (the bracketing search, its test against the regenerated hot-corner sample), at
daf7b90, the same way (`taskset -c 0,1`, `env -i`, empty HOME, cold): **14 min 46 s** wall, 265
passed, 0 failed; the new `timing_constraint_bracketed` took 71 s. On all 8 cores: 10 min 7 s.

## The whole product measured, cold and warm (issue 8, third round)

`make bench-product` (`jleak bench --flavour R,L,SL --pvt SS_M40C,SS_125C,SS_150C,FF_M40C,FF_125C,FF_150C,TT_25C,FF_0C,SS_100C
--sizes 21 --no-forgetting`, `RAYON_NUM_THREADS=8`): all 7 cells in R, L and SL (21 cell-flavours)
at all 9 corners, 189 cell-corners and 2 484 states, from an empty private cache, then again
warm. The first measurement of the whole product; the earlier rounds computed it.

**Conditions.** An 8-vCPU machine of this workplace, otherwise idle at the start (load 3.7 from
the test build before). During the cold pass this session also ran one constraint job (one
ngspice process at a time, 25 of the 47 minutes) and three `cargo build -j2`: at most one of the
eight cores. The hypervisor took 21 % of the vCPUs' time over the session (`steal` in
/proc/stat; vmstat showed 7-9 % at a full load), so "8 cores" here is about 6.3 cores of
work, which is why ngspice processes' wall time (20 820 s) is 1.6 x their CPU time.

| | measured |
|---|---|
| cold wall time | **2 798 s (46.6 min)** |
| ngspice processes (failed) | 2 883 (1 043) |
| ngspice CPU | 12 867 s: 68 s per cell-corner, 5.2 s per state |
| cold s per state | 1.13 |
| longest chain (one cell-corner's decks that must run in turn) | 996 s CPU: SDFHx2 R SS -40 C leakage ladder |
| computed on 8 / 2 quiet cores, max(CPU / cores, longest chain) | 1 608 s (27 min) / 6 433 s (1.8 h) |
| **warm wall time** | **1.52 s**, no ngspice process, Liberty byte-identical to the cold pass |

Per deck kind (CPU s of the ngspice processes):

| deck | runs ok, CPU s | runs failed, CPU s | share of all CPU |
|---|---|---|---|
| `cell_op.sp` (state operating points) | 891, 274 | 505, 4 483 | 37 % |
| `cell_tran.sp` (set-up transients, holds) | 759, 1 670 | 536, 1 686 | 26 % |
| `pin_cap.sp` (extracted cells, every state of the other inputs) | 189, 4 642 | 2, 83 | 37 % |
| all | 1 839, 6 586 | 1 043, 6 252 | |

Runs that fail and are retried with the next rung of a settings ladder take **49 %** of the
CPU; nearly all are at -40 C, where the kit model's operating points end in NaN (second round,
below). Successful leakage decks take 15 %, pin capacitance 37 %.

All 216 files the cold pass wrote (189 cell files, 27 merged libraries, kept with `--keep`)
were read by OpenSTA one file per process (`sta/read_liberty.tcl`): 216 ok, no Warning or
Error.

**Against the issue's targets (8 cores).**
- Warm at most 5 s: **met**, 1.52 s for the whole product.
- Cold at most 2 min: **not met**, 46.6 min measured; 27 min computed for 8 quiet cores. Two
  minutes on 8 cores is 960 s of CPU for 189 cell-corners, 5 s each; the decks take 68 s each
  on average (33 s without the failed rungs, 25 s of it pin capacitance). Without any failed
  run, and with nothing else changed, the floor is 6 586 s of CPU: 14 min on 8 quiet cores,
  still 7 x the target. Pin capacitance alone (4 642 s, one transient of the extracted cell per
  cell-corner with one instance per pin and state of the other inputs, 4-32 instances) is
  about 10 min on 8 quiet cores.
- What is left that could reach it changes the method, and each needs its proof first:
  leakage from the own solver (`--engine native`, median 0.05 %, worst 1.76 % against ngspice
  at held-out temperatures, reports/solver.md), which removes the -40 C ladders and most leakage
  CPU; and pin capacitance in every state of the other inputs at one reference corner and in
  the worst state only at the others (DFFASRHQNx1: 4 instances instead of 32). Computed from
  the table above, the two together leave about 1 800-2 000 s of CPU (pin capacitance at about
  a sixth, plus the own solver's device tables): 4 min on 8 quiet cores, still twice the target.
- 2 cores: about 1.8 h computed from the CPU (the cold pass was not repeated on 2 cores).

## Timing characterisation cost (issue 7; session 5, same machine, several jobs at once)

Wall times with other jobs beside them, so upper bounds; they size what a complete hot-corner
timing library costs.

| run | ngspice processes | wall |
|---|---|---|
| delay arcs, diagonal only, 7 cells x R/L/SL x 3 shipped corners x 2 netlists (126 cell-corners) | 3 906 | 34 min (8 threads) |
| delay arcs, whole tables, 7 cells R TT x 2 netlists | about 550 | about 100 min (4 threads); ICGx1 extracted did not finish |
| delay + constraint tables at every point, DFFHQNx1 + DHLx1, R SS 150 C, extracted | 553 | 75 min (2 threads) |
| constraint tables, diagonal, DFFASRHQNx1 R TT CDL | 906 | 25 min (1 thread) |

A constraint table at every point costs about seven times its diagonal, and the extracted
netlists several times the CDL. These figures are the bisection's; the bracketing search
(issue 18, above) takes 10-17 times less CPU for a setup or hold table.

## Cold cost before and after the speed work (issue 8, second round)

**Conditions of this round.** The machine's load average was 5-8 for the first "before" runs
and 12-27 for the rest (other agents and these runs). Wall times are given but mean little.
The leakage decks did not change in this round, yet at SS 150 C they took 90.2 s of CPU in
the before run (load 5-8) and 112.7 s in the after run (load 11.4-14.7): CPU time itself
grows with the load here (SMT siblings and caches are shared), by about 25 %. Compare CPU
of runs made at similar load, or correct by that factor, as done below where said.

What changed (branch `speed`):

1. **The Liberty flow's pin-capacitance decks make 4 edges, not 6**: the slow-ramp cross-check
   pair (edges 5-6) is measured only by `measure_pins`, which the kit test
   (`tests/pin_cap_kit.rs`) uses and still asserts; `pin_capacitances` (the Liberty flow and
   the variants) uses `Edges::Measured`. The transient stops at 2.5 ns instead of 3.5 ns; the
   first four edges are the same, and so are the values (below). The six-edge deck's text is
   unchanged, so its cached runs stay valid.
2. **Measured and not taken: a larger maximum step** for those decks. At SS 150 C 5 ps halved
   the CPU of DFFHQNx1's and ICGx1's decks and moved no value by more than 0.03 %, but at FF
   -40 C it moved DFFHQNx1's and DFFLQNx1's D by +1.15 % (3 ps: +0.16 %), and for DLLx2 at SS
   150 C it cost more CPU (2, 3, 5 ps: 36.5, 44.3, 46.4 s, run side by side): larger steps
   there cost more Newton iterations than they save time points. The step stays 2 ps.
3. **Measuring**: the runner records each ngspice process's CPU time (read from
   `/proc/<pid>/stat` once the process has ended and before it is reaped, so it is exact), the
   cache sums it per deck kind, and `jleak bench` prints CPU and wall time per deck kind, the
   **longest chain** (the CPU of the decks of one cell and corner that must run one after
   another: its leakage ladder, or its pin-capacitance deck with its retries) and the computed
   time on 8 and 2 quiet cores, `max(CPU / cores, longest chain)`. `--keep DIR` keeps each
   cold pass's Liberty (to compare builds), `--flavour R,L,SL` takes several flavours,
   `--no-forgetting` skips the third pass, which pays every failed run again (3 072 s of wall
   time in the before run at FF -40 C below; `make bench BENCH_FLAGS=--no-forgetting`).
4. Failed runs whose outcome the cache remembers no longer leave their run folder in `jleak-spice`
   under the system's temporary folder (8 000 folders, 250 MB there when looked at): the remembered
   outcome holds ngspice's output and files, and the message names it (runs not remembered, such as
   those stopped by the wall-time limit under load, still keep theirs). In the settle error a
   single state's operating-point ladder is quoted once, not twice (its "together" and "alone"
   parts were the same ladder, the second served from the cache).

### Per deck kind, the 7 R cells (DHLx1 ... SDFHx2) at one corner, `RAYON_NUM_THREADS=3`

ngspice CPU seconds summed over the cold pass, and in brackets the summed wall time of the
ngspice processes.

| corner | deck kind | before: runs, CPU s (wall s) | failed before | after: runs, CPU s (wall s) | failed after |
|---|---|---|---|---|---|
| SS 150 C | `cell_op.sp` | 7, 2.7 (2.9) | 0 | 7, 3.5 (11.4) | 0 |
| SS 150 C | `cell_tran.sp` | 7, 87.5 (88.2) | 0 | 7, 109.2 (311.8) | 0 |
| SS 150 C | `pin_cap.sp` | 7, **436.6** (473.3) | 0 | 7, **357.8** (953.7) | 0 |
| SS 150 C | all (cold wall, load) | **527** (262 s, load 4.7-8.1) | | **471** (496 s, load 11.4-14.7) | |
| FF -40 C | `cell_op.sp` | 99, 57.4 (147.7) | 116, 991.2 (2600.5) | 99, 55.5 (240.7) | 116, 971.6 (4082.0) |
| FF -40 C | `cell_tran.sp` | 94, 38.7 (104.5) | 128, 470.6 (1284.0) | 94, 36.9 (152.4) | 128, 445.4 (1922.7) |
| FF -40 C | `pin_cap.sp` | 7, 467.6 (1189.0) | 1, 70.5 (134.8) | 7, **345.8** | **0** |
| FF -40 C | all (cold wall, load) | **2 101** (2 524 s, load 9-20) | | **1 855** | |

The FF -40 C after column is put together: its leakage decks are those of a bench run of the
build with 5 ps pin-capacitance decks (the leakage decks are the final ones; load 12-23), its
pin-capacitance decks were run one cell at a time with the final build (load 11-15; SDFHx2's
deck now runs at the first rung, where the six-edge one stopped with "timestep too small" at
2 ps and needed 1.7 ps). Per cell (CPU s, SS 150 C / FF -40 C): DHLx1 5.2 / 5.6, DFFHQNx1
12.4 / 11.2, ICGx1 29.8 / 30.8, DLLx2 33.5 / 7.6, DFFLQNx1 11.9 / 10.1, DFFASRHQNx1 139.4 /
130.9, SDFHx2 128.0 / 149.6.

The pin-capacitance decks lost 2/7 of their simulated time; their CPU went from 436.6 s to
357.8 s at SS 150 C (-18 %, at the higher load; -34 % corrected by the leakage decks' +25 %) and from 538.1 s (with the failed rung) to 345.8 s at FF -40 C
(-36 %). At -40 C the cold pass is dominated by failing ladders (73 % of its CPU before, 76 %
after), which this round did not reduce.

### Three sizes (R, SS 150 C): how cost grows

| cells | states | before: CPU s (pin cap), longest chain | after: CPU s (pin cap), longest chain | after on 8 / 2 quiet cores (computed) | cold wall s before / after |
|---|---|---|---|---|---|
| 1 (DHLx1) | 6 | 10 (8.1), 8 | 7 (5.7), 6 | 6 / 6 s | 8.5 / 10.2 |
| 3 (+ DFFHQNx1, ICGx1) | 26 | 73 (56.4), 39 | 64 (48.9), 30 | 30 / 32 s | 47.4 / 67.5 |
| 7 (+ DLLx2, DFFLQNx1, DFFASRHQNx1, SDFHx2) | 92 | 527 (436.6), 172 | 471 (357.8), 131 | 131 / 235 s | 262.1 / 495.7 |

Before at load 4.7-8.1, after at load 11.4-14.7 (`jleak bench --flavour R --pvt SS_150C --sizes
1,3,7 --no-forgetting`); warm passes 0.06-0.36 s, no ngspice run.

Cost grows with the device instances simulated (states x devices for the leakage decks,
pins x 2^(inputs-1) instances of the extracted cell for pin capacitance), not with the count
of states. The longest chain is DFFASRHQNx1's pin-capacitance deck (32 instances) at hot
corners (172 s of CPU before, 131 s after) and SDFHx2's leakage ladder at -40 C (736 s
before, 689 s after).

### Equal results

Before: the Liberty of all 189 cell-corners written by the before build from the shared cache
(`jleak liberty --cell all --flavour R,L,SL --corner SS,FF --temp -40,125,150 --shipped`, no
ngspice run; a second run was byte-identical). After, compared value by value (leakage per
state and `cell_leakage_power`, pin `capacitance`, `rise_capacitance`, `fall_capacitance`):

| selection | leakage values | largest leakage change | pin-capacitance values | largest pin-capacitance change |
|---|---|---|---|---|
| R, SS 150 C, 7 cells (final bench, Liberty kept) | 99 | 0 (identical) | 57 | 0 (identical at Liberty's 6 digits) |
| R, FF -40 C, 7 cells, leakage (bench with unchanged leakage decks) | 99 | 0 (identical) | | |
| R, FF -40 C, 7 cells, pin capacitance (final decks, cell by cell) | | | 38 (rise and fall of 19 pins) | 0.000 % (identical at Liberty's 6 digits) |

With 5 ps (not taken) the largest changes were 0.024 % at SS 150 C and 1.16 % at FF -40 C.
Tests (`JLEAK_CACHE` on a shared cache folder): the 145 unit tests, `pin_cap_kit` (cross-check
decks unchanged; worst error against the kit 3.7 % as before), `validate_sample` (the written
Liberty replayed in ngspice), `validate_faults`, `sta_liberty`, `interrupted_flow` and
`variants_sample` pass.

### The whole product, 21 cells x 9 corners (computed, not measured)

Not run cold here: at this load, with 3 threads, it would have taken hours. Per flavour and
corner the 7 cells cost (after) 471 s of CPU at SS 150 C and 1 855 s at FF -40 C. With the
seven corners above 0 C (SS/FF 125 and 150 C, SS 100 C, TT 25 C, FF 0 C) costing like SS 150 C
and the two at -40 C like FF -40 C, and L and SL like R:

| | before | after |
|---|---|---|
| CPU s, 189 cell-corners | 3 x (7 x 527 + 2 x 2 101) = 23 673 | 3 x (7 x 471 + 2 x 1 855) = 21 021 |
| 8 quiet cores: CPU / 8 (the longest chain, 736 / 689 s, is shorter) | 49 min | 44 min (40 min with the SS 150 C CPU corrected for the load) |
| 2 cores: CPU / 2 | 3.3 h | 2.9 h |

These are computations (CPU shared out evenly, no load; the after CPU at SS 150 C measured at
a higher load than the before), and FF 0 C has failing ladders too, so they are lower bounds.
**The 2-minute cold target on 8 cores is not met**, by a factor of about 22: it needs
about 960 s of CPU for all 189 cell-corners, 5 s per cell-corner, against about 67 s
(hot) and 265 s (-40 C) per cell-corner now.

Warm, measured: the whole product (189 cell files, 27 merged libraries) from the shared cache,
no ngspice started: 9.5 s wall, 10.3 s of CPU, `RAYON_NUM_THREADS=3`, load 12-15 (before build;
byte-identical to its cold Liberty). The 5 s warm target is plausible on quiet cores but not
shown here.

### Where the cold time is now, and what is left

- **Failed rungs at -40 C**: 1 417 of the 1 855 s of CPU at FF -40 C. Almost all failed
  operating points end in NaN node voltages (87 of the 116 in the before run; the rest stopped
  at the 10 s CPU limit), each after about 7.5 s: direct Newton, dynamic and true gmin
  stepping, source stepping, and a 10 µs "transient op" (4.6 of the 7.5 s on a DFFHQNx1
  state). Checked and rejected, as they change results or are unproven:
  - *Stop a ladder at its first NaN*: wrong. Of 67 single-state operating points that failed
    with NaN at the first rung (reltol 1e-5), 58 did not fail at the next (default reltol;
    matched by deck text among the kept failed runs of the before run).
  - *Skip the first rung at -40 C*: changes the values of the states where it converges.
  - *Turn the transient op off* (`optran 1 1 1 100n 0 0`): ngspice then reports the
    operating point "finished successfully" on the NaN circuit. Source stepping off saved
    nothing (7.48 s against 7.57 s). None of the 1 314 successful `cell_op.sp` runs in the
    shared cache used source stepping or the transient op, so a way to stop them that does not
    fake a success would keep every value; ngspice 45 offers none found here.
- *Since issue 17* (count limits, reports/robustness.md): the transient op is off in the state
  operating points (no successful one used it), and no operating point is stopped by a CPU
  limit. A failing state operating point now ends after at most 20 813 Newton iterations
  (56 163 with the transient op). Measured on the 7 cells R at FF -40 C, cold, 2 threads on a
  loaded machine: the same 446 ngspice runs and byte-identical Liberty, 790 s before and 513 s
  after.
- **SDFHx2's leakage at -40 C** is the longest chain: its 32-state transient fails at both
  rungs, then each state runs its own transient and operating-point ladders and, where the
  operating point fails, longer holds.
- **Leakage transients** are about a quarter of the hot cost. ICGx1's (12 states) takes 767
  time points, 58 % of them in the 1.6 ns switching sequence (the breakpoint schedule restarts
  at 2 ps after each input change). Its hold is not the cost: raising `tstep` left the 767
  points unchanged.
- Not tried: splitting a cell's pin-capacitance deck per pin (no CPU saved, a shorter longest
  chain); pin capacitance in every state of the other inputs at one reference corner and in
  the worst state only at the others (a method change, to be proven first).

## Earlier measurements (first round)

The sections below are the first round's, before the changes above.

### Cost growth: cells at one corner (R, SS 150 C)

| cells | corners | states | cold s | cold ngspice runs (failed) | ngspice wall s ok / failed | ngspice CPU s | cold s per state | warm s | warm ngspice runs | warm s, failures forgotten (runs) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 1 | 6 | 5.2 | 4 (0) | 5 / 0 | 5 | 0.87 | 0.19 | 0 | 0.2 (0) |
| 3 | 1 | 26 | 61.0 | 10 (0) | 91 / 0 | 45 | 2.35 | 0.67 | 0 | 0.6 (0) |
| 7 | 1 | 92 | 178.0 | 22 (0) | 408 / 0 | 250 | 1.93 | 0.50 | 0 | 0.4 (0) |

Cells in the order DHLx1; + DFFHQNx1, ICGx1; + DLLx2, DFFLQNx1, DFFASRHQNx1, SDFHx2.

Cost does not grow with states but with the **device instances simulated**: a transient (and an
operating point) with one cell instance per state, and a pin-capacitance transient of the
extracted cell with one instance per input pin and combination of the other inputs
(n x 2^(n-1): 4 for the 2-input cells, 12 for ICGx1, 32 for DFFASRHQNx1 and SDFHx2). Counting
devices x instances over both decks: 160, 1 024 and 5 184 device-instances for the three sizes,
and 0.031, 0.044 and 0.048 s of ngspice CPU per device-instance: close to linear in that count
(the extracted netlists of the larger cells carry more parasitics per device).

### Cells x corners: DHLx1 R at the six sign-off corners

| cells | corners | states | cold s | cold ngspice runs (failed) | ngspice wall s ok / failed | ngspice CPU s | cold s per state | warm s | warm ngspice runs | warm s, failures forgotten (runs) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 6 | 36 | 47.6 | 62 (21) | 53 / 58 | 61 | 1.32 | 0.69 | 0 | 24.2 (21) |

SS/FF x 150/125/-40 C. At SS 150 C alone the cell costs 5 s of CPU; the six corners cost 61 s,
not 30: at -40 C the operating points and transients fail on several rungs of their settings
ladders before one succeeds (21 of 62 runs failed, 58 s of the 111 s of ngspice wall time).

### Failure-heavy corner: R at FF -40 C

| cells | corners | states | cold s | cold ngspice runs (failed) | ngspice wall s ok / failed | cold s per state | warm s | warm ngspice runs | warm s, failures forgotten (runs) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 1 | 6 | 27.4 | 21 (6) | 7 / 20 | 4.57 | 0.32 | 0 | 18.0 (6) |
| 2 | 1 | 14 | 77.8 | 59 (25) | 17 / 82 | 5.56 | 0.45 | 0 | 67.8 (25) |

(DHLx1; + DFFHQNx1; measured before the CPU column existed.) Here 80 % of the ngspice time is in
runs that fail. Before this work a rerun paid them again: 67.8 s warm for two cells. With failures
remembered the rerun takes 0.45 s and starts no ngspice. A first measurement, while time limits
were still wall-clock, left 3 runs in the warm pass (20.9 s): rungs stopped at their 10 s limit
under load, which were not remembered. Time limits now count CPU time (reports/robustness.md), so
which rung succeeds no longer depends on the load, and a rung that uses its whole limit is
remembered.

### Profile: where the time goes

- **Pin capacitance is three quarters of the cold cost** at SS 150 C: for the 7 cells,
  `decks/pin_cap.sp` 306 s of ngspice wall time, `decks/cell_tran.sp` 99 s, `decks/cell_op.sp`
  3 s. The longest single deck is DFFASRHQNx1's pin capacitance (100 s wall, 32 instances),
  then its state transient (45 s); their sum bounded the cold wall time however many cores ran
(now the longer of the two, see below).
- **ngspice start-up is negligible**: a trivial deck with the OSDI model loaded takes 0.01 s;
  DHLx1's whole operating point (model card, 6 instances, solve) 0.04 s. The states of a cell
  already share one transient and one operating point (all states as instances in one deck),
  so there are 3-4 processes per cell and corner when nothing fails.
- **Failing settings ladders** dominate at -40 C (above) and cost nothing on a rerun now.
- **Warm runs** read the kit Liberty files and the cache entries: 0.2-0.7 s for these selections
  (before the key index below; 0.05 s for DHLx1 after it).

**Applied: a cell's state-leakage decks and its pin-capacitance deck run side by side**
(`rayon::join` in `write_cell_liberty`; they are independent). Measured interleaved against the
build before it, `RAYON_NUM_THREADS=2`, DHLx1 R at SS 150 C cold, three runs each: 5.5, 5.3,
5.9 s before and 4.9, 4.8, 4.7 s after (ratio 0.86; the same 5 s of ngspice CPU). DFFASRHQNx1
alone, once each at load 13-15: 104.3 s before, 100.7 s after (-3 %, within the noise here: its
pin-capacitance deck alone is about 80-100 s of it). It changes no CPU time and so nothing for
a large run on few cores; it shortens the longest chain of decks (transient + operating point
+ pin capacitance becomes the longer of the two branches), which bounds a cold run on many
cores. A repeat of the 7-cell cold run with it, at load 12-13, took 226 s (310 s of ngspice CPU against
250 s in the run above): on this shared machine even CPU time moves by a quarter with the load
(SMT siblings and caches are shared), so single large runs do not resolve such a change.

Two measured options (option 1 was applied in the second round, above):

1. Drop the cross-check edges 5-6 (the slow ramp) from production pin-capacitance decks and keep
   that cross-check in `tests/pin_cap_kit.rs`: on SDFHx2's CLK pin (8 instances, SS 150 C) the
   deck's CPU time went from 22.9 s to 16.5 s (-28 %), and every written row up to the end of the
   measured edges was identical. With pin capacitance at three quarters of the cost, about -21 %
   of the cold total.
2. Split a cell's pin-capacitance deck per pin: SDFHx2 at SS 150 C took 105.5 s of CPU as one deck
   and 100.7 s as four (22.9 + 25.8 + 26.4 + 25.5): no saving in CPU (the cost is linear in
   instances), but the longest job becomes a quarter, which shortens the tail of a cold run on
   many cores.

### The whole product, 21 cells x 9 corners (extrapolated, not measured)

Not run here (the machine is shared; the lead runs `make liberty`). When looked at (08:10 UTC)
the lead's run, started about 07:35, had written 112 of the 189 cell files and no merged library,
and was no longer running, so its cold time is not known to this report. From the measurements
above:

- At SS 150 C the seven R cells cost 250 s of ngspice CPU. If every flavour and corner cost the
  same, 3 flavours x 9 corners = 27 times that is **6 750 s of CPU**: at least **14 min on 8
  cores** and **56 min on 2 cores**. Corners at -40 C cost more (DHLx1: 61 s over six sign-off
  corners against 6 x 5 s), so these are lower bounds; with every corner costing like DHLx1's
  six-corner mean (2x SS 150 C) it is about 28 min on 8 cores and 1.9 h on 2 cores. On 2 cores
  the seven R cells at one corner alone take at least 125 s (250 s of CPU / 2).
- Warm, measured on 54 of the 189 cell-corners: the lead's `make liberty` run (main's build,
  on the shared cache) had finished DFFHQNx1 and DFFLQNx1 in all 3 flavours at all 9 corners.
  On a copy of that cache, with a stand-in `ngspice` that reports the real version (same keys)
  and fails any deck at once (a miss costs nothing and shows), `jleak liberty --cell
  DFFHQNx1,DFFLQNx1 --flavour R,L,SL --corner SS,FF --temp -40,125,150 --shipped` wrote all 54
  cell files **byte-identical** to the lead's cold run. The first pass met 138 misses: the rungs
  that had failed in the lead's run (main's build does not remember failures), now failed at
  once by the stand-in and remembered; later passes started no ngspice:

  | warm pass (54 cell-corners, 3 threads) | wall s | CPU s |
  |---|---|---|
  | before the two changes below | 3.5, 3.9 | 7.9, 8.5 |
  | after (first pass builds the key index) | 5.0, then 1.9, 2.2 | 5.7, then 1.9, 2.3 |

  A profile of the warm pass showed SHA-256 of the cache keys at 53 % of its time (every lookup
  hashed the 0.75 MB OSDI binary and the model card) and `corner_vdd` at 26 % (it parsed a
  38 000-line kit Liberty for every cell x corner job). Now the key is remembered in
  `<cache>/index/` under the included files' identities (path, device, inode, size, mtime,
  ctime; a file changed in the last 2 s is always hashed; the key itself, and so every entry in
  the shared cache, is unchanged), and `corner_vdd` reads each file once per process. What is
  left is mostly fixed per run (the 7 MB extracted netlist of each flavour, 35 %, and the nine
  kit Liberty files read one after another in `write_liberty`, 16 %; reading those in parallel
  would be a small change in src/flow.rs). Extrapolated to all 189 cell-corners: about 4 s
  (the fixed part once, the rest x 3.5), within the 5 s target.
- The issue's targets: warm at most 5 s is met on 54 cell-corners (2 s) and extrapolates to
  about 4 s for all 189; **cold at most 2 minutes on 8 cores is not met**, by a factor of 7 or more, with the current decks. Option 1 above gives
  about a fifth; the rest would need fewer or smaller simulations (for example pin capacitance
  in every state of the other inputs at one reference corner, and in the worst state only at the
  others, a method change to be proven first).
