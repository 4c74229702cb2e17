//! Input pin capacitance measured in ngspice by charge integration (`decks/pin_cap.sp`).
//!
//! # Method
//!
//! One ngspice process per cell x corner x temperature measures every input pin of the cell.
//! The deck holds instances of the cell's **extracted** netlist (the kit's Calibre xACT `.sp`,
//! with the wiring and diffusion parasitics the kit's own values include), connected by the
//! `.sp` subckt's own port order. In each instance one input pin is driven by its own ideal
//! voltage source with linear ramps 0 → Vdd and Vdd → 0; the charge that source delivers over
//! an edge (the ramp plus a settling tail), divided by Vdd, is the pin's capacitance for that
//! edge:
//!
//! `C = |∫ (i(t) − i_static(t)) dt| / Vdd`, over `[t_edge − 20 ps, t_edge + 480 ps]`,
//!
//! where `i` is the current into the pin and `i_static` the static current: the settled current
//! at the window's start up to the middle of the ramp, the settled current at the window's end
//! after it. A pin's static current is not capacitance: gate tunnelling, and the subthreshold
//! current through an off pass device from the pin into an internal node (DFFHQNx1's D with the
//! master opaque draws several nA that decay over nanoseconds); the subtraction removes it as
//! far as it has settled at the window's ends (on these cells it is below 0.7 % of the charge).
//! Everything else the source delivers stays in: gate and overlap charge of the pin's
//! transistors, the extracted wiring capacitance of the pin net to ground and to other nets,
//! and the Miller charge of internal nodes that switch with the pin, which is what a driving
//! gate sees and what Liberty's pin `capacitance` means.
//!
//! **Charge meter.** The integral is taken inside ngspice: a current-controlled current source
//! copies the pin source's current into a 1 fF capacitor with 100 MΩ to ground (a DC path; a
//! 1 TΩ one let the operating point of SDFHx2 fail on the meter node), so the charge is
//! `C·Δv + ∫v dt / R` over the window, the first term integrated by the simulator with the same
//! formula and time steps as the cell's own charges and the second (a time constant of 100 ns
//! against a 500 ps window: about 1 % of the first) a smooth voltage for the trapezoids. That
//! makes the result independent of the time step: integrating the sampled pin current
//! afterwards (trapezoids over the `wrdata` points) under-counts 10 ps edges by up to 1 % at a
//! 2 ps maximum step, and agrees with the meter at 0.5 ps.
//!
//! **Power-up and edges.** The operating point is taken with every node at 0 V; the supply,
//! and every input tied to it or resting high, ramps up over the first 50 ps (a DC operating
//! point of all 32 states of DFFASRHQNx1 failed: floating internal nodes while set and reset
//! are both active). Every driven pin then makes six edges [`PERIOD`] apart, starting from its
//! rest level ([`rest_high`]): edges 1-2 (ramp [`SLEW_FAST`], 0-100 %) condition the stored
//! state, edges 3-4 are the measured pair, edges 5-6 repeat the pair with a ramp of
//! [`SLEW_SLOW`].
//!
//! **Cross-checks** ([`StateCap`]): (1) the slow ramp: with charge-based device models and
//! settled end states, an edge's charge is the difference of the pin's charge between two DC
//! states and does not depend on the ramp; (2) the trapezoidal integral of the sampled pin
//! current, an integration independent of the charge meter. Measured on the seven product
//! cells (R, TT, 25 C; `tests/pin_cap_kit.rs`): in the states that set the reported values the
//! two ramps agree within 0.1 %, in every state within 1.9 % (the larger gaps come with nA static currents that are still
//! settling at the window's end); the trapezoids agree with the meter within 1.4 %.
//!
//! A low-frequency AC analysis was not used as the second method: it gives the small-signal
//! capacitance at one bias point, not the charge over the whole swing, and the Miller charge
//! of switching internal nodes would be missing (one open-source characteriser found AC values
//! far from the commercial figures, see the project notes).
//!
//! # Other inputs
//!
//! A pin's load depends on the other inputs: a flop's D pin sees the master latch only while
//! it is transparent, the ICG's CLK pin drives the output stage only while the gate is enabled,
//! the ICG's SE pin sees less while ENA is 1, SETN sees most while RESETN is active. The deck
//! therefore measures every pin under **every combination of the other inputs at 0 and Vdd**
//! (asynchronous set/reset pins included), one instance each, and reports the largest rise
//! and the largest fall over those states, taken separately (the worst case a driver sees);
//! `cap` is their mean. Every state's values are kept in [`PinCapMeasurement::states`].
//! Outputs are unloaded; in some states an output follows the pin (a transparent latch's D,
//! the enabled ICG's CLK), which is recorded in [`StateCap::output_moves`] and included.
//!
//! This is what the kit's numbers correspond to: with the worst case over states, all 19 input
//! pins of the seven cells come out between −3.7 % and +1.0 % of the kit Liberty's
//! `capacitance` (and within 3.7 % of `rise_capacitance`/`fall_capacitance`). With all other
//! inputs at 0 and set/reset inactive, DHLx1's D (latch opaque) came out 23 % and ICGx1's CLK
//! (gate disabled) 26 % below the kit; with set/reset held inactive, DFFASRHQNx1's RESETN and
//! SETN came out 18 % and 9 % low (the kit's values match the other async pin being active).
//! Decks grow with 2^(inputs − 1) instances per pin: 32 for DFFASRHQNx1 and SDFHx2.
//!
//! # Units
//!
//! [`PinCap`] and [`StateCap`] hold farads. [`farads_per_unit`] converts to a Liberty
//! `capacitive_load_unit` (the kit's is `(1, ff)`).

