//! Pin capacitances measured by charge integration on the kit's extracted netlists (R flavour,
//! TT, 25 C, the kit's TT supply) against the kit Liberty's pin capacitances.
//!
//! Measured (ngspice 45): every input pin of DFFHQNx1, DHLx1 and ICGx1 between -3.7 % (ICGx1
//! CLK) and -1.0 % (DFFHQNx1 CLK) of the kit's `capacitance`, and within 3.7 % of its
//! `rise_capacitance`/`fall_capacitance`; the other four product cells fall between -3.3 % and
//! +1.0 %. The bound asserted, 10 %, is the measured worst case plus margin for model-card or
//! ngspice changes, and well below the 9-26 % that a fixed choice of the other inputs gives
//! (see src/cell/pin_cap.rs). Cross-checks asserted: rise and fall positive in every state;
//! 10 and 80 ps ramps within 1 % in the states that set the reported values (measured: 0.1 %)
//! and within 2 % in every state (measured: 1.9 %); charge meter and trapezoidal integration
//! of the sampled current within 3 % (measured: 1.4 %).
//!
//! `PIN_CAP_CELLS=DFFASRHQNx1,SDFHx2,...` measures other cells (bases of the catalogue); those
//! two take 70-80 s each (32 instances per deck), the default three about 25 s together.

use jleak::cell::catalogue::catalogue;
use jleak::cell::pin_cap::{farads_per_unit, measure_pins, StateCap};
use jleak::kit::{corner_vdd, Corner, Flavour, Kit};
use jleak::liberty::read_liberty;
use jleak::spice::Cache;

/// The two ramps' disagreement in a state (`measure_pins` measures the slow ramp).
fn slew(s: &StateCap) -> f64 {
    s.slew_disagreement().expect("measure_pins measures the slow ramp")
}

#[test]
fn r_tt_pin_caps_track_the_kit() {
    let kit = Kit::from_env().expect("the ASAP7 kit must be installed");
    let dir = tempfile::tempdir().unwrap();
    let cache = Cache::at(dir.path()).unwrap();
    let vdd = corner_vdd(&kit, Corner::TT).unwrap();
    let lib = read_liberty(kit.seq_liberty(Flavour::R, Corner::TT).unwrap()).unwrap();
    let unit = farads_per_unit(lib.header.capacitive_load_unit.as_ref().expect("kit Liberty has a capacitive_load_unit")).unwrap();
    let cells = catalogue(&kit, &[Flavour::R]).unwrap();
    let bases: Vec<String> = match std::env::var("PIN_CAP_CELLS") {
        Ok(v) => {
            println!("cells from PIN_CAP_CELLS={v} (default DFFHQNx1,DHLx1,ICGx1)");
            v.split(',').map(str::to_string).collect()
        }
        Err(_) => vec!["DFFHQNx1".into(), "DHLx1".into(), "ICGx1".into()],
    };
    println!("capacitances in fF (kit capacitive_load_unit = {unit:e} F); R TT 25 C Vdd={vdd} V");
    println!(
        "{:<22} {:<7} {:>7} {:>7} {:>7} | {:>7} {:>7} {:>7} | {:>6} {:>6} {:>6} | {:>6} {:>6} {:>6} | worst state",
        "cell", "pin", "rise", "fall", "cap", "kit", "kit_r", "kit_f", "err", "err_r", "err_f", "slew_w", "slew", "trapz"
    );
    let mut worst: f64 = 0.0;
    for base in &bases {
        let cell = cells.iter().find(|c| &c.base == base).unwrap_or_else(|| panic!("no cell {base}"));
        let started = std::time::Instant::now();
        let runs = cache.runs();
        let ms = measure_pins(&kit, &cache, cell, Corner::TT, vdd, 25.0).unwrap();
        let took = started.elapsed();
        let lib_cell = lib.cell(&cell.name).unwrap();
        for m in &ms {
            let pc = m.pin_cap();
            let kp = lib_cell.pin(&m.pin).unwrap();
            let kit_c = kp.capacitance.expect("kit pin has a capacitance");
            let (r, f, c) = (pc.rise / unit, pc.fall / unit, pc.cap / unit);
            let err = c / kit_c - 1.0;
            let err_r = kp.rise_capacitance.map_or(f64::NAN, |k| r / k - 1.0);
            let err_f = kp.fall_capacitance.map_or(f64::NAN, |k| f / k - 1.0);
            println!(
                "{:<22} {:<7} {:>7.4} {:>7.4} {:>7.4} | {:>7.4} {:>7.4} {:>7.4} | {:>+5.1}% {:>+5.1}% {:>+5.1}% | {:>5.2}% {:>5.2}% {:>5.2}% | {}",
                cell.name.trim_end_matches("_ASAP7_75t_R"),
                m.pin,
                r,
                f,
                c,
                kit_c,
                kp.rise_capacitance.unwrap_or(f64::NAN),
                kp.fall_capacitance.unwrap_or(f64::NAN),
                100.0 * err,
                100.0 * err_r,
                100.0 * err_f,
                100.0 * slew(m.worst_state()),
                100.0 * m.slew_disagreement().expect("the kit test measures the slow ramp"),
                100.0 * m.method_disagreement(),
                m.worst_state().describe()
            );
            assert!(slew(m.worst_state()) < 0.01, "{} {}: ramps disagree in the worst state: {m:?}", cell.name, m.pin);
            for s in &m.states {
                println!(
                    "{:<30}   {:<24} rise {:.4} fall {:.4} static {:.2} nA slew {:.2}% trapz {:.2}%{}",
                    "",
                    s.describe(),
                    s.rise / unit,
                    s.fall / unit,
                    s.static_current * 1e9,
                    100.0 * slew(s),
                    100.0 * s.method_disagreement(),
                    if s.output_moves { "  (output follows)" } else { "" }
                );
                assert!(s.rise > 0.0 && s.fall > 0.0 && s.rise_slow > Some(0.0) && s.fall_slow > Some(0.0), "{m:?}");
                // the static current subtracted is small next to the switched charge
                assert!(s.static_current * 500e-12 < 0.02 * s.rise.min(s.fall) * vdd, "{} {}: {s:?}", cell.name, m.pin);
                // charge does not depend on the ramp: 10 and 80 ps agree
                assert!(slew(s) < 0.02, "{} {}: ramps disagree: {s:?}", cell.name, m.pin);
                // the independent trapezoidal integration of the sampled current agrees
                assert!(s.method_disagreement() < 0.03, "{} {}: charge meter and trapezoids disagree: {s:?}", cell.name, m.pin);
            }
            worst = worst.max(err.abs());
            for e in [err_r, err_f] {
                if e.is_finite() {
                    worst = worst.max(e.abs());
                }
            }
        }
        println!("  {}: {} ngspice run(s), {:.1} s", cell.name, cache.runs() - runs, took.as_secs_f64());
    }
    println!("worst relative error against the kit: {:.1} %", 100.0 * worst);
    assert!(worst < 0.10, "worst error against the kit: {:.1} %", 100.0 * worst);
}
