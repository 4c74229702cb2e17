//! ngspice operating points of series transistor stacks (`decks/stack_op.sp`): the reference
//! the stack model is checked against.
//!
//! A stack of N devices (N = 1..4) of one type, flavour and corner. Device 0 sits at the
//! source rail (VSS for nmos, VDD for pmos), device N−1 touches the drain rail (VDD for nmos,
//! VSS for pmos); all bulks are tied to the source rail. Each device has its own fin count and
//! is on or off: an nmos gate is at Vdd when on and 0 when off, a pmos gate at 0 when on and
//! at Vdd when off.
//!
//! Results follow the conventions of [`crate::device::table`]: voltages are nmos-equivalent
//! magnitudes measured from the source rail, currents are currents flowing *into* the stack's
//! terminals, multiplied by −1 for pmos. So for an off stack `i_supply > 0`, `i_source < 0`
//! (channel current `-i_source` leaves device 0's source), `i_bulk ≤ 0`, and
//! `i_supply + i_source + i_bulk + i_gate ≈ 0`.

use std::path::Path;

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::kit::{Corner, Flavour, Kit, MosType};
use crate::spice::ladder::CHECKS_AND_SIMULATOR;
use crate::spice::{deck::num, Cache, Deck, FailKind, Failure, Ladder, LadderFailed, Limits, WrTable};

/// Gate state of one stacked device.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, Serialize, Deserialize)]
pub enum Gate {
    On,
    Off,
}

/// One device of a stack.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct StackDevice {
    pub nfin: u32,
    pub gate: Gate,
}

impl StackDevice {
    pub fn off() -> StackDevice {
        StackDevice { nfin: 1, gate: Gate::Off }
    }
    pub fn on() -> StackDevice {
        StackDevice { nfin: 1, gate: Gate::On }
    }
}

/// A stack to simulate, at a list of temperatures.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct StackSpec {
    pub mos: MosType,
    pub flavour: Flavour,
    pub corner: Corner,
    /// Rail-to-rail supply (V).
    pub vdd: f64,
    /// Device 0 at the source rail, last device at the drain rail.
    pub devices: Vec<StackDevice>,
    /// Temperatures (°C), one `.op` each, all in one ngspice process.
    pub temps: Vec<f64>,
    /// Drawn gate length (m); 20 nm in the kit's cells.
    pub l: f64,
}

impl StackSpec {
    /// `n` devices of one fin, all off, l = 20 nm.
    pub fn all_off(mos: MosType, flavour: Flavour, corner: Corner, vdd: f64, n: usize, temps: &[f64]) -> StackSpec {
        StackSpec {
            mos,
            flavour,
            corner,
            vdd,
            devices: vec![StackDevice::off(); n],
            temps: temps.to_vec(),
            l: 20e-9,
        }
    }

    /// `nmos_rvt TT stack [off,on] 0.7 V`, used in messages.
    pub fn describe(&self) -> String {
        let states: Vec<String> = self
            .devices
            .iter()
            .map(|d| format!("{}{}", if d.gate == Gate::On { "on" } else { "off" }, if d.nfin == 1 { String::new() } else { format!("/nfin={}", d.nfin) }))
            .collect();
        format!(
            "{} {} stack [{}] Vdd={} V",
            self.mos.model_name(self.flavour),
            self.corner,
            states.join(","),
            num(self.vdd)
        )
    }
}

/// Operating point of a stack at one temperature (sign conventions in the module doc).
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct StackOp {
    /// °C
    pub temp: f64,
    /// Current from the drain rail into the top device's drain, as ngspice reads the rail
    /// source's branch current. That terminal sits at |Vdd| from ngspice's ground, where branch
    /// currents are quantised (about 0.11 pA at 0.7 V with these models).
    pub i_supply: f64,
    /// The same current from Kirchhoff's law on the three other terminal groups, which are read
    /// at 0 V without quantisation: `-(i_source + i_bulk + i_gate)`. The more precise value at
    /// pA levels.
    pub i_supply_kcl: f64,
    /// Current into device 0's source (negative: the channel current is `-i_source`).
    pub i_source: f64,
    /// Total current into the bulks of all devices.
    pub i_bulk: f64,
    /// Total current into the gates of all devices.
    pub i_gate: f64,
    /// Current into each device's gate, device 0 first.
    pub i_gates: Vec<f64>,
    /// Internal node voltages from the source rail (nmos-equivalent magnitudes), node k lying
    /// between device k−1 and device k (k = 1..N−1).
    pub nodes: Vec<f64>,
    /// How ngspice got it: the solver settings, "seeded", and "settled hold" where the currents
    /// are time averages of `decks/stack_tran.sp`.
    #[serde(default)]
    pub how: String,
}

