//! The bracketing search: each table point's pass/fail boundary found from its already
//! measured neighbours, one trial a step.
//!
//! The trials, their pass criterion (src/timing/constraint/deck.rs) and the search range (from
//! the relaxed separation to the reverse order, or to the narrowest pulse) are those of the
//! bisection, and so is what is reported, the passing end of the last interval; that interval
//! is closed to [`CLOSE`], half the bisection's resolution. What changes is where the trials
//! are put:
//! - **Order.** Points run in waves of equal index sum `i + j` (index_1 point `i`, index_2 point
//!   `j`), the points of a wave in parallel; the first point has no neighbour.
//! - **Prediction.** A point whose three neighbours `(i-1, j)`, `(i, j-1)`, `(i-1, j-1)` are
//!   measured is predicted as `x(i-1, j) + x(i, j-1) - x(i-1, j-1)` (the table is smooth);
//!   on an edge of the table, by the straight line through its two previous points on that
//!   edge, against the transition that changes; next to one measured point only, by its value.
//!   A pulse width whose previous point was at the narrowest pulse is predicted there. The
//!   prediction carries the slope of the margin (below) that its neighbours measured.
//! - **Margin.** Every judged trial gives a margin (V): how far its worst output check lies
//!   from the output threshold, on the passing side (> 0) or not. Near the boundary it moves
//!   almost linearly with the offset; past it an output soon stops switching at all and the
//!   margin sits at a rail ([`SATURATED`]); some boundaries are a cliff, the margin jumping from
//!   a passing value straight to the rail.
//! - **Steps.** With a prediction and a slope, the first trial lies [`LEAN`] on the passing side
//!   of the prediction; with a prediction alone, one trial either side of it; without one, at
//!   the middle of the range. Then, where the margins place the boundary (between unsaturated
//!   ends of the interval close together, on the line through the two unsaturated passing
//!   trials nearest it, or from one unsaturated end and the neighbours' slope), one trial
//!   [`STRADDLE`] past it where a failure there closes the interval, else as far before it.
//!   Where nothing places it, or a placed step did not halve the interval (a cliff, a
//!   plateau), the search widens beyond a missed prediction (twice as far each time) or halves
//!   the interval. An interval of at most twice [`CLOSE`] is closed by one trial.
//! - **Start.** Every trial starts from the state the start state's switching sequence left
//!   (src/timing/constraint/settle.rs) where the cell allows it, else plays the sequence.

use anyhow::{bail, Result};
use rayon::prelude::*;

use super::deck::{Bench, Outcome, Start, Trial};
use super::search::{range, relaxed_delays, Boundary, Point, Slews, RESOLUTION};
use super::settle::settle;
use super::trial::{Kind, Probe};

/// The bracketing search closes its intervals to half the bisection's resolution. Both report
/// the passing end of their last interval, so two values of one boundary lie apart by up to
/// the wider of the two intervals, and two evaluations of one boundary in different decks
/// differ by a few hundredths of a picosecond: at the bisection's own resolution two of the 434
/// values of DFFHQNx1 and DHLx1 at R SS 150 C lay 0.502 and 0.532 ps from the bisection's.
pub const CLOSE: f64 = 0.5 * RESOLUTION;
/// Half-width of a predicted bracket (s), at least.
pub const HALF_WIDTH: f64 = 2e-12;
/// Where a line prediction steps by more than this share of its increment, its half-width grows.
const LINE_SHARE: f64 = 0.25;
/// A trial placed by the margins lies this far past (or before) where they put the boundary.
pub const STRADDLE: f64 = 0.5 * CLOSE;
/// A margin beyond this share of the output's swing from the threshold to its nearer rail is
/// saturated: the output sits at a rail and says nothing of where the boundary is.
pub const SATURATED: f64 = 0.8;
/// Steps per point at most.
const MAX_STEPS: usize = 24;
/// Offsets closer than this are the same (s): an offset written to a deck and read back.
const SAME: f64 = 1e-16;
/// Margins further than this from the boundary (s) do not place it: near the boundary the
/// margin moves almost linearly with the offset, further away it bends.
pub const LOCAL: f64 = 3e-12;
/// With the neighbours' slope, the first trial lies this far on the passing side of the
/// prediction (s), where the margin is unsaturated (beyond the boundary an output soon stops
/// switching at all, and its margin then saturates).
pub const LEAN: f64 = 0.5 * CLOSE;
/// A line of margins flatter than this share of the neighbours' slope lies on a plateau.
const FLAT: f64 = 0.25;

