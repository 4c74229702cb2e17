//! `jleak prove-solver`: runs the proof, writes reports/solver.md with its histogram and the
//! requested settling plots.

use std::path::Path;

use anyhow::{bail, Context, Result};

use super::proof::{prove, HELD_OUT};
use super::table::TABLE_TEMPS;
use super::waveform::waveforms;
use crate::cell::catalogue::CellInfo;
use crate::cell::leakage::LeakageJob;
use crate::kit::{corner_vdd, Corner, Flavour, Kit};
use crate::report::solver::{render, svg, svg_plot, Curve};
use crate::report::stats::{median_abs, worst};
use crate::spice::Cache;

/// Runs the proof over cells × corners × temps; with `report`, writes it (and the SVGs beside
/// it). Returns the summary (a line, then every failure and every state beyond the bound) and
/// the exit status ([`ProofRun::exit_code`](super::proof::ProofRun::exit_code)).
pub fn prove_and_report(kit: &Kit, cache: &Cache, cells: &[CellInfo], corners: &[Corner], temps: &[f64], plots: &[String], report: Option<&Path>) -> Result<(String, i32)> {
    if let Some(t) = temps.iter().find(|t| TABLE_TEMPS.contains(t)) {
        bail!("{t} C is a table temperature; the proof is at temperatures the tables never saw (e.g. {HELD_OUT:?})");
    }
    let started = std::time::Instant::now();
    let run = prove(kit, cache, cells, corners, temps)?;
    let e: Vec<f64> = run.cases.iter().map(|c| c.error()).collect();
    let beyond = run.beyond_bound();
    let mut summary = format!(
        "{} states: median |error| {:.2} %, worst {:+.2} %, {} beyond {:.0} %, {} failed",
        run.cases.len(),
        100.0 * median_abs(&e),
        100.0 * worst(&e),
        beyond.len(),
        100.0 * super::proof::BOUND,
        run.failures.len()
    );
    for c in &beyond {
        summary += &format!("\nbeyond the bound: {} {} {} C, {}: {:+.2} %", c.cell, c.corner, c.temp, c.state, 100.0 * c.error());
    }
    for f in &run.failures {
        summary += &format!("\nfailed: {f}");
    }
    let status = run.exit_code();
    let Some(path) = report else { return Ok((summary, status)) };
    let dir = path.parent().unwrap_or(Path::new("."));
    let stem = path.file_stem().and_then(|s| s.to_str()).unwrap_or("solver");
    let svg_name = format!("{stem}.svg");
    std::fs::write(dir.join(&svg_name), svg(&run))?;
    let mut figures = Vec::new();
    for (k, p) in plots.iter().enumerate() {
        let f: Vec<&str> = p.splitn(5, ':').collect();
        if f.len() != 5 {
            bail!("--plot '{p}': expected CELL:FLAVOUR:CORNER:TEMP:STATE");
        }
        let flavour: Flavour = f[1].parse()?;
        let cell = cells.iter().find(|c| c.base.eq_ignore_ascii_case(f[0]) && c.flavour == flavour).with_context(|| format!("--plot '{p}': cell not selected"))?;
        let corner: Corner = f[2].parse()?;
        let temp: f64 = f[3].parse().with_context(|| format!("--plot '{p}': temperature"))?;
        let job = LeakageJob { kit, cell, corner, vdd: corner_vdd(kit, corner)?, temp };
        let w = waveforms(cache, &job, f[4]).with_context(|| format!("settling plot {p}"))?;
        let title = format!("{} {corner} {temp} C, {}", cell.name, f[4]);
        let cur = svg_plot(
            &format!("{title}: VDD current"),
            "A",
            &[
                Curve { name: "own solver", points: &w.own_current, dashed: false, colour: "#1f77b4" },
                Curve { name: "ngspice", points: &w.ngspice_current, dashed: true, colour: "#d62728" },
            ],
            true,
        );
        let node = svg_plot(
            &format!("{title}: node {}", w.node),
            "V",
            &[
                Curve { name: "own solver", points: &w.own_node, dashed: false, colour: "#1f77b4" },
                Curve { name: "ngspice", points: &w.ngspice_node, dashed: true, colour: "#d62728" },
            ],
            false,
        );
        for (what, text) in [("current", cur), ("node", node)] {
            let name = format!("{stem}-settle-{k}-{what}.svg");
            std::fs::write(dir.join(&name), text)?;
            figures.push((format!("{title}: {}", if what == "current" { "VDD current".to_string() } else { format!("node {}", w.node) }), name));
        }
    }
    let note = format!(
        "Written by `jleak prove-solver` in {:.0} s ({} ngspice processes this run, {} cache hits). Device tables swept at {:?} C; compared at {:?} C, which the tables never saw (temperature interpolation: quadratic in 1/T through the three nearest swept temperatures). Corners {:?}.",
        started.elapsed().as_secs_f64(),
        cache.runs(),
        cache.hits(),
        TABLE_TEMPS,
        temps,
        corners
    );
    std::fs::write(path, render(&run, &svg_name, &figures, &note)).with_context(|| format!("writing {}", path.display()))?;
    Ok((summary, status))
}
