SHELL := /bin/bash
# Jetstack Leakage: the flow as make targets. Cargo fetches every Rust dependency itself.
# Bulk results go to out/ and the ngspice cache to .cache/ (both ignored by git).

CARGO   ?= cargo
JLEAK   := target/release/jleak
FLAVOURS ?= R,L,SL
CORNERS  ?= SS,TT,FF

.PHONY: run test build sweep fit stacks reports catalogue clean-cache

# The main job on a small default: one flavour, one corner.
run: build
	$(JLEAK) flow --flavour R --corner TT --out out/R_TT

build:
	$(CARGO) build --release --locked

# The test suite: unit tests, kit readers, lecture cases, ngspice integration tests.
test:
	mkdir -p target; $(CARGO) test --release --locked 2>&1 | tee target/test.log; \
	status=$${PIPESTATUS[0]}; \
	passed=$$(grep -Eo '[0-9]+ passed' target/test.log | awk '{s+=$$1} END {print s+0}'); \
	failed=$$(grep -Eo '[0-9]+ failed' target/test.log | awk '{s+=$$1} END {print s+0}'); \
	echo "$$passed passed, $$failed failed"; \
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

reports: fit stacks

clean-cache:
	rm -rf .cache/jleak