impl StackOp {
    /// Channel current leaving the bottom device's source (`-i_source`).
    pub fn channel(&self) -> f64 {
        -self.i_source
    }

    /// `i_supply + i_source + i_bulk + i_gate` with the directly read supply current.
    pub fn kcl_residual(&self) -> f64 {
        self.i_supply + self.i_source + self.i_bulk + self.i_gate
    }
}

/// Initial guesses of a stack's internal nodes, nmos-equivalent, from the source rail: node k
/// (between devices k−1 and k) 10 mV below the drain rail when every device above it is on,
/// at 1 mV when every device below it is on, else 30 mV per off device below it.
fn guess_nodes(spec: &StackSpec) -> Vec<f64> {
    let on = |d: &StackDevice| d.gate == Gate::On;
    (1..spec.devices.len())
        .map(|k| {
            if spec.devices[k..].iter().all(on) {
                spec.vdd - 0.01
            } else if spec.devices[..k].iter().all(on) {
                0.001
            } else {
                (0.03 * spec.devices[..k].iter().filter(|d| !on(d)).count() as f64).min(spec.vdd / 2.0)
            }
        })
        .collect()
}

fn output_name(t: f64) -> String {
    format!("op_{}.txt", num(t))
}

/// The stack deck with the model card at `card` and model `model` (normally
/// `spec.mos.model_name(spec.flavour)`).
pub fn stack_deck(kit: &Kit, card: &Path, model: &str, spec: &StackSpec, solver_options: &str) -> Result<Deck> {
    stack_deck_seeded(kit, card, model, spec, solver_options, false)
}

/// The parts of a stack's netlist shared by `decks/stack_op.sp` and `decks/stack_tran.sp`.
struct StackNetlist {
    /// Potentials are nmos-equivalent times this sign (−1 for pmos).
    sign: f64,
    gate_sources: Vec<String>,
    /// Device lines, then `.nodeset` lines when seeded.
    devices: Vec<String>,
    /// The currents and node voltages read back, in the order of the op's wrdata.
    vectors: Vec<String>,
}

fn stack_netlist(spec: &StackSpec, model: &str, seeded: bool) -> Result<StackNetlist> {
    let n = spec.devices.len();
    if !(1..=4).contains(&n) {
        bail!("{}: a stack has 1 to 4 devices, got {n}", spec.describe());
    }
    if spec.temps.is_empty() {
        bail!("{}: no temperatures given", spec.describe());
    }
    if spec.vdd.is_nan() || spec.vdd <= 0.0 {
        bail!("{}: Vdd must be positive", spec.describe());
    }
    // nmos-equivalent potentials from the source rail, negated for pmos
    let s = match spec.mos {
        MosType::N => 1.0,
        MosType::P => -1.0,
    };
    let mut gate_sources = Vec::new();
    let mut devices = Vec::new();
    let mut vectors = vec!["i(VxD)".to_string(), "i(VxS)".into(), "i(VxB)".into()];
    for (k, d) in spec.devices.iter().enumerate() {
        if d.nfin == 0 {
            bail!("{}: device {k} has nfin=0", spec.describe());
        }
        let vg = match d.gate {
            Gate::On => s * spec.vdd,
            Gate::Off => 0.0,
        };
        gate_sources.push(format!("VG{k} g{k} 0 {}", num(vg)));
        devices.push(format!("N{k} x{} g{k} x{k} bulk {model} l={} nfin={}", k + 1, num(spec.l), d.nfin));
        vectors.push(format!("i(VG{k})"));
    }
    for k in 1..n {
        vectors.push(format!("v(x{k})"));
    }
    if seeded {
        for (i, v) in guess_nodes(spec).iter().enumerate() {
            devices.push(format!(".nodeset v(x{})={}", i + 1, num(s * v)));
        }
    }
    Ok(StackNetlist { sign: s, gate_sources, devices, vectors })
}

