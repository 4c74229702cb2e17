//! The trial decks (decks/timing_constraint.sp): many trials of one table in one ngspice run,
//! judged by measures that succeed on any waveform.
//!
//! A trial starts either from 0 V, with the supply's power-up and the start state's switching
//! sequence in every trial ([`Start::Sequence`]), or from the state that sequence left, played
//! once in a deck of its own, as initial conditions ([`Start::Settled`], src/timing/constraint/
//! settle.rs): the events then come right after time 0 and no trial replays the sequence.
//!
//! Every trial has its own time line (its events, its end and its outputs' windows), whatever
//! else its deck holds. A window's extreme is read over its time points (ngspice's `max` and
//! `min` take no value at a window's ends) and at both its ends between time points: a window
//! read over its time points alone moved with the time grid, up to a step late, and a
//! bisection's boundaries with it (DHLx1 setup_falling at SS 150 C: up to 3.5 ps).

use std::collections::HashMap;

use anyhow::{bail, Context, Result};

use super::ramp::{pwl, Edge, Thresholds};
use super::settle::Seed;
use super::trial::Probe;
use super::NetlistKind;
use crate::cell::catalogue::CellInfo;
use crate::kit::{Kit, Pvt};
use crate::netlist::ngspice_name;
use crate::timing::delay::CellNetlist;
use crate::spice::deck::num;
use crate::spice::{Cache, Deck, FailKind, Ladder, Limits};

/// The supply and the inputs' first levels ramp up over this time.
const POWER_UP: f64 = 50e-12;
/// One input change of the start state's sequence per step, with ramps of `SEQ_RAMP` (0-100 %).
pub(crate) const STEP: f64 = 100e-12;
const SEQ_RAMP: f64 = 10e-12;
/// A window that ends closer than this to the end of the run (s) is not read at its end: the
/// run's last time point lies there (ngspice cannot read a value after it).
const END_READ: f64 = 1e-12;
/// From a settled start, the first event's ramp starts this long after time 0 (the operating
/// point).
pub(crate) const LEAD: f64 = 10e-12;
/// Time after the last event of a relaxed trial (longer than 1.1 times any of its delays,
/// checked). Pass/fail trials run [`settle`] after their last event.
pub const SETTLE: f64 = 400e-12;

/// Time after the last event of a pass/fail trial whose relaxed delays are `refs`: the
/// push-out limit and 200 ps more, in which an output that crossed must not cross back.
pub fn settle(refs: &[f64]) -> f64 {
    PUSH_OUT * refs.iter().copied().fold(0.0, f64::max) + 200e-12
}
/// Maximum time steps tried in turn ("timestep too small" vanishes with another step). The
/// device evaluations dominate the run time and scale with the time points (5 ps halved a run
/// against 2 ps, but then a hold deck of DFFHQNx1 stopped with "timestep too small" at 5 and
/// 4 ps where 2 ps ran; a DFFASRHQNx1 recovery deck stopped at 2 and 1.7 ps and ran at 1 ps).
const TMAX: [f64; 4] = [2e-12, 1.7e-12, 1e-12, 0.6e-12];
/// The charge tolerance of the truncation-error control (C). The OSDI model gives ngspice no
/// truncation error, so only the netlist's capacitors can; at ngspice's default (1e-14 C, four
/// orders above the extracted nodes' charges) they never do, and the maximum step alone sets
/// the accuracy. A DHLx1 setup_falling trial at SS 150 C (CLK at 320 ps, D at 5 ps, 39.5 ps
/// before the clock) read its output at the due time 7.7 mV off the converged value (0.3195 V,
/// at a 0.25 ps step) with a 2 ps maximum step, 2.6 mV with 1 ps, where that boundary moves
/// 0.004 V/ps: about 2 ps of boundary, and deck mates' edges (breakpoints, smaller steps)
/// moved it too. With this tolerance the extracted capacitors' charges control the step: 0.45
/// mV off, in 556 time points instead of 521 (a DFFHQNx1 clock-to-output delay: within 0.05 ps
/// of the converged value, as before).
pub const CHGTOL: f64 = 1e-18;
/// The count limits of a constraint deck (reports/robustness.md).
pub const LIMITS: Limits = Limits::points(CONSTRAINT_POINTS);
/// Time points of a constraint deck. Chosen on the 505 constraint decks of DFFHQNx1 and DHLx1 R
/// at SS 150 C (the hot-corner sample, every table point) and those of `make test`: the largest
/// successful run took 1 336 points at a 2 ps step; at the smallest step tried (0.6 ps) that
/// deck would take about 4 500; this is 15 times the first and 4.5 times the second. With the
/// capacitors controlling the step ([`CHGTOL`]), over 3 681 decks of both searches, the largest
/// took 1 518 (reports/robustness.md).
const CONSTRAINT_POINTS: u64 = 20_000;
const OUTPUT: &str = "constraint.txt";
const HEADER: &str = "trials";

