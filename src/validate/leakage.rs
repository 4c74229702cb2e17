//! Replay of one leakage state (`decks/validate_leakage_tran.sp`, `decks/validate_leakage_op.sp`).
//!
//! How it differs from the writer's set-up (`src/cell/leakage.rs`), so that a fault there is
//! not repeated here: one state per deck (the writer puts every state of a cell in one
//! circuit); plain rails, VSS at ngspice's ground (the writer reads the VDD branch with VDD at
//! ground and VSS at −Vdd; split rails at ±Vdd/2 are the validator's fallback for the operating
//! point); a power-up from 0 V as the only start (the writer starts from the
//! operating point first); 500 ps per input change with 20 ps edges (writer: 200 ps, 10 ps);
//! a 20 µs hold (writer: 10 µs); 2 fF output loads (writer: 1 fF); the supply current read
//! from the VDD source itself (writer: a zero-volt ammeter per instance); the state from the
//! library's `when` and function groups. Shared with the writer: the switching-sequence logic
//! of `Behaviour` (the issue asks for reuse), the ngspice runner and cache, the netlist
//! reader, the Newton settings that the writer found to converge (gmin 1e-18 S).

use std::collections::BTreeSet;

use anyhow::{bail, Context, Result};

use super::target::CellTarget;
use super::{Check, Quantity, Setup, SimulatorFailure};
use crate::cell::states::CellState;
use crate::netlist::to_ngspice_subckt;
use crate::spice::deck::num;
use crate::spice::ladder::CHECKS_AND_SIMULATOR;
use crate::spice::{Cache, Deck, Failure, Ladder, Limits, WrTable};

/// The count limits of the validator's set-up transient (reports/robustness.md).
const TRAN_LIMITS: Limits = Limits::points(VALIDATE_TRAN_POINTS);
/// Time points. Chosen on the validator's set-up transients of `make test`: the largest
/// successful run took 1 148 points; this is 8.7 times that (reports/robustness.md).
const VALIDATE_TRAN_POINTS: u64 = 10_000;
/// The count limits of the validator's operating point: the characteriser's state operating
/// points' (the same deck family: a seeded op at fA tolerances, no transient op).
const OP_LIMITS: Limits = crate::cell::leakage::OP_LIMITS;

/// Supply and inputs ramp from 0 V to their first levels over this time, s.
const RAMP: f64 = 100e-12;
/// Time per input change of the sequence, and edge time, s.
const STEP: f64 = 500e-12;
const EDGE: f64 = 20e-12;
/// Hold at the final inputs, s, and the part of it written out.
const HOLD: f64 = 20e-6;
const WRITTEN: f64 = 2e-6;
/// Load on every output, F.
const LOAD: f64 = 2e-15;
/// First step after an edge and the growth of the forced breakpoints after it.
const FIRST_STEP: f64 = 1e-12;
const GROWTH: f64 = 1.25;
/// Transient settings, tried in turn ("timestep too small" now and then after an edge; a
/// tighter charge tolerance cured it in the writer's runs).
const TRAN_OPTIONS: [&str; 2] = ["", "chgtol=1e-16"];
/// Operating-point settings, tried in turn.
const OP_OPTIONS: [&str; 4] =
    ["gmin=1e-18 abstol=1e-15 reltol=1e-5", "gmin=1e-18 abstol=1e-15 reltol=1e-4", "gmin=1e-18 abstol=1e-14", "gmin=1e-15 abstol=1e-14"];
/// Accepted current imbalance (VDD in + inputs in − VSS out): this share of the VDD current or 1 pA.
const KCL_REL: f64 = 0.02;

fn ps(t: f64) -> String {
    format!("{}p", (t * 1e15).round() / 1e3)
}


/// Logic level of a voltage; `None` between 30 % and 70 % of the supply.
fn level(v: f64, vdd: f64) -> Option<bool> {
    if v > 0.7 * vdd {
        Some(true)
    } else if v < 0.3 * vdd {
        Some(false)
    } else {
        None
    }
}

/// The one instance and its sources.
struct Circuit {
    ports: String,
    /// Input sources, by the given level function.
    inputs: Vec<(String, String)>,
    outputs: Vec<String>,
    /// Internal nodes (`x1.mh`) and output nodes, whose voltages are read.
    nodes: Vec<String>,
}

