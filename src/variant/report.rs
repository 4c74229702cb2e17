//! reports/variants.md: leakage against added delay, one point per variant x flavour x corner,
//! as a table and an SVG scatter plot.

use std::fmt::Write;

use super::native::Mode;
use super::transform::Kind;
use super::{CellVariants, Measured};
use crate::report::stats::{median_abs, text_histogram, worst};

/// One point: a variant's leakage (its sleep leakage where it has a sleep mode) relative to the
/// original's active leakage, against its added clock-to-output delay.
#[derive(Clone, Debug)]
pub struct Point {
    pub cell: String,
    pub kind: Kind,
    pub flavour: String,
    pub pvt: String,
    /// Leakage / original leakage (mean over states).
    pub leakage: f64,
    /// Worse of rise and fall delay / original − 1.
    pub added_delay: f64,
}

impl Point {
    /// Leakage-delay product relative to the original's: below 1 the variant pays for itself.
    pub fn product(&self) -> f64 {
        self.leakage * (1.0 + self.added_delay)
    }
}

fn added(m: &Measured, o: &Measured) -> f64 {
    (m.delay.rise / o.delay.rise - 1.0).max(m.delay.fall / o.delay.fall - 1.0)
}

pub fn points(results: &[CellVariants]) -> Vec<Point> {
    let mut out = Vec::new();
    for r in results {
        let o = &r.original;
        for m in r.variants.iter().filter(|m| m.sleep_failure.is_none()) {
            let Some(kind) = m.kind else { continue };
            out.push(Point {
                cell: r.base.clone(),
                kind,
                flavour: r.flavour.to_string(),
                pvt: r.pvt.name(),
                leakage: m.mean_sleep().unwrap_or_else(|| m.mean_active()) / o.mean_active(),
                added_delay: added(m, o),
            });
        }
    }
    out
}

const COLOURS: [(&str, &str); 3] = [("R", "#1f77b4"), ("L", "#2ca02c"), ("SL", "#d62728")];

fn marker(kind: Kind, x: f64, y: f64, colour: &str) -> String {
    match kind {
        Kind::SplitFooter => format!("<circle cx=\"{x:.1}\" cy=\"{y:.1}\" r=\"4\" fill=\"{colour}\"/>"),
        Kind::SplitOffPath => format!("<rect x=\"{:.1}\" y=\"{:.1}\" width=\"8\" height=\"8\" fill=\"{colour}\"/>", x - 4.0, y - 4.0),
        Kind::SleepyKeeper => format!("<path d=\"M{x:.1} {:.1} L{:.1} {:.1} L{:.1} {:.1} Z\" fill=\"{colour}\"/>", y - 5.0, x + 5.0, y + 4.0, x - 5.0, y + 4.0),
    }
}

