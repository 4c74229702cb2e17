//! Sleep mode of the sleepy keeper in ngspice (decks/variant_sleep.sp): every state set up in
//! active mode, put to sleep, woken; the sleep leakage is the VDD current's time average
//! (`meas AVG`) over the last half of the sleep window, after the leakage set-up's settle check
//! (the averages over the two quarters agree within 0.5 %, or the mean agrees within 0.5 % with
//! the mean of the window ten times shorter), and retention is whether the outputs after
//! wake-up are the state's outputs.

use anyhow::{bail, Context, Result};
use serde::Serialize;

use super::transform::SLEEP_PIN;
use super::transform::{VIRTUAL_VDD, VIRTUAL_VSS};
use crate::cell::leakage::{average_name, hold_settled, LeakageJob, TRAN_SETTLED};
use crate::cell::states::CellState;
use crate::netlist::to_ngspice_subckt;
use crate::spice::deck::num;
use crate::spice::ladder::CHECKS_AND_SIMULATOR;
use crate::spice::{Cache, Deck, Failure, Ladder, Limits, WrTable};

/// Time per step of a switching sequence, edge time, output load: as the leakage set-up.
const STEP: f64 = 200e-12;
const EDGE: f64 = 10e-12;
const OUTPUT_LOAD: f64 = 1e-15;
/// Active time after wake-up before the outputs are read.
const AWAKE: f64 = 1e-9;
/// Sleep windows tried in turn until the sleep current has settled (the leakage set-up's
/// ladder of holds, src/cell/leakage.rs): the virtual rails are charged by pA into fF and move
/// over microseconds.
pub const SLEEP_WINDOWS: [f64; 3] = [10e-6, 100e-6, 1e-3];
/// Current balance accepted (VDD in + inputs in − VSS out), relative to VDD or absolute (A):
/// the leakage set-up's bounds for a transient sample.
const KCL_REL: f64 = 0.02;
const KCL_ABS: f64 = 2e-12;
/// Transient settings tried in turn (those of the leakage set-up, with gmin 1e-18 S). abstol
/// 1e-15, 1e-14 and 1e-13 stopped DHLx1 R at SS 125 C with "timestep too small" in the first
/// picoseconds; the default abstol ran, and the current balance check below bounds the error it
/// leaves. gmin: at the default 1e-12 S, DFFHQNx1 R at FF −40 C (sleep currents 13-33 pA) on
/// shifted rails drew 29-34 pA more from VSS than from VDD and the inputs (the shunts to
/// ngspice's ground, which is VDD there), and its virtual VSS sat 0.15 V above VSS; at 1e-18 S
/// the same 30 µs run balanced within 3.6 pA with vssv 0.02-0.08 V above VSS (one-off runs of
/// the generated deck, not in the code). The operating points use 1e-18 S too.
const TRAN_OPTIONS: [&str; 2] = ["method=gear gmin=1e-18", "method=gear chgtol=1e-16 gmin=1e-18"];
/// How a run starts: from the operating point of the powered cells, or powering up from VSS
/// (every source at VSS, at its level after [`POWER_UP`]); on shifted (VDD at ngspice's
/// ground) or plain (VSS at ground) rails. Tried in this order: at FF −40 C the initial
/// operating point of DHLx1 and DFFHQNx1 L failed ("timestep too small" at the first point),
/// as it does for the leakage set-up.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Start {
    OperatingPoint,
    PowerUpShifted,
    PowerUpPlain,
}
const STARTS: [Start; 3] = [Start::OperatingPoint, Start::PowerUpShifted, Start::PowerUpPlain];
/// The count limits of a sleep run (reports/robustness.md).
const LIMITS: Limits = Limits::points(SLEEP_POINTS);
/// Time points of a sleep run. Chosen on the sleep runs of DFFHQNx1, DHLx1 and ICGx1 R at SS
/// 150 C (`make variants` at that corner; every window's step is a 200th of it, so the count
/// hardly depends on the window): the largest successful run took 1 609 points; this is 12
/// times that (reports/robustness.md).
const SLEEP_POINTS: u64 = 20_000;
const POWER_UP: f64 = 50e-12;