fn circuit(t: &CellTarget, state: &CellState) -> Result<Circuit> {
    let cell = &t.info;
    let power = cell.kit_cell.pg_pin_of("primary_power")?;
    let ground = cell.kit_cell.pg_pin_of("primary_ground")?;
    let mut ports = Vec::new();
    let mut outputs = Vec::new();
    for p in &cell.cdl_ports {
        let is = |n: &str| p.eq_ignore_ascii_case(n);
        let node = if is(&power) {
            "vdd".to_string()
        } else if is(&ground) {
            "vss".to_string()
        } else if let Some((pin, _)) = state.inputs.iter().find(|(n, _)| is(n)) {
            format!("in_{}", pin.to_ascii_lowercase())
        } else if let Some((pin, _)) = state.outputs.iter().find(|(n, _)| is(n)) {
            let o = format!("out_{}", pin.to_ascii_lowercase());
            outputs.push(o.clone());
            o
        } else {
            bail!("cell {}: CDL port {p} is neither a pg pin nor a pin of the library cell", cell.name);
        };
        ports.push(node);
    }
    let port_set: BTreeSet<String> = cell.cdl_ports.iter().map(|p| p.to_ascii_lowercase()).collect();
    let mut internal = BTreeSet::new();
    for d in &cell.devices {
        for n in [&d.drain, &d.gate, &d.source, &d.bulk] {
            if !port_set.contains(&n.to_ascii_lowercase()) {
                internal.insert(format!("x1.{}", n.to_ascii_lowercase()));
            }
        }
    }
    let mut nodes: Vec<String> = internal.into_iter().collect();
    nodes.extend(outputs.iter().cloned());
    let inputs = state.inputs.iter().map(|(p, _)| (format!("VIN_{p}"), format!("in_{}", p.to_ascii_lowercase()))).collect();
    Ok(Circuit { ports: ports.join(" "), inputs, outputs, nodes })
}

/// Start of sequence step `k` (k = 0: the power-up's end).
fn step_time(k: usize) -> f64 {
    RAMP + k as f64 * STEP
}

/// Breakpoints: geometric from the start of the power-up and from every input change.
fn breakpoints(steps: usize, tstop: f64) -> String {
    let mut pts = Vec::new();
    for k in 0..steps {
        let start = if k == 0 { 0.0 } else { step_time(k) };
        let end = if k + 1 == steps { tstop } else { step_time(k + 1) };
        let (mut t, mut dt) = (start, FIRST_STEP);
        while t < end {
            pts.push(t);
            t += dt;
            dt *= GROWTH;
        }
    }
    pts.push(tstop);
    let body: Vec<String> = pts.iter().map(|t| format!("{} 0", ps(*t))).collect();
    format!("VBRK brk 0 PWL({})", body.join(" "))
}

fn common(setup: &Setup, t: &CellTarget, state: &CellState, vdd: f64, c: &Circuit) -> Result<Vec<(&'static str, String)>> {
    Ok(vec![
        ("title", format!("{} {} {} C, state {}", t.info.name, setup.corner, num(setup.temp), state.when())),
        ("model_card", setup.kit.model_card(setup.corner)?.display().to_string()),
        ("cell_subckt", to_ngspice_subckt(&t.info.subckt())),
        ("vdd", num(vdd)),
        ("ports", c.ports.clone()),
        ("cell", t.info.name.clone()),
        ("loads", c.outputs.iter().map(|o| format!("CL_{o} {o} vss {}", num(LOAD))).collect::<Vec<_>>().join("\n")),
        ("temp", num(setup.temp)),
    ])
}

fn deck(setup: &Setup, template: &str, vars: Vec<(&str, String)>, output: &str, label: String, limits: Limits) -> Result<Deck> {
    Ok(Deck::new(template, &vars, limits)?.label(label).model(&setup.kit.model_card(setup.corner)?, &setup.kit.osdi()?).output(output))
}

fn current_vectors(c: &Circuit) -> Vec<String> {
    let mut v = vec!["i(VDD)".to_string(), "i(VSS)".to_string()];
    v.extend(c.inputs.iter().map(|(src, _)| format!("i({src})")));
    v
}