/// A trial as a bracket end: (u, margin).
type End = (f64, f64);

/// Where a point's search starts.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Prediction {
    /// The boundary near `x` (s), within about `half` (s); `slope`: how the margin changes
    /// there towards the tight end (V/s, negative), as the neighbours measured it.
    Near { x: f64, half: f64, slope: Option<f64> },
    /// A pulse width at the narrowest pulse.
    Floor,
}

/// What the search does next.
#[derive(Clone, Debug, PartialEq)]
pub enum Next {
    /// Try these offsets (s), in one deck.
    Try(Vec<f64>),
    Done(Boundary),
}

/// The search of one point, as offsets tried and their outcomes. Positions are measured from
/// the relaxed separation towards the tight end (`u`, s): trials pass below the boundary and
/// fail above it.
#[derive(Clone, Debug)]
pub struct Bracket {
    kind: Kind,
    relaxed: f64,
    /// +1 where the tight end lies at a larger offset than the relaxed one, else -1.
    dir: f64,
    /// `u` of the tight end.
    span: f64,
    prediction: Option<Prediction>,
    /// A margin of at most this size (V) is not saturated.
    unsaturated: f64,
    /// (u, passed, margin) of every judged trial.
    tried: Vec<(f64, bool, f64)>,
    /// The interval's width after each step (the first: before any).
    widths: Vec<f64>,
    /// Whether each step's offsets were placed by the margins.
    estimated: Vec<bool>,
    /// Whether the offsets [`Bracket::step`] gave last were placed by the margins.
    placing: bool,
}

impl Bracket {
    /// A search between `relaxed` and `tight` (offsets, s); `swing` is the output's least swing
    /// from its threshold to a rail (V).
    pub fn new(kind: Kind, relaxed: f64, tight: f64, prediction: Option<Prediction>, swing: f64) -> Bracket {
        let dir = if tight >= relaxed { 1.0 } else { -1.0 };
        Bracket { kind, relaxed, dir, span: (tight - relaxed).abs(), prediction, unsaturated: SATURATED * swing, tried: Vec::new(), widths: vec![(tight - relaxed).abs()], estimated: Vec::new(), placing: false }
    }

    fn x(&self, u: f64) -> f64 {
        self.relaxed + self.dir * u
    }

    fn u(&self, x: f64) -> f64 {
        (x - self.relaxed) * self.dir
    }

    /// Records the outcomes of the offsets of the last [`Next::Try`].
    pub fn record(&mut self, xs: &[f64], outcomes: &[Outcome]) -> Result<()> {
        if xs.len() != outcomes.len() {
            bail!("{} offsets, {} outcomes", xs.len(), outcomes.len());
        }
        for (x, o) in xs.iter().zip(outcomes) {
            let Outcome::Judged { passed, margin } = o else { bail!("a pass/fail trial gave {o:?}") };
            self.tried.push((self.u(*x), *passed, *margin));
        }
        self.widths.push(self.width());
        self.estimated.push(std::mem::take(&mut self.placing));
        Ok(())
    }

    /// The width of the interval known to hold the boundary: from the passing end to the
    /// failing end, or to the tight end while no trial failed.
    fn width(&self) -> f64 {
        let (pass, fail) = self.ends();
        fail.map_or(self.span, |f| f.0) - pass.map_or(0.0, |p| p.0)
    }

    /// Whether the last step was placed by the margins and did not halve the interval (a
    /// margin that bends, or sits on a plateau, puts its estimates on one side again and again).
    fn stalled(&self) -> bool {
        let n = self.widths.len();
        n >= 2 && self.estimated.last() == Some(&true) && self.widths[n - 1] > 0.5 * self.widths[n - 2]
    }

    /// The largest passing trial below the least failing one (`None`: the relaxed end, which
    /// passes by its definition), and the least failing trial.
    fn ends(&self) -> (Option<End>, Option<End>) {
        let fail = self.tried.iter().filter(|t| !t.1).map(|t| (t.0, t.2)).min_by(|a, b| a.0.total_cmp(&b.0));
        let below = |u: f64| fail.is_none_or(|f| u < f.0);
        let pass = self.tried.iter().filter(|t| t.1 && below(t.0)).map(|t| (t.0, t.2)).max_by(|a, b| a.0.total_cmp(&b.0));
        (pass, fail)
    }

