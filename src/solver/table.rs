//! Device tables for the own solver: terminal currents of an nfin=1 nmos and pmos over gate,
//! source and drain voltages relative to the bulk, from ngspice (`decks/solver_devices.sp`),
//! at the swept temperatures of [`TABLE_TEMPS`].
//!
//! Conventions as in `device::table`: nmos-equivalent biases (pmos voltages negated) and
//! currents into the device terminals (pmos × −1). Only Vd ≥ Vs is swept; the device model
//! swaps drain and source for Vd < Vs (src/solver/device.rs).
//!
//! Stored per grid point, in forms that interpolate smoothly:
//! - `ln(ids / (1 − e^(−Vds/VT)))`: the channel current without its drain factor, which is
//!   exact in subthreshold and vanishes at Vds = 0 (restored analytically);
//! - `asinh(i / I_SCALE)` of the gate current and the bulk current: logarithmic above a few
//!   fA, linear through zero;
//! - the same of the source terminal's non-channel current (`iseff + ids`) less half of the
//!   gate and bulk currents, divided by the drain factor (it is odd in Vds): drain and source
//!   then carry equal shares at Vds = 0, as a symmetric device does, whatever the
//!   interpolation error.

use std::collections::HashMap;
use std::sync::{Arc, Mutex, OnceLock};

use anyhow::{bail, Context, Result};

use crate::kit::{Corner, Flavour, Kit, MosType};
use crate::spice::{deck::num, render, Cache, Deck, WrTable};

/// Temperatures swept for the solver tables (°C). 0 and 125 °C are left out on purpose: the
/// proof (src/solver/proof.rs) holds them out, as the stack proof does.
pub const TABLE_TEMPS: [f64; 6] = [-40.0, 25.0, 50.0, 75.0, 100.0, 150.0];

/// Scale of the asinh transform of the secondary currents, A.
pub const I_SCALE: f64 = 1e-15;

/// Gate and source voltages relative to the bulk: −0.1 to 0.9 V in 25 mV steps (the highest
/// corner supply, FF, is 0.77 V).
pub fn bias_axis() -> Vec<f64> {
    (0..=40).map(|i| round_v(-0.1 + 0.025 * i as f64)).collect()
}

/// Drain-source voltages: fine near zero, where the stack nodes of off networks sit.
pub fn vds_axis() -> Vec<f64> {
    let mut v = vec![0.0025, 0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07, 0.08, 0.1, 0.12, 0.15];
    v.extend((0..=15).map(|i| round_v(0.2 + 0.05 * i as f64)));
    v
}

fn round_v(v: f64) -> f64 {
    (v * 1e6).round() / 1e6
}

/// Thermal voltage kT/q at `temp` °C.
pub fn thermal_voltage(temp: f64) -> f64 {
    8.617_333_262e-5 * (temp + 273.15)
}

/// Quantities stored per grid point (see the module documentation).
pub const CHANNEL: usize = 0;
pub const GATE: usize = 1;
pub const BULK: usize = 2;
pub const SOURCE_REST: usize = 3;

/// One device type at one temperature: `values[(ig * ns + is) * nd + id]` over the gate,
/// source and drain-source axes.
#[derive(Clone, Debug)]
pub struct Grid {
    pub temp: f64,
    pub values: Vec<[f64; 4]>,
}

/// The tables of one flavour and corner: nmos and pmos at every swept temperature.
#[derive(Clone, Debug)]
pub struct DeviceTables {
    pub flavour: Flavour,
    pub corner: Corner,
    pub vg: Vec<f64>,
    pub vs: Vec<f64>,
    pub vds: Vec<f64>,
    /// `[nmos, pmos]`, each one grid per temperature of [`TABLE_TEMPS`].
    pub grids: [Vec<Grid>; 2],
}

impl DeviceTables {
    pub fn index(&self, ig: usize, is: usize, id: usize) -> usize {
        (ig * self.vs.len() + is) * self.vds.len() + id
    }

