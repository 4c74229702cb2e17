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
use crate::spice::{deck::num, Cache, Deck, Limits, WrTable};

/// The count limits of the solver's device decks: operating points at ngspice's default `itl1`
/// (reports/robustness.md); no transient.
const LIMITS: Limits = Limits::points(1000);

/// Temperatures swept for the solver tables (°C). 0 and 125 °C are left out on purpose: the
/// proof (src/solver/proof.rs) holds them out, as the stack proof does.
pub const TABLE_TEMPS: [f64; 6] = [-40.0, 25.0, 50.0, 75.0, 100.0, 150.0];

/// A threshold family of the kit's device models: a cell flavour (`nmos_rvt`, ...) or the SRAM
/// devices (`nmos_sram`, `pmos_sram`), which the sleepy-keeper variant of an R cell uses. A
/// circuit may mix families; each has its own tables.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Family {
    Cell(Flavour),
    Sram,
}

impl Family {
    fn suffix(self) -> &'static str {
        match self {
            Family::Cell(f) => f.model_suffix(),
            Family::Sram => "sram",
        }
    }

    /// `nmos_rvt`, `pmos_sram`.
    pub fn model_name(self, mos: MosType) -> String {
        let p = match mos {
            MosType::N => "nmos",
            MosType::P => "pmos",
        };
        format!("{p}_{}", self.suffix())
    }

    /// The type and family of a device model name of the kit (case-insensitive).
    pub fn of_model(model: &str) -> Result<(MosType, Family)> {
        let m = model.to_ascii_lowercase();
        let families = Flavour::ALL.iter().map(|f| Family::Cell(*f)).chain([Family::Sram]);
        for family in families {
            for mos in MosType::ALL {
                if family.model_name(mos) == m {
                    return Ok((mos, family));
                }
            }
        }
        bail!("device model {model}: not one the solver has tables for (nmos/pmos of rvt, lvt, slvt, sram)")
    }
}

impl From<Flavour> for Family {
    fn from(f: Flavour) -> Family {
        Family::Cell(f)
    }
}

impl std::fmt::Display for Family {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        match self {
            Family::Cell(flavour) => write!(f, "{flavour}"),
            Family::Sram => f.write_str("SRAM"),
        }
    }
}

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

/// The tables of one family and corner: nmos and pmos at every swept temperature.
#[derive(Clone, Debug)]
pub struct DeviceTables {
    pub family: Family,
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
        if !(-40.0 - 1e-9..=150.0 + 1e-9).contains(&temp) {
            bail!("{} {} {}: {temp} C is outside the swept temperatures {TABLE_TEMPS:?}", self.family, self.corner, mos);
        }
        let inv = |t: f64| 1.0 / (t + 273.15);
        let mut near: Vec<&Grid> = grids.iter().collect();
        near.sort_by(|a, b| (inv(a.temp) - inv(temp)).abs().total_cmp(&(inv(b.temp) - inv(temp)).abs()));
        if near.len() < 3 {
            bail!("{} {} {}: {} swept temperatures, three are needed", self.family, self.corner, mos, near.len());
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
                    for (x, y) in v.iter_mut().zip(&g.values[i]) {
                        *x += lag[j] * y;
                    }
                }
                v
            })
            .collect();
        Ok(Grid { temp, values })
    }
}

/// Highest drain voltage relative to the bulk that the sweep applies, V.
pub const V_MAX: f64 = 0.95;

/// Whether the table point (source voltage, drain-source voltage) is swept (else extrapolated).
pub fn swept(vs: f64, vds: f64) -> bool {
    vs + vds <= V_MAX + 1e-9
}

