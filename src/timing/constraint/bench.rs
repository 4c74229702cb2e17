//! `jleak bench --constraints`: the same constraint tables measured by both searches in one
//! run, each table by each method on an empty cache of its own, side by side at the same load:
//! ngspice runs, trials, time points and CPU per table and method, where the CPU went (relaxed
//! trials, search steps, the settled start), the ratio of the two, and how far the values of
//! the two methods lie apart, against the agreement asked of them: the search's resolution
//! ([`RESOLUTION`], 0.5 ps) or 1 % of the value, whichever is larger.

use std::collections::BTreeMap;

use anyhow::{Context, Result};
use rayon::prelude::*;

use super::search::{Method, RESOLUTION};
use super::{measure_arcs_by, measured, KitTiming, NetlistKind};
use crate::bench::Scratch;
use crate::cell::catalogue::CellInfo;
use crate::kit::{Kit, Pvt};
use crate::spice::cache::RunRecord;
use crate::spice::Cache;
use crate::timing::Sample;

/// The agreement asked of the two methods: this share of the value, or the resolution.
pub const AGREE_REL: f64 = 0.01;

/// Whether `value` agrees with `reference` as asked of the two methods: within `resolution`
/// (the search's, in the values' unit) or [`AGREE_REL`] of the reference, whichever is larger.
pub fn agrees(reference: f64, value: f64, resolution: f64) -> bool {
    (value - reference).abs() <= resolution.max(AGREE_REL * reference.abs())
}

/// The cost of one table by one method.
#[derive(Clone, Debug, Default, PartialEq, serde::Serialize)]
pub struct Cost {
    /// ngspice processes, and those that failed (a ladder then tried another rung).
    pub runs: usize,
    pub failed: usize,
    /// Trials (cell instances) over all runs: one per trial of a trial deck, one per settle
    /// and check deck.
    pub trials: usize,
    /// Time points over all runs, and the Newton iterations they took.
    pub points: u64,
    pub iterations: u64,
    /// ngspice CPU over all runs, s; and of the relaxed trials, of the search steps and of the
    /// settled start's decks.
    pub cpu: f64,
    pub cpu_relaxed: f64,
    pub cpu_steps: f64,
    pub cpu_settle: f64,
}

impl Cost {
    /// The cost of the runs in `log`.
    pub fn of(log: &[RunRecord]) -> Cost {
        let mut c = Cost::default();
        for r in log {
            c.runs += 1;
            c.failed += usize::from(!r.ok);
            c.trials += trials_of(&r.label);
            c.points += r.counts.points;
            c.iterations += r.counts.iterations;
            c.cpu += r.cpu;
            if r.label.contains(" relaxed") {
                c.cpu_relaxed += r.cpu;
            } else if r.label.contains("start state") {
                c.cpu_settle += r.cpu;
            } else {
                c.cpu_steps += r.cpu;
            }
        }
        c
    }
}

/// The trials a deck label counts (`..., 12 trials, tmax 2p`), else one instance.
fn trials_of(label: &str) -> usize {
    label.split(", ").find_map(|p| p.strip_suffix(" trials").and_then(|n| n.trim().parse().ok())).unwrap_or(1)
}

/// One table by both methods.
#[derive(Clone, Debug, serde::Serialize)]
pub struct TableBench {
    pub cell: String,
    /// `D <- CLK setup_rising` and the like.
    pub arc: String,
    pub timing_type: String,
    /// rise_constraint or fall_constraint.
    pub kind: String,
    pub bisection: Cost,
    pub bracketed: Cost,
    /// ((index_1 point, index_2 point), bisection value, bracketed value), time unit.
    pub values: Vec<((usize, usize), f64, f64)>,
}

impl TableBench {
    /// The largest |difference| of the two methods' values, time unit.
    pub fn worst_difference(&self) -> f64 {
        self.values.iter().map(|v| (v.2 - v.1).abs()).fold(0.0, f64::max)
    }

