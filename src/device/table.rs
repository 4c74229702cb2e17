//! Id(Vgs, Vds, Vsb, T) tables of one device type, measured by ngspice.
//!
//! Conventions (the same for nmos and pmos, so that fitting code never branches on polarity):
//! - biases are nmos-equivalent magnitudes: for pmos `vgs` is Vsg, `vds` is Vsd, `vsb` is Vbs;
//! - currents are terminal currents flowing *into* the device, multiplied by −1 for pmos, so
//!   that an off nmos with Vds > 0 has `id > 0` (drain in), `is < 0` (channel current leaves
//!   the source), `ib < 0` (drain-bulk junction/GIDL leaves the bulk), and
//!   `id + ig + is + ib = 0`.
//! - The channel current is therefore `-is`, the junction/GIDL current `-ib`.

use serde::{Deserialize, Serialize};

use crate::kit::{Corner, Flavour, MosType};

/// One bias point of the sweep.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct BiasPoint {
    /// Temperature in °C.
    pub temp: f64,
    pub vgs: f64,
    pub vds: f64,
    pub vsb: f64,
    pub id: f64,
    pub ig: f64,
    pub is: f64,
    pub ib: f64,
}

/// All bias points of one device (flavour × corner × type), every temperature of the sweep.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct DeviceTable {
    pub flavour: Flavour,
    pub corner: Corner,
    pub mos: MosType,
    /// Fins of the swept device (currents scale with fins).
    pub nfin: u32,
    /// Drawn gate length in metres.
    pub l: f64,
    pub points: Vec<BiasPoint>,
}

// ---------------------------------------------------------------------------------------------
// Producing the tables: the ngspice sweep deck `decks/device_sweep.sp`.

use std::path::Path;

use anyhow::{bail, Context, Result};

use crate::kit::Kit;
use crate::spice::{deck::num, Cache, Deck, Limits, WrTable};

/// The count limits of a device sweep: one operating point per bias point, each at ngspice's
/// default `itl1` (reports/robustness.md); no transient.
const LIMITS: Limits = Limits::points(1000);

/// A uniform voltage grid `start, start+step, ..., stop`.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Grid {
    pub start: f64,
    pub stop: f64,
    pub step: f64,
}

impl Grid {
    pub fn new(start: f64, stop: f64, step: f64) -> Grid {
        Grid { start, stop, step }
    }

    /// Number of grid points.
    pub fn len(&self) -> usize {
        ((self.stop - self.start) / self.step + 1e-6).floor() as usize + 1
    }

    pub fn is_empty(&self) -> bool {
        self.len() == 0
    }

    /// The grid values, rounded to 1 µV.
    pub fn values(&self) -> Vec<f64> {
        (0..self.len()).map(|i| round_v(self.start + i as f64 * self.step)).collect()
    }
}

/// What one device sweep covers.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct SweepSpec {
    /// Vgs grid (nmos-equivalent magnitude, V).
    pub vgs: Grid,
    /// Vds grid at Vsb = 0 (nmos-equivalent magnitude, V).
    pub vds: Grid,
    /// Vds values swept at Vsb ≠ 0; empty means the `vds` grid.
    pub vds_body: Vec<f64>,
    /// Source-bulk reverse biases (V).
    pub vsb: Vec<f64>,
    /// Temperatures (°C).
    pub temps: Vec<f64>,
    pub nfin: u32,
    /// Drawn gate length (m).
    pub l: f64,
}

impl SweepSpec {
    /// The product grid: Vgs −0.1..0.8 V in 10 mV steps; at Vsb = 0, Vds 0..0.8 V in 10 mV
    /// steps; at Vsb = 0.1, 0.2, 0.3 V, Vds 0..0.1 V in 10 mV and 0.15..0.8 V in 50 mV steps;
    /// −40, 0, 25, 50, 75, 100, 125, 150 °C; nfin=1, l=20 nm.
    ///
    /// The full 81 × 81 grid at every Vsb took 102 s per process; the sparser Vds grid at
    /// Vsb ≠ 0 brings it under a minute. Vgs reaches −0.1 V because the off devices of a stack
    /// sit there: their gates are at the source rail and their sources are lifted by the
    /// nodes below them (up to about 70 mV in a 4-stack).
    pub fn full() -> SweepSpec {
        let mut vds_body = Grid::new(0.0, 0.1, 0.01).values();
        vds_body.extend(Grid::new(0.15, 0.8, 0.05).values());
        SweepSpec {
            vgs: Grid::new(-0.1, 0.8, 0.01),
            vds: Grid::new(0.0, 0.8, 0.01),
            vds_body,
            vsb: vec![0.0, 0.1, 0.2, 0.3],
            temps: vec![-40.0, 0.0, 25.0, 50.0, 75.0, 100.0, 125.0, 150.0],
            nfin: 1,
            l: 20e-9,
        }
    }

