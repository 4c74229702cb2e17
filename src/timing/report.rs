//! reports/timing.md, delay section: the error of our delay and transition tables against the
//! kit's at the shipped corners, per netlist kind, cell, arc type, table kind, corner and
//! flavour, with histograms. The section sits between its own markers, so other sections of the
//! file (constraints, validation) are kept when it is rewritten.

use std::collections::BTreeMap;
use std::fmt;
use std::path::Path;

use anyhow::Result;

use super::delay::NetlistKind;
use super::flow::CellErrors;
use super::Sample;
use crate::spec::kit_timing_median;
use crate::report::stats::{median_abs, text_histogram, worst};
use crate::spice::cache::write_atomic;

pub const BEGIN: &str = "<!-- section:delay begin (written by jleak timing --report) -->";
pub const END: &str = "<!-- section:delay end -->";


const EDGES: [f64; 10] = [-0.5, -0.25, -0.1, -0.05, -0.02, 0.02, 0.05, 0.1, 0.25, 0.5];

/// A netlist kind and the table points measured: errors of whole tables and of a sample are
/// never pooled.
#[derive(Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
struct Set(NetlistKind, Sample);

impl fmt::Display for Set {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self.1 {
            Sample::All => write!(f, "{}", self.0),
            other => write!(f, "{} ({})", self.0, other.name()),
        }
    }
}

/// All errors grouped by a key, per netlist kind and sample.
fn grouped(errors: &[CellErrors], key: impl Fn(&CellErrors, &super::compare::TableErrors) -> String) -> BTreeMap<(Set, String), Vec<f64>> {
    let mut m: BTreeMap<(Set, String), Vec<f64>> = BTreeMap::new();
    for c in errors {
        for t in &c.tables {
            m.entry((Set(c.netlist, c.sample), key(c, t))).or_default().extend(&t.errors);
        }
    }
    m
}

fn pct(x: f64) -> String {
    format!("{:.1} %", 100.0 * x)
}

fn table(title: &str, m: &BTreeMap<(Set, String), Vec<f64>>) -> String {
    let mut s = format!("| netlist | {title} | points | median abs error | worst | bias (median signed) |\n|---|---|---:|---:|---:|---:|\n");
    for ((n, k), v) in m {
        let mut sorted = v.clone();
        sorted.sort_by(f64::total_cmp);
        let bias = sorted.get(sorted.len() / 2).copied().unwrap_or(f64::NAN);
        s.push_str(&format!("| {n} | {k} | {} | {} | {} | {} |\n", v.len(), pct(median_abs(v)), pct(worst(v)), pct(bias)));
    }
    s
}

/// One line per netlist kind: points, median, worst, bound, pass.
pub fn summary(errors: &[CellErrors]) -> String {
    let mut s = String::new();
    for ((n, _), v) in grouped(errors, |_, _| String::new()) {
        let m = median_abs(&v);
        s.push_str(&format!(
            "{n} netlists vs kit: {} table points, median |error| {}, worst {} (bound {}: {})\n",
            v.len(),
            pct(m),
            pct(worst(&v)),
            pct(kit_timing_median(n.0)),
            if m <= kit_timing_median(n.0) { "met" } else { "MISSED" }
        ));
    }
    s
}

