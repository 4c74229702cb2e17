//! The variants' state leakage from the own solver (src/solver), beside ngspice's: active mode
//! of the original and of every variant, and sleep mode of the sleepy keeper. A variant may mix
//! device families (the sleepy keeper's sleep devices are of a higher-Vt flavour); the solver
//! loads the tables of each family present (`solver::native::prepare`).
//!
//! Sleep mode: the state's switching sequence in active mode, then SLEEP rises and the run holds
//! until the solver's own settle criterion (src/solver/transient.rs) is met; a run that does not
//! settle is a failure, recorded with its state. Asleep, the outputs sit between the virtual
//! rails, not at logic levels: each must be on its state's side of the rails' midpoint.

use anyhow::{bail, Context, Result};
use rayon::prelude::*;
use serde::{Deserialize, Serialize};

use super::sleep::asleep_state;
use super::transform::{SLEEP_PIN, VIRTUAL_VDD, VIRTUAL_VSS};
use crate::cell::leakage::{LeakageJob, StateLeakage};
use crate::cell::states::CellState;
use crate::solver::circuit::{Circuit, VDD};
use crate::solver::native::{prepare, settle_state, Prepared};
use crate::solver::transient::settle;
use crate::spice::Cache;

/// Which mode a state was in.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub enum Mode {
    Active,
    Sleep,
}

/// One state of one cell: the own solver's VDD current beside ngspice's.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct NativeState {
    pub label: String,
    pub mode: Mode,
    /// ngspice's VDD current, A.
    pub ngspice: f64,
    /// The own solver's settled VDD current, A; `None` if it failed (see `failure`).
    pub native: Option<f64>,
    /// Time after the last input event at which the solver's VDD current entered its 1 % band
    /// for good, s.
    pub settle_time: Option<f64>,
    pub failure: Option<String>,
}

impl NativeState {
    /// native / ngspice − 1.
    pub fn error(&self) -> Option<f64> {
        self.native.map(|n| n / self.ngspice - 1.0)
    }
}

/// A state of [`super::sleep::with_sleep`] (SLEEP held at 0) followed by one more step with
/// SLEEP at 1.
pub fn put_to_sleep(state: &CellState) -> Result<CellState> {
    let k = state.inputs.iter().position(|(p, _)| p == SLEEP_PIN).with_context(|| format!("state {} has no {SLEEP_PIN} input", state.label()))?;
    let mut s = asleep_state(state);
    let mut last = s.sequence.last().context("a state without sequence")?.clone();
    last[k] = true;
    s.sequence.push(last);
    Ok(s)
}

/// Settles one state in sleep mode: its VDD current and the time it settled.
fn settle_asleep(job: &LeakageJob, prep: &Prepared, state: &CellState) -> Result<(f64, f64)> {
    let asleep = put_to_sleep(state)?;
    let what = || format!("{}, state {}: own solver, asleep", job.describe(), asleep.label());
    let circuit = Circuit::of(job.cell, &asleep, job.vdd, &prep.names, &prep.caps).with_context(what)?;
    let run = settle(&circuit, &prep.models).with_context(what)?;
    let end = run.last();
    let rail = |name: &str| circuit.free.iter().position(|f| f == name).map(|i| end.v[i]).with_context(|| format!("{}: no net {name}", what()));
    let mid = (rail(VIRTUAL_VDD)? + rail(VIRTUAL_VSS)?) / 2.0;
    for (pin, node, want) in &circuit.outputs {
        let v = end.v[*node];
        if (v > mid) != *want {
            bail!("{}: output {pin} at {v:.3} V is on the wrong side of the virtual rails' midpoint {mid:.3} V", what());
        }
    }
    let i_vdd = end.i_fixed[VDD];
    if i_vdd.is_nan() || i_vdd <= 0.0 {
        bail!("{}: VDD current {i_vdd:e} A is not positive", what());
    }
    Ok((i_vdd, run.settle_time))
}

fn record(label: String, mode: Mode, ngspice: f64, r: Result<(f64, f64)>) -> NativeState {
    match r {
        Ok((i, t)) => NativeState { label, mode, ngspice, native: Some(i), settle_time: Some(t), failure: None },
        Err(e) => NativeState { label, mode, ngspice, native: None, settle_time: None, failure: Some(format!("{e:#}").replace('\n', " / ")) },
    }
}

/// The own solver on the job's cell in the states `states` (as run in active mode, in the
/// order of `active`, ngspice's results for them); with `sleep` (the sleepy keeper: ngspice's
/// sleep currents per state, same order), also asleep. A table that cannot be loaded is an
/// error; a state that does not settle is recorded as failed.
pub fn compare(cache: &Cache, job: &LeakageJob, states: &[CellState], active: &[StateLeakage], sleep: Option<&[f64]>) -> Result<Vec<NativeState>> {
    let prep = prepare(cache, job)?;
    if states.len() != active.len() || sleep.is_some_and(|s| s.len() != states.len()) {
        bail!("{}: {} states, {} ngspice results", job.describe(), states.len(), active.len());
    }
    let mut out: Vec<NativeState> = states
        .par_iter()
        .zip(active)
        .map(|(s, ng)| {
            let r = settle_state(job, &prep, s).map(|r| (r.leakage.i_vdd, r.run.settle_time));
            record(ng.label.clone(), Mode::Active, ng.i_vdd, r)
        })
        .collect();
    if let Some(sleep) = sleep {
        let asleep: Vec<NativeState> = states
            .par_iter()
            .zip(sleep)
            .map(|(s, &ng)| record(asleep_state(s).label(), Mode::Sleep, ng, settle_asleep(job, &prep, s)))
            .collect();
        out.extend(asleep);
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::variant::sleep::with_sleep;

    #[test]
    fn sleep_follows_the_set_up_sequence() {
        let s = CellState {
            inputs: vec![("D".into(), true)],
            outputs: vec![("Q".into(), true)],
            stored: true,
            forced: false,
            sequence: vec![vec![false], vec![true]],
        };
        let w = put_to_sleep(&with_sleep(std::slice::from_ref(&s), false)[0]).unwrap();
        assert_eq!(w.sequence, vec![vec![false, false], vec![true, false], vec![true, true]]);
        assert_eq!(w.label(), "D=1 SLEEP=1 Q=1");
        assert!(put_to_sleep(&s).is_err(), "no SLEEP input");
        let r = record("x".into(), Mode::Active, 2e-12, Ok((2.2e-12, 1e-6)));
        assert!((r.error().unwrap() - 0.1).abs() < 1e-12);
    }
}