use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::sync::{Arc, Mutex, OnceLock};

use anyhow::{bail, Context, Result};
use serde::Serialize;

use crate::cell::catalogue::{CellInfo, Storage};
use crate::kit::{Corner, Flavour, Kit};
use crate::liberty::CapacitiveLoadUnit;
use crate::netlist::{extracted_to_ngspice, ngspice_name, read_extracted, Netlist};
use crate::spice::{deck::num, Cache, Deck, FailKind, Ladder, Limits, RunOutput, WrTable};

/// Ramp (0-100 %) of the conditioning and the measured edges, s.
pub const SLEW_FAST: f64 = 10e-12;
/// Ramp (0-100 %) of the cross-check edges, s.
pub const SLEW_SLOW: f64 = 80e-12;
/// Time from one edge's start to the next one's, s: ramp plus at least 400 ps of settling.
pub const PERIOD: f64 = 500e-12;
/// The supply ramps up from 0 over this time at the start of the transient, s.
const POWER_UP: f64 = 50e-12;
/// The edges every driven pin makes: two that condition the stored state and the measured
/// pair, and for the cross-check the measured pair again with the slow ramp. The Liberty flow
/// measures without the cross-check (2/7 of the deck's time less; the edges it makes are the
/// same, so are its values: see reports/performance.md); `measure_pins` (the kit test) with it.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Edges {
    Measured,
    WithSlowCheck,
}

impl Edges {
    fn count(self) -> usize {
        match self {
            Edges::Measured => 4,
            Edges::WithSlowCheck => 6,
        }
    }
}
/// Each edge's integration window starts this long before its ramp and ends this long before
/// the next edge, s.
const GUARD: f64 = 20e-12;
/// Charge meter: capacitor (F) and its DC path to ground (Ω).
const METER_C: f64 = 1e-15;
const METER_R: f64 = 1e8;
/// Maximum time steps tried in turn (s): a run that stops with "timestep too small" is retried
/// with the next one (the notes saw such stops vanish with a slightly different step). Larger
/// first steps were measured and not taken: the values depend on the step at low temperature
/// (DFFHQNx1's D at FF -40 C: +0.16 % at 3 ps, +1.15 % at 5 ps), and the time saved depends on
/// the cell (DLLx2 at SS 150 C took more CPU at 3 and 5 ps than at 2 ps).
const TMAX: [f64; 3] = [2e-12, 1.7e-12, 1.1e-12];
/// The count limits of a pin-capacitance deck (reports/robustness.md).
pub const LIMITS: Limits = Limits::points(PIN_CAP_POINTS);
/// Time points of a pin-capacitance deck. Chosen on the decks of the 7 cells R at SS 150 C and
/// FF -40 C and of `make test`: the largest successful run took 1 798 points at a 2 ps step
/// (about 3 300 at the smallest step tried, 1.1 ps); this is 11 and 6 times those
/// (reports/robustness.md).
const PIN_CAP_POINTS: u64 = 20_000;
/// Newton's absolute current tolerance. At the default 1 pA, ngspice needed 17 iterations a
/// time point on ICGx1 (Newton hunting at pA on weakly held internal nodes; 50 s a run); at
/// 10 pA the run takes 4 s and the charges agree to 1e-4. 10 pA over a 500 ps window is
/// 5e-21 C, 1e-5 of a 0.5 fF pin's charge.
const SOLVER_OPTIONS: &str = "abstol=1e-11";

/// Capacitance of one input pin, in farads: the worst case over the states of the other
/// inputs (see the module documentation).
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct PinCap {
    pub pin: String,
    /// Charge delivered on the rising edge / Vdd, F.
    pub rise: f64,
    /// Charge removed on the falling edge / Vdd, F.
    pub fall: f64,
    /// Mean of `rise` and `fall`, F.
    pub cap: f64,
}

