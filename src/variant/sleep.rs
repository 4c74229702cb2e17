//! Sleep mode of the sleepy keeper in ngspice (decks/variant_sleep.sp): every state set up in
//! active mode, put to sleep, woken; the sleep leakage is the VDD current averaged over the last
//! half of the sleep window (after a settle check), and retention is whether the outputs after
//! wake-up are the state's outputs.

use anyhow::{bail, Context, Result};
use serde::Serialize;

use super::transform::SLEEP_PIN;
use super::transform::{VIRTUAL_VDD, VIRTUAL_VSS};
use crate::cell::leakage::LeakageJob;
use crate::cell::states::CellState;
use crate::netlist::to_ngspice_subckt;
use crate::spice::deck::num;
use crate::spice::{render, Cache, Deck, WrTable};

/// Time per step of a switching sequence, edge time, output load: as the leakage set-up.
const STEP: f64 = 200e-12;
const EDGE: f64 = 10e-12;
const OUTPUT_LOAD: f64 = 1e-15;
/// Active time after wake-up before the outputs are read.
const AWAKE: f64 = 1e-9;
/// Sleep windows tried in turn until the sleep current has settled: the virtual rails are
/// charged by pA into fF and move over microseconds.
const SLEEP_WINDOWS: [f64; 3] = [20e-6, 200e-6, 2e-3];
/// Relative change of the mean VDD current between the two quarters of the last half of the
/// sleep window below which it counts as settled (the leakage set-up's bound for a
/// transient-sampled state) ...
const SETTLED: f64 = 0.005;
/// ... or by less than this, A. Plain-rail VDD branch currents are quantised at about 0.9 pA
/// (see the leakage set-up); on DFFHQNx1 R at FF −40 C (sleep currents 19-41 pA, 200 µs
/// window) the quarter means of the eight states scattered by up to ±0.2 pA (±0.6 %) with no
/// trend (signs mixed across states, two runs agreeing within 0.5 %), and failed the relative
/// bound alone.
const SETTLED_ABS: f64 = 0.25e-12;
/// Current balance accepted (VDD in + inputs in − VSS out), relative to VDD or absolute (A):
/// the leakage set-up's bounds for a transient sample.
const KCL_REL: f64 = 0.02;
const KCL_ABS: f64 = 2e-12;
/// Transient settings tried in turn (those of the leakage set-up). abstol 1e-15, 1e-14 and 1e-13
/// stopped DHLx1 R at SS 125 C with "timestep too small" in the first picoseconds; the default
/// abstol ran, and the current balance check below bounds the error it leaves.
const TRAN_OPTIONS: [&str; 2] = ["method=gear", "method=gear chgtol=1e-16"];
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
    ];
    Ok(Deck {
        template: "variant_sleep.sp".into(),
        label: format!("{} sleep {} us, {start:?}", job.describe(), window * 1e6),
        text: render("variant_sleep.sp", &vars)?,
        includes: vec![card],
        osdi: job.kit.osdi()?,
        outputs: vec!["sleep.txt".into()],
        time_limit: std::time::Duration::from_secs(900),
    })
}

/// Time-weighted mean of column `c` over rows with time in [a, b].
fn mean_over(t: &WrTable, c: usize, a: f64, b: f64) -> f64 {
    let pts: Vec<(f64, f64)> = t.rows.iter().filter(|r| r[0] >= a && r[0] <= b).map(|r| (r[0], r[c])).collect();
    let (mut area, mut span) = (0.0, 0.0);
    for w in pts.windows(2) {
        let dt = w[1].0 - w[0].0;
        area += dt * (w[0].1 + w[1].1) / 2.0;
        span += dt;
    }
    if span > 0.0 {
        area / span
    } else {
        f64::NAN
    }
}

/// Value of column `c` at the last row with time ≤ `at`.
fn at_time(t: &WrTable, c: usize, at: f64) -> f64 {
    t.rows.iter().take_while(|r| r[0] <= at).last().map_or(f64::NAN, |r| r[c])
}

