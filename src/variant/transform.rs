//! Netlist transforms that derive the project's cell variants from the kit's CDL cells (never
//! from hand-edited copies): the split footer (stack forcing) and the sleepy keeper.

use anyhow::{bail, Context, Result};

use crate::cell::catalogue::{CellInfo, SignalPin};
use crate::kit::Flavour;
use crate::netlist::Device;

/// The sleep pin added by the sleepy keeper: 1 = sleep, 0 = active.
pub const SLEEP_PIN: &str = "SLEEP";
/// Internal nets added by the sleepy keeper: the virtual rails and the inverted sleep signal.
pub const VIRTUAL_VDD: &str = "vddv";
pub const VIRTUAL_VSS: &str = "vssv";
pub const SLEEP_N: &str = "sleepn";
/// Fins of the sleep header and footer beyond the cell's widest device (3 fins in DFFHQNx1 and
/// DHLx1, 4 in ICGx1's clock inverter): one more keeps the series resistance of the rails below
/// that of any pull path of the cell.
pub const SLEEP_EXTRA_NFIN: u32 = 1;
/// Fins of the keepers and of the sleep-signal inverter: minimum size (they carry leakage only).
pub const KEEPER_NFIN: u32 = 1;

/// Which variant a cell is.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord, serde::Serialize, serde::Deserialize)]
pub enum Kind {
    /// Off devices of the leakiest paths each replaced by two devices in series.
    SplitFooter,
    /// The same, skipping devices whose split alone slows the clock-to-output delay by more
    /// than [`crate::variant::rank::DELAY_BUDGET`].
    SplitOffPath,
    /// Sleep header and footer with parallel keepers on shared virtual rails.
    SleepyKeeper,
}

impl Kind {
    pub const ALL: [Kind; 3] = [Kind::SplitFooter, Kind::SplitOffPath, Kind::SleepyKeeper];

    /// Tag inserted into the cell name: `DFFHQNx1_SF_ASAP7_75t_R`.
    pub fn tag(self) -> &'static str {
        match self {
            Kind::SplitFooter => "SF",
            Kind::SplitOffPath => "SD",
            Kind::SleepyKeeper => "SK",
        }
    }

    pub fn describe(self) -> &'static str {
        match self {
            Kind::SplitFooter => "split footer",
            Kind::SplitOffPath => "split footer, delay-aware",
            Kind::SleepyKeeper => "sleepy keeper",
        }
    }
}

/// The cell renamed for variant `kind`.
fn renamed(cell: &CellInfo, kind: Kind) -> CellInfo {
    let mut out = cell.clone();
    out.base = format!("{}_{}", cell.base, kind.tag());
    out.name = format!("{}{}", out.base, cell.flavour.cell_suffix());
    out
}

/// Fins of the two series devices that replace a device of `nfin` fins: the paper's "two half
/// width devices" at equal total gate width (equal input load) where the fins divide, and two
/// one-fin devices for a one-fin device (no half fin exists: the input load doubles).
pub fn split_fins(nfin: u32) -> (u32, u32) {
    if nfin >= 2 {
        (nfin.div_ceil(2), nfin / 2)
    } else {
        (1, 1)
    }
}

/// Split footer: each device named in `devices` becomes two devices in series, same gate, same
/// model and length, fins from [`split_fins`], joined by a new internal net `<device>_stk`.
/// `kind` is one of the split kinds (it names the cell).
pub fn split_footer(cell: &CellInfo, devices: &[String], kind: Kind) -> Result<CellInfo> {
    if devices.is_empty() {
        bail!("cell {}: no device to split", cell.name);
    }
    if kind == Kind::SleepyKeeper {
        bail!("cell {}: the sleepy keeper is not a split", cell.name);
    }
    let mut out = renamed(cell, kind);
    for name in devices {
        let i = out
            .devices
            .iter()
            .position(|d| &d.name == name)
            .with_context(|| format!("cell {}: no device {name} to split", cell.name))?;
        let d = out.devices.remove(i);
        let mid = format!("{}_stk", d.name.to_ascii_lowercase());
        let (upper, lower) = split_fins(d.nfin);
        let a = Device { name: format!("{}A", d.name), source: mid.clone(), nfin: upper, w: None, ..d.clone() };
        let b = Device { name: format!("{}B", d.name), drain: mid, nfin: lower, w: None, ..d };
        out.devices.insert(i, b);
        out.devices.insert(i, a);
    }
    Ok(out)
}