/// A pin's capacitance in one state of the other inputs, farads.
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct StateCap {
    /// Level of every other input (true = Vdd).
    pub others: Vec<(String, bool)>,
    /// Charge meter, [`SLEW_FAST`] ramp: the measured values.
    pub rise: f64,
    pub fall: f64,
    /// Charge meter, [`SLEW_SLOW`] ramp (cross-check; measured with [`Edges::WithSlowCheck`]).
    pub rise_slow: Option<f64>,
    pub fall_slow: Option<f64>,
    /// Trapezoidal integral of the sampled pin current, [`SLEW_FAST`] ramp (cross-check).
    pub rise_trapz: f64,
    pub fall_trapz: f64,
    /// Some output moved by more than half the supply during the measured edges.
    pub output_moves: bool,
    /// Largest static current into the pin at the ends of the measured windows, A (what was
    /// subtracted as not capacitance).
    pub static_current: f64,
}

fn rel(a: f64, b: f64) -> f64 {
    (a - b).abs() / a.abs().max(b.abs())
}

impl StateCap {
    /// `CLK=0 ENA=1`
    pub fn describe(&self) -> String {
        let s: Vec<String> = self.others.iter().map(|(p, h)| format!("{p}={}", u8::from(*h))).collect();
        if s.is_empty() {
            "-".into()
        } else {
            s.join(" ")
        }
    }

    /// Largest relative difference between the two ramps (rise vs rise, fall vs fall), where
    /// the slow ramp was measured.
    pub fn slew_disagreement(&self) -> Option<f64> {
        Some(rel(self.rise, self.rise_slow?).max(rel(self.fall, self.fall_slow?)))
    }

    /// Largest relative difference between the charge meter and the trapezoids.
    pub fn method_disagreement(&self) -> f64 {
        rel(self.rise, self.rise_trapz).max(rel(self.fall, self.fall_trapz))
    }
}

/// Everything measured on one pin.
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct PinCapMeasurement {
    pub pin: String,
    /// Rest level of the pin (its first edge leaves it): true = Vdd.
    pub rest_high: bool,
    /// One entry per combination of the other inputs.
    pub states: Vec<StateCap>,
    /// Largest static current of the states, A.
    pub static_current: f64,
}

impl PinCapMeasurement {
    /// The reported value: largest rise and largest fall over the states.
    pub fn pin_cap(&self) -> PinCap {
        let rise = self.states.iter().map(|s| s.rise).fold(f64::NEG_INFINITY, f64::max);
        let fall = self.states.iter().map(|s| s.fall).fold(f64::NEG_INFINITY, f64::max);
        PinCap { pin: self.pin.clone(), rise, fall, cap: 0.5 * (rise + fall) }
    }

    /// The state with the largest mean of rise and fall.
    pub fn worst_state(&self) -> &StateCap {
        self.states
            .iter()
            .max_by(|a, b| (a.rise + a.fall).total_cmp(&(b.rise + b.fall)))
            .expect("a measurement has at least one state")
    }

    pub fn slew_disagreement(&self) -> Option<f64> {
        self.states.iter().map(StateCap::slew_disagreement).try_fold(0.0, |a, d| Some(f64::max(a, d?)))
    }

    pub fn method_disagreement(&self) -> f64 {
        self.states.iter().map(StateCap::method_disagreement).fold(0.0, f64::max)
    }
}

/// Size of a Liberty `capacitive_load_unit` in farads (`(1, ff)` -> 1e-15).
pub fn farads_per_unit(unit: &CapacitiveLoadUnit) -> Result<f64> {
    let scale = match unit.unit.to_ascii_lowercase().as_str() {
        "ff" => 1e-15,
        "pf" => 1e-12,
        "nf" => 1e-9,
        other => bail!("unknown capacitive_load_unit unit '{other}'"),
    };
    Ok(unit.value * scale)
}

/// Capacitances of every input pin of `cell` at a corner, supply (V) and temperature (°C), in
/// farads, pins in the catalogue's order. Method, states of the other inputs and units are in
/// the module documentation; the run goes through `cache`.
pub fn pin_capacitances(
    kit: &Kit,
    cache: &Cache,
    cell: &CellInfo,
    corner: Corner,
    vdd: f64,
    temp: f64,
) -> Result<Vec<PinCap>> {
    let netlist = extracted_netlist(kit, cell.flavour)?;
    let measured = measure_pins_in(kit, cache, &netlist, cell, corner, vdd, temp, Edges::Measured)?;
    Ok(measured.iter().map(PinCapMeasurement::pin_cap).collect())
}

