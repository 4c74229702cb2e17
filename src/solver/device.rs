//! Terminal currents of one device and their derivatives, interpolated from the solver tables
//! at one temperature ([`DeviceModel`]), with drain/source swap for Vd < Vs, scaling by fins,
//! and pmos by symmetry (nmos-equivalent voltages and currents).

use anyhow::Result;

use super::interp::{cubic, linear, Weights};
use super::table::{thermal_voltage, DeviceTables, Grid, BULK, CHANNEL, GATE, I_SCALE, SOURCE_REST};
use crate::kit::MosType;

/// Terminal currents into the device, in terminal order drain, gate, source, bulk, and their
/// derivatives with respect to the terminal voltages in the same order.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Currents {
    pub i: [f64; 4],
    pub g: [[f64; 4]; 4],
}

pub const D: usize = 0;
pub const G: usize = 1;
pub const S: usize = 2;
pub const B: usize = 3;

/// One device type of one flavour and corner at one temperature, for one fin.
#[derive(Clone, Debug)]
pub struct DeviceModel {
    pub mos: MosType,
    vt: f64,
    vg: Vec<f64>,
    vs: Vec<f64>,
    vds: Vec<f64>,
    grid: Grid,
}

/// Value and derivatives (vg, vs, vds) of the stored quantities at a bias.
struct Sample {
    v: [f64; 4],
    d: [[f64; 3]; 4],
}

impl DeviceModel {
    pub fn new(tables: &DeviceTables, mos: MosType, temp: f64) -> Result<DeviceModel> {
        Ok(DeviceModel {
            mos,
            vt: thermal_voltage(temp),
            vg: tables.vg.clone(),
            vs: tables.vs.clone(),
            vds: tables.vds.clone(),
            grid: tables.at_temp(mos, temp)?,
        })
    }

    fn at(&self, ig: usize, is: usize, id: usize) -> &[f64; 4] {
        &self.grid.values[(ig * self.vs.len() + is) * self.vds.len() + id]
    }

    /// Tensor-product interpolation of quantities `qs` with per-axis weights.
    fn tensor(&self, a: &Weights, b: &Weights, c: &Weights, qs: &[usize], out: &mut Sample) {
        for i in 0..a.n {
            for j in 0..b.n {
                let (wab, dab_a, dab_b) = (a.w[i] * b.w[j], a.dw[i] * b.w[j], a.w[i] * b.dw[j]);
                for k in 0..c.n {
                    let p = self.at(a.base + i, b.base + j, c.base + k);
                    let (w, dg, ds, dd) = (wab * c.w[k], dab_a * c.w[k], dab_b * c.w[k], wab * c.dw[k]);
                    for &q in qs {
                        out.v[q] += w * p[q];
                        out.d[q][0] += dg * p[q];
                        out.d[q][1] += ds * p[q];
                        out.d[q][2] += dd * p[q];
                    }
                }
            }
        }
    }

    fn sample(&self, vg: f64, vs: f64, vds: f64) -> Sample {
        let mut s = Sample { v: [0.0; 4], d: [[0.0; 3]; 4] };
        self.tensor(&cubic(&self.vg, vg), &cubic(&self.vs, vs), &cubic(&self.vds, vds), &[CHANNEL], &mut s);
        self.tensor(&linear(&self.vg, vg), &linear(&self.vs, vs), &linear(&self.vds, vds), &[GATE, BULK, SOURCE_REST], &mut s);
        s
    }

