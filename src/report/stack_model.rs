//! reports/stack-model.md and its SVG histogram.

use std::fmt::Write;

use crate::device::model::thermal_voltage;
use crate::kit::Flavour;
use crate::report::stats::{median_abs, svg_histogram, text_histogram, worst};
use crate::stack::proof::{StackComparison, FIT_TEMPS, HELD_OUT};

/// Error bins (fractions) of the histograms.
pub const EDGES: [f64; 10] = [-0.5, -0.2, -0.1, -0.05, -0.02, 0.02, 0.05, 0.1, 0.2, 0.5];

fn pct(x: f64) -> String {
    format!("{:+.1} %", 100.0 * x)
}

/// What a case's ngspice operating point says about why a model misses it.
fn anatomy(c: &StackComparison) -> String {
    let r = c.reference();
    let vt = thermal_voltage(c.temp);
    let nodes: Vec<String> = c.ngspice.nodes.iter().map(|v| format!("{:.1}", 1e3 * v)).collect();
    format!(
        "nodes [{}] mV (VT = {:.1} mV); bulk {:.0} %, gate {:.0} % of the supply current",
        nodes.join(", "),
        1e3 * vt,
        100.0 * -c.ngspice.i_bulk / r,
        100.0 * -c.ngspice.i_gate / r
    )
}

fn stats_table(s: &mut String, cases: &[&StackComparison]) {
    s.push_str("| flavour | type | depth | cases | drain-term+components median | worst | lecture median | worst |\n|---|---|---|---|---|---|---|---|\n");
    for f in Flavour::ALL {
        for mos in crate::kit::MosType::ALL {
            for depth in 2..=4 {
                let sel: Vec<&&StackComparison> = cases.iter().filter(|c| c.flavour == f && c.mos == mos && c.depth == depth).collect();
                if sel.is_empty() {
                    continue;
                }
                let ce: Vec<f64> = sel.iter().map(|c| c.component_error()).collect();
                let le: Vec<f64> = sel.iter().map(|c| c.lecture_error()).collect();
                let _ = writeln!(
                    s,
                    "| {f} | {mos} | {depth} | {} | {:.2} % | {} | {:.1} % | {} |",
                    sel.len(),
                    100.0 * median_abs(&ce),
                    pct(worst(&ce)),
                    100.0 * median_abs(&le),
                    pct(worst(&le))
                );
            }
        }
    }
}

fn worst_cases(s: &mut String, cases: &[&StackComparison], err: fn(&StackComparison) -> f64, model: fn(&StackComparison) -> f64, n: usize) {
    let mut sorted: Vec<&&StackComparison> = cases.iter().collect();
    sorted.sort_by(|a, b| err(b).abs().total_cmp(&err(a).abs()));
    s.push_str("| case | T (C) | ngspice (A) | model (A) | error | what ngspice shows |\n|---|---|---|---|---|---|\n");
    for c in sorted.into_iter().take(n) {
        let _ = writeln!(
            s,
            "| {} {}-type {} [{}] | {} | {:.3e} | {:.3e} | {} | {} |",
            c.flavour,
            c.mos,
            c.corner,
            c.gates,
            c.temp,
            c.reference(),
            model(c),
            pct(err(c)),
            anatomy(c)
        );
    }
}

