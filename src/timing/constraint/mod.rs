//! Constraint arcs (setup, hold, recovery, removal, non_seq_setup/hold, min_pulse_width) measured in ngspice by
//! bisection on a pass/fail criterion.
//!
//! Which arcs and tables a cell has, their `when`, templates, index values, units and the
//! thresholds of the slew and delay definitions are read from the kit's Liberty by code; every
//! value is the project's own ngspice measurement.
//!
//! **Criterion.** A trial starts from a reachable state of the cell (src/cell/states.rs) and
//! applies two events: the related edge and the constrained pin's edge (or the two edges of a
//! pulse), `x` apart. The relaxed trial (the events far apart in the order the check asks for)
//! gives the expected output changes and their delays `d`. A trial passes when every expected
//! output change crosses the output threshold within `1.1 d` of the event that launches it and
//! the outputs then stay on the expected side to the end of the run (`SETTLE` after the last
//! event), or, where the relaxed ordering changes no output, when no output crosses the
//! threshold. Setup/recovery is the least time the constrained edge may come before the
//! related edge, hold/removal the least time after it (negative: before), with a passing trial;
//! min_pulse_width the narrowest passing pulse, but never narrower than the pulse whose edges
//! still complete their lower-to-upper transition (that pulse has no stated transition). The
//! boundary is found to [`search::RESOLUTION`] (the bracketing search to half that); the
//! passing end is reported. Each trial keeps
//! its own time line whatever else its deck holds, and an output's window is read over its
//! time points and at both its ends (src/timing/constraint/deck.rs), so a trial's verdict
//! depends on its offset alone.
//!
//! **Search.** The bracketing search (src/timing/constraint/bracket.rs) starts each point
//! from its measured neighbours and from the state the sequence left, played once; the
//! bisection (src/timing/constraint/search.rs), the first method, is kept as the reference
//! that `jleak bench --constraints` measures it against.
//!
//! Inputs are linear ramps whose lower-to-upper threshold time is the table's transition;
//! outputs carry the first load of the kit's delay template. Arcs without `when` whose pin and
//! type also have `when` arcs are the element-wise worst (largest) of those, as in the kit.

pub mod batch;
pub mod bench;
pub mod bracket;
pub mod compare;
pub mod deck;
pub mod offgrid;
pub mod ramp;
pub mod report;
pub mod search;
pub mod settle;
pub mod trial;


use anyhow::{bail, Context, Result};
use rayon::prelude::*;

use crate::cell::catalogue::CellInfo;
use crate::cell::library::KitLibrary;
use crate::cell::pin_cap::farads_per_unit;
use crate::cell::states::Behaviour;
use crate::kit::{corner_vdd, Kit, Pvt};
use crate::spice::Cache;
use crate::timing::{kit_arcs, kit_templates, Sample, Table, Template, TimingArc};
use deck::Bench;
use ramp::Thresholds;
use search::{boundaries, Method, Point, Slews};
use trial::{probe, Kind};

pub use crate::timing::delay::NetlistKind;

/// What the kit's Liberty of one flavour and process corner says about constraints.
pub struct KitTiming {
    pub lib: KitLibrary,
    pub templates: Vec<Template>,
    pub thresholds: Thresholds,
    /// Output threshold (fraction of the supply).
    pub out_mid: f64,
    /// The library's time unit, s.
    pub time_unit: f64,
    /// The first load of the delay template, F.
    pub load: f64,
}

/// `1ps` -> 1e-12.
fn seconds(unit: &str) -> Result<f64> {
    let u = unit.trim().trim_matches('"');
    let split = u.find(|c: char| c.is_ascii_alphabetic()).with_context(|| format!("time_unit '{unit}' has no unit"))?;
    let (n, s) = u.split_at(split);
    let n: f64 = if n.is_empty() { 1.0 } else { n.parse().with_context(|| format!("time_unit '{unit}'"))? };
    let scale = match s {
        "s" => 1.0,
        "ms" => 1e-3,
        "us" => 1e-6,
        "ns" => 1e-9,
        "ps" => 1e-12,
        other => bail!("time_unit '{unit}': unknown unit {other}"),
    };
    Ok(n * scale)
}

