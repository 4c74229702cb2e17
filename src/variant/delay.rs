//! Clock-to-output delay in ngspice (decks/variant_delay.sp): the rising clock edge that makes
//! the output rise and the one that makes it fall, at a fixed input slew and output load, for
//! an original cell and its variants (active mode). A clock gate (ICGx1) is measured enabled:
//! its enable ENA takes the data input's waveform (high before the measured clock pulse, low
//! before the next), and the delays are CLK rise to GCLK rise and CLK fall to GCLK fall of the
//! enabled pulse; the next, disabled pulse must leave GCLK low.
//!
//! The decks run on the schematic (CDL) netlists the variants are derived from: they carry no
//! wiring or diffusion capacitance, so absolute delays are fast (25-45 % at small loads, see
//! ../shared/notes/ngspice-asap7.md); the comparison variant against original is on the
//! same footing.

use anyhow::{bail, Context, Result};
use serde::Serialize;

use crate::cell::catalogue::CellInfo;
use crate::cell::leakage::LeakageJob;
use crate::netlist::to_ngspice_subckt;
use crate::spice::deck::num;
use crate::spice::{Cache, Deck, Limits, WrTable};

/// Input ramp (0-100 %) and output load of every measurement.
pub const SLEW: f64 = 20e-12;
pub const LOAD: f64 = 2e-15;
/// Clock rising edges: the first sets a known state (D = 0); D rises before the second and
/// falls before the third. Clock high for half of a 600 ps period.
const CLK_RISE: [f64; 3] = [100e-12, 700e-12, 1300e-12];
const HALF_PERIOD: f64 = 300e-12;
const D_RISE: f64 = 500e-12;
const D_FALL: f64 = 1100e-12;
const TSTOP: f64 = 1600e-12;
const TMAX: f64 = 0.5e-12;

/// Clock-to-output delays of one cell, s (50 % to 50 %).
#[derive(Clone, Debug, Serialize, serde::Deserialize)]
pub struct ClockToOutput {
    pub cell: String,
    pub output: String,
    pub rise: f64,
    pub fall: f64,
}

fn ps(t: f64) -> String {
    format!("{}p", (t * 1e15).round() / 1e3)
}

/// The supply ramps up from 0 V over this time (the initial operating point of the powered
/// DHLx1 split footer R at FF −40 C failed; a power-up runs, as in the leakage set-up).
const POWER_UP: f64 = 50e-12;

/// A PWL source from `from` toggling at each time in `edges` with ramp [`SLEW`].
fn pwl(edges: &[f64], from: f64, to: f64) -> String {
    let mut pts = vec![format!("0 {}", num(from))];
    let (mut a, mut b) = (from, to);
    for &t in edges {
        pts.push(format!("{} {}", ps(t), num(a)));
        pts.push(format!("{} {}", ps(t + SLEW), num(b)));
        std::mem::swap(&mut a, &mut b);
    }
    format!("PWL({})", pts.join(" "))
}

/// What the measured edges are: a flop or latch captures D on the rising clock; a clock gate
/// passes the clock while enabled.
#[derive(Clone, Copy, Debug, PartialEq)]
enum Measure {
    Capture,
    ClockGate,
}

/// The cell's clock, data (or enable) and output pins: CLK, D and its single output, or for a
/// clock gate CLK, ENA and GCLK.
fn pins(cell: &CellInfo) -> Result<(String, String, String, Measure)> {
    let find = |name: &str| cell.pins.iter().find(|p| p.name == name).map(|p| p.name.clone());
    let outputs: Vec<&str> = cell.pins.iter().filter(|p| p.direction == "output").map(|p| p.name.as_str()).collect();
    match (find("CLK"), find("D"), find("ENA"), outputs.as_slice()) {
        (Some(c), Some(d), None, [o]) => Ok((c, d, o.to_string(), Measure::Capture)),
        (Some(c), None, Some(e), ["GCLK"]) => Ok((c, e, "GCLK".into(), Measure::ClockGate)),
        _ => bail!("cell {}: delay deck needs pins CLK, D and one output, or CLK, ENA and GCLK (has {:?})", cell.name, cell.pins),
    }
}

