//! The VDD current of a settled cell state split into channel, junction/GIDL and gate
//! components, from measured terminal currents.
//!
//! The probe deck (decks/cell_probe.sp) is the settled operating point of decks/cell_op.sp with
//! a 0 V source in series with every terminal of every device ([`probe_subckt`]), so the
//! current into each drain, gate, source and bulk is read as a branch current.
//!
//! A device's terminal currents say how much current it passes, not which leakage path it is
//! part of: an on pmos carries, as channel current, the GIDL current of the off nmos below it.
//! So the split follows the current (flow tracing with proportional sharing): the current
//! entering the cell is labelled by origin (the VDD pin or an input driver) and mechanism
//! (channel, until it crosses a bulk or gate terminal); every net mixes what flows into it;
//! every device mixes what flows in at its terminals and passes it on; current leaving a device
//! through its bulk, or entering through its bulk, becomes junction/GIDL; through its gate,
//! gate. What leaves the cell (VSS pin, input drivers that sink current) then carries the
//! VDD current split by the mechanism that let it through. On a current path of an on pmos
//! and an off nmos whose drain leaks to its bulk, the nmos's bulk current is junction/GIDL and
//! its source current channel; an off pmos's GIDL entering at its bulk stays junction/GIDL through
//! the on nmos below.
//!
//! The closure (sum of the VDD parts that leave the cell / VDD current − 1) is not zero by
//! construction: it is the disagreement of the measured terminal currents with the rail and
//! input currents (Kirchhoff's law over all probe sources).

use std::collections::HashMap;

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use super::catalogue::CellInfo;
use crate::netlist::{ngspice_device_name, ngspice_name, to_ngspice_subckt};

/// Newton settings of the probe deck, tried in turn (shifted rails, then plain). With a 0 V
/// source on every drain and source, no operating point of DFFHQNx1 at FF −40 C converged at
/// abstol 1e-15, 1e-14 or 1e-13 A (nor with the probe nodes seeded); with sources on the bulks and
/// gates only it did. At 1e-12 A it converges in 0.1 s and its VDD current agrees with the
/// tight-tolerance operating point without probes (the Liberty's) to 0.01 %; the report
/// states that agreement for every state.
pub const PROBE_OPTIONS: [&str; 2] = ["gmin=1e-18 abstol=1e-12", "gmin=1e-15 abstol=1e-12"];

/// The VDD current of a state split by mechanism, A, and the closure of the split.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct SupplyComponents {
    pub channel: f64,
    pub gate: f64,
    pub junction: f64,
    /// (channel + gate + junction) / VDD current − 1.
    pub closure: f64,
    /// Every device's channel current and drain-source voltage at the operating point: the
    /// devices that hold a large |Vds| are the off devices that set the leakage.
    pub devices: Vec<DeviceCurrent>,
}

/// One device's channel current (magnitude of the current at its source terminal) and |Vds| at
/// a state's operating point.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct DeviceCurrent {
    pub device: String,
    pub ids: f64,
    pub vds: f64,
}

/// The channel current of `device` in instance `x<state>`: the magnitude of the measured current
/// at its source terminal (its drain current also carries the drain's junction/GIDL current).
pub fn channel_current(state: usize, device: &str, get: &dyn Fn(&str) -> Result<f64>) -> Result<f64> {
    Ok(get(&probe_vector(state, device, Terminal::Source))?.abs())
}

/// Device terminals in the order of a BSIM-CMG instance line.
const TERMINALS: [Terminal; 4] = [Terminal::Drain, Terminal::Gate, Terminal::Source, Terminal::Bulk];

#[derive(Clone, Copy, Debug, PartialEq)]
enum Terminal {
    Drain,
    Gate,
    Source,
    Bulk,
}

impl Terminal {
    fn letter(self) -> char {
        match self {
            Terminal::Drain => 'd',
            Terminal::Gate => 'g',
            Terminal::Source => 's',
            Terminal::Bulk => 'b',
        }
    }
}

/// `vq_nm4_d`: the probe source of drain of device `MM4`.
fn probe_source(device: &str, t: Terminal) -> String {
    format!("vq_{}_{}", ngspice_device_name(device).to_ascii_lowercase(), t.letter())
}

fn probe_node(device: &str, t: Terminal) -> String {
    format!("q_{}_{}", ngspice_device_name(device).to_ascii_lowercase(), t.letter())
}

/// The cell subckt with a 0 V source from each device terminal's net to the terminal: a
/// positive branch current flows into the device.
pub fn probe_subckt(cell: &CellInfo) -> String {
    let mut sub = cell.subckt();
    let mut sources = String::new();
    for d in &mut sub.devices {
        let name = d.name.clone();
        for (t, net) in TERMINALS.into_iter().zip([&mut d.drain, &mut d.gate, &mut d.source, &mut d.bulk]) {
            sources.push_str(&format!("{} {} {} 0\n", probe_source(&name, t), ngspice_name(net), probe_node(&name, t)));
            *net = probe_node(&name, t);
        }
    }
    let text = to_ngspice_subckt(&sub);
    let end = text.rfind(".ends").unwrap_or(text.len());
    format!("{}{sources}{}", &text[..end], &text[end..])
}