/// Markdown of the stack report; `svg_name` is the histogram's file name beside it.
pub fn render(cases: &[StackComparison], failures: &[String], svg_name: &str, note: &str) -> String {
    let held: Vec<&StackComparison> = cases.iter().filter(|c| c.held_out).collect();
    let seen: Vec<&StackComparison> = cases.iter().filter(|c| !c.held_out).collect();
    let ce: Vec<f64> = held.iter().map(|c| c.component_error()).collect();
    let le: Vec<f64> = held.iter().map(|c| c.lecture_error()).collect();
    let mut s = String::from("# Stack model against ngspice\n\n");
    s.push_str("Written by `jleak prove-stacks` from the project's own ngspice runs.\n\n");
    let bound = 100.0 * crate::spec::TRANSISTOR_WORST;
    let _ = write!(
        s,
        "Series stacks of 2, 3 and 4 devices (nfin = 1, l = 20 nm), nmos and pmos, all gates off and one gate on \
(bottom, top, middle), solved by the project's general stack solver (`stack::solver`) with the fitted models, against \
ngspice operating points of the same stacks with the kit's BSIM-CMG devices. The reference is the supply current \
drawn from the drain rail (channel + junction/GIDL + gate).\n\n\
- Models fitted at {FIT_TEMPS:?} C only; **held-out temperatures {HELD_OUT:?} C** (never seen by any fit) carry the bound.\n\
- **Drain-term + components** (issue 9): drain-term channel model, junction/GIDL and gate tables. Bound: worst |error| ≤ {bound:.0} % at held-out temperatures.\n\
- **Lecture model** (issue 2): the lecture-69 equation fitted to Id, channel only; reported unchanged, no bound.\n\n{note}\n"
    );
    let _ = writeln!(s, "## Summary at held-out temperatures ({} stack operating points)\n", held.len());
    let _ = writeln!(
        s,
        "| model | median abs error | worst error |\n|---|---|---|\n| drain-term + components | {:.2} % | {} |\n| lecture | {:.1} % | {} |\n",
        100.0 * median_abs(&ce),
        pct(worst(&ce)),
        100.0 * median_abs(&le),
        pct(worst(&le))
    );
    let cs: Vec<f64> = seen.iter().map(|c| c.component_error()).collect();
    let ls: Vec<f64> = seen.iter().map(|c| c.lecture_error()).collect();
    let _ = writeln!(
        s,
        "At the fitted temperatures ({} points): drain-term + components median {:.2} %, worst {}; lecture median {:.1} %, worst {}.\n",
        seen.len(),
        100.0 * median_abs(&cs),
        pct(worst(&cs)),
        100.0 * median_abs(&ls),
        pct(worst(&ls))
    );
    let _ = writeln!(s, "![error histogram]({svg_name})\n");
    s.push_str("### Histogram, drain-term + components, held-out temperatures\n\n```\n");
    s.push_str(&text_histogram(&ce, &EDGES));
    s.push_str("```\n\n### Histogram, lecture model, held-out temperatures\n\n```\n");
    s.push_str(&text_histogram(&le, &EDGES));
    s.push_str("```\n\n## Median and worst error per flavour, type and depth (held-out temperatures)\n\n");
    stats_table(&mut s, &held);
    s.push_str("\n## Worst cases, drain-term + components (held-out temperatures)\n\n");
    worst_cases(&mut s, &held, StackComparison::component_error, |c| c.component, 10);
    s.push_str("\n## Worst cases, lecture model (held-out temperatures)\n\n");
    worst_cases(&mut s, &held, StackComparison::lecture_error, |c| c.lecture, 10);
    let _ = writeln!(s, "\n## Stacks that failed ({})\n", failures.len());
    s.push_str("ngspice gave no valid operating point, or the model solver did not converge. These stacks get no value and are left out of every statistic above; each line is the error as reported.\n\n");
    for f in failures {
        let _ = writeln!(s, "- {}", f.replace('\n', " / "));
    }
    s
}

/// The SVG histogram of both models' held-out errors.
pub fn svg(cases: &[StackComparison]) -> String {
    let held: Vec<&StackComparison> = cases.iter().filter(|c| c.held_out).collect();
    let ce: Vec<f64> = held.iter().map(|c| c.component_error()).collect();
    let le: Vec<f64> = held.iter().map(|c| c.lecture_error()).collect();
    svg_histogram(
        "Stack leakage error vs ngspice, held-out temperatures",
        &EDGES,
        &[("drain-term + components", &ce), ("lecture model", &le)],
    )
}
