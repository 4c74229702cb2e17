//! Id(Vgs, Vds, Vsb, T) tables of one device type, measured by ngspice.
//!
//! Conventions (the same for nmos and pmos, so that fitting code never branches on polarity):
//! - biases are nmos-equivalent magnitudes: for pmos `vgs` is Vsg, `vds` is Vsd, `vsb` is Vbs;
//! - currents are terminal currents flowing *into* the device, multiplied by −1 for pmos, so
//!   that an off nmos with Vds > 0 has `id > 0` (drain in), `is < 0` (channel current leaves
//!   the source), `ib < 0` (drain-bulk junction/GIDL leaves the bulk), and
//!   `id + ig + is + ib = 0`.
//! - The channel current is therefore `-is`, the junction/GIDL current `-ib`.

use serde::{Deserialize, Serialize};

use crate::kit::{Corner, Flavour, MosType};

/// One bias point of the sweep.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct BiasPoint {
    /// Temperature in °C.
    pub temp: f64,
    pub vgs: f64,
    pub vds: f64,
    pub vsb: f64,
    pub id: f64,
    pub ig: f64,
    pub is: f64,
    pub ib: f64,
}

/// All bias points of one device (flavour × corner × type), every temperature of the sweep.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct DeviceTable {
    pub flavour: Flavour,
    pub corner: Corner,
    pub mos: MosType,
    /// Fins of the swept device (currents scale with fins).
    pub nfin: u32,
    /// Drawn gate length in metres.
    pub l: f64,
    pub points: Vec<BiasPoint>,
}
