//! `jleak variants`: every selected cell x flavour x corner in parallel (rayon), one JSON file
//! of results each under the output folder; a failure is reported with its cell and corner.

use std::path::Path;

use anyhow::{Context, Result};
use rayon::prelude::*;

use super::{characterise, result_path, CellVariants};
use crate::cell::catalogue::CellInfo;
use crate::kit::{Kit, Pvt};
use crate::spice::cache::write_atomic;
use crate::spice::Cache;

/// Characterises every (cell, corner) pair; returns the results and the failures (one line each).
pub fn run(kit: &Kit, cache: &Cache, cells: &[CellInfo], pvts: &[Pvt], out: &Path) -> Result<(Vec<CellVariants>, Vec<String>)> {
    let jobs: Vec<(&CellInfo, Pvt)> = cells.iter().flat_map(|c| pvts.iter().map(move |p| (c, *p))).collect();
    let results: Vec<Result<CellVariants>> = jobs
        .par_iter()
        .map(|(c, p)| {
            let r = characterise(kit, cache, c, *p).with_context(|| format!("{} at {}", c.name, p.name()))?;
            let path = result_path(out, &c.base, c.flavour, *p);
            write_atomic(&path, serde_json::to_string_pretty(&r)?.as_bytes())?;
            Ok(r)
        })
        .collect();
    let (mut done, mut failed) = (Vec::new(), Vec::new());
    for r in results {
        match r {
            Ok(v) => done.push(v),
            Err(e) => failed.push(format!("{e:#}").replace('\n', " / ")),
        }
    }
    Ok((done, failed))
}

/// Every result file in `dir`, sorted by name.
pub fn read_all(dir: &Path) -> Result<Vec<CellVariants>> {
    let mut paths: Vec<_> = std::fs::read_dir(dir)
        .with_context(|| format!("reading {}", dir.display()))?
        .filter_map(|e| e.ok().map(|e| e.path()))
        .filter(|p| p.extension().is_some_and(|x| x == "json"))
        .collect();
    paths.sort();
    paths
        .iter()
        .map(|p| Ok(serde_json::from_str(&std::fs::read_to_string(p)?).with_context(|| format!("reading {}", p.display()))?))
        .collect()
}
