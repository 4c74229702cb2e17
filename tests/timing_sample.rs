//! A small fixed sample of the timing characterisation, end to end: the built `jleak timing`
//! writes the Liberty of DFFHQNx1 (R) at the kit's shipped TT 25 C corner from the extracted
//! netlist (delay and transition tables measured in ngspice), and
//!
//! - every delay arc of the kit's cell is there, with the kit's timing_type and timing_sense and
//!   the same table kinds and indices;
//! - the median |error| over all table points against the kit's tables is within the issue's
//!   10 % bound for extracted netlists (and no point is off by more than 50 %);
//! - OpenSTA reads the written file with no Warning or Error (`sta/read_liberty.tcl`).
//!
//! ngspice results come from the project cache (`$JLEAK_CACHE`); a cold run is 14 decks.

use std::path::Path;
use std::process::Command;

use jleak::cell::library::KitLibrary;
use jleak::kit::{Corner, Flavour, Kit};
use jleak::liberty::parse_group_tree;
use jleak::report::stats::median_abs;
use jleak::timing::characterise::is_delay_arc;
use jleak::timing::compare::compare;
use jleak::timing::kit_arcs;

const CELL: &str = "DFFHQNx1_ASAP7_75t_R";

#[test]
fn dffhqnx1_tt_extracted_matches_the_kit_and_reads_in_opensta() {
    let dir = tempfile::tempdir().unwrap();
    let out = Command::new(env!("CARGO_BIN_EXE_jleak"))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .args(["timing", "--cell", "DFFHQNx1", "--flavour", "R", "--corner", "TT", "--temp", "25", "--netlist", "extracted", "--out"])
        .arg(dir.path())
        .output()
        .unwrap();
    let log = format!("{}\n{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    assert!(out.status.success(), "jleak timing failed:\n{log}");
    let lib_path = dir.path().join("lib/jleak_SEQ_RVT_TT_25C_timing.lib");
    let text = std::fs::read_to_string(&lib_path).unwrap();
    let tree = parse_group_tree(&text, "written").unwrap();
    let ours = kit_arcs(tree.groups_of("cell").find(|g| g.names[0] == CELL).unwrap()).unwrap();

    let kit = Kit::from_env().unwrap();
    let kit_lib = KitLibrary::read(&kit, Flavour::R, Corner::TT).unwrap();
    let reference: Vec<_> = kit_arcs(kit_lib.cell(CELL).unwrap()).unwrap().into_iter().filter(is_delay_arc).collect();
    assert!(!reference.is_empty());
    let delay: Vec<_> = ours.iter().filter(|a| is_delay_arc(a)).cloned().collect();
    assert_eq!(delay.len(), reference.len(), "delay arcs: ours {delay:#?}");
    for (o, k) in delay.iter().zip(&reference) {
        assert_eq!((&o.pin, &o.related_pin, &o.timing_type, &o.timing_sense), (&k.pin, &k.related_pin, &k.timing_type, &k.timing_sense));
        let kinds = |a: &jleak::timing::TimingArc| a.tables.iter().map(|(k, _)| k.clone()).collect::<Vec<_>>();
        assert_eq!(kinds(o), kinds(k));
    }
    let errors: Vec<f64> = compare(&delay, &reference).unwrap().into_iter().flat_map(|t| t.errors).collect();
    assert_eq!(errors.len(), 4 * 49);
    let median = median_abs(&errors);
    let worst = errors.iter().fold(0.0f64, |w, e| w.max(e.abs()));
    eprintln!("DFFHQNx1 R TT 25 C extracted vs kit: median |error| {:.2} %, worst {:.2} %", 100.0 * median, 100.0 * worst);
    let bound = jleak::spec::KIT_TIMING_MEDIAN_EXTRACTED;
    assert!(median <= bound, "median |error| {median} above the {:.0} % bound", 100.0 * bound);
    assert!(worst <= 0.50, "worst |error| {worst}");

    let sta = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(Path::new(env!("CARGO_MANIFEST_DIR")).join("sta/read_liberty.tcl"))
        .env("JLEAK_LIBS", &lib_path)
        .output()
        .unwrap();
    let said = String::from_utf8_lossy(&sta.stdout);
    assert!(sta.status.success() && said.contains(": ok") && !said.contains("Warning") && !said.contains("Error"), "sta:\n{said}");
}