    /// Currents of one fin in the nmos-equivalent frame, voltages relative to the bulk, Vd ≥ Vs:
    /// (drain, gate, source) currents and their derivatives by (vg, vd, vs).
    fn forward(&self, vg: f64, vd: f64, vs: f64) -> ([f64; 3], [[f64; 3]; 3]) {
        let vds = vd - vs;
        let s = self.sample(vg, vs, vds);
        let e = (-vds / self.vt).exp();
        let base = s.v[CHANNEL].exp();
        let ids = base * (1.0 - e);
        // by (vg, vs, vds)
        let dids = [ids * s.d[CHANNEL][0], ids * s.d[CHANNEL][1], ids * s.d[CHANNEL][2] + base * e / self.vt];
        let asinh_current = |q: usize| {
            let c = (s.v[q]).cosh() * I_SCALE;
            ((s.v[q]).sinh() * I_SCALE, [c * s.d[q][0], c * s.d[q][1], c * s.d[q][2]])
        };
        let (ig, dig) = asinh_current(GATE);
        let (ib, dib) = asinh_current(BULK);
        // the source's share of the non-channel current: half of it, plus a part that vanishes
        // at Vds = 0 (so that swapping drain and source is continuous there)
        let (delta, ddelta) = asinh_current(SOURCE_REST);
        let f = 1.0 - e;
        let rs = -(ig + ib) / 2.0 + delta * f;
        let drs: [f64; 3] = std::array::from_fn(|k| -(dig[k] + dib[k]) / 2.0 + ddelta[k] * f + if k == 2 { delta * e / self.vt } else { 0.0 });
        let is = rs - ids;
        let id = -(ig + ib + is);
        let dis: [f64; 3] = std::array::from_fn(|k| drs[k] - dids[k]);
        let did: [f64; 3] = std::array::from_fn(|k| -(dig[k] + dib[k] + dis[k]));
        // (vg, vs, vds) -> (vg, vd, vs): d/dvd = d/dvds, d/dvs = d/dvs - d/dvds
        let conv = |d: &[f64; 3]| [d[0], d[2], d[1] - d[2]];
        ([id, ig, is], [conv(&did), conv(&dig), conv(&dis)])
    }

    /// Terminal currents of a device of `nfin` fins at terminal voltages `v` (drain, gate,
    /// source, bulk; real polarity).
    pub fn currents(&self, nfin: f64, v: [f64; 4]) -> Currents {
        // nmos-equivalent voltages relative to the bulk
        let p = if self.mos == MosType::P { -1.0 } else { 1.0 };
        let (vd, vg, vs) = (p * (v[D] - v[B]), p * (v[G] - v[B]), p * (v[S] - v[B]));
        let swap = vd < vs;
        let (i3, g3) = if swap {
            let (i, g) = self.forward(vg, vs, vd);
            // roles: the forward drain is the real source; derivatives by (vg, vd', vs') = (vg, vs, vd)
            let fix = |r: [f64; 3]| [r[2], r[0], r[1]];
            ([i[2], i[1], i[0]], [fix(g[2]), fix(g[1]), fix(g[0])])
        } else {
            let (i, g) = self.forward(vg, vd, vs);
            // derivative order (vg, vd, vs) -> terminal order (d, g, s)
            let fix = |r: [f64; 3]| [r[1], r[0], r[2]];
            (i, [fix(g[0]), fix(g[1]), fix(g[2])])
        };
        // the bulk current closes Kirchhoff's law; bulk derivatives from shift invariance
        let mut out = Currents::default();
        for (t, term) in [D, G, S].into_iter().enumerate() {
            out.i[term] = p * nfin * i3[t];
            let mut sum = 0.0;
            for (u, other) in [D, G, S].into_iter().enumerate() {
                // d(p I)/dV = p · dI/dv · p
                out.g[term][other] = nfin * g3[t][u];
                sum += out.g[term][other];
            }
            out.g[term][B] = -sum;
        }
        out.i[B] = -(out.i[D] + out.i[G] + out.i[S]);
        for k in 0..4 {
            out.g[B][k] = -(out.g[D][k] + out.g[G][k] + out.g[S][k]);
        }
        out
    }
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::kit::{Corner, Flavour};
    use crate::solver::table::{bias_axis, vds_axis, Grid};

