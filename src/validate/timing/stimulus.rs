//! What to simulate for one delay arc: the state the cell starts in (with the switching
//! sequence that sets it up), the edge on the related pin, and the off-grid table points.
//!
//! The state comes from the library's own function groups through
//! [`Behaviour`](crate::cell::states::Behaviour): a reachable state in which the related pin is
//! at its pre-edge level, the arc's `when` holds, and the edge moves the output. The edge's
//! direction comes from the timing_type (rising_edge, falling_edge) or else from the claimed
//! timing_sense; where no state moves the output in the claimed direction, a state moving it
//! the other way is taken, so that the run shows what the cell does instead.

use anyhow::{bail, Context, Result};

use crate::cell::states::{Behaviour, CellState};
use crate::liberty::Expr;
use crate::timing::TimingArc;

/// One run's stimulus.
#[derive(Clone, Debug)]
pub struct Stimulus {
    /// Input values step by step (in [`Behaviour::inputs`] order); the last one is the state
    /// before the measured edge.
    pub sequence: Vec<Vec<bool>>,
    /// Index of the related pin in the inputs.
    pub related: usize,
    pub related_rises: bool,
    /// The output's direction the function predicts (the claimed one unless the library
    /// contradicts the function).
    pub output_rises: bool,
    /// The starting state, as a `when` string.
    pub state: String,
}

/// Directions of the related pin's edge that can make the output move as `output_rises` says.
fn edge_directions(arc: &TimingArc, output_rises: bool) -> Vec<bool> {
    match (arc.timing_type.as_str(), arc.timing_sense.as_deref()) {
        ("rising_edge", _) => vec![true],
        ("falling_edge", _) => vec![false],
        (_, Some("positive_unate")) => vec![output_rises],
        (_, Some("negative_unate")) => vec![!output_rises],
        _ => vec![output_rises, !output_rises],
    }
}

/// The stimulus that makes `arc`'s output move in direction `output_rises` (a state moving it
/// the other way where the function allows no other).
pub fn stimulus(b: &Behaviour, states: &[CellState], arc: &TimingArc, output_rises: bool) -> Result<Stimulus> {
    let related = b.inputs.iter().position(|p| *p == arc.related_pin).with_context(|| format!("arc {}: related pin is not an input", arc.label()))?;
    let when = arc.when.as_deref().map(Expr::parse).transpose().with_context(|| format!("arc {}: when", arc.label()))?;
    let mut other_way = None;
    for rel_rises in edge_directions(arc, output_rises) {
        for s in states {
            if s.inputs[related].1 == rel_rises {
                continue;
            }
            let value = |n: &str| s.inputs.iter().chain(&s.outputs).find(|(p, _)| p == n).map(|(_, v)| *v);
            if let Some(w) = &when {
                if w.eval(&value) != Some(true) {
                    continue;
                }
            }
            let Some(before) = value(&arc.pin) else { bail!("arc {}: {} is not an output", arc.label(), arc.pin) };
            let mut next = s.inputs.iter().map(|(_, v)| *v).collect::<Vec<_>>();
            next[related] = rel_rises;
            let mut sequence = s.sequence.clone();
            sequence.push(next);
            let Some(after) = b.outputs_after(&sequence)?.and_then(|o| o.into_iter().find(|(p, _)| *p == arc.pin).map(|(_, v)| v)) else {
                continue;
            };
            if before == after {
                continue;
            }
            sequence.pop();
            let st = Stimulus { sequence, related, related_rises: rel_rises, output_rises: after, state: s.when() };
            if after == output_rises {
                return Ok(st);
            }
            other_way.get_or_insert(st);
        }
    }
    other_way.with_context(|| format!("arc {}: no reachable state in which an edge on {} moves {}", arc.label(), arc.related_pin, arc.pin))
}

/// The timing_sense the measured runs show: (related pin rose, output rose) per run.
pub fn measured_sense(runs: &[(bool, bool)]) -> &'static str {
    if runs.iter().all(|(r, o)| r == o) {
        "positive_unate"
    } else if runs.iter().all(|(r, o)| r != o) {
        "negative_unate"
    } else {
        "non_unate"
    }
}

/// An off-grid table point, in library units.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Point {
    pub slew: f64,
    pub load: f64,
}

/// Geometric midpoints of consecutive index values: never a grid point.
fn midpoints(index: &[f64]) -> Vec<f64> {
    index.windows(2).map(|w| (w[0] * w[1]).sqrt()).collect()
}

/// Off-grid points between the index values: the diagonal of the midpoints (slew and load
/// both between the i-th and (i+1)-th index values) and the anti-diagonal (slew low, load high
/// and back), in the order: the four extreme corners, then the rest of the diagonal, then of
/// the anti-diagonal; the first `n`.
pub fn off_grid_points(slews: &[f64], loads: &[f64], n: usize) -> Vec<Point> {
    pattern(&midpoints(slews), &midpoints(loads), n)
}

/// The same pattern on the grid itself (index values): where the library holds measured
/// values, so that the validator's agreement with the characteriser can be told apart from
/// the interpolation's error.
pub fn grid_points(slews: &[f64], loads: &[f64], n: usize) -> Vec<Point> {
    pattern(slews, loads, n)
}

fn pattern(s: &[f64], c: &[f64], n: usize) -> Vec<Point> {
    let k = s.len().min(c.len());
    if k == 0 {
        return Vec::new();
    }
    let diag = |i: usize| Point { slew: s[i], load: c[i] };
    let anti = |i: usize| Point { slew: s[i], load: c[k - 1 - i] };
    let mut order = vec![diag(0), diag(k - 1), anti(0), anti(k - 1)];
    order.extend((1..k.saturating_sub(1)).map(diag));
    order.extend((1..k.saturating_sub(1)).map(anti));
    let mut out: Vec<Point> = Vec::new();
    for p in order {
        if !out.contains(&p) {
            out.push(p);
        }
    }
    out.truncate(n);
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn points_lie_between_index_values() {
        let idx = [5.0, 10.0, 20.0, 40.0];
        let p = off_grid_points(&idx, &[1.0, 2.0, 4.0, 8.0], 100);
        assert_eq!(p.len(), 5, "{p:?}");
        assert!((p[0].slew - 50f64.sqrt()).abs() < 1e-12 && (p[0].load - 2f64.sqrt()).abs() < 1e-12);
        assert_eq!(p[2], Point { slew: 50f64.sqrt(), load: 32f64.sqrt() });
        assert!(p.iter().all(|q| !idx.contains(&q.slew)));
        assert_eq!(off_grid_points(&idx, &idx, 2).len(), 2);
        assert_eq!(grid_points(&idx, &idx, 3)[1], Point { slew: 40.0, load: 40.0 });
    }

    #[test]
    fn sense_from_runs() {
        assert_eq!(measured_sense(&[(true, true), (false, false)]), "positive_unate");
        assert_eq!(measured_sense(&[(true, false), (false, true)]), "negative_unate");
        assert_eq!(measured_sense(&[(true, true), (true, false)]), "non_unate");
    }
}
