//! One delay measurement in ngspice (`decks/timing_delay.sp`): a [`Scenario`] at one input
//! transition, with one instance of the cell per output load, all driven by the same sources.
//! Delay is from the related pin's input-threshold crossing (exact: the source is an ideal
//! linear ramp) to the output's output-threshold crossing; transition is the time between the
//! output's slew thresholds over the derate. Both in the library's time unit.

use std::fmt;
use std::path::Path;
use std::sync::Arc;

use anyhow::{bail, Context, Result};

use super::stimulus::{DriverWaveform, Scenario, Thresholds};
use crate::cell::catalogue::CellInfo;
use crate::kit::{Corner, Kit};
use crate::netlist::{extracted_to_ngspice, ngspice_name, to_ngspice_subckt, Netlist};
use crate::spice::{deck::num, Cache, Deck, FailKind, Failure, Ladder, Limits, WrTable};

/// Which netlist of the kit the cell is simulated from.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord, serde::Serialize, serde::Deserialize)]
pub enum NetlistKind {
    /// The schematic CDL: devices only, no wiring or diffusion parasitics.
    Schematic,
    /// The Calibre xACT extracted `.sp`: devices with the parasitic RC network.
    Extracted,
}

impl NetlistKind {
    pub const ALL: [NetlistKind; 2] = [NetlistKind::Schematic, NetlistKind::Extracted];

    pub fn name(self) -> &'static str {
        match self {
            NetlistKind::Schematic => "cdl",
            NetlistKind::Extracted => "extracted",
        }
    }
}

impl fmt::Display for NetlistKind {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(self.name())
    }
}

impl std::str::FromStr for NetlistKind {
    type Err = anyhow::Error;
    fn from_str(s: &str) -> Result<NetlistKind> {
        match s.to_ascii_lowercase().as_str() {
            "cdl" | "schematic" => Ok(NetlistKind::Schematic),
            "extracted" | "pex" | "sp" => Ok(NetlistKind::Extracted),
            _ => bail!("unknown netlist kind '{s}': expected cdl or extracted"),
        }
    }
}

/// The supply and the inputs reach their first levels after this time, s.
const POWER_UP: f64 = 50e-12;
/// Time per step of the set-up sequence, s: the loaded outputs reach their logic levels
/// (DFFHQNx1's QN rise transition at the largest load measured 413 ps at TT).
const STEP: f64 = 1000e-12;
/// Time from the set-up sequence's last step to the measured edge, s, tried in turn: the
/// outputs must then lie within [`START_RAIL`] of their rails. A single 1000 ps step left GCLK
/// of ICGx1 and Q of DHLx1 a few % of the supply short of the rail at 46 fF (their rise takes
/// about 700 ps at TT), which made the following fall delay 5.8-7.6 % long.
const HOLDS: [f64; 3] = [3000e-12, 9000e-12, 27000e-12];
/// An output at the measured edge's start must lie within this share of the supply of its
/// rail (a residual swing of 0.5 % moves a delay by about as much).
const START_RAIL: f64 = 0.005;
/// 0-100 % time of the set-up edges, s.
const EDGE: f64 = 10e-12;
/// Time after the measured ramp's end until the run stops, s.
const SETTLE: f64 = 2000e-12;
/// The waveforms are written from this long before the measured edge, s.
const LEAD: f64 = 20e-12;
/// Integration method and maximum time step (s), tried in turn: a run that stops with
/// "timestep too small", or at its count of time points, is retried with the next.
/// Gear stopped so at 10 ps on the kit's driver waveform (DFFHQNx1, input transition 320) where
/// trapezoidal ran through; both agreed with a 1 ps gear run within 0.3 ps in delay
/// (trapezoidal integration rings on source branch currents, not measured here). Trapezoidal
/// integration can crawl on an extracted netlist (SDFHx2 ran into 600 s of CPU at TT 25 C where
/// its decks otherwise take about 25 s): its crawl ends at [`LIMITS`]' count of time points, and
/// gear is tried.
const ATTEMPTS: [(&str, f64); 4] = [("trap", 10e-12), ("gear", 10e-12), ("gear", 5.5e-12), ("gear", 2e-12)];
/// The kinds of failure after which the next of [`ATTEMPTS`] is tried.
pub const ATTEMPTS_MOVE_ON: &[FailKind] = &[FailKind::TimestepTooSmall, FailKind::CountLimit];
/// The count limits of a delay deck (reports/robustness.md).
pub const LIMITS: Limits = Limits::points(DELAY_POINTS);
/// Time points of a delay deck. Chosen on the delay decks of DFFHQNx1, DHLx1 and ICGx1 R at SS
/// 150 C (both committed timing samples) and of `make test`: the largest successful run took
/// 2 637 points; this is 7.6 times that. A trapezoidal run that crawls stops here and gear is
/// tried (reports/robustness.md).
const DELAY_POINTS: u64 = 20_000;
/// Around the input's threshold crossing the breakpoint schedule restarts every
/// `DENSE_EVERY` for `DENSE_SPAN`, where the outputs at small loads switch: a 10 ps step there
/// made the 18 ps output transition of DFFHQNx1 at the smallest load 2.5 ps (13 %) long.
const DENSE_EVERY: f64 = 10e-12;
const DENSE_SPAN: f64 = 200e-12;
/// Breakpoint schedule: from every input corner the steps start at `FIRST_STEP` and grow by
/// `GROWTH` up to `SETUP_CAP` (set-up) or `MEASURE_CAP` (from the measured edge on). The OSDI
/// model stops with "timestep too small" when ngspice lets the step grow fast after an edge
/// (seen here with a 50 ps maximum step and no schedule); the cap in the measured window keeps
/// the sampled waveforms fine enough for linear interpolation of the crossings.
const FIRST_STEP: f64 = 1e-12;
const GROWTH: f64 = 1.2;
const SETUP_CAP: f64 = 50e-12;
const MEASURE_CAP: f64 = 50e-12;
/// An output must start and end within this share of the supply of its rails.
const RAIL: f64 = 0.05;

