//! Backward-Euler transient of a [`Circuit`] by modified nodal analysis over its free nodes,
//! Newton iterations with a limited step at each time point, dense LU (nalgebra), and a time
//! step that restarts small at every waveform corner and otherwise grows geometrically, so
//! that a hold reaching a millisecond or a second costs a few dozen steps.
//!
//! Settle criterion, after the last input event: the hold has lasted at least [`MIN_HOLD`],
//! and over [`WINDOW`] consecutive steps, each at least a third of the time since the last
//! event (so each step spans a good part of a decade of log time), every free node moved less
//! than [`SETTLE_DV`] and the VDD current changed by less than [`SETTLE_DI`] relative. A hold
//! that has not settled by [`MAX_HOLD`] is an error.

use anyhow::{bail, Result};
use nalgebra::{DMatrix, DVector};

use super::circuit::{Circuit, Node, VDD};
use super::device::DeviceModel;

/// First step after a waveform corner, s.
pub const FIRST_STEP: f64 = 1e-13;
/// A step whose largest node change exceeds this is rejected and retried shorter, V.
pub const MAX_STEP_DV: f64 = 0.1;
/// Largest Newton update of a node per iteration, V.
const NEWTON_LIMIT: f64 = 0.2;
/// Newton converged: largest update below this, V.
const NEWTON_TOL: f64 = 1e-9;
const NEWTON_ITERS: usize = 60;
/// Settling.
pub const MIN_HOLD: f64 = 1e-3;
pub const MAX_HOLD: f64 = 1.0;
pub const WINDOW: usize = 3;
pub const SETTLE_DV: f64 = 1e-6;
pub const SETTLE_DI: f64 = 1e-5;

/// One accepted time point.
#[derive(Clone, Debug)]
pub struct Point {
    pub t: f64,
    /// Free-node voltages.
    pub v: Vec<f64>,
    /// Current from each fixed node's source into the circuit, A.
    pub i_fixed: Vec<f64>,
}

/// A settled run: every accepted point, the last one settled.
#[derive(Clone, Debug)]
pub struct Run {
    pub points: Vec<Point>,
    /// Time after the last input event at which the VDD current came within 1 % of its
    /// settled value for good, s.
    pub settle_time: f64,
    pub newton_iterations: usize,
}

impl Run {
    pub fn last(&self) -> &Point {
        self.points.last().expect("a run has points")
    }
}

/// The device models at the run's temperature, indexed by [`crate::solver::circuit::Dev::model`].
pub type Models<'a> = &'a [DeviceModel];

struct Assembly {
    f: DVector<f64>,
    j: DMatrix<f64>,
    i_fixed: Vec<f64>,
}

fn volt(n: Node, v: &[f64], u: &[f64]) -> f64 {
    match n {
        Node::Free(i) => v[i],
        Node::Fixed(i) => u[i],
    }
}

/// Residual (current leaving each free node), its Jacobian, and the currents drawn from the
/// fixed nodes, for the step from (v0, u0) to (v, u) of length h (h = ∞: DC).
fn assemble(c: &Circuit, m: Models, v: &[f64], u: &[f64], v0: &[f64], u0: &[f64], h: f64) -> Assembly {
    let n = c.free.len();
    let mut a = Assembly { f: DVector::zeros(n), j: DMatrix::zeros(n, n), i_fixed: vec![0.0; c.fixed.len()] };
    for d in &c.devices {
        let vt = [0, 1, 2, 3].map(|k| volt(d.nodes[k], v, u));
        let cur = m[d.model].currents(d.nfin, vt);
        for (k, &nk) in d.nodes.iter().enumerate() {
            match nk {
                Node::Free(i) => {
                    a.f[i] += cur.i[k];
                    for (l, &nl) in d.nodes.iter().enumerate() {
                        if let Node::Free(jj) = nl {
                            a.j[(i, jj)] += cur.g[k][l];
                        }
                    }
                }
                Node::Fixed(i) => a.i_fixed[i] += cur.i[k],
            }
        }
    }
    if h.is_finite() {
        for cap in &c.caps {
            let dq = cap.farads * ((volt(cap.a, v, u) - volt(cap.b, v, u)) - (volt(cap.a, v0, u0) - volt(cap.b, v0, u0))) / h;
            let g = cap.farads / h;
            for (n1, n2, s) in [(cap.a, cap.b, 1.0), (cap.b, cap.a, -1.0)] {
                match n1 {
                    Node::Free(i) => {
                        a.f[i] += s * dq;
                        a.j[(i, i)] += g;
                        if let Node::Free(k) = n2 {
                            a.j[(i, k)] -= g;
                        }
                    }
                    Node::Fixed(i) => a.i_fixed[i] += s * dq,
                }
            }
        }
    }
    a
}

