//! `jleak`: one subcommand per step of the flow, and `flow` for the whole of it.

use std::path::PathBuf;
use std::time::Instant;

use anyhow::{bail, Context, Result};
use clap::{Args, Parser, Subcommand};

use jleak::cell::catalogue::{catalogue, request_name};
use jleak::device::table::{sweep_devices_spec, SweepSpec};
use jleak::flow::{fit_all, pairs, prove_stacks};
use jleak::kit::{corner_vdd, Corner, Flavour, Kit, MosType};
use jleak::report::{device_fit, stack_model};
use jleak::spice::{ngspice_runs, Cache};
use jleak::stack::ngspice::{stack_op, Gate, StackDevice, StackSpec};
use jleak::stack::proof::{fit_table, model_leakage, FIT_TEMPS, HELD_OUT};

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
    /// The whole flow for a selection: sweep, fit, stack proof.
    Flow {
        #[command(flatten)]
        sel: Selection,
        /// Output folder.
        #[arg(short, long, default_value = "out")]
        out: PathBuf,
    },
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

fn run(cli: Cli) -> Result<()> {
    let started = Instant::now();
    match cli.command {
        Command::Catalogue { json } => {
            let cells = catalogue(&Kit::from_env()?, &Flavour::ALL)?;
            if json {
                return print_json(&cells);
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
                return print_json(&tables);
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
                std::fs::write(&path, device_fit::render(&devices, &sweep_note(&spec, started.elapsed().as_secs_f64(), &cache)))
                    .with_context(|| format!("writing {}", path.display()))?;
            }
            if json {
                let all: Vec<_> = devices.iter().map(|d| (d.flavour, d.corner, d.mos, &d.fits)).collect();
                return print_json(&all);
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
            let (lecture, component) = model_leakage(&dev, &spec, temp)?;
            if json {
                return print_json(&serde_json::json!({
                    "stack": spec.describe(), "temp": temp, "ngspice": op, "lecture": lecture, "drain_term_components": component,
                    "fit_temps": FIT_TEMPS, "held_out": HELD_OUT.contains(&temp),
                }));
            }
            let r = op.i_supply_kcl;
            println!("{} at {temp} C (models fitted at {FIT_TEMPS:?} C)", spec.describe());
            println!("  ngspice                 {r:.4e} A   nodes {:?} V", op.nodes);
            println!("  drain-term+components   {component:.4e} A   ({:+.2} %)", 100.0 * (component / r - 1.0));
            println!("  lecture model           {lecture:.4e} A   ({:+.2} %)", 100.0 * (lecture / r - 1.0));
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
                std::fs::write(path, stack_model::render(cases, &run.failures, &svg_name, &note))
                    .with_context(|| format!("writing {}", path.display()))?;
                std::fs::write(&svg_path, stack_model::svg(cases)).with_context(|| format!("writing {}", svg_path.display()))?;
            }
            if json {
                return print_json(cases);
            }
            summarise_stacks(cases, &run.failures);
        }
        Command::Flow { sel, out } => {
            let (kit, cache) = (Kit::from_env()?, Cache::from_env()?);
            std::fs::create_dir_all(&out).with_context(|| format!("creating {}", out.display()))?;
            let spec = sel.spec();
            let devices = fit_all(&kit, &cache, &pairs(&sel.flavour, &sel.corner), &spec)?;
            let fit_md = out.join("device-fit.md");
            std::fs::write(&fit_md, device_fit::render(&devices, &sweep_note(&spec, started.elapsed().as_secs_f64(), &cache)))?;
            let run = prove_stacks(&kit, &cache, &devices, &HELD_OUT)?;
            let md = out.join("stack-model.md");
            std::fs::write(&md, stack_model::render(&run.cases, &run.failures, "stack-model.svg", "Written by `jleak flow`."))?;
            std::fs::write(out.join("stack-model.svg"), stack_model::svg(&run.cases))?;
            summarise_stacks(&run.cases, &run.failures);
            println!("wrote {} and {}", fit_md.display(), md.display());
        }
    }
    eprintln!("{} ngspice processes, {:.1} s", ngspice_runs(), started.elapsed().as_secs_f64());
    Ok(())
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
    if let Err(e) = run(Cli::parse()) {
        eprintln!("error: {e:#}");
        std::process::exit(1);
    }
}
