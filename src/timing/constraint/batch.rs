//! `jleak constraints`: measure the constraint tables of cells x corners x netlists, compare
//! them with the kit (one JSON per combination under the output folder) and write the report
//! over every result there.

use std::path::{Path, PathBuf};

use anyhow::{Context, Result};
use rayon::prelude::*;

use super::compare::{compare, PointError};
use super::search::Method;
use super::{measure_arcs_by, report, KitTiming, NetlistKind};
use crate::timing::Sample;
use crate::cell::catalogue::CellInfo;
use crate::kit::{Kit, Pvt};
use crate::spice::cache::write_atomic;
use crate::spice::Cache;

fn result_path(out: &Path, cell: &CellInfo, pvt: Pvt, netlist: NetlistKind, sample: Sample) -> PathBuf {
    out.join(format!("{}_{}_{}_{}.json", cell.name, pvt.name(), netlist.name(), sample.name()))
}

/// Measures (searching by `method`) and compares every combination (in parallel); a
/// combination that fails is named in the returned list with its error, not dropped silently.
#[allow(clippy::too_many_arguments)]
pub fn run(kit: &Kit, cache: &Cache, cells: &[CellInfo], pvts: &[Pvt], netlists: &[NetlistKind], sample: Sample, method: Method, out: &Path) -> Result<Vec<String>> {
    std::fs::create_dir_all(out).with_context(|| format!("creating {}", out.display()))?;
    let jobs: Vec<(&CellInfo, Pvt, NetlistKind)> =
        cells.iter().flat_map(|c| pvts.iter().flat_map(move |p| netlists.iter().map(move |n| (c, *p, *n)))).collect();
    let failures: Vec<String> = jobs
        .par_iter()
        .filter_map(|&(c, p, n)| {
            let what = format!("{} {} {}", c.name, p.name(), n.name());
            let done = (|| -> Result<usize> {
                let measured = measure_arcs_by(kit, cache, c, p, n, sample, method, &|_, _| true)?;
                let kt = KitTiming::read(kit, c, p)?;
                let points = compare(&kt, c, p, n, &measured)?;
                write_atomic(result_path(out, c, p, n, sample), serde_json::to_string_pretty(&points)?)?;
                Ok(points.len())
            })();
            match done {
                Ok(k) => {
                    eprintln!("{what}: {k} points");
                    None
                }
                Err(e) => {
                    eprintln!("{what}: {e:#}");
                    Some(format!("{what}: {}", format!("{e:#}").lines().take(6).collect::<Vec<_>>().join(" / ")))
                }
            }
        })
        .collect();
    Ok(failures)
}

/// Every result JSON under `out`, with the file names (what was covered).
pub fn read_results(out: &Path) -> Result<(Vec<PointError>, Vec<String>)> {
    let mut names = Vec::new();
    let mut points = Vec::new();
    let mut entries: Vec<_> = std::fs::read_dir(out).with_context(|| format!("reading {}", out.display()))?.collect::<std::io::Result<_>>()?;
    entries.sort_by_key(|e| e.file_name());
    for e in entries {
        let path = e.path();
        if path.extension().is_some_and(|x| x == "json") {
            let text = std::fs::read_to_string(&path)?;
            let mut p: Vec<PointError> = serde_json::from_str(&text).with_context(|| path.display().to_string())?;
            names.push(path.file_stem().unwrap().to_string_lossy().to_string());
            points.append(&mut p);
        }
    }
    Ok((points, names))
}

/// Writes the report over every result under `out`.
pub fn write_report(out: &Path, path: &Path, note: &str) -> Result<()> {
    let (points, names) = read_results(out)?;
    let intro = format!(
        "{note}\n\nMethod, pass/fail criterion and error measure: module documentation of \
         src/timing/constraint/mod.rs and compare.rs (summarised below).\n\n\
         - Criterion: an expected output change crosses the output threshold within 1.1 x its \
         delay in the relaxed trial and stays there; where the relaxed order changes no output, \
         no output crosses. Boundary found by bisection to 0.5 ps (passing end reported); \
         min_pulse_width never below the pulse whose edges complete their 10-90 % transition.\n\
         - Error: (ours - kit) / max(|kit|, kit CLK->Q delay at that clock transition, first load).\n\
         - Bound (issue 7): median abs error 25 % with CDL, 10 % with the extracted netlists.\n\n\
         Covered ({} cell x corner x netlist x sample results):\n\n{}\n",
        names.len(),
        names.iter().map(|n| format!("- {n}")).collect::<Vec<_>>().join("\n")
    );
    if let Some(dir) = path.parent() {
        std::fs::create_dir_all(dir)?;
    }
    write_atomic(path.with_extension("svg"), report::svg(&points))?;
    write_atomic(path, report::markdown(&points, &intro))
}