    /// Tables of a made-up device: subthreshold channel with DIBL and body effect, a gate
    /// current changing sign with Vg − Vd, and a bulk current growing with Vd.
    pub(crate) fn synthetic() -> DeviceTables {
        let (vg, vs, vds) = (bias_axis(), bias_axis(), vds_axis());
        let mut values = Vec::new();
        for &g in &vg {
            for &s in &vs {
                for &d in &vds {
                    let ln_ch = -25.0 + (g - 1.1 * s + 0.05 * d) / 0.035 + 3.0 * (g - 0.3).max(0.0).powi(2);
                    let ig = 1e-13 * ((g - s - d / 2.0) / 0.2).sinh();
                    let ib = -1e-13 * ((s + d / 2.0) / 0.1).exp();
                    // source non-channel current beyond half the gate and bulk currents, over the drain factor
                    let rest = 2e-14 * (g - s);
                    values.push([ln_ch, (ig / I_SCALE).asinh(), (ib / I_SCALE).asinh(), (rest / I_SCALE).asinh()]);
                }
            }
        }
        let grids = [-40.0, 25.0, 150.0].map(|temp| Grid { temp, values: values.clone() }).to_vec();
        DeviceTables { family: Flavour::R.into(), corner: Corner::TT, vg, vs, vds, grids: [grids.clone(), grids] }
    }

    #[test]
    fn derivatives_match_finite_differences() {
        let t = synthetic();
        for mos in MosType::ALL {
            let m = DeviceModel::new(&t, mos, 60.0).unwrap();
            let p = if mos == MosType::P { -1.0 } else { 1.0 };
            for v in [[0.693, 0.0137, 0.0061, 0.0], [0.031, 0.207, 0.0061, 0.0], [0.0113, 0.0137, 0.0412, 0.0], [0.511, 0.456, 0.308, 0.02]] {
                let v = v.map(|x| p * x);
                let c = m.currents(2.0, v);
                let kcl: f64 = c.i.iter().sum();
                assert!(kcl.abs() <= 1e-12 * c.i.iter().map(|x| x.abs()).sum::<f64>(), "{v:?}: KCL {kcl:e}");
                for k in 0..4 {
                    let h = 1e-7;
                    let (mut a, mut b) = (v, v);
                    a[k] += h;
                    b[k] -= h;
                    let (ca, cb) = (m.currents(2.0, a), m.currents(2.0, b));
                    for term in 0..4 {
                        let fd = (ca.i[term] - cb.i[term]) / (2.0 * h);
                        let scale = c.g[term].iter().map(|x| x.abs()).fold(1e-18, f64::max);
                        assert!((fd - c.g[term][k]).abs() <= 1e-4 * scale, "{mos:?} {v:?} dI{term}/dV{k}: {} vs {fd}", c.g[term][k]);
                    }
                }
            }
        }
    }

    #[test]
    fn swap_is_continuous_and_mirrors() {
        let m = DeviceModel::new(&synthetic(), MosType::N, 25.0).unwrap();
        // drain and source exchanged: currents exchange too
        let a = m.currents(1.0, [0.3, 0.1, 0.05, 0.0]);
        let b = m.currents(1.0, [0.05, 0.1, 0.3, 0.0]);
        assert!((a.i[D] - b.i[S]).abs() < 1e-20 && (a.i[G] - b.i[G]).abs() < 1e-20);
        // continuity through Vd = Vs
        let e = 1e-13;
        let (x, y) = (m.currents(1.0, [0.1 + e, 0.2, 0.1, 0.0]), m.currents(1.0, [0.1 - e, 0.2, 0.1, 0.0]));
        for k in 0..4 {
            assert!((x.i[k] - y.i[k]).abs() < 1e-6 * x.i[k].abs().max(1e-15), "terminal {k}: {:e} {:e}", x.i[k], y.i[k]);
        }
        // the channel vanishes at Vds = 0 and flows drain to source for Vds > 0
        assert!(m.currents(1.0, [0.2, 0.0, 0.0, 0.0]).i[D] > 0.0);
        // pmos: mirrored voltages, opposite currents
        let p = DeviceModel::new(&synthetic(), MosType::P, 25.0).unwrap();
        let (n1, p1) = (m.currents(3.0, [0.4, 0.1, 0.0, 0.0]), p.currents(3.0, [0.3, 0.6, 0.7, 0.7]));
        for k in 0..4 {
            assert!((n1.i[k] + p1.i[k]).abs() < 1e-9 * n1.i[k].abs().max(1e-18), "terminal {k}");
        }
    }
}
