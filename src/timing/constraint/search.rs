//! The pass/fail boundary of each table point, by one of two methods:
//! - [`Method::Bisection`], the first one: all points of a table with the same longest
//!   transition in one ngspice run per step, each interval cut in four per step from the whole
//!   search range, every trial playing the start state's switching sequence;
//! - [`Method::Bracketed`] (src/timing/constraint/bracket.rs): each point's search starts from a
//!   bracket predicted from its measured neighbours and closes it where the trials' measured
//!   margins put the boundary, every trial starting from the settled start state.
//!
//! Both use the same trials, pass criterion and search range, and report the passing end of
//! the last interval: the bisection's at most [`RESOLUTION`] wide, the bracketing search's at
//! most half that.

use anyhow::{bail, Result};
use rayon::prelude::*;

use super::deck::{Bench, Outcome, Start, Trial, PUSH_OUT, SETTLE};
use super::trial::{Kind, Probe};

/// Relaxed separation of the two events: this plus half of both full ramps.
pub(crate) const RELAXED: f64 = 100e-12;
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

/// A point to measure: its transitions and, for a table's own points, its place in the table
/// (index_1 point, index_2 point), which tells the bracketing search its neighbours.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Point {
    pub at: Option<(usize, usize)>,
    pub slews: Slews,
}

/// How the boundaries are searched.
#[derive(Clone, Copy, Debug, PartialEq, Eq, serde::Serialize, clap::ValueEnum)]
pub enum Method {
    Bisection,
    Bracketed,
}

impl Method {
    /// The method the characteriser uses.
    pub const DEFAULT: Method = Method::Bracketed;

    pub fn name(self) -> &'static str {
        match self {
            Method::Bisection => "bisection",
            Method::Bracketed => "bracketed",
        }
    }
}

/// The relaxed separation of a point (B at A + x: negative where B comes first) and the tight
/// end of its search range (the reverse order, or the narrowest pulse).
pub(crate) fn range(bench: &Bench, kind: Kind, p: &Slews) -> (f64, f64) {
    let th = &bench.th;
    let r = RELAXED + 0.5 * (th.full_ramp(p.a) + th.full_ramp(p.b));
    let relaxed = if kind.b_first() { -r } else { r };
    let tight = if kind == Kind::MinPulseWidth { th.narrowest_pulse(p.a) } else { -relaxed };
    (relaxed, tight)
}

/// The delays of a relaxed trial's outcome, checked: the outputs end as expected and every
/// delay is positive and short enough for the pass/fail trials' windows.
pub(crate) fn relaxed_delays(bench: &Bench, o: Outcome, label: &str, p: &Slews) -> Result<Vec<f64>> {
    let Outcome::Relaxed { delays, settled } = o else { bail!("{label}: a relaxed trial gave {o:?}") };
    if !settled {
        bail!("{label} at {p:?} on {}: the relaxed trial does not end in the expected outputs", bench.describe());
    }
    if let Some(d) = delays.iter().find(|d| !(**d > 0.0 && PUSH_OUT * **d < SETTLE)) {
        bail!("{label} at {p:?} on {}: relaxed delay {d:e} s is not within (0, {SETTLE:e}/{PUSH_OUT})", bench.describe());
    }
    Ok(delays)
}

/// The boundary of every point with `method` (`label` names the table in messages and decks).
pub fn boundaries(bench: &Bench, probe: &Probe, points: &[Point], label: &str, method: Method) -> Result<Vec<Boundary>> {
    match method {
        Method::Bisection => bisection(bench, probe, &points.iter().map(|p| p.slews).collect::<Vec<_>>(), label),
        Method::Bracketed => super::bracket::boundaries(bench, probe, points, label),
    }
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

/// The boundary of every point of `probe` by bisection. Points run in groups of the same
/// longest transition, one deck per group and step: a deck runs as long as its slowest trial
/// needs.
fn bisection(bench: &Bench, probe: &Probe, points: &[Slews], label: &str) -> Result<Vec<Boundary>> {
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
    let (relaxed, tight): (Vec<f64>, Vec<f64>) = points.iter().map(|p| range(bench, probe.kind, p)).unzip();
    let trial = |k: usize, x: f64, refs: Option<Vec<f64>>| Trial { x, slew_a: points[k].a, slew_b: points[k].b, refs };
    let ref_trials: Vec<Trial> = (0..points.len()).map(|k| trial(k, relaxed[k], None)).collect();
    let mut refs = Vec::new();
    for (k, o) in bench.run(probe, &ref_trials, &format!("{label} relaxed"), Start::Sequence)?.into_iter().enumerate() {
        refs.push(relaxed_delays(bench, o, label, &points[k])?);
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
        let outcomes = bench.run(probe, &trials, &format!("{label} step {}", step + 1), Start::Sequence)?;
        for &k in &open {
            let mut tried: Vec<(f64, bool)> = trials
                .iter()
                .zip(&outcomes)
                .zip(&owner)
                .filter(|(_, &o)| o == k)
                .map(|((t, o), _)| (t.x, o.passed()))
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
