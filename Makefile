SHELL := /bin/bash
# Jetstack Leakage: the flow as make targets. Cargo fetches every Rust dependency itself.
# Bulk results go to out/ and the ngspice cache to .cache/ (both ignored by git).

# Rust with an empty HOME (as .ci/run does): rustup looks for its toolchains in $HOME/.rustup;
# on this kind of machine they live in /root/.rustup (where it keeps its toolchains), so
# RUSTUP_HOME points there where it is unset and HOME has no .rustup. Cargo's registry goes to
# a CARGO_HOME of its own in the work tree (.cargo-home, ignored) where HOME has no .cargo.
ifeq ($(RUSTUP_HOME)$(wildcard $(HOME)/.rustup),)
export RUSTUP_HOME := /root/.rustup
endif
ifeq ($(CARGO_HOME)$(wildcard $(HOME)/.cargo),)
export CARGO_HOME := $(CURDIR)/.cargo-home
endif
# rustup's proxies (cargo, rustc): on PATH, or where rustup installs them on this kind of machine.
ifeq ($(shell command -v cargo),)
export PATH := /root/.cargo/bin:$(PATH)
endif
CARGO   ?= cargo
JLEAK   := target/release/jleak
FLAVOURS ?= R,L,SL
CORNERS  ?= SS,TT,FF

.PHONY: release release-check
# A release: refused while UNMET.md (or UNMET=) holds a row; names the rows.
UNMET ?= UNMET.md
release-check:
	@bash .ci/unmet-rows --refuse $(UNMET)
release: release-check
	$(MAKE) liberty

.PHONY: run test build sweep fit stacks liberty timing timing-kit kit-compare components reports catalogue clean-cache solver-tables prove-solver bench-solver validate variants timing-sample hot-sample validate-timing

# The main job on a small default: one flavour, one corner: device sweep and fit, stack proof,
# and the Liberty of DFFHQNx1 at SS 150 C (out/run/lib/).
run: build
	$(JLEAK) flow --flavour R --corner SS --temp 150 --cell DFFHQNx1 --out out/run

build:
	$(CARGO) build --release --locked

# The test suite: unit tests, kit readers, lecture cases, ngspice integration tests.
test:
	mkdir -p target; $(CARGO) test --release --locked 2>&1 | tee target/test.log; \
	status=$${PIPESTATUS[0]}; \
	passed=$$(grep -Eo '[0-9]+ passed' target/test.log | awk '{s+=$$1} END {print s+0}'); \
	failed=$$(grep -Eo '[0-9]+ failed' target/test.log | awk '{s+=$$1} END {print s+0}'); \
	echo "Time per test stage (test binary):"; \
	awk '/^ *Running /{name = ($$2 == "unittests") ? $$3 : $$2} /^ *Doc-tests /{name = "doc-tests"} /^test result:/{for (i = 1; i <= NF; i++) if ($$i == "in") t = $$(i+1); printf "  %-40s %s\n", name, t}' target/test.log; \
	echo "$$passed passed, $$failed failed" | tee target/test-summary.txt; \
	exit $$status

catalogue: build
	$(JLEAK) catalogue

# Full device sweeps: every flavour x corner, all temperatures.
sweep: build
	$(JLEAK) sweep --flavour $(FLAVOURS) --corner $(CORNERS)

fit: build
	$(JLEAK) fit --flavour $(FLAVOURS) --corner $(CORNERS) --report reports/device-fit.md

stacks: build
	$(JLEAK) prove-stacks --flavour $(FLAVOURS) --corner $(CORNERS) --report reports/stack-model.md

# Liberty of every cell, flavour and corner (sign-off SS/FF at -40/125/150 C and the kit's
# shipped corners): one file per cell and corner under out/lib/<corner>/, merged per flavour
# and corner into out/lib/jleak_SEQ_<flavour>_<corner>.lib.
liberty: build
	$(JLEAK) liberty --cell all --flavour $(FLAVOURS) --corner SS,FF --temp -40,125,150 --shipped --out out

# Liberty with timing (delay and constraint arcs from ngspice runs of the extracted netlists) at the sign-off
# corners (SS and FF at -40, 125 and 150 C), and the delay tables against the kit's at the shipped corners with both netlist kinds
# (reports/timing.md, delay section). TIMING_CELLS/TIMING_FLAVOURS narrow it (hours of ngspice
# on all cells and flavours).
TIMING_CELLS ?= all
TIMING_FLAVOURS ?= R
timing: build timing-kit
	$(JLEAK) timing --cell $(TIMING_CELLS) --flavour $(TIMING_FLAVOURS) --corner SS,FF --temp -40,125,150 --netlist extracted --constraints --out out/timing