/// Vector name of the probe current into terminal `t` of `device` in instance `x<state>`.
fn probe_vector(state: usize, device: &str, t: Terminal) -> String {
    format!("i(v.x{state}.{})", probe_source(device, t))
}

/// Every probe current of the instances `ids`.
pub fn probe_vectors(cell: &CellInfo, ids: &[usize]) -> Vec<String> {
    ids.iter()
        .flat_map(|&s| cell.devices.iter().flat_map(move |d| TERMINALS.into_iter().map(move |t| probe_vector(s, &d.name, t))))
        .collect()
}

/// What a state's instance exchanges with the outside: current into the VDD pin, out of the VSS
/// pin, and into each input pin (by CDL port name).
pub struct PortCurrents<'a> {
    pub vdd_pin: &'a str,
    pub vss_pin: &'a str,
    pub i_vdd: f64,
    pub i_vss: f64,
    pub inputs: Vec<(&'a str, f64)>,
}

/// Splits the VDD current of instance `state`, reading probe currents with `get`.
pub fn split(cell: &CellInfo, state: usize, ports: &PortCurrents, get: &dyn Fn(&str) -> Result<f64>) -> Result<SupplyComponents> {
    let mut devices = Vec::with_capacity(cell.devices.len());
    for d in &cell.devices {
        let nets = [&d.drain, &d.gate, &d.source, &d.bulk].map(|n| n.to_ascii_lowercase());
        let mut currents = [0.0; 4];
        for (k, t) in TERMINALS.into_iter().enumerate() {
            currents[k] = get(&probe_vector(state, &d.name, t))?;
        }
        devices.push(ProbedDevice { nets, currents });
    }
    trace(&devices, ports).with_context(|| format!("cell {}, instance {state}: tracing the VDD current", cell.name))
}

/// One device: its terminals' nets and the measured currents into them (drain, gate, source, bulk).
struct ProbedDevice {
    nets: [String; 4],
    currents: [f64; 4],
}

/// Origin × mechanism: index `origin * 3 + mechanism`.
type Mix = [f64; 6];
const CHANNEL: usize = 0;
const JUNCTION: usize = 1;
const GATE: usize = 2;
const FROM_VDD: usize = 0;
const FROM_INPUT: usize = 1;

fn pure(origin: usize) -> Mix {
    let mut m = [0.0; 6];
    m[origin * 3 + CHANNEL] = 1.0;
    m
}

/// Current crossing a bulk or gate terminal takes that mechanism, keeping its origin.
fn relabel(m: &Mix, t: Terminal) -> Mix {
    let to = match t {
        Terminal::Bulk => JUNCTION,
        Terminal::Gate => GATE,
        Terminal::Drain | Terminal::Source => return *m,
    };
    let mut out = [0.0; 6];
    for origin in 0..2 {
        out[origin * 3 + to] = m[origin * 3..origin * 3 + 3].iter().sum();
    }
    out
}

fn add(acc: &mut Mix, m: &Mix, w: f64) {
    for (a, x) in acc.iter_mut().zip(m) {
        *a += w * x;
    }
}

/// Fixed-point iterations of the flow tracing (each device passes the mixes one net further;
/// the longest path in these cells is a handful of devices).
const MAX_SWEEPS: usize = 1000;
const MIX_TOL: f64 = 1e-12;

