//! `decks/validate_timing.sp`: one arc, one output direction, every off-grid point in one deck.

use anyhow::{bail, Context, Result};

use super::stimulus::{Point, Stimulus};
use super::Conventions;
use crate::cell::catalogue::CellInfo;
use crate::netlist::{extracted_to_ngspice, ngspice_name, Netlist};
use crate::spice::deck::num;
use crate::spice::{Deck, Limits};
use crate::timing::stimulus::DriverWaveform;
use crate::validate::Setup;

/// The count limits of the validator's timing deck (reports/robustness.md).
const LIMITS: Limits = Limits::points(VALIDATE_TIMING_POINTS);
/// Time points. Chosen on the validator's timing decks of `make test`: the largest successful
/// run took 5 790 points; the longest waits the deck allows ([`SETTLE_MAX`] before and after
/// the edge at the 0.8 ps step) need about 50 000; this is 34 and 4 times those
/// (reports/robustness.md).
const VALIDATE_TIMING_POINTS: u64 = 200_000;
const OUTPUT: &str = "validate_timing.txt";
/// Power-up, time per change of the set-up sequence and its edges, s.
const RAMP: f64 = 100e-12;
const STEP: f64 = 400e-12;
const EDGE: f64 = 20e-12;
/// Least time for the output to settle before and after the measured edge, s; the deck waits
/// longer where the library claims slower output transitions (see [`settle_time`]).
const SETTLE: f64 = 1.5e-9;
/// Longest wait, s (a library claiming absurd transitions must not make the run endless).
const SETTLE_MAX: f64 = 20e-9;
/// Maximum time step tried in turn, s ("timestep too small" vanishes with another step).
pub const TMAX: [f64; 2] = [1e-12, 0.8e-12];
const OPTIONS: &str = "abstol=1e-10";

fn ps(t: f64) -> String {
    format!("{}p", num((t * 1e18).round() / 1e6))
}

/// Start of set-up step `j` (j = 0: the power-up's end).
fn step_time(j: usize) -> f64 {
    RAMP + j as f64 * STEP
}

/// How long the output needs to settle: four times the slowest output transition (s) the
/// library claims at the deck's points, within [`SETTLE`, `SETTLE_MAX`]. At large loads the
/// set-up sequence's last output change (a transparent latch's Q) takes longer than a step.
pub fn settle_time(claimed_transition: f64) -> f64 {
    (4.0 * claimed_transition).clamp(SETTLE, SETTLE_MAX)
}

/// The measured edge's start: the set-up sequence's last change plus the settling time.
pub fn edge_time(stim: &Stimulus, settle: f64) -> f64 {
    step_time(stim.sequence.len() - 1) + settle.max(STEP)
}

/// Time of the full swing of a linear ramp for an input transition `slew` (library units).
pub fn full_swing(conv: &Conventions, slew: f64, rising: bool) -> f64 {
    let (lo, hi) = conv.slew_thresholds(rising);
    slew * conv.time / conv.derate / (hi - lo)
}

/// An input edge from `t0` for input transition `slew` (library units): the driver waveform's
/// times at its fractions of the swing (rows interpolated at `slew`), or a linear ramp whose
/// time between the slew thresholds is `slew` / derate. (time after t0 s, fraction of the
/// final level's swing) points, and the edge's duration.
pub fn edge_shape(conv: &Conventions, shape: Option<&DriverWaveform>, slew: f64, rising: bool) -> (Vec<(f64, f64)>, f64) {
    match shape {
        Some(w) => {
            let pts: Vec<(f64, f64)> = w.times_at(slew).into_iter().zip(w.fractions.iter().copied()).map(|(t, f)| (t * conv.time, f)).collect();
            let end = pts.last().map_or(0.0, |p| p.0);
            (pts, end)
        }
        None => {
            let swing = full_swing(conv, slew, rising);
            (vec![(0.0, 0.0), (swing, 1.0)], swing)
        }
    }
}

/// PWL points (`t v`) of an edge from `t0` between 0 and `vdd`.
pub fn edge_pwl(points: &[(f64, f64)], t0: f64, rising: bool, vdd: f64) -> Vec<String> {
    points.iter().map(|(t, f)| format!("{} {}", ps(t0 + t), num(vdd * if rising { *f } else { 1.0 - f }))).collect()
}

