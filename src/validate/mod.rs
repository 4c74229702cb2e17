//! Independent validation of a written Liberty file: every leakage_power value and every input
//! pin capacitance is measured again in ngspice on the transistor netlists and compared.
//!
//! The library is read with the project's Liberty reader only. Each cell's states come from
//! the library's own function groups (ff / latch / statetable, pin functions) through
//! [`Behaviour`](crate::cell::states::Behaviour); each `when` is matched to a state as a
//! boolean function, and the state is replayed with the validator's own decks
//! (`decks/validate_*.sp`, see [`leakage`] and [`pin_cap`] for how they differ from the
//! writer's). A value outside [`LEAKAGE_TOL`] / [`CAP_TOL`] is a [`Check`] out of tolerance;
//! an ngspice run that fails, does not converge or does not hold the state is a
//! [`SimulatorFailure`], a separate class.

pub mod leakage;
pub mod path;
pub mod pin_cap;
pub mod sdc;
mod target;
pub mod timing;

use std::fmt;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};
use rayon::prelude::*;
use serde::Serialize;

use crate::kit::{corner_vdd, Corner, Kit};
use crate::liberty::{read_liberty, Library};
use crate::spice::Cache;

pub use target::{cell_target, library_flavour, CellTarget};

/// Largest accepted |found / expected − 1| of a leakage value.
pub const LEAKAGE_TOL: f64 = crate::spec::TRANSISTOR_WORST;
/// Largest accepted |found / expected − 1| of a pin capacitance.
pub const CAP_TOL: f64 = crate::spec::TRANSISTOR_WORST;

/// What the validator needs besides the library.
#[derive(Clone, Debug)]
pub struct Setup {
    pub kit: Kit,
    pub corner: Corner,
    /// °C.
    pub temp: f64,
    /// Schematic netlist (CDL) the leakage is replayed on.
    pub cdl: PathBuf,
    /// Extracted netlist the pin capacitance is re-measured on.
    pub extracted: PathBuf,
    /// Skip the pin capacitances.
    pub leakage_only: bool,
}

/// One compared quantity.
#[derive(Clone, Debug, PartialEq, Serialize)]
pub enum Quantity {
    /// A leakage_power group, by its `when`.
    Leakage { when: String },
    /// `capacitance`, `rise_capacitance` or `fall_capacitance` of an input pin.
    Capacitance { pin: String, attribute: String },
}

impl fmt::Display for Quantity {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Quantity::Leakage { when } => write!(f, "leakage when {when}"),
            Quantity::Capacitance { pin, attribute } => write!(f, "pin {pin} {attribute}"),
        }
    }
}

/// A library value and its re-measurement, in SI units (W, F).
#[derive(Clone, Debug, Serialize)]
pub struct Check {
    pub cell: String,
    pub quantity: Quantity,
    pub expected: f64,
    pub found: f64,
    /// Leakage sampled at the end of the set-up transient's hold (no operating point converged).
    pub from_hold: bool,
}

impl Check {
    /// found / expected.
    pub fn ratio(&self) -> f64 {
        self.found / self.expected
    }

    pub fn error(&self) -> f64 {
        self.ratio() - 1.0
    }

    pub fn tolerance(&self) -> f64 {
        match self.quantity {
            Quantity::Leakage { .. } => LEAKAGE_TOL,
            Quantity::Capacitance { .. } => CAP_TOL,
        }
    }

    /// Within tolerance (a NaN ratio is not).
    pub fn passes(&self) -> bool {
        self.error().abs() <= self.tolerance()
    }
}

impl fmt::Display for Check {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        let (scale, unit) = match self.quantity {
            Quantity::Leakage { .. } => (1e12, "pW"),
            Quantity::Capacitance { .. } => (1e15, "fF"),
        };
        write!(
            f,
            "{} {}: expected {:.4} {unit}, found {:.4} {unit}, ratio {:.4} ({:+.2} %, tolerance {:.0} %)",
            self.cell,
            self.quantity,
            self.expected * scale,
            self.found * scale,
            self.ratio(),
            100.0 * self.error(),
            100.0 * self.tolerance()
        )?;
        if self.from_hold {
            write!(f, " [sampled at the hold's end]")?;
        }
        Ok(())
    }
}