/// The set-up transient of one state.
pub fn tran_deck(setup: &Setup, t: &CellTarget, state: &CellState, vdd: f64, options: &str) -> Result<Deck> {
    let c = circuit(t, state)?;
    let steps = state.sequence.len();
    let tstop = step_time(steps) + HOLD;
    let lvl = |b: bool| num(if b { vdd } else { 0.0 });
    let mut inputs = Vec::new();
    for (k, (src, node)) in c.inputs.iter().enumerate() {
        let mut pts = vec![("0".to_string(), "0".to_string()), (ps(RAMP), lvl(state.sequence[0][k]))];
        for s in 1..steps {
            if state.sequence[s][k] != state.sequence[s - 1][k] {
                pts.push((ps(step_time(s)), lvl(state.sequence[s - 1][k])));
                pts.push((ps(step_time(s) + EDGE), lvl(state.sequence[s][k])));
            }
        }
        let body: Vec<String> = pts.iter().map(|(a, b)| format!("{a} {b}")).collect();
        inputs.push(format!("{src} {node} 0 PWL({})", body.join(" ")));
    }
    let mut vectors: Vec<String> = c.nodes.iter().map(|n| format!("v({n})")).collect();
    vectors.extend(current_vectors(&c));
    let mut vars = common(setup, t, state, vdd, &c)?;
    vars.extend([
        ("options", options.to_string()),
        ("t_ramp", ps(RAMP)),
        ("step", ps(STEP)),
        ("edge", ps(EDGE)),
        ("load", num(LOAD)),
        ("inputs", inputs.join("\n")),
        ("breakpoints", breakpoints(steps, tstop)),
        ("tstep", ps(HOLD / 200.0)),
        ("tstop", ps(tstop)),
        ("tstart", ps(tstop - WRITTEN)),
        // the maximum step ngspice took when the run started at tstart
        ("tmax", ps((HOLD / 200.0).min(WRITTEN / 50.0))),
        ("vectors", vectors.join(" ")),
        ("averages", averages(&c, tstop - WRITTEN, tstop)),
    ]);
    let label = format!("{} {} {} C, state {}, {options}", t.info.name, setup.corner, num(setup.temp), state.when());
    let d = deck(setup, "validate_leakage_tran.sp", vars, "validate_tran.txt", label, TRAN_LIMITS)?;
    Ok(d.output("validate_avg.txt").window("validate_tran.txt", crate::spice::deck::seconds_of_ps(&ps(tstop - WRITTEN))))
}

/// The `meas` name of a current's time average: `i(VDD)` -> `avg_vdd`.
fn average_name(current: &str) -> String {
    format!("avg_{}", current.trim_start_matches("i(").trim_end_matches(')').to_ascii_lowercase())
}

/// Control lines that write validate_avg.txt: every current's time average over the written
/// window [from, to], and the VDD current's over each half (`avg_vdd_a`, `avg_vdd_b`). `meas
/// AVG` integrates over ngspice's own time points: the charge delivered, whose error is a node
/// capacitance times its voltage error, where single written points of a pA current are off by
/// up to about 1 pA at the default tolerances (the two R FF -40 C states that showed 0.6-1.1 %
/// "drift" between the halves of their 20 µs hold).
fn averages(c: &Circuit, from: f64, to: f64) -> String {
    let mid = (from + to) / 2.0;
    let mut lines = Vec::new();
    let mut names = Vec::new();
    let parts = current_vectors(c).into_iter().map(|v| (v, "", from, to)).chain([("i(VDD)".to_string(), "_a", from, mid), ("i(VDD)".to_string(), "_b", mid, to)]);
    for (v, part, a, b) in parts {
        let name = average_name(&v) + part;
        lines.push(format!("meas tran {name} AVG {v} from={} to={}", ps(a), ps(b)));
        names.push(name);
    }
    format!("{}\nwrdata validate_avg.txt {}", lines.join("\n"), names.join(" "))
}

/// Potentials of VSS tried in turn for the operating point: plain, then split rails (VSS at
/// −Vdd/2), as a fraction of Vdd.
const OP_VSS: [f64; 2] = [0.0, -0.5];