/// Model of the sleep devices and keepers for a cell flavour: the kit's next higher threshold.
/// L and SL cells get R devices; R cells get the kit's SRAM devices (`nmos_sram`,
/// `pmos_sram`), the only flavour above R in the model cards (at SS 125 C, 0.63 V, one fin:
/// off current 28 pA against 313 pA for nmos_rvt, 315 pA against 1060 pA for pmos_rvt).
pub fn sleep_model(flavour: Flavour, nmos: bool) -> String {
    let suffix = match flavour {
        Flavour::R => "sram",
        Flavour::L | Flavour::SL => "rvt",
    };
    format!("{}_{suffix}", if nmos { "nmos" } else { "pmos" })
}

/// Fins of the sleep header and footer of `cell`: its widest device plus [`SLEEP_EXTRA_NFIN`].
pub fn sleep_nfin(cell: &CellInfo) -> u32 {
    cell.devices.iter().map(|d| d.nfin).max().unwrap_or(1) + SLEEP_EXTRA_NFIN
}

/// Sleepy keeper on shared virtual rails. Every device terminal (drain or source) on VDD moves
/// to `vddv`, on VSS to `vssv`; bulks stay on the real rails. Added devices, all of the
/// higher-Vt [`sleep_model`]:
/// - sleep header: pmos VDD→vddv, gate SLEEP ([`sleep_nfin`]);
/// - header keeper: nmos VDD→vddv, gate VDD (conducts once vddv falls a threshold below VDD);
/// - sleep footer: nmos vssv→VSS, gate sleepn ([`sleep_nfin`]);
/// - footer keeper: pmos vssv→VSS, gate VSS;
/// - sleepn = !SLEEP by an inverter on the real rails (one sleep pin for the cell).
///
/// The keepers' gates are tied to the rails, not to a gate's output as in the single-gate
/// sleepy keeper: a flop has many stages on one pair of virtual rails.
pub fn sleepy_keeper(cell: &CellInfo) -> Result<CellInfo> {
    let vdd = cell.kit_cell.pg_pin_of("primary_power")?;
    let vss = cell.kit_cell.pg_pin_of("primary_ground")?;
    if cell.cdl_ports.iter().any(|p| p.eq_ignore_ascii_case(SLEEP_PIN)) {
        bail!("cell {} already has a {SLEEP_PIN} port", cell.name);
    }
    let mut out = renamed(cell, Kind::SleepyKeeper);
    let sleep_fins = sleep_nfin(cell);
    let on = |n: &str, rail: &str| n.eq_ignore_ascii_case(rail);
    for d in &mut out.devices {
        for t in [&mut d.drain, &mut d.source] {
            if on(t, &vdd) {
                *t = VIRTUAL_VDD.into();
            } else if on(t, &vss) {
                *t = VIRTUAL_VSS.into();
            }
        }
    }
    let (n, p) = (sleep_model(cell.flavour, true), sleep_model(cell.flavour, false));
    let l = cell.devices.first().context("cell without devices")?.l;
    let dev = |name: &str, drain: &str, gate: &str, source: &str, bulk: &str, model: &str, nfin: u32| Device {
        name: name.into(),
        drain: drain.into(),
        gate: gate.into(),
        source: source.into(),
        bulk: bulk.into(),
        model: model.into(),
        l,
        nfin,
        w: None,
    };
    out.devices.extend([
        dev("MSLEEPP", VIRTUAL_VDD, SLEEP_PIN, &vdd, &vdd, &p, sleep_fins),
        dev("MKEEPN", &vdd, &vdd, VIRTUAL_VDD, &vss, &n, KEEPER_NFIN),
        dev("MSLEEPN", VIRTUAL_VSS, SLEEP_N, &vss, &vss, &n, sleep_fins),
        dev("MKEEPP", &vss, &vss, VIRTUAL_VSS, &vdd, &p, KEEPER_NFIN),
        dev("MSINVP", SLEEP_N, SLEEP_PIN, &vdd, &vdd, &p, KEEPER_NFIN),
        dev("MSINVN", SLEEP_N, SLEEP_PIN, &vss, &vss, &n, KEEPER_NFIN),
    ]);
    out.cdl_ports.push(SLEEP_PIN.into());
    out.pins.push(SignalPin { name: SLEEP_PIN.into(), direction: "input".into(), function: None, clock: false });
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::catalogue::catalogue;
    use crate::kit::Kit;

    fn cell(base: &str, flavour: Flavour) -> CellInfo {
        let kit = Kit::from_env().expect("the ASAP7 kit must be installed for the tests");
        catalogue(&kit, &[flavour]).unwrap().into_iter().find(|c| c.base == base).unwrap()
    }

    /// Devices with a terminal (drain, gate, source or bulk) on `net`.
    fn on_net<'a>(c: &'a CellInfo, net: &str) -> Vec<&'a Device> {
        c.devices.iter().filter(|d| [&d.drain, &d.gate, &d.source, &d.bulk].iter().any(|t| t.eq_ignore_ascii_case(net))).collect()
    }

    #[test]
    fn fins_split_at_equal_total_width_where_possible() {
        assert_eq!(split_fins(1), (1, 1));
        assert_eq!(split_fins(2), (1, 1));
        assert_eq!(split_fins(3), (2, 1));
        assert_eq!(split_fins(4), (2, 2));
    }

    #[test]
    fn split_footer_puts_two_devices_in_series() {
        let orig = cell("DFFHQNx1", Flavour::R);
        let target = orig.devices.iter().find(|d| d.nfin == 3).unwrap().clone();
        let v = split_footer(&orig, std::slice::from_ref(&target.name), Kind::SplitFooter).unwrap();
        assert_eq!(v.name, "DFFHQNx1_SF_ASAP7_75t_R");
        assert_eq!(v.devices.len(), orig.devices.len() + 1);
        assert_eq!(v.cdl_ports, orig.cdl_ports);
        let a = v.devices.iter().find(|d| d.name == format!("{}A", target.name)).unwrap();
        let b = v.devices.iter().find(|d| d.name == format!("{}B", target.name)).unwrap();
        // drain - A - mid - B - source, both gates on the original gate, fins 2 + 1
        assert_eq!((a.drain.as_str(), a.source.as_str()), (target.drain.as_str(), b.drain.as_str()));
        assert_eq!(b.source, target.source);
        assert_eq!((a.gate.as_str(), b.gate.as_str()), (target.gate.as_str(), target.gate.as_str()));
        assert_eq!((a.nfin, b.nfin, a.model.as_str()), (2, 1, target.model.as_str()));
        // the middle net is new and touches exactly the two halves
        assert_eq!(on_net(&v, &a.source).len(), 2);
        assert!(on_net(&orig, &a.source).is_empty());
        // nothing else changed
        let rest = |c: &CellInfo| c.devices.iter().filter(|d| !d.name.starts_with(&target.name)).cloned().collect::<Vec<_>>();
        assert_eq!(rest(&v), rest(&orig));
        assert!(split_footer(&orig, &["MNOPE".into()], Kind::SplitFooter).is_err());
        assert!(split_footer(&orig, &[], Kind::SplitFooter).is_err());
        assert!(split_footer(&orig, std::slice::from_ref(&target.name), Kind::SleepyKeeper).is_err());
        assert_eq!(split_footer(&orig, &[target.name], Kind::SplitOffPath).unwrap().name, "DFFHQNx1_SD_ASAP7_75t_R");
    }

    #[test]
    fn sleepy_keeper_moves_the_rails_and_adds_the_sleep_pin() {
        for flavour in Flavour::ALL {
            let orig = cell("DHLx1", flavour);
            let v = sleepy_keeper(&orig).unwrap();
            assert_eq!(v.name, format!("DHLx1_SK{}", flavour.cell_suffix()));
            assert_eq!(v.devices.len(), orig.devices.len() + 6);
            assert_eq!(v.cdl_ports.last().map(String::as_str), Some(SLEEP_PIN));
            assert!(v.pins.iter().any(|p| p.name == SLEEP_PIN && p.direction == "input"));
            // no original device has a drain or source on a real rail any more
            for d in v.devices.iter().filter(|d| orig.devices.iter().any(|o| o.name == d.name)) {
                for t in [&d.drain, &d.source] {
                    assert!(!t.eq_ignore_ascii_case("VDD") && !t.eq_ignore_ascii_case("VSS"), "{}: {t}", d.name);
                }
            }
            // the added devices are the higher-Vt flavour; the virtual rails join cell and switches
            let added: Vec<&Device> = v.devices.iter().filter(|d| !orig.devices.iter().any(|o| o.name == d.name)).collect();
            assert!(added.iter().all(|d| d.model == sleep_model(flavour, d.model.starts_with("nmos"))));
            assert_ne!(sleep_model(flavour, true), format!("nmos_{}", flavour.model_suffix()));
            assert_eq!(on_net(&v, VIRTUAL_VDD).iter().filter(|d| added.contains(d)).count(), 2);
            assert_eq!(on_net(&v, VIRTUAL_VSS).iter().filter(|d| added.contains(d)).count(), 2);
            assert_eq!(on_net(&v, SLEEP_N).len(), 3, "inverter output and footer gate");
            assert!(sleepy_keeper(&v).is_err(), "a second sleep pin");
            assert!(added.iter().filter(|d| d.name.starts_with("MSLEEP")).all(|d| d.nfin == 4), "DHLx1's widest device has 3 fins");
        }
        let icg = sleepy_keeper(&cell("ICGx1", Flavour::R)).unwrap();
        assert!(icg.devices.iter().filter(|d| d.name.starts_with("MSLEEP")).all(|d| d.nfin == 5), "ICGx1's widest device has 4 fins");
    }
}