impl Start {
    /// Potential of VSS.
    fn low(self, vdd: f64) -> f64 {
        if self == Start::PowerUpPlain {
            0.0
        } else {
            -vdd
        }
    }
}

/// First step after an edge and its geometric growth (see src/cell/leakage.rs).
const FIRST_STEP: f64 = 2e-12;
const GROWTH: f64 = 1.2;

/// The states of the original cell with SLEEP added as the last input, held at `sleep` all along.
pub fn with_sleep(states: &[CellState], sleep: bool) -> Vec<CellState> {
    states
        .iter()
        .map(|s| {
            let mut s = s.clone();
            s.inputs.push((SLEEP_PIN.into(), sleep));
            for row in &mut s.sequence {
                row.push(sleep);
            }
            s
        })
        .collect()
}

/// One state in sleep mode.
#[derive(Clone, Debug, Serialize, serde::Deserialize)]
pub struct SleepState {
    pub label: String,
    /// Liberty `when` of the state in sleep (`SLEEP` true).
    pub when: String,
    /// VDD current averaged over the last half of the sleep window, A.
    pub i_vdd: f64,
    pub power: f64,
    /// Virtual rails at the end of the sleep window, V above VSS.
    pub vddv: f64,
    pub vssv: f64,
    /// Outputs at the end of the sleep window, V above VSS.
    pub outputs_asleep: Vec<(String, f64)>,
    /// Whether every output is back at the state's level after wake-up.
    pub retained: bool,
    /// Outputs after wake-up, V above VSS.
    pub outputs_awake: Vec<(String, f64)>,
    /// Length of the sleep window that settled, s.
    pub window: f64,
}

fn ps(t: f64) -> String {
    format!("{}p", (t * 1e15).round() / 1e3)
}

/// Geometric step schedule after every edge in `edges` (sorted), to `tstop`, steps at most `tmax`.
fn breakpoints(edges: &[f64], tstop: f64, tmax: f64) -> Vec<f64> {
    let mut out = Vec::new();
    for (k, &start) in edges.iter().enumerate() {
        let end = edges.get(k + 1).copied().unwrap_or(tstop);
        let (mut t, mut dt) = (start, FIRST_STEP);
        while t < end {
            out.push(t);
            t += dt;
            dt = (dt * GROWTH).min(tmax);
        }
    }
    out.push(tstop);
    out
}

struct Timeline {
    t_sleep: f64,
    t_wake: f64,
    tstop: f64,
}

impl Timeline {
    fn of(states: &[CellState], window: f64) -> Timeline {
        let steps = states.iter().map(|s| s.sequence.len()).max().unwrap_or(1);
        let t_sleep = (steps + 1) as f64 * STEP;
        Timeline { t_sleep, t_wake: t_sleep + window, tstop: t_sleep + window + AWAKE }
    }
}

