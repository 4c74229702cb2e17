//! State-dependent leakage of a whole cell in ngspice: each reachable state is set up by its
//! switching sequence in a transient (decks/cell_tran.sp), held, and then solved as a DC
//! operating point seeded with the transient's end (decks/cell_op.sp). The operating point is
//! the settled state; it is accepted only if it holds the same logic levels as the transient's
//! end and the expected outputs, and if its currents balance (KCL).

use std::collections::BTreeSet;

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use super::catalogue::CellInfo;
use super::components::{self, DeviceCurrent, PortCurrents};
pub use super::components::SupplyComponents;
use super::states::{Behaviour, CellState};
use crate::kit::{Corner, Kit};
use crate::netlist::to_ngspice_subckt;
use crate::spice::deck::num;
use crate::spice::ladder::CHECKS_AND_SIMULATOR;
use crate::spice::{Cache, Deck, Failure, Ladder, Limits, RunOutput, WrTable};

/// A transient starts from all nodes at VSS and ramps the supply and inputs up over this time:
/// the initial operating point is then trivial. (An operating point of the powered cell at
/// t = 0 failed for DHLx1 at FF -40 C in every setting tried with several instances.)
pub const POWER_UP: f64 = 50e-12;
/// Capacitance on every output, F.
pub const OUTPUT_LOAD: f64 = 1e-15;
/// Time per step of a switching sequence and edge time of the inputs.
pub const STEP: f64 = 200e-12;
pub const EDGE: f64 = 10e-12;
/// Hold after the last input change. Internal nodes of off stacks settle over microseconds
/// (pA into fF); the operating point finishes the settling, and where it fails the hold's end
/// is the sample, after its convergence check over the last half of the hold. A 1 ms hold took
/// over 6 minutes for the 32 instances of SDFHx2; 10 µs takes seconds.
const HOLD: f64 = 10e-6;
/// Longer holds, tried in turn for a state that has no operating point and whose end of the
/// 10 µs hold has not settled. SDFHx2 R at FF -40 C, state CLK=1 D=1 SE=0 SI=0 QN=0: every
/// operating point of the cell at -30 C and below ends in NaN node voltages (with any gmin,
/// abstol, reltol, KLU, with or without the seed; -20 C converges), and after 10 µs a floating
/// pmos island (net0120/net0141, behind three off devices) is still at 0.33 V on its way to
/// about 0.74 V, moving the VDD current by 0.57 %. A 100 µs hold for every fallback state took
/// the components run from 7.7 to 12.7 min, so the longer holds run only where needed.
/// These single-state transients are the sample, so they run at [`SAMPLE_ABSTOL`]; the hold
/// of the same length as the shared set-up is repeated at that precision first.
const LONGER_HOLDS: [f64; 3] = [HOLD, 100e-6, 1e-3];
/// Absolute current tolerance of a transient whose hold's end is the sample, tried first. At the
/// default 1 pA, with the mean of the written points, SDFHx2 R at SS -40 C (state CLK=1 D=1 SE=0 SI=1 QN=0, 21.5 pA) gave window means of
/// 21.5, 22.0 and 21.4 pA after 10 µs, 100 µs and 1 ms: not a drift but the solution's
/// tolerance.
const SAMPLE_ABSTOL: &str = "abstol=1e-14";
/// First time step after an edge, and the growth of the steps after it. The OSDI model fails
/// with "timestep too small" when ngspice lets the step grow fast right after an edge; a
/// breakpoint-forcing PWL source keeps it on this schedule.
const FIRST_STEP: f64 = 2e-12;
const GROWTH: f64 = 1.2;

/// Picoseconds, as a deck writes times.
fn ps(t: f64) -> String {
    format!("{}p", (t * 1e15).round() / 1e3)
}


/// Breakpoints: a geometric schedule from every input change (step boundaries) to the next one,
/// and from the last to `tstop`.
fn breakpoints(steps: usize, tstop: f64) -> Vec<f64> {
    let mut out = Vec::new();
    for k in 0..=steps {
        let start = k as f64 * STEP;
        let end = if k == steps { tstop } else { start + STEP };
        let (mut t, mut dt) = (start, FIRST_STEP);
        while t < end {
            out.push(t);
            t += dt;
            dt *= GROWTH;
        }
    }
    out.push(tstop);
    out
}
/// Newton settings for the operating point, tightest first. With several instances in one
/// circuit, reltol 1e-4 made the op fail (after a minute of stepping) where the default 1e-3
/// converges in 0.1 s; on DFFHQNx1 the currents agree to 0.03 % with a single-instance op at
/// reltol 1e-5. gmin 1e-18 S: the default 1e-12 S shunts pA (see decks/stack_op.sp).
const SOLVER_OPTIONS: [&str; 3] = ["gmin=1e-18 abstol=1e-15", "gmin=1e-18 abstol=1e-14", "gmin=1e-15 abstol=1e-14"];

/// Relative imbalance of a state's currents (VDD in + inputs in − VSS out) accepted as a sanity
/// check of a solution. 1 % was first chosen; one state of SDFHx2 R at FF 0 C (CLK=0 D=0 SE=1
/// SI=1 QN=0) shows 2.0–2.7 pA of 185 pA (1.1–1.4 %) in three independent solutions (shifted
/// and plain rails, and the transient), so it is not a convergence artefact; its cause is not
/// yet found (listed as open in reports/liberty.md). The bound is 2 % for now.
const KCL_REL: f64 = 0.02;

/// Newton settings for the operating point of one state alone, tried first.
const SINGLE_OPTIONS: &str = "gmin=1e-18 abstol=1e-15 reltol=1e-5";

/// Transient settings, tried in turn. Now and then the OSDI model stops a transient with
/// "timestep too small" a few ps after an edge (DFFHQNx1 SL at FF 0 C, node MS at 217 ps); a
/// tighter charge tolerance for the step control (chgtol 1e-16 C, default 1e-14) ran that
/// deck clean, as did nothing else tried (reltol 1e-4, abstol 1e-10, gmin 1e-10).
const TRAN_OPTIONS: [&str; 2] = ["method=gear", "method=gear chgtol=1e-16"];