    /// The grid of one type at `temp`: the swept grid, or a quadratic in 1/T through the three
    /// swept temperatures nearest in 1/T (each stored quantity is close to linear in 1/T).
    pub fn at_temp(&self, mos: MosType, temp: f64) -> Result<Grid> {
        let grids = &self.grids[mos as usize];
        if let Some(g) = grids.iter().find(|g| (g.temp - temp).abs() < 1e-9) {
            return Ok(g.clone());
        }
        let inv = |t: f64| 1.0 / (t + 273.15);
        let mut near: Vec<&Grid> = grids.iter().collect();
        near.sort_by(|a, b| (inv(a.temp) - inv(temp)).abs().total_cmp(&(inv(b.temp) - inv(temp)).abs()));
        if near.len() < 3 {
            bail!("{} {} {}: {} swept temperatures, three are needed", self.flavour, self.corner, mos, near.len());
        }
        let (x, pts) = (inv(temp), &near[..3]);
        let xs: Vec<f64> = pts.iter().map(|g| inv(g.temp)).collect();
        let lag: Vec<f64> = (0..3)
            .map(|j| (0..3).filter(|&k| k != j).map(|k| (x - xs[k]) / (xs[j] - xs[k])).product())
            .collect();
        let values = (0..pts[0].values.len())
            .map(|i| {
                let mut v = [0.0; 4];
                for (j, g) in pts.iter().enumerate() {
                    for q in 0..4 {
                        v[q] += lag[j] * g.values[i][q];
                    }
                }
                v
            })
            .collect();
        Ok(Grid { temp, values })
    }
}

/// The sweep deck of one flavour and corner at one temperature.
pub fn devices_deck(kit: &Kit, flavour: Flavour, corner: Corner, temp: f64) -> Result<Deck> {
    let card = kit.model_card(corner)?;
    let (nmodel, pmodel) = (MosType::N.model_name(flavour), MosType::P.model_name(flavour));
    let vds = vds_axis();
    let mut devices = Vec::new();
    let mut vectors = Vec::new();
    for (k, v) in vds.iter().enumerate() {
        devices.push(format!("VDN{k} dn{k} sn {}\nNN{k} dn{k} gn sn 0 {nmodel} l=20n nfin=1", num(*v)));
        devices.push(format!("VDP{k} sp dp{k} {}\nNP{k} dp{k} gp sp 0 {pmodel} l=20n nfin=1", num(*v)));
        for t in ["n", "p"] {
            vectors.extend(["ids", "ideff", "iseff", "igtot"].iter().map(|q| format!("@n{t}{k}[{q}]")));
        }
    }
    let list = |v: &[f64]| v.iter().map(|x| num(*x)).collect::<Vec<_>>().join(" ");
    let text = render(
        "solver_devices.sp",
        &[
            ("title", format!("{nmodel}/{pmodel} {corner} {} C", num(temp))),
            ("l", "20n".into()),
            ("nfin", "1".into()),
            ("nvds", vds.len().to_string()),
            ("vds_list", list(&vds)),
            ("model_card", card.display().to_string()),
            ("devices", devices.join("\n")),
            ("temp", num(temp)),
            ("vs_list", list(&bias_axis())),
            ("vg_list", list(&bias_axis())),
            ("vg_list_down", list(&bias_axis().into_iter().rev().collect::<Vec<_>>())),
            ("vectors", vectors.join(" ")),
        ],
    )?;
    Ok(Deck {
        template: "solver_devices.sp".into(),
        label: format!("{nmodel}/{pmodel} {corner} {} C", num(temp)),
        text,
        includes: vec![card],
        osdi: kit.osdi()?,
        outputs: vec!["devices.txt".into()],
        // about 1.5 minutes on a free core
        time_limit: std::time::Duration::from_secs(1800),
    })
}

