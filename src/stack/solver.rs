//! General series-stack solver.
//!
//! N devices in series between a source rail (node 0) and a drain rail (node N), each with its
//! own gate voltage and device model; the bulk of every device sits at `v_bulk`. The N − 1
//! internal node voltages are found from Kirchhoff's current law at every internal node: with a
//! channel-only model this is "equal current in every device", with junction and gate components
//! it also balances the currents those carry away. No closed form per case: Gauss–Seidel sweeps
//! of a bracketed one-node solve give the start, Newton steps with a line search finish.
//!
//! Voltages are nmos-equivalent (a pmos stack is described from its VDD rail as 0).

use anyhow::{bail, Result};
use nalgebra::{DMatrix, DVector};

use crate::device::model::Device;

/// A series stack: `devices[0]` touches the source rail, `devices[N-1]` the drain rail.
pub struct Stack<'a> {
    pub devices: Vec<&'a dyn Device>,
    pub gates: Vec<f64>,
    pub v_source: f64,
    pub v_drain: f64,
    pub v_bulk: f64,
}

/// The settled operating point of a stack.
#[derive(Clone, Debug, PartialEq)]
pub struct StackSolution {
    /// Internal node voltages, bottom (next to the source rail) first.
    pub nodes: Vec<f64>,
    /// Current drawn from the drain rail (into the top device's drain).
    pub supply: f64,
    /// Channel-side current through the bottom device into the source rail.
    pub source_rail: f64,
    /// Newton iterations used after the Gauss–Seidel start.
    pub iterations: usize,
}

/// Convergence criterion: every node's current imbalance below this fraction of the current
/// flowing through that node. The floor is rounding: a conducting device (µA-scale
/// conductance) across a node pair a fraction of a femtovolt apart carries a pA current whose
/// last bits are lost in `Vd − Vs`, about 1e-8 of the leakage at −40 °C.
pub const REL_KCL_TOL: f64 = 1e-7;
const MAX_NEWTON: usize = 2000;
/// Initial and largest pseudo-capacitance term (scaled residual per volt).
const DELTA0: f64 = 1.0;
const DELTA_MAX: f64 = 1e12;
const GS_SWEEPS: usize = 8;
const MAX_STEP_V: f64 = 0.05;