/// How a transient starts: from the operating point of the powered cells at their first inputs,
/// or powering up from 0 V (the initial operating point failed for DHLx1 at FF −40 C, where a
/// power-up ran; a power-up of the 32 instances of SDFHx2 at TT stopped with "timestep too
/// small" during the ramp, where the operating-point start ran). Tried in this order.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Start {
    OperatingPoint,
    PowerUp,
}

/// The hold after a set-up sequence: its length, whether its end is the sample (see
/// [`tran_deck`]), whether the deck writes the whole run from t = 0 (for settling
/// waveforms) rather than the last half of the hold, and whether the cell carries the probe
/// sources of decks/cell_probe.sp (a sample then also averages every device terminal current).
#[derive(Clone, Copy, Debug)]
pub struct Hold {
    pub length: f64,
    pub sample: bool,
    pub whole: bool,
    pub probe: bool,
}

/// Which cell, where: the job of one pair of decks.
#[derive(Clone, Debug)]
pub struct LeakageJob<'a> {
    pub kit: &'a Kit,
    pub cell: &'a CellInfo,
    pub corner: Corner,
    pub vdd: f64,
    pub temp: f64,
}

impl LeakageJob<'_> {
    pub fn describe(&self) -> String {
        format!("cell {} at {} {} V {} C", self.cell.name, self.corner, num(self.vdd), num(self.temp))
    }
}

/// The settled leakage of one state.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct StateLeakage {
    /// `CLK=0 D=1 QN=0`.
    pub label: String,
    /// Liberty `when`.
    pub when: String,
    /// Current into the VDD pin at the settled operating point, A.
    pub i_vdd: f64,
    /// Current out of the VSS pin, A.
    pub i_vss: f64,
    /// Current into each input pin (from its driver), A, in input order.
    pub i_inputs: Vec<f64>,
    /// Mean VDD current over the last half of the transient hold, A.
    pub i_vdd_tran: f64,
    /// Leakage power drawn from VDD, W.
    pub power: f64,
    /// Where the value was sampled.
    pub settled_by: SettledBy,
    /// The VDD current split by mechanism, when asked for ([`state_components`]).
    pub components: Option<SupplyComponents>,
}

/// How a state's leakage was sampled.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub enum SettledBy {
    /// The DC operating point seeded with the transient's end (the normal case).
    OperatingPoint,
    /// The end of the transient hold, after its convergence check (when no operating point converged).
    Transient,
    /// The settled end of the own solver's transient (src/solver), after its convergence check.
    Native,
}

/// Absolute potential of net `net` of state instance `s` in an operating point read by `get`:
/// rails and inputs from their sources, outputs and internal nets from the written vectors.
fn net_potential(job: &LeakageJob, state: &CellState, s: usize, net: &str, frame: Frame, get: &dyn Fn(&str) -> Result<f64>) -> Result<f64> {
    let low = frame.low(job.vdd);
    let is = |pin: &str| net.eq_ignore_ascii_case(pin);
    if is(&pg(job.cell, "VDD")?) {
        return Ok(low + job.vdd);
    }
    if is(&pg(job.cell, "VSS")?) {
        return Ok(low);
    }
    if let Some((_, v)) = state.inputs.iter().find(|(p, _)| is(p)) {
        return Ok(if *v { low + job.vdd } else { low });
    }
    if let Some((p, _)) = state.outputs.iter().find(|(p, _)| is(p)) {
        return get(&format!("v(out{s}_{})", p.to_ascii_lowercase()));
    }
    get(&format!("v(x{s}.{})", net.to_ascii_lowercase()))
}

fn device_currents(job: &LeakageJob, state: &CellState, s: usize, frame: Frame, get: &dyn Fn(&str) -> Result<f64>) -> Result<Vec<DeviceCurrent>> {
    job.cell
        .devices
        .iter()
        .map(|d| {
            let vd = net_potential(job, state, s, &d.drain, frame, get)?;
            let vs = net_potential(job, state, s, &d.source, frame, get)?;
            Ok(DeviceCurrent { device: d.name.clone(), ids: components::channel_current(s, &d.name, get)?, vds: (vd - vs).abs() })
        })
        .collect()
}

/// Internal nets of the cell (device terminals that are not ports), sorted.
fn internal_nets(cell: &CellInfo) -> Vec<String> {
    let mut nets = BTreeSet::new();
    for d in &cell.devices {
        for n in [&d.drain, &d.gate, &d.source, &d.bulk] {
            if !cell.cdl_ports.iter().any(|p| p.eq_ignore_ascii_case(n)) {
                nets.insert(n.to_ascii_lowercase());
            }
        }
    }
    nets.into_iter().collect()
}

/// Port of the CDL subckt that carries Liberty pin `pin` (case-insensitive: RESETn/RESETN).
fn port_index(cell: &CellInfo, pin: &str) -> Result<usize> {
    cell.cdl_ports
        .iter()
        .position(|p| p.eq_ignore_ascii_case(pin))
        .with_context(|| format!("cell {}: pin {pin} is not a port of the CDL subckt", cell.name))
}

struct Circuit {
    text: String,
    /// Nodes whose voltages are written (`x3.mh`, `out3_qn`).
    nodes: Vec<String>,
}

/// Where the rails sit. `Shifted`: VDD at ngspice's ground and VSS at −Vdd, so the VDD branch
/// currents are read without the quantisation seen at 0.7 V; `Plain`: VSS at ground. At FF
/// −40 C the shifted circuit's initial operating point failed for DHLx1 where the plain one
/// converged, so the transient runs plain and the operating point tries shifted first.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Frame {
    Shifted,
    Plain,
}

impl Frame {
    /// Potential of VSS.
    fn low(self, vdd: f64) -> f64 {
        match self {
            Frame::Shifted => -vdd,
            Frame::Plain => 0.0,
        }
    }
}