    fn trusted(&self, m: f64) -> bool {
        m.is_finite() && m.abs() <= self.unsaturated
    }

    fn done(&self, u: f64, at_floor: bool) -> Next {
        let x = self.x(u);
        Next::Done(Boundary { x, constraint: self.kind.constraint(x), at_floor })
    }

    fn prior_slope(&self) -> Option<f64> {
        match self.prediction {
            Some(Prediction::Near { slope, .. }) => slope.filter(|s| *s < 0.0 && s.is_finite()),
            _ => None,
        }
    }

    /// The next offsets to try, or the boundary.
    pub fn step(&mut self) -> Result<Next> {
        let (pass, fail) = self.ends();
        let p = pass.map_or(0.0, |p| p.0);
        if pass.is_some_and(|p| p.0 >= self.span - SAME) {
            if self.kind == Kind::MinPulseWidth {
                return Ok(self.done(self.span, true));
            }
            bail!("passes even at x = {:e} s, beyond the search range", self.x(self.span));
        }
        let hi = fail.map_or(self.span, |f| f.0);
        if fail.is_some() && hi - p <= CLOSE + SAME {
            return Ok(self.done(p, false));
        }
        let estimate = self.estimate(pass, fail);
        self.placing = estimate.is_some() && !self.stalled();
        let us = match estimate {
            Some(r) if fail.is_some() && hi - p <= 2.0 * CLOSE => {
                // one trial leaves both sides within the resolution
                vec![r.clamp(hi - CLOSE, p + CLOSE).clamp(p + 0.1 * (hi - p), hi - 0.1 * (hi - p))]
            }
            Some(r) if !self.stalled() => {
                // just past the estimate where a failure there closes the interval, else just
                // before it, inside the bracket
                let gap = (0.05 * (hi - p)).min(0.2 * CLOSE);
                let (lo, top) = (p + gap, if fail.is_some() { hi - gap } else { self.span });
                let u = if r + STRADDLE - p <= CLOSE { r + STRADDLE } else { r - STRADDLE };
                vec![u.clamp(lo, top)]
            }
            // the estimates have stopped closing the bracket, or nothing places the boundary
            _ => self.explore(p, pass.is_some(), fail.map(|f| f.0)),
        };
        Ok(Next::Try(us.into_iter().map(|u| self.x(u)).collect()))
    }

    /// Where the margins put the boundary (u): between bracket ends that are both unsaturated
    /// and close; else on the line through the two unsaturated passing trials nearest the
    /// boundary; else from one unsaturated end and the neighbours' slope; else on the line
    /// through two unsaturated failing trials.
    fn estimate(&self, pass: Option<End>, fail: Option<End>) -> Option<f64> {
        if let (Some((p, mp)), Some((f, mf))) = (pass, fail) {
            if self.trusted(mp) && self.trusted(mf) && mp > 0.0 && mf <= 0.0 && f - p <= LOCAL {
                return Some(p + (f - p) * mp / (mp - mf));
            }
        }
        if let Some(r) = pass.and_then(|(p, _)| self.line(true, p)) {
            return Some(r);
        }
        if let Some(s) = self.prior_slope() {
            // not from a margin on the passing side's plateau, which says nothing of the distance
            let flat = pass.and_then(|(p, _)| self.slope_of(true, p)).is_some_and(|l| l > FLAT * s);
            if let Some((p, mp)) = pass.filter(|(_, m)| self.trusted(*m) && *m > 0.0 && !flat) {
                return Some(p - mp / s);
            }
            if let Some((f, mf)) = fail.filter(|(_, m)| self.trusted(*m)) {
                return Some(f - mf / s);
            }
        }
        fail.and_then(|(f, _)| self.line(false, f))
    }

    /// Where the line through the two unsaturated trials of one side (`passing`) nearest the
    /// boundary, both within [`LOCAL`] of `near`, crosses zero margin, if it falls towards the
    /// tight end.
    fn line(&self, passing: bool, near: f64) -> Option<f64> {
        let (b, slope) = self.nearest_line(passing, near)?;
        let steep = self.prior_slope().is_none_or(|s| slope <= FLAT * s);
        (slope < 0.0 && steep).then(|| b.0 - b.1 / slope)
    }

