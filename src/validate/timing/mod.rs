//! Validation of a written Liberty's delay arcs against direct transistor-level runs.
//!
//! For every delay arc (a timing group with cell_rise / cell_fall tables: rising_edge,
//! falling_edge, combinational, clear, preset) and each output direction, the arc is measured
//! in ngspice with the validator's own deck (`decks/validate_timing.sp`, see [`deck`]) at table
//! points OFF the grid: the geometric midpoints between consecutive index values of the
//! table's own indices (see [`stimulus::off_grid_points`]), never a characterised point
//! (or, with [`TimingOptions::on_grid`], at the grid points themselves). The
//! library's value there is its bilinear interpolation ([`Table::at`], as a timer reads it).
//! cell_rise/cell_fall are compared with the measured input-threshold to output-threshold
//! delay, rise/fall_transition with the time between the slew thresholds times
//! slew_derate_from_library; thresholds, derate and units are read from the library's header.
//! The input edge has the shape the library's slew is defined with: the driver waveform its pin
//! names (`normalized_driver_waveform`; in the validated library, else in the kit's, whose slew
//! definition the written library inherits), else a linear ramp (its time between the slew
//! thresholds is the point's transition / derate); see [`input_shape`].
//!
//! The starting state and the edge come from the library's function groups and its claimed
//! timing_sense (see [`stimulus`]); the direction the output actually moved is measured, and
//! the timing_sense the runs show ([`stimulus::measured_sense`]) is compared with the claimed
//! one. A table value whose output did not move in the claimed direction is found as NaN,
//! which is out of tolerance. Constraint arcs (setup, hold, recovery, removal,
//! min_pulse_width) are not replayed here.

pub mod deck;
pub mod stimulus;

use std::fmt;
use std::path::Path;

use anyhow::{bail, Context, Result};
use rayon::prelude::*;
use serde::Serialize;

use super::{cell_target, Problem, Setup, SimulatorFailure};
use crate::cell::states::Behaviour;
use crate::kit::corner_vdd;
use crate::liberty::{parse_group_tree, Group, Library};
use crate::spice::ladder::CHECKS_AND_SIMULATOR;
use crate::spice::{Cache, Failure, Ladder};
use crate::timing::stimulus::{pin_drivers, DriverWaveform};
use crate::timing::{kit_arcs, kit_templates, Table, TimingArc};
use stimulus::{grid_points, measured_sense, off_grid_points, stimulus, Point};

/// Largest accepted |found / expected − 1| of a delay or transition at an off-grid point.
pub const TIMING_TOL: f64 = crate::spec::TRANSISTOR_WORST;

/// The library's measurement conventions and units.
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct Conventions {
    /// Seconds per time unit, farads per capacitance unit.
    pub time: f64,
    pub cap: f64,
    /// Fractions of the supply.
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_upper_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_fall: f64,
    pub derate: f64,
}

impl Conventions {
    /// (lower, upper) slew thresholds of a rising or falling waveform.
    pub fn slew_thresholds(&self, rising: bool) -> (f64, f64) {
        if rising {
            (self.slew_lower_rise, self.slew_upper_rise)
        } else {
            (self.slew_lower_fall, self.slew_upper_fall)
        }
    }

    pub fn input_threshold(&self, rising: bool) -> f64 {
        if rising { self.input_rise } else { self.input_fall }
    }

    pub fn output_threshold(&self, rising: bool) -> f64 {
        if rising { self.output_rise } else { self.output_fall }
    }