/// Delay and output transition at one load, library time units.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Point {
    pub delay: f64,
    pub transition: f64,
}

/// The cell as ngspice text and its subckt's port order.
pub struct CellNetlist {
    pub kind: NetlistKind,
    pub text: String,
    pub ports: Vec<String>,
}

impl CellNetlist {
    pub fn of(kit: &Kit, cell: &CellInfo, kind: NetlistKind) -> Result<CellNetlist> {
        match kind {
            NetlistKind::Schematic => {
                let sub = cell.subckt();
                Ok(CellNetlist { kind, text: to_ngspice_subckt(&sub), ports: sub.ports })
            }
            NetlistKind::Extracted => {
                let n: Arc<Netlist> = crate::cell::pin_cap::extracted_netlist(kit, cell.flavour)?;
                let sub = n.require(&cell.name).with_context(|| format!("cell {} in the kit's extracted netlist", cell.name))?;
                Ok(CellNetlist { kind, text: extracted_to_ngspice(&n, &cell.name)?, ports: sub.ports.clone() })
            }
        }
    }
}

/// Everything fixed for one cell at one corner.
pub struct DelayJob<'a> {
    pub cell: &'a CellInfo,
    pub netlist: &'a CellNetlist,
    pub card: &'a Path,
    pub osdi: &'a Path,
    pub corner: Corner,
    pub vdd: f64,
    pub temp: f64,
    pub thresholds: &'a Thresholds,
}

fn ps(t: f64) -> String {
    format!("{}p", num((t * 1e15).round() / 1e3))
}