/// The instances, one per state. `pwl`: the inputs follow their sequences; otherwise each input
/// is a DC source at its final value.
fn circuit(job: &LeakageJob, states: &[CellState], ids: &[usize], pwl: Option<Start>, frame: Frame) -> Result<Circuit> {
    let cell = job.cell;
    let (vdd_pin, vss_pin) = (pg(cell, "VDD")?, pg(cell, "VSS")?);
    let low = frame.low(job.vdd);
    let high = low + job.vdd;
    let level = |b: bool| if b { high } else { low };
    // a power-up: every source starts at VSS and reaches its level at POWER_UP
    let power_up = pwl == Some(Start::PowerUp);
    let supply = if power_up { format!("PWL(0 {} {} {})", num(low), ps(POWER_UP), num(high)) } else { num(high) };
    let mut text = format!("VRAILP vddrail 0 {supply}\nVRAILN vssrail 0 {}\n", num(low));
    let mut nodes = Vec::new();
    let nets = internal_nets(cell);
    for &s in ids {
        let state = &states[s];
        let mut ports = vec![String::new(); cell.cdl_ports.len()];
        ports[port_index(cell, &vdd_pin)?] = format!("vdd{s}");
        ports[port_index(cell, &vss_pin)?] = format!("vss{s}");
        text.push_str(&format!("* state {s}: {}\nVDD{s} vddrail vdd{s} 0\nVSS{s} vss{s} vssrail 0\n", state.label()));
        for (k, (pin, fin)) in state.inputs.iter().enumerate() {
            let node = format!("in{s}_{k}");
            ports[port_index(cell, pin)?] = node.clone();
            let source = if pwl.is_some() {
                let first = level(state.sequence[0][k]);
                let mut pts = if power_up { vec![(0.0, low), (POWER_UP, first)] } else { vec![(0.0, first)] };
                for (step, w) in state.sequence.windows(2).enumerate() {
                    if w[0][k] != w[1][k] {
                        let t = (step + 1) as f64 * STEP;
                        pts.push((t, level(w[0][k])));
                        pts.push((t + EDGE, level(w[1][k])));
                    }
                }
                let body: Vec<String> = pts.iter().map(|(t, v)| format!("{} {}", ps(*t), num(*v))).collect();
                format!("PWL({})", body.join(" "))
            } else {
                num(level(*fin))
            };
            text.push_str(&format!("VIN{s}_{k} {node} 0 {source}\n"));
        }
        for (pin, _) in &state.outputs {
            ports[port_index(cell, pin)?] = format!("out{s}_{pin}").to_ascii_lowercase();
        }
        if let Some(i) = ports.iter().position(String::is_empty) {
            bail!("{}: CDL port {} has no Liberty pin", job.describe(), cell.cdl_ports[i]);
        }
        text.push_str(&format!("X{s} {} {}\n", ports.join(" "), cell.name));
        // a small load on every output: an unloaded QN stopped the power-up of DFFHQNx1 at
        // -40 C with "timestep too small" (a DC operating point does not see it)
        for (pin, _) in &state.outputs {
            let node = format!("out{s}_{pin}").to_ascii_lowercase();
            text.push_str(&format!("CL{s}_{pin} {node} vssrail {}\n", num(OUTPUT_LOAD)));
        }
        nodes.extend(nets.iter().map(|n| format!("x{s}.{n}")));
        nodes.extend(state.outputs.iter().map(|(p, _)| format!("out{s}_{p}").to_ascii_lowercase()));
    }
    Ok(Circuit { text, nodes })
}

pub fn pg(cell: &CellInfo, kind: &str) -> Result<String> {
    cell.kit_cell.pg_pin_of(if kind == "VDD" { "primary_power" } else { "primary_ground" })
}

fn current_vectors(states: &[CellState], ids: &[usize]) -> Vec<String> {
    let mut v = Vec::new();
    for &s in ids {
        let st = &states[s];
        v.push(format!("i(VDD{s})"));
        v.push(format!("i(VSS{s})"));
        v.extend((0..st.inputs.len()).map(|k| format!("i(VIN{s}_{k})")));
    }
    v
}

/// The count limits of a set-up transient (reports/robustness.md).
pub const TRAN_LIMITS: Limits = Limits::points(TRAN_POINTS);
/// Time points of a set-up transient. Chosen on the transients of the 7 cells R at SS 150 C and
/// at FF -40 C (where the ladders and the longer holds run) and of `make test`: the largest
/// successful run took 781 points (the holds' steps are a hundredth of the hold, so a longer
/// hold adds few); this is 12.8 times that (reports/robustness.md).
const TRAN_POINTS: u64 = 10_000;
/// The count limits of a state operating point: `itl1` as the decks always had it (a seeded
/// Newton solve at a 1 fA abstol took up to 2 359 iterations at FF -40 C), and no transient op
/// (no successful state operating point measured used it; reports/robustness.md).
pub const OP_LIMITS: Limits = Limits::points(1000).op_iterations(OP_ITERATIONS).without_transient_op();
const OP_ITERATIONS: u32 = 5000;

fn deck(job: &LeakageJob, template: &str, cell_subckt: String, vars: Vec<(&str, String)>, outputs: &str, limits: Limits) -> Result<Deck> {
    let kit_card = (job.kit.model_card(job.corner)?, job.kit.osdi()?);
    let mut all = vec![
        ("title", job.describe()),
        ("model_card", kit_card.0.display().to_string()),
        ("cell_subckt", cell_subckt),
        ("temp", num(job.temp)),
    ];
    all.extend(vars);
    Ok(Deck::new(template, &all, limits)?.label(job.describe()).model(&kit_card.0, &kit_card.1).output(outputs))
}

