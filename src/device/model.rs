//! Subthreshold device models.
//!
//! All voltages are nmos-equivalent (see `device::table`): a pmos is described by Vsg, Vsd, Vbs
//! magnitudes, so the same formulas serve both types.
//!
//! - [`LectureModel`]: the lecture-69 approximate equation,
//!   `Isub = Ioff·10^((Vgs + η(Vds − Vdd) − kγ·Vsb)/S)`, kept exactly as asked.
//! - [`DrainTermModel`]: the same exponent times the drain term `(1 − e^(−Vds/VT))` of the full
//!   subthreshold equation (thesis eq. 2.12), with source/drain swapped symmetrically for Vds < 0.
//! - [`Components`]: tabulated drain/source-bulk (junction and GIDL) and gate currents that the
//!   channel models leave out.

use serde::{Deserialize, Serialize};

/// Boltzmann constant over electron charge, V/K.
pub const K_OVER_Q: f64 = 8.617_333_262e-5;

/// Thermal voltage kT/q at a temperature in °C.
pub fn thermal_voltage(temp_c: f64) -> f64 {
    K_OVER_Q * (temp_c + 273.15)
}

/// Currents flowing *into* a device at its four terminals (nmos-equivalent signs).
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct TerminalCurrents {
    pub d: f64,
    pub g: f64,
    pub s: f64,
    pub b: f64,
}

/// Anything the stack solver can evaluate: terminal currents from terminal voltages.
pub trait Device: Sync {
    fn currents(&self, vg: f64, vd: f64, vs: f64, vb: f64) -> TerminalCurrents;
}

/// The parameters shared by both channel models.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct SubthresholdParams {
    /// Current at Vgs = 0, Vds = Vdd, Vsb = 0 (A).
    pub ioff: f64,
    /// DIBL coefficient (V/V).
    pub eta: f64,
    /// Body-effect coefficient (V/V).
    pub kgamma: f64,
    /// Subthreshold swing (V/decade).
    pub s: f64,
    /// Rail voltage of the model's Ioff definition (V).
    pub vdd: f64,
}

impl SubthresholdParams {
    /// `Ioff·10^((Vgs + η(Vds − Vdd) − kγ·Vsb)/S)`.
    pub fn exponential(&self, vgs: f64, vds: f64, vsb: f64) -> f64 {
        self.ioff * 10f64.powf((vgs + self.eta * (vds - self.vdd) - self.kgamma * vsb) / self.s)
    }

    /// The same parameters with every current scaled (e.g. by a number of fins).
    pub fn scaled(&self, factor: f64) -> SubthresholdParams {
        SubthresholdParams { ioff: self.ioff * factor, ..*self }
    }
}

/// Lecture-69 model: channel current only, no drain term, no source/drain swap.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct LectureModel(pub SubthresholdParams);

impl LectureModel {
    pub fn isub(&self, vgs: f64, vds: f64, vsb: f64) -> f64 {
        self.0.exponential(vgs, vds, vsb)
    }
}

impl Device for LectureModel {
    fn currents(&self, vg: f64, vd: f64, vs: f64, vb: f64) -> TerminalCurrents {
        let i = self.isub(vg - vs, vd - vs, vs - vb);
        TerminalCurrents { d: i, g: 0.0, s: -i, b: 0.0 }
    }
}

/// Subthreshold model with the drain term `(1 − e^(−Vds/VT))` and a DIBL knee: the barrier
/// lowering follows `f(Vds) = Vds − Vk·(1 − e^(−Vds/Vk))` instead of Vds, flat below the knee
/// voltage Vk and of slope 1 above it (Vk = 0: the linear DIBL of the lecture). ASAP7 pmos
/// shows it: at 25 C, log10(Is / drain term) is flat to 2 mV/V up to Vds = 50 mV and rises
/// with the full DIBL slope from 0.15 V, so a linear DIBL fitted over the whole Vds range puts
/// the current at Vds ≈ 10 mV (the bottom of an off stack) 8-13 % low.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct DrainTermModel {
    pub p: SubthresholdParams,
    /// Thermal voltage kT/q (V).
    pub vt: f64,
    /// DIBL knee voltage Vk (V); 0 for a linear DIBL.
    pub knee: f64,
}

