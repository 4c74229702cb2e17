//! The product's specified values, in one place: the corners it signs off at and the ones the
//! kit ships, the supply per corner, the tolerances every check judges with, the timed designs'
//! constraints (SDC files beside them), derates and the RC (SPEF) that goes with each corner.
//!
//! Code reads these; the Makefile, the Tcl and the SDC files cannot, so `tests/spec.rs` holds
//! the spec as the brief (`../shared/reference/mission.md`) states it and compares every use
//! with it: these constants, the Makefile's corner lists per target, the SDC and Tcl under
//! `sta/` and `yosys/`, the corner-RC pairs and the kit's supply voltages. A value changed in any
//! one place fails that test.

use crate::kit::{Corner, Pvt};
use crate::timing::delay::NetlistKind;

/// The sign-off corners: SS and FF at −40, 125 and 150 °C (150 °C lies beyond the model cards'
/// usual range: an extrapolation of the models).
pub const SIGNOFF: [Pvt; 6] = [
    Pvt { corner: Corner::SS, temp: -40.0 },
    Pvt { corner: Corner::SS, temp: 125.0 },
    Pvt { corner: Corner::SS, temp: 150.0 },
    Pvt { corner: Corner::FF, temp: -40.0 },
    Pvt { corner: Corner::FF, temp: 125.0 },
    Pvt { corner: Corner::FF, temp: 150.0 },
];

/// The corners the kit ships Liberty for (TT 25, FF 0, SS 100 °C): the product is compared with
/// the kit's tables there.
pub const SHIPPED: [Pvt; 3] = [
    Pvt { corner: Corner::TT, temp: 25.0 },
    Pvt { corner: Corner::FF, temp: 0.0 },
    Pvt { corner: Corner::SS, temp: 100.0 },
];

/// Supply voltage (V) the product is specified at per process corner: the kit's Liberty
/// headers' `voltage_map` for VDD. The code reads the header (`kit::corner_vdd`) and refuses
/// a kit whose header differs from this by more than [`SUPPLY_MATCH`].
pub fn supply(corner: Corner) -> f64 {
    match corner {
        Corner::SS => 0.63,
        Corner::TT => 0.70,
        Corner::FF => 0.77,
    }
}

/// Largest difference (V) between the kit header's supply and [`supply`] that is the same
/// value (the header writes two digits).
pub const SUPPLY_MATCH: f64 = 1e-6;

/// Worst |error| against direct transistor-level runs at points the fit never saw: leakage per
/// state, pin capacitance, delay and transition tables, constraint tables, the own solver's
/// settled leakage and the stack model.
pub const TRANSISTOR_WORST: f64 = 0.05;

/// Worst |error| of an arrival over a whole timed path (OpenSTA with the library against the
/// design in ngspice).
pub const PATH_WORST: f64 = 0.10;

/// Median |error| against the kit's shipped timing tables, on the kit's extracted netlists.
pub const KIT_TIMING_MEDIAN_EXTRACTED: f64 = 0.10;

/// Median |error| against the kit's shipped timing tables, on its plain (CDL) netlists.
pub const KIT_TIMING_MEDIAN_PLAIN: f64 = 0.25;

/// Median |error| against the kit's shipped leakage per state (plain netlists).
pub const KIT_LEAKAGE_MEDIAN: f64 = 0.50;

/// The median bound against the kit's timing tables for a netlist kind.
pub fn kit_timing_median(kind: NetlistKind) -> f64 {
    match kind {
        NetlistKind::Schematic => KIT_TIMING_MEDIAN_PLAIN,
        NetlistKind::Extracted => KIT_TIMING_MEDIAN_EXTRACTED,
    }
}

/// Timing derates applied anywhere (OpenSTA `set_timing_derate`, Liberty `k_*` factors,
/// OCV tables): none. Every arrival and check is the library's number as characterised.
pub const DERATES: [(&str, f64); 0] = [];

/// The timed path design (`sta/path_design.v`) and its constraints.
pub const PATH_DESIGN_SDC: &str = "sta/path_design.sdc";

/// The RC (SPEF) of the path design that goes with a corner, relative to the repository root.
/// One extraction serves every corner today: `sta/path_design.spef` holds the nets' total
/// capacitances, the same at every PVT corner (no RC corners).
pub fn spef(_pvt: Pvt) -> &'static str {
    "sta/path_design.spef"
}

/// Every corner the product is written at: sign-off, then shipped.
pub fn product_corners() -> Vec<Pvt> {
    SIGNOFF.iter().chain(SHIPPED.iter()).copied().collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn shipped_and_signoff_are_disjoint_and_ordered_by_corner() {
        assert!(SHIPPED.iter().all(|p| !SIGNOFF.contains(p)));
        assert_eq!(product_corners().len(), 9);
        assert!(supply(Corner::SS) < supply(Corner::TT) && supply(Corner::TT) < supply(Corner::FF));
        assert_eq!(kit_timing_median(NetlistKind::Extracted), KIT_TIMING_MEDIAN_EXTRACTED);
        assert_eq!(kit_timing_median(NetlistKind::Schematic), KIT_TIMING_MEDIAN_PLAIN);
    }
}
