//! Least-squares fit of the subthreshold models to ngspice device tables.
//!
//! Both models are linear in their parameters once written in log10:
//! `log10 I − log10 D(Vds) = a + b1·Vgs + b2·Vds + b3·Vsb` with `b1 = 1/S`, `b2 = η/S`,
//! `b3 = −kγ/S`, `a = log10 Ioff − η·Vdd/S`, and `D = 1` (lecture) or `1 − e^(−Vds/VT)`
//! (drain-term). So one linear least-squares solve (nalgebra SVD) per device and temperature
//! gives the parameters, and the covariance of the solve gives their uncertainty.

use anyhow::{bail, Context, Result};
use nalgebra::{DMatrix, DVector};
use serde::{Deserialize, Serialize};

use super::model::{dibl_coordinate, thermal_voltage, Components, DrainTermModel, LectureModel, Surface, SubthresholdParams};
use super::table::{BiasPoint, DeviceTable};

/// The subthreshold fit window (nmos-equivalent biases).
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Window {
    pub vgs_min: f64,
    pub vgs_max: f64,
    pub vds_min: f64,
}

/// Lecture model: Vgs ≤ 0.1 V (below every flavour's threshold), Vds ≥ 0.2 V, where the
/// drain term it lacks is within 0.5 % of 1 at every temperature up to 150 C.
pub const LECTURE_WINDOW: Window = Window { vgs_min: 0.0, vgs_max: 0.1, vds_min: 0.2 };
/// Drain-term model: where the off devices of a stack sit (gate at the source rail, source
/// lifted up to ~70 mV: Vgs from −0.1 V to just above 0), every Vds above zero. The earlier
/// window 0 ≤ Vgs ≤ 0.1 V reached towards threshold, where the swing of SLVT pmos grows (81
/// mV/dec at Vgs = −0.1 V, 86 at 0, 112 at 0.1 V, 125 C), so stacks came out 8 % high.
pub const DRAIN_TERM_WINDOW: Window = Window { vgs_min: -0.1, vgs_max: 0.02, vds_min: 0.01 };

/// Parameters, their one-sigma uncertainties and the residual of one fit.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct FitResult {
    pub params: SubthresholdParams,
    pub sigma_ioff_rel: f64,
    pub sigma_eta: f64,
    pub sigma_kgamma: f64,
    pub sigma_s: f64,
    /// RMS of log10(model/measured) over the window.
    pub rms_log10: f64,
    /// Worst |model/measured − 1| over the window, in percent.
    pub worst_pct: f64,
    pub points: usize,
    /// DIBL knee voltage of the drain-term model (V); 0 for the lecture model.
    pub knee: f64,
}

/// Everything fitted for one device type at one temperature.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct DeviceFit {
    pub temp: f64,
    /// Fitted to the drain current Id.
    pub lecture: FitResult,
    /// Fitted to the channel (source-terminal) current.
    pub drain_term: FitResult,
    pub components: Components,
}

impl DeviceFit {
    pub fn lecture_model(&self) -> LectureModel {
        LectureModel(self.lecture.params)
    }
    pub fn drain_term_model(&self) -> DrainTermModel {
        DrainTermModel { p: self.drain_term.params, vt: thermal_voltage(self.temp), knee: self.drain_term.knee }
    }
}

const VOLT_EPS: f64 = 1e-6;

/// Least ratio of source current to the gate tunnelling through the source at a point of the
/// drain-term fit: that share of the source current is then at most 5 %.
const CHANNEL_OVER_GATE: f64 = 20.0;

fn near(a: f64, b: f64) -> bool {
    (a - b).abs() < VOLT_EPS
}

/// Gate current at Vds = 0 by (Vgs, Vsb) in µV, of points of one temperature.
fn gate_at_zero_vds(points: &[BiasPoint]) -> std::collections::HashMap<(i64, i64), f64> {
    let key = |v: f64| (v * 1e6).round() as i64;
    points.iter().filter(|q| near(q.vds, 0.0)).map(|q| ((key(q.vgs), key(q.vsb)), q.ig)).collect()
}