impl KitTiming {
    pub fn read(kit: &Kit, cell: &CellInfo, pvt: Pvt) -> Result<KitTiming> {
        Self::of(KitLibrary::read(kit, cell.flavour, pvt.corner)?)
    }

    /// The same from any library with the kit's header conventions (a written one, to check it).
    pub fn of(lib: KitLibrary) -> Result<KitTiming> {
        let templates = kit_templates(&lib.tree)?;
        let thresholds = Thresholds::of(&lib.tree).with_context(|| lib.path.display().to_string())?;
        let out = |n: &str| -> Result<f64> {
            let (v, _) = lib.tree.simple(n).with_context(|| format!("{}: no {n}", lib.path.display()))?;
            Ok(v.text.parse::<f64>().with_context(|| format!("{n} '{}'", v.text))? / 100.0)
        };
        let out_mid = out("output_threshold_pct_rise")?;
        if out("output_threshold_pct_fall")? != out_mid {
            bail!("{}: output thresholds differ for rise and fall", lib.path.display());
        }
        let time_unit = seconds(lib.typed.header.time_unit.as_deref().context("library has no time_unit")?)?;
        let cap = farads_per_unit(lib.typed.header.capacitive_load_unit.as_ref().context("library has no capacitive_load_unit")?)?;
        let load = templates
            .iter()
            .find_map(|t| t.variables.iter().position(|v| v == "total_output_net_capacitance").map(|i| t.indices[i][0]))
            .context("no table template indexed by total_output_net_capacitance")?
            * cap;
        Ok(KitTiming { lib, templates, thresholds, out_mid, time_unit, load })
    }

    pub fn template(&self, name: &str) -> Result<&Template> {
        self.templates.iter().find(|t| t.name == name).with_context(|| format!("no lu_table_template {name} in {}", self.lib.path.display()))
    }

    /// The kit's arcs of `cell` (its tables are the reference).
    pub fn arcs(&self, cell: &CellInfo) -> Result<Vec<TimingArc>> {
        kit_arcs(self.lib.cell(&cell.name)?)
    }

    /// The event transitions of table point `(i, j)` of a template, s. Sequential checks:
    /// index_1 is the constrained pin's transition (event B), index_2 the related pin's (A);
    /// pulse widths (one row, `i` = 0): index_1 at `j` is the pin's transition (both edges).
    pub fn slews(&self, template: &Template, (i, j): (usize, usize)) -> Result<Slews> {
        let v = &template.variables;
        let at = |n: usize, k: usize| -> Result<f64> {
            Ok(template.indices.get(n).and_then(|x| x.get(k)).with_context(|| format!("{}: no index_{} point {k}", template.name, n + 1))? * self.time_unit)
        };
        match v.iter().map(String::as_str).collect::<Vec<_>>().as_slice() {
            ["constrained_pin_transition", "related_pin_transition"] => Ok(Slews { a: at(1, j)?, b: at(0, i)? }),
            ["constrained_pin_transition"] => Ok(Slews { a: at(0, j)?, b: at(0, j)? }),
            other => bail!("template {} has variables {other:?}, not a constraint template", template.name),
        }
    }
}

/// Whether an arc is measured here, and whether it is the worst of its `when` siblings.
pub(crate) fn measured(arcs: &[TimingArc], arc: &TimingArc) -> (bool, Vec<usize>) {
    if Kind::of(&arc.timing_type).is_none() {
        return (false, Vec::new());
    }
    let siblings: Vec<usize> = if arc.when.is_none() {
        arcs.iter()
            .enumerate()
            .filter(|(_, s)| s.pin == arc.pin && s.related_pin == arc.related_pin && s.timing_type == arc.timing_type && s.when.is_some())
            .map(|(k, _)| k)
            .collect()
    } else {
        Vec::new()
    };
    (true, siblings)
}