pub fn delay_deck(job: &LeakageJob) -> Result<Deck> {
    let cell = job.cell;
    let (clk, d, out, _) = pins(cell)?;
    let vdd_pin = cell.kit_cell.pg_pin_of("primary_power")?;
    let vss_pin = cell.kit_cell.pg_pin_of("primary_ground")?;
    let clk_edges: Vec<f64> = CLK_RISE.iter().flat_map(|&t| [t, t + HALF_PERIOD]).collect();
    let ports: Vec<String> = cell
        .cdl_ports
        .iter()
        .map(|p| match p {
            p if p.eq_ignore_ascii_case(&vdd_pin) => "vdd".to_string(),
            p if p.eq_ignore_ascii_case(&vss_pin) => "0".to_string(),
            p if *p == clk => "clk".to_string(),
            p if *p == d => "d".to_string(),
            p if *p == out => "out".to_string(),
            other => format!("tie_{}", other.to_ascii_lowercase()),
        })
        .collect();
    let ties: String = ports.iter().filter(|p| p.starts_with("tie_")).map(|p| format!("V{p} {p} 0 0\n")).collect();
    let sources = format!(
        "VCLK clk 0 {}\nVD d 0 {}\n{ties}",
        pwl(&clk_edges, 0.0, job.vdd),
        pwl(&[D_RISE, D_FALL], 0.0, job.vdd)
    );
    let card = job.kit.model_card(job.corner)?;
    let vars = vec![
        ("title", job.describe()),
        ("slew", ps(SLEW)),
        ("load", num(LOAD)),
        ("clk_edges", clk_edges.iter().map(|t| ps(*t)).collect::<Vec<_>>().join(" ")),
        ("d_edges", format!("{} {}", ps(D_RISE), ps(D_FALL))),
        ("tmax", ps(TMAX)),
        ("model_card", card.display().to_string()),
        ("cell_subckt", to_ngspice_subckt(&cell.subckt())),
        ("vdd", format!("PWL(0 0 {} {})", ps(POWER_UP), num(job.vdd))),
        ("sources", sources),
        ("ports", ports.join(" ")),
        ("cell", cell.name.clone()),
        ("temp", num(job.temp)),
        ("tstop", ps(TSTOP)),
    ];
    Ok(Deck::new("variant_delay.sp", &vars, LIMITS)?.label(job.describe()).model(&card, &job.kit.osdi()?).output("delay.txt"))
}

/// First time after `after` at which column `c` crosses `level` (linear interpolation), and
/// whether it was rising.
fn crossing(t: &WrTable, c: usize, level: f64, after: f64) -> Option<(f64, bool)> {
    t.rows.windows(2).filter(|w| w[0][0] >= after).find_map(|w| {
        let (a, b) = (w[0][c] - level, w[1][c] - level);
        (a * b < 0.0 || (b == 0.0 && a != 0.0)).then(|| (w[0][0] + (w[1][0] - w[0][0]) * a / (a - b), b > a))
    })
}

/// Clock-to-output delays from the written waveforms: for each measured clock edge, the first
/// output crossing after the clock's own crossing; for a clock gate, see the module text.
fn delays(t: &WrTable, vdd: f64, measure: Measure) -> Result<(f64, f64)> {
    let (clk, out) = (t.col("v(clk)")?, t.col("v(out)")?);
    if measure == Measure::ClockGate {
        let edge = |at: f64, rising: bool| -> Result<f64> {
            let (tc, r) = crossing(t, clk, vdd / 2.0, at).context("clock did not cross 50 %")?;
            if r != rising {
                bail!("clock crossed 50 % the wrong way after {at:e} s");
            }
            let (to, up) = crossing(t, out, vdd / 2.0, tc).filter(|(to, _)| *to < at + HALF_PERIOD).context("GCLK did not follow the enabled clock")?;
            if up != rising {
                bail!("GCLK switched the wrong way after the clock edge at {at:e} s");
            }
            Ok(to - tc)
        };
        let (enabled, disabled) = (CLK_RISE[1], CLK_RISE[2]);
        let (rise, fall) = (edge(enabled, true)?, edge(enabled + HALF_PERIOD, false)?);
        if let Some((to, _)) = crossing(t, out, vdd / 2.0, disabled).filter(|(to, _)| *to < disabled + 2.0 * HALF_PERIOD) {
            bail!("GCLK crossed 50 % at {to:e} s in the disabled clock pulse");
        }
        return Ok((rise, fall));
    }
    let (mut rise, mut fall) = (None, None);
    for &edge in &CLK_RISE[1..] {
        let (tc, _) = crossing(t, clk, vdd / 2.0, edge).context("clock did not cross 50 %")?;
        let (to, rising) = crossing(t, out, vdd / 2.0, tc).filter(|(to, _)| *to < edge + HALF_PERIOD).context("output did not switch within the clock pulse")?;
        *(if rising { &mut rise } else { &mut fall }) = Some(to - tc);
    }
    Ok((rise.context("no rising output")?, fall.context("no falling output")?))
}