/// An ngspice run of the validator that failed, did not converge or did not hold the state:
/// no value was measured.
#[derive(Clone, Debug, Serialize, thiserror::Error)]
#[error("simulator failure: cell {cell}, {what}, {corner} {temp} C: {message}")]
pub struct SimulatorFailure {
    pub cell: String,
    /// `leakage when (...)` or `pin D`.
    pub what: String,
    pub corner: Corner,
    pub temp: f64,
    /// The message, naming the deck.
    pub message: String,
}

/// The library does not say what the validator needs, or says it inconsistently (a `when`
/// that matches no reachable state, a state without a value, a header that names another
/// corner).
#[derive(Clone, Debug, Serialize)]
pub struct Problem {
    pub cell: String,
    pub message: String,
}

/// Everything found in one library.
#[derive(Clone, Debug, Default, Serialize)]
pub struct Validation {
    pub library: String,
    pub checks: Vec<Check>,
    pub failures: Vec<SimulatorFailure>,
    pub problems: Vec<Problem>,
    /// Wall time per stage (leakage, pin capacitance), s.
    pub seconds: Vec<(String, f64)>,
}

impl Validation {
    /// The checks outside tolerance.
    pub fn out_of_tolerance(&self) -> Vec<&Check> {
        self.checks.iter().filter(|c| !c.passes()).collect()
    }

    /// Process exit code: 0 all within tolerance, 2 values out of tolerance or library
    /// problems, 3 a simulator failure (the validation is incomplete).
    pub fn exit_code(&self) -> i32 {
        crate::report::status::exit_status(!self.failures.is_empty(), !self.out_of_tolerance().is_empty() || !self.problems.is_empty())
    }

    /// One markdown table row per cell: leakage values (count, median |error|, worst error)
    /// and pin capacitance attributes (count, worst error), out of tolerance, failures.
    pub fn per_cell_table(&self) -> String {
        use crate::report::stats::{median_abs, worst};
        let mut cells: Vec<&str> = Vec::new();
        for c in self.checks.iter().map(|c| c.cell.as_str()).chain(self.failures.iter().map(|f| f.cell.as_str())) {
            if !cells.contains(&c) {
                cells.push(c);
            }
        }
        let mut s = String::from("| cell | leakage values | median abs error | worst error | pin cap values | worst error | out of tolerance | simulator failures |\n|---|---|---|---|---|---|---|---|\n");
        for cell in cells {
            let errors = |leak: bool| -> Vec<f64> {
                self.checks.iter().filter(|c| c.cell == cell && matches!(c.quantity, Quantity::Leakage { .. }) == leak).map(Check::error).collect()
            };
            let (l, c) = (errors(true), errors(false));
            let pct = |x: f64| if x.is_nan() { "-".to_string() } else { format!("{:+.3} %", 100.0 * x) };
            s.push_str(&format!(
                "| {cell} | {} | {} | {} | {} | {} | {} | {} |\n",
                l.len(),
                pct(median_abs(&l)).trim_start_matches('+'),
                pct(worst(&l)),
                c.len(),
                if c.is_empty() { "-".into() } else { pct(worst(&c)) },
                self.checks.iter().filter(|k| k.cell == cell && !k.passes()).count(),
                self.failures.iter().filter(|f| f.cell == cell).count()
            ));
        }
        s
    }

    /// Human-readable summary: every value out of tolerance, every failure and problem.
    pub fn summary(&self) -> String {
        let mut s = String::new();
        let errors = |leak: bool| -> Vec<f64> {
            self.checks.iter().filter(|c| matches!(c.quantity, Quantity::Leakage { .. }) == leak).map(Check::error).collect()
        };
        let (l, c) = (errors(true), errors(false));
        s.push_str(&format!(
            "{}: {} leakage values ({} sampled at the hold's end; worst {:+.2} %), {} pin capacitances (worst {:+.2} %); {} out of tolerance, {} simulator failures, {} library problems\n",
            self.library,
            l.len(),
            self.checks.iter().filter(|c| c.from_hold).count(),
            100.0 * crate::report::stats::worst(&l),
            c.len(),
            100.0 * crate::report::stats::worst(&c),
            self.out_of_tolerance().len(),
            self.failures.len(),
            self.problems.len()
        ));
        for c in self.out_of_tolerance() {
            s.push_str(&format!("OUT OF TOLERANCE {c}\n"));
        }
        for f in &self.failures {
            s.push_str(&format!("SIMULATOR FAILURE {f}\n"));
        }
        for p in &self.problems {
            s.push_str(&format!("LIBRARY PROBLEM {}: {}\n", p.cell, p.message));
        }
        for (stage, t) in &self.seconds {
            s.push_str(&format!("stage {stage}: {t:.1} s\n"));
        }
        s
    }
}