impl Stack<'_> {
    fn node_voltage(&self, nodes: &[f64], k: usize) -> f64 {
        if k == 0 {
            self.v_source
        } else if k == self.devices.len() {
            self.v_drain
        } else {
            nodes[k - 1]
        }
    }

    /// Current leaving internal node `j` (1-based) into the devices, and the total magnitude
    /// of the currents meeting there (the scale of its imbalance).
    fn kcl(&self, nodes: &[f64], j: usize) -> (f64, f64) {
        let below = j - 1;
        let above = j;
        let v = |k| self.node_voltage(nodes, k);
        let lo = self.devices[below].currents(self.gates[below], v(j), v(j - 1), self.v_bulk);
        let hi = self.devices[above].currents(self.gates[above], v(j + 1), v(j), self.v_bulk);
        (lo.d + hi.s, lo.d.abs() + hi.s.abs() + lo.b.abs() + hi.b.abs() + 1e-30)
    }

    fn scaled_residual(&self, nodes: &[f64]) -> DVector<f64> {
        let (r, scale) = self.residual(nodes);
        r.component_div(&scale)
    }

    /// KCL residual at every internal node and the current scale of each node.
    fn residual(&self, nodes: &[f64]) -> (DVector<f64>, DVector<f64>) {
        let m = nodes.len();
        let both: Vec<(f64, f64)> = (1..=m).map(|j| self.kcl(nodes, j)).collect();
        (DVector::from_iterator(m, both.iter().map(|b| b.0)), DVector::from_iterator(m, both.iter().map(|b| b.1)))
    }

    /// Solves node `j` alone by bisection: its KCL residual rises monotonically with its voltage.
    fn relax_node(&self, nodes: &mut [f64], j: usize) {
        let span = (self.v_drain - self.v_source).abs() + 0.2;
        let (mut lo, mut hi) = (self.v_source.min(self.v_drain) - 0.1, self.v_source.min(self.v_drain) + span);
        for _ in 0..80 {
            let mid = 0.5 * (lo + hi);
            nodes[j - 1] = mid;
            if self.kcl(nodes, j).0 > 0.0 {
                hi = mid;
            } else {
                lo = mid;
            }
        }
        nodes[j - 1] = 0.5 * (lo + hi);
    }

    /// Solves the stack. Fails (naming the stack) when Newton does not converge.
    pub fn solve(&self) -> Result<StackSolution> {
        let n = self.devices.len();
        if n == 0 || self.gates.len() != n {
            bail!("a stack needs at least one device and one gate voltage per device");
        }
        let m = n - 1;
        let mut x = vec![self.v_source; m];
        for _ in 0..GS_SWEEPS {
            for j in 1..=m {
                self.relax_node(&mut x, j);
            }
        }
        // Pseudo-transient continuation (switched evolution relaxation): every node carries a
        // pseudo-capacitance, so each step solves (J + δ·I)·s = −r. δ starts large (small,
        // safe moves) and shrinks with the residual, so the last steps are Newton's. The
        // diagonal term also regularises the near-singular Jacobian of a conducting device
        // that ties two nodes together.
        let mut iterations = 0;
        let mut r = self.scaled_residual(&x);
        let mut delta = DELTA0;
        while r.amax() > REL_KCL_TOL {
            if iterations == MAX_NEWTON {
                bail!(
                    "stack of {n} devices (gates {:?}, rails {}..{} V) did not converge: worst relative KCL error {:.3e} after {MAX_NEWTON} steps",
                    self.gates, self.v_source, self.v_drain, r.amax()
                );
            }
            iterations += 1;
            let mut jac = self.jacobian(&x);
            for i in 0..m {
                jac[(i, i)] += delta;
            }
            let step = match jac.clone().lu().solve(&(-&r)) {
                Some(s) if s.iter().all(|v| v.is_finite()) => s,
                _ => jac.svd(true, true).solve(&(-&r), 1e-14).map_err(|e| {
                    anyhow::anyhow!("stack of {n} devices: no step at nodes {x:?}: {e}")
                })?,
            };
            let alpha = (MAX_STEP_V / step.amax()).min(1.0);
            let trial: Vec<f64> = x.iter().zip(step.iter()).map(|(v, d)| v + alpha * d).collect();
            let rt = self.scaled_residual(&trial);
            if rt.amax() < r.amax() || delta > DELTA_MAX {
                delta *= rt.amax() / r.amax();
                x = trial;
                r = rt;
            } else {
                // rejected: a shorter pseudo-time step
                delta *= 10.0;
            }
        }
        let top = self.devices[n - 1].currents(self.gates[n - 1], self.v_drain, self.node_voltage(&x, n - 1), self.v_bulk);
        let bottom = self.devices[0].currents(self.gates[0], self.node_voltage(&x, 1), self.v_source, self.v_bulk);
        Ok(StackSolution { nodes: x, supply: top.d, source_rail: -bottom.s, iterations })
    }

    /// Jacobian of the scaled residual: central differences of the raw KCL residual, each row
    /// divided by that node's current scale at `x` (a row scaling, so it keeps the step exact).
    /// A conducting device couples its two nodes with a conductance orders of magnitude above
    /// the leakage's; a small central step keeps the truncation error of that large term below
    /// the small terms that decide the solution.
    fn jacobian(&self, x: &[f64]) -> DMatrix<f64> {
        let m = x.len();
        let (_, scale) = self.residual(x);
        let mut jac = DMatrix::zeros(m, m);
        let mut xp = x.to_vec();
        let h = 1e-8;
        for c in 0..m {
            xp[c] = x[c] + h;
            let (rp, _) = self.residual(&xp);
            xp[c] = x[c] - h;
            let (rm, _) = self.residual(&xp);
            xp[c] = x[c];
            for row in 0..m {
                jac[(row, c)] = (rp[row] - rm[row]) / (2.0 * h) / scale[row];
            }
        }
        jac
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::device::model::{LectureModel, SubthresholdParams};

    /// The lecture's constants: η = 0.1, kγ = 0.066, S = 0.1 V/dec, Vdd = 1 V, Ioff = 1.
    fn lecture() -> LectureModel {
        LectureModel(SubthresholdParams { ioff: 1.0, eta: 0.1, kgamma: 0.066, s: 0.1, vdd: 1.0 })
    }

    fn solve_off(depth: usize, v_drain: f64) -> StackSolution {
        let m = lecture();
        let stack = Stack {
            devices: vec![&m as &dyn Device; depth],
            gates: vec![0.0; depth],
            v_source: 0.0,
            v_drain,
            v_bulk: 0.0,
        };
        stack.solve().unwrap()
    }

    // The lecture prints its results truncated to the digits shown, so each check allows one
    // unit of the last printed digit.
    #[test]
    fn two_stack_matches_the_lecture() {
        let s = solve_off(2, 1.0);
        assert!((s.nodes[0] - 0.0789).abs() < 1e-4, "Vx = {}", s.nodes[0]);
        assert!((s.supply - 0.1199).abs() < 1e-4, "I = {}", s.supply);
        assert!((s.supply - s.source_rail).abs() < 1e-9 * s.supply);
    }

    #[test]
    fn three_stack_matches_the_lecture() {
        let s = solve_off(3, 1.0);
        // nodes are bottom first: Vy next to ground, Vx under the top device
        assert!((s.nodes[0] - 0.00673).abs() < 1e-5, "Vy = {}", s.nodes[0]);
        assert!((s.nodes[1] - 0.0851).abs() < 1e-4, "Vx = {}", s.nodes[1]);
        assert!((s.supply - 0.101).abs() < 1e-3, "I = {}", s.supply);
    }

    #[test]
    fn nand3_state_100_matches_the_lecture() {
        // top input on: the upper node sits at Vdd − Vt = 0.7 V and two off devices remain
        let s = solve_off(2, 1.0 - 0.3);
        assert!((s.nodes[0] - 0.0553).abs() < 1e-4, "Vx = {}", s.nodes[0]);
        assert!((s.supply - 0.1135).abs() < 1e-4, "I = {}", s.supply);
    }

    #[test]
    fn deeper_stacks_leak_less() {
        let i: Vec<f64> = (1..=4).map(|d| solve_off(d, 1.0).supply).collect();
        assert!((i[0] - 1.0).abs() < 1e-12);
        assert!(i.windows(2).all(|w| w[1] < w[0]), "{i:?}");
    }
}
