//! reports/solver.md: the own solver against ngspice, its histogram and settling waveforms.

use std::fmt::Write;

use crate::report::stats::{median_abs, svg_histogram, text_histogram, worst};
use crate::solver::proof::{ProofRun, StateCase, BOUND};

/// How the numbers are made (the report's method section).
pub const METHOD: &str = "## Method

- **Reference.** ngspice on the full CDL transistor netlist: the state's switching sequence in a \
transient (power-up or operating-point start, 200 ps steps, 10 ps edges, 10 µs hold), then the DC \
operating point seeded with the transient's end (`cell::leakage::state_leakage`, the engine of the \
Liberty flow): the fully settled state. The figure compared is the VDD current.
- **Own solver** (`src/solver/`). Modified nodal analysis over the cell's free nodes (internal \
nets and outputs; VDD, VSS and inputs are driven), backward Euler, Newton with a 0.2 V update \
limit per iteration (converged below 1 nV), dense LU (nalgebra). The run powers up from 0 V \
(50 ps ramp), applies the same switching sequence, and holds. Steps restart at 0.1 ps at every \
waveform corner and grow 4x per step while no node moves by 1 mV, else 2x (1.2x, 0.7x when \
a step moves a node by more than 20, 50 mV; a step moving a node by over 0.1 V is retried \
shorter).
- **Settle criterion.** After the last input event: at least 1 ms of hold, and three consecutive \
steps, each at least a third of the time since the event, in which no node moves by 1 µV or \
more and the VDD current changes by less than 1e-5 relative. Not settled within 1 s: an error \
naming cell, state and corner. The leakage is the VDD current at that point; the settle time \
shown is when the VDD current entered a 1 % band around it for good.
- **Devices.** ngspice tables of one nmos and one pmos fin (l = 20 nm, every device of the seven \
cells) per flavour, corner and temperature (`decks/solver_devices.sp`): the model's own \
terminal currents (ids, ideff, iseff, igtot) over gate and source voltages −0.1..0.9 V in 25 mV \
steps and 28 drain-source voltages 2.5 mV..0.95 V, relative to the bulk. Stored as \
ln(ids/(1−e^(−Vds/VT))) (cubic Hermite interpolation, C1) and asinh(I/1 fA) of the gate \
current, the bulk current (junction, GIDL: at 0 C the larger part of an off device's drain \
current) and the source's non-channel share (trilinear). Vd < Vs by swapping drain and source, \
pmos by symmetry. Currents scale with nfin: measured in ngspice, ids, ideff and igtot of nfin=3 \
and 12 devices are 3.000 and 12.000 times those of nfin=1 to 6 digits (SS, 0 and 125 C). \
Temperatures in the tables: −40, 25, 50, 75, 100, 150 C; between them, each stored quantity is \
quadratic in 1/T through the three nearest (0 C from −40, 25, 50; 125 C from 75, 100, 150).
- **Capacitances.** Constant gate-source and gate-drain capacitances per fin \
(`decks/solver_caps.sp`: BSIM-CMG cgs, cgd, mean of the off and on bias at 25 C, 19 aF (SS) to 27 aF (FF) \
each; gate-bulk is zero), and the decks' 1 fF load on every output. Junction capacitances are \
zero in the model for these cells (no source/drain areas in the CDL: cjst = cjdt = 0). The \
extracted netlists' parasitic capacitors are not used: the ngspice reference runs the CDL \
netlist, and capacitances change how fast a state settles, not where.
- **Where the error is.** It is largest at 0 C on R (worst −1.76 %, DFFASRHQNx1 SS \
CLK=0 D=1 RESETN=1 SETN=0 QN=0) and comes from the temperature interpolation: the same state \
at 25 C, a table temperature, is +0.01 % off (`jleak settle ... --temp 25 --check`).
";

/// Error bins (fractions) of the histogram.
pub const EDGES: [f64; 10] = [-0.2, -0.1, -0.05, -0.02, -0.01, 0.01, 0.02, 0.05, 0.1, 0.2];

pub fn svg(run: &ProofRun) -> String {
    let e: Vec<f64> = run.cases.iter().map(StateCase::error).collect();
    svg_histogram("own solver vs ngspice: final VDD leakage error", &EDGES, &[("held-out temperatures", &e)])
}

