//! Settling waveforms of one state: the own solver's run and an ngspice transient of the same
//! cell, power-up and switching sequence (`cell::leakage::tran_deck`, written from t = 0),
//! as (time after the last input event, value) series for the report's plots.

use anyhow::{Context, Result};

use super::native::{prepare, settle_state};
use crate::cell::leakage::{tran_deck, Frame, Hold, LeakageJob, Start};
use crate::cell::states::Behaviour;
use crate::spice::{Cache, WrTable};

/// Hold of the ngspice transient for the plots, s.
pub const NGSPICE_HOLD: f64 = 100e-6;

pub struct Waveforms {
    /// The internal node that settles last in the own run (beyond 1 mV of its final value).
    pub node: String,
    pub own_current: Vec<(f64, f64)>,
    pub own_node: Vec<(f64, f64)>,
    pub ngspice_current: Vec<(f64, f64)>,
    pub ngspice_node: Vec<(f64, f64)>,
}

pub fn waveforms(cache: &Cache, job: &LeakageJob, label: &str) -> Result<Waveforms> {
    let states = Behaviour::of(job.cell)?.states()?;
    let s = states.iter().position(|s| s.matches_label(label)).with_context(|| format!("{}: no state {label}", job.describe()))?;
    let prep = prepare(cache, job)?;
    let own = settle_state(job, &prep, &states[s])?;
    let (c, run) = (&own.circuit, &own.run);
    let last = c.last_event;
    let outputs: Vec<usize> = c.outputs.iter().map(|o| o.1).collect();
    let fin = &run.last().v;
    let settle_of = |i: usize| run.points.iter().rev().find(|p| (p.v[i] - fin[i]).abs() > 1e-3).map_or(0.0, |p| p.t);
    let node = (0..c.free.len()).filter(|i| !outputs.contains(i)).max_by(|a, b| settle_of(*a).total_cmp(&settle_of(*b))).context("no internal node")?;
    let after = |t: f64| t - last;
    let own_current = run.points.iter().filter(|p| p.t > last).map(|p| (after(p.t), p.i_fixed[0])).collect();
    let own_node = run.points.iter().filter(|p| p.t > last).map(|p| (after(p.t), p.v[node])).collect();

    let deck = tran_deck(job, &states, &[s], "method=gear", (Start::PowerUp, Frame::Plain), Hold { length: NGSPICE_HOLD, sample: false, whole: true, probe: false })?;
    let out = cache.run(&deck)?;
    let t = WrTable::parse(out.file("tran_end.txt")?).with_context(|| deck.describe())?;
    let (ci, cv) = (t.col(&format!("i(VDD{s})"))?, t.col(&format!("v(x{s}.{})", c.free[node]))?);
    let ng = |col: usize| t.rows.iter().filter(|r| r[0] > last).map(|r| (after(r[0]), r[col])).collect();
    Ok(Waveforms { node: c.free[node].clone(), own_current, own_node, ngspice_current: ng(ci), ngspice_node: ng(cv) })
}
