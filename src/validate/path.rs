//! Whole timed paths: `sta/path_design.v` timed by OpenSTA with a written library and the
//! design's SPEF (`sta/path.tcl`), against the same design simulated at transistor level
//! (`decks/validate_path.sp`): the cells' extracted netlists instanced as in the Verilog, the
//! SPEF's net capacitances on the nets, the same input transition and output load.
//!
//! Compared: the arrival times (from the rising clock edge at the clk port) at the pins in
//! [`PROBES`]: ff1/QN (clock to Q), ff2/D (flop, then the transparent latch: the whole data
//! path), ff2/CLK (the clock through the ICG) and ff2/QN (the capture clock path and the
//! second flop). In ngspice each is the time from the clk port's input-threshold crossing
//! to the pin's output-threshold crossing after the clock edge named in the probe.

use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};
use serde::Serialize;

use super::timing::deck::{edge_pwl, edge_shape};
use super::timing::{input_shape, Conventions};
use crate::timing::stimulus::DriverWaveform;
use super::Setup;
use super::sdc::Sdc;
use crate::kit::{corner_vdd, Pvt};
use crate::liberty::Library;
use crate::netlist::{extracted_to_ngspice, ngspice_name, Netlist};
use crate::spice::deck::num;
use crate::spice::{Cache, Deck, Limits};

/// The count limits of the whole-path replay (reports/robustness.md).
const LIMITS: Limits = Limits::points(VALIDATE_PATH_POINTS);
/// Time points. Chosen on the path replay of `make test` (tests/timing_validate.rs): it took
/// 4 336 points; this is 11.5 times that (reports/robustness.md).
const VALIDATE_PATH_POINTS: u64 = 50_000;
const OUTPUT: &str = "validate_path.txt";
/// Largest accepted |ngspice / OpenSTA − 1| of a whole-path arrival.
pub const PATH_TOL: f64 = crate::spec::PATH_WORST;
const RAMP: f64 = 100e-12;
/// First rising clk edge (start of its ramp) and the number of rising edges.
const FIRST_EDGE: f64 = 300e-12;
const EDGES: usize = 4;

/// One arrival to compare: `pin` (`inst/PIN`) crossing in direction `rise` after rising clk
/// edge `edge` (0-based). With d = 0, 1, 0, 1 captured at edges 0..3: ff1/QN falls after
/// edge 1 and rises after edge 2; through the transparent latch ff2/D does the same; ff2
/// captures ff2/D's value from the edge before, so ff2/QN rises after edge 2 and falls after
/// edge 3; gclk rises at every edge.
#[derive(Clone, Copy, Debug)]
pub struct Probe {
    pub pin: &'static str,
    pub rise: bool,
    pub edge: usize,
}

pub const PROBES: [Probe; 7] = [
    Probe { pin: "ff1/QN", rise: false, edge: 1 },
    Probe { pin: "ff1/QN", rise: true, edge: 2 },
    Probe { pin: "ff2/D", rise: false, edge: 1 },
    Probe { pin: "ff2/D", rise: true, edge: 2 },
    Probe { pin: "ff2/CLK", rise: true, edge: 2 },
    Probe { pin: "ff2/QN", rise: true, edge: 2 },
    Probe { pin: "ff2/QN", rise: false, edge: 3 },
];

/// An instance's (pin, net) pairs.
pub type Connections = Vec<(String, String)>;

/// A structural Verilog module: ports and instances with named connections.
#[derive(Clone, Debug, PartialEq)]
pub struct Design {
    pub module: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    /// (instance, cell, [(pin, net)]).
    pub instances: Vec<(String, String, Connections)>,
}

impl Design {
    /// Reads the subset of Verilog `sta/path_design.v` uses: one module, `input`/`output`/`wire`
    /// declarations, instances `CELL name (.PIN(net), ...);`, `//` comments.
    pub fn parse(text: &str) -> Result<Design> {
        let body: String = text.lines().map(|l| l.split("//").next().unwrap_or("")).collect::<Vec<_>>().join(" ");
        let mut d = Design { module: String::new(), inputs: Vec::new(), outputs: Vec::new(), instances: Vec::new() };
        for stmt in body.split(';').map(str::trim).filter(|s| !s.is_empty()) {
            let (head, rest) = stmt.split_once(char::is_whitespace).unwrap_or((stmt, ""));
            let names = || rest.split(',').map(|s| s.trim().to_string()).filter(|s| !s.is_empty()).collect::<Vec<_>>();
            match head {
                "module" => d.module = rest.split(['(', ' ']).next().unwrap_or("").to_string(),
                "input" => d.inputs.extend(names()),
                "output" => d.outputs.extend(names()),
                "wire" | "endmodule" => {}
                cell => {
                    let (inst, conns) = rest.split_once('(').with_context(|| format!("statement '{stmt}' is not an instance"))?;
                    let mut pins = Vec::new();
                    for c in conns.trim().trim_end_matches(')').split(',') {
                        let c = c.trim().strip_prefix('.').with_context(|| format!("instance {}: connection '{c}' is not .PIN(net)", inst.trim()))?;
                        let (pin, net) = c.split_once('(').with_context(|| format!("connection '{c}'"))?;
                        pins.push((pin.trim().to_string(), net.trim().trim_end_matches(')').trim().to_string()));
                    }
                    d.instances.push((inst.trim().to_string(), cell.to_string(), pins));
                }
            }
        }
        if d.module.is_empty() {
            bail!("no module in the Verilog text");
        }
        d.module = d.module.trim_end_matches("endmodule").trim().to_string();
        Ok(d)
    }

