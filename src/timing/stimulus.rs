//! What drives a delay measurement: the kit's slew and delay thresholds (read from its library
//! header by code) and, per arc and output edge, an input sequence that sets the cell up so that
//! one edge of the related pin makes the output switch the wanted way.
//!
//! The sequence is found from the cell's own behaviour ([`Behaviour`]): every assignment of the
//! other inputs after the edge is tried (those nearest their rest levels first); the pre-edge
//! state must exist among the cell's reachable states with the output at the opposite level,
//! the edge must flip it (checked by [`Behaviour::simulate`]), and the arc's `when` must hold.

use anyhow::{bail, Context, Result};

use super::TimingArc;
use crate::cell::catalogue::CellInfo;
use crate::cell::pin_cap::rest_high;
use crate::cell::states::{Behaviour, CellState};
use crate::liberty::{Expr, Group};

/// The kit's measurement definitions: thresholds as fractions of the supply, the slew derate,
/// and the library units in seconds and farads.
#[derive(Clone, Debug, PartialEq)]
pub struct Thresholds {
    pub slew_lower_rise: f64,
    pub slew_upper_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_fall: f64,
    pub slew_derate: f64,
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    /// `time_unit` in seconds.
    pub time_unit: f64,
    /// `capacitive_load_unit` in farads.
    pub cap_unit: f64,
}

/// `"1ps"` -> 1e-12.
pub fn seconds_per_unit(text: &str) -> Result<f64> {
    let t = text.trim().trim_matches('"');
    let split = t.find(|c: char| c.is_ascii_alphabetic()).with_context(|| format!("time_unit '{text}' has no unit"))?;
    let (num, unit) = t.split_at(split);
    let n: f64 = if num.trim().is_empty() { 1.0 } else { num.trim().parse().with_context(|| format!("time_unit '{text}'"))? };
    let scale = match unit.to_ascii_lowercase().as_str() {
        "s" => 1.0,
        "ms" => 1e-3,
        "us" => 1e-6,
        "ns" => 1e-9,
        "ps" => 1e-12,
        "fs" => 1e-15,
        other => bail!("time_unit '{text}': unknown unit '{other}'"),
    };
    Ok(n * scale)
}

impl Thresholds {
    /// Reads the thresholds and units from a library group (the kit's header).
    pub fn from_library(lib: &Group) -> Result<Thresholds> {
        let name = lib.names.join(",");
        let num = |a: &str| -> Result<f64> {
            lib.simple(a)
                .and_then(|(v, _)| v.number())
                .with_context(|| format!("library {name} has no numeric {a}"))
        };
        let pct = |a: &str| num(a).map(|v| v / 100.0);
        let time_unit = seconds_per_unit(&lib.simple("time_unit").with_context(|| format!("library {name} has no time_unit"))?.0.text)?;
        let (cap, _) = lib.complex("capacitive_load_unit").next().with_context(|| format!("library {name} has no capacitive_load_unit"))?;
        let [value, unit] = cap else { bail!("library {name}: capacitive_load_unit needs two values") };
        let unit = crate::liberty::CapacitiveLoadUnit {
            value: value.number().context("capacitive_load_unit value")?,
            unit: unit.text.clone(),
        };
        let t = Thresholds {
            slew_lower_rise: pct("slew_lower_threshold_pct_rise")?,
            slew_upper_rise: pct("slew_upper_threshold_pct_rise")?,
            slew_lower_fall: pct("slew_lower_threshold_pct_fall")?,
            slew_upper_fall: pct("slew_upper_threshold_pct_fall")?,
            slew_derate: num("slew_derate_from_library")?,
            input_rise: pct("input_threshold_pct_rise")?,
            input_fall: pct("input_threshold_pct_fall")?,
            output_rise: pct("output_threshold_pct_rise")?,
            output_fall: pct("output_threshold_pct_fall")?,
            time_unit,
            cap_unit: crate::cell::pin_cap::farads_per_unit(&unit)?,
        };
        if t.slew_upper_rise <= t.slew_lower_rise || t.slew_upper_fall <= t.slew_lower_fall || t.slew_derate <= 0.0 {
            bail!("library {name}: slew thresholds or derate make no sense: {t:?}");
        }
        Ok(t)
    }