    /// The slope of that line (V/s along u).
    fn slope_of(&self, passing: bool, near: f64) -> Option<f64> {
        self.nearest_line(passing, near).map(|l| l.1)
    }

    /// The trial of that line nearest the boundary, and the line's slope.
    fn nearest_line(&self, passing: bool, near: f64) -> Option<((f64, f64), f64)> {
        let mut side: Vec<(f64, f64)> =
            self.tried.iter().filter(|t| t.1 == passing && self.trusted(t.2) && (t.0 - near).abs() <= LOCAL).map(|t| (t.0, t.2)).collect();
        side.sort_by(|a, b| a.0.total_cmp(&b.0));
        side.dedup_by(|a, b| (a.0 - b.0).abs() < SAME);
        let (a, b) = if passing { (side.get(side.len().checked_sub(2)?)?, side.last()?) } else { (side.first()?, side.get(1)?) };
        Some((*b, (b.1 - a.1) / (b.0 - a.0)))
    }

    /// Where to look when no margin places the boundary: the prediction (a single trial just on
    /// its passing side where the neighbours' slope will place the boundary from its margin,
    /// else its bracket), or the bisection's first step; then away from the trials so far,
    /// twice as far each time, or the interval cut in four.
    fn explore(&self, p: f64, passed: bool, fail: Option<f64>) -> Vec<f64> {
        let span = self.span;
        let mut us: Vec<f64> = if self.tried.is_empty() {
            match self.prediction {
                Some(Prediction::Floor) => vec![span],
                Some(Prediction::Near { x, half, slope }) => {
                    let c = self.u(x);
                    if slope.is_some() && self.prior_slope().is_some() {
                        vec![(c - LEAN).min(span)]
                    } else {
                        vec![c - half, (c + half).min(span)]
                    }
                }
                None => vec![0.5 * span],
            }
        } else {
            // beyond a prediction, a step of twice the half-width, doubled with every trial on
            // that side; without one, halving
            let step = |passing: bool| match self.prediction {
                Some(_) => 2.0 * HALF_WIDTH * 2f64.powi(self.tried.iter().filter(|t| t.1 == passing).count() as i32 - 1),
                None => f64::INFINITY,
            };
            match fail {
                // every trial passed, without a margin that places the boundary: the tight end
                // once within the resolution of it
                None if span - p <= CLOSE + SAME => vec![span],
                None if step(true) < 0.5 * (span - p) => vec![p + step(true)],
                None => vec![0.5 * (p + span)],
                // every trial failed
                Some(f) if !passed && step(false) < 0.5 * f => vec![f - step(false)],
                // halved, a trial for each halving
                Some(f) => vec![0.5 * (p + f)],
            }
        };
        us.retain(|u| *u > 0.0 && *u <= span);
        us.sort_by(f64::total_cmp);
        us.dedup_by(|a, b| (*a - *b).abs() < SAME);
        if us.is_empty() {
            us.push(span);
        }
        us
    }

    /// The margin's slope at the boundary (V/s along u, negative) as this search measured it:
    /// the line through its two unsaturated passing trials nearest the boundary, else through
    /// its unsaturated bracket ends.
    pub fn slope(&self) -> Option<f64> {
        let (pass, fail) = self.ends();
        let (p, _) = pass?;
        let mut side: Vec<(f64, f64)> = self.tried.iter().filter(|t| t.1 && self.trusted(t.2) && p - t.0 <= LOCAL && t.0 <= p).map(|t| (t.0, t.2)).collect();
        side.sort_by(|a, b| a.0.total_cmp(&b.0));
        side.dedup_by(|a, b| (a.0 - b.0).abs() < SAME);
        let line = |a: (f64, f64), b: (f64, f64)| Some((b.1 - a.1) / (b.0 - a.0)).filter(|s| *s < 0.0 && s.is_finite());
        if side.len() >= 2 {
            if let Some(s) = line(side[side.len() - 2], side[side.len() - 1]) {
                return Some(s);
            }
        }
        let (f, mf) = fail?;
        let mp = pass?.1;
        (self.trusted(mp) && self.trusted(mf) && f - p <= LOCAL).then(|| line((p, mp), (f, mf))).flatten()
    }
}

