//! A fixed sample of DFFHQNx1 R constraint tables at the kit's TT 25 C corner, measured in
//! ngspice on the extracted netlist by bisection (src/timing/constraint) and compared with the
//! kit: setup_rising and hold_rising (rise and fall) at two diagonal points, and the clock's
//! min_pulse_width (when D, high and low pulse) at the two fastest transitions; and
//! DFFASRHQNx1's non_seq_setup/non_seq_hold of RESETN against SETN (both released from the
//! state where both are asserted) in the state of each that the kit's default arc copies.

use jleak::cell::catalogue::{catalogue, CellInfo};
use jleak::kit::{corner_vdd, Corner, Flavour, Kit, Pvt};
use jleak::report::stats::median_abs;
use jleak::spice::Cache;
use jleak::timing::constraint::compare::{compare, PointError};
use jleak::timing::constraint::deck::Bench;
use jleak::spec::kit_timing_median as bound;
use jleak::timing::constraint::search::Method;
use jleak::timing::constraint::{measure_table, KitTiming, Measured, NetlistKind};

const PVT: Pvt = Pvt { corner: Corner::TT, temp: 25.0 };
const NETLIST: NetlistKind = NetlistKind::Extracted;

/// One R cell at TT 25 C on the extracted netlist, with the kit's timing conventions.
struct Sample {
    kit: Kit,
    cache: Cache,
    cell: CellInfo,
    kt: KitTiming,
}

impl Sample {
    fn of(base: &str) -> Sample {
        let kit = Kit::from_env().expect("the ASAP7 kit must be installed");
        let cell = catalogue(&kit, &[Flavour::R]).unwrap().into_iter().find(|c| c.base == base).unwrap();
        let kt = KitTiming::read(&kit, &cell, PVT).unwrap();
        Sample { cache: Cache::from_env().unwrap(), kit, cell, kt }
    }

    /// The measured points against the kit: `n` of them, every one a number, their median
    /// |error| within the bound of the netlist kind.
    fn compared(&self, measured: &[Measured], n: usize) -> Vec<PointError> {
        let points = compare(&self.kt, &self.cell, PVT, NETLIST, measured).unwrap();
        assert_eq!(points.len(), n);
        for p in &points {
            eprintln!("{} {} {:?}: ours {:.2} kit {:.2} error {:+.1} %", p.arc, p.table, p.index, p.ours, p.kit, 100.0 * p.error);
            assert!(p.ours.is_finite());
        }
        let errors: Vec<f64> = points.iter().map(|p| p.error).collect();
        let median = median_abs(&errors);
        assert!(median <= bound(NETLIST), "median abs error {:.1} % over the bound {:.0} %", 100.0 * median, 100.0 * bound(NETLIST));
        points
    }

    fn bench(&self) -> Bench<'_> {
        let kt = &self.kt;
        Bench::new(&self.kit, &self.cache, &self.cell, PVT, corner_vdd(&self.kit, PVT.corner).unwrap(), NETLIST, kt.thresholds, kt.out_mid, kt.load).unwrap()
    }
}

#[test]
fn dffhqnx1_setup_hold_and_pulse_width_agree_with_the_kit() {
    let s = Sample::of("DFFHQNx1");
    let (cell, kt) = (&s.cell, &s.kt);
    let bench = s.bench();
    let arcs = kt.arcs(cell).unwrap();
    let mut measured = Vec::new();
    let mut sample = |timing_type: &str, when: Option<&str>, kind: &str, points: &[(usize, usize)]| {
        let arc = arcs.iter().find(|a| a.timing_type == timing_type && a.when.as_deref() == when).unwrap();
        let values = measure_table(&bench, kt, arc, kind, points, Method::DEFAULT).unwrap();
        measured.push(Measured { arc: arc.clone(), kind: kind.into(), points: points.iter().copied().zip(values).collect() });
    };
    for t in ["setup_rising", "hold_rising"] {
        for kind in ["rise_constraint", "fall_constraint"] {
            sample(t, None, kind, &[(1, 1), (3, 3)]);
        }
    }
    for kind in ["rise_constraint", "fall_constraint"] {
        sample("min_pulse_width", Some("D"), kind, &[(0, 0), (0, 1)]);
    }
    let points = s.compared(&measured, 12);
    // a flop has a positive setup + hold window at equal transitions
    for kind in ["rise_constraint", "fall_constraint"] {
        let at = |t: &str, ij| points.iter().find(|p| p.timing_type == t && p.table == kind && p.index == ij).unwrap().ours;
        for ij in [(1, 1), (3, 3)] {
            assert!(at("setup_rising", ij) + at("hold_rising", ij) > 0.0, "{kind} {ij:?}");
        }
    }
}

/// DFFASRHQNx1's four non_seq tables (RESETN against SETN and SETN against RESETN, setup and
/// hold) as the library writes them: the arc without `when`, the worst of its CLK and !CLK
/// arcs, each measured at the middle of the diagonal. The value is the least separation of the
/// two releases for which the flop still ends in the state of the relaxed order.
#[test]
fn dffasrhqnx1_non_seq_setup_and_hold_agree_with_the_kit() {
    let s = Sample::of("DFFASRHQNx1");
    let (cell, kt) = (&s.cell, &s.kt);
    let bench = s.bench();
    let arcs = kt.arcs(cell).unwrap();
    let point = (3, 3);
    let mut measured = Vec::new();
    for (pin, related) in [("RESETN", "SETN"), ("SETN", "RESETN")] {
        for timing_type in ["non_seq_setup_rising", "non_seq_hold_rising"] {
            let arc = |when: Option<&str>| {
                arcs.iter().find(|a| a.pin == pin && a.related_pin == related && a.timing_type == timing_type && a.when.as_deref() == when).unwrap()
            };
            let worst = ["CLK", "!CLK"]
                .iter()
                .map(|w| measure_table(&bench, kt, arc(Some(w)), "rise_constraint", &[point], Method::DEFAULT).unwrap()[0])
                .fold(f64::NEG_INFINITY, f64::max);
            measured.push(Measured { arc: arc(None).clone(), kind: "rise_constraint".into(), points: vec![(point, worst)] });
        }
    }
    s.compared(&measured, 4);
}
