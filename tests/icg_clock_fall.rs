//! ICGx1's CLK-fall delay deck with ENA=0 and SE=0 on the extracted netlist, R at TT 25 C: seven
//! instances (the template's seven loads) at input transition 40. Every attempt of it used to
//! stop with "timestep too small" inside the static hold before the measured edge (and at L FF
//! 125 C ran past its CPU-time limit): the extractor's 10 µOhm resistor in the cell's net 5 (the
//! NOR of ENA and SE, high in this scenario) left KLU's Newton short of its 1 µV tolerance. With
//! such resistors merged into the nodes they join (src/netlist/ngspice.rs, `SHORT_OHMS`), the
//! deck runs on its first rung (trapezoidal, 10 ps), once, and the delays rise with the load.

use jleak::cell::catalogue::catalogue;
use jleak::cell::library::KitLibrary;
use jleak::cell::states::Behaviour;
use jleak::kit::{corner_vdd, Corner, Flavour, Kit};
use jleak::spice::Cache;
use jleak::timing::characterise::is_delay_arc;
use jleak::timing::delay::{measure, CellNetlist, DelayJob, NetlistKind};
use jleak::timing::kit_arcs;
use jleak::timing::stimulus::{pin_drivers, scenario, Thresholds};

#[test]
fn icgx1_clock_fall_with_ena_and_se_low_runs_on_its_first_rung() {
    let kit = Kit::from_env().unwrap();
    let cells = catalogue(&kit, &[Flavour::R]).unwrap();
    let cell = cells.iter().find(|c| c.base == "ICGx1").unwrap();
    let kit_lib = KitLibrary::read(&kit, Flavour::R, Corner::TT).unwrap();
    let kit_cell = kit_lib.cell(&cell.name).unwrap();
    let behaviour = Behaviour::of(cell).unwrap();
    let states = behaviour.states().unwrap();
    // the falling-output scenario of a CLK -> GCLK arc that ends with ENA=0 and SE=0
    let found = kit_arcs(kit_cell)
        .unwrap()
        .into_iter()
        .filter(is_delay_arc)
        .filter(|a| a.related_pin == "CLK")
        .filter_map(|a| scenario(cell, &behaviour, &states, &a, false, None).ok().map(|s| (a, s)))
        .find(|(_, s)| {
            let at = |p: &str| s.inputs.iter().position(|x| x == p).map(|i| s.after[i]);
            !s.related_rises() && at("ENA") == Some(false) && at("SE") == Some(false)
        });
    let (arc, s) = found.expect("a CLK fall scenario with ENA=0 SE=0");
    let table = arc.table("cell_fall").expect("a cell_fall table");
    let loads: Vec<f64> = table.indices[1].clone();
    assert_eq!(loads.len(), 7, "the template's seven loads: {loads:?}");
    let thresholds = Thresholds::from_library(&kit_lib.tree).unwrap();
    let net = CellNetlist::of(&kit, cell, NetlistKind::Extracted).unwrap();
    let (card, osdi) = (kit.model_card(Corner::TT).unwrap(), kit.osdi().unwrap());
    let job = DelayJob { cell, netlist: &net, card: &card, osdi: &osdi, corner: Corner::TT, vdd: corner_vdd(&kit, Corner::TT).unwrap(), temp: 25.0, thresholds: &thresholds };
    let driver = pin_drivers(&kit_lib.tree, kit_cell, "CLK").unwrap().map(|(_, fall)| fall);
    let dir = tempfile::tempdir().unwrap();
    let cache = Cache::at(dir.path()).unwrap();
    let points = measure(&cache, &job, &s, 40.0, &loads, driver.as_ref()).unwrap_or_else(|e| panic!("{}: {e:#}", s.describe()));
    let log = cache.stats().log;
    assert_eq!(log.len(), 1, "one deck, on the first rung: {:#?}", log);
    assert!(log[0].ok && log[0].label.contains("trap tmax 10p"), "{:?}", log[0]);
    assert!(log[0].counts.accepted < 5000, "{:?}", log[0].counts);
    assert!(points.windows(2).all(|w| w[1].delay > w[0].delay && w[1].transition > w[0].transition), "{points:?}");
    println!("{}: {} time points, delays {:?} ps", s.describe(), log[0].counts.accepted, points.iter().map(|p| (p.delay * 100.0).round() / 100.0).collect::<Vec<_>>());
}
