//! Timing Liberty of many cells, corners and netlist kinds: one file per cell and corner, merged
//! per flavour, corner and netlist kind; and the comparison with the kit at the shipped corners.

use std::collections::BTreeSet;
use std::path::{Path, PathBuf};

use anyhow::{bail, Result};
use rayon::prelude::*;

use super::compare::{compare, TableErrors};
use super::delay::NetlistKind;
use super::liberty::{timing_merged_path, write_cell_timing, CellTiming};
use super::characterise::{delay_arcs_at, is_delay_arc};
use super::{kit_arcs, Sample};
use crate::cell::catalogue::CellInfo;
use crate::cell::library::{merge, Engine, KitLibrary};
use crate::kit::{Corner, Flavour, Kit, Pvt};
use crate::spice::Cache;

/// Every cell x corner x netlist kind written, and the merged files.
#[allow(clippy::too_many_arguments)]
pub fn write_timing(
    kit: &Kit,
    cache: &Cache,
    cells: &[CellInfo],
    pvts: &[Pvt],
    netlists: &[NetlistKind],
    engine: Engine,
    constraints: Option<crate::timing::constraint::search::Method>,
    out: &Path,
) -> Result<Written> {
    cache.ngspice_version(&crate::spice::Ngspice::locate()?)?;
    let flavours: BTreeSet<Flavour> = cells.iter().map(|c| c.flavour).collect();
    let corners: BTreeSet<Corner> = pvts.iter().map(|p| p.corner).collect();
    let mut kit_libs = Vec::new();
    for &f in &flavours {
        for &c in &corners {
            kit_libs.push(((f, c), KitLibrary::read(kit, f, c)?));
        }
    }
    let kit_lib = |f: Flavour, c: Corner| &kit_libs.iter().find(|(k, _)| *k == (f, c)).expect("read above").1;
    let (written, failed) = each_combination(cells, pvts, netlists, "", |cell, pvt, n| {
        write_cell_timing(kit, cache, kit_lib(cell.flavour, pvt.corner), cell, pvt, engine, n, constraints, out)
    });
    let mut merged = Vec::new();
    for &f in &flavours {
        for &pvt in pvts {
            for &n in netlists {
                let files: Vec<PathBuf> =
                    written.iter().filter(|w| w.flavour == f && w.pvt == pvt && w.netlist == n).map(|w| w.path.clone()).collect();
                let expected = cells.iter().filter(|c| c.flavour == f).count();
                if files.len() == expected {
                    let path = timing_merged_path(out, f, pvt, n);
                    merge(&files, &path)?;
                    merged.push(path);
                }
            }
        }
    }
    Ok(Written { cells: written, merged, failed })
}

/// What [`write_timing`] wrote, and one line per cell-corner that failed (the others are
/// written and merged where their flavour x corner x netlist group is complete).
pub struct Written {
    pub cells: Vec<CellTiming>,
    pub merged: Vec<PathBuf>,
    pub failed: Vec<String>,
}

/// The errors of one written cell against the kit, at a shipped corner.
#[derive(Clone, Debug, serde::Serialize, serde::Deserialize)]
pub struct CellErrors {
    pub base: String,
    pub flavour: Flavour,
    pub pvt: Pvt,
    pub netlist: NetlistKind,
    /// Which points of each table were measured.
    #[serde(default)]
    pub sample: Sample,
    pub tables: Vec<TableErrors>,
}

/// The comparison with the kit of every written cell at a shipped corner.
pub fn compare_with_kit(kit: &Kit, written: &[CellTiming]) -> Result<Vec<CellErrors>> {
    let mut out = Vec::new();
    for w in written.iter().filter(|w| w.pvt.is_shipped()) {
        let lib = KitLibrary::read(kit, w.flavour, w.pvt.corner)?;
        let reference: Vec<_> = kit_arcs(lib.cell(&w.cell)?)?.into_iter().filter(is_delay_arc).collect();
        let delay: Vec<_> = w.arcs.iter().filter(|a| is_delay_arc(a)).cloned().collect();
        out.push(CellErrors { base: w.base.clone(), flavour: w.flavour, pvt: w.pvt, netlist: w.netlist, sample: Sample::All, tables: compare(&delay, &reference)? });
    }
    Ok(out)
}

