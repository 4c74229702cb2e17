//! `jleak`: one subcommand per step of the flow, and `flow` for the whole of it.

use std::path::PathBuf;
use std::time::Instant;

use anyhow::{bail, Context, Result};
use clap::{Args, Parser, Subcommand};

use jleak::cell::catalogue::{catalogue, request_name, CELLS};
use jleak::cell::library::{merge, Engine};
use jleak::cell::reference_inverter::inverter_vs_kit;
use jleak::device::table::{sweep_devices_spec, SweepSpec};
use jleak::flow::{fit_all, pairs, prove_stacks, write_liberty};
use jleak::kit::{corner_vdd, Corner, Flavour, Kit, MosType, Pvt};
use jleak::liberty::read_liberty;
use jleak::timing::NetlistKind;
use jleak::cell::leakage::{state_components, state_leakage, LeakageJob};
use jleak::report::components::{self, CellComponents};
use jleak::report::{device_fit, liberty as kit_compare, stack_model};
use jleak::spice::cache::write_atomic;
use jleak::spice::{ngspice_runs, Cache};
use jleak::stack::ngspice::{stack_op, Gate, StackDevice, StackSpec};
use jleak::stack::proof::{device_currents_at, fit_table, model_leakage, FIT_TEMPS, HELD_OUT};

#[derive(Parser)]
#[command(name = "jleak", version, about = "Hot-corner, state-dependent leakage of ASAP7 sequential cells")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Args, Clone)]
struct Selection {
    /// Flavours, comma-separated (R, L, SL).
    #[arg(long, value_delimiter = ',', default_value = "R")]
    flavour: Vec<Flavour>,
    /// Process corners, comma-separated (SS, TT, FF).
    #[arg(long, value_delimiter = ',', default_value = "TT")]
    corner: Vec<Corner>,
    /// Use the coarse test grid instead of the product grid (0.1 V steps, two temperatures).
    #[arg(long)]
    coarse: bool,
}

impl Selection {
    fn spec(&self) -> SweepSpec {
        if self.coarse {
            SweepSpec::coarse()
        } else {
            SweepSpec::full()
        }
    }
}

