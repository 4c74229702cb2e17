//! Which devices the split footer splits: chosen by measurement, from the off devices' channel
//! currents at every state's settled operating point of the original cell (ngspice engine).

use anyhow::{bail, Result};
use serde::Serialize;

use crate::cell::leakage::{state_leakage_of, LeakageJob, StateLeakage};
use crate::cell::states::Behaviour;
use crate::spice::Cache;

/// A device holds a state's leakage path open when it blocks at least this share of the supply.
const OFF_VDS: f64 = 0.5;
/// Devices are split in order of their share until this share of the summed off current is
/// covered, or [`MAX_SPLIT`] devices are split.
pub const COVER: f64 = 0.5;
pub const MAX_SPLIT: usize = 4;
/// The delay-aware split skips a device whose split alone adds more than this share to the
/// clock-to-output rise or fall delay; it considers the [`CANDIDATES`] leakiest devices.
pub const DELAY_BUDGET: f64 = 0.05;
pub const CANDIDATES: usize = 8;

/// The clock-to-output delays with one device split, relative to the original's.
#[derive(Clone, Debug, Serialize, serde::Deserialize)]
pub struct SingleSplit {
    pub device: String,
    pub rise: f64,
    pub fall: f64,
}

impl SingleSplit {
    /// The larger relative increase of rise and fall delay.
    pub fn added(&self) -> f64 {
        (self.rise - 1.0).max(self.fall - 1.0)
    }
}

/// One device's off current, mean over the cell's states (a device counts 0 in a state where
/// it conducts).
#[derive(Clone, Debug, Serialize, serde::Deserialize)]
pub struct OffDevice {
    pub device: String,
    /// Mean over states of its channel current while off, A.
    pub mean_off: f64,
    /// Its share of the sum over all devices.
    pub share: f64,
    /// States in which it is off.
    pub off_in: usize,
}

/// Off devices ranked by mean off current, highest first, from the settled states that have
/// per-device currents (a state sampled at the end of its transient hold has none: no
/// operating point converged; at FF −40 C one state of DFFHQNx1 R). At least half of the
/// states must have them.
pub fn rank_off_devices(states: &[StateLeakage], vdd: f64) -> Result<Vec<OffDevice>> {
    let probed: Vec<&StateLeakage> = states.iter().filter(|s| s.components.is_some()).collect();
    if 2 * probed.len() < states.len() || probed.is_empty() {
        bail!("only {} of {} states have per-device currents (operating points)", probed.len(), states.len());
    }
    let mut sums: Vec<(String, f64, usize)> = Vec::new();
    for c in probed.iter().filter_map(|s| s.components.as_ref()) {
        for d in &c.devices {
            let i = match sums.iter().position(|(n, _, _)| *n == d.device) {
                Some(i) => i,
                None => {
                    sums.push((d.device.clone(), 0.0, 0));
                    sums.len() - 1
                }
            };
            if d.vds > OFF_VDS * vdd {
                sums[i].1 += d.ids;
                sums[i].2 += 1;
            }
        }
    }
    let total: f64 = sums.iter().map(|s| s.1).sum();
    if total <= 0.0 {
        bail!("no off device carries current");
    }
    let mut out: Vec<OffDevice> = sums
        .into_iter()
        .map(|(device, sum, off_in)| OffDevice { device, mean_off: sum / probed.len() as f64, share: sum / total, off_in })
        .collect();
    out.sort_by(|a, b| b.mean_off.total_cmp(&a.mean_off));
    Ok(out)
}

/// The devices to split: highest off current first, until [`COVER`] of it or [`MAX_SPLIT`].
pub fn choose(ranked: &[OffDevice]) -> Vec<String> {
    choose_among(ranked, |_| true)
}

/// [`choose`] among the devices whose single split stays within [`DELAY_BUDGET`].
pub fn choose_within_budget(ranked: &[OffDevice], singles: &[SingleSplit]) -> Vec<String> {
    choose_among(ranked, |d| singles.iter().any(|s| s.device == d.device && s.added() <= DELAY_BUDGET))
}