/// [`stack_deck`], with `.nodeset` initial guesses of the internal nodes ([`guess_nodes`]) when
/// `seeded`. (Unseeded, the deck text is the same as before seeds existed, so cached runs stay valid.)
pub fn stack_deck_seeded(kit: &Kit, card: &Path, model: &str, spec: &StackSpec, solver_options: &str, seeded: bool) -> Result<Deck> {
    let net = stack_netlist(spec, model, seeded)?;
    let list = spec.temps.iter().map(|t| num(*t)).collect::<Vec<_>>().join(" ");
    let deck = Deck::new(
        "stack_op.sp",
        &[
            ("title", spec.describe()),
            ("model_card", card.display().to_string()),
            ("n", spec.devices.len().to_string()),
            ("model", model.to_string()),
            ("v_drain_rail", num(net.sign * spec.vdd)),
            ("gate_sources", net.gate_sources.join("\n")),
            ("devices", net.devices.join("\n")),
            ("temps", list),
            ("vectors", net.vectors.join(" ")),
            ("solver_options", solver_options.to_string()),
        ],
        OP_LIMITS,
    )?;
    Ok(deck.label(format!("{}, card {}", spec.describe(), card.display())).model(card, &kit.osdi()?).outputs(spec.temps.iter().map(|t| output_name(*t))))
}

/// The count limits of a stack's operating points: `itl1` as the deck always had it (a 1 fA
/// abstol needs many iterations). ngspice's transient op stays on here: some stacks converge
/// only through it (nmos_rvt SS [off,off,off,off]), and their currents are then taken from a
/// settled hold whose time points are counted ([`HOLD_LIMITS`]). Its own time loop has no
/// count; measured on `make test`'s stack decks, the largest successful deck (six temperatures)
/// took 339 950 Newton iterations, and a failing one ends on its own after about 56 000
/// (reports/robustness.md).
const OP_LIMITS: Limits = Limits::points(1000).op_iterations(5000);
/// The count limits of a stack's settled hold (reports/robustness.md).
const HOLD_LIMITS: Limits = Limits::points(HOLD_POINTS).op_iterations(5000);
/// Time points of a settled hold (its step is a 200th of the hold). Chosen on the settled holds
/// of `make test` (tests/stack_sample.rs and the stack unit tests): the largest successful run
/// took 1 268 points; this is 7.9 times that (reports/robustness.md).
const HOLD_POINTS: u64 = 10_000;

/// Lengths of the settled hold of `decks/stack_tran.sp`, tried in turn until the hold has
/// settled; the step is 1/200 of the hold. Every current and node is averaged over the last
/// half; the channel current also over the two quarters of that half (the settle check). At
/// −40 C an off 4-stack leaks a few fA and its internal nodes settle with time constants near
/// a millisecond (nmos_rvt SS [off,off,off,off]: +6 % between the quarters of a 2 µs hold).
const SETTLE_HOLDS: [f64; 3] = [2e-6, 200e-6, 20e-3];

/// The `meas` name of a vector's average over the window (`part` "a"/"b": its first/second half).
fn settle_name(vector: &str, part: &str) -> String {
    let base: String = vector.chars().filter(|c| c.is_ascii_alphanumeric()).collect::<String>().to_ascii_lowercase();
    format!("avg{part}_{base}")
}