    /// (lower, upper) slew thresholds of an edge, fractions of the supply.
    pub fn slew_band(&self, rising: bool) -> (f64, f64) {
        if rising {
            (self.slew_lower_rise, self.slew_upper_rise)
        } else {
            (self.slew_lower_fall, self.slew_upper_fall)
        }
    }

    /// 0-100 % time (s) of a linear ramp whose library transition is `slew` (library units):
    /// the time between the slew thresholds is `slew * derate`.
    pub fn ramp(&self, slew: f64, rising: bool) -> f64 {
        let (lo, hi) = self.slew_band(rising);
        slew * self.time_unit * self.slew_derate / (hi - lo)
    }

    /// Library transition (library units) of a measured time between the slew thresholds (s).
    pub fn transition(&self, between: f64) -> f64 {
        between / self.slew_derate / self.time_unit
    }
}

/// A `normalized_driver_waveform` of the kit's library: per input transition (`index_1`,
/// library time units) the times (`values`, library time units) at which the input has completed
/// the fractions `index_2` of its swing. A pin names its waveforms with `driver_waveform_rise`
/// and `driver_waveform_fall`; it is the input shape the kit's tables were measured with.
#[derive(Clone, Debug, PartialEq)]
pub struct DriverWaveform {
    pub name: String,
    pub slews: Vec<f64>,
    pub fractions: Vec<f64>,
    pub times: Vec<Vec<f64>>,
}

impl DriverWaveform {
    /// The waveform called `name` in a library group.
    pub fn from_library(lib: &Group, name: &str) -> Result<DriverWaveform> {
        let g = lib
            .groups_of("normalized_driver_waveform")
            .find(|g| g.simple("driver_waveform_name").is_some_and(|(v, _)| v.text == name))
            .with_context(|| format!("library {} has no normalized_driver_waveform {name}", lib.names.join(",")))?;
        let t = super::Table::from_group(g, &format!("normalized_driver_waveform {name}"))?;
        let [slews, fractions] = t.indices.as_slice() else { bail!("normalized_driver_waveform {name}: expected two indices") };
        let w = DriverWaveform { name: name.into(), slews: slews.clone(), fractions: fractions.clone(), times: t.values.clone() };
        if w.fractions.first() != Some(&0.0) || w.fractions.last() != Some(&1.0) || w.fractions.windows(2).any(|p| p[1] <= p[0]) {
            bail!("normalized_driver_waveform {name}: index_2 must rise from 0 to 1");
        }
        Ok(w)
    }

    /// The times (library units) at [`Self::fractions`] for input transition `slew`: the row of
    /// that transition, interpolated linearly between rows (extrapolated beyond the ends).
    pub fn times_at(&self, slew: f64) -> Vec<f64> {
        let table = super::Table { template: self.name.clone(), indices: vec![self.slews.clone(), self.fractions.clone()], values: self.times.clone() };
        self.fractions.iter().map(|&f| table.at(&[slew, f])).collect()
    }
}

/// The driver waveforms (rise, fall) a kit cell's pin names, if it names them.
pub fn pin_drivers(lib: &Group, kit_cell: &Group, pin: &str) -> Result<Option<(DriverWaveform, DriverWaveform)>> {
    let Some(p) = kit_cell.groups_of("pin").find(|g| g.names.first().is_some_and(|n| n == pin)) else {
        bail!("cell {}: no pin {pin}", kit_cell.names.join(","));
    };
    match (p.simple("driver_waveform_rise"), p.simple("driver_waveform_fall")) {
        (Some((r, _)), Some((f, _))) => Ok(Some((DriverWaveform::from_library(lib, &r.text)?, DriverWaveform::from_library(lib, &f.text)?))),
        (None, None) => Ok(None),
        _ => bail!("cell {} pin {pin}: only one of driver_waveform_rise/fall", kit_cell.names.join(",")),
    }
}

/// One measurement set-up: inputs step by step (in [`Behaviour::inputs`] order), the last step
/// being the pre-edge state; `after` is the same with the related pin moved (the measured edge).
#[derive(Clone, Debug, PartialEq)]
pub struct Scenario {
    pub inputs: Vec<String>,
    pub sequence: Vec<Vec<bool>>,
    pub after: Vec<bool>,
    pub related: usize,
    pub output: String,
    pub output_rises: bool,
}