/// A measured point: its boundary and the margin's slope there (see [`Bracket::slope`]).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Found {
    pub boundary: Boundary,
    pub slope: Option<f64>,
}

/// The prediction of point `k` from the points measured so far (`found`, by index). Its slope
/// is the mean of the slopes of the points it is predicted from.
pub fn predict(points: &[Point], found: &[Option<Found>], k: usize) -> Option<Prediction> {
    let (i, j) = points[k].at?;
    let at = |i: usize, j: usize| -> Option<(Slews, Found)> {
        points.iter().zip(found).find(|(p, _)| p.at == Some((i, j))).and_then(|(p, b)| b.map(|b| (p.slews, b)))
    };
    let near = |x: f64, half: f64, from: &[Found]| {
        let slopes: Vec<f64> = from.iter().filter_map(|f| f.slope).collect();
        let slope = (!slopes.is_empty()).then(|| slopes.iter().sum::<f64>() / slopes.len() as f64);
        Some(Prediction::Near { x, half: half.max(HALF_WIDTH), slope })
    };
    if i > 0 && j > 0 {
        if let (Some((_, a)), Some((_, b)), Some((_, c))) = (at(i - 1, j), at(i, j - 1), at(i - 1, j - 1)) {
            let (xa, xb, xc) = (a.boundary.x, b.boundary.x, c.boundary.x);
            if !(a.boundary.at_floor || b.boundary.at_floor || c.boundary.at_floor) {
                return near(xa + xb - xc, LINE_SHARE * ((xa - xc).abs() + (xb - xc).abs()), &[a, b, c]);
            }
        }
    }
    // along an edge: the line through the two previous points (index_2 first, then index_1)
    let lines = [(j >= 2).then(|| at(i, j - 1).zip(at(i, j - 2))).flatten(), (i >= 2).then(|| at(i - 1, j).zip(at(i - 2, j))).flatten()];
    let this = points[k].slews;
    for (n, line) in lines.iter().enumerate() {
        let Some((p1, p2)) = line else { continue };
        if p1.1.boundary.at_floor {
            return Some(Prediction::Floor);
        }
        // the transition that changes along the line: index_2 (A) along j, index_1 (B) along i
        let s = |x: &Slews| if n == 0 { x.a } else { x.b };
        let (s0, s1, s2) = (s(&this), s(&p1.0), s(&p2.0));
        if s1 == s2 {
            continue;
        }
        let step = (p1.1.boundary.x - p2.1.boundary.x) * (s0 - s1) / (s1 - s2);
        return near(p1.1.boundary.x + step, LINE_SHARE * step.abs(), &[p1.1, p2.1]);
    }
    let one = [(i > 0).then(|| at(i - 1, j)).flatten(), (j > 0).then(|| at(i, j - 1)).flatten(), (i > 0 && j > 0).then(|| at(i - 1, j - 1)).flatten()];
    let (_, b) = one.into_iter().flatten().next()?;
    if b.boundary.at_floor {
        return Some(Prediction::Floor);
    }
    near(b.boundary.x, 2.0 * HALF_WIDTH, &[b])
}

/// The boundary of every point (`label` names the table in messages and decks): waves of
/// equal index sum, each point predicted from the waves before it; points without a place in
/// a table come last, one wave each, without a prediction.
pub fn boundaries(bench: &Bench, probe: &Probe, points: &[Point], label: &str) -> Result<Vec<Boundary>> {
    let seed = settle(bench, probe, label)?;
    let start = match &seed {
        Ok(s) => Start::Settled(s),
        Err(why) => {
            eprintln!("{label} on {}: trials play the switching sequence ({why})", bench.describe());
            Start::Sequence
        }
    };
    let mut waves: Vec<(usize, Vec<usize>)> = Vec::new();
    for (k, p) in points.iter().enumerate() {
        let key = p.at.map_or(usize::MAX - k, |(i, j)| i + j);
        match waves.iter_mut().find(|w| w.0 == key) {
            Some(w) => w.1.push(k),
            None => waves.push((key, vec![k])),
        }
    }
    waves.sort_by_key(|w| w.0);
    let mut found: Vec<Option<Found>> = vec![None; points.len()];
    for (_, wave) in waves {
        let got: Vec<(usize, Found)> = wave
            .par_iter()
            .map(|&k| Ok((k, point(bench, probe, &points[k], predict(points, &found, k), label, start)?)))
            .collect::<Result<_>>()?;
        for (k, f) in got {
            found[k] = Some(f);
        }
    }
    Ok(found.into_iter().map(|f| f.expect("every point is in a wave").boundary).collect())
}