#[derive(Subcommand)]
enum Command {
    /// List the product cells with pins and functions read from the kit.
    Catalogue {
        #[arg(long)]
        json: bool,
    },
    /// ngspice sweeps of Id(Vgs, Vds, Vsb, T) for nmos and pmos.
    Sweep {
        #[command(flatten)]
        sel: Selection,
        #[arg(long)]
        json: bool,
    },
    /// Fit the lecture and drain-term models per flavour, type, corner and temperature.
    Fit {
        #[command(flatten)]
        sel: Selection,
        /// Write the fit report (markdown) here.
        #[arg(long)]
        report: Option<PathBuf>,
        #[arg(long)]
        json: bool,
    },
    /// Model and ngspice leakage of one series stack.
    Stack {
        #[arg(long, default_value = "R")]
        flavour: Flavour,
        #[arg(long = "type", default_value = "n")]
        mos: MosType,
        #[arg(long, default_value = "TT")]
        corner: Corner,
        #[arg(long, default_value_t = 25.0, allow_hyphen_values = true)]
        temp: f64,
        #[arg(long, default_value_t = 2)]
        depth: usize,
        /// Gate states from the source rail up, e.g. `off,on,off` (default: all off).
        #[arg(long, value_delimiter = ',')]
        gates: Vec<String>,
        #[arg(long)]
        json: bool,
    },
    /// All stacks of depth 2-4 against ngspice; writes reports/stack-model.md.
    ProveStacks {
        #[command(flatten)]
        sel: Selection,
        /// Compare at these temperatures (default: every swept temperature).
        #[arg(long, value_delimiter = ',', allow_hyphen_values = true)]
        temps: Vec<f64>,
        /// Write the report (markdown; the SVG goes beside it).
        #[arg(long)]
        report: Option<PathBuf>,
        #[arg(long)]
        json: bool,
    },
    /// Liberty per cell and corner from ngspice runs of the cells, merged per flavour and corner.
    Liberty {
        /// Flavours, comma-separated (R, L, SL).
        #[arg(long, value_delimiter = ',', default_value = "R")]
        flavour: Vec<Flavour>,
        /// Process corners, comma-separated (SS, TT, FF); combined with every --temp.
        #[arg(long, value_delimiter = ',', default_value = "SS")]
        corner: Vec<Corner>,
        #[command(flatten)]
        lib: LibertySelection,
        /// Output folder (files go to <out>/lib/).
        #[arg(short, long, default_value = "out")]
        out: PathBuf,
        /// Also write the libraries with delay arcs (extracted netlists), as `jleak timing` without
        /// --constraints does: <out>/lib/<corner>/<cell>_timing.lib and <out>/lib/jleak_SEQ_<flavour>_<corner>_timing.lib.
        #[arg(long)]
        timing: bool,
    },
    /// Timing Liberty (delay arcs measured in ngspice, plus leakage and pin capacitance) of the
    /// selected cells and corners; at the kit's shipped corners, the error against the kit's
    /// tables (and reports/timing.md with --report).
    Timing {
        /// Flavours, comma-separated (R, L, SL).
        #[arg(long, value_delimiter = ',', default_value = "R")]
        flavour: Vec<Flavour>,
        /// Process corners, comma-separated (SS, TT, FF); combined with every --temp.
        #[arg(long, value_delimiter = ',', default_value = "SS")]
        corner: Vec<Corner>,
        #[command(flatten)]
        lib: LibertySelection,
        /// Netlists the cells are timed from: extracted (with parasitics) and/or cdl.
        #[arg(long, value_delimiter = ',', default_value = "extracted")]
        netlist: Vec<NetlistKind>,
        /// Also measure the constraint arcs (setup/hold, recovery/removal, min_pulse_width) at
        /// every table point (a search per point).
        #[arg(long)]
        constraints: bool,
        /// With --constraints: how each point's boundary is searched: bracketed (from its
        /// measured neighbours, the default) or bisection (the first method, the reference).
        #[arg(long, default_value = "bracketed")]
        search: jleak::timing::constraint::search::Method,
        /// Table points measured: all (the Liberty is written), or the diagonal of each table
        /// (shipped corners only: compared with the kit, no Liberty written).
        #[arg(long, value_enum, default_value = "all")]
        points: jleak::timing::Sample,
        /// Output folder (files go to <out>/lib/).
        #[arg(short, long, default_value = "out")]
        out: PathBuf,
        /// Write the comparison with the kit (markdown) here: every comparison saved under
        /// <out>/timing-errors/, by this run and earlier ones into the same folder.
        #[arg(long)]
        report: Option<PathBuf>,
    },
    /// Liberty of the selected cells at the kit's shipped corners, compared per state with the
    /// kit's leakage tables; writes reports/liberty.md (and its SVG) when --report is given.
    KitCompare {
        /// Flavours, comma-separated (R, L, SL).
        #[arg(long, value_delimiter = ',', default_value = "R,L,SL")]
        flavour: Vec<Flavour>,
        /// Cells by kit base name, comma-separated, or `all`.
        #[arg(long, value_delimiter = ',', default_value = "all")]
        cell: Vec<String>,
        #[arg(short, long, default_value = "out")]
        out: PathBuf,
        #[arg(long)]
        report: Option<PathBuf>,
    },
    /// Constraint arcs (setup, hold, recovery, removal, min_pulse_width) measured in ngspice by
    /// bisection and compared with the kit; one JSON per combination in --out, and the report
    /// over every result there (src/timing/constraint).
    Constraints {
        /// Cells by kit base name, comma-separated, or `all`.
        #[arg(long, value_delimiter = ',', default_value = "DFFHQNx1")]
        cell: Vec<String>,
        #[arg(long, value_delimiter = ',', default_value = "R")]
        flavour: Vec<Flavour>,
        /// Corners such as TT_25C or SS_100C, comma-separated (default: the kit's shipped ones).
        #[arg(long, value_delimiter = ',', default_value = "TT_25C,FF_0C,SS_100C")]
        pvt: Vec<Pvt>,
        /// cdl, extracted or both (comma-separated).
        #[arg(long, value_delimiter = ',', default_value = "extracted")]
        netlist: Vec<jleak::timing::constraint::NetlistKind>,
        /// Points of each table: all, or the diagonal.
        #[arg(long, default_value = "all")]
        points: jleak::timing::Sample,
        /// How each point's boundary is searched: bracketed (from its measured neighbours, the
        /// default) or bisection (the first method, kept as the reference).
        #[arg(long, default_value = "bracketed")]
        search: jleak::timing::constraint::search::Method,
        #[arg(short, long, default_value = "out/constraints")]
        out: PathBuf,
        #[arg(long)]
        report: Option<PathBuf>,
    },
    /// Per-state split of cell leakage into channel, gate and junction/GIDL components.
    Components {
        #[arg(long, value_delimiter = ',', default_value = "R")]
        flavour: Vec<Flavour>,
        /// Cells by kit base name, comma-separated, or `all`.
        #[arg(long, value_delimiter = ',', default_value = "all")]
        cell: Vec<String>,
        /// Corners such as SS_150C or FF_M40C, comma-separated.
        #[arg(long, value_delimiter = ',', default_value = "SS_150C,FF_M40C")]
        pvt: Vec<Pvt>,
        #[arg(long)]
        report: Option<PathBuf>,
    },
    /// ngspice device tables and capacitances for the own solver (cached), per flavour and corner.
    SolverTables {
        #[command(flatten)]
        sel: Selection,
    },
    /// One state of one cell through the own solver: final leakage and settle time; with
    /// --check also the ngspice figure.
    Settle {
        #[arg(long)]
        cell: String,
        #[arg(long, default_value = "R")]
        flavour: Flavour,
        #[arg(long, default_value = "TT")]
        corner: Corner,
        #[arg(long, allow_hyphen_values = true)]
        temp: f64,
        /// The state as `CLK=0 D=1 QN=0`.
        #[arg(long)]
        state: String,
        #[arg(long)]
        check: bool,
    },
    /// Own solver against ngspice at held-out temperatures; writes reports/solver.md.
    ProveSolver {
        #[arg(long, value_delimiter = ',', default_value = "R")]
        flavour: Vec<Flavour>,
        #[arg(long, value_delimiter = ',', default_value = "SS")]
        corner: Vec<Corner>,
        /// Cells by kit base name, comma-separated, or `all`.
        #[arg(long, value_delimiter = ',', default_value = "all")]
        cell: Vec<String>,
        #[arg(long, value_delimiter = ',', allow_hyphen_values = true, default_value = "0,125")]
        temps: Vec<f64>,
        /// Settling plots: `CELL:FLAVOUR:CORNER:TEMP:STATE`, repeatable.
        #[arg(long)]
        plot: Vec<String>,
        #[arg(long)]
        report: Option<PathBuf>,
    },
    /// Times the own solver and ngspice on the same settle jobs and prints the ratio.
    BenchSolver {
        #[arg(long, default_value = "DFFHQNx1")]
        cell: String,
        #[arg(long, default_value = "R")]
        flavour: Flavour,
        #[arg(long, default_value = "SS")]
        corner: Corner,
        #[arg(long, default_value_t = 125.0, allow_hyphen_values = true)]
        temp: f64,
    },
    /// Merge per-cell Liberty files of one flavour and corner into one library.
    Merge {
        /// The merged library to write.
        #[arg(short, long)]
        out: PathBuf,
        files: Vec<PathBuf>,
    },
    /// The Liberty flow on growing selections (the first N of --cell for each N of --sizes),
    /// each cold (empty private cache), warm, and warm with failures forgotten: wall time,
    /// ngspice runs, states, time per state. With --constraints: the constraint tables of
    /// --cell measured by both searches (bisection and bracketed) in one run, each table on an
    /// empty cache of its own: ngspice runs, trials, time points, CPU and their ratio, and how
    /// far the two methods' values lie apart.
    Bench {
        /// Flavours, comma-separated: each cell is taken in every flavour (a size counts cell-flavours).
        #[arg(long, value_delimiter = ',', default_value = "R")]
        flavour: Vec<Flavour>,
        /// Corners such as SS_150C, comma-separated.
        #[arg(long, value_delimiter = ',', default_value = "SS_150C")]
        pvt: Vec<Pvt>,
        /// Cells by kit base name, in the order the sizes take them (default: the seven; with
        /// --constraints: DFFHQNx1,DHLx1).
        #[arg(long, value_delimiter = ',')]
        cell: Option<Vec<String>>,
        /// Benchmark the constraint tables' searches instead of the Liberty flow.
        #[arg(long)]
        constraints: bool,
        /// With --constraints: the table kinds (setup, hold, recovery, removal,
        /// min_pulse_width, non_seq_setup, non_seq_hold).
        #[arg(long, value_delimiter = ',', default_value = "setup,hold,min_pulse_width")]
        tables: Vec<String>,
        /// With --constraints: write the benchmark's table (markdown) and its JSON here too.
        #[arg(long)]
        report: Option<PathBuf>,
        #[arg(long, value_delimiter = ',', default_value = "1,3,7")]
        sizes: Vec<usize>,
        /// Keep the Liberty of each size's cold pass under this folder (`<folder>/<size>/lib`).
        #[arg(long)]
        keep: Option<PathBuf>,
        /// Skip the third pass (remembered failures deleted, every failed run paid again).
        #[arg(long)]
        no_forgetting: bool,
    },
    /// Plays every leakage value and pin capacitance of a written Liberty back in ngspice and
    /// compares (exit 2: values out of tolerance, 3: a simulator failure).
    Validate(ValidateArgs),
    /// Stack-forcing variants (split footer, sleepy keeper) of the selected cells: leakage in
    /// active and sleep mode, retention and clock-to-output delay in ngspice, one JSON file per
    /// cell, flavour and corner under --out.
    Variants {
        #[arg(long, value_delimiter = ',', default_value = "R")]
        flavour: Vec<Flavour>,
        /// Cells by kit base name, comma-separated.
        #[arg(long, value_delimiter = ',', default_value = "DFFHQNx1,DHLx1")]
        cell: Vec<String>,
        /// Corners, e.g. SS_125C,SS_150C,FF_M40C.
        #[arg(long, value_delimiter = ',', default_value = "SS_125C")]
        pvt: Vec<Pvt>,
        #[arg(short, long, default_value = "out/variants")]
        out: PathBuf,
        /// Longest sleep window tried (s) of the ladder 10 µs, 100 µs, 1 ms.
        #[arg(long, default_value_t = 1e-3)]
        max_sleep_window: f64,
    },
    /// From the results of `variants`: the variants' Liberty (one library per flavour and
    /// corner, with measured pin capacitances) and the report with its plot.
    VariantsPublish {
        /// Folder of the `variants` results (JSON).
        #[arg(long, default_value = "out/variants")]
        results: PathBuf,
        /// Folder for the Liberty files.
        #[arg(long, default_value = "out/variants/lib")]
        lib_out: PathBuf,
        #[arg(long, default_value = "reports/variants.md")]
        report: PathBuf,
    },
    /// The whole flow for a selection: sweep, fit, stack proof, and Liberty of the selected
    /// cells at the selected process corners and temperatures.
    Flow {
        #[command(flatten)]
        sel: Selection,
        #[command(flatten)]
        lib: LibertySelection,
        /// Output folder.
        #[arg(short, long, default_value = "out")]
        out: PathBuf,
    },
}