impl Scenario {
    pub fn related_rises(&self) -> bool {
        self.after[self.related]
    }

    /// `CLK rise, D=1 -> QN fall`.
    pub fn describe(&self) -> String {
        let others: Vec<String> = self
            .inputs
            .iter()
            .zip(&self.after)
            .enumerate()
            .filter(|(i, _)| *i != self.related)
            .map(|(_, (p, v))| format!("{p}={}", u8::from(*v)))
            .collect();
        let dir = |r: bool| if r { "rise" } else { "fall" };
        format!(
            "{} {}, {} -> {} {}",
            self.inputs[self.related],
            dir(self.related_rises()),
            others.join(" "),
            self.output,
            dir(self.output_rises)
        )
    }
}

/// Directions of the related pin's edge that may make the output edge, by timing_sense and type.
fn related_directions(arc: &TimingArc, output_rises: bool) -> Vec<bool> {
    match (arc.timing_sense.as_deref(), arc.timing_type.as_str()) {
        (_, "rising_edge") => vec![true],
        (_, "falling_edge") => vec![false],
        (Some("positive_unate"), _) => vec![output_rises],
        (Some("negative_unate"), _) => vec![!output_rises],
        _ => vec![true, false],
    }
}

fn state_with<'a>(states: &'a [CellState], inputs: &[bool], pred: impl Fn(&CellState) -> bool) -> Vec<&'a CellState> {
    states.iter().filter(|s| s.inputs.iter().map(|p| p.1).eq(inputs.iter().copied()) && pred(s)).collect()
}

fn output_of(s: &CellState, pin: &str) -> Option<bool> {
    s.outputs.iter().find(|(p, _)| p == pin).map(|p| p.1)
}