/// The count limits of a variant's delay deck (reports/robustness.md).
const LIMITS: Limits = Limits::points(VARIANT_DELAY_POINTS);
/// Time points of a variant's delay deck. Chosen on the variants of DFFHQNx1, DHLx1 and ICGx1 R
/// at SS 150 C (`make variants` at that corner, and tests/variants_sample.rs): the largest
/// successful run took 3 253 points; this is 6 times that (reports/robustness.md).
const VARIANT_DELAY_POINTS: u64 = 20_000;

/// Clock-to-output rise and fall delays of the job's cell.
pub fn clock_to_output(cache: &Cache, job: &LeakageJob) -> Result<ClockToOutput> {
    let deck = delay_deck(job)?;
    let out = cache.run(&deck)?;
    let t = WrTable::parse(out.file("delay.txt")?).with_context(|| deck.describe())?;
    let (_, _, output, measure) = pins(job.cell)?;
    let (rise, fall) = delays(&t, job.vdd, measure).with_context(|| deck.describe())?;
    Ok(ClockToOutput { cell: job.cell.name.clone(), output, rise, fall })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn crossings_are_interpolated() {
        let t = WrTable {
            names: vec!["time".into(), "v(clk)".into(), "v(out)".into()],
            rows: vec![vec![0.0, 0.0, 1.0], vec![1.0, 1.0, 1.0], vec![2.0, 1.0, 0.0], vec![3.0, 0.0, 0.0]],
        };
        assert_eq!(crossing(&t, 1, 0.5, 0.0), Some((0.5, true)));
        assert_eq!(crossing(&t, 2, 0.5, 0.5), Some((1.5, false)));
        assert_eq!(crossing(&t, 1, 0.5, 1.0), Some((2.5, false)));
        assert_eq!(crossing(&t, 1, 2.0, 0.0), None);
    }

    /// A clock gate enabled for the pulse at 700 ps (crossing 50 % 5 ps into its ramp; GCLK
    /// follows it 10 ps late) and disabled for the one at 1300 ps; a GCLK that also follows the
    /// disabled pulse is refused.
    #[test]
    fn a_clock_gate_passes_the_enabled_pulse_only() {
        let clk = |t: f64| if (705e-12..1005e-12).contains(&t) || (1305e-12..1605e-12).contains(&t) { 1.0 } else { 0.0 };
        let table = |leaky: bool| WrTable {
            names: vec!["time".into(), "v(clk)".into(), "v(out)".into()],
            rows: (0..1700)
                .map(|k| {
                    let t = k as f64 * 1e-12;
                    let g = if t < 1200e-12 || leaky { clk(t - 10e-12) } else { 0.0 };
                    vec![t, clk(t), g]
                })
                .collect(),
        };
        let (rise, fall) = delays(&table(false), 1.0, Measure::ClockGate).unwrap();
        assert!((rise - 10e-12).abs() < 1.5e-12 && (fall - 10e-12).abs() < 1.5e-12, "{rise:e} {fall:e}");
        assert!(delays(&table(true), 1.0, Measure::ClockGate).is_err());
    }

    #[test]
    fn pwl_toggles_with_the_slew() {
        assert_eq!(pwl(&[1e-10, 4e-10], 0.0, 0.7), "PWL(0 0 100p 0 120p 0.7 400p 0.7 420p 0)");
    }
}