/// The control-block sweep: for each source voltage, the drain sources of `group` set, then
/// the gate up (or down, in turn), one operating point each.
fn sweep(vds: &[f64], group: std::ops::Range<usize>, mos: MosType, vectors: &[String]) -> String {
    let mut s = String::new();
    let vg = bias_axis();
    let tag = match mos {
        MosType::N => "N",
        MosType::P => "P",
    };
    for (i, &vs) in bias_axis().iter().enumerate() {
        s.push_str(&format!("alter VS{tag} dc = {}\n", num(vs)));
        for k in group.clone() {
            s.push_str(&format!("alter VD{tag}{k} dc = {}\n", num(round_v((vs + vds[k]).min(V_MAX)))));
        }
        let order: Vec<f64> = if i % 2 == 0 { vg.clone() } else { vg.iter().rev().copied().collect() };
        s.push_str(&format!(
            "foreach vg {}\n  alter VG{tag} dc = $vg\n  op\n  wrdata devices.txt v(g{mos}) v(s{mos}) {}\n  unset wr_vecnames\n  destroy all\nend\n",
            order.iter().map(|v| num(*v)).collect::<Vec<_>>().join(" "),
            vectors.join(" ")
        ));
    }
    s
}

/// Drain-source voltages per deck: operating points of a few devices converge at once where
/// all 56 together (both types, every Vds) fell into gmin and source stepping for minutes at
/// some biases, and run about 15 times faster per device.
pub const GROUP: usize = 7;

/// The sweep deck of one device type of a flavour and corner at one temperature, for the
/// drain-source voltages `vds_axis()[group]`.
pub fn devices_deck(kit: &Kit, family: Family, corner: Corner, temp: f64, mos: MosType, group: std::ops::Range<usize>) -> Result<Deck> {
    let card = kit.model_card(corner)?;
    let model = family.model_name(mos);
    let vds = vds_axis();
    let mut devices = Vec::new();
    let mut vectors = Vec::new();
    for k in group.clone() {
        devices.push(match mos {
            MosType::N => format!("VDN{k} dn{k} 0 0\nNN{k} dn{k} gn sn 0 0 {model} l=20n nfin=1"),
            MosType::P => format!("VDP{k} 0 dp{k} 0\nNP{k} dp{k} gp sp 0 0 {model} l=20n nfin=1"),
        });
        vectors.extend(["ids", "ideff", "iseff", "igtot"].iter().map(|q| format!("@n{mos}{k}[{q}]")));
    }
    let list = |v: &[f64]| v.iter().map(|x| num(*x)).collect::<Vec<_>>().join(" ");
    let label = format!("{model} {corner} {} C, Vds {}..{} V", num(temp), num(vds[group.start]), num(vds[group.end - 1]));
    let deck = Deck::new(
        "solver_devices.sp",
        &[
            ("title", label.clone()),
            ("l", "20n".into()),
            ("nfin", "1".into()),
            ("nvds", group.len().to_string()),
            ("vds_list", list(&vds[group.clone()])),
            ("model_card", card.display().to_string()),
            ("devices", devices.join("\n")),
            ("temp", num(temp)),
            ("vmax", num(V_MAX)),
            ("sweep", sweep(&vds, group, mos, &vectors)),
        ],
        LIMITS,
    )?;
    Ok(deck.label(label).model(&card, &kit.osdi()?).output("devices.txt"))
}

/// Runs (or reads from the cache) the sweeps of one flavour and corner at `temps`, decks in
/// parallel, and builds its tables.
pub fn device_tables(kit: &Kit, cache: &Cache, family: Family, corner: Corner, temps: &[f64]) -> Result<DeviceTables> {
    use rayon::prelude::*;
    let (vg, vs, vds) = (bias_axis(), bias_axis(), vds_axis());
    let groups: Vec<std::ops::Range<usize>> = (0..vds.len()).step_by(GROUP).map(|s| s..(s + GROUP).min(vds.len())).collect();
    let mut units: Vec<(f64, MosType, std::ops::Range<usize>)> = Vec::new();
    for &t in temps {
        for m in MosType::ALL {
            units.extend(groups.iter().map(|g| (t, m, g.clone())));
        }
    }
    let parts: Vec<Vec<(usize, [f64; 4])>> = units.par_iter().map(|(t, m, g)| group_values(kit, cache, family, corner, *t, *m, g.clone())).collect::<Result<_>>()?;
    let mut grids: [Vec<Grid>; 2] = [Vec::new(), Vec::new()];
    for &temp in temps {
        for m in MosType::ALL {
            let mut values = vec![[f64::NAN; 4]; vg.len() * vs.len() * vds.len()];
            for ((t, mm, _), part) in units.iter().zip(&parts) {
                if *t == temp && *mm == m {
                    for &(i, v) in part {
                        values[i] = v;
                    }
                }
            }
            extrapolate_unswept(&mut values, &vs, &vds, vg.len())?;
            if values.iter().any(|v| v.iter().any(|x| !x.is_finite())) {
                bail!("{family} {corner} {m} {temp} C: the table has points without a value");
            }
            grids[m as usize].push(Grid { temp, values });
        }
    }
    Ok(DeviceTables { family, corner, vg, vs, vds, grids })
}

