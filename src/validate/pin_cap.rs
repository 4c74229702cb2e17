//! Re-measurement of an input pin's capacitance (`decks/validate_pin_cap.sp`).
//!
//! What is compared: the library's `rise_capacitance` and `fall_capacitance` are read as the
//! largest charge per volt a driver delivers (rise) or removes (fall) on one edge of the pin,
//! over every combination of the other inputs held at 0 or Vdd (the worst case a driver sees),
//! and `capacitance` as the mean of the two.
//!
//! How it differs from the writer's measurement (`src/cell/pin_cap.rs`): one deck per pin
//! (the writer measures all pins of a cell in one); 20 ps ramps 1 ns apart (writer: 10 ps,
//! 500 ps); 0.5 ps maximum step (writer: 2 ps); the charge is ngspice's own `.meas integ` of
//! the drive source's current (writer: a current-controlled charge meter into a capacitor),
//! with the static current taken from `.meas find` at the window's ends (writer: its own
//! interpolation of the sampled current). Shared: the kit's extracted netlist and its reader,
//! the rest level of a pin (`pin_cap::rest_high`), klu and gear, abstol 1e-11 A.

use anyhow::{bail, Context, Result};

use super::target::CellTarget;
use super::{Check, Quantity, Setup, SimulatorFailure};
use crate::cell::pin_cap::rest_high;
use crate::netlist::{extracted_to_ngspice, ngspice_name, Netlist};
use crate::spice::deck::num;
use crate::spice::ladder::CHECKS_AND_SIMULATOR;
use crate::spice::{Cache, Deck, Failure, Ladder, Limits};

const RAMP: f64 = 100e-12;
const SLEW: f64 = 20e-12;
const PERIOD: f64 = 1e-9;
const EDGES: usize = 4;
/// A window starts this long before its edge and ends this long before the next one.
const GUARD: f64 = 50e-12;
/// Maximum steps tried in turn ("timestep too small" vanishes with another step).
const TMAX: [f64; 2] = [0.5e-12, 0.4e-12];
/// The count limits of the validator's pin-capacitance deck (reports/robustness.md).
const LIMITS: Limits = Limits::points(VALIDATE_PIN_CAP_POINTS);
/// Time points. Chosen on the validator's pin-capacitance decks of `make test`: the largest
/// successful run took 10 034 points at a 0.5 ps step (about 12 500 at 0.4 ps); this is 5 and 4
/// times those (reports/robustness.md).
const VALIDATE_PIN_CAP_POINTS: u64 = 50_000;
const OPTIONS: &str = "abstol=1e-11";
const OUTPUT: &str = "validate_pin_cap.txt";

fn ps(t: f64) -> String {
    format!("{}p", num((t * 1e15).round() / 1e3))
}

fn edge(n: usize) -> f64 {
    n as f64 * PERIOD
}

/// Every combination of the other inputs (true = Vdd).
fn combinations(inputs: &[String], pin: &str) -> Vec<Vec<(String, bool)>> {
    let others: Vec<&String> = inputs.iter().filter(|q| *q != pin).collect();
    (0..1usize << others.len()).map(|bits| others.iter().enumerate().map(|(j, q)| ((*q).clone(), bits >> j & 1 == 1)).collect()).collect()
}