/// Scatter of leakage ratio (y, 0..1.2) against added delay (x, from the smallest, at most 0,
/// to the largest).
pub fn svg(points: &[Point]) -> String {
    let (w, h, left, bottom, top, right) = (600.0, 360.0, 60.0, 50.0, 30.0, 190.0);
    let xmax = (points.iter().map(|p| p.added_delay).fold(0.0_f64, f64::max) * 1.1).max(0.1);
    let xmin = points.iter().map(|p| p.added_delay).fold(0.0_f64, f64::min) * 1.1;
    let ymax = 1.2;
    let px = |x: f64| left + (w - left - right) * (x - xmin) / (xmax - xmin);
    let py = |y: f64| h - bottom - (h - bottom - top) * y / ymax;
    let mut s = format!("<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"{w}\" height=\"{h}\" font-family=\"sans-serif\" font-size=\"11\">\n");
    let _ = writeln!(s, "<rect width=\"{w}\" height=\"{h}\" fill=\"white\"/>");
    let _ = writeln!(s, "<text x=\"{left}\" y=\"18\" font-size=\"13\">Leakage against added clock-to-output delay</text>");
    let (x0, y0, x1, y1) = (px(xmin), py(0.0), px(xmax), py(ymax));
    let _ = writeln!(s, "<path d=\"M{x0} {y1} L{x0} {y0} L{x1} {y0}\" stroke=\"black\" fill=\"none\"/>");
    for k in 0..=6 {
        let y = ymax * k as f64 / 6.0;
        let _ = writeln!(s, "<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"end\">{y:.1}</text>", x0 - 5.0, py(y) + 4.0);
    }
    let _ = writeln!(s, "<line x1=\"{:.1}\" y1=\"{y0}\" x2=\"{:.1}\" y2=\"{y1}\" stroke=\"#ccc\"/>", px(0.0), px(0.0));
    for k in 0..=5 {
        let x = xmin + (xmax - xmin) * k as f64 / 5.0;
        let _ = writeln!(s, "<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"middle\">{:.0} %</text>", px(x), y0 + 15.0, 100.0 * x);
    }
    let _ = writeln!(s, "<line x1=\"{x0}\" y1=\"{:.1}\" x2=\"{x1}\" y2=\"{:.1}\" stroke=\"#999\" stroke-dasharray=\"4 3\"/>", py(1.0), py(1.0));
    let _ = writeln!(s, "<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"middle\">added delay (worse of CLK-&gt;output rise, fall)</text>", (x0 + x1) / 2.0, h - 12.0);
    let _ = writeln!(s, "<text x=\"14\" y=\"{:.1}\" transform=\"rotate(-90 14 {:.1})\" text-anchor=\"middle\">leakage / original</text>", (y0 + y1) / 2.0, (y0 + y1) / 2.0);
    for p in points {
        let colour = COLOURS.iter().find(|(f, _)| *f == p.flavour).map_or("black", |c| c.1);
        let _ = writeln!(s, "{}", marker(p.kind, px(p.added_delay), py(p.leakage.min(ymax)), colour));
    }
    let lx = w - right + 15.0;
    for (i, kind) in Kind::ALL.iter().enumerate() {
        let y = top + 20.0 + 18.0 * i as f64;
        let _ = writeln!(s, "{}<text x=\"{:.1}\" y=\"{:.1}\">{}</text>", marker(*kind, lx, y, "#555"), lx + 10.0, y + 4.0, kind.describe());
    }
    for (i, (f, c)) in COLOURS.iter().enumerate() {
        let y = top + 90.0 + 18.0 * i as f64;
        let _ = writeln!(s, "<rect x=\"{:.1}\" y=\"{:.1}\" width=\"10\" height=\"10\" fill=\"{c}\"/><text x=\"{:.1}\" y=\"{:.1}\">{f} cells</text>", lx - 5.0, y - 5.0, lx + 10.0, y + 4.0);
    }
    s.push_str("</svg>\n");
    s
}

fn pw(w: f64) -> String {
    format!("{:.1}", w * 1e12)
}

fn ps(t: f64) -> String {
    format!("{:.1}", t * 1e12)
}