/// Runs (or reads from the cache) the sweeps of one flavour and corner at `temps`, in
/// parallel, and builds its tables.
pub fn device_tables(kit: &Kit, cache: &Cache, flavour: Flavour, corner: Corner, temps: &[f64]) -> Result<DeviceTables> {
    use rayon::prelude::*;
    let (vg, vs, vds) = (bias_axis(), bias_axis(), vds_axis());
    let per_temp: Vec<[Grid; 2]> = temps.par_iter().map(|&t| temp_grids(kit, cache, flavour, corner, t)).collect::<Result<_>>()?;
    let mut grids: [Vec<Grid>; 2] = [Vec::new(), Vec::new()];
    for [n, p] in per_temp {
        grids[0].push(n);
        grids[1].push(p);
    }
    Ok(DeviceTables { flavour, corner, vg, vs, vds, grids })
}

/// The nmos and pmos grids of one temperature.
fn temp_grids(kit: &Kit, cache: &Cache, flavour: Flavour, corner: Corner, temp: f64) -> Result<[Grid; 2]> {
    let deck = devices_deck(kit, flavour, corner, temp)?;
    let out = cache.run(&deck)?;
    let (vg, vs, vds) = (bias_axis(), bias_axis(), vds_axis());
    let name = "devices.txt";
    let t = WrTable::parse(out.file(name)?).with_context(|| format!("{}: {name}", deck.describe()))?;
    if t.rows.len() != vg.len() * vs.len() {
        bail!("{}: {name} has {} rows, expected {}: the run stopped early", deck.describe(), t.rows.len(), vg.len() * vs.len());
    }
    if !out.log.contains(&format!("TEMP = {temp:.6}")) {
        bail!("{}: ngspice's log shows no analysis at {temp} °C", deck.describe());
    }
    let vt = thermal_voltage(temp);
    let mut grids = Vec::new();
    for (tag, sign) in [("n", 1.0), ("p", -1.0)] {
        let mut values = vec![[0.0; 4]; vg.len() * vs.len() * vds.len()];
        let cols: Vec<[usize; 4]> = (0..vds.len())
            .map(|k| {
                let c = |q: &str| t.col(&format!("@n{tag}{k}[{q}]"));
                Ok([c("ids")?, c("ideff")?, c("iseff")?, c("igtot")?])
            })
            .collect::<Result<_>>()?;
        let (cg, cs) = (t.col("v(gn)")?, t.col("v(sn)")?);
        let mut seen = vec![false; vg.len() * vs.len()];
        for (r, row) in t.rows.iter().enumerate() {
            // the loop runs vs outer, vg inner, up and down in turn: place rows by their biases
            let find = |axis: &[f64], x: f64| axis.iter().position(|a| (a - x).abs() < 1e-6);
            let (Some(ig), Some(is)) = (find(&vg, row[cg]), find(&vs, row[cs])) else {
                bail!("{}: {name} row {r} at Vg={} Vs={} is off the grid", deck.describe(), row[cg], row[cs]);
            };
            if std::mem::replace(&mut seen[ig * vs.len() + is], true) {
                bail!("{}: {name} holds Vg={} Vs={} twice", deck.describe(), row[cg], row[cs]);
            }
            for (id, c) in cols.iter().enumerate() {
                let ids = sign * row[c[0]];
                let (idr, isr, igr) = (sign * row[c[1]], sign * row[c[2]], sign * row[c[3]]);
                let ib = -(idr + isr + igr);
                let factor = 1.0 - (-vds[id] / vt).exp();
                let i = (ig * vs.len() + is) * vds.len() + id;
                values[i] = [
                    (ids.max(1e-30) / factor).ln(),
                    (igr / I_SCALE).asinh(),
                    (ib / I_SCALE).asinh(),
                    ((isr + ids + (igr + ib) / 2.0) / factor / I_SCALE).asinh(),
                ];
            }
        }
        grids.push(Grid { temp, values });
    }
    let p = grids.pop().unwrap();
    let n = grids.pop().unwrap();
    Ok([n, p])
}

/// [`device_tables`], read once per process for each flavour and corner.
pub fn shared_tables(kit: &Kit, cache: &Cache, flavour: Flavour, corner: Corner) -> Result<Arc<DeviceTables>> {
    static TABLES: OnceLock<Mutex<HashMap<(Flavour, Corner), Arc<DeviceTables>>>> = OnceLock::new();
    let map = TABLES.get_or_init(|| Mutex::new(HashMap::new()));
    if let Some(t) = map.lock().unwrap().get(&(flavour, corner)) {
        return Ok(t.clone());
    }
    let t = Arc::new(device_tables(kit, cache, flavour, corner, &TABLE_TEMPS)?);
    map.lock().unwrap().insert((flavour, corner), t.clone());
    Ok(t)
}

