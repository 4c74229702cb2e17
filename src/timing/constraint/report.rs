//! reports/timing-constraints.md: measured constraint tables against the kit, with error
//! histograms per cell kind, arc type, corner, flavour and netlist.

use std::collections::BTreeMap;
use std::fmt::Write;

use super::compare::PointError;
use super::NetlistKind;
use crate::spec::kit_timing_median;
use crate::report::stats::{median_abs, svg_histogram, text_histogram, worst};

/// Bin edges of the histograms (error as a fraction of the scale).
const EDGES: [f64; 8] = [-1.0, -0.5, -0.25, -0.1, 0.1, 0.25, 0.5, 1.0];


fn summary_table(out: &mut String, title: &str, groups: &BTreeMap<String, Vec<&PointError>>) {
    let _ = writeln!(out, "\n### By {title}\n\n| {title} | points | median abs error | worst error | median ours - kit (time unit) |\n|---|---:|---:|---:|---:|");
    for (k, v) in groups {
        let e: Vec<f64> = v.iter().map(|p| p.error).collect();
        let d: Vec<f64> = v.iter().map(|p| p.ours - p.kit).collect();
        let mut ds = d.clone();
        ds.sort_by(f64::total_cmp);
        let med = ds[ds.len() / 2];
        let _ = writeln!(out, "| {k} | {} | {:.1} % | {:+.1} % | {med:+.2} |", e.len(), 100.0 * median_abs(&e), 100.0 * worst(&e));
    }
}

fn by<'a>(points: &[&'a PointError], key: impl Fn(&PointError) -> String) -> BTreeMap<String, Vec<&'a PointError>> {
    let mut m: BTreeMap<String, Vec<&PointError>> = BTreeMap::new();
    for p in points {
        m.entry(key(p)).or_default().push(p);
    }
    m
}

/// What a point is grouped by.
type Key = fn(&PointError) -> String;

/// The report's markdown over every compared point; `intro` describes what was run.
pub fn markdown(points: &[PointError], intro: &str) -> String {
    let mut out = String::from("# Timing constraints against the kit\n\n");
    out.push_str(intro);
    out.push_str("\n![error histogram](timing-constraints.svg)\n");
    for netlist in [NetlistKind::Schematic, NetlistKind::Extracted] {
        let ps: Vec<&PointError> = points.iter().filter(|p| p.netlist == netlist).collect();
        if ps.is_empty() {
            continue;
        }
        let e: Vec<f64> = ps.iter().map(|p| p.error).collect();
        let med = median_abs(&e);
        let verdict = if med <= kit_timing_median(netlist) { "within" } else { "OUTSIDE" };
        let _ = writeln!(
            out,
            "\n## {} netlists\n\n{} points; median abs error {:.1} % ({verdict} the bound of {:.0} %), worst {:+.1} %.\n\n```\n{}```",
            netlist.name(),
            ps.len(),
            100.0 * med,
            100.0 * kit_timing_median(netlist),
            100.0 * worst(&e),
            text_histogram(&e, &EDGES)
        );
        summary_table(&mut out, "arc type", &by(&ps, |p| format!("{} {}", p.timing_type, p.table)));
        summary_table(&mut out, "cell", &by(&ps, |p| p.base.clone()));
        summary_table(&mut out, "corner", &by(&ps, |p| p.pvt.clone()));
        summary_table(&mut out, "flavour", &by(&ps, |p| p.flavour.clone()));
        let groupings: [(&str, Key); 4] = [
            ("arc type", |p| format!("{} {}", p.timing_type, p.table)),
            ("cell", |p| p.base.clone()),
            ("corner", |p| p.pvt.clone()),
            ("flavour", |p| p.flavour.clone()),
        ];
        for (title, key) in groupings {
            let _ = writeln!(out, "\n### Histograms by {title}\n");
            for (k, v) in by(&ps, key) {
                let e: Vec<f64> = v.iter().map(|p| p.error).collect();
                let _ = writeln!(out, "{k} ({} points):\n```\n{}```", e.len(), text_histogram(&e, &EDGES));
            }
        }
    }
    out
}

/// The error histogram of every point, one series per netlist.
pub fn svg(points: &[PointError]) -> String {
    let of = |n: NetlistKind| points.iter().filter(|p| p.netlist == n).map(|p| p.error).collect::<Vec<f64>>();
    let (cdl, ext) = (of(NetlistKind::Schematic), of(NetlistKind::Extracted));
    svg_histogram("Constraint error vs the kit (fraction of max(|kit|, kit CLK->Q))", &EDGES, &[("cdl", &cdl), ("extracted", &ext)])
}