/// Newton solve of one step from `v0` (h = ∞: a DC operating point). `None` if it does not
/// converge.
pub fn solve_step(c: &Circuit, m: Models, v0: &[f64], u0: &[f64], u: &[f64], h: f64, iters: &mut usize) -> Option<(Vec<f64>, Vec<f64>)> {
    let mut v = v0.to_vec();
    for _ in 0..NEWTON_ITERS {
        *iters += 1;
        let a = assemble(c, m, &v, u, v0, u0, h);
        let dx = a.j.lu().solve(&(-&a.f))?;
        let big = dx.amax();
        if !big.is_finite() {
            return None;
        }
        let scale = if big > NEWTON_LIMIT { NEWTON_LIMIT / big } else { 1.0 };
        for (x, d) in v.iter_mut().zip(dx.iter()) {
            *x += scale * d;
        }
        if big < NEWTON_TOL {
            // the fixed-node currents of the last assembly, before an update below 1 nV (the
            // settled point is evaluated once more at the end of the run)
            return Some((v, a.i_fixed));
        }
    }
    None
}

/// Runs the power-up, the switching sequence and the hold until settled.
pub fn settle(c: &Circuit, m: Models) -> Result<Run> {
    let bps = c.breakpoints();
    let n = c.free.len();
    let mut t = 0.0;
    let mut v = vec![0.0; n];
    let mut u = c.sources(0.0);
    let mut points = vec![Point { t, v: v.clone(), i_fixed: vec![0.0; c.fixed.len()] }];
    let mut h = FIRST_STEP;
    let mut iters = 0;
    let mut quiet = 0;
    loop {
        let next_bp = bps.iter().copied().find(|b| *b > t + 1e-18);
        let (t_next, at_bp) = match next_bp {
            Some(b) if t + h >= b - 1e-18 => (b, true),
            _ => (t + h, false),
        };
        let step = t_next - t;
        let u_next = c.sources(t_next);
        let accepted = solve_step(c, m, &v, &u, &u_next, step, &mut iters)
            .filter(|(vn, _)| vn.iter().zip(&v).all(|(a, b)| (a - b).abs() <= MAX_STEP_DV) || step <= FIRST_STEP * 1e-3);
        let Some((vn, i_fixed)) = accepted else {
            h = step / 4.0;
            if h < FIRST_STEP * 1e-4 {
                bail!("the time step fell below {:e} s at t = {t:e} s (Newton did not converge)", FIRST_STEP * 1e-4);
            }
            continue;
        };
        let dv = vn.iter().zip(&v).map(|(a, b)| (a - b).abs()).fold(0.0, f64::max);
        let i_prev = points.last().map_or(0.0, |p| p.i_fixed[VDD]);
        t = t_next;
        v = vn;
        u = u_next;
        points.push(Point { t, v: v.clone(), i_fixed });
        let i_now = points.last().unwrap().i_fixed[VDD];
        h = if at_bp { FIRST_STEP } else if dv < 1e-3 { step * 4.0 } else if dv < 0.02 { step * 2.0 } else if dv < 0.05 { step * 1.2 } else { step * 0.7 };
        if t > c.last_event {
            let since = t - c.last_event;
            let calm = step >= since / 3.0 && dv < SETTLE_DV && (i_now - i_prev).abs() <= SETTLE_DI * i_now.abs();
            quiet = if calm { quiet + 1 } else { 0 };
            if quiet >= WINDOW && since >= MIN_HOLD {
                break;
            }
            if since > MAX_HOLD {
                bail!("not settled {MAX_HOLD} s after the last input event (largest node change {dv:e} V in the last step)");
            }
        }
    }
    // the settled point's currents, evaluated at its final voltages
    let (prev, t_end) = (points[points.len() - 2].clone(), points[points.len() - 1].t);
    let (h_end, v_prev, u_end) = (t_end - prev.t, prev.v, c.sources(t_end));
    let end = points.last_mut().unwrap();
    end.i_fixed = assemble(c, m, &end.v, &u_end, &v_prev, &u_end, h_end).i_fixed;
    let final_i = end.i_fixed[VDD];
    let settle_time = points
        .iter()
        .rev()
        .take_while(|p| p.t > c.last_event && (p.i_fixed[VDD] / final_i - 1.0).abs() <= 0.01)
        .last()
        .map_or(0.0, |p| p.t - c.last_event);
    Ok(Run { points, settle_time, newton_iterations: iters })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::MosType;
    use crate::solver::circuit::{Cap, Dev, Pwl, VSS};
    use crate::solver::device::tests::synthetic;

    /// An inverter of made-up devices driven low, then high at 200 ps, then held.
    fn inverter() -> Circuit {
        let (vdd, inp, out) = (Node::Fixed(VDD), Node::Fixed(2), Node::Free(0));
        let gnd = Node::Fixed(VSS);
        Circuit {
            free: vec!["out".into()],
            fixed: vec!["vdd".into(), "vss".into(), "a".into()],
            waveforms: vec![Pwl(vec![(0.0, 0.0), (50e-12, 0.7)]), Pwl(vec![(0.0, 0.0)]), Pwl(vec![(0.0, 0.0), (200e-12, 0.0), (210e-12, 0.7)])],
            devices: vec![
                Dev { name: "mn".into(), model: 0, nfin: 2.0, nodes: [out, inp, gnd, gnd] },
                Dev { name: "mp".into(), model: 1, nfin: 2.0, nodes: [out, inp, vdd, vdd] },
            ],
            caps: vec![Cap { a: out, b: gnd, farads: 1e-15 }, Cap { a: inp, b: out, farads: 4e-17 }],
            outputs: vec![("Y".into(), 0, false)],
            last_event: 210e-12,
            vdd: 0.7,
        }
    }

    #[test]
    fn inverter_switches_settles_and_balances() {
        let t = synthetic();
        let models = [DeviceModel::new(&t, MosType::N, 25.0).unwrap(), DeviceModel::new(&t, MosType::P, 25.0).unwrap()];
        let c = inverter();
        let run = settle(&c, &models).unwrap();
        // high before the input edge, low at the end
        let before = run.points.iter().rfind(|p| p.t < 200e-12 && p.t > 100e-12).unwrap();
        assert!(before.v[0] > 0.69, "output before the edge: {}", before.v[0]);
        let end = run.last();
        assert!(end.v[0] < 0.01, "output at the end: {}", end.v[0]);
        // settled by the criterion: held at least MIN_HOLD, within MAX_HOLD
        assert!(end.t - c.last_event >= MIN_HOLD && end.t - c.last_event <= MAX_HOLD);
        // at DC the supply, ground and input currents balance
        let sum: f64 = end.i_fixed.iter().sum();
        assert!(sum.abs() < 1e-6 * end.i_fixed[VDD].abs(), "KCL: {:?}", end.i_fixed);
        assert!(end.i_fixed[VDD] > 0.0);
        // the settled point is the DC operating point
        let mut iters = 0;
        let u = c.sources(end.t);
        let (v_dc, _) = solve_step(&c, &models, &end.v, &u, &u, f64::INFINITY, &mut iters).unwrap();
        assert!((v_dc[0] - end.v[0]).abs() < 1e-6);
    }
}