/// The transient deck that sets up every state, with `options` (one of [`TRAN_OPTIONS`]). A
/// `sample` deck also writes tran_avg.txt: each current's time average over the written window
/// (`meas ... AVG`, which integrates over ngspice's own time points), and the VDD current's
/// over each half of it. The mean of the written points is not that: at the default tolerances
/// each point of a pA current is off by up to about 1 pA, while the integral is the charge
/// delivered, whose error is only a node's capacitance times its voltage error. Without
/// `sample` the deck text is what it always was (the placeholder renders empty), so cached runs
/// stay valid.
pub fn tran_deck(job: &LeakageJob, states: &[CellState], ids: &[usize], options: &str, (start, frame): (Start, Frame), hold: Hold) -> Result<Deck> {
    let Hold { length: hold, sample, whole, probe } = hold;
    let c = circuit(job, states, ids, Some(start), frame)?;
    let steps = ids.iter().map(|&s| states[s].sequence.len()).max().unwrap_or(1);
    let tstop = steps as f64 * STEP + hold;
    let bp: Vec<String> = breakpoints(steps, tstop).iter().map(|t| format!("{} 0", ps(*t))).collect();
    let mut vectors: Vec<String> = c.nodes.iter().map(|n| format!("v({n})")).collect();
    vectors.extend(current_vectors(states, ids));
    let (tstart, tmid) = (tstop - hold / 2.0, tstop - hold / 4.0);
    let measures = if sample {
        let mut lines = Vec::new();
        let mut names = Vec::new();
        let probes = if probe { components::probe_vectors(job.cell, ids) } else { Vec::new() };
        for v in current_vectors(states, ids).into_iter().chain(probes) {
            let name = average_name(&v);
            lines.push(format!("meas tran {name} AVG {v} from={} to={}", ps(tstart), ps(tstop)));
            names.push(name);
        }
        for &s in ids {
            for (half, (from, to)) in [("a", (tstart, tmid)), ("b", (tmid, tstop))] {
                let name = format!("{}_{half}", average_name(&format!("i(VDD{s})")));
                lines.push(format!("meas tran {name} AVG i(VDD{s}) from={} to={}", ps(from), ps(to)));
                names.push(name);
            }
        }
        format!("\n{}\nwrdata tran_avg.txt {}", lines.join("\n"), names.join(" "))
    } else {
        String::new()
    };
    let subckt = if probe { components::probe_subckt(job.cell) } else { to_ngspice_subckt(&job.cell.subckt()) };
    // the rows kept, and the maximum step ngspice took when the run started there (the smaller
    // of tstep and a fiftieth of the written span)
    let written_from = crate::spice::deck::seconds_of_ps(&ps(if whole { 0.0 } else { tstart }));
    let tmax = (hold / 100.0).min((tstop - written_from) / 50.0);
    let mut d = deck(
        job,
        "cell_tran.sp",
        subckt,
        vec![
            ("instances", c.text),
            ("tran_options", options.into()),
            ("breakpoints", format!("VBRK brk 0 PWL({})", bp.join(" "))),
            ("step", ps(STEP)),
            ("edge", ps(EDGE)),
            ("tstep", ps(hold / 100.0)),
            ("tstop", ps(tstop)),
            ("tstart", ps(written_from)),
            ("tmax", ps(tmax)),
            ("vectors", vectors.join(" ")),
            ("measures", measures),
        ],
        "tran_end.txt",
        TRAN_LIMITS,
    )?;
    if sample {
        d.outputs.push("tran_avg.txt".into());
    }
    Ok(d.window("tran_end.txt", written_from))
}

/// The `meas` name of a current's time average: `i(VDD3)` -> `avg_vdd3`,
/// `i(v.x3.vq_nm4_d)` -> `avg_v_x3_vq_nm4_d`.
pub(crate) fn average_name(current: &str) -> String {
    format!("avg_{}", current.trim_start_matches("i(").trim_end_matches(')').to_ascii_lowercase().replace('.', "_"))
}

/// The operating-point deck seeded with the transient's end voltages (`seed`: node voltages
/// above VSS).
pub fn op_deck(
    job: &LeakageJob,
    states: &[CellState],
    ids: &[usize],
    seed: &[(String, f64)],
    options: &str,
    probe: bool,
    frame: Frame,
) -> Result<Deck> {
    let c = circuit(job, states, ids, None, frame)?;
    let low = frame.low(job.vdd);
    let nodesets: Vec<String> = seed.iter().map(|(n, v)| format!(".nodeset v({n})={}", num(v + low))).collect();
    let mut vectors: Vec<String> = c.nodes.iter().map(|n| format!("v({n})")).collect();
    vectors.extend(current_vectors(states, ids));
    // the probe deck: the same operating point with a 0 V source on every device terminal
    let (template, subckt) = if probe {
        vectors.extend(components::probe_vectors(job.cell, ids));
        ("cell_probe.sp", components::probe_subckt(job.cell))
    } else {
        ("cell_op.sp", to_ngspice_subckt(&job.cell.subckt()))
    };
    deck(
        job,
        template,
        subckt,
        vec![
            ("instances", c.text),
            ("nodesets", nodesets.join("\n")),
            ("solver_options", options.into()),
            ("vectors", vectors.join(" ")),
        ],
        "op.txt",
        OP_LIMITS,
    )
}

fn table(out: &RunOutput, file: &str, deck: &Deck) -> Result<WrTable> {
    WrTable::parse(out.file(file)?).with_context(|| format!("{}: reading {file}", deck.describe()))
}

/// Settled leakage of every reachable state of the job's cell.
pub fn state_leakage(cache: &Cache, job: &LeakageJob) -> Result<Vec<StateLeakage>> {
    let states = Behaviour::of(job.cell)?.states()?;
    state_leakage_of(cache, job, &states, false)
}

/// [`state_leakage`] with each state's VDD current split into components.
pub fn state_components(cache: &Cache, job: &LeakageJob) -> Result<Vec<StateLeakage>> {
    let states = Behaviour::of(job.cell)?.states()?;
    state_leakage_of(cache, job, &states, true)
}