/// The delay section's markdown.
pub fn section(errors: &[CellErrors]) -> String {
    let mut s = format!("{BEGIN}\n## Delay arcs against the kit\n\n");
    s.push_str(
        "Our cell_rise, cell_fall, rise_transition and fall_transition tables (every arc of kind \
rising_edge, falling_edge, combinational, clear and preset, 7 x 7 points each) against the kit's shipped tables at \
the shipped corners. Error = (ours - kit) / max(|kit|, 1 ps), per table point. Bounds on the median |error|: \
25 % with the CDL netlists, 10 % with the extracted netlists. Rows marked (diagonal) are measured at the \
7 diagonal points of each table only (both indices at the same position: the smallest input transition with \
the smallest load up to the largest with the largest); whole tables and samples are never pooled.\n\n",
    );
    let covered: Vec<String> = {
        let mut v: Vec<String> = errors.iter().map(|c| format!("{} {} {} {}", c.base, c.flavour, c.pvt.name(), Set(c.netlist, c.sample))).collect();
        v.sort();
        v
    };
    s.push_str(&format!("Covered ({} cell x flavour x corner x netlist): {}.\n\n", covered.len(), covered.join(", ")));
    s.push_str("### Overall\n\n```\n");
    s.push_str(&summary(errors));
    s.push_str("```\n\n");
    s.push_str(&table("all", &grouped(errors, |_, _| "all".into())));
    s.push_str("\n### Per cell\n\n");
    s.push_str(&table("cell", &grouped(errors, |c, _| c.base.clone())));
    s.push_str("\n### Per arc type\n\n");
    s.push_str(&table("timing_type", &grouped(errors, |_, t| t.timing_type.clone())));
    s.push_str("\n### Per table kind\n\n");
    s.push_str(&table("table", &grouped(errors, |_, t| t.kind.clone())));
    s.push_str("\n### Per corner\n\n");
    s.push_str(&table("corner", &grouped(errors, |c, _| c.pvt.name())));
    s.push_str("\n### Per flavour\n\n");
    s.push_str(&table("flavour", &grouped(errors, |c, _| c.flavour.to_string())));
    s.push_str("\n### Per flavour and corner\n\n");
    s.push_str(&table("flavour, corner", &grouped(errors, |c, _| format!("{} {}", c.flavour, c.pvt.name()))));
    s.push_str("\n### Histograms of the error\n\n");
    let hist = |title: &str, m: BTreeMap<(Set, String), Vec<f64>>| {
        let mut h = format!("#### {title}\n\n");
        for ((n, k), v) in m {
            h.push_str(&format!("{n} netlists, {k}:\n\n```\n{}```\n\n", text_histogram(&v, &EDGES)));
        }
        h
    };
    s.push_str(&hist("All points", grouped(errors, |_, _| "all".into())));
    s.push_str(&hist("Per cell kind", grouped(errors, |c, _| c.base.clone())));
    s.push_str(&hist("Per arc type", grouped(errors, |_, t| t.timing_type.clone())));
    s.push_str(&hist("Per corner", grouped(errors, |c, _| c.pvt.name())));
    s.push_str(&hist("Per flavour", grouped(errors, |c, _| c.flavour.to_string())));
    s.push_str(END);
    s.push('\n');
    s
}

/// Writes the delay section into `path`, keeping everything outside its markers.
pub fn write_report(path: &Path, errors: &[CellErrors]) -> Result<()> {
    let old = std::fs::read_to_string(path).unwrap_or_default();
    let new = section(errors);
    let text = match (old.find(BEGIN), old.find(END)) {
        (Some(a), Some(b)) if b > a => format!("{}{}{}", &old[..a], new, &old[b + END.len()..].trim_start_matches('\n')),
        _ if old.is_empty() => format!("# Timing: the NLDM arcs against the kit and SPICE\n\n{new}"),
        _ => format!("{old}\n{new}"),
    };
    write_atomic(path, text.as_bytes())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::{Flavour, Pvt};
    use crate::timing::compare::TableErrors;

    #[test]
    fn section_is_replaced_in_place() {
        let e = vec![CellErrors {
            base: "DFFHQNx1".into(),
            flavour: Flavour::R,
            pvt: crate::spec::SHIPPED[0],
            netlist: NetlistKind::Extracted,
            sample: Sample::All,
            tables: vec![TableErrors { arc: "QN <- CLK".into(), timing_type: "rising_edge".into(), kind: "cell_rise".into(), errors: vec![0.01, -0.03, 0.2] }],
        }];
        assert!(summary(&e).contains("extracted netlists vs kit: 3 table points, median |error| 3.0 %, worst 20.0 % (bound 10.0 %: met)"));
        let dir = tempfile::tempdir().unwrap();
        let p = dir.path().join("timing.md");
        std::fs::write(&p, format!("# T\n\nbefore\n\n{BEGIN}\nold\n{END}\n\nafter\n")).unwrap();
        write_report(&p, &e).unwrap();
        let text = std::fs::read_to_string(&p).unwrap();
        assert!(text.starts_with("# T\n\nbefore\n\n<!-- section:delay begin") && text.ends_with("end -->\nafter\n"), "{text}");
        assert!(!text.contains("old") && text.contains("| extracted | DFFHQNx1 | 3 | 3.0 % | 20.0 % | 1.0 % |"));
    }
}