/// The settled-hold deck (`decks/stack_tran.sp`) of a stack at its one temperature, unseeded.
pub fn settle_deck(kit: &Kit, card: &Path, model: &str, spec: &StackSpec, solver_options: &str, hold: f64) -> Result<Deck> {
    let net = stack_netlist(spec, model, false)?;
    let [temp] = spec.temps[..] else { bail!("{}: a settled hold runs one temperature, got {:?}", spec.describe(), spec.temps) };
    let (from, mid, to) = (hold / 2.0, 0.75 * hold, hold);
    let mut measures = Vec::new();
    let mut names = Vec::new();
    let mut meas = |v: &str, part: &str, a: f64, b: f64| {
        let name = settle_name(v, part);
        measures.push(format!("meas tran {name} AVG {v} from={} to={}", num(a), num(b)));
        names.push(name);
    };
    for v in &net.vectors {
        meas(v, "", from, to);
    }
    meas("i(VxS)", "a", from, mid);
    meas("i(VxS)", "b", mid, to);
    let deck = Deck::new(
        "stack_tran.sp",
        &[
            ("title", spec.describe()),
            ("model_card", card.display().to_string()),
            ("n", spec.devices.len().to_string()),
            ("v_drain_rail", num(net.sign * spec.vdd)),
            ("gate_sources", net.gate_sources.join("\n")),
            ("devices", net.devices.join("\n")),
            ("temp", num(temp)),
            ("tstep", num(hold / 200.0)),
            ("tstop", num(hold)),
            ("measures", measures.join("\n")),
            ("names", names.join(" ")),
            ("solver_options", solver_options.to_string()),
        ],
        HOLD_LIMITS,
    )?;
    Ok(deck.label(format!("{} at {} C, settled hold, card {}", spec.describe(), num(temp), card.display())).model(card, &kit.osdi()?).output("settled.txt"))
}

/// Settings of the settled hold, tried in turn: the op's own with gear integration, then KLU at
/// ngspice's default abstol (nmos_rvt SS [off,off,off,off] at 25 C: every hold at a fA abstol
/// stops with "timestep too small" on a gate branch, also from its operating point; at 1 pA
/// abstol with KLU its averages agree with the KLU operating point to 0.05 %, nodes to 0.05 mV:
/// near the solution ngspice's voltage test, 1 µV, is the one that binds).
fn settle_options(op_options: &str) -> [String; 2] {
    [format!("{op_options} method=gear"), "abstol=1e-12 reltol=1e-3 gmin=1e-18 klu".to_string()]
}

/// A stack's operating point at its one temperature from a settled hold: the currents and nodes
/// time-averaged over the hold's last half. Fails when the channel current still moves by more
/// than [`SETTLE_REL`] between the two quarters of that half, or when the averages fail
/// [`check_op`].
fn settled_op(kit: &Kit, card: &Path, spec: &StackSpec, op_options: &str, cache: &Cache) -> Result<(StackOp, String), LadderFailed> {
    let model = spec.mos.model_name(spec.flavour);
    // a failing transient fails at any length: the next settings; an unsettled hold: the next,
    // longer hold
    let settings = Ladder::new(format!("{}: settled hold", spec.describe()), CHECKS_AND_SIMULATOR);
    let holds = Ladder::new(format!("{}: settled hold", spec.describe()), &[FailKind::Rejected]);
    settings.climb(settle_options(op_options), |o| format!("with {o}"), |options| {
        holds
            .climb(SETTLE_HOLDS, |h| format!("{} µs", num(h * 1e6)), |&hold| {
                let deck = settle_deck(kit, card, &model, spec, options, hold)?;
                let out = cache.run(&deck)?;
                let tab = WrTable::parse(out.file("settled.txt")?).with_context(|| format!("reading settled.txt of {}", deck.describe()))?;
                let row = tab.rows.first().with_context(|| format!("{}: settled.txt has no row", deck.describe()))?;
                let v = |vector: &str, part: &str| -> Result<f64> { Ok(row[tab.col(&settle_name(vector, part))?]) };
                let (a, b) = (v("i(VxS)", "a")?, v("i(VxS)", "b")?);
                if !((b / a - 1.0).abs() < SETTLE_REL) {
                    return Err(Failure::rejected(format!("{}: channel current still moving: {a:e} A then {b:e} A", deck.describe())));
                }
                let op = read_op(spec, spec.temps[0], |name| v(name, ""))?;
                check_op(&op, spec).map_err(|e| Failure::rejected(format!("{}: {e:#}", deck.describe())))?;
                Ok((op, format!("{options}, {} µs", num(hold * 1e6))))
            })
            .map_err(Failure::from)
    })
}

/// Relative change of the averaged channel current between the quarters of the settled hold's
/// last half below which the hold is settled.
const SETTLE_REL: f64 = 0.005;

/// ngspice's note when its operating point came from a transient (`optran`).
const TRANSIENT_OP: &str = "Transient op started";

