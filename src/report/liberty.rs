//! reports/liberty.md: the written Liberty against the kit's own leakage tables, per state, at
//! the corners the kit ships.

use std::fmt::Write;

use anyhow::{Context, Result};
use serde::Serialize;

use crate::cell::library::CellLiberty;
use crate::cell::reference_inverter::InverterLeakage;
use crate::kit::{Flavour, Pvt};
use crate::liberty::{Expr, Library};
use crate::report::stats::{median_abs, svg_histogram, text_histogram, worst};

/// Error bins (ours/kit − 1) of the histograms.
pub const EDGES: [f64; 10] = [-0.75, -0.5, -0.3, -0.2, -0.1, 0.1, 0.2, 0.3, 0.5, 1.0];

/// One state of one cell at one shipped corner.
#[derive(Clone, Debug, Serialize)]
pub struct KitComparison {
    pub flavour: Flavour,
    pub base: String,
    pub cell: String,
    pub pvt: Pvt,
    pub label: String,
    pub when: String,
    /// Our leakage power, W.
    pub ours: f64,
    /// The kit's leakage_power value for the same state, W.
    pub kit: f64,
}

impl KitComparison {
    pub fn error(&self) -> f64 {
        self.ours / self.kit - 1.0
    }
}

/// Pairs every state of `written` (at shipped corners) with the kit's value whose `when` is the
/// same boolean function, on the kit's primary power pin. `kit` gives the kit library of a
/// flavour and process corner.
pub fn compare(written: &[CellLiberty], kit: &dyn Fn(Flavour, crate::kit::Corner) -> Result<Library>) -> Result<Vec<KitComparison>> {
    let mut out = Vec::new();
    for w in written.iter().filter(|w| w.pvt.is_shipped()) {
        let lib = kit(w.flavour, w.pvt.corner)?;
        let unit = lib.header.leakage_power_unit.as_ref().context("kit Liberty without leakage_power_unit")?.watts;
        let cell = lib.cell(&w.cell).with_context(|| format!("cell {} missing from the kit Liberty", w.cell))?;
        let power = cell.pg_pin_of("primary_power")?;
        for s in &w.states {
            let ours = Expr::parse(&s.when)?;
            let kit_value = cell
                .leakage_power
                .iter()
                .filter(|l| l.related_pg_pin.as_deref() == Some(power.as_str()))
                .find(|l| l.when.as_deref().and_then(|k| Expr::parse(k).ok()).is_some_and(|k| k.equivalent(&ours) == Some(true)))
                .with_context(|| format!("{} {}: the kit has no state {}", w.cell, w.pvt.name(), s.when))?;
            out.push(KitComparison {
                flavour: w.flavour,
                base: w.base.clone(),
                cell: w.cell.clone(),
                pvt: w.pvt,
                label: s.label.clone(),
                when: s.when.clone(),
                ours: s.power,
                kit: kit_value.value * unit,
            });
        }
    }
    Ok(out)
}

fn pct(x: f64) -> String {
    format!("{:+.0} %", 100.0 * x)
}