    /// The net on `inst/PIN`.
    pub fn net_of(&self, pin: &str) -> Result<&str> {
        let (inst, p) = pin.split_once('/').with_context(|| format!("pin '{pin}' is not inst/PIN"))?;
        let (_, _, conns) = self.instances.iter().find(|(i, _, _)| i == inst).with_context(|| format!("no instance {inst}"))?;
        conns.iter().find(|(q, _)| q == p).map(|(_, n)| n.as_str()).with_context(|| format!("instance {inst} has no connection on {p}"))
    }
}

/// Total capacitance of every `*D_NET` of a SPEF, F.
pub fn spef_net_caps(text: &str) -> Result<Vec<(String, f64)>> {
    let mut unit = None;
    let mut out = Vec::new();
    for line in text.lines().map(str::trim) {
        let t: Vec<&str> = line.split_whitespace().collect();
        match t.as_slice() {
            ["*C_UNIT", n, u] => {
                let scale = match u.to_ascii_uppercase().as_str() {
                    "FF" => 1e-15,
                    "PF" => 1e-12,
                    other => bail!("SPEF *C_UNIT {other} is not supported"),
                };
                unit = Some(n.parse::<f64>().context("*C_UNIT")? * scale);
            }
            ["*D_NET", net, c] => {
                let u = unit.context("*D_NET before *C_UNIT")?;
                out.push((net.to_string(), c.parse::<f64>().with_context(|| format!("*D_NET {net}: '{c}'"))? * u));
            }
            _ => {}
        }
    }
    Ok(out)
}

/// The files of the committed design at a corner: its Verilog, the SPEF the spec pairs with
/// the corner, and the OpenSTA script.
pub fn design_files(pvt: Pvt) -> (PathBuf, PathBuf, PathBuf) {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    (root.join("sta/path_design.v"), root.join(crate::spec::spef(pvt)), root.join("sta/path.tcl"))
}

/// The design's committed constraints (the spec's SDC).
pub fn design_sdc() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(crate::spec::PATH_DESIGN_SDC)
}

impl PathConditions {
    /// The conditions an SDC sets, in SI units with the library's units. The replay drives the
    /// data inputs at the clock edge and propagates the clock through the cells, so it refuses
    /// an SDC with an input delay or an ideal clock.
    pub fn of_sdc(sdc: &Sdc, conv: &Conventions) -> Result<PathConditions> {
        if sdc.input_delay != 0.0 {
            bail!("the path replay drives the data inputs at the clock edge: set_input_delay {} is not modelled", sdc.input_delay);
        }
        if !sdc.propagated_clock {
            bail!("the path replay propagates the clock through the cells: the SDC must set_propagated_clock");
        }
        Ok(PathConditions { slew: sdc.input_transition * conv.time, load: sdc.load * conv.cap, period: sdc.period * conv.time })
    }
}

/// Stimulus and loads of a path run, in SI units.
#[derive(Clone, Copy, Debug, Serialize)]
pub struct PathConditions {
    /// Input transition (between the slew thresholds, derated as the library says), s.
    pub slew: f64,
    /// Load on the output port q, F.
    pub load: f64,
    pub period: f64,
}

fn ps(t: f64) -> String {
    format!("{}p", num((t * 1e18).round() / 1e6))
}

/// Start of rising clk edge `k`.
fn edge_start(k: usize, period: f64) -> f64 {
    FIRST_EDGE + k as f64 * period
}