/// The markdown report. `waveforms`: (caption, SVG file name) of the settling plots.
pub fn render(run: &ProofRun, svg_name: &str, waveforms: &[(String, String)], note: &str) -> String {
    let e: Vec<f64> = run.cases.iter().map(StateCase::error).collect();
    let misses: Vec<&StateCase> = run.cases.iter().filter(|c| c.error().abs() > BOUND).collect();
    let mut s = String::from("# Own transient solver against ngspice\n\n");
    let _ = writeln!(
        s,
        "{} states compared: median |error| {:.2} %, worst {:+.2} %; {} beyond the {:.0} % bound; {} failed.\n",
        run.cases.len(),
        100.0 * median_abs(&e),
        100.0 * worst(&e),
        misses.len(),
        100.0 * BOUND,
        run.failures.len()
    );
    s.push_str(note);
    s.push_str("\n\n");
    s.push_str(METHOD);
    s.push_str("\n## By flavour, corner and temperature\n\n| flavour | corner | T (C) | states | median abs error | worst | longest own settle time (s) |\n|---|---|---|---|---|---|---|\n");
    let mut groups: Vec<(String, String, f64)> = Vec::new();
    for c in &run.cases {
        let k = (c.flavour.to_string(), c.corner.to_string(), c.temp);
        if !groups.contains(&k) {
            groups.push(k);
        }
    }
    for (f, corner, temp) in &groups {
        let sel: Vec<&StateCase> = run.cases.iter().filter(|c| c.flavour.to_string() == *f && c.corner.to_string() == *corner && c.temp == *temp).collect();
        let e: Vec<f64> = sel.iter().map(|c| c.error()).collect();
        let settle = sel.iter().map(|c| c.settle_time).fold(0.0, f64::max);
        let _ = writeln!(s, "| {f} | {corner} | {temp} | {} | {:.2} % | {:+.2} % | {settle:.2e} |", sel.len(), 100.0 * median_abs(&e), 100.0 * worst(&e));
    }
    s.push_str("\n## Histogram\n\n");
    let _ = writeln!(s, "![histogram]({svg_name})\n\n```\n{}```\n", text_histogram(&e, &EDGES));
    if !misses.is_empty() {
        s.push_str("## Beyond the bound\n\n");
        for c in &misses {
            let _ = writeln!(s, "- {} {} {} C {}: own {:.4e} A, ngspice {:.4e} A ({:+.2} %)", c.cell, c.corner, c.temp, c.state, c.own, c.ngspice, 100.0 * c.error());
        }
        s.push('\n');
    }
    if !run.failures.is_empty() {
        s.push_str("## Failed\n\n");
        for f in &run.failures {
            let _ = writeln!(s, "- {f}");
        }
        s.push('\n');
    }
    if !waveforms.is_empty() {
        s.push_str("## Settling waveforms\n\nVDD current and the slowest internal node against log time after the last input event, own solver (solid) and ngspice transient (dashed).\n\n");
        for (caption, file) in waveforms {
            let _ = writeln!(s, "{caption}\n\n![{caption}]({file})\n");
        }
    }
    s.push_str("## Every state\n\n| cell | corner | T (C) | state | own (pA) | ngspice (pA) | error | ngspice by | own settle time (s) |\n|---|---|---|---|---|---|---|---|---|\n");
    for c in &run.cases {
        let _ = writeln!(
            s,
            "| {} | {} | {} | {} | {:.3} | {:.3} | {:+.2} % | {:?} | {:.2e} |",
            c.cell,
            c.corner,
            c.temp,
            c.state,
            c.own * 1e12,
            c.ngspice * 1e12,
            100.0 * c.error(),
            c.ngspice_by,
            c.settle_time
        );
    }
    s
}

/// One curve of a settling plot: (time after the last input event, value).
pub struct Curve<'a> {
    pub name: &'a str,
    pub points: &'a [(f64, f64)],
    pub dashed: bool,
    pub colour: &'a str,
}