/// The boundary of one point.
fn point(bench: &Bench, probe: &Probe, p: &Point, prediction: Option<Prediction>, label: &str, start: Start) -> Result<Found> {
    let where_ = match p.at {
        Some((i, j)) => format!("{label} point ({i}, {j})"),
        None => format!("{label} at transitions {:.4e}/{:.4e} s", p.slews.b, p.slews.a),
    };
    let (relaxed, tight) = range(bench, probe.kind, &p.slews);
    let trial = |x: f64, refs: Option<Vec<f64>>| Trial { x, slew_a: p.slews.a, slew_b: p.slews.b, refs };
    let o = bench.run(probe, &[trial(relaxed, None)], &format!("{where_} relaxed"), start)?;
    let refs = relaxed_delays(bench, o.into_iter().next().expect("one trial, one outcome"), &where_, &p.slews)?;
    let mid = bench.out_mid;
    let swing = bench.vdd * mid.min(1.0 - mid);
    let mut b = Bracket::new(probe.kind, relaxed, tight, prediction, swing);
    for step in 1..=MAX_STEPS {
        let xs = match b.step().map_err(|e| anyhow::anyhow!("{where_} on {}: {e}", bench.describe()))? {
            Next::Done(boundary) => return Ok(Found { boundary, slope: b.slope() }),
            Next::Try(xs) => xs,
        };
        let trials: Vec<Trial> = xs.iter().map(|&x| trial(x, Some(refs.clone()))).collect();
        let outcomes = bench.run(probe, &trials, &format!("{where_} step {step}"), start)?;
        b.record(&xs, &outcomes)?;
    }
    bail!("{where_} on {}: no boundary within {CLOSE:e} s after {MAX_STEPS} steps", bench.describe())
}

#[cfg(test)]
mod tests {
    use super::*;

    const PS: f64 = 1e-12;
    const SWING: f64 = 0.315;

    /// A boundary as the measured trials show it: on the passing side the margin rises from 0
    /// with `slope` (V/ps) up to a plateau; past the boundary it falls with the same slope for
    /// `cliff` (ps), where the output still switches late, and then the output does not switch
    /// at all and the margin is saturated at -SWING.
    #[derive(Clone, Copy, Debug)]
    struct Shape {
        root: f64,
        slope: f64,
        plateau: f64,
        cliff: f64,
        /// The passing margin at the boundary (0: it falls through zero there; more: it jumps
        /// from this to the saturated failing margin).
        jump: f64,
    }

    impl Shape {
        fn outcome(&self, relaxed: f64, x: f64) -> Outcome {
            let dir = if relaxed < self.root { 1.0 } else { -1.0 };
            let d = (self.root - x) * dir / PS; // ps on the passing side
            let margin = if d > 0.0 {
                (self.jump + self.slope * d).min(self.plateau)
            } else if -d < self.cliff {
                self.slope * d
            } else {
                -SWING
            };
            Outcome::Judged { passed: d > 0.0, margin }
        }
    }

    /// Runs a search against `shape`; (boundary, trials, steps, measured slope).
    fn search(kind: Kind, relaxed: f64, tight: f64, shape: Shape, prediction: Option<Prediction>) -> (Boundary, usize, usize, Option<f64>) {
        let mut b = Bracket::new(kind, relaxed, tight, prediction, SWING);
        let (mut trials, mut steps) = (0, 0);
        loop {
            match b.step().unwrap() {
                Next::Done(found) => return (found, trials, steps, b.slope()),
                Next::Try(xs) => {
                    let os: Vec<Outcome> = xs.iter().map(|&x| shape.outcome(relaxed, x)).collect();
                    trials += xs.len();
                    steps += 1;
                    b.record(&xs, &os).unwrap();
                    assert!(steps < 30, "no end: {:?}", b.tried);
                }
            }
        }
    }