/// The deck: `states` are the active-mode states ([`with_sleep`] false) of the variant.
pub fn sleep_deck(job: &LeakageJob, states: &[CellState], window: f64, options: &str, start: Start) -> Result<Deck> {
    let cell = job.cell;
    let tl = Timeline::of(states, window);
    let (vdd_pin, vss_pin) = (cell.kit_cell.pg_pin_of("primary_power")?, cell.kit_cell.pg_pin_of("primary_ground")?);
    let low = start.low(job.vdd);
    let high = low + job.vdd;
    let level = |b: bool| if b { high } else { low };
    let power_up = start != Start::OperatingPoint;
    // a source's first points: at its level from 0, or from VSS to its level over POWER_UP
    let first = |v: f64| if power_up { vec![(0.0, low), (POWER_UP, v)] } else { vec![(0.0, v)] };
    let supply = if power_up { format!("PWL(0 {} {} {})", num(low), ps(POWER_UP), num(high)) } else { num(high) };
    let index = |pin: &str| {
        cell.cdl_ports.iter().position(|p| p.eq_ignore_ascii_case(pin)).with_context(|| format!("cell {}: no port {pin}", cell.name))
    };
    let mut text = format!("VRAILP vddrail 0 {supply}\nVRAILN vssrail 0 {}\n", num(low));
    let mut vectors = Vec::new();
    for (s, state) in states.iter().enumerate() {
        let mut ports = vec![String::new(); cell.cdl_ports.len()];
        ports[index(&vdd_pin)?] = format!("vdd{s}");
        ports[index(&vss_pin)?] = format!("vss{s}");
        text.push_str(&format!("* state {s}: {}\nVDD{s} vddrail vdd{s} 0\nVSS{s} vss{s} vssrail 0\n", state.label()));
        for (k, (pin, _)) in state.inputs.iter().enumerate() {
            ports[index(pin)?] = format!("in{s}_{k}");
            let mut pts = first(level(state.sequence[0][k]));
            if pin == SLEEP_PIN {
                pts.extend([(tl.t_sleep, low), (tl.t_sleep + EDGE, high), (tl.t_wake, high), (tl.t_wake + EDGE, low)]);
            } else {
                for (step, w) in state.sequence.windows(2).enumerate() {
                    if w[0][k] != w[1][k] {
                        let t = (step + 1) as f64 * STEP;
                        pts.extend([(t, level(w[0][k])), (t + EDGE, level(w[1][k]))]);
                    }
                }
            }
            let body: Vec<String> = pts.iter().map(|(t, v)| format!("{} {}", ps(*t), num(*v))).collect();
            text.push_str(&format!("VIN{s}_{k} in{s}_{k} 0 PWL({})\n", body.join(" ")));
            vectors.push(format!("i(VIN{s}_{k})"));
        }
        for (pin, _) in &state.outputs {
            let node = format!("out{s}_{pin}").to_ascii_lowercase();
            ports[index(pin)?] = node.clone();
            text.push_str(&format!("CL{s}_{pin} {node} vssrail {}\n", num(OUTPUT_LOAD)));
            vectors.push(format!("v({node})"));
        }
        if let Some(i) = ports.iter().position(String::is_empty) {
            bail!("{}: CDL port {} has no pin in the state", job.describe(), cell.cdl_ports[i]);
        }
        text.push_str(&format!("X{s} {} {}\n", ports.join(" "), cell.name));
        vectors.extend([format!("i(VDD{s})"), format!("i(VSS{s})"), format!("v(x{s}.{VIRTUAL_VDD})"), format!("v(x{s}.{VIRTUAL_VSS})")]);
    }
    let steps = states.iter().map(|s| s.sequence.len()).max().unwrap_or(1);
    let mut edges: Vec<f64> = (0..steps).map(|k| k as f64 * STEP).collect();
    edges.extend([tl.t_sleep, tl.t_wake]);
    let tmax = window / 200.0;
    let bp: Vec<String> = breakpoints(&edges, tl.tstop, tmax).iter().map(|t| format!("{} 0", ps(*t))).collect();
    let card = job.kit.model_card(job.corner)?;
    let (q1, q2, q3) = quarters(&tl, window);
    let mut measures = Vec::new();
    let mut names = Vec::new();
    for (s, state) in states.iter().enumerate() {
        let mut currents = vec![format!("i(VDD{s})"), format!("i(VSS{s})")];
        currents.extend((0..state.inputs.len()).map(|k| format!("i(VIN{s}_{k})")));
        for (i, current) in currents.iter().enumerate() {
            let name = average_name(current);
            measures.push(format!("meas tran {name} AVG {current} from={} to={}", ps(q1), ps(q3)));
            names.push(name.clone());
            if i == 0 {
                for (half, (a, b)) in [("a", (q1, q2)), ("b", (q2, q3))] {
                    measures.push(format!("meas tran {name}_{half} AVG {current} from={} to={}", ps(a), ps(b)));
                    names.push(format!("{name}_{half}"));
                }
            }
        }
    }
    let vars = vec![
        ("title", format!("{} sleep {} us, {start:?}", job.describe(), window * 1e6)),
        ("step", ps(STEP)),
        ("edge", ps(EDGE)),
        ("t_sleep", ps(tl.t_sleep)),
        ("t_wake", ps(tl.t_wake)),
        ("tstop", ps(tl.tstop)),
        ("tmax", ps(tmax)),
        ("model_card", card.display().to_string()),
        ("tran_options", options.to_string()),
        ("cell_subckt", to_ngspice_subckt(&cell.subckt())),
        ("breakpoints", format!("VBRK brk 0 PWL({})", bp.join(" "))),
        ("instances", text),
        ("temp", num(job.temp)),
        ("vectors", vectors.join(" ")),
        ("measures", format!("{}\nwrdata sleep_avg.txt {}", measures.join("\n"), names.join(" "))),
    ];
    Ok(Deck::new("variant_sleep.sp", &vars, LIMITS)?
        .label(format!("{} sleep {} us, {start:?}", job.describe(), window * 1e6))
        .model(&card, &job.kit.osdi()?)
        .output("sleep.txt")
        .output("sleep_avg.txt"))
}