/// Fits one model over the window. `drain_term` selects the model, `current` picks the measured
/// current from a point.
fn fit_model(
    points: &[BiasPoint],
    vdd: f64,
    temp: f64,
    window: Window,
    drain_term: bool,
    knee: f64,
    current: impl Fn(&BiasPoint) -> f64,
) -> Result<FitResult> {
    let vt = thermal_voltage(temp);
    let gate0 = gate_at_zero_vds(points);
    let gate0_at = |p: &BiasPoint| gate0.get(&((p.vgs * 1e6).round() as i64, (p.vsb * 1e6).round() as i64)).copied().unwrap_or(0.0);
    let shape = |vds: f64| if drain_term { -(-vds / vt).exp_m1() } else { 1.0 };
    let used: Vec<(&BiasPoint, f64)> = points
        .iter()
        .filter(|p| p.vgs >= window.vgs_min - VOLT_EPS && p.vgs <= window.vgs_max + VOLT_EPS)
        .filter(|p| p.vds >= window.vds_min - VOLT_EPS && p.vds <= vdd + VOLT_EPS)
        .map(|p| (p, current(p)))
        .filter(|(_, i)| *i > 0.0)
        // the drain-term model is fitted to the source current as the channel current: only
        // where the gate tunnelling that leaves through the source is small beside it (at
        // −40 C and Vgs < 0 the pmos source current of R devices sinks to a floor of gate
        // current, 0.3-1 fA, and stops falling with Vgs). Its scale is half the gate current
        // at Vds = 0 (same Vgs and Vsb), where source and drain share it evenly.
        .filter(|(p, i)| !drain_term || *i >= CHANNEL_OVER_GATE * 0.5 * gate0_at(p).abs())
        .collect();
    if used.len() < 8 {
        bail!("only {} usable bias points in the fit window at {temp} C (need 8)", used.len());
    }
    let n = used.len();
    let x = DMatrix::from_fn(n, 4, |r, c| match c {
        0 => 1.0,
        1 => used[r].0.vgs,
        2 => dibl_coordinate(used[r].0.vds, knee),
        _ => used[r].0.vsb,
    });
    let y = DVector::from_iterator(n, used.iter().map(|(p, i)| i.log10() - shape(p.vds).log10()));
    let svd = x.clone().svd(true, true);
    let beta = svd.solve(&y, 1e-12).map_err(|e| anyhow::anyhow!("least squares failed: {e}"))?;
    let resid = &y - &x * &beta;
    let dof = (n - 4).max(1) as f64;
    let sigma2 = resid.norm_squared() / dof;
    let xtx_inv = (x.transpose() * &x)
        .try_inverse()
        .ok_or_else(|| anyhow::anyhow!("singular normal matrix: the window does not vary Vgs, Vds and Vsb"))?;
    let cov = xtx_inv * sigma2;

    let (a, b1, b2, b3) = (beta[0], beta[1], beta[2], beta[3]);
    let s = 1.0 / b1;
    let eta = b2 * s;
    let kgamma = -b3 * s;
    let ioff = 10f64.powf(a + eta * dibl_coordinate(vdd, knee) / s);
    // Delta method: gradients of (S, η, kγ, log10 Ioff) with respect to (a, b1, b2, b3).
    let var = |g: [f64; 4]| -> f64 {
        let gv = DVector::from_row_slice(&g);
        (gv.transpose() * &cov * &gv)[(0, 0)].max(0.0)
    };
    let sigma_s = var([0.0, -s * s, 0.0, 0.0]).sqrt();
    let sigma_eta = var([0.0, -b2 * s * s, s, 0.0]).sqrt();
    let sigma_kgamma = var([0.0, b3 * s * s, 0.0, -s]).sqrt();
    let sigma_log_ioff = var([1.0, 0.0, dibl_coordinate(vdd, knee), 0.0]).sqrt();

    let worst = resid.iter().map(|r| (10f64.powf(-r) - 1.0).abs()).fold(0.0, f64::max);
    Ok(FitResult {
        params: SubthresholdParams { ioff, eta, kgamma, s, vdd },
        sigma_ioff_rel: sigma_log_ioff * std::f64::consts::LN_10,
        sigma_eta,
        sigma_kgamma,
        sigma_s,
        rms_log10: (resid.norm_squared() / n as f64).sqrt(),
        worst_pct: 100.0 * worst,
        points: n,
        knee,
    })
}