/// The ngspice deck of the design.
/// The pg pins of every cell come from the library `lib`.
#[allow(clippy::too_many_arguments)]
/// `shape`: the driver waveforms (rise, fall) of clk and d's edges, or linear ramps.
pub fn path_deck(setup: &Setup, lib: &Library, conv: &Conventions, netlist: &Netlist, design: &Design, caps: &[(String, f64)], c: &PathConditions, shape: Option<&(DriverWaveform, DriverWaveform)>, vdd: f64) -> Result<Deck> {
    let mut subckts = String::new();
    let mut done: Vec<&str> = Vec::new();
    let mut instances = Vec::new();
    for (inst, cell, conns) in &design.instances {
        if !done.contains(&cell.as_str()) {
            subckts.push_str(&extracted_to_ngspice(netlist, cell)?);
            done.push(cell);
        }
        let sub = netlist.require(cell)?;
        let lib_cell = lib.cell(cell).with_context(|| format!("instance {inst}: no cell {cell} in the library"))?;
        let (power, ground) = (lib_cell.pg_pin_of("primary_power")?, lib_cell.pg_pin_of("primary_ground")?);
        let mut nodes = Vec::new();
        for port in &sub.ports {
            let is = |n: &str| port.eq_ignore_ascii_case(n);
            nodes.push(if is(&power) {
                "vdd".to_string()
            } else if is(&ground) {
                "0".to_string()
            } else if let Some((_, net)) = conns.iter().find(|(p, _)| is(p)) {
                net.to_ascii_lowercase()
            } else {
                format!("open_{inst}_{}", ngspice_name(port).to_ascii_lowercase())
            });
        }
        instances.push(format!("X_{inst} {} {}", nodes.join(" "), ngspice_name(&sub.name)));
    }
    let mut cap_lines: Vec<String> = caps.iter().map(|(n, f)| format!("CW_{n} {n} 0 {}", num(*f))).collect();
    for o in &design.outputs {
        cap_lines.push(format!("CL_{o} {o} 0 {}", num(c.load)));
    }
    // input edges: the library's driver waveform at the input transition, or linear ramps
    let slew = c.slew / conv.time;
    let (rise, _) = edge_shape(conv, shape.map(|s| &s.0), slew, true);
    let (fall, _) = edge_shape(conv, shape.map(|s| &s.1), slew, false);
    let lvl = |b: bool| num(if b { vdd } else { 0.0 });
    let mut clk = vec!["0 0".to_string()];
    let mut d = vec!["0 0".to_string()];
    for k in 0..EDGES {
        let t = edge_start(k, c.period);
        clk.extend(edge_pwl(&rise, t, true, vdd));
        clk.extend(edge_pwl(&fall, t + c.period / 2.0, false, vdd));
        // d changes at the falling edge before rising edge k + 1: 1, 0, 1 captured at 1, 2, 3
        let next = k % 2 == 0;
        if k + 1 < EDGES {
            d.extend(edge_pwl(if next { &rise } else { &fall }, t + c.period / 2.0, next, vdd));
        }
    }
    for i in &design.inputs {
        if !["clk", "d", "en", "se"].contains(&i.as_str()) {
            bail!("design input {i}: the path deck drives clk, d, en and se only");
        }
    }
    let sources = [
        format!("V_clk clk 0 PWL({})", clk.join(" ")),
        format!("V_d d 0 PWL({})", d.join(" ")),
        format!("V_en en 0 PWL(0 0 {} {})", ps(RAMP), lvl(true)),
        "V_se se 0 0".to_string(),
    ];
    let (mut measures, mut echoes) = (Vec::new(), Vec::new());
    let in_th = conv.input_threshold(true) * vdd;
    for k in 0..EDGES {
        measures.push(format!("meas tran clk_{k} when v(clk)={} rise=1 td={}", num(in_th), ps(edge_start(k, c.period) - 10e-12)));
        echoes.push(format!("clk_{k}"));
    }
    for (j, p) in PROBES.iter().enumerate() {
        let net = design.net_of(p.pin)?.to_ascii_lowercase();
        let dir = if p.rise { "rise" } else { "fall" };
        let th = conv.output_threshold(p.rise) * vdd;
        measures.push(format!("meas tran p_{j} when v({net})={} {dir}=1 td={}", num(th), ps(edge_start(p.edge, c.period))));
        echoes.push(format!("p_{j}"));
    }
    let echoes: Vec<String> = echoes.iter().enumerate().map(|(i, n)| format!("echo \"{n} $&{n}\" {} {OUTPUT}", if i == 0 { ">" } else { ">>" })).collect();
    let title = format!("{} {} {} C, slew {} load {} period {}", design.module, setup.corner, num(setup.temp), ps(c.slew), num(c.load), ps(c.period));
    let vars = vec![
        ("title", title.clone()),
        ("design", design.module.clone()),
        ("t_ramp", ps(RAMP)),
        ("edges", (0..EDGES).map(|k| ps(edge_start(k, c.period))).collect::<Vec<_>>().join(", ")),
        ("period", ps(c.period)),
        ("slew", ps(c.slew)),
        ("model_card", setup.kit.model_card(setup.corner)?.display().to_string()),
        ("temp", num(setup.temp)),
        ("subckts", subckts),
        ("vdd", num(vdd)),
        ("sources", sources.join("\n")),
        ("instances", instances.join("\n")),
        ("caps", cap_lines.join("\n")),
        ("tstep", ps(1e-12)),
        ("tstop", ps(edge_start(EDGES - 1, c.period) + c.period * 0.6)),
        ("tmax", ps(1e-12)),
        ("measures", measures.join("\n")),
        ("echoes", echoes.join("\n")),
    ];
    Ok(Deck::new("validate_path.sp", &vars, LIMITS)?.label(title.clone()).model(&setup.kit.model_card(setup.corner)?, &setup.kit.osdi()?).output(OUTPUT))
}