/// The supply of the library's default operating conditions must be the corner's, and its
/// nominal temperature the one asked for: otherwise the comparison means nothing.
fn header_problems(lib: &Library, vdd: f64, temp: f64) -> Vec<Problem> {
    let mut out = Vec::new();
    let p = |m: String| Problem { cell: "(library)".into(), message: m };
    match lib.header.voltage_map.iter().find(|v| v.name == "VDD") {
        Some(v) if (v.voltage - vdd).abs() > 1e-6 => out.push(p(format!("voltage_map VDD is {} V, the corner's supply is {vdd} V", v.voltage))),
        None => out.push(p("no voltage_map for VDD".into())),
        _ => {}
    }
    match lib.header.nom_temperature {
        Some(t) if (t - temp).abs() > 1e-9 => out.push(p(format!("nom_temperature is {t} C, validating at {temp} C"))),
        None => out.push(p("no nom_temperature".into())),
        _ => {}
    }
    out
}

/// Validates every cell of the library at `path`.
pub fn validate_library(setup: &Setup, cache: &Cache, path: &Path) -> Result<Validation> {
    let lib = read_liberty(path)?;
    let vdd = corner_vdd(&setup.kit, setup.corner)?;
    let cdl = crate::netlist::read_cdl(&setup.cdl)?;
    let mut v = Validation { library: path.display().to_string(), problems: header_problems(&lib, vdd, setup.temp), ..Default::default() };
    let watts = lib.header.leakage_power_unit.as_ref().map(|u| u.watts).context("the library has no leakage_power_unit")?;
    let farads = match &lib.header.capacitive_load_unit {
        Some(u) => crate::cell::pin_cap::farads_per_unit(u)?,
        None => bail!("the library has no capacitive_load_unit"),
    };
    let mut targets = Vec::new();
    for cell in &lib.cells {
        match cell_target(cell, &cdl, &lib, watts, farads) {
            Ok((t, problems)) => {
                v.problems.extend(problems);
                targets.push(t);
            }
            Err(e) => v.problems.push(Problem { cell: cell.name.clone(), message: format!("{e:#}") }),
        }
    }
    let started = std::time::Instant::now();
    let jobs: Vec<(&CellTarget, usize)> = targets.iter().flat_map(|t| (0..t.leakage.len()).map(move |k| (t, k))).collect();
    let results: Vec<Result<Check, SimulatorFailure>> =
        jobs.par_iter().map(|(t, k)| leakage::check_state(setup, cache, t, *k, vdd)).collect();
    for r in results {
        match r {
            Ok(c) => v.checks.push(c),
            Err(f) => v.failures.push(f),
        }
    }
    v.seconds.push(("leakage".into(), started.elapsed().as_secs_f64()));
    if !setup.leakage_only {
        let started = std::time::Instant::now();
        let extracted = crate::netlist::read_extracted(&setup.extracted)?;
        let jobs: Vec<(&CellTarget, usize)> = targets.iter().flat_map(|t| (0..t.caps.len()).map(move |k| (t, k))).collect();
        let results: Vec<Result<Vec<Check>, SimulatorFailure>> =
            jobs.par_iter().map(|(t, k)| pin_cap::check_pin(setup, cache, &extracted, t, *k, vdd)).collect();
        for r in results {
            match r {
                Ok(c) => v.checks.extend(c),
                Err(f) => v.failures.push(f),
            }
        }
        v.seconds.push(("pin capacitance".into(), started.elapsed().as_secs_f64()));
    }
    Ok(v)
}
