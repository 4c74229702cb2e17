//! Proof of the stack models against ngspice operating points of the same stacks.
//!
//! Models are fitted on [`FIT_TEMPS`] only and evaluated at every temperature of the sweep
//! through the temperature laws of `device::temperature`; the [`HELD_OUT`] temperatures are
//! never seen by any fit.

use anyhow::{Context, Result};
use rayon::prelude::*;
use serde::Serialize;

use crate::device::fit::{fit_device, DeviceFit};
use crate::device::model::Device;
use crate::device::table::DeviceTable;
use crate::device::temperature::TemperatureModel;
use crate::kit::{Corner, Flavour, Kit, MosType};
use crate::spice::Cache;
use crate::stack::ngspice::{stack_op, Gate, StackDevice, StackOp, StackSpec};
use crate::stack::solver::Stack;

/// Temperatures the models are fitted on.
pub const FIT_TEMPS: [f64; 6] = [-40.0, 25.0, 50.0, 75.0, 100.0, 150.0];
/// Temperatures no fit sees; the proof's bound applies there.
pub const HELD_OUT: [f64; 2] = [0.0, 125.0];
/// Worst |error| of the drain-term + components model allowed at [`HELD_OUT`] temperatures.
pub const BOUND: f64 = crate::spec::TRANSISTOR_WORST;

/// Fitted models of one device type, flavour and corner.
pub struct FittedDevice {
    pub flavour: Flavour,
    pub corner: Corner,
    pub mos: MosType,
    pub vdd: f64,
    /// Per-temperature fits at every swept temperature (for the fit report).
    pub fits: Vec<DeviceFit>,
    /// Temperature model built from the fits at [`FIT_TEMPS`] only.
    pub model: TemperatureModel,
}

/// Fits a device table at every temperature and builds the temperature model from
/// `fit_temps`.
pub fn fit_table(table: &DeviceTable, vdd: f64, fit_temps: &[f64]) -> Result<FittedDevice> {
    let fits = table
        .temps()
        .into_iter()
        .map(|t| fit_device(table, vdd, t))
        .collect::<Result<Vec<_>>>()?;
    let used = fits.iter().filter(|f| fit_temps.iter().any(|&t| (t - f.temp).abs() < 1e-6)).cloned().collect();
    Ok(FittedDevice {
        flavour: table.flavour,
        corner: table.corner,
        mos: table.mos,
        vdd,
        fits,
        model: TemperatureModel::new(used).with_context(|| format!("{} {}-type {} corner", table.flavour, table.mos, table.corner))?,
    })
}

/// Gate patterns for a depth: all off, and (for depth ≥ 2) the bottom, the top, and for depth ≥ 3
/// a middle device on, the others off.
pub fn patterns(depth: usize) -> Vec<Vec<Gate>> {
    let mut out = vec![vec![Gate::Off; depth]];
    let mut on_at = |k: usize| {
        let mut p = vec![Gate::Off; depth];
        p[k] = Gate::On;
        out.push(p);
    };
    if depth >= 2 {
        on_at(0);
        on_at(depth - 1);
    }
    if depth >= 3 {
        on_at(1);
    }
    out
}

/// Leakage of a stack by the two models at one temperature: (lecture, drain-term with
/// components).
pub fn model_leakage(dev: &FittedDevice, spec: &StackSpec, temp: f64) -> Result<(f64, f64)> {
    let lecture = dev.model.lecture(temp)?;
    let gates: Vec<f64> = spec.devices.iter().map(|d| if d.gate == Gate::On { spec.vdd } else { 0.0 }).collect();
    // The lecture treats conducting devices as ideal pass transistors (lecture lines 219-267):
    // only the off devices remain in its stack. Its equation has no drain term, so an on device
    // given to the solver would demand a current no off device can match.
    let off: Vec<&StackDevice> = spec.devices.iter().filter(|d| d.gate == Gate::Off).collect();
    let lect: Vec<_> = off.iter().map(|d| crate::device::model::LectureModel(lecture.0.scaled(d.nfin as f64))).collect();
    let comp: Vec<_> = spec.devices.iter().map(|d| dev.model.with_components(temp, d.nfin as f64)).collect::<Result<_>>()?;
    let solve = |devices: Vec<&dyn Device>, gates: Vec<f64>| {
        Stack { devices, gates, v_source: 0.0, v_drain: spec.vdd, v_bulk: 0.0 }
            .solve()
            .with_context(|| format!("{} at {temp} C", spec.describe()))
    };
    let l = solve(lect.iter().map(|m| m as &dyn Device).collect(), vec![0.0; lect.len()])?;
    let c = solve(comp.iter().map(|m| m as &dyn Device).collect(), gates)?;
    Ok((l.supply, c.supply))
}

