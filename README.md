# Jetstack Leakage

A Rust tool (`jleak`) that characterises hot-corner, state-dependent leakage of ASAP7
sequential cells from the project's own ngspice runs, for library and timing engineers who
sign off at SS and FF, −40, 125 and 150 C.

## Set-up on a fresh machine: two commands

```sh
make run     # the main job on a small default: R flavour, SS corner -> out/run/ (device fit,
             # stack proof, and out/run/lib/jleak_SEQ_RVT_SS_150C.lib with DFFHQNx1 at 150 C)
make test    # the test suite (unit, kit readers, lecture cases, ngspice, OpenSTA and Yosys)
```

Both build with cargo, which fetches every Rust dependency from crates.io itself, and work
with an empty HOME: where `RUSTUP_HOME` is unset and HOME has no `.rustup`, the Makefile points
it at `/root/.rustup` (where this kind of machine keeps its toolchains), and where HOME has no
`.cargo`, cargo gets a `CARGO_HOME` of its own (`.cargo-home/`, ignored). They need what the
`chip` machine image provides: `cargo`, `ngspice` (45, with OSDI), the ASAP7 kit under
`$PDK_ROOT/asap7` and the kit Liberty under `$FLOW_HOME/platforms/asap7/lib/NLDM`. A missing
variable or file is an error that names it; the tests also need `sta` (OpenSTA 3.1) and
`yosys` (0.69) on PATH.

`.ci/run` installs what it uses that a machine may lack (Debian packages with `apt-get`, only
where missing; crates through cargo), checks the tools and the kit that only the image brings
with a clear error, runs `make test`, prints its summary line, and then prints `UNMET.md`.

## What is not met, and the spec

- **`UNMET.md`** is the one list of what is not met: every figure short of its bound and every
  row, cell and fault of the spec not built yet, with the measured value and what measures
  it. CI prints it with its row count; `make release` refuses, naming the rows, while it holds
  one. Every change updates it.
- **`src/spec.rs`** holds the product's specified values: the sign-off corners (SS and FF at
  −40, 125, 150 C) and the shipped ones (TT 25, FF 0, SS 100 C), the supply per corner (0.63 /
  0.70 / 0.77 V, checked against the kit's Liberty headers), the tolerances (5 % worst against
  transistor-level runs, 10 % over whole paths, kit medians 10 % extracted / 25 % plain for
  timing and 50 % for leakage), derates (none), and the SPEF that goes with each corner (one
  extraction, `sta/path_design.spef`, for all). The timed designs' constraints are SDC files
  (`sta/path_design.sdc`, `sta/pipeline.sdc`, `yosys/constr.sdc`) that OpenSTA and the ngspice
  replay read alike. **`tests/spec.rs`** types the spec once and compares every use with it:
  the spec module, the tolerance constants in code, the corners of every Makefile target (as
  `make -n` expands them), the SDC and Tcl, derates, the SPEF pairs and the kit's supplies; a
  value changed in any one place fails it.

## What it does now

- **Kit readers** (nom): the CDL and extracted `.sp` netlists (`src/netlist`), the kit's
  Liberty (`src/liberty`), and a cell catalogue (`src/cell`) of the seven product cells in R, L
  and SL, with pins, functions, ff/latch/clock-gating groups and the kit's leakage `when`
  states, all read by code. `jleak catalogue` lists them.
- **Device tables** (`src/spice`, `src/device/table.rs`, `decks/device_sweep.sp`): one ngspice
  process per flavour x corner sweeps nmos and pmos over Vgs, Vds, Vsb and all temperatures,
  recording all four terminal currents. Results are cached under `.cache/jleak` (or
  `$JLEAK_CACHE`), keyed by the SHA-256 of the rendered deck, every file it includes (model
  card, OSDI binary) and the ngspice version.
- **Model fit** (`src/device/fit.rs`): the lecture-69 model
  `Isub = Ioff·10^((Vgs + η(Vds − Vdd) − kγ·Vsb)/S)` and the drain-term model (times
  `1 − e^(−Vds/VT)`), per flavour, type, corner and temperature, with uncertainties; junction
  and gate components as tables; temperature laws for temperatures the fit never saw.
- **Stack model** (`src/stack`): a general series-stack solver (KCL at every internal node,
  Newton with line search) that takes either model, proven against ngspice operating points.

- **Cell states** (`src/cell/states.rs`): every reachable state of each cell enumerated from
  its kit Liberty function (ff/latch/statetable, clear/preset, pin functions), with the input
  sequence that sets it up (a capture, one active edge or a forcing level, then inputs moved
  one by one without disturbing the stored value). The set equals the kit's `when` list for
  all seven cells (a test compares them as boolean functions).