/// Newton settings tried in turn, tightest first. The op at 1 fA abstol occasionally fails at
/// reltol 1e-4 (seen at −40 °C with a conducting device in the stack) and converges at 1e-3;
/// some pmos stacks end in a singular matrix or a "converged" nonsense point (nodes at 1e5 V)
/// at 1 fA abstol, and converge at 10 fA with gmin 1e-15 S (0.7 fA at 0.7 V), giving the
/// same currents to 1e-5 where both converge. KLU instead of ngspice's sparse solver: nmos_rvt
/// SS [off,off,off,off] at 25 C fails every other setting ("timestep too small" in the
/// transient op) and converges with it. Every result is checked by `check_op`; a result that
/// came from ngspice's transient op is replaced by a settled hold ([`settled_op`]).
const SOLVER_OPTIONS: [&str; 5] = [
    "abstol=1e-15 reltol=1e-4 gmin=1e-18",
    "abstol=1e-15 reltol=1e-3 gmin=1e-18",
    "abstol=1e-15 reltol=1e-4 gmin=1e-18 klu",
    "abstol=1e-14 reltol=1e-4 gmin=1e-15",
    "abstol=1e-13 reltol=1e-4 gmin=1e-15",
];

/// Operating points of a stack with the kit's model card, one per temperature of the spec.
pub fn stack_op(kit: &Kit, spec: &StackSpec, cache: &Cache) -> Result<Vec<StackOp>> {
    stack_op_with_card(kit, &kit.model_card(spec.corner)?, spec, cache)
}

/// [`stack_op`] with the model card at `card`.
pub fn stack_op_with_card(kit: &Kit, card: &Path, spec: &StackSpec, cache: &Cache) -> Result<Vec<StackOp>> {
    let mut done: Vec<StackOp> = Vec::new();
    let mut remaining = spec.temps.clone();
    let run = |temps: &[f64], options: &str, seeded: bool| -> Result<Vec<StackOp>, Failure> {
        let sub = StackSpec { temps: temps.to_vec(), ..spec.clone() };
        let deck = stack_deck_seeded(kit, card, &spec.mos.model_name(spec.flavour), &sub, options, seeded)?;
        let out = cache.run(&deck)?;
        let how = format!("{options}{}", if seeded { ", seeded" } else { "" });
        // an operating point off the rails or out of balance: another setting may find the right one
        let ops = parse_stack_output(&deck, &sub, &out).map_err(|e| Failure::rejected(format!("{e:#}")))?;
        if !out.log.contains(TRANSIENT_OP) {
            return Ok(ops.into_iter().map(|op| StackOp { how: how.clone(), ..op }).collect());
        }
        // ngspice's transient op: its node voltages are right, its currents are one time
        // point of a hold that still jitters (see decks/stack_tran.sp)
        if temps.len() > 1 {
            return Err(Failure::rejected(format!("{}: an operating point came from ngspice's transient op; each temperature is taken alone", deck.describe())));
        }
        settled_op(kit, card, &sub, options, cache)
            .map(|(op, hold)| vec![StackOp { how: format!("{how}; transient op, currents from a settled hold with {hold}"), ..op }])
            .map_err(|e| Failure { message: format!("{}: operating point from ngspice's transient op, its settled hold failed: {e}", deck.describe()), ..Failure::from(e) })
    };
    // Tightest setting first, each without and with seeds: in a pmos stack (all potentials
    // negative) the unseeded op sometimes "converges" to nodes at 1e5 V (pmos_rvt TT
    // [on,off,off] at 100 C) where the seeded one gives the same currents as the op of the
    // mirrored circuit. When the deck of all remaining temperatures fails at a setting, each
    // temperature is tried alone at it: otherwise one temperature that needs a looser setting
    // (often −40 C) takes the others down with it, and at abstol 10 fA the fA gate currents of
    // a pmos stack come out 5e-14 A off (R FF [off,off,off,on] at 0 C: 11 % of its supply
    // current at abstol 10 fA, 0.05 % at 1 fA).
    let rungs: Vec<(&str, bool)> = SOLVER_OPTIONS.iter().flat_map(|o| [(*o, false), (*o, true)]).collect();
    let ladder = Ladder::new(format!("{}: no operating point converged", spec.describe()), CHECKS_AND_SIMULATOR);
    ladder.climb(rungs, |(o, seeded)| format!("with {o}{}", if *seeded { ", seeded" } else { "" }), |&(options, seeded)| {
        let together = match run(&remaining, options, seeded) {
            Ok(ops) => {
                done.extend(ops);
                remaining.clear();
                return Ok(());
            }
            Err(f) => f,
        };
        if remaining.len() == 1 || !CHECKS_AND_SIMULATOR.contains(&together.kind) {
            return Err(Failure { message: format!("at {remaining:?} C: {}", together.message), ..together });
        }
        let mut last = together;
        for t in remaining.clone() {
            match run(&[t], options, seeded) {
                Ok(ops) => {
                    done.extend(ops);
                    remaining.retain(|x| *x != t);
                }
                Err(f) if CHECKS_AND_SIMULATOR.contains(&f.kind) => last = Failure { message: format!("at {t} C alone: {}", f.message), ..f },
                Err(f) => return Err(f),
            }
        }
        if remaining.is_empty() {
            Ok(())
        } else {
            Err(Failure { message: format!("still no operating point at {remaining:?} C; the last failure: {}", last.message), ..last })
        }
    })?;
    done.sort_by(|a, b| {
        let pos = |t: f64| spec.temps.iter().position(|x| *x == t);
        pos(a.temp).cmp(&pos(b.temp))
    });
    Ok(done)
}

