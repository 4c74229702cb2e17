//! Timing validation of a written library (issue 7), on a sample: the delay arcs of DFFHQNx1
//! and DHLx1 at off-grid points against the validator's own ngspice runs; four planted faults
//! each caught as values out of tolerance on exactly their arc; the whole timed path of
//! sta/path_design.v in OpenSTA (with SPEF, SDF written and read back) against ngspice; and
//! yosys' timing-driven abc mapping with the library.
//!
//! The sample is `tests/cases/timing_sample.lib` (or the file named by
//! `$JLEAK_TIMING_SAMPLE`): the characteriser's own output for DFFHQNx1, DHLx1 and ICGx1,
//! written by `make timing-sample`; its corner and temperature are read from its header.
//! Needs ngspice, sta, yosys and the kit.

mod faults;

use std::collections::BTreeSet;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;
use std::time::Instant;

use jleak::kit::{corner_vdd, Corner, Flavour, Kit};
use jleak::liberty::{parse_group_tree, read_liberty};
use jleak::spice::Cache;
use jleak::timing::{kit_arcs, TimingArc};
use faults::leakage::double_length;
use jleak::validate::path::{compare, design_sdc, PATH_TOL};
use faults::timing::{flipped, output_drivers, scale_table, set_sense, swap_rise_fall};
use jleak::validate::timing::{validate_timing, TimingCheck, TimingOptions, TimingValidation, TIMING_TOL};
use jleak::validate::Setup;

const DFF: &str = "DFFHQNx1_ASAP7_75t_R";
const LATCH: &str = "DHLx1_ASAP7_75t_R";
/// Off-grid points per arc direction: the four extreme corners of the midpoint grid.
const POINTS: usize = 4;

fn manifest() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn sample() -> PathBuf {
    match std::env::var_os("JLEAK_TIMING_SAMPLE") {
        Some(p) => {
            static SAID: std::sync::Once = std::sync::Once::new();
            SAID.call_once(|| println!("sample from JLEAK_TIMING_SAMPLE={} (default tests/cases/timing_sample.lib)", p.to_string_lossy()));
            PathBuf::from(p)
        }
        None => manifest().join("tests/cases/timing_sample.lib"),
    }
}

fn kit() -> Kit {
    Kit::from_env().expect("the ASAP7 kit must be installed for the tests")
}

/// Corner (by the supply) and temperature of the sample's header.
fn setup_for(extracted: Option<PathBuf>) -> Setup {
    let kit = kit();
    let lib = read_liberty(sample()).unwrap();
    let v = lib.header.voltage_map.iter().find(|v| v.name == "VDD").expect("voltage_map VDD").voltage;
    let corner = Corner::ALL.into_iter().find(|&c| (corner_vdd(&kit, c).unwrap() - v).abs() < 1e-6).expect("a corner with the sample's supply");
    Setup {
        cdl: kit.cdl(Flavour::R).unwrap(),
        extracted: extracted.unwrap_or_else(|| kit.extracted(Flavour::R).unwrap()),
        kit,
        corner,
        temp: lib.header.nom_temperature.expect("nom_temperature"),
        leakage_only: false,
    }
}

fn validate(stage: &str, lib: &Path, cells: &[&str], extracted: Option<PathBuf>) -> TimingValidation {
    let started = Instant::now();
    let opts = TimingOptions { cells: cells.iter().map(|c| c.to_string()).collect(), points: POINTS, on_grid: false };
    let v = validate_timing(&setup_for(extracted), &Cache::from_env().unwrap(), lib, &opts).unwrap();
    eprint!("{}", v.summary());
    eprintln!("stage {stage}: {:.1} s", started.elapsed().as_secs_f64());
    v
}

/// The unfaulted sample's validation, once per test binary; it must pass.
fn baseline() -> &'static TimingValidation {
    static V: OnceLock<TimingValidation> = OnceLock::new();
    V.get_or_init(|| {
        let v = validate("validate unfaulted", &sample(), &[DFF, LATCH], None);
        assert_eq!(v.exit_code(), 0, "the unfaulted sample must pass:\n{}", v.summary());
        assert!(v.checks.len() >= 3 * 2 * 2 * POINTS, "{} checks", v.checks.len());
        v
    })
}