/// The measured edge of the related pin: (time from the edge's start in s, completed fraction
/// of the swing) corners, and the time of its input-threshold crossing from the edge's start.
/// With the kit's driver waveform for the pin and direction, its shape; otherwise a linear ramp
/// whose transition between the slew thresholds is `slew` (times the derate).
pub fn edge_shape(th: &Thresholds, rising: bool, slew: f64, driver: Option<&DriverWaveform>) -> (Vec<(f64, f64)>, f64) {
    let threshold = if rising { th.input_rise } else { 1.0 - th.input_fall };
    let corners: Vec<(f64, f64)> = match driver {
        Some(w) => w.times_at(slew).iter().map(|t| t * th.time_unit).zip(w.fractions.iter().copied()).collect(),
        None => vec![(0.0, 0.0), (th.ramp(slew, rising), 1.0)],
    };
    let cross = corners
        .windows(2)
        .find(|w| w[1].1 >= threshold)
        .map(|w| w[0].0 + (threshold - w[0].1) / (w[1].1 - w[0].1) * (w[1].0 - w[0].0))
        .unwrap_or(f64::NAN);
    (corners, cross)
}

/// Start of the measured edge, s, after the last set-up step and `hold`.
fn edge_time(s: &Scenario, hold: f64) -> f64 {
    POWER_UP + (s.sequence.len() - 1) as f64 * STEP + hold
}

/// Breakpoint times: a geometric schedule from every corner of the input waveforms.
fn breakpoints(corners: &[f64], t_edge: f64, tstop: f64) -> Vec<f64> {
    // times as the deck writes them (femtoseconds), so that equal corners merge
    let mut c: Vec<f64> = corners.iter().chain([&tstop]).map(|t| (t * 1e15).round() / 1e15).collect();
    c.sort_by(f64::total_cmp);
    c.dedup();
    let mut out = Vec::new();
    for w in c.windows(2) {
        let cap = if w[0] >= t_edge { MEASURE_CAP } else { SETUP_CAP };
        let (mut t, mut dt) = (w[0], FIRST_STEP);
        // no breakpoint closer than half a first step to the next corner (two breakpoints a
        // femtosecond apart stopped a run with "timestep too small")
        while t < w[1] - 0.5 * FIRST_STEP {
            out.push(t);
            t += dt;
            dt = (dt * GROWTH).min(cap);
        }
    }
    out.push(tstop);
    out
}