/// An operating point that ngspice calls converged must also be physical: internal nodes
/// between the rails, and the directly read supply current equal to the sum of the others
/// within its quantisation (about 0.5 pA at the 0.7 V rail) or 5 %.
fn check_op(op: &StackOp, spec: &StackSpec) -> Result<()> {
    if let Some(v) = op.nodes.iter().find(|v| !(-0.05..=spec.vdd + 0.05).contains(*v)) {
        bail!("operating point fails its check: node at {v} V outside the rails 0..{} V", spec.vdd);
    }
    let tol = 1e-12_f64.max(0.05 * op.i_supply_kcl.abs());
    let residual = op.kcl_residual().abs();
    if residual.is_nan() || residual > tol {
        bail!(
            "operating point fails its check: supply current {:.4e} A read directly, {:.4e} A from the other terminals",
            op.i_supply,
            op.i_supply_kcl
        );
    }
    Ok(())
}

fn parse_stack_output(deck: &Deck, spec: &StackSpec, out: &crate::spice::RunOutput) -> Result<Vec<StackOp>> {
    let mut ops = Vec::new();
    for &t in &spec.temps {
        let tag = format!("TEMP = {t:.6}");
        if !out.log.contains(&tag) {
            bail!("{}: ngspice's log shows no operating point at {t} °C", deck.describe());
        }
        let name = output_name(t);
        let tab = WrTable::parse(out.file(&name)?)
            .with_context(|| format!("reading {name} of {} at {t} °C", deck.describe()))?;
        if tab.rows.len() != 1 {
            bail!("{}: {name} has {} rows, expected one operating point", deck.describe(), tab.rows.len());
        }
        let row = &tab.rows[0];
        let op = read_op(spec, t, |name| Ok(row[tab.col(name).with_context(|| format!("{}: {name}", deck.describe()))?]))?;
        check_op(&op, spec).with_context(|| format!("{} at {t} °C", deck.describe()))?;
        ops.push(op);
    }
    Ok(ops)
}