- **State leakage in ngspice** (`src/cell/leakage.rs`, `decks/cell_tran.sp`,
  `decks/cell_op.sp`): one instance per state in one transient (the switching sequence, a
  10 µs hold), then a DC operating point seeded with the hold's end. The operating point is
  accepted only if every node keeps its logic level, the outputs are right and the currents
  balance; where no operating point converges (at −30 C and below some ops of the kit model
  end in NaN), the state gets transients of its own with 10 µs, 100 µs and 1 ms holds whose
  currents are time-averaged (`meas AVG`), and is sampled once its VDD current settles
  (< 0.5 % between the halves of a window, or between two holds a decade apart). Failures
  name cell, state, corner and deck.
- **Own solver** (`src/solver`, `decks/solver_devices.sp`, `decks/solver_caps.sp`):
  backward-Euler MNA transient with damped Newton and dense LU (nalgebra) on interpolated
  ngspice device tables (channel, gate and bulk currents; 0 and 125 C held out), runs each
  state's power-up and switching sequence and settles to a stated criterion. Against ngspice
  over 1104 states at held-out temperatures: median 0.05 %, worst −1.76 %; 16–27x faster
  (`reports/solver.md`). `--engine native` makes it the source of the Liberty's leakage.
- **Pin capacitance** (`src/cell/pin_cap.rs`, `decks/pin_cap.sp`): charge integration on the
  kit's extracted netlists, worst case over the states of the other inputs.
- **Liberty** (`src/liberty/writer.rs`, `src/cell/library.rs`): one file per cell and corner
  (`out/lib/<corner>/<cell>.lib`), merged per flavour and corner
  (`out/lib/jleak_SEQ_<RVT|LVT|SLVT>_<corner>.lib`). Header syntax, pg_pins, pin functions and
  ff/latch/statetable groups come from the kit's Liberty by code; every number is ours.
  Checks: `sta/` (OpenSTA reads every file without a warning; report_power equals the sum of
  the forced states), `yosys/` (dfflibmap maps flops and latches onto our cells).
- **Timing, delay arcs** (`src/timing`, `decks/timing_delay.sp`; `jleak timing`,
  `jleak liberty --timing`, `make timing`): cell_rise/cell_fall/rise_transition/fall_transition
  on the kit's 7x7 templates for every rising_edge, falling_edge, combinational (latch D to Q,
  ICG CLK to GCLK), clear and preset arc the kit's cell has, measured in ngspice from the
  extracted (default) or CDL netlists; input edges shaped by the kit's driver waveform, thresholds
  and units from the kit's header, set-up sequences found from the cell's function. Written as
  `out/lib/<corner>/<cell>_timing.lib` and `out/lib/jleak_SEQ_<flavour>_<corner>_timing.lib`
  (leakage and capacitance as above, plus templates, arcs and `max_capacitance`); against the
  kit in `reports/timing.md`.
- **Timing, constraint arcs** (`src/timing/constraint`, `decks/timing_constraint.sp`;
  `jleak constraints`, `make constraints`, and `jleak timing --constraints` to write them into
  the library): setup/hold, recovery/removal, non_seq_setup/hold (DFFASRHQNx1's RESETN against
  SETN released together) and min_pulse_width as pass/fail boundaries in ngspice (pass:
  the output's 50 % crossing within 1.1x the relaxed delay, and staying there; each trial on
  its own time line, each output window read over its time points and at its ends), to 0.5 ps;
  against the kit in `reports/timing-constraints.md`. The **bracketing search**
  (`src/timing/constraint/bracket.rs`, the default) measures a table's points in waves, each
  predicted from its measured neighbours and closed where the trials' margins put the
  boundary, from the start state as its switching sequence left it, played once
  (`src/timing/constraint/settle.rs`); the **bisection** (`--search bisection`) is the first
  method, kept as the reference. `jleak bench --constraints` (`make bench-constraints`) runs
  the same tables both ways in one run (reports/performance.md).
- **Components** (`jleak components`, `decks/cell_probe.sp`): each state's VDD current split
  into channel, gate and junction/GIDL currents by following the measured terminal currents
  of every device (a 0 V source on each terminal).
- **Validator** (`jleak validate LIB`, `src/validate`): plays every leakage value and pin
  capacitance of a written Liberty back in ngspice with its own decks, states read from the
  library's `when` strings; 5 % tolerances; planted faults in tests (`reports/validation.md`).
  With `--timing`, the delay arcs at off-grid table points against its own ngspice runs
  (`decks/validate_timing.sp`) and each timing_sense against the measured directions; with
  `--path`, `sta/path_design.v` timed by OpenSTA (SPEF, SDF written and read back) against the
  same design in ngspice; timing faults and Yosys' timing-driven abc in
  `tests/timing_validate.rs` (`reports/timing-validation.md`).
