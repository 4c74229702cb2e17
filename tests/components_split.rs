//! The split of a cell state's VDD current into channel, junction/GIDL and gate components from
//! measured terminal currents (decks/cell_probe.sp), on one state of DFFHQNx1 R at FF −40 C,
//! where the drain-to-bulk GIDL of the off devices carries most of the leakage.

use jleak::cell::catalogue::catalogue;
use jleak::cell::leakage::{state_leakage_of, LeakageJob, SettledBy};
use jleak::cell::states::Behaviour;
use jleak::kit::{corner_vdd, Corner, Flavour, Kit};
use jleak::spice::Cache;

#[test]
fn components_close_on_the_vdd_current_and_see_gidl_at_minus_40() {
    let kit = Kit::from_env().expect("the ASAP7 kit must be installed");
    let dir = tempfile::tempdir().unwrap();
    let cache = Cache::at(dir.path()).unwrap();
    let cells = catalogue(&kit, &[Flavour::R]).unwrap();
    let cell = cells.iter().find(|c| c.base == "DFFHQNx1").unwrap();
    let job = LeakageJob { kit: &kit, cell, corner: Corner::FF, vdd: corner_vdd(&kit, Corner::FF).unwrap(), temp: -40.0 };
    let states = Behaviour::of(cell).unwrap().states().unwrap();
    let one = &states[..1];
    let probed = state_leakage_of(&cache, &job, one, true).unwrap().remove(0);
    let plain = state_leakage_of(&cache, &job, one, false).unwrap().remove(0);
    let k = probed.components.as_ref().expect("the probe operating point converged");
    eprintln!("{}: VDD {:.3e} A, {k:?}; without probes {:.3e} A ({:?})", probed.label, probed.i_vdd, plain.i_vdd, plain.settled_by);
    assert_eq!(probed.settled_by, SettledBy::OperatingPoint);
    assert!(k.channel >= 0.0 && k.junction >= 0.0 && k.gate >= 0.0, "{k:?}");
    // the measured components account for the measured VDD current (Kirchhoff's law over
    // every probe source): within 2 % (0.4 % measured on this state)
    assert!(k.closure.abs() < 0.02, "closure {:+.2} %", 100.0 * k.closure);
    // at -40 C most of it is drain-to-bulk GIDL (88 % measured), which an opvar-based split read as 0
    assert!(k.junction > 0.5 * probed.i_vdd, "{k:?}");
    // the probe sources do not change the circuit: the same VDD current as without them
    assert!((probed.i_vdd / plain.i_vdd - 1.0).abs() < 0.02, "{} vs {}", probed.i_vdd, plain.i_vdd);
}