/// PWL points of input `i` through the set-up sequence.
fn sequence_pwl(stim: &Stimulus, i: usize, vdd: f64) -> Vec<String> {
    let lvl = |b: bool| num(if b { vdd } else { 0.0 });
    let seq = &stim.sequence;
    let mut pts = vec!["0 0".to_string(), format!("{} {}", ps(RAMP), lvl(seq[0][i]))];
    for j in 1..seq.len() {
        if seq[j][i] != seq[j - 1][i] {
            pts.push(format!("{} {}", ps(step_time(j)), lvl(seq[j - 1][i])));
            pts.push(format!("{} {}", ps(step_time(j) + EDGE), lvl(seq[j][i])));
        }
    }
    pts
}

/// Measured quantities of one instance, s and V.
#[derive(Clone, Debug, Default)]
pub struct Measured {
    pub t_in: Option<f64>,
    pub t_out: Option<f64>,
    /// Crossings of the lower and upper slew thresholds in the claimed direction.
    pub t_lower: Option<f64>,
    pub t_upper: Option<f64>,
    pub v_before: Option<f64>,
    pub v_end: Option<f64>,
}

const NAMES: [&str; 6] = ["tin", "tout", "tlo", "thi", "vb", "ve"];

/// The deck of one arc direction: instance k at `points[k]`. `inputs` are the cell's inputs in
/// the stimulus' order; `pin` the measured output; `claimed_rise` the direction the library's
/// table claims.
#[allow(clippy::too_many_arguments)]
pub fn deck(setup: &Setup, conv: &Conventions, netlist: &Netlist, cell: &CellInfo, inputs: &[String], pin: &str, stim: &Stimulus, claimed_rise: bool, points: &[Point], shape: Option<&DriverWaveform>, settle: f64, vdd: f64, tmax: f64, label: &str) -> Result<Deck> {
    let sub = netlist.require(&cell.name).with_context(|| format!("cell {} in the extracted netlist", cell.name))?;
    let power = cell.kit_cell.pg_pin_of("primary_power")?;
    let ground = cell.kit_cell.pg_pin_of("primary_ground")?;
    let t0 = edge_time(stim, settle);
    let rel = stim.related;
    let mut sources = Vec::new();
    for (i, name) in inputs.iter().enumerate().filter(|(i, _)| *i != rel) {
        sources.push(format!("VS_{name} s_{} 0 PWL({})", name.to_ascii_lowercase(), sequence_pwl(stim, i, vdd).join(" ")));
    }
    let (mut instances, mut loads, mut measures, mut echoes) = (Vec::new(), Vec::new(), Vec::new(), Vec::new());
    let in_th = conv.input_threshold(stim.related_rises) * vdd;
    let out_th = conv.output_threshold(claimed_rise) * vdd;
    let (lo, hi) = conv.slew_thresholds(claimed_rise);
    let in_dir = if stim.related_rises { "rise" } else { "fall" };
    let mut tstop: f64 = 0.0;
    for (k, p) in points.iter().enumerate() {
        let (edge, swing) = edge_shape(conv, shape, p.slew, stim.related_rises);
        tstop = tstop.max(t0 + swing + settle);
        let mut pwl = sequence_pwl(stim, rel, vdd);
        pwl.extend(edge_pwl(&edge, t0, stim.related_rises, vdd));
        sources.push(format!("VR_{k} r_{k} 0 PWL({})", pwl.join(" ")));
        let mut nodes = Vec::new();
        for port in &sub.ports {
            let is = |n: &str| port.eq_ignore_ascii_case(n);
            let node = if is(&ground) {
                "0".to_string()
            } else if is(&power) {
                "vdd".to_string()
            } else if is(&inputs[rel]) {
                format!("r_{k}")
            } else if let Some(n) = inputs.iter().find(|n| is(n)) {
                format!("s_{}", n.to_ascii_lowercase())
            } else if is(pin) {
                format!("o_{k}")
            } else if cell.pins.iter().any(|o| o.direction == "output" && is(&o.name)) {
                format!("x_{k}_{}", ngspice_name(port).to_ascii_lowercase())
            } else {
                bail!("cell {}: extracted port {port} is neither a pg pin nor a pin of the library cell", cell.name);
            };
            nodes.push(node);
        }
        instances.push(format!("X_{k} {} {}", nodes.join(" "), ngspice_name(&sub.name)));
        loads.push(format!("CL_{k} o_{k} 0 {}", num(p.load * conv.cap)));
        let td = ps(t0 - EDGE);
        measures.push(format!("meas tran tin_{k} when v(r_{k})={} {in_dir}=1 td={td}", num(in_th)));
        // the output's first crossings after the edge, whichever way it moves (a library that
        // claims the wrong direction must give values, not failed measures)
        measures.push(format!("meas tran tout_{k} when v(o_{k})={} cross=1 td={td}", num(out_th)));
        measures.push(format!("meas tran tlo_{k} when v(o_{k})={} cross=1 td={td}", num(lo * vdd)));
        measures.push(format!("meas tran thi_{k} when v(o_{k})={} cross=1 td={td}", num(hi * vdd)));
        measures.push(format!("meas tran vb_{k} find v(o_{k}) at={td}"));
        measures.push(format!("meas tran ve_{k} find v(o_{k}) at={}", ps(t0 + swing + 0.95 * settle)));
        for v in NAMES {
            let redirect = if echoes.is_empty() { ">" } else { ">>" };
            echoes.push(format!("echo \"{v}_{k} $&{v}_{k}\" {redirect} {OUTPUT}"));
        }
    }
    let title = format!("{} {label}, {} {} C Vdd={} V", cell.name, setup.corner, num(setup.temp), num(vdd));
    let vars = vec![
        ("title", title.clone()),
        ("t_ramp", ps(RAMP)),
        ("step", ps(STEP)),
        ("edge", ps(EDGE)),
        ("t_edge", ps(t0)),
        (
            "edge_shape",
            match shape {
                Some(w) => format!("the driver waveform {} (normalized_driver_waveform, its rows interpolated at the point's input transition)", w.name),
                None => "a linear ramp whose time between the library's slew thresholds is the point's\n* input transition divided by slew_derate_from_library".to_string(),
            },
        ),
        ("model_card", setup.kit.model_card(setup.corner)?.display().to_string()),
        ("options", OPTIONS.to_string()),
        ("temp", num(setup.temp)),
        ("subckts", extracted_to_ngspice(netlist, &cell.name)?),
        ("vdd", num(vdd)),
        ("sources", sources.join("\n")),
        ("instances", instances.join("\n")),
        ("loads", loads.join("\n")),
        ("tstep", ps(1e-12)),
        ("tstop", ps(tstop)),
        ("tmax", ps(tmax)),
        ("measures", measures.join("\n")),
        ("echoes", echoes.join("\n")),
    ];
    Ok(Deck::new("validate_timing.sp", &vars, LIMITS)?
        .label(format!("{title}, tmax {}", ps(tmax)))
        .model(&setup.kit.model_card(setup.corner)?, &setup.kit.osdi()?)
        .output(OUTPUT))
}