/// One arrival in both tools, s.
#[derive(Clone, Debug, Serialize)]
pub struct PathArrival {
    pub pin: String,
    pub rise: bool,
    /// OpenSTA with the Liberty and the SPEF.
    pub sta: f64,
    /// OpenSTA after reading back its own SDF.
    pub sta_sdf: f64,
    pub ngspice: f64,
}

impl PathArrival {
    pub fn error(&self) -> f64 {
        self.sta / self.ngspice - 1.0
    }

    pub fn passes(&self) -> bool {
        self.error().abs() <= PATH_TOL
    }
}

/// The design simulated in ngspice: arrival per probe, s.
pub fn simulate(setup: &Setup, cache: &Cache, lib_path: &Path, c: &PathConditions) -> Result<Vec<f64>> {
    let (v, spef, _) = design_files(Pvt { corner: setup.corner, temp: setup.temp });
    let design = Design::parse(&std::fs::read_to_string(&v)?)?;
    let caps = spef_net_caps(&std::fs::read_to_string(&spef)?)?;
    let text = std::fs::read_to_string(lib_path)?;
    let tree = crate::liberty::parse_group_tree(&text, &lib_path.display().to_string())?;
    let lib = Library::from_group(&tree, &lib_path.display().to_string())?;
    let conv = Conventions::of(&tree, &lib)?;
    let vdd = corner_vdd(&setup.kit, setup.corner)?;
    let netlist = crate::netlist::read_extracted(&setup.extracted)?;
    // the input shape the library's slew is defined with, from the first instance's clock pin
    let (_, cell, _) = design.instances.first().context("the design has no instances")?;
    let cell_group = tree.groups_of("cell").find(|g| g.names.first() == Some(cell)).with_context(|| format!("no cell {cell} in the library"))?;
    let kit_lib = crate::cell::library::KitLibrary::read(&setup.kit, super::library_flavour(&lib)?, setup.corner)?;
    let shape = input_shape(&tree, cell_group, &kit_lib, cell, "CLK")?;
    let deck = path_deck(setup, &lib, &conv, &netlist, &design, &caps, c, shape.as_ref(), vdd)?;
    let out = cache.run(&deck)?;
    let text = out.file(OUTPUT)?;
    let get = |n: &str| -> Result<f64> {
        let line = text.lines().find(|l| l.split_whitespace().next() == Some(n)).with_context(|| format!("{}: no measure {n}", deck.describe()))?;
        line.split_whitespace().nth(1).and_then(|v| v.parse().ok()).with_context(|| format!("{}: measure {n} failed: '{line}'", deck.describe()))
    };
    PROBES.iter().enumerate().map(|(j, p)| Ok(get(&format!("p_{j}"))? - get(&format!("clk_{}", p.edge))?)).collect()
}

/// OpenSTA's output of `sta/path.tcl`: (stage, pin, rise, time in library units), the
/// warning count and the whole log.
pub struct StaRun {
    pub arrivals: Vec<(String, String, bool, f64)>,
    pub warnings: usize,
    pub status: Option<i32>,
    pub log: String,
}