/// A [`StackOp`] from ngspice's vectors (`v` reads one by its name, e.g. `i(VxD)`).
fn read_op(spec: &StackSpec, t: f64, v: impl Fn(&str) -> Result<f64>) -> Result<StackOp> {
    let s = match spec.mos {
        MosType::N => 1.0,
        MosType::P => -1.0,
    };
    let n = spec.devices.len();
    // measurement sources: + at the rail, - at the device: branch current = into the stack
    let i_supply = s * v("i(VxD)")?;
    let i_source = s * v("i(VxS)")?;
    let i_bulk = s * v("i(VxB)")?;
    // gate drivers have + at the gate: into the gate is minus the branch current
    let i_gates: Vec<f64> = (0..n).map(|k| v(&format!("i(VG{k})")).map(|i| -s * i)).collect::<Result<_>>()?;
    let i_gate: f64 = i_gates.iter().sum();
    let nodes: Vec<f64> = (1..n).map(|k| v(&format!("v(x{k})")).map(|x| s * x)).collect::<Result<_>>()?;
    Ok(StackOp {
        temp: t,
        i_supply,
        i_supply_kcl: -(i_source + i_bulk + i_gate),
        i_source,
        i_bulk,
        i_gate,
        i_gates,
        nodes,
        how: String::new(),
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn kit() -> Kit {
        Kit::from_env().expect("the ASAP7 kit must be installed for the tests")
    }

    #[test]
    fn two_off_nmos_leak_less_than_one_and_warm_call_runs_nothing() {
        let k = kit();
        let dir = tempfile::tempdir().unwrap();
        let cache = Cache::at(dir.path()).unwrap();
        let two = StackSpec::all_off(MosType::N, Flavour::R, Corner::TT, 0.7, 2, &[25.0, 125.0]);
        let one = StackSpec::all_off(MosType::N, Flavour::R, Corner::TT, 0.7, 1, &[25.0, 125.0]);
        let ops2 = stack_op(&k, &two, &cache).unwrap();
        let ops1 = stack_op(&k, &one, &cache).unwrap();
        for (a, b) in ops2.iter().zip(&ops1) {
            // plausible single-fin leakage: 0.1 pA .. 10 nA
            assert!(a.i_supply > 1e-13 && a.i_supply < 1e-8, "{a:?}");
            assert!(a.channel() > 0.0 && a.channel() < b.channel(), "stacking must cut the channel current: {a:?} {b:?}");
            assert!(a.i_supply < b.i_supply, "{a:?} {b:?}");
            assert!(a.nodes[0] > 0.0 && a.nodes[0] < 0.1, "{a:?}");
            assert!(a.i_bulk <= 0.0, "{a:?}");
            // KCL between the directly read supply current and the other terminals: within the
            // supply's read-out quantum (~0.1 pA) and 0.5 %
            assert!(a.kcl_residual().abs() < 0.3e-12 + 5e-3 * a.i_supply, "{a:?}");
            assert!((a.i_supply_kcl - a.i_supply).abs() < 0.3e-12 + 5e-3 * a.i_supply, "{a:?}");
        }
        assert!(ops2[1].channel() > 5.0 * ops2[0].channel(), "temperature must reach the model: {ops2:?}");
        let runs = cache.runs();
        let again = stack_op(&k, &two, &cache).unwrap();
        assert_eq!(cache.runs(), runs, "a warm call must start no ngspice process");
        assert_eq!(again, ops2);
    }

    #[test]
    fn pmos_stack_follows_the_conventions() {
        let k = kit();
        let dir = tempfile::tempdir().unwrap();
        let cache = Cache::at(dir.path()).unwrap();
        let mut spec = StackSpec::all_off(MosType::P, Flavour::R, Corner::TT, 0.7, 3, &[25.0]);
        spec.devices[2] = StackDevice { nfin: 2, gate: Gate::On };
        let op = &stack_op(&k, &spec, &cache).unwrap()[0];
        assert!(op.i_supply > 0.0 && op.i_source < 0.0, "{op:?}");
        assert_eq!(op.nodes.len(), 2);
        // the on device at the drain rail passes the drain rail's potential to node 2
        assert!(op.nodes[1] > 0.65 && op.nodes[1] <= 0.7 + 1e-6, "{op:?}");
        assert!(op.nodes[0] > 0.0 && op.nodes[0] < op.nodes[1], "{op:?}");
    }

    /// pmos_rvt SS [off,off,off,on] at 0 C reaches its operating point only through ngspice's
    /// transient op, whose gate branches carried −4.9e-14 and −4.4e-14 A on devices 2 and 3
    /// (displacement current of a node still moving by 0.1 mV per step). Single-device
    /// operating points at the same node voltages: −7.7e-15 and +3.2e-16 A.
    #[test]
    fn transient_op_currents_come_from_a_settled_hold() {
        let k = kit();
        let dir = tempfile::tempdir().unwrap();
        let cache = Cache::at(dir.path()).unwrap();
        let mut spec = StackSpec::all_off(MosType::P, Flavour::R, Corner::SS, 0.63, 4, &[0.0]);
        spec.devices[3] = StackDevice::on();
        let op = &stack_op(&k, &spec, &cache).unwrap()[0];
        assert!(op.how.contains("settled hold"), "{op:?}");
        assert!(op.i_gates[2] < -4e-15 && op.i_gates[2] > -1e-14, "{op:?}");
        assert!(op.i_gates[3].abs() < 3e-15, "{op:?}");
        assert!(op.nodes[2] > 0.6 && op.nodes[0] < op.nodes[1], "{op:?}");
    }

    /// nmos_rvt SS [off,off,off,off] at 25 C: every setting with ngspice's sparse solver fails
    /// ("timestep too small" in the transient op); KLU converges, and its currents come from a
    /// settled hold.
    #[test]
    fn four_off_nmos_ss_at_25_converges_with_klu() {
        let k = kit();
        let dir = tempfile::tempdir().unwrap();
        let cache = Cache::at(dir.path()).unwrap();
        let four = StackSpec::all_off(MosType::N, Flavour::R, Corner::SS, 0.63, 4, &[25.0]);
        let three = StackSpec::all_off(MosType::N, Flavour::R, Corner::SS, 0.63, 3, &[25.0]);
        let op4 = &stack_op(&k, &four, &cache).unwrap()[0];
        let op3 = &stack_op(&k, &three, &cache).unwrap()[0];
        assert!(op4.how.contains("klu"), "{op4:?}");
        assert!(op4.nodes.windows(2).all(|w| 0.0 < w[0] && w[0] < w[1] && w[1] < 0.1), "{op4:?}");
        assert!(op4.channel() > 0.0 && op4.channel() < op3.channel(), "{op4:?} {op3:?}");
    }

    #[test]
    fn bad_model_names_the_deck_and_quotes_ngspice() {
        let k = kit();
        let dir = tempfile::tempdir().unwrap();
        let cache = Cache::at(dir.path()).unwrap();
        let spec = StackSpec::all_off(MosType::N, Flavour::R, Corner::TT, 0.7, 2, &[25.0]);
        let deck = stack_deck(&k, &k.model_card(Corner::TT).unwrap(), "nmos_bogus", &spec, SOLVER_OPTIONS[0]).unwrap();
        let err = format!("{:#}", cache.run(&deck).unwrap_err());
        assert!(err.contains("decks/stack_op.sp"), "{err}");
        assert!(err.contains("nmos_rvt TT stack [off,off]"), "{err}");
        assert!(err.contains("nmos_bogus") && err.contains("ngspice said"), "{err}");
        // nothing was stored
        assert_eq!(std::fs::read_dir(dir.path().join("runs")).unwrap().count(), 0);
    }

    #[test]
    fn single_device_agrees_with_the_sweep() {
        use crate::device::table::{sweep_devices_spec, SweepSpec};
        let k = kit();
        let dir = tempfile::tempdir().unwrap();
        let cache = Cache::at(dir.path()).unwrap();
        let mut sweep = SweepSpec::coarse();
        sweep.temps = vec![25.0];
        sweep.vsb = vec![0.0];
        let tabs = sweep_devices_spec(&k, Flavour::R, Corner::TT, &sweep, &cache).unwrap();
        for tab in &tabs {
            let p = tab.get(25.0, 0.0, 0.7, 0.0).unwrap();
            let spec = StackSpec::all_off(tab.mos, Flavour::R, Corner::TT, 0.7, 1, &[25.0]);
            let op = &stack_op(&k, &spec, &cache).unwrap()[0];
            let close = |a: f64, b: f64| (a - b).abs() <= 1e-3 * a.abs().max(b.abs()) + 1e-16;
            assert!(close(op.i_source, p.is), "{op:?} {p:?}");
            assert!(close(op.i_bulk, p.ib), "{op:?} {p:?}");
            assert!(close(op.i_gate, p.ig), "{op:?} {p:?}");
            assert!(close(op.i_supply_kcl, p.id), "{op:?} {p:?}");
        }
    }
}