/// The measured quantities of `n` instances from the deck's output; a failed measure (the
/// output never crossed) is `None`.
pub fn parse(text: &str, n: usize) -> Result<Vec<Measured>> {
    let mut out = vec![Measured::default(); n];
    for line in text.lines().filter(|l| !l.trim().is_empty()) {
        let (name, v) = line.trim().split_once(' ').with_context(|| format!("line '{line}'"))?;
        let (what, k) = name.rsplit_once('_').with_context(|| format!("measure name '{name}'"))?;
        let k: usize = k.parse().with_context(|| format!("measure name '{name}'"))?;
        let m = out.get_mut(k).with_context(|| format!("measure {name}: no instance {k}"))?;
        let v = v.trim().parse::<f64>().ok();
        match what {
            "tin" => m.t_in = v,
            "tout" => m.t_out = v,
            "tlo" => m.t_lower = v,
            "thi" => m.t_upper = v,
            "vb" => m.v_before = v,
            "ve" => m.v_end = v,
            other => bail!("unknown measure {other}"),
        }
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn failed_measures_are_none() {
        let m = parse("tin_0 1e-10\ntout_0 $&tout_0\nvb_1 0.7\n", 2).unwrap();
        assert_eq!(m[0].t_in, Some(1e-10));
        assert_eq!(m[0].t_out, None);
        assert_eq!(m[1].v_before, Some(0.7));
        assert!(parse("tin_5 1\n", 2).is_err());
    }
}