/// The cell in one netlist at one corner, with the kit's thresholds and the output load.
pub struct Bench<'a> {
    pub kit: &'a Kit,
    pub cache: &'a Cache,
    pub cell: &'a CellInfo,
    pub pvt: Pvt,
    pub vdd: f64,
    pub netlist: NetlistKind,
    pub th: Thresholds,
    /// Output threshold (fraction of the supply) at which delays are timed.
    pub out_mid: f64,
    /// Capacitance on every output, F.
    pub load: f64,
    subckts: String,
    ports: Vec<String>,
    subckt: String,
}

/// One trial: event B at A + `x` (s); the events' transitions (s); the relaxed trial's delays
/// of the expected output changes (s), or `None` for a relaxed trial, which measures them.
#[derive(Clone, Debug)]
pub struct Trial {
    pub x: f64,
    pub slew_a: f64,
    pub slew_b: f64,
    pub refs: Option<Vec<f64>>,
}

/// What a trial gave.
#[derive(Clone, Debug, PartialEq)]
pub enum Outcome {
    /// Delays of the expected output changes (s) and whether the outputs ended as expected.
    Relaxed { delays: Vec<f64>, settled: bool },
    /// Whether every check held, and by how much: the least over the checks of the measured
    /// extreme's distance from the output threshold on the side the check asks for (V; > 0
    /// where every check held). It moves smoothly with the offset near the pass/fail boundary,
    /// which the bracketing search interpolates.
    Judged { passed: bool, margin: f64 },
}

impl Outcome {
    /// Whether a judged trial passed (a relaxed trial is not judged: false).
    pub fn passed(&self) -> bool {
        matches!(self, Outcome::Judged { passed: true, .. })
    }
}

/// Where every trial of a deck starts.
#[derive(Clone, Copy, Debug)]
pub enum Start<'s> {
    /// From 0 V: the supply ramps up and the start state's switching sequence is played.
    Sequence,
    /// From the state the sequence left, as initial conditions (`.ic`); every output is
    /// checked at its start level at time 0.
    Settled(&'s Seed),
}

fn ps(t: f64) -> String {
    format!("{}p", num((t * 1e16).round() / 1e4))
}