/// The deck measuring `pin` of the target cell.
pub fn deck(setup: &Setup, netlist: &Netlist, t: &CellTarget, pin: &str, vdd: f64, tmax: f64) -> Result<Deck> {
    let cell = &t.info;
    let inputs: Vec<String> = t.caps.iter().map(|c| c.pin.clone()).collect();
    let sub = netlist.require(&cell.name).with_context(|| format!("cell {} in the extracted netlist", cell.name))?;
    let power = cell.kit_cell.pg_pin_of("primary_power")?;
    let ground = cell.kit_cell.pg_pin_of("primary_ground")?;
    let rest = rest_high(cell, pin);
    let lvl = |b: bool| num(if b { vdd } else { 0.0 });
    let mut pwl = vec!["0 0".to_string(), format!("{} {}", ps(RAMP), lvl(rest))];
    let mut at = rest;
    for n in 1..=EDGES {
        pwl.push(format!("{} {}", ps(edge(n)), lvl(at)));
        at = !at;
        pwl.push(format!("{} {}", ps(edge(n) + SLEW), lvl(at)));
    }
    let (mut drives, mut instances, mut measures, mut echoes) = (Vec::new(), Vec::new(), Vec::new(), Vec::new());
    for (k, others) in combinations(&inputs, pin).iter().enumerate() {
        drives.push(format!("VP_{k} p_{k} 0 PWL({})", pwl.join(" ")));
        let mut nodes = Vec::new();
        for port in &sub.ports {
            let is = |n: &str| port.eq_ignore_ascii_case(n);
            let node = if is(&ground) {
                "0".to_string()
            } else if is(&power) {
                "vdd".to_string()
            } else if is(pin) {
                format!("p_{k}")
            } else if let Some((_, high)) = others.iter().find(|(q, _)| is(q)) {
                if *high { "vdd" } else { "0" }.to_string()
            } else if cell.pins.iter().any(|o| o.direction == "output" && is(&o.name)) {
                format!("o_{k}_{}", ngspice_name(port).to_ascii_lowercase())
            } else {
                bail!("cell {}: extracted port {port} is neither a pg pin nor a pin of the library cell", cell.name);
            };
            nodes.push(node);
        }
        instances.push(format!("X_{k} {} {}", nodes.join(" "), ngspice_name(&sub.name)));
        for n in 3..=EDGES {
            let (a, b) = (edge(n) - GUARD, edge(n + 1) - GUARD);
            measures.push(format!("meas tran q{n}_{k} integ i(VP_{k}) from={} to={}", ps(a), ps(b)));
            measures.push(format!("meas tran ia{n}_{k} find i(VP_{k}) at={}", ps(a)));
            measures.push(format!("meas tran ib{n}_{k} find i(VP_{k}) at={}", ps(b)));
            for v in ["q", "ia", "ib"] {
                let redirect = if echoes.is_empty() { ">" } else { ">>" };
                echoes.push(format!("echo \"{v}{n}_{k} $&{v}{n}_{k}\" {redirect} {OUTPUT}"));
            }
        }
    }
    let title = format!("{} pin {pin}, {} {} C Vdd={} V", cell.name, setup.corner, num(setup.temp), num(vdd));
    let vars = vec![
        ("title", title.clone()),
        ("t_ramp", ps(RAMP)),
        ("edges", EDGES.to_string()),
        ("period", ps(PERIOD)),
        ("slew", ps(SLEW)),
        ("guard", ps(GUARD)),
        ("model_card", setup.kit.model_card(setup.corner)?.display().to_string()),
        ("options", OPTIONS.to_string()),
        ("temp", num(setup.temp)),
        ("subckts", extracted_to_ngspice(netlist, &cell.name)?),
        ("vdd", num(vdd)),
        ("drives", drives.join("\n")),
        ("instances", instances.join("\n")),
        ("tstep", ps(1e-12)),
        ("tstop", ps(edge(EDGES + 1))),
        ("tmax", ps(tmax)),
        ("measures", measures.join("\n")),
        ("echoes", echoes.join("\n")),
    ];
    Ok(Deck::new("validate_pin_cap.sp", &vars, LIMITS)?
        .label(format!("{title}, tmax {}", ps(tmax)))
        .model(&setup.kit.model_card(setup.corner)?, &setup.kit.osdi()?)
        .output(OUTPUT))
}

/// `name value` lines as ngspice's echo wrote them.
fn values(text: &str) -> Result<Vec<(String, f64)>> {
    text.lines()
        .filter(|l| !l.trim().is_empty())
        .map(|l| {
            let (n, v) = l.trim().split_once(' ').with_context(|| format!("line '{l}'"))?;
            let v: f64 = v.trim().parse().with_context(|| format!("measure {n}: '{v}' is not a number (the measure failed)"))?;
            Ok((n.to_ascii_lowercase(), v))
        })
        .collect()
}

