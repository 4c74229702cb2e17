//! Stack-forcing cell variants (split footer, sleepy keeper) derived by code from the kit's
//! netlists, their state leakage in active and sleep mode, state retention, and the clock-to-
//! output delay they add.
//!
//! Engines: ngspice (src/cell/leakage.rs, decks/variant_*.sp) for every reported number (the
//! leakage, retention, delays and Liberty); the own MNA solver (src/solver) computes the same
//! states' leakage, active and asleep, beside it ([`native`]), with the tables of every device
//! family a variant mixes (sleep devices of the SRAM or R flavour in an R, L or SL cell).

pub mod batch;
pub mod delay;
pub mod liberty;
pub mod native;
pub mod rank;
pub mod report;
pub mod sleep;
pub mod transform;

use anyhow::{Context, Result};
use serde::Serialize;

use crate::cell::catalogue::CellInfo;
use crate::cell::leakage::{state_leakage_of, LeakageJob, StateLeakage};
use crate::cell::library::Engine;
use crate::cell::states::Behaviour;
use crate::kit::{corner_vdd, Kit, Pvt};
use crate::spice::Cache;
use delay::{clock_to_output, ClockToOutput};
use rank::{OffDevice, SingleSplit};
use sleep::SleepState;
use transform::Kind;

/// One cell (original or variant) at one corner.
#[derive(Clone, Debug, Serialize, serde::Deserialize)]
pub struct Measured {
    pub cell: String,
    /// `None` for the original.
    pub kind: Option<Kind>,
    pub devices: usize,
    /// Active mode: per state, settled operating point (SLEEP=0 for the sleepy keeper).
    pub active: Vec<StateLeakage>,
    /// Sleep mode (sleepy keeper only).
    pub sleep: Vec<SleepState>,
    pub delay: ClockToOutput,
    /// The own solver's leakage of the same states beside ngspice's (active, then asleep).
    #[serde(default)]
    pub native: Vec<native::NativeState>,
    /// Why the sleep mode has no result (the sleepy keeper whose sleep current did not settle in
    /// any window of the ladder): the ladder's failures. The variant then has no sleep numbers,
    /// no point in the plot and no Liberty cell.
    #[serde(default)]
    pub sleep_failure: Option<String>,
}

impl Measured {
    /// Mean over states of the leakage power, W (the Liberty cell_leakage_power).
    pub fn mean_active(&self) -> f64 {
        mean(self.active.iter().map(|s| s.power))
    }

    pub fn mean_sleep(&self) -> Option<f64> {
        (!self.sleep.is_empty()).then(|| mean(self.sleep.iter().map(|s| s.power)))
    }

    /// States whose value was lost in sleep.
    pub fn lost(&self) -> Vec<&str> {
        self.sleep.iter().filter(|s| !s.retained).map(|s| s.label.as_str()).collect()
    }
}

fn mean(v: impl Iterator<Item = f64>) -> f64 {
    let (s, n) = v.fold((0.0, 0usize), |(s, n), x| (s + x, n + 1));
    s / n.max(1) as f64
}

/// A cell in one flavour at one corner: the original and its variants.
#[derive(Clone, Debug, Serialize, serde::Deserialize)]
pub struct CellVariants {
    pub base: String,
    pub flavour: crate::kit::Flavour,
    pub pvt: Pvt,
    pub vdd: f64,
    pub engine: Engine,
    /// The original's off devices by measured off current (the split footer's choice).
    pub ranking: Vec<OffDevice>,
    pub split: Vec<String>,
    /// Delays with each of the leakiest devices split alone, relative to the original's.
    pub singles: Vec<SingleSplit>,
    /// The delay-aware split's devices.
    pub split_off_path: Vec<String>,
    pub original: Measured,
    pub variants: Vec<Measured>,
}

