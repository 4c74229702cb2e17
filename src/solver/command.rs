//! `jleak settle`: one state of one cell through the own solver, and optionally ngspice.

use std::time::Instant;

use anyhow::{Context, Result};

use super::native::{prepare, settle_state};
use crate::cell::leakage::{state_leakage_of, LeakageJob};
use crate::cell::states::Behaviour;
use crate::spice::Cache;

/// Settles the state of `job`'s cell named by `label` and describes the result; with `check`,
/// also the ngspice figure (transient set-up and seeded operating point) and the difference.
pub fn settle_report(cache: &Cache, job: &LeakageJob, label: &str, check: bool) -> Result<String> {
    let states = Behaviour::of(job.cell)?.states()?;
    let state = states
        .iter()
        .find(|s| s.matches_label(label))
        .with_context(|| format!("{}: no reachable state '{label}' (states: {})", job.describe(), labels(&states)))?;
    let prep = prepare(cache, job)?;
    let t0 = Instant::now();
    let s = settle_state(job, &prep, state)?;
    let own_s = t0.elapsed().as_secs_f64();
    let mut out = format!(
        "{} state {}\n  own solver: VDD leakage {:.4e} A ({:.3} pW), settled {:.3e} s after the last input event \
(1 % band), {} time points, {} Newton iterations, {:.3} s\n",
        job.describe(),
        state.label(),
        s.leakage.i_vdd,
        s.leakage.power * 1e12,
        s.run.settle_time,
        s.run.points.len(),
        s.run.newton_iterations,
        own_s
    );
    if check {
        let t1 = Instant::now();
        let ng = state_leakage_of(cache, job, std::slice::from_ref(state), false)?;
        let ng = ng.first().context("ngspice gave no state")?;
        out.push_str(&format!(
            "  ngspice:    VDD leakage {:.4e} A ({:.3} pW), {:?}, {:.3} s (cache: {} hits)\n  difference: {:+.2} %\n",
            ng.i_vdd,
            ng.power * 1e12,
            ng.settled_by,
            t1.elapsed().as_secs_f64(),
            cache.hits(),
            100.0 * (s.leakage.i_vdd / ng.i_vdd - 1.0)
        ));
    }
    Ok(out)
}

fn labels(states: &[crate::cell::states::CellState]) -> String {
    states.iter().map(|s| format!("'{}'", s.label())).collect::<Vec<_>>().join(", ")
}
