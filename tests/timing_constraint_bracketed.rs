//! The bracketing search against the bisection (issue 18: constraint tables five times cheaper
//! at the same values). The committed sample `tests/cases/timing_hot_sample.lib` holds
//! DFFHQNx1's and DHLx1's constraint tables at R SS 150 C on the extracted netlists as the
//! bisection measured them (`jleak timing ... --constraints --search bisection`). Here a fixed
//! sample of their points is measured afresh by the bracketing search, with its neighbours'
//! predictions (a 2 x 2 block of each setup and hold table: the first point from the whole
//! range, two from one neighbour, the last from three; two points of each pulse width), and
//! every value must agree with the sample within the search's resolution (0.5 ps) or 1 % of
//! the value. The blocks sit at all four corners of the tables, the last intervals included.
//! A copy of the sample with one table doubled is disagreed with on that table only.

mod faults;

use std::path::PathBuf;

use jleak::cell::catalogue::{catalogue, CellInfo};
use jleak::cell::library::KitLibrary;
use jleak::kit::{corner_vdd, Corner, Flavour, Kit, Pvt};
use jleak::liberty::parse_group_tree;
use jleak::spice::Cache;
use jleak::timing::constraint::bench::agrees;
use jleak::timing::constraint::deck::Bench;
use jleak::timing::constraint::search::{Method, RESOLUTION};
use jleak::timing::constraint::{measure_table, KitTiming, NetlistKind};
use jleak::timing::{kit_arcs, TimingArc};
use faults::timing::scale_table;

const PVT: Pvt = Pvt { corner: Corner::SS, temp: 150.0 };

fn sample_path() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/timing_hot_sample.lib")
}

/// A table point measured afresh: cell, arc, table kind, point, value (time unit).
type Fresh = (String, TimingArc, String, (usize, usize), f64);

/// The fixed sample of points, measured by the bracketing search.
fn measure(kit: &Kit, cache: &Cache, cell: &CellInfo, kt: &KitTiming) -> Vec<Fresh> {
    let bench = Bench::new(kit, cache, cell, PVT, corner_vdd(kit, PVT.corner).unwrap(), NetlistKind::Extracted, kt.thresholds, kt.out_mid, kt.load).unwrap();
    let arcs = kt.arcs(cell).unwrap();
    // a 2 x 2 block at each corner of the 7 x 7 tables in turn, two points of each pulse width
    let blocks = [(0, 0), (5, 5), (0, 5), (5, 0)];
    let mut out = Vec::new();
    let mut n2d = 0;
    for arc in arcs.iter().filter(|a| a.when.is_none() || a.timing_type == "min_pulse_width") {
        let setup_hold = arc.timing_type.starts_with("setup_") || arc.timing_type.starts_with("hold_");
        if !(setup_hold || arc.timing_type == "min_pulse_width") {
            continue;
        }
        for (kind, _) in &arc.tables {
            let points: Vec<(usize, usize)> = if setup_hold {
                let (i, j) = blocks[n2d % blocks.len()];
                n2d += 1;
                vec![(i, j), (i, j + 1), (i + 1, j), (i + 1, j + 1)]
            } else {
                vec![(0, 0), (0, 1)]
            };
            let values = measure_table(&bench, kt, arc, kind, &points, Method::Bracketed).unwrap();
            for (p, v) in points.into_iter().zip(values) {
                out.push((cell.name.clone(), arc.clone(), kind.clone(), p, v));
            }
        }
    }
    out
}

/// The points of `fresh` that disagree with the library `text` (the sample or a copy).
fn disagreeing(text: &str, fresh: &[Fresh]) -> Vec<String> {
    let tree = parse_group_tree(text, "sample").unwrap();
    let mut out = Vec::new();
    for (cell, arc, kind, (i, j), v) in fresh {
        let group = tree.groups_of("cell").find(|g| g.names[0] == *cell).unwrap();
        let lib_arc = kit_arcs(group).unwrap().into_iter().find(|a| a.label() == arc.label()).unwrap_or_else(|| panic!("{cell} {} not in the sample", arc.label()));
        let table = lib_arc.table(kind).unwrap();
        let reference = table.values[*i][*j];
        let ok = agrees(reference, *v, RESOLUTION * 1e12);
        eprintln!("{cell} {} {kind} ({i}, {j}): bisection {reference:.3} bracketed {v:.3} ps{}", arc.label(), if ok { "" } else { "  DISAGREES" });
        if !ok {
            out.push(format!("{cell} {} {kind}", arc.label()));
        }
    }
    out
}

#[test]
fn the_bracketing_search_agrees_with_the_bisection_sample() {
    let kit = Kit::from_env().expect("the ASAP7 kit must be installed");
    let cache = Cache::from_env().unwrap();
    let text = std::fs::read_to_string(sample_path()).unwrap();
    // the sample's time unit is the kit's ps, in which the resolution is given
    let lib = KitTiming::of(KitLibrary::read_path(sample_path()).unwrap()).unwrap();
    assert_eq!(lib.time_unit, 1e-12);
    assert!(text.contains("the constraints by the bisection search"), "the sample is not the bisection's");
    let cells = catalogue(&kit, &[Flavour::R]).unwrap();
    let mut fresh = Vec::new();
    for base in ["DFFHQNx1", "DHLx1"] {
        let cell = cells.iter().find(|c| c.base == base).unwrap();
        let kt = KitTiming::read(&kit, cell, PVT).unwrap();
        fresh.extend(measure(&kit, &cache, cell, &kt));
    }
    // DFFHQNx1: 4 setup/hold tables x 4 points + 4 pulse widths x 2; DHLx1: 4 x 4 + 2 x 2
    assert_eq!(fresh.len(), 24 + 20);
    let off = disagreeing(&text, &fresh);
    assert!(off.is_empty(), "{} points disagree with the bisection: {off:?}", off.len());

    // a copy with DFFHQNx1's hold_rising fall_constraint doubled (values 12-78 ps) disagrees
    // there and nowhere else
    let dff = "DFFHQNx1_ASAP7_75t_R";
    let arc = fresh.iter().find(|f| f.0 == dff && f.1.timing_type == "hold_rising" && f.1.when.is_none()).unwrap().1.clone();
    let planted = scale_table(&text, "sample", dff, &arc, "fall_constraint", 2.0).unwrap();
    let off = disagreeing(&planted, &fresh);
    let want = format!("{dff} {} fall_constraint", arc.label());
    assert_eq!(off.len(), 4, "{off:?}");
    assert!(off.iter().all(|o| *o == want), "{off:?}");
}