/// Sorted distinct values of one coordinate.
fn grid(points: &[BiasPoint], f: impl Fn(&BiasPoint) -> f64) -> Vec<f64> {
    let mut v: Vec<f64> = points.iter().map(&f).collect();
    v.sort_by(f64::total_cmp);
    v.dedup_by(|a, b| near(*a, *b));
    v
}

fn uniform_step(values: &[f64], what: &str) -> Result<f64> {
    if values.len() < 2 {
        bail!("{what} grid has fewer than two points");
    }
    let dv = values[1] - values[0];
    if values.windows(2).any(|w| ((w[1] - w[0]) - dv).abs() > 1e-4) {
        bail!("{what} grid is not uniform");
    }
    Ok(dv)
}

/// Junction/GIDL surface (−Ib) and gate surface (Ig), both against every swept Vgs and Vds ≥ 0
/// at Vsb = 0, of one temperature.
pub fn components(points: &[BiasPoint]) -> Result<Components> {
    let base: Vec<BiasPoint> = points.iter().copied().filter(|p| near(p.vsb, 0.0) && p.vds >= -VOLT_EPS).collect();
    // every swept Vgs, negative ones too: a node lifted above an on device's gate makes its gate
    // current change sign, which a table clamped at Vgs = 0 cannot show
    let vgs = grid(&base, |p| p.vgs);
    let vds = grid(&base, |p| p.vds);
    let dgs = uniform_step(&vgs, "Vgs")?;
    let dds = uniform_step(&vds, "Vds")?;
    let find = |g: f64, d: f64| -> Result<BiasPoint> {
        base.iter()
            .copied()
            .find(|p| near(p.vgs, g) && near(p.vds, d))
            .ok_or_else(|| anyhow::anyhow!("sweep lacks the point Vgs={g} Vds={d} Vsb=0"))
    };
    let mut junction = Vec::with_capacity(vgs.len() * vds.len());
    let mut gate = Vec::with_capacity(vgs.len() * vds.len());
    for &d in &vds {
        for &g in &vgs {
            let p = find(g, d)?;
            junction.push(-p.ib);
            gate.push(p.ig);
        }
    }
    let surface = |values| Surface { x0: vgs[0], dx: dgs, y0: vds[0], dy: dds, nx: vgs.len(), values };
    Ok(Components { junction: surface(junction), gate: surface(gate) })
}

/// DIBL knee voltages tried by the drain-term fit (V): 0 (linear DIBL) to 0.2 V in 5 mV steps.
fn knees() -> impl Iterator<Item = f64> {
    (0..=40).map(|k| k as f64 * 0.005)
}

/// The drain-term fit: linear least squares at each knee voltage of [`knees`], keeping the one
/// with the least RMS error.
fn fit_drain_term(points: &[BiasPoint], vdd: f64, temp: f64) -> Result<FitResult> {
    let mut best: Option<FitResult> = None;
    for knee in knees() {
        let f = fit_model(points, vdd, temp, DRAIN_TERM_WINDOW, true, knee, |p| -p.is)?;
        if best.as_ref().is_none_or(|b| f.rms_log10 < b.rms_log10) {
            best = Some(f);
        }
    }
    best.context("no knee voltage tried")
}