/// A small SVG line plot against log time; `log_y` plots the values on a log axis.
pub fn svg_plot(title: &str, y_label: &str, curves: &[Curve], log_y: bool) -> String {
    let (w, h, left, right, top, bottom) = (560.0, 260.0, 70.0, 10.0, 28.0, 36.0);
    let pts: Vec<(f64, f64)> = curves.iter().flat_map(|c| c.points.iter().copied()).filter(|(t, v)| *t > 0.0 && (!log_y || *v > 0.0)).collect();
    let ty = |v: f64| if log_y { v.log10() } else { v };
    let (mut x0, mut x1, mut y0, mut y1) = (f64::MAX, f64::MIN, f64::MAX, f64::MIN);
    for (t, v) in &pts {
        x0 = x0.min(t.log10());
        x1 = x1.max(t.log10());
        y0 = y0.min(ty(*v));
        y1 = y1.max(ty(*v));
    }
    if y1 - y0 < 1e-12 {
        y1 = y0 + 1.0;
    }
    let (x0, x1) = (x0.floor(), x1.ceil().max(x0.floor() + 1.0));
    let px = |t: f64| left + (t.log10() - x0) / (x1 - x0) * (w - left - right);
    let py = |v: f64| top + (1.0 - (ty(v) - y0) / (y1 - y0)) * (h - top - bottom);
    let mut s = format!(
        "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"{w}\" height=\"{h}\" font-family=\"sans-serif\" font-size=\"10\">\n\
         <rect width=\"100%\" height=\"100%\" fill=\"white\"/>\n<text x=\"{left}\" y=\"16\" font-size=\"12\">{}</text>\n\
         <rect x=\"{left}\" y=\"{top}\" width=\"{}\" height=\"{}\" fill=\"none\" stroke=\"#999\"/>\n",
        xml(title),
        w - left - right,
        h - top - bottom
    );
    for d in (x0 as i32)..=(x1 as i32) {
        let x = px(10f64.powi(d));
        let _ = writeln!(s, "<text x=\"{x:.1}\" y=\"{:.1}\" text-anchor=\"middle\">1e{d}</text>", h - bottom + 12.0);
    }
    let _ = writeln!(s, "<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"middle\">time after the last input event (s)</text>", (left + w) / 2.0, h - 6.0);
    let fmt = |v: f64| if log_y { format!("{:.2e}", 10f64.powf(v)) } else { format!("{v:.4}") };
    let _ = writeln!(s, "<text x=\"4\" y=\"{:.1}\">{}</text>\n<text x=\"4\" y=\"{:.1}\">{}</text>", top + 8.0, fmt(y1), h - bottom, fmt(y0));
    let _ = writeln!(s, "<text x=\"4\" y=\"{:.1}\">{}</text>", (top + h - bottom) / 2.0, xml(y_label));
    for (k, c) in curves.iter().enumerate() {
        let path: Vec<String> = c
            .points
            .iter()
            .filter(|(t, v)| *t > 0.0 && (!log_y || *v > 0.0))
            .map(|(t, v)| format!("{:.1},{:.1}", px(*t), py(*v)))
            .collect();
        let dash = if c.dashed { " stroke-dasharray=\"5,3\"" } else { "" };
        let _ = writeln!(s, "<polyline fill=\"none\" stroke=\"{}\" stroke-width=\"1.5\"{dash} points=\"{}\"/>", c.colour, path.join(" "));
        let y = top + 12.0 + 12.0 * k as f64;
        let _ = writeln!(
            s,
            "<line x1=\"{:.1}\" y1=\"{:.1}\" x2=\"{:.1}\" y2=\"{:.1}\" stroke=\"{}\"{dash}/><text x=\"{:.1}\" y=\"{y:.1}\">{}</text>",
            w - 190.0,
            y - 3.0,
            w - 170.0,
            y - 3.0,
            c.colour,
            w - 165.0,
            xml(c.name)
        );
    }
    s.push_str("</svg>\n");
    s
}

fn xml(s: &str) -> String {
    s.replace('&', "&amp;").replace('<', "&lt;").replace('>', "&gt;")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn plot_is_well_formed_and_log_scaled() {
        let a = [(1e-12, 1e-12), (1e-9, 2e-12), (1e-6, 3e-12)];
        let s = svg_plot("I < VDD", "A", &[Curve { name: "own", points: &a, dashed: false, colour: "#000" }], true);
        assert!(s.contains("1e-12") && s.contains("1e-6") && s.contains("I &lt; VDD"));
        assert_eq!(s.matches("<polyline").count(), 1);
    }
}