/// The operating point of one state seeded with `seed` (node, volts above VSS), with VSS at
/// `low` volts.
pub fn op_deck(setup: &Setup, t: &CellTarget, state: &CellState, vdd: f64, low: f64, seed: &[(String, f64)], options: &str) -> Result<Deck> {
    let c = circuit(t, state)?;
    let inputs: Vec<String> = c
        .inputs
        .iter()
        .zip(&state.inputs)
        .map(|((src, node), (_, high))| format!("{src} {node} 0 {}", num(low + if *high { vdd } else { 0.0 })))
        .collect();
    let nodesets: Vec<String> = seed.iter().map(|(n, v)| format!(".nodeset v({n})={}", num(low + *v))).collect();
    let mut vectors: Vec<String> = c.nodes.iter().map(|n| format!("v({n})")).collect();
    vectors.extend(current_vectors(&c));
    let mut vars = common(setup, t, state, vdd, &c)?;
    vars.retain(|(k, _)| *k != "vdd");
    vars.extend([
        ("vdd", num(low + vdd)),
        ("vss", num(low)),
        ("options", options.to_string()),
        ("inputs", inputs.join("\n")),
        ("nodesets", nodesets.join("\n")),
        ("vectors", vectors.join(" ")),
    ]);
    let label = format!("{} {} {} C, state {}, VSS at {} V, {options}", t.info.name, setup.corner, num(setup.temp), state.when(), num(low));
    deck(setup, "validate_leakage_op.sp", vars, "validate_op.txt", label, OP_LIMITS)
}

/// The written window of a set-up transient and its time averages ([`averages`]).
type HoldEnd = (WrTable, WrTable);

/// Runs the set-up transient through its ladder; the node voltages at the end of the hold.
fn set_up(setup: &Setup, cache: &Cache, t: &CellTarget, state: &CellState, vdd: f64) -> Result<(Vec<(String, f64)>, HoldEnd)> {
    let nodes = circuit(t, state)?.nodes;
    let ladder = Ladder::new("the set-up transient", CHECKS_AND_SIMULATOR);
    let got = ladder.climb(TRAN_OPTIONS, |o| if o.is_empty() { "default".to_string() } else { o.to_string() }, |&options| {
        let d = tran_deck(setup, t, state, vdd, options)?;
        let out = cache.run(&d)?;
        let tab = WrTable::parse(out.file("validate_tran.txt")?).with_context(|| d.describe())?;
        let last = tab.rows.last().ok_or_else(|| Failure::rejected(format!("{}: no rows in the hold", d.describe())))?;
        let seed = nodes.iter().map(|n| Ok((n.clone(), last[tab.col(&format!("v({n})"))?]))).collect::<Result<Vec<_>>>()?;
        let averages = WrTable::parse(out.file("validate_avg.txt")?).with_context(|| d.describe())?;
        Ok((seed, (tab, averages)))
    });
    Ok(got?)
}

/// The settled VDD current of the state: the seeded operating point through its ladder, held
/// to the state (every node at a logic level at the hold's end keeps it, outputs as `when`
/// says) and to KCL.
fn settle(setup: &Setup, cache: &Cache, t: &CellTarget, state: &CellState, vdd: f64, seed: &[(String, f64)]) -> Result<f64> {
    let c = circuit(t, state)?;
    let rungs: Vec<(f64, &str)> = OP_VSS.iter().flat_map(|f| OP_OPTIONS.iter().map(move |o| (f * vdd, *o))).collect();
    let ladder = Ladder::new("no settled operating point", CHECKS_AND_SIMULATOR);
    let got = ladder.climb(rungs, |(low, o)| format!("VSS at {} V, {o}", num(*low)), |&(low, options)| {
        let d = op_deck(setup, t, state, vdd, low, seed, options)?;
        let out = cache.run(&d)?;
        let tab = WrTable::parse(out.file("validate_op.txt")?).with_context(|| d.describe())?;
        let row = tab.rows.first().ok_or_else(|| Failure::rejected(format!("{}: no operating point row", d.describe())))?;
        let get = |v: &str| -> Result<f64> { Ok(row[tab.col(v)?]) };
        for (n, v_end) in seed {
            let v = get(&format!("v({n})"))? - low;
            if let Some(l) = level(*v_end, vdd) {
                if level(v, vdd) != Some(l) {
                    return Err(Failure::rejected(format!("{}: node {n} left its level ({v_end} V at the end of the hold, {v} V settled)", d.describe())));
                }
            }
        }
        for ((pin, want), node) in state.outputs.iter().zip(&c.outputs) {
            let v = get(&format!("v({node})"))? - low;
            if level(v, vdd) != Some(*want) {
                return Err(Failure::rejected(format!("{}: output {pin} at {v} V, the when says {}", d.describe(), u8::from(*want))));
            }
        }
        // ngspice's branch current runs from + through the source: the supply delivers −i
        let i_vdd = -get("i(VDD)")?;
        let i_vss = get("i(VSS)")?;
        let mut i_in = 0.0;
        for (src, _) in &c.inputs {
            i_in -= get(&format!("i({src})"))?;
        }
        let residual = i_vdd + i_in - i_vss;
        if i_vdd.is_nan() || i_vdd <= 0.0 || residual.abs() > 1e-12_f64.max(KCL_REL * i_vdd) {
            return Err(Failure::rejected(format!(
                "{}: currents do not balance or VDD current not positive: VDD {i_vdd:e} + inputs {i_in:e} - VSS {i_vss:e} A",
                d.describe()
            )));
        }
        Ok(i_vdd)
    });
    Ok(got?)
}

