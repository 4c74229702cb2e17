# UNMET: what is not met

The project's one list of what is not met: every figure short of its bound, and every row, cell, check and fault of the brief (`../shared/reference/mission.md`) or of an open issue that is not built yet.
`.ci/run` prints this file and its row count after the test summary; `make release` refuses (non-zero, naming the rows) while it holds a row.
Ids U1, U2, ... number the rows through the file; an id names a row only in this version, so cite the "what" in commits. "now" is a measured value and where it comes from, or "not built".
Every change that meets, adds or moves an item updates this file in the same commit.

## Figures short of their bound

| id | what | bound or goal | now | measured by |
|---|---|---|---|---|
| U1 | Cold run of the whole product (7 cells x R/L/SL x 9 corners, 189 cell-corners), 8 cores | at most 2 min cold (issue 8) | 46.6 min (2 798 s; 12 867 s of ngspice CPU; 27 min computed for 8 quiet cores) | reports/performance.md (`make bench-product`) |
| U2 | Delay vs kit, CDL netlists, per cell (flip-flop clock arcs) | median abs error at most 25 % (plain) | DFFHQNx1 27.9 %, DFFLQNx1 27.1 %, SDFHx2 28.6 % (R TT whole tables); overall 19.7 % met; bound not widened | reports/timing.md |
| U3 | Constraints vs kit, CDL netlists, per cell and arc type | median abs error at most 25 % (plain) | ICGx1 29.4 % (133 points), removal_rising 33.6 % (28 points); overall 10.5 % met | reports/timing-constraints.md |
| U4 | Constraint bias vs kit, extracted, R TT 25 C diagonal | median (ours - kit) within ±0.5 ps per arc type (issue 25) | negative on all 14 arc types, 13 beyond 0.5 ps (-0.55 to -4.94 ps); overall -1.13 ps | reports/timing-constraints.md |
| U5 | Leakage replay of the R FF -40 C library | every value within 5 %, no simulator failure (exit 0) | 2 simulator failures (DFFHQNx1 `(CLK * D * !QN)`, DFFASRHQNx1 `(!CLK * D * RESETN * !SETN * !QN)`); SDFHx2 not replayed | reports/validation.md |
| U6 | CPU of each min_pulse_width table, bracketing search against the bisection | at least 5x less CPU per table at the same values (issue 18) | 3.1-4.5x on the six pulse-width tables of DFFHQNx1 and DHLx1 (R SS 150 C, extracted); met by the eight setup and hold tables (10.3-17.3x; all 14 together 13.3x), every value within 0.5 ps | reports/performance.md (`make bench-constraints`) |
| U7 | min_pulse_width values of the hot-corner sample | every value a measured boundary (issue 21) | 18 of 42 values equal an index value (40, 80, 160, 320 ps): confirmed, not measured (19 before the sample was regenerated for issue 18; issue 21 counted 13 of 28) | tests/cases/timing_hot_sample.lib; issue 21 |

## The product matrix not built or not validated