    /// Reads them from a library group; every threshold must be given.
    pub fn of(library: &Group, lib: &Library) -> Result<Conventions> {
        let pct = |name: &str| -> Result<f64> {
            let (v, line) = library.simple(name).with_context(|| format!("the library has no {name}"))?;
            let x: f64 = v.text.parse().with_context(|| format!("{name} (line {line}): '{}' is not a number", v.text))?;
            Ok(x / 100.0)
        };
        let derate = match library.simple("slew_derate_from_library") {
            Some((v, line)) => v.text.parse().with_context(|| format!("slew_derate_from_library (line {line})"))?,
            None => 1.0,
        };
        let cap = match &lib.header.capacitive_load_unit {
            Some(u) => crate::cell::pin_cap::farads_per_unit(u)?,
            None => bail!("the library has no capacitive_load_unit"),
        };
        Ok(Conventions {
            time: seconds_per_unit(lib.header.time_unit.as_deref().context("the library has no time_unit")?)?,
            cap,
            input_rise: pct("input_threshold_pct_rise")?,
            input_fall: pct("input_threshold_pct_fall")?,
            output_rise: pct("output_threshold_pct_rise")?,
            output_fall: pct("output_threshold_pct_fall")?,
            slew_lower_rise: pct("slew_lower_threshold_pct_rise")?,
            slew_upper_rise: pct("slew_upper_threshold_pct_rise")?,
            slew_lower_fall: pct("slew_lower_threshold_pct_fall")?,
            slew_upper_fall: pct("slew_upper_threshold_pct_fall")?,
            derate,
        })
    }
}

/// `"1ps"` → 1e-12.
pub fn seconds_per_unit(text: &str) -> Result<f64> {
    let t = text.trim().trim_matches('"');
    let digits: String = t.chars().take_while(|c| c.is_ascii_digit() || *c == '.').collect();
    let n: f64 = digits.parse().with_context(|| format!("time_unit '{text}'"))?;
    let scale = match &t[digits.len()..] {
        "fs" => 1e-15,
        "ps" => 1e-12,
        "ns" => 1e-9,
        "us" => 1e-6,
        "ms" => 1e-3,
        "s" => 1.0,
        other => bail!("time_unit '{text}': unknown unit '{other}'"),
    };
    Ok(n * scale)
}

/// One table value at an off-grid point and its measurement, in library units.
#[derive(Clone, Debug, Serialize)]
pub struct TimingCheck {
    pub cell: String,
    /// [`TimingArc::label`].
    pub arc: String,
    /// cell_rise, rise_transition, cell_fall, fall_transition.
    pub table: String,
    pub point: (f64, f64),
    pub expected: f64,
    /// NaN where the output did not move in the claimed direction.
    pub found: f64,
    /// Why found is NaN.
    pub note: Option<String>,
}

impl TimingCheck {
    pub fn error(&self) -> f64 {
        self.found / self.expected - 1.0
    }

    /// Within tolerance (NaN is not).
    pub fn passes(&self) -> bool {
        self.error().abs() <= TIMING_TOL
    }
}

impl fmt::Display for TimingCheck {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(
            f,
            "{} {} {} at transition {:.3}, load {:.3}: library {:.3}, measured {:.3} ({:+.2} %, tolerance {:.0} %)",
            self.cell,
            self.arc,
            self.table,
            self.point.0,
            self.point.1,
            self.expected,
            self.found,
            100.0 * self.error(),
            100.0 * TIMING_TOL
        )?;
        if let Some(n) = &self.note {
            write!(f, " [{n}]")?;
        }
        Ok(())
    }
}

/// A claimed timing_sense against the one the runs show.
#[derive(Clone, Debug, Serialize)]
pub struct SenseCheck {
    pub cell: String,
    pub arc: String,
    pub claimed: String,
    pub measured: String,
}

impl SenseCheck {
    pub fn passes(&self) -> bool {
        self.claimed == self.measured
    }
}

/// What the timing validation found in one library.
#[derive(Clone, Debug, Default, Serialize)]
pub struct TimingValidation {
    pub library: String,
    pub checks: Vec<TimingCheck>,
    pub senses: Vec<SenseCheck>,
    pub failures: Vec<SimulatorFailure>,
    pub problems: Vec<Problem>,
    pub seconds: f64,
}

impl TimingValidation {
    pub fn out_of_tolerance(&self) -> Vec<&TimingCheck> {
        self.checks.iter().filter(|c| !c.passes()).collect()
    }

