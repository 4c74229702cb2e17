//! CI sample of the stack proof: R flavour, TT corner, the product sweep written afresh into an
//! empty cache, models fitted on the fit temperatures, stacks compared at the two held-out
//! temperatures (0 and 125 C) against ngspice.

use jleak::device::table::{sweep_devices_spec, SweepSpec};
use jleak::kit::{corner_vdd, Corner, Flavour, Kit};
use jleak::spice::Cache;
use jleak::stack::proof::{compare_device, fit_table, FIT_TEMPS, HELD_OUT};

#[test]
fn r_tt_stacks_at_held_out_temperatures() {
    let kit = Kit::from_env().expect("the ASAP7 kit must be installed");
    let dir = tempfile::tempdir().unwrap();
    let cache = Cache::at(dir.path()).unwrap();
    let vdd = corner_vdd(&kit, Corner::TT).unwrap();
    let tables = sweep_devices_spec(&kit, Flavour::R, Corner::TT, &SweepSpec::full(), &cache).unwrap();
    for t in &tables {
        assert_eq!(t.temps(), SweepSpec::full().temps, "one deck sweeps both types at every temperature");
    }

    let mut cases = Vec::new();
    let mut failures = Vec::new();
    for table in &tables {
        let dev = fit_table(table, vdd, &FIT_TEMPS).unwrap();
        // the fits never see the held-out temperatures
        assert!(dev.model.temps().iter().all(|t| !HELD_OUT.contains(t)));
        for f in &dev.fits {
            // the drain-term model fits the channel current closely at every temperature
            assert!(f.drain_term.rms_log10 < 0.02, "{:?} {} C: {:?}", table.mos, f.temp, f.drain_term);
        }
        let run = compare_device(&kit, &cache, &dev, &HELD_OUT).unwrap();
        cases.extend(run.cases);
        failures.extend(run.failures);
    }
    for f in &failures {
        eprintln!("failed stack: {f}");
    }
    // 11 gate patterns per type over depths 2-4, two types
    assert!(cases.len() + 2 * failures.len() >= 2 * 11 * 2);
    assert!(failures.is_empty(), "{} of 22 stacks failed", failures.len());
    let mut worst: f64 = 0.0;
    for c in &cases {
        let (e, l) = (c.component_error(), c.lecture_error());
        eprintln!("{} {:?} [{}] {} C: drain-term+components {:+.2} %, lecture {:+.1} %", c.flavour, c.mos, c.gates, c.temp, 100.0 * e, 100.0 * l);
        worst = worst.max(e.abs());
    }
    // both held-out temperatures carry the 5 % bound of the drain-term model with components
    assert!(worst <= jleak::spec::TRANSISTOR_WORST, "worst error at held-out temperatures: {:.2} %", 100.0 * worst);
    // and the typical stack is close at both held-out temperatures (median 0.9 % over all
    // flavours and corners in reports/stack-model.md)
    let mut errors: Vec<f64> = cases.iter().map(|c| c.component_error().abs()).collect();
    errors.sort_by(f64::total_cmp);
    let median = errors[errors.len() / 2];
    assert!(median <= 0.02, "median error at held-out temperatures: {:.2} %", 100.0 * median);
}
