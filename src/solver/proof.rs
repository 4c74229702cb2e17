//! Proof of the own solver against ngspice: every state of the selected cells, as full
//! transistor netlists in ngspice (`cell::leakage::state_leakage`: the switching sequence in a
//! transient, then the operating point seeded with its end: the fully settled state) and in
//! the own solver (same sequence, settled by its own criterion), at temperatures the solver's
//! device tables never saw ([`HELD_OUT`]; the tables are swept at `table::TABLE_TEMPS`).

use anyhow::Result;
use rayon::prelude::*;
use serde::Serialize;

use super::native::{prepare, settle_state};
use crate::cell::catalogue::CellInfo;
use crate::cell::leakage::{state_leakage, LeakageJob, SettledBy};
use crate::cell::states::Behaviour;
use crate::kit::{corner_vdd, Corner, Flavour, Kit};
use crate::spice::Cache;

pub use crate::stack::proof::HELD_OUT;

/// Worst error allowed in final leakage at held-out temperatures.
pub const BOUND: f64 = crate::spec::TRANSISTOR_WORST;

/// One state compared.
#[derive(Clone, Debug, Serialize)]
pub struct StateCase {
    pub cell: String,
    pub flavour: Flavour,
    pub corner: Corner,
    pub temp: f64,
    pub state: String,
    /// VDD current, A.
    pub own: f64,
    pub ngspice: f64,
    pub ngspice_by: SettledBy,
    /// Own solver: settle time after the last input event (1 % band), s.
    pub settle_time: f64,
}

impl StateCase {
    pub fn error(&self) -> f64 {
        self.own / self.ngspice - 1.0
    }
}

#[derive(Clone, Debug, Default, Serialize)]
pub struct ProofRun {
    pub cases: Vec<StateCase>,
    /// Jobs or states that failed on either side, with the reason.
    pub failures: Vec<String>,
}

impl ProofRun {
    /// States whose error is beyond [`BOUND`] (NaN counts as beyond).
    pub fn beyond_bound(&self) -> Vec<&StateCase> {
        self.cases.iter().filter(|c| crate::report::status::beyond(c.error(), BOUND)).collect()
    }

    /// Exit status of `jleak prove-solver`, as `jleak validate` has it: 3 when a job or state
    /// failed (ngspice or the own solver), 2 when a state is beyond the bound, else 0.
    pub fn exit_code(&self) -> i32 {
        crate::report::status::exit_status(!self.failures.is_empty(), !self.beyond_bound().is_empty())
    }
}

/// Compares every state of one cell at one corner and temperature.
pub fn compare_job(cache: &Cache, job: &LeakageJob) -> ProofRun {
    let mut run = ProofRun::default();
    let ng = match state_leakage(cache, job) {
        Ok(v) => v,
        Err(e) => {
            run.failures.push(format!("{}: ngspice: {}", job.describe(), first_line(&e)));
            return run;
        }
    };
    let states = match Behaviour::of(job.cell).and_then(|b| b.states()) {
        Ok(s) => s,
        Err(e) => {
            run.failures.push(format!("{}: states: {e:#}", job.describe()));
            return run;
        }
    };
    let prep = match prepare(cache, job) {
        Ok(p) => p,
        Err(e) => {
            run.failures.push(format!("{}: own solver tables: {}", job.describe(), first_line(&e)));
            return run;
        }
    };
    let own: Vec<_> = states.par_iter().map(|s| settle_state(job, &prep, s)).collect();
    for (state, own) in states.iter().zip(own) {
        let Some(n) = ng.iter().find(|n| n.label == state.label()) else {
            run.failures.push(format!("{}, state {}: no ngspice result", job.describe(), state.label()));
            continue;
        };
        match own {
            Ok(o) => run.cases.push(StateCase {
                cell: job.cell.name.clone(),
                flavour: job.cell.flavour,
                corner: job.corner,
                temp: job.temp,
                state: state.label(),
                own: o.leakage.i_vdd,
                ngspice: n.i_vdd,
                ngspice_by: n.settled_by,
                settle_time: o.run.settle_time,
            }),
            Err(e) => run.failures.push(first_line(&e)),
        }
    }
    run
}

fn first_line(e: &anyhow::Error) -> String {
    format!("{e:#}").lines().next().unwrap_or("").chars().take(400).collect()
}

/// Every cell × corner × temperature, jobs in parallel.
pub fn prove(kit: &Kit, cache: &Cache, cells: &[CellInfo], corners: &[Corner], temps: &[f64]) -> Result<ProofRun> {
    let mut jobs = Vec::new();
    for c in cells {
        for &corner in corners {
            let vdd = corner_vdd(kit, corner)?;
            for &temp in temps {
                jobs.push(LeakageJob { kit, cell: c, corner, vdd, temp });
            }
        }
    }
    let runs: Vec<ProofRun> = jobs.par_iter().map(|j| compare_job(cache, j)).collect();
    let mut all = ProofRun::default();
    for r in runs {
        all.cases.extend(r.cases);
        all.failures.extend(r.failures);
    }
    Ok(all)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(own: f64, ngspice: f64) -> StateCase {
        StateCase {
            cell: "DFFHQNx1_ASAP7_75t_R".into(),
            flavour: Flavour::R,
            corner: Corner::SS,
            temp: HELD_OUT[1],
            state: "CLK=0 D=0 QN=1".into(),
            own,
            ngspice,
            ngspice_by: SettledBy::OperatingPoint,
            settle_time: 1e-9,
        }
    }

    #[test]
    fn exit_code_names_failures_and_states_beyond_the_bound() {
        let run = |cases, failures: &[&str]| ProofRun { cases, failures: failures.iter().map(|f| f.to_string()).collect() };
        assert_eq!(run(vec![case(1.04e-9, 1e-9), case(0.96e-9, 1e-9)], &[]).exit_code(), 0);
        assert_eq!(run(vec![case(1.04e-9, 1e-9), case(1.06e-9, 1e-9)], &[]).exit_code(), 2);
        assert_eq!(run(vec![case(f64::NAN, 1e-9)], &[]).exit_code(), 2);
        assert_eq!(run(vec![case(1.5e-9, 1e-9)], &["DFFHQNx1 SS 125 C: ngspice: no operating point"]).exit_code(), 3);
    }
}
