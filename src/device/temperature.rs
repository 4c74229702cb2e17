//! Models at temperatures the fit never saw.
//!
//! Each parameter of the per-temperature fits is fitted again against temperature with a law
//! that follows its physics, by least squares over the fitted temperatures only:
//! - `ln Ioff = a + b/T + c·ln T` (thermally activated, T in kelvin);
//! - `S`, `η`, `kγ` and the drain-term model's DIBL knee: quadratic in T.
//!
//! The tabulated components are interpolated between the two nearest fitted temperatures:
//! junction current log-linearly in 1/T (linearly where a value is not positive), gate current
//! linearly in T.

use anyhow::{bail, Result};
use nalgebra::{DMatrix, DVector};

use super::fit::DeviceFit;
use super::model::{thermal_voltage, ComponentModel, Components, DrainTermModel, LectureModel, SubthresholdParams, Surface};

fn kelvin(t: f64) -> f64 {
    t + 273.15
}

/// Least-squares fit of `y` against basis functions of temperature, evaluated at `temp`.
fn law(temps: &[f64], y: &[f64], basis: &dyn Fn(f64) -> Vec<f64>, temp: f64) -> Result<f64> {
    let k = basis(temps[0]).len();
    if temps.len() < k {
        bail!("{} fitted temperatures cannot carry a {k}-term temperature law", temps.len());
    }
    let x = DMatrix::from_fn(temps.len(), k, |r, c| basis(temps[r])[c]);
    let coef = x
        .svd(true, true)
        .solve(&DVector::from_row_slice(y), 1e-14)
        .map_err(|e| anyhow::anyhow!("temperature law: {e}"))?;
    Ok(basis(temp).iter().zip(coef.iter()).map(|(b, c)| b * c).sum())
}

fn activated(t: f64) -> Vec<f64> {
    let tk = kelvin(t);
    vec![1.0, 1.0 / tk, tk.ln()]
}

fn quadratic(t: f64) -> Vec<f64> {
    vec![1.0, t, t * t]
}

fn params_at(fits: &[(f64, SubthresholdParams)], temp: f64) -> Result<SubthresholdParams> {
    let temps: Vec<f64> = fits.iter().map(|f| f.0).collect();
    let col = |g: fn(&SubthresholdParams) -> f64| fits.iter().map(|f| g(&f.1)).collect::<Vec<_>>();
    let ln_ioff = law(&temps, &col(|p| p.ioff.ln()), &activated, temp)?;
    Ok(SubthresholdParams {
        ioff: ln_ioff.exp(),
        eta: law(&temps, &col(|p| p.eta), &quadratic, temp)?,
        kgamma: law(&temps, &col(|p| p.kgamma), &quadratic, temp)?,
        s: law(&temps, &col(|p| p.s), &quadratic, temp)?,
        vdd: fits[0].1.vdd,
    })
}

/// The two fitted temperatures that bracket `temp` (or the nearest two at the ends), and the
/// interpolation weight of the upper one in the given coordinate.
fn bracket(fits: &[DeviceFit], temp: f64, coord: fn(f64) -> f64) -> (usize, usize, f64) {
    let n = fits.len();
    let hi = fits.iter().position(|f| f.temp >= temp).unwrap_or(n - 1).max(1);
    let lo = hi - 1;
    let w = (coord(temp) - coord(fits[lo].temp)) / (coord(fits[hi].temp) - coord(fits[lo].temp));
    (lo, hi, w)
}

fn components_at(fits: &[DeviceFit], temp: f64) -> Components {
    let (lo, hi, w) = bracket(fits, temp, |t| 1.0 / kelvin(t));
    let (a, b) = (&fits[lo].components, &fits[hi].components);
    let junction = a
        .junction
        .values
        .iter()
        .zip(&b.junction.values)
        .map(|(&x, &y)| if x > 0.0 && y > 0.0 { (x.ln() + w * (y.ln() - x.ln())).exp() } else { x + w * (y - x) })
        .collect();
    let (lo, hi, w) = bracket(fits, temp, |t| t);
    let (ga, gb) = (&fits[lo].components.gate, &fits[hi].components.gate);
    let gate = ga.values.iter().zip(&gb.values).map(|(&x, &y)| x + w * (y - x)).collect();
    Components {
        junction: Surface { values: junction, ..a.junction.clone() },
        gate: Surface { values: gate, ..ga.clone() },
    }
}

/// Per-temperature fits of one device, queried at any temperature.
pub struct TemperatureModel {
    fits: Vec<DeviceFit>,
}

impl TemperatureModel {
    /// Needs at least three fitted temperatures, all with the same grids.
    pub fn new(mut fits: Vec<DeviceFit>) -> Result<TemperatureModel> {
        if fits.len() < 3 {
            bail!("a temperature model needs at least three fitted temperatures, got {}", fits.len());
        }
        fits.sort_by(|a, b| a.temp.total_cmp(&b.temp));
        Ok(TemperatureModel { fits })
    }

    pub fn temps(&self) -> Vec<f64> {
        self.fits.iter().map(|f| f.temp).collect()
    }

    pub fn lecture(&self, temp: f64) -> Result<LectureModel> {
        let p: Vec<_> = self.fits.iter().map(|f| (f.temp, f.lecture.params)).collect();
        Ok(LectureModel(params_at(&p, temp)?))
    }

    pub fn drain_term(&self, temp: f64) -> Result<DrainTermModel> {
        let p: Vec<_> = self.fits.iter().map(|f| (f.temp, f.drain_term.params)).collect();
        let temps: Vec<f64> = self.fits.iter().map(|f| f.temp).collect();
        let knees: Vec<f64> = self.fits.iter().map(|f| f.drain_term.knee).collect();
        let knee = law(&temps, &knees, &quadratic, temp)?.max(0.0);
        Ok(DrainTermModel { p: params_at(&p, temp)?, vt: thermal_voltage(temp), knee })
    }

    /// Drain-term channel plus junction and gate components, for `scale` characterised devices.
    pub fn with_components(&self, temp: f64, scale: f64) -> Result<ComponentModel> {
        Ok(ComponentModel { channel: self.drain_term(temp)?, parts: components_at(&self.fits, temp), scale })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn activated_law_reproduces_an_arrhenius_current() {
        let temps = [-40.0, 25.0, 100.0, 150.0];
        let truth = |t: f64| 3.0 - 4000.0 / kelvin(t) + 1.5 * kelvin(t).ln();
        let y: Vec<f64> = temps.iter().map(|&t| truth(t)).collect();
        let got = law(&temps, &y, &activated, 125.0).unwrap();
        assert!((got - truth(125.0)).abs() < 1e-9);
    }

    #[test]
    fn too_few_temperatures_is_an_error() {
        assert!(law(&[25.0, 100.0], &[1.0, 2.0], &quadratic, 50.0).is_err());
    }
}