/// [`pin_capacitances`] with every state and the cross-check values (the slow ramp too).
pub fn measure_pins(
    kit: &Kit,
    cache: &Cache,
    cell: &CellInfo,
    corner: Corner,
    vdd: f64,
    temp: f64,
) -> Result<Vec<PinCapMeasurement>> {
    let netlist = extracted_netlist(kit, cell.flavour)?;
    measure_pins_in(kit, cache, &netlist, cell, corner, vdd, temp, Edges::WithSlowCheck)
}

/// [`measure_pins`] on the cell's subckt in `netlist` (the kit's extracted netlist, or a
/// schematic netlist holding a derived cell), making `edges`.
#[allow(clippy::too_many_arguments)]
pub fn measure_pins_in(
    kit: &Kit,
    cache: &Cache,
    netlist: &Netlist,
    cell: &CellInfo,
    corner: Corner,
    vdd: f64,
    temp: f64,
    edges: Edges,
) -> Result<Vec<PinCapMeasurement>> {
    let card = kit.model_card(corner)?;
    let osdi = kit.osdi()?;
    let what = format!("pin capacitance of {} (pins {}) at {corner}, {} C, Vdd={} V", cell.name, input_pins(cell).join(", "), num(temp), num(vdd));
    // a run that stops with "timestep too small" is retried with the next step; a run that
    // finished with unusable numbers is not retried: that is a finding
    let ladder = Ladder::new(what, &[FailKind::TimestepTooSmall]);
    let got = ladder.climb(TMAX, |t| format!("tmax {}", ps(*t)), |&tmax| {
        let deck = pin_cap_deck(netlist, &card, &osdi, cell, corner, vdd, temp, tmax, edges)?;
        let out = cache.run(&deck)?;
        Ok(parse_output(&deck, cell, vdd, edges, &out).with_context(|| format!("pin capacitance of {} at {corner}, {} C", cell.name, num(temp))))
    });
    got?
}

/// The kit's extracted netlist of a flavour, read once per process.
pub fn extracted_netlist(kit: &Kit, flavour: Flavour) -> Result<Arc<Netlist>> {
    static READ: OnceLock<Mutex<HashMap<PathBuf, Arc<Netlist>>>> = OnceLock::new();
    let path = kit.extracted(flavour)?;
    let memo = READ.get_or_init(Default::default);
    if let Some(n) = memo.lock().unwrap_or_else(|e| e.into_inner()).get(&path) {
        return Ok(n.clone());
    }
    let n = Arc::new(read_extracted(&path)?);
    memo.lock().unwrap_or_else(|e| e.into_inner()).insert(path, n.clone());
    Ok(n)
}

fn input_pins(cell: &CellInfo) -> Vec<String> {
    cell.pins.iter().filter(|p| p.direction == "input").map(|p| p.name.clone()).collect()
}

/// True when `expr` is exactly `!pin` (spaces ignored).
fn is_negated(expr: Option<&str>, pin: &str) -> bool {
    expr.is_some_and(|e| {
        let e: String = e.chars().filter(|c| !c.is_whitespace()).collect();
        e.strip_prefix('!').is_some_and(|r| r.eq_ignore_ascii_case(pin))
    })
}

/// Rest level of an input pin (true = Vdd): the level where it is inactive. Asynchronous
/// set/clear pins named inverted by the `ff` group (`clear : "!SETN"`) and clock pins of a
/// falling-edge flop or a low-transparent latch rest at 1; all others at 0. A measured pin's
/// first edge leaves its rest level.
pub fn rest_high(cell: &CellInfo, pin: &str) -> bool {
    match &cell.storage {
        Storage::Ff { clocked_on, clear, preset, .. } => {
            is_negated(clear.as_deref(), pin)
                || is_negated(preset.as_deref(), pin)
                || is_negated(Some(clocked_on), pin)
        }
        Storage::Latch { enable, .. } => is_negated(Some(enable), pin),
        Storage::ClockGate { .. } => false,
    }
}

/// The states of the other inputs under which `pin` is measured: every combination of them
/// at 0 and 1, the first one listed changing fastest.
fn states_for(cell: &CellInfo, pin: &str) -> Vec<Vec<(String, bool)>> {
    let others: Vec<String> = input_pins(cell).into_iter().filter(|q| q != pin).collect();
    (0..1usize << others.len())
        .map(|bits| others.iter().enumerate().map(|(k, q)| (q.clone(), bits >> k & 1 == 1)).collect())
        .collect()
}

/// Instance tag `<pin>_<state index>`.
fn tag(pin: &str, k: usize) -> String {
    format!("{}_{k}", ngspice_name(pin))
}

