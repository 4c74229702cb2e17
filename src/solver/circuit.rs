//! The circuit the own solver integrates: one cell in one state, from its CDL devices, with
//! constant device capacitances (src/solver/table.rs `fin_caps`) and the 1 fF output loads of
//! the ngspice decks. The supply, ground and inputs are fixed nodes driven by piecewise-linear
//! waveforms: the same power-up and switching sequence as `cell::leakage` (power-up start).

use anyhow::{bail, Result};

use super::table::FinCaps;
use crate::cell::catalogue::CellInfo;
use crate::cell::leakage::{pg, EDGE, OUTPUT_LOAD, POWER_UP, STEP};
use crate::cell::states::CellState;

/// A node: solved for (free) or driven (fixed).
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Node {
    Free(usize),
    Fixed(usize),
}

/// A device: its model (index into the run's device models, see [`Circuit::of`]), terminals
/// drain, gate, source, bulk.
#[derive(Clone, Debug)]
pub struct Dev {
    pub name: String,
    pub model: usize,
    pub nfin: f64,
    pub nodes: [Node; 4],
}

/// A capacitor between two nodes.
#[derive(Clone, Copy, Debug)]
pub struct Cap {
    pub a: Node,
    pub b: Node,
    pub farads: f64,
}

/// A piecewise-linear waveform: (time, volts), times ascending.
#[derive(Clone, Debug)]
pub struct Pwl(pub Vec<(f64, f64)>);

impl Pwl {
    pub fn at(&self, t: f64) -> f64 {
        let p = &self.0;
        match p.iter().position(|(pt, _)| *pt > t) {
            None => p.last().map_or(0.0, |x| x.1),
            Some(0) => p[0].1,
            Some(i) => {
                let ((t0, v0), (t1, v1)) = (p[i - 1], p[i]);
                v0 + (v1 - v0) * (t - t0) / (t1 - t0)
            }
        }
    }
}

#[derive(Clone, Debug)]
pub struct Circuit {
    /// Names of the free nodes (internal nets and outputs, lower case).
    pub free: Vec<String>,
    /// Names of the fixed nodes: VDD, VSS, then the inputs in state order.
    pub fixed: Vec<String>,
    pub waveforms: Vec<Pwl>,
    pub devices: Vec<Dev>,
    pub caps: Vec<Cap>,
    /// Output pins: free node and expected logic level.
    pub outputs: Vec<(String, usize, bool)>,
    /// Time of the end of the last input change, s.
    pub last_event: f64,
    pub vdd: f64,
}

pub const VDD: usize = 0;
pub const VSS: usize = 1;

impl Circuit {
    /// The cell in state `state`; `models` names the device models (lower case) the solver has,
    /// `caps` their capacitances per fin, in the same order. A device of a model not in `models`
    /// is an error.
    pub fn of(cell: &CellInfo, state: &CellState, vdd: f64, models: &[String], caps: &[FinCaps]) -> Result<Circuit> {
        let (vdd_pin, vss_pin) = (pg(cell, "VDD")?, pg(cell, "VSS")?);
        let mut fixed = vec![vdd_pin.to_ascii_lowercase(), vss_pin.to_ascii_lowercase()];
        fixed.extend(state.inputs.iter().map(|(p, _)| p.to_ascii_lowercase()));
        let mut waveforms = vec![Pwl(vec![(0.0, 0.0), (POWER_UP, vdd)]), Pwl(vec![(0.0, 0.0)])];
        let level = |b: bool| if b { vdd } else { 0.0 };
        let mut last_event = POWER_UP;
        for k in 0..state.inputs.len() {
            let mut pts = vec![(0.0, 0.0), (POWER_UP, level(state.sequence[0][k]))];
            for (step, w) in state.sequence.windows(2).enumerate() {
                if w[0][k] != w[1][k] {
                    let t = (step + 1) as f64 * STEP;
                    pts.push((t, level(w[0][k])));
                    pts.push((t + EDGE, level(w[1][k])));
                    last_event = last_event.max(t + EDGE);
                }
            }
            waveforms.push(Pwl(pts));
        }
        let mut free: Vec<String> = Vec::new();
        let mut node = |net: &str| -> Node {
            let n = net.to_ascii_lowercase();
            if let Some(i) = fixed.iter().position(|f| *f == n) {
                return Node::Fixed(i);
            }
            match free.iter().position(|f| *f == n) {
                Some(i) => Node::Free(i),
                None => {
                    free.push(n);
                    Node::Free(free.len() - 1)
                }
            }
        };
        let mut devices = Vec::new();
        let mut cap_list = Vec::new();
        for d in &cell.devices {
            let Some(model) = models.iter().position(|m| m.eq_ignore_ascii_case(&d.model)) else {
                bail!("cell {}: device {} has model {}, for which the solver has no tables (has {models:?})", cell.name, d.name, d.model);
            };
            if (d.l - 20e-9).abs() > 1e-12 {
                bail!("cell {}: device {} has l={} m; the solver tables are for l=20 nm", cell.name, d.name, d.l);
            }
            let nodes = [node(&d.drain), node(&d.gate), node(&d.source), node(&d.bulk)];
            let c = caps[model];
            let nfin = d.nfin as f64;
            cap_list.push(Cap { a: nodes[1], b: nodes[2], farads: nfin * c.cgs });
            cap_list.push(Cap { a: nodes[1], b: nodes[0], farads: nfin * c.cgd });
            if c.cgb > 0.0 {
                cap_list.push(Cap { a: nodes[1], b: nodes[3], farads: nfin * c.cgb });
            }
            devices.push(Dev { name: d.name.clone(), model, nfin, nodes });
        }
        let mut outputs = Vec::new();
        for (pin, want) in &state.outputs {
            match node(pin) {
                Node::Free(i) => {
                    cap_list.push(Cap { a: Node::Free(i), b: Node::Fixed(VSS), farads: OUTPUT_LOAD });
                    outputs.push((pin.clone(), i, *want));
                }
                Node::Fixed(_) => bail!("cell {}: output {pin} is a supply or input net", cell.name),
            }
        }
        // every free node needs a capacitance to ground for the transient
        let mut c_node = vec![0.0; free.len()];
        for c in &cap_list {
            for n in [c.a, c.b] {
                if let Node::Free(i) = n {
                    c_node[i] += c.farads;
                }
            }
        }
        if let Some(i) = c_node.iter().position(|c| *c <= 0.0) {
            bail!("cell {} in state {}: node {} has no capacitance", cell.name, state.label(), free[i]);
        }
        let caps = cap_list.into_iter().filter(|c| c.a != c.b).collect();
        Ok(Circuit { free, fixed, waveforms, devices, caps, outputs, last_event, vdd })
    }

    /// Times where a waveform has a corner.
    pub fn breakpoints(&self) -> Vec<f64> {
        let mut t: Vec<f64> = self.waveforms.iter().flat_map(|w| w.0.iter().map(|p| p.0)).filter(|t| *t > 0.0).collect();
        t.sort_by(f64::total_cmp);
        t.dedup_by(|a, b| (*a - *b).abs() < 1e-18);
        t
    }

    /// Voltages of the fixed nodes at `t`.
    pub fn sources(&self, t: f64) -> Vec<f64> {
        self.waveforms.iter().map(|w| w.at(t)).collect()
    }
}