/// The delay arcs of every cell x shipped corner x netlist kind measured at the table points
/// `sample` picks (no Liberty is written from them) and compared with the kit's tables. Every
/// combination is tried: the comparisons done, and one line per combination that failed.
pub fn sample_with_kit(kit: &Kit, cache: &Cache, cells: &[CellInfo], pvts: &[Pvt], netlists: &[NetlistKind], sample: Sample) -> Result<(Vec<CellErrors>, Vec<String>)> {
    if let Some(p) = pvts.iter().find(|p| !p.is_shipped()) {
        bail!("{}: a sample of table points is only compared with the kit, which ships no library at this corner", p.name());
    }
    cache.ngspice_version(&crate::spice::Ngspice::locate()?)?;
    Ok(each_combination(cells, pvts, netlists, &format!(", {} points", sample.name()), |cell, pvt, netlist| {
        let lib = KitLibrary::read(kit, cell.flavour, pvt.corner)?;
        let ours = delay_arcs_at(kit, cache, &lib, cell, pvt, netlist, sample)?;
        let reference: Vec<_> = kit_arcs(lib.cell(&cell.name)?)?.into_iter().filter(is_delay_arc).collect();
        Ok(CellErrors { base: cell.base.clone(), flavour: cell.flavour, pvt, netlist, sample, tables: compare(&ours, &reference)? })
    }))
}

/// `job` for every cell x corner x netlist kind, in parallel: the results, and one line per
/// combination that failed (`what` follows the netlist kind in it).
fn each_combination<T: Send>(
    cells: &[CellInfo],
    pvts: &[Pvt],
    netlists: &[NetlistKind],
    what: &str,
    job: impl Fn(&CellInfo, Pvt, NetlistKind) -> Result<T> + Sync,
) -> (Vec<T>, Vec<String>) {
    let jobs: Vec<(&CellInfo, Pvt, NetlistKind)> =
        cells.iter().flat_map(|c| pvts.iter().flat_map(move |p| netlists.iter().map(move |n| (c, *p, *n)))).collect();
    let results: Vec<Result<T>> = jobs.par_iter().map(|&(cell, pvt, n)| job(cell, pvt, n)).collect();
    let mut done = Vec::new();
    let mut failed = Vec::new();
    for ((cell, pvt, n), r) in jobs.iter().zip(results) {
        match r {
            Ok(t) => done.push(t),
            Err(e) => failed.push(format!("{} at {} ({n} netlist{what}): {e:#}", cell.name, pvt.name())),
        }
    }
    (done, failed)
}

/// `<out>/timing-errors/`: one JSON file per cell, flavour, shipped corner and netlist kind, so
/// that runs into the same output folder add up in the report.
pub fn errors_dir(out: &Path) -> PathBuf {
    out.join("timing-errors")
}

/// Saves each cell's errors under [`errors_dir`].
pub fn save_errors(out: &Path, errors: &[CellErrors]) -> Result<()> {
    for e in errors {
        let sample = match e.sample {
            Sample::All => String::new(),
            other => format!("_{}", other.name()),
        };
        let path = errors_dir(out).join(format!("{}_{}_{}_{}{sample}.json", e.base, e.flavour, e.pvt.name(), e.netlist));
        crate::spice::cache::write_atomic(&path, serde_json::to_string(e)?.as_bytes())?;
    }
    Ok(())
}

/// Every saved [`CellErrors`] under [`errors_dir`], in file name order.
pub fn load_errors(out: &Path) -> Result<Vec<CellErrors>> {
    let dir = errors_dir(out);
    let mut paths: Vec<PathBuf> = match std::fs::read_dir(&dir) {
        Ok(r) => r.filter_map(|e| e.ok().map(|e| e.path())).filter(|p| p.extension().is_some_and(|x| x == "json")).collect(),
        Err(_) => Vec::new(),
    };
    paths.sort();
    paths
        .iter()
        .map(|p| {
            let text = std::fs::read_to_string(p)?;
            serde_json::from_str(&text).map_err(|e| anyhow::anyhow!("{}: {e}", p.display()))
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn saved_errors_add_up_across_runs() {
        let dir = tempfile::tempdir().unwrap();
        let e = |base: &str, netlist, sample| CellErrors { base: base.into(), flavour: Flavour::R, pvt: crate::spec::SHIPPED[1], netlist, sample, tables: Vec::new() };
        save_errors(dir.path(), &[e("DHLx1", NetlistKind::Extracted, Sample::All)]).unwrap();
        save_errors(dir.path(), &[e("DFFHQNx1", NetlistKind::Schematic, Sample::All), e("DHLx1", NetlistKind::Extracted, Sample::All)]).unwrap();
        // a sample of the same cell and corner is kept beside the whole tables
        save_errors(dir.path(), &[e("DHLx1", NetlistKind::Extracted, Sample::Diagonal)]).unwrap();
        let all = load_errors(dir.path()).unwrap();
        let names: Vec<String> = all.iter().map(|c| format!("{} {} {}", c.base, c.netlist, c.sample.name())).collect();
        assert_eq!(names, ["DFFHQNx1 cdl all", "DHLx1 extracted all", "DHLx1 extracted diagonal"]);
        assert!(load_errors(&dir.path().join("none")).unwrap().is_empty());
    }
}