/// The markdown report; `svg_name` is the plot's file name beside it, `note` the run's provenance.
pub fn render(results: &[CellVariants], svg_name: &str, note: &str) -> String {
    let pts = points(results);
    let mut s = String::from("# Stack-forcing variants: leakage against delay\n\n");
    let _ = writeln!(s, "{note}\n");
    s.push_str("Engines: ngspice for every number in the tables and the Liberty (leakage per state, sleep runs, delays); the own MNA solver computes the same states' leakage, active and asleep, beside it (see *Own solver against ngspice*).\n\n");
    s.push_str("## Leakage against added delay\n\n");
    let _ = writeln!(s, "![leakage against added delay]({svg_name})\n");
    s.push_str("Leakage: mean over states, relative to the original's active mean (the sleepy keeper: its sleep mode; its active mode is in the table below). Added delay: the worse of CLK→output rise and fall (ICGx1: CLK→GCLK with ENA=1, rise and fall of the enabled pulse), relative to the original's, schematic netlists, 20 ps input ramp, 2 fF load.\n\n");
    s.push_str("| cell | variant | flavour | corner | leakage / original | added delay | leakage × (1 + added delay) |\n|---|---|---|---|---|---|---|\n");
    for p in &pts {
        let _ = writeln!(s, "| {} | {} | {} | {} | {:.3} | {:+.1} % | {:.3} |", p.cell, p.kind.describe(), p.flavour, p.pvt, p.leakage, 100.0 * p.added_delay, p.product());
    }
    if let Some(best) = pts.iter().min_by(|a, b| a.product().total_cmp(&b.product())) {
        let _ = writeln!(
            s,
            "\nLowest leakage-delay product: **{} {} {} at {}** ({:.3}: leakage × {:.3}, delay {:+.1} %).",
            best.cell, best.kind.describe(), best.flavour, best.pvt, best.product(), best.leakage, 100.0 * best.added_delay
        );
    }
    s.push_str("\n## Per cell, flavour and corner\n\n");
    s.push_str("| cell | corner | cell name | devices | active mean pW | sleep mean pW | states lost in sleep | rise ps | fall ps |\n|---|---|---|---|---|---|---|---|---|\n");
    for r in results {
        for m in std::iter::once(&r.original).chain(&r.variants) {
            let lost = m.lost();
            let _ = writeln!(
                s,
                "| {} {} | {} | {} | {} | {} | {} | {} | {} | {} |",
                r.base,
                r.flavour,
                r.pvt.name(),
                m.cell,
                m.devices,
                pw(m.mean_active()),
                m.mean_sleep().map_or("–".into(), pw),
                if m.sleep_failure.is_some() { "sleep not settled".into() } else if m.sleep.is_empty() { "–".into() } else if lost.is_empty() { "none".into() } else { lost.join("; ") },
                ps(m.delay.rise),
                ps(m.delay.fall)
            );
        }
    }
    s.push_str("\n## Split choices (measured)\n\n");
    s.push_str("Off devices ranked by mean channel current while blocking (|Vds| > Vdd/2) over the original's states; the split footer takes them in order until half of the off current is covered (at most 4); the delay-aware split skips devices whose split alone adds more than 5 % delay.\n\n");
    s.push_str("| cell | corner | leakiest off devices (share) | split footer | single-split added delay | delay-aware split |\n|---|---|---|---|---|---|\n");
    for r in results {
        let top: Vec<String> = r.ranking.iter().take(6).map(|d| format!("{} {:.0} %", d.device, 100.0 * d.share)).collect();
        let singles: Vec<String> = r.singles.iter().map(|d| format!("{} {:+.0} %", d.device, 100.0 * d.added())).collect();
        let _ = writeln!(
            s,
            "| {} {} | {} | {} | {} | {} | {} |",
            r.base,
            r.flavour,
            r.pvt.name(),
            top.join(", "),
            r.split.join(", "),
            singles.join(", "),
            if r.split_off_path.is_empty() { "none within budget".into() } else { r.split_off_path.join(", ") }
        );
    }
    let unsettled: Vec<(&CellVariants, &Measured)> = results.iter().flat_map(|r| r.variants.iter().filter(|m| m.sleep_failure.is_some()).map(move |m| (r, m))).collect();
    if !unsettled.is_empty() {
        s.push_str("\n## Sleep mode not settled\n\nThese sleepy keepers have no sleep result: no point in the plot, no Liberty cell. The last failures of their ladder of sleep windows:\n\n");
        for (r, m) in unsettled {
            let text = m.sleep_failure.as_deref().unwrap_or_default();
            let lines: Vec<&str> = text.lines().collect();
            let last: String = lines.last().copied().unwrap_or_default().chars().take(320).collect();
            let _ = writeln!(s, "- {} at {}: {} lines of failures; the last: {last}", m.cell, r.pvt.name(), lines.len().saturating_sub(1));
        }
    }
    s.push_str("\n## Sleep mode of the sleepy keeper\n\n");
    s.push_str("Virtual rails at the end of the sleep window (V above VSS), outputs asleep, and retention (outputs after wake-up).\n\n");
    s.push_str("| cell | corner | state | sleep pW | vddv | vssv | output asleep | retained | window µs |\n|---|---|---|---|---|---|---|---|---|\n");
    for r in results {
        for m in r.variants.iter().filter(|m| !m.sleep.is_empty()) {
            for st in &m.sleep {
                let outs: Vec<String> = st.outputs_asleep.iter().map(|(p, v)| format!("{p} {v:.3}")).collect();
                let _ = writeln!(
                    s,
                    "| {} {} | {} | {} | {} | {:.3} | {:.3} | {} | {} | {:.0} |",
                    r.base,
                    r.flavour,
                    r.pvt.name(),
                    st.label,
                    pw(st.power),
                    st.vddv,
                    st.vssv,
                    outs.join(", "),
                    if st.retained { "yes" } else { "**no**" },
                    st.window * 1e6
                );
            }
        }
    }
    s.push_str(&native_section(results));
    s
}

/// Bin edges of the error histogram (native / ngspice − 1).
const ERROR_EDGES: [f64; 8] = [-0.05, -0.01, -0.003, -0.001, 0.001, 0.003, 0.01, 0.05];

