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
/// Ulps of the largest rail voltage in a node's rounding floor (the difference of two node
/// voltages, then the device's own arithmetic on it).
const ROUNDING_ULPS: f64 = 8.0;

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

    /// Solves the internal nodes `group` (consecutive, 1-based) as one node by bisection: all
    /// set to one voltage, their summed KCL residual rises monotonically with it. A group is a
    /// run of nodes joined by conducting devices; moved one at a time, each stays pinned to its
    /// neighbour (pmos_rvt SS [off,on,off] at −40 °C: both nodes stuck near 0 V, where ngspice
    /// puts them at mid-rail).
    fn relax_group(&self, nodes: &mut [f64], group: std::ops::RangeInclusive<usize>) {
        let span = (self.v_drain - self.v_source).abs() + 0.2;
        let (mut lo, mut hi) = (self.v_source.min(self.v_drain) - 0.1, self.v_source.min(self.v_drain) + span);
        let set = |nodes: &mut [f64], v: f64| group.clone().for_each(|j| nodes[j - 1] = v);
        for _ in 0..80 {
            let mid = 0.5 * (lo + hi);
            set(nodes, mid);
            if group.clone().map(|j| self.kcl(nodes, j).0).sum::<f64>() > 0.0 {
                hi = mid;
            } else {
                lo = mid;
            }
        }
        set(nodes, 0.5 * (lo + hi));
    }

    /// Runs of internal nodes joined by conducting devices (gate beyond mid-rail, nmos-equivalent):
    /// device k joins nodes k and k + 1.
    fn groups(&self) -> Vec<std::ops::RangeInclusive<usize>> {
        let m = self.devices.len() - 1;
        let mid = 0.5 * (self.v_source + self.v_drain);
        let on = |k: usize| self.gates[k] > mid;
        let mut out = Vec::new();
        let mut j = 1;
        while j <= m {
            let mut end = j;
            while end < m && on(end) {
                end += 1;
            }
            out.push(j..=end);
            j = end + 1;
        }
        out
    }

    /// Solves the stack. Fails (naming the stack) when Newton does not converge.
    pub fn solve(&self) -> Result<StackSolution> {
        let n = self.devices.len();
        if n == 0 || self.gates.len() != n {
            bail!("a stack needs at least one device and one gate voltage per device");
        }
        let m = n - 1;
        let mut x = vec![self.v_source; m];
        let groups = self.groups();
        for _ in 0..GS_SWEEPS {
            for g in &groups {
                self.relax_group(&mut x, g.clone());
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
        let v_max = self.v_source.abs().max(self.v_drain.abs()).max(1e-3);
        loop {
            let mut jac = self.jacobian(&x);
            // Each node's own rounding floor: its conductance times a few ulps of the node
            // voltages. Where a conducting device ties two nodes and little else flows (pmos_rvt
            // TT [off,on,off,off] at −40 °C: 1e-4 S across 4e-10 V, 9e-15 A meeting at the
            // upper node) that floor, 2.7e-21 A, is 3e-7 of the node's currents.
            let floor: Vec<f64> = (0..m).map(|i| jac[(i, i)].abs() * ROUNDING_ULPS * f64::EPSILON * v_max).collect();
            if r.iter().zip(&floor).all(|(r, f)| r.abs() <= REL_KCL_TOL + f) {
                break;
            }
            if iterations == MAX_NEWTON {
                bail!(
                    "stack of {n} devices (gates {:?}, rails {}..{} V) did not converge: worst relative KCL error {:.3e} after {MAX_NEWTON} steps (nodes {x:?} V)",
                    self.gates, self.v_source, self.v_drain, r.amax()
                );
            }
            iterations += 1;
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
        LectureModel(SubthresholdParams { ioff: 1.0, eta: ETA, kgamma: KGAMMA, s: S, vdd: VDD })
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

    // The lecture's figures, recomputed here from its equation alone (neither `LectureModel`
    // nor this solver is used for the expected values). Conventions, the lecture's and
    // `LectureModel`'s alike: every bulk at ground; an off device has its gate at 0 V, so
    // Vgs = −(its source node); Vds = its drain node − its source node (the bottom device's Vds
    // is Vx); Vsb = its source node (the upper device's Vsb is Vx); no drain term
    // (1 − e^(−Vds/vT)) and no source/drain swap; the DIBL term is taken against the rail
    // Vdd = 1 V even where the stack's top sits at 0.7 V (state 100). All exponents are then
    // linear in the node voltages, so "equal current in every device" is a linear system with
    // a closed form. Currents are in units of Ioff.
    const ETA: f64 = 0.1;
    const KGAMMA: f64 = 0.066;
    const S: f64 = 0.1;
    const VDD: f64 = 1.0;

    /// The lecture's equation, `Isub/Ioff = 10^((Vgs + η(Vds − Vdd) − kγ·Vsb)/S)`.
    fn lecture_isub(vgs: f64, vds: f64, vsb: f64) -> f64 {
        10f64.powf((vgs + ETA * (vds - VDD) - KGAMMA * vsb) / S)
    }

    /// Currents of off devices (gates at 0 V) in series from ground up to `top`, at internal
    /// nodes `nodes` (bottom first), by the lecture's equation.
    fn lecture_currents(nodes: &[f64], top: f64) -> Vec<f64> {
        let v: Vec<f64> = std::iter::once(0.0).chain(nodes.iter().copied()).chain(std::iter::once(top)).collect();
        v.windows(2).map(|w| lecture_isub(-w[0], w[1] - w[0], w[0])).collect()
    }

    /// Two off devices under a rail at `top`. Bottom exponent η(Vx − Vdd), top exponent
    /// −Vx + η(top − Vx − Vdd) − kγ·Vx; equal: Vx = η·top / (1 + 2η + kγ). Returns (Vx, I).
    fn two_stack_closed_form(top: f64) -> (f64, f64) {
        let vx = ETA * top / (1.0 + 2.0 * ETA + KGAMMA);
        (vx, lecture_isub(0.0, vx, 0.0))
    }

    /// Three off devices under 1 V, nodes Vy (bottom) and Vx. Bottom = middle:
    /// a·Vy − η·Vx = 0; bottom = top: η·Vy + b·Vx = η, with a = 1 + 2η + kγ, b = 1 + η + kγ.
    /// So Vx = ηa / (ab + η²), Vy = η² / (ab + η²). Returns (Vy, Vx, I).
    fn three_stack_closed_form() -> (f64, f64, f64) {
        let (a, b) = (1.0 + 2.0 * ETA + KGAMMA, 1.0 + ETA + KGAMMA);
        let det = a * b + ETA * ETA;
        let (vx, vy) = (ETA * a / det, ETA * ETA / det);
        (vy, vx, lecture_isub(0.0, vy, 0.0))
    }

    /// The closed form is a solution: every device carries the same current by the equation.
    fn assert_equal_currents(nodes: &[f64], top: f64) {
        let i = lecture_currents(nodes, top);
        assert!(i.iter().all(|x| (x / i[0] - 1.0).abs() < 1e-12), "currents {i:?} at nodes {nodes:?}");
    }

    /// The lecture prints its figures to the digits shown (some cut, some rounded): each is
    /// within one unit of its last printed digit of the exact value.
    fn assert_printed(what: &str, exact: f64, printed: f64, unit: f64) {
        assert!((exact - printed).abs() < unit, "{what}: recomputed {exact}, the lecture prints {printed}");
    }

    /// The solver against the recomputed value: nodes to 1e-8 V, currents to 1e-6 (the
    /// solver stops at a relative KCL error of 1e-7).
    fn assert_solved(what: &str, solved: f64, exact: f64, tol: f64) {
        assert!((solved - exact).abs() < tol, "{what}: solver {solved}, recomputed {exact}");
    }

    /// Two off devices under `top`: the closed form, the lecture's printed (Vx, I) and the
    /// solver. Returns the solver's solution.
    fn check_two_stack(top: f64, printed_vx: f64, printed_i: f64) -> StackSolution {
        let (vx, i) = two_stack_closed_form(top);
        assert_equal_currents(&[vx], top);
        assert_printed("Vx", vx, printed_vx, 1e-4);
        assert_printed("I", i, printed_i, 1e-4);
        let s = solve_off(2, top);
        assert_solved("Vx", s.nodes[0], vx, 1e-8);
        assert_solved("I", s.supply, i, 1e-6 * i);
        s
    }

    #[test]
    fn two_stack_matches_the_lecture() {
        let s = check_two_stack(VDD, 0.0789, 0.1199);
        assert!((s.supply - s.source_rail).abs() < 1e-9 * s.supply);
    }

    #[test]
    fn three_stack_matches_the_lecture() {
        let (vy, vx, i) = three_stack_closed_form();
        assert_equal_currents(&[vy, vx], VDD);
        assert_printed("Vy", vy, 0.00673, 1e-5);
        assert_printed("Vx", vx, 0.0851, 1e-4);
        assert_printed("I", i, 0.101, 1e-3);
        let s = solve_off(3, VDD);
        // nodes are bottom first: Vy next to ground, Vx under the top device
        assert_solved("Vy", s.nodes[0], vy, 1e-8);
        assert_solved("Vx", s.nodes[1], vx, 1e-8);
        assert_solved("I", s.supply, i, 1e-6 * i);
    }

    #[test]
    fn nand3_state_100_matches_the_lecture() {
        // top input on: the upper node sits at Vdd − Vt = 0.7 V and two off devices remain
        check_two_stack(VDD - 0.3, 0.0553, 0.1135);
    }

    /// A drain-term channel whose gate, when high, injects a fixed gate current that leaves
    /// half through each diffusion (the on device of a stack at −40 °C).
    struct LeakyGate {
        channel: crate::device::model::DrainTermModel,
        ig: f64,
    }

    impl Device for LeakyGate {
        fn currents(&self, vg: f64, vd: f64, vs: f64, vb: f64) -> crate::device::model::TerminalCurrents {
            let i = self.channel.channel(vg, vd, vs, vb);
            let ig = if vg > 0.3 { self.ig } else { 0.0 };
            crate::device::model::TerminalCurrents { d: i - ig / 2.0, g: ig, s: -i - ig / 2.0, b: 0.0 }
        }
    }

    /// [off, on, off] where the on device's gate current exceeds what the off devices leak at
    /// small node voltages: the two nodes joined by the on device must move together to mid-rail
    /// (pmos_rvt at −40 °C; node by node they stayed pinned near 0 V and Newton stalled).
    #[test]
    fn gate_current_of_an_on_device_lifts_both_nodes_together() {
        let p = SubthresholdParams { ioff: 1e-14, eta: 0.02, kgamma: 0.0, s: 0.05, vdd: 0.63 };
        let channel = crate::device::model::DrainTermModel { p, vt: 0.02, knee: 0.0 };
        let (off, on) = (LeakyGate { channel, ig: 0.0 }, LeakyGate { channel, ig: 0.8e-14 });
        let stack = Stack {
            devices: vec![&off as &dyn Device, &on, &off],
            gates: vec![0.0, 0.63, 0.0],
            v_source: 0.0,
            v_drain: 0.63,
            v_bulk: 0.0,
        };
        let s = stack.solve().unwrap();
        // both nodes well above a few VT, within femtovolts of each other
        assert!(s.nodes[0] > 0.1 && s.nodes[0] < 0.63, "{s:?}");
        assert!((s.nodes[1] - s.nodes[0]).abs() < 1e-6, "{s:?}");
        // the bottom device carries the supply current plus the gate current
        assert!((s.source_rail - s.supply - 0.8e-14).abs() < 1e-6 * 0.8e-14, "{s:?}");
    }

    #[test]
    fn deeper_stacks_leak_less() {
        let i: Vec<f64> = (1..=4).map(|d| solve_off(d, 1.0).supply).collect();
        assert!((i[0] - 1.0).abs() < 1e-12);
        assert!(i.windows(2).all(|w| w[1] < w[0]), "{i:?}");
    }
}