    pub fn wrong_senses(&self) -> Vec<&SenseCheck> {
        self.senses.iter().filter(|s| !s.passes()).collect()
    }

    /// As [`super::Validation::exit_code`]: 0 all within tolerance, 2 values out of tolerance,
    /// a wrong timing_sense or library problems, 3 a simulator failure.
    pub fn exit_code(&self) -> i32 {
        let beyond = !self.out_of_tolerance().is_empty() || !self.wrong_senses().is_empty() || !self.problems.is_empty();
        crate::report::status::exit_status(!self.failures.is_empty(), beyond)
    }

    /// Worst |error| over the checks (NaN counts as infinite).
    pub fn worst(&self) -> Option<&TimingCheck> {
        let key = |c: &TimingCheck| if c.error().is_nan() { f64::INFINITY } else { c.error().abs() };
        self.checks.iter().max_by(|a, b| key(a).total_cmp(&key(b)))
    }

    /// One markdown row per cell, arc and table: values, median |error|, worst error, out of
    /// tolerance.
    pub fn per_arc_table(&self) -> String {
        use crate::report::stats::{median_abs, worst};
        let mut keys: Vec<(&str, &str, &str)> = Vec::new();
        for c in &self.checks {
            let k = (c.cell.as_str(), c.arc.as_str(), c.table.as_str());
            if !keys.contains(&k) {
                keys.push(k);
            }
        }
        let mut s = String::from("| cell | arc | table | points | median abs error | worst error | out of tolerance |\n|---|---|---|---|---|---|---|\n");
        for (cell, arc, table) in keys {
            let e: Vec<f64> = self.checks.iter().filter(|c| c.cell == cell && c.arc == arc && c.table == table).map(TimingCheck::error).collect();
            let out = e.iter().filter(|x| x.is_nan() || x.abs() > TIMING_TOL).count();
            s.push_str(&format!("| {cell} | {arc} | {table} | {} | {:.2} % | {:+.2} % | {out} |\n", e.len(), 100.0 * median_abs(&e), 100.0 * worst(&e)));
        }
        s
    }

    pub fn summary(&self) -> String {
        let mut s = format!(
            "{}: {} timing values at off-grid points, {} timing_sense checks; {} out of tolerance, {} wrong senses, {} simulator failures, {} library problems\n",
            self.library,
            self.checks.len(),
            self.senses.len(),
            self.out_of_tolerance().len(),
            self.wrong_senses().len(),
            self.failures.len(),
            self.problems.len()
        );
        if let Some(w) = self.worst() {
            s.push_str(&format!("worst: {w}\n"));
        }
        for c in self.out_of_tolerance() {
            s.push_str(&format!("OUT OF TOLERANCE {c}\n"));
        }
        for w in self.wrong_senses() {
            s.push_str(&format!("WRONG TIMING_SENSE {} {}: library {}, measured {}\n", w.cell, w.arc, w.claimed, w.measured));
        }
        for f in &self.failures {
            s.push_str(&format!("SIMULATOR FAILURE {f}\n"));
        }
        for p in &self.problems {
            s.push_str(&format!("LIBRARY PROBLEM {}: {}\n", p.cell, p.message));
        }
        s.push_str(&format!("stage timing: {:.1} s\n", self.seconds));
        s
    }
}

/// Which cells and how many points.
#[derive(Clone, Debug)]
pub struct TimingOptions {
    /// Cell names to validate (all when empty).
    pub cells: Vec<String>,
    /// Off-grid points per arc direction (at most 2 × (index length − 1) − 2 distinct).
    pub points: usize,
    /// Check at grid points (index values) instead: the characterised values themselves.
    pub on_grid: bool,
}

/// The delay tables an arc direction holds: (delay kind, transition kind).
fn direction_tables(rise: bool) -> (&'static str, &'static str) {
    if rise {
        ("cell_rise", "rise_transition")
    } else {
        ("cell_fall", "fall_transition")
    }
}