/// The own solver against ngspice, per state: by cell, variant and mode, a histogram, the
/// largest errors, the failures.
pub fn native_section(results: &[CellVariants]) -> String {
    let mut s = String::from("\n## Own solver against ngspice\n\n");
    s.push_str("The same states through the own MNA solver (src/solver; `variant::native`): device tables per family and corner (the sleepy keeper's SRAM or R sleep devices with their own tables beside the cell's flavour), power-up, the state's switching sequence, then a hold until the solver's settle criterion (at least 1 ms, then three quiet steps; not settled in 1 s: a failure). Asleep: SLEEP rises after the sequence, and each output must sit on its state's side of the virtual rails' midpoint. Error: native VDD current / ngspice's − 1; ngspice is the settled operating point (active) or the time-averaged sleep current (asleep). 125 C lies between the tables' temperatures (quadratic in 1/T); 150 and −40 C are table temperatures.\n\n");
    let label = |m: &Measured| m.kind.map_or("original", |k| k.describe());
    let mut all = Vec::new();
    let mut failures = Vec::new();
    s.push_str("| cell | variant | mode | states | median abs error | worst | longest settle (s) |\n|---|---|---|---|---|---|---|\n");
    for base in unique(results.iter().map(|r| r.base.clone())) {
        let mine: Vec<&CellVariants> = results.iter().filter(|r| r.base == base).collect();
        let kinds = unique(mine.iter().flat_map(|r| std::iter::once(&r.original).chain(&r.variants)).map(|m| label(m).to_string()));
        for kind in kinds {
            for mode in [Mode::Active, Mode::Sleep] {
                let states: Vec<_> = mine
                    .iter()
                    .flat_map(|r| std::iter::once(&r.original).chain(&r.variants).filter(|m| label(m) == kind).map(move |m| (r, m)))
                    .flat_map(|(r, m)| m.native.iter().filter(|n| n.mode == mode).map(move |n| (r, m, n)))
                    .collect();
                if states.is_empty() {
                    continue;
                }
                let e: Vec<f64> = states.iter().filter_map(|(_, _, n)| n.error()).collect();
                let settle = states.iter().filter_map(|(_, _, n)| n.settle_time).fold(0.0, f64::max);
                for (r, m, n) in &states {
                    match (n.error(), &n.failure) {
                        (Some(x), _) => all.push((x, format!("{} {} {} {}", m.cell, r.pvt.name(), n.label, if n.mode == Mode::Sleep { "asleep" } else { "active" }))),
                        (None, f) => failures.push(format!("{} {}: {}", m.cell, r.pvt.name(), f.as_deref().unwrap_or("no result"))),
                    }
                }
                let _ = writeln!(
                    s,
                    "| {base} | {kind} | {} | {} | {:.3} % | {:+.3} % | {settle:.2e} |",
                    if mode == Mode::Sleep { "asleep" } else { "active" },
                    e.len(),
                    100.0 * median_abs(&e),
                    100.0 * worst(&e)
                );
            }
        }
    }
    let e: Vec<f64> = all.iter().map(|a| a.0).collect();
    let _ = writeln!(
        s,
        "\nAll: {} states, median |error| {:.3} %, worst {:+.3} %, {} beyond 1 %, {} failed.\n",
        e.len(),
        100.0 * median_abs(&e),
        100.0 * worst(&e),
        e.iter().filter(|x| x.abs() > 0.01).count(),
        failures.len()
    );
    let _ = writeln!(s, "```\n{}```\n", text_histogram(&e, &ERROR_EDGES));
    all.sort_by(|a, b| b.0.abs().total_cmp(&a.0.abs()));
    s.push_str("Largest errors:\n\n| state | error |\n|---|---|\n");
    for (x, what) in all.iter().take(8) {
        let _ = writeln!(s, "| {what} | {:+.3} % |", 100.0 * x);
    }
    if !failures.is_empty() {
        s.push_str("\nFailed:\n\n");
        for f in &failures {
            let _ = writeln!(s, "- {f}");
        }
    }
    s
}

/// Items in first-seen order without repeats.
fn unique(items: impl Iterator<Item = String>) -> Vec<String> {
    let mut out: Vec<String> = Vec::new();
    for i in items {
        if !out.contains(&i) {
            out.push(i);
        }
    }
    out
}