# The delay tables against the kit's at the shipped corners (reports/timing.md, delay section):
# whole tables of TIMING_FLAVOURS, and the diagonal of every table in all FLAVOURS (7 of 49
# points, a seventh of the ngspice time). Results add up in out/timing-kit/timing-errors/.
timing-kit: build
	$(JLEAK) timing --cell $(TIMING_CELLS) --flavour $(TIMING_FLAVOURS) --corner TT --temp 25 --shipped --netlist extracted,cdl --out out/timing-kit --report reports/timing.md
	$(JLEAK) timing --cell $(TIMING_CELLS) --flavour $(FLAVOURS) --corner TT --temp 25 --shipped --netlist extracted,cdl --points diagonal --out out/timing-kit --report reports/timing.md

# The written Liberty against the kit's tables at the shipped corners.
kit-compare: build
	$(JLEAK) kit-compare --flavour $(FLAVOURS) --out out --report reports/liberty.md

# Per-state leakage components of the seven cells in R at SS 150 C and FF -40 C.
components: build
	$(JLEAK) components --cell all --flavour R --pvt SS_150C,FF_M40C --report reports/leakage-components.md

# The own solver: device tables, its proof against ngspice at held-out temperatures
# (reports/solver.md), and the benchmark against ngspice on the same settle jobs.
solver-tables: build
	$(JLEAK) solver-tables --flavour $(FLAVOURS) --corner $(CORNERS)

SOLVER_PLOTS ?= --plot DFFHQNx1:R:SS:0:"CLK=0 D=1 QN=0" --plot DFFHQNx1:R:SS:125:"CLK=1 D=0 QN=1" --plot DHLx1:R:SS:0:"CLK=0 D=0 Q=1" --plot SDFHx2:R:SS:125:"CLK=0 D=0 SE=1 SI=1 QN=0"
prove-solver: build
	$(JLEAK) prove-solver --flavour $(FLAVOURS) --corner SS,FF --cell all --temps 0,125 $(SOLVER_PLOTS) --report reports/solver.md

bench-solver: build
	$(JLEAK) bench-solver --cell DFFHQNx1 --flavour R --corner SS --temp 125