    /// The points where the two methods lie further apart than the agreement asked
    /// (`resolution` in the time unit).
    pub fn disagreeing(&self, resolution: f64) -> Vec<((usize, usize), f64, f64)> {
        self.values.iter().copied().filter(|v| !agrees(v.1, v.2, resolution)).collect()
    }
}

/// One table by one method: its index among the tables, the method, the cost and the values.
type Done = (usize, Method, Cost, Vec<((usize, usize), f64)>);

/// The kind of a table for the summary: setup, hold, min_pulse_width and the like.
fn family(timing_type: &str) -> &str {
    timing_type.trim_end_matches("_rising").trim_end_matches("_falling")
}

/// Every directly measured table of `cells` whose timing type is of a family in `families`
/// (setup, hold, min_pulse_width, ...), measured at every point by both methods, each table and
/// method on an empty cache of its own, all of them side by side.
pub fn run(kit: &Kit, cells: &[CellInfo], pvt: Pvt, netlist: NetlistKind, families: &[String]) -> Result<Vec<TableBench>> {
    let mut tables = Vec::new();
    for cell in cells {
        let kt = KitTiming::read(kit, cell, pvt)?;
        let arcs = kt.arcs(cell)?;
        for a in &arcs {
            if !matches!(measured(&arcs, a), (true, s) if s.is_empty()) || !families.iter().any(|f| f == family(&a.timing_type)) {
                continue;
            }
            for (kind, _) in &a.tables {
                tables.push((cell, a.clone(), kind.clone()));
            }
        }
    }
    if tables.is_empty() {
        anyhow::bail!("no constraint table of {} is of the kinds {families:?}", cells.iter().map(|c| c.name.as_str()).collect::<Vec<_>>().join(", "));
    }
    let jobs: Vec<(usize, Method)> = (0..tables.len()).flat_map(|t| [(t, Method::Bisection), (t, Method::Bracketed)]).collect();
    let done: Vec<Done> = jobs
        .par_iter()
        .map(|&(t, method)| {
            let (cell, arc, kind) = &tables[t];
            let scratch = Scratch::new("constraints")?;
            let cache = Cache::at(scratch.path())?;
            let which = |a: &crate::timing::TimingArc, k: &str| a.label() == arc.label() && k == kind;
            let measured = measure_arcs_by(kit, &cache, cell, pvt, netlist, Sample::All, method, &which)
                .with_context(|| format!("{} {} {kind} by {}", cell.name, arc.label(), method.name()))?;
            let m = measured.into_iter().find(|m| m.arc.label() == arc.label() && m.kind == *kind).context("the table was not measured")?;
            eprintln!("{} {} {kind}: {} done", cell.name, arc.label(), method.name());
            Ok((t, method, Cost::of(&cache.stats().log), m.points))
        })
        .collect::<Result<_>>()?;
    let mut out = Vec::new();
    for (t, (cell, arc, kind)) in tables.iter().enumerate() {
        let of = |method: Method| done.iter().find(|d| d.0 == t && d.1 == method).expect("every job ran");
        let (b, r) = (of(Method::Bisection), of(Method::Bracketed));
        let values = b.3.iter().zip(&r.3).map(|(x, y)| (x.0, x.1, y.1)).collect();
        out.push(TableBench {
            cell: cell.name.clone(),
            arc: arc.label(),
            timing_type: arc.timing_type.clone(),
            kind: kind.clone(),
            bisection: b.2.clone(),
            bracketed: r.2.clone(),
            values,
        });
    }
    Ok(out)
}

fn ratio(a: f64, b: f64) -> String {
    if b > 0.0 {
        format!("{:.1}", a / b)
    } else {
        "-".into()
    }
}