/// Relative change of the mean VDD current between the two halves of the written window that a
/// state sampled at the hold's end may show.
const HOLD_SETTLED: f64 = 0.005;

/// The VDD current at the end of the hold, where no operating point converges: its time average
/// over the written window ([`averages`]), accepted only if the outputs hold the `when`'s
/// levels, the average changed by less than [`HOLD_SETTLED`] between the window's halves, and
/// the averaged currents balance (2 % or 2 pA).
fn hold_current(t: &CellTarget, state: &CellState, vdd: f64, tab: &WrTable, avg: &WrTable) -> Result<f64> {
    let c = circuit(t, state)?;
    let last = tab.rows.last().context("no rows in the hold")?;
    for ((pin, want), node) in state.outputs.iter().zip(&c.outputs) {
        let v = last[tab.col(&format!("v({node})"))?];
        if level(v, vdd) != Some(*want) {
            bail!("output {pin} at {v} V at the hold's end, the when says {}", u8::from(*want));
        }
    }
    let row = avg.rows.first().context("validate_avg.txt has no row")?;
    let get = |name: &str| -> Result<f64> { Ok(row[avg.col(name)?]) };
    let mean = |current: &str| get(&average_name(current));
    let (first, second) = (-get("avg_vdd_a")?, -get("avg_vdd_b")?);
    if ((second / first) - 1.0).abs().is_nan() || ((second / first) - 1.0).abs() >= HOLD_SETTLED {
        bail!("VDD current still moving over the hold's end: {first:e} A then {second:e} A");
    }
    let i_vdd = -mean("i(VDD)")?;
    let mut i_in = 0.0;
    for (src, _) in &c.inputs {
        i_in -= mean(&format!("i({src})"))?;
    }
    let residual = i_vdd + i_in - mean("i(VSS)")?;
    if i_vdd.is_nan() || i_vdd <= 0.0 || residual.abs() > 2e-12_f64.max(KCL_REL * i_vdd) {
        bail!("mean currents over the hold's end do not balance: VDD {i_vdd:e} A, residual {residual:e} A");
    }
    Ok(i_vdd)
}

/// Replays leakage group `k` of the cell and compares.
pub fn check_state(setup: &Setup, cache: &Cache, t: &CellTarget, k: usize, vdd: f64) -> Result<Check, SimulatorFailure> {
    let target = &t.leakage[k];
    let state = &t.states[target.state];
    // the settled operating point; where none converges, the end of the hold if it has settled
    let measured = set_up(setup, cache, t, state, vdd).and_then(|(seed, tab)| match settle(setup, cache, t, state, vdd, &seed) {
        Ok(i) => Ok((i, false)),
        Err(op) => hold_current(t, state, vdd, &tab.0, &tab.1).map(|i| (i, true)).map_err(|hold| anyhow::anyhow!("{op:#}\nand at the hold's end: {hold:#}")),
    });
    match measured {
        Ok((i_vdd, from_hold)) => Ok(Check {
            cell: t.info.name.clone(),
            quantity: Quantity::Leakage { when: target.when.clone() },
            expected: target.expected,
            found: i_vdd * vdd,
            from_hold,
        }),
        Err(e) => Err(SimulatorFailure {
            cell: t.info.name.clone(),
            what: format!("leakage when {}", target.when),
            corner: setup.corner,
            temp: setup.temp,
            message: format!("{e:#}"),
        }),
    }
}
