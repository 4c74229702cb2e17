//! State leakage of a whole cell from the own solver: the drop-in counterpart of
//! `cell::leakage::state_leakage` (same job, same [`StateLeakage`] per state).

use anyhow::{bail, Context, Result};
use rayon::prelude::*;

use super::circuit::{Circuit, VDD, VSS};
use super::device::DeviceModel;
use super::table::{fin_caps, shared_tables, Family, FinCaps};
use super::transient::{settle, Run};
use crate::cell::leakage::{LeakageJob, SettledBy, StateLeakage};
use crate::cell::states::{Behaviour, CellState};
use crate::spice::Cache;

/// Everything a job's states share: the models of the cell's devices at the job's temperature
/// (one per model name, of whatever families the cell mixes), and their caps per fin.
pub struct Prepared {
    /// Model names, lower case, sorted; `models` and `caps` in the same order.
    pub names: Vec<String>,
    pub models: Vec<DeviceModel>,
    pub caps: Vec<FinCaps>,
}

/// Loads the tables of every family the job's cell uses (a sleepy-keeper variant mixes the
/// cell's flavour with a higher-Vt one).
pub fn prepare(cache: &Cache, job: &LeakageJob) -> Result<Prepared> {
    let mut names: Vec<String> = job.cell.devices.iter().map(|d| d.model.to_ascii_lowercase()).collect();
    names.sort();
    names.dedup();
    let (mut models, mut caps) = (Vec::new(), Vec::new());
    for name in &names {
        let (mos, family) = Family::of_model(name).with_context(|| format!("cell {}", job.cell.name))?;
        let tables = shared_tables(job.kit, cache, family, job.corner, job.temp)?;
        models.push(DeviceModel::new(&tables, mos, job.temp)?);
        caps.push(fin_caps(job.kit, cache, family, job.corner, job.vdd)?[mos as usize]);
    }
    Ok(Prepared { names, models, caps })
}

/// A settled state: its leakage, the circuit and the run.
pub struct Settled {
    pub leakage: StateLeakage,
    pub circuit: Circuit,
    pub run: Run,
}

/// Logic level of a node voltage above VSS; `None` near mid-rail (as the ngspice settle check).
fn logic(v: f64, vdd: f64) -> Option<bool> {
    let x = v / vdd;
    (x > 0.7).then_some(true).or((x < 0.3).then_some(false))
}

/// Settles one state and checks its outputs.
pub fn settle_state(job: &LeakageJob, prep: &Prepared, state: &CellState) -> Result<Settled> {
    let what = || format!("{}, state {}: own solver", job.describe(), state.label());
    let circuit = Circuit::of(job.cell, state, job.vdd, &prep.names, &prep.caps).with_context(what)?;
    let run = settle(&circuit, &prep.models).with_context(what)?;
    let end = run.last();
    for (pin, node, want) in &circuit.outputs {
        let v = end.v[*node];
        if logic(v, job.vdd) != Some(*want) {
            bail!("{}: output {pin} settled at {v} V, expected {}", what(), u8::from(*want));
        }
    }
    let i_vdd = end.i_fixed[VDD];
    if i_vdd.is_nan() || i_vdd <= 0.0 {
        bail!("{}: VDD current {i_vdd:e} A is not positive", what());
    }
    let leakage = StateLeakage {
        label: state.label(),
        when: state.when(),
        i_vdd,
        i_vss: -end.i_fixed[VSS],
        i_inputs: end.i_fixed[VSS + 1..].to_vec(),
        i_vdd_tran: i_vdd,
        power: i_vdd * job.vdd,
        settled_by: SettledBy::Native,
        components: None,
    };
    Ok(Settled { leakage, circuit, run })
}

/// Settled leakage of every reachable state of the job's cell, states in parallel.
pub fn native_state_leakage(cache: &Cache, job: &LeakageJob) -> Result<Vec<StateLeakage>> {
    let states = Behaviour::of(job.cell)?.states()?;
    let prep = prepare(cache, job)?;
    states.par_iter().map(|s| settle_state(job, &prep, s).map(|r| r.leakage)).collect()
}