    fn near(x: f64, slope: Option<f64>) -> Option<Prediction> {
        Some(Prediction::Near { x, half: HALF_WIDTH, slope })
    }

    /// The reported boundary is a passing offset within the resolution of the true one, for
    /// setup (relaxed below), hold (relaxed above) and a pulse width, with and without a
    /// prediction, with predictions that miss on either side and slopes that are wrong.
    #[test]
    fn the_passing_end_lies_within_the_resolution_of_the_boundary() {
        let mut worst = 0;
        for (kind, relaxed, tight) in [(Kind::Setup, -150.0 * PS, 150.0 * PS), (Kind::Hold, 150.0 * PS, -150.0 * PS), (Kind::MinPulseWidth, 150.0 * PS, 40.0 * PS)] {
            for root in [-37.3 * PS, 2.11 * PS, 55.55 * PS, 101.9 * PS] {
                if kind == Kind::MinPulseWidth && root <= tight {
                    continue;
                }
                for (slope, plateau, cliff, jump) in [(0.045, 0.13, 0.7, 0.0), (0.01, 0.3, 5.0, 0.0), (0.3, 0.2, 0.1, 0.0), (0.035, 0.15, 0.0, 0.03)] {
                    let shape = Shape { root, slope, plateau, cliff, jump };
                    // the slope along u, per second
                    let true_slope = -slope / PS;
                    for pred in [None, near(root + 0.7 * PS, None), near(root - 9.0 * PS, None), near(root + 0.3 * PS, Some(true_slope)), near(root - 1.7 * PS, Some(0.5 * true_slope)), near(root + 6.0 * PS, Some(3.0 * true_slope))] {
                        let (b, trials, _, _) = search(kind, relaxed, tight, shape, pred);
                        let d = (b.x - root) * if relaxed < root { 1.0 } else { -1.0 };
                        assert!((-CLOSE..0.0).contains(&d), "{kind:?} {shape:?} {pred:?}: {:e} ({d:e})", b.x);
                        assert!(!b.at_floor);
                        assert_eq!(b.constraint, kind.constraint(b.x));
                        worst = worst.max(trials);
                    }
                }
            }
        }
        // at most a trial for each halving of the whole range to the closing width, and a few
        assert!(worst <= 14, "{worst} trials");
    }

    /// With a prediction and the neighbours' slope, the measured shape closes in two trials
    /// (one just on the passing side, then one just past where its margin puts the boundary);
    /// a search without a prediction halves the whole range trial by trial.
    #[test]
    fn a_good_prediction_closes_in_two_trials() {
        let shape = Shape { root: 12.34 * PS, slope: 0.045, plateau: 0.13, cliff: 0.7, jump: 0.0 };
        let (b, trials, steps, slope) = search(Kind::Setup, -150.0 * PS, 150.0 * PS, shape, near(12.45 * PS, Some(-0.05 / PS)));
        assert!(b.x < 12.34 * PS && b.x >= 12.34 * PS - CLOSE, "{:e}", b.x);
        assert_eq!((trials, steps), (2, 2));
        // the slope it measured is the shape's
        let s = slope.unwrap() * PS;
        assert!((s + 0.045).abs() < 1e-6, "{s}");
        let (_, trials, _, _) = search(Kind::Setup, -150.0 * PS, 150.0 * PS, shape, None);
        assert!(trials > 4, "{trials}");
    }