fn drive_source(pin: &str, k: usize) -> String {
    format!("VD_{}", tag(pin, k))
}

fn meter_node(pin: &str, k: usize) -> String {
    format!("q_{}", tag(pin, k))
}

fn output_node(pin: &str, k: usize, out: &str) -> String {
    format!("o_{}_{}", tag(pin, k), ngspice_name(out))
}

/// Start of edge `n` (1-based), s.
fn edge_start(n: usize) -> f64 {
    n as f64 * PERIOD
}

fn edge_slew(n: usize) -> f64 {
    if n <= 4 {
        SLEW_FAST
    } else {
        SLEW_SLOW
    }
}

/// A time in picoseconds for the deck (`510p`): exact, unlike seconds with 10 decimals.
fn ps(t: f64) -> String {
    format!("{}p", num((t * 1e15).round() / 1e3))
}

/// The pin-capacitance deck of `cell` on the extracted `netlist`.
#[allow(clippy::too_many_arguments)]
pub fn pin_cap_deck(
    netlist: &Netlist,
    card: &Path,
    osdi: &Path,
    cell: &CellInfo,
    corner: Corner,
    vdd: f64,
    temp: f64,
    tmax: f64,
    edges: Edges,
) -> Result<Deck> {
    if vdd.is_nan() || vdd <= 0.0 {
        bail!("pin capacitance of {}: Vdd must be positive, got {vdd}", cell.name);
    }
    let inputs = input_pins(cell);
    if inputs.is_empty() {
        bail!("pin capacitance of {}: the cell has no input pins", cell.name);
    }
    let sub = netlist.require(&cell.name).with_context(|| format!("cell {} in the kit's extracted netlist", cell.name))?;
    let subckts = extracted_to_ngspice(netlist, &cell.name)?;
    let level = |high: bool| if high { vdd } else { 0.0 };
    let rail = |high: bool| if high { "vdd" } else { "0" };

    let mut drives = Vec::new();
    let mut meters = Vec::new();
    let mut instances = Vec::new();
    let mut vectors = Vec::new();
    for p in &inputs {
        let rest = rest_high(cell, p);
        // from 0 V at the operating point, with the supply, to the rest level
        let mut pwl = vec!["0 0".to_string(), format!("{} {}", ps(POWER_UP), num(level(rest)))];
        let mut at = rest;
        for n in 1..=edges.count() {
            let t0 = edge_start(n);
            pwl.push(format!("{} {}", ps(t0), num(level(at))));
            at = !at;
            pwl.push(format!("{} {}", ps(t0 + edge_slew(n)), num(level(at))));
        }
        let pwl = pwl.join(" ");
        for (k, state) in states_for(cell, p).iter().enumerate() {
            let (src, q) = (drive_source(p, k), meter_node(p, k));
            drives.push(format!("{src} d_{} 0 PWL({pwl})", tag(p, k)));
            meters.push(format!(
                "F{q} {q} 0 {src} 1\nC{q} {q} 0 {METER_C:e}\nR{q} {q} 0 {METER_R:e}"
            ));
            vectors.push(format!("i({src})"));
            vectors.push(format!("v({q})"));
            let mut nodes = Vec::new();
            for port in &sub.ports {
                let node = if port.eq_ignore_ascii_case("VSS") {
                    "0".to_string()
                } else if port.eq_ignore_ascii_case("VDD") {
                    "vdd".to_string()
                } else if port.eq_ignore_ascii_case(p) {
                    format!("d_{}", tag(p, k))
                } else if let Some((_, high)) = state.iter().find(|(q, _)| q.eq_ignore_ascii_case(port)) {
                    rail(*high).to_string()
                } else if let Some(o) =
                    cell.pins.iter().find(|o| o.direction == "output" && o.name.eq_ignore_ascii_case(port))
                {
                    let node = output_node(p, k, &o.name);
                    vectors.push(format!("v({node})"));
                    node
                } else {
                    bail!(
                        "pin capacitance of {}: port {port} of the extracted subckt is neither VDD, VSS nor a signal pin of the Liberty cell",
                        cell.name
                    );
                };
                nodes.push(node);
            }
            instances.push(format!("X_{} {} {}", tag(p, k), nodes.join(" "), ngspice_name(&sub.name)));
        }
    }
    let title = format!("{} {corner} {} C Vdd={} V, pins {}", cell.name, num(temp), num(vdd), inputs.join(" "));
    let deck = Deck::new(
        "pin_cap.sp",
        &[
            ("title", title.clone()),
            ("edges", edges.count().to_string()),
            ("period", ps(PERIOD)),
            ("slew_fast", ps(SLEW_FAST)),
            ("cross_check", cross_check_comment(edges)),
            ("meter_c", format!("{METER_C:e}")),
            ("meter_r", format!("{METER_R:e}")),
            ("model_card", card.display().to_string()),
            ("solver_options", SOLVER_OPTIONS.to_string()),
            ("temp", num(temp)),
            ("subckts", subckts),
            ("vdd", num(vdd)),
            ("t_powerup", ps(POWER_UP)),
            ("drive_sources", drives.join("\n")),
            ("meters", meters.join("\n")),
            ("instances", instances.join("\n")),
            ("tstep", ps(1e-12)),
            ("tstop", ps(edge_start(edges.count() + 1))),
            ("tmax", ps(tmax)),
            ("vectors", vectors.join(" ")),
        ],
        LIMITS,
    )?;
    Ok(deck.label(format!("{title}, tmax {}", ps(tmax))).model(card, osdi).output("pin_cap.txt"))
}