/// The DIBL coordinate `f(Vds) = Vds − Vk·(1 − e^(−Vds/Vk))` (Vds itself when Vk = 0).
pub fn dibl_coordinate(vds: f64, knee: f64) -> f64 {
    if knee > 0.0 {
        vds + knee * (-vds / knee).exp_m1()
    } else {
        vds
    }
}

impl DrainTermModel {
    /// Channel current drain→source for Vds ≥ 0. Above Vgs = Vdd/2 the exponential is held at
    /// its Vdd/2 value: a conducting device is then a near-short of about the real on-current's
    /// order, instead of the subthreshold law's unbounded extrapolation (amperes at Vgs = Vdd),
    /// which would only ruin the conditioning of a stack solve.
    pub fn isub(&self, vgs: f64, vds: f64, vsb: f64) -> f64 {
        // the exponent's η·(Vds − Vdd) with Vds and Vdd taken through the knee
        let vds_eff = self.p.vdd + dibl_coordinate(vds, self.knee) - dibl_coordinate(self.p.vdd, self.knee);
        self.p.exponential(vgs.min(0.5 * self.p.vdd), vds_eff, vsb) * (-(-vds / self.vt).exp_m1())
    }

    /// Channel current drain→source for any sign of Vds (the device is symmetric).
    pub fn channel(&self, vg: f64, vd: f64, vs: f64, vb: f64) -> f64 {
        if vd >= vs {
            self.isub(vg - vs, vd - vs, vs - vb)
        } else {
            -self.isub(vg - vd, vs - vd, vd - vb)
        }
    }
}

impl Device for DrainTermModel {
    fn currents(&self, vg: f64, vd: f64, vs: f64, vb: f64) -> TerminalCurrents {
        let i = self.channel(vg, vd, vs, vb);
        TerminalCurrents { d: i, g: 0.0, s: -i, b: 0.0 }
    }
}

/// A function of two voltages on a uniform grid, bilinearly interpolated (clamped at the edges).
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Surface {
    pub x0: f64,
    pub dx: f64,
    pub y0: f64,
    pub dy: f64,
    pub nx: usize,
    /// Row-major: `values[iy * nx + ix]`.
    pub values: Vec<f64>,
}

impl Surface {
    pub fn at(&self, x: f64, y: f64) -> f64 {
        let ny = self.values.len() / self.nx;
        let fx = ((x - self.x0) / self.dx).clamp(0.0, (self.nx - 1) as f64);
        let fy = ((y - self.y0) / self.dy).clamp(0.0, (ny - 1) as f64);
        let ix = (fx.floor() as usize).min(self.nx.saturating_sub(2));
        let iy = (fy.floor() as usize).min(ny.saturating_sub(2));
        let tx = fx - ix as f64;
        let ty = fy - iy as f64;
        let v = |i: usize, j: usize| self.values[j * self.nx + i];
        let (ix1, iy1) = ((ix + 1).min(self.nx - 1), (iy + 1).min(ny - 1));
        (1.0 - ty) * ((1.0 - tx) * v(ix, iy) + tx * v(ix1, iy))
            + ty * ((1.0 - tx) * v(ix, iy1) + tx * v(ix1, iy1))
    }
}

/// The non-channel currents of one device at one temperature.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Components {
    /// Junction + GIDL current from a diffusion into the bulk, against (Vg − Vb, V(diffusion)
    /// − Vb): −Ib of the sweep at Vsb = 0, where the source sits at the bulk and the drain is
    /// the only biased diffusion (A, ≥ 0 for reverse bias). Indexing by the gate keeps GIDL,
    /// which follows Vdg, out of a conducting device's diffusions.
    pub junction: Surface,
    /// Current into the gate against (Vgs, Vds) at Vsb = 0 (A).
    pub gate: Surface,
}

