//! Shared by the validation tests: the fixed sample (DFFHQNx1 and DHLx1, R, SS 150 C) written
//! afresh into a temporary folder once per test binary, and the validator's set-up for it.

use std::path::PathBuf;
use std::sync::OnceLock;
use std::time::Instant;

use jleak::cell::catalogue::{catalogue, CellInfo};
use jleak::kit::{Corner, Flavour, Kit, Pvt};
use jleak::spice::Cache;
use jleak::validate::Setup;

pub const CELLS: [&str; 2] = ["DFFHQNx1", "DHLx1"];
pub const PVT: Pvt = Pvt { corner: Corner::SS, temp: 150.0 };

pub struct Sample {
    /// Holds the files; removed when the test binary ends.
    _dir: tempfile::TempDir,
    /// The merged library of both cells.
    pub merged: PathBuf,
    /// Per-cell files, in the order of [`CELLS`] (used by the fault tests only).
    #[allow(dead_code)]
    pub per_cell: Vec<PathBuf>,
}

pub fn kit() -> Kit {
    Kit::from_env().expect("the ASAP7 kit must be installed for the tests")
}

pub fn cache() -> Cache {
    Cache::from_env().unwrap()
}

pub fn cell(base: &str) -> CellInfo {
    catalogue(&kit(), &[Flavour::R]).unwrap().into_iter().find(|c| c.base == base).unwrap()
}

/// The validator's set-up: the kit's R netlists at SS 150 C.
pub fn setup(leakage_only: bool) -> Setup {
    let kit = kit();
    Setup { cdl: kit.cdl(Flavour::R).unwrap(), extracted: kit.extracted(Flavour::R).unwrap(), kit, corner: PVT.corner, temp: PVT.temp, leakage_only }
}

/// The sample, written once per test binary with the project's Liberty writer.
pub fn sample() -> &'static Sample {
    static SAMPLE: OnceLock<Sample> = OnceLock::new();
    SAMPLE.get_or_init(|| {
        let started = Instant::now();
        let dir = tempfile::tempdir().unwrap();
        let cells: Vec<CellInfo> = CELLS.iter().map(|b| cell(b)).collect();
        let (written, merged) = jleak::flow::write_liberty(&kit(), &cache(), &cells, &[PVT], jleak::cell::library::Engine::Ngspice, dir.path()).unwrap();
        eprintln!("stage write sample ({}): {:.1} s", CELLS.join(", "), started.elapsed().as_secs_f64());
        Sample { merged: merged[0].clone(), per_cell: written.iter().map(|w| w.path.clone()).collect(), _dir: dir }
    })
}

/// Validates `lib` and prints the summary and the time taken under `stage`.
pub fn validate(stage: &str, lib: &std::path::Path, leakage_only: bool) -> jleak::validate::Validation {
    let started = Instant::now();
    let v = jleak::validate::validate_library(&setup(leakage_only), &cache(), lib).unwrap();
    eprint!("{}", v.summary());
    eprintln!("stage {stage}: {:.1} s", started.elapsed().as_secs_f64());
    v
}