    /// A coarse grid for tests: 0.1 V steps, Vsb 0 and 0.2 V (Vds 0, 0.1, 0.4, 0.7 there),
    /// 25 and 125 °C.
    pub fn coarse() -> SweepSpec {
        SweepSpec {
            vgs: Grid::new(0.0, 0.8, 0.1),
            vds: Grid::new(0.0, 0.8, 0.1),
            vds_body: vec![0.0, 0.1, 0.4, 0.7],
            vsb: vec![0.0, 0.2],
            temps: vec![25.0, 125.0],
            nfin: 1,
            l: 20e-9,
        }
    }

    fn output_name(t: f64, vsb: f64) -> String {
        format!("sweep_{}_{}.txt", num(t), num(vsb))
    }

    /// The Vds values swept at a given Vsb.
    pub fn vds_at(&self, vsb: f64) -> Vec<f64> {
        if vsb == 0.0 || self.vds_body.is_empty() {
            self.vds.values()
        } else {
            self.vds_body.iter().map(|v| round_v(*v)).collect()
        }
    }

    /// Number of bias points per device type.
    pub fn points(&self) -> usize {
        let per_temp: usize = self.vsb.iter().map(|v| self.vds_at(*v).len() * self.vgs.len()).sum();
        per_temp * self.temps.len()
    }
}

fn round_v(v: f64) -> f64 {
    (v * 1e6).round() / 1e6
}

fn key(temp: f64, vsb: f64, vds: f64, vgs: f64) -> (i64, i64, i64, i64) {
    (
        (temp * 1e3).round() as i64,
        (vsb * 1e6).round() as i64,
        (vds * 1e6).round() as i64,
        (vgs * 1e6).round() as i64,
    )
}

impl BiasPoint {
    /// Channel current leaving the source (`-is`), positive for Vds > 0.
    pub fn channel(&self) -> f64 {
        -self.is
    }

    /// Junction/GIDL current leaving the bulk (`-ib`).
    pub fn junction(&self) -> f64 {
        -self.ib
    }

    /// `id + ig + is + ib`. Zero by construction in the sweep tables, whose `id` follows from
    /// Kirchhoff's law (see `decks/device_sweep.sp`).
    pub fn kcl_residual(&self) -> f64 {
        self.id + self.ig + self.is + self.ib
    }

    fn key(&self) -> (i64, i64, i64, i64) {
        key(self.temp, self.vsb, self.vds, self.vgs)
    }
}

fn unique_sorted(mut v: Vec<f64>) -> Vec<f64> {
    v.sort_by(|a, b| a.total_cmp(b));
    v.dedup_by(|a, b| (*a - *b).abs() < 1e-9);
    v
}

impl DeviceTable {
    /// Temperatures present, ascending.
    pub fn temps(&self) -> Vec<f64> {
        unique_sorted(self.points.iter().map(|p| p.temp).collect())
    }

    /// Vsb values present, ascending.
    pub fn vsbs(&self) -> Vec<f64> {
        unique_sorted(self.points.iter().map(|p| p.vsb).collect())
    }

    /// Vgs values present, ascending.
    pub fn vgs_values(&self) -> Vec<f64> {
        unique_sorted(self.points.iter().map(|p| p.vgs).collect())
    }

    /// Vds values present, ascending.
    pub fn vds_values(&self) -> Vec<f64> {
        unique_sorted(self.points.iter().map(|p| p.vds).collect())
    }

    /// Sorts the points by (temp, vsb, vds, vgs), the order [`DeviceTable::point`] searches in.
    /// The sweep produces them in this order already.
    pub fn sort_points(&mut self) {
        self.points.sort_by_key(|p| p.key());
    }

