//! The trial decks (decks/timing_constraint.sp): many trials of one table in one ngspice run,
//! judged by measures that succeed on any waveform.

use std::collections::HashMap;

use anyhow::{bail, Context, Result};

use super::ramp::{pwl, Edge, Thresholds};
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
const STEP: f64 = 100e-12;
const SEQ_RAMP: f64 = 10e-12;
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
/// The count limits of a constraint deck (reports/robustness.md).
pub const LIMITS: Limits = Limits::points(CONSTRAINT_POINTS);
/// Time points of a constraint deck. Chosen on the 505 constraint decks of DFFHQNx1 and DHLx1 R
/// at SS 150 C (the hot-corner sample, every table point) and those of `make test`: the largest
/// successful run took 1 336 points at a 2 ps step; at the smallest step tried (0.6 ps) that
/// deck would take about 4 500; this is 15 times the first and 4.5 times the second
/// (reports/robustness.md).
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
    /// Whether every check held.
    Judged(bool),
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
    pub fn run(&self, probe: &Probe, trials: &[Trial], label: &str) -> Result<Vec<Outcome>> {
        let ladder = Ladder::new(format!("constraint trials {label} of {}", self.describe()), &[FailKind::TimestepTooSmall]);
        let got = ladder.climb(TMAX, |t| format!("tmax {}", ps(*t)), |&tmax| {
            let (deck, plan) = self.deck(probe, trials, label, tmax)?;
            let out = self.cache.run(&deck)?;
            Ok(judge(&plan, out.file(OUTPUT)?, self.vdd * self.out_mid).with_context(|| deck.describe()))
        });
        got?
    }

    /// The deck of `trials` (and what each measure means).
    pub fn deck(&self, probe: &Probe, trials: &[Trial], label: &str, tmax: f64) -> Result<(Deck, Vec<Plan>)> {
        let cell = self.cell;
        let th = &self.th;
        let seq = &probe.start.sequence;
        let inputs: Vec<&str> = probe.start.inputs.iter().map(|(p, _)| p.as_str()).collect();
        let seq_end = POWER_UP + (seq.len() - 1) as f64 * STEP;
        let early = trials
            .iter()
            .map(|t| (th.mid * th.full_ramp(t.slew_a)).max(th.mid * th.full_ramp(t.slew_b) - t.x))
            .fold(0.0, f64::max);
        let t_a = seq_end + STEP + early;
        let late = trials.iter().map(|t| th.full_ramp(t.slew_a).max(t.x + th.full_ramp(t.slew_b))).fold(0.0, f64::max);
        let after = trials.iter().map(|t| t.refs.as_deref().map_or(SETTLE, settle)).fold(0.0, f64::max);
        let tstop = t_a + late + after;
        let seq_slew = SEQ_RAMP * (th.upper - th.lower);
        let power = cell.kit_cell.pg_pin_of("primary_power")?;
        let ground = cell.kit_cell.pg_pin_of("primary_ground")?;
        let mid = self.vdd * self.out_mid;
        let (mut sources, mut instances, mut loads, mut measures) = (Vec::new(), Vec::new(), Vec::new(), Vec::new());
        let mut nodes: HashMap<String, String> = HashMap::new();
        let mut plans = Vec::new();
        for (k, t) in trials.iter().enumerate() {
            let t_b = t_a + t.x;
            let mut node_of = HashMap::new();
            for (i, pin) in inputs.iter().enumerate() {
                let mut edges: Vec<Edge> = (1..seq.len())
                    .filter(|&s| seq[s][i] != seq[s - 1][i])
                    .map(|s| Edge { at: POWER_UP + s as f64 * STEP, rising: seq[s][i], slew: seq_slew })
                    .collect();
                let mut trial_edges = Vec::new();
                if probe.a.pin == *pin {
                    trial_edges.push(Edge { at: t_a, rising: probe.a.rising, slew: t.slew_a });
                }
                if probe.b.pin == *pin {
                    trial_edges.push(Edge { at: t_b, rising: probe.b.rising, slew: t.slew_b });
                }
                trial_edges.sort_by(|x, y| x.at.total_cmp(&y.at));
                edges.extend(trial_edges);
                let wave = pwl(th, self.vdd, POWER_UP, seq[0][i], &edges).with_context(|| format!("pin {pin} of trial {k}"))?;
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
            let mut ports = Vec::new();
            for port in &self.ports {
                let up = port.to_ascii_uppercase();
                let node = if up == power.to_ascii_uppercase() {
                    "vdd".to_string()
                } else if up == ground.to_ascii_uppercase() {
                    "0".to_string()
                } else if let Some(n) = node_of.get(&up) {
                    n.clone()
                } else if probe.start_outputs.iter().any(|(o, _)| o.to_ascii_uppercase() == up) {
                    let n = format!("o_{k}_{}", up.to_ascii_lowercase());
                    loads.push(format!("CL_{k}_{} {n} 0 {:e}", up.to_ascii_lowercase(), self.load));
                    n
                } else {
                    bail!("cell {}: port {port} is neither a pg pin nor a pin of the Liberty cell", cell.name);
                };
                ports.push(node);
            }
            instances.push(format!("X_{k} {} {}", ports.join(" "), self.subckt));
            let out_node = |o: &str| format!("v(o_{k}_{})", o.to_ascii_lowercase());
            let launch = |by_b: bool| if by_b { t_b } else { t_a };
            let mut plan = Plan { names: Vec::new(), refs: t.refs.is_none() };
            match &t.refs {
                None => {
                    for (j, tr) in probe.transitions.iter().enumerate() {
                        let dir = if tr.rising { "rise" } else { "fall" };
                        let name = format!("r{k}_{j}");
                        let tl = launch(tr.by_b);
                        measures.push(format!("meas tran {name} when {}={} {dir}=1 td={}", out_node(&tr.output), num(mid), ps(tl)));
                        plan.names.push((name, Test::Delay { from: tl }));
                    }
                    let mut fin = probe.start_outputs.clone();
                    for tr in &probe.transitions {
                        fin.iter_mut().filter(|(o, _)| *o == tr.output).for_each(|o| o.1 = tr.rising);
                    }
                    for (j, (o, high)) in fin.iter().enumerate() {
                        let name = format!("f{k}_{j}");
                        measures.push(format!("meas tran {name} find {} at={}", out_node(o), ps(tstop - 1e-12)));
                        plan.names.push((name, Test::Side { high: *high }));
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
                                windows.push((o.clone(), due, tstop, level, false));
                            }
                        }
                    }
                    if n == 0 {
                        let first = (t_a - th.mid * th.full_ramp(t.slew_a)).min(t_b - th.mid * th.full_ramp(t.slew_b));
                        for (o, high) in &probe.start_outputs {
                            windows.push((o.clone(), first, tstop, *high, false));
                        }
                    }
                    for (j, (o, from, to, high, reach)) in windows.into_iter().enumerate() {
                        if to <= from {
                            bail!("trial {k}: empty window {from}..{to} s on {o}");
                        }
                        // reach: the extreme towards the new level passes the threshold;
                        // stay: the extreme away from it never crosses back
                        let toward = if high == reach { "max" } else { "min" };
                        let name = format!("m{k}_{j}");
                        measures.push(format!("meas tran {name} {toward} {} from={} to={}", out_node(&o), ps(from), ps(to)));
                        plan.names.push((name, Test::Side { high }));
                    }
                }
            }
            plans.push(plan);
        }
        // a first line, so that a deck of one measure still writes a header and a data row
        let mut echoes = vec![format!("echo \"{HEADER} {}\" > {OUTPUT}", trials.len())];
        echoes.extend(plans.iter().flat_map(|p| p.names.iter().map(|(n, _)| format!("echo \"{n} $&{n}\" >> {OUTPUT}"))));
        let card = self.kit.model_card(self.pvt.corner)?;
        let title = format!("{}, {label}, {} trials", self.describe(), trials.len());
        let vars = vec![
            ("title", title.clone()),
            ("t_power", ps(POWER_UP)),
            ("step", ps(STEP)),
            ("seq_slew", ps(SEQ_RAMP)),
            ("load", format!("{:e}", self.load)),
            ("model_card", card.display().to_string()),
            ("options", String::new()),
            ("temp", num(self.pvt.temp)),
            ("subckts", self.subckts.clone()),
            ("vdd", num(self.vdd)),
            ("sources", sources.join("\n")),
            ("instances", instances.join("\n")),
            ("loads", loads.join("\n")),
            ("tstep", ps(1e-12)),
            ("tstop", ps(tstop)),
            ("tmax", ps(tmax)),
            ("measures", measures.join("\n")),
            ("echoes", echoes.join("\n")),
        ];
        let deck = Deck::new("timing_constraint.sp", &vars, LIMITS)?.label(format!("{title}, tmax {}", ps(tmax))).model(&card, &self.kit.osdi()?).output(OUTPUT);
        Ok((deck, plans))
    }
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
    /// The value is on the `high` side of the threshold.
    Side { high: bool },
}

