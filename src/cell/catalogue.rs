//! The cell catalogue: the product's cells in every flavour, with names, pins, functions and
//! leakage states read from the kit's CDL netlists and shipped Liberty.

use anyhow::{bail, Context, Result};
use serde::Serialize;

use crate::kit::{Corner, Flavour, Kit};
use crate::liberty::{read_liberty, Direction, Library};
use crate::netlist::{read_cdl, Device, Netlist};

/// The cells the product characterises, by their kit base names. The request's ASYNC_DFFHx1 is
/// the kit's set/reset flop DFFASRHQNx1 (see [`request_name`]).
pub const CELLS: [&str; 7] = ["DFFHQNx1", "DFFLQNx1", "SDFHx2", "DFFASRHQNx1", "DHLx1", "DLLx2", "ICGx1"];

/// The name a cell had in the request, where it differs from the kit's.
pub fn request_name(base: &str) -> &str {
    match base {
        "DFFASRHQNx1" => "ASYNC_DFFHx1",
        other => other,
    }
}

/// What holds a cell's state.
#[derive(Clone, Debug, PartialEq, Serialize)]
pub enum Storage {
    /// `ff` group: clocked_on, next_state, clear, preset.
    Ff { clocked_on: String, next_state: String, clear: Option<String>, preset: Option<String> },
    /// `latch` group: enable, data_in.
    Latch { enable: String, data_in: String },
    /// Integrated clock gate: `clock_gating_integrated_cell` value.
    ClockGate { kind: String },
}

/// A signal pin of a cell.
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct SignalPin {
    pub name: String,
    pub direction: String,
    pub function: Option<String>,
    pub clock: bool,
}

/// One cell in one flavour.
#[derive(Clone, Debug, Serialize)]
pub struct CellInfo {
    pub base: String,
    pub flavour: Flavour,
    /// Full kit name, e.g. `DFFHQNx1_ASAP7_75t_R`.
    pub name: String,
    /// Port order of the CDL subckt.
    pub cdl_ports: Vec<String>,
    pub pins: Vec<SignalPin>,
    pub pg_pins: Vec<String>,
    pub storage: Storage,
    /// The kit's `when` strings of the leakage_power groups on the power pin.
    pub kit_when: Vec<String>,
    pub devices: Vec<Device>,
    /// The kit Liberty's view of the cell: pin functions, ff/latch/statetable groups.
    pub kit_cell: crate::liberty::Cell,
}

impl CellInfo {
    /// The cell as a CDL subckt (its devices, ports in CDL order), for decks.
    pub fn subckt(&self) -> crate::netlist::Subckt {
        crate::netlist::Subckt {
            name: self.name.clone(),
            ports: self.cdl_ports.clone(),
            devices: self.devices.clone(),
            instances: Vec::new(),
            capacitors: Vec::new(),
            resistors: Vec::new(),
        }
    }

    /// Signal and pg pin names of the Liberty cell that must appear as CDL ports.
    pub fn liberty_ports(&self) -> Vec<String> {
        self.pins.iter().map(|p| p.name.clone()).chain(self.pg_pins.iter().cloned()).collect()
    }

    /// Pins present on one side only, compared without regard to case (the kit's CDL spells
    /// `RESETn`/`SETn` where its Liberty has `RESETN`/`SETN`).
    pub fn pin_mismatches(&self) -> Vec<String> {
        let lib: Vec<String> = self.liberty_ports().iter().map(|p| p.to_ascii_uppercase()).collect();
        let cdl: Vec<String> = self.cdl_ports.iter().map(|p| p.to_ascii_uppercase()).collect();
        let mut out: Vec<String> = lib.iter().filter(|p| !cdl.contains(p)).map(|p| format!("{p} only in Liberty")).collect();
        out.extend(cdl.iter().filter(|p| !lib.contains(p)).map(|p| format!("{p} only in CDL")));
        out
    }
}

fn storage(cell: &crate::liberty::Cell) -> Result<Storage> {
    if let Some(ff) = &cell.ff {
        return Ok(Storage::Ff {
            clocked_on: ff.clocked_on.clone().context("ff without clocked_on")?,
            next_state: ff.next_state.clone().context("ff without next_state")?,
            clear: ff.clear.clone(),
            preset: ff.preset.clone(),
        });
    }
    if let Some(l) = &cell.latch {
        return Ok(Storage::Latch {
            enable: l.enable.clone().context("latch without enable")?,
            data_in: l.data_in.clone().context("latch without data_in")?,
        });
    }
    if let Some(kind) = &cell.clock_gating_integrated_cell {
        return Ok(Storage::ClockGate { kind: kind.clone() });
    }
    bail!("cell {} has no ff, latch or clock_gating_integrated_cell", cell.name)
}

fn direction(d: Option<Direction>) -> &'static str {
    match d {
        Some(Direction::Input) => "input",
        Some(Direction::Output) => "output",
        Some(Direction::Inout) => "inout",
        Some(Direction::Internal) => "internal",
        None => "unknown",
    }
}

