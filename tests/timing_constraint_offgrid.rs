//! A hot-corner timing library with constraint arcs, checked off its grid (issue 7): the
//! sample `tests/cases/timing_hot_sample.lib` is `jleak timing --constraints --search
//! bisection` output for DFFHQNx1 and DHLx1, R, SS 150 C, extracted netlists (every delay,
//! transition and constraint table at every point of the kit's templates; `make hot-sample`).
//! OpenSTA reads it without a warning; DHLx1's constraint tables, searched again in ngspice
//! between their index values (the characteriser's own search), agree with the library's
//! interpolation within 5 %; a constraint table scaled by 2 is caught on that arc.

mod faults;

use std::path::{Path, PathBuf};
use std::process::Command;

use jleak::kit::{Corner, Kit, Pvt};
use jleak::liberty::parse_group_tree;
use jleak::spice::Cache;
use jleak::timing::constraint::offgrid::{check_library, summary, TOL};
use jleak::timing::constraint::NetlistKind;
use jleak::timing::kit_arcs;
use faults::timing::scale_table;

const LATCH: &str = "DHLx1_ASAP7_75t_R";
const PVT: Pvt = Pvt { corner: Corner::SS, temp: 150.0 };

fn sample() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/timing_hot_sample.lib")
}

fn check(lib: &Path) -> Vec<jleak::timing::constraint::offgrid::OffGridCheck> {
    let kit = Kit::from_env().expect("the ASAP7 kit must be installed");
    let checks = check_library(&kit, &Cache::from_env().unwrap(), lib, &[LATCH.to_string()], PVT, NetlistKind::Extracted, 1).unwrap();
    eprintln!("{}", summary(&checks));
    checks
}

#[test]
fn the_hot_library_reads_cleanly_and_its_constraints_hold_off_the_grid() {
    let text = std::fs::read_to_string(sample()).unwrap();
    for t in ["setup_falling", "hold_falling", "min_pulse_width", "setup_rising", "hold_rising"] {
        assert!(text.contains(&format!("timing_type : {t};")), "no {t} arc in the sample");
    }
    let sta = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(Path::new(env!("CARGO_MANIFEST_DIR")).join("sta/read_liberty.tcl"))
        .env("JLEAK_LIBS", sample())
        .output()
        .unwrap();
    let said = String::from_utf8_lossy(&sta.stdout);
    assert!(sta.status.success() && said.contains(": ok") && !said.contains("Warning") && !said.contains("Error"), "sta:\n{said}");

    let checks = check(&sample());
    assert!(checks.len() >= 4, "{} checks", checks.len());
    for c in &checks {
        assert!(c.error.abs() <= TOL, "{} {} at ({}, {}): {:+.2} %", c.arc, c.kind, c.constrained, c.related, 100.0 * c.error);
    }

    // a setup table scaled by 2 is caught on that arc and no other
    let tree = parse_group_tree(&text, "sample").unwrap();
    let cell = tree.groups_of("cell").find(|g| g.names[0] == LATCH).unwrap();
    let arc = kit_arcs(cell).unwrap().into_iter().find(|a| a.timing_type == "setup_falling").unwrap();
    let planted = scale_table(&text, "sample", LATCH, &arc, "fall_constraint", 2.0).unwrap();
    let dir = tempfile::tempdir().unwrap();
    let path = dir.path().join("planted.lib");
    std::fs::write(&path, planted).unwrap();
    let caught: Vec<_> = check(&path).into_iter().filter(|c| c.error.abs() > TOL).collect();
    assert!(!caught.is_empty(), "the doubled setup table was not caught");
    assert!(caught.iter().all(|c| c.arc == arc.label() && c.kind == "fall_constraint"), "{caught:#?}");
}