#[derive(Clone, Debug)]
pub struct Plan {
    names: Vec<(String, Test)>,
    refs: bool,
}

/// Outcomes from the echoed `name value` lines.
fn judge(plans: &[Plan], text: &str, mid: f64) -> Result<Vec<Outcome>> {
    let mut vals: HashMap<String, f64> = HashMap::new();
    for l in text.lines().filter(|l| !l.trim().is_empty() && !l.starts_with(HEADER)) {
        let (n, v) = l.trim().split_once(' ').with_context(|| format!("line '{l}'"))?;
        let v: f64 = v.trim().parse().with_context(|| format!("measure {n}: '{v}' is not a number"))?;
        vals.insert(n.to_ascii_lowercase(), v);
    }
    plans
        .iter()
        .map(|p| {
            let mut delays = Vec::new();
            let mut ok = true;
            for (n, test) in &p.names {
                let v = *vals.get(n).with_context(|| format!("no measure {n} in the output"))?;
                match test {
                    Test::Delay { from } => delays.push(v - from),
                    Test::Side { high } => ok &= (v > mid) == *high,
                }
            }
            Ok(if p.refs { Outcome::Relaxed { delays, settled: ok } } else { Outcome::Judged(ok) })
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn outcomes_are_read_from_the_echoes() {
        let plans = vec![
            Plan { names: vec![("r0_0".into(), Test::Delay { from: 1e-9 }), ("f0_0".into(), Test::Side { high: false })], refs: true },
            Plan { names: vec![("m1_0".into(), Test::Side { high: true })], refs: false },
        ];
        let out = judge(&plans, "trials 2\nr0_0 1.02e-09\nf0_0 0.01\nm1_0 0.2\n", 0.35).unwrap();
        match &out[0] {
            Outcome::Relaxed { delays, settled } => {
                assert!((delays[0] - 2e-11).abs() < 1e-15);
                assert!(settled);
            }
            o => panic!("{o:?}"),
        }
        assert_eq!(out[1], Outcome::Judged(false));
        assert!(judge(&plans, "r0_0 1e-9\n", 0.35).is_err());
    }
}