/// The deck of one scenario at one input transition `slew` with output `loads` (library units).
pub fn delay_deck(job: &DelayJob, s: &Scenario, slew: f64, loads: &[f64], driver: Option<&DriverWaveform>, hold: f64, (method, tmax): (&str, f64)) -> Result<Deck> {
    let cell = job.cell;
    let th = job.thresholds;
    let level = |h: bool| num(if h { job.vdd } else { 0.0 });
    let t_edge = edge_time(s, hold);
    let (shape, _) = edge_shape(th, s.related_rises(), slew, driver);
    let ramp = shape.last().map_or(0.0, |c| c.0);
    let mut sources = Vec::new();
    // the schedule restarts at the start and end of every edge (not at the driver waveform's
    // inner corners: a schedule restarted there stopped DFFHQNx1 with "timestep too small")
    let mut corners = vec![0.0, POWER_UP, t_edge, t_edge + ramp];
    let (_, cross) = edge_shape(th, s.related_rises(), slew, driver);
    let dense = (DENSE_SPAN / DENSE_EVERY).round() as usize;
    corners.extend((0..=dense).map(|k| t_edge + cross - DENSE_EVERY + k as f64 * DENSE_EVERY).filter(|&t| t > t_edge));
    for (i, pin) in s.inputs.iter().enumerate() {
        let mut pwl = vec!["0 0".to_string(), format!("{} {}", ps(POWER_UP), level(s.sequence[0][i]))];
        for (k, w) in s.sequence.windows(2).enumerate() {
            if w[0][i] != w[1][i] {
                let t = POWER_UP + (k + 1) as f64 * STEP;
                pwl.push(format!("{} {} {} {}", ps(t), level(w[0][i]), ps(t + EDGE), level(w[1][i])));
                corners.extend([t, t + EDGE]);
            }
        }
        let last = s.sequence.last().context("empty set-up sequence")?[i];
        if last != s.after[i] {
            for &(dt, f) in &shape {
                let v = if s.after[i] { f } else { 1.0 - f };
                pwl.push(format!("{} {}", ps(t_edge + dt), num(v * job.vdd)));
            }
        }
        sources.push(format!("V_{0} in_{0} 0 PWL({1})", ngspice_name(pin), pwl.join(" ")));
    }
    let mut instances = Vec::new();
    let mut caps = Vec::new();
    let mut vectors = vec![format!("v(in_{})", ngspice_name(&s.inputs[s.related]))];
    for (k, &load) in loads.iter().enumerate() {
        let mut nodes = Vec::new();
        for port in &job.netlist.ports {
            let node = if port.eq_ignore_ascii_case("VSS") {
                "0".to_string()
            } else if port.eq_ignore_ascii_case("VDD") {
                "vdd".to_string()
            } else if let Some(p) = s.inputs.iter().find(|p| p.eq_ignore_ascii_case(port)) {
                format!("in_{}", ngspice_name(p))
            } else if let Some(o) = cell.pins.iter().find(|o| o.direction == "output" && o.name.eq_ignore_ascii_case(port)) {
                format!("o{k}_{}", ngspice_name(&o.name))
            } else {
                bail!("cell {}: port {port} of the {} netlist is neither a supply nor a Liberty pin", cell.name, job.netlist.kind);
            };
            nodes.push(node);
        }
        instances.push(format!("X_L{k} {} {}", nodes.join(" "), ngspice_name(&cell.name)));
        let out = format!("o{k}_{}", ngspice_name(&s.output));
        caps.push(format!("C_L{k} {out} 0 {:e}", load * th.cap_unit));
        vectors.push(format!("v({out})"));
    }
    let tstop = t_edge + ramp + SETTLE;
    let bp: Vec<String> = breakpoints(&corners, t_edge, tstop).iter().map(|t| format!("{} 0", ps(*t))).collect();
    let title = format!(
        "{} {} {} C Vdd={} V, {}, input transition {} (library units, {})",
        cell.name,
        job.corner,
        num(job.temp),
        num(job.vdd),
        s.describe(),
        num(slew),
        driver.map_or("linear ramp".to_string(), |w| format!("driver waveform {}", w.name))
    );
    let deck = Deck::new(
        "timing_delay.sp",
        &[
            ("title", title.clone()),
            ("loads", loads.iter().map(|l| format!("{:e}", l * th.cap_unit)).collect::<Vec<_>>().join(" ")),
            ("netlist", job.netlist.kind.to_string()),
            ("t_powerup", ps(POWER_UP)),
            ("step", ps(STEP)),
            ("hold", ps(hold)),
            ("edge", ps(EDGE)),
            ("t_edge", ps(t_edge)),
            ("ramp", ps(ramp)),
            ("tstop", ps(tstop)),
            ("tstart", ps(t_edge - LEAD)),
            ("model_card", job.card.display().to_string()),
            ("temp", num(job.temp)),
            ("subckts", job.netlist.text.clone()),
            ("vdd", num(job.vdd)),
            ("sources", sources.join("\n")),
            ("breakpoints", format!("VBRK brk 0 PWL({})", bp.join(" "))),
            ("instances", instances.join("\n")),
            ("load_caps", caps.join("\n")),
            ("tstep", ps(1e-12)),
            ("tmax", ps(tmax)),
            ("method", method.to_string()),
            ("vectors", vectors.join(" ")),
        ],
        LIMITS,
    )?;
    Ok(deck
        .label(format!("{title}, {} netlist, {method} tmax {}", job.netlist.kind, ps(tmax)))
        .model(job.card, job.osdi)
        .output("timing_delay.txt")
        .window("timing_delay.txt", crate::spice::deck::seconds_of_ps(&ps(t_edge - LEAD))))
}


/// First time at or after `after` where `v` crosses `level` in the given direction,
/// interpolated linearly between samples.
pub fn crossing(t: &[f64], v: &[f64], level: f64, rising: bool, after: f64) -> Option<f64> {
    (1..t.len()).find_map(|i| {
        if t[i] < after {
            return None;
        }
        let (a, b) = (v[i - 1], v[i]);
        let hit = if rising { a < level && b >= level } else { a > level && b <= level };
        hit.then(|| t[i - 1] + (level - a) / (b - a) * (t[i] - t[i - 1]))
    })
}

