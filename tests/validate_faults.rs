//! Planted faults: each is planted in a copy (of the written sample, or of the netlist the
//! library is written from) and must come out of the validator as values out of tolerance on
//! exactly the right cell and states, not as a simulator failure. Each test first checks that
//! the unfaulted library passes, so every check can both fail and pass.

mod faults;

mod validate_common;

use std::collections::BTreeSet;
use std::path::{Path, PathBuf};
use std::time::Instant;

use jleak::cell::catalogue::cell_info;
use jleak::cell::library::{write_cell_liberty, KitLibrary};
use jleak::kit::{Corner, Flavour};
use jleak::liberty::read_liberty;
use faults::leakage::{double_length, extreme_pair, length_sensitivities, parallel_devices, rebind_models, swap_whens, unit_times_1000};
use jleak::validate::{Quantity, Validation, LEAKAGE_TOL};
use validate_common::{cache, cell, kit, sample, validate, PVT};

const DFF: &str = "DFFHQNx1_ASAP7_75t_R";

/// (cell, when, ratio) of every leakage value out of tolerance; asserts there is nothing else.
fn leakage_findings(v: &Validation) -> Vec<(String, String, f64)> {
    assert!(v.failures.is_empty(), "a fault must not be a simulator failure:\n{}", v.summary());
    assert!(v.problems.is_empty(), "{}", v.summary());
    v.out_of_tolerance()
        .iter()
        .map(|c| match &c.quantity {
            Quantity::Leakage { when } => (c.cell.clone(), when.clone(), c.ratio()),
            q => panic!("unexpected finding on {q}:\n{}", v.summary()),
        })
        .collect()
}

fn unfaulted_passes(lib: &Path, leakage_only: bool) {
    let v = validate("validate unfaulted", lib, leakage_only);
    assert_eq!(v.exit_code(), 0, "the unfaulted library must pass:\n{}", v.summary());
}

fn planted(name: &str, text: &str) -> (tempfile::TempDir, PathBuf) {
    let dir = tempfile::tempdir().unwrap();
    let path = dir.path().join(name);
    std::fs::write(&path, text).unwrap();
    (dir, path)
}

#[test]
fn swapped_whens_are_caught_on_both_states() {
    let s = sample();
    unfaulted_passes(&s.merged, false);
    let lib = read_liberty(&s.merged).unwrap();
    let ((hi, hv), (lo, lv)) = extreme_pair(&lib, DFF).unwrap();
    assert!(hv / lv > 1.05, "the swapped states must differ by more than 5 %: {hv} vs {lv}");
    let text = std::fs::read_to_string(&s.merged).unwrap();
    let (_d, path) = planted("swapped.lib", &swap_whens(&text, "sample", DFF, &hi, &lo).unwrap());
    let v = validate("validate swapped whens", &path, false);
    let mut found = leakage_findings(&v);
    found.sort_by(|a, b| a.1.cmp(&b.1));
    let mut want = vec![(DFF.to_string(), hi.clone(), hv / lv), (DFF.to_string(), lo.clone(), lv / hv)];
    want.sort_by(|a, b| a.1.cmp(&b.1));
    assert_eq!(found.len(), 2, "{}", v.summary());
    for (f, w) in found.iter().zip(&want) {
        assert_eq!((&f.0, &f.1), (&w.0, &w.1));
        // the library now claims the other state's value: found / expected is their ratio
        assert!((f.2 / w.2 - 1.0).abs() < 0.01, "ratio {} expected {}", f.2, w.2);
    }
    assert_eq!(v.exit_code(), 2);
}

#[test]
fn leakage_unit_off_by_1000_is_caught_on_every_state() {
    let s = sample();
    unfaulted_passes(&s.merged, true);
    let text = std::fs::read_to_string(&s.merged).unwrap();
    let (_d, path) = planted("unit.lib", &unit_times_1000(&text, "sample").unwrap());
    let v = validate("validate unit x1000", &path, true);
    let found = leakage_findings(&v);
    let lib = read_liberty(&s.merged).unwrap();
    let all: BTreeSet<(String, String)> =
        lib.cells.iter().flat_map(|c| c.leakage_power.iter().map(move |l| (c.name.clone(), l.when.clone().unwrap()))).collect();
    assert_eq!(all.len(), 14);
    assert_eq!(found.iter().map(|f| (f.0.clone(), f.1.clone())).collect::<BTreeSet<_>>(), all);
    assert!(found.iter().all(|f| (f.2 * 1000.0 - 1.0).abs() < 0.05), "{}", v.summary());
}

/// Writes the Liberty of DFFHQNx1 (R, SS 150 C) from an edited copy of the kit's CDL, with the
/// project's writer; the pin capacitances come from the extracted netlist, untouched.
fn write_from_edited_cdl(stage: &str, edit: &dyn Fn(&str) -> String) -> (tempfile::TempDir, PathBuf) {
    let started = Instant::now();
    let kit = kit();
    let dir = tempfile::tempdir().unwrap();
    let cdl = dir.path().join("faulted.cdl");
    std::fs::write(&cdl, edit(&std::fs::read_to_string(kit.cdl(Flavour::R).unwrap()).unwrap())).unwrap();
    let netlist = jleak::netlist::read_cdl(&cdl).unwrap();
    let cell = cell_info("DFFHQNx1", Flavour::R, &netlist, &read_liberty(kit.seq_liberty(Flavour::R, Corner::TT).unwrap()).unwrap()).unwrap();
    let kit_lib = KitLibrary::read(&kit, Flavour::R, PVT.corner).unwrap();
    let w = write_cell_liberty(&kit, &cache(), &kit_lib, &cell, PVT, jleak::cell::library::Engine::Ngspice, dir.path()).unwrap();
    eprintln!("stage {stage}: {:.1} s", started.elapsed().as_secs_f64());
    (dir, w.path)
}