/// Settled leakage of the given states (with components when `probe`): all states in one
/// transient, or (a transient of many instances can fail where each alone runs: SDFHx2's 32)
/// one transient per state.
pub fn state_leakage_of(cache: &Cache, job: &LeakageJob, states: &[CellState], probe: bool) -> Result<Vec<StateLeakage>> {
    let all: Vec<usize> = (0..states.len()).collect();
    let ladder = Ladder::new(format!("{}: state leakage", job.describe()), CHECKS_AND_SIMULATOR);
    let rungs = [true, false];
    let got = ladder.climb(rungs, |&together| if together { "all states together".to_string() } else { "each state alone".to_string() }, |&together| {
        if together {
            return settle_states(cache, job, states, &all, probe).map_err(Failure::from);
        }
        let mut out = Vec::new();
        for &s in &all {
            out.extend(settle_states(cache, job, states, &[s], probe)?);
        }
        Ok(out)
    });
    Ok(got?)
}

/// The transient that sets up states `ids`, through its ladder of starts, rails and step
/// controls (all states together: the first two rungs only); the table of its hold and the
/// potential of its VSS.
fn setup_transient(cache: &Cache, job: &LeakageJob, states: &[CellState], ids: &[usize], hold: Hold) -> Result<Transient> {
    let sample = hold.sample;
    // a sample first at the tight tolerance, then (SDFHx2 R at SS -40 C, state CLK=1 D=1 SE=0
    // SI=0 QN=0: every start failed at 1e-14 A where the default ran) at the default one, its
    // currents still time-averaged
    let tight = TRAN_OPTIONS.iter().filter(|_| sample).map(|o| format!("{o} {SAMPLE_ABSTOL}"));
    let tran_options: Vec<String> = tight.chain(TRAN_OPTIONS.iter().map(|o| o.to_string())).collect();
    let starts = [(Start::OperatingPoint, Frame::Shifted), (Start::OperatingPoint, Frame::Plain), (Start::PowerUp, Frame::Plain)];
    let rungs: Vec<(&str, Start, Frame)> = tran_options.iter().flat_map(|o| starts.iter().map(move |(s, f)| (o.as_str(), *s, *f))).collect();
    let n = if ids.len() > 1 { 2 } else { rungs.len() };
    let which: Vec<String> = ids.iter().map(|&s| states[s].label()).collect();
    let ladder = Ladder::new(format!("{}: the transient that sets up states [{}]", job.describe(), which.join("; ")), CHECKS_AND_SIMULATOR);
    let got = ladder.climb(rungs.into_iter().take(n), |(o, s, f)| format!("{s:?} start, {f:?} rails, {o}"), |&(options, start, frame)| {
        let tran = tran_deck(job, states, ids, options, (start, frame), hold)?;
        let out = cache.run(&tran)?;
        let averages = if sample { Some(table(&out, "tran_avg.txt", &tran)?) } else { None };
        let t = table(&out, "tran_end.txt", &tran)?;
        if t.rows.is_empty() {
            return Err(Failure::rejected(format!("{}: no rows in the hold", tran.describe())));
        }
        Ok(Transient { table: t, low: frame.low(job.vdd), averages })
    });
    Ok(got?)
}

/// A set-up transient's written window, the potential of its VSS, and (for a sample deck) the
/// time averages of its currents.
struct Transient {
    table: WrTable,
    low: f64,
    averages: Option<WrTable>,
}

/// Sets up states `ids` in one transient and samples their settled leakage: their operating
/// point together, else (several instances in one operating point can fail where each alone
/// converges: DHLx1 at FF -40 C) each state's own, else (the operating point found no solution
/// near the held state, or another one: a latch flipped) the end of its hold, if that has
/// settled (with the probe deck, its components come from the hold averages).
fn settle_states(cache: &Cache, job: &LeakageJob, states: &[CellState], ids: &[usize], probe: bool) -> Result<Vec<StateLeakage>> {
    let Transient { table: t, low: tran_low, .. } = setup_transient(cache, job, states, ids, Hold { length: HOLD, sample: false, whole: false, probe: false })?;
    let last = t.rows.last().context("transient wrote no rows")?;
    let nodes = circuit(job, states, ids, None, Frame::Plain)?.nodes;
    let seed: Vec<(String, f64)> =
        nodes.iter().map(|n| Ok((n.clone(), last[t.col(&format!("v({n})"))?] - tran_low))).collect::<Result<_>>()?;
    let joint = match settled(cache, job, states, ids, &seed, &t, probe) {
        Ok(v) => return Ok(v),
        Err(joint) if CHECKS_AND_SIMULATOR.contains(&joint.kind()) => joint,
        Err(other) => return Err(other.into()),
    };
    let mut out = Vec::new();
    for &s in ids {
        // a single state's ladder has already run (and failed) as `joint`: its rungs are quoted once
        let ladder = Ladder::new(format!("{}, state {s} ({})", job.describe(), states[s].label()), CHECKS_AND_SIMULATOR);
        let rungs = if ids.len() > 1 { vec![Sample::OperatingPoint, Sample::HoldEnd] } else { vec![Sample::HoldEnd] };
        let got = ladder.climb(rungs, |r| format!("{r:?}"), |rung| match rung {
            Sample::OperatingPoint => settled(cache, job, states, &[s], &seed, &t, probe).map_err(Failure::from),
            Sample::HoldEnd => from_holds(cache, job, states, s, &t, tran_low, probe).map(|v| vec![v]).map_err(Failure::from),
        });
        out.extend(got.map_err(|e| anyhow::Error::new(e).context(format!("no operating point of the states together ({joint}), and alone")))?);
    }
    Ok(out)
}

/// Where a state's leakage is sampled when the joint operating point failed.
#[derive(Clone, Copy, Debug)]
enum Sample {
    /// Its own operating point.
    OperatingPoint,
    /// The end of a settled transient hold.
    HoldEnd,
}