/// Delay and transition at every load of one scenario and input transition: holds tried in
/// turn while an output has not settled at the measured edge; within a hold, the integration
/// [`ATTEMPTS`] while a run stops with "timestep too small" or at its count of time points.
pub fn measure(cache: &Cache, job: &DelayJob, s: &Scenario, slew: f64, loads: &[f64], driver: Option<&DriverWaveform>) -> Result<Vec<Point>> {
    let what = format!(
        "delay of {} ({}) at {}, {} C, {} netlist, input transition {}",
        job.cell.name,
        s.describe(),
        job.corner,
        num(job.temp),
        job.netlist.kind,
        num(slew)
    );
    let holds = Ladder::new(what.clone(), &[FailKind::Rejected]);
    let attempts = Ladder::new(what, ATTEMPTS_MOVE_ON);
    let got = holds.climb(HOLDS, |h| format!("hold {}", ps(*h)), |&hold| {
        attempts
            .climb(ATTEMPTS, |(m, t)| format!("{m}, tmax {}", ps(*t)), |&attempt| {
                let deck = delay_deck(job, s, slew, loads, driver, hold, attempt)?;
                let out = cache.run(&deck)?;
                let tab = WrTable::parse(out.file("timing_delay.txt")?).with_context(|| deck.describe())?;
                match points(job, s, slew, loads, driver, hold, &tab).with_context(|| deck.describe())? {
                    Ok(p) => Ok(Ok(p)),
                    Err(unsettled) => Ok(Err(format!("{}: {unsettled}", deck.describe()))),
                }
            })
            .map_err(Failure::from)?
            // an unsettled output is the next hold's (not the next attempt's) business
            .map_err(Failure::rejected)
    });
    Ok(got?)
}

/// An output that had not settled at the measured edge's start (see [`START_RAIL`]).
#[derive(Debug)]
pub struct Unsettled {
    output: String,
    load: f64,
    volts: f64,
    rail: f64,
    hold: f64,
}

impl fmt::Display for Unsettled {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(
            f,
            "output {} at load {} (library units) was at {} V, not within {} % of {} V, {} after the last set-up step",
            self.output,
            num(self.load),
            num(self.volts),
            num(START_RAIL * 100.0),
            num(self.rail),
            ps(self.hold)
        )
    }
}

fn points(job: &DelayJob, s: &Scenario, slew: f64, loads: &[f64], driver: Option<&DriverWaveform>, hold: f64, tab: &WrTable) -> Result<Result<Vec<Point>, Unsettled>> {
    let th = job.thresholds;
    let vdd = job.vdd;
    let t: Vec<f64> = tab.rows.iter().map(|r| r[0]).collect();
    let t_edge = edge_time(s, hold);
    let (shape, cross) = edge_shape(th, s.related_rises(), slew, driver);
    let t_stop = t_edge + shape.last().map_or(0.0, |c| c.0) + SETTLE;
    if t.len() < 10 || t.last().is_none_or(|&l| l < t_stop * 0.999) {
        bail!("the transient ended at {:?} s, expected {t_stop} s", t.last());
    }
    let t_in = t_edge + cross;
    let rises = s.output_rises;
    let (out_th, (lo, hi)) = (if rises { th.output_rise } else { th.output_fall }, th.slew_band(rises));
    let mut res = Vec::new();
    for (k, &load) in loads.iter().enumerate() {
        let name = format!("v(o{k}_{})", ngspice_name(&s.output));
        let c = tab.col(&name)?;
        let v: Vec<f64> = tab.rows.iter().map(|r| r[c]).collect();
        let (from, to) = if rises { (0.0, vdd) } else { (vdd, 0.0) };
        // the output at the measured edge's start (the written waveform starts LEAD earlier)
        let start = value_at(&t, &v, t_edge);
        let end = *v.last().unwrap_or(&f64::NAN);
        if (start - from).abs() > RAIL * vdd || (end - to).abs() > RAIL * vdd {
            bail!(
                "load {} (library units): output {} went from {start} V to {end} V, expected {from} V to {to} V",
                num(load),
                s.output
            );
        }
        if (start - from).abs() > START_RAIL * vdd {
            return Ok(Err(Unsettled { output: s.output.clone(), load, volts: start, rail: from, hold }));
        }
        let at = |level: f64| {
            crossing(&t, &v, level * vdd, rises, t_edge - LEAD)
                .with_context(|| format!("load {}: output {} never crosses {} V", num(load), s.output, level * vdd))
        };
        let t_out = at(out_th)?;
        let (t_first, t_second) = if rises { (at(lo)?, at(hi)?) } else { (at(hi)?, at(lo)?) };
        res.push(Point { delay: (t_out - t_in) / th.time_unit, transition: th.transition(t_second - t_first) });
    }
    Ok(Ok(res))
}

