//! Timing Liberty of many cells, corners and netlist kinds: one file per cell and corner, merged
//! per flavour, corner and netlist kind; and the comparison with the kit at the shipped corners.

use std::collections::BTreeSet;
use std::path::{Path, PathBuf};

use anyhow::{bail, Result};
use rayon::prelude::*;

use super::compare::{compare, TableErrors};
use super::delay::NetlistKind;
use super::liberty::{timing_merged_path, write_cell_timing, CellTiming};
use super::{characterise::is_delay_arc, kit_arcs};
use crate::cell::catalogue::CellInfo;
use crate::cell::library::{merge, Engine, KitLibrary};
use crate::kit::{Corner, Flavour, Kit, Pvt};
use crate::spice::Cache;

/// Every cell x corner x netlist kind written, and the merged files.
pub fn write_timing(kit: &Kit, cache: &Cache, cells: &[CellInfo], pvts: &[Pvt], netlists: &[NetlistKind], engine: Engine, out: &Path) -> Result<(Vec<CellTiming>, Vec<PathBuf>)> {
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
    let jobs: Vec<(&CellInfo, Pvt, NetlistKind)> =
        cells.iter().flat_map(|c| pvts.iter().flat_map(move |p| netlists.iter().map(move |n| (c, *p, *n)))).collect();
    let results: Vec<Result<CellTiming>> = jobs
        .par_iter()
        .map(|(cell, pvt, n)| write_cell_timing(kit, cache, kit_lib(cell.flavour, pvt.corner), cell, *pvt, engine, *n, out))
        .collect();
    let mut written = Vec::new();
    let mut failed = Vec::new();
    for ((cell, pvt, n), r) in jobs.iter().zip(results) {
        match r {
            Ok(w) => written.push(w),
            Err(e) => failed.push(format!("{} at {} ({n} netlist): {e:#}", cell.name, pvt.name())),
        }
    }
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
    if !failed.is_empty() {
        bail!("{} of {} cell-corners failed (the others were written):\n{}", failed.len(), jobs.len(), failed.join("\n"));
    }
    Ok((written, merged))
}

/// The errors of one written cell against the kit, at a shipped corner.
#[derive(Clone, Debug, serde::Serialize)]
pub struct CellErrors {
    pub base: String,
    pub flavour: Flavour,
    pub pvt: Pvt,
    pub netlist: NetlistKind,
    pub tables: Vec<TableErrors>,
}

/// The comparison with the kit of every written cell at a shipped corner.
pub fn compare_with_kit(kit: &Kit, written: &[CellTiming]) -> Result<Vec<CellErrors>> {
    let mut out = Vec::new();
    for w in written.iter().filter(|w| w.pvt.is_shipped()) {
        let lib = KitLibrary::read(kit, w.flavour, w.pvt.corner)?;
        let reference: Vec<_> = kit_arcs(lib.cell(&w.cell)?)?.into_iter().filter(is_delay_arc).collect();
        let delay: Vec<_> = w.arcs.iter().filter(|a| is_delay_arc(a)).cloned().collect();
        out.push(CellErrors { base: w.base.clone(), flavour: w.flavour, pvt: w.pvt, netlist: w.netlist, tables: compare(&delay, &reference)? });
    }
    Ok(out)
}