#[derive(Args, Clone)]
struct ValidateArgs {
    /// The Liberty file to validate.
    lib: PathBuf,
    /// Schematic netlist (CDL) the leakage is replayed on (default: the kit's, of --flavour).
    #[arg(long)]
    netlists: Option<PathBuf>,
    /// Extracted netlist the pin capacitance is measured on (default: the kit's, of --flavour).
    #[arg(long)]
    extracted: Option<PathBuf>,
    /// Flavour of the default netlists (default: from the library's cell names).
    #[arg(long)]
    flavour: Option<Flavour>,
    #[arg(long)]
    corner: Corner,
    #[arg(long, allow_hyphen_values = true)]
    temp: f64,
    /// Leakage only (no pin capacitance).
    #[arg(long)]
    leakage_only: bool,
    /// Also print a markdown table of the errors per cell.
    #[arg(long)]
    table: bool,
    /// Validate the delay arcs instead (off-grid points against the validator's own ngspice
    /// runs on the extracted netlist, and each timing_sense against the measured directions).
    #[arg(long)]
    timing: bool,
    /// With --timing: off-grid points per arc and direction (with --constraints: per table).
    #[arg(long, default_value_t = 12)]
    points: usize,
    /// Validate the constraint tables instead: the bisection run again between the index
    /// values, on the extracted netlists, against the library's interpolation (5 %).
    #[arg(long)]
    constraints: bool,
    /// With --timing: at grid points (the characterised values) instead of off the grid.
    #[arg(long)]
    on_grid: bool,
    /// With --timing or --constraints: only these cells (full names), comma-separated.
    #[arg(long, value_delimiter = ',')]
    cell: Vec<String>,
    /// Time sta/path_design.v with the library in OpenSTA (with its SPEF, SDF written and
    /// read back) and compare its arrivals with the design simulated in ngspice.
    #[arg(long)]
    path: bool,
    /// With --path: the design's constraints (clock period, input transition and delay, output
    /// load and delay), read by OpenSTA and by the ngspice replay alike.
    #[arg(long, default_value = jleak::spec::PATH_DESIGN_SDC)]
    path_sdc: PathBuf,
    /// With --path: the SDF OpenSTA writes and reads back.
    #[arg(long, default_value = "out/path_design.sdf")]
    sdf: PathBuf,
}

#[derive(Args, Clone)]
struct LibertySelection {
    /// Cells by kit base name (DFFHQNx1, ASYNC_DFFHx1 = DFFASRHQNx1, ...), comma-separated, or `all`.
    #[arg(long, value_delimiter = ',', default_value = "DFFHQNx1")]
    cell: Vec<String>,
    /// Junction temperatures in C, comma-separated; combined with every --corner.
    #[arg(long, value_delimiter = ',', allow_hyphen_values = true, default_value = "150")]
    temp: Vec<f64>,
    /// Add the sign-off corners: SS and FF at -40, 125 and 150 C.
    #[arg(long)]
    signoff: bool,
    /// Add the kit's shipped corners (TT 25 C, FF 0 C, SS 100 C), for comparison.
    #[arg(long)]
    shipped: bool,
    /// What computes each state's settled leakage: ngspice (transistor-level runs of the cell)
    /// or native (the project's own MNA solver on ngspice device tables, reports/solver.md).
    #[arg(long, default_value = "ngspice")]
    engine: Engine,
}