/// Linear interpolation of `y(t)` at `x` (t ascending, x inside).
fn interp(t: &[f64], y: &[f64], x: f64) -> f64 {
    let k = t.partition_point(|&v| v < x).clamp(1, t.len() - 1);
    let (t0, t1) = (t[k - 1], t[k]);
    if t1 == t0 {
        return y[k];
    }
    y[k - 1] + (y[k] - y[k - 1]) * (x - t0) / (t1 - t0)
}

/// Trapezoidal integral of `y(t)` from `a` to `b` (inside the samples), with interpolated ends.
fn integrate(t: &[f64], y: &[f64], a: f64, b: f64) -> f64 {
    let mut prev = (a, interp(t, y, a));
    let mut sum = 0.0;
    for (&ti, &yi) in t.iter().zip(y) {
        if ti > a && ti < b {
            sum += 0.5 * (prev.1 + yi) * (ti - prev.0);
            prev = (ti, yi);
        }
    }
    sum + 0.5 * (prev.1 + interp(t, y, b)) * (b - prev.0)
}

/// The deck's comment on its last two edges (the six-edge deck's text is what it always was,
/// so its cached runs stay valid).
fn cross_check_comment(edges: Edges) -> String {
    match edges {
        Edges::WithSlowCheck => format!(
            "edges 3-4 are the measured pair, edges\n* 5-6 repeat the pair with a ramp of {} as the cross-check.",
            ps(SLEW_SLOW)
        ),
        Edges::Measured => "edges 3-4 are the measured pair\n* (no cross-check edges).".into(),
    }
}