/// The markdown report.
pub fn render(cases: &[KitComparison], svg_name: &str, note: &str) -> String {
    let mut s = String::from("# Written Liberty against the kit's leakage tables\n\n");
    let all: Vec<f64> = cases.iter().map(KitComparison::error).collect();
    let _ = writeln!(
        s,
        "Per-state leakage (our ngspice runs of the kit's plain CDL netlists, settled operating point) against the kit's \
shipped `leakage_power` values for the same `when`, at the corners the kit ships (TT 0.7 V 25 C, FF 0.77 V 0 C, SS 0.63 V 100 C). \
Error = ours / kit − 1. Bound (spec): median |error| at most {:.0} %: {}.\n\n\
**{} states: median |error| {:.1} %, worst {}.**\n\n{note}\n\n![histogram]({svg_name})\n",
        100.0 * crate::spec::KIT_LEAKAGE_MEDIAN,
        if median_abs(&all) <= crate::spec::KIT_LEAKAGE_MEDIAN { "met" } else { "MISSED" },
        cases.len(),
        100.0 * median_abs(&all),
        pct(worst(&all))
    );
    for f in Flavour::ALL {
        let e: Vec<f64> = cases.iter().filter(|c| c.flavour == f).map(KitComparison::error).collect();
        if e.is_empty() {
            continue;
        }
        let _ = writeln!(s, "## {f}: {} states, median |error| {:.1} %, worst {}\n\n```\n{}```\n", e.len(), 100.0 * median_abs(&e), pct(worst(&e)), text_histogram(&e, &EDGES));
    }
    s.push_str("## Per cell\n\n| cell | flavour | corner | states | median | worst | worst state | ours (pW) | kit (pW) |\n|---|---|---|---|---|---|---|---|---|\n");
    let mut groups: Vec<(String, Flavour, Pvt)> = Vec::new();
    for c in cases {
        if !groups.iter().any(|g| g.0 == c.base && g.1 == c.flavour && g.2 == c.pvt) {
            groups.push((c.base.clone(), c.flavour, c.pvt));
        }
    }
    for (base, f, pvt) in groups {
        let sel: Vec<&KitComparison> = cases.iter().filter(|c| c.base == base && c.flavour == f && c.pvt == pvt).collect();
        let e: Vec<f64> = sel.iter().map(|c| c.error()).collect();
        let w = sel.iter().max_by(|a, b| a.error().abs().total_cmp(&b.error().abs())).expect("non-empty group");
        let _ = writeln!(
            s,
            "| {base} | {f} | {} | {} | {:.1} % | {} | `{}` | {:.2} | {:.2} |",
            pvt.name(),
            sel.len(),
            100.0 * median_abs(&e),
            pct(w.error()),
            w.label,
            1e12 * w.ours,
            1e12 * w.kit
        );
    }
    let mut sorted: Vec<&KitComparison> = cases.iter().collect();
    sorted.sort_by(|a, b| b.error().abs().total_cmp(&a.error().abs()));
    s.push_str("\n## The ten worst states\n\n| cell | corner | state | ours (pW) | kit (pW) | error |\n|---|---|---|---|---|---|\n");
    for c in sorted.iter().take(10) {
        let _ = writeln!(s, "| {} | {} | `{}` | {:.2} | {:.2} | {} |", c.cell, c.pvt.name(), c.label, 1e12 * c.ours, 1e12 * c.kit, pct(c.error()));
    }
    s
}

/// Histogram of the errors, one series per flavour.
pub fn svg(cases: &[KitComparison]) -> String {
    let per: Vec<(String, Vec<f64>)> = Flavour::ALL
        .iter()
        .map(|f| (format!("{f}"), cases.iter().filter(|c| c.flavour == *f).map(KitComparison::error).collect()))
        .collect();
    let series: Vec<(&str, &[f64])> = per.iter().filter(|(_, v)| !v.is_empty()).map(|(n, v)| (n.as_str(), v.as_slice())).collect();
    svg_histogram("Per-state leakage, ours / kit − 1, shipped corners", &EDGES, &series)
}

/// The section that sets the cells' offset beside the kit's own inverter's: per flavour and
/// corner, the inverter's error in both input states and the cells' median signed error, and
/// the cells' median |error| once divided by the inverter's mean ratio (what the device model
/// alone does not explain).
pub fn render_reference(refs: &[InverterLeakage], cases: &[KitComparison]) -> String {
    let mut s = String::from(
        "## The offset is in the device model: the kit's inverter\n\n\
The kit's INVx1 (plain CDL, one off device per state, nothing to set up or settle) simulated \
the same way (`decks/inverter_op.sp`) against the kit's INVBUF table. Its ratio ours/kit is \
the device model's offset from whatever simulated the kit; the cells' residual is their median \
|error| after dividing each state's ratio by the inverter's mean ratio at that flavour and corner.\n\n\
| flavour | corner | INVx1 input low (nmos off) | INVx1 input high (pmos off) | cells: median error | cells: residual median, worst |\n|---|---|---|---|---|---|\n",
    );
    for f in Flavour::ALL {
        for pvt in crate::spec::SHIPPED {
            let inv: Vec<&InverterLeakage> = refs.iter().filter(|r| r.flavour == f && r.pvt == pvt).collect();
            let sel: Vec<&KitComparison> = cases.iter().filter(|c| c.flavour == f && c.pvt == pvt).collect();
            if inv.len() != 2 || sel.is_empty() {
                continue;
            }
            let low = inv.iter().find(|r| !r.input_high).expect("two states");
            let high = inv.iter().find(|r| r.input_high).expect("two states");
            let ratio = (low.ours / low.kit + high.ours / high.kit) / 2.0;
            let signed: Vec<f64> = sel.iter().map(|c| c.error()).collect();
            let mut sorted = signed.clone();
            sorted.sort_by(f64::total_cmp);
            let residual: Vec<f64> = sel.iter().map(|c| c.ours / c.kit / ratio - 1.0).collect();
            let _ = writeln!(
                s,
                "| {f} | {} | {} | {} | {} | {:.1} %, {} |",
                pvt.name(),
                pct(low.error()),
                pct(high.error()),
                pct(sorted[sorted.len() / 2]),
                100.0 * median_abs(&residual),
                pct(worst(&residual))
            );
        }
    }
    s
}