impl LibertySelection {
    fn bases(&self) -> Result<Vec<&'static str>> {
        if self.cell.iter().any(|c| c == "all") {
            return Ok(CELLS.to_vec());
        }
        self.cell
            .iter()
            .map(|c| {
                CELLS
                    .iter()
                    .find(|b| b.eq_ignore_ascii_case(c) || request_name(b).eq_ignore_ascii_case(c))
                    .copied()
                    .with_context(|| format!("unknown cell '{c}': expected one of {CELLS:?} or ASYNC_DFFHx1"))
            })
            .collect()
    }

    fn pvts(&self, corners: &[Corner]) -> Vec<Pvt> {
        let mut out: Vec<Pvt> = corners.iter().flat_map(|&corner| self.temp.iter().map(move |&temp| Pvt { corner, temp })).collect();
        let extra = self.signoff.then_some(&jleak::spec::SIGNOFF[..]).into_iter().chain(self.shipped.then_some(&jleak::spec::SHIPPED[..]));
        for p in extra.flatten() {
            if !out.contains(p) {
                out.push(*p);
            }
        }
        out
    }

    fn cells(&self, kit: &Kit, flavours: &[Flavour]) -> Result<Vec<jleak::cell::catalogue::CellInfo>> {
        let bases = self.bases()?;
        Ok(catalogue(kit, flavours)?.into_iter().filter(|c| bases.contains(&c.base.as_str())).collect())
    }
}

fn liberty(kit: &Kit, cache: &Cache, lib: &LibertySelection, flavours: &[Flavour], corners: &[Corner], out: &std::path::Path) -> Result<()> {
    let cells = lib.cells(kit, flavours)?;
    let pvts = lib.pvts(corners);
    let (written, merged) = write_liberty(kit, cache, &cells, &pvts, lib.engine, out)?;
    for w in &written {
        let mean = w.states.iter().map(|s| s.power).sum::<f64>() / w.states.len() as f64;
        println!("{} {}: {} states, mean leakage {:.2} pW -> {}", w.cell, w.pvt.name(), w.states.len(), mean * 1e12, w.path.display());
    }
    for m in &merged {
        println!("merged {}", m.display());
    }
    Ok(())
}

#[allow(clippy::too_many_arguments)]
fn timing(
    kit: &Kit,
    cache: &Cache,
    lib: &LibertySelection,
    flavours: &[Flavour],
    corners: &[Corner],
    netlists: &[NetlistKind],
    constraints: Option<jleak::timing::constraint::search::Method>,
    points: jleak::timing::Sample,
    out: &std::path::Path,
    report: Option<&std::path::Path>,
) -> Result<()> {
    let cells = lib.cells(kit, flavours)?;
    let pvts = lib.pvts(corners);
    let (errors, failed) = if points == jleak::timing::Sample::All {
        let w = jleak::timing::flow::write_timing(kit, cache, &cells, &pvts, netlists, lib.engine, constraints, out)?;
        for c in &w.cells {
            println!("{} {} ({} netlist): {} arcs -> {}", c.cell, c.pvt.name(), c.netlist, c.arcs.len(), c.path.display());
        }
        for m in &w.merged {
            println!("merged {}", m.display());
        }
        (jleak::timing::flow::compare_with_kit(kit, &w.cells)?, w.failed)
    } else {
        if constraints.is_some() {
            bail!("--constraints writes a library: it needs --points all");
        }
        jleak::timing::flow::sample_with_kit(kit, cache, &cells, &pvts, netlists, points)?
    };
    print!("{}", jleak::timing::report::summary(&errors));
    jleak::timing::flow::save_errors(out, &errors)?;
    if let Some(path) = report {
        // every comparison saved in this output folder, this run's and earlier ones'
        let all = jleak::timing::flow::load_errors(out)?;
        jleak::timing::report::write_report(path, &all)?;
        println!("report {} ({} cell-corners against the kit)", path.display(), all.len());
    }
    if !failed.is_empty() {
        bail!("{} cell-corners failed (the others were compared and saved):\n{}", failed.len(), failed.join("\n"));
    }
    Ok(())
}

/// The hand-written reading at the end of a report (from its `## Reading` heading on), kept
/// when the part above it is regenerated.
fn hand_written_reading(path: &std::path::Path) -> String {
    let old = std::fs::read_to_string(path).unwrap_or_default();
    old.find("\n## Reading").map(|i| old[i..].to_string()).unwrap_or_default()
}

fn print_json<T: serde::Serialize>(v: &T) -> Result<()> {
    println!("{}", serde_json::to_string_pretty(v)?);
    Ok(())
}

fn parse_gate(s: &str) -> Result<Gate> {
    match s.to_ascii_lowercase().as_str() {
        "on" | "1" => Ok(Gate::On),
        "off" | "0" => Ok(Gate::Off),
        _ => bail!("gate state '{s}': expected on or off"),
    }
}

fn sweep_note(spec: &SweepSpec, seconds: f64, cache: &Cache) -> String {
    format!(
        "Sweep: Vgs {}..{} V and Vds {}..{} V in {} mV steps at Vsb = 0; at Vsb {:?} V the Vds values {:?} V; temperatures {:?} C, nfin = {}, l = {} nm; \
one ngspice process per flavour × corner (both types, all temperatures), one operating point per bias point. This run: {} ngspice processes, {} cache hits, {:.1} s.\n",
        spec.vgs.start,
        spec.vgs.stop,
        spec.vds.start,
        spec.vds.stop,
        1e3 * spec.vgs.step,
        spec.vsb.iter().filter(|v| **v != 0.0).collect::<Vec<_>>(),
        spec.vds_body,
        spec.temps,
        spec.nfin,
        1e9 * spec.l,
        cache.runs(),
        cache.hits(),
        seconds
    )
}