/// Entries beyond [`V_MAX`]: linear in Vds from the last two swept ones.
fn extrapolate_unswept(values: &mut [[f64; 4]], vs: &[f64], vds: &[f64], n_vg: usize) -> Result<()> {
    for ig in 0..n_vg {
        for (is, &s) in vs.iter().enumerate() {
            let base = (ig * vs.len() + is) * vds.len();
            let n_ok = vds.iter().take_while(|&&d| swept(s, d)).count();
            if n_ok < 2 {
                bail!("fewer than two swept Vds values at Vs={s}");
            }
            for id in n_ok..vds.len() {
                let (a, b) = (values[base + n_ok - 2], values[base + n_ok - 1]);
                let f = (vds[id] - vds[n_ok - 1]) / (vds[n_ok - 1] - vds[n_ok - 2]);
                values[base + id] = [0, 1, 2, 3].map(|q| b[q] + f * (b[q] - a[q]));
            }
        }
    }
    Ok(())
}

/// The stored values (table index, quantities) of one deck's devices.
fn group_values(kit: &Kit, cache: &Cache, family: Family, corner: Corner, temp: f64, mos: MosType, group: std::ops::Range<usize>) -> Result<Vec<(usize, [f64; 4])>> {
    let deck = devices_deck(kit, family, corner, temp, mos, group.clone())?;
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
    let sign = if mos == MosType::P { -1.0 } else { 1.0 };
    let cols: Vec<(usize, [usize; 4])> = group
        .map(|k| {
            let c = |q: &str| t.col(&format!("@n{mos}{k}[{q}]"));
            Ok((k, [c("ids")?, c("ideff")?, c("iseff")?, c("igtot")?]))
        })
        .collect::<Result<_>>()?;
    let (cg, cs) = (t.col(&format!("v(g{mos})"))?, t.col(&format!("v(s{mos})"))?);
    let mut seen = vec![false; vg.len() * vs.len()];
    let mut out_values = Vec::new();
    for (r, row) in t.rows.iter().enumerate() {
        // source voltages outer, the gate up and down in turn: place rows by their biases
        // (nmos-equivalent: the pmos nodes sit at the negated values)
        let (g, s) = (sign * row[cg], sign * row[cs]);
        let find = |axis: &[f64], x: f64| axis.iter().position(|a| (a - x).abs() < 1e-6);
        let (Some(ig), Some(is)) = (find(&vg, g), find(&vs, s)) else {
            bail!("{}: {name} row {r} at Vg={g} Vs={s} is off the grid", deck.describe());
        };
        if std::mem::replace(&mut seen[ig * vs.len() + is], true) {
            bail!("{}: {name} holds Vg={g} Vs={s} twice", deck.describe());
        }
        for &(id, c) in &cols {
            if !swept(vs[is], vds[id]) {
                continue;
            }
            let ids = sign * row[c[0]];
            let (idr, isr, igr) = (sign * row[c[1]], sign * row[c[2]], sign * row[c[3]]);
            let ib = -(idr + isr + igr);
            let factor = 1.0 - (-vds[id] / vt).exp();
            out_values.push((
                (ig * vs.len() + is) * vds.len() + id,
                [
                    (ids.max(1e-30) / factor).ln(),
                    (igr / I_SCALE).asinh(),
                    (ib / I_SCALE).asinh(),
                    ((isr + ids + (igr + ib) / 2.0) / factor / I_SCALE).asinh(),
                ],
            ));
        }
    }
    Ok(out_values)
}