/// Index values of (transition, load) of a delay table, by its template's variables (the table's
/// own indices).
fn slew_load_axes(t: &Table, templates: &[crate::timing::Template]) -> Result<(Vec<f64>, Vec<f64>, bool)> {
    let tpl = templates.iter().find(|x| x.name == t.template).with_context(|| format!("table template {} is not in the library", t.template))?;
    match (tpl.variables.iter().map(String::as_str).collect::<Vec<_>>().as_slice(), t.indices.as_slice()) {
        (["input_net_transition", "total_output_net_capacitance"], [a, b]) => Ok((a.clone(), b.clone(), false)),
        (["total_output_net_capacitance", "input_net_transition"], [a, b]) => Ok((b.clone(), a.clone(), true)),
        (v, _) => bail!("table template {}: variables {v:?} are not a transition × load delay table", t.template),
    }
}

/// The input edge's shape for `pin` of `cell`: the driver waveforms (rise, fall) its pin names
/// (`driver_waveform_rise/fall`, `normalized_driver_waveform` in the header) in the validated
/// library, else in the kit's library (the kit's own slew definition, which the written
/// library inherits), else none (a linear ramp).
pub fn input_shape(tree: &Group, cell_group: &Group, kit_lib: &crate::cell::library::KitLibrary, cell: &str, pin: &str) -> Result<Option<(DriverWaveform, DriverWaveform)>> {
    if let Some(w) = pin_drivers(tree, cell_group, pin)? {
        return Ok(Some(w));
    }
    match kit_lib.cell(cell) {
        Ok(k) => pin_drivers(&kit_lib.tree, k, pin),
        Err(_) => Ok(None),
    }
}

/// What one arc direction gives: its checks and the measured (related pin rose, output rose)
/// per point, or a simulator failure (Err(Ok)) or a library problem (Err(Err)).
type JobOutcome = Result<(Vec<TimingCheck>, Vec<(bool, bool)>), Result<SimulatorFailure, Problem>>;

/// Measured directions of one arc over its runs: (cell, arc, (related pin rose, output rose)).
type ArcRuns<'a> = (String, &'a TimingArc, Vec<(bool, bool)>);

/// One arc direction to run.
struct Job<'a> {
    cell: String,
    arc: &'a TimingArc,
    rise: bool,
}