/// Table `kind` of `arc` at the given points (index_1, index_2), in the library's time unit,
/// searched by `method`.
pub fn measure_table(bench: &Bench, kt: &KitTiming, arc: &TimingArc, kind: &str, points: &[(usize, usize)], method: Method) -> Result<Vec<f64>> {
    let b = Behaviour::of(bench.cell)?;
    let states = b.states()?;
    let p = probe(&b, &states, arc, kind)?;
    let kit_table = arc.table(kind).with_context(|| format!("{} has no {kind}", arc.label()))?;
    let template = kt.template(&kit_table.template)?;
    let points = points.iter().map(|&ij| Ok(Point { at: Some(ij), slews: kt.slews(template, ij)? })).collect::<Result<Vec<_>>>()?;
    let label = format!("{} {kind}", arc.label());
    let found = boundaries(bench, &p, &points, &label, method)?;
    Ok(found.iter().map(|f| f.constraint / kt.time_unit).collect())
}

/// One measured table of a kit arc at some of its points.
#[derive(Clone, Debug, serde::Serialize, serde::Deserialize)]
pub struct Measured {
    /// The kit's arc (its tables are the kit's, the reference).
    pub arc: TimingArc,
    /// rise_constraint or fall_constraint.
    pub kind: String,
    /// ((index_1 point, index_2 point), value in the library's time unit).
    pub points: Vec<((usize, usize), f64)>,
}

/// Every constraint table the kit lists for `cell` (setup, hold, recovery, removal and
/// min_pulse_width, non_seq_setup/hold) at the points `sample`
/// picks from its template, on `netlist` at `pvt`.
pub fn measure_arcs(kit: &Kit, cache: &Cache, cell: &CellInfo, pvt: Pvt, netlist: NetlistKind, sample: Sample) -> Result<Vec<Measured>> {
    measure_arcs_by(kit, cache, cell, pvt, netlist, sample, Method::DEFAULT, &|_, _| true)
}

/// [`measure_arcs`] by `method`, the directly measured tables limited to those `which` takes
/// (arc, table kind); arcs that are the worst of their `when` siblings only where every sibling
/// table was taken.
#[allow(clippy::too_many_arguments)]
pub fn measure_arcs_by(
    kit: &Kit,
    cache: &Cache,
    cell: &CellInfo,
    pvt: Pvt,
    netlist: NetlistKind,
    sample: Sample,
    method: Method,
    which: &(dyn Fn(&TimingArc, &str) -> bool + Sync),
) -> Result<Vec<Measured>> {
    let kt = KitTiming::read(kit, cell, pvt)?;
    let vdd = corner_vdd(kit, pvt.corner)?;
    let bench = Bench::new(kit, cache, cell, pvt, vdd, netlist, kt.thresholds, kt.out_mid, kt.load)?;
    let arcs = kt.arcs(cell)?;
    let jobs: Vec<(usize, String)> = arcs
        .iter()
        .enumerate()
        .filter(|(_, a)| matches!(measured(&arcs, a), (true, s) if s.is_empty()))
        .flat_map(|(k, a)| a.tables.iter().filter(|(kind, _)| which(a, kind)).map(move |(kind, _)| (k, kind.clone())))
        .collect();
    let direct: Vec<(usize, Measured)> = jobs
        .par_iter()
        .map(|(k, kind)| {
            let arc = &arcs[*k];
            let template = kt.template(&arc.table(kind).unwrap().template)?;
            let points = sample.points(&template.indices);
            let values = measure_table(&bench, &kt, arc, kind, &points, method)?;
            Ok((*k, Measured { arc: arc.clone(), kind: kind.clone(), points: points.into_iter().zip(values).collect() }))
        })
        .collect::<Result<_>>()?;
    let mut out = Vec::new();
    for (k, arc) in arcs.iter().enumerate() {
        let (yes, siblings) = measured(&arcs, arc);
        if !yes {
            continue;
        }
        for (kind, _) in &arc.tables {
            let taken = if siblings.is_empty() { which(arc, kind) } else { siblings.iter().all(|&s| which(&arcs[s], kind)) };
            if !taken {
                continue;
            }
            let of = |s: usize| {
                direct.iter().find(|(a, m)| *a == s && m.kind == *kind).map(|(_, m)| m).with_context(|| format!("{} {kind} was not measured", arcs[s].label()))
            };
            if siblings.is_empty() {
                out.push(of(k)?.clone());
            } else {
                let parts = siblings.iter().map(|&s| of(s)).collect::<Result<Vec<_>>>()?;
                out.push(Measured { arc: arc.clone(), kind: kind.clone(), points: worst(&parts)? });
            }
        }
    }
    Ok(out)
}

