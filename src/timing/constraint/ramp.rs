//! Input waveforms of the constraint trials: linear ramps whose transition time is the kit's
//! slew definition (the header's `slew_lower/upper_threshold_pct_*`), timed at the header's
//! `input_threshold_pct_*` crossing, as one ngspice PWL per pin.

use anyhow::{bail, Result};

use crate::liberty::Group;
use crate::spice::deck::num;

/// Thresholds of the kit header, as fractions of the supply.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Thresholds {
    /// Slew is measured from `lower` to `upper` (0.1 to 0.9 in the kit).
    pub lower: f64,
    pub upper: f64,
    /// Delays and constraints are timed at `mid` (0.5).
    pub mid: f64,
}

impl Thresholds {
    /// The header's thresholds (read by [`crate::timing::stimulus::Thresholds`]); rise and fall
    /// must agree (one ramp shape).
    pub fn of(lib: &Group) -> Result<Thresholds> {
        let h = crate::timing::stimulus::Thresholds::from_library(lib)?;
        let same = |kind: &str, r: f64, f: f64| -> Result<f64> {
            if r != f {
                bail!("{kind}_rise {r} and {kind}_fall {f} differ: one ramp shape cannot serve both");
            }
            Ok(r)
        };
        let t = Thresholds {
            lower: same("slew_lower_threshold_pct", h.slew_lower_rise, h.slew_lower_fall)?,
            upper: same("slew_upper_threshold_pct", h.slew_upper_rise, h.slew_upper_fall)?,
            mid: same("input_threshold_pct", h.input_rise, h.input_fall)?,
        };
        if !(0.0 <= t.lower && t.lower < t.mid && t.mid < t.upper && t.upper <= 1.0) {
            bail!("header thresholds {t:?} are not ordered 0 <= lower < mid < upper <= 1");
        }
        Ok(t)
    }

    /// Full (0-100 %) duration of a linear ramp whose lower-to-upper transition is `slew`.
    pub fn full_ramp(&self, slew: f64) -> f64 {
        slew / (self.upper - self.lower)
    }

    /// The narrowest pulse (width at `mid`) whose edges of transition `slew` still complete
    /// their lower-to-upper transition: a narrower pulse does not have the stated transition.
    pub fn narrowest_pulse(&self, slew: f64) -> f64 {
        let r = self.full_ramp(slew);
        r * (self.upper - self.mid) + r * (self.mid - self.lower)
    }
}

/// One edge of a pin: its `mid` crossing time, direction and transition time (s).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Edge {
    pub at: f64,
    pub rising: bool,
    pub slew: f64,
}

fn ps(t: f64) -> String {
    format!("{}p", num((t * 1e16).round() / 1e4))
}

/// A PWL at `first` (true = `vdd`) from time 0, or, with `power_up`, from 0 V at time 0
/// reaching `first` at `power_up` with the supply; then the edges in time order (each must
/// leave the level the previous one reached). Two edges closer than their ramps (a narrow
/// pulse) meet where their ramps cross, below the rail.
pub fn pwl(th: &Thresholds, vdd: f64, power_up: Option<f64>, first: bool, edges: &[Edge]) -> Result<String> {
    let level = |b: bool| if b { vdd } else { 0.0 };
    let mut pts: Vec<(f64, f64)> = match power_up {
        Some(t) => vec![(0.0, 0.0), (t, level(first))],
        None => vec![(0.0, level(first))],
    };
    let mut at = first;
    for (k, e) in edges.iter().enumerate() {
        if e.rising == at {
            bail!("edge {k} at {} s goes to the level the pin already has", e.at);
        }
        let r = th.full_ramp(e.slew);
        let (start, end) = (e.at - th.mid * r, e.at + (1.0 - th.mid) * r);
        let (last_t, last_v) = *pts.last().unwrap();
        if start < last_t - 1e-18 {
            // the previous edge has not finished: its ramp (last two points) meets this one
            let (pt, pv) = pts[pts.len() - 2];
            if k == 0 || last_t <= pt {
                bail!("edge {k} at {} s starts before the pin settles at {} s", e.at, last_t);
            }
            let s_prev = (last_v - pv) / (last_t - pt);
            let s_this = (level(e.rising) - level(at)) / r;
            // pv + s_prev (t - pt) = level(at) + s_this (t - start)
            let t = (level(at) - s_this * start - pv + s_prev * pt) / (s_prev - s_this);
            if !(t > pt && t < end) {
                bail!("edges {} and {k} (at {} s) do not form a pulse", k - 1, e.at);
            }
            let v = pv + s_prev * (t - pt);
            pts.pop();
            pts.push((t, v));
        } else {
            pts.push((start, level(at)));
        }
        pts.push((end, level(e.rising)));
        at = e.rising;
    }
    if pts.windows(2).any(|w| w[1].0 <= w[0].0) {
        bail!("PWL times are not increasing: {pts:?}");
    }
    Ok(format!("PWL({})", pts.iter().map(|(t, v)| format!("{} {}", ps(*t), num((v * 1e6).round() / 1e6))).collect::<Vec<_>>().join(" ")))
}

#[cfg(test)]
mod tests {
    use super::*;

    const TH: Thresholds = Thresholds { lower: 0.1, upper: 0.9, mid: 0.5 };

    #[test]
    fn ramps_follow_the_slew_definition() {
        assert!((TH.full_ramp(80e-12) - 100e-12).abs() < 1e-24);
        assert!((TH.narrowest_pulse(80e-12) - 80e-12).abs() < 1e-24);
        let e = [Edge { at: 200e-12, rising: true, slew: 8e-12 }];
        assert_eq!(pwl(&TH, 0.7, Some(50e-12), false, &e).unwrap(), "PWL(0p 0 50p 0 195p 0 205p 0.7)");
        // from a settled start: at the level from time 0
        let fall = [Edge { at: 200e-12, rising: false, slew: 8e-12 }];
        assert_eq!(pwl(&TH, 0.7, None, true, &fall).unwrap(), "PWL(0p 0.7 195p 0.7 205p 0)");
    }

    #[test]
    fn a_narrow_pulse_is_clipped_where_its_ramps_cross() {
        // ramps of 100 ps; pulse 50 ps wide at mid: peak at 0.35 + 0.7 * 25/100
        let e = [Edge { at: 200e-12, rising: true, slew: 80e-12 }, Edge { at: 250e-12, rising: false, slew: 80e-12 }];
        assert_eq!(pwl(&TH, 0.7, Some(50e-12), false, &e).unwrap(), "PWL(0p 0 50p 0 150p 0 225p 0.525 300p 0)");
        assert!(pwl(&TH, 0.7, Some(50e-12), true, &e).is_err());
    }
}
