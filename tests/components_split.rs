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

/// SDFHx2 R at FF −40 C, state CLK=1 D=1 SE=0 SI=0 QN=0: every operating point ends in NaN, so
/// the state is sampled at the end of a single-state transient hold; with the probe sources in
/// that transient, its components come from the time averages of the terminal currents.
#[test]
fn a_state_without_operating_point_is_split_from_hold_averages() {
    let kit = Kit::from_env().expect("the ASAP7 kit must be installed");
    let dir = tempfile::tempdir().unwrap();
    let cache = Cache::at(dir.path()).unwrap();
    let cells = catalogue(&kit, &[Flavour::R]).unwrap();
    let cell = cells.iter().find(|c| c.base == "SDFHx2").unwrap();
    let job = LeakageJob { kit: &kit, cell, corner: Corner::FF, vdd: corner_vdd(&kit, Corner::FF).unwrap(), temp: -40.0 };
    let states = Behaviour::of(cell).unwrap().states().unwrap();
    let one: Vec<_> = states.iter().filter(|s| s.label() == "CLK=1 D=1 SE=0 SI=0 QN=0").cloned().collect();
    assert_eq!(one.len(), 1);
    let probed = state_leakage_of(&cache, &job, &one, true).unwrap().remove(0);
    assert_eq!(probed.settled_by, SettledBy::Transient);
    let k = probed.components.as_ref().expect("a split from the hold's averages");
    eprintln!("{}: VDD {:.3e} A, {k:?}", probed.label, probed.i_vdd);
    assert!(k.channel >= 0.0 && k.junction >= 0.0 && k.gate >= 0.0, "{k:?}");
    // the averaged terminal currents account for the averaged VDD current (0.8 % measured)
    assert!(k.closure.abs() < 0.02, "closure {:+.2} %", 100.0 * k.closure);
    assert!(k.junction > 0.5 * probed.i_vdd, "{k:?}");
    assert_eq!(k.devices.len(), cell.devices.len());
}
