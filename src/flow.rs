//! The steps of the flow, shared by the CLI subcommands: sweep → fit → stack proof, and the
//! Liberty of cells at corners.

use anyhow::Result;
use indicatif::{ProgressBar, ProgressStyle};
use rayon::prelude::*;

use crate::cell::catalogue::CellInfo;
use crate::cell::library::{merge, merged_lib_path, write_cell_liberty, CellLiberty, Engine, KitLibrary};
use crate::device::table::{sweep_devices_spec, SweepSpec};
use crate::kit::{corner_vdd, Corner, Flavour, Kit, Pvt};
use crate::spice::Cache;
use crate::stack::proof::{compare_device, fit_table, FittedDevice, ProofRun, FIT_TEMPS};

/// A progress bar on stderr (hidden when stderr is not a terminal, e.g. in CI logs).
pub fn progress(len: usize, what: &str) -> ProgressBar {
    let bar = ProgressBar::new(len as u64);
    bar.set_style(
        ProgressStyle::with_template("{msg} [{bar:30}] {pos}/{len} {elapsed}")
            .unwrap_or_else(|_| ProgressStyle::default_bar())
            .progress_chars("=> "),
    );
    bar.set_message(what.to_string());
    bar
}

/// Every (flavour, corner) pair of the two lists.
pub fn pairs(flavours: &[Flavour], corners: &[Corner]) -> Vec<(Flavour, Corner)> {
    flavours.iter().flat_map(|&f| corners.iter().map(move |&c| (f, c))).collect()
}

/// Sweeps and fits nmos and pmos of every (flavour, corner), in parallel, one ngspice process
/// per sweep.
pub fn fit_all(kit: &Kit, cache: &Cache, jobs: &[(Flavour, Corner)], spec: &SweepSpec) -> Result<Vec<FittedDevice>> {
    let bar = progress(jobs.len(), "sweep+fit");
    let out: Vec<Vec<FittedDevice>> = jobs
        .par_iter()
        .map(|&(f, c)| -> Result<Vec<FittedDevice>> {
            let vdd = corner_vdd(kit, c)?;
            let tables = sweep_devices_spec(kit, f, c, spec, cache)?;
            let fitted = tables.iter().map(|t| fit_table(t, vdd, &FIT_TEMPS)).collect::<Result<Vec<_>>>()?;
            bar.inc(1);
            Ok(fitted)
        })
        .collect::<Result<_>>()?;
    bar.finish_and_clear();
    Ok(out.into_iter().flatten().collect())
}

/// The stack proof for every fitted device at `temps`.
pub fn prove_stacks(kit: &Kit, cache: &Cache, devices: &[FittedDevice], temps: &[f64]) -> Result<ProofRun> {
    let bar = progress(devices.len(), "stacks");
    let mut all = ProofRun::default();
    for d in devices {
        let run = compare_device(kit, cache, d, temps)?;
        all.cases.extend(run.cases);
        all.failures.extend(run.failures);
        bar.inc(1);
    }
    bar.finish_and_clear();
    Ok(all)
}

/// Writes the Liberty of every cell at every corner (rayon across cell x corner, one ngspice
/// process per deck), then merges each flavour x corner into one library. Returns what was
/// written per cell and the merged files.
pub fn write_liberty(
    kit: &Kit,
    cache: &Cache,
    cells: &[CellInfo],
    pvts: &[Pvt],
    engine: Engine,
    out: &std::path::Path,
) -> Result<(Vec<CellLiberty>, Vec<std::path::PathBuf>)> {
    // every run, warm ones too, keys its cache entries by the ngspice version: fail once, at once
    cache.ngspice_version(&crate::spice::Ngspice::locate()?)?;
    let mut kit_libs = Vec::new();
    for f in cells.iter().map(|c| c.flavour).collect::<std::collections::BTreeSet<_>>() {
        for c in pvts.iter().map(|p| p.corner).collect::<std::collections::BTreeSet<_>>() {
            kit_libs.push(((f, c), KitLibrary::read(kit, f, c)?));
        }
    }
    let kit_lib = |f: Flavour, c: Corner| kit_libs.iter().find(|(k, _)| *k == (f, c)).map(|(_, l)| l);
    let jobs: Vec<(&CellInfo, Pvt)> = cells.iter().flat_map(|c| pvts.iter().map(move |p| (c, *p))).collect();
    let bar = progress(jobs.len(), "liberty");
    let results: Vec<Result<CellLiberty>> = jobs
        .par_iter()
        .map(|(cell, pvt)| {
            let lib = kit_lib(cell.flavour, pvt.corner).expect("kit library read above");
            let r = write_cell_liberty(kit, cache, lib, cell, *pvt, engine, out);
            bar.inc(1);
            r
        })
        .collect();
    bar.finish_and_clear();
    // every cell that could be characterised is written; a flavour x corner is merged only when
    // all its cells are; then the failures, all of them, are the error
    let mut written = Vec::new();
    let mut failed: Vec<(Flavour, Pvt, String)> = Vec::new();
    for ((cell, pvt), r) in jobs.iter().zip(results) {
        match r {
            Ok(w) => written.push(w),
            Err(e) => failed.push((cell.flavour, *pvt, format!("{} at {}: {e:#}", cell.name, pvt.name()))),
        }
    }
    let mut merged = Vec::new();
    for f in cells.iter().map(|c| c.flavour).collect::<std::collections::BTreeSet<_>>() {
        for pvt in pvts {
            if failed.iter().any(|(ff, p, _)| *ff == f && p == pvt) {
                continue;
            }
            let files: Vec<_> = written.iter().filter(|w| w.pvt == *pvt && w.cell.ends_with(f.cell_suffix())).map(|w| w.path.clone()).collect();
            let path = merged_lib_path(out, f, *pvt);
            merge(&files, &path)?;
            merged.push(path);
        }
    }
    if !failed.is_empty() {
        let names: Vec<String> = merged.iter().map(|m| m.display().to_string()).collect();
        let errors: Vec<&str> = failed.iter().map(|(_, _, e)| e.as_str()).collect();
        anyhow::bail!(
            "{} of {} cell-corners could not be characterised (the other {} were written; merged, where complete: [{}]):\n{}",
            failed.len(),
            jobs.len(),
            written.len(),
            names.join(", "),
            errors.join("\n")
        );
    }
    Ok((written, merged))
}