/// Every constraint arc the kit lists for `cell` (see [`measure_arcs`]) with each of its
/// tables measured at every point of the kit's template by `method`, on `netlist` at `pvt`.
pub fn constraint_arcs(kit: &Kit, cache: &Cache, cell: &CellInfo, pvt: Pvt, netlist: NetlistKind, method: Method) -> Result<Vec<TimingArc>> {
    let kt = KitTiming::read(kit, cell, pvt)?;
    let measured = measure_arcs_by(kit, cache, cell, pvt, netlist, Sample::All, method, &|_, _| true)?;
    let mut out: Vec<TimingArc> = Vec::new();
    for m in measured {
        let template = kt.template(&m.arc.table(&m.kind).unwrap().template)?;
        let cols = template.indices.last().map_or(1, Vec::len);
        let values: Vec<f64> = m.points.iter().map(|p| p.1).collect();
        let table = Table { template: template.name.clone(), indices: template.indices.clone(), values: values.chunks(cols).map(<[f64]>::to_vec).collect() };
        table.check().with_context(|| m.arc.label())?;
        match out.iter_mut().find(|a| compare::same_arc(std::slice::from_ref(*a), &m.arc).is_some()) {
            Some(a) => a.tables.push((m.kind, table)),
            None => out.push(TimingArc { tables: vec![(m.kind, table)], ..m.arc }),
        }
    }
    Ok(out)
}

/// The point-wise largest of tables measured at the same points.
fn worst(parts: &[&Measured]) -> Result<Vec<((usize, usize), f64)>> {
    let first = parts.first().context("no tables")?;
    let mut out = first.points.clone();
    for m in &parts[1..] {
        if m.points.iter().map(|p| p.0).ne(out.iter().map(|p| p.0)) {
            bail!("{} {}: measured at other points than {}", m.arc.label(), m.kind, first.arc.label());
        }
        for (a, b) in out.iter_mut().zip(&m.points) {
            a.1 = a.1.max(b.1);
        }
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::{Corner, Flavour};

    #[test]
    fn time_units() {
        assert_eq!(seconds("1ps").unwrap(), 1e-12);
        assert_eq!(seconds("\"1ns\"").unwrap(), 1e-9);
        assert!(seconds("1pf").is_err());
    }

    /// The kit's arcs without `when` are the element-wise largest of their `when` arcs: the
    /// convention the measured library follows (checked on every cell, flavour and corner).
    #[test]
    fn kit_default_arcs_are_the_worst_of_their_when_arcs() {
        let kit = Kit::from_env().unwrap();
        let mut checked = 0;
        for f in Flavour::ALL {
            for corner in [Corner::TT, Corner::SS, Corner::FF] {
                let cells = crate::cell::catalogue::catalogue(&kit, &[f]).unwrap();
                let kt = KitTiming::read(&kit, &cells[0], Pvt { corner, temp: 25.0 }).unwrap();
                for cell in &cells {
                    let arcs = kt.arcs(cell).unwrap();
                    for a in &arcs {
                        let (yes, siblings) = measured(&arcs, a);
                        if !yes || siblings.is_empty() {
                            continue;
                        }
                        for (kind, t) in &a.tables {
                            let as_measured = |arc: &TimingArc| Measured {
                                arc: arc.clone(),
                                kind: kind.clone(),
                                points: arc.table(kind).unwrap().values.iter().flatten().enumerate().map(|(n, v)| ((n, 0), *v)).collect(),
                            };
                            let parts: Vec<Measured> = siblings.iter().map(|&s| as_measured(&arcs[s])).collect();
                            let w = worst(&parts.iter().collect::<Vec<_>>()).unwrap();
                            for (x, y) in w.iter().map(|p| p.1).zip(t.values.iter().flatten()) {
                                assert!((x - y).abs() < 1e-4, "{} {}: {x} vs {y}", cell.name, a.label());
                            }
                            checked += 1;
                        }
                    }
                }
            }
        }
        assert!(checked > 100, "{checked}");
    }
}