/// The set-up for one output edge of `arc` on `cell`. Where `prefer` is given (the inputs after
/// the edge of the arc's other output edge), the other pins take those values if they can, so
/// that the two edges of an arc exercise the same path.
pub fn scenario(cell: &CellInfo, b: &Behaviour, states: &[CellState], arc: &TimingArc, output_rises: bool, prefer: Option<&[bool]>) -> Result<Scenario> {
    let n = b.inputs.len();
    let related = b
        .inputs
        .iter()
        .position(|p| *p == arc.related_pin)
        .with_context(|| format!("cell {}: related pin {} of arc {} is not an input", cell.name, arc.related_pin, arc.label()))?;
    let when = arc.when.as_deref().map(Expr::parse).transpose().with_context(|| format!("arc {}: when", arc.label()))?;
    let rest: Vec<bool> = b.inputs.iter().map(|p| rest_high(cell, p)).collect();
    let mut candidates: Vec<Vec<bool>> = (0..1u32 << n).map(|bits| (0..n).map(|i| bits >> i & 1 == 1).collect()).collect();
    let differs = |c: &[bool], from: &[bool]| (0..n).filter(|&i| i != related && c[i] != from[i]).count();
    candidates.sort_by_key(|c: &Vec<bool>| (prefer.map_or(0, |p| differs(c, p)), differs(c, &rest)));
    for dir in related_directions(arc, output_rises) {
        for after in candidates.iter().filter(|c| c[related] == dir) {
            let mut before = after.clone();
            before[related] = !dir;
            for pre in state_with(states, &before, |s| output_of(s, &arc.pin) == Some(!output_rises)) {
                if let Some(w) = &when {
                    let look = |name: &str| {
                        b.inputs.iter().position(|p| p == name).map(|i| after[i]).or_else(|| output_of(pre, name))
                    };
                    if w.eval(&look) != Some(true) {
                        continue;
                    }
                }
                let mut seq = pre.sequence.clone();
                seq.push(after.clone());
                let Some(stored) = b.simulate(&seq)? else { continue };
                let post = state_with(states, after, |s| s.stored == stored);
                if post.iter().any(|s| output_of(s, &arc.pin) == Some(output_rises)) {
                    return Ok(Scenario {
                        inputs: b.inputs.clone(),
                        sequence: pre.sequence.clone(),
                        after: after.clone(),
                        related,
                        output: arc.pin.clone(),
                        output_rises,
                    });
                }
            }
        }
    }
    bail!(
        "cell {}: no input sequence makes {} {} on arc {}",
        cell.name,
        arc.pin,
        if output_rises { "rise" } else { "fall" },
        arc.label()
    )
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::catalogue::catalogue;
    use crate::cell::library::KitLibrary;
    use crate::kit::{Corner, Flavour, Kit};

    #[test]
    fn units_and_ramps() {
        assert_eq!(seconds_per_unit("1ps").unwrap(), 1e-12);
        assert_eq!(seconds_per_unit("\"10ns\"").unwrap(), 1e-8);
        assert!(seconds_per_unit("1 parsec").is_err());
        let kit = Kit::from_env().unwrap();
        let lib = KitLibrary::read(&kit, Flavour::R, Corner::TT).unwrap();
        let t = Thresholds::from_library(&lib.tree).unwrap();
        assert_eq!((t.slew_lower_rise, t.slew_upper_rise, t.input_rise, t.output_fall), (0.1, 0.9, 0.5, 0.5));
        assert_eq!((t.time_unit, t.cap_unit), (1e-12, 1e-15));
        assert!((t.ramp(8.0, true) - 10e-12).abs() < 1e-24);
        assert!((t.transition(8e-12) - 8.0).abs() < 1e-12);
        let cell = lib.cell("DFFHQNx1_ASAP7_75t_R").unwrap();
        let (rise, fall) = pin_drivers(&lib.tree, cell, "CLK").unwrap().unwrap();
        assert_eq!((rise.slews.len(), fall.fractions.len()), (7, 17));
        // the waveform's transition between the slew thresholds is its index
        for (k, &slew) in rise.slews.iter().enumerate() {
            let at = |f: f64| rise.times[k][rise.fractions.iter().position(|&x| x == f).unwrap()];
            assert!((at(0.9) - at(0.1) - slew).abs() < 1e-6 * slew, "{slew}");
        }
        let mid = rise.times_at(7.5);
        assert!(mid.iter().zip(rise.times_at(5.0)).zip(rise.times_at(10.0)).all(|((m, a), b)| (m - 0.5 * (a + b)).abs() < 1e-9));
    }

    /// Every delay arc of the seven kit cells gets a set-up for each of its output edges, and
    /// the set-ups follow the cells' functions.
    #[test]
    fn every_delay_arc_of_the_seven_cells_has_a_set_up() {
        let kit = Kit::from_env().unwrap();
        let lib = KitLibrary::read(&kit, Flavour::R, Corner::TT).unwrap();
        let mut seen = Vec::new();
        for cell in catalogue(&kit, &[Flavour::R]).unwrap() {
            let b = Behaviour::of(&cell).unwrap();
            let states = b.states().unwrap();
            for arc in super::super::kit_arcs(lib.cell(&cell.name).unwrap()).unwrap() {
                if !super::super::characterise::is_delay_arc(&arc) {
                    continue;
                }
                let mut prefer = None;
                for (kind, rises) in [("cell_rise", true), ("cell_fall", false)] {
                    if arc.table(kind).is_some() {
                        let s = scenario(&cell, &b, &states, &arc, rises, prefer.as_deref()).unwrap();
                        seen.push(format!("{} {}", cell.base, s.describe()));
                        prefer = Some(s.after.clone());
                    }
                }
            }
        }
        for want in [
            "DFFHQNx1 CLK rise, D=1 -> QN fall",
            "DFFHQNx1 CLK rise, D=0 -> QN rise",
            "DFFLQNx1 CLK fall, D=1 -> QN fall",
            "DHLx1 D rise, CLK=1 -> Q rise",
            "ICGx1 CLK fall, ENA=1 SE=0 -> GCLK fall",
        ] {
            assert!(seen.iter().any(|s| s == want), "no '{want}' in {seen:#?}");
        }
        assert!(seen.iter().any(|s| s.starts_with("DFFASRHQNx1 RESETN fall") && s.ends_with("QN rise")), "{seen:#?}");
    }
}