/// A check's identity: (cell, arc, table, point).
type Key = (String, String, String, String);

fn key(c: &TimingCheck) -> Key {
    (c.cell.clone(), c.arc.clone(), c.table.clone(), format!("{:.4}/{:.4}", c.point.0, c.point.1))
}

fn arcs(cell: &str) -> Vec<TimingArc> {
    let text = std::fs::read_to_string(sample()).unwrap();
    let tree = parse_group_tree(&text, "sample").unwrap();
    let g = tree.groups_of("cell").find(|g| g.names[0] == cell).unwrap();
    kit_arcs(g).unwrap()
}

fn planted(name: &str, text: &str) -> (tempfile::TempDir, PathBuf) {
    let dir = tempfile::tempdir().unwrap();
    let path = dir.path().join(name);
    std::fs::write(&path, text).unwrap();
    (dir, path)
}

/// (cell, arc, table) of every check out of tolerance (the unfaulted sample has none); a fault
/// must not be a simulator failure or a library problem.
fn findings(v: &TimingValidation) -> BTreeSet<(String, String, String)> {
    assert!(v.failures.is_empty(), "a fault must not be a simulator failure:\n{}", v.summary());
    assert!(v.problems.is_empty(), "{}", v.summary());
    v.out_of_tolerance().into_iter().map(|c| (c.cell.clone(), c.arc.clone(), c.table.clone())).collect()
}

#[test]
fn off_grid_points_agree_within_the_bound() {
    let v = baseline();
    let worst = v.worst().unwrap();
    eprintln!("worst off-grid error {:+.2} %: {worst}", 100.0 * worst.error());
    assert!(worst.error().abs() <= TIMING_TOL);
    // the points are off the grid: no slew or load equals an index value of the table
    for a in arcs(DFF).iter().chain(&arcs(LATCH)) {
        if let Some(t) = a.table("cell_rise") {
            for c in v.checks.iter().filter(|c| c.arc == a.label()) {
                assert!(!t.indices[0].contains(&c.point.0) && !t.indices[1].contains(&c.point.1), "{c}");
            }
        }
    }
    assert!(v.senses.iter().all(|s| s.passes()) && v.senses.len() >= 3, "{:?}", v.senses);
}

/// |rise / fall − 1| of an arc's cell_rise and cell_fall at each checked point of the baseline.
fn rise_fall_spread(a: &TimingArc) -> Vec<(String, f64)> {
    let base = baseline();
    let at = |t: &str| base.checks.iter().filter(|c| c.arc == a.label() && c.table == t).map(|c| (format!("{:.4}/{:.4}", c.point.0, c.point.1), c.expected)).collect::<Vec<_>>();
    at("cell_rise").into_iter().zip(at("cell_fall")).map(|((p, r), (_, f))| (p, (r / f - 1.0).abs().max((f / r - 1.0).abs()))).collect()
}

#[test]
fn rise_and_fall_swapped_are_caught_on_that_arc() {
    // the arc whose cell_rise and cell_fall differ most at the checked points
    let most = |a: &TimingArc| rise_fall_spread(a).iter().map(|x| x.1).fold(0.0, f64::max);
    let (cell, arc) = [DFF, LATCH]
        .iter()
        .flat_map(|c| arcs(c).into_iter().map(move |a| (*c, a)))
        .filter(|(_, a)| a.table("cell_rise").is_some() && a.table("cell_fall").is_some())
        .max_by(|a, b| most(&a.1).total_cmp(&most(&b.1)))
        .unwrap();
    let spread = rise_fall_spread(&arc);
    eprintln!("swapping {cell} {}: |rise/fall - 1| at the points {spread:?}", arc.label());
    // where rise and fall differ by more than twice the tolerance, the swap must be caught in
    // both tables whatever the measurement's own error
    let clear: Vec<&String> = spread.iter().filter(|x| x.1 > 2.0 * TIMING_TOL).map(|x| &x.0).collect();
    assert!(!clear.is_empty(), "no point where rise and fall differ by more than twice the tolerance");
    let text = std::fs::read_to_string(sample()).unwrap();
    let (_d, path) = planted("swapped.lib", &swap_rise_fall(&text, "sample", cell, &arc).unwrap());
    let v = validate("validate swapped rise/fall", &path, &[cell], None);
    let found = findings(&v);
    let want: BTreeSet<_> = ["cell_rise", "cell_fall"].iter().map(|t| (cell.to_string(), arc.label(), t.to_string())).collect();
    assert_eq!(found, want, "{}", v.summary());
    let out: BTreeSet<Key> = v.out_of_tolerance().into_iter().map(key).collect();
    for p in clear {
        for t in ["cell_rise", "cell_fall"] {
            assert!(out.contains(&(cell.to_string(), arc.label(), t.to_string(), p.clone())), "{t} at {p} not caught:\n{}", v.summary());
        }
    }
    assert_eq!(v.exit_code(), 2);
}