/// The device is chosen by code: of every device of DFFHQNx1, the one whose doubled gate
/// length changes some state's leakage most (measured with the writer's leakage set-up); it
/// must be the only device on its channel's two nets. The validator must then flag exactly
/// the states that doubling moved by more than the tolerance.
#[test]
fn doubled_length_on_the_most_sensitive_lone_device_is_caught_where_it_matters() {
    let s = sample();
    unfaulted_passes(&s.per_cell[0], false);
    let started = Instant::now();
    let kit = kit();
    let c = cell("DFFHQNx1");
    let vdd = jleak::kit::corner_vdd(&kit, PVT.corner).unwrap();
    let sens = length_sensitivities(&kit, &cache(), &c, PVT.corner, vdd, PVT.temp).unwrap();
    eprintln!("stage length sensitivity of {} devices: {:.1} s", sens.len(), started.elapsed().as_secs_f64());
    for s in &sens {
        let r: Vec<String> = s.ratios.iter().map(|(w, r)| format!("{w} {:+.1} %", 100.0 * (r - 1.0))).collect();
        eprintln!("  2L {} ({} nfin {}): {}", s.device.name, s.device.model, s.device.nfin, r.join(", "));
    }
    let top = &sens[0];
    assert!(parallel_devices(&c, &top.device).is_empty(), "{} has a device in parallel", top.device.name);
    let moved: BTreeSet<String> = top.ratios.iter().filter(|(_, r)| (r - 1.0).abs() > LEAKAGE_TOL).map(|(w, _)| w.clone()).collect();
    assert!(!moved.is_empty() && moved.len() < top.ratios.len());
    let device = top.device.clone();
    let (_d, lib) = write_from_edited_cdl("write doubled L", &|t| double_length(t, DFF, &device).unwrap());
    let v = validate("validate doubled L", &lib, false);
    let found = leakage_findings(&v);
    assert_eq!(found.iter().map(|f| f.1.clone()).collect::<BTreeSet<_>>(), moved, "{}", v.summary());
    for (cell, when, ratio) in &found {
        let r = top.ratios.iter().find(|(w, _)| w == when).unwrap().1;
        // the library claims the faulted value; the kit netlist gives back the unfaulted one
        assert!(cell == DFF && (ratio * r - 1.0).abs() < 0.01, "{when}: ratio {ratio}, fault moved it by {r}");
    }
}

/// The kit's model card holds every flavour's models (nmos_rvt, nmos_slvt, ...): loading the
/// SL model for an R cell is the R cell's devices bound to the slvt models.
#[test]
fn sl_models_for_an_r_cell_are_caught_on_every_state() {
    let s = sample();
    unfaulted_passes(&s.per_cell[0], false);
    let (_d, lib) = write_from_edited_cdl("write SL models", &|t| rebind_models(t, DFF, Flavour::R, Flavour::SL).unwrap());
    let v = validate("validate SL models", &lib, false);
    let found = leakage_findings(&v);
    let all: BTreeSet<String> = read_liberty(&s.per_cell[0]).unwrap().cells[0].leakage_power.iter().map(|l| l.when.clone().unwrap()).collect();
    assert_eq!(found.iter().map(|f| f.1.clone()).collect::<BTreeSet<_>>(), all);
    // the R netlist leaks far less than the SL-model library claims
    assert!(found.iter().all(|f| f.0 == DFF && f.2 < 0.5), "{}", v.summary());
}


/// A netlist ngspice cannot run (models that do not exist) gives simulator failures naming
/// cell, state, corner and deck, and exit code 3: never a value out of tolerance.
#[test]
fn a_run_that_fails_is_a_simulator_failure_not_a_finding() {
    let s = sample();
    let dir = tempfile::tempdir().unwrap();
    let cdl = dir.path().join("broken.cdl");
    let text = std::fs::read_to_string(kit().cdl(Flavour::R).unwrap()).unwrap();
    std::fs::write(&cdl, text.replace("mos_rvt", "mos_missing")).unwrap();
    let setup = jleak::validate::Setup { cdl, ..validate_common::setup(true) };
    let v = jleak::validate::validate_library(&setup, &cache(), &s.per_cell[0]).unwrap();
    assert!(v.checks.is_empty() && v.out_of_tolerance().is_empty());
    assert_eq!(v.failures.len(), 8);
    assert_eq!(v.exit_code(), 3);
    for f in &v.failures {
        let text = f.to_string();
        for want in [DFF, "leakage when (", "SS 150 C", "decks/validate_leakage_tran.sp", "mos_missing"] {
            assert!(text.contains(want), "no '{want}' in {text}");
        }
        // the runner keeps a failed run's folder for inspection; these were expected
        for dir in text.split("run folder kept: ").skip(1).filter_map(|r| r.lines().next()) {
            let _ = std::fs::remove_dir_all(dir.trim());
        }
    }
}