/// (rise, fall) per combination of the other inputs, F.
fn per_state(text: &str, states: usize, rest: bool, vdd: f64) -> Result<Vec<(f64, f64)>> {
    let vals = values(text)?;
    let get = |n: &str| vals.iter().find(|(m, _)| m == n).map(|(_, v)| *v).with_context(|| format!("no measure {n}"));
    let mut out = Vec::new();
    for k in 0..states {
        // charge into the pin over edge n, the static current (step at the ramp's middle) taken out
        let charge = |n: usize| -> Result<f64> {
            let (a, b, mid) = (edge(n) - GUARD, edge(n + 1) - GUARD, edge(n) + SLEW / 2.0);
            let q = get(&format!("q{n}_{k}"))? - get(&format!("ia{n}_{k}"))? * (mid - a) - get(&format!("ib{n}_{k}"))? * (b - mid);
            Ok(-q)
        };
        let (e3, e4) = (charge(3)?, charge(4)?);
        let (up, down) = if rest { (e4, e3) } else { (e3, e4) };
        if !(up > 0.0 && down < 0.0) {
            bail!("state {k}: rise delivered {up:e} C, fall {down:e} C (expected positive, negative)");
        }
        out.push((up / vdd, -down / vdd));
    }
    Ok(out)
}

/// Measures input pin `k` of the target and compares its capacitance attributes.
pub fn check_pin(setup: &Setup, cache: &Cache, netlist: &Netlist, t: &CellTarget, k: usize, vdd: f64) -> Result<Vec<Check>, SimulatorFailure> {
    let target = &t.caps[k];
    let fail = |message: String| SimulatorFailure {
        cell: t.info.name.clone(),
        what: format!("pin {}", target.pin),
        corner: setup.corner,
        temp: setup.temp,
        message,
    };
    let states = combinations(&t.caps.iter().map(|c| c.pin.clone()).collect::<Vec<_>>(), &target.pin).len();
    let ladder = Ladder::new(format!("pin {} of {}", target.pin, t.info.name), CHECKS_AND_SIMULATOR);
    let measured = ladder.climb(TMAX, |m| format!("tmax {}", ps(*m)), |&tmax| {
        let d = deck(setup, netlist, t, &target.pin, vdd, tmax)?;
        let out = cache.run(&d)?;
        per_state(out.file(OUTPUT)?, states, rest_high(&t.info, &target.pin), vdd).map_err(|e| Failure::rejected(format!("{}: {e:#}", d.describe())))
    });
    let per_state = measured.map_err(|e| fail(e.to_string()))?;
    let rise = per_state.iter().map(|s| s.0).fold(f64::NEG_INFINITY, f64::max);
    let fall = per_state.iter().map(|s| s.1).fold(f64::NEG_INFINITY, f64::max);
    let check = |attribute: &str, expected: f64, found: f64| Check {
        cell: t.info.name.clone(),
        quantity: Quantity::Capacitance { pin: target.pin.clone(), attribute: attribute.into() },
        expected,
        found,
        from_hold: false,
    };
    let mut out = Vec::new();
    if let Some(c) = target.capacitance {
        out.push(check("capacitance", c, 0.5 * (rise + fall)));
    }
    if let Some(c) = target.rise {
        out.push(check("rise_capacitance", c, rise));
    }
    if let Some(c) = target.fall {
        out.push(check("fall_capacitance", c, fall));
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn charges_take_out_the_static_current() {
        // rest low: edge 3 rises; the source's branch current is minus the current into the pin
        let text = "q3_0 -1e-16\nia3_0 0\nib3_0 -1e-9\nq4_0 1.1e-16\nia4_0 -1e-9\nib4_0 0\n";
        let v = per_state(text, 1, false, 0.5).unwrap();
        let tail = 1e-9 * (edge(4) - GUARD - edge(3) - SLEW / 2.0);
        assert!((v[0].0 - (1e-16 - tail) / 0.5).abs() < 1e-22);
        assert!(per_state("q3_0 failed\n", 1, false, 0.5).is_err());
    }

    #[test]
    fn every_combination_of_the_other_inputs() {
        let pins: Vec<String> = ["CLK", "D", "SE"].iter().map(|s| s.to_string()).collect();
        let c = combinations(&pins, "D");
        assert_eq!(c.len(), 4);
        assert_eq!(c[1], vec![("CLK".to_string(), true), ("SE".to_string(), false)]);
    }
}