/// Fits both models and extracts the components at one temperature of a table.
pub fn fit_device(table: &DeviceTable, vdd: f64, temp: f64) -> Result<DeviceFit> {
    let points = table.at_temp(temp)?.points;
    let ctx = |what: &str| format!("{what} fit of {} {}-type, {} corner, {temp} C", table.flavour, table.mos, table.corner);
    let lecture = fit_model(&points, vdd, temp, LECTURE_WINDOW, false, 0.0, |p| p.id)
        .map_err(|e| e.context(ctx("lecture-model")))?;
    let drain_term = fit_drain_term(&points, vdd, temp).map_err(|e| e.context(ctx("drain-term")))?;
    let components = components(&points).map_err(|e| e.context(ctx("component")))?;
    Ok(DeviceFit { temp, lecture, drain_term, components })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::{Corner, Flavour, MosType};

    /// A synthetic table made by a known drain-term model plus a junction current.
    fn synthetic(p: SubthresholdParams, temp: f64) -> DeviceTable {
        synthetic_with_knee(p, temp, 0.0)
    }

    fn synthetic_with_knee(p: SubthresholdParams, temp: f64, knee: f64) -> DeviceTable {
        let m = DrainTermModel { p, vt: thermal_voltage(temp), knee };
        let mut points = Vec::new();
        for vsb in [0.0, 0.1, 0.2] {
            for ig in 0..=20 {
                for id in 0..=20 {
                    let (vgs, vds) = (ig as f64 * 0.01, id as f64 * 0.035);
                    let ich = m.isub(vgs, vds, vsb);
                    let ib = -1e-13 * vds;
                    points.push(BiasPoint { temp, vgs, vds, vsb, id: ich - ib, ig: 0.0, is: -ich, ib });
                }
            }
        }
        DeviceTable { flavour: Flavour::R, corner: Corner::TT, mos: MosType::N, nfin: 1, l: 20e-9, points }
    }

    #[test]
    fn drain_term_fit_recovers_known_parameters() {
        let truth = SubthresholdParams { ioff: 2e-10, eta: 0.025, kgamma: 0.01, s: 0.08, vdd: 0.7 };
        let fit = fit_device(&synthetic(truth, 125.0), 0.7, 125.0).unwrap();
        let got = fit.drain_term.params;
        assert!((got.ioff / truth.ioff - 1.0).abs() < 1e-9, "{got:?}");
        assert!((got.eta - truth.eta).abs() < 1e-9 && (got.kgamma - truth.kgamma).abs() < 1e-9);
        assert!((got.s - truth.s).abs() < 1e-9);
        assert!(fit.drain_term.rms_log10 < 1e-9 && fit.drain_term.worst_pct < 1e-6);
        // the junction curve is the bulk current at Vgs = 0
        assert!((fit.components.junction.at(0.0, 0.35) - 1e-13 * 0.35).abs() < 1e-20);
    }

    #[test]
    fn drain_term_fit_finds_a_dibl_knee() {
        let truth = SubthresholdParams { ioff: 2e-10, eta: 0.035, kgamma: 0.0, s: 0.06, vdd: 0.7 };
        let fit = fit_device(&synthetic_with_knee(truth, 25.0, 0.04), 0.7, 25.0).unwrap();
        let got = fit.drain_term;
        assert!((got.knee - 0.04).abs() < 1e-9, "{got:?}");
        assert!((got.params.ioff / truth.ioff - 1.0).abs() < 1e-6 && (got.params.eta - truth.eta).abs() < 1e-6, "{got:?}");
        // the fitted model reproduces the flat DIBL at small Vds that a linear DIBL misses
        let m = fit.drain_term_model();
        let want = DrainTermModel { p: truth, vt: thermal_voltage(25.0), knee: 0.04 }.isub(0.0, 0.01, 0.0);
        assert!((m.isub(0.0, 0.01, 0.0) / want - 1.0).abs() < 1e-6);
    }

    #[test]
    fn lecture_fit_sees_the_missing_drain_term_only_outside_its_window() {
        let truth = SubthresholdParams { ioff: 2e-10, eta: 0.025, kgamma: 0.01, s: 0.08, vdd: 0.7 };
        let fit = fit_device(&synthetic(truth, 25.0), 0.7, 25.0).unwrap();
        // the drain current carries the junction part, so the lecture fit is close but not exact
        assert!(fit.lecture.worst_pct < 5.0, "{:?}", fit.lecture);
        assert!((fit.lecture.params.s / truth.s - 1.0).abs() < 0.02);
    }
}