/// The swept temperatures a grid at `temp` is built from: `temp` itself if swept, else the
/// three nearest in 1/T (see [`DeviceTables::at_temp`]).
pub fn temps_for(temp: f64) -> Vec<f64> {
    if let Some(t) = TABLE_TEMPS.iter().find(|t| (*t - temp).abs() < 1e-9) {
        return vec![*t];
    }
    let inv = |t: f64| 1.0 / (t + 273.15);
    let mut near = TABLE_TEMPS.to_vec();
    near.sort_by(|a, b| (inv(*a) - inv(temp)).abs().total_cmp(&(inv(*b) - inv(temp)).abs()));
    near.truncate(3);
    near.sort_by(f64::total_cmp);
    near
}

/// [`device_tables`] at the temperatures needed for `temp` ([`temps_for`]), read once per
/// process.
pub fn shared_tables(kit: &Kit, cache: &Cache, family: Family, corner: Corner, temp: f64) -> Result<Arc<DeviceTables>> {
    type Key = (Family, Corner, Vec<i64>);
    static TABLES: OnceLock<Mutex<HashMap<Key, Arc<DeviceTables>>>> = OnceLock::new();
    let temps = temps_for(temp);
    let key = (family, corner, temps.iter().map(|t| (t * 1e3).round() as i64).collect());
    let map = TABLES.get_or_init(|| Mutex::new(HashMap::new()));
    if let Some(t) = map.lock().unwrap().get(&key) {
        return Ok(t.clone());
    }
    let t = Arc::new(device_tables(kit, cache, family, corner, &temps)?);
    map.lock().unwrap().insert(key, t.clone());
    Ok(t)
}

/// Constant capacitances of one fin, F: gate-source, gate-drain, gate-bulk.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct FinCaps {
    pub cgs: f64,
    pub cgd: f64,
    pub cgb: f64,
}

/// Capacitances of nmos and pmos (`[n, p]`) of a family and corner at 25 °C and `vdd`, from
/// `decks/solver_caps.sp`: the mean over the off and on biases.
pub fn fin_caps(kit: &Kit, cache: &Cache, family: Family, corner: Corner, vdd: f64) -> Result<[FinCaps; 2]> {
    let card = kit.model_card(corner)?;
    let (nmodel, pmodel) = (family.model_name(MosType::N), family.model_name(MosType::P));
    let deck = Deck::new(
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
        LIMITS,
    )?;
    let deck = deck.label(format!("{nmodel}/{pmodel} {corner}")).model(&card, &kit.osdi()?).output("caps.txt");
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
            let t = device_tables(kit, cache, f.into(), c, &TABLE_TEMPS)?;
            let [n, p] = fin_caps(kit, cache, f.into(), c, vdd)?;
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

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn held_out_temperatures_use_their_three_neighbours() {
        assert_eq!(temps_for(125.0), vec![75.0, 100.0, 150.0]);
        assert_eq!(temps_for(0.0), vec![-40.0, 25.0, 50.0]);
        assert_eq!(temps_for(25.0), vec![25.0]);
        assert!(swept(0.9, 0.05) && !swept(0.9, 0.1) && swept(0.0, 0.95));
        assert_eq!(vds_axis().len(), 28);
    }

    #[test]
    fn model_names_name_their_type_and_family() {
        assert_eq!(Family::of_model("NMOS_RVT").unwrap(), (MosType::N, Family::Cell(Flavour::R)));
        assert_eq!(Family::of_model("pmos_sram").unwrap(), (MosType::P, Family::Sram));
        assert_eq!(Family::Cell(Flavour::SL).model_name(MosType::P), "pmos_slvt");
        assert!(Family::of_model("nmos_hvt").is_err());
    }
}