/// Terminal currents of every device by the drain-term + components model at given internal
/// node voltages (e.g. ngspice's), device 0 first: where a stack's error comes from.
pub fn device_currents_at(dev: &FittedDevice, spec: &StackSpec, temp: f64, nodes: &[f64]) -> Result<Vec<crate::device::model::TerminalCurrents>> {
    let n = spec.devices.len();
    let v = |k: usize| if k == 0 { 0.0 } else if k == n { spec.vdd } else { nodes[k - 1] };
    spec.devices
        .iter()
        .enumerate()
        .map(|(k, d)| {
            let m = dev.model.with_components(temp, d.nfin as f64)?;
            let vg = if d.gate == Gate::On { spec.vdd } else { 0.0 };
            Ok(m.currents(vg, v(k + 1), v(k), 0.0))
        })
        .collect()
}

/// One stack at one temperature: ngspice against both models.
#[derive(Clone, Debug, Serialize)]
pub struct StackComparison {
    pub flavour: Flavour,
    pub corner: Corner,
    pub mos: MosType,
    pub depth: usize,
    /// e.g. `off,on,off` from the source rail up.
    pub gates: String,
    pub temp: f64,
    pub held_out: bool,
    pub ngspice: StackOp,
    pub lecture: f64,
    pub component: f64,
}

impl StackComparison {
    /// Supply current from ngspice (the KCL-balanced reading).
    pub fn reference(&self) -> f64 {
        self.ngspice.i_supply_kcl
    }
    pub fn lecture_error(&self) -> f64 {
        self.lecture / self.reference() - 1.0
    }
    pub fn component_error(&self) -> f64 {
        self.component / self.reference() - 1.0
    }
}

fn gate_string(p: &[Gate]) -> String {
    p.iter().map(|g| if *g == Gate::On { "on" } else { "off" }).collect::<Vec<_>>().join(",")
}

/// The comparisons that ran, and the stacks that failed: ngspice gave no valid operating
/// point, or the model solver did not converge (each with the full error). Those get no value.
#[derive(Default)]
pub struct ProofRun {
    pub cases: Vec<StackComparison>,
    pub failures: Vec<String>,
}

impl ProofRun {
    /// Held-out cases whose drain-term + components error is beyond [`BOUND`] (NaN counts as
    /// beyond).
    pub fn beyond_bound(&self) -> Vec<&StackComparison> {
        self.cases.iter().filter(|c| c.held_out && crate::report::status::beyond(c.component_error(), BOUND)).collect()
    }

    /// Exit status of `jleak prove-stacks`, as `jleak validate` has it: 3 when a stack failed
    /// (ngspice or the model solver), 2 when a held-out case is beyond the bound, else 0.
    pub fn exit_code(&self) -> i32 {
        crate::report::status::exit_status(!self.failures.is_empty(), !self.beyond_bound().is_empty())
    }
}