#[test]
fn a_table_off_by_1000_is_caught_on_that_arc() {
    baseline();
    let arc = arcs(DFF).into_iter().find(|a| a.timing_type == "rising_edge").unwrap();
    let text = std::fs::read_to_string(sample()).unwrap();
    let (_d, path) = planted("unit.lib", &scale_table(&text, "sample", DFF, &arc, "cell_rise", 1000.0).unwrap());
    let v = validate("validate cell_rise x1000", &path, &[DFF], None);
    assert_eq!(findings(&v), BTreeSet::from([(DFF.to_string(), arc.label(), "cell_rise".to_string())]), "{}", v.summary());
    for c in v.out_of_tolerance() {
        assert!((c.found / c.expected * 1000.0 - 1.0).abs() < TIMING_TOL, "{c}");
    }
}

#[test]
fn a_wrong_timing_sense_is_caught_on_that_arc() {
    baseline();
    let arc = arcs(LATCH).into_iter().find(|a| a.related_pin == "D" && a.table("cell_rise").is_some()).expect("DHLx1 has a D -> Q arc");
    let claimed = arc.timing_sense.clone().unwrap();
    let text = std::fs::read_to_string(sample()).unwrap();
    let (_d, path) = planted("sense.lib", &set_sense(&text, "sample", LATCH, &arc, flipped(&claimed).unwrap()).unwrap());
    let v = validate("validate flipped timing_sense", &path, &[LATCH], None);
    let found = findings(&v);
    assert!(!found.is_empty() && found.iter().all(|f| f.1 == arc.label()), "{}", v.summary());
    let wrong: Vec<_> = v.wrong_senses().iter().map(|s| (s.arc.clone(), s.measured.clone())).collect();
    assert_eq!(wrong, [(arc.label(), claimed)], "{}", v.summary());
    assert!(v.out_of_tolerance().iter().all(|c| c.found.is_nan() && c.note.is_some()));
}

#[test]
fn a_doubled_transistor_length_is_caught_on_that_arc() {
    baseline();
    let kit = kit();
    let path = kit.extracted(Flavour::R).unwrap();
    let netlist = jleak::netlist::read_extracted(&path).unwrap();
    // the nmos pulling DFFHQNx1's QN down, the one with most fins
    let device = output_drivers(&netlist, DFF, "QN", true).unwrap().remove(0);
    eprintln!("doubling L of {DFF} {} ({} nfin {})", device.name, device.model, device.nfin);
    let text = std::fs::read_to_string(&path).unwrap();
    let (_d, faulted) = planted("faulted.sp", &double_length(&text, DFF, &device).unwrap());
    let v = validate("validate doubled length", &sample(), &[DFF], Some(faulted));
    let found = findings(&v);
    let arc = arcs(DFF).into_iter().find(|a| a.timing_type == "rising_edge").unwrap();
    assert!(found.contains(&(DFF.to_string(), arc.label(), "cell_fall".to_string())), "{}", v.summary());
    assert!(found.iter().all(|f| f.1 == arc.label() && f.2.contains("fall")), "only the falling tables of QN may move: {found:?}");
}