/// A device with the drain-term channel model plus junction and gate components.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct ComponentModel {
    pub channel: DrainTermModel,
    pub parts: Components,
    /// Multiplier on all currents (fins relative to the characterised device).
    pub scale: f64,
}

impl Device for ComponentModel {
    fn currents(&self, vg: f64, vd: f64, vs: f64, vb: f64) -> TerminalCurrents {
        let ich = self.channel.channel(vg, vd, vs, vb) * self.scale;
        let jd = self.parts.junction.at(vg - vb, vd - vb) * self.scale;
        let js = self.parts.junction.at(vg - vb, vs - vb) * self.scale;
        // The gate table is indexed from the lower-voltage diffusion (the source of the moment).
        let (vlow, vhigh) = if vd >= vs { (vs, vd) } else { (vd, vs) };
        let ig = self.parts.gate.at(vg - vlow, vhigh - vlow) * self.scale;
        // Gate current leaves through the diffusions. Away from Vds = 0 the drain carries it (the
        // source-side part is folded into the channel fit, which is made on the source current);
        // at Vds = 0 both sides carry half. A logistic share in Vds/VT keeps the split
        // continuous, so a conducting device with Vds ≈ 0 does not flip its gate current
        // between its two nodes.
        let drain_share = 1.0 / (1.0 + (-(vd - vs) / self.channel.vt).exp());
        let (ig_d, ig_s) = (-ig * drain_share, -ig * (1.0 - drain_share));
        TerminalCurrents { d: ich + jd + ig_d, g: ig, s: -ich + js + ig_s, b: -(jd + js) }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn lecture() -> LectureModel {
        LectureModel(SubthresholdParams { ioff: 1.0, eta: 0.1, kgamma: 0.066, s: 0.1, vdd: 1.0 })
    }

    #[test]
    fn ioff_is_the_current_at_vgs0_vdd() {
        assert!((lecture().isub(0.0, 1.0, 0.0) - 1.0).abs() < 1e-15);
        // one swing of gate voltage is one decade
        assert!((lecture().isub(-0.1, 1.0, 0.0) - 0.1).abs() < 1e-15);
    }

    #[test]
    fn drain_term_vanishes_at_zero_vds_and_is_antisymmetric() {
        let m = DrainTermModel { p: lecture().0, vt: thermal_voltage(25.0), knee: 0.0 };
        assert_eq!(m.channel(0.0, 0.2, 0.2, 0.0), 0.0);
        let fwd = m.channel(0.0, 0.05, 0.0, 0.0);
        let rev = m.channel(0.0, 0.0, 0.05, 0.0);
        assert!(fwd > 0.0 && (fwd + rev).abs() < 1e-12 * fwd);
        // at large Vds the drain term is 1 and the lecture form is recovered
        assert!((m.isub(0.0, 1.0, 0.0) / lecture().isub(0.0, 1.0, 0.0) - 1.0).abs() < 1e-12);
    }

    #[test]
    fn interpolation_is_bilinear() {
        let s = Surface { x0: 0.0, dx: 1.0, y0: 0.0, dy: 1.0, nx: 2, values: vec![0.0, 1.0, 2.0, 3.0] };
        assert!((s.at(0.5, 0.5) - 1.5).abs() < 1e-12);
    }

    #[test]
    fn component_model_conserves_current() {
        let parts = Components {
            junction: Surface { x0: 0.0, dx: 1.0, y0: 0.0, dy: 0.5, nx: 2, values: vec![0.0, 0.0, 1e-12, 1e-12, 3e-12, 3e-12] },
            gate: Surface { x0: 0.0, dx: 1.0, y0: 0.0, dy: 1.0, nx: 2, values: vec![0.0, -1e-13, 1e-13, 0.0] },
        };
        let m = ComponentModel { channel: DrainTermModel { p: lecture().0, vt: 0.0257, knee: 0.0 }, parts, scale: 2.0 };
        for (vd, vs) in [(0.7, 0.03), (0.03, 0.7)] {
            let t = m.currents(0.0, vd, vs, 0.0);
            assert!((t.d + t.g + t.s + t.b).abs() < 1e-14 * t.d.abs(), "{t:?}");
        }
    }
}