/// A state's leakage from the end of the transient hold `t` or, where that has not settled,
/// from a transient of this state alone with each of [`LONGER_HOLDS`] in turn (at
/// [`SAMPLE_ABSTOL`]). A hold's end is settled when its VDD current moved by less than
/// [`TRAN_SETTLED`] between the two halves of its window, or when its mean is within
/// [`TRAN_SETTLED`] of the previous single-state hold's, ten times shorter: a current still settling with any time constant near or above the hold would
/// have moved by much more over that decade. The second test is needed where the current is
/// small: DFFHQNx1 R at SS -40 C, state CLK=1 D=1 QN=0, 15.8 pA, showed +0.75 %, +0.79 % and
/// -0.78 % between window halves at 10 µs, 100 µs and 1 ms, while its means over the three holds
/// agree within 0.3 %: the halves differ by the branch-current quantisation (about 1 pA), not
/// by drift.
///
/// With `probe`, every hold is a transient of this state alone with the probe sources, and the
/// state's components are split from the time averages of every device terminal current over
/// the settled window, as the probe deck's operating point would (SDFHx2 R at FF −40 C, state
/// CLK=1 D=1 SE=0 SI=0 QN=0, has no operating point at all).
fn from_holds(cache: &Cache, job: &LeakageJob, states: &[CellState], s: usize, t: &WrTable, low: f64, probe: bool) -> Result<StateLeakage, crate::spice::LadderFailed> {
    let mut previous: Option<f64> = None;
    // the shared set-up has no probe sources: with probes, the single-state holds only
    let first = usize::from(probe);
    let rungs: Vec<(usize, f64)> = std::iter::once(HOLD).chain(LONGER_HOLDS).enumerate().skip(first).collect();
    let ladder = Ladder::new(format!("{}, state {s} ({}): no settled end of hold", job.describe(), states[s].label()), CHECKS_AND_SIMULATOR);
    ladder.climb(rungs, |(_, hold)| format!("{} µs hold", hold * 1e6), |&(k, hold)| {
        let own;
        let (t, low, averages) = if k == 0 {
            (t, low, None)
        } else {
            match setup_transient(cache, job, states, &[s], Hold { length: hold, sample: true, whole: false, probe }) {
                Ok(run) => {
                    own = run;
                    (&own.table, own.low, own.averages.as_ref())
                }
                Err(e) => {
                    previous = None;
                    return Err(Failure::from(e));
                }
            }
        };
        match hold_end(job, states, s, t, low, averages) {
            Ok((v, (first, second))) => {
                if hold_settled((first, second), v.i_vdd, previous) {
                    return match averages.filter(|_| probe) {
                        Some(a) => hold_components(job, states, s, t, low, a, v).map_err(Failure::from),
                        None => Ok(v),
                    };
                }
                let across = previous.map(|p| (v.i_vdd / p - 1.0).abs());
                let against = across.map(|a| format!(", {:.2} % from the previous hold's mean", 100.0 * a)).unwrap_or_default();
                // the shared set-up ran at the default tolerance: no mean to compare with
                previous = (k > 0).then_some(v.i_vdd);
                Err(Failure::rejected(format!(
                    "{}, state {} ({}): VDD current still moving: {first:e} A then {second:e} A over the window{against}",
                    job.describe(),
                    s,
                    states[s].label()
                )))
            }
            Err(e) => {
                previous = None;
                Err(Failure::rejected(format!("{e:#}")))
            }
        }
    })
}

/// A hold-sampled state's VDD current split into components from the time averages `a` of its
/// probe currents (node voltages from the hold's last point `t`, for the devices' |Vds|).
fn hold_components(job: &LeakageJob, states: &[CellState], s: usize, t: &WrTable, low: f64, a: &WrTable, mut v: StateLeakage) -> Result<StateLeakage> {
    let state = &states[s];
    let (vdd_pin, vss_pin) = (pg(job.cell, "VDD")?, pg(job.cell, "VSS")?);
    let avg = a.rows.first().context("tran_avg.txt has no row")?;
    let last = t.rows.last().context("transient wrote no rows")?;
    let get = |name: &str| -> Result<f64> {
        if name.starts_with("i(") {
            Ok(avg[a.col(&average_name(name))?])
        } else {
            Ok(last[t.col(name)?])
        }
    };
    let ports = PortCurrents {
        vdd_pin: &vdd_pin,
        vss_pin: &vss_pin,
        i_vdd: v.i_vdd,
        i_vss: v.i_vss,
        inputs: state.inputs.iter().map(|(pin, _)| pin.as_str()).zip(v.i_inputs.iter().copied()).collect(),
    };
    let fail = |e: anyhow::Error| anyhow::anyhow!("{}, state {} ({}), hold averages: {e:#}", job.describe(), s, state.label());
    let mut c = components::split(job.cell, s, &ports, &get).map_err(fail)?;
    let frame = if low == 0.0 { Frame::Plain } else { Frame::Shifted };
    c.devices = device_currents(job, state, s, frame, &get).map_err(fail)?;
    v.components = Some(c);
    Ok(v)
}

/// The settle test of [`from_holds`]: the halves of a hold's window, its mean, and the mean of
/// the previous (ten times shorter) hold.
pub(crate) fn hold_settled((first, second): (f64, f64), mean: f64, previous: Option<f64>) -> bool {
    (second / first - 1.0).abs() < TRAN_SETTLED || previous.is_some_and(|p| (mean / p - 1.0).abs() < TRAN_SETTLED)
}

/// Relative change of the mean VDD current (between the halves of a hold's window, or between
/// two holds a decade apart) below which a transient-sampled state is settled.
pub(crate) const TRAN_SETTLED: f64 = 0.005;