/// The whole path in OpenSTA (Liberty + SPEF, then its own SDF read back) against ngspice.
#[test]
fn whole_path_agrees_and_spef_sdf_round_trip_cleanly() {
    let started = Instant::now();
    let tmp = tempfile::tempdir().unwrap();
    let (arrivals, sta) = compare(&setup_for(None), &Cache::from_env().unwrap(), &sample(), &design_sdc(), &tmp.path().join("path.sdf")).unwrap();
    eprint!("{}", jleak::validate::path::summary(&arrivals, &sta));
    eprintln!("stage whole path: {:.1} s", started.elapsed().as_secs_f64());
    assert_eq!((sta.status, sta.warnings), (Some(0), 0), "OpenSTA must read the Liberty, SPEF and SDF cleanly:\n{}", sta.log);
    assert!(tmp.path().join("path.sdf").metadata().unwrap().len() > 0);
    for a in &arrivals {
        assert!(a.error().abs() <= PATH_TOL, "{} {}: OpenSTA {:e} ngspice {:e}", a.pin, a.rise, a.sta, a.ngspice);
        // read back, the SDF gives the same arrivals (4 digits written)
        assert!((a.sta_sdf / a.sta - 1.0).abs() < 1e-3, "{} {}: {:e} after SDF, {:e} before", a.pin, a.rise, a.sta_sdf, a.sta);
    }
}

/// Kit combinational libraries at the sample's corner (abc and STA need them; the written
/// library holds sequential cells only).
fn kit_comb(group: &str) -> PathBuf {
    kit().liberty(group, Flavour::R, setup_for(None).corner).unwrap()
}

#[test]
fn yosys_maps_with_abc_timing_and_sta_times_the_result() {
    let started = Instant::now();
    let tmp = tempfile::tempdir().unwrap();
    let mapped = tmp.path().join("mapped.v");
    let script = std::fs::read_to_string(manifest().join("yosys/map_timing.ys")).unwrap();
    let script = [
        ("@DESIGN_V@", manifest().join("yosys/pipeline.v")),
        ("@TOP@", PathBuf::from("pipeline")),
        ("@JLEAK_LIB@", sample()),
        ("@KIT_INVBUF@", kit_comb("INVBUF")),
        ("@KIT_SIMPLE@", kit_comb("SIMPLE")),
        ("@CONSTR@", manifest().join("yosys/constr.sdc")),
        ("@DELAY@", PathBuf::from("200")),
        ("@JLEAK_OUT@", mapped.clone()),
    ]
    .iter()
    .fold(script, |s, (k, v)| s.replace(k, v.to_str().unwrap()));
    let ys = tmp.path().join("map.ys");
    std::fs::write(&ys, script).unwrap();
    let log = tmp.path().join("yosys.log");
    let out = Command::new("yosys").arg("-q").arg("-l").arg(&log).arg("-s").arg(&ys).output().expect("running yosys");
    let log_text = std::fs::read_to_string(&log).unwrap_or_default();
    assert!(out.status.success() && !log_text.contains("ERROR"), "yosys failed:\n{log_text}");
    // abc mapped against the Liberty timing: its print_stats gives the mapped delay
    let delay: f64 = log_text
        .lines()
        .find_map(|l| l.split("delay =").nth(1))
        .and_then(|d| d.split_whitespace().next())
        .and_then(|d| d.parse().ok())
        .unwrap_or_else(|| panic!("no abc delay in the log:\n{log_text}"));
    assert!(delay > 0.0);
    let netlist = std::fs::read_to_string(&mapped).unwrap();
    for cell in [DFF, LATCH] {
        assert!(netlist.contains(cell), "{cell} not in the mapped netlist:\n{netlist}");
    }
    assert!(!netlist.contains("$_"), "unmapped internal cells left:\n{netlist}");
    let kit_libs = format!("{} {}", kit_comb("INVBUF").display(), kit_comb("SIMPLE").display());
    let sta = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(manifest().join("sta/mapped.tcl"))
        .env("JLEAK_LIB", sample())
        .env("JLEAK_KIT_LIBS", kit_libs)
        .env("JLEAK_NETLIST", &mapped)
        .env("JLEAK_TOP", "pipeline")
        .env("JLEAK_SDC", manifest().join("sta/pipeline.sdc"))
        .output()
        .expect("running sta");
    let sta_log = String::from_utf8_lossy(&sta.stdout);
    assert_eq!(sta.status.code(), Some(0), "{sta_log}");
    assert!(sta_log.contains("WARNINGS 0") && sta_log.contains("WORST_SLACK"), "{sta_log}");
    eprintln!("abc delay {delay} ps; stage yosys + sta: {:.1} s", started.elapsed().as_secs_f64());
}