/// Reads one run: per state the settled sleep current, rails and retention; an error names the
/// state that has not settled or whose currents do not balance.
fn analyse(job: &LeakageJob, states: &[CellState], window: f64, low: f64, t: &WrTable) -> Result<Vec<SleepState>> {
    let tl = Timeline::of(states, window);
    let (q1, q2, q3) = (tl.t_wake - window / 2.0, tl.t_wake - window / 4.0, tl.t_wake);
    let mut out = Vec::new();
    for (s, state) in states.iter().enumerate() {
        let fail = |what: String| anyhow::anyhow!("{}, state {s} ({}), sleep {} us: {what}", job.describe(), state.label(), window * 1e6);
        let vdd_col = t.col(&format!("i(VDD{s})"))?;
        let (first, second) = (mean_over(t, vdd_col, q1, q2), mean_over(t, vdd_col, q2, q3));
        let drift = (second / first - 1.0).abs();
        if drift.is_nan() || (drift >= SETTLED && (second - first).abs() >= SETTLED_ABS) {
            return Err(fail(format!("VDD current still moving: {first:e} A then {second:e} A")));
        }
        let i_vdd = mean_over(t, vdd_col, q1, q3);
        let i_vss = mean_over(t, t.col(&format!("i(VSS{s})"))?, q1, q3);
        let mut i_in = 0.0;
        for k in 0..state.inputs.len() {
            i_in -= mean_over(t, t.col(&format!("i(VIN{s}_{k})"))?, q1, q3);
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
        let mut sleeping = state.clone();
        if let Some(x) = sleeping.inputs.iter_mut().find(|(p, _)| p == SLEEP_PIN) {
            x.1 = true;
        }
        out.push(SleepState {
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
    }
    Ok(out)
}

/// Sleep leakage and retention of every state of the sleepy-keeper variant in `job`; `states`
/// are the original cell's states. Longer sleep windows are tried until every state settles.
pub fn sleep_mode(cache: &Cache, job: &LeakageJob, states: &[CellState]) -> Result<Vec<SleepState>> {
    let states = with_sleep(states, false);
    let mut failures = Vec::new();
    for window in SLEEP_WINDOWS {
        for start in STARTS {
            for options in TRAN_OPTIONS {
                let deck = sleep_deck(job, &states, window, options, start)?;
                let result = cache
                    .run(&deck)
                    .and_then(|out| WrTable::parse(out.file("sleep.txt")?).with_context(|| deck.describe()))
                    .and_then(|t| analyse(job, &states, window, start.low(job.vdd), &t));
                match result {
                    Ok(v) => return Ok(v),
                    Err(e) => failures.push(format!("{} us, {start:?}, {options}: {e:#}", window * 1e6)),
                }
            }
        }
    }
    bail!("{}: no settled sleep run:\n{}", job.describe(), failures.join("\n"))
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
    fn time_weighted_mean_and_sampling() {
        let t = WrTable { names: vec!["time".into(), "x".into()], rows: vec![vec![0.0, 0.0], vec![1.0, 2.0], vec![3.0, 2.0]] };
        assert!((mean_over(&t, 1, 0.0, 3.0) - 5.0 / 3.0).abs() < 1e-12);
        assert_eq!(at_time(&t, 1, 2.0), 2.0);
        assert!(mean_over(&t, 1, 5.0, 6.0).is_nan());
    }

    /// A synthetic run of one state (Q=1 expected): settled sleep current, Q back high after
    /// wake-up counts as retained; Q low after wake-up as lost; a drifting current is refused.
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
        let window = 20e-6;
        let tl = Timeline::of(&states, window);
        let names = ["time", "i(VIN0_0)", "i(VIN0_1)", "v(out0_q)", "i(VDD0)", "i(VSS0)", "v(x0.vddv)", "v(x0.vssv)"];
        let run = |q_awake: f64, drift: f64| {
            let rows = (0..=100)
                .map(|k| {
                    let t = tl.tstop * k as f64 / 100.0;
                    let i = 1e-9 * (1.0 + drift * t / tl.tstop);
                    let q = if t >= tl.tstop { q_awake } else { -0.2 };
                    vec![t, 0.0, 0.0, q, i, i, -0.2, -0.5]
                })
                .collect();
            WrTable { names: names.iter().map(|n| n.to_string()).collect(), rows }
        };
        let kept = analyse(&job, &states, window, -0.63, &run(0.0, 0.0)).unwrap();
        assert!(kept[0].retained && (kept[0].i_vdd - 1e-9).abs() < 1e-15);
        assert_eq!(kept[0].when, "(D * SLEEP * Q)");
        assert!((kept[0].vddv - 0.43).abs() < 1e-9 && (kept[0].vssv - 0.13).abs() < 1e-9);
        assert!(!analyse(&job, &states, window, -0.63, &run(-0.63, 0.0)).unwrap()[0].retained);
        assert!(analyse(&job, &states, window, -0.63, &run(0.0, 0.2)).is_err());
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