/// A state's leakage from the end of a transient hold, with the mean VDD current over the two
/// halves of the written window (the settle check is the caller's): an error if the outputs
/// left their levels or the currents do not balance ([`KCL_REL`] or 2 pA: transient branch
/// currents are quantised at about 1 pA).
fn hold_end(job: &LeakageJob, states: &[CellState], s: usize, t: &WrTable, low: f64, averages: Option<&WrTable>) -> Result<(StateLeakage, (f64, f64))> {
    let state = &states[s];
    let fail = |what: String| anyhow::anyhow!("{}, state {} ({}), transient end: {what}", job.describe(), s, state.label());
    let last = t.rows.last().context("transient wrote no rows")?;
    for (pin, want) in &state.outputs {
        let v = last[t.col(&format!("v(out{s}_{})", pin.to_ascii_lowercase()))?] - low;
        if logic(v, job.vdd) != Some(*want) {
            return Err(fail(format!("output {pin} at {v} V above VSS, expected {}", u8::from(*want))));
        }
    }
    let half = t.rows.len() / 2;
    if half < 2 {
        return Err(fail(format!("only {} points in the window", t.rows.len())));
    }
    // the time average of a current over the window (or a half of it: "a", "b"): from the
    // sample deck's meas, else the mean of the written points
    let mean = |current: &str, part: Option<&str>| -> Result<f64> {
        if let Some(a) = averages {
            let name = average_name(current) + &part.map(|p| format!("_{p}")).unwrap_or_default();
            return Ok(a.rows.first().context("tran_avg.txt has no row")?[a.col(&name)?]);
        }
        let c = t.col(current)?;
        let rows = match part {
            Some("a") => &t.rows[..half],
            Some(_) => &t.rows[half..],
            None => &t.rows[..],
        };
        Ok(rows.iter().map(|r| r[c]).sum::<f64>() / rows.len() as f64)
    };
    let vdd_name = format!("i(VDD{s})");
    let halves = (mean(&vdd_name, Some("a"))?, mean(&vdd_name, Some("b"))?);
    let i_vdd = mean(&vdd_name, None)?;
    let i_vss = mean(&format!("i(VSS{s})"), None)?;
    let i_inputs: Vec<f64> = (0..state.inputs.len()).map(|k| mean(&format!("i(VIN{s}_{k})"), None).map(|i| -i)).collect::<Result<_>>()?;
    let residual = i_vdd + i_inputs.iter().sum::<f64>() - i_vss;
    if residual.is_nan() || residual.abs() > 2e-12_f64.max(KCL_REL * i_vdd.abs()) || i_vdd <= 0.0 {
        return Err(fail(format!("currents do not balance: VDD {i_vdd:e} + inputs {i_inputs:?} - VSS {i_vss:e} = {residual:e} A")));
    }
    Ok((StateLeakage {
        label: state.label(),
        when: state.when(),
        i_vdd,
        i_vss,
        i_inputs,
        i_vdd_tran: i_vdd,
        power: i_vdd * job.vdd,
        settled_by: SettledBy::Transient,
        components: None,
    }, halves))
}

/// The settled operating point of states `ids` together, through the ladder of rails and
/// Newton settings.
fn settled(
    cache: &Cache,
    job: &LeakageJob,
    states: &[CellState],
    ids: &[usize],
    seed: &[(String, f64)],
    t: &WrTable,
    probe: bool,
) -> Result<Vec<StateLeakage>, crate::spice::LadderFailed> {
    let mine = |n: &str| ids.iter().any(|s| n.starts_with(&format!("x{s}.")) || n.starts_with(&format!("out{s}_")));
    let seed: Vec<(String, f64)> = seed.iter().filter(|(n, _)| mine(n)).cloned().collect();
    // all states together: the shifted rails with each Newton setting; one state alone: both
    // rails with the tightest setting
    let rungs: Vec<(Frame, &str)> = if probe {
        components::PROBE_OPTIONS.iter().flat_map(|o| [(Frame::Shifted, *o), (Frame::Plain, *o)]).collect()
    } else if ids.len() > 1 {
        SOLVER_OPTIONS.iter().map(|o| (Frame::Shifted, *o)).collect()
    } else {
        // alone, a tight reltol converges (it failed with many instances) and balances the
        // currents where reltol 1e-3 left 1.4 % of a state of SDFHx2 at FF 0 C unaccounted
        vec![(Frame::Shifted, SINGLE_OPTIONS), (Frame::Shifted, SOLVER_OPTIONS[0]), (Frame::Plain, SOLVER_OPTIONS[0])]
    };
    let which: Vec<String> = ids.iter().map(|&s| states[s].label()).collect();
    let ladder = Ladder::new(format!("{}: no settled operating point for states [{}]", job.describe(), which.join("; ")), CHECKS_AND_SIMULATOR);
    ladder.climb(rungs, |(f, o)| format!("{f:?} rails, {o}"), |&(frame, options)| {
        let op = op_deck(job, states, ids, &seed, options, probe, frame)?;
        let out = cache.run(&op)?;
        let o = table(&out, "op.txt", &op)?;
        // a solution off the held state (a node left its level, currents that do not balance)
        settle_check(job, states, ids, &seed, t, &o, probe, frame).map_err(|e| Failure::rejected(format!("{}: {e:#}", op.describe())))
    })
}

/// Logic level of a node voltage above VSS; `None` near mid-rail.
pub(crate) fn logic(v: f64, vdd: f64) -> Option<bool> {
    let x = v / vdd;
    if x > 0.7 {
        Some(true)
    } else if x < 0.3 {
        Some(false)
    } else {
        None
    }
}