/// The benchmark as markdown: one row per table, then per table kind and in all. `resolution`:
/// the search's resolution in the library's time unit.
pub fn markdown(rows: &[TableBench], resolution: f64) -> String {
    let mut s = String::from(
        "| cell | table | points | runs bisection / bracketed | trials per value | time points per run | iterations per time point | CPU per run s | CPU s | CPU ratio | CPU bisection: relaxed / steps s | CPU bracketed: relaxed / steps / settle s | largest difference | beyond agreement |\n\
         |---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n",
    );
    for r in rows {
        let (b, n) = (&r.bisection, &r.bracketed);
        let k = r.values.len().max(1) as f64;
        s.push_str(&format!(
            "| {} | {} {} | {} | {} / {} | {:.1} / {:.1} | {:.0} / {:.0} | {:.2} / {:.2} | {:.2} / {:.2} | {:.1} / {:.1} | {} | {:.1} / {:.1} | {:.1} / {:.1} / {:.1} | {:.3} | {} |\n",
            r.cell,
            r.arc,
            r.kind,
            r.values.len(),
            b.runs,
            n.runs,
            b.trials as f64 / k,
            n.trials as f64 / k,
            b.points as f64 / b.runs.max(1) as f64,
            n.points as f64 / n.runs.max(1) as f64,
            b.iterations as f64 / b.points.max(1) as f64,
            n.iterations as f64 / n.points.max(1) as f64,
            b.cpu / b.runs.max(1) as f64,
            n.cpu / n.runs.max(1) as f64,
            b.cpu,
            n.cpu,
            ratio(b.cpu, n.cpu),
            b.cpu_relaxed,
            b.cpu_steps,
            n.cpu_relaxed,
            n.cpu_steps,
            n.cpu_settle,
            r.worst_difference(),
            r.disagreeing(resolution).len(),
        ));
    }
    let mut families: BTreeMap<String, (Cost, Cost, usize, f64, usize)> = BTreeMap::new();
    for r in rows {
        for key in [family(&r.timing_type).to_string(), "all".to_string()] {
            let e = families.entry(key).or_default();
            add(&mut e.0, &r.bisection);
            add(&mut e.1, &r.bracketed);
            e.2 += r.values.len();
            e.3 = e.3.max(r.worst_difference());
            e.4 += r.disagreeing(resolution).len();
        }
    }
    s.push_str("\n| table kind | values | runs bisection / bracketed | trials per value | time points | CPU s | CPU ratio (least table ratio) | largest difference | beyond agreement |\n|---|---|---|---|---|---|---|---|---|\n");
    for (name, (b, n, values, worst, beyond)) in &families {
        let least = least_ratio(rows.iter().filter(|r| name == "all" || family(&r.timing_type) == name));
        let k = (*values).max(1) as f64;
        s.push_str(&format!(
            "| {name} | {values} | {} / {} | {:.1} / {:.1} | {} / {} | {:.0} / {:.0} | {} ({least:.1}) | {worst:.3} | {beyond} |\n",
            b.runs,
            n.runs,
            b.trials as f64 / k,
            n.trials as f64 / k,
            b.points,
            n.points,
            b.cpu,
            n.cpu,
            ratio(b.cpu, n.cpu),
        ));
    }
    s
}

/// The least ratio of bisection CPU to bracketed CPU among `rows`: the table that gained least.
pub fn least_ratio<'a>(rows: impl Iterator<Item = &'a TableBench>) -> f64 {
    rows.map(|r| r.bisection.cpu / r.bracketed.cpu.max(f64::MIN_POSITIVE)).fold(f64::INFINITY, f64::min)
}

fn add(to: &mut Cost, c: &Cost) {
    to.runs += c.runs;
    to.failed += c.failed;
    to.trials += c.trials;
    to.points += c.points;
    to.iterations += c.iterations;
    to.cpu += c.cpu;
    to.cpu_relaxed += c.cpu_relaxed;
    to.cpu_steps += c.cpu_steps;
    to.cpu_settle += c.cpu_settle;
}