- **Kit comparison** (`jleak kit-compare`): per state against the kit's tables at its shipped
  corners, with the kit's own INVx1 as a device-level reference that shows where the offset
  lies (`reports/liberty.md`).
- **Robustness and speed**: atomic outputs, a cache safe under SIGKILL and sharing, clear
  errors on bad inputs, fuzzed readers, `jleak bench` (`reports/robustness.md`,
  `reports/performance.md`).
- **Stack-forcing variants** (`src/variant`, `decks/variant_sleep.sp`,
  `decks/variant_delay.sp`): derived by code from the kit's CDL cells: split footer (the
  leakiest off devices, ranked by their measured off current, each replaced by two series
  devices), a delay-aware split (only devices whose split alone adds ≤ 5 % delay) and a sleepy
  keeper (higher-Vt sleep header/footer with keepers on shared virtual rails, SLEEP pin).
  Leakage per state in active and sleep mode, retention through sleep, CLK→output delay, their
  Liberty (SLEEP as a signal pin), `reports/variants.md`. DFFHQNx1, DHLx1 and ICGx1 (CLK→GCLK
  with ENA=1). ngspice for the reported numbers; the own solver (tables per device family, so
  the sleep devices' higher-Vt flavour too) computes the same states beside it.

Reports with measured numbers: `reports/device-fit.md`, `reports/stack-model.md`,
`reports/liberty.md`, `reports/leakage-components.md`, `reports/solver.md`,
`reports/validation.md`, `reports/variants.md`, `reports/performance.md`,
`reports/robustness.md`. A small Liberty sample is committed in
`liberty/`.

## Commands

| command | what |
| --- | --- |
| `jleak catalogue [--json]` | product cells, pins, kit leakage states |
| `jleak sweep --flavour R --corner TT [--json]` | device sweeps (cached) |
| `jleak fit --flavour R,L,SL --corner SS,TT,FF [--report F] [--json]` | model fits |
| `jleak stack --flavour R --type n --corner SS --temp 150 --depth 3 [--gates off,on,off]` | one stack: models and ngspice |
| `jleak prove-stacks --flavour ... --corner ... [--temps 0,125] [--report F]` | all stacks of depth 2-4 |
| `jleak liberty --cell DFFHQNx1 --flavour R --corner SS --temp 150 -o out/ [--engine ngspice\|native]` | Liberty per cell and corner, merged per flavour and corner (`--cell all`, `--signoff`, `--shipped`) |
| `jleak timing --cell all --flavour R --corner SS --temp 150 [--shipped] [--netlist extracted,cdl] -o out/ [--report reports/timing.md]` | Liberty with delay arcs per cell and corner, merged; at shipped corners the error against the kit's tables |
| `jleak timing --cell all --flavour R,L,SL --corner TT --temp 25 --shipped --netlist extracted,cdl --points diagonal -o out/timing-kit --report reports/timing.md` | the delay arcs at the diagonal of each table only (7 of 49 points), compared with the kit; no Liberty written |
| `jleak timing ... --constraints [--search bracketed\|bisection]` | the same, with the constraint arcs measured at every table point |
| `jleak constraints --cell all --flavour R --pvt TT_25C,FF_0C,SS_100C --netlist cdl,extracted [--points all\|diagonal] [--search bracketed\|bisection] --out out/constraints [--report reports/timing-constraints.md]` | constraint arcs, compared with the kit |
| `jleak merge -o LIB FILES...` | merge per-cell Liberty files of one flavour and corner |
| `jleak validate LIB --corner SS --temp 150 [--flavour R (default: from the cell names)] [--netlists CDL] [--extracted SP] [--leakage-only] [--table]` | every leakage value and pin capacitance of a written Liberty replayed in ngspice with the validator's own decks; 5 % tolerances; exit 2 out of tolerance, 3 simulator failure (reports/validation.md) |
| `jleak validate LIB --corner SS --temp 150 --timing [--points 12] [--on-grid] [--cell NAMES] [--table]` | delay arcs at off-grid (or grid) points replayed in ngspice, timing_sense checked; 5 %; exit 2/3 as above (reports/timing-validation.md) |
| `jleak validate LIB --corner SS --temp 150 --constraints [--points 3] [--cell NAMES]` | the library's constraint tables (setup/hold, recovery/removal, non_seq, min_pulse_width) at transitions between their index values: the characteriser's search run again in ngspice on the extracted netlist against the library's interpolation; 5 %; exit 2 beyond |
| `jleak validate LIB --corner SS --temp 150 --path [--path-sdc sta/path_design.sdc] [--sdf F]` | sta/path_design.v under its SDC (clock 1000 ps, input transition 20 ps, load 2 fF; read by OpenSTA and by the ngspice replay alike): OpenSTA arrivals (Liberty + the corner's SPEF, then its own SDF read back) against ngspice; 10 % |
| `jleak kit-compare --flavour R,L,SL [--report reports/liberty.md]` | Liberty at the kit's shipped corners, compared per state with the kit |
| `jleak components --cell all --pvt SS_150C,FF_M40C [--report F]` | per-state leakage components |
| `jleak variants --cell DFFHQNx1,DHLx1,ICGx1 --flavour R,L,SL --pvt SS_125C,SS_150C,FF_M40C` | variants: leakage, sleep, retention, delay (`out/variants/*.json`) |
| `jleak variants-publish [--report reports/variants.md]` | variants' Liberty and report from those results |
| `jleak flow --flavour R --corner SS --temp 150 --cell DFFHQNx1 --out out/run` | the whole flow for a selection |
| `jleak bench --pvt SS_150C --sizes 1,3,7` | the Liberty flow cold, warm and with failures forgotten (reports/performance.md) |
| `jleak bench --constraints [--cell DFFHQNx1,DHLx1] [--pvt SS_150C] [--tables setup,hold,min_pulse_width] [--report F]` | the constraint tables by the bisection and by the bracketing search in one run, each table on an empty cache: ngspice runs, trials, time points, CPU, their ratio, and the values' agreement (0.5 ps or 1 %) |
| `jleak settle --cell DFFHQNx1 --flavour R --corner SS --temp 125 --state "CLK=0 D=1 QN=0" [--check]` | one state through the own solver (final leakage, settle time; ngspice figure with `--check`) |
| `jleak solver-tables --flavour R,L,SL --corner SS,TT,FF` | the own solver's device tables and capacitances (cached) |
| `jleak prove-solver --flavour R --corner SS --cell all --temps 0,125 [--plot CELL:FL:CORNER:T:STATE] [--report F]` | own solver against ngspice at held-out temperatures |
| `jleak bench-solver --cell DFFHQNx1 --flavour R --corner SS --temp 125` | own solver and ngspice timed on the same settle jobs |

Make targets: `make run`, `make test`, `make release` (refused while `UNMET.md` holds a row), `make sweep`, `make fit`, `make stacks`, `make liberty`, `make timing-kit`
(all cells, flavours and corners: SS/FF at −40, 125, 150 C and the shipped TT 25, FF 0,
SS 100 C), `make kit-compare`, `make components`, `make variants`, `make reports` (`FLAVOURS=` and `CORNERS=` select),
`make bench` (`BENCH_THREADS=`, `BENCH_PVT=`, `BENCH_SIZES=`), `make bench-constraints` (the two constraint searches side by side, DFFHQNx1 and DHLx1 at R SS 150 C), `make hot-sample` (writes `tests/cases/timing_hot_sample.lib`, the constraints by the bisection), `make bench-sweep` (the device sweep cold and warm, R TT, coarse and full grids: times, warm/cold ratio, cache bytes per point), `make bench-liberty` (the Liberty parser on 1, 2, 4 and 8 times the kit's library: time per MB and ratios), `make bench-product` (the whole
product, 21 cell-flavours x 9 corners, cold and warm: 47 min cold and 1.5 s warm on 8 cores) and `make fuzz` (`FUZZ_CASES=`, `FUZZ_SEED=`).
Every ngspice run is limited by counts written into its deck, never by seconds: Newton
iterations (`itl1`, `itl2`, `itl4`) and time points per analysis (`stop after N`), chosen per
deck family from measured runs (`src/spice/limits.rs`); a wall-clock guard of 3 hours only
breaks a hung process. A failed run carries its kind (timestep too small, count limit, no
convergence, NaN, hang, other), classified once by the runner, and every retry ladder
(`src/spice/ladder.rs`) moves on by that kind. The cache remembers failures that repeat
(`failed-v2/`, judged again on every use; never a hang), remembers keys by file identity
(`index/`), and lets processes that share it run each deck once (`locks/`); every output is
written through a temporary file and a rename (reports/robustness.md, reports/performance.md).
`make solver-tables`, `make prove-solver` (reports/solver.md), `make bench-solver`.
The 150 C libraries extrapolate the kit's device models beyond their usual range.

## Names

The request's ASYNC_DFFHx1 is the kit's set/reset flop **DFFASRHQNx1** (pins RESETN, SETN;
the kit's CDL spells them RESETn, SETn, which SPICE treats as the same names).

## Dependencies

Rust crates: nalgebra, rayon, clap, nom (as asked), anyhow, thiserror, serde, serde_json,
sha2 (cache keys), flate2 (compressed cache entries), indicatif (progress bars); tempfile for
tests.