fn parse_output(deck: &Deck, cell: &CellInfo, vdd: f64, edges: Edges, out: &RunOutput) -> Result<Vec<PinCapMeasurement>> {
    let tab =
        WrTable::parse(out.file("pin_cap.txt")?).with_context(|| format!("reading pin_cap.txt of {}", deck.describe()))?;
    let col = |name: &str| -> Result<Vec<f64>> {
        let c = tab.col(name).with_context(|| deck.describe())?;
        Ok(tab.rows.iter().map(|r| r[c]).collect())
    };
    let t: Vec<f64> = tab.rows.iter().map(|r| r[0]).collect();
    let t_end = edge_start(edges.count() + 1);
    if t.len() < 100 || t.last().is_none_or(|&l| l < 0.999 * t_end) {
        bail!("{}: the transient ended at {:?} s, expected {t_end} s", deck.describe(), t.last());
    }
    let mut res = Vec::new();
    for p in input_pins(cell) {
        let rest = rest_high(cell, &p);
        let mut states = Vec::new();
        for (k, others) in states_for(cell, &p).into_iter().enumerate() {
            let desc = others.iter().map(|(q, h)| format!("{q}={}", u8::from(*h))).collect::<Vec<_>>().join(" ");
            let pin_err = || format!("pin {p} of {} with {desc} ({})", cell.name, deck.describe());
            // current into the pin: the source's branch current runs from + (the pin) through it
            let i: Vec<f64> = col(&format!("i({})", drive_source(&p, k))).with_context(pin_err)?.iter().map(|v| -v).collect();
            let q = col(&format!("v({})", meter_node(&p, k))).with_context(pin_err)?;
            // (charge meter, trapezoids) of edge n, static current removed
            let mut statics: f64 = 0.0;
            let mut charge = |n: usize| -> (f64, f64) {
                let a = edge_start(n) - GUARD;
                let b = edge_start(n + 1) - GUARD;
                let (ia, ib) = (interp(&t, &i, a), interp(&t, &i, b));
                statics = statics.max(ia.abs()).max(ib.abs());
                // the static current steps with the pin: before the ramp's middle it is the
                // settled current before the edge, after it the settled current after the edge
                let mid = edge_start(n) + 0.5 * edge_slew(n);
                let base = ia * (mid - a) + ib * (b - mid);
                let meter = METER_C * (interp(&t, &q, b) - interp(&t, &q, a)) + integrate(&t, &q, a, b) / METER_R;
                (meter - base, integrate(&t, &i, a, b) - base)
            };
            // edges 3 and 5 leave the rest level, 4 and 6 return to it
            let (e3, e4) = (charge(3), charge(4));
            let (up, down) = if rest { (e4, e3) } else { (e3, e4) };
            let slow = (edges == Edges::WithSlowCheck).then(|| {
                let (e5, e6) = (charge(5), charge(6));
                if rest { (e6.0, -e5.0) } else { (e5.0, -e6.0) }
            });
            let mut values = vec![("rise", up.0), ("fall", -down.0), ("rise (trapezoids)", up.1), ("fall (trapezoids)", -down.1)];
            if let Some((r, f)) = slow {
                values.extend([("slow rise", r), ("slow fall", f)]);
            }
            for (what, c) in values {
                if !(c.is_finite() && c > 0.0) {
                    bail!("{}: the {what} edge moved a charge of {c:e} C (sign: delivered on rises, removed on falls); expected a positive one", pin_err());
                }
            }
            let mut output_moves = false;
            for o in cell.pins.iter().filter(|o| o.direction == "output") {
                let v = col(&format!("v({})", output_node(&p, k, &o.name))).with_context(pin_err)?;
                let (lo, hi) = t
                    .iter()
                    .zip(&v)
                    .filter(|(&ti, _)| ti >= edge_start(3) - GUARD)
                    .fold((f64::INFINITY, f64::NEG_INFINITY), |(lo, hi), (_, &x)| (lo.min(x), hi.max(x)));
                output_moves |= hi - lo > 0.5 * vdd;
            }
            states.push(StateCap {
                others,
                rise: up.0 / vdd,
                fall: -down.0 / vdd,
                rise_slow: slow.map(|(r, _)| r / vdd),
                fall_slow: slow.map(|(_, f)| f / vdd),
                rise_trapz: up.1 / vdd,
                fall_trapz: -down.1 / vdd,
                output_moves,
                static_current: statics,
            });
        }
        let static_current = states.iter().map(|s| s.static_current).fold(0.0, f64::max);
        res.push(PinCapMeasurement { pin: p.clone(), rest_high: rest, states, static_current });
    }
    Ok(res)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::catalogue::cell_info;

    /// A test cell built the way the catalogue builds it, from a CDL and a Liberty text.
    fn cell(base: &str, ports: &str, body: &str) -> CellInfo {
        let name = format!("{base}_ASAP7_75t_R");
        let cdl = crate::netlist::parse_cdl(&format!(".SUBCKT {name} {ports}\n.ENDS\n"), "t.cdl").unwrap();
        let lib = format!(
            "library (t) {{\n cell ({name}) {{\n  pg_pin (VDD) {{ pg_type : primary_power; }}\n  pg_pin (VSS) {{ pg_type : primary_ground; }}\n{body}\n }}\n}}\n"
        );
        let lib = crate::liberty::parse_liberty(&lib, "t.lib").unwrap();
        cell_info(base, Flavour::R, &cdl, &lib).unwrap()
    }

    fn asr() -> CellInfo {
        cell(
            "ASR",
            "CLK D QN RESETN SETN VDD VSS",
            r#"  pin (QN) { direction : output; }
  pin (CLK) { direction : input; clock : true; }
  pin (D) { direction : input; }
  pin (RESETN) { direction : input; }
  pin (SETN) { direction : input; }
  ff (IQN, IQNN) { clear : "!SETN"; clocked_on : "CLK"; next_state : "!D"; preset : "!RESETN"; }"#,
        )
    }

    fn latch(enable: &str) -> CellInfo {
        cell(
            "T",
            "D CLK Q VDD VSS",
            &format!(
                "  pin (Q) {{ direction : output; }}\n  pin (CLK) {{ direction : input; clock : true; }}\n  pin (D) {{ direction : input; }}\n  latch (IQ, IQN) {{ data_in : \"D\"; enable : \"{enable}\"; }}"
            ),
        )
    }

    #[test]
    fn trapezoid_integration_with_interpolated_ends() {
        let t = [0.0, 1.0, 2.0, 3.0];
        let y = [0.0, 1.0, 2.0, 3.0];
        assert!((integrate(&t, &y, 0.5, 2.5) - (2.5f64.powi(2) - 0.25) / 2.0).abs() < 1e-12);
        assert!((interp(&t, &y, 1.25) - 1.25).abs() < 1e-12);
    }

    #[test]
    fn rest_levels_and_states_follow_the_storage() {
        let asr = asr();
        assert!(!rest_high(&asr, "CLK") && !rest_high(&asr, "D"));
        assert!(rest_high(&asr, "SETN") && rest_high(&asr, "RESETN"));
        // every combination of the other three inputs
        let s = states_for(&asr, "D");
        assert_eq!(s.len(), 8);
        assert_eq!(s[5], vec![("CLK".to_string(), true), ("RESETN".to_string(), false), ("SETN".to_string(), true)]);
        let dll = latch("!CLK");
        assert!(rest_high(&dll, "CLK") && !rest_high(&dll, "D"));
    }

    #[test]
    fn deck_connects_by_the_extracted_port_order() {
        // extracted order differs from the CDL's
        let text = ".SUBCKT T_ASAP7_75t_R VSS VDD D CLK Q\nMM1 Q D VSS VSS nmos_rvt l=20n nfin=1\n.ENDS\n";
        let n = crate::netlist::parse_extracted(text, "t.sp").unwrap();
        let c = latch("CLK");
        let deck = pin_cap_deck(&n, Path::new("card.pm"), Path::new("x.osdi"), &c, Corner::TT, 0.7, 25.0, 2e-12, Edges::WithSlowCheck).unwrap();
        let has = |s: &str| assert!(deck.text.contains(s), "no '{s}' in\n{}", deck.text);
        has("X_CLK_0 0 vdd 0 d_CLK_0 o_CLK_0_Q T_ASAP7_75t_R\n");
        has("X_CLK_1 0 vdd vdd d_CLK_1 o_CLK_1_Q T_ASAP7_75t_R\n");
        has("X_D_1 0 vdd d_D_1 vdd o_D_1_Q T_ASAP7_75t_R\n");
        has("VD_D_0 d_D_0 0 PWL(0 0 50p 0 500p 0 510p 0.7 1000p 0.7 1010p 0 1500p 0 1510p 0.7 2000p 0.7 2010p 0 2500p 0 2580p 0.7 3000p 0.7 3080p 0)\n");
        has("Fq_D_0 q_D_0 0 VD_D_0 1\nCq_D_0 q_D_0 0 1e-15\nRq_D_0 q_D_0 0 1e8\n");
        has(".options klu method=gear abstol=1e-11");
        has("tran 1p 3500p 0 2p\n");
        has("VDD vdd 0 PWL(0 0 50p 0.7)\n");
        assert!(deck.label.contains("T_ASAP7_75t_R TT 25 C") && deck.label.contains("pins CLK D"));
    }

    #[test]
    fn liberty_units() {
        let u = CapacitiveLoadUnit { value: 1.0, unit: "ff".into() };
        assert_eq!(farads_per_unit(&u).unwrap(), 1e-15);
        assert!(farads_per_unit(&CapacitiveLoadUnit { value: 1.0, unit: "F".into() }).is_err());
    }

    #[test]
    fn a_failed_run_names_cell_pins_corner_and_deck() {
        let real = Kit::from_env().expect("the ASAP7 kit must be installed for the tests");
        let root = tempfile::tempdir().unwrap();
        let asap7 = root.path().join("asap7");
        std::fs::create_dir_all(asap7.join("models/ngspice")).unwrap();
        std::fs::create_dir_all(asap7.join("models/osdi")).unwrap();
        std::fs::create_dir_all(asap7.join("netlist")).unwrap();
        std::fs::copy(real.osdi().unwrap(), asap7.join("models/osdi/bsimcmg.osdi")).unwrap();
        // a model card without the models the netlist uses
        std::fs::write(asap7.join("models/ngspice/7nm_TT.pm"), "* no models\n").unwrap();
        std::fs::write(
            asap7.join("netlist/asap7sc7p5t_28_R.sp"),
            ".SUBCKT T_ASAP7_75t_R VSS VDD D CLK Q\nMM1 Q D VSS VSS nmos_rvt l=20n nfin=1\n.ENDS\n",
        )
        .unwrap();
        let kit = Kit { asap7, nldm: real.nldm.clone() };
        let cache = Cache::at(root.path().join("cache")).unwrap();
        let err = format!("{:#}", measure_pins(&kit, &cache, &latch("CLK"), Corner::TT, 0.7, 25.0).unwrap_err());
        for want in ["T_ASAP7_75t_R", "pins CLK, D", "at TT", "decks/pin_cap.sp", "nmos_rvt"] {
            assert!(err.contains(want), "no '{want}' in: {err}");
        }
        // the runner keeps a failed run's folder for inspection; this one was expected
        if let Some(dir) = err.split("run folder kept: ").nth(1).and_then(|r| r.lines().next()) {
            let _ = std::fs::remove_dir_all(dir.trim());
        }
    }
}