    /// A pulse width that passes at the narrowest pulse is reported there.
    #[test]
    fn a_pulse_that_passes_at_the_narrowest_pulse_is_at_the_floor() {
        let shape = Shape { root: 30.0 * PS, slope: 0.045, plateau: 0.13, cliff: 0.7, jump: 0.0 };
        for pred in [None, Some(Prediction::Floor), near(45.0 * PS, None), near(41.0 * PS, Some(-0.045 / PS))] {
            let (b, _, _, _) = search(Kind::MinPulseWidth, 200.0 * PS, 40.0 * PS, shape, pred);
            assert!(b.at_floor && (b.x - 40.0 * PS).abs() < 1e-18, "{pred:?}: {b:?}");
        }
        let (_, trials, steps, _) = search(Kind::MinPulseWidth, 200.0 * PS, 40.0 * PS, shape, Some(Prediction::Floor));
        assert_eq!((trials, steps), (1, 1));
        // a setup that passes at its tight end is an error, once the tight end was tried
        let mut b = Bracket::new(Kind::Setup, -100.0 * PS, 100.0 * PS, None, SWING);
        let mut tight_tried = false;
        for _ in 0..30 {
            match b.step() {
                Ok(Next::Try(xs)) => {
                    tight_tried |= xs.iter().any(|x| (x - 100.0 * PS).abs() < 1e-18);
                    let os: Vec<Outcome> = xs.iter().map(|_| Outcome::Judged { passed: true, margin: 0.3 }).collect();
                    b.record(&xs, &os).unwrap();
                }
                Ok(Next::Done(found)) => panic!("{found:?}"),
                Err(e) => {
                    assert!(tight_tried && e.to_string().contains("beyond the search range"), "{e}");
                    return;
                }
            }
        }
        panic!("no end");
    }

    fn table(values: &[[f64; 3]; 3]) -> (Vec<Point>, Vec<Option<Found>>) {
        let s = [5e-12, 10e-12, 20e-12];
        let mut points = Vec::new();
        let mut found = Vec::new();
        for i in 0..3 {
            for j in 0..3 {
                points.push(Point { at: Some((i, j)), slews: Slews { a: s[j], b: s[i] } });
                let slope = Some(-(1.0 + (3 * i + j) as f64) * 1e10);
                found.push(Some(Found { boundary: Boundary { x: values[i][j], constraint: values[i][j], at_floor: false }, slope }));
            }
        }
        (points, found)
    }

    /// Interior points from their three neighbours; edge points from the line through the two
    /// before, against the transition that changes; a lone neighbour by its value; the slope is
    /// the mean of theirs.
    #[test]
    fn predictions_follow_the_table() {
        let v = [[1.0 * PS, 2.0 * PS, 4.0 * PS], [3.0 * PS, 5.0 * PS, 9.0 * PS], [7.0 * PS, 11.0 * PS, 20.0 * PS]];
        let (points, mut found) = table(&v);
        let near = |p: Option<Prediction>| match p {
            Some(Prediction::Near { x, half, slope }) => (x, half, slope.unwrap()),
            other => panic!("{other:?}"),
        };
        // (2, 2) from (1, 2), (2, 1), (1, 1): 9 + 11 - 5; slopes of points 5, 7, 4
        found[8] = None;
        let (x, half, slope) = near(predict(&points, &found, 8));
        assert!((x - 15.0 * PS).abs() < 1e-18 && half >= HALF_WIDTH, "{x:e} {half:e}");
        assert!((slope + 19.0 / 3.0 * 1e10).abs() < 1.0, "{slope:e}");
        // (0, 2) along index_2 (A: 5, 10 -> 20 ps): 2 + (2 - 1) * (20 - 10) / (10 - 5)
        found[2] = None;
        let (x, _, _) = near(predict(&points, &found, 2));
        assert!((x - 4.0 * PS).abs() < 1e-18, "{x:e}");
        // (2, 0) along index_1 (B): 3 + (3 - 1) * 2
        found[6] = None;
        let (x, _, _) = near(predict(&points, &found, 6));
        assert!((x - 7.0 * PS).abs() < 1e-18, "{x:e}");
        // (1, 0) next to (0, 0) only
        let (points1, mut found1) = table(&v);
        for f in found1.iter_mut().skip(1) {
            *f = None;
        }
        let (x, half, slope) = near(predict(&points1, &found1, 3));
        assert!((x - 1.0 * PS).abs() < 1e-18 && half == 2.0 * HALF_WIDTH && slope == -1e10);
        // the first point, and a point off the table, have none
        assert_eq!(predict(&points1, &[None; 9], 0), None);
        let off = [Point { at: None, slews: Slews { a: 7e-12, b: 7e-12 } }];
        assert_eq!(predict(&off, &[None], 0), None);
        // after a pulse width at the floor, the floor
        let mut at_floor = found1.clone();
        at_floor[0] = Some(Found { boundary: Boundary { x: 1.0 * PS, constraint: 1.0 * PS, at_floor: true }, slope: None });
        assert_eq!(predict(&points1, &at_floor, 1), Some(Prediction::Floor));
    }
}
