# Robustness: interruption, sharing, bad inputs, fuzzed readers

What was tried and what `jleak` did. The tests named here run in `make test`
(`tests/interrupted_flow.rs`, `tests/bad_inputs.rs`, `tests/fuzz_readers.rs`, and unit tests in
`src/spice/cache.rs`, `src/spice/runner.rs`, `src/cell/states.rs`).

## Outputs and the cache under interruption and sharing

Every file `jleak` writes goes through `write_atomic` (`src/spice/cache.rs`): a hidden temporary
file `.<name>.tmp-<pid>-<n>` in the same folder, then a rename. That covers cache entries,
remembered failures, the ngspice version memo, every per-cell Liberty file, the merged libraries,
and (since this work) the reports and SVGs that `flow`, `fit`, `prove-stacks`, `kit-compare`
and `components` write (they used `std::fs::write`). A reader sees the old file or the new one.

| Fault | How | Result |
|---|---|---|
| SIGKILL mid-run | `jleak liberty` DHLx1 R SS 150 C in its own process group with a cold private cache, killed (group: jleak and its ngspice) once the first cache entry lands, then run again | no `.lib` left by the killed run; the restart reuses the landed entry, runs the rest and writes Liberty byte-identical to an uninterrupted run on another cold cache (`killed_and_restarted_or_shared_runs_write_the_same_liberty`) |
| Two runs at once on one cold cache | the same selection twice in parallel, one cache | both byte-identical to the reference, and 5 ngspice processes between them against 4 for one run alone (the extra one is the version probe): a process that misses the cache takes `<cache>/locks/<key>` (created exclusively, with its pid and host) before running the deck, and another that needs the same deck waits for the entry. A lock (written whole: its holder's pid and host go into a file of their own, which is then hard-linked into place) whose holder is dead (no such pid on this host) or older than the hang-breaker is removed (`src/spice/lock.rs`, `one_holder_and_stale_locks_are_taken_over`); the killed run's lock above is taken over this way on restart. Before the locks both runs ran every deck (harmless with atomic entries, but twice the CPU) |
| Cache entry cut short | half of a stored entry's bytes (as a writer without the rename would leave) | "unreadable cache entry ... running ngspice again"; ngspice runs and the entry is replaced (`an_unreadable_entry_is_run_again_and_replaced`) |
| Write fails while remembering a failure | (code path) | the run's own ngspice error is reported, the storage problem is a warning |

The whole test costs about 20 s (four small runs, one or two ngspice processes at a time).

**Key index.** For speed, a deck's cache key is also remembered in `<cache>/index/` under a
hash of the deck and its included files' identities (path, device, inode, size, mtime, ctime).
Editing a file in place changes its ctime (set by the kernel, not by tools), replacing it gives
another inode, so a changed kit file never reaches a stale key. Timestamps are coarse (a
same-size rewrite within one tick of the clock can keep them), so a key is remembered only for
files whose last change came before a stamp file written in the index just before their
contents were read (for files with whole-second times, such as the kit's, before the stamp's
second): any later change then has a change time at or after the stamp's, and another identity.
No time window is involved. The cache key itself is unchanged
(`the_key_index_follows_file_contents`: a file rewritten at once with other contents of the
same size never gets a stale key; the kit's model card is served from the index).

## Count limits, failure kinds and one retry ladder

No characterised number depends on how fast or how loaded the machine is: every limit on an
ngspice run is a count written into its deck (`src/spice/limits.rs`), a failed run carries a
kind classified once by the runner from ngspice's output and exit, every retry ladder is one
`Ladder` (`src/spice/ladder.rs`) that moves to its next rung by that kind, and the cache keeps a
failure only when the same deck fails the same way again. Before, the runner stopped ngspice at
a CPU-time limit set per deck (10 s to 1 800 s at 26 sites), the delay decks moved from
trapezoidal to gear integration after 150 s of CPU, a stuck operating point moved down the
leakage ladder after 10 s, ladders decided on the message text, and a stop at a limit was
cached as a deterministic failure.

### What ngspice 45 counts, measured

Measured on decks of the project's own runs (DHLx1, DFFHQNx1, DLLx2, DFFLQNx1 R at FF −40 C;
DHLx1 timing at TT 25 C; 59 operating-point decks, 47 set-up transients, 28 delay decks) and on
small decks of our own:

| Stage | What bounds it | Measured |
|---|---|---|
| Newton solve of an operating point | `itl1`, taken as max(itl1, 100) | successful seeded state operating points needed up to 2 359 iterations at FF −40 C (itl1 5 000 in the decks, 2.1 times that); at itl1 500, 4 of 33 that converge fail and 3 others "converge" by dynamic gmin stepping into the flipped latch state |
| dynamic gmin stepping, Gillespie source stepping | their own step arithmetic (a step factor that shrinks to a floor): deterministic, no count of their own; each Newton solve capped by `itl2`/`itl1` | 21-117 gmin steps, 7-27 source steps; a failing operating point ends on its own after 52 700-56 200 iterations (3.7-11.6 s of CPU on a loaded machine) |
| true gmin stepping | 9 trials | 5 910 iterations |
| ngspice's transient op (`optran`) | its time loop ends at its final time (10 µs) or when its step underflows: **no count**, and `stop after` does not reach it | in 26 of 26 failing state operating points it failed at its first point (a fixed 35 350 iterations); where it advances it took up to 129 756 iterations; on a switch whose node flips itself it ran for more than 2 minutes (tests/cases/failure-kinds/no_convergence.sp without `optran` off) |
| transient time point | `itl4` (10) per point; a failed point cuts the step by 8; "timestep too small" below 1e-11 times the maximum step | at most 0.24 rejected points per accepted one (0.071 over a whole delay deck) |
| transient | `stop after N`: the written points of each analysis; points before a `tran` start time are neither written nor counted | a 10^12-point transient stopped at exactly N accepted points (1 000 / 10 000 / 50 000), "condition met", "simulation interrupted", exit 0 |

Consequences in the decks:
- **Every deck runs from t = 0** so that its count covers every point: the three decks that wrote
  from a start time (`cell_tran.sp`, `timing_delay.sp`, `validate_leakage_tran.sp`) now run from
  0 with the maximum step the start time gave them, and the runner keeps the rows from that time
  on (`Deck::window`). Measured on 5 delay and 3 set-up decks, and on the four committed samples
  below: the same time points, the same rows, byte for byte.
- **The transient op is off** in the state, validator and inverter operating points
  (`optran 1 1 1 0 10u 0`: Newton, gmin and source stepping kept). On the 59 decks above the same
  33 operating points converge with it off as with it on (no successful state operating point
  used it), and failing ones end after at most 20 813 iterations instead of 56 163. It stays on
  in the stack operating points, which some stacks need (their currents then come from a settled
  hold whose points are counted); there it has no count of its own, measured up to 339 950
  iterations for a six-temperature deck.
- **Every deck prints its counts** (`rusage`: Newton iterations, time points accepted and
  rejected); the runner reads them into each run's record, and `$JLEAK_RUN_LOG` appends every
  record as a JSON line (how the table below was collected over many processes).

### The counts chosen

Largest successful run per deck family, over 2 438 ngspice runs: the four committed samples
regenerated twice (7 cells R SS 150 C leakage and pin capacitance; DFFHQNx1, DHLx1, ICGx1 delay
at SS 150 C; DFFHQNx1, DHLx1 with every constraint table; the variants of three cells), the 7
cells R at FF −40 C (where the ladders run: 446 ngspice runs, 245 of them failing rungs),
ICGx1's whole tables at R TT 25, FF 0, SS 100 C and L FF 125 C, and `make test`:

| Deck family | Runs measured | Largest successful run (accepted time points) | Limit (time points per analysis) | Margin |
|---|---|---|---|---|
| `timing_delay.sp` | 224 | 2 637 | 20 000 | 7.6x |
| `timing_constraint.sp` | 1 160 | 1 336 at a 2 ps step; about 4 500 at the smallest step tried | 20 000 | 15x / 4.5x |
| `cell_tran.sp` | 330 | 781 | 10 000 | 12.8x |
| `pin_cap.sp` | 72 | 1 798; about 3 300 at the smallest step tried | 20 000 | 11x / 6x |
| `stack_tran.sp` | 7 | 1 268 | 10 000 | 7.9x |
| `variant_delay.sp`, `variant_sleep.sp` | 84, 7 | 3 253, 1 609 | 20 000, 20 000 | 6x, 12x |
| `validate_leakage_tran.sp` | 22 | 1 148 | 10 000 | 8.7x |
| `validate_timing.sp` | 10 | 5 790; the longest waits the deck allows need about 50 000 | 200 000 | 34x / 4x |
| `validate_pin_cap.sp`, `validate_path.sp` | 4, 1 | 10 034, 4 336 | 50 000, 50 000 | 5x, 11.5x |
| operating points, device and solver sweeps (`cell_op`, `cell_probe`, `inverter_op`, `validate_leakage_op`, `stack_op`, `device_sweep`, `solver_*`) | 493 | one point per analysis; `itl1` 5 000 where the decks always had it (fA tolerances), ngspice's default 100 elsewhere | 1 000 | - |

After issue 18 (the extracted capacitors controlling the step, every trial on its own time
line, the bracketing search's one- and two-trial decks, the settle and check decks): 3 681
constraint decks of DFFHQNx1 and DHLx1 at R SS 150 C (`make bench-constraints` and the
regenerated hot-corner sample), none failed, the largest 1 518 time points (a bisection deck of
DFFHQNx1's hold_rising at 320 ps), 13x under the limit, and at most 125 s of CPU.

`itl2` (50) and `itl4` (10) are ngspice's defaults, written into every deck. A trapezoidal delay
run that crawls (SDFHx2 at TT 25 C took 600 s of CPU before) now stops at its 20 000th point and
gear is tried: which rung wrote a table is a property of the deck, not of the machine.

**The hang-breaker** (`limits::HANG`, 3 hours of wall time) is no limit of the simulation: the
longest successful run measured took 125 s of CPU (a bisection constraint deck, on a loaded machine), and a
count-limited run's worst case is of the order of its count times the largest cost per point
measured (20 000 points at about 20 ms: 400 s). A stop there is a failure of kind `Hang` that
names the deck (cell, corner, scenario), is never cached and ends every ladder. A lock on a deck
that another process runs is taken over once its holder is dead or older than the hang-breaker.

### Failure kinds and the ladder

`RunFailed` carries a `FailKind`, classified once in `runner::classify`: an operating point that
ngspice gave up on ("The operating point could not be simulated successfully", "Transient op
failed", "op simulation(s) aborted") is `NaN` where its last node voltages hold NaN (ngspice says
so in no message; only its table of last node voltages shows `nan`), else `NoConvergence`; then
"timestep too small" (`TimestepTooSmall`), the `stop after` breakpoint's "condition met"
(`CountLimit`), NaN in a printed value or an output file (`NaN`), other words of a solution that
did not converge (`NoConvergence`), anything else (`Other`: a model or deck error, a missing
output, a signal); the hang-breaker gives `Hang`. A ladder's own check of a result (an output
not settled, a node off its level, currents that do not balance) is `Rejected`.

One `Ladder` replaces the hand-written retry loops (delay holds and integration attempts,
constraint and pin-capacitance steps, leakage transients, operating points and longer holds,
stack operating points and settled holds, sleep windows and settings, the validator's leakage,
pin-capacitance and timing decks, the reference inverter). Each names the kinds it moves on
after: the delay attempts `TimestepTooSmall` and `CountLimit`; the constraint and
pin-capacitance steps `TimestepTooSmall`; the settings ladders (leakage, stacks, variants,
validator) the simulator kinds and `Rejected`. `Hang` and `Other` end every ladder at once with
an error that lists each rung tried with its kind and names what was run.

Tests (`make test`):
- `tests/failure_kinds.rs`: one real deck per kind (tests/cases/failure-kinds/: an ideal switch
  whose node flips itself gives "timestep too small", the same switch with no operating point
  gives no convergence, a 0/0 behavioural source NaN, a 10^12-point sine stopped by `stop after`
  a count limit, the same sine without it a hang, a bogus model other); each gives its kind, is
  remembered and served again without ngspice, except the hang, which runs again; and each of
  the project's ladders either moves on to a deck that runs or stops with that kind, naming the
  deck.
- `tests/loaded_machine.rs`: DHLx1's set-up transient (R, SS 150 C), the test pinned to one core,
  run idle and again with three other ngspice processes on that core (which took 4.6 s of CPU
  meanwhile): the same ending, the same counts, the same output files, byte for byte; and the
  same deck with a 150-point count, stopped at exactly 150 points both times.
- `tests/icg_clock_fall.rs`: ICGx1's CLK-fall deck with ENA=0 and SE=0 (seven loads, R TT 25 C,
  extracted), which stopped at every rung before, runs once, on its first (trapezoidal) rung,
  in 2 171 time points.
- `src/spice/cache.rs` (`a_failure_by_count_is_remembered_and_a_hang_is_not`), `src/spice/ladder.rs`
  (moving on by kind, never on a hang; kinds kept through context and nested ladders).

### The committed samples, regenerated

With the count limits alone (built at 81deace), cold, on this loaded machine: the four committed
samples (`liberty/jleak_SEQ_RVT_SS_150C.lib`, `tests/cases/timing_sample.lib`,
`liberty/jleak_VARIANTS_RVT_SS_150C.lib`, `tests/cases/timing_hot_sample.lib` =
`liberty/jleak_SEQ_RVT_SS_150C_timing.lib`) came out **byte-identical**. So did the Liberty of
the 7 cells R at FF −40 C (446 ngspice runs, 245 failing rungs), written by the code before and
after: 790 s before (CPU limits, the transient op on), 513 s after. The fix of ICGx1's CLK-fall
deck (the extractor's 10 µOhm resistors merged, reports/timing.md) then changed 159 values of
the samples, by at most 0.023 % (no constraint value): every one is listed with its old and new
number in reports/sample-changes-issue17.md, and the samples are regenerated.

The wall-time assertions of two tests became counts: the kit Liberty parse test checks that
every cell group of the file is read (its speed is `make bench-liberty`'s, a benchmark that
prints parse time per MB and the ratios for 2, 4 and 8 times the text: 2.2, 4.8, 9.5 here), and
the interrupted-flow test waits for the first cache entry or for jleak's end, with no time of
its own.

## Bad inputs

Each case runs the release binary (`jleak liberty --cell DHLx1 --flavour R --corner SS --temp 150`)
against a copy of the kit's layout in a temporary folder: `$PDK_ROOT/asap7` and
`$FLOW_HOME/platforms/asap7/lib/NLDM` made of symbolic links to the real kit, with the one file
under test written in place of its link after mutating the real file's text in the test. No kit
file is in the repository. Stand-ins for ngspice are the scripts `tests/cases/ngspice-fails` and
`tests/cases/ngspice-unsettled`. Every case checks a non-zero exit, no panic, the message parts
shown, and that no `.lib` file exists under the output folder. (`<tmp>` is the test's folder.)

| Input | jleak's error (first line) |
|---|---|
| CDL truncated at a line end inside DHLx1's subckt | `asap7sc7p5t_28_R.cdl line 1394: .SUBCKT DHLx1_ASAP7_75t_R without .ENDS` |
| CDL device line with its source and bulk cut off | `asap7sc7p5t_28_R.cdl line 1395: expected a bulk node in the statement, found `MM5 pd1 D nmos_rvt`` |
| Cell missing from the CDL (subckt renamed) | `<tmp>/pdk/asap7/netlist/asap7sc7p5t_28_R.cdl and <tmp>/.../asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: cell DHLx1_ASAP7_75t_R in the kit CDL: asap7sc7p5t_28_R.cdl: no subckt DHLx1_ASAP7_75t_R` (both paths added in this work) |
| Cell missing from the Liberty (TT cell group renamed) | `<tmp>/...cdl and <tmp>/.../asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: cell DHLx1_ASAP7_75t_R is missing from kit Liberty asap7sc7p5t_SEQ_RVT_TT_nldm_220123` |
| Pin mismatch: CDL port D renamed DATA | `<tmp>/pdk/asap7/netlist/asap7sc7p5t_28_R.cdl line 1394: .SUBCKT DHLx1_ASAP7_75t_R has ports ["CLK", "DATA", "Q", "VDD", "VSS"]; expected the pins of DHLx1_ASAP7_75t_R in <tmp>/.../asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: ["Q", "CLK", "D", "VDD", "VSS"] (D only in Liberty, DATA only in CDL)` (new check in the catalogue; before, the mismatch surfaced as "pin D is not a port of the CDL subckt" while building a deck, without file or line) |
| Liberty (TT, read by the catalogue) truncated at a line end inside DHLx1 | `<tmp>/.../asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib:7084: expected an attribute, a group or '}' closing 'leakage_power' of line 7081, found end of file` |
| Liberty (SS, read for the corner) with DHLx1's `{` replaced by `%` | `<tmp>/.../asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib:7061: expected an attribute, a group or '}' closing 'library' of line 35, found '%'` |
| `--corner XX`, `--flavour Q`, `--cell DFFX9` | `invalid value 'XX' for '--corner <CORNER>': unknown corner 'XX': expected SS, TT or FF`; the same for the flavour; `unknown cell 'DFFX9': expected one of [...] or ASYNC_DFFHx1` |
| `$PDK_ROOT` unset; `$FLOW_HOME` unset; `$FLOW_HOME` pointing nowhere | `environment variable $PDK_ROOT is not set; it must point at the installation that holds asap7`; the same for `$FLOW_HOME`; `$FLOW_HOME/platforms/asap7/lib/NLDM = <tmp>/nowhere/... does not exist or is not a folder` |
| ngspice not on `$PATH` | `ngspice not found on $PATH (...); install ngspice 45 with OSDI support`, one line, before any work (new: `write_liberty` checks ngspice first; before, the same message was repeated through every rung of the transient ladder) |
| ngspice failing every deck (stand-in: prints `Error: ...`, exit 1) | `cell DHLx1_ASAP7_75t_R at SS 0.63 V 150 C: the transient that sets up states [...] failed:` followed by every rung (start, rails, options), each naming `decks/cell_tran.sp`, quoting ngspice and the kept run folder |
| Settle that never converges (stand-in: every operating point reports no convergence; transients run in the real ngspice with every written current scaled by 1 + t / 10 µs, so no hold settles, within its window or against a longer hold) | `... no operating point (together: ...; alone: ...), and the transient: no settled end of hold:` then `10 µs hold: cell DHLx1_ASAP7_75t_R at SS 0.63 V 150 C, state 0 (CLK=0 D=0 Q=0): VDD current still moving: 2.75e-8 A then 3.19e-8 A over the window`, the same for the 100 µs and 1 ms holds (`386 %` and `805 %` from the previous hold's mean): an error naming cell, corner, state and decks, not a value |

The 12 cases take about 5 s (only the last runs real ngspice: two transients).

## Fuzzed readers

`tests/fuzz_readers.rs` mutates kit text with a seeded SplitMix64 generator, 1-4 mutations per
input: truncation at a random byte, a random byte overwritten, a syntax token inserted (`{ } ( )
" ; \` line continuation, `.SUBCKT`, `.ENDS`, `nfin=`, `1e999`, `nan`, invalid UTF-8 bytes,
`cell (`, `function : "`, `(((((((((` ...), 1-16 random bytes inserted, up to 200 bytes deleted,
a line deleted, duplicated or swapped with another. Inputs, in equal shares: the whole R CDL
(`parse_cdl`); DHLx1's subckt from the extracted R netlist (`parse_extracted`, then
`flatten_extracted`); the TT Liberty header with one of the seven product cells (`parse_liberty`,
then, when it parses, the catalogue entry `cell_info` and `Behaviour::of(..).states()`); Liberty
boolean expressions (`Expr::parse`, then `equivalent`). Added after the first three runs below:
a damaged CDL that parses goes on to `cell_info` for the seven cells, and a damaged Liberty tree
that parses goes through the writer (`library_group`, `cell_group` for every cell with made-up
numbers, `write_group`), whose output must parse again (a panic otherwise). Each input runs under `catch_unwind`; one
that panics is saved to the test's temporary folder and fails the test.

| Run | Inputs | Seed | Time | Panics |
|---|---|---|---|---|
| `make test` (default, now with the writer round-trip: 154 trees) | 3 000 (735 CDL, 722 extracted, 770 Liberty of which 150 parsed and 144 reached the state enumeration, 773 expressions) | 2026 | 7 s | 0 |
| longer run | 60 000 (15 004 CDL, 14 958 extracted, 15 098 Liberty of which 2 927 parsed and 2 778 reached states, 14 940 expressions) | 7 | 149 s | 0 |
| with writer round-trip and CDL catalogue entries | 40 000 (10 122 CDL giving 15 421 catalogue entries, 10 071 extracted, 9 874 Liberty of which 1 942 parsed, 1 862 reached states and 1 989 trees were written and read back, 9 933 expressions) | 3 | 72 s | 0 |
| `make fuzz` | 100 000 (24 964 CDL, 25 080 extracted, 24 868 Liberty of which 4 944 parsed and 4 727 reached states, 25 088 expressions) | 1 | 200 s | 0 |

In all, 203 000 inputs; none panicked, and the slowest took 41 ms. One overflow was found by reading what the fuzzer
reaches rather than by a panic: `Behaviour::states` enumerates `1u32 << n` input assignments, which
overflows (a panic in debug builds, a wrong loop in release) for a damaged Liberty cell with 32 or
more input pins, and takes 2^n steps well before that. It now refuses more than 16 inputs with an
error naming them (`too_many_inputs_is_an_error_not_an_overflow`). The Liberty and expression
parsers already limit nesting depth (their own tests), so deep nesting is an error, not a stack
overflow.

## Noticed, not fixed

- Every failed ngspice run keeps its run folder under `$TMPDIR/jleak-spice` for inspection, and a
  settings ladder fails several rungs per state by design: one 3-cell run at FF -40 C left 99
  folders; the shared folder held 1 022 folders (52 MB) during this session. Nothing removes them.
  A remembered failure quotes the folder of the run that failed first, which may be gone.
- Errors from the settle ladders nest every rung's message inside the fallback's message (the
  unsettled case above is about 60 lines, with the same rungs quoted twice). Correct, but long.
- CDL and extracted-netlist errors name the file by its name only; Liberty errors by full path.
- A write killed between creating its temporary file and the rename leaves the hidden
  `.<name>.tmp-<pid>-<n>` file; nothing cleans those up (they are never read).
- SDFHx2 R at FF -40 C failed in a profiling run: state 24 (`CLK=1 D=1 SE=0 SI=0 QN=0`) found no
  operating point on any rung, and its transient hold had drifted 0.56 % (bound 0.5 %), so the
  flow stopped with an error (as it must). For the lead (src/cell/leakage.rs).
- `write_liberty` collects every cell x corner result before merging, so one cell that fails
  stops the merge of every library, also of the flavour/corner groups whose cells all
  succeeded (a long `make liberty` that fails late leaves per-cell files and no merged library).
  Merging each complete group and then reporting the failures would keep those (src/flow.rs,
  the lead's).
- The pin-capacitance tests and this report's timings run on a machine shared by several agents:
  wall times here vary by 2x between runs, and even ngspice CPU time by about 25 %.
