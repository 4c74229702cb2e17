//! A written library's constraint tables at transitions between their index values, where no
//! table point was measured: the characteriser's search ([`super::search`]) run again there in ngspice and
//! compared with the value a timer reads (the table's bilinear interpolation, [`Table::at`]).
//!
//! This checks what the tables carry between their points (and that the library holds what
//! was measured); it uses the characteriser's own trials and criterion, so it does not judge
//! the method itself (the comparison with the kit does). Arcs without `when` that are the
//! worst of `when` siblings are checked through those siblings. Error as in [`super::compare`]:
//! (measured - library) / max(|library|, the library's own clock-to-output delay).

use std::path::Path;

use anyhow::{Context, Result};
use rayon::prelude::*;

use super::compare::error_scale;
use super::deck::Bench;
use super::search::{boundaries, Method, Point, Slews};
use super::trial::probe;
use super::{measured, KitTiming, NetlistKind};
use crate::cell::catalogue::catalogue;
use crate::cell::library::KitLibrary;
use crate::cell::states::Behaviour;
use crate::kit::{corner_vdd, Kit, Pvt};
use crate::spice::Cache;
use crate::timing::{kit_arcs, Table, TimingArc};
use crate::validate::library_flavour;

/// Largest accepted |error| off the grid (issue 7: 5 % against direct ngspice runs).
pub const TOL: f64 = crate::spec::TRANSISTOR_WORST;

/// One table value off the grid.
#[derive(Clone, Debug, serde::Serialize)]
pub struct OffGridCheck {
    pub cell: String,
    pub arc: String,
    /// rise_constraint or fall_constraint.
    pub kind: String,
    /// Constrained and related pin transitions (the pulse's own for a pulse width), time unit.
    pub constrained: f64,
    pub related: f64,
    pub measured: f64,
    pub library: f64,
    pub error: f64,
}

/// Geometric midpoints between consecutive values, extremes first: the first `n` of
/// (0, last, middle, then the rest in order).
fn midpoints(index: &[f64], n: usize) -> Vec<(usize, f64)> {
    let mids: Vec<f64> = index.windows(2).map(|w| (w[0] * w[1]).sqrt()).collect();
    let last = mids.len().saturating_sub(1);
    let mut order = vec![0, last, last / 2];
    order.extend(0..mids.len());
    let mut out: Vec<(usize, f64)> = Vec::new();
    for k in order {
        if k < mids.len() && !out.iter().any(|p| p.0 == k) {
            out.push((k, mids[k]));
        }
    }
    out.truncate(n);
    out
}

/// Every directly measured constraint table of the library's cells (those named in `only`, or
/// all) at `points` off-grid points along its diagonal, on `netlist` at `pvt`.
pub fn check_library(kit: &Kit, cache: &Cache, lib_path: &Path, only: &[String], pvt: Pvt, netlist: NetlistKind, points: usize) -> Result<Vec<OffGridCheck>> {
    let kt = KitTiming::of(KitLibrary::read_path(lib_path.to_path_buf())?)?;
    let flavour = library_flavour(&kt.lib.typed)?;
    let cells = catalogue(kit, &[flavour])?;
    let vdd = corner_vdd(kit, pvt.corner)?;
    let mut out = Vec::new();
    for group in kt.lib.tree.groups_of("cell") {
        let name = group.names.first().cloned().unwrap_or_default();
        if !only.is_empty() && !only.contains(&name) {
            continue;
        }
        let cell = cells.iter().find(|c| c.name == name).with_context(|| format!("cell {name} of {} is not a product cell", lib_path.display()))?;
        let arcs = kit_arcs(group)?;
        let b = Behaviour::of(cell)?;
        let states = b.states()?;
        let bench = Bench::new(kit, cache, cell, pvt, vdd, netlist, kt.thresholds, kt.out_mid, kt.load)?;
        let tables: Vec<(&TimingArc, &String, &Table)> = arcs
            .iter()
            .filter(|a| matches!(measured(&arcs, a), (true, s) if s.is_empty()))
            .flat_map(|a| a.tables.iter().map(move |(kind, t)| (a, kind, t)))
            .collect();
        let checked: Vec<Vec<OffGridCheck>> = tables
            .par_iter()
            .map(|&(arc, kind, table)| -> Result<Vec<OffGridCheck>> {
                let mut out = Vec::new();
                let p = probe(&b, &states, arc, kind)?;
                let two_d = table.indices.len() >= 2;
                // (constrained, related) in time units
                let at: Vec<(f64, f64)> = if two_d {
                    let c = midpoints(&table.indices[0], points);
                    let r = midpoints(&table.indices[1], points);
                    c.iter().zip(&r).map(|(c, r)| (c.1, r.1)).collect()
                } else {
                    midpoints(&table.indices[0], points).into_iter().map(|(_, s)| (s, s)).collect()
                };
                let points: Vec<Point> = at.iter().map(|&(c, r)| Point { at: None, slews: Slews { a: r * kt.time_unit, b: c * kt.time_unit } }).collect();
                let label = format!("{} {kind} off the grid", arc.label());
                let found = boundaries(&bench, &p, &points, &label, Method::DEFAULT)?;
                for ((c, r), f) in at.iter().zip(found) {
                    let library = if two_d { table.at(&[*c, *r]) } else { table.at(&[*c]) };
                    let measured = f.constraint / kt.time_unit;
                    let scale = error_scale(&arcs, arc, library, *r)?;
                    out.push(OffGridCheck {
                        cell: name.clone(),
                        arc: arc.label(),
                        kind: kind.clone(),
                        constrained: *c,
                        related: *r,
                        measured,
                        library,
                        error: (measured - library) / scale,
                    });
                }
                Ok(out)
            })
            .collect::<Result<_>>()?;
        out.extend(checked.into_iter().flatten());
    }
    Ok(out)
}

/// A markdown table of the checks and a closing line with the worst error against [`TOL`].
pub fn summary(checks: &[OffGridCheck]) -> String {
    let mut s = String::from("| cell | arc | table | constrained | related | measured | library | error |\n|---|---|---|---:|---:|---:|---:|---:|\n");
    for c in checks {
        s.push_str(&format!(
            "| {} | {} | {} | {:.2} | {:.2} | {:.3} | {:.3} | {:+.2} % |\n",
            c.cell,
            c.arc,
            c.kind,
            c.constrained,
            c.related,
            c.measured,
            c.library,
            100.0 * c.error
        ));
    }
    let worst = checks.iter().map(|c| c.error).fold(0.0f64, |w, e| if e.abs() > w.abs() { e } else { w });
    let over = checks.iter().filter(|c| c.error.abs() > TOL).count();
    s.push_str(&format!("\n{} constraint values off the grid, worst {:+.2} %, {over} beyond {:.0} %\n", checks.len(), 100.0 * worst, 100.0 * TOL));
    s
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn midpoints_take_the_extremes_first() {
        let idx = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0];
        let m = midpoints(&idx, 3);
        assert_eq!(m.iter().map(|p| p.0).collect::<Vec<_>>(), [0, 5, 2]);
        assert!((m[0].1 - 50f64.sqrt()).abs() < 1e-12 && (m[1].1 - (160.0f64 * 320.0).sqrt()).abs() < 1e-9);
        assert_eq!(midpoints(&idx, 10).len(), 6);
        assert!(midpoints(&[5.0], 3).is_empty());
    }
}