7 cells x R/L/SL x 9 corners (SS and FF at -40, 125, 150 C; TT 25, FF 0, SS 100 C) x entry type. Built and validated today: leakage per state and pin capacitance at SS 150 C (R/L/SL) and FF 125 C (R); leakage vs kit at the 3 shipped corners; R TT pin capacitance vs kit; delay arcs of DFFHQNx1, DHLx1, ICGx1 and constraint arcs of DFFHQNx1, DHLx1 at R SS 150 C; delay vs kit at R TT (7 cells whole, ICGx1's extracted tables since issue 17; all 7 on the diagonal) and on the diagonal everywhere shipped. Everything else is a row here.

| id | what | bound or goal | now | measured by |
|---|---|---|---|---|
| U8 | Leakage per state, SS 125 C and FF 150 C (7 cells, R/L/SL), FF 125 C (L, SL) | replayed in ngspice within 5 % | written by `make liberty`; no replay run | reports/validation.md |
| U9 | Leakage per state, SS -40 C (R/L/SL) and FF -40 C (L, SL); FF -40 C R in U7 | replayed in ngspice within 5 % | written by `make liberty`; no replay run | reports/validation.md |
| U10 | cell_leakage_power, every cell, flavour and corner | checked against its states by the stated rule (issue 20) | not validated: a doubled value passes `jleak validate` (exit 0) | issue 20; reports/validation.md |
| U11 | Pin capacitance at SS/FF -40 C and SS 125, FF 150 C (R/L/SL), FF 125 C (L, SL) | replayed in ngspice within 5 % | written by `make liberty`; no replay run (FF -40 C R replay was leakage only) | reports/validation.md |
| U12 | Pin capacitance at the shipped corners: TT 25 C (L, SL), FF 0 and SS 100 C (R/L/SL) | checked vs kit or replayed | written by `make liberty`; not checked (only R TT 25 C: 3 cells in CI, 7 measured, -3.7 to +1.0 %) | tests/pin_cap_kit.rs |
| U13 | Delay and transition arcs, SS/FF -40 C, 7 cells, R/L/SL | written by a make target, validated off grid within 5 % | not built: `make timing` lists -40 C since issue 16 (tests/spec.rs holds it) but has never run there; no library, no validation | Makefile; issue 23 |
| U14 | Delay and transition arcs, SS/FF 125 and 150 C, L and SL, 7 cells | written, validated off grid within 5 % | not built (`make timing` defaults to TIMING_FLAVOURS=R; never run for L/SL) | Makefile |
| U15 | Delay and transition arcs, R at SS 125, FF 125, FF 150 C (7 cells) and R SS 150 C (DFFLQNx1, DLLx2, SDFHx2, DFFASRHQNx1) | written, validated off grid within 5 % | not built: `make timing` never run to the end since ICGx1's CLK-fall deck was fixed (issue 17); no library, no validation | reports/timing-validation.md; issue 22 |
| U16 | Delay and transition arcs at the shipped corners but R TT 25 C: R FF 0, SS 100 C; L and SL at TT 25, FF 0, SS 100 C | whole tables written, median vs kit at most 10 % / 25 % | 7 of 49 points per table (diagonal), no Liberty; diagonal medians 3.5 % / 19.2 % | reports/timing.md |
| U17 | Setup/hold, min_pulse_width at R SS 150 C for DFFLQNx1, DLLx2, SDFHx2 (D, SE, SI), ICGx1 (ENA, SE clock-gating checks), DFFASRHQNx1 (+ recovery/removal, non_seq) | written, validated within 5 % | written once for issue 18 (`jleak timing --cell all --flavour R --corner SS --temp 150 --constraints`, 24 min on 8 cores, not committed) and searched again off the grid by the characteriser's own search (182 values of the 7 cells, worst -1.81 %); no check independent of the characteriser (U31), no committed library (issue 22) | reports/performance.md, reports/timing-validation.md; issue 22 |
| U18 | Constraint arcs (setup/hold, recovery/removal, min_pulse_width, non_seq), R at SS 125, FF 125, FF 150 C, 7 cells | written, validated within 5 % | not built (`make timing --constraints` never run there); R SS 150 C took 24 min on 8 cores for the 7 cells (issue 18), so all 18 sign-off libraries about 6 h on 8 cores (computed) | Makefile; reports/performance.md |
| U19 | Constraint arcs, SS/FF 125 and 150 C, L and SL, 7 cells | written, validated within 5 % | not built | Makefile |
| U20 | Constraint arcs, SS/FF -40 C, R/L/SL, 7 cells | written, validated within 5 % | not built (`make timing` lists -40 C, never run there) | Makefile; issue 23 |
| U21 | Constraint arcs vs kit at the shipped corners | all cells, flavours, shipped corners and table points, median at most 10 % / 25 % | R TT 25 C diagonal only (CDL 7 cells, extracted 5); extracted ICGx1, SDFHx2, R FF 0/SS 100 C, L, SL and off-diagonal points not measured | reports/timing-constraints.md |
| U22 | internal_power (per pin, when, related_pg_pin), 7 cells x R/L/SL x 9 corners | written, replayed within 5 %, report_power within 10 % of ngspice (issue 24) | not built: OpenSTA reports 0 internal power; total power 33x below the kit's on a 6-flop design | issue 24 |
| U23 | One library per flavour and corner holding leakage and timing of all 7 cells | complete library, make target for any selection (issue 22) | not built: R SS 150 C has a leakage library of 7 cells and a separate timing library of 2 | liberty/; issue 22 |
| U24 | Cell area | from the kit's LEF, checked against the kit Liberty (issue 22) | not written: Yosys reports every cell's area unknown | issue 22 |
| U25 | sdf_cond on every conditional arc | equivalent to the arc's when (issue 22) | not written | reports/timing-validation.md (Formats); issue 22 |
| U26 | Library names unique per file | OpenSTA reads any set of written files with no warning | per-cell files share the merged library's name: Warning 1140 when two are read | issue 22 |
| U27 | Pin `capacitance` convention | the kit's convention, the larger of rise and fall, stated (issue 22) | written as the mean of rise and fall | src/liberty/writer.rs; issue 22 |
| U28 | A design of all 7 cells timed by OpenSTA with every check kind | setup, hold, recovery, removal, clock-gating and pulse-width checks reported (issue 22) | not built: ICGx1 a black box in sta/path.tcl; no constraint arcs gives "No paths found" with no warning | issue 22 |
| U29 | Which sign-off corner bounds each check, per cell and arc kind | reports/signoff.md with delay, transition, setup, hold, leakage over temperature (issue 23) | not built; DFFHQNx1 150 C / 100 C cell_rise 0.990-1.004, so the worst delay corner may be SS -40 C | issue 23 |

## Parts of the brief not built or not met

| id | what | bound or goal | now | measured by |
|---|---|---|---|---|
| U30 | Numbers in the written header | only units, voltage and operating-condition syntax from the kit; no kit Liberty copied (brief) | copies default_max_transition 320, default_cell_leakage_power 0, default_output_pin_cap 0, default_fanout_load, nom_process, process; max_capacitance = kit's largest load 46.08 | liberty/jleak_SEQ_RVT_SS_150C.lib and _timing.lib; issue 20 |

## Checks and planted faults not built or not caught as demanded

| id | what | bound or goal | now | measured by |
|---|---|---|---|---|
| U31 | Constraint tables checked against an independent reference | own deck, stimulus and search (brief: independent reference; issue 21) | not built: `jleak validate --constraints` reruns the characteriser's own bench and bisection | src/timing/constraint/offgrid.rs; issue 21 |
| U32 | Constraint check catches a factor of 2 | a doubled table out of tolerance (issue 21) | doubled DHLx1 setup_falling rise_constraint (SS 150 C) shows +1.9 % and +3.2 %: passes (error scaled by the clock delay) | issue 21 |
| U33 | Recovery/removal and non_seq against direct transistor-level runs | worst error at most 5 % off grid (brief) | no check at all (no library at a checked corner holds them) | reports/timing-validation.md; issue 21 |
| U34 | Every gate shown failing just past its limit, both sides, per quantity | a case just past (fails) and just inside (passes) (issue 20) | none: leakage ±6 % caught and ±4.5 % passed by hand, untested; pin-cap and path gates no failing case; timing gate + side only | issue 20 |
| U35 | timing_type checked by a check that can fail | a wrong timing_type caught (issue 20) | checked only against the characteriser's own copy; no wrong timing_type planted | issue 20; tests/timing_sample.rs |
| U36 | Planted faults on every entry type: factor 2; rise/fall swapped on pin capacitance and constraint tables; setup/hold and recovery/removal exchanged; min for max | each caught on that entry (issues 20, 21) | not built: faults on leakage (4), delay arcs (4) and one doubled setup table only | tests/validate_faults.rs; tests/timing_validate.rs; tests/timing_constraint_offgrid.rs |

## CI and process

| id | what | bound or goal | now | measured by |
|---|---|---|---|---|
| U37 | CI checks the plain-netlist kit bound | median abs error at most 25 % on CDL, on every landing (brief) | no test runs a CDL netlist against the kit (19.7 % in the report only) | tests/timing_sample.rs, tests/timing_constraint_sample.rs (extracted only) |