    /// The table restricted to one temperature; an error if the sweep did not cover it.
    pub fn at_temp(&self, temp: f64) -> Result<DeviceTable> {
        let points: Vec<BiasPoint> = self.points.iter().copied().filter(|p| (p.temp - temp).abs() < 1e-6).collect();
        if points.is_empty() {
            bail!(
                "{} {} {}: no sweep at {temp} °C (swept: {:?})",
                self.mos.model_name(self.flavour),
                self.corner,
                self.mos,
                self.temps()
            );
        }
        Ok(DeviceTable { points, ..self.clone_header() })
    }

    /// The points matching a predicate, in table order.
    pub fn select(&self, mut f: impl FnMut(&BiasPoint) -> bool) -> Vec<BiasPoint> {
        self.points.iter().copied().filter(|p| f(p)).collect()
    }

    /// The point at exactly these biases (grid values to 1 µV, temperature to 1 mK).
    pub fn point(&self, temp: f64, vgs: f64, vds: f64, vsb: f64) -> Option<&BiasPoint> {
        let k = key(temp, vsb, vds, vgs);
        match self.points.binary_search_by(|p| p.key().cmp(&k)) {
            Ok(i) => Some(&self.points[i]),
            // not sorted by key: fall back to a scan
            Err(_) => self.points.iter().find(|p| p.key() == k),
        }
    }

    /// [`DeviceTable::point`], with an error naming the device when the point is absent.
    pub fn get(&self, temp: f64, vgs: f64, vds: f64, vsb: f64) -> Result<&BiasPoint> {
        self.point(temp, vgs, vds, vsb).with_context(|| {
            format!(
                "{} {}: no sweep point at T={temp} °C, Vgs={vgs}, Vds={vds}, Vsb={vsb}",
                self.mos.model_name(self.flavour),
                self.corner
            )
        })
    }

    fn clone_header(&self) -> DeviceTable {
        DeviceTable {
            flavour: self.flavour,
            corner: self.corner,
            mos: self.mos,
            nfin: self.nfin,
            l: self.l,
            points: Vec::new(),
        }
    }
}

/// The sweep deck for a flavour and corner, with the model card at `card`.
pub fn sweep_deck(kit: &Kit, card: &Path, flavour: Flavour, corner: Corner, spec: &SweepSpec) -> Result<Deck> {
    if spec.vsb.is_empty() || spec.temps.is_empty() || spec.vgs.is_empty() || spec.vds.is_empty() {
        bail!("device sweep spec with an empty axis: {spec:?}");
    }
    let nmodel = MosType::N.model_name(flavour);
    let pmodel = MosType::P.model_name(flavour);
    let list = |v: &[f64]| v.iter().map(|x| num(*x)).collect::<Vec<_>>().join(" ");
    let body = if spec.vds_body.is_empty() { spec.vds.values() } else { spec.vds_body.clone() };
    let deck = Deck::new(
        "device_sweep.sp",
        &[
            ("title", format!("{nmodel}/{pmodel} {corner}")),
            ("model_card", card.display().to_string()),
            ("nmodel", nmodel.clone()),
            ("pmodel", pmodel.clone()),
            ("nfin", spec.nfin.to_string()),
            ("l", num(spec.l)),
            ("temps", list(&spec.temps)),
            ("vsbs", list(&spec.vsb)),
            ("vgs_list", list(&spec.vgs.values())),
            ("vds_list", list(&spec.vds.values())),
            ("vds_body_list", list(&body)),
        ],
        LIMITS,
    )?;
    let mut outputs = Vec::new();
    for &t in &spec.temps {
        for &v in &spec.vsb {
            outputs.push(SweepSpec::output_name(t, v));
        }
    }
    Ok(deck.label(format!("{nmodel}/{pmodel} {corner}, card {}", card.display())).model(card, &kit.osdi()?).outputs(outputs))
}

/// Full-grid sweep ([`SweepSpec::full`]) of the kit's nmos and pmos of a flavour and corner:
/// `[nmos table, pmos table]`.
pub fn sweep_devices(kit: &Kit, flavour: Flavour, corner: Corner, cache: &Cache) -> Result<[DeviceTable; 2]> {
    sweep_devices_spec(kit, flavour, corner, &SweepSpec::full(), cache)
}