/// Runs a command; returns its exit status (0, or 2 for values out of tolerance and 3 for
/// simulator failures, printed before).
fn run(cli: Cli) -> Result<i32> {
    let started = Instant::now();
    let mut status = 0;
    match cli.command {
        Command::Catalogue { json } => {
            let cells = catalogue(&Kit::from_env()?, &Flavour::ALL)?;
            if json {
                return print_json(&cells).map(|()| 0);
            }
            for c in &cells {
                let pins: Vec<String> = c.pins.iter().map(|p| format!("{}:{}", p.name, p.direction)).collect();
                let alias = if request_name(&c.base) != c.base { format!(" (request: {})", request_name(&c.base)) } else { String::new() };
                println!("{}{alias}: {} devices, pins {}, {} kit leakage states", c.name, c.devices.len(), pins.join(" "), c.kit_when.len());
            }
        }
        Command::Sweep { sel, json } => {
            let (kit, cache) = (Kit::from_env()?, Cache::from_env()?);
            let spec = sel.spec();
            let mut tables = Vec::new();
            for (f, c) in pairs(&sel.flavour, &sel.corner) {
                tables.extend(sweep_devices_spec(&kit, f, c, &spec, &cache)?);
            }
            if json {
                return print_json(&tables).map(|()| 0);
            }
            for t in &tables {
                println!("{} {}-type {}: {} bias points, temperatures {:?} C", t.flavour, t.mos, t.corner, t.points.len(), t.temps());
            }
            println!("{}", sweep_note(&spec, started.elapsed().as_secs_f64(), &cache));
        }
        Command::Fit { sel, report, json } => {
            let (kit, cache) = (Kit::from_env()?, Cache::from_env()?);
            let spec = sel.spec();
            let devices = fit_all(&kit, &cache, &pairs(&sel.flavour, &sel.corner), &spec)?;
            if let Some(path) = report {
                write_atomic(&path, device_fit::render(&devices, &sweep_note(&spec, started.elapsed().as_secs_f64(), &cache)))
                    .with_context(|| format!("writing {}", path.display()))?;
            }
            if json {
                let all: Vec<_> = devices.iter().map(|d| (d.flavour, d.corner, d.mos, &d.fits)).collect();
                return print_json(&all).map(|()| 0);
            }
            println!("flavour type corner  T(C)   Ioff(A)     eta     kgamma   S(mV/dec) rms-log10 | drain-term: Ioff  eta  S  rms");
            for d in &devices {
                for f in &d.fits {
                    let (l, t) = (&f.lecture, &f.drain_term);
                    println!(
                        "{:>7} {:>4} {:>6} {:>5} {:>10.3e} {:>7.4} {:>8.4} {:>8.1} {:>9.4} | {:.3e} {:.4} {:.1} {:.4}",
                        d.flavour, d.mos, d.corner, f.temp, l.params.ioff, l.params.eta, l.params.kgamma, 1e3 * l.params.s, l.rms_log10,
                        t.params.ioff, t.params.eta, 1e3 * t.params.s, t.rms_log10
                    );
                }
            }
        }
        Command::Stack { flavour, mos, corner, temp, depth, gates, json } => {
            let (kit, cache) = (Kit::from_env()?, Cache::from_env()?);
            let gates: Vec<Gate> = if gates.is_empty() { vec![Gate::Off; depth] } else { gates.iter().map(|g| parse_gate(g)).collect::<Result<_>>()? };
            if gates.len() != depth {
                bail!("--gates gives {} states for a stack of depth {depth}", gates.len());
            }
            let vdd = corner_vdd(&kit, corner)?;
            let tables = sweep_devices_spec(&kit, flavour, corner, &SweepSpec::full(), &cache)?;
            let table = tables.iter().find(|t| t.mos == mos).context("sweep lacks the device type")?;
            let dev = fit_table(table, vdd, &FIT_TEMPS)?;
            let spec = StackSpec {
                devices: gates.iter().map(|&gate| StackDevice { nfin: 1, gate }).collect(),
                ..StackSpec::all_off(mos, flavour, corner, vdd, depth, &[temp])
            };
            let op = stack_op(&kit, &spec, &cache)?.remove(0);
            let at_ngspice = device_currents_at(&dev, &spec, temp, &op.nodes)?;
            let (lecture, component) = model_leakage(&dev, &spec, temp)
                .with_context(|| format!("model at ngspice's nodes (d, g, s, b per device): {:?}", at_ngspice.iter().map(|c| [c.d, c.g, c.s, c.b]).collect::<Vec<_>>()))
                .with_context(|| format!("ngspice: {:.4e} A, nodes {:?} V, gates {:?} A", op.i_supply_kcl, op.nodes, op.i_gates))?;
            if json {
                return print_json(&serde_json::json!({
                    "stack": spec.describe(), "temp": temp, "ngspice": op, "lecture": lecture, "drain_term_components": component,
                    "fit_temps": FIT_TEMPS, "held_out": HELD_OUT.contains(&temp),
                }))
                .map(|()| 0);
            }
            let r = op.i_supply_kcl;
            println!("{} at {temp} C (models fitted at {FIT_TEMPS:?} C)", spec.describe());
            println!("  ngspice                 {r:.4e} A   nodes {:?} V   ({})", op.nodes, op.how);
            println!("  drain-term+components   {component:.4e} A   ({:+.2} %)", 100.0 * (component / r - 1.0));
            println!("  lecture model           {lecture:.4e} A   ({:+.2} %)", 100.0 * (lecture / r - 1.0));
            println!("  ngspice: source {:.4e} bulk {:.4e} gates {:?} A", op.i_source, op.i_bulk, op.i_gates);
            for (k, c) in at_ngspice.iter().enumerate() {
                println!("  model at ngspice's nodes, device {k}: d {:.4e} g {:.4e} s {:.4e} b {:.4e} A", c.d, c.g, c.s, c.b);
            }
        }
        Command::ProveStacks { sel, temps, report, json } => {
            let (kit, cache) = (Kit::from_env()?, Cache::from_env()?);
            let spec = sel.spec();
            let devices = fit_all(&kit, &cache, &pairs(&sel.flavour, &sel.corner), &spec)?;
            let temps = if temps.is_empty() { spec.temps.clone() } else { temps };
            let run = prove_stacks(&kit, &cache, &devices, &temps)?;
            let cases = &run.cases;
            if let Some(path) = &report {
                let svg_path = path.with_extension("svg");
                let svg_name = svg_path.file_name().and_then(|n| n.to_str()).unwrap_or("stack-model.svg").to_string();
                let note = format!(
                    "Selection: flavours {:?}, corners {:?}, temperatures {temps:?} C; {} ngspice processes this run, {} cache hits, {:.0} s.",
                    sel.flavour, sel.corner, cache.runs(), cache.hits(), started.elapsed().as_secs_f64()
                );
                write_atomic(path, stack_model::render(cases, &run.failures, &svg_name, &note))
                    .with_context(|| format!("writing {}", path.display()))?;
                write_atomic(&svg_path, stack_model::svg(cases)).with_context(|| format!("writing {}", svg_path.display()))?;
            }
            if json {
                print_json(cases)?;
            } else {
                summarise_stacks(cases, &run.failures);
            }
            print_beyond_bound(&run);
            status = run.exit_code();
        }
        Command::Liberty { flavour, corner, lib, out, timing: with_timing } => {
            let (kit, cache) = (Kit::from_env()?, Cache::from_env()?);
            liberty(&kit, &cache, &lib, &flavour, &corner, &out)?;
            if with_timing {
                timing(&kit, &cache, &lib, &flavour, &corner, &[NetlistKind::Extracted], None, jleak::timing::Sample::All, &out, None)?;
            }
        }
        Command::Timing { flavour, corner, lib, netlist, constraints, search, points, out, report } => {
            let (kit, cache) = (Kit::from_env()?, Cache::from_env()?);
            timing(&kit, &cache, &lib, &flavour, &corner, &netlist, constraints.then_some(search), points, &out, report.as_deref())?;
        }
        Command::Merge { out, files } => merge(&files, &out)?,
        Command::Settle { cell, flavour, corner, temp, state, check } => {
            let (kit, cache) = (Kit::from_env()?, Cache::from_env()?);
            let sel = LibertySelection { cell: vec![cell], temp: Vec::new(), signoff: false, shipped: false, engine: Engine::Ngspice };
            let cells = sel.cells(&kit, &[flavour])?;
            let c = cells.first().context("no such cell")?;
            let job = LeakageJob { kit: &kit, cell: c, corner, vdd: corner_vdd(&kit, corner)?, temp };
            print!("{}", jleak::solver::command::settle_report(&cache, &job, &state, check)?);
        }
        Command::ProveSolver { flavour, corner, cell, temps, plot, report } => {
            let (kit, cache) = (Kit::from_env()?, Cache::from_env()?);
            let sel = LibertySelection { cell, temp: Vec::new(), signoff: false, shipped: false, engine: Engine::Ngspice };
            let cells = sel.cells(&kit, &flavour)?;
            let (text, code) = jleak::solver::report::prove_and_report(&kit, &cache, &cells, &corner, &temps, &plot, report.as_deref())?;
            println!("{text}");
            status = code;
        }
        Command::BenchSolver { cell, flavour, corner, temp } => {
            let (kit, cache) = (Kit::from_env()?, Cache::from_env()?);
            let sel = LibertySelection { cell: vec![cell], temp: Vec::new(), signoff: false, shipped: false, engine: Engine::Ngspice };
            let cells = sel.cells(&kit, &[flavour])?;
            let c = cells.first().context("no such cell")?;
            let job = LeakageJob { kit: &kit, cell: c, corner, vdd: corner_vdd(&kit, corner)?, temp };
            print!("{}", jleak::solver::bench::bench(&cache, &job)?);
        }
        Command::SolverTables { sel } => {
            let (kit, cache) = (Kit::from_env()?, Cache::from_env()?);
            for line in jleak::solver::table::prepare(&kit, &cache, &pairs(&sel.flavour, &sel.corner))? {
                println!("{line}");
            }
        }
        Command::Validate(a) => {
            let kit = Kit::from_env()?;
            let flavour = match a.flavour {
                Some(f) => f,
                None => jleak::validate::library_flavour(&read_liberty(&a.lib)?)?,
            };
            let setup = jleak::validate::Setup {
                cdl: a.netlists.map_or_else(|| kit.cdl(flavour), Ok)?,
                extracted: a.extracted.map_or_else(|| kit.extracted(flavour), Ok)?,
                kit,
                corner: a.corner,
                temp: a.temp,
                leakage_only: a.leakage_only,
            };
            if a.path {
                let (arrivals, sta) = jleak::validate::path::compare(&setup, &Cache::from_env()?, &a.lib, &a.path_sdc, &a.sdf)?;
                print!("{}", jleak::validate::path::summary(&arrivals, &sta));
                std::process::exit(jleak::validate::path::exit_code(&arrivals, &sta));
            }
            if a.constraints {
                use jleak::timing::constraint::offgrid;
                let pvt = Pvt { corner: a.corner, temp: a.temp };
                let checks = offgrid::check_library(&setup.kit, &Cache::from_env()?, &a.lib, &a.cell, pvt, NetlistKind::Extracted, a.points)?;
                print!("{}", offgrid::summary(&checks));
                eprintln!("{} ngspice processes, {:.1} s", ngspice_runs(), started.elapsed().as_secs_f64());
                std::process::exit(jleak::report::status::exit_status(false, checks.iter().any(|c| c.error.abs() > offgrid::TOL)));
            }
            if a.timing {
                let opts = jleak::validate::timing::TimingOptions { cells: a.cell, points: a.points, on_grid: a.on_grid };
                let v = jleak::validate::timing::validate_timing(&setup, &Cache::from_env()?, &a.lib, &opts)?;
                print!("{}", v.summary());
                if a.table {
                    print!("{}", v.per_arc_table());
                }
                eprintln!("{} ngspice processes, {:.1} s", ngspice_runs(), started.elapsed().as_secs_f64());
                std::process::exit(v.exit_code());
            }
            let v = jleak::validate::validate_library(&setup, &Cache::from_env()?, &a.lib)?;
            print!("{}", v.summary());
            if a.table {
                print!("{}", v.per_cell_table());
            }
            eprintln!("{} ngspice processes, {:.1} s", ngspice_runs(), started.elapsed().as_secs_f64());
            std::process::exit(v.exit_code());
        }
        Command::VariantsPublish { results, lib_out, report } => {
            use jleak::variant::{batch, report as variant_report};
            let (kit, cache) = (Kit::from_env()?, Cache::from_env()?);
            let all = batch::read_all(&results)?;
            for path in batch::write_libraries(&kit, &cache, &all, &lib_out)? {
                println!("wrote {}", path.display());
            }
            let svg_path = report.with_extension("svg");
            let svg_name = svg_path.file_name().and_then(|n| n.to_str()).unwrap_or("variants.svg").to_string();
            let note = format!("Written by `jleak variants` and `jleak variants-publish` from {}: {} results, one per cell x flavour x corner.", results.display(), all.len());
            let text = variant_report::render(&all, &svg_name, &note) + &hand_written_reading(&report);
            std::fs::write(&report, text).with_context(|| format!("writing {}", report.display()))?;
            std::fs::write(&svg_path, variant_report::svg(&variant_report::points(&all)))?;
            println!("{} ngspice processes, {} cache hits, {:.0} s", cache.runs(), cache.hits(), started.elapsed().as_secs_f64());
        }
        Command::Variants { flavour, cell, pvt, out, max_sleep_window } => {
            let (kit, cache) = (Kit::from_env()?, Cache::from_env()?);
            let sel = LibertySelection { cell, temp: Vec::new(), signoff: false, shipped: false, engine: Engine::Ngspice };
            let (done, failed) = jleak::variant::batch::run(&kit, &cache, &sel.cells(&kit, &flavour)?, &pvt, &out, max_sleep_window)?;
            for v in &done {
                println!("{} {} {}: written", v.base, v.flavour, v.pvt.name());
            }
            for f in &failed {
                eprintln!("FAILED {f}");
            }
            println!("{} ngspice processes, {} cache hits, {:.0} s", cache.runs(), cache.hits(), started.elapsed().as_secs_f64());
            if !failed.is_empty() {
                bail!("{} of {} jobs failed", failed.len(), failed.len() + done.len());
            }
        }
        Command::Constraints { cell, flavour, pvt, netlist, points, search, out, report } => {
            use jleak::timing::constraint::batch;
            let (kit, cache) = (Kit::from_env()?, Cache::from_env()?);
            let sel = LibertySelection { cell, temp: Vec::new(), signoff: false, shipped: false, engine: Engine::Ngspice };
            let cells = sel.cells(&kit, &flavour)?;
            let failed = batch::run(&kit, &cache, &cells, &pvt, &netlist, points, search, &out)?;
            if let Some(report) = report {
                let note = format!(
                    "Written by `jleak constraints` (last run: {} ngspice processes, {} cache hits, {:.0} s).{}",
                    cache.runs(),
                    cache.hits(),
                    started.elapsed().as_secs_f64(),
                    if failed.is_empty() { String::new() } else { format!("\n\n**Failed in the last run ({}):**\n\n- {}", failed.len(), failed.join("\n- ")) }
                );
                batch::write_report(&out, &report, &note)?;
            }
            if !failed.is_empty() {
                bail!("{} combinations failed:\n{}", failed.len(), failed.join("\n"));
            }
        }
        Command::Components { flavour, cell, pvt, report } => {
            use rayon::prelude::*;
            let (kit, cache) = (Kit::from_env()?, Cache::from_env()?);
            let sel = LibertySelection { cell, temp: Vec::new(), signoff: false, shipped: false, engine: Engine::Ngspice };
            let cells = sel.cells(&kit, &flavour)?;
            let jobs: Vec<_> = cells.iter().flat_map(|c| pvt.iter().map(move |p| (c, *p))).collect();
            let results: Vec<Result<CellComponents>> = jobs
                .par_iter()
                .map(|(c, p)| {
                    let vdd = corner_vdd(&kit, p.corner)?;
                    let job = LeakageJob { kit: &kit, cell: c, corner: p.corner, vdd, temp: p.temp };
                    // the states as the Liberty has them (no probe sources, tight tolerance), to compare
                    let reference = state_leakage(&cache, &job)?;
                    Ok(CellComponents { cell: c.name.clone(), pvt: *p, vdd, states: state_components(&cache, &job)?, reference })
                })
                .collect();
            // a cell that could not be characterised is named in the report with its error, not dropped
            let mut done = Vec::new();
            let mut failed = Vec::new();
            for ((c, p), r) in jobs.iter().zip(results) {
                match r {
                    Ok(v) => done.push(v),
                    Err(e) => {
                        let first = format!("{e:#}").lines().last().unwrap_or("").chars().take(400).collect::<String>();
                        eprintln!("{} {}: {first}", c.name, p.name());
                        failed.push(format!("{} at {}: {first}", c.name, p.name()));
                    }
                }
            }
            let note = format!(
                "Written by `jleak components` ({} ngspice processes this run, {} cache hits, {:.0} s).{}",
                cache.runs(),
                cache.hits(),
                started.elapsed().as_secs_f64(),
                if failed.is_empty() { String::new() } else { format!("\n\n**Not characterised ({}):**\n\n- {}", failed.len(), failed.join("\n- ")) }
            );
            let text = components::render(&done, &note);
            match report {
                Some(path) => write_atomic(&path, text).with_context(|| format!("writing {}", path.display()))?,
                None => println!("{text}"),
            }
            // no tolerance of its own (closure and probe-vs-op are reported): only failures count
            status = jleak::report::status::exit_status(!failed.is_empty(), false);
        }
        Command::KitCompare { flavour, cell, out, report } => {
            let (kit, cache) = (Kit::from_env()?, Cache::from_env()?);
            let sel = LibertySelection { cell, temp: Vec::new(), signoff: false, shipped: true, engine: Engine::Ngspice };
            let cells = sel.cells(&kit, &flavour)?;
            let (written, _) = write_liberty(&kit, &cache, &cells, &jleak::spec::SHIPPED, sel.engine, &out)?;
            let cases = kit_compare::compare(&written, &|f, c| read_liberty(kit.seq_liberty(f, c)?))?;
            let refs: Vec<_> = flavour
                .iter()
                .flat_map(|&f| jleak::spec::SHIPPED.map(|p| (f, p)))
                .map(|(f, p)| inverter_vs_kit(&kit, &cache, f, p))
                .collect::<Result<Vec<_>>>()?
                .concat();
            let errors: Vec<f64> = cases.iter().map(|c| c.error()).collect();
            let summary = format!(
                "{} states: median |error| {:.1} %, worst {:+.0} %",
                cases.len(),
                100.0 * jleak::report::stats::median_abs(&errors),
                100.0 * jleak::report::stats::worst(&errors)
            );
            if let Some(path) = &report {
                let svg_path = path.with_extension("svg");
                let svg_name = svg_path.file_name().and_then(|n| n.to_str()).unwrap_or("liberty.svg").to_string();
                let note = format!(
                    "Written by `jleak kit-compare` ({} cells x {} flavours x 3 corners; {} ngspice processes this run, {} cache hits, {:.0} s).",
                    sel.bases()?.len(), flavour.len(), cache.runs(), cache.hits(), started.elapsed().as_secs_f64()
                );
                let text = kit_compare::render(&cases, &svg_name, &note) + "\n" + &kit_compare::render_reference(&refs, &cases) + &hand_written_reading(path);
                write_atomic(path, text).with_context(|| format!("writing {}", path.display()))?;
                write_atomic(&svg_path, kit_compare::svg(&cases)).with_context(|| format!("writing {}", svg_path.display()))?;
            }
            println!("{summary}");
        }
        Command::Bench { flavour, pvt, cell, constraints, tables, report, sizes, keep, no_forgetting } => {
            let kit = Kit::from_env()?;
            if constraints {
                use jleak::timing::constraint::bench;
                let sel = LibertySelection {
                    cell: cell.unwrap_or_else(|| vec!["DFFHQNx1".into(), "DHLx1".into()]),
                    temp: Vec::new(),
                    signoff: false,
                    shipped: false,
                    engine: Engine::Ngspice,
                };
                let cells = sel.cells(&kit, &flavour)?;
                let (first, p) = (cells.first().context("no cell")?, *pvt.first().context("no corner")?);
                if pvt.len() > 1 {
                    bail!("bench --constraints takes one corner, not {}", pvt.len());
                }
                println!("{} threads (RAYON_NUM_THREADS); ngspice single-threaded per process; load average {}", rayon::current_num_threads(), std::fs::read_to_string("/proc/loadavg").unwrap_or_default().trim());
                let rows = bench::run(&kit, &cells, p, NetlistKind::Extracted, &tables)?;
                let text = format!(
                    "{} at {}, extracted netlists, every point of every {} table; each table by each method on an empty cache of its own, all side by side ({:.0} s wall).\n\n{}",
                    cells.iter().map(|c| c.name.as_str()).collect::<Vec<_>>().join(", "),
                    p.name(),
                    tables.join(", "),
                    started.elapsed().as_secs_f64(),
                    bench::markdown(&rows, bench::resolution_in(&kit, first, p)?)
                );
                println!("{text}");
                if let Some(path) = report {
                    write_atomic(&path, &text)?;
                    write_atomic(path.with_extension("json"), serde_json::to_string_pretty(&rows)?)?;
                }
                return Ok(0);
            }
            let cell = cell.unwrap_or_else(|| ["DHLx1", "DFFHQNx1", "ICGx1", "DLLx2", "DFFLQNx1", "DFFASRHQNx1", "SDFHx2"].map(String::from).to_vec());
            let sel = LibertySelection { cell: cell.clone(), temp: Vec::new(), signoff: false, shipped: false, engine: Engine::Ngspice };
            let bases = sel.bases()?;
            let all = catalogue(&kit, &flavour)?;
            let ordered: Vec<_> =
                bases.iter().flat_map(|b| flavour.iter().filter_map(|f| all.iter().find(|c| c.base == *b && c.flavour == *f).cloned())).collect();
            jleak::bench::run(&kit, &ordered, &pvt, &sizes, keep.as_deref(), !no_forgetting)?;
        }
        Command::Flow { sel, lib, out } => {
            let (kit, cache) = (Kit::from_env()?, Cache::from_env()?);
            std::fs::create_dir_all(&out).with_context(|| format!("creating {}", out.display()))?;
            let spec = sel.spec();
            let devices = fit_all(&kit, &cache, &pairs(&sel.flavour, &sel.corner), &spec)?;
            let fit_md = out.join("device-fit.md");
            write_atomic(&fit_md, device_fit::render(&devices, &sweep_note(&spec, started.elapsed().as_secs_f64(), &cache)))?;
            let run = prove_stacks(&kit, &cache, &devices, &HELD_OUT)?;
            let md = out.join("stack-model.md");
            write_atomic(&md, stack_model::render(&run.cases, &run.failures, "stack-model.svg", "Written by `jleak flow`."))?;
            write_atomic(out.join("stack-model.svg"), stack_model::svg(&run.cases))?;
            summarise_stacks(&run.cases, &run.failures);
            println!("wrote {} and {}", fit_md.display(), md.display());
            liberty(&kit, &cache, &lib, &sel.flavour, &sel.corner, &out)?;
            // the Liberty is written either way; a stack proof that failed or missed its bound
            // makes the flow's status non-zero (2 beyond the bound, 3 a failed run)
            status = run.exit_code();
            print_beyond_bound(&run);
        }
    }
    eprintln!("{} ngspice processes, {:.1} s", ngspice_runs(), started.elapsed().as_secs_f64());
    Ok(status)
}