fn trace(devices: &[ProbedDevice], ports: &PortCurrents) -> Result<SupplyComponents> {
    let mut index: HashMap<String, usize> = HashMap::new();
    for d in devices {
        for n in &d.nets {
            let len = index.len();
            index.entry(n.clone()).or_insert(len);
        }
    }
    let net = |name: &str| index.get(&name.to_ascii_lowercase()).copied();
    let vdd = net(ports.vdd_pin).context("VDD pin is on no device terminal")?;
    let vss = net(ports.vss_pin).context("VSS pin is on no device terminal")?;
    // current entering each net from outside the devices, with its mix
    let mut external: Vec<(usize, f64, Mix)> = vec![(vdd, ports.i_vdd, pure(FROM_VDD))];
    // current leaving the cell at each net (to the VSS rail, to input drivers)
    let mut sinks: Vec<(usize, f64)> = vec![(vss, ports.i_vss)];
    for (pin, i) in &ports.inputs {
        let Some(n) = net(pin) else { continue };
        if *i > 0.0 {
            external.push((n, *i, pure(FROM_INPUT)));
        } else {
            sinks.push((n, -i));
        }
    }
    let mut mix = vec![[0.0; 6]; index.len()];
    let mut converged = false;
    for _ in 0..MAX_SWEEPS {
        let mut inflow = vec![[0.0; 6]; index.len()];
        let mut amount = vec![0.0; index.len()];
        for &(n, i, m) in &external {
            if i > 0.0 {
                add(&mut inflow[n], &m, i);
                amount[n] += i;
            }
        }
        for d in devices {
            let nets: Vec<usize> = d.nets.iter().map(|n| index[n]).collect();
            let (mut inside, mut total) = ([0.0; 6], 0.0);
            for (k, t) in TERMINALS.into_iter().enumerate() {
                if d.currents[k] > 0.0 {
                    add(&mut inside, &relabel(&mix[nets[k]], t), d.currents[k]);
                    total += d.currents[k];
                }
            }
            if total <= 0.0 {
                continue;
            }
            inside.iter_mut().for_each(|x| *x /= total);
            for (k, t) in TERMINALS.into_iter().enumerate() {
                if d.currents[k] < 0.0 {
                    add(&mut inflow[nets[k]], &relabel(&inside, t), -d.currents[k]);
                    amount[nets[k]] -= d.currents[k];
                }
            }
        }
        let mut change: f64 = 0.0;
        for n in 0..mix.len() {
            let new = if amount[n] > 0.0 { inflow[n].map(|x| x / amount[n]) } else { [0.0; 6] };
            change = new.iter().zip(&mix[n]).map(|(a, b)| (a - b).abs()).fold(change, f64::max);
            mix[n] = new;
        }
        if change < MIX_TOL {
            converged = true;
            break;
        }
    }
    if !converged {
        bail!("the flow tracing did not converge in {MAX_SWEEPS} sweeps");
    }
    let mut part = [0.0; 3];
    for &(n, i) in &sinks {
        for (m, p) in part.iter_mut().enumerate() {
            *p += i * mix[n][FROM_VDD * 3 + m];
        }
    }
    let [channel, junction, gate] = part;
    Ok(SupplyComponents { channel, gate, junction, closure: (channel + junction + gate) / ports.i_vdd - 1.0, devices: Vec::new() })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn dev(nets: [&str; 4], currents: [f64; 4]) -> ProbedDevice {
        ProbedDevice { nets: nets.map(String::from), currents }
    }

    /// An inverter with its output high: the on pmos carries 10 pA of channel leakage of the
    /// off nmos, 3 pA of that nmos's drain-bulk GIDL and 1 pA of the gate current of an
    /// nmos that the output drives; 2 pA of the pmos's own GIDL enters at its bulk and leaves
    /// through the on nmos driven by the output.
    #[test]
    fn tracing_labels_each_path_by_its_leaking_terminal() {
        let p = 1e-12;
        let devices = [
            // pmos, gate at the input (low), source and bulk on VDD, drain on Y
            dev(["y", "a", "vdd", "vdd"], [-14.0 * p, 0.0, 14.0 * p, 0.0]),
            // off nmos: drain on Y, source and bulk on VSS
            dev(["y", "a", "vss", "vss"], [13.0 * p, 0.0, -10.0 * p, -3.0 * p]),
            // on nmos driven by Y: 1 pA in at its gate; its drain sits on node Z
            dev(["z", "y", "vss", "vss"], [2.0 * p, 1.0 * p, -3.0 * p, 0.0]),
            // off pmos on Z: 2 pA GIDL from its bulk (VDD) into Z
            dev(["z", "vdd", "vdd", "vdd"], [-2.0 * p, 0.0, 0.0, 2.0 * p]),
        ];
        let ports = PortCurrents { vdd_pin: "VDD", vss_pin: "VSS", i_vdd: 16.0 * p, i_vss: 16.0 * p, inputs: vec![("A", 0.0)] };
        let c = trace(&devices, &ports).unwrap();
        assert!((c.channel - 10.0 * p).abs() < 1e-20, "{c:?}");
        assert!((c.junction - 5.0 * p).abs() < 1e-20, "{c:?}");
        assert!((c.gate - 1.0 * p).abs() < 1e-20, "{c:?}");
        assert!(c.closure.abs() < 1e-9);
    }

    /// A mismatch between the probe currents and the rail shows in the closure.
    #[test]
    fn closure_shows_unbalanced_probes() {
        let p = 1e-12;
        let devices = [dev(["y", "a", "vdd", "vdd"], [-10.0 * p, 0.0, 10.0 * p, 0.0]), dev(["y", "a", "vss", "vss"], [10.0 * p, 0.0, -10.0 * p, 0.0])];
        let ports = PortCurrents { vdd_pin: "vdd", vss_pin: "vss", i_vdd: 11.0 * p, i_vss: 10.0 * p, inputs: vec![] };
        let c = trace(&devices, &ports).unwrap();
        assert!((c.closure + 1.0 / 11.0).abs() < 1e-9, "{c:?}");
    }
}