fn choose_among(ranked: &[OffDevice], keep: impl Fn(&OffDevice) -> bool) -> Vec<String> {
    let mut out = Vec::new();
    let mut covered = 0.0;
    for d in ranked.iter().filter(|d| keep(d)) {
        if covered >= COVER || out.len() == MAX_SPLIT {
            break;
        }
        out.push(d.device.clone());
        covered += d.share;
    }
    out
}

/// The original cell's states with per-device currents, ranked.
pub fn measure_ranking(cache: &Cache, job: &LeakageJob) -> Result<(Vec<StateLeakage>, Vec<OffDevice>)> {
    let states = Behaviour::of(job.cell)?.states()?;
    let settled = state_leakage_of(cache, job, &states, true)?;
    let ranked = rank_off_devices(&settled, job.vdd)?;
    Ok((settled, ranked))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::components::{DeviceCurrent, SupplyComponents};
    use crate::cell::leakage::SettledBy;

    fn state(devices: &[(&str, f64, f64)]) -> StateLeakage {
        StateLeakage {
            label: "X=0".into(),
            when: "(!X)".into(),
            i_vdd: 1.0,
            i_vss: 1.0,
            i_inputs: vec![],
            i_vdd_tran: 1.0,
            power: 1.0,
            settled_by: SettledBy::OperatingPoint,
            components: Some(SupplyComponents {
                channel: 0.0,
                gate: 0.0,
                junction: 0.0,
                closure: 0.0,
                devices: devices.iter().map(|(d, i, v)| DeviceCurrent { device: d.to_string(), ids: *i, vds: *v }).collect(),
            }),
        }
    }

    #[test]
    fn only_devices_that_block_the_supply_count() {
        // M1 carries 5 while blocking in state 1, conducts (vds 0) in state 2; M2 blocks in both
        let s = [state(&[("M1", 5.0, 0.6), ("M2", 1.0, 0.6)]), state(&[("M1", 9.0, 0.01), ("M2", 2.0, 0.7)])];
        let r = rank_off_devices(&s, 0.7).unwrap();
        assert_eq!(r[0].device, "M1");
        assert_eq!((r[0].mean_off, r[0].off_in), (2.5, 1));
        assert_eq!((r[1].mean_off, r[1].off_in), (1.5, 2));
        assert!((r[0].share - 5.0 / 8.0).abs() < 1e-12);
        assert_eq!(choose(&r), vec!["M1".to_string()]);
        let mut no_probe = state(&[]);
        no_probe.components = None;
        assert!(rank_off_devices(&[no_probe.clone()], 0.7).is_err());
        // a state sampled without an operating point is left out while at least half have one
        let with_one = [s[0].clone(), s[1].clone(), no_probe.clone()];
        assert_eq!(rank_off_devices(&with_one, 0.7).unwrap()[0].mean_off, 2.5);
        assert!(rank_off_devices(&[s[0].clone(), no_probe.clone(), no_probe], 0.7).is_err());
    }

    #[test]
    fn choice_stops_at_the_cover_or_the_cap() {
        let even: Vec<OffDevice> =
            (0..10).map(|k| OffDevice { device: format!("M{k}"), mean_off: 1.0, share: 0.1, off_in: 1 }).collect();
        assert_eq!(choose(&even).len(), MAX_SPLIT);
        let two = [0.3, 0.3, 0.4].map(|s| OffDevice { device: "M".into(), mean_off: s, share: s, off_in: 1 });
        assert_eq!(choose(&two).len(), 2);
        let singles = [("M0", 1.2, 1.0), ("M1", 1.01, 1.04), ("M2", 1.0, 1.0)]
            .map(|(d, rise, fall)| SingleSplit { device: d.into(), rise, fall });
        assert_eq!(choose_within_budget(&even, &singles), vec!["M1".to_string(), "M2".to_string()]);
    }
}