/// Every held-out stack beyond the stack model's bound, one line each.
fn print_beyond_bound(run: &jleak::stack::proof::ProofRun) {
    for c in run.beyond_bound() {
        eprintln!(
            "beyond the {:.0} % bound: {} {}-type {} [{}] at {} C: {:+.2} %",
            100.0 * jleak::stack::proof::BOUND,
            c.flavour,
            c.mos,
            c.corner,
            c.gates,
            c.temp,
            100.0 * c.component_error()
        );
    }
}

fn summarise_stacks(cases: &[jleak::stack::proof::StackComparison], failures: &[String]) {
    use jleak::report::stats::{median_abs, worst};
    for f in failures {
        eprintln!("stack failed: {}", f.lines().next().unwrap_or(""));
    }
    for held in [true, false] {
        let sel: Vec<_> = cases.iter().filter(|c| c.held_out == held).collect();
        if sel.is_empty() {
            continue;
        }
        let ce: Vec<f64> = sel.iter().map(|c| c.component_error()).collect();
        let le: Vec<f64> = sel.iter().map(|c| c.lecture_error()).collect();
        println!(
            "{} temperatures, {} stack points: drain-term+components median {:.2} % worst {:+.2} % | lecture median {:.1} % worst {:+.1} %",
            if held { "held-out" } else { "fitted" },
            sel.len(),
            100.0 * median_abs(&ce),
            100.0 * worst(&ce),
            100.0 * median_abs(&le),
            100.0 * worst(&le)
        );
    }
}

fn main() {
    match run(Cli::parse()) {
        Ok(status) => std::process::exit(status),
        Err(e) => {
            eprintln!("error: {e:#}");
            std::process::exit(1);
        }
    }
}