/// Builds one catalogue entry from an already-read CDL netlist and kit Liberty.
pub fn cell_info(base: &str, flavour: Flavour, cdl: &Netlist, lib: &Library) -> Result<CellInfo> {
    let name = format!("{base}{}", flavour.cell_suffix());
    let sub = cdl.require(&name).with_context(|| format!("cell {name} in the kit CDL"))?;
    let cell = lib.cell(&name).with_context(|| format!("cell {name} is missing from kit Liberty {}", lib.header.name))?;
    let pins = cell
        .pins
        .iter()
        .filter(|p| p.direction != Some(Direction::Internal))
        .map(|p| SignalPin {
            name: p.name.clone(),
            direction: direction(p.direction).to_string(),
            function: p.function.clone(),
            clock: p.clock,
        })
        .collect();
    let power = cell.pg_pin_of("primary_power")?;
    let kit_when = cell
        .leakage_power
        .iter()
        .filter(|l| l.related_pg_pin.as_deref() == Some(power.as_str()))
        .filter_map(|l| l.when.clone())
        .collect();
    Ok(CellInfo {
        base: base.to_string(),
        flavour,
        name: name.clone(),
        cdl_ports: sub.ports.clone(),
        pins,
        pg_pins: cell.pg_pins.iter().map(|p| p.name.clone()).collect(),
        storage: storage(cell).with_context(|| format!("cell {name}"))?,
        kit_when,
        devices: sub.devices.clone(),
        kit_cell: cell.clone(),
    })
}

/// All product cells in the given flavours, read from the kit (Liberty of the TT corner: names,
/// pins and functions are the same in every corner).
pub fn catalogue(kit: &Kit, flavours: &[Flavour]) -> Result<Vec<CellInfo>> {
    let mut out = Vec::new();
    for &f in flavours {
        let (cdl_path, lib_path) = (kit.cdl(f)?, kit.seq_liberty(f, Corner::TT)?);
        let cdl = read_cdl(&cdl_path)?;
        let lib = read_liberty(&lib_path)?;
        for base in CELLS {
            let info = cell_info(base, f, &cdl, &lib).with_context(|| format!("{} and {}", cdl_path.display(), lib_path.display()))?;
            check_pins(&info, &cdl_path, &lib_path)?;
            out.push(info);
        }
    }
    Ok(out)
}

/// The CDL subckt must have a port for every Liberty pin and pg_pin and no other: an error
/// names the CDL file and the line of the `.SUBCKT`, and both pin lists.
fn check_pins(cell: &CellInfo, cdl: &std::path::Path, lib: &std::path::Path) -> Result<()> {
    let mismatches = cell.pin_mismatches();
    if mismatches.is_empty() {
        return Ok(());
    }
    let text = std::fs::read_to_string(cdl).unwrap_or_default();
    let line = text
        .lines()
        .position(|l| {
            let mut w = l.split_whitespace();
            w.next().is_some_and(|k| k.eq_ignore_ascii_case(".subckt")) && w.next().is_some_and(|n| n.eq_ignore_ascii_case(&cell.name))
        })
        .map_or_else(String::new, |i| format!(" line {}", i + 1));
    bail!(
        "{}{line}: .SUBCKT {} has ports {:?}; expected the pins of {} in {}: {:?} ({})",
        cdl.display(),
        cell.name,
        cell.cdl_ports,
        cell.name,
        lib.display(),
        cell.liberty_ports(),
        mismatches.join(", ")
    )
}

#[cfg(test)]
mod tests {
    use super::*;

    fn all() -> Vec<CellInfo> {
        let kit = Kit::from_env().expect("the ASAP7 kit must be installed for the tests");
        catalogue(&kit, &Flavour::ALL).unwrap()
    }

    #[test]
    fn pins_agree_between_cdl_and_liberty_for_all_21() {
        let cells = all();
        assert_eq!(cells.len(), 21);
        for c in &cells {
            assert!(c.pin_mismatches().is_empty(), "{}: {:?}", c.name, c.pin_mismatches());
            assert_eq!(c.cdl_ports.len(), c.liberty_ports().len(), "{}", c.name);
            assert!(!c.devices.is_empty());
        }
    }

    #[test]
    fn storage_and_functions_come_from_the_kit() {
        let cells = all();
        let get = |n: &str| cells.iter().find(|c| c.name == n).unwrap();
        let dff = get("DFFHQNx1_ASAP7_75t_SL");
        assert!(matches!(&dff.storage, Storage::Ff { clocked_on, .. } if clocked_on == "CLK"));
        assert_eq!(dff.pins.iter().find(|p| p.name == "QN").unwrap().function.as_deref(), Some("IQN"));
        assert_eq!(dff.kit_when.len(), 8);
        assert!(matches!(get("DLLx2_ASAP7_75t_L").storage, Storage::Latch { .. }));
        assert!(matches!(get("ICGx1_ASAP7_75t_R").storage, Storage::ClockGate { .. }));
        let asr = get("DFFASRHQNx1_ASAP7_75t_R");
        assert!(matches!(&asr.storage, Storage::Ff { clear: Some(_), preset: Some(_), .. }));
        assert_eq!(request_name(&asr.base), "ASYNC_DFFHx1");
    }

    #[test]
    fn a_pin_missing_on_one_side_is_reported() {
        let mut c = all().into_iter().next().unwrap();
        c.cdl_ports.retain(|p| p != "D");
        assert_eq!(c.pin_mismatches(), vec!["D only in Liberty".to_string()]);
    }
}
