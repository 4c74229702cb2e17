//! The pass/fail boundary of each table point by bisection, all points of a table (and several
//! offsets per point) in each ngspice run.

use anyhow::{bail, Result};
use rayon::prelude::*;

use super::deck::{Bench, Outcome, Trial, PUSH_OUT, SETTLE};
use super::trial::{Kind, Probe};

/// Relaxed separation of the two events: this plus half of both full ramps.
const RELAXED: f64 = 100e-12;
/// Trials per point and step: the interval shrinks by TRIALS + 1 per step.
const TRIALS: usize = 3;
/// The bisection stops when the pass and fail ends are this close (s).
pub const RESOLUTION: f64 = 0.5e-12;
const MAX_STEPS: usize = 24;

/// One table point: the transitions of events A and B (s).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Slews {
    pub a: f64,
    pub b: f64,
}

/// The boundary of one point.
#[derive(Clone, Copy, Debug, PartialEq, serde::Serialize)]
pub struct Boundary {
    /// The closest separation x (B at A + x) that passed, s.
    pub x: f64,
    /// The constraint it gives (setup: -x; hold, removal, pulse width: x), s.
    pub constraint: f64,
    /// The pulse passed at the narrowest pulse whose edges complete their transition.
    pub at_floor: bool,
}

/// The boundary of every point of `probe` (`label` names the table in messages and decks).
/// Points run in groups of the same longest transition, one deck per group and step: a deck
/// runs as long as its slowest trial needs.
pub fn boundaries(bench: &Bench, probe: &Probe, points: &[Slews], label: &str) -> Result<Vec<Boundary>> {
    let longest = |p: &Slews| p.a.max(p.b);
    let mut keys: Vec<f64> = points.iter().map(longest).collect();
    keys.sort_by(f64::total_cmp);
    keys.dedup();
    let groups: Vec<Vec<usize>> = keys.iter().map(|k| (0..points.len()).filter(|&i| longest(&points[i]) == *k).collect()).collect();
    let found: Vec<Vec<Boundary>> = groups
        .par_iter()
        .map(|g| {
            let pts: Vec<Slews> = g.iter().map(|&i| points[i]).collect();
            group_boundaries(bench, probe, &pts, &format!("{label} transitions up to {:.4e} s", longest(&pts[0])))
        })
        .collect::<Result<_>>()?;
    let mut out = vec![None; points.len()];
    for (g, f) in groups.iter().zip(found) {
        for (&i, b) in g.iter().zip(f) {
            out[i] = Some(b);
        }
    }
    Ok(out.into_iter().map(|b| b.expect("every point is in a group")).collect())
}

fn group_boundaries(bench: &Bench, probe: &Probe, points: &[Slews], label: &str) -> Result<Vec<Boundary>> {
    let th = &bench.th;
    let relaxed: Vec<f64> = points
        .iter()
        .map(|p| {
            let r = RELAXED + 0.5 * (th.full_ramp(p.a) + th.full_ramp(p.b));
            if probe.kind.b_first() {
                -r
            } else {
                r
            }
        })
        .collect();
    let tight: Vec<f64> = points
        .iter()
        .zip(&relaxed)
        .map(|(p, r)| if probe.kind == Kind::MinPulseWidth { th.narrowest_pulse(p.a) } else { -r })
        .collect();
    let trial = |k: usize, x: f64, refs: Option<Vec<f64>>| Trial { x, slew_a: points[k].a, slew_b: points[k].b, refs };
    let ref_trials: Vec<Trial> = (0..points.len()).map(|k| trial(k, relaxed[k], None)).collect();
    let mut refs = Vec::new();
    for (k, o) in bench.run(probe, &ref_trials, &format!("{label} relaxed"))?.into_iter().enumerate() {
        let Outcome::Relaxed { delays, settled } = o else { unreachable!("relaxed trials give delays") };
        if !settled {
            bail!("{label} at {:?} on {}: the relaxed trial does not end in the expected outputs", points[k], bench.describe());
        }
        if let Some(d) = delays.iter().find(|d| !(**d > 0.0 && PUSH_OUT * **d < SETTLE)) {
            bail!("{label} at {:?} on {}: relaxed delay {d:e} s is not within (0, {SETTLE:e}/{PUSH_OUT})", points[k], bench.describe());
        }
        refs.push(delays);
    }
    // (pass end, fail end) per point; the fail end is tried in the first step
    let mut ends: Vec<(f64, f64)> = relaxed.iter().copied().zip(tight.iter().copied()).collect();
    let mut at_floor = vec![false; points.len()];
    let mut first = true;
    for step in 0..MAX_STEPS {
        let open: Vec<usize> = (0..points.len()).filter(|&k| !at_floor[k] && (ends[k].0 - ends[k].1).abs() > RESOLUTION).collect();
        if open.is_empty() {
            return Ok((0..points.len())
                .map(|k| Boundary { x: ends[k].0, constraint: probe.kind.constraint(ends[k].0), at_floor: at_floor[k] })
                .collect());
        }
        let mut trials = Vec::new();
        let mut owner = Vec::new();
        for &k in &open {
            let (p, f) = ends[k];
            let xs = (1..=TRIALS).map(|j| p + (f - p) * j as f64 / (TRIALS + 1) as f64).chain(first.then_some(f));
            for x in xs {
                trials.push(trial(k, x, Some(refs[k].clone())));
                owner.push(k);
            }
        }
        let outcomes = bench.run(probe, &trials, &format!("{label} step {}", step + 1))?;
        for &k in &open {
            let mut tried: Vec<(f64, bool)> = trials
                .iter()
                .zip(&outcomes)
                .zip(&owner)
                .filter(|(_, &o)| o == k)
                .map(|((t, o), _)| (t.x, matches!(o, Outcome::Judged(true))))
                .collect();
            let (p, f) = ends[k];
            // from the pass end towards the fail end
            tried.sort_by(|a, b| (a.0 - p).abs().total_cmp(&(b.0 - p).abs()));
            if first {
                let (xf, passed) = *tried.last().unwrap();
                if passed {
                    if probe.kind == Kind::MinPulseWidth {
                        at_floor[k] = true;
                        ends[k] = (xf, xf);
                        continue;
                    }
                    bail!("{label} at {:?} on {}: passes even at x = {xf:e} s, beyond the search range", points[k], bench.describe());
                }
                tried.pop();
            }
            let mut new = (p, f);
            for (x, passed) in tried {
                if passed {
                    new.0 = x;
                } else {
                    new.1 = x;
                    break;
                }
            }
            ends[k] = new;
        }
        first = false;
    }
    bail!("{label} on {}: no boundary within {RESOLUTION:e} s after {MAX_STEPS} steps", bench.describe())
}
