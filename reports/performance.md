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

## Cost growth: cells at one corner (R, SS 150 C)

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

## Cells x corners: DHLx1 R at the six sign-off corners

| cells | corners | states | cold s | cold ngspice runs (failed) | ngspice wall s ok / failed | ngspice CPU s | cold s per state | warm s | warm ngspice runs | warm s, failures forgotten (runs) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 6 | 36 | 47.6 | 62 (21) | 53 / 58 | 61 | 1.32 | 0.69 | 0 | 24.2 (21) |

SS/FF x 150/125/-40 C. At SS 150 C alone the cell costs 5 s of CPU; the six corners cost 61 s,
not 30: at -40 C the operating points and transients fail on several rungs of their settings
ladders before one succeeds (21 of 62 runs failed, 58 s of the 111 s of ngspice wall time).

## Failure-heavy corner: R at FF -40 C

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

## Profile: where the time goes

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

Two measured options, not applied (they change the pin-capacitance method, whose owner decides):

1. Drop the cross-check edges 5-6 (the slow ramp) from production pin-capacitance decks and keep
   that cross-check in `tests/pin_cap_kit.rs`: on SDFHx2's CLK pin (8 instances, SS 150 C) the
   deck's CPU time went from 22.9 s to 16.5 s (-28 %), and every written row up to the end of the
   measured edges was identical. With pin capacitance at three quarters of the cost, about -21 %
   of the cold total.
2. Split a cell's pin-capacitance deck per pin: SDFHx2 at SS 150 C took 105.5 s of CPU as one deck
   and 100.7 s as four (22.9 + 25.8 + 26.4 + 25.5): no saving in CPU (the cost is linear in
   instances), but the longest job becomes a quarter, which shortens the tail of a cold run on
   many cores.

## The whole product, 21 cells x 9 corners (extrapolated, not measured)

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