/// Validates the delay arcs of the library at `path`.
pub fn validate_timing(setup: &Setup, cache: &Cache, path: &Path, opts: &TimingOptions) -> Result<TimingValidation> {
    let started = std::time::Instant::now();
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let file = path.display().to_string();
    let tree = parse_group_tree(&text, &file)?;
    let lib = Library::from_group(&tree, &file)?;
    let conv = Conventions::of(&tree, &lib)?;
    let templates = kit_templates(&tree)?;
    let vdd = corner_vdd(&setup.kit, setup.corner)?;
    let kit_lib = crate::cell::library::KitLibrary::read(&setup.kit, super::library_flavour(&lib)?, setup.corner)?;
    let cdl = crate::netlist::read_cdl(&setup.cdl)?;
    let extracted = crate::netlist::read_extracted(&setup.extracted)?;
    let mut v = TimingValidation { library: file, problems: super::header_problems(&lib, vdd, setup.temp), ..Default::default() };
    let (watts, farads) = (lib.header.leakage_power_unit.as_ref().map_or(1.0, |u| u.watts), conv.cap);
    let mut cells = Vec::new();
    for group in tree.groups_of("cell") {
        let name = group.names.first().cloned().unwrap_or_default();
        if !opts.cells.is_empty() && !opts.cells.contains(&name) {
            continue;
        }
        let cell = lib.cell(&name).context("cell read twice differently")?;
        let prepared = cell_target(cell, &cdl, &lib, watts, farads).and_then(|(t, _)| {
            let b = Behaviour::of(&t.info)?;
            let arcs: Vec<TimingArc> = kit_arcs(group)?.into_iter().filter(|a| a.table("cell_rise").is_some() || a.table("cell_fall").is_some()).collect();
            let mut shapes = Vec::new();
            for a in &arcs {
                if !shapes.iter().any(|(p, _): &(String, _)| *p == a.related_pin) {
                    shapes.push((a.related_pin.clone(), input_shape(&tree, group, &kit_lib, &name, &a.related_pin)?));
                }
            }
            Ok((t, b, arcs, shapes))
        });
        match prepared {
            Ok(p) => cells.push(p),
            Err(e) => v.problems.push(Problem { cell: name, message: format!("{e:#}") }),
        }
    }
    let jobs: Vec<(usize, Job)> = cells
        .iter()
        .enumerate()
        .flat_map(|(ci, (t, _, arcs, _))| {
            arcs.iter().flat_map(move |a| {
                [true, false].into_iter().filter(|&r| a.table(direction_tables(r).0).is_some()).map(move |rise| (ci, Job { cell: t.info.name.clone(), arc: a, rise }))
            })
        })
        .collect();
    let results: Vec<JobOutcome> = jobs
        .par_iter()
        .map(|(ci, job)| {
            let (t, b, _, shapes) = &cells[*ci];
            let shape = shapes.iter().find(|(p, _)| *p == job.arc.related_pin).and_then(|(_, s)| s.as_ref());
            run_job(setup, cache, &conv, &templates, &extracted, (t, b, shape), job, opts, vdd)
        })
        .collect();
    // measured (related rose, output rose) per arc, for the sense check
    let mut runs: Vec<ArcRuns> = Vec::new();
    for ((_, job), r) in jobs.iter().zip(results) {
        match r {
            Ok((checks, dirs)) => {
                v.checks.extend(checks);
                match runs.iter_mut().find(|(c, a, _)| *c == job.cell && std::ptr::eq(*a, job.arc)) {
                    Some(x) => x.2.extend(dirs),
                    None => runs.push((job.cell.clone(), job.arc, dirs)),
                }
            }
            Err(Ok(f)) => v.failures.push(f),
            Err(Err(p)) => v.problems.push(p),
        }
    }
    for (cell, arc, dirs) in runs {
        if let (Some(claimed), false) = (&arc.timing_sense, dirs.is_empty()) {
            v.senses.push(SenseCheck { cell, arc: arc.label(), claimed: claimed.clone(), measured: measured_sense(&dirs).to_string() });
        }
    }
    v.seconds = started.elapsed().as_secs_f64();
    Ok(v)
}