/// `v` at time `at`, interpolated linearly between samples (the first sample before the run).
fn value_at(t: &[f64], v: &[f64], at: f64) -> f64 {
    match t.iter().position(|&x| x >= at) {
        Some(0) => v[0],
        None => v.last().copied().unwrap_or(f64::NAN),
        Some(i) => v[i - 1] + (at - t[i - 1]) / (t[i] - t[i - 1]) * (v[i] - v[i - 1]),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn crossings_interpolate_in_the_asked_direction() {
        let t = [0.0, 1.0, 2.0, 3.0, 4.0];
        let v = [0.0, 1.0, 0.0, 1.0, 0.0];
        assert_eq!(crossing(&t, &v, 0.25, true, 0.0), Some(0.25));
        assert_eq!(crossing(&t, &v, 0.25, false, 0.0), Some(1.75));
        assert_eq!(crossing(&t, &v, 0.5, true, 1.5), Some(2.5));
        assert_eq!(crossing(&t, &v, 2.0, true, 0.0), None);
        assert_eq!("extracted".parse::<NetlistKind>().unwrap(), NetlistKind::Extracted);
        assert!("spf".parse::<NetlistKind>().is_err());
    }

    #[test]
    fn edge_shapes_cross_the_input_threshold() {
        let th = Thresholds {
            slew_lower_rise: 0.1,
            slew_upper_rise: 0.9,
            slew_lower_fall: 0.2,
            slew_upper_fall: 0.8,
            slew_derate: 1.0,
            input_rise: 0.5,
            input_fall: 0.4,
            output_rise: 0.5,
            output_fall: 0.5,
            time_unit: 1e-12,
            cap_unit: 1e-15,
        };
        let (c, x) = edge_shape(&th, true, 8.0, None);
        assert_eq!(c, vec![(0.0, 0.0), (10e-12, 1.0)]);
        assert!((x - 5e-12).abs() < 1e-24);
        // falling to 40 % of the supply is 60 % of the swing; 20-80 % in 6 ps: a 10 ps ramp
        let (c, x) = edge_shape(&th, false, 6.0, None);
        assert!((c[1].0 - 10e-12).abs() < 1e-24 && (x - 6e-12).abs() < 1e-24);
        let w = DriverWaveform { name: "w".into(), slews: vec![1.0, 2.0], fractions: vec![0.0, 0.5, 1.0], times: vec![vec![0.0, 1.0, 4.0], vec![0.0, 2.0, 8.0]] };
        let (c, x) = edge_shape(&th, true, 2.0, Some(&w));
        assert_eq!(c, vec![(0.0, 0.0), (2e-12, 0.5), (8e-12, 1.0)]);
        assert!((x - 2e-12).abs() < 1e-24);
    }

    #[test]
    fn breakpoints_restart_at_every_corner_and_stay_fine_after_the_edge() {
        let bp = breakpoints(&[0.0, 100e-12], 100e-12, 200e-12);
        assert_eq!(bp[0], 0.0);
        assert!(bp.iter().any(|&t| (t - 100e-12).abs() < 1e-18));
        let after: Vec<f64> = bp.iter().copied().filter(|&t| t >= 100e-12).collect();
        assert!(after.windows(2).all(|w| w[1] - w[0] <= MEASURE_CAP + 1e-18));
        assert!(bp.windows(2).all(|w| w[1] > w[0]) && *bp.last().unwrap() == 200e-12);
    }
}