/// Value of column `c` at the last row with time ≤ `at`.
fn at_time(t: &WrTable, c: usize, at: f64) -> f64 {
    t.rows.iter().take_while(|r| r[0] <= at).last().map_or(f64::NAN, |r| r[c])
}

/// The sleep window's last half, split in quarters: (start, middle, end).
fn quarters(tl: &Timeline, window: f64) -> (f64, f64, f64) {
    (tl.t_wake - window / 2.0, tl.t_wake - window / 4.0, tl.t_wake)
}

/// One run read: per state its sleep values and the time averages of its VDD current over the
/// two quarters of the window's last half.
struct Sampled {
    states: Vec<SleepState>,
    halves: Vec<(f64, f64)>,
}

impl Sampled {
    /// The states that have not settled (see the module text), one line each; `previous`: the
    /// states' mean VDD currents over the window ten times shorter, where it ran.
    fn unsettled(&self, job: &LeakageJob, previous: Option<&[f64]>) -> Vec<String> {
        self.states
            .iter()
            .zip(&self.halves)
            .enumerate()
            .filter(|(s, (st, halves))| !hold_settled(**halves, st.i_vdd, previous.map(|p| p[*s])))
            .map(|(s, (st, (first, second)))| {
                let against = previous.map(|p| format!(", {:.2} % from the shorter window's mean", 100.0 * (st.i_vdd / p[s] - 1.0))).unwrap_or_default();
                format!(
                    "{}, state {s} ({}), sleep {} us: VDD current still moving: {first:e} A then {second:e} A (bound {} %){against}",
                    job.describe(),
                    st.label,
                    st.window * 1e6,
                    100.0 * TRAN_SETTLED
                )
            })
            .collect()
    }
}

/// Reads one run: per state the time-averaged sleep currents (`averages`: the deck's
/// sleep_avg.txt), rails and retention; an error names a state whose currents do not balance.
fn analyse(job: &LeakageJob, states: &[CellState], window: f64, low: f64, t: &WrTable, averages: &WrTable) -> Result<Sampled> {
    let tl = Timeline::of(states, window);
    let avg = |name: String| -> Result<f64> { Ok(averages.rows.first().context("sleep_avg.txt has no row")?[averages.col(&name)?]) };
    let mut out = Sampled { states: Vec::new(), halves: Vec::new() };
    for (s, state) in states.iter().enumerate() {
        let fail = |what: String| anyhow::anyhow!("{}, state {s} ({}), sleep {} us: {what}", job.describe(), state.label(), window * 1e6);
        let vdd = average_name(&format!("i(VDD{s})"));
        let halves = (avg(format!("{vdd}_a"))?, avg(format!("{vdd}_b"))?);
        let i_vdd = avg(vdd)?;
        let i_vss = avg(average_name(&format!("i(VSS{s})")))?;
        let mut i_in = 0.0;
        for k in 0..state.inputs.len() {
            i_in -= avg(average_name(&format!("i(VIN{s}_{k})")))?;
        }
        let residual = i_vdd + i_in - i_vss;
        if residual.is_nan() || residual.abs() > KCL_ABS.max(KCL_REL * i_vdd.abs()) || i_vdd <= 0.0 {
            return Err(fail(format!("currents do not balance: VDD {i_vdd:e} + inputs {i_in:e} - VSS {i_vss:e} = {residual:e} A")));
        }
        let volts = |name: &str, at: f64| -> Result<f64> { Ok(at_time(t, t.col(name)?, at) - low) };
        let mut retained = true;
        let (mut asleep, mut awake) = (Vec::new(), Vec::new());
        for (pin, want) in &state.outputs {
            let name = format!("v(out{s}_{pin})").to_ascii_lowercase();
            asleep.push((pin.clone(), volts(&name, tl.t_wake)?));
            let v = volts(&name, tl.tstop)?;
            retained &= (v > 0.7 * job.vdd && *want) || (v < 0.3 * job.vdd && !*want);
            awake.push((pin.clone(), v));
        }
        let sleeping = asleep_state(state);
        out.states.push(SleepState {
            label: sleeping.label(),
            when: sleeping.when(),
            i_vdd,
            power: i_vdd * job.vdd,
            vddv: volts(&format!("v(x{s}.{VIRTUAL_VDD})"), tl.t_wake)?,
            vssv: volts(&format!("v(x{s}.{VIRTUAL_VSS})"), tl.t_wake)?,
            outputs_asleep: asleep,
            retained,
            outputs_awake: awake,
            window,
        });
        out.halves.push(halves);
    }
    Ok(out)
}