/// Constant capacitances of one fin, F: gate-source, gate-drain, gate-bulk.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct FinCaps {
    pub cgs: f64,
    pub cgd: f64,
    pub cgb: f64,
}

/// Capacitances of nmos and pmos (`[n, p]`) of a flavour and corner at 25 °C and `vdd`, from
/// `decks/solver_caps.sp`: the mean over the off and on biases.
pub fn fin_caps(kit: &Kit, cache: &Cache, flavour: Flavour, corner: Corner, vdd: f64) -> Result<[FinCaps; 2]> {
    let card = kit.model_card(corner)?;
    let (nmodel, pmodel) = (MosType::N.model_name(flavour), MosType::P.model_name(flavour));
    let text = render(
        "solver_caps.sp",
        &[
            ("title", format!("{nmodel}/{pmodel} {corner}")),
            ("l", "20n".into()),
            ("nfin", "1".into()),
            ("temp", "25".into()),
            ("vdd", num(vdd)),
            ("model_card", card.display().to_string()),
            ("nmodel", nmodel.clone()),
            ("pmodel", pmodel.clone()),
        ],
    )?;
    let deck = Deck {
        template: "solver_caps.sp".into(),
        label: format!("{nmodel}/{pmodel} {corner}"),
        text,
        includes: vec![card],
        osdi: kit.osdi()?,
        outputs: vec!["caps.txt".into()],
        time_limit: std::time::Duration::from_secs(60),
    };
    let out = cache.run(&deck)?;
    let t = WrTable::parse(out.file("caps.txt")?).with_context(|| deck.describe())?;
    if t.rows.len() != 2 {
        bail!("{}: caps.txt has {} rows, expected 2 (off, on)", deck.describe(), t.rows.len());
    }
    let caps = |tag: &str| -> Result<FinCaps> {
        let mean = |q: &str| -> Result<f64> {
            let c = t.col(&format!("@n{tag}[{q}]"))?;
            Ok(t.rows.iter().map(|r| r[c]).sum::<f64>() / 2.0)
        };
        let (cgg, cgs, cgd) = (mean("cgg")?, mean("cgs")?, mean("cgd")?);
        if !(cgs > 0.0 && cgd > 0.0) {
            bail!("{}: non-positive capacitance of {tag}mos: cgs {cgs:e} cgd {cgd:e}", deck.describe());
        }
        Ok(FinCaps { cgs, cgd, cgb: (cgg - cgs - cgd).max(0.0) })
    };
    Ok([caps("n")?, caps("p")?])
}

/// Runs the table and capacitance decks of every (flavour, corner) pair in parallel; one
/// summary line each.
pub fn prepare(kit: &Kit, cache: &Cache, pairs: &[(Flavour, Corner)]) -> Result<Vec<String>> {
    use rayon::prelude::*;
    pairs
        .par_iter()
        .map(|&(f, c)| {
            let vdd = crate::kit::corner_vdd(kit, c)?;
            let t = device_tables(kit, cache, f, c, &TABLE_TEMPS)?;
            let [n, p] = fin_caps(kit, cache, f, c, vdd)?;
            Ok(format!(
                "{f} {c}: {} x {} x {} points x {} temperatures; per fin Cgs/Cgd/Cgb n {:.1}/{:.1}/{:.1} aF, p {:.1}/{:.1}/{:.1} aF",
                t.vg.len(),
                t.vs.len(),
                t.vds.len(),
                t.grids[0].len(),
                n.cgs * 1e18,
                n.cgd * 1e18,
                n.cgb * 1e18,
                p.cgs * 1e18,
                p.cgd * 1e18,
                p.cgb * 1e18
            ))
        })
        .collect()
}
