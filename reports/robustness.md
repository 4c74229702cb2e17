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
| Two runs at once on one cold cache | the same selection twice in parallel, one cache | both byte-identical to the reference, and 5 ngspice processes between them against 4 for one run alone (the extra one is the version probe): a process that misses the cache takes `<cache>/locks/<key>` (created exclusively, with its pid and host) before running the deck, and another that needs the same deck waits for the entry. A lock whose holder is dead (no such pid on this host) or older than ten times the deck's time limit is removed (`src/spice/lock.rs`, `one_holder_and_stale_locks_are_taken_over`); the killed run's lock above is taken over this way on restart. Before the locks both runs ran every deck (harmless with atomic entries, but twice the CPU) |
| Cache entry cut short | half of a stored entry's bytes (as a writer without the rename would leave) | "unreadable cache entry ... running ngspice again"; ngspice runs and the entry is replaced (`an_unreadable_entry_is_run_again_and_replaced`) |
| Write fails while remembering a failure | (code path) | the run's own ngspice error is reported, the storage problem is a warning |

The whole test costs about 20 s (four small runs, one or two ngspice processes at a time).

**Key index.** For speed, a deck's cache key is also remembered in `<cache>/index/` under a
hash of the deck and its included files' identities (path, device, inode, size, mtime, ctime).
Editing a file in place changes its ctime (set by the kernel, not by tools), replacing it gives
another inode, so a changed kit file never reaches a stale key; a file changed within the last
2 s is always hashed by content (timestamps are coarse: a same-size rewrite within one tick
could keep them). The cache key itself is unchanged (`the_key_index_follows_file_contents`).

## Remembered failures and load-independent time limits

A failing rung of a settings ladder used to be paid again on every rerun (failures were not
cached). Now `Cache::run` stores the outcome of a deterministic failure (how ngspice ended, its
log, its output files) in `<cache>/failed/<key>.json.gz` and next time judges that outcome again
with the runner's current rules, without ngspice: the same error ("failure remembered in ..."),
or, if the rules have changed so that the outcome is now a success, a normal entry that replaces
the record (`a_remembered_outcome_is_judged_again`). The verdict is never what is stored. Deterministic
means: ngspice exited with an exit code (an error it reported, a missing output), or it was
stopped at its time limit after using the whole limit in **CPU** time. Why that is sound: the key
covers the deck text, every include, the OSDI binary and the ngspice version, and ngspice runs on
one thread, so the same deck fails the same way; a run that needed more CPU than the limit needs
it again, and its wall time is at least its CPU time. Not remembered: a run ended by a signal, or
one stopped before using its limit in CPU time. A remembered stop is reused only under a time
limit no larger than the CPU time it used (raise a deck's limit and it runs again).

While measuring this, one hazard showed: the time limits were **wall-clock**. Under the shared
machine's load (load average 13-15 on 8 cores during this work), an operating point that fails
or succeeds in 5 s of CPU could be stopped at the 10 s limit, and the ladder moved on to another
rung: which rung's value reaches the Liberty then depended on the load. The runner now limits
ngspice's CPU time (read from `/proc/<pid>/stat`), with a wall-clock backstop at ten times the
limit (and the plain wall limit where `/proc` cannot be read). Tests: `cpu_time_of_a_busy_process_is_read`,
`a_deterministic_failure_is_remembered_and_a_starved_stop_is_not` (a bogus model is remembered;
a deck stopped at a zero limit is not; a deck of 10^9 time steps is stopped at 1 s of CPU time and
remembered, and runs again under a 2 s limit). The effect on rerun time is in reports/performance.md.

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
