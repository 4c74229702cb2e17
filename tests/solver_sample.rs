//! CI sample of the own solver's proof: DFFHQNx1 R at SS and 125 C (a temperature the device
//! tables never saw), every state, against ngspice (transient set-up and seeded operating
//! point), within the 5 % bound on the final VDD leakage. Uses the shared cache
//! (`JLEAK_CACHE`): cold, it sweeps the three table temperatures around 125 C.

use jleak::cell::catalogue::catalogue;
use jleak::cell::leakage::LeakageJob;
use jleak::kit::{corner_vdd, Corner, Flavour, Kit};
use jleak::solver::proof::{compare_job, BOUND};
use jleak::solver::table::{temps_for, TABLE_TEMPS};
use jleak::spice::Cache;

#[test]
fn dffhqnx1_r_ss_125c_within_bound() {
    let kit = Kit::from_env().expect("the ASAP7 kit must be installed");
    let cache = Cache::from_env().unwrap();
    let cells = catalogue(&kit, &[Flavour::R]).unwrap();
    let cell = cells.iter().find(|c| c.base == "DFFHQNx1").unwrap();
    let job = LeakageJob { kit: &kit, cell, corner: Corner::SS, vdd: corner_vdd(&kit, Corner::SS).unwrap(), temp: 125.0 };
    // the tables never saw 125 C
    assert!(!TABLE_TEMPS.contains(&125.0) && temps_for(125.0).len() == 3);
    let run = compare_job(&cache, &job);
    assert!(run.failures.is_empty(), "{:#?}", run.failures);
    assert_eq!(run.cases.len(), 8, "every state of DFFHQNx1");
    for c in &run.cases {
        eprintln!("{}: own {:.4e} A ngspice {:.4e} A ({:+.2} %), settled {:.2e} s", c.state, c.own, c.ngspice, 100.0 * c.error(), c.settle_time);
        assert!(c.error().abs() <= BOUND, "{}: {:+.2} %", c.state, 100.0 * c.error());
        assert!(c.settle_time > 0.0);
    }
}

/// `--engine native` through the Liberty writer: the same cell and corner written by both
/// engines, read back with the project's reader; every state's value within the bound of the
/// ngspice engine's, the same `when` set, and the library comment names the engine.
#[test]
fn native_engine_writes_the_liberty() {
    use jleak::cell::library::{write_cell_liberty, Engine, KitLibrary};
    use jleak::kit::Pvt;
    use jleak::liberty::read_liberty;
    let kit = Kit::from_env().unwrap();
    let cache = Cache::from_env().unwrap();
    let cells = catalogue(&kit, &[Flavour::R]).unwrap();
    let cell = cells.iter().find(|c| c.base == "DFFHQNx1").unwrap();
    let pvt = Pvt { corner: Corner::SS, temp: 125.0 };
    let kit_lib = KitLibrary::read(&kit, Flavour::R, Corner::SS).unwrap();
    let dir = tempfile::tempdir().unwrap();
    let values = |engine: Engine| {
        let out = dir.path().join(format!("{engine:?}"));
        let w = write_cell_liberty(&kit, &cache, &kit_lib, cell, pvt, engine, &out).unwrap();
        let text = std::fs::read_to_string(&w.path).unwrap();
        let lib = read_liberty(&w.path).unwrap();
        let c = lib.cell(&cell.name).unwrap().clone();
        (text, c.leakage_power.iter().map(|l| (l.when.clone().unwrap(), l.value)).collect::<Vec<_>>())
    };
    let (native_text, native) = values(Engine::Native);
    let (ngspice_text, ngspice) = values(Engine::Ngspice);
    assert!(native_text.contains("own MNA solver") && !ngspice_text.contains("own MNA solver"));
    assert_eq!(native.len(), 8);
    assert_eq!(native.iter().map(|v| &v.0).collect::<Vec<_>>(), ngspice.iter().map(|v| &v.0).collect::<Vec<_>>());
    for ((when, own), (_, reference)) in native.iter().zip(&ngspice) {
        assert!((own / reference - 1.0).abs() <= BOUND, "{when}: native {own} ngspice {reference}");
        assert!(own != reference, "{when}: the engines should not give the very same number");
    }
}