/// The search's resolution in the time unit of `cell`'s library at `pvt`.
pub fn resolution_in(kit: &Kit, cell: &CellInfo, pvt: Pvt) -> Result<f64> {
    Ok(RESOLUTION / KitTiming::read(kit, cell, pvt)?.time_unit)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spice::limits::Counts;

    fn record(label: &str, cpu: f64, points: u64, ok: bool) -> RunRecord {
        RunRecord {
            template: "timing_constraint.sp".into(),
            label: label.into(),
            cpu,
            wall: cpu,
            ok,
            kind: None,
            counts: Counts { iterations: 0, points, accepted: points, rejected: 0 },
            points_limit: 20_000,
        }
    }

    #[test]
    fn costs_add_up_by_what_each_run_was() {
        let log = [
            record("X, D <- CLK setup_rising rise_constraint point (0, 0) relaxed, 1 trials, tmax 2p", 1.0, 100, true),
            record("X, D <- CLK setup_rising rise_constraint point (0, 0) step 1, 3 trials, tmax 2p", 2.0, 200, true),
            record("X, D <- CLK setup_rising rise_constraint, start state settled by its sequence, tmax 2p", 0.5, 50, true),
            record("X, D <- CLK setup_rising rise_constraint point (0, 0) step 2, 2 trials, tmax 2p", 4.0, 400, false),
        ];
        let c = Cost::of(&log);
        assert_eq!((c.runs, c.failed, c.trials, c.points, c.iterations), (4, 1, 7, 750, 0));
        assert_eq!((c.cpu, c.cpu_relaxed, c.cpu_steps, c.cpu_settle), (7.5, 1.0, 6.0, 0.5));
    }

    /// Just inside and just past the agreement, on both sides, where the resolution bounds it
    /// (small values) and where 1 % does (values above 50 ps).
    #[test]
    fn agreement_is_the_resolution_or_one_percent() {
        let (res, e) = (0.5, 1e-6);
        for reference in [10.0, -10.0, 0.0] {
            assert!(agrees(reference, reference + res - e, res) && agrees(reference, reference - res + e, res));
            assert!(!agrees(reference, reference + res + e, res) && !agrees(reference, reference - res - e, res));
        }
        for reference in [200.0, -200.0] {
            let tol: f64 = 0.01 * 200.0;
            assert!(agrees(reference, reference + tol - e, res) && agrees(reference, reference - tol + e, res));
            assert!(!agrees(reference, reference + tol + e, res) && !agrees(reference, reference - tol - e, res));
        }
        // a table with one point past on each side and the rest inside flags those two only
        let t = TableBench {
            cell: "c".into(),
            arc: "a".into(),
            timing_type: "setup_rising".into(),
            kind: "rise_constraint".into(),
            bisection: Cost::default(),
            bracketed: Cost::default(),
            values: vec![((0, 0), 10.0, 10.49), ((0, 1), 10.0, 9.49), ((0, 2), 100.0, 100.9), ((0, 3), 100.0, 98.9), ((0, 4), 100.0, 101.1)],
        };
        assert_eq!(t.disagreeing(0.5).iter().map(|v| v.0).collect::<Vec<_>>(), vec![(0, 1), (0, 3), (0, 4)]);
        assert!((t.worst_difference() - 1.1).abs() < 1e-9);
        assert_eq!(family("hold_falling"), "hold");
        assert_eq!(family("min_pulse_width"), "min_pulse_width");
    }

    /// The least gain is the least of the tables' ratios, whatever their order.
    #[test]
    fn the_least_ratio_is_the_least() {
        let row = |old: f64, new: f64| TableBench {
            cell: "c".into(),
            arc: "a".into(),
            timing_type: "hold_rising".into(),
            kind: "fall_constraint".into(),
            bisection: Cost { cpu: old, ..Cost::default() },
            bracketed: Cost { cpu: new, ..Cost::default() },
            values: Vec::new(),
        };
        let (a, b) = (row(100.0, 10.0), row(60.0, 12.0));
        assert_eq!(least_ratio([&a, &b].into_iter()), 5.0);
        assert_eq!(least_ratio([&b, &a].into_iter()), 5.0);
    }
}