# The written Liberty of every cell at SS 150 C replayed in ngspice by the validator
# (reports/validation.md; exit 2: values out of tolerance, 3: a simulator failure).
validate: build
	$(JLEAK) liberty --cell all --flavour R,L,SL --corner SS --temp 150 --out out/validate
	for t in R:RVT L:LVT SL:SLVT; do \
	  $(JLEAK) validate out/validate/lib/jleak_SEQ_$${t#*:}_SS_150C.lib --flavour $${t%%:*} --corner SS --temp 150 --table || exit $$?; \
	done

# The timing validation's sample, tests/cases/timing_sample.lib: DFFHQNx1, DHLx1 and ICGx1 in R
# at SS 150 C, written by `jleak timing` from the extracted netlists (about 9 min on 2 cores).
TIMING_SAMPLE := tests/cases/timing_sample.lib
timing-sample: build
	$(JLEAK) timing --cell DFFHQNx1,DHLx1,ICGx1 --flavour R --corner SS --temp 150 --netlist extracted --out out/timing-sample
	cp out/timing-sample/lib/jleak_SEQ_RVT_SS_150C_timing.lib $(TIMING_SAMPLE)

# The hot-corner sample with constraint arcs, tests/cases/timing_hot_sample.lib: DFFHQNx1 and
# DHLx1 in R at SS 150 C, every delay, transition and constraint table, the constraints by the
# bisection (the reference the bracketing search is checked against).
HOT_SAMPLE := tests/cases/timing_hot_sample.lib
hot-sample: build
	$(JLEAK) timing --cell DFFHQNx1,DHLx1 --flavour R --corner SS --temp 150 --netlist extracted --constraints --search bisection --out out/hot-sample
	cp out/hot-sample/lib/jleak_SEQ_RVT_SS_150C_timing.lib $(HOT_SAMPLE)

# The timing validator on the sample (reports/timing-validation.md): delay arcs at 12 off-grid
# points per arc and direction, the same arcs at grid points, and the timed path in OpenSTA
# (SPEF, SDF written and read back) against ngspice. Each step runs even if one before it
# fails; the recipe then exits with the highest status of the three (2: values out of
# tolerance, 3: a simulator failure, 1: an error), which make names in its "Error N" line
# (make itself exits 2 on any failed recipe).
validate-timing: build
	worst=0; step() { "$$@"; local s=$$?; if (( s > worst )); then worst=$$s; fi; }; \
	step $(JLEAK) validate $(TIMING_SAMPLE) --corner SS --temp 150 --timing --table --points 12; \
	step $(JLEAK) validate $(TIMING_SAMPLE) --corner SS --temp 150 --timing --table --points 4 --on-grid; \
	step $(JLEAK) validate $(TIMING_SAMPLE) --corner SS --temp 150 --path --sdf out/path_design.sdf; \
	exit $$worst

# Stack-forcing variants (split footer, delay-aware split, sleepy keeper) of DFFHQNx1, DHLx1 and ICGx1:
# leakage in active and sleep mode, retention, clock-to-output delay (out/variants/*.json), their
# Liberty (out/variants/lib/) and reports/variants.md with its plot.
variants: build
	$(JLEAK) variants --cell DFFHQNx1,DHLx1,ICGx1 --flavour $(FLAVOURS) --pvt SS_125C,SS_150C,FF_M40C --out out/variants
	$(JLEAK) variants-publish --results out/variants --lib-out out/variants/lib --report reports/variants.md

# Constraint arcs (setup, hold, recovery, removal, min_pulse_width) by bisection in ngspice at
# the kit's shipped corners, on the schematic and extracted netlists, against the kit's tables
# (reports/timing-constraints.md). CONSTRAINT_POINTS=diagonal measures 7 points per 7x7 table.
CONSTRAINT_POINTS ?= all
.PHONY: constraints
constraints: build
	$(JLEAK) constraints --cell all --flavour $(FLAVOURS) --pvt TT_25C,FF_0C,SS_100C --netlist cdl,extracted --points $(CONSTRAINT_POINTS) --out out/constraints --report reports/timing-constraints.md

reports: fit stacks kit-compare components

clean-cache:
	rm -rf .cache/jleak

.PHONY: fuzz bench
# The reader fuzz test at length (the test suite runs 3000 inputs): FUZZ_CASES inputs, seed FUZZ_SEED.
FUZZ_CASES ?= 100000
FUZZ_SEED  ?= 1
fuzz:
	JLEAK_FUZZ_CASES=$(FUZZ_CASES) JLEAK_FUZZ_SEED=$(FUZZ_SEED) $(CARGO) test --release --locked --test fuzz_readers -- --nocapture

# The Liberty flow cold and warm on 1, 3 and 7 cells (R at SS 150 C by default): wall time,
# ngspice runs, states, time per state. BENCH_THREADS processes at once (default: all cores).
BENCH_THREADS ?= $(shell nproc)
BENCH_PVT     ?= SS_150C
BENCH_SIZES   ?= 1,3,7
# e.g. BENCH_FLAGS="--no-forgetting --keep out/bench" (see jleak bench --help)
BENCH_FLAGS   ?=
bench: build
	RAYON_NUM_THREADS=$(BENCH_THREADS) $(JLEAK) bench --flavour R --pvt $(BENCH_PVT) --sizes $(BENCH_SIZES) $(BENCH_FLAGS)

# The device sweep of R at TT, coarse and full, cold (empty private cache) and warm: wall time,
# ngspice processes, warm/cold ratio and cache entry size per bias point (examples/bench_sweep.rs).
.PHONY: bench-constraints
# The constraint tables (setup, hold, min_pulse_width) of DFFHQNx1 and DHLx1 in R at SS 150 C,
# extracted netlists, by the bisection and by the bracketing search side by side, each table
# on an empty cache of its own: ngspice runs, time points, CPU, their ratio and the values'
# agreement (reports/performance.md; about 22 min on 8 cores).
bench-constraints: build
	RAYON_NUM_THREADS=$(BENCH_THREADS) $(JLEAK) bench --constraints --cell DFFHQNx1,DHLx1 --flavour R --pvt SS_150C --report out/bench-constraints.md

.PHONY: bench-sweep
bench-sweep:
	$(CARGO) run --release --locked --example bench_sweep

# The Liberty parser on the kit's R TT sequential library, 1, 2, 4 and 8 times its cells in one
# file: parse time, per MB, and the ratio to the single file (examples/bench_liberty.rs).
.PHONY: bench-liberty
bench-liberty:
	$(CARGO) run --release --locked --example bench_liberty

# The whole product cold (empty private cache) and warm: 7 cells x R, L, SL (21 cell-flavours)
# x the 9 corners (reports/performance.md; 47 min on 8 cores).
PRODUCT_PVT := SS_M40C,SS_125C,SS_150C,FF_M40C,FF_125C,FF_150C,TT_25C,FF_0C,SS_100C
.PHONY: bench-product
bench-product: build
	RAYON_NUM_THREADS=$(BENCH_THREADS) $(JLEAK) bench --flavour R,L,SL --pvt $(PRODUCT_PVT) --sizes 21 --no-forgetting $(BENCH_FLAGS)