/// Runs every stack of depth 2..=4 and every pattern for one fitted device, at all `temps`.
/// A failed fit is an error; a failed stack (ngspice or solver) is listed in the run.
pub fn compare_device(kit: &Kit, cache: &Cache, dev: &FittedDevice, temps: &[f64]) -> Result<ProofRun> {
    let specs: Vec<StackSpec> = (2..=4)
        .flat_map(|depth| patterns(depth).into_iter().map(move |p| (depth, p)))
        .map(|(_, p)| StackSpec {
            devices: p.iter().map(|&gate| StackDevice { nfin: 1, gate }).collect(),
            ..StackSpec::all_off(dev.mos, dev.flavour, dev.corner, dev.vdd, 1, temps)
        })
        .collect();
    let per_spec: Vec<std::result::Result<Vec<StackComparison>, String>> = specs
        .par_iter()
        .map(|spec| -> std::result::Result<Vec<StackComparison>, String> {
            let ops = stack_op(kit, spec, cache).map_err(|e| format!("{e:#}"))?;
            ops.into_iter()
                .map(|op| {
                    let (lecture, component) = model_leakage(dev, spec, op.temp)
                        .map_err(|e| anyhow::anyhow!("model solver: {e:#}"))?;
                    Ok(StackComparison {
                        flavour: dev.flavour,
                        corner: dev.corner,
                        mos: dev.mos,
                        depth: spec.devices.len(),
                        gates: gate_string(&spec.devices.iter().map(|d| d.gate).collect::<Vec<_>>()),
                        temp: op.temp,
                        held_out: HELD_OUT.iter().any(|&t| (t - op.temp).abs() < 1e-6),
                        ngspice: op,
                        lecture,
                        component,
                    })
                })
                .collect::<Result<Vec<_>>>()
                .map_err(|e| format!("{e:#}"))
        })
        .map(Ok)
        .collect::<Result<_>>()?;
    let mut run = ProofRun::default();
    for r in per_spec {
        match r {
            Ok(c) => run.cases.extend(c),
            Err(e) => run.failures.push(e),
        }
    }
    Ok(run)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(held_out: bool, reference: f64, component: f64) -> StackComparison {
        StackComparison {
            flavour: Flavour::R,
            corner: Corner::TT,
            mos: MosType::N,
            depth: 2,
            gates: "off,off".into(),
            temp: if held_out { HELD_OUT[0] } else { FIT_TEMPS[0] },
            held_out,
            ngspice: StackOp {
                temp: 0.0,
                i_supply: reference,
                i_supply_kcl: reference,
                i_source: -reference,
                i_bulk: 0.0,
                i_gate: 0.0,
                i_gates: vec![0.0; 2],
                nodes: vec![0.05],
                how: String::new(),
            },
            lecture: 2.0 * reference,
            component,
        }
    }

    #[test]
    fn exit_code_names_failures_and_cases_beyond_the_bound() {
        let run = |cases, failures: &[&str]| ProofRun { cases, failures: failures.iter().map(|f| f.to_string()).collect() };
        // within the bound at held-out temperatures; beyond it only where no bound applies
        assert_eq!(run(vec![case(true, 1e-9, 1.04e-9), case(false, 1e-9, 2e-9)], &[]).exit_code(), 0);
        // one held-out case beyond 5 %, or with no number at all
        assert_eq!(run(vec![case(true, 1e-9, 1.04e-9), case(true, 1e-9, 0.94e-9)], &[]).exit_code(), 2);
        assert_eq!(run(vec![case(true, 1e-9, f64::NAN)], &[]).exit_code(), 2);
        // a stack that failed outranks values out of tolerance
        assert_eq!(run(vec![case(true, 1e-9, 2e-9)], &["ngspice: no operating point"]).exit_code(), 3);
        assert_eq!(run(Vec::new(), &["model solver: did not converge"]).exit_code(), 3);
    }

    #[test]
    fn patterns_cover_all_off_and_single_on_devices() {
        assert_eq!(patterns(2).len(), 3);
        assert_eq!(patterns(3).len(), 4);
        assert!(patterns(4).iter().all(|p| p.len() == 4 && p.contains(&Gate::Off)));
        assert_eq!(gate_string(&patterns(3)[3]), "off,on,off");
    }
}