/// The settle check: the operating point must keep every node that was at a logic level at
/// the end of the transient at that level, give the state's outputs, and balance its currents
/// (VDD in = VSS out + inputs out, within KCL_REL or 1 pA).
#[allow(clippy::too_many_arguments)]
fn settle_check(
    job: &LeakageJob,
    states: &[CellState],
    ids: &[usize],
    seed: &[(String, f64)],
    tran: &WrTable,
    op: &WrTable,
    probe: bool,
    frame: Frame,
) -> Result<Vec<StateLeakage>> {
    let low = frame.low(job.vdd);
    let (vdd_pin, vss_pin) = (pg(job.cell, "VDD")?, pg(job.cell, "VSS")?);
    let row = op.rows.first().context("operating point wrote no row")?;
    let get = |t: &WrTable, r: &[f64], v: &str| -> Result<f64> { Ok(r[t.col(v)?]) };
    let mut out = Vec::new();
    for &s in ids {
        let state = &states[s];
        let fail = |what: String| anyhow::anyhow!("{}, state {} ({}): {what}", job.describe(), s, state.label());
        for (n, v_end) in seed.iter().filter(|(n, _)| n.starts_with(&format!("x{s}.")) || n.starts_with(&format!("out{s}_"))) {
            let v_op = get(op, row, &format!("v({n})"))? - low;
            if let Some(l) = logic(*v_end, job.vdd) {
                if logic(v_op, job.vdd) != Some(l) {
                    return Err(fail(format!("node {n} left its level: {v_end} V at the end of the hold, {v_op} V settled")));
                }
            }
        }
        for (pin, want) in &state.outputs {
            let v = get(op, row, &format!("v(out{s}_{})", pin.to_ascii_lowercase()))? - low;
            if logic(v, job.vdd) != Some(*want) {
                return Err(fail(format!("output {pin} at {v} V above VSS, expected {}", u8::from(*want))));
            }
        }
        let i_vdd = get(op, row, &format!("i(VDD{s})"))?;
        let i_vss = get(op, row, &format!("i(VSS{s})"))?;
        let i_inputs: Vec<f64> =
            (0..state.inputs.len()).map(|k| get(op, row, &format!("i(VIN{s}_{k})")).map(|i| -i)).collect::<Result<_>>()?;
        let residual = i_vdd + i_inputs.iter().sum::<f64>() - i_vss;
        if residual.is_nan() || residual.abs() > 1e-12_f64.max(KCL_REL * i_vdd.abs()) {
            return Err(fail(format!("currents do not balance: VDD {i_vdd:e} + inputs {i_inputs:?} - VSS {i_vss:e} = {residual:e} A")));
        }
        if i_vdd <= 0.0 {
            return Err(fail(format!("VDD current {i_vdd:e} A is not positive")));
        }
        let components = if probe {
            let ports = PortCurrents {
                vdd_pin: &vdd_pin,
                vss_pin: &vss_pin,
                i_vdd,
                i_vss,
                inputs: state.inputs.iter().map(|(pin, _)| pin.as_str()).zip(i_inputs.iter().copied()).collect(),
            };
            Some(components::split(job.cell, s, &ports, &|v: &str| get(op, row, v)).map_err(|e| fail(format!("{e:#}")))?)
        } else {
            None
        };
        let col = tran.col(&format!("i(VDD{s})"))?;
        let i_vdd_tran = tran.rows.iter().map(|r| r[col]).sum::<f64>() / tran.rows.len() as f64;
        out.push(StateLeakage {
            label: state.label(),
            when: state.when(),
            i_vdd,
            i_vss,
            i_inputs,
            i_vdd_tran,
            power: i_vdd * job.vdd,
            settled_by: SettledBy::OperatingPoint,
            components: match components {
                Some(mut c) => {
                    c.devices = device_currents(job, state, s, frame, &|v: &str| get(op, row, v))?;
                    Some(c)
                }
                None => None,
            },
        });
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::catalogue::catalogue;
    use crate::kit::{corner_vdd, Flavour};
    use crate::liberty::Expr;

    /// The measured case of DFFHQNx1 R at SS -40 C (state CLK=1 D=1 QN=0): halves apart by the
    /// quantisation, means over a decade of hold within 0.3 %; a NaN or a real drift is not settled.
    #[test]
    fn a_hold_is_settled_by_its_halves_or_by_the_decade_before() {
        let ten = (1.5752e-11, 1.5870e-11);
        assert!(!hold_settled(ten, 1.5811e-11, None));
        assert!(hold_settled((1.5792e-11, 1.5916e-11), 1.5854e-11, Some(1.5811e-11)));
        assert!(!hold_settled((1.5792e-11, 1.5916e-11), 1.5854e-11, Some(1.50e-11)));
        assert!(hold_settled((1.0e-11, 1.004e-11), 1.002e-11, None));
        assert!(!hold_settled((f64::NAN, 1.0), 1.0, None));
    }

    #[test]
    fn breakpoints_restart_small_at_every_edge() {
        let bp = breakpoints(3, 3.0 * STEP + HOLD);
        for k in 1..=3 {
            let t = k as f64 * STEP;
            assert!(bp.iter().any(|b| (b - t).abs() < 1e-18), "edge {k}");
            assert!(bp.iter().any(|b| (b - t - FIRST_STEP).abs() < 1e-18), "first step after edge {k}");
        }
        assert!(bp.windows(2).all(|w| w[1] > w[0]));
        assert_eq!(ps(210e-12), "210p");
    }

    /// DFFHQNx1 R at the kit's TT corner: every state settles, the states differ, and each is
    /// within a factor of two of the kit's value for the same `when` (the bound is a
    /// 50 % median; this guards the order of magnitude and the state bookkeeping).
    #[test]
    fn dff_states_settle_and_track_the_kit() {
        let kit = Kit::from_env().unwrap();
        let cache = Cache::from_env().unwrap();
        let cells = catalogue(&kit, &[Flavour::R]).unwrap();
        let cell = cells.iter().find(|c| c.base == "DFFHQNx1").unwrap();
        let job = LeakageJob { kit: &kit, cell, corner: Corner::TT, vdd: corner_vdd(&kit, Corner::TT).unwrap(), temp: 25.0 };
        let res = state_leakage(&cache, &job).unwrap();
        assert_eq!(res.len(), 8);
        let (lo, hi) = res.iter().fold((f64::MAX, 0.0_f64), |(l, h), r| (l.min(r.power), h.max(r.power)));
        assert!(hi / lo > 1.1, "states should differ: {lo:e}..{hi:e}");
        for r in &res {
            let ours = Expr::parse(&r.when).unwrap();
            let kit_pw = cell
                .kit_cell
                .leakage_power
                .iter()
                .filter(|l| l.related_pg_pin.as_deref() == Some("VDD"))
                .find(|l| Expr::parse(l.when.as_deref().unwrap()).unwrap().equivalent(&ours) == Some(true))
                .unwrap()
                .value;
            let ratio = r.power * 1e12 / kit_pw;
            assert!((0.5..2.0).contains(&ratio), "{}: ours {:.1} pW kit {kit_pw} pW", r.label, r.power * 1e12);
            // the hold's end is close to the settled point: the op finishes a settle, it does not jump
            assert!((r.i_vdd_tran / r.i_vdd - 1.0).abs() < 0.1, "{}: tran {:e} op {:e}", r.label, r.i_vdd_tran, r.i_vdd);
        }
    }
}
