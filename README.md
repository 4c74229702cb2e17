# Jetstack Leakage

A Rust tool (`jleak`) that characterises hot-corner, state-dependent leakage of ASAP7
sequential cells from the project's own ngspice runs, for library and timing engineers who
sign off at 125 and 150 C.

## Set-up on a fresh machine: two commands

```sh
make run     # the main job on a small default: R flavour, TT corner -> out/R_TT/
make test    # the test suite (unit, kit readers, lecture cases, ngspice integration)
```

Both build with cargo, which fetches every Rust dependency from crates.io itself. They need
what the `chip` machine provides: `cargo`, `ngspice` (45, with OSDI), the ASAP7 kit under
`$PDK_ROOT/asap7` and the kit Liberty under `$FLOW_HOME/platforms/asap7/lib/NLDM`. A missing
variable or file is an error that names it. `.ci/run` runs `make test`.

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

Reports with measured numbers: `reports/device-fit.md`, `reports/stack-model.md`.

## Commands

| command | what |
| --- | --- |
| `jleak catalogue [--json]` | product cells, pins, kit leakage states |
| `jleak sweep --flavour R --corner TT [--json]` | device sweeps (cached) |
| `jleak fit --flavour R,L,SL --corner SS,TT,FF [--report F] [--json]` | model fits |
| `jleak stack --flavour R --type n --corner SS --temp 150 --depth 3 [--gates off,on,off]` | one stack: models and ngspice |
| `jleak prove-stacks --flavour ... --corner ... [--temps 0,125] [--report F]` | all stacks of depth 2-4 |
| `jleak flow --flavour R --corner TT --out out/R_TT` | the whole flow for a selection |

Make targets: `make run`, `make test`, `make sweep`, `make fit`, `make stacks`, `make reports`
(`FLAVOURS=` and `CORNERS=` select).

## Names

The request's ASYNC_DFFHx1 is the kit's set/reset flop **DFFASRHQNx1** (pins RESETN, SETN;
the kit's CDL spells them RESETn, SETn, which SPICE treats as the same names).

## Dependencies

Rust crates: nalgebra, rayon, clap, nom (as asked), anyhow, thiserror, serde, serde_json,
sha2 (cache keys), flate2 (compressed cache entries), indicatif (progress bars); tempfile for
tests.