#[allow(clippy::too_many_arguments)]
fn measure(kit: &Kit, cache: &Cache, cell: &CellInfo, kind: Option<Kind>, pvt: Pvt, vdd: f64, orig: &[crate::cell::states::CellState], longest: f64) -> Result<Measured> {
    let job = LeakageJob { kit, cell, corner: pvt.corner, vdd, temp: pvt.temp };
    let (active, sleep, sleep_failure) = match kind {
        Some(Kind::SleepyKeeper) => {
            let active = state_leakage_of(cache, &job, &sleep::with_sleep(orig, false), false)?;
            match sleep::sleep_mode(cache, &job, orig, longest) {
                Ok(s) => (active, s, None),
                Err(e) => (active, Vec::new(), Some(format!("{e:#}"))),
            }
        }
        _ => (state_leakage_of(cache, &job, orig, false)?, Vec::new(), None),
    };
    let delay = clock_to_output(cache, &job)?;
    let native = match kind {
        Some(Kind::SleepyKeeper) => {
            let asleep: Vec<f64> = sleep.iter().map(|s| s.i_vdd).collect();
            let asleep = (sleep_failure.is_none()).then_some(asleep.as_slice());
            native::compare(cache, &job, &sleep::with_sleep(orig, false), &active, asleep)?
        }
        _ => native::compare(cache, &job, orig, &active, None)?,
    };
    Ok(Measured { cell: cell.name.clone(), kind, devices: cell.devices.len(), active, sleep, delay, native, sleep_failure })
}

/// Original, split footer and sleepy keeper of `cell` at `pvt`, measured in ngspice, with the
/// own solver's leakage of the same states beside it.
pub fn characterise(kit: &Kit, cache: &Cache, cell: &CellInfo, pvt: Pvt) -> Result<CellVariants> {
    characterise_until(kit, cache, cell, pvt, sleep::SLEEP_WINDOWS[sleep::SLEEP_WINDOWS.len() - 1])
}

/// [`characterise`] with the sleep windows tried up to `longest_sleep`, s.
pub fn characterise_until(kit: &Kit, cache: &Cache, cell: &CellInfo, pvt: Pvt, longest_sleep: f64) -> Result<CellVariants> {
    let vdd = corner_vdd(kit, pvt.corner)?;
    let job = LeakageJob { kit, cell, corner: pvt.corner, vdd, temp: pvt.temp };
    let states = Behaviour::of(cell)?.states()?;
    let (probed, ranking) = rank::measure_ranking(cache, &job)?;
    let split = rank::choose(&ranking);
    let delay = clock_to_output(cache, &job)?;
    let singles = ranking
        .iter()
        .take(rank::CANDIDATES)
        .map(|d| {
            let v = transform::split_footer(cell, std::slice::from_ref(&d.device), Kind::SplitOffPath)?;
            let t = clock_to_output(cache, &LeakageJob { cell: &v, ..job.clone() })?;
            Ok(SingleSplit { device: d.device.clone(), rise: t.rise / delay.rise, fall: t.fall / delay.fall })
        })
        .collect::<Result<Vec<_>>>()?;
    let split_off_path = rank::choose_within_budget(&ranking, &singles);
    let native = native::compare(cache, &job, &states, &probed, None)?;
    let original = Measured { cell: cell.name.clone(), kind: None, devices: cell.devices.len(), active: probed, sleep: Vec::new(), delay, native, sleep_failure: None };
    let mut variants = Vec::new();
    for kind in Kind::ALL {
        let v = match kind {
            Kind::SplitFooter => transform::split_footer(cell, &split, kind)?,
            // no device fits the budget: no delay-aware variant (named in the report)
            Kind::SplitOffPath if split_off_path.is_empty() => continue,
            Kind::SplitOffPath => transform::split_footer(cell, &split_off_path, kind)?,
            Kind::SleepyKeeper => transform::sleepy_keeper(cell)?,
        };
        variants.push(measure(kit, cache, &v, Some(kind), pvt, vdd, &states, longest_sleep).with_context(|| format!("{} at {}", v.name, pvt.name()))?);
    }
    Ok(CellVariants {
        base: cell.base.clone(),
        flavour: cell.flavour,
        pvt,
        vdd,
        engine: Engine::Ngspice,
        ranking,
        split,
        singles,
        split_off_path,
        original,
        variants,
    })
}

/// `<out>/DFFHQNx1_R_SS_125C.json`.
pub fn result_path(out: &std::path::Path, base: &str, flavour: crate::kit::Flavour, pvt: Pvt) -> std::path::PathBuf {
    out.join(format!("{base}_{flavour}_{}.json", pvt.name()))
}

/// The variant cell of `kind` derived from `cell` as recorded in `r` (its split devices).
pub fn variant_of(cell: &CellInfo, kind: Kind, r: &CellVariants) -> Result<CellInfo> {
    match kind {
        Kind::SplitFooter => transform::split_footer(cell, &r.split, kind),
        Kind::SplitOffPath => transform::split_footer(cell, &r.split_off_path, kind),
        Kind::SleepyKeeper => transform::sleepy_keeper(cell),
    }
}
