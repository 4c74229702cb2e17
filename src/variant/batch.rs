//! `jleak variants`: every selected cell x flavour x corner in parallel (rayon), one JSON file
//! of results each under the output folder; a failure is reported with its cell and corner.

use std::path::Path;

use anyhow::{Context, Result};
use rayon::prelude::*;

use super::{characterise_until, result_path, CellVariants};
use crate::cell::catalogue::CellInfo;
use crate::kit::{Kit, Pvt};
use crate::spice::cache::write_atomic;
use crate::spice::Cache;

/// Characterises every (cell, corner) pair, sleep windows up to `longest_sleep` (s); returns the
/// results and the failures (one line each).
pub fn run(kit: &Kit, cache: &Cache, cells: &[CellInfo], pvts: &[Pvt], out: &Path, longest_sleep: f64) -> Result<(Vec<CellVariants>, Vec<String>)> {
    let jobs: Vec<(&CellInfo, Pvt)> = cells.iter().flat_map(|c| pvts.iter().map(move |p| (c, *p))).collect();
    let results: Vec<Result<CellVariants>> = jobs
        .par_iter()
        .map(|(c, p)| {
            let r = characterise_until(kit, cache, c, *p, longest_sleep).with_context(|| format!("{} at {}", c.name, p.name()))?;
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
        .map(|p| serde_json::from_str(&std::fs::read_to_string(p)?).with_context(|| format!("reading {}", p.display())))
        .collect()
}

/// Writes one Liberty file per flavour and corner of `results` (every measured variant) into
/// `dir`; returns the paths.
pub fn write_libraries(kit: &Kit, cache: &Cache, results: &[CellVariants], dir: &Path) -> Result<Vec<std::path::PathBuf>> {
    use super::liberty::{library_text, variant_caps, variant_cell_group, variants_library_name};
    use crate::cell::library::KitLibrary;
    let mut groups: Vec<(&CellVariants, Vec<crate::liberty::Group>)> = Vec::new();
    for r in results {
        let original = crate::cell::catalogue::catalogue(kit, &[r.flavour])?
            .into_iter()
            .find(|c| c.base == r.base)
            .with_context(|| format!("cell {} not in the catalogue", r.base))?;
        let kit_lib = KitLibrary::read(kit, r.flavour, crate::kit::Corner::TT)?;
        // a sleepy keeper whose sleep mode did not settle has no Liberty cell (named in the report)
        let cells = r
            .variants
            .par_iter()
            .filter(|m| m.sleep_failure.is_none())
            .map(|m| {
                let kind = m.kind.context("a variant without kind")?;
                let v = super::variant_of(&original, kind, r)?;
                let caps = variant_caps(kit, cache, &original, &v, r)?;
                variant_cell_group(&kit_lib, &original, &v, m, &caps)
            })
            .collect::<Result<Vec<_>>>()?;
        match groups.iter_mut().find(|(g, _)| g.flavour == r.flavour && g.pvt == r.pvt) {
            Some((_, c)) => c.extend(cells),
            None => groups.push((r, cells)),
        }
    }
    let mut out = Vec::new();
    for (r, cells) in groups {
        let kit_lib = KitLibrary::read(kit, r.flavour, crate::kit::Corner::TT)?;
        let path = dir.join(format!("{}.lib", variants_library_name(r)));
        write_atomic(&path, library_text(&kit_lib, r, cells)?.as_bytes())?;
        out.push(path);
    }
    Ok(out)
}