impl<'a> Bench<'a> {
    #[allow(clippy::too_many_arguments)]
    pub fn new(kit: &'a Kit, cache: &'a Cache, cell: &'a CellInfo, pvt: Pvt, vdd: f64, netlist: NetlistKind, th: Thresholds, out_mid: f64, load: f64) -> Result<Bench<'a>> {
        let net = CellNetlist::of(kit, cell, netlist)?;
        let (subckts, ports, subckt) = (net.text, net.ports, ngspice_name(&cell.name));
        Ok(Bench { kit, cache, cell, pvt, vdd, netlist, th, out_mid, load, subckts, ports, subckt })
    }

    /// `DFFHQNx1_ASAP7_75t_R TT 25 C extracted`.
    pub fn describe(&self) -> String {
        format!("{} {} {} C {}", self.cell.name, self.pvt.corner, num(self.pvt.temp), self.netlist.name())
    }

    /// Runs `trials` of `probe` in one deck (retried with another maximum step on "timestep too
    /// small"); one outcome per trial.
    pub fn run(&self, probe: &Probe, trials: &[Trial], label: &str, start: Start) -> Result<Vec<Outcome>> {
        let ladder = Ladder::new(format!("constraint trials {label} of {}", self.describe()), &[FailKind::TimestepTooSmall]);
        let got = ladder.climb(TMAX, |t| format!("tmax {}", ps(*t)), |&tmax| {
            let (deck, plan) = self.deck(probe, trials, label, tmax, start)?;
            let out = self.cache.run(&deck)?;
            Ok(judge(&plan, out.file(OUTPUT)?, self.vdd * self.out_mid).with_context(|| deck.describe()))
        });
        got?
    }

    /// Runs the deck that `parts` gives for a maximum step, each step of the trial decks in
    /// turn while a run stops with "timestep too small"; its output and the deck that gave it.
    pub(crate) fn run_parts(&self, what: &str, parts: impl Fn(f64) -> Parts) -> Result<(crate::spice::RunOutput, Deck)> {
        let ladder = Ladder::new(format!("{what} of {}", self.describe()), &[FailKind::TimestepTooSmall]);
        Ok(ladder.climb(TMAX, |t| format!("tmax {}", ps(*t)), |&tmax| {
            let deck = self.assemble(parts(tmax))?;
            Ok((self.cache.run(&deck)?, deck))
        })?)
    }

    /// The instance line of trial `k` (its input pins on `node_of`, upper-case pin -> node) and
    /// the load of every output it has among `outputs`, whose nodes are `o_<k>_<pin>`.
    pub(crate) fn instance(&self, k: usize, node_of: &HashMap<String, String>, outputs: &[(String, bool)], loads: &mut Vec<String>) -> Result<String> {
        let cell = self.cell;
        let power = cell.kit_cell.pg_pin_of("primary_power")?;
        let ground = cell.kit_cell.pg_pin_of("primary_ground")?;
        let mut ports = Vec::new();
        for port in &self.ports {
            let up = port.to_ascii_uppercase();
            let node = if up == power.to_ascii_uppercase() {
                "vdd".to_string()
            } else if up == ground.to_ascii_uppercase() {
                "0".to_string()
            } else if let Some(n) = node_of.get(&up) {
                n.clone()
            } else if outputs.iter().any(|(o, _)| o.to_ascii_uppercase() == up) {
                let n = format!("o_{k}_{}", up.to_ascii_lowercase());
                loads.push(format!("CL_{k}_{} {n} 0 {:e}", up.to_ascii_lowercase(), self.load));
                n
            } else {
                bail!("cell {}: port {port} is neither a pg pin nor a pin of the Liberty cell", cell.name);
            };
            ports.push(node);
        }
        Ok(format!("X_{k} {} {}", ports.join(" "), self.subckt))
    }

    /// The cell's subckts as ngspice text, and the name of the cell's own.
    pub(crate) fn netlist(&self) -> (&str, &str) {
        (&self.subckts, &self.subckt)
    }

    /// The deck of `trials` (and what each measure means).
    pub fn deck(&self, probe: &Probe, trials: &[Trial], label: &str, tmax: f64, start: Start) -> Result<(Deck, Vec<Plan>)> {
        let th = &self.th;
        let seq = &probe.start.sequence;
        let inputs: Vec<&str> = probe.start.inputs.iter().map(|(p, _)| p.as_str()).collect();
        // every trial on its own time line, whatever else its deck holds: its first event's
        // ramp starts at `quiet` (a step after the sequence, or just after the settled start),
        // event A follows at `t_a`, and its run ends at `t_end`, its outputs' windows with it
        let quiet = match start {
            Start::Sequence => sequence_end(seq.len()) + STEP,
            Start::Settled(_) => LEAD,
        };
        let times: Vec<(f64, f64)> = trials
            .iter()
            .map(|t| {
                let early = (th.mid * th.full_ramp(t.slew_a)).max(th.mid * th.full_ramp(t.slew_b) - t.x);
                let late = th.full_ramp(t.slew_a).max(t.x + th.full_ramp(t.slew_b));
                let after = t.refs.as_deref().map_or(SETTLE, settle);
                (quiet + early, quiet + early + late + after)
            })
            .collect();
        let tstop = times.iter().map(|t| t.1).fold(0.0, f64::max);
        let mid = self.vdd * self.out_mid;
        let (mut sources, mut instances, mut loads, mut measures, mut initial) = (Vec::new(), Vec::new(), Vec::new(), Vec::new(), Vec::new());
        let mut nodes: HashMap<String, String> = HashMap::new();
        let mut plans = Vec::new();
        for (k, t) in trials.iter().enumerate() {
            let (t_a, t_end) = times[k];
            let t_b = t_a + t.x;
            let mut node_of = HashMap::new();
            for (i, pin) in inputs.iter().enumerate() {
                let mut trial_edges = Vec::new();
                if probe.a.pin == *pin {
                    trial_edges.push(Edge { at: t_a, rising: probe.a.rising, slew: t.slew_a });
                }
                if probe.b.pin == *pin {
                    trial_edges.push(Edge { at: t_b, rising: probe.b.rising, slew: t.slew_b });
                }
                trial_edges.sort_by(|x, y| x.at.total_cmp(&y.at));
                let wave = match start {
                    Start::Sequence => sequence_wave(th, self.vdd, seq, i, &trial_edges),
                    Start::Settled(_) => pwl(th, self.vdd, None, seq[seq.len() - 1][i], &trial_edges),
                }
                .with_context(|| format!("pin {pin} of trial {k}"))?;
                let n = nodes.len();
                let node = nodes
                    .entry(wave.clone())
                    .or_insert_with(|| {
                        sources.push(format!("V_{n} n_{n} 0 {wave}"));
                        format!("n_{n}")
                    })
                    .clone();
                node_of.insert(pin.to_ascii_uppercase(), node);
            }
            instances.push(self.instance(k, &node_of, &probe.start_outputs, &mut loads)?);
            let out_node = |o: &str| format!("v(o_{k}_{})", o.to_ascii_lowercase());
            let launch = |by_b: bool| if by_b { t_b } else { t_a };
            let mut plan = Plan { checks: Vec::new(), refs: t.refs.is_none() };
            if let Start::Settled(seed) = start {
                initial.extend(seed.initial_conditions(k));
                // the operating point holds the start state's outputs
                for (j, (o, high)) in probe.start_outputs.iter().enumerate() {
                    let name = format!("s{k}_{j}");
                    measures.push(format!("meas tran {name} find {} at=0", out_node(o)));
                    plan.checks.push((vec![name], Test::Start { high: *high }));
                }
            }
            match &t.refs {
                None => {
                    for (j, tr) in probe.transitions.iter().enumerate() {
                        let dir = if tr.rising { "rise" } else { "fall" };
                        let name = format!("r{k}_{j}");
                        let tl = launch(tr.by_b);
                        measures.push(format!("meas tran {name} when {}={} {dir}=1 td={}", out_node(&tr.output), num(mid), ps(tl)));
                        plan.checks.push((vec![name], Test::Delay { from: tl }));
                    }
                    let mut fin = probe.start_outputs.clone();
                    for tr in &probe.transitions {
                        fin.iter_mut().filter(|(o, _)| *o == tr.output).for_each(|o| o.1 = tr.rising);
                    }
                    for (j, (o, high)) in fin.iter().enumerate() {
                        let name = format!("f{k}_{j}");
                        measures.push(format!("meas tran {name} find {} at={}", out_node(o), ps(t_end - 1e-12)));
                        plan.checks.push((vec![name], Test::Side { high: *high, max: *high }));
                    }
                }
                Some(refs) => {
                    if refs.len() != probe.transitions.len() {
                        bail!("trial {k}: {} reference delays for {} transitions", refs.len(), probe.transitions.len());
                    }
                    let mut windows = Vec::new();
                    let n = probe.transitions.len();
                    for (j, (tr, r)) in probe.transitions.iter().zip(refs).enumerate() {
                        let due = launch(tr.by_b) + PUSH_OUT * r;
                        if j + 1 < n {
                            // reaches the new side by its due time
                            windows.push((tr.output.clone(), launch(tr.by_b), due, tr.rising, true));
                        } else {
                            for (o, high) in &probe.start_outputs {
                                let level = if *o == tr.output { tr.rising } else { final_level(probe, o, *high) };
                                windows.push((o.clone(), due, t_end, level, false));
                            }
                        }
                    }
                    if n == 0 {
                        let first = (t_a - th.mid * th.full_ramp(t.slew_a)).min(t_b - th.mid * th.full_ramp(t.slew_b));
                        for (o, high) in &probe.start_outputs {
                            windows.push((o.clone(), first, t_end, *high, false));
                        }
                    }
                    for (j, (o, from, to, high, reach)) in windows.into_iter().enumerate() {
                        if to <= from {
                            bail!("trial {k}: empty window {from}..{to} s on {o}");
                        }
                        // reach: the extreme towards the new level passes the threshold;
                        // stay: the extreme away from it never crosses back. Over the window:
                        // its time points (ngspice's max and min take no value at its ends)
                        // and the output at both ends, read between time points
                        let toward = if high == reach { "max" } else { "min" };
                        let mut names = vec![format!("m{k}_{j}"), format!("a{k}_{j}")];
                        measures.push(format!("meas tran {} {toward} {} from={} to={}", names[0], out_node(&o), ps(from), ps(to)));
                        measures.push(format!("meas tran {} find {} at={}", names[1], out_node(&o), ps(from)));
                        // a window to the end of the run has its last time point there
                        if to < tstop - END_READ {
                            names.push(format!("b{k}_{j}"));
                            measures.push(format!("meas tran {} find {} at={}", names[2], out_node(&o), ps(to)));
                        }
                        plan.checks.push((names, Test::Side { high, max: toward == "max" }));
                    }
                }
            }
            plans.push(plan);
        }
        let names: Vec<String> = plans.iter().flat_map(|p| p.checks.iter().flat_map(|(n, _)| n.iter().cloned())).collect();
        let parts = Parts { what: format!("{label}, {} trials", trials.len()), settled: matches!(start, Start::Settled(_)), sources, instances, loads, initial, tstop, tmax, measures, names };
        Ok((self.assemble(parts)?, plans))
    }

    /// The deck of `parts` on the template.
    pub(crate) fn assemble(&self, parts: Parts) -> Result<Deck> {
        let Parts { what, settled, sources, instances, loads, initial, tstop, tmax, measures, names } = parts;
        // a first line, so that a deck of one measure still writes a header and a data row
        let mut echoes = vec![format!("echo \"{HEADER} {}\" > {OUTPUT}", instances.len())];
        echoes.extend(names.iter().map(|n| format!("echo \"{n} $&{n}\" >> {OUTPUT}")));
        let card = self.kit.model_card(self.pvt.corner)?;
        let title = format!("{}, {what}", self.describe());
        let (start_text, supply) = if settled {
            (
                "Every instance starts from the state its switching sequence left (played once in a\n* deck of its own) as initial conditions, the inputs at their start levels; every output\n* is checked at its start level at time 0;".to_string(),
                format!("VDD vdd 0 {}", num(self.vdd)),
            )
        } else {
            (
                format!(
                    "The supply and every input ramp up from 0 V over\n* {}; the start state's switching sequence follows, one input change per {}\n* with {} edges;",
                    ps(POWER_UP),
                    ps(STEP),
                    ps(SEQ_RAMP)
                ),
                format!("VDD vdd 0 PWL(0 0 {} {})", ps(POWER_UP), num(self.vdd)),
            )
        };
        let initial = if initial.is_empty() { String::new() } else { format!("\n{}", initial.join("\n")) };
        let vars = vec![
            ("title", title.clone()),
            ("start", start_text),
            ("load", format!("{:e}", self.load)),
            ("model_card", card.display().to_string()),
            ("options", format!("chgtol={CHGTOL:e}")),
            ("temp", num(self.pvt.temp)),
            ("subckts", self.subckts.clone()),
            ("supply", supply),
            ("sources", sources.join("\n")),
            ("instances", instances.join("\n")),
            ("loads", loads.join("\n")),
            ("initial", initial),
            ("tstep", ps(1e-12)),
            ("tstop", ps(tstop)),
            ("tmax", ps(tmax)),
            ("measures", measures.join("\n")),
            ("echoes", echoes.join("\n")),
        ];
        Ok(Deck::new("timing_constraint.sp", &vars, LIMITS)?.label(format!("{title}, tmax {}", ps(tmax))).model(&card, &self.kit.osdi()?).output(OUTPUT))
    }
}

/// What differs between the decks of one bench: what the deck runs (for its title), whether
/// its instances start settled, its circuit lines, its run and its measures (each echoed by
/// name into the output file).
pub(crate) struct Parts {
    pub what: String,
    pub settled: bool,
    pub sources: Vec<String>,
    pub instances: Vec<String>,
    pub loads: Vec<String>,
    pub initial: Vec<String>,
    pub tstop: f64,
    pub tmax: f64,
    pub measures: Vec<String>,
    pub names: Vec<String>,
}

/// The `name value` lines of a deck's output file.
pub(crate) fn measured_values(text: &str) -> Result<HashMap<String, f64>> {
    let mut vals: HashMap<String, f64> = HashMap::new();
    for l in text.lines().filter(|l| !l.trim().is_empty() && !l.starts_with(HEADER)) {
        let (n, v) = l.trim().split_once(' ').with_context(|| format!("line '{l}'"))?;
        let v: f64 = v.trim().parse().with_context(|| format!("measure {n}: '{v}' is not a number"))?;
        vals.insert(n.to_ascii_lowercase(), v);
    }
    Ok(vals)
}

/// The output file of a constraint-template deck.
pub(crate) fn output(out: &crate::spice::RunOutput) -> Result<&str> {
    out.file(OUTPUT)
}

/// When the start state's switching sequence of `len` input vectors has made its last change.
pub(crate) fn sequence_end(len: usize) -> f64 {
    POWER_UP + (len - 1) as f64 * STEP
}

/// The edges of input `i` in the switching sequence `seq`: one change per [`STEP`] after the
/// power-up, each a ramp of [`SEQ_RAMP`] (0-100 %).
pub(crate) fn sequence_edges(th: &Thresholds, seq: &[Vec<bool>], i: usize) -> Vec<Edge> {
    let slew = SEQ_RAMP * (th.upper - th.lower);
    (1..seq.len()).filter(|&s| seq[s][i] != seq[s - 1][i]).map(|s| Edge { at: POWER_UP + s as f64 * STEP, rising: seq[s][i], slew }).collect()
}

/// Input `i`'s waveform through the switching sequence `seq` from 0 V: the power-up to its
/// first level, then the sequence's edges and `then`.
pub(crate) fn sequence_wave(th: &Thresholds, vdd: f64, seq: &[Vec<bool>], i: usize, then: &[Edge]) -> Result<String> {
    let mut edges = sequence_edges(th, seq, i);
    edges.extend_from_slice(then);
    pwl(th, vdd, Some(POWER_UP), seq[0][i], &edges)
}

/// The pass/fail criterion's push-out: an expected output change must cross the output
/// threshold within this factor times its delay in the relaxed trial.
pub const PUSH_OUT: f64 = 1.1;

/// The level output `o` ends at in the relaxed ordering.
fn final_level(probe: &Probe, o: &str, start: bool) -> bool {
    probe.transitions.iter().rfind(|t| t.output == o).map_or(start, |t| t.rising)
}

#[derive(Clone, Debug)]
enum Test {
    /// A crossing time; the delay is from `from`.
    Delay { from: f64 },
    /// The greatest (`max`) or least of the values read is on the `high` side of the
    /// threshold: an output at one time, or over a window (its extreme over the time points
    /// inside and its values at both ends).
    Side { high: bool, max: bool },
    /// An output at time 0 (the settled operating point) is on the `high` side of the
    /// threshold: otherwise the deck did not start in its state, which is an error.
    Start { high: bool },
}

/// What the measures of one trial mean: the names each check reads, and the check.
#[derive(Clone, Debug)]
pub struct Plan {
    checks: Vec<(Vec<String>, Test)>,
    refs: bool,
}

/// Outcomes from the echoed `name value` lines.
fn judge(plans: &[Plan], text: &str, mid: f64) -> Result<Vec<Outcome>> {
    let vals = measured_values(text)?;
    plans
        .iter()
        .map(|p| {
            let mut delays = Vec::new();
            let mut ok = true;
            let mut margin = f64::INFINITY;
            for (names, test) in &p.checks {
                let read = names.iter().map(|n| vals.get(n).copied().with_context(|| format!("no measure {n} in the output"))).collect::<Result<Vec<f64>>>()?;
                let v = |max: bool| read.iter().copied().fold(if max { f64::NEG_INFINITY } else { f64::INFINITY }, |a, b| if max { a.max(b) } else { a.min(b) });
                match test {
                    Test::Delay { from } => delays.push(v(true) - from),
                    Test::Side { high, max } => {
                        let v = v(*max);
                        ok &= (v > mid) == *high;
                        margin = margin.min(if *high { v - mid } else { mid - v });
                    }
                    Test::Start { high } => {
                        let v = v(true);
                        if (v > mid) != *high {
                            bail!("measure {}: the output is at {v} V at time 0, not on the {} side of {mid} V: the operating point left the start state", names[0], if *high { "high" } else { "low" });
                        }
                    }
                }
            }
            Ok(if p.refs { Outcome::Relaxed { delays, settled: ok } } else { Outcome::Judged { passed: ok, margin } })
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn check(names: &[&str], test: Test) -> (Vec<String>, Test) {
        (names.iter().map(|n| n.to_string()).collect(), test)
    }

    #[test]
    fn outcomes_are_read_from_the_echoes() {
        let plans = vec![
            Plan { checks: vec![check(&["r0_0"], Test::Delay { from: 1e-9 }), check(&["f0_0"], Test::Side { high: false, max: false })], refs: true },
            Plan { checks: vec![check(&["m1_0"], Test::Side { high: true, max: true })], refs: false },
        ];
        let out = judge(&plans, "trials 2\nr0_0 1.02e-09\nf0_0 0.01\nm1_0 0.2\n", 0.35).unwrap();
        match &out[0] {
            Outcome::Relaxed { delays, settled } => {
                assert!((delays[0] - 2e-11).abs() < 1e-15);
                assert!(settled);
            }
            o => panic!("{o:?}"),
        }
        match out[1] {
            Outcome::Judged { passed, margin } => {
                assert!(!passed);
                assert!((margin - (0.2 - 0.35)).abs() < 1e-12, "{margin}");
            }
            ref o => panic!("{o:?}"),
        }
        assert!(judge(&plans, "r0_0 1e-9\n", 0.35).is_err());
    }

    /// A window's value is the extreme of its time points and of its two ends: a stay window
    /// (least must stay high) fails on an end that the time points missed, a reach window
    /// (greatest must get high) passes on one; the margin is the least over the checks.
    #[test]
    fn windows_take_their_ends_and_the_margin_is_the_least() {
        let stay = vec![Plan { checks: vec![check(&["m", "a", "b"], Test::Side { high: true, max: false }), check(&["n"], Test::Side { high: false, max: false })], refs: false }];
        let judged = |plans: &[Plan], text: &str| match judge(plans, text, 0.35).unwrap()[0] {
            Outcome::Judged { passed, margin } => (passed, margin),
            ref o => panic!("{o:?}"),
        };
        let (passed, margin) = judged(&stay, "m 0.6\na 0.62\nb 0.63\nn 0.2\n");
        assert!(passed && (margin - 0.15).abs() < 1e-12, "{margin}");
        let (passed, margin) = judged(&stay, "m 0.6\na 0.30\nb 0.63\nn 0.2\n");
        assert!(!passed && (margin + 0.05).abs() < 1e-12, "{margin}");
        let (passed, margin) = judged(&stay, "m 0.6\na 0.62\nb 0.63\nn 0.4\n");
        assert!(!passed && (margin + 0.05).abs() < 1e-12, "{margin}");
        let reach = vec![Plan { checks: vec![check(&["m", "a", "b"], Test::Side { high: true, max: true })], refs: false }];
        let (passed, margin) = judged(&reach, "m 0.30\na 0.0\nb 0.40\n");
        assert!(passed && (margin - 0.05).abs() < 1e-12, "{margin}");
        let (passed, _) = judged(&reach, "m 0.30\na 0.0\nb 0.34\n");
        assert!(!passed);
        // the extreme at the time points, the ends on the other side: the time points decide,
        // for the greatest and for the least alike
        let (passed, margin) = judged(&reach, "m 0.40\na 0.0\nb 0.30\n");
        assert!(passed && (margin - 0.05).abs() < 1e-12, "{margin}");
        let (passed, margin) = judged(&stay, "m 0.30\na 0.62\nb 0.63\nn 0.2\n");
        assert!(!passed && (margin + 0.05).abs() < 1e-12, "{margin}");
        // an output off its start level at time 0 is an error, not a failing trial
        let start = vec![Plan { checks: vec![check(&["s"], Test::Start { high: true }), check(&["m"], Test::Side { high: true, max: true })], refs: false }];
        assert!(judge(&start, "s 0.7\nm 0.6\n", 0.35).unwrap()[0].passed());
        let e = judge(&start, "s 0.1\nm 0.6\n", 0.35).unwrap_err();
        assert!(format!("{e:#}").contains("left the start state"), "{e:#}");
    }
}