/// Sweep of the kit's devices over a given spec.
pub fn sweep_devices_spec(
    kit: &Kit,
    flavour: Flavour,
    corner: Corner,
    spec: &SweepSpec,
    cache: &Cache,
) -> Result<[DeviceTable; 2]> {
    sweep_devices_with_card(kit, &kit.model_card(corner)?, flavour, corner, spec, cache)
}

/// Sweep with the model card at `card` instead of the kit's card for `corner` (the tables are
/// still labelled with `corner`).
pub fn sweep_devices_with_card(
    kit: &Kit,
    card: &Path,
    flavour: Flavour,
    corner: Corner,
    spec: &SweepSpec,
    cache: &Cache,
) -> Result<[DeviceTable; 2]> {
    let deck = sweep_deck(kit, card, flavour, corner, spec)?;
    let out = cache.run(&deck)?;
    let ctx = || format!("reading the output of {}", deck.describe());
    // ngspice reports the temperature of every analysis: make sure each one was applied.
    for &t in &spec.temps {
        let tag = format!("TEMP = {t:.6}");
        if !out.log.contains(&tag) {
            bail!("{}: ngspice's log shows no analysis at {t} °C ('{tag}')", deck.describe());
        }
    }
    let header = |mos| DeviceTable { flavour, corner, mos, nfin: spec.nfin, l: spec.l, points: Vec::new() };
    let mut tabs = [header(MosType::N), header(MosType::P)];
    for &t in &spec.temps {
        for &vsb in &spec.vsb {
            let name = SweepSpec::output_name(t, vsb);
            let wr = WrTable::parse(out.file(&name)?).with_context(|| name.clone()).with_context(ctx)?;
            let (nvgs, nvds) = (spec.vgs.len(), spec.vds_at(vsb).len());
            if wr.rows.len() != nvgs * nvds {
                bail!(
                    "{}: {name} has {} rows, expected {} (Vgs {nvgs} × Vds {nvds}): the run stopped early",
                    deck.describe(),
                    wr.rows.len(),
                    nvgs * nvds
                );
            }
            for (tab, mos) in tabs.iter_mut().zip(MosType::ALL) {
                let c = |n: &str| wr.col(n).with_context(ctx);
                // sign: nmos-equivalent biases; see the deck for the branch-current signs
                let (p, cols) = match mos {
                    MosType::N => (1.0, [c("v(gn)")?, c("v(dn)")?, c("v(bn)")?, c("i(vsn)")?, c("i(vgn)")?, c("i(vbn)")?]),
                    MosType::P => (-1.0, [c("v(gp)")?, c("v(dp)")?, c("v(bp)")?, c("i(vsp)")?, c("i(vgp)")?, c("i(vbp)")?]),
                };
                for row in &wr.rows {
                    let (vgs, vds, vsb_row) =
                        (round_v(p * row[cols[0]]), round_v(p * row[cols[1]]), round_v(-p * row[cols[2]]));
                    if (vsb_row - vsb).abs() > 1e-6 {
                        bail!("{}: {name} holds Vsb={vsb_row}, expected {vsb}", deck.describe());
                    }
                    let is = p * row[cols[3]];
                    let ig = -p * row[cols[4]];
                    // into the nmos bulk; out of the pmos bulk, which is into it after the × −1
                    let ib = row[cols[5]];
                    // drain current from Kirchhoff's law: the drain source's branch current is
                    // quantised at large potentials (see the deck)
                    tab.points.push(BiasPoint { temp: t, vgs, vds, vsb, id: -(is + ig + ib), ig, is, ib });
                }
            }
        }
    }
    for t in tabs.iter_mut() {
        t.sort_points();
    }
    Ok(tabs)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn kit() -> Kit {
        Kit::from_env().expect("the ASAP7 kit must be installed for the tests")
    }

    #[test]
    fn grid_counts() {
        assert_eq!(Grid::new(0.0, 0.8, 0.01).len(), 81);
        assert_eq!(Grid::new(0.0, 0.8, 0.1).values()[7], 0.7);
        // Vgs −0.1..0.8 V (91 values) × (81 Vds at Vsb = 0 + 25 at each of three Vsb) × 8 temperatures
        assert_eq!(SweepSpec::full().vgs.values()[0], -0.1);
        assert_eq!(SweepSpec::full().points(), (91 * 81 + 3 * 25 * 91) * 8);
    }

    #[test]
    fn coarse_sweep_follows_sign_conventions() {
        let dir = tempfile::tempdir().unwrap();
        let cache = Cache::at(dir.path()).unwrap();
        let spec = SweepSpec::coarse();
        let [n, p] = sweep_devices_spec(&kit(), Flavour::R, Corner::TT, &spec, &cache).unwrap();
        assert_eq!(n.points.len(), spec.points());
        assert_eq!(p.points.len(), spec.points());
        for tab in [&n, &p] {
            let off = tab.get(25.0, 0.0, 0.7, 0.0).unwrap();
            assert!(off.id > 0.0 && off.is < 0.0, "{:?} {off:?}", tab.mos);
            assert!(off.ig <= 0.0 && off.ib <= 0.0, "{:?} {off:?}", tab.mos);
            // (id is derived from Kirchhoff's law in the sweep; the stack test checks it against
            // a drain current read directly)
            // off leakage of a single fin: between 0.1 pA and 1 nA at 25 °C
            assert!(off.channel() > 1e-13 && off.channel() < 1e-9, "{:?} {off:?}", tab.mos);
            // the temperature reaches the model
            let hot = tab.get(125.0, 0.0, 0.7, 0.0).unwrap();
            assert!(hot.channel() > 5.0 * off.channel(), "{:?} {off:?} {hot:?}", tab.mos);
            // on current: µA range, and far above the off current
            let on = tab.get(25.0, 0.7, 0.7, 0.0).unwrap();
            assert!(on.channel() > 1e-6 && on.channel() < 1e-3, "{:?} {on:?}", tab.mos);
            // reverse body bias lowers the off current
            let rbb = tab.get(25.0, 0.0, 0.7, 0.2).unwrap();
            assert!(rbb.channel() < off.channel(), "{:?} {off:?} {rbb:?}", tab.mos);
            // Vds = 0: no channel current
            assert!(tab.get(25.0, 0.0, 0.0, 0.0).unwrap().channel().abs() < 1e-15);
            assert_eq!(tab.at_temp(125.0).unwrap().points.len(), spec.points() / 2);
            assert!(tab.at_temp(60.0).is_err());
        }
        // nmos: the bulk carries drain-bulk junction/GIDL current at 25 °C
        assert!(n.get(25.0, 0.0, 0.7, 0.0).unwrap().junction() > 0.0);
    }

    #[test]
    fn warm_cache_starts_no_ngspice_and_changed_card_misses() {
        let k = kit();
        let cache_dir = tempfile::tempdir().unwrap();
        let cache = Cache::at(cache_dir.path()).unwrap();
        // a copy of the kit's card outside the repo
        let card_dir = tempfile::tempdir().unwrap();
        let card = card_dir.path().join("7nm_TT.pm");
        std::fs::copy(k.model_card(Corner::TT).unwrap(), &card).unwrap();
        let mut spec = SweepSpec::coarse();
        spec.temps = vec![25.0];
        spec.vsb = vec![0.0];

        let a = sweep_devices_with_card(&k, &card, Flavour::R, Corner::TT, &spec, &cache).unwrap();
        let runs = cache.runs();
        assert!(runs >= 1);
        let b = sweep_devices_with_card(&k, &card, Flavour::R, Corner::TT, &spec, &cache).unwrap();
        assert_eq!(cache.runs(), runs, "warm cache must start no ngspice process");
        assert_eq!(cache.hits(), 1);
        assert_eq!(a[0].points, b[0].points);

        // a second Cache object on the same folder (a new program) starts none either
        let again = Cache::at(cache_dir.path()).unwrap();
        sweep_devices_with_card(&k, &card, Flavour::R, Corner::TT, &spec, &again).unwrap();
        assert_eq!(again.runs(), 0);

        // same path, changed content: a miss
        let mut f = std::fs::OpenOptions::new().append(true).open(&card).unwrap();
        std::io::Write::write_all(&mut f, b"\n* changed by a jleak test\n").unwrap();
        drop(f);
        sweep_devices_with_card(&k, &card, Flavour::R, Corner::TT, &spec, &cache).unwrap();
        assert_eq!(cache.runs(), runs + 1, "a changed model card must miss the cache");
    }
}