/// Runs `sta/path.tcl` with the library, the SDC and the SPEF of the corner.
pub fn run_sta(lib_path: &Path, sdc: &Path, pvt: Pvt, sdf_out: &Path) -> Result<StaRun> {
    let (_, spef, tcl) = design_files(pvt);
    let out = std::process::Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(&tcl)
        .env("JLEAK_LIB", lib_path)
        .env("JLEAK_SDF", sdf_out)
        .env("JLEAK_PATH_SDC", sdc)
        .env("JLEAK_SPEF", spef)
        .output()
        .context("running sta (OpenSTA) on sta/path.tcl")?;
    let log = String::from_utf8_lossy(&out.stdout).to_string() + &String::from_utf8_lossy(&out.stderr);
    let mut arrivals = Vec::new();
    let mut warnings = 0;
    for l in log.lines() {
        let t: Vec<&str> = l.split_whitespace().collect();
        match t.as_slice() {
            ["ARRIVAL", stage, pin, dir, v] => {
                arrivals.push((stage.to_string(), pin.to_string(), *dir == "rise", v.parse::<f64>().with_context(|| format!("arrival '{l}'"))?))
            }
            ["WARNINGS", n] => warnings = n.parse()?,
            _ => {}
        }
    }
    Ok(StaRun { arrivals, warnings, status: out.status.code(), log })
}

/// Both tools on the design: every probe's arrival.
/// Both tools under the same SDC (OpenSTA reads it; the replay takes its transition, load and
/// period).
pub fn compare(setup: &Setup, cache: &Cache, lib_path: &Path, sdc_path: &Path, sdf_out: &Path) -> Result<(Vec<PathArrival>, StaRun)> {
    let text = std::fs::read_to_string(lib_path)?;
    let tree = crate::liberty::parse_group_tree(&text, &lib_path.display().to_string())?;
    let conv = Conventions::of(&tree, &Library::from_group(&tree, &lib_path.display().to_string())?)?;
    let c = PathConditions::of_sdc(&Sdc::read(sdc_path)?, &conv)?;
    let sta = run_sta(lib_path, sdc_path, Pvt { corner: setup.corner, temp: setup.temp }, sdf_out)?;
    let spice = simulate(setup, cache, lib_path, &c)?;
    let find = |stage: &str, p: &Probe| {
        sta.arrivals
            .iter()
            .find(|(s, pin, r, _)| s == stage && pin == p.pin && *r == p.rise)
            .map(|a| a.3 * conv.time)
            .with_context(|| format!("OpenSTA printed no {stage} arrival for {} {}:\n{}", p.pin, if p.rise { "rise" } else { "fall" }, sta.log))
    };
    let mut out = Vec::new();
    for (p, ng) in PROBES.iter().zip(spice) {
        out.push(PathArrival { pin: p.pin.to_string(), rise: p.rise, sta: find("spef", p)?, sta_sdf: find("sdf", p)?, ngspice: ng });
    }
    Ok((out, sta))
}

/// One line per arrival and the OpenSTA status.
pub fn summary(arrivals: &[PathArrival], sta: &StaRun) -> String {
    let mut s = format!("OpenSTA: exit status {:?}, {} warning/error lines\n", sta.status, sta.warnings);
    for a in arrivals {
        s.push_str(&format!(
            "{}{} {:<8} {}: OpenSTA {:.2} ps (after SDF read-back {:.2} ps), ngspice {:.2} ps, {:+.2} % (tolerance {:.0} %)\n",
            if a.passes() { "" } else { "OUT OF TOLERANCE " },
            "path",
            a.pin,
            if a.rise { "rise" } else { "fall" },
            a.sta * 1e12,
            a.sta_sdf * 1e12,
            a.ngspice * 1e12,
            100.0 * a.error(),
            100.0 * PATH_TOL
        ));
    }
    if sta.warnings > 0 || sta.status != Some(0) {
        s.push_str(&sta.log);
    }
    s
}

/// 0 all within tolerance and OpenSTA clean, 2 otherwise.
pub fn exit_code(arrivals: &[PathArrival], sta: &StaRun) -> i32 {
    let clean = sta.warnings == 0 && sta.status == Some(0) && arrivals.iter().all(PathArrival::passes);
    crate::report::status::exit_status(false, !clean)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn committed_design_and_spef_read() {
        let (v, spef, _) = design_files(crate::spec::SIGNOFF[2]);
        let d = Design::parse(&std::fs::read_to_string(v).unwrap()).unwrap();
        assert_eq!(d.module, "path_design");
        assert_eq!(d.inputs, ["clk", "d", "en", "se"]);
        assert_eq!(d.instances.len(), 4);
        assert_eq!(d.net_of("ff2/D").unwrap(), "n2");
        let caps = spef_net_caps(&std::fs::read_to_string(spef).unwrap()).unwrap();
        assert_eq!(caps.len(), 4);
        assert!((caps[0].1 - 0.8e-15).abs() < 1e-24, "{caps:?}");
        for p in PROBES {
            assert!(d.net_of(p.pin).is_ok(), "{}", p.pin);
        }
    }
}