/// A state of [`with_sleep`] with SLEEP at 1 (its label and `when` in sleep mode).
pub fn asleep_state(state: &CellState) -> CellState {
    let mut sleeping = state.clone();
    if let Some(x) = sleeping.inputs.iter_mut().find(|(p, _)| p == SLEEP_PIN) {
        x.1 = true;
    }
    sleeping
}

/// Sleep leakage and retention of every state of the sleepy-keeper variant in `job`; `states`
/// are the original cell's states. Each window of [`SLEEP_WINDOWS`] up to `longest` runs through
/// the ladder of starts and settings until one run completes and balances; if a state has not
/// settled in it, the next, ten times longer window is tried.
pub fn sleep_mode(cache: &Cache, job: &LeakageJob, states: &[CellState], longest: f64) -> Result<Vec<SleepState>> {
    let states = with_sleep(states, false);
    let mut previous: Option<Vec<f64>> = None;
    let windows: Vec<f64> = SLEEP_WINDOWS.into_iter().filter(|w| *w <= longest * (1.0 + 1e-9)).collect();
    let rungs: Vec<(Start, &str)> = STARTS.iter().flat_map(|s| TRAN_OPTIONS.iter().map(move |o| (*s, *o))).collect();
    let settings = Ladder::new(format!("{}: sleep run", job.describe()), CHECKS_AND_SIMULATOR);
    let ladder = Ladder::new(format!("{}: no settled sleep run", job.describe()), CHECKS_AND_SIMULATOR);
    let got = ladder.climb(windows, |w| format!("{} us", w * 1e6), |&window| {
        // the ladder of starts and settings until one run completes and balances
        let ran = settings.climb(rungs.clone(), |(s, o)| format!("{s:?}, {o}"), |&(start, options)| {
            let deck = sleep_deck(job, &states, window, options, start)?;
            let out = cache.run(&deck)?;
            let t = WrTable::parse(out.file("sleep.txt")?).with_context(|| deck.describe())?;
            let a = WrTable::parse(out.file("sleep_avg.txt")?).with_context(|| deck.describe())?;
            analyse(job, &states, window, start.low(job.vdd), &t, &a).map_err(|e| Failure::rejected(format!("{}: {e:#}", deck.describe())))
        });
        let v = match ran {
            Ok(v) => v,
            Err(e) => {
                previous = None;
                return Err(e.into());
            }
        };
        // if a state has not settled in this window, the next, ten times longer one
        let moving = v.unsettled(job, previous.as_deref());
        if moving.is_empty() {
            return Ok(v.states);
        }
        previous = Some(v.states.iter().map(|s| s.i_vdd).collect());
        Err(Failure::rejected(moving.join("; ")))
    });
    Ok(got?)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn steps_restart_small_after_each_edge_and_are_capped() {
        let bp = breakpoints(&[0.0, 1e-9, 2e-9], 1e-6, 50e-12);
        assert!(bp.windows(2).all(|w| w[1] > w[0] && w[1] - w[0] <= 50e-12 + 1e-18));
        for e in [1e-9, 2e-9] {
            assert!(bp.iter().any(|b| (b - e).abs() < 1e-18) && bp.iter().any(|b| (b - e - FIRST_STEP).abs() < 1e-18));
        }
    }

    #[test]
    fn sampling_takes_the_last_row_at_or_before() {
        let t = WrTable { names: vec!["time".into(), "x".into()], rows: vec![vec![0.0, 0.0], vec![1.0, 2.0], vec![3.0, 3.0]] };
        assert_eq!(at_time(&t, 1, 2.0), 2.0);
        assert!(at_time(&t, 1, -1.0).is_nan());
    }

    /// A synthetic run of one state (Q=1 expected): Q back high after wake-up counts as
    /// retained, Q low as lost; the time averages are the sample; quarters 0.6 % apart are not
    /// settled unless the shorter window's mean agrees within 0.5 %; unbalanced currents are refused.
    #[test]
    fn retention_and_settling_are_read_from_the_run() {
        let kit = crate::kit::Kit::from_env().unwrap();
        let cell = crate::cell::catalogue::catalogue(&kit, &[crate::kit::Flavour::R]).unwrap().into_iter().find(|c| c.base == "DHLx1").unwrap();
        let job = LeakageJob { kit: &kit, cell: &cell, corner: crate::kit::Corner::SS, vdd: 0.63, temp: 125.0 };
        let state = CellState {
            inputs: vec![("D".into(), true)],
            outputs: vec![("Q".into(), true)],
            stored: true,
            forced: false,
            sequence: vec![vec![true]],
        };
        let states = with_sleep(&[state], false);
        let window = 10e-6;
        let tl = Timeline::of(&states, window);
        let names = ["time", "v(out0_q)", "v(x0.vddv)", "v(x0.vssv)"];
        let run = |q_awake: f64| {
            let rows = (0..=100)
                .map(|k| {
                    let t = tl.tstop * k as f64 / 100.0;
                    vec![t, if t >= tl.tstop { q_awake } else { -0.2 }, -0.2, -0.5]
                })
                .collect();
            WrTable { names: names.iter().map(|n| n.to_string()).collect(), rows }
        };
        let averages = |a: f64, b: f64, vss: f64| WrTable {
            names: ["avg_vdd0", "avg_vdd0_a", "avg_vdd0_b", "avg_vss0", "avg_vin0_0", "avg_vin0_1"].iter().map(|n| n.to_string()).collect(),
            rows: vec![vec![(a + b) / 2.0, a, b, vss, 0.0, 0.0]],
        };
        let kept = analyse(&job, &states, window, -0.63, &run(0.0), &averages(1e-9, 1e-9, 1e-9)).unwrap();
        let st = &kept.states[0];
        assert!(st.retained && (st.i_vdd - 1e-9).abs() < 1e-21);
        assert_eq!(st.when, "(D * SLEEP * Q)");
        assert!((st.vddv - 0.43).abs() < 1e-9 && (st.vssv - 0.13).abs() < 1e-9);
        assert!(kept.unsettled(&job, None).is_empty());
        assert!(!analyse(&job, &states, window, -0.63, &run(-0.63), &averages(1e-9, 1e-9, 1e-9)).unwrap().states[0].retained);
        let moving = analyse(&job, &states, window, -0.63, &run(0.0), &averages(1e-9, 1.006e-9, 1.003e-9)).unwrap();
        assert_eq!(moving.unsettled(&job, None).len(), 1);
        assert_eq!(moving.unsettled(&job, Some(&[1.001e-9])).len(), 0);
        assert_eq!(moving.unsettled(&job, Some(&[0.98e-9])).len(), 1);
        assert!(analyse(&job, &states, window, -0.63, &run(0.0), &averages(1e-9, 1e-9, 0.9e-9)).is_err());
    }

    #[test]
    fn sleep_is_the_last_input_in_every_step() {
        let s = CellState {
            inputs: vec![("D".into(), true)],
            outputs: vec![("Q".into(), true)],
            stored: true,
            forced: false,
            sequence: vec![vec![false], vec![true]],
        };
        let w = with_sleep(&[s], false);
        assert_eq!(w[0].inputs.last().unwrap(), &(SLEEP_PIN.to_string(), false));
        assert!(w[0].sequence.iter().all(|r| r.len() == 2 && !r[1]));
        assert_eq!(w[0].when(), "(D * !SLEEP * Q)");
    }
}