/// Runs one arc direction at its off-grid points. Err(Ok) a simulator failure, Err(Err) a
/// library problem (no state sensitises the arc, a table the validator cannot read).
#[allow(clippy::too_many_arguments)]
fn run_job(
    setup: &Setup,
    cache: &Cache,
    conv: &Conventions,
    templates: &[crate::timing::Template],
    netlist: &crate::netlist::Netlist,
    (t, b, shape): (&super::CellTarget, &Behaviour, Option<&(DriverWaveform, DriverWaveform)>),
    job: &Job,
    opts: &TimingOptions,
    vdd: f64,
) -> JobOutcome {
    let (delay_kind, trans_kind) = direction_tables(job.rise);
    let dir = if job.rise { "rise" } else { "fall" };
    let label = format!("{} {dir}", job.arc.label());
    let problem = |e: anyhow::Error| Err(Problem { cell: job.cell.clone(), message: format!("{label}: {e:#}") });
    let delay = job.arc.table(delay_kind).expect("jobs are made for arcs with the table");
    let (slews, loads, swapped) = slew_load_axes(delay, templates).map_err(problem)?;
    let points: Vec<Point> = if opts.on_grid { grid_points(&slews, &loads, opts.points) } else { off_grid_points(&slews, &loads, opts.points) };
    let stim = stimulus(b, &t.states, job.arc, job.rise).map_err(problem)?;
    let fail = |message: String| Ok(SimulatorFailure { cell: job.cell.clone(), what: label.clone(), corner: setup.corner, temp: setup.temp, message });
    let at = |table: &Table, p: &Point| if swapped { table.at(&[p.load, p.slew]) } else { table.at(&[p.slew, p.load]) };
    let claimed_transition = ["rise_transition", "fall_transition"]
        .iter()
        .filter_map(|k| job.arc.table(k))
        .flat_map(|t| points.iter().map(move |p| at(t, p)))
        .fold(0.0, f64::max)
        * conv.time;
    let settle = deck::settle_time(claimed_transition);
    let shape = shape.map(|(r, f)| if stim.related_rises { r } else { f });
    let ladder = Ladder::new(label.clone(), CHECKS_AND_SIMULATOR);
    let measured = ladder.climb(deck::TMAX, |m| format!("tmax {m:e}"), |&tmax| {
        let d = deck::deck(setup, conv, netlist, &t.info, &b.inputs, &job.arc.pin, &stim, job.rise, &points, shape, settle, vdd, tmax, &label)?;
        let out = cache.run(&d)?;
        let m = deck::parse(out.file("validate_timing.txt")?, points.len()).with_context(|| d.describe())?;
        if m.iter().all(|x| x.t_in.is_some() && x.v_before.is_some() && x.v_end.is_some()) {
            Ok(m)
        } else {
            Err(Failure::rejected(format!("{}: the input edge or the output levels were not measured", d.describe())))
        }
    });
    let measured = match measured {
        Ok(m) => m,
        Err(e) => return Err(fail(e.to_string())),
    };
    let mut checks = Vec::new();
    let mut dirs = Vec::new();
    for (p, m) in points.iter().zip(&measured) {
        let (vb, ve) = (m.v_before.unwrap_or(f64::NAN), m.v_end.unwrap_or(f64::NAN));
        let moved = (ve - vb).abs() > 0.5 * vdd;
        let rose = ve > vb;
        if moved {
            dirs.push((stim.related_rises, rose));
        }
        let note = if !moved {
            Some(format!("the output stayed at {vb:.3} V"))
        } else if rose != job.rise {
            Some(format!("the output {} instead", if rose { "rose" } else { "fell" }))
        } else {
            None
        };
        let ok = note.is_none();
        let value = |x: Option<f64>| if ok { x.unwrap_or(f64::NAN) } else { f64::NAN };
        let delay_found = (value(m.t_out) - value(m.t_in)) / conv.time;
        let (lo, hi) = (value(m.t_lower), value(m.t_upper));
        let trans_found = (if job.rise { hi - lo } else { lo - hi }) * conv.derate / conv.time;
        let mut push = |kind: &str, found: f64| {
            if let Some(table) = job.arc.table(kind) {
                checks.push(TimingCheck {
                    cell: job.cell.clone(),
                    arc: job.arc.label(),
                    table: kind.to_string(),
                    point: (p.slew, p.load),
                    expected: at(table, p),
                    found,
                    note: note.clone(),
                });
            }
        };
        push(delay_kind, delay_found);
        push(trans_kind, trans_found);
    }
    Ok((checks, dirs))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn time_units() {
        assert_eq!(seconds_per_unit("1ps").unwrap(), 1e-12);
        assert_eq!(seconds_per_unit("\"1ns\"").unwrap(), 1e-9);
        assert!(seconds_per_unit("1pW").is_err());
    }

    #[test]
    fn nan_fails_and_exit_codes() {
        let c = |found: f64| TimingCheck { cell: "C".into(), arc: "Q <- CLK rising_edge".into(), table: "cell_rise".into(), point: (1.0, 1.0), expected: 10.0, found, note: None };
        assert!(c(10.4).passes() && !c(10.6).passes() && !c(f64::NAN).passes());
        let mut v = TimingValidation { checks: vec![c(10.2)], ..Default::default() };
        assert_eq!(v.exit_code(), 0);
        v.senses.push(SenseCheck { cell: "C".into(), arc: "a".into(), claimed: "positive_unate".into(), measured: "negative_unate".into() });
        assert_eq!(v.exit_code(), 2);
        v.checks.push(c(f64::NAN));
        assert!(v.worst().unwrap().found.is_nan());
    }
}
